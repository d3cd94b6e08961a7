import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from atrel.layout import parts
from atrel.topology import INPUT_PAIR, MIRRORS, PORTS

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "atrel" / "layout" / "lna.py"
VARIED = ROOT / "tests" / "cases" / "sizes_varied.toml"
TALL_MIXED = ROOT / "tests" / "cases" / "sizes_tall_mixed.toml"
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
    return built_at(tmp_path_factory.mktemp(name), sizes)


def built_at(folder, sizes):
    out = folder / "lna.gds"
    run = generate(sizes, out)
    assert run.returncode == 0, run.stderr
    result = db.Layout()
    result.read(str(out))
    return result


def patched(tmp_path, source, name, **values):
    """A copy of a sizes file with keys of the entry name set to values, or the entry left out without them."""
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


def failed(tmp_path, sizes):
    out = tmp_path / "lna.gds"
    run = generate(sizes, out)
    assert run.returncode != 0
    assert not out.exists()
    return run.stderr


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


def marked(layout, name):
    return [instance for instance in layout.cell("lna").each_inst() if instance.property(DEVICE_PROPERTY) == name]


def spanned(layout, name):
    span = db.Box()
    for instance in marked(layout, name):
        span += instance.bbox()
    return span


def units(layout, name):
    """Gate count, gate lengths and total width in um of every instance marked as name."""
    poly, active = layout.find_layer(5, 0), layout.find_layer(1, 0)
    found = []
    for instance in marked(layout, name):
        cell = layout.cell(instance.cell_index)
        gates = (db.Region(cell.begin_shapes_rec(poly)) & db.Region(cell.begin_shapes_rec(active))).merged()
        boxes = [gate.bbox() for gate in gates.each()]
        found.append((len(boxes), {box.width() / 1000 for box in boxes}, sum(box.height() for box in boxes) / 1000))
    return found


def check_mirrors(layout, sizes_path):
    sizes = tomllib.loads(Path(sizes_path).read_text())
    for reference, outputs in MIRRORS.values():
        for name in (reference,) + outputs:
            entry = sizes[name]
            drawn = units(layout, name)
            assert len(drawn) == entry["units"], f"{name}: {len(drawn)} units drawn for {entry['units']}"
            for gates, lengths, width in drawn:
                assert gates == entry["ng"], f"{name}: {gates} gates for ng = {entry['ng']}"
                assert all(abs(length - entry["l_um"]) < 0.001 for length in lengths), \
                    f"{name}: gate lengths {lengths} for l = {entry['l_um']}"
                assert abs(width - entry["w_um"]) < 0.01, f"{name}: {width} um wide for w = {entry['w_um']}"


def mean_distance(layout, name, other):
    ours = [instance.bbox().center() for instance in marked(layout, name)]
    theirs = [instance.bbox().center() for instance in marked(layout, other)]
    return sum(a.distance(b) for a in ours for b in theirs) / (len(ours) * len(theirs))


def check_taps(layout):
    """Every mirror unit has a contacted p+ tap within 1 um above or below its active area."""
    contacts = region(layout, 6) & region(layout, 1) & region(layout, 14) & region(layout, 8)
    for reference, outputs in MIRRORS.values():
        for name in (reference,) + outputs:
            for instance in marked(layout, name):
                near = db.Region(instance.bbox().enlarged(0, 1000))
                assert not (contacts & near).is_empty(), f"a unit of {name} at {instance.bbox()} has no tap beside it"


def test_mirror_units_follow_the_sizes(layout):
    check_mirrors(layout, ROOT / "design" / "lna" / "sizes.toml")


def test_mirror_check_fails_for_another_unit_count(layout, tmp_path):
    sizes = patched(tmp_path, ROOT / "design" / "lna" / "sizes.toml", "Ms4", units=44)
    with pytest.raises(AssertionError, match="Ms4"):
        check_mirrors(layout, sizes)


def test_reference_sits_among_its_outputs(layout):
    for reference, outputs in MIRRORS.values():
        inside = spanned(layout, reference).center()
        for name in outputs:
            assert spanned(layout, name).contains(inside), f"{reference} is not among the units of {name}"


def test_every_mirror_unit_has_a_tap(layout):
    check_taps(layout)


