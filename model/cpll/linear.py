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


def gains(loop):
    """kp, ki and the pole fp of a measured loop, in the form of open_loop."""
    n = loop.ratio
    kp = loop.kicco * loop.sink_p / (n * loop.fref)
    ki = loop.kvco * loop.sink_i / (n * loop.ci * loop.fref ** 2)
    return kp, ki, 1 / (2 * np.pi * loop.tau)


def rational(loop):
    """L(s) without its delay, as a transfer function:
    (Kicco Ip + Kvco Ii / (s Ci)) / (N s (1 + s tau)), with Ip and Ii the 32 sinks of each pump."""
    import control

    n = loop.ratio
    numerator = [loop.kicco * loop.sink_p * loop.ci, loop.kvco * loop.sink_i]
    denominator = [n * loop.ci * loop.tau, n * loop.ci, 0, 0]
    return control.tf(numerator, denominator)


def loop_gain(loop, f):
    """L(j 2 pi f) with the loop delay."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    response = rational(loop)(1j * w)
    return np.asarray(response).reshape(w.shape) * np.exp(-1j * w * loop.delay)


def closed_loop(loop, f):
    """Reference phase to output phase over N."""
    gain = loop_gain(loop, f)
    return gain / (1 + gain)


def bandwidth(loop):
    """-3 dB frequency of closed_loop, above its peak."""
    kp, ki, fp = gains(loop)
    guess = kp * loop.fref / (2 * np.pi)
    grid = np.geomspace(guess / 20, min(guess * 50, loop.fref / 2), 2000)
    level = np.abs(closed_loop(loop, grid)) ** 2 - 0.5
    above = np.flatnonzero(level >= 0)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("no -3 dB point inside the search grid")
    last = above[-1]
    crossing = lambda f: abs(closed_loop(loop, f)[0]) ** 2 - 0.5  # noqa: E731
    return float(brentq(crossing, grid[last], grid[last + 1], xtol=1e-3))


def phase_margin(loop):
    kp, ki, fp = gains(loop)
    return margins(kp, ki, loop.delay, fp, loop.fref)
