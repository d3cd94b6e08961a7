import pytest

from atrel import package_study as study

NETLIST = """.subckt lna RFIN RFOUT VCC GND
XQ4 RFOUT e2 e4 GND npn13G2 Nx=10
XR6a e4 e4b GND rppd w=30e-6 l=1.41e-6 m=1 b=0
XC3_1 e4b GND cap_cmim w=72e-6 l=72e-6 m=1
XC2_1 e1b GND cap_cmim w=72e-6 l=72e-6 m=1
.ends
"""


def found(mu=1.2, s21=16.0, s11=-12.0, s22=-12.0, nf=3.5, tt_max=18.5, idd=14.0, vce=1.4, sink=0.1):
    return {"mu": (mu, "all_fast"), "s21": (s21, "all_slow"), "s11": (s11, "tt"), "s22": (s22, "tt"), "nf": (nf, "tt"),
            "s21_tt_max": (tt_max, "tt"), "idd": (idd, "all_fast"), "vce": (vce, "hbt_wcs"), "sink": (sink, "hbt_wcs")}


def test_figures_with_frequency():
    text = "mu_min              =  -1.836506e-01 at=  1.870000e+10\nidd_ma = 14.2\nno figure here\n"
    assert study.figures(text) == {"mu_min": -0.1836506, "mu_min_at": 1.87e10, "idd_ma": 14.2}


def test_regrounded_moves_only_named_instances():
    text = study.regrounded(NETLIST, (r"XC2_",), "board")
    assert "XC2_1 e1b board cap_cmim" in text
    assert "XC3_1 e4b GND cap_cmim" in text
    assert text.startswith(".global board")


def test_regrounded_without_a_match_fails():
    with pytest.raises(study.StudyError):
        study.regrounded(NETLIST, (r"XCq",), "board")


def test_scaled_length():
    assert "l=2.82e-06" in study.scaled(NETLIST, "XR6a", 2.0)
    with pytest.raises(study.StudyError):
        study.scaled(NETLIST, "XR7", 2.0)


def test_variant_puts_the_base_resistor_in_series():
    text = study.variant(NETLIST, {"rb4": 35.0, "cb4": 3.5e-13, "ce4": 0.0})
    assert "XQ4 RFOUT b4 e4 GND" in text
    assert "Rb4x e2 b4 35" in text and "Cb4x b4 GND 3.5e-13" in text
    assert "Cce4x" not in text
    with pytest.raises(study.StudyError):
        study.variant(NETLIST.replace("XQ4 RFOUT e2", "XQ4 RFOUT e3"), {"rb4": 35.0})


def test_least_and_greatest_in_both_orders():
    assert study.least([(1.0, "tt"), (0.5, "all_fast")]) == (0.5, "all_fast")
    assert study.least([(0.5, "all_fast"), (1.0, "tt")]) == (0.5, "all_fast")
    assert study.greatest([(-11.0, "tt"), (-10.5, "all_slow")]) == (-10.5, "all_slow")
    assert study.greatest([(-10.5, "all_slow"), (-11.0, "tt")]) == (-10.5, "all_slow")


def test_missing_figure_fails():
    with pytest.raises(study.StudyError):
        study.least([(None, "tt"), (1.0, "all_fast")])
    with pytest.raises(study.StudyError):
        study.greatest([])


def test_shortfall_just_past_an_aim():
    assert study.shortfall(found()) == 0
    assert study.shortfall(found(mu=study.AIMS["mu"] - 0.01)) == pytest.approx(0.1)
    assert study.shortfall(found(s11=study.AIMS["s11"] + 0.01)) == pytest.approx(0.03)


def test_front_takes_the_greatest_s21_in_both_orders():
    low, high = found(mu=1.1, s21=15.0), found(mu=1.15, s21=15.4)
    for kept in ([({}, low), ({}, high)], [({}, high), ({}, low)]):
        rows = dict(study.front(kept))
        assert rows[1.1]["s21"][0] == 15.4
        assert rows[1.2] is None


def test_front_leaves_out_a_trial_past_another_aim():
    rows = dict(study.front([({}, found(mu=1.3, s21=16.0, nf=3.9)), ({}, found(mu=1.3, s21=15.0))]))
    assert rows[1.2]["s21"][0] == 15.0
