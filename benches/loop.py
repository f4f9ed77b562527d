#!/usr/bin/env python3
import argparse
import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, cosim, design, measure, spice  # noqa: E402

BLOCKS = ["ring", "outbuf", "bias", "pfd_dac", "loop_filter", "divider"]
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"
PROBES = ["v(clk0)", "v(ref)", "v(xpll.ni)", "v(xpll.np)", "v(div1)", "v(xpll.xpfd.div0)",
          "v(xpll.upb)", "v(band2)", "v(band1)", "v(band0)", "i(vdd)"]


def lock_point(frequency):
    """Band with the most vci reserve at this corner, and its locked vci, from the ring bench's tuning."""
    spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).with_name("ring.py"))
    ring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ring)
    table, cpu = ring.tuning()
    band, vci = ring.pick_band(table, frequency)

    # the window's five points leave a few mV of interpolation error, a frequency step the
    # integral path takes long to remove, so the curve is taken again close around the estimate
    for span in (0.01, 0.002):
        points = [vci - span, vci + span]
        runs, more = ring.simulate(f"lock_point_{span:g}", points, band)
        cpu += more
        freq = [ring.output_frequency(run["table"]) for run in runs]
        vci = float(np.interp(frequency, freq, points, left=np.nan, right=np.nan)) \
            if freq[1] > freq[0] else np.nan
        if not np.isfinite(vci):
            vci = points[0] + (frequency - freq[0]) * (points[1] - points[0]) / (freq[1] - freq[0])
    return band, vci, cpu


def reference_source(t_first, vdd):
    period = 1 / design.FREF
    return (f"vrefsrc refsrc 0 pulse(0 {vdd} {t_first - design.EDGE / 2:.6e} {design.EDGE:.3e} "
            f"{design.EDGE:.3e} {period / 2 - design.EDGE:.6e} {period:.6e})\n"
            f"rref refsrc ref {design.SOURCE_OHMS}\n")


def deck_body(folder, band, vci, vdd, behavioural=()):
    stdcells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    transistor = [b for b in BLOCKS if not (b == "ring" and "ring" in behavioural)]
    top = spice.CIRCUITS / "cpll.sp"
    if "ring" in behavioural:
        top = folder / "cpll_behavioural.sp"
        text = (spice.CIRCUITS / "cpll.sp").read_text()
        top.write_text(text.replace("vdd vss ring\n", "vdd vss ring_behavioural\n", 1))
    lines = [spice.cells(transistor), f".include {stdcells}", f".include {top}"]
    if "ring" in behavioural:
        lines.append(f".include {BEHAVIOURAL / 'ring.sp'}")

    t_release = design.LOOP_RELEASE
    lines += [
        "vdd vdd 0 {vdd}",
        "vdl vdl 0 {vdd}",
        reference_source(design.LOOP_FIRST_REF, vdd),
        # a falling edge first, so that the co-simulated registers take their reset
        f"vrst rstsrc 0 pwl(0 {{vdd}} 50p {{vdd}} {50e-12 + design.EDGE:.6e} 0 {t_release:.6e} 0 "
        f"{t_release + design.EDGE:.6e} {{vdd}})",
        "xrst 0 vdl rstsrc rstb BUFx2_ASAP7_75t_R",
        "xen 0 vdl vdl en BUFx2_ASAP7_75t_R",
    ]
    sel = " ".join(f"sel{i}" for i in range(31, -1, -1))
    clk = " ".join(f"clk{i}" for i in range(8))
    ports = (f"ref en rstb hold preset band2 band1 band0 trim3 trim2 trim1 trim0 swap "
             f"ratio4 ratio3 ratio2 ratio1 ratio0 {sel} {clk} div1 vlow vhigh vdd 0")
    lines.append(f"xpll {ports} cpll")
    lines.append(cosim.logic_instance(
        dict(div1="div1", rstb="rstb", n_int=design.LOOP_N, frac=design.LOOP_FRAC, dsm_en=1, dwa_en=1,
             swap_en=1, band=band, trim=design.LOOP_TRIM, preset=0, hold=0),
        vdd="vdl", vss="0"))
    text = "\n".join(lines) + "\n"
    text += f".ic v(xpll.ni)={vci:.5f}\n"
    if "ring" in behavioural:
        text += ".ic v(xpll.xring.phase)=0\n"
    return text


