# Step 1a tests

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import devices, spice, step1a

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "sizing" / "tables" / "flicker.csv"
HAND_BOUND = 3 / 8 * 25e-18 * 0.25 * 2e5 * 7.7e-12


def case(device, role):
    return (CASES / f"flicker_{device}_{role}.log").read_text()


def scale_spectrum(text, factor):
    """The log with every value of its noise table times factor."""
    def scale(match):
        return f"{match.group(1)}\t{float(match.group(2)) * factor:.6e}\t"
    text, count = re.subn(r"^(\d+\t[-+.\deE]+)\t([-+.\deE]+)\t$", scale, text, flags=re.MULTILINE)
    assert count == devices.SWEEP_POINTS
    return text


def synthetic(kf, exponent, white, c_ox=4.65e-3, w_um=1000.0, l_um=1.0):
    frequencies = np.logspace(3, 8, devices.SWEEP_POINTS)
    return frequencies, step1a.flicker_density(kf, exponent, c_ox, w_um, l_um, frequencies) + white


def copy_models(folder):
    """A copy of the kit's hv model files that a test can garble."""
    for file in (step1a.MODEL_FILE, step1a.CORNER_FILE, "sg13g2_moshv_parm.lib"):
        shutil.copy(spice.MODELS / file, folder / file)
    return folder


def doubled_second(device):
    """The second-size log of a device with its flicker density doubled.

    The whole en^2 table is doubled, so the white floor that the fit subtracts
    doubles with it and the flicker part is exactly twice that of the run.
    """
    return scale_spectrum(case(device, "second"), math.sqrt(2))


@pytest.fixture
def models_without(tmp_path):
    """A copy of the kit's hv model files with one parameter cut from every card."""
    def copy(name):
        parameters = copy_models(tmp_path) / "sg13g2_moshv_parm.lib"
        text, count = re.subn(rf"\b{name}\s*=\s*('[^']*'|\S+)", "", parameters.read_text())
        assert count == 4
        parameters.write_text(text)
        return tmp_path
    return copy


# Noise floor
def test_floor_at_corner_is_twice_the_level():
    assert step1a.noise_floor(200e3) == pytest.approx(50e-18, rel=1e-12)


def test_floor_level_and_corner():
    assert step1a.FLOOR_LEVEL == 25e-18
    assert step1a.FLOOR_CORNER == 200e3
    assert step1a.noise_floor(2e6) == pytest.approx(25e-18 * 1.01, rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, -1e3])
def test_floor_at_no_frequency_fails(frequency):
    with pytest.raises(ValueError):
        step1a.noise_floor(frequency)


# Feasibility bound
def test_bound_against_hand_figure():
    assert step1a.kf_bound(7.7e-12) == pytest.approx(HAND_BOUND, rel=1e-12)
    assert step1a.kf_bound(7.7e-12) == pytest.approx(3.6e-24, rel=0.01)


def test_kf_just_under_bound_is_feasible():
    assert step1a.feasible(HAND_BOUND * (1 - 1e-9), 7.7e-12)


def test_kf_just_over_bound_is_not_feasible():
    assert not step1a.feasible(HAND_BOUND * (1 + 1e-9), 7.7e-12)


@pytest.mark.parametrize("capacitance", [0.0, -7.7e-12])
def test_bound_without_antenna_capacitance_fails(capacitance):
    with pytest.raises(ValueError):
        step1a.kf_bound(capacitance)


# Noise gain and capacitive matching
def test_noise_gain_against_hand_figure():
    gain = step1a.noise_gain(7.7e-12, 3.85e-12, 4e-12, 12.6e-12, 1.5e-12)
    assert gain == pytest.approx((7.7 + 3.85 + 4 + 12.6 + 1.5) / 7.7, rel=1e-12)


def test_matched_input_is_the_rest_of_the_node():
    assert step1a.matched_input_capacitance(7.7e-12, 3.85e-12, 4e-12, 1.5e-12) == pytest.approx(17.05e-12)
    assert step1a.matched_input_capacitance(7.7e-12, 0, 0, 0) == pytest.approx(7.7e-12)


@pytest.mark.parametrize("step", [0.99, 1.01])
def test_matched_input_gives_least_flicker_at_emf(step):
    rest = (7.7e-12, 3.85e-12, 4e-12, 1.5e-12)
    matched = step1a.matched_input_capacitance(*rest)

    # Flicker at the EMF goes as G^2 / C_in for a fixed KF
    def flicker(c_input):
        return step1a.noise_gain(rest[0], rest[1], rest[2], c_input, rest[3]) ** 2 / c_input
    assert flicker(matched) < flicker(matched * step)


@pytest.mark.parametrize("arguments", [(0, 1e-12, 0, 1e-12, 0), (7.7e-12, -1e-12, 0, 1e-12, 0)])
def test_noise_gain_of_garbled_node_fails(arguments):
    with pytest.raises(ValueError):
        step1a.noise_gain(*arguments)


