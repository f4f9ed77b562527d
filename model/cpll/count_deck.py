"""The bandwidth count on the whole top cell, on transistors.

The logic counts over 64 reference cycles. Each run here starts from the pumps' operating point at the
preset voltage and a summing-node voltage and counts over a few ns, so it stands for the window's steady
state. The pump bias follows the summing node through filters of 10 to 15 ns, so a kick-high run whose
np ends more than VNP_TOLERANCE from its start runs once more from where it ended."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import calibration_model, corners, design, logic_ref, loop_deck, measure, spice, tuning

# both pump codes: leg 9 alone, the middle of the calibration's range
PUMP_CODES = (512, 512)
# the ring's start and np's settling, then the window. at 4 ps every run at ff stopped on its step, and at
# 3 ps a run costs about 9 CPU-s a simulated ns
SETTLE = 1.5e-9
WINDOW = 2e-9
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


def control(step=STEP):
    # KLU takes half the CPU time of the default solver on this deck (1.5 ns at tt: 46 against 88 s)
    return "\n".join([loop_deck.options(), "option klu", f"save {' '.join(PROBES)} {DIODE}",
                      f"tran {step:.3e} {SETTLE + WINDOW:.6e} 0 {step:.3e}",
                      f"wrdata count.txt {' '.join(PROBES)} {DIODE}"])


def deck(band, trim, kick, vci, vnp, step=STEP):
    """The count deck of one band at trim with kick held, started from the pumps' operating point at vci and
    vnp, and the analysis seconds of that operating point."""
    if trim != logic_ref.logic_trims()[band]:
        raise ValueError(f"band {band}: the count runs at the trim table's entry, not {trim}")
    # each run takes its own folder for the operating point, since the bands run side by side
    start, state, used = loop_deck.initial_state(band, vci, vnp, trims=PUMP_CODES,
                                                 name=f"count_b{band}_k{kick}_state")
    # the TSPC flops' dynamic nodes have no DC path, and without the loop deck's held logic state the
    # operating point failed at every setting in 3 of 16 runs at tt and ss, so it is held at every corner,
    # inside the top cell only, since the count deck drives the logic's outputs from sources
    start += "\n" + loop_deck.held_logic(state, corners.current().vdd, prefix="xpll.")
    text = spice.bench_deck("count", loop_deck.BLOCKS, control(step), params=knobs(band, trim, kick),
                            includes=[spice.CIRCUITS / "cpll.sp"], extra=start)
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


def run(band, trim, kick, vci, vnp):
    """One run's window and the analysis seconds spent."""
    name = f"count_b{band}_k{kick}"
    folder = spice.workdir(name)
    text, used = deck(band, trim, kick, vci, vnp)
    try:
        result = spice.run(name, text, folder, outputs=["count.txt"], tstop=SETTLE + WINDOW)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        text, more = deck(band, trim, kick, vci, vnp, step=STEP / 2)
        used += more
        result = spice.run(name, text, folder, outputs=["count.txt"], tstop=SETTLE + WINDOW)
    found = window(spice.read_wrdata(folder / "count.txt"), corners.current().vdd)
    found["vnp_start"] = vnp
    return found, used + result.analysis_s


def count(band, trim, vci, vnp_low, vnp_high):
    """The whole top's count of one band at trim (the logic's table entry), with the preset at vci, and the
    analysis seconds spent. vnp_low and vnp_high are the summing node's starting voltages with kick low and
    high; a kick-high run whose np ends more than VNP_TOLERANCE from its start runs again from its end."""
    low, used = run(band, trim, 0, vci, vnp_low)
    high, more = run(band, trim, 1, vci, vnp_high)
    used += more
    reruns = 0
    if abs(high["vnp_end"] - vnp_high) > VNP_TOLERANCE:
        high, more = run(band, trim, 1, vci, high["vnp_end"])
        used += more
        reruns = 1
    return dict(band=band, c0=trim, low=low, high=high, reruns=reruns, **counted(low, high, trim)), used


def count_all(points, workers=WORKERS):
    """{band: count} over the (band, trim, vci, vnp_low, vnp_high) points, and the analysis seconds."""
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda p: count(*p), points))
    return {found["band"]: found for found, _ in results}, sum(used for _, used in results)
