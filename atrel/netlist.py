from atrel.topology import DEVICES, PORTS


def instances(sizes):
    for device in DEVICES:
        entry = sizes[device.name]
        if device.kind == "npn13G2":
            yield f"x{device.name} {' '.join(device.pins)} npn13G2 Nx={int(entry['nx'])}"
        elif device.kind == "rppd":
            yield (f"x{device.name} {' '.join(device.pins)} rppd "
                   f"w={entry['w_um']:.3f}u l={entry['l_um']:.3f}u m=1 b=0")
        elif device.kind == "cap_cmim":
            for unit in range(1, int(entry["units"]) + 1):
                yield (f"x{device.name}_{unit} {' '.join(device.pins)} cap_cmim "
                       f"w={entry['w_um']:.3f}u l={entry['l_um']:.3f}u m=1")
        elif device.kind == "sg13_lv_nmos":
            for unit in range(1, int(entry["units"]) + 1):
                yield (f"x{device.name}_{unit} {' '.join(device.pins)} sg13_lv_nmos "
                       f"w={entry['w_um']:.3f}u l={entry['l_um']:.3f}u ng={int(entry['ng'])} m=1")
        else:
            raise ValueError(f"unknown device kind {device.kind} of {device.name}")


def subcircuit(sizes, name="lna"):
    lines = [f".subckt {name} {' '.join(PORTS)}", *instances(sizes), ".ends"]
    return "\n".join(lines) + "\n"
