import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corners, design, measure, ring_measure, spice

CELLS = ["ring", "outbuf", "bias"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
BANDS = range(8)
VCI_MID = (design.VCI_LOW + design.VCI_HIGH) / 2
DIODE_M = 16
TAIL_M = 128
RESTORE_STEPS = 2
CREEP_STEPS = 4
WORKERS = 2

STEP = 4e-12
# a transient that stops on 'timestep too small' at STEP runs again at this step (band 7's kick at ff)
FINE_STEP = 2e-12
# two periods of the slowest point, band 0 at 2 GHz, after the settling time
TSTOP = 1.5e-9
SETTLE = 0.5e-9
STOPPED_PERIODS = 1.5

# np settles with a time constant near 2 ns in band 0 once the ring starts, which moves the
# frequency by about 0.3% after the short window, so the lock point is taken later and longer
LOCK_TSTOP = 9e-9
LOCK_SETTLE = 5e-9
LOCK_SPAN = 0.006
LOCK_BRACKET = 0.013
LOCK_RUNS = 6
LOCK_NUDGE = 0.001
LOCK_REACH = 0.05
# candidate bands whose rough crossings lie this close in distance from mid-window are both refined
LOCK_TIE = 0.02

FREQUENCY_PROBES = "v(out0)"
LOCK_PROBES = "v(out0) v(np)"
LOCAL_VECTORS = ("tune", "isum", "tail", "vnp")

# passives against transistors: ss hot with R and C low, ff cold with R and C high
CROSSINGS = {"ss": 0.8, "ff": 1.2}

# the proportional pump's nominal trim assumes this gamma
TRIM_GAMMA = 0.7


class Unreached(ValueError):
    """A tuning curve that does not reach the target frequency."""


def environment():
    """The corner with the crossing overrides applied, and the deck lines that apply them."""
    corner = corners.current()
    vdd, temp = corner.vdd, corner.temp
    lines = []
    factors = {}
    if os.environ.get("CPLL_CROSSING") and corner.name in CROSSINGS:
        factors = {"rfactor": CROSSINGS[corner.name], "cfactor": CROSSINGS[corner.name]}
    for key, name in (("CPLL_RFACTOR", "rfactor"), ("CPLL_CFACTOR", "cfactor")):
        if os.environ.get(key):
            factors[name] = float(os.environ[key])
    lines += [f".param {name}={value}" for name, value in factors.items()]
    if os.environ.get("CPLL_TEMP"):
        temp = float(os.environ["CPLL_TEMP"])
        lines.append(f".temp {temp}")
    if os.environ.get("CPLL_VDD"):
        vdd = float(os.environ["CPLL_VDD"])
    return corner, vdd, temp, lines


CORNER, VDD, TEMP, OVERRIDES = environment()


def point(band, vci, supply=None, tune=0.0):
    return dict(band=int(band), vci=float(vci), supply=float(supply or VDD), tune=float(tune))


# deck and control lines

def control(points, probes, step, tstop, restore=None, pivrel=False, uic=False):
    """A transient for each point, each table in its own file, and the point's operating point in
    the log. tstop None stops at the operating points.

    restore is a ring tail current: the tuning current is set from operating points first, so that
    the tail comes back to it, for runs under mismatch.
    """
    lines = ["option method=trap" + (" pivrel=1e-2" if pivrel else "")]
    isum = f"@n.xring.ndiode[ids] * {DIODE_M}"
    tail = f"@n.xring.ntail[ids] * {TAIL_M}"
    for index, knobs in enumerate(points):
        # reset starts the analysis time again, so each session's share is printed before it
        if index:
            lines += [f"alterparam {key}={value:.9g}" for key, value in knobs.items()]
            lines += ["rusage time", "reset"]

        # a vector lives in the plot of the last analysis, so the tuning current is kept in a variable
        lines += [f"let tune = {knobs['tune']:.9g}", "set tunevalue = $&tune"]

        # the bias and the tail mirror move the ring current by tens of percent under mismatch, and
        # the mirror ratio follows the current, so the tail's shortfall is taken back in two steps
        for _ in range(RESTORE_STEPS if restore is not None else 0):
            lines += ["op", f"let tune = $tunevalue + ({restore:.9g} - {tail}) * {isum} / ({tail})",
                      "alter itune dc = $&tune", "set tunevalue = $&tune"]

        # the transient's own operating point gives the figures, which saves a separate one
        if tstop is None:
            lines += ["op", f"let isum = {isum}", f"let tail = {tail}", "let vnp = v(np)"]
        else:
            saved = probes if "v(np)" in probes.split() else f"{probes} v(np)"
            lines += [f"save {saved} @n.xring.ndiode[ids] @n.xring.ntail[ids]",
                      f"tran {step:.4g} {tstop:.6g}" + (" uic" if uic else ""), f"wrdata run{index}.txt {probes}",
                      f"let isum = @n.xring.ndiode[ids][0] * {DIODE_M}",
                      f"let tail = @n.xring.ntail[ids][0] * {TAIL_M}", "let vnp = v(np)[0]"]
        lines += [f"echo point {index} isum $&isum tail $&tail vnp $&vnp tune $tunevalue", "destroy all"]
    return "\n".join(lines)


def seeded(text, seed):
    """The deck with its seed option set, since ngspice keeps the first one it reads."""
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
        if len(words) == 10 and words[0] == "point" and words[2:9:2] == ["isum", "tail", "vnp", "tune"]:
            found[int(words[1])] = dict(isum=float(words[3]), tail=float(words[5]), vnp=float(words[7]),
                                        tune=float(words[9]))
    return found


def run(name, points, probes=FREQUENCY_PROBES, step=STEP, tstop=TSTOP, temp=None, seed=None, restore=None,
        nodeset=None, extra=()):
    """One ngspice session over the points. A failed operating point is tried once more with a
    starting guess for the ring and a stricter pivot choice, and a single transient point then starts
    from the last operating point that converged.

    nodeset is a {node: volts} state (band_state) that starts every operating point of the session, and
    extra holds deck lines added after the bench's own."""
    try:
        return run_once(name, points, probes, step, tstop, temp, seed, restore, nodeset=nodeset, extra=extra)
    except spice.SimulationError as error:
        if "timestep too small" in str(error).lower() and step > FINE_STEP:
            print(f"{name}: transient stopped at {step * 1e12:g} ps, run again at {FINE_STEP * 1e12:g} ps", file=sys.stderr)
            return run(name, points, probes, FINE_STEP, tstop, temp, seed, restore, nodeset, extra)
        if not operating_point_failed(name):
            raise
    print(f"{name}: operating point failed, tried again with a starting guess", file=sys.stderr)
    try:
        return run_once(name, points, probes, step, tstop, temp, seed, restore, retry=True, extra=extra)
    except spice.SimulationError:
        if len(points) != 1 or tstop is None or not operating_point_failed(name):
            raise
    print(f"{name}: operating point failed again, the transient starts from the last one found", file=sys.stderr)
    state, tune, cpu = last_operating_point(name, points[0], temp, seed, restore)
    runs, used = run_once(name, [dict(points[0], tune=tune)], probes, step, tstop, temp, seed, None, state=state,
                          extra=extra)
    return runs, cpu + used


def operating_point_failed(name):
    log = spice.workdir(name) / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    return "could not" in text or "stepping failed" in text


# the kit's devices turn NaN on a Newton iterate far outside the rails, and every later operating
# point of the session starts from it, so each one is printed whole and the last finite one is kept
def last_operating_point(name, knobs, temp, seed, restore):
    """Node voltages and tuning current of the last operating point that converged, taking back
    the tail current as run_once does."""
    isum = f"@n.xring.ndiode[ids] * {DIODE_M}"
    tail = f"@n.xring.ntail[ids] * {TAIL_M}"
    lines = ["option method=trap"]

    # the tuning current is walked up from zero, so that each operating point starts from the last
    for step, tune in enumerate(np.linspace(0, knobs["tune"], CREEP_STEPS + 1)[1:] if knobs["tune"] else [0.0]):
        lines += [f"let tune = {tune:.9g}", "set tunevalue = $&tune", "alter itune dc = $&tune",
                  "op", f"echo state {step} tune $tunevalue", "print all", "echo state end"]
    for step in range(RESTORE_STEPS if restore is not None else 0):
        lines += [f"let tune = $tunevalue + ({restore:.9g} - {tail}) * {isum} / ({tail})",
                  "alter itune dc = $&tune", "set tunevalue = $&tune",
                  "op", f"echo state {CREEP_STEPS + step} tune $tunevalue", "print all", "echo state end"]
    text, folder = deck_text(f"{name}_op", [knobs], "\n".join(lines), temp, seed)
    try:
        spice.run(f"{name}_op", text, folder)
    except spice.SimulationError:
        pass
    path = folder / f"{name}_op.log"
    if not path.exists():
        raise spice.SimulationError(f"{name}_op: no log")
    log = path.read_text(errors="replace")
    state, tune = operating_state(log)
    cpu = sum(float(share) for share in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log))
    return state, tune, cpu


