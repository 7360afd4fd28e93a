# First and second wave

Written by `python3 reports/first_wave.py -o reports/first_wave.md` from the netlists of `signoff extract`, one ngspice run for each cell and corner. Every output rail drives the input pair of one ectel_buf_1. Ideal 50 ps ramps raise CK, then one rail of each input pair 0.3 ns and 0.8 ns after CK (first wave) and the other rails 1.5 ns and 2.0 ns after CK (second wave), in the order given, and every rail falls with CK 3 ns after it rose. A delay runs from the 50% point of the input that completes the rail's function to the 50% point of the rail. No rail rose above 10% of the supply before that input.

| cell | corner | value | order | first rail | from | first wave (ps) | second rail | from | second wave (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ectel_and2_1 | tt | A=0 B=0 | A_N, B_N | Y_N | B_N | 88.2 | Y | B | 89.3 |
| ectel_and2_1 | tt | A=0 B=0 | B_N, A_N | Y_N | A_N | 71.8 | Y | A | 69.9 |
| ectel_and2_1 | tt | A=0 B=1 | A_N, B | Y_N | B | 88.3 | Y | A | 69.9 |
| ectel_and2_1 | tt | A=0 B=1 | B, A_N | Y_N | A_N | 72.3 | Y | A | 69.9 |
| ectel_and2_1 | tt | A=1 B=0 | A, B_N | Y_N | B_N | 87.1 | Y | B | 88.8 |
| ectel_and2_1 | tt | A=1 B=0 | B_N, A | Y_N | A | 73.1 | Y | B | 89.1 |
| ectel_and2_1 | tt | A=1 B=1 | A, B | Y | B | 89.6 | Y_N | A_N | 80.9 |
| ectel_and2_1 | tt | A=1 B=1 | B, A | Y | A | 70.3 | Y_N | B_N | 86.7 |
| ectel_and2_1 | ss | A=0 B=0 | A_N, B_N | Y_N | B_N | 138.6 | Y | B | 140.8 |
| ectel_and2_1 | ss | A=0 B=0 | B_N, A_N | Y_N | A_N | 112.0 | Y | A | 109.1 |
| ectel_and2_1 | ss | A=0 B=1 | A_N, B | Y_N | B | 138.8 | Y | A | 109.2 |
| ectel_and2_1 | ss | A=0 B=1 | B, A_N | Y_N | A_N | 112.9 | Y | A | 109.1 |
| ectel_and2_1 | ss | A=1 B=0 | A, B_N | Y_N | B_N | 136.9 | Y | B | 139.6 |
| ectel_and2_1 | ss | A=1 B=0 | B_N, A | Y_N | A | 114.5 | Y | B | 140.5 |
| ectel_and2_1 | ss | A=1 B=1 | A, B | Y | B | 141.4 | Y_N | A_N | 127.3 |
| ectel_and2_1 | ss | A=1 B=1 | B, A | Y | A | 109.8 | Y_N | B_N | 136.3 |
| ectel_xor2_1 | tt | A=0 B=0 | A_N, B_N | Y_N | B_N | 84.2 | Y | A | 80.8 |
| ectel_xor2_1 | tt | A=0 B=0 | B_N, A_N | Y_N | A_N | 69.7 | Y | B | 83.9 |
| ectel_xor2_1 | tt | A=0 B=1 | A_N, B | Y | B | 84.3 | Y_N | A | 82.4 |
| ectel_xor2_1 | tt | A=0 B=1 | B, A_N | Y | A_N | 69.7 | Y_N | B_N | 83.0 |
| ectel_xor2_1 | tt | A=1 B=0 | A, B_N | Y | B_N | 84.3 | Y_N | A_N | 79.8 |
| ectel_xor2_1 | tt | A=1 B=0 | B_N, A | Y | A | 69.5 | Y_N | B | 83.4 |
| ectel_xor2_1 | tt | A=1 B=1 | A, B | Y_N | B | 83.8 | Y | A_N | 80.0 |
| ectel_xor2_1 | tt | A=1 B=1 | B, A | Y_N | A | 70.0 | Y | B_N | 85.0 |
| ectel_xor2_1 | ss | A=0 B=0 | A_N, B_N | Y_N | B_N | 130.7 | Y | A | 126.5 |
| ectel_xor2_1 | ss | A=0 B=0 | B_N, A_N | Y_N | A_N | 107.5 | Y | B | 130.3 |
| ectel_xor2_1 | ss | A=0 B=1 | A_N, B | Y | B | 131.0 | Y_N | A | 129.2 |
| ectel_xor2_1 | ss | A=0 B=1 | B, A_N | Y | A_N | 107.5 | Y_N | B_N | 128.7 |
| ectel_xor2_1 | ss | A=1 B=0 | A, B_N | Y | B_N | 131.1 | Y_N | A_N | 124.6 |
| ectel_xor2_1 | ss | A=1 B=0 | B_N, A | Y | A | 107.3 | Y_N | B | 129.6 |
| ectel_xor2_1 | ss | A=1 B=1 | A, B | Y_N | B | 130.5 | Y | A_N | 124.9 |
| ectel_xor2_1 | ss | A=1 B=1 | B, A | Y_N | A | 108.3 | Y | B_N | 132.0 |

For each order of arrival of the pairs, the spread is the largest less the least first-wave delay over the input values, as a share of their mean. A first-wave rail is faster when its lower device arrives first, so the orders are not mixed.

| cell | corner | pairs in order | least (ps) | largest (ps) | spread (%) |
|---|---|---|---|---|---|
| ectel_and2_1 | tt | A, B | 87.1 | 89.6 | 2.91 |
| ectel_and2_1 | tt | B, A | 70.3 | 73.1 | 3.92 |
| ectel_and2_1 | ss | A, B | 136.9 | 141.4 | 3.28 |
| ectel_and2_1 | ss | B, A | 109.8 | 114.5 | 4.16 |
| ectel_xor2_1 | tt | A, B | 83.8 | 84.3 | 0.67 |
| ectel_xor2_1 | tt | B, A | 69.5 | 70.0 | 0.72 |
| ectel_xor2_1 | ss | A, B | 130.5 | 131.1 | 0.52 |
| ectel_xor2_1 | ss | B, A | 107.3 | 108.3 | 0.90 |
