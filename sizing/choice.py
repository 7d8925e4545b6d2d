# Choice of the output termination

import math
import tomllib
from pathlib import Path

from . import budget, loop, mixed, output
from . import termination as terms

# Trim of C_f (and C_i with current feedback) and the passives' corners, as the loop deck has them
TRIM_STEP = loop.TRIM_STEP
TRIM_CODES = loop.TRIM_CODES
TRIM_MIDDLE = loop.TRIM_MIDDLE
trim_factor = loop.trim_factor

# Body temperature coefficients of rppd in the kit's model card (tc1, tc2)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6

# Corners of the choice table: the temperature and the passives that go with it
TEMPERATURES = (-40, 27, 125)


def rppd_factor(res, temp_c):
    """Resistance of an rppd body over its typical value at 27 C."""
    delta = temp_c - 27
    return loop.PASSIVE_SCALE[res] * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)


def load_gain(termination, c_antenna, c_feedback, resistor, c_replica=0.0, replicas=1, load=500.0):
    """EMF-to-load gain of the ideal loop with a 500 ohm load.

    With a brute-force resistor R_b the amplifier is a voltage source behind
    R_b; with current feedback the output impedance is (C_i/C_f)*R_s/N.
    """
    if termination == "resistor":
        return c_antenna / c_feedback * load / (resistor + load)
    if termination == "feedback":
        return c_antenna * load / (c_feedback * load + c_replica * resistor / replicas)
    raise ValueError(f"unknown termination {termination}")


def output_impedance(termination, c_feedback, resistor, c_replica=0.0, replicas=1):
    if termination == "resistor":
        return resistor
    if termination == "feedback":
        return c_replica / c_feedback * resistor / replicas
    raise ValueError(f"unknown termination {termination}")


def trimmed_gain(termination, c_antenna, nominal, cap, res, temp_c):
    """Gain in dB at a temperature after the code was chosen at 27 C, the code,
    and the gain at the middle code at that temperature.

    nominal holds c_feedback, resistor and, with current feedback, c_replica
    and replicas, all at typical passives and 27 C. The code scales C_f and C_i
    together, so that the output impedance does not follow the trim.
    """
    capacitance = loop.PASSIVE_SCALE[cap]

    def gain_db(code, temperature):
        factor = capacitance * trim_factor(code)
        return 20 * math.log10(load_gain(
            termination, c_antenna, nominal["c_feedback"] * factor,
            nominal["resistor"] * rppd_factor(res, temperature),
            nominal.get("c_replica", 0.0) * factor, nominal.get("replicas", 1)))

    code = min(range(TRIM_CODES), key=lambda candidate: (abs(gain_db(candidate, 27)), candidate))
    return gain_db(code, temp_c), code, gain_db(TRIM_MIDDLE, temp_c)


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


# Rows of the choice, with the locked bounds
UNITS = {"noise_100k": "nV/(m sqrt(Hz))", "noise_1meg": "nV/(m sqrt(Hz))", "gain_1meg": "dB",
         "band_low": "kHz", "band_high": "MHz", "p1db": "dBm", "supply_current": "mA", "zout_1meg": "ohm"}

# Corners that stand for each temperature: the loop deck's, and every locked corner for compression
LOOP_CORNERS = mixed.LOOP_CORNERS
COMPRESSION_CORNERS = mixed.COMPRESSION_CORNERS
NOISE_FREQUENCIES = {"100k": 1e5, "1meg": 1e6}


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


def output_design(rows, termination):
    """Output devices, tt quiescent current and drain-noise spectra of one termination."""
    picked = [row for row in rows if row["termination"] == termination]
    size = {(row["device"], row["quantity"]): row["value"] for row in picked
            if row["quantity"] in ("w_um", "l_um", "nf")}
    nmos, pmos = (tuple([kind] + [size[(kind, key)] for key in ("w_um", "l_um")] + [int(size[(kind, "nf")])])
                  for kind in ("nmos", "pmos"))
    quiescent = [row["value"] for row in picked if row["quantity"] == "iq_ma" and row["corner"] == "tt"]
    if len(quiescent) != 1:
        raise ValueError(f"the output table has no tt quiescent current for {termination}")
    spectra = {}
    for row in picked:
        if row["quantity"] == "s_drain_a2_hz":
            for label, frequency in NOISE_FREQUENCIES.items():
                if math.isclose(row["frequency_hz"], frequency):
                    device = nmos if row["device"] == "nmos" else pmos
                    spectra.setdefault((device, quiescent[0], int(row["temp_c"])), {})[label] = row["value"]
    return nmos, pmos, quiescent[0], spectra


def compression(rows, termination, temp_c):
    """Worst compression point in dBm over the locked corners at one temperature."""
    values = [row["value"] for row in rows if row["termination"] == termination
              and row["quantity"] == "p1db_dbm" and row["corner"] in COMPRESSION_CORNERS[temp_c]]
    if len(values) != len(COMPRESSION_CORNERS[temp_c]):
        raise ValueError(f"the output table lacks a compression point of {termination} at {temp_c} C")
    return min(values)


