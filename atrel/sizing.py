import math
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from atrel import benches, corners, runner, sizes as sizes_module, spice
from atrel.hand.dc import ConvergenceError
from atrel.measure import p1db
from atrel.runner import Job
from atrel.target import UnreachableTarget
from atrel.topology import DEVICES

# resistor widths by role: wide where the current or a low value needs it
WIDTH_UM = {"R1": 4, "R2a": 100, "Rc2": 10, "R4": 2, "R3": 2, "Rinj": 2, "R6a": 30, "R7": 4, "R5": 2,
            "Rq": 20, "Rr1": 1, "Rr4": 1}
L_MIN_UM = 0.5
# cap_cmim units stay within the kit's 5625 um2 for one device (MIM.g)
CAPACITORS = {"C2": (72.0, 6), "C3": (72.0, 6), "Cc2": (30.0, 1), "Cq": (72.0, 2), "Cg1": (30.0, 1),
              "Cg4": (30.0, 1)}
# sg13_lv_nmos units (w, l, fingers) and their counts; each mirror's outputs share its reference's unit,
# so that the ratios hold at equal density
# one finger to a unit, because signoff's extraction writes every finger as a device of its own and
# a p1db transient of 480 PSP fingers ran 16 times longer than one of 65 units
NMOS = {"Mr1": (20.0, 1.0, 1, 1), "Ms1": (20.0, 1.0, 1, 11),
        "Mr4": (40.0, 0.5, 1, 1), "Ms4": (40.0, 0.5, 1, 45), "Mf4": (40.0, 0.5, 1, 8)}
SINK_VCE_MIN_V = 0.28
# Q3 must conduct to act as 1/gm in the shunt path; switched off, it lets the gain move with the swing
DIODE_MIN_MA = 0.3
S11_MAX_DB = -10.0
S22_MAX_DB = -10.0
# emitter counts: Q1 (two units) and Q4 at the kit's largest for low rb and high current, the sinks at about
# 1 mA per emitter so they stay out of saturation at 0.3 V
NX = {"Q1": 10, "Q1b": 10, "Q2": 4, "Q3": 4, "Q4": 10}
START_OHMS = {"R1": 143.5, "R2a": 5.5, "R3": 473, "R4": 3012, "R5": 339, "R6a": 16.8, "R7": 101.4, "Rc2": 130.5,
              "Rinj": 1649, "Rq": 12, "Rr1": 12500, "Rr4": 10000}
# margins wanted at tt, in each row's scale, to leave room for the corners and mismatch
GOAL = {"gain.s21_min_db": 0.1, "gain.s21_max_db": 1.6, "s11": 2.0, "s22": 2.0, "limits.nf_max_db": 1.0,
        "limits.op1db_min_dbm": 3.0, "supply.idd_max_ma": 0.3, "limits.vce_max_v": 0.1, "sink headroom": 0.0,
        "diode current": 0.0, "gain.s21_slow_min_db": 0.5}
# an unmet row weighs this many times a missed goal
HARD = 10.0
CHECK_CORNERS = ("tt", "hbt_wcs", "hbt_bcs", "all_slow", "all_fast")
SINKS = ("Qs1", "Qs4")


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


def benches_at(target, names=("op", "sp")):
    texts = benches.render(target)
    return {name: texts[name].replace("{vdd}", f"{target.supply.vcc_v:g}") for name in names}


def figures(design, target, corner, root, workers, tag, names=("op", "sp")):
    """Run the benches on one design at one corner, merged into one dict of figures."""
    sections = corners.sections(corner)
    texts = benches_at(target, names)
    jobs = [Job(f"{tag}_{corner}_{name}", sizes_deck(design, text, sections)) for name, text in texts.items()]
    results = runner.run_batch(jobs, root, workers)
    merged = {}
    for job, result in zip(jobs, results):
        merged.update(result)
        if job.name.endswith("_p1db"):
            merged.update(p1db_figures(Path(root) / job.name, target))
    return merged


def sizes_deck(design, bench, sections):
    return spice.deck(design, bench, sections, title="atrel sizing")


def p1db_figures(folder, target):
    settings = benches.P1DB
    return p1db.measure(Path(folder) / "p1db.dat", settings["f_hz"], settings["first_dbm"], settings["step_db"],
                        settings["periods"], settings["settle_periods"], settings["first_settle_ns"],
                        target.ports.rs_ohm, target.ports.rl_ohm)


