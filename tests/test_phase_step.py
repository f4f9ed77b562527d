import numpy as np
import pytest

from cpll import edge, logic_ref, params, phase_step

TREF = 4e-9
TVCO = TREF / 14.3
STEP = -250e-12


def units_pattern(boxes=13):
    return np.array([0, 9, 19, 28, 6, 16, 25, 3, 13, 22, 32, 10, 19][:boxes])


def run_edges(errors, units, static=20e-12, step=STEP, first=2e-9):
    """Reference, Div0 and Div1 edges whose boxes carry the given phase errors, the warm-up's first."""
    index = np.arange(units.size)
    ref = first + index * TREF + np.where(index >= 2, step, 0.0)
    div1 = ref + static + units * TVCO / 32 + errors
    return ref, div1 - TVCO, div1


def decay(step=STEP, factor=0.6):
    """Two warm-up boxes at lock, then the step falling by factor a cycle."""
    return np.concatenate([[0.0, 0.0], step * factor ** np.arange(11)])


def test_phase_errors_known_answer():
    units = units_pattern()
    ref, div0, div1 = run_edges(decay(), units)
    div0_box, div1_box = phase_step.box_edges(ref, div0, div1, TREF)
    errors, lag0 = phase_step.phase_errors(div1_box - ref, units, TVCO)
    assert lag0 == pytest.approx(20e-12, abs=1e-16)
    assert errors == pytest.approx(decay()[2:], abs=1e-16)
    assert errors[0] == pytest.approx(STEP, abs=1e-16)
    assert phase_step.residual_pct(errors, STEP) == pytest.approx(100 * 0.6**10, rel=1e-9)


def test_units_taken_with_the_wrong_sign_or_scale_are_caught():
    units = units_pattern()
    ref, _, div1 = run_edges(decay(), units)
    lags = div1 - ref
    right, _ = phase_step.phase_errors(lags, units, TVCO)
    twice, _ = phase_step.phase_errors(lags, units, 2 * TVCO)
    flipped, _ = phase_step.phase_errors(lags + 2 * units * TVCO / 32, units, TVCO)
    assert np.max(np.abs(twice - right)) > 50e-12
    assert np.max(np.abs(flipped - right)) > 50e-12


def test_a_correction_of_the_wrong_sign_leaves_more_than_the_step():
    errors = STEP * 1.1 ** np.arange(11)
    assert phase_step.residual_pct(errors, STEP) > 100
    assert phase_step.residual_pct(-errors, STEP) > 100


def test_residual_fails_on_short_or_broken_input():
    with pytest.raises(ValueError):
        phase_step.residual_pct(np.zeros(10), STEP)
    with pytest.raises(ValueError):
        phase_step.residual_pct(np.zeros(11), 0.0)
    broken = np.zeros(11)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        phase_step.residual_pct(broken, STEP)


def test_agreement_takes_the_worst_cycle_in_either_order():
    errors = decay()[2:]
    first = errors.copy()
    second = errors.copy()
    first[3] += 30e-12
    first[7] -= 10e-12
    second[3] += 10e-12
    second[7] -= 30e-12
    assert phase_step.agree_pct(first, errors, STEP) == pytest.approx(12.0)
    assert phase_step.agree_pct(second, errors, STEP) == pytest.approx(12.0)
    assert phase_step.agree_pct(errors, first, STEP) == pytest.approx(12.0)


def test_agreement_leaves_out_the_step_cycle_and_catches_a_factor_of_two():
    errors = decay()[2:]
    model = errors.copy()
    model[0] += 100e-12
    assert phase_step.agree_pct(model, errors, STEP) == pytest.approx(0.0)
    assert phase_step.agree_pct(2 * errors, errors, STEP) == pytest.approx(100 * 0.6, rel=1e-9)
    assert phase_step.agree_pct(-errors, errors, STEP) == pytest.approx(200 * 0.6, rel=1e-9)
    with pytest.raises(ValueError):
        phase_step.agree_pct(model[:10], errors, STEP)


def test_missing_edges_fail():
    units = units_pattern()
    ref, div0, div1 = run_edges(decay(), units)
    with pytest.raises(ValueError):
        phase_step.box_edges(ref, div0, np.delete(div1, 5), TREF)
    with pytest.raises(ValueError):
        phase_step.box_edges(ref, np.delete(div0, 5), div1, TREF)
    with pytest.raises(ValueError):
        phase_step.box_edges(ref, div0, [], TREF)
    with pytest.raises(ValueError):
        phase_step.phase_errors(div1[:2] - ref[:2], units[:2], TVCO)
    with pytest.raises(ValueError):
        phase_step.phase_errors(div1 - ref, units[:-1], TVCO)
    with pytest.raises(ValueError):
        phase_step.phase_errors(div1 - ref, np.where(units == 32, 33, units), TVCO)


def test_divide_counts_and_miscounts():
    clock = 1e-9 + np.arange(200) * TVCO + 0.3 * TVCO
    ratios = np.array([14, 15, 14, 14, 15, 14, 14, 15, 14, 14])
    div0 = 1e-9 + np.concatenate([[0], np.cumsum(ratios)]) * TVCO + 0.05 * TVCO
    counts = phase_step.divide_counts(div0, clock)
    assert counts.tolist() == ratios.tolist()
    assert phase_step.miscounts(counts, ratios) == 0
    wrong = ratios.copy()
    wrong[[2, 6]] += 1
    assert phase_step.miscounts(counts, wrong) == 2
    assert phase_step.miscounts(wrong, counts) == 2
    with pytest.raises(ValueError):
        phase_step.miscounts(counts, ratios[:-1])
    with pytest.raises(ValueError):
        phase_step.miscounts([], [])
    with pytest.raises(ValueError):
        phase_step.divide_counts(div0, None)


