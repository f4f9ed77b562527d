import numpy as np

from cpll import box_measure, corners, design, measure, spice

UNITS = 32
FVCO = 3.575e9
TVCO = 1 / FVCO
PERIODS = 8
KSTEP = 8
START = 1e-9
RATIO_LEAD = 300e-12
UP_SETTLE = 150e-12
UP_GUARD = 30e-12
# at 4 ps one cycle's charge moved by up to 0.7 of an integral unit box between points 0.1 mv apart, and
# the per-code charge bowed by 0.95 unit boxes; at 2 ps it is flat to 0.05 (doc/failures.rst)
STEP = 2e-12
# a run stops on a NaN now and then, at any step and by chance (at ff the 2 ps runs stopped at 2.1 ns, a
# 4 ps run at 9.5 ns and a 3 ps run went through), so the steps after STEP are tried in turn
FALLBACK_STEPS = (3e-12, 4e-12)
BOX_OP_SETTING = ("option gminfactor=10",)
QUIET_AFTER = 100e-12
QUIET_BEFORE = 20e-12
# the end current is the mean over one VCO period, over which the retiming clock's coupling nets out
QUIET_TAIL = TVCO
RETRY_CHGTOL = 3e-18
# (vci, vnp) in band 2 from the ring's tuning at tt, with lock at N.f = 14.3 as the loop bench runs it
BAND = 2
POINTS = {"bottom": (0.15, 0.246), "lock": (0.2775, 0.259), "top": (0.40, 0.270)}
CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PROBES = "i(vni) i(vnp) i(vdd) v(upb) v(div1) v(x1.div0) v(ref)"


def schedule(kstep, hold=True):
    """Roles and k of the cycles in benches/box.sp: ratio, settle, unit, k = 0 to 32 by kstep, hold.

    Without hold the run stops where the hold cycle would start, which leaves the earlier cycles as
    they were."""
    cycles = [dict(role="ratio", k=-3 * kstep), dict(role="settle", k=-2 * kstep), dict(role="unit", k=-kstep)]
    cycles += [dict(role="box", k=k) for k in range(0, UNITS + 1, kstep)]
    if hold:
        cycles.append(dict(role="hold", k=UNITS + kstep))
    return cycles


def ratio_shift(kstep):
    """Shift of ref in the ratio cycle, so that ref leads Div1 by RATIO_LEAD whatever its k."""
    return RATIO_LEAD - schedule(kstep)[0]["k"] * TVCO / UNITS


def cycle_start(n):
    return START + n * PERIODS * TVCO


def simulate(name, point, step, kstep, trim, retry=False, hold=True):
    if UNITS % kstep:
        raise ValueError(f"kstep {kstep} does not divide {UNITS}")
    cycles = schedule(kstep, hold)
    tstop = cycle_start(len(cycles))
    folder = spice.workdir(f"box_{name}")
    cells = spice.stdcells(CELLS, folder, schematic=True)
    vci, vnp = point
    # hold rises where the hold cycle starts, so that the comparators' power-up charge stays out of the
    # last box, and never within a run without the hold cycle
    hold_at = cycle_start(len(cycles) - 1) if hold else tstop + 1e-9
    params = dict(vci=vci, vnp=vnp, trim=trim, fvco=FVCO, periods=PERIODS, kstep=kstep, start=START,
                  shift=ratio_shift(kstep), holdat=hold_at)
    control = f"option chgtol={RETRY_CHGTOL}\n" if retry else ""
    # only the probes are kept, which spares about 4% of the run's CPU and leaves its table unchanged
    control += f"save {PROBES}\ntran 1p {tstop:.9e} 0 {step:.3e}\nwrdata box.txt {PROBES}\n"
    text = spice.bench_deck("box", ["pfd_dac", "loop_filter"], control, params, includes=[cells])
    # from the other settings' operating points the run at ff stopped on a NaN in its first cycles
    text = spice.with_op_setting(text, BOX_OP_SETTING)
    return cycles, spice.run("box", text, folder, ["box.txt"], tstop=tstop)


