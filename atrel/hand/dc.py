from dataclasses import dataclass, field

import numpy as np

from atrel.hand import kit

AMBIENT = 27.0
GMIN = 1e-12
SEED_VBE = 0.85
SEED_BETA = 100.0
SEED_VBC = 0.5
MAX_RISE = 200.0
SEED_VGS = 0.4
SEED_MOS_S = 1e-3
# largest change of a MOS gate or drain voltage in one Newton step
MOS_STEP = 0.3


class ConvergenceError(Exception):
    pass


def _exp(x):
    # linear above exp(80) so that a wild Newton step cannot overflow
    x = np.asarray(x, dtype=float)
    return np.where(x > 80, np.exp(80.0) * (x - 79), np.exp(np.minimum(x, 80)))


def _exp_slope(x):
    return np.exp(np.minimum(np.asarray(x, dtype=float), 80))


def _columns(transistors):
    keys = set().union(*(t.model.values for t in transistors)) if transistors else set()
    return {key: np.array([t.model.values.get(key, np.nan) for t in transistors]) for key in keys}


def parameters(transistors, rise, columns=None):
    """VBIC parameters of every transistor at the ambient plus its own self-heating rise."""
    columns = columns if columns is not None else _columns(transistors)

    def column(key):
        return columns[key]

    tnom = column("tnom") + 273.15
    temp = AMBIENT + 273.15 + rise
    ratio = temp / tnom
    vt = kit.thermal_voltage(temp - 273.15)
    nf, nr, nei, nen = column("nf"), column("nr"), column("nei"), column("nen")

    def saturation(key, power, gap, emission):
        return column(key) * (ratio ** column(power) * np.exp(-column(gap) * (1 - ratio) / vt)) ** (1 / emission)

    p = {
        "vt": vt,
        "is": saturation("is", "xis", "ea", nf),
        "nf": nf * (1 + (temp - tnom) * column("tnf")),
        "nr": nr * (1 + (temp - tnom) * column("tnf")),
        "ibei": saturation("ibei", "xii", "eaie", nei),
        "nei": nei,
        "iben": saturation("iben", "xin", "eane", nen),
        "nen": nen,
        "ibci": column("ibci"), "nci": column("nci"), "ibcn": column("ibcn"), "ncn": column("ncn"),
        "ikf": column("ikf"), "vef": column("vef"), "ver": column("ver"),
        "re": column("re") * ratio ** column("xre"),
        "rbx": column("rbx") * ratio ** column("xrb"),
        "rbi": column("rbi") * ratio ** column("xrb"),
        "rcx": column("rcx") * ratio ** column("xrc"),
        "rci": column("rci") * ratio ** column("xrc"),
        "rbp": column("rbp"), "rs": column("rs"), "rsub": column("rsub"), "csub": column("csub"),
        "rth": column("rth"), "fc": column("fc"),
        "me": column("me"), "mc": column("mc"), "ms": column("ms"),
        "tf": column("tf"), "cbeo": column("cbeo"), "cbco": column("cbco"),
    }
    for cap, potential, gap in (("cje", "pe", "eaie"), ("cjc", "pc", "eaic"),
                                ("cjep", "pc", "eaic"), ("cjcp", "ps", "eais")):
        gaps = columns[gap] if gap in columns else column("ea")
        hot = kit.junction_potential(column(potential), ratio, gaps, vt)
        grading = {"pe": "me", "pc": "mc", "ps": "ms"}[potential]
        p[potential] = hot
        p[cap] = column(cap) * (column(potential) / hot) ** column(grading)
    return p


def transport(p, vbei, vbci):
    """Forward transport current of VBIC with its derivatives, and the base charge qb."""
    forward, reverse = vbei / (p["nf"] * p["vt"]), vbci / (p["nr"] * p["vt"])
    ifi = p["is"] * (_exp(forward) - 1)
    ifi_v = p["is"] * _exp_slope(forward) / (p["nf"] * p["vt"])
    iri = p["is"] * (_exp(reverse) - 1)
    iri_v = p["is"] * _exp_slope(reverse) / (p["nr"] * p["vt"])
    qdbe, cdbe = kit.depletion(vbei, p["pe"], p["me"], p["fc"])
    qdbc, cdbc = kit.depletion(vbci, p["pc"], p["mc"], p["fc"])
    # VBIC keeps q1 above zero with the same smooth limit
    q1z = 1 + qdbe / p["ver"] + qdbc / p["vef"] - 1e-4
    smooth = np.sqrt(q1z * q1z + 1e-8)
    q1 = 0.5 * (smooth + q1z) + 1e-4
    q1_z = 0.5 * (q1z / smooth + 1)
    q2 = ifi / p["ikf"]
    root = np.sqrt(q1 * q1 + 4 * q2)
    qb = 0.5 * (q1 + root)
    qb_e = 0.5 * q1_z * (cdbe / p["ver"]) * (1 + q1 / root) + ifi_v / p["ikf"] / root
    qb_c = 0.5 * q1_z * (cdbc / p["vef"]) * (1 + q1 / root)
    icc = (ifi - iri) / qb
    return {
        "qb": qb, "itzf": ifi / qb, "itzr": iri / qb, "ifi": ifi,
        "gm": ifi_v / qb - icc * qb_e / qb,
        "gmu": -iri_v / qb - icc * qb_c / qb,
    }


