"""Known-answer tests of the flow bench's report parsers."""

import itertools
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import flow  # noqa: E402

# sta_CORNER.rpt are the timing reports of a routed hopcal at its three corners. route_drc.rpt, antennas.rpt
# and route.log come from a route of an earlier hopcal stopped after its first pass, with the gate-area
# antenna ratio lowered to 20, so that they hold 70 DRC and 4 antenna violations.
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")

# worst setup and hold slack of each report, read off its slack lines
KNOWN = {
    "ss_n40C_1v60": (0.4083, 0.3020),
    "ss_100C_1v60": (0.8223, 0.3650),
    "ff_n40C_1v95": (4.3531, 0.1037),
}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report(corner):
    return case(f"sta_{corner}.rpt")


def paths(text):
    """The report's header and its timing paths, each starting at its Startpoint line."""
    pieces = re.split(r"(?m)^(?=Startpoint:)", text)
    return pieces[0], pieces[1:]


def in_order(order, values):
    return {corner: values[corner] for corner in order}


# timing of one corner

@pytest.mark.parametrize("corner", sorted(KNOWN))
def test_known_reports(corner):
    assert flow.sta_slacks(report(corner)) == KNOWN[corner]


def test_worst_path_in_either_order():
    header, found = paths(report("ff_n40C_1v95"))
    assert flow.sta_slacks(header + "".join(reversed(found))) == (4.3531, 0.1037)


def test_violated_slack_is_negative():
    text = report("ss_n40C_1v60").replace("0.4083   slack (MET)", "-0.1740   slack (VIOLATED)")
    assert flow.sta_slacks(text) == (-0.1740, 0.3020)
    text = report("ff_n40C_1v95").replace("0.1037   slack (MET)", "-0.0310   slack (VIOLATED)")
    assert flow.sta_slacks(text) == (4.3531, -0.0310)


def without_hold(text):
    header, found = paths(text)
    return header + "".join(path for path in found if "Path Type: max" in path)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    without_hold,
    lambda text: text.replace("0.4083   slack (MET)", "0.4083   slack MET"),
    lambda text: text.replace("0.4083   slack (MET)", "-0.4083   slack (MET)"),
    lambda text: text.replace("Path Type: max", "Path Type: maximum", 1),
    lambda text: text.replace("Startpoint:", "Warning: There are 22 output ports missing set_output_delay.\n"
                              "Startpoint:", 1),
    lambda text: text + "No paths found.\n",
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(flow.FlowError):
        flow.sta_slacks(garble(report("ss_n40C_1v60")))


# worst over the three corners

# The worst setup and the worst hold lie at different corners in each set, in every order.
UNEQUAL = [
    ({"ss_n40C_1v60": (-0.174, 0.302), "ss_100C_1v60": (1.642, 0.365), "ff_n40C_1v95": (4.673, 0.103)},
     (-0.174, 0.103)),
    ({"ss_n40C_1v60": (0.902, 0.050), "ss_100C_1v60": (0.215, 0.365), "ff_n40C_1v95": (4.673, 0.103)},
     (0.215, 0.050)),
    ({"ss_n40C_1v60": (0.408, 0.302), "ss_100C_1v60": (0.822, -0.020), "ff_n40C_1v95": (0.310, 0.103)},
     (0.310, -0.020)),
]


@pytest.mark.parametrize("order", list(itertools.permutations(sorted(KNOWN))))
@pytest.mark.parametrize("slacks, worst", UNEQUAL)
def test_worst_of_corners_in_every_order(order, slacks, worst):
    assert flow.worst_of_corners(in_order(order, slacks)) == worst


@pytest.mark.parametrize("slacks", [
    {},
    {"ss_100C_1v60": (1.642, 0.365), "ff_n40C_1v95": (4.673, 0.103)},
    {"ss_n40C_1v60": (-0.174, 0.302), "ff_n40C_1v95": (4.673, 0.103)},
    {"ss_n40C_1v60": (-0.174, 0.302), "ss_100C_1v60": (1.642, 0.365)},
    {"slow": (1.642, 0.365), "ss_100C_1v60": (1.642, 0.365), "ff_n40C_1v95": (4.673, 0.103)},
    {"ss_n40C_1v60": (-0.174, 0.302), "ss_100C_1v60": (1.642, 0.365), "ff_n40C_1v95": (4.673, 0.103),
     "tt_025C_1v80": (3.0, 0.2)},
])
def test_missing_or_unknown_corner_fails(slacks):
    with pytest.raises(flow.FlowError):
        flow.worst_of_corners(slacks)


@pytest.mark.parametrize("order", list(itertools.permutations(sorted(KNOWN))))
def test_known_corners_in_every_order(order):
    slacks, worst = flow.corner_timing(in_order(order, {corner: report(corner) for corner in KNOWN}))
    assert slacks == KNOWN
    assert worst == (0.4083, 0.1037)


@pytest.mark.parametrize("order", list(itertools.permutations(sorted(KNOWN))))
def test_edited_corners_in_every_order(order):
    # setup worst at the hot corner, hold worst at the cold one
    reports = {corner: report(corner) for corner in KNOWN}
    reports["ss_100C_1v60"] = reports["ss_100C_1v60"].replace("0.8223   slack (MET)", "0.2154   slack (MET)")
    reports["ss_n40C_1v60"] = reports["ss_n40C_1v60"].replace("0.3020   slack (MET)", "0.0500   slack (MET)")
    assert flow.corner_timing(in_order(order, reports))[1] == (0.2154, 0.0500)


@pytest.mark.parametrize("corner", sorted(KNOWN))
def test_missing_corner_report_fails(corner):
    reports = {name: report(name) for name in KNOWN if name != corner}
    with pytest.raises(flow.FlowError):
        flow.corner_timing(reports)


@pytest.mark.parametrize("corner", sorted(KNOWN))
@pytest.mark.parametrize("garble", [
    lambda text: "",
    without_hold,
    lambda text: text.replace("slack (MET)", "slack MET", 1),
    lambda text: text + "No paths found.\n",
])
def test_garbled_corner_report_fails(corner, garble):
    reports = {name: report(name) for name in KNOWN}
    reports[corner] = garble(reports[corner])
    with pytest.raises(flow.FlowError):
        flow.corner_timing(reports)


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
