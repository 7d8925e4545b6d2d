# Assembled antenna cells

This project is a library of layout primitives for the 3.3 V thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos), drawn in Magic Tcl, and the blocks built from it. The first block is an LF-HF active antenna preamplifier for a space radio-astronomy receiver, an integrating transimpedance amplifier that drives 0 dBm into 500 Ω from a single 3.3 V rail. A capless LDO beside it follows later.

The layout primitives and their six test instances are built and signed off, and the sizing study has its three parts: the input stage, the output termination and a behavioural model of the whole loop. The preamplifier's transistor-level schematic and its supply, ac, zout, loop and start-up testbenches are built. At the working point that the benches set up from the operating point, the schematic meets the supply current, gain, band and output impedance rows at every corner. From power-up the start-up bench reaches that point with the latch open at tt and the cold corners, 290 µs to 476 µs after a 10 µs ramp; at the hot corners ngspice stops at the kit's antenna diode, and a stand-in check gives 473 µs to 661 µs (doc/preamp.rst, Start-up). Its noise and compression benches, its layout and the LDO are not built yet. In runs made outside the project's benches the schematic fails both noise rows at every corner and the compression row at tt and ss_hot. signoff/pending lists every part that is still open, and `make check` prints it at the end.

## Layout primitives

The leaf cells are drawn with box, paint and label commands on the kit's Magic technology, one file each in cells/leaf. Every leaf has a defaults procedure that returns a parameter dictionary and a draw procedure that takes one, in the namespace `primitives`.

| Leaf cell | Parameters | Contents |
|---|---|---|
| hv_nmos_unit | w, l, nf | nf sg13_hv_nmos fingers of total width w, with one dummy finger at each end |
| hv_pmos_unit | w, l, nf | the same for sg13_hv_pmos, in its own n-well |
| ring_edge | flavour, length, width | a straight guard-ring piece with a contact strip and Metal1 along it |
| ring_corner | flavour, width | a square corner piece |
| protection_diode | kind, w, l | a dantenna (n+ diffusion on the substrate) or a dpantenna (p+ diffusion in its own n-well), w by l, with one contact region and its Metal1 |
| rppd_unit | w, l | one straight rppd resistor (unsalicided p+ poly) of width w and length l, with a row of poly contacts and its Metal1 at each end |
| cmim_unit | w, l | one cap_cmim: a MIM top plate of w by l on its Metal5 bottom plate, with the plate contact (Vmim) and a TopMetal1 pad over it |

The ring flavour is `ptap` (p+ tap in the substrate) or `ntap` (n+ tap in an n-well). The number of fingers nf must be even, because the sources, the outer diffusion and the dummy gates of a unit all share one net, which makes the dummies shorted devices. A unit needs l of at least 0.5 µm, so that its gate pads clear the drain column.

The tilers in cells/tilers place leaf cells and wire them.

| Tiler | Output |
|---|---|
| guard_ring | a closed ring of edge and corner pieces around any box, with the opening rounded up to whole edge pieces |
| pair | two matched devices from MOS units, common-centroid in two rows (ABBA over BAAB) or interdigitated in one row (ABAB), with a gate and a drain track for each device on both sides of the rows |
| mirror | a 1:N mirror from MOS units in one row, the diode-connected reference unit in the middle and the N output units split to both sides, with a dummy unit at each end |
| res_array | two or more resistors from rppd units interleaved in one row, with a dummy unit at each end, joined in series by Metal2 links, in a p+ guard ring |
| cap_array | two capacitors A and B from cmim_unit units, common-centroid, inside a full ring of dummy units and a p+ guard ring, with a TopMetal1 track of each capacitor beside each row |

The pair and the mirror share one row floorplan (cells/unit_rows.tcl). A row is written as a string of unit letters, and the letter D is a dummy unit whose gates and drains are tied to the source bar, which makes it a shorted device. Every unit's risers cross all Metal2 tracks of its row, so each unit sees the same wiring. The mirror's reference unit is diode-connected on the track `in`, which also carries every gate, and the output drains share the track `out`.

