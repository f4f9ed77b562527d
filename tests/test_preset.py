import sys
from pathlib import Path

import pytest

from cpll import corners, preset, spice
from cpll.spice import SimulationError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def typical(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CPLL_CORNER", "tt")


def row(corner, offset_mv):
    return dict(corner=corner, temp_c=25.0, vpre_v=0.275 + offset_mv / 1e3, window_mid_v=0.275, low_v=0.15,
                high_v=0.40, series_ohm=6000.0, settle_ns=10.0, tap_step_v=0.021)


# log reading

def test_known_log_gives_the_tap_and_the_series_resistance():
    found = preset.analyse((CASES / "preset_op.log").read_text(), 25)
    assert found["vpre_v"] == pytest.approx(0.27415, abs=1e-6)
    assert found["window_mid_v"] == pytest.approx(0.275, abs=1e-6)
    assert (found["low_v"], found["high_v"]) == (pytest.approx(0.15, abs=1e-6), pytest.approx(0.40, abs=1e-6))
    # 9.194k and two 503 ohm steps against 5.394k, two steps and 167 ohm, then two switches of 1088 ohm
    assert found["series_ohm"] == pytest.approx(6172, abs=3)
    assert found["settle_ns"] == pytest.approx(10.49, abs=0.01)
    # the taps on either side of the middle one, 0.03 vdd from it
    assert found["tap_step_v"] == pytest.approx(0.021, abs=1e-5)
    assert preset.tap_voltage(found, 0) == pytest.approx(0.27415 - 0.042, abs=1e-4)
    assert preset.tap_voltage(found, 4) == pytest.approx(0.27415 + 0.042, abs=1e-4)
    with pytest.raises(ValueError):
        preset.tap_voltage(found, 5)
    assert found["temp_c"] == 25


@pytest.mark.parametrize("case, match", [
    ("preset_op_missing.log", "0 print lines of v\\(ni\\)"),
    ("preset_op_garbled.log", "not a number"),
    ("preset_op_nan.log", "nan"),
    ("preset_op_twice.log", "2 print lines"),
    ("preset_op_no_temp.log", "0 analysis temperatures"),
    ("preset_op_hot.log", "105.0 C, not 25"),
])
def test_bad_log_fails(case, match):
    with pytest.raises(SimulationError, match=match):
        preset.analyse((CASES / case).read_text(), 25)


def test_log_at_the_asked_temperature_passes():
    assert preset.analyse((CASES / "preset_op_hot.log").read_text(), 105)["temp_c"] == 105


def test_deck_sets_the_asked_temperature_after_the_header():
    lines = preset.deck_text(105).splitlines()
    temps = [line for line in lines if line.startswith(".temp")]
    assert temps == [".temp 25", ".temp 105"]
    assert [line for line in preset.deck_text().splitlines() if line.startswith(".temp")] == [".temp 25"]


def fake_run(case):
    def run(name, text, folder, outputs=(), tstop=None, progress=None):
        return spice.Result((CASES / case).read_text(), 0.3, 1, {})
    return run


def test_measure_reads_its_run(monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("preset_op.log"))
    found = preset.measure()
    assert found["corner"] == "tt" and found["analysis_s"] == 0.3
    assert found["vpre_v"] == pytest.approx(0.27415, abs=1e-6)
    with pytest.raises(SimulationError, match="not 105"):
        preset.measure(105)


def test_measure_fails_on_a_garbled_run(monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("preset_op_garbled.log"))
    with pytest.raises(SimulationError):
        preset.measure()


def test_measure_fails_on_a_failed_run(monkeypatch):
    def run(*args, **kwargs):
        raise SimulationError("preset: ngspice exit 1")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError):
        preset.measure()


# verdict

def test_misses_take_only_points_beyond_10_mv_in_either_order():
    rows = [row("tt", 11.0), row("ss", -9.9)]
    for order in (rows, rows[::-1]):
        assert [r["corner"] for r in preset.misses(order)] == ["tt"]
    rows = [row("tt", 11.0), row("ff", -12.0)]
    for order in (rows, rows[::-1]):
        assert [r["corner"] for r in preset.misses(order)] == ["ff", "tt"]
    assert preset.offset_mv(row("tt", -12.0)) == pytest.approx(-12.0)


# table

def test_written_table_reads_back(tmp_path):
    path = tmp_path / "preset.csv"
    preset.write([row("ss", -0.5), row("tt", 2.0)], path)
    assert path.read_text().splitlines()[0] == preset.HEADER
    found = preset.typical(path)
    assert found["vpre_v"] == pytest.approx(0.277) and found["settle_ns"] == pytest.approx(10.0)


def test_committed_table_spans_the_corners_within_10_mv():
    rows = preset.read_table()
    assert preset.TABLE.read_text().splitlines()[0] == preset.HEADER
    points = {(r["corner"], r["temp_c"]) for r in rows}
    for name in preset.CORNERS:
        assert {(name, 0.0), (name, 105.0), (name, corners.corners()[name].temp)} <= points
    assert preset.misses(rows) == []


@pytest.mark.parametrize("case, match", [
    ("preset_table_not_generated.csv", "generated"),
    ("preset_table_old_header.csv", "header"),
    ("preset_table_short_row.csv", "line 3"),
    ("preset_table_garbled.csv", "line 3"),
    ("preset_table_no_tt.csv", "0 rows at tt"),
    ("preset_table_two_tt.csv", "2 rows at tt"),
])
def test_bad_table_fails(case, match):
    with pytest.raises(ValueError, match=match):
        preset.typical(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        preset.typical(tmp_path / "absent.csv")


def test_table_refuses_a_pinned_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(sys, "argv", ["preset", "--out", str(tmp_path / "preset.csv")])
    with pytest.raises(RuntimeError, match="SIGNOFF_CORNER"):
        preset.main()
    assert not (tmp_path / "preset.csv").exists()


# one op at tt

def test_op_at_tt_gives_the_divider_tap():
    vdd = corners.current().vdd
    found = preset.measure()
    assert found["vpre_v"] == pytest.approx(0.393 * vdd, abs=0.003)
    # rv1, rv2 and rv3 put the window at 3/14 and 8/14 of vdd
    assert found["window_mid_v"] == pytest.approx(11 / 28 * vdd, abs=0.0005)
    assert found["low_v"] == pytest.approx(0.15, abs=0.001) and found["high_v"] == pytest.approx(0.40, abs=0.001)
    assert 4e3 < found["series_ohm"] < 7e3
    # the committed table must come from the circuit as it stands
    assert found["vpre_v"] == pytest.approx(preset.typical()["vpre_v"], abs=2e-4)
    assert found["analysis_s"] > 0
