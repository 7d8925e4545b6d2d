Sizing study
============

The sizing study decides, term by term, how low the antenna-referred noise of the preamplifier can go within the supply current row. The first part covers the antenna, Step 1a of the poster's method and every noise term that does not depend on the output termination: the input devices, the protection diodes and the pseudo-resistor. The second part sizes the output stage for both pure terminations and adds their noise. The third part sweeps a mixed termination, a series resistor with current feedback for the rest of the 500 Ω, biases the pseudo-resistor from a leakage replica in a behavioural model of the whole loop, and chooses the termination again over every candidate. The brute-force resistor of 500 Ω stays the choice, with its output devices sized for 0.1 V of headroom.

You run the whole study with ``make sizing``. It runs the commands below in order, each ngspice run with one thread in its own folder under build/sizing, and writes the tables in sizing/tables and the generated tables in doc. CI does not rerun the study. It runs the tests in tests/sizing on the committed tables, and a test fails when a generated table in doc differs from a fresh rendering of them.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Writes
   * - ``python3 -m sizing.antenna``
     - no simulation
     - spec/antenna.spice
   * - ``python3 -m sizing.step1a``
     - four .noise runs
     - sizing/tables/flicker.csv
   * - ``python3 -m sizing.leakage``
     - three .op runs
     - sizing/tables/leakage.csv
   * - ``python3 -m sizing.devices``
     - 3240 .noise runs
     - sizing/tables/devices.csv
   * - ``python3 -m sizing.budget``
     - six .noise runs of the chosen stages
     - doc/sizing_tables.rst
   * - ``python3 -m sizing.output``
     - about 280 runs: drive and quiescent .op runs, offset sweeps, at most 8 .tran runs for each termination and corner, and .noise runs of the output devices
     - sizing/tables/output.csv
   * - ``python3 -m sizing.termination``
     - 44 .dc runs and 120 .noise runs of the output devices
     - sizing/tables/termination.csv
   * - ``python3 -m sizing.loop``
     - eighteen .ac decks, twelve operating points, seven start-up transients of the behavioural loop and six diode decks
     - sizing/tables/loop.csv, doc/loop_tables.rst
   * - ``python3 -m sizing.mixed``
     - about 1600 runs on at most four workers: drive, quiescent and .noise runs of seven output stages, at most 8 .tran runs for each stage and corner, and 21 .ac decks of the behavioural loop
     - sizing/tables/mixed.csv, doc/mixed_tables.rst
   * - ``python3 -m sizing.choice``
     - no simulation
     - doc/choice_tables.rst

Antenna model
-------------

The antenna is a short monopole of length h and radius a, given by the corner parameters antenna_length and antenna_radius of the locked limits. Every corner must give both, with the same values. Its capacitance is C_A = 2π·ε0·h/(ln(h/a) − 1), which is 7.7157 pF for h = 0.5 m and a = 5 mm. ``python3 -m sizing.antenna`` writes C_A and the effective length L_A = h into spec/antenna.spice as the parameters c_antenna and l_antenna, and every preamplifier testbench will include that file. A test compares C_A with the formula evaluated by hand for these numbers, and another fails when the committed file differs from a fresh run.

Step 1a
-------

The poster's noise floor is S_en(f) = 25·10⁻¹⁸·(1 + (200 kHz/f)²) V²/(m²·Hz), a white floor S_en,f = 25·10⁻¹⁸ V²/(m²·Hz) with a corner f_e = 200 kHz. The poster finds the lowest noise where the input capacitance equals the antenna's (C_iss = C_A). For the whole input node the flicker noise at the EMF is lowest where C_in equals the rest of the node, C_A + C_f + C_i + C_p, and the noise gain is then G = (C_A + C_f + C_i + C_in + C_p)/C_A. Its feasibility condition 8/3·KF < S_en,f·L_A²·f_e·C_A gives KF < 3.617·10⁻²⁴ J for C_A = 7.7157 pF.

``python3 -m sizing.step1a`` fits KF, defined by S_vf = KF/(C_ox·W·L·f), to the gate-referred spectrum of one device of each kind (W = 1000 µm, L = 1 µm, 1 mA, fingers of 10 µm, 27 °C). It takes the white floor from 10 MHz to 32 MHz, fits a power law to the rest from 1 kHz to 100 kHz, and reads C_ox from epsroxo and toxo of the kit's model cards. It then predicts the flicker density of a second size (W = 200 µm, L = 2 µm at 0.1 mA, the same inversion level at 2.5 times less area) and fails where the run differs by more than a factor of 1.3 anywhere in the span.

The NMOS device falls as 1/f and gives KF = 1.97·10⁻²⁴ J, a margin of 1.84 under the bound. The PMOS device falls as 1/f^1.15, as the exponent efo = 1.152 of its model card says, so its KF depends on frequency. Quoted at f_e, where the condition is decided, it is 8.56·10⁻²⁵ J, a margin of 4.23, and at 1 kHz it is about 1.9·10⁻²⁴ J. The PMOS coefficient also rises with the inversion level, so the budget takes every flicker term from the .noise runs at the real bias and temperature, never from these coefficients. The generated tables give the fits.

Input devices
-------------

``python3 -m sizing.devices`` runs one .noise analysis for each device, size, finger count, drain current and temperature of its sweep (sizing/devices.py). The drain sits at 1.0 V on a voltage source that is also its AC ground, as under a cascode, and the current through that source is the noise output, so the analysis gives the gate-referred noise density e_n. A DC sweep of the gate finds the bias for the drain current, because a servo loop settled at a gate of kilovolts in some runs. The table holds gm, the model's C_gg and the input capacitance C_in from the gate current at 1 MHz, and e_n at 10 kHz, 100 kHz, 1 MHz and 30 MHz.

Use C_in, not C_gg, for the noise gain. The model's C_gg leaves out the overlap capacitance, which is 40 % of C_in for a 1000 µm NMOS device at L = 0.45 µm and 1 mA (0.78 pF against 1.34 pF at 125 °C, from a one-off run of the same deck).

The sweep covers W from 250 µm to 8000 µm, L from 0.5 µm, the shortest gate that the project's MOS unit draws, to 1.5 µm, fingers of 2.5 µm, 5 µm and 10 µm, and -40 °C, 27 °C and 125 °C. The currents are the largest typical input current that the supply row leaves with and without the replicas (1.55 mA and 1.9 mA), half of each for the anti-series stage, and two lower ones.

The finger count matters. Within the model's stated range of finger widths (0.3 µm to 10 µm), the widest finger is the quietest: for the chosen NMOS device (W = 2000 µm, L = 0.5 µm, 1.55 mA, 125 °C), e_n at 1 MHz is 1.68 nV/√Hz with 200 fingers of 10 µm, 1.90 nV/√Hz with 5 µm and 2.27 nV/√Hz with 2.5 µm, because the model adds noise for each finger. One-off runs outside the stated range, not used in the table, were quieter still up to fingers of 40 µm to 80 µm and much worse beyond, where the distributed gate resistance takes over (2.18 nV/√Hz with 400 µm fingers of a 4000 µm device). The sweep stops at 10 µm because the model card gives no figures beyond it.

Leakage
-------

``python3 -m sizing.leakage`` runs the kit's dantenna (ant to vss) and dpantenna (ant to vdd) at the drawn size of 0.48 µm by 0.48 µm, with ant at the input gate bias of 0.7 V and vdd at 3.6 V, which reverse-biases the dpantenna most. The decks set gmin to 1e-30 S, because ngspice's default of 1e-12 S adds 8.7 pA to the dpantenna at this bias, three orders above its own leakage at 125 °C.

