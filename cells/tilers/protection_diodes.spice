* Input protection diode test pair

.subckt protection_diodes ant vdd vss
Xto_vss vss ant dantenna w=0.48u l=0.48u
Xto_vdd ant vdd dpantenna w=0.48u l=0.48u
.ends
