#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, design, edge, loop_deck, logic_ref, measure, phase_step, spice, tuning, units  # noqa: E402
from cpll.loop_deck import LOGIC_STATE, held_logic, logic_nodes  # noqa: E402

WARMUP = 2
CYCLES = 10
# the phase step d = e(0): the reference edges from the step on come 250 ps late, so Div1's lag shrinks and
# every box still closes on the reference plus W
STEP = -250e-12
# Div1 is taken to the end of the last box, a little past its reference edge
TAIL = 0.6e-9
MODEL_MARGIN = 40
OP_ATTEMPTS = 2
# the kit's devices turn NaN at a fast edge now and then, by chance: at ff the 3 ps run stopped at 1.85 ns and
# the 2.5 ps run at 42.6 ns
FALLBACK_STEPS = (2.5e-12, 2e-12)
PROBES = ["v(clk0)", "v(ref)", "v(div1)", "v(xpll.xpfd.div0)", "v(xpll.upb)", "v(xpll.ni)", "v(xpll.np)",
          *phase_step.LOGIC_PROBES]


def reference_source(firstref, delay, edges):
    """The loop deck's reference train as a pwl: edges of 20 ps, 1.98 ns high, each edge from number
    WARMUP on delay later."""
    points = [(0.0, "0")]
    for index in range(edges):
        at = firstref + index / design.FREF + (delay if index >= WARMUP else 0.0)
        fall = at + 0.5 / design.FREF
        points += [(at - design.EDGE / 2, "0"), (at + design.EDGE / 2, "{vdd}"),
                   (fall - design.EDGE / 2, "{vdd}"), (fall + design.EDGE / 2, "0")]
    return "vrefsrc refsrc 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def model_errors(loop, sequence, start_error, boxes):
    """e(k) and lag0 of the model from the same start and step."""
    result = edge.run(loop, sequence, boxes + 2, samples=1, start_error=start_error, ref_step=-STEP,
                      step_at=WARMUP)
    lags = result["box_div1"][:boxes] - result["box_ref"][:boxes]
    found = result["box_units"][:boxes]
    errors, lag0 = phase_step.phase_errors(lags, found, 1 / loop.fout, WARMUP)
    return errors, lag0, lags, found


def deck(folder, band, vci, start, firstref, tstop, step, codes):
    return loop_deck.deck(folder, band, vci, loop_deck.control(tstop, step, PROBES, "cycles.txt"), start,
                          firstref=firstref, reference=reference_source(firstref, -STEP, WARMUP + CYCLES + 2),
                          trims=codes)