In the kit's model the dantenna current at this bias is the soft-breakdown term of its area diode, which ngspice holds to the same value for any area. A run at 1 µm by 1 µm gave 0.5399 nA at 125 °C against 0.5398 nA at the minimum size, so the diode size is no lever on the leakage, while V(ant) is one, by a factor e for every 1.68 V at 125 °C. The two currents flow in opposite directions at ant, so the pseudo-resistor carries their difference. Each term is the shot noise √(2qI) referred to the EMF as i_n/(2π·f·C_A), because a current into the virtual ground is integrated on C_f exactly as the antenna current through C_A is. At 125 °C the diodes and the pseudo-resistor each give 2.71 nV/√Hz at the EMF at 100 kHz, so together they take 3.84 of the 5 nV/√Hz that the 100 kHz row allows. A plain resistor of 10 MΩ in place of the pseudo-resistor would give 9.7 nV/√Hz on its own (4kT/R), and the row needs at least about 37.5 MΩ at 125 °C.

Noise budget
------------

``python3 -m sizing.budget`` refers each term to the field. An input-referred voltage e_n of the input stage reaches the EMF multiplied by the noise gain G = (C_A + C_f + C_i + C_in + C_p)/C_A, a current into the input node is referred as above, and the field noise is the EMF noise divided by L_A = 0.5 m. The budget takes C_f = C_A/2 for 0 dB into the load, C_p = 0.5 pF for the diodes, the pseudo-resistor and the wiring, and C_i = 0 for a brute-force resistor or C_i = C_f for current feedback.

Two input schemes are compared. The current-reuse stage puts an NMOS and a PMOS device on the input with one bias current, so their transconductances and drain noise currents add. The poster's anti-series stage has two equal devices at half the current each, one of them with its gate at vdd/2, so it has twice one device's noise power, and its input capacitance is taken as half the intrinsic gate capacitance, half the gate-source overlap and the whole gate-drain overlap.

The supply row limits the input current. A constant-gm reference rises by 44 % to 48 % at ff_hot, so the budget multiplies the typical total by 1.48 and holds it to 4 mA. With 0.5 mA for the output stage, 0.3 mA for the reference, cascode bias and servo, and 0.35 mA for the replicas with current feedback, the input stage may take at most 1.903 mA typical with C_i = 0 and 1.553 mA with C_i = C_f.

For each scheme and each C_i, the search pairs every table entry at every current within that limit (every NMOS size with every PMOS size for the current-reuse stage) and keeps the design with the lowest worst ratio of noise to limit over both binding rows and all three temperatures. One design is evaluated at every temperature. The generated tables also give the best figure of each row at each temperature over all designs, which may come from different designs.

The composed device term refers all of the gate-referred noise with the whole noise gain. The gate resistance's noise, however, sits in series with the device's own gate capacitance, so the real capacitive divider refers part of it with a smaller gain. The budget therefore simulates each chosen stage again as the EMF, C_A, the rest of the node capacitance and both biased input devices (sizing/crosscheck.py), and the generated tables give the field noise with the simulated term. With fingers of 10 µm the two agree within 5 %. With the wider fingers of the one-off runs the simulation lay up to 14 % below the composition. A test requires the two to agree within 20 % at 125 °C, which catches a factor of 2, and the simulation never to lie more than 2 % above the composition.

Results
-------

The current-reuse stage is chosen for both values of C_i. At the same current it has the transconductance of two devices and no second device's noise, and its worst ratio of noise to limit is 1.19 with C_i = 0 against 1.80 for the best anti-series stage. The same devices are chosen for both values of C_i.

.. list-table::
   :header-rows: 1

   * - C_i
     - Chosen input stage
     - Row
     - -40 °C
     - 27 °C
     - 125 °C
     - Limit
   * - 0
     - 1.55 mA, NMOS W = 2000 µm, L = 0.5 µm, 200 fingers, PMOS W = 1000 µm, L = 0.5 µm, 100 fingers
     - noise_100k
     - 6.62
     - 8.01
     - 11.88
     - 10
   * - 0
     -
     - noise_1meg
     - 3.84
     - 4.54
     - 5.70
     - 5
   * - C_f
     - the same
     - noise_100k
     - 8.12
     - 9.68
     - 13.55
     - 10
   * - C_f
     -
     - noise_1meg
     - 4.74
     - 5.59
     - 7.00
     - 5

The figures are field noise in nV/(m√Hz) of the input stage and the leakage terms alone, with the simulated device term, from ``python3 -m sizing.budget`` on the committed tables. The output termination, the cascodes, the folding mirror and the bias are not in them yet, so they are lower bounds for the finished block. With C_i = 0 both noise rows miss at 125 °C, the 100 kHz row by 1.88 nV/(m√Hz), because the leakage terms alone take 7.7 of the 10 nV/(m√Hz) there whatever the input stage. With C_i = C_f the larger noise gain also misses the 1 MHz row at 27 °C. The best figure of each row over all designs is in the generated tables (11.68 and 5.60 nV/(m√Hz) at 125 °C with C_i = 0, composed). No limit is eased, and both noise rows stay pending.

Input pair with half the width
------------------------------

The fault input_pair_w_halved halves both input devices' W and keeps their finger count. Because the chosen devices lie below capacitive matching (C_in = 4.8 pF against 12.1 pF for the rest of the node with C_i = 0), halving them raises both rows. With C_i = 0 the composed figures rise from 8.07 to 9.71 nV/(m√Hz) at 100 kHz and from 4.66 to 5.05 nV/(m√Hz) at 1 MHz at 27 °C, and from 11.91 to 13.57 and from 5.76 to 6.29 at 125 °C. At 27 °C only the 1 MHz row crosses its limit, by 0.05 nV/(m√Hz), less than the 1 % to 3 % by which the composed device term lies above the simulated one, and at 125 °C both rows fail with or without the fault. The noise rows alone therefore cannot be relied on to catch it in this budget, and its second entry compares the input capacitance from .op with the sized value (4.76 pF at 27 °C against 2.52 pF halved).

Output stage
------------

``python3 -m sizing.output`` sizes the class-AB push-pull stage (an sg13_hv_pmos from vdd and an sg13_hv_nmos to vss, drains joined at out) for each termination, sets its quiescent current, finds its 1 dB compression point at every corner and runs the drain noise of both devices. It writes sizing/tables/output.csv, which the termination noise term reads through the reader functions of sizing/output.py. Those fail on a missing file, a garbled or repeated row and a missing entry.

Drive
~~~~~

Each device must carry the peak current with its gate 0.2 V from its rail, at the drain-source voltage that the swing leaves at 3.0 V. With current feedback the stage drives the load directly, which swings 1 V peak, so each device carries 2 mA at 0.5 V. With the brute-force resistor the stage drives R_b + R_L = 1000 Ω and reaches 1.2 V peak, so each device carries 1.2 mA at 0.3 V. The gate limit of 0.2 V is what one uncascoded current-source device of the first stage leaves when it pulls a gate to its rail while it still carries the class-AB bias current. It is an assumption until the first stage exists.

The width comes from the current density of two 10 µm fingers at both slow corners of the lowest supply, and the drawn device is then run at both again and widened by 1 µm until it carries the peak. At 2.8 V of gate drive the current falls with temperature, so ss_hot sets the width, not ss_cold (for the NMOS at L = 0.5 µm and 0.5 V, 263 µA/µm at -40 °C against 158 µA/µm at 125 °C). No gate is shorter than 0.5 µm, because the project's MOS units need that for their gate pads, and the finger counts are even for the same reason.

With the brute-force resistor the output devices sit inside the C_f loop, so they take the shortest gate. With current feedback their drain noise reaches the load beside the sensed path, and at L = 0.5 µm it is mostly flicker noise even at 1 MHz. The flicker part of the drain noise falls as 1/L² at a given current while the gate area grows as L², so the study sizes each device at every L of 0.5 µm to 3 µm, runs its drain noise at 0.4 mA and 125 °C, and takes the shortest L whose noise amplitude at 1 MHz lies within 10 % of the least.

