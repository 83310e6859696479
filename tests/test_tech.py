"""Technology module"""

import json

import pytest

from bagstrand import tech

CASES = tech.Path(__file__).parent / "cases" / "tech"


def test_reads_rules_and_layers():
    kit = tech.load()
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.grid == pytest.approx(0.005)
    assert kit.layer("metal1") == (8, 0)
    assert kit.layer("metal2_text") == (10, 25)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.load()


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="ihp-sg13g2"):
        tech.load()


def test_wrong_kit_name():
    with pytest.raises(tech.TechError, match="nokit"):
        tech.load("nokit")


def test_missing_settings_file(kit_copy):
    (kit_copy / tech.RULES_FILE).unlink()
    with pytest.raises(tech.TechError, match="sg13g2_tech_default.json is missing"):
        tech.load()


def test_garbled_settings_file(kit_copy):
    (kit_copy / tech.RULES_FILE).write_text((CASES / "garbled_rules.json").read_text())
    with pytest.raises(tech.TechError, match="cannot be read"):
        tech.load()


def test_settings_without_rule_table(kit_copy):
    (kit_copy / tech.RULES_FILE).write_text(json.dumps({"rules": {}}))
    with pytest.raises(tech.TechError, match="no drc_rules"):
        tech.load()


def test_missing_rule_key(kit_copy):
    path = kit_copy / tech.RULES_FILE
    data = json.loads(path.read_text())
    del data["drc_rules"]["Cnt_a"]
    path.write_text(json.dumps(data))
    with pytest.raises(tech.TechError, match="rule Cnt_a is missing"):
        tech.load().rule("Cnt_a")


def test_rule_that_is_not_a_number(kit_copy):
    with pytest.raises(tech.TechError, match="LBE_h .* not a number"):
        tech.load().rule("LBE_h")


def test_missing_layer_file(kit_copy):
    (kit_copy / tech.LAYERS_FILE).unlink()
    with pytest.raises(tech.TechError, match="sg13g2.lyp is missing"):
        tech.load()


def test_missing_layer(kit_copy):
    path = kit_copy / tech.LAYERS_FILE
    path.write_text(path.read_text().replace("<name>Metal2.pin</name>", "<name>Metal2.gone</name>"))
    with pytest.raises(tech.TechError, match="Metal2.pin is missing"):
        tech.load()


def test_routing_grid_from_the_track_pitches():
    kit = tech.load()
    assert (kit.grid_x, kit.grid_y) == (pytest.approx(0.48), pytest.approx(0.42))


def test_missing_technology_lef(kit_copy):
    (kit_copy / tech.TRACKS_FILE).unlink()
    with pytest.raises(tech.TechError, match="sg13g2_tech.lef is missing"):
        tech.load()


def edit_layer(kit_copy, metal, old, new):
    """Replace the first match inside one LEF layer block"""
    path = kit_copy / tech.TRACKS_FILE
    text = path.read_text()
    start = text.index(f"LAYER {metal}")
    path.write_text(text[:start] + text[start:].replace(old, new, 1))


def test_track_without_pitch(kit_copy):
    edit_layer(kit_copy, "Metal2", "PITCH", "SPACING")
    with pytest.raises(tech.TechError, match="Metal2 .* no single PITCH"):
        tech.load()


def test_track_with_offset(kit_copy):
    edit_layer(kit_copy, "Metal1", "OFFSET\t0.0", "OFFSET\t0.21")
    with pytest.raises(tech.TechError, match="Metal1 .* offset of 0.21"):
        tech.load()


def test_layer_file_that_is_not_text(kit_copy):
    (kit_copy / tech.LAYERS_FILE).write_bytes(bytes(range(128, 256)))
    with pytest.raises(tech.TechError, match="layer properties file .* cannot be read"):
        tech.load()
