# Termination choice tests

import ast
import math
import random

import pytest

from sizing import budget, choice, misses, mixed

C_ANTENNA = 7.7157e-12
RESISTOR = {"c_feedback": C_ANTENNA / 2, "resistor": 500.0}
FEEDBACK = {"c_feedback": C_ANTENNA / 2, "resistor": 2000.0, "c_replica": C_ANTENNA / 2, "replicas": 4}
ROWS = {"noise_1meg": {"maximum": 5e-9}, "gain_1meg": {"minimum": -1.0, "maximum": 1.0, "unit": "db"},
        "p1db": {"minimum": 0.0, "unit": "db"}}


# Gain and output impedance

@pytest.mark.parametrize("termination, nominal", [("resistor", RESISTOR), ("feedback", FEEDBACK)])
def test_nominal_gain_is_0db_into_500_ohm(termination, nominal):
    gain = choice.load_gain(termination, C_ANTENNA, nominal["c_feedback"], nominal["resistor"],
                            nominal.get("c_replica", 0.0), nominal.get("replicas", 1))
    assert gain == pytest.approx(1.0)
    assert choice.output_impedance(termination, nominal["c_feedback"], nominal["resistor"],
                                   nominal.get("c_replica", 0.0), nominal.get("replicas", 1)) == pytest.approx(500.0)


def test_unknown_termination_fails():
    with pytest.raises(ValueError, match="nokit"):
        choice.load_gain("nokit", C_ANTENNA, 1e-12, 500.0)


@pytest.mark.parametrize("termination, nominal", [("resistor", RESISTOR), ("feedback", FEEDBACK)])
@pytest.mark.parametrize("cap, res", [("typ", "typ"), ("wcs", "wcs"), ("bcs", "bcs"), ("wcs", "bcs")])
def test_trim_at_27c_lands_within_half_a_step(termination, nominal, cap, res):
    gain, code, middle = choice.trimmed_gain(termination, C_ANTENNA, nominal, cap, res, 27)
    half_step = 20 * math.log10(1 + choice.TRIM_STEP / 2)
    assert abs(gain) <= half_step + 1e-9
    assert 0 <= code < choice.TRIM_CODES


def test_trim_follows_capacitance_and_middle_code_shows_the_spread():
    gain, code, middle = choice.trimmed_gain("resistor", C_ANTENNA, RESISTOR, "wcs", "typ", 27)
    # Capacitors 10 % high lower the gain by 0.83 dB at the middle code
    assert middle == pytest.approx(-20 * math.log10(1.1), abs=1e-9)
    assert code < choice.TRIM_MIDDLE


