"""Amplifier schematic against its device table"""

import math
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from bagstrand.sizing import csa as sizing

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "csa.sch"
KIT = "ihp-sg13g2"

PORTS = ["in", "out", "m0", "m1", "rst", "rstb", "rstc", "pre", "inj", "en50", "en500", "ibias", "vdd", "vss"]
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd")
UNFINGERED = ("cap_cmim", "rppd")
KIT_SYMBOLS = {f"sg13g2_pr/{device}.sym" for device in KIT_DEVICES}
PIN_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym"}
MICRONS = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")

# Nets in the kit's pin order, d g s b for MOS, top bottom for capacitors and both ends and body for resistors
TERMINALS = {
    "MB1C": ("ibias", "ibias", "nbias", "vss"),
    "MB1": ("nbias", "nbias", "vss", "vss"),
    "CIB": ("nbias", "vss"),
    "CIK": ("ibias", "vss"),
    "MB2": ("ib2", "nbias", "vss", "vss"),
    "MB2C": ("pbias", "ibias", "ib2", "vss"),
    "MB3": ("pb1", "pbias", "vdd", "vdd"),
    "MB3C": ("pbias", "vckp", "pb1", "vdd"),
    "CPB": ("pbias", "vdd"),
    "MB9": ("cpx", "cpx", "vdd", "vdd"),
    "MB4": ("vcpd", "vcpd", "cpx", "vdd"),
    "MB8": ("vcpd", "nbias", "vss", "vss"),
    "RCP": ("vcpd", "vcp", "vss"),
    "CCP": ("vcp", "vdd"),
    "MB10": ("vcnd", "pbias", "vdd", "vdd"),
    "MB6": ("vcnd", "vcnd", "cnx", "vss"),
    "MB11": ("cnx", "cnx", "vss", "vss"),
    "RCN": ("vcnd", "vcn", "vss"),
    "CCN": ("vcn", "vss"),
    "MB13": ("ckx", "ckx", "vdd", "vdd"),
    "MB14": ("vckp", "vckp", "ckx", "ckx"),
    "MB12": ("vckp", "nbias", "vss", "vss"),
    "CCK": ("vckp", "vdd"),
    "MB5": ("vrefn", "pbias", "vdd", "vdd"),
    "MB7": ("vrefn", "vrefn", "vss", "vss"),
    "CVR": ("vrefn", "vss"),
    "MP1": ("np", "in", "vdd", "vdd"),
    "MP2": ("out", "vcp", "np", "vdd"),
    "MN2": ("out", "vcn", "nn", "vss"),
    "MN1": ("nn", "gn", "vss", "vss"),
    "CC": ("in", "gn"),
    "MPRE": ("gn", "pre", "vrefn", "vss"),
    "MPRED": ("gn", "preb", "gn", "vss"),
    "MV1": ("in", "out", "in", "vdd"),
    "MV2": ("in", "b2", "in", "vdd"),
    "MV3": ("in", "b3", "in", "vdd"),
    "MV4": ("d4", "b4", "d4", "vdd"),
    "MSG2": ("b2", "t1", "out", "vss"),
    "MSG3": ("b3", "t2", "out", "vss"),
    "MSG4": ("b4", "t3", "out", "vss"),
    "MHG2": ("b2", "t1", "vdd", "vdd"),
    "MHG3": ("b3", "t2", "vdd", "vdd"),
    "MHG4": ("b4", "t3", "vdd", "vdd"),
    "MSD4": ("d4", "t3b", "in", "vdd"),
    "MHD4": ("d4", "t3", "vdd", "vdd"),
    "MRF": ("in", "rstb", "outs", "vdd"),
    "MRD": ("in", "rst", "in", "vdd"),
    "MDF": ("out", "out", "outs", "outs"),
    "MSF": ("outs", "rst", "out", "vdd"),
    "MRC": ("in", "rstcb", "outsc", "vdd"),
    "MRCD": ("in", "rstc", "in", "vdd"),
    "MDC": ("out", "out", "outsc", "outsc"),
    "MSC": ("outsc", "rstc", "out", "vdd"),
    "MKS": ("ks1", "pbias", "vdd", "vdd"),
    "MKSC": ("ks2", "vckp", "ks1", "vdd"),
    "MKSW": ("outs", "rstb", "ks2", "vdd"),
    "MKN": ("kn1", "nbias", "vss", "vss"),
    "MKNC": ("kn2", "ibias", "kn1", "vss"),
    "MKNW": ("out", "rst", "kn2", "vss"),
    "C50": ("top50", "bot50"),
    "MEN50": ("top50", "en50b", "in", "vdd"),
    "MHT50": ("top50", "en50", "vdd", "vdd"),
    "MBI50": ("bot50", "en50", "inj", "vss"),
    "MBS50": ("bot50", "en50b", "vss", "vss"),
    "C500": ("top500", "bot500"),
    "MEN500": ("top500", "en500b", "in", "vdd"),
    "MHT500": ("top500", "en500", "vdd", "vdd"),
    "MBI500": ("bot500", "en500", "inj", "vss"),
    "MBS500": ("bot500", "en500b", "vss", "vss"),
}

