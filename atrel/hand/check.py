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

TWO_LOAD_BENCH = """
x1 in1 rfout1 vcc 0 lna
x2 in2 rfout2 vcc 0 lna
vcc vcc 0 {vcc}
vs1 src1 0 dc 0 ac 1
rsource1 src1 a1 {rs}
cin1 a1 in1 100p
cout1 rfout1 out1 100p
rload1 out1 0 {rl}
vs2 src2 0 dc 0 ac 1
rsource2 src2 a2 {rs}
cin2 a2 in2 100p
cout2 rfout2 out2 100p
rload2 out2 0 {rl2}
.control
ac lin 1 {freq} {freq}
let v1 = v(out1)
let v2 = v(out2)
let i1 = v1 / {rl}
let i2 = v2 / {rl2}
let rout = real((v2 - v1) / (i1 - i2))
print rout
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

NOISE_NAME = re.compile(r"onoise_[a-z]\.x1\.x([^.\s]+)\.(.+)")
# elements inside the kit's subcircuits whose noise ngspice lists
ELEMENTS = ("qnpn13g2", "nsg13_lv_nmos", "nr1", "r1", "rsub", "rt")
SOURCE = {"rc": "rcx", "rb": "rbx", "ic": "shot_c", "ib": "shot_b"}
TWO_LOAD_TOLERANCE = 0.10


class CheckError(Exception):
    pass


def noise_lines(text):
    """Every onoise line of an ngspice noise summary as (name, value), repeats kept."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("onoise_"):
            continue
        name, equals, value = line.rpartition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not math.isfinite(number):
            raise CheckError(f"cannot read the noise line '{line.strip()}'")
        lines.append((name.strip(), number))
    return lines


def parse_noise(text, source="rsource", devices=DEVICES):
    """F - 1 and the share of each device and each transistor source from ngspice's noise summary."""
    lines = noise_lines(text)
    values = dict(lines)
    if "onoise_spectrum" not in values or f"onoise_{source}" not in values:
        raise CheckError("the noise summary has no onoise_spectrum or no source resistor line")
    reference = values[f"onoise_{source}"] ** 2
    if reference <= 0:
        raise CheckError("the source resistor gives no output noise")
    names = {device.name.lower(): device.name for device in devices}
    shares, sources = {}, {}
    for name, value in lines:
        if name == "onoise_spectrum" or name == f"onoise_{source}" or name.startswith(f"onoise_{source}_"):
            continue
        match = NOISE_NAME.fullmatch(name)
        if not match:
            raise CheckError(f"noise line {name} names no instance of the amplifier")
        instance, rest = match.groups()
        element = next((item for item in ELEMENTS if rest == item or rest.startswith(item + "_")), None)
        if element is None:
            raise CheckError(f"noise line {name} names an element the check does not know")
        # units of one device (xMs4_1 ... xMs4_45, xC2_1 ...) are summed under the device
        device = names.get(instance) or names.get(re.sub(r"_\d+$", "", instance))
        if device is None:
            raise CheckError(f"noise line {name} names no device of the topology")
        share = value ** 2 / reference
        if rest == element:
            shares[device] = shares.get(device, 0.0) + share
        elif element in ("qnpn13g2", "nsg13_lv_nmos"):
            label = rest[len(element) + 1:]
            key = f"{device}.{SOURCE.get(label, label)}"
            sources[key] = sources.get(key, 0.0) + share
    missing = [device.name for device in devices if device.name not in shares]
    if missing:
        raise CheckError(f"the noise summary has no line for {', '.join(missing)}")
    total = values["onoise_spectrum"] ** 2 / reference - 1
    return {"f_minus_1": total, "devices": shares, "sources": sources}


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


def spice_two_load(sizes, folder, corner=None, rs=50.0, rl=50.0, vcc=2.5, freq=SPOT_HZ):
    """Re of the output resistance from the output voltages under rl and 2 rl, by eq. (3)."""
    bench = TWO_LOAD_BENCH.format(vcc=vcc, rs=rs, rl=rl, rl2=2 * rl, freq=freq)
    figures = spice.run(spice.deck(sizes, bench, corner), folder)
    if "rout" not in figures:
        raise CheckError(f"{folder}: ngspice printed no rout")
    return figures["rout"]


def _node(pin):
    return pin.lower() if pin in ("RFIN", "RFOUT", "VCC") else ("0" if pin == "GND" else f"x1.{pin}")


