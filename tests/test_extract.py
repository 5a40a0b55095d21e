import numpy as np
import pytest

from fosse_chop import extract
from fosse_chop.waveform import MeasurementError, read_wrdata
from synthetic import PERIOD, VDD, channel_record, write_wrdata

GAIN = 63.0


def test_step_gain_recovers_gain():
    record = channel_record([(30e-6, 1e-3), (30e-6, -1e-3)], GAIN, settle=0.25)
    assert extract.step_gain(record, -1e-3, 1e-3, VDD) == pytest.approx(GAIN, rel=1e-3)


def test_step_gain_refuses_a_segment_still_settling():
    # 126 mV step, a = 0.5: about 0.4 mV of error is left when the averaged periods start
    record = channel_record([(30e-6, 1e-3), (20e-6, -1e-3)], GAIN, settle=0.5)
    with pytest.raises(MeasurementError, match="moves"):
        extract.step_gain(record, -1e-3, 1e-3, VDD)


def test_offset_with_the_step_first():
    # the offset bench's order: +1 mV from release, then 0 V
    record = channel_record([(34e-6, 1e-3), (22e-6, 0.0)], GAIN, offset=25e-6, settle=0.25, release=3.02e-6)
    residual, gain = extract.offset_and_gain(record, 1e-3, VDD)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    # the 0 V segment keeps about 0.3 uV of its settling, under a tenth of a microvolt of held drift
    assert residual == pytest.approx(25e-6, abs=0.5e-6)


def zero_segment_record(shape):
    """0 V after +1 mV, with shape(time) added to the held output from 20.1 us on."""
    record = channel_record([(20e-6, 1e-3), (20e-6, 0.0)], GAIN, offset=10e-6)
    time = record["time"]
    record["out"] = record["out"] + np.where(time > 20.1e-6, shape(time), 0.0)
    return record


@pytest.mark.parametrize("rate, settled", [(0.02e-3, True), (0.06e-3, False)])
def test_ramp_under_held_samples(rate, settled):
    # the held output creeps by rate every period; 0.04 mV a period is the most a settled record may
    record = zero_segment_record(lambda time: rate * np.floor((time - 0.3e-6 - 15e-9) / PERIOD))
    if settled:
        extract.offset_and_gain(record, 1e-3, VDD)
    else:
        with pytest.raises(MeasurementError, match="moves"):
            extract.offset_and_gain(record, 1e-3, VDD)


def test_record_that_peaks_and_turns_back_fails():
    # flat at its peak over the averaged periods (26.35 to 34.35 us), back to the settled level after them
    record = zero_segment_record(lambda time: np.where(time < 34.3e-6, 0.3e-3, 0.0))
    with pytest.raises(MeasurementError, match="after them"):
        extract.offset_and_gain(record, 1e-3, VDD)


def test_record_that_peaks_inside_the_averaged_periods_fails():
    record = zero_segment_record(lambda time: 0.3e-3 * np.exp(-((time - 30e-6) / 3e-6) ** 2))
    with pytest.raises(MeasurementError, match="averaged periods"):
        extract.offset_and_gain(record, 1e-3, VDD)


def test_inverted_channel_fails_gain_db():
    record = channel_record([(20e-6, 1e-3), (20e-6, -1e-3)], -GAIN)
    with pytest.raises(MeasurementError):
        extract.gain_db(extract.step_gain(record, -1e-3, 1e-3, VDD))


def test_offset_is_input_referred():
    record = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], GAIN, offset=40e-6)
    residual, gain = extract.offset_and_gain(record, 1e-3, VDD)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert residual == pytest.approx(40e-6, rel=1e-3)


def test_swapped_clock_phase_flips_offset_sign():
    # a swapped chopper phase inverts the signal path but not the residual at the output
    normal = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], GAIN, offset=40e-6)
    swapped = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], -GAIN, offset=-40e-6)
    first, _ = extract.offset_and_gain(normal, 1e-3, VDD)
    second, gain = extract.offset_and_gain(swapped, 1e-3, VDD)
    assert gain < 0
    assert second == pytest.approx(-first, rel=1e-3)