# Decoder and switch drivers, cell and nets in port order
GATES = {
    "XNOR1": ("nor2", ("m0", "m1", "t1b", "vdd", "vss")),
    "XINV1": ("inv", ("t1b", "t1", "vdd", "vss")),
    "XINV2": ("inv", ("m1", "t2b", "vdd", "vss")),
    "XINV3": ("inv", ("t2b", "t2", "vdd", "vss")),
    "XNAND1": ("nand2", ("m0", "m1", "t3b", "vdd", "vss")),
    "XINV4": ("inv", ("t3b", "t3", "vdd", "vss")),
    "XINV5": ("inv", ("rstc", "rstcb", "vdd", "vss")),
    "XINV6": ("inv", ("en50", "en50b", "vdd", "vss")),
    "XINV7": ("inv", ("en500", "en500b", "vdd", "vss")),
    "XINV8": ("inv", ("pre", "preb", "vdd", "vss")),
}

# Gate cells with their ports and devices, as model, nets, width and length in um
CELLS = {
    "inv": (["a", "y", "vdd", "vss"], {
        "MN": ("sg13_hv_nmos", ("y", "a", "vss", "vss"), 1, 0.45),
        "MP": ("sg13_hv_pmos", ("y", "a", "vdd", "vdd"), 2, 0.4),
    }),
    "nor2": (["a", "b", "y", "vdd", "vss"], {
        "MNA": ("sg13_hv_nmos", ("y", "a", "vss", "vss"), 1, 0.45),
        "MNB": ("sg13_hv_nmos", ("y", "b", "vss", "vss"), 1, 0.45),
        "MPA": ("sg13_hv_pmos", ("m", "a", "vdd", "vdd"), 4, 0.4),
        "MPB": ("sg13_hv_pmos", ("y", "b", "m", "vdd"), 4, 0.4),
    }),
    "nand2": (["a", "b", "y", "vdd", "vss"], {
        "MNA": ("sg13_hv_nmos", ("y", "a", "m", "vss"), 2, 0.45),
        "MNB": ("sg13_hv_nmos", ("m", "b", "vss", "vss"), 2, 0.45),
        "MPA": ("sg13_hv_pmos", ("y", "a", "vdd", "vdd"), 2, 0.4),
        "MPB": ("sg13_hv_pmos", ("y", "b", "vdd", "vdd"), 2, 0.4),
    }),
}


def expected_devices():
    """Model, width and length in um and fingers of every amplifier device, from the sizing"""
    table = sizing.device_table()
    expected = {}
    for name in TERMINALS:
        entry = table[name]
        fingers = None if entry["model"] in UNFINGERED else entry.get("ng", 1)
        expected[name] = (entry["model"], entry["w"], entry["l"], fingers)
    return expected


def expected_gate_sizes(cell):
    """Width and length in um of each device of a gate cell, from the sizing"""
    return {name: (entry["model"], entry["w"], entry["l"])
            for name, entry in sizing.device_table()["gate"][cell].items()}


class NetlistError(Exception):
    """xschem gave no usable netlist"""


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict

    @property
    def reference_name(self):
        """Name as drawn, without the X that the kit symbols put in front"""
        if self.model in KIT_DEVICES and self.name.upper().startswith("X"):
            return self.name[1:]
        return self.name


@dataclass
class Netlist:
    circuits: dict = field(default_factory=dict)
    cards: list = field(default_factory=list)
    loose: list = field(default_factory=list)


