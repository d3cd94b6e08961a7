from dataclasses import dataclass

PORTS = ("RFIN", "RFOUT", "VCC", "GND")

# the input transistor is two npn13G2 of ten emitters in parallel, which halves its base resistance
INPUT_PAIR = ("Q1", "Q1b")
INPUT_SINK = "Ms1"
SHUNT_DIODE = "Q3"

# mirrors: reference diode and outputs, each of repeated units of one width, length and finger count
MIRRORS = {"g1": ("Mr1", ("Ms1",)), "g4": ("Mr4", ("Ms4", "Mf4"))}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    pins: tuple
    role: str


# pins in the kit's order: npn13G2 (c, b, e, bn), rppd (1, 2, bn), cap_cmim (plus, minus),
# sg13_lv_nmos (d, g, s, b)
DEVICES = (
    # stage 1, on the filtered rail vq
    Device("Q1", "npn13G2", ("c1", "RFIN", "e1", "GND"), "stage 1 common emitter"),
    Device("Q1b", "npn13G2", ("c1", "RFIN", "e1", "GND"), "stage 1 common emitter, second unit"),
    Device("R2a", "rppd", ("e1", "e1b", "GND"), "stage 1 series feedback"),
    Device("R1", "rppd", ("vq", "c1", "GND"), "stage 1 collector load"),
    Device("Q2", "npn13G2", ("c2", "c1", "e2", "GND"), "emitter follower"),
    Device("Rc2", "rppd", ("vq", "c2", "GND"), "follower collector drop"),
    Device("Cc2", "cap_cmim", ("c2", "GND"), "follower collector decoupling"),
    Device("R4", "rppd", ("e2", "GND", "GND"), "follower pull-down"),
    Device("R3", "rppd", ("RFIN", "e2", "GND"), "stage 1 shunt feedback"),
    Device("Rinj", "rppd", ("vq", "RFIN", "GND"), "injection into the input"),
    # stage 2, the only part on the pad's supply
    Device("Q4", "npn13G2", ("RFOUT", "e2", "e4", "GND"), "stage 2 common emitter"),
    Device("R6a", "rppd", ("e4", "e4b", "GND"), "stage 2 series feedback"),
    Device("R7", "rppd", ("VCC", "RFOUT", "GND"), "output load"),
    Device("Q3", "npn13G2", ("RFOUT", "RFOUT", "f4", "GND"), "diode in the shunt path"),
    Device("R5", "rppd", ("f4", "e2", "GND"), "stage 2 shunt feedback"),
    # emitter sinks and the shunt path source, sg13_lv mirror outputs
    Device("Ms1", "sg13_lv_nmos", ("e1b", "g1", "GND", "GND"), "stage 1 sink I1"),
    Device("C2", "cap_cmim", ("e1b", "GND"), "I1 bypass"),
    Device("Ms4", "sg13_lv_nmos", ("e4b", "g4", "GND", "GND"), "stage 2 sink I4"),
    Device("C3", "cap_cmim", ("e4b", "GND"), "I4 bypass"),
    Device("Mf4", "sg13_lv_nmos", ("f4", "g4", "GND", "GND"), "shunt path sink"),
    # bias reference and filtered rail
    Device("Rq", "rppd", ("VCC", "vq", "GND"), "filtered rail"),
    Device("Cq", "cap_cmim", ("vq", "GND"), "filtered rail decoupling"),
    Device("Rr1", "rppd", ("vq", "g1", "GND"), "I1 reference feed"),
    Device("Mr1", "sg13_lv_nmos", ("g1", "g1", "GND", "GND"), "I1 reference diode"),
    Device("Cg1", "cap_cmim", ("g1", "GND"), "I1 gate filter"),
    Device("Rr4", "rppd", ("vq", "g4", "GND"), "I4 reference feed"),
    Device("Mr4", "sg13_lv_nmos", ("g4", "g4", "GND", "GND"), "I4 reference diode"),
    Device("Cg4", "cap_cmim", ("g4", "GND"), "I4 gate filter"),
)
