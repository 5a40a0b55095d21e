import re
from pathlib import Path

import numpy as np
import pytest

from fosse_chop import model, model_bench, model_records, noise
from fosse_chop.waveform import MeasurementError
from synthetic import VDD, channel_record, write_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = model.PERIOD


def edge_phases(**changes):
    # the sample opens 1 ns after the clock edge, the reset closes at 3 ns, h from 5 to 17 ns, the other
    # pre-hold joins its x node at 20 ns, that reset opens at 70 ns and the chopper closes at 75 ns
    times = dict(sa_open=1e-9, ra_close=3e-9, h_close=5e-9, h_open=17e-9, sb_close=20e-9, rb_open=70e-9,
                 phi1_close=75e-9, sb_open=PERIOD / 2 + 1e-9, rb_close=PERIOD / 2 + 3e-9,
                 sa_close=PERIOD / 2 + 20e-9, ra_open=PERIOD / 2 + 70e-9, phi2_close=PERIOD / 2 + 75e-9)
    times.update(changes)
    return model.Phases(**times)


def series_hold(**changes):
    values = dict(cds=2.5e-12, x_parasitic=40e-15, pre_hold=1.5e-12, hold=0.32e-12)
    values.update(changes)
    return model.Hold(**values)


DIVISION = 2.5 / 4.04


def integrator(scale=1.0):
    # no high-pass, no output conductance; scale multiplies G_m and C_o together
    return model.Core(transconductance=450e-6 * scale, output_capacitance=4.5e-12 * scale, coupling_capacitance=1.0)


def lossy_core():
    return model.Core(transconductance=450e-6, output_capacitance=4.5e-12, coupling_capacitance=80e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 40e6)


def ideal_steps(phases):
    # aop - aon over each window per volt of input for G_m / C_o = 1e8 /s, the input holding through the gaps
    slope = 1e8
    path_a = slope * ((phases.phi2_close - phases.ra_open) - (PERIOD + phases.sa_open - phases.phi2_close))
    path_b = slope * (-(phases.phi1_close - phases.rb_open) + (phases.sb_open - phases.phi1_close))
    return path_a, path_b


# two-path gain

def test_windows_and_taps():
    phases = edge_phases()
    assert phases.window_a == pytest.approx(PERIOD / 2 - 69e-9)
    assert phases.window_b == pytest.approx(PERIOD / 2 - 69e-9)
    assert phases.ra_duty == pytest.approx(0.5 + 67e-9 / PERIOD)
    assert phases.taps() == [(PERIOD + 1e-9, 1.0), (PERIOD / 2 + 70e-9, -1.0), (PERIOD / 2 + 1e-9, -1.0),
                             (70e-9, 1.0)]


def test_switches_closed_at_the_rise():
    # path a reads with its pre-hold joined, path b is in reset with its pre-hold parted
    assert edge_phases().closed_at_rise() == {"sa", "rb"}


def test_square_wave_harmonics():
    orders = np.arange(1, 6)
    found = model.harmonics([(0.0, 1.0), (PERIOD / 2, -1.0)], PERIOD, orders)
    expected = np.where(orders % 2 == 1, 2 / (1j * np.pi * orders), 0)
    assert found == pytest.approx(expected, abs=1e-12)


def test_steps_outside_one_period_fail():
    with pytest.raises(MeasurementError):
        model.harmonics([(0.0, 1.0), (PERIOD, -1.0)], PERIOD, [1])
    with pytest.raises(MeasurementError):
        model.harmonics([(1e-6, 1.0), (0.5e-6, -1.0)], PERIOD, [1])


def test_window_of_each_path_through_an_ideal_integrator():
    phases = edge_phases()
    path_a, path_b = ideal_steps(phases)
    assert path_a < 0 < path_b
    assert model.window_gain(integrator(), phases, "a") == pytest.approx(path_a, rel=1e-3)
    assert model.window_gain(integrator(), phases, "b") == pytest.approx(path_b, rel=1e-3)


