# Misses against the locked rows

import math
import tomllib
from pathlib import Path

from . import budget

# Temperatures of the choice table
TEMPERATURES = budget.TEMPERATURES

# Rows of the choice, with the locked bounds
UNITS = {"noise_100k": "nV/(m sqrt(Hz))", "noise_1meg": "nV/(m sqrt(Hz))", "gain_1meg": "dB",
         "band_low": "kHz", "band_high": "MHz", "p1db": "dBm", "supply_current": "mA", "zout_1meg": "ohm"}


def locked_rows(path=None):
    """Bounds of every row of the choice, from the locked limits."""
    with Path(path or budget.LIMITS_FILE).open("rb") as stream:
        data = tomllib.load(stream)
    specs = {row.get("name"): row for row in data.get("spec", [])}

    def bounds(name, unit="ratio", scale=1.0):
        if name not in specs:
            raise ValueError(f"the limits have no row {name}")
        row = {"unit": unit}
        for key, target in (("min", "minimum"), ("max", "maximum")):
            if key in specs[name]:
                if not isinstance(specs[name][key], (int, float)):
                    raise ValueError(f"the row {name} has no numeric {key}")
                row[target] = specs[name][key] * scale
        return row

    return {"noise_100k": bounds("noise_100k", scale=1e-9), "noise_1meg": bounds("noise_1meg", scale=1e-9),
            "gain_1meg": bounds("gain_1meg", unit="db"), "band_low": bounds("band_low"),
            "band_high": bounds("band_high"), "p1db": bounds("p1db", unit="db"),
            "supply_current": bounds("supply_current"), "zout_1meg": bounds("zout_1meg")}


def row_miss_db(value, minimum=None, maximum=None, unit="ratio"):
    """How far a figure lies outside its row, in dB; zero where it is met.

    unit "ratio" compares values on a log scale (20*log10 of the ratio), unit
    "db" compares figures already in dB by their difference.
    """
    if value is None or (isinstance(value, float) and math.isnan(value)):
        raise ValueError("a row has no figure")
    misses = []
    for bound, outside in ((minimum, lambda limit: value < limit), (maximum, lambda limit: value > limit)):
        if bound is not None and outside(bound):
            if unit == "db":
                misses.append(abs(value - bound))
            else:
                if value <= 0 or bound <= 0:
                    raise ValueError(f"a ratio row needs positive figures, not {value} against {bound}")
                misses.append(abs(20 * math.log10(value / bound)))
    return max(misses, default=0.0)


def total_miss(table, rows):
    """Sum of the misses in dB of one termination over rows and temperatures.

    table maps (row, temperature) to a figure; rows maps each row to its
    bounds. A missing figure fails.
    """
    total = 0.0
    for (name, temp_c), value in sorted(table.items(), key=lambda item: (item[0][0], item[0][1])):
        if name not in rows:
            raise ValueError(f"no bounds for the row {name}")
        total += row_miss_db(value, **rows[name])
    expected = {(name, temp_c) for name in rows for temp_c in TEMPERATURES}
    missing = expected - set(table)
    if missing:
        raise ValueError(f"no figure for {sorted(missing)[0]}")
    return total


def choose(tables, rows):
    """The termination with the smaller summed miss, with every sum.

    A tie fails, because the choice must not depend on the order in which the
    candidates are listed.
    """
    sums = {name: total_miss(table, rows) for name, table in tables.items()}
    ranked = sorted(sums.items(), key=lambda item: item[1])
    if len(ranked) > 1 and math.isclose(ranked[0][1], ranked[1][1], rel_tol=1e-9, abs_tol=1e-9):
        raise ValueError(f"the terminations tie at {ranked[0][1]:.3f} dB of misses")
    return ranked[0][0], sums
