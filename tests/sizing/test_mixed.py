# Mixed output termination tests

import math
import random
import re

import pytest

from sizing import budget, mixed, output
from sizing import termination as terms

LIMITS = budget.Limits({"en_100k": 10e-9, "en_1meg": 5e-9}, {"en_10k": 100e-9, "en_30meg": 5e-9}, 4.0)
QUIESCENT_ROW = (0.25, 1.5)
BOLTZMANN = 1.380649e-23


# Headroom and drive

def test_headroom_follows_the_swing_down_to_the_floor():
    assert mixed.headroom(0, 3.0) == pytest.approx(0.5)
    assert mixed.headroom(150, 3.0) == pytest.approx(0.2)
    assert mixed.headroom(200, 3.0) == pytest.approx(0.1)
    assert mixed.headroom(500, 3.0) == mixed.HEADROOM_FLOOR


def test_headroom_just_past_the_floor():
    # R_b = 199 ohm leaves 0.102 V; R_b = 201 ohm would leave 0.098 V and takes the floor
    above = mixed.termination_for(199, 3.0)
    below = mixed.termination_for(201, 3.0)
    assert above.headroom_v == pytest.approx(0.102)
    assert above.peak_ma(3.0) == pytest.approx(2.0)
    assert below.headroom_v == mixed.HEADROOM_FLOOR
    assert below.peak_ma(3.0) == pytest.approx(1.4 / 701 * 1e3)
    assert below.peak_ma(3.0) < 2.0


def test_peak_under_the_floor_by_hand():
    assert mixed.termination_for(250, 3.0).peak_ma(3.0) == pytest.approx(1.4 / 750 * 1e3)
    assert mixed.termination_for(500, 3.0).peak_ma(3.0) == pytest.approx(1.4)


def test_candidates_carry_replicas_below_500_ohm():
    for series_ohm in mixed.SERIES_OHMS:
        termination = mixed.termination_for(series_ohm, 3.0)
        assert termination.replicas == (series_ohm < 500)
        assert termination.noise_sets_length == (series_ohm < 500)
        assert termination.series_ohm == series_ohm


def test_series_resistor_outside_the_output_impedance_fails():
    for series_ohm in (-1, 501):
        with pytest.raises(mixed.MixedError, match="outside"):
            mixed.headroom(series_ohm, 3.0)


# Compression bounds

def test_square_wave_bound_by_hand():
    # c = 1.5 V * 500/1000 = 0.75 V, and 4c/pi = 0.955 V into 500 ohm is -0.40 dBm
    hand = 10 * math.log10((4 * 0.75 / math.pi) ** 2 / (2 * 500) / 1e-3)
    assert hand == pytest.approx(-0.4006, abs=1e-4)
    assert output.square_bound(500, 3.0) == pytest.approx(hand, abs=1e-9)
    assert round(output.square_bound(500, 3.0), 2) == -0.40
    assert output.square_bound(0, 3.0) == pytest.approx(20 * math.log10(6 / math.pi), abs=1e-9)


def test_hard_clip_figures_of_the_analysis():
    # R_b = 150 ohm with 0.3 V of headroom clips the load at 0.92 V, +0.3 dBm
    at_150 = output.Termination("rb150", "R_b = 150 ohm", 0.3, 150.0, True, replicas=True)
    assert output.load_clip(at_150, 3.0) == pytest.approx(1.2 * 500 / 650)
    assert output.hand_p1db(at_150, 3.0) == pytest.approx(0.3, abs=0.05)

    # R_b = 200 ohm with no headroom gives +1.6 dBm
    at_200 = output.Termination("rb200", "R_b = 200 ohm", 0.0, 200.0, True, replicas=True)
    assert output.hand_p1db(at_200, 3.0) == pytest.approx(1.6, abs=0.05)
    assert output.clip_overdrive() == pytest.approx(1.2595, abs=1e-4)


def test_hard_clip_never_exceeds_the_bound():
    for series_ohm in mixed.SERIES_OHMS:
        for vdd in (3.0, 3.3, 3.6):
            termination = mixed.termination_for(series_ohm, 3.0)
            assert output.hand_p1db(termination, vdd) < output.square_bound(series_ohm, vdd)


