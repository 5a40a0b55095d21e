import numpy as np
import pytest

from fosse_chop import noise
from fosse_chop.waveform import MeasurementError

FREQUENCY = np.logspace(1, 8, 7001)
RATE = 500e3
WINDOW = 1.015e-6


def test_white_spectrum_folds_to_twice_period_times_variance():
    density = np.full_like(FREQUENCY, 1e-14)
    folded, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, WINDOW)
    # var of the window difference: integral of S 4 sin^2 = 2 S f_max on average
    variance = np.trapezoid(density * 4 * np.sin(np.pi * FREQUENCY * WINDOW) ** 2, FREQUENCY)
    assert folded == pytest.approx(2 / RATE * variance, rel=0.03)


def test_baseband_only_spectrum():
    # noise only below 10 kHz reaches 1 kHz through the k = 0 term alone
    density = np.where(FREQUENCY < 10e3, 1e-12, 1e-30)
    folded, baseband = noise.folded_density(FREQUENCY, density, 1e3, RATE, WINDOW)
    expected = 1e-12 * 4 * np.sin(np.pi * 1e3 * WINDOW) ** 2
    assert baseband == pytest.approx(expected, rel=1e-3)
    assert folded == pytest.approx(expected, rel=1e-3)


def test_tone_band_at_chopping_frequency_folds_down():
    # a band around f_ch - 1 kHz aliases onto 1 kHz with weight 4 sin^2
    density = np.where(np.abs(FREQUENCY - 499e3) < 2e3, 1e-14, 1e-40)
    folded, baseband = noise.folded_density(FREQUENCY, density, 1e3, RATE, WINDOW)
    expected = 1e-14 * 4 * np.sin(np.pi * 499e3 * WINDOW) ** 2
    assert folded == pytest.approx(expected, rel=0.01)
    assert baseband < 1e-6 * folded


def test_ktc_density():
    density = noise.ktc_density(300.0, (1.8e-12, 0.6e-12), 2e-6)
    variance = 2 * noise.BOLTZMANN * 300 * (1 / 1.8e-12 + 1 / 0.6e-12)
    assert density == pytest.approx(4e-6 * variance, rel=1e-9)


def test_garbled_spectrum_fails():
    density = np.full_like(FREQUENCY, 1e-14)
    density[10] = -1
    with pytest.raises(MeasurementError):
        noise.folded_density(FREQUENCY, density, 1e3, RATE, WINDOW)


def test_spectrum_starting_above_target_fails():
    with pytest.raises(MeasurementError):
        noise.folded_density(FREQUENCY[2200:], np.full(len(FREQUENCY) - 2200, 1e-14), 1e3, RATE, WINDOW)
