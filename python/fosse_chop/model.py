"""Numpy model of the channel: gain, residual offset, tone at f_ch, noise and wake-up.

The model is linear and periodic. It leaves out the servo's re-centring after its bypass (any
drift of aop - aon is read as offset), the amplifier's slewing and output swing, mismatch of the
core itself, the chopper's on-resistance at the input, clock coupling other than the ra lines
onto the held outputs, and the part of the transfer switches' charge and leakage that follows the
signal.
"""

from dataclasses import dataclass

import numpy as np

from . import noise
from .waveform import MeasurementError

PERIOD = 2e-6
HARMONICS = 20000
FAR_POLE = 5e9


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

    def states(self):
        """(A, B_u, B_v, C, D_v) of the current into the output, i = C x + D_v v, x' = A x + B_u u + B_v v."""
        # an infinite pole is taken as one far above the harmonics that matter
        pole = self.output_pole if np.isfinite(self.output_pole) else FAR_POLE
        matrix = np.array([[-self.corner, 0.0], [-pole * self.transconductance, -pole]])
        return (matrix, np.array([self.corner, pole * self.transconductance]), np.array([self.servo_rate, 0.0]),
                np.array([0.0, 1.0]), -self.output_conductance)


def rational(poles, residues, s):
    """Sum of r / (s - p) over the poles, with the conjugate of each complex pair added."""
    total = np.zeros_like(s, dtype=complex)
    for (pole_re, pole_im), (residue_re, residue_im) in zip(poles, residues):
        pole, residue = complex(pole_re, pole_im), complex(residue_re, residue_im)
        total = total + residue / (s - pole)
        if pole_im != 0:
            total = total + residue.conjugate() / (s - pole.conjugate())
    return total


def realization(poles, residues=None, balanced=True):
    """Real state matrices (A, B, C) of a pole and residue list, so that C (sI - A)^-1 B is the sum."""
    size = sum(1 if imag == 0 else 2 for _, imag in poles)
    matrix, drive, output = np.zeros((size, size)), np.zeros(size), np.zeros(size)
    residues = residues if residues is not None else [(0.0, 0.0)] * len(poles)
    # each state is scaled by its pole's magnitude, so that the rows of the nodes stay near those of the
    # drive and the matrix exponential needs few squarings
    row = 0
    for (real, imag), (residue_re, residue_im) in zip(poles, residues):
        scale = abs(complex(real, imag)) if balanced else 1.0
        if imag == 0:
            matrix[row, row], drive[row], output[row] = real, scale, residue_re / scale
            row += 1
        else:
            matrix[row:row + 2, row:row + 2] = [[real, imag], [-imag, real]]
            drive[row], output[row:row + 2] = 2.0 * scale, (residue_re / scale, residue_im / scale)
            row += 2
    return matrix, drive, output


