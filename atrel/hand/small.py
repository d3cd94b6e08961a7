import copy
from dataclasses import dataclass

import numpy as np

from atrel.hand import kit

BOLTZMANN = 1.380662e-23
CHARGE = 1.602189e-19
KELVIN = 300.15
SHUNT_DIODE = "Q3"
INTERNAL = ("bx", "bi", "ei", "ci", "cx", "bp", "si", "s1")


@dataclass(frozen=True)
class Source:
    name: str
    device: str
    a: int
    b: int
    psd: float


class Network:
    """Linearised amplifier: G + jwC plus the capacitors with their series resistance."""

    def __init__(self, op, diode_as_gm=()):
        circuit = op.circuit
        self.op = op
        self.names = list(circuit.nodes)
        for t in circuit.transistors:
            self.names += [f"{t.name}.{node}" for node in INTERNAL]
        size = len(self.names)
        self.size = size
        self.G = np.zeros((size, size))
        self.C = np.zeros((size, size))
        self.series = []
        self.sources = []
        self.transconductance = {}
        thermal = 4 * BOLTZMANN * KELVIN

        for r in circuit.resistors:
            self.conductance(r.a, r.b, 1 / r.ohms)
            self.sources.append(Source(r.name, r.name, r.a, r.b, thermal / r.ohms))
        for c in circuit.capacitors:
            self.series.append((c.name, c.a, c.b, c.farads, c.series_ohms))

        p, s = op.params, op.state
        base = len(circuit.nodes)
        unused = []
        _, cbe = kit.depletion(s["vbei"], p["pe"], p["me"], p["fc"])
        _, cbc = kit.depletion(s["vbci"], p["pc"], p["mc"], p["fc"])
        _, cbep = kit.depletion(s["vbep"], p["pc"], p["mc"], p["fc"])
        _, cbcp = kit.depletion(s["vbcp"], p["ps"], p["ms"], p["fc"])
        self.intrinsic_capacitance = p["cje"] * cbe + p["tf"] * s["gm"] + p["cjc"] * cbc
        for k, t in enumerate(circuit.transistors):
            bx, bi, ei, ci, cx, bp, si, s1 = base + len(INTERNAL) * k + np.arange(len(INTERNAL))
            if t.name in diode_as_gm:
                self.conductance(t.c, t.e, s["gm"][k])
                unused += [bx, bi, ei, ci, cx, bp, si, s1]
                continue
            qb = s["qb"][k]
            resistive = (("rbx", t.b, bx, 1 / p["rbx"][k]), ("rbi", bx, bi, qb / p["rbi"][k]),
                         ("re", t.e, ei, 1 / p["re"][k]), ("rcx", t.c, cx, 1 / p["rcx"][k]),
                         ("rci", cx, ci, 1 / p["rci"][k]), ("rbp", bp, cx, 1 / p["rbp"][k]),
                         ("rs", si, s1, 1 / p["rs"][k]), ("rsub", s1, t.s, 1 / p["rsub"][k]))
            for label, a, b, g in resistive:
                self.conductance(a, b, g)
                if label == "rbp":
                    # ngspice places the rbp noise source between e and ei (its vbicnoise.c),
                    # so it is kept there to follow the simulator the block is signed off with
                    self.sources.append(Source(f"{t.name}.rbp", t.name, t.e, ei, thermal * g))
                else:
                    self.sources.append(Source(f"{t.name}.{label}", t.name, a, b, thermal * g))
            self.conductance(bi, ei, s["gbe"][k])
            self.conductance(bi, ci, s["gbc"][k])
            self.transconductance[t.name] = (ci, ei, bi, s["gm"][k], s["gmu"][k])
            self.controlled(ci, ei, bi, ei, s["gm"][k])
            self.controlled(ci, ei, bi, ci, s["gmu"][k])
            self.capacitance(bi, ei, p["cje"][k] * cbe[k] + p["tf"][k] * s["gm"][k])
            self.capacitance(bi, ci, p["cjc"][k] * cbc[k])
            self.capacitance(bx, bp, p["cjep"][k] * cbep[k])
            self.capacitance(si, bp, p["cjcp"][k] * cbcp[k])
            self.capacitance(t.b, t.e, p["cbeo"][k])
            self.capacitance(t.b, t.c, p["cbco"][k])
            self.capacitance(s1, t.s, p["csub"][k])
            self.sources.append(Source(f"{t.name}.shot_c", t.name, ci, ei, 2 * CHARGE * s["itzf"][k]))
            self.sources.append(Source(f"{t.name}.shot_b", t.name, bi, ei, 2 * CHARGE * s["ibe"][k]))
        for m in circuit.mosfets:
            point = op.mos[m.name]
            self.controlled(m.d, m.s, m.g, m.s, point["gm"])
            self.conductance(m.d, m.s, point["gds"])
            gate, gate_drain, drain = m.model.capacitances()
            self.capacitance(m.g, m.s, gate)
            self.capacitance(m.g, m.d, gate_drain)
            self.capacitance(m.d, m.b, drain)
            # channel noise of every unit of the device in one source
            self.sources.append(Source(m.name, m.name, m.d, m.s, thermal * m.model.fit.gamma * point["gm"]))
        self.active = np.setdiff1d(np.arange(2, size), unused)
        self.position = np.full(size, -1)
        self.position[self.active] = np.arange(len(self.active))

    def conductance(self, a, b, g):
        _stamp(self.G, a, b, g)

    def capacitance(self, a, b, c):
        _stamp(self.C, a, b, c)

    def controlled(self, out, into, cp, cn, g):
        for row, sign in ((out, 1), (into, -1)):
            self.G[row, cp] += sign * g
            self.G[row, cn] -= sign * g

    def matrices(self, freqs):
        """Admittance matrices over the active nodes (ground, the supply and unused nodes left out)."""
        keep = self.active
        position = self.position
        omega = 2 * np.pi * np.asarray(freqs, dtype=float)
        g, c = self.G[np.ix_(keep, keep)], self.C[np.ix_(keep, keep)]
        y = g[None, :, :] + 1j * omega[:, None, None] * c[None, :, :]
        for _, a, b, farads, ohms in self.series:
            admittance = 1j * omega * farads / (1 + 1j * omega * farads * ohms)
            for row, col, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if position[row] >= 0 and position[col] >= 0:
                    y[:, position[row], position[col]] += sign * admittance
        return y

    def index(self, name):
        return self.names.index(name)


