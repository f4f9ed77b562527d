import math

import numpy as np
import pytest

from cpll import measure

FREF = 250e6
PERIOD = 1 / (14.3 * FREF)
LOCKED = 1e6


# crossings

def sine(f, phase, dt=0.7e-12, stop=2e-9):
    t = np.arange(0, stop, dt)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * f * t + phase)


def test_crossings_sine_rise_and_fall():
    f, phase = 3e9, 0.4
    t, v = sine(f, phase)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, edge="fall")
    k = np.arange(1, 6)
    assert np.allclose(rise[:5], (k - phase / (2 * np.pi)) / f, rtol=0, atol=0.01e-12)
    assert np.allclose(fall[:5], (k - 0.5 - phase / (2 * np.pi)) / f, rtol=0, atol=0.01e-12)


def test_crossings_square_wave_edges():
    t = np.array([0, 100, 110, 300, 310, 500, 510, 600]) * 1e-12
    v = np.array([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    assert np.allclose(measure.crossings(t, v, 0.35), [105e-12, 505e-12], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.35, "fall"), [305e-12], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.175), [102.5e-12, 502.5e-12], rtol=0, atol=1e-18)


def test_crossings_without_a_crossing_is_empty():
    t = np.linspace(0, 1e-9, 11)
    assert measure.crossings(t, np.full(11, 0.7), 0.35).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([], [], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    (None, [0, 1, 0], "rise"),
    ([0, 1, 2], ["a", "b", "c"], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# frequency and tie

def test_frequency():
    edges = 1e-9 + np.arange(11) / 3.1e9
    assert measure.frequency(edges) == pytest.approx(3.1e9, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [0, np.nan]])
def test_frequency_bad_input(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


def test_tie_of_slow_clock_is_a_rising_ramp():
    k = np.arange(50)
    edges = 3e-9 + k * PERIOD * (1 + 100e-6)
    assert np.allclose(measure.tie(edges, PERIOD), k * PERIOD * 100e-6, rtol=0, atol=1e-18)
    fast = 3e-9 + k * PERIOD * (1 - 100e-6)
    assert np.allclose(measure.tie(fast, PERIOD), -k * PERIOD * 100e-6, rtol=0, atol=1e-18)


@pytest.mark.parametrize("edges, period", [([], PERIOD), ([0, 1e-9], 0), ([0, 1e-9], -PERIOD),
                                           ([0, np.nan], PERIOD), ([1e-9, 0], PERIOD)])
def test_tie_bad_input(edges, period):
    with pytest.raises(ValueError):
        measure.tie(edges, period)


# settling

def locked_run(error, t_stop=400e-9, ratio=1.0, t_end=None):
    """Edges of a clock at PERIOD * ratio with TIE error(t) added, simulated to t_end."""
    t_end = t_stop if t_end is None else t_end
    ideal = np.arange(0, t_end, PERIOD * ratio)
    edges = ideal + error(ideal)
    edges = edges[edges <= t_end]
    return edges, measure.tie(edges, PERIOD), t_end


def settle(edges, tie, t_end, t_stop=400e-9, vci=0.35, window=(0.2, 0.5), hold=300e-9, **options):
    return measure.settle_ns(edges, tie, t_end, t_stop, vci, window, hold, **options)


def decay(t):
    return 100e-12 * np.exp(-t / 20e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_of_exponential(sign):
    edges, tie, t_end = locked_run(lambda t: sign * decay(t))
    expected = math.log(10) * 20
    result = settle(edges, tie, t_end)
    assert expected <= result <= expected + PERIOD * 1e9


def test_settle_of_jittered_run_takes_final_as_tail_mean():
    def jittered(t):
        return decay(t) + 6e-12 * (-1.0) ** np.round(t / PERIOD)

    edges, tie, t_end = locked_run(jittered)
    expected = math.log(25) * 20
    assert expected <= settle(edges, tie, t_end) <= expected + PERIOD * 1e9


def test_settle_of_clean_clock_is_first_edge():
    edges, tie, t_end = locked_run(lambda t: 0 * t)
    assert settle(edges, tie, t_end) == pytest.approx(edges[0] * 1e9)


def test_settle_of_late_step_is_after_the_step():
    edges, tie, t_end = locked_run(lambda t: np.where(t < 150e-9, 30e-12, 0))
    assert 150 <= settle(edges, tie, t_end) <= 150 + PERIOD * 1e9


@pytest.mark.parametrize("ppm", [100, -100, 20])
def test_settle_of_tie_ramp_is_unlocked(ppm):
    edges, tie, t_end = locked_run(lambda t: 0 * t, ratio=1 + ppm * 1e-6)
    assert settle(edges, tie, t_end) == LOCKED


@pytest.mark.parametrize("ppm", [50, -50])
def test_tail_drift_of_slow_and_fast_clock(ppm):
    # a slow clock lags more with every edge, so its TIE rises
    edges, tie, t_end = locked_run(lambda t: 0 * t, ratio=1 + ppm * 1e-6)
    assert measure.tail_drift_ppm(edges, tie, t_end) == pytest.approx(ppm, rel=0.02)


def test_tail_drift_reads_the_tail_only():
    edges, tie, t_end = locked_run(lambda t: 200e-12 - np.minimum(t, 300e-9) * 1e-3)
    assert abs(measure.tail_drift_ppm(edges, tie, t_end)) < 0.1
    assert measure.tail_drift_ppm(edges, tie, t_end, tail=200e-9) < -100


@pytest.mark.parametrize("change", [dict(tail=0), dict(t_end=-1.0), dict(tie=[0.0])])
def test_tail_drift_rejects_bad_input(change):
    edges, tie, t_end = locked_run(lambda t: 0 * t)
    arguments = dict(edges=edges, tie=tie, t_end=t_end) | change
    with pytest.raises(ValueError):
        measure.tail_drift_ppm(**arguments)


def test_settle_accepts_small_drift():
    edges, tie, t_end = locked_run(decay, ratio=1 + 5e-6)
    assert settle(edges, tie, t_end) < 100


@pytest.mark.parametrize("vci", [0.0, 0.7, 0.19, 0.51])
def test_settle_with_vci_outside_window_is_unlocked(vci):
    edges, tie, t_end = locked_run(decay)
    assert settle(edges, tie, t_end, vci=vci) == LOCKED


def test_settle_of_run_cut_short_is_unlocked():
    edges, tie, t_end = locked_run(decay, t_end=300e-9)
    assert settle(edges, tie, t_end, t_stop=400e-9) == LOCKED


def test_settle_with_edges_stopping_early_is_unlocked():
    edges, tie, _ = locked_run(decay, t_end=340e-9)
    assert settle(edges, tie, 400e-9) == LOCKED
    assert settle(edges, tie, 400e-9, period=PERIOD) == LOCKED


def test_settle_with_band_held_too_briefly_is_unlocked():
    edges, tie, t_end = locked_run(decay)
    assert settle(edges, tie, t_end, hold=79e-9) == LOCKED
    assert settle(edges, tie, t_end, hold=80e-9) < 100


def test_settle_with_ripple_to_the_end_is_late():
    edges, tie, t_end = locked_run(lambda t: 20e-12 * np.sin(2 * np.pi * 50e6 * t))
    assert settle(edges, tie, t_end) > 390


@pytest.mark.parametrize("change", [
    {"tie": np.zeros(5)},
    {"vci": np.nan},
    {"window": (0.5, 0.2)},
    {"window": None},
    {"t_end": np.nan},
    {"t_end": 100e-9},
])
def test_settle_bad_input(change):
    edges, tie, t_end = locked_run(decay)
    args = dict(edges=edges, tie=tie, t_end=t_end)
    args.update({key: value for key, value in change.items() if key in args})
    options = {key: value for key, value in change.items() if key not in args}
    with pytest.raises(ValueError):
        settle(args["edges"], args["tie"], args["t_end"], **options)


# charge and power

PULSE_T = np.array([0, 1, 1.001, 3.001, 3.002, 5]) * 1e-9


def test_charge_of_square_pulse():
    amplitude = 40e-6
    pulse = np.array([0, 0, 1, 1, 0, 0]) * amplitude
    assert measure.charge(PULSE_T, pulse, 0, 5e-9) == pytest.approx(amplitude * 2.001e-9, rel=1e-9)
    assert measure.charge(PULSE_T, -pulse, 0, 5e-9) == pytest.approx(-amplitude * 2.001e-9, rel=1e-9)
    assert measure.charge(PULSE_T, pulse, 2e-9, 5e-9) == pytest.approx(amplitude * 1.0015e-9, rel=1e-9)
    assert measure.charge(PULSE_T, pulse, 1.5e-9, 2.5e-9) == pytest.approx(amplitude * 1e-9, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 4e-9), (1e-9, 6e-9), (3e-9, 2e-9), (2e-9, np.nan)])
def test_charge_bad_window(window):
    with pytest.raises(ValueError):
        measure.charge(PULSE_T, np.ones(6), *window)


def test_average_power():
    t = np.linspace(0, 100e-9, 1001)
    assert measure.average_power_mw(t, np.full(t.size, 10e-3), 0.7, 20e-9, 100e-9) == pytest.approx(7.0)
    half = np.where(t < 50e-9, 2e-3, 0.0)
    assert measure.average_power_mw(t, half, 0.7, 0, 100e-9) == pytest.approx(0.7, rel=2e-3)
    supply = np.full(t.size, 0.665)
    assert measure.average_power_mw(t, np.full(t.size, 1e-3), supply, 0, 1e-9) == pytest.approx(0.665)


@pytest.mark.parametrize("current, window", [(-10e-3, (0, 50e-9)), (10e-3, (0, 150e-9)),
                                             (10e-3, (60e-9, 50e-9))])
def test_average_power_bad_input(current, window):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.average_power_mw(t, np.full(t.size, current), 0.7, *window)


def test_average_power_missing_current():
    with pytest.raises(ValueError):
        measure.average_power_mw(np.linspace(0, 1e-9, 5), [], 0.7, 0, 1e-9)


# band overlap

def bands(shares):
    """Eight bands 0.8 GHz wide at a 0.5 GHz step, with the overlap of pair b set to shares[b]."""
    fmin = 1.5e9 + 0.5e9 * np.arange(8)
    fmax = fmin + 0.8e9
    for pair, share in shares.items():
        fmin[pair + 1] = fmax[pair] - share * (fmax[pair] - fmin[pair])
    return fmin, fmax


def test_overlap_of_3000_against_3100_mhz():
    fmin, fmax = bands({})
    fmax[2], fmin[3] = 3.1e9, 3.0e9
    assert measure.overlap_pct(fmin, fmax) == pytest.approx(0.1 / 0.6 * 100)


def test_overlap_is_least_pair_in_either_order():
    assert measure.overlap_pct(*bands({0: 0.2, 6: 0.3})) == pytest.approx(20)
    assert measure.overlap_pct(*bands({0: 0.3, 6: 0.2})) == pytest.approx(20)


def test_overlap_of_a_hole_is_negative():
    assert measure.overlap_pct(*bands({4: -0.05})) == pytest.approx(-5)


@pytest.mark.parametrize("case", ["seven", "inverted", "falling", "nan"])
def test_overlap_bad_input(case):
    fmin, fmax = bands({})
    if case == "seven":
        fmin, fmax = fmin[:7], fmax[:7]
    elif case == "inverted":
        fmin[3], fmax[3] = fmax[3], fmin[3]
    elif case == "falling":
        fmin, fmax = fmin[::-1], fmax[::-1]
    else:
        fmax[5] = np.nan
    with pytest.raises(ValueError):
        measure.overlap_pct(fmin, fmax)


# phase spacing

RING_PERIOD = 1 / 4.5e9


def phases(offsets_ps=None, cycles=20):
    offsets = dict(offsets_ps or {})
    n = np.arange(cycles)
    return [1e-9 + n * RING_PERIOD + k * RING_PERIOD / 8 + offsets.get(k, 0) * 1e-12 for k in range(8)]


def test_spacing_of_ideal_ring_is_zero():
    assert measure.spacing_error_ps(phases(), RING_PERIOD) == pytest.approx(0, abs=1e-6)


def test_spacing_of_one_late_phase():
    assert measure.spacing_error_ps(phases({3: 1.5}), RING_PERIOD) == pytest.approx(1.5, abs=1e-6)
    assert measure.spacing_error_ps(phases({7: -0.8}), RING_PERIOD) == pytest.approx(0.8, abs=1e-6)


def test_spacing_is_worst_pair_in_either_order():
    assert measure.spacing_error_ps(phases({2: 1.0, 6: 2.0}), RING_PERIOD) == pytest.approx(2.0, abs=1e-6)
    assert measure.spacing_error_ps(phases({2: 2.0, 6: 1.0}), RING_PERIOD) == pytest.approx(2.0, abs=1e-6)


def test_spacing_with_ragged_edge_lists():
    lists = phases({5: 1.2})
    lists[0], lists[4] = lists[0][3:], lists[4][:-2]
    assert measure.spacing_error_ps(lists, RING_PERIOD) == pytest.approx(1.2, abs=1e-6)


def test_spacing_of_reversed_phase_order_is_large():
    assert measure.spacing_error_ps(phases()[::-1], RING_PERIOD) > 100


@pytest.mark.parametrize("case", ["seven", "apart", "none", "nan"])
def test_spacing_bad_input(case):
    lists = phases()
    if case == "seven":
        lists = lists[:7]
    elif case == "apart":
        lists[3] = lists[3] + 100e-9
    elif case == "none":
        lists = None
    else:
        lists[2][4] = np.nan
    with pytest.raises(ValueError):
        measure.spacing_error_ps(lists, RING_PERIOD)


@pytest.mark.parametrize("values", [[1.2, 2.5, 0.7], [2.5, 1.2, 0.7], [0.7, 1.2, 2.5]])
def test_worst_over_seeds(values):
    assert measure.worst_over_seeds(values) == 2.5


@pytest.mark.parametrize("values", [[], [1.0, np.nan], None])
def test_worst_over_seeds_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_over_seeds(values)


# ring gamma

def test_log_slope():
    current = np.linspace(20e-6, 200e-6, 7)
    assert measure.log_slope(current, 3e13 * current ** 0.7) == pytest.approx(0.7)
    assert measure.log_slope(current, 1e-3 * current ** -0.5) == pytest.approx(-0.5)


@pytest.mark.parametrize("x, y", [([1, 2, 0], [1, 2, 3]), ([1, 2, 3], [1, -2, 3]), ([1, 2], [1, 2, 3]),
                                  ([1], [1]), ([2, 2], [1, 3]), ([1, np.nan], [1, 2])])
def test_log_slope_bad_input(x, y):
    with pytest.raises(ValueError):
        measure.log_slope(x, y)


# edges per reference cycle

def test_edges_per_cycle():
    reference = np.arange(10) * 4e-9
    divider = reference[:-1] + 1.3e-9
    assert list(measure.edges_per_cycle(reference, divider)) == [1] * 9

    doubled = np.sort(np.append(divider, 3 * 4e-9 + 2.5e-9))
    missing = np.delete(divider, 6)
    assert list(measure.edges_per_cycle(reference, doubled)) == [1, 1, 1, 2, 1, 1, 1, 1, 1]
    assert list(measure.edges_per_cycle(reference, missing)) == [1, 1, 1, 1, 1, 1, 0, 1, 1]
    assert list(measure.edges_per_cycle(reference, [])) == [0] * 9


@pytest.mark.parametrize("a, b", [([0], [0.5]), ([0, 1, 2], None), ([0, 1, 2], [0.5, np.nan]),
                                  ([0, 2, 1], [0.5])])
def test_edges_per_cycle_bad_input(a, b):
    with pytest.raises(ValueError):
        measure.edges_per_cycle(a, b)