@dataclass
class FittedCore:
    """Core from rational fits of its short-circuit transadmittance and of its own output admittance.

    Poles and residues are (real, imaginary) pairs in rad/s, one of each
    complex pair. The current into the output is Y_f(s) u - Y_r(s) v, and
    the core's own admittance is s C_own + G_o + Y_r(s). load is the CDS
    with one path reading and the other in reset, which the transfer adds.
    """

    forward_poles: list
    forward_residues: list
    own_poles: list
    own_residues: list
    own_capacitance: float
    output_conductance: float
    load: float

    @property
    def output_capacitance(self):
        return self.own_capacitance + self.load

    def forward(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return rational(self.forward_poles, self.forward_residues, s)

    def own_admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return s * self.own_capacitance + self.output_conductance + rational(self.own_poles, self.own_residues, s)

    def admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.own_admittance(frequency) + s * self.load

    def transfer(self, frequency):
        return self.forward(frequency) / self.admittance(frequency)

    @property
    def transconductance(self):
        """|Y_f| at f_ch."""
        return float(np.abs(self.forward(1 / PERIOD)))

    def states(self):
        forward, forward_drive, forward_out = realization(self.forward_poles, self.forward_residues)
        own, own_drive, own_out = realization(self.own_poles, self.own_residues)
        size = len(forward) + len(own)
        matrix = np.zeros((size, size))
        matrix[:len(forward), :len(forward)] = forward
        matrix[len(forward):, len(forward):] = own
        return (matrix, np.concatenate([forward_drive, np.zeros(len(own))]),
                np.concatenate([np.zeros(len(forward)), own_drive]), np.concatenate([forward_out, -own_out]),
                -self.output_conductance)


# edges in the order that the clock generator gives them, from the clock rise
SEQUENCE = ("sa_open", "ra_close", "h_close", "h_open", "sb_close", "rb_open", "phi1_close",
            "sb_open", "rb_close", "sa_close", "ra_open", "phi2_close")

# pairs that must come in this order; the others may move against each other, so a reset may close
# before or after the transfer, and a sample may close anywhere between h opening and its reset opening
ORDER = (("sa_open", "ra_close"), ("sa_open", "h_close"), ("h_close", "h_open"), ("h_open", "sb_close"),
         ("ra_close", "rb_open"), ("sb_close", "rb_open"), ("rb_open", "phi1_close"), ("phi1_close", "sb_open"),
         ("sb_open", "rb_close"), ("h_open", "sa_close"), ("rb_close", "ra_open"), ("sa_close", "ra_open"),
         ("ra_open", "phi2_close"))

SWITCHES = ("ra", "rb", "sa", "sb")


@dataclass
class Phases:
    """Edge times within one period, from the clock rise (s).

    Path A is reset while ra is closed and reads from ra opening to sa
    opening at the next rise. Path B reads from rb opening to sb opening.
    Each pre-hold is joined to its x node while that node is still in
    reset, and h transfers both pre-holds after sa has opened.
    """

    sa_open: float
    ra_close: float
    h_close: float
    h_open: float
    sb_close: float
    rb_open: float
    phi1_close: float
    sb_open: float
    rb_close: float
    sa_close: float
    ra_open: float
    phi2_close: float
    period: float = PERIOD

    def check(self):
        times = {name: getattr(self, name) for name in SEQUENCE}
        if min(times.values()) < 0 or max(times.values()) >= self.period:
            raise MeasurementError(f"clock edges outside one period: {times}")
        wrong = [f"{earlier} after {later}" for earlier, later in ORDER if times[earlier] > times[later]]
        if wrong:
            raise MeasurementError(f"clock edges out of order: {', '.join(wrong)}")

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

    def closed_at_rise(self):
        """Switches closed just before the clock rise: those whose last edge in the period closes them."""
        return {switch for switch in SWITCHES
                if getattr(self, f"{switch}_close") > getattr(self, f"{switch}_open")}

    def taps(self):
        """Times and signs at which aop - aon enters A - B for the held sample after the next rise."""
        return [(self.sa_open + self.period, 1.0), (self.ra_open, -1.0), (self.sb_open, -1.0), (self.rb_open, 1.0)]


@dataclass
class Hold:
    """CDS capacitors (F), switch charges (V), ra line coupling (V and V s).

    cds is the series capacitor of each path, x_parasitic the rest of its x
    node, pre_hold the pre-hold and hold the held output's own load.
    sample_step_a and sample_step_b are the differential pre-hold levels
    with no signal, hold_step the settled held output less the crossed sum,
    r_coupling its level while ra is closed and r_skew the area of its
    spike at ra closing.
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
    def sample_division(self):
        """Pre-hold per volt of aop - aon over the window, C_A / (C_A + C_x + C_p)."""
        return self.cds / (self.cds + self.x_parasitic + self.pre_hold)

    @property
    def window_load(self):
        """Load of the CDS on aop with one path reading and the other in reset, C_B + C_A (1 - d)."""
        return self.cds + self.cds * (1 - self.sample_division)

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

    A reset grounds its x node at vcm, and a sample joins the pre-hold to
    its x node, so a pre-hold joined to an x node in reset is grounded too.
    """
    group = list(range(5))
    if "sa" in closed:
        group[PA] = XA
    if "sb" in closed:
        group[PB] = XB
    grounded = set()
    if "ra" in closed:
        grounded.add(XA)
    if "rb" in closed:
        grounded.add(XB)
    free = sorted(set(group) - grounded)
    matrix = np.zeros((5, len(free)))
    for node in range(5):
        if group[node] in free:
            matrix[node, free.index(group[node])] = 1.0
    return matrix


def switched_sample(core, phases, hold, steps):
    """Held output (A - B) / 2 for a periodic piecewise-constant input, with every switch of the CDS.

    The state is the core's own, the five node voltages of one side and a
    constant 1 for the input.
    Between edges the nodes follow C dn/dt = i on the free ones. When a
    switch closes, each joined group keeps its charge and a node in reset
    goes to vcm. The period's map gives the periodic steady state, and the
    pre-holds are read when h closes.
    """
    phases.check()
    capacitance = capacitances(core, hold)
    dynamics, drive, feedback, output, direct = core.states()
    order = len(dynamics)
    nodes = slice(order, order + 5)
    size = order + 6

    def nodal(closed):
        free = projection(closed)
        return free @ np.linalg.inv(free.T @ capacitance @ free) @ free.T

    def generator(level, closed):
        matrix = np.zeros((size, size))
        matrix[:order, :order] = dynamics
        matrix[:order, order + OUTPUT] = feedback
        matrix[:order, -1] = drive * level
        response = nodal(closed)[:, OUTPUT]
        matrix[nodes, :order] = np.outer(response, output)
        matrix[nodes, order + OUTPUT] = direct * response
        return matrix

    def joined(closed):
        kick = np.eye(size)
        kick[nodes, nodes] = nodal(closed) @ capacitance
        return kick

    edges = [(getattr(phases, name), order, name) for order, name in enumerate(SEQUENCE)]
    edges += [(time, -1, level) for time, level in steps]
    if any(time < 0 or time >= phases.period for time, _, _ in edges):
        raise MeasurementError("input steps must lie within one period")
    edges.sort(key=lambda edge: edge[:2])

    level, closed, time = steps[-1][1], phases.closed_at_rise(), 0.0
    period_map, to_read = np.eye(size), None
    for when, _, what in edges + [(phases.period, None, "end")]:
        period_map = exponential(generator(level, closed), when - time) @ period_map
        time = when
        if not isinstance(what, str):
            level = what
            continue
        switch, _, edge = what.partition("_")
        if what == "h_close":
            to_read = period_map.copy()
        elif switch in SWITCHES and edge == "close":
            closed = closed | {switch}
            period_map = joined(closed) @ period_map
        elif switch in SWITCHES:
            closed = closed - {switch}

    # with no output conductance the output's DC level is free, and any periodic state gives the same samples
    free = size - 1
    steady = np.linalg.lstsq(np.eye(free) - period_map[:free, :free], period_map[:free, free], rcond=1e-12)[0]
    state = to_read @ np.append(steady, 1.0)
    return float((state[order + PA] - state[order + PB]) / 2)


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


def wake_time(core, hold, phases, synchroniser=1, bypass=2, band=0.01, release=20e-9):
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
