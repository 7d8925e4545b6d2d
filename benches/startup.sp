* Preamplifier start-up from a supply ramp

.include $ROOT/benches/preamp_setup.inc

* Gate joined to ant
Vprobe ant gate 0

Xdut ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp

* Gear integration, because the trapezoidal rule stalls on a timestep too small at the
* antenna diode
.option method=gear

* Ramp time and record length for the control block
.csparam ramp = {supply_ramp}
.csparam record = {supply_ramp + 1.49m}

.control
* Keep the working point that the first block left as the final values
let final_idd_ma = -(i(vdd) + i(vdd_in) + i(vdd_out)) * 1e3
let final_idd_in_ma = -i(vdd_in) * 1e3
let final_ant_v = v(ant)
let final_out_v = v(out)
let final_iref_ua = @n.xdut.xmnn.nsg13_hv_nmos[ids] * 1e6
set working = $curplot
echo "final_idd_ma = $&final_idd_ma"
echo "final_idd_in_ma = $&final_idd_in_ma"
echo "final_ant_v = $&final_ant_v"
echo "final_out_v = $&final_out_v"
echo "final_iref_ua = $&final_iref_ua"
if final_iref_ua lt 1
  echo "Error: the working point's reference current is near zero"
end

* Ramp every supply pin from 0 V. The transient starts from the operating point with every
* source at 0 V, and every start level of the nodeset goes to 0 V for it
alterparam supply_from = 0
foreach net cb cd din dip drive ed fd fe fep fgb gate_p gn gp itl latch latchb mzn mzp nc nfo nfs np nr pc pgb pl1 ptl ptt ql1 rbm rd rep rl1 rtl sa sl1 stl su tmr vabn vabp vbn vbna vbp vbpa vc vc0 vcn vcp vcp2 vl1 vmid vpr vrb vrbm vrg vs vtl w x xr ant gate out
  alterparam start_$net = 0
end
reset

* Run the transient with the default gmin, because at 1e-14 S the kit's antenna diode stalls
* the step control within microseconds of the ramp. An absolute current tolerance of 1e-14 A
* lets Newton's method judge the diodes' femtoampere currents. Each attempt is capped at a
* count of time points: the longest complete record takes about 3200, and a run that crawls
* on a timestep near 1e-13 s is cut there. A run that stops early is retried, first with the
* default relative tolerance and a finer node voltage tolerance, then with both at default.
option gmin=1e-12 abstol=1e-14
set done = 0
foreach attempt 1 2 3
  if $done eq 0
    if $attempt eq 1
      option reltol=1e-4
    end
    if $attempt eq 2
      option reltol=1e-3 vntol=1e-7
    end
    if $attempt eq 3
      option vntol=1e-6
    end
    stop after 4000
    tran 1u $&record
    let stop_time = time[length(time) - 1]
    if stop_time ge record - 1u
      set done = $attempt
    else
      echo "note: attempt $attempt stopped at $&stop_time s"
    end
  end
end
if $done eq 0
  echo "Error: the transient stopped before the end of the record in each of 3 attempts"
  quit 1
end
echo "attempt = $done"
let supply = v(vdd)[length(time) - 1]
let half = supply / 2

* Points outside the window: supply current off by more than 5 %, out within 0.5 V of
* a rail, or the precharge switch still closed
let idd_ma = -(i(vdd) + i(vdd_in) + i(vdd_out)) * 1e3
let outside = (abs(idd_ma - {$working}.final_idd_ma) gt 0.05 * {$working}.final_idd_ma) + (v(out) lt 0.5) + (v(out) gt supply - 0.5)
let outside = outside + (v(xdut.latch) lt half)

* Find the last point outside the window and the first point with the latch open
let points = length(time)
let last = points - 1
let index = last
while index ge 0
  if outside[index] gt 0
    break
  end
  let index = index - 1
end
if index lt last
  let settle_us = (time[index + 1] - ramp) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  let settled = 1
else
  let settle_us = (time[last] - ramp) * 1e6
  let settled = 0
end

let index = 0
let latch_open_us = -1
while index lt points
  if v(xdut.latch)[index] gt half
    let latch_open_us = (time[index] - ramp) * 1e6
    break
  end
  let index = index + 1
end

* End of the record, and the drift of ant over its last 100 us
let end_idd_ma = idd_ma[last]
let end_idd_in_ma = -i(vdd_in)[last] * 1e3
let end_ant_v = v(ant)[last]
let end_out_v = v(out)[last]
let index = last
while (index gt 0) and (time[index] gt time[last] - 100u)
  let index = index - 1
end
let ant_drift_mv_per_ms = (v(ant)[last] - v(ant)[index]) / (time[last] - time[index])
let end_ant_error_mv = (end_ant_v - {$working}.final_ant_v) * 1e3
let end_idd_in_error_pct = (end_idd_in_ma / {$working}.final_idd_in_ma - 1) * 100

echo "settle_us = $&settle_us"
echo "settled = $&settled"
echo "latch_open_us = $&latch_open_us"
echo "end_idd_ma = $&end_idd_ma"
echo "end_idd_in_ma = $&end_idd_in_ma"
echo "end_ant_v = $&end_ant_v"
echo "end_out_v = $&end_out_v"
echo "end_ant_error_mv = $&end_ant_error_mv"
echo "end_idd_in_error_pct = $&end_idd_in_error_pct"
echo "ant_drift_mv_per_ms = $&ant_drift_mv_per_ms"
.endc
.end
