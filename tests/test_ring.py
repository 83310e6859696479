"""Guard ring primitive"""

import klayout.db as kdb
import pytest

from bagstrand import tech
from bagstrand.abutment import SLOTS, abutment
from bagstrand.primitives import ParameterError, guard_ring, mos
from bagstrand.primitives import ring as ringmodule
from bagstrand.shapes import nm

from conftest import set_rule

SHAPES = ("activ", "psd", "nwell", "cont", "metal1")


def region(cell, name, child=None):
    """Shapes of one layer, from the whole cell or from one child cell"""
    index = cell.layout.find_layer(kdb.LayerInfo(*tech.load().layer(name)))
    if index is None:
        return kdb.Region()
    if child is None:
        return kdb.Region(cell.cell.begin_shapes_rec(index))
    found = kdb.Region()
    for instance in cell.cell.each_inst():
        if instance.cell.name == child:
            found += kdb.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)
    return found


def rule(name):
    return nm(tech.load().rule(name))


@pytest.mark.parametrize("arguments, word", [
    (("moat", (0, 0, 1, 1)), "ring kind 'moat'"),
    (("substrate", (0, 0, 1)), "is not a box"),
    (("substrate", (0, 0, 1, "1")), "around top = '1'"),
    (("substrate", (0, 0, 1.002, 1)), "around right = 1.002 um is off the 0.005 um grid"),
    (("substrate", (1, 0, 1, 1)), "empty box"),
    (("substrate", (0, 0, 1, 1), 0.295), "width = 0.295 um is below the kit's minimum of 0.3 um"),
    (("nwell", (0, 0, 1, 1), 10.005), "width = 10.005 um is above the maximum of 10 um"),
    (("nwell", (0, 0, 1, 1), 0.302), "width = 0.302 um is off the 0.005 um grid"),
])
def test_bad_ring_parameter_is_named(arguments, word):
    with pytest.raises(ParameterError, match=word.replace(".", r"\.").replace("(", r"\(")):
        guard_ring(*arguments)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_widths_at_the_limits_build(kind):
    for width in (0.30, 10.0):
        assert guard_ring(kind, (0, 0, 2.4, 2.1), width).params["width"] == width


def test_bad_mos_ring_is_named():
    with pytest.raises(ParameterError, match="ring 'moat' is unknown"):
        mos("nmos", 1.0, 0.6, ring="moat")
    with pytest.raises(ParameterError, match="ring_width = 0.5 is given without a ring"):
        mos("nmos", 1.0, 0.6, ring_width=0.5)
    with pytest.raises(ParameterError, match="width = 0.295 um is below"):
        mos("nmos", 1.0, 0.6, ring="nwell", ring_width=0.295)


def test_substrate_ring_by_hand():
    # pSD.j1 0.40 less a gate half space 0.09 plus pSD.c1 0.03 puts the diffusion 0.34 um out
    ring = ringmodule.plan("substrate", kdb.Box(0, 0, 480, 420), 300, ringmodule.convention_margins(tech.load()),
                           tech.load())
    assert (ring.inner.left, ring.inner.right, ring.inner.top) == (-340, 820, 760)
    assert (ring.outer.left, ring.outer.right) == (-640, 1120)

    # Snap 0.34 um beyond the outer edge out to the 0.48 um grid
    assert ring.boundary.left == -1440 and ring.boundary.right == 1920

    # Drop the bottom side until its middle lies on a 0.42 um row
    assert ring.pin.y == -840 and ring.outer.bottom == -990


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("around", [(0, 0, 0.48, 0.42), (-2.4, 1.26, 7.2, 5.04), (0.005, 0.005, 3.1, 2.2)])
def test_ring_stays_outside_its_box_on_the_grid(kind, around):
    cell = guard_ring(kind, around)
    inside = kdb.Region(kdb.Box(*(nm(value) for value in around)))
    for name in SHAPES:
        assert (region(cell, name) & inside).is_empty(), name
    edge = cell.boundary
    for value, step in ((edge.left, tech.load().grid_x), (edge.right, tech.load().grid_x),
                        (edge.bottom, tech.load().grid_y), (edge.top, tech.load().grid_y)):
        assert value % nm(step) == 0
    assert cell.cell.bbox() == edge
    assert [pin.name for pin in cell.pins] == [ringmodule.KINDS[kind].port]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_keeps_half_of_each_spacing_inside(kind):
    cell = guard_ring(kind, (0, 0, 4.8, 4.2))
    margins = cell.margins(SHAPES)
    for layer, rule_name in ringmodule.OWN_SPACING.items():
        if layer in margins:
            assert min(margins[layer]) >= rule(rule_name) / 2, layer


