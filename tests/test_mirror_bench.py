import math
from pathlib import Path

import pytest

from atrel import benches, netlist, sizes as sizes_module, spice
from atrel.benches import MIRROR, BenchError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_V = 2.5
LIMIT_PCT = 2.0


def block():
    return netlist.subcircuit(sizes_module.load(ROOT / "design" / "lna" / "sizes.toml"))


def run(text, bench, folder, title):
    return spice.run(f"* {title}\n{spice.header()}{text}{bench}", folder)


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    text, bench = benches.mirror_decks(block(), SUPPLY_V)
    feed = run(text, bench, tmp_path_factory.mktemp("feed"), "reference feed at tt")
    text, bench = benches.mirror_decks(block(), SUPPLY_V, feed["feed_a"])
    folder = tmp_path_factory.mktemp("sweep")
    figures = run(text, bench, folder, "ideal reference over temperature")
    points = benches.read_sweep(folder / MIRROR["data"])
    return feed["feed_a"], figures, points


def test_q1_current_with_an_ideal_reference_stays_within_2_pct(sweep):
    amps, figures, points = sweep
    expected = round((MIRROR["last_c"] - MIRROR["first_c"]) / MIRROR["step_c"]) + 1
    assert figures["mirror_points"] == expected == len(points)
    assert points[0][0] == MIRROR["first_c"] and points[-1][0] == MIRROR["last_c"]
    assert 50e-6 < amps < 1e-3
    largest, drift = benches.deviation_pct(points)
    at_27 = dict(points)[MIRROR["reference_c"]]
    print(f"feed {amps * 1e6:.2f} uA, Q1 emitter current {at_27 * 1e3:.4f} mA at 27 C, "
          f"largest departure {largest:.2f} %, greatest minus least {drift:.2f} %")
    assert largest < LIMIT_PCT


def test_ideal_reference_keeps_the_operating_point(sweep, tmp_path):
    # the ideal source carries the feed's own current, so at 27 C Q1 sits where the block puts it
    amps, _, points = sweep
    text = block()
    bench = "\n".join([f"vvcc vcc 0 {SUPPLY_V:g}", "xdut in out vcc 0 lna", ".control", "op",
                       "let ie = -(@q.xdut.xq1.qnpn13g2[ie] + @q.xdut.xq1b.qnpn13g2[ie])", "echo ie_a = $&ie",
                       ".endc", ".end", ""])
    figures = run(text, bench, tmp_path, "block with its own feed")
    assert dict(points)[MIRROR["reference_c"]] == pytest.approx(figures["ie_a"], rel=1e-4)


def test_feed_is_replaced_by_the_ideal_source():
    text, bench = benches.mirror_decks(block(), SUPPLY_V, 160e-6)
    assert "xRr1 " not in text and "irr1 vq g1 dc 0.00016" in text.splitlines()
    assert "dc temp -40 125 1" in bench.splitlines()
    text, bench = benches.mirror_decks(block(), SUPPLY_V)
    assert "xRr1 vq rr1_sense " in text and "vrr1_sense rr1_sense g1 0" in text.splitlines()


def test_block_without_the_feed():
    text = "\n".join(line for line in block().splitlines() if not line.startswith("xRr1 "))
    with pytest.raises(BenchError, match="0 instances of Rr1"):
        benches.mirror_decks(text, SUPPLY_V)


def test_feed_on_other_nets():
    text = block().replace("xRr1 vq g1 ", "xRr1 g1 vq ")
    with pytest.raises(BenchError, match="not connected from vq to g1"):
        benches.mirror_decks(text, SUPPLY_V, 160e-6)


@pytest.mark.parametrize("amps", [0.0, -1e-4, float("nan"), "160u", True])
def test_reference_current_must_be_a_positive_number(amps):
    with pytest.raises(BenchError, match="positive number"):
        benches.mirror_decks(block(), SUPPLY_V, amps)


# departure from the value at 27 C

@pytest.mark.parametrize("cold, hot, largest", [(0.97, 1.01, 3.0), (0.99, 1.03, 3.0), (1.015, 0.985, 1.5)])
def test_largest_departure_either_side(cold, hot, largest):
    points = [(-40.0, cold), (27.0, 1.0), (125.0, hot)]
    assert benches.deviation_pct(points)[0] == pytest.approx(largest)
    assert benches.deviation_pct(points)[1] == pytest.approx(abs(hot - cold) * 100)


def test_departure_just_past_two_percent():
    assert benches.deviation_pct([(-40.0, 1.0201e-3), (27.0, 1e-3), (125.0, 1e-3)])[0] > LIMIT_PCT
    assert benches.deviation_pct([(-40.0, 1.0199e-3), (27.0, 1e-3), (125.0, 1e-3)])[0] < LIMIT_PCT


@pytest.mark.parametrize("points, message", [
    ([(-40.0, 1.0), (125.0, 1.0)], "0 points at 27 C"),
    ([(27.0, 1.0), (27.0, 1.1), (125.0, 1.0)], "2 points at 27 C"),
    ([(-40.0, 1.0), (27.0, 0.0), (125.0, 1.0)], "expected a positive value"),
    ([(-40.0, 1.0), (27.0, math.nan), (125.0, 1.0)], "expected a positive value"),
])
def test_departure_needs_a_positive_value_at_27_c(points, message):
    with pytest.raises(BenchError, match=message):
        benches.deviation_pct(points)


# sweep data

def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "mirror.dat"
    path.write_text(" -4.00000000e+01  1.89249151e-03 \n 2.70000000e+01  1.92247170e-03 \n")
    assert benches.read_sweep(path) == [(-40.0, 1.89249151e-03), (27.0, 1.92247170e-03)]


@pytest.mark.parametrize("text, message", [
    ("-40 1e-3\n27 1e-3 5\n", r":2: expected a temperature and a current"),
    ("-40 1e-3\n27 high\n", r":2: expected a temperature and a current"),
    ("-40 1e-3\n27 nan\n", r":2: not a finite number"),
    ("27 1e-3\n", "1 points"),
    ("", "0 points"),
])
def test_garbled_sweep_file(tmp_path, text, message):
    path = tmp_path / "mirror.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        benches.read_sweep(path)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        benches.read_sweep(tmp_path / "mirror.dat")
