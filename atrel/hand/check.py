import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from atrel import benches, corners, hand, sizes as sizes_file, spice
from atrel.hand import circuit, dc, small
from atrel.hand.dc import ConvergenceError
from atrel.hand.kit import KitError
from atrel.measure import p1db
from atrel.topology import DEVICES

SPOT_HZ = 2e9
FACTOR = 1.25
REFLECTION_DB = 1.5
# at a return loss this poor the figure in dB hardly moves with Z, so it says little of the hand model
REFLECTION_FLOOR_DB = -8.0
P1DB_DB = 1.5
KEPT = 1e-12
# the load by the check's own solve against the estimate's, two routes through the same matrix
LOAD_TOLERANCE = 1e-9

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
let s22_db = db(S_2_2)
let nf_db = real(NF)
print s22_re s22_im s21_db s11_db s22_db nf_db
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
    for key in ("s22_re", "s22_im", "s21_db", "s11_db", "s22_db", "nf_db"):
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


def spice_p1db(sizes, folder, corner=None, vcc=2.5):
    """Output P1dB in dBm of the p1db bench, as ip1db + gain - 1 dB, with both of them."""
    bench = benches.render(sizes=sizes)["p1db"]
    spice.run(spice.deck(sizes, bench, corner, vdd=vcc), folder)
    return read_p1db(Path(folder) / "p1db.dat")


def read_p1db(path):
    try:
        figures = benches.measure_p1db(path)
    except p1db.MeasureError as error:
        raise CheckError(f"p1db bench: {error}")
    return {"ip1db_dbm": figures["ip1db_dbm"], "gain_db": figures["p1db_gain_db"],
            "op1db_dbm": figures["ip1db_dbm"] + figures["p1db_gain_db"] - 1.0}


