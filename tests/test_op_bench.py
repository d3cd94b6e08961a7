import re
from itertools import combinations
from pathlib import Path

import pytest

from atrel import benches, sizes as sizes_module, spice
from atrel.sizes import SizesError
from atrel.spice import SimulationError
from atrel.topology import DEVICES, MIRRORS

ROOT = Path(__file__).resolve().parent.parent
SIZES = sizes_module.load(ROOT / "design" / "lna" / "sizes.toml")
SUPPLY_V = 2.5
OUTPUTS = [name for _, outputs in MIRRORS.values() for name in outputs]

# nets of the fake amplifier: every Vbe 0.5 V but Q3's 0.75 V, every HBT reverse-biased at its base-collector
BASE = {"RFIN": 1.8, "e1": 1.3, "c1": 1.95, "e2": 1.45, "c2": 2.1, "RFOUT": 1.7, "e4": 0.95, "f4": 0.95,
        "e1b": 0.6, "e4b": 0.6, "g1": 0.6, "g4": 0.5, "vq": 2.3}

# each of these nets is fed from VCC through a resistor, so the supply current is known by hand
FEEDS = {"c1": 1000.0, "RFOUT": 200.0, "GND": 1000.0}


def bench():
    text = benches.render()["op"].replace("{vdd}", f"{SUPPLY_V:g}")
    assert "{" not in text
    return text


def with_probes(text, lines):
    assert text.count("\n.endc\n") == 1
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def unit(name):
    entry = SIZES[name]
    return f"w={entry['w_um']:g}u l={entry['l_um']:g}u ng={int(entry['ng'])} m=1"


def fake_amplifier(volts, leave_out=()):
    """Every net held by a source, one unit of each MOS device, Q3 through a sense source."""
    lines = [".subckt lna RFIN RFOUT VCC GND"]
    lines += [f"vset_{net} {net} GND {value!r}" for net, value in volts.items() if net != "GND"]
    lines += [f"rfeed_{net} VCC {net} {ohms!r}" for net, ohms in FEEDS.items()]
    for device in DEVICES:
        if device.name in leave_out:
            continue
        if device.kind == "npn13G2" and device.name == "Q3":
            lines += [f"vsense_q3 {device.pins[0]} q3 0", f"x{device.name} q3 q3 {' '.join(device.pins[2:])} npn13G2 Nx=1"]
        elif device.kind == "npn13G2":
            lines.append(f"x{device.name} {' '.join(device.pins)} npn13G2 Nx=1")
        elif device.kind == "sg13_lv_nmos":
            lines.append(f"x{device.name}_1 {' '.join(device.pins)} sg13_lv_nmos {unit(device.name)}")
    return "\n".join(lines + [".ends", ""])


def probes():
    lines = ["let check_q3 = i(v.xdut.vsense_q3)*1000", "echo check_q3_ma = $&check_q3"]
    for name in OUTPUTS:
        lines += [f"let check = @n.xdut.x{name.lower()}_1.nsg13_lv_nmos[vdss]",
                  f"echo check_vdss_{name.lower()}_v = $&check"]
    return lines


def run_fake(volts, folder, leave_out=()):
    deck = f"* fake amplifier\n{spice.header()}{fake_amplifier(volts, leave_out)}{with_probes(bench(), probes())}"
    return spice.run(deck, folder)


def voltages(**changes):
    volts = dict(BASE, **changes)
    volts["GND"] = 0.0
    missing = sorted({pin for device in DEVICES for pin in device.pins} - set(volts) - {"VCC"})
    assert not missing, f"the fake amplifier sets no voltage on {missing}"
    return volts


def expected_pair_voltages(volts):
    pairs = {}
    for device in DEVICES:
        if device.kind == "sg13_lv_nmos":
            for first, second in combinations(sorted(set(device.pins)), 2):
                pairs[first, second] = abs(volts[first] - volts[second])
    return pairs


