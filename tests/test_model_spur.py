import numpy as np
import pytest

from cpll import lock, spur

FOUT = 3.5e9
RATE = 2e9


def phase_of(tones, n=1 << 14):
    t = np.arange(n) / RATE
    theta = sum(a * np.sin(2 * np.pi * f * t + 0.3) for a, f in tones)
    return t, FOUT * t + theta / (2 * np.pi) + 12.25


def test_tone_of_known_size_between_bins():
    t, phase = phase_of([(0.01, 3.3e6 + 17e3)])
    dbc, where = spur.largest_tone(t, phase, FOUT)
    assert dbc == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert where == pytest.approx(3.317e6, abs=2 * RATE / t.size)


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


def test_one_spectrum_gives_both_figures():
    t, phase = phase_of([(0.05, 250e6), (0.001, 7e6)])
    found = spur.sidebands(t, phase, FOUT)
    assert spur.loudest(*found) == spur.largest_tone(t, phase, FOUT)
    assert spur.loudest(*found, skip=250e6)[0] == pytest.approx(20 * np.log10(0.0005), abs=0.05)
    assert spur.loudest(*found, skip=250e6)[1] == pytest.approx(7e6, abs=2 * RATE / t.size)


def test_detrended_removes_a_line_and_keeps_the_rest():
    t = np.arange(1000) * 1e-9 + 5e-6
    wave = 1e-3 * np.sin(2 * np.pi * np.arange(1000) / 100)
    assert np.allclose(spur.detrended(t, 3.0 - 2e6 * t), 0.0, atol=1e-9)
    assert np.allclose(spur.detrended(t, wave + 3.0 - 2e6 * t), spur.detrended(t, wave), atol=1e-9)
    line = np.polyval(np.polyfit(t - t[0], wave, 1), t - t[0])
    assert np.allclose(spur.detrended(t, wave), wave - line, atol=1e-12)


def test_garbled_records_fail():
    t, phase = phase_of([(0.01, 5e6)])
    with pytest.raises(ValueError):
        spur.largest_tone(t, phase[:-1], FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone(np.r_[t[:-1], t[-1] + 1e-6], phase, FOUT)
    with pytest.raises(ValueError):
        spur.largest_tone(t, np.r_[phase[:-1], np.nan], FOUT)
    with pytest.raises(ValueError):
        spur.worst([])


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


def test_lock_budget_counts_the_search_cycles():
    assert lock.search_cycles() == 3 * (8 + 32) + 2 * (8 + 64) + 8
    assert lock.lock_time(0.4e-6, 250e6) == pytest.approx(0.05e-6 + 272 * 4e-9 + 0.4e-6)
