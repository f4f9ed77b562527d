"""The loop's response to a reference phase step, box by box, from the edges of a run or of the model."""
import numpy as np

from . import corners, design, measure, params, spice

UNITS = 32


def box_edges(ref, div0, div1, tref):
    """(Div0, Div1) edge of the box that each reference edge closes: the first Div1 edge from half a
    reference period before it, and the last Div0 edge before that. A reference edge without both fails."""
    ref = measure._increasing("ref", ref, 1)
    div0 = measure._increasing("div0", div0, 1)
    div1 = measure._increasing("div1", div1, 1)
    tref = measure._number("tref", tref)
    pairs = []
    for edge in ref:
        later = div1[(div1 >= edge - tref / 2) & (div1 < edge + tref / 2)]
        if later.size == 0:
            raise ValueError(f"no Div1 edge within half a reference period of the reference edge at {edge:.4g} s")
        earlier = div0[(div0 < later[0]) & (div0 > later[0] - tref / 2)]
        if earlier.size == 0:
            raise ValueError(f"no Div0 edge before the Div1 edge at {later[0]:.4g} s")
        pairs.append((earlier[-1], later[0]))
    div0_box, div1_box = (np.array(values) for values in zip(*pairs))
    if np.any(np.diff(div1_box) <= 0):
        raise ValueError("two reference edges share a Div1 edge")
    return div0_box, div1_box


def levels_at(t, table, names, times, vdd):
    """Logic levels (0 or 1) of each named waveform at each time, one row a time."""
    t = measure._increasing("t", t, 2)
    times = measure._series("times", times, 1)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sampling time lies outside the run")
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"no waveform {', '.join(missing)}")
    return np.column_stack([np.interp(times, t, measure._series(name, table[name], 2)) > vdd / 2
                            for name in names]).astype(np.int64)


def words(bits):
    """Integer of each row of bits, the first column the lowest bit."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 2 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be rows of 0 and 1")
    return (bits << np.arange(bits.shape[1], dtype=np.int64)).sum(axis=1)


def popcount(values):
    return np.array([bin(int(value)).count("1") for value in values], dtype=np.int64)


def divide_counts(div0, clock):
    """VCO periods in each divide cycle: clock edges in [div0[m], div0[m + 1])."""
    return measure.edges_per_cycle(div0, clock)


def miscounts(counts, ratios):
    """Divide cycles whose count differs from the ratio set for them."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.ndim != 1 or counts.shape != ratios.shape or counts.size == 0:
        raise ValueError(f"{counts.size} counts against {ratios.size} ratios")
    return int(np.count_nonzero(counts != ratios))


def phase_errors(lags, units, tvco, warmup=2):
    """e(k) = lag(k) - u(k) Tvco / 32 - lag0 for the boxes after the warm-up, with lag0 the mean of
    lag - u Tvco / 32 over the warm-up boxes, and lag0."""
    lags = measure._series("lags", lags, warmup + 1)
    units = measure._series("units", units, warmup + 1)
    tvco = measure._number("tvco", tvco)
    if units.size != lags.size:
        raise ValueError(f"{lags.size} lags against {units.size} unit counts")
    if np.any(units < 0) or np.any(units > UNITS) or np.any(units != np.round(units)):
        raise ValueError("a unit count is outside 0 to 32")
    if tvco <= 0 or warmup < 1:
        raise ValueError("tvco and warmup must be positive")
    offset = lags - units * tvco / UNITS
    lag0 = float(offset[:warmup].mean())
    return offset[warmup:] - lag0, lag0


def residual_pct(errors, step, cycle=10):
    """100 |e(cycle)| / |d|."""
    errors = measure._series("errors", errors, cycle + 1)
    step = measure._number("step", step)
    if step == 0:
        raise ValueError("the step is zero")
    return float(100 * abs(errors[cycle]) / abs(step))


def agree_pct(model, errors, step, first=1, last=10):
    """100 max over k = first .. last of |e_model(k) - e(k)| / |d|."""
    model = measure._series("model", model, last + 1)
    errors = measure._series("errors", errors, last + 1)
    step = measure._number("step", step)
    if step == 0:
        raise ValueError("the step is zero")
    span = slice(first, last + 1)
    return float(100 * np.max(np.abs(model[span] - errors[span])) / abs(step))


