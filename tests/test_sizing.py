import dataclasses
import math
import os
import re
import tomllib

import numpy as np
import pytest

from atrel import benches, cli, corners, sizing
from atrel.corners import CornerError, Row
from atrel import spice
from atrel.spice import MissingFigure
from atrel.target import UnreachableTarget, load
from conftest import CASES, ROOT, atrel, snapshot



def limits_copy(tmp_path, old=None, new=None):
    text = corners.LIMITS.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "lna.limits.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def target():
    return load(ROOT / "targets" / "uwb_lna.toml")


# corners and rows of the specification

def test_corner_sections():
    assert corners.sections("all_fast") == {"hbt": "bcs", "res": "bcs", "cap": "bcs", "mos": "ff"}
    assert corners.sections("all_slow") == {"hbt": "wcs", "res": "wcs", "cap": "wcs", "mos": "ss"}
    assert corners.sections("tt") == {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt"}
    assert corners.sections("res_bcs") == {"hbt": "typ", "res": "bcs", "cap": "typ", "mos": "tt"}
    assert corners.sections("passives_slow") == {"hbt": "bcs", "res": "wcs", "cap": "wcs", "mos": "ff"}
    assert len(corners.load()) == 15


def test_points_at_the_ends(target):
    names = [point.name for point in sizing.ends(target)]
    assert names == ["all_slow_m40c", "all_fast_125c_2v375", "tt_2v375", "tt_2v625", "all_slow_m40c_2v375",
                     "mos_ff_m40c_2v375", "passives_slow_125c_2v625"]
    cold, hot = sizing.ends(target)[:2]
    assert (cold.temp, cold.vdd, cold.sections["mos"]) == (-40.0, 2.5, "ss")
    assert (hot.temp, hot.vdd, hot.sections["hbt"]) == (125.0, 2.375, "bcs")
    assert corners.point("tt").name == "tt"


def test_unknown_corner():
    with pytest.raises(CornerError, match="nokit_corner"):
        corners.sections("nokit_corner")
    with pytest.raises(CornerError, match="nokit_corner"):
        corners.point("nokit_corner", temp=-40)


def test_missing_limits_file(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corners.load(tmp_path / "lna.limits.toml")
    with pytest.raises(CornerError, match="no such file"):
        corners.rows(tmp_path / "lna.limits.toml")


def test_garbled_limits_file(tmp_path):
    with pytest.raises(CornerError, match="lna.limits.toml"):
        corners.load(limits_copy(tmp_path, '[[corner]]\nname = "hbt_wcs"', '[[corner]\nname = "hbt_wcs"'))


def test_no_typical_corner(tmp_path):
    path = limits_copy(tmp_path, 'name = "tt"', 'name = "typical"')
    with pytest.raises(CornerError, match="no corner named tt"):
        corners.load(path)


def test_corner_without_supply(tmp_path):
    path = limits_copy(tmp_path, 'name = "hbt_bcs"\nprocess = "tt"\nvdd = 2.5\n', 'name = "hbt_bcs"\nprocess = "tt"\n')
    with pytest.raises(CornerError, match="hbt_bcs has no vdd"):
        corners.load(path)


def test_corner_with_a_text_supply(tmp_path):
    path = limits_copy(tmp_path, 'name = "hbt_bcs"\nprocess = "tt"\nvdd = 2.5\n',
                       'name = "hbt_bcs"\nprocess = "tt"\nvdd = "high"\n')
    with pytest.raises(CornerError, match="hbt_bcs"):
        corners.load(path)


def test_binding_rows_of_the_specification():
    rows = {row.name: row for row in corners.rows()}
    assert {"s21", "s11", "s22", "nf", "ip1db", "idd", "vce", "lna_lv_mos_voltage"} <= set(rows)
    assert (rows["ip1db"].bench, rows["ip1db"].figure, rows["ip1db"].low) == ("p1db", "ip1db_dbm", -20.0)
    assert (rows["s11"].high, rows["vce"].high) == (-10.0, 1.5)
    assert rows["nf_mismatch"].samples == 40 and rows["nf"].samples == 0
    assert {"stability", "stability_assembly"} <= set(rows)
    assert (rows["stability_assembly"].bench, rows["stability_assembly"].figure) == ("sp_package", "mu_min")
    assert not {"vref_mismatch", "s21_temp", "ip1db_cold"} & set(rows)


@pytest.mark.parametrize("old, new, problem", [
    ('name = "idd"\ncell = "lna"\nfigure = "op.idd_ma"', 'name = "idd"\ncell = "lna"\nfigure = "idd_ma"',
     "BENCH.NAME"),
    ('figure = "op.vce_max_v"\nmax = 1.5\nunit = "V"\nabout', 'figure = "op.vce_max_v"\nmax = 1.5\nmin = 0.1\nabout',
     "exactly one"),
    ('name = "s22"\ncell = "lna"\nfigure = "sp.s22_max_db"\nmax = -10',
     'name = "s22"\ncell = "lna"\nfigure = "sp.s22_max_db"\nmax = "-10"', "number"),
])
def test_garbled_rows(tmp_path, old, new, problem):
    with pytest.raises(CornerError, match=problem):
        corners.rows(limits_copy(tmp_path, old, new))


# margins, picks and cost

def requirements(target):
    return sizing.needs(target, target.corners.refine, target.corners.p1db,
                        [point.name for point in sizing.ends(target)])


def all_rows(target):
    found = {}
    for need in requirements(target):
        found.setdefault(need.row.name, need)
    return found


EVERY = "every_corner."


def test_every_row_of_the_cost(target):
    rows = all_rows(target)
    assert set(rows) == {row.name for row in target.rows} | {"lna_lv_mos_voltage", "vbc_max", "q3_current",
                                                              "sink_margin"}
    refine = target.corners.refine
    assert rows[EVERY + "ip1db_min_dbm"].points == target.corners.p1db
    assert rows[EVERY + "s21_min_db"].points == refine
    ends = {point.name for point in sizing.ends(target)}
    assert set(rows["vbc_max"].points) == set(refine) | ends
    assert set(rows[EVERY + "vce_max_v"].points) == set(refine) | ends
    assert set(rows[EVERY + "nf_max_db"].points) == set(refine)
    assert rows["typical.s21_max_db"].points == ("tt",) and rows["typical.op1db_min_dbm"].points == ("tt",)
    aims = [rows[EVERY + key].aim for key in ("s21_min_db", "ip1db_min_dbm", "vce_max_v", "idd_max_ma")]
    assert aims == [1.0, 0.5, 0.05, 1.0]
    assert [rows[EVERY + key].aim for key in ("s11_max_db", "s22_max_db", "nf_max_db")] == [1.5, 1.5, 0.5]
    assert rows["typical.s21_min_db"].aim == 0.0


def test_rows_follow_the_target(target, tmp_path):
    near = load(CASES / "targets" / "near_miss.toml")
    assert all_rows(near)["typical.s21_min_db"].row.low == 17.45
    assert all_rows(target)["typical.s21_min_db"].row.low == 17.0
    # a return loss of 15 dB
    path = tmp_path / "match.toml"
    path.write_text((ROOT / "targets" / "uwb_lna.toml").read_text().replace("s11_max_db = -10.0", "s11_max_db = -15.0"))
    rows = all_rows(load(path))
    assert rows[EVERY + "s11_max_db"].row.high == -15.0
    assert sizing.margin(rows[EVERY + "s11_max_db"].row, -14.9) < 0 < sizing.margin(rows[EVERY + "s11_max_db"].row, -15.1)


@pytest.mark.parametrize("name", [EVERY + key for key in ("s21_min_db", "s11_max_db", "s22_max_db", "nf_max_db",
                                                          "ip1db_min_dbm", "idd_max_ma", "vce_max_v")]
                         + ["lna_lv_mos_voltage", "vbc_max", "q3_current", "sink_margin", "typical.s21_min_db",
                            "typical.s21_max_db", "typical.idd_max_ma", "typical.vce_max_v",
                            "typical.op1db_min_dbm"])
def test_just_past_each_limit(target, name):
    row = all_rows(target)[name].row
    outward = -1.0 if row.low is not None else 1.0
    assert sizing.margin(row, row.limit + outward * 1e-3) < 0
    assert sizing.margin(row, row.limit - outward * 1e-3) > 0
    assert sizing.margin(row, row.limit - outward * 0.2, aim=0.2 + 1e-3) < 0
    assert sizing.margin(row, row.limit - outward * 0.3, aim=0.2, allowance=0.1 + 1e-3) < 0


def test_margin_is_a_share_of_the_limit():
    row = Row("idd", "op", "idd_ma", high=16.0)
    assert sizing.margin(row, 14.0, aim=1.0) == pytest.approx(1.0 / 16)
    row = Row("s11", "sp", "s11_max_db", high=-10.0)
    assert sizing.margin(row, -12.0, aim=1.5, allowance=0.1) == pytest.approx(0.4 / 10)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_pick_in_both_orders(order):
    entries = [sizing.Margin("s21", "hbt_wcs", 15.2, 0.013), sizing.Margin("vce", "all_slow", 1.46, -0.004)]
    if order:
        entries.reverse()
    least = sizing.worst(entries)
    assert (least.row, least.where) == ("vce", "all_slow")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.worst([])


@pytest.mark.parametrize("order", [0, 1])
def test_cost_prefers_the_larger_least_margin_then_the_smaller_current(order):
    low = [sizing.Margin("a", "tt", 0, 0.01), sizing.Margin("b", "tt", 0, 0.2)]
    high = [sizing.Margin("a", "tt", 0, 0.02), sizing.Margin("b", "tt", 0, 0.2)]
    if order:
        low.reverse()
        high.reverse()
    assert sizing.cost(low, 13.0, 16.0) == pytest.approx(-0.01 + sizing.TIE * 13.0 / 16.0)
    assert sizing.cost(high, 14.0, 16.0) < sizing.cost(low, 13.0, 16.0)
    assert sizing.cost(low, 13.0, 16.0) < sizing.cost(low, 14.0, 16.0)


def test_cost_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.cost([], 13.0, 16.0)


def test_step_raises_the_least_linearised_margin():
    # two rows pulling one resistor apart: the step balances them inside the trust region
    margins = [0.01, 0.05]
    slopes = [[1.0], [-1.0]]
    change, least = sizing.step(margins, slopes, [0.0], 0.1, [-1.0], [1.0])
    assert change[0] == pytest.approx(0.02) and least == pytest.approx(0.03)
    change, least = sizing.step(margins, slopes, [0.0], 0.01, [-1.0], [1.0])
    assert change[0] == pytest.approx(0.01) and least == pytest.approx(0.02)
    change, least = sizing.step(margins, slopes, [0.0], 0.1, [-1.0], [0.005])
    assert change[0] == pytest.approx(0.005)


def test_step_keeps_a_met_limit():
    # the second row is far past its aim but only just inside its limit
    margins, slopes = [0.01, 0.2], [[1.0], [-1.0]]
    change, _ = sizing.step(margins, slopes, [0.0], 0.1, [-1.0], [1.0])
    assert change[0] == pytest.approx(0.095)
    change, least = sizing.step(margins, slopes, [0.0], 0.1, [-1.0], [1.0], held=[None, 0.001])
    assert change[0] == pytest.approx(0.001) and least == pytest.approx(0.011)


def test_step_breaks_a_tie_on_the_supply_current():
    change, _ = sizing.step([0.01], [[0.0, 0.0]], [1.0, -1.0], 0.1, [-1.0, -1.0], [1.0, 1.0])
    assert change == pytest.approx([-0.1, 0.1])


def bench_results(target, change=None):
    """Figures of op, sp and the P1dB estimate at every point, comfortably inside every row."""
    inside = {"s21_min_db": 17.5, "s21_max_db": 18.2, "s11_max_db": -13.0, "s22_max_db": -14.0, "nf_max_db": 3.3,
              "s21_2g_db": 18.0, "s21_p1db_db": 18.0, "idd_ma": 13.0, "vce_max_v": 1.35, "lv_vmax_v": 0.8,
              "vbc_max_v": 0.1, "ic_q3_ma": 0.4, "sink_margin_min_v": 0.12, "ic_q4_ma": 9.0, "ip1db_dbm": -18.5,
              "op1db_dbm": -1.5}
    points = list(target.corners.refine) + [point.name for point in sizing.ends(target)]
    results = {}
    for where in points:
        results[where] = {bench: dict(inside) for bench in ("op", "sp", "p1db", "p1db_estimate")}
    for (where, name), value in (change or {}).items():
        for bench in results[where].values():
            bench[name] = value
    return results


def test_every_row_met(target):
    found = sizing.margins(requirements(target), bench_results(target))
    assert min(entry.margin for entry in found) > 0


@pytest.mark.parametrize("where, name, value, row", [
    ("passives_slow", "ip1db_dbm", -20.01, EVERY + "ip1db_min_dbm"),
    ("all_fast", "idd_ma", 16.01, EVERY + "idd_max_ma"),
    ("all_slow_m40c", "vbc_max_v", 0.401, "vbc_max"),
    ("all_fast_125c_2v375", "ic_q3_ma", 0.199, "q3_current"),
    ("tt_2v375", "sink_margin_min_v", 0.049, "sink_margin"),
    ("tt", "s21_max_db", 19.01, "typical.s21_max_db"),
    ("tt", "op1db_dbm", -3.01, "typical.op1db_min_dbm"),
    ("hbt_wcs", "s21_min_db", 14.99, EVERY + "s21_min_db"),
])
def test_a_row_past_its_limit_is_the_worst(target, where, name, value, row):
    found = sizing.margins(requirements(target), bench_results(target, {(where, name): value}))
    least = sizing.worst(found)
    assert (least.row, least.where, least.value) == (row, where, value) and least.margin < 0


@pytest.mark.parametrize("where, name", [("tt", "vbc_max_v"), ("all_slow_m40c", "sink_margin_min_v"),
                                         ("hbt_bcs", "ip1db_dbm"), ("passives_fast", "nf_max_db")])
def test_a_missing_figure_fails(target, where, name):
    results = bench_results(target)
    for bench in results[where].values():
        del bench[name]
    with pytest.raises(MissingFigure, match=name):
        sizing.margins(requirements(target), results)


def test_a_figure_that_is_not_a_number_fails(target):
    results = bench_results(target, {("all_fast", "s11_max_db"): float("nan")})
    with pytest.raises(MissingFigure, match="s11_max_db"):
        sizing.margins(requirements(target), results)


def test_a_missing_point_fails(target):
    results = bench_results(target)
    del results["tt_2v625"]
    with pytest.raises(MissingFigure, match="tt_2v625"):
        sizing.margins(requirements(target), results)


# mismatch allowance and the P1dB estimate

def sample(**values):
    base = {"s21_min_db": 17.0, "s21_max_db": 18.0, "s11_max_db": -13.0, "s22_max_db": -14.0, "nf_max_db": 3.3,
            "s21_p1db_db": 17.8, "idd_ma": 13.0, "vce_max_v": 1.40, "lv_vmax_v": 0.8, "vbc_max_v": 0.1,
            "ic_q3_ma": 0.4, "sink_margin_min_v": 0.12, "ic_q4_ma": 9.0}
    base.update(values)
    return {"op": dict(base), "sp": dict(base)}


@pytest.mark.parametrize("order", [0, 1])
def test_allowance_takes_the_worst_sample_in_both_orders(target, order):
    samples = [sample(s21_min_db=16.7, vce_max_v=1.43, ic_q3_ma=0.35),
               sample(s21_min_db=16.9, vce_max_v=1.41, ic_q3_ma=0.45, s21_p1db_db=18.1, ic_q4_ma=8.5)]
    if order:
        samples.reverse()
    allowance = sizing.spread(sample(), samples, requirements(target))
    assert allowance[EVERY + "s21_min_db"] == pytest.approx(0.3)
    assert allowance[EVERY + "vce_max_v"] == pytest.approx(0.03)
    assert allowance["q3_current"] == pytest.approx(0.05)
    assert allowance[EVERY + "idd_max_ma"] == 0.0
    assert allowance[EVERY + "ip1db_min_dbm"] == pytest.approx(0.3 + 20 * math.log10(9.0 / 8.5))
    # output P1dB does not fall with the gain
    assert allowance["typical.op1db_min_dbm"] == pytest.approx(20 * math.log10(9.0 / 8.5))


def test_allowance_with_a_sample_missing_a_figure_fails(target):
    broken = sample()
    del broken["op"]["sink_margin_min_v"]
    with pytest.raises(MissingFigure, match="sink_margin_min_v"):
        sizing.spread(sample(), [sample(), broken], requirements(target))


# the climb on margins that are linear in ln(ohms)

class LinearSearch:
    """Margins that are linear in the change of R1 and R3 from the start, without any simulation."""

    def __init__(self, target, fail=()):
        self.target, self.candidates, self.count, self.fail = target, sizing.Candidates(sizing.START_OHMS), 0, fail

    def trial(self, x, calibrate=False):
        design, x = self.candidates.design(x)
        self.count += 1
        a = x - self.candidates.start
        k1, k3 = sizing.RESISTORS.index("R1"), sizing.RESISTORS.index("R3")
        if any(abs(a[k]) > 1e-9 for k in self.fail):
            return None
        values = {"s21": 0.01 + 0.5 * a[k1], "nf": 0.03 - 0.5 * a[k1] + 0.2 * a[k3], "vce": 0.02 - 0.2 * a[k3]}
        found = [sizing.Margin(name, "tt", 0.0, value) for name, value in values.items()]
        return sizing.Trial(self.count - 1, x, design, sizing.cost(found, 13.0, 13.9), found, {}, 13.0)


def best_linear_margin():
    # the three rows meet where 0.01 + 0.5 a1 = 0.03 - 0.5 a1 + 0.2 a3 = 0.02 - 0.2 a3
    a3 = 0.0
    for _ in range(200):
        a1 = (0.02 + 0.2 * a3) / 1.0
        a3 = (0.02 - (0.01 + 0.5 * a1)) / 0.2
    return 0.01 + 0.5 * a1


def test_climb_finds_the_best_least_margin(target):
    search = LinearSearch(target)
    best = sizing.climb(search, 60, report=lambda line: None)
    assert search.count <= 60
    assert sizing.worst(best.margins).margin == pytest.approx(best_linear_margin(), abs=2e-3)


@pytest.mark.parametrize("trials", [1, 2, 3, 7, 12, 13, 17])
def test_climb_keeps_to_its_count(target, trials):
    search = LinearSearch(target)
    sizing.climb(search, trials, report=lambda line: None)
    assert search.count <= max(trials, 1)


def test_climb_leaves_a_resistor_without_an_operating_point(target):
    k3 = sizing.RESISTORS.index("R3")
    search = LinearSearch(target, fail=(k3,))
    lines = []
    best = sizing.climb(search, 30, report=lines.append)
    assert best.x[k3] == search.candidates.start[k3]
    assert any("R3 +0.02: no operating point; best so far trial 0" in line for line in lines)
    assert sizing.worst(best.margins).margin > 0.015



# restarts of the refinement

def moved(name, step):
    """START_OHMS with one resistor moved by `step` in ln(ohms)."""
    return dict(sizing.START_OHMS, **{name: sizing.START_OHMS[name] * math.exp(step)})


class PlateauSearch:
    """A least margin that is flat around each of a few points, so that every climb stalls where it begins."""

    def __init__(self, target, start, levels, fail=()):
        self.target, self.candidates, self.count = target, sizing.Candidates(start), 0
        self.levels = [(self.candidates.point(ohms), level) for ohms, level in levels]
        self.fail = [self.candidates.point(ohms) for ohms in fail]
        self.begins = []

    def trial(self, x, calibrate=False):
        design, x = self.candidates.design(x)
        self.count += 1
        if any(np.max(np.abs(x - point)) < 0.1 for point in self.fail):
            return None
        level = min(self.levels, key=lambda item: np.max(np.abs(item[0] - x)))[1]
        found = [sizing.Margin("s21", "tt", 0.0, level), sizing.Margin("nf", "tt", 0.0, level + 0.1)]
        return sizing.Trial(self.count - 1, x, design, sizing.cost(found, 13.0, 13.9), found, {}, 13.0)


class ShiftedSearch(LinearSearch):
    """The linear margins less `shift`, so that the climb moves and then stalls short."""

    def __init__(self, target, shift):
        super().__init__(target)
        self.shift = shift

    def trial(self, x, calibrate=False):
        found = super().trial(x, calibrate)
        margins = [dataclasses.replace(entry, margin=entry.margin - self.shift) for entry in found.margins]
        return dataclasses.replace(found, margins=margins, cost=sizing.cost(margins, 13.0, 13.9))


def never():
    raise AssertionError("no other start was to be asked for")
    yield


A, B, C = sizing.START_OHMS, moved("R1", 0.5), moved("R3", -0.5)
CLIMB = len(sizing.RESISTORS) + 1


def test_short_search_with_trials_left_restarts(target):
    search = PlateauSearch(target, A, [(A, -0.05), (B, -0.05)])
    lines = []
    best = sizing.explore(search, 100, [("the second start", B)], lines.append)
    assert search.count == 2 * CLIMB
    assert "  the least margin is -0.0500 of its limit (s21 at tt, trial 0); restart from the second start" in lines
    assert lines[-1] == ("  the least margin is -0.0500 of its limit (s21 at tt, trial 0); no other start of the hand "
                         "model is left, so the search ends")
    assert best.number == 0


def test_met_search_ends_early(target):
    search = PlateauSearch(target, A, [(A, 0.02)])
    lines = []
    best = sizing.explore(search, 100, never(), lines.append)
    assert search.count == CLIMB and best.number == 0
    assert lines[-1] == "  every row holds its aimed margin on trial 0; the search ends there"


def endless():
    for k in range(1, 100):
        yield f"start {k}", moved("R1", 0.5 * k)


@pytest.mark.parametrize("trials", [2 * CLIMB, 2 * CLIMB + 1, 3 * CLIMB - 1, 3 * CLIMB + 1, 40])
def test_spent_budget_ends(target, trials):
    search = PlateauSearch(target, A, [(A, -0.05)])
    lines = []
    sizing.explore(search, trials, endless(), lines.append)
    assert search.count <= trials
    # a start is taken only with the trials for its climb and one step
    restarts = [line for line in lines if "restart from" in line]
    assert len(restarts) == (trials - CLIMB - 1) // CLIMB
    assert trials - search.count < CLIMB + 1
    assert lines[-1].endswith("too few for another climb, so the search ends") or trials - search.count < 2


@pytest.mark.parametrize("order", [0, 1])
def test_best_of_two_restarts_is_kept_whichever_comes_first(target, order):
    levels = [(A, -0.05), (B, -0.02), (C, -0.04)]
    first, second = (B, C) if order else (C, B)
    search = PlateauSearch(target, A, levels)
    best = sizing.explore(search, 100, [("one", first), ("other", second)], lambda line: None)
    assert search.count == 3 * CLIMB
    assert np.array_equal(best.x, search.candidates.point(B))
    assert sizing.worst(best.margins).margin == -0.02
    assert best.number == (CLIMB if order else 2 * CLIMB)


def test_stalled_climb_that_moved_starts_again_where_it_stalled(target):
    search = ShiftedSearch(target, 0.05)
    lines = []
    best = sizing.explore(search, 200, [], lines.append)
    again = [line for line in lines if "the climb starts again on trial" in line]
    assert len(again) >= 1 and again[0].endswith("calibrated afresh, in a trust region of 0.2")
    assert sizing.worst(best.margins).margin == pytest.approx(best_linear_margin() - 0.05, abs=2e-3)
    assert lines[-1].endswith("no other start of the hand model is left, so the search ends")
    assert search.count < 200


def test_start_already_tried_is_passed_over(target):
    search = PlateauSearch(target, A, [(A, -0.05), (B, -0.03)])
    lines = []
    best = sizing.explore(search, 100, [("the same start", A), ("another", B)], lines.append)
    assert "  the same start is a start already tried" in lines
    assert search.count == 2 * CLIMB and sizing.worst(best.margins).margin == -0.03


def test_restart_without_an_operating_point_gives_way(target):
    search = PlateauSearch(target, A, [(A, -0.05), (C, -0.01)], fail=[B])
    lines = []
    best = sizing.explore(search, 100, [("a dead start", B), ("a live one", C)], lines.append)
    assert any("has no operating point, so the climb gives way to the next start" in line for line in lines)
    assert sizing.worst(best.margins).margin == -0.01


def test_first_start_without_an_operating_point_fails(target):
    search = PlateauSearch(target, A, [(A, -0.05)], fail=[A])
    with pytest.raises(spice.NoConvergence, match="no operating point"):
        sizing.explore(search, 100, never(), lambda line: None)


class RampSearch:
    """A least margin that rises by `gain` over the first 0.05 of R1 in ln(ohms) from each of a few points and is
    flat past it, so that every climb moves once and then stalls."""

    def __init__(self, target, start, ramps):
        self.target, self.candidates, self.count = target, sizing.Candidates(start), 0
        self.ramps = [(self.candidates.point(ohms), level, gain) for ohms, level, gain in ramps]
        self.calibrations = []

    def trial(self, x, calibrate=False):
        design, x = self.candidates.design(x)
        self.count += 1
        if calibrate:
            self.calibrations.append(self.count - 1)
        k1 = sizing.RESISTORS.index("R1")
        point, level, gain = min(self.ramps, key=lambda item: np.max(np.abs(item[0] - x)))
        level += gain * min(max((x[k1] - point[k1]) / 0.05, 0.0), 1.0)
        found = [sizing.Margin("s21", "tt", 0.0, level), sizing.Margin("nf", "tt", 0.0, level + 0.1)]
        return sizing.Trial(self.count - 1, x, design, sizing.cost(found, 13.0, 13.9), found, {}, 13.0)

    def summary(self):
        return "p1db offsets tt +0.00 dB"


D = moved("R3", 0.5)


def test_retry_on_a_calibration_point_goes_to_the_next_start(target):
    search = RampSearch(target, A, [(A, -0.05, 0.02), (C, -0.04, 0.0)])
    lines = []
    best = sizing.explore(search, 100, [("the second start", C)], lines.append, every=sizing.P1DB_EVERY)
    stalled = search.calibrations[1]
    assert (f"  the least margin is -0.0300 of its limit (s21 at tt, trial {stalled}); trial {stalled} was a "
            f"calibration point of the climb, so restart from the second start") in lines
    assert not any("the climb starts again" in line for line in lines)
    assert sizing.worst(best.margins).margin == pytest.approx(-0.03)


@pytest.mark.parametrize("share, retried", [(0.98, False), (1.02, True)])
def test_retry_only_past_the_least_gain(target, share, retried):
    gain = share * sizing.RETRY_GAIN
    search = RampSearch(target, A, [(A, -0.05, gain), (C, -0.06, 0.0)])
    lines = []
    sizing.explore(search, 200, [("the second start", C)], lines.append)
    again = [line for line in lines if "the climb starts again on trial" in line]
    gave_way = [line for line in lines if f"the climb gained {gain:+.4f} of its limit in" in line]
    assert len(again) == int(retried) and len(gave_way) == int(not retried)
    if not retried:
        assert gave_way[0].endswith("trials, so restart from the second start")
    assert lines[-1].endswith("no other start of the hand model is left, so the search ends")


@pytest.mark.parametrize("order", [0, 1])
def test_best_over_climbs_that_move_is_kept_whichever_comes_first(target, order):
    ramps = [(A, -0.06, 0.01), (C, -0.05, 0.02), (D, -0.05, 0.01)]
    first, second = (C, D) if order else (D, C)
    search = RampSearch(target, A, ramps)
    lines = []
    best = sizing.explore(search, 300, [("one", first), ("other", second)], lines.append, every=sizing.P1DB_EVERY)
    assert [line.endswith(("restart from one", "restart from other")) for line in lines].count(True) == 2
    assert sizing.worst(best.margins).margin == pytest.approx(-0.03)
    assert np.max(np.abs(best.x - search.candidates.point(C))) > 0.05
    assert best.number in search.calibrations


def lifts():
    for k in range(1, 9):
        yield f"start {k}", moved("R3", 0.5 * k)


@pytest.mark.parametrize("every", [None, sizing.P1DB_EVERY])
@pytest.mark.parametrize("trials", [CLIMB + 1, 2 * CLIMB, 2 * CLIMB + 2, 3 * CLIMB + 1, 60, 100])
def test_spent_budget_ends_with_climbs_that_move(target, trials, every):
    ramps = [(A, -0.05, 0.01)] + [(moved("R3", 0.5 * k), -0.05, 0.01) for k in range(1, 9)]
    search = RampSearch(target, A, ramps)
    lines = []
    sizing.explore(search, trials, lifts(), lines.append, every=every)
    assert search.count <= trials
    assert (lines[-1].endswith("too few for another climb, so the search ends") or trials - search.count < 2
            or lines[-1].endswith("no other start of the hand model is left, so the search ends"))


@pytest.mark.parametrize("kind, amount, words", [
    ("idd", 0.1, "the supply current at tt at least 11 mA"), ("idd", -0.2, "the supply current at tt at most 8 mA"),
    ("s21", 1.0, "the least gain at tt at least 17.5 dB"), ("s21", -0.4, "the least gain at tt at most 16.1 dB")])
def test_pull_stays_within_the_target(kind, amount, words):
    near = load(CASES / "targets" / "band_2g_3g.toml")
    first = {"op": {"idd_ma": 10.0}, "sp": {"s21_min_db": 16.5}}
    row, text = sizing.pulled(near, kind, amount, first)
    assert text == words
    assert (row.low if amount > 0 else row.high) == float(words.split()[-2])


@pytest.mark.parametrize("kind, amount, inside", [("idd", 0.2, 0.199), ("s21", -0.5, -0.49)])
def test_pull_that_would_leave_the_target_is_left_out(kind, amount, inside):
    near = load(CASES / "targets" / "band_2g_3g.toml")
    first = {"op": {"idd_ma": 10.0}, "sp": {"s21_min_db": 16.5}}
    # 12 mA is the case's supply limit and 16 dB its gain floor
    assert sizing.pulled(near, kind, amount, first) is None
    assert sizing.pulled(near, kind, inside, first) is not None


def test_pull_of_an_unknown_kind_fails(target):
    with pytest.raises(ValueError, match="unknown pull"):
        sizing.pulled(target, "vce", 0.1, {"op": {"idd_ma": 10.0}, "sp": {"s21_min_db": 16.5}})


# the final check's verdict

def check_inputs(target, change=None, samples=None):
    extra = [point.name for point in sizing.ends(target)]
    refine = list(target.corners.refine)
    needed = sizing.needs(target, refine, refine, extra, stretch=False)
    results = bench_results(target, change)
    keys = []
    for index, values in enumerate(samples or [sample(), sample()], 1):
        keys.append(sizing.sample_key(index))
        results[keys[-1]] = values
    sampled = [row for row in target.every_corner if row.bench in ("op", "sp")] + list(sizing.HEALTH_ROWS)
    return needed, sampled, results, keys


def test_check_leaves_the_stretch_vce_at_the_ends_out(target):
    misses, _ = sizing.judge(*check_inputs(target, {("all_slow_m40c", "vce_max_v"): 1.52}))
    assert misses == []


def test_check_passes_a_design_inside_every_row(target):
    misses, worst_sample = sizing.judge(*check_inputs(target))
    assert misses == []
    assert worst_sample["s21_min_db"] == 17.0


@pytest.mark.parametrize("where, name, value", [("all_slow", "ip1db_dbm", -19.99), ("tt", "s21_min_db", 17.01),
                                                ("hbt_bcs", "sink_margin_min_v", 0.0501)])
def test_check_judges_the_limit_and_not_the_aim(target, where, name, value):
    misses, _ = sizing.judge(*check_inputs(target, {(where, name): value}))
    assert misses == []


@pytest.mark.parametrize("where, name, value, row, text", [
    ("all_slow", "ip1db_dbm", -20.01, EVERY + "ip1db_min_dbm", "-20.01 dBm, limit >= -20 dBm, short by 0.01 dBm"),
    ("passives_fast", "vce_max_v", 1.501, EVERY + "vce_max_v", "1.501 V, limit <= 1.5 V, short by 0.001 V"),
    ("all_fast_125c_2v375", "sink_margin_min_v", 0.0499, "sink_margin", "0.0499 V, limit >= 0.05 V, short by 0.0001 V"),
    ("tt", "idd_ma", 13.91, "typical.idd_max_ma", "13.91 mA, limit <= 13.9 mA, short by 0.01 mA"),
])
def test_check_names_a_row_just_past_its_limit(target, where, name, value, row, text):
    misses, _ = sizing.judge(*check_inputs(target, {(where, name): value}))
    assert misses == [(row, f"{row} at {where}: {text}")]


@pytest.mark.parametrize("order", [0, 1])
def test_check_names_the_sample_past_its_limit(target, order):
    samples = [sample(nf_max_db=4.01, ic_q3_ma=0.3), sample(nf_max_db=3.9, ic_q3_ma=0.199)]
    if order:
        samples.reverse()
    misses, worst_sample = sizing.judge(*check_inputs(target, samples=samples))
    noisy, starved = sizing.sample_key(1 + order), sizing.sample_key(2 - order)
    assert {name for name, _ in misses} == {EVERY + "nf_max_db", "q3_current"}
    assert any(text.startswith(f"{EVERY}nf_max_db at {noisy} (mismatch): 4.01 dB") for _, text in misses)
    assert any(text.startswith(f"q3_current at {starved} (mismatch): 0.199 mA") for _, text in misses)
    assert (worst_sample["nf_max_db"], worst_sample["ic_q3_ma"]) == (4.01, 0.199)


def test_check_with_a_sample_missing_a_figure_fails(target):
    broken = sample()
    del broken["sp"]["nf_max_db"]
    with pytest.raises(MissingFigure, match="nf_max_db"):
        sizing.judge(*check_inputs(target, samples=[sample(), broken]))


def test_figures_file_keeps_the_ends_and_the_worst_sample(tmp_path, target):
    table = {"tt": {"s21_min_db": 17.1, "p1db_points": 61.0, "bad": float("nan"),
                    "at_2v375": {"idd_ma": 12.4}, "mismatch_worst": {"nf_max_db": 3.4, "samples": 40}},
             "all_fast": {"s21_min_db": 17.6}}
    path = tmp_path / "figures.toml"
    sizing.write_generated(path, "python -m atrel size nokit.toml",
                           sizing.figures_body(table, sizing.run_table(target, 40)))
    assert path.read_text().startswith("# generated by `python -m atrel size nokit.toml`")
    read = tomllib.loads(path.read_text())
    assert list(read) == ["run", "tt", "all_fast"]
    assert read["run"]["target"] == target.path and read["run"]["f_high_ghz"] == 5.0
    assert read["tt"]["at_2v375"] == {"idd_ma": 12.4}
    assert read["tt"]["mismatch_worst"] == {"nf_max_db": 3.4, "samples": 40}
    assert "bad" not in read["tt"]


# the command

def test_unmet_design_is_written_under_its_own_name(monkeypatch, design_copy, target, capsys):
    before = snapshot(design_copy)
    trial = sizing.Trial(0, None, sizing.build(sizing.NX, sizing.START_OHMS), 0.01,
                         [sizing.Margin("s21", "tt", 17.0, 0.1)], bench_results(target), 13.0)
    monkeypatch.setattr(sizing, "hand_size", lambda *arguments, **options: (trial, sizing.START_OHMS))
    monkeypatch.setattr(sizing, "refine", lambda *arguments, **options: trial)
    miss = (EVERY + "ip1db_min_dbm", "every_corner.ip1db_min_dbm at passives_slow: -20.1 dBm, limit >= -20 dBm")
    monkeypatch.setattr(sizing, "check", lambda *arguments, **options: ({"tt": {"s21_min_db": 17.0}}, [miss], {}))
    status = cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy),
                       "--trials", "1", "--samples", "2", "--check-corners", "tt"])
    assert status == 1
    error = capsys.readouterr().err
    assert "every_corner.ip1db_min_dbm at passives_slow: -20.1 dBm, limit >= -20 dBm" in error
    assert "lna_unmet" in error
    after = snapshot(design_copy)
    assert {name: value for name, value in after.items() if not name.startswith("lna_unmet")} == before
    assert b"with rows unmet" in after["lna_unmet/sizes.toml"].splitlines()[0]
    assert b"--samples 2 --check-corners tt" in after["lna_unmet/figures.toml"].splitlines()[0]