def test_rppd_drift_by_hand():
    assert choice.rppd_factor("typ", 125) == pytest.approx(1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    assert choice.rppd_factor("wcs", 27) == pytest.approx(1.1)


# Misses

@pytest.mark.parametrize("value, miss", [(4.99e-9, 0.0), (5.01e-9, 20 * math.log10(5.01 / 5))])
def test_ratio_row_just_inside_and_past(value, miss):
    assert misses.row_miss_db(value, maximum=5e-9) == pytest.approx(miss)


@pytest.mark.parametrize("value, miss", [(0.99, 0.0), (1.01, 0.01), (-1.01, 0.01), (-0.99, 0.0)])
def test_db_row_just_inside_and_past_both_bounds(value, miss):
    assert misses.row_miss_db(value, minimum=-1.0, maximum=1.0, unit="db") == pytest.approx(miss)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no figure"):
        misses.row_miss_db(float("nan"), maximum=5e-9)


def full_table(noise, gain, p1db):
    return {(name, temp): value for temp in misses.TEMPERATURES
            for name, value in (("noise_1meg", noise), ("gain_1meg", gain), ("p1db", p1db))}


def test_table_without_a_temperature_fails():
    table = full_table(4e-9, 0.0, 1.0)
    del table[("p1db", 125)]
    with pytest.raises(ValueError, match="no figure"):
        misses.total_miss(table, ROWS)


def test_table_with_an_unknown_row_fails():
    table = full_table(4e-9, 0.0, 1.0)
    table[("nokit", 27)] = 1.0
    with pytest.raises(ValueError, match="no bounds"):
        misses.total_miss(table, ROWS)


# Choice in both orders

@pytest.mark.parametrize("order", [("resistor", "feedback"), ("feedback", "resistor")])
def test_choice_does_not_depend_on_order(order):
    tables = {"resistor": full_table(4e-9, 0.0, -4.4), "feedback": full_table(10e-9, 0.0, 1.0)}
    chosen, sums = misses.choose({name: tables[name] for name in order}, ROWS)
    assert chosen == "resistor"
    assert sums["resistor"] == pytest.approx(3 * 4.4)
    assert sums["feedback"] == pytest.approx(3 * 20 * math.log10(2))


def test_tie_fails():
    tables = {"resistor": full_table(4e-9, 0.0, -1.0), "feedback": full_table(4e-9, 0.0, -1.0)}
    with pytest.raises(ValueError, match="tie"):
        misses.choose(tables, ROWS)


# Study on the committed tables

def test_committed_choice_tables_match_a_fresh_study():
    text, chosen, sums = choice.study()
    assert text == (budget.ROOT / "doc" / "choice_tables.rst").read_text()
    assert set(sums) == {"resistor", "feedback"} | {mixed.candidate_name(series) for series in mixed.SERIES_OHMS}
    assert all(sums[chosen] < total for name, total in sums.items() if name != chosen)


def many_tables():
    """Nine candidates with unequal sums, the least in the middle of the listing."""
    return {f"candidate{number}": full_table(4e-9, 0.0, -abs(number - 4) - 0.5) for number in range(9)}


def test_choice_over_many_candidates_in_every_order():
    tables = many_tables()
    names = list(tables)
    orders = [names, names[::-1]] + [random.Random(seed).sample(names, len(names)) for seed in range(4)]
    for order in orders:
        chosen, sums = misses.choose({name: tables[name] for name in order}, ROWS)
        assert chosen == "candidate4"
        assert sums["candidate4"] == pytest.approx(1.5)


def test_tie_for_the_least_among_many_fails():
    tables = many_tables()
    tables["candidate8"] = tables["candidate4"]
    with pytest.raises(ValueError, match="tie"):
        misses.choose(tables, ROWS)
    tables = many_tables()
    tables["candidate8"] = tables["candidate3"]
    assert misses.choose(tables, ROWS)[0] == "candidate4"


def test_zout_bounds_come_from_the_locked_limits(tmp_path):
    assert misses.locked_rows()["zout_1meg"] == {"unit": "ratio", "minimum": 400, "maximum": 600}
    path = tmp_path / "limits.toml"
    path.write_text(budget.LIMITS_FILE.read_text().replace('name = "zout_1meg"', 'name = "zout_1meg_renamed"'))
    with pytest.raises(ValueError, match="no row zout_1meg"):
        misses.locked_rows(path)


def test_missing_mixed_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mixed, "TABLE", tmp_path / "mixed_missing.csv")
    with pytest.raises(mixed.MixedError, match="mixed_missing.csv"):
        choice.study()


def test_compression_needs_every_corner_of_the_temperature():
    rows = [{"termination": "resistor", "quantity": "p1db_dbm", "corner": corner, "value": value}
            for corner, value in (("ss_hot", -3.0), ("ff_hot", -1.0), ("sf_hot", -2.0))]
    with pytest.raises(ValueError, match="lacks a compression point"):
        choice.compression(rows, "resistor", 125)
    rows.append({"termination": "resistor", "quantity": "p1db_dbm", "corner": "fs_hot", "value": -2.5})
    assert choice.compression(rows, "resistor", 125) == -3.0
    assert choice.compression(list(reversed(rows)), "resistor", 125) == -3.0


def test_locked_rows_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(budget.LIMITS_FILE.read_text().replace('name = "p1db"', 'name = "p1db_renamed"'))
    with pytest.raises(ValueError, match="no row p1db"):
        misses.locked_rows(path)


# Import direction

def package_imports(tree):
    """Modules of sizing/ that one module imports, relatively or by the package's name."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("sizing.")}
        elif isinstance(node, ast.ImportFrom):
            source = ".".join(part for part in ("sizing" if node.level == 1 else "", node.module or "") if part)
            if source == "sizing":
                found |= {alias.name for alias in node.names}
            elif source.startswith("sizing."):
                found.add(source.split(".")[1])
    return found


def test_imports_run_from_the_choice_down_to_the_misses():
    trees = {path.stem: ast.parse(path.read_text()) for path in (budget.ROOT / "sizing").glob("*.py")}
    assert {"misses", "mixed"} <= package_imports(trees["choice"])
    assert "misses" in package_imports(trees["mixed"]) and "choice" not in package_imports(trees["mixed"])
    assert not package_imports(trees["misses"]) & {"choice", "mixed"}
    for name, tree in trees.items():
        nested = [node.lineno for node in ast.walk(tree)
                  if isinstance(node, (ast.Import, ast.ImportFrom)) and node not in tree.body]
        assert not nested, f"sizing/{name}.py imports inside a block at line {nested[0]}"