# Sense swing

def test_least_ratio_by_hand():
    assert mixed.least_ratio(2.0, 300) == pytest.approx(0.6)
    assert mixed.least_ratio(2.0, 500) == pytest.approx(1.0)
    assert mixed.ratio_grid(0.6)[:3] == [0.6, 0.65, 0.7]
    assert mixed.ratio_grid(0.6)[-1] == 1.0
    assert mixed.ratio_grid(0.467)[:2] == [0.467, 0.5]


def test_sense_swing_just_past_1v_has_no_grid():
    assert mixed.ratio_grid(mixed.least_ratio(2.0, 500)) == [1.0]
    with pytest.raises(mixed.MixedError, match="over 1"):
        mixed.ratio_grid(mixed.least_ratio(2.002, 500))


def flat_power(value=1e-18):
    return {temp_c: {label: value for label in terms.FREQUENCIES} for temp_c in terms.TEMPERATURES}


def fixed_stage(input_ma=1.55, power=1e-18):
    calls = []

    def stage(ratio, replica_ma, output_ma):
        calls.append((ratio, replica_ma, output_ma))
        return {"input_ma": input_ma, "scheme": "reuse", "design": (), "power": flat_power(power)}

    stage.calls = calls
    return stage


def operating(floors=(0.3,), typical=None, density=4e-23):
    typical = typical or {}
    return {floor_ma: {"typical_ma": typical.get(floor_ma, floor_ma),
                       "density": {temp_c: {label: density for label in terms.FREQUENCIES}
                                   for temp_c in terms.TEMPERATURES}}
            for floor_ma in floors}


def search(series_ohm, points, data=None, stage=None, limits=LIMITS, peak_ma=2.0):
    return mixed.search(series_ohm, points, data or operating(), stage or fixed_stage(), limits, peak_ma,
                        QUIESCENT_ROW)


def test_ratio_just_under_the_sense_bound_is_refused():
    best, outcomes, refused = search(200, [(1, 0.3, 0.599), (1, 0.3, 0.6)])
    assert [entry["ratio"] for entry in outcomes] == [0.6]
    assert [point for point, reason in refused] == [(1, 0.3, 0.599)]
    assert "swing 1.002 V" in refused[0][1]


# Supply row

def test_supply_just_past_the_row_is_refused():
    # 1.48*(1.55 + 2*I_q + 0.3) reaches 4 mA at I_q = 0.42635 mA with N = 1
    data = operating((0.3, 0.35), {0.3: 0.427, 0.35: 0.426})
    assert terms.supply_at_ff_hot(1.55, 0.427, 1) > 4.0 > terms.supply_at_ff_hot(1.55, 0.426, 1)
    best, outcomes, refused = search(100, [(1, 0.3, 0.8), (1, 0.35, 0.8)], data)
    assert [entry["floor_ma"] for entry in outcomes] == [0.35]
    assert [point for point, reason in refused] == [(1, 0.3, 0.8)]
    assert "supply" in refused[0][1]


def test_input_stage_is_asked_with_the_candidates_supply():
    stage = fixed_stage()
    search(100, [(2, 0.3, 0.8)], operating((0.3,), {0.3: 0.44}), stage)
    assert stage.calls == [(0.8, pytest.approx(0.22), 0.44)]


def test_no_input_stage_within_the_supply_row_is_refused():
    with pytest.raises(mixed.MixedError, match="no candidate"):
        search(100, [(1, 0.3, 0.8)], stage=lambda ratio, replica_ma, output_ma: None)


def test_input_stage_drops_below_a_ceiling_just_under_its_current():
    stages = mixed.InputStages(budget.read_limits())
    reference = budget.FF_HOT_FACTOR
    for ceiling, expected in ((1.551, 1.55), (1.549, 0.95)):
        output_ma = 4.0 / reference - 0.3 - ceiling
        chosen = stages(1.0, 0.0, output_ma)
        assert chosen["input_ma"] == expected
        assert chosen["scheme"] == "reuse"


# Quiescent row

