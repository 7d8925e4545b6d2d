# Output termination noise

import argparse
import csv
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy import constants

from . import antenna, budget, devices, leakage, spice, tables

ROOT = budget.ROOT
TABLE = ROOT / "sizing" / "tables" / "termination.csv"
RUNS = ROOT / "build" / "sizing" / "termination"
GENERATOR = "python3 -m sizing.termination"

TEMPERATURES = devices.TEMPERATURES
FREQUENCIES = {"100k": 1e5, "1meg": 1e6}
ROWS = {"100k": "en_100k", "1meg": "en_1meg"}
TERMINATIONS = ("resistor", "feedback")

# Output impedance, receiver load and external series capacitor
Z_OUT = 500.0
R_LOAD = 500.0
C_SERIES = 100e-9

# Output devices and quiescent current of the plan, until the output stage is sized
PLAN_NMOS = ("nmos", 60.0, 0.45, 6)
PLAN_PMOS = ("pmos", 240.0, 0.45, 24)
PLAN_QUIESCENT_MA = 0.5
FINGER_WIDTH = 10.0
GRID = 0.005

# Search space of the current-feedback design
REPLICA_RATIOS = tuple(range(1, 9))
QUIESCENT_MA = (0.30, 0.35, 0.40, 0.45, 0.50)
LENGTHS_UM = (0.45, 0.6, 0.75, 0.9, 1.2, 1.5)

# Keep the quiescent current 20 % above the lower edge of its mismatch row,
# because a stage set on the edge would put about half of the samples under it.
QUIESCENT_MARGIN = 1.2

# Each output device must stay in saturation (the model's vdss at most V_DS) at
# the peak current with 0.5 V across it, at the slow corner cold and hot
PEAK_MA = 2.0
PEAK_VDS = 0.5
GATE_SWEEP = 3.6
DRIVE_CORNERS = (("ss", -40), ("ss", 125))

# Loop gain of the brute-force design, the plan's floor at 1 MHz. It is taken
# at 100 kHz too, where the real loop gain is higher.
LOOP_GAIN_DB = 40.0

COLUMNS = ("termination", "temp_c", "n", "quiescent_ma",
           "nmos_w_um", "nmos_l_um", "nmos_nf", "pmos_w_um", "pmos_l_um", "pmos_nf", "supply_ff_hot_ma",
           "s_n_100k", "s_p_100k", "s_n_1meg", "s_p_1meg",
           "resistor_100k", "resistor_1meg", "devices_100k", "devices_1meg",
           "part1_100k", "part1_1meg", "field_100k", "field_1meg")
UNITS = ("# S in A^2/Hz; resistor, devices and part1 (part 1's terms together) at the EMF in V/sqrt(Hz); "
         "field noise in V/(m sqrt(Hz))")


def kelvin(temp_c):
    value = temp_c + constants.zero_Celsius
    if not value > 0:
        raise ValueError(f"{temp_c} C is below absolute zero")
    return value


