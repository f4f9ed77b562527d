import numpy as np
import pytest

from cpll import linear

FREF = 250e6


def test_proportional_loop_crosses_at_kp_fref_over_two_pi():
    got = linear.margins(0.3, 0.0, 0.0, 1e15)
    assert got["fc"] == pytest.approx(0.3 * FREF / (2 * np.pi), rel=1e-6)
    assert got["pm"] == pytest.approx(90.0, abs=1e-6)
    assert got["fz"] == 0


def test_delay_and_pole_take_their_phase():
    plain = linear.margins(0.3, 0.0, 2e-9, 1e15)
    assert plain["pm"] == pytest.approx(90 - 360 * plain["fc"] * 2e-9, abs=1e-6)
    pole = linear.margins(0.3, 0.0, 0.0, 60e6)
    assert pole["pm"] == pytest.approx(90 - np.degrees(np.arctan(pole["fc"] / 60e6)), abs=1e-6)


def test_zero_at_ki_over_kp_and_its_phase_lead():
    got = linear.margins(0.3, 0.3 ** 2 / 4, 0.0, 1e15)
    assert got["fz"] == pytest.approx(0.3 * FREF / (2 * np.pi) / 4, rel=1e-9)
    assert got["pm"] == pytest.approx(np.degrees(np.arctan(got["fc"] / got["fz"])), abs=1e-6)
    assert got["fc"] > 0.3 * FREF / (2 * np.pi)


def test_bad_gains_fail():
    with pytest.raises(ValueError):
        linear.margins(0.0, 0.01, 2e-9, 60e6)
    with pytest.raises(ValueError):
        linear.margins(0.3, -0.01, 2e-9, 60e6)