def test_sample_division_and_window_load():
    hold = series_hold()
    assert hold.sample_division == pytest.approx(DIVISION)
    # C_B in reset plus C_A in series with C_x + C_p
    assert hold.window_load == pytest.approx(2.5e-12 + 2.5e-12 * 1.54 / 4.04)


def test_unswitched_gain_is_half_the_divided_difference():
    phases, hold = edge_phases(), series_hold()
    path_a, path_b = ideal_steps(phases)
    expected = DIVISION * (path_b - path_a) / 2
    assert model.unswitched_gain(integrator(), phases, hold) == pytest.approx(expected, rel=1e-3)
    assert expected > 0


def test_ideal_integrator_reads_the_divided_windows():
    # the load on aop is the same in both windows and the pre-hold starts each reading at vcm, so the
    # switched gain of an integrator is the divided difference of the windows
    phases, hold = edge_phases(), series_hold()
    path_a, path_b = ideal_steps(phases)
    assert model.gain(integrator(), phases, hold) == pytest.approx(DIVISION * (path_b - path_a) / 2, rel=1e-3)


def test_gain_is_positive_and_scales_with_the_division():
    phases = edge_phases()
    smaller = series_hold(pre_hold=3e-12)
    ratio = smaller.sample_division / series_hold().sample_division
    assert model.gain(integrator(10.0), phases, smaller) == pytest.approx(
        ratio * model.gain(integrator(10.0), phases, series_hold()), rel=1e-3)
    assert model.gain(integrator(), phases, series_hold()) > 0


def test_large_output_capacitance_leaves_the_ideal_shares():
    core = lossy_core()
    large = model.Core(core.transconductance * 1000, core.output_capacitance * 1000, core.coupling_capacitance * 1000,
                       core.output_conductance * 1000, core.output_pole)
    phases, hold = edge_phases(), series_hold()
    assert model.gain(large, phases, hold) == pytest.approx(model.unswitched_gain(large, phases, hold), rel=2e-3)


def test_switching_with_output_conductance_lowers_the_gain():
    # each reset moves aop's level between the windows, and G_o turns that into a slope in the next one
    phases, hold = edge_phases(), series_hold()
    ratio = model.gain(lossy_core(), phases, hold) / model.unswitched_gain(lossy_core(), phases, hold)
    assert 0.95 < ratio < 0.99


def test_unchopped_input_leaves_no_sample():
    phases = edge_phases()
    steps = [(phases.phi1_close, 1.0), (phases.phi2_close, 1.0)]
    assert model.switched_sample(lossy_core(), phases, series_hold(), steps) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("changes", [
    dict(ra_close=0.5e-9),                    # the reset closes before the sample opens
    dict(sb_close=10e-9),                     # path b joins its x node during the transfer
    dict(h_close=0.5e-9),                     # the transfer starts before sa opens
    dict(rb_open=19e-9),                      # the reset opens before the pre-hold joins
    dict(rb_close=PERIOD / 2 + 0.5e-9),       # path b's reset closes before its sample opens
    dict(ra_open=PERIOD / 2 + 2e-9),          # break before make
    dict(sa_close=PERIOD / 2 + 80e-9),        # path a reads without its pre-hold at first
    dict(phi2_close=PERIOD + 1e-9),
    dict(sa_open=-1e-9),
])
def test_edges_out_of_order_fail(changes):
    with pytest.raises(MeasurementError):
        model.gain(integrator(), edge_phases(**changes), series_hold())


@pytest.mark.parametrize("changes", [dict(ra_close=18e-9), dict(sa_close=PERIOD / 2 + 2e-9),
                                     dict(sb_close=65e-9)])
def test_edges_that_may_move_leave_the_gain(changes):
    phases, hold = edge_phases(**changes), series_hold()
    path_a, path_b = ideal_steps(phases)
    assert model.gain(integrator(), phases, hold) == pytest.approx(DIVISION * (path_b - path_a) / 2, rel=1e-3)


def test_output_capacitance_below_the_cds_load_fails():
    core = model.Core(transconductance=300e-6, output_capacitance=3.4e-12, coupling_capacitance=60e-12)
    with pytest.raises(MeasurementError):
        model.gain(core, edge_phases(), series_hold())


