import pathlib
import re

import pytest

from meas import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"

CORNER = (CASES / "flow_corner.log").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
REPORT = (CASES / "flow_report.log").read_text()


def paths(text):
    return re.split(r"(?m)^(?=Startpoint: )", text)


# Known reports
def test_corner_report_gives_its_figures():
    assert flow.worst_slack(CORNER, "max") == pytest.approx(-0.5382)
    assert flow.worst_slack(CORNER, "min") == pytest.approx(0.1962)
    assert flow.clock_to_output(CORNER) == pytest.approx(1.1618)
    assert flow.output_slack(CORNER) == pytest.approx(0.4432)


def test_route_figures():
    assert flow.route_violations(ROUTE_LOG, ROUTE_DRC) == 2


def test_clean_route():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_cells_leave_out_fill():
    assert flow.cell_count(REPORT) == 593


# Worst over unequal values
def test_worst_corner_in_both_orders():
    assert flow.worst([-0.5382, 0.3821]) == -0.5382
    assert flow.worst([0.3821, -0.5382]) == -0.5382


def test_latest_bit_in_both_orders():
    head, *blocks = paths(CORNER)
    assert flow.clock_to_output(head + "".join(reversed(blocks))) == pytest.approx(1.1618)
    assert flow.clock_to_output(head + "".join(blocks[4:] + blocks[:4])) == pytest.approx(1.1618)


def test_least_output_slack_in_both_orders():
    head, *blocks = paths(CORNER)
    assert flow.output_slack(head + "".join(reversed(blocks))) == pytest.approx(0.4432)
    assert flow.output_slack(head + "".join(blocks[4:] + blocks[:4])) == pytest.approx(0.4432)


def test_violated_output_slack_is_read():
    text = CORNER.replace("0.4432   slack (MET)", "-0.1507   slack (VIOLATED)")
    assert flow.output_slack(text) == pytest.approx(-0.1507)


# Missing or garbled reports
@pytest.mark.parametrize("side", ["max", "min"])
def test_missing_slack_fails(side):
    text = "\n".join(line for line in CORNER.splitlines() if not line.startswith(f"worst slack {side}"))
    with pytest.raises(ValueError, match=f"worst slack {side}"):
        flow.worst_slack(text, side)


@pytest.mark.parametrize("value", ["INF", "-0.53x", "nan", ""])
def test_garbled_slack_fails(value):
    with pytest.raises(ValueError):
        flow.worst_slack(CORNER.replace("worst slack max -0.5382", f"worst slack max {value}"), "max")


def test_twice_reported_slack_fails():
    with pytest.raises(ValueError, match="2 lines"):
        flow.worst_slack(CORNER + "\nworst slack max 0.1\n", "max")


def test_missing_bit_fails():
    head, *blocks = paths(CORNER)
    text = head + "".join(block for block in blocks if "Endpoint: code[7]" not in block)
    with pytest.raises(ValueError, match=re.escape("code[7]")):
        flow.clock_to_output(text)


def test_ideal_clock_fails():
    text = CORNER.replace("clock network delay (propagated)", "clock network delay (ideal)")
    with pytest.raises(ValueError, match="ideal"):
        flow.clock_to_output(text)


def test_garbled_arrival_fails():
    text = CORNER.replace("1.1618   data arrival time", "1.16.18   data arrival time", 1)
    with pytest.raises(ValueError, match="not a number"):
        flow.clock_to_output(text)


def test_missing_output_slack_fails():
    text = CORNER.replace("0.4432   slack (MET)", "")
    with pytest.raises(ValueError, match=re.escape("code[6] has no slack")):
        flow.output_slack(text)


def test_empty_corner_report_fails():
    with pytest.raises(ValueError):
        flow.clock_to_output("")
    with pytest.raises(ValueError):
        flow.worst([])


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="Number of violations"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", ROUTE_DRC)


def test_route_report_that_disagrees_fails():
    with pytest.raises(ValueError, match="lists 1"):
        flow.route_violations(ROUTE_LOG, ROUTE_DRC.split("violation type: Cut")[0])


def test_cell_report_missing_fails():
    with pytest.raises(ValueError, match="no cell type report"):
        flow.cell_count("Report metrics stage 6, finish...\n")


def test_cell_report_that_does_not_add_up_fails():
    with pytest.raises(ValueError, match="add up"):
        flow.cell_count(REPORT.replace("Sequential cell                         143",
                                       "Sequential cell                         142"))


def test_garbled_cell_row_fails():
    with pytest.raises(ValueError, match="unreadable"):
        flow.cell_count(REPORT.replace("Inverter                                  9",
                                       "Inverter                                  nine"))
