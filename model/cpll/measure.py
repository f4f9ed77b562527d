import numpy as np

UNLOCKED_NS = 1e6


def _series(name, x, min_len=1):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric series") from None
    if x.ndim != 1 or x.size < min_len:
        raise ValueError(f"{name} needs at least {min_len} values in one dimension")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return x


def _increasing(name, x, min_len=1):
    x = _series(name, x, min_len)
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return x


def _number(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(x):
        raise ValueError(f"{name} is not finite")
    return x


def _waveform(t, y, name="v"):
    t = _increasing("t", t, 2)
    y = _series(name, y, 2)
    if y.size != t.size:
        raise ValueError(f"t has {t.size} points and {name} has {y.size}")
    return t, y


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction ("rise" or "fall"), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    level = _number("level", level)

    # a sample exactly at the level counts as above it, so rises and falls alternate
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency (n - 1) / (last - first) of a list of edge times."""
    edges = _increasing("edges", edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie(edges, period):
    """Time-interval error of each edge against an ideal clock of that period started at the first edge."""
    edges = _increasing("edges", edges)
    period = _number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    return edges - edges[0] - np.arange(edges.size) * period


def tail_drift_ppm(edges, tie, t_end, tail=80e-9):
    """Slope of the TIE over the last tail seconds before t_end, in ppm (positive for a slow clock)."""
    edges = _increasing("edges", edges, 2)
    error = _series("tie", tie, 2)
    if error.size != edges.size:
        raise ValueError(f"{edges.size} edges but {error.size} TIE values")
    t_end, tail = _number("t_end", t_end), _number("tail", tail)
    if tail <= 0:
        raise ValueError("tail must be positive")
    if edges[-1] > t_end:
        raise ValueError("an edge lies after t_end")
    in_tail = edges >= t_end - tail
    if np.count_nonzero(in_tail) < 2:
        raise ValueError("fewer than two edges in the tail")
    return float(np.polyfit(edges[in_tail], error[in_tail], 1)[0] * 1e6)


def settle_ns(edges, tie, t_end, t_stop, vci_final, vci_window, band_hold_s,
              tol=10e-12, tail=80e-9, drift_ppm=10.0, period=None):
    """Settling time in ns from the start of the run, or 1e6 for a degraded or unproven lock.

    The final TIE is its mean over the last tail seconds before t_end. The settling time is the first
    edge after the last edge whose TIE is more than tol from that value. 1e6 is returned where the TIE
    drifts more than drift_ppm over the tail, vci_final lies outside vci_window (lo, hi), band_hold_s
    is shorter than the tail, the run ended more than one period short of t_stop, or the tail holds
    fewer than half the edges it should. period defaults to the mean edge period over the tail.
    """
    edges = _increasing("edges", edges, 2)
    error = _series("tie", tie, 2)
    if error.size != edges.size:
        raise ValueError(f"{edges.size} edges but {error.size} TIE values")
    t_end = _number("t_end", t_end)
    t_stop = _number("t_stop", t_stop)
    vci_final = _number("vci_final", vci_final)
    band_hold_s = _number("band_hold_s", band_hold_s)
    tol, tail, drift_ppm = _number("tol", tol), _number("tail", tail), _number("drift_ppm", drift_ppm)
    try:
        lo, hi = (_number("vci_window", x) for x in vci_window)
    except TypeError:
        raise ValueError("vci_window must be a pair (lo, hi)") from None
    if lo >= hi:
        raise ValueError("vci_window must have lo < hi")
    if min(tol, tail, drift_ppm) <= 0:
        raise ValueError("tol, tail and drift_ppm must be positive")
    if edges[-1] > t_end:
        raise ValueError("an edge lies after t_end")

    in_tail = edges >= t_end - tail
    if period is None:
        period = frequency(edges[in_tail]) ** -1 if np.count_nonzero(in_tail) >= 2 else np.inf
    else:
        period = _number("period", period)
        if period <= 0:
            raise ValueError("period must be positive")

    # degraded or unproven lock
    if t_end < t_stop - period:
        return UNLOCKED_NS
    if not lo <= vci_final <= hi:
        return UNLOCKED_NS
    if band_hold_s < tail:
        return UNLOCKED_NS
    if np.count_nonzero(in_tail) < max(2.0, 0.5 * tail / period):
        return UNLOCKED_NS
    if abs(tail_drift_ppm(edges, error, t_end, tail)) > drift_ppm:
        return UNLOCKED_NS

    final = error[in_tail].mean()
    outside = np.flatnonzero(np.abs(error - final) > tol)
    if outside.size == 0:
        return edges[0] * 1e9
    if outside[-1] == edges.size - 1:
        return UNLOCKED_NS
    return edges[outside[-1] + 1] * 1e9


def charge(t, i, t_from, t_to):
    """Integral of i over [t_from, t_to], trapezoidal, with both ends interpolated."""
    t, i = _waveform(t, i, "i")
    t_from, t_to = _number("t_from", t_from), _number("t_to", t_to)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window [{t_from}, {t_to}] is not inside the data [{t[0]}, {t[-1]}]")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def average_power_mw(t, i, vdd, t_from, t_to):
    """Mean supply power in mW over [t_from, t_to]; i is positive when the supply delivers power.

    vdd is the supply voltage, a number or a waveform on the same time points as i.
    """
    t, i = _waveform(t, i, "i")
    if np.ndim(vdd) == 0:
        power = _number("vdd", vdd) * i
    else:
        power = i * _waveform(t, vdd, "vdd")[1]
    t_from, t_to = _number("t_from", t_from), _number("t_to", t_to)
    mean = charge(t, power, t_from, t_to) / (t_to - t_from)
    if mean < 0:
        raise ValueError("mean power is negative: pass the current that the supply delivers")
    return mean * 1e3


def overlap_pct(fmin, fmax):
    """Least adjacent-band overlap (fmax[b] - fmin[b+1]) / (fmax[b] - fmin[b]) in percent, eight bands."""
    fmin, fmax = _series("fmin", fmin), _series("fmax", fmax)
    if fmin.size != 8 or fmax.size != 8:
        raise ValueError("overlap needs exactly 8 bands")
    if np.any(fmax <= fmin):
        raise ValueError("every band needs fmax > fmin")
    if np.any(np.diff(fmin) <= 0) or np.any(np.diff(fmax) <= 0):
        raise ValueError("bands are not in rising order")
    share = (fmax[:-1] - fmin[1:]) / (fmax[:-1] - fmin[:-1])
    return float(share.min() * 100)


def spacing_error_ps(phase_edges, period):
    """Largest |t(k+1) - t(k) - T/8| in ps over the eight adjacent phase pairs, edge by edge.

    phase_edges holds the rising edges of ph0 to ph7, where ph(k+1) lags ph(k). Each edge of
    ph(k+1) inside the common window is matched with the ph(k) edge just before it, and ph0 is
    matched with ph7 the same way, which closes the ring with ph0's next edge.
    """
    if phase_edges is None or len(phase_edges) != 8:
        raise ValueError("spacing needs the edges of exactly 8 phases")
    lists = [_increasing(f"ph{k}", edges) for k, edges in enumerate(phase_edges)]
    period = _number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    start = max(edges[0] for edges in lists)
    stop = min(edges[-1] for edges in lists)
    if stop <= start:
        raise ValueError("the phases have no common window")

    worst = None
    for k in range(8):
        earlier, later = lists[k], lists[(k + 1) % 8]
        times = later[(later > start) & (later <= stop)]
        if times.size == 0:
            continue
        before = earlier[np.searchsorted(earlier, times, side="left") - 1]
        error = np.max(np.abs(times - before - period / 8))
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ValueError("no edge pairs in the common window")
    return float(worst * 1e12)


def worst_over_seeds(values):
    """The worst (largest) of the per-seed values."""
    return float(_series("values", values).max())


def log_slope(x, y):
    """d ln y / d ln x from a least-squares line through (ln x, ln y)."""
    x, y = _series("x", x, 2), _series("y", y, 2)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points and y has {y.size}")
    if np.any(x <= 0) or np.any(y <= 0):
        raise ValueError("log_slope needs positive x and y")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    return float(np.polyfit(np.log(x), np.log(y), 1)[0])


def edges_per_cycle(rise_times_a, rise_times_b):
    """Count of b edges in each interval [a[k], a[k+1]) between consecutive a edges."""
    a = _increasing("rise_times_a", rise_times_a, 2)
    if rise_times_b is None:
        raise ValueError("rise_times_b is missing")
    b = np.asarray(rise_times_b, dtype=float)
    if b.size:
        b = _increasing("rise_times_b", b)
    counts = np.searchsorted(b, a, side="left")
    return np.diff(counts)


def within_cycle_pp_ps(edges, tie, ref_edges):
    """Largest peak-to-peak TIE, in ps, among the output edges of one reference cycle.

    Only whole reference cycles between the first and last reference edge count, and each must
    hold at least two output edges."""
    edges = _increasing("edges", edges, 2)
    error = _series("tie", tie, 2)
    if error.size != edges.size:
        raise ValueError(f"{edges.size} edges but {error.size} TIE values")
    ref = _increasing("ref_edges", ref_edges, 2)
    worst = None
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = error[(edges >= start) & (edges < stop)]
        if inside.size < 2:
            raise ValueError(f"the reference cycle at {start:.4g} s holds fewer than two output edges")
        spread = inside.max() - inside.min()
        worst = spread if worst is None else max(worst, spread)
    return worst * 1e12


def tone_dbc(edges, tie, f_tone, f_carrier):
    """Phase-modulation sideband, in dBc, of a tone at f_tone in the TIE of a carrier at f_carrier.

    The TIE is taken at the carrier's edges and should span a whole number of tone periods. Its
    mean and slope are removed first. A tone of a ps peak gives 20 log10(pi f_carrier a)."""
    edges = _increasing("edges", edges, 8)
    error = _series("tie", tie, 8)
    if error.size != edges.size:
        raise ValueError(f"{edges.size} edges but {error.size} TIE values")
    f_tone, f_carrier = _number("f_tone", f_tone), _number("f_carrier", f_carrier)
    if f_tone <= 0 or f_carrier <= 0:
        raise ValueError("frequencies must be positive")
    span = edges[-1] - edges[0]
    if span * f_tone < 1:
        raise ValueError("the edges span less than one period of the tone")
    error = error - np.polyval(np.polyfit(edges, error, 1), edges)

    # edge-spaced samples, weighted by the time each one stands for
    weight = np.gradient(edges)
    phasor = np.sum(weight * error * np.exp(-2j * np.pi * f_tone * edges)) / np.sum(weight)
    amplitude = 2 * abs(phasor)
    return 20 * np.log10(max(np.pi * f_carrier * amplitude, 1e-300))
