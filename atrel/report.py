import math
import tomllib
from pathlib import Path

from atrel.corners import AIMS, CONFIG, LIMITS, CornerError, health_rows, limit_text
from atrel.corners import rows as corner_rows
from atrel.target import CONDITION_KEYS, load


class ReportError(Exception):
    pass


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value is outside."""
    candidates = []
    if low is not None:
        candidates.append(value - low)
    if high is not None:
        candidates.append(high - value)
    if not candidates:
        raise ReportError("a row with neither min nor max")
    return min(candidates)


def read_figures(path):
    try:
        figures = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file; run `python -m atrel size` first")
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}")
    run = figures.pop("run", None)
    if not isinstance(run, dict):
        raise ReportError(f"{path}: no [run] table naming the target it was sized for; size again")
    if not figures:
        raise ReportError(f"{path}: no corner in it")
    return run, figures


def run_value(run, key, path):
    value = run.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: [run] has no number {key}")
    return float(value)


def matching(target, run, path):
    """Refuse figures measured over another band, frequency, supply or ports than the target's."""
    for key, wanted in target.conditions.items():
        measured = run_value(run, key, path)
        if abs(measured - wanted) > 1e-9 * max(1.0, abs(wanted)):
            raise ReportError(f"{path}: measured with {CONDITION_KEYS[key]} = {measured:g}, but {target.path} asks "
                              f"for {wanted:g}; size for that target first")


def cell(value, low, high):
    if value is None or not math.isfinite(value):
        return None
    return f"{value:8.2f} ({margin(value, low, high):+6.2f})"


def table(design_dir="design", target_path=None, folder="lna", limits_path=LIMITS):
    """The target's rows and the block's health rows against the figures of a sized design."""
    path = Path(design_dir) / folder / "figures.toml"
    run, figures = read_figures(path)
    if target_path is None:
        if not isinstance(run.get("target"), str):
            raise ReportError(f"{path}: [run] names no target")
        target_path = run["target"]
    target = load(target_path, limits_path)
    matching(target, run, path)

    corners = list(figures)
    sampled = isinstance(figures.get("tt", {}).get("mismatch_worst"), dict)
    columns = corners + (["mismatch"] if sampled else [])
    try:
        health = health_rows(limits_path)
    except CornerError as error:
        raise ReportError(str(error))
    lines = [f"target {target.path}: {target.band.f_low_ghz:g} GHz to {target.band.f_high_ghz:g} GHz, "
             f"P1dB at {target.p1db_ghz:g} GHz",
             f"{'row':28s} {'limit':>12s} " + " ".join(f"{name:>16s}" for name in columns)]
    unmet = 0
    for row in (*target.rows, *health):
        cells = []
        for column in columns:
            if column == "mismatch":
                judged = row not in target.typical and row.bench in ("op", "sp")
                values = figures["tt"]["mismatch_worst"]
            else:
                judged = column == "tt" or row not in target.typical
                values = figures[column]
            if not judged:
                cells.append("-")
                continue
            text = cell(values.get(row.figure), row.low, row.high)
            if text is None:
                raise ReportError(f"{path}: [{column}] has no {row.figure}")
            unmet += margin(values[row.figure], row.low, row.high) < 0
            cells.append(text)
        lines.append(f"{row.name:28s} {row.limit_text:>12s} " + " ".join(f"{text:>16s}" for text in cells))
    lines.append(f"values with their margins to the limits of {target.path} and of the block's health rows; "
                 + (f"{unmet} negative margins are unmet" if unmet else "every margin is met"))
    return "\n".join(lines)


def records(values_path):
    """The records of a signoff values.csv."""
    import csv
    path = Path(values_path)
    try:
        found = list(csv.DictReader(path.open()))
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file")
    if not found or set(found[0]) < {"row", "where", "value"}:
        raise ReportError(f"{path}: not a signoff values table")
    return found


def signoff_table(values_path, rows_wanted=("s21", "s11", "s22", "nf", "ip1db", "idd", "vce")):
    """The binding rows of a signoff run, one column a corner, from its values.csv."""
    path = Path(values_path)
    corners, values = [], {}
    for record in records(path):
        if record["row"] in rows_wanted and " " not in record["where"]:
            if record["where"] not in corners:
                corners.append(record["where"])
            try:
                values[record["row"], record["where"]] = float(record["value"])
            except ValueError:
                raise ReportError(f"{path}: {record['row']} at {record['where']} is not a number")
    lines = ["| row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row in rows_wanted:
        cells = []
        for corner in corners:
            if (row, corner) not in values:
                raise ReportError(f"{path}: no value of {row} at {corner}")
            cells.append(f"{values[row, corner]:.2f}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def binding_rows(paths=(LIMITS, CONFIG)):
    """Every binding row of lna in the specification and the project's own configuration."""
    try:
        found = [row for path in paths for row in corner_rows(path)]
    except CornerError as error:
        raise ReportError(str(error))
    return {row.name: (row.low, row.high, row.unit) for row in found}


def worst(values, low, high):
    """The (where, value) nearest to failing a row with a lower or an upper limit."""
    if not values:
        raise ReportError("no values to pick from")
    if (low is None) == (high is None):
        raise ReportError("a row needs exactly one of min and max")
    pick = min if low is not None else max
    return pick(values, key=lambda item: item[1])


def margin_table(values_path, rows=None):
    """Worst value of every binding row over corners and samples, its margin and the margin aimed for."""
    path = Path(values_path)
    rows = binding_rows() if rows is None else rows
    values = {}
    for record in records(path):
        if record["row"] in rows:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: {record['row']} at {record['where']} is not a number")
            if not math.isfinite(value):
                raise ReportError(f"{path}: {record['row']} at {record['where']} is {record['value']}")
            values.setdefault(record["row"], []).append((record["where"], value))
    lines = ["| row | worst | where | limit | margin | aimed for |", "|---|---|---|---|---|---|"]
    for name, (low, high, unit) in rows.items():
        if name not in values:
            raise ReportError(f"{path}: no value of the row {name}")
        where, value = worst(values[name], low, high)
        limit = limit_text(low, high)
        aim = AIMS.get(name.removesuffix("_mismatch"))
        aimed = "" if aim is None else f"{aim:g}" + ("" if margin(value, low, high) >= aim else " (short)")
        lines.append(f"| {name} | {value:.4g} {unit} | {where} | {limit} | {margin(value, low, high):+.3g} | {aimed} |")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["margins"]:
        print(margin_table(sys.argv[2]))
    else:
        print(signoff_table(sys.argv[1]))
