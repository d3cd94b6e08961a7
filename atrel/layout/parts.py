import math
from dataclasses import dataclass, field

try:
    import pya as db
except ImportError:
    import klayout.db as db

from atrel.layout.kit import CONT_PITCH, CONT_SIZE, CUTS, GRID, METAL_SPACE, STACK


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

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def bbox(self, layout):
        total = db.Box()
        for _, shape in self.shapes:
            total += shape.bbox()
        for cell, trans in self.cells:
            total += layout.cell(cell).bbox().transformed(trans)
        return total

    def moved(self, dy):
        shift = db.Trans(0, dy)
        self.shapes = [(layer, shape.transformed(shift)) for layer, shape in self.shapes]
        self.cells = [(cell, shift * trans) for cell, trans in self.cells]


def cut_array(cut, area):
    """Cuts of one kind centred in area, kept inside it by both enclosures."""
    inset = max(CUTS[cut].below, CUTS[cut].above)
    size, space = CUTS[cut].size, CUTS[cut].space
    boxes = []
    spans = []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        room = high - low - 2 * inset
        count = max(0, (room + space) // (size + space))
        used = count * size + (count - 1) * space
        spans.append((count, snap_down(low + inset + (room - used) / 2)))
    (nx, x0), (ny, y0) = spans
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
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


def npn(layout, device, nx, ring):
    """An npn13G2 with its collector, base and emitter (and ring) brought down to Metal2 stubs at y = 0."""
    collector, base, emitter, _bulk = device.pins
    cell = pcell(layout, "npn13G2", {"Nx": nx})
    part = Part(device.name)
    part.cells.append((cell.cell_index(), db.Trans()))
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

    # collector: Metal1 down the left side, to Metal2 above the ring
    column_left, column_right = bbox.left + 750, bbox.left + 1750
    via_bottom = bbox.bottom + 30
    part.add("Metal1", column_left, collector_strip.bottom, collector_strip.left + 10, collector_strip.top)
    part.add("Metal1", column_left, via_bottom, column_right, collector_strip.top)
    collector_via = db.Box(column_left, via_bottom, column_right, via_bottom + 800)
    part.shapes.extend(cut_array("Via1", collector_via))

    # emitter: Metal3 plate over the fingers, down to its own Metal2 stub on the right, next to the following part
    split = snap((base_strip.left + right) / 2)
    part.shapes.extend(cut_array("Via2", emitter_block))

    bottom = bbox.bottom
    if ring:
        outer = guard_ring(part, bbox.enlarged(400, 400), psd_start=bbox)
        bottom = outer.bottom
        tap = db.Box(right + 600, outer.bottom, outer.right, outer.bottom + 600)
        part.shapes.extend(cut_array("Via1", tap))
    stub_end = bottom - 1000

    emitter_via = db.Box(split + 300, stub_end + 300, right, band_bottom - 600)
    part.add("Metal3", emitter_block.left, emitter_via.bottom, right, emitter_block.top)
    part.shapes.extend(cut_array("Via2", emitter_via))

    part.add("Metal2", column_left, stub_end, column_right, collector_via.top)
    part.add("Metal2", base_strip.left, stub_end, split - 300, metal2_top)
    part.add("Metal2", emitter_via.left, stub_end, emitter_via.right, emitter_via.top)
    part.terminals += [Terminal(collector, column_left, column_right, "Metal2"),
                       Terminal(base, base_strip.left, split - 300, "Metal2"),
                       Terminal(emitter, emitter_via.left, emitter_via.right, "Metal2")]
    if ring:
        part.add("Metal2", tap.left, stub_end, tap.right, tap.top)
        part.terminals.append(Terminal("GND", tap.left, tap.right, "Metal2"))
    part.moved(-stub_end)
    return part


def rppd(layout, device, w, l):
    """A straight rppd standing on its first contact, the second brought down beside it."""
    first, second, _bulk = device.pins
    cell = pcell(layout, "rppd", {"w": um(w), "l": um(l), "b": 0})
    part = Part(device.name)
    part.cells.append((cell.cell_index(), db.Trans()))
    contacts = shapes_of(layout, cell, 8, 2)
    low, high = contacts[0], contacts[-1]
    bottom = cell.bbox().bottom
    stub_end = bottom - 1000
    strap = snap(min(max(w / 4, 500), 5000))
    leg = snap(min(max(w / 2, 1000), 6000))
    leg_left = low.right + METAL_SPACE

    for contact in (low, high):
        cuts = cut_array("Via1", db.Box(contact.left, contact.bottom - 5, contact.right, contact.top + 5))
        part.shapes.extend(cuts)
    part.add("Metal2", low.left, stub_end, low.right, low.top)
    part.add("Metal2", high.left, high.bottom, leg_left + leg, high.top + strap)
    part.add("Metal2", leg_left, stub_end, leg_left + leg, high.top + strap)
    part.terminals += [Terminal(first, low.left, low.right, "Metal2"),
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
    levels = math.ceil(math.sqrt(units))
    columns = math.ceil(units / levels)
    pitch_x, pitch_y = w + 2000, l + 2000
    reach = 3600
    first = reach + 1000
    for unit in range(units):
        column, level = divmod(unit, levels)
        part.cells.append((cell.cell_index(), db.Trans(column * pitch_x, first + level * pitch_y)))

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
