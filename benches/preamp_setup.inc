* Preamplifier surroundings, trim search and operating point

.include $ROOT/spec/antenna.spice

* Supplies, each pin on its own source; the start-up bench sets supply_from to 0, so that
* they ramp together from 0 V in a transient
.param supply_from = 1 supply_ramp = 10u
Vdd vdd 0 dc {vdd * supply_from} pwl(0 {vdd * supply_from} {supply_ramp} {vdd})
Vdd_in vdd_in 0 dc {vdd * supply_from} pwl(0 {vdd * supply_from} {supply_ramp} {vdd})
Vdd_out vdd_out 0 dc {vdd * supply_from} pwl(0 {vdd * supply_from} {supply_ramp} {vdd})
Vss vss 0 0

* Antenna; a bench that drives another point sets emf_ac to 0
.param emf_ac = 1
Vemf emf 0 dc 0 ac {emf_ac}
Ca emf ant {c_antenna}

* Receiver load, noiseless, returned to ground through the series capacitor
Cs out load 100n
Rl load 0 {r_load} noisy=0

* Trim pins, bit 0 first, ramped with the supplies; the search below sets the code
.param trim_code = 8
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8)}
Vtrim0 trim0 0 dc {vdd * trim_bit0 * supply_from} pwl(0 {vdd * trim_bit0 * supply_from} {supply_ramp} {vdd * trim_bit0})
Vtrim1 trim1 0 dc {vdd * trim_bit1 * supply_from} pwl(0 {vdd * trim_bit1 * supply_from} {supply_ramp} {vdd * trim_bit1})
Vtrim2 trim2 0 dc {vdd * trim_bit2 * supply_from} pwl(0 {vdd * trim_bit2 * supply_from} {supply_ramp} {vdd * trim_bit2})
Vtrim3 trim3 0 dc {vdd * trim_bit3 * supply_from} pwl(0 {vdd * trim_bit3 * supply_from} {supply_ramp} {vdd * trim_bit3})

* Keep gmin near a hundredth of the diode leakage at -40 C, because the default 1e-12 S
* across the diodes at ant is larger than the leakage that the pseudo-resistor carries
.option gmin=1e-14

* Start point of Newton's method, the typical operating point with the precharge latch
* open, held in parameters so that the control block can move it to a swept solution
.param start_cb=0.587 start_cd=1.453 start_din=0.273 start_dip={vdd-0.307} start_drive={vdd/2}
+ start_ed={vdd-1.323} start_fd=0.694 start_fe=0.892 start_fep={vdd-0.832} start_fgb=0.626
+ start_gate_p={vdd-0.832} start_gn=0.928 start_gp={vdd-0.922} start_itl={vdd-0.376} start_latch={vdd}
+ start_latchb=0.000 start_mzn=0.928 start_mzp={vdd-0.922} start_nc=0.762 start_nfo=0.313
+ start_nfs={vdd-0.296} start_np={vdd-0.920} start_nr=0.949 start_pc=0.601 start_pgb={vdd-1.337}
+ start_pl1={vdd-0.955} start_ptl=0.163 start_ptt=1.827 start_ql1=0.564 start_rbm={vdd/2}
+ start_rd=0.279 start_rep=0.698 start_rl1=0.584 start_rtl={vdd-1.410} start_sa=0.093
+ start_sl1=0.564 start_stl=1.827 start_su=0.695 start_tmr={vdd} start_vabn={vdd-1.317}
+ start_vabp=1.470 start_vbn=0.761 start_vbna=0.741 start_vbp={vdd-0.982} start_vbpa={vdd-1.253}
+ start_vc=0.601 start_vc0=0.601 start_vcn=1.071 start_vcp={vdd-1.258} start_vcp2={vdd-1.390}
+ start_vl1=0.585 start_vmid={vdd/2} start_vpr=0.486 start_vrb=1.130 start_vrbm=1.130
+ start_vrg=0.486 start_vs=1.654 start_vtl={vdd-0.707} start_w=0.610 start_x=0.769
+ start_xr=0.768 start_ant=0.694 start_gate=0.694 start_out={vdd/2}
.nodeset v(xdut.cb)={start_cb} v(xdut.cd)={start_cd} v(xdut.din)={start_din} v(xdut.dip)={start_dip}
+ v(xdut.drive)={start_drive} v(xdut.ed)={start_ed} v(xdut.fd)={start_fd} v(xdut.fe)={start_fe}
+ v(xdut.fep)={start_fep} v(xdut.fgb)={start_fgb} v(xdut.gate_p)={start_gate_p} v(xdut.gn)={start_gn}
+ v(xdut.gp)={start_gp} v(xdut.itl)={start_itl} v(xdut.latch)={start_latch} v(xdut.latchb)={start_latchb}
+ v(xdut.mzn)={start_mzn} v(xdut.mzp)={start_mzp} v(xdut.nc)={start_nc} v(xdut.nfo)={start_nfo}
+ v(xdut.nfs)={start_nfs} v(xdut.np)={start_np} v(xdut.nr)={start_nr} v(xdut.pc)={start_pc}
+ v(xdut.pgb)={start_pgb} v(xdut.pl1)={start_pl1} v(xdut.ptl)={start_ptl} v(xdut.ptt)={start_ptt}
+ v(xdut.ql1)={start_ql1} v(xdut.rbm)={start_rbm} v(xdut.rd)={start_rd} v(xdut.rep)={start_rep}
+ v(xdut.rl1)={start_rl1} v(xdut.rtl)={start_rtl} v(xdut.sa)={start_sa} v(xdut.sl1)={start_sl1}
+ v(xdut.stl)={start_stl} v(xdut.su)={start_su} v(xdut.tmr)={start_tmr} v(xdut.vabn)={start_vabn}
+ v(xdut.vabp)={start_vabp} v(xdut.vbn)={start_vbn} v(xdut.vbna)={start_vbna} v(xdut.vbp)={start_vbp}
+ v(xdut.vbpa)={start_vbpa} v(xdut.vc)={start_vc} v(xdut.vc0)={start_vc0} v(xdut.vcn)={start_vcn}
+ v(xdut.vcp)={start_vcp} v(xdut.vcp2)={start_vcp2} v(xdut.vl1)={start_vl1} v(xdut.vmid)={start_vmid}
+ v(xdut.vpr)={start_vpr} v(xdut.vrb)={start_vrb} v(xdut.vrbm)={start_vrbm} v(xdut.vrg)={start_vrg}
+ v(xdut.vs)={start_vs} v(xdut.vtl)={start_vtl} v(xdut.w)={start_w} v(xdut.x)={start_x}
+ v(xdut.xr)={start_xr} v(ant)={start_ant} v(gate)={start_gate} v(out)={start_out}

