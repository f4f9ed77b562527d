#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import box_measure, logic_ref  # noqa: E402
from cpll.box_deck import BAND, POINTS, RETRY_CHGTOL, STEP, KSTEP, TVCO, UNITS, run_point, analyse  # noqa: E402

WORKERS = 2
SPREAD_TARGET = 0.01
HOLD_LIMIT = 0.01
# 0.3 mV of vci, through the 205 uA/V that vci adds to the summing node in band 0 at tt
LOCK_CHARGE_LIMIT = 0.25e-15
MISSES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "box_misses.txt"


def listed_misses():
    """Known misses: each stays printed, and only a failure not on the list fails the bench."""
    lines = MISSES.read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step in seconds")
    parser.add_argument("--kstep", type=int, default=KSTEP, help="step of k between box cycles")
    parser.add_argument("--points", nargs="+", choices=list(POINTS), default=list(POINTS))
    parser.add_argument("--trim", type=int, default=logic_ref.logic_trims()[BAND], choices=range(16),
                        help="trim code, by default the logic's own for the band in which the points lie")
    args = parser.parse_args()

    known = listed_misses()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda name: run_point(name, args.step, args.kstep, args.trim), args.points))

    failed = {}
    results = {}
    cpu_s = 0.0
    retries = 0
    for name, cycles, result, spent, (used, retry) in runs:
        cpu_s += spent
        retries += retry or used != args.step
        if retry or used != args.step:
            print(f"{name}: stopped on a NaN, ran through at {used * 1e12:.1f} ps"
                  + (f" with chgtol={RETRY_CHGTOL}" if retry else ""))
        if cycles is None:
            failed[f"{name}:simulation"] = f"{name}: {result}"
            continue
        try:
            results[name] = analyse(cycles, result)
        except (ValueError, spice.SimulationError) as error:
            failed[f"{name}:measure"] = f"{name}: {error}"

    print(f"maximum step {args.step * 1e12:.1f} ps, k = 0 to {UNITS} in steps of {args.kstep}")
    print("point     vci (V)  vnp (V)  unit ni (uA)  unit np (uA)  spread ni  spread np  up/sink ni  up/sink np"
          "  np at lock (fC)")
    for name, r in results.items():
        r["lock"] = box_measure.locked_charge(r["np"]["charges"], r["ni"]["charges"]) * r["np"]["unit"] * TVCO
        print(f"{name:<8}  {POINTS[name][0]:7.3f}  {POINTS[name][1]:7.3f}  {r['ni']['unit'] * 1e6:12.4f}"
              f"  {r['np']['unit'] * 1e6:12.4f}  {r['ni']['spread']:9.4f}  {r['np']['spread']:9.4f}"
              f"  {r['ni']['ratio']:10.4f}  {r['np']['ratio']:10.4f}  {np.mean(r['lock']) * 1e15:15.3f}")
        if np.any(r["div0_edges"] != 1):
            failed[f"{name}:div0_edges"] = f"{name}: Div0 edges per cycle {r['div0_edges'].tolist()}"

    if results:
        for pump in ("ni", "np"):
            where, value = box_measure.worst({name: r[pump]["spread"] for name, r in results.items()})
            print(f"box_spread_{pump} = {value:.5f}")
            if value > SPREAD_TARGET:
                failed[f"spread:{pump}"] = f"spread on {pump} is {value:.4f} unit boxes at {where}, over {SPREAD_TARGET}"
        where, value = box_measure.worst({name: np.max(np.abs(r["lock"])) for name, r in results.items()})
        print(f"np_lock_charge_fc = {value * 1e15:.4f}")
        if value > LOCK_CHARGE_LIMIT:
            failed["lock:np"] = (f"np keeps {value * 1e15:.3f} fC a box at {where} where ni's charge is zero, "
                                 f"over {LOCK_CHARGE_LIMIT * 1e15:.2f}")
        reference = results.get("lock") or next(iter(results.values()))
        for pump in ("ni", "np"):
            print(f"unit_{pump}_ua = {reference[pump]['unit'] * 1e6:.4f}")
            print(f"up_sink_ratio_{pump} = {reference[pump]['ratio']:.4f}")
        print(f"w_ps = {reference['w'] * 1e12:.1f}")
        # the box cycles come every 2.24 ns against the loop's 4 ns, so this is above the loop's figure
        print(f"power_uw = {reference['power'] * 1e3:.1f}")
        for pump in ("ni", "np"):
            _, value = box_measure.worst({name: abs(r[pump]["hold"]) for name, r in results.items()})
            print(f"hold_charge_{pump} = {value:.5f}")
            if value > HOLD_LIMIT:
                failed[f"hold:{pump}"] = f"hold=1 leaves {value:.4f} unit boxes on {pump}"
        for name, r in results.items():
            print(f"charge per k on ni, {name}: " + " ".join(f"{q:.3f}" for q in r["ni"]["charges"]))
            print(f"charge per k on np, {name}: " + " ".join(f"{q:.3f}" for q in r["np"]["charges"]))
            print(f"np at lock per k (fC), {name}: " + " ".join(f"{q * 1e15:.3f}" for q in r["lock"]))
    print(f"box_retries = {retries}")
    print(f"box_cpu_s = {cpu_s:.1f}")

    new = 0
    for key, message in failed.items():
        if key in known:
            print(f"listed miss {key}: {message}")
        else:
            print(f"fail {key}: {message}")
            new += 1
    for key in sorted(known - set(failed)):
        print(f"listed miss {key} no longer fails: remove it from {MISSES.name}")
        new += 1
    return 1 if new else 0


if __name__ == "__main__":
    sys.exit(main())
