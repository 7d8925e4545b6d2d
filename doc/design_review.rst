Design review
=============

The preamplifier is an integrating transimpedance amplifier in SG13G2 3.3 V
devices. A cascoded common-source input stage and a class-AB push-pull output
stage integrate the antenna current on C_f, and a series resistor, feedback of
the output current or both set a 500 Ω output impedance. Its plan (Architecture of the antenna
preamplifier and its layout primitives) went through two design reviews before
any design work, a third after the second part of the sizing study and a
fourth on the step from the sizing study to the schematic. Each
row below is a case that fails as the plan stood, with its severity, the rule
that the plan or the part follows from now on, and the test or run that shows
the rule holding. The sizing study covers some rows with its own runs. The
preamplifier schematic and its supply, ac, zout and loop testbenches exist. The
other testbenches, the layout and the datasheet do not exist yet, so every test
named for them is still to be built, and a row stays open until its test runs.
Before you build one of these parts, read its rows. When a later change alters
the architecture, its findings are added here in the same form.

A finding is serious when a binding row, or one of the requirements, would
fail or go unchecked as planned. It is moderate when the design can meet its
rows but a measurement, the hand-over or a later part would go wrong.

First review
------------

The first review worked its cases by hand calculation and short ngspice runs of
behavioural models and kit devices. The plan was changed where a fix is given,
and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Both stages were plain common-source stages, and two inverting stages
       make ant to out non-inverting. C_f then closes a positive loop, and a
       behavioural model of the loop latches at a rail within 1 µs.
     - serious
     - The controller inverts overall. One stage is made non-inverting, either
       by a current-reuse input pair with a folded mirror or by the poster's
       anti-series input stage, and the sizing code records the choice.
     - Not built yet. The sign of the return ratio in the loop bench, the
       start-up bench at every corner, and out_v from the supply bench.
   * - 2
     - With the pseudo-resistor across C_f, out rests at the input gate
       voltage, which is 0.62 V to 0.83 V for an hv NMOS at 2 mA. At 3.0 V the
       output can then fall only 0.1 V to 0.3 V, and the compression point
       drops to about -7 dBm at ss_cold and -16 dBm at ff_hot.
     - serious
     - The pseudo-resistor returns ant to a copy of the gate bias, C_f holds
       the difference, and a slow servo holds out at vdd/2.
     - Not built yet. out_v from the supply bench at every corner, and the
       compression bench at ss_cold and ff_hot.
   * - 3
     - The 500 Ω made by current feedback is a noise source of at least
       √(kT·Z), which is 1.66 nV/√Hz at the EMF at 125 °C, and a 1:N replica
       raises it by √N. With N = 4 this term alone is 3.3 nV/√Hz against
       2.5 nV/√Hz at 1 MHz. The sense node swings 1 V·C_f/C_i, so C_i must be
       at least C_f, and the noise gain rises from 3.1 to 4.1.
     - serious
     - The termination and C_i have their own rows in the noise budget, N is
       chosen from that budget, and the 500 Ω load in every bench is noiseless,
       with the reason stated in the bench.
     - Not built yet. The noise bench at ss_hot and ff_hot, printing every
       contributor, and the sizing code's termination term compared with a
       deck that has an ideal controller.
   * - 4
     - Wide hv input devices have a white noise near 2·4kT/gm, partly from the
       gate resistance in the model. At 2 mA and 125 °C the input devices
       alone give 2.77 nV/√Hz at the EMF at 1 MHz against 2.5 nV/√Hz.
     - serious
     - Every budget term is taken from a .noise run of kit devices at 125 °C.
       A noise row that cannot close within the supply current row stays in
       the pending list with its best figure and goes through three recorded
       attempts. The limit is kept.
     - Not built yet. The sizing code's device table at 125 °C compared with
       the noise bench at ss_hot.
   * - 5
     - The Step 1a bound was a factor of 1000 too low. With the correct
       arithmetic (25e-18 · 0.25 · 2e5 · 7.7e-12 = 9.6e-24) the condition is
       KF < 3.6e-24 J. The kit's hv devices fit to 1.5e-24 to 2.7e-24 J, which
       leaves a margin of only 1.3 to 1.8.
     - serious
     - The plan, section Step 1a, carries the corrected bound and margin.
     - Not built yet. A sizing test that computes the bound from the formula
       and checks the fitted KF on a second device size.
   * - 6
     - A pseudo-resistor at the earlier 10 MΩ floor has a noise current of
       47 fA/√Hz at 125 °C, which is 9.7 nV/√Hz at the EMF at 100 kHz, almost
       twice the whole limit.
     - serious
     - The pseudo-resistor stays above 1 GΩ at 125 °C, and the servo sets the
       lower band edge. Case 1 of the second review replaces the resistance
       rule by a rule on noise current.
     - Not built yet. The noise bench at ss_hot and ff_hot, and a sizing case
       at 10 MΩ that must fail.
   * - 7
     - A minimum dantenna leaks 0.55 nA at 125 °C and a few pA at -40 °C. Its
       shot noise is 2.8 nV/√Hz at the EMF at 100 kHz, against the 1.2 nV/√Hz
       that the plan had allowed for all leakage.
     - serious
     - Leakage is taken from the kit model at the drawn diode size, and its
       shot noise is a row of the budget.
     - Not built yet. The noise bench at the 125 °C corners, and the diode
       term of the noise hand formula.
   * - 8
     - A constant-gm reference current rises by 44 % to 48 % at ff, 125 °C,
       3.6 V and bcs, with hv devices and rppd. The earlier total of 3.05 mA
       becomes 4.4 mA there, and the plan had named the fast cold corner as
       the worst.
     - serious
     - The supply budget is held at ff_hot with a typical total near 2.7 mA.
       The reference takes the lower of a constant-gm current and a current
       that falls with temperature.
     - Not built yet. The supply bench at ff_hot, and the reference alone over
       the nine corners.
   * - 9
     - At capacitive matching the noise is flat with respect to W. Halving the
       input devices' W moves the 100 kHz figure only from 4.03 to about
       4.1 nV/√Hz at the EMF and lowers the 1 MHz figure, so the planted fault
       input_pair_w_halved would not fail the noise rows.
     - serious
     - The fault entry stays. The sizing code predicts the faulted figures, and
       a miss is listed where they still pass. A second entry fails the noise
       hand-formula check, which compares C_in from .op with the sized value.
       The design stays at matching.
     - Not built yet. The fault runs at tt and ss_hot, printing en_100k and
       en_1meg.
   * - 10
     - With Z_out = (C_i/C_f)·R_s/N, a trim of C_f alone also moves Z_out, so
       a 2 % step moves the load gain by only 1 %. Even at the end codes the
       paired corners stay at -0.55 dB and +0.66 dB.
     - moderate
     - One code trims C_f and C_i together over ±20 %, so Z_out does not follow
       the trim.
     - The ac bench prints the code that the search at 27 °C chooses, with
       the gain at the middle code beside it: code 1 at ss_hot (-1.63 dB at
       the middle code) and code 13 at ff_cold (+1.01 dB), from ``signoff run signoff/preamp.toml`` on the schematic. This
       design has no C_i, so its trim moves C_f alone.
   * - 11
     - A probe between fb and out opens only the C_f loop and leaves the
       replica loop closed. In a behavioural model it read 80° where the
       phase margin was 52°.
     - moderate
     - The probe sits between gate and ant, which both loops pass.
     - The loop bench's probe sits between gate and ant. On an
       under-compensated stand-in it reads 40.7° against the same by hand, and
       a stand-in with its feedback sign inverted fails
       (tests/sizing/test_smallsignal_benches.py).
   * - 12
     - With a single vdd pin no bench source carries the output-stage current
       alone, and device-current probes do not survive extraction, so
       iq_out_ma cannot be measured in the mismatch run.
     - moderate
     - The output stage has its own supply pin, vdd_out.
     - Not built yet. The supply bench on the extracted netlist with 30
       samples, and a patch that doubles the output NMOS width, which must move
       iq_out_ma.