def without_layer(layout, layer):
    bare = db.Layout()
    bare.assign(layout)
    bare.cell("lna").shapes(bare.find_layer(layer, 0)).clear()
    return bare


def test_tap_check_fails_without_the_taps(layout):
    with pytest.raises(AssertionError, match="no tap"):
        check_taps(without_layer(layout, 14))


# the kit's LU.b, read for each part of a shape: every point of N+Activ in PWell lies within 20 um of a
# p+ tie in PWell. N+Activ is Activ under neither pSD nor nSD:block, PWell is all that is neither NWell
# nor PWell:block.
LATCHUP_REACH_UM = 20.0


def far_from_ties(layout):
    """The parts of N+Activ in PWell further than the latch-up reach from every p+ tie, as boxes in um."""
    top = layout.cell("lna")
    if top is None or layout.find_layer(1, 0) is None:
        raise AssertionError("the layout has no cell lna with an Activ layer to judge")
    well = db.Region(top.bbox()) - region(layout, 31) - region(layout, 46, 21)
    activ = region(layout, 1)
    n_activ = (activ - region(layout, 14) - region(layout, 7, 21)) & well
    if n_activ.is_empty():
        raise AssertionError("the layout has no N+Activ in PWell to judge")
    ties = (activ & region(layout, 14)) & well
    # a circle of 64 corners lies inside the true one, so the reach drawn is at most 25 nm short
    reach = round(LATCHUP_REACH_UM / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (n_activ - ties.minkowski_sum(circle)).merged().each()]


def check_latchup_ties(layout):
    far = far_from_ties(layout)
    assert not far, f"{len(far)} parts of N+Activ lie further than {LATCHUP_REACH_UM} um from a p+ tie: " + \
        ", ".join(f"({box.center().x:.2f}, {box.center().y:.2f})" for box in far[:4])


def test_every_part_of_n_activ_lies_within_reach_of_a_tie(layout):
    check_latchup_ties(layout)


def tie_columns(layout):
    """The mirrors' tie columns: Activ in the top cell, a tie wide and taller than 10 um."""
    top = layout.cell("lna")
    index = layout.find_layer(1, 0)
    return [shape for shape in top.shapes(index).each()
            if shape.bbox().width() == parts.TIE and shape.bbox().height() > 10000]


def test_both_mirrors_have_tie_columns_and_the_wide_sink_one_inside(layout):
    # Ms1's row takes ties at its two ends, Ms4's row of 60 um units at its ends and one between groups
    assert len(tie_columns(layout)) == 5


def without_ties(layout):
    bare = db.Layout()
    bare.assign(layout)
    shapes = bare.cell("lna").shapes(bare.find_layer(1, 0))
    for shape in tie_columns(bare):
        shapes.erase(shape)
    return bare


def test_latchup_check_fails_without_the_tie_columns(layout):
    with pytest.raises(AssertionError, match="further than 20.0 um"):
        check_latchup_ties(without_ties(layout))


