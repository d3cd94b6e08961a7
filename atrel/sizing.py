import dataclasses
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from atrel import benches, corners, runner, sizes as sizes_module, spice
from atrel.corners import Row
from atrel.runner import Job
from atrel.spice import MissingFigure, NoConvergence, SimulationError
from atrel.target import UnreachableTarget
from atrel.topology import DEVICES, INPUT_PAIR, SHUNT_DIODE

# resistor widths by role: wide where the current or a low value needs it
WIDTH_UM = {"R1": 4, "R2a": 100, "Rc2": 10, "R4": 2, "R3": 2, "Rinj": 2, "R6a": 30, "R7": 4, "R5": 2,
            "Rq": 20, "Rr1": 1, "Rr4": 1}
L_MIN_UM = 0.5
CEILING_OHMS = 50000.0
# cap_cmim units stay within the kit's 5625 um2 for one device (MIM.g)
CAPACITORS = {"C2": (72.0, 6), "C3": (72.0, 6), "Cc2": (30.0, 1), "Cq": (72.0, 2), "Cg1": (30.0, 1),
              "Cg4": (30.0, 1)}
# sg13_lv_nmos units (w, l, fingers) and their counts; each mirror's outputs share its reference's unit,
# so that the ratios hold at equal density
# one finger to a unit, because signoff's extraction writes every finger as a device of its own and
# a p1db transient of 480 PSP fingers ran 16 times longer than one of 65 units
NMOS = {"Mr1": (20.0, 1.0, 1, 1), "Ms1": (20.0, 1.0, 1, 11),
        "Mr4": (60.0, 0.75, 1, 1), "Ms4": (60.0, 0.75, 1, 45), "Mf4": (60.0, 0.75, 1, 8)}
# emitter counts: Q1 (two units) and Q4 at the kit's largest for low rb and high current
NX = {"Q1": 10, "Q1b": 10, "Q2": 4, "Q3": 4, "Q4": 10}
START_OHMS = {"R1": 143.5, "R2a": 5.5, "R3": 473, "R4": 3012, "R5": 339, "R6a": 16.8, "R7": 101.4, "Rc2": 130.5,
              "Rinj": 1649, "Rq": 12, "Rr1": 12500, "Rr4": 10000}
# Rq only filters the rail; the reference feeds Rr1 and Rr4 set the mirror currents
RESISTORS = tuple(device.name for device in DEVICES if device.kind == "rppd" and device.name != "Rq")

P1DB_EVERY = 12
# aimed margins of the target's rows at every corner, from those of the specification's rows
AIM = {"s21_min_db": "s21", "s11_max_db": "s11", "s22_max_db": "s22", "nf_max_db": "nf", "ip1db_dbm": "ip1db",
       "op1db_dbm": "ip1db", "idd_ma": "idd", "vce_max_v": "vce"}
# only a stretch row there, yet the kit's BVCEO is 1.4 V, so the cost weighs it at the ends too
HEADROOM_AT_ENDS = ("vce_max_v",)
HEALTH_ROWS = tuple(corners.health_rows())
# weight of the supply current at tt, as a share of its budget, against the least margin
TIE = 0.001
HAND_TRIALS = 180
# stages whose clipping sets the output P1dB in the hand model
BRANCHES = ("Q4", "Q1", "Q2")
# finite-difference step and trust region, in ln(ohms)
PROBE = 0.02
REFRESH = 4
RADIUS = 0.1
RADIUS_MIN = 0.005
RADIUS_MAX = 0.4
# trust region of a climb that starts again on a point where the last one stalled
RADIUS_RETRY = 0.2
# a climb that gains less than this share of the limit counts as stalled where it began; that is 0.1 dB of
# input P1dB at -20 dBm or 0.06 mA of 12 mA, which does not repay the calibration and the probe of every
# resistor that another climb on the same ground costs
RETRY_GAIN = 0.005
# the P1dB estimate holds only near the point of its calibration, so the search stays this close to it
REACH = 0.25
BENCHES = ("op", "sp", "p1db")
# other starts of the refinement: the hand model's best with the supply current at tt above or below its start's
# by a share, or with the least gain at tt above or below its start's by some dB
PULLS = (("idd", 0.1), ("s21", -1.0), ("idd", -0.1), ("s21", 1.0), ("idd", 0.2), ("s21", -2.0), ("idd", -0.2))
# the hand model's error against ngspice that its own tests hold on the gain (at the P1dB frequency), on the supply
# current (a share) and on the voltages; the hand check holds the reflections, output P1dB and NF
HAND_GAIN_DB = 0.3
HAND_CURRENT_SHARE = 0.04
HAND_VOLTS = 0.03


@dataclass(frozen=True)
class Need:
    row: Row
    points: tuple
    aim: float = 0.0


@dataclass(frozen=True)
class Margin:
    row: str
    where: str
    value: float
    margin: float
    # the aimed margin as a share of the limit; margin + aim is the margin to the limit itself
    aim: float = 0.0


def resistor(name, ohms):
    width = WIDTH_UM[name]
    length = max(sizes_module.rppd_length(ohms, width), L_MIN_UM)
    length = round(length / 0.005) * 0.005
    return {"ohms": round(float(ohms), 3), "w_um": float(width), "l_um": round(length, 3)}


def build(nx, ohms):
    result = {}
    for device in DEVICES:
        if device.kind == "npn13G2":
            result[device.name] = {"nx": int(nx[device.name])}
        elif device.kind == "rppd":
            result[device.name] = resistor(device.name, ohms[device.name])
        elif device.kind == "sg13_lv_nmos":
            w, l, fingers, units = NMOS[device.name]
            result[device.name] = {"w_um": w, "l_um": l, "ng": fingers, "units": units}
        else:
            side, units = CAPACITORS[device.name]
            result[device.name] = {"w_um": side, "l_um": side, "units": units}
    return result


