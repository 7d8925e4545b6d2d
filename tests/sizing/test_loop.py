# Behavioural loop tests

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from sizing import leakage, loop, spice

CASES = loop.ROOT / "tests" / "cases"
FREQUENCY = np.logspace(-2, 10, loop.SWEEP_POINTS)
_, R_LOAD, MARGIN_LIMIT = loop.read_limits()

# Read the listed misses, which must fail and must not pass
MISSES = {line.split()[0] for line in (loop.ROOT / "tests" / "misses").read_text().splitlines()
          if line.strip() and not line.startswith("#")}


def case(name, *values):
    marks = [pytest.mark.xfail(strict=True, reason=f"{name} is listed in tests/misses")] if name in MISSES else []
    return pytest.param(*values, id=name, marks=marks)


def two_pole(frequency, gain, first, second, extra=None):
    """T(f) = gain / ((1 + jf/first)(1 + jf/second)(1 + jf/extra))."""
    s = 1j * np.asarray(frequency)
    ratio = gain / ((1 + s / first) * (1 + s / second))
    return ratio / (1 + s / extra) if extra else ratio


def exact_crossing(function, low, high):
    frequency = brentq(lambda f: abs(function(f)) - 1, low, high)
    return frequency, 180 - abs(math.degrees(np.angle(function(frequency))))


@pytest.fixture(scope="module")
def designs():
    return {(entry.termination, entry.corner.name): entry for entry in loop.designs()}


@pytest.fixture(scope="module")
def table():
    return loop.read_table_file(loop.TABLE)


# Log tables

TABLE_TEXT = """Index   frequency       gain_re         gain_im
--------------------------------------------------------------------------------
0\t1.00000000e+00\t1.00000000e+00\t-6.2831853e-06\t
1\t1.00000000e+01\t9.99999e-01\t-6.2831853e-05\t
2\t1.00000000e+02\t9.99605e-01\t-6.2806997e-04\t
"""


def test_table_reads_every_row():
    frequency, values = loop.complex_table(TABLE_TEXT, ["gain"], 3)
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert values["gain"][2] == pytest.approx(0.999605 - 6.2806997e-04j)


