import argparse
import math
import re
import sys
from pathlib import Path

from .waveform import NUMBER


class ReportError(Exception):
    pass


PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(rf"^worst_slack (max|min) ({NUMBER})\s*$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def number(text, path, line):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{path}: not a finite number in {line.strip()!r}")
    return value


def worst_slack(path, check):
    # the least path slack, which must agree with the report's own worst_slack line
    paths = []
    worst = None
    for line in read(path).splitlines():
        if "slack (" in line:
            found = PATH_SLACK.match(line)
            if not found:
                raise ReportError(f"{path}: unreadable slack line {line.strip()!r}")
            value = number(found.group(1), path, line)
            if (found.group(2) == "MET" and value < 0) or (found.group(2) == "VIOLATED" and value > 0):
                raise ReportError(f"{path}: slack {value} marked {found.group(2)}")
            paths.append(value)
        elif line.startswith("worst_slack"):
            found = WORST.match(line)
            if not found or found.group(1) != check:
                raise ReportError(f"{path}: unreadable line {line.strip()!r}")
            if worst is not None:
                raise ReportError(f"{path}: two worst_slack lines")
            worst = number(found.group(2), path, line)
    if worst is None:
        raise ReportError(f"{path}: no worst_slack {check} line (timing did not finish)")
    if not paths:
        raise ReportError(f"{path}: no timed path")
    if abs(min(paths) - worst) > 1e-3:
        raise ReportError(f"{path}: worst path slack {min(paths)} against worst_slack {worst}")
    return worst


def last_count(text, path, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{path}: no {what} line")
    return int(found[-1])


def violations(drc, route_log, unrouted, antenna=None):
    # drc markers (the route log's last count must agree), antenna nets at the last check, unrouted nets
    drc_text = read(drc)
    in_report = 0
    for line in drc_text.splitlines():
        if "violation type" in line:
            if not re.match(r"^\s*violation type:\s*\S", line):
                raise ReportError(f"{drc}: unreadable line {line.strip()!r}")
            in_report += 1
    log = read(route_log)
    last = last_count(log, route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                      "detailed-route violation count")
    if last != in_report:
        raise ReportError(f"{drc}: {in_report} violations listed, the route log's last count is {last}")
    antennas = last_count(log, route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                          "antenna net count")
    if antenna is not None:
        # empty when clean, so the count comes from the log
        read(antenna)
    found = re.fullmatch(r"unrouted_nets (\d+)\s*", read(unrouted))
    if not found:
        raise ReportError(f"{unrouted}: unreadable")
    return in_report + antennas + int(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosse_chop.flow")
    parser.add_argument("--setup", required=True, help="sta.tcl report at the slow corner")
    parser.add_argument("--hold", required=True, help="sta.tcl report at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed route's DRC report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="detailed route's log (5_2_route.log)")
    parser.add_argument("--unrouted", required=True, help="sta.tcl's count of unrouted nets")
    parser.add_argument("--antenna", help="the flow's antenna report (drt_antennas.log)")
    args = parser.parse_args(argv)

    figures = [
        ("setup_slack_ns", lambda: f"{worst_slack(args.setup, 'max'):.4f}"),
        ("hold_slack_ns", lambda: f"{worst_slack(args.hold, 'min'):.4f}"),
        ("violations", lambda: str(violations(args.drc, args.route_log, args.unrouted, args.antenna))),
    ]
    status = 0
    for name, figure in figures:
        try:
            print(f"{name} = {figure()}")
        except (ReportError, ValueError) as error:
            print(f"flow: no {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
