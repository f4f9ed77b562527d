import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cpll import logic_ref
from cpll.logic_ref import DivDomain, Settings, fraction_code

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic as logic_bench  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "cosim_tb.sv"
INCLUDE = f"-I{BENCH.parent}"
MODULES = ["delta_sigma", "requantizer", "dwa_pointer", "swap_lfsr", "div_domain", "cpll_cosim",
           "synchronizer", "reset_synchronizer", "edge_counter", "edge_position", "window_counter", "settle_timer",
           "band_search", "pump_calibration", "bandwidth_calibration", "lock_detector", "startup_sequencer",
           "control_registers", "cpll_ctrl"]
FAULT = ROOT / "signoff" / "faults" / "logic_comparators_crossed.patch"
FRACTIONS = [0.0013, 0.0627, 0.25, 0.25 + 2**-20, 0.3, 0.5 - 2**-20, 0.5, 0.99]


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
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", INCLUDE, "-o", "cosim_tb.vvp", "-s", "cosim_tb",
         str(BENCH), *map(str, RTL)], folder, "iverilog")
    return [tool("vvp"), "-n", str(folder / "cosim_tb.vvp")]


@pytest.fixture(scope="module")
def verilated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    run([tool("verilator"), "--binary", "--timing", "-j", "2", "-Wall", "-Wno-DECLFILENAME", INCLUDE,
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
                     rng.randrange(8), rng.randrange(16), rng.randrange(2), rng.randrange(2), rng.randrange(2),
                     rng.randrange(2), rng.randrange(1024), rng.randrange(1024), rng.randrange(2), rng.randrange(2)])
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
        sel_word, code_word, pump_word = text.split()
        if any(c in "xXzZ" for c in text):
            out.append(None)
            continue
        sel, code, pump = int(sel_word, 16), int(code_word, 16), int(pump_word, 16)
        out.append({"ratio": code >> 12, "swap": (code >> 11) & 1, "band": (code >> 8) & 7,
                    "trim": (code >> 4) & 15, "preset": (code >> 3) & 1, "hold": (code >> 2) & 1,
                    "cal": (code >> 1) & 1, "kick": code & 1, "pumptrim_i": pump >> 10, "pumptrim_p": pump & 0x3FF,
                    "sel": sel})
    assert int(lines) == len(rows) == len(out)
    return out, int(unknowns)


def compare(rows, got):
    expected = reference(rows)
    for m, (row, want, have) in enumerate(zip(rows, expected, got)):
        assert have is not None, f"unknown output at edge {m}"
        assert (have["ratio"], have["sel"], have["swap"]) == want, f"edge {m}: {have} against {want}"
        passed = [have[name] for name in ("band", "trim", "preset", "hold", "cal", "kick", "pumptrim_i", "pumptrim_p")]
        assert passed == row[6:14], f"edge {m}"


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
    # in reset the modulator stands one step past a lag of 0, so the first divide cycle is N + 1 at f = 0.3
    for m in (0, 1, 2, 20, 23):
        assert (got[m]["ratio"], got[m]["sel"], got[m]["swap"]) == (15, 0, 0)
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
    cells = [line for line in log.splitlines() if "$_DFF" in line or "$_SDFF" in line]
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


def test_reset_test_catches_pump_codes_without_reset(tmp_path):
    # 20 output bits and the same 20 bits at the pump trim register's address
    def edit(name, text):
        return text.replace("      {pumptrim_p, pumptrim_i} <= '0;\n", "", 1) if name == "control_registers.sv" else text
    sources = copy_rtl(tmp_path / "rtl", edit)
    assert "{pumptrim_p, pumptrim_i} <= '0;" not in (tmp_path / "rtl" / "control_registers.sv").read_text()
    assert logic_bench.reset_unknowns(tmp_path / "run", sources) == 40


