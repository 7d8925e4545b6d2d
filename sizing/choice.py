# Choice of the output termination

import math
from pathlib import Path

from . import budget, loop, misses, mixed, output
from . import termination as terms

# Trim of C_f (and C_i with current feedback) and the passives' corners, as the loop deck has them
TRIM_STEP = loop.TRIM_STEP
TRIM_CODES = loop.TRIM_CODES
TRIM_MIDDLE = loop.TRIM_MIDDLE
trim_factor = loop.trim_factor

# Body temperature coefficients of rppd in the kit's model card (tc1, tc2)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6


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


# Corners that stand for each temperature: the loop deck's, and every locked corner for compression
LOOP_CORNERS = mixed.LOOP_CORNERS
COMPRESSION_CORNERS = mixed.COMPRESSION_CORNERS
NOISE_FREQUENCIES = {"100k": 1e5, "1meg": 1e6}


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
        for temp_c in misses.TEMPERATURES:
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
    chosen, sums = misses.choose(tables, rows)
    out = [".. Generated by python3 -m sizing.choice from sizing/tables; do not edit.", ""]
    for name in tables:
        lines = []
        for row in rows:
            cells = [row, misses.UNITS[row]]
            for temp_c in misses.TEMPERATURES:
                value = tables[name][(row, temp_c)]
                shown = value * 1e9 if row.startswith("noise") else value
                miss = misses.row_miss_db(value, **rows[row])
                cells.append(f"{shown:.2f}" + (f" (misses by {miss:.2f} dB)" if miss > 0 else ""))
            lines.append(cells)
        out.append(budget.titled_table(headings[name], ["Row", "Unit", "-40 C", "27 C", "125 C"], lines))
        out.append(f"Summed misses: {sums[name]:.2f} dB.\n")

    # Sums of every candidate, least first
    lines = []
    for name, total in sorted(sums.items(), key=lambda item: item[1]):
        missed = sorted({row for (row, temp_c), value in tables[name].items()
                         if misses.row_miss_db(value, **rows[row]) > 0}, key=list(rows).index)
        lines.append([headings[name], f"{total:.2f}", ", ".join(missed) or "none"])
    out.append(budget.titled_table("Summed misses, least first", ["Candidate", "Summed misses (dB)", "Rows missed"],
                                   lines))
    heading = headings[chosen] if headings[chosen].startswith("R_b") else headings[chosen][0].lower() + headings[chosen][1:]
    out.append(f"The chosen termination is {heading}.\n")
    return "\n".join(out), chosen, sums


def study():
    output_rows = output.read_table()
    loop_figures = loop.read_table_file(loop.TABLE)
    figures = mixed.read_table(mixed.TABLE)
    rows = misses.locked_rows()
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
