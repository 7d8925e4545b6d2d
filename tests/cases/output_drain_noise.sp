* Drain noise of the current-feedback output NMOS as output noise

* The device of sizing/tables/output.csv at its quiescent current at 125 C, drain at 1 V
Xn d g 0 0 sg13_hv_nmos w=77u l=3u ng=8
Vdrain d 0 1.0
Vgate g 0 dc 0 ac 1
Hout out 0 Vdrain 1

* Take the drain current noise from the output noise at 1 MHz, not from the input-referred noise
.control
dc vgate 0 2.5 0.001
meas dc bias when i(vdrain)=-0.390438m
alter vgate dc = bias
op
let second_id = abs(i(vdrain))
echo "second_id = $&second_id"
noise v(out) vgate lin 1 1e6 1e6
setplot noise1
let second_s_drain = onoise_spectrum^2
echo "second_s_drain = $&second_s_drain"
.endc
.end
