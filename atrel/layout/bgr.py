import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

try:
    import pya as db
except ImportError:
    import klayout.db as db

from atrel.layout import devices, matched, parts
from atrel.layout.kit import GRID, LAYERS, PIN_PURPOSE, RPPD_MIN_UM, CMIM_MIN_UM, CMIM_MAX_AREA_UM2, TEXT_PURPOSE
from atrel.topology import Device

PORTS = ("VCC", "GND", "VREF", "IBIAS")
PART_GAP = 3000
TRACK_SPACE = 1000
NARROW, RAIL = 1000, 3000
BAND = 1500
MARGIN = 5000
LABEL = 2000
DEVICE_PROPERTY = 1


class LayoutError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def units_of(name, entry):
    """Devices of an entry, one for each unit, named as the netlist names repeated instances."""
    count = int(entry.get("units", 1))
    names = [name] if "units" not in entry else [f"{name}_{index}" for index in range(1, count + 1)]
    names = entry.get("names", names)
    return [Device(unit, entry["kind"], tuple(entry["pins"]), "") for unit in names]


def diode_sets(sizes):
    """The two diode sets of the array, the one of fewer units first, and the dummies."""
    sets, dummies = [], []
    for name, entry in sizes.items():
        if entry["kind"] != "npn13G2":
            continue
        if entry["nx"] != 1:
            raise LayoutError(f"{name}: the diode array is drawn of units of Nx = 1, not {entry['nx']}")
        collector, base, emitter, bulk = entry["pins"]
        if collector == base == emitter == bulk == "GND":
            dummies += units_of(name, entry)
        elif collector == base != "GND" and emitter == bulk == "GND":
            sets.append((units_of(name, entry), collector))
        else:
            raise LayoutError(f"{name}: an npn13G2 must be a diode to GND or a dummy with every pin on GND, "
                              f"not {entry['pins']}")
    if len(sets) != 2:
        raise LayoutError(f"the device list has {len(sets)} diode sets, not the two of the array")
    return sorted(sets, key=lambda item: len(item[0])), dummies


def mos_size(name, entry):
    if entry["l_um"] < 0.13:
        raise LayoutError(f"{name}: l = {entry['l_um']} um is below the kit's 0.13 um")
    return nm(entry["w_um"]), nm(entry["l_um"]), int(entry["ng"])


def input_pair(sizes):
    """Two sg13_lv_nmos of one shape on a common source and with their own gates, or None."""
    by_source = {}
    for name, entry in sizes.items():
        if entry["kind"] == "sg13_lv_nmos" and entry["pins"][2] != "GND":
            by_source.setdefault(entry["pins"][2], []).append(name)
    pairs = [names for names in by_source.values() if len(names) == 2]
    if len(pairs) != 1:
        return None
    first, second = pairs[0]
    shape = ("w_um", "l_um", "ng", "units")
    if [sizes[first][key] for key in shape] != [sizes[second][key] for key in shape]:
        raise LayoutError(f"the input pair {first} and {second} must have the same w, l, ng and units")
    if sizes[first]["pins"][1] == sizes[second]["pins"][1]:
        raise LayoutError(f"the input pair {first} and {second} share their gate")
    return first, second


def build_pair(layout, sizes, names):
    first, second = names
    devices = [units_of(name, sizes[name]) for name in names]
    size = mos_size(first, sizes[first])
    try:
        order = matched.interdigitated(int(sizes[first]["units"]))
    except matched.ArrayError as error:
        raise LayoutError(f"{first} and {second}: {error}")
    taken = [0, 0]
    places = []
    for which in order:
        places.append((devices[which][taken[which]], *size))
        taken[which] += 1
    return matched.mos_row(layout, f"{first}+{second}", sizes[first]["kind"], places)


def build_rows(layout, sizes, skip):
    """MOS devices of one kind, gate and body net in a row each, in the order of the sizes file."""
    rows = {}
    for name, entry in sizes.items():
        if entry["kind"] not in matched.MOS_CELLS or name in skip:
            continue
        key = (entry["kind"], entry["pins"][1], entry["pins"][3])
        rows.setdefault(key, []).append(name)
    built = []
    for (kind, _, _), names in rows.items():
        places = [(device, *mos_size(name, sizes[name])) for name in names for device in units_of(name, sizes[name])]
        built.append(matched.mos_row(layout, "+".join(names), kind, places))
    return built


def build_resistor(layout, name, entry):
    if min(entry["w_um"], entry["l_um"]) < RPPD_MIN_UM:
        raise LayoutError(f"{name}: rppd w and l must be at least {RPPD_MIN_UM} um")
    if entry["pins"][2] != "GND":
        raise LayoutError(f"{name}: the substrate pin must be GND, not {entry['pins'][2]}")
    return parts.rppd(layout, units_of(name, entry)[0], nm(entry["w_um"]), nm(entry["l_um"]))


def build_cap(layout, name, entry):
    w, l = entry["w_um"], entry["l_um"]
    if min(w, l) < CMIM_MIN_UM or w * l > CMIM_MAX_AREA_UM2:
        raise LayoutError(f"{name}: cap_cmim needs w and l of at least {CMIM_MIN_UM} um and at most "
                          f"{CMIM_MAX_AREA_UM2} um2 (MIM.g)")
    device = Device(name, "cap_cmim", tuple(entry["pins"]), "")
    return parts.cmim(layout, device, nm(w), nm(l), int(entry["units"]))


