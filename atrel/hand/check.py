import argparse
import json
import math
import re
import sys
from pathlib import Path

from atrel import hand, sizes as sizes_file, spice
from atrel.topology import DEVICES

SPOT_HZ = 2e9
FACTOR = 1.25

NOISE_BENCH = """
x1 in rfout vcc 0 lna
vcc vcc 0 {vcc}
vs src 0 dc 0 ac 1
rsource src a {rs}
cin a in 100p
cout rfout out 100p
rload out 0 {rl} noisy=0
.control
noise v(out) vs lin 1 {freq} {freq} 1
setplot noise1
print all
.endc
.end
"""

SP_BENCH = """
x1 in rfout vcc 0 lna
vcc vcc 0 {vcc}
v1 a 0 dc 0 ac 1 portnum 1 z0 {rs}
cin a in 100p
cout rfout out 100p
v2 out 0 dc 0 ac 0 portnum 2 z0 {rl}
.control
sp lin 1 {freq} {freq} 1
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let nf_db = real(NF)
print s22_re s22_im s21_db s11_db nf_db
.endc
.end
"""

OP_BENCH = """
x1 rfin rfout vcc 0 lna
vcc vcc 0 {vcc}
.control
op
{lets}
let idd_a = -i(vcc)
print {names} idd_a
.endc
.end
"""

LINE = re.compile(r"^(onoise_[^=\n]*?)\s*=\s*([-+0-9.eE]+)", re.M)
SOURCE = {"rc": "rcx", "rb": "rbx", "ic": "shot_c", "ib": "shot_b"}


class CheckError(Exception):
    pass


def _device_names():
    return {device.name.lower(): device.name for device in DEVICES}


def parse_noise(text, source="rsource"):
    """F - 1 and the share of each device and each transistor source from ngspice's noise summary."""
    values = {name.strip(): float(value) for name, value in LINE.findall(text)}
    if "onoise_spectrum" not in values or f"onoise_{source}" not in values:
        raise CheckError("the noise summary has no onoise_spectrum or no source resistor line")
    reference = values[f"onoise_{source}"] ** 2
    if reference <= 0:
        raise CheckError("the source resistor gives no output noise")
    names = _device_names()
    devices, sources = {}, {}
    for name, value in values.items():
        match = re.fullmatch(r"onoise_[a-z]\.x1\.x([^.\s]+)\.([a-z0-9]+)(_[a-z0-9]+)?", name)
        if not match:
            continue
        instance = re.sub(r"_\d+$", "", match.group(1))
        device = names.get(instance)
        if device is None:
            raise CheckError(f"noise line {name} names no device of the topology")
        share = value ** 2 / reference
        if match.group(3) is None:
            devices[device] = devices.get(device, 0.0) + share
        elif match.group(2) == "qnpn13g2":
            label = match.group(3)[1:]
            sources[f"{device}.{SOURCE.get(label, label)}"] = share
    total = values["onoise_spectrum"] ** 2 / reference - 1
    return {"f_minus_1": total, "devices": devices, "sources": sources}


def spice_noise(sizes, folder, corner=None, rs=50.0, rl=50.0, vcc=2.5, freq=SPOT_HZ):
    bench = NOISE_BENCH.format(vcc=vcc, rs=rs, rl=rl, freq=freq)
    spice.run(spice.deck(sizes, bench, corner), folder)
    return parse_noise((Path(folder) / "deck.log").read_text())


def spice_sp(sizes, folder, corner=None, rs=50.0, rl=50.0, vcc=2.5, freq=SPOT_HZ):
    figures = spice.run(spice.deck(sizes, SP_BENCH.format(vcc=vcc, rs=rs, rl=rl, freq=freq), corner), folder)
    for key in ("s22_re", "s22_im", "s21_db", "s11_db", "nf_db"):
        if key not in figures:
            raise CheckError(f"{folder}: ngspice printed no {key}")
    s22 = complex(figures["s22_re"], figures["s22_im"])
    figures["zout"] = rl * (1 + s22) / (1 - s22)
    return figures


def spice_op(sizes, folder, corner=None, vcc=2.5):
    transistors = [d for d in DEVICES if d.kind == "npn13G2"]

    def node(pin):
        return pin.lower() if pin in ("RFIN", "RFOUT", "VCC") else ("0" if pin == "GND" else f"x1.{pin}")

    lets = "\n".join(f"let vce_{d.name.lower()} = v({node(d.pins[0])}) - v({node(d.pins[2])})"
                     for d in transistors)
    names = " ".join(f"vce_{d.name.lower()}" for d in transistors)
    figures = spice.run(spice.deck(sizes, OP_BENCH.format(vcc=vcc, lets=lets, names=names), corner), folder)
    vce = {}
    for d in transistors:
        key = f"vce_{d.name.lower()}"
        if key not in figures:
            raise CheckError(f"{folder}: ngspice printed no {key}")
        vce[d.name] = figures[key]
    if "idd_a" not in figures:
        raise CheckError(f"{folder}: ngspice printed no idd_a")
    return {"vce": vce, "idd_a": figures["idd_a"]}


def ratio(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise CheckError(f"cannot compare {value} with {reference}")
    return value / reference


def within(value, reference, factor=FACTOR):
    return 1 / factor <= ratio(value, reference) <= factor


def compare(kind, sizes, folder):
    result = hand.analyse(sizes, freqs_hz=[SPOT_HZ])
    folder = Path(folder)
    if kind == "noise":
        reference = spice_noise(sizes, folder / "noise")
        value, target = result.noise.f_minus_1, reference["f_minus_1"]
        extra = {"spice_devices": reference["devices"], "spice_sources": reference["sources"]}
    elif kind == "rout":
        reference = spice_sp(sizes, folder / "sp")
        value, target = result.rout_ohm, reference["zout"].real
        extra = {"zout_hand": [result.spot["zout"].real, result.spot["zout"].imag]}
    else:
        raise CheckError(f"unknown comparison {kind}")
    return {"kind": kind, "hand": value, "spice": target, "ratio": ratio(value, target),
            "within": within(value, target), **extra}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrel.hand.check")
    parser.add_argument("kind", choices=("noise", "rout"))
    parser.add_argument("--sizes", default="design/lna/sizes.toml")
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)
    outcome = compare(arguments.kind, sizes_file.load(arguments.sizes), arguments.folder)
    json.dump(outcome, sys.stdout, indent=1)
    print()
    return 0 if outcome["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
