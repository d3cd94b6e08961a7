import math
from dataclasses import dataclass

import numpy as np

from atrel.hand import circuit, dc, noise, small
from atrel.hand.kit import KitError
from atrel.hand.noise import print_terms
from atrel.topology import MIRRORS

SPOT_HZ = 2e9
BAND_HZ = np.linspace(0.5e9, 5e9, 19)


@dataclass
class Result:
    corner: str
    freqs_hz: np.ndarray
    voltages: dict
    vce: dict
    vbc: dict
    sinks: dict
    currents: dict
    idd_a: float
    s21_db: np.ndarray
    s11_db: np.ndarray
    s22_db: np.ndarray
    nf_db: np.ndarray
    zin: np.ndarray
    zout: np.ndarray
    rout_ohm: float
    op1db_dbm: float
    noise_terms: list
    eq4_f1: float
    noise: noise.NoiseResult
    spot: dict


def worst(values, largest=True):
    """The device with the largest (or least) value, as (name, value)."""
    if not values:
        raise ValueError("no values to pick from")
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]


def base_collector(op):
    """Vbc at the terminals of every HBT whose base is not its collector."""
    nodes, volts = op.circuit.nodes, op.voltages
    return {t.name: volts[nodes[t.b]] - volts[nodes[t.c]] for t in op.circuit.transistors if t.b != t.c}


def sinks(op):
    outputs = [name for _, names in MIRRORS.values() for name in names]
    missing = [name for name in outputs if name not in op.mos]
    if missing:
        raise KitError(f"no operating point for the mirror output {', '.join(missing)}")
    return {name: {key: op.mos[name][key] for key in ("vds", "vdsat", "id")} for name in outputs}


def analyse(sizes, corner="tt", freqs_hz=BAND_HZ, rs=50.0, rl=50.0, vcc=2.5, models=None, spot_hz=SPOT_HZ):
    if isinstance(spot_hz, bool) or not isinstance(spot_hz, (int, float)) or not math.isfinite(spot_hz) \
            or spot_hz <= 0:
        raise ValueError(f"the spot frequency must be a positive number of Hz, got {spot_hz!r}")
    amplifier = circuit.build(sizes, corner, models)
    op = dc.solve(amplifier, vcc)
    network = small.Network(op)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    everything = np.append(freqs, spot_hz)
    result = small.solve(network, everything, rs, rl)
    noise_result = noise.analyse(op, network, result, len(freqs), rs)
    s22 = small.reflection(result.zout, rl)
    op1db, load = small.output_p1db(op, network, spot_hz, rs, rl)
    # stage 1 and the follower can clip before Q4 does
    op1db = min(op1db, *small.swing_limits(op, network, spot_hz, rs, rl, ("Q1", "Q2")).values())
    last = slice(0, len(freqs))
    spot = {
        "s21_db": float(small.db(result.s21[-1])),
        "s11_db": float(small.db(small.reflection(result.zin[-1], rs))),
        "s22_db": float(small.db(s22[-1])),
        "nf_db": float(10 * np.log10(noise_result.factor[-1])),
        "zout": complex(result.zout[-1]),
        "output_load_ohm": load,
    }
    return Result(
        corner=corner,
        freqs_hz=freqs,
        voltages=op.voltages,
        vce=op.vce,
        vbc=base_collector(op),
        sinks=sinks(op),
        currents=op.currents,
        idd_a=op.idd_a,
        s21_db=small.db(result.s21[last]),
        s11_db=small.db(small.reflection(result.zin[last], rs)),
        s22_db=small.db(s22[last]),
        nf_db=10 * np.log10(noise_result.factor[last]),
        zin=result.zin[last],
        zout=result.zout[last],
        rout_ohm=small.output_resistance(op, spot_hz, rs),
        op1db_dbm=op1db,
        noise_terms=noise_result.terms,
        eq4_f1=noise_result.eq4_f1,
        noise=noise_result,
        spot=spot,
    )


__all__ = ["analyse", "print_terms", "worst", "Result", "KitError"]
