"""Figures of the held CDS output: gain, residual offset, tone, wake-up time."""

import numpy as np

from .waveform import MeasurementError, crossings, held_samples, segment_at, steps, value_at

# periods averaged at the end of each stimulus segment, and the later periods that must agree with them
AVERAGED = 4
LATER = 2

# a settled record moves by less than one reading's own noise: the kT/C of the two hold nodes
# (C_hold and the next stage, 0.6 pF a side) is sqrt(2 kT / 0.6 pF) = 0.12 mV differential at 27 C
SETTLED = 0.12e-3


def period_means(time, held, edges, segment, periods, lag=50e-9):
    """Mean held output over each of the last whole periods of a stimulus segment.

    Each period runs from just after one hold pulse to just after the next,
    so a steady ripple at f_ch averages out. Returns (means, starts, ends).
    """
    start, end, _ = segment
    starts = edges[:-1] + lag
    ends = edges[1:] + lag
    inside = (starts > start) & (ends <= end)
    starts, ends = starts[inside][-periods:], ends[inside][-periods:]
    if len(starts) < periods:
        raise MeasurementError(
            f"segment {start * 1e6:.1f} to {end * 1e6:.1f} us holds {len(starts)} whole periods, "
            f"{periods} needed")
    means = []
    for first, last in zip(starts, ends):
        within = (time > first) & (time < last)
        grid = np.concatenate(([first], time[within], [last]))
        means.append(np.trapezoid(np.interp(grid, time, held), grid) / (last - first))
    return np.array(means), starts, ends


def window_movement(time, held, edges, segment, averaged=AVERAGED, later=LATER):
    """Mean held output over `averaged` periods near the end of a segment, and how it moves.

    Returns (mean, spread, drift, start, end, last): the spread is the peak-to-peak
    of the averaged period means, the drift the mean of the `later` periods after
    them less the averaged mean, and start, end and last bound the averaged
    periods and the later ones.
    """
    means, starts, ends = period_means(time, held, edges, segment, averaged + later)
    window, after = means[:averaged], means[averaged:]
    return (float(np.mean(window)), float(np.ptp(window)), float(np.mean(after) - np.mean(window)),
            starts[0], ends[averaged - 1], ends[-1])


def settled_window(time, held, edges, segment, averaged=AVERAGED, later=LATER, bound=SETTLED):
    """Mean held output over settled periods near the end of a segment, with the window's span.

    The mean is taken over `averaged` periods, which must agree with each
    other and with the mean of the `later` periods after them within bound.
    A record that still creeps, or that peaks and turns back, is refused.
    """
    mean, spread, drift, start, end, last = window_movement(time, held, edges, segment, averaged, later)
    if spread > bound:
        raise MeasurementError(
            f"held output moves {spread * 1e3:.3f} mV over the averaged periods "
            f"{start * 1e6:.1f} to {end * 1e6:.1f} us")
    if abs(drift) > bound:
        raise MeasurementError(
            f"held output moves {drift * 1e3:.3f} mV from the averaged periods to the "
            f"{later} after them, by {last * 1e6:.1f} us")
    return mean, start, end


def segment_mean(time, held, edges, segment):
    """Settled mean held output of a stimulus segment."""
    return settled_window(time, held, edges, segment)[0]


def settled_levels(record, levels, vdd, tolerance=20e-6):
    """Settled window of the held output at each stimulus level, and the clock's rising edges.

    Each window is (mean, start, end, level), the level being the stimulus
    segment's own mean.
    """
    segments = steps(record["time"], record["vin"], tolerance / 4)
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    windows = []
    for level in levels:
        segment = segment_at(segments, level, tolerance)
        windows.append(settled_window(record["time"], record["out"], edges, segment) + (segment[2],))
    return windows, edges


def step_gain(record, low, high, vdd, tolerance=20e-6):
    """Signed gain between two input levels, from the held differential output.

    record holds time, clk, vin (differential stimulus) and out (outp - outn).
    """
    windows, _ = settled_levels(record, (low, high), vdd, tolerance)
    (out_low, _, _, level_low), (out_high, _, _, level_high) = windows
    return (out_high - out_low) / (level_high - level_low)


def gain_db(gain):
    """Gain in dB; an inverted channel is a failure, not a small number."""
    if gain <= 0:
        raise MeasurementError(f"channel polarity inverted or dead: gain {gain:.4g}")
    return 20 * np.log10(gain)


def offset_and_gain(record, step, vdd, tolerance=20e-6):
    """Input-referred residual offset (signed) and the signed gain.

    The stimulus holds 0 V and +step, in either order. The offset is the
    held output at 0 V divided by the gain, so a channel of inverted
    polarity reports an offset of the opposite sign.
    """
    offset, gain, _, _, _ = _offset_window(record, step, vdd, tolerance)
    return offset, gain


