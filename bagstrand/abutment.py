"""Abutment cells"""

import klayout.db as kdb

from bagstrand import netlist, tech as techmodule
from bagstrand.shapes import Cell, Pin

# Copies meet side to side, right to right, bottom to bottom and top to bottom
SLOTS = (
    (kdb.Trans.M0, 0, 0),
    (kdb.Trans.M0, 1, 0),
    (kdb.Trans.R0, 0, 1),
    (kdb.Trans.R180, 1, 1),
)


def _placement(rotation, column, row, width, height):
    """Flip a copy, then move its boundary into the slot"""
    flipped = kdb.Trans(rotation)
    box = flipped * kdb.Box(0, 0, width, height)
    shift = kdb.Trans(column * width - box.left, row * height - box.bottom)
    return shift * flipped


def abutment(primitive, shared=("B",), tech=None):
    """Four copies of a primitive abutted in x and y, one in each flip"""
    tech = tech or techmodule.load()
    layout = primitive.layout
    name = f"{primitive.name}_abut"
    top = layout.create_cell(name)
    width, height = primitive.boundary.width(), primitive.boundary.height()
    pins, ports, lines = [], [], []

    for index, (rotation, column, row) in enumerate(SLOTS):
        placement = _placement(rotation, column, row, width, height)
        top.insert(kdb.CellInstArray(primitive.cell.cell_index(), placement))

        # Name each copy's nets, sharing the rails
        nets = [port if port in shared else f"{port}_{index}" for port in primitive.ports]
        ports.extend(net for net in nets if net not in ports)
        lines.append(f"X{index} {' '.join(nets)} {primitive.name}")

        # Label the copy's pins in the top cell
        for pin in primitive.pins:
            net = pin.name if pin.name in shared else f"{pin.name}_{index}"
            box = placement * pin.box
            centre = box.center()
            top.shapes(layout.layer(*tech.layer(f"{pin.layer}_pin"))).insert(box)
            top.shapes(layout.layer(*tech.layer(f"{pin.layer}_text"))).insert(
                kdb.Text(net, kdb.Trans(centre.x, centre.y)))
            pins.append(Pin(net, pin.layer, box))

    spice = primitive.netlist + "\n" + netlist.subckt(name, ports, lines)
    boundary = kdb.Box(0, 0, 2 * width, 2 * height)
    return Cell(layout, top, ports, pins, boundary, spice, dict(primitive.params, abutment=True))
