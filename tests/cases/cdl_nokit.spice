* Generator case: a call of nokit_device, which is neither a kit device nor an own subcircuit

.subckt cdl_nokit a b
XN a b nokit_device w=1u l=1u
.ends
