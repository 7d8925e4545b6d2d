# Output stage tests

import math

import numpy as np
import pytest

from sizing import output, spice

CASES = output.ROOT / "tests" / "cases"
RUNS = [CASES / f"output_resistor_ss_hot_run{number}.log" for number in range(1, 9)]
QUIESCENT = CASES / "output_quiescent_tt.log"
RESISTOR = output.TERMINATIONS["resistor"]
FEEDBACK = output.TERMINATIONS["feedback"]


def record(amplitude, clip=None, offset=0.0, slope=0.0, phase=0.3, cycles=2, points=100):
    """A uniform record of whole cycles at 1 MHz, optionally clipped."""
    times = 10e-6 + np.arange(cycles * points + 1) / (points * output.FREQUENCY)
    values = amplitude * np.sin(2 * np.pi * output.FREQUENCY * times + phase)
    if clip is not None:
        values = np.clip(values, -clip, clip)
    return times, values + offset + slope * (times - times[0])


def log_text(path=RUNS[1]):
    return path.read_text()


def run_amplitude(path):
    return spice.figures(path.read_text(), required=("amplitude",))["amplitude"]


# Fundamental

def test_fit_gives_amplitude_of_sine():
    times, values = record(0.7, offset=0.05, slope=2e3)
    assert output.fundamental(times, values) == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0, 2e3])
def test_fit_of_clipped_sine_matches_analytic_fundamental(slope):
    times, values = record(0.9, clip=0.6, offset=0.01, slope=slope)
    analytic = output.clipped_fundamental(0.9, 0.6)
    print(f"clipped sine: fit {output.fundamental(times, values):.6f} V, analytic {analytic:.6f} V")
    assert output.fundamental(times, values) == pytest.approx(analytic, rel=1e-4)
    assert analytic < 0.9


def test_analytic_fundamental_matches_dense_transform():
    phase = np.linspace(0, 2 * np.pi, 200000, endpoint=False)
    clipped = np.clip(0.9 * np.sin(phase), -0.6, 0.6)
    dense = 2 * abs(np.mean(clipped * np.exp(-1j * phase)))
    assert output.clipped_fundamental(0.9, 0.6) == pytest.approx(dense, rel=1e-6)
    assert output.clipped_fundamental(0.5, 0.6) == 0.5


def test_record_of_partial_cycles_fails():
    times, values = record(0.7)
    with pytest.raises(output.OutputError, match="whole number"):
        output.fundamental(times[:-20], values[:-20])


def test_unevenly_sampled_record_fails():
    times, values = record(0.7)
    times = times.copy()
    times[50] += 2e-9
    with pytest.raises(output.OutputError, match="uniformly"):
        output.fundamental(times, values)


# Compression point

def test_point_just_past_1db_is_interpolated():
    points = [(0.5, 0.2), (0.6, 0.6), (0.7, 1.01)]
    level_db = 20 * math.log10(0.6) + (1.0 - 0.6) / (1.01 - 0.6) * 20 * math.log10(0.7 / 0.6)
    hand = 10 * math.log10((0.98 * 10 ** ((level_db - 1) / 20)) ** 2 / 1000 / 1e-3)
    assert output.compression_point(points, 0.98) == pytest.approx(hand, abs=1e-9)
    assert output.compression_point(points[::-1], 0.98) == pytest.approx(hand, abs=1e-9)


def test_curve_just_inside_1db_never_compresses():
    with pytest.raises(output.OutputError, match="never compresses"):
        output.compression_point([(0.5, 0.2), (0.6, 0.6), (0.7, 0.99)], 1.0)


def test_curve_compressed_at_lowest_step_fails():
    with pytest.raises(output.OutputError, match="lowest step"):
        output.compression_point([(0.5, 1.2), (0.6, 1.6)], 1.0)


