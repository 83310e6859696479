"""CSA noise run"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from bagstrand import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "studies"
TEMPLATE = "csa_noise.sp"
NETLIST = ROOT / "build" / "xschem" / "csa.spice"
RUNS = ROOT / "build" / "noise"
SUBCIRCUIT = "csa"

ELECTRON = 1.602176634e-19

SENSOR = 150e-15
LOAD = 200e-15
IBIAS = 2.5e-6
BRANCH = 35e-6
TAU = 55e-9
SPOT = 10e6
FLAT = 1e6
BAND = (1e6, 100e6)
SWEEP = (1e3, 1e9)
POINTS = 40

RESET = 48e-9
COARSE = 24e-9
REFRESH = (26e-9, 28e-9)
EDGE = 0.5e-9
WINDOW = 50e-9
STEP = 0.05e-9
LAST = 2e-9

LEVEL_TOLERANCE = 0.01
BRANCH_TOLERANCE = 0.1
INPUT_SHARE = 0.6
COMBINATION_TOLERANCE = 0.2
LISTED_SHARE = 0.0005

ELECTRONS_PER_PHOTON = {0: 273.2, 1: 546.4, 2: 1092.9, 3: 2732.2}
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


def frame_deck(copy, corner, mode, roles):
    """One reset and release of the schematic for the P1 levels"""
    high = corner.vdd
    m0, m1 = mode_levels(mode, high)
    release = RESET + EDGE
    end = release + WINDOW
    settled = RESET - LAST
    branch = f"@n.xcsa.{roles.pmos.name.lower()}.nsg13_hv_pmos[ids]"

    def pulse(name, node, start, stop, asserted):
        low, top = (0, high) if asserted else (high, 0)
        points = [(0, low), (start, low), (start + EDGE, top), (stop, top), (stop + EDGE, low)]
        if start == 0:
            points = [(0, top), (stop, top), (stop + EDGE, low)]
        text = " ".join(f"{time:.4g} {level:.6g}" for time, level in points)
        return f"{name} {node} 0 pwl({text})"

    return "\n".join([
        "CSA frame for the P1 levels",
        "",
        "* Load corner models",
        *corner_lines(corner),
        f".include {copy}",
        "",
        "* Supply, bias and mode",
        f"VDD vdd 0 {high}",
        f"IBIAS vdd ibias {IBIAS}",
        f"VM0 m0 0 {m0}",
        f"VM1 m1 0 {m1}",
        "VINJ inj 0 0",
        "VEN50 en50 0 0",
        "VEN500 en500 0 0",
        "",
        "* Drive one reset from an operating point in reset",
        pulse("VRST", "rst", 0, RESET, True),
        pulse("VRSTB", "rstb", 0, RESET, False),
        pulse("VRSTC", "rstc", 0, COARSE, True),
        pulse("VPRE", "pre", REFRESH[0], REFRESH[1], True),
        "",
        "* Place the amplifier with its sensor and load",
        "XCSA in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd 0 in gate refresh csa",
        f"CSENSOR in 0 {SENSOR}",
        f"CLOAD out 0 {LOAD}",
        "",
        "* Give the coupled gate a level before the first refresh",
        "RGATE gate refresh 1e12 noisy=0",
        "",
        ".control",
        "set num_threads=1",
        f"save all {branch}",
        f"tran {STEP:g} {end:g} 0 {STEP:g}",
        "",
        "* Stop on an aborted run",
        "let last = time[length(time) - 1]",
        f"if last < {end * (1 - 1e-6):g}",
        "  echo \"ERROR transient stopped at $&last s\"",
        "  quit 1",
        "end",
        "",
        "* Read the levels at the release and over P1",
        f"meas tran diode_v avg v(xcsa.{roles.fine}) from={settled:g} to={RESET:g}",
        f"meas tran reset_in_v avg v(in) from={settled:g} to={RESET:g}",
        f"meas tran reset_out_v avg v(out) from={settled:g} to={RESET:g}",
        f"meas tran in_p1 avg v(in) from={release:g} to={end:g}",
        f"meas tran out_p1 avg v(out) from={release:g} to={end:g}",
        f"meas tran gate_p1 avg v(gate) from={release:g} to={end:g}",
        f"meas tran branch_p1 avg {branch} from={release:g} to={end:g}",
        "let offset_v = diode_v - reset_out_v",
        "let branch_p1_ua = abs(branch_p1) * 1e6",
        "print offset_v in_p1 out_p1 gate_p1 branch_p1_ua reset_in_v reset_out_v",
        ".endc",
        ".end",
        "",
    ])


def device_deck(corner, device, drain, polarity):
    """One input device at the branch current with its drain held, referred to its gate"""
    supply = corner.vdd
    source = supply if polarity == "pmos" else 0
    current = BRANCH if polarity == "pmos" else -BRANCH
    sweep = (supply - 1.5, supply - 0.2) if polarity == "pmos" else (0.2, 1.5)
    return "\n".join([
        f"Input {polarity.upper()} alone",
        "",
        "* Load corner models",
        *corner_lines(corner),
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
    def enc_electrons(self):
        return self.referral.charge_en * self.referral.total / math.sqrt(TAU) / ELECTRON

    @property
    def enc_photons(self):
        return self.enc_electrons / ELECTRONS_PER_PHOTON[self.mode]


def run(corner="slow_hot", mode=2, netlist=NETLIST, folder=None, hold="reset"):
    """Frame transient, noise bench and single input devices at one corner and mode"""
    if corner not in CORNERS:
        raise NoiseError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    if mode not in ELECTRONS_PER_PHOTON:
        raise NoiseError(f"unknown mode {mode}, expected 0 to 3")
    if hold not in HOLDS:
        raise NoiseError(f"unknown hold {hold}, expected one of {', '.join(HOLDS)}")
    settings = CORNERS[corner]
    copy, roles = probe_copy(netlist)
    folder = Path(folder or RUNS / f"{corner}_mode{mode}_{hold}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "csa_probe.spice").write_text(copy)

    # Find the P1 levels in one frame
    print(f"noise: frame transient at {corner} in mode {mode}", flush=True)
    log = run_ngspice(frame_deck(folder / "csa_probe.spice", settings, mode, roles), folder, "frame")
    frame = read_figures(log, ["offset_v", "in_p1", "out_p1", "gate_p1", "branch_p1_ua", "reset_in_v",
                               "reset_out_v"])

    # Run the noise bench
    # The reset hold puts the loop at the fine diode's offset and the coupled
    # gate at the refresh level. The p1 hold takes both from the P1 means.
    print(f"noise: noise bench held at the {hold} levels", flush=True)
    offset = frame["offset_v"] if hold == "reset" else frame["in_p1"] - frame["out_p1"]
    level = None if hold == "reset" else f"{frame['gate_p1']:.6f}"
    m0, m1 = mode_levels(mode, settings.vdd)
    deck = template_environment().get_template(TEMPLATE).render(**bench_values(
        corner_lines="\n".join(corner_lines(settings)), corner=settings, netlist=folder / "csa_probe.spice", offset=f"{offset:.6f}",
        ibias=IBIAS, m0=m0, m1=m1, level=level, pmos=roles.pmos.name.lower(), nmos=roles.nmos.name.lower(),
        pmos_drain=roles.pmos.nodes[0], nmos_drain=roles.nmos.nodes[0]))
    log = run_ngspice(deck, folder, "bench")
    point = read_figures(log, ["in_v", "out_v", "gate_v", "refresh_v", "pmos_ua", "nmos_ua", "pmos_gm_ms",
                               "nmos_gm_ms", "pmos_drain_v", "nmos_drain_v"])
    referral = refer(folder)
    charge = read_columns(folder / "charge.txt", True)
    coupling = abs(at(charge["frequency"], charge["v(gate)"] / charge["v(in)"], SPOT))
    powers, spots, total_power, total_spot = device_noise(folder)
    result = Result(corner, mode, hold, roles, frame, point, referral, coupling, powers, spots, total_power,
                    total_spot)
    for polarity, instance in result.inputs.items():
        prefix = f"onoise_n.xcsa.{instance}.n{getattr(roles, polarity).cell}"
        result.sources[polarity] = source_densities(folder / "spectrum.txt", prefix)

    # Run each input device alone
    for polarity, device in (("pmos", roles.pmos), ("nmos", roles.nmos)):
        print(f"noise: {device.name} alone", flush=True)
        log = run_ngspice(device_deck(settings, device, point[f"{polarity}_drain_v"], polarity), folder, polarity)
        figures = read_figures(log, ["device_ua", "device_gm_ms"])
        spectrum = read_columns(folder / f"{polarity}.txt", False)
        result.devices[polarity] = dict(
            current=figures["device_ua"] * 1e-6, gm=figures["device_gm_ms"] * 1e-3,
            en=at(spectrum["frequency"], spectrum["inoise_spectrum"], SPOT),
            sources=source_densities(folder / f"{polarity}.txt", f"onoise_n.xdevice.n{device.cell}"))
    return result


def checks(result):
    """Name, pass and value of each check on one run"""
    point, frame = result.point, result.frame
    error_in = point["in_v"] - frame["in_p1"]
    error_out = point["out_v"] - frame["out_p1"]
    current = point["pmos_ua"] * 1e-6
    match = result.input_en / result.combined_en - 1
    return [
        ("IN within 10 mV of its P1 mean", abs(error_in) <= LEVEL_TOLERANCE, f"{error_in * 1e3:+.2f} mV"),
        ("OUT within 10 mV of its P1 mean", abs(error_out) <= LEVEL_TOLERANCE, f"{error_out * 1e3:+.2f} mV"),
        (f"{result.name(result.inputs['pmos'])} within 10% of {BRANCH * 1e6:g} uA",
         abs(current / BRANCH - 1) <= BRANCH_TOLERANCE, f"{current * 1e6:.2f} uA"),
        ("input devices over 60% of the noise power", result.input_share > INPUT_SHARE,
         f"{result.input_share * 100:.1f}%"),
        ("input en within 20% of the single devices", abs(match) <= COMBINATION_TOLERANCE, f"{match * 100:+.1f}%"),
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
        f"  {'branch, uA':<14}{point['pmos_ua']:>10.2f}{frame['branch_p1_ua']:>10.2f}",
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
    photons = ELECTRONS_PER_PHOTON[result.mode]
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
        f"  {'white ENC, en Ct/sqrt(55 ns)':<34}{result.enc_electrons:>10.1f} e-",
        f"  {'in photons of mode ' + str(result.mode):<34}{result.enc_photons:>10.4f} ({photons} e- each)",
        "",
    ]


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
    lines += referral_lines(result)
    lines += device_lines(result)
    lines += input_lines(result)
    lines.append("Checks")
    for name, passed, value in checks(result):
        lines.append(f"  {'PASS' if passed else 'FAIL'}  {name}: {value}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CSA noise in the integrating state")
    parser.add_argument("--corner", default="slow_hot", choices=sorted(CORNERS))
    parser.add_argument("--mode", type=int, default=2, choices=sorted(ELECTRONS_PER_PHOTON))
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"schematic netlist, {NETLIST} by default")
    parser.add_argument("--hold", default="reset", choices=HOLDS,
                        help="hold the loop and the coupled gate at the reset levels (default) or at the P1 means")
    parser.add_argument("--folder", type=Path, help=f"run folder, {RUNS}/CORNER_modeMODE_HOLD by default")
    arguments = parser.parse_args(argv)
    try:
        result = run(arguments.corner, arguments.mode, arguments.netlist, arguments.folder, arguments.hold)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0 if all(passed for _, passed, _ in checks(result)) else 1


if __name__ == "__main__":
    sys.exit(main())
