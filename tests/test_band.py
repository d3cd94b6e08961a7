import dataclasses
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import jinja2
import numpy as np
import pytest

from atrel import benches, hand, runner, sizes as sizes_module, spice
from atrel.runner import Job
from atrel.target import Band, load

from conftest import CASES, ROOT

NARROW = CASES / "targets" / "narrow_band.toml"
DEFAULT = ROOT / "targets" / "uwb_lna.toml"
FIXED_BAND = CASES / "bands" / "sp_fixed_band.patch"
BAND_FIGURES = ("s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "nf_max_db", "flatness_db")
TOLERANCE_DB = 0.05
P1DB_GAIN_TOLERANCE_DB = 0.3
SUPPLY_V = 2.5
WORKERS = 3

# a plain sweep of the narrow band with its own measurements, run at 27 C
REFERENCE = """vvcc vcc 0 {vdd}
xdut in out vcc 0 lna
cin pin in 1u
cout out pout 1u
vp1 pin 0 dc 0 ac 1 portnum 1 z0 50
vp2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 101 2.4e9 2.5e9 1
let gain = db(s_2_1)
let input = db(s_1_1)
let output = db(s_2_2)
let noise = 10*log10(1 + (10^(real(nf)/10) - 1)*300.15/290)
meas sp s21_min_db min gain from=2.4e9 to=2.5e9
meas sp s21_max_db max gain from=2.4e9 to=2.5e9
meas sp s11_max_db max input from=2.4e9 to=2.5e9
meas sp s22_max_db max output from=2.4e9 to=2.5e9
meas sp nf_max_db max noise from=2.4e9 to=2.5e9
let flatness_db = s21_max_db - s21_min_db
echo flatness_db = $&flatness_db
meas sp s21_245_db find gain at=2.45e9
.endc
.end
"""


@pytest.fixture(scope="module")
def sizes():
    return sizes_module.load(benches.SIZES)


@pytest.fixture(scope="module")
def narrow():
    return load(NARROW)


@pytest.fixture(scope="module")
def default():
    return load(DEFAULT)


def sp_deck(sizes, bench, title):
    return spice.deck(sizes, bench, title=title, vdd=SUPPLY_V)


@pytest.fixture(scope="module")
def runs(sizes, narrow, default, tmp_path_factory):
    jobs = [Job("narrow", sp_deck(sizes, benches.render(narrow, sizes)["sp"], "sp, narrow target")),
            Job("default", sp_deck(sizes, benches.render(default, sizes)["sp"], "sp, default target")),
            Job("reference", sp_deck(sizes, REFERENCE, "plain sweep of 2.4 GHz to 2.5 GHz"))]
    figures = runner.run_batch(jobs, tmp_path_factory.mktemp("band"), WORKERS)
    return dict(zip((job.name for job in jobs), figures))


def misses(figures, reference, where):
    """Band figures further than the tolerance from the plain sweep's."""
    found = spice.require(figures, BAND_FIGURES, where)
    wanted = spice.require(reference, BAND_FIGURES, "reference")
    return {name: found[name] - wanted[name] for name in BAND_FIGURES
            if abs(found[name] - wanted[name]) > TOLERANCE_DB}


def show(runs):
    print(f"{'figure':12s} {'narrow':>9s} {'plain':>9s} {'default':>9s}")
    for name in BAND_FIGURES:
        print(f"{name:12s} {runs['narrow'][name]:9.4f} {runs['reference'][name]:9.4f} {runs['default'][name]:9.4f}")


# band figures against a plain sweep

def test_narrow_band_figures_match_a_plain_sweep(runs):
    show(runs)
    assert misses(runs["narrow"], runs["reference"], "narrow") == {}


def test_default_band_figures_differ(runs):
    found = misses(runs["default"], runs["reference"], "default")
    print(f"default band against the plain sweep: {found}")
    assert {"s21_min_db", "flatness_db"} <= set(found)
    for name in BAND_FIGURES:
        assert abs(runs["default"][name] - runs["narrow"][name]) > 1e-3, name


def test_gain_at_the_p1db_frequency(runs):
    assert runs["narrow"]["s21_p1db_db"] == pytest.approx(runs["reference"]["s21_245_db"], abs=TOLERANCE_DB)
    assert runs["default"]["s21_p1db_db"] == pytest.approx(runs["default"]["s21_2g_db"], abs=1e-6)


def test_wide_sweep_figures_stay(runs):
    for name in ("mu_min", "s21_2g_db", "nf_2g_db", "s21_min_11g_db", "nf_max_11g_db", "flatness_11g_db"):
        assert runs["narrow"][name] == pytest.approx(runs["default"][name], abs=1e-6), name


def test_hand_gain_at_the_p1db_frequency(sizes, narrow, runs):
    result = hand.analyse(sizes, freqs_hz=[2.45e9], spot_hz=benches.p1db_hz(narrow))
    print(f"S21 at 2.45 GHz: hand {result.spot['s21_db']:.3f} dB, ngspice {runs['narrow']['s21_p1db_db']:.3f} dB")
    assert result.spot["s21_db"] == pytest.approx(runs["narrow"]["s21_p1db_db"], abs=P1DB_GAIN_TOLERANCE_DB)


def test_fixed_band_template_is_caught(sizes, narrow, runs, tmp_path, monkeypatch):
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "atrel" / "templates", folder / "atrel" / "templates")
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(FIXED_BAND)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    patched = jinja2.Environment(loader=jinja2.FileSystemLoader(folder / "atrel" / "templates"),
                                 undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                 keep_trailing_newline=True)
    monkeypatch.setattr(benches, "templates", lambda: patched)
    bench = benches.render(narrow, sizes)["sp"]
    assert "sp lin 91 5e+08 5e+09 1" in bench
    figures = spice.run(sp_deck(sizes, bench, "sp, fixed band"), tmp_path / "run")
    found = misses(figures, runs["reference"], "patched")
    print(f"patched template against the plain sweep: {found}")
    assert found


