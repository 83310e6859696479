"""CDS weighting of the output noise"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bagstrand import spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "weighting"

TAU = 55e-9
PERIOD_POINTS = 32
DECADE_POINTS = 100
TOP = 20
BOTTOM = 0.01
MOST_PERIODS = 100_000

SWEEP = (1e3, 1e9)
POINTS = 40
AMPLITUDE = 1e-3
SAMPLE = 5e-9

# The corner sits at twice 1/(2 pi tau). At 1/(2 pi tau) itself a doubled tau
# moves the CDS rms by only 4%, which the check could not tell from noise.
CORNER = 1 / (math.pi * TAU)
RESISTANCE = 10e3
CAPACITANCE = 1 / (2 * math.pi * CORNER * RESISTANCE)
GAUSSIAN = 2
FRAMES = 4000
TRNOISE_FRAMES = 4000
SETTLING = 2
SEED = 1
TOLERANCE = 0.1
IGNORED = re.compile(r"^\s*warning:.*\bignored\b.*$", re.IGNORECASE | re.MULTILINE)


class WeightingError(RuntimeError):
    """The weighting cannot give a figure"""


def cds_weight(frequency, tau):
    """|W(f)|^2 of the mean over P1 less the mean over P3, each tau long"""
    frequency = np.asarray(frequency, dtype=float)
    return np.sinc(frequency * tau) ** 2 * 4 * np.sin(2 * np.pi * frequency * tau) ** 2


def check_grid(frequency, density, tau):
    """Refuse a grid or density that cannot give the weighted rms"""
    if not tau > 0 or not math.isfinite(tau):
        raise WeightingError(f"tau must be positive and finite, got {tau!r}")
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise WeightingError(f"frequency {frequency.shape} and density {density.shape} must be one row each "
                             "of the same length")
    if len(frequency) < 2:
        raise WeightingError(f"the grid has {len(frequency)} points, at least two are needed")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise WeightingError("the grid holds a frequency that is not finite and positive")
    steps = np.diff(frequency)
    if not np.all(steps > 0):
        place = frequency[int(np.argmin(steps > 0))]
        raise WeightingError(f"the grid is not strictly increasing after {place:.6g} Hz")

    # Name the first bad density
    for bad, what in ((np.isnan(density), "not a number"), (np.isinf(density), "infinite"),
                      (density < 0, "negative")):
        if np.any(bad):
            raise WeightingError(f"the density is {what} at {frequency[int(np.argmax(bad))]:.6g} Hz")

    if frequency[-1] < TOP / tau:
        raise WeightingError(f"the grid stops at {frequency[-1]:.6g} Hz, below {TOP}/tau = {TOP / tau:.6g} Hz, "
                             "and the weighting left out above it would be large")
    if frequency[0] > BOTTOM / tau:
        raise WeightingError(f"the grid starts at {frequency[0]:.6g} Hz, above {BOTTOM}/tau = "
                             f"{BOTTOM / tau:.6g} Hz")
    periods = frequency[-1] * 2 * tau
    if periods > MOST_PERIODS:
        raise WeightingError(f"the grid spans {periods:.6g} periods of the weighting, more than {MOST_PERIODS}")


def log_interpolate(points, frequency, density):
    """Density between grid points, straight on log axes"""
    index = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, len(frequency) - 2)
    low, high = density[index], density[index + 1]
    share = np.log(points / frequency[index]) / np.log(frequency[index + 1] / frequency[index])

    # Interpolate zeros straight
    # A zero has no logarithm, so a segment that ends in one is interpolated
    # on a linear density axis instead.
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        curved = np.exp(np.log(low) + share * (np.log(high) - np.log(low)))
    return np.where(positive, curved, low + share * (high - low))


def weighted_rms(frequency, density, tau):
    """rms of the CDS amplitude for a one-sided density in V/sqrt(Hz) on an increasing grid

    The integral runs from the grid's first point to its last. For a white
    density the part above 20/tau is 0.5% of the variance.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_grid(frequency, density, tau)

    # Scale the density to one
    # Densities near 1e-8 V/sqrt(Hz) square to 1e-16, and scaling keeps
    # very small or very large ones from leaving the floating-point range.
    scale = float(density.max())
    if scale == 0:
        return 0.0
    density = density / scale

    # Build the fine grid
    # A linear grid follows the weighting's period 1/(2 tau), and a log grid
    # follows the density below the first period.
    bottom, top = frequency[0], frequency[-1]
    linear = np.arange(bottom, top, 1 / (2 * tau) / PERIOD_POINTS)
    decades = math.log10(top) - math.log10(bottom)
    logarithmic = np.geomspace(bottom, top, max(2, math.ceil(decades * DECADE_POINTS) + 1))
    points = np.union1d(np.union1d(linear, logarithmic), frequency)

    # Integrate on the fine grid
    power = log_interpolate(points, frequency, density) ** 2 * cds_weight(points, tau)
    return scale * math.sqrt(float(np.trapezoid(power, points)))


