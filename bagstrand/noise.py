"""CSA noise run"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from bagstrand import physics, spice, weighting

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "studies"
TEMPLATE = "csa_noise.sp"
CONFIGURATION = ROOT / "signoff" / "csa.toml"
NETLIST = ROOT / "build" / "xschem" / "csa.spice"
RUNS = ROOT / "build" / "noise"
SUBCIRCUIT = "csa"

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

SENSOR = 150e-15
LOAD = 200e-15
IBIAS = 2.5e-6
BRANCH = 35e-6
TAU = weighting.TAU
SPOT = 10e6
FLAT = 1e6
BAND = (1e6, 100e6)
SWEEP = (1e3, 1e9)
POINTS = 40

EDGE = 0.5e-9
STEP = 0.1e-9
TIME_STEP = 0.5e-9
LAST = 2e-9
KICK_CHARGE = 10e-15
KICK_READ = 0.2e-9
PULSE = 10e-9
SIGNAL_STEP = 0.1e6
FRAME_FIGURES = ["offset_v", "in_p1", "out_p1", "gate_p1", "branch_p1_ua", "branch_p3_ua", "reset_in_v",
                 "reset_out_v", "cds_plain_v", "cds_kick_v", "gate_step_v"]

LEVEL_TOLERANCE = 0.01
BRANCH_TOLERANCE = 0.1
INPUT_SHARE = 0.6
COMBINATION_TOLERANCE = 0.2
LISTED_SHARE = 0.0005

HOLDS = ("reset", "p1")
SOURCES = (("channel", ("idid", "ididedge")), ("induced gate", ("igig",)), ("gate resistance", ("rgate",)),
           ("flicker", ("flicker",)))

NAME_STARTS = ("frequency", "onoise_", "inoise_", "v(", "i(")


class NoiseError(RuntimeError):
    """The noise run cannot give a figure"""


CORNERS = {corner.name: corner for corner in spice.CORNERS}


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: list

    def line(self):
        return " ".join([self.name, *self.nodes, self.cell, *self.parameters])


@dataclass
class Roles:
    """Devices and nodes of the amplifier that the benches must reach"""
    pmos: Instance
    nmos: Instance
    coupling: Instance
    gate: str
    refresh: str
    fine: str
    names: dict


def is_call(line):
    return line.strip()[:1] in ("x", "X")


def parse_instance(line):
    """Subcircuit call split into nodes, cell and parameters"""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    return Instance(positional[0], positional[1:-1], positional[-1], parameters)


def read_amplifier(path):
    """Lines before, inside and after the amplifier subcircuit"""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"the schematic netlist {path} is missing")
    lines = spice.logical_lines(path.read_text())
    start = end = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", SUBCIRCUIT]:
            start = number
        elif start is not None and end is None and words[:1] == [".ends"]:
            end = number
    if start is None or end is None:
        raise NoiseError(f"{path} holds no complete subcircuit {SUBCIRCUIT}")
    return lines[:start], lines[start], lines[start + 1:end], lines[end:]


def find_roles(body):
    """Input devices, coupling capacitor and their nodes, found by connection"""
    instances = [parse_instance(line) for line in body if is_call(line)]

    def only(found, what):
        if len(found) != 1:
            raise NoiseError(f"the schematic has {len(found)} {what}, expected one")
        return found[0]

    def other(device, node):
        terminals = (device.nodes[0], device.nodes[2]) if len(device.nodes) == 4 else device.nodes
        return next(terminal for terminal in terminals if terminal != node)

    pmos = only([device for device in instances if device.cell == "sg13_hv_pmos"
                 and device.nodes[1] == "in" and device.nodes[2] == "vdd"],
                "PMOS with its gate on in and its source on vdd")
    gates = {device.nodes[1]: device for device in instances if device.cell == "sg13_hv_nmos"}
    coupling = only([device for device in instances if device.cell == "cap_cmim" and "in" in device.nodes
                     and other(device, "in") in gates], "MIM capacitors from in to an NMOS gate")
    gate = other(coupling, "in")
    refresh = only([device for device in instances if device.nodes[1] == "pre" and gate in device.nodes],
                   f"refresh switches on {gate}")
    fine = only([device for device in instances if device.nodes[1] == "rstb" and "in" in device.nodes],
                "fine reset switches on in")
    return Roles(pmos, gates[gate], coupling, gate, other(refresh, gate), other(fine, "in"),
                 {device.name.lower(): device.name for device in instances})


def probe_copy(path):
    """Netlist text with the amplifier's own input split from IN and its coupled gate on ports"""
    before, header, body, after = read_amplifier(path)
    roles = find_roles(body)
    copied = []
    for line in body:
        if is_call(line):
            device = parse_instance(line)
            if device.name == roles.pmos.name:
                device.nodes[1] = "amp_in"
                line = device.line()
            elif device.name == roles.coupling.name:
                device.nodes = ["amp_in" if node == "in" else node for node in device.nodes]
                line = device.line()
        copied.append(line)
    header = f"{header} amp_in {roles.gate} {roles.refresh}"
    return "\n".join([*before, header, *copied, *after, ""]), roles


def corner_lines(corner):
    return spice.model_lines(corner, NoiseError)


