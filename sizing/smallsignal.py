# Gain, output impedance and crossover against the hand figures

import argparse
import math
import sys

from . import operating, spice
from .antenna import antenna_capacitance

ROOT = operating.ROOT
BENCHES = ROOT / "benches"
RUN_FOLDER = ROOT / "build" / "sizing" / "smallsignal"

# Typical MIM capacitance of the kit, per area (F/um^2) and per edge length (F/um)
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18

# Typical rppd of the kit: sheet resistance, width offset (um) and head resistance per end (ohm um)
SHEET_RPPD = operating.SHEET_RPPD
RPPD_WIDTH_OFFSET = 0.006
RPPD_HEAD = 35.0

# Receiver load
LOAD = 500.0

# Largest differences between a bench figure and its hand figure
GAIN_TOLERANCE_DB = 0.5
ZOUT_TOLERANCE = 0.1
CROSSOVER_TOLERANCE = 0.3

HandCheckError = operating.HandCheckError


def mim(netlist, name):
    """Capacitance of one cap_cmim instance with its multiplier, in F."""
    _, sizes = operating.instance(netlist, name)
    unit = MIM_AREA * sizes["w"] * sizes["l"] + MIM_EDGE * 2 * (sizes["w"] + sizes["l"])
    return unit * sizes["m"]


def rppd(netlist, name):
    """Resistance of one rppd instance, in ohm."""
    _, sizes = operating.instance(netlist, name)
    width = sizes["w"] + RPPD_WIDTH_OFFSET
    return (SHEET_RPPD * sizes["l"] / width + 2 * RPPD_HEAD / sizes["w"]) / sizes["m"]


def feedback_capacitance(netlist, code):
    """C_f of a trim code: the fixed array and every trim unit whose bit is set."""
    if not 0 <= code <= 15 or code != int(code):
        raise HandCheckError(f"trim code {code} is not a 4-bit code")
    total = mim(netlist, "XCf")
    for bit in range(4):
        if int(code) >> bit & 1:
            total += mim(netlist, f"XCt{bit}")
    return total


def output_resistance(netlist):
    return rppd(netlist, "XRb1") + rppd(netlist, "XRb2")


def gain_db(netlist, code, antenna=None):
    """EMF-to-load gain C_A R_L / (C_f (R_b + R_L)), in dB."""
    antenna = antenna or antenna_capacitance()
    resistor = output_resistance(netlist)
    return 20 * math.log10(antenna * LOAD / (feedback_capacitance(netlist, code) * (resistor + LOAD)))


def unity_gain_hz(netlist, code, operating_point, antenna=None):
    """Crossover of the loop taken as an integrator: beta gm / (2 pi C_c), derated by the output stage."""
    antenna = antenna or antenna_capacitance()
    for name in ("gm_n_ms", "gm_p_ms", "cgg_n_pf", "cgg_p_pf", "gm_on_ms", "gm_op_ms"):
        if name not in operating_point:
            raise HandCheckError(f"the operating point has no {name}")
        if not operating_point[name] > 0:
            raise HandCheckError(f"{name} is {operating_point[name]}")

    # Input stage, the PMOS gate coupled through XCc
    coupling = mim(netlist, "XCc")
    gate_p = operating_point["cgg_p_pf"] * 1e-12
    share = coupling / (coupling + gate_p)
    transconductance = (operating_point["gm_n_ms"] + share * operating_point["gm_p_ms"]) * 1e-3

    # Feedback factor at ant
    input_capacitance = operating_point["cgg_n_pf"] * 1e-12 + share * gate_p
    feedback = feedback_capacitance(netlist, code)
    beta = feedback / (antenna + feedback + input_capacitance)

    # Miller integrator, with the output stage's gain into R_b plus the load
    output_gain = (operating_point["gm_on_ms"] + operating_point["gm_op_ms"]) * 1e-3 * (output_resistance(netlist) + LOAD)
    miller = mim(netlist, "XCmp") + mim(netlist, "XCmn")
    return beta * transconductance / (2 * math.pi * miller) * output_gain / (1 + output_gain)


def compare(label, measured, hand, tolerance, in_db=False):
    """One comparison row; fails where the bench is further from the hand figure than the tolerance."""
    for value in (measured, hand):
        if not math.isfinite(value):
            raise HandCheckError(f"{label}: {value} is not a number")
    if in_db:
        difference = measured - hand
        if abs(difference) > tolerance:
            raise HandCheckError(f"{label}: {measured:.3f} dB against {hand:.3f} dB by hand, {difference:+.3f} dB apart")
        return difference
    try:
        return operating.compare(measured, hand, tolerance)
    except HandCheckError as error:
        raise HandCheckError(f"{label}: {error}") from error


def check(netlist, supply, ac, zout, loop):
    """Every comparison at one corner, as rows and failures."""
    for bench, figures in (("ac", ac), ("zout", zout), ("loop", loop)):
        if figures.get("trim_code") != supply.get("trim_code"):
            raise HandCheckError(f"the {bench} bench used code {figures.get('trim_code')} and the supply bench "
                                 f"{supply.get('trim_code')}")
    code = supply["trim_code"]
    try:
        measured_unity = 10 ** (loop["loop_gain_1meg_db"] / 20) * 1e6
        pairs = [
            ("gain at 1 MHz (dB)", ac["gain_1meg_db"], gain_db(netlist, code), GAIN_TOLERANCE_DB, True),
            ("Z_out at 1 MHz (ohm)", zout["zout_1meg_ohm"], output_resistance(netlist), ZOUT_TOLERANCE, False),
            ("crossover from |T| at 1 MHz (MHz)", measured_unity / 1e6,
             unity_gain_hz(netlist, code, supply) / 1e6, CROSSOVER_TOLERANCE, False),
        ]
    except KeyError as missing:
        raise HandCheckError(f"a bench printed no {missing}") from missing
    rows, failures = [], []
    for label, measured, hand, tolerance, in_db in pairs:
        try:
            score = compare(label, measured, hand, tolerance, in_db)
        except HandCheckError as error:
            failures.append(str(error))
            score = measured - hand if in_db else measured / hand
        rows.append((label, measured, hand, score))
    return rows, failures


def run_benches(netlist_path):
    """Supply, ac, zout and loop benches at tt on one netlist."""
    figures = {}
    for bench in ("supply", "ac", "zout", "loop"):
        print(f"smallsignal: running the {bench} bench at tt")
        deck = operating.supply_deck(netlist_path, BENCHES / f"{bench}.sp")
        figures[bench] = spice.figures(spice.run(deck, RUN_FOLDER / bench))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(operating.NETLIST))
    arguments = parser.parse_args(argv)
    netlist_path = operating.Path(arguments.netlist)
    if not netlist_path.exists():
        print(f"smallsignal: there is no netlist {netlist_path}; run make first")
        return 1
    figures = run_benches(netlist_path)
    rows, failures = check(netlist_path.read_text(), figures["supply"], figures["ac"], figures["zout"], figures["loop"])
    print(f"smallsignal: trim code {figures['supply']['trim_code']:.0f}")
    for label, measured, hand, score in rows:
        print(f"  {label:36s} bench {measured:10.4g}  hand {hand:10.4g}  {score:+.3f}" if "dB" in label
              else f"  {label:36s} bench {measured:10.4g}  hand {hand:10.4g}  ratio {score:.3f}")
    for failure in failures:
        print(f"smallsignal FAIL: {failure}")
    print("smallsignal PASS" if not failures else f"smallsignal FAIL: {len(failures)} of {len(rows)} comparisons")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
