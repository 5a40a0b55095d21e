import numpy as np
import pytest

from fosse_chop import phases
from fosse_chop.waveform import MeasurementError

PERIOD = 2e-6
VDD = 1.2


def pulse_train(time, edges_up, edges_down, start_high=False):
    level = np.full_like(time, VDD if start_high else 0.0)
    events = sorted([(t, VDD) for t in edges_up] + [(t, 0.0) for t in edges_down])
    for when, value in events:
        level[time >= when] = value
    return level


def phase_record(gap_phi2_phi1=3e-9, width=15e-9):
    time = np.arange(0, 8e-6, 0.1e-9)
    rises = np.arange(1e-6, 8e-6, PERIOD)
    falls = rises + PERIOD / 2
    falls = falls[falls < 8e-6]
    record = {"time": time, "clk": pulse_train(time, rises, falls)}
    h_up = rises + 2e-9
    h_down = h_up + width
    phi2_down = h_down + 2e-9
    phi1_up = phi2_down + gap_phi2_phi1
    r_up = phi1_up + 2.5e-9
    r_down = falls + 1e-9
    phi1_down = r_down + 2e-9
    phi2_up = phi1_down + 2e-9
    record["h"] = pulse_train(time, h_up, h_down)
    record["phi1"] = pulse_train(time, phi1_up, phi1_down)
    record["phi2"] = pulse_train(time, phi2_up, phi2_down, start_high=True)
    record["r"] = pulse_train(time, r_up, r_down)
    return record


def test_gaps_of_known_schedule():
    gaps = phases.phase_gaps(phase_record(), VDD, after=0.5e-6)
    assert gaps["h_width"] == pytest.approx(15e-9, abs=0.2e-9)
    assert gaps["gap_h_phi2"] == pytest.approx(2e-9, abs=0.2e-9)
    assert gaps["gap_phi2_phi1"] == pytest.approx(3e-9, abs=0.2e-9)
    assert gaps["gap_phi1_r"] == pytest.approx(2.5e-9, abs=0.2e-9)
    assert gaps["gap_r_phi1"] == pytest.approx(2e-9, abs=0.2e-9)
    assert gaps["gap_phi1_phi2"] == pytest.approx(2e-9, abs=0.2e-9)


def test_overlapping_phases_give_negative_gap():
    gaps = phases.phase_gaps(phase_record(gap_phi2_phi1=-1e-9), VDD, after=0.5e-6)
    assert gaps["gap_phi2_phi1"] == pytest.approx(-1e-9, abs=0.2e-9)


def test_missing_hold_pulse_fails():
    record = phase_record()
    record["h"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        phases.phase_gaps(record, VDD, after=0.5e-6)


def test_common_mode():
    time = np.linspace(0, 1e-6, 101)
    record = {"time": time, "aop": 0.6 + 0.1 * np.sin(time * 1e7), "aon": 0.6 - 0.1 * np.sin(time * 1e7)}
    mean, low, high = phases.common_mode(record, 0.0)
    assert mean == pytest.approx(0.6)
    assert low == pytest.approx(0.6) and high == pytest.approx(0.6)


def output_record():
    time = np.linspace(0, 4e-6, 401)
    swing = 0.15 * np.sin(2 * np.pi * 0.5e6 * time)
    return {"time": time, "aop": 0.5 + swing, "aon": 0.52 - 2 * swing, "vcm": np.full_like(time, 0.54)}


def test_common_mode_error_has_its_sign():
    # (aop + aon) / 2 is 0.51 V on average against 0.54 V
    assert phases.common_mode_error(output_record(), 0.0) == pytest.approx(-0.03, abs=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_lowest_output_of_either_side(swap):
    record = output_record()
    if swap:
        record["aop"], record["aon"] = record["aon"], record["aop"]
    assert phases.lowest_output(record, 0.0) == pytest.approx(0.52 - 0.3, abs=1e-3)


def test_output_levels_after_the_record_fail():
    with pytest.raises(MeasurementError):
        phases.lowest_output(output_record(), 5e-6)
    with pytest.raises(MeasurementError):
        phases.common_mode_error(output_record(), 5e-6)
