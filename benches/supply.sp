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

* Start from the typical operating point, with the levels near vdd taken from vdd
.nodeset v(xdut.cb)=0.587 v(xdut.cd)=1.453 v(xdut.din)=0.273 v(xdut.dip)={vdd-0.307}
+ v(xdut.drive)={vdd/2} v(xdut.ed)={vdd-1.323} v(xdut.fd)=0.694 v(xdut.fe)=0.892
+ v(xdut.fep)={vdd-0.832} v(xdut.fgb)=0.626 v(xdut.gate_p)={vdd-0.832} v(xdut.gn)=0.928
+ v(xdut.gp)={vdd-0.922} v(xdut.itl)={vdd-0.376} v(xdut.latch)={vdd-0.000} v(xdut.latchb)=0.000
+ v(xdut.mzn)=0.928 v(xdut.mzp)={vdd-0.922} v(xdut.nc)=0.762 v(xdut.nfo)=0.313
+ v(xdut.nfs)={vdd-0.296} v(xdut.np)={vdd-0.920} v(xdut.nr)=0.949 v(xdut.pc)=0.601
+ v(xdut.pgb)={vdd-1.337} v(xdut.pl1)={vdd-0.955} v(xdut.ptl)=0.163 v(xdut.ptt)=1.827
+ v(xdut.ql1)=0.564 v(xdut.rbm)={vdd/2} v(xdut.rd)=0.279 v(xdut.rep)=0.698 v(xdut.rl1)=0.584
+ v(xdut.rtl)={vdd-1.410} v(xdut.sa)=0.093 v(xdut.sl1)=0.564 v(xdut.stl)=1.827 v(xdut.su)=0.695
+ v(xdut.tb0)={vdd-0.000} v(xdut.tb1)={vdd-0.000} v(xdut.tb2)={vdd-0.000} v(xdut.tb3)=0.000
+ v(xdut.tmr)={vdd-0.000} v(xdut.vabn)={vdd-1.317} v(xdut.vabp)=1.470 v(xdut.vbn)=0.761
+ v(xdut.vbna)=0.741 v(xdut.vbp)={vdd-0.982} v(xdut.vbpa)={vdd-1.253} v(xdut.vc)=0.601
+ v(xdut.vc0)=0.601 v(xdut.vcn)=1.071 v(xdut.vcp)={vdd-1.258} v(xdut.vcp2)={vdd-1.390}
+ v(xdut.vl1)=0.585 v(xdut.vmid)={vdd/2} v(xdut.vpr)=0.486 v(xdut.vrb)=1.130 v(xdut.vrbm)=1.130
+ v(xdut.vrg)=0.486 v(xdut.vs)=1.654 v(xdut.vtl)={vdd-0.707} v(xdut.w)=0.610 v(xdut.x)=0.769
+ v(xdut.xr)=0.768 v(ant)=0.694 v(gate)=0.694 v(out)={vdd/2}

.control
save all @n.xdut.xmin.nsg13_hv_nmos[gm] @n.xdut.xmip.nsg13_hv_pmos[gm]
+ @n.xdut.xmin.nsg13_hv_nmos[ids] @n.xdut.xmnn.nsg13_hv_nmos[ids]
+ @n.xdut.xmip.nsg13_hv_pmos[vds] @n.xdut.xmip.nsg13_hv_pmos[vdss]
+ @n.xdut.xmin.nsg13_hv_nmos[vds] @n.xdut.xmin.nsg13_hv_nmos[vdss]

* Reach the operating point by a DC sweep of temperature in steps of 1 C from the hot end,
* because Newton's method started at the cold corners lands in a railed state of the loops.
* The transient that ngspice falls back on is cut to 2 ns, because it runs for minutes and
* ends in a state that is no operating point.
optran 1 1 1 1n 2n 0
let tcorner = $temp
if tcorner gt 124.5
  dc temp 124 $&tcorner 1
else
  dc temp 125 $&tcorner -1
end
let last = length(v(out)) - 1
let half = v(vdd)[last] / 2

* Accept only a point at the corner's temperature with every loop near balance; a railed
* loop lies far outside the offsets that mismatch gives
let balanced = (abs(v(tsense)[last] - tcorner) lt 0.01) * (abs(v(gate)[last] - v(xdut.fd)[last]) lt 30m)
let balanced = balanced * (abs(v(xdut.rep)[last] - v(xdut.fd)[last]) lt 50m) * (abs(v(xdut.x)[last] - v(xdut.xr)[last]) lt 50m)
let balanced = balanced * (abs(v(xdut.drive)[last] - half) lt 0.2)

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
if balanced lt 0.5
  echo "Error: the operating point has a loop off balance"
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