def place_row(layout, row, mirror, edge):
    placed = []
    cursor = 0
    for part in row:
        box = part.bbox(layout)
        offset = cursor - box.left
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(offset, edge))
        placed.append((part, trans))
        cursor = offset + box.right + PART_GAP
    return placed


def stubs_of(placed, row):
    stubs = []
    for part, trans in placed:
        for terminal in part.terminals:
            a, b = (trans * db.Point(terminal.x0, 0)).x, (trans * db.Point(terminal.x1, 0)).x
            stubs.append({"net": terminal.net, "x0": min(a, b), "x1": max(a, b), "layer": terminal.layer, "row": row})
    return stubs


def draw(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bgr")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # diode array and resistors above the channel, MOS rows and the capacitor below it
    sets, dummies = diode_sets(sizes)
    try:
        array = matched.diode_array(layout, "diodes", sets, dummies)
    except matched.ArrayError as error:
        raise LayoutError(str(error))
    upper = [array]
    lower = []
    pair = input_pair(sizes)
    if pair:
        lower.append(build_pair(layout, sizes, pair))
    try:
        lower += build_rows(layout, sizes, pair or ())
    except matched.ArrayError as error:
        raise LayoutError(str(error))
    for name, entry in sizes.items():
        if entry["kind"] == "rppd":
            upper.append(build_resistor(layout, name, entry))
        elif entry["kind"] == "cap_cmim":
            lower.append(build_cap(layout, name, entry))

    # tracks in the order of first use, supply and ground at the bottom
    placed_upper = place_row(layout, upper, False, 0)
    stubs = stubs_of(placed_upper, "A") + stubs_of(place_row(layout, lower, True, 0), "B")
    nets = []
    for stub in stubs:
        if stub["net"] not in nets and stub["net"] not in ("VCC", "GND"):
            nets.append(stub["net"])
    nets += [net for net in ("GND", "VCC") if any(stub["net"] == net for stub in stubs)]
    tracks = {}
    y = -TRACK_SPACE - BAND
    for net in nets:
        width = RAIL if net in ("VCC", "GND") else NARROW
        tracks[net] = (y - width, y)
        y -= width + TRACK_SPACE
    band_top = y
    edge = band_top - BAND
    placed_lower = place_row(layout, lower, True, edge)
    stubs = stubs_of(placed_upper, "A") + stubs_of(placed_lower, "B")

    boxes = [part.bbox(layout).transformed(trans) for part, trans in placed_upper + placed_lower]
    left = min(box.left for box in boxes) - MARGIN

    # devices and their own wiring
    for part, trans in placed_upper + placed_lower:
        for layer, shape in part.shapes:
            top.shapes(layers[layer]).insert(shape.transformed(trans))
        for cell, local, name in part.cells:
            instance = top.insert(db.CellInstArray(cell, trans * local))
            instance.set_property(DEVICE_PROPERTY, name)

    # channel: Metal3 tracks, upper stubs down on Metal2, lower stubs up on Metal4
    wiring = parts.Part("channel")
    for net, (bottom, upper_edge) in tracks.items():
        x0 = min(stub["x0"] for stub in stubs if stub["net"] == net)
        x1 = max(stub["x1"] for stub in stubs if stub["net"] == net)
        if net in PORTS:
            x0 = left
        wiring.add("Metal3", x0, bottom, x1, upper_edge)
    for stub in stubs:
        bottom, upper_edge = tracks[stub["net"]]
        x0, x1 = stub["x0"], stub["x1"]
        if stub["row"] == "A":
            wiring.add("Metal2", x0, bottom, x1, 0)
            wiring.shapes += parts.cut_array("Via2", db.Box(x0, bottom, x1, upper_edge))
            continue
        if stub["layer"] == "Metal2":
            band = db.Box(x0, edge, x1, band_top)
            parts.plate(wiring, band, "Metal2", "Metal4")
        wiring.add("Metal4", x0, edge, x1, upper_edge)
        wiring.shapes += parts.cut_array("Via3", db.Box(x0, bottom, x1, upper_edge))
    for layer, shape in wiring.shapes:
        top.shapes(layers[layer]).insert(shape)

    # port labels at the left end of their tracks
    for net in PORTS:
        bottom, upper_edge = tracks[net]
        number = LAYERS["Metal3"][0]
        top.shapes(layout.layer(number, PIN_PURPOSE)).insert(db.Box(left, bottom, left + LABEL, upper_edge))
        top.shapes(layout.layer(number, TEXT_PURPOSE)).insert(
            db.Text(net, db.Trans(left + LABEL // 2, (bottom + upper_edge) // 2)))
    return layout, top


def main(sizes_path, out_path):
    if not sizes_path or not out_path:
        raise LayoutError("usage: klayout -zz -r atrel/layout/bgr.py -rd sizes=SIZES.toml|NETLIST.spice -rd out=OUT.gds")
    layout, top = draw(devices.load(sizes_path, PORTS))
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    box = top.dbbox()
    print(f"bgr: {box.width():.2f} x {box.height():.2f} um written to {out}")


try:
    main(globals().get("sizes"), globals().get("out"))
except (LayoutError, devices.DeviceError, ValueError) as error:
    sys.stderr.write(f"bgr layout: {error}\n")
    sys.stderr.flush()
    sys.exit(1)
