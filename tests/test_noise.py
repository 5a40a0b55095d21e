import numpy as np
import pytest

from fosse_chop import noise, post
from fosse_chop.waveform import MeasurementError

FREQUENCY = np.logspace(1, 8, 7001)
RATE = 500e3
PERIOD = 1 / RATE
WINDOW = 0.978e-6
SINGLE = noise.window_taps(WINDOW)
TWO_PATH = noise.two_path_taps(WINDOW, PERIOD)


def test_two_path_taps_read_a_less_b():
    assert TWO_PATH == [(PERIOD / 2 + WINDOW, 1.0), (PERIOD / 2, -1.0), (WINDOW, -1.0), (0.0, 1.0)]


def test_white_spectrum_folds_to_twice_period_times_variance():
    density = np.full_like(FREQUENCY, 1e-14)
    folded, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, SINGLE)
    # var of the window difference: integral of S 4 sin^2 = 2 S f_max on average
    variance = np.trapezoid(density * 4 * np.sin(np.pi * FREQUENCY * WINDOW) ** 2, FREQUENCY)
    assert folded == pytest.approx(2 / RATE * variance, rel=0.03)


def test_white_spectrum_through_two_windows_is_twice_one():
    # four taps read four independent values, against two for one window; the taps are kept 100 ns apart,
    # since noise cut off at 100 MHz still correlates over a few tens of ns
    density = np.full_like(FREQUENCY, 1e-14)
    single, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, noise.window_taps(0.9e-6))
    double, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, noise.two_path_taps(0.9e-6, PERIOD))
    assert double == pytest.approx(2 * single, rel=0.03)


def test_baseband_only_spectrum():
    # noise only below 10 kHz reaches 1 kHz through the k = 0 term alone
    density = np.where(FREQUENCY < 10e3, 1e-12, 1e-30)
    folded, baseband = noise.folded_density(FREQUENCY, density, 1e3, RATE, SINGLE)
    expected = 1e-12 * 4 * np.sin(np.pi * 1e3 * WINDOW) ** 2
    assert baseband == pytest.approx(expected, rel=1e-3)
    assert folded == pytest.approx(expected, rel=1e-3)


def test_two_paths_cancel_baseband_twice():
    density = np.where(FREQUENCY < 10e3, 1e-12, 1e-30)
    folded, baseband = noise.folded_density(FREQUENCY, density, 1e3, RATE, TWO_PATH)
    expected = 1e-12 * 16 * np.sin(np.pi * 1e3 * WINDOW) ** 2 * np.sin(np.pi * 1e3 * PERIOD / 2) ** 2
    assert baseband == pytest.approx(expected, rel=1e-3)
    assert folded == pytest.approx(expected, rel=1e-3)


def test_tone_band_at_chopping_frequency_folds_down():
    # a band around f_ch - 1 kHz aliases onto 1 kHz with weight 4 sin^2
    density = np.where(np.abs(FREQUENCY - 499e3) < 2e3, 1e-14, 1e-40)
    folded, baseband = noise.folded_density(FREQUENCY, density, 1e3, RATE, SINGLE)
    expected = 1e-14 * 4 * np.sin(np.pi * 499e3 * WINDOW) ** 2
    assert folded == pytest.approx(expected, rel=0.01)
    assert baseband < 1e-6 * folded


def test_chopped_band_adds_in_both_paths():
    # at f_ch the two windows carry opposite signs of the signal, so A - B doubles it: four times the power
    density = np.where(np.abs(FREQUENCY - 499e3) < 2e3, 1e-14, 1e-40)
    single, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, SINGLE)
    double, _ = noise.folded_density(FREQUENCY, density, 1e3, RATE, TWO_PATH)
    assert double == pytest.approx(4 * single * np.sin(np.pi * 499e3 * PERIOD / 2) ** 2, rel=0.01)
    assert double == pytest.approx(4 * single, rel=0.01)


def test_ktc_density():
    density = noise.ktc_density(300.0, (1.8e-12, 0.6e-12), 2e-6)
    variance = 2 * noise.BOLTZMANN * 300 * (1 / 1.8e-12 + 1 / 0.6e-12)
    assert density == pytest.approx(4e-6 * variance, rel=1e-9)


def test_held_ktc_density_by_hand():
    # C_A = C_v = 1.5 pF and no C_X give X 0.75 pF; C_p = 0.75 pF shares over 2.25 pF; C_ht = 0.5 pF, a = 0.25
    # reset 0.75 / 2.25^2, pre-hold the same, sample 1/0.75 - 1/1.5, transfer (1/0.5 - 1/2) / 0.75^2, per pF
    per_side = 2 * 0.75 / 2.25 ** 2 + (1 / 0.75 - 1 / 1.5) + 2 * (2.0 - 0.5) / 0.75 ** 2
    expected = 2 * 2e-6 * noise.BOLTZMANN * 300.0 * per_side / 1e-12
    found = noise.held_ktc_density(300.0, 1.5e-12, 0.0, 0.75e-12, 1.5e-12, 0.5e-12, 2e-6)
    assert found == pytest.approx(expected, rel=1e-12)


def test_held_ktc_density_scales_as_one_over_c():
    base = noise.held_ktc_density(300.0, 1.5e-12, 60e-15, 1.2e-12, 2e-12, 0.2e-12, 2e-6)
    doubled = noise.held_ktc_density(300.0, 3e-12, 120e-15, 2.4e-12, 4e-12, 0.4e-12, 2e-6)
    assert doubled == pytest.approx(base / 2, rel=1e-12)


@pytest.mark.parametrize("capacitances", [(0.0, 60e-15, 1.2e-12, 2e-12, 0.2e-12),
                                          (1.5e-12, 60e-15, 1.2e-12, 2e-12, -0.2e-12)])
def test_held_ktc_density_of_a_bad_capacitance_fails(capacitances):
    with pytest.raises(MeasurementError):
        noise.held_ktc_density(300.0, *capacitances, 2e-6)


def test_garbled_spectrum_fails():
    density = np.full_like(FREQUENCY, 1e-14)
    density[10] = -1
    with pytest.raises(MeasurementError):
        noise.folded_density(FREQUENCY, density, 1e3, RATE, SINGLE)


def test_spectrum_starting_above_target_fails():
    with pytest.raises(MeasurementError):
        noise.folded_density(FREQUENCY[2200:], np.full(len(FREQUENCY) - 2200, 1e-14), 1e3, RATE, SINGLE)


def test_single_tap_fails():
    with pytest.raises(MeasurementError):
        noise.folded_density(FREQUENCY, np.full_like(FREQUENCY, 1e-14), 1e3, RATE, [(0.0, 1.0)])


def test_noise_post_without_its_capacitances_fails():
    # the old window and hold arguments no longer describe the cds
    with pytest.raises(SystemExit):
        post.main(["noise", "--hold", "15e-9", "--c-window", "1.8e-12", "--c-hold", "0.6e-12"])