def test_first_crossing_is_taken_in_both_orders():
    points = [(0.5, 0.5), (0.6, 1.5), (0.7, 0.8), (0.8, 2.0)]
    first = output.compression_point(points[:2], 1.0)
    assert output.compression_point(points, 1.0) == pytest.approx(first, abs=1e-12)
    assert output.compression_point(points[::-1], 1.0) == pytest.approx(first, abs=1e-12)


def test_search_of_curve_that_never_compresses_fails_within_eight_runs():
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return 1.0

    with pytest.raises(output.OutputError, match="never compresses"):
        output.compression_search(measure, 0.05, 0.5)
    print(f"runs: {len(calls)}")
    assert len(calls) == output.MAX_RUNS


def test_search_on_hard_clipper_finds_hand_figure():
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return output.clipped_fundamental(amplitude, 0.6) / amplitude

    # Start 4 dB low, so that the search steps up before it narrows
    p1db, small_signal, points = output.compression_search(measure, 0.06, 0.6 * 10 ** (-4 / 20))
    hand = output.hand_p1db(RESISTOR, 3.0)
    print(f"hard clipper: search {p1db:.4f} dBm in {len(calls)} runs, hand {hand:.4f} dBm")
    assert small_signal == 1.0
    assert len(calls) <= output.MAX_RUNS
    assert p1db == pytest.approx(hand, abs=0.02)


# Hand figure

def test_clip_levels_from_the_rails():
    assert output.load_clip(RESISTOR, 3.0) == pytest.approx(0.6)
    assert output.load_clip(FEEDBACK, 3.0) == pytest.approx(1.0)
    assert RESISTOR.peak_ma(3.0) == pytest.approx(1.2)
    assert FEEDBACK.peak_ma(3.0) == pytest.approx(2.0)


def test_power_of_one_volt_peak_is_0dbm():
    assert output.dbm(1.0) == pytest.approx(0.0, abs=1e-12)
    assert output.dbm(0.6) == pytest.approx(-4.437, abs=1e-3)


def test_overdrive_at_1db_matches_bisection_of_dense_transform():
    phase = np.linspace(0, 2 * np.pi, 20000, endpoint=False)

    def gain(overdrive):
        clipped = np.clip(overdrive * np.sin(phase), -1, 1)
        return 2 * abs(np.mean(clipped * np.exp(-1j * phase))) / overdrive

    low, high = 1.0, 3.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > 10 ** (-1 / 20) else (low, middle)
    print(f"overdrive at 1 dB: {output.clip_overdrive():.6f}, bisection {low:.6f}")
    assert output.clip_overdrive() == pytest.approx(low, rel=1e-4)


def test_simulated_point_agrees_with_hand_figure():
    texts = [path.read_text() for path in RUNS]
    simulated = output.compression_from_logs(texts)
    hand = output.hand_p1db(RESISTOR, 3.0)
    print(f"resistor at ss_hot: simulated {simulated:.3f} dBm, hand {hand:.3f} dBm")
    difference = output.compare_with_hand(simulated, hand)
    assert abs(difference) < 3.0
    table = output.compression_points(output.read_table(), "resistor")["ss_hot"]
    assert simulated == pytest.approx(table, abs=1e-3)


@pytest.mark.parametrize("error_db", [-3.0103, 3.0103])
def test_hand_comparison_catches_a_factor_of_two(error_db):
    simulated = output.compression_from_logs([path.read_text() for path in RUNS])
    with pytest.raises(output.OutputError, match="from the hand figure"):
        output.compare_with_hand(simulated + error_db, output.hand_p1db(RESISTOR, 3.0))


def test_hand_figure_of_the_other_termination_fails():
    simulated = output.compression_from_logs([path.read_text() for path in RUNS])
    with pytest.raises(output.OutputError, match="from the hand figure"):
        output.compare_with_hand(simulated, output.hand_p1db(FEEDBACK, 3.0))


# Transient logs

