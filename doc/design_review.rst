Design review cases
===================

The cases below were found by reading the plan and were judged against it, not simulated. Each holds for the plan as written. The rule it sets is part of the description of the part it concerns, and the case stands in ``signoff/pending`` until that part is built and the case is run. The delay cell and the wave-order check are not built yet. The block flow of block/core is, and the third case is run against it.

Mismatch between local delay cells
----------------------------------

Each TEL flip-flop takes CKD from its own ectel_dly_1, and an encoder that drives it takes CKD from another. Hold at the flip-flop needs the second wave, which starts one cell delay after the encoder's CKD, to arrive after the flip-flop's CKD. Delta of about 1000 ps and a delay cell 10% slower than its neighbour move the sampling edge by 100 ps, which is more than one cell delay of about 80 ps. A delta that doubles over 0.5 V of well bias moves by roughly 7% for 10 mV of threshold mismatch, so such a spread is likely. The plan's wave-order check gives every delay cell the same Liberty delay, and mismatch samples are run only for the balance rows.

Rule: ectel_dly_1 is run over mismatch samples, and ``block/waves.py`` subtracts the 3-sigma difference of delta between two delay cells from every setup and hold margin. Paths that then fail are lengthened. Pending row: ``library:check:delay_mismatch_hold``.

Earliest second wave
--------------------

Hold is set by the earliest second-wave arrival, but the plan's check uses arcs characterised in the slowest side state and the load cells at code 11. In an AND cell with both inputs at 1, several pull-down branches conduct during the second wave and Y_N rises sooner than the single-branch arc. At VBAL = 00 the false rail also loses up to 9.6 fF of load and is faster still. A path with a small hold margin at code 11 can then store the wrong value.

Rule: the characteriser also writes fastest-state arcs, and the wave-order check uses them with VBAL = 00 for the earliest second wave, while the slowest arcs and code 11 stay for the latest arrivals. Pending row: ``library:check:earliest_second_wave``.

Kit cells on TEL rails and VTRIM
--------------------------------

The plan keeps the resizer and the clock-tree tools off VPW only. Port buffering, slew repair or hold repair may still put an sg13g2 buffer on one rail of a TEL pair, which delays one value's first wave by a buffer delay and puts an NMOS outside a pocket. A port buffer on VTRIM turns a 0.2 V trim voltage into a logic level. Neither gate-level simulation nor the cell checks see this.

Rule: the block flow sets dont_touch on every TEL rail and on VTRIM, leaves them out of port buffering, repairs rails only with TEL cells on both rails, and fails when a kit cell drives any of these nets. block/core now does this for every net on a TEL cell's signal pins, VPW and CK among them, and repairs no rail at all. The procedure ``ectel_check_drivers`` in ``block/checks.tcl`` ends the flow, and ``tests/test_block.py`` plants a kit buffer on a rail and on VPW and runs port buffering without dont_touch. VTRIM joins the same nets when the delay cell is drawn.
