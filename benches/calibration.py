#!/usr/bin/env python3
import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from cpll import corners, design, preset, spice, tuning  # noqa: E402
from cpll import pump_calibration as calibration  # noqa: E402
from cpll.pump_calibration import PUMPS  # noqa: E402

BLOCKS = ["pfd_dac", "loop_filter"]
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
SCREENED = range(1, 9)
WORKERS = 2
# a replica loop whose node sits this close to a rail has lost regulation
RAIL_MARGIN = 0.05
COMPARATOR = "loop_filter_comparator"

# comparator transient: zeroing, then each pump node up by SWING, down through its loop node and up again
ZERO = 1e-9
SETTLE = 1e-9
RAMP = 6e-9
SWING = 6e-3
STEP = 10e-12
TSTOP = ZERO + SETTLE + 5 * RAMP + 1e-9
# as the box bench, so that a step never runs across a chain of logic edges
OPTIONS = "option method=trap chgtol=1e-17"


def loop_nodes():
    """(vni, vnp): ni at the corner's preset voltage, np at the loop's starting summing-node voltage."""
    corner = corners.current()

    # the preset table holds the signoff corners, so a crossing takes its preset from its own op
    if corner.name in corners.CROSSINGS:
        return {"i": preset.measure()["vpre_v"], "p": design.LOOP_OP_VNP}
    rows = [row for row in preset.read_table() if row["corner"] == corner.name and row["temp_c"] == corner.temp]
    if len(rows) != 1:
        raise spice.SimulationError(f"the preset table has {len(rows)} rows at {corner.name}, {corner.temp:g} C")
    return {"i": rows[0]["vpre_v"], "p": design.LOOP_OP_VNP}


def knobs(nodes, **extra):
    return dict(vni=round(nodes["i"], 6), vnp=round(nodes["p"], 6), **extra)


def with_seed(text, seed):
    if seed is None:
        return text
    return tuning.seeded(spice.set_params(text, dict(mismatch=1)), seed)


