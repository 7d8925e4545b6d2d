# Output termination noise tests

import math
import random
import re

import pytest

from sizing import budget, spice, termination

CASES = termination.ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
LIMITS = budget.Limits({"en_100k": 10e-9, "en_1meg": 5e-9}, {"en_10k": 100e-9, "en_30meg": 5e-9}, 4.0)
QUIESCENT_ROW = (0.25, 1.5)
INPUT_MA = 1.55


def feedback():
    return termination.make_output("feedback")


def resistor():
    return termination.make_output("resistor")


# Hand figures

def test_series_resistor_at_125c_is_sqrt_kt_z():
    hand = math.sqrt(BOLTZMANN * 398.15 * 500)
    for frequency in (1e5, 1e6):
        value = termination.series_resistor_term(resistor(), 125, frequency)
        assert value == pytest.approx(hand, rel=1e-4)
        assert 1.65e-9 < value < 1.67e-9


def test_sense_resistor_with_n_4_doubles_the_term():
    # Design review finding 3: N = 4 gives 3.3 nV/sqrt(Hz) at 125 C
    hand = math.sqrt(BOLTZMANN * 398.15 * 500 * 4)
    value = termination.sense_resistor_term(feedback(), 125, 1e6, 4)
    assert value == pytest.approx(hand, rel=1e-4)
    assert 3.3e-9 < value < 3.33e-9
    assert termination.sense_resistance(feedback(), 4) == pytest.approx(2000)


def test_feedback_devices_term_by_hand():
    density = 4e-22
    for n in (1, 3):
        hand = 250 * math.sqrt((1 + n) * density)
        assert termination.feedback_devices_term(feedback(), 1e6, density, n) == pytest.approx(hand, rel=1e-4)
    assert termination.replica_term(feedback(), 1e6, density, 3) == pytest.approx(250 * math.sqrt(3 * density),
                                                                                  rel=1e-4)


def test_referral_factors_by_hand():
    output = feedback()
    for frequency in (1e5, 1e6):
        assert abs(output.stage_impedance(frequency)) == pytest.approx(250, rel=1e-3)
        assert abs(output.stage_to_load(frequency)) == pytest.approx(1, rel=2e-3)
        assert abs(output.gain(frequency)) == pytest.approx(1, rel=2e-3)
        assert output.current_referral(frequency) == pytest.approx(250, rel=1e-6)
        assert output.voltage_referral(frequency) == pytest.approx(0.5, rel=1e-9)

    # Check the series capacitor's share at 100 kHz
    assert abs(output.stage_to_load(1e5)) == pytest.approx(1 / math.hypot(1, 1 / (2 * math.pi * 1e5 * 100e-9 * 500)))


def test_loop_divided_term_by_hand():
    density = 4e-22
    hand = math.sqrt(density) * 1000 * 0.5 / 100
    assert termination.loop_divided_term(resistor(), density, 40) == pytest.approx(hand, rel=1e-9)
    assert termination.loop_divided_term(resistor(), density, 60) == pytest.approx(hand / 10, rel=1e-9)


def test_negative_density_or_ratio_fails():
    with pytest.raises(ValueError, match="not a noise density"):
        termination.output_devices_term(feedback(), 1e6, -1e-22)
    for n in (0, 1.5, True):
        with pytest.raises(ValueError, match="whole number"):
            termination.sense_resistor_term(feedback(), 27, 1e6, n)


def test_sense_resistor_without_replica_capacitor_fails():
    with pytest.raises(ValueError, match="C_i > 0"):
        termination.sense_resistor_term(resistor(), 27, 1e6, 1)


# Supply row

def test_plan_quiescent_current_needs_n_of_2():
    assert termination.supply_at_ff_hot(INPUT_MA, 0.5, 1) == pytest.approx(1.48 * 2.85)
    assert termination.supply_at_ff_hot(INPUT_MA, 0.5, 1) > 4.0
    assert termination.supply_at_ff_hot(INPUT_MA, 0.5, 2) < 4.0
    assert termination.supply_at_ff_hot(INPUT_MA, 0.5) == pytest.approx(1.48 * 2.35)


PAIR = (("nmos", 60.0, 0.45, 6), ("pmos", 240.0, 0.45, 24))
LONG_PAIR = (("nmos", 120.0, 0.9, 12), ("pmos", 480.0, 0.9, 48))


