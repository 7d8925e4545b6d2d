* Preamplifier supply currents and operating point

.include $ROOT/spec/antenna.spice

* Supplies, each pin on its own source
Vdd vdd 0 {vdd}
Vdd_in vdd_in 0 {vdd}
Vdd_out vdd_out 0 {vdd}

* Antenna with the EMF at rest, and gate joined to ant
Vemf emf 0 0
Ca emf ant {c_antenna}
Vprobe ant gate 0

* Receiver load, returned to ground through the series capacitor
Cs out load 100n
Rl load 0 {r_load} noisy=0

* Middle trim code, 1000
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}

Xdut ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp
Vss vss 0 0

* Temperature of each point of the sweep below
Btemp tsense 0 v=temper

* Keep gmin near a hundredth of the diode leakage at -40 C, because the default 1e-12 S
* across the diodes at ant is larger than the leakage that the pseudo-resistor carries
.option gmin=1e-14

* Start from the open precharge switch and the loops near balance
.nodeset v(xdut.latch)={vdd} v(xdut.latchb)=0 v(xdut.tmr)={vdd}
+ v(xdut.vbp)={vdd-1.1} v(xdut.vbpa)={vdd-1.1} v(xdut.vbn)=0.75 v(xdut.vbna)=0.75
+ v(ant)=0.7 v(gate)=0.7 v(xdut.fd)=0.7 v(xdut.rep)=0.7 v(xdut.fe)=0.9
+ v(xdut.vrg)=0.45 v(xdut.vpr)=0.45 v(xdut.vrb)=1.15 v(xdut.vrbm)=1.15
+ v(xdut.vc)=0.7 v(xdut.vc0)=0.7 v(xdut.pc)=0.7
+ v(xdut.x)=0.8 v(xdut.xr)=0.8 v(xdut.fep)={vdd-0.9} v(xdut.gate_p)={vdd-0.9}
+ v(xdut.drive)={vdd/2} v(out)={vdd/2} v(xdut.gp)={vdd-0.9} v(xdut.gn)=0.85 v(xdut.vs)=1.2

.control
save all @n.xdut.xmin.nsg13_hv_nmos[gm] @n.xdut.xmip.nsg13_hv_pmos[gm]
+ @n.xdut.xmin.nsg13_hv_nmos[ids] @n.xdut.xmnn.nsg13_hv_nmos[ids]
+ @n.xdut.xmip.nsg13_hv_pmos[vds] @n.xdut.xmip.nsg13_hv_pmos[vdss]
+ @n.xdut.xmin.nsg13_hv_nmos[vds] @n.xdut.xmin.nsg13_hv_nmos[vdss]

* Reach the operating point by a DC sweep of temperature in steps of 1 C, because Newton's
* method started at the corner itself often lands in a railed state of the loops. A start that
* does not converge leaves a loop railed, far outside the offsets that mismatch gives, so the
* next start temperature is tried. The
* transient that ngspice falls back on is cut to 1 ns, because it runs for minutes and ends
* in a state that is no operating point.
optran 1 1 1 1n 2n 0
let tcorner = $temp
let balanced = 0
foreach start 125 124 80 60
  if balanced eq 0
    if abs($start - tcorner) gt 0.5
      let tstep = (tcorner - $start) / abs(tcorner - $start)
      dc temp $start $&tcorner $&tstep
      let last = length(v(out)) - 1
      let half = v(vdd)[last] / 2
      let balanced = (abs(v(tsense)[last] - tcorner) lt 0.01) * (abs(v(gate)[last] - v(xdut.fd)[last]) lt 30m)
      let balanced = balanced * (abs(v(xdut.rep)[last] - v(xdut.fd)[last]) lt 50m) * (abs(v(xdut.x)[last] - v(xdut.xr)[last]) lt 50m)
      let balanced = balanced * (abs(v(xdut.drive)[last] - half) lt 0.2)
      let op_start_c = $start
    end
  end
end

* Supply pins
let idd_in_ma = -i(vdd_in)[last] * 1e3
let idd_vdd_ma = -i(vdd)[last] * 1e3
let iq_out_ma = -i(vdd_out)[last] * 1e3
let idd_ma = idd_in_ma + idd_vdd_ma + iq_out_ma

* Levels
let out_v = v(out)[last]
let drive_v = v(xdut.drive)[last]
let v_ant_v = v(ant)[last]
let gate_p_v = v(xdut.gate_p)[last]
let ref_v = v(xdut.cb)[last]
let latch_v = v(xdut.latch)[last]
let latch_open = latch_v gt half
let trim_code = (v(trim0)[last] gt half) + 2 * (v(trim1)[last] gt half) + 4 * (v(trim2)[last] gt half) + 8 * (v(trim3)[last] gt half)

* Input devices and reference
let iref_ua = @n.xdut.xmnn.nsg13_hv_nmos[ids][last] * 1e6
let id_n_ma = @n.xdut.xmin.nsg13_hv_nmos[ids][last] * 1e3
let gm_n_ms = @n.xdut.xmin.nsg13_hv_nmos[gm][last] * 1e3
let gm_p_ms = @n.xdut.xmip.nsg13_hv_pmos[gm][last] * 1e3
let sat_n = @n.xdut.xmin.nsg13_hv_nmos[vds][last] / @n.xdut.xmin.nsg13_hv_nmos[vdss][last]
let sat_p = @n.xdut.xmip.nsg13_hv_pmos[vds][last] / @n.xdut.xmip.nsg13_hv_pmos[vdss][last]

echo "trim_code = $&trim_code"
echo "latch_open = $&latch_open"
echo "latch_v = $&latch_v"
echo "op_start_c = $&op_start_c"
if balanced lt 0.5
  echo "Error: no start temperature gave an operating point with the loops at balance"
else
  if latch_open lt 0.5
    echo "Error: the precharge switch is closed at the operating point"
  else
    echo "idd_ma = $&idd_ma"
  end
end
echo "idd_in_ma = $&idd_in_ma"
echo "idd_vdd_ma = $&idd_vdd_ma"
echo "iq_out_ma = $&iq_out_ma"
echo "out_v = $&out_v"
echo "drive_v = $&drive_v"
echo "v_ant_v = $&v_ant_v"
echo "gate_p_v = $&gate_p_v"
echo "ref_v = $&ref_v"
echo "iref_ua = $&iref_ua"
echo "id_n_ma = $&id_n_ma"
echo "gm_n_ms = $&gm_n_ms"
echo "gm_p_ms = $&gm_p_ms"
echo "sat_n = $&sat_n"
echo "sat_p = $&sat_p"
.endc
.end
