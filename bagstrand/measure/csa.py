"""CSA bench figures"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bagstrand import physics, spice
from bagstrand.measure.waveform import crossings, settled_since

BENCHES = ("full", "transfer", "mc10", "supply", "reset", "burst", "startup", "inject")
REFERENCED = ("full", "burst")
PHASES = ("p1", "p2", "p3", "p4", "rst", "rstc", "pre")
COLUMNS = ("v(out)", "v(in)", *(f"v({phase})" for phase in PHASES), "v(photons)", "v(mode)", "i(vsen)", "i(vdd)")
GATE = "v(xdut.gn)"
BIASES = {"pbias": "v(xdut.pbias)", "ibias": "v(ibias)", "vrefn": "v(xdut.vrefn)", "vcp": "v(xdut.vcp)",
          "vcn": "v(xdut.vcn)", "vckp": "v(xdut.vckp)"}
NODES = (GATE, "v(xdut.vrefn)", "v(xdut.pbias)", "v(ibias)", "v(xdut.vcp)", "v(xdut.vcn)", "v(xdut.vckp)")

SUPPLY_RANGE = (3.135, 3.465)
SUPPLY_MARGIN = 0.01
BAND = 0.01
RAIL_MARGIN = 0.05
LEVEL_TOLERANCE = 0.01
RESTING = 0.01
EDGE_START = 1e-6
ALIGNMENT = 0.2e-9
TRANSFER_POINTS = 16
GAIN_POINTS = (0, 20, 8000, 10000)
SETTLING_FRAMES = 1
BURST_FULL = 10
BURST_EMPTY = 5
SENSOR = "|i(vsen)|"
SUPPLY = "-i(vdd)"

# Label, instance and enable of each injection capacitor
CAPACITORS = (("50", "XC50", "v(en50)"), ("500", "XC500", "v(en500)"))
INJECTION = ("v(inj)", *(enable for _, _, enable in CAPACITORS))
INJECTION_STEP = 1.2
STEP_TOLERANCE = 1e-3
STEP_ALIGNMENT = 1e-9
BRACKET = 0.15
SUBCIRCUIT = "csa"
MIM = "cap_cmim"
MIM_CORNER = "cap_typ"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(ValueError):
    """The waveform cannot give a plausible figure"""


@dataclass
class Frame:
    """One frame from a rising edge of P1 to the next"""
    number: int
    start: float
    end: float | None
    phases: dict
    photons: int | None = None
    mode: int | None = None
    held: bool = False

    @property
    def complete(self):
        return self.phases["rst"] is not None and self.phases["rst"][1] is not None

    def rise(self, phase):
        return self.phases[phase][0]

    def fall(self, phase):
        return self.phases[phase][1]

    def __str__(self):
        return f"frame {self.number} (from {self.start * 1e9:.1f} ns)"


@dataclass
class Levels:
    """Resting and asserted level of every phase signal"""
    low: dict
    high: dict

    def threshold(self, phase):
        return self.high[phase] / 2

    def resting(self, phase, asserted, tolerance=RESTING):
        """Test for a sample that has not yet left its level"""
        swing = self.high[phase] - self.low[phase]
        if asserted:
            return lambda values: values >= self.high[phase] - tolerance * swing
        return lambda values: values <= self.low[phase] + tolerance * swing


@dataclass
class Run:
    """One transient run split into checked frames"""
    wave: object
    levels: Levels
    modes: tuple
    mode_step: float | None
    frames: list
    measured: list
    first: int


def columns(bench):
    """Columns that the files of a bench must hold"""
    if bench == "full":
        return COLUMNS + NODES
    if bench == "inject":
        return COLUMNS + INJECTION
    return COLUMNS


def phase_levels(wave):
    """Levels of the phase signals, each asserted at the supply"""
    low, high = {}, {}
    lowest, highest = SUPPLY_RANGE[0] * (1 - SUPPLY_MARGIN), SUPPLY_RANGE[1] * (1 + SUPPLY_MARGIN)
    for phase in PHASES:
        values = wave[f"v({phase})"]
        low[phase], high[phase] = float(values.min()), float(values.max())
        if not lowest <= high[phase] <= highest:
            raise MeasureError(f"{phase} peaks at {high[phase]:.4g} V, outside the supply range of "
                               f"{SUPPLY_RANGE[0]} V to {SUPPLY_RANGE[1]} V")
    return Levels(low, high)


def mode_code(wave, step=False):
    """Mode codes of the bench's mode level, and the time of its one step where the bench has one"""
    values = wave["v(mode)"]
    first, last = round(float(values[0])), round(float(values[-1]))
    valid = first in physics.MODE_ENERGY_EV and last in physics.MODE_ENERGY_EV
    if not step:
        if not valid or np.abs(values - first).max() > LEVEL_TOLERANCE:
            raise MeasureError(f"the mode level runs from {values.min():.4g} to {values.max():.4g}, "
                               "which is not one code from 0 to 3")
        return (first,), None

    # Allow one monotone step between two codes
    refusal = MeasureError(f"the mode level runs from {values[0]:.4g} to {values[-1]:.4g}, which is not "
                           "one step between two codes from 0 to 3")
    if not valid or first == last:
        raise refusal
    leave = int(np.flatnonzero(np.abs(values - first) > LEVEL_TOLERANCE)[0])
    arrive = int(np.flatnonzero(np.abs(values - last) > LEVEL_TOLERANCE)[-1]) + 1
    if leave == 0 or arrive == len(values):
        raise refusal
    low, high = sorted((first, last))
    between = values[leave:arrive]
    if np.any(between <= low + LEVEL_TOLERANCE) or np.any(between >= high - LEVEL_TOLERANCE):
        raise refusal
    if np.any(np.diff(values[leave - 1:arrive + 1]) * (last - first) < 0):
        raise refusal
    time = crossings(wave.time, values, (first + last) / 2, rising=last > first)
    return (first, last), float(time[0])


