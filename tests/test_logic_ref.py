import numpy as np
import pytest

from cpll import logic_ref
from cpll.logic_ref import DivDomain, Settings, fraction_code, sequence

FRACTIONS = [0.0013, 0.0627, 0.25 + 2**-20, 0.3, 0.5 - 2**-20, 0.5, 0.99]
CYCLES = 4000
UNIT = 1 << 15


def box_error(integer, code, outputs):
    """e_m in 2^-20 VCO periods: lag of divider edge m less the k_m/32 that its box cancels."""
    ratio = outputs["ratio"].astype(np.int64)
    edges = len(ratio)
    before = np.concatenate([[0], np.cumsum(ratio)[:-1]])
    lag = before * (1 << 20) - np.arange(edges) * ((integer << 20) + code)
    return lag - outputs["units"] * UNIT


def least_band(running):
    """Least width of running[m] - m*c over all slopes c (a convex function of c)."""
    m = np.arange(len(running), dtype=float)

    def width(slope):
        return np.ptp(running - m * slope)

    low = np.mean(np.diff(running)) - UNIT
    high = low + 2 * UNIT
    for _ in range(200):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if width(a) < width(b):
            high = b
        else:
            low = a
    return width((low + high) / 2)


def misaligned(outputs):
    late = dict(outputs)
    late["units"] = np.concatenate([[0], outputs["units"][:-1]])
    return late


@pytest.mark.parametrize("fraction", FRACTIONS)
@pytest.mark.parametrize("integer", [10, 14, 17])
def test_box_cancels_lag(integer, fraction):
    code = fraction_code(fraction)
    outputs = sequence(Settings(integer, code), CYCLES)
    error = box_error(integer, code, outputs)[1:]

    assert set(np.unique(outputs["ratio"])) <= {integer, integer + 1}
    assert abs(np.mean(outputs["ratio"]) - integer - fraction) < 2 / CYCLES
    # the first-order requantizer leaves e_m within one unit either side of its mean
    assert np.ptp(error) < 2 * UNIT
    # and its running sum within one unit, which is what the loop integrates
    assert least_band(np.cumsum(error)) <= UNIT + 1e-6


@pytest.mark.parametrize("fraction", [0.0627, 0.3, 0.99])
def test_band_catches_misalignment_and_sign(fraction):
    code = fraction_code(fraction)
    outputs = sequence(Settings(14, code), CYCLES)
    late = box_error(14, code, misaligned(outputs))[2:]
    assert np.ptp(late) > 8 * UNIT

    flipped = dict(outputs)
    flipped["units"] = -outputs["units"]
    assert np.ptp(box_error(14, code, flipped)[1:]) > 8 * UNIT


def test_all_units_at_small_fraction():
    outputs = sequence(Settings(14, fraction_code(0.0013)), CYCLES)
    share = np.mean(outputs["units"] == 32)
    assert 0.01 < share < 0.03
    assert np.all(outputs["sel"][outputs["units"] == 32] == 0xFFFFFFFF)
    assert outputs["units"].max() == 32


def test_requantizer_against_floor():
    requantizer = logic_ref.Requantizer()
    rng = np.random.default_rng(7)
    owed = 0.0
    for lag in rng.integers(0, 1 << 20, 3000):
        x = 32 * int(lag) / 2**20
        units = requantizer.update(int(lag))
        assert units in (int(np.floor(x)), int(np.floor(x)) + 1)
        owed += x - units
        assert -1e-9 <= owed < 1


def test_sel_count_and_pointer():
    outputs = sequence(Settings(14, fraction_code(0.3)), CYCLES)
    counts = [bin(int(word)).count("1") for word in outputs["sel"]]
    assert counts == list(outputs["units"])

    pointer = 0
    for word, units in zip(outputs["sel"][1:50], outputs["units"][1:50]):
        expected = sum(1 << ((pointer + i) % 32) for i in range(units))
        assert int(word) == expected
        pointer = (pointer + units) % 32


def test_dwa_uses_units_equally():
    outputs = sequence(Settings(14, fraction_code(0.0627)), CYCLES)
    words = outputs["sel"].astype(np.uint64)
    use = np.array([np.sum((words >> np.uint64(i)) & np.uint64(1)) for i in range(32)])
    assert use.max() - use.min() <= 1

    thermometer = sequence(Settings(14, fraction_code(0.0627), dwa=False), CYCLES)
    words = thermometer["sel"].astype(np.uint64)
    use = np.array([np.sum((words >> np.uint64(i)) & np.uint64(1)) for i in range(32)])
    assert use[0] > 2 * use[31]
    for word, units in zip(thermometer["sel"], thermometer["units"]):
        assert int(word) == (1 << int(units)) - 1


