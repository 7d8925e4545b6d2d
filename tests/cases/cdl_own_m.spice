* Generator case: a call of an own subcircuit with m=2

.subckt cdl_own_m x y vss
X1 x y vss cdl_own_m_unit m=2
.ends

.subckt cdl_own_m_unit a b vss
XR a b vss rppd w=0.5u l=2u
.ends