def frame_mode(wave, frame):
    """Mode code of a frame from the bench's mode level in the middle of P2"""
    level = wave.at("v(mode)", sum(frame.phases["p2"]) / 2)
    code = round(level)
    if abs(level - code) > LEVEL_TOLERANCE or code not in physics.MODE_ENERGY_EV:
        raise MeasureError(f"the mode level of {frame} is {level:.4g}, which is not a code from 0 to 3")
    return code


def find_frames(wave, levels):
    """Frames from the rising edges of P1, with every phase window inside"""
    starts = wave.crossings("v(p1)", levels.threshold("p1"), rising=True)
    if not starts.size:
        raise MeasureError("p1 never rises, so the file holds no frame")
    edges = {phase: (wave.crossings(f"v({phase})", levels.threshold(phase), rising=True),
                     wave.crossings(f"v({phase})", levels.threshold(phase), rising=False))
             for phase in PHASES}

    frames = []
    for number, start in enumerate(starts):
        end = float(starts[number + 1]) if number + 1 < len(starts) else None
        limit = wave.stop if end is None else end
        phases = {}
        for phase, (rises, falls) in edges.items():
            rise = rises[(rises >= start) & (rises < limit)]
            if not rise.size:
                phases[phase] = None
                continue
            fall = falls[falls > rise[0]]
            phases[phase] = (float(rise[0]), float(fall[0]) if fall.size else None)
        frames.append(Frame(number, float(start), end, phases))
    return frames


def all_windows(frame):
    """Frame with both edges of every phase window"""
    return all(frame.phases[phase] is not None and frame.fall(phase) is not None for phase in PHASES)


def is_held(frame):
    """Frame whose PRE stays asserted until RST rises or later"""
    for phase in ("pre", "rst"):
        if frame.phases[phase] is None or frame.fall(phase) is None:
            return False
    return frame.fall("pre") >= frame.rise("rst")


def check_order(frame, held=False):
    """Phases of a complete frame in their order"""
    for phase in PHASES:
        if frame.phases[phase] is None or frame.fall(phase) is None:
            raise MeasureError(f"{frame} has no complete {phase} window")
    order = [("p1", "p2"), ("p2", "p3"), ("p3", "p4"), ("p3", "pre"), ("p3", "rst"), ("p3", "rstc")]
    if not held:
        order += [("pre", "rst"), ("pre", "rstc")]
    for first, second in order:
        if frame.fall(first) > frame.rise(second):
            raise MeasureError(f"in {frame} {second} rises before {first} falls")
    if frame.fall("rstc") > frame.fall("rst"):
        raise MeasureError(f"in {frame} rstc falls after rst")
    if frame.end is not None and frame.fall("rst") > frame.end:
        raise MeasureError(f"in {frame} rst falls after the next frame starts")


def photon_count(wave, frame):
    """Photon count of a frame from the bench's level in the middle of P2"""
    window = frame.phases["p2"]
    if window is None or window[1] is None:
        return None
    level = wave.at("v(photons)", sum(window) / 2)
    count = round(level)
    if abs(level - count) > LEVEL_TOLERANCE or count < 0:
        raise MeasureError(f"the photon level of {frame} is {level:.6g}, which is not a count")
    return count


def check_levels(wave, frame, levels):
    """Every phase of a measured frame asserted at the file's level"""
    for phase in PHASES:
        peak = wave.maximum(f"v({phase})", *frame.phases[phase])
        if not levels.resting(phase, asserted=True)(peak):
            raise MeasureError(f"{phase} peaks at {peak:.4g} V in {frame}, below its asserted level of "
                               f"{levels.high[phase]:.4g} V")