def spectra(pairs, currents, density=4e-22, scale=None):
    """Flat drain noise for every device of the pairs; scale maps a device to a factor."""
    scale = scale or {}
    return {(device, current, temp_c): {label: density * scale.get(device, 1.0) for label in termination.FREQUENCIES}
            for pair in pairs for device in pair for current in currents for temp_c in termination.TEMPERATURES}


def flat_power(value=1e-18):
    return {temp_c: {label: value for label in termination.FREQUENCIES} for temp_c in termination.TEMPERATURES}


def search(candidates, data, limits=LIMITS, row=QUIESCENT_ROW):
    return termination.search(candidates, data, flat_power(), feedback(), limits, INPUT_MA, row)


def test_n_just_past_the_supply_row_is_refused():
    # 1.48*(1.55 + 0.3 + 1.5*I_q) reaches 4 mA at I_q = 0.5685 mA with N = 2
    assert termination.supply_at_ff_hot(INPUT_MA, 0.57, 2) > 4.0
    assert termination.supply_at_ff_hot(INPUT_MA, 0.568, 2) < 4.0
    over = search([(2, 0.57, *PAIR), (3, 0.57, *PAIR)], spectra([PAIR], (0.57,)))
    assert over[0]["n"] == 3
    assert [candidate[0] for candidate, reason in over[2]] == [2]
    assert "supply" in over[2][0][1]
    under = search([(2, 0.568, *PAIR), (3, 0.568, *PAIR)], spectra([PAIR], (0.568,)))
    assert under[0]["n"] == 2
    assert under[2] == []


def test_no_candidate_within_the_supply_row_fails():
    with pytest.raises(ValueError, match="no current-feedback candidate"):
        search([(1, 0.5, *PAIR)], spectra([PAIR], (0.5,)))


def test_quiescent_current_just_past_each_edge_is_refused():
    wide = budget.Limits(LIMITS.noise, LIMITS.stretch, 10.0)
    currents = (0.299, 0.3, 1.5, 1.51)
    outcome, outcomes, refused = search([(8, current, *PAIR) for current in currents],
                                        spectra([PAIR], currents), limits=wide)
    assert sorted(entry["quiescent_ma"] for entry in outcomes) == [0.3, 1.5]
    assert sorted(candidate[1] for candidate, reason in refused) == [0.299, 1.51]


# Picks in both orders

