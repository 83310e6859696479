"""Matched rows of unit transistors"""

import math
from dataclasses import dataclass

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.primitives import ring as ringmodule
from bagstrand.primitives.mos import (KINDS, RINGS, Rules, check_reach, contact_row, draw_tie,
                                      minimum_length, minimum_width)
from bagstrand.primitives.parameters import ParameterError, check_length
from bagstrand.primitives.placement import PATTERNS, check_counts, place
from bagstrand.shapes import Cell, Drawing, name_text, nm, snap_down, snap_up

MAX_UNITS = 32
MAX_LEGS = 8
PATTERN_SHORT = {"interdigitated": "id", "common_centroid": "cc"}


def _whole(name, value, least, most):
    if not isinstance(value, int) or isinstance(value, bool) or not least <= value <= most:
        raise ParameterError(f"{name} = {value!r} is out of range: a whole number from {least} to {most}")


def check(kind, w, l, nf, counts, pattern, ring, ring_width, dummies, tech):
    """Refuse what no matched row can draw, naming the limit"""
    if kind not in KINDS:
        raise ParameterError(f"kind {kind!r} is unknown: use one of {', '.join(KINDS)}")
    if pattern not in PATTERNS:
        raise ParameterError(f"pattern {pattern!r} is unknown: use one of {', '.join(PATTERNS)}")
    if ring not in RINGS:
        raise ParameterError(f"ring {ring!r} is unknown: use one of {', '.join(RINGS)}")
    if ring == "none" and ring_width is not None:
        raise ParameterError(f"ring_width = {ring_width!r} is given without a ring")
    _whole("nf", nf, 1, MAX_UNITS)
    _whole("dummies", dummies, 1, 4)
    for count in counts:
        if isinstance(count, int) and not isinstance(count, bool) and count > MAX_UNITS:
            raise ParameterError(f"unit count {count} is above the maximum of {MAX_UNITS}")
    check_length("w", w, minimum_width(tech), tech, limit=f" for {kind}")
    check_length("l", l, minimum_length(kind, tech), tech, limit=f" for {kind}")


