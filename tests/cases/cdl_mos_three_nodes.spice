* Generator case: an sg13_hv_nmos with three nodes, one short of four

.subckt cdl_mos_three_nodes d g s
XN d g s sg13_hv_nmos w=2u l=0.5u ng=2
.ends
