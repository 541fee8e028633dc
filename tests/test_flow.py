"""The flow benches (benches/flow.py, benches/flow_cts.py): the reading of the router's log, the
timing sessions and the power report, the slack lines, the parasitics of each session, and the
flow's sources against the Makefile's list. No test runs the flow."""
import importlib.util
import os
import re

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(ROOT, "benches", "flow.py"))
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

SESSION = """\
OpenROAD 26Q2
lewvane setup_slack_ps 41.25
lewvane hold_slack_ps -7.5
lewvane clock_latency_min_ps 38.0
lewvane end
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.91e-04   7.29e-05   9.52e-06   5.74e-04  31.7%
Combinational          6.81e-04   5.22e-04   3.60e-05   1.24e-03  68.3%
----------------------------------------------------------------
Total                  1.17e-03   5.95e-04   4.55e-05   1.81e-03 100.0%
                          64.7%      32.8%       2.5%
"""


def test_route_violations_takes_the_last_count():
    assert flow_bench.route_violations(ROUTE_LOG) == 3
    clean = ROUTE_LOG.replace("= 3.", "= 0.")
    assert flow_bench.route_violations(clean) == 0


def test_route_violations_refuses_a_short_or_empty_log():
    with pytest.raises(ValueError):
        flow_bench.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(ValueError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError):
        flow_bench.route_violations("")


def test_session_slack_keeps_sign_and_picoseconds():
    figures = flow_bench.tagged(SESSION, ("setup_slack_ps", "hold_slack_ps"))
    assert figures == {"setup_slack_ps": 41.25, "hold_slack_ps": -7.5}


def test_session_refuses_missing_repeated_or_garbled_figures():
    with pytest.raises(ValueError):
        flow_bench.tagged(SESSION.replace("lewvane end\n", ""), ("setup_slack_ps",))
    with pytest.raises(ValueError):
        flow_bench.tagged(SESSION, ("clock_latency_max_ps",))
    with pytest.raises(ValueError):
        flow_bench.tagged(SESSION + "lewvane hold_slack_ps 3.0\n", ("hold_slack_ps",))
    with pytest.raises(ValueError):
        flow_bench.tagged(SESSION.replace("41.25", "INF"), ("setup_slack_ps",))
    with pytest.raises(ValueError):
        flow_bench.tagged(SESSION.replace("41.25", "1e+30"), ("setup_slack_ps",))
    with pytest.raises(ValueError):
        flow_bench.tagged("", ("setup_slack_ps",))


def test_worst_of_two_corners_in_both_orders():
    slow = {"setup_slack_ps": 12.0, "hold_slack_ps": 30.0}
    fast = {"setup_slack_ps": 150.0, "hold_slack_ps": -4.0}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_bench.worst_of(corners, "setup_slack_ps") == 12.0
        assert flow_bench.worst_of(corners, "hold_slack_ps") == -4.0


SLOW = {"setup_slack_ps": 12.0, "hold_slack_ps": 30.0, "clock_latency_min_ps": 93.4,
        "clock_latency_max_ps": 117.0}
FAST = {"setup_slack_ps": 150.0, "hold_slack_ps": -4.0, "clock_latency_min_ps": 56.5,
        "clock_latency_max_ps": 71.7}


def test_slack_lines_known_answer():
    assert flow_bench.slack_lines({"slow": SLOW, "fast": FAST}) == [
        "slow: setup 12.00 ps, hold 30.00 ps, ck0 tree 93.4-117.0 ps",
        "fast: setup 150.00 ps, hold -4.00 ps, ck0 tree 56.5-71.7 ps",
        "setup_slack_ps = 12.00",
        "hold_slack_ps = -4.00",
        "setup_slack_slow_ps = 12.00",
        "hold_slack_slow_ps = 30.00",
        "setup_slack_fast_ps = 150.00",
        "hold_slack_fast_ps = -4.00",
    ]


def test_slack_lines_take_the_worse_corner_in_both_orders():
    fast_setup = dict(FAST, setup_slack_ps=-2.5)
    slow_hold = dict(SLOW, hold_slack_ps=-9.25)
    for corners in ({"slow": SLOW, "fast": fast_setup}, {"fast": fast_setup, "slow": SLOW}):
        lines = flow_bench.slack_lines(corners)
        assert "setup_slack_ps = -2.50" in lines and "hold_slack_ps = 30.00" not in lines
    for corners in ({"slow": slow_hold, "fast": FAST}, {"fast": FAST, "slow": slow_hold}):
        lines = flow_bench.slack_lines(corners)
        assert "hold_slack_ps = -9.25" in lines and "setup_slack_ps = 12.00" in lines


def test_slack_lines_refuse_a_missing_figure_or_no_corner():
    without_hold = {k: v for k, v in FAST.items() if k != "hold_slack_ps"}
    with pytest.raises(KeyError):
        flow_bench.slack_lines({"slow": SLOW, "fast": without_hold})
    with pytest.raises(ValueError):
        flow_bench.slack_lines({})


def test_sessions_take_extracted_or_estimated_parasitics():
    common = dict(tdet_corner="fast", libs="a.lib b.lib", odb="x.odb", sdc="x.sdc", folder="run",
                  corner="fast")
    routed = flow_bench.TIMING_TCL.format(
        parasitics=flow_bench.EXTRACTED.format(spef="6_final.spef"), **common)
    placed = flow_bench.TIMING_TCL.format(
        parasitics=flow_bench.PLACEMENT_ESTIMATE.format(rc="setRC.tcl"), **common)
    assert "read_spef 6_final.spef" in routed and "estimate_parasitics" not in routed
    assert "read_spef" not in placed
    assert placed.index("source setRC.tcl") < placed.index("estimate_parasitics -placement")
    assert placed.index("set_propagated_clock") < placed.index("estimate_parasitics -placement")


def test_total_power_known_answer():
    assert flow_bench.total_power_w(POWER) == pytest.approx(1.81e-3)


def test_total_power_refuses_a_missing_or_garbled_total():
    with pytest.raises(ValueError):
        flow_bench.total_power_w(POWER.replace("Total    ", "Sum      "))
    with pytest.raises(ValueError):
        flow_bench.total_power_w(POWER.replace("1.81e-03", "3.62e-03"))
    with pytest.raises(ValueError):
        flow_bench.total_power_w(POWER.replace("5.95e-04", "n/a"))
    with pytest.raises(ValueError):
        flow_bench.total_power_w("")


def test_flow_reads_the_makefiles_logic_sources():
    makefile = open(os.path.join(ROOT, "Makefile")).read()
    listed = re.search(r"LOGIC_RTL := \$\(addprefix rtl/,(.*?)\)\n", makefile, re.S).group(1)
    config = open(os.path.join(ROOT, "flow", "config.mk")).read()
    sources = re.search(r"VERILOG_FILES = \$\(addprefix \$\(LEWVANE_ROOT\)/rtl/,(.*?)\)\n",
                        config, re.S).group(1)
    assert listed.replace("\\", " ").split() == sources.replace("\\", " ").split()
