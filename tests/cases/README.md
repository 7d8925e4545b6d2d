# Check test cases

The closure_ and symmetry_ files are inputs for tests/checks_closure.tcl, tests/checks_symmetry.tcl and tests/checks_flatten.tcl. Magic 8.3 with the kit's technology wrote them from two scripts in this folder, which rewrite every case when run from any folder:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/closure_generate.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/symmetry_generate.tcl
```

A .ext file names its source in a comment on its first line. The .mag format has no comment line, so the table below names the source of every case. Each ring is 20 µm square with a 0.6 µm band of tap and a 0.3 µm contact strip along each side.

| Case | Source | Contents | Check says |
|---|---|---|---|
| closure_ring_closed.mag | closure_generate.tcl | one closed hvptap ring | PASS |
| closure_ring_open.mag | closure_generate.tcl | the same ring with a 1 µm piece of its right side erased | FAIL, open |
| closure_corner_touch.mag | closure_generate.tcl | a ring whose top and right sides meet only at a corner point | FAIL, open |
| closure_gap_over.mag | closure_generate.tcl | bottom contact strip split by a 12.1 µm gap, so its middle lies 6.05 µm from a contact (6.052 µm at the band edge); drawn 5 nm off the grid origin and saved with magscale 1 2 | FAIL, no contact within 6 µm |
| closure_gap_under.mag | closure_generate.tcl | the same with an 11.9 µm gap, 5.952 µm at the band edge | PASS |
| closure_two_open_first.mag | closure_generate.tcl | two hvptap rings, the upper one open; its rectangles come first in the file | FAIL, open |
| closure_two_open_last.mag | closure_generate.tcl | two hvptap rings, the lower one open; its rectangles come last in the file | FAIL, open |
| closure_piece_moved_out.mag | closure_generate.tcl | a ring with the 4 µm piece of its right side from 8 µm to 12 µm moved 1 µm outward, more than the band, so that the piece stands apart | FAIL, open with a 4 µm gap between the ends, and the moved piece encloses no area |
| closure_piece_sticking_out.mag | closure_generate.tcl | the same piece moved 0.3 µm outward, so that it still overlaps its neighbours and sticks out past the side | PASS |
| closure_piece_sticking_out_open.mag | closure_generate.tcl | the piece from 14 µm to 18 µm moved 0.3 µm outward, with the 1 µm piece of closure_ring_open.mag erased | FAIL, open with a 1 µm gap, not along the whole side that the moved piece pushes out |
| closure_piece_beside_gap.mag | closure_generate.tcl | the piece from 10.5 µm to 14.5 µm moved 0.3 µm outward, next to the erased 1 µm piece | FAIL, open with a 1 µm gap over the 0.3 µm where the two ends face each other |
| closure_notch_beside_gap.mag | closure_generate.tcl | the pieces from 5.5 µm to 9.5 µm and from 10.5 µm to 14.5 µm moved 0.3 µm outward, on both sides of the erased 1 µm piece, so that a notch opens inside them | FAIL, open with a 1 µm gap between the two moved ends |
| closure_corner_cut.mag | closure_generate.tcl | a ring without its bottom side up to 3 µm from the left and its left side up to 1.5 µm from the bottom | FAIL, open near its bottom left corner with a 2.563 µm gap between the two ends |
| closure_double_ring.mag | closure_generate.tcl | a ptap ring inside an ntap ring | PASS |
| closure_no_tap.mag | closure_generate.tcl | a transistor and Metal1, no tap | FAIL, no tap |
| closure_not_flat.mag | closure_generate.tcl | a ring and a use of closure_ring_closed | FAIL, not flat (the flatten test flattens it) |
| closure_garbled.mag | closure_generate.tcl | closure_ring_closed.mag with its first hvptapdiff rectangle cut to three numbers | FAIL, cannot parse |
| closure_truncated.mag | closure_generate.tcl | closure_ring_closed.mag without its last three lines | FAIL, truncated |
| symmetry_pair.ext | symmetry_generate.tcl | two sg13_hv_nmos devices ga and gb of four units each (w 2 µm, l 0.5 µm), ABBA over BAAB | PASS |
| symmetry_move_a_5nm.ext | symmetry_generate.tcl | one unit of ga moved 5 nm | PASS, 3.75 nm from its partner's reflection |
| symmetry_move_a_10nm_ga_first.ext | symmetry_generate.tcl | one unit of ga moved 10 nm, device lines of ga first | FAIL, no partner within 5 nm of its reflection (7.5 nm off); its centroid moves 2.5 nm |
| symmetry_move_a_10nm_gb_first.ext | symmetry_generate.tcl | the same, device lines of gb first | FAIL, no partner within 5 nm of its reflection (7.5 nm off); its centroid moves 2.5 nm |
| symmetry_move_b_10nm_ga_first.ext | symmetry_generate.tcl | one unit of gb moved 10 nm, device lines of ga first | FAIL, no partner within 5 nm of its reflection (7.5 nm off); its centroid moves 2.5 nm |
| symmetry_move_b_10nm_gb_first.ext | symmetry_generate.tcl | the same, device lines of gb first | FAIL, no partner within 5 nm of its reflection (7.5 nm off); its centroid moves 2.5 nm |
| symmetry_move_a_20nm.ext | symmetry_generate.tcl | one unit of ga moved 20 nm, centroids 5 nm apart | FAIL, no partner |
| symmetry_move_a_25nm.ext | symmetry_generate.tcl | one unit of ga moved 25 nm, centroids 6.25 nm apart | FAIL, no partner |
| symmetry_move_a_40nm_ga_first.ext, symmetry_move_a_40nm_gb_first.ext, symmetry_move_b_40nm_ga_first.ext, symmetry_move_b_40nm_gb_first.ext | symmetry_generate.tcl | one unit of ga (or gb) moved 40 nm, with the device lines of ga or gb first | FAIL, no partner |
| symmetry_shift_a_5nm.ext | symmetry_generate.tcl | every unit of ga moved 5 nm, centroids 5 nm apart, every unit on its partner's reflection | PASS |
| symmetry_shift_a_10nm_ga_first.ext, symmetry_shift_a_10nm_gb_first.ext, symmetry_shift_b_10nm_ga_first.ext, symmetry_shift_b_10nm_gb_first.ext | symmetry_generate.tcl | every unit of ga (or gb) moved 10 nm, centroids 10 nm apart, with the device lines of ga or gb first | FAIL, centroids differ |
| symmetry_dummies.ext | symmetry_generate.tcl | the pair with four dummies (gate, source and drain on vss) on its left only | PASS, 4 dummies left out |
| symmetry_unmatched.ext | symmetry_generate.tcl | ga of four units and gb of two | FAIL, fewer than two matched devices |
| symmetry_garbled.ext | symmetry_generate.tcl | symmetry_pair.ext with the last field of its first device line cut off | FAIL, cannot parse device line |
| symmetry_no_scale.ext | symmetry_generate.tcl | symmetry_pair.ext without its scale line | FAIL, no scale line |
| symmetry_cap_pair.ext | symmetry_generate.tcl | two cap_cmim capacitors ta and tb of four units each (2 µm square plates on one Metal5 bottom plate bot), ABBA over BAAB | PASS |
| symmetry_cap_move_a_20nm.ext | symmetry_generate.tcl | one unit of ta moved 20 nm, centroids 5 nm apart | FAIL, no partner |
| symmetry_cap_move_a_25nm_ta_first.ext | symmetry_generate.tcl | one unit of ta moved 25 nm, centroids 6.25 nm apart, device lines of ta first | FAIL, no partner |
| symmetry_cap_move_a_25nm_tb_first.ext | symmetry_generate.tcl | the same, device lines of tb first | FAIL, no partner |
| symmetry_cap_move_b_25nm_ta_first.ext | symmetry_generate.tcl | one unit of tb moved 25 nm, device lines of ta first | FAIL, no partner |
| symmetry_cap_move_b_25nm_tb_first.ext | symmetry_generate.tcl | the same, device lines of tb first | FAIL, no partner |
| symmetry_cap_dummies.ext | symmetry_generate.tcl | the capacitor pair with four dummies (both plates on bot) on its left only | PASS, 4 dummies left out |
| symmetry_cap_garbled.ext | symmetry_generate.tcl | symmetry_cap_pair.ext with the last field of its first device line cut off | FAIL, cannot parse device line |

closure_missing.mag and symmetry_missing.ext do not exist; the tests use them as missing files.

tests/checks_symmetry.tcl runs these cases as common-centroid unless a case names another arrangement. symmetry_pair.ext checked as interdigitated must fail, because ABBA over BAAB has no one translation from A onto B, and symmetry_unmatched.ext checked as a mirror must fail its comparison of devices of unequal unit counts. An unknown arrangement (staggered) and a missing one must fail too.

symmetry_layouts.txt lists the cases of tests/symmetry_layout_test.tcl, which builds the primitive test instances in a temporary folder with cells/build.tcl, changes one, flattens and extracts it with checks/flatten.tcl and runs the symmetry check with the instance's arrangement. A move shifts uses of the built top cell by whole nm with tests/symmetry_move.tcl in Magic, and a patch is a deliberate test bug applied to a copy of cells/ before the build. The column first puts the device lines that hold a net first (or, with !, those that do not), so that a case runs in both orders. Each case must give the verdict and exactly the problems that its line names.

| Case | Change | Check says |
|---|---|---|
| pair_cc_good, pair_id_good, mirror_good, res_good, cap_good | none | PASS |
| res_unit_1_up_5nm | resistor unit 1 (of A) up 5 nm | PASS, 3.75 nm from its reflection |
| res_unit_1_up_10nm | the same by 10 nm | FAIL, no unit at its reflection (7.5 nm off), centroid moved 2.5 nm |
| res_unit_1_up_35nm, res_unit_2_up_35nm | unit 1 (of A) or unit 2 (of B) up 35 nm | FAIL, no unit at its reflection, centroids 8.75 nm apart |
| mirror_unit_0_5_right_5nm | output unit 0_5 right 5 nm | PASS |
| mirror_unit_0_5_right_10nm_out_first, mirror_unit_0_5_right_10nm_reference_first | the same by 10 nm, output or reference device lines first | FAIL, no unit at its reflection (6 nm off) |
| mirror_reference_right_10nm | reference unit 0_3 right 10 nm | FAIL, no unit at its reflection, centroids 10 nm apart |
| pair_id_unit_0_2_left_5nm | interdigitated unit 0_2 (of B) left 5 nm | PASS, 5 nm from its translated partner |
| pair_id_unit_0_2_left_10nm | the same by 10 nm | FAIL, no translation |
| pair_id_unit_0_2_left_35nm_ga_first, pair_id_unit_0_2_left_35nm_gb_first | the same by 35 nm, ga or gb device lines first | FAIL, no translation |
| pair_id_row_ababbaab | symmetry_pair_id_ababbaab.patch, the row D ABABBAAB D | FAIL, no translation |
| pair_id_device_a_left_35nm | every unit of A left 35 nm | FAIL expected, PASS given (listed miss) |
| pair_cc_swap_neighbours | tests/faults/centroid_unit_moved.patch, BAAB becomes BABA | FAIL, mixed half-turn relation and centroids apart |
| pair_cc_swap_partners | symmetry_pair_cc_swap_partners.patch, BBBA over BAAA | FAIL with a mixed relation expected, centroids apart alone given (listed miss) |
| cap_unit_2_2_right_10nm | capacitor unit 2_2 right 10 nm | FAIL, no unit at its reflection |
| mirror_ratio_3 | symmetry_mirror_ratio_3.patch, the row D O R O O D | FAIL, mixed half-turn relation and centroids apart |

The test also derives two cases from the good extractions: res_array_8 with the last field of its first rppd line cut off, which must fail as a line it cannot parse, and mirror_1to4_nmos checked as interdigitated, which must fail with fewer than two matched devices.

Magic writes the cap lines of a .ext file in no fixed order, so running the script again may reorder those lines in the older cases; the check does not read them.

A centroid is the mean of its device's units, so one unit moved 10 nm moves it by only 2.5 nm. The check therefore also pairs every unit with a unit at its reflection through the common centroid of both devices.

The mirror cases are inputs for tests/mirror_bench_test.tcl and were written for the project.

| Case | Contents | Test expects |
|---|---|---|
| mirror_second.sp | a second simulation of the 1:4 mirror from one plain sg13_hv_nmos device of W = 5 µm against one of W = 20 µm, at I_ref = 10 µA with both drains at one voltage | its ratio agrees with benches/mirror.sp within 0.5 % |
| mirror_swapped.patch | a deliberate test bug for a copy of benches/mirror.sp that exchanges the reference and output currents | the comparison fails |
| mirror_halved.patch | a deliberate test bug for a copy of benches/mirror.sp that divides the current ratio by 2 instead of 4 | the comparison fails |

The resistor cases are inputs for tests/resistors_bench_test.tcl and were written for the project.

| Case | Contents | Test expects |
|---|---|---|
| resistors_doubled.patch | a deliberate test bug for a copy of benches/resistors.sp that drives B with twice the current of A | the comparison fails |
| resistors_wrong_end.patch | a deliberate test bug for a copy of benches/resistors.sp that reads A between its first end and the first end of B | the comparison fails |

The capacitor cases are inputs for tests/caps_bench_test.tcl and were written for the project.

| Case | Contents | Test expects |
|---|---|---|
| caps_a_larger.spice | a stand-in cap_array_4x4 of 8 A units and 7 B units of 8.2 µm by 8.2 µm | the bench's C_A and C_B agree with 8 and 7 units by hand within 1 %, and its ratio error (14.29 %) with the one from C_A and C_B |
| caps_b_larger.spice | the same with 7 A units and 8 B units | the same, with a ratio error of 12.50 % |
| caps_swapped.patch | a deliberate test bug for a copy of benches/caps.sp that takes C_A from the sense current of B and C_B from A | the comparison fails |
| caps_doubled.patch | a deliberate test bug for a copy of benches/caps.sp that divides the sense currents by π f instead of 2π f | the comparison fails |

The leakage cases are inputs for tests/sizing/test_leakage.py. The logs come from the 125 °C run of `python3 -m sizing.leakage` at its defaults (V(ant) = 0.7 V, vdd = 3.6 V, both diodes 0.48 µm by 0.48 µm).

| Case | Contents | Test expects |
|---|---|---|
| leakage_125c.log | build/sizing/leakage/temp125/run.log of that run, copied unchanged | both currents read, equal to the 125 °C row of sizing/tables/leakage.csv |
| leakage_no_dpantenna.log | the same log without its i_dpantenna line | the reader fails, no i_dpantenna |
| leakage_garbled.log | the same log with the i_dantenna value changed to 5.39x56E-10 | the reader fails, no i_dantenna |
| leakage_second.sp | a second simulation of the drawn diode pair (cells/tilers/protection_diodes.spice, included by the test) at 125 °C, which takes the dpantenna current from the vdd source and the dantenna current from the rest of the current into ant | both currents agree with the 125 °C row of sizing/tables/leakage.csv within 0.1 % |

The flicker cases are inputs for tests/sizing/test_step1a.py. `python3 -m sizing.step1a` wrote them as build/sizing/step1a/NAME/run.log, from sizing.devices.noise_deck, at tt and 27 °C, with fingers of 10 µm, and they were copied here unchanged. sizing/tables/flicker.csv comes from the same runs.

| Case | Device | Contents | Test expects |
|---|---|---|---|
| flicker_nmos_reference.log | sg13_hv_nmos | W = 1000 µm, L = 1 µm, 100 fingers, 1 mA | the fit gives KF and the exponent of sizing/tables/flicker.csv |
| flicker_nmos_second.log | sg13_hv_nmos | W = 200 µm, L = 2 µm, 20 fingers, 0.1 mA | within a factor of 1.3 of the flicker density predicted from the reference |
| flicker_pmos_reference.log | sg13_hv_pmos | W = 1000 µm, L = 1 µm, 100 fingers, 1 mA | the fit gives KF and the exponent of sizing/tables/flicker.csv |
| flicker_pmos_second.log | sg13_hv_pmos | W = 200 µm, L = 2 µm, 20 fingers, 0.1 mA | within a factor of 1.3 of the flicker density predicted from the reference |

The tests derive further logs from these files in memory, and garbled model files from the kit's in a temporary folder, and commit none of them. The doubled case multiplies every value of the second log's noise table by √2, so that its en² and with it the flicker part are twice those of the run (2.1 times the prediction for sg13_hv_nmos and 1.9 times for sg13_hv_pmos), and the second-size check must fail. The other derived cases are the reference log cut before its noise table, the same log cut after 30 of its 51 rows, a log without its gm line, a log read as the other device, and gate voltages of 3.59 V, 3.61 V and 19816.2 V in place of the one that the run printed. The model-file cases are copies of the kit's hv model files with toxo or epsroxo cut from every card, with toxo set to zero, without the included parameter file, or with the corner parameter that toxo names renamed.

The termination cases are inputs for tests/sizing/test_termination.py. The three decks were written for the project. Each holds its numbers in .param lines, which the test reads to evaluate the formulas of sizing/termination.py, and each keeps the 500 Ω load noiseless, because the load belongs to the receiver. The logs come from `python3 -m sizing.termination` at its defaults (build/sizing/termination/NAME/run.log) and were copied here unchanged.

| Case | Contents | Test expects |
|---|---|---|
| termination_resistor.sp | EMF, C_A, C_f, an ideal controller (gain 10⁶), a noisy 500 Ω R_b, the 100 nF series capacitor and the load, at 125 °C | the EMF-referred noise at 1 MHz within 1 % of √(kT·Z), and a gain of 0 dB within 1 % |
| termination_loop.sp | the same with a noiseless R_b, a flat first stage of gain 300 and a 1 mS output stage, the output devices' noise (S_n + S_p = 4.1e-22 A²/Hz) injected into the stage output, and an open copy of the loop that measures its gain | a loop gain of 40 dB within 0.1 dB, and the EMF-referred noise within 1 % of the loop-divided term at the measured loop gain |
| termination_feedback.sp | EMF, C_A, C_f, C_i = C_f, an ideal controller and output transconductance, a noiseless copy of the output current over N = 3 into a noisy R_s, and the output and replica noise injected into out and into the sense node, at 125 °C | each source alone and all together within 1 % of its formula at 1 MHz, Z_out within 0.5 % of 500 Ω with the load de-embedded, and a gain of 0 dB within 1 % |
| termination_drive_nmos_l0.9_ss125.log | the drive run of the NMOS of W = 120 µm, L = 0.9 µm (12 fingers) at ss and 125 °C | vdss 0.4954 V, accepted |
| termination_drive_nmos_l1.2_ss125.log | the drive run of the NMOS of W = 160 µm, L = 1.2 µm (16 fingers) at ss and 125 °C | vdss 0.5004 V, just past 0.5 V, refused |
| termination_noise_nmos_125c.log | the .noise run of the chosen NMOS (W = 120 µm, L = 0.9 µm, 12 fingers) at 0.3 mA and 125 °C | S = (e_n·gm)² equal to s_n_100k and s_n_1meg of the feedback row at 125 °C in sizing/tables/termination.csv |
| termination_noise_pmos_125c.log | the same for the chosen PMOS (W = 480 µm, L = 0.9 µm, 48 fingers) | equal to s_p_100k and s_p_1meg of that row |

The tests derive garbled drive logs and tables in memory: a vdss of 0.49x5, a log cut before its vgs line, a drain current of 1.5 mA, and copies of the committed table with another generator line, a renamed column, its last row cut off, a garbled number, a row cut after its second-last field, N = 0 or N = 2 in the 27 °C feedback row, and a temperature of -41 °C.

The output cases are inputs for tests/sizing/test_output.py. `python3 -m sizing.output` wrote the logs under build/sizing/output, and they were copied here unchanged. sizing/tables/output.csv comes from the same runs.

| Case | Contents | Test expects |
|---|---|---|
| output_resistor_ss_hot_run1.log to output_resistor_ss_hot_run8.log | the eight compression runs of the brute-force resistor stage at ss_hot (3.0 V), run 1 the small-signal reference at 0.0756 V and runs 2 to 8 the stepped amplitudes | a compression point equal to the ss_hot row of sizing/tables/output.csv within 0.001 dB and within 1 dB of the hand figure, and that comparison failing 3.01 dB off in either direction or against the current-feedback hand figure |
| output_quiescent_tt.log | the operating point of the brute-force resistor stage at tt | 0.407491 mA, the tt row of the table |
| output_drain_noise.sp | a second simulation of the current-feedback output NMOS (W = 77 µm, L = 3 µm, 8 fingers) at its quiescent current at 125 °C, which takes the drain noise from the output noise at 1 MHz; the test inserts the corner lines after the title | S_n at 1 MHz within 2 % of the table |

The tests derive further cases from these files in memory and commit none of them: the second run's log cut after 150 of its 201 record rows, the same log with one value of row 100 garbled, with its record header renamed, and read as a run of another amplitude; and the quiescent log with out at 1.65611 V, with a gate at its drive limit, read at another supply and with a garbled current. The table cases are written from sample results in a temporary folder and garbled in ten ways (a garbled number, a missing device or temperature, an empty value, an unknown quantity, an unknown termination, nine compression runs, a fractional finger count, another generator's first line and a renamed column), repeated, truncated and left missing.

The loop cases are inputs for tests/sizing/test_loop.py and were written for the project. Each is a netlist fragment that the test places in a bench of sizing/loop.py.

| Case | Contents | Test expects |
|---|---|---|
| loop_zout_500.spice | an ideal 500 Ω source at 1.65 V in place of the out pin | the Z_out bench reads 500 Ω at 10 kHz, 1 MHz and 30 MHz within 0.1 %, and V(out) alone reads 250 Ω |
| loop_zout_2k.spice | the same with 2 kΩ | 2 kΩ, and V(out) alone reads 400 Ω |
| loop_probe_direct.spice | a two-pole loop T(s) = 1000/((1 + s/p1)(1 + s/p2)), p1 = 2π·100 kHz, p2 = 2π·100 MHz, with ant driven by an ideal source | the probe gives the crossing of the formula within 0.2 % and its margin (51.9°) within 0.1° |
| loop_probe_loaded.spice | the same loop returned to ant through 10 kΩ, with 0.1 pF at gate, which adds a pole at 159 MHz | the same against the formula with the third pole |

The cdl_ and lvs_ cases are inputs for tests/klayout_lvs_test.tcl and were written for the project. The cdl_ cases go through checks/cdl_netlist.tcl, and the lvs_ cases through checks/klayout_lvs.tcl on the pair_cc_nmos layout, which the test builds in a temporary folder.

| Case | Contents | Test expects |
|---|---|---|
| cdl_mos.spice | an sg13_hv_nmos, an sg13_hv_pmos with ng= on a continuation line, and a MOS dummy with drain, gate and source on s and its body on vss | three M cards, the dummy kept |
| cdl_rppd.spice | an rppd and an rppd dummy with all terminals on vss | one R card with the body as third node, and a comment line for the dummy left out |
| cdl_cmim.spice | a cap_cmim and a cap_cmim dummy with both plates on bot | one C card, and a comment line for the dummy left out |
| cdl_diodes.spice | a dantenna and a dpantenna | two D cards |
| cdl_own_call.spice | two calls of an own subcircuit that is defined after them | both X cards unchanged, the subcircuit's rppd as an R card |
| cdl_nokit.spice | a call of nokit_device, which is neither a kit device nor an own subcircuit | FAIL, cannot convert |
| cdl_mos_three_nodes.spice | an sg13_hv_nmos with three nodes, one short of four | FAIL, wrong node count |
| cdl_own_m.spice | a call of an own subcircuit with m=2 | FAIL, parameters on an own subcircuit |
| cdl_no_ends.spice | a subcircuit without its .ends | FAIL, no .ends |
| lvs_pair_wider_unit.patch | a deliberate test bug for a copy of cells/tilers/pair_cc_nmos.spice that widens unit A0 from 5 µm to 6 µm | FAIL, netlists do not match |
| lvs_no_verdict.py | a stand-in for the kit's LVS script that writes the deck's log without a verdict | FAIL, no verdict |

The test also runs the unchanged schematic, which must match with 3 devices extracted, res_array_8 from the GDS that Magic writes without EXTBlock, which must not match, and the kit's script with a time limit of 1 s, which must fail as a run that did not finish. cdl_missing.spice, lvs_missing.gds, lvs_missing.spice and lvs_missing.toml do not exist; the tests use them as missing files. The configuration of each run, and one whose cells is no array, which must fail, are written in the temporary folder.

The build_ cases are inputs for tests/build_test.tcl and were written for the project. The test copies the Makefile and cells/ into a temporary folder, applies a case there with `patch -p1` and runs `make layout` in the copy.

| Case | Contents | Test expects |
|---|---|---|
| build_cap_rows_off_centre.patch | a deliberate test bug for cells/tilers/cap_array_4x4.tcl that changes the top row from BAAB to ABAB, so that the centroids of A and B differ and the cap_array tiler refuses the floorplan | make fails with `build: cap_array_4x4 failed:`, both in an empty build folder and with `make -B layout` over a good build, and leaves no layout.stamp, .mag or .gds |
| build_quits_early.patch | a deliberate test bug for cells/build.tcl that quits Magic right after drawing, before any file is written | make fails because the log has no line `build: done`, and leaves no layout.stamp |

The test also gives cells/extblock.py the protection_diodes GDS of the good build, which holds no poly resistor, and the run must fail. tests/checks_flatten.tcl gives checks/flatten.tcl closure_truncated.mag, a file in its temporary folder that ends like a layout but is none, and an output folder below a plain file, and each run must fail without the line `flatten: done`.

supply_standin.spice is a stand-in for the preamplifier, written by hand, that tests/sizing/test_supply_bench.py runs through benches/supply.sp. It holds the loop nodes that the bench checks at balance with ideal sources, and three kit devices under the names whose operating point the bench reads. Each test shifts one source just past or just inside a bound of the bench: the input gate 31 mV and 29 mV from the replica level (bound 30 mV), the replica node and the fold node 51 mV and 49 mV off (bound 50 mV), and the stage node 0.214 V and 0.183 V from vdd/2 (bound 0.2 V). Past a bound the bench must print an error, inside it must pass, and a closed latch must fail.

smallsignal_standin.spice is a behavioural stand-in for the preamplifier, written by hand, that tests/sizing/test_smallsignal_benches.py runs through benches/ac.sp, benches/zout.sp and benches/loop.sp. It is made of ideal elements only. Two transconductance stages drive an ideal core node, C_f returns the core to ant, and a band-shaping network, a trimmed gain and the output resistor follow the loop, so that Z_out is exactly that resistor. Each value sits on a `.param` line of its own, which the test changes and reads back to compute the return ratio, the gain and the band edges by hand. The default loop crosses 0 dB once, at 165 MHz with 61.8° of margin. The balance levels are ideal sources as in supply_standin.spice, and the tests step each of them just past and just inside its bound (31 mV and 29 mV, 51 mV and 49 mV, 0.21 V and 0.19 V), set the latch to 0 V, 1.6 V and 1.7 V, and make the stage node off balance at code 15 alone. A gate offset of 0.5 mV/K is balanced at 27 °C and off balance at 125 °C and -40 °C, so that only the check at the corner fails. The tests also derive netlists in memory that must fail in every bench: an empty one, one with the subcircuit renamed, one cut after a third of its lines and one with an unclosed brace.

| Variant | Test expects |
|---|---|
| output resistor 500 Ω or 2 kΩ | Z_out of 500 Ω or 2 kΩ within 1 % at 10 kHz, 1 MHz and 30 MHz |
| default loop, and the gate loaded by 10 pF | the crossing within 0.2 %, the margin within 0.2° and the loop gain at 1 MHz within 0.01 dB of the hand figures |
| second pole at 100 MHz | a margin below 60° (40.7°) |
| a high-pass corner at 100 Hz in the second stage, and one at 1 kHz with the second pole at 60 MHz | two crossings, the least margin reported (18.7° at 3.7 Hz, then 32.6° at 98 MHz) |
| first stage with its sign inverted, or with a transconductance of 3 µS | the positive-loop error, or the error of no crossing |
| dominant pole at 1 kHz and second pole at 170 MHz | a pass with 63.6° of margin, although Re(T) at 1 MHz is negative |
| a resonator of Q = 5 at 3 kHz below the band, of 1 kΩ or 3 kΩ | the lower edge at the pass band (31 kHz or 33 kHz), not on the resonance (2.7 kHz or 2.1 kHz), and no peak from below that edge, although the 3 kΩ resonance rises 8.5 dB above the gain at 1 MHz |
| a resonator of Q = 2 at 150 kHz in the band | a peak of 5.8 dB at 151 kHz |
| a gain of 0.99 + 0.02 code or 0.79 + 0.02 code | trim code 3 or 13, and the middle code's gain by hand |
| the same with a gain coefficient of 0.2 %/K, at 125 °C and -40 °C | code 3 chosen at 27 °C, the gains measured at the corner's temperature |

startup_standin.spice is the supply stand-in with three timers added, written by hand, that tests/sizing/test_startup_bench.py runs through benches/startup.sp. Each timer is an RC of 1 ms charged from a buffered copy of vdd, so it draws no supply current, and each drives a sharp switch: an extra current from vdd until its timer crosses idd_threshold, a shift of the stage node (and so of out) until out_threshold, and the latch, which goes high at latch_threshold. At the operating point every timer sits at vdd, so the operating point equals the settled end of the transient. The test computes each designed time from the RC's response to the 10 µs ramp and places it just inside and just past the 1000 µs limit, moves the current 4.5 % and 5.4 % from its final value in both signs, puts out 0.35 V or 0.55 V from a rail, holds the latch closed, and charges ant through 100 GΩ for the drift. It also derives netlists that must fail: nodeset nets w or tmr missing, an empty one, one with the subcircuit renamed, one cut short and one with an unclosed brace.
