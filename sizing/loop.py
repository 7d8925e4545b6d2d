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
from scipy import constants

from . import antenna, budget, devices, leakage, spice, tables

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
HOT = 125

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

# Settling band of the start-up row, the window of the drift fit and the moment of the input-current check
SUPPLY_BAND = 0.05
RAIL_MARGIN = 0.5
DRIFT_WINDOW = 0.5e-3
CHECK_TIME = 1e-3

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

# Pseudo-resistors: the kit's hv PMOS, source and n-well at far, drain at ant
# or rep; the diodes at the kit's minimum size, as in sizing/leakage.py
PSEUDO_W = 0.5
PSEUDO_L = 2.0
DIODE = leakage.DRAWN

# Drop from far to ant and rep: 0.1 V for saturation and 0.1 V for ant off rep
DROP = 0.2

# Subthreshold slope factor of the pseudo-resistor at 125 C, from a one-off
# gate sweep of the kit model, for the hand placement of the slow loop
PSEUDO_SLOPE = 1.65

# Replica: its node's capacitance, and a PI gate loop whose proportional gain
# sets a crossing near 25 kHz at -40 C; the source-gate voltage stays under 1.2 V
C_REP = 1e-12
REPLICA_GAIN = 300.0
REPLICA_ZERO = 2e3
REPLICA_VSG = 1.2

# Gate filter of the main pseudo-resistor, bypassed while ant is precharged
F_FILTER = 1e3
C_FILTER = 1e-12
FILTER_BYPASS = 1e5

# Precharge switch from the buffered replica node into ant
R_PRECHARGE = 1e6

# Slow loop: proportional part crossing at 125 C, integral zero, reach of the correction
F_SLOW = 150.0
SLOW_ZERO = 1.0
SLOW_REACH = 0.05

# The slow integrator holds 100 times its share of the correction, so that the
# 10 mV knee of its clamp stays far outside the reach
SLOW_SCALE = 100.0

# Slow loops: servo band edge at typical gm1
F_SERVO = 2e3

# The servo injects at most 200 uA into the first stage's output node
SERVO_GM = 100e-6
SERVO_LIMIT = 200e-6

# While ant is precharged the servo injects 10 times harder (transconductance
# and limit, as 10 times its bias would give)
SERVO_BOOST = 10.0

# Integrator output current per unit of error, which scales the integrating capacitors
INTEGRATOR_GAIN = 1e-3

# Leak of every integrator, a DC gain of 1e4. With leaks of 1e9 ohm the operating
# point of the kit's pseudo-resistors at picoamperes did not converge at tt and
# ff_hot. The slow loop then leaves about 0.01 % of input-current error for
# every 10 mV of its correction.
INTEGRATOR_LEAK = 1e7

# Precharge release: input current within 1 %, out within 100 mV of vdd/2 and
# the reference up, all for 50 us; the switch then opens in about 1 us and stays open
RELEASE_CURRENT = 0.01
RELEASE_OUT = 0.1
RELEASE_REFERENCE = 0.98
DEBOUNCE = 50e-6
RELEASE_TIME = 1e-6

# Bench mismatch of the replica's leakage, in both signs
MISMATCH = 0.2
MISMATCH_CORNERS = ("ss_cold", "ff_hot")

# Run the start-up transients of the chosen termination only. With current
# feedback ngspice stalled at ff_hot about 45 us into the run, where the sense
# node's rise couples into ant through C_i.
STARTUP_TERMINATIONS = ("resistor",)

# Corners whose runs record the share of ngspice's gmin in the leakage
COLD_CORNERS = ("ss_cold",)

# Hint of the replica's source-gate voltage at the operating point, linear in
# temperature between 0.508 V at ss_cold and 0.255 V at ff_hot (one-off runs)
REPLICA_BIAS_GUESS = (0.447, -0.00153)

# ngspice's default gmin, whose share of the leakage the cold corners record
DEFAULT_GMIN = 1e-12
DECK_GMIN = 1e-14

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
    process: str = "tt"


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
    slow_gain: float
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
                                            PASSIVE_SCALE[entry["res"]], PASSIVE_SCALE[entry["cap"]],
                                            str(entry["process"]))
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

    # Place the servo at typical gm1 and nominal passives
    gm_typical = sum(row["gm_s"] for row in typical)
    c_total = (c_antenna + c_feedback * (2 if replicas else 1) + budget.C_PARASITIC
               + sum(row["cin_f"] for row in typical))
    servo_rate = 2 * math.pi * F_SERVO * gm_typical * c_feedback / c_total / SERVO_GM

    # Place the slow loop's proportional crossing at 125 C, where the
    # pseudo-resistor's transconductance is largest
    if HOT not in stage.rows or HOT not in currents:
        raise LoopError(f"the tables have no rows at {HOT} C")
    gm_hot = sum(row["gm_s"] for row in stage.rows[HOT])
    slow_gain = 2 * math.pi * F_SLOW * c_total / (pseudo_transconductance(currents[HOT][0], HOT)
                                                 * gm_hot / stage.current)

    # Bias the stage at the NMOS gate voltage
    nmos = next(row for row in rows if row["device"] == "nmos")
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
        slow_gain=slow_gain,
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


