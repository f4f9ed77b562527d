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
    # 100 mV lower the spread bands run 8% slower, and so do the targets that the counts decide
    tuning = spread([2e9 * 1.15**b for b in range(8)])
    middle, low = logic_cases.result_targets(tuning, 0.275), logic_cases.result_targets(tuning, 0.175)
    for result in range(1, 7):
        assert low[result][0] / middle[result][0] == pytest.approx(0.92, abs=0.015)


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
    """Windows as the bench records them, with the exact per-cycle count in ring's divided frequency."""
    def measure(band, window):
        return int(window * ring[band] / integer)
    band, _, trials = logic_ref.band_search(measure, integer, code)
    windows = [(b, w, c, ring[b] / integer) for b, w, c in trials]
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