def test_search_picks_the_lowest_n_in_any_order():
    candidates = [(n, current, *PAIR) for n in termination.REPLICA_RATIOS for current in (0.3, 0.4)]
    data = spectra([PAIR], (0.3, 0.4))
    picks = set()
    for seed in range(6):
        shuffled = list(candidates)
        random.Random(seed).shuffle(shuffled)
        best = search(shuffled, data)[0]
        picks.add((best["n"], best["quiescent_ma"]))
    for ordered in (candidates, candidates[::-1]):
        best = search(ordered, data)[0]
        picks.add((best["n"], best["quiescent_ma"]))
    assert picks == {(1, 0.3)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_picks_the_quieter_pair_in_either_order(order):
    pairs = (PAIR, LONG_PAIR)
    scale = {device: 0.25 for device in LONG_PAIR}
    data = spectra(pairs, (0.3,), scale=scale)
    best = search([(1, 0.3, *pairs[index]) for index in order], data)[0]
    assert (best["nmos"], best["pmos"]) == LONG_PAIR


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_breaks_a_tie_the_same_way_in_either_order(order):
    pairs = (PAIR, LONG_PAIR)
    data = spectra(pairs, (0.3,))
    best = search([(1, 0.3, *pairs[index]) for index in order], data)[0]
    assert (best["nmos"], best["pmos"]) == PAIR


def test_worst_ratio_takes_the_worse_row_and_temperature():
    field = {temp_c: {"100k": 5e-9, "1meg": 2e-9} for temp_c in termination.TEMPERATURES}
    field[125]["1meg"] = 6e-9
    assert termination.worst_ratio(field, LIMITS) == pytest.approx(1.2)
    field[-40]["100k"] = 13e-9
    assert termination.worst_ratio(field, LIMITS) == pytest.approx(1.3)


def test_missing_noise_run_fails():
    with pytest.raises(ValueError, match="no drain noise"):
        search([(1, 0.3, *PAIR)], spectra([PAIR], (0.4,)))


# Output devices

def test_fingers_stay_at_most_10um_wide():
    assert termination.device_at("nmos", 60, 0.45) == ("nmos", 60.0, 0.45, 6)
    assert termination.device_at("pmos", 240, 0.45) == ("pmos", 240.0, 0.45, 24)
    kind, w_um, l_um, nf = termination.device_at("nmos", 60 * 1.2 / 0.45, 1.2)
    assert nf % 2 == 0 and w_um / nf <= 10.0 and w_um >= 60 * 1.2 / 0.45


def test_pairs_keep_and_scale_the_widths():
    pairs = termination.device_pairs(termination.PLAN_NMOS, termination.PLAN_PMOS, (0.45, 0.9))
    assert pairs == [(termination.PLAN_NMOS, termination.PLAN_PMOS),
                     (("nmos", 60.0, 0.9, 6), ("pmos", 240.0, 0.9, 24)),
                     (("nmos", 120.0, 0.9, 12), ("pmos", 480.0, 0.9, 48))]


def test_drive_just_past_saturation_is_refused():
    past = termination.read_drive((CASES / "termination_drive_nmos_l1.2_ss125.log").read_text())
    under = termination.read_drive((CASES / "termination_drive_nmos_l0.9_ss125.log").read_text())
    assert 0.5 < past["vdss"] < 0.501 and not termination.drives(past["vdss"])
    assert under["vdss"] < 0.5 and termination.drives(under["vdss"])


def test_garbled_or_missing_drive_log_fails():
    text = (CASES / "termination_drive_nmos_l0.9_ss125.log").read_text()
    with pytest.raises(spice.SimulationError, match="no vdss"):
        termination.read_drive(re.sub(r"^vdss = .*$", "vdss = 0.49x5", text, flags=re.MULTILINE))
    with pytest.raises(spice.SimulationError, match="no vgs"):
        termination.read_drive(text.split("vgs =")[0])
    with pytest.raises(spice.SimulationError, match="not 2 mA"):
        termination.read_drive(text.replace("ids = 0.002", "ids = 0.0015"))


def test_drain_noise_from_a_run_matches_the_table():
    row = termination.row_at(termination.read_table(), "feedback", 125)
    for kind in ("nmos", "pmos"):
        density, _ = termination.drain_noise((CASES / f"termination_noise_{kind}_125c.log").read_text(),
                                             row["quiescent_ma"])
        for label in termination.FREQUENCIES:
            assert density[label] == pytest.approx(row[f"s_{kind[0]}_{label}"], rel=1e-9)


# Table

def test_committed_table_agrees_with_its_formulas():
    rows = termination.read_table()
    powers = {case: termination.part1(case)[1] for case in termination.TERMINATIONS}
    for row in rows:
        output = termination.make_output(row["termination"])
        for label, frequency in termination.FREQUENCIES.items():
            density = row[f"s_n_{label}"] + row[f"s_p_{label}"]
            if row["termination"] == "feedback":
                resistor_term = termination.sense_resistor_term(output, row["temp_c"], frequency, row["n"])
                devices_term = termination.feedback_devices_term(output, frequency, density, row["n"])
            else:
                resistor_term = termination.series_resistor_term(output, row["temp_c"], frequency)
                devices_term = termination.loop_divided_term(output, density)
            part1 = math.sqrt(powers[row["termination"]][row["temp_c"]][label])
            field = math.sqrt(resistor_term ** 2 + devices_term ** 2 + part1 ** 2) / output.l_antenna
            assert row[f"resistor_{label}"] == pytest.approx(resistor_term, rel=1e-9)
            assert row[f"devices_{label}"] == pytest.approx(devices_term, rel=1e-9)
            assert row[f"part1_{label}"] == pytest.approx(part1, rel=1e-9)
            assert row[f"field_{label}"] == pytest.approx(field, rel=1e-9)


def test_committed_table_holds_the_supply_row():
    for row in termination.read_table():
        n = row["n"] or None
        supply = termination.supply_at_ff_hot(INPUT_MA, row["quiescent_ma"], n)
        assert row["supply_ff_hot_ma"] == pytest.approx(supply, rel=1e-9)
        assert supply <= budget.read_limits().supply_ma


def test_loop_divided_term_is_negligible():
    # Under 1 % of the noise power at every row and temperature
    for row in termination.read_table():
        if row["termination"] != "resistor":
            continue
        for label in termination.FREQUENCIES:
            total = row[f"field_{label}"] * 0.5
            assert (row[f"devices_{label}"] / total) ** 2 < 0.01


def copy_table(tmp_path, change):
    text = termination.TABLE.read_text()
    path = tmp_path / "termination.csv"
    path.write_text(change(text))
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="termination_missing.csv"):
        termination.read_table(tmp_path / "termination_missing.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# Generated by python3 -m sizing.termination", "# Generated by hand", 1),
     "first line"),
    (lambda text: text.replace(",resistor_100k,", ",resistor100k,", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "each termination once"),
    (lambda text: re.sub(r"^(feedback,125,1,[^,]*,)([^,]*)", r"\g<1>6x0", text, flags=re.MULTILINE), "garbled"),
    (lambda text: re.sub(r"^(feedback,27,)1,", r"\g<1>0,", text, flags=re.MULTILINE), "N = 0"),
    (lambda text: re.sub(r"^(feedback,27,)1,", r"\g<1>2,", text, flags=re.MULTILINE), "more than one design"),
    (lambda text: text.rsplit(",", 1)[0] + "\n", "garbled"),
    (lambda text: text.replace("resistor,-40,", "resistor,-41,", 1), "each termination once"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        termination.read_table(copy_table(tmp_path, change))


# Behavioural decks

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def deck_parameters(text):
    """The .param values and the .temp of a behavioural deck."""
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE):
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", value.lower())
        assert match, f"cannot read .param {name} = {value}"
        values[name] = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    (temp,) = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.MULTILINE)
    assert float(temp) == values["celsius"]
    return values


