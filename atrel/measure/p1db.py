import argparse
import math
import os
import sys
from pathlib import Path

from atrel import corners


class MeasureError(Exception):
    pass


def read_columns(path, hbts=()):
    """Time, source amplitude, output and the Vce of each named HBT, from ngspice's wrdata pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = ["amp", "emf", "out"] + [f"vce_{name}" for name in hbts]
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        # a case file of the tests names its generator in a comment, which ngspice never writes
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers")
        if len(values) != 2 * len(names):
            pairs = ", ".join(f"time, {name}" for name in names)
            raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns ({pairs}), got {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < 100:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    time = [row[0] for row in rows]
    vce = {name: [row[7 + 2 * index] for row in rows] for index, name in enumerate(hbts)}
    return time, [row[1] for row in rows], [row[5] for row in rows], vce


def settled(freq, periods, settle_periods, first_settle_ns, index):
    """Start and end (s) of the settled part of one step of the staircase."""
    period = 1 / freq
    start = first_settle_ns * 1e-9
    return start + (index * periods + settle_periods) * period, start + (index + 1) * periods * period


def emf_volts(dbm, rs):
    return math.sqrt(8 * rs * 10 ** ((dbm - 30) / 10))


def check_level(time, amplitude, index, begin, end, dbm, rs):
    emf = emf_volts(dbm, rs)
    level = amplitude[min(range(len(time)), key=lambda k: abs(time[k] - 0.5 * (begin + end)))]
    if abs(level - emf) > 1e-3 * emf:
        raise MeasureError(f"step {index}: source amplitude {level:.6g} V, expected {emf:.6g} V")


def step_at(dbm, first_dbm, step_db):
    """Index of the staircase step at dbm."""
    share = (dbm - first_dbm) / step_db
    index = round(share)
    if index < 0 or abs(share - index) > 1e-6:
        raise MeasureError(f"the staircase from {first_dbm:g} dBm in {step_db:g} dB steps has no step at {dbm:g} dBm")
    return index


def vce_peaks(time, amplitude, vce, freq, first_dbm, step_db, periods, settle_periods, first_settle_ns, rs, dbm):
    """Greatest Vce of each HBT over the settled part of the step at dbm."""
    if not vce:
        raise MeasureError("no Vce column to take a peak from")
    index = step_at(dbm, first_dbm, step_db)
    begin, end = settled(freq, periods, settle_periods, first_settle_ns, index)
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the transient ends at {time[-1]:.6g} s, before the step at {dbm:g} dBm ends at {end:.6g} s")
    check_level(time, amplitude, index, begin, end, dbm, rs)
    inside = [k for k, moment in enumerate(time) if begin <= moment <= end]
    return {name: max(values[k] for k in inside) for name, values in vce.items()}


def peak_figures(peaks):
    figures = {f"vce_peak_{name}_v": value for name, value in peaks.items()}
    figures["vce_peak_v"] = max(peaks.values())
    return figures


def fundamental(time, values, freq, start, stop):
    """Amplitude of the component at freq over [start, stop], a whole number of periods."""
    cosine = sine = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        middle = 0.5 * (a + b)
        value = values[index - 1] + (values[index] - values[index - 1]) * (middle - t0) / (t1 - t0)
        phase = 2 * math.pi * freq * middle
        cosine += value * math.cos(phase) * (b - a)
        sine += value * math.sin(phase) * (b - a)
    span = stop - start
    if span <= 0:
        raise MeasureError("empty window")
    return 2 * math.hypot(cosine, sine) / span


def compression(input_dbm, gain_db, reference_steps=3):
    """Input power (dBm) where the gain has fallen 1 dB below its small-signal value."""
    if len(input_dbm) != len(gain_db) or len(gain_db) <= reference_steps:
        raise MeasureError("too few steps to find a 1 dB point")
    small = sum(gain_db[:reference_steps]) / reference_steps
    for index in range(1, len(gain_db)):
        if gain_db[index] <= small - 1:
            drop0, drop1 = small - gain_db[index - 1], small - gain_db[index]
            share = (1 - drop0) / (drop1 - drop0)
            return input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]), small
    raise MeasureError(f"gain never fell 1 dB below {small:.2f} dB up to {input_dbm[-1]:.1f} dBm")


def measure(path, freq, first_dbm, step_db, periods, settle_periods, first_settle_ns, rs, rl, hbts=(), vce_dbm=None):
    """P1dB figures, and with vce_dbm the greatest Vce over the settled part of the step at that power."""
    time, amplitude, output, vce = read_columns(path, hbts)
    inputs, gains = [], []
    index = 0
    while True:
        begin, end = settled(freq, periods, settle_periods, first_settle_ns, index)
        if end > time[-1] * (1 + 1e-9):
            break
        dbm = first_dbm + index * step_db
        check_level(time, amplitude, index, begin, end, dbm, rs)
        volts = fundamental(time, output, freq, begin, end)
        if volts <= 0:
            raise MeasureError(f"step {index}: no output at {freq:g} Hz")
        out_dbm = 10 * math.log10(volts ** 2 / (2 * rl) * 1e3)
        inputs.append(dbm)
        gains.append(out_dbm - dbm)
        index += 1
    input_1db, small = compression(inputs, gains)
    figures = {"ip1db_dbm": input_1db, "op1db_dbm": input_1db + small - 1, "p1db_gain_db": small}
    if vce_dbm is not None:
        figures.update(peak_figures(vce_peaks(time, amplitude, vce, freq, first_dbm, step_db, periods, settle_periods,
                                              first_settle_ns, rs, vce_dbm)))
    return figures


def specified_ip1db():
    """The input P1dB limit of the specification, where the Vce peak is taken."""
    try:
        found = [row for row in corners.rows() if row.name == "ip1db"]
    except corners.CornerError as error:
        raise MeasureError(str(error))
    if len(found) != 1 or found[0].low is None or (found[0].bench, found[0].figure) != ("p1db", "ip1db_dbm"):
        raise MeasureError(f"{corners.LIMITS}: expected one ip1db row with a least p1db.ip1db_dbm")
    return found[0].low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atrel.measure.p1db")
    parser.add_argument("--data", default=None)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--first-dbm", type=float, required=True)
    parser.add_argument("--step-db", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--settle-periods", type=int, required=True)
    parser.add_argument("--first-settle-ns", type=float, required=True)
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--rl", type=float, default=50.0)
    parser.add_argument("--hbts", required=True, help="the HBTs whose Vce columns follow the output, in order")
    arguments = parser.parse_args(argv)
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "p1db.dat")
    hbts = [name for name in arguments.hbts.split(",") if name]
    try:
        figures = measure(data, arguments.freq, arguments.first_dbm, arguments.step_db, arguments.periods,
                          arguments.settle_periods, arguments.first_settle_ns, arguments.rs, arguments.rl, hbts,
                          specified_ip1db())
    except MeasureError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        # a Vce peak is one sample of the data file and is printed as it was written, so that a value just past
        # its limit is not rounded onto it
        print(f"{name} = {value!r}" if name.startswith("vce_") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
