# Output stage, Step 1b

import argparse
import csv
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import devices, spice, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "preamp.limits.toml"
TABLE = ROOT / "sizing" / "tables" / "output.csv"
RUNS = ROOT / "build" / "sizing" / "output"
GENERATOR = "python3 -m sizing.output"
WORKERS = 3

DEVICES = ("nmos", "pmos")

# Hold each gate 0.2 V from its rail at full drive. The first stage pulls a
# gate towards its rail through one uncascoded current-source device, which
# still carries the class-AB bias current in triode with about 0.2 V across it.
GATE_HEADROOM = 0.2

# Draw no gate shorter than 0.5 um, because the project's MOS units need it
# for their gate pads to clear the drain column, although the kit allows
# 0.45 um NMOS and 0.4 um PMOS. Finger counts are even for the same units.
LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0)
FINGER_LIMIT = 10.0
GRID = 0.005

# Take the gate length of each current-feedback device as the shortest whose
# drain noise amplitude at 1 MHz and 125 C lies within 10 % of the least in
# LENGTHS, because its flicker noise falls as 1/L^2 at a given current while
# its gate area grows as L^2. The brute-force resistor's devices sit inside
# the C_f loop, so they take the shortest gate.
LENGTH_NOISE_TOLERANCE = 1.1
LENGTH_NOISE_TEMP = 125
LENGTH_NOISE_FREQUENCY = "en_1meg"
LENGTH_NOISE_MA = 0.4

# Load of every testbench
R_LOAD = 500.0
C_SERIES = 100e-9


@dataclass(frozen=True)
class Termination:
    """An output termination: R_b in series, and replicas where current feedback
    makes the rest of the 500 ohm."""
    name: str
    title: str
    headroom_v: float
    series_ohm: float
    noise_sets_length: bool
    replicas: bool = False

    def __post_init__(self):
        if not (self.replicas or self.series_ohm > 0):
            raise OutputError(f"the termination {self.name} has neither R_b nor replicas")

    def peak_ma(self, vdd):
        """Peak stage current in mA when the stage swings to the headroom at vdd."""
        return (vdd / 2 - self.headroom_v) / (self.series_ohm + R_LOAD) * 1e3

    def target_scale(self):
        """Amplitude at the regulated node over the amplitude at the load."""
        if self.replicas:
            return 1.0
        return (self.series_ohm + R_LOAD) / R_LOAD


class OutputError(ValueError):
    pass


TERMINATIONS = {
    "resistor": Termination("resistor", "brute-force resistor (C_i = 0)", 0.3, 500.0, False),
    "feedback": Termination("feedback", "current feedback (C_i = C_f)", 0.5, 0.0, True, replicas=True),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self):
        return spice.corner_header(self.temp, process=self.process, res=self.res, cap=self.cap)


# Typical devices at the ends of the supply range, and at the ends of the
# temperature range for the noise table
SUPPLY_CORNERS = (Corner("tt_3v0", "tt", 3.0, 27), Corner("tt_3v6", "tt", 3.6, 27))
NOISE_ONLY_CORNERS = (Corner("tt_cold", "tt", 3.3, -40), Corner("tt_hot", "tt", 3.3, 125))

# Size at both slow corners of the lowest supply. At a gate drive of 2.8 V the
# current falls with temperature, so ss_hot, not ss_cold, needs the wider device.
DRIVE_CORNERS = ("ss_cold", "ss_hot")

NOISE_CORNERS = {-40: "tt_cold", 27: "tt", 125: "tt_hot"}

# Keep the lowest quiescent current of every corner 20 % over the row's
# minimum, because the 30 mismatch samples of the row spread it further.
QUIESCENT_MARGIN = 1.2

# Behavioural loop. Give the error amplifier a pole (gain 1e4, unity gain at
# 100 MHz) and hold its output 50 mV past the range in which the gates move,
# because a static high-gain loop with hard gate limits stopped ngspice's
# transient with a time step too small, and an unheld output winds up while a
# gate sits at its limit.
ERROR_GM = 1e-3
ERROR_GAIN = 1e4
ERROR_UNITY = 100e6
HOLD_SIEMENS = 1.0
HOLD_MARGIN = 0.05
CLAMP_SOFTNESS = 0.01
OUT_TOLERANCE = 5e-3
SERVO_OHM, SERVO_FARAD = 1e6, 1e-9
BIAS_SWEEP = (1.0, 3.0, 0.005)

# Compression runs, counted and never timed
FREQUENCY = 1e6
CYCLES = 12
RECORD_CYCLES = 2
POINTS_PER_CYCLE = 100
RECORD_POINTS = RECORD_CYCLES * POINTS_PER_CYCLE + 1
MAX_STEP = 1e-9
MAX_RUNS = 8
COMPRESSION_DB = 1.0
REFERENCE_DB = -20.0
START_DB = -2.0
STEP_DB = 1.5
RESOLUTION_DB = 0.05

# Compare with the hand figure at a sizing corner, where the devices just
# reach the headroom that the hand figure takes. Elsewhere they are stronger and
# the simulation lies up to 1.5 dB above it. The tolerance stays under the
# 3 dB of a factor of 2 in power.
HAND_TOLERANCE_DB = 1.0

COLUMNS = ("termination", "quantity", "device", "corner", "vdd_v", "temp_c", "frequency_hz", "value")

