import numpy as np
import pytest

from fosse_chop import post
from synthetic import VDD, channel_record, write_wrdata

GAIN = 63.0


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


OFFSET_COLUMNS = ("clk", "pd", "vin", "out", "valid")


def offset_bench_record(gain, offset):
    # 0 V from release, then +1 mV from a second release, as the offset bench drives it;
    # valid rises 7.2 us after each release
    return channel_record([(26e-6, 0.0), (32e-6, 1e-3)], gain, offset=offset, settle=0.25,
                          release=3.02e-6, sleep=26.02e-6, wake=27.02e-6, valid_after=7.2e-6)


def test_offset_bench_prints_its_figures(run_folder, capsys):
    write_wrdata(run_folder / "wave.txt", offset_bench_record(GAIN, 30e-6), OFFSET_COLUMNS)
    assert post.main(["offset"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert values["offset_uv"] == pytest.approx(30, abs=0.5)
    assert values["offset_signed_uv"] == pytest.approx(30, abs=0.5)
    # first hold pulse after the second release at 28.3 us, within 1% after the fourth at 34.3 us
    assert values["wake_us"] == pytest.approx(34.3 - 27.02, abs=0.05)
    # valid at 34.22 us, with the output held since the pulse at 32.3 us: 0.25 ** 3
    assert values["valid_error_pct"] == pytest.approx(100 * 0.25 ** 3, rel=0.02)


def test_offset_bench_prints_magnitude_and_sign(run_folder, capsys):
    write_wrdata(run_folder / "wave.txt", offset_bench_record(GAIN, -30e-6), OFFSET_COLUMNS)
    assert post.main(["offset"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["offset_uv"] == pytest.approx(30, abs=0.5)
    assert values["offset_signed_uv"] == pytest.approx(-30, abs=0.5)


def test_inverted_channel_fails_offset_bench(run_folder, capsys):
    write_wrdata(run_folder / "wave.txt", offset_bench_record(-GAIN, 0.0), OFFSET_COLUMNS)
    assert post.main(["offset"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_record_fails(run_folder, capsys):
    assert post.main(["offset"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_record_fails(run_folder, capsys):
    (run_folder / "wave.txt").write_text("time clk pd vin out valid\n0 0 1.2 0 x 0\n1e-9 0 1.2 0 0 0\n")
    assert post.main(["offset"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_record_fails(run_folder, capsys):
    record = offset_bench_record(GAIN, 0.0)
    keep = record["time"] < 40e-6
    write_wrdata(run_folder / "wave.txt", {name: values[keep] for name, values in record.items()}, OFFSET_COLUMNS)
    assert post.main(["offset"]) == 1
    assert capsys.readouterr().out == ""


GAIN_COLUMNS = ("clk", "pd", "vin", "out")


def gain_bench_record(gain, offset, settle=0.25):
    # 0 V from release, then +1 mV from a second release, as the gain bench drives it
    return channel_record([(50e-6, 0.0), (50e-6, 1e-3)], gain, offset=offset, settle=settle,
                          release=3.02e-6, sleep=50.02e-6, wake=51.02e-6)


def test_gain_bench_prints_the_gain_and_both_levels(run_folder, capsys):
    write_wrdata(run_folder / "wave.txt", gain_bench_record(GAIN, 30e-6), GAIN_COLUMNS)
    assert post.main(["gain"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert values["zero_level_mv"] == pytest.approx(GAIN * 30e-3, rel=0.01)
    assert values["step_level_mv"] == pytest.approx(GAIN * 1030e-3, rel=0.01)


def test_gain_bench_refuses_a_level_still_settling(run_folder, capsys):
    # each hold pulse leaves 95% of the error, so the +1 mV level still moves when it is read
    write_wrdata(run_folder / "wave.txt", gain_bench_record(GAIN, 0.0, settle=0.95), GAIN_COLUMNS)
    assert post.main(["gain"]) == 1
    assert capsys.readouterr().out == ""


def test_inverted_channel_fails_gain_bench(run_folder, capsys):
    write_wrdata(run_folder / "wave.txt", gain_bench_record(-GAIN, 0.0), GAIN_COLUMNS)
    assert post.main(["gain"]) == 1
    assert capsys.readouterr().out == ""


def test_gain_bench_fails_without_its_record(run_folder, capsys):
    assert post.main(["gain"]) == 1
    assert capsys.readouterr().out == ""


def test_wakeup_bench_prints_the_wake_after_a_read(run_folder, capsys):
    # -5 mV from release, power-down from 26.02 to 27.02 us, +1 mV from the second release
    record = channel_record([(26e-6, -5e-3), (34e-6, 1e-3)], GAIN, settle=0.25,
                            release=3.02e-6, sleep=26.02e-6, wake=27.02e-6)
    write_wrdata(run_folder / "wave.txt", record, ("clk", "pd", "vin", "out"))
    assert post.main(["wakeup"]) == 0
    values = figures(capsys.readouterr().out)
    # within 1% three periods after the first hold pulse at 28.3 us
    assert values["wake_us"] == pytest.approx(34.3 - 27.02, abs=0.05)
    assert values["wake_final_mv"] == pytest.approx(GAIN, rel=1e-3)


def test_wakeup_bench_with_no_release_at_1_mv_fails(run_folder, capsys):
    record = channel_record([(60e-6, -5e-3)], GAIN, settle=0.25, release=3.02e-6)
    write_wrdata(run_folder / "wave.txt", record, ("clk", "pd", "vin", "out"))
    assert post.main(["wakeup"]) == 1
    assert capsys.readouterr().out == ""


def write_window(folder, frequency, response):
    with open(folder / "window.txt", "w") as file:
        file.write("frequency re im\n")
        for f, value in zip(frequency, response):
            file.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e}\n")


def test_window_bench_reads_the_gain_at_f_ch(run_folder, capsys):
    # one pole at 100 khz under a gain of 200: |H(500 khz)| = 200 / sqrt(26) = 39.2, 31.87 dB
    frequency = np.logspace(4, 7, 121)
    write_window(run_folder, frequency, 200 / (1 + 1j * frequency / 100e3))
    assert post.main(["window"]) == 0
    assert figures(capsys.readouterr().out)["window_gain_db"] == pytest.approx(31.87, abs=0.05)


def test_window_bench_refuses_a_sweep_that_misses_f_ch(run_folder, capsys):
    frequency = np.logspace(4, 5, 41)
    write_window(run_folder, frequency, 200 / (1 + 1j * frequency / 100e3))
    assert post.main(["window"]) == 1
    assert "outside the sweep" in capsys.readouterr().err


def test_window_bench_fails_without_its_record(run_folder, capsys):
    assert post.main(["window"]) == 1


def test_window_bench_fails_on_a_garbled_record(run_folder, capsys):
    (run_folder / "window.txt").write_text("frequency re im\n1e4 0.5\n2e4 x y\n")
    assert post.main(["window"]) == 1