@pytest.mark.parametrize("text, message", [
    (TABLE_TEXT.replace("9.99605e-01", "9.99x05e-01"), "garbled"),
    (TABLE_TEXT.replace("1.00000000e+02", "1.00000000e+00"), "does not rise"),
    (TABLE_TEXT.rsplit("\n", 2)[0] + "\n", "2 rows, not 3"),
    (TABLE_TEXT.replace("gain_im", "loss_im"), "0 tables"),
    (TABLE_TEXT + TABLE_TEXT, "2 tables"),
    (TABLE_TEXT.replace("\t-6.2831853e-05", ""), "garbled"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.complex_table(text, ["gain"], 3)


def test_garbled_log_of_a_run_fails(tmp_path):
    text = spice.run(loop.zout_deck((CASES / "loop_zout_500.spice").read_text(), "500 ohm", R_LOAD), tmp_path / "run")
    rows = [line for line in text.splitlines() if line.startswith("120\t")]
    assert len(rows) == 1
    fields = rows[0].split("\t")
    garbled = text.replace(rows[0], "\t".join([fields[0], fields[1], fields[2][:4] + "x" + fields[2][5:], *fields[3:]]))
    print(f"garbled row: {rows[0]!r}")
    with pytest.raises(loop.LoopError, match="garbled"):
        loop.zout_figures(garbled)
    with pytest.raises(loop.LoopError, match="rows, not"):
        loop.zout_figures(text[:text.index(rows[0])])


# Return ratio

def test_double_injection_gives_the_return_ratio_of_a_loaded_break():
    # Break with an open-loop gain A, the ant side of impedance Zx and the gate side of Zy
    s = 1j * FREQUENCY
    gain = 1e3 / ((1 + s / 1e4) * (1 + s / 1e8))
    zx, zy = 1e3 + 0 * s, 1 / (s * 1e-12)
    # Take V(ant) of a unit voltage injection and the probe current of a unit current injection
    ant_one = (gain * zy + zx) / (gain * zy + zx + zy)
    current_two = zx / (zy * (1 + gain) + zx)
    ratio = loop.return_ratio(ant_one, ant_one - 1, current_two)
    assert np.allclose(ratio, gain * zy / (zx + zy), rtol=1e-9)


@pytest.mark.parametrize("case, extra", [("loop_probe_direct", None), ("loop_probe_loaded", 1 / (2 * math.pi * 1e4 * 0.1e-12))])
def test_probe_reads_a_known_loop(tmp_path, case, extra):
    text = spice.run(loop.probe_deck((CASES / f"{case}.spice").read_text(), case), tmp_path / case)
    figures = loop.margin_figures(text)
    frequency, margin = exact_crossing(lambda f: two_pole(f, 1000, 1e5, 1e8, extra), 1e6, 1e9)
    print(f"{case}: crossing {figures['crossing_1_hz']:.4g} Hz against {frequency:.4g} Hz, "
          f"margin {figures['phase_margin_deg']:.3f} against {margin:.3f} deg")
    assert figures["crossings"] == 1
    assert figures["crossing_1_hz"] == pytest.approx(frequency, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


# Crossings and margins

def test_one_crossing():
    found = loop.crossings(FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 1e8))
    frequency, margin = exact_crossing(lambda f: two_pole(f, 1000, 1e5, 1e8), 1e6, 1e9)
    assert len(found) == 1
    assert found[0].frequency == pytest.approx(frequency, rel=2e-3)
    assert found[0].margin == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("second, reads_below", [(1.53e8, False), (1.47e8, True)])
def test_margin_just_past_the_row(second, reads_below):
    # Place the second pole so that the exact margin lies 0.4 degrees from the row
    function = lambda f: two_pole(f, 1e4, 1e4, second)
    exact = exact_crossing(function, 1e6, 1e9)[1]
    found = loop.worst_margin(loop.crossings(FREQUENCY, function(FREQUENCY)))
    print(f"second pole {second:.4g} Hz: margin {found.margin:.3f} deg, exact {exact:.3f} deg")
    assert abs(exact - MARGIN_LIMIT) > 0.2
    assert (found.margin < MARGIN_LIMIT) == reads_below == (exact < MARGIN_LIMIT)


def two_crossings(slow_worse):
    """A return ratio that crosses near the servo edge, leading, and near 80 MHz,
    lagging with about 52 degrees; slow_worse gives the slow crossing a second
    order of lead, which leaves it the worse margin."""
    s = 1j * FREQUENCY
    highpass = ((s / 1e3) / (1 + s / 1e3)) ** (2 if slow_worse else 1)
    return two_pole(FREQUENCY, 1000, 1e5, 1e8) * highpass


@pytest.mark.parametrize("slow_worse", [True, False])
def test_two_crossings_pick_the_worse_in_both_orders(slow_worse):
    found = loop.crossings(FREQUENCY, two_crossings(slow_worse))
    margins = [crossing.margin for crossing in found]
    print(f"crossings: {[(f'{crossing.frequency:.3g} Hz', round(crossing.margin, 1)) for crossing in found]}")
    assert len(found) == 2
    assert (margins[0] < margins[1]) == slow_worse
    assert loop.worst_margin(found).margin == min(margins)
    assert loop.worst_margin(list(reversed(found))).margin == min(margins)


def test_leading_crossing_is_judged_against_minus_one():
    s = 1j * FREQUENCY
    ratio = 1e3 * (s / 1e3) / (1 + s / 1e3) / (1 + s / 1e6) ** 2
    found = loop.crossings(FREQUENCY, ratio)
    assert found[0].frequency == pytest.approx(1.0, rel=0.01)
    assert found[0].margin == pytest.approx(90, abs=0.5)


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError, match="does not cross"):
        loop.crossings(FREQUENCY, 10 + 0 * FREQUENCY)
    with pytest.raises(loop.LoopError, match="no crossing"):
        loop.worst_margin([])


# Band edges

def test_band_edges_of_a_known_response():
    s = 1j * FREQUENCY
    response = 0.9 * (s / 2e3) / (1 + s / 2e3) / (1 + s / 50e6)
    gain_db, low, high = loop.band(FREQUENCY, response)
    assert gain_db == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert low == pytest.approx(2e3, rel=0.01)
    assert high == pytest.approx(50e6, rel=0.01)


def test_low_edge_search_passes_over_a_slow_resonance():
    # Put a resonance at 100 Hz that rises above the -3 dB level, under a 2 kHz edge
    s = 1j * FREQUENCY
    highpass = (s / 2e3) / (1 + s / 2e3)
    bandpass = (s / (5 * 100)) / (1 + s / (5 * 100) + (s / 100) ** 2)
    response = highpass * (1 + 20 * bandpass) / (1 + s / 50e6)
    level = np.abs(response)
    assert level[np.argmin(abs(FREQUENCY - 100))] > 1 / math.sqrt(2)
    gain_db, low, high = loop.band(FREQUENCY, response)
    print(f"edge {low:.4g} Hz")
    assert low == pytest.approx(2e3, rel=0.05)


def test_response_without_an_edge_fails():
    s = 1j * FREQUENCY
    with pytest.raises(loop.LoopError, match="below"):
        loop.band(FREQUENCY, 1 / (1 + s / 50e6))
    with pytest.raises(loop.LoopError, match="above"):
        loop.band(FREQUENCY, (s / 2e3) / (1 + s / 2e3))


# Output impedance

@pytest.mark.parametrize("case, resistance", [("loop_zout_500", 500.0), ("loop_zout_2k", 2000.0)])
def test_zout_bench_de_embeds_the_load(tmp_path, case, resistance):
    text = spice.run(loop.zout_deck((CASES / f"{case}.spice").read_text(), case, R_LOAD), tmp_path / case)
    figures = loop.zout_figures(text)
    print(", ".join(f"{name} = {value:.2f}" for name, value in figures.items()))
    for value in figures.values():
        assert value == pytest.approx(resistance, rel=1e-3)

    # Without the de-embedding the bench would read the source in parallel with the load
    frequency, values = loop.sweep_tables(text, [["zout_v", "zout_i"]])
    naive = loop.magnitude_at(frequency, values["zout_v"], 1e6)
    assert naive == pytest.approx(resistance * R_LOAD / (resistance + R_LOAD), rel=1e-3)


def test_output_impedance_takes_the_current_into_the_block():
    assert loop.output_impedance(np.array([250.0]), np.array([0.5]))[0] == pytest.approx(500)


# Under-compensated copies

@pytest.mark.parametrize("termination, fraction", [
    case("loop:undercompensated_resistor_quarter", "resistor", loop.UNDERCOMPENSATION),
    case("loop:undercompensated_feedback_quarter", "feedback", loop.UNDERCOMPENSATION),
    case("loop:undercompensated_feedback_eighth", "feedback", 2 * loop.UNDERCOMPENSATION),
])
def test_undercompensated_copy_misses_the_margin_row(tmp_path, designs, termination, fraction):
    design = designs[(termination, "ss_cold")]
    copy = loop.replace(design, c_comp=design.c_comp / fraction)
    text = spice.run(loop.ac_deck(copy), tmp_path / "copy")
    margin = loop.margin_figures(text)["phase_margin_deg"]
    print(f"{termination} with C_c/{fraction}: least margin {margin:.2f} deg")
    assert margin < MARGIN_LIMIT


# Start-up measurements

TIME = np.arange(loop.TIME_POINTS) * loop.PRINT_STEP


def step_trace(level, settle_at, before):
    return np.where(TIME < settle_at, before, level)


def after_ramp(moment):
    """Time after the ramp of the first sample at or after a moment."""
    return TIME[np.searchsorted(TIME, moment)] - loop.RAMP


@pytest.mark.parametrize("share, settles", [(0.049, True), (0.051, False)])
def test_supply_just_inside_and_outside_the_band(share, settles):
    supply = step_trace(2.0 * (1 + share), 100.25e-6, 0.5)
    out = np.full_like(TIME, 1.5)
    result = loop.settling(TIME, supply, out, 3.0, 2.0)
    assert math.isfinite(result.final) == settles
    if settles:
        assert result.final == after_ramp(100.25e-6)


@pytest.mark.parametrize("level, settles", [(0.51, True), (0.49, False), (2.49, True), (2.51, False)])
def test_out_just_inside_and_outside_the_rails(level, settles):
    out = step_trace(level, 200.25e-6, 0.0)
    result = loop.settling(TIME, np.full_like(TIME, 2.0), out, 3.0, 2.0)
    assert math.isfinite(result.final) == settles


@pytest.mark.parametrize("order", ["short_then_long", "long_then_short"])
def test_settling_counts_from_the_last_excursion(order):
    supply = np.full_like(TIME, 2.0)
    first, second = ((100.25e-6, 120.25e-6), (300.25e-6, 500.25e-6))
    if order == "long_then_short":
        first, second = (100.25e-6, 280.25e-6), (300.25e-6, 310.25e-6)
    for start, stop in (first, second):
        supply[(TIME >= start) & (TIME < stop)] = 3.0
    result = loop.settling(TIME, supply, np.full_like(TIME, 1.5), 3.0, 2.0)
    assert result.first == after_ramp(loop.RAMP)
    assert result.final == after_ramp(second[1])


def test_supply_that_leaves_the_band_is_not_settled():
    supply = step_trace(2.0, 100.25e-6, 0.5)
    supply[TIME > 1.2e-3] = 1.8
    result = loop.settling(TIME, supply, np.full_like(TIME, 1.5), 3.0, 2.0)
    assert result.first == after_ramp(100.25e-6)
    assert math.isinf(result.final)


@pytest.mark.parametrize("time, supply", [
    (TIME[::-1], np.full_like(TIME, 2.0)),
    (TIME, np.full(len(TIME) - 1, 2.0)),
    (TIME, np.where(TIME > 1e-3, np.nan, 2.0)),
    (TIME[:1], np.full(1, 2.0)),
])
def test_garbled_trace_fails(time, supply):
    with pytest.raises(loop.LoopError):
        loop.settling(time, supply, np.full(len(time), 1.5), 3.0, 2.0)


def test_release_time():
    hold = step_trace(0.0, 400.25e-6, 1.0)
    assert loop.release_time(TIME, hold) == after_ramp(400.25e-6)
    assert math.isinf(loop.release_time(TIME, np.ones_like(TIME)))


def test_drift_of_a_ramp():
    values = 0.6 + 19.0 * TIME + 1e-4 * np.sin(2 * math.pi * 1e5 * TIME)
    assert loop.drift(TIME, values) == pytest.approx(19.0e-3, rel=1e-3)
    with pytest.raises(loop.LoopError, match="shorter"):
        loop.drift(TIME[:500], values[:500])


def test_tone_amplitude_beside_an_offset_and_a_ramp():
    values = 0.01 + 3.0 * TIME + 1.2e-3 * np.sin(2 * math.pi * loop.TONE_FREQUENCY * TIME + 0.3)
    assert loop.tone_amplitude(TIME, values) == pytest.approx(1.2e-3, rel=1e-3)
    with pytest.raises(loop.LoopError, match="cannot resolve"):
        loop.tone_amplitude(TIME[::40], values[::40])


# Design

@pytest.mark.parametrize("scale, direction", [(1.1, -1), (0.9, +1), (1.0, 0)])
def test_trim_code_moves_against_the_passives(designs, scale, direction):
    design = designs[("resistor", "ss_cold")]
    corner = loop.replace(design.corner, cap_scale=scale, res_scale=scale)
    copy = loop.replace(design, corner=corner, c_feedback=design.c_feedback / design.corner.cap_scale * scale,
                        r_brute=design.r_brute / design.corner.res_scale * scale)
    code = loop.trim_code(copy)
    gains = [abs(math.log(loop.passband_gain(copy, 1 + (other - loop.TRIM_MIDDLE) * loop.TRIM_STEP)))
             for other in range(loop.TRIM_CODES)]
    assert np.sign(code - loop.TRIM_MIDDLE) == direction
    assert gains[code] == min(gains)


def test_pseudo_resistor_is_the_kit_device_on_its_replica_bias(designs):
    deck = loop.startup_deck(designs[("resistor", "ff_hot")])
    pseudo = [line for line in deck.splitlines() if line.startswith("Xpseudo ")]
    assert len(pseudo) == 1 and " sg13_hv_pmos " in pseudo[0]
    gate = [line for line in deck.splitlines() if line.startswith("Bgate ")]
    assert gate == ["Bgate pseudo_gate 0 V = v(far) - v(filtered) + v(correction_in)"]

    # No path drives the gates hard on during start-up
    assert "hold" not in deck and "1e+06" not in gate[0]


def test_pseudo_transconductance_by_hand():
    thermal = 1.380649e-23 * 398.15 / 1.602176634e-19
    assert loop.pseudo_transconductance(0.54e-9, 125) == pytest.approx(0.54e-9 / (loop.PSEUDO_SLOPE * thermal))
    with pytest.raises(loop.LoopError):
        loop.pseudo_transconductance(0.0, 125)


# Bandwidths of the servo and the slow loop

def test_bandwidth_of_an_integrator():
    ratio = 100 / (1j * FREQUENCY)
    crossing, margin, peak = loop.bandwidth(FREQUENCY, ratio)
    assert crossing == pytest.approx(100, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)
    assert peak == pytest.approx(20 * math.log10(100 / FREQUENCY[0]))


def test_bandwidth_takes_the_highest_crossing():
    ratio = 10 / (1 + 1j * FREQUENCY / 1e3) + 3 * (1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 1e6) ** 2
    crossing, _, _ = loop.bandwidth(FREQUENCY, ratio)
    assert len(loop.crossings(FREQUENCY, ratio)) == 3
    assert crossing > 1e6


def test_loop_under_unity_has_no_bandwidth():
    crossing, margin, peak = loop.bandwidth(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY))
    assert (crossing, margin) == (0.0, 180.0)
    assert peak == pytest.approx(20 * math.log10(0.5), abs=1e-3)


@pytest.mark.parametrize("values", [np.zeros(loop.SWEEP_POINTS), np.full(loop.SWEEP_POINTS, np.nan), np.ones(1)])
def test_garbled_return_ratio_fails(values):
    with pytest.raises(loop.LoopError):
        loop.bandwidth(FREQUENCY[:len(values)], values)


@pytest.mark.parametrize("slow, servo, factor, separate", [
    (199.0, 2000.0, 10.0, True), (201.0, 2000.0, 10.0, False),
    (2000.0, 199.0, 10.0, False), (0.0, 2000.0, 1.0, True),
    (1999.0, 2000.0, 1.0, True), (2001.0, 2000.0, 1.0, False)])
def test_slow_loop_just_inside_and_outside_its_separation(slow, servo, factor, separate):
    assert loop.separated(slow, servo, factor) == separate


@pytest.mark.parametrize("slow, servo", [(-1.0, 2000.0), (10.0, 0.0), (math.nan, 2000.0), (10.0, math.inf)])
def test_separation_of_impossible_bandwidths_fails(slow, servo):
    with pytest.raises(loop.LoopError):
        loop.separated(slow, servo, 10.0)


# Operating points with the replica off and the share of gmin

def mismatch_log(sign, correction, input_ma=1.55):
    return (f"mismatch_{sign}_correction_mv = {correction}\nmismatch_{sign}_ant_v = 0.6\n"
            f"mismatch_{sign}_input_ma = {input_ma}\n")


@pytest.mark.parametrize("correction, inside", [(47.4, True), (47.6, False), (-47.4, True), (-47.6, False)])
def test_correction_just_inside_and_at_the_edge_of_its_reach(correction, inside):
    operating = {"input_ma": 1.55}
    if inside:
        figures = loop.mismatch_figures(mismatch_log("low", correction, 1.5531), "low", operating)
        assert figures["correction_low_mv"] == correction
        assert figures["input_low_error_pct"] == pytest.approx(0.2)
    else:
        with pytest.raises(loop.LoopError):
            loop.mismatch_figures(mismatch_log("low", correction), "low", operating)


def test_mismatch_log_without_its_correction_fails():
    with pytest.raises(spice.SimulationError):
        loop.mismatch_figures("mismatch_low_ant_v = 0.6\n", "low", {"input_ma": 1.55})


def gmin_logs(model=(4.77747, 0.0), deck=(4.79888, 0.0685946), default=(6.918, 6.85946)):
    return {step: f"dantenna_pa = {values[0]}\ndpantenna_pa = {values[1]}\n"
            for step, values in (("model", model), ("deck", deck), ("default", default))}


def test_gmin_shares_by_hand():
    figures = loop.gmin_figures(gmin_logs())
    assert figures["leakage_model_pa"] == pytest.approx(4.77747)
    assert figures["dantenna_default_gmin_share_pct"] == pytest.approx((6.918 / 4.77747 - 1) * 100)
    assert figures["deck_gmin_share_pct"] == pytest.approx(((4.79888 - 0.0685946) / 4.77747 - 1) * 100)
    assert figures["default_gmin_share_pct"] == pytest.approx(((6.918 - 6.85946) / 4.77747 - 1) * 100)

    # The default gmin across the dpantenna cancels nearly the whole leakage at -40 C
    assert -100 < figures["default_gmin_share_pct"] < -95


@pytest.mark.parametrize("logs", [
    {step: text for step, text in gmin_logs().items() if step != "deck"},
    dict(gmin_logs(), deck="dantenna_pa = 4.8\n"),
    dict(gmin_logs(), model="dantenna_pa = 4.8x\ndpantenna_pa = 0\n"),
    gmin_logs(model=(1.0, 1.5)),
])
def test_missing_or_garbled_gmin_runs_fail(logs):
    with pytest.raises((loop.LoopError, spice.SimulationError)):
        loop.gmin_figures(logs)


def test_value_at_interpolates_and_stays_inside_the_trace():
    trace = TIME * 1e3
    assert loop.value_at(TIME, trace, 1e-3) == pytest.approx(1.0)
    assert loop.value_at(TIME, trace, 0.25e-6) == pytest.approx(0.25e-3)
    with pytest.raises(loop.LoopError):
        loop.value_at(TIME, trace, 2e-3)


def test_required_figures_follow_the_runs_of_each_case():
    assert "settle_us" not in loop.required("feedback", "ff_hot")
    assert "low_settle_us" in loop.required("resistor", "ff_hot")
    assert "low_settle_us" not in loop.required("resistor", "tt")
    assert "default_gmin_share_pct" in loop.required("feedback", "ss_cold")
    assert "default_gmin_share_pct" not in loop.required("resistor", "ff_hot")


def test_closed_deck_holds_the_switch_closed(designs):
    deck = loop.closed_deck(designs[("resistor", "tt")])
    assert "Vclosed closed 0 dc 1" in deck
    assert loop.ac_deck(designs[("resistor", "tt")]).count("Vclosed closed 0 dc 0") == 1


# Committed table

def test_table_holds_every_run(table):
    assert set(table) == {(termination, corner) for termination in loop.TERMINATIONS for corner in loop.CORNERS}


def test_gain_and_zout_agree_with_hand_formulas(table, designs):
    for key, design in designs.items():
        figures = table[key]
        hand_gain = 20 * math.log10(loop.passband_gain(design))
        if design.termination == "resistor":
            hand_zout = design.r_brute
        else:
            hand_zout = design.c_replica / design.c_feedback * design.r_sense / loop.REPLICAS
        print(f"{key}: gain {figures['gain_1meg_db']:.3f} against {hand_gain:.3f} dB, "
              f"Z_out {figures['zout_1meg_ohm']:.1f} against {hand_zout:.1f} ohm")
        assert figures["gain_1meg_db"] == pytest.approx(hand_gain, abs=0.3)
        assert figures["zout_1meg_ohm"] == pytest.approx(hand_zout, rel=0.1)


def test_fast_crossing_agrees_with_the_hand_estimate(table, designs):
    # Hold only the resistor termination to beta gm1 / (2 pi C_c), because the
    # replicas also sense the capacitor currents at out, which add feedback above 10 MHz
    for corner in loop.CORNERS:
        key, design = ("resistor", corner), designs[("resistor", corner)]
        figures = table[key]
        feedback = design.c_feedback * design.trim
        beta = feedback / (design.c_antenna + feedback + design.c_input + design.c_parasitic)
        hand = beta * design.gm_first / (2 * math.pi * design.c_comp)
        fast = max(figures[f"crossing_{number}_hz"] for number in range(1, int(figures["crossings"]) + 1))
        print(f"{key}: fast crossing {fast:.4g} Hz against {hand:.4g} Hz")
        assert fast == pytest.approx(hand, rel=0.3)


def test_startup_tone_agrees_with_the_ac_gain(table):
    runs = [figures for figures in table.values() if "gain_100k_tran_db" in figures]
    assert len(runs) == len(loop.CORNERS) * len(loop.STARTUP_TERMINATIONS)
    for figures in runs:
        assert figures["gain_100k_tran_db"] == pytest.approx(figures["gain_100k_db"], abs=0.05)


def test_pseudo_resistor_carries_the_diode_leakage_at_rest(table):
    for key, figures in table.items():
        assert figures["pseudo_current_pa"] == pytest.approx(figures["diode_current_pa"], rel=0.01), key
        assert figures["pseudo_resistance_gohm"] > 10, key


def test_pseudo_transconductance_agrees_with_the_operating_point(table):
    # Weak inversion: gm = I/(n*kT/q) with the slope factor of the one-off gate sweep
    for corner in ("ff_hot", "ss_cold"):
        figures = table[("resistor", corner)]
        hand = loop.pseudo_transconductance(figures["pseudo_current_pa"] * 1e-12, figures["temp_c"]) * 1e9
        print(f"{corner}: gm {figures['pseudo_gm_ns']:.4g} nS from .op, {hand:.4g} nS by hand")
        assert figures["pseudo_gm_ns"] == pytest.approx(hand, rel=0.3)


def startup_case(corner, sign):
    name = f"loop:startup_resistor_{corner}" + (f"_replica_{sign}" if sign else "")
    return case(name, corner, sign)


@pytest.mark.parametrize("corner, sign", [startup_case(corner, None) for corner in loop.CORNERS]
                         + [startup_case(corner, sign) for corner in loop.MISMATCH_CORNERS
                            for sign in loop.MISMATCH_SIGNS])
def test_startup_settles_within_the_row(table, corner, sign):
    prefix = f"{sign}_" if sign else ""
    figures = table[("resistor", corner)]
    settle = figures[f"{prefix}settle_us"]
    print(f"{corner} {sign or 'nominal'}: settled at {settle:g} us, input current "
          f"{figures[prefix + 'input_end_error_pct']:+.2f} % at 1.5 ms, "
          f"V(ant) drift {figures[prefix + 'ant_drift_mv_per_ms']:+.3f} mV/ms")
    assert settle <= 1000


def test_slow_loop_lies_under_the_servo(table):
    for key, figures in table.items():
        assert loop.separated(figures["slow_crossing_hz"], figures["servo_crossing_hz"], loop.SLOW_SEPARATION), key
        assert loop.separated(figures["closed_slow_crossing_hz"], figures["closed_servo_crossing_hz"], 1.0), key
        assert figures["slow_under_servo"] == 1 and figures["closed_slow_under_servo"] == 1


@pytest.mark.parametrize("corner, per_tenth", [("ss_cold", 1.11), ("ff_hot", 1.06)])
def test_diodes_of_the_deck_agree_with_the_leakage_table(table, corner, per_tenth):
    # The table is at 0.7 V; the leakage rises by the given factor for every 0.1 V of ant
    rows = leakage.read_table(loop.LEAKAGE)
    figures = table[("resistor", corner)]
    dantenna, dpantenna = leakage.currents_at(rows, int(figures["temp_c"]))
    expected = (dantenna - dpantenna) * per_tenth ** ((figures["ant_v"] - 0.7) / 0.1) * 1e12
    measured = figures.get("leakage_model_pa", figures["diode_current_pa"])
    print(f"{corner}: {measured:.4g} pA in the deck, {expected:.4g} pA from the leakage table")
    assert measured == pytest.approx(expected, rel=0.03)


def test_gmin_share_of_the_dantenna_by_hand(table):
    # The default gmin sits across each of the dantenna model's three elements
    figures = table[("resistor", "ss_cold")]
    hand = 3 * loop.DEFAULT_GMIN * figures["ant_v"] / (figures["leakage_model_pa"] * 1e-12) * 100
    assert figures["dantenna_default_gmin_share_pct"] == pytest.approx(hand, rel=0.05)




def test_doc_table_matches_the_committed_table(table):
    assert loop.DOC_TABLES.read_text() == loop.doc_tables(table, loop.TABLE.relative_to(loop.ROOT))


# Table reader

def committed_lines():
    return loop.TABLE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "loop.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="No such file"):
        loop.read_table_file(tmp_path / "missing.csv")


def test_table_without_its_generator_line_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="first line"):
        loop.read_table_file(write(tmp_path, committed_lines()[1:]))


