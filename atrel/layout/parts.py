import math
from dataclasses import dataclass, field

try:
    import pya as db
except ImportError:
    import klayout.db as db

from atrel.layout.kit import BAR_SPACE, CONT_PITCH, CONT_SIZE, CUTS, GRID, METAL_SPACE, STACK


def snap(value):
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return int(math.floor(value / GRID)) * GRID


def um(nm):
    return f"{nm / 1000:.3f}u"


@dataclass
class Terminal:
    net: str
    x0: int
    x1: int
    layer: str


@dataclass
class Part:
    name: str
    shapes: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def bbox(self, layout):
        total = db.Box()
        for _, shape in self.shapes:
            total += shape.bbox()
        for cell, trans, _ in self.cells:
            total += layout.cell(cell).bbox().transformed(trans)
        return total

    def moved(self, dy):
        shift = db.Trans(0, dy)
        self.shapes = [(layer, shape.transformed(shift)) for layer, shape in self.shapes]
        self.cells = [(cell, shift * trans, name) for cell, trans, name in self.cells]
        self.anchors = {key: box.transformed(shift) for key, box in self.anchors.items()}


def spread(count, size, space, low, high):
    """Starts of count cuts of size at pitch size + space, centred between low and high."""
    used = count * size + (count - 1) * space
    start = snap_down(low + (high - low - used) / 2)
    return [start + i * (size + space) for i in range(count)]


def bar_lines(room, size, run, lines):
    """Offsets of the lines of cuts across room, in bars of at most lines lines at the space run."""
    offsets, position = [], 0
    while position + size <= room:
        offsets.append(position)
        position += size + (run if lines is None or len(offsets) % lines else BAR_SPACE)
    return offsets