def check_charge(wave, frame, mode):
    """Sensor charge of a frame against its photon count"""
    stop = wave.stop if frame.end is None else frame.end
    charge = abs(wave.integral("i(vsen)", frame.start, stop))
    if frame.photons > 0:
        nominal = frame.photons * physics.photon_charge(physics.MODE_ENERGY_EV[mode])
        if abs(charge - nominal) > BAND * nominal:
            raise MeasureError(f"{frame} carries {charge:.4g} C of sensor charge where {frame.photons} "
                               f"photons in mode {mode} carry {nominal:.4g} C")
    elif charge >= BAND * physics.full_charge(mode):
        raise MeasureError(f"{frame} has no photons but carries {charge:.4g} C of sensor charge")


def check_rails(wave, frame, supply):
    """OUT away from both rails during P1"""
    window = (frame.rise("p1"), frame.fall("p1"))
    if wave.maximum("v(out)", *window) >= supply - RAIL_MARGIN:
        raise MeasureError(f"OUT sits within {RAIL_MARGIN * 1e3:.0f} mV of the {supply:.4g} V supply "
                           f"during P1 of {frame}")
    if wave.minimum("v(out)", *window) <= RAIL_MARGIN:
        raise MeasureError(f"OUT sits within {RAIL_MARGIN * 1e3:.0f} mV of ground during P1 of {frame}")


def first_normal(frames):
    """Number of the first frame after the held frames of power-up"""
    for frame in frames:
        if frame.complete and all_windows(frame) and not is_held(frame):
            if frame.number == 0 or not frames[frame.number - 1].held:
                raise MeasureError(f"no held frame comes right before {frame}, the first frame in the "
                                   "normal phase order")
            return frame.number
    raise MeasureError("no frame runs the normal phase order after power-up")


def prepare(wave, startup=False):
    """Frames of one run, checked for order, charge, levels and rails"""
    wave.add(SENSOR, np.abs(wave["i(vsen)"]))
    wave.add(SUPPLY, -wave["i(vdd)"])

    # Split the file into frames
    levels = phase_levels(wave)
    modes, mode_step = mode_code(wave, step=startup)
    frames = find_frames(wave, levels)
    first = 1
    if startup:
        for frame in frames:
            frame.held = is_held(frame)
        first = first_normal(frames)

    # Skip the order of power-up frames, whose phases may not reach the threshold yet
    for frame in frames[first if startup else 0:]:
        if frame.complete:
            check_order(frame, frame.held)
    for frame in frames:
        frame.photons = photon_count(wave, frame)
    measured = [frame for frame in frames[first:] if frame.complete and not frame.held]

    # Refuse cut-off and implausible frames
    for frame in frames[1:]:
        if not frame.complete and frame.photons is not None and not any(
                other.photons == frame.photons for other in measured):
            raise MeasureError(f"{frame} with {frame.photons} photons is cut off, the file ends at "
                               f"{wave.stop * 1e9:.1f} ns")
    # Let start-up frames sit at a rail while the bias settles, but not the empty and full frames at the end
    settling = set()
    if startup:
        inputs = [frame.number for frame in measured if frame.photons]
        settling = {frame.number for frame in measured if inputs and frame.number < inputs[0] - 1}
    for frame in measured:
        frame.mode = frame_mode(wave, frame) if startup else modes[0]
        check_levels(wave, frame, levels)
        check_charge(wave, frame, frame.mode)
        if frame.number not in settling:
            check_rails(wave, frame, levels.high["p1"])
    return Run(wave, levels, modes, mode_step, frames, measured, first)


def p1_complete(frame):
    """Frame whose P1 window has both edges"""
    return frame.phases["p1"] is not None and frame.fall("p1") is not None


def p1_mean(wave, frame):
    return wave.mean("v(out)", frame.rise("p1"), frame.fall("p1"))


def cds(wave, frame):
    """Mean of OUT over P1 minus mean over P3"""
    return p1_mean(wave, frame) - wave.mean("v(out)", frame.rise("p3"), frame.fall("p3"))


def before_p4(wave, frame, levels):
    """Time just before P4, and with it the refresh, starts to rise"""
    return wave.last_sample("v(p4)", frame.rise("p4"), levels.resting("p4", asserted=False))


def before_refresh_end(wave, frame, levels):
    """Time just before PRE starts to fall

    The refresh switch couples its gate into GN and IN within the first hundredth of a nanosecond of
    the edge, so only a sample still at the asserted level counts.
    """
    return wave.last_sample("v(pre)", frame.fall("pre"), levels.resting("pre", asserted=True, tolerance=EDGE_START))


