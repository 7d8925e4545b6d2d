* Generator case: a dantenna and a dpantenna

.subckt cdl_diodes ant vdd vss
XN vss ant dantenna w=0.48u l=0.48u
XP ant vdd dpantenna w=0.48u l=0.48u
.ends
