# ectel

ectel is a library of time-enclosed dual-rail (TEL) cells for IHP SG13G2. The cells are the iDDPL gates of the TEL secure-library paper (Bellizia, Scotti and Trifiletti, "TEL Logic Style as a Countermeasure Against Side-Channel Attacks", section II), re-sized for SG13G2 at 1.2 V. Every NMOS lies in an isolated p-well pocket over nBuLay whose bias VPW is a pin of its own, so that switching currents return through VPW rather than through the substrate. The cells are two kit rows high, with VDD at both edges and VSS in the middle, and abut sg13g2_stdcell cells.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| ectel_buf_1 | Y = CK·A, Y_N = CK·A_N | 7.20 x 7.56 | drawn, DRC and LVS clean, Liberty at tt and ss |
| ectel_and2_1 | Y = CK·A·B, Y_N = CK·(A_N·(B + B_N) + A·B_N) | 7.68 x 7.56 | drawn, DRC and LVS clean, Liberty at tt and ss |
| ectel_xor2_1 | Y = CK·(A·B_N + A_N·B), Y_N = CK·(A·B + A_N·B_N) | 8.16 x 7.56 | drawn, DRC and LVS clean, Liberty at tt and ss |
| ectel_tapiso_1 | pocket tap with 45 fF of MOS capacitance on VPW | 7.68 x 7.56 | drawn, DRC and LVS clean, Liberty at tt and ss |

The other cells of the library (flip-flop, OR, drive 2, encoder, decoder, delay and load cells) are not drawn yet. `signoff/pending` lists every cell, bench, check and fault that is still open.

| view | where |
|---|---|
| CDL schematic | cells/CELL.cdl |
| layout generator | layout/CELL.py, written to build/gds/CELL.gds |
| LEF | lef/CELL.lef and the site lef/ectel_site.lef, written from the GDS |
| Verilog model | verilog/CELL.v, with the specify block and `overlap_limit` that char/specify.py writes into build/verilog |
| Liberty | lib/ectel_typ_1p20V_25C.lib and lib/ectel_slow_1p08V_125C.lib, written by char/characterise.py |
| rule table | rules/sg13g2.toml, generated from the kit's DRC rule values |
| routed block | block/core, placed and routed by OpenROAD-flow-scripts into build/block |
| benches | benches/*.sp with their post scripts, run on the extracted cells by `signoff run` for the specification's rows |
| quiet-neighbour report | reports/quiet.py, written to build/reports/quiet.md; reports/quiet.md is one run of it |
| first-wave report | reports/first_wave.py, written to build/reports/first_wave.md; reports/first_wave.md is one run of it |
| fight point and cone | reports/fight.py and reports/cone.py, written to build/reports/fight.md and cone.md; reports/fight.md and reports/cone.md are one run of each |

doc/library.md describes the frame, the pins, the timing and power views, the Verilog models, the balance figures, the fight point and the cone bench, the quiet-neighbour report, the tap bench, the layout faults, the routed block and the sign-off of two-row cells. doc/design_review.rst lists each design-review finding with its severity and the test or run that covers it.

## Use

    make            # generate GDS and LEF under build/
    make lib        # characterise the extracted cells at tt and ss into build/lib/
    make block      # place and route block/core with OpenROAD-flow-scripts into build/block/
    make test       # what CI runs: build, extract, characterise, routed block, signoff run, own tests, pending list

`signoff sim signoff/ectel.toml balance_buf_1` prints the balance figures of ectel_buf_1 without a sign-off. `make views` copies the generated LEF, Liberty and Verilog models over the committed files, after a change to a layout, a schematic, a model or the characteriser. `make quiet` writes the quiet-neighbour report of ectel_buf_1 beside sg13g2_buf_1, and2_1, xor2_1 and dfrbp_1, `make firstwave` times both waves of ectel_and2_1 and ectel_xor2_1 for every input value in both orders of arrival, `make fight` holds every output of every logic cell low with CK low and every data rail high at tt, ss and fs, `make cone` runs chains of each logic cell twelve stages deep at the same corners, `make tapcap` simulates the tap's capacitance on VPW, `make interpolation` compares the characteriser's runs at the grid's midpoints with the tables' interpolation for the three logic cells, `make equivalence` compares the built Liberty of ectel_and2_1 with every cycle at the first schedule's gaps and step, and `make abut` runs the kit's DRC deck on the TEL cells placed among kit cells.

## Required tools

The project needs the machine's EDA set: KLayout with its Python module, Magic, Netgen, ngspice, Icarus Verilog, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off is the `signoff` command, which is not part of this repository:

    signoff run signoff/ectel.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and no release is cut while that file holds a row.