A protection diode needs w and l on the 5 nm grid and of at least 0.48 µm, the smallest size of the kit's dantenna and dpantenna devices. Each diode of the test instance stays TGO.a + TGO.b (0.54 µm) inside its ring, so that the thick-oxide marker that Magic grows around the ring stays off the diode. The instance is extracted with capacitance only (parasitics = "c" in signoff/primitives.toml), because Magic's resistance extraction fails on the kit's antenna diodes.

An rppd unit needs w and l on the 5 nm grid and of at least 0.50 µm (Rppd.a, Rppd.e). Its contacts lie exactly 0.20 µm from the body, because the kit's rule Rppd.c is a minimum and a maximum at once. Magic writes the rppd body without the EXTBlock layer (111/0), which the kit's DRC deck and Magic's own GDS reader both need to see a resistor. The build therefore adds EXTBlock, 0.18 µm around the poly of each resistor, to the GDS with a KLayout step (cells/extblock.py), and signoff/primitives.toml judges the resistor instances from build/gds instead of build/mag.

The res_array tiler takes the row, written as for the pair, and each resistor's units in series order. The links alternate between the top and the bottom heads, so both ends of a resistor come out at the bottom. Each link is a Metal2 track on its own level between two vias, and every head has a Metal1 riser that crosses all tracks of its side. The tiler refuses a series in which the resistors would get unequal link spans or unequal sums of track levels, so that every resistor carries the same contacts and wiring. It also refuses a gap between units under 0.82 µm, the salicide block's 0.20 µm overhang on both units plus Sal.b. Both heads of each dummy unit are tied to the ring, so that LVS drops the dummies as shorted devices.

A MIM unit needs w and l on the 5 nm grid, each of at least 1.14 µm (MIM.a), and an area from 1.3 µm² (MIM.f) to 5625 µm² (MIM.g). The capacitors of a cap_array share the bottom plate, one Metal5 sheet under every unit, because the bottom plate carries the larger parasitic capacitance, which then loads neither top plate. Each A unit's top plate is strapped up to a track ta above its row and each B unit's down to a track tb below it, and the ta tracks meet in a trunk on the left, the tb tracks in one on the right. The tiler accepts only floorplans in which A and B share one centroid and a half turn of the core turns every A unit into a B unit, so that the whole wiring of one capacitor is the wiring of the other turned. A dummy unit's top plate is tied outwards through TopVia1 to the sheet, so that both its plates are on bot and LVS drops it.

The guard_ring tiler stops with an error that names the box where the box is empty or off the 5 nm grid, so it never draws an open ring. The mirror tiler stops where the ratio is not a whole number of at least 1.

### Test instances

| Instance | Contents | Ports |
|---|---|---|
| pair_cc_nmos | two sg13_hv_nmos devices of 4 units each (W = 5 µm, L = 1 µm per unit), common-centroid in two rows, in a p+ guard ring | da, db, ga, gb, s, vss |
| pair_id_pmos | two sg13_hv_pmos devices of 4 units each (W = 5 µm, L = 1 µm per unit), interdigitated in one row (D ABABABAB D), in an n-well with an n+ guard ring | da, db, ga, gb, s, vdd |
| mirror_1to4_nmos | a 1:4 sg13_hv_nmos mirror of units of W = 5 µm, L = 2 µm (D OOROO D), in a p+ guard ring | in, out, s, vss |
| protection_diodes | a dantenna from ant to vss in a p+ guard ring and a dpantenna from ant to vdd in an n+ guard ring, both 0.48 µm by 0.48 µm | ant, vdd, vss |
| res_array_8 | two rppd resistors A and B of 4 units each (w = 2 µm, l = 10 µm per unit), interleaved in one row (D ABBAABBA D), in a p+ guard ring | a1, a2, b1, b2, vss |
| cap_array_4x4 | two capacitors A and B of 8 cap_cmim units each (w = l = 8.2 µm per unit), in rows ABBA, BAAB, ABBA, BAAB from the bottom, inside a ring of 20 dummy units and a p+ guard ring | ta, tb, bot, vss |

