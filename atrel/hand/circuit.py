from dataclasses import dataclass, field

from atrel.hand import kit, mos
from atrel.topology import DEVICES


@dataclass(frozen=True)
class Resistor:
    name: str
    a: int
    b: int
    ohms: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: int
    b: int
    farads: float
    series_ohms: float


@dataclass(frozen=True)
class Transistor:
    name: str
    c: int
    b: int
    e: int
    s: int
    model: kit.Hbt


@dataclass(frozen=True)
class Mosfet:
    name: str
    d: int
    g: int
    s: int
    b: int
    model: mos.Unit


@dataclass
class Circuit:
    nodes: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    transistors: list = field(default_factory=list)
    mosfets: list = field(default_factory=list)

    def index(self, name):
        return self.nodes.index(name)


def build(sizes, corner="tt", models=None, devices=DEVICES):
    sections = kit.sections(corner)
    rppd = kit.rppd(sections["res"], models)
    cmim = kit.cmim(sections["cap"], models)
    circuit = Circuit(nodes=["GND", "VCC"])

    def node(name):
        if name not in circuit.nodes:
            circuit.nodes.append(name)
        return circuit.nodes.index(name)

    for device in devices:
        entry = sizes[device.name]
        if device.kind == "rppd":
            circuit.resistors.append(Resistor(device.name, node(device.pins[0]), node(device.pins[1]),
                                              rppd.ohms(entry["w_um"], entry["l_um"])))
        elif device.kind == "cap_cmim":
            units = int(entry["units"])
            circuit.capacitors.append(Capacitor(device.name, node(device.pins[0]), node(device.pins[1]),
                                                units * cmim.farads(entry["w_um"], entry["l_um"]),
                                                cmim.series / units))
        elif device.kind == "npn13G2":
            c, b, e, s = (node(pin) for pin in device.pins)
            circuit.transistors.append(Transistor(device.name, c, b, e, s,
                                                  kit.hbt(int(entry["nx"]), sections["hbt"], models)))
        elif device.kind == "sg13_lv_nmos":
            d, g, s, b = (node(pin) for pin in device.pins)
            if b != s:
                raise kit.KitError(f"{device.name}: the hand model needs the bulk of an sg13_lv_nmos on its source")
            circuit.mosfets.append(Mosfet(device.name, d, g, s, b,
                                          mos.unit(entry["w_um"], entry["l_um"], entry["ng"], entry["units"])))
        else:
            raise kit.KitError(f"{device.name}: the hand model has no kind {device.kind}")
    return circuit
