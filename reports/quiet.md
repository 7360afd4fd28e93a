# Quiet neighbour

Written by `python3 reports/quiet.py -o reports/quiet.md` from the netlists of `signoff extract`. Each cell runs on its own supply and bulk source with ideal 50 ps drivers, CK period 4 ns and high 2 ns. TEL inputs rise 0.3 ns (first wave) and 1 ns (second wave) after CK and fall with it, every value once from precharge. Kit inputs change 0.3 ns after CK (the register's D 3 ns after CLK), over every pair of successive values. Each output drives one input of its own family's buffer. The window runs from CK rising to the latest 90% point of any output swing of the high phase over all cycles. Bulk current flows into VPW for a TEL cell and into the substrate (NMOS bulks) for a kit cell, and the bulk charge is half the integral of its magnitude over a cycle. Peaks and charges are the largest over cycles, and spreads are the largest less the least over cycles, as a share of the largest cycle charge.

| cell | corner | peak VDD current (uA) | peak bulk current (uA) | cycle charge (fC) | cycle charge spread (%) | window (ps) | charge outside window (fC) | outside spread (%) | bulk charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| ectel_buf_1 | tt | 415.3 | 88.60 | 30.82 | 0.001 | 1098 | 17.05 | 0.0247 | 2.535 |
| ectel_buf_1 | ss | 275.7 | 66.88 | 27.85 | 0.002 | 1149 | 15.54 | 0.0296 | 2.755 |
| sg13g2_buf_1 | tt | 158.2 | 13.24 | 6.32 | 99.995 | 373 | 1.22 | 19.2503 | 0.270 |
| sg13g2_buf_1 | ss | 88.4 | 9.60 | 5.72 | 99.968 | 407 | 1.13 | 19.8167 | 0.297 |
| sg13g2_and2_1 | tt | 221.4 | 19.44 | 7.98 | 116.263 | 397 | 1.24 | 15.4972 | 0.347 |
| sg13g2_and2_1 | ss | 145.0 | 17.78 | 7.20 | 115.572 | 449 | 1.16 | 16.0442 | 0.380 |
| sg13g2_xor2_1 | tt | 288.4 | 37.16 | 12.61 | 118.462 | 435 | 0.98 | 7.7374 | 0.549 |
| sg13g2_xor2_1 | ss | 229.1 | 26.59 | 11.19 | 114.844 | 504 | 0.93 | 8.2648 | 0.581 |
| sg13g2_dfrbp_1 | tt | 197.9 | 22.57 | 35.83 | 49.194 | 186 | 21.62 | 32.3251 | 1.650 |
| sg13g2_dfrbp_1 | ss | 110.1 | 16.80 | 32.10 | 48.838 | 288 | 19.55 | 32.7035 | 1.736 |
