* Mirror ratio at equal drain voltages

.param iref=10u

* Supply and the mirror under test
Vdd vdd 0 {vdd}
Xdut in out 0 0 mirror_1to4_nmos

* Reference current, sensed on its way into the mirror
Iref vdd in_feed {iref}
Vsense_ref in_feed in 0

* Output drain held at the reference drain voltage
Eout out_feed 0 in 0 1
Vsense_out out_feed out 0

.options reltol=1e-5 abstol=1e-14

.control
op
let i_ref = i(vsense_ref)
let i_out = i(vsense_out)
let current_ratio = i_out / i_ref
let ratio_error_pct = abs(current_ratio / 4 - 1) * 100
let i_ref_ua = i_ref * 1e6
let i_out_ua = i_out * 1e6
echo "ratio_error_pct = $&ratio_error_pct"
echo "current_ratio = $&current_ratio"
echo "i_ref_ua = $&i_ref_ua"
echo "i_out_ua = $&i_out_ua"
echo "v_in = $&v(in)"
.endc
.end