Second review
-------------

The six cases of the second review were found by reading the plan. Because no
amplifier exists yet, their figures come from hand calculations on the plan's
numbers and from short ngspice runs of single kit devices (dantenna, dpantenna
and sg13_hv_pmos with the cornerDIO and cornerMOShv libraries at tt). Those decks are not kept in the
project, and the sizing code must reproduce the figures once it is written.
All six cases hold for the plan. Case 1 holds with corrected figures, because
the dpantenna leakage does not cancel the dantenna leakage. The rules below are
not yet in the plan or in any part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Rule the part must follow
     - Test or run that will cover it
   * - 1
     - At 125 °C and 0.7 V reverse bias the minimum dantenna leaks 0.54 nA out
       of ant, while the dpantenna leaks 14 fA into it, so the pseudo-resistor
       carries the whole current. A linear 1 GΩ would drop 0.54 V, and a
       diode-connected sg13_hv_pmos (0.3 µm by 5 µm) drops 0.37 V, or 0.47 V
       at -40 °C, where it carries 4.7 pA. The plan's white-noise estimate
       implies a transconductance near 57 mS for the input devices, so 10 mV
       at the gate already moves the input stage by 0.57 mA, far beyond the
       servo's injection. An element that carries 0.54 nA has only
       about 108 MΩ and the full shot noise √(2qI) = 13 fA/√Hz, the same as
       the diode. Diode and return element together give 3.8 nV/√Hz at the EMF
       at 100 kHz instead of the budgeted 2.8 and 1.0, which raises the
       100 kHz estimate from 5.5 to 6.0 nV/√Hz against 5.0.
     - serious
     - The far end of the pseudo-resistor is driven by a slow loop that holds
       the input-stage current at its design value by returning the servo's
       injection to zero. Its range covers the worst drop across the element,
       and its output is filtered so that its noise stays well below the
       element's own 1.4 µV/√Hz. The servo itself is not moved to that node,
       because the lower band edge would then follow the element's resistance,
       which changes by a factor of about 60 between -40 °C and 125 °C. The
       1 GΩ rule becomes a noise rule. The diode and the return element each
       count at least 2q times the worst net leakage, taken from the kit models
       at the drawn sizes and bias.
     - Not built yet. The sizing code's leakage row at 125 °C compared with a
       .noise run of the return element alone at 0.54 nA, the noise bench at
       ss_hot and ff_hot printing the diode and return-element terms, and the
       supply bench at 125 °C printing the loop's correction against its
       range.
   * - 2
     - The startup row compares the supply current with its value at the end
       of the 1.5 ms run. An amplifier whose self-biased reference stays at
       zero current therefore passes whenever out lies between 0.5 V and
       VDD - 0.5 V, as it does when a bench returns the load to vdd/2. Ant is
       also slow. About 29 pF (C_A, C_f, C_i, C_in and C_p) charge through the
       pseudo-resistor, and an element that carries only the leakage current
       has about 108 MΩ at 125 °C and 6.5 GΩ at -40 °C, which gives time
       constants of 3 ms and 0.19 s. A
       diode-connected sg13_hv_pmos charging 29 pF is still 0.10 V (125 °C) and
       0.18 V (-40 °C) short of its final level 1 ms after the ramp, and 0.1 V
       at the gate is about 6 mA of input-stage current, so out would still
       sit at a rail.
     - serious
     - The start-up bench takes the final supply current and out from the
       supply bench's operating point at the same corner and with the same
       load network. It fails when that operating point shows a reference
       current outside the range that the sizing code gives for the corner,
       and when the transient, started with every node at 0 V, has not entered
       the window 1 ms after the ramp. The start-up circuit brings ant to its
       bias before it releases, by holding the pseudo-resistor's control gate
       fully on, so that no extra diffusion is added at ant.
     - Not built yet. The start-up bench at every corner, and two deliberate
       test-bug patches, one removing the reference's start-up device and one
       removing the pre-charge of ant, each of which must fail the startup
       row. If the simulator starts the reference without its start-up
       device, that case is listed as a miss.
   * - 3
     - No bench measures the output impedance. If C_i is dropped and C_f is
       raised to C_A, the gain to the load stays at 0 dB and the noise gain is
       unchanged, because C_f + C_i stays at C_A. The termination term of at
       least 1.7 nV/√Hz disappears, the 1 MHz estimate falls from 3.4 to
       3.0 nV/√Hz at the EMF, and the replica's 0.2 mA is saved. Every binding
       row improves, so a sizing search for the lowest noise drifts toward a
       zero output impedance and nothing fails.
     - serious
     - The sizing code holds (C_i/C_f)·R_s/N at 500 Ω as a constraint and never
       trades it for noise. A zout bench drives an AC current into out with the
       EMF at zero and the load in place, removes the load from the result,
       and prints zout_10k, zout_1meg and zout_30meg at every corner. The
       locked specification has no row for it, so the project's own check
       holds each figure within 500 Ω ± 20 % (a return loss of 19 dB or
       better), of which the rppd spread takes ±10 %.
     - Not built yet. The zout bench and its check at every corner, a sizing
       case without current feedback that must be rejected, and a deliberate
       test-bug patch that opens C_i and must fail the check.
   * - 4
     - The DC return of the 500 Ω load is not defined. Returned to vss, the
       load draws 3.0 mA to 3.6 mA from out at vdd/2, so the tt total becomes
       6.0 mA against the specification's 4 mA, and the output PMOS must carry
       3.3 mA DC on top of the 2 mA signal peak. Returned to an ideal vdd/2
       source it draws nothing, but no receiver offers that, and it hides a
       dead output (case 2). A series capacitor forms a high-pass with
       Z_out + R_L = 1 kΩ, and 16 nF already puts its corner at 10 kHz.
     - serious
     - Out drives a 500 Ω load to ground through an external series capacitor
       of at least 100 nF, and the pin table and the datasheet say so. At
       100 nF the corner is 1.6 kHz and costs 0.11 dB at 10 kHz, which leaves
       the lower band edge to the servo. Every bench contains this network with
       an ideal capacitor and a noiseless load. In the start-up bench the
       capacitor starts discharged, and its charging current (100 µs time
       constant) falls below 5 % of the supply current after about 0.25 ms.
     - Not built yet. The supply bench at every corner (idd_ma carries no DC
       load current), the ac bench (f_low_khz with the capacitor in place),
       and the start-up bench with the capacitor discharged.
   * - 5
     - The ac bench picks a new code for each corner, as a production test
       would for each die, but the pin table calls trim0 to trim3 a static
       code tied to vss or vdd. If the ties were drawn in metal at the next
       level, every die would carry the same code. At the mid code the gain is
       -1.25 dB at the slow corners (wcs) and +1.4 dB at the fast corners
       (bcs), outside 0 dB ± 1 dB.
     - moderate
     - The trim pins are inputs set for each die. The datasheet gives the
       procedure, which measures the gain at 1 MHz and 27 °C at the mid code,
       reads the code from a table and straps it at the next level for that
       die. It states that a tie common to every die and a floating trim pin
       are not allowed.
     - Not built yet. The ac bench at every corner prints the gain at the mid
       code beside trim_code and the trimmed gain, so the need for a per-die
       code stays on record. The datasheet is not written yet.
   * - 6
     - The LDO is meant to feed only the input stage, but the input stage
       shares vdd with the reference, the servo and the output replicas. With
       the LDO on vdd at 2.7 V (3.0 V less the 300 mV dropout) and vdd_out at
       3.0 V, each replica's source sits 0.3 V below that of the output device
       that shares its gate. For a 1:4 sg13_hv_pmos pair at 27 °C the replica
       then carries 10 µA instead of 125 µA at 0.5 mA quiescent, and 0.18 mA
       instead of 0.5 mA at the 2 mA peak, so Z_out and the class-AB loop
       fail.
     - moderate
     - A third supply pin, vdd_in, feeds only the input devices, their
       cascodes and their loads. The reference, bias, servo and replicas stay
       on vdd, which is joined to vdd_out at the level above, so every replica
       shares its source rail with the device it copies. Bias and signal cross
       from vdd to vdd_in only as currents and are mirrored again on the
       vdd_in side. Without an LDO, vdd_in is joined to vdd, and idd_ma is the
       sum of all three pins.
     - Not built yet. Every bench with vdd_in joined to vdd, and the supply, ac
       and noise benches at ss_cold and ss_hot with vdd_in 0.3 V below vdd
       until the LDO exists, then with the LDO itself.