.. list-table::
   :header-rows: 1

   * - Device
     - W (µm)
     - L (µm)
     - Fingers
     - S at 100 kHz (A²/Hz)
     - S at 1 MHz (A²/Hz)
     - S at 30 MHz (A²/Hz)
     - C_in (pF)
   * - NMOS
     - 13
     - 0.5
     - 2
     - 1.77e-21
     - 2.03e-22
     - 3.48e-23
     - 0.03
   * - NMOS
     - 26
     - 1
     - 4
     - 4.50e-22
     - 6.95e-23
     - 2.86e-23
     - 0.09
   * - NMOS
     - 38
     - 1.5
     - 4
     - 2.21e-22
     - 4.52e-23
     - 2.63e-23
     - 0.20
   * - NMOS
     - 51
     - 2
     - 6
     - 1.37e-22
     - 3.67e-23
     - 2.59e-23
     - 0.34
   * - NMOS (chosen)
     - 77
     - 3
     - 8
     - 7.49e-23
     - 3.02e-23
     - 2.53e-23
     - 0.75
   * - PMOS
     - 46
     - 0.5
     - 8
     - 5.01e-22
     - 6.70e-23
     - 3.48e-23
     - 0.09
   * - PMOS
     - 89
     - 1
     - 10
     - 1.24e-22
     - 3.67e-23
     - 3.02e-23
     - 0.32
   * - PMOS (chosen)
     - 134
     - 1.5
     - 16
     - 6.81e-23
     - 3.23e-23
     - 2.96e-23
     - 0.70
   * - PMOS
     - 179
     - 2
     - 20
     - 4.99e-23
     - 3.05e-23
     - 2.90e-23
     - 1.23
   * - PMOS
     - 268
     - 3
     - 32
     - 3.77e-23
     - 2.95e-23
     - 2.82e-23
     - 2.73

The table holds the current-feedback candidates, each carrying 2 mA at 0.5 V at ss_hot, with the drain noise S = (e_n·g_m)² and the input capacitance C_in from sizing.devices.noise_deck at 0.4 mA and 125 °C. Against the shortest gates, the chosen pair lowers S_n + S_p at 1 MHz from 2.70e-22 to 6.25e-23 A²/Hz, a factor of 2.1 in noise amplitude, and at 100 kHz by a factor of 4.0. It puts 1.45 pF of gate capacitance on the first stage's output, against 0.11 pF for the shortest gates, which the loop's pole placement must take.

.. list-table::
   :header-rows: 1

   * - Termination
     - NMOS W / L, fingers
     - PMOS W / L, fingers
     - V_gs(n) + V_sg(p)
     - Quiescent current at tt
     - Over every corner
   * - Brute-force resistor
     - 12 µm / 0.5 µm, 2
     - 43 µm / 0.5 µm, 8
     - 2.283 V
     - 0.407 mA
     - 0.300 mA (ss_cold) to 0.572 mA (ff_cold)
   * - Current feedback
     - 77 µm / 3 µm, 8
     - 134 µm / 1.5 µm, 16
     - 2.345 V
     - 0.389 mA
     - 0.300 mA (ss_cold) to 0.502 mA (ff_cold)

Quiescent current
~~~~~~~~~~~~~~~~~

The translinear class-AB loop of the real design is stood in for by a fixed sum of both gate-source voltages, V_gs(n) + V_sg(p), which the behavioural loop below keeps at every level. The study sweeps that sum at every corner and takes the least (rounded up to 1 mV) at which the lowest corner reaches 0.3 mA, 20 % over the 0.25 mA minimum of the quiescent row, because the row's 30 mismatch samples spread the current further. The quiescent currents then come from one .op run at each corner with the loop holding out at vdd/2, and a current outside 0.25 mA to 1.5 mA fails the study. The chosen devices sit near their zero-temperature-coefficient point, so the currents move little with temperature, and at ff_hot they stay under the supply budget's 0.5 mA times 1.48. No mismatch run was made.

Compression
~~~~~~~~~~~

Each compression run puts the stage in a behavioural loop, so that only the stage limits. An error amplifier (a transconductance into a resistor and a capacitor, with a gain of 10⁴ and unity gain at 100 MHz) drives the NMOS gate directly and the PMOS gate through the class-AB offset, and each gate stops 0.2 V from its rail. The load is 100 nF and 500 Ω to ground. With the brute-force resistor R_b = 500 Ω sits between the stage and the load, and the loop holds the stage's own output at twice the wanted load voltage. With current feedback the stage drives the load directly and the loop holds the load voltage at 1 MHz and out at vdd/2 through a servo with a time constant of 1 ms. The loop's small-signal gain to the load is within 0.001 dB of 0 dB.

A run lasts twelve cycles of a 1 MHz sine with a maximum time step of 1 ns, and the last two whole cycles are printed at 100 points a cycle. The fundamental at the load comes from a least-squares fit of an offset, a slope and every harmonic under the Nyquist frequency (numpy). The first run at each corner is the small-signal reference, 20 dB under the hand figure's 1 dB input. The next starts 2 dB under it and the amplitude rises in steps of 1.5 dB until a run is compressed by 1 dB, then the bracket is narrowed by interpolation until it is under 0.05 dB wide or eight runs are spent. The compression point is interpolated linearly in dB between the first run that reaches 1 dB and the one below it, and a search whose runs never reach 1 dB, or reach it at the lowest step, fails. One-off runs outside the study, at a fourfold smaller time step, at 400 points a cycle and of 30 cycles, each gave the same current-feedback figure at ss_hot to 0.001 dB.

The hand figure clips the load voltage at the swing that the rails leave, vdd/2 minus the headroom (0.3 V with the resistor, of which the load gets half, and 0.5 V with current feedback), and takes the fundamental of a clipped sine, which is 1 dB compressed at an input of 1.2595 times the clip level. The test compares it with the simulation at ss_hot, where the devices were sized to just reach that headroom, within 1 dB. At the other corners the devices are stronger and the simulation lies up to 1.44 dB above the hand figure.

.. list-table::
   :header-rows: 1

   * - Supply
     - Corner
     - Brute-force resistor (dBm)
     - Hand (dBm)
     - Current feedback (dBm)
     - Hand (dBm)
   * - 3.0 V
     - ss_cold
     - -2.69
     - -3.43
     - 2.45
     - 1.00
   * - 3.0 V
     - ss_hot
     - -3.36
     - -3.43
     - 1.03
     - 1.00
   * - 3.0 V
     - tt
     - -2.75
     - -3.43
     - 2.13
     - 1.00
   * - 3.3 V
     - tt
     - -1.83
     - -2.41
     - 3.16
     - 2.22
   * - 3.3 V
     - sf_cold, sf_hot
     - -1.59, -2.15
     - -2.41
     - 3.62, 2.39
     - 2.22
   * - 3.3 V
     - fs_cold, fs_hot
     - -1.67, -2.21
     - -2.41
     - 3.61, 2.41
     - 2.22
   * - 3.6 V
     - tt
     - -1.01
     - -1.49
     - 4.06
     - 3.28
   * - 3.6 V
     - ff_cold
     - -0.70
     - -1.49
     - 4.62
     - 3.28
   * - 3.6 V
     - ff_hot
     - -1.17
     - -1.49
     - 3.58
     - 3.28

The typical rows at 3.0 V and 3.6 V are tt devices at 27 °C. Current feedback meets the compression row at every corner, by 1.03 dB at ss_hot. The brute-force resistor misses it at every corner, by 0.70 dB at ff_cold to 3.36 dB at ss_hot. The 500 Ω load and R_b are ideal here, so an rppd R_b at its wcs corner would lower the resistor's figures further.

Drain noise
~~~~~~~~~~~

