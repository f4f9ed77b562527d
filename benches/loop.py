#!/usr/bin/env python3
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, design, edge, logic_ref, measure, phase_step, spice, units  # noqa: E402
from cpll.loop_deck import control, deck, initial_state, phase_lag  # noqa: E402,F401
from cpll.loop_deck import held_logic, pump_state, ring_reference  # noqa: E402,F401

PROBES = ["v(clk0)", "v(ref)", "v(xpll.ni)", "v(xpll.np)", "v(div1)", "v(xpll.xpfd.div0)",
          "v(xpll.upb)", "v(band2)", "v(band1)", "v(band0)", "i(vdd)", "v(xpll.hi)", "v(xpll.hp)",
          *phase_step.LOGIC_PROBES]
# the model is compared over the first 30 reference cycles, and its own lock is taken after this many
AGREE_CYCLES = 30
MODEL_CYCLES = 300
MODEL_FINAL = 20
FIGURES = ("settle_ns", "tail_drift_ppm", "power_mw", "vci_final_v", "div0_per_cycle_min", "div0_per_cycle_max",
           "initial_error_ps", "static_lag_ps", "tie_pp_ps", "ref_spur_dbc")


def figures(table, tstop, vdd, window):
    # ngspice repeats a time point at a breakpoint
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    table = {name: values[keep] for name, values in table.items()}
    t = table["time"]
    period = 1 / (design.LOOP_NF * design.FREF)
    edges = measure.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    edges = edges[edges > design.LOOP_RELEASE]
    errors = measure.tie(edges, period)
    band = np.vstack([table[f"v(band{i})"] > vdd / 2 for i in range(3)])
    changed = np.flatnonzero(np.any(band[:, 1:] != band[:, :-1], axis=0))
    band_since = t[changed[-1] + 1] if changed.size else t[0]
    vci_final = float(np.mean(table["v(xpll.ni)"][t >= tstop - design.TAIL]))
    settle = measure.settle_ns(edges, errors, t[-1], tstop, vci_final, window, tstop - band_since,
                               period=period)
    drift = measure.tail_drift_ppm(edges, errors, t[-1], design.TAIL)

    power = measure.average_power_mw(t, -table["i(vdd)"], vdd, tstop - design.TAIL, tstop)
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > design.LOOP_RELEASE + 2 / design.FREF]
    div0 = measure.crossings(t, table["v(xpll.xpfd.div0)"], vdd / 2, "rise")

    # windows centred on the reference edges, since Div0 may lead or lag the reference in acquisition
    counts = measure.edges_per_cycle(ref - 0.5 / design.FREF, div0)
    div1 = measure.crossings(t, table["v(div1)"], vdd / 2, "rise")
    lag = phase_lag(ref, div1)
    final = np.mean(lag[ref[: lag.size] >= tstop - design.TAIL])

    # the tail's TIE repeats every reference cycle where the pumps' charges do not cancel
    in_tail = edges >= tstop - design.TAIL
    tail_ref = ref[ref >= tstop - design.TAIL]
    tie_pp = measure.within_cycle_pp_ps(edges[in_tail], errors[in_tail], tail_ref)
    spur = measure.tone_dbc(edges[in_tail], errors[in_tail], design.FREF, 1 / period)
    return dict(settle_ns=settle_from_start(settle, lag[0] - final), tail_drift_ppm=drift, power_mw=power,
                vci_final_v=vci_final, div0_per_cycle_min=int(counts.min()), div0_per_cycle_max=int(counts.max()),
                initial_error_ps=(lag[0] - final) * 1e12, static_lag_ps=final * 1e12,
                tie_pp_ps=tie_pp, ref_spur_dbc=spur, edges=edges, tie=errors)


def say_near_start(got):
    if abs(got["initial_error_ps"]) < design.LOOP_START_MIN * 1e12:
        print(f"the run started {got['initial_error_ps']:.1f} ps from its lock, nearer than the lock definition's "
              f"{design.LOOP_START_MIN * 1e12:.0f} ps, so settle_ns prints {measure.UNLOCKED_NS:g}")


