import dataclasses

import numpy as np
import pytest

from atrel import sizing, study
from atrel.spice import MissingFigure, NoConvergence
from atrel.study import Record, StudyError
from atrel.target import load
from conftest import ROOT


@pytest.fixture(scope="module")
def target():
    return load(ROOT / "targets" / "uwb_lna.toml")


def trials(*entries):
    """Records from (runs, least, met) in trial order; a least of None is a trial without figures."""
    found = []
    for number, (runs, least, met) in enumerate(entries):
        short = () if met or least is None else ("every_corner.nf_max_db at all_slow",)
        found.append(Record(number, runs, number == 0, least, met, short=short, nominal=met))
    return found


# runs to the first met design

@pytest.mark.parametrize("entries, expected", [
    ([(105, -0.2, False), (20, 0.01, True)], (125, 1)),
    ([(105, 0.01, True), (20, -0.2, False)], (105, 0)),
    ([(105, -0.2, False), (20, None, False), (20, 0.0, True), (20, 0.3, True)], (145, 2)),
])
def test_first_met_counts_every_run_up_to_it(entries, expected):
    assert study.first_met(trials(*entries)) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_first_met_without_the_allowance_in_both_orders(order):
    records = trials((105, -0.2, False), (20, -0.1, False), (20, -0.05, False))
    nominal = [dataclasses.replace(records[1], nominal=True), records[2]][::order]
    records = [records[0]] + [dataclasses.replace(entry, trial=number) for number, entry in enumerate(nominal, 1)]
    assert study.first_met(records, nominal=True) == ((125, 1) if order == 1 else (145, 2))
    assert study.first_met(records) is None


def test_no_met_trial_is_not_reached():
    records = trials((105, -0.2, False), (20, -0.1, False), (20, None, False))
    assert study.first_met(records) is None
    assert study.met_text(records) == "not reached within the budget"


def test_met_text_names_runs_and_trial():
    assert study.met_text(trials((105, -0.2, False), (20, 0.1, True))) == "125 (trial 1)"


# best least margin at equal runs

@pytest.mark.parametrize("order", [1, -1])
def test_best_at_takes_the_greatest_in_both_orders(order):
    values = [-0.05, 0.02][::order]
    records = trials((10, values[0], False), (10, values[1], False))
    assert study.best_at(records, 20) == 0.02
    assert study.best_at(records, 10) == values[0]


def test_best_at_leaves_out_a_trial_one_run_past_the_count():
    records = trials((10, -0.05, False), (10, 0.02, False))
    assert study.best_at(records, 19) == -0.05
    assert study.best_at(records, 9) is None


def test_uncalibrated_trials_count_only_in_runs():
    records = trials((105, None, False), (20, 0.3, True), (20, -0.1, False))
    records[1] = dataclasses.replace(records[1], calibrated=False)
    assert study.first_met(records) is None
    assert study.best_at(records, 145) == -0.1
    assert study.total_runs(records) == 145


def test_best_at_skips_trials_without_figures():
    records = trials((10, -0.05, False), (10, None, False))
    assert study.best_at(records, 20) == -0.05


@pytest.mark.parametrize("budget", [-1, 2.5, True, "10"])
def test_best_at_refuses_a_bad_run_count(budget):
    with pytest.raises(StudyError):
        study.best_at(trials((10, 0.0, False)), budget)


@pytest.mark.parametrize("order", [1, -1])
def test_checkpoints_follow_the_smaller_total(order):
    searches = [trials((100, 0.0, False)), trials((100, 0.0, False), (60, 0.0, False))][::order]
    assert study.checkpoints(*searches) == [25, 50, 100]


# garbled or empty trial lists

def garbled():
    good = trials((10, -0.1, False), (20, 0.1, True))
    return {
        "negative runs": [good[0], dataclasses.replace(good[1], runs=-20)],
        "runs not whole": [dataclasses.replace(good[0], runs=10.0), good[1]],
        "least not a number": [dataclasses.replace(good[0], least=float("nan")), good[1]],
        "least as text": [dataclasses.replace(good[0], least="0.1"), good[1]],
        "met as text": [dataclasses.replace(good[0], met="no"), good[1]],
        "calibrated missing": [dataclasses.replace(good[0], calibrated=None), good[1]],
        "met with a short row": [good[0], dataclasses.replace(good[1], short=("typical.s21_min_db at tt",))],
        "unmet without a short row": [dataclasses.replace(good[0], short=()), good[1]],
        "short rows not texts": [dataclasses.replace(good[0], short=(1,)), good[1]],
        "met only with the allowance": [good[0], dataclasses.replace(good[1], nominal=False)],
        "nominal without figures": [dataclasses.replace(good[0], least=None, short=(), nominal=True), good[1]],
        "nominal as text": [dataclasses.replace(good[0], nominal="yes"), good[1]],
        "met without figures": [good[0], dataclasses.replace(good[1], least=None)],
        "trial out of order": good[::-1],
        "trial missing": [good[1]],
        "not a record": [good[0], (20, 0.1, True)],
    }


