"""Shared test set-up"""

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(autouse=True)
def fresh_tech():
    from bagstrand import tech
    tech.clear_cache()
    yield
    tech.clear_cache()


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A kit folder holding links to the real rule and layer files"""
    from bagstrand import tech
    real = Path(os.environ["PDK_ROOT"]) / tech.KIT
    copy = tmp_path / "pdk" / tech.KIT
    for relative in (tech.RULES_FILE, tech.LAYERS_FILE, tech.TRACKS_FILE):
        target = copy / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((real / relative).read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return copy


def set_rule(kit, name, value=None):
    """Change one rule in a kit copy, or remove it when value is None"""
    from bagstrand import tech
    path = kit / tech.RULES_FILE
    data = json.loads(path.read_text())
    if value is None:
        del data["drc_rules"][name]
    else:
        data["drc_rules"][name] = value
    path.write_text(json.dumps(data))
    tech.clear_cache()