def test_truncated_record_fails():
    record = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], GAIN)
    keep = record["time"] < 23e-6
    short = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        extract.offset_and_gain(short, 1e-3, VDD)


def test_tone_of_known_amplitude():
    amplitude = 0.7e-3
    time = np.linspace(0, 40e-6, 40001)
    signal = 0.2 + amplitude * np.sin(2 * np.pi * 500e3 * time + 0.4)
    rms = extract.tone_rms(time, signal, 500e3, 38e-6, 8)
    assert rms == pytest.approx(amplitude / np.sqrt(2), rel=0.05)
    assert rms == pytest.approx(amplitude / np.sqrt(2), rel=1e-3)


def test_tone_of_square_coupling():
    # a 1 mV square wave at f_ch has a fundamental of 4/pi * 0.5 mV peak
    time = np.linspace(0, 20e-6, 200001)
    square = 0.5e-3 * np.sign(np.sin(2 * np.pi * 500e3 * time))
    rms = extract.tone_rms(time, square, 500e3, 18e-6, 8)
    assert rms == pytest.approx(4 / np.pi * 0.5e-3 / np.sqrt(2), rel=0.02)


def test_tone_window_outside_record_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        extract.tone_rms(time, np.zeros_like(time), 500e3, 9e-6, 8)


def test_offset_tone_input_referred():
    amplitude = 0.63e-3
    record = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], GAIN, offset=10e-6)
    record["out"] = record["out"] + amplitude * np.sin(2 * np.pi * 500e3 * record["time"])
    residual, tone, gain = extract.offset_tone(record, 1e-3, VDD)
    assert tone == pytest.approx(amplitude / np.sqrt(2) / GAIN, rel=0.05)
    assert residual == pytest.approx(10e-6, rel=0.02)


def test_wake_time_of_geometric_settling():
    # released at 0.31 us; a = 0.25 per hold pulse from zero
    record = channel_record([(60e-6, 1e-3)], GAIN, settle=0.25, release=0.31e-6)
    time, final = extract.wake_time(record, VDD, 1e-3)
    assert final == pytest.approx(GAIN * 1e-3, rel=1e-6)
    # 0.25 ** 4 = 0.0039 is the first error under 1 %: the fourth pulse, 3 periods after the first
    first_pulse = 2.3e-6
    assert time == pytest.approx(first_pulse + 3 * PERIOD - 0.31e-6, abs=0.05e-6)


def test_wake_time_slower_settling_takes_longer():
    fast = channel_record([(60e-6, 1e-3)], GAIN, settle=0.25, release=0.31e-6)
    slow = channel_record([(60e-6, 1e-3)], GAIN, settle=0.5, release=0.31e-6)
    assert extract.wake_time(slow, VDD, 1e-3)[0] > extract.wake_time(fast, VDD, 1e-3)[0] + 2 * PERIOD


def test_wake_time_fails_when_still_moving():
    record = channel_record([(16e-6, 1e-3)], GAIN, settle=0.8, release=0.31e-6)
    with pytest.raises(MeasurementError):
        extract.wake_time(record, VDD, 1e-3)


def rewake_record(settle_first, settle_second, first_level=-5e-3):
    """A read from release, power-down at 40.02 us, release again with +1 mV at 41.02 us.

    Each wake settles by its own factor, so that the two wake times differ.
    """
    levels = [(40e-6, first_level), (34e-6, 1e-3)]
    options = {"release": 3.02e-6, "sleep": 40.02e-6, "wake": 41.02e-6}
    first = channel_record(levels, GAIN, settle=settle_first, **options)
    second = channel_record(levels, GAIN, settle=settle_second, **options)
    first["out"] = np.where(first["time"] < 40.02e-6, first["out"], second["out"])
    return first


@pytest.mark.parametrize("first, second", [(0.25, 0.5), (0.5, 0.25)])
def test_wake_time_of_each_release(first, second):
    record = rewake_record(first, second, first_level=-1e-3)
    pulses = {0.25: 3, 0.5: 6}
    for level, released, settle in ((-1e-3, 3.02e-6, first), (1e-3, 41.02e-6, second)):
        time, final = extract.wake_time(record, VDD, level)
        assert final == pytest.approx(GAIN * level, rel=1e-3)
        first_pulse = np.ceil((released - 0.3e-6) / PERIOD) * PERIOD + 0.3e-6
        assert time == pytest.approx(first_pulse + pulses[settle] * PERIOD - released, abs=0.05e-6)


