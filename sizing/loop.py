# Behavioural loop of the preamplifier

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import antenna, budget, devices, leakage, spice

ROOT = budget.ROOT
GENERATOR = "python3 -m sizing.loop"
TABLE = ROOT / "sizing" / "tables" / "loop.csv"
DOC_TABLES = ROOT / "doc" / "loop_tables.rst"
RUNS = ROOT / "build" / "sizing" / "loop"
DEVICES = ROOT / "sizing" / "tables" / "devices.csv"
LEAKAGE = ROOT / "sizing" / "tables" / "leakage.csv"

CORNERS = ("ss_cold", "tt", "ff_hot")
TERMINATIONS = ("resistor", "feedback")
WORKERS = 3

# Passive spread of the kit's resistor and capacitor corners
PASSIVE_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Sweep of every AC analysis: 20 points a decade from 10 mHz to 10 GHz
SWEEP_START, SWEEP_STOP, SWEEP_PER_DECADE = 1e-2, 1e10, 20
SWEEP_POINTS = SWEEP_PER_DECADE * 12 + 1

REFERENCE_FREQUENCY = 1e6
ZOUT_FREQUENCIES = {"zout_10k_ohm": 1e4, "zout_1meg_ohm": 1e6, "zout_30meg_ohm": 3e7}

# Start-up run: supply ramp, length, largest step and print step
RAMP = 10e-6
STOP = 1.5e-3
MAX_STEP = 0.1e-6
PRINT_STEP = 0.5e-6
TIME_POINTS = round(STOP / PRINT_STEP) + 1

# Settling band of the start-up row and the window of the drift fit
SUPPLY_BAND = 0.05
RAIL_MARGIN = 0.5
DRIFT_WINDOW = 0.5e-3

# EMF tone of the start-up run, read back as a second measurement of the gain
TONE_FREQUENCY = 1e5
TONE_AMPLITUDE = 1e-3
TONE_WINDOW = 0.2e-3

# Trim of C_f and C_i: 16 codes in steps of 2.7 %, code 8 at the nominal value
TRIM_CODES = 16
TRIM_MIDDLE = 8
TRIM_STEP = 0.027

# Under-compensated copy: the Miller capacitor divided by 4, which must fail the margin row
UNDERCOMPENSATION = 4
MARGIN_ROW = "phase_margin"


class LoopError(RuntimeError):
    pass


# Behavioural design

# Output stage: class AB at 0.5 mA quiescent, 2 mA peak at 0.5 V from a rail
GM_SECOND = 15e-3
R_SECOND = 20e3
C_SECOND = 1e-12
I_SECOND = 4e-3
V_KNEE = 0.25

# First-stage output node: cascoded folded mirror into the output devices' gates
R_FIRST = 1e6
C_FIRST = 1e-12

# Miller capacitor of each termination, with a nulling resistor of 1/gm2
C_COMP = {"resistor": 13e-12, "feedback": 20e-12}

# Terminations: a 500 ohm rppd resistor, or 1:4 replicas into 2 kohm with C_i = C_f
R_BRUTE = 500.0
REPLICAS = 4
R_SENSE = 2000.0
C_EXTERNAL = 100e-9

# Pseudo-resistor: I = I_s sinh(V/V_s), 9.9 GOhm at 4.7 pA and 0.22 GOhm at
# 0.54 nA; the argument is bounded at 12 to keep the current finite far from rest
PSEUDO_VOLTAGE = 0.1
PSEUDO_CURRENT = 9e-12
PSEUDO_BOUND = 12
PSEUDO_ON = 1e6

# Slow loops: servo band edge and current-loop crossing at typical gm1
F_SERVO = 2e3
F_CURRENT = 0.25

# The servo injects at most 200 uA into the first stage's output node
SERVO_GM = 100e-6
SERVO_LIMIT = 200e-6

# During start-up the servo injects 10 times harder (transconductance and
# limit, as 10 times its bias would give) and the current loop runs at a tenth
# of that faster servo, because at its normal rate it would need seconds.
SERVO_BOOST = 10.0
F_CURRENT_HOLD = F_SERVO

# Integrator output current per unit of error, which scales the integrating capacitors
INTEGRATOR_GAIN = 1e-3

# Release of the pseudo-resistor's gates: input current within 3 %, out within
# 100 mV of vdd/2 and the reference up, all for 50 us; the gates then switch in about 1 us
RELEASE_CURRENT = 0.03
RELEASE_OUT = 0.1
RELEASE_REFERENCE = 0.98
DEBOUNCE = 50e-6
RELEASE_TIME = 1e-6

# Supply at which the stages start to conduct, and the reference's time constant
SUPPLY_UP = 2.4
REFERENCE_TIME = 5e-6


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    vdd: float
    res_scale: float
    cap_scale: float


@dataclass(frozen=True)
class InputStage:
    """Part 1's chosen input stage: its current in amperes and its table rows by temperature."""
    current: float
    rows: dict


@dataclass(frozen=True)
class Loop:
    termination: str
    corner: Corner
    c_antenna: float
    c_feedback: float
    c_replica: float
    c_input: float
    c_parasitic: float
    leakage: float
    gm_first: float
    v_gate: float
    i_design: float
    i_other: float
    c_comp: float
    r_brute: float
    r_sense: float
    r_load: float
    servo_rate: float
    current_rate: float
    current_boost: float
    v_preset: float
    trim_code: int = TRIM_MIDDLE
    replicas: int = REPLICAS

    @property
    def trim(self):
        return trim_factor(self.trim_code)


