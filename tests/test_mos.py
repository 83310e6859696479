"""MOS primitive"""

import klayout.db as kdb
import pytest

from bagstrand import tech
from bagstrand.primitives import ParameterError, mos
from bagstrand.shapes import nm

from conftest import set_rule


def region(cell, name):
    number, datatype = tech.load().layer(name)
    index = cell.layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.cell.begin_shapes_rec(index))


@pytest.mark.parametrize("kind, w, l", [("nmos", 0.30, 0.45), ("pmos", 0.30, 0.40)])
def test_kit_minimum_builds(kind, w, l):
    cell = mos(kind, w, l, 1, 0)
    assert cell.name == f"{kind}_w0p30_l0p{int(l * 100)}_nf1_d0"


@pytest.mark.parametrize("arguments, word", [
    (("nmos", 0.295, 0.45, 1, 0), "w = 0.295"),
    (("nmos", 0.30, 0.44, 1, 0), "l = 0.44"),
    (("pmos", 0.30, 0.395, 1, 0), "l = 0.395"),
    (("nmos", 0.30, 0.45, 0, 0), "nf = 0"),
    (("nmos", 0.30, 0.45, 1, -1), "dummies = -1"),
    (("nmos", 0.30, 0.45, 1.5, 0), "nf = 1.5"),
    (("nmos", 0.302, 0.45, 1, 0), "off the 0.005 um grid"),
    (("nmosfet", 0.30, 0.45, 1, 0), "kind 'nmosfet'"),
])
def test_bad_parameter_is_named(arguments, word):
    with pytest.raises(ParameterError, match=word.replace(".", r"\.").replace("(", r"\(")):
        mos(*arguments)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("nf, dummies", [(1, 0), (2, 1), (5, 2)])
def test_gate_count_and_boundary(kind, nf, dummies):
    cell = mos(kind, 1.0, 0.6, nf, dummies)
    gates = region(cell, "gatpoly") & region(cell, "activ")
    assert gates.count() == nf + 2 * dummies
    box = cell.boundary
    assert box.left == 0 and box.bottom == 0
    assert box.width() % nm(tech.load().grid_x) == 0
    assert box.height() % nm(tech.load().grid_y) == 0
    assert cell.cell.bbox() == box


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_layers_stay_inside_the_boundary(kind):
    cell = mos(kind, 2.0, 1.0, 4, 1)
    inside = kdb.Region(cell.boundary)
    for name in ("activ", "gatpoly", "cont", "metal1", "metal2", "via1", "psd", "nwell"):
        assert (region(cell, name) - inside).is_empty(), name


def test_pmos_sits_in_its_own_well():
    cell = mos("pmos", 1.0, 0.6, 3, 1)
    well = region(cell, "nwell")
    assert well.count() == 1
    assert (region(cell, "activ") - well).is_empty()
    assert region(mos("nmos", 1.0, 0.6, 3, 1), "nwell").is_empty()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_thick_oxide_covers_every_gate(kind):
    cell = mos(kind, 1.0, 0.6, 3, 2)
    gates = region(cell, "gatpoly") & region(cell, "activ")
    assert (gates - region(cell, "thickgateox")).is_empty()


def test_pins_in_port_order_on_their_metals():
    cell = mos("nmos", 2.0, 1.0, 4, 1)
    assert cell.ports == ["D", "G", "S", "B"]
    layers = {pin.name: pin.layer for pin in cell.pins}
    assert layers == {"D": "metal2", "G": "metal1", "S": "metal2", "B": "metal1"}
    for pin in cell.pins:
        metal = region(cell, pin.layer)
        assert (kdb.Region(pin.box) - metal).is_empty(), pin.name


def test_rules_are_read_at_run_time(kit_copy):
    before = mos("nmos", 1.0, 0.6, 4, 0).boundary.width()

    # Widen the contact space in the kit copy
    set_rule(kit_copy, "Cnt_f", 0.5)
    after = mos("nmos", 1.0, 0.6, 4, 0).boundary.width()
    assert after > before


def test_missing_rule_stops_the_primitive(kit_copy):
    set_rule(kit_copy, "Gat_a3")
    with pytest.raises(tech.TechError, match="Gat_a3"):
        mos("nmos", 1.0, 0.6, 1, 0)


def test_names_tell_5_nm_steps_apart():
    names = {mos("nmos", w, l, 3, 1).name for w in (0.30, 0.305, 0.31) for l in (0.45, 0.455)}
    assert len(names) == 6
    assert "nmos_w0p305_l0p455_nf3_d1" in names


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_widest_finger_stays_within_latchup_reach(kind):
    assert mos(kind, 18.79, 0.6).name == f"{kind}_w18p79_l0p60_nf1_d0"
    with pytest.raises(ParameterError, match=r"w = 18\.795 um is above the widest finger of 18\.79 um"):
        mos(kind, 18.795, 0.6)