def operating_state(log):
    """({node: volts}, tuning current) of the last state block in the log whose voltages are all finite."""
    found = None
    for match in re.finditer(r"^state \d+ tune (\S+)\n(.*?)^state end", log, re.MULTILINE | re.DOTALL):
        values = {node: value for node, value in re.findall(r"^([\w.]+) = (\S+)$", match.group(2), re.MULTILINE)
                  if node not in LOCAL_VECTORS}
        try:
            state = {node: float(value) for node, value in values.items()}
            tune = float(match.group(1))
        except ValueError:
            continue
        if state and all(np.isfinite(v) for v in state.values()):
            found = (state, tune)
    if found is None:
        raise spice.SimulationError("no operating point converged")
    return found


def deck_text(name, points, control_text, temp, seed, extra_lines=()):
    folder = spice.workdir(name)
    cells = spice.stdcells(KIT_CELLS, folder, schematic=True)
    extra = list(OVERRIDES)
    if temp is not None:
        extra.append(f".temp {temp}")
    extra += extra_lines
    text = spice.bench_deck("ring", CELLS, control_text, dict(points[0], mismatch=int(seed is not None)),
                            includes=[cells], extra="\n".join(extra))
    if seed is not None:
        text = seeded(text, seed)
    return text, folder


def nodeset_lines(state):
    """.nodeset cards for a {node: volts} state, one a node."""
    lines = []
    for node, value in state.items():
        if not re.fullmatch(r"[\w.]+", str(node)):
            raise ValueError(f"'{node}' is not a node name")
        value = measure._number(f"v({node})", value)
        lines.append(f".nodeset v({node})={value:.9g}")
    return lines


