"""Numpy model of the channel: gain, residual offset, tone at f_ch, noise and wake-up.

The model is linear and periodic. It leaves out the servo's re-centring after its bypass (any
drift of aop - aon is read as offset), the amplifier's slewing and output swing, mismatch of the
core itself, the chopper's on-resistance at the input, and clock coupling other than the ra lines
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
    """Small-signal core with the CDS as its load, one path in reset.

    Current into the output: i = G_m (u - m), with m the pair's memory,
    dm/dt = w_c (u - m) + w_s v, so that u passes the C_s high-pass (corner
    w_c = G_m / 2 C_s) and the servo pulls the memory towards the output.
    Output: C_o dv/dt = i - G_o v, with the output's parasitic pole in
    series with G_m.
    """

    transconductance: float
    output_capacitance: float
    coupling_capacitance: float
    output_conductance: float = 0.0
    output_pole: float = np.inf
    servo_rate: float = 0.0

    @property
    def corner(self):
        # the split-source pair sees C_s against two 1/g_m in series
        return self.transconductance / (2 * self.coupling_capacitance)

    def transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        load = (s * self.output_capacitance + self.output_conductance) * (s + self.corner)
        output = s / (load + self.transconductance * self.servo_rate)
        return self.transconductance * output / (1 + s / self.output_pole)

    def admittance(self, frequency):
        """Output admittance with the input held, the parasitic pole left out."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (s * self.output_capacitance + self.output_conductance
                + self.transconductance * self.servo_rate / (s + self.corner))


# edges in the order that the clock generator gives them, from the clock rise; q_close may fall anywhere
# between h_open and q_open
SEQUENCE = ("sa_close", "sa_open", "h_close", "h_open", "ra_close", "rb_open", "phi1_close",
            "q_open", "sb_close", "sb_open", "rb_close", "ra_open", "phi2_close")


@dataclass
class Phases:
    """Edge times within one period, from the clock rise (s).

    Path A is reset while ra is closed and read from ra opening to sa
    opening after the next rise. Path B is read from rb opening to sb
    opening. h transfers both pre-holds just after sa, and q resets them
    from q_close to q_open.
    """

    sa_close: float
    sa_open: float
    h_close: float
    h_open: float
    ra_close: float
    rb_open: float
    phi1_close: float
    q_close: float
    q_open: float
    sb_close: float
    sb_open: float
    rb_close: float
    ra_open: float
    phi2_close: float
    period: float = PERIOD

    def check(self):
        times = [getattr(self, name) for name in SEQUENCE]
        if times[0] < 0 or times[-1] >= self.period or np.any(np.diff(times) < 0):
            raise MeasurementError(f"clock edges out of order: {dict(zip(SEQUENCE, times))}")
        if not self.h_open <= self.q_close <= self.q_open:
            raise MeasurementError("q must close after h and open before sb")

    @property
    def window_a(self):
        return self.sa_open + self.period - self.ra_open

    @property
    def window_b(self):
        return self.sb_open - self.rb_open

    @property
    def window(self):
        return (self.window_a + self.window_b) / 2

    @property
    def ra_duty(self):
        return (self.ra_open - self.ra_close) / self.period

    def taps(self):
        """Times and signs at which aop - aon enters A - B for the held sample after the next rise."""
        return [(self.sa_open + self.period, 1.0), (self.ra_open, -1.0), (self.sb_open, -1.0), (self.rb_open, 1.0)]