def test_a_dropped_clock_edge_is_a_miscount():
    clock = 1e-9 + np.arange(200) * TVCO + 0.3 * TVCO
    ratios = np.array([14, 15, 14, 14, 15])
    div0 = 1e-9 + np.concatenate([[0], np.cumsum(ratios)]) * TVCO + 0.05 * TVCO
    counts = phase_step.divide_counts(div0, np.delete(clock, 20))
    assert phase_step.miscounts(counts, ratios) == 1


def test_logic_levels_and_words():
    t = np.linspace(0, 10e-9, 1001)
    table = {"a": np.where(t > 4e-9, 0.7, 0.0), "b": np.where(t > 6e-9, 0.0, 0.7)}
    bits = phase_step.levels_at(t, table, ["a", "b"], [3e-9, 5e-9, 7e-9], 0.7)
    assert bits.tolist() == [[0, 1], [1, 1], [1, 0]]
    assert phase_step.words(bits).tolist() == [2, 3, 1]
    assert phase_step.popcount([0, 3, 0xFFFFFFFF]).tolist() == [0, 2, 32]
    with pytest.raises(ValueError):
        phase_step.levels_at(t, table, ["a", "c"], [3e-9], 0.7)
    with pytest.raises(ValueError):
        phase_step.levels_at(t, table, ["a"], [11e-9], 0.7)


def test_retimer_skew_known_answer_and_sign():
    clock = np.arange(400) * TVCO
    swap = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    div1 = clock[np.arange(8) * 14 + 3] + 40e-12 + np.where(swap == 0, 5e-12, 0.0)
    assert phase_step.retimer_skew(div1, clock, swap) == pytest.approx(5e-12, abs=1e-16)
    assert phase_step.retimer_skew(div1, clock, 1 - swap) == pytest.approx(-5e-12, abs=1e-16)
    with pytest.raises(ValueError):
        phase_step.retimer_skew(div1, clock, np.zeros(8))
    with pytest.raises(ValueError):
        phase_step.retimer_skew(div1, clock, swap[:-1])


def test_alignment_with_the_reference_model():
    found = logic_ref.sequence(logic_ref.Settings(14, logic_ref.fraction_code(0.3)), 80)
    keys = list(zip(found["sel"].tolist(), found["ratio"].tolist(), found["swap"].tolist()))
    assert phase_step.align(keys[7:20], keys) == 7
    with pytest.raises(ValueError):
        phase_step.align([(0, 14, 0)] * 13, keys)
    with pytest.raises(ValueError):
        phase_step.align([(0, 14, 0)], [(0, 14, 0), (0, 14, 0)])


def loop_at(**changes):
    values = dict(ratio=14.3, kicco=0.6 * 3.5e9 / 45e-6, kvco=8.7e9, tau=1e-9, ci=1.8e-12, up_i=32 * 0.18e-6,
                  up_p=32 * 0.6e-6, units_i=np.full(32, 0.18e-6), units_p=np.full(32, 0.6e-6), width=600e-12)
    values.update(changes)
    return params.Loop(**values)


def model_errors(loop, step):
    # reference edges late by the step's size give a Div1 lag short by it
    found = logic_ref.sequence(logic_ref.Settings(14, logic_ref.fraction_code(0.3)), 60)
    sequence = dict(ratio=found["ratio"], sel=found["sel"], swap=found["swap"])
    result = edge.run(loop, sequence, 15, samples=1, ref_step=-step, step_at=2)
    lags = result["box_div1"][:13] - result["box_ref"][:13]
    return phase_step.phase_errors(lags, result["box_units"][:13], 1 / loop.fout)[0]


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_model_step_starts_at_the_step_and_is_corrected(step):
    # the proportional up current that flows before Div1 moves e(0) off d, more where the reference
    # comes early and the up pulse opens before Div1 for longer
    errors = model_errors(loop_at(), step)
    assert errors[0] == pytest.approx(step, rel=0.05 if step < 0 else 0.15)
    assert phase_step.residual_pct(errors, step) < 50
    assert np.all(np.sign(errors[:3]) == np.sign(step))


def test_model_step_response_follows_the_loop_gain():
    slow = model_errors(loop_at(kvco=8.7e9 / 2, kicco=0.6 * 3.5e9 / 45e-6 / 2), STEP)
    fast = model_errors(loop_at(), STEP)
    assert abs(slow[3]) > abs(fast[3]) + 20e-12


def test_matched_start_meets_the_first_lag():
    # a first lag that the start moves by 0.9 of itself and offsets by 18 ps, as the up pulse does
    start = phase_step.matched_start(lambda s: 0.9 * s - 18e-12, 370e-12, 370e-12)
    assert 0.9 * start - 18e-12 == pytest.approx(370e-12, abs=0.02e-12)
    with pytest.raises(ValueError):
        phase_step.matched_start(lambda s: 5e-12, 370e-12, 370e-12)
