* Preamplifier output impedance with the EMF shorted and the load in place

.include $ROOT/benches/preamp_setup.inc

* Gate joined to ant
Vprobe ant gate 0

* Test current into out; the 0 V source carries the part that enters the pin,
* so that the load in parallel drops out of the figure
.param out_ac = 0
Iout 0 out dc 0 ac {out_ac}
Vpin pin out 0

Xdut ant gate pin trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp

.control
alterparam emf_ac = 0
alterparam out_ac = 1
reset
foreach frequency 10k 1meg 30meg
  ac lin 1 $frequency $frequency
  let impedance = mag(v(out) / (-i(vpin)))
  echo "zout_{$frequency}_ohm = $&impedance"
end
.endc
.end
