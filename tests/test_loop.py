import numpy as np
import pytest

from fosse_chop import loop
from fosse_chop.waveform import MeasurementError

FREQUENCY = np.logspace(0, 8, 801)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # unity crossing of |T| solved on a fine grid, phase from the poles
    grid = np.logspace(0, 8, 200001)
    magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def test_two_pole_margin():
    margin, crossing = loop.phase_margin(FREQUENCY, two_pole(1000, 100, 1e5))
    assert margin == pytest.approx(exact_margin(1000, 100, 1e5), abs=0.5)
    assert 45 < margin < 60


def test_integrator_loop_margin():
    s = 1j * FREQUENCY
    gain = 1e4 / s / (1 + s / 1e4)
    margin, crossing = loop.phase_margin(FREQUENCY, gain)
    # crossing near 7.86 kHz, margin 90 - atan(0.786) = 51.8 degrees
    assert margin == pytest.approx(51.8, abs=0.5)


def test_sign_inverted_loop_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQUENCY, -two_pole(1000, 100, 1e5))


def test_loop_below_unity_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 100, 1e5))


def test_sweep_too_short_to_cross_fails():
    with pytest.raises(MeasurementError):
        loop.phase_margin(FREQUENCY[:200], two_pole(1e6, 100, 1e5)[:200])


def test_gain_at_1k():
    assert loop.gain_at(FREQUENCY, two_pole(1000, 100, 1e5), 1e3) == pytest.approx(1000 / np.sqrt(101), rel=0.01)


@pytest.mark.parametrize("order", [("closed", "open"), ("open", "closed")])
def test_worst_picks_smaller_in_both_orders(order):
    values = {"closed": 48.0, "open": 62.0}
    margins = {name: values[name] for name in order}
    assert loop.worst(margins) == (48.0, "closed")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        loop.worst({})
