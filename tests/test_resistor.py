"""rppd resistor primitive"""

import os
import re
import subprocess

import klayout.db as kdb
import pytest

from bagstrand import abutment, tech
from bagstrand.checks import ring as ringcheck
from bagstrand.primitives import ParameterError, resistor
from bagstrand.shapes import nm

from conftest import ROOT, set_rule

BENCH = ROOT / "benches" / "res_char.sp"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi/r3_cmc.osdi"

# Kit model numbers for the hand calculation, each with the line that holds it
SHEET = (260.0, "cornerRES.lib", ".param rsh_rppd  = 260.0")
SUBCIRCUIT_WIDENING = (0.006, "resistors_mod.lib", "+weff=w+0.006e-6")
CARD_WIDENING = (0.006, "resistors_mod.lib", "+xw=0.006")
HEAD = (35.0, "resistors_mod.lib", "+rzspec=35e-6")


def region(cell, name):
    index = cell.layout.find_layer(kdb.LayerInfo(*tech.load().layer(name)))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.cell.begin_shapes_rec(index))


def rule(name):
    return nm(tech.load().rule(name))


@pytest.mark.parametrize("arguments, keywords, word", [
    ((0.495, 10.0, 2), {}, "w = 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.a)"),
    ((1.0, 0.495, 2), {}, "l = 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.e)"),
    ((0.502, 10.0, 2), {}, "w = 0.502 um is off the 0.005 um grid"),
    ((1.0, 10.002, 2), {}, "l = 10.002 um is off the 0.005 um grid"),
    (("1", 10.0, 2), {}, "w = '1' is not a length in um"),
    ((1.0, 10.0, 0), {}, "segments = 0 is out of range: a whole number from 1 to 40"),
    ((1.0, 10.0, 41), {}, "segments = 41 is out of range: a whole number from 1 to 40"),
    ((1.0, 10.0, 1.5), {}, "segments = 1.5 is out of range"),
    ((1.0, 10.0, 2.0), {}, "segments = 2.0 is out of range"),
    ((1.0, 10.0, True), {}, "segments = True is out of range"),
    ((1.0, 10.0, 2, "nwell"), {}, "ring 'nwell' is refused: the rppd lies on field oxide over the p substrate"),
    ((1.0, 10.0, 2, "moat"), {}, "ring 'moat' is unknown: use one of none, substrate"),
    ((1.0, 10.0, 2), {"ring_width": 0.5}, "ring_width = 0.5 is given without a ring"),
    ((1.0, 10.0, 2, "substrate"), {"ring_width": 0.295}, "width = 0.295 um is below the kit's minimum of 0.3 um"),
])
def test_bad_parameter_is_named(arguments, keywords, word):
    with pytest.raises(ParameterError, match=re.escape(word)):
        resistor(*arguments, **keywords)


def test_limits_build():
    assert resistor(0.5, 0.5, 1).name == "resistor_w0p50_l0p50_s1"
    assert resistor(0.5, 0.5, 40).params["segments"] == 40


def test_missing_kit_stops_the_primitive(tmp_path, monkeypatch):
    # Only PDK_ROOT reaches the loader through the call, which always asks for the project's kit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="ihp-sg13g2 does not exist"):
        resistor(1.0, 10.0, 2)


def test_missing_rule_stops_the_primitive(kit_copy):
    set_rule(kit_copy, "Rppd_c")
    with pytest.raises(tech.TechError, match="Rppd_c"):
        resistor(1.0, 10.0, 2)


def test_rules_are_read_at_run_time(kit_copy):
    before = resistor(1.0, 10.0, 2).boundary.width()

    # Widen the poly space in the kit copy
    set_rule(kit_copy, "Gat_b", 0.5)
    after = resistor(1.0, 10.0, 2).boundary.width()
    assert after > before


@pytest.mark.parametrize("segments", [1, 2, 3, 6])
def test_strip_count_is_segments_and_two_dummies(segments):
    cell = resistor(0.5, 5.0, segments)
    bodies = region(cell, "polyres").merged()
    assert bodies.count() == segments + 2
    for body in bodies.each():
        box = body.bbox()
        assert (box.width(), box.height()) == (500, 5000)
    heads = region(cell, "gatpoly").merged()
    assert heads.count() == 2 * (segments + 2)
    assert (bodies - region(cell, "salblock")).is_empty()


def test_every_head_contact_sits_at_the_block_spacing():
    cell = resistor(1.0, 10.0, 3)
    block = region(cell, "salblock")
    heads = region(cell, "gatpoly")
    contacts = region(cell, "cont").inside(heads)
    assert contacts.count() == 5 * 2 * 3
    for contact in contacts.each():
        box = contact.bbox()
        gap = min(abs(box.bottom - block.bbox().top), abs(block.bbox().bottom - box.top))
        assert gap == rule("Rppd_c")


@pytest.mark.parametrize("segments", [1, 2, 5])
def test_pins_in_port_order_on_their_metals(segments):
    cell = resistor(1.0, 10.0, segments)
    assert cell.ports == ["PLUS", "MINUS", "B"]
    assert cell.netlist.splitlines()[0].split()[2:] == ["PLUS", "MINUS", "B"]
    layers = {pin.name: pin.layer for pin in cell.pins}
    assert layers == {"PLUS": "metal2", "MINUS": "metal2", "B": "metal1"}
    kit = tech.load()
    for pin in cell.pins:
        assert (kdb.Region(pin.box) - region(cell, pin.layer)).is_empty(), pin.name
        assert pin.centre.x % nm(kit.grid_x) == 0 and pin.centre.y % nm(kit.grid_y) == 0, pin.name


