import dataclasses
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atrel import corners as corners_module
from atrel.corners import CornerError, Row

DEFAULT = Path("targets/uwb_lna.toml")

# limit keys of the [typical] and [every_corner] tables: bench, figure, sense, unit
LIMIT_KEYS = {
    "s21_min_db": ("sp", "s21_min_db", "min", "dB"),
    "s21_max_db": ("sp", "s21_max_db", "max", "dB"),
    "s11_max_db": ("sp", "s11_max_db", "max", "dB"),
    "s22_max_db": ("sp", "s22_max_db", "max", "dB"),
    "nf_max_db": ("sp", "nf_max_db", "max", "dB"),
    "ip1db_min_dbm": ("p1db", "ip1db_dbm", "min", "dBm"),
    "op1db_min_dbm": ("p1db", "op1db_dbm", "min", "dBm"),
    "idd_max_ma": ("op", "idd_ma", "max", "mA"),
    "vce_max_v": ("op", "vce_max_v", "max", "V"),
}
LIMIT_TABLES = ("typical", "every_corner")
POSITIVE_LIMITS = ("nf_max_db", "idd_max_ma", "vce_max_v")

# corners of the refinement, of its p1db runs, and the op points where the headroom rows bind
REFINE = ("tt", "hbt_wcs", "hbt_bcs", "res_bcs", "passives_slow", "passives_fast", "all_slow", "all_fast")
P1DB = ("hbt_bcs", "passives_slow", "all_slow", "all_fast")
# corner, temperature and supply as a share of the target's
ENDS = (("all_slow", -40.0, 1.0), ("all_fast", 125.0, 0.95), ("tt", 27.0, 0.95), ("tt", 27.0, 1.05),
        ("all_slow", -40.0, 0.95), ("mos_ff", -40.0, 0.95), ("passives_slow", 125.0, 1.05))
SAMPLES = 40


class TargetError(Exception):
    def __init__(self, path, key, problem):
        self.path, self.key, self.problem = str(path), key, problem
        super().__init__(f"{path}: {key}: {problem}" if key else f"{path}: {problem}")

    def __reduce__(self):
        return type(self), (self.path, self.key, self.problem)


class UnreachableTarget(TargetError):
    def __init__(self, path, rows, detail):
        self.rows, self.detail = tuple(rows), detail
        super().__init__(path, ", ".join(self.rows), f"cannot be met together: {detail}")

    def __reduce__(self):
        return type(self), (self.path, self.rows, self.detail)


@dataclass(frozen=True)
class Band:
    f_low_ghz: float
    f_high_ghz: float


@dataclass(frozen=True)
class Ports:
    rs_ohm: float
    rl_ohm: float


@dataclass(frozen=True)
class Supply:
    vcc_v: float


@dataclass(frozen=True)
class End:
    corner: str
    temp_c: float
    vcc_v: float


@dataclass(frozen=True)
class Corners:
    refine: tuple
    p1db: tuple
    check: tuple
    ends: tuple
    samples: int


@dataclass(frozen=True)
class Target:
    path: str
    band: Band
    ports: Ports
    supply: Supply
    p1db_ghz: float
    typical: tuple
    every_corner: tuple
    corners: Corners

    @property
    def rows(self):
        return self.typical + self.every_corner

    def row(self, name):
        found = [row for row in self.rows if row.name == name]
        if not found:
            raise KeyError(name)
        return found[0]

    @property
    def conditions(self):
        """What the figures of a run depend on besides the sizes, by the key a figures file keeps it under."""
        return {"f_low_ghz": self.band.f_low_ghz, "f_high_ghz": self.band.f_high_ghz, "p1db_ghz": self.p1db_ghz,
                "vcc_v": self.supply.vcc_v, "rs_ohm": self.ports.rs_ohm, "rl_ohm": self.ports.rl_ohm}

    @property
    def idd_budget_ma(self):
        """The tightest supply current limit, for the tie-breaker of the cost."""
        budgets = [row.high for row in self.rows if row.figure == "idd_ma" and row.high is not None]
        # without a supply limit the tie-breaker still needs a scale; 20 mA is above any sizing of this block
        return min(budgets) if budgets else 20.0