def test_reset_test_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "FIGURE", logic_bench.re.compile(r"^absent = (\d+)$", logic_bench.re.M))
    with pytest.raises(logic_bench.BenchError, match="reset_unknowns"):
        logic_bench.reset_unknowns(tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.reset_unknowns(tmp_path)


SHORT_CASES = ["stuck_band0", "requantizer", "pump_calibration", "bandwidth_no_response", "settle_time"]


def test_bench_cases_pass(tmp_path):
    results = logic_bench.cases(tmp_path, only=SHORT_CASES)
    assert [case["name"] for case in results] == SHORT_CASES
    assert [case["problems"] for case in results] == [[]] * len(SHORT_CASES)
    assert "selections of all 32 units" in results[1]["detail"]
    assert "bwcal_fail 1" in results[3]["detail"]


# one-line slips in copies of the RTL, each with the case that must catch it
SLIPS = [
    # the first version's wait, which opened the count five cycles after the band switch
    pytest.param("band_search.sv", "SETTLE_WAIT = SWITCH_CYCLES + 2;", "SETTLE_WAIT = SWITCH_CYCLES - 1;",
                 "settle_time", "search window opened", id="early_count_window"),
    # the divider counts at ratio 10, so a target scaled to N leaves every band above it
    pytest.param("band_search.sv", "14'(COUNT_RATIO)", "14'(n_int)", "result5", "the reference",
                 id="search_at_the_integer_ratio"),
    # at 3.575 GHz the search keeps band 2, the lower of its pair, so the last long count is band 3's
    pytest.param("band_search.sv", "kept_count <= lower_distance <= distance ? lower_count : count;",
                 "kept_count <= count;", "settle_time", "the logic took n0", id="n0_from_the_last_count"),
    pytest.param("cpll_ctrl.sv", ".d({calsign_i, calsign_p})", ".d({calsign_p, calsign_i})", "pump_calibration",
                 "the reference", id="crossed_pump_comparators"),
    # only a ring that does not follow the kick fails, so the weak ring's best code passes though 25% low
    pytest.param("bandwidth_calibration.sv", "failed = no_response || error > target >> 3;", "failed = no_response;",
                 "bandwidth_too_weak", "bwcal_fail 0", id="bandwidth_verdict_without_its_reach"),    # the first reset's modulator, whose first box carried no units though its edge lagged by f
    pytest.param("delta_sigma.sv", "assign start_lag = enable ? 20'(-fraction) : 20'd0;", "assign start_lag = 20'd0;",
                 "first_box", "beyond one unit", id="first_box_without_its_lag"),
    # the preset left at the middle tap, which the step's count does not pick
    pytest.param("startup_sequencer.sv", "timer <= TIMER_BITS'(PRESET_CYCLES - 1);\n              tap <= tap_choice;",
                 "timer <= TIMER_BITS'(PRESET_CYCLES - 1);", "band_step", "released from tap",
                 id="preset_tap_not_taken"),
    # a band step that keeps the table's trim without a count
    pytest.param("startup_sequencer.sv", "((state == SEARCH && found) || (state == STEP && timer == '0))",
                 "(state == SEARCH && found)", "band_step", "bandwidth counts in bands", id="step_without_a_count"),
]


@pytest.mark.parametrize("name, old, new, case, problem", SLIPS)
def test_bench_catches_a_slip(tmp_path, name, old, new, case, problem):
    def edit(file, text):
        if file != name:
            return text
        assert text.count(old) == 1, f"{old} is not once in {name}"
        return text.replace(old, new)
    sources = copy_rtl(tmp_path / "rtl", edit)
    results = logic_bench.cases(tmp_path / "run", sources=sources, only=[case])
    assert any(problem in found for found in results[0]["problems"])


def test_bench_catches_crossed_comparators(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    sources = copy_rtl(tmp_path / "copy" / "rtl")
    run(["patch", "-p1", "-i", str(FAULT)], tmp_path / "copy", "patch")
    results = logic_bench.cases(tmp_path / "run", sources=sources, only=SHORT_CASES[:2])
    assert results[0]["problems"] and not results[1]["problems"]


def test_bench_with_a_garbled_table_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# generated\nband,vci_v,f_hz\n0,0.15,2e9\n")
    with pytest.raises(logic_bench.BenchError, match="no results"):
        logic_bench.cases(tmp_path, table=table, only=SHORT_CASES)


BANDWIDTH_BENCH = ROOT / "tests" / "rtl" / "bandwidth_tb.sv"


def bandwidth_rows(seed=3, count=250):
    """(n0, n1, c0, KP_TARGET) for the bandwidth calibration: the reach and tie cases of tests/test_logic_ref.py,
    a ring that does not follow the kick or slows, and random counts over the range of the ratio-10 count."""
    rows = [(100, 125, 8, 64), (100, 117, 8, 64), (100, 116, 8, 64), (100, 143, 8, 64), (100, 144, 8, 64),
            (100, 120, 3, 64), (100, 103, 8, 44), (100, 104, 8, 44), (100, 90, 8, 44), (0, 0, 8, 44),
            (141, 141 + 80, 15, 1023)]
    rng = random.Random(seed)
    for _ in range(count):
        n0 = rng.randrange(60, 150)
        rows.append((n0, n0 + rng.randrange(0, 90), rng.randrange(16), rng.randrange(20, 160)))
    return rows


def test_bandwidth_rule_matches_the_reference(tmp_path):
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", INCLUDE, "-o", "bandwidth_tb.vvp", "-s", "bandwidth_tb",
         str(BANDWIDTH_BENCH), *map(str, RTL)], tmp_path, "iverilog")
    # every row with n0 counted and with n0 given as the search's count
    rows = [(*row, given) for row in bandwidth_rows() for given in (0, 1)]
    stimulus, response = tmp_path / "stimulus.txt", tmp_path / "response.txt"
    stimulus.write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    out = run([tool("vvp"), "-n", str(tmp_path / "bandwidth_tb.vvp"), f"+stimulus={stimulus}", f"+response={response}"],
              tmp_path, "simulation")
    assert f"lines {len(rows)}" in out
    found = [tuple(int(word) for word in line.split()) for line in response.read_text().splitlines()]
    assert len(found) == len(rows)
    fails = 0
    for (n0, n1, c0, kp, _), (code, fail, low, high) in zip(rows, found):
        expected = logic_ref.bandwidth_trim(n1 - n0, n0, c0, kp / 256)
        assert (low, high) == (n0, n1)
        assert (code, bool(fail)) == expected, f"n0 {n0}, n1 {n1}, c0 {c0}, KP_TARGET {kp}"
        fails += fail
    # both verdicts occur among the random rows
    assert 0 < fails < len(rows)


