"""Hand sizing of the charge-sensitive amplifier"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bagstrand import physics
from bagstrand.sizing import formulas
from bagstrand.sizing.devices import GATE_ROLES, LEVEL_ROLES, Bench, Device, NoiseBias, oxide_thickness

# Targets and sizes
# Every size holds the frozen design's number. The code derives its own pick beside each size that has
# a derivation and prints both. Lengths, widths and capacitor sides are in um.
DESIGN = {
    # Rows of the specification
    "swing_max": 0.6,                # V, row swing
    "gain_ratio_min": 10.0,          # row gain_ratio
    "enc_max": 0.2,                  # photons, row enc in modes 2 and 3
    "idd_max": 60e-6,                # A, row idd
    "settle_max": 55e-9,             # s, rows settle and reset
    "out10_spread_max": 0.05,        # row out10_spread

    # Design targets of the derivations
    "swing_target": 0.55,            # V, static swing plus switch drops at the worst corner
    "gain_ratio_target": 15.0,       # static ratio at every corner
    "share_low": 0.02,               # baseline share of Cox W L at every corner
    "share_high": 0.05,
    "loop_tau_max": 20e-9,           # s, integrating loop in every mode at every corner
    "idd_target": 58e-6,             # A, supply estimate that sets the IK boost
    "mismatch_max": 0.2e-6,          # A, sigma of IK minus its sink
    "switch_drop": 0.020,            # V, each mode switch at its varactor's share of the peak current
    "reset_switch_share": 0.5,       # fine switch resistance over the fine diode's 1/gm
    "coarse_switch_drop": 0.10,      # V, coarse switch at the coarse current
    "coarse_overdrive": 0.03,        # V, coarse diode at the coarse current above the fine diode at IK
    "coupling_ratio": 0.72,
    "sink_gate_rise": 0.3,           # V, coupled gate rise at which MN1 sinks the peak current
    "sink_margin": 1.5,              # that current over the sensor peak and the OUT slew current
    "ncascode_margin": 0.1,          # V, MN1 drain above its saturation voltage at the sink current
    "injection": (50e-15, 500e-15),  # F, injection capacitors

    # Operating conditions
    "input_current": 35e-6,          # A, each input device
    "ik": 30e-6,                     # A, fine diode current in P4
    "bias_current": 2.5e-6,          # A, IBIAS
    "sensor": 150e-15,               # F
    "load": 200e-15,                 # F on OUT
    "pulse": 10e-9,                  # s, sensor pulse
    "tau": 55e-9,                    # s, CDS window
    "frame": 4 * 55.6e-9,            # s, 4.5 MHz frame
    "p4": 55.6e-9,                   # s, nominal P4
    "frame_worst": 202.2e-9,         # s, frame 10% fast
    "p4_worst": 48.0e-9,             # s, shortest P4 the oscillator rows allow
    "rstc": 16e-9,                   # s, coarse reset
    "pre_lead": 44.5e-9,             # s, from PRE's fall to the release
    "white_frequency": 10e6,         # Hz, where the white noise is read
    "bank_ratio": (1, 1, 2, 6),      # V1 to V4 in the bank derivation
    "v1_before": 133.0,              # um, V1 of the first bank, kept for the mode-0 comparison

    # Input branch
    "mp1_w": 160.0, "mp1_l": 0.6,    # input PMOS
    "mn1_w": 200.0, "mn1_l": 0.6,    # coupled NMOS
    "mn1_ng": 14,                    # each finger equals the MB7 replica
    "mp2_w": 80.0, "mp2_l": 0.6,     # PMOS cascode, gate on vcp
    "mn2_w": 100.0, "mn2_l": 0.6,    # NMOS cascode, gate on vcn
    "cc_w": 24.5, "cc_l": 24.5,      # coupling capacitor
    "mpre_w": 8.0, "mpre_l": 0.45,   # refresh switch, gate PRE
    "mpred_w": 3.5, "mpred_l": 0.45,  # its dummy on the coupled gate, gate PRE's complement

    # Bias from IBIAS
    "mb1_w": 16.0, "mb1_l": 4.0,     # mirror diode nbias, NMOS unit
    "mb1c_w": 4.0, "mb1c_l": 0.6,    # cascode diode above it, IBIAS flows in at its drain
    "mb2_w": 16.0, "mb2_l": 4.0,     # NMOS unit into the pbias branch
    "mb2c_w": 4.0, "mb2c_l": 0.6,    # its cascode, gate on ibias
    "mb3_w": 16.0, "mb3_l": 4.0,     # PMOS unit of pbias
    "mb3c_w": 10.67, "mb3c_l": 0.6,  # its cascode, gate on vckp
    "mb5_w": 8.0, "mb5_l": 4.0,      # PMOS half unit into the refresh level
    # MB7 is half an MN1 finger, since the refresh switch and its dummy leave GN within a millivolt of VREFN
    "mb7_w": 7.14, "mb7_l": 0.6,     # refresh level vrefn
    "mb8_w": 8.0, "mb8_l": 4.0,      # NMOS half unit into the vcp stack
    "mb9_w": 5.71, "mb9_l": 0.6,     # replica of MP1 at its current density
    "mb4_w": 5.71, "mb4_l": 0.6,     # second diode of the vcp stack, well on VDD
    "mb10_w": 8.0, "mb10_l": 4.0,    # PMOS half unit into the vcn stack
    "mb11_w": 7.14, "mb11_l": 0.6,   # replica of MN1 at its current density
    "mb6_w": 2.0, "mb6_l": 1.0,      # diode of vcn above that replica
    "mb12_w": 4.0, "mb12_l": 4.0,    # NMOS quarter unit into the vckp stack
    "mb13_w": 2.86, "mb13_l": 0.6,   # replica of MP1 under vckp
    "mb14_w": 32.0, "mb14_l": 1.0,   # second diode of the vckp stack, well on its source
    "rcp_w": 0.5, "rcp_l": 40.0,     # rppd of the vcp filter
    "rcn_w": 0.5, "rcn_l": 40.0,     # rppd of the vcn filter
    "cib_w": 81.65, "cib_l": 81.65,  # nbias to VSS, 10 pF
    "cik_w": 18.26, "cik_l": 18.26,  # ibias to VSS
    "cpb_w": 36.51, "cpb_l": 36.51,  # pbias to VDD
    "cvr_w": 57.74, "cvr_l": 57.74,  # vrefn to VSS
    "ccp_w": 36.51, "ccp_l": 36.51,  # vcp to VDD
    "ccn_w": 51.64, "ccn_l": 51.64,  # vcn to VSS
    "cck_w": 18.26, "cck_l": 18.26,  # vckp to VDD

    # Feedback bank and mode switches
    "v1_w": 150.0, "v2_w": 133.0, "v3_w": 267.0, "v4_w": 800.0,
    "bank_l": 3.0,
    "sd4_w": 60.0, "sd4_l": 0.4,     # V4 source-side switch, PMOS
    "sg4_w": 30.0, "sg4_l": 0.45,    # V4 gate-side switch, NMOS
    "sg3_w": 10.0, "sg3_l": 0.45,
    "sg2_w": 10.0, "sg2_l": 0.45,
    "hold_w": 1.0, "hold_l": 0.4,    # PMOS hold switches of B2 to B4 and D4

    # Fine reset
    "mrf_w": 3.0, "mrf_l": 0.45,     # fine reset switch, gate RSTB
    "mrd_w": 2.5, "mrd_l": 0.45,     # its dummy, gate RST
    "mdf_w": 120.0, "mdf_l": 0.6,    # fine diode
    "msf_w": 2.0, "msf_l": 0.45,     # clamps OUTS to OUT while RST is low

    # Coarse reset
    "mrc_w": 16.0, "mrc_l": 0.45,    # coarse reset switch, gate on RSTC's complement
    "mrcd_w": 8.0, "mrcd_l": 0.45,  # its dummy, gate RSTC
    "mdc_w": 360.0, "mdc_l": 0.6,    # coarse diode, well on OUTSC
    "msc_w": 4.0, "msc_l": 0.45,     # clamps OUTSC to OUT while RSTC is low

    # IK source into OUTS and sink out of OUT
    "mks_w": 192.0, "mks_l": 4.0,    # 12 units of MB3, one a finger
    "mks_ng": 12,
    "mksc_w": 128.0, "mksc_l": 0.6,  # gate on vckp
    "mksw_w": 16.0, "mksw_l": 0.4,   # gate RSTB
    "mkn_w": 192.0, "mkn_l": 4.0,    # 12 units of MB1, one a finger
    "mkn_ng": 12,
    "mknc_w": 48.0, "mknc_l": 0.6,   # gate on ibias
    "mknw_w": 8.0, "mknw_l": 0.45,   # gate RST

    # Injection network
    "c50_w": 5.77, "c50_l": 5.77,
    "c500_w": 18.26, "c500_l": 18.26,
    "men50_w": 2.0, "men50_l": 0.4,  # PMOS series switches
    "men500_w": 4.0, "men500_l": 0.4,
    "mht_w": 1.0, "mht_l": 0.4,      # PMOS top-plate holds
    "mbi50_w": 2.0, "mbi50_l": 0.45,  # NMOS bottom plate to INJ
    "mbi500_w": 4.0, "mbi500_l": 0.45,
    "mbs_w": 1.0, "mbs_l": 0.45,     # NMOS bottom plate to VSS

    # Decoder and drivers
    "inv_n_w": 1.0, "inv_n_l": 0.45, "inv_p_w": 2.0, "inv_p_l": 0.4,
    "nor2_n_w": 1.0, "nor2_n_l": 0.45, "nor2_p_w": 4.0, "nor2_p_l": 0.4,
    "nand2_n_w": 2.0, "nand2_n_l": 0.45, "nand2_p_w": 2.0, "nand2_p_l": 0.4,

    # Left out of the design, derived and reported only
    "cp4": 0.0,                      # F, P4 capacitor on OUT
    "ik_boost": 0.0,                 # A, extra IK during RSTC
}

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MIM = "cap_cmim"
RPPD = "rppd"

# Devices of the reference netlist: instance, model, width key, length key
# A cap_cmim holds its two sides and an rppd the width and length of its strip.
DEVICES = (
    ("MB1C", NMOS, "mb1c_w", "mb1c_l"),
    ("MB1", NMOS, "mb1_w", "mb1_l"),
    ("MB2", NMOS, "mb2_w", "mb2_l"),
    ("MB2C", NMOS, "mb2c_w", "mb2c_l"),
    ("MB3", PMOS, "mb3_w", "mb3_l"),
    ("MB3C", PMOS, "mb3c_w", "mb3c_l"),
    ("CIK", MIM, "cik_w", "cik_l"),
    ("CIB", MIM, "cib_w", "cib_l"),
    ("CPB", MIM, "cpb_w", "cpb_l"),
    ("MB5", PMOS, "mb5_w", "mb5_l"),
    ("MB7", NMOS, "mb7_w", "mb7_l"),
    ("CVR", MIM, "cvr_w", "cvr_l"),
    ("MB8", NMOS, "mb8_w", "mb8_l"),
    ("MB9", PMOS, "mb9_w", "mb9_l"),
    ("MB4", PMOS, "mb4_w", "mb4_l"),
    ("RCP", RPPD, "rcp_w", "rcp_l"),
    ("CCP", MIM, "ccp_w", "ccp_l"),
    ("MB10", PMOS, "mb10_w", "mb10_l"),
    ("MB6", NMOS, "mb6_w", "mb6_l"),
    ("MB11", NMOS, "mb11_w", "mb11_l"),
    ("RCN", RPPD, "rcn_w", "rcn_l"),
    ("CCN", MIM, "ccn_w", "ccn_l"),
    ("MB12", NMOS, "mb12_w", "mb12_l"),
    ("MB13", PMOS, "mb13_w", "mb13_l"),
    ("MB14", PMOS, "mb14_w", "mb14_l"),
    ("CCK", MIM, "cck_w", "cck_l"),
    ("MP1", PMOS, "mp1_w", "mp1_l"),
    ("MP2", PMOS, "mp2_w", "mp2_l"),
    ("MN2", NMOS, "mn2_w", "mn2_l"),
    ("MN1", NMOS, "mn1_w", "mn1_l"),
    ("CC", MIM, "cc_w", "cc_l"),
    ("MPRE", NMOS, "mpre_w", "mpre_l"),
    ("MPRED", NMOS, "mpred_w", "mpred_l"),
    ("MV1", PMOS, "v1_w", "bank_l"),
    ("MV2", PMOS, "v2_w", "bank_l"),
    ("MV3", PMOS, "v3_w", "bank_l"),
    ("MV4", PMOS, "v4_w", "bank_l"),
    ("MSG2", NMOS, "sg2_w", "sg2_l"),
    ("MSG3", NMOS, "sg3_w", "sg3_l"),
    ("MSG4", NMOS, "sg4_w", "sg4_l"),
    ("MHG2", PMOS, "hold_w", "hold_l"),
    ("MHG3", PMOS, "hold_w", "hold_l"),
    ("MHG4", PMOS, "hold_w", "hold_l"),
    ("MSD4", PMOS, "sd4_w", "sd4_l"),
    ("MHD4", PMOS, "hold_w", "hold_l"),
    ("MRF", PMOS, "mrf_w", "mrf_l"),
    ("MRD", PMOS, "mrd_w", "mrd_l"),
    ("MDF", PMOS, "mdf_w", "mdf_l"),
    ("MSF", PMOS, "msf_w", "msf_l"),
    ("MRC", PMOS, "mrc_w", "mrc_l"),
    ("MRCD", PMOS, "mrcd_w", "mrcd_l"),
    ("MDC", PMOS, "mdc_w", "mdc_l"),
    ("MSC", PMOS, "msc_w", "msc_l"),
    ("MKS", PMOS, "mks_w", "mks_l"),
    ("MKSC", PMOS, "mksc_w", "mksc_l"),
    ("MKSW", PMOS, "mksw_w", "mksw_l"),
    ("MKN", NMOS, "mkn_w", "mkn_l"),
    ("MKNC", NMOS, "mknc_w", "mknc_l"),
    ("MKNW", NMOS, "mknw_w", "mknw_l"),
    ("C50", MIM, "c50_w", "c50_l"),
    ("MEN50", PMOS, "men50_w", "men50_l"),
    ("MHT50", PMOS, "mht_w", "mht_l"),
    ("MBI50", NMOS, "mbi50_w", "mbi50_l"),
    ("MBS50", NMOS, "mbs_w", "mbs_l"),
    ("C500", MIM, "c500_w", "c500_l"),
    ("MEN500", PMOS, "men500_w", "men500_l"),
    ("MHT500", PMOS, "mht_w", "mht_l"),
    ("MBI500", NMOS, "mbi500_w", "mbi500_l"),
    ("MBS500", NMOS, "mbs_w", "mbs_l"),
)

# Finger counts that the reference netlist gives
FINGERS = {"MN1": "mn1_ng", "MKS": "mks_ng", "MKN": "mkn_ng"}

# Gate subcircuits and their instances
GATE_DEVICES = {
    "inv": (("MN", NMOS, "inv_n"), ("MP", PMOS, "inv_p")),
    "nor2": (("MNA", NMOS, "nor2_n"), ("MNB", NMOS, "nor2_n"), ("MPA", PMOS, "nor2_p"), ("MPB", PMOS, "nor2_p")),
    "nand2": (("MNA", NMOS, "nand2_n"), ("MNB", NMOS, "nand2_n"), ("MPA", PMOS, "nand2_p"),
              ("MPB", PMOS, "nand2_p")),
}
GATE_INSTANCES = (("XNOR1", "nor2"), ("XINV1", "inv"), ("XINV2", "inv"), ("XINV3", "inv"), ("XNAND1", "nand2"),
                  ("XINV4", "inv"), ("XINV5", "inv"), ("XINV6", "inv"), ("XINV7", "inv"), ("XINV8", "inv"))

SIZES_FILE = Path("build/sizing/csa_sizes.toml")

MODES = (0, 1, 2, 3)
VARACTORS = ("V1", "V2", "V3", "V4")
SWITCHED = {"V2": ("sg2",), "V3": ("sg3",), "V4": ("sg4", "sd4")}

# Widths of the characterisation run
REFERENCE_WIDTH = 100.0
REFERENCE_SWITCH = 10.0
REFERENCE_FINGERS = 10

# Search grids in um
INPUT_WIDTHS = np.arange(10.0, 400.0 + 1e-9, 10.0)
WIDTH_RANGE = (0.5, 2000.0)


class SizingError(RuntimeError):
    """No size meets the targets"""


# Sizes and the device table
def is_size(key):
    return key.endswith(("_w", "_l", "_ng")) or key in ("cp4", "ik_boost")


def pinned_sizes(design=DESIGN):
    """Every size of the design, each one a number"""
    sizes = {key: value for key, value in design.items() if is_size(key)}
    missing = [key for key, value in sizes.items() if value is None]
    if missing:
        raise SizingError(f"{', '.join(missing)} hold no size: every size is pinned, and the code prints "
                          f"its own derivation beside it")
    return sizes


def device_entry(model, width, length):
    return {"model": model, "w": float(width), "l": float(length)}


def device_table(sizes=None):
    """Every device of the reference netlist by instance name, gate devices by subcircuit"""
    sizes = pinned_sizes() if sizes is None else sizes
    table = {}
    for instance, model, width_key, length_key in DEVICES:
        table[instance] = device_entry(model, sizes[width_key], sizes[length_key])
        if instance in FINGERS:
            table[instance]["ng"] = int(sizes[FINGERS[instance]])
    for instance, gate in GATE_INSTANCES:
        table[instance] = {"gate": gate}
    table["gate"] = {gate: {name: device_entry(model, sizes[f"{key}_w"], sizes[f"{key}_l"])
                            for name, model, key in devices}
                     for gate, devices in GATE_DEVICES.items()}
    return table


def load_sizes(path=SIZES_FILE):
    """Device table from the sizes file"""
    with Path(path).open("rb") as handle:
        return tomllib.load(handle)


# Bank and modes
def selected(mode):
    return VARACTORS[:(1, 2, 3, 4)[mode]]


def varactor_width(sizes, name):
    return sizes[f"{name.lower()}_w"]


def selected_width(sizes, mode):
    return sum(varactor_width(sizes, name) for name in selected(mode))


def ratio_widths(design, total):
    """Varactor widths of a bank of the given total width in the design ratio"""
    ratio = design["bank_ratio"]
    return {f"{name.lower()}_w": total * part / sum(ratio) for name, part in zip(VARACTORS, ratio)}


def peak_current(design, mode):
    return physics.full_charge(mode) / design["pulse"]


def charge_per_um(sizes, mode):
    """Full input of a mode over the selected width, C per um"""
    return physics.full_charge(mode) / selected_width(sizes, mode)


def round_width(width):
    return math.ceil(width * 100 - 1e-6) / 100


def mirror_ratio(sizes, output, reference):
    return (sizes[f"{output}_w"] / sizes[f"{output}_l"]) / (sizes[f"{reference}_w"] / sizes[f"{reference}_l"])


def bisect_width(feasible, low=WIDTH_RANGE[0], high=WIDTH_RANGE[1], steps=40):
    """Smallest width for which a rising predicate holds"""
    def holds(width):
        # A width whose operating point falls off the sweep cannot be used
        try:
            return feasible(width)
        except SizingError:
            return False

    if not holds(high):
        return None
    if holds(low):
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


# Operating points read from the sweeps
EXTENSIVE = ("ids", "gm", "gds", "sid", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd")


def _scaled(values, x, point, scale):
    result = {"v": point}
    for quantity, column in values.items():
        value = float(np.interp(point, x, column))
        result[quantity] = value * scale if quantity in EXTENSIVE else value
    return result


def _check_length(data, field_name, role, length):
    reference = getattr(data.bench, field_name)
    if length is not None and abs(reference.length - length) > 1e-9:
        raise SizingError(f"the {role} sweep runs at L = {reference.length} um, not the {length} um asked for")
    return reference


def gate_point(data, role, width, current=None, voltage=None, length=None):
    """Quantities of a device of the given width at a current or a gate voltage"""
    reference = _check_length(data, GATE_ROLES[role][0], role, length)
    scale = width / reference.width
    values = data.gate[role]
    x = data.gate_x
    if voltage is None:
        ids = values["ids"]
        usable = ids > 1e-13
        if not np.all(np.diff(ids[usable]) > 0):
            raise SizingError(f"the {role} current does not rise along its sweep at {data.where.name}")
        target = current / scale
        if not ids[usable][0] <= target <= ids[usable][-1]:
            raise SizingError(f"{current * 1e6:.3g} uA in a {width:.3g} um {role} device lies outside "
                              f"its sweep at {data.where.name}")
        voltage = float(np.interp(math.log(target), np.log(ids[usable]), x[usable]))
    return _scaled(values, x, voltage, scale)


def switch_point(data, role, width, level, length=None):
    """On-resistance and capacitances of a switch with source and drain at a level"""
    reference = _check_length(data, LEVEL_ROLES[role][0], role, length)
    point = _scaled(data.level[role], data.level_x, level, width / reference.width)
    point["resistance"] = 1 / point["gds"] if point["gds"] > 0 else math.inf
    point["whole"] = sum(point[q] for q in ("cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd"))
    point["side"] = point["cgs"] + point["cgsol"] + point["cjs"]
    return point


def gate_capacitance(point):
    return point["cgg"] + point["cgsol"] + point["cgdol"]


def diode_capacitance(point):
    """Gate and drain of a diode against its source and well"""
    return point["cgs"] + point["cgb"] + point["cgsol"] + point["cjd"]


@dataclass
class VaractorCurve:
    """Per-um capacitances of a varactor against its gate level below IN"""
    gate: np.ndarray
    feedback: np.ndarray
    depletion: np.ndarray
    junction: np.ndarray

    def at(self, gate):
        order = slice(None, None, -1)
        return (float(np.interp(gate, self.gate[order], self.feedback[order])),
                float(np.interp(gate, self.gate[order], self.depletion[order])),
                float(np.interp(gate, self.gate[order], self.junction[order])))


def varactor_curve(data, body):
    """C-V at the given well-to-IN bias, gate descending"""
    bodies = data.varactor_body
    if not bodies[0] <= body <= bodies[-1]:
        raise SizingError(f"varactor body bias {body:.3f} V lies outside the sweep at {data.where.name}")
    k = min(int(np.searchsorted(bodies, body)), len(bodies) - 1)
    k = max(k, 1)
    weight = (body - bodies[k - 1]) / (bodies[k] - bodies[k - 1])

    def blend(quantity):
        table = data.varactor[quantity]
        return (1 - weight) * table[k - 1] + weight * table[k]

    width = data.bench.varactor.width
    feedback = sum(blend(q) for q in ("cgs", "cgd", "cgsol", "cgdol")) / width
    depletion = blend("cgb") / width
    junction = (blend("cjs") + blend("cjd")) / width
    return VaractorCurve(gate=-data.varactor_gate, feedback=feedback, depletion=depletion,
                         junction=junction)


def mim_coefficients(data):
    """Area and edge capacitance of the kit's MIM, F/um2 and F/um"""
    (small, large), (first, second) = data.bench.mim_sides, data.mim
    matrix = np.array([[small ** 2, 4 * small], [large ** 2, 4 * large]])
    area, edge = np.linalg.solve(matrix, np.array([first, second]))
    return float(area), float(edge)


