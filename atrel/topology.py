from dataclasses import dataclass

PORTS = ("RFIN", "RFOUT", "VCC", "GND")

# the input transistor is two npn13G2 of ten emitters in parallel, which halves its base resistance
INPUT_PAIR = ("Q1", "Q1b")
INPUT_SINK = "Qs1"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    pins: tuple
    role: str


# pins in the kit's order: npn13G2 (c, b, e, bn), rppd (1, 2, bn), cap_cmim (plus, minus)
DEVICES = (
    # stage 1
    Device("Q1", "npn13G2", ("c1", "RFIN", "e1", "GND"), "stage 1 common emitter"),
    Device("Q1b", "npn13G2", ("c1", "RFIN", "e1", "GND"), "stage 1 common emitter, second unit"),
    Device("R2a", "rppd", ("e1", "e1b", "GND"), "stage 1 series feedback"),
    Device("R1", "rppd", ("VCC", "c1", "GND"), "stage 1 collector load"),
    Device("Q2", "npn13G2", ("c2", "c1", "e2", "GND"), "emitter follower"),
    Device("Rc2", "rppd", ("VCC", "c2", "GND"), "follower collector drop"),
    Device("Cc2", "cap_cmim", ("c2", "GND"), "follower collector decoupling"),
    Device("R4", "rppd", ("e2", "GND", "GND"), "follower pull-down"),
    Device("R3", "rppd", ("RFIN", "e2", "GND"), "stage 1 shunt feedback"),
    Device("Rinj", "rppd", ("vq", "RFIN", "GND"), "injection into the input"),
    # stage 2
    Device("Q4", "npn13G2", ("RFOUT", "e2", "e4", "GND"), "stage 2 common emitter"),
    Device("R6a", "rppd", ("e4", "e4b", "GND"), "stage 2 series feedback"),
    Device("R7", "rppd", ("VCC", "RFOUT", "GND"), "output load"),
    Device("Q3", "npn13G2", ("RFOUT", "RFOUT", "f4", "GND"), "diode in the shunt path"),
    Device("R5", "rppd", ("f4", "e2", "GND"), "stage 2 shunt feedback"),
    Device("Rpd", "rppd", ("f4", "GND", "GND"), "shunt path pull-down"),
    # emitter sinks
    Device("Qs1", "npn13G2", ("e1b", "vb", "s1", "GND"), "stage 1 sink I1"),
    Device("Rs1", "rppd", ("s1", "GND", "GND"), "I1 degeneration"),
    Device("C2", "cap_cmim", ("e1b", "GND"), "I1 bypass"),
    Device("Qs4", "npn13G2", ("e4b", "vb", "s4", "GND"), "stage 2 sink I4"),
    Device("Rs4", "rppd", ("s4", "GND", "GND"), "I4 degeneration"),
    Device("C3", "cap_cmim", ("e4b", "GND"), "I4 bypass"),
    # bias reference
    Device("Rq", "rppd", ("VCC", "vq", "GND"), "quiet rail filter"),
    Device("Cq", "cap_cmim", ("vq", "GND"), "quiet rail filter"),
    Device("Rref", "rppd", ("vq", "vb", "GND"), "reference feed"),
    Device("Qref", "npn13G2", ("vb", "vb", "sref", "GND"), "reference diode"),
    Device("Rsref", "rppd", ("sref", "GND", "GND"), "reference degeneration"),
)
