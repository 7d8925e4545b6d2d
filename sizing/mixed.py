# Mixed output termination

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import antenna, budget, devices, leakage, loop, misses, output, spice, tables
from . import termination as terms

ROOT = budget.ROOT
TABLE = ROOT / "sizing" / "tables" / "mixed.csv"
DOC_TABLES = ROOT / "doc" / "mixed_tables.rst"
RUNS = ROOT / "build" / "sizing" / "mixed"
GENERATOR = "python3 -m sizing.mixed"
WORKERS = 4

# Series resistor of each candidate; current feedback makes the rest of Z_out
SERIES_OHMS = (0, 100, 150, 200, 250, 300, 500)
Z_OUT = terms.Z_OUT
R_LOAD = output.R_LOAD

# 0 dBm into the load
LOAD_PEAK_V = 1.0

# Size no device for less than 0.1 V from its rail, because in deep triode
# the width that carries the peak grows as 1/V_DS and its gate load with it.
HEADROOM_FLOOR = 0.1

# The sense node swings I_pk*(Z_out - R_b)*C_f/C_i and has about 1 V of room
SENSE_SWING_V = 1.0
RATIO_STEP = 0.05
RATIO_MAX = 1.0

REPLICA_RATIOS = tuple(range(1, 9))
QUIESCENT_MA = (0.30, 0.35, 0.40, 0.45, 0.50)
QUIESCENT_MARGIN = output.QUIESCENT_MARGIN

TEMPERATURES = terms.TEMPERATURES
FREQUENCIES = terms.FREQUENCIES
ROWS = terms.ROWS
DEVICE_FREQUENCIES = {"100k": "en_100k", "1meg": "en_1meg"}

# Corners of the loop deck, one for each temperature of the choice
LOOP_CORNERS = {-40: "ss_cold", 27: "tt", 125: "ff_hot"}
LOOP_FIGURES = ("gain_1meg_db", "gain_1meg_middle_db", "f_low_khz", "f_high_mhz", "zout_10k_ohm",
                "zout_1meg_ohm", "zout_30meg_ohm", "phase_margin_deg", "trim_code")
COMPRESSION_CORNERS = {-40: ("ss_cold", "ff_cold", "sf_cold", "fs_cold"), 27: ("tt",),
                       125: ("ss_hot", "ff_hot", "sf_hot", "fs_hot")}

COLUMNS = ("candidate", "quantity", "device", "corner", "temp_c", "frequency_hz", "value")
UNITS = ("terms at the EMF in V/sqrt(Hz), field noise in V/(m sqrt(Hz)), S in A^2/Hz, "
         "currents in mA, C_i over C_f as replica_ratio")

# Fields that each quantity must give and must leave empty
SCALARS = ("r_series_ohm", "headroom_v", "peak_ma", "replicas", "replica_ratio", "least_ratio", "r_sense_ohm",
           "quiescent_floor_ma", "bias_v", "input_ma", "input_scheme", "supply_ff_hot_ma")
QUANTITIES = {
    **{name: () for name in SCALARS},
    "w_um": ("device",), "l_um": ("device",), "nf": ("device",),
    "input_w_um": ("device",), "input_l_um": ("device",), "input_nf": ("device",),
    "iq_ma": ("corner",),
    "p1db_dbm": ("corner",), "p1db_hard_dbm": ("corner",), "p1db_bound_dbm": ("corner",),
    "compression_runs": ("corner",),
    **{name: ("corner",) for name in LOOP_FIGURES},
    "s_drain_a2_hz": ("device", "temp_c", "frequency_hz"),
    "series_term": ("temp_c", "frequency_hz"), "sense_term": ("temp_c", "frequency_hz"),
    "devices_term": ("temp_c", "frequency_hz"), "part1_term": ("temp_c", "frequency_hz"),
    "field_noise": ("temp_c", "frequency_hz"),
}
NOISE_TERMS = ("series_term", "sense_term", "devices_term", "part1_term", "field_noise")
WHOLE = ("replicas", "nf", "input_nf", "input_scheme", "compression_runs", "trim_code")


class MixedError(ValueError):
    pass


def candidate_name(series_ohm):
    return f"rb{series_ohm:g}"


# Drive

def headroom(series_ohm, vdd, load_peak=LOAD_PEAK_V, floor=HEADROOM_FLOOR):
    """Headroom in V that the load's swing leaves each device at vdd, never under the floor.

    The stage node carries (1 + R_b/R_L) times the load's peak.
    """
    if not 0 <= series_ohm <= Z_OUT:
        raise MixedError(f"R_b = {series_ohm} ohm lies outside 0 to {Z_OUT:g} ohm")
    swing = (1 + series_ohm / R_LOAD) * load_peak
    return max(round(vdd / 2 - swing, 9), floor)


def termination_for(series_ohm, vdd):
    """The output termination of one candidate, sized at the lowest supply vdd."""
    replicas = series_ohm < Z_OUT
    if replicas:
        title = f"R_b = {series_ohm:g} ohm and current feedback for {Z_OUT - series_ohm:g} ohm"
    else:
        title = f"R_b = {series_ohm:g} ohm alone (C_i = 0)"
    return output.Termination(candidate_name(series_ohm), title, headroom(series_ohm, vdd), float(series_ohm),
                              noise_sets_length=replicas, replicas=replicas)


