# Small-signal hand figures

import math
import re

import pytest

from sizing import operating, smallsignal
from sizing.antenna import monopole_capacitance

MODELS = smallsignal.spice.MODELS

NETLIST = """.subckt preamp ant gate out
XCc gate gate_p cap_cmim w=30u l=30u m=12
XCf ant drive cap_cmim w=8.2u l=8.2u m=31
XCt0 ant t0 cap_cmim w=8.2u l=8.2u m=1
XCt1 ant t1 cap_cmim w=8.2u l=8.2u m=2
XCt2 ant t2 cap_cmim w=8.2u l=8.2u m=4
XCt3 ant t3 cap_cmim w=8.2u l=8.2u m=8
XCmp drive mzp cap_cmim w=20u l=20u m=11
XCmn drive mzn cap_cmim w=20u l=20u m=11
XRb1 drive rbm vss rppd w=10u l=9.4u m=1 b=0
XRb2 rbm out vss rppd w=10u l=9.4u m=1 b=0
.ends
"""

UNIT_8U2 = 1.5e-15 * 8.2 * 8.2 + 40e-18 * 4 * 8.2
RB_UNIT = 260 * 9.4 / 10.006 + 2 * 35 / 10

OPERATING_POINT = {"gm_n_ms": 26.9, "gm_p_ms": 12.4, "cgg_n_pf": 1.93, "cgg_p_pf": 1.48,
                   "gm_on_ms": 2.8, "gm_op_ms": 2.7, "trim_code": 7}


def test_kit_constants_match_the_model_files():
    corner_cap = (MODELS / "cornerCAP.lib").read_text()
    capacitors = (MODELS / "capacitors_mod.lib").read_text()
    resistors = (MODELS / "resistors_mod.lib").read_text()
    corner_res = (MODELS / "cornerRES.lib").read_text()
    typical_cap = corner_cap.split(".LIB cap_typ")[1]
    assert float(re.search(r"cap_carea\s*=\s*(\S+)", typical_cap).group(1)) == smallsignal.MIM_AREA
    assert float(re.search(r"CJSW=(\S+)\)", capacitors).group(1)) == smallsignal.MIM_EDGE
    typical_res = corner_res.split(".LIB res_typ")[1]
    assert float(re.search(r"rsh_rppd\s*=\s*(\S+)", typical_res).group(1)) == smallsignal.SHEET_RPPD
    rppd = resistors.split(".subckt rppd")[1]
    assert float(re.search(r"weff=w\+(\S+)e-6", rppd).group(1)) == smallsignal.RPPD_WIDTH_OFFSET
    assert float(re.search(r"rzspec=(\S+)e-6", rppd).group(1)) == smallsignal.RPPD_HEAD


@pytest.mark.parametrize("code, units", [(0, 31), (5, 36), (7, 38), (8, 39), (15, 46)])
def test_feedback_capacitance_counts_the_set_bits(code, units):
    assert smallsignal.feedback_capacitance(NETLIST, code) == pytest.approx(units * UNIT_8U2, rel=1e-9)


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_feedback_capacitance_refuses_other_codes(code):
    with pytest.raises(smallsignal.HandCheckError):
        smallsignal.feedback_capacitance(NETLIST, code)


def test_output_resistance_of_the_two_units():
    assert smallsignal.output_resistance(NETLIST) == pytest.approx(2 * RB_UNIT, rel=1e-9)


def test_gain_by_hand():
    antenna = monopole_capacitance(0.5, 0.005)
    expected = 20 * math.log10(antenna * 500 / (38 * UNIT_8U2 * (2 * RB_UNIT + 500)))
    assert smallsignal.gain_db(NETLIST, 7) == pytest.approx(expected, abs=1e-9)
    assert smallsignal.gain_db(NETLIST, 7) == pytest.approx(-0.077, abs=0.001)


def test_unity_gain_by_hand():
    coupling = 12 * (1.5e-15 * 900 + 40e-18 * 120)
    miller = 22 * (1.5e-15 * 400 + 40e-18 * 80)
    share = coupling / (coupling + 1.48e-12)
    beta = 38 * UNIT_8U2 / (monopole_capacitance(0.5, 0.005) + 38 * UNIT_8U2 + 1.93e-12 + share * 1.48e-12)
    output_gain = 5.5e-3 * (2 * RB_UNIT + 500)
    expected = beta * (26.9e-3 + share * 12.4e-3) / (2 * math.pi * miller) * output_gain / (1 + output_gain)
    assert smallsignal.unity_gain_hz(NETLIST, 7, OPERATING_POINT) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["gm_n_ms", "cgg_p_pf", "gm_op_ms"])
def test_unity_gain_needs_every_figure(name):
    point = dict(OPERATING_POINT)
    del point[name]
    with pytest.raises(smallsignal.HandCheckError, match=name):
        smallsignal.unity_gain_hz(NETLIST, 7, point)
    point[name] = 0.0
    with pytest.raises(smallsignal.HandCheckError, match=name):
        smallsignal.unity_gain_hz(NETLIST, 7, point)