Each test instance has its own SPICE schematic beside its Tcl file. A schematic lists the dummy devices too, after a comment line that names them, so that a simulation of the schematic sees their junctions. Signoff's netgen run drops every shorted dummy on both sides. The kit's KLayout LVS extracts the shorted MOS fingers of a cell, whose body lies on another net, as one device and merges the schematic's dummy lines into one device alike, and it extracts no device from a dummy whose terminals all lie on one net.

| Instance | Dummy lines in the schematic | Kit's KLayout LVS extracts |
|---|---|---|
| pair_cc_nmos | XE: the end fingers of the 8 units (w = 40 µm, ng = 16) | one sg13_hv_nmos of W = 40 µm, L = 1 µm on s, body on vss |
| pair_id_pmos | XE: the end fingers of the 8 units (w = 40 µm, ng = 16); XD0, XD1: the dummy units (w = 10 µm, ng = 4 each) | one sg13_hv_pmos of W = 60 µm, L = 1 µm on s, body on vdd |
| mirror_1to4_nmos | XE: the end fingers of the 5 units (w = 25 µm, ng = 10); XD0, XD1: the dummy units (w = 10 µm, ng = 4 each) | one sg13_hv_nmos of W = 45 µm, L = 2 µm on s, body on vss |
| protection_diodes | none | none |
| res_array_8 | XD0, XD1: the dummy units, all terminals on vss | none |
| cap_array_4x4 | XD0 to XD19: the ring of dummy units, both plates on bot | none |

The unit of cap_array_4x4 is the smallest square on a 0.1 µm step that reaches 100 fF in the kit's model (102.17 fF).

The units of res_array_8 are 2 µm wide, four times the kit minimum, because both mismatch terms of the kit's rppd model shrink with width: the sheet term goes as 1/√(w·l) and the edge term as 1/(w·√l). From those parameters, a unit of 2 µm by 10 µm gives a ratio σ of about 0.27 %, and a minimum-width unit of the same value (0.5 µm by 2.5 µm) about 1.35 %. The length of 10 µm gives 1.33 kΩ per unit and 5.3 kΩ per resistor. The series orders (A: units 1, 5, 4, 8; B: units 2, 6, 7, 3) give each resistor two top links of four unit pitches, on track levels that sum alike, and one bottom link of one pitch.

### Results

The figures below come from `signoff run signoff/primitives.toml`, on the netlist that Magic extracts with wiring resistance and capacitance. The offset is the gate-voltage difference of the pair at 20 µA in each drain, with both drains held at 1.65 V (benches/pair.sp). The mirror's ratio error is the magnitude of I_out/(4·I_ref) − 1 at I_ref = 10 µA, with the output drain held at the reference drain voltage (benches/mirror.sp). The capacitor ratio error is the magnitude of C_A/C_B − 1, where each C comes from the sense current of its top plate at 1 MHz, with the shared bottom plate driven and both top plates at AC ground (benches/caps.sp).