def test_record_is_read_from_log():
    times, load = output.read_record(log_text(), run_amplitude(RUNS[1]))
    assert len(times) == output.RECORD_POINTS
    assert times[-1] - times[0] == pytest.approx(output.RECORD_CYCLES / output.FREQUENCY, rel=1e-9)
    assert 0.5 < np.max(load) < 0.7


def test_truncated_record_fails():
    lines = log_text().splitlines()
    header = lines.index(next(line for line in lines if line.split()[:2] == ["Index", "time"]))
    truncated = "\n".join(lines[:header + 2 + 150]) + "\n"
    with pytest.raises(spice.SimulationError, match="150 rows, not 201"):
        output.read_record(truncated, run_amplitude(RUNS[1]))


def test_garbled_record_fails():
    text = log_text()
    line = next(line for line in text.splitlines() if line.startswith("100\t"))
    value = line.split()[2]
    garbled = text.replace(line, line.replace(value, value[:3] + "x" + value[4:]))
    with pytest.raises(spice.SimulationError, match="garbled"):
        output.read_record(garbled, run_amplitude(RUNS[1]))


def test_record_without_table_fails():
    text = log_text().replace("Index   time", "Index   tyme")
    with pytest.raises(spice.SimulationError, match="0 tables"):
        output.read_record(text, run_amplitude(RUNS[1]))


def test_log_of_another_amplitude_fails():
    with pytest.raises(spice.SimulationError, match="not 0.7"):
        output.read_record(log_text(), 0.7)


def test_search_without_its_steps_fails():
    with pytest.raises(output.OutputError, match="fewer than a reference and two steps"):
        output.compression_from_logs([path.read_text() for path in RUNS[:2]])


# Quiescent current

def test_quiescent_log_is_read():
    current, values = output.read_quiescent(QUIESCENT.read_text(), 3.3)
    assert current == pytest.approx(0.407491)
    assert output.quiescent_currents(output.read_table(), "resistor")["tt"] == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("out_v = 1.65011", "out_v = 1.65611", "not vdd/2"),
    ("gate_p = 2.14833", "gate_p = 3.1", "drive limit"),
    ("gate_n = 1.13133", "gate_n = 0.2", "drive limit"),
    ("vdd = 3.3", "vdd = 3.6", "not 3.3 V"),
    ("iq = 0.000407491", "iq = 0.00040x491", "no iq"),
])
def test_garbled_quiescent_log_fails(old, new, message):
    text = QUIESCENT.read_text()
    assert old in text
    with pytest.raises(spice.SimulationError, match=message):
        output.read_quiescent(text.replace(old, new), 3.3)


def quiescent_row():
    return output.read_limits()[1]


@pytest.mark.parametrize("bad", [0.2499, 1.5001])
def test_quiescent_just_outside_row_is_refused(bad):
    low, high = quiescent_row()
    assert (low, high) == (0.25, 1.5)
    for currents in ({"tt": 0.4, "ff_hot": bad}, {"ff_hot": bad, "tt": 0.4}):
        with pytest.raises(output.OutputError, match="outside the row"):
            output.check_quiescent(currents, (low, high))


def test_quiescent_at_row_ends_is_taken():
    output.check_quiescent({"ss_cold": 0.25, "ff_hot": 1.5}, quiescent_row())


def test_committed_quiescent_currents_lie_in_row():
    rows = output.read_table()
    for termination in output.TERMINATIONS:
        currents = output.quiescent_currents(rows, termination)
        output.check_quiescent({corner: currents[corner] for corner in output.required_corners()}, quiescent_row())
        assert min(currents.values()) >= output.QUIESCENT_MARGIN * quiescent_row()[0] - 1e-3


# Bias and sizes

def curve(shift):
    bias = np.linspace(1.5, 3.0, 301)
    return bias, np.exp((bias - shift) / 0.2)


