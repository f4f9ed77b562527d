import numpy as np
import pytest

from cpll import design, logic_ref
from cpll.logic_ref import DivDomain, Settings, fraction_code, sequence

FRACTIONS = [0.0013, 0.0627, 0.25, 0.25 + 2**-20, 0.3, 0.5 - 2**-20, 0.5, 0.99]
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
    error = box_error(integer, code, outputs)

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


def test_dwa_restarts_after_whole_turns():
    dwa = logic_ref.DwaPointer()
    dwa.update(16)
    assert (dwa.sel, dwa.pointer, dwa.base) == (0x0000FFFF, 16, 0)
    # the second half closes the turn, and the next one begins where the LFSR's second state points:
    # 0x2D2D, 0x5A5B, 0x34B7, whose low five bits are 23
    dwa.update(16)
    assert (dwa.sel, dwa.state, dwa.pointer, dwa.base) == (0xFFFF0000, 0x34B7, 23, 23)
    dwa.update(4)
    assert (dwa.sel, dwa.pointer, dwa.base) == (0xF << 23, 27, 23)
    # 28 units wrap past unit 31 back to base and start a new turn
    dwa.update(28)
    assert dwa.sel == (0xFFFFFFFF & ~(0xF << 23)) and dwa.pointer == dwa.base == logic_ref.DwaPointer.next_state(
        logic_ref.DwaPointer.next_state(0x34B7)) % 32
    # with dwa_en low the selection is a thermometer and nothing moves
    held = (dwa.pointer, dwa.base, dwa.state)
    dwa.update(5, enable=False)
    assert dwa.sel == 0x1F and (dwa.pointer, dwa.base, dwa.state) == held


@pytest.mark.parametrize("fraction", [0.5, 0.25, 0.5 - 2**-20, 0.3])
def test_dwa_uses_units_alike_at_every_edge(fraction):
    words = sequence(Settings(14, fraction_code(fraction)), 4000)["sel"].astype(np.uint64)
    bits = (words[:, None] >> np.arange(32, dtype=np.uint64)) & np.uint64(1)
    use = np.cumsum(bits.astype(np.int64), axis=0)
    assert np.all(use.max(axis=1) - use.min(axis=1) <= 1)


@pytest.mark.parametrize("fraction", [0.5, 0.25])
def test_no_mismatch_tone_at_simple_fractions(fraction):
    """The unit mismatch charge of each box, for one fixed set of unit errors, has no line at a quarter or an
    eighth of the box rate, where a rotation that comes back to the same groups of units puts one."""
    outputs = sequence(Settings(14, fraction_code(fraction)), 4097)
    words = outputs["sel"][1:].astype(np.uint64)
    errors = np.random.default_rng(3).normal(0, 0.3, 32)
    errors -= errors.mean()
    bits = ((words[:, None] >> np.arange(32, dtype=np.uint64)) & np.uint64(1)).astype(float)
    charge = bits @ errors
    boxes = np.arange(charge.size)
    for rate in (0.25, 0.125):
        line = abs(np.mean(charge * np.exp(-2j * np.pi * rate * boxes)))
        assert line < 0.1 * charge.std()
    # the same charge of a plain rotation has the line, so the measure above can see it
    plain, pointer = [], 0
    for units in outputs["units"][:4096]:
        plain.append(sum(errors[(pointer + i) % 32] for i in range(units)))
        pointer = (pointer + units) % 32
    plain = np.array(plain)
    assert max(abs(np.mean(plain * np.exp(-2j * np.pi * rate * boxes))) for rate in (0.25, 0.125)) > 0.3 * plain.std()


@pytest.mark.parametrize("lfsr, seed, bits", [(logic_ref.SwapLfsr, logic_ref.LFSR_SEED, logic_ref.LFSR_BITS),
                                             (logic_ref.DwaPointer, logic_ref.DWA_LFSR_SEED, logic_ref.DWA_LFSR_BITS)])
