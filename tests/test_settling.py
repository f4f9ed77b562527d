import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cpll import settling

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RING = (ROOT / "circuits" / "ring.sp").read_text()
CPLL = (ROOT / "circuits" / "cpll.sp").read_text()


def elements(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "NnCcRr"]


# the ring's split

def test_the_control_part_and_the_core_hold_every_element_of_the_ring_once():
    control, core = settling.split_ring(RING)
    ring = elements(RING)
    kept = elements(control)
    assert sorted(kept + core) == sorted(ring)
    assert len(core) == 34 and "Ntail" in core and "Cvsr" in core
    assert not {"Ndiode", "Nrep", "Cp", "Nbase", "Ngmb"} & set(core)


def test_the_control_part_keeps_its_lines_as_they_are():
    control, _ = settling.split_ring(RING)
    ring_lines = set(RING.splitlines())
    for line in control.splitlines()[1:-2]:
        if line.strip():
            assert line in ring_lines, line
    assert not re.search(r"\b(vsr|ph\d)\b", "\n".join(control.splitlines()[1:-2]))


def test_the_core_instance_carries_its_parameters():
    control, _ = settling.split_ring(RING, dict(fcentre=3.5e9, slope=12.5))
    instance = control.splitlines()[-2]
    assert instance == "xcore np ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_core fcentre=3.5e+09 slope=12.5"
    assert control.splitlines()[0].split()[1] == "ring_settling"


def test_a_ring_without_its_tail_or_with_other_ports_fails():
    with pytest.raises(settling.StandInError):
        settling.split_ring((CASES / "ring_without_tail.sp").read_text())
    with pytest.raises(settling.StandInError):
        settling.split_ring(RING.replace(" irep ph0", " ph0", 1))
    with pytest.raises(settling.StandInError):
        settling.split_ring(CPLL)


def test_the_top_cell_swaps_the_ring_and_the_divider_only():
    top = settling.settling_top(CPLL, dict(delay=42e-12))
    assert top.splitlines()[0].split()[:2] == [".subckt", "cpll_settling"]
    assert re.search(r"^xring ni np .* vdd vss ring_settling$", top, re.MULTILINE)
    assert re.search(r"^xdiv ckd .* divout vdd vss divider_behavioural delay=4.2e-11$", top, re.MULTILINE)
    joined = CPLL.replace("\n+", " ")
    original = [line for line in joined.splitlines() if not line.startswith(("xring", "xdiv", ".subckt", ".ends"))]
    kept = top.splitlines()
    assert all(line in kept for line in original)


def test_a_top_cell_without_one_divider_fails():
    with pytest.raises(settling.StandInError):
        settling.settling_top(re.sub(r"^xdiv .*$", "", CPLL, flags=re.MULTILINE))
    twice = re.sub(r"^(xdiv .*)$", r"\1\n\1", CPLL, flags=re.MULTILINE)
    with pytest.raises(settling.StandInError):
        settling.settling_top(twice)


def test_the_settling_deck_is_the_loop_deck_around_its_own_top_cell():
    loop = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    deck = (ROOT / "benches" / "settling.sp").read_text().splitlines()
    assert len(loop) == len(deck)
    differ = [(a, b) for a, b in zip(loop[1:], deck[1:]) if a != b]
    assert differ == [(loop[20], loop[20].replace(" cpll", " cpll_settling"))]


# the ring's fit

VNP = np.array([0.2367, 0.2417, 0.2467, 0.2517, 0.2567])


def law(vnp, fcentre=3.575e9, slope=11.0, curve=-40.0, centre=0.2467):
    x = np.asarray(vnp) - centre
    return fcentre * np.exp(slope * x + curve * x ** 2)


def test_the_fit_finds_a_known_law():
    fit = settling.fit_frequency(VNP, law(VNP))
    assert fit["vcentre"] == pytest.approx(0.2467)
    assert fit["fcentre"] == pytest.approx(3.575e9, rel=1e-9)
    assert fit["slope"] == pytest.approx(11.0, rel=1e-6)
    assert fit["curve"] == pytest.approx(-40.0, rel=1e-4)
    assert fit["error_ppm"] < 1e-3
    steeper = settling.fit_frequency(VNP, law(VNP, slope=22.0))
    assert steeper["slope"] == pytest.approx(2 * fit["slope"], rel=1e-6)
    assert settling.fitted_frequency(fit, 0.2567) == pytest.approx(law(0.2567), rel=1e-6)


def test_the_fit_error_is_the_worst_point_in_either_order():
    freq = law(VNP)
    first, second = freq.copy(), freq.copy()
    first[1] *= 1 + 400e-6
    first[3] *= 1 + 100e-6
    second[1] *= 1 + 100e-6
    second[3] *= 1 + 400e-6
    a = settling.fit_frequency(VNP, first)["error_ppm"]
    b = settling.fit_frequency(VNP, second)["error_ppm"]
    assert a == pytest.approx(b, rel=1e-6)
    assert 100 < a < 400
    reversed_order = settling.fit_frequency(VNP[::-1], first[::-1])
    assert reversed_order["error_ppm"] == pytest.approx(a, rel=1e-9)
    assert reversed_order["vcentre"] == pytest.approx(0.2467)


def test_a_falling_short_or_garbled_curve_fails():
    with pytest.raises(settling.StandInError):
        settling.fit_frequency(VNP, law(VNP)[::-1])
    with pytest.raises(ValueError):
        settling.fit_frequency(VNP[:2], law(VNP[:2]))
    garbled = law(VNP)
    garbled[2] = np.nan
    with pytest.raises(ValueError):
        settling.fit_frequency(VNP, garbled)
    with pytest.raises(settling.StandInError):
        settling.fit_frequency(np.array([0.24, 0.24, 0.25]), law(np.array([0.24, 0.241, 0.25])))


