import pickle
import sys
import types
from pathlib import Path

import pytest

from atrel import cli, corners
from atrel.target import TargetError, UnreachableTarget, load
from conftest import CASES, ROOT, atrel, snapshot

BROKEN = {
    "garbled": ("typical.s21_min_db", "not valid TOML"),
    "unclosed_header": ("line 18", "not valid TOML"),
    "unknown_key": ("typical.s21_typ_db", "unknown key"),
    "unknown_table": ("limits", "unknown table"),
    "wrong_type": ("typical.s21_min_db", 'expected a number, got "high"'),
    "bool_value": ("supply.vcc_v", "expected a number, got true"),
    "nan_value": ("typical.op1db_min_dbm", "finite"),
    "missing_field": ("ports.rl_ohm", "missing"),
    "missing_table": ("ports", "missing table"),
    "not_a_table": ("band", "expected a table"),
    "band_equal": ("band.f_low_ghz", "must be below band.f_high_ghz"),
    "band_zero": ("band.f_low_ghz", "must be positive"),
    "gain_order": ("typical.s21_min_db", "above typical.s21_max_db"),
    "floor_above_window": ("every_corner.s21_min_db", "above typical.s21_max_db"),
    "rs_zero": ("ports.rs_ohm", "must be positive"),
    "rl_negative": ("ports.rl_ohm", "must be positive"),
    "vcc_zero": ("supply.vcc_v", "must be positive"),
    "idd_negative": ("every_corner.idd_max_ma", "must be positive"),
    "vce_zero": ("typical.vce_max_v", "must be positive"),
    "nf_zero": ("every_corner.nf_max_db", "must be positive"),
    "p1db_outside": ("p1db.f_ghz", "outside the band"),
    "unknown_corner": ("corners.check", "unknown corner hot"),
    "corner_twice": ("corners.check", "tt named twice"),
    "refine_without_tt": ("corners.refine", "must hold tt"),
    "p1db_not_refined": ("corners.p1db", "mos_ss not in corners.refine"),
    "samples_negative": ("corners.samples", "at least 0"),
    "end_without_supply": ("corners.ends[0]", "expected corner, temp_c and vcc_v"),
}
# targets that parse; the sizing tests run them
SIZED = ["unreachable", "unreachable_rows", "near_miss", "narrow_band", "band_2g_3g", "band_1g1_1g7"]


def test_every_case_file_is_listed():
    found = sorted(path.stem for path in (CASES / "targets").glob("*.toml"))
    assert found == sorted([*BROKEN, *SIZED, "no_rows"])


def test_default_target():
    target = load(ROOT / "targets" / "uwb_lna.toml")
    assert (target.band.f_low_ghz, target.band.f_high_ghz, target.p1db_ghz) == (0.5, 5.0, 2.0)
    assert (target.ports.rs_ohm, target.ports.rl_ohm, target.supply.vcc_v) == (50.0, 50.0, 2.5)
    typical = {row.name: row.limit for row in target.typical}
    assert typical == {"typical.s21_min_db": 17.0, "typical.s21_max_db": 19.0, "typical.idd_max_ma": 13.9,
                       "typical.vce_max_v": 1.40, "typical.op1db_min_dbm": -3.0}
    assert target.row("typical.op1db_min_dbm").figure == "op1db_dbm"
    assert target.corners.samples == 40 and len(target.corners.check) == 15
    with pytest.raises(AttributeError):
        target.band.f_low_ghz = 1.0


# listed miss: the target format has no key for the stability rows yet, so the sizing does not carry them
@pytest.mark.xfail(strict=True, raises=KeyError,
                   reason="the default target has no row for sp.mu_min and sp_package.mu_min, binding since the "
                          "specification gained its stability rows")
def test_default_target_holds_every_limit_of_the_specification():
    # the default target is the specification's: the same figure, sense and limit, or tighter
    target = load(ROOT / "targets" / "uwb_lna.toml")
    rows = {(row.bench, row.figure): row for row in target.every_corner}
    for row in corners.rows():
        if row.samples or row.name in corners.SAFETY:
            continue
        mine = rows[row.bench, row.figure]
        if row.low is not None:
            assert mine.low is not None and mine.low >= row.low, row.name
        else:
            assert mine.high is not None and mine.high <= row.high, row.name
    assert set(corners.load()) == set(target.corners.check)