@dataclass(frozen=True)
class Output:
    """The input node's capacitances and everything beyond the out pin.

    series is R_b between the stage node and the out pin, the part of Z that
    current feedback does not make. Without replicas the whole Z is R_b.
    """
    c_antenna: float
    c_feedback: float
    c_replica: float
    l_antenna: float
    z: float = Z_OUT
    r_load: float = R_LOAD
    c_series: float = C_SERIES
    series: float = 0.0

    def __post_init__(self):
        if not 0 <= self.series <= self.z:
            raise ValueError(f"R_b = {self.series:g} ohm lies outside 0 to Z = {self.z:g} ohm")
        if self.c_replica > 0 and self.series >= self.z:
            raise ValueError(f"R_b = {self.series:g} ohm leaves nothing of Z for the current feedback")
        if self.c_replica <= 0 and self.series not in (0.0, self.z):
            raise ValueError(f"R_b = {self.series:g} ohm needs replicas for the rest of Z")

    @property
    def r_series(self):
        """R_b in ohm."""
        return self.series if self.c_replica > 0 else self.z

    @property
    def z_feedback(self):
        """The part of Z that the current feedback makes at the stage node."""
        return self.z - self.r_series

    def load_branch(self, frequency):
        return self.r_load + 1 / (2j * math.pi * frequency * self.c_series)

    def load_fraction(self, frequency):
        """Share of the stage's open-circuit output voltage that reaches the load."""
        return self.r_load / (self.z + self.load_branch(frequency))

    def gain(self, frequency):
        """EMF-to-load gain, 0 dB at C_f = C_A/2 and Z = R_L."""
        return self.c_antenna / self.c_feedback * self.load_fraction(frequency)

    def stage_impedance(self, frequency):
        """Impedance at the stage node, Z - R_b beside R_b and the load branch."""
        feedback = self.z_feedback
        branch = self.r_series + self.load_branch(frequency)
        return feedback * branch / (feedback + branch)

    def stage_to_load(self, frequency):
        """Share of the stage node's voltage that reaches the load."""
        return self.r_load / (self.r_series + self.load_branch(frequency))

    def voltage_referral(self, frequency):
        """EMF-referred volts per volt of open-circuit noise at the stage output."""
        return abs(self.load_fraction(frequency)) / abs(self.gain(frequency))

    def current_referral(self, frequency):
        """EMF-referred volts per ampere of noise current into the stage node
        that the replicas do not see, (Z - R_b)*C_f/C_A for any R_b."""
        return abs(self.stage_impedance(frequency)) * abs(self.stage_to_load(frequency)) / abs(self.gain(frequency))


def make_output(termination, c_antenna=None, l_antenna=None):
    """The output of either termination, with C_f = C_A/2 and C_i = C_f for current feedback."""
    if termination not in TERMINATIONS:
        raise ValueError(f"no termination {termination!r}")
    c_antenna = antenna.antenna_capacitance() if c_antenna is None else c_antenna
    l_antenna = antenna.effective_length() if l_antenna is None else l_antenna
    c_feedback = budget.FEEDBACK_SHARE * c_antenna
    return Output(c_antenna, c_feedback, c_feedback if termination == "feedback" else 0.0, l_antenna)


def make_mixed_output(r_series, replica_ratio, c_antenna=None, l_antenna=None):
    """A series R_b with current feedback for the rest of Z, C_i = replica_ratio*C_f
    and C_f = C_A/2; R_b = Z with no replicas is the brute-force resistor."""
    c_antenna = antenna.antenna_capacitance() if c_antenna is None else c_antenna
    l_antenna = antenna.effective_length() if l_antenna is None else l_antenna
    c_feedback = budget.FEEDBACK_SHARE * c_antenna
    if not replica_ratio >= 0:
        raise ValueError(f"C_i/C_f = {replica_ratio} is negative")
    return Output(c_antenna, c_feedback, replica_ratio * c_feedback, l_antenna, series=float(r_series))


def check_density(drain_noise):
    if not (math.isfinite(drain_noise) and drain_noise >= 0):
        raise ValueError(f"{drain_noise} A^2/Hz is not a noise density")


def check_ratio(n):
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"the replica ratio must be a whole number of at least 1, not {n!r}")


# Terms at the EMF in V/sqrt(Hz)

def series_resistor_term(output, temp_c, frequency):
    """R_b's 4kT*R_b in series with the output, sqrt(kT*R_b) at the EMF for 0 dB."""
    return math.sqrt(4 * constants.k * kelvin(temp_c) * output.r_series) * output.voltage_referral(frequency)


def sense_resistance(output, n):
    """R_s that gives Z - R_b = (C_i/C_f)*R_s/N."""
    check_ratio(n)
    if not output.c_replica > 0:
        raise ValueError("a sense resistor needs C_i > 0")
    return n * output.z_feedback * output.c_feedback / output.c_replica