| Figure | Result | Limit |
|---|---|---|
| pair_cc_nmos DRC, LVS, extraction | pass, 480.76 µm², 69.1 fF of wiring | zero DRC errors, LVS match |
| pair_id_pmos DRC, LVS, extraction | pass, 602.80 µm², 68.1 fF of wiring | zero DRC errors, LVS match |
| mirror_1to4_nmos DRC, LVS, extraction | pass, 523.64 µm², 49.0 fF of wiring | zero DRC errors, LVS match |
| protection_diodes DRC, LVS, extraction | pass, 31.23 µm², 0.89 fF of wiring (capacitance only) | zero DRC errors, LVS match |
| res_array_8 DRC, LVS, extraction | pass, 644.80 µm², 41.2 fF of wiring | zero DRC errors, LVS match |
| cap_array_4x4 DRC, LVS, extraction | pass, 6944.24 µm², 227.0 fF of wiring | zero DRC errors, LVS match |
| pair_offset, nine corners | 0.037 µV to 0.038 µV | at most 500 µV |
| pair_offset_mc, 30 samples at tt (stretch) | 5384 µV three-sigma, not met | at most 5000 µV |
| mirror_ratio, nine corners | 0.042 % to 0.060 % | at most 1 % |
| mirror_ratio_mc, 30 samples at tt (stretch) | 3.73 % three-sigma | at most 5 % |
| res_ratio, nine corners | 0.000040 % to 0.000050 % | at most 1 % |
| cap_ratio, nine corners | 1.5e-12 % to 1.6e-12 % | at most 1 % |

Every bench was run once outside CI at the two crossings (ss at -40 °C with bcs passives, and ff at 125 °C at 3.0 V with wcs passives), from a configuration that is not kept. The pair gave at most 0.038 µV, the mirror 0.057 % and 0.044 %, the resistors 5.0e-5 % and 4.0e-5 %, and the capacitors 1.5e-12 % and 1.6e-12 %. The crossing runs of the blocks are still open in signoff/pending.

The systematic offset of the pair is this small because every column of the pair holds one unit of each device, so both devices see the same source-bar drop. The stretch mismatch row is set by the device area (W = 20 µm, L = 1 µm per device) that the test instance fixes, not by the layout.

The mirror's ratio error on its schematic is below 1e-9 %, so the extracted figure comes from the wiring. The source pin sits at the left end of the shared source bar, and the output units lie on average nearer to it than the reference unit in the middle, so the outputs carry slightly more current. A hand estimate of that drop alone (9.6 µm of 0.26 µm Metal1 between units, at the kit's 0.110 Ω to 0.135 Ω per square, gives the reference source 51 µV to 62 µV above the outputs' mean, times gm/I_D = 6.5 V⁻¹ from a kit .op of one unit) is 0.033 % to 0.041 %, against 0.052 % extracted at tt. No bench measures pair_id_pmos, which is signed off for DRC, LVS and extraction only.

The resistors' ratio error res_ratio is the magnitude of R_A/R_B − 1, with 100 µA forced into each resistor at its first port and its last port held at ground (benches/resistors.sp). It is this small because both resistors carry the same wiring: the extracted top links of A (26.90 Ω and 27.70 Ω) and of B (27.17 Ω and 27.43 Ω) differ by level but sum to 54.60 Ω within 2.4 mΩ. Magic's resistance extraction runs on res_array_8 although the cell has no MOS device, so it keeps parasitics = "rc". A 30-sample mismatch run at tt (`signoff sim signoff/primitives.toml resistors --samples 30`) gave ratio errors of 0.012 % to 0.59 % and a σ of 11 Ω for R_A; no row limits it.

The bench gives 5309.0 Ω for each resistor on the schematic at tt, equal to the hand value from the kit's rppd model, 4 × (260 Ω × 10 µm / 2.012 µm + 2 × 35 Ω·µm / 2 µm), and tests/resistors_bench_test.tcl checks this within 2 % (the extracted 5375.4 Ω is 1.25 % higher from the vias and tracks).

The capacitor ratio error sits at the rounding floor of the bench, because the wiring of one capacitor is that of the other turned by half a turn, so the extraction gives both top plates the same 63.38 fF to bot. C_A and C_B are both 880.75 fF at tt and range from 799.89 fF (ff) to 961.78 fF (ss) with the kit's capacitance corners.

The mirror bench is compared at the typical corner, on the mirror's schematic, with a second simulation of one plain device of W = 5 µm against one of W = 20 µm (tests/mirror_bench_test.tcl). The current ratios must agree within 0.5 % and the ratio errors within 0.1 percentage points. The test also plants two bench bugs in a copy of the deck, a reference and output exchanged and a ratio divided by 2, and both must fail the comparison.