def least_ratio(peak_ma, z_feedback, swing=SENSE_SWING_V):
    """Least C_i/C_f that keeps the sense node's swing I_pk*Z_fb*C_f/C_i within swing."""
    if not (peak_ma > 0 and z_feedback > 0):
        raise MixedError(f"a peak of {peak_ma} mA into {z_feedback} ohm has no sense swing")
    return round(peak_ma * 1e-3 * z_feedback / swing, 9)


def ratio_grid(least, step=RATIO_STEP, most=RATIO_MAX):
    """C_i/C_f from the least up to the most, on whole steps above the least."""
    if not least > 0:
        raise MixedError(f"the least C_i/C_f {least} is not positive")
    if least > most + 1e-9:
        raise MixedError(f"the sense swing needs C_i/C_f of at least {least:.3f}, over {most:g}")
    grid = [least]
    for number in range(1, round(most / step) + 1):
        value = round(number * step, 9)
        if value > least + 1e-9:
            grid.append(value)
    return grid


def quiescent_floors(currents, row, margin=QUIESCENT_MARGIN):
    """The currents that the quiescent row allows as the least of any corner, and the refused ones."""
    low, high = row
    kept, refused = [], []
    for current in currents:
        (kept if margin * low - 1e-9 <= current <= high + 1e-9 else refused).append(current)
    return kept, refused


# Noise

def candidate_output(series_ohm, ratio, c_antenna=None, l_antenna=None):
    return terms.make_mixed_output(series_ohm, ratio if series_ohm < Z_OUT else 0.0, c_antenna, l_antenna)


def noise_outcome(output_model, n, densities, stage, limits):
    """Terms, field noise and worst ratio of one candidate.

    densities maps temperature to S_n + S_p by row label, stage holds the input
    stage's input_ma and its EMF power by temperature and row label.
    """
    feedback = output_model.c_replica > 0
    result_terms, field = {}, {}
    for temp_c in TEMPERATURES:
        result_terms[temp_c], field[temp_c] = {}, {}
        for label, frequency in FREQUENCIES.items():
            density = densities[temp_c][label]
            if feedback:
                sense = terms.sense_resistor_term(output_model, temp_c, frequency, n)
                device = terms.feedback_devices_term(output_model, frequency, density, n)
            else:
                sense = 0.0
                device = terms.loop_divided_term(output_model, density)
            series = terms.series_resistor_term(output_model, temp_c, frequency)
            part1 = stage["power"][temp_c][label]
            result_terms[temp_c][label] = {"series_term": series, "sense_term": sense, "devices_term": device,
                                           "part1_term": math.sqrt(part1)}
            field[temp_c][label] = terms.field_noise((series, sense, device), part1, output_model.l_antenna)
    return {"terms": result_terms, "field": field, "worst": terms.worst_ratio(field, limits)}


def rank(outcome):
    """Lowest worst ratio first; ties go to the smaller N, current and C_i."""
    return (outcome["worst"], outcome["n"], outcome["floor_ma"], outcome["ratio"])


def search(series_ohm, points, operating, input_stage, limits, peak_ma, quiescent_row,
           c_antenna=None, l_antenna=None):
    """The candidate of lowest worst ratio of field noise to limit over N, I_q and C_i.

    points are (N, least quiescent current of any corner in mA, C_i/C_f);
    operating maps that current to the typical quiescent current ("typical_ma")
    and S_n + S_p by temperature and row label ("density"). input_stage(ratio,
    replica_ma, output_ma) gives part 1's stage for that C_i and supply, or
    None where the supply row leaves it none. R_b = Z_out takes N = 0 and C_i = 0.
    Returns the best outcome, every outcome and the refusals with their reasons.
    """
    replicas = series_ohm < Z_OUT
    least = least_ratio(peak_ma, Z_OUT - series_ohm) if replicas else 0.0
    low, high = quiescent_row
    outcomes, refused = [], []
    for point in points:
        n, floor_ma, ratio = point
        if replicas:
            terms.check_ratio(n)
            if not least - 1e-9 <= ratio <= RATIO_MAX + 1e-9:
                swing = peak_ma * 1e-3 * (Z_OUT - series_ohm) / ratio if ratio > 0 else math.inf
                refused.append((point, f"C_i/C_f = {ratio:g} lets the sense node swing {swing:.3f} V"))
                continue
        elif (n, ratio) != (0, 0.0):
            raise MixedError(f"R_b = {series_ohm:g} ohm takes no replicas, not N = {n} and C_i/C_f = {ratio}")
        if not QUIESCENT_MARGIN * low - 1e-9 <= floor_ma <= high + 1e-9:
            refused.append((point, f"quiescent current {floor_ma:g} mA outside {QUIESCENT_MARGIN * low:g} mA "
                                   f"to {high:g} mA"))
            continue
        if floor_ma not in operating:
            raise MixedError(f"no operating point at a least quiescent current of {floor_ma:g} mA")
        typical = operating[floor_ma]["typical_ma"]
        replica_ma = typical / n if replicas else 0.0
        stage = input_stage(ratio, replica_ma, typical)
        if stage is None:
            refused.append((point, f"no input stage within the supply row beside {typical:.3f} mA "
                                   f"and N = {n}"))
            continue
        supply = terms.supply_at_ff_hot(stage["input_ma"], typical, n if replicas else None)
        if supply > limits.supply_ma + 1e-9:
            refused.append((point, f"supply {supply:.3f} mA at ff_hot over {limits.supply_ma:g} mA"))
            continue
        model = candidate_output(series_ohm, ratio, c_antenna, l_antenna)
        outcome = noise_outcome(model, n, operating[floor_ma]["density"], stage, limits)
        outcome.update({"series_ohm": series_ohm, "n": n, "floor_ma": floor_ma, "ratio": ratio,
                        "least_ratio": least, "quiescent_ma": typical, "input_ma": stage["input_ma"],
                        "stage": stage, "supply_ma": supply,
                        "r_sense": terms.sense_resistance(model, n) if replicas else 0.0})
        outcomes.append(outcome)
    if not outcomes:
        raise MixedError(f"no candidate of R_b = {series_ohm:g} ohm fits the rows ({len(refused)} refused)")
    return min(outcomes, key=rank), outcomes, refused


