"""Abutment cells"""

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.shapes import Cell, Drawing

# Copies meet side to side, right to right, bottom to bottom and top to bottom
SLOTS = (
    (kdb.Trans.M0, 0, 0),
    (kdb.Trans.M0, 1, 0),
    (kdb.Trans.R0, 0, 1),
    (kdb.Trans.R180, 1, 1),
)


def _placement(rotation, column, row, boundary):
    """Flip a copy, then move its boundary into the slot"""
    flipped = kdb.Trans(rotation)
    box = flipped * boundary
    shift = kdb.Trans(boundary.left + column * boundary.width() - box.left,
                      boundary.bottom + row * boundary.height() - box.bottom)
    return shift * flipped


def abutment(primitive, shared=None, tech=None):
    """Four copies of a primitive abutted in x and y, one in each flip"""
    tech = tech or techmodule.load()
    shared = primitive.rails if shared is None else shared
    name = f"{primitive.name}_abut"
    draw = Drawing(name, tech, layout=primitive.layout)
    ports, lines = [], []

    for index, (rotation, column, row) in enumerate(SLOTS):
        placement = _placement(rotation, column, row, primitive.boundary)

        # Name each copy's nets, sharing the rails
        nets = {port: port if port in shared else f"{port}_{index}" for port in primitive.ports}
        draw.place(primitive, placement, nets)
        ports.extend(nets[port] for port in primitive.ports if nets[port] not in ports)
        lines.append(f"X{index} {' '.join(nets[port] for port in primitive.ports)} {primitive.name}")

    spice = primitive.netlist + "\n" + netlist.subckt(name, ports, lines)
    edge = primitive.boundary
    boundary = kdb.Box(edge.left, edge.bottom, edge.left + 2 * edge.width(), edge.bottom + 2 * edge.height())
    return Cell(draw.layout, draw.cell, ports, draw.pins, boundary, spice,
                dict(primitive.params, abutment=True), tuple(shared))