def run_ngspice(deck, folder, name):
    """Run one deck in batch in its folder and return what it printed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    return spice.run(folder, f"{name}.sp", NoiseError)


def read_figures(text, names):
    """Values printed as name = number"""
    values = spice.figures(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"ngspice printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def header_names(line):
    """Vector names of a wrdata header

    The kit's rppd names its noise sources with spaces ("nr1_body 1/f noise"), so a word that does not
    start a vector name belongs to the name before it.
    """
    names = []
    for word in line.lower().split():
        if names and not word.startswith(NAME_STARTS):
            names[-1] += " " + word
        else:
            names.append(word)
    return names


def read_columns(path, complex_values):
    """Columns of a wrdata file by lower-case name"""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    names = header_names(lines[0])
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise NoiseError(f"{path} is not a table of {len(names)} columns")
    columns = {"frequency": data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if complex_values:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
            continue

        # Add repeated noise sources in power
        # PSP names its channel and edge flicker sources alike.
        if name in columns and name != "frequency":
            columns[name] = np.hypot(columns[name], data[:, index])
        elif name != "frequency":
            columns[name] = data[:, index]
        index += 1
    return columns


def at(frequency, values, point):
    """Value at one frequency, interpolated on the log axis"""
    if np.iscomplexobj(values):
        return at(frequency, values.real, point) + 1j * at(frequency, values.imag, point)
    return float(np.interp(math.log(point), np.log(frequency), values))


def band_power(frequency, density, band=BAND):
    """Power of a density in V/sqrt(Hz) over the band, integrated on the log axis"""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    logs = np.log(frequency[inside])
    values = density[inside] ** 2 * frequency[inside]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(logs)))


@dataclass
class Referral:
    """Output noise referred to IN both ways at one frequency"""
    frequency: float
    output: float
    charge_gain: float
    flat_gain: float
    series_gain: float
    total: float
    amplifier: float

    @property
    def charge_noise(self):
        return self.output / self.charge_gain

    @property
    def charge_en(self):
        return self.charge_noise / self.total

    @property
    def series_en(self):
        return self.output / self.series_gain

    @property
    def ratio(self):
        return self.series_en / self.charge_en

    @property
    def expected_ratio(self):
        return self.total / (self.total - self.amplifier)

    @property
    def feedback(self):
        return 1 / self.flat_gain

    def charge_en_of(self, output):
        """Series noise at IN that gives an output density"""
        return output / self.charge_gain / self.total


def refer(folder, point=SPOT):
    """Referral of the output noise of one bench run"""
    folder = Path(folder)
    spectrum = read_columns(folder / "spectrum.txt", False)
    charge = read_columns(folder / "charge.txt", True)
    series = read_columns(folder / "series.txt", True)
    held = read_columns(folder / "held.txt", True)
    omega = 2 * math.pi * point

    # Refer to charge at IN
    # A charge q at IN is the current j w q, so the output per unit charge is
    # |v(out)/i_in| w and the noise charge is q_n = v_n,out / (|v(out)/i_in| w).
    # A series source e_n in front of all of Ct moves Ct e_n of charge, so
    # e_n = q_n / Ct = v_n,out / (|v(out)/i_in| w Ct).
    charge_gain = abs(at(charge["frequency"], charge["v(out)"], point)) * omega
    flat_gain = abs(at(charge["frequency"], charge["v(out)"], FLAT)) * 2 * math.pi * FLAT

    # Refer through a series source past Ca
    # This divides by the voltage gain (Ct - Ca)/Cf and reads Ct/(Ct - Ca) high.
    series_gain = abs(at(series["frequency"], series["v(out)"], point))

    # Read Ct and Ca with OUT held
    # With OUT on 1 F, IN sees Ct to ground, and the current that leaves IN
    # through the series source is the one into Ca.
    inside = at(held["frequency"], held["v(in)"], point)
    total = (1 / inside).imag / omega
    amplifier = (-at(held["frequency"], held["i(vseries)"], point) / inside).imag / omega
    if not 0 < amplifier < total:
        raise NoiseError(f"input capacitances out of order, Ct = {total * 1e15:.4g} fF and "
                         f"Ca = {amplifier * 1e15:.4g} fF")

    output = at(spectrum["frequency"], spectrum["onoise_spectrum"], point)
    return Referral(point, output, charge_gain, flat_gain, series_gain, total, amplifier)


def generators(spectrum):
    """Names of the generators' own totals, without their sources"""
    # ngspice lists every generator and then each of its sources under the
    # generator's name and a suffix, and underscores also occur inside names.
    names = [name[len("onoise_"):] for name in spectrum
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    return [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]


def instance_of(generator, top):
    """Instance of the amplifier that holds a generator"""
    path = generator.split(".")
    return path[2] if len(path) > 3 and path[1] == top else generator


def device_noise(folder, band=BAND, point=SPOT):
    """Output noise power over the band and density at one frequency, by amplifier instance"""
    spectrum = read_columns(Path(folder) / "spectrum.txt", False)
    frequency = spectrum["frequency"]
    powers, spots = {}, {}
    for generator in generators(spectrum):
        instance = instance_of(generator, "xcsa")
        density = spectrum["onoise_" + generator]
        powers[instance] = powers.get(instance, 0.0) + band_power(frequency, density, band)
        spots[instance] = spots.get(instance, 0.0) + at(frequency, density ** 2, point)
    total_power = band_power(frequency, spectrum["onoise_spectrum"], band)
    total_spot = at(frequency, spectrum["onoise_spectrum"] ** 2, point)
    return powers, spots, total_power, total_spot


def source_densities(path, prefix, point=SPOT):
    """Output density of one device's noise sources by kind at one frequency"""
    spectrum = read_columns(path, False)
    frequency = spectrum["frequency"]
    found = {name[len(prefix) + 1:]: at(frequency, values ** 2, point)
             for name, values in spectrum.items() if name.startswith(prefix + "_")}
    if not found:
        raise NoiseError(f"{path} holds no source of {prefix}")
    kinds = {}
    for kind, suffixes in SOURCES:
        kinds[kind] = math.sqrt(sum(found.pop(suffix, 0.0) for suffix in suffixes))
    kinds["other"] = math.sqrt(sum(found.values()))
    kinds["total"] = at(frequency, spectrum[prefix] ** 2, point) ** 0.5
    return kinds


def mode_levels(mode, supply):
    return (supply if mode & 1 else 0), (supply if mode & 2 else 0)


def frame_deck(copy, models, supply, mode, roles, photons=0):
    """One frame from the refresh on, run plain and with a charge kick on the coupled gate

    The run starts at the start of P4 from an operating point with PRE and RST held, as after
    power-up, and follows the worst phase timing of the transient benches. The kicked run puts a
    known charge on the coupled gate as the refresh switch opens, so the difference between the two
    runs is what the reset loop leaves of a refresh error, and the step on the gate gives the
    capacitance that the switch samples.
    """
    m0, m1 = mode_levels(mode, supply)
    branch = f"@n.xcsa.{roles.pmos.name.lower()}.nsg13_hv_pmos[ids]"
    timing = FrameTiming()
    charge = photons * physics.photon_charge(physics.mode_energy(mode))
    kick = KICK_CHARGE / timing.kick_area
    sensor = []
    if photons:
        start = timing.p2_rise
        sensor = [f"VWINDOW window 0 PWL(0 0 {start:.6g} 0 {start + 0.1e-9:.6g} 1 "
                  f"{start + 9.9e-9:.6g} 1 {start + 10e-9:.6g} 0)",
                  f"BSENSOR 0 in i=v(window) * {charge / 10e-9:.6g}"]
    saved = f"v(in) v(out) v(gate) v(xcsa.{roles.fine}) {branch}"
    return "\n".join([
        "CSA frame for the P1 levels and the refresh error",
        "",
        "* Load corner models",
        *models,
        f".include {copy}",
        "",
        "* Supply, bias and mode",
        f"VDD vdd 0 {supply}",
        f"IBIAS vdd ibias {IBIAS}",
        f"VM0 m0 0 {m0}",
        f"VM1 m1 0 {m1}",
        "VINJ inj 0 0",
        "VEN50 en50 0 0",
        "VEN500 en500 0 0",
        "",
        "* Drive P4 from PRE and RST held, then the next frame's P1 to P3",
        timing.held("VPRE", "pre", supply, timing.pre_fall, True),
        timing.held("VRST", "rst", supply, timing.release, True),
        timing.held("VRSTB", "rstb", supply, timing.release, False),
        timing.pulse("VRSTC", "rstc", supply, timing.rst_rise, timing.rstc_fall),
        "",
        "* Place the amplifier with its sensor and load",
        "XCSA in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd 0 amp_in gate refresh csa",
        "VJOIN amp_in in 0",
        f"CSENSOR in 0 {SENSOR}",
        f"CLOAD out 0 {LOAD}",
        *sensor,
        "",
        "* Kick the coupled gate as PRE opens",
        f"VKICKSHAPE kickshape 0 PWL({timing.kick_points()})",
        "VKICKSCALE kickscale 0 0",
        f"BKICK 0 gate i=v(kickshape) * v(kickscale) * {kick:.6g}",
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {STEP:g} {timing.stop:g} 0 {TIME_STEP:g}",
        *stopped_check(timing.stop),
        "",
        "* Read the levels in reset and over P1",
        f"meas tran diode_v avg v(xcsa.{roles.fine}) from={timing.settled:g} to={timing.release:g}",
        f"meas tran reset_in_v avg v(in) from={timing.settled:g} to={timing.release:g}",
        f"meas tran reset_out_v avg v(out) from={timing.settled:g} to={timing.release:g}",
        f"meas tran in_p1 avg v(in) from={timing.p1[0]:g} to={timing.p1[1]:g}",
        f"meas tran out_p1 avg v(out) from={timing.p1[0]:g} to={timing.p1[1]:g}",
        f"meas tran gate_p1 avg v(gate) from={timing.p1[0]:g} to={timing.p1[1]:g}",
        f"meas tran branch_p1 avg {branch} from={timing.p1[0]:g} to={timing.p1[1]:g}",
        f"meas tran out_p3 avg v(out) from={timing.p3[0]:g} to={timing.p3[1]:g}",
        f"meas tran branch_p3 avg {branch} from={timing.p3[0]:g} to={timing.p3[1]:g}",
        f"meas tran gate_plain find v(gate) at={timing.kick_read:g}",
        "let offset_v = diode_v - reset_out_v",
        "let branch_p1_ua = abs(branch_p1) * 1e6",
        "let branch_p3_ua = abs(branch_p3) * 1e6",
        "let cds_plain_v = out_p1 - out_p3",
        "",
        "* Repeat with the kick",
        "alter VKICKSCALE dc = 1",
        f"tran {STEP:g} {timing.stop:g} 0 {TIME_STEP:g}",
        *stopped_check(timing.stop),
        f"meas tran kick_p1 avg v(out) from={timing.p1[0]:g} to={timing.p1[1]:g}",
        f"meas tran kick_p3 avg v(out) from={timing.p3[0]:g} to={timing.p3[1]:g}",
        f"meas tran gate_kicked find v(gate) at={timing.kick_read:g}",
        "let cds_kick_v = kick_p1 - kick_p3",
        "let gate_step_v = gate_kicked - tran1.gate_plain",
        "",
        "* Print both runs' figures from the kicked run's plot",
        *[f"let {name} = tran1.{name}" for name in FRAME_FIGURES[:9]],
        f"print {' '.join(FRAME_FIGURES)}",
        ".endc",
        ".end",
        "",
    ])


def stopped_check(end):
    """Control lines that stop on an aborted transient"""
    return [
        "let last = time[length(time) - 1]",
        f"if last < {end * (1 - 1e-6):g}",
        "  echo \"ERROR transient stopped at $&last s\"",
        "  quit 1",
        "end",
    ]


@dataclass(frozen=True)
class FrameTiming:
    """Worst phase timing of the transient benches, from the start of P4"""
    frame: float = 202.2e-9
    p4: float = 48.0e-9
    pre_width: float = 3.0e-9
    rst_delay: float = 3.5e-9
    rstc_width: float = 16.0e-9
    edge: float = EDGE

    @property
    def quarter(self):
        return self.frame / 4

    @property
    def pre_fall(self):
        return self.pre_width

    @property
    def rst_rise(self):
        return self.rst_delay

    @property
    def rstc_fall(self):
        return self.rst_delay + self.rstc_width

    @property
    def release(self):
        return self.p4

    @property
    def settled(self):
        return self.p4 - LAST

    @property
    def p1_rise(self):
        # P4 starts 151.95 ns into the bench frame, and the next frame's P1 at 202.2 ns
        return self.frame - (3 * self.quarter + 0.3e-9)

    @property
    def p2_rise(self):
        return self.p1_rise + self.quarter

    @property
    def p1(self):
        return (self.p1_rise + self.edge, self.p1_rise + self.quarter - 1e-9)

    @property
    def p3(self):
        start = self.p1_rise + 2 * self.quarter
        return (start + self.edge, start + self.quarter - 1e-9)

    @property
    def stop(self):
        return self.p3[1] + 0.2e-9

    @property
    def kick_start(self):
        return self.pre_fall + self.edge

    @property
    def kick_read(self):
        return self.kick_start + KICK_READ

    @property
    def kick_area(self):
        """Seconds of the unit kick shape, rise and fall of 20 ps around 60 ps flat"""
        return 80e-12

    def kick_points(self):
        start = self.kick_start
        points = [(0, 0), (start, 0), (start + 20e-12, 1), (start + 80e-12, 1), (start + 100e-12, 0)]
        return " ".join(f"{time:.6g} {level:g}" for time, level in points)

    def held(self, name, node, supply, fall, asserted):
        """Phase held from the operating point until fall"""
        start, end = (supply, 0) if asserted else (0, supply)
        points = [(0, start), (fall, start), (fall + self.edge, end)]
        return f"{name} {node} 0 pwl({' '.join(f'{time:.6g} {level:.6g}' for time, level in points)})"

    def pulse(self, name, node, supply, rise, fall):
        """Phase that rises at rise and falls at fall"""
        points = [(0, 0), (rise, 0), (rise + self.edge, supply), (fall, supply), (fall + self.edge, 0)]
        return f"{name} {node} 0 pwl({' '.join(f'{time:.6g} {level:.6g}' for time, level in points)})"


def device_deck(models, supply, device, drain, polarity):
    """One input device at the branch current with its drain held, referred to its gate"""
    source = supply if polarity == "pmos" else 0
    current = BRANCH if polarity == "pmos" else -BRANCH
    sweep = (supply - 1.5, supply - 0.2) if polarity == "pmos" else (0.2, 1.5)
    return "\n".join([
        f"Input {polarity.upper()} alone",
        "",
        "* Load corner models",
        *models,
        "",
        "* Hold source and drain",
        f"VSOURCE source 0 {source}",
        f"VDRAIN drain 0 {drain:.6f}",
        f"XDEVICE drain gate source source {device.cell} {' '.join(device.parameters)}",
        "VGATE gate 0 dc 0 ac 1",
        "",
        "* Read the drain current as a voltage",
        "HSENSE sense 0 VDRAIN 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Set the branch current",
        f"dc VGATE {sweep[0]:.4g} {sweep[1]:.4g} 0.5m",
        f"meas dc gate_v find v(gate) when i(VDRAIN)={current:g}",
        "alter VGATE dc = gate_v",
        "op",
        "let device_ua = abs(i(VDRAIN)) * 1e6",
        f"let device_gm_ms = @n.xdevice.n{device.cell}[gm] * 1e3",
        "print device_ua device_gm_ms",
        "",
        "* Refer the drain noise to the gate",
        f"noise v(sense) VGATE dec {POINTS} {SWEEP[0]:g} {SWEEP[1]:g} 1",
        "setplot noise1",
        f"wrdata {polarity}.txt all",
        ".endc",
        ".end",
        "",
    ])


def template_environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def bench_values(**values):
    """Template values that every bench of the template shares"""
    return dict(sensor=SENSOR, load=LOAD, points=POINTS, start=f"{SWEEP[0]:g}", stop=f"{SWEEP[1]:g}", **values)


# Weighting of the CDS

def cds_response(frequency, tau=TAU):
    """Transform of the CDS weighting, the P1 mean minus the P3 mean, with P1 from 0 to tau"""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    phase = 1j * omega * tau
    small = np.abs(phase) < 1e-9
    safe = np.where(small, 1.0, phase)
    mean = np.where(small, 1.0, (1 - np.exp(-safe)) / safe)
    return mean * (1 - np.exp(-2 * phase))


def pulse_response(frequency, width=PULSE):
    """Transform of a unit charge spread evenly over the sensor pulse"""
    phase = 2j * np.pi * np.asarray(frequency, dtype=float) * width
    small = np.abs(phase) < 1e-9
    safe = np.where(small, 1.0, phase)
    return np.where(small, 1.0, (1 - np.exp(-safe)) / safe)


def signal_per_charge(frequency, transfer, tau=TAU, width=PULSE, arrival=None, step=SIGNAL_STEP):
    """CDS amplitude of a unit charge at IN from the transfer v(out)/i(in), in V/C

    The charge arrives as the sensor pulse at the start of P2, tau after P1 starts, unless arrival
    gives another time, and a width of zero makes it a step of charge. The transfer
    times j w is the flat charge gain, smooth on the log axis, so it is interpolated there onto a
    linear grid fine enough for the weighting's phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the charge transfer needs two or more rising frequencies")
    if not np.all(np.isfinite(transfer)):
        raise NoiseError("the charge transfer holds a value that is not finite")
    if frequency[0] > 0.01 / tau or frequency[-1] < 20 / tau:
        raise NoiseError(f"the charge transfer from {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                         f"{0.01 / tau:g} to {20 / tau:g} Hz")
    gain = transfer * 2j * np.pi * frequency
    grid = np.arange(step / 2, frequency[-1], step)
    logs = np.log(np.clip(grid, frequency[0], None))
    flat = (np.interp(logs, np.log(frequency), gain.real) + 1j * np.interp(logs, np.log(frequency), gain.imag))

    # Integrate over positive frequencies
    # The output is the flat gain over j w times the charge's transform, and the CDS is its inner
    # product with the weighting.
    omega = 2 * np.pi * grid
    arrival = tau if arrival is None else arrival
    charge = pulse_response(grid, width) * np.exp(-1j * omega * arrival)
    weight = np.conj(cds_response(grid, tau)) / (1j * omega)
    return float(2 * np.sum((flat * charge * weight).real) * step)


def loop_time_constant(frequency, transfer, flat=FLAT):
    """Time constant of the integrating loop from the -3 dB point of the flat charge gain"""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(transfer) * 2 * np.pi * frequency)
    reference = at(frequency, gain, flat)
    above = frequency > flat
    low = np.nonzero(above & (gain < reference / math.sqrt(2)))[0]
    if not len(low):
        raise NoiseError(f"the charge gain stays within 3 dB of its {flat / 1e6:g} MHz value up to "
                         f"{frequency[-1]:g} Hz")
    index = low[0]
    edge = np.interp(math.log(reference / math.sqrt(2)), [math.log(gain[index]), math.log(gain[index - 1])],
                     [math.log(frequency[index]), math.log(frequency[index - 1])])
    return 1 / (2 * math.pi * math.exp(edge))


def kept_fraction(loop, tau=TAU):
    """Share of a step at the release that the CDS keeps when OUT follows it with the loop's time constant"""
    if not loop > 0:
        raise NoiseError(f"the loop time constant is {loop:g} s")
    return loop / tau * (1 - math.exp(-tau / loop))


@dataclass
class Result:
    corner: str
    mode: int
    hold: str
    roles: Roles
    frame: dict
    point: dict
    referral: Referral
    coupling: float
    powers: dict
    spots: dict
    total_power: float
    total_spot: float
    temperature: float
    signal: float
    released: float
    loop: float
    output: float
    weighted: dict
    sources: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return {"pmos": self.roles.pmos.name.lower(), "nmos": self.roles.nmos.name.lower()}

    def name(self, instance):
        return self.roles.names.get(instance, instance)

    @property
    def input_share(self):
        return sum(self.powers.get(name, 0.0) for name in self.inputs.values()) / self.total_power

    @property
    def input_en(self):
        """Series noise of the two input devices alone, referred to charge at IN"""
        density = math.sqrt(sum(self.spots.get(name, 0.0) for name in self.inputs.values()))
        return self.referral.charge_en_of(density)

    @property
    def transconductance(self):
        """Input transconductance of the single devices through the coupling ratio"""
        return self.devices["pmos"]["gm"] + self.coupling * self.devices["nmos"]["gm"]

    @property
    def combined_en(self):
        """Both devices' own gate noise, each weighted by its drain current noise"""
        # Weight the NMOS by its own gm
        # Its drain noise is its gate noise times gm_n, and the coupling ratio
        # scales only the signal that reaches its gate.
        pmos, nmos = self.devices["pmos"], self.devices["nmos"]
        return math.hypot(pmos["en"] * pmos["gm"], nmos["en"] * nmos["gm"]) / self.transconductance

    @property
    def electrons_per_photon(self):
        return physics.electrons_per_photon(physics.mode_energy(self.mode))

    @property
    def white_electrons(self):
        """Series white noise at 10 MHz as en Ct / sqrt(tau)"""
        return self.referral.charge_en * self.referral.total / math.sqrt(TAU) / ELECTRON

    @property
    def white_photons(self):
        return self.white_electrons / self.electrons_per_photon

    @property
    def series_electrons(self):
        """Output noise through the CDS weighting over the CDS amplitude of one electron"""
        return self.output / (self.signal * ELECTRON)

    @property
    def kept(self):
        """Share of a charge left on IN at the release that the CDS keeps, from the charge transfer"""
        return self.released / self.signal

    @property
    def kept_one_pole(self):
        return kept_fraction(self.loop)

    @property
    def reset_electrons(self):
        """kT Ct sampled on IN at the release, as far as the CDS keeps it"""
        return math.sqrt(BOLTZMANN * self.temperature * self.referral.total) * self.kept / ELECTRON

    @property
    def gate_capacitance(self):
        """Capacitance that the refresh switch samples, from the kick's step on the gate"""
        step = self.frame["gate_step_v"]
        if not step > 0:
            raise NoiseError(f"the kick of {KICK_CHARGE * 1e15:g} fC moved the coupled gate by {step * 1e3:.4g} mV")
        return KICK_CHARGE / step

    @property
    def refresh_transfer(self):
        """CDS amplitude of the next frame per charge left on the coupled gate as PRE opens, in V/C"""
        return (self.frame["cds_kick_v"] - self.frame["cds_plain_v"]) / KICK_CHARGE

    @property
    def refresh_electrons(self):
        """kT/C of the refresh switch that the reset loop leaves by the release, through the CDS"""
        charge = math.sqrt(BOLTZMANN * self.temperature * self.gate_capacitance)
        return abs(self.refresh_transfer) * charge / (self.signal * ELECTRON)

    @property
    def total_electrons(self):
        return math.sqrt(self.series_electrons ** 2 + self.reset_electrons ** 2 + self.refresh_electrons ** 2)

    @property
    def total_photons(self):
        return self.total_electrons / self.electrons_per_photon


@dataclass
class Setting:
    """Models and supply of one run, from a corner or from signoff's header"""
    name: str
    models: list
    supply: float
    temperature: float

    @property
    def vdd(self):
        return self.supply


def corner_setting(name):
    if name not in CORNERS:
        raise NoiseError(f"unknown corner {name}, expected one of {', '.join(CORNERS)}")
    corner = CORNERS[name]
    models = [*corner_lines(corner), f".option {solver_options()}"]
    return Setting(name, models, corner.vdd, corner.temp + KELVIN)


def solver_options():
    """Solver options that the amplifier's configuration gives every simulation"""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    return configuration["spice"]["options"]


def weighted_devices(folder):
    """Output noise of each amplifier instance through the CDS weighting, in V rms"""
    spectrum = read_columns(Path(folder) / "spectrum.txt", False)
    frequency = spectrum["frequency"]
    powers = {}
    for generator in generators(spectrum):
        instance = instance_of(generator, "xcsa")
        rms = weighting.weighted_rms(frequency, spectrum["onoise_" + generator], TAU)
        powers[instance] = powers.get(instance, 0.0) + rms ** 2
    return powers


def run(corner="slow_hot", mode=2, netlist=NETLIST, folder=None, hold="p1", setting=None, devices=True):
    """Frame transient, noise bench and single input devices at one corner and mode"""
    if mode not in (0, 1, 2, 3):
        raise NoiseError(f"unknown mode {mode}, expected 0 to 3")
    if hold not in HOLDS:
        raise NoiseError(f"unknown hold {hold}, expected one of {', '.join(HOLDS)}")
    setting = setting or corner_setting(corner)
    copy, roles = probe_copy(netlist)
    folder = Path(folder or RUNS / f"{setting.name}_mode{mode}_{hold}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "csa_probe.spice").write_text(copy)

    # Find the P1 levels and the refresh error in one frame
    print(f"noise: frame transient at {setting.name} in mode {mode}", file=sys.stderr, flush=True)
    log = run_ngspice(frame_deck(folder / "csa_probe.spice", setting.models, setting.supply, mode, roles),
                      folder, "frame")
    frame = read_figures(log, FRAME_FIGURES)

    # Run the noise bench
    # The reset hold puts the loop at the fine diode's offset and the coupled
    # gate at the refresh level. The p1 hold takes both from the P1 means.
    print(f"noise: noise bench held at the {hold} levels", file=sys.stderr, flush=True)
    offset = frame["offset_v"] if hold == "reset" else frame["in_p1"] - frame["out_p1"]
    level = None if hold == "reset" else f"{frame['gate_p1']:.6f}"
    m0, m1 = mode_levels(mode, setting.supply)
    deck = template_environment().get_template(TEMPLATE).render(**bench_values(
        corner_lines="\n".join(setting.models), corner=setting, netlist=folder / "csa_probe.spice",
        offset=f"{offset:.6f}", ibias=IBIAS, m0=m0, m1=m1, level=level, pmos=roles.pmos.name.lower(),
        nmos=roles.nmos.name.lower(), pmos_drain=roles.pmos.nodes[0], nmos_drain=roles.nmos.nodes[0]))
    log = run_ngspice(deck, folder, "bench")
    point = read_figures(log, ["in_v", "out_v", "gate_v", "refresh_v", "pmos_ua", "nmos_ua", "pmos_gm_ms",
                               "nmos_gm_ms", "pmos_drain_v", "nmos_drain_v"])
    referral = refer(folder)
    charge = read_columns(folder / "charge.txt", True)
    spectrum = read_columns(folder / "spectrum.txt", False)
    coupling = abs(at(charge["frequency"], charge["v(gate)"] / charge["v(in)"], SPOT))
    powers, spots, total_power, total_spot = device_noise(folder)
    signal = signal_per_charge(charge["frequency"], charge["v(out)"])
    if not signal > 0:
        raise NoiseError(f"the CDS amplitude of a charge at IN reads {signal:g} V/C")
    result = Result(corner=setting.name, mode=mode, hold=hold, roles=roles, frame=frame, point=point,
                    referral=referral, coupling=coupling, powers=powers, spots=spots, total_power=total_power,
                    total_spot=total_spot, temperature=setting.temperature, signal=signal,
                    released=signal_per_charge(charge["frequency"], charge["v(out)"], width=0, arrival=0),
                    loop=loop_time_constant(charge["frequency"], charge["v(out)"]),
                    output=weighting.weighted_rms(spectrum["frequency"], spectrum["onoise_spectrum"], TAU),
                    weighted=weighted_devices(folder))
    if not devices:
        return result
    for polarity, instance in result.inputs.items():
        prefix = f"onoise_n.xcsa.{instance}.n{getattr(roles, polarity).cell}"
        result.sources[polarity] = source_densities(folder / "spectrum.txt", prefix)

    # Run each input device alone
    for polarity, device in (("pmos", roles.pmos), ("nmos", roles.nmos)):
        print(f"noise: {device.name} alone", file=sys.stderr, flush=True)
        log = run_ngspice(device_deck(setting.models, setting.supply, device, point[f"{polarity}_drain_v"],
                                      polarity), folder, polarity)
        figures = read_figures(log, ["device_ua", "device_gm_ms"])
        spectrum = read_columns(folder / f"{polarity}.txt", False)
        result.devices[polarity] = dict(
            current=figures["device_ua"] * 1e-6, gm=figures["device_gm_ms"] * 1e-3,
            en=at(spectrum["frequency"], spectrum["inoise_spectrum"], SPOT),
            sources=source_densities(folder / f"{polarity}.txt", f"onoise_n.xdevice.n{device.cell}"))
    return result


def bench_checks(result):
    """Name, pass and value of each check that the noise figure needs"""
    point, frame = result.point, result.frame
    error_in = point["in_v"] - frame["in_p1"]
    error_out = point["out_v"] - frame["out_p1"]
    current, branch = point["pmos_ua"], frame["branch_p3_ua"]
    return [
        ("IN within 10 mV of its P1 mean", abs(error_in) <= LEVEL_TOLERANCE, f"{error_in * 1e3:+.2f} mV"),
        ("OUT within 10 mV of its P1 mean", abs(error_out) <= LEVEL_TOLERANCE, f"{error_out * 1e3:+.2f} mV"),
        (f"{result.name(result.inputs['pmos'])} within 10% of its P3 mean of {branch:.2f} uA",
         branch > 0 and abs(current / branch - 1) <= BRANCH_TOLERANCE, f"{current:.2f} uA"),
    ]


def checks(result):
    """Bench checks and the input devices' share and match, which need the single-device runs"""
    match = result.input_en / result.combined_en - 1
    return [*bench_checks(result),
            ("input devices over 60% of the noise power", result.input_share > INPUT_SHARE,
             f"{result.input_share * 100:.1f}%"),
            ("input en within 20% of the single devices", abs(match) <= COMBINATION_TOLERANCE,
             f"{match * 100:+.1f}%")]


def figures(result):
    """Figures of the noise bench as name and value"""
    return [
        ("enc_photons", result.total_photons),
        ("enc_e", result.total_electrons),
        ("series_e", result.series_electrons),
        ("reset_e", result.reset_electrons),
        ("refresh_e", result.refresh_electrons),
        ("white_e", result.white_electrons),
        ("tau_loop_ns", result.loop * 1e9),
        ("kept_reset", result.kept),
        ("kept_one_pole", result.kept_one_pole),
        ("ct_ff", result.referral.total * 1e15),
        ("gate_ff", result.gate_capacitance * 1e15),
        ("cds_uv_per_e", result.signal * ELECTRON * 1e6),
        ("refresh_mv_per_fc", result.refresh_transfer * 1e-15 * 1e3),
        ("in_error_mv", (result.point["in_v"] - result.frame["in_p1"]) * 1e3),
        ("out_error_mv", (result.point["out_v"] - result.frame["out_p1"]) * 1e3),
        ("branch_ua", result.point["pmos_ua"]),
    ]


def operating_lines(result):
    point, frame = result.point, result.frame
    pmos, nmos = result.name(result.inputs["pmos"]), result.name(result.inputs["nmos"])
    return [
        f"Operating point, held at the {result.hold} levels",
        f"  {'node':<14}{'bench':>10}{'P1 mean':>10}{'error':>10}",
        f"  {'IN':<14}{point['in_v']:>10.4f}{frame['in_p1']:>10.4f}{(point['in_v'] - frame['in_p1']) * 1e3:>10.2f}",
        f"  {'OUT':<14}{point['out_v']:>10.4f}{frame['out_p1']:>10.4f}"
        f"{(point['out_v'] - frame['out_p1']) * 1e3:>10.2f}",
        f"  {'coupled gate':<14}{point['gate_v']:>10.4f}{frame['gate_p1']:>10.4f}"
        f"{(point['gate_v'] - frame['gate_p1']) * 1e3:>10.2f}",
        f"  {'branch, uA':<14}{point['pmos_ua']:>10.2f}{frame['branch_p1_ua']:>10.2f}"
        f"   ({frame['branch_p3_ua']:.2f} over P3)",
        "  (levels in V, errors in mV)",
        f"  In reset IN is {frame['reset_in_v']:.4f} V and OUT {frame['reset_out_v']:.4f} V, "
        f"and the fine diode's Vsg is {frame['offset_v'] * 1e3:.1f} mV.",
        f"  The refresh level is {point['refresh_v']:.4f} V and the coupling ratio {result.coupling:.3f}.",
        f"  {pmos} carries {point['pmos_ua']:.2f} uA with gm {point['pmos_gm_ms']:.3f} mS, "
        f"{nmos} {point['nmos_ua']:.2f} uA with gm {point['nmos_gm_ms']:.3f} mS.",
        "",
    ]


def referral_lines(result):
    referral = result.referral
    photons = result.electrons_per_photon
    return [
        f"Referral at {referral.frequency / 1e6:g} MHz",
        f"  {'output noise':<34}{referral.output * 1e9:>10.2f} nV/sqrt(Hz)",
        f"  {'charge gain':<34}{referral.charge_gain * 1e-12:>10.4f} mV/fC",
        f"  {'Cf from the charge gain at 1 MHz':<34}{referral.feedback * 1e15:>10.1f} fF",
        f"  {'Ct, OUT held':<34}{referral.total * 1e15:>10.1f} fF",
        f"  {'Ca, OUT held':<34}{referral.amplifier * 1e15:>10.1f} fF",
        f"  {'en referred to charge at IN':<34}{referral.charge_en * 1e9:>10.2f} nV/sqrt(Hz)",
        f"  {'en through a series source':<34}{referral.series_en * 1e9:>10.2f} nV/sqrt(Hz)",
        f"  {'ratio of the two':<34}{referral.ratio:>10.3f}",
        f"  {'Ct/(Ct - Ca)':<34}{referral.expected_ratio:>10.3f}",
        f"  {'white ENC, en Ct/sqrt(55 ns)':<34}{result.white_electrons:>10.1f} e-",
        f"  {'in photons of mode ' + str(result.mode):<34}{result.white_photons:>10.4f} ({photons:.1f} e- each)",
        "",
    ]


def enc_lines(result):
    photons = result.electrons_per_photon
    rows = [("series noise through the CDS weighting", result.series_electrons),
            (f"reset kT Ct, {result.kept * 100:.1f}% kept ({result.kept_one_pole * 100:.1f}% for one pole of "
             f"{result.loop * 1e9:.2f} ns)", result.reset_electrons),
            (f"refresh kT/C on {result.gate_capacitance * 1e15:.0f} fF, left by the release", result.refresh_electrons),
            ("in quadrature", result.total_electrons)]
    lines = [f"ENC with tau = {TAU * 1e9:g} ns, one photon = {photons:.1f} e-",
             f"  {'part':<58}{'e-':>8}{'photon':>10}"]
    lines += [f"  {name:<58}{value:>8.1f}{value / photons:>10.4f}" for name, value in rows]
    lines += [f"  The CDS amplitude of one electron is {result.signal * ELECTRON * 1e6:.3f} uV.", ""]
    return lines


def weighted_lines(result):
    """Weighted output noise by device as electrons at IN"""
    total = sum(result.weighted.values())
    scale = 1 / (result.signal * ELECTRON)
    ordered = sorted(result.weighted, key=lambda name: -result.weighted[name])
    lines = ["Series noise by device through the CDS weighting",
             f"  {'device':<10}{'share, %':>10}{'e-':>10}"]
    for name in ordered:
        if result.weighted[name] / total < LISTED_SHARE:
            continue
        lines.append(f"  {result.name(name):<10}{result.weighted[name] / total * 100:>10.2f}"
                     f"{math.sqrt(result.weighted[name]) * scale:>10.1f}")
    lines += [f"  {'total':<10}{100:>10.2f}{math.sqrt(total) * scale:>10.1f}", ""]
    return lines


def device_lines(result):
    inputs = list(result.inputs.values())
    others = sorted((name for name in result.powers if name not in inputs), key=lambda name: -result.powers[name])
    listed = [name for name in others if result.powers[name] / result.total_power >= LISTED_SHARE]
    rest = sum(result.powers[name] for name in others if name not in listed)
    lines = [f"Output noise by device from {BAND[0] / 1e6:g} MHz to {BAND[1] / 1e6:g} MHz, "
             f"{math.sqrt(result.total_power) * 1e6:.1f} uV rms in all",
             f"  {'device':<10}{'share, %':>10}{'rms, uV':>10}{'at 10 MHz, nV/sqrt(Hz)':>24}"]
    for name in [*inputs, *listed]:
        power = result.powers.get(name, 0.0)
        share = power / result.total_power * 100
        lines.append(f"  {result.name(name):<10}{share:>10.2f}{math.sqrt(power) * 1e6:>10.2f}"
                     f"{math.sqrt(result.spots.get(name, 0.0)) * 1e9:>24.2f}")
    lines += [f"  {'others':<10}{rest / result.total_power * 100:>10.2f}{math.sqrt(rest) * 1e6:>10.2f}",
              f"  {'total':<10}{100:>10.2f}{math.sqrt(result.total_power) * 1e6:>10.2f}"
              f"{math.sqrt(result.total_spot) * 1e9:>24.2f}",
              f"  The devices add up to {sum(result.powers.values()) / result.total_power * 100:.2f}% "
              f"of the total output noise power.", ""]
    return lines


def input_lines(result):
    names = {polarity: result.name(instance) for polarity, instance in result.inputs.items()}
    devices = result.devices
    transconductance = result.transconductance
    lines = [f"Input devices alone at {SPOT / 1e6:g} MHz",
             f"  {'device':<10}{'current, uA':>12}{'gm, mS':>10}{'en at gate, nV/sqrt(Hz)':>26}"]
    for polarity in ("pmos", "nmos"):
        device = devices[polarity]
        lines.append(f"  {names[polarity]:<10}{device['current'] * 1e6:>12.2f}{device['gm'] * 1e3:>10.3f}"
                     f"{device['en'] * 1e9:>26.2f}")
    lines += [f"  Through the coupling ratio the pair gives {result.combined_en * 1e9:.2f} nV/sqrt(Hz) at IN "
              f"(gm {transconductance * 1e3:.3f} mS).",
              f"  In the schematic the two devices give {result.input_en * 1e9:.2f} nV/sqrt(Hz) referred to "
              f"charge at IN.", "",
              "Input devices' noise at IN by source at 10 MHz, nV/sqrt(Hz)",
              f"  {'source':<17}" + "".join(f"{names[polarity] + ' ' + place:>14}" for polarity in ("pmos", "nmos")
                                           for place in ("bench", "alone"))]
    kinds = [kind for kind, _ in SOURCES] + ["other", "total"]
    for kind in kinds:
        row = f"  {kind:<17}"
        for polarity in ("pmos", "nmos"):
            bench = result.referral.charge_en_of(result.sources[polarity][kind])
            alone = devices[polarity]["sources"][kind] / transconductance
            row += f"{bench * 1e9:>14.2f}{alone * 1e9:>14.2f}"
        lines.append(row)
    lines.append("")
    return lines


def report(result):
    """Tables of one run as text"""
    lines = [f"CSA noise at {result.corner} in mode {result.mode}", ""]
    lines += operating_lines(result)
    lines += enc_lines(result)
    lines += weighted_lines(result)
    lines += referral_lines(result)
    lines += device_lines(result)
    found = checks(result) if result.devices else bench_checks(result)
    if result.devices:
        lines += input_lines(result)
    lines.append("Checks")
    for name, passed, value in found:
        lines.append(f"  {'PASS' if passed else 'FAIL'}  {name}: {value}")
    return "\n".join(lines)


def setting_from_signoff():
    """Models, supply, temperature and mode that signoff gives a command bench"""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_MODE", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        values[name] = os.environ.get(name, "")
        if not values[name]:
            raise NoiseError(f"{name} is not set")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).exists():
            raise NoiseError(f"{values[name]} does not exist")
    try:
        mode = float(values["SIGNOFF_MODE"])
        supply = float(values["SIGNOFF_VDD"])
        temperature = float(values["SIGNOFF_TEMP"]) + KELVIN
    except ValueError as error:
        raise NoiseError(f"a signoff setting is not a number: {error}") from None
    if mode not in (0, 1, 2, 3):
        raise NoiseError(f"SIGNOFF_MODE is {values['SIGNOFF_MODE']}, expected 0, 1, 2 or 3")
    seed = os.environ.get("SIGNOFF_SEED", "")
    name = values["SIGNOFF_CORNER"] + (f"_sample{seed}" if seed else "")
    setting = Setting(name, [f".include {Path(values['SIGNOFF_HEADER']).resolve()}"], supply, temperature)
    return setting, int(mode), Path(values["SIGNOFF_NETLIST"]).resolve(), Path(values["SIGNOFF_DIR"]).resolve()


def bench():
    """Noise figures of one corner or sample for signoff"""
    setting, mode, netlist, folder = setting_from_signoff()
    result = run(mode=mode, netlist=netlist, folder=folder, setting=setting, devices=False)
    (folder / "noise_report.txt").write_text(report(result) + "\n")
    failed = [f"{name} ({value})" for name, passed, value in bench_checks(result) if not passed]
    if failed:
        raise NoiseError(f"the operating point of the noise run misses: {', '.join(failed)}")
    return figures(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CSA noise in the integrating state")
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's command bench, from its SIGNOFF_ settings, and print the figures")
    parser.add_argument("--corner", default="slow_hot", choices=sorted(CORNERS))
    parser.add_argument("--mode", type=int, default=2, choices=(0, 1, 2, 3))
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"schematic netlist, {NETLIST} by default")
    parser.add_argument("--hold", default="p1", choices=HOLDS,
                        help="hold the loop and the coupled gate at the P1 means (default) or at the reset levels")
    parser.add_argument("--folder", type=Path, help=f"run folder, {RUNS}/CORNER_modeMODE_HOLD by default")
    arguments = parser.parse_args(argv)
    try:
        if arguments.signoff:
            values = bench()
            for name, value in values:
                if not math.isfinite(value):
                    raise NoiseError(f"{name} reads {value}")
            for name, value in values:
                print(f"{name} = {value:.6g}")
            return 0
        result = run(arguments.corner, arguments.mode, arguments.netlist, arguments.folder, arguments.hold)
    except (NoiseError, weighting.WeightingError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0 if all(passed for _, passed, _ in checks(result)) else 1


if __name__ == "__main__":
    sys.exit(main())
