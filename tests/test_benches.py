import math
import tomllib
from pathlib import Path

import pytest

from atrel import benches, spice
from atrel.measure import p1db
from atrel.topology import DEVICES, INPUT_PAIR, INPUT_SINK

ROOT = Path(__file__).resolve().parent.parent

LOSS = 2.0
SUPPLY_V = 2.5
TEMPERATURES = (125, -40, 27)


def pad(loss, z0=50.0):
    k = math.sqrt(loss)
    series = z0 * (k - 1) / (k + 1)
    shunt = 2 * z0 * k / (k * k - 1)
    return "\n".join([".subckt lna RFIN RFOUT VCC GND", f"rin RFIN mid {series!r}", f"rout mid RFOUT {series!r}",
                      f"rshunt mid GND {shunt!r}", "rvcc VCC GND 10k", ".ends", ""])


def bench(name):
    text = benches.render()[name].replace("{vdd}", f"{SUPPLY_V:g}")
    assert "{" not in text
    return text


@pytest.fixture(scope="module")
def pad_figures(tmp_path_factory):
    figures = {}
    for temp in TEMPERATURES:
        text = bench("sp")
        assert text.count("\n.control\n") == 1
        text = text.replace("\n.control\n", f"\n.temp {temp}\n\n.control\n")
        folder = tmp_path_factory.mktemp(f"sp_{temp}")
        figures[temp] = spice.run(f"* matched 3 dB pad at {temp} C\n{pad(LOSS)}{text}", folder)
    return figures


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_pad_noise_figure_against_290_k(pad_figures, temp):
    hand = 10 * math.log10(1 + (LOSS - 1) * (temp + 273.15) / 290)
    assert pad_figures[temp]["nf_max_db"] == pytest.approx(hand, abs=0.02)
    assert pad_figures[temp]["nf_max_11g_db"] == pytest.approx(hand, abs=0.02)


def test_hot_pad_noise_figure_is_above_its_loss(pad_figures):
    # a bench that refers NF to a source at the circuit temperature reads 10 log L at every temperature
    assert pad_figures[125]["nf_max_db"] >= 10 * math.log10(LOSS) + 0.5


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_pad_gain_and_flatness(pad_figures, temp):
    figures = pad_figures[temp]
    for band in ("", "_11g"):
        assert figures[f"s21_min{band}_db"] == pytest.approx(-10 * math.log10(LOSS), abs=0.02)
        assert abs(figures[f"flatness{band}_db"]) < 0.01
        assert figures[f"s11_max{band}_db"] < -30
        assert figures[f"s22_max{band}_db"] < -30


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_pad_stability_factor_is_its_loss(pad_figures, temp):
    assert pad_figures[temp]["mu_min"] == pytest.approx(LOSS, rel=0.01)


def hbts():
    return [device for device in DEVICES if device.kind == "npn13G2"]


def operating_point(vce_q1, vce_q4):
    """Net voltages of the fake amplifier: every Vbe is 0.5 V, Q1 and Q4 get the given Vce."""
    volts = {"RFIN": 0.7, "e1": 0.2, "RFOUT": 1.95, "f4": 1.45, "vb": 0.6, "s1": 0.1, "e1b": 0.45, "s4": 0.1,
             "e4b": 0.4, "sref": 0.1}
    volts["c1"] = volts["e1"] + vce_q1
    volts["e2"] = volts["c1"] - 0.5
    volts["c2"] = volts["e2"] + 1.1
    volts["e4"] = volts["RFOUT"] - vce_q4
    volts["GND"] = 0.0
    return volts


# each of these nets is fed from VCC through a resistor, so the supply current is known by hand
FEEDS = {"c1": 1000.0, "RFOUT": 200.0, "GND": 1000.0}


def fake_amplifier(volts):
    lines = [".subckt lna RFIN RFOUT VCC GND"]
    lines += [f"vset_{net} {net} GND {value!r}" for net, value in volts.items() if net != "GND"]
    lines += [f"rfeed_{net} VCC {net} {ohms!r}" for net, ohms in FEEDS.items()]
    lines += [f"x{device.name} {' '.join(device.pins)} npn13G2 Nx=1" for device in hbts()]
    return "\n".join(lines + [".ends", ""])


@pytest.mark.parametrize("largest, vce_q1, vce_q4", [("Q1", 1.45, 1.30), ("Q4", 1.30, 1.45)])
def test_op_bench_picks_the_largest_vce(tmp_path, largest, vce_q1, vce_q4):
    volts = operating_point(vce_q1, vce_q4)
    missing = sorted({pin for device in hbts() for pin in device.pins} - set(volts))
    assert not missing, f"the fake amplifier sets no voltage on {missing}"
    expected = {device.name: volts[device.pins[0]] - volts[device.pins[2]] for device in hbts()}
    # devices in parallel share their nets, so the levels are compared rather than the devices
    levels = sorted({round(vce, 9) for vce in expected.values()})
    assert expected[largest] == pytest.approx(levels[-1]) and levels[-1] - levels[-2] > 0.1

    deck = f"* fake amplifier, {largest} at the largest vce\n{spice.header()}{fake_amplifier(volts)}{bench('op')}"
    figures = spice.run(deck, tmp_path)

    for name, vce in expected.items():
        assert figures[f"vce_{name.lower()}_v"] == pytest.approx(vce, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(expected[largest], abs=1e-6)
    supply_ma = sum((SUPPLY_V - volts[net]) / ohms for net, ohms in FEEDS.items()) * 1e3
    assert figures["idd_ma"] == pytest.approx(supply_ma, rel=0.01)
    # the pair's emitter current is read at its sink, which has Vce 0.35 V and Vbe 0.5 V here
    sink_ic_ma = figures[f"ic_{INPUT_SINK.lower()}_ma"]
    assert sink_ic_ma > 0 and figures["q1_ie_ma"] == pytest.approx(sink_ic_ma, rel=1e-6)
    assert not any(f"ic_{name.lower()}_ma" in figures for name in INPUT_PAIR)


def cubic_amplifier(a1, a3):
    # ngspice's ^ takes the magnitude of a negative base, so the cube is written out
    cube = "v(RFIN)*v(RFIN)*v(RFIN)"
    return "\n".join([".subckt lna RFIN RFOUT VCC GND", "rterm RFIN GND 50",
                      f"bdrive drive GND v={2 * a1!r}*v(RFIN) - {2 * a3!r}*{cube}", "rback drive RFOUT 50",
                      "rvcc VCC GND 10k", ".ends", ""])


def test_p1db_bench_on_a_cubic_amplifier(tmp_path):
    a1, a3 = 10.0, 200.0
    volts = math.sqrt((a1 - a1 * 10 ** (-1 / 20)) / (0.75 * a3))
    expected = 10 * math.log10(volts ** 2 / (2 * 50) * 1e3)
    figures = spice.run(f"* memoryless cubic\n{cubic_amplifier(a1, a3)}{bench('p1db')}", tmp_path)
    assert figures["p1db_points"] == benches.staircase(50.0)[1]
    settings = benches.P1DB
    measured = p1db.measure(tmp_path / "p1db.dat", settings["f_hz"], settings["first_dbm"], settings["step_db"],
                            settings["periods"], settings["settle_periods"], settings["first_settle_ns"], 50.0, 50.0)
    assert measured["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert measured["p1db_gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)


def test_signoff_configuration_runs_the_post_script_of_the_bench():
    configuration = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    posts = [bench.get("post") for bench in configuration["bench"] if bench["name"] == "p1db"]
    assert posts == [benches.post_command()]
