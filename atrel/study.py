import argparse
import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import optuna

from atrel import sizing
from atrel.cli import count
from atrel.hand.dc import ConvergenceError
from atrel.measure.p1db import MeasureError
from atrel.spice import MissingFigure, NoConvergence, SimulationError
from atrel.target import DEFAULT, TargetError, load

SEED = 20261221
BUILD = "build/study"
SHARES = (0.25, 0.5, 1.0)
NO_POINT = "no operating point"
NAMES = {"atrel": "atrel (hand model, then climb)", "tpe": "optuna TPE from a random start"}


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    trial: int
    runs: int
    calibration: bool
    # least margin as the cost weighs it; None where the trial gave no figures
    least: float | None
    met: bool
    # judged after a calibration that gave figures; the others count only in runs
    calibrated: bool = True
    cost: float | None = None
    failure: str = ""
    # the target's rows past their limits, each at its worst point
    short: tuple = ()
    # every row of the target within its limit at the nominal figures, without the mismatch allowance
    nominal: bool = False


def nominal_short(target, found):
    rows = {row.name: row for row in target.rows}
    return {entry.row for entry in found if entry.row in rows and sizing.slack(rows[entry.row], entry.value) < 0}


def record(number, runs, calibration, trial, target, calibrated=True, failure=""):
    if trial is None:
        return Record(number, runs, calibration, None, False, calibrated, None, failure or NO_POINT)
    short = tuple(f"{name} at {entry.where}" for name, entry in sizing.short_rows(target, trial.margins).items())
    return Record(number, runs, calibration, float(sizing.worst(trial.margins).margin), not short, calibrated,
                  float(trial.cost), short=short, nominal=not nominal_short(target, trial.margins))


def checked(records):
    records = list(records)
    if not records:
        raise StudyError("no trials to count")
    for index, entry in enumerate(records):
        if not isinstance(entry, Record):
            raise StudyError(f"entry {index} is not a trial record: {entry!r}")
        if isinstance(entry.runs, bool) or not isinstance(entry.runs, int) or entry.runs < 0:
            raise StudyError(f"trial {entry.trial}: ngspice runs must be a whole number of at least 0, "
                             f"got {entry.runs!r}")
        for name in ("met", "nominal", "calibrated", "calibration"):
            if not isinstance(getattr(entry, name), bool):
                raise StudyError(f"trial {entry.trial}: {name} must be true or false, got {getattr(entry, name)!r}")
        if entry.least is None:
            if entry.met or entry.nominal:
                raise StudyError(f"trial {entry.trial}: met without a least margin")
        elif (isinstance(entry.least, bool) or not isinstance(entry.least, (int, float))
              or not math.isfinite(entry.least)):
            raise StudyError(f"trial {entry.trial}: least margin {entry.least!r} is not a finite number")
        if not isinstance(entry.short, tuple) or not all(isinstance(text, str) for text in entry.short):
            raise StudyError(f"trial {entry.trial}: short rows {entry.short!r} are not a list of texts")
        if entry.least is not None and entry.met == bool(entry.short):
            raise StudyError(f"trial {entry.trial}: met is {entry.met} with short rows {list(entry.short)}")
        if entry.met and not entry.nominal:
            raise StudyError(f"trial {entry.trial}: met with the mismatch allowance but not without it")
        if entry.trial != index:
            raise StudyError(f"trial {entry.trial} stands at place {index}; the records must run from trial 0 in order")
    return records


def total_runs(records):
    return sum(entry.runs for entry in checked(records))


def first_met(records, nominal=False):
    """The ngspice runs up to and including the first trial that meets every row, and that trial; None if none does.

    With `nominal`, a row is met at its nominal figure, without the mismatch allowance.
    """
    runs = 0
    for entry in checked(records):
        runs += entry.runs
        if (entry.nominal if nominal else entry.met) and entry.calibrated:
            return runs, entry.trial
    return None


def best_at(records, budget):
    """The greatest least margin of the trials that ended within `budget` ngspice runs; None if none did."""
    if isinstance(budget, bool) or not isinstance(budget, int) or budget < 0:
        raise StudyError(f"a run count must be a whole number of at least 0, got {budget!r}")
    runs, best = 0, None
    for entry in checked(records):
        runs += entry.runs
        if runs > budget:
            break
        if entry.calibrated and entry.least is not None and (best is None or entry.least > best):
            best = entry.least
    return best


