"""Random jitter estimate: device noise from .noise, shaped by the ring's impulse sensitivity and the loop.

Every spectrum here is one-sided and in s^2/Hz of output time-interval error x = phi / (2 pi fout).

Ring stage nodes. A charge q on a node at phase p of the cycle moves every later edge by h(p) q, so
dx/dt = h(p(t)) i(t). A node current whose density at phase p is W(p) + K(p)/f gives

    S_x(f) = ( <h^2 W> + <h sqrt(K)>^2 / f ) / (2 pi f)^2

with <> the mean over one cycle: white noise through the rms of the effective ISF, flicker upconverted
through its mean.

Summing node and integral node. A current i on np moves the frequency by Kicco i through the summing
node's pole, one on ni by Kvco i / (s Ci), so

    S_x = (Kicco / fout)^2 S_i / ((2 pi f)^2 |1 + j 2 pi f tau|^2)
    S_x = (Kvco / (Ci fout))^2 S_i / (2 pi f)^4

and a pump's source that conducts for a share d of each reference cycle has d times its density.

Reference. A buffer's output noise v sampled at its crossing of slope k gives sigma_t^2 = <v^2> / k^2 per
reference edge, white from 0 to fref / 2.

In the loop, ring and pump noise leave through 1 - H = 1 / (1 + L) and reference noise through H.
"""
import numpy as np

from . import linear, measure

LOW = 100e3
HIGH = 125e6
GRID = 400
# the cycle mean is taken on a uniform grid of phases
PHASES = 256


# impulse sensitivity

def kick_shifts(reference, kicked, kicks, end=None):
    """Edge delay that each kick leaves, read against the unkicked run.

    reference and kicked are the rising edge times of one node in the two runs, kicks the start times of
    the kicks, rising. A kick's shift is the kicked run's lag at the last edge before the next kick less
    its lag at the last edge before this one. end is the runs' stop time, if given. Returns (phase of each
    kick in the cycle, from 0 to 1, shift in s)."""
    reference = measure._increasing("reference edges", reference, 4)
    kicked = measure._increasing("kicked edges", kicked, 4)
    kicks = measure._increasing("kicks", kicks, 1)

    # an edge just before the stop time can fall past it in the other run, so both runs drop the edges
    # of their last half period
    if end is not None:
        cut = measure._number("end", end) - float(np.median(np.diff(reference))) / 2
        reference = measure._increasing("reference edges", reference[reference < cut], 4)
        kicked = measure._increasing("kicked edges", kicked[kicked < cut], 4)
    if kicked.size != reference.size:
        raise ValueError(f"the kicked run has {kicked.size} edges and the reference {reference.size}")
    lag = kicked - reference
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(lag) > period / 4):
        raise ValueError("a kick moved an edge by more than a quarter period, so the runs' edges do not pair")
    ends = np.append(kicks[1:], reference[-1] + period / 2)
    phases = []
    shifts = []
    for start, end in zip(kicks, ends):
        before = np.flatnonzero(reference < start)
        after = np.flatnonzero(reference < end)
        if before.size == 0 or after.size == 0 or after[-1] - before[-1] < 2:
            raise ValueError(f"the kick at {start * 1e9:.4f} ns has no edge before it or under two after it")
        last = before[-1]
        phases.append((start - reference[last]) / (reference[last + 1] - reference[last]))
        shifts.append(lag[after[-1]] - lag[last])
    return np.array(phases), np.array(shifts)


def on_cycle(phases, values, grid=PHASES):
    """values at phases (0 to 1, any order) interpolated onto a uniform grid of one periodic cycle."""
    phases = measure._series("phases", phases, 2) % 1.0
    values = measure._series("values", values, 2)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) <= 0):
        raise ValueError("two values at one phase")
    return np.interp(np.arange(grid) / grid, phases[order], values[order], period=1.0)