@dataclass
class Hold:
    """CDS capacitors (F), switch charges (V), ra line coupling (V and V s).

    cds is the series capacitor of each path and hold the held output's own
    load. sample_step_a and sample_step_b are the differential pre-hold
    levels with no signal, hold_step the settled held output less the
    crossed sum, r_coupling its level while ra is closed and r_skew the area
    of its spike at ra closing.
    """

    cds: float
    x_parasitic: float
    pre_hold: float
    hold: float
    sample_step_a: float = 0.0
    sample_step_b: float = 0.0
    hold_step: float = 0.0
    r_coupling: float = 0.0
    r_skew: float = 0.0

    @property
    def x_division(self):
        return self.cds / (self.cds + self.x_parasitic)

    @property
    def sample_division(self):
        """Pre-hold sample per volt of aop - aon over the window, C_A / (C_A + C_X + C_p)."""
        return self.cds / (self.cds + self.x_parasitic + self.pre_hold)

    @property
    def window_load(self):
        """Load of the CDS on aop with one path in reset and the other reading."""
        return self.cds + self.cds * (1 - self.x_division)

    @property
    def factor(self):
        """Share of the held output's error left after one h pulse, C_ht / (2 C_p + C_ht)."""
        return self.hold / (2 * self.pre_hold + self.hold)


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

    The DC term drops out of the difference, so a constant at the output
    leaves nothing.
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


def window_gain(core, phases, path="a"):
    """Step of aop - aon over one path's window, per volt of input.

    Path A reads phi2, so a positive input gives it a negative step.
    """
    start, end = ((phases.ra_open, phases.sa_open + phases.period) if path == "a"
                  else (phases.rb_open, phases.sb_open))
    return window_sample(core.transfer, chopped_input(phases), phases.period, start, end)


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


# nodes of one side: aop, x of each path, pre-hold of each path
OUTPUT, XA, XB, PA, PB = range(5)


def capacitances(core, hold):
    """Nodal capacitance matrix of one side, the core's own capacitance on the output."""
    own = core.output_capacitance - hold.window_load
    if own <= 0:
        raise MeasurementError(f"core output capacitance {core.output_capacitance:.3g} F below the CDS load")
    series, x = hold.cds, hold.x_parasitic
    matrix = np.diag([own + 2 * series, series + x, series + x, hold.pre_hold, hold.pre_hold])
    matrix[OUTPUT, XA] = matrix[XA, OUTPUT] = matrix[OUTPUT, XB] = matrix[XB, OUTPUT] = -series
    return matrix


def projection(closed):
    """Node voltages from the free ones, for the set of closed switches.

    A reset grounds its x at vcm, q grounds both pre-holds, and a sample
    joins x to its pre-hold.
    """
    group = list(range(5))
    if "sa" in closed:
        group[PA] = XA
    if "sb" in closed:
        group[PB] = XB
    grounded = set()
    if "ra" in closed:
        grounded.add(group[XA])
    if "rb" in closed:
        grounded.add(group[XB])
    if "q" in closed:
        grounded.update({group[PA], group[PB]})
    free = sorted(set(group) - grounded)
    matrix = np.zeros((5, len(free)))
    for node in range(5):
        if group[node] in free:
            matrix[node, free.index(group[node])] = 1.0
    return matrix


