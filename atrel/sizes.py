import tomllib
from pathlib import Path

from atrel.topology import DEVICES

RSH_RPPD = 260.0
HEAD_RPPD = 35e-6
W_GROWTH = 0.006


class SizesError(Exception):
    pass


def rppd_ohms(w_um, l_um, rsh=RSH_RPPD):
    return rsh * l_um / (w_um + W_GROWTH) + 2 * HEAD_RPPD / (w_um * 1e-6)


def rppd_length(ohms, w_um, rsh=RSH_RPPD):
    body = ohms - 2 * HEAD_RPPD / (w_um * 1e-6)
    return body * (w_um + W_GROWTH) / rsh


def load(path):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}")
    for device in DEVICES:
        entry = sizes.get(device.name)
        if entry is None:
            raise SizesError(f"{path}: no entry for {device.name}")
        wanted = {"npn13G2": ("nx",), "rppd": ("w_um", "l_um"), "cap_cmim": ("w_um", "l_um", "units"),
                  "sg13_lv_nmos": ("w_um", "l_um", "ng", "units")}[device.kind]
        for key in wanted:
            if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool):
                raise SizesError(f"{path}: {device.name}.{key} missing or not a number")
    return sizes
