import numpy as np
import pytest

from cpll import ring_measure

PERIOD = 200e-12


def phases(shifts_ps=None, cycles=6):
    """Rising edges of eight phases spaced by PERIOD/8, each moved by its own shift."""
    shifts = np.zeros(8) if shifts_ps is None else np.asarray(shifts_ps) * 1e-12
    base = np.arange(cycles) * PERIOD
    return [base + k * PERIOD / 8 + shifts[k] for k in range(8)]


def test_stage_errors_even_ring_is_zero():
    assert np.allclose(ring_measure.stage_errors_ps(phases(), PERIOD), 0, atol=1e-9)


def test_stage_errors_follow_one_late_phase():
    errors = ring_measure.stage_errors_ps(phases([0, 0, 0, 2.0, 0, 0, 0, 0]), PERIOD)
    expected = [0, 0, 2.0, -2.0, 0, 0, 0, 0]
    assert np.allclose(errors, expected, atol=1e-9)


def test_stage_errors_wrap_from_ph7_to_ph0():
    errors = ring_measure.stage_errors_ps(phases([0, 0, 0, 0, 0, 0, 0, 1.5]), PERIOD)
    assert errors[6] == pytest.approx(1.5)
    assert errors[7] == pytest.approx(-1.5)


def test_stage_errors_need_eight_phases():
    with pytest.raises(ValueError):
        ring_measure.stage_errors_ps(phases()[:7], PERIOD)
    with pytest.raises(ValueError):
        ring_measure.stage_errors_ps(phases(), -PERIOD)


def test_delays_take_the_next_output_edge():
    inputs = np.arange(5) * PERIOD
    outputs = inputs + 12e-12
    assert ring_measure.delays_ps(inputs, outputs) == pytest.approx(12.0)
    # an output edge before the first input is not the answer
    assert ring_measure.delays_ps(inputs, np.concatenate(([-50e-12], outputs))) == pytest.approx(12.0)