def bench_texts(target, design):
    # the op bench's replica units take their size from the design that is simulated
    return benches.render(target, design)


def corner_points(names, target, path=corners.LIMITS):
    """Each corner at its own temperature and the target's supply, under the corner's own name."""
    found = []
    for name in names:
        point = corners.point(name, path=path)
        found.append(corners.Point(name, name, point.sections, target.supply.vcc_v, point.temp))
    return found


def ends(target, path=corners.LIMITS):
    return [corners.point(end.corner, end.temp_c, end.vcc_v, path) for end in target.corners.ends]


def needs(target, corner_names, p1db_corners, end_names=(), stretch=True):
    """The rows of the cost and the points each must hold at; with `stretch`, Vce at the ends as well.

    The typical rows hold at tt alone, the target's other rows at every corner asked for, and the block's
    health rows at the ends as well.
    """
    found = []
    if "tt" in corner_names:
        found.extend(Need(row, ("tt",)) for row in target.typical)
    for row in target.every_corner:
        if row.bench not in BENCHES:
            raise SimulationError(f"row {row.name}: the sizing runs no bench {row.bench}")
        points = tuple(p1db_corners) if row.bench == "p1db" else tuple(corner_names)
        if stretch and row.figure in HEADROOM_AT_ENDS:
            points += tuple(end_names)
        if points:
            found.append(Need(row, points, corners.AIMS.get(AIM.get(row.figure), 0.0)))
    for row in HEALTH_ROWS:
        found.append(Need(row, tuple(corner_names) + tuple(end_names), corners.AIMS[row.name]))
    return found


def slack(row, value):
    return value - row.low if row.low is not None else row.high - value


def margin(row, value, aim=0.0, allowance=0.0):
    """Distance past the aimed margin and the mismatch allowance, as a share of the limit; negative is short."""
    if not math.isfinite(value):
        raise MissingFigure(f"{row.name}: {row.figure} is {value}")
    scale = abs(row.limit) or 1.0
    return (slack(row, value) - aim - allowance) / scale


def figure(results, where, bench, name):
    try:
        figures = results[where][bench]
    except KeyError:
        raise MissingFigure(f"no {bench} run at {where}")
    return spice.require(figures, [name], f"{bench} at {where}")[name]


def margins(requirements, results, allowance=None):
    allowance = allowance or {}
    found = []
    for need in requirements:
        for where in need.points:
            value = figure(results, where, need.row.bench, need.row.figure)
            found.append(Margin(need.row.name, where, value,
                                margin(need.row, value, need.aim, allowance.get(need.row.name, 0.0)),
                                need.aim / (abs(need.row.limit) or 1.0)))
    return found


def worst(found):
    if not found:
        raise ValueError("no margins to pick from")
    return min(found, key=lambda entry: entry.margin)


def cost(found, idd_ma, idd_limit_ma):
    """The least normalised margin, negated, with the supply current as a tie-breaker; lower is better."""
    if not found:
        raise ValueError("no margins to weigh")
    return -worst(found).margin + TIE * idd_ma / idd_limit_ma


def hand_figures(design, target, corner):
    """The hand model's figures under the names that the op, sp and p1db benches print."""
    from atrel import hand
    band = np.linspace(target.band.f_low_ghz * 1e9, target.band.f_high_ghz * 1e9, 19)
    # 2 GHz goes last in the sweep for s21_2g_db and stays out of the band figures
    result = hand.analyse(design, corner, np.append(band, 2e9), target.ports.rs_ohm, target.ports.rl_ohm,
                          target.supply.vcc_v, spot_hz=benches.p1db_hz(target))
    inside = slice(0, len(band))
    op = {"idd_ma": result.idd_a * 1e3, "vce_max_v": max(result.vce.values()), "vbc_max_v": max(result.vbc.values())}
    op.update({f"vce_{name.lower()}_v": value for name, value in result.vce.items()})
    op.update({f"vbc_{name.lower()}_v": value for name, value in result.vbc.items()})
    for device in DEVICES:
        if device.kind == "npn13G2" and device.name not in INPUT_PAIR:
            # the diode's whole current, as the bench reads it
            base = result.currents[f"{device.name}.ib"] if device.name == SHUNT_DIODE else 0.0
            op[f"ic_{device.name.lower()}_ma"] = (result.currents[f"{device.name}.ic"] + base) * 1e3
    sink = {f"margin_{name.lower()}_v": entry["vds"] - entry["vdsat"] for name, entry in result.sinks.items()}
    op.update(sink, sink_margin_min_v=min(sink.values()))
    volts = dict(result.voltages, GND=0.0)
    op["lv_vmax_v"] = max(abs(volts[a] - volts[b]) for device in DEVICES if device.kind == "sg13_lv_nmos"
                          for a in device.pins for b in device.pins)
    sp = {"s21_min_db": float(np.min(result.s21_db[inside])), "s21_max_db": float(np.max(result.s21_db[inside])),
          "s11_max_db": float(np.max(result.s11_db[inside])), "s22_max_db": float(np.max(result.s22_db[inside])),
          "nf_max_db": float(np.max(result.nf_db[inside])), "s21_2g_db": float(result.s21_db[-1]),
          "s21_p1db_db": result.spot["s21_db"]}
    p1db_figures = {}
    for name, value in p1db_branches(design, corner, target).items():
        p1db_figures[f"op1db_{name}_dbm"] = value
        p1db_figures[f"ip1db_{name}_dbm"] = value - result.spot["s21_db"] + 1.0
    p1db_figures.update(op1db_dbm=result.op1db_dbm, ip1db_dbm=result.op1db_dbm - result.spot["s21_db"] + 1.0)
    return {"op": op, "sp": sp, "p1db": p1db_figures}


