import re
import tomllib
from pathlib import Path

PINS = {"npn13G2": 4, "rppd": 3, "cap_cmim": 2, "sg13_lv_nmos": 4, "sg13_hv_nmos": 4, "sg13_lv_pmos": 4,
        "sg13_hv_pmos": 4}
KEYS = {"npn13G2": ("nx", "units"), "rppd": ("w_um", "l_um"), "cap_cmim": ("w_um", "l_um", "units"),
        "sg13_lv_nmos": ("w_um", "l_um", "ng", "units")}
for kind in ("sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"):
    KEYS[kind] = KEYS["sg13_lv_nmos"]
COUNTS = ("nx", "ng", "units")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class DeviceError(Exception):
    pass


def load(path, ports):
    """Device entries of a sizes file or of a SPICE netlist, checked for kind, pins and sizes."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DeviceError(f"{path}: no such file")
    except UnicodeDecodeError as error:
        raise DeviceError(f"{path}: {error}")
    if path.suffix in (".spice", ".sp", ".cir"):
        entries = from_netlist(path, text, ports)
    else:
        try:
            entries = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise DeviceError(f"{path}: {error}")
    check(path, entries, ports)
    return entries


def check(path, entries, ports):
    if not entries:
        raise DeviceError(f"{path}: no devices")
    for name, entry in entries.items():
        if not isinstance(entry, dict):
            raise DeviceError(f"{path}: {name} is not a table")
        kind = entry.get("kind")
        if kind not in PINS:
            raise DeviceError(f"{path}: {name} has kind {kind!r}, not one of {', '.join(PINS)}")
        pins = entry.get("pins")
        if not isinstance(pins, list) or len(pins) != PINS[kind] or not all(isinstance(pin, str) and pin for pin in pins):
            raise DeviceError(f"{path}: {name} needs {PINS[kind]} pin names for a {kind}")
        for key in KEYS[kind]:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise DeviceError(f"{path}: {name}.{key} missing, not a number or not above zero")
            if key in COUNTS and int(value) != value:
                raise DeviceError(f"{path}: {name}.{key} = {value} is no whole number")
        names = entry.get("names")
        if names is not None and (not isinstance(names, list) or len(names) != entry.get("units", 1)
                                  or not all(isinstance(unit, str) and unit for unit in names)):
            raise DeviceError(f"{path}: {name}.names must hold one instance name for each unit")
    reached = {pin for entry in entries.values() for pin in entry["pins"]}
    missing = [port for port in ports if port not in reached]
    if missing:
        raise DeviceError(f"{path}: no device reaches the ports {', '.join(missing)}")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)", text, flags=re.I)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def from_netlist(path, text, ports):
    """Entries of the subcircuit's kit devices; repeated instances NAME_1, NAME_2 ... of one size and
    the same pins become one entry of that many units."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    entries, inside, seen = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[2:] != list(ports):
                raise DeviceError(f"{path}: the subcircuit has ports {' '.join(words[2:])}, not {' '.join(ports)}")
            inside = seen = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            raise DeviceError(f"{path}: cannot read the line '{line.strip()}'")
        name = words[0][1:]
        model = next((word for word in words[1:] if word in PINS), None)
        if model is None:
            raise DeviceError(f"{path}: {name} is no device of the kit that the layout draws")
        at = words.index(model)
        pins, params = words[1:at], {}
        for word in words[at + 1:]:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = number(value)
            except ValueError:
                raise DeviceError(f"{path}: {name} has the parameter '{word}', which is not a number")
        if params.get("m", 1) != 1:
            raise DeviceError(f"{path}: {name} has m = {params['m']:g}; the layout draws repeated instances only")
        if model == "rppd" and params.get("b", 0) != 0:
            raise DeviceError(f"{path}: {name} has b = {params['b']:g}; the layout draws straight rppd only")
        entry = {"kind": model, "pins": pins}
        if model == "npn13G2":
            entry["nx"] = params.get("nx", 0)
        else:
            entry["w_um"] = round(params.get("w", 0) * 1e6, 4)
            entry["l_um"] = round(params.get("l", 0) * 1e6, 4)
        if model.startswith("sg13_"):
            entry["ng"] = params.get("ng", 1)
        base = re.fullmatch(r"(.+)_\d+", name)
        base = base.group(1) if base and model != "rppd" else name
        if base in entries:
            known = {key: value for key, value in entries[base].items() if key not in ("units", "names")}
            if known != entry:
                raise DeviceError(f"{path}: {name} differs from the other units of {base}")
            entries[base]["units"] += 1
            entries[base]["names"].append(name)
        else:
            entries[base] = {**entry, "names": [name]}
            if model != "rppd":
                entries[base]["units"] = 1
    if not seen:
        raise DeviceError(f"{path}: no .subckt line")
    return entries
