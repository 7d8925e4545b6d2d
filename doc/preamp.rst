Preamplifier
============

The preamplifier is an integrating transimpedance amplifier for a 0.5 m antenna. The antenna current flows into the virtual ground at ant and is integrated on the feedback capacitor C_f, so the gain from the antenna EMF to the 500 Ω load is C_A·R_L/(C_f·(R_b + R_L)), which is 0 dB at C_f ≈ C_A/2. The output has a 500 Ω rppd resistor R_b in series, so the output impedance is R_b. Every part is a kit device (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd, rhigh, dantenna and dpantenna), and the block needs no external bias.

The schematic is blocks/preamp/preamp.sch, drawn in xschem with the kit's symbols. ``make netlist`` netlists it with the kit's xschemrc into build/preamp/preamp.spice, which signoff/preamp.toml names. The symbol is blocks/preamp/preamp.sym.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ant
     - input
     - antenna terminal, summing node of C_f, the protection diodes and the pseudo-resistor
   * - gate
     - input
     - NMOS input gate and top plate of the PMOS gate's coupling capacitor; join it to ant at the level above, where the loop-gain probe is placed
   * - out
     - output
     - rests at vdd/2 and drives a ground-referred 500 Ω load through an external series capacitor of 100 nF to 330 nF
   * - trim0 to trim3
     - input
     - gain trim code, set for each die after a measurement at 27 °C; never tie the code in common for every die
   * - vdd_in
     - supply
     - the input devices and their PMOS cascode's bias; join it to vdd where no LDO is used
   * - vdd
     - supply
     - 3.0 V to 3.6 V for the reference, the bias, the fold, the loops, the latch and the trim switches
   * - vdd_out
     - supply
     - the output devices alone; join it to vdd at the level above, so that a testbench can measure their quiescent current
   * - vss
     - supply
     - ground and substrate

Circuit
-------

**Reference.** A beta-multiplier (constant-gm) core with a start-up device, and a branch that falls with temperature: an NMOS in weak inversion, biased by the core, puts its V_gs across an rppd resistor through a follower (V_gs/R). The reference current is the lower of 1.4 times the core current and the V_gs/R current, taken by current subtraction. At 27 °C the V_gs/R branch is the lower, so I_ref = V_gs/R_c, about 7.5 µA. Every bias current of the block is a multiple of I_ref, drawn as repeated units (PMOS 10/2 µm, NMOS 10/2 µm).

**Input stage.** An NMOS input device (W = 2000 µm, L = 0.5 µm, 200 fingers) with its gate on gate and a PMOS input device (1000 µm, 0.5 µm, 100 fingers) share one current of 200·I_ref (current reuse), each with a cascode of half its width. The PMOS gate is coupled from gate through a 12-unit MIM capacitor of 30 µm by 30 µm (about 16 pF), top plate to gate. Both cascodes meet at the folding node X, which a diode-connected NMOS of 14 units loads, fed by a PMOS source of 14 units.

**PMOS gate loop.** An NMOS-input OTA compares X with a replica fold diode at one unit and sets the far end (fep) of the PMOS gate's pseudo-resistor, so that the PMOS current equals the NMOS current at X. The pseudo-resistor is a PMOS (0.5/20 µm) whose gate a diode-connected PMOS of 100 times its width per square sets from about 5 nA, so it has about 0.7 GΩ at zero drop and carries no DC current. Its body is on vdd_in, not on fep. With the body on fep, the OTA's output, which moves by about 3900 times the gate's signal at 1 MHz, reached the PMOS gate through the drain junction. That coupling cut the PMOS gate's share of the signal to 0.76 at 1 MHz and, with the servo, gave a 20 dB peak of the gain at 7.2 kHz at tt.

