import numpy as np
import pytest
from scipy.optimize import brentq

from cpll import linear

FREF = 250e6


def test_proportional_loop_crosses_at_kp_fref_over_two_pi():
    got = linear.margins(0.3, 0.0, 0.0, 1e15)
    assert got["fc"] == pytest.approx(0.3 * FREF / (2 * np.pi), rel=1e-6)
    assert got["pm"] == pytest.approx(90.0, abs=1e-6)
    assert got["fz"] == 0


def test_delay_and_pole_take_their_phase():
    plain = linear.margins(0.3, 0.0, 2e-9, 1e15)
    assert plain["pm"] == pytest.approx(90 - 360 * plain["fc"] * 2e-9, abs=1e-6)
    pole = linear.margins(0.3, 0.0, 0.0, 60e6)
    assert pole["pm"] == pytest.approx(90 - np.degrees(np.arctan(pole["fc"] / 60e6)), abs=1e-6)


def test_zero_at_ki_over_kp_and_its_phase_lead():
    got = linear.margins(0.3, 0.3 ** 2 / 4, 0.0, 1e15)
    assert got["fz"] == pytest.approx(0.3 * FREF / (2 * np.pi) / 4, rel=1e-9)
    assert got["pm"] == pytest.approx(np.degrees(np.arctan(got["fc"] / got["fz"])), abs=1e-6)
    assert got["fc"] > 0.3 * FREF / (2 * np.pi)


def test_bad_gains_fail():
    with pytest.raises(ValueError):
        linear.margins(0.0, 0.01, 2e-9, 60e6)
    with pytest.raises(ValueError):
        linear.margins(0.3, -0.01, 2e-9, 60e6)


from cpll import params  # noqa: E402


def measured_loop(**changes):
    units = np.full(32, 0.6e-6)
    values = dict(ratio=14.0, kicco=0.6 * 3.5e9 / 45e-6, kvco=8.7e9, tau=1e-9, ci=1.8e-12, up_i=32 * 0.18e-6,
                  up_p=32 * 0.6e-6, units_i=np.full(32, 0.18e-6), units_p=units, width=600e-12)
    values.update(changes)
    return params.Loop(**values)


def test_transfer_function_matches_the_margin_form():
    loop = measured_loop()
    kp, ki, fp = linear.gains(loop)
    f = np.array([1e6, 12e6, 80e6])
    assert np.allclose(linear.loop_gain(loop, f), linear.open_loop(f, kp, ki, loop.delay, fp), rtol=1e-9)
    assert kp == pytest.approx(loop.kicco * 32 * 0.6e-6 / (14 * FREF))
    assert fp == pytest.approx(1 / (2 * np.pi * 1e-9))


def test_first_order_loop_is_3_db_down_at_its_crossover():
    # no integral path, no delay and a far pole: H = wc / (s + wc)
    loop = measured_loop(kvco=1e-3, tau=1e-15, delay=0.0)
    kp, _, _ = linear.gains(loop)
    assert linear.bandwidth(loop) == pytest.approx(kp * FREF / (2 * np.pi), rel=1e-4)


def test_delay_raises_the_peak_and_the_bandwidth_and_lowers_the_margin():
    plain = measured_loop(delay=0.0)
    late = measured_loop()
    assert linear.bandwidth(late) > linear.bandwidth(plain)
    assert linear.phase_margin(late)["pm"] < linear.phase_margin(plain)["pm"]
    assert late.delay == pytest.approx(2e-9)


def test_loop_with_a_bad_part_fails():
    with pytest.raises(ValueError):
        measured_loop(units_p=np.full(31, 0.6e-6))
    with pytest.raises(ValueError):
        measured_loop(ci=-1e-12)
    with pytest.raises(ValueError):
        measured_loop(units_i=np.full(32, np.nan))


# slowest closed-loop mode

def test_second_order_loop_has_its_slow_root():
    # L = K (s + wz) / s^2 closes on s^2 + K s + K wz, whose slow root is K (1 - sqrt(1 - 4 wz / K)) / 2
    gain, zero = 5e8, 1e8
    root = gain * (1 - np.sqrt(1 - 4 * zero / gain)) / 2
    assert linear.slowest_mode([gain, gain * zero], [1, 0, 0], 0.0) == pytest.approx(1 / root, rel=1e-9)
    assert linear.slowest_mode([gain, gain * zero], [1, 0, 0], 0.0) == pytest.approx(1 / 1.382e8, rel=1e-3)


def test_first_order_loop_with_delay_has_its_exact_root():
    # s + K exp(-s td) = 0 has the real root -a with a = K exp(a td)
    gain, delay = 1e8, 2e-9
    exact = brentq(lambda a: a - gain * np.exp(a * delay), 0, 2 * gain)
    got = linear.slowest_mode([gain], [1, 0], delay)
    assert got == pytest.approx(1 / exact, rel=1e-6)
    assert got < 1 / gain


def test_measured_loop_slow_mode_follows_its_zero():
    # far pole and no delay: kp fref (s + wz) / s^2 with wz = ki fref / kp. As measured the roots are a
    # complex pair at -K / 2, and with Ci four times larger they are real
    loop = measured_loop(tau=1e-15, delay=0.0)
    kp, ki, _ = linear.gains(loop)
    gain, zero = kp * FREF, ki * FREF / kp
    assert 4 * zero > gain
    assert linear.slow_mode(loop) == pytest.approx(2 / gain, rel=1e-6)
    zero /= 4
    root = gain * (1 - np.sqrt(1 - 4 * zero / gain)) / 2
    assert linear.slow_mode(measured_loop(tau=1e-15, delay=0.0, ci=7.2e-12)) == pytest.approx(1 / root, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slow_mode_in_both_orders(order):
    rows = [dict(band=1, slow=30e-9), dict(band=2, slow=52e-9), dict(band=3, slow=41e-9)]
    assert linear.worst_slow_mode(rows[::order])["band"] == 2


@pytest.mark.parametrize("rows", [[], [dict(slow=np.nan)], [dict(slow=-1e-9)], [dict(band=1)]])
def test_worst_slow_mode_of_missing_or_garbled_rows_fails(rows):
    with pytest.raises((ValueError, KeyError)):
        linear.worst_slow_mode(rows)


@pytest.mark.parametrize("numerator, denominator, delay", [
    ([np.nan, 1.0], [1, 0, 0], 0.0),
    ([], [1, 0, 0], 0.0),
    ([1.0, 0.0, 0.0], [1, 0, 0], 0.0),
    ([1.0], [1, 0], -1e-9),
    ([4e9], [1, 0], 2e-9),
    ([-1.0], [1, 0], 0.0),
])
def test_garbled_or_unstable_loop_has_no_slow_mode(numerator, denominator, delay):
    with pytest.raises(ValueError):
        linear.slowest_mode(numerator, denominator, delay)
