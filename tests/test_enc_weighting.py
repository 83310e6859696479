"""CDS weighting of the output noise"""

import math

import numpy as np
import pytest

from bagstrand import spice, weighting
from bagstrand.weighting import TAU, WeightingError, cds_weight, weighted_rms

WHITE = 1e-8
LIMIT_TOLERANCE = 5e-4


def closed_form(white, pole, tau):
    """CDS variance of a white density through one pole of time constant pole"""
    # Integrate the autocorrelation over both windows
    # One window gives 2 s^2 T (tau - T (1 - e^-a)) and the pair shares
    # s^2 T^2 (1 - e^-a)^2 e^-a, with s^2 = white^2 / (4 T) and a = tau / T.
    ratio = tau / pole
    left = 1 - math.exp(-ratio)
    return white ** 2 / (2 * tau ** 2) * (2 * tau - 2 * pole * left - pole * left ** 2 * math.exp(-ratio))


def pole_density(frequency, pole):
    return WHITE / np.sqrt(1 + (2 * math.pi * frequency * pole) ** 2)


def limit_grid(tau=TAU, points=200):
    return np.geomspace(weighting.BOTTOM / tau, weighting.TOP / tau, points)


def test_white_density_gives_parseval():
    grid = weighting.noise_grid()
    variance = weighted_rms(grid, np.full(grid.shape, WHITE), TAU) ** 2
    print(f"white: {variance * TAU / WHITE ** 2:.5f} of S0/tau")
    assert variance == pytest.approx(WHITE ** 2 / TAU, rel=0.005)
    assert variance < WHITE ** 2 / TAU


def test_white_density_to_the_top_limit_loses_the_tail():
    # Cut the tail at 20/tau
    # Above a few 1/tau the weighting averages 1/(pi f tau)^2, so the part
    # above the top F is 1/(pi^2 F tau^2) of the white variance.
    grid = limit_grid()
    top = grid[-1]
    variance = weighted_rms(grid, np.full(grid.shape, WHITE), TAU) ** 2
    expected = WHITE ** 2 * (1 / TAU - 1 / (math.pi ** 2 * top * TAU ** 2))
    assert variance == pytest.approx(expected, rel=LIMIT_TOLERANCE)
    assert variance / (WHITE ** 2 / TAU) == pytest.approx(0.995, abs=0.001)


@pytest.mark.parametrize("share", [0.5, 1.0, 1 / 3])
def test_one_pole_density_matches_closed_form(share):
    pole = share * TAU
    grid = weighting.noise_grid()
    variance = weighted_rms(grid, pole_density(grid, pole), TAU) ** 2
    assert variance == pytest.approx(closed_form(WHITE, pole, TAU), rel=0.001)


def test_closed_form_matches_time_domain_integral():
    pole = TAU / 2
    count = 1500
    step = TAU / count
    middles = (np.arange(count) + 0.5) * step
    times = np.concatenate([middles, middles + 2 * TAU])
    weights = np.concatenate([np.ones(count), -np.ones(count)]) / TAU
    correlation = WHITE ** 2 / (4 * pole) * np.exp(-np.abs(times[:, None] - times[None, :]) / pole)
    brute = weights @ correlation @ weights * step ** 2
    assert brute == pytest.approx(closed_form(WHITE, pole, TAU), rel=1e-4)


def test_weight_vanishes_at_zero_and_first_at_half_over_tau():
    assert cds_weight(np.array([0.0]), TAU)[0] == 0
    first = 1 / (2 * TAU)
    assert cds_weight(first, TAU) == pytest.approx(0, abs=1e-20)
    below = np.linspace(first * 1e-3, first * (1 - 1e-3), 10_000)
    assert np.all(cds_weight(below, TAU) > 0)
    assert cds_weight(first * (1 + 1e-3), TAU) > 0


def test_weight_formula():
    frequency = np.array([0.1, 0.25, 0.7, 3.3]) / TAU
    expected = (np.sin(np.pi * frequency * TAU) / (np.pi * frequency * TAU)) ** 2 * 4 * np.sin(
        2 * np.pi * frequency * TAU) ** 2
    assert np.allclose(cds_weight(frequency, TAU), expected, rtol=1e-12)