def before_release(wave, frame, levels):
    """Time just before RST starts to fall, with the same strict level as before the refresh's end"""
    return wave.last_sample("v(rst)", frame.fall("rst"), levels.resting("rst", asserted=True, tolerance=EDGE_START))


def full_step(wave, frame, levels):
    """P1 mean of OUT minus OUT just before the reset edge, where P4 and the refresh start"""
    return p1_mean(wave, frame) - wave.at("v(out)", before_p4(wave, frame, levels))


def events(wave, frame, levels):
    """Times in a frame at which the full bench reads its levels"""
    return {"before_p4": before_p4(wave, frame, levels), "p4": frame.rise("p4"),
            "before_refresh_end": before_refresh_end(wave, frame, levels), "refresh_end": frame.fall("pre"),
            "rstc_end": frame.fall("rstc"), "release": before_release(wave, frame, levels)}


def pulse_start(wave, frame):
    """Leading edge of the sensor pulse at half its peak"""
    stop = wave.stop if frame.end is None else frame.end
    peak = wave.maximum(SENSOR, frame.start, stop)
    edges = wave.crossings(SENSOR, peak / 2, rising=True)
    edges = edges[(edges >= frame.start) & (edges < stop)]
    if peak <= 0 or not edges.size:
        raise MeasureError(f"{frame} has no sensor pulse")
    return float(edges[0])


def last_frame(frames, photons, whole=False):
    """Last complete measured frame with a photon count"""
    found = [frame for frame in frames[1:] if frame.complete and frame.photons == photons
             and (frame.end is not None or not whole)]
    if not found:
        ending = " and the next frame's start" if whole else ""
        raise MeasureError(f"no measured frame with {photons} photons is complete up to its release{ending}")
    return found[-1]


def following(frames, start, test):
    """Frames from a number on that pass a test, up to the first that does not"""
    found = []
    for frame in frames[start:]:
        if not test(frame):
            break
        found.append(frame)
    return found


def check_swing(run, expect_swing):
    """Full step of every full frame against the sizing estimate"""
    fulls = [frame for frame in run.measured if frame.photons == physics.FULL_PHOTONS]
    if not fulls:
        raise MeasureError("--expect-swing needs a complete measured frame with the full input")
    for frame in fulls:
        step = full_step(run.wave, frame, run.levels)
        if step < expect_swing / 2:
            raise MeasureError(f"the full step of {frame} is {step:.4g} V, below half of the "
                               f"expected {expect_swing:.4g} V")


def check_reference(run, reference, last):
    """Reference run without input, aligned with the data up to the P1 of a frame"""
    frames = reference.frames
    if reference.modes != run.modes:
        raise MeasureError(f"the reference run is in mode {reference.modes[0]} where the data is in mode "
                           f"{run.modes[0]}")
    if len(frames) <= last or not p1_complete(frames[last]) or not all(
            frame.complete for frame in frames[1:last]):
        raise MeasureError(f"the reference run is cut off at {reference.wave.stop * 1e9:.1f} ns, before "
                           f"the P1 of {run.frames[last]} ends")

    # Compare every edge up to the last frame's P1
    for frame, twin in zip(run.frames[:last + 1], frames):
        edges = [("the frame", "starts", frame.start, twin.start)]
        for phase in PHASES if frame.number < last else ("p1",):
            ours, theirs = frame.phases[phase] or (None, None), twin.phases[phase] or (None, None)
            edges += [(phase, "rises", ours[0], theirs[0]), (phase, "falls", ours[1], theirs[1])]
        for name, verb, time, other in edges:
            if (time is None) != (other is None):
                raise MeasureError(f"in {frame} {name} {verb} in only one of the data and the reference run")
            if time is not None and abs(time - other) > ALIGNMENT:
                raise MeasureError(f"in {frame} {name} {verb} {abs(time - other) * 1e9:.3g} ns apart in the "
                                   f"data and the reference run, more than {ALIGNMENT * 1e9:.1f} ns")

    # Refuse input in the reference
    for frame in frames[:last + 1]:
        if frame.photons:
            raise MeasureError(f"the reference run has {frame.photons} photons in {frame}, where it must "
                               "have none")