.control
* Choose the code at 27 C as the per-die test does, for the least gain error at 1 MHz, then
* take the operating point at the corner's temperature with that code
let tcorner = $temp
let trim_gain = vector(16)
let search_faults = 0
let trim_best = 0
let pass = 0
while pass lt 17
  if pass lt 16
    let code = pass
    let target = 27
  else
    let code = 1
    while code lt 16
      if abs(trim_gain[code]) lt abs(trim_gain[trim_best])
        let trim_best = code
      end
      let code = code + 1
    end
    let code = trim_best
    let target = tcorner
  end
  alterparam trim_code = $&code

  * Sweep the temperature from 125 C, where Newton's method reaches the balanced point
  * from the typical start, to the target, and start every later op from its last point;
  * started directly at the cold corners or with mismatch it can land with the loops railed
  if (pass eq 0) or (pass eq 16)
    reset
    if target gt 124.5
      dc temp 124 $&target 1
    else
      dc temp 125 $&target -1
    end
    let last = length(v(out)) - 1
    foreach net cb cd din dip drive ed fd fe fep fgb gate_p gn gp itl latch latchb mzn mzp nc nfo nfs np nr pc pgb pl1 ptl ptt ql1 rbm rd rep rl1 rtl sa sl1 stl su tmr vabn vabp vbn vbna vbp vbpa vc vc0 vcn vcp vcp2 vl1 vmid vpr vrb vrbm vrg vs vtl w x xr
      let value = v(xdut.$net)[last]
      alterparam start_$net = $&value
    end
    foreach net ant gate out
      let value = v($net)[last]
      alterparam start_$net = $&value
    end
  end
  reset
  if pass lt 16
    option temp=27
  end
  op

  * Count the loops off balance; a railed loop lies far outside the offsets of mismatch
  let half = v(vdd) / 2
  let loops_off = (abs(v(gate) - v(xdut.fd)) gt 30m) + (abs(v(xdut.rep) - v(xdut.fd)) gt 50m)
  let loops_off = loops_off + (abs(v(xdut.x) - v(xdut.xr)) gt 50m) + (abs(v(xdut.drive) - half) gt 0.2)
  let latch_v = v(xdut.latch)
  let latch_open = latch_v gt half

  if pass lt 16
    let search_faults = search_faults + loops_off + 1 - latch_open
    ac lin 1 1meg 1meg
    let point_gain = db(v(load)) - db(v(emf))
    let trim_gain[pass] = point_gain
  end
  let pass = pass + 1
end

let trim_code = trim_best
let trim_gain_27c_db = trim_gain[trim_best]
echo "trim_code = $&trim_code"
echo "trim_gain_27c_db = $&trim_gain_27c_db"
echo "latch_open = $&latch_open"
echo "latch_v = $&latch_v"
if search_faults gt 0
  echo "Error: the trim search at 27 C met an operating point off balance or with the switch closed"
end
if loops_off gt 0
  echo "Error: the operating point has a loop off balance"
end
if latch_open lt 0.5
  echo "Error: the precharge switch is closed at the operating point"
end
.endc
