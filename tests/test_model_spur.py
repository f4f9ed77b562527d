import numpy as np
import pytest
from scipy.special import jv

from cpll import lock, spur

FOUT = 3.5e9
RATE = 2e9


def phase_of(tones, n=1 << 14, offset=0.0):
    t = np.arange(n) / RATE
    theta = sum(a * np.sin(2 * np.pi * f * t + 0.3) for a, f in tones)
    return t, (FOUT + offset) * t + theta / (2 * np.pi) + 12.25


def level_at(t, phase, where):
    freq, level = spur.sidebands(t, phase, FOUT)
    near = np.abs(freq - where) <= 2 * freq[1]
    return 20 * np.log10(level[near].max())


def test_tone_of_known_size_between_bins():
    t, phase = phase_of([(0.01, 3.3e6 + 17e3)])
    dbc, where = spur.largest_tone(t, phase, FOUT)
    assert dbc == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert where == pytest.approx(3.317e6, abs=2 * RATE / t.size)


def test_large_tone_reads_its_bessel_values():
    # 2.78 rad peak: the small-angle formula gives +2.9 dBc, the spectrum J1 at the tone and J2 at twice it
    t, phase = phase_of([(2.78, 3.3e6 + 17e3)])
    assert 20 * np.log10(jv(1, 2.78)) == pytest.approx(-7.61, abs=0.01)
    assert level_at(t, phase, 3.317e6) == pytest.approx(20 * np.log10(jv(1, 2.78)), abs=0.2)
    dbc, where = spur.largest_tone(t, phase, FOUT)
    assert dbc == pytest.approx(20 * np.log10(jv(2, 2.78)), abs=0.2)
    assert where == pytest.approx(2 * 3.317e6, abs=2 * RATE / t.size)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_of_two_tones_in_both_orders(order):
    tones = [(0.01, 5e6), (0.003, 40e6)][::order]
    t, phase = phase_of(tones)
    assert spur.largest_tone(t, phase, FOUT)[0] == pytest.approx(20 * np.log10(0.005), abs=0.05)


def test_tones_near_the_carrier_and_skipped_harmonics_are_left_out():
    # 65.5 us, as the bench's record, so the 20 kHz tone's main lobe ends short of 100 kHz
    t, phase = phase_of([(0.05, 20e3), (0.001, 7e6)], n=1 << 17)
    assert spur.largest_tone(t, phase, FOUT)[0] == pytest.approx(20 * np.log10(0.0005), abs=0.05)
    t, phase = phase_of([(0.05, 250e6), (0.001, 7e6)])
    assert spur.largest_tone(t, phase, FOUT)[0] == pytest.approx(20 * np.log10(0.025), abs=0.05)
    assert spur.largest_tone(t, phase, FOUT, skip=250e6)[0] == pytest.approx(20 * np.log10(0.0005), abs=0.05)


@pytest.mark.parametrize("reference, fractional", [(0.05, 0.001), (0.001, 0.05)])
def test_reference_tone_alone_in_both_orders(reference, fractional):
    t, phase = phase_of([(reference, 250e6), (fractional, 7e6)])
    dbc, where = spur.largest_tone(t, phase, FOUT, only=250e6)
    assert dbc == pytest.approx(20 * np.log10(reference / 2), abs=0.05)
    assert where == pytest.approx(250e6, abs=2 * RATE / t.size)
    assert spur.largest_tone(t, phase, FOUT, skip=250e6)[0] == pytest.approx(20 * np.log10(fractional / 2), abs=0.05)


def test_one_spectrum_gives_every_figure():
    t, phase = phase_of([(0.05, 250e6), (0.001, 7e6)])
    found = spur.sidebands(t, phase, FOUT)
    assert spur.loudest(*found) == spur.largest_tone(t, phase, FOUT)
    assert spur.loudest(*found, skip=250e6)[0] == pytest.approx(20 * np.log10(0.0005), abs=0.05)
    assert spur.loudest(*found, skip=250e6)[1] == pytest.approx(7e6, abs=2 * RATE / t.size)
    assert spur.loudest(*found, only=250e6)[0] == pytest.approx(20 * np.log10(0.025), abs=0.05)


def test_off_frequency_record_fails():
    # detrended, a record 1 MHz off read -221 dBc
    t, phase = phase_of([], n=1 << 17, offset=1e6)
    with pytest.raises(spur.Unlocked):
        spur.sidebands(t, phase, FOUT)
    t, phase = phase_of([(0.01, 5e6)], n=1 << 17, offset=-100e3)
    with pytest.raises(spur.Unlocked):
        spur.largest_tone(t, phase, FOUT)


def test_slow_large_tone_is_not_taken_for_a_frequency_error():
    t, phase = phase_of([(2.78, 325e3)], n=1 << 17)
    assert abs(spur.frequency_error(t, phase, FOUT)) * t[-1] < 1
    assert level_at(t, phase, 325e3) == pytest.approx(20 * np.log10(jv(1, 2.78)), abs=0.2)


@pytest.mark.parametrize("offset", [2e3, -2e3])
def test_frequency_error_known_answer(offset):
    t, phase = phase_of([(0.01, 5e6)], offset=offset)
    assert spur.frequency_error(t, phase, FOUT) == pytest.approx(offset, rel=0.01)