def measure_full(run, reference):
    wave, frames, levels = run.wave, run.frames, run.levels
    full = last_frame(frames, physics.FULL_PHOTONS)
    if full.number < SETTLING_FRAMES or any(frame.photons != 0 for frame in frames[:full.number]):
        raise MeasureError(f"the full frame, {full}, needs {SETTLING_FRAMES} or more frames without input "
                           "before it")
    after = frames[full.number + 1] if full.number + 1 < len(frames) else None
    if after is None or not p1_complete(after):
        raise MeasureError(f"the frame after the full frame, {full}, is missing or cut off before its P1 ends")
    check_reference(run, reference, after.number)
    other, empty, tail = reference.wave, reference.frames[full.number], reference.frames[after.number]

    # Measure swing and settling
    baseline = p1_mean(wave, full)
    final_time = before_p4(wave, full, levels)
    final = wave.at("v(out)", final_time)
    swing = baseline - wave.minimum("v(out)", full.rise("p2"), final_time)
    step = baseline - final
    start = pulse_start(wave, full)
    times, values = wave.segment("v(out)", start, final_time)
    settle = settled_since(times, values - final, BAND * abs(step)) - start

    # Follow the reference run's reset at the same times
    ours, theirs = events(wave, full, levels), events(other, empty, reference.levels)
    rise, stop = full.rise("rst"), min(ours["release"], theirs["release"])
    times = np.unique(np.concatenate([wave.segment("v(out)", rise, stop)[0],
                                      other.segment("v(out)", rise, stop)[0]]))
    error = np.interp(times, wave.time, wave["v(out)"]) - np.interp(times, other.time, other["v(out)"])
    settled = settled_since(times - rise, error, BAND * abs(step))
    memory = p1_mean(wave, after) - p1_mean(other, tail)
    length = after.start - full.start
    reset = length if settled is None or abs(memory) > BAND * abs(step) else settled

    # Read both runs at the refresh, after the coarse reset and at the release
    def both(name, event):
        return wave.at(name, ours[event]), other.at(name, theirs[event])

    def difference(name, event):
        high, low = both(name, event)
        return (high - low) * 1e3

    in_pre = both("v(in)", "before_refresh_end")
    gate = [(node - bias) * 1e3 for node, bias in zip(both(GATE, "before_refresh_end"),
                                                       both("v(xdut.vrefn)", "before_refresh_end"))]
    release = other.at("v(out)", theirs["release"])
    figures = [
        ("swing_v", swing),
        ("settle_ns", settle * 1e9),
        ("reset_ns", reset * 1e9),
        ("step_v", step),
        ("memory_mv", memory * 1e3),
        ("frame_ns", length * 1e9),
        ("baseline_mv", (p1_mean(other, tail) - release) * 1e3),
        ("in_rstc_end_v", wave.at("v(in)", ours["rstc_end"])),
        ("out_rstc_end_v", wave.at("v(out)", ours["rstc_end"])),
        ("in_rstc_end_diff_mv", difference("v(in)", "rstc_end")),
        ("out_rstc_end_diff_mv", difference("v(out)", "rstc_end")),
        ("in_p3_diff_mv", difference("v(in)", "before_p4")),
        ("in_pre_full_v", in_pre[0]),
        ("in_pre_empty_v", in_pre[1]),
        ("in_pre_diff_mv", (in_pre[0] - in_pre[1]) * 1e3),
        ("gn_full_mv", gate[0]),
        ("gn_empty_mv", gate[1]),
    ]
    figures += [(f"{name}_diff_mv", difference(column, "p4")) for name, column in BIASES.items()]
    figures.append(("out_release_diff_mv", difference("v(out)", "release")))
    return figures


def measure_burst(run, reference):
    wave, frames = run.wave, run.frames
    fulls = [frame for frame in run.measured if frame.photons == physics.FULL_PHOTONS]
    if not fulls:
        raise MeasureError("the burst bench needs complete frames at the full input")
    burst = following(frames, fulls[0].number,
                      lambda frame: frame.complete and frame.photons == physics.FULL_PHOTONS)
    if len(burst) < BURST_FULL:
        raise MeasureError(f"the burst from {burst[0]} holds {len(burst)} complete frames at the full input "
                           f"where {BURST_FULL} are needed")
    quiet = following(frames, burst[-1].number + 1, lambda frame: frame.complete and frame.photons == 0)
    if len(quiet) < BURST_EMPTY:
        raise MeasureError(f"{len(quiet)} complete frames without input follow the burst where {BURST_EMPTY} "
                           "are needed")
    last = quiet[-1].number + 1
    if last >= len(frames) or not p1_complete(frames[last]):
        raise MeasureError(f"the frame after the last empty frame, {quiet[-1]}, is missing or cut off "
                           "before its P1 ends")
    check_reference(run, reference, last)

    # Compare every P1 from the second full frame on
    step = full_step(wave, burst[0], run.levels)
    if step == 0:
        raise MeasureError(f"the full step of {burst[0]} is zero")
    errors = np.array([p1_mean(wave, frames[number]) - p1_mean(reference.wave, reference.frames[number])
                       for number in range(burst[0].number + 1, last + 1)])
    worst = int(np.argmax(np.abs(errors)))
    return [
        ("burst_pct", abs(errors[worst] / step) * 100),
        ("burst_frame", worst + 2),
        ("burst_last_pct", abs(errors[-1] / step) * 100),
        ("step_v", step),
    ]


