import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

TIMING = """\
Startpoint: sync[0]$_DFF_PN0_
constraints_complete = 1
setup_slack_ns = 23.1736
hold_slack_ns = 0.5981
max slew
Pin                                    Limit    Slew   Slack
clk_div                                 0.50    0.11    0.39 (MET)
max_slew_violations = 0
max_capacitance_violations = 2
max_fanout_violations = 0
"""

ROUTING = """\
[INFO ANT-0002] Found 0 net violations.
antenna_nets = 0
unrouted_nets = 0
no net: sync[0]$_DFF_PN0__1/LO
no net: clkload0/X
Found 2 unannotated drivers.
 clkload0/X
 sync\\[0\\]$_DFF_PN0__1/LO
Found 0 partially unannotated drivers.
"""

LIMITS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


# KNOWN ANSWERS

def test_slack_and_limit_counts():
    assert flow.read_slack(TIMING) == (23.1736, 0.5981)
    assert flow.read_counts(TIMING, LIMITS) == {"max_slew_violations": 0, "max_capacitance_violations": 2,
                                                "max_fanout_violations": 0}


def test_floating_outputs_are_not_opens():
    assert flow.read_counts(ROUTING, ("antenna_nets", "unrouted_nets")) == {"antenna_nets": 0, "unrouted_nets": 0}
    assert flow.count_open_drivers(ROUTING) == 0


def test_unreached_drivers_are_opens():
    text = ROUTING.replace("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n _2_/X\n")
    text = text.replace("Found 0 partially unannotated drivers.\n",
                        "Found 1 partially unannotated driver.\n input2/X\n")
    assert flow.count_open_drivers(text) == 2


def test_router_drc_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__route__net": 12}))
    assert flow.read_router_drc(metrics) == 3


def test_flow_variables():
    text = "SLOW_LIB_FILES: /kit/ss.lib\nRESULTS_DIR: /work/results\n"
    assert flow.read_variables(text, ("SLOW_LIB_FILES", "RESULTS_DIR")) == {
        "SLOW_LIB_FILES": "/kit/ss.lib", "RESULTS_DIR": "/work/results"}


# MISSING INPUTS

def test_missing_figure_fails():
    with pytest.raises(FlowError, match="hold_slack_ns"):
        flow.read_slack(TIMING.replace("hold_slack_ns = 0.5981\n", ""))


def test_missing_annotation_count_fails():
    with pytest.raises(FlowError, match="partially"):
        flow.count_open_drivers(ROUTING.replace("Found 0 partially unannotated drivers.\n", ""))


def test_missing_router_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="can't read"):
        flow.read_router_drc(tmp_path / "5_2_route.json")
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__net": 12}))
    with pytest.raises(FlowError, match="no count"):
        flow.read_router_drc(tmp_path / "5_2_route.json")


def test_missing_flow_variable_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow.read_variables("SLOW_LIB_FILES: /kit/ss.lib\nFAST_LIB_FILES: \n", ("SLOW_LIB_FILES", "FAST_LIB_FILES"))


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="no flow"):
        flow.main()


def test_failed_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="failed with code"):
        flow.run(["false"], tmp_path / "false.log", {"PATH": "/usr/bin:/bin"})


def test_unconstrained_paths_fail():
    with pytest.raises(FlowError, match="unconstrained"):
        flow.read_slack(TIMING.replace("constraints_complete = 1", "constraints_complete = 0"))


def test_no_constrained_path_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        flow.read_slack(TIMING.replace("setup_slack_ns = 23.1736", "setup_slack_ns = 999999999999999983222784.0000"))


# GARBLED INPUTS

@pytest.mark.parametrize("line", ["hold_slack_ns = 0.5981 ns", "hold_slack_ns = fast", "hold_slack_ns = nan",
                                  "hold_slack_ns=0.5981"])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        flow.read_slack(TIMING.replace("hold_slack_ns = 0.5981", line))


def test_repeated_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        flow.read_slack(TIMING + "setup_slack_ns = 1.0\n")


@pytest.mark.parametrize("value", ["1.5", "-1"])
def test_garbled_count_fails(value):
    with pytest.raises(FlowError, match="not a count"):
        flow.read_counts(TIMING.replace("max_fanout_violations = 0", "max_fanout_violations = " + value), LIMITS)


def test_annotation_count_mismatch_fails():
    with pytest.raises(FlowError, match="counts 3"):
        flow.count_open_drivers(ROUTING.replace("Found 2 unannotated", "Found 3 unannotated"))


def test_garbled_router_metrics_fail(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError, match="not JSON"):
        flow.read_router_drc(metrics)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": "0"}))
    with pytest.raises(FlowError, match="no count"):
        flow.read_router_drc(metrics)
