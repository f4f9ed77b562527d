import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cpll.logic_ref import DivDomain, Settings, fraction_code

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic as logic_bench  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "cosim_tb.sv"
MODULES = ["delta_sigma", "requantizer", "dwa_pointer", "swap_lfsr", "div_domain", "cpll_cosim",
           "synchronizer", "reset_synchronizer", "edge_counter", "edge_position", "window_counter", "band_search",
           "lock_detector", "startup_sequencer", "control_registers", "cpll_ctrl"]
FAULT = ROOT / "signoff" / "faults" / "logic_comparators_crossed.patch"
FRACTIONS = [0.0013, 0.0627, 0.25 + 2**-20, 0.3, 0.5 - 2**-20, 0.5, 0.99]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, what):
    proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)
    if proc.returncode != 0:
        pytest.fail(f"{what} failed ({proc.returncode}):\n{proc.stdout[-3000:]}\n{proc.stderr[-3000:]}")
    return proc.stdout


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", "cosim_tb.vvp", "-s", "cosim_tb", str(BENCH),
         *map(str, RTL)], folder, "iverilog")
    return [tool("vvp"), "-n", str(folder / "cosim_tb.vvp")]


@pytest.fixture(scope="module")
def verilated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    run([tool("verilator"), "--binary", "--timing", "-j", "2", "-Wall", "-Wno-DECLFILENAME",
         "--Mdir", "obj", "--top-module", "cosim_tb", "-o", "cosim_tb", str(BENCH), *map(str, RTL)],
        folder, "verilator")
    return [str(folder / "obj" / "cosim_tb")]


def rows_for(integer, fraction, cycles, dsm=1, dwa=1, swap=1, reset_at=(), seed=1):
    rng = random.Random(seed)
    code = fraction_code(fraction)
    rows = []
    for m in range(cycles):
        rstb = 0 if m < 3 or m in reset_at else 1
        rows.append([rstb, integer, code, dsm, dwa, swap,
                     rng.randrange(8), rng.randrange(16), rng.randrange(2), rng.randrange(2)])
    return rows


def reference(rows):
    logic = DivDomain()
    out = []
    for rstb, integer, code, dsm, dwa, swap, *_ in rows:
        logic.settings = Settings(integer, code, bool(dsm), bool(dwa), bool(swap))
        if not rstb:
            logic.reset()
        out.append((logic.ratio, logic.sel, logic.swap))
        if rstb:
            logic.update()
    return out


def simulate(command, rows, folder):
    stimulus = folder / "stimulus.txt"
    response = folder / "response.txt"
    stimulus.write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    stdout = run([*command, f"+stimulus={stimulus}", f"+response={response}"], folder, "simulation")
    summary = [line for line in stdout.splitlines() if line.startswith("lines ")]
    if not summary:
        pytest.fail(f"no summary line in the simulation output:\n{stdout[-2000:]}")
    _, lines, _, unknowns = summary[-1].split()
    out = []
    for text in response.read_text().splitlines():
        sel_word, code_word = text.split()
        if any(c in "xXzZ" for c in text):
            out.append(None)
            continue
        sel, code = int(sel_word, 16), int(code_word, 16)
        out.append({"ratio": code >> 10, "swap": (code >> 9) & 1, "band": (code >> 6) & 7,
                    "trim": (code >> 2) & 15, "preset": (code >> 1) & 1, "hold": code & 1, "sel": sel})
    assert int(lines) == len(rows) == len(out)
    return out, int(unknowns)


def compare(rows, got):
    expected = reference(rows)
    for m, (row, want, have) in enumerate(zip(rows, expected, got)):
        assert have is not None, f"unknown output at edge {m}"
        assert (have["ratio"], have["sel"], have["swap"]) == want, f"edge {m}: {have} against {want}"
        assert [have["band"], have["trim"], have["preset"], have["hold"]] == row[6:], f"edge {m}"


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_icarus_matches_reference(icarus, tmp_path, fraction):
    rows = rows_for(14, fraction, 3000, reset_at=(1234,))
    got, unknowns = simulate(icarus, rows, tmp_path)
    assert unknowns == 0
    compare(rows, got)


@pytest.mark.parametrize("integer, fraction, dsm, dwa, swap", [
    (10, 0.0013, 1, 1, 1), (17, 0.99, 1, 1, 1), (14, 0.3, 1, 0, 1), (14, 0.3, 1, 1, 0), (12, 0.3, 0, 1, 1)])