def mim_value(data, width, length=None):
    area, edge = mim_coefficients(data)
    length = width if length is None else length
    return area * width * length + 2 * edge * (width + length)


def mim_side(data, value):
    area, edge = mim_coefficients(data)
    return (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * value)) / (2 * area)


@dataclass
class Levels:
    """DC levels and the baseline C-V of one corner"""
    vdd: float
    input: dict
    inp: float
    diode: dict
    baseline: float
    curve: VaractorCurve
    feedback: float
    depletion: float
    junction: float
    share: float
    held: np.ndarray = field(repr=False)
    gate: np.ndarray = field(repr=False)


def cox_per_um(length):
    """Cox L of the PMOS card's nominal oxide, F per um of width"""
    return formulas.oxide_capacitance(oxide_thickness("pmos")) * length * 1e-12


def corner_levels(data, design, sizes, fine_step=0.001):
    """IN, baseline, share and the charge held below the baseline"""
    vdd = data.where.vdd
    input_point = gate_point(data, "input", sizes["mp1_w"], design["input_current"], length=sizes["mp1_l"])
    inp = vdd - input_point["v"]
    diode = gate_point(data, "diode", sizes["mdf_w"], design["ik"], length=sizes["mdf_l"])
    baseline = inp - diode["v"]
    curve = varactor_curve(data, vdd - inp)
    feedback, depletion, junction = curve.at(baseline - inp)

    # Integrate the C-V from the baseline down
    gate = (baseline - inp) - np.arange(0.0, 1.2, fine_step)
    order = slice(None, None, -1)
    capacitance = np.interp(gate, curve.gate[order], curve.feedback[order])
    held = formulas.cumulative_charge(gate, capacitance)
    return Levels(vdd=vdd, input=input_point, inp=inp, diode=diode, baseline=baseline, curve=curve,
                  feedback=feedback, depletion=depletion, junction=junction,
                  share=feedback / cox_per_um(sizes["bank_l"]), held=held, gate=gate)