TABLES = ("band", "ports", "supply", "p1db", "typical", "every_corner", "corners")
# the key of each condition in the target file
CONDITION_KEYS = {"f_low_ghz": "band.f_low_ghz", "f_high_ghz": "band.f_high_ghz", "p1db_ghz": "p1db.f_ghz",
                  "vcc_v": "supply.vcc_v", "rs_ohm": "ports.rs_ohm", "rl_ohm": "ports.rl_ohm"}
REQUIRED = ("band", "ports", "supply")


def describe(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return str(value)


def number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(path, key, f"expected a number, got {describe(value)}")
    if not math.isfinite(value):
        raise TargetError(path, key, f"expected a finite number, got {value}")
    return float(value)


def table_of(path, name, entries):
    if not isinstance(entries, dict):
        raise TargetError(path, name, f"expected a table, got {describe(entries)}")
    return entries


def read_table(path, name, cls, entries):
    entries = table_of(path, name, entries)
    wanted = [field.name for field in dataclasses.fields(cls)]
    for key in entries:
        if key not in wanted:
            raise TargetError(path, f"{name}.{key}", "unknown key")
    values = {}
    for key in wanted:
        if key not in entries:
            raise TargetError(path, f"{name}.{key}", "missing")
        values[key] = number(path, f"{name}.{key}", entries[key])
    return cls(**values)


def positive(path, key, value):
    if value <= 0:
        raise TargetError(path, key, f"must be positive, got {value:g}")


def limit_rows(path, name, entries):
    entries = table_of(path, name, entries)
    found = []
    for key, value in entries.items():
        if key not in LIMIT_KEYS:
            raise TargetError(path, f"{name}.{key}", f"unknown key; known: {', '.join(LIMIT_KEYS)}")
        value = number(path, f"{name}.{key}", value)
        if key in POSITIVE_LIMITS:
            positive(path, f"{name}.{key}", value)
        bench, figure, sense, unit = LIMIT_KEYS[key]
        found.append(Row(f"{name}.{key}", bench, figure, value if sense == "min" else None,
                         value if sense == "max" else None, 0, unit))
    return tuple(found)


def names(path, key, value, known):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        raise TargetError(path, key, f"expected a list of corner names, got {describe(value)}")
    unknown = [item for item in value if item not in known]
    if unknown:
        raise TargetError(path, key, f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    twice = sorted({item for item in value if value.count(item) > 1})
    if twice:
        raise TargetError(path, key, f"corner {', '.join(twice)} named twice")
    return tuple(value)


def read_ends(path, value, known):
    key = "corners.ends"
    if not isinstance(value, list) or not value:
        raise TargetError(path, key, f"expected a list of tables, got {describe(value)}")
    found = []
    for index, entry in enumerate(value):
        where = f"{key}[{index}]"
        entry = table_of(path, where, entry)
        if set(entry) != {"corner", "temp_c", "vcc_v"}:
            raise TargetError(path, where, f"expected corner, temp_c and vcc_v, got {', '.join(entry) or 'nothing'}")
        corner = names(path, f"{where}.corner", [entry["corner"]], known)[0]
        volts = number(path, f"{where}.vcc_v", entry["vcc_v"])
        positive(path, f"{where}.vcc_v", volts)
        found.append(End(corner, number(path, f"{where}.temp_c", entry["temp_c"]), volts))
    return tuple(found)


def read_corners(path, entries, vcc, limits):
    entries = table_of(path, "corners", entries)
    try:
        known = list(corners_module.load(limits))
    except CornerError as error:
        raise TargetError(path, "corners", f"the specification's corners cannot be read ({error})") from None
    wanted = ("refine", "p1db", "check", "ends", "samples")
    for key in entries:
        if key not in wanted:
            raise TargetError(path, f"corners.{key}", "unknown key")
    refine = names(path, "corners.refine", entries["refine"], known) if "refine" in entries else REFINE
    p1db = names(path, "corners.p1db", entries["p1db"], known) if "p1db" in entries else P1DB
    check = names(path, "corners.check", entries["check"], known) if "check" in entries else tuple(known)
    if "ends" in entries:
        ends = read_ends(path, entries["ends"], known)
    else:
        ends = tuple(End(corner, temp, round(vcc * share, 4)) for corner, temp, share in ENDS)
    samples = entries.get("samples", SAMPLES)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise TargetError(path, "corners.samples", f"expected a whole number of at least 0, got {describe(samples)}")
    if "tt" not in refine:
        raise TargetError(path, "corners.refine", "must hold tt, where the typical rows and the mismatch are run")
    outside = [name for name in p1db if name not in refine]
    if outside:
        raise TargetError(path, "corners.p1db", f"{', '.join(outside)} not in corners.refine")
    return Corners(refine, p1db, check, ends, samples)


def check(target):
    path = target.path
    band = target.band
    positive(path, "band.f_low_ghz", band.f_low_ghz)
    positive(path, "ports.rs_ohm", target.ports.rs_ohm)
    positive(path, "ports.rl_ohm", target.ports.rl_ohm)
    positive(path, "supply.vcc_v", target.supply.vcc_v)
    if band.f_low_ghz >= band.f_high_ghz:
        raise TargetError(path, "band.f_low_ghz",
                          f"{band.f_low_ghz:g} GHz must be below band.f_high_ghz ({band.f_high_ghz:g} GHz)")
    if not band.f_low_ghz <= target.p1db_ghz <= band.f_high_ghz:
        raise TargetError(path, "p1db.f_ghz",
                          f"{target.p1db_ghz:g} GHz is outside the band ({band.f_low_ghz:g} GHz to "
                          f"{band.f_high_ghz:g} GHz)")
    if not target.rows:
        raise TargetError(path, None, "no limit in [typical] or [every_corner]")

    # a window must be open, and the typical corner is one of every corner
    limits = {row.name: row.limit for row in target.rows}
    for low_table, high_table in (("typical", "typical"), ("every_corner", "every_corner"),
                                  ("every_corner", "typical"), ("typical", "every_corner")):
        low, high = limits.get(f"{low_table}.s21_min_db"), limits.get(f"{high_table}.s21_max_db")
        if low is not None and high is not None and low > high:
            raise TargetError(path, f"{low_table}.s21_min_db",
                              f"{low:g} dB is above {high_table}.s21_max_db ({high:g} dB)")
    if target.corners.check and "tt" not in target.corners.check and target.typical:
        raise TargetError(path, "corners.check", "must hold tt, where the typical rows are judged")
    if any(row.bench == "p1db" for row in target.rows) and not target.corners.p1db:
        raise TargetError(path, "corners.p1db", "a P1dB limit needs at least one corner")


def garbled_key(text, message):
    """Name the key on the line that tomllib stopped at, or the line itself."""
    found = re.search(r"at line (\d+)", message)
    if not found:
        return None
    number = int(found.group(1))
    lines = text.splitlines()
    if not 1 <= number <= len(lines):
        return f"line {number}"
    key = re.match(r"\s*([A-Za-z0-9_-]+)\s*=", lines[number - 1])
    if not key:
        return f"line {number}"
    table = ""
    for line in reversed(lines[:number - 1]):
        header = re.match(r"\s*\[([A-Za-z0-9_.-]+)\]\s*(#.*)?$", line)
        if header:
            table = header.group(1) + "."
            break
    return table + key.group(1)


def centre_ghz(band):
    """The geometric centre of the band, on a 1 MHz grid."""
    return min(max(round(math.sqrt(band.f_low_ghz * band.f_high_ghz), 3), band.f_low_ghz), band.f_high_ghz)


def load(path=DEFAULT, limits=corners_module.LIMITS):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TargetError(path, None, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TargetError(path, None, f"cannot be read ({error})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TargetError(path, garbled_key(text, str(error)), f"not valid TOML ({error})") from None

    for name in document:
        if name not in TABLES:
            raise TargetError(path, name, f"unknown table; known: {', '.join(TABLES)}")
    for name in REQUIRED:
        if name not in document:
            raise TargetError(path, name, "missing table")
    band = read_table(path, "band", Band, document["band"])
    ports = read_table(path, "ports", Ports, document["ports"])
    supply = read_table(path, "supply", Supply, document["supply"])
    p1db = table_of(path, "p1db", document.get("p1db", {}))
    for key in p1db:
        if key != "f_ghz":
            raise TargetError(path, f"p1db.{key}", "unknown key")
    p1db_ghz = number(path, "p1db.f_ghz", p1db["f_ghz"]) if "f_ghz" in p1db else None
    rows = {name: limit_rows(path, name, document.get(name, {})) for name in LIMIT_TABLES}
    corners = read_corners(path, document.get("corners", {}), supply.vcc_v, limits)

    target = Target(path=str(path), band=band, ports=ports, supply=supply,
                    p1db_ghz=centre_ghz(band) if p1db_ghz is None else p1db_ghz, corners=corners, **rows)
    check(target)
    return target
