* Generator case: a cap_cmim and a cap_cmim dummy with both plates on bot

.subckt cdl_cmim top bot
XC top bot cap_cmim w=2u l=2u
XD bot bot cap_cmim w=2u l=2u
.ends
