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
def test_loop_deck_finds_its_starting_point(loop, corner, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", corner)
    vdd = corners.corners()[corner].vdd
    vci = sum(design.vci_window()) / 2
    found, _ = loop.operating_point(design.LOOP_OP_BAND, vci)
    assert found["v(xpll.ni)"] == pytest.approx(vci, abs=1e-3)
    assert 0.05 < found["v(xpll.np)"] < vdd - 0.05
    assert 0.05 < found["v(xpll.irep)"] < vdd - 0.05
    assert found["v(rstb)"] == pytest.approx(vdd, abs=0.01)
    assert abs(found["v(ref)"]) < 0.01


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