def static_swing(levels, charge_per_um):
    if charge_per_um > levels.held[-1]:
        return math.inf
    return levels.gate[0] - float(np.interp(charge_per_um, levels.held, levels.gate))


def static_gain_ratio(levels, charge_per_um):
    """Feedback capacitance at 90% of full input over the baseline value"""
    drop = static_swing(levels, 0.9 * charge_per_um)
    if math.isinf(drop):
        return 0.0
    late, _, _ = levels.curve.at(levels.gate[0] - drop)
    return late / levels.feedback


# Switch drops
def branch_current(design, sizes, mode, name):
    return peak_current(design, mode) * varactor_width(sizes, name) / selected_width(sizes, mode)


def switch_levels(levels, switch):
    """Level of a switch's channel: gate-side switches at the baseline, SD4 at IN"""
    return levels.inp if switch == "sd4" else levels.baseline


def switch_role(switch):
    return "pswitch_on" if switch == "sd4" else "nswitch_on"


def mode_switch(data, sizes, levels, switch, width=None):
    width = sizes[f"{switch}_w"] if width is None else width
    return switch_point(data, switch_role(switch), width, switch_levels(levels, switch), length=sizes[f"{switch}_l"])


def drops(data, design, sizes, levels, mode):
    """Largest switch drop of a selected varactor at the peak current"""
    worst = 0.0
    for name in selected(mode):
        resistance = sum(mode_switch(data, sizes, levels, switch)["resistance"] for switch in SWITCHED.get(name, ()))
        worst = max(worst, formulas.switch_drop(resistance, branch_current(design, sizes, mode, name)))
    return worst