def p1db_branches(design, corner, target):
    """Output P1dB by hand (dBm) at the target's P1dB frequency where each stage clips: Q4 in class A, and the
    swing of Q1 and of Q2."""
    from atrel.hand import circuit, dc, small
    rs, rl = target.ports.rs_ohm, target.ports.rl_ohm
    spot_hz = benches.p1db_hz(target)
    op = dc.solve(circuit.build(design, corner), target.supply.vcc_v)
    network = small.Network(op)
    found = {"q4": small.output_p1db(op, network, spot_hz, rs, rl)[0]}
    found.update({name.lower(): value for name, value in
                  small.swing_limits(op, network, spot_hz, rs, rl, BRANCHES[1:]).items()})
    return found


def p1db_raw(design, results, where, target):
    """Input P1dB of each branch from the hand model's output P1dB and the simulated gain at the P1dB frequency."""
    gain = figure(results, where, "sp", "s21_p1db_db")
    # the 1 dB point: output power = input power + gain - 1 dB
    return {name: value - gain + 1.0 for name, value in p1db_branches(design, where, target).items()}


def branched(requirements, bench):
    """The P1dB rows once for each clipping branch, read from `bench`, so that the least of them is linear in each."""
    found = []
    for need in requirements:
        if need.row.bench != "p1db":
            found.append(need)
            continue
        for name in BRANCHES:
            figure_name = need.row.figure.replace("_dbm", f"_{name.lower()}_dbm")
            found.append(Need(Row(need.row.name, bench, figure_name, need.row.low, need.row.high, need.row.samples,
                                  need.row.unit), need.points, need.aim))
    return found


def spread(nominal, samples, requirements):
    """For each row, how far the worst mismatch sample falls from the nominal run towards the limit."""
    allowance = {}
    for need in requirements:
        row = need.row
        if row.name in allowance:
            continue
        if row.bench == "p1db":
            # output P1dB falls dB for dB with Q4's current in dB, and input P1dB with the gain as well;
            # both taken at their worst
            current = [figure({"s": sample}, "s", "op", "ic_q4_ma") for sample in samples]
            down = 20 * math.log10(figure({"tt": nominal}, "tt", "op", "ic_q4_ma") / min(current))
            up = 0.0
            if row.figure.startswith("ip1db"):
                gain = [figure({"s": sample}, "s", "sp", "s21_p1db_db") for sample in samples]
                up = max(gain) - figure({"tt": nominal}, "tt", "sp", "s21_p1db_db")
            allowance[row.name] = max(up, 0.0) + max(down, 0.0)
            continue
        middle = figure({"tt": nominal}, "tt", row.bench, row.figure)
        values = [figure({"s": sample}, "s", row.bench, row.figure) for sample in samples]
        allowance[row.name] = max(0.0, max(slack(row, middle) - slack(row, value) for value in values))
    return allowance


def p1db_post(target):
    f_hz = benches.p1db_hz(target)

    def measure(folder):
        return benches.measure_p1db(Path(folder) / "p1db.dat", f_hz, target.ports.rs_ohm, target.ports.rl_ohm)
    return measure


class Batch:
    """Jobs of one design at many points, and their figures as results[point][bench]."""

    def __init__(self, design, target, texts):
        self.design, self.target, self.texts = design, target, texts
        self.jobs, self.keys = [], []

    def add(self, point, bench, seed=1, mismatch=False, key=None):
        deck = spice.deck(self.design, self.texts[bench], point.sections, title=f"atrel sizing, {bench} at {point.name}",
                          temp=point.temp, vdd=point.vdd, mismatch=mismatch)
        post = p1db_post(self.target) if bench == "p1db" else None
        name = f"{key or point.name}_{bench}"
        self.jobs.append(Job(name, deck, seed, post))
        self.keys.append((key or point.name, bench))

    def run(self, root, workers, done=None):
        """Figures by point and bench; done(key, figures) is called as each job ends."""
        options = {} if done is None else {"done": lambda index, job, figures: done(self.keys[index], figures)}
        results = {}
        for (where, bench), figures in zip(self.keys, runner.run_batch(self.jobs, root, workers, **options)):
            results.setdefault(where, {})[bench] = figures
        return results


def sample_key(seed):
    return f"tt_sample{seed:02d}"


@dataclass
class Trial:
    number: int
    x: np.ndarray
    design: dict
    cost: float
    margins: list
    results: dict
    idd_ma: float


class Candidates:
    """Designs from ln(ohms) of the resistors, within the kit's shortest body and CEILING_OHMS."""

    def __init__(self, start_ohms):
        self.fixed = {name: ohms for name, ohms in start_ohms.items() if name not in RESISTORS}
        self.floor = {name: sizes_module.rppd_ohms(WIDTH_UM[name], L_MIN_UM) for name in RESISTORS}
        self.low = np.log([self.floor[name] for name in RESISTORS])
        self.high = np.log([CEILING_OHMS] * len(RESISTORS))
        self.start = self.point(start_ohms)

    def point(self, ohms):
        """x of the resistors in `ohms`, as drawn."""
        return self.design(np.clip(np.log([ohms[name] for name in RESISTORS]), self.low, self.high))[1]

    def ohms(self, x):
        found = dict(self.fixed)
        found.update({name: float(np.exp(value)) for name, value in zip(RESISTORS, np.clip(x, self.low, self.high))})
        return found

    def design(self, x):
        """The design of x, and x as drawn, because the body length is rounded to the grid."""
        design = build(NX, self.ohms(x))
        drawn = np.log([sizes_module.rppd_ohms(design[name]["w_um"], design[name]["l_um"]) for name in RESISTORS])
        return design, drawn


