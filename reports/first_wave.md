# First and second wave

Written by `python3 reports/first_wave.py` from the netlists of `signoff extract`, one ngspice run for each cell and corner. Every output rail drives the input pair of one ectel_buf_1. Ideal 50 ps ramps raise CK, then one rail of each input pair 0.3 ns and 0.8 ns after CK (first wave) and the other rails 1.5 ns and 2.0 ns after CK (second wave), in the order given, and every rail falls with CK 3 ns after it rose. A delay runs from the 50% point of the input that completes the rail's function to the 50% point of the rail. No rail rose above 10% of the supply before that input.

| cell | corner | value | order | first rail | from | first wave (ps) | second rail | from | second wave (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ectel_and2_1 | tt | A=0 B=0 | A_N, B_N | Y_N | B_N | 78.0 | Y | B | 76.5 |
| ectel_and2_1 | tt | A=0 B=0 | B_N, A_N | Y_N | A_N | 61.6 | Y | A | 61.7 |
| ectel_and2_1 | tt | A=0 B=1 | A_N, B | Y_N | B | 77.9 | Y | A | 61.8 |
| ectel_and2_1 | tt | A=0 B=1 | B, A_N | Y_N | A_N | 61.9 | Y | A | 61.7 |
| ectel_and2_1 | tt | A=1 B=0 | A, B_N | Y_N | B_N | 76.6 | Y | B | 76.1 |
| ectel_and2_1 | tt | A=1 B=0 | B_N, A | Y_N | A | 62.6 | Y | B | 76.4 |
| ectel_and2_1 | tt | A=1 B=1 | A, B | Y | B | 76.7 | Y_N | A_N | 71.3 |
| ectel_and2_1 | tt | A=1 B=1 | B, A | Y | A | 62.0 | Y_N | B_N | 76.3 |
| ectel_and2_1 | ss | A=0 B=0 | A_N, B_N | Y_N | B_N | 120.5 | Y | B | 118.0 |
| ectel_and2_1 | ss | A=0 B=0 | B_N, A_N | Y_N | A_N | 93.9 | Y | A | 94.3 |
| ectel_and2_1 | ss | A=0 B=1 | A_N, B | Y_N | B | 120.3 | Y | A | 94.3 |
| ectel_and2_1 | ss | A=0 B=1 | B, A_N | Y_N | A_N | 94.4 | Y | A | 94.3 |
| ectel_and2_1 | ss | A=1 B=0 | A, B_N | Y_N | B_N | 118.3 | Y | B | 117.2 |
| ectel_and2_1 | ss | A=1 B=0 | B_N, A | Y_N | A | 95.6 | Y | B | 117.9 |
| ectel_and2_1 | ss | A=1 B=1 | A, B | Y | B | 118.5 | Y_N | A_N | 110.2 |
| ectel_and2_1 | ss | A=1 B=1 | B, A | Y | A | 94.8 | Y_N | B_N | 117.7 |
| ectel_xor2_1 | tt | A=0 B=0 | A_N, B_N | Y_N | B_N | 81.0 | Y | A | 77.6 |
| ectel_xor2_1 | tt | A=0 B=0 | B_N, A_N | Y_N | A_N | 66.5 | Y | B | 80.4 |
| ectel_xor2_1 | tt | A=0 B=1 | A_N, B | Y | B | 81.2 | Y_N | A | 79.2 |
| ectel_xor2_1 | tt | A=0 B=1 | B, A_N | Y | A_N | 66.6 | Y_N | B_N | 79.3 |
| ectel_xor2_1 | tt | A=1 B=0 | A, B_N | Y | B_N | 80.9 | Y_N | A_N | 76.7 |
| ectel_xor2_1 | tt | A=1 B=0 | B_N, A | Y | A | 65.9 | Y_N | B | 80.2 |
| ectel_xor2_1 | tt | A=1 B=1 | A, B | Y_N | B | 80.6 | Y | A_N | 77.0 |
| ectel_xor2_1 | tt | A=1 B=1 | B, A | Y_N | A | 66.5 | Y | B_N | 81.4 |
| ectel_xor2_1 | ss | A=0 B=0 | A_N, B_N | Y_N | B_N | 125.1 | Y | A | 120.9 |
| ectel_xor2_1 | ss | A=0 B=0 | B_N, A_N | Y_N | A_N | 101.8 | Y | B | 124.2 |
| ectel_xor2_1 | ss | A=0 B=1 | A_N, B | Y | B | 125.5 | Y_N | A | 123.5 |
| ectel_xor2_1 | ss | A=0 B=1 | B, A_N | Y | A_N | 101.9 | Y_N | B_N | 122.3 |
| ectel_xor2_1 | ss | A=1 B=0 | A, B_N | Y | B_N | 125.1 | Y_N | A_N | 119.1 |
| ectel_xor2_1 | ss | A=1 B=0 | B_N, A | Y | A | 100.9 | Y_N | B | 123.9 |
| ectel_xor2_1 | ss | A=1 B=1 | A, B | Y_N | B | 124.7 | Y | A_N | 119.6 |
| ectel_xor2_1 | ss | A=1 B=1 | B, A | Y_N | A | 101.9 | Y | B_N | 125.8 |

For each order of arrival of the pairs, the spread is the largest less the least first-wave delay over the input values, as a share of their mean. A first-wave rail is faster when its lower device arrives first, so the orders are not mixed.

| cell | corner | pairs in order | least (ps) | largest (ps) | spread (%) |
|---|---|---|---|---|---|
| ectel_and2_1 | tt | A, B | 76.6 | 78.0 | 1.80 |
| ectel_and2_1 | tt | B, A | 61.6 | 62.6 | 1.52 |
| ectel_and2_1 | ss | A, B | 118.3 | 120.5 | 1.90 |
| ectel_and2_1 | ss | B, A | 93.9 | 95.6 | 1.81 |
| ectel_xor2_1 | tt | A, B | 80.6 | 81.2 | 0.76 |
| ectel_xor2_1 | tt | B, A | 65.9 | 66.6 | 0.95 |
| ectel_xor2_1 | ss | A, B | 124.7 | 125.5 | 0.59 |
| ectel_xor2_1 | ss | B, A | 100.9 | 101.9 | 1.03 |
