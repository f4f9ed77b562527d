#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, divider_measure, measure, spice  # noqa: E402

BASE_GHZ = 4.5
# highest ring frequency the divider can see at each corner, with margin
FAST_GHZ = {"tt": 6.2, "ss": 4.5, "ff": 7.5}
EDGE = 20e-12
RESET = 0.5e-9
STEP = "1p {tstop:.6e} 0 2p"
WINDOW = 1.0

# ratio change positions, in periods after the divout rise: both ends of the window, 3 after and 4 before
# the next rise, and the logic's own slot two periods after divout falls (divout is high 4 + N mod 4 periods)
SLOTS = ("start", "early", "logic", "late", "end")


def base_ratios():
    ratios = []
    for n in range(10, 18):
        ratios += [n, n + 1] * 2

    # fraction 0.5 at N = 15 alternates three and four cells
    ratios += [15, 16] * 3
    ratios += [18] * 3 + [10] * 2 + [18, 10, 17, 11, 16, 12, 18, 15, 18]
    return ratios


def fast_ratios():
    return [10, 11] * 4 + [10] * 3


def slot_offset(slot, ratio):
    return {"start": WINDOW, "early": 3, "logic": 6 + ratio % 4, "late": ratio - 4, "end": ratio - WINDOW}[slot]


def schedule(ratios, first_rise, period):
    """Change times of the ratio input: ratios[k] is written in cycle k - 1, so it holds at the rise of cycle k."""
    rises = first_rise + np.concatenate([[0], np.cumsum(ratios)]) * period
    times = [rises[k - 1] + slot_offset(SLOTS[k % len(SLOTS)], ratios[k - 1]) * period
             for k in range(1, len(ratios))]
    return np.array(times), rises


def pwl(levels, times, vdd):
    points = [(0.0, levels[0])]
    for k, t in enumerate(times, start=1):
        if levels[k] != levels[k - 1]:
            points += [(t, levels[k - 1]), (t + EDGE, levels[k])]
    return " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)


def deck(folder, ghz, ratios, times, tstop):
    vdd = corners.current().vdd
    period = 1e-9 / ghz
    stdcells = spice.stdcells(["BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"], folder, schematic=True)
    lines = [spice.cells(["divider"]), f".include {stdcells}", "",
             "Vdd vdd 0 {vdd}",
             "Vdiv vdiv 0 {vdd}",
             f"Vck cks 0 pulse(0 {{vdd}} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
             "xck 0 vdd cks ckd INVx2_ASAP7_75t_R",
             f"Vrst rstin 0 pwl(0 0 {RESET:.6e} 0 {RESET + EDGE:.6e} {{vdd}})",
             "xrst 0 vdd rstin rstb BUFx2_ASAP7_75t_R"]
    for bit in range(5):
        levels = [r >> bit & 1 for r in ratios]
        lines += [f"Vr{bit} rin{bit} 0 pwl({pwl(levels, times, vdd)})",
                  f"xr{bit} 0 vdd rin{bit} ratio{bit} BUFx2_ASAP7_75t_R"]

    # the retiming flops of pfd_dac stand behind divout
    # divload carries 1 fF because an unloaded 12-fin output settles in far less than a picosecond.
    # A 5 ps trapezoidal step across its edge can throw the Newton iterate to a NaN, and ngspice
    # then fails every shorter step too ("timestep too small").
    lines += ["xdut ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdiv 0 divider",
              "xload 0 vdd divout divload INVx2_ASAP7_75t_R",
              "Cdivout divout 0 {cwire*cfactor}",
              "Cckd ckd 0 {cwire*cfactor}",
              "Cdivload divload 0 {1f*cfactor}",
              ".options method=trap rshunt=1e9"]
    control = f"tran {STEP.format(tstop=tstop)}\nwrdata divider.txt v(ckd) v(divout) i(vdiv)\n"
    return spice.deck("* divider bench", "\n".join(lines), control)