def test_bias_follows_the_corner_that_needs_most_in_both_orders():
    curves = {"ss_cold": curve(2.4), "ff_hot": curve(2.2)}
    needed = 2.4 + 0.2 * math.log(0.3)
    for ordered in (curves, dict(reversed(list(curves.items())))):
        bias, corner = output.choose_bias(ordered, 0.3)
        assert corner == "ss_cold"
        assert bias == pytest.approx(math.ceil(needed * 1e3) / 1e3, abs=1e-9)


def test_bias_curve_that_never_reaches_floor_fails():
    bias, iq = curve(2.4)
    with pytest.raises(output.OutputError, match="does not reach"):
        output.choose_bias({"ss_cold": (bias, iq * 1e-3)}, 0.3)


def test_bias_curve_that_falls_fails():
    bias, iq = curve(2.4)
    with pytest.raises(output.OutputError, match="does not rise"):
        output.choose_bias({"ss_cold": (bias, iq[::-1])}, 0.3)


def test_width_follows_least_density_in_both_orders():
    for densities in ({"ss_cold": 0.26, "ss_hot": 0.16}, {"ss_hot": 0.16, "ss_cold": 0.26}):
        width, corner = output.width_needed(2.0, densities)
        assert corner == "ss_hot" and width == pytest.approx(12.5)


def test_zero_density_fails():
    with pytest.raises(output.OutputError, match="current density"):
        output.width_needed(2.0, {"ss_cold": 0.26, "ss_hot": 0.0})


def test_length_is_the_shortest_within_tolerance_in_both_orders():
    noise = {0.5: 2.0, 1.0: 1.2, 2.0: 1.0 * output.LENGTH_NOISE_TOLERANCE, 3.0: 1.0}
    for ordered in (noise, dict(reversed(list(noise.items())))):
        assert output.choose_length(ordered) == 2.0
    noise[2.0] = 1.0 * output.LENGTH_NOISE_TOLERANCE + 1e-6
    assert output.choose_length(noise) == 3.0


@pytest.mark.parametrize("w_um, nf", [(12, 2), (13, 2), (20, 2), (21, 4), (41, 8), (77, 8), (134, 16)])
def test_fingers_are_even_on_grid_and_at_most_10um(w_um, nf):
    assert output.fingers_for(w_um) == nf
    finger = w_um / nf
    assert finger <= output.FINGER_LIMIT and nf % 2 == 0
    assert finger / output.GRID == pytest.approx(round(finger / output.GRID), abs=1e-6)


def test_committed_sizes_obey_the_kit_and_the_units():
    rows = output.read_table()
    for termination in output.TERMINATIONS:
        for kind, device in output.device_sizes(rows, termination).items():
            assert device.l_um >= min(output.LENGTHS)
            assert device.nf % 2 == 0 and device.w_um / device.nf <= output.FINGER_LIMIT


def test_committed_nmos_carries_the_peak_and_quartered_does_not(tmp_path):
    corner = output.all_corners(output.read_limits()[0])["ss_hot"]
    device = output.device_sizes(output.read_table(), "feedback")["nmos"]
    quarter = output.Device(device.w_um / 4, device.l_um, device.nf)
    deck = output.drive_deck("nmos", device, corner, FEEDBACK.headroom_v)
    deck = deck.replace("Vdrain d 0", f"{quarter.line('nmos', 'Xq', 'dq', 'g', '0')}\nVquarter dq 0 "
                        f"{FEEDBACK.headroom_v:g}\nVdrain d 0")
    deck = deck.replace('echo "id = $&id"', 'echo "id = $&id"\nlet id_quarter = abs(i(vquarter))\n'
                        'echo "id_quarter = $&id_quarter"')
    values = spice.figures(spice.run(deck, tmp_path / "drive"), required=("id", "id_quarter"))
    print(f"feedback nmos at ss_hot, gate 0.2 V from vdd, 0.5 V drain: {values['id'] * 1e3:.3f} mA, "
          f"W quartered {values['id_quarter'] * 1e3:.3f} mA")
    assert values["id"] * 1e3 >= FEEDBACK.peak_ma(3.0)
    assert values["id_quarter"] * 1e3 < FEEDBACK.peak_ma(3.0) / 2


