#!/usr/bin/env python3
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import benches, box_deck, corners, cosim, design, loop_deck, measure, settling, spice, tuning  # noqa: E402

# one simulation at a time, since signoff counts one core for a bench and runs ss and ff side by side
tuning.WORKERS = 1

STAND_INS = Path(__file__).resolve().parent / "behavioural"
BLOCKS = ["outbuf", "bias", "pfd_dac", "loop_filter"]
F_LOCK = design.LOOP_NF * design.FREF
# fit points around the lock point, in vci
FIT_OFFSETS = (-0.06, -0.03, 0.0, 0.03, 0.06)
FIT_PROBES = "v(out0) v(ph0) v(np)"
DIVIDER_RATIOS = [14, 15, 14, 15, 14]
# the stand-in's delay is measured once at this clock delay and then moved by the difference
TRIAL_DELAY = 30e-12
TSTOP = 300e-9
STEP = design.LOOP_STEP
# the behavioural core starts at this phase, and the divider's first rise comes eight clock edges after the release,
# so that Div1 first rises near 3.25 ns at ss and 3.2 ns at ff. a first reference edge at 2.75 ns left Div1 385 ps
# behind the third reference edge at ss, where the start error is taken
CORE_START = 0.0625
FIRST_REF = 2.8e-9
# a run that stops on a NaN is run again with the box deck's tighter charge tolerance, then at a slightly
# shorter step, since where a step falls decides whether an iterate overflows the kit's devices
ATTEMPTS = ((STEP, ()), (STEP, (f"option chgtol={box_deck.RETRY_CHGTOL}",)), (2.5e-12, ()))


loop = benches.load("loop")


def ring_fit(band, vci):
    """The behavioural core's parameters from ring bench runs at vci points around the lock point: the
    frequency law over the mean summing-node voltage, the phases' levels and edge rate at the lock point,
    and the tail's gate capacitance."""
    low, high = design.vci_window()
    points = [float(np.clip(vci + offset, low, high)) for offset in FIT_OFFSETS]
    jobs = [(f"fit_b{band}_{i}", [tuning.point(band, v)], dict(probes=FIT_PROBES, tstop=tuning.LOCK_TSTOP))
            for i, v in enumerate(points)]
    results, _ = tuning.run_all(jobs)
    rows = []
    for runs in results:
        data = tuning.settled(runs[0]["table"], tuning.LOCK_SETTLE)
        t = data["time"]
        edges = measure.crossings(t, data["v(out0)"], tuning.VDD / 2, "rise")
        f = tuning.output_frequency(runs[0]["table"], settle=tuning.LOCK_SETTLE)
        rows.append(dict(vci=runs[0]["vci"], f=f, vnp=settling.mean_over_cycles(t, data["v(np)"], edges), data=data))
    fit = settling.fit_frequency([r["vnp"] for r in rows], [r["f"] for r in rows])
    middle = rows[FIT_OFFSETS.index(0.0)]
    low_level, high_level, sharp = settling.phase_shape(middle["data"]["time"], middle["data"]["v(ph0)"], middle["f"])
    capacitance = tail_capacitance(band, vci)
    core = dict(fcentre=fit["fcentre"], vcentre=fit["vcentre"], slope=fit["slope"], curve=fit["curve"],
                ctail=capacitance, low=low_level, high=high_level, sharp=sharp, start=CORE_START)
    return core, fit, rows


def tail_capacitance(band, vci):
    """Gate capacitance of the ring's tail, all its units, at the lock point's operating point."""
    states, _ = tuning.band_states([band])
    control = "\n".join(["op", "let capacitance = @n.xring.ntail[cgg]", "echo tail cgg $&capacitance"])
    extra = tuning.nodeset_lines(states[band] or {})
    text, folder = tuning.deck_text("fit_tail", [tuning.point(band, vci)], control, None, None, extra)
    result = spice.run("fit_tail", text, folder)
    for line in result.log.splitlines():
        words = line.split()
        if words[:2] == ["tail", "cgg"] and len(words) == 3:
            value = measure._number("tail cgg", words[2])
            if value <= 0:
                raise spice.SimulationError("fit_tail: a gate capacitance that is not positive")
            return value * tuning.TAIL_M
    raise spice.SimulationError("fit_tail: no gate capacitance in the log")


