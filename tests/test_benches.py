import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from atrel import benches, spice
from atrel.measure import p1db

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


def bench(name, target=None):
    text = benches.render(target)[name].replace("{vdd}", f"{SUPPLY_V:g}")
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
    assert figures["s21_p1db_db"] == pytest.approx(-10 * math.log10(LOSS), abs=0.02)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_pad_stability_factor_is_its_loss(pad_figures, temp):
    assert pad_figures[temp]["mu_min"] == pytest.approx(LOSS, rel=0.01)


# one-way two-port

# s21 falls across the band with the shunt capacitor of one case and rises with the series inductor of the other
ONE_WAY = {"falling": ROOT / "tests" / "cases" / "benches" / "one_way.sp",
           "rising": ROOT / "tests" / "cases" / "benches" / "one_way_rising.sp"}


def element_values(text):
    values = {words[0].lower(): float(words[-1]) for words in map(str.split, text.splitlines())
              if words and words[0][0].lower() in "rclg"}
    return dict(dict(cout=0.0, lout=0.0), **values)


def one_way_s(values, freqs_hz, z0=50.0):
    """S-parameters of the one-way case from its admittance matrix, one 2 x 2 matrix per frequency."""
    matrices = []
    for f_hz in freqs_hz:
        omega = 2 * math.pi * f_hz
        load = 1 / (values["rout"] + 1j * omega * values["lout"]) + 1j * omega * values["cout"]
        y = z0 * np.array([[1 / values["rin"], values["greverse"]], [values["gforward"], load]])
        unit = np.eye(2)
        matrices.append((unit - y) @ np.linalg.inv(unit + y))
    return np.array(matrices)


def edwards_sinsky(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0]))


def db(values):
    return 20 * np.log10(np.abs(values))


@pytest.fixture(scope="module", params=list(ONE_WAY))
def one_way(request, tmp_path_factory):
    text = ONE_WAY[request.param].read_text()
    figures = spice.run(f"* one-way two-port, {request.param} gain\n{text}{bench('sp')}",
                        tmp_path_factory.mktemp(f"sp_one_way_{request.param}"))
    return element_values(text), figures


def wide_sweep(low, high):
    settings = benches.SP
    count = round((settings["f_stop"] - settings["f_start"]) / settings["f_step"]) + 1
    freqs = np.linspace(settings["f_start"], settings["f_stop"], count)
    return freqs[(freqs >= low * (1 - 1e-9)) & (freqs <= high * (1 + 1e-9))]


def test_one_way_case_is_far_from_reciprocal(one_way):
    values, _ = one_way
    s = one_way_s(values, [2e9])[0]
    # a bench with its ports swapped reads s12 for s21 and s22 for s11
    assert db(s[1, 0]) - db(s[0, 1]) > 30
    assert abs(db(s[0, 0]) - db(s[1, 1])) > 3


@pytest.mark.parametrize("band", ["", "_11g"])
def test_one_way_band_figures_from_the_wide_sweep(one_way, band):
    values, figures = one_way
    low, high = benches.SP["bands"][band] if band else benches.SP["band"]
    s = one_way_s(values, wide_sweep(low, high))
    hand = {"s21_min": db(s[:, 1, 0]).min(), "s21_max": db(s[:, 1, 0]).max(),
            "s11_max": db(s[:, 0, 0]).max(), "s22_max": db(s[:, 1, 1]).max()}
    for name, value in hand.items():
        print(f"{name}{band}_db bench {figures[f'{name}{band}_db']:8.3f} hand {value:8.3f}")
    for name, value in hand.items():
        assert figures[f"{name}{band}_db"] == pytest.approx(value, abs=0.05), name
    assert figures[f"flatness{band}_db"] == pytest.approx(hand["s21_max"] - hand["s21_min"], abs=0.05)


def test_one_way_figures_of_the_band_sweep(one_way):
    values, figures = one_way
    s = one_way_s(values, benches.band_frequencies(*benches.SP["band"]))
    hand = {"s21_min_db": db(s[:, 1, 0]).min(), "s21_max_db": db(s[:, 1, 0]).max(),
            "s11_max_db": db(s[:, 0, 0]).max(), "s22_max_db": db(s[:, 1, 1]).max(),
            "s21_p1db_db": db(one_way_s(values, [benches.P1DB["f_hz"]])[0, 1, 0])}
    hand["flatness_db"] = hand["s21_max_db"] - hand["s21_min_db"]
    for name, value in hand.items():
        print(f"{name} bench {figures[name]:8.3f} hand {value:8.3f}")
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name


def test_one_way_stability_factor(one_way):
    values, figures = one_way
    hand = edwards_sinsky(one_way_s(values, wide_sweep(benches.SP["f_start"], benches.SP["f_stop"]))).min()
    print(f"mu_min bench {figures['mu_min']:.4f} hand {hand:.4f}")
    assert figures["mu_min"] == pytest.approx(hand, rel=1e-3)


# inner nets of the amplifier that the p1db bench probes for Vce, held at distinct voltages
INNER = {"c1": 1.5, "e1": 0.3, "c2": 2.1, "e2": 1.0, "e4": 0.3, "f4": 0.5}