def base_currents(p, vbei, vbci):
    vt = p["vt"]
    ei, en = vbei / (p["nei"] * vt), vbei / (p["nen"] * vt)
    ibe = p["ibei"] * (_exp(ei) - 1) + p["iben"] * (_exp(en) - 1)
    gbe = p["ibei"] * _exp_slope(ei) / (p["nei"] * vt) + p["iben"] * _exp_slope(en) / (p["nen"] * vt)
    ci, cn = vbci / (p["nci"] * vt), vbci / (p["ncn"] * vt)
    ibc = p["ibci"] * (_exp(ci) - 1) + p["ibcn"] * (_exp(cn) - 1)
    gbc = p["ibci"] * _exp_slope(ci) / (p["nci"] * vt) + p["ibcn"] * _exp_slope(cn) / (p["ncn"] * vt)
    return ibe, gbe, ibc, gbc


@dataclass
class OperatingPoint:
    circuit: object
    voltages: dict
    vce: dict
    currents: dict
    idd_a: float
    state: dict
    params: dict
    rise: np.ndarray
    iterations: int
    mos: dict = field(default_factory=dict)


class _Layout:
    def __init__(self, circuit):
        self.circuit = circuit
        n = len(circuit.nodes)
        count = len(circuit.transistors)
        self.size = n + 3 * count
        self.bi = n + 3 * np.arange(count)
        self.ei = self.bi + 1
        self.ci = self.bi + 2
        self.b = np.array([t.b for t in circuit.transistors], dtype=int)
        self.c = np.array([t.c for t in circuit.transistors], dtype=int)
        self.e = np.array([t.e for t in circuit.transistors], dtype=int)
        self.ra = np.array([r.a for r in circuit.resistors], dtype=int)
        self.rb = np.array([r.b for r in circuit.resistors], dtype=int)
        self.rg = np.array([1 / r.ohms for r in circuit.resistors])
        self.md = np.array([m.d for m in circuit.mosfets], dtype=int)
        self.mg = np.array([m.g for m in circuit.mosfets], dtype=int)
        self.ms = np.array([m.s for m in circuit.mosfets], dtype=int)
        self.free = np.arange(2, self.size)


def _conductances(layout, p, qb):
    a = np.concatenate([layout.ra, layout.b, layout.e, layout.c])
    b = np.concatenate([layout.rb, layout.bi, layout.ei, layout.ci])
    g = np.concatenate([layout.rg, 1 / (p["rbx"] + p["rbi"] / qb), 1 / p["re"], 1 / (p["rcx"] + p["rci"])])
    return a, b, g


def _stamp_linear(matrix, a, b, g):
    np.add.at(matrix, (a, a), g)
    np.add.at(matrix, (b, b), g)
    np.add.at(matrix, (a, b), -g)
    np.add.at(matrix, (b, a), -g)


def _stamp_source(matrix, out, into, cp, cn, g):
    # current flowing from node out to node into, controlled by v(cp) - v(cn)
    np.add.at(matrix, (out, cp), g)
    np.add.at(matrix, (out, cn), -g)
    np.add.at(matrix, (into, cp), -g)
    np.add.at(matrix, (into, cn), g)