The capacitor bench is compared at the typical corner, on the array's schematic, with a hand calculation from the unit size and the kit's cap_carea (cornerCAP.lib) and the CJSW of cmim_core (capacitors_mod.lib), 8 × (1.5 fF/µm² × 8.2 µm × 8.2 µm + 0.04 fF/µm × 2 × 16.4 µm) = 817.38 fF, which the bench gives for both capacitors (tests/caps_bench_test.tcl); the extracted 880.75 fF is that plus the 63.38 fF of wiring. The test also runs the bench on two netlists of 8 against 7 units in both orders, where each capacitance must agree within 1 % and the printed ratio error with the one from the capacitances, and a swapped pair of sense currents and a doubled capacitance planted in a copy of the deck must both fail.

## Sizing study

The sizing code in sizing/ is Python with numpy and scipy, which `make` installs into build/venv from requirements.txt. It computes the antenna capacitance into spec/antenna.spice, which every preamplifier testbench includes, fits the flicker coefficients of Step 1a, searches the input stage of lowest antenna-referred noise within the supply current row from .noise runs of the kit's devices, sizes the output stage for every termination, runs a behavioural model of the whole loop, sweeps a mixed termination and chooses the termination. doc/sizing.rst describes the method and the results, and `make sizing` reruns the whole study (several minutes). CI runs only the tests in tests/sizing, on the committed tables in sizing/tables.

The study keeps the brute-force resistor (R_b = 500 Ω, its output devices sized for 0.1 V of headroom at ss_hot). Its misses sum to 10.05 dB over rows and temperatures, against 19.25 dB for the best point of the mixed sweep (R_b = 300 Ω with current feedback for 200 Ω) and 21.23 dB for pure current feedback. The figures below are the ones that the study reaches before the cascodes and the bias are counted, and every binding row that they miss stays in signoff/pending with its best figure. The schematic fails both noise rows at every corner, by far more than these figures, in a .noise run made outside the project's benches with the load noiseless and the code from the 27 °C trim. At 1 MHz the noise of the reference and of the bias lines dominates; the study leaves it out, and it reaches the fold sources and cascodes through the unfiltered vbp, vcn and vbn lines. The input pair's channel noise and R_b's 4kTR agree with the hand formula. From its working point the schematic also fails the compression row at tt and at ss_hot, lower than the study's figures, in a run made outside the project's benches, which fits the Miller slew of fault 36 of the fifth review (doc/design_review.rst).

| Figure | -40 °C | 27 °C | 125 °C | Command and table |
|---|---|---|---|---|
| Noise at 1 MHz (nV/(m√Hz)) | 4.73 | 5.48 | 6.65 | `python3 -m sizing.mixed`, sizing/tables/mixed.csv |
| Noise at 100 kHz (nV/(m√Hz)) | 7.18 | 8.59 | 12.37 | `python3 -m sizing.mixed`, sizing/tables/mixed.csv |
| P1dB (dBm), at ss_cold, tt and ss_hot | -1.85 | -1.01 | -2.07 | `python3 -m sizing.mixed`, sizing/tables/mixed.csv |
| Summed misses (dB) | | 10.05 | | `python3 -m sizing.choice`, doc/choice_tables.rst |

The square-wave bound 4c/π puts the compression point of any 500 Ω series resistor at -0.40 dBm or less at 3.0 V, so that row is out of reach for the chosen termination. The behavioural start-up, with the pseudo-resistor biased from a leakage replica and ant precharged through a switch, settles at 258.5 µs to 259 µs at ss_cold, tt and ff_hot with a matched replica (`python3 -m sizing.loop`, sizing/tables/loop.csv). At ff_hot it does not settle within the 1.5 ms run with the replica's leakage 20 % low or 20 % high, and both cases stand in tests/misses.

