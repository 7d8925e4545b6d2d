# Small-signal benches on a stand-in and on the schematic

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.optimize import brentq

from sizing import operating, spice

BENCHES = operating.ROOT / "benches"
STANDIN = operating.ROOT / "tests" / "cases" / "smallsignal_standin.spice"
ANTENNA = operating.ROOT / "spec" / "antenna.spice"
C_ANTENNA = float(re.search(r"(?m)^\.param c_antenna = (\S+)$", ANTENNA.read_text())[1])

# Load in preamp_setup.inc, with r_load from the header of supply_deck
C_SERIES = 100e-9
R_LOAD = 500.0

# Points of the benches' sweep, 50 a decade from 1 Hz to 10 GHz
SWEEP = 10 ** (np.arange(501) / 50)

# Resonators of the band shaping, at 3 kHz below the band and at 150 kHz inside it
LOW_RESONANCE = {"r_res": 1e3, "l_res": 10.6103e-3, "c_res": 265.258e-9}
TALL_LOW_RESONANCE = {"r_res": 3e3, "l_res": 31.8310e-3, "c_res": 88.4194e-9}
BAND_PEAK = {"r_res": 1e3, "l_res": 0.530516e-3, "c_res": 2.12207e-9}

# Second stage with its pole at 100 MHz or 60 MHz, and with a high-pass corner at 100 Hz or 1 kHz;
# the 100 Hz corner keeps ant on 1 Gohm, whose second high-pass leaves the low crossing little margin
POLE_100MEG = {"c_second": 1.59155e-12}
POLE_60MEG = {"c_second": 2.65258e-12}
CORNER_100HZ = {"l_second": 1.59155, "r_ant": 1e9}
CORNER_1KHZ = {"l_second": 0.159155}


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


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+) = (\S+)$", text)}


def run_bench(folder, bench, text, temp=27):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "preamp.spice"
    netlist.write_text(text)
    deck = operating.supply_deck(netlist, BENCHES / f"{bench}.sp")
    assert ".temp 27\n" in deck
    deck = deck.replace(".temp 27\n", f".temp {temp}\n")
    print(f"running {bench}.sp at {temp} C in {folder}")
    return spice.figures(spice.run(deck, folder / "run"))


# Hand figures of the stand-in

def forward(p, s):
    """Gain from gate to core, which the stand-in inverts."""
    first = p["gm"] / (1 / p["r_first"] + s * p["c_first"])
    second = p["g_second"] / (1 / p["r_second"] + s * p["c_second"] + 1 / (s * p["l_second"]))
    return first * second


def ant_admittance(p, s):
    return s * (C_ANTENNA + p["c_feedback"] + p["c_gate"]) + 1 / p["r_ant"]