def run_once(name, points, probes, step, tstop, temp, seed, restore, retry=False, state=None, nodeset=None,
             extra=()):
    extra = [*extra, *nodeset_lines(nodeset or {})]
    if retry:
        extra.append(".nodeset " + " ".join(f"v(ph{k})={0.65 * VDD:.3f}" for k in range(8))
                     + f" v(xring.vsr)={0.3 * VDD:.3f}")
    if state:
        extra += [f".ic v({node})={value:.9g}" for node, value in state.items()]
    text, folder = deck_text(name, points, control(points, probes, step, tstop, restore, retry, uic=bool(state)),
                             temp, seed, extra)
    outputs = [] if tstop is None else [f"run{i}.txt" for i in range(len(points))]
    result = spice.run(name, text, folder, outputs=outputs, tstop=tstop)
    found = operating_points(result.log)
    if sorted(found) != list(range(len(points))):
        raise spice.SimulationError(f"{name}: operating point lines missing from the log")
    runs = [dict(knobs, **found[i], table=result.data.get(f"run{i}.txt")) for i, knobs in enumerate(points)]
    shares = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", result.log)
    if len(shares) != len(points):
        raise spice.SimulationError(f"{name}: {len(shares)} analysis times for {len(points)} points")
    return runs, sum(float(share) for share in shares)


# an operating point from the kit's junction guess takes about 800 Newton iterations of gmin stepping
# (1.5 s at ff), while one that starts from a nearby solution takes four to six, so every band's
# point at mid-window is solved once and starts the other points of that band, its seeds and its
# other temperature
STATES = {}
# the ring also has latched operating points, with one pair of phases high and vsr near 0.4 V
BALANCED_SPREAD = 0.01


def phase_spread(state):
    """Highest less lowest of the eight ring phases in a {node: volts} state."""
    missing = [f"ph{k}" for k in range(8) if f"ph{k}" not in state]
    if missing:
        raise ValueError(f"the state has no {', '.join(missing)}")
    levels = [measure._number(f"ph{k}", state[f"ph{k}"]) for k in range(8)]
    return max(levels) - min(levels)


def band_states(bands=BANDS):
    """{band: state} at mid-window without mismatch, each solved once in the process, and the CPU
    that the new ones took. A band whose point does not converge, or converges latched, gets None,
    and its runs start from the junction guess as before."""
    missing = [band for band in bands if band not in STATES]

    def solve(band):
        try:
            state, _, cpu = last_operating_point(f"state_b{band}", point(band, VCI_MID), None, None, None)
        except spice.SimulationError as error:
            print(f"band {band}: no starting state ({error})", file=sys.stderr)
            return None, 0.0
        if phase_spread(state) > BALANCED_SPREAD:
            print(f"band {band}: no starting state (the ring's operating point is latched)", file=sys.stderr)
            return None, cpu
        return state, cpu

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(solve, missing))
    for band, (state, _) in zip(missing, results):
        STATES[band] = state
    return {band: STATES[band] for band in bands}, sum(cpu for _, cpu in results)


