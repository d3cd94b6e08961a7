import argparse
import contextlib
import importlib
import io
import os
import shutil
import signal
import sys
import threading
import tempfile
from pathlib import Path

from atrel import corners, runner, spice, views
from atrel.runner import BatchError
from atrel.sizes import SizesError
from atrel.spice import SimulationError
from atrel.corners import CornerError
from atrel.hand.dc import ConvergenceError
from atrel.hand.kit import KitError
from atrel.measure.p1db import MeasureError
from atrel.report import ReportError
from atrel.target import DEFAULT, TargetError, load
from atrel.views import ViewError

TRIALS = 160


class SizingMiss(Exception):
    """The final design misses rows; it was written only under a name that says so."""


def replace_folder(tmp, dest):
    """Put the finished folder tmp in the place of dest, which may or may not exist."""
    tmp, dest = Path(tmp), Path(dest)
    if not dest.exists():
        os.rename(tmp, dest)
        return
    old = Path(tempfile.mkdtemp(dir=dest.parent, prefix=f".{dest.name}.old."))
    os.rename(dest, old / dest.name)
    try:
        os.rename(tmp, dest)
    except OSError:
        os.rename(old / dest.name, dest)
        raise
    shutil.rmtree(old)


class WrittenThenInterrupted(KeyboardInterrupt):
    """SIGINT came while the finished folder took the place of the old one."""


@contextlib.contextmanager
def interrupts_held():
    """Hold SIGINT off while the block runs; one that came meanwhile is raised after it as WrittenThenInterrupted."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    came = []
    previous = signal.signal(signal.SIGINT, lambda number, frame: came.append(number))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)
    if came:
        raise WrittenThenInterrupted()


def umask():
    mask = os.umask(0o077)
    os.umask(mask)
    return mask


@contextlib.contextmanager
def staged(dest):
    """Yield a copy of dest beside it; it replaces dest only if the block ends without an error."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(dir=dest.parent, prefix=f".{dest.name}.new."))
    try:
        # mkdtemp makes its folder 0700; a new design folder takes the umask instead, and the copy
        # of an existing one takes its mode from copytree
        tmp.chmod(0o777 & ~umask())
        if dest.exists():
            shutil.copytree(dest, tmp, symlinks=True, dirs_exist_ok=True)
        yield tmp
        with interrupts_held():
            replace_folder(tmp, dest)
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}")
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def corner_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"expected corner names separated by commas, got {text!r}")
    try:
        known = corners.load()
    except CornerError as error:
        raise argparse.ArgumentTypeError(str(error))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise argparse.ArgumentTypeError(f"unknown corners {', '.join(unknown)}; known: {', '.join(known)}")
    return names


def parser():
    top = argparse.ArgumentParser(prog="atrel", description="Size the atrel amplifier and write its views.")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the amplifier for a target")
    size.add_argument("target", nargs="?", default=str(DEFAULT), help=f"target file (default {DEFAULT})")
    size.add_argument("--design", default="design", help="design folder (default design)")
    size.add_argument("--trials", type=count, default=TRIALS, help=f"simulation trials (default {TRIALS})")
    size.add_argument("--workers", type=count, help="parallel ngspice runs (default ATREL_WORKERS or the core count)")
    size.add_argument("--samples", type=count,
                      help="mismatch samples at tt, for the allowance and the final check (default the target's)")
    size.add_argument("--check-corners", type=corner_list, metavar="NAME,...",
                      help="corners of the final check (default the target's)")
    size.add_argument("--build", default="build/sizing",
                      help="folder of the ngspice runs (default build/sizing); one for each sizing run at a time")
    size.add_argument("--refine-anyway", action="store_true",
                      help="go on to the refinement where the hand model shows the target out of reach")

    views = commands.add_parser("views", help="write schematics, netlists and testbenches")
    views.add_argument("--design", default="design", help="design folder (default design)")
    views.add_argument("--benches", default="benches", help="testbench folder (default benches)")
    views.add_argument("--target", default=str(DEFAULT), help=f"target file for the ports (default {DEFAULT})")

    table = commands.add_parser("table", help="print the figures of a sized design against its target")
    table.add_argument("--design", default="design", help="design folder (default design)")
    table.add_argument("--target", help="target file that judges the figures (default the one they were sized for)")
    table.add_argument("--unmet", action="store_true", help="the design written under lna_unmet")
    return top


def run_size(arguments):
    target = load(arguments.target)
    workers = arguments.workers or runner.default_workers()
    # a missing tool or kit file would otherwise show only after the hand step
    spice.check_setup()
    views.check_setup()
    sizing = importlib.import_module("atrel.sizing")
    # options left out keep the sizing's own defaults
    options = {name: getattr(arguments, name) for name in ("samples", "check_corners")
               if getattr(arguments, name) is not None}
    options["root"] = Path(arguments.build)
    if arguments.refine_anyway:
        options["refine_anyway"] = True
    sizing.size(target, Path(arguments.design), arguments.trials, workers, **options)


def run_views(arguments):
    from atrel import benches, sizes, views
    views.write(Path(arguments.design))
    benches.write(Path(arguments.benches), load(arguments.target),
                  sizes.load(Path(arguments.design) / "lna" / "sizes.toml"))


def run_table(arguments):
    from atrel import report
    text = report.table(Path(arguments.design), arguments.target, "lna_unmet" if arguments.unmet else "lna")
    if isinstance(text, str):
        print(text)


def main(argv=None):
    # progress lines must reach a pipe or log file as they are printed, not when the run ends
    for stream in (sys.stdout, sys.stderr):
        if isinstance(stream, io.TextIOWrapper):
            stream.reconfigure(line_buffering=True)
    name = None
    try:
        arguments = parser().parse_args(argv)
        name = arguments.command
        {"size": run_size, "views": run_views, "table": run_table}[name](arguments)
    except WrittenThenInterrupted:
        print("interrupted after the design was written", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        # the sizing writes its design folder only through staged(), which drops its copy on the way out
        left = "; design left as it was" if name == "size" else ""
        print(f"interrupted{left}", file=sys.stderr)
        return 130
    except TargetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except SizingMiss as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (SimulationError, SizesError, BatchError, ViewError, ReportError, CornerError, MeasureError, KitError,
            ConvergenceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
