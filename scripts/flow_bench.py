#!/usr/bin/env python3
"""oriel_ctrl through the kit's OpenROAD flow: worst slacks at the library corners and routing violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("ihp-sg13g2/oriel_ctrl/base")


class ReportError(Exception):
    pass


def section(text, title):
    """Lines under a title line of the corner report, up to the next title."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise ReportError(f"expected one '{title}' section, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.fullmatch(r"(setup|hold) \w+", line.strip()):
            break
        body.append(line)
    return "\n".join(body)


def worst_slack(text, title, corner, path_type):
    """Slack of the one path under a title, in ns, checked against its corner, type and verdict."""
    body = section(text, title)
    if f"Corner: {corner}" not in body:
        raise ReportError(f"'{title}': no path at corner {corner}")
    if f"Path Type: {path_type}" not in body:
        raise ReportError(f"'{title}': no {path_type} path")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    if len(slacks) != 1:
        raise ReportError(f"'{title}': expected one slack line, found {len(slacks)}")
    value, verdict = slacks[0]
    try:
        slack = float(value)
    except ValueError:
        raise ReportError(f"'{title}': slack '{value}' is not a number") from None
    if (slack < 0) != (verdict == "VIOLATED"):
        raise ReportError(f"'{title}': slack {slack} disagrees with {verdict}")
    return slack


def violations(route_log, drc_report):
    """Detailed-route violations: the router's last count, which its DRC report must list."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the route log counts {count} violations, its DRC report lists {listed}")
    return count


def read(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text()


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)])
    if result.returncode != 0:
        print("flow_bench: the flow failed", file=sys.stderr)
        return 1
    try:
        corners = read(work / "reports" / STAGE / "6_corner_slack.rpt")
        setup = worst_slack(corners, "setup slow", "slow", "max")
        hold = worst_slack(corners, "hold fast", "fast", "min")
        count = violations(read(work / "logs" / STAGE / "5_2_route.log"),
                           read(work / "reports" / STAGE / "5_route_drc.rpt"))
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