Review of the changed plan
--------------------------

The plan then took the six cases of the second review. One reviewer who had only the requirements and the changed plan worked its cases with hand calculations, short ngspice runs of the kit's hv MOS and diode models, and behavioural decks of the slow loops, the termination noise and the output impedance bench. The plan was changed as given below, and no limit was eased. The sizing study's second part builds the runs that cover the first four rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 13
     - ant charges only through the pseudo-resistor, whose resistance at the
       diode leakage is about 9.7 GΩ at -40 °C, 1.4 GΩ at 27 °C and 0.2 GΩ at
       125 °C. With about 29 pF on ant the slow time constant is 12 ms at
       125 °C and 0.56 s at -40 °C. A transient at tt left the input current
       at 0.06 µA, or overshot to 3.1 mA to 4.9 mA, at 1 ms, so the start-up
       row fails at every corner. A resistance low enough to charge ant in
       time carries about 8 nA, whose shot noise alone is 10 nV/√Hz at the
       EMF at 100 kHz.
     - serious
     - A start-up phase drives the pseudo-resistor's gates hard on until the
       reference is up and the input current is within a few percent, then
       releases them with a step of a few millivolts at ant. The start-up
       bench compares V(ant) and the input current with the operating point
       and runs long enough after the release to show the remaining drift.
     - The behavioural loop deck of the sizing study (sizing/loop.py) at
       ss_cold and ff_hot, with its settle time and drift in
       sizing/tables/loop.csv. The start-up bench of the block is not built
       yet.
   * - 14
     - With current feedback the output devices' drain noise reaches the load
       through Z_out ∥ R_L beside the sensed path, and each replica's noise is
       taken by the loop as N times its current. Output devices sized for
       2 mA at 0.5 V (60/0.45 µm and 240/0.45 µm at 0.5 mA) give 5.1 nV/√Hz
       at the EMF at 1 MHz and 125 °C from the output pair alone, and
       7.4 nV/√Hz in all with N = 1, against 2.5. With a brute-force resistor
       the same devices sit inside the C_f loop.
     - serious
     - The budget carries (Z ∥ R_L)·√((1+N)·(S_n+S_p)). Step 1b no longer
       rejects the brute-force resistor. The sizing study computes every
       binding row for both terminations and chooses the one whose misses,
       summed in dB, are smaller.
     - The termination terms of the sizing study (sizing/termination.py),
       compared with a behavioural .noise deck at one point, and the two
       tables of the choice in doc/sizing.rst. The noise bench of the block
       is not built yet.
   * - 15
     - A current driven into out with the load in place reads Z_out ∥ R_L.
       A behavioural amplifier of exactly 500 Ω reads 250 Ω at 1 MHz and
       fails the 400 Ω to 600 Ω row, while a 2 kΩ design reads 400 Ω and
       passes.
     - moderate
     - The zout bench keeps the 100 nF and the load and de-embeds the load
       with a zero-volt source in series with the out pin.
     - The output impedance measurement of the behavioural loop deck, which
       must read 500 Ω and 2 kΩ on ideal sources of those values
       (tests/sizing/test_loop.py), and the zout bench of the block on the
       same two stand-ins within 1 % (tests/sizing/test_smallsignal_benches.py).
   * - 16
     - The servo, the slow current loop and the C_f loop form a third-order
       system. With the current loop at twice the lower band edge (3 kHz
       edge, 29 pF, 0.2 GΩ) it oscillates at 404 Hz and grows with a 12 ms
       time constant, which no linear bench and no 1.5 ms transient shows.
     - moderate
     - The current loop stays at least ten times slower than the lower band
       edge. The loop bench reports the margin at every 0 dB crossing of the
       return ratio, and the ac bench searches the lower band edge from the
       passband downwards.
     - The return ratio of the behavioural loop deck with the margin at every
       crossing, and the band-edge search on a response with a low-frequency
       resonance (tests/sizing/test_loop.py). The loop bench of the block
       prints every crossing from 10 mHz, and the ac bench finds the edge
       nearest the passband on a stand-in with a resonance below it
       (tests/sizing/test_smallsignal_benches.py). On the schematic every
       corner has its slow-loop crossing at 20 Hz to 450 Hz, its servo
       crossing at 2.0 kHz to 3.9 kHz, at least 52° at each, and no pass
       left of -1, which the bench also counts (``signoff run signoff/preamp.toml`` on the schematic).
   * - 17
     - With the replicas on vdd_out, that source reads I_q·(1 + 1/N). With
       N = 2.5 the 0.25 mA to 1.5 mA row then holds the output stage to
       0.18 mA to 1.07 mA, so a good sample can fail and a bad one pass.
     - moderate
     - With current feedback the replicas get their own pin, vdd_rep, joined
       to vdd_out at the level above.
     - Not built yet. The supply bench with 30 samples, and a patch that
       doubles one replica, which must not move iq_out_ma.

