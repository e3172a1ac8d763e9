# Flow figure tests
import os

import pytest

from qpll import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_corner_report_reads_each_figure():
    figures = flow.corner_report(read("report_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.8125)
    assert figures["hold_slack_ns"] == pytest.approx(0.2310)
    assert figures["cells"] == 6874
    assert figures["cell_area_um2"] == pytest.approx(51234.5)
    assert figures["die_area_um2"] == pytest.approx(500.25 * 480.0)
    assert figures["power_mw"] == pytest.approx(2.5)


def test_setup_and_hold_are_not_swapped():
    text = read("report_slow.log").replace("worst slack max 0.8125", "worst slack max -1.5")
    figures = flow.corner_report(text)
    assert figures["setup_slack_ns"] == pytest.approx(-1.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.2310)


@pytest.mark.parametrize("line", ["worst slack max", "worst slack min", "report: cells", "Total  ",
                                  "report: die_um"])
def test_a_report_without_a_figure_fails(line):
    text = "\n".join(row for row in read("report_slow.log").splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        flow.corner_report(text)


def test_a_garbled_slack_fails():
    text = read("report_slow.log").replace("worst slack max 0.8125", "worst slack max INF")
    with pytest.raises(ValueError):
        flow.corner_report(text)


def test_a_repeated_slack_line_fails():
    text = read("report_slow.log") + "worst slack max 3.0\n"
    with pytest.raises(ValueError):
        flow.corner_report(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_smaller_slack_in_either_order(order):
    values = {"slow": {"setup_slack_ns": -0.4}, "fast": {"setup_slack_ns": 2.1}}
    reports = {name: values[name] for name in order}
    assert flow.worst(reports, "setup_slack_ns") == (-0.4, "slow")


def test_route_violations_add_drc_errors_and_antenna_nets():
    metrics = {flow.ROUTE_ERRORS: 3, flow.ANTENNA_NETS: 2, "detailedroute__route__drc_errors__iter:0": 400}
    assert flow.route_violations(metrics) == 5


def test_route_violations_without_the_final_count_fail():
    with pytest.raises(ValueError):
        flow.route_violations({"detailedroute__route__drc_errors__iter:0": 0, flow.ANTENNA_NETS: 0})


def test_route_violations_that_are_not_counts_fail():
    with pytest.raises(ValueError):
        flow.route_violations({flow.ROUTE_ERRORS: "ERR", flow.ANTENNA_NETS: 0})



def test_annotated_pins_are_read():
    text = read("report_slow.log") + "Annotated 31614 pin activities.\n"
    assert flow.annotated_pins(text) == 31614


def test_a_report_without_annotation_fails():
    with pytest.raises(ValueError):
        flow.annotated_pins(read("report_slow.log"))
