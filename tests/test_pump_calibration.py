import math
import re
from pathlib import Path

import numpy as np
import pytest

from cpll import pump_calibration as calibration

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# codes

def test_weight_counts_each_leg_once():
    assert calibration.weight(0) == 0
    assert calibration.weight(1) == 1
    assert calibration.weight(0b101) == 4
    assert calibration.weight(512) == 89
    assert calibration.weight(1023) == 231


@pytest.mark.parametrize("code", [-1, 1024, 5000])
def test_code_outside_the_range_fails(code):
    with pytest.raises(calibration.CalibrationError):
        calibration.weight(code)


def test_neighbour_is_one_lsb_away_and_nearest_in_bits():
    assert calibration.neighbour(0b100, 1) == 0b101
    down = calibration.neighbour(512, -1)
    assert calibration.weight(down) == 88
    assert all(bin(other ^ 512).count("1") >= bin(down ^ 512).count("1")
               for other in range(1024) if calibration.weight(other) == 88)
    assert calibration.neighbour(0, -1) is None
    assert calibration.neighbour(1023, 1) is None


# the logic's search

def ideal(targets, legs=calibration.LEGS):
    def decide(codes):
        return {pump: sum(w for bit, w in enumerate(legs) if codes[pump] >> bit & 1) > targets[pump]
                for pump in codes}
    return decide


@pytest.mark.parametrize("targets", [{"i": 100.4, "p": 37.9}, {"i": 37.9, "p": 100.4}])
def test_search_ends_within_one_lsb_under_each_target(targets):
    codes, steps = calibration.search(ideal(targets))
    for pump, target in targets.items():
        assert calibration.weight(codes[pump]) == math.floor(target)
    assert [bit for bit, _, _ in steps] == list(range(9, -1, -1))


def test_search_tolerates_legs_within_the_redundancy():
    legs = (1.2, 1.7, 3.4, 4.6, 8.9, 12.1, 22.5, 31.0, 58.0, 84.0)
    for target in np.arange(0.5, 220, 3.7):
        codes, _ = calibration.search(ideal({"i": target, "p": target}, legs))
        value = sum(w for bit, w in enumerate(legs) if codes["i"] >> bit & 1)
        assert target - 1.6 < value <= target


def test_a_crossed_comparator_drives_the_search_to_a_rail():
    def crossed(codes):
        return {pump: not above for pump, above in ideal({"i": 120.0, "p": 60.0})(codes).items()}
    codes, _ = calibration.search(crossed)
    assert all(code in (0, 1023) for code in codes.values())
    assert calibration.weight(codes["i"]) != 120


def test_search_needs_a_decision_for_every_pump():
    with pytest.raises(calibration.CalibrationError):
        calibration.search(lambda codes: {"i": False})


# comparator transient

def triangle(offset, delay, polarity=1, swing=6e-3, ramp=6e-9, start=2e-9, rise_delay=None):
    """A pump node that ramps up by swing, down through its loop node and up again, and an output that switches
    delay after the input crosses offset."""
    t = np.linspace(0, start + 5 * ramp + 1e-9, 40001)
    corners_t = [0, start, start + ramp, start + 3 * ramp, start + 5 * ramp, t[-1]]
    vin = np.interp(t, corners_t, [0, 0, swing, -swing, swing, swing])
    above = vin > offset
    lag = np.interp(t - delay, t, above.astype(float)) > 0.5
    if rise_delay is not None:
        late = np.interp(t - rise_delay, t, above.astype(float)) > 0.5
        lag = np.where(above, late, lag)
    out = np.where(lag if polarity > 0 else ~lag, 0.7, 0.0)
    segments = [(start, start + ramp, 1), (start + ramp, start + 3 * ramp, -1), (start + 3 * ramp, t[-1] + 1e-12, 1)]
    return t, vin, out, segments


@pytest.mark.parametrize("offset", [-1.5e-3, 0.8e-3])
def test_comparator_offset_cancels_the_delay(offset):
    t, vin, out, segments = triangle(offset, 2e-9)
    found, polarity = calibration.comparator(t, vin, out, 0.35, segments)
    assert found == pytest.approx(offset, abs=2e-5)
    assert polarity == 1


def test_crossed_comparator_reads_the_other_polarity():
    t, vin, out, segments = triangle(0.5e-3, 1e-9, polarity=-1)
    found, polarity = calibration.comparator(t, vin, out, 0.35, segments)
    assert polarity == -1
    assert found == pytest.approx(0.5e-3, abs=2e-5)


def test_comparator_that_never_switches_fails():
    t, vin, out, segments = triangle(20e-3, 1e-9)
    with pytest.raises(calibration.CalibrationError):
        calibration.comparator(t, vin, out, 0.35, segments)


