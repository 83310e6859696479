"""MOS with end dummies"""

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.primitives import ring as ringmodule
from bagstrand.primitives.parameters import ParameterError, check_length
from bagstrand.shapes import Cell, Drawing, name_text, nm, snap_down, snap_up

KINDS = ("nmos", "pmos")
RINGS = ("none",) + tuple(ringmodule.KINDS)
MIN_LENGTH_RULE = {"nmos": "Gat_a3", "pmos": "Gat_a4"}
LATCHUP_RULE = {"nmos": "LU_b", "pmos": "LU_a"}


def minimum_width(tech):
    """One contact row across the finger"""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


def minimum_length(kind, tech):
    return tech.rule(MIN_LENGTH_RULE[kind])


def cell_name(kind, w, l, nf, dummies):
    return f"{kind}_w{name_text(w)}_l{name_text(l)}_nf{nf}_d{dummies}"


def _check(kind, w, l, nf, dummies, tech):
    if kind not in KINDS:
        raise ParameterError(f"kind {kind!r} is unknown: use one of {', '.join(KINDS)}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ParameterError(f"nf = {nf!r} is out of range: a whole number of at least 1")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ParameterError(f"dummies = {dummies!r} is out of range: a whole number of at least 0")
    for name, value, least in (("w", w, minimum_width(tech)), ("l", l, minimum_length(kind, tech))):
        check_length(name, value, least, tech, limit=f" for {kind}")


class Rules:
    """Rule values of the MOS cell, in nm"""

    def __init__(self, tech):
        def r(name):
            return nm(tech.rule(name))

        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.activ_cont = r("Cnt_c")
        self.poly_cont = r("Cnt_d")
        self.polycont_activ = r("Cnt_e")
        self.cont_gate = r("Cnt_f")
        self.endcap = r("Gat_c")
        self.poly_activ = r("Gat_d")
        self.m1_endcap = r("M1_c1")
        self.m1_space = r("M1_b")
        self.m1_wide_space = r("M1_e")
        self.via = r("V1_a")
        self.m1_via = r("V1_c")
        self.m1_via_endcap = r("V1_c1")
        self.m2_width = max(r("Mn_a"), self.via + 2 * r("Mn_c"))
        self.tgo_activ = r("TGO_a")
        self.tgo_gate = r("TGO_c")
        self.psd_pwell = r("pSD_c1")
        self.psd_nfet = r("pSD_j1")
        self.psd_nwell = r("pSD_c")
        self.psd_pfet = r("pSD_i1")
        self.nwell_pactiv = r("NW_c1")
        self.nwell_tie = r("NW_e1")
        self.grid = nm(tech.grid)
        self.latchup = {kind: r(rule) for kind, rule in LATCHUP_RULE.items()}

        # Keep half of each spacing inside the boundary
        self.half_activ = r("Act_b") // 2
        self.half_poly = r("Gat_b") // 2
        self.half_m1 = snap_up(r("M1_e") / 2, self.grid)
        self.half_m2 = snap_up(r("Mn_e") / 2, self.grid)
        self.half_psd = snap_up(r("pSD_b") / 2, self.grid)
        self.half_nwell = snap_up(r("NW_b1") / 2, self.grid)

        # Derive the finger pitch and the track sizes
        self.diffusion = self.cont + 2 * self.cont_gate
        self.end = self.activ_cont + self.cont + self.cont_gate
        self.column = max(r("M1_a"), self.via + 2 * self.m1_via, self.cont)
        self.rail = self.cont + 2 * self.activ_cont
        self.bus = self.cont + 2 * self.poly_cont
        self.via_drop = self.via // 2 + self.m1_via_endcap

    def margins(self, kind):
        """Distances of the device diffusion and of the body tap from the boundary"""
        if kind == "nmos":
            return (max(self.half_activ, self.tgo_activ, self.tgo_gate - self.end),
                    max(self.half_activ, self.tgo_activ, self.half_psd + self.psd_pwell))
        return self.half_nwell + self.nwell_pactiv, self.half_nwell + self.nwell_tie


def check_reach(kind, w, activ_bottom, activ_top, rail_top, rules):
    """Keep every part of the finger within latch-up reach of the body tie"""
    reach = rules.latchup[kind]
    if activ_top - rail_top > reach:
        widest = (reach - (activ_bottom - rail_top)) / 1000
        raise ParameterError(f"w = {w:g} um is above the widest finger of {widest:g} um that keeps "
                             f"the {kind} within {LATCHUP_RULE[kind].replace('_', '.')} of its body tie; "
                             f"use more fingers")


def draw_tie(draw, p_type, width, margin, rail_y, rules):
    """Body tie across the cell under its Metal1 rail, p+ in the substrate or n+ in a well"""
    bottom, top = rail_y - rules.rail // 2, rail_y - rules.rail // 2 + rules.rail
    left, right = margin, width - margin
    draw.box("activ", left, bottom, right, top)
    for x in contact_row(left + rules.activ_cont, right - rules.activ_cont, rules.cont, rules.cont_space,
                         rules.grid):
        draw.box("cont", x, rail_y - rules.cont // 2, x + rules.cont, rail_y + rules.cont // 2)
    if p_type:
        draw.box("psd", left - rules.psd_pwell, bottom - rules.psd_pwell, right + rules.psd_pwell,
                 top + rules.psd_pwell)
    draw.box("metal1", rules.half_m1, bottom, width - rules.half_m1, top)


def contact_row(start, stop, size, space, grid):
    """Contact origins spread evenly between start and stop"""
    count = max(1, (stop - start + space) // (size + space))
    slack = stop - start - count * size - (count - 1) * space
    first = start + snap_down(slack / 2, grid)
    return [first + k * (size + space) for k in range(count)]


def mos(kind, w, l, nf=1, dummies=0, ring="none", *, ring_width=None, tech=None):
    """Thick-oxide MOS of nf fingers with dummy gates at each end, in a guard ring if asked"""
    tech = tech or techmodule.load()
    _check(kind, w, l, nf, dummies, tech)
    if ring not in RINGS:
        raise ParameterError(f"ring {ring!r} is unknown: use one of {', '.join(RINGS)}")
    if ring == "none" and ring_width is not None:
        raise ParameterError(f"ring_width = {ring_width!r} is given without a ring")
    device = _device(kind, w, l, nf, dummies, tech)
    if ring == "none":
        return device

    # Join an nmos body and a substrate ring, which share the substrate anyway
    net = "B" if (kind, ring) == ("nmos", "substrate") else ringmodule.KINDS[ring].port
    return ringmodule.ringed(device, ring, ring_width, net, tech=tech)


def _device(kind, w, l, nf, dummies, tech):
    """The transistor and its dummies, without a ring"""
    rules = Rules(tech)
    grid_x, grid_y = nm(tech.grid_x), nm(tech.grid_y)
    width, gate = nm(w), nm(l)
    gates = nf + 2 * dummies
    name = cell_name(kind, w, l, nf, dummies)
    draw = Drawing(name, tech)

    # Set margins from the boundary
    device_margin, tap_margin = rules.margins(kind)

    # Stack the tracks from the bottom
    rail_y = snap_up(tap_margin + rules.rail / 2, grid_y)
    rail_top = rail_y + rules.rail // 2
    source_y = snap_up(rail_top + rules.m1_wide_space + rules.via_drop, grid_y)
    drain_y = source_y + grid_y
    activ_bottom = drain_y + rules.m2_width // 2
    activ_top = activ_bottom + width

    check_reach(kind, w, activ_bottom, activ_top, rail_top, rules)
    gate_y = snap_up(activ_top + rules.endcap + rules.bus / 2, grid_y)
    top = max(gate_y + rules.bus // 2 + rules.half_poly, gate_y + rules.column // 2 + rules.half_m1)
    if kind == "pmos":
        nwell_top = activ_top + rules.nwell_pactiv
        top = max(top, nwell_top + rules.half_nwell)
    height = snap_up(top, grid_y)

    # Spread the fingers across the width
    activ_length = 2 * rules.end + gates * gate + (gates - 1) * rules.diffusion
    cell_width = snap_up(2 * device_margin + activ_length, grid_x)
    activ_left = snap_down((cell_width - activ_length) / 2, rules.grid)
    activ_right = activ_left + activ_length
    pitch = gate + rules.diffusion
    gate_left = [activ_left + rules.end + i * pitch for i in range(gates)]
    column_x = [activ_left + rules.activ_cont + rules.cont // 2 + j * pitch for j in range(gates + 1)]

    # Name the nets of columns and gates
    def column_net(j):
        k = j - dummies
        if k < 0 or k > nf:
            return "B"
        return "S" if k % 2 == 0 else "D"

    def gate_net(i):
        return "G" if dummies <= i < dummies + nf else "B"

    # Draw the wells, implants and boundary
    draw.box("boundary", 0, 0, cell_width, height)
    draw.box("thickgateox", 0, 0, cell_width, height)
    if kind == "pmos":
        draw.box("nwell", rules.half_nwell, rules.half_nwell, cell_width - rules.half_nwell, nwell_top)
        draw.box("psd", activ_left - rules.psd_nwell, activ_bottom - rules.psd_pfet,
                 activ_right + rules.psd_nwell, activ_top + rules.psd_pfet)

    # Draw the device diffusion and its contact columns
    draw.box("activ", activ_left, activ_bottom, activ_right, activ_top)
    rows = contact_row(activ_bottom + rules.activ_cont, activ_top - rules.activ_cont,
                        rules.cont, rules.cont_space, rules.grid)
    column_top = rows[-1] + rules.cont + rules.m1_endcap
    strap_y = {"S": source_y, "D": drain_y}
    for j, x in enumerate(column_x):
        for y in rows:
            draw.box("cont", x - rules.cont // 2, y, x + rules.cont // 2, y + rules.cont)
        net = column_net(j)
        bottom = rail_y if net == "B" else strap_y[net] - rules.via_drop
        draw.box("metal1", x - rules.column // 2, bottom, x + rules.column // 2, column_top)
        if net != "B":
            half = rules.via // 2
            draw.box("via1", x - half, strap_y[net] - half, x + half, strap_y[net] + half)

    # Draw the gates and the gate bus
    bus_bottom = gate_y - rules.bus // 2
    bus_top = bus_bottom + rules.bus
    for i, x in enumerate(gate_left):
        if gate_net(i) == "G":
            draw.box("gatpoly", x, activ_bottom - rules.endcap, x + gate, bus_top)
            continue

        # Tie a dummy gate down to the rail
        cont_bottom = rail_top + rules.polycont_activ
        cont_left = x + snap_down((gate - rules.cont) / 2, rules.grid)
        draw.box("gatpoly", x, cont_bottom - rules.poly_cont, x + gate, activ_top + rules.endcap)
        draw.box("cont", cont_left, cont_bottom, cont_left + rules.cont, cont_bottom + rules.cont)
        draw.box("metal1", cont_left, rail_y, cont_left + rules.cont,
                 cont_bottom + rules.cont + rules.m1_endcap)

    first_gate, last_gate = gate_left[dummies], gate_left[dummies + nf - 1] + gate
    draw.box("gatpoly", first_gate, bus_bottom, last_gate, bus_top)
    for x in contact_row(first_gate + rules.poly_cont, last_gate - rules.poly_cont,
                          rules.cont, rules.cont_space, rules.grid):
        draw.box("cont", x, gate_y - rules.cont // 2, x + rules.cont, gate_y + rules.cont // 2)

    draw_tie(draw, kind == "nmos", cell_width, tap_margin, rail_y, rules)

    # Draw the gate strap and the straps across the cell
    left_m1, right_m1 = rules.half_m1, cell_width - rules.half_m1
    left_m2, right_m2 = rules.half_m2, cell_width - rules.half_m2
    draw.box("metal1", left_m1, gate_y - rules.column // 2, right_m1, gate_y + rules.column // 2)
    for y in (source_y, drain_y):
        draw.box("metal2", left_m2, y - rules.m2_width // 2, right_m2, y + rules.m2_width // 2)

    # Label the pins on the grid point nearest the middle
    pin_x = max(grid_x, min(cell_width - grid_x, (cell_width // 2 + grid_x // 2) // grid_x * grid_x))
    half = rules.cont // 2
    draw.pin("D", "metal2", pin_x, drain_y, half, half)
    draw.pin("G", "metal1", pin_x, gate_y, half, half)
    draw.pin("S", "metal2", pin_x, source_y, half, half)
    draw.pin("B", "metal1", pin_x, rail_y, half, half)

    ports = ["D", "G", "S", "B"]
    spice = netlist.mos_subckt(name, kind, w, l, nf, dummies)
    params = {"kind": kind, "w": w, "l": l, "nf": nf, "dummies": dummies}
    return Cell(draw.layout, draw.cell, ports, draw.pins, kdb.Box(0, 0, cell_width, height), spice, params,
                ("B",))