def return_ratio(p, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return forward(p, s) * s * p["c_feedback"] / ant_admittance(p, s)


def gain_db(p, frequency, code=0, temp=27):
    """Gain from the EMF to the load."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a = forward(p, s)
    core = -s * C_ANTENNA * a / (ant_admittance(p, s) + a * s * p["c_feedback"])
    band = 1 / (1 / p["r_pass"] + 1 / (s * p["l_pass"]) + s * p["c_pass"])
    resonator = 1 / (1 / p["r_res"] + 1 / (s * p["l_res"]) + s * p["c_res"])
    trim = (p["trim_base"] + p["trim_step"] * code) * (1 + p["gain_tempco"] * (temp - 27))
    load = R_LOAD / (R_LOAD + p["r_out"] + 1 / (s * C_SERIES))
    return 20 * np.log10(np.abs(core * p["g_post"] * (band + resonator) * trim * load))


def roots(function, low, high):
    """Every frequency from low to high where function changes sign."""
    grid = np.logspace(math.log10(low), math.log10(high), round(200 * math.log10(high / low)) + 1)
    values = function(grid)
    found = []
    for index in range(1, len(grid)):
        if (values[index - 1] >= 0) != (values[index] >= 0):
            found.append(brentq(lambda f: float(function(f)), grid[index - 1], grid[index], rtol=1e-12))
    return found


def hand_loop(p):
    """Crossings of |T| = 1 and their margins."""
    crossings = roots(lambda f: np.log(np.abs(return_ratio(p, f))), 0.01, 1e10)
    margins = [180 - abs(math.degrees(np.angle(return_ratio(p, f)))) for f in crossings]
    return crossings, margins


def hand_ac(p, code=0, temp=27):
    """Figures of ac.sp, the peak taken on the bench's own sweep points."""
    at_1meg = float(gain_db(p, 1e6, code, temp))
    lower = roots(lambda f: gain_db(p, f, code, temp) - at_1meg + 3, 1, 1e6)
    upper = roots(lambda f: gain_db(p, f, code, temp) - at_1meg + 3, 1e6, 1e10)
    inside = SWEEP[(SWEEP > lower[-1]) & (SWEEP < 1e6)]
    rise = gain_db(p, inside, code, temp) - at_1meg
    best = int(np.argmax(rise))
    peak_db, peak_hz = (float(rise[best]), inside[best]) if rise[best] > 0 else (0.0, 1e6)
    return {"gain_1meg_db": at_1meg, "lower_edges": lower, "f_low": lower[-1], "f_high": upper[0],
            "peak_db": peak_db, "peak_hz": peak_hz}


def trim_gains(p, temp=27):
    return [float(gain_db(p, 1e6, code, temp)) for code in range(16)]


# Output impedance

@pytest.mark.parametrize("r_out", [500.0, 2000.0])
def test_zout_reads_the_source_resistance(tmp_path, r_out):
    figures = run_bench(tmp_path, "zout", standin(r_out=r_out))
    for name in ("zout_10k_ohm", "zout_1meg_ohm", "zout_30meg_ohm"):
        assert figures[name] == pytest.approx(r_out, rel=0.01), name


# Return ratio

@pytest.mark.parametrize("values", [
    pytest.param({}, id="standin"),
    pytest.param({"c_gate": 10e-12}, id="gate_10p"),
])
def test_loop_agrees_with_hand(tmp_path, values):
    text = standin(**values)
    p = parameters(text)
    crossings, margins = hand_loop(p)
    assert len(crossings) == 1
    figures = run_bench(tmp_path, "loop", text)

    at_1meg = return_ratio(p, 1e6)
    assert figures["loop_gain_1meg_db"] == pytest.approx(20 * math.log10(abs(at_1meg)), abs=0.01)
    assert figures["phase_top_deg"] == pytest.approx(margins[0] - 180, abs=0.2)
    assert figures["crossing_1_hz"] == pytest.approx(crossings[0], rel=2e-3)
    assert figures["margin_1_deg"] == pytest.approx(margins[0], abs=0.2)
    assert "crossing_2_hz" not in figures
    assert figures["phase_margin_deg"] == pytest.approx(margins[0], abs=0.2)


def test_undercompensated_loop_reads_below_60_degrees(tmp_path):
    text = standin(**POLE_100MEG)
    _, margins = hand_loop(parameters(text))
    figures = run_bench(tmp_path, "loop", text)
    assert figures["phase_margin_deg"] < 60
    assert figures["phase_margin_deg"] == pytest.approx(margins[0], abs=0.2)


@pytest.mark.parametrize("values, worst", [
    pytest.param(CORNER_100HZ, 0, id="low_crossing_worse"),
    pytest.param(CORNER_1KHZ | POLE_60MEG, 1, id="high_crossing_worse"),
])
def test_loop_reports_the_least_of_two_margins(tmp_path, values, worst):
    text = standin(**values)
    crossings, margins = hand_loop(parameters(text))
    assert len(crossings) == 2
    assert margins[1 - worst] - margins[worst] > 10
    figures = run_bench(tmp_path, "loop", text)

    for index in range(2):
        assert figures[f"crossing_{index + 1}_hz"] == pytest.approx(crossings[index], rel=2e-3)
        assert figures[f"margin_{index + 1}_deg"] == pytest.approx(margins[index], abs=0.2)
    assert "crossing_3_hz" not in figures
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=0.2)


