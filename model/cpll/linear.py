"""Linear phase-domain loop: open-loop crossover, zero and phase margin.

Per reference cycle the proportional path removes the share kp of a phase error and the integral path
adds ki of it to the frequency held on Ci, so in continuous time

    L(s) = fref (kp + ki fref / s) / s * exp(-s td) / (1 + s / wp)

with kp = gamma beta (beta = Ip / Isum), ki = gamma (Ii / Isum_vci) (Tref / Ci) gm_vci, the loop
delay td and the summing node's pole wp = gm_diode / Cp.
"""
import numpy as np
from scipy.optimize import brentq

from .design import FREF


def open_loop(f, kp, ki, delay, fp, fref=FREF):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return fref * (kp + ki * fref / s) / s * np.exp(-s * delay) / (1 + s / (2 * np.pi * fp))


def margins(kp, ki, delay, fp, fref=FREF):
    """Crossover fc, integral zero fz and phase margin in degrees."""
    if kp <= 0 or ki < 0 or delay < 0 or fp <= 0:
        raise ValueError("kp and fp must be positive, ki and delay not negative")
    gain = lambda f: abs(open_loop(f, kp, ki, delay, fp, fref)) - 1  # noqa: E731
    guess = kp * fref / (2 * np.pi)
    fc = brentq(gain, guess / 10, guess * 10)
    margin = 180 + np.degrees(np.angle(open_loop(fc, kp, ki, delay, fp, fref)))
    return dict(fc=fc, fz=ki * fref / (2 * np.pi * kp), pm=float(margin))
