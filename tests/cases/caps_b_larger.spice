* Test array with 7 A units and 8 B units

.subckt cap_array_4x4 ta tb bot vss
XA0 ta bot cap_cmim w=8.2u l=8.2u
XA1 ta bot cap_cmim w=8.2u l=8.2u
XA2 ta bot cap_cmim w=8.2u l=8.2u
XA3 ta bot cap_cmim w=8.2u l=8.2u
XA4 ta bot cap_cmim w=8.2u l=8.2u
XA5 ta bot cap_cmim w=8.2u l=8.2u
XA6 ta bot cap_cmim w=8.2u l=8.2u
XB0 tb bot cap_cmim w=8.2u l=8.2u
XB1 tb bot cap_cmim w=8.2u l=8.2u
XB2 tb bot cap_cmim w=8.2u l=8.2u
XB3 tb bot cap_cmim w=8.2u l=8.2u
XB4 tb bot cap_cmim w=8.2u l=8.2u
XB5 tb bot cap_cmim w=8.2u l=8.2u
XB6 tb bot cap_cmim w=8.2u l=8.2u
XB7 tb bot cap_cmim w=8.2u l=8.2u
.ends
