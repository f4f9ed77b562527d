import numpy as np
import pytest

from cpll import divider_measure, measure

PERIOD = 1 / 4.5e9
DELAY = 70e-12


def edge_train(ratios, start=5):
    """Clock edges and the divout rises of a divider that counts each ratio exactly."""
    starts = start + np.concatenate([[0], np.cumsum(ratios)])
    clock = np.arange(starts[-1] + 3) * PERIOD
    return clock, starts * PERIOD + DELAY


def changes_for(ratios, rises, offset=3):
    """Each ratio written offset periods into the cycle before the one that it governs."""
    times = rises[:len(ratios) - 1] + offset * PERIOD
    return times, list(ratios)


# known answers

def test_known_edge_train():
    ratios = [10, 11, 15, 16, 15, 16, 18, 10, 17]
    clock, rises = edge_train(ratios)
    times, codes = changes_for(ratios, rises)
    result = divider_measure.check(clock, rises, times, codes, PERIOD)
    assert result["cycles"] == len(ratios)
    assert result["miscounts"] == 0
    assert list(result["counts"]) == ratios
    assert list(result["expected"]) == ratios


def test_counts_from_waveforms():
    ratios = [10, 11, 16, 15]
    clock, rises = edge_train(ratios)
    t = np.arange(0, clock[-1] + PERIOD, 1e-12)
    ckd = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (t - 0.25e-12) / PERIOD))
    divout = np.zeros_like(t)
    for rise in rises:
        divout[(t >= rise) & (t < rise + 5 * PERIOD)] = 0.7
    counts = divider_measure.cycle_counts(measure.crossings(t, ckd, 0.35, "rise"),
                                          measure.crossings(t, divout, 0.35, "rise"))
    assert list(counts) == ratios


# failures that must be caught

@pytest.mark.parametrize("shift", [-1, 1])
def test_wrong_count_is_caught(shift):
    ratios = [15, 16, 15, 16, 15]
    clock, rises = edge_train(ratios)
    times, codes = changes_for(ratios, rises)
    rises[3:] += shift * PERIOD
    result = divider_measure.check(clock, rises, times, codes, PERIOD)
    assert result["miscounts"] == 1
    assert result["counts"][2] == 15 + shift


def test_short_then_long_cycle_is_two_miscounts():
    ratios = [16, 15, 16, 15]
    clock, rises = edge_train(ratios)
    times, codes = changes_for(ratios, rises)
    rises[2] -= PERIOD
    result = divider_measure.check(clock, rises, times, codes, PERIOD)
    assert result["miscounts"] == 2
    assert list(result["counts"]) == [16, 14, 17, 15]


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_change_at_a_boundary_is_a_miscount(offset):
    ratios = [12, 12, 12, 12]
    clock, rises = edge_train(ratios)
    times = [rises[2] + offset * PERIOD]
    result = divider_measure.check(clock, rises, times, [12, 12], PERIOD)
    assert result["outside_window"] == 1
    assert result["miscounts"] == 1


def test_ratio_in_force_follows_the_cycle_start():
    rises = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(divider_measure.ratios_in_force(rises, [1.5, 3.5], [10, 11, 12])) == [10, 11, 11, 12]
    assert list(divider_measure.ratios_in_force(rises, [0.5], [12, 18])) == [18, 18, 18, 18]


# swapped, missing or garbled inputs

def test_swapped_inputs_fail():
    clock, rises = edge_train([10, 11, 12])
    with pytest.raises(ValueError):
        divider_measure.cycle_counts(rises, clock)


@pytest.mark.parametrize("clock, rises", [
    (None, [1e-9, 2e-9]),
    (np.arange(100) * PERIOD, None),
    (np.arange(100) * PERIOD, []),
    (np.arange(100) * PERIOD, [5e-9]),
    (np.arange(10) * PERIOD, [1e-9, 5e-9]),
    (np.arange(100) * PERIOD, [2e-9, 1e-9]),
    (np.arange(100) * PERIOD, [1e-9, np.nan]),
])
def test_missing_or_garbled_edges_fail(clock, rises):
    with pytest.raises(ValueError):
        divider_measure.cycle_counts(clock, rises)


@pytest.mark.parametrize("times, codes", [([1.5], [10]), ([1.5], [10, 11, 12]), ([1.5], [10, 10.5]),
                                          ([2.5, 1.5], [10, 11, 12])])
def test_garbled_schedule_fails(times, codes):
    with pytest.raises(ValueError):
        divider_measure.ratios_in_force([1.0, 2.0, 3.0], times, codes)


# period change against a reference run

def test_period_change_known_answer():
    reference = edge_train([10, 11, 12, 13])[1]
    rises = reference.copy()
    rises[2:] += 3e-12
    expected = 3e-12 / (11 * PERIOD)
    assert divider_measure.period_change(rises, reference) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("changes", [(2e-12, 0, -5e-12, 0), (-5e-12, 0, 2e-12, 0)])
def test_period_change_picks_the_largest_either_sign(changes):
    reference = edge_train([12, 12, 12, 12])[1]
    rises = reference + np.concatenate([[0], np.cumsum(changes)])
    assert divider_measure.period_change(rises, reference) == pytest.approx(5e-12 / (12 * PERIOD), rel=1e-9)


def test_period_change_is_relative_to_the_reference():
    reference = np.array([0.0, 10.0, 20.0])
    rises = np.array([0.0, 12.0, 22.0])
    assert divider_measure.period_change(rises, reference) == pytest.approx(0.2)
    assert divider_measure.period_change(reference, rises) == pytest.approx(2 / 12)


@pytest.mark.parametrize("rises, reference", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    (None, [0.0, 1.0]),
    ([0.0, np.nan], [0.0, 1.0]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_period_change_fails_on_missing_or_garbled_edges(rises, reference):
    with pytest.raises(ValueError):
        divider_measure.period_change(rises, reference)
