* Capacitor ratio at 1 MHz

* Array under test, both top plates at AC ground through sense sources
* The shared plate sits at vdd, the largest bias it sees in a circuit. The
* kit's cap_cmim has no voltage coefficient, so the figures do not move with it.
Xdut ta tb bot 0 cap_array_4x4
Vdrive bot 0 dc {vdd} ac 1
Vsense_a ta 0 dc 0
Vsense_b tb 0 dc 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let c_a_ff = imag(i(vsense_a)) / omega * 1e15
let c_b_ff = imag(i(vsense_b)) / omega * 1e15
let ratio_error_pct = abs(c_a_ff / c_b_ff - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
echo "c_a_ff = $&c_a_ff"
echo "c_b_ff = $&c_b_ff"
.endc
.end
