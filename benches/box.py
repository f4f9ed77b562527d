#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import box_measure, corners, measure, spice  # noqa: E402

UNITS = 32
FVCO = 3.575e9
TVCO = 1 / FVCO
PERIODS = 8
KSTEP = 8
START = 1e-9
RATIO_LEAD = 300e-12
UP_SETTLE = 150e-12
UP_GUARD = 30e-12
STEP = 4e-12
RETRY_CHGTOL = 3e-18
VCI = {"bottom": 0.15, "middle": 0.275, "top": 0.40}
WORKERS = 2
SPREAD_TARGET = 0.01
HOLD_LIMIT = 0.01
CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PROBES = "i(vni) i(vnp) v(upb) v(div1) v(x1.div0) v(ref)"
MISSES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "box_misses.txt"


def schedule(kstep):
    """Roles and k of the cycles in benches/box.sp: ratio, settle, unit, k = 0 to 32 by kstep, hold."""
    cycles = [dict(role="ratio", k=-3 * kstep), dict(role="settle", k=-2 * kstep), dict(role="unit", k=-kstep)]
    cycles += [dict(role="box", k=k) for k in range(0, UNITS + 1, kstep)]
    cycles.append(dict(role="hold", k=UNITS + kstep))
    return cycles


def ratio_shift(kstep):
    """Shift of ref in the ratio cycle, so that ref leads Div1 by RATIO_LEAD whatever its k."""
    return RATIO_LEAD - schedule(kstep)[0]["k"] * TVCO / UNITS


def cycle_start(n):
    return START + n * PERIODS * TVCO


def simulate(name, vci, step, kstep, retry=False):
    if UNITS % kstep:
        raise ValueError(f"kstep {kstep} does not divide {UNITS}")
    cycles = schedule(kstep)
    tstop = cycle_start(len(cycles))
    folder = spice.workdir(f"box_{name}")
    cells = spice.stdcells(CELLS, folder, schematic=True)
    params = dict(vci=vci, fvco=FVCO, periods=PERIODS, kstep=kstep, start=START, shift=ratio_shift(kstep))
    control = f"option chgtol={RETRY_CHGTOL}\n" if retry else ""
    control += f"tran 1p {tstop:.9e} 0 {step:.3e}\nwrdata box.txt {PROBES}\n"
    text = spice.bench_deck("box", ["pfd_dac", "loop_filter"], control, params, includes=[cells])
    return cycles, spice.run("box", text, folder, ["box.txt"], tstop=tstop)


def analyse(cycles, result):
    table = result.data["box.txt"]
    # ngspice repeats a time point at a breakpoint
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    data = {key: values[keep] for key, values in table.items()}
    t = data["time"]
    vdd = corners.current().vdd
    bounds = [cycle_start(n) for n in range(len(cycles))] + [t[-1]]
    roles = np.array([c["role"] for c in cycles])
    box = np.flatnonzero(roles == "box")
    ratio = int(np.flatnonzero(roles == "ratio")[0])
    unit_cycle = int(np.flatnonzero(roles == "unit")[0])
    hold = int(np.flatnonzero(roles == "hold")[0])

    # ref rises after Div1 in the unit cycle, so every sink runs kstep/32 of a period longer than at k = 0
    step = (cycles[box[0]]["k"] - cycles[unit_cycle]["k"]) * TVCO / UNITS
    ref_rise = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    up_start = ref_rise[(ref_rise > bounds[ratio]) & (ref_rise < bounds[ratio + 1])][0]
    out = {"cpu_s": result.cpu_s, "k": np.array([cycles[n]["k"] for n in box])}
    for pump, vector in (("ni", "i(vni)"), ("np", "i(vnp)")):
        charges = box_measure.cycle_charges(t, data[vector], bounds)
        unit = box_measure.unit_current(charges[box[0]], charges[unit_cycle], step, UNITS)
        box_charge = unit * TVCO

        # up current alone, after the up switch settles and before Div1
        window = RATIO_LEAD - UP_SETTLE - UP_GUARD
        up = measure.charge(t, data[vector], up_start + UP_SETTLE, up_start + UP_SETTLE + window) / window

        out[pump] = dict(unit=unit, charges=charges[box] / box_charge,
                         spread=box_measure.spread(charges[box], box_charge),
                         hold=charges[hold] / box_charge, ratio=up / (UNITS * unit))

    # up pulse width in the box cycles
    starts, widths = box_measure.low_pulses(t, data["v(upb)"], vdd / 2)
    in_box = (starts >= bounds[box[0]]) & (starts < bounds[box[-1] + 1])
    if np.count_nonzero(in_box) != box.size:
        raise spice.SimulationError(f"{np.count_nonzero(in_box)} up pulses in {box.size} box cycles")
    out["w"] = float(np.mean(widths[in_box]))

    # exactly one Div0 edge per cycle, hold included
    div0 = measure.crossings(t, data["v(x1.div0)"], vdd / 2, "rise")
    out["div0_edges"] = np.histogram(div0, bins=bounds)[0]
    return out