def test_exponential_of_a_shear():
    matrix = np.array([[-2.0, 3.0], [0.0, -2.0]])
    expected = np.exp(-2.0 * 0.7) * np.array([[1.0, 3.0 * 0.7], [0.0, 1.0]])
    assert model.exponential(matrix, 0.7) == pytest.approx(expected, rel=1e-12)
    assert model.exponential(matrix * 1e6, 0.7e-6) == pytest.approx(expected, rel=1e-10)


def test_projection_joins_and_grounds():
    free = model.projection({"sa", "rb"})
    # aop alone, xa with pa, xb grounded, pb alone
    assert free.shape == (5, 3)
    assert np.all(free[model.XB] == 0)
    assert np.array_equal(free[model.XA], free[model.PA])
    # a pre-hold joined to its x node in reset is reset with it
    assert model.projection({"ra", "sa"})[model.PA].sum() == 0
    assert model.projection({"rb", "sb"})[model.PB].sum() == 0
    assert model.projection({"ra"})[model.PA].sum() == 1


# drift

SHORTER = {"a": dict(ra_open=PERIOD / 2 + 80e-9, phi2_close=PERIOD / 2 + 85e-9),
           "b": dict(rb_open=80e-9, phi1_close=85e-9)}


def test_constant_drift_cancels_with_equal_windows():
    assert model.residue(100.0, edge_phases()) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("longer, sign", [("a", 1), ("b", -1)])
def test_constant_drift_leaves_the_window_difference(longer, sign):
    shorter = "b" if longer == "a" else "a"
    phases = edge_phases(**SHORTER[shorter])
    assert phases.window_a - phases.window_b == pytest.approx(sign * 10e-9)
    assert model.residue(100.0, phases) == pytest.approx(sign * 1e-6)
    assert model.residue(-100.0, phases) == pytest.approx(-sign * 1e-6)


def test_decaying_drift_leaves_half_a_period_over_its_time_constant():
    phases = edge_phases()
    decay = 100 * PERIOD
    expected = -100.0 * phases.window * (PERIOD / 2) / decay
    assert model.residue(100.0, phases, decay) == pytest.approx(expected, rel=0.02)


# hold transfer

def test_hold_factor_is_the_held_load_over_the_transfer():
    assert series_hold(pre_hold=1.2e-12, hold=0.2e-12).factor == pytest.approx(1 / 13)
    assert series_hold(pre_hold=1.2e-12, hold=0.6e-12).factor == pytest.approx(0.2)
    assert series_hold().factor == pytest.approx(0.32 / 3.32)


def test_hold_pulses_to_one_percent():
    assert model.hold_pulses(0.1) == 2
    assert model.hold_pulses(0.25) == 4
    assert model.hold_pulses(0.5) == 7
    with pytest.raises(MeasurementError):
        model.hold_pulses(1.0)


def test_wake_time_counts_whole_clocks():
    hold = series_hold(pre_hold=1.2e-12, hold=0.8e-12)
    assert hold.factor == pytest.approx(0.25)
    assert model.wake_time(integrator(), hold, edge_phases()) == pytest.approx((1 + 2 + 4) * PERIOD - 20e-9)
    assert model.wake_time(integrator(), hold, edge_phases(), bypass=1) == pytest.approx(6 * PERIOD - 20e-9)
    assert model.wake_time(integrator(), hold, edge_phases(), synchroniser=2) == pytest.approx(8 * PERIOD - 20e-9)
    assert model.valid_error(integrator(), hold) == pytest.approx(0.25 ** 4)
    with pytest.raises(MeasurementError):
        model.valid_error(integrator(), hold, bypass=3, valid=3)


# offset and tone

def test_sample_steps_enter_as_their_difference():
    core, phases = integrator(), edge_phases()
    gain = model.gain(core, phases, series_hold())
    assert model.offset(core, phases, series_hold(sample_step_a=5e-6, sample_step_b=5e-6)) == pytest.approx(0)
    assert model.offset(core, phases, series_hold(sample_step_a=3e-6, sample_step_b=-1e-6)) == \
        pytest.approx(-2e-6 / gain)
    assert model.offset(core, phases, series_hold(sample_step_a=-1e-6, sample_step_b=3e-6)) == \
        pytest.approx(2e-6 / gain)
    assert model.offset(core, phases, series_hold(hold_step=-4e-6)) == pytest.approx(4e-6 / gain)