def transient(folder, band, vci, start, firstref, tstop, step, codes):
    """The run at step, and where it stops on a NaN, once more at the next of FALLBACK_STEPS. Without the held
    logic state at ff no operating-point setting found the whole deck's operating point, and the seven took 26
    CPU minutes, so two are tried."""
    steps = [step] + [fallback for fallback in FALLBACK_STEPS if fallback < step]
    for index, used in enumerate(steps):
        text = deck(folder, band, vci, start, firstref, tstop, used, codes)
        try:
            result = spice.run("cycles", text, folder, outputs=["cycles.txt"], tstop=tstop, progress=120,
                               attempts=OP_ATTEMPTS)
        except spice.SimulationError as error:
            if index == len(steps) - 1 or "timestep too small" not in str(error).lower():
                raise
            print(f"cycles: {error}; run again at a {steps[index + 1] * 1e12:g} ps step", file=sys.stderr)
            continue
        print(f"cycles_step_ps = {used * 1e12:g}")
        return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tstop", type=float, help="a shorter run, for the start alone")
    parser.add_argument("--step", type=float)
    parser.add_argument("--write-logic-state", action="store_true",
                        help=f"write {LOGIC_STATE.name} from this corner's operating point of the deck")
    parser.add_argument("--every-corner", action="store_true",
                        help=f"run at a corner outside {', '.join(design.CYCLES_CI_CORNERS)} too")
    args = parser.parse_args()
    corner = corners.current()
    if corner.name in design.LOOP_WHOLE_CORNERS:
        print(f"the whole transistor loop runs at {corner.name} (loop bench), so the cycles run is left out here")
        print("cycles_cpu_s = 0")
        return 0
    if corner.name not in design.CYCLES_CI_CORNERS and not (args.every_corner or args.write_logic_state):
        print(f"the cycles run at {corner.name} is left out of this run for its cost; "
              f"make cycles CORNER={corner.name} runs it")
        print("cycles_cpu_s = 0")
        return 0

    firstref = design.CYCLES_FIRST_REF[corner.name]
    step = args.step or design.CYCLES_STEP.get(corner.name, design.LOOP_STEP)
    boxes = WARMUP + CYCLES + 1
    tstop = args.tstop or firstref + (boxes - 1) / design.FREF - STEP + TAIL
    try:
        fit = tuning.lock_fit(design.LOOP_NF * design.FREF)
        # the summing node starts at its mean while the ring bench's ring runs at the lock point
        band, vci, vnp = fit["band"], fit["vci"], fit["vnp_running"]
        print(f"band = {band}")
        print(f"vci_start_v = {vci:.5f}")
        print(f"vnp_start_v = {vnp:.5f}")
        print(f"vnp_operating_point_v = {fit['vnp']:.5f}")
        print(f"tune_analysis_s = {fit['cpu']:.1f}")
        codes, used = loop_deck.corner_pump_codes()
        print(f"pump_code_i = {codes[0]}")
        print(f"pump_code_p = {codes[1]}")
        print(f"pump_codes_analysis_s = {used:.1f}")
        trim = logic_ref.logic_trims()[band]
        point, used = units.operating_point("cycles_units", vci, vnp, trim, codes)
        print(f"units_analysis_s = {used:.1f}")
        start, state, used = loop_deck.initial_state(band, vci, vnp, codes)
        print(f"state_analysis_s = {used:.1f}")
        if corner.name in design.CYCLES_HELD_LOGIC:
            start += "\n" + held_logic(state, corner.vdd)

        folder = spice.workdir("cycles")
        if args.write_logic_state:
            text = deck(folder, band, vci, start, firstref, tstop, step, codes)
            return write_logic_state(folder, text, state, corner.vdd)
        result = transient(folder, band, vci, start, firstref, tstop, step, codes)
        print(f"transient_analysis_s = {result.analysis_s:.1f}")
        table = result.data["cycles.txt"]
        if args.tstop:
            return start_only(table, corner.vdd, firstref)
        return figures(table, corner.vdd, fit, point, boxes)
    finally:
        # a run that stops or fails has still spent its time
        print(f"cycles_cpu_s = {spice.process_cpu_s():.1f}")


