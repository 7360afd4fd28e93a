# ectel cell library

## Frame

Every TEL cell is two kit rows high (7.56 um) and a whole number of 0.48 um sites wide. VDD runs on Metal1 along both edges and VSS along the middle, so each half looks to a neighbour like a kit cell whose row shares that VSS rail. The NMOS of both halves lie in one isolated p-well pocket around the VSS rail, with their bulk on VPW. The PMOS lie in the two NWell halves at the edges.

Every number that follows from a design rule is computed by `layout/frame.py` from `rules/sg13g2.toml`, which `rules/from_deck.py` generates from the kit's rule values. Positions are in um from the bottom edge of the cell. W is the cell's width.

| item | extent | derivation |
|---|---|---|
| VDD rails | y -0.22 to 0.22 and 7.34 to 7.78 | as sg13g2_stdcell |
| VSS rail | y 3.56 to 4.00 | as sg13g2_stdcell |
| NWell halves | y -0.39 to 2.03 and 5.53 to 7.95, x -0.24 to W + 0.24 | the kit's NWell edge 1.75 from VSS |
| nBuLay | x 0.89 to W - 0.89, y -0.39 to 7.95 | NBL.e 1.0 from kit N+Activ 0.11 inside a side edge |
| ring columns | NWell over nBuLay, x 0.89 to 1.51 and W - 1.51 to W - 0.89 | nmosi.d 0.62 |
| NMOS window | x 2.13 to W - 2.13, y 2.42 to 5.14 | nmosi.b 1.24 and nmosi.c 0.39 |
| PMOS windows | y 0.585 to 1.72 and 5.84 to 6.975 | NW.c 0.31 inside the NWell edge |
| substrate ties | P+Activ at the VSS rail, x 0 to 0.39 and W - 0.39 to W | NBL.f 0.5 from the pocket |

The side ties keep the kit's tie outline (Activ 0.30 high, pSD 0.36 high) for the first 0.155 um from the edge, so that a kit neighbour's tie merges with them and the N+Activ that fill and tie cells place near their side edge keeps Act.b and pSD.d. Further in, the Activ is 0.33 high and the pSD 0.39 high, which brings each tie alone to Act.d (0.122 um2) and pSD.k (0.25 um2). Two TEL ties meet with the steps 0.31 apart, exactly pSD.b.

The NWell over nBuLay is 2.42 um high in each half. Magic reads p-diffusion in NWell over a thinner nBuLay strip (under 2.28 um) as a pnpMPA device, and the full-height nBuLay also joins the nBuLay that the deck generates under a neighbour's NWell across a VDD rail.

## Cells

### ectel_buf_1

The iDDPL buffer of the TEL paper (section II.B), six NMOS and six PMOS. The true rail is drawn below the VSS rail and the false rail is its mirror image above it, so both rails see the same devices and wiring.

| device | net (drain, gate, source) | W/L (um) | role |
|---|---|---|---|
| MP1, MP2 | X, CK, VDD | 0.84/0.13 | precharge of the dynamic node |
| MP3, MP4 | M, CK, VDD | 0.60/0.13 | precharge of the middle of the stack |
| MN1, MN3 | X, A, M | 0.74/0.13 | upper pull-down |
| MN2, MN4 | M, A, VSS | 0.74/0.13 | lower pull-down |
| MP5, MP6 | Y, X, VDD | 1.12/0.13 | output inverter |
| MN5, MN6 | Y, X, VSS | 0.74/0.13 | output inverter |

The names are those of the true rail. The false rail has X_N, M_N, A_N and Y_N. Every NMOS has its bulk on VPW.

While CK is low, MP1 to MP4 hold X and M at VDD, so Y and Y_N are low. When CK rises, a rising A discharges X through the two-transistor stack and Y rises. The stack has no foot device, so a data rail that is still high when CK falls fights the precharge PMOS until its driver precharges too. Data rails must therefore be low whenever CK is low, apart from that overlap of one precharge delay in a chain.

The clock reaches both halves through a poly spine at x = 1.30 to 1.50 that crosses under the VSS rail, because Metal2 is kept for VPW and for the router.

### ectel_and2_1

The iDDPL AND/NAND, 16 sites (7.68 x 7.56 um), nine NMOS and eight PMOS. Y = CK·A·B, and Y_N = CK·(A_N·(B + B_N) + A·B_N), the false rail written as its network is drawn rather than as CK·(A_N + B_N). Every pull-down path holds one device of each input pair, A above B, so neither rail rises before both pairs carry a value, and every path is two devices deep (the NAND approach of the TEL paper, section II.B). Each product term has a stack node of its own (M, N1 and N2), because a node shared by both rails would hang a second precharged node on the evaluating rail for some values only.

| device | net (drain, gate, source) | W/L (um) | role |
|---|---|---|---|
| MP1 | X, CK, VDD | 0.60/0.13 | precharge of the true dynamic node |
| MP2, MP8 | X_N, CK, VDD | 0.78/0.13, 1.12/0.13 | precharge of the false dynamic node |
| MP3, MP4, MP5 | M, N1 and N2, CK, VDD | 0.60/0.13 | precharge of the stack nodes |
| MN1 | X, A, M | 0.74/0.13 | true rail, upper |
| MN2 | M, B, VSS | 0.42/0.13 | true rail, lower |
| MN3 | X_N, A_N, N1 | 0.74/0.13 | false rail, term A_N·(B + B_N), upper |
| MN4, MN5 | N1, B and B_N, VSS | 0.74/0.13 | false rail, term A_N·(B + B_N), lower |
| MN6 | X_N, A, N2 | 0.74/0.13 | false rail, term A·B_N, upper |
| MN7 | N2, B_N, VSS | 0.68/0.13 | false rail, term A·B_N, lower |
| MP6, MP7 | Y and Y_N, X and X_N, VDD | 1.12/0.13 | output inverters |
| MN8, MN9 | Y and Y_N, X and X_N, VSS | 0.74/0.13 | output inverters |

X_N is precharged by 1.90 um against 0.60 um on X, because with CK low and all four data rails high both false-rail paths conduct, and at 0.60 um x_n settled at 0.21 V at fs with Y_N high (reports/fight.md). MP2 is as wide as the B_N poly loop above the upper strip allows, and MP8 stands beside the N2 precharge past the X_N riser, which branches over to it in poly above the gate ends. X_N carries two pull-down drains and the wider precharge, and X one drain, so MN2 is narrowed to slow the true rail towards the false one. N1 carries one more drain than M and N2, so MN7 is narrower too. Both were sized on the extracted netlist. The two orders of arrival want MN2 about 40 nm apart, and at 0.42 um the first-wave delays of the four values agree within 4.2% (reports/first_wave.md), against 2% before the precharge was widened. The true rail's stack and both output inverters are drawn below the VSS rail and the five false-rail devices above it, in one strip. A, B and X_N cross under the VSS rail in poly.

### ectel_xor2_1

The iDDPL XOR/XNOR, ten NMOS and ten PMOS. Y = CK·(A·B_N + A_N·B) and Y_N = CK·(A·B + A_N·B_N). Each rail has a network of its own, with the A pair above the B pair, drawn below the VSS rail for Y and mirrored above it for Y_N. A differential cascode network would share the B devices between the rails with two fewer NMOS and two fewer PMOS, but its shared stack nodes would be needed in both halves of the frame, where no Metal1 net can cross the VSS rail.