def choice_tables(output_rows, loop_figures):
    """Every row of the choice for both terminations at each temperature, and their noise outcomes."""
    limits = budget.read_limits()
    quiescent_row = terms.read_quiescent_row()
    tables, outcomes = {}, {}
    for name in ("resistor", "feedback"):
        chosen, power = terms.part1(name)
        nmos, pmos, quiescent, spectra = output_design(output_rows, name)
        output = terms.make_output(name)
        if name == "resistor":
            outcome = terms.resistor_outcome(quiescent, nmos, pmos, spectra, power, output, limits, chosen["input_ma"])
        else:
            candidates = [(n, quiescent, nmos, pmos) for n in range(1, 9)]
            outcome, _, _ = terms.search(candidates, spectra, power, output, limits, chosen["input_ma"],
                                         quiescent_row)
        outcomes[name] = outcome
        typical = outcome["supply_ma"] / budget.FF_HOT_FACTOR
        table = {}
        for temp_c in TEMPERATURES:
            figures = loop_figures[(name, LOOP_CORNERS[temp_c])]
            table[("noise_100k", temp_c)] = outcome["field"][temp_c]["100k"]
            table[("noise_1meg", temp_c)] = outcome["field"][temp_c]["1meg"]
            table[("gain_1meg", temp_c)] = figures["gain_1meg_db"]
            table[("band_low", temp_c)] = figures["f_low_khz"]
            table[("band_high", temp_c)] = figures["f_high_mhz"]
            table[("p1db", temp_c)] = compression(output_rows, name, temp_c)
            table[("supply_current", temp_c)] = outcome["supply_ma"] if temp_c == 125 else typical
            table[("zout_1meg", temp_c)] = figures["zout_1meg_ohm"]
        tables[name] = table
    return tables, outcomes


def titles(outcomes, figures):
    """Heading of every candidate: part 2's two designs, then the sweep."""
    found = {"resistor": "Brute-force resistor, part 2",
             "feedback": f"Current feedback, part 2, N = {outcomes['feedback']['n']}"}
    for name in figures:
        found[name] = mixed.candidate_title(figures, name)
    return found


def report(tables, headings, rows):
    """The generated tables of the choice, as reStructuredText."""
    chosen, sums = choose(tables, rows)
    out = [".. Generated by python3 -m sizing.choice from sizing/tables; do not edit.", ""]
    for name in tables:
        lines = []
        for row in rows:
            cells = [row, UNITS[row]]
            for temp_c in TEMPERATURES:
                value = tables[name][(row, temp_c)]
                shown = value * 1e9 if row.startswith("noise") else value
                miss = row_miss_db(value, **rows[row])
                cells.append(f"{shown:.2f}" + (f" (misses by {miss:.2f} dB)" if miss > 0 else ""))
            lines.append(cells)
        table = budget.table_rst(["Row", "Unit", "-40 C", "27 C", "125 C"], lines)
        out.append(table.replace(".. list-table::", f".. list-table:: {headings[name]}", 1))
        out.append(f"Summed misses: {sums[name]:.2f} dB.\n")

    # Sums of every candidate, least first
    lines = []
    for name, total in sorted(sums.items(), key=lambda item: item[1]):
        missed = sorted({row for (row, temp_c), value in tables[name].items() if row_miss_db(value, **rows[row]) > 0},
                        key=list(rows).index)
        lines.append([headings[name], f"{total:.2f}", ", ".join(missed) or "none"])
    table = budget.table_rst(["Candidate", "Summed misses (dB)", "Rows missed"], lines)
    out.append(table.replace(".. list-table::", ".. list-table:: Summed misses, least first", 1))
    heading = headings[chosen] if headings[chosen].startswith("R_b") else headings[chosen][0].lower() + headings[chosen][1:]
    out.append(f"The chosen termination is {heading}.\n")
    return "\n".join(out), chosen, sums


def study():
    output_rows = output.read_table()
    loop_figures = loop.read_table_file(loop.TABLE)
    figures = mixed.read_table(mixed.TABLE)
    rows = locked_rows()
    tables, outcomes = choice_tables(output_rows, loop_figures)
    for name in figures:
        tables[name] = mixed.choice_table(figures, name)
    return report(tables, titles(outcomes, figures), rows)


def main():
    text, chosen, sums = study()
    for name, total in sums.items():
        print(f"choice: {name}: {total:.2f} dB of misses over rows and temperatures")
    print(f"choice: chosen {chosen}")
    path = Path(budget.ROOT) / "doc" / "choice_tables.rst"
    path.write_text(text)
    print(f"choice: wrote {path}")


if __name__ == "__main__":
    main()