def worst_switch_current(design, sizes, switch):
    name = next(v for v, names in SWITCHED.items() if switch in names)
    return max(branch_current(design, sizes, mode, name) for mode in MODES if name in selected(mode))


def switch_drops(data, design, sizes, levels):
    """Drop of each mode switch at its largest share of the peak current"""
    result = {}
    for switch in ("sg2", "sg3", "sg4", "sd4"):
        current = worst_switch_current(design, sizes, switch)
        result[switch] = formulas.switch_drop(mode_switch(data, sizes, levels, switch)["resistance"], current)
    return result


# Capacitances
def coupled_path(data, design, sizes):
    """Coupling capacitor, coupled gate node with the refresh switch and its dummy, their series value and ratio"""
    point = gate_point(data, "coupled", sizes["mn1_w"], design["input_current"], length=sizes["mn1_l"])
    refresh = switch_point(data, "nswitch_off", sizes["mpre_w"], point["v"], length=sizes["mpre_l"])
    dummy = switch_point(data, "nswitch_on", sizes["mpred_w"], point["v"], length=sizes["mpred_l"])
    gate = gate_capacitance(point) + refresh["side"] + dummy["whole"]
    cc = mim_value(data, sizes["cc_w"], sizes["cc_l"])
    return cc, gate, formulas.series(cc, gate), formulas.coupling_ratio(cc, gate)