def sense_resistor_term(output, temp_c, frequency, n):
    """R_s's noise returned through C_i is C_i/C_f times it at the stage node,
    sqrt(kT*(Z - R_b)*k) at the EMF."""
    resistor = math.sqrt(4 * constants.k * kelvin(temp_c) * sense_resistance(output, n))
    return output.c_replica / output.c_feedback * resistor * output.voltage_referral(frequency)


def output_devices_term(output, frequency, drain_noise):
    """The output devices' drain noise current S_n + S_p into the stage node."""
    check_density(drain_noise)
    return math.sqrt(drain_noise) * output.current_referral(frequency)


def replica_term(output, frequency, drain_noise, n):
    """A 1:N replica carries 1/N of the output devices' noise power, and the
    loop returns N times its current at the out pin."""
    check_ratio(n)
    check_density(drain_noise)
    return n * math.sqrt(drain_noise / n) * output.current_referral(frequency)


def feedback_devices_term(output, frequency, drain_noise, n):
    """(Z || R_L)*sqrt((1+N)*(S_n+S_p)) at the EMF for 0 dB, with (Z - R_b) || (R_b + R_L)
    and the load's share R_L/(R_b + R_L) where R_b > 0."""
    return math.hypot(output_devices_term(output, frequency, drain_noise),
                      replica_term(output, frequency, drain_noise, n))


def loop_divided_term(output, drain_noise, loop_gain_db=LOOP_GAIN_DB):
    """The brute-force design's output-device noise inside the C_f loop.

    A current i into the stage output gives i*Z_ol/(1+T) there, and the EMF
    reaches that node with (C_A/C_f)*T/(1+T), so i*Z_ol*(C_f/C_A)/T is the
    EMF-referred term. Z_ol is bounded by the load branch R_b + R_L, because
    everything else at that node lies beside it.
    """
    check_density(drain_noise)
    open_loop = output.z + output.r_load
    return math.sqrt(drain_noise) * open_loop * output.c_feedback / output.c_antenna / 10 ** (loop_gain_db / 20)


def field_noise(terms, part1_power, l_antenna):
    """Field noise in V/(m sqrt(Hz)) of termination terms and part 1's power at the EMF."""
    return math.sqrt(part1_power + sum(value ** 2 for value in terms)) / l_antenna


# Supply and rows

def supply_at_ff_hot(input_ma, quiescent_ma, n=None):
    """Whole supply current at ff_hot in mA; with n, the replicas draw quiescent_ma/n."""
    typical = input_ma + quiescent_ma + budget.OTHER_PARTS_MA["reference, cascode bias and servo"]
    if n is not None:
        check_ratio(n)
        typical += quiescent_ma / n
    return budget.FF_HOT_FACTOR * typical


def read_quiescent_row(path=budget.LIMITS_FILE):
    """Lower and upper limit in mA of the output stage's quiescent-current row."""
    with Path(path).open("rb") as stream:
        data = tomllib.load(stream)
    rows = [row for row in data.get("spec", []) if row.get("name") == "output_quiescent_mc"]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows named output_quiescent_mc, not one")
    low, high = rows[0].get("min"), rows[0].get("max")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (low, high)):
        raise ValueError(f"{path}: output_quiescent_mc has no numeric min and max")
    return float(low), float(high)


# Output devices

def finger_count(w_um):
    """Even number of fingers, none wider than FINGER_WIDTH."""
    return max(2, 2 * math.ceil(w_um / (2 * FINGER_WIDTH) - 1e-9))


def device_at(kind, w_um, l_um):
    """A device of at least w_um on whole fingers of the drawing grid."""
    nf = finger_count(w_um)
    finger = math.ceil(w_um / nf / GRID - 1e-6) * GRID
    return (kind, round(nf * finger, 6), l_um, nf)


def device_pairs(nmos=PLAN_NMOS, pmos=PLAN_PMOS, lengths=LENGTHS_UM):
    """The given pair, and at every longer L the given widths and the widths scaled with L."""
    pairs = [(nmos, pmos)]
    shortest = max(nmos[2], pmos[2])
    for l_um in lengths:
        if l_um <= shortest + 1e-9:
            continue
        pairs.append((device_at("nmos", nmos[1], l_um), device_at("pmos", pmos[1], l_um)))
        pairs.append((device_at("nmos", nmos[1] * l_um / nmos[2], l_um),
                      device_at("pmos", pmos[1] * l_um / pmos[2], l_um)))
    return pairs


