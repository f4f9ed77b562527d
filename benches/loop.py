#!/usr/bin/env python3
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import box_deck, corners, cosim, design, logic_ref, measure, spice  # noqa: E402

BLOCKS = ["ring", "outbuf", "bias", "pfd_dac", "loop_filter", "divider"]
PROBES = ["v(clk0)", "v(ref)", "v(xpll.ni)", "v(xpll.np)", "v(div1)", "v(xpll.xpfd.div0)",
          "v(xpll.upb)", "v(band2)", "v(band1)", "v(band0)", "i(vdd)", "v(xpll.hi)", "v(xpll.hp)"]
FIGURES = ("settle_ns", "tail_drift_ppm", "power_mw", "vci_final_v", "div0_per_cycle_min", "div0_per_cycle_max",
           "initial_error_ps", "static_lag_ps", "tie_pp_ps", "ref_spur_dbc")


def logic_include(folder, band, trims=design.LOOP_PUMP_TRIMS):
    path = Path(folder) / "logic.inc"
    path.write_text(cosim.logic_instance(
        dict(div1="div1", rstb="rstb", n_int=design.LOOP_N, frac=design.LOOP_FRAC, dsm_en=1, dwa_en=1,
             swap_en=1, band=band, trim=logic_ref.logic_trims()[band], preset=0, hold=0, cal=0, kick=0,
             pumptrim_i=trims[0], pumptrim_p=trims[1], calsign_i="calsigni",
             calsign_p="calsignp"),
        nets={f"pumptrim_{pump}{k}": f"pt{pump}{k}" for pump in "ip" for k in range(10)},
        vdd="vdl", vss="0"))
    return path


def options():
    # xtrtol keeps the analog truncation tolerance that the co-simulated bridges would otherwise cut to 1
    return "option xtrtol=7 abstol=1e-9"


def pump_state(vci, vnp, trim, trims=design.LOOP_PUMP_TRIMS):
    """Node voltages of pfd_dac and loop_filter held at vci and vnp, from the box deck's operating point.

    The loop deck has no operating point of its own, because the TSPC flops' dynamic nodes have no DC
    path while the ring sits at its metastable level, so the run starts from this state instead."""
    folder = spice.workdir("loop_state")
    cells = spice.stdcells(box_deck.CELLS, folder, schematic=True)
    knobs = dict(vci=round(vci, 5), vnp=round(vnp, 5), trim=trim, ptrim_i=trims[0],
                 ptrim_p=trims[1], fvco=box_deck.FVCO, periods=box_deck.PERIODS,
                 kstep=8, start=box_deck.START, shift=box_deck.ratio_shift(8))
    text = spice.bench_deck("box", ["pfd_dac", "loop_filter"], "op\nprint all", knobs, includes=[cells])
    result = spice.run("loop_state", text, folder)
    found = {}
    for line in result.log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            name = words[0].lower()
            if name.startswith("x2."):
                found[f"xpll.xfilter.{name[3:]}"] = float(words[2])
            elif name in STATE_NETS:
                found[f"xpll.{name}"] = float(words[2])
    missing = [net for net in STATE_NETS if f"xpll.{net}" not in found]
    if missing or not any(name.startswith("xpll.xfilter.") for name in found):
        raise spice.SimulationError(f"loop_state: {missing or 'no loop_filter node'} not printed")
    return found, result.cpu_s


# nets between the blocks that the box deck holds as the loop does, and the ring's phases in one of its
# running states
STATE_NETS = ("hi", "hp", "vbi", "vbp", "irep")
RING_STATE = dict(ph0=1, ph5=1, ph2=0, ph7=0, ph4=0, ph1=0, ph6=1, ph3=1)


def ring_reference(vdd):
    """The transconductor's reference, whose divider and filter would take 170 ns to charge from 0 V."""
    text = spice.cells(["ring"])
    values = {}
    for name in ("Rr1", "Rr2"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)k\*rfactor\}}", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise spice.SimulationError(f"ring: no resistor {name} written {{value*rfactor}}")
        values[name] = float(found.group(1))
    return vdd * values["Rr2"] / (values["Rr1"] + values["Rr2"])