def test_terminals_sit_on_the_end_strips():
    cell = resistor(1.0, 10.0, 4)
    bodies = sorted((body.bbox() for body in region(cell, "polyres").merged().each()), key=lambda box: box.left)
    vias = sorted((via.bbox() for via in region(cell, "via1").each()), key=lambda box: box.left)
    assert len(vias) == 2
    assert bodies[1].left < vias[0].center().x < bodies[1].right
    assert bodies[4].left < vias[1].center().x < bodies[4].right
    assert all(via.top < bodies[0].bottom for via in vias)


@pytest.mark.parametrize("ring", ["none", "substrate"])
def test_boundary_on_the_grid_with_half_spacings_inside(ring):
    cell = resistor(0.5, 10.0, 3, ring)
    kit = tech.load()
    box = cell.boundary
    assert box.left == 0 and box.bottom == 0
    assert box.width() % nm(kit.grid_x) == 0 and box.height() % nm(kit.grid_y) == 0
    assert cell.cell.bbox() == box
    halves = {"activ": "Act_b", "gatpoly": "Gat_b", "polyres": "Gat_b", "psd": "pSD_b", "extblock": "EXTB_b",
              "salblock": "Sal_b", "cont": "Cnt_b", "metal1": "M1_e", "metal2": "Mn_e"}
    margins = cell.margins(halves)
    assert set(margins) == set(halves)
    for layer, rule_name in halves.items():
        assert min(margins[layer]) >= rule(rule_name) / 2, layer


def test_netlist_chains_the_strips():
    lines = resistor(0.5, 10.0, 3).netlist.splitlines()
    assert lines[0] == ".subckt resistor_w0p50_l10p00_s3 PLUS MINUS B"
    assert lines[1:6] == ["XR1 PLUS J1 B rppd w=0.5u l=10u",
                          "XR2 J1 J2 B rppd w=0.5u l=10u",
                          "XR3 J2 MINUS B rppd w=0.5u l=10u",
                          "XDL B B B rppd w=0.5u l=10u",
                          "XDR B B B rppd w=0.5u l=10u"]
    assert lines[6] == ".ends resistor_w0p50_l10p00_s3"


def test_ring_is_labelled_b_and_closed(tmp_path):
    cell = resistor(0.5, 10.0, 2, "substrate")
    assert cell.name == "resistor_w0p50_l10p00_s2_rsub0p30"
    assert cell.ports == ["PLUS", "MINUS", "B"]
    assert sorted(pin.name for pin in cell.pins) == ["B", "B", "MINUS", "PLUS"]
    assert cell.rails == ("B",)

    # Run the ring check here, since its grid mode looks at mos points only
    abut = abutment.abutment(cell)
    for item, rings in ((cell, 1), (abut, len(abutment.SLOTS))):
        path = tmp_path / f"{item.name}.gds"
        item.write_gds(path)
        result = ringcheck.check(path, "substrate", rings)
        assert result.passed, result.faults


def test_names_tell_5_nm_steps_apart():
    names = {resistor(w, l, 2).name for w in (0.5, 0.505) for l in (1.0, 1.005)}
    assert len(names) == 4
    assert "resistor_w0p505_l1p005_s2" in names


def kit_text(name):
    return (tech.load().root / MODELS / name).read_text()


def bench_formula():
    """The bench's parameter lines and formula source, continuation lines joined"""
    lines, keep = [], False
    for line in BENCH.read_text().splitlines():
        if line.startswith("+") and keep:
            lines[-1] += " " + line[1:]
            continue
        keep = line.startswith((".param", "BF "))
        if keep:
            lines.append(line)
    return lines


def test_kit_formula_by_hand_matches_the_bench(tmp_path):
    for value, name, line in (SHEET, SUBCIRCUIT_WIDENING, CARD_WIDENING, HEAD):
        assert line in kit_text(name), line
    typical = kit_text("cornerRES.lib").split(".LIB res_typ")[1].split(".ENDL")[0]
    assert SHEET[2] in typical

    # Six strips 1 x 20 um, each with two heads
    width = 1.0 + SUBCIRCUIT_WIDENING[0] + CARD_WIDENING[0]
    by_hand = 6 * (SHEET[0] * 20.0 / width + 2 * HEAD[0] / 1.0)
    assert by_hand == pytest.approx(31250.04, abs=0.01)

    # Evaluate the bench's own formula with the kit's typical library at 27 C
    root = tech.load().root
    deck = ["bench formula", f".lib {root / MODELS / 'cornerRES.lib'} res_typ", ".temp 27", *bench_formula(),
            ".control", "set num_threads=1", "op", "print v(formula)", ".endc", ".end"]
    (tmp_path / "formula.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi '{root / OSDI}'\n")
    run = subprocess.run(["ngspice", "-b", "formula.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(tmp_path)))
    found = re.search(r"v\(formula\) = ([-+0-9.e]+)", run.stdout)
    assert found, run.stdout + run.stderr
    assert float(found.group(1)) == pytest.approx(by_hand, rel=1e-4)
