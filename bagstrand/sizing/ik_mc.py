"""Monte Carlo check of the IK mismatch"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from bagstrand import spice
from bagstrand.sizing import csa, devices, margins, mismatch, report

NETLIST = margins.NETLIST
CORNER = "typ"
SAMPLES = 40

# Two-sided confidence of the sample sigma against the estimate
CONFIDENCE = 0.99

# Largest departure from 1 of the samples' slope on the estimate's own prediction
SLOPE_TOLERANCE = 0.1

# Switches of the IK source and sink, where the currents are read
SWITCHES = {"MKSW": "pmos", "MKNW": "nmos"}
KINDS = {**{name: kind for name, kind, *_ in mismatch.DEVICES}, **SWITCHES}

# Instance parameters that the kit draws for each device
DRAWN = ("delvto", "factuo", "l", "w")
CURRENTS = ("ik_source", "ik_sink")
LEVELS = ("out_level", "outs_level")

# Far from IK, a current means the deck is not in the reset state
CURRENT_RANGE = (0.5, 1.5)

DONE = "ik currents printed"


class CheckError(RuntimeError):
    """The check could not run or read its samples"""


@dataclass(frozen=True)
class Sample:
    seed: int
    source: float
    sink: float
    drawn: dict

    @property
    def difference(self):
        return self.source - self.sink


@dataclass(frozen=True)
class Comparison:
    count: int
    sigma: float
    estimate: float
    low: float
    high: float
    slope: float
    residual: float
    mean: float

    @property
    def ratio(self):
        return self.sigma / self.estimate

    @property
    def within(self):
        return self.low <= self.ratio <= self.high

    @property
    def tracks(self):
        return abs(self.slope - 1) <= SLOPE_TOLERANCE

    @property
    def holds(self):
        return self.within and self.tracks

    def describe(self):
        return (f"sigma(dI) over {self.count} samples is {self.sigma * 1e9:.1f} nA, {self.ratio:.3f} of the "
                f"estimate {self.estimate * 1e9:.1f} nA (band {self.low:.3f} to {self.high:.3f}), and dI follows "
                f"the estimate's prediction with a slope of {self.slope:.3f} (within {SLOPE_TOLERANCE:g} of 1)")


@dataclass(frozen=True)
class Result:
    data: devices.Data
    estimate: mismatch.Estimate
    levels: dict
    samples: tuple
    comparison: Comparison
    seconds: float


# Read the netlist
def probe_netlist(path):
    """The amplifier renamed csa_probe with OUTS as a last port"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    text = path.read_text()
    if not margins.HEADER.search(text):
        raise CheckError(f"netlist {path} holds no subcircuit csa {margins.PORTS}")

    # Check the kind of each probed device
    kinds, nodes = {}, {}
    for line in margins.subcircuits(text)["csa"]:
        words = line.split()
        name = words[0][1:].upper() if words else ""
        if words and words[0][0] in "xX" and name in KINDS:
            kinds[name] = margins.instance_cell(line).removeprefix("sg13_hv_")
            nodes[name] = [word.lower() for word in words[1:5]]
    missing = [name for name in KINDS if name not in kinds]
    if missing:
        raise CheckError(f"netlist {path} lacks {', '.join(missing)}")
    wrong = [f"{name} is {kinds[name]}" for name, kind in KINDS.items() if kinds[name] != kind]
    if wrong:
        raise CheckError(f"{', '.join(wrong)} in {path}, where the sizing takes the other kind")
    if "outs" not in nodes["MKSW"]:
        raise CheckError(f"MKSW in {path} does not reach node outs")
    return margins.HEADER.sub(f".subckt csa_probe {margins.PORTS} outs", text, count=1)


# Write the decks
def vector(name, quantity):
    return f"@n.xdut.x{name.lower()}.nsg13_hv_{KINDS[name]}[{quantity}]"


def drawn_name(name, quantity):
    return f"{name.lower()}_{quantity}"


def mismatch_models(where):
    """The corner's model lines with the kit's mismatch sections"""
    return [f"{line}_mismatch" if line.startswith(".lib ") else line for line in spice.model_lines(where, CheckError)]


