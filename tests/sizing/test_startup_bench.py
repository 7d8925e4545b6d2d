# Start-up bench on a stand-in

import math
import re

import pytest

from sizing import operating, spice

BENCH = operating.ROOT / "benches" / "startup.sp"
STANDIN = operating.ROOT / "tests" / "cases" / "startup_standin.spice"

# Supply of supply_deck and ramp of preamp_setup.inc
VDD = 3.3
RAMP = 10e-6

# Largest step of the bench's transient and the end of its record, in us after the ramp
STEP_US = 1.0
RECORD_END_US = 1490.0

# Limit of the startup row
LIMIT_US = 1000.0


def standin(edits=(), **values):
    """The stand-in with some of its .param values and lines changed."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value!r}", text)
        assert count == 1, name
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    return text


def run_bench(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "preamp.spice"
    netlist.write_text(text)
    deck = operating.supply_deck(netlist, BENCH)
    print(f"running startup.sp in {folder}")
    return spice.figures(spice.run(deck, folder / "run"))


def lag(tau):
    """Factor by which an RC timer driven by the linear ramp lags once the ramp ends."""
    return tau / RAMP * (math.exp(RAMP / tau) - 1)


def threshold(after_ramp_us, tau=1e-3):
    """Level at which a timer of the stand-in passes after_ramp_us after the ramp."""
    return VDD * (1 - lag(tau) * math.exp(-(after_ramp_us * 1e-6 + RAMP) / tau))


def passing_time(level, tau=1e-3):
    """Time after the ramp, in us, at which a timer of the stand-in passes level."""
    return (tau * math.log(lag(tau) / (1 - level / VDD)) - RAMP) * 1e6


def assert_within_a_step(measured, designed):
    assert designed - 0.1 <= measured <= designed + STEP_US + 0.1, (measured, designed)


# Latch of the unchanged stand-in
LATCH_US = passing_time(float(re.search(r"(?m)^\.param latch_threshold = (\S+)$", STANDIN.read_text())[1]))


# Working point

def test_standin_ends_at_its_working_point(tmp_path):
    figures = run_bench(tmp_path, standin())
    assert figures["latch_open"] == 1
    assert figures["settled"] == 1
    assert_within_a_step(figures["settle_us"], LATCH_US)
    for name in ("idd_ma", "idd_in_ma", "ant_v", "out_v"):
        assert figures[f"end_{name}"] == pytest.approx(figures[f"final_{name}"], rel=1e-6), name
    assert figures["end_ant_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["end_idd_in_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ant_drift_mv_per_ms"] == pytest.approx(0, abs=1e-6)


# Settling against the limit

@pytest.mark.parametrize("designed", [
    pytest.param(995.0, id="inside"),
    pytest.param(1005.0, id="past"),
])
def test_settle_against_the_limit(tmp_path, designed):
    figures = run_bench(tmp_path, standin(idd_step=1e-3, idd_threshold=threshold(designed)))
    assert figures["settled"] == 1
    assert_within_a_step(figures["settle_us"], designed)
    assert (figures["settle_us"] < LIMIT_US) == (designed < LIMIT_US)


# Supply current window

@pytest.mark.parametrize("step, outside", [
    pytest.param(0.3e-3, True, id="far_above"),
    pytest.param(-0.3e-3, True, id="far_below"),
    pytest.param(32e-6, True, id="just_above"),
    pytest.param(-32e-6, True, id="just_below"),
    pytest.param(27e-6, False, id="inside_above"),
    pytest.param(-27e-6, False, id="inside_below"),
])
def test_supply_current_window(tmp_path, step, outside):
    figures = run_bench(tmp_path, standin(idd_step=step, idd_threshold=threshold(600.0)))
    share = abs(step) * 1e3 / figures["final_idd_ma"]
    assert (share > 0.05) == outside, share
    assert figures["settled"] == 1
    assert_within_a_step(figures["settle_us"], 600.0 if outside else LATCH_US)


# Output window

@pytest.mark.parametrize("step, outside", [
    pytest.param(-1.3, True, id="near_vss"),
    pytest.param(1.3, True, id="near_vdd"),
    pytest.param(-1.1, False, id="inside_low"),
    pytest.param(1.1, False, id="inside_high"),
])
def test_out_window(tmp_path, step, outside):
    figures = run_bench(tmp_path, standin(out_step=step, out_threshold=threshold(700.0)))
    assert figures["final_out_v"] == pytest.approx(VDD / 2, abs=1e-3)
    assert figures["settled"] == 1
    assert_within_a_step(figures["settle_us"], 700.0 if outside else LATCH_US)
    assert figures["end_out_v"] == pytest.approx(VDD / 2, abs=1e-3)


# Precharge latch

def test_latch_that_never_opens(tmp_path):
    figures = run_bench(tmp_path, standin(latch_tau=1e3))
    assert figures["latch_open"] == 1
    assert figures["settled"] == 0
    assert figures["latch_open_us"] == -1
    assert figures["settle_us"] == pytest.approx(RECORD_END_US, abs=1e-3)


def test_latch_holds_the_settle_time(tmp_path):
    figures = run_bench(tmp_path, standin(latch_threshold=threshold(300.0)))
    assert figures["settled"] == 1
    assert_within_a_step(figures["settle_us"], 300.0)


def test_latch_open_time_after_the_ramp(tmp_path):
    figures = run_bench(tmp_path, standin(latch_threshold=threshold(300.0)))
    assert_within_a_step(figures["latch_open_us"], 300.0)


# Drift of ant

def test_ant_drift(tmp_path):
    # Ramp the replica level with vdd and charge ant through 100 Gohm, so that ant
    # still rises at the end of the record
    r_ant = 1e11
    text = standin([("Vfd fd vss 0.7", "Bfd fd vss v = 0.7 * v(vdd, vss) / vdd"),
                    ("Rant ant ga 1meg", f"Rant ant ga {r_ant:g}")])
    figures = run_bench(tmp_path, text)
    antenna = (operating.ROOT / "spec" / "antenna.spice").read_text()
    c_antenna = float(re.search(r"(?m)^\.param c_antenna = (\S+)$", antenna)[1])
    tau = r_ant * c_antenna
    end = figures["end_ant_v"]
    assert figures["final_ant_v"] == pytest.approx(0.7, abs=1e-4)
    assert 0 < end < 5e-3
    assert figures["ant_drift_mv_per_ms"] == pytest.approx((0.7 - end) / tau, rel=0.01)
    assert figures["end_ant_error_mv"] == pytest.approx((end - figures["final_ant_v"]) * 1e3, abs=1e-3)


# Netlists that must fail

def truncated():
    lines = STANDIN.read_text().splitlines()
    return "\n".join(lines[:len(lines) // 3]) + "\n"


@pytest.mark.parametrize("netlist", [
    pytest.param(lambda: standin([("Rnet_w w vss 1meg\n", "")]), id="nodeset_net_missing"),
    pytest.param(lambda: standin([("Rnet_tmr tmr vss 1meg\n", "")]), id="tmr_net_missing"),
    pytest.param(lambda: "* no subcircuit here\n", id="empty"),
    pytest.param(lambda: standin([(".subckt preamp ant", ".subckt preamp_other ant")]), id="renamed"),
    pytest.param(truncated, id="truncated"),
    pytest.param(lambda: standin([("{tau * 1e-6}", "{tau * 1e-6")]), id="unclosed_brace"),
])
def test_bad_netlist_fails(tmp_path, netlist):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, netlist())
