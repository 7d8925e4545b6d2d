# ngspice runs for the sizing study

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PROJECT = Path(__file__).resolve().parents[1]

# Stop a hung run after this many seconds, which fails it
RUN_TIMEOUT = 300

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(?:Error|error)\b|\bERROR\b|could not find a valid modelname|"
                   r"Simulation interrupted|source stepping failed")


class SimulationError(RuntimeError):
    pass


def corner_header(temp, process="tt", res="typ", cap="typ", dio="tt"):
    """Model libraries and temperature of one corner, as deck lines."""
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".temp {temp}",
    ])


def run(deck, folder):
    """Run one deck in its own folder and return ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")

    # Copy the kit's start-up file with one thread
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)

    # Give the benches' includes of $ROOT the project's folder, as signoff does
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1", ROOT=str(PROJECT))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as timeout:
        raise SimulationError(f"{folder}: ngspice did not finish within {RUN_TIMEOUT} s") from timeout
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exit status {result.returncode}")
    for line in output.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{folder}: {line.strip()}")
    return output


def figures(text, required=()):
    """Every 'name = number' line of a log, as floats; names in required must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in values]
    if missing:
        raise SimulationError(f"the log has no {', '.join(missing)}")
    return values


def spectrum(text, name, points):
    """The table of frequency and one spectrum that a deck printed, as two lists.

    The table must have exactly the number of points the deck asked for, with
    rising frequencies and positive values, so a truncated log fails.
    """
    lines = text.splitlines()
    header = re.compile(rf"^Index\s+frequency\s+{re.escape(name)}\s*$")
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise SimulationError(f"the log has {len(starts)} tables of {name}, not one")
    frequencies, values = [], []
    for line in lines[starts[0] + 1:]:
        if line.startswith("----"):
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit():
            break
        if int(fields[0]) != len(values):
            raise SimulationError(f"row {fields[0]} of the {name} table is out of order")
        try:
            frequency, value = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise SimulationError(f"row {fields[0]} of the {name} table is garbled: {line!r}") from error
        if value <= 0 or (frequencies and frequency <= frequencies[-1]):
            raise SimulationError(f"row {fields[0]} of the {name} table is garbled: {line!r}")
        frequencies.append(frequency)
        values.append(value)
    if len(values) != points:
        raise SimulationError(f"the {name} table has {len(values)} rows, not {points}")
    return frequencies, values


def _run_job(job):
    name, deck, folder = job
    return name, run(deck, folder)


def run_many(jobs, root, workers):
    """Run named decks, each in root/name, on a pool of workers; returns name to output."""
    root = Path(root)
    tasks = [(name, deck, root / name) for name, deck in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(_run_job, tasks))
