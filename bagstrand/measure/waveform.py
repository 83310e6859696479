"""Transient waveform table"""

import math
import re
from pathlib import Path

import numpy as np

TIME = "time"


class WaveformError(ValueError):
    """The waveform file is missing or cannot be read"""


def vector_name(column):
    """Canonical name of a column, v(node) or i(source)"""
    name = column.strip().lower()
    if name == TIME or re.fullmatch(r"[vi]\(.+\)", name):
        return name
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return f"v({name})"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(text, line, path):
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"line {line} of {path} holds {text!r}, which is not a number") from None


def read(path, required=()):
    """Waveform from an ngspice wrdata file with one time column and a line of names"""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path} cannot be read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    # Name the columns
    _, header = lines[0]
    if _is_number(header[0]):
        raise WaveformError(f"the first line of {path} holds numbers where names belong, so it was not "
                            "written with wr_vecnames")
    names = [vector_name(column) for column in header]
    for name in names:
        if names.count(name) > 1:
            raise WaveformError(f"{path} names {name} in {names.count(name)} columns, so it was not written "
                                "with wr_singlescale or names a vector twice")
    for name in (TIME, *required):
        if name not in names:
            raise WaveformError(f"{path} has no column {name}")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"line {number} of {path} has {len(fields)} fields where the first line "
                                f"names {len(names)}")
        rows.append([_number(field, number, path) for field in fields])
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} rows of data")
    table = np.array(rows)
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        raise WaveformError(f"line {lines[1 + int(np.argmax(bad))][0]} of {path} holds NaN or infinity")

    try:
        return Waveform({name: table[:, index] for index, name in enumerate(names)})
    except WaveformError as error:
        raise WaveformError(f"in {path} {error}") from None


class Waveform:
    """Vectors on ngspice's uneven time grid, linear between samples"""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns[TIME]
        backwards = np.flatnonzero(np.diff(self.time) < 0)
        if backwards.size:
            raise WaveformError(f"time runs backwards after {self.time[backwards[0]]:.6g} s")

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])

    def __getitem__(self, name):
        return self.columns[name]

    def add(self, name, values):
        """Derived vector on the same grid"""
        self.columns[name] = np.asarray(values, dtype=float)

    def at(self, name, time):
        """Value at a time"""
        return float(np.interp(time, self.time, self.columns[name]))

    def segment(self, name, start, stop):
        """Samples between two times, with the ends interpolated"""
        if not self.start <= start <= stop <= self.stop:
            raise WaveformError(f"the window from {start:.6g} s to {stop:.6g} s lies outside the file")
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = np.concatenate(([self.at(name, start)], self.columns[name][inside], [self.at(name, stop)]))
        return times, values

    def integral(self, name, start, stop):
        """Trapezoidal integral over a window"""
        times, values = self.segment(name, start, stop)
        return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))

    def mean(self, name, start, stop):
        """Time average over a window"""
        if stop <= start:
            raise WaveformError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
        return self.integral(name, start, stop) / (stop - start)

    def minimum(self, name, start, stop):
        return float(np.min(self.segment(name, start, stop)[1]))

    def maximum(self, name, start, stop):
        return float(np.max(self.segment(name, start, stop)[1]))

    def crossings(self, name, level, rising):
        """Interpolated times at which a vector passes a level"""
        return crossings(self.time, self.columns[name], level, rising)

    def last_sample(self, name, time, resting):
        """Time of the last sample at or before a time whose value passes a test"""
        index = int(np.searchsorted(self.time, time, side="right"))
        found = np.flatnonzero(resting(self.columns[name][:index]))
        return float(self.time[found[-1]]) if found.size else self.start


def crossings(times, values, level, rising):
    """Interpolated times at which sampled values pass a level"""
    before, after = values[:-1], values[1:]
    if rising:
        found = np.flatnonzero((before <= level) & (after > level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[found]) / (after[found] - before[found])
    return times[found] + fraction * (times[found + 1] - times[found])


def settled_since(times, error, band):
    """Time after which an error stays within a band, or None if it ends outside"""
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None

    # Interpolate the entry into the band
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))
