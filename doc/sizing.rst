Sizing study
============

The sizing study decides, term by term, how low the antenna-referred noise of the preamplifier can go within the supply current row. This first part covers the antenna, Step 1a of the poster's method and every noise term that does not depend on the output termination: the input devices, the protection diodes and the pseudo-resistor. The second part compares the two terminations on top of it.

You run the whole study with ``make sizing``. It runs the commands below in order, each ngspice run with one thread in its own folder under build/sizing, and writes the tables in sizing/tables and the generated tables in doc/sizing_tables.rst. CI does not rerun the study. It runs the tests in tests/sizing on the committed tables, and one test fails when doc/sizing_tables.rst differs from a fresh search over them.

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
     - 5400 .noise runs
     - sizing/tables/devices.csv
   * - ``python3 -m sizing.budget``
     - six .noise runs of the chosen stages
     - doc/sizing_tables.rst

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

Use C_in, not C_gg, for the noise gain. The model's C_gg leaves out the overlap capacitance, which is 40 % of C_in for a 1000 µm NMOS device at L = 0.45 µm and 1 mA (0.78 pF against 1.34 pF at 125 °C).

The sweep covers W from 250 µm to 8000 µm, L from the minimum (0.45 µm NMOS, 0.4 µm PMOS) to 1.5 µm, fingers of 2.5 µm, 5 µm and 10 µm, and -40 °C, 27 °C and 125 °C. The currents are the largest typical input current that the supply row leaves with and without the replicas (1.55 mA and 1.9 mA), half of each for the anti-series stage, and two lower ones.

The finger count matters. Within the model's stated range of finger widths (0.3 µm to 10 µm), the widest finger is the quietest: for the chosen NMOS device (W = 2000 µm, L = 0.45 µm, 1.55 mA, 125 °C), e_n at 1 MHz is 1.67 nV/√Hz with 200 fingers of 10 µm, 1.87 nV/√Hz with 5 µm and 2.23 nV/√Hz with 2.5 µm, because the model adds noise for each finger. One-off runs outside the stated range, not used in the table, were quieter still up to fingers of 40 µm to 80 µm and much worse beyond, where the distributed gate resistance takes over (2.18 nV/√Hz with 400 µm fingers of a 4000 µm device). The sweep stops at 10 µm because the model card gives no figures beyond it.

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

The composed device term refers all of the gate-referred noise with the whole noise gain. The gate resistance's noise, however, sits in series with the device's own gate capacitance, so the real capacitive divider refers part of it with a smaller gain. The budget therefore simulates each chosen stage again as the EMF, C_A, the rest of the node capacitance and both biased input devices (sizing/crosscheck.py), and the generated tables give the field noise with the simulated term. With fingers of 10 µm the two agree within 4 %. With the wider fingers of the one-off runs the simulation lay up to 14 % below the composition. A test requires the two to agree within 20 % at 125 °C, which catches a factor of 2, and the simulation never to lie more than 2 % above the composition.

Results
-------

The current-reuse stage is chosen for both values of C_i. At the same current it has the transconductance of two devices and no second device's noise, and its worst ratio of noise to limit is 1.16 with C_i = 0 against 1.77 for the best anti-series stage.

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
     - 1.55 mA, NMOS W = 2000 µm, L = 0.45 µm, 200 fingers, PMOS W = 2000 µm, L = 0.4 µm, 200 fingers
     - noise_100k
     - 6.45
     - 7.79
     - 11.64
     - 10
   * - 0
     -
     - noise_1meg
     - 3.78
     - 4.47
     - 5.61
     - 5
   * - C_f
     - 1.55 mA, NMOS W = 2000 µm, L = 0.45 µm, 200 fingers, PMOS W = 1000 µm, L = 0.4 µm, 100 fingers
     - noise_100k
     - 8.12
     - 9.66
     - 13.51
     - 10
   * - C_f
     -
     - noise_1meg
     - 4.50
     - 5.31
     - 6.63
     - 5

The figures are field noise in nV/(m√Hz) of the input stage and the leakage terms alone, with the simulated device term, from ``python3 -m sizing.budget`` on the committed tables. The output termination, the cascodes, the folding mirror and the bias are not in them yet, so they are lower bounds for the finished block. With C_i = 0 both noise rows miss at 125 °C, the 100 kHz row by 1.64 nV/(m√Hz), because the leakage terms alone take 7.7 of the 10 nV/(m√Hz) there whatever the input stage. With C_i = C_f the larger noise gain also misses the 1 MHz row at 27 °C. The best figure of each row over all designs is in the generated tables (11.39 and 5.33 nV/(m√Hz) at 125 °C with C_i = 0, composed). No limit is eased, and both noise rows stay pending.

Input pair with half the width
------------------------------

The fault input_pair_w_halved halves both input devices' W and keeps their finger count. Because the chosen devices lie below capacitive matching (C_in = 5.4 pF against 12.1 pF for the rest of the node with C_i = 0), halving them raises both rows. With C_i = 0 the composed figures rise from 7.83 to 9.25 nV/(m√Hz) at 100 kHz and from 4.53 to 4.84 nV/(m√Hz) at 1 MHz at 27 °C, and from 11.63 to 13.01 and from 5.60 to 6.01 at 125 °C. At 27 °C neither row crosses its limit, and at 125 °C both fail with or without the fault, so the noise rows alone do not catch it in this budget. Its second entry compares the input capacitance from .op with the sized value (5.42 pF at 27 °C against 2.87 pF halved).

Generated tables
----------------

.. include:: sizing_tables.rst
