"""Known-answer tests of the flow bench's report parsers."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import flow  # noqa: E402

# sta_*.rpt are the timing reports of a routed hopcal. route_drc.rpt, antennas.rpt and route.log come
# from a route of the same design stopped after its first pass, with the gate-area antenna ratio
# lowered to 20, so that they hold 70 DRC and 4 antenna violations.
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def paths(text):
    """The report's header and its timing paths, each starting at its Startpoint line."""
    pieces = re.split(r"(?m)^(?=Startpoint:)", text)
    return pieces[0], pieces[1:]


# timing

def test_known_reports():
    assert flow.sta_slacks(case("sta_slow.rpt")) == (1.6424, 0.2964)
    assert flow.sta_slacks(case("sta_fast.rpt")) == (4.6731, 0.1027)


def test_worst_path_in_either_order():
    header, found = paths(case("sta_fast.rpt"))
    assert flow.sta_slacks(header + "".join(reversed(found))) == (4.6731, 0.1027)


def test_violated_slack_is_negative():
    text = case("sta_slow.rpt").replace("1.6424   slack (MET)", "-0.2154   slack (VIOLATED)")
    assert flow.sta_slacks(text) == (-0.2154, 0.2964)
    text = case("sta_fast.rpt").replace("0.1027   slack (MET)", "-0.0310   slack (VIOLATED)")
    assert flow.sta_slacks(text) == (4.6731, -0.0310)


def test_worst_of_corners_in_either_order():
    assert flow.worst_of_corners({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert flow.worst_of_corners({"slow": (2.0, 0.1), "fast": (1.0, 0.3)}) == (1.0, 0.1)
    with pytest.raises(flow.FlowError):
        flow.worst_of_corners({})


def without_hold(text):
    header, found = paths(text)
    return header + "".join(path for path in found if "Path Type: max" in path)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    without_hold,
    lambda text: text.replace("1.6424   slack (MET)", "1.6424   slack MET"),
    lambda text: text.replace("1.6424   slack (MET)", "-1.6424   slack (MET)"),
    lambda text: text.replace("Path Type: max", "Path Type: maximum", 1),
    lambda text: text.replace("Startpoint:", "Warning: There are 22 output ports missing set_output_delay.\n"
                              "Startpoint:", 1),
    lambda text: text + "No paths found.\n",
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(garble(case("sta_slow.rpt")))


# routing violations

def test_known_violation_reports():
    assert flow.drc_count(case("route_drc.rpt")) == 70
    assert flow.antenna_count(case("antennas.rpt")) == 4
    assert flow.route_log_counts(case("route.log")) == (70, 4)
    assert flow.violations(case("route_drc.rpt"), case("antennas.rpt"), case("route.log")) == 74


def test_clean_route():
    log = case("route.log").replace("violations = 70.", "violations = 0.").replace(
        "Found 4 net violations.", "Found 0 net violations.")
    assert flow.violations("", "", log) == 0


@pytest.mark.parametrize("garble", [
    lambda text: text.rsplit("\tbbox", 1)[0],
    lambda text: text.replace("violation type: Short", "violation: Short", 1),
    lambda text: "Segmentation fault\n" + text,
])
def test_garbled_drc_report_fails(garble):
    with pytest.raises(flow.FlowError):
        flow.drc_count(garble(case("route_drc.rpt")))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("(VIOLATED)", ""),
    lambda text: text.replace("  Pin:", "Pin:", 1),
    lambda text: text + "Net: _0001_\n",
])
def test_garbled_antenna_report_fails(garble):
    with pytest.raises(flow.FlowError):
        flow.antenna_count(garble(case("antennas.rpt")))


def test_reports_that_disagree_with_the_log_fail():
    drc, antenna, log = case("route_drc.rpt"), case("antennas.rpt"), case("route.log")
    with pytest.raises(flow.FlowError):
        flow.violations(drc, antenna, log.replace("violations = 70.", "violations = 69."))
    with pytest.raises(flow.FlowError):
        flow.violations(drc, antenna, log.replace("[INFO ANT-0002]", "[INFO ANT-2]"))
    with pytest.raises(flow.FlowError):
        flow.violations("", antenna, log)


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(os.path.join(CASES, "absent.rpt"))
