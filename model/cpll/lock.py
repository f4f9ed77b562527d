import numpy as np

from . import edge, measure

TOLERANCE = 20e-12
FINAL_CYCLES = 100
SAMPLES = 8

# band search from the Logic section of the architecture, in reference cycles: three binary steps of
# 32 counted cycles and the bracketing pair's two counts of 64, each after 8 cycles that follow its
# band switch, and the switch to the kept band
SEARCH_STEPS = 3
SEARCH_COUNT = 32
PAIR_COUNT = 64
SWITCH_WAIT = 8
BIAS_START = 0.05e-6


def search_cycles():
    return SEARCH_STEPS * (SWITCH_WAIT + SEARCH_COUNT) + 2 * (SWITCH_WAIT + PAIR_COUNT) + SWITCH_WAIT


def settle_time(times, error, tolerance=TOLERANCE, final=FINAL_CYCLES):
    """Time after which error stays within tolerance of its mean over the last final points, or inf
    where the last final points themselves spread wider than that."""
    times = measure._increasing("times", times, final + 1)
    error = measure._series("error", error, final + 1)
    if error.size != times.size:
        raise ValueError("times and error differ in length")
    settled = error[-final:].mean()
    outside = np.flatnonzero(np.abs(error - settled) > tolerance)
    if outside.size and outside[-1] >= error.size - final:
        return np.inf
    return float(times[outside[-1] + 1]) if outside.size else float(times[0])


def phase_errors(loop, sequence, cycles, start_error, v_start):
    """Output TIE at every reference edge from release."""
    result = edge.run(loop, sequence, cycles, samples=SAMPLES, start_error=start_error, v_start=v_start)
    offset = int(round(result["first_ref"] * loop.fref * SAMPLES))
    index = np.arange(offset, cycles * SAMPLES, SAMPLES)
    return result["t"][index], edge.tie(result, loop.fout)[index]


def settle_from_release(loop, sequence, cycles, start_errors, v_start):
    """Worst settling time over the start errors, from the release of hold and preset."""
    worst = 0.0
    for start in start_errors:
        times, error = phase_errors(loop, sequence, cycles, start, v_start)
        worst = max(worst, settle_time(times - times[0], error))
    return worst


def lock_time(settle, fref):
    """Bias start, band search and settling, in s."""
    return BIAS_START + search_cycles() / fref + settle
