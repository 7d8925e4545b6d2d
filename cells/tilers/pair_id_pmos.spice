* Interdigitated PMOS test pair

.subckt pair_id_pmos da db ga gb s vdd
XA0 da ga s vdd sg13_hv_pmos w=5u l=1u ng=2
XA1 da ga s vdd sg13_hv_pmos w=5u l=1u ng=2
XA2 da ga s vdd sg13_hv_pmos w=5u l=1u ng=2
XA3 da ga s vdd sg13_hv_pmos w=5u l=1u ng=2
XB0 db gb s vdd sg13_hv_pmos w=5u l=1u ng=2
XB1 db gb s vdd sg13_hv_pmos w=5u l=1u ng=2
XB2 db gb s vdd sg13_hv_pmos w=5u l=1u ng=2
XB3 db gb s vdd sg13_hv_pmos w=5u l=1u ng=2

* Dummies: the two end fingers of each unit, 16 fingers of 2.5 um on s, and
* the dummy units D at both row ends, each 4 fingers of 2.5 um on s
XE s s s vdd sg13_hv_pmos w=40u l=1u ng=16
XD0 s s s vdd sg13_hv_pmos w=10u l=1u ng=4
XD1 s s s vdd sg13_hv_pmos w=10u l=1u ng=4
.ends