SEARCH_BENCH = ROOT / "tests" / "rtl" / "search_tb.sv"


def even_rate(frequency):
    """Divider edges in 64 reference cycles at the count ratio, a multiple of 8 so that a 24-cycle window
    counts exactly 3/8 of it."""
    return 8 * round(8 * frequency / (logic_ref.COUNT_RATIO * 250e6))


def search_rows(seed=5, count=120):
    """(N, fraction, rate of each band) for the band search: both ends, a count equal to the target, the
    fastest band near 7 GHz, and random rings over 2 to 7 GHz with targets N.f from 10 to 17.99."""
    fastest = even_rate(7e9)
    rows = [(10, 0, [40, 48, 64, 72, 80, 88, 104, 112]),
            (17, fraction_code(0.99), [64, 72, 80, 88, 96, 104, 112, fastest]),
            (17, fraction_code(0.99), [88, 96, 112, 120, 136, 152, 168, fastest]),
            (10, 0, [72, 80, 88, 104, 120, 136, 160, fastest]),
            (17, fraction_code(0.99), [32, 40, 48, 64, 72, 80, 88, 104])]
    rng = random.Random(seed)
    for _ in range(count):
        frequencies = sorted(rng.uniform(2e9, 7e9) for _ in range(8))
        rows.append((rng.randrange(10, 18), rng.randrange(1 << 20), [even_rate(f) for f in frequencies]))
    return rows


def test_band_search_matches_the_reference(tmp_path):
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", INCLUDE, "-o", "search_tb.vvp", "-s", "search_tb",
         str(SEARCH_BENCH), *map(str, RTL)], tmp_path, "iverilog")
    rows = search_rows()
    assert max(max(rates) for _, _, rates in rows) == 176
    stimulus, response = tmp_path / "stimulus.txt", tmp_path / "response.txt"
    stimulus.write_text("".join(f"{n} {f} {' '.join(map(str, rates))}\n" for n, f, rates in rows))
    out = run([tool("vvp"), "-n", str(tmp_path / "search_tb.vvp"), f"+stimulus={stimulus}", f"+response={response}"],
              tmp_path, "simulation")
    assert f"lines {len(rows)}" in out
    found = [[int(word) for word in line.split()] for line in response.read_text().splitlines()]
    assert len(found) == len(rows)
    kept_bands = set()
    for (n, f, rates), (band, kept_count, *windows) in zip(rows, found):
        expected, _, trials = logic_ref.band_search(lambda b, window: rates[b] * window // 64, n, f)
        assert windows == [value for b, _, count in trials for value in (b, count)], f"N {n}, fraction {f}, {rates}"
        assert (band, kept_count) == (expected, rates[expected]), f"N {n}, fraction {f}, {rates}"
        kept_bands.add(band)
    # the fastest band counts 176 edges over 64 cycles and 66 over 24, and both ends are reached
    assert found[1] == [6, 112, 4, 36, 6, 42, 7, 66, 6, 112, 7, 176]
    assert found[3][:2] == [0, 72] and found[4][:2] == [7, 104]
    assert len(kept_bands) == 8
