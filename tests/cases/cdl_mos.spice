* Generator case: an sg13_hv_nmos, an sg13_hv_pmos on a continuation line and a MOS dummy with its body apart

.subckt cdl_mos d g s vss vdd
XN d g s vss sg13_hv_nmos w=2u l=0.5u ng=2
XP d g s vdd sg13_hv_pmos w=4u l=0.5u
+ ng=2
XE s s s vss sg13_hv_nmos w=1u l=0.5u ng=2
.ends
