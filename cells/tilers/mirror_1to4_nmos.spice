* 1:4 NMOS test mirror

.subckt mirror_1to4_nmos in out s vss
XR in in s vss sg13_hv_nmos w=5u l=2u ng=2
XO0 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO1 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO2 out in s vss sg13_hv_nmos w=5u l=2u ng=2
XO3 out in s vss sg13_hv_nmos w=5u l=2u ng=2
.ends
