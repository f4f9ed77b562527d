import numpy as np
import pytest

from cpll import logic_ref, logic_run

CYCLES = 300


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    settings = [logic_run.Setting(14, logic_ref.fraction_code(0.3)),
                logic_run.Setting(10, logic_ref.fraction_code(0.0627), dwa=False),
                logic_run.Setting(17, logic_ref.fraction_code(0.5 - 2**-20), swap=False)]
    return settings, logic_run.run(settings, CYCLES, tmp_path_factory.mktemp("logic"))


def test_rtl_sequences_match_the_reference(recorded):
    settings, found = recorded
    for setting, sequence in zip(settings, found):
        reference = logic_ref.sequence(logic_ref.Settings(setting.integer, setting.fraction, setting.dsm,
                                                          setting.dwa, setting.swap), CYCLES)
        assert np.array_equal(sequence["ratio"], reference["ratio"])
        assert np.array_equal(sequence["sel"], reference["sel"])
        assert np.array_equal(sequence["swap"], reference["swap"])
        assert np.array_equal(logic_run.units(sequence["sel"][1:]), (sequence["code"] + sequence["carry"])[:-1])


def test_settings_take_effect(recorded):
    _, (plain, no_dwa, no_swap) = recorded
    assert np.any(plain["swap"] == 1) and np.all(no_swap["swap"] == 0)
    # without DWA every selection starts at unit 0
    words = no_dwa["sel"][no_dwa["sel"] > 0]
    assert np.all(words & np.uint64(1))


def test_ratio_counts_make_the_lag_that_the_next_box_cancels(recorded):
    settings, (plain, *_) = recorded
    ratio = params_ratio(settings[0])
    count = np.concatenate([[0], np.cumsum(plain["ratio"])[:-1]])
    lag = count - np.arange(CYCLES) * ratio
    error = 32 * lag - logic_run.units(plain["sel"])
    # the 5-bit requantizer and its first-order carry leave less than two units, a slip of one edge far more
    assert np.ptp(error[2:]) < 2


def params_ratio(setting):
    return setting.integer + setting.fraction / 2**20


def test_impossible_words_fail():
    setting = logic_run.Setting(14, 1000)
    good = dict(ratio=np.array([14, 15]), code=np.array([0, 31]), carry=np.array([0, 1]),
                sel=np.array([0, 3], dtype=np.uint64), swap=np.array([0, 1]))
    assert logic_run.check(good, setting) is good
    with pytest.raises(logic_run.LogicError):
        logic_run.check(dict(good, ratio=np.array([14, 16])), setting)
    with pytest.raises(logic_run.LogicError):
        logic_run.check(dict(good, code=np.array([0, 32])), setting)
    with pytest.raises(logic_run.LogicError):
        logic_run.check(dict(good, sel=np.array([0, 1 << 32], dtype=np.uint64)), setting)
    with pytest.raises(ValueError):
        logic_run.run([], 10, "unused")


def test_a_count_for_each_setting(tmp_path):
    settings = [logic_run.Setting(14, logic_ref.fraction_code(0.3)), logic_run.Setting(10, 0)]
    found = logic_run.run(settings, [40, 25], tmp_path)
    assert [sequence["ratio"].size for sequence in found] == [40, 25]
    reference = logic_ref.sequence(logic_ref.Settings(14, logic_ref.fraction_code(0.3), True, True, True), 40)
    assert np.array_equal(found[0]["sel"], reference["sel"])
    with pytest.raises(ValueError):
        logic_run.run(settings, [40], tmp_path)
    with pytest.raises(ValueError):
        logic_run.run(settings, [40, 0], tmp_path)