def plain_layout(gap_um, tie=True):
    """A cell lna with a 2 um by 60 um N+Activ and a p+ tie to its right, both in PWell, whose near edge
    lies gap_um from the N+Activ's far edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna")
    activ, psd = layout.layer(1, 0), layout.layer(14, 0)
    top.shapes(activ).insert(db.DBox(0, 0, 2, 60))
    if tie:
        top.shapes(activ).insert(db.DBox(gap_um, -10, gap_um + 0.4, 70))
        top.shapes(psd).insert(db.DBox(gap_um - 0.08, -10.08, gap_um + 0.48, 70.08))
    return layout


def test_n_activ_just_past_the_reach_fails():
    with pytest.raises(AssertionError, match="1 parts of N\\+Activ"):
        check_latchup_ties(plain_layout(20.05))


def test_n_activ_just_inside_the_reach_passes():
    check_latchup_ties(plain_layout(19.95))


def test_latchup_check_fails_with_all_n_activ_under_nwell():
    layout = plain_layout(30)
    layout.cell("lna").shapes(layout.layer(31, 0)).insert(db.DBox(-1, -1, 3, 61))
    with pytest.raises(AssertionError, match="no N\\+Activ in PWell"):
        check_latchup_ties(layout)


def test_latchup_check_fails_without_any_tie():
    with pytest.raises(AssertionError, match="further than"):
        check_latchup_ties(plain_layout(5, tie=False))


def test_latchup_check_fails_without_activ():
    with pytest.raises(AssertionError, match="no cell lna with an Activ layer"):
        check_latchup_ties(db.Layout())


def test_latchup_check_fails_for_a_cell_of_another_name():
    layout = plain_layout(5)
    layout.rename_cell(layout.cell("lna").cell_index(), "other")
    with pytest.raises(AssertionError, match="no cell lna"):
        check_latchup_ties(layout)


def test_ties_spread_evenly_over_the_fewest_stretches():
    # slot 2 um, extent 2 um, gap 0.4 um: a stretch of 17 columns spans 16 slots, one extent and two gaps,
    # 34.8 um, within the 36 um between ties that TIE_REACH allows, and a stretch of 18 spans 36.8 um
    assert parts.tie_columns(17, 2000, 2000, 400) == []
    assert parts.tie_columns(18, 2000, 2000, 400) == [9]
    assert parts.tie_columns(35, 2000, 2000, 400) == [12, 23]


def test_group_just_narrow_enough_takes_a_tie_on_each_side():
    assert parts.tie_columns(4, 2000, 35200, 400) == [1, 2, 3]


def test_group_just_too_wide_for_two_ties_fails():
    with pytest.raises(ValueError, match="no room for tie columns"):
        parts.tie_columns(4, 2000, 35205, 400)


@pytest.fixture(scope="module")
def varied(tmp_path_factory):
    return built(tmp_path_factory, VARIED, "varied")


def test_varied_sizes_keep_the_ring_and_the_ports(varied):
    check_ring(varied, INPUT_PAIR)
    found = labels(varied)
    assert set(PORTS) <= set(found)


def test_varied_sizes_keep_the_mirror_units(varied):
    check_mirrors(varied, VARIED)
    check_taps(varied)
    check_latchup_ties(varied)


def test_cap_unit_past_the_mim_area_limit_fails(tmp_path):
    assert "MIM.g" in failed(tmp_path, patched(tmp_path, VARIED, "C2", w_um=75.01))


def test_changed_unit_counts_give_those_counts(tmp_path):
    sizes = patched(tmp_path, VARIED, "Ms4", units=46)
    sizes = patched(tmp_path, sizes, "Mf4", units=5)
    drawn = built_at(tmp_path, sizes)
    check_mirrors(drawn, sizes)


@pytest.mark.parametrize("shunt_units, sink_units", [(4, 30), (40, 6)])
def test_output_of_fewer_units_sits_nearer_the_reference(tmp_path, shunt_units, sink_units):
    sizes = patched(tmp_path, VARIED, "Mf4", units=shunt_units)
    sizes = patched(tmp_path, sizes, "Ms4", units=sink_units)
    drawn = built_at(tmp_path, sizes)
    shunt, sink = mean_distance(drawn, "Mr4", "Mf4"), mean_distance(drawn, "Mr4", "Ms4")
    assert (shunt < sink) == (shunt_units < sink_units)


def test_missing_mirror_entry_fails(tmp_path):
    assert "Mf4" in failed(tmp_path, patched(tmp_path, VARIED, "Mf4"))


@pytest.mark.parametrize("key, value", [("units", 2.5), ("units", 0), ("ng", 0), ("units", '"many"')])
def test_garbled_mirror_entry_fails(tmp_path, key, value):
    assert "Ms1" in failed(tmp_path, patched(tmp_path, VARIED, "Ms1", **{key: value}))


def test_finger_just_under_the_minimum_fails(tmp_path):
    message = failed(tmp_path, patched(tmp_path, VARIED, "Ms4", w_um=4.49, ng=6))
    assert "Ms4" in message and "finger" in message


def test_finger_at_the_minimum_is_drawn(tmp_path):
    sizes = patched(tmp_path, VARIED, "Ms4", w_um=4.5, ng=6)
    check_mirrors(built_at(tmp_path, sizes), sizes)


def test_gate_just_under_the_kit_minimum_fails(tmp_path):
    message = failed(tmp_path, patched(tmp_path, VARIED, "Mf4", l_um=0.125))
    assert "Mf4" in message and "0.13" in message


def test_missing_sizes_file_fails(tmp_path):
    missing = tmp_path / "absent_sizes.toml"
    run = generate(missing, tmp_path / "lna.gds")
    assert run.returncode != 0
    assert "absent_sizes.toml" in run.stderr
    assert not (tmp_path / "lna.gds").exists()


# Magic's input rules close gaps of up to 0.22 um between Via1 cuts, and rule V1.b1 counts cuts closer
# than 0.29 um in both directions as an array
MERGED = 110
ARRAY = 145


def cut_groups(cuts, reach):
    return list(db.Region([box for _, box in cuts]).sized(reach).merged().each())


def lines_across(cuts, group):
    inside = [box for _, box in cuts if db.Region(group).interacting(db.Region(box)).count()]
    return len({box.left for box in inside}), len({box.bottom for box in inside})


@pytest.mark.parametrize("width, height", [(20000, 4000), (4000, 20000)])
def test_cuts_stand_in_bars_along_the_longer_side(width, height):
    cuts = parts.cut_array("Via1", db.Box(0, 0, width, height))
    bars = cut_groups(cuts, MERGED)
    assert len(bars) == 3
    for bar in bars:
        box = bar.bbox()
        assert (box.width() > box.height()) == (width > height)


@pytest.mark.parametrize("width, height", [(20000, 4000), (4000, 20000), (20000, 20000)])
def test_bars_never_form_an_array(width, height):
    cuts = parts.cut_array("Via1", db.Box(0, 0, width, height))
    for group in cut_groups(cuts, ARRAY):
        columns, rows = lines_across(cuts, group)
        assert min(columns, rows) <= 3


def test_area_just_wide_enough_for_a_bar_merges():
    cuts = parts.cut_array("Via1", db.Box(0, 0, 490, 4000))
    assert len(cut_groups(cuts, MERGED)) == 1


def test_area_just_too_narrow_for_a_bar_falls_back_to_an_array():
    cuts = parts.cut_array("Via1", db.Box(0, 0, 485, 4000))
    assert len(cuts) > 1
    assert len(cut_groups(cuts, MERGED)) == len(cuts)


def test_area_without_room_for_a_cut_fails():
    with pytest.raises(ValueError, match="no room for Via1"):
        parts.cut_array("Via1", db.Box(0, 0, 200, 200))


def unit_actives(layout, names):
    active = layout.find_layer(1, 0)
    found = []
    for name in names:
        for instance in marked(layout, name):
            cell = layout.cell(instance.cell_index)
            found.append((name, db.Region(cell.begin_shapes_rec(active)).transformed(instance.cplx_trans)))
    return found


def lonely_units(layout, names):
    """Units whose active area touches no other unit's."""
    actives = unit_actives(layout, names)
    lonely = []
    for index, (name, region) in enumerate(actives):
        others = [other for position, (_, other) in enumerate(actives) if position != index]
        if not any(region.interacting(other).count() for other in others):
            lonely.append(name)
    return lonely