def _seed(layout, vcc, p):
    size = layout.size
    matrix = np.zeros((size, size))
    a, b, g = _conductances(layout, p, np.ones(len(layout.bi)))
    _stamp_linear(matrix, a, b, g)
    conductance = np.ones(len(layout.bi))
    _stamp_source(matrix, layout.bi, layout.ei, layout.bi, layout.ei, conductance)
    _stamp_source(matrix, layout.ci, layout.ei, layout.bi, layout.ei, SEED_BETA * conductance)
    rhs = np.zeros(size)
    np.add.at(rhs, layout.bi, SEED_VBE * conductance)
    np.add.at(rhs, layout.ei, -SEED_VBE * conductance)
    np.add.at(rhs, layout.ci, SEED_BETA * SEED_VBE * conductance)
    np.add.at(rhs, layout.ei, -SEED_BETA * SEED_VBE * conductance)
    # every MOS as a linear transconductance about SEED_VGS, scaled by its units
    units = np.array([m.model.units for m in layout.circuit.mosfets], dtype=float)
    _stamp_source(matrix, layout.md, layout.ms, layout.mg, layout.ms, SEED_MOS_S * units)
    np.add.at(rhs, layout.md, SEED_MOS_S * units * SEED_VGS)
    np.add.at(rhs, layout.ms, -SEED_MOS_S * units * SEED_VGS)
    matrix[np.arange(size), np.arange(size)] += GMIN
    free = layout.free
    voltages = np.zeros(size)
    voltages[1] = vcc
    rhs = rhs - matrix[:, 1] * vcc
    voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs[free])
    return voltages


def mos_currents(mosfets, vgs, vds):
    """Drain current, gm and gds of every MOS."""
    values = [m.model.drain_current(vgs[k], vds[k]) for k, m in enumerate(mosfets)]
    if not values:
        return np.zeros(0), np.zeros(0), np.zeros(0)
    return tuple(np.array(column, dtype=float) for column in zip(*values))


def limit_step(new, old, step=MOS_STEP):
    limited = old + np.clip(new - old, -step, step)
    return limited, bool(np.any(np.abs(new - old) > step))


def limit_junction(new, old, vt, critical):
    """SPICE's pnjlim: a forward junction moves by at most a few thermal voltages per step."""
    new = np.array(new, dtype=float)
    jump = (new > critical) & (np.abs(new - old) > 2 * vt)
    argument = 1 + (new - old) / vt
    rising = jump & (old > 0)
    stepped = np.where(argument > 0, old + vt * np.log(np.maximum(argument, 1e-30)), critical)
    fresh = vt * np.log(np.maximum(new / vt, 1e-30))
    new = np.where(rising, stepped, np.where(jump, fresh, new))
    return new, bool(np.any(jump))


def solve(circuit, vcc=2.5, self_heating=True, tolerance=1e-9, limit=200):
    layout = _Layout(circuit)
    count = len(circuit.transistors)
    rise = np.zeros(count)
    columns = _columns(circuit.transistors)
    p = parameters(circuit.transistors, rise, columns)
    v = _seed(layout, vcc, p)
    free = layout.free
    size = layout.size
    diagonal = np.arange(size)
    # the seed may put a collector junction deep into forward bias, so Newton starts it at most at SEED_VBC
    vbei = v[layout.bi] - v[layout.ei]
    vbci = np.minimum(v[layout.bi] - v[layout.ci], SEED_VBC)
    vgs = v[layout.mg] - v[layout.ms]
    vds = v[layout.md] - v[layout.ms]
    for iteration in range(1, limit + 1):
        flow = transport(p, vbei, vbci)
        ibe, gbe, ibc, gbc = base_currents(p, vbei, vbci)
        icc = flow["itzf"] - flow["itzr"]
        ids, gm, gds = mos_currents(circuit.mosfets, vgs, vds)

        # companion model of every junction at its limited voltage
        matrix = np.zeros((size, size))
        a, b, g = _conductances(layout, p, flow["qb"])
        _stamp_linear(matrix, a, b, g)
        matrix[diagonal, diagonal] += GMIN
        _stamp_source(matrix, layout.bi, layout.ei, layout.bi, layout.ei, gbe)
        _stamp_source(matrix, layout.bi, layout.ci, layout.bi, layout.ci, gbc)
        _stamp_source(matrix, layout.ci, layout.ei, layout.bi, layout.ei, flow["gm"])
        _stamp_source(matrix, layout.ci, layout.ei, layout.bi, layout.ci, flow["gmu"])
        equivalent = np.zeros(size)
        np.add.at(equivalent, layout.bi, ibe - gbe * vbei + ibc - gbc * vbci)
        np.add.at(equivalent, layout.ei, -(ibe - gbe * vbei))
        transfer = icc - flow["gm"] * vbei - flow["gmu"] * vbci
        np.add.at(equivalent, layout.ci, transfer - (ibc - gbc * vbci))
        np.add.at(equivalent, layout.ei, -transfer)
        _stamp_source(matrix, layout.md, layout.ms, layout.mg, layout.ms, gm)
        _stamp_source(matrix, layout.md, layout.ms, layout.md, layout.ms, gds)
        channel = ids - gm * vgs - gds * vds
        np.add.at(equivalent, layout.md, channel)
        np.add.at(equivalent, layout.ms, -channel)
        rhs = -equivalent - matrix[:, 1] * vcc
        solved = v.copy()
        solved[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs[free])
        change = np.max(np.abs(solved - v))
        v = solved

        vt_f, vt_r = p["nf"] * p["vt"], p["nr"] * p["vt"]
        vbei, limited_e = limit_junction(v[layout.bi] - v[layout.ei], vbei, vt_f,
                                         vt_f * np.log(vt_f / (np.sqrt(2) * p["is"])))
        vbci, limited_c = limit_junction(v[layout.bi] - v[layout.ci], vbci, vt_r,
                                         vt_r * np.log(vt_r / (np.sqrt(2) * p["is"])))
        vgs, limited_g = limit_step(v[layout.mg] - v[layout.ms], vgs)
        vds, limited_d = limit_step(v[layout.md] - v[layout.ms], vds)
        limited = limited_e or limited_c or limited_g or limited_d
        settled = not limited and change < tolerance

        moved = 0.0
        # the temperature follows only once no junction is limited
        if self_heating and not limited:
            ic = (v[layout.c] - v[layout.ci]) / (p["rcx"] + p["rci"])
            ib = (v[layout.b] - v[layout.bi]) * flow["qb"] / (flow["qb"] * p["rbx"] + p["rbi"])
            power = ic * (v[layout.c] - v[layout.e]) + ib * (v[layout.b] - v[layout.e])
            target = np.clip(p["rth"] * power, 0.0, MAX_RISE)
            moved = np.max(np.abs(target - rise)) if count else 0.0
            rise = target
            p = parameters(circuit.transistors, rise, columns)
        if settled and moved < 1e-6:
            break
    else:
        raise ConvergenceError(f"operating point did not converge in {limit} iterations")
    return _report(circuit, layout, v, p, rise, iteration)


