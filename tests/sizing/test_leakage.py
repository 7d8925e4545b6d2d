# Input-node leakage and noise tests

import math
import re
import tomllib

import pytest

from sizing import antenna, leakage, spice

CASES = antenna.ROOT / "tests" / "cases"
TABLE = antenna.ROOT / "sizing" / "tables" / "leakage.csv"
DIODES = antenna.ROOT / "cells" / "tilers" / "protection_diodes.spice"
KIT_DIODES = spice.MODELS / "diodes.lib"
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def noise_limit_at_emf(row):
    """A noise row of the specification, in V/sqrt(Hz) at the EMF."""
    limits = tomllib.loads(antenna.LIMITS.read_text())
    spec = [entry for entry in limits["spec"] if entry["name"] == row]
    assert len(spec) == 1 and spec[0]["unit"] == "nV/(m*sqrt(Hz))"
    return spec[0]["max"] * 1e-9 * antenna.effective_length()


def sample_rows():
    return [{"temp_c": temp, "v_ant_v": 0.7, "vdd_v": 3.6, "dantenna_w_um": 0.48, "dantenna_l_um": 0.48,
             "dpantenna_w_um": 0.48, "dpantenna_l_um": 0.48,
             "i_dantenna_a": current, "i_dpantenna_a": current * 1e-5}
            for temp, current in ((-40, 4.7e-12), (27, 6.1e-11), (125, 5.4e-10))]


# Noise terms

def test_diode_term_matches_hand_figure():
    hand = math.sqrt(2 * CHARGE * 0.55e-9) / (2 * math.pi * 1e5 * 7.7e-12)
    term = leakage.diode_emf_noise(0.55e-9, 0.0, 1e5, 7.7e-12)
    assert term == pytest.approx(hand, rel=1e-9)
    assert 2.6e-9 < term < 2.9e-9
    assert leakage.diode_emf_noise(0.55e-9, 0.0, 1e6, 7.7e-12) == pytest.approx(hand / 10, rel=1e-9)


def test_pseudo_resistor_term_matches_hand_figure():
    hand = math.sqrt(2 * CHARGE * 0.55e-9) / (2 * math.pi * 1e5 * 7.7e-12)
    assert leakage.pseudo_resistor_emf_noise(0.55e-9, 0.0, 1e5, 7.7e-12) == pytest.approx(hand, rel=1e-9)


def test_default_capacitance_comes_from_antenna_model():
    hand = math.sqrt(2 * CHARGE * 0.55e-9) / (2 * math.pi * 1e5 * antenna.antenna_capacitance())
    assert leakage.diode_emf_noise(0.55e-9, 0.0, 1e5) == pytest.approx(hand, rel=1e-9)


def test_unequal_currents_give_same_net_in_both_orders():
    forward = leakage.pseudo_resistor_shot_noise(5e-10, 2e-10)
    backward = leakage.pseudo_resistor_shot_noise(2e-10, 5e-10)
    assert forward == backward == pytest.approx(math.sqrt(2 * CHARGE * 3e-10), rel=1e-9)


def test_unequal_currents_give_same_sum_in_both_orders():
    forward = leakage.diode_shot_noise(5e-10, 2e-10)
    backward = leakage.diode_shot_noise(2e-10, 5e-10)
    assert forward == backward == pytest.approx(math.sqrt(2 * CHARGE * 7e-10), rel=1e-9)


def test_equal_currents_leave_pseudo_resistor_quiet():
    assert leakage.pseudo_resistor_shot_noise(3e-10, 3e-10) == 0


@pytest.mark.parametrize("currents", [(-1e-12, 0.0), (0.0, -1e-12), (math.nan, 0.0)])
def test_current_that_is_no_magnitude_fails(currents):
    with pytest.raises(ValueError, match="not a leakage magnitude"):
        leakage.diode_shot_noise(*currents)
    with pytest.raises(ValueError, match="not a leakage magnitude"):
        leakage.pseudo_resistor_shot_noise(*currents)