# Oxide capacitance from the kit
@pytest.mark.parametrize("device, thickness", [("nmos", 7.4256e-9), ("pmos", 6.945e-9)])
def test_oxide_capacitance_against_hand_figure(device, thickness):
    assert step1a.oxide_capacitance(device) == pytest.approx(3.9 * 8.8541878128e-12 / thickness, rel=1e-9)


def test_oxide_capacitance_follows_corner():
    assert step1a.oxide_capacitance("nmos", process="ss") == pytest.approx(
        step1a.oxide_capacitance("nmos") / 1.04, rel=1e-9)


@pytest.mark.parametrize("name", ["toxo", "epsroxo"])
def test_model_without_oxide_parameter_fails(models_without, name):
    with pytest.raises(step1a.FitError, match=f"no {name}"):
        step1a.oxide_capacitance("nmos", models_without(name))


def test_fit_on_model_without_toxo_fails(models_without):
    with pytest.raises(step1a.FitError, match="no toxo"):
        step1a.table_row("pmos", case("pmos", "reference"), case("pmos", "second"), 7.7e-12,
                         models_without("toxo"))


def test_zero_toxo_fails(tmp_path):
    parameters = copy_models(tmp_path) / "sg13g2_moshv_parm.lib"
    parameters.write_text(parameters.read_text().replace("'7.4256e-09*sg13g2_hv_nmos_toxo'", "0.0"))
    with pytest.raises(step1a.FitError, match="must be positive"):
        step1a.oxide_capacitance("nmos", tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        step1a.oxide_capacitance("nmos", tmp_path / "nokit")


def test_missing_model_include_fails(tmp_path):
    shutil.copy(spice.MODELS / step1a.MODEL_FILE, tmp_path / step1a.MODEL_FILE)
    with pytest.raises(FileNotFoundError, match="sg13g2_moshv_parm.lib"):
        step1a.oxide_capacitance("nmos", tmp_path)


def test_toxo_of_unset_corner_parameter_fails(tmp_path):
    corner = copy_models(tmp_path) / step1a.CORNER_FILE
    corner.write_text(corner.read_text().replace("sg13g2_hv_nmos_toxo ", "sg13g2_hv_nmos_toxx "))
    with pytest.raises(step1a.FitError, match="sg13g2_hv_nmos_toxo"):
        step1a.oxide_capacitance("nmos", tmp_path)


# Fit on synthetic spectra
@pytest.mark.parametrize("exponent", [1.0, 1.15])
def test_fit_recovers_synthetic_kf(exponent):
    frequencies, density = synthetic(2e-24, exponent, 2.3e-18)
    fit = step1a.fit_flicker(frequencies, density, 4.65e-3, 1000.0, 1.0)
    assert fit.kf == pytest.approx(2e-24, rel=0.01)
    assert fit.exponent == pytest.approx(exponent, abs=0.01)
    assert fit.white == pytest.approx(2.3e-18, rel=0.02)


def test_fit_of_steep_spectrum_fails():
    frequencies, density = synthetic(2e-24, 1.5, 2.3e-18)
    with pytest.raises(step1a.FitError, match="1/f"):
        step1a.check_fit(step1a.fit_flicker(frequencies, density, 4.65e-3, 1000.0, 1.0))


def test_fit_without_flicker_fails():
    frequencies = np.logspace(3, 8, devices.SWEEP_POINTS)
    with pytest.raises(step1a.FitError, match="not positive"):
        step1a.fit_flicker(frequencies, np.full(frequencies.size, 2.3e-18), 4.65e-3, 1000.0, 1.0)


def test_fit_of_short_spectrum_fails():
    frequencies, density = synthetic(2e-24, 1.0, 2.3e-18)
    with pytest.raises(step1a.FitError, match="points"):
        step1a.fit_flicker(frequencies[:40], density[:40], 4.65e-3, 1000.0, 1.0)


@pytest.mark.parametrize("exponent, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_exponent_limit(exponent, passes):
    fit = step1a.FlickerFit(kf=2e-24, exponent=exponent, white=2e-18, residual=0.0)
    if passes:
        step1a.check_fit(fit)
    else:
        with pytest.raises(step1a.FitError, match="1/f"):
            step1a.check_fit(fit)


@pytest.mark.parametrize("residual, passes", [(0.049, True), (0.051, False)])
def test_residual_limit(residual, passes):
    fit = step1a.FlickerFit(kf=2e-24, exponent=1.0, white=2e-18, residual=residual)
    if passes:
        step1a.check_fit(fit)
    else:
        with pytest.raises(step1a.FitError, match="power law"):
            step1a.check_fit(fit)


# Fit on the committed runs
@pytest.mark.parametrize("device, kf, exponent", [("nmos", 1.970e-24, 1.0), ("pmos", 8.558e-25, 1.152)])
def test_fit_of_cases_reproduces_table(device, kf, exponent):
    table_capacitance = step1a.read_table(TABLE)[device]["antenna_capacitance_f"]
    row = step1a.table_row(device, case(device, "reference"), case(device, "second"), table_capacitance)
    table = step1a.read_table(TABLE)[device]
    for key in ("kf_j", "exponent", "white_v2_per_hz", "second_ratio", "margin", "c_ox_f_per_m2"):
        assert row[key] == pytest.approx(table[key], rel=1e-9), key
    assert row["kf_j"] == pytest.approx(kf, rel=1e-3)

    # Compare the exponent with efo of the kit's model card
    assert row["exponent"] == pytest.approx(exponent, abs=0.01)


def test_table_names_its_generator():
    assert TABLE.read_text().splitlines()[0] == "# Generated by python3 -m sizing.step1a; do not edit"


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_second_size_of_cases_passes(device):
    c_ox = step1a.oxide_capacitance(device)
    _, fit = step1a.fit_log(case(device, "reference"), device, 1000.0, 1.0, 1.0, c_ox)
    _, frequencies, density = step1a.read_log(case(device, "second"), device, 0.1)
    ratios = step1a.second_size_ratios(fit, c_ox, 200.0, 2.0, frequencies, density)
    assert 1 / 1.3 < step1a.check_second_size(ratios) < 1.3


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_second_size_with_doubled_flicker_fails(device):
    with pytest.raises(step1a.FitError, match="times the predicted"):
        step1a.table_row(device, case(device, "reference"), doubled_second(device), 7.7e-12)


# Second-size limit
@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False)])
def test_second_size_limit(ratio, passes):
    if passes:
        assert step1a.check_second_size([1.0, ratio]) == pytest.approx(ratio)
    else:
        with pytest.raises(step1a.FitError, match="times the predicted"):
            step1a.check_second_size([1.0, ratio])


