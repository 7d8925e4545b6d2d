# Input-stage noise budget

import argparse
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import antenna, crosscheck, devices, leakage, spice, step1a

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "preamp.limits.toml"

TEMPERATURES = devices.TEMPERATURES
ROWS = {"en_100k": "noise_100k", "en_1meg": "noise_1meg"}
STRETCH_ROWS = {"en_10k": "noise_10k", "en_30meg": "noise_30meg"}

# Supply current at ff_hot over the typical one. A constant-gm reference rises by
# 44 % to 48 % there (design review of the plan, finding 8); the budget takes the
# top of that range.
FF_HOT_FACTOR = 1.48

# Typical currents of the other parts in mA, from the plan's supply table
OTHER_PARTS_MA = {"output stage": 0.5, "reference, cascode bias and servo": 0.3}
REPLICA_MA = 0.35

# Input-node capacitance of the diodes, the pseudo-resistor and the wiring
C_PARASITIC = 0.5e-12

# The anti-series stage's second gate sits at vdd/2, so its source follows half
# the input. Its input capacitance is taken as half the intrinsic gate
# capacitance, half the gate-source overlap and the whole gate-drain overlap.
ANTISERIES_OVERLAP_SHARE = 0.75

SCHEMES = ("reuse", "antiseries_nmos", "antiseries_pmos")


@dataclass(frozen=True)
class Limits:
    noise: dict
    stretch: dict
    supply_ma: float


def read_limits(path=LIMITS_FILE):
    """The noise rows in V/(m sqrt(Hz)) and the supply row in mA of the locked limits."""
    with Path(path).open("rb") as stream:
        data = tomllib.load(stream)
    rows = {row.get("name"): row for row in data.get("spec", [])}

    def maximum(name):
        if name not in rows or not isinstance(rows[name].get("max"), (int, float)):
            raise ValueError(f"{path}: no numeric max for the row {name}")
        return float(rows[name]["max"])

    noise = {figure: maximum(name) * 1e-9 for figure, name in ROWS.items()}
    stretch = {figure: maximum(name) * 1e-9 for figure, name in STRETCH_ROWS.items()}
    return Limits(noise, stretch, maximum("supply_current"))


def replica_current(replicas):
    """Typical replica current in mA: the plan's allowance for True, none for
    False, or the current in mA given."""
    if isinstance(replicas, bool):
        return REPLICA_MA if replicas else 0.0
    if not (isinstance(replicas, (int, float)) and math.isfinite(replicas) and replicas >= 0):
        raise ValueError(f"{replicas!r} is no replica current in mA")
    return float(replicas)


def other_parts(output_ma=None):
    """Typical current in mA of everything but the input stage and the replicas."""
    if output_ma is None:
        return sum(OTHER_PARTS_MA.values())
    if not (isinstance(output_ma, (int, float)) and math.isfinite(output_ma) and output_ma > 0):
        raise ValueError(f"{output_ma!r} is no output-stage current in mA")
    return output_ma + OTHER_PARTS_MA["reference, cascode bias and servo"]


def supply_at_ff_hot(input_ma, replicas, output_ma=None):
    """Whole supply current at ff_hot in mA for a typical input current.

    replicas is True, False or the replicas' current in mA; output_ma is the
    output stage's quiescent current, the plan's 0.5 mA where not given.
    """
    typical = input_ma + other_parts(output_ma) + replica_current(replicas)
    return FF_HOT_FACTOR * typical


def input_current_limit(limit_ma, replicas, output_ma=None):
    """Largest typical input current in mA that keeps the ff_hot supply within the row."""
    return limit_ma / FF_HOT_FACTOR - other_parts(output_ma) - replica_current(replicas)


@dataclass
class Stage:
    """An input stage at one temperature: its gm, input capacitance and gate-referred noise."""
    scheme: str
    input_ma: float
    gm: float
    c_input: float
    noise: dict = field(default_factory=dict)


