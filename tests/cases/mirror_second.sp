* Mirror ratio from two plain devices

* One reference device and one output device of four units' width
Iref vdd in 10u
Vdd vdd 0 {vdd}
XR in in 0 0 sg13_hv_nmos w=5u l=2u ng=2
XO out in 0 0 sg13_hv_nmos w=20u l=2u ng=8

* Output drain at the reference drain voltage
Eout out_feed 0 in 0 1
Vsense out_feed out 0

.control
op
let second_i_out = i(vsense)
echo "second_i_out = $&second_i_out"
echo "second_v_in = $&v(in)"
.endc
.end
