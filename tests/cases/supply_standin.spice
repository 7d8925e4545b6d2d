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

* Loop nodes at balance, shifted by the cases
Vfd fd vss 0.7
Rant ant fd 1meg
Vgate_offset rep fd 0
Vx x vss 0.8
Vxr xr x 0
Rdrive_high vdd drive 100k
Rdrive_low drive vss 100k
Rb drive out 500
Rout vdd_out vss 8k

* Precharge latch, open
Vlatch latch vss {vdd}
Vlatchb latchb vss 0

* Inner nets that the bench's nodeset names
Rnet_tmr tmr vss 1meg
Rnet_vbp vbp vss 1meg
Rnet_vbpa vbpa vss 1meg
Rnet_vbna vbna vss 1meg
Rnet_fe fe vss 1meg
Rnet_vrg vrg vss 1meg
Rnet_vpr vpr vss 1meg
Rnet_vrb vrb vss 1meg
Rnet_vrbm vrbm vss 1meg
Rnet_vc vc vss 1meg
Rnet_vc0 vc0 vss 1meg
Rnet_pc pc vss 1meg
Rnet_fep fep vss 1meg
Rnet_gp gp vss 1meg
Rnet_gn gn vss 1meg
Rnet_vs vs vss 1meg
.ends
