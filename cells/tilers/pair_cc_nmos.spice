* Common-centroid NMOS test pair

.subckt pair_cc_nmos da db ga gb s vss
XA0 da ga s vss sg13_hv_nmos w=5u l=1u ng=2
XA1 da ga s vss sg13_hv_nmos w=5u l=1u ng=2
XA2 da ga s vss sg13_hv_nmos w=5u l=1u ng=2
XA3 da ga s vss sg13_hv_nmos w=5u l=1u ng=2
XB0 db gb s vss sg13_hv_nmos w=5u l=1u ng=2
XB1 db gb s vss sg13_hv_nmos w=5u l=1u ng=2
XB2 db gb s vss sg13_hv_nmos w=5u l=1u ng=2
XB3 db gb s vss sg13_hv_nmos w=5u l=1u ng=2

* Dummies: the two end fingers of each unit, 16 fingers of 2.5 um on s
XE s s s vss sg13_hv_nmos w=40u l=1u ng=16
.ends
