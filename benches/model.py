#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# one BLAS thread, set before numpy loads: the idle threads of a threaded BLAS spin, and on the long
# vectors of the spur records they cost a hundred times the work in the bench's CPU time
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from cpll import box_deck, box_measure, design, edge, linear, lock, logic_run, measure, params, spice, spur, supply, tuning  # noqa: E402
from cpll import calibration_model, count_deck, jitter, logic_ref, preset  # noqa: E402
from cpll.logic_ref import fraction_code  # noqa: E402
from cpll.units import REPLICA_NODES, SENSED, read_currents, stdout_only, units_control  # noqa: E402,F401

RATIOS = (10.3, 12.5, 14.3, 16.7, 17.9)
SPUR_N = 14
SPUR_FRACTIONS = (0.0013, 0.0627, 0.25, 0.25 + 2**-20, 0.3, 0.5 - 2**-20, 0.5)
JITTER_FRACTION = 0.3
SEEDS = range(1, 31)
SKEW = 5e-12
BW_CENTRE = 20e6
SUPPLY_OUTPUTS = (2.5e9, 4.5e9)
BOX_POINT = "lock"
BOX_KSTEP = 16
TEMP_STEP = 10.0
LOCK_CYCLES = 1000
LOCK_START_ERRORS = (-1.5e-9, -0.5e-9, 0.5e-9, 1.5e-9)
PRESET_TEMPS = (0.0, 105.0)
SEQUENCE_MARGIN = 64
UNITS = 32
VCI_MID = tuning.VCI_MID
KIT_CELLS = ["INVx1_ASAP7_75t_R"]
# a seed's bias has left its range where a pump replica loop's node sits near a rail, or where an
# up-to-sink ratio is off by more than a factor of four, about 4 sigma of the raw mismatch
RAIL_MARGIN = 0.05
RATIO_RANGE = (0.25, 4.0)
# the pump trims of every operating point, the decks' own default, and the second code that gives the LSB
PUMP_CODE = 512
PUMP_CODE_LOW = 0
PUMPS = ("i", "p")
# the within-cycle TIE takes 64 samples a reference cycle over the first 2048 cycles of the record
FINE_SAMPLES = 64
FINE_CYCLES = 2048
LOOP_RIPPLE_CYCLES = 1024
CASES = ("on", "dwa_off", "swap_off")
SWAP_CASES = ("on", "swap_off")
KICK_ITERATIONS = 500
KICK_LIMIT = 10.0
DIODE_FIT = 4
GAIN_RANGE = (0.3, 2.0)
# a sideband of exp(j theta) is never louder than the whole signal
TONE_CEILING_DBC = 0.0


# blocks

def netlist_text():
    return spice.cells(["ring", "loop_filter"])


def sweep_control(values):
    """A dc sweep of the summing-node source over evenly spaced values, which prints at each point what
    units_control prints, and the number of points it took."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(np.diff(values) <= 0) or np.ptp(np.diff(values)) > 1e-9:
        raise ValueError("a sweep needs two or more evenly spaced rising values")
    step = (values[-1] - values[0]) / (values.size - 1)
    lines = [f"dc vnp {values[0]:.9g} {values[-1] + step / 4:.9g} {step:.9g}", "let n = length(v(vnps))",
             "echo sweep points $&n"]
    for index in range(values.size):
        lines += [line for name in SENSED for line in (f"let q = i(v{name})[{index}]",
                                                         f"echo current {index} {name} $&q")]
        lines += [line for node in REPLICA_NODES for line in (f"let q = v(x2.{node})[{index}]",
                                                                f"echo node {index} {node} $&q")]
    return "\n".join(lines)


def read_sweep(log, values):
    """The points of a sweep_control run, which must have taken exactly the values given."""
    found = re.findall(r"^sweep points (\S+)$", stdout_only(log), re.MULTILINE)
    if len(found) != 1 or found[0] != str(len(values)):
        raise spice.SimulationError(f"the sweep printed {found} points, not {len(values)}")
    return read_currents(log, len(values))


def read_state(log):
    """Node voltages that units_control printed whole; a garbled or missing block is an error."""
    match = re.search(r"^state begin\n(.*?)^state end$", stdout_only(log), re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError("no operating point state in the log")
    state = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise spice.SimulationError(f"unread line in the operating point state: '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise spice.SimulationError(f"unread value in the operating point state: '{line.strip()}'") from None
        if not np.isfinite(value):
            raise spice.SimulationError(f"{words[0]} is {words[2]} in the operating point state")
        if "#" not in words[0]:
            state[words[0]] = value
    if not state:
        raise spice.SimulationError("an empty operating point state in the log")
    return state


def nodeset_lines(state, per_line=16):
    nodes = sorted(state)
    return [".nodeset " + " ".join(f"v({node})={state[node]:.9g}" for node in nodes[i:i + per_line])
            for i in range(0, len(nodes), per_line)]


def units_session(name, points, seed=None, state=None, start=None, sweep=None, code=PUMP_CODE):
    """Every point's currents and node voltages, the CPU seconds and the log. sweep, a list of vnp
    values, runs one dc sweep from points[0] instead. code is both pumps' trim."""
    folder = spice.workdir(name)
    cells = spice.stdcells(KIT_CELLS, folder, schematic=True)
    knobs = dict(points[0], mismatch=int(seed is not None), ptrim_i=int(code), ptrim_p=int(code))
    control = units_control(points, state) if sweep is None else sweep_control(sweep)
    text = spice.bench_deck("model_units", ["pfd_dac", "loop_filter"], control, knobs,
                            includes=[cells], extra="\n".join(nodeset_lines(start) if start else []))
    if seed is not None:
        text = tuning.seeded(text, seed)
    result = spice.run(name, text, folder)
    shares = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", result.log)
    found = read_currents(result.log, len(points)) if sweep is None else read_sweep(result.log, sweep)
    return found, sum(float(s) for s in shares), result.log


def pump_currents(lock_knobs, vnp_points, workers=tuning.WORKERS):
    """Nominal sinks and up sources at the lock point (vci, vnp and the logic's trim), over vnp at trim 8
    and over trim at the lock point, then every seed at the lock point, all at pump code PUMP_CODE, and
    the nominal point again at PUMP_CODE_LOW."""
    seed_point = dict(lock_knobs)
    trims = [trim for trim in range(16) if trim != seed_point["trim"]]

    # every other operating point starts from the nominal one at the seeds' point, with the trim
    # nodes set for its own code, which spares it the gmin stepping that took 3 to 7 s a point at tt
    found, cpu, log = units_session("units_start", [seed_point], state=0)
    start = read_state(log)
    jobs = [("units_vnp", [dict(vci=VCI_MID, vnp=float(vnp_points[0]), trim=design.TRIM_NOMINAL)],
             dict(sweep=list(vnp_points), start=trim_state(start, design.TRIM_NOMINAL)))]
    jobs += [(f"units_t{trim}", [dict(seed_point, trim=trim)], dict(start=trim_state(start, trim))) for trim in trims]
    jobs += [(f"units_s{seed}", [seed_point], dict(seed=seed, start=start)) for seed in SEEDS]
    jobs.append((f"units_c{PUMP_CODE_LOW}", [seed_point],
                 dict(start=pump_code_state(start, PUMP_CODE_LOW), code=PUMP_CODE_LOW)))
    def session(job):
        # a seed's point can fail from the nominal state where the deck's own hints find it
        name, points, knobs = job
        try:
            return units_session(name, points, **knobs)
        except spice.SimulationError as error:
            if knobs.get("start") is None or knobs.get("sweep") is not None:
                raise
            print(f"{name}: {error}; tried again from the deck's hints", file=sys.stderr)
            return units_session(name, points, **dict(knobs, start=None))

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(session, jobs))
    cpu += sum(used for _, used, _ in results)
    points = [points[0] for points, _, _ in results[1:]]
    by_trim = dict(zip(trims, points))
    by_trim[seed_point["trim"]] = found[0]
    return dict(box=found[0], vnp=results[0][0], trim=[by_trim[trim] for trim in range(16)],
                seeds=points[len(trims):len(trims) + len(SEEDS)], vnp_points=np.asarray(vnp_points),
                seed_trim=int(seed_point["trim"]), codes={PUMP_CODE: found[0], PUMP_CODE_LOW: points[-1]}), cpu


def pump_code_state(state, code):
    """An operating point state with the pump trim legs' nodes set for another code: on a leg that is
    switched on, the up source's drain node, else vdd."""
    legs = len(calibration_model.LEGS)
    nodes = [f"x2.f{pump}{bit}" for pump in PUMPS for bit in range(legs)]
    missing = [node for node in ["vdd", "x2.yi", "x2.yp", *nodes] if node not in state]
    if missing:
        raise spice.SimulationError(f"the operating point state has no {', '.join(missing)}")
    state = dict(state)
    for pump in PUMPS:
        for bit in range(legs):
            state[f"x2.f{pump}{bit}"] = state[f"x2.y{pump}"] if int(code) >> bit & 1 else state["vdd"]
    return state