def run_deck(name, tmp_path, required):
    text = (CASES / name).read_text()
    output = spice.run(text, tmp_path / name.removesuffix(".sp"))
    figures = spice.figures(output, required=required)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return deck_parameters(text), figures


def deck_output(values, z_key, c_replica=0.0):
    return termination.Output(values["c_antenna"], values["c_feedback"], c_replica, 0.5, z=values[z_key],
                              r_load=values["r_load"], c_series=values["c_series"])


def test_series_resistor_against_an_ideal_controller(tmp_path):
    values, figures = run_deck("termination_resistor.sp", tmp_path, ("gain_1meg", "en_series_1meg"))
    output = deck_output(values, "r_series")
    formula = termination.series_resistor_term(output, values["celsius"], 1e6)
    print(f"formula_series_1meg = {formula:.6g}")
    assert figures["gain_1meg"] == pytest.approx(1, rel=0.01)
    assert figures["en_series_1meg"] == pytest.approx(formula, rel=0.01)


def test_loop_divided_term_against_a_finite_loop_gain(tmp_path):
    values, figures = run_deck("termination_loop.sp", tmp_path,
                               ("gain_1meg", "loop_gain_1meg", "en_devices_1meg"))
    output = deck_output(values, "r_series")
    loop_gain_db = 20 * math.log10(figures["loop_gain_1meg"])
    formula = termination.loop_divided_term(output, values["s_output"], loop_gain_db)
    print(f"formula_devices_1meg = {formula:.6g}")
    assert loop_gain_db == pytest.approx(termination.LOOP_GAIN_DB, abs=0.1)
    assert figures["en_devices_1meg"] == pytest.approx(formula, rel=0.01)


def check_terms(figures, formulas):
    """Hold every deck figure and their total to the formulas within 1 %."""
    formulas["en_total_1meg"] = math.sqrt(sum(value ** 2 for value in formulas.values()))
    for name, formula in formulas.items():
        print(f"formula_{name.removeprefix('en_')} = {formula:.6g}")
        assert figures[name] == pytest.approx(formula, rel=0.01)


