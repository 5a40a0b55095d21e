"""Numpy model of the channel: gain, residual offset, tone at f_ch, noise and wake-up.

The model is linear and periodic. It leaves out the servo's re-centring after its bypass (any
drift of aop - aon is read as offset), the amplifier's slewing and output swing, mismatch of the
core itself, the chopper's on-resistance at the input, and clock coupling other than the R line
onto the held outputs.
"""

from dataclasses import dataclass

import numpy as np

from . import noise
from .waveform import MeasurementError

PERIOD = 2e-6
HARMONICS = 20000


@dataclass
class Core:
    """Small-signal core with the CDS as its load in the window.

    Current into the output: i = G_m u, with u the input through the C_s
    high-pass (corner G_m / 2 C_s). Output: C_o dv/dt = i - G_o v, with
    the output's parasitic pole in series.
    """

    transconductance: float
    output_capacitance: float
    coupling_capacitance: float
    output_conductance: float = 0.0
    output_pole: float = np.inf

    @property
    def corner(self):
        # the split-source pair sees C_s against two 1/g_m in series
        return self.transconductance / (2 * self.coupling_capacitance)

    def transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        highpass = s / (s + self.corner)
        output = 1 / (s * self.output_capacitance + self.output_conductance)
        return self.transconductance * highpass * output / (1 + s / self.output_pole)


@dataclass
class Phases:
    """Edge times within one period, from the clock rise (s)."""

    h_close: float
    h_open: float
    phi1_close: float
    r_close: float
    r_open: float
    phi2_close: float
    period: float = PERIOD

    @property
    def window(self):
        # R opens in this period and H opens at the start of the next
        return self.h_open + self.period - self.r_open

    @property
    def r_duty(self):
        return (self.r_open - self.r_close) / self.period


@dataclass
class Hold:
    """CDS capacitors (F) and the charge steps of its switches (V)."""

    cds: float
    x_parasitic: float
    hold: float
    reset_step: float = 0.0
    hold_step: float = 0.0
    r_coupling: float = 0.0

    @property
    def x_division(self):
        return self.cds / (self.cds + self.x_parasitic)

    def factor(self, load):
        """Share of the held output's error left after one H pulse, C_ht / (C_cds C_L / (C_cds + C_L) + C_ht)."""
        series = self.cds * load / (self.cds + load)
        return self.hold / (series + self.hold)


def harmonics(steps, period, orders):
    """Fourier coefficients c_k of a periodic piecewise-constant signal.

    steps is a list of (time, level): the level holds from its time to the
    next one, and the last level wraps round to the first time plus period.
    """
    times = np.array([time for time, _ in steps], dtype=float)
    levels = np.array([level for _, level in steps], dtype=float)
    if np.any(np.diff(times) <= 0) or times[-1] - times[0] >= period:
        raise MeasurementError("steps must rise within one period")
    ends = np.append(times[1:], times[0] + period)
    omega = 2 * np.pi * np.asarray(orders, dtype=float)[:, None] / period
    pieces = (np.exp(-1j * omega * ends) - np.exp(-1j * omega * times)) / (-1j * omega)
    return pieces @ levels / period


def window_sample(transfer, steps, period, start, end, orders=HARMONICS):
    """Change of the periodic response over the window from start to end.

    The DC term drops out of the difference, which is the CDS's 1 - z^-1 on
    any constant at the output.
    """
    order = np.arange(1, orders + 1)
    response = transfer(order / period) * harmonics(steps, period, order)
    change = np.exp(2j * np.pi * order * end / period) - np.exp(2j * np.pi * order * start / period)
    return float(2 * np.real(np.sum(response * change)))


def chopped_input(phases, level=1.0):
    """Amplifier input: +level from phi1 closing, -level from phi2 closing.

    Each gate holds the last level through the non-overlap gap.
    """
    return [(phases.phi1_close, level), (phases.phi2_close, -level)]