# Table

def sample_results():
    corners = {"tt": output.Corner("tt", "tt", 3.3, 27), "ss_cold": output.Corner("ss_cold", "ss", 3.0, -40),
               "tt_cold": output.Corner("tt_cold", "tt", 3.3, -40), "tt_hot": output.Corner("tt_hot", "tt", 3.3, 125)}
    spectrum = {"en_10k": 4e-21, "en_100k": 4e-22, "en_1meg": 4e-23, "en_30meg": 3e-23, "cin_f": 1e-12}
    return {"feedback": {
        "sizes": {"nmos": output.Device(77, 3, 8), "pmos": output.Device(134, 1.5, 16)},
        "bias_v": 2.345, "corners": corners,
        "iq_ma": {"tt": 0.39, "ss_cold": 0.3, "tt_cold": 0.391, "tt_hot": 0.392},
        "compression": {"tt": {"p1db_dbm": 3.1, "hand_dbm": 2.2, "runs": 7},
                        "ss_cold": {"p1db_dbm": 2.4, "hand_dbm": 1.0, "runs": 8}},
        "noise": {(kind, temp): spectrum for kind in output.DEVICES for temp in (-40, 27, 125)},
    }}


def sample_table(tmp_path):
    path = tmp_path / "output.csv"
    output.write_table(output.table_rows(sample_results()), path)
    return path


def test_table_round_trip(tmp_path):
    rows = output.read_table(sample_table(tmp_path))
    assert output.device_sizes(rows, "feedback")["pmos"] == output.Device(134, 1.5, 16)
    assert output.quiescent_currents(rows, "feedback", ["tt", "ss_cold"]) == {
        "tt": 0.39, "ss_cold": 0.3, "tt_cold": 0.391, "tt_hot": 0.392}
    assert output.compression_points(rows, "feedback", ["tt", "ss_cold"]) == {"tt": 3.1, "ss_cold": 2.4}
    assert output.drain_noise_density(rows, "feedback", "pmos", 125, 1e6) == 4e-23


def test_missing_table_fails(tmp_path):
    with pytest.raises(output.OutputError, match="output.csv"):
        output.read_table(tmp_path / "output.csv")