def grid_case(change):
    """A valid grid and density at the limits, then one change"""
    frequency = limit_grid()
    density = np.full(frequency.shape, WHITE)
    tau = TAU
    return change(frequency, density, tau)


def repeated(frequency, density, tau):
    frequency[50] = frequency[49]
    return frequency, density, tau


def nearly_repeated(frequency, density, tau):
    frequency[50] = frequency[49] * (1 + 1e-12)
    return frequency, density, tau


def set_density(index, value):
    def change(frequency, density, tau):
        density[index] = value
        return frequency, density, tau
    return change


def set_tau(value, scale=1.0):
    def change(frequency, density, tau):
        return frequency * scale, density, value
    return change


def set_top(value):
    def change(frequency, density, tau):
        frequency[-1] = value
        return frequency, density, tau
    return change


def set_bottom(value):
    def change(frequency, density, tau):
        frequency[0] = value
        return frequency, density, tau
    return change


def first_points(count):
    def change(frequency, density, tau):
        return frequency[:count], density[:count], tau
    return change


def both_ends(frequency, density, tau):
    return frequency[[0, -1]], density[[0, -1]], tau


def shorter_density(frequency, density, tau):
    return frequency, density[:-1], tau


REFUSED = [
    ("repeated point", repeated, "not strictly increasing"),
    ("one point", first_points(1), "at least two"),
    ("negative density", set_density(60, -1e-300), "negative"),
    ("density not a number", set_density(60, math.nan), "not a number"),
    ("infinite density", set_density(60, math.inf), "infinite"),
    ("tau zero", set_tau(0.0), "tau must be positive"),
    ("tau negative", set_tau(-TAU), "tau must be positive"),
    ("tau not a number", set_tau(math.nan), "tau must be positive"),
    ("top below 20/tau", set_top(weighting.TOP / TAU * (1 - 1e-9)), "below 20/tau"),
    ("bottom above 0.01/tau", set_bottom(weighting.BOTTOM / TAU * (1 + 1e-9)), "above 0.01/tau"),
    ("bottom at zero", set_bottom(0.0), "not finite and positive"),
    ("top too many periods", set_top(weighting.MOST_PERIODS / (2 * TAU) * (1 + 1e-9)), "periods"),
    ("lengths differ", shorter_density, "same length"),
]

ACCEPTED = [
    ("nearly repeated point", nearly_repeated),
    ("two points", both_ends),
    ("zero density", set_density(60, 0.0)),
    ("huge density", set_density(60, 1e300)),
    ("small tau", set_tau(1e-15, TAU / 1e-15)),
    ("top at 20/tau", set_top(weighting.TOP / TAU)),
    ("bottom at 0.01/tau", set_bottom(weighting.BOTTOM / TAU)),
    ("bottom near zero", set_bottom(1e-300)),
    ("top just below the most periods", set_top(weighting.MOST_PERIODS / (2 * TAU) * (1 - 1e-9))),
]


