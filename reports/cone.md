# Cone

Written by `python3 reports/cone.py -o reports/cone.md` from the netlists of `signoff extract`, one ngspice run for each cell and corner. Each chain holds 12 stages of one cell and a load stage, and every stage drives both input pairs of the next, rail for rail. Each stage has a supply of its own. Ideal 50 ps ramps raise CK, then one rail of each pair of stage one 0.2 ns later, and those rails fall with CK 3 ns after it rose, once with the value 1 and once with 0. The overlap of a depth is the time from CK's midpoint to the midpoint of the fall of that depth's high output rail, which is the overlap at the next stage's inputs. A chain has levelled off when its last stage adds no more than 1% of charge and 1 ps of overlap to the stage before it, and the plateau depth is the first from which no stage adds more. Figures are the larger of the two values.

| cell | corner | plateau overlap (ps) | plateau depth | charge at depth 1 (fC) | at depth 2 (fC) | at the plateau (fC) | last stage adds (%) | last stage adds (ps) |
|---|---|---|---|---|---|---|---|---|
| ectel_buf_1 | tt | 87.3 | 5 | 15.4 | 22.5 | 27.7 | 0.01 | -0.02 |
| ectel_buf_1 | ss | 125.7 | 4 | 14.0 | 20.1 | 24.0 | 0.00 | -0.03 |
| ectel_buf_1 | fs at 1.20 V, 25 C | 104.1 | 5 | 15.5 | 22.5 | 30.8 | 0.00 | -0.04 |
| ectel_buf_1 | fs at 1.08 V, 125 C | 110.3 | 5 | 14.1 | 20.1 | 24.9 | 0.00 | -0.05 |
| ectel_and2_1 | tt | 91.4 | 3 | 24.3 | 35.7 | 38.5 | 0.01 | 0.05 |
| ectel_and2_1 | ss | 133.3 | 3 | 22.1 | 31.9 | 33.9 | 0.00 | 0.09 |
| ectel_and2_1 | fs at 1.20 V, 25 C | 103.0 | 4 | 24.4 | 35.7 | 40.8 | 0.01 | 0.04 |
| ectel_and2_1 | fs at 1.08 V, 125 C | 116.6 | 3 | 22.2 | 32.0 | 34.9 | 0.00 | 0.06 |
| ectel_xor2_1 | tt | 78.1 | 4 | 26.5 | 39.2 | 43.5 | -0.00 | 0.07 |
| ectel_xor2_1 | ss | 114.6 | 4 | 24.0 | 35.0 | 38.1 | -0.01 | 0.09 |
| ectel_xor2_1 | fs at 1.20 V, 25 C | 83.1 | 4 | 26.6 | 38.9 | 44.8 | 0.00 | 0.06 |
| ectel_xor2_1 | fs at 1.08 V, 125 C | 95.6 | 4 | 24.1 | 34.9 | 38.7 | -0.01 | 0.07 |

## Fight current

ectel_buf_1 at tt has its clocked PMOS on a supply of their own. With CK low and the true rail high the operating point puts 201.3 uA through them, which is 20.13 fC per 100 ps. Transients with the true rail falling 100, 200, 300 and 400 ps after CK draw 22.86, 42.95, 63.08, 83.20 fC from that supply over the cycle, a fitted 20.12 fC per 100 ps of overlap.
