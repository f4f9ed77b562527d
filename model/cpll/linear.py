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


PADE_ORDER = 8


def slowest_mode(numerator, denominator, delay):
    """Time constant in s of the slowest closed-loop mode of L(s) = numerator / denominator * exp(-s delay),
    polynomials in s highest power first, with the delay as a Pade approximant. An unstable loop has none."""
    numerator = np.trim_zeros(np.atleast_1d(np.asarray(numerator, dtype=float)), "f")
    denominator = np.trim_zeros(np.atleast_1d(np.asarray(denominator, dtype=float)), "f")
    if numerator.size == 0 or denominator.size == 0:
        raise ValueError("an empty numerator or denominator")
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator)) and np.isfinite(delay)):
        raise ValueError("the loop's coefficients and delay must be finite")
    if delay < 0:
        raise ValueError("the delay must not be negative")
    if numerator.size >= denominator.size:
        raise ValueError("the loop gain must fall at high frequency")

    # in the time unit of the delay, so that the coefficients stay near one
    unit = delay if delay > 0 else 1.0
    numerator = numerator * unit ** -np.arange(numerator.size - 1, -1, -1)
    denominator = denominator * unit ** -np.arange(denominator.size - 1, -1, -1)
    if delay > 0:
        import control

        pade_num, pade_den = control.pade(1.0, PADE_ORDER)
    else:
        pade_num, pade_den = [1.0], [1.0]
    characteristic = np.polyadd(np.polymul(denominator, pade_den), np.polymul(numerator, pade_num))
    poles = np.roots(characteristic / characteristic[0]) / unit
    slowest = float(np.max(poles.real))
    if slowest >= 0:
        raise ValueError(f"the closed loop is unstable (a pole at {slowest:.3g} 1/s)")
    return -1 / slowest


def slow_mode(loop):
    """Time constant of the slowest closed-loop mode of a measured loop, loop delay included."""
    n = loop.ratio
    numerator = [loop.kicco * loop.sink_p * loop.ci, loop.kvco * loop.sink_i]
    denominator = [n * loop.ci * loop.tau, n * loop.ci, 0, 0]
    return slowest_mode(numerator, denominator, loop.delay)


def worst_slow_mode(rows):
    """The row whose slowest closed-loop mode is the longest."""
    if not rows:
        raise ValueError("no rows")
    for row in rows:
        value = row["slow"]
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"slow mode {value!r} is not a positive time")
    return max(rows, key=lambda row: row["slow"])


def phase_margin(loop):
    kp, ki, fp = gains(loop)
    return margins(kp, ki, loop.delay, fp, loop.fref)