def trim_state(state, trim):
    """An operating point state with the trim nodes set for another code: the logic's bit and its
    inverse at the deck's inverters, and each leg's node at dp where its switch is on, else at vdd.

    A nodeset that holds an inverter output at the wrong rail sends the operating point into gmin
    stepping."""
    nodes = [node for bit in range(4) for node in (f"trim{bit}", f"trim{bit}_in", f"x2.t{bit}")]
    missing = [node for node in ["vdd", "x2.dp", *nodes] if node not in state]
    if missing:
        raise spice.SimulationError(f"the operating point state has no {', '.join(missing)}")
    state = dict(state)
    for bit in range(4):
        on = int(trim) >> bit & 1
        state[f"trim{bit}"] = state["vdd"] * on
        state[f"trim{bit}_in"] = state["vdd"] * (1 - on)
        state[f"x2.t{bit}"] = state["x2.dp"] if on else state["vdd"]
    return state


def box_figures(knobs, name=BOX_POINT):
    """W, the retimers' skew, the per-code charge, the per-cycle charge on np and the charge between
    boxes from one box run at a (vci, vnp, trim) point."""
    name, cycles, result, cpu, (step, retried) = box_deck.run_point(name, box_deck.STEP, BOX_KSTEP, knobs["trim"],
                                                            hold=False, point=(knobs["vci"], knobs["vnp"]))
    if cycles is None:
        raise spice.SimulationError(f"box run: {result}")
    out = box_deck.analyse(cycles, result)
    if np.any(out["div0_edges"] != 1):
        raise spice.SimulationError(f"box run: Div0 edges per cycle {out['div0_edges'].tolist()}")

    table = result.data["box.txt"]
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    clocks = [box_deck.cycle_start(n) + box_deck.TVCO for n in range(len(cycles))]
    skew = retimer_skew(table["time"][keep], table["v(x1.div0)"][keep], tuning.VDD / 2, clocks)

    locked = float(np.mean(box_measure.locked_charge(out["np"]["charges"], out["ni"]["charges"])))
    return dict(w=out["w"], skew=skew, k=out["k"], unit_i=out["ni"]["unit"], unit_p=out["np"]["unit"],
                ratio_i=out["ni"]["ratio"], ratio_p=out["np"]["ratio"], charges_i=out["ni"]["charges"],
                charges_p=out["np"]["charges"], locked_np=locked, quiet_i=out["ni"]["quiet"],
                quiet_p=out["np"]["quiet"], point=dict(knobs), retried=retried, step=step), cpu


def retimer_skew(t, div0, level, clocks):
    """Div0 delay after its retiming clock edge with swap = 1 less that with swap = 0.

    clocks holds the clock edge of each cycle, and swap is 1 in the odd cycles of the box bench."""
    edges = measure.crossings(t, div0, level, "rise")
    clocks = measure._increasing("clocks", clocks, 2)
    if edges.size != clocks.size:
        raise ValueError(f"{edges.size} Div0 edges in {clocks.size} cycles")
    delays = edges - clocks
    if np.any(delays <= 0) or np.any(delays >= np.diff(clocks).min()):
        raise ValueError("a Div0 edge does not follow its own clock edge")
    swapped = np.arange(edges.size) % 2 == 1
    return float(delays[swapped].mean() - delays[~swapped].mean())


def ring_figures(table):
    """Supply slope at 2.5 and 4.5 GHz and temperature slope at the loop's own frequency."""
    curves = tuning.curves(table)
    states, cpu = tuning.band_states()
    jobs = []
    for f in SUPPLY_OUTPUTS:
        band, vci = tuning.choose_band(curves, f)
        jobs.append((f"supply_{f / 1e9:g}", [tuning.point(band, vci, tuning.VDD - tuning.SUPPLY_STEP),
                                             tuning.point(band, vci, tuning.VDD + tuning.SUPPLY_STEP)],
                     dict(tstop=tuning.NOMINAL_TSTOP, nodeset=states[band])))
    f_loop = design.LOOP_NF * design.FREF
    band, vci = tuning.choose_band(curves, f_loop)
    for temp in (tuning.TEMP, tuning.TEMP + TEMP_STEP):
        jobs.append((f"temp_{temp:g}", [tuning.point(band, vci)],
                     dict(temp=temp, tstop=tuning.NOMINAL_TSTOP, nodeset=states[band])))
    results, used = tuning.run_all(jobs)
    cpu += used
    slopes = {}
    for f, runs in zip(SUPPLY_OUTPUTS, results[:2]):
        low, high = (tuning.output_frequency(r["table"], vdd=r["supply"], settle=tuning.NOMINAL_SETTLE) for r in runs)
        slopes[f] = (high - low) / (2 * tuning.SUPPLY_STEP)
    cold, warm = (tuning.output_frequency(runs[0]["table"], settle=tuning.NOMINAL_SETTLE) for runs in results[2:])
    return slopes, (warm - cold) / TEMP_STEP, cpu


# model parameters