@pytest.mark.parametrize("name", sorted(garbled()))
@pytest.mark.parametrize("pick", ["first_met", "best_at", "total_runs"])
def test_garbled_trial_list_fails(name, pick):
    records = garbled()[name]
    call = {"first_met": study.first_met, "best_at": lambda found: study.best_at(found, 100),
            "total_runs": study.total_runs}[pick]
    with pytest.raises(StudyError):
        call(records)


@pytest.mark.parametrize("call", [study.first_met, lambda found: study.best_at(found, 100), study.total_runs,
                                  study.checkpoints])
def test_empty_trial_list_fails(call):
    with pytest.raises(StudyError, match="no trials"):
        call([])


# a trial's verdict

def inside(row):
    return row.low + 0.5 if row.low is not None else row.high - 0.5


def margins(target, value, name="every_corner.nf_max_db", aim=0.1):
    found = [sizing.Margin(row.name, "tt", inside(row), 0.05, 0.0) for row in target.rows]
    found.append(sizing.Margin("sink_margin", "tt", 1.0, -0.3, 0.1))
    found.append(sizing.Margin(name, "all_fast", 1.0, value, aim))
    return found


def standin(target, found):
    return sizing.Trial(3, np.zeros(len(sizing.RESISTORS)), {}, sizing.cost(found, 10.0, 13.9), found, {}, 10.0)


@pytest.mark.parametrize("value, met", [(-0.1, True), (-0.1001, False)])
def test_met_is_judged_at_the_limit_itself(target, value, met):
    entry = study.record(3, 20, False, standin(target, margins(target, value)), target)
    assert entry.met is met
    assert entry.nominal
    assert entry.short == (() if met else ("every_corner.nf_max_db at all_fast",))
    assert entry.least == pytest.approx(-0.3)


@pytest.mark.parametrize("value, nominal", [(-20.0, True), (-20.0001, False)])
def test_nominal_is_judged_on_the_figure_itself(target, value, nominal):
    found = margins(target, -0.5, "every_corner.ip1db_min_dbm", 0.0)
    found[-1] = dataclasses.replace(found[-1], value=value)
    entry = study.record(3, 20, False, standin(target, found), target)
    assert (entry.met, entry.nominal) == (False, nominal)


def test_a_trial_without_figures_is_not_met(target):
    entry = study.record(3, 20, False, None, target)
    assert (entry.met, entry.least, entry.failure) == (False, None, "no operating point")


# the calibration rule of the TPE search

class Bowl:
    """A stand-in search whose cost is least at the start design, with no ngspice."""

    def __init__(self, fail=()):
        self.candidates = sizing.Candidates(sizing.START_OHMS)
        self.count, self.calls, self.fail, self.left = 0, [], set(fail), []

    def uncalibrated(self):
        self.left.append(self.count - 1)

    def trial(self, x, calibrate=False):
        self.count += 1
        self.calls.append((x, calibrate))
        if self.count - 1 in self.fail:
            if calibrate:
                raise NoConvergence("no operating point")
            return None
        least = 0.1 - float(np.sum((x - self.candidates.start) ** 2))
        found = [sizing.Margin("every_corner.nf_max_db", "tt", 1.0, least)]
        return sizing.Trial(self.count - 1, x, {}, sizing.cost(found, 10.0, 13.9), found, {}, 10.0)


def test_tpe_calibrates_first_and_then_at_its_best_point():
    search = Bowl()
    found = study.tpe(search, 9, every=4, report=lambda line: None)
    assert search.count == 9
    assert [number for number, (_, calibrate) in enumerate(search.calls) if calibrate] == [0, 4, 8]
    values = [trial.value for trial in found.trials]
    for number in (4, 8):
        best = int(np.argmin(values[:number]))
        assert np.array_equal(search.calls[number][0], search.calls[best][0])


def calibrations(search):
    return [number for number, (_, calibrate) in enumerate(search.calls) if calibrate]


def test_tpe_goes_on_uncalibrated_after_a_calibration_without_figures():
    search = Bowl(fail=(0,))
    found = study.tpe(search, 9, every=4, report=lambda line: None)
    assert calibrations(search) == [0, 4, 8]
    assert search.left == [0]
    assert found.trials[0].state == study.optuna.trial.TrialState.FAIL


def test_tpe_calibrates_at_a_random_point_while_no_trial_has_figures():
    search = Bowl(fail=(0, 1, 2, 3, 4))
    found = study.tpe(search, 7, every=4, report=lambda line: None)
    assert calibrations(search) == [0, 4]
    assert search.left == [0, 4]
    assert found.trials[5].state == study.optuna.trial.TrialState.COMPLETE