def test_units_of_one_shape_share_diffusion(layout):
    for reference, outputs in MIRRORS.values():
        assert lonely_units(layout, (reference,) + outputs) == []


def test_share_check_finds_units_apart(varied):
    for reference, outputs in MIRRORS.values():
        names = (reference,) + outputs
        assert len(lonely_units(varied, names)) == sum(len(marked(varied, name)) for name in names)


def test_each_drain_strip_rises_on_one_bar(layout):
    strips, cuts = layout.find_layer(8, 0), layout.find_layer(19, 0)
    top = layout.cell("lna")
    via = db.Region(top.begin_shapes_rec(cuts))
    for name in ("Ms4", "Mf4", "Ms1"):
        for instance in marked(layout, name):
            cell = layout.cell(instance.cell_index)
            drain = sorted((box.bbox() for box in db.Region(cell.begin_shapes_rec(strips)).each()),
                           key=lambda box: box.left)[1]
            over = via & db.Region(drain.transformed(instance.cplx_trans).enlarged(200, 0))
            assert over.sized(MERGED).merged().count() == 1, f"a drain of {name} rises on more than one bar"


@pytest.fixture(scope="module")
def tall_mixed(tmp_path_factory):
    return built(tmp_path_factory, TALL_MIXED, "tall_mixed")


