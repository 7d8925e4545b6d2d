* Stand-in for the preamplifier in the supply bench tests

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
Rdrive_high vdd drive 100k
Rdrive_low drive vss 100k
Rb drive out 500

* Small signal path to the load for the trim search, equal at every code
Cfeed ant drive 1p
Rout vdd_out vss 8k

* Precharge latch, open
Vlatch latch vss {vdd}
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
