* Stand-in for the preamplifier in the small-signal bench tests

.subckt preamp ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss

* Values, one per line, which the tests read for the hand figures
.param gm = 3e-3
.param r_first = 100e3
.param c_first = 0.795775e-12
.param g_second = 1e-3
.param r_second = 1e3
.param c_second = 0.530516e-12
.param l_second = 1e9
.param r_ant = 1e12
.param c_gate = 1e-12
.param c_feedback = 4e-12
.param g_post = 1e-3
.param r_pass = 1e3
.param l_pass = 5.30516e-3
.param c_pass = 7.95775e-12
.param r_res = 1e-6
.param l_res = 1
.param c_res = 1e-9
.param trim_base = 1
.param trim_step = 0
.param gain_tempco = 0
.param r_out = 500
.param gate_offset = 0
.param gate_tempco = 0

* Bias levels, shifted by the balance cases
Vfd fd vss 0.7
Bgate_offset ga fd v = gate_offset + gate_tempco * (temper - 27)
Rant ant ga {r_ant}
Cgate gate vss {c_gate}
Vrep_offset rep fd 0
Vx x vss 0.8
Vxr xr x 0
Vmid vmid vss {vdd / 2}

* Precharge latch, open
Vlatch latch vss {vdd}
Vlatchb latchb vss 0

* Forward path, inverting from gate to core
Gfirst integ vmid gate ga {gm}
Rfirst integ vmid {r_first}
Cfirst integ vmid {c_first}
Gsecond vmid second integ vmid {g_second}
Rsecond second vmid {r_second}
Csecond second vmid {c_second}
Lsecond second vmid {l_second}
Ecore core vmid second vmid 1

* Feedback capacitor back to ant
Cf core ant {c_feedback}

* Band shaping after the loop, a pass band in series with a resonator
Gpost vmid pass core vmid {g_post}
Rpass pass res {r_pass}
Lpass pass res {l_pass}
Cpass pass res {c_pass}
Rres res vmid {r_res}
Lres res vmid {l_res}
Cres res vmid {c_res}

* Trimmed gain, bit 0 on trim0
Bcode code vss v = (v(trim0, vss) + 2 * v(trim1, vss) + 4 * v(trim2, vss) + 8 * v(trim3, vss)) / v(vdd, vss)
Btrim dr vmid v = v(pass, vmid) * (trim_base + trim_step * v(code, vss)) * (1 + gain_tempco * (temper - 27))

* Output source behind its resistor
Vdrive_offset drive dr 0
Rb drive out {r_out}

* Inner nets that the bench's nodeset names
Xnets cb cd din dip ed fe fep fgb gate_p gn gp itl mzn mzp nc nfo nfs np nr pc pgb pl1 ptl ptt
+ ql1 rbm rd rl1 rtl sa sl1 stl su vabn vabp vbn vbna vbp vbpa vc vc0 vcn vcp vcp2 vl1 vpr vrb
+ vrbm vrg vs vtl w tmr vss preamp_nets
.ends

.subckt preamp_nets cb cd din dip ed fe fep fgb gate_p gn gp itl mzn mzp nc nfo nfs np nr pc pgb pl1
+ ptl ptt ql1 rbm rd rl1 rtl sa sl1 stl su vabn vabp vbn vbna vbp vbpa vc vc0 vcn vcp vcp2 vl1 vpr vrb
+ vrbm vrg vs vtl w tmr vss
Rtmr tmr vss 1meg
Rcb cb vss 1meg
Rcd cd vss 1meg
Rdin din vss 1meg
Rdip dip vss 1meg
Red ed vss 1meg
Rfe fe vss 1meg
Rfep fep vss 1meg
Rfgb fgb vss 1meg
Rgate_p gate_p vss 1meg
Rgn gn vss 1meg
Rgp gp vss 1meg
Ritl itl vss 1meg
Rmzn mzn vss 1meg
Rmzp mzp vss 1meg
Rnc nc vss 1meg
Rnfo nfo vss 1meg
Rnfs nfs vss 1meg
Rnp np vss 1meg
Rnr nr vss 1meg
Rpc pc vss 1meg
Rpgb pgb vss 1meg
Rpl1 pl1 vss 1meg
Rptl ptl vss 1meg
Rptt ptt vss 1meg
Rql1 ql1 vss 1meg
Rrbm rbm vss 1meg
Rrd rd vss 1meg
Rrl1 rl1 vss 1meg
Rrtl rtl vss 1meg
Rsa sa vss 1meg
Rsl1 sl1 vss 1meg
Rstl stl vss 1meg
Rsu su vss 1meg
Rvabn vabn vss 1meg
Rvabp vabp vss 1meg
Rvbn vbn vss 1meg
Rvbna vbna vss 1meg
Rvbp vbp vss 1meg
Rvbpa vbpa vss 1meg
Rvc vc vss 1meg
Rvc0 vc0 vss 1meg
Rvcn vcn vss 1meg
Rvcp vcp vss 1meg
Rvcp2 vcp2 vss 1meg
Rvl1 vl1 vss 1meg
Rvpr vpr vss 1meg
Rvrb vrb vss 1meg
Rvrbm vrbm vss 1meg
Rvrg vrg vss 1meg
Rvs vs vss 1meg
Rvtl vtl vss 1meg
Rw w vss 1meg
.ends