Third review
------------

The sizing study chose the brute-force resistor (12.99 dB of summed misses against 21.23 dB for current feedback) and its behavioural loop deck (sizing/loop.py) found case 18 below. The plan then biased the pseudo-resistor from a leakage replica, asked for a mixed termination to be compared before the schematic, and planned the attempts for the unmet rows. One reviewer who had only the requirements and the changed plan worked its cases by hand and with short ngspice runs of the kit's dantenna and hv PMOS models. The plan was changed as given below, and no limit was eased. The sizing study's third part builds the runs named in the last column. Where a row names a block bench, that bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - At 125 °C the pseudo-resistor carries the 0.54 nA of diode leakage
       only with about 0.5 V across it. When the start-up phase releases its
       gates, it carries almost nothing, so the leakage drains ant at about
       31 mV/ms. The servo holds out for about 0.3 ms and then runs out of
       range, the input current ends 12.4 % low, and the supply current is
       6.5 % to 7.4 % low at 1.5 ms, so the start-up row fails at ff_hot with
       either termination. A current loop fast enough to hold the gate would
       sit thirty times above the servo's edge, against finding 16.
     - serious
     - The pseudo-resistor's gate bias comes from a leakage replica: a
       dantenna of the same drawn size, fed through a replica pseudo-resistor
       whose gate a local loop sets so that it carries its own diode's
       leakage at the designed drop. The main gates sit on that bias from
       power-up.
     - The start-up runs of the behavioural loop deck (sizing/loop.py), which
       settle at 259 µs at ss_cold, tt and ff_hot with the brute-force
       resistor (sizing/tables/loop.csv). The start-up bench of the block at
       every corner.
   * - 19
     - Released from hard-on gates, the pseudo-resistor has almost no drop
       across it and carries nothing, whatever its bias (25 %, 59 %, 79 % and
       100 % of its current at 10, 30, 50 and 110 mV). ant falls 22 mV in the
       first millisecond and about 0.1 V by 40 ms, 3.5 times the servo's
       range, and a 1.5 ms bench ends before the servo runs out.
     - serious
     - The gates are never driven hard on. ant is precharged through a
       separate switch from a buffered copy of the replica's node, whose far
       end is joined to the main far end, so that the designed drop stands
       across the main pseudo-resistor when the switch opens. The drift rate
       of V(ant) at the end of the run is printed.
     - The start-up runs of the behavioural loop deck at ff_hot and ss_cold,
       where V(ant) drifts by at most 0.034 mV/ms over the last 0.5 ms. The
       start-up bench of the block at ff_hot and ss_cold.
   * - 20
     - A pseudo-resistor at a fixed gate-to-source bias saturates, so moving
       its far end changes its current by about 3 %. With the replica leaking
       20 % less than the ant diode at ff_hot, ant falls by about 0.26 V until
       its own diode leaks no more, and the slow loop rails. A run that only
       adds replica leakage tests the harmless sign.
     - serious
     - The slow loop's correction is added to the main pseudo-resistor's
       gate bias on top of the replica bias, and its reach covers the replica
       20 % off in either sign at -40 °C and 125 °C with the range of ant that
       the input current needs.
     - The behavioural loop deck's start-up runs at ff_hot and ss_cold with
       a bench current source that puts the replica's leakage 20 % low and
       20 % high. The correction at rest (-12.5 mV to +10.2 mV) lies inside
       the loop's reach, and ss_cold settles, but at ff_hot neither sign
       settles within 1 ms (input current -10.2 % and +8.9 % at 1.5 ms), so
       both stay listed misses. The same two cases of the block's start-up
       bench, each kept as a row.
   * - 21
     - The compression row was shown out of reach only for R_b = 500 Ω. With
       R_b = 200 Ω and current feedback for the other 300 Ω, a 1.5 V stage
       peak clips the load at 1.07 V, so the bound is +1.6 dBm at 3.0 V, and
       R_b = 150 Ω gives +0.3 dBm with 0.3 V of headroom. The tables of the
       sizing study are analysis, not simulated attempts. The true bound of a
       limited output is the square wave's 4c/π, which still gives -0.4 dBm
       for R_b = 500 Ω at 3.0 V.
     - serious
     - The sizing study sweeps R_b from 0 Ω to 500 Ω with current feedback
       for the rest and chooses again by the summed-dB rule before the
       schematic is drawn. The bound is stated as 4c/π. An attempt is a
       transistor-level design with every binding row printed.
     - The mixed-termination sweep (sizing/mixed.py) and the new choice
       (sizing/choice.py), with the 4c/π bound checked by hand in
       tests/sizing/test_mixed.py. The brute-force resistor stays the choice
       with 10.05 dB of summed misses, against 19.25 dB for the best mixed
       candidate (R_b = 300 Ω). The recorded attempts in the preamplifier's
       document are not made yet.
   * - 22
     - output_w_quartered aims at p1db, which the brute-force design misses
       at every corner, so the fault is caught with or without the patch,
       even with a broken bench. input_pair_w_halved has the same hole on
       noise_1meg at 27 °C and 125 °C.
     - serious
     - For each unmet binding row a goal holds the design to its best figure,
       and the fault names that goal beside the specification's row.
     - Not built yet. The two faults on the schematic and after extraction.
   * - 23
     - At 125 °C √(kT·R_b) of 500 Ω is 1.66 nV/√Hz at the EMF, 3.3 nV/(m√Hz),
       not the 2.9 that the plan took from 27 °C, so the input stage's
       allowance at 1 MHz is 3.7 nV/(m√Hz), not 4.1.
     - moderate
     - Every term is taken at each corner's own temperature.
     - The termination terms of sizing/termination.py and sizing/mixed.py,
       each at -40 °C, 27 °C and 125 °C. The noise hand formula at ss_hot is
       not built yet.
   * - 24
     - With the gates hard on during start-up the pseudo-resistor conducts
       about 0.29 µS against 0.74 nS in operation, so the slow loop is about
       400 times faster than designed and faster than the servo, the
       third-order case that oscillates.
     - moderate
     - The gates are never driven hard on, the precharge switch of case 19
       charges ant, and the slow loop keeps its low bandwidth during
       start-up.
     - The slow loop's and the servo's own crossings in the behavioural loop
       deck: in operation 3.5 Hz to 142 Hz against 1.4 kHz to 2.4 kHz, and
       with the precharge switch closed no crossing above 0.02 Hz against
       45 kHz to 129 kHz. The loop bench of the block once in the start-up
       configuration.
   * - 25
     - At -40 °C the dantenna leaks about 4.5 pA, so the pseudo-resistor's
       conductance and the slow loop's bandwidth fall by at least 120 times,
       and an error left at the release is still there at 1 ms. ngspice's
       default gmin adds about 2 pA, 46 % of the model's leakage, so the
       simulated loop looks faster than silicon.
     - moderate
     - The precharge switch opens only once the input current is inside the
       settling tolerance. The leakage table and the start-up runs record the
       gmin share.
     - The behavioural loop deck's start-up at ss_cold, with the input
       current within 0.29 % of the operating point at 1 ms, and the gmin
       share at -40 °C: the default gmin adds 44.8 % to the dantenna and,
       with the dpantenna's, cancels 98.8 % of the net leakage, so the decks
       run at 10⁻¹⁴ S. The start-up bench of the block at ss_cold.