def read_limits(path=budget.LIMITS_FILE):
    """Corners of the locked limits with their passive scales, the load resistance
    and the least phase margin of the stretch row."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{path}: {error}") from error
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], float(entry["temp"]), float(entry["vdd"]),
                                            PASSIVE_SCALE[entry["res"]], PASSIVE_SCALE[entry["cap"]])
        except (KeyError, TypeError, ValueError) as error:
            raise LoopError(f"{path}: corner {entry.get('name')} is incomplete: {error}") from error
    loads = {entry.get("params", {}).get("r_load") for entry in data.get("corner", [])}
    if len(loads) != 1 or not isinstance(next(iter(loads)), (int, float)):
        raise LoopError(f"{path}: the corners give load resistances {loads}, not one number")
    margins = [row.get("min") for row in data.get("spec", []) if row.get("name") == MARGIN_ROW]
    if len(margins) != 1 or not isinstance(margins[0], (int, float)):
        raise LoopError(f"{path}: no numeric min for the row {MARGIN_ROW}")
    return corners, float(loads.pop()), float(margins[0])


def input_stages():
    """Part 1's chosen current-reuse stage of each termination, and the diode
    currents by temperature."""
    table = devices.read_table(DEVICES)
    rows = leakage.read_table(LEAKAGE)
    currents = {temp: leakage.currents_at(rows, temp) for temp in budget.TEMPERATURES}
    index = budget.index(table)
    stages = {}
    for termination, replicas in (("resistor", False), ("feedback", True)):
        node = budget.make_node(antenna.antenna_capacitance(), antenna.effective_length(), currents, replicas)
        chosen = budget.search(table, node, budget.read_limits(), replicas, schemes=("reuse",))["reuse"]
        by_temperature = {temp: [index[entry + (chosen["input_ma"], temp)] for entry in chosen["design"]]
                          for temp in budget.TEMPERATURES}
        stages[termination] = InputStage(chosen["input_ma"] * 1e-3, by_temperature)
    return stages, currents


def design(termination, corner, stage, currents, r_load):
    """Behavioural parameters of one termination at one corner."""
    if termination not in TERMINATIONS:
        raise LoopError(f"unknown termination {termination}")
    temp = int(corner.temp_c)
    if temp not in stage.rows or 27 not in stage.rows:
        raise LoopError(f"the device table has no rows at {corner.temp_c} C")
    rows, typical = stage.rows[temp], stage.rows[27]
    c_antenna = antenna.antenna_capacitance()
    c_feedback = budget.FEEDBACK_SHARE * c_antenna
    replicas = termination == "feedback"
    other_ma = sum(budget.OTHER_PARTS_MA.values()) + (budget.REPLICA_MA if replicas else 0.0)
    dantenna, dpantenna = currents[temp]

    # Place the slow loops at typical gm1 and nominal passives
    gm_typical = sum(row["gm_s"] for row in typical)
    c_total = (c_antenna + c_feedback * (2 if replicas else 1) + budget.C_PARASITIC
               + sum(row["cin_f"] for row in typical))
    servo_rate = 2 * math.pi * F_SERVO * gm_typical * c_feedback / c_total / SERVO_GM
    current_rate = 2 * math.pi * F_CURRENT * stage.current / gm_typical

    # Bias the stage at the NMOS gate voltage, and preset pbias to the typical one
    nmos = next(row for row in rows if row["device"] == "nmos")
    nmos_typical = next(row for row in typical if row["device"] == "nmos")
    return Loop(
        termination=termination, corner=corner,
        c_antenna=c_antenna,
        c_feedback=c_feedback * corner.cap_scale,
        c_replica=c_feedback * corner.cap_scale if replicas else 0.0,
        c_input=sum(row["cin_f"] for row in rows),
        c_parasitic=budget.C_PARASITIC,
        leakage=dantenna - dpantenna,
        gm_first=sum(row["gm_s"] for row in rows),
        v_gate=nmos["vgs_v"],
        i_design=stage.current,
        i_other=other_ma * 1e-3,
        c_comp=C_COMP[termination] * corner.cap_scale,
        r_brute=0.0 if replicas else R_BRUTE * corner.res_scale,
        r_sense=R_SENSE * corner.res_scale if replicas else 0.0,
        r_load=r_load,
        servo_rate=servo_rate,
        current_rate=current_rate,
        current_boost=F_CURRENT_HOLD / F_CURRENT,
        v_preset=nmos_typical["vgs_v"],
    )


def passband_gain(loop, trim=None):
    """EMF-to-load gain of the ideal loop, C_A R_L / (C_f (R_L + R_b) + C_i R_s / N)."""
    trim = loop.trim if trim is None else trim
    denominator = trim * (loop.c_feedback * (loop.r_load + loop.r_brute) + loop.c_replica * loop.r_sense / loop.replicas)
    return loop.c_antenna * loop.r_load / denominator


def trim_factor(code):
    """Scale of the trimmed capacitors at a trim code."""
    return 1 + (code - TRIM_MIDDLE) * TRIM_STEP


def trim_code(loop):
    """Code whose ideal passband gain lies nearest 0 dB."""
    return min(range(TRIM_CODES), key=lambda code: abs(math.log(passband_gain(loop, trim_factor(code)))))


def pseudo_current(voltage):
    """Current of the released pseudo-resistor at a voltage across it."""
    bounded = PSEUDO_BOUND * math.tanh(voltage / (PSEUDO_BOUND * PSEUDO_VOLTAGE))
    return PSEUDO_CURRENT * math.sinh(bounded)


def pseudo_voltage(current):
    """Voltage across the released pseudo-resistor at a current through it."""
    bounded = math.asinh(current / PSEUDO_CURRENT)
    if abs(bounded) >= PSEUDO_BOUND:
        raise LoopError(f"the pseudo-resistor cannot carry {current:g} A")
    return PSEUDO_BOUND * PSEUDO_VOLTAGE * math.atanh(bounded / PSEUDO_BOUND)


def pseudo_resistance(voltage):
    """Small-signal resistance of the released pseudo-resistor at a voltage across it."""
    scaled = voltage / (PSEUDO_BOUND * PSEUDO_VOLTAGE)
    slope = (PSEUDO_CURRENT * math.cosh(PSEUDO_BOUND * math.tanh(scaled))
             / math.cosh(scaled) ** 2 / PSEUDO_VOLTAGE)
    return 1 / slope


# Decks

def load_lines(r_load, injected):
    """The series capacitor and the load behind a zero-volt source at the out pin,
    and the Z_out current source at out with the given AC magnitude."""
    return [
        "* Load through the series capacitor; the receiver's load is noiseless",
        "Vpin out pin dc 0",
        f"Cexternal pin load {C_EXTERNAL:g}",
        f"Rload load 0 {r_load:g} noisy=0",
        f"Izout 0 out dc 0 ac {injected:g}",
    ]


def netlist(loop, startup):
    """Circuit of the controller, the termination and the load.

    With startup, the supply ramps and a latch holds the pseudo-resistor's
    gates on until the release condition holds; otherwise the supply is at
    its level and the gates are released.
    """
    feedback = loop.r_sense > 0
    trim = loop.trim
    vdd = loop.corner.vdd
    lines = [
        f".temp {loop.corner.temp_c:g}",
        ".func softplus(x) {uramp(x) + ln(1 + exp(-abs(x)))}",
        ".func limit(x, high) {high*(softplus(40*x/high) - softplus(40*(x/high - 1)))/40}",
        ".func onstep(x) {0.5*(1 + tanh(x))}",
        ".func rail(x, high) {high*tanh(uramp(x)/high)}",
        ".func clamp(x, low, high) {0.01*(softplus((x - high)/0.01) - softplus((low - x)/0.01))}",
        "",
        "* Supply, mid-rail and reference",
        f"Vdd vdd 0 dc 0 pwl(0 0 {RAMP:g} {vdd:g})" if startup else f"Vdd vdd 0 dc {vdd:g}",
        "Bmid vmid 0 V = v(vdd)/2",
        f"Bup up 0 V = onstep((v(vdd) - {SUPPLY_UP:g})/0.05)",
        "Rreference up ref 1k",
        f"Creference ref 0 {REFERENCE_TIME / 1e3:g}",
        "Bpor por 0 V = 1 - onstep((v(ref) - 0.5)/0.02)",
        f"Bsupply vdd 0 I = v(input_ma)/1000 + v(ref)*{loop.i_other:.6g}",
        "",
        "* Antenna and input node",
        (f"Vemf emf 0 dc 0 ac 1 sin(0 {TONE_AMPLITUDE:g} {TONE_FREQUENCY:g})" if startup
         else "Vemf emf 0 dc 0 ac 1"),
        f"Cantenna emf ant {loop.c_antenna:.7g}",
        f"Cparasitic ant 0 {loop.c_parasitic:.7g}",
        f"Ileakage ant 0 dc {loop.leakage:.6g}",
        (f"Bpseudo pbias ant I = (1 - v(hold))*{PSEUDO_CURRENT:g}"
         f"*sinh({PSEUDO_BOUND:g}*tanh((v(pbias) - v(ant))/{PSEUDO_BOUND * PSEUDO_VOLTAGE:g}))"
         f" + v(hold)*(v(pbias) - v(ant))/{PSEUDO_ON:g}"),
        "Vprobe ant gate dc 0 ac 0",
        "Iprobe 0 ant dc 0 ac 0",
        f"Cinput gate 0 {loop.c_input:.7g}",
        f"Cfeedback drive ant {loop.c_feedback * trim:.7g}",
        "",
        "* Input stage into the first stage's output node",
        (f"Binput input_ma 0 V = 1000*v(up)*limit({loop.i_design:g}"
         f" + {loop.gm_first:.6g}*(v(gate) - {loop.v_gate:.6g}), {3 * loop.i_design:g})"),
        f"Bfirst 0 first I = v(input_ma)/1000 - {loop.i_design:g}*v(ref)",
        f"Rfirst first vmid {R_FIRST:g}",
        f"Cfirst first 0 {C_FIRST:g}",
        "Bfirst_rails first 0 I = clamp(v(first), 0, v(vdd))/100",
        f"Ccomp first comp {loop.c_comp:.7g}",
        f"Rzero comp drive {1 / GM_SECOND:.6g}",
        "",
        "* Push-pull output stage",
        "* Keep 1 nA of reach at a rail, so that the current limit never divides by zero",
        (f"Bsource vdd stage I = v(up)*rail(-{GM_SECOND:g}*(v(first) - v(vmid)),"
         f" {I_SECOND:g}*tanh(uramp(v(vdd) - v(drive))/{V_KNEE:g}) + 1n)"),
        (f"Bsink stage 0 I = v(up)*rail({GM_SECOND:g}*(v(first) - v(vmid)),"
         f" {I_SECOND:g}*tanh(uramp(v(drive))/{V_KNEE:g}) + 1n)"),
        "Vstage stage drive dc 0",
        f"Rsecond drive vmid {R_SECOND:g}",
        f"Csecond drive 0 {C_SECOND:g}",
        "",
    ]

    # Termination: replicas into the sense resistor, a series resistor, or both
    if feedback:
        lines += [
            "* Replicas of the output devices into the sense resistor",
            f"Fsense 0 sense Vstage {1 / loop.replicas:g}",
            f"Rsense sense vmid {loop.r_sense:.6g}",
            f"Creplica sense ant {loop.c_replica * trim:.7g}",
        ]
    if loop.r_brute > 0:
        lines += ["* Series output resistor", f"Rbrute drive out {loop.r_brute:.6g}"]
    else:
        lines += ["Vjoin drive out dc 0"]
    lines += ["", *load_lines(loop.r_load, injected=0), ""]

    # Slow loops, whose leak resistors give each integrator the finite DC gain
    # that the operating point needs, 1e5 to 1e6
    servo_capacitor = INTEGRATOR_GAIN / loop.servo_rate
    servo_range = 2 * SERVO_LIMIT / SERVO_GM
    current_capacitor = INTEGRATOR_GAIN / loop.current_rate
    boost = "(1 + {0:g}*v(hold))"
    lines += [
        "* Servo on the output stage's node, injected into the first stage's output node",
        (f"Bservo 0 servo I = {INTEGRATOR_GAIN:g}*(v(drive) - v(vmid))"
         f" - clamp(v(servo), {-servo_range:g}, {servo_range:g}) - v(por)*v(servo)"),
        f"Cservo servo 0 {servo_capacitor:.6g}",
        "Rservo servo 0 1e9",
        (f"Binject 0 first I = v(ref)*{SERVO_LIMIT:g}*{boost.format(SERVO_BOOST - 1)}"
         f"*tanh({SERVO_GM:g}*v(servo)/{SERVO_LIMIT:g})"),
        "",
        "* Current loop on the input stage, driving pbias",
        (f"Bcurrent 0 pbias I = {INTEGRATOR_GAIN:g}*{boost.format(loop.current_boost - 1)}"
         f"*({loop.i_design:g}*v(ref) - v(input_ma)/1000)/{loop.i_design:g}"
         f" - clamp(v(pbias), 0, v(vdd))/1e-3 - v(por)*(v(pbias) - {loop.v_preset:.6g})/1e-5"),
        f"Cpbias pbias 0 {current_capacitor:.6g}",
        "Rpbias pbias 0 1e8",
        "",
    ]

    # Start-up latch
    if startup:
        condition = (f"onstep((v(ref) - {RELEASE_REFERENCE:g})/0.005)"
                     f"*onstep(({RELEASE_CURRENT:g} - abs(v(input_ma)/{1000 * loop.i_design:g} - 1))/0.003)"
                     f"*onstep(({RELEASE_OUT:g} - abs(v(drive) - v(vmid)))/0.01)")
        held = "onstep((v(hold) - 0.5)/0.05)"
        due = "onstep((v(timer) - 1)/0.02)"
        lines += [
            "* Start-up latch: set at power-up, cleared once the condition has held for the debounce time",
            f"Bcondition condition 0 V = {condition}",
            (f"Btimer 0 timer I = 1n*(v(condition)/{DEBOUNCE:g}"
             f" - (1 - v(condition) + v(por))*v(timer)/{RELEASE_TIME:g})"),
            "Ctimer timer 0 1n",
            (f"Bhold 0 hold I = 1n*((v(por) + {held}*(1 - {due}))*(1 - v(hold))"
             f" - ({due} + 1 - {held})*v(hold))/{RELEASE_TIME:g}"),
            "Chold hold 0 1n",
        ]
    else:
        lines += ["* Gates released", "Vhold hold 0 dc 0"]
    return "\n".join(lines) + "\n"


PRINT_SETUP = "set width=1000\nset height=100000\nset numdgt=8"
SWEEP = f"ac dec {SWEEP_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
OPERATING_POINT = {
    "out_v": "v(out)",
    "out_error_mv": "1000*(v(out) - v(vdd)/2)",
    "drive_v": "v(drive)",
    "ant_v": "v(ant)",
    "pbias_v": "v(pbias)",
    "input_ma": "v(input_ma)",
    "supply_ma": "-1000*i(vdd)",
    "reference": "v(ref)",
}


def complex_print(name, expression):
    return f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})"


def zout_analysis():
    """Control lines of the Z_out sweep, with the current source at out already on."""
    return "\n".join([SWEEP, complex_print("zout_v", "v(out)"), complex_print("zout_i", "i(vpin)"),
                      "print zout_v_re zout_v_im zout_i_re zout_i_im"])


def probe_analysis():
    """Control lines of both injections of the probe between ant and gate, from both off."""
    return "\n".join([
        "alter vprobe acmag = 1", SWEEP,
        complex_print("probe_ant", "v(ant)"), complex_print("probe_gate", "v(gate)"),
        "print probe_ant_re probe_ant_im probe_gate_re probe_gate_im",
        "alter vprobe acmag = 0", "alter iprobe acmag = 1", SWEEP,
        complex_print("probe_i", "i(vprobe)"),
        "print probe_i_re probe_i_im",
    ])


def ac_deck(loop):
    """Deck of the operating point, the gain at the middle and the chosen trim code,
    Z_out, and both injections of the loop probe."""
    middle = replace(loop, trim_code=TRIM_MIDDLE)
    echoes = "\n".join(f"let {name} = {expression}\necho \"{name} = $&{name}\""
                       for name, expression in OPERATING_POINT.items())
    trim_lines = [f"alter cfeedback = {loop.c_feedback * loop.trim:.7g}"]
    if loop.c_replica > 0:
        trim_lines.append(f"alter creplica = {loop.c_replica * loop.trim:.7g}")
    rest = loop.v_gate + pseudo_voltage(loop.leakage)
    nodeset = (f".nodeset v(ant)={loop.v_gate:.6g} v(gate)={loop.v_gate:.6g} v(pbias)={rest:.6g}"
               f" v(first)={loop.corner.vdd / 2:g} v(drive)={loop.corner.vdd / 2:g}"
               f" v(input_ma)={loop.i_design * 1e3:g}")
    return f"""* Behavioural loop of the preamplifier, {loop.termination} termination at {loop.corner.name}
{netlist(middle, startup=False)}
* Start the operating point near rest, where every integrator is at balance
{nodeset}
.control
{PRINT_SETUP}
op
{echoes}
{SWEEP}
{complex_print("middle", "v(load)")}
print middle_re middle_im
{chr(10).join(trim_lines)}
{SWEEP}
{complex_print("gain", "v(load)")}
print gain_re gain_im
alter vemf acmag = 0
alter izout acmag = 1
{zout_analysis()}
alter izout acmag = 0
{probe_analysis()}
.endc
.end
"""


TRACES = {
    "supply_ma": "-1000*i(vdd)",
    "out_v": "v(out)",
    "ant_v": "v(ant)",
    "input_ma": "v(input_ma)",
    "hold_v": "v(hold)",
    "load_v": "v(load)",
    "pbias_v": "v(pbias)",
}


def startup_deck(loop):
    """Deck of the start-up transient, printed on a uniform time grid."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in TRACES.items())
    return f"""* Start-up of the behavioural loop, {loop.termination} termination at {loop.corner.name}
{netlist(loop, startup=True)}
.options method=gear
.control
{PRINT_SETUP}
tran {PRINT_STEP:g} {STOP:g} 0 {MAX_STEP:g}
linearize
{lets}
print time {" ".join(TRACES)}
.endc
.end
"""