def frames_to_settle(wave, frames, band):
    """Frames until the P1 mean of OUT stays within a band around the last one's"""
    target = p1_mean(wave, frames[-1])
    outside = [index for index, frame in enumerate(frames) if abs(p1_mean(wave, frame) - target) > band]
    return outside[-1] + 1 if outside else 0


def measure_startup(run, reference):
    wave, frames = run.wave, run.frames
    held = [frame.number for frame in frames[run.first:] if frame.held]
    if not held:
        raise MeasureError("no held frames follow the mode change")
    if held != list(range(held[0], held[-1] + 1)):
        raise MeasureError(f"the held frames after power-up, numbers {held}, are not one run")
    settled, change = frames[held[0] - 1], frames[held[-1]]
    measured = {frame.number for frame in run.measured}
    if settled.number not in measured:
        raise MeasureError(f"the frame before the held frames of the mode change, {settled}, is not measured")
    first, last = run.modes
    if not settled.fall("p1") < run.mode_step < (change.end or wave.stop):
        raise MeasureError(f"the mode steps from {first} to {last} at {run.mode_step * 1e9:.1f} ns, outside "
                           f"the span from P1 of {settled} to the end of the held frames")

    # Find the final empty and full frames
    fulls = [frame for frame in run.measured if frame.photons == physics.FULL_PHOTONS]
    if not fulls:
        raise MeasureError("no measured frame with the full input is complete up to its release")
    full = fulls[-1]
    empty = frames[full.number - 1]
    if empty.number <= held[-1] or empty.number not in measured or empty.photons != 0:
        raise MeasureError(f"the frame before the full frame, {empty}, is not an empty frame after the "
                           "held frames")
    for frame in run.measured:
        if frame.number != full.number and frame.photons != 0:
            raise MeasureError(f"{frame} has {frame.photons} photons, but every frame before the full "
                               "frame must be empty")

    # Count frames until the P1 mean settles
    step = full_step(wave, full, run.levels)
    band = BAND * abs(step)
    return [
        ("startup_frames", frames_to_settle(wave, frames[run.first:settled.number + 1], band)),
        ("mode_change_frames", frames_to_settle(wave, frames[held[-1] + 1:empty.number + 1], band)),
        ("step_v", step),
    ]


def measure_transfer(run, reference):
    wave, frames = run.wave, run.frames
    counts = sorted({frame.photons for frame in frames[1:] if frame.complete})
    for count in GAIN_POINTS:
        if count not in counts:
            raise MeasureError(f"the transfer needs a measured frame with {count} photons")
    if len(counts) < TRANSFER_POINTS:
        raise MeasureError(f"the transfer holds {len(counts)} photon counts where {TRANSFER_POINTS} "
                           "are needed")
    amplitude = {count: cds(wave, last_frame(frames, count)) for count in counts}

    # Compare small and large signal slopes
    small = (amplitude[20] - amplitude[0]) / 20
    large = (amplitude[10000] - amplitude[8000]) / 2000
    if large == 0:
        raise MeasureError("the CDS amplitude is the same at 8000 and 10000 photons")
    ordered = list(amplitude.values())
    rising = all(high > low for low, high in zip(ordered, ordered[1:]))
    return [
        ("gain_ratio", small / large),
        ("monotone", int(rising)),
        ("points", len(counts)),
        ("pedestal_mv", amplitude[0] * 1e3),
        ("cds0_v", amplitude[0]),
        ("cds20_v", amplitude[20]),
        ("cds8000_v", amplitude[8000]),
        ("cds10000_v", amplitude[10000]),
    ]


def measure_mc10(run, reference):
    wave, frames = run.wave, run.frames
    pedestal = cds(wave, last_frame(frames, 0))
    ten = cds(wave, last_frame(frames, 10))
    return [("out10_v", ten - pedestal), ("cds0_v", pedestal), ("cds10_v", ten)]


def measure_supply(run, reference):
    wave, frames = run.wave, run.frames
    empty = last_frame(frames, 0, whole=True)
    full = last_frame(frames, physics.FULL_PHOTONS, whole=True)
    means = [wave.mean(SUPPLY, empty.rise("p1"), empty.fall("p1")),
             wave.mean(SUPPLY, empty.start, empty.end),
             wave.mean(SUPPLY, full.start, full.end)]
    return [("idd_ua", max(means) * 1e6), ("idd_p1_ua", means[0] * 1e6),
            ("idd_empty_ua", means[1] * 1e6), ("idd_full_ua", means[2] * 1e6)]


