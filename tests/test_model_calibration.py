import numpy as np
import pytest

from cpll import calibration_model as calibration
from cpll import logic_ref


def test_code_weights_are_the_fibonacci_legs():
    assert calibration.code_weight(0) == 0
    assert calibration.code_weight(512) == 89
    assert calibration.code_weight(0b101) == 1 + 3
    assert calibration.code_weight(calibration.CODE_FULL) == calibration.SPAN == 231


@pytest.mark.parametrize("code", [-1, 1024, 1.5])
def test_a_code_outside_ten_bits_fails(code):
    with pytest.raises(calibration.CalibrationError):
        calibration.code_weight(code)


def test_search_ends_on_the_largest_weight_under_a_ratio_of_one():
    # 0.8 (1 + 0.005 w) stays at or under 1 up to w = 50, legs 7, 5 and 2 (34 + 13 + 3)
    code, ratio, bracketed = calibration.calibrate(0.8, 0.005)
    assert code == 128 + 32 + 4 and bracketed
    # in operation the half leg is on, so the ratio sits half an LSB above the threshold
    assert ratio == pytest.approx(0.8 * (1 + 0.005 * 50.5))


def test_the_comparator_offset_moves_the_threshold():
    # at 1.01 the search goes on to w = 52 (34 + 13 + 5)
    code, ratio, _ = calibration.calibrate(0.8, 0.005, offset=0.01)
    assert code == 128 + 32 + 8
    assert ratio == pytest.approx(0.8 * (1 + 0.005 * 52.5))


@pytest.mark.parametrize("low, high", [(0.7, 0.9), (0.9, 0.7)])
def test_unequal_ratios_in_both_orders_end_within_one_lsb(low, high):
    found = {raw: calibration.calibrate(raw, 0.004) for raw in (low, high)}
    assert found[min(low, high)][0] != found[max(low, high)][0]
    assert calibration.code_weight(found[min(low, high)][0]) > calibration.code_weight(found[max(low, high)][0])
    for raw, (code, ratio, bracketed) in found.items():
        assert bracketed
        assert 1 - raw * 0.004 < raw * (1 + 0.004 * calibration.code_weight(code)) <= 1


def test_leg_mismatch_still_ends_within_one_lsb():
    # each leg 5% off in alternating signs, still under the smaller legs plus one
    legs = tuple(weight * (1 + 0.05 * (-1) ** bit) for bit, weight in enumerate(calibration.LEGS))
    for raw in np.linspace(0.6, 0.95, 12):
        code, _, bracketed = calibration.calibrate(raw, 0.004, legs=legs)
        reached = raw * (1 + 0.004 * calibration.code_weight(code, legs))
        assert bracketed and 1 - raw * 0.004 * 1.05 < reached <= 1


@pytest.mark.parametrize("raw, code", [(0.4, calibration.CODE_FULL), (1.2, 0)])
def test_a_ratio_outside_the_trim_ends_at_a_code_limit(raw, code):
    found, _, bracketed = calibration.calibrate(raw, 0.004)
    assert found == code and not bracketed


@pytest.mark.parametrize("raw", [float("nan"), -0.8, "0.8x"])
def test_a_missing_or_garbled_ratio_fails(raw):
    with pytest.raises(ValueError):
        calibration.calibrate(raw, 0.004)


def test_trim_scale_from_two_codes():
    base, lsb = 10e-6, 0.0042
    at_512 = base * (1 + lsb * 89.5)
    at_0 = base * (1 + lsb * 0.5)
    found_lsb, factor = calibration.trim_scale(at_512, at_0, 512, 0)
    assert found_lsb == pytest.approx(lsb) and factor == pytest.approx(base / at_512)
    # the other order of the two codes gives the same LSB
    assert calibration.trim_scale(at_0, at_512, 0, 512)[0] == pytest.approx(lsb)


@pytest.mark.parametrize("first, second, codes", [(10e-6, 10e-6, (512, 512)), (10e-6, 12e-6, (512, 0)),
                                                  (float("nan"), 10e-6, (512, 0)), (-1e-6, 10e-6, (512, 0))])
def test_trim_scale_without_a_rising_current_fails(first, second, codes):
    with pytest.raises(ValueError):
        calibration.trim_scale(first, second, *codes)


def test_edge_count_rounds_down():
    # 64 cycles of 4 ns at ratio 10: 89.6 edges at 3.5 GHz
    assert calibration.edge_count(3.5e9) == 89
    assert calibration.edge_count(3.5e9, ratio=14) == 64
    assert calibration.edge_count(2.5e9 * 90 / 64 * 1.0001) == 90
    assert calibration.edge_count(2.5e9 * 90 / 64 * 0.9999) == 89


@pytest.mark.parametrize("frequency", [0.0, -3e9, float("nan")])
def test_edge_count_of_no_frequency_fails(frequency):
    with pytest.raises(ValueError):
        calibration.edge_count(frequency)


def test_counted_kick_gives_the_trim_that_the_logic_picks():
    # d = 40 of n0 = 89 at trim 5 (weight 40) against 120/256: the weight nearest 41.7 is 42, trim 6
    n0 = calibration.edge_count(3.5e9)
    n1 = calibration.edge_count(3.5e9 * (1 + 40 / 89.6))
    assert (n0, n1 - n0) == (89, 40)
    assert logic_ref.bandwidth_trim(n1 - n0, n0, 5, 120 / 256) == (6, False)
    assert logic_ref.bandwidth_trim(n1 - n0, n0, 5, 60 / 256) == (8, True)