def test_lfsr_period(lfsr, seed, bits):
    state = lfsr.next_state(seed)
    period = 1
    while state != seed:
        state = lfsr.next_state(state)
        period += 1
        assert period < 1 << bits
    assert period == (1 << bits) - 1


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
    # the modulator stands one step past a lag of 0, so the first cycle is N + 1 and the next box's lag 1 - f
    assert (logic.ratio, logic.sel, logic.swap, logic.dwa.pointer) == (15, 0, 0, 0)
    assert logic.modulator.lag == (1 << 20) - fraction_code(0.3) and logic.lfsr.state == logic_ref.LFSR_SEED
    # an integer ratio starts at N with a lag of 0
    logic = DivDomain(Settings(14, 0))
    logic.reset()
    assert (logic.ratio, logic.modulator.lag) == (14, 0)


@pytest.mark.parametrize("fraction", [0.0013, 0.3, 0.99])
def test_first_box_carries_its_units(fraction):
    # the first box after the reset carries no units, so its edge must have no lag: e(0) = 0, and e(1)
    # within one unit, where the first reset took e(0) to f
    code = fraction_code(fraction)
    error = box_error(14, code, sequence(Settings(14, code), 8))
    assert error[0] == 0
    assert abs(error[1]) < UNIT
    old = dict(sequence(Settings(14, code), 8))
    old["ratio"] = np.concatenate([[14], old["ratio"][1:]])
    assert abs(box_error(14, code, old)[1]) >= UNIT or code < UNIT


@pytest.mark.parametrize("fraction", [-0.1, 1.0, 1.5])
def test_fraction_out_of_range(fraction):
    with pytest.raises(ValueError):
        fraction_code(fraction)


# band search

def counts_of(frequencies, integer, fraction):
    """measure() for a ring whose frequency in each band is frequencies[band] in reference periods, with the
    divider at the count ratio."""
    def measure(band, window):
        return int(window * frequencies[band] / logic_ref.COUNT_RATIO)
    return measure


def test_count_error_sign_and_scale():
    # the search counts at ratio 10 whatever N: 14.3 / 10 * 32 = 45.76, so 45 edges are below the target
    # and 46 are not
    assert logic_ref.COUNT_RATIO == 10
    code = fraction_code(0.3)
    assert logic_ref.count_error(45, 32, 14, code) < 0
    assert logic_ref.count_error(46, 32, 14, code) > 0
    assert logic_ref.count_error(32, 32, 10, 0) == 0
    assert logic_ref.count_error(44, 32, 14, 0) < 0 < logic_ref.count_error(45, 32, 14, 0)
    # a 64-cycle window doubles the target, 91.52 edges
    assert logic_ref.count_error(91, 64, 14, code) < 0 < logic_ref.count_error(92, 64, 14, code)
    assert logic_ref.count_error(92, 64, 14, code) == (920 - 896) * 2**20 - 64 * code


def test_count_error_at_the_fastest_band():
    # about 7 GHz counts 180 edges in 64 cycles at ratio 10, above every target up to N.f = 17.99
    assert logic_ref.count_error(180, 64, 17, fraction_code(0.99)) > 0
    assert logic_ref.count_error(115, 64, 17, fraction_code(0.99)) < 0 < logic_ref.count_error(116, 64, 17,
                                                                                             fraction_code(0.99))


def test_band_search_brackets_and_keeps_the_nearer():
    # divided frequency per band, in reference periods, at N = 14: target 14.3
    ring = [10.0, 11.5, 13.0, 14.0, 14.6, 16.0, 17.5, 19.0]
    band, result, trials = logic_ref.band_search(counts_of(ring, 14, fraction_code(0.3)), 14, fraction_code(0.3))
    assert [(b, w) for b, w, _ in trials] == [(4, 24), (2, 24), (3, 24), (3, 64), (4, 64)]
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
        # bands 7.7% apart, each 3.8% from the target, beyond the 3.2% that a 24-cycle count resolves here
        ring = [13.0 + 1.0 * (b - target) - 0.5 for b in range(8)]
        _, result, _ = logic_ref.band_search(counts_of(ring, 13, 0), 13, 0)
        assert result == target


