from dataclasses import dataclass

import numpy as np

from atrel.hand.small import BOLTZMANN, KELVIN
from atrel.topology import INPUT_PAIR

STAGE_2 = ("Q2", "Q3", "Q4", "R4", "R5", "R6a", "R7", "Mf4")


@dataclass(frozen=True)
class Term:
    name: str
    device: str
    value: float
    group: str = ""


@dataclass
class NoiseResult:
    freqs_hz: np.ndarray
    factor: np.ndarray
    terms: list
    eq4_f1: float
    q1_total: float

    @property
    def f_minus_1(self):
        return float(sum(term.value for term in self.terms))


def contributions(network, small, rs=50.0, port_in="RFIN"):
    """Output noise power of every source over frequency, and of the source resistance."""
    transfer = small.transfer
    node_in = network.index(port_in)
    source = 4 * BOLTZMANN * KELVIN / rs * np.abs(transfer[:, node_in]) ** 2
    powers = {}
    for item in network.sources:
        gain = np.abs(transfer[:, item.a] - transfer[:, item.b]) ** 2
        powers[item.name] = (item.device, item.psd * gain)
    omega = 2 * np.pi * small.freqs_hz
    for name, a, b, farads, ohms in network.series:
        real = ohms * (omega * farads) ** 2 / (1 + (omega * farads * ohms) ** 2)
        gain = np.abs(transfer[:, a] - transfer[:, b]) ** 2
        powers[name] = (name, 4 * BOLTZMANN * KELVIN * real * gain)
    return source, powers


def equation_4(op, network, freq, rs, devices=INPUT_PAIR, feedback="R3", emitter="R2a"):
    """F of Q1 by eq. (4), its units taken as one device, its series part referred through the shunt feedback."""
    circuit = op.circuit
    names = [t.name for t in circuit.transistors]
    units = [names.index(device) for device in devices]
    p, s = op.params, op.state
    resistors = {r.name: r.ohms for r in circuit.resistors}
    rb = 1 / sum(1 / (p["rbx"][k] + p["rbi"][k] / s["qb"][k]) for k in units)
    gm = sum(s["gm"][k] for k in units)
    beta = sum(s["ic"][k] for k in units) / sum(s["ib"][k] for k in units)
    ft = gm / (2 * np.pi * sum(network.intrinsic_capacitance[k] for k in units))
    referral = (1 + rs / resistors[feedback]) ** 2
    series = (rb + 1 / gm + resistors[emitter]) / rs
    return float(1 + referral * series + 2 * gm * rs * (freq / ft) ** 2
                 + gm * (rs + rb) ** 2 / (2 * beta * rs))


def analyse(op, network, small, freq_index, rs=50.0):
    source, powers = contributions(network, small, rs)
    total = source + sum(power for _, power in powers.values())
    factor = total / source
    terms = []
    for name, (device, power) in powers.items():
        share = float(power[freq_index] / source[freq_index])
        terms.append(Term(name, device, share, "stage 2" if device in STAGE_2 else ""))
    terms.sort(key=lambda term: -term.value)
    freq = float(small.freqs_hz[freq_index])
    q1 = sum(term.value for term in terms if term.device in INPUT_PAIR)
    return NoiseResult(small.freqs_hz, factor, terms, equation_4(op, network, freq, rs), q1)


def print_terms(result, file=None, floor=0.0):
    noise = getattr(result, "noise", result)
    if not noise.terms or not all(np.isfinite(term.value) for term in noise.terms):
        raise ValueError("the noise result has no terms or a term that is not a number")
    total = noise.f_minus_1
    lines = [f"F - 1 = {total:.4f} (NF {10 * np.log10(1 + total):.2f} dB)"]
    grouped = [term for term in noise.terms if term.group]
    for term in noise.terms:
        if not term.group and term.value >= floor * total:
            lines.append(f"{term.name:14s} {term.value:8.4f} {100 * term.value / total:6.1f} %")
    if grouped:
        subtotal = sum(term.value for term in grouped)
        lines.append(f"{'stage 2':14s} {subtotal:8.4f} {100 * subtotal / total:6.1f} %")
        for term in grouped:
            if term.value >= floor * total:
                lines.append(f"  {term.name:12s} {term.value:8.4f} {100 * term.value / total:6.1f} %")
    lines.append(f"Q1 nodal total {noise.q1_total:.4f}, eq. (4) with referral {noise.eq4_f1 - 1:.4f}")
    print("\n".join(lines), file=file)