The table gives S = (e_n·g_m)² of each output device at its quiescent current, from the tt .op runs at -40 °C, 27 °C and 125 °C at 3.3 V, at 10 kHz, 100 kHz, 1 MHz and 30 MHz, with C_in. The noise deck holds the drain at 1.0 V, not at vdd/2 where the devices rest. A second simulation takes the current-feedback NMOS's drain noise at 125 °C directly from the output noise and agrees with the table within 2 % at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Termination
     - Temperature (°C)
     - Quiescent current (mA)
     - S_n at 100 kHz
     - S_n at 1 MHz
     - S_p at 100 kHz
     - S_p at 1 MHz
   * - Brute-force resistor
     - -40
     - 0.421
     - 1.90e-21
     - 2.11e-22
     - 4.36e-22
     - 5.43e-23
   * - Brute-force resistor
     - 27
     - 0.407
     - 1.92e-21
     - 2.15e-22
     - 4.76e-22
     - 6.05e-23
   * - Brute-force resistor
     - 125
     - 0.399
     - 1.76e-21
     - 2.01e-22
     - 5.17e-22
     - 6.73e-23
   * - Current feedback
     - -40
     - 0.391
     - 6.43e-23
     - 2.37e-23
     - 5.47e-23
     - 2.57e-23
   * - Current feedback
     - 27
     - 0.389
     - 7.10e-23
     - 2.71e-23
     - 6.02e-23
     - 2.86e-23
   * - Current feedback
     - 125
     - 0.390
     - 7.31e-23
     - 2.96e-23
     - 6.62e-23
     - 3.18e-23

The densities are in A²/Hz. With current feedback and N = 1, the term (Z ∥ R_L)·√((1+N)·(S_n + S_p)) of these devices is 2.8 nV/√Hz at the EMF at 1 MHz and 125 °C. The shortest gates would give 5.8 nV/√Hz at 0.4 mA.

Output termination
------------------

``python3 -m sizing.termination`` adds the noise of the output termination to part 1's budget, for the brute-force resistor with part 1's C_i = 0 stage and for current feedback with its C_i = C_f stage. It runs the output devices under build/sizing/termination and writes sizing/tables/termination.csv, which gives every term at the EMF, part 1's terms, the field noise, the chosen N and the output-stage bias for each termination and temperature. You can pass the final output devices with ``--nmos W L`` and ``--pmos W L`` in micrometres.

The out pin drives the load through the 100 nF series capacitor C_s. A noise voltage e that appears in series with the output impedance Z reaches the load as e·R_L/(Z + R_L + 1/(jωC_s)), and the EMF reaches the load with the gain A = (C_A/C_f)·R_L/(Z + R_L + 1/(jωC_s)), which is 0 dB at C_f = C_A/2. Such a source is therefore referred to the EMF by C_f/C_A = 1/2, whatever C_s. A noise current i into the out pin gives i·(Z ∥ (R_L + 1/(jωC_s))) at the pin, the load takes R_L/(R_L + 1/(jωC_s)) of it (0.9995 at 100 kHz, 0.999995 at 1 MHz), and the load is referred to the EMF by 1/\|A\| = 1. The net factor is Z·C_f/C_A = 250 Ω, which is Z ∥ R_L.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - At the EMF
   * - Series resistor R_b = Z
     - √(4kT·R_b) in series with the output
     - √(kT·Z)
   * - Sense resistor R_s = N·Z·C_f/C_i
     - √(4kT·R_s) at the sense node, C_i/C_f times that at out
     - √(kT·Z·k) with k = N·C_i/C_f
   * - Output devices, current feedback
     - S_n + S_p into out, unseen by the replicas
     - (Z ∥ R_L)·√(S_n + S_p)
   * - Replicas
     - (S_n + S_p)/N from the 1:N replicas, returned N times at out
     - (Z ∥ R_L)·√(N·(S_n + S_p))
   * - Output devices, brute-force resistor
     - S_n + S_p into the stage output, inside the C_f loop
     - √(S_n + S_p)·(R_b + R_L)·(C_f/C_A)/T

With the brute-force resistor, a current i into the stage output gives i·Z_ol/(1 + T) there, where Z_ol is the open-loop impedance of that node and T the loop gain, and the EMF reaches that node with (C_A/C_f)·T/(1 + T), so the term is i·Z_ol·(C_f/C_A)/T. Z_ol is bounded by the load branch R_b + R_L = 1 kΩ, because the devices' output conductance, the node capacitance and the compensation lie beside it. T is taken as 40 dB, the plan's floor at 1 MHz, at both frequencies, although the loop gain at 100 kHz is higher.

S_n and S_p come from a .noise run of each output device at its quiescent current, with S = (e_n·gm)² from sizing.devices.noise_deck. That deck holds the drain at 1.0 V, while the output devices rest at 1.65 V. A one-off run of the plan's devices at 1.65 V, 0.3 mA and 125 °C moved √S by less than 0.5 %.

Output-stage search
~~~~~~~~~~~~~~~~~~~

The current-feedback design is searched over N from 1 to 8, the quiescent current I_q from 0.30 mA to 0.50 mA in steps of 0.05 mA, and L. The lowest current stays 20 % above the 0.25 mA edge of the quiescent-current row, because a stage set on the edge would put about half of its mismatch samples under it. At every L from 0.6 µm to 1.5 µm two pairs are tried, one with the plan's widths (NMOS 60 µm, PMOS 240 µm) and one with the widths scaled with L, with fingers of at most 10 µm. A pair is kept only where each device stays in saturation at the peak, with the model's vdss at most 0.5 V at 2 mA and \|V_DS\| = 0.5 V, at ss and at both -40 °C and 125 °C. At the plan's widths every longer L fails (vdss 0.549 V at L = 0.6 µm, ss, 125 °C). With scaled widths L = 1.2 µm fails by 0.4 mV, so the search keeps L = 0.45 µm to 0.9 µm.

The replicas draw I_q/N, so the supply at ff_hot is 1.48·(1.55 mA + I_q + 0.3 mA + I_q/N), and it must stay within 4 mA. At the plan's 0.5 mA this refuses N = 1 (4.22 mA) and admits N = 2 (3.85 mA). The search keeps the candidate with the lowest worst ratio of field noise to limit over both noise rows and all three temperatures, with part 1's terms added in power. Ties go to the smaller N, current and L, so the choice does not depend on the order of the candidates.

The search chooses N = 1 and I_q = 0.3 mA, with an NMOS of W = 120 µm, L = 0.9 µm (12 fingers) and a PMOS of W = 480 µm, L = 0.9 µm (48 fingers). The supply at ff_hot is then 3.63 mA, and the replicas take 0.3 mA of the 0.35 mA that part 1 allowed them. The longer devices have about 3.5 times the gate capacitance of the plan's (0.35 pF and 1.39 pF at 125 °C against 0.10 pF and 0.38 pF), which the output stage and the loop must carry. The brute-force design keeps the plan's devices at 0.5 mA, 3.48 mA at ff_hot.

.. list-table::
   :header-rows: 1

   * - Termination
     - Temperature (°C)
     - Resistor, 100 kHz
     - Resistor, 1 MHz
     - Output devices, 100 kHz
     - Output devices, 1 MHz
     - Part 1, 100 kHz
     - Part 1, 1 MHz
     - Field noise, 100 kHz
     - Field noise, 1 MHz
   * - resistor
     - -40
     - 1.27
     - 1.27
     - 0.26
     - 0.10
     - 3.35
     - 1.99
     - 7.18
     - 4.73
   * - resistor
     - 27
     - 1.44
     - 1.44
     - 0.27
     - 0.10
     - 4.04
     - 2.33
     - 8.59
     - 5.48
   * - resistor
     - 125
     - 1.66
     - 1.66
     - 0.26
     - 0.10
     - 5.95
     - 2.88
     - 12.37
     - 6.65
   * - feedback
     - -40
     - 1.27
     - 1.27
     - 6.81
     - 3.76
     - 4.10
     - 2.44
     - 16.11
     - 9.32
   * - feedback
     - 27
     - 1.44
     - 1.44
     - 7.08
     - 3.96
     - 4.88
     - 2.86
     - 17.44
     - 10.19
   * - feedback
     - 125
     - 1.66
     - 1.66
     - 7.08
     - 4.10
     - 6.79
     - 3.53
     - 19.91
     - 11.32

