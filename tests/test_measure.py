import math
import os
import shlex
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from atrel import benches
from atrel.measure import p1db
from atrel.measure.p1db import MeasureError
from conftest import CASES, ROOT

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


# DC Vce and swing at -20 dBm of each HBT the p1db bench writes, Q4 and Q3 in antiphase with Q1
VCE = {"q1": (1.20, 0.20, 0.0), "q2": (1.05, 0.05, 0.0), "q4": (1.10, 0.15, 0.5), "q3": (0.80, 0.02, 0.5)}


def write_data(path, source, a3, a1=GAIN, amplitude_scale=1.0, vce=None):
    time, amplitude, emf = source
    volts = emf / 2
    output = a1 * volts - a3 * volts ** 3
    columns = [time, amplitude * amplitude_scale, time, emf, time, output]
    for dc, swing, offset in (vce or {}).values():
        phase = 2 * np.pi * (benches.P1DB["f_hz"] * time - offset)
        columns += [time, dc + swing * amplitude / benches.emf_volts(-20.0, RS) * np.sin(phase)]
    columns = np.column_stack(columns)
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
    path = write_data(tmp_path / "p1db.dat", source, 200.0, vce=VCE)
    result = post("--data", path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(compression_point(GAIN, 200.0), abs=0.1)
    assert float(printed["vce_peak_v"]) == pytest.approx(1.40, abs=1e-6)
    for name, (dc, swing, _) in VCE.items():
        assert float(printed[f"vce_peak_{name}_v"]) == pytest.approx(dc + swing, abs=1e-6)


def test_command_line_takes_the_peak_at_the_specified_input_p1db():
    binding = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]
    assert p1db.specified_ip1db() == next(row["min"] for row in binding if row["name"] == "ip1db") == -20.0


def test_command_line_prints_a_peak_just_past_its_limit_as_it_is(tmp_path, source):
    # the sample at the crest of the step is written as 1.50000100e+00
    path = write_data(tmp_path / "p1db.dat", source, 200.0, vce=dict(VCE, q4=(1.20, 0.300001, 0.5)))
    result = post("--data", path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["vce_peak_v"] == printed["vce_peak_q4_v"] == "1.500001"


def test_command_line_fails_without_the_vce_columns(tmp_path, source):
    result = post("--data", write_data(tmp_path / "p1db.dat", source, 200.0))
    assert result.returncode == 1
    assert "expected 14 columns" in result.stderr
    assert "vce_peak_v" not in result.stdout


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = post("--data", tmp_path / "p1db.dat")
    assert result.returncode == 1
    assert "p1db.dat: no such file" in result.stderr
    assert "ip1db_dbm" not in result.stdout


def test_command_line_fails_without_compression(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, cubic_for(benches.P1DB["last_dbm"] + 0.1), vce=VCE)
    result = post("--data", path)
    assert result.returncode == 1
    assert "never fell 1 dB" in result.stderr
    assert "ip1db_dbm" not in result.stdout


# peak Vce at the specified input P1dB, on the short staircase of the case files

PEAK_CASES = CASES / "p1db"
# the staircase of tests/cases/p1db/write.py
SHORT = dict(freq=1e9, first_dbm=-21.5, step_db=0.5, periods=2, settle_periods=1, first_settle_ns=1.0, rs=50.0)


def vce_peak(path, freq, first_dbm, step_db, periods, settle_periods, first_settle_ns, rs, hbts, dbm):
    """The Vce figures alone, because the case files are too short to compress."""
    time, amplitude, _, vce = p1db.read_columns(path, hbts)
    return p1db.peak_figures(p1db.vce_peaks(time, amplitude, vce, freq, first_dbm, step_db, periods, settle_periods,
                                            first_settle_ns, rs, dbm))


def case_peak(name, dbm=-20.0, hbts=("q1", "q4")):
    return vce_peak(PEAK_CASES / name, SHORT["freq"], SHORT["first_dbm"], SHORT["step_db"], SHORT["periods"],
                    SHORT["settle_periods"], SHORT["first_settle_ns"], SHORT["rs"], hbts, dbm)


# the unsettled period of the step rings to 1.95 V and the next step swings past 1.45 V: neither counts
@pytest.mark.parametrize("name, q1, q4", [("q1_greater.dat", 1.45, 1.30), ("q4_greater.dat", 1.30, 1.45)])
def test_greatest_vce_wins_whichever_column_holds_it(name, q1, q4):
    figures = case_peak(name)
    assert figures["vce_peak_q1_v"] == pytest.approx(q1, abs=1e-9)
    assert figures["vce_peak_q4_v"] == pytest.approx(q4, abs=1e-9)
    assert figures["vce_peak_v"] == pytest.approx(1.45, abs=1e-9)


def test_vce_just_past_the_limit_is_reported_as_it_is():
    figures = case_peak("just_past.dat")
    assert figures["vce_peak_v"] == figures["vce_peak_q4_v"] == 1.500001


def test_missing_vce_column_fails():
    with pytest.raises(MeasureError, match="missing_column.dat:2: expected 10 columns"):
        case_peak("missing_column.dat")


def test_garbled_line_in_the_vce_data_fails():
    with pytest.raises(MeasureError, match=":62: not a row of numbers"):
        case_peak("garbled.dat")


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_vce_that_is_not_a_number_fails(tmp_path, word):
    lines = (PEAK_CASES / "q1_greater.dat").read_text().splitlines()
    words = lines[70].split()
    words[7] = word
    lines[70] = " ".join(words)
    path = tmp_path / "p1db.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":71: not a finite number"):
        vce_peak(path, SHORT["freq"], SHORT["first_dbm"], SHORT["step_db"], SHORT["periods"],
                      SHORT["settle_periods"], SHORT["first_settle_ns"], SHORT["rs"], ("q1", "q4"), -20.0)


@pytest.mark.parametrize("dbm, message", [(-20.25, "has no step at -20.25 dBm"), (-22.0, "has no step at -22 dBm"),
                                          (-18.5, "transient ends at 1.3e-08 s, before the step at -18.5 dBm")])
def test_no_step_at_the_power_fails(dbm, message):
    with pytest.raises(MeasureError, match=message):
        case_peak("q1_greater.dat", dbm)


def test_step_at_the_power_with_another_source_level_fails():
    # the file's staircase starts 0.5 dB higher than the one it is read with
    with pytest.raises(MeasureError, match="step 4: source amplitude"):
        vce_peak(PEAK_CASES / "q1_greater.dat", SHORT["freq"], SHORT["first_dbm"] - 0.5, SHORT["step_db"],
                      SHORT["periods"], SHORT["settle_periods"], SHORT["first_settle_ns"], SHORT["rs"], ("q1", "q4"),
                      -20.0)


def test_no_vce_column_to_peak_fails(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, 200.0)
    settings = benches.P1DB
    with pytest.raises(MeasureError, match="no Vce column"):
        p1db.measure(path, settings["f_hz"], settings["first_dbm"], settings["step_db"], settings["periods"],
                     settings["settle_periods"], settings["first_settle_ns"], RS, RS, (), -20.0)


def test_sizing_reader_leaves_the_peak_out(tmp_path, source):
    path = write_data(tmp_path / "p1db.dat", source, 200.0, vce=VCE)
    figures = benches.measure_p1db(path)
    assert set(figures) == {"ip1db_dbm", "op1db_dbm", "p1db_gain_db"}
    assert figures["ip1db_dbm"] == pytest.approx(compression_point(GAIN, 200.0), abs=0.1)
