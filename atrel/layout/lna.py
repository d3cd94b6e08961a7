import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

try:
    import pya as db
except ImportError:
    import klayout.db as db

from atrel import sizes as sizes_file
from atrel.layout import parts
from atrel.layout.parts import TOP_METAL1_SPACE, snap
from atrel.layout.kit import (CMIM_MAX_AREA_UM2, CMIM_MIN_UM, CUTS, GRID, LAYERS, NMOS_L_MIN_UM, NPN_NX, PIN_PURPOSE,
                              RPPD_MIN_UM, TEXT_PURPOSE, TOP_METAL2_WIDE_SPACE)
from atrel.topology import DEVICES, INPUT_PAIR, MIRRORS, PORTS

PART_GAP = 2000
CHANNEL_MARGIN = 8000
TRACK_SPACE = 1000
BAND = 1500
NARROW, WIDE, RAIL, GROUND_RAIL = 1500, 6000, 8000, 16000
DEVICE_PROPERTY = 1
RISER_ZONE = 5000
BLOCK_CLEARANCE = 2000
BLOCK_GAP = 5000
RISER_STRIP = 20000
RISER_SLIT = 3000
TOP_METAL1_WIDTH = 2000
STACK_HEIGHT = 25000
STACK_MIN = 1500
METAL_GAP = 1000
TOP_METAL1_INSET = 700
TOP_VIA1_PAD = CUTS["TopVia1"].size + 2 * CUTS["TopVia1"].above


class LayoutError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def in_bias_row(device):
    return device.kind == "cap_cmim" or "reference" in device.role


def check_npn(device, entry):
    nx = entry["nx"]
    if int(nx) != nx or not NPN_NX[0] <= nx <= NPN_NX[1]:
        raise LayoutError(f"{device.name}: nx = {nx} is outside the kit's npn13G2 range {NPN_NX}")
    if device.pins[3] != "GND":
        raise LayoutError(f"{device.name}: the substrate pin must be GND, not {device.pins[3]}")
    return int(nx)


def check_rppd(device, entry):
    if min(entry["w_um"], entry["l_um"]) < RPPD_MIN_UM:
        raise LayoutError(f"{device.name}: rppd w and l must be at least {RPPD_MIN_UM} um")
    if device.pins[2] != "GND":
        raise LayoutError(f"{device.name}: the substrate pin must be GND, not {device.pins[2]}")
    return nm(entry["w_um"]), nm(entry["l_um"])


def check_cmim(device, entry):
    w, l, units = entry["w_um"], entry["l_um"], entry["units"]
    if min(w, l) < CMIM_MIN_UM or int(units) != units or units < 1:
        raise LayoutError(f"{device.name}: cap_cmim needs w and l of at least {CMIM_MIN_UM} um and a whole number of units")
    if w * l > CMIM_MAX_AREA_UM2:
        raise LayoutError(f"{device.name}: a {w} x {l} um unit exceeds the kit's {CMIM_MAX_AREA_UM2} um2 for one MIM (MIM.g)")
    return nm(w), nm(l), int(units)


def check_nmos(device, entry):
    w, l, ng, units = entry["w_um"], entry["l_um"], entry["ng"], entry["units"]
    if int(ng) != ng or ng < 1 or int(units) != units or units < 1:
        raise LayoutError(f"{device.name}: sg13_lv_nmos needs a whole number of at least 1 for ng and for units")
    if l < NMOS_L_MIN_UM:
        raise LayoutError(f"{device.name}: l = {l} um is below the kit's {NMOS_L_MIN_UM} um")
    if nm(w) < ng * nm(parts.FINGER_MIN_UM):
        raise LayoutError(f"{device.name}: a finger of {w / ng:.3f} um is narrower than the {parts.FINGER_MIN_UM} um "
                          "that its drain vias need")
    if device.pins[2:] != ("GND", "GND"):
        raise LayoutError(f"{device.name}: source and substrate must both be GND, not {device.pins[2:]}")
    return nm(w), nm(l), int(ng), int(units)


def output_load(device):
    """An rppd from the supply to a signal port, which carries the port's whole current."""
    nets = device.pins[:2]
    return device.kind == "rppd" and "VCC" in nets and any(net in PORTS for net in nets if net not in ("VCC", "GND"))


