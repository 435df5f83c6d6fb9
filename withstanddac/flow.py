"""Violations and worst slack of the logic's run through the stock OpenROAD flow."""

import json
import math
import sys
from pathlib import Path

from .records import RecordError, report

RUN = Path("sky130hd/dac_logic/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA gives about 1e30 where a corner has no constrained path
NO_PATH = 1e29


def read_counts(path, keys=ROUTE_COUNTS):
    """Return {key: count} from a stage's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not readable as JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise RecordError(f"{path}: not a table of metrics")
    counts = {}
    for key in keys:
        if key not in metrics:
            raise RecordError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise RecordError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def read_slack(path):
    """Return {(corner, check): slack in ns} from lines such as 'slow setup 1.9300'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such slack report")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise RecordError(f"{path}:{number}: unreadable line '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise RecordError(f"{path}:{number}: no constrained {words[1]} path at {words[0]}")
        key = (words[0], words[1])
        if key in slack:
            raise RecordError(f"{path}:{number}: second {words[1]} slack for {words[0]}")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise RecordError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def figures(work):
    work = Path(work)
    counts = read_counts(work / "logs" / RUN / "5_2_route.json")
    slack = read_slack(work / "reports" / RUN / "6_corner_slack.rpt")
    return {
        "violations": sum(counts.values()),
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m withstanddac.flow WORK_HOME")
    try:
        report(figures(argv[0]))
    except RecordError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