def noise_grid(sweep=SWEEP, points=POINTS):
    """Frequencies of an ngspice decade sweep"""
    count = round(math.log10(sweep[1] / sweep[0]) * points)
    return sweep[0] * 10 ** (np.arange(count + 1) / points)


def trrandom_density(frequency):
    """One-sided density of the trrandom source after the filter, in V/sqrt(Hz)

    trrandom draws an independent Gaussian sample of rms PARAM1 at every TS and
    holds it flat until the next. Each sample is a pulse TS wide, so the source
    has 2 PARAM1^2 TS sinc^2(f TS) in V^2/Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    source = math.sqrt(2 * AMPLITUDE ** 2 * SAMPLE) * np.abs(np.sinc(frequency * SAMPLE))
    return source / np.sqrt(1 + (frequency / CORNER) ** 2)


def trnoise_density(frequency):
    """One-sided density of the trnoise source after the filter, in V/sqrt(Hz)

    trnoise draws independent Gaussian samples of rms NA every NT and joins
    them by straight lines. Each sample is a triangle NT wide on either side,
    so the source has 2 NA^2 NT sinc^4(f NT) in V^2/Hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    source = math.sqrt(2 * AMPLITUDE ** 2 * SAMPLE) * np.sinc(frequency * SAMPLE) ** 2
    return source / np.sqrt(1 + (frequency / CORNER) ** 2)


def frequency_rms(density, tau=TAU):
    """CDS rms of a known density on the noise bench's grid"""
    grid = noise_grid()
    return weighted_rms(grid, density(grid), tau)


def filter_deck(title, source, name, frames, seed):
    """One noise source through one pole over the settling and measured frames"""
    stop = (frames + SETTLING) * 4 * TAU + SAMPLE
    return "\n".join([
        title,
        "",
        "* Filter the noise with one pole",
        f"VNOISE source 0 dc 0 {source}",
        f"RFILTER source out {RESISTANCE:g}",
        f"CFILTER out 0 {CAPACITANCE:.6g}",
        "",
        f".option seed={seed}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {SAMPLE:g} {stop:g} 0 {SAMPLE:g}",
        "",
        "* Stop on an aborted run",
        "let last = time[length(time) - 1]",
        f"if last < {stop * (1 - 1e-6):g}",
        "  echo \"ERROR transient stopped at $&last s\"",
        "  quit 1",
        "end",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def trrandom_deck(frames=FRAMES, seed=SEED):
    """Held Gaussian samples from trrandom through one pole"""
    # Draw from the seeded stream
    # trrandom takes its samples from the uniform stream that the seed sets,
    # so one seed gives the same samples on every run. The value at each
    # sample instant is still the old one, and the solver takes up the new
    # one over the first step after it, a fraction of a nanosecond.
    source = f"trrandom({GAUSSIAN} {SAMPLE:g} 0 {AMPLITUDE:g} 0)"
    return filter_deck("CDS weighting against held random samples", source, "trrandom", frames, seed)


def trnoise_deck(frames=TRNOISE_FRAMES, seed=SEED):
    """White trnoise through one pole"""
    # Set the seed anyway
    # ngspice 45 fills the Gaussian pool behind trnoise from its process id,
    # so the seed does not fix the white samples and each run draws anew.
    source = f"trnoise({AMPLITUDE:g} {SAMPLE:g} 0 0)"
    return filter_deck("CDS weighting against transient noise", source, "trnoise", frames, seed)


def read_waveform(path):
    """Time and voltage of a wrdata file of one vector"""
    path = Path(path)
    if not path.is_file():
        raise WeightingError(f"ngspice wrote no {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WeightingError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise WeightingError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, expected "
                             "rows of time and voltage")
    if not np.all(np.isfinite(table)):
        raise WeightingError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1]


def frame_amplitudes(time, value, tau, frames, start=0.0):
    """P1 mean less P3 mean of each frame of 4 tau, from a waveform joined by straight lines"""
    edges = start + tau * np.arange(4 * frames + 1)
    if time[0] > edges[0] or time[-1] < edges[-1] * (1 - 1e-9):
        raise WeightingError(f"the waveform runs from {time[0]:.6g} s to {time[-1]:.6g} s and does not cover "
                             f"{frames} frames from {start:.6g} s")

    # Integrate exactly between the edges
    points = np.union1d(time, edges)
    values = np.interp(points, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(points) * (values[1:] + values[:-1]) / 2)])
    means = np.diff(np.interp(edges, points, area)).reshape(frames, 4) / tau
    return means[:, 0] - means[:, 2]


