import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cpll import logic_ref, plant

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_cases  # noqa: E402

VCI = np.linspace(0.15, 0.40, 6)


def spread(middles):
    return plant.Tuning(VCI, {b: [m * (1 + 0.8 * (v - 0.275)) for v in VCI] for b, m in enumerate(middles)})


def test_ratio_of_splits_the_target():
    assert logic_ref.FRACTION_BITS == 20
    assert logic_cases.ratio_of(3.575e9) == (14, round(0.3 * 2**20))
    assert logic_cases.ratio_of(2.5e9) == (10, 0)
    # a fraction that rounds up to one carries into N
    assert logic_cases.ratio_of(250e6 * (15 - 1e-9)) == (15, 0)


def test_window_holds_its_edges_only():
    tuning = spread([2e9 * 1.2**b for b in range(8)])
    low, high = tuning.edges(2)
    assert logic_cases.window_holds(tuning, 2, low) and logic_cases.window_holds(tuning, 2, high)
    assert not logic_cases.window_holds(tuning, 2, low * 0.999)
    assert not logic_cases.window_holds(tuning, 2, high * 1.001)


def test_result_targets_on_spread_bands_decide_every_result():
    targets = logic_cases.result_targets(spread([2e9 * 1.15**b for b in range(8)]), 0.275)
    assert sorted(targets) == list(range(8))
    assert all(margin > 0 for _, margin in targets.values())
    frequencies = [targets[r][0] for r in range(8)]
    assert frequencies == sorted(frequencies)


def test_result_targets_follow_the_preset_voltage():
    # 100 mV lower the spread bands run 8% slower, and so do the targets that the counts decide, within the
    # spread of the most decided target inside each gap between bands
    tuning = spread([2e9 * 1.15**b for b in range(8)])
    middle, low = logic_cases.result_targets(tuning, 0.275), logic_cases.result_targets(tuning, 0.175)
    for result in range(1, 7):
        assert low[result][0] / middle[result][0] == pytest.approx(0.92, abs=0.025)


def test_result_targets_between_close_bands_have_no_margin():
    # bands 6 and 7 1% apart, under one count in 32
    middles = [2e9 * 1.15**b for b in range(7)]
    tuning = spread(middles + [middles[-1] * 1.01])
    targets = logic_cases.result_targets(tuning, 0.275)
    assert 6 not in targets or targets[6][1] <= 0
    assert targets[5][1] > 0


def harness_with(windows, bands, searched_cycle=100):
    trace = logic_cases.Trace(windows=windows, bands=bands, searched_cycle=searched_cycle)
    return SimpleNamespace(trace=trace)


def reference_windows(ring, integer, code):
    """Windows as the bench records them, with the exact per-cycle count in ring's frequency at the count
    ratio."""
    def measure(band, window):
        return int(window * ring[band] / logic_ref.COUNT_RATIO)
    band, _, trials = logic_ref.band_search(measure, integer, code)
    windows = [(b, w, c, ring[b] / logic_ref.COUNT_RATIO) for b, w, c in trials]
    return band, windows


RING = [10.0, 11.5, 13.0, 14.0, 14.6, 16.0, 17.5, 19.0]


def test_check_search_passes_the_reference_search():
    code = logic_ref.fraction_code(0.3)
    band, windows = reference_windows(RING, 14, code)
    problems = []
    found = logic_cases.check_search(harness_with(windows, [(0, 4), (50, band)]), 14, code, problems)
    assert problems == [] and found == (band, 3)


def test_check_search_catches_a_wrong_decision_and_a_bad_count():
    code = logic_ref.fraction_code(0.3)
    band, windows = reference_windows(RING, 14, code)
    # the second trial after a kept band 4 must be band 6, not band 2
    wrong = [windows[0], (6, 32, windows[1][2], windows[1][3])] + windows[2:]
    problems = []
    logic_cases.check_search(harness_with(wrong, [(0, band)]), 14, code, problems)
    assert any("reference counts band" in p for p in problems)

    miscounted = [(windows[0][0], 32, windows[0][2] + 2, windows[0][3])] + windows[1:]
    problems = []
    logic_cases.check_search(harness_with(miscounted, [(0, band)]), 14, code, problems)
    assert any("the plant gave" in p for p in problems)

    problems = []
    logic_cases.check_search(harness_with(windows, [(0, band ^ 1)]), 14, code, problems)
    assert any("ended in band" in p for p in problems)

    problems = []
    logic_cases.check_search(harness_with(windows[:-1], [(0, band)]), 14, code, problems)
    assert any("fewer windows" in p for p in problems)


