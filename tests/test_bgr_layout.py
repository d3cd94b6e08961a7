import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from atrel.layout import devices, matched

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "atrel" / "layout" / "bgr.py"
PROVISIONAL = ROOT / "tests" / "cases" / "bgr_provisional.toml"
METALS = {8, 10, 30, 50, 67, 126, 134}
DEVICE_PROPERTY = 1
GRID = 5
PORTS = ("VCC", "GND", "VREF", "IBIAS")


def generate(sizes, out, scratch):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("the klayout program is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        pytest.fail(f"the kit's KLayout folder {kit} is missing; set PDK_ROOT")
    # the kit's PCell library writes a module into the temporary folder, so each run gets its own
    env = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(scratch))
    return subprocess.run([klayout, "-zz", "-r", str(GENERATOR), "-rd", f"sizes={sizes}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)


def built_at(folder, sizes):
    out = folder / "bgr.gds"
    run = generate(sizes, out, folder)
    assert run.returncode == 0, run.stderr
    result = db.Layout()
    result.read(str(out))
    return result


def failed(tmp_path, sizes):
    out = tmp_path / "bgr.gds"
    run = generate(sizes, out, tmp_path)
    assert run.returncode != 0
    assert not out.exists()
    return run.stderr


def patched(tmp_path, name, source=PROVISIONAL, **values):
    """A copy of a sizes file with keys of the entry name set to values, or the entry left out."""
    text = Path(source).read_text()
    start = text.index(f"[{name}]")
    end = text.find("\n\n", start)
    end = len(text) if end < 0 else end
    block = text[start:end]
    for key, value in values.items():
        block, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", block, flags=re.M)
        assert count == 1, f"{name} has no key {key}"
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + (block if values else "") + text[end:])
    return path


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return built_at(tmp_path_factory.mktemp("bgr"), PROVISIONAL)


def copied(layout):
    copy = db.Layout()
    copy.assign(layout)
    return copy


def marked(layout, pattern):
    return [instance for instance in layout.cell("bgr").each_inst()
            if re.fullmatch(pattern, str(instance.property(DEVICE_PROPERTY)))]


def centres(layout, pattern):
    found = [instance.bbox().center() for instance in marked(layout, pattern)]
    assert found, f"no instance is marked as {pattern}"
    return found


def mean(points):
    return sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points)


# common centroid of the diode sets

def check_centroid(layout, first=r"QA_\d+", second=r"QB_\d+"):
    (ax, ay), (bx, by) = mean(centres(layout, first)), mean(centres(layout, second))
    assert abs(ax - bx) <= GRID and abs(ay - by) <= GRID, \
        f"centroids of {first} at ({ax:.1f}, {ay:.1f}) and {second} at ({bx:.1f}, {by:.1f}) are apart"


def moved(layout, name, dx, dy=0):
    copy = copied(layout)
    instance = marked(copy, name)[0]
    instance.transform(db.Trans(dx, dy))
    return copy


def test_diode_sets_share_their_centroid(layout):
    check_centroid(layout)


def test_diode_units_as_many_as_listed(layout):
    assert len(marked(layout, r"QA_\d+")) == 12
    assert len(marked(layout, r"QB_\d+")) == 96
    assert len(marked(layout, r"QD_\d+")) == 46


@pytest.mark.parametrize("name, dx, dy", [("QA_1", 65, 0), ("QA_12", 0, -65), ("QB_1", 7500, 0), ("QB_96", 0, -7910)])
def test_centroid_check_fails_for_one_unit_moved(layout, name, dx, dy):
    with pytest.raises(AssertionError, match="are apart"):
        check_centroid(moved(layout, name, dx, dy))


def test_centroid_check_passes_a_move_within_the_grid_step(layout):
    # one QA unit of twelve moved 55 nm shifts the set's centroid by 4.6 nm
    check_centroid(moved(layout, "QA_1", 55))


def test_centroid_check_fails_without_units(layout):
    bare = copied(layout)
    for instance in marked(bare, r"QA_\d+"):
        instance.delete()
    with pytest.raises(AssertionError, match="no instance"):
        check_centroid(bare)


@pytest.mark.parametrize("rows, columns, count", [(9, 12, 12), (9, 12, 4), (8, 8, 16), (5, 7, 5), (7, 7, 9),
                                                  (4, 6, 2)])
def test_centroid_places_are_symmetric_about_the_centre(rows, columns, count):
    places = matched.centroid_places(rows, columns, count)
    assert len(places) == count
    assert matched.centroid(places) == ((rows - 1) / 2, (columns - 1) / 2)
    rest = {(row, column) for row in range(rows) for column in range(columns)} - places
    assert matched.centroid(rest) == ((rows - 1) / 2, (columns - 1) / 2)


def test_centroid_places_spread_over_the_array():
    places = matched.centroid_places(9, 12, 12)
    assert len({row for row, _ in places}) >= 3 and len({column for _, column in places}) >= 4


def test_odd_count_on_an_even_array_fails():
    with pytest.raises(matched.ArrayError, match="odd count"):
        matched.centroid_places(8, 12, 5)