def agrees(time_rms, frequency_rms, tolerance=TOLERANCE):
    """Whether the time-domain rms lies within the tolerance of the frequency-domain rms"""
    return abs(time_rms / frequency_rms - 1) <= tolerance


@dataclass(frozen=True)
class Comparison:
    source: str
    time_rms: float
    frequency_rms: float
    frames: int

    @property
    def ratio(self):
        return self.time_rms / self.frequency_rms

    @property
    def passed(self):
        return agrees(self.time_rms, self.frequency_rms)


def compare(folder, name, deck, density, frames):
    """CDS rms of one filtered source against the weighting of its known density"""
    if frames < 2:
        raise WeightingError(f"the check needs at least two frames, got {frames}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = spice.run(folder, f"{name}.sp", WeightingError)

    # Stop on an ignored deck line
    # ngspice runs on without a line it cannot read and warns only.
    ignored = IGNORED.search(log)
    if ignored:
        raise WeightingError(f"ngspice ignored a line of {folder / (name + '.sp')}: {ignored.group(0).strip()}")
    time, value = read_waveform(data)

    # Take the rms about zero
    # The source has no mean, so the frames' own mean is not taken out.
    amplitudes = frame_amplitudes(time, value, TAU, frames, SETTLING * 4 * TAU)
    time_rms = math.sqrt(float(np.mean(amplitudes ** 2)))
    if not time_rms > 0:
        raise WeightingError(f"the {name} source gave no noise at the filter's output")
    return Comparison(name, time_rms, frequency_rms(density, TAU), frames)


def check_trrandom(folder, frames=FRAMES, seed=SEED):
    """CDS rms of a trrandom run against the weighting of its held samples

    One seed draws the same samples on every run, so this check can gate.
    """
    return compare(folder, "trrandom", trrandom_deck(frames, seed), trrandom_density, frames)


def check_trnoise(folder, frames=TRNOISE_FRAMES, seed=SEED):
    """CDS rms of a trnoise run against the weighting of its white samples

    trnoise ignores the seed in ngspice 45, so every run draws new samples and
    its ratio moves from run to run. The ratio is a score and gates nothing.
    """
    return compare(folder, "trnoise", trnoise_deck(frames, seed), trnoise_density, frames)


def print_figures(result, prefix=""):
    print(f"{prefix}time_rms_uv = {result.time_rms * 1e6:.4f}")
    print(f"{prefix}frequency_rms_uv = {result.frequency_rms * 1e6:.4f}")
    print(f"{prefix}ratio = {result.ratio:.4f}")
    print(f"{prefix}frames = {result.frames}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CDS weighting against a trrandom transient, with a trnoise score")
    parser.add_argument("--folder", type=Path, default=RUNS, help=f"run folder, {RUNS} by default")
    parser.add_argument("--frames", type=int, default=FRAMES,
                        help=f"measured frames of the trrandom run, {FRAMES} by default")
    parser.add_argument("--trnoise-frames", type=int, default=TRNOISE_FRAMES,
                        help=f"measured frames of the trnoise run, {TRNOISE_FRAMES} by default")
    parser.add_argument("--seed", type=int, default=SEED, help=f"ngspice seed, {SEED} by default")
    arguments = parser.parse_args(argv)

    # Run the repeatable check
    try:
        gate = check_trrandom(arguments.folder, arguments.frames, arguments.seed)
    except WeightingError as error:
        print(f"weighting: {error}", file=sys.stderr)
        return 1
    print_figures(gate)
    print(f"seed = {arguments.seed}")

    # Run the trnoise score
    try:
        score = check_trnoise(arguments.folder, arguments.trnoise_frames, arguments.seed)
    except WeightingError as error:
        print(f"weighting: {error}", file=sys.stderr)
        return 1
    print_figures(score, "trnoise_")
    print("trnoise ignores the seed in this ngspice, so trnoise_ratio moves from run to run "
          "and does not set the exit status.")

    if not gate.passed:
        print(f"weighting: the trrandom run and its weighting differ by more than {TOLERANCE * 100:g}%",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
