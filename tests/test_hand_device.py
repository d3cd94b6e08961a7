from types import SimpleNamespace

import numpy as np
import pytest

from atrel import hand, sizes as sizes_file, spice
from atrel.hand import check, circuit, dc, kit
from atrel.topology import DEVICES

from conftest import ROOT

SIZES = ROOT / "design" / "lna" / "sizes.toml"
STEP_V = 1e-6


@pytest.fixture(scope="module")
def sizes():
    return sizes_file.load(SIZES)


def card_parameters(nx):
    return dc.parameters([SimpleNamespace(model=kit.hbt(nx))], np.zeros(1))


def collector_current(p, vbei, vbci):
    flow = dc.transport(p, np.array([vbei]), np.array([vbci]))
    return float((flow["itzf"] - flow["itzr"])[0])


# transport current

# 0.95 V and 1.0 V put both cards well past ikf, and 0.5 V is above the collector knee fc pc
@pytest.mark.parametrize("nx", [1, 10])
@pytest.mark.parametrize("vbei", [0.7, 0.85, 0.95, 1.0])
@pytest.mark.parametrize("vbci", [-1.0, -0.3, 0.5])
def test_transport_slopes_are_the_numerical_derivatives(nx, vbei, vbci):
    p = card_parameters(nx)
    flow = dc.transport(p, np.array([vbei]), np.array([vbci]))
    gm = (collector_current(p, vbei + STEP_V, vbci) - collector_current(p, vbei - STEP_V, vbci)) / (2 * STEP_V)
    gmu = (collector_current(p, vbei, vbci + STEP_V) - collector_current(p, vbei, vbci - STEP_V)) / (2 * STEP_V)
    print(f"nx {nx} vbei {vbei} vbci {vbci} qb {flow['qb'][0]:.3f}: gm {flow['gm'][0]:.6e} numerical {gm:.6e}, "
          f"gmu {flow['gmu'][0]:.6e} numerical {gmu:.6e}")
    assert flow["gm"][0] == pytest.approx(gm, rel=1e-5)
    assert flow["gmu"][0] == pytest.approx(gmu, rel=1e-5, abs=1e-12 * abs(gm))


def test_high_injection_points_are_past_the_knee():
    for nx in (1, 10):
        p = card_parameters(nx)
        assert dc.transport(p, np.array([0.95]), np.array([-0.3]))["qb"][0] > 3
        assert 0.5 > p["fc"][0] * p["pc"][0]


# depletion charge

def card_junctions():
    card = kit.hbt(1)
    return [(name, card[potential], card[grading], card["fc"])
            for name, potential, grading in (("be", "pe", "me"), ("bc", "pc", "mc"), ("cs", "ps", "ms"))]


@pytest.mark.parametrize("name, potential, grading, fc", card_junctions())
def test_depletion_capacitance_is_the_slope_of_the_charge(name, potential, grading, fc):
    knee = fc * potential
    volts = np.array([-3.0, -1.0, -0.2, 0.0, 0.5 * knee, knee - 0.05, knee + 0.05, knee + 0.3, 1.5])
    upper, _ = kit.depletion(volts + STEP_V, potential, grading, fc)
    lower, _ = kit.depletion(volts - STEP_V, potential, grading, fc)
    _, capacitance = kit.depletion(volts, potential, grading, fc)
    slope = (upper - lower) / (2 * STEP_V)
    for v, c, s in zip(volts, capacitance, slope):
        print(f"{name} {v:7.3f} V: capacitance {c:.8f} slope of the charge {s:.8f}")
    assert capacitance == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("name, potential, grading, fc", card_junctions())
def test_depletion_is_continuous_at_the_knee(name, potential, grading, fc):
    knee = fc * potential
    below = kit.depletion(knee - 1e-9, potential, grading, fc)
    above = kit.depletion(knee + 1e-9, potential, grading, fc)
    print(f"{name} knee {knee:.4f} V: charge {below[0]:.9f} {above[0]:.9f}, capacitance {below[1]:.9f} {above[1]:.9f}")
    assert above[0] == pytest.approx(below[0], rel=1e-7)
    assert above[1] == pytest.approx(below[1], rel=1e-7)


@pytest.mark.parametrize("potential, grading", [(0.92, 0.12), (0.558, 0.3), (0.46, 0.5)])
def test_depletion_against_the_power_law(potential, grading):
    charge, capacitance = kit.depletion(np.array([0.0, -3 * potential]), potential, grading, 0.8)
    assert charge[0] == 0.0 and capacitance[0] == 1.0
    assert capacitance[1] == pytest.approx(4 ** -grading, rel=1e-12)
    assert charge[1] == pytest.approx(potential * (1 - 4 ** (1 - grading)) / (1 - grading), rel=1e-12)


# internal base-collector voltage

@pytest.fixture(scope="module")
def typical_point(sizes):
    return dc.solve(circuit.build(sizes, "tt"))


def test_internal_base_collector_voltage_from_the_terminals(sizes, typical_point):
    op = typical_point
    p, state, nodes = op.params, op.state, op.circuit.nodes
    terminal = hand.analyse(sizes, freqs_hz=[check.SPOT_HZ]).vbc
    assert set(terminal) == {t.name for t in op.circuit.transistors if t.b != t.c}
    # the collector drop puts Q4's internal junction some 40 mV into forward bias at tt, so no sign is asserted
    for k, t in enumerate(op.circuit.transistors):
        base_drop = state["ib"][k] * (p["rbx"][k] + p["rbi"][k] / state["qb"][k])
        collector_drop = state["ic"][k] * (p["rcx"][k] + p["rci"][k])
        outside = op.voltages[nodes[t.b]] - op.voltages[nodes[t.c]]
        print(f"{t.name:4s} terminal Vbc {outside:8.4f} V, internal {state['vbci'][k]:8.4f} V, "
              f"drops {base_drop:.4f} V and {collector_drop:.4f} V")
        assert state["vbci"][k] == pytest.approx(outside - base_drop + collector_drop, abs=1e-9), t.name
        if t.name in terminal:
            assert terminal[t.name] == pytest.approx(outside, abs=1e-12), t.name
            assert abs(state["vbci"][k] - terminal[t.name]) <= base_drop + collector_drop, t.name


OP_BENCH = """
x1 rfin rfout vcc 0 lna
vcc vcc 0 2.5
.control
op
{lets}
print {names}
.endc
.end
"""


def test_internal_base_collector_voltage_against_ngspice(sizes, typical_point, tmp_path):
    names = [device.name for device in DEVICES if device.kind == "npn13G2"]
    lets = [f"let vbci_{name.lower()} = @q.x1.x{name.lower()}.qnpn13g2[vbc]" for name in names]
    figures = spice.run(spice.deck(sizes, OP_BENCH.format(lets="\n".join(lets),
                                                          names=" ".join(f"vbci_{name.lower()}" for name in names))),
                        tmp_path)
    ours = {t.name: float(typical_point.state["vbci"][k]) for k, t in enumerate(typical_point.circuit.transistors)}
    theirs = spice.require(figures, [f"vbci_{name.lower()}" for name in names], "internal Vbc")
    assert set(ours) == set(names)
    for name in names:
        print(f"{name:4s} internal Vbc hand {ours[name]:8.4f} V, ngspice {theirs[f'vbci_{name.lower()}']:8.4f} V")
    for name in names:
        assert ours[name] == pytest.approx(theirs[f"vbci_{name.lower()}"], abs=0.005), name
