import math
import os
import shlex
import subprocess
import sys

import numpy as np
import pytest

from atrel import benches
from atrel.measure import p1db
from atrel.measure.p1db import MeasureError
from conftest import ROOT

RS = 50.0
GAIN = 10.0
SAMPLE_S = 5e-12


def input_dbm(volts, rs=RS):
    """Available power of a matched source whose input node swings by volts."""
    return 10 * math.log10(volts ** 2 / (2 * rs) * 1e3)


def cubic_for(ip1db_dbm, a1=GAIN, rs=RS):
    """The a3 of out = a1 v - a3 v^3 whose fundamental gain is 1 dB down at ip1db_dbm."""
    volts_squared = 2 * rs * 10 ** ((ip1db_dbm - 30) / 10)
    return a1 * (1 - 10 ** (-1 / 20)) / (0.75 * volts_squared)


def compression_point(a1, a3, rs=RS):
    volts = math.sqrt((a1 - a1 * 10 ** (-1 / 20)) / (0.75 * a3))
    return input_dbm(volts, rs)


@pytest.fixture(scope="module")
def source():
    pairs, count, stop = benches.staircase(RS)
    time = np.arange(0.0, stop + 0.5 * SAMPLE_S, SAMPLE_S)
    amplitude = np.interp(time, *zip(*pairs))
    emf = amplitude * np.sin(2 * np.pi * benches.P1DB["f_hz"] * time)
    return time, amplitude, emf


def write_data(path, source, a3, a1=GAIN, amplitude_scale=1.0):
    time, amplitude, emf = source
    volts = emf / 2
    output = a1 * volts - a3 * volts ** 3
    columns = np.column_stack([time, amplitude * amplitude_scale, time, emf, time, output])
    np.savetxt(path, columns, fmt="% .8e", delimiter=" ", newline=" \n")
    return path


def measure(path):
    settings = benches.P1DB
    return p1db.measure(path, settings["f_hz"], settings["first_dbm"], settings["step_db"], settings["periods"],
                        settings["settle_periods"], settings["first_settle_ns"], RS, RS)


def test_cubic_compression_point(tmp_path, source):
    a3 = 200.0
    expected = compression_point(GAIN, a3)
    assert -25 < expected < -8
    figures = measure(write_data(tmp_path / "p1db.dat", source, a3))
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["p1db_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(expected + 20 * math.log10(GAIN) - 1, abs=0.15)


def test_compression_just_before_the_last_step(tmp_path, source):
    a3 = cubic_for(benches.P1DB["last_dbm"] - 0.1)
    expected = compression_point(GAIN, a3)
    assert expected == pytest.approx(benches.P1DB["last_dbm"] - 0.1)
    figures = measure(write_data(tmp_path / "p1db.dat", source, a3))
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_compression_just_after_the_last_step(tmp_path, source):
    a3 = cubic_for(benches.P1DB["last_dbm"] + 0.1)
    with pytest.raises(MeasureError, match="never fell 1 dB"):
        measure(write_data(tmp_path / "p1db.dat", source, a3))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure(tmp_path / "p1db.dat")


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_line(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, 200.0)
    edit_line(path, 1000, lambda line: line.replace("e", "x", 1))
    with pytest.raises(MeasureError, match=":1001: not a row of numbers"):
        measure(path)


@pytest.mark.parametrize("change", [lambda line: line.rsplit(None, 1)[0], lambda line: line + " 0.0"],
                         ids=["five", "seven"])
def test_wrong_column_count(tmp_path, source, change):
    path = edit_line(write_data(tmp_path / "p1db.dat", source, 200.0), 2000, change)
    with pytest.raises(MeasureError, match=":2001: expected 6 columns"):
        measure(path)


def test_too_few_rows(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, 200.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:99]) + "\n")
    with pytest.raises(MeasureError, match="only 99 rows"):
        p1db.read_columns(path)
    path.write_text("\n".join(lines[:100]) + "\n")
    assert len(p1db.read_columns(path)[0]) == 100
    with pytest.raises(MeasureError):
        measure(path)


def test_truncated_transient(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, cubic_for(benches.P1DB["last_dbm"] - 0.1))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="never fell 1 dB"):
        measure(path)


@pytest.mark.parametrize("scale, fails", [(1.002, True), (0.998, True), (1.0005, False)])
def test_source_amplitude_against_the_staircase(tmp_path, source, scale, fails):
    path = write_data(tmp_path / "p1db.dat", source, 200.0, amplitude_scale=scale)
    if fails:
        with pytest.raises(MeasureError, match="step 0: source amplitude"):
            measure(path)
    else:
        assert measure(path)["ip1db_dbm"] == pytest.approx(compression_point(GAIN, 200.0), abs=0.1)


def test_source_one_step_behind(tmp_path, source):
    time, amplitude, emf = source
    lagging = np.interp(time - 6 / benches.P1DB["f_hz"], time, amplitude)
    path = write_data(tmp_path / "p1db.dat", (time, lagging, emf), 200.0)
    with pytest.raises(MeasureError, match="step 1: source amplitude"):
        measure(path)


def post(*arguments):
    command = shlex.split(benches.post_command())
    assert command[:3] == ["python3", "-m", "atrel.measure.p1db"]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, *command[1:], *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_line_prints_the_compression_point(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, 200.0)
    result = post("--data", path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(compression_point(GAIN, 200.0), abs=0.1)


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = post("--data", tmp_path / "p1db.dat")
    assert result.returncode == 1
    assert "p1db.dat: no such file" in result.stderr
    assert "ip1db_dbm" not in result.stdout


def test_command_line_fails_without_compression(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, cubic_for(benches.P1DB["last_dbm"] + 0.1))
    result = post("--data", path)
    assert result.returncode == 1
    assert "never fell 1 dB" in result.stderr
    assert "ip1db_dbm" not in result.stdout
