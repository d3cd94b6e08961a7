import pickle
import sys
import types
from pathlib import Path

import pytest

from atrel import cli
from atrel.target import TargetError, UnreachableTarget, load
from conftest import CASES, ROOT, atrel, snapshot

BROKEN = {
    "garbled": ("gain.s21_min_db", "not valid TOML"),
    "unknown_key": ("gain.s21_typ_db", "unknown key"),
    "unknown_table": ("noise", "unknown table"),
    "wrong_type": ("gain.s21_min_db", 'expected a number, got "high"'),
    "bool_value": ("supply.vcc_v", "expected a number, got true"),
    "nan_value": ("limits.op1db_min_dbm", "finite"),
    "missing_field": ("limits.nf_max_db", "missing"),
    "missing_table": ("ports", "missing table"),
    "not_a_table": ("band", "expected a table"),
    "band_equal": ("band.f_low_ghz", "must be below band.f_high_ghz"),
    "band_zero": ("band.f_low_ghz", "must be positive"),
    "gain_order": ("gain.s21_min_db", "above gain.s21_max_db"),
    "slow_above_max": ("gain.s21_slow_min_db", "above gain.s21_max_db"),
    "rs_zero": ("ports.rs_ohm", "must be positive"),
    "rl_negative": ("ports.rl_ohm", "must be positive"),
    "vcc_zero": ("supply.vcc_v", "must be positive"),
    "idd_negative": ("supply.idd_max_ma", "must be positive"),
    "vce_zero": ("limits.vce_max_v", "must be positive"),
    "nf_zero": ("limits.nf_max_db", "must be positive"),
}


def test_every_case_file_is_listed():
    # the unreachable target parses; tests/test_sizing.py runs it
    assert sorted(path.stem for path in (CASES / "targets").glob("*.toml")) == sorted([*BROKEN, "unreachable"])


def test_default_target():
    target = load(ROOT / "targets" / "uwb_lna.toml")
    assert (target.band.f_low_ghz, target.band.f_high_ghz) == (0.5, 5.0)
    assert (target.gain.s21_min_db, target.gain.s21_max_db, target.gain.s21_slow_min_db) == (17.0, 19.0, 15.0)
    assert (target.ports.rs_ohm, target.ports.rl_ohm) == (50.0, 50.0)
    assert (target.supply.vcc_v, target.supply.idd_max_ma) == (2.5, 13.9)
    assert (target.limits.vce_max_v, target.limits.op1db_min_dbm, target.limits.nf_max_db) == (1.40, -3.0, 4.0)
    with pytest.raises(AttributeError):
        target.gain.s21_min_db = 20.0


