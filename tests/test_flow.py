import json

import pytest

from spiketime import flow

SLOW_REPORT = """\
[WARNING STA-1551] flow/sequencer.sdc line 58, '_1000_/A1' is not a valid endpoint.
worst slack max 0.0000
worst slack min 0.5399
borrowing latch end table_enable$_DLATCH_N_/D
setup_slack_ns = 5.5205
hold_slack_ns = 0.5399
"""


def report(setup, hold):
    return f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def test_known_report_gives_its_slacks():
    print("reading a slow-corner report")
    assert flow.parse_worst_slacks(SLOW_REPORT) == pytest.approx((5.5205, 0.5399))
    assert flow.worst_slack(SLOW_REPORT) == pytest.approx(0.5399)


def test_worst_of_unequal_slacks_in_both_orders():
    print("setup worse, then hold worse")
    assert flow.worst_slack(report("0.2000", "0.4000")) == pytest.approx(0.2)
    assert flow.worst_slack(report("0.4000", "0.2000")) == pytest.approx(0.2)
    assert flow.worst_slack(report("1.5000", "-0.0300")) == pytest.approx(-0.03)
    assert flow.worst_slack(report("-0.0300", "1.5000")) == pytest.approx(-0.03)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.3125\nworst slack min 0.5399\n",
    "setup_slack_ns = 0.3125\n",
    "hold_slack_ns = 0.5399\n",
    "setup_slack_ns = INF\nhold_slack_ns = 0.5399\n",
    "setup_slack_ns = 0.3125\nhold_slack_ns = 0.5x99\n",
    "setup_slack_ns = 0.3125\nhold_slack_ns = \n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.5399\n",
    "setup_slack_ns = 0.3125\nhold_slack_ns = 0.5399\nhold_slack_ns = 0.1000\n",
])
def test_missing_or_garbled_slack_fails(text):
    print(f"rejecting {text!r}")
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slacks(text)


def test_known_route_metrics_give_their_count():
    print("reading route metrics")
    metrics = {"detailedroute__route__drc_errors__iter:0": 597, flow.ROUTE_METRIC: 3}
    assert flow.parse_route_violations(json.dumps(metrics)) == 3
    metrics[flow.ROUTE_METRIC] = 0
    assert flow.parse_route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:5": 0}),
    json.dumps({flow.ROUTE_METRIC: "N/A"}),
    json.dumps({flow.ROUTE_METRIC: -1}),
    json.dumps({flow.ROUTE_METRIC: 1.5}),
    json.dumps([0]),
])
def test_missing_or_garbled_route_metrics_fail(text):
    print(f"rejecting {text!r}")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)
