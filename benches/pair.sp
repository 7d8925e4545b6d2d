* Pair offset at equal drain currents

.param idrain=20u vdrain=1.65

* Supply and the pair under test
Vdd vdd 0 {vdd}
Xdut da db ga gb 0 0 pair_cc_nmos

* Drain currents
Ia vdd da {idrain}
Ib vdd db {idrain}

* Gate servos that hold each drain at vdrain, so that both carry idrain
Ba ga 0 v = 1.0 + 1000 * (v(da) - vdrain)
Bb gb 0 v = 1.0 + 1000 * (v(db) - vdrain)

* Tight tolerances, because the systematic offset is far below a millivolt
.options reltol=1e-5 vntol=1e-10 abstol=1e-14
.nodeset v(da)=1.65 v(db)=1.65 v(ga)=1.0 v(gb)=1.0

.control
op
let offset_uv = abs(v(ga) - v(gb)) * 1e6
let drain_error_mv = max(abs(v(da) - 1.65), abs(v(db) - 1.65)) * 1e3
echo "offset_uv = $&offset_uv"
echo "gate_a_v = $&v(ga)"
echo "drain_error_mv = $&drain_error_mv"
.endc
.end
