from pathlib import Path

import numpy as np
import pytest

from fosse_chop import model, model_bench, model_records
from fosse_chop.waveform import MeasurementError
from synthetic import VDD, channel_record, write_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = model.PERIOD


def square_phases():
    # +1 over the first half, -1 over the second, window over the second half exactly
    return model.Phases(h_close=0.0, h_open=0.0, phi1_close=0.0, r_close=0.0, r_open=PERIOD / 2,
                        phi2_close=PERIOD / 2)


def plain_hold(r_coupling=0.0):
    return model.Hold(cds=4.5e-12, x_parasitic=0.0, hold=0.6e-12, r_coupling=r_coupling)


# window integral

def test_square_wave_through_one_pole_highpass_matches_closed_form():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    corner = core.corner
    assert corner == pytest.approx(300e-6 / 120e-12)
    expected = -2 * (300e-6 / 3e-12) * np.tanh(corner * PERIOD / 4) / corner
    assert model.window_gain(core, square_phases()) == pytest.approx(expected, rel=1e-3)


def test_square_wave_with_no_highpass_integrates_half_a_period():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=1.0)
    assert model.window_gain(core, square_phases()) == pytest.approx(-1e8 * PERIOD / 2, rel=1e-3)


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


def channel_phases():
    return model.Phases(h_close=0.0, h_open=15e-9, phi1_close=20e-9, r_close=21e-9, r_open=1.0e-6,
                        phi2_close=1.004e-6)


def test_gain_is_positive_through_the_crossed_outputs():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    hold = model.Hold(cds=4.5e-12, x_parasitic=0.5e-12, hold=0.6e-12)
    expected = -0.9 * model.window_gain(core, channel_phases())
    assert hold.x_division == pytest.approx(0.9)
    assert model.unswitched_gain(core, channel_phases(), hold) == pytest.approx(expected)
    assert expected > 0


def test_r_switching_leaves_a_current_source_output_alone():
    # with no output conductance the window step depends only on the current in the window
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12,
                      output_pole=2 * np.pi * 24e6)
    hold = model.Hold(cds=4.5e-12, x_parasitic=80e-15, hold=0.6e-12)
    switched = model.gain(core, channel_phases(), hold)
    assert switched == pytest.approx(model.unswitched_gain(core, channel_phases(), hold), rel=1e-3)


def test_r_switching_with_output_conductance_lowers_the_gain():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
    hold = model.Hold(cds=4.5e-12, x_parasitic=80e-15, hold=0.6e-12)
    switched = model.gain(core, channel_phases(), hold)
    unswitched = model.unswitched_gain(core, channel_phases(), hold)
    assert 0.9 * unswitched < switched < 0.99 * unswitched
    # a vanishing C_cds cannot switch anything
    tiny = model.Hold(cds=1e-18, x_parasitic=0.0, hold=0.6e-12)
    assert model.gain(core, channel_phases(), tiny) == pytest.approx(
        model.unswitched_gain(core, channel_phases(), tiny), rel=1e-6)


def test_exponential_of_a_shear():
    matrix = np.array([[-2.0, 3.0], [0.0, -2.0]])
    expected = np.exp(-2.0 * 0.7) * np.array([[1.0, 3.0 * 0.7], [0.0, 1.0]])
    assert model.exponential(matrix, 0.7) == pytest.approx(expected, rel=1e-12)
    assert model.exponential(matrix * 1e6, 0.7e-6) == pytest.approx(expected, rel=1e-10)


# 1 - z^-1

def test_unchopped_input_leaves_no_sample():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    steps = [(0.0, 1e-3), (PERIOD / 2, 1e-3)]
    assert model.window_sample(core.transfer, steps, PERIOD, PERIOD / 2, PERIOD) == pytest.approx(0, abs=1e-15)


def test_residue_is_the_drift_over_the_window():
    phases = model.Phases(h_close=0.0, h_open=15e-9, phi1_close=20e-9, r_close=20e-9, r_open=1e-6,
                          phi2_close=1.004e-6)
    assert phases.window == pytest.approx(1.015e-6)
    assert model.residue(100.0, phases) == pytest.approx(1.015e-4)
    assert model.residue(-100.0, phases) == pytest.approx(-1.015e-4)
    assert model.residue(0.0, phases) == 0


# hold transfer

def test_hold_factor_is_the_series_formula():
    hold = model.Hold(cds=4e-12, x_parasitic=0.0, hold=1e-12)
    # C_cds C_L / (C_cds + C_L) = 4/3 pF against C_ht = 1 pF
    assert hold.factor(2e-12) == pytest.approx(1 / (1 + 4 / 3))
    assert model.Hold(cds=4e-12, x_parasitic=0.0, hold=2e-12).factor(2e-12) == pytest.approx(2 / (2 + 4 / 3))


def test_hold_pulses_to_one_percent():
    assert model.hold_pulses(0.1) == 2
    assert model.hold_pulses(0.25) == 4
    assert model.hold_pulses(0.5) == 7
    with pytest.raises(MeasurementError):
        model.hold_pulses(1.0)


def test_wake_time_counts_whole_clocks():
    core = model.Core(transconductance=300e-6, output_capacitance=2e-12, coupling_capacitance=60e-12)
    # a = 0.25 from C_ht = 1/3 of C_cds C_L / (C_cds + C_L) = 1.5 pF
    hold = model.Hold(cds=6e-12, x_parasitic=0.0, hold=0.5e-12)
    assert hold.factor(2e-12) == pytest.approx(0.25)
    assert model.wake_time(core, hold, square_phases()) == pytest.approx((2 + 2 + 4) * PERIOD - 20e-9)
    assert model.wake_time(core, hold, square_phases(), bypass=1) == pytest.approx(7 * PERIOD - 20e-9)
    assert model.valid_error(core, hold) == pytest.approx(0.25 ** 4)


