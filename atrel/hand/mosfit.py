import argparse
import math
import sys
import tempfile
from dataclasses import fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from atrel import spice
from atrel.hand.mos import VT, Fit, Unit, softplus

BOLTZMANN = 1.380662e-23
KELVIN = 300.15

# unit kinds in use (w, l, fingers)
FITTED_UNITS = ((40.0, 0.5, 1), (20.0, 1.0, 1), (60.0, 0.75, 1))
DIODE_VOLTS = (0.25, 0.55)
GATE_VOLTS = (0.30, 0.50)
DRAIN_VOLTS = (0.15, 0.90)
SATURATED_VOLTS = (0.25, 0.90)
STEP_VOLTS = 0.01
# capacitances are taken at one working point of an output
WORK_GATE_V = 0.40
WORK_DRAIN_V = 0.30

BENCH = """
vg g 0 {gate}
vd d 0 {drain}
xdiode g g 0 0 sg13_lv_nmos w={w}u l={l}u ng={ng} m=1
xout d g 0 0 sg13_lv_nmos w={w}u l={l}u ng={ng} m=1
.control
set wr_singlescale
set wr_vecnames
save v(g) v(d) {vectors}
dc vd 0 {drain_high} {step} vg 0.2 0.6 {step}
wrdata sweep.dat v(g) v(d) {vectors}
op
{lets}
.endc
.end
"""
DIODE = "@n.xdiode.nsg13_lv_nmos"
OUTPUT = "@n.xout.nsg13_lv_nmos"
SWEPT = {"diode_a": f"{DIODE}[ids]", "out_a": f"{OUTPUT}[ids]", "vdss_v": f"{OUTPUT}[vdss]",
         "gm_s": f"{OUTPUT}[gm]", "sid": f"{OUTPUT}[sid]"}
POINT = ("cgg", "cgsol", "cgd", "cgdol", "cjd", "cdd")


class SweepError(Exception):
    pass


def read_sweep(path):
    """Columns of an ngspice wrdata file with vector names, under the names of SWEPT."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file")
    if len(lines) < 2:
        raise SweepError(f"{path}: no data")
    header = lines[0].split()
    wanted = {"gate_v": "v(g)", "drain_v": "v(d)", **SWEPT}
    missing = [vector for vector in wanted.values() if vector not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers")
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise SweepError(f"{path}:{number}: expected {len(header)} finite values")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, header.index(vector)] for name, vector in wanted.items()}


def sweep(w_um, l_um, ng, folder):
    """Diode and output currents of one unit over the gate and drain grid, and its capacitances at the work point."""
    folder = Path(folder)
    lets = "\n".join(f"let {name} = {OUTPUT}[{name}]\nprint {name}" for name in POINT)
    bench = BENCH.format(gate=WORK_GATE_V, drain=WORK_DRAIN_V, w=w_um, l=l_um, ng=ng, drain_high=DRAIN_VOLTS[1],
                         step=STEP_VOLTS, lets=lets, vectors=" ".join(SWEPT.values()))
    figures = spice.run(f"* sg13_lv_nmos unit sweep\n{spice.header()}{bench}", folder)
    missing = [name for name in POINT if name not in figures]
    if missing:
        raise SweepError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return read_sweep(folder / "sweep.dat"), figures


def _window(values, bounds):
    return (values > bounds[0] - 1e-9) & (values < bounds[1] + 1e-9)


def _law(w_um, l_um, ng, x):
    return Unit(Fit(l_um, w_um / ng, *x, 0, 0, 0, 0, 0, 0), w_um, l_um, ng, 1)


def fit_unit(w_um, l_um, ng, folder):
    """Constants of one unit kind, with the law they give and the sweep they were fitted to."""
    data, point = sweep(w_um, l_um, ng, folder)
    gate, drain = data["gate_v"], data["drain_v"]
    diode = np.isclose(drain, 0.0) & _window(gate, DIODE_VOLTS)
    output = _window(gate, GATE_VOLTS) & _window(drain, DRAIN_VOLTS)

    def residual(x):
        law = _law(w_um, l_um, ng, x)
        return np.concatenate([
            np.log(law.drain_current(gate[diode], gate[diode])[0] / data["diode_a"][diode]),
            np.log(law.drain_current(gate[output], drain[output])[0] / data["out_a"][output])])

    solved = least_squares(residual, [0.27, 1.2, 3e-4, 0.04, 0.5]).x
    law = _law(w_um, l_um, ng, solved)

    # vdss of the kit depends on Vgs alone
    at = _window(gate, GATE_VOLTS) & np.isclose(drain, WORK_DRAIN_V)
    scale = 2 * solved[1] * VT
    pinch = scale * softplus((gate[at] - solved[0]) / scale)
    floor, gain = np.linalg.lstsq(np.vstack([np.ones_like(pinch), pinch]).T, data["vdss_v"][at], rcond=None)[0]

    saturated = _window(gate, GATE_VOLTS) & _window(drain, (0.25, 0.50))
    gamma = float(np.mean(data["sid"][saturated] / (4 * BOLTZMANN * KELVIN * data["gm_s"][saturated])))
    found = Fit(l_um, w_um / ng, *solved, floor, gain, gamma,
                c_gate_f_um=(point["cgg"] + point["cgsol"] - point["cgd"]) / w_um,
                c_gate_drain_f_um=(point["cgd"] + point["cgdol"]) / w_um,
                c_drain_f_um=(point["cjd"] + point["cdd"]) / w_um)
    return found, law, data


def law_error(law, data, gates=GATE_VOLTS, drains=SATURATED_VOLTS):
    """Largest relative error of the law against a sweep, as (error, (Vgs, Vds)), for the diode and the output."""
    gate, drain = data["gate_v"], data["drain_v"]
    diode = np.isclose(drain, 0.0) & _window(gate, gates)
    output = _window(gate, gates) & _window(drain, drains)
    worst = {}
    for name, chosen, vds, reference in (("diode", diode, gate, data["diode_a"]),
                                         ("output", output, drain, data["out_a"])):
        if not np.any(chosen):
            raise SweepError(f"no {name} points for Vgs {gates[0]} V to {gates[1]} V")
        if np.any(reference[chosen] <= 0):
            raise SweepError(f"a {name} current of the sweep is not positive")
        error = law.drain_current(gate[chosen], vds[chosen])[0] / reference[chosen] - 1
        k = int(np.argmax(np.abs(error)))
        worst[name] = (float(error[k]), (float(gate[chosen][k]), float(vds[chosen][k])))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrel.hand.mosfit")
    parser.add_argument("--folder", help="run folder (a temporary one by default)")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="atrel-mosfit-") as scratch:
        root = Path(arguments.folder or scratch)
        for w_um, l_um, ng in FITTED_UNITS:
            found, law, data = fit_unit(w_um, l_um, ng, root / f"w{w_um:g}_l{l_um:g}")
            values = ", ".join(f"{item.name}={getattr(found, item.name):.6g}" for item in fields(found))
            print(f"Fit({values}),")
            for name, (error, place) in law_error(law, data).items():
                print(f"# {name}: largest error {100 * error:+.2f} % at Vgs {place[0]:.2f} V, Vds {place[1]:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