def test_comparator_that_switches_against_itself_fails():
    t, vin, out, segments = triangle(0.0, 0.5e-9)
    glitch = (t > segments[1][0] + 1e-9) & (t < segments[1][0] + 1.2e-9)
    out = np.where(glitch, 0.7 - out, out)
    with pytest.raises(calibration.CalibrationError):
        calibration.comparator(t, vin, out, 0.35, segments)


def test_comparator_with_a_garbled_waveform_fails():
    t, vin, out, segments = triangle(0.0, 1e-9)
    vin[100] = np.nan
    with pytest.raises(ValueError):
        calibration.comparator(t, vin, out, 0.35, segments)


# operating points

def test_points_read_from_the_log():
    points = calibration.read_points((CASES / "calibration_points.log").read_text())
    assert sorted(points) == ["op", "side"]
    assert points["op"]["i"]["up"] == pytest.approx(5.42506e-6)
    assert points["op"]["p"]["half"] == pytest.approx(4.49e-8)
    assert points["op"]["i"]["node"] == pytest.approx(0.276625)


@pytest.mark.parametrize("case", ["garbled", "missing", "twice", "sign"])
def test_bad_points_fail(case):
    with pytest.raises(calibration.CalibrationError):
        calibration.read_points((CASES / f"calibration_points_{case}.log").read_text())


def test_net_current_and_ratio_take_their_terms_with_the_right_signs():
    terms = dict(up=4.0, half=0.1, sinks=3.8)
    assert calibration.measuring(terms) == pytest.approx(0.1)
    assert calibration.ratio(terms) == pytest.approx(4.0 / 3.8)
    assert calibration.decision(terms, 1) is True
    assert calibration.decision(terms, -1) is False
    assert calibration.decision(dict(terms, sinks=4.0), 1) is False


def test_gain_ratio_is_proportional_over_integral():
    point = {"i": dict(up=5.4e-6, sinks=5.0e-6, half=1e-8), "p": dict(up=2.1e-5, sinks=2.0e-5, half=4e-8)}
    assert calibration.gain_ratio(point) == pytest.approx(4.0)
    swapped = {"i": point["p"], "p": point["i"]}
    assert calibration.gain_ratio(swapped) == pytest.approx(0.25)


@pytest.mark.parametrize("point", [
    {"i": dict(sinks=5e-6)},
    {"i": dict(sinks=5e-6), "p": dict(up=2e-5)},
    {"i": dict(sinks=0.0), "p": dict(sinks=2e-5)},
    {"i": dict(sinks=5e-6), "p": dict(sinks=float("nan"))},
])
def test_gain_ratio_of_a_bad_point_fails(point):
    with pytest.raises(ValueError):
        calibration.gain_ratio(point)


def test_leg_state_puts_each_drain_where_its_switch_leaves_it():
    state = {"x2.yi": 0.3, "x2.yp": 0.28, "x2.fi9": 0.3, "x2.fi0": 0.7}
    out = calibration.leg_state(state, {"i": 1, "p": 512}, 0.7)
    assert out["x2.fi0"] == 0.3 and out["x2.fi9"] == 0.7
    assert out["x2.fp9"] == 0.28 and out["x2.fp0"] == 0.7
    with pytest.raises(calibration.CalibrationError):
        calibration.leg_state({"x2.yi": 0.3}, {"i": 1, "p": 1}, 0.7)


# figures

@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [-0.3, 0.2, 0.1], [0.2, 0.1, -0.3]])
def test_worst_residual_keeps_its_sign_in_any_order(values):
    assert calibration.worst_pct(values) == pytest.approx(-0.3)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.1, "x"]])
def test_worst_residual_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        calibration.worst_pct(values)


def test_residual_in_percent():
    assert calibration.residual_pct(1.004) == pytest.approx(0.4)
    assert calibration.residual_pct(0.995) == pytest.approx(-0.5)


def test_spread_of_ratios():
    low, high, sigma = calibration.spread([math.exp(-0.1), 1.0, math.exp(0.1)])
    assert (low, high) == pytest.approx((math.exp(-0.1), math.exp(0.1)))
    assert sigma == pytest.approx(0.1)
    with pytest.raises(ValueError):
        calibration.spread([1.0, -0.5])


# decks

@pytest.mark.parametrize("deck", ["box", "model_units", "preset", "calibration"])
def test_decks_default_to_the_nominal_codes(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    for pump, code in calibration.NOMINAL.items():
        found = re.findall(rf"^\.param\s.*\bptrim_{pump}=(\d+)", text, re.MULTILINE)
        assert found == [str(code)], deck