def describe(device):
    kind, w_um, l_um, nf = device
    return f"{kind} W = {w_um:g} um, L = {l_um:g} um, {nf} fingers"


def drive_deck(device, process, temp, peak_ma=PEAK_MA, vds=PEAK_VDS):
    """Deck that prints the gate voltage and the model's vdss of one device at the peak current."""
    kind, w_um, l_um, nf = device
    model = f"sg13_hv_{kind}"
    sense = 1 if kind == "nmos" else -1
    return f"""* Peak drive of one {model}
{spice.corner_header(temp, process=process)}
X1 d g 0 0 {model} w={w_um}u l={l_um}u ng={nf}
Vdrain d 0 {sense * vds}
Vgate g 0 0
.control
dc vgate 0 {sense * GATE_SWEEP} {sense * 0.001}
meas dc bias when i(vdrain)={-sense * peak_ma}m
alter vgate dc = bias
op
let vgs = abs(v(g))
let ids = abs(i(vdrain))
let vdss = abs(@n.x1.n{model}[vdss])
echo "vgs = $&vgs"
echo "ids = $&ids"
echo "vdss = $&vdss"
.endc
.end
"""


def read_drive(text, peak_ma=PEAK_MA):
    """Gate voltage and vdss at the peak current from a drive deck's log."""
    values = spice.figures(text, required=("vgs", "ids", "vdss"))
    if abs(values["ids"] / (peak_ma * 1e-3) - 1) > 1e-3:
        raise spice.SimulationError(f"drain current {values['ids']} A, not {peak_ma:g} mA")
    if not (0 < values["vgs"] < GATE_SWEEP and values["vdss"] > 0):
        raise spice.SimulationError(f"gate {values['vgs']} V and vdss {values['vdss']} V are no operating point")
    return {"vgs": values["vgs"], "vdss": values["vdss"]}


def drives(vdss, vds=PEAK_VDS):
    """True where a device stays in saturation at the peak."""
    return vdss <= vds


def drain_noise(text, current_ma):
    """Drain noise densities S = (e_n*gm)^2 in A^2/Hz at the row frequencies, and the run's row."""
    row = devices.read_run(text, current_ma)
    return {label: (row[ROWS[label]] * row["gm_s"]) ** 2 for label in FREQUENCIES}, row


def run_name(prefix, device, *rest):
    kind, w_um, l_um, nf = device
    return "_".join([prefix, f"{kind}_w{w_um:g}_l{l_um:g}_nf{nf}", *rest])


# Part 1

def part1(termination, tables=ROOT / "sizing" / "tables"):
    """Part 1's chosen input stage for a termination and the power of its EMF terms, by temperature."""
    table = devices.read_table(tables / "devices.csv")
    rows = leakage.read_table(tables / "leakage.csv")
    currents = {temp_c: leakage.currents_at(rows, temp_c) for temp_c in TEMPERATURES}
    replicas = termination == "feedback"
    node = budget.make_node(antenna.antenna_capacitance(), antenna.effective_length(), currents, replicas)
    chosen = budget.choose(budget.search(table, node, budget.read_limits(), replicas))
    table_index = budget.index(table)
    power = {}
    for temp_c in TEMPERATURES:
        stage = budget.stage_at(table_index, chosen["scheme"], chosen["design"], chosen["input_ma"], temp_c)
        terms = budget.terms(stage, node, temp_c)
        power[temp_c] = {label: sum(value ** 2 for value in terms[name].values()) for label, name in ROWS.items()}
    return chosen, power


# Designs

