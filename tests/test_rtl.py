import random
import shutil
import subprocess
from pathlib import Path

import pytest

from cpll.logic_ref import DivDomain, Settings, fraction_code

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "cosim_tb.sv"
MODULES = ["delta_sigma", "requantizer", "dwa_pointer", "swap_lfsr", "div_domain", "cpll_cosim"]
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


def test_lint(tmp_path):
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "cpll_cosim", *map(str, RTL)],
        tmp_path, "verilator lint")