**Fold and output stage.** X is mirrored 1:1 onto the NMOS output gate (gn) through a cascode, and a PMOS source of 14 units with a cascode feeds the PMOS output gate (gp). A floating class-AB pair between gp and gn, biased by two translinear replica stacks of 3 units each, sets the output devices' quiescent current. The output devices are an NMOS of 37/0.5 µm (4 fingers) and a PMOS of 140/0.5 µm (14 fingers) on vdd_out, sized for 1.4 mA at 0.1 V from each rail at ss_hot. R_b is two rppd units of 10 µm by 9.4 µm in series between the stage node and out, 502 Ω at typical and 450 Ω and 561 Ω at the bcs and wcs resistor corners of ff_cold and ss_hot (a one-off ngspice run of the two units, not kept). Two Miller capacitors of about 6.6 pF, each with a 780 Ω rppd (1 µm by 3 µm) in series, join the stage node to each output gate. The resistors set the zero that gives the loop 61° to 76° of margin at its upper crossing. With 260 Ω the margin was 28° to 38°, and the gain peaked by up to 7.5 dB between 33 MHz and 72 MHz. Ant to out inverts, so C_f closes a negative loop.

**Feedback capacitor and trim.** C_f is 31 MIM units of 8.2 µm by 8.2 µm from ant (top plate) to the stage node, and the trim adds 1, 2, 4 and 8 units, each switched by a transmission gate on the side away from ant, so ant sees no switch diffusion. Code 8 (1000) is the middle code.

**Pseudo-resistor and its leakage replica.** The main pseudo-resistor (PMOS 0.5/2 µm) runs from the far end fe to ant and carries the protection diodes' leakage. The far end is V_0 plus the drop of one unit in an rppd resistor, where V_0 is the gate level of an NMOS replica of the input device at 1/200 of its width with its own cascode, carrying one unit. A second dantenna and dpantenna of the same drawn size (0.48 µm by 0.48 µm) sit at the node rep, fed from fe through a replica pseudo-resistor. A PMOS-input OTA holds rep at V_0, so the replica carries its own diodes' leakage at the designed drop. Two NMOS source followers from that OTA's output (vrb) drive the gates of the replica and the main pseudo-resistor, and the main one is reached through a gate filter (a pseudo-resistor of about 0.7 GΩ and 1 pF), which a switch bypasses while the precharge switch is closed. While the latch is closed, a PMOS (1/1 µm) holds vrb at vdd, so both pseudo-resistors are off from power-up, and rep is precharged from the same buffer as ant through a switch of its own (NMOS 0.5/20 µm). A pseudo-resistor can only source current from fe, so ant or rep above V_0 falls only by its diode's leakage, and neither may be driven up by a pseudo-resistor whose gate bias is not up yet.

**Slow loop.** A PMOS-input OTA compares gate with V_0 and drives the main follower's sink in weak inversion, so its output adds to the main pseudo-resistor's gate bias on top of the replica bias. The node ant integrates the error current, and it is the loop's only integrator: the OTA's devices are short (PMOS 16/0.5 µm, NMOS mirror 10/0.5 µm), so its gain is about 31 dB and the pole at its output about 1.3 kHz (estimated from the operating point). With 2 µm and 10 µm gates its 57 dB and 60 Hz made a second integrator, and the loop crossed at 264 Hz with 13° at tt and at 625 Hz with 5° at ff_hot. The precharge OTA has the same devices, so that its output sits near the slow loop's.

**Precharge and latch.** While the precharge switch (NMOS 0.5/20 µm) is closed, a PMOS-input OTA compares gate with V_0 and drives ant through it, so that the input-stage current settles to its reference, and the PMOS input gate is precharged from the PMOS gate loop's output through a PMOS switch. The OTA's tail is a PMOS of 2/4 µm from vbp, which lets it move ant and its 28 pF by a few hundred millivolts within tens of microseconds. The latch is a pair of cross-coupled inverters that powers up closed. A 7 pF timer (70 MIM units), charged by about 20 nA from the reference, sets it open once, and it never closes again. While the supply rises, a 2 pF MIM capacitor (20 units) from vdd drives a diode-connected NMOS (1/4 µm), and an NMOS of ten times its width holds the timer node at 0 V. The hold outweighs the timer's current while the supply rises faster than about 1 V/ms (20 nA against ten times 2 pF), so the timer counts from the end of a 10 µs or a 1 ms ramp, not from the moment the reference comes up. After the ramp the diode's current decays as about 1/t, which delays the opening by some tens of microseconds; at DC the hold carries no current. On release the replica's OTA takes vrb down from vdd to its balance within microseconds, and the main gate follows through the bypass before it opens. The latch node is the labelled net latch. At DC the timer node sits at vdd, so the operating point of the block has the switch open.