@pytest.mark.parametrize("frequency, c_antenna", [(0.0, 7.7e-12), (1e5, 0.0), (-1e5, 7.7e-12)])
def test_referral_outside_its_range_fails(frequency, c_antenna):
    with pytest.raises(ValueError, match="cannot refer"):
        leakage.emf_noise(1e-14, frequency, c_antenna)


def test_resistor_term_matches_hand_figure():
    hand = math.sqrt(4 * BOLTZMANN * 398.15 / 10e6) / (2 * math.pi * 1e5 * 7.7e-12)
    term = leakage.resistor_emf_noise(10e6, 125, 1e5, 7.7e-12)
    assert term == pytest.approx(hand, rel=1e-6)
    assert 9.5e-9 < term < 9.9e-9


def test_ten_megohm_alone_fails_100k_row():
    limit = noise_limit_at_emf("noise_100k")
    assert limit == pytest.approx(5e-9)
    assert leakage.resistor_emf_noise(10e6, 125, 1e5) > limit
    assert leakage.resistor_emf_noise(10e6, -40, 1e5) > limit
    assert leakage.resistor_emf_noise(1e9, 125, 1e5) < limit


@pytest.mark.parametrize("resistance, temp", [(0.0, 27), (-1e6, 27), (10e6, -273.15)])
def test_resistor_outside_its_range_fails(resistance, temp):
    with pytest.raises(ValueError, match="no thermal noise"):
        leakage.resistor_noise(resistance, temp)


# Deck

def test_deck_holds_drawn_diodes_and_small_gmin():
    deck = leakage.leakage_deck(125)
    assert "dantenna w=0.48u l=0.48u" in deck
    assert "dpantenna w=0.48u l=0.48u" in deck
    assert ".option gmin=1e-30" in deck
    assert ".temp 125" in deck
    assert "Vant ant 0 0.7" in deck and "Vdd vdd 0 3.6" in deck


@pytest.mark.parametrize("size", [(0.475, 0.48), (0.48, 0.475), (0.4825, 0.48)])
def test_size_under_minimum_or_off_grid_fails(size):
    with pytest.raises(ValueError, match="kit minimum|grid"):
        leakage.leakage_deck(27, dantenna=size)
    with pytest.raises(ValueError, match="kit minimum|grid"):
        leakage.leakage_deck(27, dpantenna=size)


def test_larger_size_is_taken():
    deck = leakage.leakage_deck(27, dantenna=(0.485, 1.0), dpantenna=(2.0, 0.5))
    assert "dantenna w=0.485u l=1u" in deck and "dpantenna w=2u l=0.5u" in deck


@pytest.mark.parametrize("v_ant", [0.0, 3.6, -0.1, 3.7])
def test_bias_that_forward_biases_a_diode_fails(v_ant):
    with pytest.raises(ValueError, match="reverse-biased"):
        leakage.leakage_deck(27, v_ant=v_ant, vdd=3.6)


def test_bias_just_inside_range_is_taken():
    assert "Vant ant 0 3.59" in leakage.leakage_deck(27, v_ant=3.59, vdd=3.6)
    assert "Vant ant 0 0.01" in leakage.leakage_deck(27, v_ant=0.01, vdd=3.6)


# Logs

def test_log_gives_both_currents():
    currents = leakage.read_run((CASES / "leakage_125c.log").read_text())
    assert currents == {"i_dantenna": 5.39756e-10, "i_dpantenna": 7.81791e-15}


def test_log_without_dpantenna_fails():
    with pytest.raises(spice.SimulationError, match="no i_dpantenna"):
        leakage.read_run((CASES / "leakage_no_dpantenna.log").read_text())


def test_garbled_log_fails():
    with pytest.raises(spice.SimulationError, match="no i_dantenna"):
        leakage.read_run((CASES / "leakage_garbled.log").read_text())


