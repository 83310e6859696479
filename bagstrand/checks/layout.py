"""Layout reading for the checks"""

import math
from pathlib import Path

import klayout.db as kdb

from bagstrand import tech as techmodule


class LayoutError(RuntimeError):
    """The layout cannot be checked"""

    def __init__(self, path, cause):
        super().__init__(f"{path}: {cause}")
        self.path = str(path)
        self.cause = cause


class UnreadableError(LayoutError):
    """The file is missing or is not a layout"""


def read(path):
    """The layout and its one top cell, which must hold shapes"""
    path = Path(path)
    if not path.is_file():
        raise UnreadableError(path, "no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableError(path, f"not a readable layout ({error})") from error

    # Find the one top cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(path, "no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(path, f"{len(tops)} top cells ({names}) where one is expected")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(path, f"no shapes in top cell {top.name}")

    # Offsets are counted in database units, read as nm
    if not math.isclose(layout.dbu, techmodule.DBU):
        raise LayoutError(path, f"database unit of {layout.dbu} um where {techmodule.DBU} um is expected")
    return layout, top


def report(jobs):
    """Run each (path, job), print its pass or fail line, and give the exit code

    A job returns (passed, text). The code is 2 if any file cannot be read, else 1 if any fails.
    """
    status = 0
    for path, job in jobs:
        try:
            passed, text = job()
        except UnreadableError as error:
            passed, text, status = False, error.cause, 2
        except LayoutError as error:
            passed, text = False, error.cause
        print(f"{'pass' if passed else 'fail'} {path}: {text}")
        if not passed:
            status = max(status, 1)
    return status
