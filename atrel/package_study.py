import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from atrel import spice
from atrel.benches import measure_p1db
from atrel.measure.p1db import MeasureError

SEED = 20261222
CONFIG = "signoff/lna.toml"
NETLIST = Path("design/lna/lna.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*([-+0-9.eE]+))?\s*$")
MU_CORNERS = ("all_fast", "hbt_bcs", "tt")
BAND_CORNERS = ("all_slow", "passives_slow", "hbt_wcs", "tt")
P1DB_CORNERS = ("all_slow", "passives_slow", "hbt_wcs", "hbt_bcs", "all_fast", "res_bcs", "mos_ss", "tt")

# device groups by instance name, for the return paths
GROUPS = {
    "Q1's emitter bypass C2": (r"XC2_",),
    "Q1's sink Ms1": (r"XMs1_",),
    "C2 and Ms1": (r"XC2_", r"XMs1_"),
    "stage 1 (Q1, R2a, C2, Ms1, Cg1)": (r"XQ1", r"XR2a", r"XC2_", r"XMs1_", r"XCg1"),
    "supply filter Cq": (r"XCq",),
    "Q4's emitter bypass C3": (r"XC3_",),
    "C3, Ms4 and Q4": (r"XC3_", r"XMs4_", r"XQ4"),
    "stage 2 (Q2, Q3, Q4, R4, Cc2, C3, sinks, Cg4)": (r"XQ2", r"XQ3", r"XQ4", r"XR4", r"XCc2", r"XC3_", r"XMs4_",
                                                      r"XMr4", r"XMf4", r"XCg4"),
}

# added elements and resistor scales of the search, with their ranges
SPACE = {"ce1": (0.0, 10e-12), "ce4": (0.0, 3e-12), "cc1": (0.0, 200e-15), "cout": (0.0, 300e-15),
         "rb4": (0.0, 60.0), "cb4": (0.0, 500e-15),
         "R1": (1.0, 1.7), "R3": (1.0, 1.6), "R7": (0.9, 1.15), "R5": (0.8, 1.3), "R6a": (0.9, 2.0),
         "R2a": (0.4, 1.2), "Rc2": (0.4, 1.1), "Rr4": (0.9, 1.3), "Rr1": (0.65, 1.0)}

# the same with more room for Q4's current and the output load, for the search with input P1dB
LINEAR_SPACE = dict(SPACE, Rr4=(0.75, 1.3), R7=(0.8, 1.2), R6a=(0.6, 2.0))

# schematic aims: extraction takes about 0.55 dB of S21 and 0.8 dB of S11
AIMS = {"mu": 1.15, "s21": 15.7, "s11": -10.9, "s22": -10.9, "nf": 3.75, "s21_tt_max": 19.0, "idd": 15.5, "vce": 1.45,
        "sink": 0.07, "ip1db": -19.6}


class StudyError(Exception):
    pass


