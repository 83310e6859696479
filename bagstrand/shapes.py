"""Cells, pins and drawing helpers"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from bagstrand import tech as techmodule


def nm(value_um):
    """Length in um to database units (1 nm)"""
    return int(round(value_um * 1000))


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

    @property
    def name(self):
        return self.cell.name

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

    def __init__(self, name, tech=None):
        self.tech = tech or techmodule.load()
        self.layout = kdb.Layout()
        self.layout.dbu = techmodule.DBU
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
