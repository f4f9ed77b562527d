"""The bandwidth count on the whole top cell, on transistors.

The logic counts over 64 reference cycles. Each run here stands for the window's steady state: its
operating point holds the ring's phases, the logic's state and the preset's ni, and leaves the loop
filter's nodes, the pump bias nets and the summing node np to the solver, from nodesets at the pumps'
operating point at a guessed np. np then starts where the kick's up current and the diode balance, and
the run needs only the ring's start before its window. Where that operating point cannot be found, or np
moves more than VNP_TOLERANCE within the run, the run is made again with np held at its start (at the
guess, or where the free run ended) through a longer settling, since the pump bias follows np through
filters of 10 to 15 ns."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import calibration_model, corners, design, logic_ref, loop_deck, measure, spice, tuning

# both pump codes: leg 9 alone, the middle of the calibration's range
PUMP_CODES = (512, 512)
# the ring's start from its held phases, then the window. at 4 ps every run at ff stopped on its step, and
# at 3 ps a run costs about 9 CPU-s a simulated ns. a free start settles in SETTLE (band 5 at tt: the
# frequency 0.03% from that of a 1.5 ns start, np within 0.1 mV of its operating point), and a held
# start, whose np and pump bias move, in HELD_SETTLE
SETTLE = 0.5e-9
HELD_SETTLE = 1.5e-9
# the window lasts WINDOW_PERIODS periods of the ring's kick-low frequency as the tuning table gives it,
# so that the slowest band holds as many edges as the fastest (a 1.5 ns window held 3 rising edges of
# band 0 at ss)
WINDOW_PERIODS = 6
STEP = 3e-12
WORKERS = 2
VNP_TOLERANCE = 2e-3
PROBES = ("v(clk0)", "v(div1)", "v(xpll.np)", "v(xpll.ni)")
# the diode carries the summing node's current, isum, as the ring bench counts it
DIODE = "@n.xpll.xring.ndiode[ids]"
DIODE_M = tuning.DIODE_M


def knobs(band, trim, kick):
    """The deck's band, trim and kick levels."""
    if not 0 <= band < 8 or not 0 <= trim < logic_ref.TRIM_CODES or kick not in (0, 1):
        raise ValueError(f"band {band}, trim {trim} or kick {kick} out of range")
    found = {f"b{bit}": band >> bit & 1 for bit in range(3)}
    found.update({f"t{bit}": trim >> bit & 1 for bit in range(4)})
    found["kick"] = kick
    return found


def window_length(f_guess):
    """The window's length for a ring whose kick-low frequency is about f_guess."""
    if not f_guess > 0:
        raise ValueError(f"no window for a ring frequency of {f_guess}")
    return WINDOW_PERIODS / f_guess


def control(length, step=STEP, settle=None):
    """The run's control lines for a window of length seconds; settle is the time before the window,
    SETTLE unless given."""
    settle = SETTLE if settle is None else settle
    # KLU takes half the CPU time of the default solver on this deck (1.5 ns at tt: 46 against 88 s)
    return "\n".join([loop_deck.options(), "option klu", f"save {' '.join(PROBES)} {DIODE}",
                      f"tran {step:.3e} {settle + length:.6e} 0 {step:.3e}",
                      f"wrdata count.txt {' '.join(PROBES)} {DIODE}"])


def freed(node):
    """Whether a node of the starting state is left to the free operating point: the loop filter's own
    nodes, the pump bias nets and the proportional pump's nodes."""
    return node.startswith("xpll.xfilter.") or node in {f"xpll.{net}" for net in (*loop_deck.STATE_NETS, "np", "qp")}


def start_lines(state, free):
    """.ic lines of the state's held nodes and .nodeset lines of those that a free start leaves free."""
    kinds = {".ic": sorted(n for n in state if not (free and freed(n))),
             ".nodeset": sorted(n for n in state if free and freed(n))}
    return "\n".join(f"{kind} " + " ".join(f"v({n})={state[n]:.6g}" for n in names[i:i + 8])
                     for kind, names in kinds.items() for i in range(0, len(names), 8))


def deck(band, trim, kick, vci, vnp, length, step=STEP, free=True):
    """The count deck of one band at trim with kick held and a window of length seconds, started from the
    pumps' operating point at vci and vnp (nodesets where free, else np held there), and the analysis
    seconds of that operating point."""
    if trim != logic_ref.logic_trims()[band]:
        raise ValueError(f"band {band}: the count runs at the trim table's entry, not {trim}")
    # each run takes its own folder for the operating point, since the bands run side by side
    _, state, used = loop_deck.initial_state(band, vci, vnp, trims=PUMP_CODES, name=f"count_b{band}_k{kick}_state")
    # the TSPC flops' dynamic nodes have no DC path, and without the loop deck's held logic state the
    # operating point failed at every setting in 3 of 16 runs at tt and ss, so it is held at every corner,
    # inside the top cell only, since the count deck drives the logic's outputs from sources
    start = start_lines(state, free) + "\n" + loop_deck.held_logic(state, corners.current().vdd, prefix="xpll.")
    text = spice.bench_deck("count", loop_deck.BLOCKS, control(length, step, SETTLE if free else HELD_SETTLE),
                            params=knobs(band, trim, kick), includes=[spice.CIRCUITS / "cpll.sp"], extra=start)
    return text, used