def test_quiescent_floor_just_past_each_edge():
    kept, refused = mixed.quiescent_floors((0.299, 0.3, 1.5, 1.51), QUIESCENT_ROW)
    assert kept == [0.3, 1.5]
    assert refused == [0.299, 1.51]


def test_search_refuses_a_floor_under_the_margin():
    data = operating((0.299, 0.3))
    best, outcomes, refused = search(100, [(1, 0.299, 0.8), (1, 0.3, 0.8)], data)
    assert [entry["floor_ma"] for entry in outcomes] == [0.3]
    assert "quiescent current 0.299 mA" in refused[0][1]


def test_quiescent_corner_just_outside_the_row_fails():
    with pytest.raises(output.OutputError, match="outside the row"):
        output.check_quiescent({"ss_cold": 0.2499, "tt": 0.5}, QUIESCENT_ROW)
    with pytest.raises(output.OutputError, match="outside the row"):
        output.check_quiescent({"ff_cold": 1.5001, "tt": 0.5}, QUIESCENT_ROW)


def test_brute_force_point_takes_no_replicas():
    best, outcomes, refused = search(500, [(0, 0.3, 0.0)], peak_ma=1.4)
    assert best["n"] == 0 and best["r_sense"] == 0.0
    assert best["terms"][125]["1meg"]["sense_term"] == 0.0
    with pytest.raises(mixed.MixedError, match="takes no replicas"):
        search(500, [(1, 0.3, 0.5)], peak_ma=1.4)


# Picks in both orders

def points_for(series_ohm, floors=(0.3, 0.35, 0.4)):
    return mixed.search_points(series_ohm, floors, 2.0)


