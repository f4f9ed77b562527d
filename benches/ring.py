#!/usr/bin/env python3
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, measure, ring_measure, spice  # noqa: E402

VCI_LOW, VCI_HIGH = 0.15, 0.40
VCI_POINTS = np.linspace(VCI_LOW, VCI_HIGH, 5)
VCI_MID = VCI_POINTS[2]
BANDS = range(8)
SEEDS = range(1, 31)
F_SPACING = 4.5e9
F_LOCK = 3.575e9
TUNE_TOLERANCE = 0.015
TUNE_STEPS = 6
DRIFT_TEMPS = (0, 105)
SUPPLY_STEP = 0.0175
TSTOP = 2.5e-9
SETTLE = 1.0e-9
STEP_TUNE = 2e-12
STEP_SPACING = 1e-12
WORKERS = 2
DIODE_M = 16
TAPS = ("out", "ckd", "ckr")
EDGE_PS = 20


def environment():
    """Corner with the crossing overrides applied, and the deck lines that apply them."""
    corner = corners.current()
    vdd, temp = corner.vdd, corner.temp
    lines = []
    for key, name in (("CPLL_RFACTOR", "rfactor"), ("CPLL_CFACTOR", "cfactor")):
        if os.environ.get(key):
            lines.append(f".param {name}={float(os.environ[key])}")
    if os.environ.get("CPLL_TEMP"):
        temp = float(os.environ["CPLL_TEMP"])
        lines.append(f".temp {temp}")
    if os.environ.get("CPLL_VDD"):
        vdd = float(os.environ["CPLL_VDD"])
        lines.append(f".param vdd={vdd}")
    return corner, vdd, temp, lines


CORNER, VDD, TEMP, OVERRIDES = environment()


def netlist(folder, vci, band, temp=None, mismatch=False, tune=0.0, retry=False):
    stdcells = spice.stdcells(["BUFx2_ASAP7_75t_R"], folder)
    lines = [spice.cells(["ring", "outbuf", "bias"]), f".include {stdcells}", *OVERRIDES]
    if temp is not None:
        lines.append(f".temp {temp}")
    if mismatch:
        lines.append(".param mismatch=1")
    lines += [
        "Vddr vddr 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Vvci vci 0 %g" % vci,
        "Ven en_in 0 {vdd}",
        "xben 0 vddl en_in en BUFx2_ASAP7_75t_R",
    ]

    # band code through kit buffers, as from the logic
    for bit in range(3):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"Vband{bit} band{bit}_in 0 {level}",
                  f"xbband{bit} 0 vddl band{bit}_in band{bit} BUFx2_ASAP7_75t_R"]

    lines += [
        "xbias en ibr vpre vddb 0 bias",
        "xring vci np band2 band1 band0 ibr irep " + " ".join(f"ph{k}" for k in range(8)) + " vddr 0 ring",
        "Virep irep_meter irep 0",
        "Nfilter irep_meter irep_meter vddl vddl pmos_lvt nfin=2 m=4 l=42n",
        "Ikick ph0 0 pwl(0 0 10p 300u 40p 300u 50p 0)",
        f"Itune vddl np {tune:.6g}",
    ]

    # one output buffer and two taps on every phase
    for k in range(8):
        for tap in TAPS:
            lines.append(f"xo{tap}{k} ph{k} {tap}{k} vddo 0 outbuf")

    # second attempt: the ring phases start near their common level
    if retry:
        lines.append(".nodeset " + " ".join(f"v(ph{k})={0.65 * VDD:.3f}" for k in range(8))
                     + f" v(xring.vsr)={0.3 * VDD:.3f}")
    return "\n".join(lines)


def probes(kind):
    if kind == "tune":
        return "v(out0) i(vddr)"
    ring = " ".join(f"v(ph{k})" for k in range(8))
    outs = " ".join(f"v(out{k})" for k in range(8))
    return f"{ring} {outs} v(xring.vsr) i(vddr) i(vddo) i(vddb)"