def build_part(layout, device, entry):
    if device.kind == "npn13G2":
        return parts.npn(layout, device, check_npn(device, entry))
    if device.kind == "rppd":
        w, l = check_rppd(device, entry)
        return parts.rppd(layout, device, w, l, max(w, RAIL) if output_load(device) else 0)
    if device.kind == "cap_cmim":
        return parts.cmim(layout, device, *check_cmim(device, entry))
    raise LayoutError(f"{device.name}: no drawing for kit kind {device.kind}")


def stages():
    """Groups of common-emitter transistors whose emitter net has one rppd to a bypassed node."""
    groups = []
    for device in DEVICES:
        if device.kind != "npn13G2":
            continue
        emitter = device.pins[2]
        resistors = [other for other in DEVICES if other.kind == "rppd" and emitter in other.pins[:2]]
        if len(resistors) != 1:
            continue
        resistor = resistors[0]
        far = resistor.pins[1] if resistor.pins[0] == emitter else resistor.pins[0]
        caps = [other for other in DEVICES if other.kind == "cap_cmim" and far in other.pins and far != "GND"]
        if len(caps) != 1 or caps[0].pins[1] != "GND" or resistor.pins[0] != emitter:
            continue
        for group in groups:
            if group["resistor"] is resistor:
                group["transistors"].append(device)
                break
        else:
            groups.append({"transistors": [device], "resistor": resistor, "cap": caps[0]})
    for name in INPUT_PAIR:
        if not any(name in [device.name for device in group["transistors"]] for group in groups):
            raise LayoutError(f"{name} of the input pair has no emitter resistor to a bypassed node")
    return groups


def mirror_of(device):
    for gate, (reference, outputs) in MIRRORS.items():
        if device.name == reference or device.name in outputs:
            return gate
    raise LayoutError(f"{device.name}: an sg13_lv_nmos that belongs to no mirror")


def build_mirror(layout, gate, sizes):
    reference, outputs = MIRRORS[gate]
    members = []
    for name in (reference,) + outputs:
        device = next((device for device in DEVICES if device.name == name), None)
        if device is None or device.kind != "sg13_lv_nmos":
            raise LayoutError(f"mirror {gate}: {name} is no sg13_lv_nmos of the topology")
        wanted = (gate, gate) if name == reference else (device.pins[0], gate)
        if device.pins[:2] != wanted:
            raise LayoutError(f"mirror {gate}: {name} has drain and gate on {device.pins[:2]}, not {wanted}")
        members.append((device, *check_nmos(device, sizes[name])))
    return parts.mirror(layout, "+".join(member[0].name for member in members), members)


def build_stage(layout, group, sizes):
    transistors = [(device, check_npn(device, sizes[device.name])) for device in group["transistors"]]
    resistor = group["resistor"]
    w, l = check_rppd(resistor, sizes[resistor.name])
    names = [device.name for device in group["transistors"]]
    ring = any(name in INPUT_PAIR for name in names)
    base = group["transistors"][0].pins[1]
    name = "+".join(names + [resistor.name])
    return parts.stage(layout, name, transistors, (resistor, w, l), ring, base in PORTS)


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


def port_leads(placed):
    """Leads of the output loads to their signal port, in the cell's coordinates."""
    leads = []
    for part, trans in placed:
        device = next((device for device in DEVICES if device.name == part.name), None)
        if device is None or not output_load(device):
            continue
        for terminal in part.terminals:
            if terminal.net != "VCC":
                a, b = (trans * db.Point(terminal.x0, 0)).x, (trans * db.Point(terminal.x1, 0)).x
                leads.append({"net": terminal.net, "x0": min(a, b), "x1": max(a, b)})
    return leads


def track_width(net, widths):
    if net == "GND":
        return GROUND_RAIL
    if net == "VCC":
        return RAIL
    if net in PORTS or max(widths) >= 8000:
        return WIDE
    return NARROW


def crossings(order, nets, spans):
    """Stubs that pass under another net's track on their way from their row to their own track."""
    count = 0
    for level, net in enumerate(order):
        for stub in nets[net]:
            passed = order[:level] if stub["row"] == "A" else order[level + 1:]
            count += sum(1 for other in passed if spans[other][0] < stub["x1"] and spans[other][1] > stub["x0"])
    return count


