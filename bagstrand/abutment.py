"""Abutment cells"""

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.shapes import Cell, Drawing

# Copies as (column, row, flipped left-right, flipped top-bottom), in copy order.
# Each edge meets its own kind and its opposite, once with the neighbour flipped along the edge
# and once without, and every flip is used.
SLOTS = (
    (0, 0, False, False),
    (1, 0, False, False),
    (2, 0, True, True),
    (0, 1, False, True),
    (1, 1, True, True),
    (2, 1, False, False),
    (0, 2, True, True),
    (1, 2, True, False),
    (2, 2, False, False),
)

ROTATIONS = {
    (False, False): kdb.Trans.R0,
    (True, False): kdb.Trans.M90,
    (False, True): kdb.Trans.M0,
    (True, True): kdb.Trans.R180,
}


def _placement(column, row, flip_x, flip_y, boundary):
    """Flip a copy, then move its boundary into the slot"""
    flipped = kdb.Trans(ROTATIONS[flip_x, flip_y])
    box = flipped * boundary
    shift = kdb.Trans(boundary.left + column * boundary.width() - box.left,
                      boundary.bottom + row * boundary.height() - box.bottom)
    return shift * flipped


def abutment(primitive, shared=None, tech=None):
    """Copies of a primitive abutted in x and y so that every pair of edges meets"""
    tech = tech or techmodule.load()
    shared = primitive.rails if shared is None else shared
    name = f"{primitive.name}_abut"
    draw = Drawing(name, tech, layout=primitive.layout)
    ports, lines = [], []

    for index, (column, row, flip_x, flip_y) in enumerate(SLOTS):
        placement = _placement(column, row, flip_x, flip_y, primitive.boundary)

        # Name each copy's nets, sharing the rails
        nets = {port: port if port in shared else f"{port}_{index}" for port in primitive.ports}
        draw.place(primitive, placement, nets)
        ports.extend(nets[port] for port in primitive.ports if nets[port] not in ports)
        lines.append(f"X{index} {' '.join(nets[port] for port in primitive.ports)} {primitive.name}")

    spice = primitive.netlist + "\n" + netlist.subckt(name, ports, lines)

    # Cover every slot
    edge = primitive.boundary
    columns = 1 + max(column for column, _, _, _ in SLOTS)
    rows = 1 + max(row for _, row, _, _ in SLOTS)
    boundary = kdb.Box(edge.left, edge.bottom,
                       edge.left + columns * edge.width(), edge.bottom + rows * edge.height())
    return Cell(draw.layout, draw.cell, ports, draw.pins, boundary, spice,
                dict(primitive.params, abutment=True), tuple(shared))