def search_points(series_ohm, floors, peak_ma):
    if series_ohm >= Z_OUT:
        return [(0, floor_ma, 0.0) for floor_ma in floors]
    grid = ratio_grid(least_ratio(peak_ma, Z_OUT - series_ohm))
    return [(n, floor_ma, ratio) for n in REPLICA_RATIOS for floor_ma in floors for ratio in grid]


class InputStages:
    """Part 1's input stage re-chosen for a C_i and the rest of the supply."""

    def __init__(self, limits, tables_root=ROOT / "sizing" / "tables"):
        self.limits = limits
        self.table = devices.read_table(tables_root / "devices.csv")
        rows = leakage.read_table(tables_root / "leakage.csv")
        self.currents = {temp_c: leakage.currents_at(rows, temp_c) for temp_c in TEMPERATURES}
        self.index = budget.index(self.table)
        self.c_antenna = antenna.antenna_capacitance()
        self.l_antenna = antenna.effective_length()
        per_device = sorted({row["id_ma"] for row in self.table})
        self.inputs = {"reuse": per_device, "antiseries": [2 * value for value in per_device]}
        self.cache = {}

    def __call__(self, ratio, replica_ma, output_ma):
        ceiling = budget.input_current_limit(self.limits.supply_ma, replica_ma, output_ma)
        schemes = tuple(scheme for scheme in budget.SCHEMES
                        if any(value <= ceiling + 1e-9 for value in self.inputs[scheme.split("_")[0]]))
        if not schemes:
            return None
        admissible = tuple(sorted({value for values in self.inputs.values() for value in values
                                   if value <= ceiling + 1e-9}))
        key = (ratio, admissible)
        if key not in self.cache:
            node = budget.make_node(self.c_antenna, self.l_antenna, self.currents,
                                    ratio * budget.FEEDBACK_SHARE * self.c_antenna)
            chosen = budget.choose(budget.search(self.table, node, self.limits, replica_ma, schemes, output_ma))
            power = {}
            for temp_c in TEMPERATURES:
                stage = budget.stage_at(self.index, chosen["scheme"], chosen["design"], chosen["input_ma"], temp_c)
                found = budget.terms(stage, node, temp_c)
                power[temp_c] = {label: sum(value ** 2 for value in found[name].values())
                                 for label, name in ROWS.items()}
            self.cache[key] = {"input_ma": chosen["input_ma"], "scheme": chosen["scheme"],
                               "design": chosen["design"], "power": power}
        return self.cache[key]

    def rows(self, design, input_ma):
        """Device-table rows of a current-reuse stage by temperature, as the loop deck takes them."""
        found = {}
        for temp_c in TEMPERATURES:
            keys = [entry + (input_ma, temp_c) for entry in design]
            missing = [key for key in keys if key not in self.index]
            if missing:
                raise MixedError(f"the device table has no row for {missing[0]}")
            found[temp_c] = [self.index[key] for key in keys]
        return found


# Simulation

def drain_spectra(jobs, root, workers):
    """S = (e_n*gm)^2 by key from noise decks; jobs are (key, kind, device, current in mA, temp)."""
    named = [(f"{key}", devices.noise_deck(kind, device.w_um, device.l_um, device.nf, current_ma, temp))
             for key, kind, device, current_ma, temp in jobs]
    outputs = spice.run_many(named, root, workers)
    spectra = {}
    for key, kind, device, current_ma, temp in jobs:
        row = devices.read_run(outputs[f"{key}"], current_ma)
        spectra[key] = {name: (row[name] * row["gm_s"]) ** 2 for name in devices.FREQUENCIES}
    return spectra