class Plant:
    """The measured blocks at this corner, from which a Loop is built for any band, ratio, trim and seed."""

    def __init__(self, table, pumps, boxed, text, trims, supply_slopes, temp_slope, presets=None):
        self.table = table
        self.presets = presets
        self.pumps = pumps
        self.boxed = boxed
        self.table_trims = list(trims)
        self.trims = list(trims)
        self.supply_slopes = supply_slopes
        self.temp_slope = temp_slope
        self.cp = params.netlist_capacitor(text, "ring", "Cp", corner_cfactor())
        self.ci = params.netlist_capacitor(text, "loop_filter", "Ci", corner_cfactor())
        box_dc = pumps["box"]
        # the box's effective unit (charge per lag) against the operating point's, per pump
        self.transient_i = boxed["unit_i"] / box_dc["units_i"].mean()
        self.transient_p = boxed["unit_p"] / box_dc["units_p"].mean()
        self.seed_nominal = pumps["trim"][pumps["seed_trim"]]
        self.dc_ratio_i = self.seed_nominal["up_i"] / self.seed_nominal["units_i"].sum()
        self.dc_ratio_p = self.seed_nominal["up_p"] / self.seed_nominal["units_p"].sum()

        # pump trims: LSB and code-0 factor of each pump from the nominal up current at two codes
        codes = pumps["codes"]
        self.pump_trim = {pump: calibration_model.trim_scale(codes[PUMP_CODE][f"up_{pump}"],
                                                             codes[PUMP_CODE_LOW][f"up_{pump}"],
                                                             PUMP_CODE, PUMP_CODE_LOW) for pump in PUMPS}

        # W follows the ring's current, from its value at the box point
        rows = table[boxed["band"]]
        self.isum_box = float(np.interp(boxed["point"]["vci"], [r["vci"] for r in rows], [r["isum"] for r in rows]))
        self.widths = {}

        # per-code charge in unit boxes beyond what the measured ratios give. ni's mean only sets the
        # static lag and is left out, and np keeps the rest of its charge at the lag where ni nets none
        k = np.arange(UNITS + 1)
        residual_i = boxed["charges_i"] - boxed["charges_i"].mean()
        residual_p = boxed["charges_p"] - boxed["charges_i"].mean() \
            - UNITS * (boxed["ratio_p"] - boxed["ratio_i"]) * boxed["w"] / box_deck.TVCO
        self.charge_i = np.interp(k, boxed["k"], residual_i) * boxed["unit_i"] * box_deck.TVCO
        self.charge_p = np.interp(k, boxed["k"], residual_p) * boxed["unit_p"] * box_deck.TVCO

    def point(self, band, target):
        rows = self.table[band]
        return params.band_point(band, [r["vci"] for r in rows], [r["f"] for r in rows],
                                 [r["isum"] for r in rows], [r["vnp"] for r in rows], target)

    def search_band(self, target):
        """The band that the search keeps: the one reaching target nearest mid-window."""
        band, _ = tuning.choose_band(tuning.curves(self.table), target)
        return self.point(band, target)

    def calibrate_trims(self, counts):
        """The logic's trim table after the bandwidth count of each counted band."""
        self.counts = counts
        self.trims = [counts[band]["trim"] if band in counts else trim for band, trim in enumerate(self.table_trims)]

    def unit_currents(self, vnp, trim):
        """Operating-point unit sink of each pump at a summing-node voltage and trim, per unit of isum:
        over vnp at the nominal trim, then the trim's share at the lock point."""
        pumps = self.pumps
        vnp_points = pumps["vnp_points"]
        nominal = pumps["trim"][design.TRIM_NOMINAL]
        found = {}
        for pump in PUMPS:
            per_isum = np.interp(vnp, vnp_points, [p[f"units_{pump}"].mean() / isum_at(self.table, p_vnp)
                                                   for p, p_vnp in zip(pumps["vnp"], vnp_points)])
            found[pump] = per_isum * pumps["trim"][trim][f"units_{pump}"].mean() / nominal[f"units_{pump}"].mean()
        return found

    def measured(self, seed):
        return self.seed_nominal if seed is None else self.pumps["seeds"][seed - SEEDS.start]

    def calibration(self, seed=None):
        """Each pump's raw up-to-sink ratio (operating point at PUMP_CODE), the code that the logic's
        calibration ends on, the ratio in operation at that code, and whether the search bracketed 1.

        The comparators' offsets take opposite signs on ni and np, which widens the two ratios' difference."""
        measured = self.measured(seed)
        found = {}
        for pump, sign in zip(PUMPS, (1, -1)):
            raw = measured[f"up_{pump}"] / measured[f"units_{pump}"].sum()
            lsb, factor = self.pump_trim[pump]
            code, ratio, bracketed = calibration_model.calibrate(raw * factor, lsb, sign * design.COMPARATOR_OFFSET)
            found[pump] = dict(raw=raw, code=code, ratio=ratio, bracketed=bracketed)
        return found

    def width(self, point):
        """W at a band point, from the box run's W scaled by the ring's current."""
        return self.boxed["w"] * self.isum_box / point.isum

    def loop(self, point, ratio, trim=None, seed=None, skew=0.0, supply_k=0.0):
        trim = self.trims[point.band] if trim is None else trim
        vnp = np.interp(point.vci, *zip(*[(r["vci"], r["vnp"]) for r in self.table[point.band]]))
        per_isum = self.unit_currents(vnp, trim)
        unit_i = per_isum["i"] * point.isum * self.transient_i
        unit_p = per_isum["p"] * point.isum * self.transient_p

        # mismatch as each seed's departure from the nominal units, and each pump's calibrated ratio
        # against the nominal operating point's, applied to the box run's ratio
        measured = self.measured(seed)
        shape_i = measured["units_i"] / self.seed_nominal["units_i"].mean()
        shape_p = measured["units_p"] / self.seed_nominal["units_p"].mean()
        calibrated = self.calibration(seed)
        units_i = unit_i * shape_i
        units_p = unit_p * shape_p
        ratio_i = self.boxed["ratio_i"] * calibrated["i"]["ratio"] / self.dc_ratio_i
        ratio_p = self.boxed["ratio_p"] * calibrated["p"]["ratio"] / self.dc_ratio_p
        if ratio_i <= 0 or ratio_p <= 0:
            raise ValueError(f"seed {seed}: up-to-sink ratios {ratio_i:.3f} and {ratio_p:.3f} leave no up current")
        width = self.width(point)
        self.widths[point.band, round(point.f)] = width * point.f
        return params.Loop(ratio=ratio, kicco=point.kicco, kvco=point.kvco, tau=self.cp / point.gm_diode,
                           ci=self.ci, up_i=ratio_i * units_i.sum(), up_p=ratio_p * units_p.sum(),
                           units_i=units_i, units_p=units_p, width=width, skew=skew,
                           charge_i=self.charge_i, charge_p=self.charge_p, supply_k=supply_k,
                           temp_k=self.temp_slope, fref=design.FREF)

    def bias_faults(self, seed):
        """Why a seed's bias operating point has left its range, empty where it has not: a replica loop's
        node near a rail, or a calibrated up-to-sink ratio outside RATIO_RANGE."""
        measured = self.measured(seed)
        faults = []
        for node in REPLICA_NODES:
            volts = measured[node]
            if volts < RAIL_MARGIN:
                faults.append(f"{node} at {volts:.3f} V, within {RAIL_MARGIN * 1e3:.0f} mV of vss")
            elif volts > tuning.VDD - RAIL_MARGIN:
                faults.append(f"{node} at {volts:.3f} V, within {RAIL_MARGIN * 1e3:.0f} mV of vdd")
        for pump, found in self.calibration(seed).items():
            if not RATIO_RANGE[0] <= found["ratio"] <= RATIO_RANGE[1]:
                faults.append(f"calibrated up-to-sink ratio {found['ratio']:.3f} on n{pump}, outside "
                              f"{RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g}")
        return faults

    def calibration_faults(self, seed):
        """A pump whose raw ratio lies outside the trim's range, so that its search ends at a code limit."""
        return [f"n{pump} raw ratio {found['raw']:.3f} ends at code {found['code']}"
                for pump, found in self.calibration(seed).items() if not found["bracketed"]]

    def kick(self, band, vci, trim, seed=None):
        """(isum without, isum with the kick, up current) of the bandwidth count at vci in band.

        The proportional up source at its calibrated ratio adds its current to the summing node, and the
        pump bias follows the summing node's replica, so the up current is solved with the isum it makes.
        Where the up current grows as fast as isum, the summing node runs away and the count fails."""
        rows = self.table[band]
        isum0 = float(np.interp(vci, [r["vci"] for r in rows], [r["isum"] for r in rows]))
        ratio = self.calibration(seed)["p"]["ratio"]
        isum = isum0
        for _ in range(KICK_ITERATIONS):
            vnp = self.diode_vnp(isum)
            following = isum0 + ratio * UNITS * self.unit_currents(vnp, trim)["p"] * isum
            if following > KICK_LIMIT * isum0:
                raise ValueError(f"band {band}: the kick's up current at trim {trim} takes isum past {KICK_LIMIT:g} "
                                 "times its start, so the summing node runs away")
            if abs(following - isum) < 1e-6 * isum:
                return isum0, following, following - isum0
            isum = following
        raise ValueError(f"band {band}: the kick's isum does not settle in {KICK_ITERATIONS} steps")


    def diode_vnp(self, isum):
        """vnp of the summing node's diode at isum, from every row of the tuning table, and beyond its
        largest isum on the logarithm of isum through its last DIODE_FIT rows (the kick takes isum past the
        table in the upper bands)."""
        rows = np.array(sorted((r["isum"], r["vnp"]) for rows in self.table.values() for r in rows))
        currents, volts = rows[:, 0], rows[:, 1]
        if isum <= currents[-1]:
            return float(np.interp(isum, currents, volts))
        slope = (volts[-1] - volts[-DIODE_FIT]) / np.log(currents[-1] / currents[-DIODE_FIT])
        return float(volts[-1] + slope * np.log(isum / currents[-1]))


def isum_at(table, vnp):
    """isum of the summing node's diode at vnp, from every row of the tuning table."""
    rows = sorted((r["vnp"], r["isum"]) for rows in table.values() for r in rows)
    return float(np.interp(vnp, [v for v, _ in rows], [i for _, i in rows]))


def corner_cfactor():
    """cfactor of this run, with the crossing override where one is set."""
    for line in tuning.OVERRIDES:
        if line.startswith(".param cfactor="):
            return float(line.split("=", 1)[1])
    return tuning.CORNER.cfactor


# model runs

def sequences(requests):
    """{setting: sequence} from one cocotb run over the (setting, cycles) requests."""
    settings, cycles = zip(*requests)
    found = logic_run.run(settings, cycles, spice.workdir("logic"))
    return {setting: dict(ratio=s["ratio"], sel=s["sel"], swap=s["swap"]) for setting, s in zip(settings, found)}


def spur_run(loop, sequence, cycles, fine=False, jitter=False):
    """Figures of one run after the settling cycles: boxes past W, the largest, fractional and reference
    tones (or why the record is out of lock), and with fine the within-cycle TIE.

    The within-cycle TIE comes from a second, shorter run with more samples, which follows the first
    one exactly over its length."""
    result = edge.run(loop, sequence, cycles, samples=spur.SAMPLES)
    start = spur.SETTLE_CYCLES * spur.SAMPLES
    try:
        out = dict(past=edge.boxes_past_width(result, loop.width, after=result["t"][start]))
    except ValueError as error:
        return dict(past=0, unlocked=f"{error} after the settling cycles")
    if fine:
        short = edge.run(loop, sequence, min(cycles, spur.SETTLE_CYCLES + FINE_CYCLES), samples=FINE_SAMPLES)
        begin = spur.SETTLE_CYCLES * FINE_SAMPLES
        out["within"] = spur.within_cycle_pp(short["t"][begin:], edge.tie(short, loop.fout)[begin:],
                                             1 / loop.fref, short["first_ref"])
    t, phase = result["t"][start:], result["phase"][start:]
    if jitter:
        out["jitter"] = spur.band_rms(t, phase, loop.fout)
    try:
        found = spur.sidebands(t, phase, loop.fout)
    except spur.Unlocked as error:
        out["unlocked"] = str(error)
        return out
    out["tone"] = spur.loudest(*found)
    out["fractional"] = spur.loudest(*found, skip=loop.fref)
    out["reference"] = spur.loudest(*found, only=loop.fref)
    return out


def case_runs(plant, fraction, sequence, cycles, seeds=None, fine=False, jitter=False):
    """{seed: run} of one fraction and setting with the 5 ps skew, over SEEDS unless seeds is given, where a
    seed without a run holds the fault instead, ("loop" or "lock", reason). Seed None is the nominal die,
    without unit mismatch."""
    seeds = SEEDS if seeds is None else seeds
    ratio = params.ratio_of(SPUR_N, fraction_code(fraction))
    point = plant.search_band(ratio * design.FREF)
    found = {}
    for seed in seeds:
        try:
            loop = plant.loop(point, ratio, seed=seed, skew=SKEW)
        except ValueError as error:
            found[seed] = ("loop", str(error))
            continue
        try:
            found[seed] = spur_run(loop, sequence, cycles, fine=fine, jitter=jitter)
        except edge.SequenceError:
            found[seed] = ("lock", "the divider ran past its sequence")
    return found


