# ------------------------------------------------------------------------------------------
# test_flow_report.py
# Parsing of the flow bench's reports
# ------------------------------------------------------------------------------------------
import os

import pytest

from benches.flow import (ReportError, make_variables, need, read_corner, route_violations,
                          worst)
from conftest import CASES


def case(name):
    """A case file without its first line, which says what it is."""
    with open(os.path.join(CASES, name)) as f:
        return f.read().split("\n", 1)[1]


# Corner reports
def test_corner_keeps_sign():
    figures = read_corner(case("flow_corner_slow.txt"))
    assert figures["setup"] == pytest.approx(18.4646)
    assert figures["hold"] == pytest.approx(-0.0321)
    assert figures["area"] == pytest.approx(4378)
    assert (figures["cells"], figures["markers"]) == (219, 0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    reports = {"slow": "flow_corner_slow.txt", "fast": "flow_corner_fast.txt"}
    corners = [(name, read_corner(case(reports[name]))) for name in order]
    assert worst(corners) == pytest.approx((-1.5, -0.0321))


@pytest.mark.parametrize("name", ["flow_corner_no_hold.txt", "flow_corner_unclocked.txt"])
def test_broken_corner_fails(name):
    with pytest.raises(ReportError):
        read_corner(case(name))


def test_doubled_line_fails():
    text = case("flow_corner_fast.txt")
    with pytest.raises(ReportError):
        read_corner(text + "worst slack min 0.5000\n")


def test_infinite_slack_fails():
    text = case("flow_corner_fast.txt").replace("worst slack min 0.1114", "worst slack min INF")
    with pytest.raises(ReportError):
        read_corner(text)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        need(str(tmp_path / "5_route_drc.rpt"))


# Router's DRC report
def test_violations_counted():
    assert route_violations(case("flow_drc_two.txt")) == 2


def test_clean_route_report_is_empty():
    assert route_violations("") == 0


@pytest.mark.parametrize("name", ["flow_drc_cut.txt", "flow_drc_unknown.txt"])
def test_garbled_route_report_fails(name):
    with pytest.raises(ReportError):
        route_violations(case(name))


# Flow variables
def test_make_variables():
    values = make_variables(case("flow_make_vars.txt"), ["CORNERS", "SLOW_LIB_FILES"])
    assert values["CORNERS"] == ["slow", "fast"]
    assert values["SLOW_LIB_FILES"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")


def test_empty_variable_fails():
    with pytest.raises(ReportError):
        make_variables(case("flow_make_vars.txt"), ["CORNERS", "FAST_LIB_FILES"])