def margins(result, target, op1db_dbm):
    """Margins of the sizing rows, each in units of its own scale; negative is unmet."""
    sink_vce = [result[f"vce_{name.lower()}_v"] for name in SINKS]
    every_vce = [result[f"vce_{d.name.lower()}_v"] for d in DEVICES if d.kind == "npn13G2"]
    return {
        "gain.s21_min_db": (result["s21_min_db"] - target.gain.s21_min_db) / 1.0,
        "gain.s21_max_db": (target.gain.s21_max_db - result["s21_max_db"]) / 1.0,
        "s11": (S11_MAX_DB - result["s11_max_db"]) / 1.0,
        "s22": (S22_MAX_DB - result["s22_max_db"]) / 1.0,
        "limits.nf_max_db": (target.limits.nf_max_db - result["nf_max_db"]) / 0.5,
        "supply.idd_max_ma": (target.supply.idd_max_ma - result["idd_ma"]) / (0.1 * target.supply.idd_max_ma),
        "limits.vce_max_v": (target.limits.vce_max_v - max(every_vce)) / 0.1,
        "sink headroom": (min(sink_vce) - SINK_VCE_MIN_V) / 0.1,
        "limits.op1db_min_dbm": (op1db_dbm - target.limits.op1db_min_dbm) / 1.0,
        "diode current": (result["ic_q3_ma"] - DIODE_MIN_MA) / (0.5 * DIODE_MIN_MA),
    }


def cost(rows, idd_ma, goals=GOAL):
    shortfall = sum((HARD * min(value, 0.0)) ** 2 for value in rows.values())
    wanted = sum(max(0.0, goals[name] - value) ** 2 for name, value in rows.items())
    return shortfall + wanted + 0.01 * idd_ma


