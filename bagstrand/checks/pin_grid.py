"""Pin grid check"""

import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from bagstrand import tech as techmodule
from bagstrand.checks.layout import LayoutError, read, report
from bagstrand.shapes import nm

METALS = ("metal1", "metal2")


@dataclass
class BadPin:
    name: str
    layer: str
    x: float
    y: float
    dx: int
    dy: int
    missing: str = ""

    @property
    def offset(self):
        return math.hypot(self.dx, self.dy)

    def describe(self):
        faults = []
        if self.dx or self.dy:
            faults.append(f"is off the grid by {self.dx} nm in x and {self.dy} nm in y")
        if self.missing:
            faults.append(f"has no {self.missing}")
        where = f"{self.name or 'unnamed'} on {self.layer} at ({self.x:.3f}, {self.y:.3f}) um"
        return f"{where} {' and '.join(faults)}"


@dataclass
class PinGridResult:
    path: str
    cell: str
    pins: int
    bad: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.bad

    @property
    def worst(self):
        return max((pin.offset for pin in self.bad), default=0.0)


def _offset(value, step):
    """Signed distance to the nearest multiple of step"""
    rest = value % step
    return rest if rest <= step // 2 else rest - step


def _shapes(layout, top, tech, name):
    index = layout.find_layer(kdb.LayerInfo(*tech.layer(name)))
    if index is None:
        return []
    return list(top.shapes(index).each())


def check(path, tech=None):
    """Off-grid and unpaired pins of the top cell, worst first"""
    tech = tech or techmodule.load()
    grid_x, grid_y = nm(tech.grid_x), nm(tech.grid_y)
    layout, top = read(path)

    # Collect pin boxes and labels by metal
    found = {}
    for metal in METALS:
        boxes = [shape.bbox() for shape in _shapes(layout, top, tech, f"{metal}_pin") if not shape.is_text()]
        labels = [shape.text for shape in _shapes(layout, top, tech, f"{metal}_text") if shape.is_text()]
        found[metal] = (boxes, labels)
    if not any(boxes or labels for boxes, labels in found.values()):
        layers = ", ".join(f"{metal}_{kind}" for metal in METALS for kind in ("pin", "text"))
        raise LayoutError(path, f"no pin box or label on {layers} in top cell {top.name}")

    # Check each box centre and each label position
    bad = []
    pins = 0
    for metal, (boxes, labels) in found.items():
        pins += len(boxes)
        for box in boxes:
            centre = box.center()
            names = sorted({label.string for label in labels if box.contains(label.position())})
            pin = BadPin("/".join(names), f"{metal}_pin", centre.x * layout.dbu, centre.y * layout.dbu,
                         _offset(centre.x, grid_x), _offset(centre.y, grid_y), "" if names else "label")
            if pin.offset or pin.missing:
                bad.append(pin)
        for label in labels:
            position = label.position()
            inside = any(box.contains(position) for box in boxes)
            pin = BadPin(label.string, f"{metal}_text", position.x * layout.dbu, position.y * layout.dbu,
                         _offset(position.x, grid_x), _offset(position.y, grid_y), "" if inside else "pin box")
            if pin.offset or pin.missing:
                bad.append(pin)

    bad.sort(key=lambda pin: -pin.offset)
    return PinGridResult(str(path), top.name, pins, bad)


def _summary(result):
    if result.passed:
        return True, f"{result.pins} pins on the grid"
    details = ", ".join(pin.describe() for pin in result.bad)
    return False, f"{len(result.bad)} bad pin shapes, worst {result.worst:.1f} nm off, {details}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        print("usage: python -m bagstrand.checks.pin_grid FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    try:
        tech = techmodule.load()
    except techmodule.TechError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Check every file before choosing the exit code
    return report([(path, lambda path=path: _summary(check(path, tech))) for path in arguments])

if __name__ == "__main__":
    sys.exit(main())