def figures(text):
    """Figures an ngspice log prints as 'name = value', with the frequency of a min or max as name_at."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        found[match.group(1)] = float(match.group(2))
        if match.group(3) is not None:
            found[match.group(1) + "_at"] = float(match.group(3))
    return found


def instance(line):
    return line.split()[0] if line.strip() and not line.startswith(("*", ".")) else ""


def regrounded(netlist, patterns, node):
    """Every ground terminal of the matching instances moved to node, a global net of the testbench."""
    lines = []
    moved = 0
    for line in netlist.splitlines():
        name = instance(line)
        if name and any(re.match(pattern, name) for pattern in patterns):
            words = line.split()
            words = [node if index > 0 and word == "GND" else word for index, word in enumerate(words)]
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if not moved:
        raise StudyError(f"no instance matches {', '.join(patterns)}")
    return f".global {node}\n" + "\n".join(lines) + "\n"


def scaled(netlist, name, factor):
    """The rppd instance name with its length times factor."""
    pattern = re.compile(rf"^({re.escape(name)} .* l=)([0-9.eE+-]+)", re.M)
    match = pattern.search(netlist)
    if not match:
        raise StudyError(f"no rppd {name} with a length")
    return pattern.sub(lambda found: found.group(1) + f"{float(found.group(2)) * factor:.5g}", netlist)


def added(netlist, lines):
    if ".ends" not in netlist:
        raise StudyError("netlist has no .ends")
    return netlist.replace(".ends", "\n".join(lines) + "\n.ends", 1)


def variant(netlist, values):
    """The netlist with the search's elements and scales; study elements are ideal and never leave this study."""
    lines = []
    for key, (first, second) in (("ce1", ("e1", "e1b")), ("ce4", ("e4", "e4b")), ("cc1", ("c1", "GND")),
                                 ("cout", ("RFOUT", "GND"))):
        if values.get(key, 0) > 0:
            lines.append(f"C{key}x {first} {second} {values[key]:.4g}")
    if values.get("rb4", 0) > 0:
        if "XQ4 RFOUT e2 e4 GND" not in netlist:
            raise StudyError("Q4 is not drawn as RFOUT e2 e4 GND")
        netlist = netlist.replace("XQ4 RFOUT e2 e4 GND", "XQ4 RFOUT b4 e4 GND")
        lines.append(f"Rb4x e2 b4 {values['rb4']:.4g}")
        if values.get("cb4", 0) > 0:
            lines.append(f"Cb4x b4 GND {values['cb4']:.4g}")
    for key, value in values.items():
        if key[0] == "R":
            netlist = scaled(netlist, "X" + key, value)
    return added(netlist, lines) if lines else netlist


class Runner:
    def __init__(self, root, workers):
        self.root = Path(root)
        self.workers = workers
        self.decks = {}

    def deck(self, bench, corner):
        key = (bench, corner)
        if key not in self.decks:
            out = self.root / "decks" / f"{bench}-{corner}"
            shutil.rmtree(out, ignore_errors=True)
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "--out", str(out)]
            done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
            found = list(out.glob(f"spec/{bench}/{corner}/run.sp"))
            if not found:
                raise StudyError(f"{' '.join(command)} wrote no deck: {done.stderr.strip()[-300:]}")
            self.decks[key] = found[0].read_text()
        return self.decks[key]

    def run(self, netlist, bench, corner, tag, edit=None):
        folder = self.root / "runs" / tag / f"{bench}-{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(netlist)
        (folder / ".spiceinit").write_text(spice.spiceinit())
        text = self.deck(bench, corner)
        (folder / "run.sp").write_text(edit(text) if edit else text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                              env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
        return figures(done.stdout), folder

    def many(self, jobs, workers=None):
        with ThreadPoolExecutor(workers or self.workers) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def least(values):
    """Least (value, where) pair; a missing figure is an error."""
    if not values or any(value is None for value, _ in values):
        raise StudyError("a figure is missing")
    return min(values)


def greatest(values):
    if not values or any(value is None for value, _ in values):
        raise StudyError("a figure is missing")
    return max(values)


def band(runner, netlist, tag, workers=None):
    jobs = [(netlist, "sp_package", corner, tag) for corner in MU_CORNERS]
    jobs += [(netlist, "sp", corner, tag) for corner in BAND_CORNERS]
    jobs += [(netlist, "op", corner, tag) for corner in ("all_fast", "hbt_wcs")]
    results = dict(zip([(job[1], job[2]) for job in jobs], [found for found, _ in runner.many(jobs, workers)]))

    def get(bench, name):
        return lambda corner: (results[(bench, corner)].get(name), corner)

    return {
        "mu": least(list(map(get("sp_package", "mu_min"), MU_CORNERS))),
        "s21": least(list(map(get("sp", "s21_min_db"), BAND_CORNERS))),
        "s11": greatest(list(map(get("sp", "s11_max_db"), BAND_CORNERS))),
        "s22": greatest(list(map(get("sp", "s22_max_db"), BAND_CORNERS))),
        "nf": greatest(list(map(get("sp", "nf_max_db"), BAND_CORNERS))),
        "s21_tt_max": get("sp", "s21_max_db")("tt"),
        "idd": get("op", "idd_ma")("all_fast"),
        "vce": greatest(list(map(get("op", "vce_max_v"), ("all_fast", "hbt_wcs")))),
        "sink": least(list(map(get("op", "sink_margin_min_v"), ("all_fast", "hbt_wcs")))),
    }


def shortfall(found):
    """Sum of the shortfalls against the aims, each in its own unit over a typical step."""
    aims = AIMS
    return (10 * max(0.0, aims["mu"] - found["mu"][0]) + 3 * max(0.0, aims["s21"] - found["s21"][0])
            + 3 * max(0.0, found["s11"][0] - aims["s11"]) + 3 * max(0.0, found["s22"][0] - aims["s22"])
            + 5 * max(0.0, found["nf"][0] - aims["nf"]) + 3 * max(0.0, found["s21_tt_max"][0] - aims["s21_tt_max"])
            + 3 * max(0.0, found["idd"][0] - aims["idd"]) + 10 * max(0.0, found["vce"][0] - aims["vce"])
            + 20 * max(0.0, aims["sink"] - found["sink"][0]))


def ip1db(runner, netlist, tag, corners=P1DB_CORNERS, workers=None):
    outcome = runner.many([(netlist, "p1db", corner, tag) for corner in corners], workers)
    points = []
    for corner, (_, folder) in zip(corners, outcome):
        try:
            points.append((measure_p1db(folder / "p1db.dat")["ip1db_dbm"], corner))
        except MeasureError as error:
            raise StudyError(f"p1db at {corner}: {error}")
    return least(points)


def returns_table(runner, netlist):
    rows = []
    for label, patterns in GROUPS.items():
        changed = regrounded(netlist, patterns, "board")
        found = runner.many([(changed, "sp_package", corner, "returns") for corner in MU_CORNERS])
        mu = least([(result.get("mu_min"), corner) for corner, (result, _) in zip(MU_CORNERS, found)])
        rows.append((label, mu))
    base = runner.many([(netlist, "sp_package", corner, "signed") for corner in MU_CORNERS])
    mu = least([(result.get("mu_min"), corner) for corner, (result, _) in zip(MU_CORNERS, base)])
    return [("none (every return on the paddle)", mu)] + rows


def search(runner, netlist, trials, seed=SEED, report=print):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=40)
    study = optuna.create_study(sampler=sampler)
    kept = []

    def objective(trial):
        values = {key: trial.suggest_float(key, low, high) for key, (low, high) in SPACE.items()}
        found = band(runner, variant(netlist, values), "search")
        kept.append((values, found))
        if trial.number % 25 == 24:
            report(f"trial {trial.number + 1} of {trials}")
        # a little credit for mu past the aim keeps the front moving once the aim is met
        return shortfall(found) - 0.3 * min(found["mu"][0], 1.4)

    study.optimize(objective, n_trials=trials, n_jobs=1)
    return kept, study.best_trial.number


