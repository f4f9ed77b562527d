import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration  # noqa: E402
from cpll import spice  # noqa: E402

STATE = {"x2.xci.on": 0.61, "x2.xcp.g1": 0.32, "x2.ri": 0.27, "vdd": 0.7}


@pytest.fixture(autouse=True)
def typical(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_nodesets_hold_every_node_comparators_included():
    lines = calibration.nodeset_lines(STATE, per_line=3)
    assert lines == [".nodeset v(vdd)=0.7 v(x2.ri)=0.27 v(x2.xci.on)=0.61", ".nodeset v(x2.xcp.g1)=0.32"]


def test_a_session_starts_from_the_whole_state_then_from_the_hints(monkeypatch):
    decks = []

    def run(name, text, folder):
        decks.append(text)
        raise spice.SimulationError("no operating point")

    monkeypatch.setattr(calibration.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        calibration.session("s1", {"i": 0.27, "p": 0.26}, 1, {"i": 512, "p": 512}, STATE)
    assert len(decks) == 2
    assert "v(x2.xci.on)=0.61" in decks[0] and "v(x2.xcp.g1)=0.32" in decks[0]
    assert "v(x2.xci.on)" not in decks[1]