class HandSearch:
    """Trials of candidate resistors on the hand model at the corners of the refinement."""

    def __init__(self, target, start_ohms):
        self.target, self.candidates = target, Candidates(start_ohms)
        refine = target.corners.refine
        # the hand model has no mismatch and no temperature, so it weighs the rows at the corners alone
        self.requirements = branched(needs(target, refine, target.corners.p1db), "p1db")
        self.count = 0

    def trial(self, x, calibrate=False):
        from atrel.hand.dc import ConvergenceError
        design, x = self.candidates.design(x)
        self.count += 1
        try:
            results = {corner: hand_figures(design, self.target, corner) for corner in self.target.corners.refine}
        except ConvergenceError:
            return None
        found = margins(self.requirements, results)
        idd = figure(results, "tt", "op", "idd_ma")
        return Trial(self.count - 1, np.array(x, dtype=float), design,
                     cost(found, idd, self.target.idd_budget_ma), found, results, idd)


class Search:
    """Trials of candidate resistors against ngspice, with the P1dB offsets and mismatch allowance of a round."""

    def __init__(self, target, workers, root, start_ohms, samples=None, limits=corners.LIMITS):
        self.target, self.workers, self.root = target, workers, Path(root)
        self.candidates = Candidates(start_ohms)
        self.samples = target.corners.samples if samples is None else samples
        self.p1db_corners = target.corners.p1db
        # a typical P1dB row needs its own run at tt
        if any(row.bench == "p1db" for row in target.typical) and "tt" not in self.p1db_corners:
            self.p1db_corners += ("tt",)
        self.texts = bench_texts(target, self.candidates.design(self.candidates.start)[0])
        self.corners = corner_points(target.corners.refine, target, limits)
        self.ends = ends(target, limits)
        self.requirements = needs(target, target.corners.refine, self.p1db_corners, [point.name for point in self.ends])
        self.offsets, self.allowance = {}, {}
        self.count = 0

    def batch(self, design, calibrate):
        batch = Batch(design, self.target, self.texts)
        # the long transients go first, so that the short runs fill the other workers around them
        if calibrate:
            for point in self.corners:
                if point.corner in self.p1db_corners:
                    batch.add(point, "p1db")
        for point in self.corners:
            batch.add(point, "op")
            batch.add(point, "sp")
        for point in self.ends:
            batch.add(point, "op")
        if calibrate:
            typical = self.corners[self.target.corners.refine.index("tt")]
            for seed in range(1, self.samples + 1):
                for bench in ("op", "sp"):
                    batch.add(typical, bench, seed, mismatch=True, key=sample_key(seed))
        return batch

    def trial(self, x, calibrate=False):
        """One candidate at every point; None where it has no operating point."""
        from atrel.hand.dc import ConvergenceError
        design, x = self.candidates.design(x)
        folder = self.root / (f"round{self.count:04d}" if calibrate else "trial")
        self.count += 1
        try:
            results = self.batch(design, calibrate).run(folder, self.workers)
            if calibrate:
                self.calibrate(design, results)
            for where in self.p1db_corners:
                inputs = {name: value + self.offsets[where]
                          for name, value in p1db_raw(design, results, where, self.target).items()}
                gain = figure(results, where, "sp", "s21_p1db_db")
                estimate = {f"ip1db_{name}_dbm": value for name, value in inputs.items()}
                estimate.update({f"op1db_{name}_dbm": value + gain - 1.0 for name, value in inputs.items()})
                results[where]["p1db_estimate"] = dict(estimate, ip1db_dbm=min(inputs.values()),
                                                       op1db_dbm=min(inputs.values()) + gain - 1.0)
        except (NoConvergence, ConvergenceError):
            if calibrate:
                raise
            return None
        found = margins(self.estimated(), results, self.allowance)
        idd = figure(results, "tt", "op", "idd_ma")
        return Trial(self.count - 1, np.array(x, dtype=float), design,
                     cost(found, idd, self.target.idd_budget_ma), found, results, idd)

    def estimated(self):
        """The requirements, with input P1dB read from the estimate between calibrations."""
        return branched(self.requirements, "p1db_estimate")

    def calibrate(self, design, results):
        self.offsets = {where: figure(results, where, "p1db", "ip1db_dbm")
                        - min(p1db_raw(design, results, where, self.target).values()) for where in self.p1db_corners}
        samples = [results[sample_key(seed)] for seed in range(1, self.samples + 1)]
        # the typical rows are nominal, so only the others carry an allowance for mismatch
        sampled = [need for need in self.requirements if need.row not in self.target.typical]
        self.allowance = spread(results["tt"], samples, sampled) if samples else {}

    def summary(self):
        return ("p1db offsets " + ", ".join(f"{where} {offset:+.2f} dB" for where, offset in self.offsets.items())
                + "; mismatch allowance " + ", ".join(f"{name} {value:.3g}" for name, value in self.allowance.items()))


def describe(trial):
    if trial is None:
        return "no operating point"
    least = worst(trial.margins)
    return (f"cost {trial.cost:+.4f}, least margin {least.row} at {least.where} ({least.value:.4g}, "
            f"{least.margin:+.4f} of its limit), {trial.idd_ma:.2f} mA at tt")


def best_text(trial):
    return f"best so far trial {trial.number}, least margin {worst(trial.margins).margin:+.4f}"


def step(margins, slopes, idd_slope, radius, low, high, held=None):
    """The change of x that most raises the least linearised margin within the trust region, and that margin.

    held: for each row, its margin to the limit alone where that limit is met; the step keeps those rows met.
    """
    count = len(low)
    slopes = np.asarray(slopes)
    # variables: the change of each resistor, then the least margin t; maximise t less the supply's tie-breaker
    objective = np.append(TIE * np.asarray(idd_slope), -1.0)
    rows = np.hstack([-slopes, np.ones((len(margins), 1))])
    bounds_ub = np.asarray(margins, dtype=float)
    if held is not None:
        kept = [k for k, value in enumerate(held) if value is not None]
        rows = np.vstack([rows, np.hstack([-slopes[kept], np.zeros((len(kept), 1))])])
        bounds_ub = np.append(bounds_ub, [held[k] for k in kept])
    bounds = [(min(max(-radius, low[k]), 0.0), max(min(radius, high[k]), 0.0)) for k in range(count)] + [(None, None)]
    solved = linprog(objective, A_ub=rows, b_ub=bounds_ub, bounds=bounds, method="highs")
    if solved.status != 0:
        raise ValueError(f"the linear program of the step failed: {solved.message}")
    return solved.x[:count], solved.x[count]