The terms are at the EMF in nV/√Hz and the field noise is in nV/(m√Hz), against limits of 10 at 100 kHz and 5 at 1 MHz. The resistor column is R_b for the brute-force design and the sense resistor for current feedback, and the output-device column includes the replicas. Part 1's terms are the composed ones of the budget, which differ by at most 3.3 % from the stage simulation.

With the brute-force resistor the output devices add at most 0.6 % of the noise power (at -40 °C and 100 kHz). Both rows still miss at 125 °C, and the 1 MHz row now misses at 27 °C as well, because √(kT·Z) adds 1.44 nV/√Hz to part 1's 2.33 nV/√Hz. With current feedback, the output and replica devices are the largest term at every temperature, and the best design misses both rows at every temperature, by up to a factor of 2.26 (1 MHz, 125 °C). At the plan's devices and 0.5 mA, with the smallest N that fits the supply row (N = 2), the search prints 19.50 nV/(m√Hz) at 1 MHz and 125 °C. No limit is eased, and both noise rows stay pending.

Behavioural decks
~~~~~~~~~~~~~~~~~

Three behavioural decks in tests/cases check the formulas at 1 MHz and 125 °C, each with the 100 nF series capacitor and the noiseless load, and tests/sizing/test_termination.py runs them and requires agreement within 1 %. termination_resistor.sp has an ideal controller (a gain of 10⁶) and a noisy R_b. termination_loop.sp has a flat first stage of gain 300 and a 1 mS output stage, whose loop gain, measured on an open copy of the loop, is 99.98, and injects S_n + S_p = 4.1·10⁻²² A²/Hz into the stage output. termination_feedback.sp has an ideal controller, N = 3, a noiseless copy of the output current over N into a noisy R_s, and the output and replica noise as noisy resistors whose currents are copied into out and into the sense node. It runs each source alone and measures Z_out with the load de-embedded.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Deck
     - Formula
   * - termination_resistor.sp
     - R_b at the EMF (nV/√Hz)
     - 1.6579
     - 1.6579
   * - termination_loop.sp
     - output devices at the EMF (nV/√Hz)
     - 0.10124
     - 0.10126
   * - termination_feedback.sp
     - sense resistor at the EMF (nV/√Hz)
     - 2.8696
     - 2.8715
   * - termination_feedback.sp
     - output devices at the EMF (nV/√Hz)
     - 5.0588
     - 5.0621
   * - termination_feedback.sp
     - replicas at the EMF (nV/√Hz)
     - 8.7621
     - 8.7678
   * - termination_feedback.sp
     - all three (nV/√Hz)
     - 10.517
     - 10.524
   * - termination_feedback.sp
     - Z_out (Ω)
     - 499.41
     - 500

Mixed termination
-----------------

``python3 -m sizing.mixed`` sweeps the series resistor R_b over 0, 100, 150, 200, 250, 300 and 500 Ω, and current feedback makes up the rest of the 500 Ω output impedance, Z_fb = 500 Ω − R_b. R_b = 0 is pure current feedback, and R_b = 500 Ω is the brute-force resistor with no replicas (C_i = 0), whose output devices sit inside the C_f loop. Every candidate keeps C_f = C_A/2, so that the gain into the load is 0 dB. For each R_b the command sizes the output stage, sets its quiescent current, searches N, I_q and C_i for the lowest noise, and finds the compression point at every corner. It then runs the behavioural loop deck of every candidate last. It runs at most four ngspice runs at a time in folders under build/sizing/mixed and writes sizing/tables/mixed.csv and doc/mixed_tables.rst. Its last run made 1578 ngspice runs in 135 s. The reader of the table fails on a missing, garbled, repeated or incomplete table, and a test compares doc/mixed_tables.rst with a fresh rendering of the committed table.

Drive
~~~~~

The load must swing 1 V peak for 0 dBm into 500 Ω. The stage node then swings (1 + R_b/R_L)·1 V, which leaves each device a headroom h = vdd/2 − (1 + R_b/R_L)·1 V at 3.0 V, the supply of ss_hot. No device is sized for less than 0.1 V (HEADROOM_FLOOR in sizing/mixed.py), because in deep triode the width that carries the peak grows as 1/V_DS and the gate load with it. Up to R_b = 200 Ω the peak is therefore 2 mA. Above it the floor holds h at 0.1 V and the peak falls to (vdd/2 − h)/(R_b + R_L), which is 1.87 mA at 250 Ω, 1.75 mA at 300 Ω and 1.4 mA at 500 Ω. The devices are then sized as the output stage above, with each gate 0.2 V from its rail, the gate length chosen by noise where there are replicas, and the shortest gate for R_b = 500 Ω.

Quiescent current and search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB offset sets the quiescent current as in the output stage. For each current from 0.30 mA to 0.50 mA in steps of 0.05 mA, never under 1.2 times the row's 0.25 mA, the offset is the least at which every corner reaches that current. The .op run at every corner must then lie within 0.25 mA to 1.5 mA, or the study fails. The wide devices of R_b = 200 Ω to 500 Ω spread more over the corners, so with 0.3 mA at the lowest corner they draw 0.55 mA to 0.57 mA at tt. The supply estimate takes that typical current as I_q, so 1.48·(I_in + I_q + 0.3 mA + I_q/N) at ff_hot must stay within 4 mA.

For each candidate with replicas the search covers N from 1 to 8, the five quiescent currents, and C_i/C_f in steps of 0.05 from the least that keeps the sense node's swing I_pk·Z_fb·C_f/C_i within 1 V up to 1.0. That least ratio is 1.0 at R_b = 0 and falls to 0.35 at R_b = 300 Ω. At every point part 1's input stage is chosen again, with the candidate's C_i in its noise gain and with the input current that the supply row leaves beside I_q and I_q/N. The search keeps the point with the lowest worst ratio of field noise to limit over both noise rows and all three temperatures, and ties go to the smaller N, current and C_i, so the order of the points does not matter. R_b = 500 Ω takes the lowest current only, as the output stage does.

Noise
~~~~~

Each term is taken at its own temperature (-40 °C, 27 °C and 125 °C), referred to the EMF, and referred to the field by L_A.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - At the EMF
   * - Series resistor R_b
     - √(4kT·R_b) in series with the output
     - √(kT·R_b)
   * - Sense resistor R_s = N·Z_fb·C_f/C_i
     - √(4kT·R_s) at the sense node, C_i/C_f times that at the stage node
     - √(kT·Z_fb·k) with k = N·C_i/C_f
   * - Output devices and replicas
     - (1 + N)·(S_n + S_p) into the stage node, unseen by the sense path
     - Z_fb·(C_f/C_A)·√((1 + N)·(S_n + S_p))
   * - Output devices, R_b = 500 Ω
     - S_n + S_p inside the C_f loop
     - √(S_n + S_p)·(R_b + R_L)·(C_f/C_A)/T
   * - Part 1
     - the input stage chosen again for C_i and the supply, the diodes and the pseudo-resistor
     - as in the noise budget

A noise current that the replicas do not see meets Z_fb beside the branch R_b + R_L + 1/(jωC_s) at the stage node, and the load takes R_L/(R_b + R_L + 1/(jωC_s)) of that node's voltage. Divided by the gain A = (C_A/C_f)·R_L/(Z_out + R_L + 1/(jωC_s)), the referral is exactly Z_fb·C_f/C_A, which is 150 Ω at R_b = 200 Ω against 250 Ω with pure current feedback. sizing/termination.py derives it once, with R_b as a series part of Z_out, and R_b = 0 gives the figures of the termination study unchanged.

