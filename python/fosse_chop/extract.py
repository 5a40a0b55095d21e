"""Figures of the held CDS output: gain, residual offset, tone, wake-up time."""

import numpy as np

from .waveform import MeasurementError, crossings, held_samples, segment_at, steps, value_at

# periods averaged at the end of each stimulus segment
AVERAGED = 4


def segment_mean(time, held, edges, segment, periods=AVERAGED, lag=50e-9):
    """Mean held output over the last whole periods of a stimulus segment.

    Each period is averaged from just after one hold pulse to just after the
    next, so a steady ripple at f_ch averages out, and only periods that lie
    wholly inside the segment count.
    """
    start, end, _ = segment
    starts = edges[:-1] + lag
    ends = edges[1:] + lag
    inside = (starts > start) & (ends <= end)
    chosen = list(zip(starts[inside], ends[inside]))[-periods:]
    if len(chosen) < periods:
        raise MeasurementError(
            f"segment {start * 1e6:.1f} to {end * 1e6:.1f} us holds {len(chosen)} whole periods, "
            f"{periods} needed")
    means = []
    for first, last in chosen:
        within = (time > first) & (time < last)
        grid = np.concatenate(([first], time[within], [last]))
        means.append(np.trapezoid(np.interp(grid, time, held), grid) / (last - first))
    return float(np.mean(means))


def step_gain(record, low, high, vdd, tolerance=20e-6):
    """Signed gain between two input levels, from the held differential output.

    record holds time, clk, vin (differential stimulus) and out (outp - outn).
    """
    segments = steps(record["time"], record["vin"], tolerance / 4)
    first = segment_at(segments, low, tolerance)
    second = segment_at(segments, high, tolerance)
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    out_low = segment_mean(record["time"], record["out"], edges, first)
    out_high = segment_mean(record["time"], record["out"], edges, second)
    return (out_high - out_low) / (second[2] - first[2])


def gain_db(gain):
    """Gain in dB; an inverted channel is a failure, not a small number."""
    if gain <= 0:
        raise MeasurementError(f"channel polarity inverted or dead: gain {gain:.4g}")
    return 20 * np.log10(gain)


def offset_and_gain(record, step, vdd, tolerance=20e-6):
    """Input-referred residual offset (signed) and the signed gain.

    The stimulus holds 0 V, then steps to +step. The offset is the held
    output at 0 V divided by the gain, so a channel of inverted polarity
    reports an offset of the opposite sign.
    """
    segments = steps(record["time"], record["vin"], tolerance / 4)
    zero = segment_at(segments, 0.0, tolerance)
    stepped = segment_at(segments, step, tolerance)
    if stepped[0] < zero[1]:
        raise MeasurementError("the stepped segment comes before the zero segment")
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    out_zero = segment_mean(record["time"], record["out"], edges, zero)
    out_step = segment_mean(record["time"], record["out"], edges, stepped)
    gain = (out_step - out_zero) / (stepped[2] - zero[2])
    if gain == 0:
        raise MeasurementError("zero gain")
    return out_zero / gain, gain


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


def offset_tone(record, step, vdd, periods=AVERAGED, tolerance=20e-6):
    """Residual offset and tone at f_ch, both input-referred, in volts.

    The tone is taken over the last whole periods of the 0 V segment.
    """
    offset, gain = offset_and_gain(record, step, vdd, tolerance)
    segments = steps(record["time"], record["vin"], tolerance / 4)
    zero = segment_at(segments, 0.0, tolerance)
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    inside = edges[(edges > zero[0]) & (edges <= zero[1])]
    if len(inside) < periods + 1:
        raise MeasurementError("too few periods in the zero segment for the tone")
    frequency = 1 / float(np.median(np.diff(edges)))
    tone = tone_rms(record["time"], record["out"], frequency, inside[-1], periods)
    return offset, tone / abs(gain), gain


def wake_time(record, vdd, band=0.01, settled_periods=5, drift=0.0025):
    """Time from power-down release to the held output staying within band of final.

    The final value is the mean of the last held samples; the record must show
    them steady (spread within drift of final), so a record that ends before
    the output settles is an error rather than a short wake-up.
    """
    time = record["time"]
    releases = crossings(time, record["pd"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} power-down releases in the record, one expected")
    release = releases[0]
    edges, values = held_samples(time, record["out"], record["clk"], vdd)
    after = edges > release
    edges, values = edges[after], values[after]
    if len(edges) < 2 * settled_periods:
        raise MeasurementError("too few periods after release")

    tail = values[-settled_periods:]
    final = float(np.mean(tail))
    if final == 0:
        raise MeasurementError("final output is zero")
    if np.ptp(tail) > drift * abs(final):
        raise MeasurementError(
            f"output still moving at the end of the record ({np.ptp(tail) / abs(final) * 100:.2f}% "
            f"over the last {settled_periods} periods)")

    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if len(outside) == 0:
        first = 0
    else:
        first = outside[-1] + 1
    if first > len(values) - settled_periods:
        raise MeasurementError("output enters the band only in the last periods of the record")
    # held value at edges[first] was written by the hold pulse one period earlier
    period = float(np.median(np.diff(edges)))
    return edges[first] - period - release, final


def valid_error(record, vdd, tolerance=20e-6):
    """Error of the held output when valid rises, against the settled value of that input.

    The settled value is the mean over the last whole periods of the
    stimulus segment in which valid rises.
    """
    time = record["time"]
    rises = crossings(time, record["valid"], vdd / 2, rising=True)
    if len(rises) == 0:
        raise MeasurementError("valid never rises")
    segments = steps(time, record["vin"], tolerance / 4)
    during = [segment for segment in segments if segment[0] <= rises[0] <= segment[1]]
    if not during:
        raise MeasurementError("valid rises while the stimulus moves")
    edges = crossings(time, record["clk"], vdd / 2, rising=True)
    final = segment_mean(time, record["out"], edges, during[0])
    held = value_at(time, record["out"], rises[0])[0]
    if final == 0:
        raise MeasurementError("settled output is zero")
    return abs(held - final) / abs(final), rises[0]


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