def cubic_amplifier(a1, a3):
    # ngspice's ^ takes the magnitude of a negative base, so the cube is written out
    cube = "v(RFIN)*v(RFIN)*v(RFIN)"
    return "\n".join([".subckt lna RFIN RFOUT VCC GND", "rterm RFIN GND 50",
                      f"bdrive drive GND v={2 * a1!r}*v(RFIN) - {2 * a3!r}*{cube}", "rback drive RFOUT 50",
                      "rvcc VCC GND 10k", *(f"vinner_{net} {net} GND {volts!r}" for net, volts in INNER.items()),
                      ".ends", ""])


def volts_at(dbm, rs=50.0):
    """Swing at the input of a matched amplifier driven at dbm of available power."""
    return math.sqrt(2 * rs * 10 ** ((dbm - 30) / 10))


@pytest.mark.parametrize("case", [None, "narrow_band"])
def test_p1db_bench_on_a_cubic_amplifier(tmp_path, case):
    from atrel.target import load
    target = load(ROOT / "tests" / "cases" / "targets" / f"{case}.toml") if case else None
    a1, a3 = 10.0, 200.0
    volts = math.sqrt((a1 - a1 * 10 ** (-1 / 20)) / (0.75 * a3))
    expected = 10 * math.log10(volts ** 2 / (2 * 50) * 1e3)
    figures = spice.run(f"* memoryless cubic\n{cubic_amplifier(a1, a3)}{bench('p1db', target)}", tmp_path)
    assert figures["p1db_points"] == benches.staircase(50.0)[1]
    settings = benches.P1DB
    hbts = [hbt["name"] for hbt in benches.vce_probes()]
    assert hbts == ["q1", "q2", "q4", "q3"]
    measured = p1db.measure(tmp_path / "p1db.dat", benches.p1db_hz(target), settings["first_dbm"],
                            settings["step_db"], settings["periods"], settings["settle_periods"],
                            settings["first_settle_ns"], 50.0, 50.0, hbts, -20.0)
    assert measured["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert measured["p1db_gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)

    # each Vce column is its own HBT's, and Q4 and Q3 follow the output from emitters 0.2 V apart
    assert measured["vce_peak_q1_v"] == pytest.approx(INNER["c1"] - INNER["e1"], abs=1e-6)
    assert measured["vce_peak_q2_v"] == pytest.approx(INNER["c2"] - INNER["e2"], abs=1e-6)
    assert measured["vce_peak_q4_v"] - measured["vce_peak_q3_v"] == pytest.approx(0.2, abs=1e-6)
    crest = a1 * volts_at(-20.0) - a3 * volts_at(-20.0) ** 3
    assert measured["vce_peak_q4_v"] == pytest.approx(crest - INNER["e4"], abs=0.005)
    assert measured["vce_peak_v"] == max(measured[f"vce_peak_{name}_v"] for name in hbts)


def configuration():
    return tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())


def test_signoff_configuration_runs_the_post_script_of_the_bench():
    posts = [bench.get("post") for bench in configuration()["bench"] if bench["name"] == "p1db"]
    assert posts == [benches.post_command()]


def test_signoff_configuration_runs_every_bench():
    decks = {bench["name"]: bench["deck"] for bench in configuration()["bench"]}
    assert decks == {name: f"benches/{name}.sp" for name in benches.render()}


def test_package_rows_are_stretch_rows_with_the_limits_of_the_binding_rows():
    own = {row["name"]: row for row in configuration()["spec"]}
    binding = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]}
    for name in ("s21", "s11", "s22", "nf"):
        row = own[f"{name}_package"]
        assert row["stretch"] is True
        assert row["figure"] == binding[name]["figure"].replace("sp.", "sp_package.", 1)
        assert (row.get("min"), row.get("max")) == (binding[name].get("min"), binding[name].get("max"))


@pytest.mark.parametrize("name, figure, limit", [
    ("vbc_max", "op.vbc_max_v", ("max", 0.4)),
    ("q3_current", "op.ic_q3_ma", ("min", 0.2)),
    ("sink_margin", "op.sink_margin_min_v", ("min", 0.05)),
])
def test_own_rows_bind_at_the_corners_and_over_mismatch(name, figure, limit):
    own = {row["name"]: row for row in configuration()["spec"]}
    for row in (own[name], own[f"{name}_mismatch"]):
        assert row["figure"] == figure and row[limit[0]] == limit[1]
        assert not row.get("stretch") and {"min", "max"} - set(row) == {"min", "max"} - {limit[0]}
    assert "samples" not in own[name] and "corners" not in own[name]
    assert own[f"{name}_mismatch"]["samples"] == 40 and own[f"{name}_mismatch"]["corners"] == ["tt"]
    assert own[f"{name}_mismatch"]["reason"]


def test_committed_benches_are_the_rendered_ones():
    from atrel.target import load
    for name, text in benches.render(load(ROOT / "targets" / "uwb_lna.toml")).items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, name


# package bench