def control(points, kind, step, retry=False):
    """One transient after an operating point for each (vci, vdd) point, each table in its own file.

    kind "op" stops at the operating points.
    """
    # the kit cells' extracted nets hold milliohm resistors whose currents never settle to the
    # default 1 pA tolerance, so the absolute current tolerance is raised to 1 nA
    lines = ["option method=trap abstol=1e-9" + (" pivrel=1e-2" if retry else "")]
    for index, (vci, vdd) in enumerate(points):
        lines += [f"alter vvci dc={vci}"]
        for source in ("vddr", "vddo", "vddb", "vddl"):
            lines.append(f"alter {source} dc={vdd}")
        lines += ["op",
                  f"let isum = @n.xring.ndiode[ids] * {DIODE_M}",
                  "let vnp = v(np)",
                  f"echo point {index} isum $&isum vnp $&vnp"]
        if kind != "op":
            lines += [f"tran {step} {TSTOP}", f"wrdata run{index}.txt {probes(kind)}"]
        lines.append("destroy all")
    return "\n".join(lines)


def seeded(text, seed):
    """The deck with its first seed option set to seed, since ngspice keeps the first one it reads."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".option seed="):
            lines[i] = f".option seed={seed}"
            return "\n".join(lines) + "\n"
    return "\n".join([lines[0], f".option seed={seed}", *lines[1:]]) + "\n"


def operating_points(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "point" and words[2] == "isum":
            found[int(words[1])] = (float(words[3]), float(words[5]))
    return found


def simulate(name, vci_points, band, kind="tune", temp=None, seed=None, vdd=None, tune=0.0):
    """One deck of operating points and transients. A failed operating point is tried once more
    with a starting guess for the ring and a stricter pivot choice."""
    try:
        return simulate_once(name, vci_points, band, kind, temp, seed, vdd, tune)
    except spice.SimulationError:
        log = spice.workdir(name) / f"{name}.log"
        if "operating point could not" not in log.read_text(errors="replace"):
            raise
        print(f"{name}: operating point failed, tried again with a starting guess", file=sys.stderr)
        return simulate_once(name, vci_points, band, kind, temp, seed, vdd, tune, retry=True)


def simulate_once(name, vci_points, band, kind, temp, seed, vdd, tune, retry=False):
    folder = spice.workdir(name)
    step = STEP_TUNE if kind == "tune" else STEP_SPACING
    points = [(vci, vdd or VDD) for vci in vci_points]
    body = netlist(folder, vci_points[0], band, temp, mismatch=seed is not None, tune=tune, retry=retry)
    text = spice.deck(f"ring bench {name}", body, control(points, kind, step, retry))
    if seed is not None:
        text = seeded(text, seed)
    outputs = [] if kind == "op" else [f"run{i}.txt" for i in range(len(points))]
    result = spice.run(name, text, folder, outputs=outputs, tstop=None if kind == "op" else TSTOP)
    found = operating_points(result.log)
    if sorted(found) != list(range(len(points))):
        raise spice.SimulationError(f"{name}: operating point lines missing from the log")
    runs = []
    for i in range(len(points)):
        isum, vnp = found[i]
        runs.append(dict(table=result.data.get(f"run{i}.txt"), isum=isum, vnp=vnp, vci=points[i][0]))
    return runs, result.cpu_s


def settled(table):
    keep = table["time"] >= SETTLE
    return {name: values[keep] for name, values in table.items()}


def output_frequency(table, node="v(out0)", vdd=None):
    data = settled(table)
    edges = measure.crossings(data["time"], data[node], (vdd or VDD) / 2, "rise")
    if edges.size < 3:
        raise spice.SimulationError(f"{node} does not toggle")
    return measure.frequency(edges)


def tuning():
    """Frequency at the buffered output over the vci window for every band."""
    def band_run(band):
        runs, cpu = simulate(f"tune_b{band}", VCI_POINTS, band)
        return band, [(r["vci"], output_frequency(r["table"]), r["isum"], r["vnp"]) for r in runs], cpu

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(band_run, BANDS))
    table = {band: rows for band, rows, _ in results}
    return table, sum(cpu for *_, cpu in results)


def drift(temps):
    def run(args):
        band, temp = args
        runs, cpu = simulate(f"drift_b{band}_t{temp}", [VCI_MID], band, temp=temp)
        return band, temp, output_frequency(runs[0]["table"]), cpu

    jobs = [(band, temp) for band in BANDS for temp in temps]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))
    freq = {(band, temp): f for band, temp, f, _ in results}
    return freq, sum(cpu for *_, cpu in results)


def pick_band(table, target):
    """Band whose tuning range holds target nearest to the middle of its vci window."""
    best = None
    for band, rows in table.items():
        vci = [r[0] for r in rows]
        freq = [r[1] for r in rows]
        point = ring_measure.vci_for_frequency(vci, freq, target)
        if point is not None and (best is None or abs(point - VCI_MID) < abs(best[1] - VCI_MID)):
            best = (band, point)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target / 1e9} GHz")
    return best


def spacing_run(seed, band, vci, gamma, isum_nominal):
    """Tune the ring to F_SPACING by current into np, then measure the phases of that run.

    Mismatch moves the frequency by more than the vci window can take back, so a tuning
    current stands in for the proportional pump, with vci held at the nominal point. Each step
    scales Isum by (F_SPACING / f) ** (1 / gamma), inside the bracket found so far.
    """
    runs, cpu = simulate(f"spacing_s{seed}", [vci], band, kind="op", seed=seed)
    low, high = -np.inf, np.inf
    current = isum_nominal - runs[0]["isum"]
    for step in range(TUNE_STEPS):
        runs, used = simulate(f"spacing_s{seed}", [vci], band, kind="spacing", seed=seed, tune=current)
        cpu += used
        table, isum = runs[0]["table"], runs[0]["isum"]
        try:
            f = output_frequency(table)
        except spice.SimulationError:
            f = 0.0
        if abs(f / F_SPACING - 1) <= TUNE_TOLERANCE:
            return phase_figures(table, f), cpu
        if f < F_SPACING:
            low = current
            guess = current + (isum * (F_SPACING / f) ** (1 / gamma) - isum if f else isum)
        else:
            high = current
            guess = current + isum * (F_SPACING / f) ** (1 / gamma) - isum
        if not low < guess < high:
            guess = 0.5 * (low + high)
        current = guess
    raise spice.SimulationError(f"seed {seed}: ring not tuned to {F_SPACING / 1e9} GHz in {TUNE_STEPS} runs")


def phase_figures(table, f):
    data = settled(table)
    t = data["time"]
    period = 1 / f
    outs = [measure.crossings(t, data[f"v(out{k})"], VDD / 2, "rise") for k in range(8)]
    level = (np.mean(data["v(xring.vsr)"]) + VDD) / 2
    ring = [measure.crossings(t, data[f"v(ph{k})"], level, "rise") for k in range(8)]
    return dict(spacing=measure.spacing_error_ps(outs, period),
                stages=ring_measure.stage_errors_ps(ring, period),
                buffers=[ring_measure.delays_ps(ring[k], outs[k]) for k in range(8)])


def powers(table):
    data = settled(table)
    t = data["time"]
    mw = {}
    for name, source in (("ring", "i(vddr)"), ("buffers", "i(vddo)"), ("bias", "i(vddb)")):
        mw[name] = measure.average_power_mw(t, -data[source], VDD, t[0], t[-1])
    return mw


def write_tuning(table, lock):
    record = dict(corner=CORNER.name, vdd=VDD, temp=TEMP, vci_window=[VCI_LOW, VCI_HIGH],
                  vci_points=[float(v) for v in VCI_POINTS], bands=[])
    for band, rows in table.items():
        record["bands"].append(dict(
            band=band, fmin_ghz=rows[0][1] / 1e9, fmax_ghz=rows[-1][1] / 1e9,
            f_ghz=[r[1] / 1e9 for r in rows], isum_ua=[r[2] * 1e6 for r in rows],
            vnp_v=[r[3] for r in rows], vci_lock=lock.get(band)))
    text = json.dumps(record, indent=1) + "\n"
    base = os.environ.get("SIGNOFF_DIR")
    name = CORNER.name + "".join(f"_{line.split()[-1].replace('=', '')}" for line in OVERRIDES)
    paths = [Path(base) / "ring_tuning.json"] if base else [
        spice.workdir("tuning") / "ring_tuning.json",
        spice.ROOT / "build" / f"ring_tuning_{name}.json"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def main(tuning_only=False):
    cpu = 0.0
    table, used = tuning()
    cpu += used

    fmin = [table[b][0][1] for b in BANDS]
    fmax = [table[b][-1][1] for b in BANDS]
    print(f"f_low_ghz = {min(fmin) / 1e9:.4f}")
    print(f"f_high_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {measure.overlap_pct(fmin, fmax):.2f}")

    lock = {}
    for band in BANDS:
        rows = table[band]
        mid = rows[2]
        gamma = measure.log_slope([rows[1][2], rows[3][2]], [rows[1][1], rows[3][1]])
        print(f"fmin_ghz_b{band} = {rows[0][1] / 1e9:.4f}")
        print(f"fmax_ghz_b{band} = {rows[-1][1] / 1e9:.4f}")
        print(f"gamma_b{band} = {gamma:.3f}")
        print(f"isum_ua_b{band} = {mid[2] * 1e6:.2f}")
        point = ring_measure.vci_for_frequency([r[0] for r in rows], [r[1] for r in rows], F_LOCK)
        if point is not None:
            lock[band] = point
            print(f"vci_lock_b{band} = {point:.4f}")
    lock_band, _ = pick_band(table, F_LOCK)
    print(f"vnp_v = {table[lock_band][2][3]:.4f}")
    print(f"vnp_min_v = {min(r[3] for rows in table.values() for r in rows):.4f}")
    print(f"vnp_max_v = {max(r[3] for rows in table.values() for r in rows):.4f}")
    print(f"isum_min_ua = {min(r[2] for rows in table.values() for r in rows) * 1e6:.2f}")
    print(f"isum_max_ua = {max(r[2] for rows in table.values() for r in rows) * 1e6:.2f}")
    write_tuning(table, lock)
    if tuning_only:
        print(f"ring_bench_cpu_s = {cpu:.1f}")
        return

    # nominal 4.5 GHz point: power and supply sensitivity
    band, vci = pick_band(table, F_SPACING)
    rows = table[band]
    nominal, used = simulate("nominal", [vci], band, kind="spacing")
    cpu += used
    mw = powers(nominal[0]["table"])
    print(f"spacing_band = {band}")
    print(f"ring_power_mw = {mw['ring']:.4f}")
    print(f"buffer_power_mw = {mw['buffers']:.4f}")
    print(f"bias_power_mw = {mw['bias']:.4f}")

    supply = []
    for sign in (-1, 1):
        runs, used = simulate(f"supply_{'low' if sign < 0 else 'high'}", [vci], band, vdd=VDD + sign * SUPPLY_STEP)
        cpu += used
        supply.append(output_frequency(runs[0]["table"], vdd=VDD + sign * SUPPLY_STEP))
    print(f"supply_ghz_per_v = {(supply[1] - supply[0]) / (2 * SUPPLY_STEP) / 1e9:.3f}")

    # phase spacing under mismatch
    gamma = measure.log_slope([r[2] for r in rows], [r[1] for r in rows])
    with ThreadPoolExecutor(WORKERS) as pool:
        isum = np.interp(vci, VCI_POINTS, [r[2] for r in rows])
        results = list(pool.map(lambda seed: spacing_run(seed, band, vci, gamma, isum), SEEDS))
    cpu += sum(used for _, used in results)
    figures = [fig for fig, _ in results]
    print(f"spacing_error_ps = {max(fig['spacing'] for fig in figures):.3f}")
    print(f"sigma_stage_ps = {ring_measure.sigma_within_seeds([fig['stages'] for fig in figures]):.3f}")
    print(f"sigma_buffer_ps = {ring_measure.sigma_within_seeds([fig['buffers'] for fig in figures]):.3f}")

    # band drift over temperature, typical corner only
    if CORNER.name == "tt" and not OVERRIDES:
        freq, used = drift(DRIFT_TEMPS)
        cpu += used
        drifts = ring_measure.drift_pct([freq[(b, DRIFT_TEMPS[0])] for b in BANDS],
                                        [freq[(b, DRIFT_TEMPS[1])] for b in BANDS],
                                        [table[b][2][1] for b in BANDS])
        for band in BANDS:
            print(f"band_drift_pct_b{band} = {drifts[band]:.2f}")
        print(f"band_drift_pct = {ring_measure.worst_abs(drifts):.2f}")

    print(f"ring_bench_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main(tuning_only="--tuning-only" in sys.argv[1:])
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