def test_offset_of_a_drift_with_unequal_windows():
    core, hold = integrator(), series_hold()
    phases = edge_phases(**SHORTER["b"])
    gain = model.gain(core, phases, hold)
    # 100 V/s over 10 ns more in path a gives 1 uV of A - B, divided and halved
    expected = -hold.sample_division * 1e-6 / 2 / gain
    assert model.offset(core, phases, hold, drift=100.0) == pytest.approx(expected)
    assert model.offset(core, edge_phases(), hold, drift=100.0) == pytest.approx(0, abs=1e-15)


def test_ra_level_tone_is_the_fundamental_of_its_pulse():
    core, phases = integrator(), edge_phases()
    hold = series_hold(r_coupling=1e-3)
    gain = model.gain(core, phases, hold)
    closed = phases.ra_open - phases.ra_close
    expected = np.sqrt(2) * 1e-3 * np.sin(np.pi * closed / PERIOD) / np.pi / gain
    assert model.tone(core, phases, hold) == pytest.approx(expected, rel=1e-9)
    assert model.offset(core, phases, hold) == pytest.approx(-1e-3 * closed / PERIOD / gain)


def test_ra_skew_tone_is_two_opposite_spikes():
    core, phases = integrator(), edge_phases()
    hold = series_hold(r_skew=2e-13)
    gain = model.gain(core, phases, hold)
    closed = phases.ra_open - phases.ra_close
    expected = np.sqrt(2) * 2 * 2e-13 / PERIOD * np.sin(np.pi * closed / PERIOD) / gain
    assert model.tone(core, phases, hold) == pytest.approx(expected, rel=1e-9)
    assert model.offset(core, phases, hold) == pytest.approx(0)


def test_chopper_disturbance_cancels_with_symmetric_windows():
    assert model.chopper_offset(lossy_core(), edge_phases(), series_hold(), 1e-12) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("changes", [SHORTER["a"], SHORTER["b"]])
def test_chopper_disturbance_through_one_pole_highpass(changes):
    # each pulse of area S leaves k S exp(-w_c t) on the output, summed over the periods before it; a large
    # output capacitance keeps the shares from moving aop
    scale = 1000.0
    core = model.Core(transconductance=450e-6 * scale, output_capacitance=4.5e-12 * scale,
                      coupling_capacitance=60e-12 * scale)
    phases, hold = edge_phases(**changes), series_hold()
    corner, width = core.corner, 2e-9

    def left(delay):
        return np.exp(-corner * (delay % PERIOD)) / (1 - np.exp(-corner * PERIOD))

    def step(start, end):
        return sum(1e8 * 1e-12 * (left(end - edge - width / 2) - left(start - edge - width / 2))
                   for edge in (phases.phi1_close, phases.phi2_close))

    path_a = step(phases.ra_open, PERIOD + phases.sa_open)
    path_b = step(phases.rb_open, phases.sb_open)
    expected = -hold.sample_division * (path_a - path_b) / 2 / model.gain(core, phases, hold)
    assert abs(expected) > 1e-9
    assert model.chopper_offset(core, phases, hold, 1e-12, width) == pytest.approx(expected, rel=5e-3)
    assert model.chopper_offset(core, phases, hold, -1e-12, width) == pytest.approx(-expected, rel=5e-3)


# noise

def test_input_noise_of_a_white_spectrum_and_the_samples():
    core, phases, hold = integrator(), edge_phases(), series_hold()
    frequency = np.logspace(1, 8, 1401)
    density = np.full_like(frequency, 1e-14)
    folded, _ = noise.folded_density(frequency, density, 1e3, 1 / PERIOD, phases.taps())
    output = 4.5e-12 - hold.window_load + 2.5e-12
    sampled = noise.held_ktc_density(300.0, 2.5e-12, 40e-15, 1.5e-12, output, 0.32e-12, PERIOD)
    expected = np.sqrt((DIVISION / 2) ** 2 * folded + sampled) / model.gain(core, phases, hold)
    assert model.input_noise(core, phases, hold, frequency, density, 300.0) == pytest.approx(expected, rel=1e-9)