def seed_figures(plant, sequence, settings, cycles):
    """{seed: runs by (fraction, case), and the causes that fail the seed} over the spur fractions,
    with DWA and swapping on, DWA off and swapping off."""
    seeds = {seed: dict(runs={}, causes=[f"bias, {fault}" for fault in plant.bias_faults(seed)]
                        + [f"calibration out of range, {fault}" for fault in plant.calibration_faults(seed)])
             for seed in SEEDS}
    faults = {seed: dict(loop=[], lock=[], past=[]) for seed in SEEDS}
    for index, fraction in enumerate(SPUR_FRACTIONS):
        for case, setting in zip(CASES, settings[3 * index:3 * index + 3]):
            where = f"fraction {fraction:.7f}" + ("" if case == "on" else f" with {case.replace('_', ' ')}")
            found = case_runs(plant, fraction, sequence[setting], cycles, fine=case == "on",
                              jitter=case == "on" and fraction == JITTER_FRACTION)
            for seed, run in found.items():
                if isinstance(run, tuple):
                    faults[seed][run[0]].append((where, run[1]))
                    continue
                seeds[seed]["runs"][fraction, case] = run
                if "unlocked" in run:
                    faults[seed]["lock"].append((where, run["unlocked"]))
                if run["past"]:
                    faults[seed]["past"].append((run["past"], where))

    runs = len(SPUR_FRACTIONS) * len(CASES)
    for seed, found in faults.items():
        causes = seeds[seed]["causes"]
        for kind, what in (("loop", "no loop"), ("lock", "lost lock")):
            if found[kind]:
                where, reason = found[kind][0]
                causes.append(f"{what} in {len(found[kind])} of {runs} runs, first at {where}, {reason}")
        if found["past"]:
            count, where = max(found["past"], key=lambda item: item[0])
            causes.append(f"{sum(c for c, _ in found['past'])} boxes past W in {len(found['past'])} of {runs} "
                          f"runs, most ({count}) at {where}")
    return seeds


def skew_figures(plant, sequence, settings, cycles):
    """Runs by (fraction, case) of the nominal die, whose only impairment is the 5 ps skew, with swapping
    on and off and DWA on, and the faults of the runs that lack a tone or overflowed the box."""
    runs, faults = {}, []
    for index, fraction in enumerate(SPUR_FRACTIONS):
        for case, setting in zip(CASES, settings[3 * index:3 * index + 3]):
            if case not in SWAP_CASES:
                continue
            run = case_runs(plant, fraction, sequence[setting], cycles, seeds=[None])[None]
            where = f"fraction {fraction:.7f} with {case.replace('_', ' ')}"
            if isinstance(run, tuple):
                faults.append(f"no run at {where}, {run[1]}")
                continue
            runs[fraction, case] = run
            if "unlocked" in run:
                faults.append(f"lost lock at {where}, {run['unlocked']}")
            if run["past"]:
                faults.append(f"{run['past']} boxes past W at {where}")
    return runs, faults


def largest_tone(runs, case):
    """(dBc, offset, fraction) of the largest tone over the spur fractions of one case. A fraction without a
    tone is an error, since the largest tone is then unknown."""
    found = []
    for fraction in SPUR_FRACTIONS:
        run = runs.get((fraction, case))
        if run is None or "tone" not in run:
            raise ValueError(f"no tone with {case.replace('_', ' ')} at fraction {fraction:.7f}")
        level, offset = run["tone"]
        found.append((measure._number("tone", level), offset, fraction))
    return max(found, key=lambda item: item[0])


def swap_gain(runs):
    """(gain, largest tone with swapping off, with it on): the fall of the largest tone in dB."""
    off, on = largest_tone(runs, "swap_off"), largest_tone(runs, "on")
    return off[0] - on[0], off, on


def worst_swap_seed(seeds):
    """(seed, gain, off, on) of the seed whose own swap gain is least, the lower seed on a tie."""
    gains = [(*swap_gain(record["runs"]), seed) for seed, record in seeds.items()]
    if not gains:
        raise ValueError("no seed to judge")
    gain, off, on, seed = min(gains, key=lambda item: (item[0], item[3]))
    return seed, gain, off, on


def tone_text(found):
    level, offset, fraction = found
    return f"{level:.2f} dBc at {offset / 1e6:.4f} MHz (fraction {fraction:.7f})"


def print_swap(skew, seeds):
    """swap_gain_db from the nominal die with the skew alone, and swap_gain_mismatch_db, the same with the
    bench's unit mismatch added, judged seed by seed."""
    runs, faults = skew
    print("model figure, edge by edge: fall of the largest tone when swapping is turned on, 5 ps skew alone "
          "(nominal units and pump calibration), DWA on")
    if faults:
        print("model, swap with the skew alone fails: " + "; ".join(faults) + ", so swap_gain_db prints 0.00 dB")
        print("swap_gain_db = 0.00")
    else:
        gain, off, on = swap_gain(runs)
        for fraction in SPUR_FRACTIONS:
            print(f"model, edge by edge, skew alone at fraction {fraction:.7f}: swapping off "
                  f"{tone_text((*runs[fraction, 'swap_off']['tone'], fraction))}, on "
                  f"{tone_text((*runs[fraction, 'on']['tone'], fraction))}")
        print(f"model, skew alone: largest tone with swapping off {tone_text(off)}, on {tone_text(on)}")
        print(f"swap_gain_db = {gain:.2f}")

    print("model figure, edge by edge: the same with the bench's unit mismatch added, each seed's own fall, "
          "least of 30 seeds")
    failing = [seed for seed, record in seeds.items() if record["causes"]]
    if failing:
        print(f"model, swap with unit mismatch: {len(failing)} seeds fail, so swap_gain_mismatch_db prints 0.00 dB")
        print("swap_gain_mismatch_db = 0.00")
        return
    seed, gain, off, on = worst_swap_seed(seeds)
    print(f"model, swap with unit mismatch: worst seed {seed}, largest tone with swapping off {tone_text(off)}, "
          f"on {tone_text(on)}")
    print(f"swap_gain_worst_seed = {seed}")
    print(f"swap_gain_mismatch_db = {gain:.2f}")


def print_calibrations(plant):
    """Each seed's raw ratios, the codes that the pump calibration ends on and the ratios in operation."""
    lines = []
    for seed in [None, *SEEDS]:
        found = plant.calibration(seed)
        parts = [f"n{pump} raw {found[pump]['raw']:.3f} code {found[pump]['code']:4d} calibrated "
                 f"{found[pump]['ratio']:.4f}" + ("" if found[pump]["bracketed"] else " (out of range)")
                 for pump in PUMPS]
        lines.append((found, f"model, pump calibration, {'nominal' if seed is None else f'seed {seed}'}: "
                             + ", ".join(parts)))
    for _, line in lines:
        print(line)
    for pump in PUMPS:
        lsb, factor = plant.pump_trim[pump]
        values = [found[pump]["ratio"] for found, _ in lines[1:]]
        raws = [found[pump]["raw"] for found, _ in lines[1:]]
        print(f"model, pump calibration on n{pump}: LSB {lsb * 100:.3f}% of the code-0 up current, code 0 at "
              f"{factor:.4f} of code {PUMP_CODE} (nominal operating points at both codes), raw ratio {min(raws):.3f} "
              f"to {max(raws):.3f}, calibrated {min(values):.4f} to {max(values):.4f} over {len(SEEDS)} seeds, "
              f"comparator offset {design.COMPARATOR_OFFSET * 100:.2f}% (estimate)")


def seed_worst(record, key, case="on"):
    """(value..., fraction) of the largest of one figure over a seed's runs of one case, or None."""
    found = [(*np.atleast_1d(run[key]), fraction) for (fraction, kind), run in record["runs"].items()
             if kind == case and key in run]
    return max(found, key=lambda item: item[0]) if found else None


def worst_over_seeds(seeds, key, case="on"):
    """(value..., label) of the largest of one figure over the runs of one case that have it, or None,
    and the number of runs that lack it."""
    found = []
    missing = 0
    for seed, record in seeds.items():
        for fraction in SPUR_FRACTIONS:
            run = record["runs"].get((fraction, case), {})
            if key in run:
                found.append((*np.atleast_1d(run[key]), f"fraction {fraction:.7f} seed {seed}"))
            else:
                missing += 1
    return (max(found, key=lambda item: item[0]) if found else None), missing