def ratio(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise CheckError(f"cannot compare {value} with {reference}")
    return value / reference


def within(value, reference, factor=FACTOR):
    return 1 / factor <= ratio(value, reference) <= factor


def close(value, reference, tolerance=TWO_LOAD_TOLERANCE):
    return abs(ratio(value, reference) - 1) <= tolerance


def difference_db(value, reference):
    if not (isinstance(value, (int, float)) and isinstance(reference, (int, float))
            and math.isfinite(value) and math.isfinite(reference)):
        raise CheckError(f"cannot compare {value} dB with {reference} dB")
    return float(value - reference)


def agrees_db(value, reference, limit):
    return abs(difference_db(value, reference)) <= limit


def reflection_term(hand_db, spice_db, limit=REFLECTION_DB, floor=REFLECTION_FLOOR_DB):
    difference = difference_db(hand_db, spice_db)
    term = {"hand_db": float(hand_db), "spice_db": float(spice_db), "difference_db": difference}
    if spice_db >= floor:
        return dict(term, compared=False, within=None, note=f"ngspice at or above {floor:g} dB, not compared")
    return dict(term, compared=True, within=agrees_db(hand_db, spice_db, limit))


def reflection_outcome(hand_db, spice_db):
    """S11 and S22 each against ngspice; undecided, and so failed, when neither could be compared."""
    if set(hand_db) != set(spice_db) or not hand_db:
        raise CheckError(f"hand figures {sorted(hand_db)} and ngspice figures {sorted(spice_db)} do not match")
    terms = {name: reflection_term(hand_db[name], spice_db[name]) for name in hand_db}
    compared = [term for term in terms.values() if term["compared"]]
    return {"terms": terms, "undecided": not compared,
            "within": bool(compared) and all(term["within"] for term in compared)}


def relative_change(before, after):
    before, after = complex(before), complex(after)
    if not (np.isfinite(before) and np.isfinite(after)) or before == 0:
        raise CheckError(f"cannot compare {after} with {before}")
    return abs(after - before) / abs(before)


def unchanged(before, after, limit=KEPT):
    return relative_change(before, after) <= limit


def stage_load(network, freq, rs=50.0, rl=50.0, device="Q4"):
    """|V(RFOUT)| per ampere into the collector of the device with its gm and gmu out, by a solve of its own."""
    ci, ei, bi, gm, gmu = network.transconductance[device]
    at = network.position
    if min(at[node] for node in (ci, ei, bi)) < 0:
        raise CheckError(f"{device} has a terminal outside the solved nodes")
    y = network.matrices([freq])[0]
    for row, sign in ((ci, 1), (ei, -1)):
        for column, g in ((bi, gm), (ei, -gm), (bi, gmu), (ci, -gmu)):
            y[at[row], at[column]] -= sign * g
    port_in, port_out = at[network.index("RFIN")], at[network.index("RFOUT")]
    y[port_in, port_in] += 1 / rs
    y[port_out, port_out] += 1 / rl
    drive = np.zeros(len(network.active), dtype=complex)
    drive[at[ci]] = 1
    return float(abs(np.linalg.solve(y, drive)[port_out]))


def network_kept(sizes, corner="tt", freq=SPOT_HZ, rs=50.0, rl=50.0, vcc=2.5):
    """S21, Zin and Zout before and after the output P1dB estimate, and its load against stage_load."""
    op = dc.solve(circuit.build(sizes, corner), vcc)
    network = small.Network(op)
    before = small.solve(network, [freq], rs, rl)
    _, load = small.output_p1db(op, network, freq, rs, rl)
    small.swing_limits(op, network, freq, rs, rl)
    after = small.solve(network, [freq], rs, rl)
    pairs = {name: (getattr(before, name)[0], getattr(after, name)[0]) for name in ("s21", "zin", "zout")}
    reference = stage_load(small.Network(op), freq, rs, rl)
    kept = all(unchanged(*pair) for pair in pairs.values()) and unchanged(reference, load, LOAD_TOLERANCE)
    return {"changes": {name: relative_change(*pair) for name, pair in pairs.items()}, "load_ohm": load,
            "reference_load_ohm": reference, "load_change": relative_change(reference, load), "within": kept}


def device_shares(result):
    shares = {}
    for term in result.noise.terms:
        shares[term.device] = shares.get(term.device, 0.0) + term.value
    return shares


KINDS = ("noise", "rout", "two_load", "reflection", "p1db", "network")


def compare(kind, sizes, folder, corner="tt", freq=SPOT_HZ):
    if kind not in KINDS:
        raise CheckError(f"unknown comparison {kind}")
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not math.isfinite(freq) or freq <= 0:
        raise CheckError(f"the frequency must be a positive number of Hz, got {freq!r}")
    sections = corners.sections(corner)
    point = {"kind": kind, "corner": corner, "freq_hz": freq}
    if kind == "network":
        return {**point, **network_kept(sizes, corner, freq)}
    if kind == "p1db" and freq != benches.P1DB["f_hz"]:
        raise CheckError(f"the p1db bench runs at {benches.P1DB['f_hz']:g} Hz, not at {freq:g} Hz")
    result = hand.analyse(sizes, corner, freqs_hz=[freq], spot_hz=freq)
    folder = Path(folder)
    label = "hand"
    if kind == "noise":
        reference = spice_noise(sizes, folder / "noise", sections, freq=freq)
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
        reference = spice_sp(sizes, folder / "sp", sections, freq=freq)
        value, target = result.rout_ohm, reference["zout"].real
        agreed = within(value, target)
        extra = {"zout_hand": [result.spot["zout"].real, result.spot["zout"].imag]}
    elif kind == "two_load":
        target = spice_sp(sizes, folder / "sp", sections, freq=freq)["zout"].real
        value = spice_two_load(sizes, folder / "two_load", sections, freq=freq)
        agreed = close(value, target)
        label, extra = "two_load", {}
    elif kind == "reflection":
        reference = spice_sp(sizes, folder / "sp", sections, freq=freq)
        ours = {"S11": small.db(small.reflection(result.zin[0], 50.0)),
                "S22": small.db(small.reflection(result.zout[0], 50.0))}
        return {**point, **reflection_outcome({name: float(value) for name, value in ours.items()},
                                              {"S11": reference["s11_db"], "S22": reference["s22_db"]})}
    else:
        reference = spice_p1db(sizes, folder / "p1db", sections)
        value, target = result.op1db_dbm, reference["op1db_dbm"]
        return {**point, "hand": value, "spice": target, "difference_db": difference_db(value, target),
                "spice_ip1db_dbm": reference["ip1db_dbm"], "spice_gain_db": reference["gain_db"],
                "within": agrees_db(value, target, P1DB_DB)}
    return {**point, label: value, "spice": target, "ratio": ratio(value, target), "within": agreed, **extra}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrel.hand.check")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("--sizes", default="design/lna/sizes.toml")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--freq", type=float, default=SPOT_HZ)
    arguments = parser.parse_args(argv)
    try:
        outcome = compare(arguments.kind, sizes_file.load(arguments.sizes), arguments.folder, arguments.corner,
                          arguments.freq)
    except (CheckError, ConvergenceError, corners.CornerError, KitError, sizes_file.SizesError,
            spice.SimulationError) as error:
        print(f"atrel.hand.check: {error}", file=sys.stderr)
        return 2
    json.dump(outcome, sys.stdout, indent=1)
    print()
    return 0 if outcome["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