def pair_noise(spectra, nmos, pmos, quiescent_ma, temp_c):
    """S_n + S_p in A^2/Hz at the row frequencies."""
    try:
        return {label: spectra[(nmos, quiescent_ma, temp_c)][label] + spectra[(pmos, quiescent_ma, temp_c)][label]
                for label in FREQUENCIES}
    except KeyError as error:
        raise ValueError(f"no drain noise for {error.args[0]}") from error


def worst_ratio(field, limits):
    return max(field[temp_c][label] / limits.noise[name]
               for temp_c in field for label, name in ROWS.items())


def feedback_outcome(n, quiescent_ma, nmos, pmos, spectra, part1_power, output, limits, input_ma):
    """Terms, field noise and worst ratio of one current-feedback candidate."""
    terms, field = {}, {}
    for temp_c in TEMPERATURES:
        density = pair_noise(spectra, nmos, pmos, quiescent_ma, temp_c)
        terms[temp_c] = {label: {"resistor": sense_resistor_term(output, temp_c, frequency, n),
                                 "devices": feedback_devices_term(output, frequency, density[label], n)}
                         for label, frequency in FREQUENCIES.items()}
        field[temp_c] = {label: field_noise(terms[temp_c][label].values(), part1_power[temp_c][label],
                                            output.l_antenna)
                         for label in FREQUENCIES}
    return {"termination": "feedback", "n": n, "quiescent_ma": quiescent_ma, "nmos": nmos, "pmos": pmos,
            "supply_ma": supply_at_ff_hot(input_ma, quiescent_ma, n), "terms": terms, "field": field,
            "worst": worst_ratio(field, limits)}


def resistor_outcome(quiescent_ma, nmos, pmos, spectra, part1_power, output, limits, input_ma,
                     loop_gain_db=LOOP_GAIN_DB):
    """Terms, field noise and worst ratio of the brute-force design."""
    terms, field = {}, {}
    for temp_c in TEMPERATURES:
        density = pair_noise(spectra, nmos, pmos, quiescent_ma, temp_c)
        terms[temp_c] = {label: {"resistor": series_resistor_term(output, temp_c, frequency),
                                 "devices": loop_divided_term(output, density[label], loop_gain_db)}
                         for label, frequency in FREQUENCIES.items()}
        field[temp_c] = {label: field_noise(terms[temp_c][label].values(), part1_power[temp_c][label],
                                            output.l_antenna)
                         for label in FREQUENCIES}
    return {"termination": "resistor", "n": 0, "quiescent_ma": quiescent_ma, "nmos": nmos, "pmos": pmos,
            "supply_ma": supply_at_ff_hot(input_ma, quiescent_ma), "terms": terms, "field": field,
            "worst": worst_ratio(field, limits)}


def rank(outcome):
    """Lowest worst ratio first; ties go to the smaller N, current and devices."""
    nmos, pmos = outcome["nmos"], outcome["pmos"]
    return (outcome["worst"], outcome["n"], outcome["quiescent_ma"], nmos[2], nmos[1], pmos[2], pmos[1])


def search(candidates, spectra, part1_power, output, limits, input_ma, quiescent_row):
    """The current-feedback candidate of lowest worst ratio of field noise to limit.

    A candidate is (N, quiescent current in mA, NMOS, PMOS). One outside the
    quiescent row with its margin, or over the supply row at ff_hot, is
    refused. Returns the best outcome, every outcome and the refusals.
    """
    low, high = quiescent_row
    outcomes, refused = [], []
    for candidate in candidates:
        n, quiescent_ma, nmos, pmos = candidate
        check_ratio(n)
        if not (QUIESCENT_MARGIN * low - 1e-9 <= quiescent_ma <= high + 1e-9):
            refused.append((candidate, f"quiescent current {quiescent_ma:g} mA outside "
                                       f"{QUIESCENT_MARGIN * low:g} mA to {high:g} mA"))
            continue
        supply = supply_at_ff_hot(input_ma, quiescent_ma, n)
        if supply > limits.supply_ma:
            refused.append((candidate, f"supply {supply:.3f} mA at ff_hot over {limits.supply_ma:g} mA"))
            continue
        outcomes.append(feedback_outcome(n, quiescent_ma, nmos, pmos, spectra, part1_power, output, limits,
                                         input_ma))
    if not outcomes:
        raise ValueError(f"no current-feedback candidate fits the supply and quiescent rows "
                         f"({len(refused)} refused)")
    return min(outcomes, key=rank), outcomes, refused


