import os

import pytest

from atrel import corners, sizing
from atrel.corners import CornerError
from atrel.target import load
from atrel.topology import DEVICES
from conftest import CASES, ROOT, atrel, snapshot


def limits_copy(tmp_path, old=None, new=None):
    text = corners.LIMITS.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "lna.limits.toml"
    path.write_text(text)
    return path


def test_corner_sections():
    assert corners.sections("all_fast") == {"hbt": "bcs", "res": "bcs", "cap": "bcs", "mos": "ff"}
    assert corners.sections("all_slow") == {"hbt": "wcs", "res": "wcs", "cap": "wcs", "mos": "ss"}
    assert corners.sections("tt") == {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt"}
    assert corners.sections("res_bcs") == {"hbt": "typ", "res": "bcs", "cap": "typ", "mos": "tt"}
    assert set(sizing.CHECK_CORNERS) <= set(corners.load())


def test_unknown_corner():
    with pytest.raises(CornerError, match="nokit_corner"):
        corners.sections("nokit_corner")


def test_missing_limits_file(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corners.load(tmp_path / "lna.limits.toml")


def test_garbled_limits_file(tmp_path):
    with pytest.raises(CornerError, match="lna.limits.toml"):
        corners.load(limits_copy(tmp_path, '[[corner]]\nname = "hbt_wcs"', '[[corner]\nname = "hbt_wcs"'))


def test_no_typical_corner(tmp_path):
    path = limits_copy(tmp_path, 'name = "tt"', 'name = "typical"')
    with pytest.raises(CornerError, match="no corner named tt"):
        corners.load(path)


def test_corner_without_supply(tmp_path):
    path = limits_copy(tmp_path, 'name = "hbt_bcs"\nprocess = "tt"\nvdd = 2.5\n', 'name = "hbt_bcs"\nprocess = "tt"\n')
    with pytest.raises(CornerError, match="hbt_bcs has no vdd"):
        corners.load(path)


def test_corner_with_a_text_supply(tmp_path):
    path = limits_copy(tmp_path, 'name = "hbt_bcs"\nprocess = "tt"\nvdd = 2.5\n',
                       'name = "hbt_bcs"\nprocess = "tt"\nvdd = "high"\n')
    with pytest.raises(CornerError, match="hbt_bcs"):
        corners.load(path)


def hbt_names():
    return [device.name for device in DEVICES if device.kind == "npn13G2"]


def bench_result(vce):
    result = {"s21_min_db": 17.5, "s21_max_db": 18.5, "s11_max_db": -14.0, "s22_max_db": -13.0, "nf_max_db": 3.3,
              "idd_ma": 13.0, "ic_q3_ma": 0.6}
    result.update({f"vce_{name.lower()}_v": vce.get(name, 0.9) for name in hbt_names()})
    return result


@pytest.fixture(scope="module")
def target():
    return load(ROOT / "targets" / "uwb_lna.toml")


def test_sinks_are_hbts():
    assert set(sizing.SINKS) <= set(hbt_names())
    assert {"Q1", "Q4"} <= set(hbt_names()) - set(sizing.SINKS)


@pytest.mark.parametrize("vce", [{"Q1": 1.45, "Q4": 1.30}, {"Q1": 1.30, "Q4": 1.45}])
def test_largest_signal_vce(target, vce):
    rows = sizing.margins(bench_result(dict(vce, Qs1=0.40, Qs4=0.45)), target, 0.0)
    assert rows["limits.vce_max_v"] == pytest.approx((target.limits.vce_max_v - 1.45) / 0.1)


@pytest.mark.parametrize("vce", [{"Qs1": 0.25, "Qs4": 0.35}, {"Qs1": 0.35, "Qs4": 0.25}])
def test_least_sink_vce(target, vce):
    rows = sizing.margins(bench_result(vce), target, 0.0)
    assert rows["sink headroom"] == pytest.approx((0.25 - sizing.SINK_VCE_MIN_V) / 0.1)
    assert rows["limits.vce_max_v"] == pytest.approx((target.limits.vce_max_v - 0.9) / 0.1)


def test_margins_just_past_and_inside(target):
    result = bench_result({"Q1": target.limits.vce_max_v + 0.01})
    result.update(s21_min_db=target.gain.s21_min_db - 0.01, nf_max_db=target.limits.nf_max_db - 0.05)
    rows = sizing.margins(result, target, target.limits.op1db_min_dbm + 0.2)
    assert rows["limits.vce_max_v"] == pytest.approx(-0.1)
    assert rows["gain.s21_min_db"] == pytest.approx(-0.01)
    assert rows["limits.nf_max_db"] == pytest.approx(0.1)
    assert rows["limits.op1db_min_dbm"] == pytest.approx(0.2)
    assert rows["supply.idd_max_ma"] == pytest.approx((target.supply.idd_max_ma - 13.0) / (0.1 * target.supply.idd_max_ma))


def test_cost_weighs_unmet_rows():
    met = sizing.cost({"s11": 0.5}, 13.0, goals={"s11": 0.0})
    unmet = sizing.cost({"s11": -0.5}, 13.0, goals={"s11": 0.0})
    assert met == pytest.approx(0.13)
    assert unmet == pytest.approx((sizing.HARD * 0.5) ** 2 + 0.5 ** 2 + 0.13)


def test_unreachable_target_leaves_the_design(design_copy):
    before = snapshot(design_copy)
    case = CASES / "targets" / "unreachable.toml"
    result = atrel("size", case, "--design", design_copy, "--trials", 1)
    assert result.returncode == 2, result.stderr
    assert "unreachable.toml" in result.stderr
    assert "gain.s21_min_db" in result.stderr
    assert "cannot be met" in result.stderr
    assert snapshot(design_copy) == before


def test_missing_kit_is_an_error_that_leaves_the_design(design_copy):
    before = snapshot(design_copy)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = atrel("size", ROOT / "targets" / "uwb_lna.toml", "--design", design_copy, "--trials", 1,
                   env=environment)
    assert result.returncode == 1, result.stderr
    assert result.stderr.strip() == "error: PDK_ROOT is not set"
    assert snapshot(design_copy) == before