def _offset_window(record, step, vdd, tolerance):
    """Offset and gain as offset_and_gain, with the 0 V level's settled span and the clock edges."""
    windows, edges = settled_levels(record, (0.0, step), vdd, tolerance)
    (out_zero, start, end, level_zero), (out_step, _, _, level_step) = windows
    gain = (out_step - out_zero) / (level_step - level_zero)
    if gain == 0:
        raise MeasurementError("zero gain")
    return out_zero / gain, gain, start, end, edges


def tone_rms(time, signal, frequency, end, periods):
    """RMS amplitude of the component at frequency over whole periods ending at end.

    The signal is resampled uniformly and projected on one DFT bin, so a
    record shorter than the periods asked for is an error.
    """
    length = periods / frequency
    start = end - length
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"tone window {start * 1e6:.2f} to {end * 1e6:.2f} us lies outside the record")
    points = 64 * periods
    uniform = start + (np.arange(points) + 0.5) * length / points
    samples = value_at(time, signal, uniform)
    phase = 2 * np.pi * frequency * uniform
    component = 2 * np.mean(samples * np.exp(-1j * phase))
    return float(np.abs(component) / np.sqrt(2))


def offset_tone(record, step, vdd, tolerance=20e-6):
    """Residual offset and tone at f_ch, both input-referred, in volts, with the signed gain.

    The tone is taken over the same settled periods of the 0 V segment as
    the offset.
    """
    offset, gain, start, end, edges = _offset_window(record, step, vdd, tolerance)
    frequency = 1 / float(np.median(np.diff(edges)))
    periods = int(round((end - start) * frequency))
    tone = tone_rms(record["time"], record["out"], frequency, end, periods)
    return offset, tone / abs(gain), gain


def wake_time(record, vdd, level, band=0.01, entered=3, tolerance=20e-6):
    """Time from a power-down release to the held output staying within band of its final value.

    The release taken is the first one while the stimulus holds level, and
    the final value is the settled mean of the longest segment at that level,
    so a record that has not settled is an error rather than a short wake-up.
    The output must stay in band for `entered` periods before the segment ends.
    """
    time = record["time"]
    releases = crossings(time, record["pd"], vdd / 2, rising=False)
    segments = [segment for segment in steps(time, record["vin"], tolerance / 4)
                if abs(segment[2] - level) <= tolerance]
    found = [(release, segment) for release in releases for segment in segments
             if segment[0] <= release <= segment[1]]
    if not found:
        raise MeasurementError(f"{len(releases)} power-down releases in the record, none at {level:g}")
    released, during = found[0]
    edges = crossings(time, record["clk"], vdd / 2, rising=True)
    final = segment_mean(time, record["out"], edges, max(segments, key=lambda segment: segment[1] - segment[0]))
    if final == 0:
        raise MeasurementError("final output is zero")

    edges, values = held_samples(time, record["out"], record["clk"], vdd)
    chosen = (edges > released) & (edges <= during[1])
    edges, values = edges[chosen], values[chosen]
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first > len(values) - entered:
        raise MeasurementError(f"output is within {band * 100:g}% for fewer than {entered} periods before the stimulus ends")
    # held value at edges[first] was written by the hold pulse one period earlier
    period = float(np.median(np.diff(edges)))
    return edges[first] - period - released, final


def valid_error(record, vdd, level=None, tolerance=20e-6):
    """Error of the held output when valid rises, against the settled value of that input.

    The rise taken is the first one, or with level the first one while the
    stimulus holds that level. The settled value is the settled mean of that
    stimulus segment.
    """
    time = record["time"]
    rises = crossings(time, record["valid"], vdd / 2, rising=True)
    segments = steps(time, record["vin"], tolerance / 4)
    if level is not None:
        segments = [segment for segment in segments if abs(segment[2] - level) <= tolerance]
    found = [(rise, segment) for rise in rises for segment in segments if segment[0] <= rise <= segment[1]]
    if len(rises) == 0:
        raise MeasurementError("valid never rises")
    if not found:
        raise MeasurementError("valid rises only while the stimulus moves or is at another level")
    rise, segment = found[0]
    edges = crossings(time, record["clk"], vdd / 2, rising=True)
    final = segment_mean(time, record["out"], edges, segment)
    held = value_at(time, record["out"], rise)[0]
    if final == 0:
        raise MeasurementError("settled output is zero")
    return abs(held - final) / abs(final), rise


def average_current(record, vdd, periods):
    """Mean current drawn from the supply over the last whole clock periods.

    record["isupply"] is the ngspice branch current of the supply source,
    negative while it delivers current.
    """
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    if len(edges) < periods + 1:
        raise MeasurementError(f"{len(edges)} clock edges, {periods + 1} needed")
    start, end = edges[-periods - 1], edges[-1]
    time = record["time"]
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    current = np.interp(grid, time, record["isupply"])
    drawn = -np.trapezoid(current, grid) / (end - start)
    if drawn <= 0:
        raise MeasurementError(f"supply delivers no current ({drawn:.3g} A)")
    return drawn
