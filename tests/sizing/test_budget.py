# Noise budget tests

import math

import pytest

from sizing import budget

C_ANTENNA = 7.716e-12
LIMITS = budget.Limits({"en_100k": 10e-9, "en_1meg": 5e-9}, {"en_10k": 100e-9, "en_30meg": 5e-9}, 4.0)
NO_LEAKAGE = {temp: (0.0, 0.0) for temp in budget.TEMPERATURES}


def node(resistor=0.0, leakage=NO_LEAKAGE, replicas=False):
    return budget.make_node(C_ANTENNA, 0.5, leakage, replicas, resistor)


def silent_stage():
    return budget.Stage("reuse", 1.0, 1e-3, 0.0, {name: 0.0 for name in budget.devices.FREQUENCIES})


def row(device, w, noise, id_ma=1.0, temp=27, gm=10e-3, cin=1e-12, nf=10, l=0.5):
    entry = {"device": device, "w_um": w, "l_um": l, "nf": nf, "id_ma": id_ma, "temp_c": temp,
             "vgs_v": 0.6, "gm_s": gm, "cgg_f": 0.6 * cin, "cin_f": cin}
    entry.update({name: noise for name in budget.devices.FREQUENCIES})
    return entry


def table(noise_by_width, id_ma=1.0):
    """NMOS and PMOS rows at every temperature, one size per width with the given noise."""
    return [row(device, w, noise, id_ma=id_ma, temp=temp)
            for device in ("nmos", "pmos") for w, noise in noise_by_width.items()
            for temp in budget.TEMPERATURES]


# Supply row

def test_input_current_at_the_limit_fits():
    for replicas in (False, True):
        limit = budget.input_current_limit(4.0, replicas)
        assert budget.supply_at_ff_hot(limit, replicas) == pytest.approx(4.0)


def test_supply_just_over_4ma_at_ff_hot_is_refused():
    limit = budget.input_current_limit(4.0, False)
    assert budget.supply_at_ff_hot(limit + 0.01, False) > 4.0
    rows = table({1000: 1e-9}, id_ma=round(limit + 0.01, 3))
    with pytest.raises(ValueError, match="no design of reuse fits the supply row"):
        budget.search(rows, node(), LIMITS, False, schemes=("reuse",))


def test_supply_just_under_4ma_at_ff_hot_is_searched():
    limit = budget.input_current_limit(4.0, False)
    rows = table({1000: 1e-9}, id_ma=round(limit - 0.01, 3))
    result = budget.search(rows, node(), LIMITS, False, schemes=("reuse",))
    assert result["reuse"]["supply_ff_hot_ma"] < 4.0


# Pseudo-resistor

def field_at_100k(resistor):
    return budget.field_noise(silent_stage(), node(resistor=resistor), 125)["en_100k"]


def test_ten_megaohm_pseudo_resistor_fails_100k_row():
    value = field_at_100k(10e6)
    assert value > LIMITS.noise["en_100k"]
    # 4kT/R at 125 C through C_A = 7.716 pF and L_A = 0.5 m
    hand = math.sqrt(4 * 1.380649e-23 * 398.15 / 10e6) / (2 * math.pi * 1e5 * C_ANTENNA) / 0.5
    assert value == pytest.approx(hand, rel=1e-6)


def test_pseudo_resistor_around_the_100k_limit():
    # The 100 kHz row is met from about 37.5 MOhm upwards at 125 C
    assert field_at_100k(36e6) > LIMITS.noise["en_100k"]
    assert field_at_100k(39e6) < LIMITS.noise["en_100k"]


# Noise gain and referral

def test_reuse_stage_adds_transconductance_and_noise_power():
    nmos = row("nmos", 1000, 2e-9, gm=20e-3, cin=2e-12)
    pmos = row("pmos", 1000, 3e-9, gm=10e-3, cin=1e-12)
    stage = budget.stage_from_rows("reuse", [nmos, pmos], 1.0)
    assert stage.gm == pytest.approx(30e-3)
    assert stage.c_input == pytest.approx(3e-12)
    assert stage.noise["en_1meg"] == pytest.approx(math.hypot(2e-9 * 20e-3, 3e-9 * 10e-3) / 30e-3)


def test_antiseries_stage_doubles_noise_power():
    device = row("nmos", 1000, 2e-9, id_ma=0.5, gm=10e-3, cin=2e-12)
    stage = budget.stage_from_rows("antiseries_nmos", [device], 1.0)
    assert stage.noise["en_1meg"] == pytest.approx(math.sqrt(2) * 2e-9)
    assert stage.c_input == pytest.approx(0.6e-12 + 0.75 * 0.8e-12)


def test_field_noise_by_hand():
    stage = budget.Stage("reuse", 1.0, 1e-3, 4e-12, {name: 1e-9 for name in budget.devices.FREQUENCIES})
    value = budget.field_noise(stage, node(), 27)["en_1meg"]
    gain = (C_ANTENNA * 1.5 + 0.5e-12 + 4e-12) / C_ANTENNA
    assert value == pytest.approx(1e-9 * gain / 0.5)


# Picks in both orders