| device | net (drain, gate, source) | W/L (um) | role |
|---|---|---|---|
| MP1, MP9 and MP2, MP10 | X and X_N, CK, VDD | 0.75/0.13 | precharge of the dynamic nodes, two fingers each |
| MP3 to MP6 | P, Q, P_N and Q_N, CK, VDD | 0.60/0.13 | precharge of the stack nodes |
| MN1, MN2 | X, A, P and P, B_N, VSS | 0.74/0.13, 0.70/0.13 | true rail, term A·B_N |
| MN3, MN4 | X, A_N, Q and Q, B, VSS | 0.74/0.13 | true rail, term A_N·B |
| MN5, MN6 | X_N, A, P_N and P_N, B, VSS | 0.74/0.13, 0.67/0.13 | false rail, term A·B |
| MN7, MN8 | X_N, A_N, Q_N and Q_N, B_N, VSS | 0.74/0.13 | false rail, term A_N·B_N |
| MP7, MP8 | Y and Y_N, X and X_N, VDD | 1.12/0.13 | output inverters |
| MN9, MN10 | Y and Y_N, X and X_N, VSS | 0.74/0.13 | output inverters |

The cell is 17 sites (8.16 x 7.56 um). A and A_N cross under the VSS rail in poly straight up. B and B_N change places between the halves, so they cross under the lower strip, where B_N hops over B in Metal1. The node Q (Q_N above) is wired over the NMOS strip to its precharge PMOS at the far left, which loads it more than P, and the two halves are not drawn at the same distance from the VSS rail. MN2 and MN6 are therefore narrowed to 0.70 and 0.67 um, which was found on the extracted netlist and brings the first-wave delays of the four values within 1% in each order of arrival with ideal 50 ps input ramps (reports/first_wave.md). With each input pair driven from an ectel_buf_1 the spread is larger, and in a run outside the project's benches it stayed within the specification's 5% row, whose bench spread_xor2_1 is not written yet. With all four lower devices at 0.74 um the spread was 4.95% at tt and 5.27% at ss.

X and X_N are each precharged by two 0.75 um fingers on either side of one drain. With CK low and all four data rails high, a single 0.6 um device left X near 0.3 V at fs and Y high, and 1.5 um holds Y and Y_N within 1 mV of VSS at every corner (reports/fight.md). The inverter PMOS shares the far VDD diffusion of the second finger, which keeps the cell at 17 sites.

### Area and devices

Areas are those that the lvs check of `signoff run` reports (CELL.area_um2). The devices are counted against the TEL paper's Table III.

| cell | area (um2) | kit cell | kit area (um2) | ratio | devices | Table III |
|---|---|---|---|---|---|---|
| ectel_buf_1 | 54.43 | sg13g2_buf_1 | 7.26 | 7.50 | 6N + 6P | 6N + 6P |
| ectel_and2_1 | 58.06 | sg13g2_and2_1 | 9.07 | 6.40 | 9N + 8P | 10N + 6P |
| ectel_xor2_1 | 61.69 | sg13g2_xor2_1 | 14.52 | 4.25 | 10N + 10P | 12N + 6P |

### ectel_tapiso_1

A pocket with a wide VPW tie and four NMOS capacitors (W = 0.96 um, L = 0.90 um) with their gates on VDD and their source, drain and bulk on VPW. The gates at 1.2 V keep the channels inverted. A switching ectel_buf_1 pushes about 0.4 fC into VPW per edge, so 10 mV of disturbance needs about 40 fF within reach. `make tapcap` simulates the extracted cell at 1 MHz at the tt corner and gives 45.4 fF. The gate oxide alone (t_ox = 2.24 nm, 3.46 um2) gives 53 fF, and tests/test_tap.py holds the simulated figure between 0.7 and 1.0 times that.

## Pins

The x extents below are those of the committed LEF, Via1 pads included.

| pin | layer | direction | ectel_buf_1 | ectel_and2_1 | ectel_xor2_1 | ectel_tapiso_1 |
|---|---|---|---|---|---|---|
| Y | Metal1 | output | 4.19 to 4.45 | 3.73 to 3.945 | 4.655 to 7.04 | |
| Y_N | Metal1 | output | 4.19 to 4.45 | 4.695 to 4.91 | 4.655 to 7.04 | |
| A | Metal1 | input | 1.76 to 2.02 | 2.775 to 3.04 | 1.775 to 2.065 | |
| A_N | Metal1 | input | 1.76 to 2.02 | 3.255 to 3.52 | 3.695 to 3.985 | |
| B | Metal1 | input | | 1.335 to 2.02 | 3.695 to 4.06 | |
| B_N | Metal1 | input | | 1.335 to 2.02 | 1.775 to 2.48 | |
| CK | Metal1 | input | 1.27 to 1.53 | 1.27 to 1.545 | 0.335 to 0.65 | |
| VPW | Metal2 | input, USE SIGNAL | 4.655 to 4.945 | 5.135 to 5.425 | 5.615 to 5.905 | 5.135 to 5.425 |
| VDD, VSS | Metal1 | power | rails | rails | rails | rails |

Every signal pin covers a crossing of the technology LEF's tracks (Metal2 at x = k·0.48, Metal1 at y = j·0.42), which layout/tracks.py checks on the committed LEF. VPW is the only Metal2 inside the cells and never touches a Metal1 rail.

## Timing and power views

The Liberty files are written by `char/characterise.py` from the netlists of `signoff extract` (build/extracted/CELL.spice) with the kit's ngspice models. `make lib` writes them into build/lib and the Verilog models into build/verilog, where `char/specify.py` adds the specify block from the typical file and `overlap_limit` from the slow one. The committed files are copied from there by `make views`, and the rebuilt check of `signoff run` holds `lib/*.lib`, `lef/*.lef` and `verilog/*.v` equal to the rebuilt ones.

| file | corner | supply, temperature | models |
|---|---|---|---|
| lib/ectel_typ_1p20V_25C.lib | tt | 1.2 V, 25 C | mos_tt, res_typ, cap_typ |
| lib/ectel_slow_1p08V_125C.lib | ss | 1.08 V, 125 C | mos_ss, res_wcs, cap_wcs |

Delays are taken at 50% of the supply and slews from 20% to 80%, driven by straight ramps. The tables index the related pin's slew (0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5 and 0.75 ns) and the load on each output (0.5, 2, 6, 20 and 60 fF). The two outputs carry the same load in every run. The slews 0.08, 0.2 and 0.5 ns were added because delay is concave in slew.

### Cycles and schedule

Each (slew, load) point is one ngspice transient of TEL cycles, and every cycle starts from precharge. A cycle raises CK, then the first-wave rail of each pair and the second-wave rail of each pair one at a time in the same order, and lowers CK with every data rail. A cell has one such cycle for every input value in every order of arrival of its pairs, and one more for every value with its first-wave rails rising at the CK edge: 4 cycles for ectel_buf_1 and 12 for ectel_and2_1 and ectel_xor2_1.

The characteriser works in three steps for each cell and corner.

1. The four corners of the grid run every cycle with the spacing of the first schedule (2 ns + 4 ramps + 50 kOhm times the load). For each event the settling time runs until every output lies within 0.5% of the supply of its level at the end of the gap and less than 0.02 fC of supply charge is still to come. The spacing a · ramp + b + R · load is fitted to the longest settling time of each run, with the steeper slope along each axis and the least offset that covers all four, and stretched by 1.25.
2. The four corners run every cycle again at the fitted spacing. The fewest cycles whose slowest entries reproduce every delay and slew entry of the four runs within 0.5% or 0.5 ps, and that hold an event for every energy table, are chosen (DR-44). Among sets of equal size the first in the order of the cycles is taken.
3. The interior point (50 ps, 2 fF), from which the Verilog delays are taken and the pin capacitances, runs every cycle. The other 35 points run the chosen cycles only. The build fails when an interior entry over every cycle differs from that over the chosen cycles by more than 1% and by more than 1 ps.

A rising input lifts floating stack nodes above VDD, and they decay during the gap, so delays depend on the spacing by about 1% (DR-45). The spacing is therefore part of the condition of every table, and a comment at the head of each cell of the Liberty file states it. ngspice takes its own step within 20 ps, and crossings are found by quadratic interpolation through the two samples around them and the nearer neighbouring sample. At the end of each gap every output must lie within 2% of the supply of its rail. An output that switches must cross 10, 20, 50, 80 and 90% of the supply exactly once within its gap, and one that holds must cross neither 10% nor 90%, so a glitch fails the point instead of setting a slew. A run whose results miss a cycle it was scheduled to hold fails as well.

