"""Worst slack over the flow's corners and the router's violations, from the flow's own reports."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from kokmod import measure

RUN = Path("build/flow")
STAGE = Path("sky130hd/kokmod_logic/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_ROW = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)")


def corner_slacks(text):
    """Slack of every path group, keyed by (corner, check), from the flow's 6_corners.rpt."""
    slacks = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        heading = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if heading:
            key = heading.groups()
            if key in slacks:
                raise ValueError(f"{key[1]} of corner {key[0]} is reported twice")
            slacks[key] = []
            continue
        row = SLACK_ROW.fullmatch(line)
        if not row or key is None:
            raise ValueError(f"unreadable slack line {line!r}")
        slacks[key].append(float(row.group(2)))
    return slacks


def worst_slacks(text):
    slacks = corner_slacks(text)
    figures = {}
    for check in CHECKS:
        worst = []
        for corner in CORNERS:
            groups = slacks.get((corner, check))
            if not groups:
                raise ValueError(f"no {check} slack for corner {corner}")
            worst.append(min(groups))
        figures[f"{check}_slack_ns"] = min(worst)
    return figures


def route_violations(text):
    """The detailed router's count after its last iteration, from its metrics."""
    count = json.loads(text).get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"no final violation count in the router's metrics (found {count!r})")
    return count


def figures(run):
    result = worst_slacks((run / "reports" / STAGE / "6_corners.rpt").read_text())
    result["route_violations"] = route_violations((run / "logs" / STAGE / "5_2_route.json").read_text())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="the flow's work folder")
    parser.add_argument("--no-make", action="store_true", help="read the run as it is")
    args = parser.parse_args(argv)

    # make reruns the flow only when the RTL or a flow file is newer than the last run
    if not args.no_make:
        built = subprocess.run(["make", "--no-print-directory", "flow"], stdout=sys.stderr)
        if built.returncode:
            print(f"flow failed: make flow exited {built.returncode}", file=sys.stderr)
            return 1
    return measure.report("flow", lambda folder: figures(args.run))


if __name__ == "__main__":
    sys.exit(main())