def order_nets(stubs):
    """Signal tracks ordered for the fewest crossings, then ground and supply at the bottom."""
    nets = {}
    for stub in stubs:
        nets.setdefault(stub["net"], []).append(stub)
    spans = {net: (min(stub["x0"] for stub in group), max(stub["x1"] for stub in group)) for net, group in nets.items()}
    signal = [net for net in nets if net not in ("VCC", "GND")]

    def upper_share(net):
        rows = [stub["row"] for stub in nets[net]]
        return (-rows.count("A") / len(rows), spans[net][0])

    order = sorted(signal, key=upper_share)
    rails = [net for net in ("GND", "VCC") if net in nets]
    best = crossings(order + rails, nets, spans)
    improved = True
    while improved:
        improved = False
        for i in range(len(order) - 1):
            trial = order[:i] + [order[i + 1], order[i]] + order[i + 2:]
            cost = crossings(trial + rails, nets, spans)
            if cost < best:
                order, best, improved = trial, cost, True
    return order + rails, nets


def sink_straps(groups, stubs, tracks):
    """TopMetal1 from the landing of each later stage down to its sink track and along it over the mirror
    outputs' risers, where stacks tie it down to Metal4.

    The stage's whole sink current would otherwise drop tens of millivolts along the Metal2 column and the
    Metal3 track, out of the sinks' headroom. The input stage is left out, so that no sheet of its sink net
    lies over the input track. TopMetal1 stays inset from the tracks' edges, because a stack on the next
    track would be closer than TM1.b, and it covers a neighbouring track only where that is a mirror gate,
    which carries no signal.
    """
    straps = []
    for group in groups:
        if any(device.name in INPUT_PAIR for device in group["transistors"]):
            continue
        net = group["resistor"].pins[1]
        risers = [stub for stub in stubs if stub["row"] == "B" and stub["net"] == net]
        if not risers:
            continue
        landing = group["landing"]
        bottom, upper_edge = tracks[net]
        low, high = bottom, upper_edge
        for gate in MIRRORS:
            other = tracks.get(gate)
            if other and other[1] == bottom - TRACK_SPACE:
                low = other[0]
            if other and other[0] == upper_edge + TRACK_SPACE:
                high = other[1]

        # a riser narrower than a TopVia1 with its enclosure gets a Metal5 pad wider than itself
        strap = parts.Part(net)
        span = db.Box(landing.left, low + TOP_METAL1_INSET, landing.right, high - TOP_METAL1_INSET)
        for stub in risers:
            riser = db.Box(stub["x0"], bottom, stub["x1"], upper_edge)
            strap.shapes += parts.cut_array("Via4", riser)
            pad = riser
            if riser.width() < TOP_VIA1_PAD:
                pad = riser.enlarged(snap((TOP_VIA1_PAD - riser.width()) / 2) + GRID, 0)
            strap.add("Metal5", pad.left, pad.bottom, pad.right, pad.top)
            strap.shapes += parts.cut_array("TopVia1", pad.enlarged(0, -TOP_METAL1_INSET))
            span += db.Box(pad.left, span.bottom, pad.right, span.top)
        strap.add("TopMetal1", landing.left, span.bottom, landing.right, landing.top)
        strap.add("TopMetal1", span.left, span.bottom, span.right, span.top)
        straps += strap.shapes
    return straps


def ground_ends(placed, tracks):
    """Each mirror's second ground column carried across the supply track on TopMetal1 to the ground rail."""
    bottom, upper_edge = tracks["GND"]
    ends = []
    for part, trans in placed:
        if "ground end" not in part.anchors:
            continue
        column = part.anchors["ground end"].transformed(trans)
        crossing = parts.Part(part.name)
        crossing.add("TopMetal1", column.left, column.top, column.right, upper_edge)
        crossing.shapes += parts.cut_array("TopVia2", db.Box(column.left, bottom, column.right, upper_edge))
        ends += crossing.shapes
    return ends


