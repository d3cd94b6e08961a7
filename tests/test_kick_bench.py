import math
import re
import tomllib
from pathlib import Path

import pytest

from atrel import benches, corners, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kick"
SUPPLY_V = 2.5
LIMIT = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    number, suffix = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower()).groups()
    return float(number) * SCALE[suffix]


def bench(gnd=benches.KICK["gnd"]):
    return benches.kick(gnd=gnd).replace("{vdd}", f"{SUPPLY_V:g}")


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def measured(text, name):
    found = re.findall(rf"^meas tran {name} pp (\S+) from=(\S+) to=(\S+)$", text, re.M)
    assert len(found) == 1, name
    vector, start, stop = found[0]
    return vector, value(start), value(stop)


def with_block(text, block, header=""):
    """The bench with the block and the kit's header after its title line, the rest as rendered."""
    title, _, rest = text.partition("\n")
    return f"{title}\n{header}{block}{rest}"


# deck

def test_package_form_with_twice_the_model_ground():
    text = bench()
    assert element(text, "vvcc") == ["vvcc", "vcc", "board", f"{SUPPLY_V:g}"]
    assert element(text, "lvcc") == ["lvcc", "vcc", "vcc_pad", "1n"]
    assert element(text, "lgnd") == ["lgnd", "board", "0", "0.2n"]
    assert value(element(text, "lgnd")[3]) == pytest.approx(2 * value(benches.PACKAGE["gnd"]))
    assert element(text, "xdut") == ["xdut", "in", "out", "vcc_pad", "0", "lna"]
    assert text.splitlines()[0].startswith("* lna kick:")


def test_ports_are_blocked_into_50_ohm_to_board_ground():
    text = bench()
    assert element(text, "cin")[1:3] == ["pin", "in"] and value(element(text, "cin")[3]) >= 1e-7
    assert element(text, "cout")[1:3] == ["out", "pout"] and value(element(text, "cout")[3]) >= 1e-7
    assert element(text, "rsource")[1:3] == ["pin", "board"] and float(element(text, "rsource")[3]) == 50
    assert element(text, "rload")[1:3] == ["pout", "board"] and float(element(text, "rload")[3]) == 50


def test_kick_is_4_fc_into_rfin_at_2_ns():
    words = element(bench(), "ikick")
    assert words[1:3] == ["board", "in"]
    low, high, delay, rise, fall, top, period = map(value, re.fullmatch(r"pulse\((.*)\)", " ".join(words[3:]))
                                                    .group(1).split())
    assert low == 0 and high == pytest.approx(200e-6)
    assert delay == pytest.approx(2e-9) and period > 6e-9
    assert max(rise, fall) <= 5e-12
    assert high * (top + (rise + fall) / 2) == pytest.approx(4e-15)


def test_transient_resolves_20_ghz_and_ends_at_6_ns():
    words = re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", bench(), re.M)
    assert len(words) == 1
    step, stop, start, largest = map(value, words[0])
    assert stop == pytest.approx(6e-9) and start == 0
    assert largest <= 2e-12 and step <= 2e-12
    # without uic the transient starts from the DC operating point
    assert "uic" not in bench().lower()


def test_windows_and_figure():
    text = bench()
    assert re.findall(r"^let vload = (.*)$", text, re.M) == ["v(pout) - v(board)"]
    assert measured(text, "kick_first_pp_v") == ("vload", pytest.approx(2e-9), pytest.approx(2.5e-9))
    assert measured(text, "kick_last_pp_v") == ("vload", pytest.approx(5.5e-9), pytest.approx(6e-9))
    assert re.findall(r"^\s*let kick_decay = (.*)$", text, re.M) == ["kick_last_pp_v/kick_first_pp_v"]
    assert re.findall(r"^\s*echo kick_decay = (.*)$", text, re.M) == ["$&kick_decay"]


def test_another_ground_changes_only_the_ground_wire():
    plain, other = bench().splitlines(), bench("0.4n").splitlines()
    changed = [(first, second) for first, second in zip(plain, other) if first != second]
    assert len(plain) == len(other)
    assert changed[1:] == [("lgnd board 0 0.2n", "lgnd board 0 0.4n")]
    assert changed[0][0].startswith("* lna kick:")