# fit and parsing

def fitted_twin(core, load):
    # the analytic core's partial fractions, with no servo: Y_f = G_m w_p s / ((s + w_c)(s + w_p))
    gm, corner, pole = core.transconductance, core.corner, core.output_pole
    residues = [(gm * pole * corner / (corner - pole), 0.0), (gm * pole * pole / (pole - corner), 0.0)]
    return model.FittedCore([(-corner, 0.0), (-pole, 0.0)], residues, [], [], core.output_capacitance - load,
                            core.output_conductance, load)


def known_fitted_core():
    # a forward pair and two real poles, and an own admittance with a servo-like lag
    return model.FittedCore(forward_poles=[(-2 * np.pi * 300e3, 0.0), (-2 * np.pi * 3e6, 0.0),
                                           (-2 * np.pi * 30e6, 2 * np.pi * 20e6)],
                            forward_residues=[(-60.0, 0.0), (-200.0, 0.0), (3.0e4, -1.0e4)],
                            own_poles=[(-2 * np.pi * 200e3, 0.0), (-2 * np.pi * 5e6, 0.0)],
                            own_residues=[(0.6, 0.0), (-4.0, 0.0)],
                            own_capacitance=0.38e-12, output_conductance=0.3e-6, load=3.5e-12)


def state_transfer(core, frequency):
    dynamics, drive, feedback, output, direct = core.states()
    found = []
    for value in np.atleast_1d(frequency):
        s = 2j * np.pi * value
        response = np.linalg.solve(s * np.eye(len(dynamics)) - dynamics, np.stack([drive, feedback], axis=1))
        found.append(output @ response[:, 0] / (s * core.output_capacitance - output @ response[:, 1] - direct))
    return np.array(found)


@pytest.mark.parametrize("core", [lossy_core(), known_fitted_core()])
def test_states_give_the_transfer(core):
    frequency = np.array([30e3, 500e3, 1.5e6, 12e6])
    assert state_transfer(core, frequency) == pytest.approx(core.transfer(frequency), rel=1e-9)


def test_fitted_core_switches_as_its_analytic_twin():
    phases, hold = edge_phases(), series_hold()
    twin = fitted_twin(lossy_core(), hold.window_load)
    frequency = np.array([100e3, 1e6, 10e6])
    assert twin.transfer(frequency) == pytest.approx(lossy_core().transfer(frequency), rel=1e-12)
    assert model.gain(twin, phases, hold) == pytest.approx(model.gain(lossy_core(), phases, hold), rel=1e-9)
    assert model.unswitched_gain(twin, phases, hold) == pytest.approx(
        model.unswitched_gain(lossy_core(), phases, hold), rel=1e-9)


def test_vector_fit_recovers_known_poles_and_residues():
    core = known_fitted_core()
    frequency = np.logspace(4, np.log10(50e6), 121)
    poles, residues, constant, slope = model_bench.vector_fit(frequency, core.own_admittance(frequency), pairs=1,
                                                              constant=True, slope=True)
    order = np.argsort([pole[0] for pole in poles])[::-1]
    assert np.array(poles)[order] == pytest.approx(np.array(core.own_poles), rel=1e-6)
    assert np.array(residues)[order] == pytest.approx(np.array(core.own_residues), rel=1e-5)
    assert constant == pytest.approx(0.3e-6, rel=1e-4)
    assert slope == pytest.approx(0.38e-12, rel=1e-6)
    found = model.rational(poles, residues, 2j * np.pi * frequency) + constant + 2j * np.pi * frequency * slope
    assert found == pytest.approx(core.own_admittance(frequency), rel=1e-6)