def zout_deck(block, title, r_load):
    """Z_out bench around any block between out and ground, with the load kept."""
    return f"""* Z_out bench on {title}
{block}
{chr(10).join(load_lines(r_load, injected=1))}
.control
{PRINT_SETUP}
{zout_analysis()}
.endc
.end
"""


def probe_deck(circuit, title):
    """Probe bench on any circuit that holds the sources Vprobe (ant to gate) and Iprobe (into ant)."""
    return f"""* Probe bench on {title}
{circuit}
.control
{PRINT_SETUP}
{probe_analysis()}
.endc
.end
"""


# Log tables

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read_table(text, columns, points):
    """One printed table of a log, by its column names, as arrays keyed by name.

    The table must appear exactly once, have exactly the given number of rows in
    order, rising values in its first column and a number in every cell, so a
    truncated or garbled log fails.
    """
    lines = text.splitlines()
    header = re.compile(r"^Index\s+(frequency|time)\s+" + r"\s+".join(map(re.escape, columns)) + r"\s*$")
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise LoopError(f"the log has {len(starts)} tables of {', '.join(columns)}, not one")
    axis = header.match(lines[starts[0]]).group(1)
    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("----"):
            continue
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        if int(fields[0]) != len(rows) or len(fields) != len(columns) + 2:
            raise LoopError(f"row {fields[0]} of the {columns[0]} table is garbled: {line!r}")
        if not all(NUMBER.match(field) for field in fields[1:]):
            raise LoopError(f"row {fields[0]} of the {columns[0]} table is garbled: {line!r}")
        values = [float(field) for field in fields[1:]]
        if rows and values[0] <= rows[-1][0]:
            raise LoopError(f"row {fields[0]} of the {columns[0]} table does not rise in {axis}")
        rows.append(values)
    if len(rows) != points:
        raise LoopError(f"the {columns[0]} table has {len(rows)} rows, not {points}")
    array = np.array(rows)
    table = {axis: array[:, 0]}
    table.update({name: array[:, number + 1] for number, name in enumerate(columns)})
    return table