# Fields that each quantity must give and must leave empty
QUANTITIES = {
    "w_um": ("device",),
    "l_um": ("device",),
    "nf": ("device",),
    "bias_v": (),
    "iq_ma": ("corner", "vdd_v", "temp_c"),
    "p1db_dbm": ("corner", "vdd_v", "temp_c"),
    "p1db_hand_dbm": ("corner", "vdd_v", "temp_c"),
    "compression_runs": ("corner", "vdd_v", "temp_c"),
    "noise_id_ma": ("device", "temp_c"),
    "cin_f": ("device", "temp_c"),
    "s_drain_a2_hz": ("device", "temp_c", "frequency_hz"),
}


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    nf: int

    def line(self, kind, name, drain, gate, source):
        return f"{name} {drain} {gate} {source} {source} sg13_hv_{kind} w={self.w_um:g}u l={self.l_um:g}u ng={self.nf}"


# Limits and corners

def read_limits(path=LIMITS_FILE):
    """Corners, the quiescent row in mA and the compression row in dBm of the locked limits."""
    with Path(path).open("rb") as stream:
        data = tomllib.load(stream)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["res"], entry["cap"])
        except (KeyError, TypeError, ValueError) as error:
            raise OutputError(f"{path}: a corner is garbled: {entry!r}") from error
        corners[corner.name] = corner
    if not corners:
        raise OutputError(f"{path}: no [[corner]] table")
    rows = {row.get("name"): row for row in data.get("spec", [])}

    def bound(name, key):
        value = rows.get(name, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise OutputError(f"{path}: no numeric {key} for the row {name}")
        return float(value)

    quiescent = (bound("output_quiescent_mc", "min"), bound("output_quiescent_mc", "max"))
    return corners, quiescent, bound("p1db", "min")


def all_corners(limit_corners):
    corners = dict(limit_corners)
    for corner in SUPPLY_CORNERS + NOISE_ONLY_CORNERS:
        if corner.name in corners:
            raise OutputError(f"the limits already name a corner {corner.name}")
        corners[corner.name] = corner
    return corners


def compression_corners(corners):
    """Every corner of the limits and the typical ends of the supply range, by supply."""
    names = [name for name in corners if name not in {corner.name for corner in NOISE_ONLY_CORNERS}]
    return sorted(names, key=lambda name: (corners[name].vdd, names.index(name)))


# Device sizes

def fingers_for(w_um):
    """Least even finger count with fingers of at most 10 um on the grid."""
    nf = max(2, 2 * math.ceil(w_um / (2 * FINGER_LIMIT)))
    while not math.isclose(w_um / nf / GRID, round(w_um / nf / GRID), abs_tol=1e-6):
        nf += 2
    return nf


def drive_deck(kind, device, corner, vds):
    """Deck that prints the drain current of one device with its gate at the drive limit."""
    if kind == "nmos":
        body = f"""{device.line(kind, "Xn", "d", "g", "0")}
Vdrain d 0 {vds:g}
Vgate g 0 {corner.vdd - GATE_HEADROOM:g}"""
    else:
        body = f"""Vdd vdd 0 {corner.vdd:g}
{device.line(kind, "Xp", "d", "g", "vdd")}
Vdrain d 0 {corner.vdd - vds:g}
Vgate g 0 {GATE_HEADROOM:g}"""
    return f"""* Drive of one output {kind} at {corner.name}
{corner.header()}
{body}
.control
op
let id = abs(i(vdrain))
echo "id = $&id"
.endc
.end
"""


def read_drive(text):
    current = spice.figures(text, required=("id",))["id"]
    if not (math.isfinite(current) and current > 0):
        raise spice.SimulationError(f"drain current {current} A")
    return current


def width_needed(peak_ma, densities):
    """Width in um from the least current density in mA/um over the corners."""
    if not densities:
        raise OutputError("no corner gives a current density")
    for corner, density in densities.items():
        if not (math.isfinite(density) and density > 0):
            raise OutputError(f"{corner} gives a current density of {density} mA/um")
    worst = min(densities, key=densities.get)
    return peak_ma / densities[worst], worst


def size_device(kind, length, peak_ma, vds, corners, root, workers):
    """The narrowest device of a gate length that carries the peak current at both slow corners."""
    folder = Path(root) / f"{kind}_l{length:g}"

    # Measure the current density of two fingers of 10 um
    probe = Device(2 * FINGER_LIMIT, length, 2)
    jobs = [(name, drive_deck(kind, probe, corners[name], vds)) for name in DRIVE_CORNERS]
    outputs = spice.run_many(jobs, folder / "density", workers)
    densities = {name: read_drive(outputs[name]) * 1e3 / probe.w_um for name in DRIVE_CORNERS}
    width, worst = width_needed(peak_ma, densities)
    w_um = float(math.ceil(width - 1e-9))

    # Widen by 1 um until the drawn device carries the peak at every slow corner
    for _ in range(6):
        device = Device(w_um, length, fingers_for(w_um))
        jobs = [(f"w{w_um:g}_{name}", drive_deck(kind, device, corners[name], vds)) for name in DRIVE_CORNERS]
        outputs = spice.run_many(jobs, folder / "drive", workers)
        currents = {name: read_drive(outputs[f"w{w_um:g}_{name}"]) * 1e3 for name in DRIVE_CORNERS}
        if min(currents.values()) >= peak_ma:
            return device, {"densities": densities, "worst": worst, "currents": currents}
        w_um += 1
    raise OutputError(f"no {kind} of L = {length:g} um up to {w_um:g} um wide carries {peak_ma:.3f} mA")


def choose_length(noise_by_length, tolerance=LENGTH_NOISE_TOLERANCE):
    """Shortest gate length whose noise lies within the tolerance of the least."""
    if not noise_by_length:
        raise OutputError("no gate length to choose from")
    for length, noise in noise_by_length.items():
        if not (math.isfinite(noise) and noise > 0):
            raise OutputError(f"L = {length:g} um gives a noise of {noise}")
    least = min(noise_by_length.values())
    return min(length for length, noise in noise_by_length.items() if noise <= tolerance * least)


def size_devices(termination, corners, root, workers):
    """Each device's size, and the sizes and noise of every gate length that was tried."""
    vdd = min(corners[name].vdd for name in DRIVE_CORNERS)
    peak_ma = termination.peak_ma(vdd)
    lengths = LENGTHS if termination.noise_sets_length else LENGTHS[:1]
    sizes, candidates = {}, {}
    for kind in DEVICES:
        for length in lengths:
            candidates[(kind, length)] = dict(zip(("device", "drive"), size_device(
                kind, length, peak_ma, termination.headroom_v, corners, Path(root) / "drive", workers)))

    # Run the drain noise of every candidate where the noise sets the gate length
    if termination.noise_sets_length:
        jobs = [((kind, length), kind, candidates[(kind, length)]["device"], LENGTH_NOISE_MA, LENGTH_NOISE_TEMP,
                 Path(root) / "length_noise" / f"{kind}_l{length:g}") for kind in DEVICES for length in lengths]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            for key, spectrum in pool.map(_noise_job, jobs):
                candidates[key]["noise"] = spectrum
    for kind in DEVICES:
        if termination.noise_sets_length:
            amplitudes = {length: math.sqrt(candidates[(kind, length)]["noise"][LENGTH_NOISE_FREQUENCY])
                          for length in lengths}
            length = choose_length(amplitudes)
        else:
            length = lengths[0]
        sizes[kind] = candidates[(kind, length)]["device"]
    return sizes, peak_ma, candidates


# Behavioural loop

def termination_lines(termination, corner, amplitude):
    """Load, regulated node and target of a termination, for a load amplitude in volts."""
    half = corner.vdd / 2
    target = termination.target_scale() * amplitude
    if not termination.replicas:
        return f"""Rseries out series {termination.series_ohm:g}
Cseries series load {C_SERIES:g}
Rload load 0 {R_LOAD:g}
Bsense sense 0 V = v(out)
Vtarget target 0 dc {half:g} sin({half:g} {target:.9g} {FREQUENCY:g})"""

    # Regulate the load at 1 MHz and out at DC, through a servo far slower than the run
    if termination.series_ohm:
        series = f"Rseries out series {termination.series_ohm:g}\nCseries series load {C_SERIES:g}"
    else:
        series = f"Cseries out load {C_SERIES:g}"
    return f"""{series}
Rload load 0 {R_LOAD:g}
Bdrift drift 0 V = v(out) - {half:g}
Rservo drift servo {SERVO_OHM:g}
Cservo servo 0 {SERVO_FARAD:g}
Bsense sense 0 V = v(load) + v(servo)
Vtarget target 0 dc 0 sin(0 {target:.9g} {FREQUENCY:g})"""


def softplus(argument):
    """Expression of max(argument, 0) with its corner 10 mV round."""
    return f"(max({argument}, 0) + {CLAMP_SOFTNESS:g}*ln(1 + exp(-abs({argument})/{CLAMP_SOFTNESS:g})))"


def clamp(expression, low, high):
    """Expression of a voltage held between low and high, with soft corners."""
    return f"({expression} - {softplus(f'{expression} - {high:g}')} + {softplus(f'{low:g} - {expression}')})"


def loop_deck(termination, corner, sizes, bias_v, analysis, amplitude=0.0):
    """The output stage in an ideal high-gain loop, with the analysis lines given.

    The error amplifier drives both gates through the class-AB offset, so that
    V_gs(n) + V_sg(p) = bias_v at every level, and each gate stops at the drive limit.
    """
    vdd = corner.vdd
    high, low = vdd - GATE_HEADROOM, GATE_HEADROOM
    return f"""* Output stage with {termination.title} at {corner.name}
{corner.header()}
.option method=gear
Vdd vdd 0 {vdd:g}
Vab ab 0 {bias_v:.6g}
{sizes["nmos"].line("nmos", "Xn", "out", "gn", "0")}
{sizes["pmos"].line("pmos", "Xp", "out", "gp", "vdd")}
{termination_lines(termination, corner, amplitude)}
Gerror 0 u value = {{{ERROR_GM:g}*(v(sense)-v(target))}}
Rerror u 0 {ERROR_GAIN / ERROR_GM:g}
Cerror u 0 {ERROR_GM / (2 * math.pi * ERROR_UNITY):.6g}
Bhold u 0 I = {HOLD_SIEMENS:g}*({softplus(f"v(u) - {high + HOLD_MARGIN:g}")} - {softplus(f"v(ab) - {vdd - low + HOLD_MARGIN:g} - v(u)")})
Bgn gn 0 V = {clamp("v(u)", low, high)}
Bgp gp 0 V = {clamp(f"(v(u) + {vdd:g} - v(ab))", low, high)}
.nodeset v(u)={bias_v / 2:.4g}
.control
set nobreak
{analysis}
.endc
.end
"""


def quiescent_deck(termination, corner, sizes, bias_v):
    return loop_deck(termination, corner, sizes, bias_v, f"""op
let iq = -i(vdd)
let out_v = v(out)
let gate_n = v(gn)
let gate_p = v(gp)
echo "vdd = {corner.vdd:g}"
echo "iq = $&iq"
echo "out_v = $&out_v"
echo "gate_n = $&gate_n"
echo "gate_p = $&gate_p\"""")


def bias_sweep_deck(termination, corner, sizes):
    start, stop, step = BIAS_SWEEP
    return loop_deck(termination, corner, sizes, start, f"""dc vab {start:g} {stop:g} {step:g}
let iq = -i(vdd)
print iq""")


def compression_deck(termination, corner, sizes, bias_v, amplitude):
    period = 1 / FREQUENCY
    return loop_deck(termination, corner, sizes, bias_v, f"""echo "amplitude = {amplitude:.9g}"
echo "frequency = {FREQUENCY:g}"
tran {period / POINTS_PER_CYCLE:g} {CYCLES * period:g} {(CYCLES - RECORD_CYCLES) * period:g} {MAX_STEP:g}
linearize v(load)
print time v(load)""", amplitude)


def read_quiescent(text, vdd):
    """Quiescent current in mA from a quiescent deck's log; out must sit at vdd/2 with both gates free."""
    values = spice.figures(text, required=("vdd", "iq", "out_v", "gate_n", "gate_p"))
    if not math.isclose(values["vdd"], vdd, rel_tol=1e-9):
        raise spice.SimulationError(f"the log is of vdd = {values['vdd']} V, not {vdd} V")
    if abs(values["out_v"] - vdd / 2) > OUT_TOLERANCE:
        raise spice.SimulationError(f"out rests at {values['out_v']:.4f} V, not vdd/2 = {vdd / 2:.4f} V")
    for name in ("gate_n", "gate_p"):
        if not (GATE_HEADROOM + 1e-3 < values[name] < vdd - GATE_HEADROOM - 1e-3):
            raise spice.SimulationError(f"{name} = {values[name]:.4f} V rests at its drive limit")
    if not (math.isfinite(values["iq"]) and values["iq"] > 0):
        raise spice.SimulationError(f"quiescent current {values['iq']} A")
    return values["iq"] * 1e3, values


def read_table_columns(text, names, points=None):
    """The columns that a deck printed with 'print', as arrays; rows must be whole and in order."""
    lines = text.splitlines()
    header = ["Index", *names]
    starts = [number for number, line in enumerate(lines) if line.split() == header]
    if len(starts) != 1:
        raise spice.SimulationError(f"the log has {len(starts)} tables of {' '.join(names)}, not one")
    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("----"):
            continue
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        if len(fields) != len(header) or int(fields[0]) != len(rows):
            raise spice.SimulationError(f"row {fields[0]} of the {' '.join(names)} table is garbled: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise spice.SimulationError(f"row {fields[0]} of the table is garbled: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise spice.SimulationError(f"row {fields[0]} of the table is garbled: {line!r}")
        rows.append(values)
    if points is not None and len(rows) != points:
        raise spice.SimulationError(f"the {' '.join(names)} table has {len(rows)} rows, not {points}")
    if not rows:
        raise spice.SimulationError(f"the {' '.join(names)} table is empty")
    return [np.array(column) for column in zip(*rows)]


def read_bias_sweep(text):
    """Class-AB offset in V and quiescent current in mA of a sweep log."""
    start, stop, step = BIAS_SWEEP
    bias, iq = read_table_columns(text, ("v-sweep", "iq"), round((stop - start) / step) + 1)
    if np.any(np.diff(bias) <= 0) or np.any(iq <= 0):
        raise spice.SimulationError("the bias sweep is garbled")
    return bias, iq * 1e3


def choose_bias(curves, floor_ma):
    """Lowest class-AB offset at which every corner's quiescent current reaches floor_ma.

    Returns the offset and the corner that sets it. Each curve must rise with the offset.
    """
    needed = {}
    for corner, (bias, iq) in curves.items():
        if np.any(np.diff(iq) <= 0):
            raise OutputError(f"the quiescent current of {corner} does not rise with the offset")
        if not iq[0] <= floor_ma <= iq[-1]:
            raise OutputError(f"{corner} does not reach {floor_ma:.3f} mA within the offset sweep")
        needed[corner] = float(np.interp(floor_ma, iq, bias))
    if not needed:
        raise OutputError("no corner to bias")
    worst = max(needed, key=needed.get)
    return math.ceil(needed[worst] * 1e3 - 1e-6) / 1e3, worst


def check_quiescent(currents, row):
    """Fail where a corner's quiescent current in mA lies outside the row."""
    low, high = row
    if not currents:
        raise OutputError("no quiescent current to check")
    for corner, current in currents.items():
        if not (math.isfinite(current) and low <= current <= high):
            raise OutputError(f"the quiescent current at {corner} is {current:.4f} mA, "
                              f"outside the row of {low:g} mA to {high:g} mA")


# Compression

def read_record(text, amplitude):
    """Times and load voltages of the record that a compression deck printed."""
    values = spice.figures(text, required=("amplitude", "frequency"))
    if not math.isclose(values["amplitude"], amplitude, rel_tol=1e-6):
        raise spice.SimulationError(f"the log is of an amplitude of {values['amplitude']} V, not {amplitude} V")
    if not math.isclose(values["frequency"], FREQUENCY, rel_tol=1e-9):
        raise spice.SimulationError(f"the log is at {values['frequency']} Hz, not {FREQUENCY:g} Hz")
    times, load = read_table_columns(text, ("time", "v(load)"), RECORD_POINTS)
    return times, load


def gain_from_log(text, amplitude):
    """Fitted load amplitude over the wanted one, from a compression deck's log."""
    return fundamental(*read_record(text, amplitude)) / amplitude


def compression_from_logs(texts):
    """Compression point in dBm from the logs of one search, the reference run first."""
    if len(texts) < 3:
        raise OutputError(f"{len(texts)} logs, fewer than a reference and two steps")
    amplitudes = [spice.figures(text, required=("amplitude",))["amplitude"] for text in texts]
    gains = [gain_from_log(text, amplitude) for text, amplitude in zip(texts, amplitudes)]
    points = [(amplitude, 20 * math.log10(gains[0] / gain)) for amplitude, gain in zip(amplitudes[1:], gains[1:])]
    return compression_point(points, gains[0])


def fundamental(times, values, frequency=FREQUENCY):
    """Amplitude of the fundamental over the whole cycles of a uniform record.

    A least-squares fit of an offset, a slope and every harmonic under the
    Nyquist frequency. The slope takes the slow settling of the series
    capacitor, and it needs the harmonics beside it, because alone it takes up
    part of a clipped wave's harmonics and moves the fundamental by up to 0.6 %.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8:
        raise OutputError("the record is too short for a fit")
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise OutputError("the record is not uniformly sampled")
    cycles = (times[-1] - times[0]) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-3:
        raise OutputError(f"the record spans {cycles:.4f} cycles, not a whole number")

    # Drop the last sample, which repeats the phase of the first
    times, values = times[:-1], values[:-1]
    harmonics = (times.size // whole) // 2 - 1
    if harmonics < 1:
        raise OutputError("the record has too few samples in a cycle for a fit")
    phase = 2 * np.pi * frequency * times
    columns = [np.ones_like(times), (times - times.mean()) * frequency]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def dbm(amplitude):
    """Power in dBm of a sine of the given peak amplitude into the load."""
    return 10 * math.log10(amplitude ** 2 / (2 * R_LOAD) / 1e-3)


def compression_point(points, small_signal_gain):
    """Output power in dBm at 1 dB compression, from (load amplitude, compression in dB) points.

    The first stepped amplitude that reaches 1 dB and the one below it bracket
    the point, which is interpolated linearly in dB.
    """
    if not (small_signal_gain > 0):
        raise OutputError(f"small-signal gain {small_signal_gain}")
    ordered = sorted(points)
    if len(ordered) < 2:
        raise OutputError("fewer than two stepped amplitudes")
    reached = [number for number, (_, compression) in enumerate(ordered) if compression >= COMPRESSION_DB]
    if not reached:
        raise OutputError(f"the stage never compresses by {COMPRESSION_DB:g} dB within the steps "
                          f"(at most {max(compression for _, compression in ordered):.3f} dB "
                          f"at {ordered[-1][0]:.4g} V)")
    if reached[0] == 0:
        raise OutputError(f"the stage is already compressed by {ordered[0][1]:.3f} dB at the lowest step")
    (low, low_db), (high, high_db) = ordered[reached[0] - 1], ordered[reached[0]]
    share = (COMPRESSION_DB - low_db) / (high_db - low_db)
    amplitude_db = 20 * math.log10(low) + share * 20 * math.log10(high / low)
    return dbm(small_signal_gain * 10 ** ((amplitude_db - COMPRESSION_DB) / 20))


def compression_search(measure, reference, start, runs=MAX_RUNS):
    """Step the amplitude until 1 dB of compression is bracketed, then narrow the bracket.

    measure(amplitude) returns the gain from the wanted to the fitted load amplitude.
    Returns the compression point in dBm, the small-signal gain and the points.
    """
    small_signal = measure(reference)
    points = []
    amplitude = start
    step = 10 ** (STEP_DB / 20)
    while 1 + len(points) < runs:
        gain = measure(amplitude)
        if not (gain > 0):
            raise OutputError(f"gain {gain} at {amplitude} V")
        points.append((amplitude, 20 * math.log10(small_signal / gain)))
        ordered = sorted(points)
        reached = [number for number, (_, compression) in enumerate(ordered) if compression >= COMPRESSION_DB]
        if not reached:
            amplitude = ordered[-1][0] * step
        elif reached[0] == 0:
            amplitude = ordered[0][0] / step
        else:
            (low, low_db), (high, high_db) = ordered[reached[0] - 1], ordered[reached[0]]
            if 20 * math.log10(high / low) < RESOLUTION_DB:
                break

            # Keep the next step inside the middle 80 % of the bracket, so that every run narrows it
            share = (COMPRESSION_DB - low_db) / (high_db - low_db)
            amplitude = low * (high / low) ** min(max(share, 0.1), 0.9)
    return compression_point(points, small_signal), small_signal, points


# Hand figure

def clipped_fundamental(amplitude, clip):
    """Fundamental of a sine of the given amplitude clipped symmetrically at clip."""
    if not (amplitude > 0 and clip > 0):
        raise OutputError(f"amplitude {amplitude} V and clip {clip} V must be positive")
    if amplitude <= clip:
        return amplitude
    ratio = clip / amplitude
    return 2 * amplitude / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


def clip_overdrive():
    """Input amplitude over the clip level at which a clipped sine is compressed by 1 dB."""
    target = 10 ** (-COMPRESSION_DB / 20)
    return optimize.brentq(lambda overdrive: clipped_fundamental(overdrive, 1.0) / overdrive - target, 1.0, 10.0,
                           xtol=1e-12)


def load_clip(termination, vdd):
    """Peak load voltage that the rails leave, in volts."""
    return (vdd / 2 - termination.headroom_v) * R_LOAD / (termination.series_ohm + R_LOAD)


def hand_p1db(termination, vdd):
    """Compression point in dBm of a load voltage clipped at the rails' swing."""
    return dbm(load_clip(termination, vdd) * clip_overdrive() * 10 ** (-COMPRESSION_DB / 20))


def square_bound(series_ohm, vdd):
    """Compression bound in dBm of a stage clipped at the rails with no headroom.

    The load then stays within c = (vdd/2)*R_L/(R_b + R_L), and no drive gives
    more than the fundamental of a square wave of that level, 4c/pi.
    """
    if not (series_ohm >= 0 and vdd > 0):
        raise OutputError(f"R_b = {series_ohm} ohm and vdd = {vdd} V give no clip level")
    clip = vdd / 2 * R_LOAD / (series_ohm + R_LOAD)
    return dbm(4 * clip / math.pi)


def compare_with_hand(simulated_dbm, hand_dbm, tolerance_db=HAND_TOLERANCE_DB):
    """Fail where the simulated and the hand compression points differ by more than the tolerance."""
    if not (math.isfinite(simulated_dbm) and math.isfinite(hand_dbm)):
        raise OutputError(f"cannot compare {simulated_dbm} dBm with {hand_dbm} dBm")
    difference = simulated_dbm - hand_dbm
    if abs(difference) > tolerance_db:
        raise OutputError(f"the simulated compression point {simulated_dbm:.2f} dBm lies {difference:+.2f} dB "
                          f"from the hand figure {hand_dbm:.2f} dBm, more than {tolerance_db:g} dB")
    return difference


def _compression_chain(job):
    termination, corner, sizes, bias_v, folder = job
    runs = []

    # Run one deck per amplitude in its own folder
    def measure(amplitude):
        run_folder = Path(folder) / f"run{len(runs) + 1}"
        text = spice.run(compression_deck(termination, corner, sizes, bias_v, amplitude), run_folder)
        gain = gain_from_log(text, amplitude)
        runs.append((amplitude, gain))
        return gain

    hand_amplitude = load_clip(termination, corner.vdd) * clip_overdrive()
    p1db, small_signal, points = compression_search(measure, hand_amplitude * 10 ** (REFERENCE_DB / 20),
                                                    hand_amplitude * 10 ** (START_DB / 20))
    return (termination.name, corner.name), {"p1db_dbm": p1db, "gain": small_signal, "points": points,
                                             "runs": len(runs)}


# Noise of the output devices

def drain_noise(kind, device, current_ma, temp, folder):
    """Drain noise current density (e_n*gm)^2 in A^2/Hz at every noise row frequency, with C_in in F."""
    text = spice.run(devices.noise_deck(kind, device.w_um, device.l_um, device.nf, current_ma, temp), folder)
    row = devices.read_run(text, current_ma)
    spectrum = {name: (row[name] * row["gm_s"]) ** 2 for name in devices.FREQUENCIES}
    spectrum["cin_f"] = row["cin_f"]
    return spectrum


def _noise_job(job):
    key, kind, device, current_ma, temp, folder = job
    return key, drain_noise(kind, device, current_ma, temp, folder)


# Table

def table_rows(results):
    rows = []
    for name, result in results.items():
        base = dict.fromkeys(COLUMNS, "")
        base["termination"] = name
        for kind, device in result["sizes"].items():
            for quantity, value in (("w_um", device.w_um), ("l_um", device.l_um), ("nf", device.nf)):
                rows.append(dict(base, quantity=quantity, device=kind, value=f"{value:g}"))
        rows.append(dict(base, quantity="bias_v", value=f"{result['bias_v']:.3f}"))
        for corner_name, current in result["iq_ma"].items():
            corner = result["corners"][corner_name]
            rows.append(dict(base, quantity="iq_ma", corner=corner_name, vdd_v=f"{corner.vdd:g}",
                             temp_c=f"{corner.temp:g}", value=f"{current:.6g}"))
        for corner_name, outcome in result["compression"].items():
            corner = result["corners"][corner_name]
            place = dict(base, corner=corner_name, vdd_v=f"{corner.vdd:g}", temp_c=f"{corner.temp:g}")
            rows.append(dict(place, quantity="p1db_dbm", value=f"{outcome['p1db_dbm']:.4f}"))
            rows.append(dict(place, quantity="p1db_hand_dbm", value=f"{outcome['hand_dbm']:.4f}"))
            rows.append(dict(place, quantity="compression_runs", value=f"{outcome['runs']}"))
        for (kind, temp), spectrum in result["noise"].items():
            place = dict(base, device=kind, temp_c=f"{temp:g}")
            rows.append(dict(place, quantity="noise_id_ma", value=f"{result['iq_ma'][NOISE_CORNERS[temp]]:.6g}"))
            rows.append(dict(place, quantity="cin_f", value=f"{spectrum['cin_f']:.6e}"))
            for frequency_name, frequency in devices.FREQUENCIES.items():
                rows.append(dict(place, quantity="s_drain_a2_hz", frequency_hz=f"{frequency:g}",
                                 value=f"{spectrum[frequency_name]:.6e}"))
    return rows


def write_table(rows, path, generator=GENERATOR):
    tables.write(rows, path, COLUMNS, generator, blank=True)


def read_table(path=TABLE):
    """Rows of the output-stage table; a missing, garbled or repeated entry fails."""
    path = Path(path)
    lines = tables.generated_lines(path, GENERATOR, OutputError)
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise OutputError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    rows, seen = [], set()
    for number, record in enumerate(reader, start=3):
        if None in record or any(value is None for value in record.values()):
            raise OutputError(f"{path}: row {number} is garbled")
        if record["termination"] not in TERMINATIONS:
            raise OutputError(f"{path}: row {number} names the termination {record['termination']!r}")
        quantity = record["quantity"]
        if quantity not in QUANTITIES:
            raise OutputError(f"{path}: row {number} names the quantity {quantity!r}")
        required = QUANTITIES[quantity]
        for key in ("device", "corner", "vdd_v", "temp_c", "frequency_hz"):
            if (key in required) != (record[key] != ""):
                raise OutputError(f"{path}: row {number} ({quantity}) is garbled in {key}")
        if record["device"] and record["device"] not in DEVICES:
            raise OutputError(f"{path}: row {number} names the device {record['device']!r}")
        row = {"termination": record["termination"], "quantity": quantity,
               "device": record["device"] or None, "corner": record["corner"] or None}
        try:
            for key in ("vdd_v", "temp_c", "frequency_hz", "value"):
                row[key] = float(record[key]) if record[key] != "" else None
        except ValueError as error:
            raise OutputError(f"{path}: row {number} is garbled: {error}") from error
        if row["value"] is None or not all(math.isfinite(row[key]) for key in ("vdd_v", "temp_c", "frequency_hz",
                                                                               "value") if row[key] is not None):
            raise OutputError(f"{path}: row {number} is garbled")
        if quantity in ("nf", "compression_runs") and row["value"] != int(row["value"]):
            raise OutputError(f"{path}: row {number} gives {quantity} = {row['value']}, not a whole number")
        if quantity == "compression_runs" and not 3 <= row["value"] <= MAX_RUNS:
            raise OutputError(f"{path}: row {number} gives {row['value']:g} compression runs, "
                              f"outside 3 to {MAX_RUNS}")
        key = (row["termination"], quantity, row["device"], row["corner"], row["temp_c"], row["frequency_hz"])
        if key in seen:
            raise OutputError(f"{path}: row {number} repeats {quantity} of {row['termination']}")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise OutputError(f"{path}: the table is empty")
    return rows


def _select(rows, termination, quantity, **match):
    if termination not in TERMINATIONS:
        raise OutputError(f"no termination {termination!r}")
    found = [row for row in rows if row["termination"] == termination and row["quantity"] == quantity
             and all(row[key] == value for key, value in match.items())]
    if not found:
        details = ", ".join(f"{key} {value}" for key, value in match.items())
        raise OutputError(f"the output table has no {quantity} of {termination}" + (f" at {details}" if details else ""))
    return found


def device_sizes(rows, termination):
    """W and L in um and the finger count of each output device."""
    sizes = {}
    for kind in DEVICES:
        values = {quantity: _select(rows, termination, quantity, device=kind)[0]["value"]
                  for quantity in ("w_um", "l_um", "nf")}
        if values["nf"] != int(values["nf"]) or values["nf"] < 2 or values["w_um"] <= 0 or values["l_um"] <= 0:
            raise OutputError(f"the {kind} size of {termination} is garbled: {values}")
        sizes[kind] = Device(values["w_um"], values["l_um"], int(values["nf"]))
    return sizes


def _by_corner(rows, termination, quantity, corners):
    values = {row["corner"]: row["value"] for row in _select(rows, termination, quantity)}
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise OutputError(f"the output table has no {quantity} of {termination} at {', '.join(missing)}")
    return values


def required_corners(limits=LIMITS_FILE):
    """Corners of the limits and the typical ends of the supply range, which every table must give."""
    return compression_corners(all_corners(read_limits(limits)[0]))


def quiescent_currents(rows, termination, corners=None):
    """Quiescent current in mA at every corner; each of corners must be there."""
    return _by_corner(rows, termination, "iq_ma", required_corners() if corners is None else corners)


def compression_points(rows, termination, corners=None):
    """Simulated compression point in dBm at every corner; each of corners must be there."""
    return _by_corner(rows, termination, "p1db_dbm", required_corners() if corners is None else corners)


def hand_points(rows, termination, corners=None):
    """Hand compression point in dBm at every corner; each of corners must be there."""
    return _by_corner(rows, termination, "p1db_hand_dbm", required_corners() if corners is None else corners)


def drain_noise_density(rows, termination, kind, temp_c, frequency_hz):
    """S = (e_n*gm)^2 in A^2/Hz of one output device."""
    if kind not in DEVICES:
        raise OutputError(f"no device {kind!r}")
    (row,) = _select(rows, termination, "s_drain_a2_hz", device=kind, temp_c=float(temp_c),
                     frequency_hz=float(frequency_hz))
    if row["value"] <= 0:
        raise OutputError(f"the drain noise of the {kind} of {termination} is {row['value']}")
    return row["value"]


# Study

def study(root=RUNS, workers=WORKERS, limits=LIMITS_FILE):
    limit_corners, quiescent_row, p1db_min = read_limits(limits)
    corners = all_corners(limit_corners)
    compressed = compression_corners(corners)
    results = {}
    for name, termination in TERMINATIONS.items():
        folder = Path(root) / name

        # Size both devices
        sizes, peak_ma, candidates = size_devices(termination, corners, folder, workers)
        print(f"output: {name}: peak {peak_ma:.3f} mA at {termination.headroom_v:g} V from each rail, "
              f"gate {GATE_HEADROOM:g} V from its rail")
        for (kind, length), candidate in candidates.items():
            device, drive = candidate["device"], candidate["drive"]
            densities = ", ".join(f"{corner} {value * 1e3:.1f} uA/um" for corner, value in drive["densities"].items())
            currents = ", ".join(f"{corner} {value:.3f} mA" for corner, value in drive["currents"].items())
            noise = ""
            if "noise" in candidate:
                noise = (f"; at {LENGTH_NOISE_MA:g} mA and {LENGTH_NOISE_TEMP} C S = "
                         + ", ".join(f"{candidate['noise'][label]:.3e}" for label in devices.FREQUENCIES)
                         + f" A^2/Hz at {', '.join(devices.FREQUENCIES)}, C_in = {candidate['noise']['cin_f'] * 1e12:.3f} pF")
            chosen = " (chosen)" if sizes[kind] == device else ""
            print(f"output: {name}: {kind} W = {device.w_um:g} um, L = {device.l_um:g} um, {device.nf} fingers{chosen}; "
                  f"density {densities}; drawn device {currents}{noise}")

        # Sweep the class-AB offset and choose the least that keeps every corner over the floor
        floor = QUIESCENT_MARGIN * quiescent_row[0]
        jobs = [(corner, bias_sweep_deck(termination, corners[corner], sizes)) for corner in compressed]
        outputs = spice.run_many(jobs, folder / "bias_sweep", workers)
        curves = {corner: read_bias_sweep(outputs[corner]) for corner in compressed}
        bias_v, setting = choose_bias(curves, floor)
        print(f"output: {name}: class-AB offset V_gs(n) + V_sg(p) = {bias_v:.3f} V, set by {setting} "
              f"at {floor:.3f} mA")

        # Run the operating point at every corner
        jobs = [(corner, quiescent_deck(termination, corners[corner], sizes, bias_v)) for corner in corners]
        outputs = spice.run_many(jobs, folder / "quiescent", workers)
        iq_ma, gates = {}, {}
        for corner in corners:
            iq_ma[corner], gates[corner] = read_quiescent(outputs[corner], corners[corner].vdd)
            print(f"output: {name}: {corner}: iq = {iq_ma[corner]:.4f} mA, "
                  f"V_gs(n) = {gates[corner]['gate_n']:.4f} V, "
                  f"V_sg(p) = {corners[corner].vdd - gates[corner]['gate_p']:.4f} V")
        check_quiescent({corner: iq_ma[corner] for corner in compressed}, quiescent_row)
        results[name] = {"sizes": sizes, "peak_ma": peak_ma, "bias_v": bias_v, "iq_ma": iq_ma,
                         "gates": gates, "corners": corners, "compression": {}, "noise": {}}

    # Step the amplitude at every corner
    jobs = [(TERMINATIONS[name], corners[corner], results[name]["sizes"], results[name]["bias_v"],
             Path(root) / name / "compression" / corner)
            for name in TERMINATIONS for corner in compressed]
    print(f"output: {len(jobs)} compression searches of at most {MAX_RUNS} runs on {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (name, corner), outcome in pool.map(_compression_chain, jobs):
            outcome["hand_dbm"] = hand_p1db(TERMINATIONS[name], corners[corner].vdd)
            results[name]["compression"][corner] = outcome
            verdict = "meets" if outcome["p1db_dbm"] >= p1db_min else "misses"
            print(f"output: {name}: {corner} ({corners[corner].vdd:g} V): p1db = {outcome['p1db_dbm']:.2f} dBm, "
                  f"hand {outcome['hand_dbm']:.2f} dBm, small-signal gain {20 * math.log10(outcome['gain']):.3f} dB, "
                  f"{outcome['runs']} runs; {verdict} the row of {p1db_min:g} dBm")

    # Run the drain noise of each device at its quiescent current
    jobs = [((name, kind, temp), kind, results[name]["sizes"][kind], results[name]["iq_ma"][corner], temp,
             Path(root) / name / "noise" / f"{kind}_t{temp:g}")
            for name in TERMINATIONS for kind in DEVICES for temp, corner in NOISE_CORNERS.items()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (name, kind, temp), spectrum in pool.map(_noise_job, jobs):
            results[name]["noise"][(kind, temp)] = spectrum
            print(f"output: {name}: {kind} at {temp} C, {results[name]['iq_ma'][NOISE_CORNERS[temp]]:.4f} mA: "
                  + ", ".join(f"S({frequency:g} Hz) = {spectrum[label]:.4e} A^2/Hz"
                              for label, frequency in devices.FREQUENCIES.items()))
    return results


def main():
    parser = argparse.ArgumentParser(description="Size the output stage and run its compression point")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=min(WORKERS, os.cpu_count() or 1))
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"use 1 to {WORKERS} workers")

    print(f"output: runs in {arguments.runs} on {arguments.workers} workers")
    try:
        results = study(arguments.runs, arguments.workers)
    except (OutputError, spice.SimulationError) as error:
        print(f"output: {error}", file=sys.stderr)
        sys.exit(1)
    write_table(table_rows(results), arguments.out)
    print(f"output: wrote {arguments.out}")


if __name__ == "__main__":
    main()
