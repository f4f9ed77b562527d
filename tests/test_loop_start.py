import importlib.util
from pathlib import Path

import pytest

from cpll import corners, design, spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_loop_deck_finds_its_starting_state(loop, corner, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", corner)
    vdd = corners.corners()[corner].vdd
    vci = sum(design.vci_window()) / 2
    lines, state, _ = loop.initial_state(design.LOOP_OP_BAND, vci, design.LOOP_OP_VNP)
    assert state["xpll.ni"] == pytest.approx(vci)
    assert state["xpll.hi"] == pytest.approx(vci, abs=5e-3)
    assert state["xpll.hp"] == pytest.approx(design.LOOP_OP_VNP, abs=5e-3)
    for net in ("xpll.irep", "xpll.vbi", "xpll.vbp", "xpll.xfilter.vupi", "xpll.xfilter.vupp"):
        assert 0.05 < state[net] < vdd - 0.05, net
    assert state["xpll.xring.vref"] == pytest.approx(vdd * 285 / 700, rel=1e-6)
    assert f"v(xpll.ni)={vci:.6g}" in lines
    assert all(line.startswith(".ic ") for line in lines.splitlines())


def test_the_ring_reference_needs_its_divider(loop, monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt ring vci vss\nRr1 vdd vref {415k*rfactor}\n.ends ring\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        loop.ring_reference(0.7)
    netlist.write_text(".subckt ring vci vss\nRr1 vdd vref {300k*rfactor}\nRr2 vref vss {100k*rfactor}\n.ends ring\n")
    assert loop.ring_reference(0.8) == pytest.approx(0.2)


def test_a_stopped_run_reports_its_analysis_time(loop, tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = 1557.25\n")
    assert loop.spent_s(log) == pytest.approx(1557.25)


def test_a_stopped_run_without_its_time_fails(loop, tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(spice.SimulationError):
        loop.spent_s(log)
    with pytest.raises(OSError):
        loop.spent_s(tmp_path / "missing.log")