def test_lfsr_period():
    seed = logic_ref.LFSR_SEED
    state = logic_ref.SwapLfsr.next_state(seed)
    period = 1
    while state != seed:
        state = logic_ref.SwapLfsr.next_state(state)
        period += 1
        assert period < 1 << 20
    assert period == (1 << 20) - 1


def test_swap_balance_and_off():
    on = sequence(Settings(14, fraction_code(0.3)), CYCLES)["swap"]
    assert abs(on.mean() - 0.5) < 0.05
    assert set(np.unique(on[1:])) == {0, 1}
    off = sequence(Settings(14, fraction_code(0.3), swap=False), CYCLES)["swap"]
    assert not off.any()


def test_integer_mode_and_reset():
    outputs = sequence(Settings(12, fraction_code(0.3), dsm=False), 200)
    assert np.all(outputs["ratio"] == 12)
    assert np.all(outputs["units"] == 0)

    logic = DivDomain(Settings(14, fraction_code(0.3)))
    for _ in range(37):
        logic.update()
    logic.reset()
    assert (logic.ratio, logic.sel, logic.swap, logic.dwa.pointer) == (14, 0, 0, 0)
    assert logic.modulator.lag == 0 and logic.lfsr.state == logic_ref.LFSR_SEED


@pytest.mark.parametrize("fraction", [-0.1, 1.0, 1.5])
def test_fraction_out_of_range(fraction):
    with pytest.raises(ValueError):
        fraction_code(fraction)


# band search

def counts_of(frequencies, integer, fraction):
    """measure() for a ring whose divided frequency in each band is frequencies[band] in reference periods."""
    def measure(band, window):
        return int(window * frequencies[band] / integer)
    return measure


def test_count_error_sign_and_scale():
    # 14.3 / 14 * 32 = 32.686, so 32 edges are below the target and 33 are not
    code = fraction_code(0.3)
    assert logic_ref.count_error(32, 32, 14, code) < 0
    assert logic_ref.count_error(33, 32, 14, code) > 0
    assert logic_ref.count_error(32, 32, 14, 0) == 0
    # a 64-cycle window doubles the target
    assert logic_ref.count_error(65, 64, 14, code) < 0 < logic_ref.count_error(66, 64, 14, code)
    assert logic_ref.count_error(66, 64, 14, code) == 2 * 14 * 2**20 - 64 * code


def test_band_search_brackets_and_keeps_the_nearer():
    # divided frequency per band, in reference periods, at N = 14: target 14.3
    ring = [10.0, 11.5, 13.0, 14.0, 14.6, 16.0, 17.5, 19.0]
    band, result, trials = logic_ref.band_search(counts_of(ring, 14, fraction_code(0.3)), 14, fraction_code(0.3))
    assert [(b, w) for b, w, _ in trials] == [(4, 32), (2, 32), (3, 32), (3, 64), (4, 64)]
    assert result == 3
    assert band == 4
    # with band 4 farther than band 3, band 3 is kept
    ring[4] = 15.2
    band, result, _ = logic_ref.band_search(counts_of(ring, 14, fraction_code(0.3)), 14, fraction_code(0.3))
    assert (band, result) == (3, 3)


def test_band_search_at_both_ends():
    # every band above the target: band 0 is never counted short, and the pair is 0 and 1
    band, result, trials = logic_ref.band_search(lambda b, w: w * 2, 14, 0)
    assert result == 0 and band == 0
    assert [(b, w) for b, w, _ in trials][-2:] == [(0, 64), (1, 64)]
    # every band below: the pair is 6 and 7
    band, result, trials = logic_ref.band_search(lambda b, w: w // 2 + b, 14, 0)
    assert result == 7 and band == 7
    assert [(b, w) for b, w, _ in trials][-2:] == [(6, 64), (7, 64)]


def test_band_search_reaches_every_result():
    for target in range(8):
        ring = [13.0 + 0.5 * (b - target) - 0.25 for b in range(8)]
        _, result, _ = logic_ref.band_search(counts_of(ring, 13, 0), 13, 0)
        assert result == target


def test_band_search_tie_keeps_the_lower_band():
    band, result, _ = logic_ref.band_search(lambda b, w: {2: w - 1, 3: w + 1}.get(b, w * 2 if b > 3 else 0), 14, 0)
    assert (band, result) == (2, 2)


def test_trim_of_takes_band_0_from_the_lowest_nibble():
    table = 0x3C5A9E71
    assert [logic_ref.trim_of(table, b) for b in range(8)] == [1, 7, 0xE, 9, 0xA, 5, 0xC, 3]
