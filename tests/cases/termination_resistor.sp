Brute-force output termination with an ideal controller
.temp 125
.param celsius=125
.param r_series=500
.param r_load=500
.param c_series=100n
.param c_antenna=7.7157p
.param c_feedback=3.85785p

* Antenna and integrator
Vemf emf 0 dc 0 ac 1
Cantenna emf ant {c_antenna}
Cfeedback ant int {c_feedback}
Rbias ant 0 1e12 noisy=0
Econtroller int 0 0 ant 1e6

* Series resistor, the only noise source
Rseries int out {r_series}

* The load belongs to the receiver, so it is noiseless
Cseries out load {c_series}
Rload load 0 {r_load} noisy=0

.control
ac lin 1 1e6 1e6
let gain = abs(v(load))
echo "gain_1meg = $&gain"
noise v(load) vemf lin 1 1e6 1e6
let series = inoise_spectrum
echo "en_series_1meg = $&series"
.endc
.end