def test_row_binds_at_every_corner_and_stays_out_of_the_sizing():
    configuration = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    decks = {entry["name"]: entry for entry in configuration["bench"]}
    assert decks["kick"] == {"name": "kick", "deck": "benches/kick.sp", "cell": "lna"}
    rows = [row for row in configuration["spec"] if row["name"] == "kick_decay"]
    assert len(rows) == 1
    row = rows[0]
    assert (row["figure"], row["max"], row["cell"]) == ("kick.kick_decay", LIMIT, "lna") and row["about"]
    assert not {"min", "corners", "samples", "stretch", "at"} & set(row)
    assert "kick_decay" in {row.name for row in corners.own_rows()}
    assert "kick_decay" not in {row.name for row in corners.health_rows()}


# the block before the stability repair, at all_fast

@pytest.fixture(scope="module")
def before_repair(tmp_path_factory):
    point = corners.point("all_fast")
    assert point.sections == {"hbt": "bcs", "res": "bcs", "cap": "bcs", "mos": "ff"}
    assert (point.vdd, point.temp) == (2.5, 27.0)
    netlist = (CASES / "lna_before_stability_repair.spice").read_text()
    header = f"{spice.header(point.sections)}.temp {point.temp:g}\n"
    figures = {}
    for gnd in ("0.2n", "0.4n"):
        text = benches.kick(gnd=gnd).replace("{vdd}", f"{point.vdd:g}")
        figures[gnd] = spice.run(with_block(text, netlist, header), tmp_path_factory.mktemp(f"kick_{gnd}"))
    return figures


def test_block_before_repair_keeps_ringing_with_0_4_nh(before_repair):
    assert before_repair["0.4n"]["kick_decay"] >= 0.9


def test_block_before_repair_gives_a_figure_with_0_2_nh(before_repair):
    assert math.isfinite(before_repair["0.2n"]["kick_decay"])


# series RLC by hand

def ringing(gain=None):
    text = (CASES / "ringing_rlc.sp").read_text()
    if gain is None:
        return text
    assert text.count(" gain=1\n") == 1
    return text.replace(" gain=1\n", f" gain={gain!r}\n")


def hand_decay():
    text = ringing()
    ohms, henries = value(element(text, "rloop")[3]), value(element(text, "lloop")[3])
    settings = benches.KICK
    apart = settings["t_stop"] - settings["window"] - settings["at"]
    assert apart == pytest.approx(3.5e-9)
    return math.exp(-ohms / (2 * henries) * apart)


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    return spice.run(with_block(bench(), ringing()), tmp_path_factory.mktemp("kick_rlc"))


def test_hand_value_is_in_range_and_the_band_catches_a_factor_of_2():
    hand = hand_decay()
    assert 0.05 < hand < 0.5
    for wrong in (2 * hand, hand / 2, 1 / hand):
        assert wrong != pytest.approx(hand, rel=0.2)


def test_ringing_rlc_against_the_hand_value(rlc):
    print(f"kick_decay bench {rlc['kick_decay']:.4f} hand {hand_decay():.4f}")
    assert rlc["kick_decay"] == pytest.approx(hand_decay(), rel=0.2)


# quiet or short runs

def test_quiet_output_prints_no_figure(tmp_path):
    figures = spice.run(with_block(bench(), (CASES / "quiet.sp").read_text()), tmp_path)
    assert figures["kick_first_pp_v"] < benches.KICK["floor_v"]
    assert "kick_decay" not in figures


@pytest.mark.parametrize("share, printed", [(0.95, False), (1.05, True)])
def test_first_window_just_past_the_floor(rlc, tmp_path, share, printed):
    gain = share * benches.KICK["floor_v"] / rlc["kick_first_pp_v"]
    figures = spice.run(with_block(bench(), ringing(gain)), tmp_path)
    assert (figures["kick_first_pp_v"] > benches.KICK["floor_v"]) == printed
    assert ("kick_decay" in figures) == printed
    if printed:
        assert figures["kick_decay"] == pytest.approx(hand_decay(), rel=0.2)


@pytest.mark.parametrize("stop", ["1.9n", "5.8n"])
def test_run_that_stops_short_prints_no_figure(tmp_path, stop):
    # deliberate variant of the bench: ngspice measures a window past the run's end as a swing of zero
    text = bench()
    assert text.count("\ntran 2p 6n 0 2p\n") == 1
    figures = spice.run(with_block(text.replace("\ntran 2p 6n ", f"\ntran 2p {stop} "), ringing()), tmp_path)
    assert "kick_decay" not in figures


def test_unmeasured_first_window_fails(tmp_path):
    text = bench().replace("pp vload from=2n", "pp vnone from=2n")
    with pytest.raises(spice.SimulationError, match="kick_first_pp_v"):
        spice.run(with_block(text, ringing()), tmp_path)
