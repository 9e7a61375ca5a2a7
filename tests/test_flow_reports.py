# OpenROAD report reader tests

import pytest

from sonde_tally import flow_reports

CORNERS = """corner slow setup_slack_ns 0.5027
corner slow hold_slack_ns 0.9265
corner fast setup_slack_ns 1.2875
corner fast hold_slack_ns 0.2821
max_slew_violations 0
max_capacitance_violations 2
max_fanout_violations 1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


def test_worst_slack_in_both_orders():
    print("flow_reports: worst of slow and fast, either one worse")
    figures = flow_reports.corner_slacks(CORNERS)
    assert figures["setup_slack_ns"] == pytest.approx(0.5027)
    assert figures["hold_slack_ns"] == pytest.approx(0.2821)
    swapped = CORNERS.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    figures = flow_reports.corner_slacks(swapped)
    assert figures["setup_slack_ns"] == pytest.approx(0.5027)
    assert figures["hold_slack_ns"] == pytest.approx(0.2821)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.5027)


def test_negative_slack_is_kept():
    print("flow_reports: a negative slack")
    figures = flow_reports.corner_slacks(CORNERS.replace("setup_slack_ns 1.2875", "setup_slack_ns -2.5"))
    assert figures["setup_slack_ns"] == pytest.approx(-2.5)


def test_violation_counts():
    print("flow_reports: electrical, routing and antenna counts")
    assert flow_reports.electrical_violations(CORNERS) == {"slew": 0, "capacitance": 2, "fanout": 1}
    assert flow_reports.route_violations(ROUTE_LOG, DRC_REPORT) == {"drc": 3, "antenna_nets": 1, "antenna_pins": 2}
    assert flow_reports.route_violations(ROUTE_LOG.replace("= 3.", "= 0."), DRC_REPORT)["drc"] == 1


def test_garbled_or_missing_reports_fail():
    print("flow_reports: a missing corner, a garbled slack, a missing count")
    with pytest.raises(RuntimeError, match="at fast"):
        flow_reports.corner_slacks(CORNERS.replace("corner fast hold_slack_ns 0.2821\n", ""))
    with pytest.raises(RuntimeError, match="unreadable"):
        flow_reports.corner_slacks(CORNERS.replace("0.9265", "n/a"))
    with pytest.raises(RuntimeError, match="max_fanout"):
        flow_reports.electrical_violations(CORNERS.replace("max_fanout_violations 1\n", ""))
    with pytest.raises(RuntimeError, match="router"):
        flow_reports.route_violations("[INFO DRT-0199]   Number of violations = three.\n", "")
