#!/usr/bin/env python3
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import design, measure, ring_measure, spice, tuning  # noqa: E402
from cpll.tuning import (BANDS, CORNER, NOMINAL_SETTLE, NOMINAL_TSTOP, OVERRIDES, SUPPLY_STEP, TEMP,  # noqa: E402
                         VCI_POINTS, VDD, curves, point, tuning_table)

SEEDS = range(1, 31)
CHECK_SEEDS = range(1, 4)
F_SPACING = 4.5e9
F_LOCK = design.LOOP_NF * design.FREF
# a seed that lands this close to 4.5 GHz keeps its setting, since its spacing error moves by the same share
# (0.06 ps at 2.4 ps)
SPACING_TOLERANCE = 0.025
TUNE_STEPS = 6
TEMPERATURES = (0, 105)
TEMPERATURE_TARGETS = np.arange(25, 46) * 1e8
TEMPERATURE_POINTS = (design.VCI_LOW, tuning.VCI_MID, design.VCI_HIGH)
SPACING_SETTLE = 0.3e-9
SPACING_TSTOP = 1.0e-9
# at 4 ps the edges scatter by 0.2 to 0.3 ps from cycle to cycle, which the edge-by-edge spacing
# error picks up (up to 0.28 ps off the 1 ps figure on seeds 1 to 3 at tt), while 2 ps stays within
# 0.05 ps of it at tt and within 0.12 ps on the worst seed at ff
STEP_SPACING = 2e-12
STEP_FINE = 2e-12
SPACING_CHECK_STEPS = (tuning.STEP, 2e-12, 1e-12)
POWER_PROBES = "v(out0) i(vddr) i(vddo) i(vddb)"
PHASE_PROBES = " ".join([*(f"v(ph{k})" for k in range(8)), *(f"v(out{k})" for k in range(8)), "v(xring.vsr)"])


def nominal(band, vci, state):
    """Power at the 4.5 GHz setting, then the same setting with the supply stepped down and up."""
    points = [point(band, vci, supply) for supply in (VDD, VDD - SUPPLY_STEP, VDD + SUPPLY_STEP)]
    runs, cpu = tuning.run("nominal", points, probes=POWER_PROBES, tstop=NOMINAL_TSTOP, nodeset=state)
    data = tuning.settled(runs[0]["table"], NOMINAL_SETTLE)
    t = data["time"]
    mw = {name: measure.average_power_mw(t, -data[source], VDD, t[0], t[-1])
          for name, source in (("ring", "i(vddr)"), ("buffers", "i(vddo)"), ("bias", "i(vddb)"))}
    low, high = (tuning.output_frequency(r["table"], vdd=r["supply"], settle=NOMINAL_SETTLE) for r in runs[1:])
    return mw, (high - low) / (2 * SUPPLY_STEP), runs[0]["tail"], cpu


def spacing_seed(seed, band, vci, tail, gamma, state, step=STEP_SPACING, tag=""):
    """Phase figures of one seed at the 4.5 GHz setting, with the tuning current that brings the
    ring's tail current back to its nominal value.

    A seed that lands outside the tolerance is tuned again: each step scales isum by
    (F_SPACING / f) ** (1 / gamma), inside the bracket found so far."""
    name = f"spacing{tag}_s{seed}"
    runs, cpu = tuning.run(name, [point(band, vci)], probes=PHASE_PROBES, step=step, tstop=SPACING_TSTOP,
                            seed=seed, restore=tail, nodeset=state)
    landing = None
    low, high = -np.inf, np.inf

    for attempt in range(TUNE_STEPS):
        run = runs[0]
        try:
            f = tuning.output_frequency(run["table"], settle=SPACING_SETTLE)
        except spice.SimulationError:
            f = 0.0
        offset = f / F_SPACING - 1
        if landing is None:
            landing = offset
        if abs(offset) <= SPACING_TOLERANCE:
            return dict(phase_figures(run["table"], f), landing=landing, offset=offset, retunes=attempt), cpu
        current = run["tune"]
        if f < F_SPACING:
            low = current
            guess = current + (run["isum"] * ((F_SPACING / f) ** (1 / gamma) - 1) if f else run["isum"])
        else:
            high = current
            guess = current + run["isum"] * ((F_SPACING / f) ** (1 / gamma) - 1)
        if not low < guess < high:
            guess = 0.5 * (low + high)
        runs, used = tuning.run(name, [point(band, vci, tune=guess)], probes=PHASE_PROBES, step=step,
                                tstop=SPACING_TSTOP, seed=seed, nodeset=state)
        cpu += used
    raise spice.SimulationError(f"seed {seed}: ring not tuned to {F_SPACING / 1e9} GHz in {TUNE_STEPS} runs")


