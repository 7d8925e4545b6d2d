# Operating point against the hand figures

import argparse
import re
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "preamp" / "preamp.spice"
BENCH = ROOT / "benches" / "supply.sp"
RUN_FOLDER = ROOT / "build" / "sizing" / "operating"

# Typical rppd sheet resistance of the kit, in ohm per square
SHEET_RPPD = 260.0

# Largest relative difference between a simulated figure and its hand figure
TOLERANCE = 0.3

SIZE = re.compile(r"^([a-z]+)=([-+0-9.eE]+)(u?)$")


class HandCheckError(RuntimeError):
    pass


def instance(netlist, name):
    """Nodes and sizes of one instance of the netlist, sizes in micrometres."""
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            nodes, sizes = [], {}
            for field in fields[1:]:
                match = SIZE.match(field)
                if match:
                    scale = 1.0 if match.group(3) else 1e6
                    if match.group(1) in ("m", "ng"):
                        scale = 1.0
                    sizes[match.group(1)] = float(match.group(2)) * scale
                elif "=" in field:
                    raise HandCheckError(f"{name}: cannot read {field!r}")
                else:
                    nodes.append(field)
            for key in ("w", "l"):
                if key not in sizes:
                    raise HandCheckError(f"{name} has no {key}=")
            sizes.setdefault("m", 1.0)
            return nodes, sizes
    raise HandCheckError(f"the netlist has no instance {name}")


def width(netlist, name):
    """Drawn width of an instance, times its multiplier."""
    _, sizes = instance(netlist, name)
    return sizes["w"] * sizes["m"]


def hand_figures(netlist, ref_v):
    """Reference, input-stage and output quiescent currents by hand, in A."""
    if not ref_v > 0:
        raise HandCheckError(f"the reference resistor has {ref_v} V across it")
    _, resistor = instance(netlist, "XRc")
    reference = ref_v / (SHEET_RPPD * resistor["l"] / resistor["w"])

    # Input stage: a replica 1/K of the NMOS input device carries one reference unit
    input_stage = width(netlist, "XMin") / width(netlist, "XMr") * reference

    # Class AB: each replica stack carries its source's reference units
    _, nmos_source = instance(netlist, "XMrn_s")
    _, pmos_source = instance(netlist, "XMrp_s")
    quiescent_n = width(netlist, "XMon") / width(netlist, "XMrn") * nmos_source["m"] * reference
    quiescent_p = width(netlist, "XMop") / width(netlist, "XMrp") * pmos_source["m"] * reference
    return {"iref": reference, "input_stage": input_stage,
            "quiescent_n": quiescent_n, "quiescent_p": quiescent_p}


def compare(measured, hand, tolerance=TOLERANCE):
    """Ratio of a simulated figure to its hand figure; fails outside the tolerance."""
    if not hand > 0:
        raise HandCheckError(f"the hand figure is {hand}")
    ratio = measured / hand
    if abs(ratio - 1) > tolerance:
        raise HandCheckError(f"{measured:.4g} against a hand figure of {hand:.4g}, a ratio of {ratio:.3f}")
    return ratio


def check(figures, netlist):
    """Every comparison of the supply bench with the hand figures, as rows."""
    hand = hand_figures(netlist, figures["ref_v"])
    pairs = [
        ("reference current (uA)", figures["iref_ua"], hand["iref"] * 1e6),
        ("input-stage current (mA)", figures["id_n_ma"], hand["input_stage"] * 1e3),
        ("output quiescent current, NMOS loop (mA)", figures["iq_out_ma"], hand["quiescent_n"] * 1e3),
        ("output quiescent current, PMOS loop (mA)", figures["iq_out_ma"], hand["quiescent_p"] * 1e3),
    ]
    rows, failures = [], []
    for label, measured, expected in pairs:
        try:
            ratio = compare(measured, expected)
        except HandCheckError as error:
            failures.append(f"{label}: {error}")
            ratio = measured / expected
        rows.append((label, measured, expected, ratio))
    return rows, failures


def supply_deck(netlist_path, bench_path):
    """The supply bench at the typical corner, with the header that signoff would give it."""
    bench = bench_path.read_text().replace("$ROOT", str(ROOT))
    header = "\n".join([
        "* Supply bench at tt for the hand figures",
        spice.corner_header(27),
        ".param vdd=3.3",
        ".param r_load=500",
        f".include {netlist_path}",
    ])
    return header + "\n" + bench.split("\n", 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args(argv)

    if not arguments.netlist.exists():
        print(f"operating: there is no netlist {arguments.netlist}; run make first")
        return 1
    netlist = arguments.netlist.read_text()
    print(f"operating: running {BENCH.name} at tt on {arguments.netlist}")
    try:
        output = spice.run(supply_deck(arguments.netlist, BENCH), RUN_FOLDER)
        figures = spice.figures(output, required=("ref_v", "iref_ua", "id_n_ma", "iq_out_ma", "latch_open"))
        if figures["latch_open"] != 1:
            raise HandCheckError("the precharge switch is closed at the operating point")
        rows, failures = check(figures, netlist)
    except (spice.SimulationError, HandCheckError) as error:
        print(f"operating FAIL: {error}")
        return 1

    for label, measured, expected, ratio in rows:
        print(f"operating: {label}: simulated {measured:.4g}, hand {expected:.4g}, ratio {ratio:.3f}")
    if failures:
        print("operating FAIL: " + "; ".join(failures))
        return 1
    print(f"operating PASS: every figure within {TOLERANCE:.0%} of its hand figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
