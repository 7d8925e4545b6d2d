* 1:4 NMOS test mirror

.subckt mirror_1to4_nmos in out s vss
XR in in s vss sg13_hv_nmos w=5u l=2u ng=2
XO0 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO1 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO2 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO3 out in s vss sg13_hv_nmos w=5u l=2u ng=2

* Dummies: the two end fingers of each unit, 10 fingers of 2.5 um on s, and
* the dummy units D at both row ends, each 4 fingers of 2.5 um on s
XE s s s vss sg13_hv_nmos w=25u l=2u ng=10
XD0 s s s vss sg13_hv_nmos w=10u l=2u ng=4
XD1 s s s vss sg13_hv_nmos w=10u l=2u ng=4
.ends