## Preamplifier

The preamplifier's schematic is blocks/preamp/preamp.sch, drawn in xschem with the kit's symbols, with its symbol blocks/preamp/preamp.sym. `make` netlists it with the kit's xschemrc into build/preamp/preamp.spice, which signoff/preamp.toml names. doc/preamp.rst describes the circuit, its pins and its operating point at every corner.

Until the layout exists, signoff/preamp.toml names no layout, so `signoff run signoff/preamp.toml` holds each bench to the schematic (the items ROW/schematic) and leaves drc, lvs, pex and lef unjudged. The supply bench (benches/supply.sp) prints the current of every supply pin, the output level, the levels of ant and of the PMOS input gate, the reference current, the latch state and the gm of both input devices. On the schematic, at the working point that the setup takes, the block draws 1.86 mA (ss_hot) to 2.77 mA (ff_cold), and the 30 fixed-seed mismatch samples at tt give 0.40 mA to 0.50 mA from vdd_out (`signoff run signoff/preamp.toml`). The start-up bench (benches/startup.sp) ramps every supply and trim pin from 0 V; at tt and the cold corners its supply current ends 0.6 % to 1.4 % above that working point (doc/preamp.rst, Start-up). `build/venv/bin/python3 -m sizing.operating` runs the same bench at tt and compares the reference, input-stage and output quiescent currents with their hand figures, and `make test` runs it. `build/venv/bin/python3 -m sizing.diode_standin --corner ff_hot --check` runs the start-up bench on a copy of the netlist whose antenna diodes at ant and rep are a smooth fit of the kit's, for the corners where ngspice cannot take the kit's diode through its step at 125 °C.

Every bench of the block includes benches/preamp_setup.inc, which chooses the trim code at 27 °C for the corner, as the per-die test does, and takes the operating point at the corner's temperature with that code. The ac bench (benches/ac.sp) prints the gain from the EMF to the load at 1 MHz, the band edges and the gain at the middle code. The zout bench (benches/zout.sp) prints Z_out at 10 kHz, 1 MHz and 30 MHz with the load de-embedded. The loop bench (benches/loop.sp) prints every 0 dB crossing of the return ratio at a Tian probe between gate and ant with its margin, and fails where the return ratio passes left of -1. On the schematic, at the working point that the setup takes, the gain at 1 MHz lies within -0.10 dB and +0.14 dB, the band covers 5.53 kHz to 49.0 MHz with the 100 nF series capacitor, and Z_out at 1 MHz lies between 450 Ω and 560 Ω at every corner (`signoff run signoff/preamp.toml`). `build/venv/bin/python3 -m sizing.smallsignal` compares the gain, Z_out and the crossover at tt with their hand figures. The fault feedback_cap_open (tests/faults/feedback_cap_open.patch) removes the fixed part of C_f, and signoff catches it on the gain row.

## Building and checking

You need the tools below on the PATH and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| Magic 8.3 | drawing, flattening and extraction for the own checks |
| ngspice 45 | testbenches, with the kit's .spiceinit and corner libraries |
| xschem 3.4 | netlisting the preamplifier's schematic with the kit's xschemrc |
| KLayout 0.30 | the kit's DRC inside `signoff`, the kit's LVS by `make lvs-klayout`, and EXTBlock for the resistor GDS in the build |
| Python with the klayout module | the kit's LVS script, run as $PYTHON_EXE (default /opt/eda/bin/python3) |
| netgen | the LVS inside `signoff` |
| tclsh 8.6 with tcllib | the own checks and their tests |
| Python 3.11 with venv and pip | the sizing code and its tests, in build/venv with the packages of requirements.txt |
| signoff | the project's sign-off |

On a fresh machine, two commands do everything:

```
make          # installs the Python packages, builds every layout and netlist from source into build/
make check    # runs the tests, the own layout checks, the kit's KLayout LVS and signoff
```