def switched_sample(core, phases, hold, steps):
    """Held output (A - B) / 2 for a periodic piecewise-constant input, with every switch of the CDS.

    The state is the high-pass memory, the current behind the output pole,
    the five node voltages of one side and a constant 1 for the input.
    Between edges the nodes follow C dn/dt = i on the free ones; when a
    switch closes, each joined group keeps its charge and a reset node goes
    to vcm. The period's map gives the periodic steady state, and the
    pre-holds are read when h closes.
    """
    phases.check()
    capacitance = capacitances(core, hold)

    # an infinite pole is taken as one far above the harmonics that matter
    pole = core.output_pole if np.isfinite(core.output_pole) else 1e4 / phases.period

    def nodal(closed):
        free = projection(closed)
        return free @ np.linalg.inv(free.T @ capacitance @ free) @ free.T

    def generator(level, closed):
        matrix = np.zeros((8, 8))
        matrix[0, 0], matrix[0, 2], matrix[0, 7] = -core.corner, core.servo_rate, core.corner * level
        matrix[1, 0], matrix[1, 1] = -pole * core.transconductance, -pole
        matrix[1, 7] = pole * core.transconductance * level
        response = nodal(closed)[:, OUTPUT]
        matrix[2:7, 1] = response
        matrix[2:7, 2] = -core.output_conductance * response
        return matrix

    def joined(closed):
        kick = np.eye(8)
        kick[2:7, 2:7] = nodal(closed) @ capacitance
        return kick

    edges = [(getattr(phases, name), order, name) for order, name in enumerate(SEQUENCE)]
    edges.append((phases.q_close, SEQUENCE.index("h_open") + 0.5, "q_close"))
    edges += [(time, -1, level) for time, level in steps]
    if any(time < 0 or time >= phases.period for time, _, _ in edges):
        raise MeasurementError("input steps must lie within one period")
    edges.sort(key=lambda edge: edge[:2])
    changes = {"sa_close": ("sa", True), "sa_open": ("sa", False), "ra_close": ("ra", True),
               "ra_open": ("ra", False), "rb_close": ("rb", True), "rb_open": ("rb", False),
               "sb_close": ("sb", True), "sb_open": ("sb", False), "q_close": ("q", True),
               "q_open": ("q", False)}

    level, closed, time = steps[-1][1], {"rb"}, 0.0
    period_map, to_read = np.eye(8), None
    for when, _, what in edges + [(phases.period, None, "end")]:
        period_map = exponential(generator(level, closed), when - time) @ period_map
        time = when
        if what == "h_close":
            to_read = period_map.copy()
        elif what in changes:
            switch, close = changes[what]
            closed = closed | {switch} if close else closed - {switch}
            if close:
                period_map = joined(closed) @ period_map
        elif not isinstance(what, str):
            level = what

    # with no output conductance the output's DC level is free, and any periodic state gives the same samples
    steady = np.linalg.lstsq(np.eye(7) - period_map[:7, :7], period_map[:7, 7], rcond=1e-12)[0]
    state = to_read @ np.append(steady, 1.0)
    return float((state[2 + PA] - state[2 + PB]) / 2)


def gain(core, phases, hold):
    """Settled gain to the held output, outp - outn = +G (inp - inn).

    Steady state leaves no error at h, so the hold factor does not enter,
    and the top level crosses the outputs to give a positive gain.
    """
    return -switched_sample(core, phases, hold, chopped_input(phases))


def unswitched_gain(core, phases, hold):
    """Gain with the load parked at one path in reset and ideal shares, the load that the core's AC fit sees."""
    return -hold.sample_division * (window_gain(core, phases, "a") - window_gain(core, phases, "b")) / 2


def residue(drift, phases, decay=np.inf):
    """A - B of aop - aon for an output drifting at drift V/s at the clock rise.

    A constant drift leaves drift times the difference of the windows. One
    that decays with time constant decay leaves about -(T/2) / decay of
    drift times the window, because path A reads half a period later.
    """
    def rise(start, end):
        if np.isinf(decay):
            return drift * (end - start)
        return drift * decay * (np.exp(-start / decay) - np.exp(-end / decay))

    return rise(phases.ra_open, phases.sa_open + phases.period) - rise(phases.rb_open, phases.sb_open)


def r_line(phases, hold):
    """Held output over a period from the ra lines, spikes left out: r_coupling while ra is closed."""
    return [(0.0, 0.0), (phases.ra_close, hold.r_coupling), (phases.ra_open, 0.0)]


def offset(core, phases, hold, drift=0.0, decay=np.inf):
    """Input-referred residual offset (V), signed as the channel's output.

    The pre-hold levels of the two paths enter as their difference, the h
    step and the ra level as they stand, and a drift of aop - aon through
    its residue. The cds cell's outputs are crossed at the top level, hence
    the sign.
    """
    held = ((hold.sample_step_a - hold.sample_step_b) / 2 + hold.hold_step + hold.r_coupling * phases.ra_duty
            + hold.sample_division * residue(drift, phases, decay) / 2)
    return -held / gain(core, phases, hold)


