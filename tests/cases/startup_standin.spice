* Stand-in for the preamplifier in the start-up bench tests

.subckt preamp ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss

* Reference and its devices
XMnn vbn vbn vss vss sg13_hv_nmos w=10u l=2u
Rref vdd vbn 330k
Vcb cb vss 0.58

* Input devices, biased from their own supplies
XMin din gate vss vss sg13_hv_nmos w=10u l=0.5u
Rdin vdd_in din 20k
XMip dip gate_p vdd_in vdd_in sg13_hv_pmos w=10u l=0.5u
Rdip dip vss 20k
Vgate_p gate_p vss {vdd - 1.1}

* Output devices, biased apart from the stage node
XMon non gon vss vss sg13_hv_nmos w=10u l=0.5u
Vgon gon vss 0.8
Rnon vdd non 20k
XMop nop gop vdd vdd sg13_hv_pmos w=10u l=0.5u
Vgop gop vss {vdd - 0.9}
Rnop nop vss 20k

* Loop nodes at balance, shifted by the cases
Vfd fd vss 0.7
Rant ant ga 1meg
Vgate_offset ga fd 0
Vrep_offset rep fd 0
Vx x vss 0.8
Vxr xr x 0

* Output behind 1 ohm, so that out follows the stage node while the 100 nF load charges
Rb drive out 1
Rout vdd_out vss 8k

* Timers, each an RC charged from a buffered copy of vdd, so that they draw no supply current.
* Every timer sits at vdd at the operating point.
.param tau = 1e-3
.param idd_threshold = 0
.param out_threshold = 0
.param latch_threshold = 0.3289
.param latch_tau = 1e-3
Evdd_copy vdd_copy vss vdd vss 1
Ridd_timer vdd_copy idd_timer 1meg
Cidd_timer idd_timer vss {tau * 1e-6}
Rout_timer vdd_copy out_timer 1meg
Cout_timer out_timer vss {tau * 1e-6}
Rlatch_timer vdd_copy latch_timer 1meg
Clatch_timer latch_timer vss {latch_tau * 1e-6}

* Extra supply current until its timer passes its threshold. Each step is 0.1 mV wide at
* the timer, which it crosses in well under a microsecond.
.param idd_step = 0
Bidd vdd vss i = idd_step * 0.5 * (1 - tanh((v(idd_timer, vss) - idd_threshold) / 1e-4))

* Stage node at vdd/2, moved by out_step until its timer passes its threshold. The term in
* ant gives the trim search its small-signal path.
.param out_step = 0
Bdrive drive vss v = v(vdd, vss) / 2 + out_step * 0.5 * (1 - tanh((v(out_timer, vss) - out_threshold) / 1e-4)) + v(ant, ga)

* Precharge latch, opened by its timer
Blatch latch vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(latch_timer, vss) - latch_threshold) / 1e-4))
Vlatchb latchb vss 0

* Inner nets that the bench's nodeset names
Rnet_cd cd vss 1meg
Rnet_ed ed vss 1meg
Rnet_fe fe vss 1meg
Rnet_fep fep vss 1meg
Rnet_fgb fgb vss 1meg
Rnet_gn gn vss 1meg
Rnet_gp gp vss 1meg
Rnet_itl itl vss 1meg
Rnet_mzn mzn vss 1meg
Rnet_mzp mzp vss 1meg
Rnet_nc nc vss 1meg
Rnet_nfo nfo vss 1meg
Rnet_nfs nfs vss 1meg
Rnet_np np vss 1meg
Rnet_nr nr vss 1meg
Rnet_pc pc vss 1meg
Rnet_pgb pgb vss 1meg
Rnet_pl1 pl1 vss 1meg
Rnet_ptl ptl vss 1meg
Rnet_ptt ptt vss 1meg
Rnet_ql1 ql1 vss 1meg
Rnet_rbm rbm vss 1meg
Rnet_rd rd vss 1meg
Rnet_rl1 rl1 vss 1meg
Rnet_rtl rtl vss 1meg
Rnet_sa sa vss 1meg
Rnet_sl1 sl1 vss 1meg
Rnet_stl stl vss 1meg
Rnet_su su vss 1meg
Rnet_tb0 tb0 vss 1meg
Rnet_tb1 tb1 vss 1meg
Rnet_tb2 tb2 vss 1meg
Rnet_tb3 tb3 vss 1meg
Rnet_tmr tmr vss 1meg
Rnet_vabn vabn vss 1meg
Rnet_vabp vabp vss 1meg
Rnet_vbna vbna vss 1meg
Rnet_vbp vbp vss 1meg
Rnet_vbpa vbpa vss 1meg
Rnet_vc vc vss 1meg
Rnet_vc0 vc0 vss 1meg
Rnet_vcn vcn vss 1meg
Rnet_vcp vcp vss 1meg
Rnet_vcp2 vcp2 vss 1meg
Rnet_vl1 vl1 vss 1meg
Rnet_vmid vmid vss 1meg
Rnet_vpr vpr vss 1meg
Rnet_vrb vrb vss 1meg
Rnet_vrbm vrbm vss 1meg
Rnet_vrg vrg vss 1meg
Rnet_vs vs vss 1meg
Rnet_vtl vtl vss 1meg
Rnet_w w vss 1meg
.ends
