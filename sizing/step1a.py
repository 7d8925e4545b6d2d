# Step 1a, flicker noise feasibility

import argparse
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import antenna, devices, spice, tables

# Noise floor of the requirements, referred to the E-field
FLOOR_LEVEL = 25e-18
FLOOR_CORNER = 200e3

# Effective antenna length of the requirements
ANTENNA_LENGTH = 0.5

EPSILON_0 = 8.8541878128e-12

# Kit model files
MODEL_FILE = "sg13g2_moshv_mod.lib"
CORNER_FILE = "cornerMOShv.lib"

# Fit of the gate-referred spectrum
FIT_LOW, FIT_HIGH = 1e3, 1e5
RESIDUAL_LIMIT = 0.05
SECOND_TOLERANCE = 1.3

# Take the white floor below 32 MHz, because the gate-referred spectrum bends
# down towards 100 MHz.
WHITE_LOW, WHITE_HIGH = 1e7, 3.2e7

# Quote KF at f_e, where the condition is decided, and accept an exponent near
# 1, because the kit's hv PMOS flicker falls as 1/f^1.15 (efo = 1.152), so its
# KF changes by a factor of 2 over the fit span.
EXPONENT_TOLERANCE = 0.2

# A gate above the kit's highest supply marks a false operating point
GATE_LIMIT = 3.6

# Fitted devices at 27 C, with fingers at the model's widest 10 um
TEMPERATURE = 27
FINGER_WIDTH = 10.0
REFERENCE = {"w_um": 1000.0, "l_um": 1.0, "id_ma": 1.0}

# Scale the second size's current with W/L, so that both sizes sit at one
# inversion level, because the kit's PMOS flicker coefficient rises with
# inversion (36 % to 39 % higher at W 400 um, L 2.5 um and equal current density).
SECOND = {"w_um": 200.0, "l_um": 2.0, "id_ma": 0.1}

COLUMNS = ("device", "w_um", "l_um", "nf", "id_ma", "temp_c", "vgs_v", "cin_f", "c_ox_f_per_m2",
           "fit_low_hz", "fit_high_hz", "kf_frequency_hz", "white_v2_per_hz", "exponent", "residual",
           "kf_j", "second_w_um", "second_l_um", "second_nf", "second_id_ma", "second_ratio",
           "antenna_capacitance_f", "kf_bound_j", "margin")


class FitError(ValueError):
    pass


@dataclass
class FlickerFit:
    kf: float
    exponent: float
    white: float
    residual: float


