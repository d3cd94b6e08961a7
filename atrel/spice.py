import os
import re
import subprocess
from pathlib import Path

from atrel import pdk
from atrel.netlist import subcircuit

CORNER_LIBS = (("cornerHBT.lib", "hbt"), ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"),
               ("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"))
TYPICAL = {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)


class SimulationError(Exception):
    pass


def kit_folder():
    try:
        return pdk.path("libs.tech", "ngspice")
    except pdk.KitMissing as error:
        raise SimulationError(str(error))


def header(corner=None):
    sections = dict(TYPICAL, **(corner or {}))
    return "".join(f".lib {name} {key}_{sections[key]}\n" for name, key in CORNER_LIBS)


def spiceinit(seed):
    text = (kit_folder() / ".spiceinit").read_text()
    return text + f"set num_threads=1\nset rndseed={seed}\n"


def run(deck, folder, seed=1, timeout=600):
    """Write the deck into its own folder, run ngspice once, return the printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / "deck.cir", folder / "deck.log"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(seed))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice ran past {timeout} s, log {log_path}")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    log_path.write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(Error|ERROR)\b.*$|fatal error|no convergence|singular matrix|not a valid .* line, ignored",
                       result.stdout + result.stderr, re.M)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise SimulationError(f"{deck_path}: {reason}; log {log_path}")
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures[name] = float(value)
    return figures


def deck(sizes, bench, corner=None, title="atrel"):
    return f"* {title}\n{header(corner)}{subcircuit(sizes)}{bench}"