def divider_fit():
    """The transistor divider's delay from its clock to divout at the lock frequency (divider bench), and the
    state machine's clock delay that gives the stand-in the same, with the stand-in's high time checked
    against it."""
    divider = benches.load("divider")
    found = divider.run("settling_fit", F_LOCK / 1e9, DIVIDER_RATIOS, divider.STEP)
    if found["check"]["miscounts"] or found["check"]["edge_errors"]:
        raise spice.SimulationError("the transistor divider miscounts in the fit run")
    target = float(np.mean(found["delay"]))
    counts = np.rint(found["high"]).astype(int)
    expected = settling.stand_in_high(DIVIDER_RATIOS[:counts.size])
    if not np.array_equal(counts, expected):
        raise spice.SimulationError(f"the transistor divider holds divout high {counts.tolist()} periods, "
                                    f"the stand-in {expected.tolist()}")
    measured = stand_in_delay(TRIAL_DELAY)
    return dict(target=target, delay=TRIAL_DELAY + target - measured)


def stand_in_delay(delay):
    """Clock to divout delay of the behavioural divider alone at the lock frequency, with a kit inverter's load."""
    folder = spice.workdir("settling_divider")
    settling.write_divider_table(folder)
    cells = spice.stdcells(["INVx1_ASAP7_75t_R", "INVxp67_ASAP7_75t_R"], folder, schematic=True)
    period = 1 / F_LOCK
    levels = {bit: 14 >> bit & 1 for bit in range(5)}
    body = "\n".join([
        f".include {cells}", f".include {STAND_INS / 'divider.sp'}", "vdd vdd 0 {vdd}",
        f"vck ckd 0 pulse(0 {{vdd}} 0.2n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
        *[f"vr{bit} ratio{bit} 0 {{{levels[bit]}*vdd}}" for bit in range(5)],
        "vrst rstb 0 pwl(0 0 0.5n 0 0.52n {vdd})",
        f"xdiv ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdd 0 {settling.DIVIDER_CELL} delay={delay:.6e}",
        "xload 0 vdd divout divload INVxp67_ASAP7_75t_R", "cdivout divout 0 {cwire*cfactor}",
        "cdivload divload 0 {1f*cfactor}", ".ic v(divout)=0"])
    tstop = 0.5e-9 + 3 * 14 * period
    text = spice.deck("behavioural divider", body, f"tran 1p {tstop:.6e} 0 {STEP:.3e}\nwrdata divider.txt v(ckd) v(divout)")
    result = spice.run("divider", text, folder, ["divider.txt"], tstop=tstop)
    data = result.data["divider.txt"]
    vdd = corners.current().vdd
    clock = measure.crossings(data["time"], data["v(ckd)"], vdd / 2, "rise")
    rises = measure.crossings(data["time"], data["v(divout)"], vdd / 2, "rise")
    return settling.divider_delay(clock, rises)


def initial_state(band, vci, vnp, trims):
    """The loop bench's starting state without the ring's phases, which the core drives, and with divout low
    as the divider's reset leaves it."""
    lines, _, _ = loop_deck.initial_state(band, vci, vnp, trims, ring=False)
    return lines + "\n.ic v(xpll.divout)=0"


def deck(folder, band, trims, core, divider, control, start):
    stdcells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    ring_cell, _ = settling.split_ring(spice.cells(["ring"]), core)
    (folder / "ring_settling.sp").write_text(ring_cell)
    (folder / "cpll_settling.sp").write_text(
        settling.settling_top((spice.CIRCUITS / "cpll.sp").read_text(), dict(delay=divider["delay"])))
    includes = [stdcells, STAND_INS / "ring_core.sp", STAND_INS / "divider.sp", folder / "ring_settling.sp",
                folder / "cpll_settling.sp", loop_deck.logic_include(folder, band, trims)]
    return spice.bench_deck("settling", BLOCKS, control,
                            params=dict(release=design.LOOP_RELEASE, firstref=FIRST_REF), includes=includes,
                            extra=start)


def control(tstop, step, options=()):
    # held through the operating point, not uic, as the loop bench
    probes = [*loop.PROBES, "v(xpll.ckd)", "v(xpll.divout)"]
    return "\n".join([loop_deck.options(), *options, f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}",
                      f"wrdata settling.txt {' '.join(probes)}"])


def simulate(folder, band, trims, core, divider, start, tstop, step):
    """The settling transient, tried again as ATTEMPTS gives where it stops on a NaN."""
    attempts = [(step, ())] + [attempt for attempt in ATTEMPTS[1:] if step == STEP]
    for index, (used, options) in enumerate(attempts):
        text = deck(folder, band, trims, core, divider, control(tstop, used, options), start)
        try:
            return spice.run("settling", text, folder, outputs=["settling.txt"], tstop=tstop, progress=120)
        except spice.SimulationError as error:
            if index == len(attempts) - 1 or "timestep too small" not in str(error).lower():
                raise
            (folder / "settling.log").replace(folder / f"settling.try{index + 1}.log")
            again = attempts[index + 1]
            print(f"settling: {error}; run again at {again[0] * 1e12:g} ps {' '.join(again[1])}", file=sys.stderr)


