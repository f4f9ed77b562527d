import numpy as np
import pytest

from cpll import measure

F_OUT = 3.575e9
F_REF = 250e6


def carrier(cycles=4000):
    return np.arange(cycles) / F_OUT + 1e-9


def test_tone_of_known_amplitude():
    edges = carrier()
    tie = 1e-12 * np.sin(2 * np.pi * F_REF * edges + 0.4)
    got = measure.tone_dbc(edges, tie, F_REF, F_OUT)
    assert got == pytest.approx(20 * np.log10(np.pi * F_OUT * 1e-12), abs=0.1)
    assert got == pytest.approx(-39.0, abs=0.1)


def test_tone_scales_with_amplitude_and_ignores_other_tones():
    edges = carrier()
    small = 1e-12 * np.sin(2 * np.pi * F_REF * edges)
    large = 2e-12 * np.sin(2 * np.pi * F_REF * edges) + 3e-12 * np.sin(2 * np.pi * 0.3 * F_REF * edges)
    assert measure.tone_dbc(edges, large, F_REF, F_OUT) - measure.tone_dbc(edges, small, F_REF, F_OUT) \
        == pytest.approx(6.02, abs=0.1)


def test_tone_ignores_offset_and_ramp():
    edges = carrier()
    tie = 5e-12 + 1e-4 * edges + 1e-13 * np.sin(2 * np.pi * F_REF * edges)
    assert measure.tone_dbc(edges, tie, F_REF, F_OUT) == pytest.approx(-59.0, abs=0.2)


def test_tone_needs_a_whole_period_and_clean_input():
    edges = carrier(10)
    with pytest.raises(ValueError):
        measure.tone_dbc(edges, np.zeros(10), F_REF, F_OUT)
    edges = carrier()
    with pytest.raises(ValueError):
        measure.tone_dbc(edges, np.zeros(edges.size - 1), F_REF, F_OUT)
    tie = np.zeros(edges.size)
    tie[5] = np.nan
    with pytest.raises(ValueError):
        measure.tone_dbc(edges, tie, F_REF, F_OUT)


def sawtooth(edges, rise_ps, fall_ps):
    """Per reference cycle: a jump to rise_ps at the reference edge and a straight ramp to fall_ps."""
    phase = (edges * F_REF) % 1
    return (rise_ps + (fall_ps - rise_ps) * phase) * 1e-12


def test_within_cycle_peak_to_peak_known_answer():
    edges = carrier()
    ref = np.arange(2, 50) / F_REF
    got = measure.within_cycle_pp_ps(edges, sawtooth(edges, 8.8, -5.8), ref)

    # 14 or 15 edges a cycle sample the 14.6 ps ramp
    assert 14.6 * 13 / 14.3 < got < 14.6


def test_within_cycle_peak_to_peak_takes_the_worst_cycle_in_either_order():
    edges = carrier()
    ref = np.arange(2, 50) / F_REF
    tie = sawtooth(edges, 2.0, -2.0)
    first = tie.copy()
    second = tie.copy()
    cycle_a = (edges >= ref[10]) & (edges < ref[11])
    cycle_b = (edges >= ref[30]) & (edges < ref[31])
    first[np.flatnonzero(cycle_a)[3]] += 9e-12
    first[np.flatnonzero(cycle_b)[3]] += 3e-12
    second[np.flatnonzero(cycle_a)[3]] += 3e-12
    second[np.flatnonzero(cycle_b)[3]] += 9e-12
    assert measure.within_cycle_pp_ps(edges, first, ref) == pytest.approx(
        measure.within_cycle_pp_ps(edges, second, ref), rel=1e-6)
    assert measure.within_cycle_pp_ps(edges, first, ref) > 9.0


def test_within_cycle_fails_on_a_cycle_without_edges():
    edges = carrier(100)
    ref = np.array([0.5e-9, 1.0e-9, 30e-9, 34e-9])
    with pytest.raises(ValueError):
        measure.within_cycle_pp_ps(edges, np.zeros(edges.size), ref)
