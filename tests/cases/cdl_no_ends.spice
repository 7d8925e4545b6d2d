* Generator case: cdl_rppd.spice without its .ends

.subckt cdl_no_ends a b vss
XR a b vss rppd w=0.5u l=2u
