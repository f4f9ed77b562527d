#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import box_measure, corners, measure, spice  # noqa: E402

UNITS = 32
TVCO = 1 / 3.575e9
PERIODS = 12
DIVOUT_HIGH = 4
EDGE = 20e-12
SOURCE_OHMS = 100
START = 1e-9
NP_VOLTS = 0.33
IREP_GATE = 0.31
TRIM = 8
RATIO_SHIFT = 300e-12
VCI = {"bottom": 0.15, "middle": 0.275, "top": 0.40}
# op hints, tried in turn where the op does not converge (node, volts at a given vdd)
UP_DRAINS = [("x2.yp", lambda vdd: vdd), ("x2.yi", lambda vdd: vdd)]
BIAS = [("irep", lambda vdd: vdd - 0.27), ("vbi", lambda vdd: 0.23), ("vbp", lambda vdd: 0.27)]
OP_HINTS = [UP_DRAINS, UP_DRAINS + BIAS]
PROBES = "i(vni) i(vnp) v(upb) v(div1) v(x1.div0) v(ref)"


def schedule():
    """Cycles of one run: warm-up, the ratio cycle, k = 0 to 32, then hold."""
    cycles = [dict(k=0, shift=0.0, hold=0, role="warm")]
    cycles.append(dict(k=0, shift=RATIO_SHIFT, hold=0, role="ratio"))
    cycles += [dict(k=k, shift=0.0, hold=0, role="box") for k in range(UNITS + 1)]
    cycles.append(dict(k=UNITS // 2, shift=0.0, hold=1, role="hold"))
    pointer = 0
    for n, cycle in enumerate(cycles):
        cycle["swap"] = n % 2
        cycle["units"] = [(pointer + j) % UNITS for j in range(cycle["k"])]
        pointer = (pointer + cycle["k"]) % UNITS
    return cycles


def cycle_start(n):
    return START + n * PERIODS * TVCO


def pwl(levels, vdd):
    """Digital levels that change at each cycle's update slot, after Div1 has fallen."""
    if len(set(levels)) == 1:
        return f"dc {levels[0] * vdd:.4f}"
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = cycle_start(n) - 1.5 * TVCO
            points += [(t, levels[n - 1]), (t + EDGE, levels[n])]
    return " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)


def ref_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for n, cycle in enumerate(cycles):
        # Div1 follows the ckr edge 6 periods into the cycle, and lags ref by k/32 of a period
        rise = cycle_start(n) + 6 * TVCO - cycle["k"] * TVCO / UNITS - cycle["shift"]
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + 2e-9, vdd), (rise + 2e-9 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def trim_ports():
    return " ".join("vdd" if TRIM >> bit & 1 else "0" for bit in (3, 2, 1, 0))


def deck(vci, cycles, folder, hints):
    vdd = corners.current().vdd
    stdcells = spice.stdcells(["BUFx2_ASAP7_75t_R"], folder)
    tstop = cycle_start(len(cycles))
    sel_ports = " ".join(f"sel{j}" for j in range(UNITS - 1, -1, -1))
    lines = [spice.cells(["pfd_dac", "loop_filter"]), f".include {stdcells}", "",
             "Vdd vdd 0 {vdd}",
             f"Vni ni 0 {vci}",
             f"Vnp np 0 {NP_VOLTS}",
             f"Vird ird 0 {IREP_GATE}",
             "Nirep irep ird 0 0 nmos_lvt nfin=2 m=8",
             "Vpre vpre 0 0.2",
             "Cni ni 0 {cwire*cfactor}",
             "Cnp np 0 {cwire*cfactor}",
             "Cvbi vbi 0 {cwire*cfactor}",
             "Cvbp vbp 0 {cwire*cfactor}",
             "Cupb upb 0 {cwire*cfactor}",
             ""]

    # clocks behind a source resistance
    high = TVCO / 2 - EDGE
    lines += [f"Vckr cks 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE} {EDGE} {high:.6e} {TVCO:.6e})",
              f"Rckr cks ckr {SOURCE_OHMS}",
              f"Vdiv dvs 0 pulse(0 {{vdd}} {START + 4.5 * TVCO - EDGE / 2:.6e} {EDGE} {EDGE} "
              f"{DIVOUT_HIGH * TVCO - EDGE:.6e} {PERIODS * TVCO:.6e})",
              f"Rdiv dvs divout {SOURCE_OHMS}",
              f"Vref rfs 0 pwl({ref_pwl(cycles, vdd)})",
              f"Rref rfs ref {SOURCE_OHMS}",
              ""]

    # logic outputs through kit buffers
    # static settings (rstb, trim, preset) are tied to the rails: two more kit cells stop the op converging
    buffers = {"swap": [c["swap"] for c in cycles], "hold": [c["hold"] for c in cycles]}
    for j in range(UNITS):
        buffers[f"sel{j}"] = [int(j in c["units"]) for c in cycles]
    for name, levels in buffers.items():
        source = pwl(levels, vdd)
        lines += [f"V{name} {name}_in 0 " + (source if source.startswith("dc") else f"pwl({source})"),
                  f"xb{name} 0 vdd {name}_in {name} BUFx2_ASAP7_75t_R"]
    trim = trim_ports()
    lines += ["",
              f"x1 ref divout ckr {sel_ports} swap hold vdd upb ni np vbi vbp div1 vdd 0 pfd_dac",
              f"x2 upb ni np {trim} 0 vpre irep vbi vbp vlow vhigh vdd 0 loop_filter",
              # abstol at 1e-9 because the kit cells' parasitic network does not converge to the default
              ".options method=trap abstol=1e-9",
              # the op converges only from a hint: the up sources' drain nodes sit at vdd with no current
              ".nodeset " + " ".join(f"v({node})={volts(vdd):.3f}" for node, volts in hints)]
    # a 2 ps step limit: larger steps lose convergence where the unit pull-ups switch
    control = f"tran 1p {tstop:.6e} 0 2p\nwrdata box.txt {PROBES}\n"
    return spice.deck("* box bench", "\n".join(lines), control), tstop


def simulate(item):
    name, vci = item
    cycles = schedule()
    folder = spice.workdir(f"box_{name}")
    for attempt, hints in enumerate(OP_HINTS):
        text, tstop = deck(vci, cycles, folder, hints)
        try:
            result = spice.run("box", text, folder, ["box.txt"], tstop=tstop)
        except spice.SimulationError as error:
            if "initial timepoint" not in result_log(folder) or attempt == len(OP_HINTS) - 1:
                raise error
            continue
        return name, cycles, result


def result_log(folder):
    return (folder / "box.log").read_text(errors="replace")


def analyse(cycles, result):
    data = result.data["box.txt"]
    t = data["time"]
    vdd = corners.current().vdd
    bounds = [cycle_start(n) for n in range(len(cycles) + 1)]
    out = {"cpu_s": result.cpu_s}
    roles = np.array([c["role"] for c in cycles])
    box = np.flatnonzero(roles == "box")
    ratio = int(np.flatnonzero(roles == "ratio")[0])
    hold = int(np.flatnonzero(roles == "hold")[-1])

    for pump, vector in (("ni", "i(vni)"), ("np", "i(vnp)")):
        charges = box_measure.cycle_charges(t, data[vector], bounds)
        unit = box_measure.unit_current(charges[ratio], charges[box[0]], RATIO_SHIFT, UNITS)
        box_charge = unit * TVCO

        # up current alone, before Div1 in the shifted cycle
        ref_rise = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
        start = ref_rise[(ref_rise > bounds[ratio]) & (ref_rise < bounds[ratio + 1])][0]
        window = (t > start + 150e-12) & (t < start + RATIO_SHIFT - 20e-12)
        up = np.mean(data[vector][window])

        out[pump] = dict(unit=unit, charges=charges[box] / box_charge,
                         spread=box_measure.spread(charges[box], box_charge),
                         hold=charges[hold] / box_charge, ratio=up / (UNITS * unit))

    # up pulse width in the k cycles
    starts, widths = box_measure.low_pulses(t, data["v(upb)"], vdd / 2)
    in_box = (starts >= bounds[box[0]]) & (starts < bounds[box[-1] + 1])
    if np.count_nonzero(in_box) != box.size:
        raise spice.SimulationError(f"{np.count_nonzero(in_box)} up pulses in {box.size} box cycles")
    out["w"] = float(np.mean(widths[in_box]))

    # exactly one Div0 edge per cycle, hold included
    div0 = measure.crossings(t, data["v(x1.div0)"], vdd / 2, "rise")
    out["div0_edges"] = np.histogram(div0, bins=bounds)[0]
    return out


MISSES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "box_misses.txt"
SPREAD_TARGET = 0.01


def listed_misses():
    """Known misses: each stays printed, and only a failure not on the list fails the bench."""
    lines = MISSES.read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def run_point(item):
    try:
        return simulate(item)
    except spice.SimulationError as error:
        return item[0], None, error


def main():
    known = listed_misses()
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(run_point, VCI.items()))

    failed = {}
    results = {}
    for name, cycles, result in runs:
        if cycles is None:
            failed[f"{name}:simulation"] = f"{name}: {result}"
        else:
            results[name] = analyse(cycles, result)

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
            if value > 0.01:
                failed[f"hold:{pump}"] = f"hold=1 leaves {value:.4f} unit boxes on {pump}"
        print(f"cpu_s = {sum(r['cpu_s'] for r in results.values()):.1f}")

        for name, r in results.items():
            print(f"charge per k on ni, {name}: " + " ".join(f"{q:.3f}" for q in r["ni"]["charges"]))
            print(f"charge per k on np, {name}: " + " ".join(f"{q:.3f}" for q in r["np"]["charges"]))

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
