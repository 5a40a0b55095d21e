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


def test_gain_bench_prints_gain_db(run_folder, capsys):
    record = channel_record([(20e-6, 1e-3), (20e-6, -1e-3)], GAIN, settle=0.25, release=0.3e-6)
    write_wrdata(run_folder / "wave.txt", record, ("clk", "pd", "vin", "out"))
    assert post.main(["gain"]) == 0
    assert figures(capsys.readouterr().out)["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


def test_offset_bench_prints_magnitude_and_sign(run_folder, capsys):
    record = channel_record([(20e-6, 0.0), (20e-6, 1e-3)], -GAIN, offset=-30e-6, release=0.3e-6)
    write_wrdata(run_folder / "wave.txt", record, ("clk", "pd", "vin", "out"))
    assert post.main(["offset"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["offset_uv"] == pytest.approx(30, rel=0.01)
    assert values["offset_signed_uv"] == pytest.approx(-30, rel=0.01)


def test_missing_record_fails(run_folder, capsys):
    assert post.main(["gain"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_record_fails(run_folder, capsys):
    (run_folder / "wave.txt").write_text("time clk pd vin out\n0 0 1.2 0 x\n1e-9 0 1.2 0 0\n")
    assert post.main(["gain"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_record_fails(run_folder, capsys):
    record = channel_record([(20e-6, 1e-3), (3e-6, -1e-3)], GAIN, release=0.3e-6)
    write_wrdata(run_folder / "wave.txt", record, ("clk", "pd", "vin", "out"))
    assert post.main(["gain"]) == 1
