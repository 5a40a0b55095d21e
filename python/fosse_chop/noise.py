"""Baseband noise of the held CDS output, folded from a static .noise spectrum.

Each CDS sample is the change of the amplifier output over the window t_w,
so the output noise passes |exp(j 2 pi f t_w) - 1|^2 = 4 sin^2(pi f t_w),
and sampling once per period folds every alias |f + k f_s| onto f. The
held output's one-sided density at f is therefore

    S_held(f) = sum_k S_out(|f + k f_s|) 4 sin^2(pi (f + k f_s) t_w)

plus the white density 2 T var of the kT/C samples.
"""

import numpy as np

from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def _interpolate(frequency, density, at):
    """Density at the given frequencies, log-log, zero outside the sweep."""
    inside = (at >= frequency[0]) & (at <= frequency[-1])
    values = np.zeros_like(at)
    values[inside] = 10 ** np.interp(np.log10(at[inside]), np.log10(frequency), np.log10(density))
    return values


def folded_density(frequency, density, at, sample_rate, window):
    """One-sided density of the sampled window difference at frequency at.

    frequency, density: the .noise output spectrum (V^2/Hz, one-sided).
    Returns (total, baseband) where baseband is the k = 0 term alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 10 or len(frequency) != len(density):
        raise MeasurementError("noise spectrum too short or unequal columns")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasurementError("noise spectrum not increasing in frequency or not positive")
    if at < frequency[0]:
        raise MeasurementError(f"{at:g} Hz below the sweep")
    reach = int(np.ceil(frequency[-1] / sample_rate)) + 1
    orders = np.arange(-reach, reach + 1)
    aliases = at + orders * sample_rate
    weight = 4 * np.sin(np.pi * aliases * window) ** 2
    terms = _interpolate(frequency, density, np.abs(aliases)) * weight
    baseband = float(terms[orders == 0][0])
    return float(np.sum(terms)), baseband


def ktc_density(temperature, capacitances, period):
    """Baseband density of the white kT/C samples, differential.

    Each capacitance is sampled once per period on both sides, so its
    differential variance is 2kT/C; a white sample sequence held for T
    has a one-sided density of 2 T var at low frequency.
    """
    if any(capacitance <= 0 for capacitance in capacitances):
        raise MeasurementError("capacitance not positive")
    variance = sum(2 * BOLTZMANN * temperature / capacitance for capacitance in capacitances)
    return 2 * period * variance
