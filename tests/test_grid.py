"""Primitive parameter grid"""

import tomllib

import klayout.db as kdb
import pytest

from bagstrand import build
from bagstrand.checks import pin_grid, ring
from bagstrand.primitives.mos import minimum_length, minimum_width
from bagstrand import tech

from conftest import ROOT

GRID = ROOT / "tests" / "cases" / "primitives.toml"
CONFIG = ROOT / "signoff" / "primitives.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--grid", str(GRID), "--out", str(out)]) == 0
    return out


def test_grid_covers_the_range():
    points = [parameters for primitive, parameters in build.load_grid(GRID)
              if primitive == "mos" and "ring" not in parameters]
    kit = tech.load()
    assert len(points) >= 16
    for kind in ("nmos", "pmos"):
        mine = [point for point in points if point["kind"] == kind]
        assert any(point["w"] == pytest.approx(minimum_width(kit)) for point in mine), kind
        assert any(point["l"] == pytest.approx(minimum_length(kind, kit)) for point in mine), kind
        assert any(point["l"] >= 10 for point in mine), kind
    assert {point["nf"] for point in points} >= set(range(1, 9))
    assert {point["dummies"] for point in points} == {0, 1, 2}


def test_every_cell_has_its_views(built):
    for name in build.cell_names(GRID):
        layout = kdb.Layout()
        layout.read(str(built / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert (built / "spice" / f"{name}.spice").read_text().count(f".subckt {name} ") == 1


def test_every_pin_is_on_the_grid(built):
    for path in sorted((built / "gds").glob("*.gds")):
        result = pin_grid.check(path)
        assert result.passed, [pin.describe() for pin in result.bad]
        print(f"pass {path.name}: {result.pins} pins")


def test_every_ring_is_closed(built, capsys):
    assert ring.main(["--grid", str(GRID), "--gds", str(built / "gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 * sum(primitive == "guard_ring" or parameters.get("ring", "none") != "none"
                                 for primitive, parameters in build.load_grid(GRID))
    print("\n".join(lines))


def test_grid_covers_both_rings():
    points = build.load_grid(GRID)
    ringed = {(parameters["kind"], parameters["ring"]) for primitive, parameters in points
              if primitive == "mos" and parameters.get("ring", "none") != "none"}
    assert ringed == {(kind, name) for kind in ("nmos", "pmos") for name in ("substrate", "nwell")}
    bare = [parameters["kind"] for primitive, parameters in points if primitive == "guard_ring"]
    assert sorted(bare) == ["nwell", "nwell", "substrate", "substrate"]


def test_grid_covers_pairs_and_mirrors():
    points = build.load_grid(GRID)
    pairs = [parameters for primitive, parameters in points if primitive == "pair"]
    mirrors = [parameters for primitive, parameters in points if primitive == "mirror"]
    kit = tech.load()
    for kind in ("nmos", "pmos"):
        for pattern in ("interdigitated", "common_centroid"):
            mine = [point for point in pairs if (point["kind"], point["pattern"]) == (kind, pattern)]
            assert any(point["w"] == pytest.approx(minimum_width(kit)) for point in mine), (kind, pattern)
            assert any(point["w"] * point["nf"] * point["units"] == pytest.approx(80) for point in mine)
        assert {point.get("ring", "none") != "none" for point in pairs if point["kind"] == kind} == {True, False}
        ratios = {tuple(point["ratio"]) for point in mirrors if point["kind"] == kind}
        assert ratios >= {(1, 1), (1, 4), (1, 2, 4)}, kind
    assert {point["pattern"] for point in mirrors} == {"interdigitated", "common_centroid"}


def test_signoff_lists_every_cell():
    config = tomllib.loads(CONFIG.read_text())
    assert config["library"]["cells"] == build.cell_names(GRID)
    joined = {entry["name"]: entry["joined"] for entry in config.get("cell", []) if "joined" in entry}
    for primitive, parameters in build.load_grid(GRID):
        cell, abut = build.build_point(primitive, parameters)
        assert joined.pop(abut.name) == list(abut.rails), abut.name
    assert not joined


def test_missing_grid_fails(tmp_path):
    with pytest.raises(build.GridError, match="cannot be read"):
        build.load_grid(tmp_path / "none.toml")


def test_garbled_grid_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[[mos]\nkind = nmos\n")
    with pytest.raises(build.GridError, match="cannot be read"):
        build.load_grid(path)


def test_unknown_primitive_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text('[[bipolar]]\nkind = "npn"\n')
    with pytest.raises(build.GridError, match="bipolar"):
        build.load_grid(path)


def test_empty_grid_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("# nothing\n")
    with pytest.raises(build.GridError, match="no points"):
        build.load_grid(path)


@pytest.mark.parametrize("point, word", [
    ('[[mos]]\nkind = "nmos"\nw = 18.795\nl = 0.45\n', "w = 18.795 um is above the widest finger"),
    ('[[mos]]\nkind = "nmos"\nwidht = 0.30\nl = 0.45\n', "widht"),
    ('[[guard_ring]]\nkind = "nwell"\naround = [0.0, 0.0, 1.0]\n', "is not a box"),
])
def test_bad_point_fails_the_build(tmp_path, capsys, point, word):
    path = tmp_path / "grid.toml"
    path.write_text(point)
    with pytest.raises(build.GridError, match=word):
        build.cell_names(path)
    assert build.main(["--grid", str(path), "--out", str(tmp_path / "out")]) == 2
    assert word in capsys.readouterr().err
