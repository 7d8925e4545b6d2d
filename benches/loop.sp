* Preamplifier return ratio through a Tian probe between gate and ant

.include $ROOT/benches/preamp_setup.inc

* Probe: a series voltage source from gate to ant and a current into gate, each driven
* in its own run; at DC both are zero and gate is joined to ant
.param probe_v = 0
.param probe_i = 0
Vprobe gate ant dc 0 ac {probe_v}
Iprobe 0 gate dc 0 ac {probe_i}

Xdut ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp

.control
* Voltage injection
alterparam emf_ac = 0
alterparam probe_v = 1
reset
ac dec 50 10m 10g
let voltage_ratio = -v(ant) / v(gate)
set voltage_plot = $curplot

* Current injection; i(vprobe) is the part that flows on into the ant side
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 50 10m 10g
let current_ratio = i(vprobe) / (1 - i(vprobe))

* Return ratio, positive where the loop is negative
let t = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let t_db = db(t)
let f = real(frequency)

* Loop gain at 1 MHz
meas ac loop_gain_1meg_db find t_db at=1meg

* Margin at every 0 dB crossing, from the phase of T wrapped to -180..180 degrees, and
* every pass of T across the negative real axis left of -1, counted with its sense; a
* loop whose gain stays above 0 dB through -180 degrees has no crossing to show it
let t_re = real(t)
let t_im = imag(t)
let crossings = 0
let encirclements = 0
let phase_margin_deg = 360
let index = 1
let points = length(f)
while index lt points
  if (t_db[index - 1] ge 0) ne (t_db[index] ge 0)
    let share = t_db[index - 1] / (t_db[index - 1] - t_db[index])
    let at_crossing = t[index - 1] + share * (t[index] - t[index - 1])
    let crossing_hz = f[index - 1] * (f[index] / f[index - 1]) ^ share
    let phase = ph(at_crossing) * 180 / pi
    let margin = 180 - abs(phase)
    let crossings = crossings + 1
    echo "crossing_{$&crossings}_hz = $&crossing_hz"
    echo "margin_{$&crossings}_deg = $&margin"
    if margin lt phase_margin_deg
      let phase_margin_deg = margin
    end
  end
  if (t_im[index - 1] ge 0) ne (t_im[index] ge 0)
    let share = t_im[index - 1] / (t_im[index - 1] - t_im[index])
    if t_re[index - 1] + share * (t_re[index] - t_re[index - 1]) lt -1
      let encirclements = encirclements + (t_im[index] gt t_im[index - 1]) - (t_im[index] lt t_im[index - 1])
    end
  end
  let index = index + 1
end
echo "encirclements = $&encirclements"
if crossings lt 1
  echo "Error: the return ratio does not cross 0 dB between 10 mHz and 10 GHz"
else
  echo "phase_margin_deg = $&phase_margin_deg"

  * Check the sign at the highest crossing, where a negative loop lags and a positive one
  * leads; elsewhere the phase can pass 90 degrees either way in a healthy loop
  let phase_top_deg = phase
  echo "phase_top_deg = $&phase_top_deg"
  if phase_top_deg ge 0
    echo "Error: the return ratio leads at its highest 0 dB crossing, so the loop through C_f is positive"
  end
end
if encirclements ne 0
  echo "Error: the return ratio passes the negative real axis left of -1 with no pass back, so the loop is unstable"
end
.endc
.end