def window_gain(core, phases):
    """Differential step of aop - aon over the window, per volt of input.

    The window holds phi2, so a positive input gives a negative step.
    """
    return window_sample(core.transfer, chopped_input(phases), phases.period,
                         phases.r_open, phases.h_open + phases.period)


def exponential(matrix, time):
    """Matrix exponential of matrix * time, by scaling and squaring a Taylor series."""
    scaled = np.asarray(matrix, dtype=float) * time
    squarings = max(0, int(np.ceil(np.log2(max(np.abs(scaled).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = scaled / 2 ** squarings
    result = term = np.eye(len(scaled))
    for power in range(1, 20):
        term = term @ scaled / power
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def switched_sample(core, phases, hold, steps):
    """Held step on X for a periodic piecewise-constant input, with R switching the load.

    The state is the high-pass memory, the current behind the output pole,
    aop - aon and X, with a constant 1 for the input. While R is open X
    follows the output divided by C_cds / (C_cds + C_X), and the output sees
    C_o. While R is closed X sits at vcm and the output sees C_o plus
    C_cds times that division. When R closes, X returns to vcm and pulls the
    output by C_cds X over the closed load. The period's map gives the
    periodic steady state, and the sample is X when H opens.
    """
    division = hold.x_division
    open_load = core.output_capacitance
    closed_load = open_load + hold.cds * division
    events = sorted([(time, "input", level) for time, level in steps]
                    + [(phases.r_close, "close", None), (phases.r_open, "open", None)])
    if events[0][0] < 0 or events[-1][0] >= phases.period or phases.h_open > events[0][0]:
        raise MeasurementError("events must lie within one period, after H opens")

    def generator(level, closed):
        load = closed_load if closed else open_load
        matrix = np.zeros((5, 5))
        matrix[0, 0], matrix[0, 4] = -core.corner, core.corner * level
        pole = core.output_pole
        matrix[1, 0], matrix[1, 1], matrix[1, 4] = -pole * core.transconductance, -pole, pole * core.transconductance * level
        matrix[2, 1], matrix[2, 2] = 1 / load, -core.output_conductance / load
        if not closed:
            matrix[3] = division * matrix[2]
        return matrix

    # an infinite pole is taken as one far above the harmonics that matter
    if not np.isfinite(core.output_pole):
        core = Core(core.transconductance, core.output_capacitance, core.coupling_capacitance,
                    core.output_conductance, 1e4 / phases.period)

    level, closed, time = steps[-1][1], False, 0.0
    to_hold = None
    period_map = np.eye(5)
    for when, kind, value in events + [(phases.period, "end", None)]:
        period_map = exponential(generator(level, closed), when - time) @ period_map
        if to_hold is None:
            to_hold = exponential(generator(level, closed), phases.h_open)
        time = when
        if kind == "input":
            level = value
        elif kind == "close":
            kick = np.eye(5)
            kick[2, 3], kick[3, 3] = -hold.cds / closed_load, 0.0
            period_map = kick @ period_map
            closed = True
        elif kind == "open":
            closed = False

    # with no output conductance the output's DC level is free, and any periodic state gives the same X
    steady = np.linalg.lstsq(np.eye(4) - period_map[:4, :4], period_map[:4, 4], rcond=1e-12)[0]
    return float((to_hold @ np.append(steady, 1.0))[3])


def gain(core, phases, hold):
    """Settled gain to the held output, outp - outn = +G (inp - inn).

    Steady state leaves no error at H, so the held output is the full step
    on X, and the top level crosses the outputs to give a positive gain.
    """
    return -switched_sample(core, phases, hold, chopped_input(phases))


def unswitched_gain(core, phases, hold):
    """Gain with R parked open, the load that the core's AC fit sees."""
    return -hold.x_division * window_gain(core, phases)


def residue(drift, phases):
    """1 - z^-1 residue on the held output of an output that drifts at drift V/s; a constant gives none."""
    return drift * phases.window


def r_line(phases, hold):
    """Held output over a period from the R line's coupling: r_coupling while R is closed."""
    return [(0.0, 0.0), (phases.r_close, hold.r_coupling), (phases.r_open, 0.0)]


def offset(core, phases, hold, drift=0.0):
    """Input-referred residual offset (V), signed as the channel's output.

    The R and H steps are held on X and the outputs, the R line adds its
    step for the part of the period that R is closed, and a drift of
    aop - aon leaves its 1 - z^-1 residue. The cds cell's outputs are
    crossed at the top level, hence the sign.
    """
    held = (hold.reset_step + hold.hold_step + hold.r_coupling * phases.r_duty
            + hold.x_division * residue(drift, phases))
    return -held / gain(core, phases, hold)


def chopper_offset(core, phases, hold, area, width=2e-9):
    """Input-referred offset (V) of the differential disturbance (area, V s) that each chopper transition leaves at the amplifier input.

    Both transitions are taken to leave the same area, as a pulse of the
    given width from the closing edge, through the same path as the signal.
    """
    level = area / width
    pulses = [(phases.phi1_close, level), (phases.phi1_close + width, 0.0),
              (phases.phi2_close, level), (phases.phi2_close + width, 0.0)]
    sample = window_sample(core.transfer, pulses, phases.period, phases.r_open, phases.h_open + phases.period)
    return -hold.x_division * sample / gain(core, phases, hold)


def tone(core, phases, hold):
    """Input-referred rms of the held output at f_ch, from the R line's coupling."""
    fundamental = harmonics(r_line(phases, hold), phases.period, [1])[0]
    return float(np.sqrt(2) * np.abs(fundamental) / abs(gain(core, phases, hold)))


def input_noise(core, phases, hold, frequency, density, temperature, at=1e3):
    """Input-referred noise density at frequency at (V/rtHz).

    density is the one-sided .noise spectrum of aop - aon in the window
    (V^2/Hz); it is folded through the window onto X, and the kT/C of the
    reset sample (C_cds in series with C_o) and of the hold sample is added.
    """
    folded, _ = noise.folded_density(frequency, density, at, 1 / phases.period, phases.window)
    window_capacitance = hold.cds * core.output_capacitance / (hold.cds + core.output_capacitance)
    sampled = noise.ktc_density(temperature, (window_capacitance, hold.hold), phases.period)
    return float(np.sqrt(hold.x_division ** 2 * folded + sampled) / gain(core, phases, hold))


def hold_pulses(factor, band=0.01):
    """H pulses after the first full window until the error is within band."""
    if not 0 < factor < 1:
        raise MeasurementError(f"hold factor {factor:.3g} outside 0 to 1")
    pulses, error = 1, factor
    while error > band * (1 + 1e-9):
        pulses, error = pulses + 1, error * factor
    return pulses


def wake_time(core, hold, phases, synchroniser=2, bypass=2, band=0.01, release=20e-9):
    """Release to the held output within band, release just after a clock rise.

    The synchroniser and the bypass take whole clocks, the first full window
    one more, and each H pulse after it leaves the hold factor of the error.
    """
    pulses = hold_pulses(hold.factor(core.output_capacitance), band)
    return (synchroniser + bypass + pulses) * phases.period - release


def valid_error(core, hold, bypass=2, valid=6):
    """Held output error when valid rises at count N_V, N_V - N_B pulses after the bypass."""
    if valid <= bypass:
        raise MeasurementError("valid must follow the bypass")
    return hold.factor(core.output_capacitance) ** (valid - bypass)


def waveform(core, phases, level, points=400, orders=2000):
    """aop - aon over one period for an input level, DC term left out."""
    time = np.linspace(0, phases.period, points, endpoint=False)
    order = np.arange(1, orders + 1)
    response = core.transfer(order / phases.period) * harmonics(chopped_input(phases, level), phases.period, order)
    rotation = np.exp(2j * np.pi * np.outer(time, order) / phases.period)
    return time, 2 * np.real(rotation @ response)