@pytest.mark.parametrize("value", ["5.39756E-10", "7.81791E-15"])
def test_forward_current_in_log_fails(value):
    text = (CASES / "leakage_125c.log").read_text().replace(f"= {value}", f"= -{value}")
    with pytest.raises(spice.SimulationError, match="not a reverse leakage"):
        leakage.read_run(text)


# Tables

def test_table_round_trip(tmp_path):
    path = tmp_path / "leakage.csv"
    leakage.write_table(sample_rows(), path, "python3 -m sizing.leakage")
    rows = leakage.read_table(path)
    assert rows == sample_rows()
    assert leakage.currents_at(rows, 125) == (5.4e-10, 5.4e-15)


def test_missing_temperature_fails():
    with pytest.raises(ValueError, match="0 rows at 100 C"):
        leakage.currents_at(sample_rows(), 100)


def test_repeated_temperature_fails():
    with pytest.raises(ValueError, match="2 rows at 27 C"):
        leakage.currents_at(sample_rows() + sample_rows()[1:2], 27)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        leakage.read_table(tmp_path / "leakage.csv")


@pytest.mark.parametrize("old, new, message", [
    ("6.1e-11", "6.1x-11", "garbled"),
    ("6.1e-11", "", "garbled"),
    ("6.1e-11", "0.0", "not a reverse leakage"),
    ("# Generated by python3 -m sizing.leakage", "# Generated by python3 -m sizing.devices", "first line"),
    ("temp_c,", "temperature,", "columns"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = tmp_path / "leakage.csv"
    leakage.write_table(sample_rows(), path, "python3 -m sizing.leakage")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        leakage.read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "leakage.csv"
    leakage.write_table([], path, "python3 -m sizing.leakage")
    with pytest.raises(ValueError, match="empty"):
        leakage.read_table(path)


def test_committed_table_covers_every_temperature():
    rows = leakage.read_table(TABLE)
    assert [row["temp_c"] for row in rows] == list(leakage.TEMPERATURES)
    for row in rows:
        assert (row["v_ant_v"], row["vdd_v"]) == (leakage.V_ANT, leakage.VDD)
        assert all(row[key] == 0.48 for key in leakage.COLUMNS[3:7])
    logged = leakage.read_run((CASES / "leakage_125c.log").read_text())
    assert leakage.currents_at(rows, 125) == (logged["i_dantenna"], logged["i_dpantenna"])


def test_committed_table_agrees_with_second_simulation(tmp_path):
    second = (CASES / "leakage_second.sp").read_text().replace("\n", f"\n.include {DIODES}\n", 1)
    values = spice.figures(spice.run(second, tmp_path / "second"),
                           required=("second_i_dantenna", "second_i_dpantenna"))
    print(f"second simulation at 125 C: dantenna {values['second_i_dantenna']:.5e} A, "
          f"dpantenna {values['second_i_dpantenna']:.5e} A")
    i_dantenna, i_dpantenna = leakage.currents_at(leakage.read_table(TABLE), 125)
    assert i_dantenna == pytest.approx(values["second_i_dantenna"], rel=1e-3)
    assert i_dpantenna == pytest.approx(values["second_i_dpantenna"], rel=1e-3)


def test_committed_table_agrees_with_breakdown_formula():
    line = [line for line in KIT_DIODES.read_text().splitlines() if line.lower().startswith(".model darea ")]
    assert len(line) == 1
    model = {name.lower(): float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line[0])}

    # Take the dantenna leakage from the soft-breakdown term alone, which ngspice holds to IBV at BV for any area
    for row in leakage.read_table(TABLE):
        thermal = BOLTZMANN * (row["temp_c"] + 273.15) / CHARGE
        breakdown = model["bv"] - model["tcv"] * (row["temp_c"] - model["tnom"])
        hand = model["ibv"] * math.exp(-(breakdown - row["v_ant_v"]) / (model["nbv"] * thermal))
        print(f"dantenna at {row['temp_c']:g} C: table {row['i_dantenna_a']:.5e} A, formula {hand:.5e} A")
        assert row["i_dantenna_a"] == pytest.approx(hand, rel=0.01)
