import json
import os
import shutil
import subprocess
import sys
import time

import numpy as np
import pytest

from atrel import hand, sizes as sizes_file
from atrel.hand import check, kit

from conftest import ROOT

SIZES = ROOT / "design" / "lna" / "sizes.toml"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(SIZES)


@pytest.fixture(scope="module")
def typical(sizes):
    return hand.analyse(sizes, freqs_hz=[check.SPOT_HZ])


def run_comparison(project, kind, folder):
    """Run the comparison in its own process from a project tree (the checkout or a patched copy)."""
    environment = dict(os.environ, PYTHONPATH=str(project), PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "atrel.hand.check", kind, "--folder", str(folder),
                             "--sizes", str(project / "design" / "lna" / "sizes.toml")],
                            cwd=project, env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode not in (0, 1) or not result.stdout.strip():
        raise AssertionError(f"comparison {kind} could not run:\n{result.stderr}")
    return json.loads(result.stdout)


def patched_copy(tmp_path, patch):
    project = tmp_path / "project"
    for part in ("atrel", "design", "signoff"):
        shutil.copytree(ROOT / part, project / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / patch)], cwd=project,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return project


# operating point

def test_operating_point_against_ngspice(sizes, typical, tmp_path):
    reference = check.spice_op(sizes, tmp_path / "op")
    print(f"{'device':8s} {'hand Vce':>9s} {'ngspice':>9s}")
    for name, value in reference["vce"].items():
        print(f"{name:8s} {typical.vce[name]:9.4f} {value:9.4f}")
    print(f"idd hand {1e3 * typical.idd_a:.3f} mA, ngspice {1e3 * reference['idd_a']:.3f} mA")
    assert set(reference["vce"]) == set(typical.vce)
    for name, value in reference["vce"].items():
        assert abs(typical.vce[name] - value) < 0.020, name
    assert abs(typical.idd_a / reference["idd_a"] - 1) < 0.02


def test_evaluation_returns_every_figure(sizes):
    freqs = np.linspace(0.5e9, 10e9, 20)
    start = time.perf_counter()
    result = hand.analyse(sizes, freqs_hz=freqs)
    print(f"one evaluation over {len(freqs)} frequencies: {1e3 * (time.perf_counter() - start):.1f} ms")
    for array in (result.s21_db, result.s11_db, result.s22_db, result.nf_db, result.zin, result.zout):
        assert array.shape == freqs.shape and np.all(np.isfinite(array))
    assert result.rout_ohm > 0 and np.isfinite(result.op1db_dbm)
    assert result.eq4_f1 > 1


# noise figure against ngspice

def test_noise_against_ngspice(typical, tmp_path):
    outcome = run_comparison(ROOT, "noise", tmp_path)
    hand.print_terms(typical)
    hand_nf = 10 * np.log10(1 + outcome["hand"])
    spice_nf = 10 * np.log10(1 + outcome["spice"])
    print(f"F - 1 hand {outcome['hand']:.4f} ({hand_nf:.2f} dB), ngspice {outcome['spice']:.4f} "
          f"({spice_nf:.2f} dB)")
    devices = {}
    for term in typical.noise_terms:
        devices[term.device] = devices.get(term.device, 0.0) + term.value
    for name, value in sorted(outcome["spice_devices"].items(), key=lambda item: -item[1]):
        print(f"{name:8s} hand {devices.get(name, 0.0):8.4f} ngspice {value:8.4f}")
    assert outcome["within"], outcome
    for name, value in outcome["spice_devices"].items():
        if value >= 0.05 * outcome["spice"]:
            assert check.within(devices[name], value), name


def test_noise_fault_is_caught(typical, tmp_path):
    share = typical.noise.q1_total / typical.noise.f_minus_1
    print(f"Q1 share of F - 1: {share:.2f}")
    assert share >= 0.30
    project = patched_copy(tmp_path, "hand_noise_q1_doubled.patch")
    outcome = run_comparison(project, "noise", tmp_path / "run")
    print(f"patched hand F - 1 {outcome['hand']:.4f}, ngspice {outcome['spice']:.4f}")
    assert not outcome["within"]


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
    project = patched_copy(tmp_path, "hand_rout_r7_doubled.patch")
    outcome = run_comparison(project, "rout", tmp_path / "run")
    print(f"patched hand Rout {outcome['hand']:.2f} ohm, ngspice {outcome['spice']:.2f} ohm")
    assert not outcome["within"]


# comparison limits

def test_within_limits():
    assert check.within(1.24, 1.0) and check.within(1 / 1.24, 1.0)
    assert not check.within(1.26, 1.0) and not check.within(1 / 1.26, 1.0)
    with pytest.raises(check.CheckError):
        check.within(float("nan"), 1.0)
    with pytest.raises(check.CheckError):
        check.within(1.0, 0.0)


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

NOISE_LOG = """onoise_spectrum = 4.0e-09
onoise_rsource = 2.0e-09
onoise_q.x1.xq1.qnpn13g2 = 1.0e-09
onoise_q.x1.xq1.qnpn13g2_rbi = 6.0e-10
onoise_r.x1.xq1.rsub = 1.0e-10
onoise_n.x1.xr3.nr1 = 1.0e-09
onoise_n.x1.xr3.nr1_body thermal noise = 9.0e-10
onoise_r.x1.xc2_1.r1 = 1.0e-11
onoise_r.x1.xc2_2.r1 = 1.0e-11
"""


def test_noise_summary_is_parsed():
    parsed = check.parse_noise(NOISE_LOG)
    assert parsed["f_minus_1"] == pytest.approx(3.0)
    assert parsed["devices"]["Q1"] == pytest.approx(0.25 + 0.0025)
    assert parsed["devices"]["R3"] == pytest.approx(0.25)
    assert parsed["devices"]["C2"] == pytest.approx(2 * 2.5e-5)
    assert parsed["sources"]["Q1.rbi"] == pytest.approx(0.09)


def test_noise_summary_without_source_fails():
    with pytest.raises(check.CheckError):
        check.parse_noise(NOISE_LOG.replace("onoise_rsource", "onoise_other"))


def test_noise_summary_with_unknown_device_fails():
    with pytest.raises(check.CheckError, match="xq9"):
        check.parse_noise(NOISE_LOG + "onoise_q.x1.xq9.qnpn13g2 = 1.0e-10\n")