def measure_reset(run, reference):
    wave, frames, levels = run.wave, run.frames, run.levels
    pairs = [(first, second) for first, second in zip(frames[1:], frames[2:])
             if first.complete and p1_complete(second) and first.photons == 0 and second.photons == 0]
    if not pairs:
        raise MeasureError("the reset bench needs a complete empty frame followed by the P1 of another")
    first, second = pairs[-1]
    release = wave.at("v(out)", before_release(wave, first, levels))
    return [("baseline_mv", (p1_mean(wave, second) - release) * 1e3)]


def spice_number(text):
    """Number with an optional SPICE scale suffix"""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def mim_terms(models):
    """Area and perimeter capacitance of the kit's cap_cmim at the typical corner, in F/um2 and F/um

    The area term is cap_carea of the corner library's cap_typ section, and the perimeter term is CJSW
    of the cmim_core model, which cap_cmim calls with its sides in um.
    """
    corners, cards = Path(models) / "cornerCAP.lib", Path(models) / "capacitors_mod.lib"
    for path in (corners, cards):
        if not path.is_file():
            raise MeasureError(f"the kit file {path} is missing")

    # Read cap_carea of the typical section
    section = re.search(rf"^\.lib\s+{MIM_CORNER}\s*$(.*?)^\.endl\b", corners.read_text(),
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    area = section and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1),
                                 re.IGNORECASE | re.MULTILINE)
    if not area:
        raise MeasureError(f"{corners} sets no cap_carea in its {MIM_CORNER} section")

    # Read the perimeter term of the core model
    model = re.search(r"^\.model\s+cmim_core\s+c\s*\((.*?)\)", cards.read_text(),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    terms = {}
    if model:
        terms = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*([^\s)]+)", model.group(1))}
    if terms.get("cj", "").lower() != "cap_carea" or "cjsw" not in terms:
        raise MeasureError(f"{cards} holds no cmim_core model with CJ = cap_carea and a CJSW")
    return spice_number(area.group(1)), spice_number(terms["cjsw"])


def drawn_capacitances(netlist, models):
    """Capacitance of each injection capacitor from its drawn sides and the kit's terms, in F"""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"the netlist {path} is missing")
    inside, calls = False, {}
    for line in spice.logical_lines(path.read_text()):
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", SUBCIRCUIT]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words:
            calls[words[0].upper()] = words
    area, edge = mim_terms(models)

    # Sum the area and perimeter terms of each instance
    drawn = {}
    for label, name, _ in CAPACITORS:
        words = calls.get(name)
        if words is None:
            raise MeasureError(f"the subcircuit {SUBCIRCUIT} in {path} has no instance {name}")
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        cell = [word for word in words if "=" not in word][-1]
        if cell.lower() != MIM or "w" not in parameters or "l" not in parameters:
            raise MeasureError(f"{name} in {path} is not a {MIM} with w and l")
        width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
        multiplier = spice_number(parameters.get("m", "1"))
        drawn[label] = multiplier * (area * width * length + 2 * edge * (width + length))
    return drawn


def kit_models():
    """Folder of the kit's ngspice models"""
    return spice.kit_folder(MeasureError) / "libs.tech" / "ngspice" / "models"


def over_frame(wave, frame, column, supply):
    """State of a control line from P1 to P3, True when asserted and False when low"""
    values = wave.segment(column, frame.rise("p1"), frame.fall("p3"))[1]
    if values.min() >= (1 - RESTING) * supply:
        return True
    if values.max() <= RESTING * supply:
        return False
    raise MeasureError(f"{column[2:-1]} moves between {values.min():.4g} and {values.max():.4g} V from P1 to P3 "
                       f"of {frame}")


def check_step(wave, frame):
    """INJ step of an injection frame, 1.2 V at the start of P2"""
    start = wave.mean("v(inj)", frame.rise("p1"), frame.fall("p1"))
    step = wave.mean("v(inj)", frame.rise("p3"), frame.fall("p3")) - start
    band = STEP_TOLERANCE * INJECTION_STEP
    if abs(start) > band or abs(step - INJECTION_STEP) > band:
        raise MeasureError(f"INJ runs from {start:.5g} to {start + step:.5g} V in {frame}, where the drawn "
                           f"charge takes a step from 0 to {INJECTION_STEP} V")
    rises = wave.crossings("v(inj)", start + step / 2, rising=True)
    rises = rises[(rises > frame.fall("p1")) & (rises < frame.rise("p3"))]
    if rises.size != 1 or abs(rises[0] - frame.rise("p2")) > STEP_ALIGNMENT:
        raise MeasureError(f"INJ does not step once within {STEP_ALIGNMENT * 1e9:.0f} ns of the start of P2 "
                           f"in {frame}")