def settle_from_start(settle, start):
    """settle_ns, or the unlocked value where the run started nearer its lock than the definition's start."""
    start = measure._number("start", start)
    return settle if abs(start) >= design.LOOP_START_MIN else measure.UNLOCKED_NS


def agreement(table, vdd, tstop, fit, point):
    """The model against the transistors on the first AGREE_CYCLES boxes after the start, both from the same
    initial phase error (lag less the started units' share, against its own lock) and logic sequence."""
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    t = table["time"][keep]
    ref = measure.crossings(t, table["v(ref)"][keep], vdd / 2, "rise")
    ref = ref[ref < t[-1] - 0.5 / design.FREF]
    found = phase_step.transistor_boxes(table, vdd, ref, 1 / design.FREF)
    tvco = phase_step.clock_period(found)
    offsets = found["div1"] - found["ref"] - found["units"] * tvco / 32
    tail = found["ref"] >= tstop - design.TAIL
    if not np.any(tail):
        raise ValueError("no box in the tail, so the transistors' lock is unknown")
    errors = offsets - offsets[tail].mean()

    sequence = logic_ref.sequence(logic_ref.Settings(integer=design.LOOP_N, fraction=design.LOOP_FRAC),
                                  found["ref"].size + MODEL_CYCLES + 64)
    offset = phase_step.align(phase_step.keys(found), phase_step.keys(sequence))
    loop, pair = phase_step.corner_loop(fit, point, float(np.median(found["widths"][tail])),
                                        phase_step.retimer_skew(found["div1"], found["clock"], found["swap"]))
    # the model starts as far from its own lock as the transistors from theirs
    model_sequence = {key: sequence[key][offset:] for key in ("ratio", "sel", "swap")}
    lock = edge.static_lag(loop)

    def first_lag(start):
        result = edge.run(loop, model_sequence, 2, samples=1, start_error=start)
        return result["box_div1"][0] - result["box_ref"][0] - lock

    start_error = phase_step.matched_start(first_lag, errors[0] + found["units"][0] / loop.fout / 32,
                                           errors[0] + found["units"][0] / loop.fout / 32)
    result = edge.run(loop, model_sequence, MODEL_CYCLES, samples=1, start_error=start_error)
    done = np.isfinite(result["box_ref"]) & np.isfinite(result["box_div1"])
    model = (result["box_div1"] - result["box_ref"] - result["box_units"] / loop.fout / 32)[done]
    model = model - model[-MODEL_FINAL:].mean()
    compared = min(AGREE_CYCLES, errors.size - 1)
    if not np.array_equal(result["box_units"][:compared + 1], found["units"][:compared + 1]):
        raise ValueError("the model's boxes started other units than the transistors'")
    print(f"loop model at {corners.current().name}: " + phase_step.describe(loop, pair, point))
    print(f"loop model against transistors: logic sequence from divider edge {offset} after reset, initial phase "
          f"error {errors[0] * 1e12:.2f} ps, {compared} reference cycles compared; e (ps) transistors "
          + " ".join(f"{x * 1e12:.1f}" for x in errors[:compared + 1]) + ", model "
          + " ".join(f"{x * 1e12:.1f}" for x in model[:compared + 1]))
    return dict(agree_pct=phase_step.agree_pct(model, errors, errors[0], 1, compared),
                agree_start_ps=errors[0] * 1e12, agree_cycles=compared)


