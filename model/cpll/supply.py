import numpy as np

from . import edge

AMPLITUDE = 2e-3
FREQUENCIES = np.geomspace(1e6, 100e6, 30)
SETTLE = 1e-6
SAMPLES = 8


def tie_pp(loop, sequence, freq, amplitude=AMPLITUDE, settle=SETTLE, samples=SAMPLES):
    """Peak-to-peak output TIE caused by a supply sine at freq: the run with ripple less the run without,
    over at least three ripple periods after settle."""
    tref = 1 / loop.fref
    cycles = int(np.ceil((settle + max(3 / freq, 100 * tref)) / tref))
    quiet = edge.run(loop, sequence, cycles, samples=samples)
    ripple = edge.run(loop, sequence, cycles, samples=samples, supply_amp=amplitude, supply_freq=freq)
    keep = quiet["t"] >= settle
    difference = (edge.tie(ripple, loop.fout) - edge.tie(quiet, loop.fout))[keep]
    return float(np.ptp(difference))


def worst_tie_pp(loop, sequence, freqs=FREQUENCIES, amplitude=AMPLITUDE):
    """(pp, frequency) at the ripple frequency that gives the largest peak-to-peak TIE."""
    found = [(tie_pp(loop, sequence, f, amplitude), float(f)) for f in freqs]
    return max(found)