# Table

def table_rows(outcome, spectra, part1_power):
    rows = []
    nmos, pmos = outcome["nmos"], outcome["pmos"]
    for temp_c in TEMPERATURES:
        row = {"termination": outcome["termination"], "temp_c": temp_c, "n": outcome["n"],
               "quiescent_ma": outcome["quiescent_ma"],
               "nmos_w_um": nmos[1], "nmos_l_um": nmos[2], "nmos_nf": nmos[3],
               "pmos_w_um": pmos[1], "pmos_l_um": pmos[2], "pmos_nf": pmos[3],
               "supply_ff_hot_ma": outcome["supply_ma"]}
        for label in FREQUENCIES:
            row[f"s_n_{label}"] = spectra[(nmos, outcome["quiescent_ma"], temp_c)][label]
            row[f"s_p_{label}"] = spectra[(pmos, outcome["quiescent_ma"], temp_c)][label]
            row[f"resistor_{label}"] = outcome["terms"][temp_c][label]["resistor"]
            row[f"devices_{label}"] = outcome["terms"][temp_c][label]["devices"]
            row[f"part1_{label}"] = math.sqrt(part1_power[temp_c][label])
            row[f"field_{label}"] = outcome["field"][temp_c][label]
        rows.append(row)
    return rows


def write_table(rows, path, generator):
    tables.write(rows, path, COLUMNS, generator, notes=[UNITS.lstrip("# ")])


def read_table(path=TABLE):
    """Rows of a termination table; a missing, garbled or incomplete file fails."""
    path = Path(path)
    lines = tables.generated_lines(path, GENERATOR, ValueError)
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise ValueError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    rows = []
    for number, record in enumerate(reader, start=1):
        if None in record or any(value in (None, "") for value in record.values()):
            raise ValueError(f"{path}: row {number} is garbled")
        if record["termination"] not in TERMINATIONS:
            raise ValueError(f"{path}: row {number} names termination {record['termination']!r}")
        try:
            row = {key: float(record[key]) for key in COLUMNS[1:]}
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is garbled: {error}") from error
        if not all(math.isfinite(value) for value in row.values()):
            raise ValueError(f"{path}: row {number} is garbled")
        if any(row[key] <= 0 for key in COLUMNS[3:]):
            raise ValueError(f"{path}: row {number} has a value that is not positive")
        for key in ("temp_c", "n", "nmos_nf", "pmos_nf"):
            if row[key] != round(row[key]):
                raise ValueError(f"{path}: row {number} has {key} = {row[key]}, not a whole number")
            row[key] = int(row[key])
        row["termination"] = record["termination"]
        if (row["n"] == 0) != (row["termination"] == "resistor"):
            raise ValueError(f"{path}: row {number} gives N = {row['n']} for the {row['termination']} termination")
        rows.append(row)
    keys = sorted((row["termination"], row["temp_c"]) for row in rows)
    expected = sorted((termination, temp_c) for termination in TERMINATIONS for temp_c in TEMPERATURES)
    if keys != expected:
        raise ValueError(f"{path}: the table does not hold each termination once at {TEMPERATURES} C")
    for termination in TERMINATIONS:
        designs = {tuple(row[key] for key in COLUMNS[2:11]) for row in rows if row["termination"] == termination}
        if len(designs) != 1:
            raise ValueError(f"{path}: the {termination} rows name more than one design")
    return rows


def row_at(rows, termination, temp_c):
    matches = [row for row in rows if row["termination"] == termination and row["temp_c"] == temp_c]
    if len(matches) != 1:
        raise ValueError(f"the termination table has {len(matches)} rows for {termination} at {temp_c} C, not one")
    return matches[0]


# Study