def draw(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("lna")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # signal devices above the channel, the emitter stages with their bypass blocks above those
    groups = stages()
    grouped = {device.name: group for group in groups for device in group["transistors"] + [group["resistor"], group["cap"]]}
    upper, lower = [], []
    mirrors = set()
    for device in DEVICES:
        group = grouped.get(device.name)
        if device.kind == "sg13_lv_nmos":
            gate = mirror_of(device)
            if gate not in mirrors:
                mirrors.add(gate)
                lower.append(build_mirror(layout, gate, sizes))
        elif group is None:
            part = build_part(layout, device, sizes[device.name])
            (lower if in_bias_row(device) else upper).append(part)
        elif device is group["transistors"][0]:
            group["part"] = build_stage(layout, group, sizes)
            upper.append(group["part"])
            cap = group["cap"]
            group["block"] = parts.cap_block(layout, cap, *check_cmim(cap, sizes[cap.name]))

    # rows: the lower row is placed again once the channel is known
    stubs = []

    def collect(placed, row):
        for part, trans in placed:
            for terminal in part.terminals:
                a = (trans * db.Point(terminal.x0, 0)).x
                b = (trans * db.Point(terminal.x1, 0)).x
                stubs.append({"net": terminal.net, "x0": min(a, b), "x1": max(a, b), "layer": terminal.layer,
                              "row": row})

    placed_upper = place_row(layout, upper, False, 0)
    collect(placed_upper, "A")
    collect(place_row(layout, lower, True, 0), "B")
    ordered, nets = order_nets(stubs)

    # tracks, with ground above supply so that the blocks above can reach the ground rail
    tracks = {}
    y = -TRACK_SPACE - 500
    strapped = {group["transistors"][0].pins[1] for group in groups} & set(PORTS)
    for net in ordered:
        width = NARROW if net in strapped else track_width(net, [stub["x1"] - stub["x0"] for stub in nets[net]])
        if net == "VCC" and "GND" in tracks:
            y = min(y, tracks["GND"][0] - TOP_METAL2_WIDE_SPACE)
        tracks[net] = (y - width, y)
        y = y - width - TRACK_SPACE
    band_top = y
    edge = band_top - BAND

    placed_lower = place_row(layout, lower, True, edge)
    stubs = [stub for stub in stubs if stub["row"] == "A"]
    collect(placed_lower, "B")

    # bypass blocks side by side above the upper row
    row_boxes = [part.bbox(layout).transformed(trans) for part, trans in placed_upper]
    row_top = max(box.top for box in row_boxes) + RISER_ZONE
    placed_blocks = []
    cursor = None
    stage_trans = {id(part): trans for part, trans in placed_upper}
    for group in groups:
        block = group["block"]
        size = block.bbox(layout)
        stage_box = group["part"].bbox(layout).transformed(stage_trans[id(group["part"])])
        x = snap(stage_box.center().x - size.width() / 2)
        if cursor is not None:
            x = max(x, cursor)
        x = max(x, min(box.left for box in row_boxes))
        trans = db.Trans(x - size.left, row_top - size.bottom)
        placed_blocks.append((block, trans))
        cursor = x + size.width() + BLOCK_GAP
        group["block_trans"] = trans

    boxes = [part.bbox(layout).transformed(trans) for part, trans in placed_upper + placed_lower + placed_blocks]
    left = min(box.left for box in boxes) - CHANNEL_MARGIN
    right = max(box.right for box in boxes) + CHANNEL_MARGIN

    # devices and their own wiring
    for part, trans in placed_upper + placed_lower + placed_blocks:
        for layer, shape in part.shapes:
            top.shapes(layers[layer]).insert(shape.transformed(trans))
        for cell, local, name in part.cells:
            instance = top.insert(db.CellInstArray(cell, trans * local))
            instance.set_property(DEVICE_PROPERTY, name)

    shapes = []
    extra = parts.Part("links")
    crossings_drawn = []
    for group in groups:
        trans = stage_trans[id(group["part"])]
        landing = group["part"].anchors["landing"].transformed(trans)
        group["landing"] = landing
        plate = group["block"].anchors["plate"].transformed(group["block_trans"])

        # riser on TopMetal1 from the landing to the block's plate, across the zone below the blocks
        target_left = min(max(landing.left, plate.left), plate.right - landing.width())
        target_left = max(target_left, plate.left)
        zone_bottom, zone_top = row_top - RISER_ZONE, row_top - BLOCK_CLEARANCE
        target = db.Box(target_left, zone_bottom, min(target_left + landing.width(), plate.right), plate.bottom + 1000)

        # TopMetal1 wider than 30 um needs slits, so a tall riser is drawn in strips
        strips = [(landing.left, landing.right)]
        if zone_top - landing.top > RISER_STRIP:
            strips = [(x, min(x + RISER_STRIP, landing.right))
                      for x in range(landing.left, landing.right - TOP_METAL1_WIDTH, RISER_STRIP + RISER_SLIT)]

        # the landing's stack runs on up to the riser's crossing, so that the bypass current has more cuts
        # on every level; it stays short of the 30 um at which TopMetal1 needs slits. Over slits, a stack that
        # ends below the crossing faces it across each slit, so it then ends at least TM1.b below it
        reach = min(zone_top, landing.bottom + STACK_HEIGHT)
        if strips != [(landing.left, landing.right)] and reach < zone_bottom:
            reach = min(reach, zone_bottom - TOP_METAL1_SPACE)
        if reach - landing.top >= STACK_MIN:
            extra.add("Metal1", landing.left, landing.bottom, landing.right, reach)
            parts.plate(extra, db.Box(landing.left, landing.top, landing.right, reach), "Metal1", "TopMetal1")

        for x0, x1 in strips:
            extra.add("TopMetal1", x0, landing.bottom, x1, zone_top)
        crossing = db.Box(min(landing.left, target.left), zone_bottom, max(landing.right, target.right), zone_top)
        if any(crossing.enlarged(TOP_METAL1_WIDTH, 0).overlaps(other) for other in crossings_drawn):
            raise LayoutError(f"the risers to {group['cap'].name} and another bypass block cross")
        crossings_drawn.append(crossing)
        extra.add("TopMetal1", crossing.left, crossing.bottom, crossing.right, crossing.top)
        extra.add("TopMetal1", target.left, target.bottom, target.right, target.top)

        # ground sheet of the block carried down on TopMetal2 to the ground rail
        for side in ("left", "right"):
            band = group["block"].anchors[side].transformed(group["block_trans"])
            extra.add("TopMetal2", band.left, tracks["GND"][0], band.right, band.bottom + 1000)

        # a port base strap runs on to the cell's edge
        base = group["transistors"][0].pins[1]
        if base in PORTS:
            strap = group["part"].anchors["strap"].transformed(trans)
            parts.plate(extra, db.Box(left, strap.bottom, strap.left, strap.top), "Metal2", "Metal5")
            group["port"] = (base, db.Box(left, strap.bottom, strap.right, strap.top))
    shapes += extra.shapes

    # channel
    strapped = {group["port"][0] for group in groups if "port" in group}
    for net in ordered:
        bottom, upper_edge = tracks[net]
        x0 = min(stub["x0"] for stub in stubs if stub["net"] == net)
        x1 = max(stub["x1"] for stub in stubs if stub["net"] == net)
        if net in ("VCC", "GND") or (net == "RFIN" and net not in strapped):
            x0 = left
        if net in ("VCC", "GND", "RFOUT"):
            x1 = right
        top.shapes(layers["Metal3"]).insert(db.Box(x0, bottom, x1, upper_edge))
    rails = parts.Part("rails")

    def crossed(stub):
        # a lower-row Metal4 riser of another net passing over this track
        bottom = tracks[stub["net"]][0]
        return any(other["row"] == "B" and other["net"] != stub["net"] and tracks[other["net"]][1] > bottom
                   and other["x0"] < stub["x1"] + METAL_GAP and other["x1"] > stub["x0"] - METAL_GAP
                   for other in stubs)

    for stub in stubs:
        bottom, upper_edge = tracks[stub["net"]]
        x0, x1 = stub["x0"], stub["x1"]
        if stub["net"] in ("VCC", "GND") and x1 - x0 >= 2000 and not crossed(stub):
            if stub["row"] == "B":
                parts.via_stack(rails, db.Box(x0, bottom, x1, upper_edge), "Metal4", "TopMetal2")
            elif not any(other["row"] == "B" and other["net"] == stub["net"] and other["x0"] < x1 + METAL_GAP
                         and other["x1"] > x0 - METAL_GAP for other in stubs):
                parts.via_stack(rails, db.Box(x0, bottom, x1, upper_edge), "Metal3", "TopMetal2")
        if stub["row"] == "A":
            shapes.append(("Metal2", db.Box(x0, bottom, x1, 0)))
            shapes += parts.cut_array("Via2", db.Box(x0, bottom, x1, upper_edge))
            continue
        if stub["layer"] == "Metal2":
            band = db.Box(x0, edge, x1, band_top)
            shapes += [("Metal2", band), ("Metal3", band)]
            shapes += parts.cut_array("Via2", band) + parts.cut_array("Via3", band)
        shapes.append(("Metal4", db.Box(x0, edge, x1, upper_edge)))
        shapes += parts.cut_array("Via3", db.Box(x0, bottom, x1, upper_edge))
        if stub["net"] == "GND" and stub["layer"] == "Metal2" and x1 - x0 >= WIDE and not crossed(stub):
            # a wide ground return crosses the supply track on Metal4, Metal5 and TopMetal1 together
            parts.plate(rails, db.Box(x0, edge, x1, bottom), "Metal4", "TopMetal1", cuts=False)
            parts.plate(rails, db.Box(x0, edge, x1, band_top), "Metal4", "TopMetal1")

    # the output track doubled on TopMetal1 from the output load's lead to the port. TopMetal1 stays inset
    # from the track's edges, because a stack on a neighbouring track would be closer than TM1.b
    for lead in port_leads(placed_upper):
        if lead["net"] != "RFOUT" or crossed(lead):
            continue
        bottom, upper_edge = tracks[lead["net"]]
        landing = db.Box(lead["x0"], bottom, lead["x1"], upper_edge)
        end = right - 5000
        for stack in (landing, db.Box(end, bottom, end + 4000, upper_edge)):
            parts.plate(rails, stack, "Metal3", "Metal5")
            rails.shapes += parts.cut_array("TopVia1", stack.enlarged(0, -TOP_METAL1_INSET))
        rails.add("TopMetal1", min(landing.left, end), bottom + TOP_METAL1_INSET, max(landing.right, end + 4000),
                  upper_edge - TOP_METAL1_INSET)

    # supply and ground rails on TopMetal2, tied to their tracks at both ends and at every stub
    for net in ("VCC", "GND"):
        if net not in tracks:
            continue
        bottom, upper_edge = tracks[net]
        rails.add("TopMetal2", left, bottom, right, upper_edge)
        for x in (left + 1000, right - 5000):
            parts.via_stack(rails, db.Box(x, bottom, x + 4000, upper_edge), "Metal3", "TopMetal2")
    shapes += rails.shapes
    shapes += sink_straps(groups, stubs, tracks)
    shapes += ground_ends(placed_lower, tracks)
    for layer, shape in shapes:
        top.shapes(layers[layer]).insert(shape)

    # port labels
    ports = {"RFOUT": ("Metal3", tracks["RFOUT"], False), "VCC": ("TopMetal2", tracks["VCC"], True),
             "GND": ("TopMetal2", tracks["GND"], True), "RFIN": ("Metal3", tracks["RFIN"], True)}
    for group in groups:
        if "port" in group:
            net, box = group["port"]
            ports[net] = ("Metal3", (box.bottom, box.top), True)
    for net, (layer, (bottom, upper_edge), at_left) in ports.items():
        x0 = left if at_left else right - 2000
        number = LAYERS[layer][0]
        top.shapes(layout.layer(number, PIN_PURPOSE)).insert(db.Box(x0, bottom, x0 + 2000, upper_edge))
        top.shapes(layout.layer(number, TEXT_PURPOSE)).insert(db.Text(net, db.Trans(x0 + 1000, (bottom + upper_edge) // 2)))
    return layout, top


def main(sizes_path, out_path):
    if not sizes_path or not out_path:
        raise LayoutError("usage: klayout -zz -r atrel/layout/lna.py -rd sizes=SIZES.toml -rd out=OUT.gds")
    sizes = sizes_file.load(sizes_path)
    layout, top = draw(sizes)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    box = top.dbbox()
    print(f"lna: {box.width():.2f} x {box.height():.2f} um written to {out}")


try:
    main(globals().get("sizes"), globals().get("out"))
except (sizes_file.SizesError, LayoutError, ValueError) as error:
    sys.stderr.write(f"lna layout: {error}\n")
    sys.stderr.flush()
    sys.exit(1)
