* Common-centroid MIM capacitor test array

.subckt cap_array_4x4 ta tb bot vss
XA0 ta bot cap_cmim w=8.2u l=8.2u
XA1 ta bot cap_cmim w=8.2u l=8.2u
XA2 ta bot cap_cmim w=8.2u l=8.2u
XA3 ta bot cap_cmim w=8.2u l=8.2u
XA4 ta bot cap_cmim w=8.2u l=8.2u
XA5 ta bot cap_cmim w=8.2u l=8.2u
XA6 ta bot cap_cmim w=8.2u l=8.2u
XA7 ta bot cap_cmim w=8.2u l=8.2u
XB0 tb bot cap_cmim w=8.2u l=8.2u
XB1 tb bot cap_cmim w=8.2u l=8.2u
XB2 tb bot cap_cmim w=8.2u l=8.2u
XB3 tb bot cap_cmim w=8.2u l=8.2u
XB4 tb bot cap_cmim w=8.2u l=8.2u
XB5 tb bot cap_cmim w=8.2u l=8.2u
XB6 tb bot cap_cmim w=8.2u l=8.2u
XB7 tb bot cap_cmim w=8.2u l=8.2u

* Dummies: the ring of 20 units around the core, both plates on bot
XD0 bot bot cap_cmim w=8.2u l=8.2u
XD1 bot bot cap_cmim w=8.2u l=8.2u
XD2 bot bot cap_cmim w=8.2u l=8.2u
XD3 bot bot cap_cmim w=8.2u l=8.2u
XD4 bot bot cap_cmim w=8.2u l=8.2u
XD5 bot bot cap_cmim w=8.2u l=8.2u
XD6 bot bot cap_cmim w=8.2u l=8.2u
XD7 bot bot cap_cmim w=8.2u l=8.2u
XD8 bot bot cap_cmim w=8.2u l=8.2u
XD9 bot bot cap_cmim w=8.2u l=8.2u
XD10 bot bot cap_cmim w=8.2u l=8.2u
XD11 bot bot cap_cmim w=8.2u l=8.2u
XD12 bot bot cap_cmim w=8.2u l=8.2u
XD13 bot bot cap_cmim w=8.2u l=8.2u
XD14 bot bot cap_cmim w=8.2u l=8.2u
XD15 bot bot cap_cmim w=8.2u l=8.2u
XD16 bot bot cap_cmim w=8.2u l=8.2u
XD17 bot bot cap_cmim w=8.2u l=8.2u
XD18 bot bot cap_cmim w=8.2u l=8.2u
XD19 bot bot cap_cmim w=8.2u l=8.2u
.ends