def test_detrended_removes_a_line_and_keeps_the_rest():
    t = np.arange(1000) * 1e-9 + 5e-6
    wave = 1e-3 * np.sin(2 * np.pi * np.arange(1000) / 100)
    assert np.allclose(spur.detrended(t, 3.0 - 2e6 * t), 0.0, atol=1e-9)
    assert np.allclose(spur.detrended(t, wave + 3.0 - 2e6 * t), spur.detrended(t, wave), atol=1e-9)
    line = np.polyval(np.polyfit(t - t[0], wave, 1), t - t[0])
    assert np.allclose(spur.detrended(t, wave), wave - line, atol=1e-12)


def test_garbled_or_empty_records_fail():
    t, phase = phase_of([(0.01, 5e6)])
    with pytest.raises(ValueError):
        spur.largest_tone(t, phase[:-1], FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone(np.r_[t[:-1], t[-1] + 1e-6], phase, FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone(t, np.r_[phase[:-1], np.nan], FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone([], [], FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone(t, "garbled", FOUT)
    with pytest.raises(ValueError):
        spur.worst([])


TREF = 4e-9
FIRST_REF = 2.5e-9


def sawtooth(heights, samples=16):
    """A TIE that ramps from zero to each cycle's height and falls back at the reference edge."""
    t = np.arange(len(heights) * samples) * TREF / samples
    cycle = np.floor((t - FIRST_REF) / TREF + 1e-9).astype(int) + 1
    phase = (t - FIRST_REF) / TREF - np.floor((t - FIRST_REF) / TREF + 1e-9)
    return t, np.asarray(heights, dtype=float)[np.clip(cycle, 0, len(heights) - 1)] * phase


@pytest.mark.parametrize("order", [1, -1])
def test_within_cycle_pp_picks_the_largest_whole_cycle_in_both_orders(order):
    heights = ([3e-12, 8e-12] + [5e-12] * 4)[::order]
    t, tie = sawtooth(heights)
    assert spur.within_cycle_pp(t, tie, TREF, FIRST_REF) == pytest.approx(8e-12 * 15 / 16, rel=1e-6)
    assert spur.within_cycle_pp(t, -tie, TREF, FIRST_REF) == pytest.approx(8e-12 * 15 / 16, rel=1e-6)


def test_within_cycle_pp_leaves_out_the_partial_cycles():
    t, tie = sawtooth([5e-12] * 6)
    tie[:4] += 50e-12
    tie[-3:] -= 50e-12
    assert spur.within_cycle_pp(t, tie, TREF, FIRST_REF) == pytest.approx(5e-12 * 15 / 16, rel=1e-6)


def test_within_cycle_pp_garbled_fails():
    t, tie = sawtooth([5e-12] * 6)
    with pytest.raises(ValueError):
        spur.within_cycle_pp(t, tie[:-1], TREF, FIRST_REF)
    with pytest.raises(ValueError):
        spur.within_cycle_pp(t, np.r_[tie[:-1], np.nan], TREF, FIRST_REF)
    with pytest.raises(ValueError):
        spur.within_cycle_pp(t[:10], tie[:10], TREF, FIRST_REF)
    with pytest.raises(ValueError):
        spur.within_cycle_pp(t[::16], tie[::16], TREF, FIRST_REF)


def test_band_rms_of_a_sine():
    t, phase = phase_of([(0.02, 10e6), (0.02, 300e6)])
    expected = 0.02 / (2 * np.pi * FOUT) / np.sqrt(2)
    assert spur.band_rms(t, phase, FOUT) == pytest.approx(expected, rel=0.01)


def test_worst_picks_the_largest_in_both_orders():
    figures = [(-50.0, 1e6, "a"), (-40.0, 2e6, "b")]
    assert spur.worst(figures)[2] == "b"
    assert spur.worst(figures[::-1])[2] == "b"


def test_settle_time_known_answers():
    times = np.arange(400) * 4e-9
    error = 300e-12 * np.exp(-times / 100e-9)
    expected = 100e-9 * np.log(300 / 20)
    assert lock.settle_time(times, error) == pytest.approx(expected, abs=4e-9)
    assert lock.settle_time(times, error + 1e-9) == pytest.approx(expected, abs=4e-9)
    ringing = 50e-12 * np.sin(2 * np.pi * times / 80e-9)
    assert lock.settle_time(times, ringing) == np.inf


def test_settle_time_garbled_fails():
    with pytest.raises(ValueError):
        lock.settle_time(np.arange(50), np.zeros(50))
    with pytest.raises(ValueError):
        lock.settle_time(np.arange(400), np.zeros(399))


def test_lock_time_adds_the_start_up_cycles_to_the_settling():
    assert lock.lock_time(0.4e-6, 250e6, 467) == pytest.approx(467 * 4e-9 + 0.4e-6)
    assert lock.lock_time(0.1e-6, 250e6, 100) < lock.lock_time(0.1e-6, 250e6, 200)
    with pytest.raises(ValueError):
        lock.lock_time(0.4e-6, 250e6, 0)