def complex_table(text, names, points):
    """Frequencies and complex vectors of a table printed as real and imaginary parts."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(text, columns, points)
    values = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return table["frequency"], values


# Gain and band edges

def magnitude_at(frequency, values, target):
    """Magnitude at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise LoopError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(np.abs(values))))


def _edge(frequency, level_db, threshold_db, start, step):
    """First frequency from index start, walking by step, where the level falls below the threshold."""
    index = start
    while 0 <= index + step < len(frequency):
        following = index + step
        if level_db[following] < threshold_db:
            share = (level_db[index] - threshold_db) / (level_db[index] - level_db[following])
            logs = np.log10([frequency[index], frequency[following]])
            return float(10 ** (logs[0] + share * (logs[1] - logs[0])))
        index = following
    return None


def band(frequency, response, reference=REFERENCE_FREQUENCY):
    """Gain in dB at the reference frequency and the -3 dB edges below and above it.

    Both edges are searched from the reference outwards, so a low-frequency
    resonance of the slow loops below the true edge cannot stop the search.
    """
    frequency = np.asarray(frequency, dtype=float)
    level_db = 20 * np.log10(np.abs(response))
    if not np.all(np.isfinite(level_db)):
        raise LoopError("the response has a zero or non-finite value")
    gain_db = 20 * math.log10(magnitude_at(frequency, response, reference))
    start = int(np.searchsorted(frequency, reference))
    threshold = gain_db - 10 * math.log10(2)
    low = _edge(frequency, level_db, threshold, start, -1)
    high = _edge(frequency, level_db, threshold, start - 1, +1)
    if low is None or high is None:
        raise LoopError(f"the response does not fall 3 dB below {gain_db:.2f} dB "
                        f"{'below' if low is None else 'above'} {reference:g} Hz within the sweep")
    return gain_db, low, high


