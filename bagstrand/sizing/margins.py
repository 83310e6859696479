"""Saturation margins of the cascodes"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from bagstrand import physics, spice

NETLIST = Path("build/xschem/csa.spice")
PORTS = "in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss"
HEADER = re.compile(r"^\.subckt\s+csa\s+" + r"\s+".join(PORTS.split()) + r"\s*$", re.IGNORECASE | re.MULTILINE)
KIT_CELLS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"}
LIMIT = 0.100
MODES = (3, 0)
FRAMES = ("empty", "full")
SETTLING = 2

# Devices in table order, each beside its mirror device
DEVICES = ("MP2", "MP1", "MN2", "MN1", "MKSC", "MKS", "MKNC", "MKN")
SWITCHED = {"MKSC", "MKS", "MKNC", "MKN"}
QUANTITIES = ("vds", "vdss", "ids")
NODES = ("v(out)", "v(in)", "v(xdut.np)", "v(xdut.nn)")

# Phase timing in s
FRAME = 202.2e-9
QUARTER = FRAME / 4
EDGE = 0.5e-9
START = 49e-9
P4_DELAY = 0.3e-9
P4 = 48.0e-9
PRE_WIDTH = 3.0e-9
RST_DELAY = 3.5e-9
RSTC_WIDTH = 16.0e-9
PULSE = 10e-9
STOP = START + (SETTLING + len(FRAMES)) * FRAME

DONE = "margins written"

DECK = Template("""Amplifier saturation margins
$models
.param vdd=$vdd mode=$mode full_charge=$charge
.include $netlist
$cells

* Worst phase timing that the oscillator rows allow
* The frame runs 10% fast and P4 is 5% short of a quarter. Every width is the one at half the
* supply, so each pulse is one edge shorter.
.param frame=${frame}n quarter={frame / 4} edge=${edge}n start=${start}n
.param p4_start={start + 3 * quarter + ${p4_delay}n} p4=${p4}n
.param pre_width=${pre_width}n rst_delay=${rst_delay}n rstc_width=${rstc_width}n

* Hold every node above the solver's floor
.option rshunt=1e14 reltol=1e-5

* Supplies and static inputs
VDD vdd 0 {vdd}
IBIAS vdd ibias 2.5u
VM0 m0 0 {vdd * (mode - 2 * floor(mode / 2))}
VM1 m1 0 {vdd * floor(mode / 2)}

* Reset phases, with RST and PRE asserted until the first frame
* PRE takes the first 3 ns of P4, and RST and RSTC follow 0.5 ns after it falls.
VINIT init 0 PWL(0 {vdd} {start - 1.5n} {vdd} {start - 1n} 0)
VPRE preframe 0 PULSE(0 {vdd} {p4_start} {edge} {edge} {pre_width - edge} {frame})
VRST rstframe 0 PULSE(0 {vdd} {p4_start + rst_delay} {edge} {edge} {p4 - rst_delay - edge} {frame})
VRSTC rstc 0 PULSE(0 {vdd} {p4_start + rst_delay} {edge} {edge} {rstc_width - edge} {frame})
BRST rst 0 v=max(v(rstframe), v(init))
BRSTB rstb 0 v={vdd} - v(rst)
BPRE pre 0 v=max(v(preframe), v(init))

* Sensor: 150 fF and a 10 ns pulse at the start of P2 of the full frame
* Frames: two settling frames and one frame without input, then one at the full input of the mode
CSEN in 0 150f
ISEN 0 in PULSE(0 {full_charge / ${pulse}n} {start + ${full_frame} * frame + quarter} 0.1n 0.1n {${pulse}n - 0.1n})

* Amplifier and its load
XDUT in out m0 m1 rst rstb rstc pre 0 0 0 ibias vdd 0 csa
CLOAD out 0 200f

.control
set num_threads=1
save $vectors
tran 0.1n ${stop}n 0 0.5n

