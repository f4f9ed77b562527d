import numpy as np
import pytest

from cpll import box_measure

PERIOD = 4e-9


def pulse_train(amplitudes, width=300e-12, start=1e-9, step=1e-12):
    """One rectangular current pulse a window, with 1 ps edges."""
    t = np.arange(0, PERIOD * len(amplitudes) + step / 2, step)
    i = np.zeros_like(t)
    for n, amplitude in enumerate(amplitudes):
        begin = n * PERIOD + start
        i += amplitude * np.clip((t - begin) / step, 0, 1) * np.clip((begin + width - t) / step + 1, 0, 1)
    return t, i


def test_cycle_charges_known_pulse_train():
    amplitudes = [2e-6, -1e-6, 0.5e-6]
    t, i = pulse_train(amplitudes)
    bounds = np.arange(len(amplitudes) + 1) * PERIOD
    bounds[-1] = t[-1]
    charges = box_measure.cycle_charges(t, i, bounds)
    assert np.allclose(charges, np.array(amplitudes) * 300e-12, rtol=5e-3, atol=0)


def test_spread_in_unit_boxes_either_order():
    unit = 1e-6 * 280e-12
    charges = np.array([10.0, 10.5, 10.25]) * unit
    assert box_measure.spread(charges, unit) == pytest.approx(0.5)
    assert box_measure.spread(charges[::-1], unit) == pytest.approx(0.5)
    assert box_measure.spread(charges, 2 * unit) == pytest.approx(0.25)


def test_unit_current_from_shifted_box():
    early = 5e-15
    late = early + 32 * 0.625e-6 * 300e-12
    assert box_measure.unit_current(late, early, 300e-12) == pytest.approx(0.625e-6)
    with pytest.raises(ValueError, match="swapped"):
        box_measure.unit_current(early, late, 300e-12)


def test_low_pulses_of_square_wave():
    t = np.arange(0, 8e-9, 1e-12)
    v = np.where((t % PERIOD > 1e-9) & (t % PERIOD < 1.65e-9), 0.0, 0.7)
    starts, widths = box_measure.low_pulses(t, v, 0.35)
    assert np.allclose(starts, [1e-9, 5e-9], atol=2e-12)
    assert np.allclose(widths, 650e-12, atol=2e-12)


def test_worst_picks_largest_in_both_orders():
    assert box_measure.worst({"bottom": 0.1, "top": 0.3}) == ("top", pytest.approx(0.3))
    assert box_measure.worst({"bottom": 0.3, "top": 0.1}) == ("bottom", pytest.approx(0.3))


@pytest.mark.parametrize("charges, unit", [([1.0], 1.0), ([1.0, np.nan], 1.0), ([1.0, 2.0], 0.0),
                                           ([1.0, 2.0], -1.0), ("garbled", 1.0), ([[1.0, 2.0]], 1.0)])
def test_spread_refuses_bad_input(charges, unit):
    with pytest.raises(ValueError):
        box_measure.spread(charges, unit)


def test_cycle_charges_refuses_bad_windows():
    t, i = pulse_train([1e-6, 1e-6])
    with pytest.raises(ValueError):
        box_measure.cycle_charges(t, i, [0.0])
    with pytest.raises(ValueError):
        box_measure.cycle_charges(t, i, [0.0, 4e-9, 2e-9])
    with pytest.raises(ValueError):
        box_measure.cycle_charges(t, i, [0.0, 4e-9, 12e-9])
    with pytest.raises(ValueError):
        box_measure.cycle_charges(t[:-1], i, [0.0, 4e-9])


def test_missing_pulses_and_figures_fail():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        box_measure.low_pulses(t, np.full_like(t, 0.7), 0.35)
    with pytest.raises(ValueError):
        box_measure.worst({})
    with pytest.raises(ValueError):
        box_measure.worst({"top": float("nan")})


def test_locked_charge_takes_ni_off_np():
    assert box_measure.locked_charge([6.0, 5.5], [9.0, 8.0]) == pytest.approx([-3.0, -2.5])
    assert box_measure.locked_charge([9.0, 8.0], [6.0, 5.5]) == pytest.approx([3.0, 2.5])
    with pytest.raises(ValueError):
        box_measure.locked_charge([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        box_measure.locked_charge([1.0, np.nan], [1.0, 2.0])


def test_quiet_charge_of_a_known_current():
    t = np.arange(0, 12e-9, 1e-12)
    i = np.where(t < 6e-9, 3e-9, -1e-9)
    charges = box_measure.quiet_charge(t, i, [1e-9, 7e-9], [3e-9, 10e-9], 2e-9, 200e-12)
    assert charges == pytest.approx([3e-9 * 4e-9, -1e-9 * 5e-9], rel=1e-3)
    assert box_measure.quiet_charge(t, i, [1e-9], [3e-9], 0.0, 200e-12) == pytest.approx([3e-9 * 2e-9], rel=1e-3)


def test_quiet_charge_counts_the_end_current_for_the_rest():
    t = np.arange(0, 6e-9, 1e-12)
    i = np.where(t < 2e-9, 5e-9, 1e-9)
    charge = box_measure.quiet_charge(t, i, [1e-9], [4e-9], 3e-9, 200e-12)[0]
    assert charge == pytest.approx(5e-9 * 1e-9 + 1e-9 * 2e-9 + 1e-9 * 3e-9, rel=1e-3)


def test_quiet_charge_swapped_or_missing_edges_fail():
    t = np.arange(0, 6e-9, 1e-12)
    i = np.full_like(t, 1e-9)
    with pytest.raises(ValueError, match="swapped"):
        box_measure.quiet_charge(t, i, [4e-9], [1e-9], 0.0, 200e-12)
    with pytest.raises(ValueError):
        box_measure.quiet_charge(t, i, [1e-9, 2e-9], [4e-9], 0.0, 200e-12)
    with pytest.raises(ValueError):
        box_measure.quiet_charge(t, i, [], [], 0.0, 200e-12)
    with pytest.raises(ValueError):
        box_measure.quiet_charge(t, i, [1e-9], [np.nan], 0.0, 200e-12)
    with pytest.raises(ValueError):
        box_measure.quiet_charge(t, i, [1e-9], [4e-9], -1e-9, 200e-12)
    with pytest.raises(ValueError):
        box_measure.quiet_charge(t, i, [1e-9], [8e-9], 0.0, 200e-12)


@pytest.mark.parametrize("values, expected", [([0.01, -0.03, 0.02], -0.03), ([0.02, -0.03, 0.01][::-1], -0.03),
                                              ([-0.01, 0.04], 0.04), ([0.04, -0.01], 0.04)])
def test_largest_magnitude_keeps_its_sign_in_both_orders(values, expected):
    assert box_measure.largest_magnitude(values) == pytest.approx(expected)


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(ValueError):
        box_measure.largest_magnitude([])
    with pytest.raises(ValueError):
        box_measure.largest_magnitude([0.01, np.nan])