def test_search_picks_the_same_point_in_any_order():
    points = points_for(200)
    data = operating((0.3, 0.35, 0.4))
    picks = set()
    for seed in range(5):
        shuffled = list(points)
        random.Random(seed).shuffle(shuffled)
        best = search(200, shuffled, data)[0]
        picks.add((best["n"], best["floor_ma"], best["ratio"]))
    for ordered in (points, points[::-1]):
        best = search(200, ordered, data)[0]
        picks.add((best["n"], best["floor_ma"], best["ratio"]))
    assert picks == {(1, 0.3, 0.6)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_picks_the_quieter_current_in_either_order(order):
    data = operating((0.3, 0.35))
    data[0.3]["density"] = {temp_c: {label: 4e-21 for label in terms.FREQUENCIES} for temp_c in terms.TEMPERATURES}
    candidates = [(1, 0.3, 0.8), (1, 0.35, 0.8)]
    best = search(100, [candidates[index] for index in order], data)[0]
    assert best["floor_ma"] == 0.35


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_breaks_a_tie_the_same_way_in_either_order(order):
    # Equal typical currents and noise make the two floors tie
    data = operating((0.3, 0.35), {0.3: 0.4, 0.35: 0.4})
    candidates = [(1, 0.3, 0.8), (1, 0.35, 0.8)]
    best = search(100, [candidates[index] for index in order], data)[0]
    assert best["floor_ma"] == 0.3


def test_missing_operating_point_fails():
    with pytest.raises(mixed.MixedError, match="no operating point"):
        search(100, [(1, 0.35, 0.8)])


# Noise of one point

def test_noise_terms_by_hand():
    density = 4e-23
    best = search(200, [(2, 0.3, 0.6)], operating(density=density))[0]
    found = best["terms"][125]["1meg"]
    kt = BOLTZMANN * 398.15
    assert found["series_term"] == pytest.approx(math.sqrt(kt * 200), rel=1e-4)
    assert found["sense_term"] == pytest.approx(math.sqrt(kt * 300 * 2 * 0.6), rel=1e-4)
    assert found["devices_term"] == pytest.approx(150 * math.sqrt(3 * density), rel=1e-4)
    assert best["r_sense"] == pytest.approx(2 * 300 / 0.6)


# Loop deck

def test_shunt_goes_before_the_control_section():
    deck = "* title\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
    lines = mixed.with_shunt(deck).splitlines()
    assert lines[2] == mixed.SHUNT_OPTION and lines[3] == ".control"


def test_deck_without_a_control_section_fails():
    with pytest.raises(mixed.MixedError, match="0 control sections"):
        mixed.with_shunt("* title\nR1 a 0 1\n.end\n")


# Table

def test_committed_table_is_complete():
    figures = mixed.read_table()
    assert set(figures) == {mixed.candidate_name(series_ohm) for series_ohm in mixed.SERIES_OHMS}


def test_committed_table_agrees_with_its_formulas():
    figures = mixed.read_table()
    for name, entries in figures.items():
        def get(quantity, **place):
            return mixed.value(figures, name, quantity, **place)

        series_ohm = get("r_series_ohm")
        n = int(get("replicas"))
        ratio = get("replica_ratio")
        termination = mixed.termination_for(series_ohm, 3.0)
        assert get("headroom_v") == pytest.approx(termination.headroom_v)
        assert get("peak_ma") == pytest.approx(termination.peak_ma(3.0), rel=1e-6)
        model = mixed.candidate_output(series_ohm, ratio)
        typical = get("iq_ma", corner="tt")
        assert get("supply_ff_hot_ma") == pytest.approx(
            terms.supply_at_ff_hot(get("input_ma"), typical, n or None), rel=1e-6)
        assert get("supply_ff_hot_ma") <= 4.0
        if n:
            assert ratio >= get("least_ratio") - 1e-9
            assert get("least_ratio") == pytest.approx(mixed.least_ratio(get("peak_ma"), 500 - series_ohm))
            assert get("r_sense_ohm") == pytest.approx(terms.sense_resistance(model, n), rel=1e-6)
        for temp_c in terms.TEMPERATURES:
            for label, frequency in terms.FREQUENCIES.items():
                density = sum(get("s_drain_a2_hz", device=kind, temp_c=temp_c, frequency=frequency)
                              for kind in output.DEVICES)
                series = terms.series_resistor_term(model, temp_c, frequency)
                if n:
                    sense = terms.sense_resistor_term(model, temp_c, frequency, n)
                    device = terms.feedback_devices_term(model, frequency, density, n)
                else:
                    sense, device = 0.0, terms.loop_divided_term(model, density)
                part1 = get("part1_term", temp_c=temp_c, frequency=frequency)
                field = math.sqrt(series ** 2 + sense ** 2 + device ** 2 + part1 ** 2) / model.l_antenna
                assert get("series_term", temp_c=temp_c, frequency=frequency) == pytest.approx(series, rel=1e-5)
                assert get("sense_term", temp_c=temp_c, frequency=frequency) == pytest.approx(sense, rel=1e-5)
                assert get("devices_term", temp_c=temp_c, frequency=frequency) == pytest.approx(device, rel=1e-5)
                assert get("field_noise", temp_c=temp_c, frequency=frequency) == pytest.approx(field, rel=1e-5)


def test_committed_part1_terms_match_the_rechosen_stage():
    figures = mixed.read_table()
    stages = mixed.InputStages(budget.read_limits())
    for name in figures:
        n = int(mixed.value(figures, name, "replicas"))
        typical = mixed.value(figures, name, "iq_ma", corner="tt")
        chosen = stages(mixed.value(figures, name, "replica_ratio"), typical / n if n else 0.0, typical)
        assert chosen["input_ma"] == mixed.value(figures, name, "input_ma")
        for temp_c in terms.TEMPERATURES:
            for label, frequency in terms.FREQUENCIES.items():
                assert mixed.value(figures, name, "part1_term", temp_c=temp_c, frequency=frequency) == \
                    pytest.approx(math.sqrt(chosen["power"][temp_c][label]), rel=1e-5)


def test_committed_compression_figures_by_hand():
    figures = mixed.read_table()
    corners = output.all_corners(output.read_limits()[0])
    for name in figures:
        series_ohm = mixed.value(figures, name, "r_series_ohm")
        termination = mixed.termination_for(series_ohm, 3.0)
        for corner in output.compression_corners(corners):
            vdd = corners[corner].vdd
            assert mixed.value(figures, name, "p1db_hard_dbm", corner=corner) == \
                pytest.approx(output.hand_p1db(termination, vdd), abs=1e-3)
            assert mixed.value(figures, name, "p1db_bound_dbm", corner=corner) == \
                pytest.approx(output.square_bound(series_ohm, vdd), abs=1e-3)
            assert mixed.value(figures, name, "p1db_dbm", corner=corner) < \
                mixed.value(figures, name, "p1db_bound_dbm", corner=corner)


def test_committed_quiescent_currents_lie_in_the_row():
    figures = mixed.read_table()
    row = output.read_limits()[1]
    for name, entries in figures.items():
        currents = {key[2]: current for key, current in entries.items() if key[0] == "iq_ma"}
        output.check_quiescent(currents, row)
        assert min(currents.values()) >= mixed.value(figures, name, "quiescent_floor_ma") - 2e-3


def test_doc_tables_match_the_committed_table():
    text = mixed.doc_tables(mixed.read_table(), mixed.TABLE.relative_to(mixed.ROOT))
    assert text == mixed.DOC_TABLES.read_text()


def copy_table(tmp_path, change):
    path = tmp_path / "mixed.csv"
    path.write_text(change(mixed.TABLE.read_text()))
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(mixed.MixedError, match="mixed_missing.csv"):
        mixed.read_table(tmp_path / "mixed_missing.csv")


def drop_candidate(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name},")) + "\n"


def drop_first(text, prefix):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(prefix))
    return "\n".join(lines[:index] + lines[index + 1:]) + "\n"