* Write the waveform and the device vectors
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $data $vectors
echo "$done"
.endc
.end
""")


class MarginError(RuntimeError):
    """The margins could not be found"""


@dataclass(frozen=True)
class Instant:
    """One end of the range of OUT and every vector there"""
    out: float
    time: float
    mode: int
    frame: str
    values: dict


@dataclass(frozen=True)
class Result:
    corner: str
    lowest: Instant
    highest: Instant
    kinds: dict
    levels: dict
    reset_lowest: Instant = None


# Compute the margins
def margin(vds, vdss):
    """Saturation margin in V

    The kit's PSP model reports vds and vdss as positive numbers for either
    polarity, even for a device whose drain and source have swapped, so the
    margin cannot show a reversed device. Both are taken by magnitude in case
    another model reports a PMOS negative.
    """
    return abs(vds) - abs(vdss)


def below(value, limit=LIMIT):
    return value < limit


def vector(device, kind, quantity):
    return f"@n.xdut.x{device.lower()}.n{model(kind)}[{quantity}]"


def model(kind):
    return f"sg13_hv_{kind}"


# Read the netlist
def subcircuits(text):
    """Body lines of each subcircuit, by lower-case name"""
    cells, name = {}, None
    for line in spice.logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            cells[name] = [line]
        elif name is not None:
            cells[name].append(line)
            if keyword == ".ends":
                name = None
    return cells


def instance_cell(line):
    """Cell that an X line instantiates"""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def read_netlist(path, cells_path=NETLIST):
    """Amplifier netlist, its device kinds and the cells it takes from the drawn netlist

    A netlist drawn outside xschem may hold the amplifier alone, so every cell it
    instantiates but does not define is taken from the drawn netlist.
    """
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"netlist {path} is missing")
    text = path.read_text()
    if not HEADER.search(text):
        raise MarginError(f"netlist {path} holds no subcircuit csa {PORTS}")
    cells = subcircuits(text)

    # Find the kind of each device
    kinds = {}
    for line in cells["csa"]:
        words = line.split()
        if words and words[0].lower() in {f"x{device.lower()}" for device in DEVICES}:
            instantiated = instance_cell(line)
            if instantiated not in {model("nmos"), model("pmos")}:
                raise MarginError(f"{words[0]} in {path} is a {instantiated}, not a kit MOS device")
            kinds[words[0][1:].upper()] = instantiated.removeprefix("sg13_hv_")
    missing = [device for device in DEVICES if device not in kinds]
    if missing:
        raise MarginError(f"netlist {path} lacks {', '.join(missing)}")

    # Take undefined cells from the drawn netlist
    used = {instance_cell(line) for body in cells.values() for line in body
            if line.split() and line.split()[0][0] in "xX"}
    wanted = sorted(used - set(cells) - KIT_CELLS)
    extra = []
    if wanted:
        cells_path = Path(cells_path)
        if not cells_path.is_file():
            raise MarginError(f"{path} lacks cells {', '.join(wanted)} and {cells_path} is missing")
        drawn = subcircuits(cells_path.read_text())
        absent = [name for name in wanted if name not in drawn]
        if absent:
            raise MarginError(f"neither {path} nor {cells_path} defines {', '.join(absent)}")
        extra = [line for name in wanted for line in drawn[name]]
    return kinds, extra


# Write the decks and read their data
def vectors(kinds):
    return [*NODES, *(vector(device, kinds[device], quantity) for device in DEVICES for quantity in QUANTITIES)]


def deck(where, mode, netlist, kinds, cells):
    def ns(seconds):
        return f"{seconds * 1e9:.6g}"

    return DECK.substitute(
        models="\n".join(spice.model_lines(where, MarginError)), vdd=where.vdd, mode=mode,
        charge=f"{physics.full_charge(mode):.9g}", netlist=Path(netlist).resolve(), cells="\n".join(cells),
        frame=ns(FRAME), edge=ns(EDGE), start=ns(START), p4_delay=ns(P4_DELAY), p4=ns(P4),
        pre_width=ns(PRE_WIDTH), rst_delay=ns(RST_DELAY), rstc_width=ns(RSTC_WIDTH), pulse=ns(PULSE),
        full_frame=SETTLING + FRAMES.index("full"), stop=ns(STOP), vectors=" ".join(vectors(kinds)), data=data_name(mode), done=DONE)


def data_name(mode):
    return f"margins_mode{mode}.txt"


def read_data(path, names):
    """Columns of a wrdata file by name, each checked to be there and finite"""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MarginError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise MarginError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MarginError(f"{path} line {number} has {len(words)} numbers for {len(header)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MarginError(f"{path} line {number} holds a garbled number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MarginError(f"{path} line {number} holds a number that is not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MarginError(f"{path} holds fewer than two samples")
    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in ("time", *names)}
    if np.any(np.diff(columns["time"]) < 0):
        raise MarginError(f"time runs backwards in {path}")
    if columns["time"][-1] < STOP * (1 - 1e-6):
        raise MarginError(f"{path} ends at {columns['time'][-1] * 1e9:.1f} ns, before {STOP * 1e9:.1f} ns")
    return columns


# Find the range of OUT
def frame_start(frame):
    return START + frame * FRAME


def p4_start(frame):
    return frame_start(frame) + 3 * QUARTER + P4_DELAY


def full_window():
    """Start of P2 to the start of P4 of the full frame, before PRE kicks OUT"""
    full = SETTLING + FRAMES.index("full")
    return frame_start(full) + QUARTER, p4_start(full)


def reset_window(frame):
    """Fine reset, from RSTC's fall to the release

    The coarse step's switching edges drive the IK devices through transients of hundreds of
    microamperes, where a saturation margin means nothing, so the range ends where RSTC falls.
    """
    return p4_start(frame) + RST_DELAY + RSTC_WIDTH + EDGE / 2, p4_start(frame) + P4 + EDGE / 2


def extreme(times, trace, window, highest):
    """Time and value of the lowest or highest point of a trace inside a window, ends interpolated"""
    start, stop = window
    inside = (times > start) & (times < stop)
    candidate_times = np.concatenate(([start], times[inside], [stop]))
    candidate_values = np.concatenate(([np.interp(start, times, trace)], trace[inside],
                                       [np.interp(stop, times, trace)]))
    index = int(np.argmax(candidate_values) if highest else np.argmin(candidate_values))
    return float(candidate_times[index]), float(candidate_values[index])


def pick(instants, highest):
    """Highest or lowest of several instants, earliest first on a tie"""
    if not instants:
        raise MarginError("no instant to pick from")
    sign = -1 if highest else 1
    return min(instants, key=lambda instant: (sign * instant.out, instant.time, instant.mode))


def instant(columns, mode, frame, moment, out):
    values = {name: float(np.interp(moment, columns["time"], trace)) for name, trace in columns.items()}
    return Instant(out=out, time=moment, mode=mode, frame=frame, values=values)


def analyse(runs, reset_low=False):
    """Ends of the range of OUT over both modes, and IN at the end of P3 of each frame

    With reset_low, the lowest OUT of the fine reset comes last, the low end for the IK devices, which
    carry no current outside the reset.
    """
    lows, highs, reset_lows, levels = [], [], [], {}
    for mode, columns in runs.items():
        times, out = columns["time"], columns["v(out)"]
        moment, value = extreme(times, out, full_window(), highest=False)
        lows.append(instant(columns, mode, "full", moment, value))
        for frame, name in enumerate(FRAMES, start=SETTLING):
            moment, value = extreme(times, out, reset_window(frame), highest=True)
            highs.append(instant(columns, mode, name, moment, value))
            moment, value = extreme(times, out, reset_window(frame), highest=False)
            reset_lows.append(instant(columns, mode, name, moment, value))
        levels[mode] = tuple(float(np.interp(p4_start(frame), times, columns["v(in)"]))
                             for frame in range(SETTLING, SETTLING + len(FRAMES)))
    ends = (pick(lows, highest=False), pick(highs, highest=True), levels)
    return (*ends, pick(reset_lows, highest=False)) if reset_low else ends


# Run the corners
def run_corner(where, netlist, folder, kinds, cells):
    """Both modes at one corner in one folder"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = {}
    for mode in MODES:
        name = f"margins_mode{mode}.sp"
        (folder / data_name(mode)).unlink(missing_ok=True)
        (folder / name).write_text(deck(where, mode, netlist, kinds, cells))
        spice.run(folder, name, MarginError, done=DONE, where=f"{where.name} in mode {mode}")
        runs[mode] = read_data(folder / data_name(mode), vectors(kinds))
    lowest, highest, levels, reset_lowest = analyse(runs, reset_low=True)
    return Result(corner=where.name, lowest=lowest, highest=highest, kinds=kinds, levels=levels,
                  reset_lowest=reset_lowest)


