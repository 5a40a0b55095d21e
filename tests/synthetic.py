"""Synthetic bench records with known answers."""

import numpy as np

PERIOD = 2e-6
VDD = 1.2


def clock(time, delay=0.3e-6):
    phase = ((time - delay) % PERIOD) / PERIOD
    return np.where((phase < 0.5) & (time >= delay), VDD, 0.0)


def channel_record(levels, gain, offset=0.0, settle=0.0, step_points=4000, release=0.0,
                   sleep=None, wake=None, valid_after=None):
    """A held CDS output for a stimulus of (duration, level) segments.

    The held value moves towards gain * (level + offset) by a fraction
    (1 - settle) at each hold pulse, 15 ns after each rising clock edge,
    starting at the first edge after release. A second power-down from
    sleep to wake returns the held value to zero. valid rises that long
    after each release.
    """
    total = sum(duration for duration, _ in levels)
    time = np.linspace(0, total, step_points * len(levels))
    # levels change over a 100 ns ramp, as the bench's PWL sources do
    corners_time = [0.0]
    corners_level = [levels[0][1]]
    start = 0.0
    for duration, level in levels:
        if start > 0:
            corners_time.append(start + 100e-9)
            corners_level.append(level)
        start += duration
        corners_time.append(start)
        corners_level.append(level)
    vin = np.interp(time, corners_time, corners_level)

    powered_down = time < release
    if sleep is not None:
        powered_down |= (time >= sleep) & (time < wake)
    edges = np.arange(0.3e-6, total, PERIOD)
    edges = edges[edges > release]
    out = np.zeros_like(time)
    held = 0.0
    for edge in edges:
        if sleep is not None and sleep <= edge < wake:
            held = 0.0
        else:
            level = np.interp(edge, time, vin)
            target = gain * (level + offset)
            held = settle * held + (1 - settle) * target
        out[time >= edge + 15e-9] = held
    record = {"time": time, "clk": clock(time), "vin": vin, "out": out,
              "pd": np.where(powered_down, VDD, 0.0)}
    if valid_after is not None:
        valid = (time >= release + valid_after)
        if sleep is not None:
            valid &= (time < sleep) | (time >= wake + valid_after)
        record["valid"] = np.where(valid, VDD, 0.0)
    return record


def write_wrdata(path, record, names):
    columns = ["time"] + list(names)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in columns) + "\n")
        for row in zip(*(record[name] for name in columns)):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