def nano(value):
    return f"{value * 1e9:.2f}"


def run_drive(pairs, root, workers):
    """Peak drive of every device of the pairs; returns device to its figures by corner."""
    unique = sorted({device for pair in pairs for device in pair})
    jobs = [(run_name("drive", device, process, f"t{temp:g}"), drive_deck(device, process, temp))
            for device in unique for process, temp in DRIVE_CORNERS]
    print(f"termination: {len(jobs)} drive runs on {workers} workers in {root}")
    outputs = spice.run_many(jobs, root, workers)
    return {device: {(process, temp): read_drive(outputs[run_name("drive", device, process, f"t{temp:g}")])
                     for process, temp in DRIVE_CORNERS}
            for device in unique}


def run_noise(devices_and_currents, root, workers):
    """Drain noise of every (device, current) at every temperature."""
    points = [(device, quiescent_ma, temp_c) for device, quiescent_ma in sorted(devices_and_currents)
              for temp_c in TEMPERATURES]
    jobs = [(run_name("noise", device, f"i{quiescent_ma:g}", f"t{temp_c:g}"),
             devices.noise_deck(device[0], device[1], device[2], device[3], quiescent_ma, temp_c))
            for device, quiescent_ma, temp_c in points]
    print(f"termination: {len(jobs)} noise runs on {workers} workers in {root}")
    outputs = spice.run_many(jobs, root, workers)
    spectra, operating = {}, {}
    for (device, quiescent_ma, temp_c), (name, _) in zip(points, jobs):
        spectra[(device, quiescent_ma, temp_c)], operating[(device, quiescent_ma, temp_c)] = \
            drain_noise(outputs[name], quiescent_ma)
    return spectra, operating


def study(nmos, pmos, plan_quiescent_ma, root, workers):
    """Run the device decks, search the current-feedback design and return both outcomes."""
    limits = budget.read_limits()
    quiescent_row = read_quiescent_row()
    outputs = {termination: make_output(termination) for termination in TERMINATIONS}

    # Take part 1's input stages
    stages = {termination: part1(termination) for termination in TERMINATIONS}
    for termination in TERMINATIONS:
        chosen, _ = stages[termination]
        print(f"termination: part 1 with C_i = {'C_f' if termination == 'feedback' else '0'}: "
              f"{budget.describe(chosen['scheme'], chosen['design'], chosen['input_ma'])}")

    # Check the peak drive of every pair
    pairs = device_pairs(nmos, pmos)
    figures = run_drive(pairs, root, workers)
    driving = []
    for pair in pairs:
        worst = max(figures[device][corner]["vdss"] for device in pair for corner in DRIVE_CORNERS)
        verdict = "drives" if all(drives(figures[device][corner]["vdss"])
                                  for device in pair for corner in DRIVE_CORNERS) else "refused"
        print(f"termination: {describe(pair[0])} + {describe(pair[1])}: largest vdss {worst:.3f} V "
              f"at {PEAK_MA:g} mA, {verdict}")
        if verdict == "drives":
            driving.append(pair)
    if not driving:
        raise ValueError("no output device pair stays in saturation at the peak")

    # Run the drain noise of the driving pairs and the plan pair
    currents = sorted(set(QUIESCENT_MA) | {plan_quiescent_ma})
    wanted = {(device, quiescent_ma) for pair in driving for device in pair for quiescent_ma in currents}
    wanted |= {(nmos, plan_quiescent_ma), (pmos, plan_quiescent_ma)}
    spectra, operating = run_noise(wanted, root, workers)

    # Search the current-feedback design
    chosen, power = stages["feedback"]
    candidates = [(n, quiescent_ma, pair[0], pair[1])
                  for pair in driving for quiescent_ma in currents for n in REPLICA_RATIOS]
    best, outcomes, refused = search(candidates, spectra, power, outputs["feedback"], limits,
                                     chosen["input_ma"], quiescent_row)
    print(f"termination: {len(outcomes)} current-feedback candidates searched, {len(refused)} refused")
    for outcome in sorted(outcomes, key=rank)[:5]:
        print(f"termination:   N = {outcome['n']}, {outcome['quiescent_ma']:g} mA, "
              f"L = {outcome['nmos'][2]:g} um, W = {outcome['nmos'][1]:g} um + {outcome['pmos'][1]:g} um: "
              f"worst noise over limit {outcome['worst']:.3f}, supply {outcome['supply_ma']:.3f} mA at ff_hot")

    # Print the plan's pair with the smallest N that fits the supply row
    fitting = [entry for entry in outcomes if (entry["nmos"], entry["pmos"]) == (nmos, pmos)
               and math.isclose(entry["quiescent_ma"], plan_quiescent_ma)]
    if fitting:
        plan = min(fitting, key=lambda entry: entry["n"])
        print(f"termination: plan's devices at {plan_quiescent_ma:g} mA, N = {plan['n']}: worst noise over limit "
              f"{plan['worst']:.3f}, field noise at 125 C {nano(plan['field'][125]['100k'])} and "
              f"{nano(plan['field'][125]['1meg'])} nV/(m sqrt(Hz))")

    # Evaluate the brute-force design at the plan's devices
    chosen, power_resistor = stages["resistor"]
    plain = resistor_outcome(plan_quiescent_ma, nmos, pmos, spectra, power_resistor, outputs["resistor"], limits,
                             chosen["input_ma"])
    rows = table_rows(plain, spectra, power_resistor) + table_rows(best, spectra, power)
    return rows, {"resistor": plain, "feedback": best}, limits


