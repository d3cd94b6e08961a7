import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"
# the project's own configuration, which adds rows of its own to the specification's
CONFIG = LIMITS.parent / "lna.toml"
# margins aimed for beyond each binding row's limit, in the row's unit, at the worst corner and sample
AIMS = {"s21": 1.0, "s11": 1.5, "s22": 1.5, "nf": 0.5, "ip1db": 0.5, "idd": 1.0, "vce": 0.05,
        "lna_lv_mos_voltage": 0.05, "vbc_max": 0.05, "q3_current": 0.02, "sink_margin": 0.01}
SECTION_KEYS = ("hbt", "res", "cap")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One simulation condition: a corner of the specification, maybe at another temperature or supply."""
    name: str
    corner: str
    sections: dict = field(hash=False, compare=True)
    vdd: float = 2.5
    temp: float = 27.0


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    samples: int = 0
    unit: str = ""

    @property
    def limit(self):
        return self.low if self.low is not None else self.high

    @property
    def limit_text(self):
        return limit_text(self.low, self.high, self.unit)


def limit_text(low, high, unit=""):
    return (f">= {low:g}" if low is not None else f"<= {high:g}") + (f" {unit}" if unit else "")


def read(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}")


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load(path=LIMITS):
    path = Path(path)
    limits = read(path)
    corners = {}
    for entry in limits.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}")
        if not is_number(vdd) or not is_number(temp):
            raise CornerError(f"{path}: corner {name}: vdd and temp must be numbers")
        sections = {key: entry.get(key, "typ") for key in SECTION_KEYS}
        sections["mos"] = process
        corners[name] = {"sections": sections, "vdd": float(vdd), "temp": float(temp)}
    if "tt" not in corners:
        raise CornerError(f"{path}: no corner named tt")
    return corners


def sections(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    return corners[name]["sections"]


def label(value, unit):
    text = f"{abs(value):g}".replace(".", "v" if unit == "v" else "p")
    return ("m" if value < 0 else "") + (text + "c" if unit == "c" else text)


def point(name, temp=None, vdd=None, path=LIMITS):
    """The corner name at its own temperature and supply, or at the ones given."""
    corners = load(path)
    if name not in corners:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    corner = corners[name]
    temp = corner["temp"] if temp is None else float(temp)
    vdd = corner["vdd"] if vdd is None else float(vdd)
    parts = [name]
    if temp != corner["temp"]:
        parts.append(label(temp, "c"))
    if vdd != corner["vdd"]:
        parts.append(label(vdd, "v"))
    return Point("_".join(parts), name, dict(corner["sections"]), vdd, temp)


def rows(path=LIMITS, cell="lna"):
    """The binding rows of one cell in one file that hold at every corner, sampled rows included."""
    path = Path(path)
    found = []
    for entry in read(path).get("spec", []):
        if entry.get("cell") != cell or entry.get("stretch") or entry.get("at"):
            continue
        name = entry.get("name", "?")
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure:
            raise CornerError(f"{path}: row {name}: figure must be BENCH.NAME, got {entry.get('figure')!r}")
        low, high = entry.get("min"), entry.get("max")
        if (low is None) == (high is None):
            raise CornerError(f"{path}: row {name}: needs exactly one of min and max")
        if not is_number(low if low is not None else high):
            raise CornerError(f"{path}: row {name}: its limit must be a number")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise CornerError(f"{path}: row {name}: samples must be a whole number")
        found.append(Row(name, bench, figure, None if low is None else float(low),
                         None if high is None else float(high), samples, entry.get("unit", "")))
    if not found:
        raise CornerError(f"{path}: no binding row for {cell}")
    return found


def own_rows(path=CONFIG, cell="lna"):
    """The project's own binding rows at the corners, without their mismatch forms."""
    return [row for row in rows(path, cell) if not row.samples]


# thin-oxide voltage of the specification, a safe-operating row for every target
SAFETY = ("lna_lv_mos_voltage",)
# the sizing runs the health rows on its op bench; the project's rows of other benches are judged by signoff alone
HEALTH_BENCHES = ("op",)


def health_rows(limits=LIMITS, config=CONFIG):
    """Rows that keep the block's devices in their safe and saturated regions, whatever the target."""
    found = [row for row in rows(limits) if row.name in SAFETY]
    missing = set(SAFETY) - {row.name for row in found}
    if missing:
        raise CornerError(f"{limits}: no row {', '.join(sorted(missing))}")
    return found + [row for row in own_rows(config) if row.bench in HEALTH_BENCHES]