def check_every_figure(figures, volts):
    hbts = [device for device in DEVICES if device.kind == "npn13G2"]
    for device in hbts:
        collector, base, emitter = (volts[net] for net in device.pins[:3])
        assert figures[f"vce_{device.name.lower()}_v"] == pytest.approx(collector - emitter, abs=1e-6)
        if device.pins[0] != device.pins[1]:
            assert figures[f"vbc_{device.name.lower()}_v"] == pytest.approx(base - collector, abs=1e-6)
    assert "vbc_q3_v" not in figures

    vce = [volts[device.pins[0]] - volts[device.pins[2]] for device in hbts]
    vbc = [volts[device.pins[1]] - volts[device.pins[0]] for device in hbts if device.pins[0] != device.pins[1]]
    assert figures["vce_max_v"] == pytest.approx(max(vce), abs=1e-6)
    assert figures["vbc_max_v"] == pytest.approx(max(vbc), abs=1e-6)
    assert figures["lv_vmax_v"] == pytest.approx(max(expected_pair_voltages(volts).values()), abs=1e-6)

    supply_ma = sum((SUPPLY_V - volts[net]) / ohms for net, ohms in FEEDS.items()) * 1e3
    assert figures["idd_ma"] == pytest.approx(supply_ma, rel=1e-4)
    # the sense source carries base and collector current, so a bench that read Ic alone would be 1/beta low
    assert figures["check_q3_ma"] > 0.01
    assert figures["ic_q3_ma"] == pytest.approx(figures["check_q3_ma"], rel=2e-5)

    margins = {}
    for name in OUTPUTS:
        drain = next(device.pins[0] for device in DEVICES if device.name == name)
        margins[name] = volts[drain] - figures[f"check_vdss_{name.lower()}_v"]
        assert figures[f"margin_{name.lower()}_v"] == pytest.approx(margins[name], abs=1e-5)
    assert figures["sink_margin_min_v"] == pytest.approx(min(margins.values()), abs=1e-5)
    return margins


@pytest.mark.parametrize("largest, changes", [
    ("Q1", dict(RFIN=2.2, e1=1.7)),
    ("Q2", dict(c2=1.7)),
    ("Q4", dict(RFOUT=1.2, f4=0.45)),
])
def test_largest_base_collector_voltage(tmp_path, largest, changes):
    volts = voltages(**changes)
    device = next(device for device in DEVICES if device.name == largest)
    picked = volts[device.pins[1]] - volts[device.pins[0]]
    others = [volts[other.pins[1]] - volts[other.pins[0]] for other in DEVICES
              if other.kind == "npn13G2" and other.pins[0] != other.pins[1] and other.pins[:2] != device.pins[:2]]
    assert picked - max(others) > 0.1
    figures = run_fake(volts, tmp_path)
    check_every_figure(figures, volts)
    assert figures["vbc_max_v"] == pytest.approx(picked, abs=1e-6)


@pytest.mark.parametrize("largest, changes", [
    (("Q1", "Q4"), dict(RFIN=0.95, e1=0.45)),
    (("Q4", "Q1"), dict(RFOUT=2.4, f4=1.65)),
])
def test_largest_collector_emitter_voltage(tmp_path, largest, changes):
    volts = voltages(**changes)
    pins = {device.name: device.pins for device in DEVICES}
    vce = {name: volts[pins[name][0]] - volts[pins[name][2]] for name in largest}
    assert vce[largest[0]] - vce[largest[1]] > 0.1
    figures = run_fake(volts, tmp_path)
    check_every_figure(figures, volts)
    assert figures["vce_max_v"] == pytest.approx(vce[largest[0]], abs=1e-6)


@pytest.mark.parametrize("least, changes", [
    ("Ms1", dict(e1b=0.2)),
    ("Ms4", dict(e4b=0.2)),
    ("Mf4", dict(f4=0.2, RFOUT=0.95)),
])
def test_least_sink_margin(tmp_path, least, changes):
    volts = voltages(**changes)
    figures = run_fake(volts, tmp_path)
    margins = check_every_figure(figures, volts)
    ordered = sorted(margins, key=margins.get)
    assert ordered[0] == least and margins[ordered[1]] - margins[least] > 0.1
    assert figures["sink_margin_min_v"] == pytest.approx(margins[least], abs=1e-5)


@pytest.mark.parametrize("largest, changes", [
    (("g1", "GND"), dict(g1=1.25)),
    (("f4", "GND"), dict(f4=1.2, RFOUT=1.95)),
    (("f4", "g4"), dict(g4=-0.4)),
])
def test_largest_thin_oxide_voltage(tmp_path, largest, changes):
    volts = voltages(**changes)
    pairs = expected_pair_voltages(volts)
    picked = pairs[tuple(sorted(largest))]
    assert picked - max(value for pair, value in pairs.items() if pair != tuple(sorted(largest))) > 0.1
    figures = run_fake(volts, tmp_path)
    assert figures["lv_vmax_v"] == pytest.approx(picked, abs=1e-6)