def input_capacitance(data, design, sizes, levels, mode, reset=False):
    """Parts of Ct in F, every switch that is on counted with its channel"""
    names = selected(mode)
    width = {name: varactor_width(sizes, name) for name in VARACTORS}
    reset_switch = {}
    for key, role in (("mrf_on", "preset_on"), ("mrf_off", "preset_off"), ("mrd_on", "preset_on"),
                      ("mrd_off", "preset_off"), ("mrc_off", "preset_off"), ("mrcd_on", "preset_on")):
        device = key.split("_")[0]
        reset_switch[key] = switch_point(data, role, sizes[f"{device}_w"], levels.inp, length=sizes[f"{device}_l"])
    pswitch = {}
    for key, role in (("sd4_on", "pswitch_on"), ("sd4_off", "pswitch_off"), ("hold_off", "pswitch_off"),
                      ("men50_off", "pswitch_off"), ("men500_off", "pswitch_off")):
        device = key.split("_")[0]
        pswitch[key] = switch_point(data, role, sizes[f"{device}_w"], levels.inp, length=sizes[f"{device}_l"])
    _, _, path, _ = coupled_path(data, design, sizes)
    at_vdd, _, _ = levels.curve.at(levels.vdd - levels.inp)

    parts = {
        "sensor": design["sensor"],
        "input_gate": gate_capacitance(levels.input),
        "coupled": path,
        "junctions": levels.junction * (width["V1"] + width["V2"] + width["V3"]),
        "v4_sd4": (levels.junction * width["V4"] + pswitch["sd4_on"]["whole"] + pswitch["hold_off"]["side"]
                   if "V4" in names else pswitch["sd4_off"]["side"]),
        "feedback": levels.feedback * sum(width[name] for name in names),
        "unselected": at_vdd * sum(width[name] for name in ("V2", "V3") if name not in names),
        "injection": pswitch["men50_off"]["side"] + pswitch["men500_off"]["side"],
    }

    # Count both dummies on IN with their whole channel while they are on
    if reset:
        parts["reset_switches"] = (reset_switch["mrf_on"]["whole"] + 2 * reset_switch["mrd_off"]["side"]
                                   + reset_switch["mrc_off"]["side"] + reset_switch["mrcd_on"]["whole"])
    else:
        parts["reset_switches"] = (reset_switch["mrf_off"]["side"] + reset_switch["mrd_on"]["whole"]
                                   + reset_switch["mrc_off"]["side"] + reset_switch["mrcd_on"]["whole"])
    parts["total"] = sum(parts.values())
    return parts


def clamp_capacitance(data, sizes, levels, reset):
    """Switches that the clamps put on OUT

    MSF ties OUTS to OUT while RST is low and MSC ties OUTSC to OUT while RSTC is low, so outside reset
    the off fine switch, the off IK switch and the off coarse switch load OUT with their OUTS and OUTSC sides.
    The fine reset runs after RSTC, so MSC stays on and MSF is off.
    """
    def at_out(role, key):
        return switch_point(data, role, sizes[f"{key}_w"], levels.baseline, length=sizes[f"{key}_l"])

    coarse = at_out("preset_on", "msc")["whole"] + at_out("preset_off", "mrc")["side"]
    if reset:
        return coarse + at_out("preset_off", "msf")["side"]
    return (coarse + at_out("preset_on", "msf")["whole"] + at_out("preset_off", "mrf")["side"]
            + at_out("pswitch_off", "mksw")["side"])


def out_capacitance(data, design, sizes, levels, mode, reset=False, p4=0.0):
    """Parts of the OUT load in F"""
    names = selected(mode)
    switches = 0.0
    for name, keys in SWITCHED.items():
        gate_switch = keys[0]
        if name in names:
            switches += mode_switch(data, sizes, levels, gate_switch)["whole"]
            switches += switch_point(data, "pswitch_off", sizes["hold_w"], levels.baseline,
                                     length=sizes["hold_l"])["side"]
        else:
            switches += switch_point(data, "nswitch_off", sizes[f"{gate_switch}_w"], levels.baseline,
                                     length=sizes[f"{gate_switch}_l"])["side"]
    sink_switch = switch_point(data, "nswitch_on" if reset else "nswitch_off", sizes["mknw_w"], levels.baseline,
                               length=sizes["mknw_l"])
    switches += sink_switch["whole"] if reset else sink_switch["side"]
    switches += clamp_capacitance(data, sizes, levels, reset)
    drains = 0.0
    for role, key in (("pcascode", "mp2"), ("ncascode", "mn2")):
        point = gate_point(data, role, sizes[f"{key}_w"], design["input_current"], length=sizes[f"{key}_l"])
        drains += point["cjd"] + point["cgdol"] + max(point["cgd"], 0.0)

    # Short both diodes by their clamps, except the fine one during reset
    parts = {
        "depletion": levels.depletion * selected_width(sizes, mode),
        "diode_gate": diode_capacitance(levels.diode) if reset else 0.0,
        "load": design["load"],
        "switches": switches,
        "drains": drains,
        "p4": p4 if reset and mode != 3 else 0.0,
    }
    parts["total"] = sum(parts.values())
    return parts


def bias_currents(design, sizes):
    """Current of each mirror output of the bias, and of MB1 and MB3

    MB3 carries the current of MB2 through the two cascodes. MB8 and MB12 copy MB1, while MB5 and MB10 copy
    MB3.
    """
    bias = design["bias_current"]
    branch = bias * mirror_ratio(sizes, "mb2", "mb1")
    currents = {"mb1": bias, "mb2": branch, "mb3": branch}
    for key in ("mb8", "mb12"):
        currents[key] = bias * mirror_ratio(sizes, key, "mb1")
    for key in ("mb5", "mb10"):
        currents[key] = branch * mirror_ratio(sizes, key, "mb3")
    return currents


def supply(design, sizes, p4, frame):
    """Mean supply current over a frame at 3.3 V, with IK on for P4"""
    currents = bias_currents(design, sizes)
    parts = {
        "input": design["input_current"],
        "bias": design["bias_current"],
        "branches": sum(currents[key] for key in ("mb2", "mb5", "mb8", "mb10", "mb12")),
        "ik": design["ik"] * p4 / frame,
        "boost": sizes["ik_boost"] * design["rstc"] / frame,
    }
    parts["total"] = formulas.supply_current(design["input_current"], design["bias_current"], parts["branches"],
                                             design["ik"], p4 / frame, sizes["ik_boost"], design["rstc"] / frame)
    return parts