def checkpoints(*searches):
    smaller = min(total_runs(records) for records in searches)
    return sorted({max(1, round(share * smaller)) for share in SHARES})


# trials that stop on the circuit rather than on the tools
def circuit_failure(error):
    if isinstance(error, (NoConvergence, MissingFigure, ConvergenceError)):
        return True
    return isinstance(error, SimulationError) and isinstance(error.__cause__, MeasureError)


class CountedSearch(sizing.Search):
    """The sizing's own search, with the ngspice runs and verdict of each trial kept as records."""

    def __init__(self, target, workers, root, start_ohms, log=None):
        super().__init__(target, workers, root, start_ohms)
        self.records, self.jobs, self.calibrated = [], 0, False
        self.found = {}
        self.log = Path(log) if log else None

    def batch(self, design, calibrate):
        batch = super().batch(design, calibrate)
        self.jobs += len(batch.jobs)
        return batch

    def calibrate(self, design, results):
        super().calibrate(design, results)
        self.calibrated = True

    def uncalibrated(self):
        # without a calibration the estimate is the hand model's own, with no allowance for mismatch
        if not self.offsets:
            self.offsets = dict.fromkeys(self.p1db_corners, 0.0)

    def trial(self, x, calibrate=False):
        self.jobs = 0
        try:
            found = super().trial(x, calibrate)
        except (SimulationError, ConvergenceError) as error:
            if not circuit_failure(error):
                raise
            # a p1db run that stops on the circuit is a failed trial here, though the sizing would end on it
            where = "hand model: " if isinstance(error, ConvergenceError) else ""
            self.keep(record(self.count - 1, self.jobs, calibrate, None, self.target, self.calibrated,
                             where + first_line(error)))
            if calibrate:
                raise
            return None
        self.keep(record(self.count - 1, self.jobs, calibrate, found, self.target, self.calibrated))
        if found is not None:
            self.found[found.number] = found
        return found

    def keep(self, entry):
        self.records.append(entry)
        if self.log:
            self.log.write_text(json.dumps([asdict(item) for item in self.records], indent=1) + "\n")


def first_line(error):
    return str(error).splitlines()[0][:200] if str(error) else type(error).__name__


def tpe(search, trials, seed=SEED, every=sizing.P1DB_EVERY, report=print):
    """TPE over the climb's space and cost, with a calibration on the first trial and then every `every` trials
    at the best point so far."""
    low, high = search.candidates.low, search.candidates.high
    space = {name: optuna.distributions.FloatDistribution(float(low[k]), float(high[k]))
             for k, name in enumerate(sizing.RESISTORS)}
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    calibrated = None
    while search.count < trials:
        calibrate = calibrated is None or search.count - calibrated >= every
        if calibrate:
            calibrated = search.count
            if study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
                study.enqueue_trial(study.best_trial.params)
        asked = study.ask(space)
        x = np.array([asked.params[name] for name in sizing.RESISTORS])
        number = search.count
        try:
            found = search.trial(x, calibrate)
        except (SimulationError, ConvergenceError) as error:
            if not (calibrate and circuit_failure(error)):
                raise
            # most random points are no amplifier, and a p1db run finds no 1 dB point there, so the search
            # goes on with the hand estimate uncalibrated until the next calibration gives figures
            search.uncalibrated()
            found = None
        kind = ", calibration" if calibrate else ""
        if found is None:
            study.tell(asked, state=optuna.trial.TrialState.FAIL)
            report(f"  trial {number} of {trials}{kind}: no figures")
            continue
        study.tell(asked, found.cost)
        report(f"  trial {number} of {trials}{kind}: {sizing.describe(found)}; "
               f"best so far trial {study.best_trial.number}, cost {study.best_value:+.4f}")
    return study


def load_text():
    one, five, fifteen = os.getloadavg()
    return f"{one:.2f}, {five:.2f}, {fifteen:.2f}"


@dataclass
class Run:
    name: str
    workers: int
    load: str
    seconds: float
    records: list
    final: "Final | None" = None


@dataclass(frozen=True)
class Final:
    """The sizing's own final check of a search's best trial."""
    trial: int
    runs: int
    misses: tuple = ()
    error: str = ""


def runs_through(records, trial):
    """ngspice runs of every trial up to and including `trial`."""
    records = checked(records)
    if trial not in [entry.trial for entry in records]:
        raise StudyError(f"no record of trial {trial}")
    return sum(entry.runs for entry in records if entry.trial <= trial)


