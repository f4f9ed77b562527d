import re
from pathlib import Path

import numpy as np
import pytest

from cpll import design, logic_ref, loop_deck

VDD = 0.7
TREF = 1 / design.FREF
TVCO = TREF / design.LOOP_NF
EDGE = 10e-12


@pytest.fixture(scope="module")
def cycles(load_bench):
    return load_bench("cycles")


def pulses(t, rises, width):
    wave = np.zeros_like(t)
    for rise in rises:
        wave += np.clip((t - rise) / EDGE + 0.5, 0, 1) - np.clip((t - rise - width) / EDGE + 0.5, 0, 1)
    return VDD * wave


def level(t, times, values):
    """A logic level that takes values[m] from times[m] on."""
    index = np.searchsorted(times, t, side="right") - 1
    return VDD * np.asarray(values)[np.clip(index, 0, None)] * (index >= 0)


def open_loop_table(cycles, drop_clock=None, offset=3):
    """A ring at exactly N.f times the reference that no box corrects, the logic's sequence from divider
    edge offset, and the reference stepped as the bench steps it: every e(k) from the step on is d."""
    boxes = cycles.WARMUP + cycles.CYCLES + 1
    sequence = logic_ref.sequence(logic_ref.Settings(design.LOOP_N, design.LOOP_FRAC), boxes + offset + 8)
    ratios = sequence["ratio"][offset:]
    units = sequence["units"][offset:]
    lag0 = 20e-12
    first = 2.0e-9
    # Div1 edge m lags the ideal clock by the modulator's lag, which the units cancel
    div1 = first + lag0 + np.concatenate([[0], np.cumsum(ratios[:boxes + 3])]) * TVCO
    ideal = first + np.arange(div1.size) * TREF
    div1 += units[0] * TVCO / 32 - (div1[0] - ideal[0] - lag0)
    ref = first + np.arange(boxes + 2) * TREF + np.where(np.arange(boxes + 2) >= cycles.WARMUP, -cycles.STEP, 0.0)
    div0 = div1 - TVCO
    clock = div1[0] - 0.4 * TVCO + np.arange(-8, int(60e-9 / TVCO)) * TVCO
    if drop_clock is not None:
        clock = np.delete(clock, drop_clock)
    t = np.arange(0, ref[-1] + 1.5e-9, 1e-12)

    # the logic's outputs change after each Div1 edge, for the next Div0 edge
    change = np.concatenate([[0.0], div1[:-1] + TVCO / 2])
    table = {"time": t, "v(ref)": pulses(t, ref, TREF / 2), "v(div1)": pulses(t, div1, TVCO / 2),
             "v(xpll.xpfd.div0)": pulses(t, div0, TVCO / 2), "v(clk0)": pulses(t, clock, TVCO / 2),
             "v(xpll.upb)": VDD - pulses(t, ref, 430e-12),
             "v(swap)": level(t, change, sequence["swap"][offset:offset + change.size])}
    for bit in range(5):
        table[f"v(ratio{bit})"] = level(t, change, (ratios[:change.size] >> bit) & 1)
    for bit in range(32):
        table[f"v(sel{bit})"] = level(t, change, (sequence["sel"][offset:offset + change.size] >> np.uint64(bit)) & 1)
    return table, units[:boxes]


def fit_and_point():
    runs = [(0.270, 3.50e9, 20e-6, 0.250, 0.252), (0.282, 3.65e9, 21.2e-6, 0.254, 0.256)]
    point = dict(up_i=32 * 0.16e-6, up_p=32 * 0.56e-6, units_i=np.full(32, 0.16e-6), units_p=np.full(32, 0.56e-6),
                 irep=9e-6)
    return dict(band=2, vci=0.275, vnp=0.252, vnp_running=0.254, runs=runs, cpu=0.0), point