# offset and tone

def test_r_line_tone_is_the_fundamental_of_its_pulse():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    phases = model.Phases(h_close=0.0, h_open=10e-9, phi1_close=20e-9, r_close=0.2e-6, r_open=0.7e-6,
                          phi2_close=1.004e-6)
    hold = plain_hold(r_coupling=1e-3)
    gain = model.gain(core, phases, hold)
    expected = np.sqrt(2) * 1e-3 * np.sin(np.pi * 0.25) / np.pi / gain
    assert model.tone(core, phases, hold) == pytest.approx(expected, rel=1e-9)


def test_offset_sign_follows_the_crossed_outputs():
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    phases = model.Phases(h_close=0.0, h_open=10e-9, phi1_close=20e-9, r_close=0.2e-6, r_open=0.7e-6,
                          phi2_close=1.004e-6)
    gain = model.gain(core, phases, plain_hold())
    assert model.offset(core, phases, plain_hold(r_coupling=1e-3)) == pytest.approx(-0.25e-3 / gain)
    assert model.offset(core, phases, plain_hold(r_coupling=-1e-3)) == pytest.approx(0.25e-3 / gain)
    stepped = model.Hold(cds=4.5e-12, x_parasitic=0.0, hold=0.6e-12, reset_step=2e-6, hold_step=-5e-6)
    assert model.offset(core, phases, stepped) == pytest.approx(3e-6 / gain)
    # a drift of +100 V/s over the 1.31 us window adds 131 uV to X, read as a negative input
    assert model.offset(core, phases, plain_hold(), drift=100.0) == pytest.approx(-131e-6 / gain)


def test_chopper_disturbance_through_one_pole_highpass():
    # each pulse of area S leaves A S exp(-w_c t) on the output, summed over the periods before it
    core = model.Core(transconductance=300e-6, output_capacitance=3e-12, coupling_capacitance=60e-12)
    phases = model.Phases(h_close=0.0, h_open=10e-9, phi1_close=20e-9, r_close=30e-9, r_open=1.0e-6,
                          phi2_close=1.004e-6)
    hold = plain_hold()
    corner, width = core.corner, 2e-9

    def left(delay):
        return np.exp(-corner * (delay % PERIOD)) / (1 - np.exp(-corner * PERIOD))

    sample = 0.0
    for edge in (phases.phi1_close, phases.phi2_close):
        centre = edge + width / 2
        sample += 1e8 * 1e-12 * (left(phases.h_open + PERIOD - centre) - left(phases.r_open - centre))
    expected = -sample / model.gain(core, phases, hold)
    assert model.chopper_offset(core, phases, hold, 1e-12, width) == pytest.approx(expected, rel=5e-3)
    assert model.chopper_offset(core, phases, hold, -1e-12, width) == pytest.approx(-expected, rel=5e-3)


# fit and parsing

def test_fit_recovers_a_known_core():
    core = model.Core(transconductance=290e-6, output_capacitance=3.1e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
    frequency = np.logspace(5, np.log10(20e6), 48)
    factor, output, corner, parasitic = model_bench.fit_transfer(frequency, core.transfer(frequency))
    assert factor == pytest.approx(290e-6 / 3.1e-12, rel=1e-6)
    assert corner == pytest.approx(core.corner, rel=1e-6)
    assert output == pytest.approx(0.8e-6 / 3.1e-12, rel=1e-6)
    assert parasitic == pytest.approx(2 * np.pi * 24e6, rel=1e-6)


def test_cds_fit_from_its_log():
    hold, _ = model_bench.fit_hold_log(CASES / "model_cds.log")
    assert hold.cds == pytest.approx(4.5e-12)
    assert hold.x_parasitic == pytest.approx(4.5e-12 * (1 / 0.98 - 1))
    assert hold.hold == pytest.approx(4.5e-12 * (1 / 0.84 - 1 / 0.98))
    assert hold.r_coupling == pytest.approx(5e-4)
    assert hold.hold_step == pytest.approx(-1e-7)
    assert hold.reset_step == pytest.approx(2e-8)


@pytest.mark.parametrize("name", ["model_cds_missing.log", "model_cds_garbled.log", "no_such.log"])
def test_cds_fit_fails_on_a_bad_log(name):
    with pytest.raises(MeasurementError):
        model_bench.fit_hold_log(CASES / name)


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
    core = model.Core(transconductance=295e-6, output_capacitance=3.1e-12, coupling_capacitance=60e-12,
                      output_conductance=0.8e-6, output_pole=2 * np.pi * 24e6)
    phases = model.Phases(h_close=0.45e-9, h_open=14.9e-9, phi1_close=19.8e-9, r_close=20.2e-9,
                          r_open=1000.7e-9, phi2_close=1003.8e-9)
    hold = model.Hold(cds=4.5e-12, x_parasitic=80e-15, hold=0.68e-12, r_coupling=0.55e-3)
    frequency = np.logspace(1, 8, 141)
    parameters = {"core": core, "phases": phases, "hold": hold,
                  "chopper": {"spike_p": -3.5e-12, "spike_n": -3.6e-12, "spike_diff": 0.0},
                  "cds_steps": {"side_hold_step": 67e-6, "side_reset_step": 16e-6}, "fit_error": 0.03,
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
    assert model_records.relative_sigma("reset") == pytest.approx(3.9e-3 / 1.0 / 0.25)
    assert model_records.relative_sigma("chopper") == pytest.approx(3.9e-3 / np.sqrt(7.5) / 0.25)