def stage_from_rows(scheme, rows, input_ma):
    """Combine table rows into one input stage.

    The current-reuse stage adds the transconductances and the drain noise
    currents of its NMOS and PMOS device. The anti-series stage has two equal
    devices at half the current each, so twice one device's noise power.
    """
    if scheme == "reuse":
        nmos, pmos = rows
        gm = nmos["gm_s"] + pmos["gm_s"]
        noise = {name: np.hypot(nmos[name] * nmos["gm_s"], pmos[name] * pmos["gm_s"]) / gm
                 for name in devices.FREQUENCIES}
        return Stage(scheme, input_ma, gm, nmos["cin_f"] + pmos["cin_f"], noise)
    (row,) = rows
    overlap = row["cin_f"] - row["cgg_f"]
    c_input = row["cgg_f"] / 2 + ANTISERIES_OVERLAP_SHARE * overlap
    noise = {name: np.sqrt(2) * row[name] for name in devices.FREQUENCIES}
    return Stage(scheme, input_ma, row["gm_s"] / 2, c_input, noise)


def size(row):
    return (row["device"], row["w_um"], row["l_um"], row["nf"])


@dataclass
class Node:
    """Everything at the input node that does not belong to the input devices."""
    c_antenna: float
    c_feedback: float
    c_replica: float
    l_antenna: float
    leakage: dict
    resistor: float = 0.0

    def current_noise(self, temp_c):
        """Current noise density into the node in A/sqrt(Hz): the diodes' shot
        noise, the pseudo-resistor carrying the net leakage, and an optional
        plain resistor to the bias node."""
        dantenna, dpantenna = self.leakage[temp_c]
        terms = {"diodes": leakage.diode_shot_noise(dantenna, dpantenna),
                 "pseudo-resistor": leakage.pseudo_resistor_shot_noise(dantenna, dpantenna)}
        if self.resistor:
            terms["resistor"] = leakage.resistor_noise(self.resistor, temp_c)
        return terms


def terms(stage, node, temp_c):
    """EMF-referred noise terms in V/sqrt(Hz) at every row frequency."""
    gain = step1a.noise_gain(node.c_antenna, node.c_feedback, node.c_replica, stage.c_input, C_PARASITIC)
    currents = node.current_noise(temp_c)
    result = {}
    for name, frequency in devices.FREQUENCIES.items():
        row = {"input devices": stage.noise[name] * gain}
        for source, density in currents.items():
            row[source] = leakage.emf_noise(density, frequency, node.c_antenna)
        result[name] = row
    return result


def field_noise(stage, node, temp_c):
    """Antenna-referred field noise in V/(m sqrt(Hz)) at every row frequency."""
    return {name: np.sqrt(sum(value ** 2 for value in row.values())) / node.l_antenna
            for name, row in terms(stage, node, temp_c).items()}


def index(table):
    return {(row["device"], row["w_um"], row["l_um"], row["nf"], row["id_ma"], row["temp_c"]): row
            for row in table}


def columns(rows, shape):
    """Table rows as one dictionary of arrays of the given shape."""
    return {key: np.reshape([row[key] for row in rows], shape)
            for key in ("gm_s", "cgg_f", "cin_f") + tuple(devices.FREQUENCIES)}


