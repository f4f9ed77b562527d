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


# gate after the clock tree

def test_clean_tree_goes_on_to_routing():
    assert flow_bench.stopped_figures(case("flow_cts_slack.rpt")) is None


def test_setup_miss_after_the_tree_stops_the_flow():
    found = flow_bench.stopped_figures(case("flow_cts_slack_setup.rpt"))
    assert found["slack_ns"] == "-0.26590"
    assert found["cts_setup_slack_slow_ps"] == "-265.90"
    assert found["cts_setup_slack_fast_ps"] == "-44.80"
    assert "violations" not in found


def test_hold_miss_after_the_tree_stops_the_flow():
    found = flow_bench.stopped_figures(case("flow_cts_slack_hold.rpt"))
    assert found["slack_ns"] == "-0.00320"
    assert found["cts_setup_slack_slow_ps"] == "99.63"


def install_stages(monkeypatch, tmp_path, files):
    """Stand-in for the flow's stages: each copies its cases to where the flow leaves its reports."""
    ran = []
    base = tmp_path / "orfs"

    def run_stage(work, stage):
        ran.append(stage)
        for folder, name, source in files.get(stage, []):
            target = base / folder / flow_bench.DESIGN / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(case(source))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_stage", run_stage)
    return ran


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_stopped_flow_prints_its_slack_and_no_violations(monkeypatch, tmp_path, capsys):
    ran = install_stages(monkeypatch, tmp_path, {
        "cts": [("reports", "4_corner_slack.rpt", "flow_cts_slack_setup.rpt")]})
    assert flow_bench.main() == 0
    out = capsys.readouterr().out
    assert ran == ["cts"]
    assert "stopped after clock tree synthesis on negative slack and was not routed" in out
    figures = printed(out)
    assert figures["slack_ns"] == "-0.26590"
    assert "violations" not in figures
    assert "flow_cpu_s" in figures


def test_clean_flow_is_routed(monkeypatch, tmp_path, capsys):
    ran = install_stages(monkeypatch, tmp_path, {
        "cts": [("reports", "4_corner_slack.rpt", "flow_cts_slack.rpt")],
        "route": [("logs", "5_2_route.log", "flow_route.log"), ("reports", "6_corner_slack.rpt", "flow_slack.rpt"),
                  ("logs", "6_report.log", "flow_report.log")]})
    assert flow_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert ran == ["cts", "route"]
    assert figures["violations"] == "6"
    assert figures["slack_ns"] == "-0.01250"
    assert figures["cts_slack_ns"] == "0.02049"


def test_missing_report_after_the_tree_fails(monkeypatch, tmp_path):
    ran = install_stages(monkeypatch, tmp_path, {})
    with pytest.raises(flow_bench.FlowError, match="4_corner_slack.rpt is missing"):
        flow_bench.main()
    assert ran == ["cts"]


def test_garbled_report_after_the_tree_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.stopped_figures(case("flow_slack_garbled.rpt"))