def test_negative_loop_past_90_degrees_at_1mhz_passes(tmp_path):
    # A Miller-style loop, dominant pole at 1 kHz and second pole at 170 MHz, keeps 63.6
    # degrees of margin while its phase at 1 MHz is -90.3 degrees, so Re(T) there is negative
    text = standin(r_first=100e6, c_first=1.59155e-12, c_second=0.936e-12)
    p = parameters(text)
    crossings, margins = hand_loop(p)
    assert len(crossings) == 1 and margins[0] > 60
    assert return_ratio(p, 1e6).real < 0
    figures = run_bench(tmp_path, "loop", text)
    assert figures["crossing_1_hz"] == pytest.approx(crossings[0], rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margins[0], abs=0.2)


def test_positive_loop_fails(tmp_path):
    inverted = standin([("Gfirst integ vmid gate ga {gm}", "Gfirst vmid integ gate ga {gm}")])
    with pytest.raises(spice.SimulationError, match="loop through C_f is positive"):
        run_bench(tmp_path, "loop", inverted)


def test_loop_without_crossing_fails(tmp_path):
    text = standin(gm=3e-6)
    assert hand_loop(parameters(text))[0] == []
    with pytest.raises(spice.SimulationError, match="does not cross 0 dB"):
        run_bench(tmp_path, "loop", text)


# Gain and band edges

@pytest.mark.parametrize("values", [
    pytest.param({}, id="plain"),
    pytest.param(LOW_RESONANCE, id="low_resonance"),
    pytest.param(TALL_LOW_RESONANCE, id="tall_low_resonance"),
    pytest.param(BAND_PEAK, id="band_peak"),
])
def test_ac_agrees_with_hand(tmp_path, values):
    text = standin(**values)
    hand = hand_ac(parameters(text))
    figures = run_bench(tmp_path, "ac", text)
    assert figures["gain_1meg_db"] == pytest.approx(hand["gain_1meg_db"], abs=0.01)
    assert figures["f_low_khz"] == pytest.approx(hand["f_low"] / 1e3, rel=5e-3)
    assert figures["f_high_mhz"] == pytest.approx(hand["f_high"] / 1e6, rel=5e-3)
    assert figures["peak_db"] == pytest.approx(hand["peak_db"], abs=0.02)
    assert figures["peak_khz"] == pytest.approx(hand["peak_hz"] / 1e3, rel=1e-4)
    assert figures["gain_mid_db"] == pytest.approx(hand["gain_1meg_db"], abs=0.01)


@pytest.mark.parametrize("values", [
    pytest.param(LOW_RESONANCE, id="low_resonance"),
    pytest.param(TALL_LOW_RESONANCE, id="tall_low_resonance"),
])
def test_resonance_puts_a_false_edge_below_the_band(values):
    hand = hand_ac(parameters(standin(**values)))
    assert len(hand["lower_edges"]) >= 3
    assert hand["lower_edges"][0] < hand["f_low"] / 5


def test_band_peak_is_large():
    hand = hand_ac(parameters(standin(**BAND_PEAK)))
    assert hand["peak_db"] > 3
    assert 100e3 < hand["peak_hz"] < 200e3


def test_tall_low_resonance_rises_above_the_band():
    p = parameters(standin(**TALL_LOW_RESONANCE))
    hand = hand_ac(p)
    below = SWEEP[SWEEP < hand["f_low"]]
    assert max(gain_db(p, below)) - hand["gain_1meg_db"] > 3


# Trim search

