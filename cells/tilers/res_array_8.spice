* Matched rppd test pair

.subckt res_array_8 a1 a2 b1 b2 vss
XA0 a1 a_1 vss rppd w=2u l=10u
XA1 a_1 a_2 vss rppd w=2u l=10u
XA2 a_2 a_3 vss rppd w=2u l=10u
XA3 a_3 a2 vss rppd w=2u l=10u
XB0 b1 b_1 vss rppd w=2u l=10u
XB1 b_1 b_2 vss rppd w=2u l=10u
XB2 b_2 b_3 vss rppd w=2u l=10u
XB3 b_3 b2 vss rppd w=2u l=10u

* Dummies: the units D at both row ends, both heads on vss
XD0 vss vss vss rppd w=2u l=10u
XD1 vss vss vss rppd w=2u l=10u
.ends