# dummies

def pitch(values):
    return min(b - a for a, b in zip(values, values[1:]))


def missing_dummies(layout):
    """Sides of the diode units along which a place one pitch outside holds no dummy unit."""
    units = centres(layout, r"Q[AB]_\d+")
    dummies = {(point.x, point.y) for point in centres(layout, r"QD_\d+")}
    xs, ys = sorted({point.x for point in units}), sorted({point.y for point in units})
    step_x, step_y = pitch(xs), pitch(ys)
    sides = {"left": [(xs[0] - step_x, y) for y in ys], "right": [(xs[-1] + step_x, y) for y in ys],
             "bottom": [(x, ys[0] - step_y) for x in xs], "top": [(x, ys[-1] + step_y) for x in xs]}
    return [side for side, places in sides.items() if not all(place in dummies for place in places)]


def test_dummies_on_every_side(layout):
    assert missing_dummies(layout) == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_dummy_check_finds_a_gap_on_each_side(layout, side):
    units = centres(layout, r"Q[AB]_\d+")
    xs, ys = sorted({point.x for point in units}), sorted({point.y for point in units})
    middle_x, middle_y = xs[len(xs) // 2], ys[len(ys) // 2]
    target = {"left": (xs[0], middle_y), "right": (xs[-1], middle_y),
              "bottom": (middle_x, ys[0]), "top": (middle_x, ys[-1])}[side]
    copy = copied(layout)
    step = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[side]
    for instance in marked(copy, r"QD_\d+"):
        centre = instance.bbox().center()
        if (centre.x - target[0]) * step[0] > 0 and step[1] == 0 and centre.y == target[1]:
            instance.delete()
        elif (centre.y - target[1]) * step[1] > 0 and step[0] == 0 and centre.x == target[0]:
            instance.delete()
    assert missing_dummies(copy) == [side]


# input pair

def check_pair(layout, first=r"M1_\d+", second=r"M2_\d+"):
    ours, theirs = centres(layout, first), centres(layout, second)
    assert len({point.y for point in ours + theirs}) == 1, "the units of the input pair are not in one row"
    row = [name for _, name in sorted([(point.x, 0) for point in ours] + [(point.x, 1) for point in theirs])]
    longest = max(len(run.group()) for run in re.finditer(r"0+|1+", "".join(map(str, row))))
    assert longest <= 2, f"{longest} units of one device of the input pair stand side by side"
    (ax, _), (bx, _) = mean(ours), mean(theirs)
    assert abs(ax - bx) <= GRID, f"the input pair's centroids are {abs(ax - bx) / 1000:.3f} um apart"


def test_input_pair_is_interdigitated(layout):
    check_pair(layout)


def swapped(layout, first, second):
    copy = copied(layout)
    a, b = marked(copy, first)[0], marked(copy, second)[0]
    shift = b.bbox().left - a.bbox().left
    a.transform(db.Trans(shift, 0))
    b.transform(db.Trans(-shift, 0))
    return copy


@pytest.mark.parametrize("first, second", [("M1_1", "M2_1"), ("M2_4", "M1_4")])
def test_pair_check_fails_for_two_units_exchanged(layout, first, second):
    with pytest.raises(AssertionError, match="input pair"):
        check_pair(swapped(layout, first, second))


def test_pair_check_fails_for_a_unit_out_of_the_row(layout):
    with pytest.raises(AssertionError, match="not in one row"):
        check_pair(moved(layout, "M1_1", 0, 5))


def test_interdigitated_order():
    assert matched.interdigitated(4) == [0, 1, 1, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("units", [0, 1, 3])
def test_interdigitated_order_needs_an_even_count(units):
    with pytest.raises(matched.ArrayError, match="even number"):
        matched.interdigitated(units)


# ports

def region(layout, number, purpose=0):
    index = layout.find_layer(number, purpose)
    top = layout.cell("bgr")
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def labels(layout):
    found = {}
    top = layout.cell("bgr")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((info.layer, shape.text_pos))
    return found


def check_ports(layout):
    found = labels(layout)
    for port in ("VCC", "GND", "VREF", "IBIAS"):
        assert port in found, f"no label {port} on metal in the top cell"
        for number, point in found[port]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & region(layout, number)).is_empty(), f"{port} lies on no metal of layer {number}"


def test_ports_labelled_on_metal_in_top_cell(layout):
    check_ports(layout)


def test_port_check_fails_without_a_label(layout):
    bare = copied(layout)
    texts = bare.cell("bgr").shapes(bare.find_layer(30, 25))
    for shape in [shape for shape in texts.each() if shape.text_string == "IBIAS"]:
        texts.erase(shape)
    with pytest.raises(AssertionError, match="no label IBIAS"):
        check_ports(bare)


def test_port_check_fails_for_a_label_off_metal(layout):
    bare = copied(layout)
    texts = bare.cell("bgr").shapes(bare.find_layer(30, 25))
    shape = next(shape for shape in texts.each() if shape.text_string == "VREF")
    texts.replace(shape, db.Text("VREF", db.Trans(shape.text_pos.x - 50000, shape.text_pos.y)))
    with pytest.raises(AssertionError, match="VREF lies on no metal"):
        check_ports(bare)


# sizes files that must fail

def test_missing_sizes_file_fails(tmp_path):
    missing = tmp_path / "absent_sizes.toml"
    assert "absent_sizes.toml" in failed(tmp_path, missing)


def test_garbled_sizes_file_fails(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text(PROVISIONAL.read_text().replace("[Rb1]", "[Rb1"))
    assert "sizes.toml" in failed(tmp_path, garbled)


def test_empty_sizes_file_fails(tmp_path):
    empty = tmp_path / "sizes.toml"
    empty.write_text("")
    assert "no devices" in failed(tmp_path, empty)


def test_missing_entry_fails(tmp_path):
    assert "IBIAS" in failed(tmp_path, patched(tmp_path, "MPI"))


@pytest.mark.parametrize("name, key, value", [("M1", "units", 2.5), ("M1", "ng", 0), ("Ra", "w_um", '"wide"'),
                                              ("QA", "units", "true"), ("Cc", "kind", '"cap"'),
                                              ("MPA", "pins", '["na", "pg", "VCC"]')])
def test_garbled_entry_fails(tmp_path, name, key, value):
    assert name in failed(tmp_path, patched(tmp_path, name, **{key: value}))


@pytest.mark.parametrize("units", [45, 47])
def test_dummy_count_just_off_the_ring_fails(tmp_path, units):
    assert "46 dummy units" in failed(tmp_path, patched(tmp_path, "QD", units=units))


def test_odd_pair_units_fail(tmp_path):
    sizes = patched(tmp_path, "M2", source=patched(tmp_path, "M1", units=3), units=3)
    assert "even number" in failed(tmp_path, sizes)


def test_pair_of_unequal_units_fails(tmp_path):
    assert "same w, l, ng and units" in failed(tmp_path, patched(tmp_path, "M2", l_um=3.995))


def test_gate_just_under_the_kit_minimum_fails(tmp_path):
    assert "0.13" in failed(tmp_path, patched(tmp_path, "MS2", l_um=0.125))


def test_resistor_just_under_the_kit_minimum_fails(tmp_path):
    assert "Rb1" in failed(tmp_path, patched(tmp_path, "Rb1", w_um=0.495))


def test_diode_of_more_emitters_fails(tmp_path):
    assert "Nx = 1" in failed(tmp_path, patched(tmp_path, "QA", nx=2))


# the netlist as the device list

NETLIST = ROOT / "tests" / "cases" / "bgr_provisional.spice"


def placed(layout):
    return sorted((str(instance.property(DEVICE_PROPERTY)), str(instance.bbox())) for instance in layout.cell("bgr").each_inst())


def test_netlist_gives_the_same_layout(layout, tmp_path):
    assert placed(built_at(tmp_path, NETLIST)) == placed(layout)


def test_netlist_units_become_entries():
    entries = devices.load(NETLIST, PORTS)
    assert entries["QB"]["units"] == 96 and entries["QB"]["pins"] == ["nq", "nq", "GND", "GND"]
    assert entries["M1"] == {"kind": "sg13_lv_nmos", "pins": ["x1", "na", "tail", "GND"], "w_um": 5.0, "l_um": 4.0,
                             "ng": 1, "units": 4, "names": ["M1_1", "M1_2", "M1_3", "M1_4"]}
    assert entries["Ra"]["w_um"] == 2.0 and "units" not in entries["Ra"]


def netlist_with(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "bgr.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XMS2_1 su na GND GND", "MMS2 su na GND GND", "cannot read the line"),
    ("XRa nb nq GND rppd w=2e-6", "XRa nb nq GND rppd w=2x", "not a number"),
    ("XMPC_1 vcas pg VCC VCC sg13_hv_pmos w=4e-6 l=2e-6 ng=2 m=1", "XMPC_1 vcas pg VCC VCC sg13_hv_pmos w=4e-6 l=2e-6 ng=2 m=2",
     "m = 2"),
    ("XM1_3 x1 na tail GND sg13_lv_nmos w=5e-6", "XM1_3 x1 na tail GND sg13_lv_nmos w=5.01e-6", "differs"),
    ("XCc_1 pg VCC cap_cmim", "XCc_1 pg VCC cap_mim", "no device of the kit"),
    (".subckt bgr VCC GND VREF IBIAS", ".subckt bgr VCC GND IBIAS VREF", "ports"),
    ("XRb1 na GND GND rppd w=1e-6 l=24e-6 m=1 b=0", "XRb1 na GND GND rppd w=1e-6 l=24e-6 m=1 b=1", "b = 1"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.load(netlist_with(tmp_path, old, new), PORTS)


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "bgr.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(devices.DeviceError, match="no .subckt"):
        devices.load(path, PORTS)


def test_netlist_that_fails_in_the_generator_leaves_no_layout(tmp_path):
    assert "cannot read the line" in failed(tmp_path, netlist_with(tmp_path, "XMS2_1 su na GND GND", "MMS2 su na GND GND"))