@pytest.mark.parametrize("widths", [(1000, 2000), (2000, 1000)])
def test_search_picks_the_quieter_design_in_either_order(widths):
    noise = {1000: 4e-9, 2000: 1e-9}
    rows = table({width: noise[width] for width in widths})
    result = budget.search(rows, node(), LIMITS, False, schemes=("reuse",))
    assert result["reuse"]["design"] == (("nmos", 2000, 0.5, 10), ("pmos", 2000, 0.5, 10))


@pytest.mark.parametrize("order", [("reuse", "antiseries_nmos"), ("antiseries_nmos", "reuse")])
def test_choose_picks_the_lower_worst_ratio_in_either_order(order):
    outcomes = {"reuse": {"scheme": "reuse", "worst": 1.2}, "antiseries_nmos": {"scheme": "antiseries_nmos", "worst": 1.5}}
    assert budget.choose({name: outcomes[name] for name in order})["scheme"] == "reuse"


def test_worst_ratio_takes_the_worse_row():
    # Low-frequency noise that only the 100 kHz row sees, against white noise that both see
    rows = [row(device, 1000, 1e-9, temp=temp) for device in ("nmos", "pmos") for temp in budget.TEMPERATURES]
    for entry in rows:
        entry["en_100k"] = 8e-9
    result = budget.search(rows, node(), LIMITS, False, schemes=("reuse",))
    outcome = result["reuse"]
    ratios = {name: outcome["noise"][27][name] / LIMITS.noise[name] for name in LIMITS.noise}
    assert outcome["worst"] == pytest.approx(max(ratios.values()))
    assert ratios["en_100k"] > ratios["en_1meg"]


# Inputs

def test_limits_from_the_locked_file():
    limits = budget.read_limits()
    assert limits.noise == {"en_100k": pytest.approx(10e-9), "en_1meg": pytest.approx(5e-9)}
    assert limits.supply_ma == 4.0


def test_limits_without_a_noise_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[spec]]\nname = "noise_1meg"\nmax = 5\n')
    with pytest.raises(ValueError, match="noise_100k"):
        budget.read_limits(path)


def test_limits_with_a_garbled_max_fail(tmp_path):
    path = tmp_path / "limits.toml"
    text = budget.LIMITS_FILE.read_text().replace('max = 10\n', 'max = "ten"\n', 1)
    path.write_text(text)
    with pytest.raises(ValueError, match="noise_100k"):
        budget.read_limits(path)


def test_missing_table_row_fails():
    rows = budget.index(table({1000: 1e-9}))
    with pytest.raises(ValueError, match="no row"):
        budget.stage_at(rows, "reuse", (("nmos", 500, 0.5, 10), ("pmos", 1000, 0.5, 10)), 1.0, 27)


# Generated tables

def test_committed_tables_match_a_fresh_search():
    tables = budget.ROOT / "sizing" / "tables"
    text, _ = budget.study(tables / "devices.csv", tables / "leakage.csv", tables / "flicker.csv")
    assert text == (budget.ROOT / "doc" / "sizing_tables.rst").read_text()


# Replica capacitance and the rest of the supply

def test_node_takes_a_replica_capacitance():
    assert node(replicas=True).c_replica == C_ANTENNA / 2
    assert node(replicas=False).c_replica == 0.0
    assert budget.make_node(C_ANTENNA, 0.5, NO_LEAKAGE, 1.2e-12).c_replica == 1.2e-12
    with pytest.raises(ValueError, match="no replica capacitance"):
        budget.make_node(C_ANTENNA, 0.5, NO_LEAKAGE, -1e-12)


def test_supply_with_a_replica_and_output_current_by_hand():
    assert budget.supply_at_ff_hot(1.55, True) == pytest.approx(1.48 * (1.55 + 0.5 + 0.3 + 0.35))
    assert budget.supply_at_ff_hot(1.55, 0.2, 0.4) == pytest.approx(1.48 * (1.55 + 0.4 + 0.3 + 0.2))
    assert budget.supply_at_ff_hot(1.55, 0.0, 0.5) == pytest.approx(budget.supply_at_ff_hot(1.55, False))
    with pytest.raises(ValueError, match="no replica current"):
        budget.supply_at_ff_hot(1.55, -0.1)
    with pytest.raises(ValueError, match="no output-stage current"):
        budget.supply_at_ff_hot(1.55, 0.1, 0.0)


def test_input_current_just_past_the_candidates_ceiling_is_refused():
    # With 0.6 mA of output stage and 0.3 mA of replicas the ceiling is 1.5027 mA
    ceiling = budget.input_current_limit(4.0, 0.3, 0.6)
    assert ceiling == pytest.approx(4 / 1.48 - 1.2)
    over = table({1000: 1e-9}, id_ma=round(ceiling + 0.001, 4))
    with pytest.raises(ValueError, match="no design of reuse fits the supply row"):
        budget.search(over, node(), LIMITS, 0.3, schemes=("reuse",), output_ma=0.6)
    under = table({1000: 1e-9}, id_ma=round(ceiling - 0.001, 4))
    result = budget.search(under, node(), LIMITS, 0.3, schemes=("reuse",), output_ma=0.6)
    assert result["reuse"]["supply_ff_hot_ma"] < 4.0
