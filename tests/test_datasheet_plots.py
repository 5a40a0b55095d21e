import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402
from fosse_chop.waveform import MeasurementError  # noqa: E402


def test_printed_figure_is_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_unswitched_gain_db = 35.659\nmodel_gain_db = 35.4799\ngain_error_db = -0.132\n")
    assert datasheet_plots._printed(log, "model_gain_db") == pytest.approx(35.4799)
    assert datasheet_plots._printed(log, "gain_error_db") == pytest.approx(-0.132)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet_plots._printed(tmp_path / "command.log", "model_gain_db")


@pytest.mark.parametrize("text", ["transistor_gain_db = 35.3\n", "model_gain_db = 35.4\nmodel_gain_db = 35.5\n"])
def test_absent_or_repeated_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet_plots._printed(log, "model_gain_db")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_gain_db = 35.4x\n")
    with pytest.raises(MeasurementError):
        datasheet_plots._printed(log, "model_gain_db")