def final_check(best, target, workers, folder, report):
    if best is None:
        return None
    try:
        _, misses, results = sizing.check(best.design, target, folder, workers, report=report)
    except (SimulationError, ConvergenceError) as error:
        return Final(best.number, 0, error=first_line(error))
    runs = sum(len(benches) for benches in results.values())
    return Final(best.number, runs, tuple(misses))


def final_text(run, points):
    final = run.final
    if final is None:
        return "no trial with figures"
    head = f"trial {final.trial}, after {runs_through(run.records, final.trial)} runs"
    if final.error:
        return f"{head}: the check stopped on {final.error}"
    if not final.misses:
        return f"{head}: every row met at {points}, in {final.runs} runs"
    rows = list(dict.fromkeys(name for name, _ in final.misses))
    return (f"{head}: {plural(len(final.misses), 'point')} missed in {final.runs} runs, on "
            f"{plural(len(rows), 'row')} ({', '.join(rows)}); first {final.misses[0][1]}")


def run_atrel(target, ohms, trials, workers, folder, report):
    search = CountedSearch(target, workers, folder, ohms, folder / "trials.json")
    load_before, start = load_text(), time.perf_counter()
    report(f"{folder.name}: {trials} trials on {workers} workers, load {load_before}")
    best = sizing.climb(search, trials, report, sizing.P1DB_EVERY, sizing.REACH)
    return Run(folder.name, workers, load_before, time.perf_counter() - start, search.records), best


def run_tpe(target, trials, workers, folder, report):
    search = CountedSearch(target, workers, folder, sizing.START_OHMS, folder / "trials.json")
    load_before, start = load_text(), time.perf_counter()
    report(f"{folder.name}: {trials} trials on {workers} workers, load {load_before}")
    found = tpe(search, trials, report=report)
    best = search.found.get(found.best_trial.number) if found.get_trials(
        deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)) else None
    return Run(folder.name, workers, load_before, time.perf_counter() - start, search.records), best


def met_text(records, nominal=False):
    found = first_met(records, nominal)
    if found is None:
        return "not reached within the budget"
    runs, trial = found
    return f"{runs} (trial {trial})"