def test_wake_time_of_a_missing_release_fails():
    # the only release is at 1 mV
    record = channel_record([(30e-6, 1e-3), (30e-6, -1e-3)], GAIN, settle=0.25, release=0.31e-6)
    with pytest.raises(MeasurementError, match="release"):
        extract.wake_time(record, VDD, -1e-3)


def test_wake_time_at_another_input_fails():
    record = rewake_record(0.25, 0.25)
    with pytest.raises(MeasurementError):
        extract.wake_time(record, VDD, 2e-3)


def test_average_current_of_known_draw():
    time = np.linspace(0, 20e-6, 20001)
    clock = np.where(((time % PERIOD) / PERIOD) < 0.5, VDD, 0.0)
    # 70 uA drawn, with a spike each edge that averages to 10 uA over a period
    spikes = np.where((time % PERIOD) < 20e-9, 1e-3, 0.0)
    record = {"time": time, "clk": clock, "isupply": -(70e-6 + spikes)}
    assert extract.average_current(record, VDD, 4) == pytest.approx(80e-6, rel=0.01)


def test_average_current_sign_error_fails():
    time = np.linspace(0, 20e-6, 2001)
    clock = np.where(((time % PERIOD) / PERIOD) < 0.5, VDD, 0.0)
    record = {"time": time, "clk": clock, "isupply": np.full_like(time, 70e-6)}
    with pytest.raises(MeasurementError):
        extract.average_current(record, VDD, 4)


def test_read_wrdata_round_trip(tmp_path):
    record = channel_record([(10e-6, 1e-3)], GAIN, step_points=200)
    path = tmp_path / "wave.txt"
    write_wrdata(path, record, ("clk", "pd", "vin", "out"))
    read = read_wrdata(path, ("clk", "out"))
    assert np.allclose(read["out"], record["out"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ("out",))


@pytest.mark.parametrize("case", ["garbled_wave.txt", "short_row_wave.txt", "no_header_wave.txt"])
def test_garbled_file_fails(case):
    from pathlib import Path
    with pytest.raises(MeasurementError):
        read_wrdata(Path(__file__).parent / "cases" / case, ("clk", "pd", "vin", "out"))


def test_missing_column_fails(tmp_path):
    record = channel_record([(10e-6, 1e-3)], GAIN, step_points=200)
    path = tmp_path / "wave.txt"
    write_wrdata(path, record, ("clk", "out"))
    with pytest.raises(MeasurementError):
        read_wrdata(path, ("clk", "vin", "out"))


def test_segment_at_skips_ramp_fragments():
    from fosse_chop.waveform import segment_at
    segments = [(0.0, 36e-6, 1e-3), (36e-6, 36.0001e-6, 0.99999e-3), (36.1e-6, 50e-6, -1e-3)]
    assert segment_at(segments, 1e-3, 20e-6) == segments[0]
    assert segment_at(list(reversed(segments)), 1e-3, 20e-6) == segments[0]


def test_valid_error_against_its_own_segment():
    record = channel_record([(30e-6, -5e-3), (20e-6, 5e-3)], GAIN, settle=0.25, release=0.3e-6)
    # valid rises at 8.4 us, after the hold pulses at 2.3, 4.3, 6.3 and 8.3 us: error 0.25 ** 4
    record["valid"] = np.where(record["time"] > 8.4e-6, VDD, 0.0)
    error, when = extract.valid_error(record, VDD)
    assert when == pytest.approx(8.4e-6, abs=0.01e-6)
    assert error == pytest.approx(0.25 ** 4, rel=0.05)


def test_valid_never_rising_fails():
    record = channel_record([(30e-6, -5e-3), (20e-6, 5e-3)], GAIN, release=0.3e-6)
    record["valid"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        extract.valid_error(record, VDD)
