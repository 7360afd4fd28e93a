Design review table
===================

Every finding of the design review of the plan is listed here with its severity, the fix, and the test or run that covers it in this repository. A finding whose part is not built yet is marked open, with the part that will cover it and its row in ``signoff/pending``. The last three rows are the cases of the second review, which were judged against the plan and not simulated.

The severities are used as follows.

========  ==========================================================================
critical  a cell or a routed block would be wrong on silicon, and no tool reports it
major     a check, a view or a reported figure is wrong or missing, so a fault can
          pass sign-off or a figure misleads
minor     a budget, a bound or the wording of the plan
========  ==========================================================================

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 26 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR-1
     - A single-row pocket lies 0.93 from the N+Activ of kit fill, tie and flip-flop cells across the shared VSS edge (NBL.e).
     - critical
     - Two-row frame with VDD at both edges and the pocket around the middle VSS rail.
     - ``make abut`` places every TEL cell in every flip between sg13g2_fill_1, fill_2, tiehi, tielo, nand2_1, nand2b_2, xor2_1, dfrbp_1 and dfrbpq_1, and the kit deck reports no violation. tests/test_frame.py::test_nbulay_to_kit_nactiv measures 1.0 from the pocket to the nearest kit N+Activ, and 0.995 with the pocket one grid step wider. The deck's NBL.e misses that step beside kit logic cells (test_deck_catches_nbulay_near_kit, strict xfail, and the row library:tool:nbl_e_beside_kit_nmos).
   * - DR-2
     - Pockets of cells that share a rail come closer than NBL.b and NBL.c allow when the cells are offset.
     - critical
     - In the two-row frame pockets that share a VDD rail merge through the nBuLay under the NWell.
     - ``make abut`` shifts a second row pair by one site above the first, TEL cell over TEL cell and over kit cells, with no violation. The abutment check of ``signoff run`` places TEL cells above and below each other in 7.56 um rows.
   * - DR-3
     - Setup and hold of the flip-flop to CK have no datum, since both data rails are equal at both CK edges.
     - major
     - The flip-flop samples at the rising edge of CKD.
     - Open: ectel_dff_1 and its arcs (library:cell:ectel_dff_1).
   * - DR-4
     - The logic check and the precharge arcs drive a data rail high while CK is low, where the footless stack fights its precharge.
     - major
     - Each cell states its input rule, precharge arcs are taken with the data rails falling at the CK edge, and the Verilog gives X for an overlap that lasts.
     - signoff/ectel.toml gives ectel_buf_1, ectel_and2_1 and ectel_xor2_1 ``vectors`` that keep the data rails low while CK is low, and the logic check passes at tt and ss. char/tel.py lowers every data rail at the CK fall, and the arcs check re-simulates CK falling to Y and Y_N. tests/test_models.py covers the X of a lasting overlap (DR-29).
   * - DR-5
     - A Metal2 track offset of 0.24 leaves 189 of 283 kit signal pins without an on-track Via1.
     - major
     - The technology LEF's tracks are used as they are, and every TEL pin covers a crossing.
     - tests/test_views.py::test_committed_pins_cover_a_track_crossing on lef/\*.lef, test_pin_just_off_a_crossing with a pin 0.005 off both tracks. block/core/tracks.tcl, and the routed check of ``signoff run``.
   * - DR-6
     - A widened pull-down leaves the per-cycle charge of a combinational cell far inside its ned limit.
     - major
     - A locked row on the spread of first-rail delay, and the fault planted against both rows.
     - The faults check of ``signoff run`` catches tests/faults/widened_pulldown_buf_1.patch through spread_buf_1 and not through ned_buf_1, a listed miss (ectel:faults:widened_pulldown_ned_buf_1). The entries of ectel_and2_1 and ectel_xor2_1 are open until their balance benches exist (library:fault rows), and those of ectel_dff_1 until it is drawn.
   * - DR-7
     - The mismatch-factor rows sat exactly on their bound, and the measured load gives about 3.3.
     - minor
     - mf_tot is reported from the measured load capacitance, with a stretch row at 4.
     - benches/balance.py, and tests/test_balance.py::test_mismatch_factor_just_short_of_its_stretch on both sides of the bound. The spec check reports mf_buf_1 against its stretch row.
   * - DR-8
     - With VBAL = 11 and a short delta the loaded first wave can overtake the second, and all Icarus vectors still pass.
     - critical
     - block/waves.py times the routed TEL copy with OpenSTA and states the allowed ranges.
     - Open: block/waves.py (library:check:wave_order).
   * - DR-9
     - Next-release rows in the lock keep a first release from passing.
     - minor
     - One configuration holds the whole specification, and a release is cut only when signoff/pending is empty.
     - signoff/ectel.toml includes the whole locked limits file, and signoff/pending lists every row, cell and fault not met or not built.
   * - DR-10
     - A report that trusts port names passes a layout with VPW shorted to VSS.
     - major
     - reports/quiet.py reads the extracted netlist and fails when VPW is not a net of its own.
     - reports/quiet.py checks the extracted netlist before it simulates. The fault entry vpw_on_vss (Via1 from VPW to the VSS rail, netlist written by Magic alone) makes it fail in every ``signoff run``. tests/test_quiet.py::test_vpw_merged_into_vss_fails keeps the DR-10 case (port names kept, one NMOS bulk on VSS), VPW wired to VSS through a resistor and through resistance-extraction pieces, and VPW dropped from the ports; test_missing_netlist_fails and test_missing_kit_netlist_fails keep the missing netlists.
   * - DR-11
     - Every pair of successive values over loads, corners, samples and faults came to about 165 minutes on two cores.
     - minor
     - Combinational cells drive each value once from precharge, and only the flip-flop visits pairs.
     - benches/balance_buf_1.sp runs one transient a C_add point. Each CI run prints the time of its stage "signoff run". The flip-flop's pairs are open with its cell.
   * - DR-12
     - One transient an arc and point at a 1 ps step came to about 90 minutes.
     - minor
     - One transient a (slew, load) point holds every arc, ngspice chooses its step under 5 ps, and setup and hold take six bisection steps.
     - char/characterise.py, which now takes the schedule of DR-44 and lets ngspice choose its step under 20 ps. Each CI run prints the time of its stage "build, extract, characterise". Setup and hold are open with ectel_dff_1.
   * - DR-13
     - With VPW held by an ideal source the tap bench sees no difference with or without the tap.
     - major
     - VPW is fed through a stated resistance with the isolbox junctions, and the tap's capacitors are sized from the charge budget.
     - The bench tap_vpw feeds VPW through 1 kOhm and adds the isolbox junctions at drawn size; ``signoff run`` gives 10.50 mV at tt and 10.96 mV at ss (tap_bounce met, stretch tap_bounce_low missed at both). tests/test_tap_vpw.py::test_tap_holds_vpw: 21.57 mV without the tap, 0 with VPW held at the buffer; test_bounce_against_charge_sharing compares the step at 1 MOhm with charge over capacitance. ``make tapcap`` (45.4 fF) and tests/test_tap.py hold the tap's capacitance.
   * - DR-14
     - ned_pct of a combinational cell is met by construction, 200 times below its limit.
     - minor
     - The ned rows keep the paper's values, and the spread row carries the discrimination.
     - The spec check of ``signoff run`` gives ned_buf_1 and spread_buf_1. The study of the other cells is open with them.
   * - DR-15
     - The flow places kit fill cells in every gap beside TEL cells.
     - major
     - The frame keeps 0.89 of side margin, and its edges face only kit PMOS and NWell ties.
     - ``make abut`` with sg13g2_fill_1 and fill_2 in every flip. tests/test_block.py::test_fill_cells_beside_tel_cells finds fill cells against TEL cells in block/core, whose routed GDS passes the kit deck in the routed check.
   * - DR-16
     - The deck generates nBuLay under NWell merged across a VDD rail, and a pocket 1.41 from the rail breaks NBL.b.
     - critical
     - The pocket's nBuLay runs the full height of the cell.
     - tests/test_frame.py::test_nbulay_is_frame_box, and ``make abut`` with kit NWell and TEL pockets across a shared VDD rail.
   * - DR-17
     - Magic reads PMOS over an nBuLay strip under 2.28 high as pnpMPA devices.
     - critical
     - NWell over nBuLay is 2.42 high in each half.
     - tests/test_views.py::test_extracted_devices_are_thin_oxide_mos on the netlists of ``signoff extract``, and the lvs check of ``signoff run``.
   * - DR-18
     - ADDITIONAL_SITES starts the two-row rows on the core's bottom edge, a VSS rail, and placement accepts TEL cells there.
     - critical
     - block/core/rows.tcl rebuilds the rows on the kit's VDD rails, and the rail check fails the flow otherwise.
     - tests/test_block.py: test_flow_starts_two_row_rows_on_vss, test_rows_built_on_vdd_rails, test_rows_on_the_core_edge_pass_the_placer_but_not_the_rails, and the rail check's refused cases. The fault entry two_row_rows_on_vss of signoff/ectel.toml plants the case with tests/faults/two_row_rows_on_vss.patch, and the routed check of ``signoff run`` fails its GDS in LVS (VDD and VSS shorted) and DRC.
   * - DR-19
     - buffer_ports puts a kit buffer between the VPW pin and the cells.
     - critical
     - VPW, VTRIM, VBAL and every TEL rail are dont_touch before floorplan, and the flow fails when a kit cell reaches them.
     - block/core/untouched.tcl and the driver check of block/checks.tcl. tests/test_block.py::test_port_buffers_without_dont_touch_fail.
   * - DR-20
     - PDN-0185 stops the kit's grid on a core under about 85 um wide.
     - minor
     - The block sets its die and core areas.
     - block/core/config.mk sets a core of 96 x 60.48 um, and ``make block`` runs in every CI run.
   * - DR-21
     - A combinational cycle starts precharged and ends discharged, so the ned entries cannot be caught.
     - major
     - The ned entries are listed misses with their figures, the spread entries carry the catch, and the flip-flop's sampling stage gets a patch of its own. DR-27 corrects the reasoning.
     - ectel:faults:widened_pulldown_ned_buf_1 with its figures. The entries of the AND, XOR and flip-flop are open with their cells.
   * - DR-22
     - signoff does not simulate setup and hold of a cell that states ``vectors``.
     - major
     - A 'tool:' row, and the project's own bench runs the extracted flip-flop at the stated setup and hold and 30% short of them.
     - Open: ectel_dff_1.
   * - DR-23
     - The plan's Y_N = CK·(A_N + B_N) rises on A_N alone, which the cell never does.
     - major
     - Functions are written as the networks are, in the table, the Verilog and the Liberty.
     - verilog/ectel_and2_1.v writes Y_N = CK & (A_N & (B | B_N) | A & B_N). The logic check of ``signoff run`` drives ectel_and2_1 and ectel_xor2_1 through every value in both orders of arrival at tt and ss, so it sees both rails low while one pair has a value. tests/test_models.py runs the same sequence on the models in Icarus, and test_simplified_false_rail_of_the_and_evaluates_early plants CK & (A_N | B_N), which the bench refuses. ``make firstwave`` runs the extracted cells and fails if a rail passes 10% of the supply before its function is complete. The Liberty of both cells is open (its rows in signoff/pending).
   * - DR-24
     - In a chain the data rails fall one driver precharge delay after CK, and the footless stack draws charge against its precharge until then.
     - major
     - Liberty keeps the condition that signoff re-simulates. The balance benches drive inputs as a chain does, and a late-precharge delay is characterised for the datasheet.
     - Open: library:bench:chain_drive, library:char:late_precharge, and the low-phase rule of library:check:wave_order.
   * - DR-25
     - Back bias alone trims a strongly driven starving device by under 10%, and a reference in the same pocket cancels the trim.
     - critical
     - Only the clock switch and the starving NMOS sit in the VTRIM pocket, held near threshold by a reference on VPW.
     - Open: ectel_dly_1 (library:cell:ectel_dly_1, ectel:spec:delta_nominal, ectel:spec:delta_span).
   * - DR-26
     - 10 mV of threshold mismatch moves delta by about twice a buffer delay, so local delay cells disagree.
     - critical
     - One delay cell a block, and CKD a second clock net built by the clock-tree tool.
     - Open: ectel_dly_1 and the CKD tree of the block flow.
   * - DR-27
     - In a schematic AND the A-rail devices at three times their width moved ned_pct from 0.39% to 1.46% (limit 1.56%).
     - minor
     - The ned entries are expected misses at the widths a generator error makes, and each patch states its factor.
     - Open: the widened pull-down entries of ectel_and2_1 and ectel_xor2_1.
   * - DR-28
     - The schematic AND drew 4.98 fC between CK and CKD for A = 0 and 4.49 fC for A = 1.
     - major
     - Reported as the cell's enclosed figure, and the AND's false-rail stacks are sized for equal fall rates.
     - cells/ectel_and2_1.cdl gives each product term a stack node of its own and narrows MN2 and MN7, so that the first-wave delays of all four values agree within 4.2% in each order of arrival after extraction (reports/first_wave.md), against the limit of 5% on the spread row. The enclosed figure is open until the AND joins reports/quiet.py (library:report:quiet_neighbour).
   * - DR-29
     - The model gave X at every precharge of a chain of buffers sharing CK.
     - major
     - Outputs are low while CK is low. X only where a data rail is still high ``overlap_limit`` after CK fell, a model parameter.
     - tests/test_models.py::test_chain_shows_no_x_and_carries_the_values runs four ectel_buf_1 on one CK in Icarus with the specify delays, and test_chain_with_a_limit_under_one_fall_delay_shows_x plants the old behaviour. The signoff rebuilt check holds verilog/\*.v equal to the models that ``make lib`` writes.
   * - DR-30
     - A design that takes only the views routes with the rows upside down and kit buffers on VPW and every TEL rail.
     - critical
     - One include, block/ectel.mk, sets the views, the site and every hook.
     - Open: block/ectel.mk (library:block:core). Today only block/core carries the hooks.
   * - DR-31
     - Taps at a fixed pitch gave a design of three buffers 14 taps (813 um2).
     - major
     - The tap bench gives a reach, and taps are placed within it of every TEL cell and nowhere else.
     - Open: the tap bench and taps by reach (ectel:spec:tap_bounce, library:block:core).
   * - DR-32
     - With CK as a clock the clock-tree tool took TEL outputs as clock nets and stopped, so CK has no tree.
     - major
     - CK and CKD carry ``clock : true``, the constraints stop propagation at TEL outputs, and the tool builds both trees.
     - Open: library:block:core. block/core drives CK from its pin with a virtual clock.
   * - DR-33
     - A port buffer on the output side of a TEL rail hangs on the rail by its input, and the driver check passed it.
     - critical
     - Nets are judged by the pins they reach, and any kit pin on a TEL data or bias net fails the check.
     - tests/test_block.py::test_output_side_port_buffer_fails plants a kit buffer between the rail Y0 and its block pin on the placed database, test_kit_input_alone_on_a_rail_fails a kit input alone on a rail, and test_port_buffers_without_dont_touch_fail names all eight output-side buffers that buffer_ports inserts. The old check passed the output-side buffer. test_tel_nets_of_the_routed_block passes the final block.
   * - DR-34
     - The rail check skipped the buffer's VSS rail, drawn as two boxes, and passed with the VSS followpin cut away under two buffers.
     - critical
     - Boxes of one pin are clipped to the rail's band and joined, and a TEL cell with fewer than three judged rails or a kit cell with fewer than two fails.
     - tests/test_block.py::test_vss_followpin_cut_under_two_buffers_fails, which the old check passed, and test_vss_followpin_cut_under_part_of_a_buffer_fails. test_every_cell_shows_all_its_rails finds three rails on every TEL cell and two on every kit cell of block/core, and test_buffer_without_one_vss_rail_box_fails refuses a buffer with either VSS box removed.
   * - DR-35
     - The earliest second wave arrives in the fast corner, which no Liberty holds.
     - major
     - The characteriser also writes a fast Liberty at 1.32 V and -40 C.
     - Open: library:char:fast_corner.
   * - DR-36
     - The flip-flop's sampling reset ends 262 ps after CK at tt, and delta trims down to about 350 ps.
     - major
     - The datasheet states the least CK to CKD time, and the wave-order check holds CKD minus CK above it.
     - Open: ectel_dff_1 and library:check:wave_order.
   * - DR-37
     - An overlap limit taken from cone depth times the late-precharge delay spans the whole low phase at the fastest allowed clock.
     - major
     - The limit is the largest CK-to-output fall delay at ss plus a CK skew and a margin, written by char/specify.py.
     - tests/test_models.py at a CK low time of twice the limit: test_rail_held_high_shows_x_until_ck_rises, test_limit_spanning_the_low_phase_never_fires (the old limit planted), and the cases 1 ps either side of the limit. tests/test_char.py::test_overlap_limit_from_the_committed_slow_liberty.
   * - DR-38
     - The clock-tree stage legalises twice and can move a TEL cell out of its tap's reach.
     - major
     - The tap step legalises once and fixes every TEL cell and tap before the tree.
     - Open: taps by reach (library:block:core).
   * - DR-39
     - In mixed designs kit register clock pins share CK leaf nets and plaintext pins feed encoders and kit flip-flops.
     - major
     - Nets are judged by pin, and on CK and CKD nets the tree's buffers and kit register clock pins are allowed.
     - The judging by pin is in the driver check (DR-33). The CK and CKD allowance is open with the trees (library:block:core).
   * - DR-40
     - Stopping clock propagation at every TEL output removes CKD, which is the delay cell's output.
     - major
     - CKD is a generated clock of CK at the delay cell, and the sequential cells' output arcs are rising-edge launches.
     - Open: ectel_dly_1, ectel_dff_1 and the trees.
   * - DR-41
     - Neither the fast corner nor the least CK to CKD time is judged by signoff.
     - major
     - One fast-corner arc is compared with a second simulation, and the flip-flop's bench runs at and 30% short of the least CK to CKD time.
     - Open: library:char:fast_corner and ectel_dff_1.
   * - DR-42
     - A window that ends at the slowest rail's midpoint cuts one value's edge in half, and trapezoidal integration rings by tens of nA.
     - major
     - The window ends at 90% of the slowest swing, currents are integrated with gear, and the report adds the bulk current.
     - reports/quiet.py and the bench quiet_buf_1 end the window at 90% of the latest swing, integrate with gear and report the bulk current. tests/test_quiet.py::test_window_ends_at_the_latest_rail_in_both_orders, and test_second_deck_refuses_a_window_cut_at_half_swing against tests/cases/second_quiet.sp. The AND, XOR and flip-flop join the report when drawn (library:report:quiet_neighbour).
   * - DR-43
     - With each pair driven through an ectel_buf_1 the stack's fight against its precharge adds the same charge to every value and dilutes ned_pct.
     - major
     - The balance benches run ideal drive and chain drive and judge every figure on the worse of the two.
     - Open: the balance benches of ectel_and2_1 and ectel_xor2_1 (ectel:spec:ned_and2_1, ned_xor2_1) and library:bench:chain_drive.
   * - DR-44
     - A cycle set chosen at the grid's corners misses a side state that is slowest only inside the grid, and a rule that keeps every cycle holding a slowest state keeps all of them.
     - major
     - The fewest cycles that reproduce every corner entry within 0.5 % or 0.5 ps run at the other points, and an interior point that runs every cycle fails the build beyond 1 % or 1 ps.
     - char/characterise.py (``choose``, ``check_interior``) in every ``make lib``, which prints the chosen cycles of each cell and corner. tests/test_schedule.py: test_choice_takes_the_slower_cycle_in_either_order, test_choice_takes_the_first_cycle_within_its_tolerance, test_choice_covers_every_arc_of_every_corner, test_interior_entry_against_the_chosen_cycles (1.1 % off fails, 0.9 % passes), test_interior_entry_within_a_picosecond_passes and the runs missing a cycle. The equivalence run of doc/library.md (Schedule) compared every delay and slew entry of ectel_and2_1 at tt and ss with every cycle at the first schedule's gaps and step, and tests/test_schedule_ngspice.py::test_reduced_schedule_on_a_small_grid repeats it on a 2 x 2 grid of ectel_buf_1 in every CI run.
   * - DR-45
     - Delays depend on the spacing of the characteriser's events, and with shorter gaps an edge still moving or a glitch ahead of the swing passes the old settle check.
     - major
     - The spacing is part of the stated condition and written in the Liberty file. Every output must lie within 2 % of its rail at the end of each gap, and an edge is measured only on its one monotonic swing.
     - char/tel.py (``measure``, ``swing``) on every point, and the comment at the head of each cell of lib/\*.lib, which tests/test_lib_second_sim.py and char/interpolation.py read back. tests/test_char.py: test_glitch_ahead_of_the_swing (0.3 V fails, 0.1 V passes), test_glitch_on_an_output_that_holds, test_output_short_of_its_rail_at_the_end_of_the_gap (3 % fails, 1 % passes), test_settling_time_of_a_synthetic_edge and test_settling_time_of_a_supply_tail against a hand calculation. tests/test_schedule.py: the fitted gap of a linear law, the steeper slope in either order, four corners needed, and the stated spacing read back or refused when garbled.
   * - DR-46
     - The XOR's widened pull-down passes both rows when the evaluation spread mixes the orders of arrival.
     - major
     - eval_spread_pct is taken for each order of arrival and the worst is reported.
     - Open: the balance benches of ectel_and2_1 and ectel_xor2_1 and their fault entries (library:fault rows). reports/first_wave.py already reports the spread of each order apart.
   * - DR-47
     - Liberty energy subtracts the DC leakage of states in which a dynamic node floats, which gives negative input energies that change with the gap.
     - major
     - Leakage groups only for the states in which every node is driven or held, and every energy takes off the precharge state's leakage over its window.
     - char/characterise.py (``static_job`` over ``tel.held_states``) and char/liberty.py (``energies``). The arcs check of ``signoff run`` simulates the leakage states of every logic cell again. tests/test_schedule_ngspice.py::test_energy_does_not_depend_on_the_gap runs ectel_and2_1 and ectel_xor2_1 at 50 ps and 2 fF with the stated gap and twice it and holds every energy within 3 % or 0.1 fJ, and test_energy_less_the_leakage_of_each_state_depends_on_the_gap refuses the old rule on the same runs. tests/test_schedule.py::test_held_states and test_energy_takes_the_precharge_leakage_over_the_window.
   * - DR-48
     - A chain drive of one buffer is the least fight a gate can see.
     - major
     - The chain drive is two buffers deep, and the datasheet gives the charge at depths one and two and at the cell's plateau in a cone.
     - Open: the balance benches' chain drive (library:bench:chain_drive) and the datasheet (library:view:datasheet). ``make cone`` writes each cell's charge at depths one and two and at its plateau into reports/cone.md at tt, ss and fs.
   * - DR-49
     - The characterisation budget cannot close with the plan's measures.
     - minor
     - Ceilings per cell in accepted time points, summed against the share, and a stated first cut to 6 slews by 5 loads.
     - char/cells.toml states a ceiling for each logic cell and ``make lib`` prints the accepted time points and core-seconds of each cell and corner and fails past a ceiling. tests/test_schedule.py::test_cell_past_its_ceiling_fails (1001 against 1000), test_cell_at_its_ceiling_passes and test_cell_without_a_ceiling_is_refused. tests/test_schedule_ngspice.py::test_accepted_time_points_against_ngspice compares the count of one run with ngspice's own. The ceilings sum to 1.175 million points a corner against about 5 million for the whole share, so the grid keeps 8 slews by 5 loads.
   * - DR-50
     - A cone's charge grows without bound when a precharged node loses its fight.
     - critical
     - Every cell holds each output low at the DC fight point, and an own check refuses the buffer with its precharge PMOS at half width.
     - ``make fight`` (reports/fight.py) holds every output of every logic cell below 10 % of VDD at the DC fight point on the extracted netlists, in the own-tests stage of CI. The fault entries half_precharge_fight_buf_1 and half_precharge_cone_buf_1 (tests/faults/half_precharge_buf_1.patch) plant ectel_buf_1 with every precharge PMOS at half width, and ``signoff run`` expects the fight-point check and the cone bench to refuse it. tests/test_fight.py::test_output_just_past_the_limit_fails (10.5 % of VDD at one corner) and tests/test_cone.py::test_chain_still_growing_at_stage_twelve_fails hold the limits.
   * - DR-51
     - The drawn AND and XOR lose their fight when all four input rails are high.
     - critical
     - The precharge PMOS of those nodes are widened and the cells redrawn, and a cone bench of every logic cell must level off.
     - MP2 and MP8 give x_n of ectel_and2_1 1.90 um of precharge, and MP1, MP9 and MP2, MP10 give x and x_n of ectel_xor2_1 1.5 um each. reports/fight.md gives a least margin of 105.4 mV (AND) and 107.1 mV (XOR), and ``make cone`` (reports/cone.md) shows every chain level off by depth five at tt, ss and fs. With all four rails high the old sizes left Y_N of the AND and both XOR outputs high at every corner.
   * - DR-52
     - A check at tt and ss misses the fs corner that decides the fight, and a bare switching-point rule has no margin.
     - critical
     - Every output below 10 % of VDD at the fight point at tt, ss and fs, and the cone bench at fs too.
     - reports/fight.py and reports/cone.py run the kit's fs models at the tt and at the ss supply and temperature beside tt and ss, and the rule is judged on the output, below 10 % of VDD. ectel_buf_1's x and x_n precharge went from 0.60 to 0.84 um, which took its output at fs and 1.20 V from 157.6 mV to 0.2 mV. tests/test_fight.py::test_least_margin_is_picked_in_either_order and test_least_margin_weighs_each_corner_supply hold the pick of the worst corner.
   * - local delay cells
     - An encoder and a flip-flop on delay cells 10% apart move the sampling edge by more than a gate delay.
     - critical
     - ectel_dly_1 is run over mismatch samples, and block/waves.py subtracts the 3-sigma difference of delta from every margin. DR-26 later put one delay cell in a block.
     - Open: library:check:delay_mismatch_hold.
   * - earliest second wave
     - With both inputs at 1 several branches conduct, and at VBAL = 00 the false rail is lighter, so the second wave comes sooner than the slowest arc.
     - major
     - The characteriser writes fastest-state arcs, and the wave-order check uses them with VBAL = 00 for the earliest second wave.
     - Open: library:check:earliest_second_wave.
   * - kit cells on TEL nets
     - Port buffering, slew or hold repair can put a kit buffer on one rail of a pair or on VTRIM.
     - critical
     - dont_touch on every TEL net before floorplan, no repair of rails, and the flow fails when a kit cell reaches one.
     - block/core/untouched.tcl and the driver check, with the tests named under DR-19 and DR-33. VTRIM joins the judged nets when the delay cell is drawn.