# Output impedance

def output_impedance(voltage, pin_current, injected=1.0):
    """Z_out from an AC current injected into out and the current that leaves
    through the zero-volt source in series with the out pin: V(out) over the
    current into the block."""
    return np.asarray(voltage) / (injected - np.asarray(pin_current))


# Return ratio and margins

def return_ratio(ant_voltage, gate_voltage, probe_current):
    """Return ratio of a Middlebrook double injection between ant and gate.

    The voltage injection gives T_v = -V(ant)/V(gate); the current injection into
    ant gives T_i = (1 - I)/I, with I the current from ant into gate through the
    probe. T = (T_v T_i - 1)/(T_v + T_i + 2) is taken multiplied out by I, so that
    a stiffly driven ant (I = 0, T = T_v) stays finite. T is positive for a
    negative loop.
    """
    voltage_ratio = -np.asarray(ant_voltage) / np.asarray(gate_voltage)
    current = np.asarray(probe_current)
    return (voltage_ratio * (1 - current) - current) / (voltage_ratio * current + 1 + current)


@dataclass(frozen=True)
class Crossing:
    frequency: float
    margin: float


def crossings(frequency, ratio):
    """Every 0 dB crossing of a return ratio, with its phase margin.

    The margin is the angle between T and -1 at the crossing, 180 degrees less
    the magnitude of T's phase wrapped to +-180 degrees, so that a crossing of
    the slow loops, where T leads, is judged like one where it lags.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio)
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise LoopError("the return ratio has fewer than two points")
    level = np.log10(np.abs(ratio))
    if not np.all(np.isfinite(level)):
        raise LoopError("the return ratio has a zero or non-finite value")
    found = []
    for index in range(len(frequency) - 1):
        if (level[index] > 0) == (level[index + 1] > 0):
            continue
        share = level[index] / (level[index] - level[index + 1])
        logs = np.log10(frequency[index:index + 2])
        phases = np.unwrap(np.angle(ratio[index:index + 2]))
        phase = phases[0] + share * (phases[1] - phases[0])
        wrapped = math.degrees(math.remainder(phase, 2 * math.pi))
        found.append(Crossing(float(10 ** (logs[0] + share * (logs[1] - logs[0]))), 180 - abs(wrapped)))
    if not found:
        raise LoopError("the return ratio does not cross 0 dB within the sweep")
    return found


def worst_margin(found):
    if not found:
        raise LoopError("no crossing to judge")
    return min(found, key=lambda crossing: crossing.margin)


# Figures of the AC deck

def sweep_tables(text, groups):
    """Complex tables of one sweep each, which must share one frequency axis."""
    frequency, values = None, {}
    for names in groups:
        axis, table = complex_table(text, names, SWEEP_POINTS)
        if frequency is not None and not np.allclose(axis, frequency, rtol=1e-6, atol=0):
            raise LoopError(f"the {names[0]} table has another frequency axis")
        frequency = axis
        values.update(table)
    return frequency, values


def zout_figures(text):
    """Z_out magnitude in ohm at the Z_out frequencies."""
    frequency, values = sweep_tables(text, [["zout_v", "zout_i"]])
    impedance = output_impedance(values["zout_v"], values["zout_i"])
    return {name: magnitude_at(frequency, impedance, target) for name, target in ZOUT_FREQUENCIES.items()}


def margin_figures(text):
    """Return ratio at the probe: crossings, the worst margin and T at the reference frequency."""
    frequency, values = sweep_tables(text, [["probe_ant", "probe_gate"], ["probe_i"]])
    ratio = return_ratio(values["probe_ant"], values["probe_gate"], values["probe_i"])
    found = crossings(frequency, ratio)
    figures = {"loop_gain_1meg_db": 20 * math.log10(magnitude_at(frequency, ratio, REFERENCE_FREQUENCY)),
               "loop_phase_1meg_deg": math.degrees(np.angle(ratio[np.argmin(abs(frequency - REFERENCE_FREQUENCY))])),
               "crossings": len(found),
               "phase_margin_deg": worst_margin(found).margin}
    for number, crossing in enumerate(found, start=1):
        figures[f"crossing_{number}_hz"] = crossing.frequency
        figures[f"crossing_{number}_margin_deg"] = crossing.margin
    return figures


def ac_figures(text):
    """Every figure of one AC deck's log."""
    operating = spice.figures(text, required=tuple(OPERATING_POINT))
    if operating["reference"] < 0.9:
        raise LoopError(f"the reference is at {operating['reference']:g} of its level at the operating point")
    figures = dict(operating)
    figures["pseudo_current_pa"] = pseudo_current(operating["pbias_v"] - operating["ant_v"]) * 1e12
    figures["pseudo_resistance_gohm"] = pseudo_resistance(operating["pbias_v"] - operating["ant_v"]) * 1e-9

    # Gain and band at the chosen code, gain at the middle code
    frequency, values = sweep_tables(text, [["middle"], ["gain"]])
    gain_db, low, high = band(frequency, values["gain"])
    figures.update({
        "gain_1meg_db": gain_db,
        "gain_1meg_middle_db": 20 * math.log10(magnitude_at(frequency, values["middle"], REFERENCE_FREQUENCY)),
        "gain_100k_db": 20 * math.log10(magnitude_at(frequency, values["gain"], TONE_FREQUENCY)),
        "f_low_khz": low * 1e-3,
        "f_high_mhz": high * 1e-6,
    })
    figures.update(zout_figures(text))
    figures.update(margin_figures(text))
    return figures


