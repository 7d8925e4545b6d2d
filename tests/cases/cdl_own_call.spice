* Generator case: two calls of an own subcircuit that is defined after them

.subckt cdl_own_call x y vss
X1 x mid vss cdl_own_unit
X2 mid y vss cdl_own_unit
.ends

.subckt cdl_own_unit a b vss
XR a b vss rppd w=0.5u l=2u
.ends
