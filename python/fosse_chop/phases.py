"""Ordering and gaps of the clock phases around each clock edge."""

import numpy as np

from .waveform import MeasurementError, crossings

# (name, earlier line and edge, later line and edge) at the rising clock edge
AT_RISE = (
    ("h_width", ("h", True), ("h", False)),
    ("gap_h_phi2", ("h", False), ("phi2", False)),
    ("gap_phi2_phi1", ("phi2", False), ("phi1", True)),
    ("gap_phi1_r", ("phi1", True), ("r", True)),
)

# the same at the falling clock edge
AT_FALL = (
    ("gap_r_phi1", ("r", False), ("phi1", False)),
    ("gap_phi1_phi2", ("phi1", False), ("phi2", True)),
)


def _first_after(times, after, limit):
    later = times[(times > after) & (times < after + limit)]
    if len(later) == 0:
        return None
    return later[0]


def phase_gaps(record, vdd, after, window=200e-9, before=None):
    """Smallest gap of each pair of phase edges, over every clock edge between two times.

    A gap is the later edge's crossing of vdd/2 less the earlier one's; a
    missing or reversed edge is an error, since it breaks the ordering.
    """
    time = record["time"]
    level = vdd / 2
    clock_rise = crossings(time, record["clk"], level, rising=True)
    clock_fall = crossings(time, record["clk"], level, rising=False)
    edges = {}
    for line in ("h", "phi1", "phi2", "r"):
        edges[(line, True)] = crossings(time, record[line], level, rising=True)
        edges[(line, False)] = crossings(time, record[line], level, rising=False)

    gaps = {}
    for clock_edges, pairs in ((clock_rise, AT_RISE), (clock_fall, AT_FALL)):
        end = time[-1] if before is None else min(before, time[-1])
        clock_edges = clock_edges[(clock_edges > after) & (clock_edges < end - window)]
        if len(clock_edges) == 0:
            raise MeasurementError("no clock edge after the start time")
        for name, earlier, later in pairs:
            worst = None
            for edge in clock_edges:
                first = _first_after(edges[earlier], edge, window)
                second = _first_after(edges[later], edge, window)
                if first is None or second is None:
                    raise MeasurementError(f"{name}: edge missing after the clock edge at {edge * 1e6:.3f} us")
                gap = second - first
                worst = gap if worst is None else min(worst, gap)
            gaps[name] = worst
    return gaps


def _between(time, start, end):
    inside = (time >= start) & (time <= (time[-1] if end is None else end))
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples between the start and end times")
    return inside


def common_mode(record, start, end=None):
    """Mean and extremes of (aop + aon) / 2 between two times."""
    time = record["time"]
    inside = _between(time, start, end)
    level = (record["aop"][inside] + record["aon"][inside]) / 2
    return float(np.mean(level)), float(np.min(level)), float(np.max(level))


def common_mode_error(record, start, end=None):
    """Mean of (aop + aon) / 2 less vcm between two times."""
    inside = _between(record["time"], start, end)
    return float(np.mean((record["aop"][inside] + record["aon"][inside]) / 2 - record["vcm"][inside]))


def lowest_output(record, start, end=None):
    """Lowest level that aop or aon reaches between two times."""
    inside = _between(record["time"], start, end)
    return float(min(np.min(record["aop"][inside]), np.min(record["aon"][inside])))