def search(table, node, limits, replicas, schemes=SCHEMES, output_ma=None):
    """Best design of each scheme within the supply row, and the best figure of each row.

    The best design has the lowest worst ratio of noise to limit over both rows
    and all temperatures. Every NMOS size is paired with every PMOS size for the
    current-reuse stage. Ties keep the design met first in the sorted sizes.
    replicas and output_ma set the rest of the supply as supply_at_ff_hot takes them.
    """
    rows = index(table)
    ceiling = input_current_limit(limits.supply_ma, replicas, output_ma)
    currents = sorted({row["id_ma"] for row in table})
    result = {}
    for scheme in schemes:
        kinds = ("nmos", "pmos") if scheme == "reuse" else (scheme.split("_")[1],)
        best = None
        best_rows = {}
        for per_device in currents:
            input_ma = per_device if scheme == "reuse" else 2 * per_device
            if input_ma > ceiling + 1e-9:
                continue

            # Collect the sizes that the table has at every temperature
            sizes = []
            for kind in kinds:
                found = {size(row) for row in table if row["device"] == kind and math.isclose(row["id_ma"], per_device)}
                sizes.append(sorted(entry for entry in found
                                    if all(entry + (per_device, temp_c) in rows for temp_c in TEMPERATURES)))
            if not all(sizes):
                continue

            # Evaluate every combination at once
            shapes = [(-1, 1), (1, -1)] if len(kinds) == 2 else [(-1,)]
            noise = {}
            for temp_c in TEMPERATURES:
                parts = [columns([rows[entry + (per_device, temp_c)] for entry in group], shape)
                         for group, shape in zip(sizes, shapes)]
                noise[temp_c] = field_noise(stage_from_rows(scheme, parts, input_ma), node, temp_c)
            worst = np.maximum.reduce([noise[temp_c][name] / limit
                                       for temp_c in TEMPERATURES for name, limit in limits.noise.items()])
            position = np.unravel_index(np.argmin(worst), worst.shape)
            for temp_c, figures in noise.items():
                for name, values in figures.items():
                    lowest = float(np.min(values))
                    key = (name, temp_c)
                    if key not in best_rows or lowest < best_rows[key]:
                        best_rows[key] = lowest
            if best is None or worst[position] < best["worst"]:
                design = tuple(group[number] for group, number in zip(sizes, position))
                best = {"scheme": scheme, "design": design, "input_ma": input_ma,
                        "worst": float(worst[position]),
                        "noise": {temp_c: {name: float(values[position]) for name, values in figures.items()}
                                  for temp_c, figures in noise.items()}}
        if best is None:
            raise ValueError(f"no design of {scheme} fits the supply row ({ceiling:.3f} mA typical input)")
        best["best_rows"] = best_rows
        best["supply_ff_hot_ma"] = supply_at_ff_hot(best["input_ma"], replicas, output_ma)
        result[scheme] = best
    return result


def choose(results):
    """The scheme whose best design has the lowest worst ratio; ties keep the first listed."""
    return min(results.values(), key=lambda outcome: outcome["worst"])


# Feedback capacitance over the antenna's for 0 dB into a load of the output impedance
FEEDBACK_SHARE = 0.5

CASES = (("resistor", "C_i = 0 (brute-force resistor)", False),
         ("feedback", "C_i = C_f (current feedback)", True))


def make_node(c_antenna, l_antenna, currents, c_replica, resistor=0.0):
    """The input node with C_f = C_A/2; c_replica is True for C_i = C_f, False
    for none, or C_i in F."""
    c_feedback = FEEDBACK_SHARE * c_antenna
    if isinstance(c_replica, bool):
        c_replica = c_feedback if c_replica else 0.0
    elif not (isinstance(c_replica, (int, float)) and math.isfinite(c_replica) and c_replica >= 0):
        raise ValueError(f"{c_replica!r} is no replica capacitance")
    return Node(c_antenna, c_feedback, float(c_replica), l_antenna, currents, resistor)


def halved(design):
    """The design with every input device's width halved and its finger count kept."""
    return tuple((device, w / 2, l, nf) for device, w, l, nf in design)


def stage_at(table_index, scheme, design, input_ma, temp_c):
    per_device = input_ma if scheme == "reuse" else input_ma / 2
    keys = [entry + (per_device, temp_c) for entry in design]
    missing = [key for key in keys if key not in table_index]
    if missing:
        raise ValueError(f"the device table has no row for {missing[0]}")
    return stage_from_rows(scheme, [table_index[key] for key in keys], input_ma)


def describe(scheme, design, input_ma):
    devices_text = " + ".join(f"{device} W = {w:g} um, L = {l:g} um, {nf} fingers"
                              for device, w, l, nf in design)
    return f"{scheme}, {input_ma:g} mA: {devices_text}"