# start-up sequence checks

REF = logic_cases.REF_PS


def test_window_settle_known_answer():
    change = 1000
    falls = [change + REF * x for x in (6.1, 7.5, 8.2, 9.0)]
    assert logic_cases.window_settle(falls, 2, change) == (pytest.approx(7.5), pytest.approx(8.2))
    # an opening one edge early reads one edge early
    assert logic_cases.window_settle(falls, 1, change) == (pytest.approx(6.1), pytest.approx(7.5))
    with pytest.raises(ValueError):
        logic_cases.window_settle(falls[::-1], 2, change)
    for counted in (0, 4):
        with pytest.raises(LookupError):
            logic_cases.window_settle(falls, counted, change)
    with pytest.raises(LookupError):
        logic_cases.window_settle(falls, 2, None)


def test_best_trim_is_nearest_the_target():
    def shift(code):
        return 0.45 * (30 + 2 * code) / 46
    assert logic_cases.best_trim(shift, 125 / 256) == 10
    assert logic_cases.best_trim(shift, 0.5) == 11
    assert logic_cases.best_trim(shift, 0.7) == 15
    assert logic_cases.best_trim(shift, 0.01) == 0


@pytest.mark.parametrize("gain, reached", [(plant.KICK_GAIN, True), (logic_cases.KICK_WEAK, False),
                                           (logic_cases.KICK_STRONG, False)])
def test_kick_gains_against_the_reset_target(gain, reached):
    # the plant's own gain must reach the target away from trim 8, so that a failed count shows in the trim
    def shift(code):
        return gain * (30 + 2 * code) / 46
    best = logic_cases.best_trim(shift, logic_ref.logic_kp_target())
    miss = abs(shift(best) / logic_ref.logic_kp_target() - 1)
    assert (miss < 0.125) == reached
    if reached:
        assert abs(best - logic_ref.MIDDLE_TRIM) > 1
    else:
        assert miss > 0.2


def test_cal_runs():
    assert logic_cases.cal_runs([0, 0, 1, 1, 1, 0]) == [(0, 2), (1, 3), (0, 1)]
    assert logic_cases.cal_runs([]) == []


def above_for(answers):
    def above(pump, code):
        weight = sum(w for k, w in enumerate((1, 2, 3, 5, 8, 13, 21, 34, 55, 89)) if code >> k & 1)
        return int(weight > answers[pump])
    return above


def calibration_trace(above, idle=5, after=6, high=6, low=2):
    """(cal, code_i, code_p) per cycle as the logic runs the successive approximation."""
    cycles = [(0, 0, 0)] * idle
    codes = {"i": 0, "p": 0}
    for leg in range(9, -1, -1):
        codes = {pump: code | 1 << leg for pump, code in codes.items()}
        cycles += [(0, codes["i"], codes["p"])] * low + [(1, codes["i"], codes["p"])] * high
        codes = {pump: code & ~(1 << leg) if above(pump, code) else code for pump, code in codes.items()}
    return cycles + [(0, codes["i"], codes["p"])] * after, (codes["i"], codes["p"])


def test_check_pump_calibration_passes_the_reference():
    above = above_for({"i": 88.9, "p": 144.4})
    cycles, final = calibration_trace(above)
    problems = []
    assert logic_cases.check_pump_calibration(logic_cases.Trace(cal_cycles=cycles), above, problems) == final
    assert problems == []


def test_check_pump_calibration_catches_swapped_pumps_and_timing():
    above = above_for({"i": 88.9, "p": 144.4})
    crossed, _ = calibration_trace(above_for({"i": 144.4, "p": 88.9}))
    problems = []
    logic_cases.check_pump_calibration(logic_cases.Trace(cal_cycles=crossed), above, problems)
    assert any("the reference" in problem for problem in problems)

    for changed in (dict(high=5), dict(low=3)):
        cycles, _ = calibration_trace(above, **changed)
        problems = []
        logic_cases.check_pump_calibration(logic_cases.Trace(cal_cycles=cycles), above, problems)
        assert problems

    problems = []
    cycles, _ = calibration_trace(above, after=0)
    assert logic_cases.check_pump_calibration(logic_cases.Trace(cal_cycles=cycles[:-3]), above, problems) is None
    assert problems