def phase_figures(table, f):
    data = tuning.settled(table, SPACING_SETTLE)
    t = data["time"]
    period = 1 / f
    outs = [measure.crossings(t, data[f"v(out{k})"], VDD / 2, "rise") for k in range(8)]
    level = (np.mean(data["v(xring.vsr)"]) + VDD) / 2
    ring = [measure.crossings(t, data[f"v(ph{k})"], level, "rise") for k in range(8)]
    return dict(spacing=measure.spacing_error_ps(outs, period),
                stages=ring_measure.stage_errors_ps(ring, period),
                buffers=[ring_measure.delays_ps(ring[k], outs[k]) for k in range(8)])


def spacing(band, vci, tail, gamma, state, seeds=SEEDS, step=STEP_SPACING, tag=""):
    with ThreadPoolExecutor(tuning.WORKERS) as pool:
        results = list(pool.map(lambda seed: spacing_seed(seed, band, vci, tail, gamma, state, step, tag), seeds))
    return [figures for figures, _ in results], sum(cpu for _, cpu in results)


def temperature_tables(table, states):
    """Every band at mid-window at 0 and 105 C, and at the window ends where the other temperature
    picks it, one session a band and temperature. The corner's own table serves for a temperature
    that it already has."""
    index = [list(VCI_POINTS).index(v) for v in TEMPERATURE_POINTS]
    tables = {temp: {band: [table[band][i]["f"] for i in index] for band in BANDS}
              for temp in TEMPERATURES if temp == TEMP and not OVERRIDES}
    others = [temp for temp in TEMPERATURES if temp not in tables]

    # middles first, since they decide the bands whose window ends the other temperature needs
    jobs = [(f"temp{temp}_mid_b{band}", [point(band, TEMPERATURE_POINTS[1])], dict(temp=temp, nodeset=states[band]))
            for temp in others for band in BANDS]
    results, cpu = tuning.run_all(jobs)
    for job, runs in zip(jobs, results):
        middle = tuning.output_frequency(runs[0]["table"])
        tables.setdefault(job[2]["temp"], {})[runs[0]["band"]] = [None, middle, None]

    jobs = []
    for temp in others:
        other = TEMPERATURES[1 - TEMPERATURES.index(temp)]
        picked = ring_measure.picked_bands({band: row[1] for band, row in tables[other].items()},
                                           TEMPERATURE_TARGETS)
        jobs += [(f"temp{temp}_b{band}", [point(band, TEMPERATURE_POINTS[0]), point(band, TEMPERATURE_POINTS[-1])],
                  dict(temp=temp, nodeset=states[band])) for band in picked]
    results, used = tuning.run_all(jobs)
    cpu += used
    for job, runs in zip(jobs, results):
        row = tables[job[2]["temp"]][runs[0]["band"]]
        row[0], row[2] = (tuning.output_frequency(r["table"]) for r in runs)
    return tables, cpu


def print_temperature(table, tables):
    cold, hot = (tables[temp] for temp in TEMPERATURES)
    misses = ring_measure.temperature_misses(cold, hot, TEMPERATURE_TARGETS)
    for target, band, picked in misses:
        print(f"temperature miss: {target / 1e9:.1f} GHz in band {band}, picked at "
              f"{TEMPERATURES[0] if picked == 'first' else TEMPERATURES[1]} C")
    print(f"temperature_misses = {len({target for target, *_ in misses})}")
    middle = list(VCI_POINTS).index(tuning.VCI_MID)
    drifts = ring_measure.drift_pct([cold[b][1] for b in BANDS], [hot[b][1] for b in BANDS],
                                    [table[b][middle]["f"] for b in BANDS])
    for band in BANDS:
        print(f"band_drift_pct_b{band} = {drifts[band]:.2f}")
    print(f"band_drift_pct = {ring_measure.worst_abs(drifts):.2f}")