`make lib` on this commit chose the following spacings and cycles. The cycles are numbered in the order of char/tel.py's `cycles`: for each value from 1 down to 0 of every pair, the orders of arrival with the A pair first, then the B pair first, then the cycle with the first wave at the CK edge.

| cell | corner | spacing | chosen cycles |
|---|---|---|---|
| ectel_buf_1 | tt | 1.150 · ramp + 0.116 ns + 20.69 kOhm · load | 3 of 4 (0, 1, 3) |
| ectel_buf_1 | ss | 1.098 · ramp + 0.178 ns + 30.42 kOhm · load | 3 of 4 (0, 1, 3) |
| ectel_and2_1 | tt | 2.738 · ramp + 1.212 ns + 32.08 kOhm · load | 8 of 12 (0, 1, 2, 4, 5, 6, 8, 9) |
| ectel_and2_1 | ss | 2.782 · ramp + 1.230 ns + 34.57 kOhm · load | 8 of 12 (0, 1, 2, 4, 5, 6, 8, 9) |
| ectel_xor2_1 | tt | 2.598 · ramp + 1.187 ns + 31.61 kOhm · load | 8 of 12 (0, 1, 2, 3, 5, 6, 7, 9) |
| ectel_xor2_1 | ss | 2.544 · ramp + 1.162 ns + 33.19 kOhm · load | 10 of 12 (0, 1, 2, 3, 5, 6, 7, 8, 9, 11) |

In ectel_and2_1 at tt the slowest entries of A to Y_N, B to Y_N, B_N to Y_N and CK to Y rising each lie in one cycle only, so at least four cycles run at every point. The offset of the two-input cells is set by the supply charge still to come, which decays slowly where a lifted stack node returns charge into VDD through its precharge PMOS.

### Cost

The characteriser prints the accepted time points of each cell and corner, summed over every run of the cell, and the processor time of its ngspice runs. The count is that of the rows ngspice writes, which is its own count of accepted time points, and does not depend on the machine. char/cells.toml states a ceiling for each logic cell, about a tenth above its larger count, and the build fails when a cell passes it (DR-49). The ceilings sum to 1.175 million points a corner. At about 0.35 ms of one core a point, as in the runs below, the build stage's 20 minutes on two cores hold about 6.8 million, so the grid keeps 8 slews by 5 loads.

The first schedule's figures come from the equivalence runs below, which run every cycle at every point with its gaps and a 5 ps step. Processor seconds are those of the ngspice runs on an otherwise idle machine of 8 cores.

| cell | corner | first schedule: points | core-seconds | this schedule: points | core-seconds | share of core time |
|---|---|---|---|---|---|---|
| ectel_buf_1 | tt | 568871 | 122 | 76097 | 30 | 25% |
| ectel_buf_1 | ss | 564413 | 121 | 77368 | 31 | 26% |
| ectel_and2_1 | tt | 2455686 | 681 | 471198 | 154 | 23% |
| ectel_and2_1 | ss | 2439641 | 685 | 466899 | 169 | 25% |
| ectel_xor2_1 | tt | 2455521 | 758 | 475159 | 163 | 22% |
| ectel_xor2_1 | ss | 2439244 | 784 | 517376 | 191 | 24% |

About a fifth of the new schedule's time goes to the settling runs of step 1, which keep the first schedule's long gaps.

### Equivalence of the schedules

`make equivalence` runs `char/equivalence.py`, which runs every cycle at every grid point with the first schedule's gaps and 5 ps step and compares every delay and slew entry of the built Liberty with it. Its run on this commit (the same script, run once for each cell and corner) gave:

| cell | corner | entries | largest difference (ps) | largest difference (%) | median (ps, %) |
|---|---|---|---|---|---|
| ectel_and2_1 | tt | 800 | 0.644 (B to Y rise delay, 0.75 ns, 60 fF) | 0.749 (A to Y_N rise slew, 0.75 ns, 6 fF) | 0.065, 0.055 |
| ectel_and2_1 | ss | 800 | 1.115 (B to Y rise delay, 0.75 ns, 60 fF) | 0.856 (CK to Y_N rise slew, 0.75 ns, 6 fF) | 0.126, 0.064 |
| ectel_xor2_1 | tt | 960 | 0.591 (CK to Y fall slew, 0.75 ns, 20 fF) | 1.102 (B to Y rise slew, 0.5 ns, 0.5 fF) | 0.103, 0.086 |
| ectel_xor2_1 | ss | 960 | 0.916 (A_N to Y_N rise delay, 0.75 ns, 20 fF) | 0.912 (CK to Y_N rise slew, 0.75 ns, 6 fF) | 0.201, 0.109 |
| ectel_buf_1 | tt | 480 | 0.465 (CK to Y fall slew, 0.02 ns, 60 fF) | 0.548 (A to Y rise slew, 0.75 ns, 6 fF) | 0.027, 0.025 |
| ectel_buf_1 | ss | 480 | 0.600 (A_N to Y_N rise slew, 0.75 ns, 6 fF) | 0.889 (the same entry) | 0.063, 0.042 |

No entry differs by more than 1% and by more than 1 ps. tests/test_schedule_ngspice.py repeats the comparison on a 2 x 2 grid of ectel_buf_1 in every CI run and refuses a delay 2% slower and a slew of the other edge.

### Interpolation

`make interpolation` runs the characteriser's transient of every cycle, at the stated spacing, for each logic cell at tt at the geometric midpoints of the grid, with and without the added slews, and prints the largest error of every arc's delay and slew against linear interpolation of the committed typical tables. Its run on this commit gave:

| cell | grid | midpoints | largest delay error | largest slew error |
|---|---|---|---|---|
| ectel_buf_1 | without 0.08, 0.2 and 0.5 ns | 16 | +4.01% (CK to Y_N fall), +7.83 ps (A_N to Y_N rise) | -3.80%, -1.64 ps (CK to Y_N fall) |
| ectel_buf_1 | with them | 28 | +1.65%, +3.23 ps (CK to Y_N fall) | -2.03% (A_N to Y_N rise), -2.14 ps (CK to Y_N fall) |
| ectel_and2_1 | without | 16 | +5.19%, +9.88 ps (A_N to Y_N rise) | -3.60% (CK to Y fall), -3.09 ps (A_N to Y_N rise) |
| ectel_and2_1 | with them | 28 | +2.29%, +5.27 ps (A_N to Y_N rise) | -3.50%, -3.82 ps (A_N to Y_N rise) |
| ectel_xor2_1 | without | 16 | +4.89% (A_N to Y rise), +10.24 ps (A to Y_N rise) | -3.79% (A_N to Y_N rise), -3.57 ps (A to Y_N rise) |
| ectel_xor2_1 | with them | 28 | +2.28% (A to Y rise), +5.57 ps (A to Y_N rise) | -3.64% (A_N to Y_N rise), -4.36 ps (A to Y_N rise) |

The largest errors of the two-input cells lie at the 0.39 to 0.61 ns slews, where the midpoint runs every cycle and the tables hold the chosen ones, so up to about 1% of an error is the choice of cycles and not the interpolation.

tests/test_lib_second_sim.py runs one midpoint of ectel_buf_1 in every CI run and holds its errors under 5%.

### Arcs

Every table entry is the slowest of the cycles run at that point in which the arc occurs, so the evaluation arc of a rail covers both its first-wave and its second-wave arrival. After every edge each output must follow its function, and a run in which it does not is an error.