def row_nets(units, nf, dummies, drains):
    """Gate and diffusion nets of one row, left to right

    A gate is the index of its device, or None for a dummy tied to the rail. Runs of one device share
    their source with the next run. A run of an odd finger count inside the row ends on its drain,
    which a dummy gate then parts from the next source.
    """
    runs = []
    for device in units:
        if runs and runs[-1][0] == device:
            runs[-1][1] += nf
        else:
            runs.append([device, nf])

    gates, columns = [], []
    for index, (device, fingers) in enumerate(runs):
        drain = drains[device]
        if fingers % 2 == 0:
            sequence = ["S", drain] * (fingers // 2) + ["S"]
        elif index == 0 and len(runs) > 1:
            sequence = [drain, "S"] * ((fingers + 1) // 2)
        else:
            sequence = ["S", drain] * ((fingers + 1) // 2)

        # Join the run to the row, through a dummy where the nets differ
        if not columns:
            columns = sequence
        elif columns[-1] == sequence[0]:
            columns += sequence[1:]
        else:
            gates.append(None)
            columns += sequence
        gates += [device] * fingers

    return [None] * dummies + gates + [None] * dummies, ["B"] * dummies + columns + ["B"] * dummies


@dataclass
class RowPlan:
    """Vertical stack and finger positions of one row, in nm from its lower left corner"""
    width: int
    height: int
    gate: int
    tap_margin: int
    rail_y: int
    straps: dict
    tracks: dict
    activ: kdb.Box
    gate_left: list
    column_x: list
    head_bottom: int
    stub_top: int
    nwell_top: int


def plan_row(kind, w, l, gates, straps, tracks, least_width, tech):
    """Numbers of one row: straps below the diffusion, gate tracks above it"""
    rules = Rules(tech)
    grid_x, grid_y = nm(tech.grid_x), nm(tech.grid_y)
    width, gate = nm(w), nm(l)

    # Set margins from the boundary
    device_margin, tap_margin = rules.margins(kind)

    # Stack the rail, the source and drain straps and the diffusion
    rail_y = snap_up(tap_margin + rules.rail / 2, grid_y)
    rail_top = rail_y + rules.rail // 2
    first = snap_up(rail_top + rules.m1_wide_space + rules.via_drop, grid_y)
    strap_y = {net: first + k * grid_y for k, net in enumerate(straps)}
    activ_bottom = max(strap_y.values()) + rules.m2_width // 2
    activ_top = activ_bottom + width

    check_reach(kind, w, activ_bottom, activ_top, rail_top, rules)

    # Stack the gate heads and the gate tracks
    head_bottom = activ_top + rules.polycont_activ
    head_top = head_bottom + rules.cont
    first = snap_up(head_top + rules.via / 2, grid_y)
    track_y = {net: first + k * grid_y for k, net in enumerate(tracks)}
    stub_top = max(track_y.values()) + rules.via_drop
    top = max(max(track_y.values()) + rules.m2_width // 2 + rules.half_m2, stub_top + rules.half_m1,
              head_top + rules.poly_cont + rules.half_poly)
    nwell_top = activ_top + rules.nwell_pactiv
    if kind == "pmos":
        top = max(top, nwell_top + rules.half_nwell)

    # Spread the fingers across the width
    count = len(gates)
    activ_length = 2 * rules.end + count * gate + (count - 1) * rules.diffusion
    cell_width = snap_up(max(2 * device_margin + activ_length, least_width), grid_x)
    activ_left = snap_down((cell_width - activ_length) / 2, rules.grid)
    pitch = gate + rules.diffusion
    gate_left = [activ_left + rules.end + i * pitch for i in range(count)]
    column_x = [activ_left + rules.activ_cont + rules.cont // 2 + j * pitch for j in range(count + 1)]
    return RowPlan(cell_width, snap_up(top, grid_y), gate, tap_margin, rail_y, strap_y, track_y,
                   kdb.Box(activ_left, activ_bottom, activ_left + activ_length, activ_top),
                   gate_left, column_x, head_bottom, stub_top, nwell_top)


def draw_row(draw, kind, plan, gates, columns, gate_nets, tech):
    """Shapes of one row into a drawing of its own"""
    rules = Rules(tech)
    width, height = plan.width, plan.height
    activ = plan.activ
    gate = plan.gate
    rail_top = plan.rail_y + rules.rail // 2
    drains = [net for net in plan.straps if net != "S"]
    lowest_drain = min(plan.straps[net] for net in drains)

    # Draw the wells, implants and boundary
    draw.box("boundary", 0, 0, width, height)
    draw.box("thickgateox", 0, 0, width, height)
    if kind == "pmos":
        draw.box("nwell", rules.half_nwell, rules.half_nwell, width - rules.half_nwell, plan.nwell_top)
        draw.box("psd", activ.left - rules.psd_nwell, activ.bottom - rules.psd_pfet,
                 activ.right + rules.psd_nwell, activ.top + rules.psd_pfet)

    # Draw the diffusion and its contact columns
    draw.box("activ", activ.left, activ.bottom, activ.right, activ.top)
    rows = contact_row(activ.bottom + rules.activ_cont, activ.top - rules.activ_cont,
                                 rules.cont, rules.cont_space, rules.grid)
    column_top = rows[-1] + rules.cont + rules.m1_endcap
    half = rules.via // 2
    for x, net in zip(plan.column_x, columns):
        for y in rows:
            draw.box("cont", x - rules.cont // 2, y, x + rules.cont // 2, y + rules.cont)

        # Run every drain column past every drain strap, so each crosses the same straps
        if net == "B":
            bottom = plan.rail_y
        elif net == "S":
            bottom = plan.straps["S"] - rules.via_drop
        else:
            bottom = lowest_drain - rules.via_drop
        draw.box("metal1", x - rules.column // 2, bottom, x + rules.column // 2, column_top)
        if net != "B":
            y = plan.straps[net]
            draw.box("via1", x - half, y - half, x + half, y + half)

    # Draw each gate up to its own contact and stub
    for x, device in zip(plan.gate_left, gates):
        middle = x + snap_down(gate / 2, rules.grid)
        if device is None:
            cont_bottom = rail_top + rules.polycont_activ
            cont_left = x + snap_down((gate - rules.cont) / 2, rules.grid)
            draw.box("gatpoly", x, cont_bottom - rules.poly_cont, x + gate, activ.top + rules.endcap)
            draw.box("cont", cont_left, cont_bottom, cont_left + rules.cont, cont_bottom + rules.cont)
            draw.box("metal1", cont_left, plan.rail_y, cont_left + rules.cont,
                     cont_bottom + rules.cont + rules.m1_endcap)
            continue

        # Run every stub past every gate track for the same reason
        # Widen the head past the gate only where the contact needs it
        head = rules.cont + 2 * rules.poly_cont
        head_left, head_right = x, x + gate
        if gate < head:
            head_left = middle - snap_up(head / 2, rules.grid)
            head_right = head_left + 2 * snap_up(head / 2, rules.grid)
        cont_left = middle - rules.cont // 2
        head_top = plan.head_bottom + rules.cont + rules.poly_cont
        draw.box("gatpoly", x, activ.bottom - rules.endcap, x + gate, head_top)
        draw.box("gatpoly", head_left, plan.head_bottom - rules.poly_cont, head_right, head_top)
        draw.box("cont", cont_left, plan.head_bottom, cont_left + rules.cont, plan.head_bottom + rules.cont)
        draw.box("metal1", middle - rules.column // 2, plan.head_bottom - rules.m1_endcap,
                 middle + rules.column // 2, plan.stub_top)
        y = plan.tracks[gate_nets[device]]
        draw.box("via1", middle - half, y - half, middle + half, y + half)

    draw_tie(draw, kind == "nmos", width, plan.tap_margin, plan.rail_y, rules)

    # Draw the straps and tracks across the row
    for y in list(plan.straps.values()) + list(plan.tracks.values()):
        draw.box("metal2", rules.half_m2, y - rules.m2_width // 2, width - rules.half_m2, y + rules.m2_width // 2)


@dataclass
class Layout:
    """What the caller names: nets of each device and the order of straps and tracks"""
    drains: tuple
    gates: tuple
    straps: tuple
    tracks: tuple
    groups: tuple
    ports: tuple


def _slots(groups):
    """Side and slot of each net's pair of joining wires, matched nets mirrored"""
    found, slot = {}, 0
    for group in groups:
        if len(group) == 2:
            first, second = group
            found[first] = ((-1, slot), (1, slot + 1))
            found[second] = ((1, slot), (-1, slot + 1))
            slot += 2
        else:
            for net in group:
                found[net] = ((-1, slot), (1, slot))
                slot += 1
    return found, slot


def devices(rows, nf, dummies, names):
    """Transistors and dummies of the subcircuit, from the placement

    Each device is (drain, gate, fingers), each dummy the pair of nets beside it.
    """
    fingers = [0] * len(names.drains)
    parted = []
    for units in rows:
        gates, columns = row_nets(units, nf, dummies, names.drains)
        for index, device in enumerate(gates):
            if device is None:
                parted.append((columns[index], columns[index + 1]))
            else:
                fingers[device] += 1
    return [(names.drains[d], names.gates[d], fingers[d]) for d in range(len(fingers))], parted


def draw_array(name, kind, w, l, nf, rows, dummies, names, tech):
    """Rows of units, the second mirrored on top, joined by Metal3"""
    rules = Rules(tech)
    grid_x = nm(tech.grid_x)
    nets = [row_nets(units, nf, dummies, names.drains) for units in rows]

    # Join every net drawn in more than one piece
    if len(rows) > 1:
        joined = [net for group in names.groups for net in group]
    else:
        joined = [net for net in names.straps if net in names.tracks]
    groups = [tuple(net for net in group if net in joined) for group in names.groups]
    slots, count = _slots(group for group in groups if group)
    via2 = nm(tech.rule("Vn_a"))
    m3_width = max(nm(tech.rule("Mn_a")), via2 + 2 * nm(tech.rule("Vn_c")))
    pad = snap_up(max(math.sqrt(tech.rule("Mn_d")) * 1000, via2 + 2 * nm(tech.rule("Vn_c1"))), 2 * rules.grid)
    least = 2 * ((count - 0.5) * grid_x + pad / 2 + rules.half_m2) if count else 0

    # Plan every row at the width of the widest
    plans = [plan_row(kind, w, l, gates, names.straps, names.tracks, least, tech) for gates, _ in nets]
    widest = max(plan.width for plan in plans)
    plans = [plan_row(kind, w, l, gates, names.straps, names.tracks, widest, tech) for gates, _ in nets]

    # Draw each row, mirroring the second on top of the first
    draw = Drawing(name, tech)
    height = sum(plan.height for plan in plans)
    placements = [kdb.Trans(0, 0), kdb.Trans(kdb.Trans.M0, 0, height)][:len(plans)]
    for index, ((gates, columns), plan, placement) in enumerate(zip(nets, plans, placements)):
        row = Drawing(f"{name}_row{index}", tech, layout=draw.layout)
        draw_row(row, kind, plan, gates, columns, names.gates, tech)
        draw.cell.insert(kdb.CellInstArray(row.cell.cell_index(), placement))

    # Join both wells into one
    if kind == "pmos" and len(plans) > 1:
        draw.box("nwell", rules.half_nwell, rules.half_nwell, widest - rules.half_nwell, height - rules.half_nwell)

    # Find every piece of each joined net
    pieces = {net: [] for net in joined}
    for plan, placement in zip(plans, placements):
        flip = placement.is_mirror()
        for net, y in list(plan.straps.items()) + list(plan.tracks.items()) + [("B", plan.rail_y)]:
            if net in pieces:
                pieces[net].append(height - y if flip else y)

    # Run each joining wire over the whole stack, so all cross the same pieces
    half_via2 = via2 // 2
    drop = half_via2 + nm(tech.rule("Vn_c1"))
    every = [y for ys in pieces.values() for y in ys]
    centre = widest // 2
    for net, places in slots.items():
        for side, slot in places:
            x = centre + side * (2 * slot + 1) * grid_x // 2
            draw.box("metal3", x - m3_width // 2, min(every) - drop, x + m3_width // 2, max(every) + drop)
            for y in pieces[net]:
                draw.box("via2", x - half_via2, y - half_via2, x + half_via2, y + half_via2)
                if net == "B":
                    half = rules.via // 2
                    draw.box("via1", x - half, y - half, x + half, y + half)
                    draw.box("metal2", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)

    # Label the pins on the first row at the grid point nearest the middle
    first = plans[0]
    pin_x = max(grid_x, min(widest - grid_x, (widest // 2 + grid_x // 2) // grid_x * grid_x))
    half = rules.cont // 2
    for port in names.ports:
        if port == "B":
            draw.pin("B", "metal1", pin_x, first.rail_y, half, half)
        else:
            y = first.straps[port] if port in first.straps else first.tracks[port]
            draw.pin(port, "metal2", pin_x, y, half, half)

    draw.box("boundary", 0, 0, widest, height)
    return draw, kdb.Box(0, 0, widest, height)


def _cell(name, kind, w, l, nf, counts, pattern, ring, ring_width, dummies, names, params, tech):
    """The drawn array, its subcircuit and its ring"""
    rows = place(counts, pattern)
    draw, boundary = draw_array(name, kind, w, l, nf, rows, dummies, names, tech)
    transistors, parted = devices(rows, nf, dummies, names)
    spice = netlist.matched_subckt(name, list(names.ports), kind, w, l, transistors, parted)
    params = dict(params, rows=["".join(chr(65 + unit) for unit in units) for units in rows])
    device = Cell(draw.layout, draw.cell, list(names.ports), draw.pins, boundary, spice, params, ("B",))
    if ring == "none":
        return device
    net = "B" if (kind, ring) == ("nmos", "substrate") else ringmodule.KINDS[ring].port
    return ringmodule.ringed(device, ring, ring_width, net, tech=tech)


def pair_name(kind, w, l, nf, units, pattern, dummies):
    return (f"pair_{kind}_w{name_text(w)}_l{name_text(l)}_nf{nf}_u{units}_"
            f"{PATTERN_SHORT[pattern]}_d{dummies}")


def pair(kind, w, l, nf=2, units=2, pattern="interdigitated", ring="none", *, ring_width=None,
         dummies=1, tech=None):
    """Matched pair A and B of units unit transistors each, with a common source"""
    tech = tech or techmodule.load()
    _whole("units", units, 1, MAX_UNITS)
    check(kind, w, l, nf, (units, units), pattern, ring, ring_width, dummies, tech)

    # Give A and B the same drain columns, which an odd finger count cannot
    if nf % 2:
        raise ParameterError(f"nf = {nf} is odd: a pair needs an even nf, so that A and B get the same "
                             f"drain columns and contacts")
    names = Layout(drains=("DA", "DB"), gates=("GA", "GB"), straps=("S", "DA", "DB"), tracks=("GA", "GB"),
                   groups=(("DA", "DB"), ("GA", "GB"), ("S",), ("B",)),
                   ports=("DA", "DB", "GA", "GB", "S", "B"))
    params = {"kind": kind, "w": w, "l": l, "nf": nf, "units": units, "pattern": pattern, "dummies": dummies}
    return _cell(pair_name(kind, w, l, nf, units, pattern, dummies), kind, w, l, nf, (units, units), pattern,
                 ring, ring_width, dummies, names, params, tech)


def mirror_name(kind, w, l, nf, ratio, pattern, dummies):
    return (f"mirror_{kind}_w{name_text(w)}_l{name_text(l)}_nf{nf}_r{'x'.join(map(str, ratio))}_"
            f"{PATTERN_SHORT[pattern]}_d{dummies}")


def mirror(kind, w, l, ratio=(1, 1), pattern="interdigitated", ring="none", *, nf=1, ring_width=None,
           dummies=1, tech=None):
    """Current mirror whose diode-connected input leg and output legs hold ratio units each"""
    tech = tech or techmodule.load()
    ratio = check_counts(ratio, "ratio")
    if len(ratio) > MAX_LEGS:
        raise ParameterError(f"ratio = {ratio!r} has {len(ratio)} legs, above the maximum of {MAX_LEGS}")
    check(kind, w, l, nf, ratio, pattern, ring, ring_width, dummies, tech)
    outputs = tuple(f"OUT{k}" for k in range(1, len(ratio)))
    names = Layout(drains=("IN",) + outputs, gates=("IN",) * len(ratio), straps=("S", "IN") + outputs,
                   tracks=("IN",), groups=(("IN",),) + tuple((net,) for net in outputs) + (("S",), ("B",)),
                   ports=("IN",) + outputs + ("S", "B"))
    params = {"kind": kind, "w": w, "l": l, "nf": nf, "ratio": list(ratio), "pattern": pattern,
              "dummies": dummies}
    return _cell(mirror_name(kind, w, l, nf, ratio, pattern, dummies), kind, w, l, nf, ratio, pattern,
                 ring, ring_width, dummies, names, params, tech)