**Output servo.** A PMOS-input OTA integrates the difference between the stage node and vdd/2 (a divider of two rhigh resistors) on a MIM capacitor, and a PMOS differential pair injects the correction into gp, so out rests at vdd/2. Its tail has 16 units, and the capacitor returns to vss through an rhigh resistor of about 49 kΩ (0.5/18 µm). The resistor puts a zero in the servo's own loop through the stage node, which without it has two integrators and circles −1 near 480 kHz.

The schematic departs from the plan in the points that doc/design_review.rst lists under the fifth review.

Operating point
---------------

Every testbench of the block includes benches/preamp_setup.inc, which holds what the plan asks of the surroundings: each supply pin on its own source at the corner's vdd, the EMF in series with C_A, out into the noiseless 500 Ω load through 100 nF, and the four trim pins. Its first control block chooses the trim code as a production test would. At 27 °C, with the corner's process and passives, it runs the operating point and the gain at 1 MHz for each of the 16 codes and keeps the code with the least gain error. It then takes the operating point at the corner's own temperature with that code, and every bench prints the code it used. Because a mismatch sample is a die of its own, each sample gets its own code.

Newton's method started at the cold corners, or with mismatch, can land in a state with the loops railed. The setup therefore sweeps the temperature in steps of 1 °C from 125 °C, where the typical operating point is a good start, down to the target (from 124 °C for the hot corners), and starts every later operating point from the last point of the sweep through the parameters of its nodeset. The latch starts open. The setup accepts an operating point only where every loop is at balance (gate and V_0 within 30 mV, rep and V_0 and X and its replica within 50 mV, the stage node within 0.2 V of vdd/2) and the latch is open, and it prints an error otherwise, also for any code of the search. It sets gmin to 10⁻¹⁴ S, because the default puts more current across the diodes at ant than their leakage at -40 °C.

The supply bench (benches/supply.sp) reads that operating point. The table gives the operating point of the schematic at every corner, from ``signoff run signoff/preamp.toml`` (build/signoff/preamp/spec/supply). At this working point the supply current row (at most 4 mA) holds at every corner on the schematic. From power-up the start-up bench below reaches the point at tt and the cold corners, with the supply current 0.6 % to 1.4 % above it at the end, and the stand-in check at the hot corners ends 1 % to 3.7 % under it. The highest current is at ff_cold, not at ff_hot, because both branches of the reference fall with temperature at these sizes.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd (mA)
     - vdd_in (mA)
     - vdd (mA)
     - vdd_out (mA)
     - out (V)
     - ant (V)
     - PMOS gate (V)
     - I_ref (µA)
     - gm, NMOS (mS)
     - gm, PMOS (mS)
     - Latch
   * - tt
     - 2.40
     - 1.51
     - 0.44
     - 0.45
     - 1.647
     - 0.690
     - 2.48
     - 7.54
     - 25.6
     - 12.0
     - open
   * - ss_cold
     - 2.12
     - 1.40
     - 0.40
     - 0.32
     - 1.498
     - 0.787
     - 2.07
     - 7.01
     - 27.6
     - 12.4
     - open
   * - ss_hot
     - 1.86
     - 1.15
     - 0.33
     - 0.38
     - 1.498
     - 0.665
     - 2.24
     - 5.82
     - 16.5
     - 8.4
     - open
   * - ff_cold
     - 2.77
     - 1.77
     - 0.53
     - 0.47
     - 1.797
     - 0.670
     - 2.78
     - 8.76
     - 33.8
     - 15.0
     - open
   * - ff_hot
     - 2.08
     - 1.24
     - 0.38
     - 0.46
     - 1.797
     - 0.542
     - 2.95
     - 6.22
     - 17.8
     - 9.3
     - open
   * - sf_cold
     - 2.67
     - 1.74
     - 0.50
     - 0.43
     - 1.648
     - 0.766
     - 2.45
     - 8.68
     - 32.5
     - 14.7
     - open
   * - sf_hot
     - 2.06
     - 1.26
     - 0.37
     - 0.43
     - 1.647
     - 0.639
     - 2.62
     - 6.31
     - 17.7
     - 9.2
     - open
   * - fs_cold
     - 2.47
     - 1.61
     - 0.47
     - 0.40
     - 1.647
     - 0.698
     - 2.39
     - 8.04
     - 31.3
     - 13.7
     - open
   * - fs_hot
     - 1.87
     - 1.13
     - 0.34
     - 0.40
     - 1.647
     - 0.568
     - 2.57
     - 5.70
     - 16.5
     - 8.4
     - open

