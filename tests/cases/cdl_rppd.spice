* Generator case: an rppd and an rppd dummy with all terminals on vss

.subckt cdl_rppd a b vss
XR a b vss rppd w=0.5u l=2u
XD vss vss vss rppd w=0.5u l=2u
.ends