def run_all(jobs):
    """(name, points, options) jobs on the workers; the runs of every job and the summed CPU."""
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], **job[2]), jobs))
    return [runs for runs, _ in results], sum(cpu for _, cpu in results)


# measurements

def settled(table, settle=SETTLE):
    keep = table["time"] >= settle
    return {name: values[keep] for name, values in table.items()}


def output_frequency(table, vdd=VDD, settle=SETTLE, node="v(out0)"):
    """Mean frequency of node's rising edges after settle; a ring that stops toggling is an error."""
    data = settled(table, settle)
    edges = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    if edges.size < 2:
        raise spice.SimulationError(f"{node} does not toggle")
    f = measure.frequency(edges)
    if (data["time"][-1] - edges[-1]) * f > STOPPED_PERIODS:
        raise spice.SimulationError(f"{node} stops toggling before the end of the run")
    return f


def crossing(vci, freq, target):
    """vci at which a rising tuning curve reaches target, linearly interpolated."""
    vci = np.asarray(vci, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vci.shape != freq.shape:
        raise ValueError(f"vci has {vci.size} points and freq has {freq.size}")
    order = np.argsort(vci)
    found = ring_measure.vci_for_frequency(vci[order], freq[order], target)
    if found is None:
        raise Unreached(f"the curve from {freq.min() / 1e9:.4g} to {freq.max() / 1e9:.4g} GHz "
                         f"does not reach {target / 1e9:.4g} GHz")
    return found


def choose_band(curves, target):
    """(band, vci) of the band whose tuning curve reaches target nearest mid-window.

    curves maps each band to its (vci, freq) points; a band that does not reach target is passed
    over, and a curve that does not rise is an error."""
    best = None
    for band, (vci, freq) in curves.items():
        try:
            found = crossing(vci, freq, target)
        except Unreached:
            continue
        if best is None or abs(found - VCI_MID) < abs(best[1] - VCI_MID):
            best = (band, found)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4g} GHz")
    return best


# lock point

def rough_curves(frequency):
    """Mid-window frequency of every band, then the window end toward frequency in the two
    bands that bracket it, as the band search would find them."""
    jobs = [(f"lock_mid{half}", [point(band, VCI_MID) for band in BANDS[half::2]], {}) for half in (0, 1)]
    results, cpu = run_all(jobs)
    middle = {r["band"]: output_frequency(r["table"]) for runs in results for r in runs}

    below = [band for band in BANDS if middle[band] < frequency]
    candidates = [band for band in ((max(below), max(below) + 1) if below else (0,)) if band in BANDS]
    ends = {band: design.VCI_HIGH if middle[band] < frequency else design.VCI_LOW for band in candidates}
    results, used = run_all([(f"lock_end_b{band}", [point(band, vci)], {}) for band, vci in ends.items()])
    cpu += used
    curves = {}
    for runs in results:
        band = runs[0]["band"]
        curves[band] = ([VCI_MID, ends[band]], [middle[band], output_frequency(runs[0]["table"])])
    return curves, cpu


def refine(measured, frequency):
    """From settled (vci: f) points, (vci, True) once two of them within LOCK_BRACKET bracket
    frequency, else (vci, False) for the next run."""
    vci = np.array(sorted(measured), dtype=float)
    freq = np.array([measured[v] for v in sorted(measured)], dtype=float)
    if vci.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("the settled tuning curve does not rise")
    above = np.flatnonzero(freq >= frequency)
    if above.size and above[0] > 0:
        pair = np.array([above[0] - 1, above[0]])
        if vci[pair[1]] - vci[pair[0]] <= LOCK_BRACKET:
            return crossing(vci[pair], freq[pair], frequency), True
    else:
        pair = np.sort(np.argsort(np.abs(freq - frequency))[:2])

    # the next run goes a little past the estimate, away from the nearest point, so that it closes
    # a tight bracket with that point
    slope = (freq[pair[1]] - freq[pair[0]]) / (vci[pair[1]] - vci[pair[0]])
    guess = vci[pair[0]] + (frequency - freq[pair[0]]) / slope
    nearest = vci[np.argmin(np.abs(vci - guess))]
    guess += LOCK_NUDGE * np.sign(guess - nearest)
    if not design.VCI_LOW - LOCK_REACH <= guess <= design.VCI_HIGH + LOCK_REACH:
        raise Unreached(f"the curve reaches {frequency / 1e9:.4g} GHz only at {guess:.3f} V")
    return float(guess), False


