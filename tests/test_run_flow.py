# Figures of the flow script from typed reports
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_slack_takes_hold_where_it_is_worse():
    print("reading the typed slack report, hold binding at both corners")
    assert run_flow.read_slack(CASES / "slack.rpt") == {"slow": 0.3849, "fast": 0.1325}


def test_slack_takes_setup_where_it_is_worse(tmp_path):
    print("reading a report whose setup is the worse at slow and whose hold is negative at fast")
    text = "setup slow -0.2500\nhold slow 0.3000\nsetup fast 5.0000\nhold fast -0.0400\n"
    assert run_flow.read_slack(write(tmp_path, "slack.rpt", text)) == {"slow": -0.25, "fast": -0.04}


def test_slack_keeps_the_corners_apart(tmp_path):
    print("reading a report in the other order, with the corners' figures unequal")
    text = "hold fast 2.0000\nsetup fast 3.0000\nhold slow 1.0000\nsetup slow 4.0000\n"
    assert run_flow.read_slack(write(tmp_path, "slack.rpt", text)) == {"slow": 1.0, "fast": 2.0}


@pytest.mark.parametrize("text", [
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast INF\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast 1e+30\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast 1.0\nworst slack max 1.0\n",
    "",
])
def test_slack_garbled_fails(tmp_path, text):
    print(f"reading a garbled slack report of {len(text.splitlines())} lines")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_slack(write(tmp_path, "slack.rpt", text))


def test_slack_missing_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_slack(tmp_path / "slack.rpt")


def test_violations_counted():
    print("counting the typed router report of two violations")
    assert run_flow.count_violations(CASES / "route_drc.rpt", CASES / "route.json") == 2


def test_clean_route(tmp_path):
    print("counting an empty router report")
    metrics = write(tmp_path, "route.json", json.dumps({run_flow.DRC_METRIC: 0}))
    assert run_flow.count_violations(write(tmp_path, "drc.rpt", ""), metrics) == 0


def test_violations_disagreeing_with_the_router_fail(tmp_path):
    print("counting an empty report against a router that logged three violations")
    metrics = write(tmp_path, "route.json", json.dumps({run_flow.DRC_METRIC: 3}))
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(write(tmp_path, "drc.rpt", ""), metrics)


def test_violations_unreadable_fail(tmp_path):
    metrics = write(tmp_path, "route.json", json.dumps({run_flow.DRC_METRIC: 0}))
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(write(tmp_path, "drc.rpt", "Short on Metal2\n"), metrics)


def test_violations_missing_fail(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(tmp_path / "drc.rpt", CASES / "route.json")
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(CASES / "route_drc.rpt", tmp_path / "route.json")
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(CASES / "route_drc.rpt", write(tmp_path, "route.json", "{}"))


def test_derate_present_and_missing(tmp_path):
    print("checking the derate in written constraints")
    sdc = write(tmp_path, "final.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    run_flow.check_derate(sdc)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_derate(write(tmp_path, "late_only.sdc", "set_timing_derate -late 1.0500\n"))
    with pytest.raises(run_flow.FlowError):
        run_flow.check_derate(tmp_path / "none.sdc")