def climb(search, trials, report=print, every=None, reach=math.inf, start=None, radius=RADIUS, bases=None):
    """Sequential linear programming on the least margin in ln(ohms), within a trust region, until the search has
    run `trials` in all.

    A step may not break a limit that holds, whatever it gains elsewhere. The slopes of every margin come from
    probing one resistor at a time, all of them at the start and REFRESH of them in turn at each later point, and
    a rank-one update from every step in between. With `every`, the search calibrates on the current point at
    the first trial and again once `every` trials have passed since, and until then keeps within `reach` of it.
    The climb begins at `start`, or else at the search's own start. Every trial that it stands on is appended to
    `bases` with whether it was a calibration.
    """
    low, high = search.candidates.low, search.candidates.high
    size = len(RESISTORS)
    idd_limit = search.target.idd_budget_ma
    turn, calibrated = 0, search.count
    start = search.candidates.start if start is None else start
    bases = [] if bases is None else bases

    def calibrate(x):
        trial = search.trial(x, calibrate=True)
        report(f"trial {trial.number}, calibration: {search.summary()}")
        report(f"  {describe(trial)}")
        bases.append((trial, True))
        return trial

    def vector(trial):
        return np.append([entry.margin for entry in trial.margins], trial.idd_ma / idd_limit)

    def limits(trial):
        return [entry.margin + entry.aim for entry in trial.margins]

    if every:
        base = calibrate(start)
    else:
        base = search.trial(start)
        if base is None:
            raise NoConvergence("the start of the search has no operating point")
        bases.append((base, False))
    # fresh: every slope was probed at the current point
    anchor, slopes, fresh, full = base.x, None, False, True
    while trials - search.count >= 2:
        if every and search.count - calibrated >= every:
            calibrated = search.count
            base = calibrate(base.x)
            anchor = base.x
            continue
        chosen = [(turn + k) % size for k in range(min(size if full else REFRESH, trials - search.count - 1))]
        turn = (turn + len(chosen)) % size
        if slopes is None:
            slopes, known = np.zeros((len(vector(base)), size)), np.zeros(size, dtype=bool)
        for k in chosen:
            h = PROBE if base.x[k] + PROBE <= high[k] else -PROBE
            probe = search.trial(base.x + h * np.eye(size)[k])
            report(f"  trial {search.count - 1} of {trials}, {RESISTORS[k]} {'+' if h > 0 else '-'}{PROBE:g}: "
                   f"{describe(probe)}; {best_text(base)}")
            if probe is not None and probe.x[k] != base.x[k]:
                slopes[:, k] = (vector(probe) - vector(base)) / (probe.x[k] - base.x[k])
                known[k] = True
        fresh, full = len(chosen) == size, False
        while trials - search.count >= 1:
            least = worst(base.margins).margin
            # a resistor whose probe never converged stays where it is
            floor = np.where(known, np.maximum(low, anchor - reach) - base.x, 0.0)
            ceiling = np.where(known, np.minimum(high, anchor + reach) - base.x, 0.0)
            # a limit that holds keeps half its margin in the linear model, so that the curvature cannot break it
            change, predicted = step(vector(base)[:-1], slopes[:-1], slopes[-1], radius, floor, ceiling,
                                     [limit / 2 if limit >= 0 else None for limit in limits(base)])
            # a step finer than the drawing grid changes nothing
            if np.all(search.candidates.design(base.x + change)[1] == base.x):
                change = np.zeros(size)
            if predicted - least < 1e-6 or np.max(np.abs(change)) < 1e-6:
                if np.any(np.abs(base.x - anchor) > reach - 1e-9):
                    # the estimate's reach holds the search, so the calibration runs again on this point
                    calibrated = search.count - every
                    break
                if fresh:
                    report(f"  no step on the drawing grid raises the least margin of the linearised rows on "
                           f"trial {base.number}")
                    return base
                full = True
                break
            trial = search.trial(base.x + change)
            report(f"  trial {search.count - 1} of {trials}, step of {np.max(np.abs(change)):.3f} in radius "
                   f"{radius:.3f}, least margin {least:+.4f} to {predicted:+.4f} predicted: {describe(trial)}; "
                   f"{best_text(base)}")
            if trial is not None and np.any(trial.x != base.x):
                # rank-one update of the slopes from what the step did, as drawn
                moved = trial.x - base.x
                slopes += np.outer(vector(trial) - vector(base) - slopes @ moved, moved) / (moved @ moved)
            # a limit that held must still hold
            kept = trial is not None and all(after >= 0 for before, after in zip(limits(base), limits(trial))
                                              if before >= 0)
            if kept and trial.cost < base.cost:
                gain = worst(trial.margins).margin - least
                if gain > 0.5 * (predicted - least) and np.max(np.abs(change)) > 0.99 * radius:
                    radius = min(radius * 1.5, RADIUS_MAX)
                base, fresh = trial, False
                bases.append((base, False))
                break
            if radius <= RADIUS_MIN:
                if fresh:
                    report(f"  no step within {RADIUS_MIN:g} improves on trial {base.number}")
                    return base
                # the slopes may be stale, so every resistor is probed again at this point
                full, radius = True, RADIUS / 4
                break
            radius = max(radius / 2, RADIUS_MIN)
    return base


def warning(line):
    print(line, file=sys.stderr)


