import numpy as np
import pytest

from cpll import edge, linear, logic_ref, params, spur, supply

FREF = 250e6


def loop_at(ratio=14.0, scale=1.0, **changes):
    units = np.full(32, 0.6e-6 * scale)
    values = dict(ratio=ratio, kicco=0.6 * 3.5e9 / 45e-6, kvco=8.7e9 * scale, tau=1e-9, ci=1.8e-12,
                  up_i=32 * 0.18e-6 * scale, up_p=32 * 0.6e-6 * scale, units_i=np.full(32, 0.18e-6 * scale),
                  units_p=units, width=600e-12)
    values.update(changes)
    return params.Loop(**values)


def fractional(fraction, cycles, **settings):
    code = logic_ref.fraction_code(fraction)
    found = logic_ref.sequence(logic_ref.Settings(14, code, **settings), cycles)
    return params.ratio_of(14, code), dict(ratio=found["ratio"], sel=found["sel"], swap=found["swap"])


def test_proportional_box_removes_kp_over_one_plus_kp_each_cycle():
    # the up pulse leads Div1, so the ring speeds up before Div1 and a lag e is met as e / (1 + kp)
    loop = loop_at(kvco=1.0, tau=1e-13)
    kp = linear.gains(loop)[0]
    result = edge.run(loop, edge.constant_sequence(14, 64), 12, samples=1, start_error=50e-12)
    lag = (result["box_div1"] - result["box_ref"])[:10]
    assert np.allclose(lag[1:] / lag[:-1], 1 / (1 + kp), rtol=1e-6)
    assert lag[0] > 0


def test_late_up_current_sets_the_static_lag():
    loop = loop_at(up_i=32 * 0.18e-6 * 1.05)
    assert edge.static_lag(loop) == pytest.approx(-0.05 * 600e-12)
    result = edge.run(loop, edge.constant_sequence(14, 2000), 1500, samples=1)
    lag = (result["box_div1"] - result["box_ref"])[1000:1400]
    assert np.mean(lag) == pytest.approx(-30e-12, abs=0.3e-12)


def test_flop_b_skew_moves_the_output_early_by_the_skew():
    sequence = edge.constant_sequence(14, 3000)
    plain = edge.run(loop_at(), sequence, 2000, samples=1)
    skewed = edge.run(loop_at(skew=5e-12), sequence, 2000, samples=1)
    shift = edge.tie(skewed, 3.5e9)[1500:] - edge.tie(plain, 3.5e9)[1500:]
    assert np.mean(shift) == pytest.approx(-5e-12, abs=0.05e-12)


def test_short_sequence_fails():
    with pytest.raises(edge.SequenceError):
        edge.run(loop_at(), edge.constant_sequence(14, 100), 200)
    with pytest.raises(edge.SequenceError):
        edge.run(loop_at(), dict(ratio=np.full(10, 14), sel=np.zeros(9, dtype=np.uint64), swap=np.zeros(10)), 5)


def test_edge_and_linear_agree_on_a_narrow_loop():
    loop = loop_at(scale=0.5)
    expected = linear.bandwidth(loop)
    found = edge.bandwidth(loop, edge.constant_sequence(14, 40000), expected)
    assert found == pytest.approx(expected, rel=0.05)


def test_edge_bandwidth_does_not_follow_the_modulation_size():
    loop = loop_at(scale=0.5)
    sequence = edge.constant_sequence(14, 40000)
    expected = linear.bandwidth(loop)
    small, large = (edge.bandwidth(loop, sequence, expected, amplitude=a) for a in (2e-12, 5e-12))
    assert large == pytest.approx(small, rel=0.01)


def test_edge_bandwidth_ignores_the_fractional_pattern():
    # at 17.9 the pattern's 25 MHz tone lies next to the -3 dB point, and a box that is 1.3 unit boxes off
    # at k = 32 makes it loud
    ratio, sequence = fractional(0.9, 3000)
    sequence = dict(sequence, ratio=sequence["ratio"] + 3)
    ratio += 3
    plain = loop_at(ratio)
    bent = plain.with_(charge_i=np.interp(np.arange(33), [0, 16, 32], [0.0, -0.3, 1.0]) * 0.18e-6 / 3.5e9,
                       charge_p=np.interp(np.arange(33), [0, 16, 32], [0.0, -0.3, 1.0]) * 0.6e-6 / 3.5e9)
    expected = linear.bandwidth(plain)
    found = [edge.bandwidth(loop, sequence, expected) for loop in (plain, bent)]
    assert found[1] == pytest.approx(found[0], rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: near the 20 MHz target the half-period delay puts the linear "
                   "-3 dB point 8.8% above the edge-by-edge one (18.07 against 16.60 MHz)")