# Figures of the start-up deck

@dataclass(frozen=True)
class Settling:
    first: float
    final: float


def check_trace(time, *traces):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise LoopError("the time axis is empty, too short or not rising")
    for trace in traces:
        if len(trace) != len(time) or not np.all(np.isfinite(trace)):
            raise LoopError("a trace does not match the time axis or has a non-finite value")
    return time


def settling(time, supply, out, vdd, supply_target, ramp=RAMP):
    """Times after the ramp at which the supply current is within the band of its
    operating-point value and out lies between the margins to the rails: first,
    and from when on it stays so to the end (infinite if it does not)."""
    time = check_trace(time, supply, out)
    if not (supply_target > 0 and vdd > 2 * RAIL_MARGIN):
        raise LoopError(f"cannot judge settling on {supply_target} A and vdd = {vdd} V")
    inside = ((np.abs(np.asarray(supply) / supply_target - 1) <= SUPPLY_BAND)
              & (np.asarray(out) >= RAIL_MARGIN) & (np.asarray(out) <= vdd - RAIL_MARGIN))
    after = time >= ramp
    entered = np.flatnonzero(inside & after)
    if not len(entered):
        return Settling(math.inf, math.inf)
    first = time[entered[0]] - ramp
    if not inside[-1]:
        return Settling(first, math.inf)
    outside = np.flatnonzero(~inside & after)
    final = time[outside[-1] + 1] - ramp if len(outside) else 0.0
    return Settling(first, final)


def release_time(time, hold, ramp=RAMP):
    """Time after the ramp at which the gates are released, infinite if never."""
    time = check_trace(time, hold)
    released = np.flatnonzero((np.asarray(hold) < 0.5) & (time >= ramp))
    return time[released[0]] - ramp if len(released) else math.inf


def drift(time, values, window=DRIFT_WINDOW):
    """Slope per millisecond of a straight line fitted to the last window of a trace."""
    time = check_trace(time, values)
    inside = time >= time[-1] - window
    if inside.sum() < 3 or time[-1] - time[0] < window:
        raise LoopError(f"the trace is shorter than the drift window of {window * 1e3:g} ms")
    slope = np.polyfit(time[inside], np.asarray(values)[inside], 1)[0]
    return float(slope * 1e-3)