def fine_crossing(band, estimate, frequency, record=None):
    """(vci, vnp, cpu_s) in band where the settled output runs at frequency, from runs that bracket it
    closely, with the summing-node voltage of those runs' operating points at that vci. record, a list,
    takes each run's (vci, f, isum, vnp, and vnp's mean over the settled window)."""
    jobs = [(f"lock_b{band}_{i}", [point(band, vci)], dict(tstop=LOCK_TSTOP, probes=LOCK_PROBES))
            for i, vci in enumerate((estimate - LOCK_SPAN, estimate + LOCK_SPAN))]
    results, cpu = run_all(jobs)
    rows = {}

    def keep(found):
        table = settled(found["table"], LOCK_SETTLE)
        rows[found["vci"]] = (found["vci"], output_frequency(found["table"], settle=LOCK_SETTLE), found["isum"],
                              found["vnp"], float(np.mean(table["v(np)"])))

    for found in results:
        keep(found[0])
    for attempt in range(LOCK_RUNS):
        vci, done = refine({v: row[1] for v, row in rows.items()}, frequency)
        if done:
            known = sorted(rows)
            if record is not None:
                record.extend(rows[v] for v in known)
            return vci, float(np.interp(vci, known, [rows[v][3] for v in known])), cpu
        found, used = run(f"lock_b{band}_{attempt + 2}", [point(band, vci)], tstop=LOCK_TSTOP, probes=LOCK_PROBES)
        cpu += used
        keep(found[0])
    raise spice.SimulationError(f"band {band}: no bracket of {frequency / 1e9:.4g} GHz in {LOCK_RUNS} more runs")


def lock_state(frequency):
    """(band, vci, vnp, cpu_s) at the current corner: the band whose tuning curve reaches frequency
    nearest mid-window, the vci at which the buffered output settles at frequency, and the summing
    node's voltage there."""
    found = lock_fit(frequency)
    return found["band"], found["vci"], found["vnp"], found["cpu"]


def lock_fit(frequency):
    """lock_state as a dict, with the chosen band's fine runs as rows in vci order (fine_crossing's record)
    and vnp_running, the summing node's mean while the ring runs at the lock point."""
    curves, cpu = rough_curves(frequency)
    ranked = []
    for band, (vci, freq) in curves.items():
        try:
            estimate = crossing(vci, freq, frequency)
        except Unreached:
            continue
        ranked.append((abs(estimate - VCI_MID), band, estimate))
    if not ranked:
        raise ValueError(f"no band reaches {frequency / 1e9:.4g} GHz at {CORNER.name}")
    ranked.sort()
    if len(ranked) > 1 and ranked[1][0] - ranked[0][0] > LOCK_TIE:
        ranked = ranked[:1]

    fine = {}
    for _, band, estimate in ranked:
        record = []
        vci, vnp, used = fine_crossing(band, estimate, frequency, record)
        fine[band] = (vci, vnp, record)
        cpu += used
    band = min(fine, key=lambda b: abs(fine[b][0] - VCI_MID))
    vci, vnp, record = fine[band]
    record = sorted(record)
    running = float(np.interp(vci, [row[0] for row in record], [row[4] for row in record]))
    return dict(band=band, vci=vci, vnp=vnp, vnp_running=running, runs=record, cpu=cpu)


def lock_point(frequency):
    """(band, vci, cpu_s) of lock_state."""
    band, vci, _, cpu = lock_state(frequency)
    return band, vci, cpu


# tuning over the window, shared by the ring and model benches

VCI_POINTS = np.linspace(design.VCI_LOW, design.VCI_HIGH, 5)
SUPPLY_STEP = 0.0175
# the supply slope is a 0.1% frequency difference, so its runs settle longer and average over more periods
NOMINAL_SETTLE = 1.0e-9
NOMINAL_TSTOP = 3.0e-9


def curves(table):
    return {band: ([r["vci"] for r in rows], [r["f"] for r in rows]) for band, rows in table.items()}


def tuning_table(step=STEP, tag=""):
    """Frequency at the buffered output over the vci window, one session a band."""
    states, cpu = band_states()
    jobs = [(f"tune{tag}_b{band}", [point(band, vci) for vci in VCI_POINTS], dict(step=step, nodeset=states[band]))
            for band in BANDS]
    results, used = run_all(jobs)
    cpu += used
    table = {}
    for runs in results:
        table[runs[0]["band"]] = [dict(vci=r["vci"], f=output_frequency(r["table"]), isum=r["isum"],
                                       vnp=r["vnp"]) for r in runs]
    return table, cpu