def test_band_search_tie_keeps_the_lower_band():
    # at N = 10 the target is the window itself
    band, result, _ = logic_ref.band_search(lambda b, w: {2: w - 1, 3: w + 1}.get(b, w * 2 if b > 3 else 0), 10, 0)
    assert (band, result) == (2, 2)


def test_trim_of_takes_band_0_from_the_lowest_nibble():
    table = 0x3C5A9E71
    assert [logic_ref.trim_of(table, b) for b in range(8)] == [1, 7, 0xE, 9, 0xA, 5, 0xC, 3]


def test_with_trim_replaces_one_nibble():
    assert logic_ref.with_trim(0x3C5A9E71, 3, 4) == 0x3C5A4E71
    assert logic_ref.with_trim(0x3C5A9E71, 0, 8) == 0x3C5A9E78
    with pytest.raises(ValueError):
        logic_ref.with_trim(0, 2, 16)


# pump calibration

WEIGHTS = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89)


def weight(code):
    return sum(w for k, w in enumerate(WEIGHTS) if code >> k & 1)


@pytest.mark.parametrize("answer", [1.0, 17.5, 88.9, 115.5, 144.4, 230.2])
def test_pump_calibration_ends_within_one_lsb(answer):
    code, fail = logic_ref.pump_calibration(lambda c: int(weight(c) > answer))
    assert not fail
    assert answer - 1 < weight(code) <= answer


def test_pump_calibration_tries_legs_from_the_top():
    tried = []

    def above(code):
        tried.append(code)
        return 1
    code, fail = logic_ref.pump_calibration(above)
    assert tried == [1 << leg for leg in range(9, -1, -1)]
    assert code == 0 and fail


def test_pump_calibration_flags_both_ends():
    assert logic_ref.pump_calibration(lambda c: 0) == (1023, True)
    assert logic_ref.pump_calibration(lambda c: 1) == (0, True)
    # the sign read the wrong way round ends far from the answer
    code, _ = logic_ref.pump_calibration(lambda c: int(weight(c) < 88.9))
    assert abs(weight(code) - 88.9) > 50


# bandwidth calibration

def test_kp_code_rounds_to_eight_fraction_bits():
    assert logic_ref.kp_code(0.17) == 44
    assert logic_ref.kp_code(0.5) == 128
    with pytest.raises(ValueError):
        logic_ref.kp_code(4.0)
    with pytest.raises(ValueError):
        logic_ref.kp_code(-0.01)


def test_kp_target_default_is_read_from_the_logic():
    assert logic_ref.logic_kp_target() == pytest.approx(125 / 256)
    assert design.KP_TARGET == logic_ref.logic_kp_target()
    # the register block's own default must not differ from the one that the top passes it
    registers = (logic_ref.RTL_TOP.parent / "control_registers.sv").read_text()
    assert logic_ref.reset_kp_target(registers) == logic_ref.logic_kp_target()
    assert logic_ref.reset_kp_target("parameter logic [9:0] KP_TARGET_DEFAULT = 10'd64,") == 0.25
    with pytest.raises(ValueError):
        logic_ref.reset_kp_target("parameter logic [9:0] KP_TARGET_DEFAULT = 10'h40,")


def test_bandwidth_trim_known_answers():
    # kp 0.25 with n0 100 at c0 8 wants d (30 + 2c) = 25 * 46, which d 25 meets at code 8 exactly
    assert logic_ref.bandwidth_trim(25, 100, 8, 0.25) == (8, False)
    # d 30 wants 30 + 2c = 38.3 and d 20 wants 57.5
    assert logic_ref.bandwidth_trim(30, 100, 8, 0.25) == (4, False)
    assert logic_ref.bandwidth_trim(20, 100, 8, 0.25) == (14, False)
    # twice the response is out of reach, and half the target brings d 25 to code 0 with 30 + 2c = 23 missed
    assert logic_ref.bandwidth_trim(50, 100, 8, 0.25) == (8, True)
    assert logic_ref.bandwidth_trim(25, 100, 8, 0.125) == (8, True)