def test_tpe_is_repeatable_with_its_seed():
    first, second = Bowl(), Bowl()
    study.tpe(first, 6, report=lambda line: None)
    study.tpe(second, 6, report=lambda line: None)
    assert all(np.array_equal(a, b) for (a, _), (b, _) in zip(first.calls, second.calls))


def test_tpe_stops_on_a_failure_of_the_tools():
    class Broken(Bowl):
        def trial(self, x, calibrate=False):
            self.count += 1
            raise study.SimulationError("ngspice is not on PATH")

    with pytest.raises(study.SimulationError, match="not on PATH"):
        study.tpe(Broken(), 4, report=lambda line: None)


def test_a_missing_figure_is_a_failure_of_the_circuit():
    assert study.circuit_failure(MissingFigure("nf_max_db is nan"))
    assert not study.circuit_failure(study.SimulationError("ngspice is not on PATH"))


# options

@pytest.mark.parametrize("text", ["0", "1,x", "", "-3"])
def test_bad_worker_counts_are_refused(text):
    with pytest.raises(study.argparse.ArgumentTypeError):
        study.counts(text)


def test_worker_counts_in_order():
    assert study.counts("1,8") == [1, 8]


def test_command_keeps_a_build_folder_of_its_own():
    arguments = study.argparse.Namespace(trials=80, workers=3, out="reports/sizing_study.md", timing_trials=8,
                                         timing_workers=[1, 3], build="build/other")
    assert study.command_line(arguments) == ("python -m atrel.study --trials 80 --workers 3 --out "
                                             "reports/sizing_study.md --timing-trials 8 --timing-workers 1,3 "
                                             "--build build/other")


def test_report_of_stand_in_searches():
    runs = {"atrel": study.Run("atrel", 3, "1.00, 1.00, 1.00", 60.0, trials((105, -0.2, False), (20, 0.01, True))),
            "tpe": study.Run("tpe", 3, "2.00, 1.00, 1.00", 90.0, trials((105, None, False), (20, -0.5, False)))}
    runs["tpe"].records[1] = dataclasses.replace(runs["tpe"].records[1], calibrated=False)
    timing = [study.Run("timing_1w", 1, "1.00, 1.00, 1.00", 300.0, trials((105, -0.2, False), (20, -0.2, False))),
              study.Run("timing_3w", 3, "1.00, 1.00, 1.00", 100.0, trials((105, -0.2, False), (20, -0.2, False)))]
    text = study.body("python -m atrel.study --trials 2", runs, 12.0, timing, 40)
    assert "| ngspice runs to the first met design | 125 (trial 1) | not reached within the budget |" in text
    assert "| the same, without the mismatch allowance | 125 (trial 1) | not reached within the budget |" in text
    assert "| trials judged uncalibrated | 0 | 1 |" in text
    assert "| 125 | +0.0100 | none yet |" in text
    assert "3.0 times faster" in text
    assert "| rows short at the best trial | trial 1: none | no trial |" in text


# final check of the pick

def test_runs_through_sums_up_to_the_trial():
    records = trials((105, -0.2, False), (20, -0.1, False), (20, -0.3, False))
    assert study.runs_through(records, 0) == 105
    assert study.runs_through(records, 1) == 125
    assert study.runs_through(records, 2) == 145


def test_runs_through_an_unknown_trial_fails():
    with pytest.raises(StudyError, match="no record of trial 5"):
        study.runs_through(trials((105, -0.2, False)), 5)


def test_final_text_of_a_met_and_a_missed_pick():
    records = trials((105, -0.2, False), (20, -0.1, False))
    met = study.Run("atrel", 3, "", 1.0, records, study.Final(1, 140))
    missed = study.Run("tpe", 3, "", 1.0, records,
                       study.Final(0, 140, (("typical.s21_min_db", "typical.s21_min_db at tt: 16.5 dB"),
                                            ("every_corner.nf_max_db", "every_corner.nf_max_db at all_slow: 4.2 dB"),
                                            ("typical.s21_min_db", "typical.s21_min_db at tt: 16.5 dB"))))
    stopped = study.Run("tpe", 3, "", 1.0, records, study.Final(0, 0, error="gain never fell 1 dB"))
    assert study.final_text(met, "15 corners") == "trial 1, after 125 runs: every row met at 15 corners, in 140 runs"
    assert study.final_text(missed, "15 corners") == (
        "trial 0, after 105 runs: 3 points missed in 140 runs, on 2 rows (typical.s21_min_db, "
        "every_corner.nf_max_db); first typical.s21_min_db at tt: 16.5 dB")
    assert study.final_text(stopped, "15 corners") == "trial 0, after 105 runs: the check stopped on gain never fell 1 dB"
    assert study.final_text(study.Run("tpe", 3, "", 1.0, records), "15 corners") == "no trial with figures"
