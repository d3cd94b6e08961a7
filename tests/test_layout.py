import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "atrel" / "layout" / "lna.py"
METALS = {8, 10, 30, 50, 67, 126, 134}
DEVICE_PROPERTY = 1


def generate(sizes, out):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("the klayout program is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        pytest.fail(f"the kit's KLayout folder {kit} is missing; set PDK_ROOT")
    env = dict(os.environ, KLAYOUT_PATH=str(kit))
    return subprocess.run([klayout, "-zz", "-r", str(GENERATOR), "-rd", f"sizes={sizes}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "lna.gds"
    run = generate(ROOT / "design" / "lna" / "sizes.toml", out)
    assert run.returncode == 0, run.stderr
    result = db.Layout()
    result.read(str(out))
    return result


def region(layout, number, purpose=0):
    index = layout.find_layer(number, purpose)
    top = layout.cell("lna")
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def labels(layout):
    found = {}
    top = layout.cell("lna")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((info.layer, shape.text_pos))
    return found


def test_ports_labelled_on_metal_in_top_cell(layout):
    found = labels(layout)
    for port in ("RFIN", "RFOUT", "VCC", "GND"):
        assert port in found, f"no label {port} on metal in the top cell"
        for number, point in found[port]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & region(layout, number)).is_empty(), f"{port} lies on no metal of layer {number}"


def test_input_left_of_output(layout):
    found = labels(layout)
    box = layout.cell("lna").bbox()
    rfin = min(point.x for _, point in found["RFIN"])
    rfout = max(point.x for _, point in found["RFOUT"])
    assert rfin < rfout
    assert rfin - box.left < 5000 and box.right - rfout < 5000


def device_box(layout, name):
    top = layout.cell("lna")
    boxes = [instance.bbox() for instance in top.each_inst() if instance.property(DEVICE_PROPERTY) == name]
    assert boxes, f"no instance is marked as {name}"
    return boxes[0]


def test_q1_inside_closed_substrate_ring(layout):
    device = device_box(layout, "Q1")
    ring = (region(layout, 1) & region(layout, 14) & region(layout, 8)).merged()
    contacts = region(layout, 6)
    closed = None
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if db.Region(inside).covering(db.Region(device)).count() or (db.Region(device) - db.Region(inside)).is_empty():
                closed = polygon, inside.bbox()
    assert closed, "Q1 is not inside a closed ring of p+ active under Metal1"
    polygon, hole = closed
    band = db.Region(polygon)
    sides = [db.Box(hole.left - 5000, hole.bottom, hole.left, hole.top),
             db.Box(hole.right, hole.bottom, hole.right + 5000, hole.top),
             db.Box(hole.left, hole.bottom - 5000, hole.right, hole.bottom),
             db.Box(hole.left, hole.top, hole.right, hole.top + 5000)]
    for side in sides:
        assert not (contacts & band & db.Region(side)).is_empty(), f"no contacts on the ring's side {side}"


def test_missing_sizes_file_fails(tmp_path):
    missing = tmp_path / "absent_sizes.toml"
    run = generate(missing, tmp_path / "lna.gds")
    assert run.returncode != 0
    assert "absent_sizes.toml" in run.stderr
    assert not (tmp_path / "lna.gds").exists()