def print_seeds(seeds):
    """Every seed's figures and causes, then the worst of each as the bench's figures. A failing seed
    stays in every worst, and sets every tone figure to the ceiling."""
    for seed, record in seeds.items():
        fractional = seed_worst(record, "fractional")
        reference = seed_worst(record, "reference")
        within = seed_worst(record, "within")
        past = sum(run["past"] for run in record["runs"].values())
        parts = [f"fractional {fractional[0]:.2f} dBc at {fractional[1] / 1e6:.4f} MHz (fraction "
                 f"{fractional[2]:.7f})" if fractional else "no fractional tone",
                 f"reference {reference[0]:.2f} dBc (fraction {reference[2]:.7f})" if reference
                 else "no reference tone",
                 f"within-cycle TIE {within[0] * 1e12:.2f} ps pp" if within else "no within-cycle TIE",
                 f"{past} boxes past W"]
        verdict = "fails: " + "; ".join(record["causes"]) if record["causes"] else "passes"
        print(f"model, edge by edge, seed {seed}: " + ", ".join(parts) + f", {verdict}")

    failing = [seed for seed, record in seeds.items() if record["causes"]]
    worst = {case: worst_over_seeds(seeds, "tone", case)[0] for case in CASES}
    apart = {case: worst_over_seeds(seeds, "fractional", case)[0] for case in CASES}
    reference = worst_over_seeds(seeds, "reference")[0]
    for case in CASES:
        for what, found in (("largest tone", worst[case]), ("largest tone off the reference harmonics", apart[case])):
            if found:
                dbc, where, label = found
                print(f"model, edge by edge: {what} with {case.replace('_', ' ')}: {dbc:.2f} dBc at "
                      f"{where / 1e6:.4f} MHz, {label}")

    def tone(found):
        return TONE_CEILING_DBC if failing or found is None else found[0]

    def gain(off, on):
        return 0.0 if failing or off is None or on is None else off[0] - on[0]

    if failing:
        print(f"model figure, edge by edge: {len(failing)} of {len(SEEDS)} seeds fail (seeds "
              f"{', '.join(map(str, failing))}), so every tone figure below prints {TONE_CEILING_DBC:.2f} dBc, "
              "the loudest a sideband can be, and every gain 0.00 dB")
    print(f"failing_seeds = {len(failing)}")
    print("model figure, edge by edge: boxes whose Div1 edge came later than the reference edge plus W, "
          "every seed, fraction and case")
    print(f"box_overflow_count = {sum(run['past'] for r in seeds.values() for run in r['runs'].values())}")
    print("model figures, edge by edge: the same with the reference spur and its harmonics left out")
    print(f"spur_fractional_dbc = {tone(apart['on']):.2f}")
    print(f"dwa_gain_fractional_db = {gain(apart['dwa_off'], apart['on']):.2f}")
    print(f"swap_gain_fractional_db = {gain(apart['swap_off'], apart['on']):.2f}")
    print("model figure, edge by edge: largest tone at the reference frequency or a harmonic, DWA and swapping on")
    print(f"spur_reference_dbc = {tone(reference):.2f}")
    print("model figure, edge by edge: largest tone beyond 100 kHz, DWA and swapping on, 30 seeds, 5 ps skew")
    print(f"spur_dbc = {tone(worst['on']):.2f}")
    print("model figure, edge by edge: fall of the largest tone when DWA is turned on")
    print(f"dwa_gain_db = {gain(worst['dwa_off'], worst['on']):.2f}")
    print(f"model, edge by edge: fall of the largest tone over every seed when swapping is turned on, unit "
          f"mismatch and skew together: {gain(worst['swap_off'], worst['on']):.2f} dB")

    # ps figures have no ceiling, so a seed without one prints the unlocked value of the loop bench
    within, missing = worst_over_seeds(seeds, "within")
    print(f"model figure, edge by edge: largest peak-to-peak TIE within one reference cycle, {FINE_SAMPLES} "
          f"samples a cycle over the first {FINE_CYCLES} cycles of the record, DWA and swapping on, every "
          "fraction and seed")
    print(f"tie_within_cycle_pp_ps = {measure.UNLOCKED_NS if missing else within[0] * 1e12:.3f}")
    jitter = [seed_worst(record, "jitter") for record in seeds.values()]
    print(f"model figure, edge by edge: deterministic TIE, 100 kHz to 125 MHz, N.f = {SPUR_N + JITTER_FRACTION}, "
          "worst of 30 seeds (quantization, mismatch and skew, no device noise)")
    print(f"jitter_deterministic_ps = "
          f"{max(j[0] for j in jitter) * 1e12 if all(jitter) else measure.UNLOCKED_NS:.3f}")


def loop_ripple(loop, sequence, cycles=LOOP_RIPPLE_CYCLES):
    """Within-cycle TIE (s, peak to peak) of one loop, over the cycles after spur.SETTLE_CYCLES."""
    run = edge.run(loop, sequence, spur.SETTLE_CYCLES + cycles, samples=FINE_SAMPLES)
    begin = spur.SETTLE_CYCLES * FINE_SAMPLES
    return spur.within_cycle_pp(run["t"][begin:], edge.tie(run, loop.fout)[begin:], 1 / loop.fref, run["first_ref"])


def print_loop_ripple(plant, sequence):
    """The within-cycle TIE where the loop bench takes it (nominal die, no skew, N.f = 14.3), with np's
    box charge as the box run measured it and without it."""
    point = plant.search_band(design.LOOP_NF * design.FREF)
    loop = plant.loop(point, design.LOOP_NF)
    found = sequence[logic_run.Setting(*split_ratio(design.LOOP_NF))]
    measured = loop_ripple(loop, found)
    bare = loop_ripple(loop.with_(charge_p=np.zeros(UNITS + 1)), found)
    print(f"model, edge by edge: within-cycle TIE at N.f = {design.LOOP_NF} in band {point.band}, nominal die without "
          f"skew, {LOOP_RIPPLE_CYCLES} cycles: {measured * 1e12:.2f} ps pp with np's box charge, {bare * 1e12:.2f} ps "
          "pp without it")
    print(f"tie_within_cycle_nominal_pp_ps = {measured * 1e12:.3f}")


def jitter_estimate(plant, seeds):
    """The random jitter estimate at the lock point of N.f = 14.3, with the worst seed's deterministic TIE
    from the edge-by-edge runs (quantization, unit mismatch after DWA, the skew after swapping, the
    calibration's residual and the reference spur)."""
    found = {seed: record["runs"].get((JITTER_FRACTION, "on"), {}).get("jitter") for seed, record in seeds.items()}
    ratio = SPUR_N + JITTER_FRACTION
    missing = [seed for seed, value in found.items() if value is None]
    if missing:
        print(f"model, jitter: no deterministic TIE for seeds {', '.join(map(str, missing))}, which lost lock or "
              "had no loop, so jitter_ps prints the unlocked value")
        print(f"jitter_ps = {measure.UNLOCKED_NS:.3f}")
        return
    print("model, jitter: deterministic TIE by seed (ps rms): " + ", ".join(f"{seed} {value * 1e12:.3f}"
                                                                         for seed, value in found.items()))
    seed = max(found, key=found.get)
    run = seeds[seed]["runs"][JITTER_FRACTION, "on"]
    calibrated = plant.calibration(seed)
    tones = ", ".join(f"{kind} tone {run[kind][0]:.2f} dBc at {run[kind][1] / 1e6:.3f} MHz"
                      for kind in ("reference", "fractional") if run.get(kind))
    print(f"model, jitter: worst deterministic TIE at N.f = {ratio} is seed {seed}, {found[seed] * 1e12:.3f} ps rms "
          f"({tones}; calibrated up-to-sink ratios ni {calibrated['i']['ratio']:.4f}, np {calibrated['p']['ratio']:.4f})")

    # a noise run that fails fails the jitter row alone, so that the rows after it still print
    point = plant.search_band(ratio * design.FREF)
    try:
        measured, cpu = jitter.measure(plant.boxed["band"], plant.boxed["point"], design.LOOP_NF * design.FREF)
        jitter.report(plant.loop(point, ratio), measured, plant.width(point), found[seed],
                      record=ROOT / "build" / f"phase_noise_{tuning.CORNER.name}.json")
    except (spice.SimulationError, ValueError) as error:
        print(f"model, jitter estimate failed: {error}")
        print(f"jitter_ps = {measure.UNLOCKED_NS:.3f}")
        return
    print(f"jitter_spice_analysis_s = {cpu:.1f}")


def jitter_only():
    """The blocks, then the jitter estimate alone: the seeds' edge-by-edge runs at N.f = 14.3 and the noise."""
    start = time.process_time()
    plant, cpu = measure_blocks()
    code = fraction_code(JITTER_FRACTION)
    setting = logic_run.Setting(SPUR_N, code)
    cycles = spur.SETTLE_CYCLES + spur.RECORD_CYCLES
    sequence = sequences([(setting, cycles + SEQUENCE_MARGIN)])[setting]
    seeds = {}
    for seed, run in case_runs(plant, JITTER_FRACTION, sequence, cycles, jitter=True).items():
        if isinstance(run, tuple):
            print(f"model, jitter: seed {seed} has no run: {run[1]}")
        seeds[seed] = dict(runs={} if isinstance(run, tuple) else {(JITTER_FRACTION, "on"): run})
    jitter_estimate(plant, seeds)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_spice_analysis_s = {cpu:.1f}")
    print(f"model_cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


def split_ratio(ratio):
    integer = int(np.floor(ratio))
    return integer, fraction_code(ratio - integer)


def bandwidth_rows(plant, sequence, settings):
    """Every ratio row in every band that reaches it, at the band's calibrated trim: the edge-by-edge
    -3 dB point, and the linear part's bandwidth and phase margin as built and with its loop gain scaled
    to the edge-by-edge bandwidth."""
    rows = []
    for ratio, setting in zip(RATIOS, settings):
        reached = False
        for band in sorted(plant.table):
            point = plant.point(band, ratio * design.FREF)
            if point is None:
                continue
            reached = True
            loop = plant.loop(point, ratio)
            guess = linear.bandwidth(loop)
            width = edge.bandwidth(loop, sequence[setting], guess)
            gain = fitted_gain(loop, width)
            rows.append(dict(ratio=ratio, band=band, trim=plant.trims[band], vci=point.vci, gamma=point.gamma,
                             kp=linear.gains(loop)[0], ki=linear.gains(loop)[1], bw_linear=guess, pm_linear=linear.phase_margin(loop)["pm"],
                             bw=width, gain=gain, pm=linear.phase_margin(scaled(loop, gain))["pm"],
                             slow=linear.slow_mode(scaled(loop, gain))))
        if not reached:
            raise ValueError(f"no band reaches N.f = {ratio}")
    return rows


def row_extremes(rows):
    """The rows of the least and the greatest bandwidth and of the least phase margin."""
    if not rows:
        raise ValueError("no bandwidth rows")
    for row in rows:
        for key in ("bw", "pm"):
            measure._number(key, row[key])
    return min(rows, key=lambda r: r["bw"]), max(rows, key=lambda r: r["bw"]), min(rows, key=lambda r: r["pm"])


def scaled(loop, gain):
    """The loop with both paths' gain times gain, the pole and the delay kept."""
    return loop.with_(kicco=loop.kicco * gain, kvco=loop.kvco * gain)


def fitted_gain(loop, width):
    """The factor on the linear part's loop gain that puts its -3 dB point at width."""
    miss = lambda gain: linear.bandwidth(scaled(loop, gain)) / width - 1  # noqa: E731
    low, high = GAIN_RANGE
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"no loop gain within {low} to {high} times the linear part's gives {width / 1e6:.2f} MHz")
    return float(brentq(miss, low, high, xtol=1e-4))