def run_corners(netlist=NETLIST, folder=Path("build/sizing/margins"), corners=None, report=print):
    """One thread per corner, as many at once as the affinity allows"""
    corners = tuple(corners or spice.CORNERS)
    kinds, cells = read_netlist(netlist)
    workers = max(1, min(len(os.sched_getaffinity(0)), len(corners)))

    def one(where):
        start = time.monotonic()
        result = run_corner(where, netlist, Path(folder) / where.name, kinds, cells)
        report(f"  {where.name:9s} margins done in {time.monotonic() - start:.1f} s")
        return result

    with ThreadPoolExecutor(workers) as pool:
        return {result.corner: result for result in pool.map(one, corners)}


# Print the tables
def cell(value, width, style):
    if isinstance(value, str):
        return f"{value:>{width}}"
    if value is None or not math.isfinite(value):
        raise MarginError(f"a table holds {value!r} where a number belongs")
    return f"{value:>{width}{style}}"


def table(title, columns, rows):
    """Fixed-width table, columns as (header, width, format)"""
    lines = ["", title]
    lines.append("  ".join(f"{header:>{width}}" for header, width, _ in columns))
    lines.append("  ".join("-" * width for _, width, _ in columns))
    for row in rows:
        cells = (cell(value, width, style) for (_, width, style), value in zip(columns, row, strict=True))
        lines.append("  ".join(cells))
    return "\n".join(lines)