def cut_array(cut, area):
    """Cuts of one kind inside area, kept in by both enclosures.

    Where there is room, the cuts stand at their least space in bars along the longer side of area,
    which Magic reads as one contact each, so that a via array costs the extracted network a node or
    two instead of one for every cut. Otherwise they form an array at the array space.
    """
    kind = CUTS[cut]
    size = kind.size
    boxes = []
    if kind.run is not None:
        inset = max(kind.below, kind.above, BAR_SPACE // 2 if kind.lines else 0)
        inner = area.enlarged(-inset, -inset)
        along = (inner.left, inner.right) if area.width() >= area.height() else (inner.bottom, inner.top)
        across = (inner.bottom, inner.top) if area.width() >= area.height() else (inner.left, inner.right)
        count = (along[1] - along[0] + kind.run) // (size + kind.run) if along[1] > along[0] else 0
        offsets = bar_lines(across[1] - across[0], size, kind.run, kind.lines)
        if count > 0 and offsets:
            first = snap_down(across[0] + (across[1] - across[0] - offsets[-1] - size) / 2)
            for a in spread(count, size, kind.run, *along):
                for offset in offsets:
                    b = first + offset
                    x, y = (a, b) if area.width() >= area.height() else (b, a)
                    boxes.append((cut, db.Box(x, y, x + size, y + size)))
            return boxes
    inset = max(kind.below, kind.above)
    counts = [max(0, (high - low - 2 * inset + kind.space) // (size + kind.space))
              for low, high in ((area.left, area.right), (area.bottom, area.top))]
    for x in spread(counts[0], size, kind.space, area.left + inset, area.right - inset):
        for y in spread(counts[1], size, kind.space, area.bottom + inset, area.top - inset):
            boxes.append((cut, db.Box(x, y, x + size, y + size)))
    if not boxes:
        raise ValueError(f"no room for {cut} in {area}")
    return boxes


def via_stack(part, area, lower, upper):
    """Metal pads and cut arrays from metal lower up to metal upper, all over area."""
    first, last = STACK.index(lower), STACK.index(upper)
    for index in range(first, last + 1):
        name = STACK[index]
        if name in CUTS:
            part.shapes.extend(cut_array(name, area))
        else:
            part.add(name, area.left, area.bottom, area.right, area.top)


def pcell(layout, kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell library SG13_dev has no {kind}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def shapes_of(layout, cell, layer, purpose=0):
    index = layout.find_layer(layer, purpose)
    if index is None:
        return []
    return sorted((shape.bbox() for shape in layout.cell(cell.cell_index()).shapes(index).each()),
                  key=lambda box: (box.bottom, box.left))


def guard_ring(part, inner, width=600, psd_start=None):
    """A closed ring of p+ active with contacts and Metal1 around inner."""
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    for layer in ("Activ", "Metal1"):
        for polygon in ring.each():
            part.shapes.append((layer, polygon))
    psd_inner = psd_start if psd_start is not None else inner.enlarged(-200, -200)
    for polygon in (db.Region(outer.enlarged(200, 200)) - db.Region(psd_inner)).each():
        part.shapes.append(("pSD", polygon))
    margin = (width - CONT_SIZE) // 2
    sides = [(outer.left, outer.bottom, outer.right, outer.bottom + width, True),
             (outer.left, outer.top - width, outer.right, outer.top, True),
             (outer.left, outer.bottom + width, outer.left + width, outer.top - width, False),
             (outer.right - width, outer.bottom + width, outer.right, outer.top - width, False)]
    for x0, y0, x1, y1, across in sides:
        if across:
            length, start, fixed = x1 - x0, x0, y0 + margin
        else:
            length, start, fixed = y1 - y0 - 2 * margin, y0 + margin, x0 + margin
        count = (length - 2 * margin - CONT_SIZE) // CONT_PITCH + 1
        offset = snap_down(start + (margin if across else 0) + (length - 2 * margin - CONT_SIZE - (count - 1) * CONT_PITCH) / 2)
        for i in range(count):
            position = offset + i * CONT_PITCH
            if across:
                part.add("Cont", position, fixed, position + CONT_SIZE, fixed + CONT_SIZE)
            else:
                part.add("Cont", fixed, position, fixed + CONT_SIZE, position + CONT_SIZE)
    return outer


def npn(layout, device, nx):
    """An npn13G2 with its collector, base and emitter brought down to Metal2 stubs at y = 0."""
    collector, base, emitter, _bulk = device.pins
    cell = pcell(layout, "npn13G2", {"Nx": nx})
    part = Part(device.name)
    part.cells.append((cell.cell_index(), db.Trans(), device.name))
    bbox = cell.bbox()
    pins = shapes_of(layout, cell, 8, 2)
    base_strip, collector_strip = pins[0], pins[-1]
    emitter_block = shapes_of(layout, cell, 10, 0)[0]
    right = bbox.right - 350

    # base: Metal1 strip widened down and to the right, strapped by Metal2
    band_bottom = base_strip.bottom - 940
    part.add("Metal1", base_strip.left, band_bottom, right, base_strip.top)
    metal2_top = emitter_block.bottom - 315
    part.add("Metal2", base_strip.left, band_bottom + 60, right, metal2_top)
    part.shapes.extend(cut_array("Via1", db.Box(base_strip.left, band_bottom + 60, right, metal2_top)))

    # collector: Metal1 down the left side, to a Metal2 stub
    column_left, column_right = bbox.left + 750, bbox.left + 1750
    via_bottom = bbox.bottom + 30
    part.add("Metal1", column_left, collector_strip.bottom, collector_strip.left + 10, collector_strip.top)
    part.add("Metal1", column_left, via_bottom, column_right, collector_strip.top)
    collector_via = db.Box(column_left, via_bottom, column_right, via_bottom + 800)
    part.shapes.extend(cut_array("Via1", collector_via))

    # emitter: Metal3 plate over the fingers, down to its own Metal2 stub on the right, next to the following part
    split = snap((base_strip.left + right) / 2)
    part.shapes.extend(cut_array("Via2", emitter_block))

    stub_end = bbox.bottom - 1000

    emitter_via = db.Box(split + 300, stub_end + 300, right, band_bottom - 600)
    part.add("Metal3", emitter_block.left, emitter_via.bottom, right, emitter_block.top)
    part.shapes.extend(cut_array("Via2", emitter_via))

    part.add("Metal2", column_left, stub_end, column_right, collector_via.top)
    part.add("Metal2", base_strip.left, stub_end, split - 300, metal2_top)
    part.add("Metal2", emitter_via.left, stub_end, emitter_via.right, emitter_via.top)
    part.terminals += [Terminal(collector, column_left, column_right, "Metal2"),
                       Terminal(base, base_strip.left, split - 300, "Metal2"),
                       Terminal(emitter, emitter_via.left, emitter_via.right, "Metal2")]
    part.moved(-stub_end)
    return part


RPPD_WIDENING = 1000


def rppd(layout, device, w, l, lead=0):
    """A straight rppd standing on its first contact, the second brought down beside it.

    A lead wider than the contact runs out to the left of the first contact, and sets the width of the
    leg and the height of both contact pads.
    """
    first, second, _bulk = device.pins
    cell = pcell(layout, "rppd", {"w": um(w), "l": um(l), "b": 0})
    part = Part(device.name)
    part.cells.append((cell.cell_index(), db.Trans(), device.name))
    contacts = shapes_of(layout, cell, 8, 2)
    low, high = contacts[0], contacts[-1]
    bottom = cell.bbox().bottom
    widening = max(RPPD_WIDENING, snap(lead / 2))
    stub_end = bottom - 1000 - (widening - RPPD_WIDENING)
    strap = max(snap(min(max(w / 4, 500), 5000)), snap(lead / 2))
    leg = max(snap(min(max(w / 2, 1000), 6000)), lead)
    leg_left = low.right + METAL_SPACE
    first_left = min(low.left, low.right - lead)

    # contacts widened on Metal1 under their own Metal2 with rows of Via1, because the extraction
    # feeds each contact's current into one point
    for contact in (db.Box(low.left, low.bottom - widening, low.right, low.top),
                    db.Box(high.left, high.bottom, high.right, high.top + strap)):
        part.add("Metal1", contact.left, contact.bottom, contact.right, contact.top)
        part.shapes.extend(cut_array("Via1", contact))
    part.add("Metal2", first_left, stub_end, low.right, low.top)
    part.add("Metal2", high.left, high.bottom, leg_left + leg, high.top + strap)
    part.add("Metal2", leg_left, stub_end, leg_left + leg, high.top + strap)
    part.terminals += [Terminal(first, first_left, low.right, "Metal2"),
                       Terminal(second, leg_left, leg_left + leg, "Metal2")]
    part.moved(-stub_end)
    return part


def cmim(layout, device, w, l, units):
    """Repeated cap_cmim units in columns whose plates are joined, with Metal4 stubs below each column."""
    top_net, bottom_net = device.pins
    cell = pcell(layout, "cmim", {"w": um(w), "l": um(l)})
    part = Part(device.name)
    pad = snap_down(min(10000, (w - 1000 - METAL_SPACE) / 2))
    if pad < 1400:
        raise ValueError(f"{device.name}: a {w / 1000:.3f} um wide cap_cmim unit leaves no room for its plate stubs")
    # a few units stand side by side, so that a bias row of small parts is not made tall by one of them
    levels = max(1, math.floor(math.sqrt(units)))
    columns = math.ceil(units / levels)
    pitch_x, pitch_y = w + 2000, l + 2000
    reach = 3600
    first = reach + 1000
    for unit in range(units):
        column, level = divmod(unit, levels)
        part.cells.append((cell.cell_index(), db.Trans(column * pitch_x, first + level * pitch_y), device.name))

    # plates joined down each column: Metal5 below, TopMetal1 above, enclosing every MIM
    for column in range(columns):
        x = column * pitch_x
        top = first + (min(levels, units - column * levels) - 1) * pitch_y + l
        part.add("Metal5", x - 600, first - 600, x + w + 600, top + 600)
        part.add("TopMetal1", x - 50, first - reach, x + w + 50, top + 50)

    for column in range(columns):
        x = column * pitch_x
        plus = x + 1000
        minus = plus + pad + METAL_SPACE
        island = db.Box(plus, first - reach, plus + pad, first - 1200)
        part.add("Metal5", island.left, island.bottom, island.right, island.top)
        part.shapes.extend(cut_array("TopVia1", island))
        part.shapes.extend(cut_array("Via4", island))
        part.add("Metal5", minus, first - reach, minus + pad, first - 600)
        part.shapes.extend(cut_array("Via4", db.Box(minus, first - reach, minus + pad, first - 1200)))
        part.add("Metal4", plus, 0, plus + pad, island.top)
        part.add("Metal4", minus, 0, minus + pad, first - 1200)
        part.terminals += [Terminal(top_net, plus, plus + pad, "Metal4"),
                           Terminal(bottom_net, minus, minus + pad, "Metal4")]
    return part


def plate(part, box, lower, upper, cuts=True):
    """Metals lower to upper over box, with cut arrays between them when cuts is set."""
    first, last = STACK.index(lower), STACK.index(upper)
    for name in STACK[first:last + 1]:
        if name in CUTS:
            if cuts:
                part.shapes.extend(cut_array(name, box))
        else:
            part.add(name, box.left, box.bottom, box.right, box.top)


NPN_GAP = 4000
COLUMN = 2000
STRAP_SPACE = 1500
BASE_BAND = 900
PORT_STRAP = 3000
PLAIN_STRAP = 1500
CONTACT_WIDENING = 4000
RESISTOR_CLEARANCE = CONTACT_WIDENING + 1000
FINGER_CLEARANCE = 110
LANDING = 3500
SINK_COLUMN = 8000


def spanned(units):
    span = db.Box()
    for unit in units:
        span += unit["bbox"]
    return span


def place_npn(layout, part, transistor, nx, x):
    """An npn13G2 whose left edge is at x, with its pins, emitter block and emitter fingers."""
    cell = pcell(layout, "npn13G2", {"Nx": nx})
    box = cell.bbox()
    trans = db.Trans(x - box.left, 0)
    part.cells.append((cell.cell_index(), trans, transistor.name))
    pins = [pin.transformed(trans) for pin in shapes_of(layout, cell, 8, 2)]
    emitter = shapes_of(layout, cell, 10, 0)[0].transformed(trans)
    fingers = sorted((finger.transformed(trans) for finger in shapes_of(layout, cell, 8, 0)
                      if finger.bottom >= emitter.bottom and finger.top <= emitter.top), key=lambda box: box.left)
    return {"device": transistor, "bbox": box.transformed(trans), "base": pins[0],
            "collector": pins[-1], "emitter": emitter, "fingers": fingers}


def base_and_collectors(part, units, port_base):
    """A base strap below the devices, tied to each base strip by a Metal1 band, and a Metal1
    collector column down each device's left side to a Via1 array below the strap."""
    strap_top = units[0]["emitter"].bottom - STRAP_SPACE
    strap_bottom = strap_top - (PORT_STRAP if port_base else PLAIN_STRAP)
    for unit in units:
        strip = unit["base"]
        band_bottom = strap_top - BASE_BAND
        part.add("Metal1", strip.left, band_bottom, strip.right, strip.top)
        part.shapes.extend(cut_array("Via1", db.Box(strip.left, band_bottom, strip.right, strap_top)))

    via_top = strap_bottom - 400
    via_bottom = via_top - 800
    columns = []
    for unit in units:
        box, strip = unit["bbox"], unit["collector"]
        left, right = box.left + 750, box.left + 1750
        part.add("Metal1", left, strip.bottom, strip.left + 10, strip.top)
        part.add("Metal1", left, via_bottom, right, strip.top)
        part.shapes.extend(cut_array("Via1", db.Box(left, via_bottom, right, via_top)))
        columns.append((unit["device"].pins[0], left, right))
    return strap_bottom, strap_top, via_bottom, via_top, columns


def join_fingers(part, unit):
    # the extraction feeds a device's whole emitter current into one finger, so the fingers are
    # joined on Metal1 across the emitter block with more Via1 between and beside them
    plate(part, unit["emitter"], "Metal2", "Metal5")
    fingers = unit["fingers"]
    emitter = unit["emitter"]
    part.add("Metal1", emitter.left, fingers[0].bottom, emitter.right, fingers[0].top)
    edges = [emitter.left] + [edge for finger in fingers for edge in (finger.left, finger.right)] + [emitter.right]
    for index in range(0, len(edges), 2):
        left = edges[index] + (FINGER_CLEARANCE if index else 0)
        right = edges[index + 1] - (FINGER_CLEARANCE if index + 2 < len(edges) else 0)
        part.shapes.extend(cut_array("Via1", db.Box(left, fingers[0].bottom, right, fingers[0].top)))


def widened_contacts(part, contacts, origin):
    """Both rppd contacts widened outwards on Metal1 and covered with Via1, because the extraction
    feeds the resistor's current into one point of each contact."""
    low, high = (contact.transformed(origin) for contact in (contacts[0], contacts[-1]))
    low = db.Box(low.left, low.bottom - CONTACT_WIDENING, low.right, low.top)
    high = db.Box(high.left, high.bottom, high.right, high.top + CONTACT_WIDENING)
    for contact in (low, high):
        part.add("Metal1", contact.left, contact.bottom, contact.right, contact.top)
        part.shapes.extend(cut_array("Via1", contact))
    return low, high


def emitter_plates(part, units, outer, low):
    """Metal2 to Metal5 from the emitter blocks straight up to the resistor's lower contact."""
    emitter_left = min(unit["emitter"].left for unit in units)
    emitter_right = max(unit["emitter"].right for unit in units)
    span_top = max(unit["bbox"].top for unit in units)
    lower_band = db.Box(emitter_left, units[0]["emitter"].bottom, emitter_right, outer.top)
    upper_band = db.Box(min(low.left, emitter_left), outer.top, max(low.right, emitter_right), low.top)
    plate(part, lower_band, "Metal2", "Metal5", cuts=False)
    plate(part, upper_band, "Metal2", "Metal5", cuts=False)
    for unit in units:
        join_fingers(part, unit)
    plate(part, db.Box(upper_band.left, span_top + 200, upper_band.right, low.top), "Metal2", "Metal5")
    return upper_band


def stage(layout, name, transistors, resistor, ring, port_base):
    """Common-emitter transistors side by side with their emitter resistor above them.

    The emitters are joined by Metal2 to Metal5 plates that run straight up to the resistor's
    lower contact, and the resistor's upper contact lands on a stack up to TopMetal1, where the
    bypass capacitor is joined (anchor "landing"). The bases share one strap of Metal2 to Metal5
    below the devices (anchor "strap"), which is taller for a port so that it can be carried to
    the cell's edge with little resistance.
    """
    device, w, l = resistor
    far_net = device.pins[1]
    part = Part(name)
    units = []
    x = 0
    for transistor, nx in transistors:
        unit = place_npn(layout, part, transistor, nx, x)
        units.append(unit)
        x = unit["bbox"].right + NPN_GAP
    base_net = units[0]["device"].pins[1]
    span = spanned(units)
    strap_bottom, strap_top, via_bottom, via_top, columns = base_and_collectors(part, units, port_base)

    inner = db.Box(span.left, via_bottom, span.right, span.top).enlarged(400, 400)
    outer = guard_ring(part, inner, psd_start=inner) if ring else inner
    if ring:
        # pSD fills the ring up to the devices but never into them, where it would turn the collector p+
        fill = db.Region(inner) - db.Region([unit["bbox"] for unit in units])
        for polygon in fill.each():
            part.shapes.append(("pSD", polygon))

    # base stub left of the ring, and the strap itself
    stub_right = (outer.left if ring else columns[0][1]) - METAL_SPACE
    stub_left = stub_right - COLUMN
    strap = db.Box(stub_left, strap_bottom, max(unit["base"].right for unit in units), strap_top)
    plate(part, strap, "Metal2", "Metal5")
    part.anchors["strap"] = strap

    # resistor above the devices, its emitter plates and contacts
    cell = pcell(layout, "rppd", {"w": um(w), "l": um(l), "b": 0})
    contacts = shapes_of(layout, cell, 8, 2)
    body = cell.bbox()
    centre = snap((span.left + span.right) / 2)
    origin = db.Trans(centre - snap(w / 2), outer.top + RESISTOR_CLEARANCE - body.bottom)
    part.cells.append((cell.cell_index(), origin, device.name))
    low, high = widened_contacts(part, contacts, origin)
    upper_band = emitter_plates(part, units, outer, low)

    # landing on the upper contact, up to TopMetal1, with the far net's Metal2 column to the channel; the
    # column and its link carry the whole current of the emitter's sink, so they are wider than the others
    landing = db.Box(high.left, high.bottom, high.right, max(high.top, high.bottom + LANDING))
    plate(part, landing, "Metal2", "TopMetal1")
    column_left = max(upper_band.right, outer.right) + 800
    column_right = column_left + SINK_COLUMN
    plate(part, db.Box(landing.right - 1000, landing.bottom, column_right, landing.top), "Metal2", "Metal3", cuts=False)
    part.shapes.extend(cut_array("Via2", db.Box(column_left, landing.bottom, column_right, landing.top)))
    part.anchors["landing"] = landing

    bottom = outer.bottom - 1000
    part.add("Metal2", column_left, bottom, column_right, landing.top)
    for net, left, right in columns:
        part.add("Metal2", left, bottom, right, via_top)
        part.terminals.append(Terminal(net, left, right, "Metal2"))
    part.add("Metal2", stub_left, bottom, stub_right, strap_bottom + 5)
    part.terminals += [Terminal(base_net, stub_left, stub_right, "Metal2"),
                       Terminal(far_net, column_left, column_right, "Metal2")]
    if ring:
        tap = db.Box(outer.right - 600 - COLUMN, outer.bottom, outer.right - 600, outer.bottom + 600)
        part.shapes.extend(cut_array("Via1", tap))
        part.add("Metal2", tap.left, bottom, tap.right, tap.top)
        part.terminals.append(Terminal("GND", tap.left, tap.right, "Metal2"))
    part.moved(-bottom)
    return part


# a finger must leave room for the drain strap's Via2 inside the strap's insets
FINGER_MIN_UM = 0.75
MOS_GAP = 1000
STRIP_MIN = 290
STRIP_MAX = 600
GATE_SPACE = 250
GATE_LINE = 400
POLY_REACH = 100
TAP_SPACE = 400
TAP = 3000
PSD_OVER = 80
STRAP_INSET = 200
SPLIT = 600
SPLIT_MIN = 8000
SOURCE_BAND = 4000
VIA_ENDCAP = 50
STUB = 2500
STUB_SPACE = 1000
COLUMN_INSET = 500
COLUMN_GAP = 1000
GROUND_COLUMN = 6000
GROUND_END = 10000
# the kit's LU.b puts every part of N+Activ in PWell within 20 um of a p+ substrate tie; a mirror's tie
# columns keep 2 um of that reach to spare
TIE_REACH = 18000
TIE = 400
METAL1_WIDE_SPACE = 220


def nmos_unit(layout, device, w, l, ng, units):
    cell = pcell(layout, "nmos", {"w": um(w), "l": um(l), "ng": ng})
    activ = max(shapes_of(layout, cell, 1), key=lambda box: box.area())
    strips = sorted(shapes_of(layout, cell, 8), key=lambda box: box.left)
    fingers = sorted(shapes_of(layout, cell, 5), key=lambda box: box.left)
    pitch = strips[1].left - strips[0].left
    # two units share an end strip when one is moved onto the other by twice the strip's inset
    shared = strips[0].left + strips[0].right - 2 * activ.left
    return {"device": device, "cell": cell, "activ": activ, "strips": strips, "fingers": fingers, "units": units,
            "shape": (w, l, ng), "shared": shared, "strip": min(max(STRIP_MIN, pitch - 400), STRIP_MAX)}


def unit_groups(kind, abutted):
    """The units of a kind in groups that share diffusion: in an abutted block, pairs around a common
    drain where a unit ends in a drain (odd ng), with one left over for an odd count, else single units."""
    size = 2 if abutted and kind["shape"][2] % 2 == 1 else 1
    groups = [size] * (kind["units"] // size)
    if kind["units"] % size:
        groups.append(1)
    return groups


def group_width(kind, count):
    return count * kind["activ"].width() - (count - 1) * kind["shared"]


def place_group(kind, count, left, bottom):
    """Transformations of the units of a group whose active area starts at left, the second mirrored
    onto the first's drain."""
    activ = kind["activ"]
    first = db.Trans(left - activ.left, bottom - activ.bottom)
    if count == 1:
        return [first]
    right = left + activ.width() - kind["shared"]
    return [first, db.Trans(db.Trans.M90, right + activ.right, bottom - activ.bottom)]


def via_column(part, cut, x, y0, y1):
    size, space = CUTS[cut].size, CUTS[cut].run
    room = y1 - y0 - 2 * VIA_ENDCAP
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for {cut} between {y0} and {y1}")
    start = snap_down(y0 + VIA_ENDCAP + (room - count * size - (count - 1) * space) / 2)
    left = snap_down(x - size / 2)
    for i in range(count):
        bottom = start + i * (size + space)
        part.add(cut, left, bottom, left + size, bottom + size)


def contact_array(part, box, inset=100):
    nx = (box.width() - 2 * inset - CONT_SIZE) // CONT_PITCH + 1
    ny = (box.height() - 2 * inset - CONT_SIZE) // CONT_PITCH + 1
    x0 = snap_down(box.left + (box.width() - CONT_SIZE - (nx - 1) * CONT_PITCH) / 2)
    y0 = snap_down(box.bottom + (box.height() - CONT_SIZE - (ny - 1) * CONT_PITCH) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * CONT_PITCH, y0 + j * CONT_PITCH
            part.add("Cont", x, y, x + CONT_SIZE, y + CONT_SIZE)


def tie_columns(columns, slot, extent, gap):
    """The columns before which a p+ tie column stands, for the fewest stretches of columns between
    ties in which every point is within TIE_REACH of a tie on one side or the other, spread evenly so
    that the ties keep the block about symmetric. A stretch of n columns spans (n - 1) slots and one
    column's extent of active area, with a tie at gap on each side."""
    most = (2 * TIE_REACH - 2 * gap - extent) // slot + 1
    if most < 1:
        raise ValueError(f"a group {extent} nm wide leaves no room for tie columns within {TIE_REACH} nm")
    stretches = math.ceil(columns / most)
    return sorted({round(i * columns / stretches) for i in range(1, stretches)})


def mirror_rows(slots, slot, height):
    """Rows and columns of group slots for a block about as tall as it is wide."""
    pitch = height + GATE_SPACE + GATE_LINE // 2 + TAP_SPACE + TAP // 2
    rows = max(1, round(math.sqrt(slots * slot / pitch)))
    columns = math.ceil(slots / rows)
    return math.ceil(slots / columns), columns, pitch


def mirror(layout, name, members):
    """An NMOS mirror of repeated units: members holds (device, w, l, ng, units), the reference diode first.

    Units go in groups that share diffusion, and where every member has the same unit, neighbouring
    groups share their end sources too, so that a row reads as one device of many fingers. The
    reference takes the slots nearest the block's centre, then each output in turn from the one of
    fewest units. Rows alternate so that two rows share a p+ tap under the ground bar on one side and
    a gate line on the other. Each row joins the drains of a device's neighbouring groups by a Metal2
    strap over their active area. In a block of one row the straps run straight down to the Metal2
    stubs, otherwise Metal3 columns carry them there. The reference's straps drop onto their gate
    line, the gate lines join on a Metal2 column on the right and the ground bars on a Metal2 and
    Metal3 column on the left. Where a row is so tall that the ground bar leaves its far edge out of
    the latch-up reach, p+ tie columns run from the bar across the row at both ends and, as a wide row
    needs them, between groups.
    """
    gate_net = members[0][0].pins[1]
    kinds = [nmos_unit(layout, *member) for member in members]
    abutted = len({kind["shape"] for kind in kinds}) == 1
    widest = max(group_width(kind, max(unit_groups(kind, abutted))) for kind in kinds)
    slot = widest - kinds[0]["shared"] if abutted else widest + MOS_GAP
    height = max(kind["activ"].height() for kind in kinds)
    slots = sum(len(unit_groups(kind, abutted)) for kind in kinds)
    rows, columns, pitch = mirror_rows(slots, slot, height)

    # tie columns: a column's active area lies within its extent from its start, and a tie before a
    # column ends the shared diffusion there and moves it and all to its right by room. The gap keeps
    # a tie clear of the units' active area and of their widened end strips.
    extent = widest if abutted else slot
    gap = max(TAP_SPACE, snap(max(max(kind["strip"] - kind["shared"], 0) // 2 for kind in kinds) + METAL1_WIDE_SPACE))
    room = extent - slot + 2 * gap + TIE
    tied = height + TAP_SPACE > TIE_REACH
    cuts = tie_columns(columns, slot, extent, gap) if tied else []
    shift = [room * sum(1 for cut in cuts if cut <= column) for column in range(columns)]
    width = (columns - 1) * slot + extent + shift[-1]
    ties = []
    if tied:
        ties = [-gap - TIE] + [(cut - 1) * slot + shift[cut - 1] + extent + gap for cut in cuts] + [width + gap]
    part = Part(name)

    # slots by distance from the centre
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    order = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda place: (((place[1] - centre[0]) * slot) ** 2 + ((place[0] - centre[1]) * pitch) ** 2,
                                      place))
    grid = {}
    ranked = [kinds[0]] + sorted(kinds[1:], key=lambda kind: kind["units"])
    for kind in ranked:
        for count in unit_groups(kind, abutted):
            grid[order[len(grid)]] = (kind, count)

    # rows from the stubs upwards: even rows have their gate line below, odd rows above
    lines, taps, bands = {}, {}, []
    y = STUB + STUB_SPACE
    line = (y, y + GATE_LINE)
    y = line[1] + GATE_SPACE
    for row in range(rows):
        bands.append((y, y + height))
        top = y + height
        if row % 2 == 0:
            lines[row] = line
            taps[row] = (top + TAP_SPACE, top + TAP_SPACE + TAP)
            y = taps[row][1] + TAP_SPACE
        else:
            taps[row] = taps[row - 1]
            line = (top + GATE_SPACE, top + GATE_SPACE + GATE_LINE)
            lines[row] = line
            y = line[1] + GATE_SPACE

    # gate lines: poly bar under Metal1, out to the gate column
    gate_left = width + COLUMN_GAP
    gate_right = gate_left + COLUMN
    edges = {edge for band in bands for edge in band}
    for low, high in sorted(set(lines.values())):
        poly_low = low - GATE_SPACE + POLY_REACH if low - GATE_SPACE in edges else low
        poly_high = high + GATE_SPACE - POLY_REACH if high + GATE_SPACE in edges else high
        part.add("GatPoly", 0, poly_low, width, poly_high)
        contact_array(part, db.Box(0, low, width, high), inset=120)
        part.add("Metal1", 0, low, gate_right, high)
        part.shapes.extend(cut_array("Via1", db.Box(gate_left, low, gate_right, high)))
    part.add("Metal2", gate_left, 0, gate_right, max(high for _, high in lines.values()))

    # ground bars: p+ tap under Metal1 and Metal2, out to the ground column
    ground_right = -COLUMN_GAP
    ground_left = ground_right - GROUND_COLUMN
    # the bar's diffusion and Metal1 run on to the right end's tie column, short of the gate column
    tap_right = max([width] + [x + TIE for x in ties])
    for low, high in sorted(set(taps.values())):
        tap = db.Box(ground_left, low, tap_right, high)
        part.add("Activ", tap.left, tap.bottom, tap.right, tap.top)
        part.add("pSD", tap.left - PSD_OVER, low - PSD_OVER, tap.right + PSD_OVER, high + PSD_OVER)
        contact_array(part, tap)
        part.add("Metal1", tap.left, tap.bottom, tap.right, tap.top)
        bar = db.Box(ground_left, low, width, high)
        part.add("Metal2", bar.left, bar.bottom, bar.right, bar.top)
        part.shapes.extend(cut_array("Via1", bar))

    # tie columns from each row's ground bar to just short of its far edge, contacted and under Metal1
    # that joins the bar's
    for row, (band_low, band_high) in enumerate(bands):
        tap_low, tap_high = taps[row]
        reach = (band_low + PSD_OVER, tap_high) if row % 2 == 0 else (tap_low, band_high - PSD_OVER)
        free = (band_low + PSD_OVER, tap_low) if row % 2 == 0 else (tap_high, band_high - PSD_OVER)
        for x in ties:
            tie = db.Box(x, reach[0], x + TIE, reach[1])
            part.add("Activ", tie.left, tie.bottom, tie.right, tie.top)
            part.add("pSD", tie.left - PSD_OVER, tie.bottom - PSD_OVER, tie.right + PSD_OVER, tie.top + PSD_OVER)
            contact_array(part, db.Box(x, free[0], x + TIE, free[1]))
            part.add("Metal1", tie.left, tie.bottom, tie.right, tie.top)
    plate(part, db.Box(ground_left, 0, ground_right, max(high for _, high in taps.values())), "Metal2", "TopMetal1")

    # groups, with widened strips. A tall unit takes its sources up on Via1 bars in a band by the tap,
    # under a Metal2 sheet that runs on over the tap, and its drains on one bar over the rest of the
    # unit; Magic joins tall bars of equal height under one strap at a single node, so the drains
    # extract to a star, and sources that reach the tap on Metal1 instead extract to a long chain.
    # A short unit has no room for both bands and takes its sources across to the tap on Metal1.
    drains, drawn, sheets = {}, set(), {}
    for (row, column), (kind, count) in sorted(grid.items(), key=lambda item: item[0]):
        activ, strip = kind["activ"], kind["strip"]
        band_low, band_high = bands[row]
        ground_above = row % 2 == 0
        bottom = band_high - activ.height() if ground_above else band_low
        spare = 0 if abutted else (slot - group_width(kind, count)) // 2
        left = column * slot + shift[column] + snap_down(spare)
        top = bottom + activ.height()
        tap_low, tap_high = taps[row]
        strap, sheet = (bottom + STRAP_INSET, top - STRAP_INSET), None
        if activ.height() >= SPLIT_MIN:
            if ground_above:
                sheet = (top - STRAP_INSET - SOURCE_BAND, top - STRAP_INSET)
                strap = (strap[0], sheet[0] - SPLIT)
            else:
                sheet = (bottom + STRAP_INSET, bottom + STRAP_INSET + SOURCE_BAND)
                strap = (sheet[1] + SPLIT, strap[1])
        bar_edge = band_low - GATE_SPACE + POLY_REACH if ground_above else band_high + GATE_SPACE - POLY_REACH
        group = place_group(kind, count, left, bottom)
        if sheet:
            reach = db.Box()
            for trans in group:
                reach += activ.transformed(trans)
            part.add("Metal2", reach.left, sheet[0] if ground_above else tap_low, reach.right,
                     tap_high if ground_above else sheet[1])
            sheets.setdefault(taps[row], []).append(part.shapes[-1][1])
        for trans in group:
            part.cells.append((kind["cell"].cell_index(), trans, kind["device"].name))
            for index, box in enumerate(kind["strips"]):
                box = box.transformed(trans)
                x = (box.left + box.right) // 2
                if (row, x) in drawn:
                    continue
                drawn.add((row, x))
                x0, x1 = x - strip // 2, x + strip // 2
                part.add("Metal1", x0, bottom, x1, top)
                if index % 2 == 1:
                    via_column(part, "Via1", x, *strap)
                    drains.setdefault((row, column), []).append(db.Box(x0, strap[0], x1, strap[1]))
                elif sheet:
                    via_column(part, "Via1", x, *sheet)
                else:
                    part.add("Metal1", x0, top if ground_above else tap_low, x1, tap_high if ground_above else bottom)
            for finger in kind["fingers"]:
                finger = finger.transformed(trans)
                if ground_above and finger.bottom > bar_edge:
                    part.add("GatPoly", finger.left, bar_edge, finger.right, finger.bottom)
                elif not ground_above and finger.top < bar_edge:
                    part.add("GatPoly", finger.left, finger.top, finger.right, bar_edge)

    # drain straps over neighbouring groups of one device in a row
    runs = []
    for row in range(rows):
        for column in range(columns):
            kind = grid.get((row, column), (None,))[0]
            if kind is None:
                continue
            strap = db.Box()
            for box in drains[(row, column)]:
                strap += box
            if runs and runs[-1]["kind"] is kind and runs[-1]["row"] == row and runs[-1]["columns"][-1] == column - 1:
                runs[-1]["columns"].append(column)
                runs[-1]["strap"] += strap
            else:
                runs.append({"kind": kind, "row": row, "columns": [column], "strap": strap})
    for run in runs:
        strap = run["strap"]
        part.add("Metal2", strap.left, strap.bottom, strap.right, strap.top)

    # the reference's drains drop onto their own gate line
    for run in runs:
        if run["kind"] is not kinds[0]:
            continue
        strap, (low, high) = run["strap"], lines[run["row"]]
        part.add("Metal2", strap.left, min(low, strap.bottom), strap.right, max(high, strap.top))
        part.shapes.extend(cut_array("Via1", db.Box(strap.left, low, strap.right, high)))

    outputs = [run for run in runs if run["kind"] is not kinds[0]]
    if rows == 1:
        # one row: each output's straps run straight down over the gate line to their own stub, on Metal2
        # to Metal4 so that the sink current spreads over three levels
        for run in outputs:
            strap = run["strap"]
            plate(part, db.Box(strap.left, 0, strap.right, strap.top), "Metal2", "Metal4")
            part.terminals.append(Terminal(run["kind"]["device"].pins[0], strap.left, strap.right, "Metal2"))
    else:
        drain_columns(part, name, ranked, runs, slot, shift)
    ground_bands(part, taps, sheets, ground_right, width)

    # a second ground column on TopMetal1 at the right end, which the cell carries on to the ground rail
    end_left = width - GROUND_END if width - GROUND_END >= ground_right + TOP_METAL1_SPACE else ground_right
    end = db.Box(end_left, 0, width, max(high for _, high in taps.values()))
    part.add("TopMetal1", end.left, end.bottom, end.right, end.top)
    part.anchors["ground end"] = end

    part.terminals += [Terminal(gate_net, gate_left, gate_right, "Metal2"),
                       Terminal("GND", ground_left, ground_right, "Metal2")]
    return part


def ground_bands(part, taps, sheets, left, right):
    """Metal3 to TopMetal1 over each ground bar and the source sheets beside it, tied to the bar by Via2
    clear of the drain columns, so that the sources reach the ground column with little resistance."""
    columns = [shape.bbox() for layer, shape in part.shapes if layer == "Metal3" and shape.bbox().left >= 0]
    for low, high in sorted(set(taps.values())):
        band = db.Box(left, low, right, high)
        for sheet in sheets.get((low, high), []):
            band += db.Box(left, sheet.bottom, right, sheet.top)
        blocked = sorted((column.left - METAL_SPACE, column.right + METAL_SPACE) for column in columns
                         if column.bottom < band.top and column.top > band.bottom)
        x = band.left
        for x0, x1 in blocked + [(band.right, band.right)]:
            if x0 - x >= 2 * METAL_SPACE:
                pad = db.Box(x, band.bottom, x0, band.top)
                part.add("Metal3", pad.left, pad.bottom, pad.right, pad.top)
                part.shapes.extend(cut_array("Via2", db.Box(pad.left, low, pad.right, high)))
                part.shapes.extend(cut_array("Via3", pad))
            x = max(x, x1)
        plate(part, band, "Metal4", "TopMetal1")


def drain_columns(part, name, ranked, runs, slot, shift):
    """Each output's runs reached from the fewest Metal3 columns, one slot wide each, the inner outputs
    first and on the columns that the others need least."""
    taken = set()
    for kind in ranked[1:]:
        open_runs = [run for run in runs if run["kind"] is kind]
        others = [run for run in runs if run["kind"] is not kind and run["kind"] is not ranked[0]]
        while open_runs:
            free = sorted({column for run in open_runs for column in run["columns"]} - taken)
            if not free:
                raise ValueError(f"{name}: no free column left for the drains of {kind['device'].name}")
            column = max(free, key=lambda column: (sum(column in run["columns"] for run in open_runs),
                                                   -sum(column in run["columns"] for run in others)))
            taken.add(column)
            x0, x1 = column * slot + shift[column] + COLUMN_INSET, (column + 1) * slot + shift[column] - COLUMN_INSET
            reached = [run for run in runs if run["kind"] is kind and column in run["columns"]]
            part.add("Metal3", x0, 0, x1, max(run["strap"].top for run in reached))
            for run in reached:
                part.shapes.extend(cut_array("Via2", db.Box(x0, 0, x1, run["strap"].top) & run["strap"]))
            part.add("Metal2", x0, 0, x1, STUB)
            part.shapes.extend(cut_array("Via2", db.Box(x0, 0, x1, STUB)))
            part.terminals.append(Terminal(kind["device"].pins[0], x0, x1, "Metal2"))
            open_runs = [run for run in open_runs if column not in run["columns"]]


CAP_SPACE = 2000
CAP_BAND = 12000
CAP_TOP = 8000
CAP_FOOT = 1600
TOP_METAL1_SPACE = 1700
EDGE = 500


def cap_block(layout, device, w, l, units):
    """Repeated cap_cmim units under one TopMetal1 sheet (first pin) on one Metal5 sheet (second pin).

    The second pin is brought up through TopMetal1 bands on the left, top and right sides to
    TopMetal2 strips over those bands (anchors "left" and "right"). The first pin is joined from
    below the block (anchor "plate"). No metal sheet is drawn where a unit is left out, because
    Metal5 and TopMetal1 wider than 30 um need slits except over MIM.
    """
    cell = pcell(layout, "cmim", {"w": um(w), "l": um(l)})
    part = Part(device.name)
    levels = math.ceil(math.sqrt(units))
    columns = math.ceil(units / levels)
    width = 2 * CAP_BAND + columns * w + (columns - 1) * CAP_SPACE
    height = CAP_FOOT + levels * l + (levels - 1) * CAP_SPACE + CAP_TOP
    half = CAP_SPACE // 2
    metal5 = db.Region()
    sheet = db.Region()
    for unit in range(units):
        column, level = divmod(unit, levels)
        x, y = CAP_BAND + column * (w + CAP_SPACE), CAP_FOOT + level * (l + CAP_SPACE)
        part.cells.append((cell.cell_index(), db.Trans(x, y), device.name))
        tile = db.Box(x, y, x + w, y + l).enlarged(half, half)
        metal5.insert(tile)
        sheet.insert(tile)
    sheet.insert(db.Box(CAP_BAND - half, 0, width - CAP_BAND + half, CAP_FOOT))
    metal5.insert(db.Box(0, 0, width, CAP_FOOT))
    bands = [db.Box(0, 0, CAP_BAND, height), db.Box(width - CAP_BAND, 0, width, height),
             db.Box(0, height - CAP_TOP, width, height)]
    for band in bands:
        metal5.insert(band)
    for polygon in metal5.merged().each():
        part.shapes.append(("Metal5", polygon))
    for polygon in sheet.merged().each():
        part.shapes.append(("TopMetal1", polygon))

    # ground bands: TopMetal1 and TopMetal2 over the Metal5 sheet, clear of the first pin's sheet
    reach = CAP_BAND - half - TOP_METAL1_SPACE
    left = db.Box(EDGE, 2500, reach, height - EDGE)
    right = db.Box(width - reach, 2500, width - EDGE, height - EDGE)
    across = db.Box(left.left, height - CAP_TOP + half + TOP_METAL1_SPACE, right.right, height - EDGE)
    for band in (left, right, across):
        part.add("TopMetal1", band.left, band.bottom, band.right, band.top)
        part.add("TopMetal2", band.left, band.bottom, band.right, band.top)
    for band in (left, right, db.Box(left.right, across.bottom, right.left, across.top)):
        part.shapes.extend(cut_array("TopVia1", band))
        part.shapes.extend(cut_array("TopVia2", band))
    part.anchors["plate"] = db.Box(CAP_BAND - half, 0, width - CAP_BAND + half, CAP_FOOT)
    part.anchors["left"] = left
    part.anchors["right"] = right
    return part
