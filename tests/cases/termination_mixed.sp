Mixed output termination, a series resistor and current feedback, with an ideal controller
.temp 125
.param celsius=125
.param z_out=500
.param r_series=200
.param r_load=500
.param c_series=100n
.param ratio=3
.param c_antenna=7.7157p
.param c_feedback=3.85785p
.param c_replica=2.31471p
.param s_output=4.1e-22

* Antenna and integrator around the stage node
Vemf emf 0 dc 0 ac 1
Cantenna emf ant {c_antenna}
Cfeedback ant drive {c_feedback}
Creplica ant sense {c_replica}
Rbias ant 0 1e12 noisy=0

* Controller and output devices as an ideal transconductance
Econtroller ctl 0 0 ant 1e6
Goutput 0 stage ctl 0 1
Vsignal stage drive 0
Rhold drive 0 1e12 noisy=0

* Output devices' drain noise S_n + S_p into the stage node, unseen by the replicas
Voutput nout 0 0
Routput nout 0 {4 * 1.380649e-23 * (celsius + 273.15) / s_output}
Foutput 0 drive Voutput 1

* Replicas, a noiseless copy of the signal current over N into the sense resistor,
* which sets the feedback part Z_out - R_b
Freplica 0 sense Vsignal {1 / ratio}
Vreplica nreplica 0 0
Rreplica nreplica 0 {ratio * 4 * 1.380649e-23 * (celsius + 273.15) / s_output}
Fnreplica 0 sense Vreplica 1
Rsense sense 0 {ratio * (z_out - r_series) * c_feedback / c_replica}

* Series resistor between the stage node and the out pin
Rseries drive out {r_series}

* Probe for Z_out, off during the noise runs
Iprobe 0 out dc 0 ac 0

* The load belongs to the receiver, so it is noiseless
Vload out outload 0
Cseries outload load {c_series}
Rload load 0 {r_load} noisy=0

.control
ac lin 1 1e6 1e6
let gain = abs(v(load))
echo "gain_1meg = $&gain"
noise v(load) vemf lin 1 1e6 1e6
let total = inoise_spectrum
echo "en_total_1meg = $&total"

* Run each source alone
alter routput noisy=0
alter rreplica noisy=0
alter rsense noisy=0
noise v(load) vemf lin 1 1e6 1e6
let series = inoise_spectrum
echo "en_series_1meg = $&series"
alter rseries noisy=0
alter rsense noisy=1
noise v(load) vemf lin 1 1e6 1e6
let sense = inoise_spectrum
echo "en_sense_1meg = $&sense"
alter rsense noisy=0
alter routput noisy=1
noise v(load) vemf lin 1 1e6 1e6
let output = inoise_spectrum
echo "en_output_1meg = $&output"
alter routput noisy=0
alter rreplica noisy=1
noise v(load) vemf lin 1 1e6 1e6
let replica = inoise_spectrum
echo "en_replica_1meg = $&replica"

* Drive out alone and de-embed the load branch
alter @vemf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1e6 1e6
let zpin = abs(v(out) / (1 - i(vload)))
echo "zout_1meg = $&zpin"
.endc
.end