Fourth review
-------------

The sizing study's third part kept the brute-force resistor (10.05 dB of summed misses, with its output devices sized for 0.1 V of headroom, against 19.25 dB for the best mixed termination and 21.23 dB for pure current feedback). Its behavioural start-up settled at every corner with a matched replica, but not at ff_hot with the replica's leakage 20 % off. One reviewer who had only the requirements and the changed plan then looked at the step from the sizing study to the transistor-level schematic and its benches, with three short ngspice runs of the kit's hv devices and hand calculations for the rest. The plan was changed as given below, and no limit was eased. Of the benches in the last column the supply, ac, zout, loop and start-up benches are built, and each other row names the bench that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 26
     - The current-reuse input pair has both gates on ant and its sources on
       vdd_in and vss, so V_gs(n) + V_sg(p) must equal vdd_in, 3.0 V to
       3.6 V. At 1.55 mA the two devices need only 1.35 V to 1.58 V together
       from -40 °C to 125 °C. With joined gates the pair settles at its trip
       point and draws 38 mA at ss_hot and 3.0 V, and up to 119 mA at ff_cold
       and 3.6 V. With ant held at the NMOS level instead, the PMOS sits in
       deep triode and its share of the transconductance is lost.
     - serious
     - The NMOS gate stays on ant, which keeps ant at the level of the
       leakage table. The PMOS gate is coupled from ant through a MIM
       capacitor of at least ten times its input capacitance (top plate to
       ant, bottom plate to the gate), is precharged with ant, and a slow
       loop through its own pseudo-resistor holds the PMOS current equal to
       the NMOS current. The noise budget counts the coupling divider and the
       bottom plate's parasitic. An NMOS-only input stage with the budget
       redone is the fallback where the coupling costs more than the PMOS
       gives.
     - The supply bench (benches/supply.sp) at every corner, from
       ``signoff run signoff/preamp.toml`` on the schematic. At ss_hot and
       3.0 V the vdd_in current is 1.23 mA with gm of 17.3 mS (NMOS) and
       8.8 mS (PMOS), and at ff_cold and 3.6 V it is 1.91 mA with 35.6 mS and
       15.7 mS. The PMOS input device's V_DS is 1.47 to 1.66 times its
       saturation voltage at every corner.
   * - 27
     - The precharge level is a buffered copy of the replica node, and
       nothing corrects the input stage's current while the switch is closed.
       The replica and the buffer give about 1.7 mV of offset (σ, from the
       kit's matching coefficients), which is 5 % of the input current at
       -40 °C, where gm/I is 29 V⁻¹. With an opening condition of 1 % about
       84 % of dice never open the switch, and with a time-out about 10 %
       miss the 1 ms row at ss_cold, because the slow loop moves ant only
       about 0.6 mV/ms there. A start-up bench without mismatch passes.
     - serious
     - While the switch is closed, a fast loop moves the precharge level
       until the input-stage current equals its reference (a time constant
       near 28 µs with 1 MΩ and 28 pF). The switch opens once that loop has
       settled, or at a stated time-out.
     - The start-up bench on fixed-seed mismatch samples at ss_cold and
       ff_hot, printing the time at which the switch opens and settle_us
       (ten samples each in `make mc`, three in CI).
   * - 28
     - The start-up latch never closes the switch again, so it is bistable,
       and the operating point of the ac, noise, loop, zout and supply benches
       can land with the switch closed. A closed 1 MΩ switch moves the lower
       band edge to about 26 kHz to 30 kHz and puts 0.13 pA/√Hz into ant,
       27 nV/√Hz at the EMF at 100 kHz, so a good design fails band_low and
       the noise rows, depending on the solver's path. A design whose switch
       never opens passes the start-up bench, because the buffer holds ant
       and the input current at their rest values.
     - serious
     - The latch node is labelled in the top cell. Every small-signal bench
       forces its open state by .nodeset and prints it. The start-up bench
       fails where the switch has not opened by a stated time.
     - The supply, ac, zout and loop benches start from the open latch
       (benches/preamp_setup.inc), print its state and fail where it is
       closed, at the corner and at every code of the trim search; a closed
       latch on a stand-in fails (tests/sizing/test_smallsignal_benches.py).
       The start-up bench counts a closed latch as outside its window, and
       the fault startup_latch_held (signoff/preamp.toml) must fail it at tt
       on the diode stand-in. The noise bench is not built yet.
   * - 29
     - The supply table has no line for the fold mirror or the class-AB
       driver. Each fold branch must carry at least the Miller capacitor's
       peak current at 1 MHz and full swing, about 0.11 mA with 13 pF and
       1.4 V, and with about 50 µA of class-AB control the estimate at
       ff_hot reaches 3.96 mA against the 4 mA limit. A fold that copies the
       input current would reach about 5.8 mA.
     - moderate
     - The supply table gets a line for the two fold branches and one for
       the class-AB driver, held at ff_hot.
     - The supply bench at every corner, from ``signoff run
       signoff/preamp.toml`` on the schematic, prints the current of every
       supply pin. At ff_hot the block draws 2.08 mA (vdd_in 1.24 mA, vdd
       0.38 mA, vdd_out 0.46 mA), and the highest total is 2.77 mA at
       ff_cold. A one-off run of the same bench at the fast hot crossing (ff,
       wcs passives, 125 °C, 3.0 V), outside CI and not kept, drew 1.58 mA.
   * - 30
     - The pin table asks for a series capacitor of at least 100 nF on the
       load but gives no upper bound. The capacitor charges to vdd/2 through
       R_b + R_L, so the supply current is within 5 % only after about
       2.6·1 kΩ·C_s, which is 262 µs at 100 nF. Any C_s above about 0.38 µF
       misses the 1 ms row, and a common 1 µF takes about 2.6 ms.
     - moderate
     - The pin table and the datasheet give 100 nF to 330 nF.
     - The start-up bench run once at 330 nF, and the datasheet's pin table.
   * - 31
     - Only the ac bench searches the trim code, and the plan does not say
       which code the other benches use. At ff_hot the middle code has C_f
       14 % under the chosen code, which lowers the noise gain by 3.4 %, so
       the noise bench reads about 0.3 dB low there and high at ss_hot, and a
       tight goal can pass a worse design.
     - moderate
     - Every bench uses the code that the search at 27 °C picks for its
       corner, and prints it.
     - Every bench includes benches/preamp_setup.inc, which runs the one
       search at 27 °C for its corner (and for each mismatch sample, a die of
       its own) and sets that code, and the supply, ac, zout and loop benches
       print it. The noise bench at ff_hot at the middle code and at the
       chosen code is not built yet.

Fifth review
------------

The schematic (blocks/preamp/preamp.sch) departs from the plan in the twelve points of the first table below. doc/preamp.rst describes the circuit. One reviewer who had only the requirements, the plan and a description of these points with the simulated operating point worked their cases by hand and with short ngspice runs of the kit's devices and behavioural decks of the loops. The first table gives the reviewer's finding on each point, and the second gives the faults, which are not fixed in the schematic yet. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Departure from the plan
     - Finding
   * - Slow loop sensing: the input gate against the level V_0 of an NMOS
       replica of the input device at 1/200 of its width, proportional only,
       with ant as the integrator
     - faults 32, 35 and 39
   * - Far end: V_0 plus the drop of one reference unit in an rppd resistor
       (0.11 V to 0.2 V over the corners)
     - holds: at 0.11 V the pseudo-resistor is still 96 % saturated, so 3 mV
       between the main and replica drops moves its current by 0.4 % (hand)
   * - The slow loop's correction added through two NMOS followers whose
       weak-inversion sinks set each gate, the main sink driven by the slow
       loop
     - faults 32, 33 and 38
   * - Gate filter and the PMOS gate's bias: PMOS pseudo-resistors whose gate
       a wider diode-connected PMOS at about 5 nA sets
     - holds: about 0.7 GΩ at zero drop, outside both loops
   * - PMOS gate loop: the folding node against a replica fold diode, with an
       NMOS-input OTA whose tail runs at 0.7 to 0.93 of its saturation
       voltage
     - no fault shown
   * - One OTA as the precharge buffer and the current-settling loop, and the
       PMOS gate precharged from its loop's output
     - faults 34 and 35
   * - Latch opened by a time-out from the reference, with no detection of
       the settled state
     - fault 34; its DC state holds: the timer node at vdd leaves the block
       one operating point, with the switch open
   * - Reference: the lower of a beta-multiplier current and a V_gs/R
       current, by current subtraction
     - fault 37
   * - Fold into a floating class-AB pair biased by two translinear replica
       stacks
     - fault 36
   * - Two Miller capacitors of about 6.6 pF, each with a 260 Ω rppd in
       series
     - faults 36 and 40
   * - vdd_in also feeds the PMOS cascode's bias diode
     - holds: no failing case found
   * - The supply bench reaches the operating point by a DC sweep of
       temperature
     - no fault shown

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 32
     - The slow loop's OTA (about 4 nA of tail, gain near 100, 1 pF at its
       output) puts a pole at 57 Hz, under the loop's crossing, so ant and
       that output form two integrators. A behavioural ac run of the loop
       gives a crossing at 461 Hz with -2.7° of margin at 125 °C (band edge
       2.6 kHz) and 15.5° at 27 °C, and a 10 % leakage step at 125 °C grows
       on ant from 1.4 mV to 18 mV peak to peak within 29 ms. The 461 Hz
       crossing also breaks the rule that this loop stays ten times under the
       lower band edge.
     - serious
     - Make ant the only integrator: an OTA gain of about 5 with its output
       pole above 1 kHz gave 188 Hz and 77° at 125 °C in the same deck, at a
       static error of about 2.9 mV at ant (4 % of the input-stage current)
       for a replica 20 % off. Made in part: the OTA's devices are 0.5 µm
       long, which gives an estimated gain of about 31 dB with its output
       pole near 1.3 kHz, and the servo is faster (doc/preamp.rst, Loop).
     - The loop bench at every corner, with the margin at the slow
       crossing: 77° to 109° after the OTA's devices were shortened to
       0.5 µm, against 4.2° to 53° before (``signoff run signoff/preamp.toml`` on the schematic). The
       transient at 125 °C with a 10 % leakage step from a bench source is
       not run yet.
   * - 33
     - While ant ramps up during precharge the slow loop's OTA rails, and
       nothing limits how far it moves the main pseudo-resistor's gate, so
       the resistor outruns the precharge OTA. In a behavioural start-up ant
       overshoots to the far end and returns to within 1 mV of V_0 only after
       7.6 ms to 18.7 ms, against the 1 ms row.
     - serious
     - Not made yet. Hold the slow loop's correction at its mid level while
       the precharge switch is closed and clamp its reach to about ±15 mV.
       With that hold, five times the precharge tail and a 0.8 ms time-out,
       the same deck settled ant within 1 mV by 0.26 ms to 0.38 ms.
     - The start-up bench at ss_cold and ss_hot, with the largest V(ant) −
       V_0 while the switch is closed.
   * - 34
     - The time-out scales with I_ref, so the switch opens at about 1.29 ms
       at ss_hot and 1.21 ms at ff_hot (hand), past the 1 ms row, while the
       precharge charge that the same reference gives is no more than ant
       needs. With the slow loop held, ant is still 4 mV to 29 mV short when
       the switch opens (behavioural run), and the switch's opening steps ant
       by -0.9 mV to -2.4 mV (kit-model runs), 2 % to 3.4 % of the input-
       stage current.
     - serious
     - Not made yet. About 100 nA of precharge current at tt, a time-out near
       0.6 ms at tt or the plan's detection of the settled state, and a half-
       size dummy switch on the ant side.
     - The start-up bench at ss_hot and ss_cold, with the time at which the
       switch opened and V(ant) against its final value at that time.
   * - 35
     - The precharge OTA and the slow loop's OTA compare gate with V_0
       through separate input pairs, so their offsets differ. A 2 mV
       difference (about half a sigma of the difference by the kit's matching
       coefficients) leaves ant to the slow loop after release, and a
       behavioural run settles it within 1 mV only at 4.1 ms to 9.6 ms.
     - serious
     - Not made yet. One input pair for both jobs, for example the slow OTA's
       output switched onto the precharge switch during start-up.
     - make mc on the start-up bench at ss_cold and ff_hot, with the OTAs'
       devices in the mismatch.
   * - 36
     - When the stage node falls, both Miller capacitors (6.6 pF each, 14.5
       pF with wcs) draw from the one 14-unit PMOS source, 81.5 µA at ss_hot,
       which slews at 5.6 V/µs against the 8.8 V/µs of a 1.4 V swing at 1 MHz
       (hand). A behavioural compression deck gives -4.1 dBm at ss_hot
       against -2.1 dBm from clipping alone, and -1.99 dBm against -1.21 dBm
       at tt, so the unmet compression row moves 0.8 dB to 2 dB further from
       its limit.
     - serious
     - Not made yet. 24 units in both fold branches (0.15 mA more at tt,
       about 3.13 mA at ff_cold), or smaller Miller capacitors.
     - The compression bench at ss_hot and ss_cold with wcs capacitors.
   * - 37
     - Both branches of the reference fall with temperature at these sizes,
       so gm_n + gm_p is 26.1 mS at ss_hot against 38.9 mS at tt, and the
       input devices' white noise rises by 3.0 dB from tt to ss_hot (hand),
       where a reference that held gm would cost about 1.2 dB. The highest
       supply corner, ff_cold at 2.90 mA, leaves 1.1 mA unused under the 4 mA
       row.
     - moderate
     - Not made yet. Size the reference so that I_ref at ss_hot is at least
       its tt value, and spend the margin left at ff_cold.
     - The noise bench and the noise hand formula at ss_hot, and the supply
       bench at ff_cold.
   * - 38
     - The slow loop's correction reaches the main pseudo-resistor's gate
       unfiltered. Its OTA's white noise at 10 kHz gives about 5.6 fA/√Hz
       through the pseudo-resistor's transconductance at 125 °C, against 13.1
       fA/√Hz of its shot noise, so 7.4 dB under it, not the 10 dB that the
       plan asks (hand).
     - minor
     - Not made yet. Filter the correction like the replica bias, with its
       pole above the slow loop's crossing.
     - The noise bench at ss_hot, with the share of the slow-loop devices at
       10 kHz.
   * - 39
     - The 1/200 replica of the input device (10/0.5 µm) has σ(ΔV_T) of about
       3.1 mV by the kit's matching coefficients, 1.8 times the plan's figure
       of 1.7 mV for replica and buffer together, which gives 4.4 % to 6.1 %
       σ of the input-stage current (hand).
     - minor
     - Not made yet. Four units at 1/50 in the input array's common centroid
       (σ about 1.6 mV, 22.5 µA more at tt).
     - 30 fixed-seed mismatch samples of the input-stage current at tt and
       ss_cold.
   * - 40
     - With 13.2 pF of Miller capacitance the loop gain at 1 MHz is 32.4 dB
       at ss_hot and 35.9 dB at tt (hand), under the plan's 40 dB.
     - minor
     - None needed for the gain row: the error from a loop gain of 32.4 dB is
       in quadrature, 0.003 dB. The reason for the 40 dB rule is kept beside
       it.
     - The loop bench prints the loop gain at 1 MHz: 33.0 dB at ss_hot and
       38.5 dB at tt, and at most 42.2 dB at ff_cold (``signoff run signoff/preamp.toml`` on the schematic).
   * - 41
     - Pseudo-resistors on before their bias (8.6 mA at tt); with a 1 ms
       ramp the timer opened before the ramp ended.
     - serious
     - vrb held at vdd, rep precharged, a stronger precharge tail, the timer
       held while the supply ramps.
     - The start-up bench; the diode stand-in at 125 °C.