def sensor_charge(wave, frame):
    stop = wave.stop if frame.end is None else frame.end
    return wave.integral(SENSOR, frame.start, stop)


def equivalent_charge(label, step, drawn, points, photon):
    """Charge that the sensor transfer needs for a CDS, on the line between two counts

    Past either count the line is extended. Because the transfer compresses, an extended reading lies
    past that count whenever the true charge does, so counts 5% or more from the drawn charge keep the
    verdict right.
    """
    count = drawn / photon
    below = [number for number in points if number <= count]
    above = [number for number in points if number > count]
    if not below or not above:
        side = "below" if not below else "above"
        raise MeasureError(f"no sensor frame lies {side} the {label} fF capacitor's drawn charge of "
                           f"{count:.1f} photons")
    nearest = (max(below), min(above))
    if any(abs(number / count - 1) > BRACKET for number in nearest):
        raise MeasureError(f"the sensor counts nearest the {label} fF capacitor's drawn charge of {count:.1f} "
                           f"photons are {nearest[0]} and {nearest[1]}, and one lies more than {BRACKET:.0%} away")
    low, high = points[nearest[0]], points[nearest[1]]
    if high[0] <= low[0]:
        raise MeasureError(f"the CDS at {min(above)} photons is not above the CDS at {max(below)} photons")
    return low[1] + (step - low[0]) * (high[1] - low[1]) / (high[0] - low[0])


def measure_inject(run, drawn):
    wave, supply = run.wave, run.levels.high["p1"]
    photon = physics.photon_charge(physics.MODE_ENERGY_EV[run.modes[0]])

    # Sort the measured frames into sensor frames and steps
    readings, steps = {}, {label: [] for label, _, _ in CAPACITORS}
    for frame in run.measured:
        enabled = [label for label, _, column in CAPACITORS if over_frame(wave, frame, column, supply)]
        if len(enabled) > 1:
            raise MeasureError(f"both injection capacitors are enabled in {frame}")
        if enabled and frame.photons:
            raise MeasureError(f"{frame} has {frame.photons} photons and the {enabled[0]} fF capacitor enabled")
        if enabled:
            check_step(wave, frame)
            steps[enabled[0]].append(frame)
        elif frame.photons:
            readings.setdefault(frame.photons, []).append((cds(wave, frame), sensor_charge(wave, frame)))
    points = {count: tuple(np.mean(values, axis=0)) for count, values in readings.items()}

    # Read each step on the sensor transfer
    figures, errors = [], {}
    for label, _, _ in CAPACITORS:
        if len(steps[label]) != 1:
            raise MeasureError(f"{len(steps[label])} measured frames step INJ on the {label} fF capacitor, "
                               "where the bench takes one")
        charge = drawn[label] * INJECTION_STEP
        equivalent = equivalent_charge(label, cds(wave, steps[label][0]), charge, points, photon)
        errors[label] = (equivalent / charge - 1) * 100
        figures += [(f"q{label}_fc", equivalent * 1e15), (f"drawn{label}_fc", charge * 1e15),
                    (f"c{label}_ff", drawn[label] * 1e15)]
    return [("err_pct", max(abs(error) for error in errors.values())),
            *((f"err{label}_pct", error) for label, error in errors.items()), *figures]


MEASURES = {"full": measure_full, "transfer": measure_transfer, "mc10": measure_mc10,
            "supply": measure_supply, "reset": measure_reset, "burst": measure_burst,
            "startup": measure_startup}


def measure(bench, wave, expect_swing=None, reference=None, drawn=None):
    """Figures of one bench as (name, value) pairs from waveforms that hold every column

    The inject bench takes the drawn capacitance of each injection capacitor in F.
    """
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    if expect_swing is None and bench in ("full", "supply"):
        raise MeasureError(f"the {bench} bench needs --expect-swing")
    if bench in REFERENCED and reference is None:
        raise MeasureError(f"the {bench} bench needs the reference run without input")
    if bench == "inject" and drawn is None:
        raise MeasureError("the inject bench needs the drawn capacitances")

    run = prepare(wave, startup=bench == "startup")
    if expect_swing is not None:
        check_swing(run, expect_swing)
    if bench in REFERENCED:
        try:
            reference = prepare(reference)
        except MeasureError as error:
            raise MeasureError(f"in the reference run, {error}") from None

    figures = measure_inject(run, drawn) if bench == "inject" else MEASURES[bench](run, reference)
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} reads {value}")
    return figures