def simulate(folder, ghz, ratios, times, tstop):
    text = deck(folder, ghz, ratios, times, tstop)
    result = spice.run("divider", text, folder, ["divider.txt"], tstop=tstop)
    data = result.data["divider.txt"]
    vdd = corners.current().vdd
    clock = measure.crossings(data["time"], data["v(ckd)"], vdd / 2, "rise")
    rises = measure.crossings(data["time"], data["v(divout)"], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["v(divout)"], vdd / 2, "fall")
    return result, data, clock, rises, falls


def run(name, ghz, ratios):
    """A short run at the first ratio finds the first divout rise, then the schedule follows it."""
    period = 1e-9 / ghz
    folder = spice.workdir(f"divider_{name}")
    first_stop = RESET + (2 * ratios[0] + 6) * period
    first, _, _, rises, _ = simulate(folder, ghz, ratios[:1], [], first_stop)
    if rises.size < 2:
        raise spice.SimulationError(f"{name}: divout rose {rises.size} times in the first run")

    times, predicted = schedule(ratios, rises[0], period)
    tstop = predicted[-1] + 2 * period
    result, data, clock, rises, falls = simulate(folder, ghz, ratios, times, tstop)
    rises = rises[rises < predicted[-1] + period / 2]
    check = divider_measure.check(clock, rises, times, ratios, period, WINDOW * 0.9, WINDOW * 0.9)
    check["edge_errors"] = max(len(ratios) + 1 - rises.size, 0)

    # divout must stay low while rstb is low
    check["edge_errors"] += int(np.count_nonzero(rises < RESET + EDGE))

    # pulse width and delay from the clock edge before each rise
    falls = falls[falls > rises[0]][:rises.size]
    high = (falls - rises[:falls.size]) / period
    delay = rises - clock[np.searchsorted(clock, rises) - 1]
    vdd = corners.current().vdd
    power = measure.average_power_mw(data["time"], -data["i(vdiv)"], vdd, rises[0], rises[-1])
    return dict(name=name, ghz=ghz, check=check, high=high, delay=delay, power=power,
                cpu_s=first.cpu_s + result.cpu_s)


def main():
    corner = corners.current().name
    jobs = [("base", BASE_GHZ, base_ratios())]
    if FAST_GHZ[corner] != BASE_GHZ:
        jobs.append(("fast", FAST_GHZ[corner], fast_ratios()))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    print(f"corner {corner}, ratio window {WINDOW:g} period after divout rises to {WINDOW:g} before the next")
    print("run    GHz   cycles  miscounts  outside window  high (periods)  delay (ps)  power (mW)  cpu (s)")
    for r in results:
        c = r["check"]
        print(f"{r['name']:<5} {r['ghz']:4.1f}  {c['cycles']:7d}  {c['miscounts'] + c['edge_errors']:9d}  "
              f"{c['outside_window']:14d}  {r['high'].min():5.2f} to {r['high'].max():5.2f}  "
              f"{r['delay'].mean() * 1e12:10.1f}  {r['power']:10.4f}  {r['cpu_s']:7.1f}")
        wrong = np.flatnonzero(c["counts"] != c["expected"])
        for k in wrong[:10]:
            print(f"  {r['name']} cycle {k}: counted {c['counts'][k]}, ratio {c['expected'][k]}")

    base = results[0]
    print(f"divider_miscounts = {sum(r['check']['miscounts'] + r['check']['edge_errors'] for r in results)}")
    print(f"divider_cycles = {sum(r['check']['cycles'] for r in results)}")
    print(f"divider_power_mw = {base['power']:.4f}")
    print(f"divider_high_min_periods = {min(r['high'].min() for r in results):.2f}")
    print(f"divider_high_max_periods = {max(r['high'].max() for r in results):.2f}")
    print(f"divider_delay_ps = {max(r['delay'].max() for r in results) * 1e12:.1f}")
    print(f"divider_cpu_s = {sum(r['cpu_s'] for r in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
