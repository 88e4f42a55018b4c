#!/usr/bin/env python3
"""The flow bench's figures, read from the stock OpenROAD flow's own reports of ristrim_cal.

Reads, from the flow's reports and logs folders (flow/run.sh gives both):
- 5_route_drc.rpt: the detailed router's violations after its last iteration, one
  'violation type:' entry each (an empty file is a clean route); the router's log
  5_2_route.log must end on the same count ('Number of violations = N.');
- 6_drc_count.rpt: the flow's DRC (KLayout on the final GDS), one count;
- 6_corner_slack.rpt: OpenSTA's worst slack of each path group, routed and extracted, under a
  line 'corner NAME path_delay max|min' for each corner (flow/final_slack.tcl writes it);
- 6_finish.rpt: the flow's own worst setup slack over all corners ('worst slack max'), which
  must equal the worst of the corner table.

Prints route_violations (router plus DRC), setup_slack_ns and hold_slack_ns (the worst over
every path group at both corners), then each part. A missing report, an unparsed line or a
corner without a figure prints nothing and exits 1.
"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUNDING = 0.0051  # ns: both slack reports print two decimals

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_VIOLATION = "violation type:"
_ROUTE_DETAIL = re.compile(r"^\s*(srcs:.*|bbox\s*=.*|comment:.*)$")
_ROUTE_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
_CORNER_HEAD = re.compile(r"^corner (\S+) path_delay (max|min)\s*$")
_FINISH_SETUP = re.compile(r"^worst slack max (\S+)\s*$", re.M)


class FlowReportError(Exception):
    """A report that is missing, garbled, or disagrees with another."""


def _number(text, what):
    if not _NUMBER.fullmatch(text):
        raise FlowReportError(f"{what} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is {text}, not a finite number")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{what} is {text!r}, not a count")
    return int(text)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} does not exist")
    return path.read_text(errors="replace")


def route_violations(drc_report, route_log):
    """Violations in the detailed router's last report; its log must end on the same count."""
    count = 0
    for number, line in enumerate(_read(drc_report).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(_VIOLATION):
            count += 1
        elif not _ROUTE_DETAIL.match(line):
            raise FlowReportError(f"{drc_report}, line {number}: unparsed {line.strip()!r}")
    counts = _ROUTE_COUNT.findall(_read(route_log))
    if not counts:
        raise FlowReportError(f"{route_log} has no line 'Number of violations = N.'")
    logged = _count(counts[-1], f"the last violation count in {route_log}")
    if logged != count:
        raise FlowReportError(
            f"{drc_report} lists {count} violations, the router's log ends on {logged}")
    return count


def drc_count(path):
    """The flow's DRC count: one line, one count."""
    lines = [line.strip() for line in _read(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowReportError(f"{path} has {len(lines)} lines; one count expected")
    return _count(lines[0], f"the DRC count in {path}")


def corner_slacks(path, corners=CORNERS):
    """{(corner, 'max'|'min'): worst slack over path groups} from the corner table."""
    slacks = {}
    key = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        text = line.strip()
        head = _CORNER_HEAD.match(text)
        if head:
            key = (head.group(1), head.group(2))
            if key in slacks:
                raise FlowReportError(f"{path}, line {number}: {key[0]} {key[1]} twice")
            slacks[key] = []
        elif not text or set(text) == {"-"} or text.split() == ["Group", "Slack"]:
            continue
        elif key is None:
            raise FlowReportError(f"{path}, line {number}: a slack before any corner line")
        else:
            parts = text.rsplit(None, 1)
            if len(parts) != 2:
                raise FlowReportError(f"{path}, line {number}: unparsed {text!r}")
            slacks[key].append(_number(parts[1], f"{path}, line {number}: slack of {parts[0]}"))
    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            values = slacks.get((corner, delay))
            if not values:
                raise FlowReportError(f"{path} has no {delay} slack at corner {corner}")
            worst[(corner, delay)] = min(values)
    return worst


def finish_setup_slack(path):
    """The flow's own worst setup slack over all corners, from its final report."""
    found = _FINISH_SETUP.findall(_read(path))
    if len(found) != 1:
        raise FlowReportError(f"{path} has {len(found)} lines 'worst slack max'; one expected")
    return _number(found[0], f"the worst setup slack in {path}")


def figures(reports, logs, corners=CORNERS):
    """[(name, value)] of the flow bench: route and DRC violations, worst slack at the corners."""
    reports, logs = Path(reports), Path(logs)
    routed = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    drc = drc_count(reports / "6_drc_count.rpt")
    worst = corner_slacks(reports / "6_corner_slack.rpt", corners)
    setup = min(worst[(c, "max")] for c in corners)
    hold = min(worst[(c, "min")] for c in corners)
    flow_setup = finish_setup_slack(reports / "6_finish.rpt")
    if abs(flow_setup - setup) > ROUNDING:
        raise FlowReportError(
            f"the corner table's worst setup slack {setup} ns differs from the final report's "
            f"{flow_setup} ns")
    lines = [("route_violations", routed + drc), ("setup_slack_ns", setup),
             ("hold_slack_ns", hold), ("route_drt_violations", routed),
             ("route_drc_violations", drc)]
    for corner in corners:
        lines.append((f"setup_slack_{corner}_ns", worst[(corner, "max")]))
        lines.append((f"hold_slack_{corner}_ns", worst[(corner, "min")]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.reports, args.logs)
    except FlowReportError as error:
        print(f"flow_figures: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
