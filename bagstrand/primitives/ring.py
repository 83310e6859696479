"""Guard rings"""

from dataclasses import dataclass

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.primitives.parameters import ParameterError, check_length
from bagstrand.shapes import Cell, Drawing, name_text, nm, snap_down, snap_up


@dataclass(frozen=True)
class RingKind:
    """What differs between the two rings"""
    port: str
    short: str
    implant: str
    well: str
    enclosure: str
    spacings: tuple


# Space from each ring layer to each guarded layer
KINDS = {
    "substrate": RingKind(
        port="VSS", short="sub", implant="psd", well="", enclosure="pSD_c1",
        spacings=(("activ", "activ", "Act_b"), ("activ", "gatpoly", "Gat_d"), ("activ", "nwell", "NW_f1"),
                  ("psd", "activ", "pSD_d"), ("psd", "psd", "pSD_b"), ("psd", "gatpoly", "pSD_j1"),
                  ("cont", "cont", "Cnt_b"), ("cont", "gatpoly", "Cnt_f"), ("metal1", "metal1", "M1_e"))),
    "nwell": RingKind(
        port="VDD", short="nw", implant="", well="nwell", enclosure="NW_e1",
        spacings=(("activ", "activ", "Act_b"), ("activ", "gatpoly", "Gat_d"), ("activ", "psd", "pSD_d1"),
                  ("nwell", "activ", "NW_d1"), ("nwell", "activ", "NW_f1"), ("nwell", "nwell", "NW_b1"),
                  ("cont", "cont", "Cnt_b"), ("cont", "gatpoly", "Cnt_f"), ("metal1", "metal1", "M1_e"))),
}

# Every library cell keeps half of these inside its boundary
OWN_SPACING = {"activ": "Act_b", "gatpoly": "Gat_b", "cont": "Cnt_b", "metal1": "M1_e", "psd": "pSD_b",
               "nwell": "NW_b1"}


def largest_contact_gap(tech):
    """Widest gap the contact row may leave, one grid step short of room for one more contact"""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_b") - tech.grid


def minimum_width(tech):
    """One contact row across the ring"""
    return max(tech.rule("Act_a"), tech.rule("M1_a"), tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


def maximum_width(tech):
    """Widest ring whose diffusion stays within LU.d of its contact row and whose metal is not wide"""
    # The settings hold LU.d for well ties only; the deck fixes LU.d1 for substrate ties at the same value
    return min(tech.rule("Cnt_a") + 2 * tech.rule("LU_d"), tech.rule("M1_f_w"))


def cell_name(kind, around, width):
    corners = "_".join(name_text(value) for value in around)
    return f"ring_{KINDS[kind].short}_w{name_text(width)}_{corners}"


def convention_margins(tech):
    """What a cell keeps inside its boundary on every side, by layer, in nm"""
    margins = {}
    for layer, rule in OWN_SPACING.items():
        half = snap_up(nm(tech.rule(rule)) / 2, nm(tech.grid))
        margins[layer] = (half, half, half, half)
    return margins


def _check_kind(kind):
    if kind not in KINDS:
        raise ParameterError(f"ring kind {kind!r} is unknown: use one of {', '.join(KINDS)}")


def _check_box(around, tech):
    if not isinstance(around, (tuple, list)) or len(around) != 4:
        raise ParameterError(f"around = {around!r} is not a box (left, bottom, right, top) in um")
    for name, value in zip(("left", "bottom", "right", "top"), around):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"around {name} = {value!r} is not a length in um")
        if nm(value) % nm(tech.grid):
            raise ParameterError(f"around {name} = {value:g} um is off the {tech.grid} um grid")
    left, bottom, right, top = around
    if nm(right) <= nm(left) or nm(top) <= nm(bottom):
        raise ParameterError(f"around = {tuple(around)} is an empty box")