def sequence_harness(settles, control=logic_cases.ENABLES):
    above = above_for({"i": 88.9, "p": 144.4})
    cycles, _ = calibration_trace(above)
    release = logic_ref.release_cycles(override=bool(control & logic_cases.OVERRIDE))
    kick_windows = [(0, 90, 90 / 64, 3, 9)] if control & logic_cases.OVERRIDE else []
    trace = logic_cases.Trace(cal_cycles=cycles, settles=settles, release_cycle=release + 11,
                              kick_windows=kick_windows + [(1, 109, 109.4 / 64, 3, 9)])
    return SimpleNamespace(trace=trace, control=control, run_seen=10,
                           plant=SimpleNamespace(calibration_sign=lambda pump, code, _: above(pump, code)))


def test_sequence_problems_pass_a_good_start():
    settles = [("search", 7.4, 8.3, True), ("search", 51.0, 52.0, False), ("kick", 9.35, 10.28, False)]
    assert logic_cases.sequence_problems(sequence_harness(settles)) == []
    # the band override counts n0 in a window of its own
    assert logic_cases.sequence_problems(sequence_harness(settles, logic_cases.ENABLES | logic_cases.OVERRIDE)) == []


def test_sequence_problems_catch_the_kick_windows_of_the_other_mode():
    harness = sequence_harness([])
    harness.trace.kick_windows.insert(0, (0, 90, 90 / 64, 3, 9))
    assert any("kick windows [0, 1]" in problem for problem in logic_cases.sequence_problems(harness))
    harness = sequence_harness([], logic_cases.ENABLES | logic_cases.OVERRIDE)
    del harness.trace.kick_windows[0]
    assert any("kick windows [1]" in problem for problem in logic_cases.sequence_problems(harness))
    harness = sequence_harness([])
    harness.trace.kick_windows[0] = (0, 109, 109.4 / 64, 3, 9)
    assert any("kick windows [0]" in problem for problem in logic_cases.sequence_problems(harness))


def test_sequence_problems_count_a_band_step():
    # one step in track: a window without kick and one with it in the new band, released step_cycles later
    harness = sequence_harness([])
    trace = harness.trace
    trace.releases = [trace.release_cycle, 2000 + logic_ref.step_cycles()]
    trace.steps = [2000]
    trace.kick_windows += [(0, 100, 100 / 64, 4, 10), (1, 140, 140 / 64, 4, 10)]
    assert logic_cases.sequence_problems(harness) == []
    trace.releases[-1] += 1
    assert any("after the band step" in problem for problem in logic_cases.sequence_problems(harness))
    trace.releases[-1] -= 1
    del trace.kick_windows[-2]
    assert any("kick windows [1, 1]" in problem for problem in logic_cases.sequence_problems(harness))


def test_count_without_kick_takes_the_kept_bands_long_count():
    windows = [(4, 32, 46, None), (2, 32, 41, None), (3, 32, 44, None), (3, 64, 89, None), (4, 64, 93, None)]
    trace = logic_cases.Trace(windows=windows, kick_windows=[(1, 110, None, 3, 9)])
    assert logic_cases.count_without_kick(trace, 3) == 89
    assert logic_cases.count_without_kick(trace, 4) == 93
    # a short count is no n0, and no count at all gives none
    assert logic_cases.count_without_kick(trace, 2) is None
    assert logic_cases.count_without_kick(logic_cases.Trace(), 3) is None
    # a window without kick wins over the search
    trace.kick_windows.insert(0, (0, 88, None, 3, 9))
    assert logic_cases.count_without_kick(trace, 3) == 88


@pytest.mark.parametrize("settle", [("search", 4.2, 5.1, True), ("kick", 9.2, 10.1, True), ("kick", 7.0, 7.9, False)])
def test_sequence_problems_catch_a_window_off_its_settling(settle):
    problems = logic_cases.sequence_problems(sequence_harness([settle]))
    assert len(problems) == 1 and "window opened" in problems[0]


def test_sequence_problems_catch_the_release_time_and_the_overrides():
    harness = sequence_harness([])
    harness.trace.release_cycle += 1
    assert any("cpll.logic_ref gives" in problem for problem in logic_cases.sequence_problems(harness))
    harness = sequence_harness([], control=logic_cases.ENABLES | logic_cases.PUMP_OVERRIDE)
    assert any("pump calibration ran" in problem for problem in logic_cases.sequence_problems(harness))
    harness = sequence_harness([])
    harness.trace.kick_windows[0] = (1, 112, 109.4 / 64, 3, 9)
    assert any("the plant gave" in problem for problem in logic_cases.sequence_problems(harness))
    harness = sequence_harness([])
    harness.trace.release_cycle = None
    assert any("never released" in problem for problem in logic_cases.sequence_problems(harness))
