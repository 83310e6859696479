"""SG13G2 technology"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

# Tracks of the kit's digital platform: Metal2 pitch in x, Metal1 pitch in y
GRID_X = 0.48
GRID_Y = 0.42

RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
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


def _read_rules(root):
    path = root / RULES_FILE
    if not path.is_file():
        raise TechError(f"rule settings file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TechError(f"rule settings file {path} cannot be read: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise TechError(f"rule settings file {path} has no drc_rules table")
    return data["drc_rules"]


def _read_layers(root):
    path = root / LAYERS_FILE
    if not path.is_file():
        raise TechError(f"layer properties file {path} is missing")
    text = path.read_text(errors="replace")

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


_cache = {}


def load(kit=KIT):
    """Read the kit's rules and layers from PDK_ROOT"""
    root = _kit_root(kit)
    key = (kit, str(root))
    if key not in _cache:
        _cache[key] = Tech(kit=kit, root=root, rules=_read_rules(root), layers=_read_layers(root))
    return _cache[key]


def clear_cache():
    _cache.clear()