def window(table, vdd, start=None):
    """Ring frequency from clk0's rising edges after start, its change from the window's first half to its
    second as a share, the mean isum, vnp and vci, vnp at the end, and the divider's ratio over the window
    (clk0 edges between div1 edges)."""
    start = SETTLE if start is None else start
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    table = {name: values[keep] for name, values in table.items()}
    t = table["time"]
    clk = measure.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    clk = clk[clk >= start]
    if clk.size < 4:
        raise spice.SimulationError(f"clk0 has {clk.size} rising edges after {start * 1e9:.2f} ns")
    if (t[-1] - clk[-1]) * measure.frequency(clk) > tuning.STOPPED_PERIODS:
        raise spice.SimulationError("clk0 stops toggling before the end of the window")
    half = clk.size // 2
    drift = measure.frequency(clk[half:]) / measure.frequency(clk[:half + 1]) - 1
    inside = t >= start
    div = measure.crossings(t, table["v(div1)"], vdd / 2, "rise")
    div = div[div >= start]
    ratios = [int(np.sum((clk > a) & (clk <= b))) for a, b in zip(div[:-1], div[1:])]
    # the steps crowd at the ring's edges, so the means are taken over time
    def mean(name):
        return float(np.trapezoid(table[name][inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    return dict(f=measure.frequency(clk), drift=drift, isum=mean(DIODE) * DIODE_M, vnp=mean("v(xpll.np)"),
                vnp_end=float(table["v(xpll.np)"][-1]), vci=mean("v(xpll.ni)"), ratios=ratios)


def counted(low, high, c0, kp_target=design.KP_TARGET):
    """The logic's counts from the two windows' frequencies, and the trim that it takes from them."""
    n0, n1 = (calibration_model.edge_count(w["f"]) for w in (low, high))
    trim, failed = logic_ref.bandwidth_trim(n1 - n0, n0, c0, kp_target)
    return dict(n0=n0, n1=n1, d=n1 - n0, trim=trim, failed=failed)


def run(band, trim, kick, vci, vnp, length, free=True):
    """One run's window of length seconds, with np at its start and whether the start was free, and the
    analysis seconds spent."""
    name = f"count_b{band}_k{kick}"
    folder = spice.workdir(name)
    settle = SETTLE if free else HELD_SETTLE
    text, used = deck(band, trim, kick, vci, vnp, length, free=free)
    try:
        result = spice.run(name, text, folder, outputs=["count.txt"], tstop=settle + length)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        text, more = deck(band, trim, kick, vci, vnp, length, step=STEP / 2, free=free)
        used += more
        result = spice.run(name, text, folder, outputs=["count.txt"], tstop=settle + length)
    table = spice.read_wrdata(folder / "count.txt")
    found = window(table, corners.current().vdd, settle)
    found.update(vnp_start=float(table["v(xpll.np)"][0]), free=free)
    return found, used + result.analysis_s


def steady(band, trim, kick, vci, vnp, length):
    """The window of one kick level from a free start at the guess vnp, made again with np held where that
    start has no operating point (from vnp) or np moved more than VNP_TOLERANCE (from where it ended); the
    analysis seconds spent and the number of held runs."""
    try:
        found, used = run(band, trim, kick, vci, vnp, length)
    except spice.OpFailed as error:
        found, used = run(band, trim, kick, vci, vnp, length, free=False)
        return found, used + error.spent, 1
    if abs(found["vnp_end"] - found["vnp_start"]) <= VNP_TOLERANCE:
        return found, used, 0
    again, more = run(band, trim, kick, vci, found["vnp_end"], length, free=False)
    return again, used + more, 1


def count(band, trim, vci, vnp_low, vnp_high, f_guess):
    """The whole top's count of one band at trim (the logic's table entry), with the preset at vci, and the
    analysis seconds spent. vnp_low and vnp_high guess the summing node's voltage with kick low and high,
    and f_guess the ring's kick-low frequency, which sets the windows' length."""
    length = window_length(f_guess)
    low, used, held_low = steady(band, trim, 0, vci, vnp_low, length)
    high, more, held_high = steady(band, trim, 1, vci, vnp_high, length)
    return dict(band=band, c0=trim, low=low, high=high, reruns=held_low + held_high,
                **counted(low, high, trim)), used + more


def count_all(points, workers=WORKERS):
    """{band: count} over the (band, trim, vci, vnp_low, vnp_high, f_guess) points, and the analysis seconds."""
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda p: count(*p), points))
    return {found["band"]: found for found, _ in results}, sum(used for _, used in results)