def noise_floor(frequency):
    """Allowed E-field noise density S_en(f) in V^2/(m^2 Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise ValueError(f"frequency must be positive, not {frequency}")
    return FLOOR_LEVEL * (1 + (FLOOR_CORNER / frequency) ** 2)


def kf_bound(antenna_capacitance, antenna_length=ANTENNA_LENGTH):
    """Largest KF in J that meets 8/3*KF < S_en,f*L_A^2*f_e*C_A."""
    if antenna_capacitance <= 0 or antenna_length <= 0:
        raise ValueError(f"C_A {antenna_capacitance} F and L_A {antenna_length} m must be positive")
    return 3 / 8 * FLOOR_LEVEL * antenna_length ** 2 * FLOOR_CORNER * antenna_capacitance


def feasible(kf, antenna_capacitance, antenna_length=ANTENNA_LENGTH):
    """True where a device of flicker coefficient kf meets the condition."""
    if kf <= 0:
        raise ValueError(f"KF must be positive, not {kf}")
    return 8 / 3 * kf < FLOOR_LEVEL * antenna_length ** 2 * FLOOR_CORNER * antenna_capacitance


def noise_gain(c_antenna, c_feedback, c_replica, c_input, c_parasitic):
    """Gain from the input-referred voltage noise to the EMF."""
    others = np.asarray([c_feedback, c_replica, c_parasitic])
    if c_antenna <= 0 or np.any(others < 0) or np.any(np.asarray(c_input) < 0):
        raise ValueError("C_A must be positive and the other capacitances not negative")
    return (c_antenna + c_feedback + c_replica + c_input + c_parasitic) / c_antenna


def matched_input_capacitance(c_antenna, c_feedback, c_replica, c_parasitic):
    """Input capacitance C_in that gives the least flicker noise at the EMF."""
    if c_antenna <= 0 or min(c_feedback, c_replica, c_parasitic) < 0:
        raise ValueError("C_A must be positive and the other capacitances not negative")
    return c_antenna + c_feedback + c_replica + c_parasitic


def flicker_density(kf, exponent, c_ox, w_um, l_um, frequency):
    """Gate-referred flicker density in V^2/Hz; kf is quoted at FLOOR_CORNER."""
    area = w_um * l_um * 1e-12
    frequency = np.asarray(frequency, dtype=float)
    return kf / (c_ox * area * FLOOR_CORNER) * (FLOOR_CORNER / frequency) ** exponent


def _included_texts(path, seen):
    text = path.read_text()
    seen.add(path)
    texts = [text]
    for match in re.finditer(r"^\s*\.include\s+['\"]?([^\s'\"]+)", text, re.MULTILINE | re.IGNORECASE):
        included = path.parent / match.group(1)
        if included not in seen:
            if not included.exists():
                raise FileNotFoundError(f"{path} includes {included}, which does not exist")
            texts += _included_texts(included, seen)
    return texts


def model_parameters(device, models=spice.MODELS):
    """Parameters of the kit's PSP card of sg13_hv_<device>, as text values."""
    path = Path(models) / MODEL_FILE
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist")
    name = f"sg13g2_hv_{device}_psp"
    cards = []
    for text in _included_texts(path, set()):
        lines = text.splitlines()
        for number, line in enumerate(lines):
            if re.match(rf"^\s*\.model\s+{name}\s", line, re.IGNORECASE):
                card = [line]
                for following in lines[number + 1:]:
                    if not following.lstrip().startswith("+"):
                        break
                    card.append(following)
                cards.append(" ".join(card))
    if len(cards) != 1:
        raise FitError(f"{path} and its includes hold {len(cards)} cards of {name}, not one")
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", cards[0])}


