import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers")
        if len(values) != 6:
            raise MeasureError(f"{path}:{number}: expected 6 columns (time, amp, time, emf, time, out), got {len(values)}")
        rows.append(values)
    if len(rows) < 100:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    time = [row[0] for row in rows]
    return time, [row[1] for row in rows], [row[5] for row in rows]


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


def measure(path, freq, first_dbm, step_db, periods, settle_periods, first_settle_ns, rs, rl):
    time, amplitude, output = read_columns(path)
    period = 1 / freq
    start = first_settle_ns * 1e-9
    inputs, gains = [], []
    index = 0
    while start + (index + 1) * periods * period <= time[-1] * (1 + 1e-9):
        begin = start + (index * periods + settle_periods) * period
        end = start + (index + 1) * periods * period
        dbm = first_dbm + index * step_db
        emf = math.sqrt(8 * rs * 10 ** ((dbm - 30) / 10))
        level = amplitude[min(range(len(time)), key=lambda k: abs(time[k] - 0.5 * (begin + end)))]
        if abs(level - emf) > 1e-3 * emf:
            raise MeasureError(f"step {index}: source amplitude {level:.6g} V, expected {emf:.6g} V")
        volts = fundamental(time, output, freq, begin, end)
        if volts <= 0:
            raise MeasureError(f"step {index}: no output at {freq:g} Hz")
        out_dbm = 10 * math.log10(volts ** 2 / (2 * rl) * 1e3)
        inputs.append(dbm)
        gains.append(out_dbm - dbm)
        index += 1
    input_1db, small = compression(inputs, gains)
    return {"ip1db_dbm": input_1db, "op1db_dbm": input_1db + small - 1, "p1db_gain_db": small}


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
    arguments = parser.parse_args(argv)
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "p1db.dat")
    try:
        figures = measure(data, arguments.freq, arguments.first_dbm, arguments.step_db, arguments.periods,
                          arguments.settle_periods, arguments.first_settle_ns, arguments.rs, arguments.rl)
    except MeasureError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