def size_candidate(series_ohm, corners, compressed, quiescent_row, root, workers, report):
    """Devices, offset sweep and the operating points at every allowed quiescent current."""
    vdd = min(corners[name].vdd for name in output.DRIVE_CORNERS)
    termination = termination_for(series_ohm, vdd)
    folder = Path(root) / termination.name
    sizes, peak_ma, candidates = output.size_devices(termination, corners, folder, workers)
    report(f"mixed: {termination.name}: headroom {termination.headroom_v:.3f} V, peak {peak_ma:.4f} mA at "
           f"{vdd:g} V; " + ", ".join(f"{kind} W = {device.w_um:g} um, L = {device.l_um:g} um, {device.nf} fingers"
                                      for kind, device in sizes.items()))

    # Sweep the class-AB offset at every compression corner
    jobs = [(corner, output.bias_sweep_deck(termination, corners[corner], sizes)) for corner in compressed]
    outputs = spice.run_many(jobs, folder / "bias_sweep", workers)
    curves = {corner: output.read_bias_sweep(outputs[corner]) for corner in compressed}

    # Set each least quiescent current and run the operating point at every corner
    allowed = QUIESCENT_MA if termination.replicas else QUIESCENT_MA[:1]
    floors, refused = quiescent_floors(allowed, quiescent_row)
    if refused:
        raise MixedError(f"{termination.name}: quiescent currents {refused} lie outside the row")
    biases = {floor_ma: output.choose_bias(curves, floor_ma)[0] for floor_ma in floors}
    jobs = [(f"i{floor_ma:g}_{corner}", output.quiescent_deck(termination, corners[corner], sizes, bias_v))
            for floor_ma, bias_v in biases.items() for corner in corners]
    outputs = spice.run_many(jobs, folder / "quiescent", workers)
    quiescent = {}
    for floor_ma in floors:
        currents = {corner: output.read_quiescent(outputs[f"i{floor_ma:g}_{corner}"], corners[corner].vdd)[0]
                    for corner in corners}
        output.check_quiescent({corner: currents[corner] for corner in compressed}, quiescent_row)
        quiescent[floor_ma] = currents
        report(f"mixed: {termination.name}: offset {biases[floor_ma]:.3f} V for at least {floor_ma:g} mA; "
               f"tt {currents['tt']:.4f} mA, corners {min(currents.values()):.4f} to "
               f"{max(currents.values()):.4f} mA")

    # Run the drain noise of both devices at each quiescent current and temperature
    jobs = [(f"i{floor_ma:g}_{kind}_t{temp_c:g}", kind, sizes[kind], quiescent[floor_ma][corner], temp_c)
            for floor_ma in floors for kind in output.DEVICES for temp_c, corner in output.NOISE_CORNERS.items()]
    spectra = drain_spectra(jobs, folder / "noise", workers)
    operating = {}
    for floor_ma in floors:
        density = {temp_c: {label: sum(spectra[f"i{floor_ma:g}_{kind}_t{temp_c:g}"][name]
                                       for kind in output.DEVICES)
                            for label, name in DEVICE_FREQUENCIES.items()}
                   for temp_c in TEMPERATURES}
        operating[floor_ma] = {"typical_ma": quiescent[floor_ma]["tt"], "density": density,
                               "spectra": {(kind, temp_c): spectra[f"i{floor_ma:g}_{kind}_t{temp_c:g}"]
                                           for kind in output.DEVICES for temp_c in TEMPERATURES}}
    return {"termination": termination, "sizes": sizes, "peak_ma": peak_ma, "biases": biases,
            "quiescent": quiescent, "operating": operating, "floors": floors}


def loop_design(outcome, corner, stage, currents, r_load):
    """The behavioural loop of one candidate at one loop corner, at its trim code."""
    series_ohm = outcome["series_ohm"]
    if series_ohm >= Z_OUT:
        base = loop.design("resistor", corner, stage, currents, r_load)
        designed = replace(base, r_brute=series_ohm * corner.res_scale)
    else:
        base = loop.design("feedback", corner, stage, currents, r_load)
        c_feedback = budget.FEEDBACK_SHARE * base.c_antenna
        designed = replace(base, r_brute=series_ohm * corner.res_scale,
                           r_sense=outcome["r_sense"] * corner.res_scale,
                           c_replica=outcome["ratio"] * c_feedback * corner.cap_scale,
                           replicas=outcome["n"], c_comp=base.c_comp)
    return replace(designed, trim_code=loop.trim_code(designed))


def loop_stage(stages, stage_rows, outcome):
    """The loop deck's input stage with the candidate's re-chosen devices and current.

    Only the current-reuse stage has a behavioural model in the loop deck.
    """
    chosen = outcome["stage"]
    if chosen["scheme"] != "reuse":
        raise MixedError("the loop deck has no model of the stage "
                         + budget.describe(chosen["scheme"], chosen["design"], chosen["input_ma"]))
    base = stages["feedback" if outcome["n"] else "resistor"]
    return replace(base, current=chosen["input_ma"] * 1e-3, rows=stage_rows(chosen["design"], chosen["input_ma"]))


# Give every node of the loop deck 1e15 ohm to ground, because the operating
# point of several candidates at ss_cold failed gmin and source stepping
# without it. At ant it carries 0.7 fA, 0.015 % of the diode leakage at -40 C.
SHUNT_OPTION = ".option rshunt=1e15"


def with_shunt(deck):
    """The deck with SHUNT_OPTION before its control section."""
    lines = deck.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MixedError(f"the loop deck has {len(starts)} control sections, not one")
    return "\n".join(lines[:starts[0]] + [SHUNT_OPTION] + lines[starts[0]:]) + "\n"


