from pathlib import Path

import pytest

from fosse_chop import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return str(CASES / name)


def run(capsys, **reports):
    paths = {
        "setup": "flow_setup_positive.rpt",
        "hold": "flow_hold_negative.rpt",
        "drc": "flow_drc_clean.rpt",
        "route-log": "flow_route_clean.log",
        "unrouted": "flow_unrouted_none.rpt",
        "antenna": "flow_antennas_clean.log",
    }
    paths.update(reports)
    argv = []
    for key, name in paths.items():
        argv += [f"--{key}", case(name)]
    status = flow.main(argv)
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, figures, captured.err


@pytest.mark.parametrize("name", ["flow_setup_positive.rpt", "flow_setup_positive_worst_first.rpt"])
def test_positive_setup_slack_is_the_least_path_slack(name):
    assert flow.worst_slack(case(name), "max") == pytest.approx(19.6379)


@pytest.mark.parametrize("name", ["flow_hold_negative.rpt", "flow_hold_negative_worst_first.rpt"])
def test_negative_hold_slack_is_the_least_path_slack(name):
    assert flow.worst_slack(case(name), "min") == pytest.approx(-0.0421)


def test_all_three_figures_print(capsys):
    status, figures, err = run(capsys)
    assert status == 0, err
    assert figures == {"setup_slack_ns": "19.6379", "hold_slack_ns": "-0.0421", "violations": "0"}


def test_violations_add_drc_antenna_and_unrouted(capsys):
    status, figures, err = run(capsys, drc="flow_drc_two.rpt", **{"route-log": "flow_route_two.log"},
                               unrouted="flow_unrouted_three.rpt")
    assert status == 0, err
    # two DRC violations, one antenna net after the last check, three unrouted nets
    assert figures["violations"] == "6"


@pytest.mark.parametrize("key", ["setup", "hold", "drc", "route-log", "unrouted", "antenna"])
def test_a_missing_report_fails_and_gives_no_figure(capsys, key):
    status, figures, err = run(capsys, **{key: "no_such_report.rpt"})
    assert status != 0
    figure = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}.get(key, "violations")
    assert figure not in figures
    assert "no such report" in err
    # the other figures still print
    assert len(figures) == 2


@pytest.mark.parametrize("name", ["flow_hold_garbled.rpt", "flow_hold_garbled_path.rpt",
                                  "flow_hold_unfinished.rpt", "flow_hold_disagrees.rpt"])
def test_a_garbled_or_unfinished_timing_report_fails(capsys, name):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case(name), "min")
    status, figures, _ = run(capsys, hold=name)
    assert status != 0
    assert "hold_slack_ns" not in figures


def test_a_report_of_the_other_check_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_setup_positive.rpt"), "min")


@pytest.mark.parametrize("reports", [
    {"unrouted": "flow_unrouted_garbled.rpt"},
    {"route-log": "flow_route_no_antenna.log"},
    # the report lists two violations, the log's last count is none
    {"drc": "flow_drc_two.rpt"},
    # the log's last count is two, the report lists none
    {"route-log": "flow_route_two.log"},
])
def test_unreadable_or_inconsistent_violation_reports_fail(capsys, reports):
    status, figures, _ = run(capsys, **reports)
    assert status != 0
    assert "violations" not in figures