def test_delays_fail_without_a_following_edge():
    with pytest.raises(ValueError):
        ring_measure.delays_ps([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        ring_measure.delays_ps([1e-9, np.nan], [2e-9])


def test_sigma_within_seeds_removes_each_seed_mean():
    rows = [[10 + 1, 10 - 1], [-3 + 1, -3 - 1]]
    # deviations +-1 with one degree of freedom used per row
    assert ring_measure.sigma_within_seeds(rows) == pytest.approx(np.sqrt(4 / 2))
    assert ring_measure.sigma_within_seeds([[0, 0, 0], [0, 0, 0]]) == 0


def test_sigma_within_seeds_scales_with_the_spread():
    rng = np.random.default_rng(3)
    rows = rng.normal(0, 0.5, size=(400, 8))
    assert ring_measure.sigma_within_seeds(rows) == pytest.approx(0.5, rel=0.05)
    assert ring_measure.sigma_within_seeds(2 * rows) == pytest.approx(1.0, rel=0.05)


def test_sigma_within_seeds_rejects_bad_input():
    with pytest.raises(ValueError):
        ring_measure.sigma_within_seeds([1.0, 2.0])
    with pytest.raises(ValueError):
        ring_measure.sigma_within_seeds([[1.0, np.nan]])
    with pytest.raises(ValueError):
        ring_measure.sigma_within_seeds("garbled")


def test_vci_for_frequency_interpolates():
    vci = [0.15, 0.25, 0.35]
    freq = [3.0e9, 3.5e9, 4.5e9]
    assert ring_measure.vci_for_frequency(vci, freq, 3.25e9) == pytest.approx(0.20)
    assert ring_measure.vci_for_frequency(vci, freq, 4.0e9) == pytest.approx(0.30)


def test_vci_for_frequency_outside_the_band_is_none():
    vci = [0.15, 0.25, 0.35]
    freq = [3.0e9, 3.5e9, 4.5e9]
    assert ring_measure.vci_for_frequency(vci, freq, 2.9e9) is None
    assert ring_measure.vci_for_frequency(vci, freq, 4.6e9) is None


def test_vci_for_frequency_rejects_a_falling_curve():
    with pytest.raises(ValueError):
        ring_measure.vci_for_frequency([0.15, 0.25, 0.35], [4.5e9, 3.5e9, 3.0e9], 4e9)
    with pytest.raises(ValueError):
        ring_measure.vci_for_frequency([0.15, 0.25], [3e9, 3.5e9, 4e9], 3.2e9)


def test_drift_sign_and_scale():
    drift = ring_measure.drift_pct([2.0e9, 4.0e9], [2.2e9, 3.6e9], [2.1e9, 4.0e9])
    assert np.allclose(drift, [0.2 / 2.1 * 100, -10.0])


def test_drift_rejects_mismatched_lengths():
    with pytest.raises(ValueError):
        ring_measure.drift_pct([2e9], [2e9, 3e9], [2e9, 3e9])
    with pytest.raises(ValueError):
        ring_measure.drift_pct([2e9], [2e9], [0.0])


def test_worst_abs_keeps_the_sign_in_either_order():
    assert ring_measure.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert ring_measure.worst_abs([2.0, -3.0, 1.0][::-1]) == -3.0
    assert ring_measure.worst_abs([-1.0, 4.0]) == 4.0
    assert ring_measure.worst_abs([4.0, -1.0]) == 4.0
    with pytest.raises(ValueError):
        ring_measure.worst_abs([])


def test_span_pct_known_answer():
    assert np.allclose(ring_measure.span_pct([2.0e9, 4.0e9], [3.0e9, 5.0e9]), [50.0, 25.0])


def test_span_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        ring_measure.span_pct([2.0e9], [3.0e9, 4.0e9])
    with pytest.raises(ValueError):
        ring_measure.span_pct([0.0], [3.0e9])
    with pytest.raises(ValueError):
        ring_measure.span_pct([np.nan], [3.0e9])


def test_kvco_per_f_known_answer_and_sign():
    # e-fold over 0.25 V is 4 per volt
    assert ring_measure.kvco_per_f([0.15, 0.40], [2e9, 2e9 * np.e]) == pytest.approx(4.0)
    assert ring_measure.kvco_per_f([0.15, 0.40], [2e9 * np.e, 2e9]) == pytest.approx(-4.0)
    assert ring_measure.kvco_per_f([0.2, 0.3], [3e9, 3.3e9]) == pytest.approx(np.log(1.1) / 0.1)


def test_kvco_per_f_rejects_bad_input():
    with pytest.raises(ValueError):
        ring_measure.kvco_per_f([0.40, 0.15], [2e9, 3e9])
    with pytest.raises(ValueError):
        ring_measure.kvco_per_f([0.15, 0.40], [2e9])
    with pytest.raises(ValueError):
        ring_measure.kvco_per_f([0.15, 0.40], [0.0, 3e9])


def test_nearest_band_takes_the_nearer_middle_in_any_order():
    middles = {0: 2.5e9, 1: 3.0e9, 2: 3.6e9}
    assert ring_measure.nearest_band(middles, 2.7e9) == 0
    assert ring_measure.nearest_band(middles, 2.8e9) == 1
    assert ring_measure.nearest_band(dict(reversed(list(middles.items()))), 2.8e9) == 1
    assert ring_measure.nearest_band(middles, 5e9) == 2
    # a tie goes to the lower band whatever the order
    assert ring_measure.nearest_band({1: 3.0e9, 0: 2.0e9}, 2.5e9) == 0


def test_nearest_band_rejects_bad_input():
    with pytest.raises(ValueError):
        ring_measure.nearest_band({}, 3e9)
    with pytest.raises(ValueError):
        ring_measure.nearest_band({0: np.nan}, 3e9)


def bands(shift=1.0):
    """Two bands 2.0-3.0 and 2.6-3.6 GHz (overlap 40%), every frequency times shift."""
    return {0: [2.0e9 * shift, 2.5e9 * shift, 3.0e9 * shift], 1: [2.6e9 * shift, 3.1e9 * shift, 3.6e9 * shift]}


def test_temperature_misses_none_without_drift():
    assert ring_measure.temperature_misses(bands(), bands(), np.arange(21, 35) * 1e8) == []


def test_temperature_misses_catch_a_drift_in_either_direction():
    # 2.78 GHz is picked in band 0 (middle 2.5 GHz) at the first temperature, where 10% up leaves
    # band 0 at 2.2 to 3.3 GHz: held. 3.0 GHz picked in band 1 at 3.1 GHz: held. 2.1 GHz in band 0
    # falls below 2.2 GHz: a miss picked at the first temperature
    misses = ring_measure.temperature_misses(bands(), bands(1.1), [2.1e9, 2.78e9, 3.0e9])
    assert misses == [(2.1e9, 0, "first")]

    # the same drift the other way: 3.5 GHz picked in band 1 (middle 3.41 GHz) at the hot table
    # lies above band 1 at the cold one (3.6 GHz): held; 3.65 GHz is not
    misses = ring_measure.temperature_misses(bands(), bands(1.1), [3.5e9, 3.65e9])
    assert (3.65e9, 1, "second") in misses
    assert all(target != 3.5e9 for target, *_ in misses)

    # swapping the tables swaps the direction of each miss
    swapped = ring_measure.temperature_misses(bands(1.1), bands(), [2.1e9])
    assert swapped == [(2.1e9, 0, "second")]


def test_temperature_misses_reject_bad_tables():
    with pytest.raises(ValueError):
        ring_measure.temperature_misses({}, bands(), [3e9])
    with pytest.raises(ValueError):
        ring_measure.temperature_misses(bands(), {0: [2e9, 2.5e9, 3e9]}, [3e9])
    with pytest.raises(ValueError):
        ring_measure.temperature_misses({0: [2e9, 3e9]}, {0: [2e9, 3e9]}, [2.5e9])
    with pytest.raises(ValueError):
        ring_measure.temperature_misses({0: [3e9, 2.5e9, 2e9]}, {0: [2e9, 2.5e9, 3e9]}, [2.5e9])
    with pytest.raises(ValueError):
        ring_measure.temperature_misses(bands(), bands(), [np.nan])


def test_picked_bands_are_those_nearest_some_target():
    middles = {0: 2.5e9, 1: 3.1e9, 2: 3.7e9, 3: 4.3e9}
    assert ring_measure.picked_bands(middles, [2.6e9, 2.7e9]) == [0]
    assert ring_measure.picked_bands(middles, [3.5e9, 2.9e9]) == [1, 2]
    assert ring_measure.picked_bands(dict(reversed(list(middles.items()))), [3.5e9, 2.9e9]) == [1, 2]
    with pytest.raises(ValueError):
        ring_measure.picked_bands(middles, [])
    with pytest.raises(ValueError):
        ring_measure.picked_bands(middles, [np.nan])


def test_temperature_misses_need_window_ends_only_where_picked():
    # band 1 of the second table has no ends, and both tables pick band 0 for 2.1 and 2.78 GHz
    second = bands(1.1)
    second[1] = [None, second[1][1], None]
    assert ring_measure.temperature_misses(bands(), second, [2.1e9, 2.78e9]) == [(2.1e9, 0, "first")]

    # 3.0 GHz is picked in band 1 at the first temperature, whose ends the second table lacks
    with pytest.raises(ValueError):
        ring_measure.temperature_misses(bands(), second, [3.0e9])
    with pytest.raises(ValueError):
        ring_measure.temperature_misses(second, bands(), [3.0e9])


def test_temperature_misses_reject_a_garbled_end_or_middle():
    for row in ([np.nan, 3.1e9, 3.6e9], [2.6e9, None, 3.6e9], [2.6e9, 3.1e9, "top"], [3.2e9, 3.1e9, None]):
        table = bands()
        table[1] = row
        with pytest.raises(ValueError):
            ring_measure.temperature_misses(bands(), table, [2.5e9])


def ring_edges(period=PERIOD, cycles=6):
    return np.arange(cycles) * period


def test_width_periods_known_answer():
    width, ratio = ring_measure.width_periods([1e-9], [0.5e-9, 1e-9 + 300e-12, 2e-9], ring_edges())
    assert width == pytest.approx(300e-12)
    assert ratio == pytest.approx(1.5)


def test_width_periods_follow_the_ring_period():
    _, slow = ring_measure.width_periods([1e-9], [1.3e-9], ring_edges(2 * PERIOD))
    _, fast = ring_measure.width_periods([1e-9], [1.3e-9], ring_edges(PERIOD))
    assert fast == pytest.approx(2 * slow)


def test_width_periods_take_the_first_fall_after_up():
    # a fall of the output before up rises is the end of an earlier box
    _, ratio = ring_measure.width_periods([1e-9, 3e-9], [0.9e-9, 1.2e-9, 3.1e-9], ring_edges())
    assert ratio == pytest.approx(1.0)


def test_width_periods_fail_without_a_fall_after_up():
    with pytest.raises(ValueError):
        ring_measure.width_periods([1e-9], [0.5e-9], ring_edges())


def test_width_periods_reject_missing_or_garbled_edges():
    for up, down, ring in (([], [1.2e-9], ring_edges()), ([1e-9], [], ring_edges()), ([1e-9], [1.2e-9], [0.0]),
                           ([1e-9], [1.2e-9, np.nan], ring_edges()), (["up"], [1.2e-9], ring_edges()),
                           ([1e-9], [1.3e-9, 1.2e-9], ring_edges())):
        with pytest.raises(ValueError):
            ring_measure.width_periods(up, down, ring)