def test_missing_inner_net_fails(tmp_path):
    volts = voltages()
    text = fake_amplifier(volts).replace(" e4b ", " e4x ")
    with pytest.raises(SimulationError, match=r"xdut\.e4b"):
        spice.run(f"* fake amplifier without e4b\n{spice.header()}{text}{bench()}", tmp_path)


def test_missing_diode_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_fake(voltages(), tmp_path, leave_out=("Q3",))


def test_sizes_without_a_mirror_output():
    sizes = {name: dict(entry) for name, entry in SIZES.items()}
    del sizes["Mf4"]
    with pytest.raises(SizesError, match="Mf4"):
        benches.render(sizes=sizes)


def test_sizes_with_a_garbled_finger_count():
    sizes = {name: dict(entry) for name, entry in SIZES.items()}
    sizes["Ms4"]["ng"] = "eight"
    with pytest.raises(SizesError, match="Ms4"):
        benches.render(sizes=sizes)


def test_replicas_follow_the_sizes():
    sizes = {name: dict(entry) for name, entry in SIZES.items()}
    sizes["Ms1"].update(w_um=12.5, l_um=0.75, ng=2)
    text = benches.render(sizes=sizes)["op"]
    assert re.search(r"^xrep_ms1 .* sg13_lv_nmos w=12\.5u l=0\.75u ng=2 m=1 mm_ok=0$", text, re.M)


# the lna netlist of the design

def schematic():
    return (ROOT / "design" / "lna" / "lna.spice").read_text()


def renumbered(text):
    """The netlist with every MOS, resistor and capacitor instance renamed as an extraction would."""
    count = iter(range(1, 10000))
    return re.sub(r"^X(?!Q)\S+", lambda match: f"X{next(count)}", text, flags=re.M)


@pytest.fixture(scope="module")
def schematic_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op_schematic")
    return spice.run(f"* op on the schematic\n{spice.header()}{schematic()}{bench()}", folder)


def test_margin_agrees_with_the_unit_on_the_schematic(schematic_figures, tmp_path):
    # a second run reads each output's first unit by name, which only the schematic keeps
    lines = [".control", "op"]
    for name in OUTPUTS:
        device = next(device for device in DEVICES if device.name == name)
        drain = benches.node(device.pins[0])
        lines += [f"let check = {drain} - @n.xdut.x{name.lower()}_1.nsg13_lv_nmos[vdss]",
                  f"echo direct_{name.lower()}_v = $&check"]
    lines += [".endc", ".end", ""]
    direct = spice.run(f"* direct vdss\n{spice.header()}{schematic()}vvcc vcc 0 {SUPPLY_V:g}\n"
                       f"xdut in out vcc 0 lna\n" + "\n".join(lines), tmp_path)
    for name in OUTPUTS:
        assert 0.02 < direct[f"direct_{name.lower()}_v"] < 1.0
        assert schematic_figures[f"margin_{name.lower()}_v"] == pytest.approx(direct[f"direct_{name.lower()}_v"],
                                                                              abs=1e-3)


def test_renumbered_devices_give_the_same_figures(schematic_figures, tmp_path):
    text = renumbered(schematic())
    assert "XMs4_1 " not in text and "XQ3 " in text
    figures = spice.run(f"* op on a renumbered netlist\n{spice.header()}{text}{bench()}", tmp_path)
    assert set(figures) == set(schematic_figures)
    for name, value in schematic_figures.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_every_figure_of_the_sizing_is_printed(schematic_figures):
    names = {"idd_ma", "vce_max_v", "vbc_max_v", "ic_q2_ma", "ic_q3_ma", "ic_q4_ma", "sink_margin_min_v",
             "lv_vmax_v"}
    names |= {f"vce_{device.name.lower()}_v" for device in DEVICES if device.kind == "npn13G2"}
    names |= {f"vbc_{name}_v" for name in ("q1", "q1b", "q2", "q4")}
    names |= {f"margin_{name.lower()}_v" for name in OUTPUTS}
    assert names <= set(schematic_figures)


def test_missing_sizes_file(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "SIZES", tmp_path / "sizes.toml")
    with pytest.raises(SizesError, match="no such file"):
        benches.render()
