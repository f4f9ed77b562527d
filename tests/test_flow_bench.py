import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow as flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# routing

def test_violations_of_the_last_iteration():
    assert flow_bench.route_violations(case("flow_route.log")) == 2


def test_antenna_nets_and_pins_add():
    assert flow_bench.antenna_violations(case("flow_route.log")) == 4


@pytest.mark.parametrize("name, reader", [
    ("flow_route_garbled.log", flow_bench.route_violations),
    ("flow_route_missing.log", flow_bench.route_violations),
    ("flow_route_no_antenna.log", flow_bench.antenna_violations),
])
def test_unreadable_route_log_fails(name, reader):
    with pytest.raises(flow_bench.FlowError):
        reader(case(name))


# slack

def test_every_section_gives_its_worst_endpoint():
    slacks = flow_bench.corner_slacks(case("flow_slack.rpt"))
    assert slacks == {("setup", "slow"): 97.15, ("hold", "slow"): 38.06,
                      ("setup", "fast"): 318.93, ("hold", "fast"): -12.5}


def test_worst_is_hold_at_the_fast_corner():
    assert flow_bench.worst_slack(flow_bench.corner_slacks(case("flow_slack.rpt"))) == -12.5


def test_worst_is_setup_at_the_slow_corner():
    slacks = flow_bench.corner_slacks(case("flow_slack_setup_worst.rpt"))
    assert slacks[("hold", "fast")] == 17.5
    assert flow_bench.worst_slack(slacks) == -30.31


@pytest.mark.parametrize("name", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_empty.rpt"])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(case(name))


def test_section_reported_twice_fails():
    text = case("flow_slack.rpt")
    with pytest.raises(flow_bench.FlowError, match="twice"):
        flow_bench.corner_slacks(text + text[text.index("== hold fast"):])


# cells

def test_cells_leave_out_fill_and_taps():
    usage = flow_bench.cell_usage(case("flow_report.log"))
    assert usage["Sequential cell"] == 523
    assert flow_bench.logic_cells(usage) == 18492 - 10328 - 421


@pytest.mark.parametrize("name", ["flow_report_garbled.log", "flow_report_missing.log"])
def test_unreadable_cell_table_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.cell_usage(case(name))


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.read(tmp_path / "6_corner_slack.rpt")


def test_printed_figures():
    found = flow_bench.figures(case("flow_route.log"), case("flow_slack.rpt"), case("flow_report.log"))
    assert found["violations"] == 6
    assert found["slack_ns"] == "-0.01250"
    assert found["hold_slack_fast_ps"] == "-12.50"
    assert found["cells"] == 7743


def test_printed_figures_fail_on_a_missing_section():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.figures(case("flow_route.log"), case("flow_slack_missing.rpt"), case("flow_report.log"))
