"""SPICE subcircuits"""

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def length(value_um):
    """Length in um as a SPICE value"""
    return f"{value_um:.4f}".rstrip("0").rstrip(".") + "u"


def mos_line(name, drain, gate, source, body, kind, w, l, ng):
    """One kit transistor; w is the total width over ng fingers"""
    return (f"X{name} {drain} {gate} {source} {body} {DEVICES[kind]} "
            f"w={length(w)} l={length(l)} ng={ng}")


def subckt(name, ports, lines):
    """A subcircuit in the order of its ports"""
    body = "".join(f"{line}\n" for line in lines)
    return f".subckt {name} {' '.join(ports)}\n{body}.ends {name}\n"


def matched_subckt(name, ports, kind, w, l, devices, dummies):
    """Matched devices of w-wide fingers with a common source, and the dummies that part them"""
    lines = [mos_line(f"M{k}", drain, gate, "S", "B", kind, w * fingers, l, fingers)
             for k, (drain, gate, fingers) in enumerate(devices, 1)]
    lines += [mos_line(f"D{k}", left, "B", right, "B", kind, w, l, 1) for k, (left, right) in enumerate(dummies, 1)]
    return subckt(name, ports, lines)


def mos_subckt(name, kind, w, l, nf, dummies):
    """MOS with end dummies: nf fingers in parallel, each dummy gate on the rail"""
    ends = ("S", "S" if nf % 2 == 0 else "D")
    lines = [mos_line("M1", "D", "G", "S", "B", kind, w * nf, l, nf)]

    # Place dummies, inner one on the device's end terminal
    for side, end in zip(("L", "R"), ends):
        for index in range(1, dummies + 1):
            drain = end if index == 1 else "B"
            lines.append(mos_line(f"D{side}{index}", drain, "B", "B", "B", kind, w, l, 1))

    return subckt(name, ["D", "G", "S", "B"], lines)


def resistor_subckt(name, w, l, segments):
    """rppd strips in series from PLUS to MINUS, and an end dummy on B at each side"""
    size = f"w={length(w)} l={length(l)}"
    nodes = ["PLUS"] + [f"J{index}" for index in range(1, segments)] + ["MINUS"]
    lines = [f"XR{index} {nodes[index - 1]} {nodes[index]} B rppd {size}" for index in range(1, segments + 1)]
    lines += [f"XD{side} B B B rppd {size}" for side in ("L", "R")]
    return subckt(name, ["PLUS", "MINUS", "B"], lines)