def _stamp(matrix, a, b, g):
    matrix[a, a] += g
    matrix[b, b] += g
    matrix[a, b] -= g
    matrix[b, a] -= g


@dataclass
class SmallSignal:
    freqs_hz: np.ndarray
    s21: np.ndarray
    zin: np.ndarray
    zout: np.ndarray
    transfer: np.ndarray
    admittance: np.ndarray


def solve(network, freqs, rs=50.0, rl=50.0, port_in="RFIN", port_out="RFOUT"):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    count = len(freqs)
    at_in, at_out = network.position[network.index(port_in)], network.position[network.index(port_out)]
    y = network.matrices(freqs)
    y[:, at_in, at_in] += 1 / rs
    y[:, at_out, at_out] += 1 / rl

    # rows of the inverse for the output and the input node, from one transposed solve
    unit = np.zeros((count, len(network.active), 2), dtype=complex)
    unit[:, at_out, 0] = 1
    unit[:, at_in, 1] = 1
    rows = np.linalg.solve(np.transpose(y, (0, 2, 1)), unit)
    out_row, in_row = rows[:, :, 0], rows[:, :, 1]

    # source of 1 V EMF behind rs, in Norton form
    vin, vout = in_row[:, at_in] / rs, out_row[:, at_in] / rs
    zin = vin / ((1 - vin) / rs)
    s21 = 2 * vout * np.sqrt(rs / rl)
    zout = 1 / (1 / out_row[:, at_out] - 1 / rl)

    transfer = np.zeros((count, network.size), dtype=complex)
    transfer[:, network.active] = out_row
    return SmallSignal(freqs, s21, zin, zout, transfer, y)


def reflection(z, reference):
    return (z - reference) / (z + reference)


def db(value):
    return 20 * np.log10(np.abs(value))


def output_resistance(op, freq=2e9, rs=50.0, loads=(50.0, 100.0)):
    """Two-load output resistance with the shunt diode as its transconductance alone."""
    network = Network(op, diode_as_gm=(SHUNT_DIODE,))
    volts, amps = [], []
    for load in loads:
        result = solve(network, [freq], rs=rs, rl=load)
        vout = result.s21[0] / (2 * np.sqrt(rs / load))
        volts.append(vout)
        amps.append(vout / load)
    return float(np.real((volts[1] - volts[0]) / (amps[0] - amps[1])))


def output_p1db(op, network, freq=2e9, rs=50.0, rl=50.0, device="Q4"):
    """Class A output P1dB in dBm of the output stage, and the load its collector current drives."""
    names = [t.name for t in op.circuit.transistors]
    k = names.index(device)
    ci, ei, bi, gm, gmu = network.transconductance[device]
    # the stage's own transconductance is taken out of a copy, so that only the load it drives remains
    # and the caller's network stays as it was
    own = copy.copy(network)
    own.G = network.G.copy()
    own.controlled(ci, ei, bi, ei, -gm)
    own.controlled(ci, ei, bi, ci, -gmu)
    load = abs(solve(own, [freq], rs, rl).transfer[0, ci])
    # P1dB = (Ic4 * |R7 || RL || feedback path|)^2 / (2 RL), the swing at which Q4's current reaches zero
    peak = op.state["ic"][k] * load
    return float(10 * np.log10(peak ** 2 / (2 * rl) / 1e-3)), float(load)


def swing_limits(op, network, freq=2e9, rs=50.0, rl=50.0, devices=("Q1", "Q2", "Q4")):
    """Output power (dBm) at which each device's collector current swing reaches its bias current."""
    y = network.matrices([freq])[0]
    at_in = network.position[network.index("RFIN")]
    at_out = network.position[network.index("RFOUT")]
    y[at_in, at_in] += 1 / rs
    y[at_out, at_out] += 1 / rl
    drive = np.zeros(len(network.active), dtype=complex)
    drive[at_in] = 1 / rs
    volts = np.zeros(network.size, dtype=complex)
    volts[network.active] = np.linalg.solve(y, drive)
    names = [t.name for t in op.circuit.transistors]
    vout = abs(volts[network.index("RFOUT")])
    limits = {}
    for device in devices:
        ci, ei, bi, gm, gmu = network.transconductance[device]
        swing = abs(gm * (volts[bi] - volts[ei]))
        peak = op.state["ic"][names.index(device)] / swing * vout
        limits[device] = float(10 * np.log10(peak ** 2 / (2 * rl) / 1e-3))
    return limits