def _report(circuit, layout, v, p, rise, iterations):
    vbei = v[layout.bi] - v[layout.ei]
    vbci = v[layout.bi] - v[layout.ci]
    flow = transport(p, vbei, vbci)
    ibe, gbe, ibc, gbc = base_currents(p, vbei, vbci)
    rb = p["rbx"] + p["rbi"] / flow["qb"]
    ib = (v[layout.b] - v[layout.bi]) / rb
    ic = (v[layout.c] - v[layout.ci]) / (p["rcx"] + p["rci"])
    voltages = {name: float(v[i]) for i, name in enumerate(circuit.nodes)}
    vce, currents = {}, {}
    for k, t in enumerate(circuit.transistors):
        vce[t.name] = float(v[t.c] - v[t.e])
        currents[f"{t.name}.ic"] = float(ic[k])
        currents[f"{t.name}.ib"] = float(ib[k])
        currents[f"{t.name}.ie"] = float(ic[k] + ib[k])
    supply = 0.0
    for r in circuit.resistors:
        current = (v[r.a] - v[r.b]) / r.ohms
        currents[r.name] = float(current)
        supply += current * ((r.a == 1) - (r.b == 1))
    for k, t in enumerate(circuit.transistors):
        supply += ic[k] * (t.c == 1) + ib[k] * (t.b == 1) - (ic[k] + ib[k]) * (t.e == 1)
    vgs = v[layout.mg] - v[layout.ms]
    vds = v[layout.md] - v[layout.ms]
    ids, gm, gds = mos_currents(circuit.mosfets, vgs, vds)
    mosfets = {}
    for k, m in enumerate(circuit.mosfets):
        currents[f"{m.name}.id"] = float(ids[k])
        supply += ids[k] * ((m.d == 1) - (m.s == 1))
        mosfets[m.name] = {"vgs": float(vgs[k]), "vds": float(vds[k]), "id": float(ids[k]),
                           "gm": float(gm[k]), "gds": float(gds[k]),
                           "vdsat": float(m.model.vdsat(vgs[k]))}
    # bx is between rbx and rbi, bp sits on cx because rbp carries no DC current
    bx = v[layout.b] - ib * p["rbx"]
    cx = v[layout.c] - ic * p["rcx"]
    state = {
        "vbei": vbei, "vbci": vbci, "vbep": bx - cx, "vbcp": v[[t.s for t in circuit.transistors]] - cx,
        "ibe": ibe, "gbe": gbe, "ibc": ibc, "gbc": gbc, "ic": ic, "ib": ib, **flow,
    }
    return OperatingPoint(circuit, voltages, vce, currents, float(supply), state, p, rise, iterations, mosfets)