def retimer_skew(div1, clock, swap):
    """Delay of each Div1 edge after the clock edge before it with swap = 0 less that with swap = 1,
    which is the model's skew (flop b's delay less flop a's)."""
    div1 = measure._increasing("div1", div1, 2)
    clock = measure._increasing("clock", clock, 2)
    swap = np.asarray(swap)
    if swap.shape != div1.shape or not np.all(np.isin(swap, (0, 1))):
        raise ValueError("swap needs a 0 or 1 for each Div1 edge")
    index = np.searchsorted(clock, div1) - 1
    if np.any(index < 0):
        raise ValueError("a Div1 edge comes before the first clock edge")
    delay = div1 - clock[index]
    if np.all(swap == 0) or np.all(swap == 1):
        raise ValueError("the boxes hold one swap state only")
    return float(delay[swap == 0].mean() - delay[swap == 1].mean())


def align(observed, reference):
    """The one offset m0 at which reference[m0 + j] equals observed[j] for every j."""
    observed = list(observed)
    reference = list(reference)
    found = [m0 for m0 in range(len(reference) - len(observed) + 1)
             if reference[m0:m0 + len(observed)] == observed]
    if len(found) != 1:
        raise ValueError(f"the observed sequence matches the reference model at {len(found)} offsets, not one")
    return found[0]


# runs on transistors

SEL_BITS = [f"v(sel{bit})" for bit in range(UNITS)]
RATIO_BITS = [f"v(ratio{bit})" for bit in range(5)]
LOGIC_PROBES = ["v(swap)", *RATIO_BITS, *SEL_BITS]
# the logic's outputs are read this long before each Div0 edge, where they have long settled
SAMPLE_LEAD = 20e-12


def transistor_boxes(table, vdd, ref, tref):
    """Edges, the logic's outputs at each box's Div0 edge, the divide counts between the boxes and the up
    pulses, for the boxes of the reference edges ref of a loop deck's table."""
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    table = {name: values[keep] for name, values in table.items()}
    t = table["time"]
    div0 = measure.crossings(t, table["v(xpll.xpfd.div0)"], vdd / 2, "rise")
    div1 = measure.crossings(t, table["v(div1)"], vdd / 2, "rise")
    clock = measure.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    div0_box, div1_box = box_edges(ref, div0, div1, tref)

    sample = div0_box - SAMPLE_LEAD
    sel = words(levels_at(t, table, SEL_BITS, sample, vdd))
    ratio = words(levels_at(t, table, RATIO_BITS, sample, vdd))
    swap = levels_at(t, table, ["v(swap)"], sample, vdd)[:, 0]

    # every divide cycle from the first box's Div0 edge to the last box's
    first = np.searchsorted(div0, div0_box[0])
    last = np.searchsorted(div0, div0_box[-1])
    cycles = div0[first:last + 1]
    if cycles.size != div0_box.size:
        raise ValueError(f"{cycles.size - 1} divide cycles between the first and last box, not {div0_box.size - 1}")
    return dict(ref=np.asarray(ref, dtype=float), div0=div0_box, div1=div1_box, clock=clock, sel=sel, ratio=ratio,
                swap=swap, units=popcount(sel), counts=divide_counts(cycles, clock),
                widths=up_widths(t, table["v(xpll.upb)"], vdd, ref))


def up_widths(t, upb, vdd, ref, window=0.2e-9):
    """Width of the up pulse (upb low) that each reference edge starts."""
    falls = measure.crossings(t, upb, vdd / 2, "fall")
    rises = measure.crossings(t, upb, vdd / 2, "rise")
    widths = []
    for edge in ref:
        fall = falls[(falls > edge - window) & (falls < edge + window)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} up pulses start at the reference edge at {edge:.4g} s")
        rise = rises[rises > fall[0]]
        if rise.size == 0:
            raise ValueError(f"the up pulse from {fall[0]:.4g} s does not end")
        widths.append(rise[0] - fall[0])
    return np.array(widths)


def keys(boxes):
    """(sel, ratio, swap) of each box, to align with the reference model's sequence."""
    return [(int(s), int(r), int(w)) for s, r, w in zip(boxes["sel"], boxes["ratio"], boxes["swap"])]