@pytest.mark.parametrize("width, height", [(0.48, 0.42), (0.965, 0.42), (1.44, 2.405), (5.0, 0.005),
                                           (12.345, 7.71)])
def test_contact_gaps_stay_within_the_row_limits(width, height):
    kit = tech.load()
    ring = ringmodule.plan("substrate", kdb.Box(0, 0, nm(width), nm(height)), 300,
                           ringmodule.convention_margins(kit), kit)
    squares = kdb.Region([kdb.Box(x, y, x + rule("Cnt_a"), y + rule("Cnt_a"))
                          for x, y in ringmodule.contacts(ring, 300, kit)])
    assert squares.count() == len(ringmodule.contacts(ring, 300, kit))
    assert squares.space_check(rule("Cnt_b")).is_empty()
    half = nm(ringmodule.largest_contact_gap(kit)) // 2
    grown = squares.sized(half).merged()
    assert grown.count() == 1 and grown[0].holes() == 1


@pytest.mark.parametrize("kind, ring", [("nmos", "substrate"), ("nmos", "nwell"),
                                        ("pmos", "substrate"), ("pmos", "nwell")])
def test_ring_keeps_every_spacing_from_the_device(kind, ring):
    cell = mos(kind, 2.0, 1.0, 4, 1, ring)
    device = mos(kind, 2.0, 1.0, 4, 1).name
    for ring_layer, guarded, rule_name in ringmodule.KINDS[ring].spacings:
        ring_shapes = region(cell, ring_layer, f"{cell.name}_ring")
        near = ring_shapes.separation_check(region(cell, guarded, device), rule(rule_name))
        assert near.is_empty(), (ring_layer, guarded, rule_name)


@pytest.mark.parametrize("kind, ring, ports", [
    ("nmos", "substrate", ["D", "G", "S", "B"]),
    ("nmos", "nwell", ["D", "G", "S", "B", "VDD"]),
    ("pmos", "substrate", ["D", "G", "S", "B", "VSS"]),
    ("pmos", "nwell", ["D", "G", "S", "B", "VDD"]),
])
def test_ring_port_and_pins(kind, ring, ports):
    cell = mos(kind, 1.0, 0.6, 3, 1, ring)
    assert cell.ports == ports
    assert cell.name == f"{kind}_w1p00_l0p60_nf3_d1_r{ringmodule.KINDS[ring].short}0p30"
    assert {pin.name for pin in cell.pins} == set(ports)
    assert cell.boundary.left == 0 and cell.boundary.bottom == 0
    for pin in cell.pins:
        assert (kdb.Region(pin.box) - region(cell, pin.layer)).is_empty(), pin.name
    assert [port for port in abutment(cell).ports if "_" not in port] == list(cell.rails)


def test_ring_netlist_keeps_the_device():
    cell = mos("pmos", 2.0, 1.0, 4, 1, "nwell")
    lines = cell.netlist.splitlines()
    assert ".subckt pmos_w2p00_l1p00_nf4_d1_rnw0p30 D G S B VDD" in lines
    assert "X1 D G S B pmos_w2p00_l1p00_nf4_d1" in lines
    assert sum(line.startswith("XM1 ") for line in lines) == 1
    assert guard_ring("substrate", (0, 0, 1, 1)).netlist.split()[:3] == [
        ".subckt", "ring_sub_w0p30_0p00_0p00_1p00_1p00", "VSS"]


def test_abutted_rings_share_the_ring_net():
    cell = abutment(mos("pmos", 1.0, 0.6, 3, 1, "substrate"))
    assert "VSS" in cell.ports and "B" in cell.ports and "D_3" in cell.ports
    assert sum(pin.name == "VSS" for pin in cell.pins) == len(SLOTS)


def test_ring_rules_are_read_at_run_time(kit_copy):
    before = guard_ring("nwell", (0, 0, 2.4, 2.1)).boundary

    # Widen the well's enclosure of its tie in the kit copy
    set_rule(kit_copy, "NW_e1", 1.5)
    after = guard_ring("nwell", (0, 0, 2.4, 2.1)).boundary
    assert after.width() > before.width()


def test_names_carry_the_box_and_its_sign():
    assert guard_ring("substrate", (-2.4, 1.26, 7.2, 5.04)).name == "ring_sub_w0p30_m2p40_1p26_7p20_5p04"
    assert guard_ring("nwell", (0, 0, 0.485, 0.42), 0.305).name == "ring_nw_w0p305_0p00_0p00_0p485_0p42"