The build first removes the earlier layouts in build/mag and build/gds and its stamp build/layout.stamp, and its log build/layout.log ends in the line `build: done`. A leaf or tiler call that fails stops the build with a non-zero status and a message that names the cell (for example `build: cap_array_4x4 failed: ...`), so the later checks never judge the layouts of an earlier build.

`make` first makes a virtual environment in build/venv and installs the packages that requirements.txt pins (numpy, scipy and pytest) from PyPI. The environment is made again whenever requirements.txt is newer than it, and every Python step of `make`, `make sizing` and `make check` runs in it, so the machine's own python3 needs none of these packages. Where PyPI cannot be reached, `make` stops with the line `venv: cannot install the packages of requirements.txt` and leaves no environment behind. To run one step of the sizing study alone, call it in the environment (for example `build/venv/bin/python3 -m sizing.choice`). The kit's KLayout scripts keep their own interpreter, $PYTHON_EXE.

CI runs exactly these two commands with an empty HOME (.ci/run), after it installs the machine packages that they use. `make check` ends by printing signoff/pending.

`make test` runs the tests of the project's own code: the Tcl tests by tests/run_tests.tcl and the sizing tests by pytest. Each test file can also run alone, because run_tests.tcl takes file names or patterns as arguments (for example `tclsh tests/run_tests.tcl venv_test.tcl`), and a pattern that matches no file fails the run. The sign-off of each configuration (signoff/primitives.toml, signoff/preamp.toml, signoff/ldo.toml) is `signoff run`, and only a last line of SIGNOFF PASS means that the configuration is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

Two LVS runs compare each layout with its schematic: netgen inside `signoff`, on Magic's extraction, and the kit's KLayout LVS deck by `make lvs-klayout`. The second is one of the project's own checks, and only signoff's last line signs a configuration off.

### Own layout checks

Two figures are not judged by `signoff`, so the project checks them itself on the built layouts.

| Check | Command | Fails when |
|---|---|---|
| Ring closure | `make check-rings` | a guard ring is not a closed loop of tap diffusion, or a stretch of it lies more than 6 µm from a tap contact |
| Centroid symmetry | `make check-symmetry` | two matched devices break the rule of the instance's arrangement (table below) by more than one 5 nm grid step |

Each check flattens the layout in Magic first, because a missing ring piece or a misplaced unit is invisible to extraction and LVS. Both checks run on every cell of their list, print a verdict for each cell and fail at the end where any cell failed.

The closure check prints one line for each ring it finds and names each opening by the gap between the two pieces that no longer touch, as its length and box in µm (for example `is open on its bottom side at x 2.400..4.400 um, a gap of 2.000 um in the box 2.400 -7.760 4.400 -7.360 um` for the deleted edge piece of the fault ring_segment_deleted). A piece that is moved off the ring's line but still overlaps its neighbours keeps the ring closed. A piece moved farther is reported as a ring that encloses no area, beside the gap that it leaves.

The symmetry check reads the flat extraction and groups the units into devices. A transistor unit belongs to the device of its gate and diffusion nets, and one whose diffusions lie on one net is a dummy. A MIM unit belongs to the device of its two plates, and one with both plates on one net is a dummy. Resistor units are chained into one resistor across every net that is no port and that no other terminal touches, and a unit with both ends on one net is a dummy. Two devices are matched where they have the same model, unit size and unit count (for a mirror, the same model and unit size). The Makefile's MATCHED list gives each instance its arrangement, and the check holds every matched pair to that arrangement's rule.

| Arrangement | Instances | Rule |
|---|---|---|
| common-centroid | pair_cc_nmos, res_array_8, cap_array_4x4 | the centroids agree within one grid step, every unit has a unit within one grid step of its reflection through the common centroid, and that unit is of the other device for every unit (ABBA over BAAB) or of its own device for every unit (ABBAABBA) |
| interdigitated | pair_id_pmos | one translation carries every unit of one device to within one grid step of a unit of the other, and the centroids, a translation apart by design, are only printed |
| mirror | mirror_1to4_nmos | the common-centroid rule, between devices of unequal unit counts |