def test_icarus_settings(icarus, tmp_path, integer, fraction, dsm, dwa, swap):
    rows = rows_for(integer, fraction, 1500, dsm, dwa, swap)
    got, _ = simulate(icarus, rows, tmp_path)
    compare(rows, got)


def test_icarus_all_units_at_small_fraction(icarus, tmp_path):
    rows = rows_for(14, 0.0013, 3000)
    got, _ = simulate(icarus, rows, tmp_path)
    compare(rows, got)
    assert sum(have["sel"] == 0xFFFFFFFF for have in got) > 30


def test_icarus_reset_leaves_no_unknown(icarus, tmp_path):
    rows = rows_for(14, 0.3, 60, reset_at=range(20, 24))
    got, unknowns = simulate(icarus, rows, tmp_path)
    assert unknowns == 0 and None not in got
    for m in (0, 1, 2, 20, 23):
        assert (got[m]["ratio"], got[m]["sel"], got[m]["swap"]) == (14, 0, 0)
    compare(rows, got)


def test_unknown_output_is_caught(icarus, tmp_path):
    rows = rows_for(14, 0.3, 20)
    for row in rows:
        row[0] = 1
    got, unknowns = simulate(icarus, rows, tmp_path)
    assert unknowns == len(rows) and None in got
    with pytest.raises(AssertionError, match="unknown output"):
        compare(rows, got)


@pytest.mark.parametrize("fraction", [0.0013, 0.25 + 2**-20, 0.5 - 2**-20])
def test_verilator_matches_reference(verilated, tmp_path, fraction):
    rows = rows_for(15, fraction, 3000, reset_at=(777,), seed=2)
    got, unknowns = simulate(verilated, rows, tmp_path)
    assert unknowns == 0
    compare(rows, got)


@pytest.mark.parametrize("top", MODULES)
def test_synthesis_without_latches(tmp_path, top):
    script = (f"read_slang --top {top} {' '.join(map(str, RTL))}; synth -top {top}; check -assert; "
              "select -assert-none t:$*latch* t:$_DLATCH* t:$_SR*; stat")
    log = run([tool("yosys"), "-p", script], tmp_path, f"yosys on {top}")
    cells = [line for line in log.splitlines() if "$_DFF" in line]
    assert cells, "no flip-flops in the netlist"


@pytest.mark.parametrize("top", ["cpll_cosim", "cpll_ctrl"])
def test_lint(tmp_path, top):
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, RTL)],
        tmp_path, "verilator lint")


# control logic

def copy_rtl(folder, edit=None):
    """The RTL in folder, with edit(name, text) applied to each file."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for path in RTL:
        text = path.read_text()
        if edit is not None:
            text = edit(path.name, text)
        (folder / path.name).write_text(text)
        paths.append(folder / path.name)
    return paths


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_bench.reset_unknowns(tmp_path) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    # the lock flag loses its reset: one output bit and its status bit stay x
    def edit(name, text):
        return text.replace("      lock <= 1'b0;\n      loss <= 1'b0;", "      loss <= 1'b0;", 1) \
            if name == "lock_detector.sv" else text
    sources = copy_rtl(tmp_path / "rtl", edit)
    assert "lock <= 1'b0;\n      loss" not in (tmp_path / "rtl" / "lock_detector.sv").read_text()
    assert logic_bench.reset_unknowns(tmp_path / "run", sources) == 2


def test_reset_test_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "FIGURE", logic_bench.re.compile(r"^absent = (\d+)$", logic_bench.re.M))
    with pytest.raises(logic_bench.BenchError, match="reset_unknowns"):
        logic_bench.reset_unknowns(tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.reset_unknowns(tmp_path)


SHORT_CASES = ["stuck_band0", "requantizer"]


def test_bench_cases_pass(tmp_path):
    results = logic_bench.cases(tmp_path, only=SHORT_CASES)
    assert [case["name"] for case in results] == ["stuck_band0", "requantizer"]
    assert [case["problems"] for case in results] == [[], []]
    assert "selections of all 32 units" in results[1]["detail"]


def test_bench_catches_crossed_comparators(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    sources = copy_rtl(tmp_path / "copy" / "rtl")
    run(["patch", "-p1", "-i", str(FAULT)], tmp_path / "copy", "patch")
    results = logic_bench.cases(tmp_path / "run", sources=sources, only=SHORT_CASES)
    assert results[0]["problems"] and not results[1]["problems"]


def test_bench_with_a_garbled_table_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# generated\nband,vci_v,f_hz\n0,0.15,2e9\n")
    with pytest.raises(logic_bench.BenchError, match="no results"):
        logic_bench.cases(tmp_path, table=table, only=SHORT_CASES)
