"""Abutment plan and cells"""

from collections import Counter

import klayout.db as kdb
import pytest

from bagstrand.abutment import SLOTS, abutment
from bagstrand.checks import pin_grid
from bagstrand.primitives import mos

PAIRINGS = {("left", "right"), ("left", "left"), ("right", "right"),
            ("bottom", "top"), ("bottom", "bottom"), ("top", "top")}
FLIPS = {(False, False), (True, False), (False, True), (True, True)}


def meetings(slots):
    """Pairs of drawn edges that meet, and whether the two copies share their flip along the edge"""
    flips = {(column, row): (flip_x, flip_y) for column, row, flip_x, flip_y in slots}
    found = []
    for (column, row), (flip_x, flip_y) in flips.items():
        if (column + 1, row) in flips:
            other_x, other_y = flips[column + 1, row]
            own = "left" if flip_x else "right"
            neighbour = "right" if other_x else "left"
            found.append((tuple(sorted((own, neighbour))), flip_y == other_y))
        if (column, row + 1) in flips:
            other_x, other_y = flips[column, row + 1]
            own = "bottom" if flip_y else "top"
            neighbour = "top" if other_y else "bottom"
            found.append((tuple(sorted((own, neighbour))), flip_x == other_x))
    return found


def missing(slots):
    """Meetings and flips that the plan never shows"""
    used = {(flip_x, flip_y) for _, _, flip_x, flip_y in slots}
    wanted = {(pairing, same) for pairing in PAIRINGS for same in (True, False)}
    return wanted - set(meetings(slots)), FLIPS - used


def test_plan_meets_every_edge_pairing():
    found = meetings(SLOTS)
    assert len(found) == 12
    assert {pairing for pairing, _ in found} == PAIRINGS
    assert missing(SLOTS) == (set(), set())


def test_plan_without_a_turned_copy_is_reported():
    # Place the turned copies unturned
    planted = [(column, row, False, False) if flip_x and flip_y else (column, row, flip_x, flip_y)
               for column, row, flip_x, flip_y in SLOTS]
    gaps, flips = missing(planted)
    assert flips == {(True, True)}
    assert gaps == {(("right", "right"), False), (("left", "left"), False),
                    (("bottom", "bottom"), False), (("top", "top"), False)}


@pytest.mark.parametrize("primitive", [
    mos("nmos", 0.30, 0.45, 1, 0),
    mos("pmos", 0.30, 0.40, 1, 0, "nwell"),
], ids=["nmos", "pmos_nwell_ring"])
def test_cell_follows_the_plan(tmp_path, primitive):
    cell = abutment(primitive)
    edge = primitive.boundary
    instances = list(cell.cell.each_inst())
    assert len(instances) == len(SLOTS)

    # Check each copy's flip and slot
    for instance, (column, row, flip_x, flip_y) in zip(instances, SLOTS):
        corner = instance.trans * edge.p1
        assert corner == kdb.Point(edge.left + (column + flip_x) * edge.width(),
                                   edge.bottom + (row + flip_y) * edge.height())

    # Tile the boundary without overlap
    boxes = [instance.trans * edge for instance in instances]
    assert sum(box.area() for box in boxes) == cell.boundary.area()
    assert all(cell.boundary.contains(box.p1) and cell.boundary.contains(box.p2) for box in boxes)
    assert all((first & second).area() == 0 for index, first in enumerate(boxes) for second in boxes[index + 1:])

    # Check every pin on the routing grid
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    result = pin_grid.check(path)
    assert result.passed, [pin.describe() for pin in result.bad]
    assert result.pins == len(SLOTS) * len(primitive.pins)

    # Count each port once per copy
    copies = [f"{port}_{index}" for index in range(len(SLOTS)) for port in primitive.ports
              if port not in primitive.rails]
    assert Counter(cell.ports) == Counter(copies + list(primitive.rails))
