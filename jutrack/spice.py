import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURE = re.compile(r"error|failed|out of interval|not found|no such vector|cannot", re.I)


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, KIT).is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT={root}")
    return root


def header(process, vdd, temp, seed=1, mismatch=False):
    """Model and condition lines for a run outside signoff."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process}")
    suffix = "_mismatch" if mismatch else ""
    models = Path(pdk_root(), KIT, MODELS)
    return (f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}\n"
            f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")


def spiceinit():
    kit = Path(pdk_root(), KIT, "libs.tech/ngspice/.spiceinit").read_text()
    return "set num_threads=1\n" + kit


def run(deck, folder, name="deck"):
    """One ngspice batch run in its own folder; returns every 'name = number' it prints.

    Any error line, failed measurement or non-zero exit raises SpiceError.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = {**os.environ, "PDK": KIT, "PDK_ROOT": pdk_root(), "OMP_NUM_THREADS": "1"}
    result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode or bad:
        first = bad[0] if bad else f"exit {result.returncode}"
        raise SpiceError(f"{path}: {first.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(netlist, cell):
    """Port order of a subcircuit, as its .subckt line gives it."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SpiceError(f"{netlist}: no .subckt {cell}")


def first_ports(netlists, cell):
    """Port order of cell from the first of the netlists that holds it."""
    for netlist in netlists:
        try:
            return subckt_ports(netlist, cell)
        except (SpiceError, OSError):
            continue
    raise SpiceError(f"no .subckt {cell} in {', '.join(str(n) for n in netlists)}")


def pool(jobs, workers=None):
    """Run (deck, folder, name) jobs, one ngspice process each, workers sized to the cores."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(lambda job: run(*job), jobs))
