"""Mismatch of IK against its sink"""

import math
from dataclasses import dataclass

from bagstrand.sizing import csa, report

# Devices of the IK source, the sink and the bias legs between them and IBIAS
# name, kind, sweep role, size key, branch current
DEVICES = (
    ("MKS", "pmos", "pmirror", "mks", "ik"),
    ("MB3", "pmos", "pmirror", "mb3", "mb3"),
    ("MB2", "nmos", "nmirror", "mb2", "mb2"),
    ("MB1", "nmos", "nmirror", "mb1", "mb1"),
    ("MKN", "nmos", "nmirror", "mkn", "ik"),
    ("MKSC", "pmos", "pcascode", "mksc", "ik"),
    ("MB3C", "pmos", "pcascode", "mb3c", "mb3"),
    ("MKNC", "nmos", "ncascode", "mknc", "ik"),
    ("MB2C", "nmos", "ncascode", "mb2c", "mb2"),
    ("MB1C", "nmos", "ncascode", "mb1c", "mb1"),
)
NAMES = tuple(name for name, *_ in DEVICES)

# Mirror devices, which a larger unit area scales
MIRRORS = ("MKS", "MB3", "MB2", "MB1", "MKN")


@dataclass(frozen=True)
class Part:
    """One device's share of sigma(dI)

    The gains give the change of dI/IK, dI being IK minus the sink, per volt of threshold shift and per
    unit of relative current factor. A width or length error acts through the factor gain.
    """
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    current: float
    gm_id: float
    threshold_gain: float
    factor_gain: float
    sigma_threshold: float
    sigma_factor: float
    sigma_length: float
    sigma_width: float
    sigma: float


@dataclass(frozen=True)
class Estimate:
    corner: str
    ik: float
    budget: float
    area: float
    parts: tuple

    @property
    def sigma(self):
        return math.sqrt(sum(part.sigma ** 2 for part in self.parts))

    @property
    def holds(self):
        return self.sigma <= self.budget

    def part(self, name):
        return next(part for part in self.parts if part.name == name)

    def area_factor(self):
        """Area of the mirror devices, in times their drawn area at the same W/L, that meets the budget"""
        scaled = sum(part.sigma ** 2 for part in self.parts if part.name in MIRRORS)
        fixed = sum(part.sigma ** 2 for part in self.parts if part.name not in MIRRORS)
        room = self.budget ** 2 - fixed
        return self.area * scaled / room if room > 0 else math.inf


def gains(points):
    """Threshold and factor gains of every device from gm/Id and gds/Id

    A positive threshold shift lowers the current of either kind, as the kit's delvto does. MB1 is the
    reference of both MB2 and MKN, so its share is the difference of their gm/Id and vanishes at equal
    current density. A cascode moves its mirror device's drain by its own threshold shift, which reaches
    the current through that device's gds/Id. A reference diode or a cascode that is stronger needs less
    gate drive, so a factor change acts on it as a threshold shift of -1/(gm/Id).
    """
    gm_id = {name: point["gm"] / point["ids"] for name, point in points.items()}
    gds_id = {name: point["gds"] / point["ids"] for name, point in points.items()}
    threshold = {
        "MKS": -gm_id["MKS"],
        "MB3": gm_id["MKS"],
        "MB2": -gm_id["MB2"],
        "MB1": gm_id["MB2"] - gm_id["MKN"],
        "MKN": gm_id["MKN"],
        "MKSC": -gds_id["MKS"],
        "MB3C": gds_id["MB3"] * gm_id["MKS"] / gm_id["MB3"],
        "MKNC": gds_id["MKN"],
        "MB2C": -gds_id["MB2"],
        "MB1C": gds_id["MB2"] - gds_id["MKN"],
    }
    factor = {name: -gain / gm_id[name] for name, gain in threshold.items()}
    factor.update(MKS=1.0, MB2=1.0, MKN=-1.0)
    return threshold, factor, gm_id


def pelgrom(coefficients, kind, width, length):
    """Sigma of threshold (V), current factor, length and width (relative) of one device, sizes in um

    The kit draws delvto and factuo per instance with the sigma of its card divided by sqrt(W L), W being
    the whole width over every finger, and draws W and L with a fixed sigma whatever the size.
    """
    root = math.sqrt(width * length)
    return (coefficients[(kind, "delvto")] / root, coefficients[(kind, "factuo")] / root,
            coefficients[(kind, "dl")] * 1e6 / length, coefficients[(kind, "dw")] * 1e6 / width)


