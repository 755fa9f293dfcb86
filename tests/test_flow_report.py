# ============================================================================
# test_flow_report.py  --  parsing of the flow's logs and timing reports
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from run_flow import (FlowError, antenna_violations, corner_slacks, format_slack,  # noqa: E402
                      printed_variables, read_text, route_violations, setup_problems, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return read_text(CASES / name)


# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

def test_known_violations():
    # last routing count 4, last antenna counts 2 pins and 1 net
    text = case("route_known.log")
    assert route_violations(text) == 4
    assert antenna_violations(text) == 3


def test_clean_route():
    text = case("route_clean.log")
    assert route_violations(text) == 0
    assert antenna_violations(text) == 0


def test_garbled_violation_line_fails():
    with pytest.raises(FlowError, match="unreadable"):
        route_violations(case("route_garbled.log"))


def test_missing_antenna_lines_fail():
    with pytest.raises(FlowError, match="ANT-0001"):
        antenna_violations(case("route_no_antenna.log"))


def test_missing_violation_line_fails():
    with pytest.raises(FlowError):
        route_violations(case("timing_slow.log"))


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

def test_known_slack():
    assert corner_slacks(case("timing_slow.log")) == pytest.approx((7.4544, 0.2521), abs=1e-9)


def test_negative_slack_stays_negative():
    setup, hold = corner_slacks(case("timing_fast_negative.log"))
    assert hold == pytest.approx(-0.0772, abs=1e-9)
    assert format_slack(hold) == "-0.078"
    assert format_slack(-0.00004) == "-0.001"
    assert format_slack(7.4544) == "7.454"


def test_worst_of_unequal_corners_in_both_orders():
    slow = (7.4544, 0.2521)
    fast = (8.9506, -0.0772)
    assert worst_slacks({"slow": slow, "fast": fast}) == (7.4544, -0.0772)
    assert worst_slacks({"fast": fast, "slow": slow}) == (7.4544, -0.0772)
    assert worst_slacks({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert worst_slacks({"slow": (2.0, 0.1), "fast": (1.0, 0.3)}) == (1.0, 0.1)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        corner_slacks(case("timing_garbled.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        corner_slacks(case("timing_unconstrained.log"))


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        corner_slacks(case("timing_no_hold.log"))


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_slacks({})


def test_missing_file_fails():
    with pytest.raises(FlowError, match="cannot read"):
        read_text(CASES / "nofile.log")


# ----------------------------------------------------------------------------
# Constraints and flow variables
# ----------------------------------------------------------------------------

def test_check_setup():
    assert setup_problems("\n  \n") == []
    assert setup_problems(case("check_setup_unclocked.rpt"))[0].startswith("Warning: There is 1 input port")


def test_printed_variables():
    variables = printed_variables(case("variables.log"))
    assert variables["SLOW_LIB_FILES"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert variables["FAST_LIB_FILES"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")
    assert "make[1]" not in " ".join(variables)
