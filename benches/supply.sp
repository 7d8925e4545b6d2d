* Preamplifier supply currents and operating point

.include $ROOT/benches/preamp_setup.inc

* Gate joined to ant
Vprobe ant gate 0

Xdut ant gate out trim0 trim1 trim2 trim3 vdd_in vdd vdd_out vss preamp

.control
* Read the operating point that the first block left, at the corner with the chosen code

* Supply pins
let idd_in_ma = -i(vdd_in) * 1e3
let idd_vdd_ma = -i(vdd) * 1e3
let iq_out_ma = -i(vdd_out) * 1e3
let idd_ma = idd_in_ma + idd_vdd_ma + iq_out_ma

* Levels
let out_v = v(out)
let drive_v = v(xdut.drive)
let v_ant_v = v(ant)
let gate_p_v = v(xdut.gate_p)
let ref_v = v(xdut.cb)

* Input devices and reference
let iref_ua = @n.xdut.xmnn.nsg13_hv_nmos[ids] * 1e6
let id_n_ma = @n.xdut.xmin.nsg13_hv_nmos[ids] * 1e3
let gm_n_ms = @n.xdut.xmin.nsg13_hv_nmos[gm] * 1e3
let gm_p_ms = @n.xdut.xmip.nsg13_hv_pmos[gm] * 1e3
let cgg_n_pf = @n.xdut.xmin.nsg13_hv_nmos[cgg] * 1e12
let cgg_p_pf = @n.xdut.xmip.nsg13_hv_pmos[cgg] * 1e12
let sat_n = @n.xdut.xmin.nsg13_hv_nmos[vds] / @n.xdut.xmin.nsg13_hv_nmos[vdss]
let sat_p = @n.xdut.xmip.nsg13_hv_pmos[vds] / @n.xdut.xmip.nsg13_hv_pmos[vdss]

* Output devices
let gm_on_ms = @n.xdut.xmon.nsg13_hv_nmos[gm] * 1e3
let gm_op_ms = @n.xdut.xmop.nsg13_hv_pmos[gm] * 1e3

echo "idd_ma = $&idd_ma"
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
echo "cgg_n_pf = $&cgg_n_pf"
echo "cgg_p_pf = $&cgg_p_pf"
echo "gm_on_ms = $&gm_on_ms"
echo "gm_op_ms = $&gm_op_ms"
echo "sat_n = $&sat_n"
echo "sat_p = $&sat_p"
.endc
.end