def test_edge_and_linear_agree_at_the_design_bandwidth():
    loop = loop_at()
    expected = linear.bandwidth(loop)
    found = edge.bandwidth(loop, edge.constant_sequence(14, 40000), expected)
    assert found == pytest.approx(expected, rel=0.05)


def test_compensated_box_removes_the_quantization_error():
    ratio, sequence = fractional(0.3, 20000)
    loop = loop_at(ratio)
    plain, _ = spur.spur(loop, sequence, skip=FREF)
    sequence = dict(sequence, sel=np.zeros_like(sequence["sel"]))
    uncompensated, _ = spur.spur(loop, sequence, skip=FREF)
    assert uncompensated > plain + 20


def test_swapping_whitens_the_skew_spur():
    ratio, swapped = fractional(0.0627, 20000)
    _, fixed = fractional(0.0627, 20000, swap=False)
    loop = loop_at(ratio, skew=5e-12)
    assert spur.spur(loop, fixed, skip=FREF)[0] > spur.spur(loop, swapped, skip=FREF)[0] + 6


@pytest.mark.xfail(strict=True, reason="listed miss: with the up current 5% high at 0.0013 the largest tone "
                   "is the reference spur at -38.6 dBc, from the static lead of Div1 (-30 ps) against the up pulse")
def test_high_up_current_keeps_the_spur_low():
    ratio, sequence = fractional(0.0013, 20000)
    loop = loop_at(ratio)
    loop = loop.with_(up_i=loop.up_i * 1.05, up_p=loop.up_p * 1.05)
    assert spur.spur(loop, sequence)[0] < -45


@pytest.mark.xfail(strict=True, reason="listed miss: the pulse shape inside the box leaves a -43.9 dBc tone at "
                   "0.0013 with the up current 5% high, at an 18 MHz loop")
def test_high_up_current_keeps_the_fractional_spur_low():
    ratio, sequence = fractional(0.0013, 20000)
    loop = loop_at(ratio)
    loop = loop.with_(up_i=loop.up_i * 1.05, up_p=loop.up_p * 1.05)
    assert spur.spur(loop, sequence, skip=FREF)[0] < -45


def test_supply_ripple_beyond_the_loop_passes_at_the_open_loop_size():
    loop = loop_at(scale=0.05, ratio=10.0, supply_k=1e9)
    found = supply.tie_pp(loop, edge.constant_sequence(10, 2000), 100e6, settle=2e-6)
    expected = 2 * 1e9 * 2e-3 / (2 * np.pi * 100e6) / 2.5e9
    assert found == pytest.approx(expected, rel=0.05)


def test_boxes_past_width_known_records_in_both_orders():
    width = 600e-12
    ref = np.array([0.0, 4e-9, 8e-9, 12e-9, np.nan])
    div1 = ref + np.array([0.1, 1.1, 0.5, 1.2, 0.3]) * width
    result = dict(box_ref=ref, box_div1=div1)
    assert edge.boxes_past_width(result, width) == 2
    assert edge.boxes_past_width(dict(box_ref=ref[::-1], box_div1=div1[::-1]), width) == 2
    assert edge.boxes_past_width(result, width, after=6e-9) == 1
    assert edge.boxes_past_width(result, 2 * width) == 0


def test_boxes_past_width_garbled_fails():
    with pytest.raises(ValueError):
        edge.boxes_past_width(dict(box_ref=np.zeros(3), box_div1=np.zeros(2)), 600e-12)
    with pytest.raises(ValueError):
        edge.boxes_past_width(dict(box_ref=np.full(3, np.nan), box_div1=np.zeros(3)), 600e-12)
    with pytest.raises(ValueError):
        edge.boxes_past_width(dict(box_ref=np.zeros(3), box_div1=np.zeros(3)), float("nan"))


def test_a_low_up_current_overflows_the_box():
    # a ratio r puts Div1 W (1 - r) behind the reference, and the fraction moves it by up to one VCO period
    ratio, sequence = fractional(0.3, 3000)
    matched = loop_at(ratio)
    low = matched.with_(up_i=matched.up_i * 0.3, up_p=matched.up_p * 0.3)
    for loop, overflowing in ((matched, False), (low, True)):
        result = edge.run(loop, sequence, 2000, samples=1)
        past = edge.boxes_past_width(result, loop.width, after=1000 / FREF)
        assert (past > 0) == overflowing
