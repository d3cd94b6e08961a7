import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"
SECTION_KEYS = ("hbt", "res", "cap")


class CornerError(Exception):
    pass


def load(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}")
    corners = {}
    for entry in limits.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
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