def plural(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def margin_text(value):
    return "none yet" if value is None else f"{value:+.4f}"


def best(records):
    return best_at(records, total_runs(records))


def best_trial(records):
    found = [entry for entry in checked(records) if entry.calibrated and entry.least is not None]
    return max(found, key=lambda entry: entry.least) if found else None


def short_text(records):
    entry = best_trial(records)
    if entry is None:
        return "no trial"
    return f"trial {entry.trial}: {', '.join(entry.short) or 'none'}"


def first_calibration(records):
    for entry in checked(records):
        if entry.calibration and entry.least is not None:
            return entry.trial
    return None


def search_text(label, records):
    found = first_met(records)
    if found is None:
        entry = best_trial(records)
        tail = ("none of them had a calibrated least margin" if entry is None
                else f"its best least margin was {margin_text(entry.least)} at trial {entry.trial}, short of "
                     f"{', '.join(entry.short)}")
        return (f"{label} met no trial by the search's own judgement within its "
                f"{plural(len(records), 'trial')} "
                f"({plural(total_runs(records), 'ngspice run')}), and {tail}.")
    return (f"{label} first met every row at trial {found[1]}, after {found[0]} ngspice runs, and reached a best "
            f"least margin of {margin_text(best(records))} in {plural(len(records), 'trial')}.")


def summary(runs, hand_seconds, timing):
    atrel, other = runs["atrel"].records, runs["tpe"].records
    lines = [f"The hand step took {hand_seconds:.1f} s and ran no ngspice.",
             search_text("From its design the climb", atrel), search_text("TPE", other)]
    calibration = first_calibration(other)
    failed = sum(entry.calibration and entry.least is None for entry in other)
    if failed:
        lines.append(f"Of the calibrations of TPE, {failed} gave no figures, and its first calibration with "
                     f"figures was {'never reached' if calibration is None else f'trial {calibration}'}.")
    nominal = [first_met(records, nominal=True) for records in (atrel, other)]
    texts = ["not within the budget" if found is None else f"at trial {found[1]} after {found[0]} runs"
             for found in nominal]
    lines.append(f"Without the mismatch allowance the climb met every row {texts[0]}, and TPE {texts[1]}.")
    found, seen = first_met(atrel), first_met(other)
    if found and seen:
        lines.append(f"TPE needed {seen[0] / found[0]:.1f} times the ngspice runs of the climb to its first met "
                     "design.")
    for label, run in (("the climb", runs["atrel"]), ("TPE", runs["tpe"])):
        final = run.final
        if final is None:
            continue
        spent = runs_through(run.records, final.trial)
        verdict = ("stopped on an error" if final.error
                   else f"met every row, so it had reached a met design within {spent + final.runs} runs"
                   if not final.misses
                   else f"missed rows at {plural(len(final.misses), 'point')}")
        lines.append(f"In the sizing's final check ({final.runs} runs), the pick of {label} (trial {final.trial}, "
                     f"after {spent} runs) {verdict}.")
    points = checkpoints(atrel, other)
    ahead = sum(best_at(atrel, budget) is not None
                and (best_at(other, budget) is None or best_at(atrel, budget) > best_at(other, budget))
                for budget in points)
    lines.append(f"The climb was ahead at {ahead} of the {len(points)} run counts compared below.")
    if len(timing) >= 2:
        first, last = timing[0], timing[-1]
        lines.append(f"The refinement of {plural(len(first.records), 'trial')} took {first.seconds:.0f} s on "
                     f"{plural(first.workers, 'worker')} and {last.seconds:.0f} s on "
                     f"{last.workers}, {first.seconds / last.seconds:.1f} times faster, on a machine shared with "
                     "other work (loads below).")
    return " ".join(lines)


def body(command, runs, hand_seconds, timing, samples, points="the target's check points"):
    atrel, other = runs["atrel"], runs["tpe"]
    lines = ["# Sizing study: atrel against optuna TPE", "",
             summary(runs, hand_seconds, timing), "",
             f"The study was run as `{command}` on the default target. Both searches weigh a trial by the "
             "sizing's own cost at the target's refine corners and ends, over ln(ohms) of the same resistors "
             "between the same bounds, with at most the same count of trials. The climb starts from the hand "
             f"step's design, and TPE (seed {SEED}) from its own random trials. A calibration trial (the p1db "
             f"bench and {samples} mismatch samples) runs on the first trial and again once {sizing.P1DB_EVERY} "
             "trials have passed, at the best point so far. The climb also calibrates early when it reaches the "
             "edge of the P1dB estimate's reach.", "",
             "A trial is met when every row of the target holds at its limit at the trial's points once the "
             "mismatch allowance of the last calibration is taken off, which is how the sizing names its short "
             "rows. The count without the mismatch allowance judges the nominal figures alone. Input P1dB comes "
             "from the calibrated hand estimate between calibrations. The least margin is the one the cost "
             "weighs, past the aimed margin and the mismatch allowance, as a share of the limit. Every job of a "
             "batch counts as one ngspice run, including the jobs of a batch that stopped on a failed run.", "",
             "A calibration at a point that is no amplifier gives no figures, because its p1db run finds no 1 dB "
             "point or the hand model finds no operating point. TPE then goes on with the hand estimate "
             "uncalibrated and without a mismatch allowance until a calibration gives figures. Such trials count "
             "in the runs but neither as met nor in the least margins.", "",
             "Each search's pick, its trial of least cost, then runs the sizing's own final check, as `atrel "
             f"size` does on its result: every corner of the target's check with the p1db bench, its ends and "
             f"{samples} mismatch samples at tt, each row judged on the simulated figures.", "",
             "## Searches", "",
             f"| | {NAMES['atrel']} | {NAMES['tpe']} |", "|---|---|---|"]
    rows = [("trials", lambda run: str(len(run.records))),
            ("calibration trials", lambda run: str(sum(entry.calibration for entry in run.records))),
            ("first calibration with figures", lambda run: "none" if first_calibration(run.records) is None
             else f"trial {first_calibration(run.records)}"),
            ("trials without figures", lambda run: str(sum(entry.least is None for entry in run.records))),
            ("trials judged uncalibrated", lambda run: str(sum(not entry.calibrated for entry in run.records))),
            ("ngspice runs", lambda run: str(total_runs(run.records))),
            ("ngspice runs to the first met design", lambda run: met_text(run.records)),
            ("the same, without the mismatch allowance", lambda run: met_text(run.records, nominal=True)),
            ("best least margin", lambda run: margin_text(best(run.records))),
            ("rows short at the best trial", lambda run: short_text(run.records)),
            ("final check of the trial the search picks by cost", lambda run: final_text(run, points)),
            ("load before (1, 5, 15 min)", lambda run: run.load),
            ("wall time", lambda run: f"{run.seconds:.0f} s")]
    for label, value in rows:
        lines.append(f"| {label} | {value(atrel)} | {value(other)} |")
    lines.append(f"| hand step, no ngspice | {hand_seconds:.1f} s | none |")
    failures = [(name, entry) for name, run in runs.items() for entry in run.records
                if entry.least is None and entry.failure != NO_POINT]
    if failures:
        lines += ["", f"The trials without figures other than those with {NO_POINT} ended on these errors:", ""]
        lines += [f"- {name} trial {entry.trial}: {entry.failure}" for name, entry in failures]
    lines += ["", "## Best least margin at equal ngspice runs", "",
              "| ngspice runs | atrel | TPE |", "|---|---|---|"]
    for budget in checkpoints(atrel.records, other.records):
        lines.append(f"| {budget} | {margin_text(best_at(atrel.records, budget))} | "
                     f"{margin_text(best_at(other.records, budget))} |")
    if timing:
        lines += ["", "## Wall time of the refinement", "",
                  f"The refinement ran from the hand step's design for {plural(len(timing[0].records), 'trial')} "
                  f"with {plural(sum(entry.calibration for entry in timing[0].records), 'calibration')}, once for "
                  "each worker count, after the searches above.", "",
                  "| workers | load before (1, 5, 15 min) | ngspice runs | wall time |", "|---|---|---|---|"]
        for run in timing:
            lines.append(f"| {run.workers} | {run.load} | {total_runs(run.records)} | {run.seconds:.0f} s |")
    return "\n".join(lines) + "\n"


def counts(text):
    try:
        values = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected whole numbers separated by commas, got {text!r}")
    if not values or any(value < 1 for value in values):
        raise argparse.ArgumentTypeError(f"every count must be at least 1, got {text!r}")
    return values


def command_line(arguments):
    words = ["python -m atrel.study", f"--trials {arguments.trials}", f"--workers {arguments.workers}",
             f"--out {arguments.out}", f"--timing-trials {arguments.timing_trials}",
             f"--timing-workers {','.join(map(str, arguments.timing_workers))}"]
    if arguments.build != BUILD:
        words.append(f"--build {arguments.build}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atrel.study",
                                     description="Hold atrel's two-step sizing against optuna TPE in ngspice runs.")
    parser.add_argument("--trials", type=count, required=True, help="trial budget of each search")
    parser.add_argument("--workers", type=count, required=True, help="parallel ngspice runs of the searches")
    parser.add_argument("--out", required=True, help="report to write")
    parser.add_argument("--timing-trials", type=count, default=8, help="trials of the timed refinement (default 8)")
    parser.add_argument("--timing-workers", type=counts, default=[1, 8],
                        help="worker counts of the timed refinement (default 1,8)")
    parser.add_argument("--build", default=BUILD, help=f"folder of the ngspice runs (default {BUILD})")
    arguments = parser.parse_args(argv)
    for stream in (sys.stdout, sys.stderr):
        stream.reconfigure(line_buffering=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    root = Path(arguments.build)
    command = command_line(arguments)
    try:
        target = load(DEFAULT)
        start = time.perf_counter()
        _, ohms = sizing.hand_size(target)
        hand_seconds = time.perf_counter() - start
        print(f"hand step: {hand_seconds:.1f} s")
        picks = [run_atrel(target, ohms, arguments.trials, arguments.workers, root / "atrel", print),
                 run_tpe(target, arguments.trials, arguments.workers, root / "tpe", print)]
        for run, best in picks:
            print(f"{run.name}: final check of trial {'none' if best is None else best.number}")
            run.final = final_check(best, target, arguments.workers, root / run.name / "check", print)
        runs = {run.name: run for run, _ in picks}
        timing = [run_atrel(target, ohms, arguments.timing_trials, workers, root / f"timing_{workers}w", print)[0]
                  for workers in arguments.timing_workers]
        points = (f"{plural(len(target.corners.check), 'corner')}, {plural(len(target.corners.ends), 'end')} and "
                  f"{plural(target.corners.samples, 'sample')}")
        text = body(command, runs, hand_seconds, timing, target.corners.samples, points)
    except (TargetError, SimulationError, ConvergenceError, MeasureError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"<!-- generated by `{command}` at commit {sizing.commit()}; do not edit -->\n" + text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
