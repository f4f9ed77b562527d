#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, divider_measure, measure, spice  # noqa: E402

BASE_GHZ = 4.5
# highest ring frequency the divider can see at each corner, with margin; at the crossings the top of
# band 7 from the ring's tuning there
FAST_GHZ = {"tt": 6.2, "ss": 4.5, "ff": 7.5, "ss_cold": 5.7, "ff_hot_low": 6.3}
# the 4.5 GHz runs pass at 5 ps at every corner, but at ff the 7.5 GHz run stops with a NaN at 4.5 ps
# on the first falling ckd edge after reset
STEP = "4p"
EDGE = 20e-12
RESET = 0.5e-9
WINDOW = 1.0
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "INVxp67_ASAP7_75t_R"]

# ratio change positions, in periods after the divout rise: both ends of the window, 3 after and 4 before
# the next rise, and the logic's own slot two periods after divout falls (divout is high 4 + N mod 4 periods)
SLOTS = ("start", "early", "logic", "late", "end")


def base_ratios():
    """Each pair N/N+1 from 10/11 to 17/18 runs N, N+1, N, N+1, and 15/16 once more each way.

    Consecutive changes take consecutive slots, so the three and four cell boundary at 15/16 sees all
    five. The tail jumps across the whole range and back."""
    ratios = [10]
    for n in range(10, 18):
        ratios += [n + 1, n, n + 1] if n != 15 else [16, 15, 16, 15, 16]
    return ratios + [10, 18]


def fast_ratios():
    return [10, 11] * 3


def slot_offset(slot, ratio):
    return {"start": WINDOW, "early": 3, "logic": 6 + ratio % 4, "late": ratio - 4, "end": ratio - WINDOW}[slot]


def schedule(ratios, first_rise, period):
    """Change times of the ratio input: ratios[k] is written in cycle k - 1, so it holds at the rise of cycle k."""
    rises = first_rise + np.concatenate([[0], np.cumsum(ratios)]) * period
    times = [rises[k - 1] + slot_offset(SLOTS[k % len(SLOTS)], ratios[k - 1]) * period
             for k in range(1, len(ratios))]
    return np.array(times), rises


def stimulus(path, ratios, times, vdd):
    """The ratio sources, one PWL a bit with 20 ps edges."""
    lines = []
    for bit in range(5):
        levels = [r >> bit & 1 for r in ratios]
        points = [(0.0, levels[0])]
        for k, t in enumerate(times, start=1):
            if levels[k] != levels[k - 1]:
                points += [(t, levels[k - 1]), (t + EDGE, levels[k])]
        text = " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)
        lines.append(f"Vr{bit} rin{bit} 0 pwl({text})")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, ghz, ratios, times, tstop, step):
    vdd = corners.current().vdd
    cells = spice.stdcells(KIT_CELLS, folder, schematic=True)
    ratio_file = stimulus(Path(folder) / "ratios.inc", ratios, times, vdd)
    probes = "v(ckd) v(divout) i(vdiv)"
    control = f"save {probes}\ntran 1p {tstop:.6e} 0 {step}\nwrdata divider.txt {probes}\n"
    text = spice.bench_deck("divider", ["divider", "outbuf"], control, params={"fclk": ghz * 1e9},
                            includes=[cells, ratio_file])
    result = spice.run("divider", text, folder, ["divider.txt"], tstop=tstop)
    data = result.data["divider.txt"]
    clock = measure.crossings(data["time"], data["v(ckd)"], vdd / 2, "rise")
    rises = measure.crossings(data["time"], data["v(divout)"], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["v(divout)"], vdd / 2, "fall")
    return result, data, clock, rises, falls


def run(name, ghz, ratios, step):
    """A short run at the first ratio finds the first divout rise, then the schedule follows it."""
    period = 1e-9 / ghz
    folder = spice.workdir(f"divider_{name}")
    first_stop = RESET + (2 * ratios[0] + 6) * period
    first, _, _, rises, _ = simulate(folder, ghz, ratios[:1], [], first_stop, step)
    if rises.size < 2:
        raise spice.SimulationError(f"{name}: divout rose {rises.size} times in the first run")

    times, predicted = schedule(ratios, rises[0], period)
    tstop = predicted[-1] + 2 * period
    result, data, clock, rises, falls = simulate(folder, ghz, ratios, times, tstop, step)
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
    return dict(name=name, ghz=ghz, step=step, check=check, rises=rises, high=high, delay=delay,
                power=power, cpu_s=first.analysis_s + result.analysis_s)


def report(results):
    corner = corners.current().name
    print(f"corner {corner}, ratio window {WINDOW:g} period after divout rises to {WINDOW:g} before the next")
    print("run    GHz  step  cycles  miscounts  outside window  high (periods)  delay (ps)  power (mW)  cpu (s)")
    for r in results:
        c = r["check"]
        print(f"{r['name']:<5} {r['ghz']:4.1f}  {r['step']:>4}  {c['cycles']:6d}  {c['miscounts'] + c['edge_errors']:9d}  "
              f"{c['outside_window']:14d}  {r['high'].min():5.2f} to {r['high'].max():5.2f}  "
              f"{r['delay'].mean() * 1e12:10.1f}  {r['power']:10.4f}  {r['cpu_s']:7.1f}")
        wrong = np.flatnonzero(c["counts"] != c["expected"])
        for k in wrong[:10]:
            print(f"  {r['name']} cycle {k}: counted {c['counts'][k]}, ratio {c['expected'][k]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default=STEP, help="maximum time step")
    parser.add_argument("--reference", help="also run at this maximum step and compare the divout periods")
    args = parser.parse_args()

    corner = corners.current().name
    jobs = [("base", BASE_GHZ, base_ratios())]
    if FAST_GHZ[corner] != BASE_GHZ:
        jobs.append(("fast", FAST_GHZ[corner], fast_ratios()))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job, args.step), jobs))
        references = []
        if args.reference:
            references = list(pool.map(lambda job: run(f"{job[0]}_ref", *job[1:], args.reference), jobs))
    report(results + references)

    base = results[0]
    print(f"divider_miscounts = {sum(r['check']['miscounts'] + r['check']['edge_errors'] for r in results)}")
    print(f"divider_cycles = {sum(r['check']['cycles'] for r in results)}")
    print(f"divider_power_mw = {base['power']:.4f}")
    print(f"divider_high_min_periods = {min(r['high'].min() for r in results):.2f}")
    print(f"divider_high_max_periods = {max(r['high'].max() for r in results):.2f}")
    print(f"divider_delay_ps = {max(r['delay'].max() for r in results) * 1e12:.1f}")
    if references:
        print(f"divider_reference_miscounts = "
              f"{sum(r['check']['miscounts'] + r['check']['edge_errors'] for r in references)}")
        change = max(divider_measure.period_change(r["rises"], ref["rises"])
                     for r, ref in zip(results, references))
        print(f"divider_period_change_pct = {change * 100:.4f}")
    print(f"divider_spice_analysis_s = {sum(r['cpu_s'] for r in results + references):.1f}")
    print(f"divider_cpu_s = {spice.process_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
