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
    assert result.analysis_s == pytest.approx(9.0)
    assert (tmp_path / "t.try1.log").read_text() == OP_FAILURE


def test_every_setting_failing_fails(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * (2 * len(spice.OP_SETTINGS) + 1))
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path)
    assert len(decks) == 2 * len(spice.OP_SETTINGS)
    warm = decks[len(spice.OP_SETTINGS):]
    assert all(".temp 105" in d and "print all" in d for d in warm)
    assert [settings_in(d) for d in warm] == [list(s) for s in spice.OP_SETTINGS]


def test_a_hot_deck_has_no_warm_start(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * len(spice.OP_SETTINGS))
    text = spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op").replace(".temp 25", ".temp 105")
    with pytest.raises(SimulationError):
        spice.run("t", text, tmp_path)
    assert len(decks) == len(spice.OP_SETTINGS)


WARM_LOG = """state begin
a = 1.000000e+00
xdut.n1 = 2.500000e-01
n.xdut.m1#di = 3.0e-01
v1#branch = -1.0e-03
b = -5.0e-02
state end
Total analysis time (seconds) = 4.0
"""


def test_warm_start_sets_the_hot_state_as_nodesets(tmp_path, monkeypatch):
    decks = []

    def attempt(name, text, folder, outputs, tstop, progress):
        decks.append(text)
        if name.endswith("_warm"):
            return spice.Result(WARM_LOG, 4.0, 0, {})
        if len(decks) <= len(spice.OP_SETTINGS):
            (Path(folder) / f"{name}.log").write_text(OP_FAILURE)
            raise SimulationError(f"{name}: 'Error' in the log")
        return spice.Result("ok", 2.0, 0, {})

    monkeypatch.setattr(spice, "_attempt", attempt)
    text = spice.deck("t", "R1 a 0 1k\nV1 a 0 1\n.ic v(b)=0.1", "tran 1p 1n")
    result = spice.run("t", text, tmp_path)
    warm, final = decks[-2], decks[-1]
    assert ".temp 105" in warm and ".temp 25" not in warm and "\ntran " not in warm
    assert ".temp 25" in final and "tran 1p 1n" in final
    nodesets = [line for line in final.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(a)=1.000000e+00", ".nodeset v(xdut.n1)=2.500000e-01"]
    assert final.index(".nodeset") < final.index(".control")
    assert result.analysis_s == pytest.approx(3.5 * len(spice.OP_SETTINGS) + 4.0 + 2.0)


def test_warm_state_must_be_printed():
    with pytest.raises(SimulationError):
        spice.nodeset_from("Total analysis time (seconds) = 4.0\n", "")
    with pytest.raises(SimulationError):
        spice.nodeset_from("state begin\nv1#branch = 1e-3\nstate end\n", "")


def test_deck_temperature_is_the_last_temp_line():
    assert spice.deck_temperature(".temp 0\nR1 a 0 1\n.temp 105\n") == 105
    assert spice.deck_temperature("R1 a 0 1\n") is None

def test_attempts_cap_the_settings_tried(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * 3)
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path, attempts=2)
    assert len(decks) == 2
    decks = fake_attempts(monkeypatch, [OP_FAILURE])
    assert spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path, attempts=2).analysis_s == \
        pytest.approx(5.5)


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, ["Error: no such vector v(x)\n"])
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "op"), tmp_path)
    assert len(decks) == 1


def test_a_noise_deck_is_never_retried_with_klu(tmp_path, monkeypatch):
    decks = fake_attempts(monkeypatch, [OP_FAILURE] * (2 * len(spice.OP_SETTINGS)))
    with pytest.raises(SimulationError):
        spice.run("t", spice.deck("t", "R1 a 0 1k\nV1 a 0 1", "noise v(a) V1 dec 10 1 1k"), tmp_path)
    noise = [d for d in decks if "noise v(a)" in d]
    assert noise and not any(spice.KLU_LINE in d.splitlines() for d in noise)
    assert len(noise) == 1 + sum(spice.KLU_LINE not in s for s in spice.OP_SETTINGS[1:])
    # the warm operating point has no noise analysis, so it may take KLU
    assert len(decks) - len(noise) == len(spice.OP_SETTINGS)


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


# bench CPU time

def test_process_cpu_counts_a_waited_child_that_computes():
    import subprocess
    import sys
    before = spice.process_cpu_s()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    assert 0.3 < spice.process_cpu_s() - before < 1.5


def test_process_cpu_leaves_out_a_child_that_waits():
    import subprocess
    import sys
    before = spice.process_cpu_s()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    assert spice.process_cpu_s() - before < 0.3
