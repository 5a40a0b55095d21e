import numpy as np
import pytest

from fosse_chop import extract
from fosse_chop.waveform import MeasurementError, read_wrdata
from synthetic import PERIOD, VDD, channel_record, write_wrdata

GAIN = 63.0


def test_step_gain_recovers_gain():
    record = channel_record([(20e-6, 1e-3), (20e-6, -1e-3)], GAIN, settle=0.25)
    assert extract.step_gain(record, -1e-3, 1e-3, VDD) == pytest.approx(GAIN, rel=1e-3)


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
    time, final = extract.wake_time(record, VDD)
    assert final == pytest.approx(GAIN * 1e-3, rel=1e-6)
    # 0.25 ** 4 = 0.0039 is the first error under 1 %: the fourth pulse, 3 periods after the first
    first_pulse = 2.3e-6
    assert time == pytest.approx(first_pulse + 3 * PERIOD - 0.31e-6, abs=0.05e-6)


def test_wake_time_slower_settling_takes_longer():
    fast = channel_record([(60e-6, 1e-3)], GAIN, settle=0.25, release=0.31e-6)
    slow = channel_record([(60e-6, 1e-3)], GAIN, settle=0.5, release=0.31e-6)
    assert extract.wake_time(slow, VDD)[0] > extract.wake_time(fast, VDD)[0] + 2 * PERIOD


def test_wake_time_fails_when_still_moving():
    record = channel_record([(16e-6, 1e-3)], GAIN, settle=0.8, release=0.31e-6)
    with pytest.raises(MeasurementError):
        extract.wake_time(record, VDD)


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