def bandwidth_counts(plant):
    """Per band: the bandwidth count on the whole top cell (cpll.count_deck), once with kick low and once
    with kick high, the logic's counts and the trim that it takes from them, with the model's kick beside it.

    Every band that reaches a ratio row or a supply output is counted, each at the trim of the logic's
    reset table, as after reset. The summing-node voltage that the model's kick gives, on the diode of the
    tuning table, seeds each run's operating point, and the table's frequency at the middle tap sets the
    windows' length."""
    vpre = plant.presets[0]["vpre_v"]
    targets = [ratio * design.FREF for ratio in RATIOS] + list(SUPPLY_OUTPUTS)
    bands = sorted({band for band in plant.table for f in targets if plant.point(band, f) is not None})
    kicks = {band: plant.kick(band, vpre, plant.table_trims[band]) for band in bands}
    ring = {band: float(np.interp(vpre, [r["vci"] for r in plant.table[band]], [r["f"] for r in plant.table[band]]))
            for band in bands}
    points = [(band, plant.table_trims[band], vpre, plant.diode_vnp(kicks[band][0]), plant.diode_vnp(kicks[band][1]),
               ring[band]) for band in bands]
    found, used = count_deck.count_all(points)
    counts = {}
    for band in bands:
        top = found[band]
        counts[band] = dict(f0=top["low"]["f"], f1=top["high"]["f"], n0=top["n0"], n1=top["n1"], d=top["d"],
                            trim=top["trim"], failed=top["failed"], up=kicks[band][2], isum0=top["low"]["isum"],
                            isum1=top["high"]["isum"], isum1_model=kicks[band][1], top=top)
    return counts, used


def code_errors(plant, rows):
    """{band: (code that the count wrote, code that centres the band's rows)} over the bands of the
    bandwidth rows. The centring code puts the farther of the band's rows from 20 MHz nearest it, each row
    at another trim taken from the linear part at the row's fitted gain."""
    found = {}
    for band in sorted({row["band"] for row in rows}):
        own = [row for row in rows if row["band"] == band]

        def miss(code):
            widths = []
            for row in own:
                loop = plant.loop(plant.point(band, row["ratio"] * design.FREF), row["ratio"], trim=code)
                widths.append(linear.bandwidth(scaled(loop, row["gain"])))
            return max(abs(w - BW_CENTRE) for w in widths)

        best = min(range(logic_ref.TRIM_CODES), key=miss)
        found[band] = (plant.trims[band], best)
    return found


def centring_target(plant, rows, counts, codes=range(1, 1 << logic_ref.KP_BITS)):
    """(register code, least and greatest bandwidth) of the KP_TARGET that centres this corner's rows on
    20 MHz, where the farther of the least and the greatest bandwidth lies nearest it. Each row's bandwidth
    at another trim is the linear part's scaled by the row's own fitted gain. A target at which any band's
    count fails is passed over."""
    cache = {}

    def width(row, trim):
        key = (row["ratio"], row["band"], trim)
        if key not in cache:
            loop = plant.loop(plant.point(row["band"], row["ratio"] * design.FREF), row["ratio"], trim=trim)
            cache[key] = linear.bandwidth(scaled(loop, row["gain"]))
        return cache[key]

    best = None
    for code in codes:
        target = code / (1 << logic_ref.KP_FRACTION_BITS)
        found = {band: logic_ref.bandwidth_trim(c["d"], c["n0"], plant.table_trims[band], target)
                 for band, c in counts.items()}
        if any(failed for _, failed in found.values()):
            continue
        trims = {band: trim for band, (trim, _) in found.items()}
        widths = [width(row, trims[row["band"]]) for row in rows]
        miss = max(BW_CENTRE - min(widths), max(widths) - BW_CENTRE)
        if best is None or miss < best[0]:
            best = (miss, code, min(widths), max(widths))
    if best is None:
        raise ValueError("every KP_TARGET fails the bandwidth count of some band")
    return best[1:]


def lock_point(table, trims):
    """(band, knobs) of the box run: the band and vci that the tuning gives for N.f = 14.3, the summing
    node there and the trim that the logic applies in that band."""
    if abs(box_deck.FVCO - design.LOOP_NF * design.FREF) > 1e3:
        raise ValueError(f"the box bench runs at {box_deck.FVCO / 1e9:g} GHz, not at the loop's frequency")
    band, vci_lock = tuning.choose_band(tuning.curves(table), design.LOOP_NF * design.FREF)
    vnp_lock = float(np.interp(vci_lock, *zip(*[(r["vci"], r["vnp"]) for r in table[band]])))
    return band, dict(vci=float(vci_lock), vnp=vnp_lock, trim=trims[band])