def netlist(schematic, folder):
    """Netlist a schematic with xschem in batch and return the text"""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on the path")
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} does not exist")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(root, KIT, "libs.tech", "xschem", "xschemrc")
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile} is missing")

    # Give xschem its own home and output folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = folder / "netlist"
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"{schematic.stem}.spice"
    path.unlink(missing_ok=True)

    # Run in batch with the kit's rc file
    # PDK is set here because the kit's rc file reads it to find its own checks.
    tcl = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{schematic.parent}}}"
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
               "-o", str(output), "-N", path.name, str(schematic)]
    environment = {**os.environ, "HOME": str(home), "PDK": KIT}
    print("netlisting", schematic)
    result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        raise NetlistError(f"xschem exited with {result.returncode} and wrote no netlist:\n{result.stderr[-2000:]}")
    text = path.read_text()
    if "IS MISSING" in text:
        raise NetlistError(f"xschem could not find a symbol:\n{text}")
    return text


def parse(text):
    """Subcircuits, other dot cards and top-level instances of a netlist"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    result = Netlist()
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "instances": []}
            result.circuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            result.cards.append(line)
        else:
            plain = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            instance = Instance(plain[0], tuple(plain[1:-1]), plain[-1], parameters)
            (current["instances"] if current is not None else result.loose).append(instance)
    return result


def microns(value):
    match = NUMBER.match(value)
    if match is None or match.group(2).lower() not in MICRONS:
        raise ValueError(f"cannot read {value} as a length")
    return float(match.group(1)) * MICRONS[match.group(2).lower()]


def size_problems(netlist, devices):
    """Kit devices whose model, width, length, fingers or multiplier differ from the table"""
    problems = []
    for instance in netlist.circuits["csa"]["instances"]:
        name = instance.reference_name
        if instance.model not in KIT_DEVICES or name not in devices:
            continue
        model, width, length, fingers = devices[name]
        parameters = instance.parameters
        if instance.model != model:
            problems.append(f"{name} is {instance.model}, expected {model}")
        for key, expected in (("w", width), ("l", length)):
            drawn = microns(parameters.get(key, "0"))
            if not math.isclose(drawn, expected, rel_tol=1e-9):
                problems.append(f"{name} {key} {drawn:g} um, expected {expected:g} um")
        if fingers is not None and int(parameters.get("ng", "1")) != fingers:
            problems.append(f"{name} ng {parameters.get('ng', '1')}, expected {fingers}")
        if parameters.get("m", "1") != "1":
            problems.append(f"{name} has multiplier m={parameters['m']}")
        if model == "rppd" and parameters.get("b") != "0":
            problems.append(f"{name} has b={parameters.get('b')}, expected a straight strip with b=0")
    return problems


def terminal_problems(netlist):
    """Devices and gates wired to other nets than the reference"""
    problems = []
    for instance in netlist.circuits["csa"]["instances"]:
        name = instance.reference_name
        if name in TERMINALS and instance.nets != TERMINALS[name]:
            problems.append(f"{name} on {instance.nets}, expected {TERMINALS[name]}")
        if name in GATES:
            cell, nets = GATES[name]
            if (instance.model, instance.nets) != (cell, nets):
                problems.append(f"{name} is {instance.model} on {instance.nets}, expected {cell} on {nets}")
    return problems


def inventory_problems(netlist):
    """Reference instances that are missing or doubled, and instances that are not in the reference"""
    counts = Counter(instance.reference_name for instance in netlist.circuits["csa"]["instances"])
    expected = set(TERMINALS) | set(GATES)
    problems = [f"{name} is missing" for name in sorted(expected - set(counts))]
    problems += [f"{name} appears {count} times" for name, count in sorted(counts.items()) if count > 1]
    problems += [f"{name} is not in the reference" for name in sorted(set(counts) - expected)]
    return problems


def device_problems(netlist):
    """Instances that are neither kit devices nor the gate cells, and ideal elements"""
    problems = []
    for circuit_name, circuit in netlist.circuits.items():
        allowed = set(KIT_DEVICES) | (set(CELLS) if circuit_name == "csa" else set())
        for instance in circuit["instances"]:
            if not instance.name.upper().startswith("X"):
                problems.append(f"{circuit_name}: {instance.name} is an ideal element")
            elif instance.model not in allowed:
                problems.append(f"{circuit_name}: {instance.name} is {instance.model}")
    problems += [f"top-level instance {instance.name}" for instance in netlist.loose]
    return problems


def compare(netlist, devices):
    """Every difference between a netlist and the expected amplifier"""
    if "csa" not in netlist.circuits:
        return ["no subcircuit csa"]
    problems = []
    if netlist.circuits["csa"]["ports"] != PORTS:
        problems.append(f"ports {netlist.circuits['csa']['ports']}, expected {PORTS}")
    problems += size_problems(netlist, devices)
    problems += terminal_problems(netlist)
    problems += inventory_problems(netlist)
    problems += device_problems(netlist)
    problems += [f"card {card}" for card in netlist.cards]
    return problems


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return parse(netlist(SCHEMATIC, tmp_path_factory.mktemp("xschem")))


def test_ports_in_order(drawn):
    assert drawn.circuits["csa"]["ports"] == PORTS


def test_sizes_match_table(drawn):
    assert size_problems(drawn, expected_devices()) == []


def test_terminals_match_reference(drawn):
    assert terminal_problems(drawn) == []


def test_each_reference_instance_once(drawn):
    assert inventory_problems(drawn) == []


def test_only_kit_devices_and_gates(drawn):
    assert device_problems(drawn) == []


def test_no_model_library_or_control_block(drawn):
    assert drawn.cards == []


def test_table_covers_every_device():
    assert set(expected_devices()) == set(TERMINALS)


@pytest.mark.parametrize("name", ["csa", *sorted(CELLS)])
def test_schematic_places_only_kit_devices_gates_and_pins(name):
    text = (SCHEMATIC.parent / f"{name}.sch").read_text()
    allowed = KIT_SYMBOLS | PIN_SYMBOLS
    if name == "csa":
        allowed |= {f"{cell}.sym" for cell in CELLS}
    assert set(re.findall(r"^C \{([^}]*)\}", text, re.M)) <= allowed


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_gate_cell(drawn, cell):
    ports, devices = CELLS[cell]
    circuit = drawn.circuits[cell]
    assert circuit["ports"] == ports
    found = {instance.reference_name: instance for instance in circuit["instances"]}
    assert sorted(found) == sorted(devices)
    for name, (model, nets, width, length) in devices.items():
        instance = found[name]
        assert (instance.model, instance.nets) == (model, nets), name
        assert microns(instance.parameters["w"]) == pytest.approx(width), name
        assert microns(instance.parameters["l"]) == pytest.approx(length), name
        assert (model, width, length) == expected_gate_sizes(cell)[name], name
        assert instance.parameters.get("ng", "1") == "1", name
        assert instance.parameters.get("m", "1") == "1", name


def test_whole_comparison_is_clean(drawn):
    assert compare(drawn, expected_devices()) == []


def test_changed_width_is_reported(tmp_path):
    # Copy the schematics and cut MSD4 to a tenth of its width
    copy = tmp_path / "xschem"
    shutil.copytree(SCHEMATIC.parent, copy)
    schematic = copy / SCHEMATIC.name
    text, count = re.subn(r"(\{name=MSD4 [^}]*\bw=)60u", r"\g<1>6u", schematic.read_text())
    assert count == 1
    schematic.write_text(text)

    problems = compare(parse(netlist(schematic, tmp_path)), expected_devices())
    assert problems == ["MSD4 w 6 um, expected 60 um"]


def test_changed_resistor_is_reported(tmp_path):
    # Shorten RCP, bend it and tie its body to VDD
    copy = tmp_path / "xschem"
    shutil.copytree(SCHEMATIC.parent, copy)
    schematic = copy / SCHEMATIC.name
    text, count = re.subn(r"\{name=RCP ([^}]*)\bl=40u([^}]*)\bb=0 body=vss",
                          r"{name=RCP \g<1>l=20u\g<2>b=2 body=vdd", schematic.read_text())
    assert count == 1
    schematic.write_text(text)

    problems = compare(parse(netlist(schematic, tmp_path)), expected_devices())
    assert problems == ["RCP l 20 um, expected 40 um", "RCP has b=2, expected a straight strip with b=0",
                        "RCP on ('vcpd', 'vcp', 'vdd'), expected ('vcpd', 'vcp', 'vss')"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist(tmp_path / "absent.sch", tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(NetlistError, match="not on the path"):
        netlist(SCHEMATIC, tmp_path)