def test_narrow_band_target():
    target = load(CASES / "targets" / "narrow_band.toml")
    assert (target.band.f_low_ghz, target.band.f_high_ghz, target.p1db_ghz) == (2.4, 2.5, 2.45)


def test_p1db_frequency_defaults_inside_the_band(tmp_path):
    target = load(edited(tmp_path, "[p1db]\nf_ghz = 2.0\n", ""))
    assert target.p1db_ghz == pytest.approx(1.581)
    assert target.band.f_low_ghz <= target.p1db_ghz <= target.band.f_high_ghz


def test_corners_default_when_left_out(tmp_path):
    text = (ROOT / "targets" / "uwb_lna.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text(text[:text.index("[corners]")])
    short, full = load(path), load(ROOT / "targets" / "uwb_lna.toml")
    assert short.corners == full.corners


def test_ends_follow_the_supply_when_left_out(tmp_path):
    text = (ROOT / "targets" / "uwb_lna.toml").read_text().replace("vcc_v = 2.5\n", "vcc_v = 3.0\n", 1)
    path = tmp_path / "high.toml"
    path.write_text(text[:text.index("[corners]")])
    assert [end.vcc_v for end in load(path).corners.ends] == [3.0, 2.85, 2.85, 3.15, 2.85, 2.85, 3.15]


def test_no_rows_is_refused():
    with pytest.raises(TargetError, match="no limit"):
        load(CASES / "targets" / "no_rows.toml")


def edited(tmp_path, old, new):
    text = (ROOT / "targets" / "uwb_lna.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def test_whole_numbers_are_numbers(tmp_path):
    target = load(edited(tmp_path, "[supply]\nvcc_v = 2.5", "[supply]\nvcc_v = 3"))
    assert target.supply.vcc_v == 3.0 and isinstance(target.supply.vcc_v, float)


@pytest.mark.parametrize("old, new", [
    ("[typical]\ns21_min_db = 17.0", "[typical]\ns21_min_db = 19.0"),
    ("[every_corner]\ns21_min_db = 15.0", "[every_corner]\ns21_min_db = 19.0"),
    ("f_low_ghz = 0.5", "f_low_ghz = 1.999"),
    ("[p1db]\nf_ghz = 2.0", "[p1db]\nf_ghz = 5.0"),
    ("rs_ohm = 50.0", "rs_ohm = 1e-3"),
    ("samples = 40", "samples = 0"),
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
    error = UnreachableTarget("targets/x.toml", ["typical.s21_min_db", "every_corner.nf_max_db"], "best 12.3 dB")
    assert str(error) == ("targets/x.toml: typical.s21_min_db, every_corner.nf_max_db: cannot be met together: "
                          "best 12.3 dB")
    copy = pickle.loads(pickle.dumps(error))
    assert type(copy) is UnreachableTarget and str(copy) == str(error)
    assert isinstance(error, TargetError)


def test_unreachable_target_from_sizing(monkeypatch, capsys, design_copy):
    before = snapshot(design_copy)

    def size(target, design, trials, workers, root):
        with cli.staged(design) as folder:
            (folder / "lna" / "sizes.toml").write_text("half written\n")
            raise UnreachableTarget(target.path, ["typical.s21_min_db"], "best 12.3 dB at hbt_wcs")

    monkeypatch.setitem(sys.modules, "atrel.sizing", types.SimpleNamespace(size=size))
    status = cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy)])
    assert status == 2
    assert "typical.s21_min_db: cannot be met together: best 12.3 dB" in capsys.readouterr().err
    assert snapshot(design_copy) == before
    assert sorted(path.name for path in design_copy.parent.iterdir()) == ["design"]


def test_size_hands_over_target_and_counts(monkeypatch, design_copy):
    calls = []
    monkeypatch.setitem(sys.modules, "atrel.sizing",
                        types.SimpleNamespace(size=lambda *arguments, root: calls.append((*arguments, root))))
    monkeypatch.setenv("ATREL_WORKERS", "3")
    assert cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy),
                     "--trials", "7"]) == 0
    [(target, design, trials, workers, root)] = calls
    assert root == Path("build/sizing")
    assert (target.row("typical.s21_max_db").high, design, trials, workers) == (19.0, design_copy, 7, 3)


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
