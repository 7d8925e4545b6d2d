* Preamplifier gain and band edges from the antenna EMF to the load

.include $ROOT/benches/preamp_setup.inc

* Gate joined to ant
Vprobe ant gate 0

Xdut ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp

.control
* Gain of the chosen code at the corner's temperature
ac dec 50 1 10g
let gain = db(v(load)) - db(v(emf))
meas ac gain_1meg_db find gain at=1meg
let edge = gain_1meg_db - 3

* Search each edge outwards from 1 MHz, because a search from below stops at a
* low-frequency peak of the slow loops
meas ac f_low when gain=edge to=1meg cross=last
meas ac f_high when gain=edge from=1meg cross=1
let f_low_khz = f_low / 1e3
let f_high_mhz = f_high / 1e6
echo "f_low_khz = $&f_low_khz"
echo "f_high_mhz = $&f_high_mhz"

* Highest gain above the gain at 1 MHz, below 1 MHz down to the lower edge and above
* 1 MHz up to the upper edge
let f = real(frequency)
let peak_db = 0
let peak_khz = 1e3
let peak_high_db = 0
let peak_high_mhz = 1
let index = 0
while index lt length(f)
  let rise = gain[index] - gain_1meg_db
  if f[index] gt f_low and f[index] lt 1e6 and rise gt peak_db
    let peak_db = rise
    let peak_khz = f[index] / 1e3
  end
  if f[index] gt 1e6 and f[index] lt f_high and rise gt peak_high_db
    let peak_high_db = rise
    let peak_high_mhz = f[index] / 1e6
  end
  let index = index + 1
end
echo "peak_db = $&peak_db"
echo "peak_khz = $&peak_khz"
echo "peak_high_db = $&peak_high_db"
echo "peak_high_mhz = $&peak_high_mhz"

* Middle code at the corner's temperature, for the untrimmed spread
alterparam trim_code = 8
reset
ac lin 1 1meg 1meg
let point_gain = db(v(load)) - db(v(emf))
let gain_mid_db = point_gain
echo "gain_mid_db = $&gain_mid_db"
.endc
.end
