import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

from atrel import pdk
from atrel.netlist import subcircuit

CORNER_LIBS = (("cornerHBT.lib", "hbt"), ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"),
               ("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"))
TYPICAL = {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)
FAILED = re.compile(r"^\s*(Error|ERROR)\b.*$|fatal error|no convergence|singular matrix|not a valid .* line, ignored",
                    re.M)
CONVERGENCE = re.compile(r"no convergence|singular matrix|timestep too small|gmin stepping failed"
                         r"|source stepping failed", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+'?([^'\s]+)'?", re.M)


class SimulationError(Exception):
    pass


class NoConvergence(SimulationError):
    """ngspice found no operating point or lost the transient; the circuit, not the bench, is at fault."""


class MissingFigure(SimulationError):
    pass


class Stopped(SimulationError):
    """The run was ended, or never started, because its batch stopped."""


def kit_root():
    try:
        return pdk.path()
    except pdk.KitMissing as error:
        raise SimulationError(str(error))


def kit_folder():
    try:
        return pdk.path("libs.tech", "ngspice")
    except pdk.KitMissing as error:
        raise SimulationError(str(error))


def kit_files():
    """The kit's files that every deck reads, through .spiceinit and the corner libraries."""
    root = kit_root()
    folder = root / "libs.tech" / "ngspice"
    init, models = folder / ".spiceinit", folder / "models"
    files = [init]
    if init.is_file():
        # ngspice runs with PDK=ihp-sg13g2 whatever the caller's PDK says
        values = {"PDK_ROOT": str(root.parent), "PDK": "ihp-sg13g2"}
        for name in OSDI.findall(init.read_text()):
            files.append(Path(re.sub(r"\$(PDK_ROOT|PDK)\b", lambda match: values[match.group(1)], name)))
    for name, _ in CORNER_LIBS:
        library = models / name
        files.append(library)
        if library.is_file():
            files += [models / include for include in INCLUDE.findall(library.read_text())]
    return list(dict.fromkeys(files))


def check_setup():
    """Refuse at once where ngspice or a kit file that the decks read is missing; return the kit's folder."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        missing = [path for path in kit_files() if not path.is_file()]
    except OSError as error:
        raise SimulationError(f"cannot read the IHP SG13G2 kit: {error}")
    if missing:
        more = f" and {len(missing) - 1} more of its files" if len(missing) > 1 else ""
        raise SimulationError(f"{missing[0]}{more}: missing from the IHP SG13G2 kit")
    return kit_root()


def header(corner=None, mismatch=False):
    sections = dict(TYPICAL, **(corner or {}))
    suffix = "_mismatch" if mismatch else ""
    return "".join(f".lib {name} {key}_{sections[key]}{suffix}\n" for name, key in CORNER_LIBS)


def spiceinit():
    text = (kit_folder() / ".spiceinit").read_text()
    return text + "set num_threads=1\n"


def seeded(deck, seed):
    """The deck with its seed as an option after the title line; ngspice 45 ignores rndseed set in .spiceinit."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={int(seed)}\n{rest}"


def read_figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


class Processes:
    """The ngspice processes of one batch, which can all be ended at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.closed = False
        self.sent = {}

    def start(self, command, **options):
        # started under the lock, so that a process cannot slip in after end() has looked
        with self.lock:
            if self.closed:
                raise Stopped("the batch was stopped before ngspice started")
            process = subprocess.Popen(command, **options)
            self.live.add(process)
            return process

    def forget(self, process):
        with self.lock:
            self.live.discard(process)

    def end(self, grace=3.0):
        """Start no more processes, terminate the live ones and kill those still running after grace seconds."""
        with self.lock:
            self.closed = True
            processes = list(self.live)
        for process in processes:
            if process.poll() is None:
                self.sent.setdefault(process, set()).add(signal.SIGTERM)
                process.terminate()
        # a second interrupt while waiting goes straight on to the kill
        try:
            deadline = time.monotonic() + grace
            for process in processes:
                process.wait(max(0.0, deadline - time.monotonic()))
        except (subprocess.TimeoutExpired, KeyboardInterrupt):
            pass
        finally:
            for process in processes:
                if process.poll() is None:
                    self.sent.setdefault(process, set()).add(signal.SIGKILL)
                    process.kill()

    def stopped(self, process):
        """Whether the process died of a signal that end() sent it, rather than of its own failure."""
        return process.returncode is not None and -process.returncode in self.sent.get(process, ())


def exit_text(status):
    if status >= 0:
        return f"exit {status}"
    try:
        return f"ngspice was killed by {signal.Signals(-status).name}"
    except ValueError:
        return f"ngspice was killed by signal {-status}"


def run(deck, folder, seed=1, timeout=600, processes=None):
    """Write the deck into its own folder, run ngspice once, return the printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / "deck.cir", folder / "deck.log"
    deck_path.write_text(seeded(deck, seed))
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    processes = Processes() if processes is None else processes
    try:
        process = processes.start(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SimulationError(f"{deck_path}: ngspice ran past {timeout} s, log {log_path}")
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        processes.forget(process)
    output = stdout + stderr
    log_path.write_text(output)
    if processes.stopped(process):
        raise Stopped(f"{deck_path}: ended with its batch ({exit_text(process.returncode)}); log {log_path}")
    failed = FAILED.search(output)
    if process.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed and process.returncode >= 0 else exit_text(process.returncode)
        error = NoConvergence if CONVERGENCE.search(output) else SimulationError
        raise error(f"{deck_path}: {reason}; log {log_path}")
    return read_figures(stdout)


def require(figures, names, where):
    """The named figures, each present and finite."""
    picked = {}
    for name in names:
        if name not in figures:
            raise MissingFigure(f"{where}: no {name} in the bench's output")
        if not math.isfinite(figures[name]):
            raise MissingFigure(f"{where}: {name} is {figures[name]}")
        picked[name] = figures[name]
    return picked


def deck(sizes, bench, corner=None, title="atrel", temp=None, vdd=None, mismatch=False):
    """A deck of the sized block and one bench, at a corner's sections, temperature and supply."""
    if vdd is not None:
        if "{vdd}" not in bench:
            raise SimulationError(f"{title}: the bench has no {{vdd}} to set the supply with")
        bench = bench.replace("{vdd}", f"{vdd:g}")
    temperature = f".temp {temp:g}\n" if temp is not None else ""
    return f"* {title}\n{header(corner, mismatch)}{temperature}{subcircuit(sizes)}{bench}"