tests/cases/termination_mixed.sp checks the terms at 1 MHz and 125 °C. It has an ideal controller, R_b = 200 Ω, N = 3 and C_i = 0.6·C_f, the output and replica noise as noisy resistors whose currents are copied into the stage node and the sense node, a noisy sense resistor, and the noiseless load through 100 nF. tests/sizing/test_termination.py runs it and requires agreement within 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - Formula
   * - R_b at the EMF (nV/√Hz)
     - 1.0487
     - 1.0485
   * - sense resistor at the EMF (nV/√Hz)
     - 1.7225
     - 1.7229
   * - output devices at the EMF (nV/√Hz)
     - 3.0366
     - 3.0373
   * - replicas at the EMF (nV/√Hz)
     - 5.2595
     - 5.2607
   * - all four (nV/√Hz)
     - 6.3992
     - 6.4006
   * - Z_out (Ω)
     - 499.82
     - 500

Compression and loop
~~~~~~~~~~~~~~~~~~~~

The compression point comes from the counted search of the output stage (at most eight runs of twelve cycles at each corner, with a maximum step of 1 ns) at every locked corner and at tt at 3.0 V and 3.6 V. With replicas the behavioural loop holds the load at 1 MHz and out at vdd/2 through the DC servo, and R_b sits between the stage node and the 100 nF capacitor. Beside each simulated figure the tables give the hard clip at the sized headroom and the bound 4c/π, where c = (vdd/2)·R_L/(R_b + R_L) is the load's clip level with no headroom at all. An output limited to ±c gives at most the fundamental of a square wave, 4c/π, whatever its drive, so R_b = 500 Ω cannot reach more than -0.40 dBm at 3.0 V.

The gain at 1 MHz after the trim, both -3 dB edges and Z_out at 1 MHz come from the behavioural loop deck at ss_cold, tt and ff_hot. Each candidate is the loop deck's design of the nearest pure termination with the candidate's R_b, R_s = N·Z_fb·C_f/C_i, C_i and N, scaled with the corner's passives, the 20 pF Miller capacitor of current feedback, part 1's stage as chosen again, and the trim code that sizing.loop would pick. The command adds ``.option rshunt=1e15`` to each of these decks, because the operating point at ss_cold of R_b = 100 Ω to 250 Ω failed gmin and source stepping without it. At ant the shunt carries 0.7 fA, 0.015 % of the diode leakage at -40 °C.

Results
~~~~~~~

.. include:: mixed_tables.rst

Every candidate up to R_b = 250 Ω meets the compression row at every corner, by 0.44 dB at worst (R_b = 250 Ω at ss_hot). R_b = 300 Ω misses it only at ss_hot (-0.11 dBm), and R_b = 500 Ω misses it at every corner (-2.07 dBm at ss_hot against its bound of -0.40 dBm). At ss_hot, where the devices were sized to just reach the headroom, every simulated figure lies within 0.05 dB of the hard clip.

The search chooses N = 1 and the lowest quiescent current at every R_b, with C_i at the least that the sense swing allows. From 100 Ω to 300 Ω the typical quiescent current of 0.43 mA to 0.57 mA leaves less than 1.55 mA for the input stage at N = 1, and the search prefers the 0.95 mA stage at N = 1 to the 1.55 mA stage at N = 2. The noise at 1 MHz and 125 °C falls from 9.57 nV/(m√Hz) at R_b = 0 to 8.04 at R_b = 300 Ω, against 6.65 for R_b = 500 Ω and a limit of 5. The input stage and leakage terms (3.2 to 3.6 nV/√Hz at the EMF) and the output devices with their replicas (1.9 to 3.0 nV/√Hz) stay the largest terms of every candidate with replicas.

With N = 1 the upper -3 dB edge of every candidate with replicas lies at 16.5 MHz to 24 MHz, under the 30 MHz row, against 42 MHz to 59 MHz for the loop deck's own current-feedback design with N = 4 and 139 MHz to 148 MHz for R_b = 500 Ω. The replicas copy the whole stage current, including the currents into C_f, the Miller capacitor and the stage node, and the sense node's pole at R_s·C_i = N·Z_fb·C_f sets the frequency above which that copy stops acting. A one-off run of the loop deck's current-feedback design at tt, not kept, gave an upper edge of 19.2 MHz with N = 1, 20.6 MHz with N = 2, 54.4 MHz with N = 4 and 195 MHz with N = 8. The noise search does not see the band, and the choice below sums its misses.

Behavioural loop
----------------

Before any transistor of the controller is drawn, a behavioural deck of the whole loop checks the plan: the sign of the loop, the gain and band, Z_out, the margins at every crossing of the return ratio, the bias of the pseudo-resistor and the start-up. ``python3 -m sizing.loop`` writes the decks for each termination at ss_cold, tt and ff_hot, runs them with at most three workers (37 ngspice runs and six diode runs, about 10 s), and writes sizing/tables/loop.csv and the table below. The deck is generated in Python (sizing/loop.py) rather than filled into a template, because the two terminations differ in their elements, not only in values, and the start-up run adds a supply ramp, an EMF tone and a precharge latch that the AC runs must not contain.

The deck holds the EMF with C_A, the node ant with C_p and the kit's dantenna (to vss) and dpantenna (to vdd) at their drawn size, and the gate node with C_in. A Middlebrook probe (Vprobe from ant to gate, Iprobe into ant) sits between them, where both the C_f loop and the replica loop pass. The input stage is a current I_in = I_0 + gm1·(V(gate) − V_0), held smoothly between zero and 3·I_0, which flows into the first stage's output node against the folding current I_0. A Miller capacitor with a nulling resistor of 1/gm2 joins that node to the output stage, an inverting transconductance whose reach falls to zero at either rail, so that the controller inverts from gate to out. A servo integrates V(drive) − vdd/2 and injects into the first stage's output node. With current feedback the output stage's current, divided by N, flows into R_s, and C_i returns the sense node to ant.

Pseudo-resistor and its leakage replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pseudo-resistor is the kit's sg13_hv_pmos in weak inversion, with its source and n-well at a far-end node and its drain at ant. The far end sits at V_0 + V_d, the level at which the input stage draws its design current plus a designed drop V_d, which a scaled replica of the input stage would give, and it rises with the reference. The leakage replica is a second dantenna and dpantenna of the same size at the node rep, fed from the same far end through a replica pseudo-resistor of the same size. A local loop sets the replica's gate so that rep sits V_d under the far end, so the replica carries its own diodes' leakage at the designed drop. The main pseudo-resistor's gate follows the replica's gate through a low-pass filter from power-up, never driven hard on, and the slow loop adds its correction to that gate.

The slow loop regulates the input-stage current through the DC level of ant. Its correction is proportional and integral on the relative error of I_in, and it acts on the gate, because the pseudo-resistor saturates within about 0.1 V of drop and a moved far end would change its current by a few percent only. Its loop gain goes with the leakage, because both the pseudo-resistor's g_m and the conductance at ant go with the current, so its proportional part is placed at 125 °C and its crossing falls about fortyfold at -40 °C. The integral part has its zero at 1 Hz, because the node ant (about 28 pF) already integrates the error current, and a pure integrator would leave the pair almost undamped.

During start-up ant is precharged through a switch from a buffered copy of V(rep), so the designed drop stands across the main pseudo-resistor when the switch opens. The switch opens once the reference is up, the input current is within 1 % of I_0 and out within 100 mV of vdd/2, all for 50 µs, and it never closes again. The servo injects ten times harder while the switch is closed. The slow loop keeps its normal gain throughout.