def hand_size(target, start_ohms=START_OHMS, trials=HAND_TRIALS, report=None, refine_anyway=False, warn=warning):
    """Step 1: the hand model at the corners of the refinement.

    A target that the hand model leaves short is refused unless every shortfall lies within the hand model's known
    error, or `refine_anyway`; then one warning names the short rows and the refinement goes on.
    """
    search = HandSearch(target, start_ohms)
    best = climb(search, trials, report or (lambda line: None))
    unmet = short_rows(target, best.margins)
    if unmet:
        detail = "; ".join(miss_text(target.row(name), entry.where, entry.value) for name, entry in unmet.items())
        past = [name for name, entry in unmet.items() if not within_hand_error(target.row(name), entry.value)]
        if past and not refine_anyway:
            raise UnreachableTarget(target.path, list(unmet), f"the hand model's best sizing gives {detail}; "
                                    f"past the hand model's error: {', '.join(past)}")
        reason = "as --refine-anyway asks" if past else "because every shortfall is within the hand model's error"
        warn(f"warning: the hand model's best sizing gives {detail}; the refinement goes on {reason}")
    return best, search.candidates.ohms(best.x)


def excess_noise(nf_db):
    return 10 ** (nf_db / 10) - 1


def within_hand_error(row, value):
    """Whether a row that the hand model leaves short may still hold in ngspice, given the hand model's error."""
    from atrel.hand import check
    if not math.isfinite(value):
        raise MissingFigure(f"{row.name}: {row.figure} is {value}")
    short = -slack(row, value)
    if short <= 0:
        return True
    if row.figure == "nf_max_db":
        return excess_noise(value) <= check.FACTOR * excess_noise(row.limit)
    bands = {"s21_min_db": HAND_GAIN_DB, "s21_max_db": HAND_GAIN_DB, "s11_max_db": check.REFLECTION_DB,
             "s22_max_db": check.REFLECTION_DB, "op1db_dbm": check.P1DB_DB, "ip1db_dbm": check.P1DB_DB + HAND_GAIN_DB,
             "idd_ma": HAND_CURRENT_SHARE * abs(row.limit), "vce_max_v": HAND_VOLTS}
    if row.figure not in bands:
        raise ValueError(f"{row.name}: the hand model has no known error on {row.figure}")
    return short <= bands[row.figure]


def short_rows(target, found):
    """The target's rows past their limits, without the aimed margins, each at its worst point, in target order."""
    worst_of = {}
    for entry in found:
        if entry.row in {row.name for row in target.rows} and entry.margin + entry.aim < 0:
            known = worst_of.get(entry.row)
            if known is None or entry.margin + entry.aim < known.margin + known.aim:
                worst_of[entry.row] = entry
    return {row.name: worst_of[row.name] for row in target.rows if row.name in worst_of}


def pulled(target, kind, amount, first):
    """The row that pulls the hand model's sizing away from `first`, the figures of its start at tt, and that row in
    words; None where the pull would leave the target."""
    if kind == "idd":
        budgets = [row.high for row in target.rows if row.figure == "idd_ma" and row.high is not None]
        milliamps = round(first["op"]["idd_ma"] * (1 + amount), 2)
        if amount > 0 and budgets and milliamps >= min(budgets):
            return None
        low, high = (milliamps, None) if amount > 0 else (None, milliamps)
        row = Row("start.idd_ma", "op", "idd_ma", low, high, 0, "mA")
        return row, f"the supply current at tt {'at least' if amount > 0 else 'at most'} {milliamps:g} mA"
    if kind == "s21":
        floors = [row.low for row in target.rows if row.figure == "s21_min_db"]
        tops = [row.high for row in target.rows if row.figure == "s21_max_db"]
        gain = round(first["sp"]["s21_min_db"] + amount, 2)
        if (amount > 0 and tops and gain >= min(tops)) or (amount < 0 and floors and gain <= max(floors)):
            return None
        low, high = (gain, None) if amount > 0 else (None, gain)
        row = Row("start.s21_min_db", "sp", "s21_min_db", low, high, 0, "dB")
        return row, f"the least gain at tt {'at least' if amount > 0 else 'at most'} {gain:g} dB"
    raise ValueError(f"unknown pull {kind}")


def hand_starts(target, ohms, pulls=PULLS, report=print):
    """Other starts of the refinement than `ohms`, each the hand model's best sizing under one pull, as
    (words, ohms)."""
    first = HandSearch(target, ohms)
    trial = first.trial(first.candidates.start)
    if trial is None:
        raise NoConvergence("the hand model finds no operating point at the start of the refinement")
    for kind, amount in pulls:
        found = pulled(target, kind, amount, trial.results["tt"])
        if found is None:
            continue
        row, words = found
        # the pull alone first, so that it holds where the second climb begins and that climb keeps it
        alone = dataclasses.replace(target, typical=(row,), every_corner=())
        try:
            search = HandSearch(alone, ohms)
            held = search.candidates.ohms(climb(search, HAND_TRIALS, lambda line: None).x)
            search = HandSearch(dataclasses.replace(target, typical=target.typical + (row,)), held)
            best = climb(search, HAND_TRIALS, lambda line: None)
        except NoConvergence:
            report(f"  the hand model finds no operating point with {words}")
            continue
        yield f"the hand model's best with {words}", search.candidates.ohms(best.x)


