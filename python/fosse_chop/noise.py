"""Baseband noise of the held CDS output, folded from a static .noise spectrum.

Each held sample is a weighted sum of the amplifier output at a few times t_i
(its taps, weights w_i), so the output noise passes |sum_i w_i exp(j 2 pi f t_i)|^2,
and sampling once per period folds every alias |f + k f_s| onto f. The held
output's one-sided density at f is therefore

    S_held(f) = sum_k S_out(|f + k f_s|) |sum_i w_i exp(j 2 pi (f + k f_s) t_i)|^2

plus the white density 2 T var of the kT/C samples. One window t_w has the taps
(0, -1) and (t_w, +1), which give 4 sin^2(pi f t_w). The two-path CDS reads
A - B, two such windows half a period apart with opposite signs, which give
16 sin^2(pi f t_w) sin^2(pi f T / 2) when the windows are equal.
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


def window_taps(window):
    return [(0.0, -1.0), (window, 1.0)]


def two_path_taps(window, period):
    """A - B with both windows of the same length and A ending half a period after B."""
    return [(period / 2 + window, 1.0), (period / 2, -1.0), (window, -1.0), (0.0, 1.0)]


def folded_density(frequency, density, at, sample_rate, taps):
    """One-sided density of the sampled tap sum at frequency at.

    frequency, density: the .noise output spectrum (V^2/Hz, one-sided).
    taps: (time, weight) pairs of the held sample.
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
    if len(taps) < 2:
        raise MeasurementError("a held sample needs at least two taps")
    reach = int(np.ceil(frequency[-1] / sample_rate)) + 1
    orders = np.arange(-reach, reach + 1)
    aliases = at + orders * sample_rate
    times = np.array([time for time, _ in taps], dtype=float)
    weights = np.array([weight for _, weight in taps], dtype=float)
    weight = np.abs(np.exp(2j * np.pi * np.outer(aliases, times)) @ weights) ** 2
    terms = _interpolate(frequency, density, np.abs(aliases)) * weight
    baseband = float(terms[orders == 0][0])
    return float(np.sum(terms)), baseband


def ktc_density(temperature, capacitances, period):
    """Baseband density of white kT/C samples, differential.

    Each capacitance is sampled once per period on both sides, so its
    differential variance is 2kT/C; a white sample sequence held for T
    has a one-sided density of 2 T var at low frequency.
    """
    if any(capacitance <= 0 for capacitance in capacitances):
        raise MeasurementError("capacitance not positive")
    variance = sum(2 * BOLTZMANN * temperature / capacitance for capacitance in capacitances)
    return 2 * period * variance


def held_ktc_density(temperature, series, parasitic, pre_hold, output, held, period):
    """Baseband density of the kT/C samples on the held output (A - B) / 2, differential.

    series is C_A (= C_B), parasitic the rest of X, output the capacitance
    from aop to ground besides the path being reset or sampled, and held
    the held output's own load C_ht.
    """
    if min(series, pre_hold, output, held) <= 0 or parasitic < 0:
        raise MeasurementError("capacitance not positive")
    kt = BOLTZMANN * temperature
    x_side = parasitic + series * output / (series + output)
    shared = series + parasitic + pre_hold

    # series capacitor reset: kT C_x of charge on X, C_x being C_X and C_A in series with the output's load;
    # the sample divides it over C_A + C_X + C_p
    reset = kt * x_side / shared ** 2
    # pre-hold reset by q: kT C_p of charge, divided the same way
    pre = kt * pre_hold / shared ** 2
    # sample: when sa opens the pre-hold keeps kT (1/C_p - 1/(C_p + C_x)) of its share with X
    sample = kt * (1 / pre_hold - 1 / (pre_hold + x_side))
    # transfer: when h opens the held output keeps kT (1/C_ht - 1/(2 C_p + C_ht)) of the merged node, and
    # since it carries a of each error to the next pulse, 1/(1 - a)^2 of that reaches baseband
    merged = 2 * pre_hold + held
    transfer = kt * (1 / held - 1 / merged) / (1 - held / merged) ** 2

    # two sides of two paths, halved in the crossed sum, leave one side's variance; h leaves both sides'
    variance = reset + pre + sample + 2 * transfer
    return 2 * period * variance