def plot(path, table, result, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    final = np.mean(result["tie"][result["edges"] >= result["edges"][-1] - design.TAIL])
    top.plot(result["edges"] * 1e9, (result["tie"] - final) * 1e12, lw=0.8)
    top.set_ylabel("TIE of clk0 (ps)")
    top.grid(alpha=0.3)
    bottom.plot(table["time"] * 1e9, table["v(xpll.ni)"], lw=0.8)
    bottom.set_ylabel("vci (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"closed loop on transistors, N.f = {design.LOOP_NF}, corner {corner}", fontsize=9)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


def starting_state_only(corner):
    """Away from tt the whole loop takes one to two and a half CPU hours, so only its starting state is
    found here, from which the settling and cycles runs start."""
    from cpll import tuning
    vci = tuning.VCI_MID
    _, state, cpu = initial_state(design.LOOP_OP_BAND, vci, design.LOOP_OP_VNP)
    print("state_found = 1")
    print(f"state_vhi_v = {state['xpll.hi']:.4f}")
    print(f"state_irep_v = {state['xpll.irep']:.4f}")
    print(f"loop_spice_analysis_s = {cpu:.1f}")
    print(f"loop_cpu_s = {spice.process_cpu_s():.1f}")
    print(f"the whole transistor loop runs at {', '.join(design.LOOP_WHOLE_CORNERS)} only; "
          f"make loop CORNER={corner.name} runs it here", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vci", type=float)
    parser.add_argument("--vnp", type=float, default=0.26)
    parser.add_argument("--plot")
    parser.add_argument("--timing-only", action="store_true")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any corner")
    args = parser.parse_args()
    args.tstop = design.loop_tstop()

    corner = corners.current()
    if corner.name not in design.LOOP_WHOLE_CORNERS and not args.whole:
        return starting_state_only(corner)
    cpu = 0.0
    fit = None
    if args.band is None or args.vci is None:
        from cpll import tuning
        fit = tuning.lock_fit(design.LOOP_NF * design.FREF)
        band, vci, vnp, cpu = fit["band"], fit["vci"], fit["vnp"], fit["cpu"]
        print(f"tune_analysis_s = {cpu:.1f}")
    else:
        band, vci, vnp = args.band, args.vci, args.vnp
    print(f"band = {band}")
    print(f"vci_start_v = {vci:.4f}")
    print(f"vnp_start_v = {vnp:.4f}")
    print(f"tstop_ns = {args.tstop * 1e9:g}")

    folder = spice.workdir("loop")
    start, state, used = initial_state(band, vci, vnp)
    # where the whole deck finds no operating point from that state, the logic's is held as the cycles run holds it
    if corner.name in design.CYCLES_HELD_LOGIC:
        start += "\n" + held_logic(state, corner.vdd)
    args.step = args.step or design.CYCLES_STEP.get(corner.name, design.LOOP_STEP)
    cpu += used
    text = deck(folder, band, vci, control(args.tstop, args.step, PROBES), start)
    wall = time.time()
    try:
        result = spice.run("loop", text, folder, outputs=["loop.txt"], tstop=args.tstop, progress=120)
    except spice.SimulationError:
        # a run that stops still spent its time, and the CPU table counts it
        print(f"loop_cpu_s = {spice.process_cpu_s():.1f}")
        raise
    cpu += result.analysis_s
    print(f"transient_analysis_s = {result.analysis_s:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"time_steps = {result.points}")
    if args.timing_only:
        print(f"loop_cpu_s = {spice.process_cpu_s():.1f}")
        return 0

    table = result.data["loop.txt"]
    got = figures(table, args.tstop, corner.vdd, design.vci_window(corner))
    say_near_start(got)
    for name in FIGURES:
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # the model on the same start, with the pumps' operating point at the lock point and the ring's slopes
    # from the tuning runs
    try:
        if fit is None:
            raise ValueError("the model comparison needs the ring's tuning runs, which --band and --vci skip")
        point, used = units.operating_point("loop_units", vci, vnp, logic_ref.logic_trims()[band],
                                            design.LOOP_PUMP_TRIMS)
        cpu += used
        compared = agreement(table, corner.vdd, args.tstop, fit, point)
    finally:
        print(f"loop_spice_analysis_s = {cpu:.1f}")
        print(f"loop_cpu_s = {spice.process_cpu_s():.1f}")
    print(f"agree_start_ps = {compared['agree_start_ps']:.2f}")
    print(f"agree_cycles = {compared['agree_cycles']}")
    print(f"agree_pct = {compared['agree_pct']:.2f}")
    if args.plot:
        plot(args.plot, table, got, corner.name)
    summary = {k: v for k, v in got.items() if not isinstance(v, np.ndarray)}
    (folder / "loop.json").write_text(json.dumps(dict(summary, band=band, vci_start=vci, analysis_s=cpu,
                                                      steps=result.points), indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