def repeat_first(text, prefix):
    lines = text.splitlines()
    line = next(line for line in lines if line.startswith(prefix))
    return "\n".join(lines + [line]) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"# Generated by {mixed.GENERATOR}", "# Generated by hand", 1), "first line"),
    (lambda text: text.replace(",frequency_hz,", ",frequency,", 1), "columns"),
    (lambda text: re.sub(r"^(rb200,peak_ma,,,,,)\S+$", r"\g<1>2.0x", text, count=1, flags=re.MULTILINE),
     "garbled"),
    (lambda text: re.sub(r"^(rb200,peak_ma,,,,,)\S+$", r"\g<1>nan", text, count=1, flags=re.MULTILINE),
     "garbled"),
    (lambda text: re.sub(r"^rb200,peak_ma,,", "rb200,peak_ma,nmos,", text, count=1, flags=re.MULTILINE),
     "garbled in device"),
    (lambda text: re.sub(r"^rb150,", "rb151,", text, count=1, flags=re.MULTILINE), "candidate 'rb151'"),
    (lambda text: re.sub(r"^rb150,nf,nmos,,,,(\d+)$", r"rb150,nf,nmos,,,,\g<1>.5", text, count=1,
                         flags=re.MULTILINE), "not a whole number"),
    (lambda text: re.sub(r"^rb150,supply_ff_hot_ma,", "rb150,supply_ma,", text, count=1, flags=re.MULTILINE),
     "quantity 'supply_ma'"),
    (lambda text: text.rsplit(",", 1)[0] + "\n", "garbled"),
    (lambda text: drop_candidate(text, "rb250"), "no candidate rb250"),
    (lambda text: drop_first(text, "rb300,field_noise,"), "rb300 has no field_noise"),
    (lambda text: drop_first(text, "rb100,zout_1meg_ohm,"), "rb100 has no zout_1meg_ohm"),
    (lambda text: repeat_first(text, "rb0,p1db_dbm,"), "repeats p1db_dbm of rb0"),
    (lambda text: re.sub(r"^rb500,replicas,,,,,0$", "rb500,replicas,,,,,1", text, count=1, flags=re.MULTILINE),
     "N = 1"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(mixed.MixedError, match=message):
        mixed.read_table(copy_table(tmp_path, change))


def test_choice_rows_take_the_worst_corner_of_each_temperature():
    figures = mixed.read_table()
    table = mixed.choice_table(figures, "rb200")
    for temp_c, corners in mixed.COMPRESSION_CORNERS.items():
        values = [mixed.value(figures, "rb200", "p1db_dbm", corner=corner) for corner in corners]
        assert table[("p1db", temp_c)] == min(values)
    supply = mixed.value(figures, "rb200", "supply_ff_hot_ma")
    assert table[("supply_current", 125)] == supply
    assert table[("supply_current", 27)] == pytest.approx(supply / budget.FF_HOT_FACTOR)