def main():
    parser = argparse.ArgumentParser(description="Compute the output termination's noise terms")
    parser.add_argument("--nmos", type=float, nargs=2, default=PLAN_NMOS[1:3], metavar=("W", "L"),
                        help="output NMOS in micrometres")
    parser.add_argument("--pmos", type=float, nargs=2, default=PLAN_PMOS[1:3], metavar=("W", "L"),
                        help="output PMOS in micrometres")
    parser.add_argument("--quiescent-ma", type=float, default=PLAN_QUIESCENT_MA,
                        help="output-stage quiescent current of the brute-force design")
    parser.add_argument("--out", default=str(TABLE.relative_to(ROOT)))
    parser.add_argument("--runs", default=str(RUNS.relative_to(ROOT)))
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    arguments = parser.parse_args()
    generator = " ".join([GENERATOR, *sys.argv[1:]])
    nmos = device_at("nmos", *arguments.nmos)
    pmos = device_at("pmos", *arguments.pmos)

    print(f"termination: output devices {describe(nmos)} + {describe(pmos)}")
    try:
        rows, outcomes, limits = study(nmos, pmos, arguments.quiescent_ma, arguments.runs, arguments.workers)
    except (ValueError, spice.SimulationError) as error:
        raise SystemExit(f"termination: FAIL: {error}")
    write_table(rows, arguments.out, generator)
    print(f"termination: wrote {len(rows)} rows to {arguments.out}")

    # Print the terms and the field noise against the rows
    for termination in TERMINATIONS:
        outcome = outcomes[termination]
        print(f"termination: {termination}: N = {outcome['n']}, quiescent {outcome['quiescent_ma']:g} mA, "
              f"{describe(outcome['nmos'])} + {describe(outcome['pmos'])}, "
              f"supply {outcome['supply_ma']:.3f} mA at ff_hot")
        for row in rows:
            if row["termination"] != termination:
                continue
            for label, name in ROWS.items():
                field = row[f"field_{label}"]
                verdict = "met" if field <= limits.noise[name] else "not met"
                print(f"{termination}_{row['temp_c']}c_{label}: resistor {nano(row[f'resistor_{label}'])}, "
                      f"devices {nano(row[f'devices_{label}'])}, part 1 {nano(row[f'part1_{label}'])} nV/sqrt(Hz) "
                      f"at the EMF; field {nano(field)} nV/(m sqrt(Hz)), {verdict}")


if __name__ == "__main__":
    main()