def test_tall_units_of_several_shapes_keep_the_mirror_units(tall_mixed):
    check_mirrors(tall_mixed, TALL_MIXED)
    check_taps(tall_mixed)
    check_latchup_ties(tall_mixed)
    for reference, outputs in MIRRORS.values():
        names = (reference,) + outputs
        assert len(lonely_units(tall_mixed, names)) == sum(len(marked(tall_mixed, name)) for name in names)


def label_shape(layout, net, number):
    """The merged polygon of layer number under the label net."""
    point = next(point for layer, point in labels(layout)[net] if layer == number)
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return region(layout, number).merged().interacting(probe)


def load_leads(layout):
    """R7's Metal2 leads where they leave the upper row, as boxes just below it."""
    device = device_box(layout, "R7")
    leads = region(layout, 10).merged().interacting(db.Region(device))
    band = db.Region(db.Box(device.left - 100000, -1000, device.right + 100000, 0))
    return [polygon.bbox() for polygon in (leads & band).each()]


def check_load_leads(layout, sizes_path):
    rail = label_shape(layout, "VCC", 134).bbox().height()
    wanted = max(rail, round(tomllib.loads(Path(sizes_path).read_text())["R7"]["w_um"] * 1000))
    leads = load_leads(layout)
    assert len(leads) == 2, f"R7 has {len(leads)} Metal2 leads below the upper row, not 2"
    for lead in leads:
        assert lead.width() >= wanted, f"a lead of R7 is {lead.width() / 1000} um wide, less than {wanted / 1000} um"


def test_output_load_leads_are_as_wide_as_the_rail(layout):
    check_load_leads(layout, ROOT / "design" / "lna" / "sizes.toml")


def test_lead_check_fails_for_a_2_um_stub(layout):
    narrowed = db.Layout()
    narrowed.assign(layout)
    lead = min(load_leads(narrowed), key=lambda box: box.left)
    shapes = narrowed.cell("lna").shapes(narrowed.find_layer(10, 0))
    kept = db.Region(shapes) - db.Region(db.Box(lead.left + 2000, lead.bottom, lead.right, lead.top))
    shapes.clear()
    shapes.insert(kept)
    with pytest.raises(AssertionError, match="R7 is 2.0 um wide"):
        check_load_leads(narrowed, ROOT / "design" / "lna" / "sizes.toml")


def test_output_load_wider_than_the_rail_gets_leads_of_its_width(tmp_path):
    sizes = patched(tmp_path, ROOT / "design" / "lna" / "sizes.toml", "R7", w_um=12.0, l_um=4.38)
    check_load_leads(built_at(tmp_path, sizes), sizes)


def check_output_strap(layout):
    track = label_shape(layout, "RFOUT", 30)
    port = next(point for layer, point in labels(layout)["RFOUT"] if layer == 30)
    landings = region(layout, 29) & track
    lead = next(box for box in load_leads(layout)
                if not (region(layout, 10).merged().interacting(db.Region(box)) & landings).is_empty())
    # the e4b strap crosses the track on its way down from the R6a landing, so only TopMetal1 that lies
    # wholly over the track counts
    strap = region(layout, 126).merged().inside(track)
    assert strap.count() == 1, f"the RFOUT track carries {strap.count()} pieces of TopMetal1, not 1"
    span = strap.bbox()
    assert span.left <= lead.right and span.right >= port.x - 5000, f"TopMetal1 over the RFOUT track spans only {span}"
    cuts = region(layout, 125) & strap
    for x0, x1 in ((lead.left, lead.right), (span.right - 5000, span.right)):
        assert not (cuts & db.Region(db.Box(x0, span.bottom, x1, span.top))).is_empty(), \
            f"no TopVia1 ties the RFOUT strap down between x = {x0} and {x1}"


def test_output_track_doubled_from_the_load_to_the_port(layout):
    check_output_strap(layout)


def test_strap_check_fails_without_the_strap(layout):
    with pytest.raises(AssertionError, match="0 pieces of TopMetal1"):
        check_output_strap(without_layer(layout, 126))


# TM1.b, space or notch, measured as the kit's deck does
TOP_METAL1_SPACE = 1640


def top_metal1_too_close(layout):
    return [pair.bbox() for pair in region(layout, 126).merged().space_check(TOP_METAL1_SPACE).each()]


def test_top_metal1_keeps_its_space(layout):
    assert top_metal1_too_close(layout) == []