@pytest.mark.parametrize("old, new, message", [
    ("feedback,w_um,nmos,,,,,77", "feedback,w_um,nmos,,,,,7x7", "garbled"),
    ("feedback,w_um,nmos,,,,,77", "feedback,w_um,,,,,,77", "garbled in device"),
    ("feedback,p1db_dbm,,tt,3.3,27,,3.1000", "feedback,p1db_dbm,,tt,3.3,,,3.1000", "garbled in temp_c"),
    ("feedback,bias_v,,,,,,2.345", "feedback,bias_v,,,,,,", "garbled"),
    ("feedback,bias_v,,,,,,2.345", "feedback,gain_v,,,,,,2.345", "quantity"),
    ("feedback,bias_v,,,,,,2.345", "shunt,bias_v,,,,,,2.345", "termination"),
    ("feedback,compression_runs,,tt,3.3,27,,7", "feedback,compression_runs,,tt,3.3,27,,9", "compression runs"),
    ("feedback,nf,nmos,,,,,8", "feedback,nf,nmos,,,,,8.5", "whole number"),
    ("# Generated by python3 -m sizing.output", "# Generated by python3 -m sizing.budget", "first line"),
    ("termination,quantity", "terminal,quantity", "columns"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = sample_table(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(output.OutputError, match=message):
        output.read_table(path)


def test_repeated_row_fails(tmp_path):
    path = sample_table(tmp_path)
    path.write_text(path.read_text() + "feedback,bias_v,,,,,,2.4\n")
    with pytest.raises(output.OutputError, match="repeats bias_v"):
        output.read_table(path)


def test_truncated_table_is_missing_entries(tmp_path):
    path = sample_table(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    rows = output.read_table(path)
    with pytest.raises(output.OutputError, match="no s_drain_a2_hz"):
        output.drain_noise_density(rows, "feedback", "pmos", 125, 1e6)


def test_missing_entries_fail(tmp_path):
    rows = output.read_table(sample_table(tmp_path))
    with pytest.raises(output.OutputError, match="no s_drain_a2_hz"):
        output.drain_noise_density(rows, "feedback", "nmos", 85, 1e6)
    with pytest.raises(output.OutputError, match="no iq_ma of feedback at ff_hot"):
        output.quiescent_currents(rows, "feedback", ["tt", "ff_hot"])
    with pytest.raises(output.OutputError, match="no w_um of resistor"):
        output.device_sizes(rows, "resistor")


def test_committed_table_is_complete():
    rows = output.read_table()
    for termination in output.TERMINATIONS:
        output.device_sizes(rows, termination)
        output.quiescent_currents(rows, termination)
        output.compression_points(rows, termination)
        output.hand_points(rows, termination)
        for kind in output.DEVICES:
            for temp in (-40, 27, 125):
                for frequency in (1e4, 1e5, 1e6, 3e7):
                    assert output.drain_noise_density(rows, termination, kind, temp, frequency) > 0


def test_committed_drain_noise_agrees_with_output_noise_run(tmp_path):
    deck = (CASES / "output_drain_noise.sp").read_text()
    deck = deck.replace("\n", f"\n{spice.corner_header(125)}\n", 1)
    values = spice.figures(spice.run(deck, tmp_path / "noise"), required=("second_id", "second_s_drain"))
    rows = output.read_table()
    device = output.device_sizes(rows, "feedback")["nmos"]
    assert f"w={device.w_um:g}u l={device.l_um:g}u ng={device.nf}" in deck
    current = next(row["value"] for row in rows if row["termination"] == "feedback"
                   and row["quantity"] == "noise_id_ma" and row["device"] == "nmos" and row["temp_c"] == 125)
    assert values["second_id"] * 1e3 == pytest.approx(current, rel=1e-3)
    table = output.drain_noise_density(rows, "feedback", "nmos", 125, 1e6)
    print(f"feedback nmos at 125 C, 1 MHz: table {table:.4e} A^2/Hz, output noise {values['second_s_drain']:.4e} A^2/Hz")
    assert table == pytest.approx(values["second_s_drain"], rel=0.02)


# Mixed termination

def test_mixed_deck_regulates_the_load_behind_r_b():
    termination = output.Termination("rb200", "R_b = 200 ohm", 0.1, 200.0, True, replicas=True)
    corner = output.Corner("ss_hot", "ss", 3.0, 125)
    lines = output.termination_lines(termination, corner, 0.8).splitlines()
    assert lines[:3] == ["Rseries out series 200", "Cseries series load 1e-07", "Rload load 0 500"]
    assert "Bsense sense 0 V = v(load) + v(servo)" in lines
    assert "Vtarget target 0 dc 0 sin(0 0.8 1e+06)" in lines
    assert termination.target_scale() == 1.0
    assert RESISTOR.target_scale() == 2.0


def test_termination_without_resistor_or_replicas_fails():
    with pytest.raises(output.OutputError, match="neither R_b nor replicas"):
        output.Termination("none", "nothing", 0.5, 0.0, True)


def test_square_bound_lies_over_the_hard_clip_of_both_terminations():
    for termination in (RESISTOR, FEEDBACK):
        for vdd in (3.0, 3.3, 3.6):
            assert output.hand_p1db(termination, vdd) < output.square_bound(termination.series_ohm, vdd)
    with pytest.raises(output.OutputError, match="no clip level"):
        output.square_bound(-1.0, 3.0)