def corner_parameters(process, models=spice.MODELS):
    """The .param values of one process section of the kit's hv corner file."""
    path = Path(models) / CORNER_FILE
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist")
    section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL\s+mos_{process}\s*$",
                        path.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise FitError(f"{path} has no section mos_{process}")
    return {key.lower(): float(value) for key, value in
            re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", section.group(1), re.MULTILINE)}


def _evaluate(expression, parameters, name):
    value = 1.0
    for factor in expression.strip("'").split("*"):
        factor = factor.strip().lower()
        try:
            value *= float(factor)
        except ValueError:
            if factor not in parameters:
                raise FitError(f"{name} = {expression} names {factor}, which the corner does not set")
            value *= parameters[factor]
    return value


def oxide_capacitance(device, models=spice.MODELS, process="tt"):
    """C_ox in F/m^2 from epsroxo and toxo of the kit's model card."""
    card = model_parameters(device, models)
    for name in ("epsroxo", "toxo"):
        if name not in card:
            raise FitError(f"the card of sg13g2_hv_{device}_psp has no {name}")
    corner = corner_parameters(process, models)
    thickness = _evaluate(card["toxo"], corner, "toxo")
    permittivity = _evaluate(card["epsroxo"], corner, "epsroxo")
    if thickness <= 0 or permittivity <= 0:
        raise FitError(f"toxo {thickness} m and epsroxo {permittivity} must be positive")
    return permittivity * EPSILON_0 / thickness


def read_log(text, device, current_ma):
    """Operating point and gate-referred density en^2 of one device's log."""
    title = re.search(r"^Circuit:\s*(.*)$", text, re.MULTILINE)
    if title is None or f"sg13_hv_{device}" not in title.group(1).lower():
        raise FitError(f"the log is not a noise run of sg13_hv_{device}")
    point = devices.read_run(text, current_ma)
    if not 0 < point["vgs_v"] < GATE_LIMIT:
        raise FitError(f"gate voltage {point['vgs_v']} V is a false operating point")
    frequencies, noise = spice.spectrum(text, "inoise_spectrum", devices.SWEEP_POINTS)
    return point, np.array(frequencies), np.array(noise) ** 2


def flicker_part(frequencies, density):
    """Fit span, its flicker density and the white floor at the top of the spectrum."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    top = (frequencies >= WHITE_LOW) & (frequencies <= WHITE_HIGH)
    span = (frequencies >= FIT_LOW) & (frequencies <= FIT_HIGH)
    if top.sum() < 3 or span.sum() < 10:
        raise FitError(f"the spectrum has {top.sum()} points for the white floor and {span.sum()} to fit")
    white = float(density[top].mean())
    flicker = density[span] - white
    if np.any(flicker <= 0):
        raise FitError("the flicker part is not positive over the whole fit span")
    return frequencies[span], flicker, white


def fit_flicker(frequencies, density, c_ox, w_um, l_um):
    """KF at FLOOR_CORNER and the exponent of the flicker part of en^2."""
    span, flicker, white = flicker_part(frequencies, density)
    slope, intercept = np.polyfit(np.log(span / FLOOR_CORNER), np.log(flicker), 1)
    fitted = intercept + slope * np.log(span / FLOOR_CORNER)
    residual = float(np.max(np.abs(np.log(flicker) - fitted)))
    kf = math.exp(intercept) * c_ox * w_um * l_um * 1e-12 * FLOOR_CORNER
    return FlickerFit(kf=kf, exponent=float(-slope), white=white, residual=residual)


def check_fit(fit):
    """Fail a fit whose flicker part is not near 1/f or not a power law."""
    if abs(fit.exponent - 1) > EXPONENT_TOLERANCE:
        raise FitError(f"the flicker part falls as 1/f^{fit.exponent:.3f}, "
                       f"more than {EXPONENT_TOLERANCE} from 1/f")
    if fit.residual > RESIDUAL_LIMIT:
        raise FitError(f"the power law misses the flicker part by up to {fit.residual:.3f} in ln, "
                       f"more than {RESIDUAL_LIMIT}")
    return fit


def fit_log(text, device, w_um, l_um, current_ma, c_ox):
    """Checked flicker fit of one device's log."""
    point, frequencies, density = read_log(text, device, current_ma)
    return point, check_fit(fit_flicker(frequencies, density, c_ox, w_um, l_um))


def second_size_ratios(fit, c_ox, w_um, l_um, frequencies, density):
    """Simulated over predicted flicker density of a second size, over the fit span."""
    span, flicker, _ = flicker_part(frequencies, density)
    return flicker / flicker_density(fit.kf, fit.exponent, c_ox, w_um, l_um, span)


def check_second_size(ratios):
    """The ratio farthest from 1; fails where it lies outside 1/SECOND_TOLERANCE to SECOND_TOLERANCE."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or np.any(~np.isfinite(ratios)) or np.any(ratios <= 0):
        raise FitError(f"the second-size ratios are garbled: {ratios}")
    worst = float(ratios[np.argmax(np.abs(np.log(ratios)))])
    if max(worst, 1 / worst) > SECOND_TOLERANCE:
        raise FitError(f"the second size has {worst:.3f} times the predicted flicker density, "
                       f"outside a factor of {SECOND_TOLERANCE}")
    return worst


def run_name(device, role):
    return f"{device}_{role}"


def size(point):
    return dict(point, nf=devices.fingers(point["w_um"], FINGER_WIDTH))


def study(runs, workers, antenna_capacitance, models=spice.MODELS):
    """Run, fit and check both devices; returns the table rows."""
    jobs = []
    for device in ("nmos", "pmos"):
        for role, point in (("reference", size(REFERENCE)), ("second", size(SECOND))):
            jobs.append((run_name(device, role), devices.noise_deck(device, point["w_um"], point["l_um"],
                                                                     point["nf"], point["id_ma"], TEMPERATURE)))
    print(f"step1a: {len(jobs)} runs on {workers} workers in {runs}")
    outputs = spice.run_many(jobs, runs, workers)
    return [table_row(device, outputs[run_name(device, "reference")], outputs[run_name(device, "second")],
                      antenna_capacitance, models) for device in ("nmos", "pmos")]


def table_row(device, reference_log, second_log, antenna_capacitance, models=spice.MODELS):
    """Fit one device on its reference log and check it on its second-size log."""
    reference, second = size(REFERENCE), size(SECOND)
    c_ox = oxide_capacitance(device, models)
    point, fit = fit_log(reference_log, device, reference["w_um"], reference["l_um"], reference["id_ma"], c_ox)
    _, frequencies, density = read_log(second_log, device, second["id_ma"])
    ratio = check_second_size(second_size_ratios(fit, c_ox, second["w_um"], second["l_um"],
                                                 frequencies, density))
    bound = kf_bound(antenna_capacitance)
    return {"device": device, "w_um": reference["w_um"], "l_um": reference["l_um"], "nf": reference["nf"],
            "id_ma": reference["id_ma"], "temp_c": TEMPERATURE, "vgs_v": point["vgs_v"],
            "cin_f": point["cin_f"], "c_ox_f_per_m2": c_ox, "fit_low_hz": FIT_LOW,
            "fit_high_hz": FIT_HIGH, "kf_frequency_hz": FLOOR_CORNER, "white_v2_per_hz": fit.white,
            "exponent": fit.exponent, "residual": fit.residual, "kf_j": fit.kf,
            "second_w_um": second["w_um"], "second_l_um": second["l_um"], "second_nf": second["nf"],
            "second_id_ma": second["id_ma"], "second_ratio": ratio,
            "antenna_capacitance_f": antenna_capacitance, "kf_bound_j": bound, "margin": bound / fit.kf}


def write_table(rows, path, generator):
    tables.write(rows, path, COLUMNS, generator)


def read_table(path):
    """Rows of a flicker table by device, with numbers as floats; a garbled row fails."""
    rows = {}
    for number, record in tables.records(path, COLUMNS):
        device = record["device"]
        if device not in ("nmos", "pmos") or device in rows:
            raise ValueError(f"{path}: row {number} names device {device}")
        try:
            rows[device] = dict({key: float(record[key]) for key in COLUMNS[1:]}, device=device)
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is garbled: {error}") from error
    if set(rows) != {"nmos", "pmos"}:
        raise ValueError(f"{path}: the table holds {', '.join(sorted(rows)) or 'no device'}, not nmos and pmos")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Fit KF of the hv devices and check Step 1a")
    parser.add_argument("--out", default="sizing/tables/flicker.csv")
    parser.add_argument("--runs", default="build/sizing/step1a")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--antenna-capacitance", type=float, default=antenna.antenna_capacitance(),
                        help="C_A in F, by default from the antenna model")
    arguments = parser.parse_args()

    # Print the bound
    bound = kf_bound(arguments.antenna_capacitance)
    print(f"step1a: C_A {arguments.antenna_capacitance * 1e12:.3f} pF, L_A {ANTENNA_LENGTH} m, "
          f"KF bound {bound:.4g} J")

    # Run and fit both devices
    try:
        rows = study(arguments.runs, arguments.workers, arguments.antenna_capacitance)
    except (FitError, spice.SimulationError, FileNotFoundError) as error:
        raise SystemExit(f"step1a: FAIL: {error}")
    for row in rows:
        print(f"step1a: {row['device']} W {row['w_um']:g} um L {row['l_um']:g} um {row['id_ma']:g} mA: "
              f"C_ox {row['c_ox_f_per_m2'] * 1e3:.4f} fF/um^2, white {row['white_v2_per_hz']:.4g} V^2/Hz, "
              f"flicker 1/f^{row['exponent']:.3f} from {FIT_LOW:g} Hz to {FIT_HIGH:g} Hz, "
              f"KF {row['kf_j']:.4g} J at {FLOOR_CORNER:g} Hz")
        print(f"step1a: {row['device']} W {row['second_w_um']:g} um L {row['second_l_um']:g} um "
              f"{row['second_id_ma']:g} mA: {row['second_ratio']:.3f} times the predicted flicker density "
              f"at worst (limit a factor of {SECOND_TOLERANCE})")
        print(f"step1a: {row['device']} margin KF_bound/KF {row['margin']:.3f}, "
              f"{'feasible' if feasible(row['kf_j'], arguments.antenna_capacitance) else 'NOT feasible'}")

    write_table(rows, arguments.out, "python3 -m sizing.step1a")
    print(f"step1a: wrote {len(rows)} rows to {arguments.out}")


if __name__ == "__main__":
    main()