.. list-table::
   :header-rows: 1

   * - Part
     - Behavioural value
     - Reason
   * - Input stage
     - gm1, C_in and V_0 of part 1's chosen stage at the corner's temperature, 1.55 mA
     - from sizing/tables/devices.csv (tt devices)
   * - First stage's output node
     - 1 MΩ and 1 pF to mid-rail
     - a cascoded folded mirror into the output devices' gates
   * - Output stage
     - gm2 = 15 mS, 20 kΩ and 1 pF, 4 mA reach falling to zero within about 0.25 V of a rail
     - class AB at 0.5 mA quiescent, 2 mA at 0.5 V from a rail
   * - Miller capacitor
     - 13 pF with the resistor, 20 pF with current feedback, at the cap corner's scale
     - return ratio above 40 dB at 1 MHz and a crossing near 100 MHz to 200 MHz
   * - Termination
     - R_b = 500 Ω, or N = 4, R_s = 2 kΩ and C_i = C_f
     - Z_out = 500 Ω either way
   * - Pseudo-resistors
     - sg13_hv_pmos, W = 0.5 µm, L = 2 µm, main and replica
     - weak inversion at 4.7 pA to 0.51 nA with a source-gate voltage of 0.26 V to 0.51 V
   * - Diodes
     - dantenna and dpantenna, 0.48 µm by 0.48 µm, at ant and at rep
     - the replica copies every current at ant, the gmin shunts of the deck included
   * - Far end and drop
     - V_0 + 0.2 V
     - 0.1 V for saturation and 0.1 V for ant away from rep
   * - Replica gate loop
     - proportional gain 300 with an integral zero at 2 kHz, 1 pF at rep, source-gate voltage at most 1.2 V
     - one dominant pole at rep at every temperature
   * - Gate filter
     - 1 kHz, bypassed while the switch is closed
     - gate-bias noise under the pseudo-resistor's shot noise at 10 kHz
   * - Slow loop
     - proportional crossing 150 Hz at 125 °C by hand, integral zero 1 Hz, reach ±50 mV
     - at least ten times under the servo
   * - Precharge switch
     - 1 MΩ from the buffered replica node
     - charges ant within about 30 µs
   * - Servo
     - 100 µA/V into the first stage's output node, at most 200 µA, band edge 2 kHz at typical gm1
     - sets the lower band edge
   * - Integrators
     - a DC gain of 10⁴ (leak of 10 MΩ)
     - the operating point did not converge with a leak of 1 GΩ
   * - Passives
     - C_f, C_i and the Miller capacitor scaled with the cap corner, R_b and R_s with the res corner, by 1.1 (wcs) or 0.9 (bcs)
     - the corners' pairing in the locked limits

The decks set gmin to 10⁻¹⁴ S. At -40 °C the default 10⁻¹² S across the dpantenna, with 2.3 V across it, pushes about 6.9 pA into ant, more than the dantenna's own 4.8 pA, so the net leakage that the pseudo-resistor must carry nearly vanishes. A gmin of 10⁻¹⁵ S did not converge. The start-up run also sets abstol to 1 fA, because the default of 1 pA stalled a run at the internal node of a diode.

Runs
~~~~

Every AC run first gives the operating point. It then sweeps the EMF-to-load gain at the middle trim code and at the code whose ideal passband gain lies nearest 0 dB, which is chosen from the corner's passives by the closed-form gain, not by a run at 27 °C. Both -3 dB edges are searched from 1 MHz outwards, so a resonance of the slow loops below the lower edge cannot stop the search. Z_out is V(out) over the current into the out pin, with an AC current into out, the EMF shorted, the 100 nF capacitor and the load kept, and the load's current taken out through the zero-volt source in series with the pin. The return ratio comes from both injections of the probe, and the margin at each crossing is the angle between T and −1, so a crossing near the servo's edge, where T leads, is judged like the fast one. Each AC deck is run once more with a quarter of its Miller capacitor.

The servo and the slow loop are each broken once more at their own outputs by an AC voltage in series, in operation and in a separate deck with the precharge switch closed. Each loop's bandwidth is its highest 0 dB crossing, or none where its return ratio stays under 1. Two operating points with a bench current source at rep, which puts the replica's leakage 20 % under and over its diodes', give the slow loop's correction at rest.

The start-up run ramps the supply in 10 µs and runs for 1.5 ms with a largest step of 0.1 µs. A run counts as settled from the last time its supply current entered 5 % of the operating point's and out entered 0.5 V from each rail, provided it stays so to the end. The run also prints the input current at 1 ms and at 1.5 ms, and the drift of V(ant) over the last 0.5 ms. At ss_cold and ff_hot the start-up is run again with the replica's leakage 20 % low and 20 % high. A 1 mV tone at 100 kHz on the EMF is fitted over the last 0.2 ms and gives the gain a second time. The start-up runs are made for the brute-force resistor, the chosen termination, only. With current feedback ngspice stalled at ff_hot about 45 µs into the run, where the rise of the sense node couples into ant through C_i, and that case was not pursued.

At ss_cold three diode decks at the operating level of ant give the share of ngspice's gmin in the leakage, with gmin at 10⁻³⁰ S (the model's own leakage), at the deck's 10⁻¹⁴ S and at the default 10⁻¹² S.

Results
~~~~~~~

.. include:: loop_tables.rst

The loop is negative at every corner: the return ratio lags by 88° to 90° at 1 MHz, and out rests at vdd/2. At the chosen trim code the gain lies within 0.12 dB of 0 dB, while the middle code gives -1.25 dB to -1.38 dB at ss_cold and +1.25 dB to +1.36 dB at ff_hot, so the gain row needs the trim. The lower edge lies between 1.7 kHz and 3.0 kHz, and the upper edge between 42 MHz and 148 MHz. The tone in the start-up run agrees with the AC gain at 100 kHz within 0.005 dB.

The return ratio crosses 0 dB three times: at 3.5 Hz to 135 Hz, where the slow loop acts, near the servo's edge, and at 95 MHz to 173 MHz. The least margin is 71.6°. With a quarter of its Miller capacitor the resistor termination reads 49° to 50° and fails the margin row as it should, but the current-feedback termination keeps 61.2° to 61.9°, so that case is a listed miss in tests/misses.

With the resistor, Z_out follows R_b (550 Ω at ss_cold, 450 Ω at ff_hot) up to 30 MHz. With current feedback it is 430 Ω to 530 Ω at 10 kHz and 1 MHz but 112 Ω to 113 Ω at 30 MHz at every corner. The replicas copy the whole current of the output devices, which includes the currents into the Miller capacitor, C_f and the output node's own capacitance (23 pF to 27 pF in all), and these divide Z_out from 11 MHz to 15 MHz up.

At rest the pseudo-resistor carries the diodes' net leakage (4.7 pA at ss_cold, 59 pA at tt, 511 pA at ff_hot) with a source-gate voltage of 507 mV, 405 mV and 256 mV, and the replica's drop is 200.0 mV. Its g_m from the operating point lies within 30 % of I/(n·kT/q) with n = 1.65, and its 1/g_ds is 37 GΩ at ff_hot and 8 TΩ at ss_cold. With the replica's leakage 20 % low the slow loop corrects the gate by -7.0 mV at ss_cold to -12.5 mV at ff_hot at rest, and with it 20 % high by +5.7 mV to +10.2 mV, well inside its reach of ±50 mV.

In operation the slow loop crosses at 3.5 Hz (ss_cold), 28 Hz (tt) and 142 Hz (ff_hot) with at least 74.7° of margin, 12.9 times or more under the servo's crossing of 1.4 kHz to 2.4 kHz. With the switch closed its return ratio stays under 1 except at 0.02 Hz at ff_hot, while the servo, ten times harder, crosses at 45 kHz to 129 kHz.