def thermal_voltage(temp_c):
    return constants.k * (temp_c + constants.zero_Celsius) / constants.e


def pseudo_transconductance(current, temp_c):
    """Gate transconductance of the pseudo-resistor in weak inversion at a current."""
    if not (current > 0 and temp_c > -constants.zero_Celsius):
        raise LoopError(f"no transconductance at {current:g} A and {temp_c:g} C")
    return current / (PSEUDO_SLOPE * thermal_voltage(temp_c))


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


def diode_lines(node, supply, sense):
    """The kit's dantenna from a node to vss and, where supply is given, its
    dpantenna to that supply, each behind a zero-volt source named after sense."""
    size = f"w={DIODE[0]:g}u l={DIODE[1]:g}u"
    lines = [f"V{sense}_n {node} {sense}_n dc 0", f"X{sense}_dantenna 0 {sense}_n dantenna {size}"]
    if supply:
        lines += [f"V{sense}_p {node} {sense}_p dc 0", f"X{sense}_dpantenna {sense}_p {supply} dpantenna {size}"]
    return lines


def pseudo_line(name, drain, gate, source):
    return f"X{name} {drain} {gate} {source} {source} sg13_hv_pmos w={PSEUDO_W:g}u l={PSEUDO_L:g}u ng=1"


def model_lines(loop):
    corner = loop.corner
    return [
        f".lib {spice.MODELS}/cornerMOShv.lib mos_{corner.process}",
        "* The kit's diode corners change only the Schottky diode",
        f".lib {spice.MODELS}/cornerDIO.lib dio_tt",
        f".temp {corner.temp_c:g}",
        "* Keep gmin near a hundredth of the leakage at -40 C, because the default 1e-12 S",
        "* across the dpantenna would cancel the whole leakage at ant there; 1e-15 S does not converge",
        f".option gmin={DECK_GMIN:g}",
    ]