def test_vector_fit_of_a_complex_pair():
    core = known_fitted_core()
    frequency = np.logspace(4, np.log10(50e6), 121)
    poles, residues, _, _ = model_bench.vector_fit(frequency, core.forward(frequency), pairs=2)
    assert len(poles) == 3
    pair = [index for index, pole in enumerate(poles) if pole[1] > 1.0]
    assert len(pair) == 1
    assert poles[pair[0]] == pytest.approx((-2 * np.pi * 30e6, 2 * np.pi * 20e6), rel=1e-6)
    assert residues[pair[0]] == pytest.approx((3.0e4, -1.0e4), rel=1e-5)
    assert model.rational(poles, residues, 2j * np.pi * frequency) == pytest.approx(core.forward(frequency), rel=1e-6)


@pytest.mark.parametrize("values", [np.full(121, np.nan), np.zeros(121), np.ones(5)])
def test_vector_fit_fails_on_garbled_sweeps(values):
    frequency = np.logspace(4, np.log10(50e6), len(values))
    with pytest.raises(MeasurementError):
        model_bench.vector_fit(frequency, values)


def write_sweep(path, frequency, values):
    rows = "\n".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, values))
    path.write_text("frequency re im\n" + rows + "\n")


def write_core_sweeps(folder, core, forward_scale=1.0, own_scale=1.0):
    # the parked cds loads the core through its reset switch, 2 kohm in series with C_B
    frequency = np.logspace(4, np.log10(50e6), 121)
    s = 2j * np.pi * frequency
    load = s * 1.0e-12 + s * 2.5e-12 / (1 + s * 2e3 * 2.5e-12)
    loaded = own_scale * core.own_admittance(frequency) + load
    write_sweep(folder / "core_transfer.txt", frequency, forward_scale * core.forward(frequency) / loaded)
    write_sweep(folder / "core_impedance.txt", frequency, 1 / loaded)
    write_sweep(folder / "core_own.txt", frequency, 1 / core.own_admittance(frequency))
    return frequency


def test_core_fit_from_its_sweeps(tmp_path):
    core = known_fitted_core()
    frequency = write_core_sweeps(tmp_path, core)
    found, error = model_bench.fit_core(tmp_path, 3.5e-12)
    assert error < 1e-5
    assert found.own_capacitance == pytest.approx(0.38e-12, rel=1e-5)
    assert found.output_capacitance == pytest.approx(3.88e-12, rel=1e-5)
    assert found.transfer(frequency) == pytest.approx(core.transfer(frequency), rel=1e-5)
    assert found.transconductance == pytest.approx(np.abs(core.forward(500e3)), rel=1e-5)


def zigzag_fit_error(folder, transfer_step, own_step):
    core = known_fitted_core()
    frequency = write_core_sweeps(folder, core)
    s = 2j * np.pi * frequency
    loaded = core.own_admittance(frequency) + s * 1.0e-12 + s * 2.5e-12 / (1 + s * 2e3 * 2.5e-12)
    zigzag = np.where(np.arange(len(frequency)) % 2 == 0, 1.0, -1.0)
    write_sweep(folder / "core_transfer.txt", frequency, core.forward(frequency) / loaded * (1 + transfer_step * zigzag))
    write_sweep(folder / "core_own.txt", frequency, (1 + own_step * zigzag) / core.own_admittance(frequency))
    return model_bench.fit_core(folder, 3.5e-12)[1]


@pytest.mark.parametrize("steps", [(0.02, 0.005), (0.005, 0.02)])
def test_core_fit_error_is_the_worse_fit(tmp_path, steps):
    # the transfer and the bare core's impedance zigzag from point to point, each alone and then both
    forward = zigzag_fit_error(tmp_path, steps[0], 0.0)
    own = zigzag_fit_error(tmp_path, 0.0, steps[1])
    assert min(forward, own) > 1e-3
    assert (forward > own) == (steps[0] > steps[1])
    assert zigzag_fit_error(tmp_path, *steps) == pytest.approx(max(forward, own), rel=1e-6)


