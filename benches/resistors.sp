* Resistor ratio at equal currents

.param itest=100u
.csparam itest={itest}

* Supply and the array under test
Vdd vdd 0 {vdd}
Xdut a1 a2 b1 b2 0 res_array_8

* Equal currents into the first end of each resistor
Ia vdd a1 {itest}
Ib vdd b1 {itest}

* Last ends held at ground through their ports
Vlow_a a2 0 0
Vlow_b b2 0 0

* Tight tolerances, because the ratio error is far below a percent
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
op
let r_a_ohm = (v(a1) - v(a2)) / itest
let r_b_ohm = (v(b1) - v(b2)) / itest
let ratio_error_pct = abs(r_a_ohm / r_b_ohm - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
echo "r_a_ohm = $&r_a_ohm"
echo "r_b_ohm = $&r_b_ohm"
.endc
.end