def matched_boost(design, sizes):
    """IK boost that runs the coarse diode at the fine diode's current density"""
    return design["ik"] * sizes["mdc_w"] / sizes["mdf_w"]


# Bias and mirrors
def cascode_levels(data, design, sizes, levels, coupled_point):
    """Cascode gates from the bias stacks and the NMOS gate the pull-down needs

    MB4 and MB1C sit above another diode, so each is read from the sweep whose source lies above its body,
    MB4 from the PMOS cascode and MB1C from the NMOS cascode. Those sweeps lift the source by the input
    device's drop and the coupled device's drain level, not by the diode below, so the body effect is close
    but not exact.
    """
    vdd = data.where.vdd
    currents = bias_currents(design, sizes)

    # Take vcp below the MP1 replica and vcn above the MN1 replica
    input_replica = gate_point(data, "input", sizes["mb9_w"], currents["mb8"], length=sizes["mb9_l"])
    stack = gate_point(data, "pcascode", sizes["mb4_w"], currents["mb8"], length=sizes["mb4_l"])
    coupled_replica = gate_point(data, "coupled", sizes["mb11_w"], currents["mb10"], length=sizes["mb11_l"])
    above = gate_point(data, "nstack", sizes["mb6_w"], currents["mb10"], length=sizes["mb6_l"])
    replica = gate_point(data, "coupled", sizes["mb7_w"], currents["mb5"], length=sizes["mb7_l"])
    pcascode = gate_point(data, "pcascode", sizes["mp2_w"], design["input_current"], length=sizes["mp2_l"])
    ncascode = gate_point(data, "ncascode", sizes["mn2_w"], design["input_current"], length=sizes["mn2_l"])
    drop = input_replica["v"] + stack["v"]
    ncascode_gate = coupled_replica["v"] + above["v"]

    # Take vckp and vckn of the IK cascodes
    source_replica = gate_point(data, "input", sizes["mb13_w"], currents["mb12"], length=sizes["mb13_l"])
    source_stack = gate_point(data, "pstack", sizes["mb14_w"], currents["mb12"], length=sizes["mb14_l"])
    sink_unit = gate_point(data, "nmirror", sizes["mb1_w"], currents["mb1"], length=sizes["mb1_l"])
    sink_stack = gate_point(data, "ncascode", sizes["mb1c_w"], currents["mb1"], length=sizes["mb1c_l"])

    # Keep MN1 saturated at the peak sink current
    sink_peak = gate_point(data, "coupled", sizes["mn1_w"], voltage=coupled_point["v"] + design["sink_gate_rise"])
    ncascode_peak = gate_point(data, "ncascode", sizes["mn2_w"], sink_peak["ids"])
    return {
        "pcascode_drop": drop,
        "pcascode_gate": vdd - drop,
        "input_vsd": drop - pcascode["v"],
        "replica": replica["v"],
        "ncascode_gate": ncascode_gate,
        "ncascode_required": ncascode_peak["v"] + sink_peak["vdss"] + design["ncascode_margin"],
        "coupled_vds": ncascode_gate - ncascode["v"],
        "sink_peak": sink_peak["ids"],
        "source_cascode_gate": vdd - source_replica["v"] - source_stack["v"],
        "sink_cascode_gate": sink_unit["v"] + sink_stack["v"],
    }


MIRROR_DEVICES = (
    # name, kind, role, key, current key
    ("MKS", "pmos", "pmirror", "mks", "ik"),
    ("MB3", "pmos", "pmirror", "mb3", "bias_current"),
    ("MKN", "nmos", "nmirror", "mkn", "ik"),
    ("MB2", "nmos", "nmirror", "mb2", "bias_current"),
)


def ik_mismatch(data, design, sizes, mismatch):
    """Sigma of IK minus its sink and the part of each device in A

    IK is MB3's current copied by MKS and the sink is MB1's copied by MKN. MB3 carries MB2's copy of MB1, so
    MB1 drops out of the difference and MB2, MB3, MKS and MKN remain.
    """
    parts = {}
    for name, kind, role, key, current in MIRROR_DEVICES:
        width, length = sizes[f"{key}_w"], sizes[f"{key}_l"]
        point = gate_point(data, role, width, design[current], length=length)
        relative = formulas.mismatch_sigma(point["gm"] / point["ids"], mismatch[(kind, "delvto")],
                                           mismatch[(kind, "factuo")], width * length,
                                           mismatch[(kind, "dw")] * 1e6, mismatch[(kind, "dl")] * 1e6,
                                           width, length)
        parts[name] = design["ik"] * relative
    return math.sqrt(sum(part * part for part in parts.values())), parts


def ik_headroom(data, design, sizes, levels, cascodes):
    """Saturation margins of the IK devices, each cascode taken as saturated"""
    ik = design["ik"]
    source = gate_point(data, "pmirror", sizes["mks_w"], ik, length=sizes["mks_l"])
    source_cascode = gate_point(data, "pcascode", sizes["mksc_w"], ik, length=sizes["mksc_l"])
    source_switch = switch_point(data, "pswitch_on", sizes["mksw_w"], levels.inp, length=sizes["mksw_l"])
    sink = gate_point(data, "nmirror", sizes["mkn_w"], ik, length=sizes["mkn_l"])
    sink_cascode = gate_point(data, "ncascode", sizes["mknc_w"], ik, length=sizes["mknc_l"])
    sink_switch = switch_point(data, "nswitch_on", sizes["mknw_w"], levels.baseline, length=sizes["mknw_l"])
    source_node = cascodes["source_cascode_gate"] + source_cascode["v"]
    sink_node = cascodes["sink_cascode_gate"] - sink_cascode["v"]
    return {
        "gm_id": (source["gm"] / source["ids"], sink["gm"] / sink["ids"]),
        "mks": levels.vdd - source_node - source["vdss"],
        "mksc": source_node - (levels.inp + source_switch["resistance"] * ik) - source_cascode["vdss"],
        "mkn": sink_node - sink["vdss"],
        "mknc": (levels.baseline - sink_switch["resistance"] * ik) - sink_node - sink_cascode["vdss"],
        "sink_node": sink_node,
    }


# Figures of one corner
def white_noise(data, design, input_point, coupled_point):
    """White noise of each input device, from .noise when the run had it"""
    if data.noise:
        return data.noise["en_input"], data.noise["en_coupled"], ".noise"
    return (math.sqrt(input_point["sid"]) / input_point["gm"],
            math.sqrt(coupled_point["sid"]) / coupled_point["gm"], "sid")


