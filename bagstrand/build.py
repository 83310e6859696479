"""Build the primitive grid"""

import argparse
import sys
import tomllib
from pathlib import Path

from bagstrand.abutment import abutment
from bagstrand.primitives import ParameterError, guard_ring, mirror, mos, pair, resistor
from bagstrand.tech import TechError

BUILDERS = {"mos": mos, "guard_ring": guard_ring, "pair": pair, "mirror": mirror,
            "resistor": resistor}


class GridError(ValueError):
    """The parameter grid cannot be read"""


def load_grid(path):
    """Grid points as (primitive, parameters), in file order"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"grid {path} cannot be read: {error}") from error
    points = []
    for primitive, entries in data.items():
        if primitive not in BUILDERS:
            raise GridError(f"grid {path} names unknown primitive {primitive!r}")
        for entry in entries:
            points.append((primitive, dict(entry)))
    if not points:
        raise GridError(f"grid {path} has no points")
    return points


def build_point(primitive, parameters):
    """The cell of one grid point and its abutment cell"""
    try:
        cell = BUILDERS[primitive](**parameters)
    except (ParameterError, TypeError) as error:
        raise GridError(f"{primitive} point {parameters} cannot be built: {error}") from error
    return cell, abutment(cell)


def cell_names(path):
    names = []
    for primitive, parameters in load_grid(path):
        cell, abut = build_point(primitive, parameters)
        names += [cell.name, abut.name]
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", default="tests/cases/primitives.toml")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)

    # Write every cell with its subcircuit
    try:
        points = load_grid(args.grid)
        for number, (primitive, parameters) in enumerate(points, 1):
            cell, abut = build_point(primitive, parameters)
            for item in (cell, abut):
                item.write_gds(out / "gds" / f"{item.name}.gds")
                item.write_spice(out / "spice" / f"{item.name}.spice")
            print(f"built {number}/{len(points)} {cell.name} and {abut.name}", flush=True)
    except (GridError, TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
