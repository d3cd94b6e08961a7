import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from atrel.topology import DEVICES, INPUT_PAIR, PORTS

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


def built(tmp_path_factory, sizes, name):
    out = tmp_path_factory.mktemp(name) / "lna.gds"
    run = generate(sizes, out)
    assert run.returncode == 0, run.stderr
    result = db.Layout()
    result.read(str(out))
    return result


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return built(tmp_path_factory, ROOT / "design" / "lna" / "sizes.toml", "layout")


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


def ring_around(layout, names):
    """The hole of a closed ring of p+ active under Metal1 that holds every named device, with the ring."""
    devices = [device_box(layout, name) for name in names]
    ring = (region(layout, 1) & region(layout, 14) & region(layout, 8)).merged()
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if all((db.Region(device) - inside).is_empty() for device in devices):
                return polygon, inside.bbox()
    return None


def check_ring(layout, names):
    found = ring_around(layout, names)
    assert found, f"{' and '.join(names)} are not inside one closed ring of p+ active under Metal1"
    polygon, hole = found
    band = db.Region(polygon)
    contacts = region(layout, 6)
    sides = [db.Box(hole.left - 5000, hole.bottom, hole.left, hole.top),
             db.Box(hole.right, hole.bottom, hole.right + 5000, hole.top),
             db.Box(hole.left, hole.bottom - 5000, hole.right, hole.bottom),
             db.Box(hole.left, hole.top, hole.right, hole.top + 5000)]
    for side in sides:
        assert not (contacts & band & db.Region(side)).is_empty(), f"no contacts on the ring's side {side}"


def test_input_pair_inside_one_closed_substrate_ring(layout):
    check_ring(layout, INPUT_PAIR)


def test_ring_check_fails_for_a_device_outside_the_ring(layout):
    assert ring_around(layout, INPUT_PAIR + ("Q2",)) is None


def test_emitter_resistor_sits_on_the_input_pair(layout):
    _, hole = ring_around(layout, INPUT_PAIR)
    resistor = device_box(layout, "R2a")
    assert 0 <= resistor.bottom - hole.top < 8000
    assert resistor.left < hole.right and resistor.right > hole.left


def sinks():
    """Each transistor whose emitter net holds only its own rppd to ground, with that rppd."""
    found = []
    for device in DEVICES:
        if device.kind != "npn13G2":
            continue
        emitter = device.pins[2]
        users = [other for other in DEVICES if other is not device and emitter in other.pins]
        if len(users) == 1 and users[0].kind == "rppd" and users[0].pins[:2] == (emitter, "GND"):
            found.append((device.name, users[0].name))
    return found


def shared_bar(layout, resistors):
    """A Metal2 shape that reaches into every named resistor, or None."""
    boxes = [db.Region(device_box(layout, name)) for name in resistors]
    for polygon in region(layout, 10).merged().each():
        shape = db.Region(polygon)
        if all(not (shape & box).is_empty() for box in boxes):
            return polygon
    return None


def check_sinks(layout):
    pairs = sinks()
    assert len(pairs) >= 2, "the topology has fewer than two sinks to mirror"
    for transistor, resistor in pairs:
        device, body = device_box(layout, transistor), device_box(layout, resistor)
        gap = max(device.bottom - body.top, body.bottom - device.top)
        assert 0 <= gap < 8000, f"{resistor} is {gap / 1000} um from {transistor}"
        assert body.left < device.right and body.right > device.left, f"{resistor} is not over {transistor}"
    assert shared_bar(layout, [resistor for _, resistor in pairs]), "the sink resistors share no ground bar"


def test_sink_resistors_sit_on_their_transistors_and_share_one_ground_bar(layout):
    check_sinks(layout)


def test_ground_bar_check_fails_for_a_resistor_outside_the_sinks(layout):
    resistors = [resistor for _, resistor in sinks()]
    assert shared_bar(layout, resistors + ["R6a"]) is None
    assert shared_bar(layout, ["R6a"] + resistors) is None


@pytest.fixture(scope="module")
def varied(tmp_path_factory):
    return built(tmp_path_factory, ROOT / "tests" / "cases" / "sizes_varied.toml", "varied")


def test_varied_sizes_keep_the_ring_and_the_ports(varied):
    check_ring(varied, INPUT_PAIR)
    found = labels(varied)
    assert set(PORTS) <= set(found)


def test_varied_sizes_keep_the_sinks_on_one_ground_bar(varied):
    check_sinks(varied)


def with_cap_unit(tmp_path, side_um):
    text = (ROOT / "tests" / "cases" / "sizes_varied.toml").read_text()
    start = text.index("[C2]")
    end = text.index("\n\n", start)
    block = f"[C2]\nw_um = {side_um}\nl_um = 75.0\nunits = 6"
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def test_cap_unit_past_the_mim_area_limit_fails(tmp_path):
    run = generate(with_cap_unit(tmp_path, 75.01), tmp_path / "lna.gds")
    assert run.returncode != 0
    assert "MIM.g" in run.stderr
    assert not (tmp_path / "lna.gds").exists()


def test_missing_sizes_file_fails(tmp_path):
    missing = tmp_path / "absent_sizes.toml"
    run = generate(missing, tmp_path / "lna.gds")
    assert run.returncode != 0
    assert "absent_sizes.toml" in run.stderr
    assert not (tmp_path / "lna.gds").exists()