def within(found):
    """Every aim but S21 and input P1dB met, so that the front trades S21 against mu alone."""
    return (found["s11"][0] <= AIMS["s11"] and found["s22"][0] <= AIMS["s22"] and found["nf"][0] <= AIMS["nf"]
            and found["idd"][0] <= AIMS["idd"] and found["vce"][0] <= AIMS["vce"] and found["sink"][0] >= AIMS["sink"])


def linear_search(runner, netlist, trials, seed=SEED, report=print):
    """As search, with input P1dB at all_slow in every trial; trials run in batches, told in order."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed, n_startup_trials=40))
    # the signed-off sizes first, as the reference of the front
    study.enqueue_trial({key: (1.0 if key[0] == "R" else 0.0) for key in LINEAR_SPACE})
    kept = []

    def evaluate(trial):
        values = {key: trial.suggest_float(key, low, high) for key, (low, high) in LINEAR_SPACE.items()}
        tag = f"linear{trial.number % runner.workers}"
        changed = variant(netlist, values)
        found = band(runner, changed, tag, workers=1)
        try:
            found["ip1db"] = ip1db(runner, changed, tag, ("all_slow",), workers=1)
        except StudyError:
            found["ip1db"] = (-99.0, "all_slow")
        return values, found

    while len(kept) < trials:
        batch = [study.ask() for _ in range(min(runner.workers, trials - len(kept)))]
        with ThreadPoolExecutor(runner.workers) as pool:
            outcome = list(pool.map(evaluate, batch))
        for trial, (values, found) in zip(batch, outcome):
            loss = shortfall(found) + 3 * max(0.0, AIMS["ip1db"] - found["ip1db"][0])
            study.tell(trial, loss - 0.3 * min(found["mu"][0], 1.4))
            kept.append((values, found))
        report(f"linear trial {len(kept)} of {trials}")
    return kept, study.best_trial.number


def front(kept):
    """Greatest band S21 for each step of package mu, from the kept trials within the other aims."""
    steps = (0.6, 0.8, 1.0, 1.1, 1.2)
    rows = []
    for step in steps:
        inside = [found for _, found in kept if found["mu"][0] >= step and within(found)]
        rows.append((step, max(inside, key=lambda found: found["s21"][0]) if inside else None))
    return rows


def markdown(returns, kept, best, best_ip1db, trials):
    lines = ["| returns on an ideal ground | least mu in the package |", "|---|---|"]
    lines += [f"| {label} | {mu:.2f} at {corner} |" for label, (mu, corner) in returns]
    lines += ["", f"| mu at least | trials | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) |", "|---|---|---|---|---|---|"]
    for step, found in front(kept):
        count = sum(1 for _, other in kept if other["mu"][0] >= step and within(other))
        if found is None:
            lines.append(f"| {step:.1f} | 0 | | | | |")
        else:
            lines.append(f"| {step:.1f} | {count} | {found['s21'][0]:.2f} at {found['s21'][1]} | {found['s11'][0]:.2f} | "
                         f"{found['s22'][0]:.2f} | {found['nf'][0]:.2f} |")
    values, found = kept[best]
    lines += ["", f"Trial {best + 1} of {trials} weighs best: mu {found['mu'][0]:.3f} at {found['mu'][1]}, S21 "
              f"{found['s21'][0]:.2f} dB at {found['s21'][1]}, input P1dB {best_ip1db[0]:.2f} dBm at {best_ip1db[1]}.",
              "", "```", json.dumps({key: float(f"{value:.4g}") for key, value in values.items()}), "```"]
    return "\n".join(lines) + "\n"


def linear_markdown(kept, trials):
    lines = [f"| mu at least | trials within the other aims | greatest S21 with input P1dB at least {AIMS['ip1db']} dBm "
             f"| greatest input P1dB with S21 at least {AIMS['s21']} dB |", "|---|---|---|---|"]
    for step in (0.6, 0.8, 1.0, 1.1, 1.2):
        inside = [found for _, found in kept if found["mu"][0] >= step and within(found)]
        linear = [found for found in inside if found["ip1db"][0] >= AIMS["ip1db"]]
        gained = [found for found in inside if found["s21"][0] >= AIMS["s21"]]
        s21 = f"{max(found['s21'][0] for found in linear):.2f} dB" if linear else "none"
        p1db = f"{max(found['ip1db'][0] for found in gained):.2f} dBm" if gained else "none"
        lines.append(f"| {step:.1f} | {len(inside)} | {s21} | {p1db} |")
    return "\n".join(lines) + f"\n\n{trials} trials, input P1dB at all_slow.\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atrel.package_study",
                                     description="return paths and added roll-off elements against mu in the package")
    parser.add_argument("--trials", type=int, default=300)
    parser.add_argument("--linear-trials", type=int, default=240)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", default="build/package_study")
    arguments = parser.parse_args(argv)
    if not NETLIST.is_file():
        print(f"package_study: {NETLIST} not found; run from the project's root", file=sys.stderr)
        return 1
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        print("package_study: signoff and ngspice must be on PATH", file=sys.stderr)
        return 1
    runner = Runner(arguments.out, arguments.workers)
    netlist = NETLIST.read_text()
    try:
        returns = returns_table(runner, netlist)
        kept, best = search(runner, netlist, arguments.trials, report=lambda text: print(text, file=sys.stderr))
        best_ip1db = ip1db(runner, variant(netlist, kept[best][0]), "best")
        linear, _ = linear_search(runner, netlist, arguments.linear_trials, report=lambda text: print(text, file=sys.stderr))
    except StudyError as error:
        print(f"package_study: {error}", file=sys.stderr)
        return 1
    print(markdown(returns, kept, best, best_ip1db, arguments.trials) + "\n" + linear_markdown(linear, arguments.linear_trials),
          end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
