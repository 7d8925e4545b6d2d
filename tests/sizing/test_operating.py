# Hand figures of the operating point

import pytest

from sizing import operating, spice

NETLIST = """.subckt preamp ant gate out vdd vss
XRc cb vss vss rppd w=1u l=300u m=1 b=0
XMin din gate vss vss sg13_hv_nmos w=2000u l=0.5u ng=200 m=1
XMr rd fd vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMon drive gn vss vss sg13_hv_nmos w=37u l=0.5u ng=4 m=1
XMrn nr nr vss vss sg13_hv_nmos w=1.5u l=0.5u ng=1 m=1
XMop drive gp vdd vdd sg13_hv_pmos w=140u l=0.5u ng=14 m=1
XMrp np np vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1 m=1
XMrn_s vabn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=3
XMrp_s vabp vbn vss vss sg13_hv_nmos w=10u l=2u ng=1 m=3
.ends
"""

# Supply bench figures at tt, from signoff run signoff/preamp.toml on the schematic
FIGURES = {"ref_v": 0.586781, "iref_ua": 7.54133, "id_n_ma": 1.60801, "iq_out_ma": 0.447598}


def test_hand_figures_follow_the_sizes():
    hand = operating.hand_figures(NETLIST, 0.78)
    assert hand["iref"] == pytest.approx(0.78 / 78e3)
    assert hand["input_stage"] == pytest.approx(200 * 1e-5)
    assert hand["quiescent_n"] == pytest.approx(37 / 1.5 * 3 * 1e-5)
    assert hand["quiescent_p"] == pytest.approx(140 / 7.5 * 3 * 1e-5)


def test_typical_run_agrees():
    rows, failures = operating.check(FIGURES, NETLIST)
    assert failures == []
    assert [round(row[3], 2) for row in rows] == [1.0, 1.07, 0.8, 1.06]


@pytest.mark.parametrize("ratio, passes", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_tolerance_edges(ratio, passes):
    if passes:
        assert operating.compare(ratio * 2.0, 2.0) == pytest.approx(ratio)
    else:
        with pytest.raises(operating.HandCheckError):
            operating.compare(ratio * 2.0, 2.0)


def test_factor_of_two_fails():
    doubled = dict(FIGURES, id_n_ma=2 * FIGURES["id_n_ma"])
    _, failures = operating.check(doubled, NETLIST)
    assert len(failures) == 1 and "input-stage" in failures[0]


def test_swapped_replica_ratio_fails():
    swapped = NETLIST.replace("XMrn nr nr vss vss sg13_hv_nmos w=1.5u", "XMrn nr nr vss vss sg13_hv_nmos w=37u") \
                     .replace("XMon drive gn vss vss sg13_hv_nmos w=37u", "XMon drive gn vss vss sg13_hv_nmos w=1.5u")
    _, failures = operating.check(FIGURES, swapped)
    assert any("NMOS loop" in failure for failure in failures)


def test_missing_instance_fails():
    with pytest.raises(operating.HandCheckError, match="XMr"):
        operating.hand_figures(NETLIST.replace("XMr rd", "XMreplica rd"), 0.58)


def test_garbled_size_fails():
    with pytest.raises(operating.HandCheckError, match="cannot read"):
        operating.hand_figures(NETLIST.replace("w=10u l=0.5u ng=1", "w=ten l=0.5u ng=1"), 0.58)


def test_dead_reference_fails():
    with pytest.raises(operating.HandCheckError):
        operating.hand_figures(NETLIST, 0.0)


def test_missing_figure_fails():
    log = "iref_ua = 7.5\nid_n_ma = 1.6\n"
    with pytest.raises(spice.SimulationError, match="ref_v"):
        spice.figures(log, required=("ref_v", "iref_ua", "id_n_ma"))


def test_built_netlist_agrees():
    assert operating.main([]) == 0
