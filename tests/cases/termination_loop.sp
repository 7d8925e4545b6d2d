Brute-force output termination with a finite loop gain
.temp 125
.param celsius=125
.param r_series=500
.param r_load=500
.param c_series=100n
.param c_antenna=7.7157p
.param c_feedback=3.85785p
.param gain_first=300
.param gm_output=1m
.param s_output=4.1e-22
.csparam gain_first={gain_first}

* Antenna and integrator
Vemf emf 0 dc 0 ac 1
Cantenna emf ant {c_antenna}
Cfeedback ant int {c_feedback}
Rbias ant 0 1e12 noisy=0

* Controller, a flat first stage and a transconductance output stage
Efirst ctl 0 0 ant {gain_first}
Goutput 0 int ctl 0 {gm_output}
Rhold int 0 1e12 noisy=0

* Output devices' drain noise S_n + S_p, copied into the stage output
Vnoise nout 0 0
Rnoise nout 0 {4 * 1.380649e-23 * (celsius + 273.15) / s_output}
Fnoise 0 int Vnoise 1

* Series resistor, noiseless here, and the receiver's noiseless load
Rseries int out {r_series} noisy=0
Cseries out load {c_series}
Rload load 0 {r_load} noisy=0

* Open copy of the loop for its gain
Vtest ctl2 0 dc 0 ac 1
Goutput2 0 int2 ctl2 0 {gm_output}
Rhold2 int2 0 1e12 noisy=0
Cfeedback2 ant2 int2 {c_feedback}
Cantenna2 ant2 0 {c_antenna}
Rbias2 ant2 0 1e12 noisy=0
Rseries2 int2 out2 {r_series} noisy=0
Cseries2 out2 load2 {c_series}
Rload2 load2 0 {r_load} noisy=0

.control
ac lin 1 1e6 1e6
let gain = abs(v(load))
let loop = gain_first * abs(v(ant2))
echo "gain_1meg = $&gain"
echo "loop_gain_1meg = $&loop"
noise v(load) vemf lin 1 1e6 1e6
let devices = inoise_spectrum
echo "en_devices_1meg = $&devices"
.endc
.end
