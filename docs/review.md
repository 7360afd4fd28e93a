# Review table

Each finding of the design review of the plan, with the test or run that covers it in this repository, or the part that will.

| id | finding | covered by |
|---|---|---|
| DR-1 | single-row pocket breaks NBL.e across VSS | Two-row frame in layout/frame.py. `make abut` (layout/abut.py, run by `make test`) places both cells in every flip between sg13g2_fill_1, fill_2, tiehi, tielo, nand2_1, nand2b_2, xor2_1, dfrbp_1 and dfrbpq_1, which hold N+Activ 0.18 from the VSS edge, and the kit deck reports no violation. tests/test_frame.py::test_nbulay_to_kit_nactiv measures 1.0 from the pocket to the nearest kit N+Activ and 0.995 with the pocket one grid step wider. The deck's own NBL.e does not catch that step (listed miss, pending row library:tool:nbl_e_beside_kit_nmos). |
| DR-2 | pockets of cells sharing a rail break NBL.b and NBL.c | `make abut`: a second row pair shifted by one site shares the VDD rail with the first, TEL cell over TEL cell and over kit cells, with no violation. The abutment check of `signoff run` puts TEL cells above and below each other in 7.56 um rows. |
| DR-3 | flip-flop setup and hold to CK have no datum | open: ectel_dff_1 and its arcs |
| DR-4 | logic check and precharge arcs drive data rails high while CK is low | signoff/ectel.toml gives ectel_buf_1 `vectors` that keep the data rails low while CK is low, and logic passes at tt and ss. `legal` with `precharge` raised no data input (docs/library.md). tests/test_views.py::test_verilog_model checks X on both outputs for an overlap that lasts. The characteriser (char/tel.py) lowers every data rail at the CK fall, and the arcs check of `signoff run` re-simulates CK falling to Y and Y_N at one grid point at tt and ss within 5% or 2 ps, which passes. |
| DR-5 | Metal2 track offset strands kit pins | tests/test_views.py::test_committed_pins_cover_a_track_crossing reads the tracks from the technology LEF (offset 0) and checks every signal pin of lef/*.lef. test_pin_just_off_a_crossing holds a pin 0.005 off both tracks. The routed block uses the technology LEF's tracks through block/core/tracks.tcl, and its GDS passes the routed check of `signoff run`. |
| DR-6 | widened pull-down cannot flip the per-cycle charge rows | tests/faults/widened_pulldown_buf_1.patch widens the true stack of ectel_buf_1 by half and is planted against ned_buf_1 and spread_buf_1 in signoff/ectel.toml. The faults check of `signoff run` catches it through spread_buf_1 (10.4% at tt, 12.5% at ss against 5%). It does not catch it through ned_buf_1 (at most 0.0019% against 0.2%), a listed miss under the pending row ectel:faults:widened_pulldown_ned_buf_1. The AND, XOR and flip-flop faults are open with their cells. |
| DR-7 | mismatch-factor rows sat on their bound | benches/balance.py computes mf_tot from the charge over swing of one ectel_buf_1 input pair as the nominal load (3.48 fF at tt). The spec check of `signoff run` reports 3.76 at tt and 3.86 at ss for 9.6 fF against the stretch bound 4. tests/test_balance.py compares it with the figure from the input capacitance of the extracted netlist (3.782) and tests the bound from both sides. |
| DR-8 | nothing checks the order of the two waves | open: block/waves.py |
| DR-9 | next-release rows block a first release | signoff/ectel.toml includes the whole locked limits file, and signoff/pending lists every row, cell and fault not met or not built |
| DR-10 | a report that trusts port names misses VPW on VSS | open: reports/quiet.py |
| DR-11 | balance benches overran CI | benches/balance_buf_1.sp drives each input value once from precharge in one transient per C_add. The balance rows of ectel_buf_1 (8 runs and 30 mismatch samples) took 8.1 s at tt and 2.9 s at ss with `signoff sim` on 8 cores, 22.8 s and 4.4 s on 2 cores. The flip-flop's pairs of values are open with its cell. |
| DR-12 | characterisation overran its share | char/characterise.py runs one transient per slew and load that holds every arc of the cell, 40 points and one DC and bias deck per cell and corner, with ngspice choosing its step under 5 ps on one thread and as many workers as cores. In a clean-clone `.ci/run` held to two cores with taskset, tt took 50 s and ss 48 s on 2 workers, and the stage 'build, extract, characterise' 101 s of its 20 minutes. Setup and hold by bisection: open, ectel_dff_1. |
| DR-13 | tap bench could not measure the tap | The tap is sized from the charge budget: `make tapcap` gives 45.4 fF on VPW at tt, and tests/test_tap.py holds it above 40 fF and against the gate oxide. The bench tap_vpw with the feed resistance and isolbox junctions: open, benches/. |
| DR-14 | NED limits met by construction | The spec check of `signoff run` measures ned_pct of ectel_buf_1 at most 0.0011% over both corners and all C_add, against 0.2%, and 0.0014% over 30 mismatch samples. spread_buf_1 (0.12% at C_add 0) is the row that moves under the widened pull-down. The study for the other cells is open. |
| DR-15 | kit fill cells go everywhere in a routed block | `make abut` with sg13g2_fill_1 and fill_2 beside both cells in every flip, no violation. In block/core the flow fills every gap with fill and decap cells. tests/test_block.py::test_fill_cells_beside_tel_cells finds fill cells against the sides and edges of TEL cells, and the kit deck reports no violation on the routed GDS in the routed check of `signoff run`. |
| DR-16 | generated nBuLay merges across a VDD rail | The pocket's nBuLay runs from -0.39 to 7.95 (tests/test_frame.py::test_nbulay_is_frame_box). `make abut` puts kit NWell and TEL pockets across a shared VDD rail with one site of offset and the deck reports no NBL.b. |
| DR-17 | Magic reads PMOS over thin nBuLay as pnpMPA | tests/test_views.py::test_extracted_devices_are_thin_oxide_mos reads build/extracted from `signoff extract`: every PMOS is sg13_lv_pmos on VDD and every NMOS sg13_lv_nmos on VPW. The lvs check of `signoff run` matches all 12 devices of ectel_buf_1. |
| DR-18 | the flow builds two-row rows upside down | block/core/rows.tcl rebuilds them on the kit's VDD rails, and the rail check of block/checks.tcl fails the flow when a rail lies off its own followpin or on one of the other net. tests/test_block.py shows the rows of ADDITIONAL_SITES starting on the core's bottom edge, the rebuilt rows at 22.68 um and every 7.56 um, and the check failing for a cell moved one kit row up or 0.001 um off its rails and for a kit cell flipped in its row. |
| DR-19 | port buffering drives VPW from a kit buffer | block/core/untouched.tcl sets dont_touch on every TEL net before floorplan, and the driver check of block/checks.tcl runs at the end of the flow. tests/test_block.py::test_port_buffers_without_dont_touch_fail runs buffer_ports on the placed block without dont_touch and sees a kit buffer on VPW and on the TEL inputs, which the check refuses. With dont_touch the buffers go only on D0, D1 and Q. |
| DR-20 | the kit's power grid needs a wide core | block/core/config.mk sets a core of 96 x 60.48 um. The TopMetal2 straps also need the core's height, since 45.36 um stopped the grid with PDN-0185. Utilisation is 29% without fill (docs/library.md). |