| arc | timing_type | condition |
|---|---|---|
| data rail to output rail | combinational_rise | CK high, the rail rising that completes the output's function, every other input in the state of its cycle |
| CK to Y, Y_N (rise) | combinational_rise | CK rising with the first-wave rails at the same edge, the earliest a rail driven from CK (a flip-flop or encoder) can arrive |
| CK to Y, Y_N (fall) | combinational_fall | CK falling with every data rail falling at the same edge |

No data rail is ever high while CK is low, so the outputs have no arc from a falling data rail. The arcs of a two-input cell follow its functions as the networks are drawn, so ectel_and2_1 has A, B and B_N to Y_N as well as A_N, and ectel_xor2_1 has an arc from each of its four data rails to each output.

### Capacitance, leakage and energy

Pin capacitance is charge over swing at the interior point (50 ps, 2 fF), the larger over every cycle for each edge, and it is given for every pin (the XOR's B and B_N run in poly routes of different length). The VPW capacitance is the charge over a 0.1 V step of VPW in the precharge state. Leakage is the power from all sources at the DC operating point of each state in which every node is driven or held: precharge, CK high before the first wave and every rail high (DR-47). Inside a cycle a dynamic node floats, and its DC operating point is no state of the cell. cell_leakage_power is the mean over the three states.

Internal energy is the supply energy of each event's gap, less the precharge state's leakage over the gap and the CV2 of any load that the event charges, averaged over the events of the chosen cycles at every point. The precharge energy at CK falling is shared equally between the two outputs. An input event that moves no output gives the input pin's energy. Between events the cell draws the leakage of a precharged cell, not that of the DC point of its state, so no entry depends on the gap. A CK rise that moves no output has a negative energy, because the CK driver pushes charge into VDD through the gates of the precharge PMOS, and a rising data rail can do the same through a lifted stack node. The CK fall returns it, and the cycle's sum is the supply energy.

### What is simulated again

The arcs check of `signoff run` re-simulates, for ectel_buf_1, ectel_and2_1 and ectel_xor2_1 at tt and ss, the delay and slew of every data-rail arc and of CK to Y and CK to Y_N falling at one grid point each, the capacitance of every input pin, the leakage mean and two of the three leakage states. It does not simulate the CK-rise arcs or any energy of a cell with `vectors`, and nothing of ectel_tapiso_1, whose tap bench stands in for its models. tests/test_lib_second_sim.py simulates the following again on the extracted netlists with plain decks, at 50 ps and 2 fF.

| figure | corner | second simulation | seen (simulated, Liberty) | tolerance |
|---|---|---|---|---|
| CK to Y rise delay | tt | transient with `.meas`, CK and A rising together | 77.99, 78.03 ps | 2% (the CK fall delay lies 6% away) |
| CK to Y_N rise delay | tt | the same with A_N | 77.92, 77.98 ps | 2% |
| Y rise energy related to CK | tt | `.meas integ` of the supply over the stated spacing after a CK rise with A, less the load's CV2 and the precharge state's leakage over that window | 0.0886, 0.0966 fJ | 5%, missed |
| the same | ss | the same with the slow Liberty | 0.377, 0.386 fJ | 5% |
| energy of the CK-high and CK-low halves of a cycle | tt | `.meas integ` over each half of a 10 ns cycle, against the sum of the Liberty's energies and the loads' CV2 | 11.241, 11.251 and 21.526, 21.527 fJ | 5% |
| VPW capacitance | tt | AC analysis at 1 MHz in the precharge state | 4.450, 4.522 fF (ectel_buf_1) and 45.46, 45.32 fF (ectel_tapiso_1) | 10% |
| leakage of ectel_tapiso_1 | tt | `.op` of the supply current | 2134.65, 2134.65 pW | 5% |

Since the buffer's x and x_n precharge was widened, the Y rise energy related to CK is a remainder of under 0.1 fJ at tt, out of 2.97 fJ that the supply gives over the window, and the Liberty's average over the chosen cycles lies 0.008 fJ (9%) above the single edge from precharge. That case is kept as an expected failure and listed as a miss. The Y_N rise energy related to CK, the energies related to A and A_N and CK's own energy are compared only inside the cycle halves. The slews of the CK-rise arcs, the tap's leakage at ss, the leakage state that signoff leaves out at each corner and the energies of ectel_and2_1 and ectel_xor2_1 are not compared with a second simulation. tests/test_schedule_ngspice.py holds every energy of ectel_and2_1 and ectel_xor2_1 at one point equal at the stated gap and at twice it, within 3% or 0.1 fJ. Each comparison is also run once against a Liberty value doubled and, where one exists, against the opposite edge, and must refuse both. The figures in the table were read from a run of that test file on this commit.

The specify delays of `verilog/CELL.v` are the table entries at 50 ps and at the load nearest to one ectel_buf_1 input pin (3.5 fF, so the 2 fF column). A path with a rise table only gets one delay.

### Verilog models

Each output rail of a model is its function gated by CK (`assign Y = CK & A`), so every rail is low while CK is low, as the cell is once its precharge has won. In a chain the data rails of a stage fall one precharge delay of their driver after CK, and the model must not flag that overlap. The Liberty's CK-to-output fall arc has every data rail fall with CK, so past the first stage of a chain the rails fall later than that arc gives, by the late precharge of Fight point and cone, which is not characterised (library:char:late_precharge). A data rail that is still high `overlap_limit` after CK fell, while CK is still low, drives both output rails of the cell to X until CK rises. Icarus applies the specify delays only with `-gspecify`.

`overlap_limit` is written into each model by `char/specify.py` from the slow Liberty:

| part | value (ns) |
|---|---|
| largest CK-to-output fall delay at ss, at the specify point (ectel_and2_1, CK to Y) | 0.109699 |
| CK skew budget between a driver and its loads | 0.05 |
| margin for loads above the 2 fF table point (about 14 fF at ss for a stage whose inputs fall with CK) | 0.05 |
| `overlap_limit`, rounded up to 1 ps | 0.210 |

In a chain the late precharge takes up part of the skew budget and the margin, and the limit holds no term for it. The limit acts only in a simulation of the models, where each rail falls by its driver's specify delay from the Liberty, so the late precharge never reaches it there. A block whose CK tree skews more than the budget needs a larger limit, passed as a parameter of the instances.

The rails of ectel_and2_1 and ectel_xor2_1 follow the functions as the networks are drawn, so `Y_N` of the AND is `CK & (A_N & (B | B_N) | A & B_N)` and no rail rises while only one input pair has a value. tests/test_models.py drives both models through every value in both orders of arrival and holds a B_N rail high past the limit. The least CK low time at which the models are tested is twice the limit (0.420 ns).

### Figures

From lib/ as committed (written by `make lib`), at 50 ps and 2 fF. The first data arc is A to Y for the buffer and B to Y for the two-input cells, and its slew is that of Y. Pin capacitances are given as rise / fall (rise_capacitance and fall_capacitance of the Liberty). The capacitance attribute of each pin is the larger of the two, which for CK is the fall in every cell.

| figure | ectel_buf_1 tt | ss | ectel_and2_1 tt | ss | ectel_xor2_1 tt | ss |
|---|---|---|---|---|---|---|
| data rail to Y rise (ps) | 79.6 | 116.5 | 99.5 | 151.9 | 93.7 | 141.5 |
| CK to Y rise (ps) | 78.0 | 114.2 | 98.5 | 150.4 | 92.8 | 139.2 |
| CK to Y fall (ps) | 63.4 | 90.0 | 75.6 | 109.7 | 59.7 | 84.5 |
| Y rise slew (ps) | 20.0 | 31.6 | 24.2 | 38.6 | 23.5 | 37.1 |
| CK capacitance, rise / fall (fF) | 4.45 / 4.91 | 4.31 / 4.76 | 7.06 / 7.35 | 6.84 / 7.12 | 8.42 / 9.36 | 8.13 / 9.07 |
| A capacitance, rise / fall (fF) | 3.49 / 3.33 | 3.37 / 3.20 | 3.37 / 4.03 | 3.26 / 3.90 | 3.16 / 3.70 | 3.05 / 3.57 |
| A_N capacitance, rise / fall (fF) | 3.49 / 3.33 | 3.37 / 3.20 | 2.02 / 1.94 | 1.95 / 1.88 | 3.22 / 3.72 | 3.10 / 3.59 |
| B capacitance, rise / fall (fF) | | | 2.67 / 2.47 | 2.57 / 2.37 | 3.81 / 3.36 | 3.70 / 3.25 |
| B_N capacitance, rise / fall (fF) | | | 3.62 / 3.31 | 3.51 / 3.20 | 4.29 / 3.89 | 4.17 / 3.78 |
| VPW capacitance (fF) | 4.52 | 5.01 | 5.68 | 6.21 | 6.15 | 6.78 |
| leakage, precharge state (pW) | 242 | 1218 | 292 | 1397 | 318 | 1459 |

The VPW capacitance of ectel_tapiso_1 is 45.3 fF at tt and 42.8 fF at ss.

## First and second wave

`make firstwave` runs `reports/first_wave.py`, which drives the extracted ectel_and2_1 and ectel_xor2_1 through every input value in both orders of arrival of the pairs, one ngspice run for each cell and corner, and writes build/reports/first_wave.md. Each output rail drives the input pair of one ectel_buf_1. The rails of the first wave rise 0.3 and 0.8 ns after CK and those of the second wave 1.5 and 2.0 ns after it. A delay runs from the 50% point of the input that completes a rail's function to the 50% point of that rail. The run fails when any rail rises above 10% of the supply before that input, which is the transistor-level form of the rule that no rail evaluates before both pairs carry a value. reports/first_wave.md is one run of the generator as committed.

| cell | corner | A pair first: least, largest (ps) | spread | B pair first: least, largest (ps) | spread |
|---|---|---|---|---|---|
| ectel_and2_1 | tt | 87.1, 89.6 | 2.91% | 70.3, 73.1 | 3.92% |
| ectel_and2_1 | ss | 136.9, 141.4 | 3.28% | 109.8, 114.5 | 4.16% |
| ectel_xor2_1 | tt | 83.8, 84.3 | 0.67% | 69.5, 70.0 | 0.72% |
| ectel_xor2_1 | ss | 130.5, 131.1 | 0.52% | 107.3, 108.3 | 0.90% |

A first-wave rail is faster when the lower device of its path (the B pair) arrives first, because the stack node is then already discharged, so the two orders are not mixed in a spread. tests/test_first_wave.py runs the report's deck with 3.5 fF loads against the characteriser's own transient and crossings for A = B = 1 at tt, and holds both waves within 10%.

## Fight point and cone

A data rail that is still high when CK falls keeps the footless stack conducting against the precharge PMOS until the driving gate has precharged. Where the precharged node wins, the output falls at once and the next stage's inputs fall one precharge delay after CK. Where it loses, the output stays high until the inputs fall, so each stage of a cone adds its own delay and charge. Every dynamic node that drives an output inverter is therefore sized to hold that output below 10% of VDD at the DC fight point, with CK low and every data rail at VDD. All rails high puts both paths of a false AND network and both paths of each XOR network in conduction. It is the state in which every cell of a chain starts its precharge, because in a cycle the second wave raises the other rail of each pair before CK falls, and every input rail stays high until its driver has precharged.

`make fight` runs `reports/fight.py`, one ngspice operating point on the extracted netlist for each cell and corner, at tt, ss and the kit's fs models (fast NMOS, slow PMOS) at the tt and at the ss supply and temperature. It takes the driving nodes of each output from the netlist and fails when any output is not below the limit. reports/fight.md is one run of it as committed.

| cell | precharge of each dynamic node (um) | least node level (V), corner | largest output (mV) | least margin (mV) |
|---|---|---|---|---|
| ectel_buf_1 | 0.84 | 0.816, fs at 1.08 V | 0.5 | 107.5 |
| ectel_and2_1 | X 0.60, X_N 1.90 | 0.739 (x_n), fs at 1.08 V | 3.9 | 105.4 |
| ectel_xor2_1 | 1.50 | 0.787 (x), fs at 1.08 V | 0.9 | 107.1 |

`make cone` runs `reports/cone.py` at the same four corners. Each chain holds twelve stages of one cell and a load stage, every stage drives both input pairs of the next rail for rail, and every stage has a supply of its own. Ideal ramps drive stage one, whose rails fall with CK, once with each value. The overlap of a depth is the time from the midpoint of CK's fall to the midpoint of the fall of that depth's high output rail, which is the overlap at the next stage's inputs. The run fails when the twelfth stage adds more than 1% of charge or 1 ps of overlap to the eleventh, and the plateau depth is the first from which no stage adds more. Figures are the larger of the two values. reports/cone.md is one run as committed.

| cell | corner | plateau overlap (ps) | plateau depth | charge at depth 1 (fC) | at depth 2 (fC) | at the plateau (fC) |
|---|---|---|---|---|---|---|
| ectel_buf_1 | tt | 87.3 | 5 | 15.4 | 22.5 | 27.7 |
| ectel_buf_1 | ss | 125.7 | 4 | 14.0 | 20.1 | 24.0 |
| ectel_buf_1 | fs at 1.20 V, 25 C | 104.1 | 5 | 15.5 | 22.5 | 30.8 |
| ectel_buf_1 | fs at 1.08 V, 125 C | 110.3 | 5 | 14.1 | 20.1 | 24.9 |
| ectel_and2_1 | tt | 91.4 | 3 | 24.3 | 35.7 | 38.5 |
| ectel_and2_1 | ss | 133.3 | 3 | 22.1 | 31.9 | 33.9 |
| ectel_and2_1 | fs at 1.20 V, 25 C | 103.0 | 4 | 24.4 | 35.7 | 40.8 |
| ectel_and2_1 | fs at 1.08 V, 125 C | 116.6 | 3 | 22.2 | 32.0 | 34.9 |
| ectel_xor2_1 | tt | 78.1 | 4 | 26.5 | 39.2 | 43.5 |
| ectel_xor2_1 | ss | 114.6 | 4 | 24.0 | 35.0 | 38.1 |
| ectel_xor2_1 | fs at 1.20 V, 25 C | 83.1 | 4 | 26.6 | 38.9 | 44.8 |
| ectel_xor2_1 | fs at 1.08 V, 125 C | 95.6 | 4 | 24.1 | 34.9 | 38.7 |

The plateau overlap is the late precharge of a stage deep in a chain. For ectel_and2_1 at ss it is 133.3 ps, where each stage drives two input pins (about 6 fF) and the slow Liberty gives 128.5 ps for CK to Y fall at 6 fF with the inputs falling with CK. The chains raise the first wave only, so one dynamic node of each stage fights its precharge. In a cycle both do, from the all-rails-high state above, and no bench of the project runs that chain yet (library:bench:chain_drive, library:char:late_precharge).

With an XOR's inputs wired from one pair, every stage after the first carries 0, so its chain exercises the false rail only. The fight-point check covers the true rail.

The same report holds a hand check of the fight current. With the clocked PMOS of the extracted ectel_buf_1 on a supply of their own, the operating point at tt with CK low and A high gives 201.3 uA, which is 20.13 fC per 100 ps. Transients with A falling 100 to 400 ps after CK draw from that supply a fitted 20.12 fC per 100 ps of overlap. tests/test_cone.py holds the two within 10%, and compares the chain's first stage with a deck of two buffers written apart from the bench, its cycle charge within 2% and its output fall within 1 ps.

tests/test_fight.py and tests/test_cone.py hold the checks' limits with cases just past each of them (an output at 10.5% of VDD, a last stage that adds 1.05% of charge or 1.05 ps), pick the least margin and the larger value in either order, and refuse a missing or garbled run. The fault entries half_precharge_fight_buf_1 and half_precharge_cone_buf_1 draw every precharge PMOS of ectel_buf_1 at half its width (tests/faults/half_precharge_buf_1.patch). The fight-point check then finds x between 0.26 and 0.33 V and the outputs high at every corner, and the buffer's chain adds 7.7% of charge and 39 ps a stage at its end at tt.

## Balance

The bench balance_buf_1 (benches/balance_buf_1.sp) runs the extracted ectel_buf_1 for three 4 ns cycles, each starting from precharge: a warm-up cycle of value 0, then value 1 and value 0. CK is high for 2 ns. The first rail's input rises 0.3 ns after CK and the second rail's 0.7 ns after that, and every input falls with CK. Inputs and CK are ideal 50 ps ramps. Y drives A and Y_N drives A_N of one more ectel_buf_1, which has a supply of its own, and C_add is added to Y_N. Only the supply of the cell under test is integrated. signoff runs the deck for each C_add of the spec rows and then benches/balance.py, which reads the measures from the ngspice log and prints these figures:

| figure | definition |
|---|---|
| q_cycle_fc, e_cycle_fj | supply charge from one CK rise to the next, and that times VDD, the larger over both values |
| ned_pct | (max - min) / max of the cycle energy over both values |
| eval_spread_pct | (max - min) / mean over both values of the first rail's delay from its own input, 50% to 50% |
| mf_tot | C_false / C_true + C_add / min(C_true, C_false), with C_true and C_false the charge over swing into the load cell's A and A_N during the cycle of value 1 |

ngspice prints the integrals to six digits, so ned_pct resolves about 0.001%. A figure of 0 means that both cycles drew the same charge to that resolution.

The figures below come from the spec check of `signoff run` in `make test`.

| C_add (fF) | q_cycle_fc tt, ss | e_cycle_fj tt, ss | ned_pct tt, ss | first-rail delay, value 1 and value 0 (ps), tt | the same at ss | mf_tot tt, ss |
|---|---|---|---|---|---|---|
| 0 | 30.78, 27.85 | 36.93, 30.08 | 0.0006, 0.0011 | 69.3, 69.2 | 105.4, 105.3 | 0.999, 0.999 |
| 3.2 | 34.92, 31.58 | 41.90, 34.10 | 0, 0.0006 | 69.3, 79.8 | 105.4, 121.8 | 1.92, 1.95 |
| 6.4 | 38.93, 35.18 | 46.71, 37.99 | 0.0005, 0.0003 | 69.3, 89.4 | 105.4, 136.8 | 2.84, 2.90 |
| 9.6 | 42.87, 38.72 | 51.45, 41.82 | 0.0007, 0 | 69.3, 98.6 | 105.4, 151.3 | 3.76, 3.85 |

| row | limit | worst | state |
|---|---|---|---|
| ned_buf_1 | at most 0.2% | 0.0011% (ss, C_add 0) | met |
| spread_buf_1 | at most 5% at C_add 0 | 0.12% (ss) | met |
| ned_buf_1_mismatch, 30 samples at tt and 9.6 fF | at most 0.2% | 0.0014% (sample 1) | met |
| mf_buf_1, stretch | at least 4 at 9.6 fF | 3.76 (tt) | missed |
| energy_buf_1, stretch | at most 9.76 fJ at C_add 0 | 36.93 fJ (tt) | missed |

The nominal loads measure 3.48 fF at tt and 3.36 fF at ss, so 9.6 fF on the false rail gives mf_tot under 4. The stretch row's bound 4 is the paper's 1 + 9.6 / 3.2. The cycle energy is 3.8 times the paper's 65 nm figure. Every dynamic node, both rails and both load inputs charge once each cycle whatever the value, about 22 fF in all at tt, which is why ned_pct stays near the print resolution. The added load moves the first-wave delay of its rail by about 3 ps per fF, so the spread at C_add 9.6 fF is 35% at tt and 36% at ss. The spread row is judged at C_add 0 only, and the wave-order check must allow for the loaded rail's later first wave.

The figures that signoff does not simulate again are compared in tests/test_balance.py with figures computed from the extracted netlist's capacitances and with the committed Liberty:

| figure | against | seen | tolerance |
|---|---|---|---|
| q_cycle_fc, tt, C_add 0 | VDD times the extracted wiring, gate-oxide and zero-bias junction capacitance of the six dynamic nodes and the load inputs | 30.78 against 25.95 fC | 25% |
| q_cycle_fc at 9.6 fF less that at 0, tt | VDD times 9.6 fF | 12.10 against 11.52 fC | 10% |
| mf_tot, tt, 9.6 fF | the same with the load input capacitance computed from the extracted netlist (3.45 fF) | 3.759 against 3.782 | 10% |
| value 0 first-rail delay at 9.6 fF less that at 0, tt | A_N to Y_N in the typical Liberty at 30 ps slew, between the measured load and 9.6 fF more | 29.4 against 28.3 ps | 15% |
| first-rail delay of value 1 and value 0 at C_add 0, tt | A to Y and A_N to Y_N in the typical Liberty at 30 ps slew and the measured loads (3.48 fF each) | 69.27 against 75.33 ps, 69.20 against 75.23 ps | 15% |

The computed cycle charge counts the wiring, the gate oxide and the zero-bias junctions only. The gate overlap and fringe capacitances of the models and the short-circuit current of the output inverters are not in it, and the bench's figure lies 19% above it. The bench's inputs fall with CK, so the fight of the footless stack against its precharge devices in a chain is not in either figure (pending row library:bench:chain_drive). The value 1 delay must stay within 1% as C_add grows, which holds the added load on the false rail. The first-rail comparison refuses a copy of the bench whose delays are triggered on CK (367 ps).

### Widened pull-down

tests/faults/widened_pulldown_buf_1.patch widens the true rail's stack (MN1 and MN2) from 0.74 to 1.11 um in the schematic and the layout generator. It is planted twice in signoff/ectel.toml. Against spread_buf_1 it is caught: the spread rises to 11.4% at tt and 13.4% at ss. Against ned_buf_1 it is not caught, because ned_pct stays at most 0.0022% (ss, 9.6 fF) while the cycle charge grows to 34.21 fC at tt. The pending row ectel:faults:widened_pulldown_ned_buf_1 keeps that miss. The widened layout breaks M1.b once beside the A contact, which the fault entries do not judge, since they run only the balance rows.

## Quiet neighbour

reports/quiet.py sets ectel_buf_1 beside sg13g2_buf_1, sg13g2_and2_1, sg13g2_xor2_1 and sg13g2_dfrbp_1 under the same drive and writes build/reports/quiet.md. It reads the netlists that `signoff extract` writes into build/extracted, for the kit cells too (`make quiet` extracts them first), and runs each cell at tt and ss on one ngspice thread a run, with one worker a core. Every cell has a supply and a bulk source of its own, and ideal 50 ps drivers. CK has a period of 4 ns and is high for 2 ns. TEL inputs rise 0.3 ns after CK (first wave) and 1 ns after it (second wave) and fall with CK, every value once from precharge after two warm-up cycles. Kit inputs change 0.3 ns after CK over every pair of successive values, and the register's D changes 3 ns after CLK, in the low phase. Each output drives one input of its own family's buffer, which has a supply of its own. The kit cells' NMOS bulks are moved from VSS to a port of their own in a copy of the netlist, so that their substrate current can be read apart from VSS. Currents are integrated with the gear method under the characteriser's tolerances, because the trapezoidal method rings by tens of nA in cycles where nothing switches.

| figure | definition |
|---|---|
| peak_vdd_ua | largest current drawn from the cell's supply in a measured cycle |
| peak_bulk_ua | largest magnitude of the NMOS bulk current, into VPW for a TEL cell and into the substrate for a kit cell |
| q_cycle_fc | supply charge from one CK rise to the next, the largest over cycles |
| cycle_spread_pct | (max - min) / max of q_cycle over cycles |
| window_ps | from CK's half swing to the latest point, over all cycles, at which an output swing of the high phase reaches 90% |
| q_outside_fc | supply charge of a cycle outside the window, the largest over cycles |
| outside_spread_pct | (max - min) of q_outside over cycles, as a share of the largest q_cycle |
| q_bulk_fc | half the integral of the bulk current's magnitude over a cycle, the largest over cycles |

Before it simulates a TEL cell, the script reads the cell's extracted netlist. VPW and VSS must both be ports, no resistor, source or inductor may join them, and every NMOS bulk must lie on VPW, or the script fails with "VPW is not a net of its own". It also fails on a missing netlist, a line it cannot read, a run that stops early or writes a garbled or non-finite value, a CK edge that is not where the drive puts it, an output that crosses half the supply and never reaches 90%, and a missing figure.

The bench quiet_buf_1 is the same run of ectel_buf_1 under `signoff run`. Its deck, benches/quiet_buf_1.sp, is written by `python3 reports/quiet.py --deck ectel_buf_1`, and tests/test_quiet.py holds the committed deck equal to it. The post step `python3 reports/quiet.py --post ectel_buf_1` prints the figures, and outside_spread_pct is judged by the stretch row enclosed_buf_1 (at most 0.1%).

The figures below are those of reports/quiet.md, written by `python3 reports/quiet.py -o reports/quiet.md` on the commit that last changed it. Crossings are found by the quadratic interpolation of char/measure.py, which moved the kit cells' windows by up to 1 ps and their outside spreads by up to 0.1 of a percentage point against the linear interpolation used before.

| cell | corner | peak VDD current (uA) | peak bulk current (uA) | q_cycle (fC) | cycle spread (%) | window (ps) | q_outside (fC) | outside spread (%) | bulk charge (fC) |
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

The TEL buffer draws the same 30.8 fC in every cycle to within 0.002% and spreads its charge outside the window by 0.025% at tt and 0.030% at ss. These spreads are about 0.008 fC, at the resolution of the integration. Before the buffer's precharge was widened, integrating the run through a linear interpolation of the running charge, in place of the trapezoidal integral of char/measure.py, moved the spreads by up to 0.007 of a percentage point. A kit cell draws next to nothing in a cycle where its inputs keep their values, so its cycle charge spreads by about 100%. The spread passes 100% where an input edge couples charge back into the supply through the gate capacitance while the output holds, and the cycle's net charge is negative (-1.30 fC in sg13g2_and2_1 when B alone rises from 00 at tt). sg13g2_dfrbp_1 draws 21.6 fC outside the window, because its master latch follows D in the low phase, and that charge spreads by 32% over values.

The buffer's peak supply current is 2.6 times that of sg13g2_buf_1 at tt. It comes at the end of CK's fall, where both rails and every dynamic node charge at once. Its NMOS bulk current peaks at 89 uA into VPW, against 13 uA into the substrate for the kit buffer, since the pocket moves every NMOS junction's current onto VPW, and the taps must absorb it (see Tap bench).

tests/test_quiet.py compares the report's figures of ectel_buf_1 at tt with tests/cases/second_quiet.sp, a deck written apart from the script that drives the buffer as balance_buf_1 does and measures with ngspice's own `.meas`. The comparison refuses the report's run with the supply and bulk currents doubled or reversed, and with the window cut at half swing.

| figure | report | second deck | tolerance |
|---|---|---|---|
| peak VDD current | 415.3 uA | 415.3 uA | 2% |
| peak bulk current | 88.60 uA | 88.62 uA | 2% |
| q_cycle | 30.82 fC | 30.82 fC | 2% |
| q_outside | 17.05 fC | 17.05 fC | 2% |
| bulk charge | 2.535 fC | 2.536 fC | 2% |
| window | 1098 ps | 1098 ps | 2% |

## Tap bench

The bench tap_vpw (benches/tap_vpw.sp) stands in for the logic check of ectel_tapiso_1. VPW enters at a block pin at 0 V through 1 kOhm, the resistance of about 400 um of Metal2 at the 2.535 Ohm/um of the flow platform's setRC.tcl. One ectel_tapiso_1 sits at the end of that feed, and 20 um of Metal2 (50.7 Ohm and 3.38 fF, in four RC sections) lead from it to one ectel_buf_1 that switches as in balance_buf_1. The buffer's load has an ideal VPW of its own, so only the buffer disturbs the net. Magic does not extract the pocket's junctions, so the bench adds the kit's isolbox parts at drawn size for both pockets: dpwdnw between VPW and VDD, with the p-well inside the ring, and ddnwpsub between VDD and the substrate, with the nBuLay box. The deck prints vpw_bounce_mv, the largest magnitude of VPW at the buffer over two measured cycles, and the charge into the buffer's VPW at each edge.

| pocket | p-well (um) | aw (um2) | pw (um) | nBuLay (um) | ab (um2) | pb (um) |
|---|---|---|---|---|---|---|
| ectel_tapiso_1, 16 sites | 4.66 x 3.50 | 16.31 | 16.32 | 5.90 x 8.34 | 49.21 | 28.48 |
| ectel_buf_1, 15 sites | 4.18 x 3.50 | 14.63 | 15.36 | 5.42 x 8.34 | 45.20 | 27.52 |

| row | limit | tt | ss | state |
|---|---|---|---|---|
| tap_bounce | at most 50 mV | 10.50 mV | 10.96 mV | met |
| tap_bounce_low, stretch | at most 10 mV | 10.50 mV | 10.96 mV | missed |

These are the spec figures of `signoff run` (2 values from 10.501 to 10.96 mV). Before the buffer's x and x_n precharge was widened from 0.60 to 0.84 um they were 9.95 and 10.32 mV. The miss of the stretch row stands in signoff/pending as library:stretch:tap_bounce_low, as do those of mf_buf_1 and energy_buf_1. The largest excursion comes about 110 ps after the precharge edge at tt. The net charge into the buffer's VPW is 0.15 to 0.26 fC an edge at tt, below the 0.4 fC from which the tap was sized.

tests/test_tap_vpw.py runs the bench on the extracted cells at tt. Without the tap the disturbance is 21.57 mV, 2.05 times the 10.50 mV with it, and with VPW held by an ideal source at the buffer it is 0. Before the precharge was widened, a run of a copy with a feed of 1 mOhm, the bench that DR-13 found wanting, gave 3.72 mV with and without the tap. The drawn sizes in the deck are held equal to those computed from layout/frame.py. As a hand calculation, the feed is opened to 1 MOhm and the step of VPW over the CK rise (3.199 mV) is compared with the charge that leaves the buffer's VPW over the same 0.3 ns with VPW held (0.2653 fC) over the VPW capacitance from small-signal runs at 1 MHz: 0.2653 fC / 82.69 fF = 3.208 mV, within the test's 5%. The capacitance is that of the tap (45.46 fF), the buffer (4.33 fF), the two pocket junctions (15.49 and 14.03 fF) and the wire (3.38 fF). The simulated junction capacitances agree within 1% with the kit model's area and sidewall terms at the drawn size.

## Layout faults

| fault entry | patch | planted in | caught by, in `signoff run` |
|---|---|---|---|
| vpw_on_vss | tests/faults/vpw_on_vss.patch | a Via1 joins ectel_buf_1's VPW strip to the VSS rail where the strip crosses it | reports/quiet.py: "ectel_buf_1: VPW is not a net of its own: the netlist has no port VPW" |
| isolation_removed | tests/faults/isolation_removed.patch | the generator of ectel_buf_1 drops the nBuLay that the frame draws | lvs: "the ports VSS and VPW are shorted (that net is the substrate's)" |
| rails_swapped_a | tests/faults/rails_swapped_a.patch | A and A_N exchanged in the layout of ectel_buf_1 | lvs: "nets wired differently in the layout ... in the schematic: x, x_n" |

`signoff extract` writes no netlist for a layout that fails its match, so the build of vpw_on_vss writes the shorted netlist with Magic alone (tests/faults/magic_extract.tcl). Magic then drops VPW from the ports. tests/test_quiet.py keeps that netlist as a case, beside the case of DR-10, in which the port names are kept and an NMOS bulk lies on VSS, and cases of VPW wired to VSS by a resistor.

## Routed block

block/core is a small block placed and routed by OpenROAD-flow-scripts with the ihp-sg13g2 platform, to show that the two-row cells place, route and pass the kit's DRC and LVS among kit cells. It is the [routed] block of signoff/ectel.toml, whose routed check requires an instance of every drawn cell. `make block` runs the flow into build/block from the built GDS, LEF and Liberty files.

| part | contents |
|---|---|
| TEL logic | a chain of four ectel_buf_1 from A0, A0_N to Y0, Y0_N, one ectel_buf_1 from A1, A1_N driving three more (Y1, Y2, and Y3 through a rail swap), an ectel_and2_1 on the first chain stage and the fan-out (Y4) and an ectel_xor2_1 on the second chain stage and the swapped fan-out (Y5) |
| kit logic | D0 and D1 through sg13g2_xor2_1 and sg13g2_inv_1 to Q, with the port buffers of the flow |
| pins | CK, VPW, the TEL pairs, D0, D1 and Q |
| core | 96 x 60.48 um (16 kit rows) at (19.2, 18.9), on the Metal1 and Metal2 track grids |

The netlist block/core/core.v is structural, so synthesis only copies it. The flow differs from the platform's in these steps:

| step | file | what it does |
|---|---|---|
| before floorplan | block/core/untouched.tcl | sets dont_touch on every net of a TEL cell's signal pins (the rails, CK and VPW), so that port buffering and the resizer leave them alone |
| tracks | block/core/tracks.tcl | `make_tracks` with the technology LEF's pitches and offsets (Metal1 0.42, Metal2 0.48, offset 0) in place of the platform's make_tracks.tcl |
| tap cells | block/core/rows.tcl | removes the ectel_2row rows of ADDITIONAL_SITES, builds one at each flipped kit row (VDD at its bottom edge) that has an unflipped kit row above it, and places ectel_tapiso_1 at each row start and every 40 um after it, with its VPW pin on the VPW net |
| after detailed placement | block/core/rails.tcl | the rail check below |
| after the final report | block/core/final.tcl | the rail check again, with the fill cells, and the check of the TEL nets' drivers |

The procedures are in block/checks.tcl. ADDITIONAL_SITES alone starts the two-row rows at the core's bottom edge, where the first kit row has VSS, so that both VDD rails of every TEL cell would lie on VSS followpins. The rebuilt rows start at 22.68 um and repeat every 7.56 um, so each TEL cell spans a flipped and an unflipped kit row that share the VSS rail in its middle. The rail check judges each supply pin of every placed cell in bands of y as high as the block's Metal1 followpins (0.44 um), centred on each kit row line of the cell (every 3.78 um from its bottom edge). The pin's Metal1 boxes are clipped to the band and joined along x, and a band that they cover across the cell's full width is a rail. This is needed because ectel_buf_1 draws its VSS rail as two boxes, joined by a strap box that runs past the band. The check fails the flow in these cases:

- a rail is not within the height of followpins of its own net along its whole length;
- a rail touches a followpin of another net;
- a TEL cell shows fewer than three rails, or a kit cell fewer than two;
- a supply pin has no Metal1 box or is on no net.

The driver check judges nets by the pins that they reach. The data rails are the nets of every signal pin of a TEL cell other than CK, CKD, the bias pins VPW, VTRIM and VBAL, and the CMOS-level pins of the encoder (D) and decoder (Z). Any kit pin on a data rail fails the flow, an input as much as an output, because a port buffer on the output side of a rail hangs on it by its input. Each bias pin of a TEL cell must lie on the net of its own name, and that net may reach no other pin. A kit output on a CK or CKD net fails too, until the block has a clock tree.

CK has no clock tree. A clock on the CK port makes the TEL cells' CK pins clock-tree sinks and carries the clock through the CK to Y arcs onto the rails, so the block's SDC uses a virtual clock and CK is a dont_touch net driven straight from its pin.

The figures below come from `make block` (build/block/flow.txt) and the routed check of `signoff run` on this commit. Each CI run prints the time of its stage "routed block".

| figure | value |
|---|---|
| instances | 387: 8 ectel_buf_1, 1 ectel_and2_1, 1 ectel_xor2_1, 21 ectel_tapiso_1, 5 kit logic cells and 351 fill and decap cells |
| design area without fill | 1816 um2, 31% of the core |
| routed check | DRC with no violation, LVS with 897 devices matched |
| rail check | 103 rails after detailed placement, 805 in the final database |
| driver check | no kit pin on 24 TEL rails or 1 bias net, no kit output on 1 clock net |

The check does not cover the block's timing, antennas or density.

The case of DR-18 is planted by tests/faults/two_row_rows_on_vss.patch, which leaves out the row rebuild and the two checks. The flow then places every TEL cell with its VDD rails on VSS followpins and stops at the final report (PSM-0069, VDD connectivity) after writing 6_final.odb. Its GDS, written by the flow's own step, fails the routed check of `signoff run` in LVS (VDD and VSS shorted) and in DRC (NW.a, NW.c, NW.d and NW.e). The fault entry two_row_rows_on_vss runs this in every `signoff run`.

## Sign-off of two-row cells

The configuration is signoff/ectel.toml. The following was seen in `signoff run` with signoff 1.6c.

| check | how it treats a cell two rows high |
|---|---|
| lef | reads the site ectel_2row (0.48 x 7.56) from lef/ectel_site.lef and accepts the size and both VDD rails |
| lvs | takes the two VDD rails as one net joined above (`joined = ["VDD"]`), and matches all devices and ports |
| abutment | builds rows 7.56 um high of TEL cells only (10 side-by-side junctions in 7 rows), where a cell meets itself and a sample of the others above and below |
| abutment with `library.abuts` | places the kit cells as flipped pairs sharing VDD at mid-height, the opposite rail order to the TEL frame, and rules break inside the kit cells, across the junction and inside the TEL cells |
| abutment with SITE CoreSite | picks sg13g2_fill_1, nand2_1 and dfrbpq_1 and places them the same way, with the same result |
| logic | with `legal = "CK \| !(A \| A_N)"` and `precharge = "!CK"` it raised no data input in 32 steps, so the cell states its own `vectors` |

Because the abutment check cannot place kit cells beside a two-row cell, `layout/abut.py` stands in for it. It places each TEL cell in all four flips between pairs of kit rows (sg13g2_fill_1, fill_2, tiehi, tielo, nand2_1, nand2b_2, xor2_1, dfrbp_1 and dfrbpq_1, lower row flipped so that both rows share the VSS rail), and a second pair of rows shifted by one site above, sharing the VDD rail. The kit's DRC deck, main and extra rules with density left out, reported no violation on that array in `make abut`. The deck runs as one process unless ABUT_CORES asks for more, because with more parts the kit's runner starts one KLayout a rule table, which on an array this small costs more than it saves. The signoff/pending row library:tool:abutment_kit_cells keeps this open.

In the abutment array, where kit logic cells share the rails of the TEL cells, the deck's NBL.e reported nothing with the pocket moved 0.005 closer to their N+Activ. tests/test_frame.py therefore measures the 1.0 um from the pocket to the nearest kit N+Activ in the array itself.

Cell areas from `signoff run`: ectel_buf_1 54.432 um2 (7.5 times sg13g2_buf_1), ectel_tapiso_1 58.061 um2.