def _check_width(width, tech):
    check_length("width", width, minimum_width(tech), tech, maximum_width(tech),
                 " of one ring side (one contact row, LU.d, M1.f)")


@dataclass
class RingPlan:
    """Ring edges in nm: the box, the inner and outer edge of the diffusion, the boundary"""
    box: kdb.Box
    inner: kdb.Box
    outer: kdb.Box
    boundary: kdb.Box
    pin: kdb.Point


def _offsets(kind, width, margins, tech):
    """Least space from the box to the ring diffusion on each side, in nm"""
    record = KINDS[kind]
    grid = nm(tech.grid)
    contact = nm(tech.rule("Cnt_a"))

    # Measure each ring layer's inner edge from the diffusion's
    inset = {"activ": 0, "metal1": 0, "cont": snap_down((width - contact) / 2, grid)}
    layer = record.implant or record.well
    inset[layer] = -nm(tech.rule(record.enclosure))

    # Keep every ring layer outside the box and far enough from what it guards
    offsets = []
    for side in range(4):
        least = max(-shift for shift in inset.values())
        for ring_layer, guarded, rule in record.spacings:
            if guarded in margins:
                least = max(least, nm(tech.rule(rule)) - margins[guarded][side] - inset[ring_layer])
        offsets.append(snap_up(least, grid))
    return offsets


