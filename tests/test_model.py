from pathlib import Path

import numpy as np
import pytest

from fosse_chop import model, model_bench, model_records, noise
from fosse_chop.waveform import MeasurementError
from synthetic import VDD, channel_record, write_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = model.PERIOD


def edge_phases(**changes):
    # 10 ns sample pulses, make-before-break resets 3 ns apart, chopper 4 ns after the resets
    times = dict(sa_close=1e-9, sa_open=11e-9, h_close=13e-9, h_open=28e-9, ra_close=30e-9, rb_open=33e-9,
                 phi1_close=37e-9, q_close=40e-9, q_open=PERIOD / 2 + 0.5e-9, sb_close=PERIOD / 2 + 1e-9,
                 sb_open=PERIOD / 2 + 11e-9, rb_close=PERIOD / 2 + 30e-9, ra_open=PERIOD / 2 + 33e-9,
                 phi2_close=PERIOD / 2 + 37e-9)
    times.update(changes)
    return model.Phases(**times)


def instant_phases(**changes):
    # sample pulses of zero width, so that the output's load changes only outside the windows
    return edge_phases(sa_close=11e-9, sb_close=PERIOD / 2 + 11e-9, **changes)


def series_hold(**changes):
    values = dict(cds=1.5e-12, x_parasitic=60e-15, pre_hold=1.2e-12, hold=0.21e-12)
    values.update(changes)
    return model.Hold(**values)


def integrator(scale=1.0):
    # no high-pass, no output conductance; scale multiplies G_m and C_o together
    return model.Core(transconductance=300e-6 * scale, output_capacitance=3e-12 * scale, coupling_capacitance=1.0)


def ideal_steps(phases):
    # aop - aon over each window per volt of input for G_m / C_o = 1e8 /s, the input holding through the gaps
    slope = 1e8
    path_a = slope * ((phases.phi2_close - phases.ra_open) - (PERIOD + phases.sa_open - phases.phi2_close))
    path_b = slope * (-(phases.phi1_close - phases.rb_open) + (phases.sb_open - phases.phi1_close))
    return path_a, path_b


# two-path gain

def test_windows_and_taps():
    phases = edge_phases()
    assert phases.window_a == pytest.approx(PERIOD / 2 - 22e-9)
    assert phases.window_b == pytest.approx(PERIOD / 2 - 22e-9)
    assert phases.ra_duty == pytest.approx(0.5 + 3e-9 / PERIOD)
    assert phases.taps() == [(PERIOD + 11e-9, 1.0), (PERIOD / 2 + 33e-9, -1.0), (PERIOD / 2 + 11e-9, -1.0),
                             (33e-9, 1.0)]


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


def test_unswitched_gain_is_half_the_divided_difference():
    phases, hold = edge_phases(), series_hold()
    path_a, path_b = ideal_steps(phases)
    assert hold.sample_division == pytest.approx(1.5 / 2.76)
    expected = 1.5 / 2.76 * (path_b - path_a) / 2
    assert model.unswitched_gain(integrator(), phases, hold) == pytest.approx(expected, rel=1e-3)
    assert expected > 0


def test_ideal_integrator_with_instant_samples():
    # the sample shares X onto C_p while aop floats on the core's own capacitance and the other path's
    # C_B, so X sees C_X + C_A C_v / (C_A + C_v) and keeps that share of C_p
    phases, hold = instant_phases(), series_hold()
    path_a, path_b = ideal_steps(phases)
    own = 3e-12 - 1.5e-12 - 1.5e-12 * 60e-15 / 1.56e-12
    load = own + 1.5e-12
    x_side = 60e-15 + 1.5e-12 * load / (1.5e-12 + load)
    share = 1.5 / 1.56 * x_side / (x_side + 1.2e-12)
    assert model.gain(integrator(), phases, hold) == pytest.approx(share * (path_b - path_a) / 2, rel=1e-3)


def test_large_output_capacitance_leaves_the_ideal_shares():
    phases, hold = edge_phases(), series_hold()
    switched = model.gain(integrator(1000.0), phases, hold)
    assert switched == pytest.approx(model.unswitched_gain(integrator(1000.0), phases, hold), rel=2e-3)