def phase_wave(low=0.12, high=0.66, sharp=1.8, freq=3.5e9, cycles=12, points=400):
    t = np.arange(cycles * points) / (points * freq)
    v = low + (high - low) * 0.5 * (1 + np.tanh(sharp * np.sin(2 * np.pi * freq * t + 0.3)))
    return t, v


def test_the_phase_shape_of_a_known_wave():
    t, v = phase_wave()
    low, high, sharp = settling.phase_shape(t, v, 3.5e9)
    assert low == pytest.approx(0.12, abs=2e-3)
    assert high == pytest.approx(0.66, abs=2e-3)
    assert sharp == pytest.approx(1.8, rel=0.01)
    _, _, twice = settling.phase_shape(*phase_wave(sharp=3.6), 3.5e9)
    assert twice == pytest.approx(2 * sharp, rel=0.02)


def test_a_flat_or_garbled_phase_fails():
    t, v = phase_wave(cycles=2)
    with pytest.raises(settling.StandInError):
        settling.phase_shape(t[:300], v[:300], 3.5e9)
    t, v = phase_wave()
    with pytest.raises(ValueError):
        settling.phase_shape(t, v[:-1], 3.5e9)
    with pytest.raises(settling.StandInError):
        settling.phase_shape(t, v, -1.0)
    with pytest.raises(settling.StandInError):
        settling.phase_shape(t, v, 3.5e10)


def test_the_mean_over_whole_cycles():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.25 + 0.01 * np.sin(2 * np.pi * 1e9 * t)
    edges = np.arange(1, 9) * 1e-9
    assert settling.mean_over_cycles(t, v, edges) == pytest.approx(0.25, abs=1e-6)
    assert settling.mean_over_cycles(t, 2 * v, edges) == pytest.approx(0.5, abs=2e-6)
    with pytest.raises(ValueError):
        settling.mean_over_cycles(t, v, edges[:1])


# the divider's fit

def test_the_divider_delay_of_known_edges():
    clock = np.arange(60) * 280e-12
    rises = clock[[5, 19, 34, 48]] + 47e-12
    assert settling.divider_delay(clock, rises) == pytest.approx(47e-12, abs=1e-16)
    assert settling.divider_delay(clock, clock[[5, 19]] + 94e-12) == pytest.approx(94e-12, abs=1e-16)
    with pytest.raises(settling.StandInError):
        settling.divider_delay(clock + 2e-9, rises)
    with pytest.raises(ValueError):
        settling.divider_delay(clock, rises[::-1])


def walk(table, ratios):
    """Edges between divout rises and edges held high, from the d_state rows, with ratios[k] in force at the
    k-th edge."""
    rows, state = {}, None
    for line in table.splitlines():
        words = line.split()
        if words[-2] != "->":
            raise ValueError(line)
        if len(words) == 9:
            state, output = int(words[0]), words[1]
            rows[state] = dict(output=output, next={})
        rows[state]["next"][int("".join(words[-7:-2]), 2)] = int(words[-1])
    state, levels = 0, []
    for ratio in ratios:
        state = rows[state]["next"][ratio]
        levels.append(rows[state]["output"] == "0s")
    levels = np.array(levels)
    rises = np.flatnonzero(levels[1:] & ~levels[:-1]) + 1
    highs = [int(np.argmin(levels[rise:])) for rise in rises[:-1]]
    return rises, np.diff(rises), highs


def test_the_divider_table_counts_each_ratio():
    table = settling.divider_table()
    rises, counts, highs = walk(table, [14] * 60)
    assert rises[0] == 7
    assert set(counts.tolist()) == {14} and set(highs) == {6}
    sequence = [14] * 8 + [15, 15, 11, 11, 18, 18, 10, 10] * 10
    rises, counts, highs = walk(table, [sequence[min(k, len(sequence) - 1)] for k in range(200)])
    assert counts.sum() == rises[-1] - rises[0]
    assert set(counts.tolist()) <= {10, 11, 14, 15, 18}
    for rise, count, high in zip(rises, counts, highs):
        assert high == 4 + count % 4


def test_the_divider_table_takes_the_ratio_at_the_end_of_each_cycle():
    table = settling.divider_table()
    ratios = [14] * 200
    rises, _, _ = walk(table, ratios)
    changed = list(ratios)
    for k in range(rises[2] - 1, 200):
        changed[k] = 17
    _, counts, _ = walk(table, changed)
    assert counts.tolist()[:2] == [14, 14] and set(counts.tolist()[2:]) == {17}
    _, low, _ = walk(table, [14] * 20 + [3] * 180)
    _, top, _ = walk(table, [14] * 20 + [31] * 180)
    assert set(low.tolist()[2:]) == {10} and set(top.tolist()[2:]) == {18}


def test_a_count_outside_the_table_fails():
    with pytest.raises(settling.StandInError):
        settling.state_number(19, 0)
    with pytest.raises(settling.StandInError):
        settling.state_number(14, 14)


def test_the_stand_in_holds_divout_high_as_the_divider_does():
    assert settling.stand_in_high([14, 15, 14, 10, 17]).tolist() == [6, 7, 6, 6, 5]


def test_the_bench_does_nothing_at_tt(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(CPLL_CORNER="tt", SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT / "model"))
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "settling.py")], env=env, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert "whole transistor loop runs at tt" in proc.stdout
    assert re.search(r"^settling_cpu_s = [0-9.]+$", proc.stdout, re.MULTILINE)
    assert "settle_ns" not in proc.stdout
    assert not any(tmp_path.iterdir())