def edited(tmp_path, old, new):
    text = (ROOT / "targets" / "uwb_lna.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def test_whole_numbers_are_numbers(tmp_path):
    target = load(edited(tmp_path, "vcc_v = 2.5", "vcc_v = 3"))
    assert target.supply.vcc_v == 3.0 and isinstance(target.supply.vcc_v, float)


@pytest.mark.parametrize("old, new", [
    ("s21_min_db = 17.0", "s21_min_db = 19.0"),
    ("s21_slow_min_db = 15.0", "s21_slow_min_db = 19.0"),
    ("f_low_ghz = 0.5", "f_low_ghz = 4.999"),
    ("rs_ohm = 50.0", "rs_ohm = 1e-3"),
])
def test_limits_themselves_are_accepted(tmp_path, old, new):
    load(edited(tmp_path, old, new))


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_target_in_process(case):
    key, problem = BROKEN[case]
    path = CASES / "targets" / f"{case}.toml"
    with pytest.raises(TargetError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: {key}: ")
    assert problem in str(caught.value)


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_target_leaves_design_alone(case, design_copy):
    key, problem = BROKEN[case]
    before = snapshot(design_copy)
    relative = Path("tests/cases/targets") / f"{case}.toml"
    result = atrel("size", relative, "--design", design_copy, "--trials", 1, "--workers", 1)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"error: {relative}: {key}: "), result.stderr
    assert problem in result.stderr
    assert "Traceback" not in result.stderr
    assert snapshot(design_copy) == before


def test_missing_target_file(design_copy):
    before = snapshot(design_copy)
    result = atrel("size", "targets/absent.toml", "--design", design_copy)
    assert result.returncode == 2
    assert result.stderr.strip() == "error: targets/absent.toml: no such file"
    assert snapshot(design_copy) == before


def test_unreachable_target_message_and_pickle():
    error = UnreachableTarget("targets/x.toml", "gain.s21_min_db", "best 12.3 dB at hbt_wcs")
    assert str(error) == "targets/x.toml: gain.s21_min_db: cannot be met: best 12.3 dB at hbt_wcs"
    copy = pickle.loads(pickle.dumps(error))
    assert type(copy) is UnreachableTarget and str(copy) == str(error)
    assert isinstance(error, TargetError)


def test_unreachable_target_from_sizing(monkeypatch, capsys, design_copy):
    before = snapshot(design_copy)

    def size(target, design, trials, workers):
        with cli.staged(design) as folder:
            (folder / "lna" / "sizes.toml").write_text("half written\n")
            raise UnreachableTarget(target.path, "gain.s21_min_db", "best 12.3 dB at hbt_wcs")

    monkeypatch.setitem(sys.modules, "atrel.sizing", types.SimpleNamespace(size=size))
    status = cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy)])
    assert status == 2
    assert "gain.s21_min_db: cannot be met: best 12.3 dB" in capsys.readouterr().err
    assert snapshot(design_copy) == before
    assert sorted(path.name for path in design_copy.parent.iterdir()) == ["design"]


def test_size_hands_over_target_and_counts(monkeypatch, design_copy):
    calls = []
    monkeypatch.setitem(sys.modules, "atrel.sizing",
                        types.SimpleNamespace(size=lambda *arguments: calls.append(arguments)))
    monkeypatch.setenv("ATREL_WORKERS", "3")
    assert cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy),
                     "--trials", "7"]) == 0
    [(target, design, trials, workers)] = calls
    assert (target.gain.s21_max_db, design, trials, workers) == (19.0, design_copy, 7, 3)


@pytest.mark.parametrize("option", [["--trials", "0"], ["--workers", "two"]])
def test_bad_counts_are_refused(option):
    result = atrel("size", "targets/uwb_lna.toml", *option)
    assert result.returncode == 2
    assert option[0] in result.stderr


def test_replace_folder(tmp_path):
    dest, new = tmp_path / "design", tmp_path / "new"
    (dest / "lna").mkdir(parents=True)
    (dest / "lna" / "old.txt").write_text("old")
    (new / "lna").mkdir(parents=True)
    (new / "lna" / "new.txt").write_text("new")
    cli.replace_folder(new, dest)
    assert snapshot(dest) == {"lna/new.txt": b"new"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["design"]


def test_replace_folder_into_nothing(tmp_path):
    new = tmp_path / "new"
    new.mkdir()
    (new / "a.txt").write_text("a")
    cli.replace_folder(new, tmp_path / "design")
    assert snapshot(tmp_path / "design") == {"a.txt": b"a"}


def test_staged_keeps_what_it_does_not_write(design_copy):
    before = snapshot(design_copy)
    with cli.staged(design_copy) as folder:
        (folder / "lna" / "sizes.toml").write_text("rewritten\n")
    after = snapshot(design_copy)
    assert after["lna/sizes.toml"] == b"rewritten\n"
    assert {name: data for name, data in after.items() if name != "lna/sizes.toml"} == \
        {name: data for name, data in before.items() if name != "lna/sizes.toml"}
    assert sorted(path.name for path in design_copy.parent.iterdir()) == ["design"]