def test_current_feedback_against_a_replica_path(tmp_path):
    names = ("gain_1meg", "zout_1meg", "en_total_1meg", "en_sense_1meg", "en_output_1meg", "en_replica_1meg")
    values, figures = run_deck("termination_feedback.sp", tmp_path, names)
    output = deck_output(values, "z_out", values["c_replica"])
    n = round(values["ratio"])
    formulas = {"en_sense_1meg": termination.sense_resistor_term(output, values["celsius"], 1e6, n),
                "en_output_1meg": termination.output_devices_term(output, 1e6, values["s_output"]),
                "en_replica_1meg": termination.replica_term(output, 1e6, values["s_output"], n)}
    check_terms(figures, formulas)
    assert figures["zout_1meg"] == pytest.approx(values["z_out"], rel=0.005)
    assert figures["gain_1meg"] == pytest.approx(1, rel=0.01)


# Mixed termination

def test_mixed_output_at_r_b_0_is_current_feedback():
    mixed = termination.make_mixed_output(0, 1.0)
    plain = feedback()
    for frequency in (1e5, 1e6):
        assert mixed.current_referral(frequency) == plain.current_referral(frequency)
        assert termination.sense_resistor_term(mixed, 125, frequency, 3) == \
            termination.sense_resistor_term(plain, 125, frequency, 3)
    assert termination.series_resistor_term(mixed, 125, 1e6) == 0.0


def test_mixed_referral_by_hand():
    # The unsensed current sees (Z - R_b) || (R_b + R_L), and the load takes R_L/(R_b + R_L) of it
    output = termination.make_mixed_output(200, 0.6)
    assert output.r_series == 200 and output.z_feedback == 300
    for frequency in (1e5, 1e6):
        assert output.current_referral(frequency) == pytest.approx(150, rel=1e-9)
        assert abs(output.stage_impedance(frequency)) == pytest.approx(300 * 700 / 1000, rel=2e-3)
        assert abs(output.stage_to_load(frequency)) == pytest.approx(500 / 700, rel=2e-3)
    assert termination.sense_resistance(output, 2) == pytest.approx(2 * 300 / 0.6)
    assert termination.series_resistor_term(output, 125, 1e6) == pytest.approx(
        math.sqrt(BOLTZMANN * 398.15 * 200), rel=1e-4)
    assert termination.sense_resistor_term(output, 125, 1e6, 2) == pytest.approx(
        math.sqrt(BOLTZMANN * 398.15 * 300 * 2 * 0.6), rel=1e-4)


def test_resistor_output_keeps_r_b_as_its_whole_impedance():
    output = termination.make_mixed_output(500, 0.0)
    assert output.r_series == 500 and output.z_feedback == 0
    assert termination.series_resistor_term(output, 125, 1e6) == termination.series_resistor_term(resistor(), 125, 1e6)


@pytest.mark.parametrize("series, ratio, message", [
    (-1.0, 0.5, "outside"), (501.0, 0.5, "outside"), (500.0, 0.5, "leaves nothing"), (200.0, 0.0, "needs replicas"),
])
def test_mixed_output_past_its_ends_fails(series, ratio, message):
    with pytest.raises(ValueError, match=message):
        termination.make_mixed_output(series, ratio)


def test_mixed_termination_against_a_replica_path(tmp_path):
    names = ("gain_1meg", "zout_1meg", "en_total_1meg", "en_series_1meg", "en_sense_1meg", "en_output_1meg",
             "en_replica_1meg")
    values, figures = run_deck("termination_mixed.sp", tmp_path, names)
    output = termination.Output(values["c_antenna"], values["c_feedback"], values["c_replica"], 0.5,
                                z=values["z_out"], r_load=values["r_load"], c_series=values["c_series"],
                                series=values["r_series"])
    n = round(values["ratio"])
    formulas = {"en_series_1meg": termination.series_resistor_term(output, values["celsius"], 1e6),
                "en_sense_1meg": termination.sense_resistor_term(output, values["celsius"], 1e6, n),
                "en_output_1meg": termination.output_devices_term(output, 1e6, values["s_output"]),
                "en_replica_1meg": termination.replica_term(output, 1e6, values["s_output"], n)}
    check_terms(figures, formulas)
    assert figures["zout_1meg"] == pytest.approx(values["z_out"], rel=0.01)
    assert figures["gain_1meg"] == pytest.approx(1, rel=0.01)
