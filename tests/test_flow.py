import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

CORNER_LOG = """\
[INFO ORD-0030] Using 1 thread(s).
read_sdc 6_final.sdc
worst slack max 37.673
worst slack min 0.160
"""

ROUTE_LOG = """\
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
"""


def test_known_corner_report():
    print("reading a corner's worst slacks")
    assert flow.worst_slacks(CORNER_LOG) == (37.673, 0.160)


def test_missing_slack_fails():
    print("dropping the hold line")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CORNER_LOG.replace("worst slack min 0.160\n", ""))


@pytest.mark.parametrize("line", ["worst slack min 0.1.60", "worst slack min", "worst slack min INF"])
def test_garbled_slack_fails(line):
    print(f"reading {line!r}")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CORNER_LOG.replace("worst slack min 0.160", line))


def test_repeated_slack_fails():
    print("repeating the setup line")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CORNER_LOG + "worst slack max 12.000\n")


def test_worse_corner_wins_in_both_orders():
    print("comparing unequal corner slacks")
    assert flow.worst_over_corners({"slow": 0.4, "fast": 0.16}) == 0.16
    assert flow.worst_over_corners({"slow": 0.16, "fast": 0.4}) == 0.16
    assert flow.worst_over_corners({"fast": -0.2, "slow": 1.5}) == -0.2


def test_untimed_corner_fails():
    print("leaving the fast corner out")
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({"slow": 37.7})


def test_last_router_count_is_taken():
    print("reading the router's final count")
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


def test_missing_router_count_fails():
    print("reading a log without a router count")
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_garbled_router_count_fails():
    print("reading a garbled router count")
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("= 0.", "= zero."))
