# Choice of the output termination

import math

# Trim of C_f (and C_i with current feedback): one 4-bit code over about +-20 %
TRIM_STEP = 0.027
TRIM_CODES = 16
TRIM_MIDDLE = 8

# Spread of the passives between their corners, from the kit's corner files
PASSIVE_SPREAD = {"typ": 0.0, "bcs": -0.10, "wcs": 0.10}

# Body temperature coefficients of rppd in the kit's model card (tc1, tc2)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6

# Corners of the choice table: the temperature and the passives that go with it
TEMPERATURES = (-40, 27, 125)


def rppd_factor(res, temp_c):
    """Resistance of an rppd body over its typical value at 27 C."""
    delta = temp_c - 27
    return (1 + PASSIVE_SPREAD[res]) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)


def trim_factor(code):
    return 1 + TRIM_STEP * (code - TRIM_MIDDLE)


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
    capacitance = 1 + PASSIVE_SPREAD[cap]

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