def explore(search, trials, starts, report=print, every=None, reach=math.inf):
    """Climbs until every row holds its aimed margin or `trials` are spent, and the best trial of them all.

    A climb that stalls short of a row after moving starts again where it stalled, with a fresh calibration and a
    wider trust region. It gives way to the next of `starts`, (words, ohms) pairs, instead when it stalled where it
    began, on a point where it had calibrated already, or with a gain under RETRY_GAIN of the limit.
    """
    from atrel.hand.dc import ConvergenceError
    starts = iter(starts)
    best, begin, radius, tried = None, search.candidates.start, RADIUS, []
    while True:
        tried.append(begin)
        bases, before = [], search.count
        try:
            found = climb(search, trials, report, every, reach, begin, radius, bases)
        except (NoConvergence, ConvergenceError):
            if best is None:
                raise
            report(f"  trial {search.count - 1} has no operating point, so the climb gives way to the next start")
            found = None
        if found is not None and (best is None or found.cost < best.cost):
            best = found
        least = worst(best.margins)
        short = (f"the least margin is {least.margin:+.4f} of its limit ({least.row} at {least.where}, trial "
                 f"{best.number})")
        left = trials - search.count
        if left < 2:
            return best
        if least.margin >= 0:
            report(f"  every row holds its aimed margin on trial {best.number}; the search ends there")
            return best
        # a climb needs its start and a probe of every resistor before it can take a step
        if left < len(RESISTORS) + 2:
            report(f"  {short}; {left} trials are too few for another climb, so the search ends")
            return best

        # the calibration on a point where the climb calibrated already gives the same offsets and allowance
        why = ""
        if found is not None and np.any(found.x != begin):
            gain = worst(found.margins).margin - worst(bases[0][0].margins).margin
            if any(calibrated and np.array_equal(trial.x, found.x) for trial, calibrated in bases):
                why = f"trial {found.number} was a calibration point of the climb"
            elif gain < RETRY_GAIN:
                why = f"the climb gained {gain:+.4f} of its limit in {search.count - before} trials"
            else:
                begin, radius = found.x, RADIUS_RETRY
                report(f"  {short}; the climb starts again on trial {found.number}, calibrated afresh, in a trust "
                       f"region of {radius:g}")
                continue

        for words, ohms in starts:
            begin = search.candidates.point(ohms)
            if not any(np.array_equal(begin, x) for x in tried):
                break
            report(f"  {words} is a start already tried")
        else:
            report(f"  {short}; {why + ', and ' if why else ''}no other start of the hand model is left, so the search "
                   f"ends")
            return best
        radius = RADIUS
        report(f"  {short}; {why + ', so ' if why else ''}restart from {words}")


def refine(start_ohms, target, trials, workers, root, samples=None, every=P1DB_EVERY, limits=corners.LIMITS,
           report=print, starts=None):
    """Step 2: climbs against ngspice from the hand model's sizings, with p1db and mismatch on the current point
    every `every` trials."""
    search = Search(target, workers, root, start_ohms, samples, limits)
    starts = hand_starts(target, start_ohms, report=report) if starts is None else starts
    return explore(search, trials, starts, report, every, REACH)


def check_points(check_corners, target, limits=corners.LIMITS):
    known = corners.load(limits)
    for name in check_corners:
        if name not in known:
            raise corners.CornerError(f"unknown corner {name!r}; known: {', '.join(known)}")
    if target.typical and "tt" not in check_corners:
        raise corners.CornerError("the check must hold tt, where the target's typical rows are judged")
    points = corner_points(check_corners, target, limits)
    extra = [point for point in ends(target, limits) if point.corner in check_corners]
    return points, extra


def miss_text(row, where, value):
    unit = f" {row.unit}" if row.unit else ""
    return (f"{row.name} at {where}: {value:.4g}{unit}, limit {row.limit_text}, "
            f"short by {-slack(row, value):.3g}{unit}")


def judge(requirements, sampled_rows, results, sample_keys):
    """Every row past its limit at a point or in a mismatch sample, and the worst sample of each row's figure."""
    # the limits alone decide, without the aimed margins
    misses = [(need.row.name, miss_text(need.row, where, value)) for need in requirements
              for where in need.points
              for value in [figure(results, where, need.row.bench, need.row.figure)] if slack(need.row, value) < 0]
    worst_sample = {}
    for row in sampled_rows:
        values = {key: figure(results, key, row.bench, row.figure) for key in sample_keys}
        if not values:
            continue
        key = min(values, key=lambda name: slack(row, values[name]))
        if row.figure not in worst_sample or slack(row, values[key]) < slack(row, worst_sample[row.figure]):
            worst_sample[row.figure] = values[key]
        if slack(row, values[key]) < 0:
            misses.append((row.name, miss_text(row, f"{key} (mismatch)", values[key])))
    return misses, worst_sample


def progress_line(where, figures, rows):
    """One line of the check: the figures that the rows judge at a point, and the rows it misses."""
    shown, short = [], []
    for row in rows:
        value = figures.get(row.bench, {}).get(row.figure)
        if value is None:
            continue
        text = f"{row.figure} {value:.4g}"
        if text not in shown:
            shown.append(text)
        if not math.isfinite(value) or slack(row, value) < 0:
            short.append(row.name)
    verdict = "misses " + ", ".join(dict.fromkeys(short)) if short else "met"
    return f"check {where}: {', '.join(shown)}; {verdict}"