def refine(start, target, trials, workers, root, goals=None):
    """Nelder-Mead in log space over the resistors against ngspice at tt, a fixed count of trials."""
    nx = {name: entry["nx"] for name, entry in start.items() if "nx" in entry}
    names = [d.name for d in DEVICES if d.kind == "rppd" and d.name != "Rq"]
    fixed = {"Rq": start["Rq"]["ohms"]}
    floor = {name: sizes_module.rppd_ohms(WIDTH_UM[name], L_MIN_UM) for name in names}
    x0 = np.log([start[name]["ohms"] for name in names])
    history = []

    def design_of(x):
        ohms = dict(fixed)
        ohms.update({name: max(math.exp(value), floor[name]) for name, value in zip(names, x)})
        return build(nx, ohms)

    def objective(x):
        from atrel import hand
        design = design_of(x)
        result = figures(design, target, "tt", root, workers, f"trial{len(history):04d}")
        op1db = hand.analyse(design, "tt", rs=target.ports.rs_ohm, rl=target.ports.rl_ohm,
                             vcc=target.supply.vcc_v).op1db_dbm
        rows = margins(result, target, op1db)
        value = cost(rows, result["idd_ma"], goals or GOAL)
        history.append((value, design, result, rows))
        return value

    minimize(objective, x0, method="Nelder-Mead",
             options={"maxfev": trials, "xatol": 1e-3, "fatol": 1e-4, "adaptive": True})
    return min(history, key=lambda entry: entry[0])


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_sizes(path, design, command):
    lines = [f"# generated by `{command}` at commit {commit()}; do not edit", ""]
    for device in DEVICES:
        lines.append(f"[{device.name}]")
        for key, value in design[device.name].items():
            lines.append(f"{key} = {value!r}" if isinstance(value, float) else f"{key} = {value}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def write_figures(path, table, command):
    lines = [f"# generated by `{command}` at commit {commit()}; do not edit", ""]
    for corner, values in table.items():
        lines.append(f"[{corner}]")
        lines.extend(f"{name} = {value:.6g}" for name, value in sorted(values.items()) if math.isfinite(value))
        lines.append("")
    Path(path).write_text("\n".join(lines))


def hand_figures(design, target, corner="tt"):
    """The hand model's figures under the bench's names, and its output P1dB estimate."""
    from atrel import hand
    band = np.linspace(target.band.f_low_ghz * 1e9, target.band.f_high_ghz * 1e9, 19)
    result = hand.analyse(design, corner, band, target.ports.rs_ohm, target.ports.rl_ohm, target.supply.vcc_v)
    values = {"s21_min_db": float(np.min(result.s21_db)), "s21_max_db": float(np.max(result.s21_db)),
              "s11_max_db": float(np.max(result.s11_db)), "s22_max_db": float(np.max(result.s22_db)),
              "nf_max_db": float(np.max(result.nf_db)), "idd_ma": result.idd_a * 1e3}
    values.update({f"vce_{name.lower()}_v": value for name, value in result.vce.items()})
    values.update({f"ic_{name.split('.')[0].lower()}_ma": value * 1e3 for name, value in result.currents.items()
                   if name.endswith(".ic")})
    return values, result.op1db_dbm


def hand_rows(design, target):
    typical, op1db = hand_figures(design, target, "tt")
    slow, _ = hand_figures(design, target, "hbt_wcs")
    rows = margins(typical, target, op1db)
    rows["gain.s21_slow_min_db"] = (slow["s21_min_db"] - target.gain.s21_slow_min_db) / 1.0
    return rows, typical


def hand_size(target, start=None, evaluations=400):
    """Step 1: Nelder-Mead on the hand model at tt and hbt_wcs; unmet rows weigh HARD times a missed goal."""
    start = start or START_OHMS
    names = [d.name for d in DEVICES if d.kind == "rppd" and d.name != "Rq"]
    floor = np.log([sizes_module.rppd_ohms(WIDTH_UM[name], L_MIN_UM) * 1.001 for name in names])
    ceiling = np.log([20000.0] * len(names))
    x0 = np.clip(np.log([start[name] for name in names]), floor + 1e-6, ceiling - 1e-6)

    def design_of(x):
        ohms = {"Rq": start["Rq"]}
        ohms.update({name: math.exp(value) for name, value in zip(names, np.clip(x, floor, ceiling))})
        return build(NX, ohms)

    def objective(x):
        # a point where the operating point does not converge is only a bad point of the search
        try:
            rows, typical = hand_rows(design_of(x), target)
        except ConvergenceError:
            return 1e6
        return cost(rows, typical["idd_ma"])

    fit = minimize(objective, x0, method="Nelder-Mead",
                   options={"maxfev": evaluations, "xatol": 1e-4, "fatol": 1e-6, "adaptive": True})
    design = design_of(fit.x)
    rows, typical = hand_rows(design, target)
    # only rows of the target file make it unreachable; the design rules are left to step 2
    unmet = {name: value for name, value in rows.items() if value < 0 and "." in name}
    if unmet:
        row = min(unmet, key=unmet.get)
        raise UnreachableTarget(target.path, row, f"the hand model's best sizing leaves a margin of {unmet[row]:.2f} "
                                f"(in units of the row's scale); idd {typical['idd_ma']:.2f} mA")
    return design, rows


def size(target, design_dir, trials, workers, root=Path("build/sizing")):
    from atrel.cli import staged
    from atrel import hand
    command = f"python -m atrel size {target.path} --trials {trials}"
    start, rows = hand_size(target)
    print("step 1, hand model at tt and hbt_wcs: margins " + ", ".join(f"{k} {v:.2f}" for k, v in rows.items()))
    print(hand.print_terms(hand.analyse(start, "tt", rs=target.ports.rs_ohm, rl=target.ports.rl_ohm,
                                        vcc=target.supply.vcc_v)) or "")
    # the hand P1dB estimate is calibrated once against the p1db bench between two halves of the search
    first = max(trials // 2, 1)
    _, design, result, rows = refine(start, target, first, workers, root / "refine1")
    measured = figures(design, target, "tt", root / "calibrate", workers, "p1db", ("p1db",))["op1db_dbm"]
    estimate = hand.analyse(design, "tt", rs=target.ports.rs_ohm, rl=target.ports.rl_ohm,
                            vcc=target.supply.vcc_v).op1db_dbm
    goals = dict(GOAL, **{"limits.op1db_min_dbm": GOAL["limits.op1db_min_dbm"] + max(estimate - measured, 0.0)})
    print(f"p1db at tt: bench {measured:.2f} dBm, hand estimate {estimate:.2f} dBm")
    if trials > first:
        _, design, result, rows = refine(design, target, trials - first, workers, root / "refine2", goals)
    print("step 2, ngspice at tt: margins " + ", ".join(f"{k} {v:.2f}" for k, v in rows.items()))
    table = {}
    for corner in CHECK_CORNERS:
        table[corner] = figures(design, target, corner, root / "corners", workers, "final", ("op", "sp", "p1db"))
    with staged(Path(design_dir)) as folder:
        (folder / "lna").mkdir(exist_ok=True)
        write_sizes(folder / "lna" / "sizes.toml", design, command)
        write_figures(folder / "lna" / "figures.toml", table, command)
    return design, table