@pytest.mark.parametrize("ratios, worst", [([1.2, 0.8], 0.8), ([0.8, 1.2], 0.8),
                                           ([1.25, 0.85], 1.25), ([0.85, 1.25], 1.25)])
def test_second_size_picks_farthest_ratio(ratios, worst):
    assert step1a.check_second_size(ratios) == pytest.approx(worst)


@pytest.mark.parametrize("ratios", [[], [1.0, float("nan")], [1.0, -1.0], [0.0]])
def test_garbled_second_size_ratios_fail(ratios):
    with pytest.raises(step1a.FitError, match="garbled"):
        step1a.check_second_size(ratios)


# Garbled and missing logs
def test_log_without_noise_table_fails():
    text = case("nmos", "reference").split("Index")[0]
    with pytest.raises(spice.SimulationError, match="0 tables"):
        step1a.fit_log(text, "nmos", 1000.0, 1.0, 1.0, 4.65e-3)


def test_truncated_log_fails():
    text = case("nmos", "reference")
    text = text[:text.index("\n30\t")]
    with pytest.raises(spice.SimulationError, match="30 rows, not 51"):
        step1a.fit_log(text, "nmos", 1000.0, 1.0, 1.0, 4.65e-3)


def test_log_without_operating_point_fails():
    text = case("pmos", "reference").replace("gm = ", "gmx = ")
    with pytest.raises(spice.SimulationError, match="no gm"):
        step1a.fit_log(text, "pmos", 1000.0, 1.0, 1.0, 4.97e-3)


def test_log_of_other_device_fails():
    with pytest.raises(step1a.FitError, match="sg13_hv_pmos"):
        step1a.fit_log(case("nmos", "reference"), "pmos", 1000.0, 1.0, 1.0, 4.97e-3)


@pytest.mark.parametrize("gate, passes", [("3.59", True), ("3.61", False), ("19816.2", False)])
def test_gate_voltage_limit(gate, passes):
    text = re.sub(r"^vgs = \S+$", f"vgs = {gate}", case("nmos", "reference"), flags=re.MULTILINE)
    if passes:
        step1a.read_log(text, "nmos", 1.0)
    else:
        with pytest.raises(step1a.FitError, match="false operating point"):
            step1a.read_log(text, "nmos", 1.0)


# Table file
def test_table_round_trip(tmp_path):
    rows = [step1a.table_row(device, case(device, "reference"), case(device, "second"), 7.7e-12)
            for device in ("nmos", "pmos")]
    path = tmp_path / "flicker.csv"
    step1a.write_table(rows, path, "a test")
    assert path.read_text().startswith("# Generated by a test; do not edit\n")
    assert step1a.read_table(path)["pmos"]["kf_j"] == rows[1]["kf_j"]


def test_table_with_garbled_row_fails(tmp_path):
    path = tmp_path / "flicker.csv"
    path.write_text(TABLE.read_text().replace(",1000.0,", ",1O00.0,", 1))
    with pytest.raises(ValueError, match="garbled"):
        step1a.read_table(path)


def test_table_without_pmos_fails(tmp_path):
    path = tmp_path / "flicker.csv"
    path.write_text("".join(line for line in TABLE.read_text().splitlines(True) if not line.startswith("pmos")))
    with pytest.raises(ValueError, match="not nmos and pmos"):
        step1a.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        step1a.read_table(tmp_path / "flicker.csv")
