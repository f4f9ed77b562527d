import numpy as np

from . import measure


def _rows(name, x):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if x.ndim != 2 or x.shape[0] < 1 or x.shape[1] < 2:
        raise ValueError(f"{name} needs a row of at least two values for each seed")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return x


def stage_errors_ps(phase_edges, period):
    """Mean t(k+1) - t(k) - T/8 in ps for each of the eight adjacent phase pairs (ph7 to ph0 last)."""
    if phase_edges is None or len(phase_edges) != 8:
        raise ValueError("stage errors need the edges of exactly 8 phases")
    lists = [measure._increasing(f"ph{k}", edges, 2) for k, edges in enumerate(phase_edges)]
    period = measure._number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    start = max(edges[0] for edges in lists)
    stop = min(edges[-1] for edges in lists)

    errors = []
    for k in range(8):
        earlier, later = lists[k], lists[(k + 1) % 8]
        times = later[(later > start) & (later <= stop)]
        if times.size == 0:
            raise ValueError(f"no edges of ph{(k + 1) % 8} in the common window")
        before = earlier[np.searchsorted(earlier, times, side="left") - 1]
        errors.append(np.mean(times - before) - period / 8)
    return np.array(errors) * 1e12


def delays_ps(in_edges, out_edges):
    """Mean delay in ps from each input edge to the first output edge after it."""
    inputs = measure._increasing("in_edges", in_edges, 1)
    outputs = measure._increasing("out_edges", out_edges, 1)
    index = np.searchsorted(outputs, inputs, side="right")
    keep = index < outputs.size
    if not np.any(keep):
        raise ValueError("no output edge follows an input edge")
    return float(np.mean(outputs[index[keep]] - inputs[keep]) * 1e12)


def sigma_within_seeds(values):
    """Standard deviation of per-seed rows after each row's own mean is removed (rows are seeds)."""
    rows = _rows("values", values)
    spread = rows - rows.mean(axis=1, keepdims=True)
    return float(np.sqrt(np.sum(spread ** 2) / (rows.size - rows.shape[0])))


def vci_for_frequency(vci, freq, target):
    """vci at which a band's rising tuning curve reaches target, linearly interpolated, or None."""
    vci = measure._increasing("vci", vci, 2)
    freq = measure._series("freq", freq, 2)
    if freq.size != vci.size:
        raise ValueError(f"vci has {vci.size} points and freq has {freq.size}")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the tuning curve does not rise with vci")
    target = measure._number("target", target)
    if not freq[0] <= target <= freq[-1]:
        return None
    return float(np.interp(target, freq, vci))


def drift_pct(f_cold, f_hot, f_nominal):
    """Band frequency change from cold to hot at a fixed vci, in percent of the nominal frequency."""
    cold = measure._series("f_cold", f_cold)
    hot = measure._series("f_hot", f_hot)
    nominal = measure._series("f_nominal", f_nominal)
    if not cold.size == hot.size == nominal.size:
        raise ValueError("cold, hot and nominal frequencies differ in length")
    if np.any(nominal <= 0):
        raise ValueError("nominal frequencies must be positive")
    return (hot - cold) / nominal * 100


def worst_abs(values):
    """The entry of largest magnitude, with its sign."""
    values = measure._series("values", values)
    return float(values[np.argmax(np.abs(values))])


def span_pct(f_low, f_high):
    """Tuning span of each band over the vci window, in percent of its lowest frequency."""
    low = measure._series("f_low", f_low)
    high = measure._series("f_high", f_high)
    if low.size != high.size:
        raise ValueError("f_low and f_high differ in length")
    if np.any(low <= 0):
        raise ValueError("frequencies must be positive")
    return (high / low - 1) * 100


def kvco_per_f(vci, freq):
    """d ln f / d vci in 1/V between the first and last of the given points."""
    vci = measure._increasing("vci", vci, 2)
    freq = measure._series("freq", freq, 2)
    if freq.size != vci.size:
        raise ValueError(f"vci has {vci.size} points and freq has {freq.size}")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    return float(np.log(freq[-1] / freq[0]) / (vci[-1] - vci[0]))


def nearest_band(middles, target):
    """The band whose mid-window frequency lies nearest target, the lower one on a tie."""
    if not middles:
        raise ValueError("no bands")
    target = measure._number("target", target)
    for band, f in middles.items():
        measure._number(f"band {band}", f)
    return min(sorted(middles), key=lambda band: abs(middles[band] - target))


def picked_bands(middles, targets):
    """The bands that the search picks by mid-window frequency for any of the targets, in order."""
    return sorted({nearest_band(middles, target) for target in measure._series("targets", targets)})


def _window_row(band, row):
    try:
        low, middle, high = row
    except (TypeError, ValueError):
        raise ValueError(f"band {band}: three frequencies needed, got {row}") from None
    middle = measure._number(f"band {band} mid-window", middle)
    low = None if low is None else measure._number(f"band {band} window bottom", low)
    high = None if high is None else measure._number(f"band {band} window top", high)
    if (low is not None and not low < middle) or (high is not None and not middle < high):
        raise ValueError(f"band {band}: three rising frequencies needed, got {row}")
    return low, middle, high


def temperature_misses(first, second, targets):
    """Targets whose band, picked by mid-window frequency at one temperature, no longer holds the
    target inside the vci window at the other, in either direction.

    first and second map each band to its (f at the window bottom, at mid-window, at the top), where
    the window ends may be None in a band that the other table never picks.
    Returns (target, band, picked at) for every miss, "first" or "second"."""
    ends = {}
    for name, table in (("first", first), ("second", second)):
        if not table:
            raise ValueError(f"the {name} table is empty")
        ends[name] = {band: _window_row(band, row) for band, row in table.items()}
    if set(first) != set(second):
        raise ValueError("the two tables hold different bands")

    misses = []
    for target in measure._series("targets", targets):
        for picked, other in (("first", "second"), ("second", "first")):
            band = nearest_band({b: row[1] for b, row in ends[picked].items()}, target)
            low, _, high = ends[other][band]
            if low is None or high is None:
                raise ValueError(f"band {band}: the {other} table has no window ends for {target / 1e9:.4g} GHz")
            if not low <= target <= high:
                misses.append((float(target), band, picked))
    return misses


def width_periods(up_rises, width_falls, ring_rises):
    """(W in s, W in ring periods): from the first rise of up to the first fall of the box width
    chain's output after it, against the mean period of the ring's rising edges."""
    starts = measure._increasing("up_rises", up_rises, 1)
    ends = measure._increasing("width_falls", width_falls, 1)
    ring = measure._increasing("ring_rises", ring_rises, 2)
    later = ends[ends > starts[0]]
    if later.size == 0:
        raise ValueError("the width chain's output does not fall after up rises")
    width = float(later[0] - starts[0])
    return width, width * measure.frequency(ring)
