"""Ring continuity check tests"""

import random

import klayout.db as kdb
import pytest

from bagstrand import build, tech as techmodule
from bagstrand.abutment import SLOTS
from bagstrand.checks.layout import LayoutError, UnreadableError
from bagstrand.checks.ring import check, main
from bagstrand.primitives import guard_ring, mos
from bagstrand.primitives.ring import largest_contact_gap
from bagstrand.shapes import nm

WIDTH = 300
CONTACT = 160
PITCH = 400
STEPS = 10
WELLS = {"substrate": "psd", "nwell": "nwell"}
OUTSIDE = "device at (2.150, 2.150) um lies outside every ring"


def limit():
    return nm(largest_contact_gap(techmodule.load()))


# Grow contacts by half the largest gap, rounded up
HALF = -(-nm(largest_contact_gap(techmodule.load())) // 2)


def contacts(pitch=PITCH):
    """Contact centres along the centreline, counter-clockwise from the lower left corner"""
    low, high = WIDTH // 2, WIDTH // 2 + STEPS * pitch
    steps = [step * pitch for step in range(STEPS)]
    return ([(low + along, low) for along in steps] + [(high, low + along) for along in steps]
            + [(high - along, high) for along in steps] + [(low, high - along) for along in steps])


def new_layout():
    layout = kdb.Layout()
    layout.dbu = techmodule.DBU
    return layout, layout.create_cell("ringed")


def box(top, layer, left, bottom, right, top_edge):
    layout = top.layout()
    top.shapes(layout.layer(*techmodule.load().layer(layer))).insert(kdb.Box(left, bottom, right, top_edge))


def draw_ring(top, kind, pitch=PITCH, points=None, drop=(), at=(0, 0), label="VSS"):
    """A square ring of Activ, its implant or well, Metal1, a contact row and a label"""
    size = STEPS * pitch + WIDTH
    x, y = at
    for layer, grow in (("activ", 0), ("metal1", 0), (WELLS[kind], 300)):
        sides = {"bottom": (0, 0, size, WIDTH), "right": (size - WIDTH, 0, size, size),
                 "top": (0, size - WIDTH, size, size), "left": (0, 0, WIDTH, size)}
        for side, (left, bottom, right, top_edge) in sides.items():
            if (layer, side) not in drop:
                box(top, layer, x + left - grow, y + bottom - grow, x + right + grow, y + top_edge + grow)
    for centre_x, centre_y in contacts(pitch) if points is None else points:
        half = CONTACT // 2
        box(top, "cont", x + centre_x - half, y + centre_y - half, x + centre_x + half, y + centre_y + half)
    if label:
        index = top.layout().layer(*techmodule.load().layer("metal1_text"))
        top.shapes(index).insert(kdb.Text(label, kdb.Trans(x + size // 2, y + WIDTH // 2)))
    return size


def draw_gate(top, x, y):
    """A device with a contact and Metal1 on source and drain"""
    box(top, "activ", x - 400, y - 200, x + 400, y + 200)
    box(top, "gatpoly", x - 100, y - 400, x + 100, y + 400)
    for side in (-1, 1):
        centre = x + side * 250
        box(top, "cont", centre - 80, y - 80, centre + 80, y + 80)
        box(top, "metal1", centre - 100, y - 150, centre + 100, y + 150)


def ringed(path, kind="substrate", **ring):
    """A GDS of one ring with a gate at its centre"""
    layout, top = new_layout()
    size = draw_ring(top, kind, **ring)
    draw_gate(top, size // 2, size // 2)
    layout.write(str(path))
    return path


def middle(points, first, second):
    """Midpoint of two contacts in um"""
    return tuple((points[first][axis] + points[second][axis]) / 2000 for axis in (0, 1))


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_good_rings_pass(tmp_path, kind):
    result = check(ringed(tmp_path / "good.gds", kind), kind)
    assert result.passed, result.faults
    assert (result.cell, result.kind, result.expected) == ("ringed", kind, 1)
    reports = [(ring.number, ring.contacts, ring.worst_gap) for ring in result.rings]
    assert reports == [(1, 4 * STEPS, PITCH - CONTACT)]


def test_unlabelled_ring_fails(tmp_path):
    result = check(ringed(tmp_path / "unlabelled.gds", label=""), "substrate")
    assert result.faults == ["ring 1: no label on its Metal1 in top cell ringed"]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_open_activ_fails(tmp_path, kind):
    result = check(ringed(tmp_path / "open.gds", kind, drop=[("activ", "left")]), kind)
    name = "substrate ring" if kind == "substrate" else "n-well ring"
    assert result.faults[0] == f"0 closed {name}s of Activ where 1 is expected"
    assert result.faults[1].endswith("lies outside every ring")


def test_missing_contact_side_fails(tmp_path):
    points = [point for index, point in enumerate(contacts()) if index <= 3 * STEPS]
    result = check(ringed(tmp_path / "open.gds", points=points), "substrate")
    assert f"ring 1: Cont grown by {HALF} nm is not closed (0 holes)" in result.faults
    assert result.rings[0].worst_gap == STEPS * PITCH - CONTACT
    assert result.rings[0].where == pytest.approx((0.15, 2.15))


def test_open_metal_fails(tmp_path):
    result = check(ringed(tmp_path / "open.gds", drop=[("metal1", "top")]), "substrate")
    assert result.faults == ["ring 1: Metal1 is not closed (0 holes)", OUTSIDE]


def test_open_well_fails(tmp_path):
    result = check(ringed(tmp_path / "open.gds", "nwell", drop=[("nwell", "right")]), "nwell")
    assert result.faults == ["ring 1: NWell is not closed (0 holes)", OUTSIDE]


def test_one_missing_contact_fails_on_a_real_ring(tmp_path):
    cell = guard_ring("substrate", (0, 0, 4.8, 4.2))
    contacts = cell.cell.shapes(cell.layout.layer(*techmodule.load().layer("cont")))
    bottom = sorted((shape for shape in contacts.each() if shape.bbox().bottom < 0),
                    key=lambda shape: shape.bbox().left)
    bottom[len(bottom) // 2].delete()
    cell.write_gds(tmp_path / "missing.gds")
    result = check(tmp_path / "missing.gds", "substrate")
    print(f"one contact missing: {result.faults}")
    assert any("exceeds the largest allowed gap" in fault for fault in result.faults), result.faults


def test_largest_gap_passes(tmp_path):
    result = check(ringed(tmp_path / "widest.gds", pitch=limit() + CONTACT), "substrate")
    assert result.passed, result.faults
    assert result.rings[0].worst_gap == limit()


def test_gap_past_largest_fails(tmp_path):
    pitch = limit() + CONTACT
    points = contacts(pitch)
    points[5] = (points[5][0] + 5, points[5][1])
    result = check(ringed(tmp_path / "wide.gds", pitch=pitch, points=points), "substrate")
    where = middle(points, 4, 5)
    centre = (STEPS * pitch + WIDTH) // 2 / 1000
    assert result.rings[0].worst_gap == limit() + 5
    assert result.rings[0].where == pytest.approx(where)
    assert result.faults == [f"ring 1: Cont grown by {HALF} nm is not closed (0 holes)",
                             f"ring 1: contact gap of {limit() + 5} nm at ({where[0]:.3f}, {where[1]:.3f}) um "
                             f"exceeds the largest allowed gap of {limit()} nm",
                             f"device at ({centre:.3f}, {centre:.3f}) um lies outside every ring"]


def test_gate_outside_fails(tmp_path):
    layout, top = new_layout()
    draw_ring(top, "substrate")
    draw_gate(top, 2150, 2150)
    draw_gate(top, -1500, 1000)
    layout.write(str(tmp_path / "outside.gds"))
    result = check(tmp_path / "outside.gds", "substrate")
    assert result.faults == ["device at (-1.500, 1.000) um lies outside every ring"]


@pytest.mark.parametrize("bottom, top", [(60, 160), (160, 60)])
def test_worst_of_two_gaps_reported(tmp_path, bottom, top):
    points = contacts()
    points[5] = (points[5][0] + bottom, points[5][1])
    points[25] = (points[25][0] - top, points[25][1])
    result = check(ringed(tmp_path / "gaps.gds", points=points), "substrate")
    assert result.passed, result.faults
    worst = max(bottom, top)
    where = middle(points, 4, 5) if bottom > top else middle(points, 24, 25)
    assert result.rings[0].worst_gap == PITCH - CONTACT + worst
    assert result.rings[0].where == pytest.approx(where)


def test_too_few_rings_fail(tmp_path):
    result = check(ringed(tmp_path / "one.gds"), "substrate", rings=4)
    assert result.faults == ["1 closed substrate ring of Activ where 4 are expected"]


def test_one_of_two_rings_open_fails(tmp_path):
    layout, top = new_layout()
    for number, at in enumerate([(0, 0), (5000, 0)]):
        size = draw_ring(top, "substrate", drop=[("metal1", "left")] if number else (), at=at)
        draw_gate(top, at[0] + size // 2, size // 2)
    layout.write(str(tmp_path / "two.gds"))
    result = check(tmp_path / "two.gds", "substrate", rings=2)
    assert result.faults == ["ring 2: Metal1 is not closed (0 holes)",
                             "device at (7.150, 2.150) um lies outside every ring"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(UnreadableError, match="no such file"):
        check(tmp_path / "absent.gds", "substrate")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(UnreadableError, match="not a readable layout"):
        check(path, "substrate")


def test_empty_layout_fails(tmp_path):
    layout, top = new_layout()
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LayoutError, match="no shapes in top cell ringed"):
        check(tmp_path / "empty.gds", "substrate")


def test_no_top_cell_fails(tmp_path):
    kdb.Layout().write(str(tmp_path / "bare.gds"))
    with pytest.raises(LayoutError, match="no top cell"):
        check(tmp_path / "bare.gds", "substrate")


def test_two_top_cells_fail(tmp_path):
    layout, top = new_layout()
    draw_ring(top, "substrate")
    layout.create_cell("spare")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(LayoutError, match="2 top cells"):
        check(tmp_path / "two.gds", "substrate")


@pytest.mark.parametrize("kind, layers, named", [
    ("substrate", ["cont"], "Cont.drawing"),
    ("substrate", ["cont", "metal1"], "Cont.drawing, Metal1.drawing"),
    ("substrate", ["psd"], "pSD.drawing"),
    ("nwell", ["nwell"], "NWell.drawing"),
])
def test_missing_layer_fails(tmp_path, kind, layers, named):
    layout, top = new_layout()
    draw_ring(top, kind)
    for layer in layers:
        top.shapes(layout.layer(*techmodule.load().layer(layer))).clear()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LayoutError, match=f"no shapes on {named} in top cell ringed"):
        check(tmp_path / "bare.gds", kind)


def test_command_line_exit_codes(tmp_path, capsys):
    good = ringed(tmp_path / "good.gds")
    open_ring = ringed(tmp_path / "open.gds", drop=[("metal1", "top")])
    absent = tmp_path / "absent.gds"
    assert main(["--kind", "substrate", str(good)]) == 0
    assert main(["--kind", "substrate", str(good), str(open_ring)]) == 1
    assert main(["--kind", "substrate", str(open_ring), str(absent)]) == 2
    assert main([str(good)]) == 2

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"pass {good}: 1 closed substrate ring, worst contact gap {PITCH - CONTACT} nm"
    assert lines[2] == f"fail {open_ring}: ring 1: Metal1 is not closed (0 holes); {OUTSIDE}"
    assert lines[-1] == f"fail {absent}: no such file"


def test_grid_without_rings_fails(tmp_path, capsys):
    grid = tmp_path / "grid.toml"
    grid.write_text('[[mos]]\nkind = "nmos"\nw = 0.30\nl = 0.45\nnf = 1\ndummies = 0\n')
    assert main(["--grid", str(grid), "--gds", str(tmp_path)]) == 1
    assert capsys.readouterr().out == f"fail {grid}: no ringed point in the grid\n"


def test_grid_checks_cell_and_abutment(tmp_path, capsys):
    grid = tmp_path / "grid.toml"
    grid.write_text('[[mos]]\nkind = "nmos"\nw = 0.30\nl = 0.45\nnf = 1\ndummies = 0\nring = "nwell"\n\n'
                    '[[guard_ring]]\nkind = "substrate"\naround = [0.00, 0.00, 0.48, 0.42]\n')
    names = []
    for primitive, parameters in build.load_grid(grid):
        for cell in build.build_point(primitive, parameters):
            cell.write_gds(tmp_path / f"{cell.name}.gds")
            names.append(cell.name)
    assert main(["--grid", str(grid), "--gds", str(tmp_path)]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"pass {tmp_path / name}.gds" for name in names]
    assert lines[1].startswith(f"pass {tmp_path / names[1]}.gds: {len(SLOTS)} closed n-well rings, worst contact gap ")

    (tmp_path / f"{names[3]}.gds").unlink()
    assert main(["--grid", str(grid), "--gds", str(tmp_path)]) == 2


def cut_right_side(tmp_path, kind, ring, layers):
    """A ringed mos whose ring loses a strip of its right side on some layers"""
    cell = mos(kind, 1.0, 0.6, 3, 1, ring)
    device = mos(kind, 1.0, 0.6, 3, 1).boundary
    ring_cell = cell.layout.cell(f"{cell.name}_ring")
    middle_y = device.height() // 2
    strip = kdb.Region(kdb.Box(device.right, middle_y - 1000, ring_cell.bbox().right, middle_y + 1000))
    for layer in layers:
        shapes = ring_cell.shapes(cell.layout.layer(*techmodule.load().layer(layer)))
        kept = kdb.Region(shapes) - strip
        shapes.clear()
        shapes.insert(kept)
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


CUTS = [([], ""), (["activ"], "0 closed"), (["cont"], f"Cont grown by {HALF} nm is not closed"),
        (["metal1"], "Metal1 is not closed")]


@pytest.mark.parametrize("kind, ring, layers, fault",
                         [(kind, "nwell", *cut) for kind in ("nmos", "pmos")
                          for cut in CUTS + [(["nwell"], "NWell is not closed")]]
                         + [(kind, "substrate", *cut) for kind in ("nmos", "pmos") for cut in CUTS])
def test_real_ring_with_a_side_cut(tmp_path, kind, ring, layers, fault):
    result = check(cut_right_side(tmp_path, kind, ring, layers), ring)
    print(f"{kind} in {ring} ring, cut {layers}: {result.faults}")
    if fault:
        assert any(fault in line for line in result.faults), result.faults
    else:
        assert result.passed, result.faults