# p1db at the target's frequency

def post(command):
    """Run the post command in the run's folder, as the sign-off does."""
    words = shlex.split(command)
    assert words[:3] == ["python3", "-m", "atrel.measure.p1db"]

    def measure(folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
        result = subprocess.run([sys.executable, *words[1:]], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stderr
        return spice.read_figures(result.stdout)
    return measure


def source_hz(bench):
    found = re.findall(r"^bemf emf 0 v=v\(amp\)\*sin\(2\*3\.141592653589793\*(\S+)\*time\)$", bench, re.M)
    assert len(found) == 1, bench
    return float(found[0])


def crossing_hz(path):
    """Frequency of the source from the rising zero crossings of its emf column."""
    data = np.loadtxt(path)
    time, emf = data[:, 2], data[:, 3]
    rising = np.nonzero((emf[:-1] < 0) & (emf[1:] >= 0))[0]
    assert len(rising) > 100
    edges = time[rising] - emf[rising] * (time[rising + 1] - time[rising]) / (emf[rising + 1] - emf[rising])
    return (len(edges) - 1) / (edges[-1] - edges[0])


def test_p1db_bench_at_the_target_frequency(sizes, narrow, runs, tmp_path):
    bench = benches.render(narrow, sizes)["p1db"]
    assert source_hz(bench) == 2.45e9
    command = benches.post_command(narrow)
    assert float(shlex.split(command)[shlex.split(command).index("--freq") + 1]) == 2.45e9
    job = Job("p1db", spice.deck(sizes, bench, title="p1db, narrow target", vdd=SUPPLY_V), 1, post(command))
    figures = runner.run_batch([job], tmp_path, 1)[0]
    gain = spice.require(figures, ("p1db_gain_db", "ip1db_dbm"), "p1db")["p1db_gain_db"]
    print(f"small-signal gain at 2.45 GHz: p1db {gain:.3f} dB, sp {runs['narrow']['s21_p1db_db']:.3f} dB")
    assert gain == pytest.approx(runs["narrow"]["s21_p1db_db"], abs=P1DB_GAIN_TOLERANCE_DB)
    assert crossing_hz(tmp_path / "p1db" / "p1db.dat") == pytest.approx(2.45e9, rel=1e-3)


def test_default_p1db_bench_is_the_committed_one(default):
    committed = (ROOT / "benches" / "p1db.sp").read_text()
    assert benches.render(default)["p1db"] == committed
    assert benches.render()["p1db"] == committed


def test_default_post_command_is_the_signoff_one(default):
    configuration = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    posts = [bench.get("post") for bench in configuration["bench"] if bench["name"] == "p1db"]
    assert posts == [benches.post_command(default)] == [benches.post_command()]
    assert "--freq 2e+09 " in posts[0]


# sizing at the target's P1dB frequency

def test_hand_figures_at_the_p1db_frequency(sizes, narrow, default):
    from atrel import sizing
    figures = sizing.hand_figures(sizes, narrow, "tt")
    spots = hand.analyse(sizes, freqs_hz=[2e9, 2.45e9], spot_hz=2.45e9)
    assert figures["sp"]["s21_p1db_db"] == pytest.approx(float(spots.s21_db[1]), abs=1e-9)
    assert figures["sp"]["s21_2g_db"] == pytest.approx(float(spots.s21_db[0]), abs=1e-9)
    assert figures["p1db"]["op1db_dbm"] == pytest.approx(spots.op1db_dbm, abs=1e-9)
    assert min(sizing.p1db_branches(sizes, "tt", narrow).values()) == pytest.approx(spots.op1db_dbm, abs=1e-9)
    assert sizing.p1db_branches(sizes, "tt", narrow) != sizing.p1db_branches(sizes, "tt", default)


def test_p1db_estimate_reads_the_gain_at_the_p1db_frequency(sizes, narrow):
    from atrel import sizing
    from atrel.spice import MissingFigure
    low = sizing.p1db_raw(sizes, {"tt": {"sp": {"s21_p1db_db": 18.0, "s21_2g_db": 30.0}}}, "tt", narrow)
    high = sizing.p1db_raw(sizes, {"tt": {"sp": {"s21_p1db_db": 19.0, "s21_2g_db": 10.0}}}, "tt", narrow)
    assert all(high[name] == pytest.approx(low[name] - 1.0) for name in low)
    with pytest.raises(MissingFigure, match="s21_p1db_db"):
        sizing.p1db_raw(sizes, {"tt": {"sp": {"s21_2g_db": 18.0}}}, "tt", narrow)


def test_p1db_post_measures_at_the_target_frequency(narrow, default, monkeypatch):
    from atrel import sizing
    seen = []
    monkeypatch.setattr(benches.p1db, "measure", lambda path, freq, *rest: seen.append(freq) or {})
    sizing.p1db_post(narrow)("run")
    sizing.p1db_post(default)("run")
    assert seen == [2.45e9, 2e9]


# band grid

def test_default_band_grid_is_the_old_one():
    frequencies = benches.band_frequencies(0.5e9, 5e9)
    assert len(frequencies) == 91
    assert frequencies == pytest.approx([0.5e9 + 0.05e9 * index for index in range(91)], rel=1e-12, abs=0)


@pytest.mark.parametrize("low_ghz, high_ghz, points", [
    (2.4, 2.5, 21), (1.0, 2.0, 21), (1.0, 2.001, 22), (1.0, 1.999, 21), (0.5, 5.0, 91), (0.5, 5.001, 92)])
def test_band_grid_points(low_ghz, high_ghz, points):
    frequencies = benches.band_frequencies(low_ghz * 1e9, high_ghz * 1e9)
    assert len(frequencies) == points
    assert max(np.diff(frequencies)) <= benches.SP["f_step"] * (1 + 1e-12)


def test_narrow_band_has_at_least_21_points():
    frequencies = benches.band_frequencies(2.4e9, 2.5e9)
    assert len(frequencies) >= 21 and max(np.diff(frequencies)) <= 0.05e9


@pytest.mark.parametrize("low_hz, high_hz", [(2.4e9, 2.5e9), (0.5e9, 5e9), (0.73e9, 0.912345678e9), (1e9, 2.001e9)])
def test_band_edges_are_sweep_points(low_hz, high_hz):
    frequencies = benches.band_frequencies(low_hz, high_hz)
    assert frequencies[0] == low_hz and frequencies[-1] == high_hz


def test_rendered_sweep_is_the_target_band(narrow):
    odd = dataclasses.replace(narrow, band=Band(0.73, 0.912345678), p1db_ghz=0.8)
    for target, edges in ((narrow, (2.4e9, 2.5e9)), (odd, (0.73e9, 0.912345678e9))):
        sweeps = re.findall(r"^sp lin (\d+) (\S+) (\S+) 1$", benches.render(target)["sp"], re.M)
        assert len(sweeps) == 2
        points, low, high = sweeps[1]
        assert (float(low), float(high)) == edges
        assert int(points) == len(benches.band_frequencies(*edges))


@pytest.mark.parametrize("low_hz, high_hz", [
    (2.5e9, 2.4e9), (2.4e9, 2.4e9), (0.0, 1e9), (-1e9, 1e9), (float("nan"), 1e9), (1e9, float("inf")),
    ("1e9", 2e9), (True, 2e9), (None, 2e9)])
def test_garbled_band_fails(low_hz, high_hz):
    with pytest.raises(benches.BenchError):
        benches.band_points(low_hz, high_hz)


@pytest.mark.parametrize("change", [
    dict(band=Band(2.5, 2.4)), dict(p1db_ghz=2.6), dict(p1db_ghz=2.39), dict(p1db_ghz=float("nan")),
    dict(p1db_ghz=0.0), dict(band=Band(float("nan"), 2.5))])
def test_render_refuses_a_garbled_target(narrow, change):
    with pytest.raises(benches.BenchError):
        benches.render(dataclasses.replace(narrow, **change))


# band edges in ngspice, on a low-pass block whose S21 falls with frequency

SERIES_OHMS, SHUNT_FARADS = 20.0, 1e-12
# holds the block's nodes at DC
LEAK_OHMS = 1e6


def low_pass():
    return "\n".join([".subckt lna RFIN RFOUT VCC GND", f"rseries RFIN RFOUT {SERIES_OHMS!r}",
                      f"cshunt RFOUT GND {SHUNT_FARADS!r}", f"rleak RFOUT GND {LEAK_OHMS!r}", "rvcc VCC GND 10k", ".ends", ""])


def low_pass_s21_db(f_hz, z0=50.0):
    shunt = 1 / (1 / z0 + 1 / LEAK_OHMS + 2j * math.pi * f_hz * SHUNT_FARADS)
    return 20 * math.log10(abs(2 * shunt / (z0 + SERIES_OHMS + shunt)))


@pytest.mark.parametrize("low_ghz, high_ghz, p1db_ghz", [(2.4, 2.5, 2.45), (0.73, 0.912345678, 0.8), (0.5, 5.0, 2.0)])
def test_band_edges_in_ngspice(narrow, tmp_path, low_ghz, high_ghz, p1db_ghz):
    target = dataclasses.replace(narrow, band=Band(low_ghz, high_ghz), p1db_ghz=p1db_ghz)
    bench = benches.render(target)["sp"].replace("{vdd}", f"{SUPPLY_V:g}")
    figures = spice.run(f"* low-pass block over {low_ghz:g} GHz to {high_ghz:g} GHz\n{low_pass()}{bench}", tmp_path)
    expected = {"s21_max_db": low_pass_s21_db(low_ghz * 1e9), "s21_min_db": low_pass_s21_db(high_ghz * 1e9),
                "s21_p1db_db": low_pass_s21_db(p1db_ghz * 1e9), "s21_2g_db": low_pass_s21_db(2e9),
                "s21_min_11g_db": low_pass_s21_db(11e9), "s21_max_11g_db": low_pass_s21_db(0.5e9)}
    found = spice.require(figures, [*expected, "flatness_db"], "low-pass")
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name
    assert found["flatness_db"] == pytest.approx(expected["s21_max_db"] - expected["s21_min_db"], abs=1e-3)