The start-up of the brute-force resistor settles at 259 µs at all three corners. The switch opens 161 µs to 218 µs after the ramp, the input current is within 0.29 % of its operating point at 1 ms and at 1.5 ms, and V(ant) drifts by at most 0.034 mV/ms at the end. At ss_cold the runs with the replica 20 % low and high settle at 259 µs as well, with the input current within 0.46 %, because at 4.7 pA an error of 20 % lets ant drift by at most 0.06 mV/ms. At ff_hot they do not settle. With the replica 20 % low the input current is 7.5 % low at 1 ms and 10.2 % low at 1.5 ms, and V(ant) drifts by -2.6 mV/ms. With it 20 % high the input current is 6.7 % and 8.9 % high, and V(ant) drifts by +2.1 mV/ms. At 1.5 ms the slow loop has applied -8.1 mV and +7.1 mV of the -12.5 mV and +10.2 mV that it needs. The error current of 0.1 nA moves ant by about 3.6 mV/ms. Whatever its structure, a loop that crosses at f_c holds ant only to about ΔI/(2π·f_c·C), which is 4 mV or 10 % of the input current for 0.1 nA, 28 pF and 142 Hz, and the ten-times rule keeps f_c under about 200 Hz. Both cases are listed misses in tests/misses. A one-off variant, not kept, that let the slow loop learn the switch current while the switch was closed corrected these two cases, but its second path through the pseudo-resistor's gate capacitance crossed at 22 kHz to 72 kHz with 3° to 6° of margin and wound the correction to -11 mV to -37 mV in the nominal runs. The replica's match to the ant diode at 125 °C therefore decides the start-up row, and the block's start-up bench must show it with the layout's own replica.

At -40 °C the model's net leakage at ant is 4.78 pA. The default gmin adds 44.8 % to the dantenna's own current, about the three elements of 1 pS each at 0.71 V, and with the dpantenna's gmin the net leakage falls by 98.8 %. At the deck's gmin the net leakage is 1.0 % under the model's. The block's benches must therefore set gmin far under the default at -40 °C.

tests/sizing/test_loop.py checks the measurement code without the study's runs: the crossing finder on synthetic return ratios with one crossing, two crossings with the worse one first and last, a margin 0.4° on each side of the row and no crossing at all, the probe on two known two-pole loops run through ngspice (tests/cases/loop_probe_direct.spice and loop_probe_loaded.spice), the band search on a response with a resonance at 100 Hz above its -3 dB level, the Z_out bench on ideal 500 Ω and 2 kΩ sources, which must read 500 Ω and 2 kΩ and not 250 Ω and 400 Ω, the under-compensated copies, the settling, drift and tone fits, the bandwidth of a loop with one crossing, three crossings and none, the ten-times rule 1 % on each side and with the loops swapped, the slow loop's correction just inside and at the edge of its reach, the gmin shares from hand-made logs, and garbled logs and tables. It also holds the committed table to hand formulas: the gain to C_A·R_L/(C_f·(R_L + R_b) + C_i·R_s/N) within 0.3 dB, Z_out at 1 MHz to R_b or (C_i/C_f)·R_s/N within 10 %, the fast crossing with the resistor to β·gm1/(2π·C_c) within 30 %, the pseudo-resistor's g_m to I/(n·kT/q) within 30 %, the dantenna's gmin share to 3·gmin·V(ant) over its leakage within 5 %, the pseudo-resistor's current to the diodes' within 1 %, the diodes' current in the deck to the leakage table, moved to the deck's level of ant, within 3 %, the slow loop's separation from the servo, and every start-up run to the 1 ms row.

Choice of the termination
-------------------------

``python3 -m sizing.choice`` tabulates every binding row for nine candidates at -40 °C, 27 °C and 125 °C and chooses the one whose misses, summed in dB over rows and temperatures, are the least. The candidates are the two pure designs of the output stage and termination studies (the brute-force resistor and current feedback) and the seven points of the mixed sweep. Every candidate keeps the 500 Ω output impedance as a constraint. The figures come from the committed tables:

* The noise rows are part 1's input stage and leakage terms with the termination terms. For the two pure designs they come from sizing.termination's formulas with the output devices and drain noise of sizing/tables/output.csv, with N searched from 1 to 8 for current feedback. For the sweep they come from sizing/tables/mixed.csv.
* The gain after the trim, the band edges and Z_out at 1 MHz come from the behavioural loop deck at ss_cold (-40 °C), tt (27 °C) and ff_hot (125 °C), through sizing/tables/loop.csv for the pure designs and sizing/tables/mixed.csv for the sweep.
* The compression point is the worst of the locked corners at each temperature (ss, ff, sf and fs at -40 °C and 125 °C, tt at 27 °C).
* The supply current is the typical sum at -40 °C and 27 °C and the ff_hot estimate (1.48 times) at 125 °C, since a constant-gm reference draws less when cold.
* Z_out is held to the locked row zout_1meg, 400 Ω to 600 Ω.

The output stage's quiescent-current row is held by the sizing itself, where a corner outside it fails the study, so it is not a row of the choice. A miss is 20·log10 of the ratio to the limit for a ratio row, and the difference in dB for the gain and compression rows. A tie for the least sum fails, so the choice never depends on the order of the candidates, and a test lists them in both orders and shuffled.

.. include:: choice_tables.rst

R_b = 500 Ω alone, with its output stage sized for the 0.1 V floor of the sweep, is chosen with 10.05 dB of misses. Part 2's brute-force resistor, sized for 0.3 V, follows with 12.99 dB, and the best mixed candidate, R_b = 300 Ω, has 19.25 dB. The floor's wider output devices raise the compression point by 0.8 dB to 1.3 dB over part 2's resistor at a supply of 3.55 mA at ff_hot, and the noise is the same within 0.01 nV/(m√Hz), because the output devices sit inside the C_f loop. Every mixed candidate misses the upper band edge with N = 1, but without those misses R_b = 300 Ω would still sum to 11.55 dB, because it misses the 1 MHz noise row at every temperature and the 100 kHz row at 27 °C and 125 °C. Pure current feedback meets the compression row everywhere (1.03 dBm at worst) and misses both noise rows at every temperature. No candidate meets the compression row at every temperature without losing more on the noise rows than the brute-force resistor loses on compression. R_b = 250 Ω, the largest series resistor that meets it, misses the noise rows by 14.46 dB in all, against 4.93 dB of compression misses for R_b = 500 Ω.

The chosen design leaves three binding rows unmet. Each stays pending with the figure below, and no limit is eased.

.. list-table::
   :header-rows: 1

   * - Row
     - Temperature
     - Figure of the chosen design
     - Limit
     - Made by
   * - noise_100k
     - 125 °C
     - 12.37 nV/(m√Hz)
     - 10 nV/(m√Hz)
     - ``python3 -m sizing.mixed``
   * - noise_1meg
     - 27 °C
     - 5.48 nV/(m√Hz)
     - 5 nV/(m√Hz)
     - ``python3 -m sizing.mixed``
   * - noise_1meg
     - 125 °C
     - 6.65 nV/(m√Hz)
     - 5 nV/(m√Hz)
     - ``python3 -m sizing.mixed``
   * - p1db
     - -40 °C (ss_cold)
     - -1.85 dBm
     - 0 dBm
     - ``python3 -m sizing.mixed``
   * - p1db
     - 27 °C (tt)
     - -1.01 dBm
     - 0 dBm
     - ``python3 -m sizing.mixed``
   * - p1db
     - 125 °C (ss_hot)
     - -2.07 dBm
     - 0 dBm
     - ``python3 -m sizing.mixed``

Only part 2's brute-force resistor comes as close to the noise rows, within 0.005 nV/(m√Hz) of these figures. The bound 4c/π limits the compression point of R_b = 500 Ω to -0.40 dBm at 3.0 V whatever its output devices. The sums of every candidate are in the generated tables above, from ``python3 -m sizing.choice``.

Generated tables
----------------

.. include:: sizing_tables.rst
