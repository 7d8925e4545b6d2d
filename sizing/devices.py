# Noise table of the thick-oxide input devices

import argparse
import itertools
import math
import os

import numpy as np

from . import spice, tables

# Frequencies of the noise rows
FREQUENCIES = {"en_10k": 1e4, "en_100k": 1e5, "en_1meg": 1e6, "en_30meg": 3e7}

# Spectrum of every run: 10 points a decade from 1 kHz to 100 MHz
SWEEP_START, SWEEP_STOP, SWEEP_PER_DECADE = 1e3, 1e8, 10
SWEEP_POINTS = SWEEP_PER_DECADE * 5 + 1

# Drain-source voltage of an input device under its cascode
VDS = 1.0

# Sweep of the table
TEMPERATURES = (-40, 27, 125)
# Gates start at 0.5 um, the shortest that the project's MOS unit draws
LENGTHS = {"nmos": (0.5, 0.6, 0.8, 1.0, 1.5), "pmos": (0.5, 0.6, 0.8, 1.0, 1.5)}
WIDTHS = (250, 500, 1000, 2000, 4000, 8000)
# Fingers stop at 10 um, the widest that the kit's model card states as valid
FINGER_WIDTHS = (2.5, 5.0, 10.0)

# The largest input currents that the supply row leaves with and without the
# replicas (1.55 mA and 1.9 mA), half of each for the anti-series stage, and
# two lower currents
CURRENTS_MA = (0.25, 0.5, 0.775, 0.95, 1.55, 1.9)

COLUMNS = ("device", "w_um", "l_um", "nf", "id_ma", "temp_c",
           "vgs_v", "gm_s", "cgg_f", "cin_f", "en_10k", "en_100k", "en_1meg", "en_30meg")


def fingers(width, finger_width):
    """Even finger count that gives fingers nearest the wanted width."""
    return max(2, 2 * round(width / finger_width / 2))


def noise_deck(device, w, l, nf, current_ma, temp, process="tt"):
    """Deck that prints the operating point and the gate-referred noise of one device.

    The drain sits at VDS on a source that is also its AC ground, as under a
    cascode, and the current through that source is the noise output. A DC
    sweep of the gate finds the bias for the drain current; a servo loop
    settled at a gate of kilovolts in some runs, so none is used. The input
    capacitance comes from the gate current at 1 MHz, because the model's cgg
    leaves out the overlap capacitance.
    """
    model = f"sg13_hv_{device}"
    sense = 1 if device == "nmos" else -1
    return f"""* Gate-referred noise of one {model}
{spice.corner_header(temp, process=process)}
X1 d g 0 0 {model} w={w}u l={l}u ng={nf}
Vdrain d 0 {sense * VDS}
Vgate g 0 dc 0 ac 1
Hout out 0 Vdrain 1
.control
dc vgate 0 {sense * 2.5} {sense * 0.002}
meas dc bias when i(vdrain)={-sense * current_ma}m
alter vgate dc = bias
op
let vgs = abs(v(g))
let ids = abs(i(vdrain))
let gm = @n.x1.n{model}[gm]
let cgg = @n.x1.n{model}[cgg]
echo "vgs = $&vgs"
echo "ids = $&ids"
echo "gm = $&gm"
echo "cgg = $&cgg"
ac lin 1 1e6 1e6
let cin = abs(imag(i(vgate))) / (2 * pi * 1e6)
echo "cin = $&cin"
noise v(out) vgate dec {SWEEP_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}
setplot noise1
print frequency inoise_spectrum
.endc
.end
"""


def read_run(text, current_ma):
    """Operating point and noise at the row frequencies from one run's log."""
    values = spice.figures(text, required=("vgs", "ids", "gm", "cgg", "cin"))
    if abs(values["ids"] / (current_ma * 1e-3) - 1) > 1e-3:
        raise spice.SimulationError(f"drain current {values['ids']} A, not {current_ma} mA")
    frequencies, noise = spice.spectrum(text, "inoise_spectrum", SWEEP_POINTS)
    logs = np.log10(frequencies)
    row = {"vgs_v": values["vgs"], "gm_s": values["gm"], "cgg_f": values["cgg"], "cin_f": values["cin"]}
    for name, frequency in FREQUENCIES.items():
        row[name] = float(10 ** np.interp(math.log10(frequency), logs, np.log10(noise)))
    return row


def sweep():
    """Every device, size, finger count, current and temperature of the table."""
    for device in ("nmos", "pmos"):
        for l, w, finger_width, current, temp in itertools.product(
                LENGTHS[device], WIDTHS, FINGER_WIDTHS, CURRENTS_MA, TEMPERATURES):
            yield {"device": device, "w_um": w, "l_um": l, "nf": fingers(w, finger_width),
                   "id_ma": current, "temp_c": temp}


def point_name(point):
    return "{device}_w{w_um:g}_l{l_um:g}_nf{nf}_i{id_ma:g}_t{temp_c:g}".format(**point)


def build_table(points, root, workers):
    """Run every point and return the table rows."""
    jobs = [(point_name(point), noise_deck(point["device"], point["w_um"], point["l_um"],
                                           point["nf"], point["id_ma"], point["temp_c"]))
            for point in points]
    outputs = spice.run_many(jobs, root, workers)
    return [dict(point, **read_run(outputs[point_name(point)], point["id_ma"])) for point in points]


def write_table(rows, path, generator):
    tables.write(rows, path, COLUMNS, generator)


def read_table(path):
    """Rows of a table file, with numbers as floats; a garbled row fails."""
    rows = []
    for number, record in tables.records(path, COLUMNS):
        row = {"device": record["device"]}
        if row["device"] not in ("nmos", "pmos"):
            raise ValueError(f"{path}: row {number} names device {record['device']}")
        try:
            for key in COLUMNS[1:]:
                row[key] = float(record[key])
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is garbled: {error}") from error
        row["nf"] = int(row["nf"])
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: the table is empty")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Run the input-device noise table")
    parser.add_argument("--out", default="sizing/tables/devices.csv")
    parser.add_argument("--runs", default="build/sizing/devices")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    points = list(sweep())
    print(f"devices: {len(points)} runs on {arguments.workers} workers in {arguments.runs}")
    rows = build_table(points, arguments.runs, arguments.workers)
    write_table(rows, arguments.out, "python3 -m sizing.devices")
    print(f"devices: wrote {len(rows)} rows to {arguments.out}")


if __name__ == "__main__":
    main()
