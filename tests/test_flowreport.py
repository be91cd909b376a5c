"""Tests of the flow report reader."""

import pytest

from boreal import flowreport

# Worst path of each corner and check, and one better path beside it
WORST = {
    ("ss_100C_1v60", "max"): ("e[2]", "bbpd.count_newer[4]", "clk250", -1.250),
    ("ss_100C_1v60", "min"): ("regs.kp_acq[1]", "regs.reg_rdata[1]", "clk125", 0.190),
    ("ss_n40C_1v60", "max"): ("e[2]", "bbpd.count_newer[4]", "clk250", -2.031),
    ("ss_n40C_1v60", "min"): ("regs.kp_acq[1]", "regs.reg_rdata[1]", "clk125", 0.120),
    ("ff_n40C_1v95", "max"): ("e[2]", "bbpd.count_newer[4]", "clk250", 0.710),
    ("ff_n40C_1v95", "min"): ("regs.kp_acq[5]", "regs.reg_rdata[5]", "clk125", 0.048),
}
OTHER = ("lock_seq.state[0]", "pi_ctrl.edge_set[14]", "clk125")


def path(startpoint, endpoint, group, corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: {startpoint} (rising edge-triggered flip-flop clocked by {group})\n"
            f"Endpoint: {endpoint}\n"
            f"          (rising edge-triggered flip-flop clocked by {group})\n"
            f"Path Group: {group}\n"
            f"Corner: {corner}\n\n"
            "  Delay    Time   Description\n"
            "---------------------------------------------------------\n"
            "           4.16   data required time\n"
            "          -6.07   data arrival time\n"
            "---------------------------------------------------------\n"
            f"{slack:>16.3f}   slack ({state})\n\n")


def report(worst_first=True, sections=None):
    text = ""
    for key in sections or WORST:
        corner, check = key
        start, end, group, slack = WORST[key]
        worst = path(start, end, group, corner, slack)
        other = path(*OTHER, corner, slack + 0.3)
        text += f"== corner {corner} {check}\n" + (worst + other if worst_first else other + worst)
    return text


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_path_of_each_section(worst_first):
    print("reading a report with the worst path first and last")
    timing = flowreport.parse_timing(report(worst_first))
    assert timing[("ss_n40C_1v60", "max")].slack == pytest.approx(-2.031)
    assert timing[("ss_n40C_1v60", "max")].endpoint == "bbpd.count_newer[4]"
    assert timing[("ff_n40C_1v95", "min")].slack == pytest.approx(0.048)
    assert timing[("ss_100C_1v60", "min")].group == "clk125"


def test_worst_over_corners():
    timing = flowreport.parse_timing(report())
    setup = flowreport.worst(timing, "max")
    hold = flowreport.worst(timing, "min")
    assert (setup.slack, setup.corner) == (pytest.approx(-2.031), "ss_n40C_1v60")
    assert (hold.slack, hold.corner) == (pytest.approx(0.048), "ff_n40C_1v95")
    assert setup.startpoint == "e[2]"


def test_worst_over_corners_in_both_orders():
    sections = list(WORST)
    for order in (sections, sections[::-1]):
        timing = flowreport.parse_timing(report(sections=order))
        assert flowreport.worst(timing, "max").corner == "ss_n40C_1v60"
        assert flowreport.worst(timing, "min").corner == "ff_n40C_1v95"


def test_missing_corner_fails():
    sections = [key for key in WORST if key != ("ss_n40C_1v60", "max")]
    with pytest.raises(ValueError, match="ss_n40C_1v60 max"):
        flowreport.parse_timing(report(sections=sections))


def test_section_without_paths_fails():
    sections = [key for key in WORST if key != ("ff_n40C_1v95", "min")]
    text = report(sections=sections) + "== corner ff_n40C_1v95 min\nNo paths found.\n"
    with pytest.raises(ValueError, match="no timed path at corner ff_n40C_1v95 min"):
        flowreport.parse_timing(text)


def test_section_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        flowreport.parse_timing(report() + report(sections=[("ss_100C_1v60", "max")]))


@pytest.mark.parametrize("broken", [
    ("   -1.250   slack (VIOLATED)", "   -1.2x0   slack (VIOLATED)"),
    ("   -1.250   slack (VIOLATED)", ""),
    ("Corner: ss_100C_1v60\n", ""),
    ("Corner: ss_n40C_1v60\n", "Corner: ss_100C_1v60\n"),
])
def test_garbled_report_fails(broken):
    text = report().replace(*broken, 1)
    assert text != report()
    with pytest.raises(ValueError):
        flowreport.parse_timing(text)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flowreport.parse_timing("")


def test_route_violations_from_last_iteration():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 37.\n"
           "[INFO DRT-0195] Start 1st optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert flowreport.route_violations(log) == 2
    assert flowreport.route_violations(log.replace("= 2.", "= 0.")) == 0


def test_route_log_without_count_or_end_fails():
    with pytest.raises(ValueError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError, match="did not complete"):
        flowreport.route_violations("[INFO DRT-0199]   Number of violations = 0.\n")