@pytest.mark.parametrize("trim_base, code", [
    pytest.param(0.99, 3, id="below_middle"),
    pytest.param(0.79, 13, id="above_middle"),
])
def test_trim_search_picks_the_least_gain_error(tmp_path, trim_base, code):
    text = standin(trim_base=trim_base, trim_step=0.02)
    gains = trim_gains(parameters(text))
    assert int(np.argmin(np.abs(gains))) == code
    figures = run_bench(tmp_path, "ac", text)
    assert figures["trim_code"] == code
    assert figures["trim_gain_27c_db"] == pytest.approx(gains[code], abs=0.01)
    assert figures["gain_1meg_db"] == pytest.approx(gains[code], abs=0.01)
    assert figures["gain_mid_db"] == pytest.approx(gains[8], abs=0.01)


@pytest.mark.parametrize("temp", [125, -40])
def test_trim_is_chosen_at_27c_and_measured_at_the_corner(tmp_path, temp):
    text = standin(trim_base=0.99, trim_step=0.02, gain_tempco=2e-3)
    p = parameters(text)
    at_27c = trim_gains(p)
    at_corner = trim_gains(p, temp)
    assert int(np.argmin(np.abs(at_corner))) != 3
    figures = run_bench(tmp_path, "ac", text, temp)
    assert figures["trim_code"] == 3
    assert figures["trim_gain_27c_db"] == pytest.approx(at_27c[3], abs=0.01)
    assert figures["gain_1meg_db"] == pytest.approx(at_corner[3], abs=0.01)
    assert figures["gain_mid_db"] == pytest.approx(at_corner[8], abs=0.01)


# Shared checks of preamp_setup.inc

def test_closed_latch_fails(tmp_path):
    closed = standin([("Vlatch latch vss {vdd}", "Vlatch latch vss 0"), ("Vlatchb latchb vss 0", "Vlatchb latchb vss {vdd}")])
    with pytest.raises(spice.SimulationError, match="switch (is )?closed"):
        run_bench(tmp_path, "zout", closed)


def test_latch_below_half_supply_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="switch (is )?closed"):
        run_bench(tmp_path, "zout", standin([("Vlatch latch vss {vdd}", "Vlatch latch vss 1.6")]))


def test_latch_above_half_supply_passes(tmp_path):
    figures = run_bench(tmp_path, "zout", standin([("Vlatch latch vss {vdd}", "Vlatch latch vss 1.7")]))
    assert figures["latch_open"] == 1
    assert figures["latch_v"] == pytest.approx(1.7)


def offset_cases(step):
    """Each balance bound moved by step, past it where step is positive and inside it where negative."""
    gate, level, drive = round(0.03 + step, 4), round(0.05 + step, 4), round(0.2 + 10 * step, 4)
    return [
        pytest.param({"gate_offset": gate}, (), id="gate_high"),
        pytest.param({"gate_offset": -gate}, (), id="gate_low"),
        pytest.param({}, [("Vrep_offset rep fd 0", f"Vrep_offset rep fd {level}")], id="rep_high"),
        pytest.param({}, [("Vrep_offset rep fd 0", f"Vrep_offset rep fd {-level}")], id="rep_low"),
        pytest.param({}, [("Vxr xr x 0", f"Vxr xr x {level}")], id="xr_high"),
        pytest.param({}, [("Vxr xr x 0", f"Vxr xr x {-level}")], id="xr_low"),
        pytest.param({}, [("Vdrive_offset drive dr 0", f"Vdrive_offset drive dr {drive}")], id="drive_high"),
        pytest.param({}, [("Vdrive_offset drive dr 0", f"Vdrive_offset drive dr {-drive}")], id="drive_low"),
    ]


OFFSET_PAST = offset_cases(0.001)
OFFSET_INSIDE = offset_cases(-0.001)


@pytest.mark.parametrize("values, edits", OFFSET_PAST)
def test_loop_off_balance_fails(tmp_path, values, edits):
    with pytest.raises(spice.SimulationError, match="off balance"):
        run_bench(tmp_path, "zout", standin(edits, **values))


@pytest.mark.parametrize("values, edits", OFFSET_INSIDE)
def test_loop_inside_balance_passes(tmp_path, values, edits):
    figures = run_bench(tmp_path, "zout", standin(edits, **values))
    assert figures["latch_open"] == 1
    assert figures["zout_1meg_ohm"] == pytest.approx(500, rel=0.01)


