"""Pin grid check tests"""

import random

import klayout.db as kdb
import pytest

from bagstrand import tech as techmodule
from bagstrand.checks.layout import LayoutError, UnreadableError
from bagstrand.checks.pin_grid import check, main
from bagstrand.primitives import mos


@pytest.fixture
def nmos_gds(tmp_path):
    path = tmp_path / "nmos.gds"
    mos("nmos", 0.3, 0.45, 1, 0).write_gds(path)
    return path


def edit(source, target, change):
    """Apply change(layout, top, tech) to a copy of a GDS"""
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell(), techmodule.load())
    layout.write(str(target))
    return target


def index(layout, tech, name):
    return layout.find_layer(kdb.LayerInfo(*tech.layer(name)))


def pin_shapes(layout, top, tech, name):
    """Labels called name and the pin boxes around them"""
    found = []
    for metal in ("metal1", "metal2"):
        boxes = list(top.shapes(index(layout, tech, f"{metal}_pin")).each())
        for label in top.shapes(index(layout, tech, f"{metal}_text")).each():
            if label.text_string == name:
                found.append(label)
                found += [box for box in boxes if box.bbox().contains(label.text_pos)]
    return found


def move_pin(name, dx, dy):
    def change(layout, top, tech):
        for shape in pin_shapes(layout, top, tech, name):
            shape.transform(kdb.Trans(dx, dy))
    return change


def drop_pin_box(name):
    def change(layout, top, tech):
        for shape in pin_shapes(layout, top, tech, name):
            if not shape.is_text():
                shape.delete()
    return change


def delete_layers(*names):
    def change(layout, top, tech):
        for name in names:
            top.shapes(index(layout, tech, name)).clear()
    return change


def test_good_cells_pass(tmp_path):
    for kind in ("nmos", "pmos"):
        path = tmp_path / f"{kind}.gds"
        mos(kind, 0.3, 0.45, 1, 0).write_gds(path)
        result = check(path)
        assert result.passed, [pin.describe() for pin in result.bad]
        assert result.pins == 4
        assert result.worst == 0


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5)])
def test_moved_pin_fails(nmos_gds, tmp_path, dx, dy):
    path = edit(nmos_gds, tmp_path / "moved.gds", move_pin("G", dx, dy))
    result = check(path)
    assert not result.passed
    assert [(pin.name, pin.layer) for pin in result.bad] == [("G", "metal1_pin"), ("G", "metal1_text")]
    assert all((pin.dx, pin.dy, pin.missing) == (dx, dy, "") for pin in result.bad)
    assert result.worst == 5


@pytest.mark.parametrize("drain, source", [(5, 15), (15, 5)])
def test_two_bad_pins_worst_first(nmos_gds, tmp_path, drain, source):
    path = edit(nmos_gds, tmp_path / "moved.gds", move_pin("D", drain, 0))
    path = edit(path, tmp_path / "moved_twice.gds", move_pin("S", source, 0))
    result = check(path)
    worst, other = ("D", "S") if drain > source else ("S", "D")
    assert [pin.name for pin in result.bad] == [worst, worst, other, other]
    assert [pin.dx for pin in result.bad] == [15, 15, 5, 5]
    assert result.worst == 15


def test_label_without_box_fails(nmos_gds, tmp_path):
    result = check(edit(nmos_gds, tmp_path / "bare.gds", drop_pin_box("G")))
    assert [(pin.name, pin.layer, pin.missing) for pin in result.bad] == [("G", "metal1_text", "pin box")]
    assert result.worst == 0


def test_box_without_label_fails(nmos_gds, tmp_path):
    result = check(edit(nmos_gds, tmp_path / "unnamed.gds", delete_layers("metal2_text")))
    assert [(pin.name, pin.layer, pin.missing) for pin in result.bad] == [("", "metal2_pin", "label")] * 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(UnreadableError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(UnreadableError, match="not a readable layout"):
        check(path)


def test_empty_layout_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="no shapes"):
        check(path)


def test_two_top_cells_fail(nmos_gds, tmp_path):
    path = edit(nmos_gds, tmp_path / "two.gds", lambda layout, top, tech: layout.create_cell("spare"))
    with pytest.raises(LayoutError, match="2 top cells"):
        check(path)


def test_layout_without_pins_fails(nmos_gds, tmp_path):
    layers = delete_layers("metal1_pin", "metal1_text", "metal2_pin", "metal2_text")
    path = edit(nmos_gds, tmp_path / "bare.gds", layers)
    with pytest.raises(LayoutError, match="no pin box or label"):
        check(path)


def test_command_line_exit_codes(nmos_gds, tmp_path, capsys):
    moved = edit(nmos_gds, tmp_path / "moved.gds", move_pin("B", 0, 5))
    assert main([str(nmos_gds)]) == 0
    assert main([str(nmos_gds), str(moved)]) == 1
    assert main([str(moved), str(tmp_path / "absent.gds")]) == 2

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"pass {nmos_gds}: 4 pins on the grid"
    assert lines[2].startswith(f"fail {moved}: 2 bad pin shapes, worst 5.0 nm off, B on metal1_pin")
    assert lines[-1] == f"fail {tmp_path / 'absent.gds'}: no such file"