def test_sample_pulse_and_output_conductance_lower_the_gain():
    core = model.Core(transconductance=295e-6, output_capacitance=2.6e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
    switched = model.gain(core, edge_phases(), series_hold())
    unswitched = model.unswitched_gain(core, edge_phases(), series_hold())
    assert 0.6 * unswitched < switched < 0.95 * unswitched


def test_unchopped_input_leaves_no_sample():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6)
    phases = edge_phases()
    steps = [(phases.phi1_close, 1.0), (phases.phi2_close, 1.0)]
    assert model.switched_sample(core, phases, series_hold(), steps) == pytest.approx(0, abs=1e-9)


def test_edges_out_of_order_fail():
    with pytest.raises(MeasurementError):
        model.gain(integrator(), edge_phases(ra_close=12e-9), series_hold())
    with pytest.raises(MeasurementError):
        model.gain(integrator(), edge_phases(q_close=20e-9), series_hold())
    with pytest.raises(MeasurementError):
        model.gain(integrator(), edge_phases(phi2_close=PERIOD + 1e-9), series_hold())


def test_output_capacitance_below_the_cds_load_fails():
    core = model.Core(transconductance=300e-6, output_capacitance=1.5e-12, coupling_capacitance=60e-12)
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
    assert model.projection({"ra", "sa"})[model.PA].sum() == 0


# drift

SHORTER = {"a": dict(ra_open=PERIOD / 2 + 43e-9, phi2_close=PERIOD / 2 + 47e-9),
           "b": dict(rb_open=43e-9, phi1_close=47e-9)}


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


def test_hold_pulses_to_one_percent():
    assert model.hold_pulses(0.1) == 2
    assert model.hold_pulses(0.25) == 4
    assert model.hold_pulses(0.5) == 7
    with pytest.raises(MeasurementError):
        model.hold_pulses(1.0)


def test_wake_time_counts_whole_clocks():
    hold = series_hold(pre_hold=1.2e-12, hold=0.8e-12)
    assert hold.factor == pytest.approx(0.25)
    assert model.wake_time(integrator(), hold, edge_phases()) == pytest.approx((2 + 2 + 4) * PERIOD - 20e-9)
    assert model.wake_time(integrator(), hold, edge_phases(), bypass=1) == pytest.approx(7 * PERIOD - 20e-9)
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
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
    assert model.chopper_offset(core, edge_phases(), series_hold(), 1e-12) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("changes", [SHORTER["a"], SHORTER["b"]])
def test_chopper_disturbance_through_one_pole_highpass(changes):
    # each pulse of area S leaves k S exp(-w_c t) on the output, summed over the periods before it; a large
    # output capacitance keeps the shares from moving aop
    scale = 1000.0
    core = model.Core(transconductance=300e-6 * scale, output_capacitance=3e-12 * scale,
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
    core, phases, hold = integrator(), instant_phases(), series_hold()
    frequency = np.logspace(1, 8, 1401)
    density = np.full_like(frequency, 1e-14)
    folded, _ = noise.folded_density(frequency, density, 1e3, 1 / PERIOD, phases.taps())
    output = 3e-12 - hold.window_load + 1.5e-12
    sampled = noise.held_ktc_density(300.0, 1.5e-12, 60e-15, 1.2e-12, output, 0.21e-12, PERIOD)
    expected = np.sqrt((1.5 / 2.76 / 2) ** 2 * folded + sampled) / model.gain(core, phases, hold)
    assert model.input_noise(core, phases, hold, frequency, density, 300.0) == pytest.approx(expected, rel=1e-9)


# fit and parsing

def known_core(servo_rate=0.0):
    return model.Core(transconductance=290e-6, output_capacitance=3.1e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6, servo_rate=servo_rate)


@pytest.mark.parametrize("servo_rate", [0.0, 2e4])
def test_transfer_fit_recovers_a_known_core(servo_rate):
    core = known_core(servo_rate)
    frequency = np.logspace(5, np.log10(20e6), 48)
    factor, linear, constant, parasitic = model_bench.fit_transfer(frequency, core.transfer(frequency))
    output = 0.8e-6 / 3.1e-12
    assert factor == pytest.approx(290e-6 / 3.1e-12, rel=1e-6)
    assert linear == pytest.approx(core.corner + output, rel=1e-6)
    assert constant == pytest.approx(core.corner * output + 290e-6 * servo_rate / 3.1e-12, rel=1e-6)
    assert parasitic == pytest.approx(2 * np.pi * 24e6, rel=1e-6)


@pytest.mark.xfail(reason="the 1 to 3 MHz band reads C_o with the servo's term and the parasitic pole in it, "
                          "and G_m comes out 1.7% low; the fit needs a core with more poles (open)", strict=True)
def test_core_fit_from_its_sweeps(tmp_path):
    core = known_core(2e4)
    frequency = np.logspace(5, np.log10(20e6), 61)
    for name, values in (("core_transfer.txt", core.transfer(frequency)),
                         ("core_impedance.txt", 1 / core.admittance(frequency))):
        rows = "\n".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, values))
        (tmp_path / name).write_text("frequency re im\n" + rows + "\n")
    found, error = model_bench.fit_core(tmp_path)
    assert found.output_capacitance == pytest.approx(3.1e-12, rel=2e-3)
    assert found.transconductance == pytest.approx(290e-6, rel=2e-3)
    assert found.corner == pytest.approx(core.corner, rel=0.02)
    assert found.servo_rate == pytest.approx(2e4, rel=0.05)
    assert error < 0.01


