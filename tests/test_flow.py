import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from withstanddac import flow

CASES = Path(__file__).parent / "cases"


def work_home(root, route, slack):
    for folder, case, name in (("logs", route, "5_2_route.json"), ("reports", slack, "6_corner_slack.rpt")):
        if case is None:
            continue
        target = root / folder / flow.RUN
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target / name)
    return root


def run(work):
    return subprocess.run([sys.executable, "-m", "withstanddac.flow", str(work)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


@pytest.mark.parametrize("slack, setup, hold", [("flow_slack.rpt", 1.93, 0.1066), ("flow_slack_swapped.rpt", -0.75, -0.05)])
def test_worst_of_both_corners(tmp_path, slack, setup, hold):
    found = flow.figures(work_home(tmp_path, "flow_route.json", slack))
    assert found["violations"] == 4
    assert found["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


def test_printed_figures(tmp_path):
    result = run(work_home(tmp_path, "flow_route.json", "flow_slack_swapped.rpt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 4", "setup_slack_ns = -0.75", "hold_slack_ns = -0.05"]


@pytest.mark.parametrize("route, slack, message", [
    (None, "flow_slack.rpt", "no such metrics file"),
    ("flow_route.json", None, "no such slack report"),
    ("flow_route_no_antenna.json", "flow_slack.rpt", "no detailedroute__antenna__violating__nets"),
    ("flow_route.json", "flow_slack_no_fast.rpt", "no slack for fast setup, fast hold"),
    ("flow_route.json", "flow_slack_no_path.rpt", "no constrained setup path at fast"),
    ("flow_route.json", "flow_slack_garbled.rpt", "unreadable line"),
])
def test_missing_or_garbled_fails(tmp_path, route, slack, message):
    result = run(work_home(tmp_path, route, slack))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