@pytest.mark.parametrize("figure, text, message", [
    ("gain_1meg_db", "0.0x8", "garbled"),
    ("gain_1meg_db", "nan", "gain_1meg_db = nan"),
    ("f_low_khz", "inf", "f_low_khz = inf"),
    ("settle_us", "-inf", "settle_us = -inf"),
])
def test_garbled_value_fails(tmp_path, figure, text, message):
    lines = committed_lines()
    number = next(index for index, line in enumerate(lines) if line.startswith(f"resistor,ss_cold,{figure},"))
    lines[number] = f"resistor,ss_cold,{figure},{text}"
    with pytest.raises(loop.LoopError, match=message):
        loop.read_table_file(write(tmp_path, lines))


def test_table_without_a_figure_fails(tmp_path):
    lines = [line for line in committed_lines() if not line.startswith("feedback,ff_hot,zout_30meg_ohm,")]
    with pytest.raises(loop.LoopError, match="feedback at ff_hot has no zout_30meg_ohm"):
        loop.read_table_file(write(tmp_path, lines))


def test_repeated_figure_fails(tmp_path):
    lines = committed_lines()
    repeated = next(line for line in lines if line.startswith("resistor,ff_hot,out_v,"))
    with pytest.raises(loop.LoopError, match="repeats out_v"):
        loop.read_table_file(write(tmp_path, lines + [repeated]))


def test_unsettled_run_reads_as_infinite(tmp_path):
    lines = committed_lines()
    number = next(index for index, line in enumerate(lines) if line.startswith("resistor,ss_cold,settle_us,"))
    lines[number] = "resistor,ss_cold,settle_us,inf"
    assert math.isinf(loop.read_table_file(write(tmp_path, lines))[("resistor", "ss_cold")]["settle_us"])
