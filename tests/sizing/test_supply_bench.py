# Supply bench on a stand-in and on the schematic

from pathlib import Path

import pytest

from sizing import operating, spice

STANDIN = Path(__file__).resolve().parents[1] / "cases" / "supply_standin.spice"


def run_bench(tmp_path, netlist_text):
    netlist = tmp_path / "preamp.spice"
    netlist.write_text(netlist_text)
    deck = operating.supply_deck(netlist, operating.BENCH)
    return spice.figures(spice.run(deck, tmp_path / "run"))


def standin(**changes):
    text = STANDIN.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    return text


def test_standin_at_balance(tmp_path):
    figures = run_bench(tmp_path, standin())
    assert figures["latch_open"] == 1
    assert figures["trim_code"] == 0
    assert figures["idd_ma"] == pytest.approx(figures["idd_in_ma"] + figures["idd_vdd_ma"] + figures["iq_out_ma"], rel=1e-5)
    assert figures["iq_out_ma"] == pytest.approx(3.3 / 8e3 * 1e3, rel=1e-3)
    assert figures["out_v"] == pytest.approx(1.65, abs=1e-3)


def test_closed_latch_fails(tmp_path):
    closed = standin(**{"Vlatch latch vss {vdd}": "Vlatch latch vss 0", "Vlatchb latchb vss 0": "Vlatchb latchb vss {vdd}"})
    with pytest.raises(spice.SimulationError, match="switch (is )?closed"):
        run_bench(tmp_path, closed)


@pytest.mark.parametrize("old, new", [
    ("Vgate_offset ga fd 0", "Vgate_offset ga fd 0.031"),
    ("Vgate_offset ga fd 0", "Vgate_offset ga fd -0.031"),
    ("Vrep_offset rep fd 0", "Vrep_offset rep fd 0.051"),
    ("Vrep_offset rep fd 0", "Vrep_offset rep fd -0.051"),
    ("Vxr xr x 0", "Vxr xr x 0.051"),
    ("Rdrive_low drive vss 100k", "Rdrive_low drive vss 77k"),
])
def test_loop_off_balance_fails(tmp_path, old, new):
    with pytest.raises(spice.SimulationError, match="off balance"):
        run_bench(tmp_path, standin(**{old: new}))


@pytest.mark.parametrize("old, new", [
    ("Vgate_offset ga fd 0", "Vgate_offset ga fd 0.029"),
    ("Vrep_offset rep fd 0", "Vrep_offset rep fd 0.049"),
    ("Vxr xr x 0", "Vxr xr x -0.049"),
    ("Rdrive_low drive vss 100k", "Rdrive_low drive vss 80k"),
])
def test_loop_inside_balance_passes(tmp_path, old, new):
    assert run_bench(tmp_path, standin(**{old: new}))["latch_open"] == 1


def test_schematic_at_tt(tmp_path):
    if not operating.NETLIST.exists():
        pytest.fail(f"there is no netlist {operating.NETLIST}; run make first")
    figures = run_bench(tmp_path, operating.NETLIST.read_text())
    assert figures["latch_open"] == 1
    assert figures["idd_ma"] == pytest.approx(figures["idd_in_ma"] + figures["idd_vdd_ma"] + figures["iq_out_ma"], rel=1e-5)
    assert figures["out_v"] == pytest.approx(1.65, abs=0.05)
