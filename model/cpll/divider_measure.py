import numpy as np

from . import measure


def cycle_counts(clock_rises, divout_rises):
    """Clock edges in each divide cycle, from one divout rising edge to the next."""
    if clock_rises is None or divout_rises is None:
        raise ValueError("clock and divout edges are both needed")
    divout = measure._increasing("divout_rises", divout_rises, 2)
    clock = measure._increasing("clock_rises", clock_rises, 2)
    if clock[0] > divout[0] or clock[-1] < divout[-1]:
        raise ValueError("the clock edges do not span the divout edges")
    counts = measure.edges_per_cycle(divout, clock)

    # a divider never divides by less than two, so fewer edges mean the inputs are swapped
    if np.any(counts < 2):
        raise ValueError("a divide cycle holds fewer than two clock edges")
    return counts


def ratios_in_force(divout_rises, change_times, codes):
    """Ratio code at the input when each divide cycle starts.

    codes[0] holds from the start of the run and codes[k] from change_times[k - 1] on.
    """
    divout = measure._increasing("divout_rises", divout_rises, 1)
    times = np.asarray(change_times, dtype=float)
    if times.size:
        times = measure._increasing("change_times", times)
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != times.size + 1:
        raise ValueError("codes needs one more entry than change_times")
    if not np.all((codes >= 2) & (codes == np.round(codes))):
        raise ValueError("codes must be whole ratios of at least 2")
    return codes[np.searchsorted(times, divout, side="right")].astype(int)


def check(clock_rises, divout_rises, change_times, codes, period, after=1.0, before=1.0):
    """Compare each divide cycle's count with the ratio in force.

    A cycle whose first divout edge has a ratio change less than before periods ahead of it or less
    than after periods behind it counts as a miscount, since no ratio is defined for it.
    """
    period = measure._number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    counts = cycle_counts(clock_rises, divout_rises)
    starts = np.asarray(divout_rises, dtype=float)[:-1]
    expected = ratios_in_force(starts, change_times, codes)

    times = np.asarray(change_times, dtype=float)
    near = np.zeros(starts.size, dtype=bool)
    for t in times:
        near |= (t > starts - before * period) & (t < starts + after * period)
    wrong = (counts != expected) | near
    return dict(cycles=int(counts.size), miscounts=int(np.sum(wrong)), counts=counts,
                expected=expected, outside_window=int(np.sum(near)))


def period_change(rises, reference_rises):
    """Largest change of one divide period against the same cycle of a reference run, as a fraction.

    Both runs must hold the same divout edges, so a run that lost or gained a cycle fails."""
    rises = measure._increasing("rises", rises, 2)
    reference = measure._increasing("reference_rises", reference_rises, 2)
    if rises.size != reference.size:
        raise ValueError(f"{rises.size} divout edges against {reference.size} in the reference run")
    periods = np.diff(rises)
    reference_periods = np.diff(reference)
    return float(np.max(np.abs(periods - reference_periods) / reference_periods))