def test_varied_sizes_keep_the_top_metal1_space(varied, tall_mixed):
    assert top_metal1_too_close(varied) == []
    assert top_metal1_too_close(tall_mixed) == []


def with_slit_riser(layout, gap):
    """A copy with a plate below a crossing, gap apart and bridged by two strips, right of the cell."""
    copy = db.Layout()
    copy.assign(layout)
    left = copy.cell("lna").bbox().right + 10000
    shapes = copy.cell("lna").shapes(copy.find_layer(126, 0))
    shapes.insert(db.Box(left, 0, left + 43000, 20000))
    shapes.insert(db.Box(left, 20000 + gap, left + 43000, 23000 + gap))
    for x in (left, left + 23000):
        shapes.insert(db.Box(x, 0, x + 20000, 23000 + gap))
    return copy


def test_notch_just_under_the_space_is_found(layout):
    assert len(top_metal1_too_close(with_slit_riser(layout, 1635))) == 1


def test_notch_at_the_space_passes(layout):
    assert top_metal1_too_close(with_slit_riser(layout, 1640)) == []


# the sink strap is never narrower than a WIDE track less its two insets
SINK_STRAP_WIDTH = 4600
# a ground column counts as at an end of the Ms4 array within this reach of the end
END_REACH = 10000


def edited(layout, number, removed=(), added=()):
    copy = db.Layout()
    copy.assign(layout)
    shapes = copy.cell("lna").shapes(copy.find_layer(number, 0))
    kept = (db.Region(shapes) - db.Region(list(removed))) + db.Region(list(added))
    shapes.clear()
    shapes.insert(kept)
    return copy


def sink_strap(layout):
    """TopMetal1 of the R6a landing below R6a and above the Ms4 array, with the TopVia1 over the array."""
    resistor, array = device_box(layout, "R6a"), spanned(layout, "Ms4")
    assert not array.empty(), "no instance is marked as Ms4"
    landing = region(layout, 126).merged().interacting(db.Region(resistor))
    strap = landing & db.Region(db.Box(array.left - 100000, array.top, resistor.right + 100000, resistor.bottom))
    assert not strap.is_empty(), "no TopMetal1 strap runs from the R6a landing towards Ms4"
    ties = region(layout, 125) & strap & db.Region(db.Box(array.left, array.top, array.right, resistor.bottom))
    return strap, ties


def check_sink_strap(layout):
    strap, ties = sink_strap(layout)
    narrow = [pair.distance() for pair in strap.width_check(SINK_STRAP_WIDTH).each()]
    assert not narrow, f"the e4b strap narrows to {min(narrow) / 1000} um"
    assert not ties.is_empty(), "no TopVia1 ties the e4b strap down over Ms4"


def test_sink_strap_runs_from_the_landing_over_the_ms4_risers(layout):
    check_sink_strap(layout)


def test_sink_strap_check_fails_without_top_metal1(layout):
    with pytest.raises(AssertionError, match="no TopMetal1 strap"):
        check_sink_strap(without_layer(layout, 126))


def test_sink_strap_check_fails_without_its_ties(layout):
    with pytest.raises(AssertionError, match="no TopVia1"):
        check_sink_strap(without_layer(layout, 125))


def with_necks(layout, necks):
    """A copy whose e4b strap keeps only the given heights of TopMetal1 at points along its horizontal run."""
    strap, _ = sink_strap(layout)
    run = max((polygon.bbox() for polygon in strap.each()), key=lambda box: box.width())
    cuts = []
    for index, neck in enumerate(necks):
        x = run.left + (index + 1) * run.width() // (len(necks) + 1)
        cuts.append(db.Box(x, run.bottom + neck, x + 2000, run.top + 1000))
    return edited(layout, 126, removed=cuts)


@pytest.mark.parametrize("necks", [(4595, 4800), (4800, 4595)])
def test_neck_just_under_the_strap_width_is_found(layout, necks):
    with pytest.raises(AssertionError, match="narrows to 4.595 um"):
        check_sink_strap(with_necks(layout, necks))


def test_neck_at_the_strap_width_passes(layout):
    check_sink_strap(with_necks(layout, (4600, 4800)))