def control(tstop, step):
    probes = " ".join(PROBES)
    # rshunt gives the dynamic nodes of the TSPC flops a DC path for the operating point
    return ("option abstol=1e-9 rshunt=1e9\n"
            f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}\n"
            f"wrdata loop.txt {probes}\n")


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

    power = measure.average_power_mw(t, -table["i(vdd)"], vdd, tstop - design.TAIL, tstop)
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > design.LOOP_RELEASE + 2 / design.FREF]
    div0 = measure.crossings(t, table["v(xpll.xpfd.div0)"], vdd / 2, "rise")
    # windows centred on the reference edges, since Div0 may lead or lag the reference in acquisition
    counts = measure.edges_per_cycle(ref - 0.5 / design.FREF, div0)
    div1 = measure.crossings(t, table["v(div1)"], vdd / 2, "rise")
    lag = phase_lag(ref, div1)
    final = np.mean(lag[ref[: lag.size] >= tstop - design.TAIL])
    return dict(settle_ns=settle, power_mw=power, vci_final_v=vci_final,
                div0_per_cycle_min=int(counts.min()), div0_per_cycle_max=int(counts.max()),
                initial_error_ps=(lag[0] - final) * 1e12, static_lag_ps=final * 1e12,
                edges=edges, tie=errors)


def phase_lag(ref, div):
    """Lag of each divider edge behind the reference edge just before it."""
    lags = []
    for r in ref:
        later = div[div >= r - 0.5 / design.FREF]
        if later.size == 0:
            break
        lags.append(later[0] - r)
    return np.array(lags)


def plot(path, table, result, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(result["edges"] * 1e9, (result["tie"] - result["tie"][-1]) * 1e12, lw=0.8)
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


def timed_slice(corner, vdd):
    """At ss and ff the whole run would take about an hour, so a slice is timed and the row fails."""
    band = design.SLICE_BAND
    vci = sum(design.vci_window(corner)) / 2
    folder = spice.workdir("loop_slice")
    body = deck_body(folder, band, vci, vdd)
    text = spice.deck(f"closed loop slice N.f = {design.LOOP_NF}", body,
                      control(design.SLICE_TSTOP, design.LOOP_STEP))
    result = spice.run("loop_slice", text, folder, outputs=["loop.txt"], tstop=design.SLICE_TSTOP)
    minutes = result.cpu_s * design.LOOP_TSTOP / design.SLICE_TSTOP / 60
    print(f"slice_cpu_s = {result.cpu_s:.1f}")
    print(f"slice_time_steps = {result.points}")
    print(f"loop_minutes_estimate = {minutes:.1f}")
    print(f"the whole closed loop at {corner.name} is not run: a {design.SLICE_TSTOP * 1e9:.0f} ns slice "
          f"extrapolates to {minutes:.0f} CPU minutes, and the settling run that stands in for it is "
          f"not built yet", file=sys.stderr)
    return 3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tstop", type=float, default=design.LOOP_TSTOP)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vci", type=float)
    parser.add_argument("--plot")
    parser.add_argument("--timing-only", action="store_true")
    args = parser.parse_args()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)

    corner = corners.current()
    vdd = corner.vdd
    whole = corner.name in design.LOOP_WHOLE_CORNERS or args.band is not None
    if not whole:
        return timed_slice(corner, vdd)
    if args.band is None or args.vci is None:
        band, vci, tune_cpu = lock_point(design.LOOP_NF * design.FREF)
        print(f"tune_cpu_s = {tune_cpu:.1f}")
    else:
        band, vci = args.band, args.vci
    print(f"band = {band}")
    print(f"vci_start_v = {vci:.4f}")

    folder = spice.workdir("loop")
    body = deck_body(folder, band, vci, vdd, behavioural)
    text = spice.deck(f"closed loop N.f = {design.LOOP_NF}", body, control(args.tstop, design.LOOP_STEP))
    wall = time.time()
    result = spice.run("loop", text, folder, outputs=["loop.txt"], tstop=args.tstop)
    print(f"cpu_s = {result.cpu_s:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"time_steps = {result.points}")
    if args.timing_only:
        return 0

    table = result.data["loop.txt"]
    got = figures(table, args.tstop, vdd, design.vci_window(corner))
    for name in ("settle_ns", "power_mw", "vci_final_v", "div0_per_cycle_min", "div0_per_cycle_max",
                 "initial_error_ps", "static_lag_ps"):
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot(args.plot, table, got, corner.name)
    summary = {k: v for k, v in got.items() if not isinstance(v, np.ndarray)}
    (folder / "loop.json").write_text(json.dumps(dict(summary, band=band, vci_start=vci,
                                                      cpu_s=result.cpu_s, steps=result.points), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