@pytest.mark.parametrize("option", [["--check-corners", "tt,nokit"], ["--check-corners", "tt,"], ["--samples", "0"]])
def test_bad_check_options_are_refused(option):
    result = atrel("size", "targets/uwb_lna.toml", *option)
    assert result.returncode == 2
    assert option[0] in result.stderr


def test_unreachable_target_leaves_the_design(design_copy):
    before = snapshot(design_copy)
    case = CASES / "targets" / "unreachable.toml"
    result = atrel("size", case, "--design", design_copy, "--trials", 1)
    assert result.returncode == 2, result.stderr
    assert "unreachable.toml" in result.stderr
    assert "typical.s21_min_db" in result.stderr
    assert "cannot be met" in result.stderr
    assert snapshot(design_copy) == before


def test_missing_kit_is_an_error_that_leaves_the_design(design_copy):
    before = snapshot(design_copy)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = atrel("size", ROOT / "targets" / "uwb_lna.toml", "--design", design_copy, "--trials", 1,
                   env=environment)
    assert result.returncode == 1, result.stderr
    assert result.stderr.strip() == "error: PDK_ROOT is not set"
    assert snapshot(design_copy) == before


# against ngspice

def test_refinement_of_three_trials(target, tmp_path):
    # the start, one probe and one step
    lines = []
    one = dataclasses.replace(target, corners=dataclasses.replace(target.corners, p1db=("hbt_bcs",)))
    best = sizing.refine(sizing.START_OHMS, one, 3, 2, tmp_path, samples=2, report=lines.append)
    assert best.number in (0, 2)
    assert lines[0].startswith("trial 0, calibration: p1db offsets hbt_bcs")
    assert len(lines) == 4
    assert lines[2].startswith("  trial 1 of 3, R2a +0.02: cost ") and "; best so far trial 0, " in lines[2]
    assert lines[3].startswith("  trial 2 of 3, step of ") and " in radius 0.100, least margin " in lines[3]
    assert set(best.results) >= set(target.corners.refine) | {point.name for point in sizing.ends(target)}
    assert {"hbt_bcs_p1db", "all_fast_op", "all_fast_sp", "tt_2v625_op", "tt_sample02_sp"} <= {
        path.name for path in (tmp_path / "round0000").iterdir()}
    assert (tmp_path / "round0000" / "tt_sample02_sp" / "deck.cir").read_text().count("_mismatch\n") == 5
    assert ".temp -40" in (tmp_path / "trial" / "all_slow_m40c_op" / "deck.cir").read_text()