def estimate(data, design, sizes, coefficients, area=1.0):
    """sigma(dI) and each device's part at the operating points of one characterisation run

    With area the mirror devices are taken at that many times their drawn area at the same W/L, which
    leaves their operating points as they are. The cascodes stay as drawn.
    """
    currents = dict(csa.bias_currents(design, sizes), ik=design["ik"])
    points = {}
    for name, kind, role, key, branch in DEVICES:
        points[name] = csa.gate_point(data, role, sizes[f"{key}_w"], currents[branch], length=sizes[f"{key}_l"])
    threshold, factor, gm_id = gains(points)

    # Add each device in quadrature
    parts = []
    for name, kind, _, key, branch in DEVICES:
        width, length = sizes[f"{key}_w"], sizes[f"{key}_l"]
        stretch = math.sqrt(area) if name in MIRRORS else 1.0
        sigma_vt, sigma_factor, sigma_length, sigma_width = pelgrom(coefficients, kind, width * stretch,
                                                                    length * stretch)
        shape = math.sqrt(sigma_factor ** 2 + sigma_length ** 2 + sigma_width ** 2)
        relative = math.hypot(threshold[name] * sigma_vt, factor[name] * shape)
        parts.append(Part(name=name, kind=kind, width=width, length=length, fingers=int(sizes.get(f"{key}_ng", 1)),
                          current=currents[branch], gm_id=gm_id[name], threshold_gain=threshold[name],
                          factor_gain=factor[name], sigma_threshold=sigma_vt, sigma_factor=sigma_factor,
                          sigma_length=sigma_length, sigma_width=sigma_width, sigma=design["ik"] * relative))
    return Estimate(corner=data.where.name, ik=design["ik"], budget=design["mismatch_max"], area=area,
                    parts=tuple(parts))


def shown(value, digits=4):
    """A gain rounded to its printed digits, so that a zero prints without a sign"""
    return round(value, digits) + 0.0


def verdict(value):
    return "yes" if value else "no"


def tables(reference, picked=None):
    """Each device's part at typ and the total at every corner

    reference and picked map corners to the estimates of the reference runs and of the design's devices.
    """
    typical = reference["typ"] if "typ" in reference else next(iter(reference.values()))
    rows = []
    for part in typical.parts:
        size = f"{part.width:g}/{part.length:g}" + (f" ng={part.fingers}" if part.fingers > 1 else "")
        rows.append((part.name, part.kind, size, part.width * part.length, part.current * 1e6, part.gm_id,
                     shown(part.threshold_gain), shown(part.factor_gain), part.sigma_threshold * 1e3,
                     part.sigma_factor * 100, part.sigma_length * 100, part.sigma * 1e9))
    rows.append(("total", "", "", None, None, None, None, None, None, None, None, typical.sigma * 1e9))
    devices = report.table(
        f"IK against its sink at {typical.corner}, {typical.ik * 1e6:.0f} uA, from the reference devices' "
        f"sweeps (gains in dI/IK per V of threshold and per unit of current factor, part in nA, "
        f"budget {typical.budget * 1e9:.0f} nA)", [
            ("device", 6, ""), ("kind", 4, ""), ("W/L um", 15, ""), ("area um2", 8, ".1f"), ("I uA", 5, ".2f"),
            ("gm/Id", 5, ".2f"), ("Vt gain", 8, ".4f"), ("beta gain", 9, ".4f"), ("sVt mV", 6, ".3f"),
            ("sbeta %", 7, ".4f"), ("sL %", 6, ".4f"), ("part nA", 7, ".1f")], rows)

    rows = []
    for name, value in reference.items():
        other = picked.get(name) if picked else None
        rows.append((name, value.sigma * 1e6, other.sigma * 1e6 if other else None, value.budget * 1e6,
                     verdict(value.holds and (other is None or other.holds)), value.area_factor()))
    corners = report.table("sigma(dI) in uA from the reference devices and from the design's devices, and the "
                           "mirror area that meets the budget, in times the drawn area at the same W/L", [
        ("corner", 9, ""), ("reference", 9, ".3f"), ("design", 6, ".3f"), ("budget", 6, ".2f"),
        ("within", 6, ""), ("area x", 6, ".2f")], rows)
    return "\n".join([devices, corners])