def test_core_fit_fails_on_a_missing_or_mismatched_sweep(tmp_path):
    frequency = write_core_sweeps(tmp_path, known_fitted_core())
    write_sweep(tmp_path / "core_own.txt", frequency * 1.01, np.ones_like(frequency) * 1e6)
    with pytest.raises(MeasurementError):
        model_bench.fit_core(tmp_path, 3.5e-12)
    (tmp_path / "core_own.txt").unlink()
    with pytest.raises(MeasurementError):
        model_bench.fit_core(tmp_path, 3.5e-12)


def test_core_fit_with_a_negative_own_capacitance_fails(tmp_path):
    core = known_fitted_core()
    frequency = write_core_sweeps(tmp_path, core)
    s = 2j * np.pi * frequency
    write_sweep(tmp_path / "core_own.txt", frequency, 1 / (core.own_admittance(frequency) - s * 0.5e-12))
    with pytest.raises(MeasurementError):
        model_bench.fit_core(tmp_path, 3.5e-12)


def test_cds_fit_from_its_log():
    # C_A 2.4 pF, C_x 0.1 pF, C_p 1.5 pF and C_ht 0.5 pF give these ratios
    hold, _ = model_bench.fit_hold_log(CASES / "model_cds.log")
    assert hold.cds == pytest.approx(2.4e-12)
    assert hold.x_parasitic == pytest.approx(0.1e-12)
    assert hold.pre_hold == pytest.approx(1.5e-12)
    assert hold.hold == pytest.approx(0.5e-12)
    assert hold.sample_division == pytest.approx(0.6)
    assert hold.factor == pytest.approx(0.5 / 3.5)
    assert hold.sample_step_a == pytest.approx(3e-6)
    assert hold.sample_step_b == pytest.approx(-1e-6)
    assert hold.hold_step == pytest.approx(-22e-6)
    assert hold.r_coupling == pytest.approx(-1e-6)
    assert hold.r_skew == pytest.approx(2.2e-13)


@pytest.mark.parametrize("name", ["model_cds_missing.log", "model_cds_garbled.log", "model_cds_ratios.log",
                                  "model_cds_negative.log", "no_such.log"])
def test_cds_fit_fails_on_a_bad_log(name):
    with pytest.raises(MeasurementError):
        model_bench.fit_hold_log(CASES / name)


def test_clock_fit_from_its_log():
    # edges from the clock rise at 7.00011 us
    phases = model_bench.fit_phases_log(CASES / "model_clock.log")
    assert phases.sa_open == pytest.approx(1.36e-9)
    assert phases.h_close == pytest.approx(5.19e-9)
    assert phases.sb_close == pytest.approx(20.16e-9)
    assert phases.rb_open == pytest.approx(70.37e-9)
    assert phases.sa_close == pytest.approx(1020.16e-9)
    assert phases.ra_open == pytest.approx(1070.37e-9)
    assert phases.window_a == pytest.approx(2000e-9 + 1.36e-9 - 1070.37e-9)
    assert phases.window_b == pytest.approx(1001.36e-9 - 70.37e-9)
    assert phases.closed_at_rise() == {"sa", "rb"}


@pytest.mark.parametrize("name", ["model_clock_missing.log", "model_clock_swapped.log", "model_clock_overlap.log",
                                  "model_clock_chopper.log", "model_clock_garbled.log"])
def test_clock_fit_fails_on_a_bad_log(name):
    with pytest.raises(MeasurementError):
        model_bench.fit_phases_log(CASES / name)


def test_measure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x_ratio = 0.98\nx_ratio = 0.97\n")
    with pytest.raises(MeasurementError):
        model_bench.read_measures(log, ("x_ratio",))


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        model_bench.read_sweep(CASES / "model_core_garbled.txt")