def run_loops(outcomes, stage_rows, root, workers, report):
    """Gain, band, Z_out and margin of every candidate at the loop corners."""
    corners, r_load, _ = loop.read_limits()
    stages, currents = loop.input_stages()
    jobs, designs = [], {}
    for name, outcome in outcomes.items():
        stage = loop_stage(stages, stage_rows, outcome)
        for corner_name in LOOP_CORNERS.values():
            if corner_name not in corners:
                raise MixedError(f"the limits have no corner {corner_name}")
            design = loop_design(outcome, corners[corner_name], stage, currents, r_load)
            designs[(name, corner_name)] = design
            jobs.append((f"{name}_{corner_name}", with_shunt(loop.ac_deck(design))))
    report(f"mixed: {len(jobs)} loop runs on {workers} workers in {root}")
    texts = spice.run_many(jobs, root, workers)
    figures = {}
    for (name, corner_name), design in designs.items():
        found = loop.ac_figures(texts[f"{name}_{corner_name}"])
        found["trim_code"] = design.trim_code
        figures[(name, corner_name)] = found
        report(f"mixed: {name} at {corner_name}: trim {design.trim_code}, gain {found['gain_1meg_db']:.3f} dB, "
               f"band {found['f_low_khz']:.2f} kHz to {found['f_high_mhz']:.1f} MHz, "
               f"Z_out {found['zout_1meg_ohm']:.1f} ohm at 1 MHz")
    return figures