def check(design, target, root, workers, check_corners=None, samples=None, limits=corners.LIMITS, report=print):
    """The final design at every corner asked for, with its ends and mismatch samples: figures and misses."""
    check_corners = list(target.corners.check if check_corners is None else check_corners)
    samples = target.corners.samples if samples is None else samples
    points, extra = check_points(check_corners, target, limits)
    batch = Batch(design, target, bench_texts(target, design))
    for point in points:
        batch.add(point, "p1db")
    for point in points:
        batch.add(point, "op")
        batch.add(point, "sp")
    for point in extra:
        batch.add(point, "op")
    typical = corner_points(["tt"], target, limits)[0]
    keys = [sample_key(seed) for seed in range(1, samples + 1)]
    for seed, key in enumerate(keys, 1):
        for bench in ("op", "sp"):
            batch.add(typical, bench, seed, mismatch=True, key=key)

    requirements = needs(target, check_corners, check_corners, [point.name for point in extra], stretch=False)
    # the target's rows at every corner of op and sp and the health rows must hold in every sample too
    sampled = [row for row in target.every_corner if row.bench in ("op", "sp")] + list(HEALTH_ROWS)
    rows_at = {}
    for need in requirements:
        for where in need.points:
            rows_at.setdefault(where, []).append(need.row)
    group = {where: "tt, mismatch samples" if where in keys else where for where, _ in batch.keys}
    pending = {}
    for where, _ in batch.keys:
        pending[group[where]] = pending.get(group[where], 0) + 1
    partial = {}

    def finished(key, figures):
        where, bench = key
        partial.setdefault(where, {})[bench] = figures
        pending[group[where]] -= 1
        if pending[group[where]]:
            return
        if where in keys:
            report(f"check {group[where]}: {len(keys)} done")
        else:
            report(progress_line(where, partial[where], rows_at.get(where, [])))

    results = batch.run(root, workers, finished)
    misses, worst_sample = judge(requirements, sampled, results, keys)

    table = {}
    for point in points:
        table[point.name] = {}
        for bench in BENCHES:
            table[point.name].update(results[point.name][bench])
    for point in extra:
        table[point.corner][f"at_{point.name[len(point.corner) + 1:]}"] = dict(results[point.name]["op"])
    if keys and "tt" in table:
        table["tt"]["mismatch_worst"] = dict(worst_sample, samples=len(keys))
    return table, misses, results


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_generated(path, command, body, note=""):
    """Write a generated file, unless it holds this body already; then its header and commit stay as they are."""
    path = Path(path)
    if path.is_file():
        _, _, old = path.read_text().partition("\n")
        if old == body:
            return path
    path.write_text(f"# generated by `{command}` at commit {commit()}{note}; do not edit\n" + body)
    return path


def sizes_body(design):
    lines = [""]
    for device in DEVICES:
        lines.append(f"[{device.name}]")
        for key, value in design[device.name].items():
            lines.append(f"{key} = {value!r}" if isinstance(value, float) else f"{key} = {value}")
        lines.append("")
    return "\n".join(lines)


def table_lines(name, values):
    lines = [f"[{name}]"]
    for key, value in sorted(values.items()):
        if isinstance(value, dict):
            continue
        if isinstance(value, str):
            lines.append(f"{key} = {json.dumps(value)}")
        elif isinstance(value, int) and not isinstance(value, bool):
            lines.append(f"{key} = {value}")
        elif math.isfinite(value):
            lines.append(f"{key} = {value:.6g}")
    lines.append("")
    for key, value in values.items():
        if isinstance(value, dict):
            lines.extend(table_lines(f"{name}.{key}", value))
    return lines


def run_table(target, samples):
    """What the figures were measured for, so that a table can refuse to judge them against another band."""
    return dict(target=str(target.path), **target.conditions, samples=samples)


def figures_body(table, run):
    lines = [""] + table_lines("run", run)
    for corner, values in table.items():
        lines.extend(table_lines(corner, values))
    return "\n".join(lines)


def command_line(target, trials, samples, check_corners, refine_anyway=False):
    words = ["python -m atrel size", str(target.path), f"--trials {trials}"]
    if samples is not None:
        words.append(f"--samples {samples}")
    if check_corners is not None:
        words.append(f"--check-corners {','.join(check_corners)}")
    if refine_anyway:
        words.append("--refine-anyway")
    return " ".join(words)


def size(target, design_dir, trials, workers, samples=None, check_corners=None, root=Path("build/sizing"),
         report=print, refine_anyway=False, warn=warning):
    from atrel import hand, views
    from atrel.cli import SizingMiss, staged
    command = command_line(target, trials, samples, check_corners, refine_anyway)
    samples = target.corners.samples if samples is None else samples
    root, design_dir = Path(root), Path(design_dir)
    band = f"{target.band.f_low_ghz:g} GHz to {target.band.f_high_ghz:g} GHz"
    report(f"target {target.path}: {band}, P1dB at {target.p1db_ghz:g} GHz, {len(target.rows)} rows, "
           f"kit {spice.kit_root()}")

    start, ohms = hand_size(target, refine_anyway=refine_anyway, warn=warn)
    report(f"step 1, hand model at {', '.join(target.corners.refine)}: {describe(start)}")
    report(f"noise of the hand model's design at tt and {target.p1db_ghz:g} GHz:")
    band = np.linspace(target.band.f_low_ghz * 1e9, target.band.f_high_ghz * 1e9, 19)
    hand.print_terms(hand.analyse(start.design, "tt", band, target.ports.rs_ohm, target.ports.rl_ohm,
                                  target.supply.vcc_v, spot_hz=benches.p1db_hz(target)))
    best = refine(ohms, target, trials, workers, root / "refine", samples, report=report)
    report(f"step 2, ngspice, trial {best.number} of at most {trials}: {describe(best)}")
    table, misses, _ = check(best.design, target, root / "check", workers, check_corners, samples, report=report)

    folder_name = "lna_unmet" if misses else "lna"
    note = ", with rows unmet" if misses else ""
    with staged(design_dir) as folder:
        cell = folder / folder_name
        cell.mkdir(exist_ok=True)
        written = [write_generated(cell / "sizes.toml", command, sizes_body(best.design), note),
                   write_generated(cell / "figures.toml", command, figures_body(table, run_table(target, samples)),
                                   note)]
        # every view of the cell follows the new sizes, so none is left from an earlier run
        written += views.write(folder, folder_name, design_dir.resolve().name)
    report("wrote " + ", ".join(str(design_dir / path.relative_to(folder)) for path in written))
    if misses:
        rows = len({name for name, _ in misses})
        raise SizingMiss(f"the final design misses {rows} rows at {len(misses)} points and is written to "
                         f"{design_dir / folder_name}:\n  " + "\n  ".join(text for _, text in misses))
    return best.design, table
