import dataclasses
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("targets/uwb_lna.toml")


class TargetError(Exception):
    def __init__(self, path, key, problem):
        self.path, self.key, self.problem = str(path), key, problem
        super().__init__(f"{path}: {key}: {problem}" if key else f"{path}: {problem}")

    def __reduce__(self):
        return type(self), (self.path, self.key, self.problem)


class UnreachableTarget(TargetError):
    def __init__(self, path, row, detail):
        self.detail = detail
        super().__init__(path, row, f"cannot be met: {detail}")

    def __reduce__(self):
        return type(self), (self.path, self.key, self.detail)


@dataclass(frozen=True)
class Band:
    f_low_ghz: float
    f_high_ghz: float


@dataclass(frozen=True)
class Gain:
    s21_min_db: float
    s21_max_db: float
    s21_slow_min_db: float


@dataclass(frozen=True)
class Ports:
    rs_ohm: float
    rl_ohm: float


@dataclass(frozen=True)
class Supply:
    vcc_v: float
    idd_max_ma: float


@dataclass(frozen=True)
class Limits:
    vce_max_v: float
    op1db_min_dbm: float
    nf_max_db: float


@dataclass(frozen=True)
class Target:
    path: str
    band: Band
    gain: Gain
    ports: Ports
    supply: Supply
    limits: Limits


TABLES = {"band": Band, "gain": Gain, "ports": Ports, "supply": Supply, "limits": Limits}
POSITIVE = ("band.f_low_ghz", "ports.rs_ohm", "ports.rl_ohm", "supply.vcc_v", "supply.idd_max_ma",
            "limits.vce_max_v", "limits.nf_max_db")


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


def read_table(path, name, cls, entries):
    if not isinstance(entries, dict):
        raise TargetError(path, name, f"expected a table, got {describe(entries)}")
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


def check(target):
    path = target.path
    for key in POSITIVE:
        table, field = key.split(".")
        value = getattr(getattr(target, table), field)
        if value <= 0:
            raise TargetError(path, key, f"must be positive, got {value:g}")

    band, gain = target.band, target.gain
    if band.f_low_ghz >= band.f_high_ghz:
        raise TargetError(path, "band.f_low_ghz",
                          f"{band.f_low_ghz:g} GHz must be below band.f_high_ghz ({band.f_high_ghz:g} GHz)")
    if gain.s21_min_db > gain.s21_max_db:
        raise TargetError(path, "gain.s21_min_db",
                          f"{gain.s21_min_db:g} dB is above gain.s21_max_db ({gain.s21_max_db:g} dB)")
    # the slow corner never has more gain than the typical one
    if gain.s21_slow_min_db > gain.s21_max_db:
        raise TargetError(path, "gain.s21_slow_min_db",
                          f"{gain.s21_slow_min_db:g} dB is above gain.s21_max_db ({gain.s21_max_db:g} dB)")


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


def load(path=DEFAULT):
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
            raise TargetError(path, name, "unknown table")
    tables = {}
    for name, cls in TABLES.items():
        if name not in document:
            raise TargetError(path, name, "missing table")
        tables[name] = read_table(path, name, cls, document[name])

    target = Target(path=str(path), **tables)
    check(target)
    return target