def write_tuning(table, lock):
    record = dict(corner=CORNER.name, vdd=VDD, temp=TEMP, vci_window=[design.VCI_LOW, design.VCI_HIGH],
                  vci_points=[float(v) for v in VCI_POINTS], bands=[])
    for band, rows in table.items():
        record["bands"].append(dict(
            band=band, fmin_ghz=rows[0]["f"] / 1e9, fmax_ghz=rows[-1]["f"] / 1e9,
            f_ghz=[r["f"] / 1e9 for r in rows], isum_ua=[r["isum"] * 1e6 for r in rows],
            vnp_v=[r["vnp"] for r in rows], vci_lock=lock.get(band)))
    text = json.dumps(record, indent=1) + "\n"
    base = os.environ.get("SIGNOFF_DIR")
    name = CORNER.name + "".join(f"_{line.split()[-1].replace('=', '')}" for line in OVERRIDES)
    paths = [Path(base) / "ring_tuning.json"] if base else [
        spice.workdir("tuning") / "ring_tuning.json",
        spice.ROOT / "build" / f"ring_tuning_{name}.json"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def print_tuning(table):
    fmin = [table[b][0]["f"] for b in BANDS]
    fmax = [table[b][-1]["f"] for b in BANDS]
    print(f"f_low_ghz = {min(fmin) / 1e9:.4f}")
    print(f"f_high_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(fmin, fmax):.2f}")
    spans = ring_measure.span_pct(fmin, fmax)

    # gamma and Kvco/f over the middle half of the window
    lock = {}
    for band in BANDS:
        rows = table[band]
        gamma = measure.log_slope([rows[1]["isum"], rows[3]["isum"]], [rows[1]["f"], rows[3]["f"]])
        kvco = ring_measure.kvco_per_f([rows[1]["vci"], rows[3]["vci"]], [rows[1]["f"], rows[3]["f"]])
        print(f"fmin_ghz_b{band} = {rows[0]['f'] / 1e9:.4f}")
        print(f"fmax_ghz_b{band} = {rows[-1]['f'] / 1e9:.4f}")
        print(f"span_pct_b{band} = {spans[band]:.1f}")
        print(f"kvco_per_f_b{band} = {kvco:.3f}")
        print(f"gamma_b{band} = {gamma:.3f}")
        print(f"trim_ratio_b{band} = {tuning.TRIM_GAMMA / gamma:.3f}")
        print(f"isum_ua_b{band} = {rows[2]['isum'] * 1e6:.2f}")
        found = ring_measure.vci_for_frequency(VCI_POINTS, [r["f"] for r in rows], F_LOCK)
        if found is not None:
            lock[band] = found
            print(f"vci_lock_b{band} = {found:.4f}")
    lock_band, _ = tuning.choose_band(curves(table), F_LOCK)
    every = [r for rows in table.values() for r in rows]
    print(f"lock_band = {lock_band}")
    print(f"vnp_v = {table[lock_band][2]['vnp']:.4f}")
    print(f"vnp_min_v = {min(r['vnp'] for r in every):.4f}")
    print(f"vnp_max_v = {max(r['vnp'] for r in every):.4f}")
    print(f"isum_min_ua = {min(r['isum'] for r in every) * 1e6:.2f}")
    print(f"isum_max_ua = {max(r['isum'] for r in every) * 1e6:.2f}")
    return lock


def step_check(table):
    """The tuning table again at the finer step: the largest frequency difference in percent, by band."""
    fine, cpu = tuning_table(STEP_FINE, tag="_fine")
    errors = {band: max(abs(a["f"] / b["f"] - 1) * 100 for a, b in zip(table[band], fine[band])) for band in BANDS}
    for band in BANDS:
        print(f"tuning_step_error_pct_b{band} = {errors[band]:.3f}")
    print(f"tuning_step_error_pct = {max(errors.values()):.3f}")
    print(f"tuning_fine_cpu_s = {cpu:.1f}")


def spacing_check(band, vci, tail, gamma, state):
    """spacing_error_ps of a few seeds at 4, 2 and 1 ps, against the 1 ps figure."""
    found = {}
    cpu = 0.0
    for step in SPACING_CHECK_STEPS:
        found[step], used = spacing(band, vci, tail, gamma, state, CHECK_SEEDS, step, tag=f"_{step * 1e12:g}ps")
        cpu += used
    reference = found[SPACING_CHECK_STEPS[-1]]
    for step, figures in found.items():
        for seed, fig in zip(CHECK_SEEDS, figures):
            print(f"spacing_error_ps_s{seed}_{step * 1e12:g}ps = {fig['spacing']:.3f}")
    for step in SPACING_CHECK_STEPS[:-1]:
        error = max(abs(a["spacing"] - b["spacing"]) for a, b in zip(found[step], reference))
        print(f"spacing_step_error_ps_{step * 1e12:g}ps = {error:.3f}")
    print(f"spacing_check_cpu_s = {cpu:.1f}")


def crossing():
    """The tuning at the window ends, at this corner's passive-against-transistor crossing."""
    if not OVERRIDES:
        print(f"{CORNER.name} has no crossing")
        print("ring_crossing_cpu_s = 0")
        return
    states, cpu = tuning.band_states()
    jobs = [(f"crossing_b{band}", [point(band, v) for v in (design.VCI_LOW, design.VCI_HIGH)],
             dict(nodeset=states[band])) for band in BANDS]
    results, used = tuning.run_all(jobs)
    cpu += used
    ends = {runs[0]["band"]: [tuning.output_frequency(r["table"]) for r in runs] for runs in results}
    fmin = [ends[b][0] for b in BANDS]
    fmax = [ends[b][1] for b in BANDS]
    for line in OVERRIDES:
        print(f"crossing: {line}")
    for band in BANDS:
        print(f"fmin_ghz_b{band} = {fmin[band] / 1e9:.4f}")
        print(f"fmax_ghz_b{band} = {fmax[band] / 1e9:.4f}")
    print(f"f_low_ghz = {min(fmin) / 1e9:.4f}")
    print(f"f_high_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(fmin, fmax):.2f}")
    print(f"ring_crossing_spice_analysis_s = {cpu:.1f}")
    print(f"ring_crossing_cpu_s = {spice.process_cpu_s():.1f}")


def main(args):
    if args.crossing:
        crossing()
        return
    cpu = 0.0
    table, used = tuning_table()
    cpu += used
    lock = print_tuning(table)
    write_tuning(table, lock)
    if args.step_check:
        step_check(table)
    if args.tuning_only:
        print(f"ring_spice_analysis_s = {cpu:.1f}")
        print(f"ring_cpu_s = {spice.process_cpu_s():.1f}")
        return

    states, _ = tuning.band_states()

    # band held over temperature, where the corner already sits at one end of the range, since at tt
    # the two extra tables would take the bench over its CPU share
    if TEMP in TEMPERATURES or args.temperature:
        tables, used = temperature_tables(table, states)
        cpu += used
        print_temperature(table, tables)
        print(f"temperature_cpu_s = {used:.1f}")

    # power and supply sensitivity at the 4.5 GHz setting
    band, vci = tuning.choose_band(curves(table), F_SPACING)
    mw, slope, tail, used = nominal(band, vci, states[band])
    cpu += used
    print(f"spacing_band = {band}")
    print(f"ring_power_mw = {mw['ring']:.4f}")
    print(f"buffer_power_mw = {mw['buffers']:.4f}")
    print(f"bias_power_mw = {mw['bias']:.4f}")
    print(f"supply_ghz_per_v = {slope / 1e9:.3f}")

    # phase spacing under mismatch
    rows = table[band]
    gamma = measure.log_slope([r["isum"] for r in rows], [r["f"] for r in rows])

    # every seed's tail is restored on the balanced operating point, which gmin stepping from the
    # junction guess misses for some seeds, so the seeds start from the band's state or not at all
    if states[band] is None:
        raise spice.SimulationError(f"band {band}: no balanced operating point to start the seeds from")
    if args.spacing_check:
        spacing_check(band, vci, tail, gamma, states[band])
        return
    figures, used = spacing(band, vci, tail, gamma, states[band])
    cpu += used
    print(f"spacing_error_ps = {max(fig['spacing'] for fig in figures):.3f}")
    print(f"sigma_stage_ps = {ring_measure.sigma_within_seeds([fig['stages'] for fig in figures]):.3f}")
    print(f"sigma_buffer_ps = {ring_measure.sigma_within_seeds([fig['buffers'] for fig in figures]):.3f}")
    print(f"spacing_landing_pct = {ring_measure.worst_abs([fig['landing'] for fig in figures]) * 100:.2f}")
    print(f"spacing_offset_pct = {ring_measure.worst_abs([fig['offset'] for fig in figures]) * 100:.2f}")
    print(f"spacing_retuned_seeds = {sum(fig['retunes'] > 0 for fig in figures)}")

    print(f"ring_spice_analysis_s = {cpu:.1f}")
    print(f"ring_cpu_s = {spice.process_cpu_s():.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning-only", action="store_true")
    parser.add_argument("--crossing", action="store_true", help="tuning at the corner's passive crossing")
    parser.add_argument("--temperature", action="store_true", help="the temperature case at any corner")
    parser.add_argument("--step-check", action="store_true", help="tuning table again at 2 ps")
    parser.add_argument("--spacing-check", action="store_true", help="three seeds at 4, 2 and 1 ps")
    try:
        main(parser.parse_args())
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