def box_only(trims=()):
    """The box run alone at this corner's lock point, after the tuning table that finds the point."""
    start = time.process_time()
    table, cpu = tuning.tuning_table()
    band, knobs = lock_point(table, logic_ref.logic_trims())
    if trims:
        print(f"box runs at {tuning.CORNER.name}, lock point of N.f = {design.LOOP_NF}: band {band}, vci {knobs['vci']:.4f} V, "
              f"vnp {knobs['vnp']:.4f} V, trims {', '.join(map(str, trims))}")
        cpu += box_trims(knobs, trims)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model_spice_cpu_s = {cpu:.1f}")
        print(f"model_cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
        return
    boxed, used = box_figures(knobs)
    cpu += used
    print(f"box run at {tuning.CORNER.name}, lock point of N.f = {design.LOOP_NF}: band {band}, vci {knobs['vci']:.4f} V, "
          f"vnp {knobs['vnp']:.4f} V, trim {knobs['trim']}, {boxed['step'] * 1e12:g} ps maximum step"
          + (" with the tighter charge tolerance" if boxed["retried"] else ""))
    print(f"  unit ni {boxed['unit_i'] * 1e6:.4f} uA, unit np {boxed['unit_p'] * 1e6:.4f} uA, "
          f"up/sink ni {boxed['ratio_i']:.4f}, np {boxed['ratio_p']:.4f}")
    print("  box charge per k on ni: " + " ".join(f"{q:.4f}" for q in boxed["charges_i"]))
    print("  box charge per k on np: " + " ".join(f"{q:.4f}" for q in boxed["charges_p"]))
    print(f"box_band = {band}")
    print(f"w_ps = {boxed['w'] * 1e12:.1f}")
    print(f"w_over_tvco = {boxed['w'] * design.LOOP_NF * design.FREF:.3f}")
    print(f"skew_ps = {boxed['skew'] * 1e12:.3f}")
    print(f"np_charge_boxes = {boxed['locked_np']:.4f}")
    print(f"between_box_ni_fc = {box_measure.largest_magnitude(boxed['quiet_i']) * 1e15:.5f}")
    print(f"between_box_np_fc = {box_measure.largest_magnitude(boxed['quiet_p']) * 1e15:.5f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_spice_analysis_s = {cpu:.1f}")
    print(f"model_cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


def box_trims(knobs, trims):
    """np's net charge per box where ni nets none, at the lock point with each proportional trim code."""
    def run(trim):
        try:
            return box_figures(dict(knobs, trim=trim), name=f"lock_t{trim}")
        except (spice.SimulationError, ValueError) as error:
            return error, 0.0

    found = [run(trim) for trim in trims]
    cpu = 0.0
    for trim, (boxed, used) in zip(trims, found):
        cpu += used
        if isinstance(boxed, Exception):
            print(f"box run at trim {trim}: {boxed}")
            print(f"np_charge_boxes_t{trim} = {measure.UNLOCKED_NS:.4f}")
            continue
        print(f"box run at trim {trim}, {boxed['step'] * 1e12:g} ps maximum step: unit np {boxed['unit_p'] * 1e6:.4f} uA, "
              f"up/sink ni {boxed['ratio_i']:.4f}, np {boxed['ratio_p']:.4f}, {used:.1f} CPU s")
        print(f"np_charge_boxes_t{trim} = {boxed['locked_np']:.4f}")
    return cpu


def measure_blocks():
    """The plant at this corner and the CPU seconds of its simulations."""
    cpu = 0.0

    # ring: tuning table, supply and temperature slopes
    table, used = tuning.tuning_table()
    cpu += used
    supply_slopes, temp_slope, used = ring_figures(table)
    cpu += used

    # pumps: box run beside the operating points of nominal and seeded units, all at this corner's lock
    # point, the band and vci that the tuning gives for N.f = 14.3 with the trim that the logic applies
    trims = logic_ref.logic_trims()
    band, lock_knobs = lock_point(table, trims)
    every_vnp = [r["vnp"] for rows in table.values() for r in rows]
    vnp_points = np.linspace(min(every_vnp), max(every_vnp), 5)
    with ThreadPoolExecutor(1) as pool:
        boxing = pool.submit(box_figures, lock_knobs)
        pumps, used = pump_currents(lock_knobs, vnp_points, workers=tuning.WORKERS - 1)
        cpu += used
        boxed, used = boxing.result()
        cpu += used
    boxed["band"] = band

    # preset: loop_filter's operating point with preset asserted, at this corner's temperature first
    presets = [preset.measure()]
    presets += [preset.measure(temp) for temp in PRESET_TEMPS if temp != presets[0]["temp_c"]]
    cpu += sum(row["analysis_s"] for row in presets)
    presets = [presets[0]] + [next(row for row in presets if row["temp_c"] == temp) for temp in PRESET_TEMPS]
    plant = Plant(table, pumps, boxed, netlist_text(), trims, supply_slopes, temp_slope, presets)

    # bandwidth count at the preset voltage in every band in use, and the trims that the logic takes from it
    counts, used = bandwidth_counts(plant)
    cpu += used
    plant.calibrate_trims(counts)
    return plant, cpu


def main(args):
    if args.box_only:
        box_only(args.box_trims)
        return
    if args.jitter_only:
        jitter_only()
        return
    if args.lock_only:
        lock_only()
        return
    start = time.process_time()
    plant, cpu = measure_blocks()
    run_model(plant)
    own = time.process_time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_spice_analysis_s = {cpu:.1f}")
    print(f"model_cpu_s = {own + children.ru_utime + children.ru_stime:.1f}")


def run_model(plant):
    table = plant.table
    supply_slopes = plant.supply_slopes
    print_parameters(plant, table)

    # logic sequences, once a setting
    spur_cycles = spur.SETTLE_CYCLES + spur.RECORD_CYCLES
    spur_settings = []
    for fraction in SPUR_FRACTIONS:
        code = fraction_code(fraction)
        spur_settings += [logic_run.Setting(SPUR_N, code), logic_run.Setting(SPUR_N, code, dwa=False),
                          logic_run.Setting(SPUR_N, code, swap=False)]
    short_settings = [logic_run.Setting(*split_ratio(ratio)) for ratio in RATIOS]
    short_settings += [logic_run.Setting(int(round(f / design.FREF)), 0) for f in SUPPLY_OUTPUTS]
    logic_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    supply_cycles = int(np.ceil((supply.SETTLE + 3 / supply.FREQUENCIES[0]) * design.FREF)) + SEQUENCE_MARGIN
    # a run that starts fast counts more divider cycles than reference cycles, and a setting already
    # run for the spurs is replayed from that longer run
    requests = [(setting, spur_cycles + SEQUENCE_MARGIN) for setting in spur_settings]
    requests += [(setting, 2 * max(LOCK_CYCLES, supply_cycles)) for setting in dict.fromkeys(short_settings)
                 if setting not in spur_settings]
    sequence = sequences(requests)
    logic_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic sequences: {len(sequence)} settings under cocotb "
          f"({logic_run.simulator()}), {logic_end.ru_utime - logic_start.ru_utime:.1f} CPU s")

    # bandwidth count and the trims that the logic applies
    print_counts(plant)

    # bandwidth rows, edge by edge at the calibrated trims, and the linear part beside them
    rows = bandwidth_rows(plant, sequence, short_settings)
    for r in rows:
        print(f"model, N.f {r['ratio']:5.1f} band {r['band']} trim {r['trim']:2d} vci {r['vci']:.3f} V gamma "
              f"{r['gamma']:.3f} kp {r['kp']:.3f} ki {r['ki']:.4f}: edge by edge {r['bw'] / 1e6:6.2f} MHz, linear {r['bw_linear'] / 1e6:6.2f} "
              f"MHz and {r['pm_linear']:5.1f} deg, linear at {r['gain']:.3f} of its gain {r['pm']:5.1f} deg "
              f"and slow mode {r['slow'] * 1e9:5.1f} ns (1 / (1 + kp) = {1 / (1 + r['kp']):.3f})")
    low, high, margin = row_extremes(rows)
    say("edge by edge, least -3 dB bandwidth", low)
    print(f"bw_min_mhz = {low['bw'] / 1e6:.3f}")
    say("edge by edge, greatest -3 dB bandwidth", high)
    print(f"bw_max_mhz = {high['bw'] / 1e6:.3f}")
    say("linear part with its loop gain scaled to the edge-by-edge bandwidth, least phase margin", margin)
    print(f"pm_min_deg = {margin['pm']:.2f}")
    slowest = linear.worst_slow_mode(rows)
    say("linear part with its loop gain scaled to the edge-by-edge bandwidth, loop delay included, slowest "
        "closed-loop mode", slowest)
    print(f"slow_mode_ns = {slowest['slow'] * 1e9:.2f}")
    print(f"model, linear part as built: {min(r['bw_linear'] for r in rows) / 1e6:.3f} to "
          f"{max(r['bw_linear'] for r in rows) / 1e6:.3f} MHz, least margin {min(r['pm_linear'] for r in rows):.2f} deg")
    errors = code_errors(plant, rows)
    for band, (written, best) in errors.items():
        print(f"model, band {band}: the whole top's count wrote trim {written}, and trim {best} puts the band's "
              f"rows nearest 20 MHz (linear part at each row's fitted gain)")
    worst = max(errors, key=lambda band: abs(errors[band][0] - errors[band][1]))
    print(f"model figure, largest distance of the written trim from the centring one: band {worst}")
    print(f"count_code_error = {abs(errors[worst][0] - errors[worst][1])}")
    code, least, greatest = centring_target(plant, rows, plant.counts)
    print(f"model, bandwidth count: KP_TARGET {design.KP_TARGET:.4f} ({logic_ref.kp_code(design.KP_TARGET)} in the "
          f"register), the logic's reset holds {logic_ref.logic_kp_target():.4f}. At this corner {code} "
          f"({code / (1 << logic_ref.KP_FRACTION_BITS):.4f}) would centre the rows, {least / 1e6:.2f} to "
          f"{greatest / 1e6:.2f} MHz (linear part at each row's fitted gain)")
    print(f"kp_target = {design.KP_TARGET:.4f}")
    print(f"kp_target_centre = {code / (1 << logic_ref.KP_FRACTION_BITS):.4f}")

    # both parts on a small reference modulation, integer ratio in the loop's own band
    point = plant.search_band(SPUR_N * design.FREF)
    loop = plant.loop(point, float(SPUR_N))
    expected = linear.bandwidth(loop)
    measured = edge.bandwidth(loop, edge.constant_sequence(SPUR_N, 40000), expected)
    print(f"model, both parts at N = {SPUR_N} in band {point.band}: linear {expected / 1e6:.3f} MHz, "
          f"edge by edge {measured / 1e6:.3f} MHz")
    print(f"bw_agreement_pct = {(expected / measured - 1) * 100:.2f}")

    # pump calibration of the nominal die and every seed, then the spurs over the fractions and seeds
    print_calibrations(plant)
    seeds = seed_figures(plant, sequence, spur_settings, spur_cycles)
    print_seeds(seeds)
    print_swap(skew_figures(plant, sequence, spur_settings, spur_cycles), seeds)
    print_loop_ripple(plant, sequence)
    jitter_estimate(plant, seeds)

    # supply ripple
    supplies = []
    for f in SUPPLY_OUTPUTS:
        point = plant.search_band(f)
        loop = plant.loop(point, f / design.FREF, supply_k=supply_slopes[f])
        pp, where = supply.worst_tie_pp(loop, sequence[logic_run.Setting(int(round(f / design.FREF)), 0)])
        supplies.append((pp, where, f))
        print(f"model, edge by edge: {f / 1e9:g} GHz, band {point.band}, {supply_slopes[f] / 1e9:.3f} GHz/V: "
              f"{pp * 1e12:.2f} ps peak to peak at {where / 1e6:.2f} MHz")
    pp, where, f = max(supplies)
    print(f"model figure, edge by edge: 2 mV supply sine, worst of 30 frequencies, at {f / 1e9:g} GHz")
    print(f"supply_pp_ps = {pp * 1e12:.2f}")

    # preset voltage, at this corner's temperature and at both ends
    for index, row in enumerate(plant.presets):
        offset = (row["vpre_v"] - row["window_mid_v"]) * 1e3
        if index == 0 or row is not plant.presets[0]:
            print(f"model, preset at {row['temp_c']:g} C (loop_filter operating point, transistors): vpre "
                  f"{row['vpre_v']:.4f} V against the window's middle {row['window_mid_v']:.4f} V "
                  f"({row['low_v']:.4f} to {row['high_v']:.4f} V), {offset:+.2f} mV")
        tag = "" if index == 0 else f"_{row['temp_c']:g}c"
        print(f"vpre{tag}_v = {row['vpre_v']:.4f}")
        print(f"vpre_mid_offset{tag}_mv = {offset:.2f}")

    lock_figures(plant, sequence, short_settings)

    # W against the VCO period at the box point and over every loop built above
    ratios = list(plant.widths.values())
    print(f"model, W from the box run ({plant.boxed['w'] * 1e12:.1f} ps at {design.LOOP_NF * design.FREF / 1e9:.3f} GHz) "
          f"times the box point's isum ({plant.isum_box * 1e6:.2f} uA) over each point's, at {len(ratios)} points")
    print(f"w_over_tvco = {plant.boxed['w'] * design.LOOP_NF * design.FREF:.3f}")
    print(f"w_over_tvco_min = {min(ratios):.3f}")
    print(f"w_over_tvco_max = {max(ratios):.3f}")


def preset_start(plant, point, ratio):
    """The preset tap that the logic picks from the band's 64-cycle count at the middle tap, the ring's
    frequency at that tap, and vci's distance from its locked value there."""
    rows = plant.table[point.band]
    vci, freq = [r["vci"] for r in rows], [r["f"] for r in rows]
    row = plant.presets[0]
    integer, fraction = split_ratio(ratio)
    count = int(np.floor(np.interp(row["vpre_v"], vci, freq) * logic_ref.LONG_WINDOW
                         / (logic_ref.COUNT_RATIO * design.FREF)))
    tap = logic_ref.preset_tap(count, integer, fraction)
    f_pre = float(np.interp(preset.tap_voltage(row, tap), vci, freq))
    return tap, f_pre, (f_pre - ratio * design.FREF) / point.kvco


def lock_figures(plant, sequence, settings):
    """Lock from reset: the logic's start-up sequence, then the edge-by-edge settling from the preset tap that
    the logic picks, worst over the ratios and start errors."""
    settles = []
    for ratio, setting in zip(RATIOS, settings):
        target = ratio * design.FREF
        point = plant.search_band(target)
        loop = plant.loop(point, ratio)
        tap, f_pre, v_start = preset_start(plant, point, ratio)
        settle = lock.settle_from_release(loop, sequence[setting], LOCK_CYCLES, LOCK_START_ERRORS, v_start)
        settles.append((settle, ratio, point.band))
        print(f"model, edge by edge: N.f {ratio} band {point.band} trim {plant.trims[point.band]}, preset tap {tap} "
              f"{(f_pre / target - 1) * 100:+.2f}% from the target: settles {settle * 1e9:.1f} ns after release")
    settle, ratio, band = max(settles)
    cycles = logic_ref.release_cycles()
    total = lock.lock_time(settle, design.FREF, cycles)
    print(f"model figure: release of hold and preset {cycles} reference cycles after reset (the logic's start-up "
          f"sequence: bias wait, band search with the pump calibration beside it, bandwidth count, the preset "
          f"tap's wait), then the edge-by-edge settling to 20 ps at the calibrated trim, worst at N.f = {ratio} "
          f"in band {band}")
    print(f"lock_us = {min(total * 1e6, 1e6):.4f}")
    return total


def lock_only():
    """The blocks, then lock from reset alone."""
    start = time.process_time()
    plant, cpu = measure_blocks()
    settings = [logic_run.Setting(*split_ratio(ratio)) for ratio in RATIOS]
    lock_figures(plant, sequences([(setting, 2 * LOCK_CYCLES) for setting in settings]), settings)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_spice_cpu_s = {cpu:.1f}")
    print(f"model_cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


def print_counts(plant):
    """The bandwidth count of every counted band and the trim that the logic takes from it."""
    vpre = plant.presets[0]["vpre_v"]
    for band, c in sorted(plant.counts.items()):
        top = c["top"]
        print(f"transistors, bandwidth count on the whole top in band {band} at the middle tap (vci "
              f"{top['low']['vci']:.4f} V, model {vpre:.4f}), trim {plant.table_trims[band]}, pump codes "
              f"{count_deck.PUMP_CODES[0]}: {c['f0'] / 1e9:.4f} and {c['f1'] / 1e9:.4f} GHz, isum "
              f"{c['isum0'] * 1e6:.2f} and {c['isum1'] * 1e6:.2f} uA (model's kick {c['isum1_model'] * 1e6:.2f}, "
              f"up current {c['up'] * 1e6:.2f} uA), vnp {top['low']['vnp']:.4f} and {top['high']['vnp']:.4f} V, "
              f"frequency moved {top['low']['drift'] * 100:+.3f}% and {top['high']['drift'] * 100:+.3f}% within "
              f"the windows, {top['reruns']} runs made again with np held, divider ratios in the kick window "
              f"{top['high']['ratios'] or 'none seen'}; n0 {c['n0']} n1 {c['n1']} d {c['d']}, d/n0 "
              f"{c['d'] / c['n0']:.4f}: trim {c['trim']}" + (" (bwcal_fail)" if c["failed"] else ""))
        wrong = [r for r in top["low"]["ratios"] + top["high"]["ratios"] if r != logic_ref.KICK_RATIO]
        if wrong:
            raise ValueError(f"band {band}: the divider divided by {wrong} during the count, not "
                             f"{logic_ref.KICK_RATIO}")
    print("model figure: bands whose bandwidth count fails and leaves trim 8")
    print(f"bwcal_failures = {sum(c['failed'] for c in plant.counts.values())}")


def say(what, row):
    print(f"model figure, {what}: N.f {row['ratio']} in band {row['band']} at trim {row['trim']}")


def print_parameters(plant, table):
    print(f"model parameters at {tuning.CORNER.name} (block simulations of this run):")
    print(f"  Cp {plant.cp * 1e12:.3f} pF, Ci {plant.ci * 1e12:.3f} pF, trim table {plant.table_trims} after reset, "
          f"{plant.trims} after the bandwidth count")
    boxed = plant.boxed
    knobs = boxed["point"]
    print(f"  box and operating points at the lock point of N.f = {design.LOOP_NF}: band {boxed['band']}, "
          f"vci {knobs['vci']:.4f} V, vnp {knobs['vnp']:.4f} V, trim {knobs['trim']}")
    print(f"  box: W {boxed['w'] * 1e12:.1f} ps, unit ni {boxed['unit_i'] * 1e6:.4f} uA, unit np "
          f"{boxed['unit_p'] * 1e6:.4f} uA, up/sink ni {boxed['ratio_i']:.4f}, np {boxed['ratio_p']:.4f}, "
          f"np charge where ni nets none {boxed['locked_np']:.4f} unit boxes")
    print("  box charge per k on ni: " + " ".join(f"{q:.4f}" for q in boxed["charges_i"]))
    print("  box charge per k on np: " + " ".join(f"{q:.4f}" for q in boxed["charges_p"]))
    seeds_i = np.array([s["units_i"] / s["units_i"].mean() for s in plant.pumps["seeds"]])
    seeds_p = np.array([s["units_p"] / s["units_p"].mean() for s in plant.pumps["seeds"]])
    print(f"  unit sink sigma over 30 seeds: ni {seeds_i.std() * 100:.2f}%, np {seeds_p.std() * 100:.2f}%")
    for pump in ("i", "p"):
        ratios = [s[f"up_{pump}"] / s[f"units_{pump}"].sum() for s in plant.pumps["seeds"]]
        print(f"  operating-point up-to-sink ratio on n{pump} over 30 seeds: {min(ratios):.3f} to {max(ratios):.3f}")
    for node in REPLICA_NODES:
        volts = [s[node] for s in plant.pumps["seeds"]]
        print(f"  replica node {node} over 30 seeds: {min(volts):.3f} to {max(volts):.3f} V "
              f"(nominal {plant.seed_nominal[node]:.3f} V)")
    print(f"  transient over operating-point unit: ni {plant.transient_i:.4f}, np {plant.transient_p:.4f}")
    for f, slope in plant.supply_slopes.items():
        print(f"  supply slope at {f / 1e9:g} GHz: {slope / 1e9:.4f} GHz/V")
    print(f"  temperature slope at {design.LOOP_NF * design.FREF / 1e9:.3f} GHz: {plant.temp_slope / 1e6:.3f} MHz/K")
    print(f"  box run at a {boxed['step'] * 1e12:g} ps maximum step" + (", with the tighter charge tolerance"
                                                                      if boxed["retried"] else "")
          + ("" if boxed["step"] == box_deck.STEP else f", after the {box_deck.STEP * 1e12:g} ps runs stopped"))
    print(f"w_ps = {boxed['w'] * 1e12:.1f}")
    print(f"skew_ps = {boxed['skew'] * 1e12:.3f}")
    print(f"np_charge_boxes = {boxed['locked_np']:.4f}")
    print("  charge between boxes, fC a reference cycle, positive into the node, after each box but the last: "
          f"ni {' '.join(f'{q * 1e15:.5f}' for q in boxed['quiet_i'])}, "
          f"np {' '.join(f'{q * 1e15:.5f}' for q in boxed['quiet_p'])}")
    print(f"model figures, box run: charge between two boxes, from {box_deck.QUIET_AFTER * 1e12:.0f} ps after the "
          f"up pulse to {box_deck.QUIET_BEFORE * 1e12:.0f} ps before the next box, with the current at the end "
          "counted for the rest of a reference cycle, largest of the windows")
    print(f"between_box_ni_fc = {box_measure.largest_magnitude(boxed['quiet_i']) * 1e15:.5f}")
    print(f"between_box_np_fc = {box_measure.largest_magnitude(boxed['quiet_p']) * 1e15:.5f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--box-only", action="store_true", help="the tuning table and the box run at the lock point")
    parser.add_argument("--box-trims", type=int, nargs="*", default=(),
                        help="with --box-only, box runs at these proportional trim codes instead")
    parser.add_argument("--jitter-only", action="store_true", help="the blocks, then the jitter estimate alone")
    parser.add_argument("--lock-only", action="store_true", help="the blocks, then lock from reset alone")
    try:
        main(parser.parse_args())
    except (spice.SimulationError, ValueError, logic_run.LogicError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        # a run that stops has still spent its time, and the cpu table counts it
        print(f"model_cpu_s = {spice.process_cpu_s():.1f}")
        sys.exit(1)