def printed(text):
    return set(re.findall(r"^meas \w+ (\w+) ", text, re.M)) | set(re.findall(r"^echo (\w+) = ", text, re.M))


def test_package_bench_prints_the_figures_of_sp():
    texts = benches.render()
    assert printed(texts["sp_package"]) == printed(texts["sp"])
    assert texts["sp_package"].splitlines()[0].startswith("* lna sp_package:")


def shared_return(ohms=50.0):
    """Both ports terminated in the block, one to its ground and one to its supply pin, or both to one of them."""
    return "\n".join([".subckt lna RFIN RFOUT VCC GND", f"rin RFIN {{return}} {ohms!r}",
                      f"rout RFOUT {{return}} {ohms!r}", ".ends", ""])


def coupled_s21_db(henries, f_hz=5e9, z0=50.0, ohms=50.0):
    # both terminations share the package wire, which is the only coupling between the ports
    x = 2 * math.pi * f_hz * henries
    z11 = complex(ohms, x)
    z21 = complex(0, x)
    s21 = 2 * z21 * z0 / ((z11 + z0) ** 2 - z21 ** 2)
    return 20 * math.log10(abs(s21))


@pytest.mark.parametrize("port, henries", [("GND", 0.1e-9), ("VCC", 1e-9)])
def test_package_wires_couple_the_ports(tmp_path, port, henries):
    text = shared_return().replace("{return}", port)
    figures = spice.run(f"* ports returned through {port}\n{text}{bench('sp_package')}", tmp_path)
    assert figures["s21_max_db"] == pytest.approx(coupled_s21_db(henries), abs=0.05)
    assert figures["s21_min_db"] < figures["s21_max_db"] - 10


# hand check of the peak Vce on the sized amplifier

def phasor(time, values, f_hz, begin, end):
    """Complex amplitude at f_hz over whole periods of evenly spaced samples."""
    inside = (time >= begin - 1e-15) & (time < end - 1e-15)
    return 2 * np.mean(values[inside] * np.exp(-2j * np.pi * f_hz * time[inside]))


def test_vce_peak_hand_check_ngspice_tt(tmp_path):
    from atrel import sizes as sizes_module
    from atrel.topology import DEVICES
    sizes = sizes_module.load(benches.SIZES)
    text = benches.render(sizes=sizes)["p1db"]

    # collector and emitter of each probed HBT, written beside the bench's own columns
    devices = {device.name.lower(): device for device in DEVICES}
    names = [hbt["name"] for hbt in benches.vce_probes()]
    lets, probes = [], []
    for name in names:
        for side, pin in (("c", 0), ("e", 2)):
            lets.append(f"let hand_{side}_{name} = {benches.node(devices[name].pins[pin])}")
            probes.append(f"hand_{side}_{name}")
    columns = " ".join(benches.p1db_columns())
    extra = " ".join(probes)
    for old, new in ((f"linearize {columns}\n", "\n".join(lets) + f"\nlinearize {columns} {extra}\n"),
                     (f"wrdata p1db.dat {columns}\n", f"wrdata p1db.dat {columns}\nwrdata nodes.dat {extra}\n")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    spice.run(spice.deck(sizes, text, title="p1db hand check at tt", vdd=SUPPLY_V), tmp_path)

    dbm = p1db.specified_ip1db()
    figures = benches.measure_p1db(tmp_path / "p1db.dat", vce_dbm=dbm)
    peaking = max(names, key=lambda name: figures[f"vce_peak_{name}_v"])
    data = np.loadtxt(tmp_path / "nodes.dat")
    time = data[:, 0]
    index = names.index(peaking)
    collector, emitter = data[:, 4 * index + 1], data[:, 4 * index + 3]

    # DC from the first settled step, swing from the step at the specified input P1dB
    settings = benches.P1DB
    window = (settings["f_hz"], settings["periods"], settings["settle_periods"], settings["first_settle_ns"])
    first = p1db.settled(*window, 0)
    inside = (time >= first[0]) & (time < first[1])
    dc = float(np.mean(collector[inside] - emitter[inside]))
    step = p1db.settled(*window, p1db.step_at(dbm, settings["first_dbm"], settings["step_db"]))
    swing_c = phasor(time, collector, settings["f_hz"], *step)
    swing_e = phasor(time, emitter, settings["f_hz"], *step)
    swing = abs(swing_c - swing_e)
    hand = dc + swing
    angle = math.degrees(np.angle(swing_c / swing_e))
    print(f"{peaking} at {dbm:g} dBm: Vce DC {dc:.4f} V, collector {abs(swing_c):.4f} V, emitter {abs(swing_e):.4f} V "
          f"at {angle:.1f} deg to it, swing {swing:.4f} V, hand {hand:.4f} V, bench {figures['vce_peak_v']:.4f} V")

    # the exponential's second harmonic flattens the crest of Vce (28 mV under a 230 mV swing for Q1 at tt), so a
    # quarter of the swing is allowed, while a factor of 2 in it moves the peak by half and a swapped sign by twice
    assert figures["vce_peak_v"] == pytest.approx(hand, abs=0.25 * swing)
