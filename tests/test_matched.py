"""Matched pair and ratioed mirror"""

import itertools
from collections import Counter

import klayout.db as kdb
import pytest

from bagstrand import tech
from bagstrand.primitives import ParameterError, mirror, pair
from bagstrand.primitives.matched import devices, row_nets
from bagstrand.primitives.placement import place

from test_mos import region


@pytest.mark.parametrize("call, word", [
    (lambda: pair("nmos", 0.30, 0.45, nf=1), "nf = 1 is odd: a pair needs an even nf"),
    (lambda: pair("nmos", 0.30, 0.45, nf=31), "nf = 31 is odd"),
    (lambda: pair("nmos", 0.295, 0.45), "w = 0.295 um is below the kit's minimum of 0.3 um"),
    (lambda: pair("nmos", 0.30, 0.44), "l = 0.44 um is below the kit's minimum of 0.45 um"),
    (lambda: pair("pmos", 0.30, 0.395), "l = 0.395 um is below the kit's minimum of 0.4 um"),
    (lambda: pair("nmos", 0.302, 0.45), "off the 0.005 um grid"),
    (lambda: pair("nmos", 18.375, 0.45), "above the widest finger of 18.37 um"),
    (lambda: mirror("nmos", 18.50, 0.45), "above the widest finger of 18.37 um"),
    (lambda: pair("nmos", 0.30, 0.45, nf=0), "nf = 0 is out of range: a whole number from 1 to 32"),
    (lambda: pair("nmos", 0.30, 0.45, nf=34), "nf = 34 is out of range"),
    (lambda: pair("nmos", 0.30, 0.45, nf=1.5), "nf = 1.5 is out of range"),
    (lambda: pair("nmos", 0.30, 0.45, units=0), "units = 0 is out of range: a whole number from 1 to 32"),
    (lambda: pair("nmos", 0.30, 0.45, units=33), "units = 33 is out of range"),
    (lambda: pair("nmos", 0.30, 0.45, dummies=0), "dummies = 0 is out of range: a whole number from 1 to 4"),
    (lambda: pair("nmos", 0.30, 0.45, dummies=5), "dummies = 5 is out of range"),
    (lambda: pair("nmos", 0.30, 0.45, pattern="abba"), "pattern 'abba' is unknown"),
    (lambda: pair("nmos", 0.30, 0.45, ring="deep"), "ring 'deep' is unknown"),
    (lambda: pair("nmos", 0.30, 0.45, ring_width=1.0), "ring_width = 1.0 is given without a ring"),
    (lambda: pair("nokit", 0.30, 0.45), "kind 'nokit' is unknown"),
    (lambda: pair("nmos", 0.30, 0.45, 2, 1, "common_centroid"), "common_centroid needs an even unit count"),
    (lambda: mirror("nmos", 1.0, 1.0, (1, 0)), r"ratio = \(1, 0\) holds 0"),
    (lambda: mirror("nmos", 1.0, 1.0, (1, 2.5)), r"ratio = \(1, 2.5\) holds 2.5"),
    (lambda: mirror("nmos", 1.0, 1.0, (4,)), "at least two devices"),
    (lambda: mirror("nmos", 1.0, 1.0, (1, 33)), "unit count 33 is above the maximum of 32"),
    (lambda: mirror("nmos", 1.0, 1.0, (1,) * 9), "has 9 legs, above the maximum of 8"),
    (lambda: mirror("nmos", 1.0, 1.0, (1, 4), "common_centroid"), "common_centroid needs an even unit count"),
    (lambda: mirror("nokit", 1.0, 1.0, (1, 4)), "kind 'nokit' is unknown"),
    (lambda: mirror("pmos", 1.0, 1.0, (1, 4), nf=33), "nf = 33 is out of range"),
])
def test_bad_parameter_is_named(call, word):
    with pytest.raises(ParameterError, match=word):
        call()


@pytest.mark.parametrize("call", [
    lambda: pair("nmos", 0.30, 0.45, nf=32, units=1),
    lambda: pair("nmos", 18.37, 0.45, nf=2, units=1),
    lambda: pair("pmos", 0.30, 0.40, nf=2, units=32, dummies=4),
    lambda: mirror("nmos", 0.30, 0.45, (1,) * 8, nf=1),
    lambda: mirror("pmos", 0.30, 0.40, (32, 32), "common_centroid"),
])
def test_values_at_each_limit_build(call):
    assert call().name.startswith(("pair_", "mirror_"))


@pytest.mark.parametrize("call", [
    lambda: pair("nmos", 0.30, 0.455, nf=2, units=1),
    lambda: pair("pmos", 0.305, 0.405, nf=2, units=2, pattern="common_centroid"),
    lambda: mirror("nmos", 0.30, 0.455),
    lambda: mirror("pmos", 1.005, 2.005, (1, 4), nf=3),
])
def test_odd_grid_steps_build(call):
    assert call().name.startswith(("pair_", "mirror_"))