def test_cds_fit_from_its_log():
    hold, _ = model_bench.fit_hold_log(CASES / "model_cds.log")
    assert hold.cds == pytest.approx(1.5e-12)
    assert hold.x_parasitic == pytest.approx(62.5e-15)
    assert hold.pre_hold == pytest.approx(1.4375e-12)
    assert hold.hold == pytest.approx(1.5625e-12)
    assert hold.sample_step_a == pytest.approx(3e-6)
    assert hold.sample_step_b == pytest.approx(-1e-6)
    assert hold.hold_step == pytest.approx(-22e-6)
    assert hold.r_coupling == pytest.approx(-1e-6)
    assert hold.r_skew == pytest.approx(2.2e-13)


@pytest.mark.parametrize("name", ["model_cds_missing.log", "model_cds_garbled.log", "model_cds_ratios.log",
                                  "no_such.log"])
def test_cds_fit_fails_on_a_bad_log(name):
    with pytest.raises(MeasurementError):
        model_bench.fit_hold_log(CASES / name)


def test_clock_fit_from_its_log():
    phases = model_bench.fit_phases_log(CASES / "model_clock.log")
    assert phases.sa_close == pytest.approx(1e-9)
    assert phases.q_close == pytest.approx(40e-9)
    assert phases.q_open == pytest.approx(1000.5e-9)
    assert phases.window_a == pytest.approx(2000e-9 + 11e-9 - 1033e-9)
    assert phases.window_b == pytest.approx(1011e-9 - 33e-9)


@pytest.mark.parametrize("name", ["model_clock_missing.log", "model_clock_swapped.log"])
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


def test_failed_ngspice_status_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("core", "Circuit: core\n", 1)
    model_bench.check_log("core", "Circuit: core\nWarning: redefinition of .subckt sg13g2_nor2_1, ignored\n", 0)


# transistor gain from the channel record

def gain_record(gain, settle):
    return channel_record([(26e-6, 0.0), (32e-6, 1e-3)], gain, settle=settle,
                          release=3.02e-6, sleep=26.02e-6, wake=27.02e-6)


def test_settled_channel_gives_its_gain(tmp_path):
    write_wrdata(tmp_path / "wave.txt", gain_record(63.0, 0.25), model_bench.TRANSIENT)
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

def write_fit(folder):
    core = model.Core(transconductance=295e-6, output_capacitance=2.6e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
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


def test_records_of_a_corner_with_no_fit_fail(tmp_path, capsys):
    write_fit(tmp_path)
    assert model_records.main([str(tmp_path), "typ", "slow_hot"]) == 1


def test_switch_charge_sigma_from_the_kit():
    assert model_records.relative_sigma("sample") == pytest.approx(3.9e-3 / 1.0 / 0.25)
    assert model_records.relative_sigma("chopper") == pytest.approx(3.9e-3 / np.sqrt(7.5) / 0.25)