def nano(value):
    return f"{value * 1e9:.2f}"


def table_rst(header, rows):
    """A reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def titled_table(title, header, rows):
    """A list table with a title, so that an included file adds no section."""
    return table_rst(header, rows).replace(".. list-table::", f".. list-table:: {title}", 1)


def stage_simulation(table_index, chosen, node, temp_c, folder):
    """EMF-referred device noise of a chosen current-reuse stage, simulated and composed."""
    rows = [table_index[entry + (chosen["input_ma"], temp_c)] for entry in chosen["design"]]
    c_node = node.c_feedback + node.c_replica + C_PARASITIC
    text = spice.run(crosscheck.stage_deck(rows, temp_c, node.c_antenna, c_node), folder)
    composed = terms(stage_from_rows("reuse", rows, chosen["input_ma"]), node, temp_c)
    return crosscheck.emf_noise(text), composed


def report(table, node_by_case, results_by_case, limits, leakage_rows, flicker_rows,
           runs=ROOT / "build" / "sizing" / "stage"):
    """The generated tables of the sizing study, as reStructuredText."""
    table_index = index(table)
    out = [".. Generated by python3 -m sizing.budget from sizing/tables; do not edit.", ""]
    c_antenna = node_by_case["resistor"].c_antenna

    # Step 1a
    out += ["Flicker coefficients", "--------------------", ""]
    rows = []
    for device in ("nmos", "pmos"):
        row = flicker_rows[device]
        rows.append([device, f"{row['w_um']:g} um / {row['l_um']:g} um, {row['id_ma']:g} mA",
                     f"{row['c_ox_f_per_m2'] * 1e3:.3f}", f"{row['exponent']:.3f}", f"{row['kf_j']:.3e}",
                     f"{row['second_w_um']:g} um / {row['second_l_um']:g} um, {row['second_id_ma']:g} mA",
                     f"{row['second_ratio']:.3f}", f"{row['kf_bound_j']:.3e}", f"{row['margin']:.2f}"])
    out.append(table_rst(["Device", "Fitted at", "C_ox (fF/um^2)", "Flicker exponent", "KF at 200 kHz (J)",
                          "Second size", "Second size over prediction", "KF bound (J)", "Margin"], rows))

    # Node capacitances
    out += ["Input node", "----------", ""]
    out.append(table_rst(["Quantity", "Value"], [
        ["C_A (spec/antenna.spice)", f"{c_antenna * 1e12:.3f} pF"],
        ["L_A", f"{node_by_case['resistor'].l_antenna:g} m"],
        ["C_f = C_A/2", f"{node_by_case['resistor'].c_feedback * 1e12:.3f} pF"],
        ["C_p (diodes, pseudo-resistor, wiring)", f"{C_PARASITIC * 1e12:.2f} pF"],
        ["Supply factor at ff_hot", f"{FF_HOT_FACTOR:.2f}"],
    ]))

    # Leakage terms
    out += ["Leakage terms", "-------------", ""]
    rows = []
    for temp_c in TEMPERATURES:
        dantenna, dpantenna = node_by_case["resistor"].leakage[temp_c]
        currents = node_by_case["resistor"].current_noise(temp_c)
        cells = [f"{temp_c}", f"{dantenna * 1e12:.3g}", f"{dpantenna * 1e12:.3g}"]
        for frequency in (1e5, 1e6):
            cells += [nano(leakage.emf_noise(currents[name], frequency, c_antenna))
                      for name in ("diodes", "pseudo-resistor")]
        rows.append(cells)
    out.append(table_rst(["Temperature (C)", "dantenna (pA)", "dpantenna (pA)",
                          "Diodes at 100 kHz", "Pseudo-resistor at 100 kHz",
                          "Diodes at 1 MHz", "Pseudo-resistor at 1 MHz"], rows))
    out.append("The four noise columns are at the EMF in nV/sqrt(Hz).\n")

    for case, title, replicas in CASES:
        results = results_by_case[case]
        node = node_by_case[case]
        chosen = choose(results)
        heading = f"Input stage with {title}"
        out += [heading, "-" * len(heading), ""]
        out.append(f"The supply row leaves at most {input_current_limit(limits.supply_ma, replicas):.3f} mA "
                   f"of typical input current.\n")

        # Best design of each scheme
        rows = []
        for scheme, outcome in results.items():
            stage = stage_at(table_index, scheme, outcome["design"], outcome["input_ma"], 125)
            gain = step1a.noise_gain(node.c_antenna, node.c_feedback, node.c_replica, stage.c_input, C_PARASITIC)
            rows.append([scheme, describe(scheme, outcome["design"], outcome["input_ma"]),
                         f"{stage.c_input * 1e12:.2f}", f"{gain:.2f}", f"{outcome['worst']:.3f}",
                         f"{outcome['supply_ff_hot_ma']:.2f}"])
        out.append(table_rst(["Scheme", "Best design", "C_in at 125 C (pF)", "G", "Worst noise over limit",
                              "Supply at ff_hot (mA)"], rows))
        out.append(f"The chosen scheme is {chosen['scheme']}.\n")

        # Rows of the chosen design and the best figure of each row
        rows = []
        for name, limit in list(limits.noise.items()) + list(limits.stretch.items()):
            for temp_c in TEMPERATURES:
                value = chosen["noise"][temp_c][name]
                rows.append([f"{name} ({'stretch' if name in limits.stretch else 'binding'})", f"{temp_c}",
                             nano(value), nano(chosen["best_rows"][(name, temp_c)]), nano(limit),
                             "met" if value <= limit else "not met"])
        out.append(table_rst(["Row", "Temperature (C)", "Chosen design", "Best of any design", "Limit",
                              "Chosen design meets it"], rows))
        out.append("Field noise in nV/(m sqrt(Hz)).\n")

        # Terms of the chosen design
        rows = []
        for temp_c in TEMPERATURES:
            stage = stage_at(table_index, chosen["scheme"], chosen["design"], chosen["input_ma"], temp_c)
            for name in ROWS:
                for source, value in terms(stage, node, temp_c)[name].items():
                    rows.append([f"{temp_c}", name, source, nano(value)])
        out.append(table_rst(["Temperature (C)", "Row", "Term", "At the EMF (nV/sqrt(Hz))"], rows))

        # Simulate the chosen stage on its capacitive divider
        if chosen["scheme"] == "reuse":
            rows = []
            for temp_c in TEMPERATURES:
                simulated, composed = stage_simulation(table_index, chosen, node, temp_c, runs / f"{case}_{temp_c}")
                for name in list(ROWS) + list(STRETCH_ROWS):
                    leakage_power = sum(value ** 2 for source, value in composed[name].items()
                                        if source != "input devices")
                    total = math.sqrt(simulated[name] ** 2 + leakage_power) / node.l_antenna
                    rows.append([f"{temp_c}", name, nano(composed[name]["input devices"]), nano(simulated[name]),
                                 f"{simulated[name] / composed[name]['input devices']:.3f}", nano(total)])
            out.append("The chosen stage was simulated again as the EMF, C_A, the rest of the node capacitance and "
                       "both biased input devices (sizing/crosscheck.py), which refers the gate resistance's noise "
                       "through the real capacitive divider.\n")
            out.append(table_rst(["Temperature (C)", "Row", "Input devices, composed (nV/sqrt(Hz))",
                                  "Input devices, simulated (nV/sqrt(Hz))", "Ratio",
                                  "Field noise with the simulated term (nV/(m sqrt(Hz)))"], rows))

        # Input devices with their width halved
        rows = []
        for temp_c in (27, 125):
            for label, design in (("as sized", chosen["design"]), ("W halved", halved(chosen["design"]))):
                stage = stage_at(table_index, chosen["scheme"], design, chosen["input_ma"], temp_c)
                noise = field_noise(stage, node, temp_c)
                rows.append([f"{temp_c}", label, f"{stage.c_input * 1e12:.2f}",
                             nano(noise["en_100k"]), nano(noise["en_1meg"])])
        out.append(table_rst(["Temperature (C)", "Input devices", "C_in (pF)", "en_100k", "en_1meg"], rows))
        out.append("The fault input_pair_w_halved halves both input devices' W and keeps their finger count.\n")

    # Finger count of the chosen devices
    out += ["Finger count", "------------", ""]
    chosen = choose(results_by_case["resistor"])
    rows = []
    per_device = chosen["input_ma"] if chosen["scheme"] == "reuse" else chosen["input_ma"] / 2
    for device, w, l, nf in chosen["design"]:
        for row in sorted(table, key=lambda entry: entry["nf"]):
            if (row["device"], row["w_um"], row["l_um"], row["id_ma"], row["temp_c"]) == \
                    (device, w, l, per_device, 125):
                rows.append([device, f"{w:g}", f"{l:g}", f"{row['nf']}", f"{w / row['nf']:.2f}",
                             nano(row["en_1meg"]), nano(row["en_30meg"]), f"{row['gm_s'] * 1e3:.2f}"])
    out.append(table_rst(["Device", "W (um)", "L (um)", "Fingers", "Finger width (um)",
                          "en_1meg (nV/sqrt(Hz))", "en_30meg (nV/sqrt(Hz))", "gm (mS)"], rows))
    out.append("Gate-referred noise at 125 C and the chosen current.\n")
    return "\n".join(out)


def study(devices_path, leakage_path, flicker_path):
    """Search both cases and return the generated tables with the results."""
    limits = read_limits()
    flicker_rows = step1a.read_table(flicker_path)
    table = devices.read_table(devices_path)
    leakage_rows = leakage.read_table(leakage_path)
    currents = {temp_c: leakage.currents_at(leakage_rows, temp_c) for temp_c in TEMPERATURES}
    c_antenna = antenna.antenna_capacitance()
    l_antenna = antenna.effective_length()
    nodes_by_case, results_by_case = {}, {}
    for case, title, replicas in CASES:
        nodes_by_case[case] = make_node(c_antenna, l_antenna, currents, replicas)
        results_by_case[case] = search(table, nodes_by_case[case], limits, replicas)
    return report(table, nodes_by_case, results_by_case, limits, leakage_rows, flicker_rows), results_by_case


def main():
    parser = argparse.ArgumentParser(description="Search the input stage of lowest noise within the supply row")
    parser.add_argument("--devices", default="sizing/tables/devices.csv")
    parser.add_argument("--leakage", default="sizing/tables/leakage.csv")
    parser.add_argument("--flicker", default="sizing/tables/flicker.csv")
    parser.add_argument("--out", default="doc/sizing_tables.rst")
    arguments = parser.parse_args()

    print(f"budget: searching {arguments.devices} with {arguments.leakage}")
    text, results_by_case = study(arguments.devices, arguments.leakage, arguments.flicker)
    for case, title, replicas in CASES:
        chosen = choose(results_by_case[case])
        print(f"budget: {title}: {describe(chosen['scheme'], chosen['design'], chosen['input_ma'])}, "
              f"worst noise over limit {chosen['worst']:.3f}")
        for temp_c in TEMPERATURES:
            figures = ", ".join(f"{name} {nano(chosen['noise'][temp_c][name])}" for name in ROWS)
            best = ", ".join(f"{name} {nano(chosen['best_rows'][(name, temp_c)])}" for name in ROWS)
            print(f"budget:   {temp_c} C: {figures} nV/(m sqrt(Hz)); best of any design {best}")
    Path(arguments.out).write_text(text)
    print(f"budget: wrote {arguments.out}")


if __name__ == "__main__":
    main()