class Uniform:
    """Linear interpolation on a uniform grid, clamped at its ends"""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        self.start = float(x[0])
        self.step = float(x[1] - x[0])
        if not np.allclose(np.diff(x), self.step, rtol=1e-6, atol=1e-12):
            raise ValueError("the grid is not uniform")
        self.values = [float(value) for value in y]
        self.last = len(self.values) - 1

    def __call__(self, x):
        position = (x - self.start) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[-1]
        k = int(position)
        return self.values[k] + (position - k) * (self.values[k + 1] - self.values[k])


def full_input(levels, sizes, mode, ct, c_out, gm):
    """Small-signal loop at the full input of a mode, where the selected varactors hold the charge"""
    swing = static_swing(levels, charge_per_um(sizes, mode))
    feedback, depletion, _ = levels.curve.at(levels.gate[0] - swing)
    width = selected_width(sizes, mode)
    cf = feedback * width
    ct_full = ct["total"] - ct["feedback"] + cf
    c_out_full = c_out["total"] - c_out["depletion"] + depletion * width
    beta = cf / ct_full
    return {"cf": cf, "beta": beta, "c_out": c_out_full, "tau": formulas.loop_time_constant(c_out_full, gm, beta)}


def full_step(data, design, sizes, levels, mode, ct, c_out, coupling, coupled_point, step=0.02e-9, span=150e-9):
    """Full input of a mode on a two-node model of IN and OUT

    The input pair pulls OUT down with its large-signal currents, the selected varactors couple IN and OUT with
    their C-V, and everything else on either node is a fixed capacitance. The cascodes, the switch drops and the
    reset paths are left out.
    """
    width = selected_width(sizes, mode)
    order = slice(None, None, -1)
    feedback = Uniform(levels.curve.gate[order], levels.curve.feedback[order] * width)
    depletion = Uniform(levels.curve.gate[order], levels.curve.depletion[order] * width)
    c_in = ct["total"] - ct["feedback"]
    c_load = c_out["total"] - c_out["depletion"]
    start = levels.baseline - levels.inp
    input_current = Uniform(data.gate_x, data.gate["input"]["ids"] * sizes["mp1_w"] / data.bench.input.width)
    coupled_current = Uniform(data.gate_x, data.gate["coupled"]["ids"] * sizes["mn1_w"] / data.bench.coupled.width)
    vsg = levels.input["v"]
    vgs = coupled_point["v"]
    rest = coupled_current(vgs) - input_current(vsg)
    source = physics.full_charge(mode) / design["pulse"]

    def slopes(time, rise, fall):
        current = source if time < design["pulse"] else 0.0
        pull = coupled_current(vgs + coupling * rise) - input_current(vsg - rise) - rest
        cf = feedback(start + fall - rise)
        on_in = c_in + cf
        on_out = c_load + depletion(start + fall - rise) + cf
        determinant = on_in * on_out - cf * cf
        return (current * on_out - cf * pull) / determinant, (cf * current - on_in * pull) / determinant

    # Integrate by Heun's method
    rise = fall = 0.0
    outs = [0.0]
    peak_in = 0.0
    for k in range(int(round(span / step))):
        time = k * step
        first = slopes(time, rise, fall)
        second = slopes(time + step, rise + step * first[0], fall + step * first[1])
        rise += step * (first[0] + second[0]) / 2
        fall += step * (first[1] + second[1]) / 2
        outs.append(fall)
        peak_in = max(peak_in, rise)

    # Take the last time OUT lies outside 1% of its static step
    final = -static_swing(levels, charge_per_um(sizes, mode))
    band = 0.01 * abs(final)
    outside = [k for k, value in enumerate(outs) if abs(value - final) > band]
    if not outside:
        settle = 0.0
    elif outside[-1] == len(outs) - 1:
        settle = math.inf
    else:
        settle = (outside[-1] + 1) * step
    return {"settle": settle, "peak": -min(outs), "in_peak": peak_in, "end": outs[-1]}