@pytest.mark.parametrize("text", [
    NETLIST.replace("XCf ant drive cap_cmim w=8.2u", "XCf ant drive cap_cmim w=8.2x"),
    NETLIST.replace("XRb2 rbm out vss rppd w=10u l=9.4u", "XRb2 rbm out vss rppd w=10u"),
    NETLIST.replace("XCt3", "XCt9"),
    "",
])
def test_garbled_or_missing_instances_fail(text):
    with pytest.raises(smallsignal.HandCheckError):
        smallsignal.gain_db(text, 15)


@pytest.mark.parametrize("measured, passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_gain_tolerance(measured, passes):
    if passes:
        assert smallsignal.compare("gain", measured, 0.0, smallsignal.GAIN_TOLERANCE_DB, True) == measured
    else:
        with pytest.raises(smallsignal.HandCheckError):
            smallsignal.compare("gain", measured, 0.0, smallsignal.GAIN_TOLERANCE_DB, True)


@pytest.mark.parametrize("tolerance, inside", [
    (smallsignal.ZOUT_TOLERANCE, 0.099), (smallsignal.CROSSOVER_TOLERANCE, 0.299)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_tolerances(tolerance, inside, sign):
    assert smallsignal.compare("x", 100 * (1 + sign * inside), 100, tolerance) == pytest.approx(1 + sign * inside)
    with pytest.raises(smallsignal.HandCheckError):
        smallsignal.compare("x", 100 * (1 + sign * (tolerance + 0.001)), 100, tolerance)


def test_nan_and_zero_hand_figures_fail():
    with pytest.raises(smallsignal.HandCheckError):
        smallsignal.compare("x", float("nan"), 1.0, 0.3)
    with pytest.raises(smallsignal.HandCheckError):
        smallsignal.compare("x", 1.0, 0.0, 0.3)


def bench_figures(gain=-0.08, zout=502.0, loop_db=None):
    unity = smallsignal.unity_gain_hz(NETLIST, 7, OPERATING_POINT)
    loop_db = 20 * math.log10(unity / 1e6) if loop_db is None else loop_db
    return ({"gain_1meg_db": gain, "trim_code": 7}, {"zout_1meg_ohm": zout, "trim_code": 7},
            {"loop_gain_1meg_db": loop_db, "trim_code": 7})


def test_check_passes_at_the_hand_figures():
    rows, failures = smallsignal.check(NETLIST, OPERATING_POINT, *bench_figures())
    assert failures == []
    assert len(rows) == 3


@pytest.mark.parametrize("figures, label", [
    (bench_figures(gain=-0.077 + 6.02), "gain"),
    (bench_figures(gain=-0.077 - 0.6), "gain"),
    (bench_figures(zout=251.0), "Z_out"),
    (bench_figures(zout=1005.0), "Z_out"),
    (bench_figures(loop_db=20 * math.log10(smallsignal.unity_gain_hz(NETLIST, 7, OPERATING_POINT) / 2e6)), "crossover"),
    (bench_figures(loop_db=20 * math.log10(smallsignal.unity_gain_hz(NETLIST, 7, OPERATING_POINT) * 2 / 1e6)), "crossover"),
])
def test_check_catches_a_factor_of_two(figures, label):
    _, failures = smallsignal.check(NETLIST, OPERATING_POINT, *figures)
    assert len(failures) == 1
    assert label in failures[0]


def test_check_catches_the_swapped_sense_of_the_gain():
    swapped = -smallsignal.gain_db(NETLIST, 7) + 20 * math.log10(
        (38 * UNIT_8U2) ** 2 / monopole_capacitance(0.5, 0.005) ** 2)
    _, failures = smallsignal.check(NETLIST, OPERATING_POINT, *bench_figures(gain=swapped))
    assert failures and "gain" in failures[0]


def test_check_refuses_unequal_codes_and_missing_figures():
    ac, zout, loop = bench_figures()
    with pytest.raises(smallsignal.HandCheckError, match="code"):
        smallsignal.check(NETLIST, OPERATING_POINT, dict(ac, trim_code=8), zout, loop)
    with pytest.raises(smallsignal.HandCheckError, match="zout_1meg_ohm"):
        smallsignal.check(NETLIST, OPERATING_POINT, ac, {"trim_code": 7}, loop)


def test_schematic_at_tt():
    if not operating.NETLIST.exists():
        pytest.fail(f"there is no netlist {operating.NETLIST}; run make first")
    figures = smallsignal.run_benches(operating.NETLIST)
    rows, failures = smallsignal.check(operating.NETLIST.read_text(), figures["supply"], figures["ac"],
                                       figures["zout"], figures["loop"])
    for label, measured, hand, score in rows:
        print(f"{label}: bench {measured:.4g}, hand {hand:.4g}, {score:.3f}")
    assert failures == []
