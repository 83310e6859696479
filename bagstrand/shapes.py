"""Cells, pins and drawing helpers"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from bagstrand import tech as techmodule


def nm(value_um):
    """Length in um to database units (1 nm)"""
    return int(round(value_um * 1000))


def name_text(value_um):
    """Length for a cell name that tells every 5 nm step apart, with p for the point and m for minus"""
    digits = 2 if nm(value_um) % 10 == 0 else 3
    sign = "m" if value_um < 0 else ""
    return sign + f"{abs(value_um):.{digits}f}".replace(".", "p")


def snap_up(value, step):
    return int(math.ceil(value / step - 1e-9)) * step


def snap_down(value, step):
    return int(math.floor(value / step + 1e-9)) * step


@dataclass
class Pin:
    name: str
    layer: str
    box: kdb.Box

    @property
    def centre(self):
        return self.box.center()


@dataclass
class Cell:
    """A drawn primitive with its pins, boundary and subcircuit"""
    layout: kdb.Layout
    cell: kdb.Cell
    ports: list
    pins: list
    boundary: kdb.Box
    netlist: str
    params: dict = field(default_factory=dict)
    rails: tuple = ()

    @property
    def name(self):
        return self.cell.name

    def margins(self, layers, tech=None):
        """Distance from each boundary edge to the nearest shape, by layer, in nm

        Sides run left, bottom, right, top. A layer the cell does not draw is left out.
        """
        tech = tech or techmodule.load()
        found = {}
        for name in layers:
            index = self.layout.find_layer(kdb.LayerInfo(*tech.layer(name)))
            if index is None:
                continue
            box = kdb.Region(self.cell.begin_shapes_rec(index)).bbox()
            if box.empty():
                continue
            edge = self.boundary
            found[name] = (box.left - edge.left, box.bottom - edge.bottom,
                           edge.right - box.right, edge.top - box.top)
        return found

    def write_gds(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)

    def write_spice(self, path):
        with open(path, "w") as handle:
            handle.write(self.netlist)


class Drawing:
    """Shapes of one cell, by the project's layer names"""

    def __init__(self, name, tech=None, layout=None):
        self.tech = tech or techmodule.load()
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = techmodule.DBU
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.pins = []
        self._index = {}

    def index(self, layer):
        if layer not in self._index:
            number, datatype = self.tech.layer(layer)
            self._index[layer] = self.layout.layer(number, datatype)
        return self._index[layer]

    def box(self, layer, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if value % nm(self.tech.grid):
                raise ValueError(f"{layer} edge {value} nm is off the {self.tech.grid} um grid")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def pin(self, name, layer, x, y, half_width, half_height):
        """Pin box and label on a metal, centred on (x, y)"""
        box = self.box(f"{layer}_pin", x - half_width, y - half_height, x + half_width, y + half_height)
        self.cell.shapes(self.index(f"{layer}_text")).insert(kdb.Text(name, kdb.Trans(x, y)))
        self.pins.append(Pin(name, layer, box))
        return box

    def place(self, child, placement, nets):
        """Instance of a cell of the same layout, its pins relabelled here by nets"""
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), placement))
        for pin in child.pins:
            box = placement * pin.box
            centre = box.center()
            half_width, half_height = box.width() // 2, box.height() // 2
            self.pin(nets[pin.name], pin.layer, centre.x, centre.y, half_width, half_height)