def plan(kind, box, width, margins, tech):
    """Place the ring around box (nm) for contents with the given margins"""
    grid_x, grid_y = nm(tech.grid_x), nm(tech.grid_y)
    inner_left, inner_bottom, inner_right, inner_top = _offsets(kind, width, margins, tech)
    outside = max(_offsets(kind, width, convention_margins(tech), tech))
    outside = max(outside, nm(tech.rule("TGO_a")))

    # Put the middle of the bottom side on a grid row for the pin
    pin_y = (box.bottom - inner_bottom - width // 2) // grid_y * grid_y
    bottom = pin_y - snap_down(width / 2, nm(tech.grid))
    inner = kdb.Box(box.left - inner_left, bottom + width, box.right + inner_right, box.top + inner_top)
    outer = kdb.Box(inner.left - width, bottom, inner.right + width, inner.top + width)
    boundary = kdb.Box(snap_down(outer.left - outside, grid_x), snap_down(outer.bottom - outside, grid_y),
                       snap_up(outer.right + outside, grid_x), snap_up(outer.top + outside, grid_y))
    pin_x = (box.left + box.right) // 2 // grid_x * grid_x
    return RingPlan(box, inner, outer, boundary, kdb.Point(pin_x, pin_y))


def _sides(outer, inner):
    """Four boxes that close into the ring between outer and inner"""
    return [kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            kdb.Box(outer.left, inner.top, outer.right, outer.top),
            kdb.Box(outer.left, inner.bottom, inner.left, inner.top)]


def _spread(first, last, size, space, grid):
    """Contact origins from first to last, evenly spaced at space or more"""
    free = last - first - size
    count = max(0, (free - space) // (size + space))
    steps, extra = divmod((free - count * size) // grid, count + 1)
    origins, position = [first], first + size
    for index in range(count):
        position += (steps + (1 if index < extra else 0)) * grid
        origins.append(position)
        position += size
    return origins + [last]


def contacts(ring, width, tech):
    """Contact origins of the row along the middle of every side, corners included"""
    grid = nm(tech.grid)
    size, space = nm(tech.rule("Cnt_a")), nm(tech.rule("Cnt_b"))
    inset = snap_down((width - size) / 2, grid)
    left, bottom = ring.outer.left + inset, ring.outer.bottom + inset
    right, top = ring.inner.right + inset, ring.inner.top + inset

    # Run round the ring from the lower left corner
    origins = [(x, bottom) for x in _spread(left, right, size, space, grid)]
    origins += [(right, y) for y in _spread(bottom, top, size, space, grid)[1:]]
    origins += [(x, top) for x in reversed(_spread(left, right, size, space, grid)[:-1])]
    origins += [(left, y) for y in reversed(_spread(bottom, top, size, space, grid)[1:-1])]
    return origins


def draw_ring(draw, kind, ring, width, tech):
    """Ring shapes and pin into a drawing"""
    record = KINDS[kind]
    size = nm(tech.rule("Cnt_a"))

    # Cover the ring and its hole with thick oxide
    edge = ring.boundary
    draw.box("thickgateox", edge.left, edge.bottom, edge.right, edge.top)
    draw.box("boundary", edge.left, edge.bottom, edge.right, edge.top)

    # Draw the diffusion and its metal
    for side in _sides(ring.outer, ring.inner):
        for layer in ("activ", "metal1"):
            draw.box(layer, side.left, side.bottom, side.right, side.top)

    # Draw the implant or the well around the diffusion
    grow = nm(tech.rule(record.enclosure))
    for side in _sides(ring.outer.enlarged(grow, grow), ring.inner.enlarged(-grow, -grow)):
        draw.box(record.implant or record.well, side.left, side.bottom, side.right, side.top)

    # Draw the contact row
    for x, y in contacts(ring, width, tech):
        draw.box("cont", x, y, x + size, y + size)

    # Label the pin under the middle of the box
    half = size // 2
    draw.pin(record.port, "metal1", ring.pin.x, ring.pin.y, half, half)


def guard_ring(kind, around, width=None, *, tech=None):
    """Closed substrate or n-well ring around a box in um"""
    tech = tech or techmodule.load()
    _check_kind(kind)
    _check_box(around, tech)
    width = minimum_width(tech) if width is None else width
    _check_width(width, tech)

    box = kdb.Box(*(nm(value) for value in around))
    ring = plan(kind, box, nm(width), convention_margins(tech), tech)
    name = cell_name(kind, around, width)
    draw = Drawing(name, tech)
    draw_ring(draw, kind, ring, nm(width), tech)

    port = KINDS[kind].port
    spice = netlist.subckt(name, [port], [])
    params = {"kind": kind, "around": tuple(around), "width": width}
    return Cell(draw.layout, draw.cell, [port], draw.pins, ring.boundary, spice, params, (port,))


def ringed(device, kind, width, net, *, tech=None):
    """A cell inside a ring of its own, all moved to start at the origin

    net names the ring's port, which may be one of the device's own.
    """
    tech = tech or techmodule.load()
    _check_kind(kind)
    width = minimum_width(tech) if width is None else width
    _check_width(width, tech)

    # Plan the ring from what the device keeps inside its boundary
    layers = sorted(OWN_SPACING)
    ring = plan(kind, device.boundary, nm(width), device.margins(layers, tech), tech)
    name = f"{device.name}_r{KINDS[kind].short}{name_text(width)}"
    inner = Drawing(f"{name}_ring", tech, layout=device.layout)
    draw_ring(inner, kind, ring, nm(width), tech)
    ring_cell = Cell(inner.layout, inner.cell, [KINDS[kind].port], inner.pins, ring.boundary, "")

    # Place both so that the boundary starts at the origin
    draw = Drawing(name, tech, layout=device.layout)
    shift = kdb.Trans(-ring.boundary.left, -ring.boundary.bottom)
    draw.place(device, shift, {port: port for port in device.ports})
    draw.place(ring_cell, shift, {KINDS[kind].port: net})

    ports = list(device.ports) + ([] if net in device.ports else [net])
    lines = [f"X1 {' '.join(device.ports)} {device.name}"]
    spice = device.netlist + "\n" + netlist.subckt(name, ports, lines)
    params = dict(device.params, ring=kind, ring_width=width)
    rails = tuple(dict.fromkeys(device.rails + (net,)))
    boundary = kdb.Box(0, 0, ring.boundary.width(), ring.boundary.height())
    return Cell(draw.layout, draw.cell, ports, draw.pins, boundary, spice, params, rails)