def study(root=RUNS, workers=WORKERS, report=print):
    limits = budget.read_limits()
    limit_corners, quiescent_row, p1db_min = output.read_limits()
    corners = output.all_corners(limit_corners)
    compressed = output.compression_corners(corners)
    stages = InputStages(limits)
    results = {}
    for series_ohm in SERIES_OHMS:
        name = candidate_name(series_ohm)
        sized = size_candidate(series_ohm, corners, compressed, quiescent_row, root, workers, report)

        # Search N, the quiescent current and C_i for the lowest noise
        points = search_points(series_ohm, sized["floors"], sized["peak_ma"])
        best, outcomes, refused = search(series_ohm, points, sized["operating"], stages, limits,
                                         sized["peak_ma"], quiescent_row)
        report(f"mixed: {name}: {len(outcomes)} points searched, {len(refused)} refused; N = {best['n']}, "
               f"C_i/C_f = {best['ratio']:.3f} (least {best['least_ratio']:.3f}), at least {best['floor_ma']:g} mA "
               f"({best['quiescent_ma']:.4f} mA at tt), input {best['input_ma']:g} mA, supply "
               f"{best['supply_ma']:.3f} mA at ff_hot, worst noise over limit {best['worst']:.3f}")
        sized["outcome"] = best
        sized["compression"] = {}
        results[name] = sized

    # Step the amplitude at every corner
    jobs = [(result["termination"], corners[corner], result["sizes"], result["biases"][result["outcome"]["floor_ma"]],
             Path(root) / name / "compression" / corner)
            for name, result in results.items() for corner in compressed]
    report(f"mixed: {len(jobs)} compression searches of at most {output.MAX_RUNS} runs on {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (name, corner), outcome in pool.map(output._compression_chain, jobs):
            result = results[name]
            vdd = corners[corner].vdd
            outcome["hard_dbm"] = output.hand_p1db(result["termination"], vdd)
            outcome["bound_dbm"] = output.square_bound(result["termination"].series_ohm, vdd)
            result["compression"][corner] = outcome
            verdict = "meets" if outcome["p1db_dbm"] >= p1db_min else "misses"
            report(f"mixed: {name}: {corner} ({vdd:g} V): p1db = {outcome['p1db_dbm']:.2f} dBm, hard clip "
                   f"{outcome['hard_dbm']:.2f} dBm, bound {outcome['bound_dbm']:.2f} dBm, {outcome['runs']} runs; "
                   f"{verdict} the row of {p1db_min:g} dBm")

    # Run the loop deck last
    loops = run_loops({name: result["outcome"] for name, result in results.items()}, stages.rows,
                      Path(root) / "loop", workers, report)
    for name, result in results.items():
        result["loop"] = {corner: loops[(name, corner)] for corner in LOOP_CORNERS.values()}
    return results, corners


# Table

def table_rows(results):
    rows = []
    for name, result in results.items():
        base = dict.fromkeys(COLUMNS, "")
        base["candidate"] = name
        best = result["outcome"]
        chosen = best["stage"]

        def add(quantity, value, template="{:.6g}", **place):
            rows.append(dict(base, quantity=quantity, value=template.format(value), **place))

        scalars = {"r_series_ohm": result["termination"].series_ohm, "headroom_v": result["termination"].headroom_v,
                   "peak_ma": result["peak_ma"], "replicas": best["n"], "replica_ratio": best["ratio"],
                   "least_ratio": best["least_ratio"], "r_sense_ohm": best["r_sense"],
                   "quiescent_floor_ma": best["floor_ma"], "bias_v": result["biases"][best["floor_ma"]],
                   "input_ma": best["input_ma"], "input_scheme": budget.SCHEMES.index(chosen["scheme"]),
                   "supply_ff_hot_ma": best["supply_ma"]}
        for quantity, value in scalars.items():
            add(quantity, value, "{:.9g}")
        for kind, device in result["sizes"].items():
            for quantity, value in (("w_um", device.w_um), ("l_um", device.l_um), ("nf", device.nf)):
                add(quantity, value, "{:g}", device=kind)
        for kind, w_um, l_um, nf in chosen["design"]:
            for quantity, value in (("input_w_um", w_um), ("input_l_um", l_um), ("input_nf", nf)):
                add(quantity, value, "{:g}", device=kind)
        for corner_name, current in result["quiescent"][best["floor_ma"]].items():
            add("iq_ma", current, corner=corner_name)
        for corner_name, outcome in result["compression"].items():
            add("p1db_dbm", outcome["p1db_dbm"], "{:.4f}", corner=corner_name)
            add("p1db_hard_dbm", outcome["hard_dbm"], "{:.4f}", corner=corner_name)
            add("p1db_bound_dbm", outcome["bound_dbm"], "{:.4f}", corner=corner_name)
            add("compression_runs", outcome["runs"], "{:d}", corner=corner_name)
        for corner_name, figures in result["loop"].items():
            for quantity in LOOP_FIGURES:
                add(quantity, figures[quantity], "{:g}" if quantity == "trim_code" else "{:.6g}",
                    corner=corner_name)
        spectra = result["operating"][best["floor_ma"]]["spectra"]
        for (kind, temp_c), spectrum in spectra.items():
            for label, frequency in FREQUENCIES.items():
                add("s_drain_a2_hz", spectrum[DEVICE_FREQUENCIES[label]], "{:.6e}", device=kind,
                    temp_c=f"{temp_c:g}", frequency_hz=f"{frequency:g}")
        for temp_c in TEMPERATURES:
            for label, frequency in FREQUENCIES.items():
                place = {"temp_c": f"{temp_c:g}", "frequency_hz": f"{frequency:g}"}
                for quantity, value in best["terms"][temp_c][label].items():
                    add(quantity, value, "{:.6e}", **place)
                add("field_noise", best["field"][temp_c][label], "{:.6e}", **place)
    return rows


def write_table(rows, path, generator=GENERATOR):
    tables.write(rows, path, COLUMNS, generator, notes=[UNITS], blank=True)


def required_corners(limits=budget.LIMITS_FILE):
    """Every corner of the operating points and of the compression runs."""
    corners = output.all_corners(output.read_limits(limits)[0])
    return tuple(corners), tuple(output.compression_corners(corners))


def read_table(path=TABLE, limits=budget.LIMITS_FILE):
    """Figures of the mixed table by candidate; a missing, garbled, repeated or incomplete table fails.

    Each candidate maps a key (quantity, device, corner, temperature,
    frequency), with None for an empty field, to its value.
    """
    path = Path(path)
    lines = tables.generated_lines(path, GENERATOR, MixedError)
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise MixedError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    names = {candidate_name(series_ohm): series_ohm for series_ohm in SERIES_OHMS}
    figures = {}
    for number, record in enumerate(reader, start=2):
        if None in record or any(value is None for value in record.values()):
            raise MixedError(f"{path}: row {number} is garbled")
        candidate, quantity = record["candidate"], record["quantity"]
        if candidate not in names:
            raise MixedError(f"{path}: row {number} names the candidate {candidate!r}")
        if quantity not in QUANTITIES:
            raise MixedError(f"{path}: row {number} names the quantity {quantity!r}")
        for key in ("device", "corner", "temp_c", "frequency_hz"):
            if (key in QUANTITIES[quantity]) != (record[key] != ""):
                raise MixedError(f"{path}: row {number} ({quantity}) is garbled in {key}")
        if record["device"] and record["device"] not in output.DEVICES:
            raise MixedError(f"{path}: row {number} names the device {record['device']!r}")
        try:
            numbers = [float(record[key]) if record[key] != "" else None
                       for key in ("temp_c", "frequency_hz", "value")]
        except ValueError as error:
            raise MixedError(f"{path}: row {number} is garbled: {error}") from error
        temp_c, frequency, value = numbers
        if value is None or not all(math.isfinite(entry) for entry in numbers if entry is not None):
            raise MixedError(f"{path}: row {number} is garbled")
        if quantity in WHOLE and value != round(value):
            raise MixedError(f"{path}: row {number} gives {quantity} = {value:g}, not a whole number")
        key = (quantity, record["device"] or None, record["corner"] or None, temp_c, frequency)
        entries = figures.setdefault(candidate, {})
        if key in entries:
            raise MixedError(f"{path}: row {number} repeats {quantity} of {candidate}")
        entries[key] = value
    check_complete(figures, path, limits)
    return figures


def expected_keys(limits=budget.LIMITS_FILE):
    """Every key that one candidate's figures must hold."""
    corners, compressed = required_corners(limits)
    keys = {(name, None, None, None, None) for name in SCALARS}
    keys |= {(name, kind, None, None, None) for name in ("w_um", "l_um", "nf") for kind in output.DEVICES}
    keys |= {("iq_ma", None, corner, None, None) for corner in corners}
    keys |= {(name, None, corner, None, None) for corner in compressed
             for name in ("p1db_dbm", "p1db_hard_dbm", "p1db_bound_dbm", "compression_runs")}
    keys |= {(name, None, corner, None, None) for corner in LOOP_CORNERS.values() for name in LOOP_FIGURES}
    keys |= {("s_drain_a2_hz", kind, None, float(temp_c), frequency) for kind in output.DEVICES
             for temp_c in TEMPERATURES for frequency in FREQUENCIES.values()}
    keys |= {(name, None, None, float(temp_c), frequency) for name in NOISE_TERMS
             for temp_c in TEMPERATURES for frequency in FREQUENCIES.values()}
    return keys


def check_complete(figures, path, limits=budget.LIMITS_FILE):
    expected = {candidate_name(series_ohm) for series_ohm in SERIES_OHMS}
    if set(figures) != expected:
        missing = sorted(expected - set(figures))
        raise MixedError(f"{path}: the table has no candidate {', '.join(missing)}")
    for candidate, entries in figures.items():
        required = expected_keys(limits)
        optional = {key for key in entries if key[0].startswith("input_") and key[1] is not None}
        missing = required - set(entries)
        extra = set(entries) - required - optional
        if missing:
            raise MixedError(f"{path}: {candidate} has no {sorted(missing, key=str)[0][0]} "
                             f"({len(missing)} entries missing)")
        if extra:
            raise MixedError(f"{path}: {candidate} has an unexpected entry {sorted(extra, key=str)[0]}")
        if not optional:
            raise MixedError(f"{path}: {candidate} has no input devices")
        series_ohm = entries[("r_series_ohm", None, None, None, None)]
        if series_ohm != float(candidate.removeprefix("rb")):
            raise MixedError(f"{path}: {candidate} gives R_b = {series_ohm:g} ohm")
        replicas = entries[("replicas", None, None, None, None)]
        if (replicas == 0) != (series_ohm >= Z_OUT) or not 0 <= replicas <= max(REPLICA_RATIOS):
            raise MixedError(f"{path}: {candidate} gives N = {replicas:g} for R_b = {series_ohm:g} ohm")


def value(figures, candidate, quantity, device=None, corner=None, temp_c=None, frequency=None):
    key = (quantity, device, corner, None if temp_c is None else float(temp_c),
           None if frequency is None else float(frequency))
    try:
        return figures[candidate][key]
    except KeyError as error:
        raise MixedError(f"the mixed table has no {quantity} of {candidate}") from error


def choice_table(figures, candidate):
    """Every binding row of the choice for one candidate, by (row, temperature).

    The supply row takes the typical sum at -40 C and 27 C and the ff_hot
    estimate at 125 C, as for the pure terminations.
    """
    supply = value(figures, candidate, "supply_ff_hot_ma")
    table = {}
    for temp_c in TEMPERATURES:
        loop_corner = LOOP_CORNERS[temp_c]
        for label, frequency in FREQUENCIES.items():
            table[(f"noise_{label}", temp_c)] = value(figures, candidate, "field_noise", temp_c=temp_c,
                                                       frequency=frequency)
        table[("gain_1meg", temp_c)] = value(figures, candidate, "gain_1meg_db", corner=loop_corner)
        table[("band_low", temp_c)] = value(figures, candidate, "f_low_khz", corner=loop_corner)
        table[("band_high", temp_c)] = value(figures, candidate, "f_high_mhz", corner=loop_corner)
        table[("p1db", temp_c)] = min(value(figures, candidate, "p1db_dbm", corner=corner)
                                      for corner in COMPRESSION_CORNERS[temp_c])
        table[("supply_current", temp_c)] = supply if temp_c == 125 else supply / budget.FF_HOT_FACTOR
        table[("zout_1meg", temp_c)] = value(figures, candidate, "zout_1meg_ohm", corner=loop_corner)
    return table


def candidate_title(figures, candidate):
    series_ohm = value(figures, candidate, "r_series_ohm")
    if series_ohm >= Z_OUT:
        return f"R_b = {series_ohm:g} ohm alone, sized for {value(figures, candidate, 'headroom_v'):g} V"
    return (f"R_b = {series_ohm:g} ohm with current feedback for {Z_OUT - series_ohm:g} ohm, "
            f"N = {value(figures, candidate, 'replicas'):.0f}, C_i/C_f = {value(figures, candidate, 'replica_ratio'):.3f}")


# Document tables

def worst_compression(figures, candidate, supplies, vdd):
    """Lowest simulated compression point over the corners of one supply, with its corner."""
    found = [(value(figures, candidate, "p1db_dbm", corner=corner), corner)
             for corner, supply in supplies.items() if math.isclose(supply, vdd)]
    if not found:
        raise MixedError(f"no compression corner at {vdd:g} V")
    return min(found)


def device_text(figures, candidate, kind):
    return (f"{value(figures, candidate, 'w_um', device=kind):g} / {value(figures, candidate, 'l_um', device=kind):g},"
            f" {value(figures, candidate, 'nf', device=kind):.0f}")


def doc_tables(figures, source):
    """The generated tables of the mixed termination, as reStructuredText."""
    bounds = misses.locked_rows()
    corners = output.all_corners(output.read_limits()[0])
    compressed = output.compression_corners(corners)
    supplies = {corner: corners[corner].vdd for corner in compressed}
    lowest = min(supplies.values())
    names = [candidate_name(series_ohm) for series_ohm in SERIES_OHMS]
    out = [f".. Generated by {GENERATOR} from {source}; do not edit.", ""]

    # Sweep
    rows = []
    for name in names:
        n = value(figures, name, "replicas")
        ratio = value(figures, name, "replica_ratio")
        worst, corner = worst_compression(figures, name, supplies, lowest)
        rows.append([f"{value(figures, name, 'r_series_ohm'):g}", f"{value(figures, name, 'headroom_v'):.2f}",
                     f"{value(figures, name, 'peak_ma'):.3f}", device_text(figures, name, "nmos"),
                     device_text(figures, name, "pmos"), f"{n:.0f}",
                     f"{ratio:.3f} (least {value(figures, name, 'least_ratio'):.3f})" if n else "0",
                     f"{value(figures, name, 'quiescent_floor_ma'):.2f}, {value(figures, name, 'iq_ma', corner='tt'):.3f}",
                     f"{value(figures, name, 'input_ma'):g}",
                     f"{value(figures, name, 'supply_ff_hot_ma'):.2f}",
                     f"{worst:.2f} ({corner})", f"{value(figures, name, 'p1db_hard_dbm', corner=corner):.2f}",
                     f"{value(figures, name, 'p1db_bound_dbm', corner=corner):.2f}",
                     f"{value(figures, name, 'field_noise', temp_c=125, frequency=1e5) * 1e9:.2f}",
                     f"{value(figures, name, 'field_noise', temp_c=125, frequency=1e6) * 1e9:.2f}",
                     f"{misses.total_miss(choice_table(figures, name), bounds):.2f}"])
    out.append(budget.titled_table("Sweep of R_b", ["R_b (ohm)", f"Headroom at {lowest:g} V (V)", "Peak (mA)",
                                                    "NMOS W / L (um), fingers", "PMOS W / L (um), fingers", "N",
                                                    "C_i/C_f", "I_q least, at tt (mA)", "Input stage (mA)",
                                                    "Supply at ff_hot (mA)", f"Worst p1db at {lowest:g} V (dBm)",
                                                    "Hard clip (dBm)", "4c/pi bound (dBm)", "Noise 100 kHz, 125 C",
                                                    "Noise 1 MHz, 125 C", "Summed misses (dB)"], rows))
    out.append("Noise in nV/(m sqrt(Hz)). The hard clip is at the sized headroom and the bound 4c/pi at none. "
               "The summed misses are those of python3 -m sizing.choice.\n")

    # Compression at every corner
    rows = []
    for corner in compressed:
        cells = [corner, f"{supplies[corner]:g}"]
        cells += [f"{value(figures, name, 'p1db_dbm', corner=corner):.2f}" for name in names]
        rows.append(cells)
    for label, quantity in (("hard clip", "p1db_hard_dbm"), ("4c/pi bound", "p1db_bound_dbm")):
        for vdd in sorted(set(supplies.values())):
            corner = next(corner for corner in compressed if math.isclose(supplies[corner], vdd))
            rows.append([label, f"{vdd:g}"] + [f"{value(figures, name, quantity, corner=corner):.2f}"
                                               for name in names])
    out.append(budget.titled_table("Compression point at every corner", ["Corner", "vdd (V)"]
                                   + [f"R_b = {name[2:]} ohm (dBm)" for name in names], rows))

    # Noise terms
    rows = []
    for name in names:
        for temp_c in TEMPERATURES:
            cells = [name[2:], f"{temp_c}"]
            for label, frequency in FREQUENCIES.items():
                cells += [f"{value(figures, name, quantity, temp_c=temp_c, frequency=frequency) * 1e9:.2f}"
                          for quantity in NOISE_TERMS]
            rows.append(cells)
    header = ["R_b (ohm)", "Temperature (C)"]
    for label in FREQUENCIES:
        header += [f"R_b, {label}", f"Sense, {label}", f"Devices, {label}", f"Part 1, {label}", f"Field, {label}"]
    out.append(budget.titled_table("Noise terms of the chosen points", header, rows))
    out.append("Terms at the EMF in nV/sqrt(Hz), field noise in nV/(m sqrt(Hz)). The devices column holds the "
               "output devices and replicas, divided by the loop gain for R_b = 500 ohm.\n")

    # Quiescent current and loop
    rows = []
    for name in names:
        currents = {key[2]: entry for key, entry in figures[name].items() if key[0] == "iq_ma"}
        low = min(currents, key=currents.get)
        high = max(currents, key=currents.get)
        cells = [name[2:], f"{value(figures, name, 'bias_v'):.3f}",
                 f"{currents[low]:.3f} ({low}) to {currents[high]:.3f} ({high})"]
        for corner in LOOP_CORNERS.values():
            cells.append(f"{value(figures, name, 'trim_code', corner=corner):.0f}, "
                         f"{value(figures, name, 'gain_1meg_db', corner=corner):.2f} dB, "
                         f"{value(figures, name, 'f_low_khz', corner=corner):.2f} kHz to "
                         f"{value(figures, name, 'f_high_mhz', corner=corner):.1f} MHz, "
                         f"{value(figures, name, 'zout_1meg_ohm', corner=corner):.0f} ohm")
        rows.append(cells)
    out.append(budget.titled_table("Quiescent current and behavioural loop",
                                   ["R_b (ohm)", "V_gs(n) + V_sg(p) (V)", "Quiescent current over the corners (mA)"]
                                       + [f"Loop at {corner}: trim, gain, band, Z_out at 1 MHz"
                                          for corner in LOOP_CORNERS.values()], rows))
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Sweep the mixed output termination")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--doc", default=str(DOC_TABLES))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=min(WORKERS, os.cpu_count() or 1))
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"use 1 to {WORKERS} workers")

    start = time.monotonic()
    print(f"mixed: runs in {arguments.runs} on {arguments.workers} workers")
    try:
        results, _ = study(arguments.runs, arguments.workers)
    except (MixedError, output.OutputError, loop.LoopError, ValueError, spice.SimulationError) as error:
        print(f"mixed: {error}", file=sys.stderr)
        sys.exit(1)
    write_table(table_rows(results), arguments.out)
    print(f"mixed: wrote {arguments.out}")

    # Render the document tables from the file just written, as the test does
    out = Path(arguments.out).resolve()
    source = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    Path(arguments.doc).write_text(doc_tables(read_table(arguments.out), source))
    print(f"mixed: wrote {arguments.doc} after {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
