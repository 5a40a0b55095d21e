import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "python"))
import pytest

from fosse_chop import logic

CASES = Path(__file__).parent / "cases"
CLEAN = (CASES / "logic_clean.txt").read_text()
TWO_FAILED = (CASES / "logic_two_failed.txt").read_text()


def test_known_answers():
    assert logic.parse_count(CLEAN, "failures") == 0
    assert logic.parse_count(TWO_FAILED, "failures") == 2
    assert logic.parse_count("reset_failures = 0\n", "reset_failures") == 0


def test_one_figure_is_not_the_other():
    # "reset_failures = 0" must not be read as the bench's "failures"
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.parse_count("reset_failures = 0\n", "failures")


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.parse_count("case release 0.3 ns after clk rise\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.parse_count("", "reset_failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5",
                                  "failures = 0 1", "failures = 1e3"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_count(line + "\n", "failures")


def test_two_lines_fail():
    with pytest.raises(logic.LogicError, match="2 'failures = N' lines"):
        logic.parse_count("failures = 0\nfailures = 0\n", "failures")


def test_count_against_fail_lines():
    with pytest.raises(logic.LogicError, match="1 FAIL lines"):
        logic.parse_count("FAIL at 1 ns [x] y\nfailures = 0\n", "failures")


def fake_tools(outputs):
    # iverilog succeeds, and each vvp prints the next output
    remaining = list(outputs)

    def run(command, **kwargs):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, 0, "", "")
        stdout, code = remaining.pop(0)
        return subprocess.CompletedProcess(command, code, stdout, "")
    return run


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "sequencer.v").write_text("module sequencer; endmodule\n")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    kit.mkdir(parents=True)
    for name in logic.KIT_MODELS:
        (kit / name).write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_runner_prints_both_figures(project, monkeypatch, capsys):
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(
        [(CLEAN, 0), (TWO_FAILED, 0), ("reset_failures = 0\n", 0), ("reset_failures = 0\n", 0)]))
    assert logic.main(["--out", str(project / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines
    assert "reset_failures = 0" in lines
    # the echoed FAIL lines carry no figure
    assert [line for line in lines if " = " in line] == ["failures = 2", "reset_failures = 0"]


def test_runner_check_flag(project, monkeypatch):
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(
        [(CLEAN, 0), (TWO_FAILED, 0), ("reset_failures = 0\n", 0), ("reset_failures = 0\n", 0)]))
    assert logic.main(["--out", str(project / "out"), "--check"]) == 1


@pytest.mark.parametrize("reset_output, code", [
    ("reset_test ended early\n", 0),         # the line is missing
    ("reset_failures = ?\n", 0),             # the line is garbled
    ("reset_failures = 0\n", 1),             # vvp failed
])
def test_runner_prints_no_figure_on_a_bad_run(project, monkeypatch, capsys, reset_output, code):
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(
        [(CLEAN, 0), (CLEAN, 0), (reset_output, code), ("reset_failures = 0\n", 0)]))
    assert logic.main(["--out", str(project / "out")]) == 2
    assert " = " not in capsys.readouterr().out


def test_runner_fails_on_a_compile_error(project, monkeypatch, capsys):
    def run(command, **kwargs):
        return subprocess.CompletedProcess(command, 1, "", "bench.sv:3: syntax error\n")
    monkeypatch.setattr(logic.subprocess, "run", run)
    assert logic.main(["--out", str(project / "out")]) == 2
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "iverilog failed" in captured.err


def test_runner_needs_the_gate_netlist(project, capsys):
    (project / "build" / "sequencer.v").unlink()
    assert logic.main(["--out", str(project / "out")]) == 2
    assert "make build" in capsys.readouterr().err