def analyse(cycles, result):
    table = result.data["box.txt"]
    # ngspice repeats a time point at a breakpoint
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    data = {key: values[keep] for key, values in table.items()}
    t = data["time"]
    vdd = corners.current().vdd
    bounds = [cycle_start(n) for n in range(len(cycles))] + [t[-1]]
    roles = np.array([c["role"] for c in cycles])
    box = np.flatnonzero(roles == "box")
    ratio = int(np.flatnonzero(roles == "ratio")[0])
    unit_cycle = int(np.flatnonzero(roles == "unit")[0])
    hold = np.flatnonzero(roles == "hold")

    # ref rises after Div1 in the unit cycle, so every sink runs kstep/32 of a period longer than at k = 0
    step = (cycles[box[0]]["k"] - cycles[unit_cycle]["k"]) * TVCO / UNITS
    ref_rise = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    up_start = ref_rise[(ref_rise > bounds[ratio]) & (ref_rise < bounds[ratio + 1])][0]
    out = {"analysis_s": result.analysis_s, "k": np.array([cycles[n]["k"] for n in box])}
    for pump, vector in (("ni", "i(vni)"), ("np", "i(vnp)")):
        charges = box_measure.cycle_charges(t, data[vector], bounds)
        unit = box_measure.unit_current(charges[box[0]], charges[unit_cycle], step, UNITS)
        box_charge = unit * TVCO

        # up current alone, after the up switch settles and before Div1
        window = RATIO_LEAD - UP_SETTLE - UP_GUARD
        up = measure.charge(t, data[vector], up_start + UP_SETTLE, up_start + UP_SETTLE + window) / window

        out[pump] = dict(unit=unit, charges=charges[box] / box_charge,
                         spread=box_measure.spread(charges[box], box_charge), ratio=up / (UNITS * unit))
        if hold.size:
            out[pump]["hold"] = charges[hold[0]] / box_charge

    # up pulse width in the box cycles
    starts, widths = box_measure.low_pulses(t, data["v(upb)"], vdd / 2)
    in_box = (starts >= bounds[box[0]]) & (starts < bounds[box[-1] + 1])
    if np.count_nonzero(in_box) != box.size:
        raise spice.SimulationError(f"{np.count_nonzero(in_box)} up pulses in {box.size} box cycles")
    out["w"] = float(np.mean(widths[in_box]))
    out["power"] = measure.average_power_mw(t, -data["i(vdd)"], vdd, bounds[box[0]], bounds[box[-1] + 1])

    # exactly one Div0 edge per cycle, hold included where it is run
    div0 = measure.crossings(t, data["v(x1.div0)"], vdd / 2, "rise")
    out["div0_edges"] = np.histogram(div0, bins=bounds)[0]

    # between boxes, from the end of each up pulse to the next box's first edge (ref or Div0), each
    # end guarded for the switch edges. a reference cycle is longer than the bench's, and the current
    # at the end of the window is counted for the rest of it, which overstates a current that decays
    ends, begins = [], []
    for n in range(len(cycles) - 1):
        if cycles[n]["role"] not in ("unit", "box") or cycles[n + 1]["role"] != "box":
            continue
        rise = (starts + widths)[(starts >= bounds[n]) & (starts < bounds[n + 1])]
        following = [e[(e > bounds[n + 1]) & (e < bounds[n + 2])] for e in (ref_rise, div0)]
        if rise.size != 1 or not all(e.size for e in following):
            raise spice.SimulationError(f"cycle {n}: no up pulse end or no edge of the next box")
        ends.append(rise[0] + QUIET_AFTER)
        begins.append(min(e[0] for e in following) - QUIET_BEFORE)
    extra = 1 / design.FREF - PERIODS * TVCO
    for pump, vector in (("ni", "i(vni)"), ("np", "i(vnp)")):
        out[pump]["quiet"] = box_measure.quiet_charge(t, data[vector], ends, begins, extra, QUIET_TAIL)
    return out


def run_point(name, step, kstep, trim, hold=True, point=None):
    """One (vci, vnp) point, POINTS[name] unless given. A run that stops on a NaN is run once more
    with a tighter charge tolerance, and where that stops too, at each of FALLBACK_STEPS above step. The
    last item returned is (step, tighter tolerance) of the run that went through."""
    point = POINTS[name] if point is None else point
    attempts = [(step, False), (step, True)] + [(fallback, False) for fallback in FALLBACK_STEPS if fallback > step]
    spent = 0.0
    for index, (used, retry) in enumerate(attempts):
        try:
            cycles, result = simulate(name, point, used, kstep, trim, retry, hold)
            return name, cycles, result, spent + result.analysis_s, (used, retry)
        except spice.SimulationError as error:
            # a run that ngspice left without its log or its time adds none
            log = spice.workdir(f"box_{name}") / "box.log"
            spent += spice.analysis_s(log, 0.0) if log.exists() else 0.0
            if index == len(attempts) - 1 or "timestep too small" not in str(error).lower():
                return name, None, error, spent, (used, retry)