def white_flicker(f, density):
    """(W, K) of a density W + K / f fitted to a .noise spectrum, least squares on the relative error."""
    f = measure._increasing("f", f, 2)
    density = measure._series("density", density, 2)
    if f.size != density.size:
        raise ValueError("f and the density differ in length")
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    basis = np.column_stack([1 / density, 1 / (f * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def effective(isf_phases, isf, bias_phases, white, flicker):
    """(<h^2 W>, <h sqrt(K)>^2) of one node: h in s/C at the kicks' phases, W in A^2/Hz and K in A^2 at the
    bias points' phases."""
    h = on_cycle(isf_phases, isf)
    w = on_cycle(bias_phases, white)
    k = on_cycle(bias_phases, flicker)
    if np.any(w < 0) or np.any(k < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(h ** 2 * w)), float(np.mean(h * np.sqrt(k)) ** 2)


# free-running spectra

def ring_node(f, white, flicker, count=1):
    """S_x of count alike nodes from their effective densities (effective's pair)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return count * (white + flicker / np.asarray(f, dtype=float)) / w ** 2


def summing_node(f, density, loop):
    """S_x of a current density on the summing node np."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return (loop.kicco / loop.fout) ** 2 * np.asarray(density) / (w ** 2 * np.abs(1 + 1j * w * loop.tau) ** 2)


def integral_node(f, density, loop):
    """S_x of a current density on the integral node ni."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return (loop.kvco / (loop.ci * loop.fout)) ** 2 * np.asarray(density) / w ** 4


def reference_edges(f, sigma_t, fref):
    """S_x of a white edge jitter sigma_t sampled once a reference cycle, flat from 0 to fref / 2."""
    return np.full(np.shape(f), measure._number("sigma_t", sigma_t) ** 2 / (fref / 2))


def on_grid(f, f_points, density):
    """A .noise spectrum interpolated in log-log onto f."""
    f_points = measure._increasing("f", f_points, 2)
    density = measure._series("density", density, 2)
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    return np.exp(np.interp(np.log(f), np.log(f_points), np.log(density)))


# loop

def high_pass(loop, f):
    """|1 - H|^2, which ring and pump noise see."""
    return np.abs(1 / (1 + linear.loop_gain(loop, f))) ** 2


def low_pass(loop, f):
    """|H|^2, which reference noise sees."""
    return np.abs(linear.closed_loop(loop, f)) ** 2


# figures

def grid(low=LOW, high=HIGH, points=GRID):
    return np.geomspace(low, high, points)


def rms(f, spectrum, low=LOW, high=HIGH):
    """rms of a one-sided spectrum from low to high, trapezoids in log f."""
    f = measure._increasing("f", f, 2)
    spectrum = measure._series("spectrum", spectrum, 2)
    if f.size != spectrum.size:
        raise ValueError("f and the spectrum differ in length")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    if np.any(spectrum < 0):
        raise ValueError("a spectrum is negative")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x = np.log(f[keep])
    y = spectrum[keep] * f[keep]
    return float(np.sqrt(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))))


def dbc_to_tie(l_dbc, fout):
    """S_x of a single-sideband phase noise L in dBc/Hz at carrier fout."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10) / (2 * np.pi * fout) ** 2


def tie_to_dbc(spectrum, fout):
    return 10 * np.log10(np.asarray(spectrum) * (2 * np.pi * fout) ** 2 / 2)


def root_sum_square(values):
    values = [measure._number("jitter", v) for v in values]
    if not values or any(v < 0 for v in values):
        raise ValueError("root-sum-square of no value or a negative one")
    return float(np.sqrt(np.sum(np.square(values))))


def worst(figures):
    """(key, value) of the largest of {key: value}."""
    if not figures:
        raise ValueError("no figures to pick from")
    for key, value in figures.items():
        measure._number(str(key), value)
    key = max(figures, key=lambda k: figures[k])
    return key, figures[key]


# sources

STAGE_NODES = 8


def ring_spectra(f, isf, bias_phases, bias, fit_high):
    """Free-running S_x of the ring's stage devices and its tail device.

    isf holds (phases, h) of the stage node and of the tail rail, bias a {pmos, nmos, tail: (f, density)}
    dict of drain current densities at each of bias_phases. A stage PMOS feeds its node from the supply,
    so it sees h of the node; a stage NMOS takes its charge from the node into the tail rail, so it sees
    the node's h less the rail's; the tail device sees the rail's. The eight stage nodes are alike and
    their devices independent."""
    phases = np.arange(PHASES) / PHASES
    stage = on_cycle(*isf["stage"])
    tail = on_cycle(*isf["tail"])
    classes = {"ring stage PMOS": (stage, "pmos", STAGE_NODES), "ring stage NMOS": (stage - tail, "nmos", STAGE_NODES),
               "ring tail device": (tail, "tail", 1)}
    spectra = {}
    found = {}
    for name, (h, key, count) in classes.items():
        fits = [white_flicker(*fitted(point[key], fit_high)) for point in bias]
        white, flicker = effective(phases, h, bias_phases, [w for w, _ in fits], [k for _, k in fits])
        spectra[name] = ring_node(f, white, flicker, count)
        found[name] = dict(white=white, flicker=flicker, isf_rms=float(np.sqrt(np.mean(h ** 2))),
                           isf_mean=float(np.mean(h)))
    return spectra, found


def fitted(spectrum, fit_high):
    f, density = spectrum
    keep = f <= fit_high
    return f[keep], density[keep]


def mean_density(f, spectra):
    """The mean over bias points of (f, density) spectra, on f."""
    return np.mean([on_grid(f, *spectrum) for spectrum in spectra], axis=0)


def output_spectra(loop, f, free, reference=()):
    """Each source's S_x at the output: free-running ones through |1 - H|^2, reference ones through |H|^2."""
    out = {name: spectrum * high_pass(loop, f) for name, spectrum in free.items()}
    out.update({name: spectrum * low_pass(loop, f) for name, spectrum in reference})
    return out


def edge_sigma(spectrum, slope):
    """rms edge jitter of a buffer: its whole output noise over its edge slope."""
    f, density = spectrum
    f = measure._increasing("f", f, 2)
    density = measure._series("density", density, 2)
    if np.any(density < 0) or not measure._number("slope", slope) > 0:
        raise ValueError("a negative density or a slope that is not positive")
    return float(np.sqrt(np.trapezoid(density, f)) / slope)


def budget(loop, ring, pumps, buffer, width, fit_high, f=None):
    """Output S_x of every source, and the details behind the ring's and the reference's.

    ring: isf {stage, tail: (phases, h)}, bias_phases and bias [{stage, tail, sum: (f, density)}];
    pumps {i, p: (f, density)} with every source on; buffer {spectrum, slope}; width the up pulse W,
    which the sinks match in lock, so that each pump's sources conduct for W fref of the time."""
    f = grid() if f is None else f
    free, details = ring_spectra(f, ring["isf"], ring["bias_phases"], ring["bias"], fit_high)
    free["ring summing node"] = summing_node(f, mean_density(f, [point["sum"] for point in ring["bias"]]), loop)
    duty = measure._number("width", width) * loop.fref
    if not 0 < duty < 1:
        raise ValueError(f"the pumps conduct for {duty:.3f} of the reference cycle")
    free["integral pump and units"] = integral_node(f, duty * on_grid(f, *pumps["i"]), loop)
    free["proportional pump and units"] = summing_node(f, duty * on_grid(f, *pumps["p"]), loop)
    sigma = edge_sigma(buffer["spectrum"], buffer["slope"])
    spectra = output_spectra(loop, f, free, [("reference buffer", reference_edges(f, sigma, loop.fref))])
    details.update(duty=duty, reference_sigma=sigma)
    return f, spectra, details


def rms_of_cycle(phases, values):
    return float(np.sqrt(np.mean(on_cycle(phases, values) ** 2)))
