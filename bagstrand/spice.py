"""ngspice runs with the kit's models"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
SPICEINIT = Path("libs.tech", "ngspice", ".spiceinit")
FAILURE = re.compile(r"^\s*error\b|simulation interrupted|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
TAIL = 12


class SpiceError(RuntimeError):
    """ngspice could not run a deck or the kit is missing"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


# Corners of the amplifier
CORNERS = (
    Corner("typ", "tt", 3.3, 27, "typ", "typ"),
    Corner("slow_hot", "ss", 3.135, 85, "wcs", "wcs"),
    Corner("fast_cold", "ff", 3.465, -20, "bcs", "bcs"),
    Corner("ss_cold", "ss", 3.135, -20, "wcs", "wcs"),
    Corner("ff_hot", "ff", 3.135, 85, "bcs", "bcs"),
)


def corner(name):
    for entry in CORNERS:
        if entry.name == name:
            return entry
    raise KeyError(f"unknown corner {name!r}, known: {', '.join(c.name for c in CORNERS)}")


def kit_folder(error=SpiceError):
    """The kit's folder under PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    folder = Path(root, KIT)
    if not folder.is_dir():
        raise error(f"PDK_ROOT holds no {KIT} at {folder}")
    return folder


def model_lines(where, error=SpiceError):
    """Library and temperature lines of one corner"""
    models = kit_folder(error) / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise error(f"the kit's models are missing under {models}")
    return [
        f".lib {models / 'cornerMOShv.lib'} mos_{where.process}",
        f".lib {models / 'cornerCAP.lib'} cap_{where.cap}",
        f".lib {models / 'cornerRES.lib'} res_{where.res}",
        f".temp {where.temp}",
    ]


def run(folder, deck, error=SpiceError, done=None, where=None):
    """Run one deck in batch on one thread in its folder and return what it printed

    The run fails on a non-zero exit, on any error line, and, where done is
    given, when the deck never printed that text. where names the corner in the message.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise error("ngspice is not on the path")
    folder = Path(folder)
    spiceinit = kit_folder(error) / SPICEINIT
    if not spiceinit.is_file():
        raise error(f"kit file {spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")

    # Load the kit's OSDI models
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log) or (done is not None and done not in result.stdout):
        tail = "\n".join(log.strip().splitlines()[-TAIL:])
        at = f" at {where}" if where else ""
        raise error(f"ngspice failed{at} on {folder / deck} with status {result.returncode}:\n{tail}")
    return log


def figures(text):
    """Values that a deck printed as name = number, by lower-case name"""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def logical_lines(text):
    """Netlist lines with every continuation joined"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {raw[1:].strip()}"
        else:
            lines.append(raw.rstrip())
    return lines