@pytest.mark.parametrize("text", ["Error: unknown subckt: xdut\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "Error: incomplete or empty netlist\n"])
def test_failed_ngspice_log_fails(text):
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("core", "Circuit: core\n" + text, 0)


@pytest.mark.parametrize("lines, reported", [
    (["doAnalyses: TRAN:  Timestep too small; time = 1.2e-05", "tran simulation(s) aborted",
      "Error: incomplete or empty netlist"], "Timestep too small; time = 1.2e-05"),
    (["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small"], "unknown subckt"),
])
def test_failed_ngspice_log_reports_its_first_failure(lines, reported):
    with pytest.raises(model_bench.SimulationError, match=re.escape(reported)):
        model_bench.check_log("gain", "Circuit: gain\n" + "\n".join(lines) + "\n", 0)


def test_failed_ngspice_status_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("core", "Circuit: core\n", 1)
    model_bench.check_log("core", "Circuit: core\nWarning: redefinition of .subckt sg13g2_nor2_1, ignored\n", 0)


# transistor gain from the channel record

def gain_record(gain, settle):
    # the gain bench's stimulus: +1 mV from the release, then 0 V
    return channel_record([(33.1e-6, 1e-3), (20.9e-6, 0.0)], gain, settle=settle, release=3.02e-6)


def test_settled_channel_gives_its_gain(tmp_path):
    write_wrdata(tmp_path / "wave.txt", gain_record(63.0, 0.1), model_bench.TRANSIENT)
    measured, refusal, (estimate, _) = model_bench.transistor_gain(tmp_path, VDD)
    assert refusal is None
    assert measured == pytest.approx(63.0, rel=1e-3)
    assert estimate == pytest.approx(20 * np.log10(63.0), abs=0.01)


def test_moving_channel_is_refused(tmp_path):
    write_wrdata(tmp_path / "wave.txt", gain_record(63.0, 0.9), model_bench.TRANSIENT)
    measured, refusal, (_, movement) = model_bench.transistor_gain(tmp_path, VDD)
    assert measured is None
    assert "moves" in refusal
    assert movement > 0.12e-3


def test_missing_channel_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.transistor_gain(tmp_path, VDD)


# records of make model

def write_fit(folder, core=None):
    core = core or lossy_core()
    phases = edge_phases()
    hold = series_hold(r_skew=2e-13, hold_step=-20e-6)
    frequency = np.logspace(1, 8, 141)
    parameters = {"core": core, "phases": phases, "hold": hold,
                  "chopper": {"spike_p": -3.5e-12, "spike_n": -3.6e-12, "spike_diff": 0.0},
                  "cds_steps": {"side_sample": -0.56e-3, "side_hold": 4.3e-3}, "fit_error": 0.03,
                  "noise_frequency": frequency, "noise_density": 1e-14 * np.ones_like(frequency)}
    (folder / "typ").mkdir()
    model_bench.save(folder / "typ" / "model_fit.json", parameters, model_bench.figures(parameters, 300.15))
    return core, phases, hold


def test_records_print_the_model_of_each_corner(tmp_path, capsys):
    core, phases, hold = write_fit(tmp_path)
    assert model_records.main([str(tmp_path), "typ"]) == 0
    output = capsys.readouterr().out
    gain = model.gain(core, phases, hold)
    assert f"gain {20 * np.log10(gain):.3f} dB" in output
    assert f"{5.0:10.1f} {gain * 5e-3 * 1e3:10.3f}" in output
    assert "1000 draws, seed 1" in output


def test_records_read_a_fitted_core_back(tmp_path, capsys):
    core, phases, hold = write_fit(tmp_path, known_fitted_core())
    loaded = model_records.load(tmp_path / "typ" / "model_fit.json")[0]
    assert isinstance(loaded, model.FittedCore)
    assert model.gain(loaded, phases, hold) == pytest.approx(model.gain(core, phases, hold), rel=1e-12)
    assert model_records.main([str(tmp_path), "typ"]) == 0


def test_records_of_a_corner_with_no_fit_fail(tmp_path, capsys):
    write_fit(tmp_path)
    assert model_records.main([str(tmp_path), "typ", "slow_hot"]) == 1


def test_switch_charge_sigma_from_the_kit():
    assert model_records.relative_sigma("sample") == pytest.approx(3.9e-3 / np.sqrt(1.5) / 0.25)
    assert model_records.relative_sigma("chopper") == pytest.approx(3.9e-3 / np.sqrt(7.5) / 0.25)