A swap of two neighbouring units fails the rule of a single relation for every unit, and the moved centroids fail too. Two things pass the check although they change the layout, and both stand in tests/misses. A unit swapped with its own partner through the common centroid (ABBA over BAAB becoming BBBA over BAAA) keeps every reflection on the other device, so only the centroid comparison sees it. Every unit of one interdigitated device moved by the same step keeps one translation onto the other device, so the check passes it. A mirror of odd ratio cannot be common-centroid in one row (the tiler writes DOROOD for 1:3), and the check fails it.

### Kit's KLayout LVS

`make lvs-klayout` runs the kit's LVS script (libs.tech/klayout/tech/lvs/run_lvs.py, flat mode) on every cell of the configurations in the Makefile's LVS_CONFIGS, today signoff/primitives.toml, from whose cell list and paths checks/klayout_lvs.tcl reads what to run. A .mag layout is read from the GDS that the build writes from it, and res_array_8 from the GDS with EXTBlock that the configuration names. Each cell runs in its own folder build/lvs-klayout/CELL, which holds the netlist CELL.cdl, the script's output run.log, the deck's log CELL.log with the verdict, the comparison database CELL.lvsdb and the extracted netlist. The target fails where a cell's netlists do not match, a layout or schematic is missing, a run does not finish within 300 s (LVS_SECONDS) or the deck's log has no verdict. The kit's script takes no count limit, so the time-out is its only bound; a run takes about 3 s.

The kit's LVS reads a kit device only from the card letter of its kind, and an X card as a call of an empty subcircuit whose name takes in the card's parameters. checks/cdl_netlist.tcl therefore writes the netlist from the schematic with the cards below, keeps the calls of subcircuits that the schematics define, and fails on any other card, on a wrong node count, on a kit device without w or l, on parameters passed to an own subcircuit and on a missing file. It leaves out a dummy whose terminals all lie on one net, because the kit's LVS extracts no device from such a dummy in the layout.

| Kit device | Card | Found in |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | `M<name> d g s b model w= l= ng=` | PREFIX_MAP in rule_decks/globals.lvs, the lvs_format of the kit's xschem symbols |
| rppd | `R<name> n1 n2 body rppd w= l=` | the three-terminal poly form in rule_decks/custom_reader.lvs |
| cap_cmim | `C<name> top bottom cap_cmim w= l=` | the two-terminal form in rule_decks/custom_reader.lvs and the symbol's lvs_format |
| dantenna, dpantenna | `D<name> anode cathode model w= l=` | PREFIX_MAP and the symbols' lvs_format |

| Instance | Kit's KLayout LVS | Devices extracted |
|---|---|---|
| pair_cc_nmos | match | 3 |
| pair_id_pmos | match | 3 |
| mirror_1to4_nmos | match | 3 |
| protection_diodes | match | 2 |
| res_array_8 | match | 2 |
| cap_array_4x4 | match | 2 |

## Repository

| Folder | Contents |
|---|---|
| cells | the primitive library: cells/leaf for the leaf cells, cells/tilers for the tilers and their test instances |
| blocks | the preamplifier's schematic and symbol (blocks/preamp); the LDO is not built yet |
| benches | ngspice testbenches |
| sizing | sizing code for the antenna, Step 1a, the input-stage noise and the output stage, with its tables in sizing/tables |
| spec | generated files that the benches include |
| checks | the ring closure and centroid symmetry checks, and the netlist writer and run of the kit's KLayout LVS |
| signoff | the signoff configurations, the locked limits and the pending list |
| views | symbol, LEF, Verilog-A model and datasheet (not written yet) |
| tests | tests of the project's own code, with tests/cases (inputs written for the project) and tests/fixtures (files from elsewhere) |
| doc | the design review and other documents |
