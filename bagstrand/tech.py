"""SG13G2 technology"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
TRACKS_FILE = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "polyres": "PolyRes.drawing",
    "salblock": "SalBlock.drawing",
    "extblock": "EXTBlock.drawing",
    "cont": "Cont.drawing",
    "nsd": "nSD.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "thickgateox": "ThickGateOx.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "metal3_pin": "Metal3.pin",
    "metal3_text": "Metal3.text",
    "boundary": "prBoundary.drawing",
}


class TechError(RuntimeError):
    """The kit or one of its settings cannot be read"""


@dataclass(frozen=True)
class Tech:
    kit: str
    root: Path
    rules: dict
    layers: dict
    pitches: dict

    def rule(self, name):
        """Rule value in um, by the deck's key such as 'Cnt_a'"""
        if name not in self.rules:
            raise TechError(f"rule {name} is missing from {self.root / RULES_FILE}")
        value = self.rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TechError(f"rule {name} in {self.root / RULES_FILE} is not a number: {value!r}")
        return float(value)

    def layer(self, name):
        """(layer, datatype) by the project's short name"""
        if name not in self.layers:
            raise TechError(f"layer {name} ({LAYER_NAMES.get(name, name)}) is missing from {self.root / LAYERS_FILE}")
        return self.layers[name]

    @property
    def grid(self):
        return self.rule("grid")

    @property
    def grid_x(self):
        """Routing grid in x, the pitch of the vertical Metal2 tracks"""
        return self.pitches["Metal2"]

    @property
    def grid_y(self):
        """Routing grid in y, the pitch of the horizontal Metal1 tracks"""
        return self.pitches["Metal1"]


def _kit_root(kit):
    if kit != KIT:
        raise TechError(f"unknown kit {kit!r}: bagstrand draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise TechError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def _read_text(path, what):
    if not path.is_file():
        raise TechError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"{what} {path} cannot be read: {error}") from error


def _read_rules(root):
    path = root / RULES_FILE
    try:
        data = json.loads(_read_text(path, "rule settings file"))
    except json.JSONDecodeError as error:
        raise TechError(f"rule settings file {path} cannot be read: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise TechError(f"rule settings file {path} has no drc_rules table")
    return data["drc_rules"]


def _read_layers(root):
    path = root / LAYERS_FILE
    text = _read_text(path, "layer properties file")

    # Pair each layer's name with its layer/datatype source
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<]*?)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))

    layers = {}
    for short, full in LAYER_NAMES.items():
        if full not in found:
            raise TechError(f"layer {full} is missing from {path}")
        layers[short] = found[full]
    return layers


def _read_pitches(root):
    path = root / TRACKS_FILE
    text = _read_text(path, "technology LEF")

    # Take each routing layer's pitch from its LAYER block
    pitches = {}
    for metal in ("Metal1", "Metal2"):
        block = re.search(rf"^LAYER\s+{metal}\s*$(.*?)^END\s+{metal}\s*$", text, re.S | re.M)
        if not block:
            raise TechError(f"layer {metal} is missing from {path}")
        pitch = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", block.group(1), re.M)
        offset = re.search(r"^\s*OFFSET\s+([0-9.]+)\s*;", block.group(1), re.M)
        if not pitch:
            raise TechError(f"layer {metal} in {path} has no single PITCH")
        if offset and float(offset.group(1)) != 0:
            raise TechError(f"layer {metal} in {path} has a track offset of {offset.group(1)} um, "
                            f"which the grid does not allow")
        pitches[metal] = float(pitch.group(1))
    return pitches


_cache = {}


def load(kit=KIT):
    """Read the kit's rules and layers from PDK_ROOT"""
    root = _kit_root(kit)
    key = (kit, str(root))
    if key not in _cache:
        _cache[key] = Tech(kit=kit, root=root, rules=_read_rules(root), layers=_read_layers(root),
                           pitches=_read_pitches(root))
    return _cache[key]


def clear_cache():
    _cache.clear()