def chopper_pulses(phases, area, width):
    level = area / width
    return [(phases.phi1_close, level), (phases.phi1_close + width, 0.0),
            (phases.phi2_close, level), (phases.phi2_close + width, 0.0)]


def chopper_offset(core, phases, hold, area, width=2e-9):
    """Input-referred offset (V) of the differential disturbance (area, V s) that each chopper transition leaves at the amplifier input.

    Both transitions leave the same area, as a pulse of the given width
    from the closing edge, so they cancel in A - B but for what the
    high-pass carries from one window into the other.
    """
    held = switched_sample(core, phases, hold, chopper_pulses(phases, area, width))
    return -held / gain(core, phases, hold)


def tone(core, phases, hold):
    """Input-referred rms at f_ch of what the ra lines leave on the held outputs.

    ra and ra_b couple equally but for a mismatch, so the skew between them
    leaves a spike of area r_skew at ra closing and the opposite one at ra
    opening, on top of the level r_coupling.
    """
    omega = 2 * np.pi / phases.period
    fundamental = harmonics(r_line(phases, hold), phases.period, [1])[0]
    fundamental += hold.r_skew / phases.period * (np.exp(-1j * omega * phases.ra_close)
                                                  - np.exp(-1j * omega * phases.ra_open))
    return float(np.sqrt(2) * np.abs(fundamental) / abs(gain(core, phases, hold)))


def input_noise(core, phases, hold, frequency, density, temperature, at=1e3):
    """Input-referred noise density at frequency at (V/rtHz).

    density is the one-sided .noise spectrum of aop - aon with one path in
    reset (V^2/Hz). It is folded through A - B, divided onto the pre-holds
    and halved in the crossed sum, and the kT/C samples are added.
    """
    folded, _ = noise.folded_density(frequency, density, at, 1 / phases.period, phases.taps())
    output = core.output_capacitance - hold.window_load + hold.cds
    sampled = noise.held_ktc_density(temperature, hold.cds, hold.x_parasitic, hold.pre_hold, output,
                                     hold.hold, phases.period)
    held = (hold.sample_division / 2) ** 2 * folded + sampled
    return float(np.sqrt(held) / gain(core, phases, hold))


def hold_pulses(factor, band=0.01):
    """h pulses after the first full window until the error is within band."""
    if not 0 < factor < 1:
        raise MeasurementError(f"hold factor {factor:.3g} outside 0 to 1")
    pulses, error = 1, factor
    while error > band * (1 + 1e-9):
        pulses, error = pulses + 1, error * factor
    return pulses


def wake_time(core, hold, phases, synchroniser=2, bypass=2, band=0.01, release=20e-9):
    """Release to the held output within band, release just after a clock rise.

    The synchroniser and the bypass take whole clocks, the first period in
    which both paths read a full window one more, and each h pulse after it
    leaves the hold factor of the error.
    """
    pulses = hold_pulses(hold.factor, band)
    return (synchroniser + bypass + pulses) * phases.period - release


def valid_error(core, hold, bypass=2, valid=6):
    """Held output error when valid rises at count N_V, N_V - N_B pulses after the bypass."""
    if valid <= bypass:
        raise MeasurementError("valid must follow the bypass")
    return hold.factor ** (valid - bypass)


def waveform(core, phases, level, points=400, orders=2000):
    """aop - aon over one period for an input level, DC term left out."""
    time = np.linspace(0, phases.period, points, endpoint=False)
    order = np.arange(1, orders + 1)
    response = core.transfer(order / phases.period) * harmonics(chopped_input(phases, level), phases.period, order)
    rotation = np.exp(2j * np.pi * np.outer(time, order) / phases.period)
    return time, 2 * np.real(rotation @ response)
