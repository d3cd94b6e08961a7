import math

try:
    import pya as db
except ImportError:
    import klayout.db as db

from atrel.layout.parts import Part, Terminal, contact_array, cut_array, guard_ring, pcell, plate, shapes_of, um, via_column


class ArrayError(Exception):
    pass


def array_shape(units, pitch_x, pitch_y):
    """Rows and columns that hold units exactly, for the array nearest to a square."""
    shapes = [(rows, units // rows) for rows in range(1, units + 1) if units % rows == 0]
    return min(shapes, key=lambda shape: (abs(math.log(shape[1] * pitch_x / (shape[0] * pitch_y))), shape[0]))


def mirrored(place, rows, columns):
    return rows - 1 - place[0], columns - 1 - place[1]


def centroid_places(rows, columns, count):
    """Places for count units spread evenly over the array and symmetric about its centre.

    Ideal places lie on a lattice of about the array's proportions, which is symmetric about the centre.
    Each ideal place of one half takes its nearest free cell together with that cell's mirror image,
    so the chosen units and the rest both have their centroid at the centre.
    """
    if count > rows * columns:
        raise ArrayError(f"{count} units do not fit in {rows} x {columns}")
    centre_free = rows % 2 == 1 and columns % 2 == 1
    if count % 2 == 1 and not centre_free:
        raise ArrayError(f"an odd count of {count} needs an array of odd rows and columns, not {rows} x {columns}")
    across = max(1, round(math.sqrt(count * columns / rows)))
    down = math.ceil(count / across)
    ideal = [((i + 0.5) * rows / down - 0.5, (j + 0.5) * columns / across - 0.5)
             for i in range(down) for j in range(across)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    ideal.sort(key=lambda point: (-math.hypot(point[0] - centre[0], point[1] - centre[1]), point))
    chosen = set()
    if count % 2 == 1:
        chosen.add((rows // 2, columns // 2))
    free = [(row, column) for row in range(rows) for column in range(columns)]
    for point in ideal:
        if len(chosen) >= count:
            break
        twin = (rows - 1 - point[0], columns - 1 - point[1])
        if twin <= point:
            continue
        candidates = [place for place in free if place not in chosen and mirrored(place, rows, columns) not in chosen
                      and mirrored(place, rows, columns) != place]
        if not candidates:
            break
        place = min(candidates, key=lambda place: (math.hypot(place[0] - point[0], place[1] - point[1]), place))
        chosen.add(place)
        chosen.add(mirrored(place, rows, columns))
    if len(chosen) != count:
        raise ArrayError(f"no symmetric placement of {count} units in {rows} x {columns}")
    return chosen


def centroid(places):
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def ring_count(rows, columns):
    return 2 * (rows + columns) + 4


def interdigitated(units):
    """Device of each place in a row of units of two devices, A B B A repeated, so that both have
    their centroid at the row's centre."""
    if units < 2 or units % 2:
        raise ArrayError(f"an interdigitated pair needs an even number of units of each device, not {units}")
    return [0, 1, 1, 0] * (units // 2)


# diode array
UNIT_GAP_X = 800
UNIT_GAP_Y = 800
LINK = 355
BUS = 700
BUS_SPACE = 400
COLUMN = 1500
COLUMN_GAP = 1000
RING = 600
RING_GAP = 1200
GROUND_COLUMN = 3000
STUB = 3000


def npn_unit(layout):
    cell = pcell(layout, "npn13G2", {"Nx": 1})
    pins = shapes_of(layout, cell, 8, 2)
    metal1 = shapes_of(layout, cell, 8, 0)
    emitter = shapes_of(layout, cell, 10, 0)[0]
    finger = next(box for box in metal1 if box.bottom >= emitter.bottom and box.top <= emitter.top)
    return {"cell": cell, "bbox": cell.bbox(), "base": pins[0], "collector": pins[-1], "emitter": emitter,
            "finger": finger}


def diode_array(layout, name, sets, dummy):
    """Diode-connected npn13G2 units of two sets in a common-centroid array inside a ring of dummies.

    sets holds (devices, net) for each set, the one of fewer units first. Each device is one unit of
    Nx = 1 with collector and base on its net and the emitter on GND, and dummy holds exactly as many
    dummy devices as the ring needs. Every unit row has a Metal3 bus of each net below it, and the
    buses of a net join a Metal2 column at one side. The emitters join a Metal4 stripe over each row,
    which runs to ground columns on both sides.
    """
    unit = npn_unit(layout)
    box = unit["bbox"]
    pitch_x, pitch_y = box.width() + UNIT_GAP_X, box.height() + UNIT_GAP_Y
    (few, few_net), (many, many_net) = sets
    if len(few) > len(many):
        raise ArrayError(f"{name}: the first set must be the smaller one")
    rows, columns = array_shape(len(few) + len(many), pitch_x, pitch_y)
    chosen = centroid_places(rows, columns, len(few))
    wanted = ring_count(rows, columns)
    if len(dummy) != wanted:
        raise ArrayError(f"{name}: a {rows} x {columns} array needs {wanted} dummy units around it, "
                         f"the device list has {len(dummy)}")

    # grid with the dummy ring, row 0 at the bottom
    grid = {}
    few_left, many_left, dummy_left = list(few), list(many), list(dummy)
    for row in range(rows + 2):
        for column in range(columns + 2):
            inner = 0 < row <= rows and 0 < column <= columns
            if not inner:
                grid[(row, column)] = (dummy_left.pop(0), "GND")
            elif (row - 1, column - 1) in chosen:
                grid[(row, column)] = (few_left.pop(0), few_net)
            else:
                grid[(row, column)] = (many_left.pop(0), many_net)

    part = Part(name)
    bus_nets = (few_net, many_net)
    base_y = STUB + RING_GAP + RING
    width = (columns + 2) * pitch_x - UNIT_GAP_X
    left_column = (-COLUMN_GAP - COLUMN, -COLUMN_GAP)
    right_column = (width + COLUMN_GAP, width + COLUMN_GAP + COLUMN)
    ground_left = (left_column[0] - COLUMN_GAP - GROUND_COLUMN, left_column[0] - COLUMN_GAP)
    ground_right = (right_column[1] + COLUMN_GAP, right_column[1] + COLUMN_GAP + GROUND_COLUMN)
    top = base_y + (rows + 2) * pitch_y - UNIT_GAP_Y
    part.anchors["units"] = db.Box(0, base_y, width, top)

    for (row, column), (device, net) in sorted(grid.items()):
        origin = db.Trans(column * pitch_x - box.left, base_y + row * pitch_y - box.bottom)
        part.cells.append((unit["cell"].cell_index(), origin, device.name))
        base, collector = unit["base"].transformed(origin), unit["collector"].transformed(origin)
        emitter, finger = unit["emitter"].transformed(origin), unit["finger"].transformed(origin)

        # base and collector joined on Metal1 beside the emitter finger
        part.add("Metal1", collector.left, base.bottom, collector.left + LINK, collector.top)

        # emitter up to a Metal3 pad, which the row's ground stripe covers
        part.add("Metal3", emitter.left, emitter.bottom, emitter.right, emitter.top)
        part.shapes.extend(cut_array("Via2", emitter))
        part.shapes.extend(cut_array("Via3", emitter))
        if net == "GND":
            part.add("Metal1", finger.left, base.top, finger.right, finger.bottom)
            continue

        # base strip widened down under a Metal2 pad, which runs down to the bus of its net
        pad = db.Box(base.left, base.bottom - 700, base.right, emitter.bottom - 300)
        part.add("Metal1", pad.left, pad.bottom, pad.right, base.top)
        part.shapes.extend(cut_array("Via1", pad))
        buses = row_buses(base_y + row * pitch_y)
        low, high = buses[bus_nets.index(net)]
        part.add("Metal2", pad.left, min(pad.bottom, low), pad.right, pad.top)
        part.shapes.extend(cut_array("Via2", db.Box(pad.left, low, pad.right, high)))

    # buses and their columns
    for row in range(1, rows + 1):
        buses = row_buses(base_y + row * pitch_y)
        for (low, high), column in zip(buses, (left_column, right_column)):
            part.add("Metal3", min(0, column[0]), low, max(width, column[1]), high)
            part.shapes.extend(cut_array("Via2", db.Box(column[0], low, column[1], high)))
    highest = row_buses(base_y + rows * pitch_y)
    for net, column, (_, bus_top) in zip(bus_nets, (left_column, right_column), highest):
        part.add("Metal2", column[0], 0, column[1], bus_top)
        part.terminals.append(Terminal(net, column[0], column[1], "Metal2"))

    # ground stripes over the emitters, out to the ground columns
    for row in range(rows + 2):
        y = base_y + row * pitch_y - box.bottom
        low, high = y + unit["emitter"].bottom, y + unit["emitter"].top
        part.add("Metal4", ground_left[0], low, ground_right[1], high)
    inner = db.Box(ground_left[0] - RING_GAP, STUB + RING, ground_right[1] + RING_GAP, top + RING_GAP)
    outer = guard_ring(part, inner, RING)
    for column in (ground_left, ground_right):
        plate(part, db.Box(column[0], 0, column[1], top), "Metal2", "Metal4", cuts=False)
        for row in range(rows + 2):
            y = base_y + row * pitch_y - box.bottom
            stripe = db.Box(column[0], y + unit["emitter"].bottom, column[1], y + unit["emitter"].top)
            part.shapes.extend(cut_array("Via2", stripe))
            part.shapes.extend(cut_array("Via3", stripe))
        part.shapes.extend(cut_array("Via1", db.Box(column[0], outer.bottom, column[1], inner.bottom)))
        part.terminals.append(Terminal("GND", column[0], column[1], "Metal2"))
    part.anchors["ring"] = outer
    return part


def row_buses(unit_bottom):
    """The two Metal3 buses of a unit row, inside the row's lower edge and clear of the emitter pads."""
    first = (unit_bottom + 400, unit_bottom + 400 + BUS)
    second = (first[1] + BUS_SPACE, first[1] + BUS_SPACE + BUS)
    return second, first


# MOS rows
MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}
GATE_STUB = 600
GATE_BAR = 400
FINGER_OVERHANG = 180
STUB_SPACE = 400
UNIT_SPACE = 800
STRIP = 400
STRIP_MIN = 250
STRIP_SPACE = 220
TAP_GAP = 1000
TAP = 600
WELL_OVER = 620
PSD_OVER = 80
BODY_GAP = 1000
MOS_STUB = 2000


def mos_unit(layout, kind, w, l, ng):
    cell = pcell(layout, MOS_CELLS[kind], {"w": um(w), "l": um(l), "ng": ng})
    activ = max(shapes_of(layout, cell, 1), key=lambda box: box.area())
    strips = sorted(shapes_of(layout, cell, 8), key=lambda box: box.left)
    pitch = strips[1].left - strips[0].left
    strip = (min(STRIP, pitch - STRIP_SPACE) // 10) * 10
    if strip < STRIP_MIN:
        raise ArrayError(f"{kind} of l = {l / 1000} um leaves {strip} nm for a drain strip, less than {STRIP_MIN} nm")
    return {"cell": cell, "activ": activ, "strips": strips, "strip": strip}


def mos_row(layout, name, kind, places):
    """MOS units side by side in one row, each with its gate bar below and its own Metal2 stubs.

    places holds (device, w, l, ng) for each unit from left to right; device.pins are (d, g, s, b),
    and every unit has the same kind and body net. Source and drain strips rise on Via1 to Metal2
    columns that run down to the stubs, so the part's wiring is left to the channel. A tap of the body
    net runs over the row, in a common NWell for PMOS, and thick-gate rows lie under one ThickGateOx.
    """
    body = {device.pins[3] for device, *_ in places}
    if len(body) != 1:
        raise ArrayError(f"{name}: the units of one row need one body net, not {sorted(body)}")
    body = body.pop()
    part = Part(name)
    bar_bottom = MOS_STUB
    activ_bottom = bar_bottom + GATE_BAR + FINGER_OVERHANG
    x = 0
    activ_top = activ_bottom
    for device, w, l, ng in places:
        unit = mos_unit(layout, kind, w, l, ng)
        activ = unit["activ"]
        first = (unit["strips"][0].left + unit["strips"][0].right) // 2
        trans = db.Trans(x + GATE_STUB + STUB_SPACE + unit["strip"] // 2 - first, activ_bottom - activ.bottom)
        part.cells.append((unit["cell"].cell_index(), trans, device.name))
        placed = activ.transformed(trans)
        activ_top = max(activ_top, placed.top)
        drain, gate, source, _ = device.pins

        # gate bar under the fingers, out to the gate stub on the left
        part.add("GatPoly", x, bar_bottom, placed.right, bar_bottom + GATE_BAR)
        contact_array(part, db.Box(placed.left, bar_bottom, placed.right, bar_bottom + GATE_BAR), inset=120)
        part.add("Metal1", x, bar_bottom, placed.right, bar_bottom + GATE_BAR - 40)
        part.shapes.extend(cut_array("Via1", db.Box(x, bar_bottom, x + GATE_STUB, bar_bottom + GATE_BAR - 40)))
        part.add("Metal2", x, 0, x + GATE_STUB, bar_bottom + GATE_BAR - 40)
        part.terminals.append(Terminal(gate, x, x + GATE_STUB, "Metal2"))

        # strips widened, up on Via1 and down to the stubs on Metal2
        for index, strip in enumerate(unit["strips"]):
            centre = (strip.transformed(trans).left + strip.transformed(trans).right) // 2
            x0, x1 = centre - unit["strip"] // 2, centre + unit["strip"] // 2
            part.add("Metal1", x0, placed.bottom, x1, placed.top)
            via_column(part, "Via1", centre, placed.bottom, placed.top)
            part.add("Metal2", x0, 0, x1, placed.top)
            part.terminals.append(Terminal(source if index % 2 == 0 else drain, x0, x1, "Metal2"))
        x = placed.right + UNIT_SPACE

    # body tap over the row, down to its own stub on the right
    column = (x - UNIT_SPACE + BODY_GAP, x - UNIT_SPACE + BODY_GAP + GATE_STUB)
    tap = db.Box(0, activ_top + TAP_GAP, column[1], activ_top + TAP_GAP + TAP)
    part.add("Activ", tap.left, tap.bottom, tap.right, tap.top)
    contact_array(part, tap)
    part.add("Metal1", tap.left, tap.bottom, tap.right, tap.top)
    part.shapes.extend(cut_array("Via1", db.Box(column[0], tap.bottom, column[1], tap.top)))
    part.add("Metal2", column[0], 0, column[1], tap.top)
    part.terminals.append(Terminal(body, column[0], column[1], "Metal2"))
    well = db.Box(-WELL_OVER, bar_bottom - WELL_OVER, column[1] + WELL_OVER, tap.top + WELL_OVER)
    if kind.endswith("pmos"):
        part.add("NWell", well.left, well.bottom, well.right, well.top)
    else:
        part.add("pSD", tap.left - PSD_OVER, tap.bottom - PSD_OVER, tap.right + PSD_OVER, tap.top + PSD_OVER)
    if "_hv_" in kind:
        part.add("ThickGateOx", well.left, well.bottom, well.right, well.top)
    part.anchors["body"] = tap
    return part