def deck(where, netlist, levels=None, seed=None):
    """The reset after RSTC in mode 0

    Without levels the loop runs closed on nominal models with PRE asserted, so that the refresh holds the
    coupled gate and the loop sets OUT and OUTS. With levels and a seed, sources hold OUT and OUTS and PRE
    is low, as in the rest of the fine reset.
    """
    sample = levels is not None
    lines = ["IK against its sink in the reset after RSTC",
             *(mismatch_models(where) if sample else spice.model_lines(where, CheckError))]
    if sample:
        lines.append(f".option seed={seed}")
    lines += [
        f".include {Path(netlist).resolve()}",
        "",
        "* Give the coupled gate a DC path",
        "* With PRE low only the off refresh switch reaches GN, and a 100 Tohm shunt on every node lets the",
        "* operating point settle without touching the IK devices.",
        ".option rshunt=1e14",
        "",
        "* Supplies, IBIAS and the reset phases",
        f"VDD vdd 0 {where.vdd}",
        f"IBIAS vdd ibias {csa.DESIGN['bias_current']}",
        f"VRST rst 0 {where.vdd}",
        "VRSTB rstb 0 0",
        "VRSTC rstc 0 0",
        f"VPRE pre 0 {0 if sample else where.vdd}",
    ]
    if sample:
        lines += ["", "* Hold OUT and OUTS at their reset levels",
                  f"VOUT out 0 {levels['out_level']}", f"VOUTS outs 0 {levels['outs_level']}"]
    lines += [
        "",
        "* Amplifier in mode 0",
        "XDUT in out 0 0 rst rstb rstc pre 0 0 0 ibias vdd 0 outs csa_probe",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let ik_source = abs({vector('MKSW', 'ids')})",
        f"let ik_sink = abs({vector('MKNW', 'ids')})",
        "print ik_source ik_sink",
    ]
    if sample:
        names = []
        for name in mismatch.NAMES:
            for quantity in DRAWN:
                lines.append(f"let {drawn_name(name, quantity)} = {vector(name, quantity)}")
                names.append(drawn_name(name, quantity))
        lines.append("print " + " ".join(names))
    else:
        lines += ["let out_level = v(out)", "let outs_level = v(outs)", "print out_level outs_level"]
    lines += [f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


# Read what the decks printed
def read_figures(log, names, what):
    figures = spice.figures(log)
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise CheckError(f"{what} printed no {', '.join(missing)}")
    return figures


def check_currents(source, sink, what):
    ik = csa.DESIGN["ik"]
    low, high = CURRENT_RANGE
    if not (low * ik <= source <= high * ik and low * ik <= sink <= high * ik):
        raise CheckError(f"{what} carries {source * 1e6:.3g} uA from the source and {sink * 1e6:.3g} uA into the "
                         f"sink, far from IK = {ik * 1e6:.0f} uA, so the reset state is not the one expected")


def read_levels(log):
    figures = read_figures(log, (*CURRENTS, *LEVELS), "the level run")
    check_currents(figures["ik_source"], figures["ik_sink"], "the level run")
    return {name: figures[name] for name in (*CURRENTS, *LEVELS)}


def read_sample(log, seed):
    names = [drawn_name(name, quantity) for name in mismatch.NAMES for quantity in DRAWN]
    figures = read_figures(log, (*CURRENTS, *names), f"sample {seed}")
    check_currents(figures["ik_source"], figures["ik_sink"], f"sample {seed}")
    drawn = {name: {quantity: figures[drawn_name(name, quantity)] for quantity in DRAWN} for name in mismatch.NAMES}
    return Sample(seed=seed, source=figures["ik_source"], sink=figures["ik_sink"], drawn=drawn)


# Run the schematic
def run_levels(where, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "levels.sp").write_text(deck(where, netlist))
    return read_levels(spice.run(folder, "levels.sp", CheckError, done=DONE, where="the level run"))


def run_samples(where, netlist, folder, levels, count):
    folder.mkdir(parents=True, exist_ok=True)
    samples = []
    for seed in range(1, count + 1):
        name = f"sample{seed}.sp"
        (folder / name).write_text(deck(where, netlist, levels, seed))
        log = spice.run(folder, name, CheckError, done=DONE, where=f"sample {seed}")
        samples.append(read_sample(log, seed))
    return tuple(samples)


# Compare the samples with the estimate
def band(count, confidence=CONFIDENCE):
    """Range of the sample sigma over the true sigma that holds with the given confidence

    (count - 1) s^2 / sigma^2 follows a chi-square law with count - 1 degrees of freedom.
    """
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (math.sqrt(stats.chi2.ppf(tail, freedom) / freedom),
            math.sqrt(stats.chi2.ppf(1 - tail, freedom) / freedom))


def terms(sample, estimate):
    """Each device's part of one sample's dI, from its drawn parameters and the estimate's gains"""
    result = {}
    for part in estimate.parts:
        drawn = sample.drawn[part.name]
        length, width = part.length * 1e-6, part.width * 1e-6
        shape = (drawn["factuo"] - 1) - (drawn["l"] - length) / length + (drawn["w"] - width) / width
        result[part.name] = estimate.ik * (part.threshold_gain * drawn["delvto"] + part.factor_gain * shape)
    return result


def sample_parts(samples, estimate):
    """Sigma over the samples of each device's part"""
    table = [terms(sample, estimate) for sample in samples]
    return {name: float(np.std([row[name] for row in table], ddof=1)) for name in mismatch.NAMES}


def compare(samples, estimate, confidence=CONFIDENCE):
    if len(samples) < 3:
        raise CheckError(f"{len(samples)} samples cannot give a sigma")
    differences = np.array([sample.difference for sample in samples])
    predictions = np.array([sum(terms(sample, estimate).values()) for sample in samples])
    low, high = band(len(samples), confidence)
    centred = predictions - predictions.mean()
    slope = float(np.dot(centred, differences - differences.mean()) / np.dot(centred, centred))
    return Comparison(count=len(samples), sigma=float(np.std(differences, ddof=1)), estimate=estimate.sigma,
                      low=low, high=high, slope=slope, residual=float(np.std(differences - predictions, ddof=1)),
                      mean=float(differences.mean()))


def check(netlist=NETLIST, folder=Path("build/ik_mc"), count=SAMPLES, report=None):
    """Samples of the schematic against the sizing's estimate at typ"""
    start = time.monotonic()
    folder = Path(folder)
    where = spice.corner(CORNER)
    text = probe_netlist(netlist)
    coefficients = devices.mismatch_coefficients()
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "csa_probe.spice"
    probe.write_text(text)

    # Run the levels and the samples
    levels = run_levels(where, probe, folder / "levels")
    samples = run_samples(where, probe, folder / "samples", levels, count)
    if report:
        report(f"  {count} samples done in {time.monotonic() - start:.1f} s")

    # Take the sizing's estimate
    data = devices.run(csa.reference_bench(csa.DESIGN), where, folder / "reference")
    estimate = mismatch.estimate(data, csa.DESIGN, csa.pinned_sizes(), coefficients)
    return Result(data=data, estimate=estimate, levels=levels, samples=samples,
                  comparison=compare(samples, estimate), seconds=time.monotonic() - start)


# Print the tables
def tables(result):
    levels = result.levels
    sizing = csa.corner_levels(result.data, csa.DESIGN, csa.pinned_sizes())
    first = report.table(f"Reset levels in mode 0 at {CORNER} on nominal models, schematic against sizing", [
        ("source", 9, ""), ("OUT V", 6, ".3f"), ("OUTS V", 6, ".3f"), ("IK uA", 6, ".3f"), ("sink uA", 7, ".3f"),
        ("dI nA", 6, ".1f")], [
        ("schematic", levels["out_level"], levels["outs_level"], levels["ik_source"] * 1e6, levels["ik_sink"] * 1e6,
         (levels["ik_source"] - levels["ik_sink"]) * 1e9),
        ("sizing", sizing.baseline, sizing.inp, None, None, None)])

    estimate = result.estimate
    parts = sample_parts(result.samples, estimate)
    rows = [(part.name, part.sigma * 1e9, parts[part.name] * 1e9) for part in estimate.parts]
    comparison = result.comparison
    rows.append(("total", estimate.sigma * 1e9, comparison.sigma * 1e9))
    second = report.table(f"Parts of sigma(dI) in nA, hand estimate against {comparison.count} samples of the drawn "
                          f"parameters through the same gains (total: simulated dI)", [
        ("device", 6, ""), ("hand", 6, ".1f"), ("samples", 7, ".1f")], rows)

    sources = np.array([sample.source for sample in result.samples])
    sinks = np.array([sample.sink for sample in result.samples])
    rows = [(comparison.count, comparison.mean * 1e9, comparison.sigma * 1e9, comparison.estimate * 1e9,
             comparison.ratio, f"{comparison.low:.3f}-{comparison.high:.3f}", comparison.slope,
             comparison.residual * 1e9, np.std(sources, ddof=1) * 1e9, np.std(sinks, ddof=1) * 1e9,
             "yes" if comparison.holds else "no")]
    third = report.table(f"sigma(dI) over the samples against the estimate ({CONFIDENCE:.0%} band of the sample "
                         f"sigma, slope on the prediction within {SLOPE_TOLERANCE:g} of 1)", [
        ("samples", 7, "d"), ("mean nA", 7, ".1f"), ("sigma nA", 8, ".1f"), ("hand nA", 7, ".1f"),
        ("ratio", 5, ".3f"), ("band", 11, ""), ("slope", 5, ".3f"), ("left nA", 7, ".1f"), ("source nA", 9, ".1f"),
        ("sink nA", 7, ".1f"), ("within", 6, "")], rows)
    return "\n".join([first, second, third])


def progress(text):
    print(text, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST), help="amplifier netlist")
    parser.add_argument("--out", default="build/ik_mc", help="run folder")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1 and up")
    args = parser.parse_args(argv)
    try:
        result = check(args.netlist, Path(args.out), args.samples, report=progress)
    except (CheckError, devices.KitError, csa.SizingError) as error:
        print(f"ik check failed: {error}", file=sys.stderr)
        return 1
    print(tables(result))
    if not result.comparison.holds:
        print(f"ik check failed: {result.comparison.describe()}", file=sys.stderr)
        return 1
    print(f"\nik check passed in {result.seconds:.1f} s: {result.comparison.describe()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