def tone_amplitude(time, values, frequency=TONE_FREQUENCY, window=TONE_WINDOW):
    """Amplitude of a tone over the last window, fitted with an offset and a slope."""
    time = check_trace(time, values)
    inside = time >= time[-1] - window
    if time[-1] - time[0] < window or frequency * window < 5 or inside.sum() < 10 * frequency * window:
        raise LoopError(f"the trace cannot resolve {frequency:g} Hz over {window * 1e3:g} ms")
    t = time[inside]
    basis = np.column_stack([np.sin(2 * math.pi * frequency * t), np.cos(2 * math.pi * frequency * t),
                             np.ones_like(t), t - t[0]])
    coefficients = np.linalg.lstsq(basis, np.asarray(values)[inside], rcond=None)[0]
    return float(math.hypot(coefficients[0], coefficients[1]))


def startup_figures(text, operating, vdd):
    """Figures of one start-up log against the operating point of the same corner."""
    table = read_table(text, list(TRACES), TIME_POINTS)
    time = table["time"]
    settled = settling(time, table["supply_ma"], table["out_v"], vdd, operating["supply_ma"])
    released = release_time(time, table["hold_v"])
    figures = {"settle_us": settled.final * 1e6, "first_settle_us": settled.first * 1e6,
               "release_us": released * 1e6}

    # Compare with the operating point at the release and at the end
    ant_error = (table["ant_v"] - operating["ant_v"]) * 1e3
    input_error = (table["input_ma"] / operating["input_ma"] - 1) * 100
    if math.isfinite(released):
        index = int(np.searchsorted(time, released + RAMP))
        figures["ant_release_error_mv"] = float(ant_error[index])
        figures["input_release_error_pct"] = float(input_error[index])
    figures.update({
        "ant_end_error_mv": float(ant_error[-1]),
        "input_end_error_pct": float(input_error[-1]),
        "supply_end_error_pct": float((table["supply_ma"][-1] / operating["supply_ma"] - 1) * 100),
        "out_end_v": float(table["out_v"][-1]),
        "ant_drift_mv_per_ms": drift(time, ant_error),
        "input_drift_pct_per_ms": drift(time, input_error),
        "out_drift_mv_per_ms": drift(time, table["out_v"] * 1e3),
        "gain_100k_tran_db": 20 * math.log10(tone_amplitude(time, table["load_v"]) / TONE_AMPLITUDE),
    })
    return figures


# Runs

def parameter_figures(loop):
    """Behavioural parameters of one run, as figures of the table."""
    return {
        "temp_c": loop.corner.temp_c,
        "vdd_v": loop.corner.vdd,
        "res_scale": loop.corner.res_scale,
        "cap_scale": loop.corner.cap_scale,
        "trim_code": loop.trim_code,
        "gm1_ms": loop.gm_first * 1e3,
        "c_input_pf": loop.c_input * 1e12,
        "c_feedback_pf": loop.c_feedback * loop.trim * 1e12,
        "c_replica_pf": loop.c_replica * loop.trim * 1e12,
        "c_comp_pf": loop.c_comp * 1e12,
        "leakage_pa": loop.leakage * 1e12,
        "design_current_ma": loop.i_design * 1e3,
    }


def undercompensated(loop):
    """The loop with a fraction of its Miller capacitor."""
    return replace(loop, c_comp=loop.c_comp / UNDERCOMPENSATION)


def run_name(loop, kind):
    return f"{loop.termination}_{loop.corner.name}_{kind}"


def designs(corner_names=CORNERS, terminations=TERMINATIONS):
    """Every termination at every corner, each at the trim code nearest 0 dB."""
    corners, r_load, _ = read_limits()
    stages, currents = input_stages()
    loops = []
    for termination in terminations:
        for name in corner_names:
            if name not in corners:
                raise LoopError(f"the limits have no corner {name}")
            loop = design(termination, corners[name], stages[termination], currents, r_load)
            loops.append(replace(loop, trim_code=trim_code(loop)))
    return loops


def measure(loops, root=RUNS, workers=WORKERS, report=print):
    """Run the AC, under-compensated and start-up decks of every loop; figures by
    (termination, corner)."""
    if not 1 <= workers <= WORKERS:
        raise LoopError(f"{workers} workers asked for, at most {WORKERS} allowed")
    jobs = []
    for loop in loops:
        jobs += [(run_name(loop, "ac"), ac_deck(loop)),
                 (run_name(loop, "undercompensated"), ac_deck(undercompensated(loop))),
                 (run_name(loop, "startup"), startup_deck(loop))]
    report(f"loop: {len(jobs)} runs on {workers} workers in {root}")
    outputs = spice.run_many(jobs, root, workers)

    results = {}
    for loop in loops:
        figures = parameter_figures(loop)
        figures.update(ac_figures(outputs[run_name(loop, "ac")]))
        under = margin_figures(outputs[run_name(loop, "undercompensated")])
        figures["undercompensated_margin_deg"] = under["phase_margin_deg"]
        figures.update(startup_figures(outputs[run_name(loop, "startup")], figures, loop.corner.vdd))
        results[(loop.termination, loop.corner.name)] = figures
        report(f"loop: {loop.termination} termination at {loop.corner.name}")
        for name, value in figures.items():
            report(f"{name} = {value:.6g}")
    return results


# Table

COLUMNS = ("termination", "corner", "figure", "value")
FIGURE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
TIME_FIGURES = ("settle_us", "first_settle_us", "release_us")
REQUIRED = ("gain_1meg_db", "gain_1meg_middle_db", "f_low_khz", "f_high_mhz", *ZOUT_FREQUENCIES,
            "phase_margin_deg", "crossings", "undercompensated_margin_deg", "out_v", "out_error_mv",
            *TIME_FIGURES, "ant_end_error_mv", "input_end_error_pct", "ant_drift_mv_per_ms",
            "input_drift_pct_per_ms")


