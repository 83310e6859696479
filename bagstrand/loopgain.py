"""CSA reset loop gain"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bagstrand import spice

CELL = "csa"
COPY = "csa_loop"
PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

START_HZ = 1e3
STOP_HZ = 1e10
POINTS_PER_DECADE = 40
MIN_DC_GAIN_DB = 20.0
MAX_DC_PHASE_DEG = 90.0

SENSOR = "150f"
LOAD = "200f"
IBIAS = "2.5u"
HOLD = "1G"

PORTS = ("in", "out", "m0", "m1", "rst", "rstb", "rstc", "pre", "inj", "en50", "en500", "ibias", "vdd", "vss")
BREAK = "loop_break"
DRIVER = "loop_from"
LOAD_SIDE = "loop_to"
PROBE = "vprobe"
INJECTOR = "iprobe"


class LoopError(RuntimeError):
    """The bench cannot give a trustworthy loop gain"""


@dataclass(frozen=True)
class Case:
    """One reset state and where its loop is cut"""
    name: str
    prefix: str
    rstc: int
    switches: tuple
    cut: str
    exposed: str | None


# Only the fine path conducts with RSTC low, so its own switch terminal carries the whole loop.
# With RSTC high the fine and coarse paths are in parallel, and a cut in either one leaves the
# other closed around it, so the coarse case cuts the IN side of both switches together.
FINE = Case(name="fine", prefix="", rstc=0, switches=("outs",), cut="outs", exposed="outs")
COARSE = Case(name="coarse", prefix="coarse_", rstc=1, switches=("outs", "outsc"), cut="in", exposed=None)
CASES = (FINE, COARSE)


@dataclass
class Margins:
    dc_gain_db: float
    crossover_hz: float
    pm_deg: float
    gm_db: float | None


def sweep_frequencies():
    decades = math.log10(STOP_HZ / START_HZ)
    count = round(decades * POINTS_PER_DECADE) + 1
    return np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), count)


# Netlist

def positional(tokens):
    """Tokens before the first parameter assignment"""
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index]
    return tokens


def find_subckt(lines, name):
    """Header index, end index and port names of a subcircuit"""
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if start is None and keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            start = index
        elif start is not None and keyword == ".ends":
            ports = [port.lower() for port in positional(lines[start].split())[2:]]
            return start, index, ports
    raise LoopError(f"the netlist holds no complete subcircuit {name}")


def mos(tokens, model):
    """Drain, gate, source and bulk of an instance of model, or None"""
    if not tokens or tokens[0][0].lower() != "x":
        return None
    fixed = positional(tokens)
    if len(fixed) != 6 or fixed[-1].lower() != model:
        return None
    return [node.lower() for node in fixed[1:5]]


def cut_copy(text, case):
    """The amplifier's subcircuit with its reset loop cut, renamed to the copy's name"""
    lines = spice.logical_lines(text)
    start, end, ports = find_subckt(lines, CELL)
    unknown = sorted(set(ports) - set(PORTS))
    missing = sorted(set(PORTS) - set(ports))
    if unknown or missing:
        raise LoopError(f"subcircuit {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    body = []
    switches = holds = 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        pmos = mos(tokens, PMOS)
        nmos = mos(tokens, NMOS)

        # Move the cut terminal of each reset switch onto the new node
        if pmos and any({pmos[0], pmos[2]} == {"in", side} for side in case.switches):
            terminal = 0 if pmos[0] == case.cut else 2
            tokens[terminal + 1] = BREAK
            body.append(" ".join(tokens))
            switches += 1
            continue

        # Hold the coupled gate at the refresh level at DC only. With PRE low the gate has no DC
        # path and ngspice leaves it near 0.2 V, which starves the coupled NMOS. The inductor is a
        # short at DC and resonates with the gate below 10 Hz, far under the sweep.
        if nmos and nmos[1] == "pre":
            body.append(line)
            body.append(f"L{tokens[0]}_hold {nmos[0]} {nmos[2]} {HOLD}")
            holds += 1
            continue
        body.append(line)

    if switches != len(case.switches):
        raise LoopError(f"found {switches} reset switches for the {case.name} cut, expected {len(case.switches)} "
                        f"({PMOS} between in and {' or '.join(case.switches)})")
    if holds == 0:
        raise LoopError(f"found no refresh switch ({NMOS} with its gate on pre)")

    extra = [case.exposed, BREAK] if case.exposed else [BREAK]
    header = f".subckt {COPY} {' '.join(ports + extra)}"
    return ports + extra, "\n".join([header, *body, f".ends {COPY}", ""])


# Deck

def probe_lines(driver, load):
    """Series voltage source and shunt current source of the probe"""
    return [f"{PROBE.upper()} {load} {driver} dc 0 ac 1",
            f"{INJECTOR.upper()} 0 {driver} dc 0 ac 0"]


def probe_vectors(driver, load):
    return f"v({driver})", f"v({load})", f"i({PROBE})"


def control_lines(stem, driver, load):
    """Voltage and current injection runs"""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    names = " ".join(probe_vectors(driver, load))
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            "print all",
            sweep,
            f"wrdata {stem}_voltage.txt {names}",
            f"alter {PROBE} acmag=0",
            f"alter {INJECTOR} acmag=1",
            sweep,
            f"wrdata {stem}_current.txt {names}",
            ".endc"]


def deck(case, mode, header, netlist, copy, ports):
    """Bench deck of one reset state"""
    m0, m1 = mode % 2, mode // 2
    levels = {"rst": 1, "rstb": 0, "rstc": case.rstc, "pre": 0, "m0": m0, "m1": m1,
              "inj": 0, "en50": 0, "en500": 0}
    nodes = {port: port for port in PORTS}
    driver, load = probe_nodes(case)
    if case.exposed:
        nodes[case.exposed] = driver
        nodes[BREAK] = load
    else:
        nodes[BREAK] = driver
    lines = [f"CSA reset loop gain, {case.name} path, mode {mode}",
             f".include {header}",
             f".include {netlist}",
             f".include {copy}",
             "",
             "* Supply and bias",
             "VVDD vdd 0 {vdd}",
             "VVSS vss 0 0",
             f"IBIAS vdd ibias {IBIAS}",
             "",
             "* Reset state and mode code"]
    lines += [f"V{name.upper()} {name} 0 {{vdd*{level}}}" for name, level in levels.items()]
    lines += ["",
              "* Sensor and load",
              f"CSENSOR in 0 {SENSOR}",
              f"CLOAD out 0 {LOAD}",
              "",
              f"XCSA {' '.join(nodes[port] for port in ports)} {COPY}",
              "",
              "* Probe",
              *probe_lines(driver, load),
              "",
              *control_lines(f"loop_{case.name}", driver, load),
              ".end",
              ""]
    return "\n".join(lines)


def probe_nodes(case):
    """Driver and load side of the probe in the deck"""
    return (DRIVER, LOAD_SIDE) if case.exposed else (DRIVER, "in")


# Simulation

def run_ngspice(folder, name):
    """Run one deck in batch mode and fail on any ngspice error"""
    spice.run(folder, name, LoopError)


def read_ac(path, vectors):
    """Frequency and complex vectors from a wrdata file with a line of names"""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    expected = ["frequency"] + [name for vector in vectors for name in (vector, vector)]
    if not lines or [name.lower() for name in lines[0]] != expected:
        raise LoopError(f"{path.name} does not start with the names {' '.join(expected)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path.name} holds a value that is not a number: {error}") from None

    frequencies = sweep_frequencies()
    if data.ndim != 2 or data.shape != (len(frequencies), len(expected)):
        raise LoopError(f"{path.name} holds {data.shape} values, expected {len(frequencies)} rows "
                        f"of {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name} holds a value that is not finite")
    if not np.allclose(data[:, 0], frequencies, rtol=1e-6):
        raise LoopError(f"{path.name} is not the sweep from {START_HZ:g} Hz to {STOP_HZ:g} Hz")
    columns = {vector: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, vector in enumerate(vectors)}
    return data[:, 0], columns


# Loop gain

def loop_gain(driver_v, load_v, wire_i):
    """Double-injection loop gain from the voltage run's probe sides and the current run's wire current"""
    voltage_ratio = -driver_v / load_v
    current_ratio = (1 - wire_i) / wire_i
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def probe_gain(folder, stem, driver, load):
    """Loop gain from the two wrdata files of a probe run"""
    vectors = probe_vectors(driver, load)
    frequency, voltage = read_ac(folder / f"{stem}_voltage.txt", vectors)
    _, current = read_ac(folder / f"{stem}_current.txt", vectors)

    # ngspice counts a source's current into its positive node, which is the load side
    wire = -current[vectors[2]]
    gain = loop_gain(voltage[vectors[0]], voltage[vectors[1]], wire)
    return frequency, gain


def _between(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def margins(frequency, gain):
    """DC gain, unity-gain crossover, phase margin and gain margin"""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)

    # Check the loop is closed and negative
    if magnitude[0] < MIN_DC_GAIN_DB:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.1f} dB, below "
                        f"{MIN_DC_GAIN_DB:g} dB, so the loop is broken")
    if abs(phase[0]) > MAX_DC_PHASE_DEG:
        raise LoopError(f"loop gain phase at {frequency[0]:g} Hz is {phase[0]:.0f} degrees, so the probe "
                        "is reversed or the loop is positive")

    # Take the unity-gain crossing with the least margin
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise LoopError(f"|T| never crosses 1 up to {frequency[-1]:g} Hz "
                        f"(still {magnitude[-1]:.1f} dB there)")
    found = []
    for j in crossings:
        span = log_frequency[j], log_frequency[j + 1]
        at = _between(0.0, magnitude[j], magnitude[j + 1], *span)
        found.append((180 + _between(at, *span, phase[j], phase[j + 1]), 10 ** at))
    pm_deg, crossover_hz = min(found)

    # Read the gain margin where the phase first reaches -180 degrees
    gm_db = None
    below = np.nonzero(phase <= -180)[0]
    if len(below) and below[0] > 0:
        j = below[0] - 1
        span = log_frequency[j], log_frequency[j + 1]
        at = _between(-180.0, phase[j], phase[j + 1], *span)
        gm_db = -_between(at, *span, magnitude[j], magnitude[j + 1])
    return Margins(float(magnitude[0]), float(crossover_hz), float(pm_deg), gm_db)


def figures(case, result):
    """Printed names and values of one reset state"""
    values = [(f"{case.prefix}pm_deg", result.pm_deg),
              (f"{case.prefix}crossover_mhz", result.crossover_hz / 1e6),
              (f"{case.prefix}dc_gain_db", result.dc_gain_db)]
    if result.gm_db is not None:
        values.append((f"{case.prefix}gm_db", result.gm_db))
    return values


def write_table(path, frequency, gain):
    """Loop gain table for plots"""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    rows = ["frequency_hz,gain_db,phase_deg"]
    rows += [f"{f:.6e},{m:.6f},{p:.6f}" for f, m, p in zip(frequency, magnitude, phase)]
    path.write_text("\n".join(rows) + "\n")


# Command

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def bench():
    """Run both reset states and return every figure"""
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    mode_text = setting("SIGNOFF_MODE")
    if mode_text not in ("0", "1", "2", "3"):
        raise LoopError(f"SIGNOFF_MODE is {mode_text}, expected 0, 1, 2 or 3")
    mode = int(mode_text)
    for path in (folder, header, netlist):
        if not path.exists():
            raise LoopError(f"{path} does not exist")
    text = netlist.read_text(errors="replace")
    values = []
    for case in CASES:
        print(f"loopgain: {case.name} path, mode {mode}", file=sys.stderr)
        ports, copy = cut_copy(text, case)
        copy_path = folder / f"{COPY}_{case.name}.spice"
        copy_path.write_text(copy)
        name = f"loop_{case.name}.sp"
        (folder / name).write_text(deck(case, mode, header, netlist, copy_path, ports))
        run_ngspice(folder, name)
        frequency, gain = probe_gain(folder, f"loop_{case.name}", *probe_nodes(case))
        write_table(folder / f"loop_{case.name}.csv", frequency, gain)
        values += figures(case, margins(frequency, gain))
    return values


def main():
    try:
        values = bench()
    except (LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