def initial_state(band, vci, vnp, trims=design.LOOP_PUMP_TRIMS, ring=True):
    """.ic lines of the loop deck's starting state and the CPU time spent finding it. ring=False leaves out the
    ring's phases, for a deck whose phases come from a behavioural core."""
    state, cpu = pump_state(vci, vnp, logic_ref.logic_trims()[band], trims)
    state.update({"xpll.ni": vci, "xpll.qi": vci, "xpll.np": vnp, "xpll.qp": vnp})
    vdd = corners.current().vdd
    state["xpll.xring.vref"] = ring_reference(vdd)
    if ring:
        state.update({f"xpll.{phase}": level * vdd for phase, level in RING_STATE.items()})
    names = sorted(state)
    lines = [".ic " + " ".join(f"v({name})={state[name]:.6g}" for name in names[i:i + 8])
             for i in range(0, len(names), 8)]
    return "\n".join(lines), state, cpu


def deck(folder, band, vci, control, start):
    stdcells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    return spice.bench_deck(
        "loop", BLOCKS, control,
        params=dict(release=design.LOOP_RELEASE, firstref=design.LOOP_FIRST_REF),
        includes=[stdcells, spice.CIRCUITS / "cpll.sp", logic_include(folder, band)], extra=start)


def spent_s(log):
    """Analysis time of a run that stopped, from its log."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    if not found:
        raise spice.SimulationError(f"{log}: no analysis time")
    return float(found[-1])


def control(tstop, step):
    # no uic: the kit's devices start a uic run with their charges at zero, and the first step kicks every
    # node by its devices' charge (30 mv on the up sources' gates, which their replica loops take about
    # 100 ns to restore). the .ic nodes are held through the operating point instead
    return "\n".join([options(), f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}",
                      f"wrdata loop.txt {' '.join(PROBES)}"])


def phase_lag(ref, div):
    """Lag of each divider edge behind the reference edge just before it."""
    lags = []
    for edge in ref:
        later = div[div >= edge - 0.5 / design.FREF]
        if later.size == 0:
            break
        lags.append(later[0] - edge)
    return np.array(lags)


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
    return dict(settle_ns=settle, tail_drift_ppm=drift, power_mw=power, vci_final_v=vci_final,
                div0_per_cycle_min=int(counts.min()), div0_per_cycle_max=int(counts.max()),
                initial_error_ps=(lag[0] - final) * 1e12, static_lag_ps=final * 1e12,
                tie_pp_ps=tie_pp, ref_spur_dbc=spur, edges=edges, tie=errors)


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
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"the whole transistor loop runs at {', '.join(design.LOOP_WHOLE_CORNERS)} only; "
          f"make loop CORNER={corner.name} runs it here", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tstop", type=float, default=design.LOOP_TSTOP)
    parser.add_argument("--step", type=float, default=design.LOOP_STEP)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vci", type=float)
    parser.add_argument("--vnp", type=float, default=0.26)
    parser.add_argument("--plot")
    parser.add_argument("--timing-only", action="store_true")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any corner")
    args = parser.parse_args()

    corner = corners.current()
    if corner.name not in design.LOOP_WHOLE_CORNERS and not args.whole:
        return starting_state_only(corner)
    cpu = 0.0
    if args.band is None or args.vci is None:
        from cpll import tuning
        band, vci, vnp, cpu = tuning.lock_state(design.LOOP_NF * design.FREF)
        print(f"tune_cpu_s = {cpu:.1f}")
    else:
        band, vci, vnp = args.band, args.vci, args.vnp
    print(f"band = {band}")
    print(f"vci_start_v = {vci:.4f}")
    print(f"vnp_start_v = {vnp:.4f}")

    folder = spice.workdir("loop")
    start, _, used = initial_state(band, vci, vnp)
    cpu += used
    text = deck(folder, band, vci, control(args.tstop, args.step), start)
    wall = time.time()
    try:
        result = spice.run("loop", text, folder, outputs=["loop.txt"], tstop=args.tstop, progress=120)
    except spice.SimulationError:
        # a run that stops still spent its time, and the CPU table counts it
        print(f"loop_cpu_s = {cpu + spent_s(folder / 'loop.log'):.1f}")
        raise
    cpu += result.cpu_s
    print(f"transient_cpu_s = {result.cpu_s:.1f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"time_steps = {result.points}")
    if args.timing_only:
        return 0

    table = result.data["loop.txt"]
    got = figures(table, args.tstop, corner.vdd, design.vci_window(corner))
    for name in FIGURES:
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot(args.plot, table, got, corner.name)
    summary = {k: v for k, v in got.items() if not isinstance(v, np.ndarray)}
    (folder / "loop.json").write_text(json.dumps(dict(summary, band=band, vci_start=vci, cpu_s=cpu,
                                                      steps=result.points), indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
