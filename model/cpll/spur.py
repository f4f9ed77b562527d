import functools

import numpy as np
from scipy.signal import windows

from . import edge, measure

EXCLUDE = 100e3
SETTLE_CYCLES = 600
RECORD_CYCLES = 1 << 14
SAMPLES = 8


def sidebands(t, phase, fout):
    """(frequency, amplitude in radians peak) of the phase modulation of the total ring phase, which is
    in cycles at uniformly spaced times t. A flat-top window keeps the tone amplitudes within a few
    hundredths of a dB wherever they fall between bins."""
    t = measure._increasing("t", t, 16)
    phase = measure._series("phase", phase, 16)
    if phase.size != t.size:
        raise ValueError("t and phase differ in length")
    step = np.diff(t)
    if np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the samples are not uniformly spaced")
    fout = measure._number("fout", fout)

    theta = detrended(t, 2 * np.pi * (phase - fout * t))
    window = flattop(theta.size)
    spectrum = np.fft.rfft(theta * window)
    return np.fft.rfftfreq(theta.size, step.mean()), 2 * np.abs(spectrum) / window.sum()


def loudest(freq, amplitude, exclude=EXCLUDE, skip=None):
    """(dBc, frequency) of the largest sideband more than exclude from the carrier, leaving out the
    multiples of skip where it is given (the reference spur and its harmonics)."""
    keep = freq >= exclude
    if skip is not None:
        skip = measure._number("skip", skip)
        nearest = np.round(freq / skip) * skip
        # the window's main lobe spans about five bins each side of a skipped tone
        guard = max(exclude, 6 * freq[1])
        keep &= (nearest == 0) | (np.abs(freq - nearest) > guard)
    if not np.any(keep):
        raise ValueError("the record is too short to reach past the excluded band")
    index = np.flatnonzero(keep)[np.argmax(amplitude[keep])]
    # a sideband pair of a tone of a radians peak sits a / 2 below the carrier on each side
    return float(20 * np.log10(max(amplitude[index], 1e-300) / 2)), float(freq[index])


def largest_tone(t, phase, fout, exclude=EXCLUDE, skip=None):
    """(dBc, frequency) of the largest phase-modulation sideband of a record, as loudest picks it."""
    return loudest(*sidebands(t, phase, fout), exclude=exclude, skip=skip)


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


def band_rms(t, phase, fout, low=100e3, high=125e6):
    """rms output TIE (s) from the phase components between low and high, detrended."""
    t = measure._increasing("t", t, 16)
    phase = measure._series("phase", phase, 16)
    if phase.size != t.size:
        raise ValueError("t and phase differ in length")
    fout = measure._number("fout", fout)
    tie = detrended(t, -(phase - fout * t) / fout)
    spectrum = np.fft.rfft(tie)
    freq = np.fft.rfftfreq(tie.size, np.mean(np.diff(t)))
    inside = (freq >= low) & (freq <= high)
    # one-sided power of each bin, the Nyquist bin counted once
    weight = np.where((freq == 0) | (freq == freq[-1]) & (tie.size % 2 == 0), 1.0, 2.0)
    power = np.sum(weight[inside] * np.abs(spectrum[inside]) ** 2) / tie.size ** 2
    return float(np.sqrt(power))