def ground_rail(layout):
    """The y range of the TopMetal2 rail under the GND label."""
    point = next((point for layer, point in labels(layout).get("GND", []) if layer == 134), None)
    assert point is not None, "no GND label on TopMetal2"
    line = db.Region(db.Box(point.x - 1, point.y - 100000, point.x + 1, point.y + 100000))
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    rail = (region(layout, 134).merged() & line).interacting(probe).bbox()
    return rail.bottom, rail.top


def check_ground_ends(layout):
    """TopMetal1 tied to the ground rail by TopVia2 crosses from the Ms4 array to the rail near both ends
    of the array, and covers the array's far edge, where its ground bar runs."""
    array = spanned(layout, "Ms4")
    assert not array.empty(), "no instance is marked as Ms4"
    bottom, top = ground_rail(layout)
    cell = layout.cell("lna").bbox()
    ground = region(layout, 126).merged().interacting(region(layout, 133) & db.Region(db.Box(cell.left, bottom,
                                                                                            cell.right, top)))
    for side, x in (("left", array.left), ("right", array.right)):
        window = db.Region(db.Box(x - END_REACH, array.top, x + END_REACH, bottom))
        crossing = [piece.bbox() for piece in (ground & window).merged().each()]
        assert any(box.bottom <= array.top and box.top >= bottom for box in crossing), \
            f"no TopMetal1 joins the ground rail to the {side} end of Ms4"
    far = (ground & db.Region(db.Box(array.left, array.bottom - 5000, array.right, array.bottom))).merged()
    assert any(piece.bbox().width() == array.width() for piece in far.each()), \
        "no TopMetal1 runs along the far edge of the Ms4 array"


def test_ground_reaches_both_ends_of_the_ms4_array(layout):
    check_ground_ends(layout)


@pytest.mark.parametrize("side", ["left", "right"])
def test_ground_check_fails_without_one_end(layout, side):
    array = spanned(layout, "Ms4")
    x = array.left if side == "left" else array.right
    bottom, _ = ground_rail(layout)
    cut = db.Box(x - END_REACH, bottom - 3000, x + END_REACH, bottom - 1000)
    with pytest.raises(AssertionError, match=f"the {side} end of Ms4"):
        check_ground_ends(edited(layout, 126, removed=[cut]))


def with_left_column_moved(layout, offset):
    """A copy whose left ground crossing is cut, with a TopMetal1 bar on the rail that ends offset beyond
    END_REACH to the left of the Ms4 array."""
    array = spanned(layout, "Ms4")
    bottom, top = ground_rail(layout)
    cut = db.Box(array.left - END_REACH + 100, bottom - 3000, array.left + END_REACH, bottom - 1000)
    right = array.left - END_REACH - offset
    copy = edited(layout, 126, removed=[cut], added=[db.Box(right - 2000, array.top, right, top)])
    return edited(copy, 133, added=[db.Box(right - 1500, bottom + 500, right - 600, bottom + 1400)])


def test_ground_column_just_past_the_end_reach_is_missed(layout):
    with pytest.raises(AssertionError, match="the left end of Ms4"):
        check_ground_ends(with_left_column_moved(layout, 5))


def test_ground_column_just_inside_the_end_reach_counts(layout):
    check_ground_ends(with_left_column_moved(layout, -5))


def test_ground_check_fails_for_a_gap_in_the_far_band(layout):
    array = spanned(layout, "Ms4")
    x = array.center().x
    with pytest.raises(AssertionError, match="far edge"):
        check_ground_ends(edited(layout, 126, removed=[db.Box(x, array.bottom - 6000, x + 5, array.bottom + 1000)]))


def test_ground_check_fails_without_the_rail_label(layout):
    bare = db.Layout()
    bare.assign(layout)
    bare.cell("lna").shapes(bare.find_layer(134, 25)).clear()
    with pytest.raises(AssertionError, match="no GND label"):
        check_ground_ends(bare)


@pytest.mark.parametrize("check", [check_sink_strap, check_ground_ends])
def test_sink_checks_fail_without_the_ms4_array(layout, check):
    bare = db.Layout()
    bare.assign(layout)
    top = bare.cell("lna")
    for instance in [instance for instance in top.each_inst() if instance.property(DEVICE_PROPERTY) == "Ms4"]:
        instance.delete()
    with pytest.raises(AssertionError, match="no instance is marked as Ms4"):
        check(bare)