def first_point(path):
    """Node voltages of the first point of an ascii raw file."""
    names, values, section = [], [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith(("Variables:", "Values:")):
            section = line.split(":")[0]
            continue
        words = line.split()
        if section == "Variables" and len(words) >= 3:
            names.append(words[1].lower())
        elif section == "Values" and words:
            values.append(float(words[-1]))
            if len(values) == len(names):
                break
    if not names or len(values) != len(names):
        raise ValueError(f"{path}: no whole first point")
    found = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            found[name[2:-1]] = value
        elif "(" not in name and name != "time":
            found[name] = value
    return found


def write_logic_state(folder, text, state, vdd):
    """Run the deck's held operating point and one short step, and write the logic state table."""
    control = "tran 1e-13 2e-13 0 1e-13\nset filetype=ascii\nwrite state.raw"
    lines = text.splitlines()
    begin = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    text = "\n".join(lines[:begin] + control.splitlines() + lines[begin + 2:]) + "\n"
    result = spice.run("logic_state", text, folder)
    print(f"logic_state_analysis_s = {result.analysis_s:.1f}")
    nodes = logic_nodes(first_point(Path(folder) / "state.raw"), state)
    rows = [f"{name},{value / vdd:.6f}" for name, value in sorted(nodes.items())]
    LOGIC_STATE.write_text(f"# generated by benches/cycles.py --write-logic-state at {corners.current().name}: "
                           "the loop deck's held operating point, node voltage over vdd\nnode,share\n"
                           + "\n".join(rows) + "\n")
    print(f"logic_state_nodes = {len(rows)}")
    return 0


def start_only(table, vdd, firstref):
    """Edges of a short run: where Div1 comes against the first reference edges."""
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    t = table["time"][keep]
    for name in ("v(ref)", "v(xpll.xpfd.div0)", "v(div1)"):
        found = measure.crossings(t, table[name][keep], vdd / 2, "rise")
        print(f"{name} rises (ns): " + " ".join(f"{x * 1e9:.4f}" for x in found))
    clock = measure.crossings(t, table["v(clk0)"][keep], vdd / 2, "rise")
    print(f"clk0 period over the run: {np.diff(clock).mean() * 1e12:.3f} ps, first rises (ns): "
          + " ".join(f"{x * 1e9:.4f}" for x in clock[:12]))
    div0 = measure.crossings(t, table["v(xpll.xpfd.div0)"][keep], vdd / 2, "rise")
    if div0.size >= 2:
        print("divide counts: " + " ".join(str(c) for c in phase_step.divide_counts(div0, clock)))
    sample = div0 - 20e-12
    sample = sample[sample > t[0]]
    if sample.size:
        sel = phase_step.words(phase_step.levels_at(t, {k: v[keep] for k, v in table.items()}, phase_step.SEL_BITS, sample, vdd))
        ratio = phase_step.words(phase_step.levels_at(t, {k: v[keep] for k, v in table.items()}, phase_step.RATIO_BITS, sample, vdd))
        print("ratio at Div0: " + " ".join(map(str, ratio)) + ", units at Div0: "
              + " ".join(map(str, phase_step.popcount(sel))))
    print(f"first reference edge at {firstref * 1e9:.4f} ns")
    return 0


def figures(table, vdd, fit, point, boxes):
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    ref = measure.crossings(table["time"][keep], table["v(ref)"][keep], vdd / 2, "rise")
    if ref.size < boxes:
        raise ValueError(f"{ref.size} reference edges in the run, not {boxes}")
    found = phase_step.transistor_boxes(table, vdd, ref[:boxes], 1 / design.FREF)
    tvco = phase_step.clock_period(found)

    # the co-simulated logic's outputs against its reference model, which gives the model the same sequence
    sequence = logic_ref.sequence(logic_ref.Settings(integer=design.LOOP_N, fraction=design.LOOP_FRAC),
                                  boxes + MODEL_MARGIN)
    offset = phase_step.align(phase_step.keys(found), phase_step.keys(sequence))
    used = found["units"]
    misses = phase_step.miscounts(found["counts"], found["ratio"][:-1])
    lags = found["div1"] - found["ref"]
    errors, lag0 = phase_step.phase_errors(lags, used, tvco, WARMUP)

    # the model from the same state: Div1's first lag, the same sequence and the same step
    width = float(np.median(found["widths"]))
    skew = phase_step.retimer_skew(found["div1"], found["clock"], found["swap"])
    loop, pair = phase_step.corner_loop(fit, point, width, skew)
    # the model's first Div1 edge at the transistors' lag, which holds the units' share
    model_sequence = {key: sequence[key][offset:] for key in ("ratio", "sel", "swap")}
    static = edge.static_lag(loop)

    def first_lag(start):
        result = edge.run(loop, model_sequence, 2, samples=1, start_error=start)
        return result["box_div1"][0] - result["box_ref"][0]

    start_error = phase_step.matched_start(first_lag, lags[0], lags[0] - static)
    predicted, model_lag0, model_lags, model_units = model_errors(loop, model_sequence, start_error, boxes)
    if not np.array_equal(model_units, used):
        raise ValueError("the model's boxes started other units than the transistors'")

    print(f"cycles run: Tvco {tvco * 1e12:.3f} ps (clk0 over the boxes), the logic's sequence from divider edge "
          f"{offset} after reset (co-simulated sel, ratio and swap at each Div0 edge, equal to the reference model's)")
    print(f"cycles model at {corners.current().name}: " + phase_step.describe(loop, pair, point))
    print("cycles boxes: k, reference edge (ns), Div1 lag (ps), units, count, ratio, e (ps), model e (ps)")
    for index in range(boxes):
        k = index - WARMUP
        e = lags[index] - used[index] * tvco / 32 - lag0
        model_e = model_lags[index] - model_units[index] / loop.fout / 32 - model_lag0
        count = found["counts"][index] if index < found["counts"].size else "-"
        print(f"  {k:3d} {found['ref'][index] * 1e9:9.4f} {lags[index] * 1e12:9.2f} {used[index]:3d} {count!s:>3} "
              f"{found['ratio'][index]:3d} {e * 1e12:9.2f} {model_e * 1e12:9.2f}")
    print(f"step_ps = {STEP * 1e12:.1f}")
    print(f"start_error_ps = {(lags[0] - static - used[0] * tvco / 32) * 1e12:.2f}")
    for index in range(WARMUP):
        print(f"warmup_count_{index} = {found['counts'][index]}")
        print(f"warmup_ratio_{index} = {found['ratio'][index]}")
    print(f"miscounts = {misses}")
    print(f"e0_ps = {errors[0] * 1e12:.2f}")
    print(f"e0_minus_d_ps = {(errors[0] - STEP) * 1e12:.2f}")
    print(f"residual_pct = {phase_step.residual_pct(errors, STEP, CYCLES):.2f}")
    print(f"agree_pct = {phase_step.agree_pct(predicted, errors, STEP, 1, CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