def bench_names(text):
    return set(re.findall(r"^echo (\w+) = ", text, re.M))


def test_hand_figures_carry_the_names_of_the_op_bench(target):
    hand = sizing.hand_figures(sizing.build(sizing.NX, sizing.START_OHMS), target, "tt")
    assert set(hand["op"]) == bench_names(benches.render(target)["op"])
    assert {"s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "nf_max_db", "s21_2g_db"} <= set(hand["sp"])
    assert {"ip1db_dbm", "op1db_dbm", "ip1db_q4_dbm", "ip1db_q1_dbm", "ip1db_q2_dbm"} <= set(hand["p1db"])
    assert hand["p1db"]["ip1db_dbm"] == pytest.approx(min(hand["p1db"][f"ip1db_{name}_dbm"] for name in ("q4", "q1", "q2")))


def test_hand_figures_agree_with_the_op_bench(target, tmp_path):
    design = sizing.build(sizing.NX, sizing.START_OHMS)
    hand = sizing.hand_figures(design, target, "tt")["op"]
    batch = sizing.Batch(design, target, benches.render(target))
    batch.add(corners.point("tt"), "op")
    simulated = batch.run(tmp_path, 1)["tt"]["op"]
    for name, value in simulated.items():
        tolerance = 0.04 * abs(value) if name.endswith("_ma") else 0.03
        assert hand[name] == pytest.approx(value, abs=tolerance), name


def test_p1db_estimate_falls_with_the_gain(target):
    design = sizing.build(sizing.NX, sizing.START_OHMS)
    low = sizing.p1db_raw(design, {"hbt_bcs": {"sp": {"s21_p1db_db": 18.0}}}, "hbt_bcs", target)
    high = sizing.p1db_raw(design, {"hbt_bcs": {"sp": {"s21_p1db_db": 19.0}}}, "hbt_bcs", target)
    assert set(low) == {"q4", "q1", "q2"}
    assert all(high[name] == pytest.approx(low[name] - 1.0) for name in low)
    with pytest.raises(MissingFigure, match="s21_p1db_db"):
        sizing.p1db_raw(design, {"hbt_bcs": {"sp": {}}}, "hbt_bcs", target)


def test_p1db_rows_are_split_by_branch(target):
    split = sizing.branched(requirements(target), "p1db_estimate")
    rows = [need.row for need in split if need.row.name == EVERY + "ip1db_min_dbm"]
    assert [row.figure for row in rows] == ["ip1db_q4_dbm", "ip1db_q1_dbm", "ip1db_q2_dbm"]
    assert all(row.bench == "p1db_estimate" and row.low == -20.0 for row in rows)
    assert len(split) == len(requirements(target)) + 2 * 2


def test_health_rows_come_from_the_configuration_and_the_specification():
    rows = {row.name: row for row in sizing.HEALTH_ROWS}
    assert set(rows) == {"lna_lv_mos_voltage", "vbc_max", "q3_current", "sink_margin"}
    assert rows["vbc_max"].high == 0.4 and rows["q3_current"].low == 0.2 and rows["sink_margin"].low == 0.05
    assert rows["lna_lv_mos_voltage"].high == 1.32
    assert all(name in corners.AIMS for name in rows)


def test_corners_run_at_the_target_supply(target, tmp_path):
    path = tmp_path / "high.toml"
    text = (ROOT / "targets" / "uwb_lna.toml").read_text().replace("[supply]\nvcc_v = 2.5", "[supply]\nvcc_v = 3.0")
    path.write_text(text[:text.index("[corners]")])
    high = load(path)
    points = sizing.corner_points(["tt", "all_slow"], high)
    assert [(point.name, point.vdd, point.temp) for point in points] == [("tt", 3.0, 27.0), ("all_slow", 3.0, 27.0)]
    assert [point.vdd for point in sizing.corner_points(["tt"], target)] == [2.5]
    deck = spice.deck(sizing.build(sizing.NX, sizing.START_OHMS), benches.render(high)["op"], points[0].sections,
                      vdd=points[0].vdd)
    assert "vvcc vcc 0 3\n" in deck


@pytest.mark.parametrize("order", [0, 1])
def test_refusal_names_each_short_row_at_its_worst_in_both_orders(target, order):
    found = [sizing.Margin(EVERY + "nf_max_db", "all_slow", 4.3, -0.2, 0.125),
             sizing.Margin(EVERY + "nf_max_db", "hbt_wcs", 4.1, -0.15, 0.125),
             sizing.Margin("typical.s21_min_db", "tt", 16.5, -0.03, 0.0),
             # short of its aim only, so not refused
             sizing.Margin(EVERY + "s11_max_db", "all_slow", -10.5, -0.1, 0.15),
             # a health row is never the target's fault
             sizing.Margin("q3_current", "all_fast", 0.19, -0.15, 0.1)]
    if order:
        found.reverse()
    short = sizing.short_rows(target, found)
    assert list(short) == ["typical.s21_min_db", EVERY + "nf_max_db"]
    assert (short[EVERY + "nf_max_db"].where, short[EVERY + "nf_max_db"].value) == ("all_slow", 4.3)


# the hand step's verdict against the hand model's error

NF_EDGE = 10 * math.log10(1 + 1.25 * (10 ** 0.4 - 1))
BANDS = [("typical.s21_min_db", 17.0 - 0.3), ("typical.s21_max_db", 19.0 + 0.3), (EVERY + "s21_min_db", 15.0 - 0.3),
         (EVERY + "s11_max_db", -10.0 + 1.5), (EVERY + "s22_max_db", -10.0 + 1.5), (EVERY + "nf_max_db", NF_EDGE),
         (EVERY + "ip1db_min_dbm", -20.0 - 1.8), ("typical.op1db_min_dbm", -3.0 - 1.5),
         ("typical.idd_max_ma", 13.9 * 1.04), (EVERY + "idd_max_ma", 16.0 * 1.04), ("typical.vce_max_v", 1.4 + 0.03),
         (EVERY + "vce_max_v", 1.5 + 0.03)]


@pytest.mark.parametrize("name, edge", BANDS)
def test_hand_error_band_of_each_row(target, name, edge):
    row = target.row(name)
    outward = -1.0 if row.low is not None else 1.0
    assert sizing.within_hand_error(row, edge - outward * 1e-3)
    assert not sizing.within_hand_error(row, edge + outward * 1e-3)
    assert sizing.within_hand_error(row, row.limit - outward * 1.0)


def test_every_limit_key_has_a_hand_error_band(target):
    assert {name for name, _ in BANDS} == {row.name for row in target.rows}


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_hand_error_of_a_figure_that_is_not_a_number_fails(target, value):
    with pytest.raises(MissingFigure, match="s21_min_db"):
        sizing.within_hand_error(target.row("typical.s21_min_db"), value)


def test_hand_error_of_an_unknown_figure_fails():
    with pytest.raises(ValueError, match="no known error on mu_min"):
        sizing.within_hand_error(Row("stability", "sp", "mu_min", low=1.0), 0.9)


def hand_entry(row, value):
    return sizing.Margin(row.name, "tt", value, sizing.margin(row, value), 0.0)


def hand_result(monkeypatch, target, values, order=0):
    """hand_size on margins given by row name and hand figure, with the warnings it gives."""
    entries = [hand_entry(target.row(name), value) for name, value in values.items()]
    if order:
        entries.reverse()
    start = sizing.Candidates(sizing.START_OHMS).start
    trial = sizing.Trial(0, start, sizing.build(sizing.NX, sizing.START_OHMS), 0.0, entries, {}, 13.0)
    monkeypatch.setattr(sizing, "climb", lambda *arguments, **options: trial)
    return trial


@pytest.mark.parametrize("order", [0, 1])
def test_hand_shortfall_just_inside_the_band_goes_on_with_a_warning(monkeypatch, target, order):
    hand_result(monkeypatch, target, {"typical.s21_min_db": 16.701, EVERY + "nf_max_db": 4.6, "typical.vce_max_v": 1.35},
                order)
    warnings = []
    best, ohms = sizing.hand_size(target, warn=warnings.append)
    assert ohms.keys() == sizing.START_OHMS.keys()
    assert len(warnings) == 1 and "\n" not in warnings[0]
    assert warnings[0].startswith("warning: the hand model's best sizing gives typical.s21_min_db at tt: 16.7 dB, "
                                  "limit >= 17 dB, short by 0.299 dB; every_corner.nf_max_db at tt: 4.6 dB, ")
    assert warnings[0].endswith("the refinement goes on because every shortfall is within the hand model's error")
    assert "vce" not in warnings[0]


@pytest.mark.parametrize("order", [0, 1])
def test_hand_shortfall_just_past_the_band_is_refused(monkeypatch, target, order):
    hand_result(monkeypatch, target, {"typical.s21_min_db": 16.699, EVERY + "nf_max_db": 4.2}, order)
    warnings = []
    with pytest.raises(UnreachableTarget) as refused:
        sizing.hand_size(target, warn=warnings.append)
    assert refused.value.rows == ("typical.s21_min_db", EVERY + "nf_max_db")
    assert "short by 0.301 dB" in str(refused.value)
    assert str(refused.value).endswith("past the hand model's error: typical.s21_min_db")
    assert warnings == []


def test_refine_anyway_goes_past_a_large_shortfall(monkeypatch, target):
    hand_result(monkeypatch, target, {"typical.s21_min_db": 12.0, EVERY + "idd_max_ma": 19.0})
    warnings = []
    sizing.hand_size(target, refine_anyway=True, warn=warnings.append)
    assert len(warnings) == 1
    assert "typical.s21_min_db at tt: 12 dB, limit >= 17 dB, short by 5 dB" in warnings[0]
    assert "every_corner.idd_max_ma at tt: 19 mA, limit <= 16 mA, short by 3 mA" in warnings[0]
    assert warnings[0].endswith("the refinement goes on as --refine-anyway asks")


def test_met_hand_sizing_gives_no_warning(monkeypatch, target):
    hand_result(monkeypatch, target, {"typical.s21_min_db": 17.2})
    warnings = []
    sizing.hand_size(target, warn=warnings.append)
    assert warnings == []