@pytest.mark.parametrize("name, change, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_grid_is_refused(name, change, message):
    frequency, density, tau = grid_case(change)
    with pytest.raises(WeightingError, match=message):
        weighted_rms(frequency, density, tau)


@pytest.mark.parametrize("name, change", ACCEPTED, ids=[case[0] for case in ACCEPTED])
def test_grid_at_its_limit_is_accepted(name, change):
    frequency, density, tau = grid_case(change)
    rms = weighted_rms(frequency, density, tau)
    assert math.isfinite(rms) and rms > 0


def test_zero_density_gives_zero():
    frequency = limit_grid()
    assert weighted_rms(frequency, np.zeros(frequency.shape), TAU) == 0


def test_frame_amplitudes_of_a_ramp_and_a_step():
    # Ramp of unit slope
    # P1 averages 0.5 tau and P3 2.5 tau, so every frame gives -2 tau.
    frames = 5
    start = 3 * TAU
    time = np.linspace(0, start + 4 * frames * TAU, 97)
    ramp = weighting.frame_amplitudes(time, time, TAU, frames, start)
    assert np.allclose(ramp, -2 * TAU, rtol=1e-9)

    # Step halfway through P3 of the second frame
    # Later frames see the step in both windows and give nothing.
    edge = start + 4 * TAU + 2.5 * TAU
    rise = 1e-9 * TAU
    step = weighting.frame_amplitudes(np.array([0, edge, edge + rise, time[-1]]), np.array([0, 0, 1, 1]), TAU,
                                      frames, start)
    assert step == pytest.approx([0, -0.5, 0, 0, 0], abs=1e-6)


def test_short_waveform_is_refused():
    time = np.linspace(0, 8 * TAU * (1 - 1e-6), 50)
    with pytest.raises(WeightingError, match="does not cover 2 frames"):
        weighting.frame_amplitudes(time, time, TAU, 2)
    assert len(weighting.frame_amplitudes(time[:-1].tolist() + [8 * TAU], time, TAU, 2)) == 2


@pytest.mark.parametrize("time_rms, frequency_rms, expected", [
    (1.0, 0.89, False), (0.89, 1.0, False), (1.0, 0.92, True), (0.92, 1.0, True),
    (1.1001, 1.0, False), (1.0999, 1.0, True), (0.8999, 1.0, False), (0.9001, 1.0, True),
])
def test_comparison_in_both_orders(time_rms, frequency_rms, expected):
    assert weighting.agrees(time_rms, frequency_rms) is expected


@pytest.fixture(scope="module")
def trrandom_run(tmp_path_factory):
    return weighting.check_trrandom(tmp_path_factory.mktemp("trrandom"))


def test_trrandom_check_passes(trrandom_run):
    print(f"trrandom: time {trrandom_run.time_rms * 1e6:.2f} uV, frequency {trrandom_run.frequency_rms * 1e6:.2f} uV, "
          f"ratio {trrandom_run.ratio:.4f} over {trrandom_run.frames} frames")
    assert trrandom_run.source == "trrandom"
    assert trrandom_run.frames >= 2000
    assert trrandom_run.passed


def test_trrandom_repeats_with_one_seed(trrandom_run, tmp_path):
    again = weighting.check_trrandom(tmp_path, seed=weighting.SEED)
    assert again.time_rms == trrandom_run.time_rms
    assert again.frequency_rms == trrandom_run.frequency_rms


def test_trrandom_draws_anew_with_another_seed(trrandom_run, tmp_path):
    other = weighting.check_trrandom(tmp_path, seed=weighting.SEED + 1)
    print(f"seed {weighting.SEED + 1}: ratio {other.ratio:.4f}")
    assert other.time_rms != trrandom_run.time_rms
    assert other.passed


def test_planted_doubled_tau_fails(trrandom_run):
    planted = weighting.frequency_rms(weighting.trrandom_density, 2 * TAU)
    print(f"doubled tau: ratio {trrandom_run.time_rms / planted:.4f}")
    assert not weighting.agrees(trrandom_run.time_rms, planted)


def test_planted_weighting_without_baseline_fails(trrandom_run, monkeypatch):
    monkeypatch.setattr(weighting, "cds_weight", lambda frequency, tau: np.sinc(np.asarray(frequency) * tau) ** 2)
    planted = weighting.frequency_rms(weighting.trrandom_density, TAU)
    print(f"no baseline: ratio {trrandom_run.time_rms / planted:.4f}")
    assert not weighting.agrees(trrandom_run.time_rms, planted)


def test_planted_two_sided_density_fails(trrandom_run):
    # Count the density twice
    # A density taken as two-sided and doubled again reads the rms sqrt(2) high.
    planted = weighting.frequency_rms(lambda frequency: weighting.trrandom_density(frequency) * math.sqrt(2), TAU)
    assert not weighting.agrees(trrandom_run.time_rms, planted)
    assert trrandom_run.time_rms / planted < 1


def test_planted_uniform_samples_fail(tmp_path):
    # Draw uniform samples in the deck
    # Type 1 spreads the samples evenly over plus and minus PARAM1, an rms of
    # PARAM1/sqrt(3), while the density still assumes Gaussian samples of rms PARAM1.
    frames = 2000
    deck = weighting.trrandom_deck(frames).replace(f"trrandom({weighting.GAUSSIAN} ", "trrandom(1 ")
    assert "trrandom(1 " in deck
    planted = weighting.compare(tmp_path, "trrandom", deck, weighting.trrandom_density, frames)
    print(f"uniform samples: ratio {planted.ratio:.4f}")
    assert not planted.passed
    assert planted.ratio < 1


@pytest.fixture(scope="module")
def trnoise_run(tmp_path_factory):
    return weighting.check_trnoise(tmp_path_factory.mktemp("trnoise"))


def test_trnoise_score_is_finite_and_positive(trnoise_run):
    # Gate on nothing but a figure
    # trnoise ignores the seed in this ngspice, so the ratio moves from run to run.
    print(f"trnoise: time {trnoise_run.time_rms * 1e6:.2f} uV, frequency {trnoise_run.frequency_rms * 1e6:.2f} uV, "
          f"ratio {trnoise_run.ratio:.4f} over {trnoise_run.frames} frames")
    assert trnoise_run.source == "trnoise"
    assert trnoise_run.frames >= 2000
    assert math.isfinite(trnoise_run.ratio) and trnoise_run.ratio > 0


@pytest.mark.parametrize("time_rms, trnoise_ratio, status", [
    (1.0, 1.0, 0), (0.85, 1.0, 1), (1.15, 1.0, 1), (1.0, 0.5, 0), (1.0, 2.0, 0), (0.85, 2.0, 1),
])
def test_main_prints_figures_and_status(monkeypatch, capsys, tmp_path, time_rms, trnoise_ratio, status):
    monkeypatch.setattr(weighting, "check_trrandom",
                        lambda folder, frames, seed: weighting.Comparison("trrandom", time_rms * 1e-4, 1e-4, frames))
    monkeypatch.setattr(weighting, "check_trnoise",
                        lambda folder, frames, seed: weighting.Comparison("trnoise", trnoise_ratio * 1e-4, 1e-4,
                                                                          frames))
    assert weighting.main(["--folder", str(tmp_path)]) == status
    out = capsys.readouterr().out
    assert spice.figures(out) == pytest.approx({
        "time_rms_uv": time_rms * 100, "frequency_rms_uv": 100, "ratio": time_rms, "frames": weighting.FRAMES,
        "seed": weighting.SEED, "trnoise_time_rms_uv": trnoise_ratio * 100, "trnoise_frequency_rms_uv": 100,
        "trnoise_ratio": trnoise_ratio, "trnoise_frames": weighting.TRNOISE_FRAMES})
    assert "trnoise ignores the seed" in out


BROKEN = [
    ("wrdata {name}.txt v(out)", "", "ngspice wrote no"),
    ("CFILTER out 0", "CFILTER out 0 nosuchmodel", "ngspice failed"),
    ("RFILTER source out 10000", "RFILTER source out", "ngspice ignored a line"),
]


@pytest.mark.parametrize("name", ["trrandom", "trnoise"])
@pytest.mark.parametrize("old, new, message", BROKEN)
def test_broken_run_exits_non_zero(monkeypatch, capsys, tmp_path, name, old, new, message):
    old = old.format(name=name)
    deck = getattr(weighting, f"{name}_deck")
    monkeypatch.setattr(weighting, f"{name}_deck", lambda frames, seed: deck(frames, seed).replace(old, new))
    assert old in deck(2, 1)
    assert weighting.main(["--folder", str(tmp_path), "--frames", "2", "--trnoise-frames", "2"]) == 1
    assert message in capsys.readouterr().err


def test_silent_source_exits_non_zero(monkeypatch, capsys, tmp_path):
    # Ask for a type that trrandom does not know
    # ngspice reads type 0 without a warning and holds the source at zero.
    deck = weighting.trrandom_deck
    old = f"trrandom({weighting.GAUSSIAN} "
    monkeypatch.setattr(weighting, "trrandom_deck", lambda frames, seed: deck(frames, seed).replace(old, "trrandom(0 "))
    assert old in deck(2, 1)
    assert weighting.main(["--folder", str(tmp_path), "--frames", "2", "--trnoise-frames", "2"]) == 1
    assert "gave no noise" in capsys.readouterr().err