def test_bandwidth_trim_scan_against_brute_force():
    for kp in (44, 125):
        for d in range(4, 100, 3):
            for n0 in (60, 90, 140):
                for c0 in (0, 5, 8, 15):
                    target = kp * n0 * (30 + 2 * c0)
                    errors = [abs(256 * d * (30 + 2 * c) - target) for c in range(16)]
                    best = min(range(16), key=lambda c: (errors[c], c))
                    fail = 8 * errors[best] > target
                    assert logic_ref.bandwidth_trim(d, n0, c0, kp / 256) == ((8, True) if fail else (best, False))


def test_bandwidth_trim_fails_without_response():
    assert logic_ref.bandwidth_trim(3, 100, 8, 0.17) == (8, True)
    assert logic_ref.bandwidth_trim(-5, 100, 8, 0.17) == (8, True)
    assert logic_ref.bandwidth_trim(4, 20, 8, 0.17)[1] is False


def test_bandwidth_trim_reach_in_both_directions():
    # at c0 8, n0 100 and kp 0.25 the target is d (30 + 2c) = 1150, so code 15 (60 d) stays within 12.5% for
    # d of 16.8 and more, and code 0 (30 d) for d of 43.1 and less
    assert logic_ref.bandwidth_trim(17, 100, 8, 0.25) == (15, False)
    assert logic_ref.bandwidth_trim(16, 100, 8, 0.25) == (8, True)
    assert logic_ref.bandwidth_trim(43, 100, 8, 0.25) == (0, False)
    assert logic_ref.bandwidth_trim(44, 100, 8, 0.25) == (8, True)


def test_bandwidth_trim_tie_keeps_the_lower_code():
    # d 20 from c0 3 wants 30 + 2c = 45, as far from code 7 as from code 8
    assert logic_ref.bandwidth_trim(20, 100, 3, 0.25) == (7, False)


def test_bandwidth_trim_rejects_bad_inputs():
    with pytest.raises(ValueError):
        logic_ref.bandwidth_trim(10, 100, 16, 0.17)
    with pytest.raises(ValueError):
        logic_ref.bandwidth_trim(10, -1, 8, 0.17)


# start-up sequence

def test_release_cycles_count_every_step():
    # bias 12, search 1 + 3 (10 + 1 + 24 + 1) + 2 (10 + 1 + 64 + 1) + 1 = 262, the kick window 9 + 1 + 64 + 1
    # and the edge that writes the code and sets the tap, then the tap's wait of 16
    assert logic_ref.release_cycles() == 12 + 262 + 76 + 16 == 366
    assert logic_ref.release_cycles() / 250e6 == pytest.approx(1.464e-6)
    # with the band given the pump calibration (1 + 80 + 1) is the longer of the two beside each other, and
    # n0 is counted in a window of its own
    assert logic_ref.release_cycles(override=True) == 12 + 82 + 151 + 16
    assert logic_ref.release_cycles(override=True, pump_override=True) == 12 + 8 + 151 + 16
    assert logic_ref.release_cycles(trim_override=True) == 12 + 262 + 16
    assert logic_ref.release_cycles(override=True, trim_override=True) == 12 + 82 + 16
    # a band step in track: the preset's wait, n0 and n1 in windows of their own, the tap's wait
    assert logic_ref.step_cycles() == 16 + 151 + 16
    assert logic_ref.step_cycles(trim_override=True) == 32


def test_preset_tap_from_the_count():
    # at N.f = 14.3 the 64-cycle target is 91.52 edges: 1/48 of it is 1.91 edges and 3/48 is 5.72
    code = fraction_code(0.3)
    taps = {count: logic_ref.preset_tap(count, 14, code) for count in range(84, 100)}
    assert taps[90] == taps[91] == taps[92] == taps[93] == 2
    assert taps[94] == taps[97] == 1 and taps[98] == 0
    assert taps[89] == taps[86] == 3 and taps[85] == 4
    assert logic_ref.preset_tap(0, 14, code) == 4 and logic_ref.preset_tap(511, 14, code) == 0
    assert logic_ref.lock_flag_cycles() == 100 + 4 * 65
    assert logic_ref.RUN_AFTER_RESET_CYCLES == 4