def figures_of(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_open_loop_keeps_the_step_and_counts_right(cycles, capsys):
    table, _ = open_loop_table(cycles)
    fit, point = fit_and_point()
    assert cycles.figures(table, VDD, fit, point, cycles.WARMUP + cycles.CYCLES + 1) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["miscounts"] == 0
    assert found["warmup_count_0"] == found["warmup_ratio_0"]
    assert abs(found["e0_minus_d_ps"]) < TVCO / 32 * 1e12
    assert found["residual_pct"] == pytest.approx(100, abs=4)
    assert found["e0_ps"] == pytest.approx(cycles.STEP * 1e12, abs=TVCO / 32 * 1e12)
    # the model corrects the step, which this ring does not
    assert found["agree_pct"] > 30


def test_a_dropped_clock_edge_is_a_miscount(cycles, capsys):
    table, _ = open_loop_table(cycles, drop_clock=60)
    fit, point = fit_and_point()
    cycles.figures(table, VDD, fit, point, cycles.WARMUP + cycles.CYCLES + 1)
    assert figures_of(capsys.readouterr().out)["miscounts"] == 1


def test_a_run_short_of_its_boxes_fails(cycles):
    table, _ = open_loop_table(cycles)
    fit, point = fit_and_point()
    short = {name: values[table["time"] < 30e-9] for name, values in table.items()}
    with pytest.raises(ValueError):
        cycles.figures(short, VDD, fit, point, cycles.WARMUP + cycles.CYCLES + 1)


def test_a_missing_logic_output_fails(cycles):
    table, _ = open_loop_table(cycles)
    fit, point = fit_and_point()
    del table["v(sel7)"]
    with pytest.raises(ValueError):
        cycles.figures(table, VDD, fit, point, cycles.WARMUP + cycles.CYCLES + 1)


def test_the_reference_source_steps_from_the_third_edge(cycles):
    line = cycles.reference_source(2e-9, 250e-12, 4)
    assert line.startswith("vrefsrc refsrc 0 pwl(")
    times = [float(x) for x in re.findall(r"(\S+) (?:0|\{vdd\})", line[line.index("(") + 1:])]
    rises = times[2::4]
    assert rises == pytest.approx([2e-9 + 10e-12, 6e-9 + 10e-12, 10.25e-9 + 10e-12, 14.25e-9 + 10e-12])


# the loop bench's comparison, on edges that the model itself makes

@pytest.fixture(scope="module")
def loop_bench(load_bench):
    return load_bench("loop")


def model_table(start_error, offset=2, cycles=36, flip=False):
    """A table whose boxes are the model's own, from the bench's fake measurements, started start_error
    from lock; with flip the phase error after the first box takes the other sign."""
    from cpll import edge, params, phase_step, spice
    fit, point = fit_and_point()
    text = spice.cells(["ring", "loop_filter"])
    loop, _ = phase_step.model_loop(fit["runs"], fit["vci"], point, 430e-12, 0.0,
                                    params.netlist_capacitor(text, "ring", "Cp", 1.0),
                                    params.netlist_capacitor(text, "loop_filter", "Ci", 1.0),
                                    design.LOOP_NF, design.FREF)
    sequence = logic_ref.sequence(logic_ref.Settings(design.LOOP_N, design.LOOP_FRAC), cycles + offset + 64)
    tail = {key: sequence[key][offset:] for key in ("ratio", "sel", "swap")}
    units0 = int(phase_step.popcount(tail["sel"][:1])[0])
    result = edge.run(loop, tail, cycles, samples=1, start_error=start_error + units0 / loop.fout / 32)
    ref = result["box_ref"][:cycles - 2]
    div1 = result["box_div1"][:cycles - 2]
    if flip:
        lock = edge.static_lag(loop) + result["box_units"][:cycles - 2] / loop.fout / 32
        error = div1 - ref - lock
        div1[1:] = ref[1:] + lock[1:] - error[1:]
    div0 = div1 - TVCO
    # the ring's edges, evenly spaced between Div1 edges, lead clk0 by 0.4 of a period
    counts = tail["ratio"][:div1.size - 1]
    clock = np.concatenate([start + np.arange(count) * (stop - start) / count
                            for start, stop, count in zip(div1[:-1], div1[1:], counts)])
    clock = np.concatenate([div1[0] - np.arange(8, 0, -1) * TVCO, clock, div1[-1] + np.arange(16) * TVCO])
    clock -= 0.4 * TVCO
    t = np.arange(0, ref[-1] + 2.5e-9, 1e-12)
    change = np.concatenate([[0.0], div1[:-1] + TVCO / 2])
    table = {"time": t, "v(ref)": pulses(t, ref, TREF / 2), "v(div1)": pulses(t, div1, TVCO / 2),
             "v(xpll.xpfd.div0)": pulses(t, div0, TVCO / 2), "v(clk0)": pulses(t, clock, TVCO / 2),
             "v(xpll.upb)": VDD - pulses(t, ref, 430e-12),
             "v(swap)": level(t, change, tail["swap"][:change.size])}
    for bit in range(5):
        table[f"v(ratio{bit})"] = level(t, change, (tail["ratio"][:change.size] >> bit) & 1)
    for bit in range(32):
        table[f"v(sel{bit})"] = level(t, change, (tail["sel"][:change.size] >> np.uint64(bit)) & 1)
    return table, ref[-1] + 2.5e-9


def test_the_model_agrees_with_its_own_edges(loop_bench, capsys):
    table, tstop = model_table(120e-12)
    fit, point = fit_and_point()
    found = loop_bench.agreement(table, VDD, tstop, fit, point)
    assert found["agree_cycles"] == 30
    assert found["agree_start_ps"] == pytest.approx(120, abs=12)
    assert found["agree_pct"] < 5


def test_a_response_of_the_wrong_sign_disagrees(loop_bench):
    fit, point = fit_and_point()
    table, tstop = model_table(120e-12, flip=True)
    assert loop_bench.agreement(table, VDD, tstop, fit, point)["agree_pct"] > 100


def test_the_comparison_needs_the_logic_outputs(loop_bench):
    fit, point = fit_and_point()
    table, tstop = model_table(120e-12)
    del table["v(swap)"]
    with pytest.raises(ValueError):
        loop_bench.agreement(table, VDD, tstop, fit, point)


# the held logic state

CASES = Path(__file__).resolve().parent / "cases"


def test_first_point_of_a_raw_file(cycles):
    found = cycles.first_point(CASES / "state_point.txt")
    assert found["xpll.xdiv.q3"] == pytest.approx(0.665)
    assert found["div1"] == pytest.approx(1e-6)
    assert "time" not in found and "i(vdd)" not in found
    with pytest.raises(ValueError):
        cycles.first_point(CASES / "state_point_short.txt")


def test_the_logic_state_leaves_the_analog_blocks_and_the_held_nodes_free(cycles):
    found = cycles.first_point(CASES / "state_point.txt")
    nodes = cycles.logic_nodes(found, {"div1": 0.0})
    assert sorted(nodes) == ["xpll.xdiv.q3"]
    assert sorted(cycles.logic_nodes(found, {})) == ["div1", "xpll.xdiv.q3"]


def test_held_logic_scales_with_vdd_and_fails_on_a_bad_table(cycles, tmp_path, monkeypatch):
    table = tmp_path / "state.csv"
    table.write_text("# generated by benches/cycles.py --write-logic-state at ss\nnode,share\n"
                     "xpll.xdiv.q3,1.000000\ndiv1,0.000010\nxpll.xring.vsr,0.5\n")
    monkeypatch.setattr(loop_deck, "LOGIC_STATE", table)
    lines = cycles.held_logic({"xpll.hi": 0.29}, 0.735)
    assert lines == ".ic v(div1)=7.35e-06 v(xpll.xdiv.q3)=0.735"
    table.write_text("node,share\nxpll.xdiv.q3,1.0\n")
    with pytest.raises(ValueError):
        cycles.held_logic({}, 0.735)
    table.write_text("# generated by benches/cycles.py --write-logic-state at ss\nnode,share\nxpll.xdiv.q3,high\n")
    with pytest.raises(ValueError):
        cycles.held_logic({}, 0.735)