def spice_op(sizes, folder, corner=None, vcc=2.5):
    """Vce, Vbc and collector current of every HBT, and Vds, vdss and current of every MOS device."""
    transistors = [d for d in DEVICES if d.kind == "npn13G2"]
    mosfets = [d for d in DEVICES if d.kind == "sg13_lv_nmos"]
    lets, names = [], []
    for d in transistors:
        c, b, e = (_node(pin) for pin in d.pins[:3])
        key = d.name.lower()
        lets += [f"let vce_{key} = v({c}) - v({e})", f"let ic_{key} = @q.x1.x{key}.qnpn13g2[ic]"]
        names += [f"vce_{key}", f"ic_{key}"]
        if d.pins[0] != d.pins[1]:
            lets.append(f"let vbc_{key} = v({b}) - v({c})")
            names.append(f"vbc_{key}")
    for d in mosfets:
        key = d.name.lower()
        first = f"@n.x1.x{key}_1.nsg13_lv_nmos"
        lets += [f"let vds_{key} = {first}[vds]", f"let vdss_{key} = {first}[vdss]", f"let id_{key} = 0"]
        lets += [f"let id_{key} = id_{key} + @n.x1.x{key}_{unit}.nsg13_lv_nmos[ids]"
                 for unit in range(1, int(sizes[d.name]["units"]) + 1)]
        names += [f"vds_{key}", f"vdss_{key}", f"id_{key}"]
    figures = spice.run(spice.deck(sizes, OP_BENCH.format(vcc=vcc, lets="\n".join(lets), names=" ".join(names)),
                                   corner), folder)
    missing = [name for name in (*names, "idd_a") if name not in figures]
    if missing:
        raise CheckError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return {
        "idd_a": figures["idd_a"],
        "vce": {d.name: figures[f"vce_{d.name.lower()}"] for d in transistors},
        "ic": {d.name: figures[f"ic_{d.name.lower()}"] for d in transistors},
        "vbc": {d.name: figures[f"vbc_{d.name.lower()}"] for d in transistors if d.pins[0] != d.pins[1]},
        "mos": {d.name: {"vds": figures[f"vds_{d.name.lower()}"], "vdsat": figures[f"vdss_{d.name.lower()}"],
                         "id": figures[f"id_{d.name.lower()}"]} for d in mosfets},
    }


def ratio(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise CheckError(f"cannot compare {value} with {reference}")
    return value / reference


def within(value, reference, factor=FACTOR):
    return 1 / factor <= ratio(value, reference) <= factor


def close(value, reference, tolerance=TWO_LOAD_TOLERANCE):
    return abs(ratio(value, reference) - 1) <= tolerance


def device_shares(result):
    shares = {}
    for term in result.noise.terms:
        shares[term.device] = shares.get(term.device, 0.0) + term.value
    return shares


def compare(kind, sizes, folder):
    result = hand.analyse(sizes, freqs_hz=[SPOT_HZ])
    folder = Path(folder)
    label = "hand"
    if kind == "noise":
        reference = spice_noise(sizes, folder / "noise")
        value, target = result.noise.f_minus_1, reference["f_minus_1"]
        ours = device_shares(result)
        # every device of at least 5 % of F - 1 in .noise is held to the same factor as the total
        terms = {name: {"hand": ours.get(name, 0.0), "spice": share,
                        "within": ours.get(name, 0.0) > 0 and within(ours[name], share)}
                 for name, share in reference["devices"].items() if share >= 0.05 * target}
        agreed = within(value, target) and all(term["within"] for term in terms.values())
        extra = {"terms": terms, "spice_devices": reference["devices"], "hand_devices": ours,
                 "spice_sources": reference["sources"]}
    elif kind == "rout":
        reference = spice_sp(sizes, folder / "sp")
        value, target = result.rout_ohm, reference["zout"].real
        agreed = within(value, target)
        extra = {"zout_hand": [result.spot["zout"].real, result.spot["zout"].imag]}
    elif kind == "two_load":
        target = spice_sp(sizes, folder / "sp")["zout"].real
        value = spice_two_load(sizes, folder / "two_load")
        agreed = close(value, target)
        label, extra = "two_load", {}
    else:
        raise CheckError(f"unknown comparison {kind}")
    return {"kind": kind, label: value, "spice": target, "ratio": ratio(value, target), "within": agreed, **extra}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrel.hand.check")
    parser.add_argument("kind", choices=("noise", "rout", "two_load"))
    parser.add_argument("--sizes", default="design/lna/sizes.toml")
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)
    outcome = compare(arguments.kind, sizes_file.load(arguments.sizes), arguments.folder)
    json.dump(outcome, sys.stdout, indent=1)
    print()
    return 0 if outcome["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