def netlist(loop, startup, mismatch=0.0):
    """Circuit of the controller, the pseudo-resistor with its replica bias,
    the termination and the load.

    With startup, the supply ramps and ant is precharged from the replica node
    until the release condition holds; otherwise the supply is at its level and
    the switch is open.
    """
    feedback = loop.r_sense > 0
    trim = loop.trim
    vdd = loop.corner.vdd
    far = loop.v_gate + DROP
    boost = "(1 + {0:g}*v(closed))"
    lines = [
        *model_lines(loop),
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
        *diode_lines("ant", "vdd", "diode"),
        "Vprobe ant gate dc 0 ac 0",
        "Iprobe 0 ant dc 0 ac 0",
        f"Cinput gate 0 {loop.c_input:.7g}",
        f"Cfeedback drive ant {loop.c_feedback * trim:.7g}",
        "",
        "* Far end at the input stage's design level plus the drop, ramped with the reference",
        f"Bfar far 0 V = v(ref)*{far:.6g}",
        "",
        "* Leakage replica: the replica pseudo-resistor into a dantenna at rep",
        pseudo_line("replica", "rep", "replica_gate", "far"),
        "* Give the replica the dpantenna too, so that it also copies ngspice's gmin shunts at ant",
        *diode_lines("rep", "vdd", "replica"),
        f"Crep rep 0 {C_REP:g}",
        "* Bench source that puts the replica's leakage off by a share of its dantenna's",
        f"Fmismatch rep 0 Vreplica_n {mismatch:g}",
        "",
        "* Replica gate loop: proportional and integral on rep less its level",
        f"Breplica_error replica_error 0 V = v(rep) - v(far) + {DROP:g}",
        (f"Breplica_integrator 0 replica_integral I = {-INTEGRATOR_GAIN:g}*v(replica_error)"
         f" - clamp(v(replica_integral), 0, {REPLICA_VSG:g}) - v(por)*v(replica_integral)"),
        f"Creplica_integral replica_integral 0 {INTEGRATOR_GAIN / (REPLICA_GAIN * 2 * math.pi * REPLICA_ZERO):.6g}",
        f"Rreplica_integral replica_integral 0 {INTEGRATOR_LEAK:g}",
        (f"Breplica_bias replica_bias 0 V = limit(v(replica_integral)"
         f" - {REPLICA_GAIN:g}*v(replica_error), {REPLICA_VSG:g})"),
        "Breplica_gate replica_gate 0 V = v(far) - v(replica_bias)",
        "",
        "* Gate filter, bypassed while ant is precharged",
        (f"Bfilter replica_bias filtered I = (v(replica_bias) - v(filtered))"
         f"*({2 * math.pi * F_FILTER * C_FILTER:.6g} + v(closed)/{FILTER_BYPASS:g})"),
        f"Cfilter filtered 0 {C_FILTER:g}",
        "",
        "* Main pseudo-resistor on the filtered replica bias and the slow loop's correction",
        "Bgate pseudo_gate 0 V = v(far) - v(filtered) + v(correction_in)",
        "Vpseudo far pseudo_source dc 0",
        pseudo_line("pseudo", "ant", "pseudo_gate", "pseudo_source"),
        "",
        "* Precharge of ant from the buffered replica node",
        "Bbuffer buffer 0 V = v(rep)",
        f"Bprecharge buffer ant I = v(closed)*(v(buffer) - v(ant))/{R_PRECHARGE:g}",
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
    slow_capacitor = INTEGRATOR_GAIN / (SLOW_SCALE * loop.slow_gain * 2 * math.pi * SLOW_ZERO)
    lines += [
        "* Servo on the output stage's node, injected into the first stage's output node",
        (f"Bservo 0 servo I = {INTEGRATOR_GAIN:g}*(v(drive) - v(vmid))"
         f" - clamp(v(servo), {-servo_range:g}, {servo_range:g}) - v(por)*v(servo)"),
        f"Cservo servo 0 {servo_capacitor:.6g}",
        f"Rservo servo 0 {INTEGRATOR_LEAK:g}",
        "Vservo_probe servo_in servo dc 0 ac 0",
        (f"Binject 0 first I = v(ref)*{SERVO_LIMIT:g}*{boost.format(SERVO_BOOST - 1)}"
         f"*tanh({SERVO_GM:g}*v(servo_in)/{SERVO_LIMIT:g})"),
        "",
        "* Slow loop: proportional and integral on the input-stage current, onto the main gate",
        f"Bslow_error slow_error 0 V = v(input_ma)/{1000 * loop.i_design:g} - v(ref)",
        (f"Bslow_integrator 0 slow_integral I = {INTEGRATOR_GAIN:g}*v(slow_error)"
         f" - clamp(v(slow_integral), {-SLOW_SCALE * SLOW_REACH:g}, {SLOW_SCALE * SLOW_REACH:g})"
         f" - v(por)*v(slow_integral)"),
        f"Cslow_integral slow_integral 0 {slow_capacitor:.6g}",
        f"Rslow_integral slow_integral 0 {INTEGRATOR_LEAK:g}",
        (f"Bcorrection correction 0 V = {SLOW_REACH:g}"
         f"*tanh(({loop.slow_gain:.6g}*v(slow_error) + v(slow_integral)/{SLOW_SCALE:g})/{SLOW_REACH:g})"),
        "Vslow_probe correction_in correction dc 0 ac 0",
        "",
    ]

    # Precharge latch
    if startup:
        condition = (f"onstep((v(ref) - {RELEASE_REFERENCE:g})/0.005)"
                     f"*onstep(({RELEASE_CURRENT:g} - abs(v(input_ma)/{1000 * loop.i_design:g} - 1))/0.001)"
                     f"*onstep(({RELEASE_OUT:g} - abs(v(drive) - v(vmid)))/0.01)")
        held = "onstep((v(closed) - 0.5)/0.05)"
        due = "onstep((v(timer) - 1)/0.02)"
        lines += [
            "* Precharge latch: set at power-up, cleared once the condition has held for the debounce time",
            f"Bcondition condition 0 V = {condition}",
            (f"Btimer 0 timer I = 1n*(v(condition)/{DEBOUNCE:g}"
             f" - (1 - v(condition) + v(por))*v(timer)/{RELEASE_TIME:g})"),
            "Ctimer timer 0 1n",
            (f"Bclosed 0 closed I = 1n*((v(por) + {held}*(1 - {due}))*(1 - v(closed))"
             f" - ({due} + 1 - {held})*v(closed))/{RELEASE_TIME:g}"),
            "Cclosed closed 0 1n",
        ]
    else:
        lines += ["* Precharge switch open", "Vclosed closed 0 dc 0"]
    return "\n".join(lines) + "\n"


PRINT_SETUP = "set width=1000\nset height=100000\nset numdgt=8"
SWEEP = f"ac dec {SWEEP_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
OPERATING_POINT = {
    "out_v": "v(out)",
    "out_error_mv": "1000*(v(out) - v(vdd)/2)",
    "drive_v": "v(drive)",
    "ant_v": "v(ant)",
    "input_ma": "v(input_ma)",
    "supply_ma": "-1000*i(vdd)",
    "reference": "v(ref)",
    "far_v": "v(far)",
    "rep_v": "v(rep)",
    "replica_drop_mv": "1000*(v(far) - v(rep))",
    "replica_bias_mv": "1000*v(replica_bias)",
    "gate_bias_mv": "1000*(v(far) - v(pseudo_gate))",
    "correction_mv": "1000*v(correction)",
    "diode_current_pa": "1e12*(i(vdiode_n) + i(vdiode_p))",
    "pseudo_current_pa": "1e12*i(vpseudo)",
    "pseudo_gm_ns": "1e9*@n.xpseudo.nsg13_hv_pmos[gm]",
    "pseudo_gds_ns": "1e9*@n.xpseudo.nsg13_hv_pmos[gds]",
}

# Vector prefix of the injections with the switch closed, short because ngspice
# prints only 15 characters of a column name
CLOSED_VECTORS = "c_"

# Figures of the operating point with the precharge switch closed
CLOSED_POINT = {"ant_v": "v(ant)", "input_ma": "v(input_ma)", "out_v": "v(out)"}

# Figures of the operating point with the replica's leakage off in either sign
MISMATCH_POINT = {"correction_mv": "1000*v(correction)", "ant_v": "v(ant)", "input_ma": "v(input_ma)"}
MISMATCH_SIGNS = {"low": -1, "high": +1}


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


def echo_lines(figures, prefix=""):
    return "\n".join(f"let {prefix}{name} = {expression}\necho \"{prefix}{name} = $&{prefix}{name}\""
                     for name, expression in figures.items())


def injection_analysis(prefix):
    """Control lines of the voltage injections that break the servo and the slow
    loop at their corrections, one after the other."""
    lines = []
    for loop_name, source, output, injected in (("servo", "vservo_probe", "v(servo)", "v(servo_in)"),
                                                ("slow", "vslow_probe", "v(correction)", "v(correction_in)")):
        name = f"{prefix}{loop_name}"
        lines += [f"alter {source} acmag = 1", SWEEP, complex_print(f"{name}_out", output),
                  complex_print(f"{name}_in", injected), f"print {name}_out_re {name}_out_im {name}_in_re {name}_in_im",
                  f"alter {source} acmag = 0"]
    return "\n".join(lines)


def nodeset_line(loop, correction=0.0):
    """Hints for the operating point near rest, where every integrator is at balance."""
    vdd = loop.corner.vdd
    bias = REPLICA_BIAS_GUESS[0] + REPLICA_BIAS_GUESS[1] * loop.corner.temp_c
    integral = SLOW_SCALE * SLOW_REACH * math.atanh(correction / SLOW_REACH)
    return (f".nodeset v(ant)={loop.v_gate:.6g} v(gate)={loop.v_gate:.6g} v(rep)={loop.v_gate:.6g}"
            f" v(buffer)={loop.v_gate:.6g} v(far)={loop.v_gate + DROP:.6g} v(replica_integral)={bias:.4g}"
            f" v(replica_bias)={bias:.4g} v(filtered)={bias:.4g}"
            f" v(pseudo_gate)={loop.v_gate + DROP - bias + correction:.4g}"
            f" v(slow_integral)={integral:.4g} v(correction)={correction:.4g}"
            f" v(first)={vdd / 2:g} v(drive)={vdd / 2:g} v(input_ma)={loop.i_design * 1e3:g}")


def ac_deck(loop):
    """Deck of the operating point, the gain at the middle and the chosen trim code,
    Z_out, both injections of the loop probe, and the injections that break the
    servo and the slow loop."""
    middle = replace(loop, trim_code=TRIM_MIDDLE)
    trim_lines = [f"alter cfeedback = {loop.c_feedback * loop.trim:.7g}"]
    if loop.c_replica > 0:
        trim_lines.append(f"alter creplica = {loop.c_replica * loop.trim:.7g}")
    return f"""* Behavioural loop of the preamplifier, {loop.termination} termination at {loop.corner.name}
{netlist(middle, startup=False)}
{nodeset_line(loop)}
.control
{PRINT_SETUP}
op
{echo_lines(OPERATING_POINT)}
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
alter iprobe acmag = 0
{injection_analysis("")}
.endc
.end
"""


def closed_deck(loop):
    """Deck of the servo and slow-loop injections with the precharge switch closed.

    The closed switch gets its own deck, because an alter of the switch followed
    by a second operating point did not converge.
    """
    text = netlist(loop, startup=False).replace("Vclosed closed 0 dc 0", "Vclosed closed 0 dc 1")
    return f"""* Behavioural loop of the preamplifier with the precharge switch closed, {loop.termination} termination at {loop.corner.name}
{text}
{nodeset_line(loop)}
.control
{PRINT_SETUP}
op
{echo_lines(CLOSED_POINT, "closed_")}
{injection_analysis(CLOSED_VECTORS)}
.endc
.end
"""


def mismatch_deck(loop, sign_name, correction=0.0):
    """Deck of the operating point with the replica's leakage off by the bench share."""
    share = MISMATCH_SIGNS[sign_name] * MISMATCH
    return f"""* Behavioural loop of the preamplifier with the replica's leakage {sign_name}, {loop.termination} termination at {loop.corner.name}
{netlist(loop, startup=False, mismatch=share)}
{nodeset_line(loop, correction)}
.control
{PRINT_SETUP}
op
{echo_lines(MISMATCH_POINT, f"mismatch_{sign_name}_")}
.endc
.end
"""


TRACES = {
    "supply_ma": "-1000*i(vdd)",
    "out_v": "v(out)",
    "ant_v": "v(ant)",
    "input_ma": "v(input_ma)",
    "closed_v": "v(closed)",
    "load_v": "v(load)",
    "rep_v": "v(rep)",
    "correction_mv": "1000*v(correction)",
}


def startup_deck(loop, mismatch=0.0):
    """Deck of the start-up transient, printed on a uniform time grid, with the
    replica's leakage off by a share of its dantenna's."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in TRACES.items())
    title = f", replica leakage {mismatch:+.0%}" if mismatch else ""
    return f"""* Start-up of the behavioural loop, {loop.termination} termination at {loop.corner.name}{title}
{netlist(loop, startup=True, mismatch=mismatch)}
* Hold the current tolerance far under the leakage, because the default of 1 pA
* stalled the run at a diode's internal node
.options method=gear abstol=1e-15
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


def read_table(text, columns, points, axis=None):
    """One printed table of a log, by its column names, as arrays keyed by name.

    The table must appear exactly once, have exactly the given number of rows in
    order, rising values in its first column and a number in every cell, so a
    truncated or garbled log fails.
    """
    lines = text.splitlines()
    axes = re.escape(axis) if axis else "frequency|time"
    header = re.compile(rf"^Index\s+({axes})\s+" + r"\s+".join(map(re.escape, columns)) + r"\s*$")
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
    if not (operating["pseudo_current_pa"] > 0 and operating["pseudo_gds_ns"] > 0):
        raise LoopError(f"the pseudo-resistor carries {operating['pseudo_current_pa']:g} pA "
                        f"with an output conductance of {operating['pseudo_gds_ns']:g} nS at rest")
    figures = dict(operating)
    figures["pseudo_resistance_gohm"] = 1 / operating["pseudo_gds_ns"]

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
    figures.update(injection_figures(text))
    return figures


# Bandwidths of the servo and the slow loop

INJECTED_LOOPS = ("servo", "slow")

# The slow loop must lie ten times under the servo in operation, and under it with the switch closed
SLOW_SEPARATION = 10.0


def bandwidth(frequency, ratio):
    """Highest 0 dB crossing of a return ratio, the least margin over its
    crossings and its largest magnitude in dB. Where the magnitude stays under
    1 the loop has no bandwidth, which gives 0 Hz and a margin of 180 degrees."""
    magnitude = np.abs(np.asarray(ratio))
    if len(magnitude) < 2 or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise LoopError("the return ratio is empty, zero or not finite")
    peak_db = 20 * math.log10(float(np.max(magnitude)))
    if np.max(magnitude) < 1:
        return 0.0, 180.0, peak_db
    found = crossings(frequency, ratio)
    return max(crossing.frequency for crossing in found), worst_margin(found).margin, peak_db


def injection_figures(text, vectors="", prefix=""):
    """Bandwidth, margin and peak of the servo and the slow loop, each broken at its own output."""
    figures = {}
    for name in INJECTED_LOOPS:
        vector, label = f"{vectors}{name}", f"{prefix}{name}"
        frequency, values = sweep_tables(text, [[f"{vector}_out", f"{vector}_in"]])
        ratio = -values[f"{vector}_out"] / values[f"{vector}_in"]
        crossing, margin, peak = bandwidth(frequency, ratio)
        figures.update({f"{label}_crossing_hz": crossing, f"{label}_margin_deg": margin,
                        f"{label}_peak_db": peak})
    return figures


def separated(slow_hz, servo_hz, factor):
    """True where the slow loop's bandwidth lies at least factor times under the servo's."""
    if not (math.isfinite(slow_hz) and slow_hz >= 0 and math.isfinite(servo_hz) and servo_hz > 0 and factor >= 1):
        raise LoopError(f"cannot compare a slow loop at {slow_hz} Hz with a servo at {servo_hz} Hz")
    return slow_hz * factor < servo_hz


def closed_figures(text):
    """Operating point and bandwidths with the precharge switch closed."""
    figures = spice.figures(text, required=tuple(f"closed_{name}" for name in CLOSED_POINT))
    figures.update(injection_figures(text, CLOSED_VECTORS, "closed_"))
    return figures


def mismatch_figures(text, sign_name, operating):
    """Slow-loop correction at rest with the replica's leakage off by the bench
    share, and the input current's error against the nominal operating point."""
    prefix = f"mismatch_{sign_name}_"
    values = spice.figures(text, required=tuple(f"{prefix}{name}" for name in MISMATCH_POINT))
    correction = values[f"{prefix}correction_mv"]
    if abs(correction) >= 0.95e3 * SLOW_REACH:
        raise LoopError(f"the slow loop's correction of {correction:.2f} mV with the replica {sign_name} "
                        f"lies at the edge of its {1e3 * SLOW_REACH:g} mV reach")
    return {f"correction_{sign_name}_mv": correction,
            f"input_{sign_name}_error_pct": (values[f"{prefix}input_ma"] / operating["input_ma"] - 1) * 100}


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


def release_time(time, closed, ramp=RAMP):
    """Time after the ramp at which the precharge switch opens, infinite if never."""
    time = check_trace(time, closed)
    released = np.flatnonzero((np.asarray(closed) < 0.5) & (time >= ramp))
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


def value_at(time, values, moment):
    """Value of a trace at a moment inside it, interpolated linearly."""
    time = check_trace(time, values)
    if not time[0] <= moment <= time[-1]:
        raise LoopError(f"{moment * 1e3:g} ms lies outside the trace")
    return float(np.interp(moment, time, values))


def startup_figures(text, operating, vdd, prefix=""):
    """Figures of one start-up log against the operating point of the same corner."""
    table = read_table(text, list(TRACES), TIME_POINTS)
    time = table["time"]
    settled = settling(time, table["supply_ma"], table["out_v"], vdd, operating["supply_ma"])
    released = release_time(time, table["closed_v"])
    figures = {"settle_us": settled.final * 1e6, "first_settle_us": settled.first * 1e6,
               "release_us": released * 1e6}

    # Compare with the operating point at the release, at 1 ms and at the end
    ant_error = (table["ant_v"] - operating["ant_v"]) * 1e3
    input_error = (table["input_ma"] / operating["input_ma"] - 1) * 100
    if math.isfinite(released):
        index = int(np.searchsorted(time, released + RAMP))
        figures["ant_release_error_mv"] = float(ant_error[index])
        figures["input_release_error_pct"] = float(input_error[index])
    figures.update({
        "input_1ms_error_pct": value_at(time, input_error, CHECK_TIME),
        "ant_end_error_mv": float(ant_error[-1]),
        "input_end_error_pct": float(input_error[-1]),
        "supply_end_error_pct": float((table["supply_ma"][-1] / operating["supply_ma"] - 1) * 100),
        "correction_end_mv": float(table["correction_mv"][-1]),
        "out_end_v": float(table["out_v"][-1]),
        "ant_drift_mv_per_ms": drift(time, ant_error),
        "input_drift_pct_per_ms": drift(time, input_error),
        "out_drift_mv_per_ms": drift(time, table["out_v"] * 1e3),
        "gain_100k_tran_db": 20 * math.log10(tone_amplitude(time, table["load_v"]) / TONE_AMPLITUDE),
    })
    return {f"{prefix}{name}": value for name, value in figures.items()}


# Share of ngspice's gmin in the leakage

GMIN_STEPS = {"model": 1e-30, "deck": DECK_GMIN, "default": DEFAULT_GMIN}


def gmin_deck(loop, v_ant, gmin):
    """Deck of the diodes at ant, at the operating level of ant, with one gmin."""
    return f"""* Diode leakage at ant with gmin = {gmin:g}, {loop.corner.name}
.lib {spice.MODELS}/cornerDIO.lib dio_tt
.temp {loop.corner.temp_c:g}
.option gmin={gmin:g}
Vdd vdd 0 dc {loop.corner.vdd:g}
Vant ant 0 dc {v_ant:.6g}
{chr(10).join(diode_lines("ant", "vdd", "diode"))}
.control
op
let dantenna_pa = 1e12*i(vdiode_n)
let dpantenna_pa = -1e12*i(vdiode_p)
echo "dantenna_pa = $&dantenna_pa"
echo "dpantenna_pa = $&dpantenna_pa"
.endc
.end
"""


def gmin_figures(texts):
    """Leakage at ant by gmin, and gmin's share in it, from the logs of GMIN_STEPS.

    The net leakage is the dantenna's less the dpantenna's, which flow in
    opposite directions at ant. Each share is the change from the model's own
    leakage over the model's net leakage, in percent.
    """
    if set(texts) != set(GMIN_STEPS):
        raise LoopError(f"the gmin runs are {sorted(texts)}, not {sorted(GMIN_STEPS)}")
    currents = {}
    for step, text in texts.items():
        values = spice.figures(text, required=("dantenna_pa", "dpantenna_pa"))
        currents[step] = (values["dantenna_pa"], values["dpantenna_pa"])
    model_net = currents["model"][0] - currents["model"][1]
    if not model_net > 0:
        raise LoopError(f"the diodes' model leakage at ant is {model_net:g} pA, not a current out of ant")
    figures = {"leakage_model_pa": model_net,
               "dantenna_default_gmin_share_pct": (currents["default"][0] / currents["model"][0] - 1) * 100}
    for step in ("deck", "default"):
        net = currents[step][0] - currents[step][1]
        figures[f"leakage_{step}_gmin_pa"] = net
        figures[f"{step}_gmin_share_pct"] = (net / model_net - 1) * 100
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
        "drop_v": DROP,
        "slow_gain": loop.slow_gain,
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
    """Run every deck of every loop; figures by (termination, corner).

    Each loop gets its AC deck, an under-compensated copy, the deck with the
    precharge switch closed, the operating point with the replica's leakage off
    in each sign and a start-up run. The mismatch corners also get a start-up
    run in each sign, and the cold corners the diode decks of the gmin share.
    """
    if not 1 <= workers <= WORKERS:
        raise LoopError(f"{workers} workers asked for, at most {WORKERS} allowed")
    jobs = []
    for loop in loops:
        jobs += [(run_name(loop, "ac"), ac_deck(loop)),
                 (run_name(loop, "undercompensated"), ac_deck(undercompensated(loop))),
                 (run_name(loop, "closed"), closed_deck(loop))]
        starts = loop.termination in STARTUP_TERMINATIONS
        if starts:
            jobs.append((run_name(loop, "startup"), startup_deck(loop)))
        for sign_name, sign in MISMATCH_SIGNS.items():
            jobs.append((run_name(loop, f"mismatch_{sign_name}"), mismatch_deck(loop, sign_name)))
            if starts and loop.corner.name in MISMATCH_CORNERS:
                jobs.append((run_name(loop, f"startup_{sign_name}"), startup_deck(loop, sign * MISMATCH)))
    report(f"loop: {len(jobs)} runs on {workers} workers in {root}")
    outputs = spice.run_many(jobs, root, workers)

    # Run the diode decks at the operating level of ant of every cold corner
    results = {}
    for loop in loops:
        results[(loop.termination, loop.corner.name)] = ac_figures(outputs[run_name(loop, "ac")])
    cold = [loop for loop in loops if loop.corner.name in COLD_CORNERS]
    jobs = [(run_name(loop, f"gmin_{step}"),
             gmin_deck(loop, results[(loop.termination, loop.corner.name)]["ant_v"], gmin))
            for loop in cold for step, gmin in GMIN_STEPS.items()]
    gmin_outputs = spice.run_many(jobs, root, workers) if jobs else {}

    for loop in loops:
        key = (loop.termination, loop.corner.name)
        operating = results[key]
        figures = parameter_figures(loop)
        figures.update(operating)
        under = margin_figures(outputs[run_name(loop, "undercompensated")])
        figures["undercompensated_margin_deg"] = under["phase_margin_deg"]
        figures.update(closed_figures(outputs[run_name(loop, "closed")]))
        starts = loop.termination in STARTUP_TERMINATIONS
        if starts:
            figures.update(startup_figures(outputs[run_name(loop, "startup")], operating, loop.corner.vdd))
        for sign_name in MISMATCH_SIGNS:
            figures.update(mismatch_figures(outputs[run_name(loop, f"mismatch_{sign_name}")], sign_name, operating))
            if starts and loop.corner.name in MISMATCH_CORNERS:
                figures.update(startup_figures(outputs[run_name(loop, f"startup_{sign_name}")], operating,
                                               loop.corner.vdd, prefix=f"{sign_name}_"))
        if loop in cold:
            figures.update(gmin_figures({step: gmin_outputs[run_name(loop, f"gmin_{step}")] for step in GMIN_STEPS}))
        figures["slow_under_servo"] = float(separated(figures["slow_crossing_hz"], figures["servo_crossing_hz"],
                                                      SLOW_SEPARATION))
        figures["closed_slow_under_servo"] = float(separated(figures["closed_slow_crossing_hz"],
                                                             figures["closed_servo_crossing_hz"], 1.0))
        results[key] = figures
        report(f"loop: {loop.termination} termination at {loop.corner.name}")
        for name, value in figures.items():
            report(f"{name} = {value:.6g}")
    return results


# Table

COLUMNS = ("termination", "corner", "figure", "value")
FIGURE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
STARTUP_TIMES = ("settle_us", "first_settle_us", "release_us")
TIME_FIGURES = STARTUP_TIMES + tuple(f"{sign}_{name}" for sign in MISMATCH_SIGNS for name in STARTUP_TIMES)
REQUIRED = ("gain_1meg_db", "gain_1meg_middle_db", "f_low_khz", "f_high_mhz", *ZOUT_FREQUENCIES,
            "phase_margin_deg", "crossings", "undercompensated_margin_deg", "out_v", "out_error_mv",
            "pseudo_current_pa", "pseudo_resistance_gohm", "replica_drop_mv", "gate_bias_mv",
            "servo_crossing_hz", "slow_crossing_hz", "slow_margin_deg", "closed_servo_crossing_hz",
            "closed_slow_crossing_hz", "slow_under_servo", "closed_slow_under_servo",
            *(f"correction_{sign}_mv" for sign in MISMATCH_SIGNS))
REQUIRED_STARTUP = (*STARTUP_TIMES, "ant_end_error_mv", "input_end_error_pct", "input_1ms_error_pct",
                    "ant_drift_mv_per_ms", "input_drift_pct_per_ms")
REQUIRED_MISMATCH = tuple(f"{sign}_{name}" for sign in MISMATCH_SIGNS
                          for name in (*STARTUP_TIMES, "ant_drift_mv_per_ms", "input_end_error_pct",
                                       "input_1ms_error_pct"))
REQUIRED_COLD = ("leakage_model_pa", "dantenna_default_gmin_share_pct", "deck_gmin_share_pct",
                 "default_gmin_share_pct")


def required(termination, corner):
    """Figures that the table must give for a termination at a corner."""
    names = REQUIRED
    if termination in STARTUP_TERMINATIONS:
        names += REQUIRED_STARTUP
        if corner in MISMATCH_CORNERS:
            names += REQUIRED_MISMATCH
    if corner in COLD_CORNERS:
        names += REQUIRED_COLD
    return names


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
    lines = tables.generated_lines(path, GENERATOR, LoopError)
    reader = csv.reader(lines)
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
            missing = [name for name in required(termination, corner) if name not in results.get((termination, corner), {})]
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
    ("pseudo_current_pa", "Pseudo-resistor current at rest (pA)", "{:.1f}"),
    ("pseudo_resistance_gohm", "Pseudo-resistor 1/g_ds at rest (GOhm)", "{:.0f}"),
    ("gate_bias_mv", "Pseudo-resistor source-gate voltage (mV)", "{:.1f}"),
    ("replica_drop_mv", "Replica drop far to rep (mV)", "{:.1f}"),
    ("correction_low_mv", "Slow-loop correction at rest, replica 20 % low (mV)", "{:.2f}"),
    ("correction_high_mv", "Slow-loop correction at rest, replica 20 % high (mV)", "{:.2f}"),
    ("servo_crossing_hz", "Servo crossing (Hz)", "{:.0f}"),
    ("slow_crossing_hz", "Slow-loop crossing (Hz)", "{:.3g}"),
    ("slow_margin_deg", "Slow-loop least margin (deg)", "{:.1f}"),
    ("closed_servo_crossing_hz", "Servo crossing, switch closed (Hz)", "{:.0f}"),
    ("closed_slow_crossing_hz", "Slow-loop crossing, switch closed (Hz)", "{:.3g}"),
    ("release_us", "Switch opened after the ramp (us)", "{:.0f}"),
    ("first_settle_us", "First settled after the ramp (us)", "{:.0f}"),
    ("settle_us", "Settled to the end of the run (us)", "{:.0f}"),
    ("input_1ms_error_pct", "Input current off rest at 1 ms (%)", "{:.3f}"),
    ("ant_end_error_mv", "V(ant) less rest at 1.5 ms (mV)", "{:.3f}"),
    ("input_end_error_pct", "Input current off rest at 1.5 ms (%)", "{:.3f}"),
    ("supply_end_error_pct", "Supply current off rest at 1.5 ms (%)", "{:.3f}"),
    ("ant_drift_mv_per_ms", "V(ant) drift, last 0.5 ms (mV/ms)", "{:.4f}"),
    ("input_drift_pct_per_ms", "Input current drift, last 0.5 ms (%/ms)", "{:.4f}"),
    ("out_drift_mv_per_ms", "out drift, last 0.5 ms (mV/ms)", "{:.3f}"),
    ("low_release_us", "Replica 20 % low: switch opened (us)", "{:.0f}"),
    ("low_settle_us", "Replica 20 % low: settled (us)", "{:.0f}"),
    ("low_input_1ms_error_pct", "Replica 20 % low: input current off at 1 ms (%)", "{:.3f}"),
    ("low_input_end_error_pct", "Replica 20 % low: input current off at 1.5 ms (%)", "{:.3f}"),
    ("low_ant_drift_mv_per_ms", "Replica 20 % low: V(ant) drift (mV/ms)", "{:.4f}"),
    ("high_release_us", "Replica 20 % high: switch opened (us)", "{:.0f}"),
    ("high_settle_us", "Replica 20 % high: settled (us)", "{:.0f}"),
    ("high_input_1ms_error_pct", "Replica 20 % high: input current off at 1 ms (%)", "{:.3f}"),
    ("high_input_end_error_pct", "Replica 20 % high: input current off at 1.5 ms (%)", "{:.3f}"),
    ("high_ant_drift_mv_per_ms", "Replica 20 % high: V(ant) drift (mV/ms)", "{:.4f}"),
    ("leakage_model_pa", "Diode leakage at ant, model (pA)", "{:.2f}"),
    ("dantenna_default_gmin_share_pct", "dantenna's own share of default gmin (%)", "{:.0f}"),
    ("deck_gmin_share_pct", "Net gmin share at the deck's 1e-14 S (%)", "{:.1f}"),
    ("default_gmin_share_pct", "Net gmin share at the default 1e-12 S (%)", "{:.0f}"),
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
        lines += [f"     - {format_value(template, results[key][name])}" if name in results[key] else "     - not run"
                  for key in keys]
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
