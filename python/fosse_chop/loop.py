"""Phase margin of a loop gain measured with a Tian probe."""

import numpy as np

from .waveform import MeasurementError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees, the smallest over every unity-gain crossing.

    loop_gain is complex, in the convention where negative feedback has a
    positive real loop gain at low frequency. The phase is unwrapped from the
    lowest frequency, where it must lie within (-180, 180] degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(loop_gain):
        raise MeasurementError("loop gain sweep too short or unequal columns")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies not increasing")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency: no loop to judge")
    if np.real(loop_gain[0]) <= 0 and abs(np.angle(loop_gain[0], deg=True)) > 100:
        raise MeasurementError("loop gain is positive feedback at the lowest frequency")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    decibels = 20 * np.log10(magnitude)
    index = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if len(index) == 0:
        raise MeasurementError("loop gain never falls through unity inside the sweep")

    margins = []
    for i in index:
        share = decibels[i] / (decibels[i] - decibels[i + 1])
        log_crossing = np.log10(frequency[i]) + share * (np.log10(frequency[i + 1]) - np.log10(frequency[i]))
        crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
        margins.append((180 + crossing_phase, 10 ** log_crossing))
    return min(margins)


def gain_at(frequency, loop_gain, at):
    """Loop gain magnitude at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency[0] or at > frequency[-1]:
        raise MeasurementError(f"{at:g} Hz outside the sweep")
    magnitude = np.log10(np.abs(np.asarray(loop_gain)))
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), magnitude))


def worst(margins):
    """Smallest of several named margins, with its name."""
    if not margins:
        raise MeasurementError("no margins to compare")
    name = min(margins, key=margins.get)
    return margins[name], name