def clock_period(boxes):
    """Mean clk0 period between the first and last box's Div1 edges."""
    clock = boxes["clock"]
    inside = clock[(clock >= boxes["div1"][0]) & (clock <= boxes["div1"][-1])]
    if inside.size < 2:
        raise ValueError("fewer than two clock edges between the boxes")
    return float(np.diff(inside).mean())


# the model from a bench's own measurements

def slopes(runs, vci):
    """Kvco, Kicco and the summing-node diode's gm from the two ring runs, (vci, f, isum, vnp) each, that
    bracket vci, and that pair."""
    rows = sorted(runs)
    for low, high in zip(rows[:-1], rows[1:]):
        if low[0] <= vci <= high[0]:
            kvco = (high[1] - low[1]) / (high[0] - low[0])
            kicco = (high[1] - low[1]) / (high[2] - low[2])
            gm_diode = (high[2] - low[2]) / (high[3] - low[3])
            if min(kvco, kicco, gm_diode) <= 0:
                raise ValueError("the ring runs' frequency, isum or vnp does not rise with vci")
            return kvco, kicco, gm_diode, (low, high)
    raise ValueError(f"no two ring runs bracket {vci:.4f} V")


def model_loop(runs, vci, point, width, skew, cp, ci, ratio, fref):
    """The loop at the lock point: the ring's slopes from runs around vci, the pump currents of point (an
    operating point of both pumps), W and the retimers' skew from the run."""
    kvco, kicco, gm_diode, pair = slopes(runs, vci)
    loop = params.Loop(ratio=ratio, kicco=kicco, kvco=kvco, tau=cp / gm_diode, ci=ci, up_i=point["up_i"],
                       up_p=point["up_p"], units_i=point["units_i"], units_p=point["units_p"], width=width,
                       skew=skew, fref=fref)
    return loop, pair


def describe(loop, pair, point):
    low, high = pair
    return (f"ring runs at vci {low[0]:.4f} and {high[0]:.4f} V ({low[1] / 1e9:.4f} and {high[1] / 1e9:.4f} GHz, "
            f"isum {low[2] * 1e6:.2f} and {high[2] * 1e6:.2f} uA, vnp {low[3]:.4f} and {high[3]:.4f} V): Kvco "
            f"{loop.kvco / 1e9:.3f} GHz/V, Kicco {loop.kicco * 1e-15:.4f} GHz/uA, tau {loop.tau * 1e12:.1f} ps; "
            f"pumps: up ni {loop.up_i * 1e6:.3f} uA, np {loop.up_p * 1e6:.3f} uA, sinks ni {loop.sink_i * 1e6:.3f} "
            f"uA, np {loop.sink_p * 1e6:.3f} uA, irep {point['irep'] * 1e6:.3f} uA; Ci {loop.ci * 1e12:.3f} pF, "
            f"W {loop.width * 1e12:.1f} ps, skew {loop.skew * 1e12:.2f} ps, static lag "
            f"{(loop.width * (1 - loop.up_i / loop.sink_i)) * 1e12:.2f} ps")


def matched_start(first_lag, target, guess, iterations=4, tolerance=0.01e-12):
    """The model's start error at which its first box's Div1 lag, first_lag(start), equals target.

    The up pulse and the retimers move the first Div1 edge after the start is placed, so the start is
    corrected by the miss a few times."""
    start = guess
    for _ in range(iterations):
        miss = target - first_lag(start)
        if abs(miss) < tolerance:
            return start
        start += miss
    if abs(target - first_lag(start)) > 1e-12:
        raise ValueError("the model's first Div1 lag does not follow its start")
    return start


def corner_loop(fit, point, width, skew):
    """model_loop at this corner's lock point, with Cp and Ci from the netlist at its cfactor."""
    text = spice.cells(["ring", "loop_filter"])
    cfactor = corners.current().cfactor
    return model_loop(fit["runs"], fit["vci"], point, width, skew,
                      params.netlist_capacitor(text, "ring", "Cp", cfactor),
                      params.netlist_capacitor(text, "loop_filter", "Ci", cfactor), design.LOOP_NF, design.FREF)