def comparators():
    """The comparator instance lines of loop_filter and the devices of the comparator cell."""
    text = spice.cells(["loop_filter"])
    body = re.search(rf"^\.subckt\s+{COMPARATOR}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    outer = re.search(r"^\.subckt\s+loop_filter\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body or not outer:
        raise spice.SimulationError(f"no {COMPARATOR} or loop_filter cell in the netlist")
    devices = [line.split()[0].lower() for line in body.group(0).splitlines() if line.startswith(("N", "n"))]
    instances = [line for line in outer.group(0).splitlines()
                 if line.startswith(("X", "x")) and line.split()[-1].lower() == COMPARATOR]
    names = sorted(line.split()[0].lower() for line in instances)
    if names != ["xci", "xcp"] or not devices:
        raise spice.SimulationError(f"loop_filter places comparators {names}, not xci and xcp")
    return instances, devices


def offset_lines(devices):
    lines = [line for instance in ("xci", "xcp") for device in devices
             for line in (f"let q = @n.x2.{instance}.{device}[delvtrand]", f"echo offset {instance}.{device} $&q")]
    return lines + ["let q = v(irep)", "echo bias irep $&q", "let q = v(x2.vcmp)", "echo bias vcmp $&q"]


def read_offsets(log, devices):
    """The comparators' device offsets and their bias voltages that offset_lines printed."""
    offsets, bias = {}, {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("offset", "bias"):
            (offsets if words[0] == "offset" else bias)[words[1]] = float(words[2])
    wanted = {f"{instance}.{device}" for instance in ("xci", "xcp") for device in devices}
    if set(offsets) != wanted or set(bias) != {"irep", "vcmp"}:
        raise spice.SimulationError("the log lacks a comparator device's offset or bias")
    return offsets, bias


def session(name, nodes, seed, codes, state=None, shift=None, extra=()):
    """One op of the calibration deck at the codes {pump: code}, each pump node held at its loop node plus
    shift[pump], printing the point, its state and any extra lines. With a state the op starts there, and
    where that op fails it runs once more from the deck's hints.

    A seed's screen starts from the nominal state with the comparators' nodes too, although they move with
    the seed's offsets (up to 0.16 V at tt): without them every screen fell back to gmin stepping, 2 to 9 s
    against 0.2 s."""
    folder = spice.workdir(f"calibration_{name}")
    shift = shift or {pump: 0.0 for pump in PUMPS}
    params = knobs(nodes, **{f"ptrim_{pump}": codes[pump] for pump in PUMPS},
                   **{f"dq{pump}": round(shift[pump], 9) for pump in PUMPS})
    control = "\n".join(["op", *calibration.point_lines("op"), *extra, *state_lines()])
    spent = 0.0
    for start in ([state, None] if state else [None]):
        lines = nodeset_lines(start) if start else []
        text = with_seed(spice.bench_deck("calibration", BLOCKS, control, params, extra="\n".join(lines)), seed)
        try:
            result = spice.run(name, text, folder)
        except spice.SimulationError:
            if start is None:
                raise
            spent += spent_s(folder / f"{name}.log")
            print(f"{name}: the op from the given state failed, run again from the deck's hints", file=sys.stderr)
            continue
        points = calibration.read_points(result.log)
        if "op" not in points:
            raise spice.SimulationError(f"{name}: no point in the log")
        return points["op"], read_state(result.log), result.log, result.analysis_s + spent


def spent_s(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace")) if log.exists() else []
    return float(found[-1]) if found else 0.0


def state_lines():
    return ["echo state begin", "print all", "echo state end"]


def read_state(log):
    start = log.find("\nstate begin\n")
    end = log.find("\nstate end", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("no operating point state in the log")
    state = {}
    for line in log[start + 13:end].splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            state[words[0]] = float(words[2])
    if not state:
        raise spice.SimulationError("an empty operating point state")
    return state


def nodeset_lines(state, per_line=16):
    nodes = sorted(state)
    return [".nodeset " + " ".join(f"v({node})={state[node]:.9g}" for node in nodes[i:i + per_line])
            for i in range(0, len(nodes), per_line)]


def screen(seed, nodes, state, devices):
    """Raw ratios at the nominal codes, the replica nodes, the comparators' device offsets and bias, and the
    op's state."""
    name = "nominal" if seed is None else f"s{seed}"
    point, found, log, cpu = session(name, nodes, seed, calibration.NOMINAL, state, extra=offset_lines(devices))
    offsets, bias = read_offsets(log, devices)
    return dict(seed=seed, raw=point, offsets=offsets, bias=bias, state=found, cpu_s=cpu)


def comparator(row, nodes, instances, vdd):
    """Offset and polarity of both comparators from one transient of the comparator cells as loop_filter
    places them, with the seed's device offsets and the bias of its operating point. The whole of
    loop_filter in this transient stops on a time step too small where the comparators switch."""
    name = "cmp_nominal" if row["seed"] is None else f"cmp_s{row['seed']}"
    folder = spice.workdir(f"calibration_{name}")
    cells = spice.stdcells(KIT_CELLS, folder, schematic=True)
    probes = "v(qi) v(qp) v(ni) v(np) v(calsigni) v(calsignp)"
    alters = [f"alter @n.{device}[delvtrand] = {value:.9g}" for device, value in sorted(row["offsets"].items())]
    control = "\n".join([*alters, OPTIONS, f"save {probes}", f"tran 10p {TSTOP:.6e} 0 {STEP:.3e}",
                         f"wrdata cmp.txt {probes}"])
    params = knobs(nodes, zero=ZERO, settle=SETTLE, ramp=RAMP, swing=SWING, virep=round(row["bias"]["irep"], 6),
                   vcmp=round(row["bias"]["vcmp"], 6))
    text = spice.bench_deck("calibration_comparator", ["loop_filter"], control, params, includes=[cells],
                            extra="\n".join(instances))
    result = spice.run(name, text, folder, ["cmp.txt"], tstop=TSTOP)
    data = result.data["cmp.txt"]
    start = ZERO + SETTLE
    segments = [(start, start + RAMP, 1), (start + RAMP, start + 3 * RAMP, -1), (start + 3 * RAMP, TSTOP, 1)]
    out = dict(cpu_s=result.analysis_s)
    for pump in PUMPS:
        vin = data[f"v(q{pump})"] - data[f"v(n{pump})"]
        out[pump] = calibration.comparator(data["time"], vin, data[f"v(calsign{pump})"], vdd / 2, segments)
    return out


def calibrate(row, nodes, offsets, vdd):
    """The logic's search against the comparators, one op a step, then the ratios at the code found and one
    LSB either side with the pump nodes on their loop nodes."""
    label = "nominal" if row["seed"] is None else f"s{row['seed']}"
    polarity = {pump: offsets[pump][1] for pump in PUMPS}
    shift = {pump: offsets[pump][0] for pump in PUMPS}
    state = dict(row["state"])
    cpu = 0.0
    terms = {}

    def decide(codes):
        nonlocal state, cpu
        bit = min((code & -code).bit_length() for code in codes.values()) - 1
        point, state, _, used = session(f"search_{label}_{bit}", nodes, row["seed"], codes,
                                        calibration.leg_state(state, codes, vdd), shift=shift)
        cpu += used
        terms[bit] = point
        return {pump: calibration.decision(point[pump], polarity[pump]) for pump in PUMPS}

    codes, steps = calibration.search(decide)

    # one LSB down and up, where the span allows
    around = {}
    for side, step in (("down", -1), ("found", 0), ("up", 1)):
        near = {pump: calibration.neighbour(codes[pump], step) for pump in PUMPS}
        near = {pump: codes[pump] if code is None else code for pump, code in near.items()}
        point, state, _, used = session(f"search_{label}_{side}", nodes, row["seed"], near,
                                        calibration.leg_state(state, near, vdd))
        cpu += used
        around[side] = {pump: calibration.ratio(point[pump]) for pump in PUMPS}
    return dict(codes=codes, steps=steps, around=around, cpu_s=cpu)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SCREENED), help="seeds screened, from 1")
    args = parser.parse_args()
    started = time.process_time()
    corner = corners.current()
    vdd = corner.vdd
    nodes = loop_nodes()
    print(f"calibration bench at {corner.name} (schematic, transistors of pfd_dac and loop_filter): ni held at "
          f"{nodes['i']:.4f} V and np at {nodes['p']:.4f} V")
    print("codes from operating points of the open calibration box: the comparator's decision is the sign of the "
          "pump node's net current with the node held at its loop node plus the comparator's input-referred "
          "offset, which is the sign of the floating node's settled voltage against that threshold; the offset "
          "after zeroing comes from one transient a seed of the comparator cells as loop_filter places them, "
          "with that seed's device offsets and bias, since an op cannot carry the zeroing capacitors' charge")

    instances, devices = comparators()
    nominal = screen(None, nodes, None, devices)
    with ThreadPoolExecutor(WORKERS) as pool:
        screened = list(pool.map(lambda seed: screen(seed, nodes, nominal["state"], devices),
                                 range(1, args.seeds + 1)))
    cpu = nominal["cpu_s"] + sum(row["cpu_s"] for row in screened)

    for row in [nominal, *screened]:
        row["ratios"] = [calibration.ratio(row["raw"][pump]) for pump in PUMPS]
    print(f"raw ratio (up over sinks) at the nominal codes {calibration.NOMINAL['i']} and {calibration.NOMINAL['p']}")
    print("seed    ni ratio   np ratio    ri (V)    rp (V)")
    misses = 0
    for row in [nominal, *screened]:
        (ratio_i, ratio_p), node_i, node_p = row["ratios"], row["raw"]["i"]["node"], row["raw"]["p"]["node"]
        railed = min(node_i, node_p) < RAIL_MARGIN or max(node_i, node_p) > vdd - RAIL_MARGIN
        misses += railed
        label = "nominal" if row["seed"] is None else str(row["seed"])
        print(f"{label:>7} {ratio_i:10.4f} {ratio_p:10.4f} {node_i:9.4f} {node_p:9.4f}{'  replica at a rail' if railed else ''}")
    for index, pump in enumerate(PUMPS):
        low, high, sigma = calibration.spread([row["ratios"][index] for row in screened])
        print(f"raw_low_{pump} = {low:.4f}")
        print(f"raw_high_{pump} = {high:.4f}")
        print(f"raw_sigma_ln_{pump} = {sigma:.4f}")
    print(f"calibration_replica_misses = {misses}")
    print(f"pump_gain_ratio = {calibration.gain_ratio(nominal['raw']):.4f}")

    # the seed of largest raw error in each pump, and the next ones, to three seeds at least
    ranked = sorted(screened, key=lambda row: -max(abs(np.log(row["ratios"][0])), abs(np.log(row["ratios"][1]))))
    chosen = []
    for index in range(len(PUMPS)):
        worst = max(screened, key=lambda row: abs(np.log(row["ratios"][index])))
        if worst not in chosen:
            chosen.append(worst)
    for row in ranked:
        if len(chosen) >= 3:
            break
        if row not in chosen:
            chosen.append(row)

    def run(row):
        offsets = comparator(row, nodes, instances, vdd)
        found = calibrate(row, nodes, offsets, vdd)
        return row, offsets, found

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, [nominal, *chosen]))

    print("seed    pump  comparator offset (mV)  polarity  code  LSB   ratio error at code-1, code, code+1 (%)")
    residuals = []
    for row, offsets, found in results:
        cpu += offsets["cpu_s"] + found["cpu_s"]
        label = "nominal" if row["seed"] is None else str(row["seed"])
        for index, pump in enumerate(PUMPS):
            offset, polarity = offsets[pump]
            code = found["codes"][pump]
            errors = [calibration.residual_pct(found["around"][side][pump]) for side in ("down", "found", "up")]
            residuals.append(errors[1])
            print(f"{label:>7} {'n' + pump:>5} {offset * 1e3:23.3f} {polarity:9d} {code:5d} {calibration.weight(code):4d} "
                  f"  {errors[0]:+8.3f} {errors[1]:+8.3f} {errors[2]:+8.3f}")
            if not 0 < code < (1 << len(calibration.LEGS)) - 1:
                print(f"  seed {label} n{pump}: the search ended at a rail of the code range")
    for pump in PUMPS:
        print(f"calibration_code_{pump} = {results[0][2]['codes'][pump]}")
    worst = calibration.worst_pct(residuals)
    print(f"calibration_residual_pct = {abs(worst):.4f}")
    print(f"calibration_residual_signed_pct = {worst:+.4f}")
    print(f"calibration_seeds = {len(chosen)}")
    print(f"calibration_spice_analysis_s = {cpu:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"calibration_cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, calibration.CalibrationError, ValueError, KeyError, OSError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        # a run that stops has still spent its time, and the cpu table counts it
        print(f"calibration_cpu_s = {spice.process_cpu_s():.1f}")
        sys.exit(1)