@pytest.mark.parametrize("counts, pattern, nf", [
    (counts, pattern, nf)
    for counts in [(1, 1), (2, 2), (4, 4), (1, 4), (4, 1), (1, 2, 4), (2, 8), (3, 3), (2, 4, 8)]
    for pattern in ("interdigitated", "common_centroid")
    for nf in (1, 2, 3)
    if pattern == "interdigitated" or all(count % 2 == 0 for count in counts)
])
def test_every_finger_has_one_source_and_its_own_drain(counts, pattern, nf):
    drains = tuple(f"D{index}" for index in range(len(counts)))
    for units in place(counts, pattern):
        gates, columns = row_nets(units, nf, 1, drains)
        assert len(columns) == len(gates) + 1
        assert gates[0] is None and gates[-1] is None
        for index, device in enumerate(gates):
            if device is not None:
                assert sorted(columns[index:index + 2]) == sorted(["S", drains[device]])

        # Keep every drain column between fingers of its own device or dummies
        for index, net in enumerate(columns):
            if net.startswith("D"):
                beside = {gates[k] for k in (index - 1, index) if 0 <= k < len(gates)} - {None}
                assert beside == {int(net[1:])}


def test_odd_run_inside_a_row_is_parted_by_a_dummy():
    gates, columns = row_nets([1, 1, 0, 1, 1], 1, 1, ("IN", "OUT1"))
    assert gates == [None, 1, 1, 0, None, 1, 1, None]
    assert columns == ["B", "S", "OUT1", "S", "IN", "S", "OUT1", "S", "B"]


def test_subcircuit_counts_fingers_and_dummies():
    cell = mirror("nmos", 1.0, 1.0, (1, 4), nf=2)
    lines = [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]
    assert lines[0][:5] == ["XM1", "IN", "IN", "S", "B"] and "ng=2" in lines[0]
    assert lines[1][:5] == ["XM2", "OUT1", "IN", "S", "B"] and "ng=8" in lines[1] and "w=8u" in lines[1]
    assert all(line[2] == "B" for line in lines[2:])
    assert cell.ports == ["IN", "OUT1", "S", "B"]


@pytest.mark.parametrize("cell, ports", [
    (pair("nmos", 0.30, 0.45, 2), ["DA", "DB", "GA", "GB", "S", "B"]),
    (pair("pmos", 0.30, 0.40, 2, 2, "common_centroid", "nwell"), ["DA", "DB", "GA", "GB", "S", "B", "VDD"]),
    (mirror("pmos", 2.0, 2.0, (1, 2, 4)), ["IN", "OUT1", "OUT2", "S", "B"]),
    (mirror("nmos", 2.0, 2.0, (2, 8), "common_centroid", "substrate"), ["IN", "OUT1", "S", "B"]),
])
def test_ports_and_pins(cell, ports):
    assert cell.ports == ports
    assert {pin.name for pin in cell.pins} == set(ports)
    assert f".subckt {cell.name} {' '.join(ports)}" in cell.netlist


def test_names_tell_points_apart():
    names = {pair(kind, 0.30, l, nf, units, pattern).name
             for kind, l in (("nmos", 0.45), ("pmos", 0.45))
             for nf, units, pattern in itertools.product((2, 4), (2, 4), ("interdigitated", "common_centroid"))}
    assert len(names) == 16


def _crossings(cell, nets):
    """Vias and foreign straps on the Metal1 wires of each net, by net"""
    kit = tech.load()
    flat = kdb.Layout()
    flat.dbu = cell.layout.dbu
    top = flat.create_cell("flat")
    top.copy_tree(cell.cell)
    top.flatten(True)
    wrapped = type("Flat", (), {"layout": flat, "cell": top})
    metal1, via1, metal2 = (region(wrapped, name).merged() for name in ("metal1", "via1", "metal2"))
    straps = {net: kdb.Region([polygon for polygon in metal2.each()
                               if any(polygon.bbox().contains(pin.centre) for pin in cell.pins if pin.name == net)])
              for net in nets}
    found = {}
    for net, strap in straps.items():
        vias = via1 & strap
        wires = metal1.interacting(vias)
        others = [other for name, other in straps.items() if name != net]
        found[net] = (vias.count(), sum((wires & other).count() for other in others))
    return found, kit


@pytest.mark.parametrize("cell", [
    pair("nmos", 0.30, 0.45, 2),
    pair("nmos", 1.00, 0.60, 2, 4),
    pair("pmos", 5.00, 0.60, 2, 8),
    pair("nmos", 0.30, 0.45, 4, 1),
])
def test_both_devices_see_the_same_routing(cell):
    found, _ = _crossings(cell, ["DA", "DB", "GA", "GB"])
    assert found["DA"] == found["DB"]
    assert found["GA"] == found["GB"]
    assert found["DA"][1] > 0 and found["GA"][1] > 0


@pytest.mark.parametrize("cell", [
    pair("nmos", 0.30, 0.45, 2, 2, "common_centroid"),
    pair("pmos", 1.00, 0.60, 2, 4, "common_centroid"),
    mirror("nmos", 2.0, 2.0, (2, 8), "common_centroid"),
])
def test_two_rows_are_joined_on_metal3(cell):
    metal3 = region(cell, "metal3").merged()
    via2 = region(cell, "via2")
    wires = Counter()
    for polygon in metal3.each():
        wires[kdb.Region(polygon).interacting(via2).count()] += 1

    # Give every net two wires, each landing on every piece of its net
    pieces = 2 * len(cell.ports) + (2 if "IN" in cell.ports else 0)
    assert sum(wires.values()) == 2 * len(cell.ports)
    assert via2.count() == 2 * pieces


def test_devices_follow_the_placement():
    rows = place((2, 2), "common_centroid")
    names = type("Names", (), {"drains": ("DA", "DB"), "gates": ("GA", "GB")})
    transistors, parted = devices(rows, 2, 1, names)
    assert transistors == [("DA", "GA", 4), ("DB", "GB", 4)]
    assert len(parted) == 4
