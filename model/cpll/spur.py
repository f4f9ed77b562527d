import functools

import numpy as np
import scipy.fft
from scipy.signal import windows

from . import edge, measure

EXCLUDE = 100e3
SETTLE_CYCLES = 600
RECORD_CYCLES = 1 << 14
SAMPLES = 8
# a locked record's phase is bounded, so the line fitted through it drifts by a few times its swing at
# most (under a cycle for a 2.8 rad tone), while one slipped reference cycle moves it by about N cycles
# and a 1 MHz error by 65 cycles over the 65.5 us record
DRIFT_CYCLES = 5.0


class Unlocked(ValueError):
    """A record whose mean frequency is off the loop's target."""


def record(t, phase):
    t = measure._increasing("t", t, 16)
    phase = measure._series("phase", phase, 16)
    if phase.size != t.size:
        raise ValueError("t and phase differ in length")
    return t, phase


def frequency_error(t, phase, fout):
    """Mean frequency of a record less fout (Hz), from the least-squares line through the phase."""
    t, phase = record(t, phase)
    return slope(t, phase - measure._number("fout", fout) * t)


def slope(t, y):
    x = t - t.mean()
    return float(np.dot(x, y - y.mean()) / np.dot(x, x))


def sidebands(t, phase, fout, drift=DRIFT_CYCLES):
    """(offset from the carrier, sideband level) of the output, from the spectrum of exp(j theta), where
    theta is the ring phase (in cycles, at uniformly spaced times t) less that of an ideal clock at fout.

    Levels are amplitudes against the whole signal, which is the unmodulated carrier, so a tone of a
    radians peak reads J1(a) and a small one a / 2. Each offset takes the louder of its two sides. A
    flat-top window keeps the levels within a few hundredths of a dB wherever a tone falls between
    bins. A record whose mean frequency error moves its phase by more than drift cycles over its
    length is out of lock and raises Unlocked."""
    t, phase = record(t, phase)
    step = np.diff(t)
    if np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the samples are not uniformly spaced")
    fout = measure._number("fout", fout)
    cycles = phase - fout * t
    error = slope(t, cycles)
    if abs(error) * (t[-1] - t[0]) > measure._number("drift", drift):
        raise Unlocked(f"the record runs {error / 1e3:+.2f} kHz ({error / fout * 1e6:+.3f} ppm) from "
                       f"{fout / 1e9:.6g} GHz, {error * (t[-1] - t[0]):+.1f} cycles over its length")

    window = flattop(t.size)
    theta = 2 * np.pi * cycles
    signal = np.empty(t.size, dtype=complex)
    signal.real = np.cos(theta) * window
    signal.imag = np.sin(theta) * window
    spectrum = np.abs(scipy.fft.fft(signal, overwrite_x=True)) / window.sum()
    half = np.arange(t.size // 2 + 1)
    level = np.maximum(spectrum[half], spectrum[-half % t.size])
    return half / (t.size * step.mean()), level


def near_multiples(freq, spacing, exclude):
    """Bins within the window's main lobe (about five bins) or exclude of a nonzero multiple of spacing."""
    spacing = measure._number("spacing", spacing)
    nearest = np.round(freq / spacing) * spacing
    guard = max(exclude, 6 * freq[1])
    return (nearest != 0) & (np.abs(freq - nearest) <= guard)


def loudest(freq, level, exclude=EXCLUDE, skip=None, only=None):
    """(dBc, frequency) of the largest sideband more than exclude from the carrier and outside the
    carrier's main lobe. skip leaves out the multiples of a frequency (the reference spur and its
    harmonics), and only keeps them alone."""
    keep = freq >= max(exclude, 6 * freq[1])
    if skip is not None:
        keep &= ~near_multiples(freq, skip, exclude)
    if only is not None:
        keep &= near_multiples(freq, only, exclude)
    if not np.any(keep):
        raise ValueError("the record is too short to reach past the excluded band")
    index = np.flatnonzero(keep)[np.argmax(level[keep])]
    return float(20 * np.log10(max(level[index], 1e-300))), float(freq[index])


def largest_tone(t, phase, fout, exclude=EXCLUDE, skip=None, only=None):
    """(dBc, frequency) of the largest sideband of a record, as loudest picks it."""
    return loudest(*sidebands(t, phase, fout), exclude=exclude, skip=skip, only=only)


def detrended(t, y):
    """y less its least-squares straight line over t."""
    x = t - t.mean()
    y = y - y.mean()
    return y - x * (np.dot(x, y) / np.dot(x, x))


@functools.lru_cache(maxsize=4)
def flattop(size):
    window = windows.flattop(size, sym=False)
    window.flags.writeable = False
    return window


def spur(loop, sequence, settle=SETTLE_CYCLES, record=RECORD_CYCLES, samples=SAMPLES, skip=None):
    """Largest tone of one run after settle reference cycles."""
    result = edge.run(loop, sequence, settle + record, samples=samples)
    keep = slice(settle * samples, None)
    return largest_tone(result["t"][keep], result["phase"][keep], loop.fout, skip=skip)


def worst(figures):
    """The largest (dBc, frequency, label) of a list."""
    if not figures:
        raise ValueError("no spur figures")
    return max(figures, key=lambda item: item[0])


def within_cycle_pp(t, tie, tref, first_ref):
    """Largest peak-to-peak of tie among the samples of one reference cycle, over the cycles of the
    record that it holds whole. A cycle runs from one reference edge (first_ref + n tref) to the next,
    and the first and last cycles of the record count as partial."""
    t = measure._increasing("t", t, 2)
    tie = measure._series("tie", tie, 2)
    if tie.size != t.size:
        raise ValueError("t and tie differ in length")
    tref = measure._number("tref", tref)
    if tref <= 0:
        raise ValueError("tref must be positive")
    # a sample on a reference edge opens the next cycle
    cycle = np.floor((t - measure._number("first_ref", first_ref)) / tref + 1e-9)
    starts = np.flatnonzero(np.r_[True, np.diff(cycle) != 0])
    whole = slice(1, -1)
    counts = np.diff(np.r_[starts, t.size])[whole]
    if counts.size == 0:
        raise ValueError("the record holds no whole reference cycle")
    if np.any(counts < 2):
        raise ValueError("a reference cycle holds fewer than two samples")
    spread = np.maximum.reduceat(tie, starts) - np.minimum.reduceat(tie, starts)
    return float(spread[whole].max())


def band_rms(t, phase, fout, low=100e3, high=125e6):
    """rms output TIE (s) from the phase components between low and high, detrended."""
    t, phase = record(t, phase)
    fout = measure._number("fout", fout)
    tie = detrended(t, -(phase - fout * t) / fout)
    spectrum = np.fft.rfft(tie)
    freq = np.fft.rfftfreq(tie.size, np.mean(np.diff(t)))
    inside = (freq >= low) & (freq <= high)
    # one-sided power of each bin, the Nyquist bin counted once
    weight = np.where((freq == 0) | (freq == freq[-1]) & (tie.size % 2 == 0), 1.0, 2.0)
    power = np.sum(weight[inside] * np.abs(spectrum[inside]) ** 2) / tie.size ** 2
    return float(np.sqrt(power))
