import numpy as np

from . import edge, measure

TOLERANCE = 20e-12
FINAL_CYCLES = 100
SAMPLES = 8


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


def lock_time(settle, fref, cycles):
    """Release of hold and preset after cycles reference cycles from reset, then settling, in s."""
    if cycles <= 0:
        raise ValueError("the start-up sequence must take some reference cycles")
    return cycles / fref + settle
