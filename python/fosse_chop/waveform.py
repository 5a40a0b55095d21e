"""Reading ngspice wrdata files and finding edges and held samples in them."""

import re
from pathlib import Path

import numpy as np


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)")


class MeasurementError(Exception):
    """A record that cannot give the figure asked of it."""


def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the requested names plus the
    scale (time, or frequency for a sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: header does not start with {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: columns missing: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")

    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasurementError(f"{path}: {scale} runs backwards")
    columns = {scale: axis}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def read_measures(path, names):
    """Values printed as `name = number` in an ngspice log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"{path}: {name} printed twice")
        if not re.fullmatch(NUMBER, text):
            raise MeasurementError(f"{path}: {name} is not a number: {text}")
        value = float(text)
        if not np.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: not printed: {', '.join(missing)}")
    return found


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Signal interpolated at the given times."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("sample time outside the record")
    return np.interp(when, time, signal)


def held_samples(time, held, clock, vdd, lead=50e-9):
    """The held output once per period, read just before each rising clock edge.

    The CDS output is written during the hold pulse after a rising edge and
    steps slightly when R opens at the falling edge, so the value a little
    before the next rising edge is the period's sample.
    Returns (edge_times, values), where values[i] is the output held over the
    period that ends at edge_times[i].
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges - lead > time[0]]
    if len(edges) < 2:
        raise MeasurementError("fewer than two clock edges in the record")
    return edges, value_at(time, held, edges - lead)


def steps(time, signal, tolerance):
    """Segments of a piecewise-constant stimulus as (start, end, level).

    A segment starts where the signal settles to a new level and ends where
    it leaves it; ramps between levels belong to neither.
    """
    segments = []
    start = 0
    for index in range(1, len(signal) + 1):
        if index == len(signal) or abs(signal[index] - signal[start]) > tolerance:
            if time[index - 1] > time[start]:
                level = float(np.mean(signal[start:index]))
                segments.append((float(time[start]), float(time[index - 1]), level))
            start = index
    return segments


def segment_at(segments, level, tolerance):
    """The longest segment whose level is within tolerance of the one asked for.

    A ramp between levels leaves short pieces near each end, so the longest
    piece is the settled one.
    """
    found = [segment for segment in segments if abs(segment[2] - level) <= tolerance]
    if not found:
        raise MeasurementError(f"no stimulus segment at {level:g}")
    return max(found, key=lambda segment: segment[1] - segment[0])
