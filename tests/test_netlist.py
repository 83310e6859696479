"""Generated subcircuits"""

import re

import pytest
from spicelib import SpiceEditor

from bagstrand.abutment import SLOTS, abutment
from bagstrand.primitives import mos

SCALE = {"u": 1e-6, "n": 1e-9}


def microns(value):
    text = str(value)
    return float(text[:-1]) * SCALE[text[-1]] * 1e6


def read(cell, tmp_path):
    path = tmp_path / f"{cell.name}.spice"
    path.write_text(f"* {cell.name}\n{cell.netlist}.end\n")
    return SpiceEditor(str(path)).get_subcircuit_named(cell.name)


@pytest.mark.parametrize("kind, nf, dummies", [("nmos", 4, 1), ("pmos", 3, 2), ("nmos", 1, 0)])
def test_subcircuit_follows_parameters(tmp_path, kind, nf, dummies):
    cell = mos(kind, 2.0, 1.0, nf, dummies)
    circuit = read(cell, tmp_path)
    assert circuit.name() == cell.name
    device = f"sg13_hv_{kind}"

    # Check the main device
    assert circuit.get_component_nodes("XM1") == ["D", "G", "S", "B"]
    values = circuit.get_component_parameters("XM1")
    assert circuit.get_component_value("XM1") == device
    assert microns(values["w"]) == pytest.approx(2.0 * nf)
    assert microns(values["l"]) == pytest.approx(1.0)
    assert int(values["ng"]) == nf

    # Check the dummies at both ends
    dummy_names = [name for name in circuit.get_components() if name.startswith("XD")]
    assert len(dummy_names) == 2 * dummies
    right_end = "S" if nf % 2 == 0 else "D"
    for name in dummy_names:
        nodes = circuit.get_component_nodes(name)
        assert nodes[1:] == ["B", "B", "B"]
        inner = name.endswith("1")
        expected = ("S" if name.startswith("XDL") else right_end) if inner else "B"
        assert nodes[0] == expected, name


def test_port_order_is_the_pin_order():
    cell = mos("pmos", 1.0, 0.6, 2, 1)
    header = cell.netlist.splitlines()[0].split()
    assert header[2:] == cell.ports == ["D", "G", "S", "B"]


def test_abutment_repeats_instances(tmp_path):
    cell = abutment(mos("nmos", 1.0, 0.6, 2, 1))
    circuit = read(cell, tmp_path)
    instances = circuit.get_components()
    assert instances == [f"X{k}" for k in range(len(SLOTS))]
    for k, name in enumerate(instances):
        assert circuit.get_component_nodes(name) == [f"D_{k}", f"G_{k}", f"S_{k}", "B"]


def test_no_multiplier_anywhere():
    for cell in (mos("nmos", 1.0, 0.6, 8, 2), abutment(mos("pmos", 1.0, 0.6, 3, 1))):
        assert not re.search(r"\bm\s*=", cell.netlist)


def test_abutment_copies_tile_the_boundary():
    cell = abutment(mos("pmos", 1.0, 0.6, 2, 1))
    boxes = [instance.bbox() for instance in cell.cell.each_inst()]
    assert len(boxes) == len(SLOTS)
    area = sum(box.area() for box in boxes)
    assert area == cell.boundary.area()
    for box in boxes:
        assert cell.boundary.contains(box.p1) and cell.boundary.contains(box.p2)
    for first in range(len(SLOTS)):
        for second in range(first + 1, len(SLOTS)):
            assert (boxes[first] & boxes[second]).area() == 0
