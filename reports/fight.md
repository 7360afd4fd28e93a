# Fight point

Written by `python3 reports/fight.py -o reports/fight.md` from the netlists of `signoff extract`, one ngspice operating point for each cell and corner, with CK low and every data rail of the cell at VDD. The fs corner is the kit's fast NMOS and slow PMOS, at the supply and temperature of tt and of ss. Every output must lie below 10% of VDD, and the margin is that limit less the output's level.

| cell | corner | output | driving node (V) | output (mV) | margin (mV) |
|---|---|---|---|---|---|
| ectel_buf_1 | tt, 1.20 V, 25 C | Y | x 0.975 | 0.0 | 120.0 |
| ectel_buf_1 | tt, 1.20 V, 25 C | Y_N | x_n 0.975 | 0.0 | 120.0 |
| ectel_buf_1 | ss, 1.08 V, 125 C | Y | x 0.914 | 0.0 | 108.0 |
| ectel_buf_1 | ss, 1.08 V, 125 C | Y_N | x_n 0.914 | 0.0 | 108.0 |
| ectel_buf_1 | fs, 1.20 V, 25 C | Y | x 0.854 | 0.2 | 119.8 |
| ectel_buf_1 | fs, 1.20 V, 25 C | Y_N | x_n 0.854 | 0.2 | 119.8 |
| ectel_buf_1 | fs, 1.08 V, 125 C | Y | x 0.816 | 0.5 | 107.5 |
| ectel_buf_1 | fs, 1.08 V, 125 C | Y_N | x_n 0.816 | 0.5 | 107.5 |
| ectel_and2_1 | tt, 1.20 V, 25 C | Y | x 1.135 | 0.0 | 120.0 |
| ectel_and2_1 | tt, 1.20 V, 25 C | Y_N | x_n 0.901 | 0.2 | 119.8 |
| ectel_and2_1 | ss, 1.08 V, 125 C | Y | x 1.044 | 0.0 | 108.0 |
| ectel_and2_1 | ss, 1.08 V, 125 C | Y_N | x_n 0.854 | 0.1 | 107.9 |
| ectel_and2_1 | fs, 1.20 V, 25 C | Y | x 1.059 | 0.0 | 120.0 |
| ectel_and2_1 | fs, 1.20 V, 25 C | Y_N | x_n 0.753 | 3.9 | 116.1 |
| ectel_and2_1 | fs, 1.08 V, 125 C | Y | x 0.974 | 0.0 | 108.0 |
| ectel_and2_1 | fs, 1.08 V, 125 C | Y_N | x_n 0.739 | 2.6 | 105.4 |
| ectel_xor2_1 | tt, 1.20 V, 25 C | Y | x 0.956 | 0.0 | 120.0 |
| ectel_xor2_1 | tt, 1.20 V, 25 C | Y_N | x_n 0.967 | 0.0 | 120.0 |
| ectel_xor2_1 | ss, 1.08 V, 125 C | Y | x 0.901 | 0.0 | 108.0 |
| ectel_xor2_1 | ss, 1.08 V, 125 C | Y_N | x_n 0.909 | 0.0 | 108.0 |
| ectel_xor2_1 | fs, 1.20 V, 25 C | Y | x 0.811 | 0.8 | 119.2 |
| ectel_xor2_1 | fs, 1.20 V, 25 C | Y_N | x_n 0.829 | 0.5 | 119.5 |
| ectel_xor2_1 | fs, 1.08 V, 125 C | Y | x 0.787 | 0.9 | 107.1 |
| ectel_xor2_1 | fs, 1.08 V, 125 C | Y_N | x_n 0.800 | 0.7 | 107.3 |

| cell | least margin (mV) | output | corner |
|---|---|---|---|
| ectel_buf_1 | 107.5 | Y | fs, 1.08 V, 125 C |
| ectel_and2_1 | 105.4 | Y_N | fs, 1.08 V, 125 C |
| ectel_xor2_1 | 107.1 | Y | fs, 1.08 V, 125 C |
