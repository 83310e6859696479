"""Ring continuity check"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from bagstrand import abutment, build, tech as techmodule
from bagstrand.checks.layout import LayoutError, read, report
from bagstrand.primitives.ring import KINDS, largest_contact_gap
from bagstrand.shapes import nm

NAMES = {"substrate": "substrate", "nwell": "n-well"}
REQUIRED = ("activ", "cont", "metal1")


@dataclass
class RingReport:
    number: int
    contacts: int
    worst_gap: int
    where: tuple


@dataclass
class RingResult:
    path: str
    cell: str
    kind: str
    expected: int
    rings: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    @property
    def worst_gap(self):
        return max((ring.worst_gap for ring in self.rings), default=0)


def _region(layout, top, tech, name):
    """All shapes of one layer under the top cell, flat"""
    index = layout.find_layer(kdb.LayerInfo(*tech.layer(name)))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def _labels(layout, top, tech):
    """Metal1 labels of the top cell itself, where the nets are named"""
    index = layout.find_layer(kdb.LayerInfo(*tech.layer("metal1_text")))
    return kdb.Texts() if index is None else kdb.Texts(top.shapes(index))


def _holes(region):
    """Area enclosed by the polygons of a region"""
    holes = kdb.Region()
    for polygon in region.each():
        holes += kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - kdb.Region(polygon)
    return holes


def _closed(region, layer, number):
    """Faults of a layer that must be one polygon with one hole"""
    polygons = list(region.each())
    if not polygons:
        return [f"ring {number}: no {layer} on the ring"]
    if len(polygons) > 1:
        return [f"ring {number}: {layer} is in {len(polygons)} pieces where one is expected"]
    holes = polygons[0].holes()
    if holes == 0:
        return [f"ring {number}: {layer} is not closed (0 holes)"]
    if holes > 1:
        return [f"ring {number}: {layer} has {holes} holes where one is expected"]
    return []


def _arc(point, line):
    """Position of a point along the perimeter of a box, counter-clockwise from its lower left corner"""
    x = min(max(point.x, line.left), line.right)
    y = min(max(point.y, line.bottom), line.top)
    width, height = line.width(), line.height()

    # Move the point to its nearest edge
    edges = [(y - line.bottom, x - line.left),
             (line.right - x, width + y - line.bottom),
             (line.top - y, width + height + line.right - x),
             (x - line.left, 2 * width + height + line.top - y)]
    return min(edges)[1]


def _gap(first, second):
    """Chebyshev edge distance of two boxes, zero when they touch"""
    dx = max(first.left, second.left) - min(first.right, second.right)
    dy = max(first.bottom, second.bottom) - min(first.top, second.top)
    return max(0, dx, dy)


def _worst_gap(ring, holes, contacts):
    """Widest gap between neighbouring contacts along the ring, with its midpoint"""
    outer, inner = ring.bbox(), holes.bbox()
    line = kdb.Box((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2,
                   (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)
    boxes = sorted((polygon.bbox() for polygon in contacts.each()), key=lambda box: _arc(box.center(), line))

    # Pair each contact with the next, the last with the first
    worst = None
    for first, second in zip(boxes, boxes[1:] + boxes[:1]):
        gap = _gap(first, second)
        if worst is None or gap > worst[0]:
            middle = (first.center().x + second.center().x) / 2, (first.center().y + second.center().y) / 2
            worst = gap, middle
    return worst


def _inside(gate, holes):
    return not kdb.Region(gate).inside(holes).is_empty()


def check(path, kind, rings=1, tech=None):
    """Closed guard rings of the top cell and the devices they enclose"""
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is unknown: use one of {', '.join(KINDS)}")
    if rings < 1:
        raise ValueError(f"rings = {rings} is out of range: a whole number of at least 1")
    tech = tech or techmodule.load()
    limit = nm(largest_contact_gap(tech))
    layout, top = read(path)

    # Read the layers and require the ring's own
    required = REQUIRED + tuple(layer for layer in (KINDS[kind].implant, KINDS[kind].well) if layer)
    region = {name: _region(layout, top, tech, name) for name in REQUIRED + ("psd", "nwell", "gatpoly")}
    missing = [techmodule.LAYER_NAMES[name] for name in required if region[name].is_empty()]
    if missing:
        raise LayoutError(path, f"no shapes on {', '.join(missing)} in top cell {top.name}")

    # Find the ring diffusion, n+ where no pSD is drawn
    if kind == "substrate":
        diffusion = region["activ"] & region["psd"]
    else:
        diffusion = region["activ"] - region["psd"]
    found = [polygon for polygon in diffusion.merged().each() if polygon.holes()]
    found.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    name = NAMES[kind]
    result = RingResult(str(path), top.name, kind, rings)
    if len(found) != rings:
        verb = "is" if rings == 1 else "are"
        result.faults.append(f"{len(found)} closed {name} ring{'' if len(found) == 1 else 's'} of Activ "
                             f"where {rings} {verb} expected")

    # Check each ring's layers, label and contact row, from the lower left
    metal = region["metal1"].merged()
    labels = _labels(layout, top, tech)
    well = region["nwell"].merged() if KINDS[kind].well else None

    # Grow by half the limit, rounded up, so that an odd limit still joins its widest gap
    half = math.ceil(limit / 2)
    enclosures = []
    for number, polygon in enumerate(found, 1):
        ring = kdb.Region(polygon)
        layers = {"Activ": ring, "Metal1": metal.overlapping(ring)}
        if well is not None:
            layers["NWell"] = well.overlapping(ring)
        contacts = region["cont"].inside(ring)
        layers[f"Cont grown by {half} nm"] = contacts.sized(half).merged()
        for layer, shapes in layers.items():
            result.faults += _closed(shapes, layer, number)
        if labels.interacting(layers["Metal1"]).is_empty():
            result.faults.append(f"ring {number}: no label on its Metal1 in top cell {top.name}")
        enclosures.append([_holes(shapes) for shapes in layers.values()])

        count = contacts.count()
        if count < 2:
            result.faults.append(f"ring {number}: {count} contact{'' if count == 1 else 's'} "
                                 f"where at least 2 are expected")
            continue
        gap, where = _worst_gap(polygon, _holes(ring), contacts)
        where = where[0] * layout.dbu, where[1] * layout.dbu
        result.rings.append(RingReport(number, count, gap, where))
        if gap > limit:
            result.faults.append(f"ring {number}: contact gap of {gap} nm at ({where[0]:.3f}, {where[1]:.3f}) um "
                                 f"exceeds the largest allowed gap of {limit} nm")

    # Place every gate inside one ring on all its layers
    gates = (region["gatpoly"] & region["activ"]).merged()
    for gate in gates.each():
        if not any(all(_inside(gate, holes) for holes in enclosure) for enclosure in enclosures):
            centre = gate.bbox().center()
            result.faults.append(f"device at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um "
                                 f"lies outside every ring")
    return result


def _ringed(grid, gds):
    """(path, kind, rings) of every ringed cell of the grid and its abutment cell"""
    found = []
    for primitive, parameters in build.load_grid(grid):
        if primitive == "guard_ring":
            kind = parameters["kind"]
        elif parameters.get("ring", "none") != "none":
            kind = parameters["ring"]
        else:
            continue
        cell, abut = build.build_point(primitive, parameters)
        found += [(Path(gds) / f"{cell.name}.gds", kind, 1),
                  (Path(gds) / f"{abut.name}.gds", kind, len(abutment.SLOTS))]
    return found


def _summary(result):
    if not result.passed:
        return False, "; ".join(result.faults)
    plural = "" if result.expected == 1 else "s"
    return True, (f"{result.expected} closed {NAMES[result.kind]} ring{plural}, "
                  f"worst contact gap {result.worst_gap} nm")


def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a whole number of at least 1")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="python -m bagstrand.checks.ring", description=__doc__)
    parser.add_argument("--kind", choices=sorted(KINDS))
    parser.add_argument("--rings", type=_count, help="rings the top cell must hold, 1 unless given")
    parser.add_argument("--grid", help="check every ringed point of this parameter grid")
    parser.add_argument("--gds", help="folder of the grid's GDS files")
    parser.add_argument("files", nargs="*", metavar="FILE.gds")
    return parser


def main(arguments=None):
    parser = _parser()
    try:
        args = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
        if args.grid and (args.files or args.kind or args.rings or not args.gds):
            parser.error("--grid takes --gds and no --kind, --rings or FILE")
        if not args.grid and (args.gds or not (args.files and args.kind)):
            parser.error("give --kind and at least one FILE, or --grid with --gds")
    except SystemExit as stop:
        return stop.code
    try:
        tech = techmodule.load()
        if args.grid:
            targets = _ringed(args.grid, args.gds)
        else:
            targets = [(Path(path), args.kind, args.rings or 1) for path in args.files]
    except (techmodule.TechError, build.GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not targets:
        print(f"fail {args.grid}: no ringed point in the grid")
        return 1

    # Check every file before choosing the exit code
    return report([(path, lambda target=(path, kind, rings): _summary(check(*target, tech)))
                   for path, kind, rings in targets])

if __name__ == "__main__":
    sys.exit(main())