def device_cells(result, device, end):
    kind = result.kinds[device]
    values = end.values
    vds = values[vector(device, kind, "vds")]
    vdss = values[vector(device, kind, "vdss")]
    value = margin(vds, vdss)
    return [abs(vds), abs(vdss), abs(values[vector(device, kind, "ids")]) * 1e6, value * 1e3,
            "*" if below(value) else ""]


def tables(results):
    """OUT range, IN before P4 and the margins at every corner"""
    rows = []
    for name, result in results.items():
        low, high = result.lowest, result.highest
        rows.append((name, low.out, low.mode, low.time * 1e9, high.out, high.mode, high.frame, high.time * 1e9))
    ranges = table("Range of OUT: lowest full-scale OUT and highest OUT while RST is asserted", [
        ("corner", 9, ""), ("low V", 6, ".3f"), ("mode", 4, "d"), ("at ns", 6, ".1f"),
        ("high V", 6, ".3f"), ("mode", 4, "d"), ("frame", 5, ""), ("at ns", 6, ".1f")], rows)

    rows = []
    for name, result in results.items():
        for mode in MODES:
            empty, full = result.levels[mode]
            rows.append((name, mode, empty, full, (full - empty) * 1e3))
    levels = table("IN at the end of P3, as the P4 edge starts", [
        ("corner", 9, ""), ("mode", 4, "d"), ("empty V", 7, ".4f"), ("full V", 7, ".4f"),
        ("full - empty mV", 15, ".2f")], rows)

    rows = []
    for name, result in results.items():
        for device in DEVICES:
            low = result.reset_lowest if device in SWITCHED and result.reset_lowest else result.lowest
            rows.append((name, device, result.kinds[device], *device_cells(result, device, low),
                         *device_cells(result, device, result.highest)))
    side = [("|Vds| V", 7, ".3f"), ("Vdsat V", 7, ".3f"), ("Id uA", 7, ".1f"), ("margin mV", 9, ".1f"), ("", 1, "")]
    columns = [("corner", 9, ""), ("device", 6, ""), ("kind", 4, ""), *side, *side]
    saturation = table(f"Saturation margins at the lowest OUT (left, for the IK devices the lowest OUT of the "
                       f"fine reset) and the highest OUT (right), "
                    f"* marks a margin below {LIMIT * 1e3:.0f} mV", columns, rows)
    return "\n".join([ranges, levels, saturation])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST), help="amplifier netlist")
    parser.add_argument("--out", default="build/sizing", help="folder that holds the margins run folders")
    parser.add_argument("--corner", action="append", choices=[where.name for where in spice.CORNERS],
                        help="corner to run, every corner when not given")
    args = parser.parse_args(argv)
    corners = [spice.corner(name) for name in args.corner] if args.corner else None
    try:
        results = run_corners(args.netlist, Path(args.out) / "margins", corners)
        print(tables(results))
    except MarginError as error:
        print(f"margins failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
