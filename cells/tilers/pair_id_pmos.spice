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
.ends