@pytest.mark.parametrize("temp", [125, -40])
def test_imbalance_at_the_corner_alone_fails(tmp_path, temp):
    # The gate is 49 mV off at 125 C and 34 mV off at -40 C, and balanced at 27 C
    text = standin(gate_tempco=0.5e-3)
    with pytest.raises(spice.SimulationError, match="operating point has a loop off balance"):
        run_bench(tmp_path, "zout", text, temp)


def test_imbalance_at_one_searched_code_fails(tmp_path):
    # Only code 15 puts the stage node off balance; the chosen code 0 is balanced
    text = standin([("Vdrive_offset drive dr 0", "Bdrive_offset drive dr v = 0.25 * u(v(code, vss) - 14.5)")])
    with pytest.raises(spice.SimulationError, match="trim search at 27 C met an operating point off balance"):
        run_bench(tmp_path, "zout", text)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "trim_code = 0" in log
    assert "operating point has a loop off balance" not in log


def missing_subcircuit():
    return standin([(".subckt preamp ant", ".subckt preamp_other ant")])


def truncated():
    lines = STANDIN.read_text().splitlines()
    return "\n".join(lines[:len(lines) // 3]) + "\n"


def unclosed_brace():
    return standin([("Gfirst integ vmid gate ga {gm}", "Gfirst integ vmid gate ga {gm")])


@pytest.mark.parametrize("bench", ["ac", "zout", "loop"])
@pytest.mark.parametrize("netlist", [
    pytest.param(lambda: "* no subcircuit here\n", id="empty"),
    pytest.param(missing_subcircuit, id="renamed"),
    pytest.param(truncated, id="truncated"),
    pytest.param(unclosed_brace, id="unclosed_brace"),
])
def test_bad_netlist_fails(tmp_path, bench, netlist):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, bench, netlist())


# Schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    if not operating.NETLIST.exists():
        pytest.fail(f"there is no netlist {operating.NETLIST}; run make netlist first")
    text = operating.NETLIST.read_text()
    folder = tmp_path_factory.mktemp("schematic")

    # Run the three benches side by side, one ngspice thread each
    def one(bench):
        try:
            return run_bench(folder / bench, bench, text)
        except spice.SimulationError as error:
            return error

    names = ["ac", "zout", "loop"]
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        return dict(zip(names, pool.map(one, names)))


def schematic_figures(schematic, bench):
    result = schematic[bench]
    if isinstance(result, Exception):
        raise result
    return result


def test_schematic_ac(schematic):
    figures = schematic_figures(schematic, "ac")
    assert figures["latch_open"] == 1
    assert -1 < figures["gain_1meg_db"] < 1
    assert figures["f_low_khz"] < 1e3 < figures["f_high_mhz"] * 1e3


def test_schematic_zout(schematic):
    figures = schematic_figures(schematic, "zout")
    assert figures["latch_open"] == 1
    assert 400 < figures["zout_1meg_ohm"] < 600


def test_schematic_loop(schematic):
    figures = schematic_figures(schematic, "loop")
    assert figures["latch_open"] == 1
    assert figures["phase_top_deg"] < 0
    assert 0 < figures["phase_margin_deg"] <= 180


def test_schematic_without_the_servo_zero_is_unstable(tmp_path):
    # The servo's capacitor straight to vss leaves its own loop through the stage node
    # with two integrators, and the return ratio circles -1 near 480 kHz at tt with no
    # 0 dB crossing there, so only the count of passes left of -1 can fail it
    if not operating.NETLIST.exists():
        pytest.fail(f"there is no netlist {operating.NETLIST}; run make netlist first")
    text = operating.NETLIST.read_text()
    assert text.count("XCs vs vsz cap_cmim") == 1
    with pytest.raises(spice.SimulationError, match="unstable"):
        run_bench(tmp_path, "loop", text.replace("XCs vs vsz cap_cmim", "XCs vs vss cap_cmim"))