def listed_misses():
    """Known misses: each stays printed, and only a failure not on the list fails the bench."""
    lines = MISSES.read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def spent_s(name):
    """Analysis time of a run that stopped, from its log."""
    log = spice.workdir(f"box_{name}") / "box.log"
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace")) if log.exists() else []
    return float(found[-1]) if found else 0.0


def run_point(item, step, kstep):
    """One vci point. A run that stops on a NaN is run once more with a tighter charge tolerance."""
    name, vci = item
    spent = 0.0
    for retry in (False, True):
        try:
            cycles, result = simulate(name, vci, step, kstep, retry)
            return name, cycles, result, spent + result.cpu_s, retry
        except spice.SimulationError as error:
            spent += spent_s(name)
            if retry or "timestep too small" not in str(error).lower():
                return name, None, error, spent, retry


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step in seconds")
    parser.add_argument("--kstep", type=int, default=KSTEP, help="step of k between box cycles")
    parser.add_argument("--points", nargs="+", choices=list(VCI), default=list(VCI))
    args = parser.parse_args()

    known = listed_misses()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda point: run_point((point, VCI[point]), args.step, args.kstep), args.points))

    failed = {}
    results = {}
    cpu_s = 0.0
    retries = 0
    for name, cycles, result, spent, retry in runs:
        cpu_s += spent
        retries += retry
        if retry:
            print(f"{name}: stopped on a NaN, run again with chgtol={RETRY_CHGTOL}")
        if cycles is None:
            failed[f"{name}:simulation"] = f"{name}: {result}"
            continue
        try:
            results[name] = analyse(cycles, result)
        except (ValueError, spice.SimulationError) as error:
            failed[f"{name}:measure"] = f"{name}: {error}"

    print(f"maximum step {args.step * 1e12:.1f} ps, k = 0 to {UNITS} in steps of {args.kstep}")
    print("vci point   vci (V)   unit ni (uA)  unit np (uA)  spread ni  spread np  up/sink ni  up/sink np")
    for name, r in results.items():
        print(f"{name:<10}  {VCI[name]:7.3f}   {r['ni']['unit'] * 1e6:11.4f}  {r['np']['unit'] * 1e6:11.4f}"
              f"  {r['ni']['spread']:9.4f}  {r['np']['spread']:9.4f}  {r['ni']['ratio']:10.4f}  {r['np']['ratio']:10.4f}")
        if np.any(r["div0_edges"] != 1):
            failed[f"{name}:div0_edges"] = f"{name}: Div0 edges per cycle {r['div0_edges'].tolist()}"

    if results:
        for pump in ("ni", "np"):
            where, value = box_measure.worst({name: r[pump]["spread"] for name, r in results.items()})
            print(f"box_spread_{pump} = {value:.5f}")
            if value > SPREAD_TARGET:
                failed[f"spread:{pump}"] = f"spread on {pump} is {value:.4f} unit boxes at {where}, over {SPREAD_TARGET}"
        reference = results.get("middle") or next(iter(results.values()))
        for pump in ("ni", "np"):
            print(f"unit_{pump}_ua = {reference[pump]['unit'] * 1e6:.4f}")
            print(f"up_sink_ratio_{pump} = {reference[pump]['ratio']:.4f}")
        print(f"w_ps = {reference['w'] * 1e12:.1f}")
        for pump in ("ni", "np"):
            _, value = box_measure.worst({name: abs(r[pump]["hold"]) for name, r in results.items()})
            print(f"hold_charge_{pump} = {value:.5f}")
            if value > HOLD_LIMIT:
                failed[f"hold:{pump}"] = f"hold=1 leaves {value:.4f} unit boxes on {pump}"
        for name, r in results.items():
            print(f"charge per k on ni, {name}: " + " ".join(f"{q:.3f}" for q in r["ni"]["charges"]))
            print(f"charge per k on np, {name}: " + " ".join(f"{q:.3f}" for q in r["np"]["charges"]))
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