def stand_in_error(table, vdd, divider):
    """The behavioural divider's clock to divout delay in the run, less the transistor divider's."""
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    t = table["time"][keep]
    clock = measure.crossings(t, table["v(xpll.ckd)"][keep], vdd / 2, "rise")
    rises = measure.crossings(t, table["v(xpll.divout)"][keep], vdd / 2, "rise")
    return settling.divider_delay(clock, rises) - divider["target"]


def fit_stand_ins(corner):
    """Lock point, pump codes and both stand-ins' fits at this corner, as a record that --fit reads back."""
    band, vci, vnp, _ = tuning.lock_state(F_LOCK)
    trims, cpu = loop_deck.corner_pump_codes()
    print(f"pump_codes_analysis_s = {cpu:.1f}")
    core, fit, rows = ring_fit(band, vci)
    for row in rows:
        print(f"ring fit point: vci {row['vci']:.4f} V, v(np) {row['vnp']:.5f} V, {row['f'] / 1e9:.5f} GHz, "
              f"fitted {settling.fitted_frequency(fit, row['vnp']) / 1e9:.5f} GHz")
    divider = divider_fit()
    return dict(corner=corner.name, band=int(band), vci=float(vci), vnp=float(vnp), trims=[int(t) for t in trims],
                core=core, ring_fit_error_ppm=fit["error_ppm"], divider=divider)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tstop", type=float, default=TSTOP)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--fit", help="the fit record of an earlier run at this corner, for trials")
    args = parser.parse_args()

    corner = corners.current()
    if corner.name in design.LOOP_WHOLE_CORNERS:
        print(f"the whole transistor loop runs at {corner.name} (loop bench), so the settling run does not")
        return 0

    folder = spice.workdir("settling")
    if args.fit:
        fitted = json.loads(Path(args.fit).read_text())
        if fitted.get("corner") != corner.name:
            raise ValueError(f"{args.fit} holds a fit at {fitted.get('corner')}, not at {corner.name}")
        print(f"fit read from {args.fit}")
    else:
        fitted = fit_stand_ins(corner)
        (folder / "fit.json").write_text(json.dumps(fitted, indent=1))
    band, vci, vnp, trims = (fitted[key] for key in ("band", "vci", "vnp", "trims"))
    core, divider = fitted["core"], fitted["divider"]
    print(f"band = {band}")
    print(f"vci_start_v = {vci:.4f}")
    print(f"vnp_start_v = {vnp:.4f}")
    print(f"pump_code_i = {trims[0]}")
    print(f"pump_code_p = {trims[1]}")
    print("core: " + ", ".join(f"{key} {value:.6g}" for key, value in core.items()))
    print(f"ring_fit_error_ppm = {fitted['ring_fit_error_ppm']:.1f}")
    print(f"divider_delay_ps = {divider['target'] * 1e12:.2f}")
    print(f"stand_in_clock_delay_ps = {divider['delay'] * 1e12:.2f}")

    settling.write_divider_table(folder)
    start = initial_state(band, vci, vnp, trims)
    wall = time.time()
    result = simulate(folder, band, trims, core, divider, start, args.tstop, args.step)
    print(f"transient_analysis_s = {result.analysis_s:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"time_steps = {result.points}")

    table = result.data["settling.txt"]
    print(f"divider_fit_error_ps = {stand_in_error(table, corner.vdd, divider) * 1e12:.2f}")
    got = loop.figures(table, args.tstop, corner.vdd, design.vci_window(corner))
    loop.say_near_start(got)
    for name in ("settle_ns", "tail_drift_ppm", "vci_final_v", "initial_error_ps", "static_lag_ps",
                 "div0_per_cycle_min", "div0_per_cycle_max", "tie_pp_ps"):
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    summary = {k: v for k, v in got.items() if not isinstance(v, np.ndarray)}
    (folder / "settling.json").write_text(json.dumps(dict(summary, **fitted), indent=1))
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (spice.SimulationError, settling.StandInError, ValueError, KeyError, OSError) as error:
        print(f"settling bench failed: {error}", file=sys.stderr)
        code = 1
    print(f"settling_cpu_s = {spice.process_cpu_s():.1f}")
    sys.exit(code)
