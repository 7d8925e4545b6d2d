# Second simulation of the input-device noise term

import pytest

from sizing import antenna, budget, crosscheck, devices, spice

TABLE = budget.ROOT / "sizing" / "tables" / "devices.csv"


def chosen_rows(temp_c):
    """Table rows of the current-reuse design that the search chooses with C_i = 0."""
    table = devices.read_table(TABLE)
    currents = {temp: (0.0, 0.0) for temp in budget.TEMPERATURES}
    node = budget.make_node(antenna.antenna_capacitance(), antenna.effective_length(), currents, False)
    outcome = budget.search(table, node, budget.read_limits(), False, schemes=("reuse",))["reuse"]
    rows = budget.index(table)
    return [rows[entry + (outcome["input_ma"], temp_c)] for entry in outcome["design"]], node, outcome


def test_device_term_agrees_with_a_stage_simulation(tmp_path):
    rows, node, outcome = chosen_rows(125)
    c_node = node.c_feedback + node.c_replica + budget.C_PARASITIC
    text = spice.run(crosscheck.stage_deck(rows, 125, node.c_antenna, c_node), tmp_path / "stage")

    # Check the bias of both devices
    figures = spice.figures(text, required=("ids_m0", "ids_m1"))
    for name in ("ids_m0", "ids_m1"):
        assert figures[name] == pytest.approx(outcome["input_ma"] * 1e-3, rel=2e-3)

    # Compare the EMF-referred device noise at 1 MHz and 30 MHz. The composed
    # term refers the gate resistance's noise with the whole noise gain, so it
    # lies up to about 11 % above the simulation for wide fingers; 20 % still
    # catches a factor of 2 either way.
    simulated = crosscheck.emf_noise(text)
    stage = budget.stage_from_rows("reuse", rows, outcome["input_ma"])
    composed = budget.terms(stage, node, 125)
    for name in ("en_1meg", "en_30meg"):
        print(f"{name}: stage simulation {simulated[name]:.4e}, budget {composed[name]['input devices']:.4e} V/sqrt(Hz)")
        assert simulated[name] == pytest.approx(composed[name]["input devices"], rel=0.20)
        assert simulated[name] <= composed[name]["input devices"] * 1.02