def evaluate_corner(data, design, sizes, mismatch=None, p4=0.0, transient=True):
    """Every printed figure of one corner

    The P4 capacitor p4 enters only its own reset figures. Without transient the full-input step is left out.
    """
    levels = corner_levels(data, design, sizes)
    vdd = data.where.vdd
    temp = data.where.temp
    input_point = levels.input
    coupled_point = gate_point(data, "coupled", sizes["mn1_w"], design["input_current"], length=sizes["mn1_l"])
    cc, gate, _, coupling = coupled_path(data, design, sizes)
    gm = formulas.amplifier_gm(input_point["gm"], coupled_point["gm"], coupling)
    en_input, en_coupled, source = white_noise(data, design, input_point, coupled_point)
    en = formulas.combined_noise(input_point["gm"], en_input, coupled_point["gm"], en_coupled, coupling)
    fine_switch = switch_point(data, "preset_on", sizes["mrf_w"], levels.inp, length=sizes["mrf_l"])
    diode_conductance = levels.diode["gm"] + levels.diode["gds"]
    resistance = fine_switch["resistance"] + 1 / diode_conductance
    cascodes = cascode_levels(data, design, sizes, levels, coupled_point)
    statics = {mode: static_swing(levels, charge_per_um(sizes, mode)) for mode in MODES}
    ratios = {mode: static_gain_ratio(levels, charge_per_um(sizes, mode)) for mode in MODES}
    before = dict(sizes, v1_w=design["v1_before"])

    corner_figures = {
        "vdd": vdd,
        "in": levels.inp,
        "input_vsg": input_point["v"],
        "input_gm": input_point["gm"],
        "input_gm_id": input_point["gm"] / input_point["ids"],
        "input_vdss": input_point["vdss"],
        "coupled_vgs": coupled_point["v"],
        "coupled_gm": coupled_point["gm"],
        "coupled_gm_id": coupled_point["gm"] / coupled_point["ids"],
        "coupled_gate": gate,
        "cc": cc,
        "coupling": coupling,
        "gm": gm,
        "en_input": en_input,
        "en_coupled": en_coupled,
        "en": en,
        "noise_source": source,
        **cascodes,
        "diode_vsg": levels.diode["v"],
        "diode_gm": diode_conductance,
        "baseline": levels.baseline,
        "share": levels.share,
        "static_swing": max(statics.values()),
        "gain_ratio": min(ratios.values()),
        "mode0_before": static_swing(levels, charge_per_um(before, 0)),
        "fine_switch": fine_switch["resistance"],
        "reset_resistance": resistance,
        "switch_drops": switch_drops(data, design, sizes, levels),
        "injection": tuple(mim_value(data, sizes[f"{key}_w"], sizes[f"{key}_l"]) for key in ("c50", "c500")),
        "temp": temp,
    }

    # Take the figures of each mode
    modes = {}
    for mode in MODES:
        ct = input_capacitance(data, design, sizes, levels, mode)
        ct_reset = input_capacitance(data, design, sizes, levels, mode, reset=True)
        c_out = out_capacitance(data, design, sizes, levels, mode)
        c_out_reset = out_capacitance(data, design, sizes, levels, mode, reset=True)
        c_out_p4 = out_capacitance(data, design, sizes, levels, mode, reset=True, p4=p4)
        cf0 = ct["feedback"]
        feedback = cf0 / ct["total"]
        loop_tau = formulas.loop_time_constant(c_out["total"], gm, feedback)
        a, b = formulas.reset_quadratic(c_out_reset["total"], gm, resistance, ct_reset["total"], cf0)
        reset_tau = formulas.decay_time(a, b)
        reset_tau_p4 = formulas.decay_time(*formulas.reset_quadratic(c_out_p4["total"], gm, resistance,
                                                                     ct_reset["total"], cf0))
        white = formulas.white_enc(en, ct["total"], design["tau"])
        reset_part = formulas.reset_enc(temp, ct["total"], loop_tau, design["tau"])
        refresh = formulas.refresh_enc(temp, cc + gate, coupled_point["gm"], gm, ct["total"],
                                       design["pre_lead"], reset_tau)
        total = formulas.quadrature(white, reset_part, refresh)
        electrons = physics.electrons_per_photon(physics.MODE_ENERGY_EV[mode])
        drop = drops(data, design, sizes, levels, mode)
        if transient:
            step = full_step(data, design, sizes, levels, mode, ct, c_out, coupling, coupled_point)
        else:
            step = {"settle": math.nan, "peak": math.nan, "in_peak": math.nan, "end": math.nan}
        modes[mode] = {
            "static_swing": statics[mode],
            "gain_ratio": ratios[mode],
            "drop": drop,
            "swing": statics[mode] + drop,
            "ct": ct,
            "ct_reset": ct_reset,
            "cf0": cf0,
            "feedback": feedback,
            "c_out": c_out,
            "c_out_reset": c_out_reset,
            "c_out_p4": c_out_p4,
            "loop_tau": loop_tau,
            "a": a,
            "b": b,
            "two_a_over_b": 2 * a / b,
            "reset_tau": reset_tau,
            "reset_tau_p4": reset_tau_p4,
            "full": full_input(levels, sizes, mode, ct, c_out, gm),
            "step": step,
            "enc_white": white / formulas.ELEMENTARY_CHARGE,
            "enc_reset": reset_part / formulas.ELEMENTARY_CHARGE,
            "enc_refresh": refresh / formulas.ELEMENTARY_CHARGE,
            "enc": total / formulas.ELEMENTARY_CHARGE,
            "enc_photons": total / formulas.ELEMENTARY_CHARGE / electrons,
        }

    # Find the IK that meets the reset limit
    # The fine diode and switch scale with IK at a constant density, so R falls as 1/IK.
    limit = design["p4_worst"] / math.log(100)
    allowed = min(reset_resistance_for(limit, figures["c_out_reset"]["total"], gm, figures["ct_reset"]["total"],
                                       figures["cf0"]) for figures in modes.values())
    corner_figures["reset_ik"] = design["ik"] * resistance / allowed if allowed > 0 else math.inf

    # Add the IK mirrors and the boost that the design leaves out
    if mismatch is not None:
        sigma, parts = ik_mismatch(data, design, sizes, mismatch)
        corner_figures["mismatch"] = sigma
        corner_figures["mismatch_parts"] = parts
        corner_figures["ik_headroom"] = ik_headroom(data, design, sizes, levels, cascodes)
        boost = matched_boost(design, sizes)
        corner_figures["boost"] = boost
        corner_figures["boost_slew"] = modes[3]["c_out_reset"]["total"] * modes[3]["swing"] / boost
    return corner_figures, modes


def reset_resistance_for(limit, c_out, gm, ct, cf0):
    """Largest series resistance whose reset loop decays within the limit"""
    def decay(resistance):
        return formulas.decay_time(*formulas.reset_quadratic(c_out, gm, resistance, ct, cf0))

    if decay(0.0) >= limit:
        return 0.0
    low, high = 0.0, 1.0
    while decay(high) < limit:
        low, high = high, 2 * high
    for _ in range(60):
        middle = (low + high) / 2
        if decay(middle) < limit:
            low = middle
        else:
            high = middle
    return low


# Benches
def reference_bench(design):
    """Reference devices at the design's lengths, the bias stacks at their own size"""
    def device(kind, length, width=REFERENCE_WIDTH):
        return Device(kind, width, length, REFERENCE_FINGERS)

    return Bench(
        input=device("pmos", design["mp1_l"]),
        coupled=device("nmos", design["mn1_l"]),
        pcascode=device("pmos", design["mp2_l"]),
        ncascode=device("nmos", design["mn2_l"]),
        diode=device("pmos", design["mdf_l"]),
        pmirror=device("pmos", design["mks_l"]),
        nmirror=device("nmos", design["mkn_l"]),
        pswitch=Device("pmos", REFERENCE_SWITCH, design["sd4_l"], 1),
        nswitch=Device("nmos", REFERENCE_SWITCH, design["sg4_l"], 1),
        preset=Device("pmos", REFERENCE_SWITCH, design["mrf_l"], 1),
        varactor=Device("pmos", 6 * 17.5, design["bank_l"], 6),
        pstack=Device("pmos", design["mb14_w"], design["mb14_l"], 1),
        nstack=Device("nmos", design["mb6_w"], design["mb6_l"], 1),
    )


def netlist_device(sizes, kind, key):
    """A device as the reference netlist draws it, one finger unless it names more"""
    return Device(kind, sizes[f"{key}_w"], sizes[f"{key}_l"], int(sizes.get(f"{key}_ng", 1)))


def picked_bench(design, sizes, figures):
    """Devices of the design at the levels the first run found, with the noise runs"""
    return Bench(
        input=netlist_device(sizes, "pmos", "mp1"),
        coupled=netlist_device(sizes, "nmos", "mn1"),
        pcascode=netlist_device(sizes, "pmos", "mp2"),
        ncascode=netlist_device(sizes, "nmos", "mn2"),
        diode=netlist_device(sizes, "pmos", "mdf"),
        pmirror=netlist_device(sizes, "pmos", "mks"),
        nmirror=netlist_device(sizes, "nmos", "mkn"),
        pswitch=netlist_device(sizes, "pmos", "sd4"),
        nswitch=netlist_device(sizes, "nmos", "sg4"),
        preset=netlist_device(sizes, "pmos", "mrc"),
        varactor=Device("pmos", sizes["v4_w"], sizes["bank_l"], 1),
        pstack=netlist_device(sizes, "pmos", "mb14"),
        nstack=netlist_device(sizes, "nmos", "mb6"),
        input_vsd=round(figures["input_vsd"], 4),
        coupled_vds=round(figures["coupled_vds"], 4),
        pmirror_drop=round(figures["vdd"] - figures["in"], 4),
        nmirror_drain=round(figures["ik_headroom"]["sink_node"], 4),
        out_drop=round(figures["vdd"] - figures["baseline"], 4),
        replica_level=round(figures["replica"], 4),
        noise=NoiseBias(design["input_current"], round(figures["input_vsg"], 4),
                        round(figures["coupled_vgs"], 4), design["white_frequency"]),
    )
