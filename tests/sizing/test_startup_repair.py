# Start-up of the schematic at tt, with and without its start-up repair

import os
import shutil
import subprocess

import pytest

from sizing import operating, spice

ROOT = operating.ROOT
BENCH = ROOT / "benches" / "startup.sp"
PATCH = ROOT / "tests" / "faults" / "startup_repair_undone.patch"
SCHEMATIC = ROOT / "blocks" / "preamp"
NETLIST = ROOT / "build" / "preamp" / "preamp.spice"
XSCHEMRC = spice.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

LIMIT_US = 1000.0


def netlist_of(schematic_folder, out_folder):
    """Netlist a schematic folder with the kit's xschemrc, as make netlist does."""
    home = out_folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
               "set top_is_subckt 1; set undo_type memory", "-o", str(out_folder), "-N", "preamp.spice",
               str(schematic_folder / "preamp.sch")]
    subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    netlist = out_folder / "preamp.spice"
    assert netlist.exists() and ".subckt preamp " in netlist.read_text()
    return netlist


def start_up(netlist, folder):
    print(f"running startup.sp at tt on {netlist}")
    return spice.figures(spice.run(operating.supply_deck(netlist, BENCH), folder),
                         required=("settle_us", "settled", "latch_open_us", "end_idd_ma", "final_idd_ma"))


def test_schematic_settles_at_tt(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; run make first")
    figures = start_up(NETLIST, tmp_path / "run")
    assert figures["settled"] == 1
    assert 0 < figures["settle_us"] < LIMIT_US
    assert figures["latch_open_us"] > 0
    assert abs(figures["end_idd_ma"] / figures["final_idd_ma"] - 1) < 0.05


def test_repair_undone_does_not_settle(tmp_path):
    copy = tmp_path / "blocks" / "preamp"
    shutil.copytree(SCHEMATIC, copy)
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = netlist_of(copy, tmp_path / "netlist")
    assert "XMswr" not in netlist.read_text()

    # At the chosen code ngspice can stop on a timestep too small at the antenna diode, which
    # voids the run and so fails the row as well; only that stop is accepted in place of figures
    try:
        figures = start_up(netlist, tmp_path / "run")
    except spice.SimulationError:
        log = (tmp_path / "run" / "run.log").read_text()
        assert "Error: the transient stopped before the end of the record" in log
        print("the transient stopped before the end of the record")
        return
    assert figures["settled"] == 0
    assert figures["settle_us"] > LIMIT_US
    assert figures["end_idd_ma"] > 2 * figures["final_idd_ma"]
