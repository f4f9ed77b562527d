from pathlib import Path

import numpy as np
import pytest

from cpll import measure, spice
from cpll.spice import SimulationError

CASES = Path(__file__).parent / "cases"
TSTOP = 400e-12
WRITE = "wrdata inverter.txt v(in) v(out)"


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", "tt")


def simulate(folder, case="spice_inverter.cir", control=f"tran 0.2p 400p 0 0.2p\n{WRITE}", tstop=TSTOP):
    body = (CASES / case).read_text()
    text = spice.deck(f"* {case}", body, control)
    return spice.run("case", text, folder, ["inverter.txt"], tstop=tstop)


# wrdata tables

def test_read_wrdata_known_table():
    table = spice.read_wrdata(CASES / "wrdata_table.txt")
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    assert np.allclose(table["time"], [0, 1e-12, 2e-12], rtol=0, atol=1e-24)
    assert np.allclose(table["v(out)"], [0.7, 0.35, 1e-3])
    assert np.allclose(table["i(vdd)"], [-1e-6, -25e-6, -1e-6])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", ["wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_extra_column.txt"])
def test_read_wrdata_empty_or_mislabelled(case):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / case)


@pytest.mark.parametrize("case", ["wrdata_ragged.txt", "wrdata_garbled.txt"])
def test_read_wrdata_garbled_rows(case):
    with pytest.raises((SimulationError, ValueError)):
        spice.read_wrdata(CASES / case)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "absent.txt")


# ngspice runs

def test_inverter_runs_and_switches(tmp_path):
    result = simulate(tmp_path)
    table = result.data["inverter.txt"]
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert result.points == table["time"].size > 1000
    assert table["time"][-1] == pytest.approx(TSTOP)
    assert table["v(out)"][0] > 0.65

    # input edges cross at 25 ps and 125 ps, the output follows inverted
    t = table["time"]
    falls = measure.crossings(t, table["v(out)"], 0.35, "fall")
    rises = measure.crossings(t, table["v(out)"], 0.35, "rise")
    assert np.all((falls[:2] - [25e-12, 225e-12] > 0) & (falls[:2] - [25e-12, 225e-12] < 20e-12))
    assert np.all((rises[:2] - [125e-12, 325e-12] > 0) & (rises[:2] - [125e-12, 325e-12] < 20e-12))


@pytest.mark.parametrize("case", ["spice_unclosed_brace.cir", "spice_dropped_line.cir", "spice_bad_value.cir"])
def test_syntax_error_fails(tmp_path, case):
    with pytest.raises(SimulationError):
        simulate(tmp_path, case)


def test_transient_interrupted_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, control=f"stop when time > 150p\ntran 0.2p 400p 0 0.2p\n{WRITE}")


def test_transient_short_of_tstop_fails(tmp_path):
    control = f"tran 0.2p 150p 0 0.2p\n{WRITE}"
    with pytest.raises(SimulationError, match="short of"):
        simulate(tmp_path, control=control)
    assert simulate(tmp_path, control=control, tstop=150e-12).points > 0


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        simulate(tmp_path, control="tran 0.2p 400p 0 0.2p\nwrdata other.txt v(out)")


def test_stale_output_is_not_read(tmp_path):
    (tmp_path / "inverter.txt").write_text((CASES / "wrdata_table.txt").read_text())
    with pytest.raises(SimulationError, match="not written"):
        simulate(tmp_path, control="tran 0.2p 400p 0 0.2p")


def test_set_params_replaces_only_the_named_knob():
    text = ".param band=0 vci=0.3\n.param ratio=14\nvvci vci 0 {vci}\n"
    out = spice.set_params(text, {"vci": 0.2751, "ratio": 17})
    assert ".param band=0 vci=0.2751\n" in out
    assert ".param ratio=17\n" in out
    assert "vvci vci 0 {vci}" in out


def test_set_params_fails_on_a_missing_knob():
    with pytest.raises(spice.SimulationError):
        spice.set_params(".param band=0\n", {"seed": 3})


def test_reached_reads_the_last_progress_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(" Reference value :  1.00000e-09 Reference value :  2.51250e-08\r\n")
    assert spice.reached(log) == pytest.approx(25.125e-9)
    log.write_text("no transient yet\n")
    assert spice.reached(log) is None
    assert spice.reached(tmp_path / "missing.log") is None


# operating point retried with other settings

def fake_attempts(monkeypatch, logs):
    """_attempt that fails with each of logs in turn in the run's log, then returns a result; the decks
    it was given are collected."""
    decks = []

    def attempt(name, text, folder, outputs, tstop, progress):
        decks.append(text)
        if len(decks) <= len(logs):
            (Path(folder) / f"{name}.log").write_text(logs[len(decks) - 1])
            raise SimulationError(f"{name}: 'Error' in the log")
        return spice.Result("ok", 2.0, 0, {})

    monkeypatch.setattr(spice, "_attempt", attempt)
    return decks


OP_FAILURE = "Error: The operating point could not be simulated successfully.\nTotal analysis time (seconds) = 3.5\n"


def settings_in(text):
    return [line for line in text.splitlines() if line.startswith("option gminfactor") or line == spice.KLU_LINE]


def test_failed_operating_point_runs_again_with_the_next_setting(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE, OP_FAILURE])
    text = spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op")
    result = spice.run("t", text, tmp_path)
    assert [settings_in(d) for d in decks] == [list(s) for s in spice.OP_SETTINGS[:3]]
    assert result.cpu_s == pytest.approx(9.0)
    assert (tmp_path / "t.try1.log").read_text() == OP_FAILURE


def test_every_setting_failing_fails(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * len(spice.OP_SETTINGS))
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path)
    assert len(decks) == len(spice.OP_SETTINGS)


def test_attempts_cap_the_settings_tried(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * 3)
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path, attempts=2)
    assert len(decks) == 2
    decks = fake_attempts(monkeypatch, [OP_FAILURE])
    assert spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path, attempts=2).cpu_s == \
        pytest.approx(5.5)


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, ["Error: no such vector v(x)\n"])
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path)
    assert len(decks) == 1


def test_a_noise_deck_is_never_retried_with_klu(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * len(spice.OP_SETTINGS))
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "noise v(a) V1 dec 10 1 1k"), tmp_path)
    assert decks and not any(spice.KLU_LINE in d.splitlines() for d in decks)
    assert len(decks) == 1 + sum(spice.KLU_LINE not in s for s in spice.OP_SETTINGS[1:])


def test_a_deck_without_the_settings_is_not_retried(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE])
    text = spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op").replace(spice.OPTRAN_LINE + "\n", "")
    with pytest.raises(SimulationError):
        spice.run("t", text, tmp_path)
    assert len(decks) == 1


def test_a_deck_can_start_from_another_setting(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE])
    text = spice.with_op_setting(spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), spice.OP_SETTINGS[-1])
    spice.run("t", text, tmp_path)
    assert [settings_in(d) for d in decks] == [list(spice.OP_SETTINGS[-1]), list(spice.OP_SETTINGS[0])]
    with pytest.raises(ValueError):
        spice.with_op_setting(text, ("option gminfactor=7",))