The input devices stay in saturation at every corner: V_DS is 1.66 to 2.55 times the model's saturation voltage for the NMOS and 1.53 to 1.74 times for the PMOS (sat_n and sat_p in the bench's output). The 30 fixed-seed mismatch samples at tt give 0.40 mA to 0.50 mA from vdd_out, inside the 0.25 mA to 1.5 mA of the output quiescent-current row.

Hand figures
------------

``python3 -m sizing.operating`` runs the supply bench at tt on the built netlist and compares its figures with the design equations. The reference current is V(cb)/R_c with R_c = 260 Ω per square times the drawn squares (the kit's typical rppd), the input-stage current is the width ratio of the input device to its replica (200) times I_ref, and the output quiescent current is the width ratio of each output device to its replica times the 3 units of its replica stack, once for the NMOS loop and once for the PMOS loop. A figure more than 30 % from its hand figure fails, which catches a factor of 2 or a swapped ratio. tests/sizing/test_operating.py holds the comparison to cases just inside and outside the tolerance, a doubled current, swapped replica widths, a missing instance, a garbled size and a dead reference, and runs the command on the built netlist.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Simulated
     - Hand
     - Ratio
   * - reference current (µA)
     - 7.541
     - 7.523
     - 1.002
   * - input-stage current (mA)
     - 1.499
     - 1.505
     - 0.996
   * - output quiescent current, NMOS loop (mA)
     - 0.448
     - 0.557
     - 0.804
   * - output quiescent current, PMOS loop (mA)
     - 0.448
     - 0.421
     - 1.062

The input-stage current lies within 0.4 % of 200·I_ref. It lay 7 % above before the slow loop's OTA got its short devices, whose systematic offset now moves ant by a few millivolts. The NMOS loop's hand figure lies 20 % above the simulation because its replica is a single 1.5 µm finger against the output device's 9.25 µm fingers, and the two loops share the floating pair's current.

Gain, band and output impedance
-------------------------------

The ac bench (benches/ac.sp) drives the EMF and measures the gain to the load from 1 Hz to 10 GHz at 50 points per decade with the chosen code. It prints gain_1meg_db, and the -3 dB edges relative to it, each searched outwards from 1 MHz (f_low_khz and f_high_mhz), because a search from below would stop at a low-frequency peak. It prints the largest rise above the 1 MHz gain on each side of 1 MHz inside the band (peak_db and peak_khz, peak_high_db and peak_high_mhz), and gain_mid_db, the gain at the middle code at the corner's temperature, so that the untrimmed spread stays visible. The zout bench (benches/zout.sp) shorts the EMF, keeps the series capacitor and the load, drives an AC current into out and takes Z_out as V(out) over the current through a 0 V source in series with the out pin, so the load in parallel drops out of the figure (zout_10k_ohm, zout_1meg_ohm and zout_30meg_ohm).

The table gives both benches at every corner, from ``signoff run signoff/preamp.toml`` (build/signoff/preamp/spec/ac and zout). At the working point that the setup takes, the gain, both band edges and Z_out at 1 MHz meet their rows at every corner on the schematic. No bench measures them after a power-up; the start-up bench shows the block reaching that point (Start-up below). The search picks code 1 at the ss corners and code 13 at the ff corners, where the middle code would leave -1.63 dB and +1.01 dB. Z_out follows R_b, 450 Ω at bcs and 560 Ω at wcs, and at 30 MHz it rises above the stretch row's 600 Ω at ss_hot and fs_hot, where the loop gain has fallen. With the 100 nF series capacitor that every bench uses, the gain has no peak of more than 0.1 dB below 1 MHz, and above 1 MHz it peaks by up to 2.3 dB near 175 MHz at the cold corners, above the band. With 330 nF, which the pin table allows, the gain peaks at a few kilohertz at the hot corners, in runs made outside the project's benches; the lower band edge stays under 10 kHz there, so no row is missed. No bench of the project runs at 330 nF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain at 1 MHz (dB)
     - Gain at code 8 (dB)
     - f_low (kHz)
     - f_high (MHz)
     - Peak below 1 MHz (dB)
     - Peak above 1 MHz (dB)
     - Z_out 10 kHz (Ω)
     - Z_out 1 MHz (Ω)
     - Z_out 30 MHz (Ω)
   * - tt
     - 6
     - +0.11
     - -0.34
     - 4.31
     - 202
     - none
     - 0.1 at 8 MHz
     - 502
     - 502
     - 538
   * - ss_cold
     - 1
     - +0.14
     - -1.56
     - 4.53
     - 224
     - none
     - 0.1 at 7 MHz
     - 547
     - 547
     - 591
   * - ss_hot
     - 1
     - +0.08
     - -1.63
     - 1.94
     - 49
     - 0.1 at 5.01 kHz
     - 0.2 at 6 MHz
     - 561
     - 560
     - 682
   * - ff_cold
     - 13
     - -0.03
     - +1.01
     - 5.53
     - 295
     - none
     - 2.3 at 174 MHz
     - 450
     - 450
     - 464
   * - ff_hot
     - 13
     - -0.10
     - +0.94
     - 1.45
     - 83
     - none
     - 0.4 at 25 MHz
     - 463
     - 463
     - 523
   * - sf_cold
     - 6
     - +0.12
     - -0.33
     - 5.27
     - 289
     - none
     - 1.8 at 182 MHz
     - 498
     - 498
     - 521
   * - sf_hot
     - 6
     - +0.06
     - -0.40
     - 2.00
     - 71
     - none
     - 0.2 at 9 MHz
     - 511
     - 511
     - 595
   * - fs_cold
     - 6
     - +0.13
     - -0.33
     - 5.00
     - 272
     - none
     - 1.3 at 174 MHz
     - 498
     - 498
     - 524
   * - fs_hot
     - 6
     - +0.06
     - -0.39
     - 1.99
     - 61
     - none
     - 0.2 at 8 MHz
     - 511
     - 511
     - 613

Loop
----

The loop bench (benches/loop.sp) places a Tian probe between gate and ant, which both the C_f loop and the slow current loop pass: a series voltage source from gate to ant and a current source into gate, each driven in its own run from 10 mHz to 10 GHz. The return ratio is T = (T_v·T_i − 1)/(T_v + T_i + 2) with T_v = −V(ant)/V(gate) and T_i the ratio of the currents into the ant side and the gate side. The bench prints every 0 dB crossing with its margin, 180° less the magnitude of the phase of T, the least margin (phase_margin_deg) and the loop gain at 1 MHz. It checks the sign at the highest crossing, where a negative loop lags, and fails where T leads there, so that a positive loop cannot pass with a good margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 MHz (dB)
     - 0 dB crossings (margin)
     - Least margin (°)
   * - tt
     - 38.5
     - 218 Hz (97°), 3.0 kHz (106°), 64.8 MHz (75°)
     - 74.5
   * - ss_cold
     - 36.3
     - 25 Hz (105°), 3.2 kHz (106°), 69.1 MHz (79°)
     - 78.6
   * - ss_hot
     - 33.0
     - 419 Hz (77°), 2.8 kHz (56°), 30.2 MHz (76°)
     - 56.1
   * - ff_cold
     - 42.2
     - 20 Hz (109°), 3.9 kHz (108°), 103.9 MHz (62°)
     - 62.0
   * - ff_hot
     - 36.3
     - 439 Hz (82°), 2.0 kHz (52°), 39.3 MHz (62°)
     - 52.0
   * - sf_cold
     - 39.2
     - 23 Hz (107°), 3.8 kHz (107°), 100.8 MHz (68°)
     - 67.9
   * - sf_hot
     - 35.2
     - 448 Hz (80°), 2.9 kHz (58°), 35.9 MHz (70°)
     - 57.5
   * - fs_cold
     - 39.1
     - 21 Hz (107°), 3.6 kHz (107°), 92.2 MHz (70°)
     - 69.7
   * - fs_hot
     - 34.3
     - 428 Hz (79°), 2.8 kHz (58°), 32.8 MHz (69°)
     - 57.7

Every corner has three crossings: the slow current loop at 20 Hz to 450 Hz, the servo at 2.0 kHz to 3.9 kHz and the C_f loop at 30 MHz to 104 MHz, each with at least 52° (ff_hot, at the servo's crossing), and the return ratio passes nowhere left of -1. The stretch row for the phase margin (60°) is met at five corners and missed at ss_hot, ff_hot, sf_hot and fs_hot, by the servo's crossing. The loop gain at 1 MHz is 33.0 dB at ss_hot and 38.5 dB at tt, under the plan's 40 dB (case 40).

This bench first showed crossings with 4° to 13° of margin near 0.3 kHz to 0.6 kHz and near 3 kHz to 11 kHz at every corner, and the ac bench a 20 dB peak of the gain at 4 kHz to 11 kHz. Three causes lay behind them, each found with runs on copies of the netlist that are not kept. The PMOS gate pseudo-resistor's junction coupled the PMOS gate loop's OTA output into the PMOS gate (see the circuit above). The slow loop's OTA was a second integrator (case 32). And with those two mended, the return ratio still passed left of -1 at 0.3 kHz to 0.8 kHz at tt and at the hot corners with no 0 dB crossing near it, because the servo was too slow for the slow loop, so the faster servo needs the zero on its capacitor. That last case is why the bench also counts the passes left of -1. Its test runs the schematic with the servo's capacitor returned straight to vss, which passes left of -1 near 480 kHz at tt, and must fail (tests/sizing/test_smallsignal_benches.py).

One-off runs of the supply, ac, zout and loop benches at the two crossings, outside CI and not kept, met the supply, gain, band and output impedance rows. At ss with bcs passives, -40 °C and 3.0 V the search chose code 13, and the block drew 2.14 mA with a gain of -0.02 dB, edges at 5.11 kHz and 168 MHz, 450 Ω and a least margin of 61.7°. At ff with wcs passives, 125 °C and 3.0 V it chose code 1 and drew 1.58 mA with +0.09 dB, edges at 1.80 kHz and 40.3 MHz, 561 Ω and a least margin of 55.5°, and Z_out read 711 Ω at 30 MHz. Neither passes left of -1.

Hand figures of the small-signal benches
----------------------------------------

``python3 -m sizing.smallsignal`` runs the supply, ac, zout and loop benches at tt on the built netlist and compares three figures with their design equations. The gain is C_A·R_L/(C_f·(R_b + R_L)), with C_f counted from the MIM units of the chosen code (1.5 fF/µm² and 40 aF/µm at typical) and R_b from the kit's rppd sheet resistance, width offset and head resistance. Z_out is R_b. The crossover is that of the loop taken as an integrator, β·gm/(2π·C_c) with C_c the two Miller capacitors, gm = gm_n + gm_p·C_c'/(C_c' + C_gg,p) through the coupling capacitor C_c', β = C_f/(C_A + C_f + C_in), and a factor A/(1 + A) for the output stage's own gain A = (gm_on + gm_op)·(R_b + R_L). Its bench counterpart is |T| at 1 MHz times 1 MHz. The gain may differ by 0.5 dB, Z_out by 10 % and the crossover by 30 %, which catches a factor of 2 and a C_f/C_A swapped for C_A/C_f. tests/sizing/test_smallsignal.py holds the kit constants to the model files and the comparisons to cases just inside and outside each tolerance, in both senses, and to missing and garbled inputs.

.. list-table::
   :header-rows: 1

   * - Figure at tt (code 6)
     - Bench
     - Hand
     - Difference
   * - gain at 1 MHz (dB)
     - +0.112
     - +0.154
     - -0.042 dB
   * - Z_out at 1 MHz (Ω)
     - 502.1
     - 502.5
     - ratio 0.999
   * - crossover from |T| at 1 MHz (MHz)
     - 83.8
     - 95.3
     - ratio 0.879

The crossover lies 12 % under the hand figure. Before the PMOS gate pseudo-resistor's body moved to vdd_in, the same comparison gave 67.4 MHz against 101.5 MHz, a ratio of 0.664, which is how the coupling through its junction was found.

Start-up
--------

The start-up bench (benches/startup.sp) first takes the working point from the setup as the final values, with the reference current checked. It then sets every supply pin and trim pin to ramp from 0 V in 10 µs, moves every start level of the nodeset to 0 V and runs a transient of 1.5 ms after the ramp from the operating point with every source at 0 V. The transient runs with Gear integration, the default gmin of 10⁻¹² S (at 10⁻¹⁴ S the kit's antenna diode stalls the step control within microseconds) and an absolute current tolerance of 10⁻¹⁴ A, so that Newton's method judges the diodes' femtoampere currents. Each attempt is cut after 4000 time points; a complete record takes about 1700 (10 µs ramp) to 3200 (1 ms ramp). The first attempt runs with a relative tolerance of 10⁻⁴, the second with 10⁻³ and a node voltage tolerance of 0.1 µV, the third with both at their defaults, and the bench prints the attempt that completed. A record that no attempt completes is an error. The settling time is taken from the end of the ramp to the last point at which the supply current lies more than 5 % from its final value, out lies within 0.5 V of a rail or the latch is still closed. The bench also prints the time at which the latch opened (from the end of the ramp), the supply current, V(ant), out and their errors at the end of the record, and the drift of ant over the last 100 µs.

The table gives the figures of ``signoff run signoff/preamp.toml`` (build/signoff/preamp/spec/startup, 10 µs ramp) and of ``signoff sim signoff/preamp.toml startup --schematic --corner CORNER --at supply_ramp=1m`` (1 ms ramp), where the code is the one the 27 °C search chose. At every corner the latch opens last, so the settling time is the latch's opening time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, 10 µs ramp (µs)
     - Settling, 1 ms ramp (µs)
     - Supply current at the end, 10 µs ramp (mA)
     - Working point (mA)
     - ant error at the end (mV)
   * - tt
     - 419
     - 405
     - 2.411
     - 2.397
     - +0.43
   * - ss_cold
     - 476
     - 463
     - 2.135
     - 2.118
     - +0.45
   * - ff_cold
     - 290
     - 279
     - 2.805
     - 2.766
     - +1.02
   * - sf_cold
     - 353
     - 341
     - 2.698
     - 2.674
     - +0.61
   * - fs_cold
     - 351
     - 339
     - 2.507
     - 2.475
     - +0.87

At ss_cold and sf_cold the first attempt crawls near 4 µs of the ramp and is cut, and the second completes.

At ss_hot, ff_hot, sf_hot and fs_hot no attempt completes. In ngspice 45 the kit's dantenna adds its soft-breakdown current only below a reverse bias of 3 n V_T, so at 125 °C its current steps from 0.3 pA at 0.103 V to 0.38 nA at 0.105 V (tests/sizing/test_diode_standin.py). Behind the diode's series resistance of about 0.95 MΩ the step leaves no solution for ant in a window of about 0.4 mV, and through the transit time the diode's charge steps as well, so the timestep collapses as ant rises through 0.104 V, 2.2 µs to 2.9 µs into the ramp. Each attempt is cut there. In runs to 3 µs at ff_hot with code 0, made outside the project, the transient passes the point when the dantenna at ant is removed, or when its series resistance, its transit time or its breakdown parameters are removed from a copy of the model, and stalls with the unchanged copy. At 27 °C and -40 °C the step is about 37 pA and 2 pA by the model's parameters (hand), and the transient crosses it.

For those corners a stand-in check runs the same bench (``python3 -m sizing.diode_standin --corner CORNER``) on a copy of the netlist in which the two dantenna at ant and rep are a smooth reverse current, I = I_s·exp(V/V_s)·tanh(V/20 mV) with 0.3 fF, whose I_s and V_s are fitted to the kit's diode at the corner's temperature at 0.2 V and 0.7 V. At 125 °C the fit lies within 2 % of the kit's diode at 0.45 V, and at tt the stand-in gives the kit's latch opening (419.2 µs both) and end current (2.4112 mA against 2.4107 mA). Its figures:

.. list-table::
   :header-rows: 1

   * - Case
     - Settling, 10 µs ramp (µs)
     - Settling, 1 ms ramp (µs)
     - Supply current at the end, 10 µs ramp (mA)
     - Working point (mA)
   * - ss_hot
     - 661
     - 640
     - 1.795
     - 1.865
   * - ff_hot
     - 473
     - 456
     - 2.063
     - 2.082
   * - sf_hot
     - 558
     - 540
     - 2.004
     - 2.065
   * - fs_hot
     - 570
     - 550
     - 1.814
     - 1.866
   * - ff, 125 °C, 3.0 V (``--vdd 3.0``)
     - 470
     - 450
     - 1.922
     - 1.965
   * - ff, 125 °C, 3.0 V, wcs passives (``--vdd 3.0 --passives wcs``)
     - 710
     - 688
     - 1.555
     - 1.581
   * - ss, 125 °C, 3.6 V (``--vdd 3.6``)
     - 653
     - 634
     - 1.935
     - 2.005
   * - ss, -40 °C, bcs passives (``--corner ss_cold --passives bcs``)
     - 389
     - not run
     - 2.155
     - 2.136

At 125 °C the supply current ends 1 % to 3.7 % under its working point, with ant within 1.4 mV of its working level. The latch powers up closed at every corner and at the crossings. The CI runs the stand-in at ss_hot and ff_hot (tests/sizing/test_diode_standin.py).

Open points
-----------

The fifth review of doc/design_review.rst found faults in the start-up timing, the Miller capacitors' slew at 1 MHz, the reference's current at ss_hot and the replica's matching, which the schematic does not fix yet. The short devices of the slow loop's OTA give it a systematic offset of a few millivolts, so the input-stage current at tt fell from 1.61 mA to 1.50 mA. With the precharge OTA's devices as short, the start-up bench ends with ant within 1.1 mV of its working level at every corner where it runs. The slow loop crosses only 5 to 7 times under the servo at the hot corners, not ten times as the plan asks, although its margin there is at least 77°. Z_out at 30 MHz misses the stretch row at ss_hot and fs_hot. At the hot corners the start-up bench stops at the kit's antenna diode, and only the stand-in check gives their start-up. The start-up has not run with the replica 20 % off, at 330 nF or on mismatch samples. The noise and compression benches are not written yet. In a .noise run made outside the project's benches, with the load noiseless and the code from the 27 °C trim, the schematic fails both noise rows at every corner, by far more than the sizing study's figures: at 1 MHz the noise of the reference and of the bias lines dominates (most of the total at tt), reaching the fold sources and cascodes through the unfiltered vbp, vcn and vbn lines, while the input pair's channel noise and R_b's 4kTR agree with the hand formula. From its working point the schematic also fails the compression row at tt and at ss_hot, lower than the study's -1.01 dBm and -2.07 dBm, in a run made outside the project's benches, which fits the Miller slew of fault 36 of the fifth review. The layout does not exist, and signoff/pending lists every row that is not met on the extracted block.
