import json
import os
import shutil
import subprocess
import sys
import time

import numpy as np
import pytest

from atrel import hand, sizes as sizes_file
from atrel.hand import check, circuit, dc, kit, mos, mosfit, small
from atrel.topology import DEVICES, Device

from conftest import CASES, ROOT

SIZES = ROOT / "design" / "lna" / "sizes.toml"
FAULTS = ROOT / "tests" / "faults"
HAND_CASES = CASES / "hand"


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(SIZES)


@pytest.fixture(scope="module")
def typical(sizes):
    return hand.analyse(sizes, freqs_hz=[check.SPOT_HZ])


def run_comparison(project, kind, folder, corner="tt", freq=check.SPOT_HZ):
    """Run the comparison in its own process from a project tree (the checkout or a patched copy)."""
    environment = dict(os.environ, PYTHONPATH=str(project), PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "atrel.hand.check", kind, "--folder", str(folder),
                             "--sizes", str(project / "design" / "lna" / "sizes.toml"), "--corner", corner,
                             "--freq", repr(freq)],
                            cwd=project, env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode not in (0, 1) or not result.stdout.strip():
        raise AssertionError(f"comparison {kind} could not run:\n{result.stderr}")
    return json.loads(result.stdout)


def patched_copy(tmp_path, patch):
    project = tmp_path / "project"
    for part in ("atrel", "design", "signoff"):
        shutil.copytree(ROOT / part, project / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=project,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return project


# operating point

def test_operating_point_against_ngspice(sizes, typical, tmp_path):
    reference = check.spice_op(sizes, tmp_path / "op")
    print(f"{'device':8s} {'hand Vce':>9s} {'ngspice':>9s} {'hand Ic mA':>11s} {'ngspice':>9s}")
    for name, value in reference["vce"].items():
        print(f"{name:8s} {typical.vce[name]:9.4f} {value:9.4f} {1e3 * typical.currents[f'{name}.ic']:11.4f} "
              f"{1e3 * reference['ic'][name]:9.4f}")
    for name, value in reference["vbc"].items():
        print(f"Vbc {name:8s} hand {typical.vbc[name]:8.4f} ngspice {value:8.4f}")
    for name, point in reference["mos"].items():
        print(f"{name:5s} Id hand {1e3 * typical.currents[f'{name}.id']:7.4f} mA, ngspice {1e3 * point['id']:7.4f} mA")
    for name, point in typical.sinks.items():
        print(f"{name:5s} Vds hand {point['vds']:.4f} ngspice {reference['mos'][name]['vds']:.4f}, "
              f"Vdsat hand {point['vdsat']:.4f} vdss {reference['mos'][name]['vdsat']:.4f}")
    print(f"idd hand {1e3 * typical.idd_a:.3f} mA, ngspice {1e3 * reference['idd_a']:.3f} mA")
    assert set(reference["vce"]) == set(typical.vce)
    assert set(reference["vbc"]) == set(typical.vbc)
    for name, value in reference["vce"].items():
        assert abs(typical.vce[name] - value) < 0.020, name
        assert abs(typical.currents[f"{name}.ic"] / reference["ic"][name] - 1) < 0.03, name
    for name, value in reference["vbc"].items():
        assert abs(typical.vbc[name] - value) < 0.020, name
    for name, point in reference["mos"].items():
        assert abs(typical.currents[f"{name}.id"] / point["id"] - 1) < 0.03, name
    for name, point in typical.sinks.items():
        assert abs(point["vds"] - reference["mos"][name]["vds"]) < 0.010, name
        assert abs(point["vdsat"] - reference["mos"][name]["vdsat"]) < 0.010, name
    assert abs(typical.idd_a / reference["idd_a"] - 1) < 0.02


def test_result_reports_vbc_and_sinks(typical):
    assert set(typical.vbc) == {"Q1", "Q1b", "Q2", "Q4"}
    assert set(typical.sinks) == {"Ms1", "Ms4", "Mf4"}
    for name, point in typical.sinks.items():
        assert set(point) == {"vds", "vdsat", "id"}
        assert point["vds"] > point["vdsat"] > 0 and point["id"] > 0, name
    # every mirror output carries its units times the reference's current, give or take DIBL
    ratio = typical.sinks["Ms4"]["id"] / typical.currents["Mr4.id"]
    assert 45 * 0.9 < ratio < 45 * 1.1


def test_evaluation_returns_every_figure(sizes):
    freqs = np.linspace(0.5e9, 10e9, 20)
    start = time.perf_counter()
    result = hand.analyse(sizes, freqs_hz=freqs)
    print(f"one evaluation over {len(freqs)} frequencies: {1e3 * (time.perf_counter() - start):.1f} ms")
    for array in (result.s21_db, result.s11_db, result.s22_db, result.nf_db, result.zin, result.zout):
        assert array.shape == freqs.shape and np.all(np.isfinite(array))
    assert result.rout_ohm > 0 and np.isfinite(result.op1db_dbm)
    assert result.eq4_f1 > 1


def test_spot_figures_at_the_spot_frequency(sizes, typical):
    freqs = [2e9, 2.45e9]
    moved = hand.analyse(sizes, freqs_hz=freqs, spot_hz=2.45e9)
    assert moved.spot["s21_db"] == pytest.approx(float(moved.s21_db[1]), abs=1e-9)
    assert moved.spot["nf_db"] == pytest.approx(float(moved.nf_db[1]), abs=1e-9)
    assert moved.spot["s21_db"] != pytest.approx(typical.spot["s21_db"], abs=1e-3)
    assert typical.spot["s21_db"] == pytest.approx(float(moved.s21_db[0]), abs=1e-9)
    assert np.all(moved.s21_db == hand.analyse(sizes, freqs_hz=freqs).s21_db)


@pytest.mark.parametrize("spot_hz", [0.0, -2e9, float("nan"), float("inf"), "2e9", True, None])
def test_garbled_spot_frequency_fails(sizes, spot_hz):
    with pytest.raises(ValueError, match="spot frequency"):
        hand.analyse(sizes, freqs_hz=[2e9], spot_hz=spot_hz)


# noise figure against ngspice

def test_noise_against_ngspice(typical, tmp_path):
    outcome = run_comparison(ROOT, "noise", tmp_path)
    hand.print_terms(typical)
    hand_nf = 10 * np.log10(1 + outcome["hand"])
    spice_nf = 10 * np.log10(1 + outcome["spice"])
    print(f"F - 1 hand {outcome['hand']:.4f} ({hand_nf:.2f} dB), ngspice {outcome['spice']:.4f} "
          f"({spice_nf:.2f} dB)")
    for name, value in sorted(outcome["spice_devices"].items(), key=lambda item: -item[1]):
        print(f"{name:8s} hand {outcome['hand_devices'].get(name, 0.0):8.4f} ngspice {value:8.4f}")
    assert set(outcome["hand_devices"]) == {device.name for device in DEVICES}
    assert {"Q1", "Q1b", "R2a", "R3", "R1"} <= set(outcome["terms"])
    assert outcome["within"], outcome["terms"]


def test_noise_fault_is_caught(typical, tmp_path):
    share = typical.noise.q1_total / typical.noise.f_minus_1
    print(f"Q1 share of F - 1: {share:.2f}")
    assert share >= 0.30
    project = patched_copy(tmp_path, FAULTS / "hand_noise_q1_doubled.patch")
    outcome = run_comparison(project, "noise", tmp_path / "run")
    print(f"patched hand F - 1 {outcome['hand']:.4f}, ngspice {outcome['spice']:.4f}")
    assert not outcome["within"]
    assert not outcome["terms"]["Q1"]["within"] and not outcome["terms"]["Q1b"]["within"]


def print_noise(outcome):
    print(f"{outcome['corner']} {outcome['freq_hz'] / 1e9:g} GHz: F - 1 hand {outcome['hand']:.4f}, "
          f"ngspice {outcome['spice']:.4f}, ratio {outcome['ratio']:.3f}")
    for name, term in sorted(outcome["terms"].items(), key=lambda item: -item[1]["spice"]):
        print(f"{name:8s} hand {term['hand']:8.4f} ngspice {term['spice']:8.4f} "
              f"ratio {term['hand'] / term['spice']:6.3f} share {100 * term['spice'] / outcome['spice']:5.1f} %")


def test_noise_at_the_second_corner(tmp_path):
    outcome = run_comparison(ROOT, "noise", tmp_path, "hbt_wcs", 5e9)
    print_noise(outcome)
    assert (outcome["corner"], outcome["freq_hz"]) == ("hbt_wcs", 5e9)
    assert set(outcome["hand_devices"]) == {device.name for device in DEVICES}
    assert {"Q1", "Q1b", "R2a", "R3", "R1"} <= set(outcome["terms"])
    assert outcome["within"], outcome["terms"]


def test_noise_fault_is_caught_at_the_second_corner(tmp_path):
    project = patched_copy(tmp_path, FAULTS / "hand_noise_q1_doubled.patch")
    outcome = run_comparison(project, "noise", tmp_path / "run", "hbt_wcs", 5e9)
    print_noise(outcome)
    assert not outcome["within"]
    assert not outcome["terms"]["Q1"]["within"] and not outcome["terms"]["Q1b"]["within"]


def test_unknown_corner_fails(tmp_path, capsys):
    assert check.main(["noise", "--corner", "nokit", "--folder", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# S11 and S22 against ngspice

def print_reflection(outcome):
    for name, term in outcome["terms"].items():
        state = "compared" if term["compared"] else "not compared"
        print(f"{outcome['corner']} {outcome['freq_hz'] / 1e9:g} GHz {name}: hand {term['hand_db']:.2f} dB, "
              f"ngspice {term['spice_db']:.2f} dB, difference {term['difference_db']:+.2f} dB ({state})")


@pytest.mark.parametrize("corner, freq", [("tt", 2e9), ("all_fast", 0.5e9)])
def test_reflection_against_ngspice(corner, freq, tmp_path):
    outcome = run_comparison(ROOT, "reflection", tmp_path, corner, freq)
    print_reflection(outcome)
    assert set(outcome["terms"]) == {"S11", "S22"}
    assert not outcome["undecided"]
    assert outcome["within"], outcome["terms"]


@pytest.mark.parametrize("corner, freq", [("tt", 2e9), ("all_fast", 0.5e9)])
def test_reflection_fault_is_caught(corner, freq, tmp_path):
    project = patched_copy(tmp_path, FAULTS / "hand_s11_denominator.patch")
    outcome = run_comparison(project, "reflection", tmp_path / "run", corner, freq)
    print_reflection(outcome)
    assert outcome["terms"]["S11"]["compared"]
    assert not outcome["within"]


def test_reflection_by_hand():
    assert small.reflection(50.0, 50.0) == 0
    assert small.reflection(100.0, 50.0) == pytest.approx(1 / 3)
    assert small.reflection(25.0, 50.0) == pytest.approx(-1 / 3)
    assert small.reflection(50 + 50j, 50.0) == pytest.approx(0.2 + 0.4j)
    zin = np.array([100.0, 25.0])
    assert small.reflection(zin, 50.0) == pytest.approx([1 / 3, -1 / 3])


def test_reflection_limits():
    assert check.reflection_term(-10.0, -11.49)["within"]
    assert check.reflection_term(-11.49, -10.0)["within"]
    assert not check.reflection_term(-10.0, -11.51)["within"]
    assert not check.reflection_term(-11.51, -10.0)["within"]
    floor = check.reflection_term(-20.0, -8.0)
    assert not floor["compared"] and floor["within"] is None and "not compared" in floor["note"]
    assert check.reflection_term(-8.5, -8.001)["compared"]
    for garbled in (float("nan"), float("inf"), None):
        with pytest.raises(check.CheckError):
            check.reflection_term(garbled, -12.0)
        with pytest.raises(check.CheckError):
            check.reflection_term(-12.0, garbled)


def test_reflection_band_edge_is_inside_in_both_orders():
    # the difference is exactly 1.5 dB in binary, so the edge itself is judged, whichever figure is the hand's
    assert check.reflection_term(-10.0, -11.5) == {"hand_db": -10.0, "spice_db": -11.5, "difference_db": 1.5,
                                                   "compared": True, "within": True}
    assert check.reflection_term(-11.5, -10.0) == {"hand_db": -11.5, "spice_db": -10.0, "difference_db": -1.5,
                                                   "compared": True, "within": True}


def test_reflection_outcome_in_both_orders():
    good, bad = (-14.0, -14.5), (-14.0, -12.0)
    for first, second in ((good, bad), (bad, good)):
        outcome = check.reflection_outcome({"S11": first[0], "S22": second[0]}, {"S11": first[1], "S22": second[1]})
        assert not outcome["within"] and not outcome["undecided"]
    # one figure above the floor leaves the other to decide
    for first, second in (((-5.0, -6.0), good), (good, (-5.0, -6.0))):
        outcome = check.reflection_outcome({"S11": first[0], "S22": second[0]}, {"S11": first[1], "S22": second[1]})
        assert outcome["within"] and not outcome["undecided"]
        assert [term["compared"] for term in outcome["terms"].values()].count(False) == 1


def test_reflection_above_the_floor_twice_is_undecided():
    outcome = check.reflection_outcome({"S11": -7.0, "S22": -6.0}, {"S11": -7.5, "S22": -6.5})
    assert outcome["undecided"] and not outcome["within"]


def test_reflection_without_a_figure_fails():
    with pytest.raises(check.CheckError, match="S22"):
        check.reflection_outcome({"S11": -14.0, "S22": -13.0}, {"S11": -14.0})
    with pytest.raises(check.CheckError):
        check.reflection_outcome({}, {})


# output P1dB against the p1db bench

def test_p1db_against_ngspice(typical, tmp_path):
    outcome = run_comparison(ROOT, "p1db", tmp_path)
    print(f"output P1dB hand {outcome['hand']:.2f} dBm, p1db bench {outcome['spice']:.2f} dBm "
          f"(ip1db {outcome['spice_ip1db_dbm']:.2f} dBm, gain {outcome['spice_gain_db']:.2f} dB), "
          f"difference {outcome['difference_db']:+.2f} dB")
    assert outcome["hand"] == pytest.approx(typical.op1db_dbm)
    assert outcome["spice"] == pytest.approx(outcome["spice_ip1db_dbm"] + outcome["spice_gain_db"] - 1)
    assert outcome["within"], outcome


def test_p1db_fault_is_caught(typical, tmp_path):
    project = patched_copy(tmp_path, FAULTS / "hand_p1db_q4_half.patch")
    outcome = run_comparison(project, "p1db", tmp_path / "run")
    print(f"patched output P1dB hand {outcome['hand']:.2f} dBm (unpatched {typical.op1db_dbm:.2f} dBm), "
          f"p1db bench {outcome['spice']:.2f} dBm, difference {outcome['difference_db']:+.2f} dB")
    assert outcome["hand"] < typical.op1db_dbm - 2
    assert not outcome["within"]


def test_p1db_limits():
    assert check.agrees_db(-2.0, -3.49, check.P1DB_DB) and check.agrees_db(-3.49, -2.0, check.P1DB_DB)
    assert not check.agrees_db(-2.0, -3.51, check.P1DB_DB) and not check.agrees_db(-3.51, -2.0, check.P1DB_DB)
    with pytest.raises(check.CheckError):
        check.agrees_db(float("nan"), -2.0, check.P1DB_DB)


def test_p1db_band_edge_agrees():
    # -2.0 - -3.5 is exactly 1.5 in binary: the edge of the band is inside, in either order
    assert check.agrees_db(-2.0, -3.5, check.P1DB_DB) is True
    assert check.agrees_db(-3.5, -2.0, check.P1DB_DB) is True
    assert check.agrees_db(-2.0, -3.5, 1.5) and not check.agrees_db(-2.0, -3.5, 1.4999)


@pytest.mark.parametrize("case, message", [("p1db_garbled.dat", "not a row"), ("p1db_missing.dat", "no such file")])
def test_bad_p1db_data_fails(case, message):
    with pytest.raises(check.CheckError, match=message):
        check.read_p1db(HAND_CASES / case)


def test_p1db_off_its_bench_frequency_fails(tmp_path, capsys):
    assert check.main(["p1db", "--freq", "5e9", "--folder", str(tmp_path)]) == 2
    assert "p1db bench runs at" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# output P1dB estimate and the network it is given

def test_p1db_estimate_leaves_the_network_unchanged(sizes):
    for corner, freq in (("tt", 2e9), ("hbt_wcs", 5e9)):
        op = dc.solve(circuit.build(sizes, corner), 2.5)
        network = small.Network(op)
        conductance = network.G.copy()
        before = small.solve(network, [freq])
        small.output_p1db(op, network, freq)
        small.swing_limits(op, network, freq)
        after = small.solve(network, [freq])
        for name in ("s21", "zin", "zout"):
            assert abs(getattr(after, name)[0] / getattr(before, name)[0] - 1) <= 1e-12, (corner, name)
        assert np.array_equal(network.G, conductance), corner


def test_dc_unknowns_are_the_nodes_and_three_per_transistor(monkeypatch):
    # a diode-connected HBT fed from VCC through 10 kohm: nodes GND, VCC and X, and one transistor
    hbt = kit.hbt(1, kit.sections("tt")["hbt"])
    small_circuit = circuit.Circuit(nodes=["GND", "VCC", "X"], resistors=[circuit.Resistor("R1", 1, 2, 10e3)],
                                    transistors=[circuit.Transistor("Q1", 2, 2, 0, 0, hbt)])
    layout = dc._Layout(small_circuit)
    assert layout.size == 3 + 3
    # the internal base, emitter and collector of the transistor are the unknowns after the nodes, and no more
    assert sorted([*layout.bi, *layout.ei, *layout.ci]) == [3, 4, 5]
    seeds = []
    seed = dc._seed

    def counted(*arguments):
        voltages = seed(*arguments)
        seeds.append(len(voltages))
        return voltages

    monkeypatch.setattr(dc, "_seed", counted)
    op = dc.solve(small_circuit, 2.5)
    assert seeds == [6]
    assert 0.1e-3 < op.currents["Q1.ic"] < 0.2e-3


def test_dc_unknowns_of_the_amplifier(sizes):
    built = circuit.build(sizes, "tt")
    layout = dc._Layout(built)
    count = len(built.transistors)
    assert count > 0
    assert layout.size == len(built.nodes) + 3 * count
    assert sorted([*layout.bi, *layout.ei, *layout.ci]) == list(range(len(built.nodes), layout.size))


def test_network_check(tmp_path):
    outcome = run_comparison(ROOT, "network", tmp_path)
    print(f"changes {outcome['changes']}, load {outcome['load_ohm']:.4f} ohm against "
          f"{outcome['reference_load_ohm']:.4f} ohm")
    assert outcome["within"], outcome


@pytest.mark.parametrize("patch", ["hand_p1db_gm_flipped.patch", "hand_p1db_network_shared.patch"])
def test_network_fault_is_caught(patch, tmp_path):
    project = patched_copy(tmp_path, FAULTS / patch)
    outcome = run_comparison(project, "network", tmp_path / "run")
    print(f"{patch}: changes {outcome['changes']}, load {outcome['load_ohm']:.4f} ohm against "
          f"{outcome['reference_load_ohm']:.4f} ohm")
    assert not outcome["within"]


def test_unchanged_limits():
    assert check.unchanged(1.0, 1 + 0.9e-12) and check.unchanged(1 + 0.9e-12, 1.0)
    assert not check.unchanged(1.0, 1 + 1.1e-12) and not check.unchanged(1 + 1.1e-12, 1.0)
    assert not check.unchanged(1j, 1j * (1 + 1.1e-12))
    for before, after in ((float("nan"), 1.0), (1.0, float("inf")), (0.0, 1.0)):
        with pytest.raises(check.CheckError):
            check.unchanged(before, after)


# output resistance against ngspice

def test_rout_against_ngspice(typical, tmp_path):
    outcome = run_comparison(ROOT, "rout", tmp_path)
    print(f"Rout hand {outcome['hand']:.2f} ohm, Re(Zout) from S22 {outcome['spice']:.2f} ohm")
    assert outcome["within"], outcome


def test_rout_fault_is_caught(sizes, typical, tmp_path):
    load = kit.rppd().ohms(sizes["R7"]["w_um"], sizes["R7"]["l_um"])
    share = typical.rout_ohm / load
    print(f"R7 share of the output conductance: {share:.2f}")
    assert share >= 0.30
    project = patched_copy(tmp_path, FAULTS / "hand_rout_r7_doubled.patch")
    outcome = run_comparison(project, "rout", tmp_path / "run")
    print(f"patched hand Rout {outcome['hand']:.2f} ohm, ngspice {outcome['spice']:.2f} ohm")
    assert not outcome["within"]


def test_two_load_rout_against_s22(tmp_path):
    outcome = run_comparison(ROOT, "two_load", tmp_path)
    print(f"two-load Rout {outcome['two_load']:.2f} ohm, Re(Zout) from S22 {outcome['spice']:.2f} ohm")
    assert outcome["within"], outcome


def test_two_load_fault_is_caught(tmp_path):
    project = patched_copy(tmp_path, HAND_CASES / "two_load_second_load_doubled.patch")
    outcome = run_comparison(project, "two_load", tmp_path / "run")
    print(f"patched two-load Rout {outcome['two_load']:.2f} ohm, Re(Zout) {outcome['spice']:.2f} ohm")
    assert not outcome["within"]


# comparison limits

def test_within_limits():
    assert check.within(1.24, 1.0) and check.within(1 / 1.24, 1.0)
    assert not check.within(1.26, 1.0) and not check.within(1 / 1.26, 1.0)
    with pytest.raises(check.CheckError):
        check.within(float("nan"), 1.0)
    with pytest.raises(check.CheckError):
        check.within(1.0, 0.0)


def test_two_load_tolerance():
    assert check.close(1.099, 1.0) and check.close(0.901, 1.0)
    assert not check.close(1.101, 1.0) and not check.close(0.899, 1.0)
    with pytest.raises(check.CheckError):
        check.close(float("inf"), 1.0)
    with pytest.raises(check.CheckError):
        check.close(-1.0, 1.0)


# worst picks

def test_worst_in_both_orders():
    assert hand.worst({"Q1": 1.21, "Q4": 1.43}) == ("Q4", 1.43)
    assert hand.worst({"Q4": 1.43, "Q1": 1.21}) == ("Q4", 1.43)
    assert hand.worst({"Q1": 1.21, "Q4": 1.43}, largest=False) == ("Q1", 1.21)
    assert hand.worst({"Q4": 1.43, "Q1": 1.21}, largest=False) == ("Q1", 1.21)
    with pytest.raises(ValueError):
        hand.worst({})


# kit parsers

def copy_models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (kit.HBT_FILE, kit.RES_FILE, kit.CAP_FILE, *kit.CORNER_FILES.values()):
        shutil.copy(kit.folder() / name, folder / name)
    return folder


def test_corner_names():
    assert kit.sections("all_slow") == {"hbt": "wcs", "res": "wcs", "cap": "wcs"}
    assert kit.sections("res_bcs") == {"hbt": "typ", "res": "bcs", "cap": "typ"}
    with pytest.raises(kit.KitError, match="nokit"):
        kit.sections("nokit")


def test_corner_multipliers_are_read():
    typical, slow = kit.hbt(4, "typ"), kit.hbt(4, "wcs")
    assert slow["is"] / typical["is"] == pytest.approx(0.74)
    assert slow["re"] / typical["re"] == pytest.approx(1.27)
    assert kit.rppd("bcs").rsh == 234 and kit.rppd("wcs").rsh == 286
    assert kit.cmim("wcs").area / kit.cmim("typ").area == pytest.approx(1.1)


def test_garbled_model_card_fails(tmp_path):
    folder = copy_models(tmp_path)
    card = folder / kit.HBT_FILE
    text = card.read_text(encoding="latin-1")
    assert "*(Nx*0.25)*vbic_is'" in text
    card.write_text(text.replace("*(Nx*0.25)*vbic_is'", "*(Nx*0.25)*'", 1), encoding="latin-1")
    with pytest.raises(kit.KitError, match=kit.HBT_FILE):
        kit.hbt(4, "typ", str(folder))


def test_model_card_without_a_parameter_fails(tmp_path):
    folder = copy_models(tmp_path)
    card = folder / kit.HBT_FILE
    text = card.read_text(encoding="latin-1")
    assert "+ nf = 1.018\n" in text
    card.write_text(text.replace("+ nf = 1.018\n", "", 1), encoding="latin-1")
    with pytest.raises(kit.KitError, match="lacks nf"):
        kit.hbt(4, "typ", str(folder))


def test_missing_model_file_fails(tmp_path):
    folder = copy_models(tmp_path)
    (folder / kit.CORNER_FILES["res"]).unlink()
    with pytest.raises(kit.KitError, match=kit.CORNER_FILES["res"]):
        kit.rppd("typ", str(folder))


def test_missing_corner_section_fails(tmp_path):
    folder = copy_models(tmp_path)
    corner = folder / kit.CORNER_FILES["cap"]
    text = corner.read_text(encoding="latin-1")
    assert ".LIB cap_wcs\n" in text
    corner.write_text(text.replace(".LIB cap_wcs\n", ".LIB cap_other\n"), encoding="latin-1")
    with pytest.raises(kit.KitError, match="cap_wcs"):
        kit.cmim("wcs", str(folder))


def test_expression_with_an_unknown_name_fails():
    assert kit.evaluate("'0.9*1.5E-15'", {}, "card") == pytest.approx(1.35e-15)
    assert kit.evaluate("55m", {}, "card") == pytest.approx(0.055)
    with pytest.raises(kit.KitError, match="unknown name"):
        kit.evaluate("'2*nokit'", {}, "card")


# noise summary parser

NOISE_LOG = """inoise_spectrum = 1.0e-09
onoise_spectrum = 4.0e-09
onoise_rsource = 2.0e-09
onoise_rsource_thermal = 2.0e-09
onoise_q.x1.xq1.qnpn13g2 = 1.0e-09
onoise_q.x1.xq1.qnpn13g2_rbi = 6.0e-10
onoise_q.x1.xq1.qnpn13g2_ic = 4.0e-10
onoise_r.x1.xq1.rsub = 1.0e-10
onoise_r.x1.xq1.rsub_thermal = 1.0e-10
onoise_n.x1.xr3.nr1 = 1.0e-09
onoise_n.x1.xr3.nr1_body thermal noise = 9.0e-10
onoise_r.x1.xc2_1.r1 = 1.0e-11
onoise_r.x1.xc2_2.r1 = 1.0e-11
onoise_n.x1.xms4_1.nsg13_lv_nmos = 4.0e-10
onoise_n.x1.xms4_1.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_n.x1.xms4_1.nsg13_lv_nmos_flicker = 2.0e-10
onoise_n.x1.xms4_1.nsg13_lv_nmos_idid = 3.0e-10
onoise_n.x1.xms4_2.nsg13_lv_nmos = 2.0e-10
onoise_n.x1.xms4_2.nsg13_lv_nmos_idid = 2.0e-10
"""
LOG_DEVICES = (
    Device("Q1", "npn13G2", (), ""), Device("R3", "rppd", (), ""), Device("C2", "cap_cmim", (), ""),
    Device("Ms4", "sg13_lv_nmos", (), ""),
)


def test_noise_summary_is_parsed():
    parsed = check.parse_noise(NOISE_LOG, devices=LOG_DEVICES)
    assert parsed["f_minus_1"] == pytest.approx(3.0)
    assert parsed["devices"]["Q1"] == pytest.approx(0.25 + 0.0025)
    assert parsed["devices"]["R3"] == pytest.approx(0.25)
    assert parsed["devices"]["C2"] == pytest.approx(2 * 2.5e-5)
    assert parsed["devices"]["Ms4"] == pytest.approx(0.04 + 0.01)
    assert parsed["sources"]["Q1.rbi"] == pytest.approx(0.09)
    assert parsed["sources"]["Q1.shot_c"] == pytest.approx(0.04)
    assert parsed["sources"]["Ms4.idid"] == pytest.approx(0.0225 + 0.01)
    assert parsed["sources"]["Ms4.flicker"] == pytest.approx(0.01)


def test_noise_summary_without_source_fails():
    with pytest.raises(check.CheckError):
        check.parse_noise(NOISE_LOG.replace("onoise_rsource =", "onoise_other ="), devices=LOG_DEVICES)


def test_noise_summary_with_unknown_device_fails():
    with pytest.raises(check.CheckError, match="xq9"):
        check.parse_noise(NOISE_LOG + "onoise_q.x1.xq9.qnpn13g2 = 1.0e-10\n", devices=LOG_DEVICES)


def test_noise_summary_with_unknown_element_fails():
    with pytest.raises(check.CheckError, match="element"):
        check.parse_noise(NOISE_LOG + "onoise_n.x1.xms4_3.nsg13_hv_nmos = 1.0e-10\n", devices=LOG_DEVICES)


def test_noise_summary_with_garbled_value_fails():
    for value in ("nan", "1.0e-1o", ""):
        with pytest.raises(check.CheckError, match="cannot read"):
            check.parse_noise(NOISE_LOG + f"onoise_n.x1.xms4_3.nsg13_lv_nmos = {value}\n", devices=LOG_DEVICES)


def test_noise_summary_without_a_device_fails():
    text = "".join(line + "\n" for line in NOISE_LOG.splitlines() if ".xms4_" not in line)
    with pytest.raises(check.CheckError, match="Ms4"):
        check.parse_noise(text, devices=LOG_DEVICES)


# sg13_lv_nmos law

def test_law_against_ngspice(tmp_path):
    for w_um, l_um, ng in mosfit.FITTED_UNITS:
        law = mos.unit(w_um, l_um, ng, 1)
        data, _ = mosfit.sweep(w_um, l_um, ng, tmp_path / f"l{l_um:g}")
        for name, (error, place) in mosfit.law_error(law, data).items():
            print(f"l={l_um:g} um {name}: largest error {100 * error:+.2f} % at Vgs {place[0]:.2f} V, "
                  f"Vds {place[1]:.2f} V")
            assert abs(error) < 0.02, (l_um, name)
        at = (np.abs(data["drain_v"] - mosfit.WORK_DRAIN_V) < 1e-9) & (data["gate_v"] > 0.3 - 1e-9) \
            & (data["gate_v"] < 0.5 + 1e-9)
        vdsat = law.vdsat(data["gate_v"][at])
        print(f"l={l_um:g} um Vdsat: largest error {1e3 * np.max(np.abs(vdsat - data['vdss_v'][at])):.1f} mV")
        assert np.max(np.abs(vdsat - data["vdss_v"][at])) < 0.005, l_um


def test_mosfit_keeps_one_sweep_folder_for_each_unit(tmp_path):
    folder = tmp_path / "fit"
    result = subprocess.run([sys.executable, "-m", "atrel.hand.mosfit", "--folder", str(folder)], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("Fit(") == len(mosfit.FITTED_UNITS)
    kept = {f"w{w_um:g}_l{l_um:g}": (w_um, l_um, ng) for w_um, l_um, ng in mosfit.FITTED_UNITS}
    assert sorted(path.name for path in folder.iterdir()) == sorted(kept)
    for name, (w_um, l_um, ng) in kept.items():
        assert f"w={w_um}u l={l_um}u ng={ng}" in (folder / name / "deck.cir").read_text(), name
        assert len(mosfit.read_sweep(folder / name / "sweep.dat")["gate_v"]) > 0, name


def synthetic_sweep(law, errors):
    """A diode and an output point at each gate voltage, whose currents miss the law by the given errors."""
    gate = np.array([0.35, 0.45, 0.35, 0.45])
    drain = np.array([0.0, 0.0, 0.4, 0.4])
    diode = law.drain_current(gate, gate)[0]
    output = law.drain_current(gate, drain)[0]
    expected = np.array(errors)
    return {"gate_v": gate, "drain_v": drain, "diode_a": diode / (1 + expected),
            "out_a": output / (1 + expected)}


def test_law_error_picks_the_largest_in_both_orders():
    law = mos.unit(40.0, 0.5, 1, 1)
    first = mosfit.law_error(law, synthetic_sweep(law, [0.01, -0.03, 0.02, 0.005]))
    second = mosfit.law_error(law, synthetic_sweep(law, [-0.03, 0.01, 0.005, 0.02]))
    assert first["diode"][0] == pytest.approx(-0.03) and first["diode"][1][0] == pytest.approx(0.45)
    assert second["diode"][0] == pytest.approx(-0.03) and second["diode"][1][0] == pytest.approx(0.35)
    assert first["output"][0] == pytest.approx(0.02) and first["output"][1] == pytest.approx((0.35, 0.4))
    assert second["output"][0] == pytest.approx(0.02) and second["output"][1] == pytest.approx((0.45, 0.4))


def test_law_error_without_points_fails():
    law = mos.unit(40.0, 0.5, 1, 1)
    with pytest.raises(mosfit.SweepError, match="diode"):
        mosfit.law_error(law, synthetic_sweep(law, [0.0] * 4), gates=(0.6, 0.7))


def test_sweep_file_is_read():
    data = mosfit.read_sweep(HAND_CASES / "sweep_good.dat")
    assert list(data["gate_v"]) == [0.3, 0.3, 0.4, 0.4]
    assert data["out_a"][3] == pytest.approx(2.4e-4)


@pytest.mark.parametrize("case, message", [
    ("sweep_nan.dat", "finite"), ("sweep_short_row.dat", "finite"), ("sweep_no_column.dat", "no column"),
    ("sweep_garbled.dat", "not a row"), ("sweep_missing.dat", "no such file")])
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(mosfit.SweepError, match=message):
        mosfit.read_sweep(HAND_CASES / case)


def test_diode_voltage_inverts_the_law():
    law = mos.unit(20.0, 1.0, 1, 1)
    for current in (2e-5, 1.6e-4, 6e-4):
        volts = law.diode_voltage(current)
        assert float(law.drain_current(volts, volts)[0]) == pytest.approx(current, rel=1e-6)
    with pytest.raises(ValueError):
        law.diode_voltage(0.0)


def test_units_scale_the_current():
    single, many = mos.unit(40.0, 0.5, 1, 1), mos.unit(40.0, 0.5, 1, 45)
    one, gm, gds = single.drain_current(0.4, 0.3)
    assert float(many.drain_current(0.4, 0.3)[0]) == pytest.approx(45 * float(one))
    # gm and gds from the law against finite differences
    step = 1e-6
    assert float(gm) == pytest.approx((single.drain_current(0.4 + step, 0.3)[0] - one) / step, rel=1e-3)
    assert float(gds) == pytest.approx((single.drain_current(0.4, 0.3 + step)[0] - one) / step, rel=1e-3)


def test_unfitted_unit_fails():
    with pytest.raises(kit.KitError, match="l=0.13"):
        mos.unit(40.0, 0.13, 1, 1)
    with pytest.raises(kit.KitError, match="10 um fingers"):
        mos.unit(40.0, 0.5, 4, 1)


def test_nmos_with_its_bulk_off_its_source_fails(sizes):
    devices = [d if d.name != "Ms4" else Device("Ms4", d.kind, ("e4b", "g4", "GND", "e4b"), d.role) for d in DEVICES]
    with pytest.raises(kit.KitError, match="Ms4"):
        circuit.build(sizes, devices=devices)