def write_table(results, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by {generator}; do not edit\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (termination, corner), figures in results.items():
            for name, value in figures.items():
                writer.writerow([termination, corner, name, f"{value:.6g}"])


def read_table_file(path):
    """Figures by (termination, corner) of a loop table; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith(f"# Generated by {GENERATOR}"):
        raise LoopError(f"{path}: the first line does not name {GENERATOR}")
    reader = csv.reader(lines[1:])
    if tuple(next(reader, ())) != COLUMNS:
        raise LoopError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    results = {}
    for number, record in enumerate(reader, start=3):
        if len(record) != len(COLUMNS):
            raise LoopError(f"{path}: row {number} is garbled")
        termination, corner, name, text = record
        if termination not in TERMINATIONS or corner not in CORNERS or not FIGURE_NAME.match(name):
            raise LoopError(f"{path}: row {number} names {termination}, {corner}, {name}")
        try:
            value = float(text)
        except ValueError as error:
            raise LoopError(f"{path}: row {number} is garbled: {text!r}") from error
        if math.isnan(value) or (math.isinf(value) and not (name in TIME_FIGURES and value > 0)):
            raise LoopError(f"{path}: row {number} has {name} = {text}")
        figures = results.setdefault((termination, corner), {})
        if name in figures:
            raise LoopError(f"{path}: row {number} repeats {name} of {termination} at {corner}")
        figures[name] = value
    for termination in TERMINATIONS:
        for corner in CORNERS:
            missing = [name for name in REQUIRED if name not in results.get((termination, corner), {})]
            if missing:
                raise LoopError(f"{path}: {termination} at {corner} has no {', '.join(missing)}")
    return results


# Document table

DOC_ROWS = (
    ("gain_1meg_db", "Gain at 1 MHz, chosen code (dB)", "{:.2f}"),
    ("gain_1meg_middle_db", "Gain at 1 MHz, middle code (dB)", "{:.2f}"),
    ("trim_code", "Trim code", "{:.0f}"),
    ("f_low_khz", "Lower -3 dB frequency (kHz)", "{:.2f}"),
    ("f_high_mhz", "Upper -3 dB frequency (MHz)", "{:.1f}"),
    ("zout_10k_ohm", "Z_out at 10 kHz (ohm)", "{:.0f}"),
    ("zout_1meg_ohm", "Z_out at 1 MHz (ohm)", "{:.0f}"),
    ("zout_30meg_ohm", "Z_out at 30 MHz (ohm)", "{:.0f}"),
    ("loop_gain_1meg_db", "Return ratio at 1 MHz (dB)", "{:.1f}"),
    ("phase_margin_deg", "Least phase margin (deg)", "{:.1f}"),
    ("undercompensated_margin_deg", f"Least margin with C_c/{UNDERCOMPENSATION} (deg)", "{:.1f}"),
    ("out_error_mv", "out less vdd/2 at rest (mV)", "{:.3f}"),
    ("pseudo_resistance_gohm", "Pseudo-resistor at rest (GOhm)", "{:.2f}"),
    ("first_settle_us", "First settled after the ramp (us)", "{:.0f}"),
    ("release_us", "Gates released after the ramp (us)", "{:.0f}"),
    ("settle_us", "Settled to the end of the run (us)", "{:.0f}"),
    ("ant_end_error_mv", "V(ant) less rest at 1.5 ms (mV)", "{:.2f}"),
    ("input_end_error_pct", "Input current off rest at 1.5 ms (%)", "{:.2f}"),
    ("supply_end_error_pct", "Supply current off rest at 1.5 ms (%)", "{:.2f}"),
    ("ant_drift_mv_per_ms", "V(ant) drift, last 0.5 ms (mV/ms)", "{:.3f}"),
    ("input_drift_pct_per_ms", "Input current drift, last 0.5 ms (%/ms)", "{:.3f}"),
    ("out_drift_mv_per_ms", "out drift, last 0.5 ms (mV/ms)", "{:.2f}"),
    ("gain_100k_db", "Gain at 100 kHz, AC (dB)", "{:.3f}"),
    ("gain_100k_tran_db", "Gain at 100 kHz, start-up tone (dB)", "{:.3f}"),
)


def format_value(template, value):
    return "not settled" if math.isinf(value) else template.format(value)


def crossing_text(figures):
    count = int(figures["crossings"])
    return "; ".join(f"{figures[f'crossing_{number}_hz']:.3g} Hz: {figures[f'crossing_{number}_margin_deg']:.1f}"
                     for number in range(1, count + 1))


def doc_tables(results, source):
    """The generated table of doc/sizing.rst, from the figures of a loop table."""
    keys = [(termination, corner) for termination in TERMINATIONS for corner in CORNERS]
    lines = [f".. Generated by {GENERATOR} from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure"]
    lines += [f"     - {termination}, {corner}" for termination, corner in keys]
    for name, label, template in DOC_ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {format_value(template, results[key][name])}" for key in keys]
    lines.append("   * - Crossings (frequency: margin in deg)")
    lines += [f"     - {crossing_text(results[key])}" for key in keys]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the behavioural loop of both terminations at the corners")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--doc", default=str(DOC_TABLES))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=min(WORKERS, os.cpu_count() or 1))
    arguments = parser.parse_args()
    generator = " ".join([GENERATOR, *sys.argv[1:]])
    try:
        results = measure(designs(), arguments.runs, arguments.workers)
    except (LoopError, ValueError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    write_table(results, arguments.out, generator)
    print(f"loop: wrote the figures of {len(results)} terminations and corners to {arguments.out}")

    # Render the document table from the file just written, as the test does
    out = Path(arguments.out).resolve()
    source = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    Path(arguments.doc).write_text(doc_tables(read_table_file(arguments.out), source))
    print(f"loop: wrote {arguments.doc}")


if __name__ == "__main__":
    main()
