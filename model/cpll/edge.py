"""Edge-by-edge loop: the ring phase is advanced exactly between PFD/DAC events.

Between two events the pump currents ii (into Ci) and ip (into the summing node) are constant, so

    vci(s) = v0 + ii s / Ci
    tau dx/ds = ip + gm vci(s) - x          (x: summing-node current, tau = Cp / gm_diode)
    f(s) = fc + kicco x(s) + disturbance

and the ring phase, in VCO cycles, is the closed-form integral of f.
"""
import math
import os

import numpy as np

from . import measure
from .corners import ROOT

# compiled loops are cached under build/, away from the sources; a missing cache costs only the compile
os.environ.setdefault("NUMBA_CACHE_DIR", str(ROOT / "build" / "numba"))
from numba import njit  # noqa: E402

UNITS = 32
NO_EVENT = np.inf


@njit(cache=True)
def advance(s, v0, x0, phase0, ii, ip, fc, kicco, gm, tau, ci):
    a = ip + gm * v0
    b = gm * ii / ci
    rest = x0 - a + b * tau
    decay = -math.expm1(-s / tau)
    x = a + b * (s - tau) + rest * (1.0 - decay)
    phase = phase0 + fc * s + kicco * (a * s + b * (0.5 * s * s - tau * s) + rest * tau * decay)
    return v0 + ii * s / ci, x, phase


@njit(cache=True)
def disturbance(t, supply_k, supply_amp, supply_omega, temp_k, temp_rate):
    """Phase (cycles) and frequency added by supply ripple and a temperature ramp from t = 0."""
    phase = 0.5 * temp_k * temp_rate * t * t
    freq = temp_k * temp_rate * t
    if supply_amp != 0.0:
        phase += supply_k * supply_amp * (1.0 - math.cos(supply_omega * t)) / supply_omega
        freq += supply_k * supply_amp * math.sin(supply_omega * t)
    return phase, freq


@njit(cache=True)
def crossing(t, smax, target, v0, x0, phase0, ii, ip, fc, kicco, gm, tau, ci, dist):
    """Time from t at which the total phase reaches target, inside [0, smax]; Newton inside a bracket."""
    low, high = 0.0, smax
    p0, _ = disturbance(t, dist[0], dist[1], dist[2], dist[3], dist[4])
    _, _, q = advance(smax, v0, x0, phase0, ii, ip, fc, kicco, gm, tau, ci)
    p1, _ = disturbance(t + smax, dist[0], dist[1], dist[2], dist[3], dist[4])
    f_low = phase0 + p0 - target
    f_high = q + p1 - target
    s = smax * (-f_low) / (f_high - f_low) if f_high > f_low else 0.5 * smax
    for _ in range(80):
        _, x, q = advance(s, v0, x0, phase0, ii, ip, fc, kicco, gm, tau, ci)
        p, df = disturbance(t + s, dist[0], dist[1], dist[2], dist[3], dist[4])
        error = q + p - target
        if error < 0.0:
            low = s
        else:
            high = s
        slope = fc + kicco * x + df
        step = error / slope if slope > 0.0 else 0.0
        following = s - step
        if not low < following < high:
            following = 0.5 * (low + high)
        if abs(following - s) < 1e-18 or high - low < 1e-18:
            return following
        s = following
    return s


@njit(cache=True)
def simulate(cycles, samples, fref, fc, kicco, gm, tau, ci,
             up_i, up_p, units_i, units_p, width, delay_a, delay_b, charge_i, charge_p,
             counts, sel, swap, first_ref, phase_start, v_start, x_start,
             ref_amp, ref_freq, dist, ref_step, step_at):
    """Run cycles reference periods; the total phase at samples points a period, the box records
    (reference edge, Div1 edge, units) and the number of divider edges used.

    The box of divider edge m uses sel[m] and swap[m], and counts[m] VCO periods lead to edge m + 1.
    Div0 is the VCO edge that ends the count and Div1 the next one, each through its retiming flop
    (delay_a for flop a, delay_b for flop b; swap = 1 makes flop b the Div0 flop). Reference edges from
    number step_at on come ref_step later."""
    tref = 1.0 / fref
    total = cycles * samples
    phase_out = np.empty(total)
    box_ref = np.full(cycles + 8, np.nan)
    box_div1 = np.full(cycles + 8, np.nan)
    box_units = np.zeros(cycles + 8, dtype=np.int64)

    t = 0.0
    v, x, phase = v_start, x_start, phase_start
    sum_i = 0.0
    sum_p = 0.0
    for j in range(UNITS):
        sum_i += units_i[j]
        sum_p += units_p[j]

    # pfd state
    up = False
    dn0 = False
    dn1 = False
    up_time = 0.0
    dn1_time = 0.0
    reset_time = NO_EVENT
    selected_i = 0.0
    selected_p = 0.0
    box_k = 0
    box_index = -1
    boxes = 0

    # divider state
    edge = 0
    count = 0.0
    stage = 0
    div0_time = NO_EVENT
    div1_time = NO_EVENT
    div0_edge = 0
    div1_edge = 0
    dropped = -1

    ref_index = 0
    next_ref = first_ref + ref_amp * math.sin(2.0 * math.pi * ref_freq * first_ref)
    if step_at <= 0:
        next_ref += ref_step
    sample = 0

    while sample < total:
        ii = (up_i if up else 0.0) - (selected_i if dn0 else 0.0) - ((sum_i - selected_i) if dn1 else 0.0)
        ip = (up_p if up else 0.0) - (selected_p if dn0 else 0.0) - ((sum_p - selected_p) if dn1 else 0.0)

        next_sample = sample * tref / samples
        known = min(next_ref, reset_time, next_sample, div0_time, div1_time)
        smax = known - t
        if smax < 0.0:
            smax = 0.0

        # divider crossing inside this span
        target = count + stage
        if edge < counts.shape[0]:
            _, _, q1 = advance(smax, v, x, phase, ii, ip, fc, kicco, gm, tau, ci)
            p1, _ = disturbance(t + smax, dist[0], dist[1], dist[2], dist[3], dist[4])
            if q1 + p1 >= target:
                s = crossing(t, smax, target, v, x, phase, ii, ip, fc, kicco, gm, tau, ci, dist)
                v, x, phase = advance(s, v, x, phase, ii, ip, fc, kicco, gm, tau, ci)
                t += s
                flop_b = swap[edge] == 1
                if stage == 0:
                    div0_time = t + (delay_b if flop_b else delay_a)
                    div0_edge = edge
                    stage = 1
                else:
                    div1_time = t + (delay_a if flop_b else delay_b)
                    div1_edge = edge
                    count += counts[edge]
                    edge += 1
                    stage = 0
                continue
        else:
            break

        v, x, phase = advance(smax, v, x, phase, ii, ip, fc, kicco, gm, tau, ci)
        t = known

        if next_sample <= t:
            p, _ = disturbance(t, dist[0], dist[1], dist[2], dist[3], dist[4])
            phase_out[sample] = phase + p
            sample += 1
        elif reset_time <= t:
            up = False
            dn0 = False
            dn1 = False
            reset_time = NO_EVENT
            if box_index < box_ref.shape[0]:
                box_ref[box_index] = up_time
                box_div1[box_index] = dn1_time
            v += charge_i[box_k] / ci
            x += charge_p[box_k] / tau
        elif div0_time <= t:
            div0_time = NO_EVENT
            if dn0 or dn1:
                # a box still open drops the edges of the next divider cycle, as the tri-state PFD does
                dropped = div0_edge
            else:
                dn0 = True
                word = sel[div0_edge]
                box_k = 0
                selected_i = 0.0
                selected_p = 0.0
                for j in range(UNITS):
                    if (word >> np.uint64(j)) & np.uint64(1):
                        selected_i += units_i[j]
                        selected_p += units_p[j]
                        box_k += 1
                box_index = boxes
                boxes += 1
                if box_index < box_units.shape[0]:
                    box_units[box_index] = box_k
        elif div1_time <= t:
            div1_time = NO_EVENT
            if div1_edge != dropped and dn0 and not dn1:
                dn1 = True
                dn1_time = t
                if up:
                    reset_time = max(up_time + width, t)
        elif next_ref <= t:
            if not up:
                up = True
                up_time = t
                if dn1:
                    reset_time = max(t + width, dn1_time)
            ref_index += 1
            moment = first_ref + ref_index * tref
            next_ref = moment + ref_amp * math.sin(2.0 * math.pi * ref_freq * moment)
            if ref_index >= step_at:
                next_ref += ref_step
    return phase_out, box_ref, box_div1, box_units, edge


class SequenceError(ValueError):
    pass


def constant_sequence(integer, length):
    """Integer division with no units selected and no swapping."""
    return dict(ratio=np.full(length, integer, dtype=np.int64), sel=np.zeros(length, dtype=np.uint64),
                swap=np.zeros(length, dtype=np.int64))


def static_lag(loop):
    """Div1 lag behind the reference at which the integral path's box nets no charge with no unit selected."""
    return loop.width * (1 - loop.up_i / loop.sink_i)


def run(loop, sequence, cycles, samples=8, start_error=0.0, ref_amp=0.0, ref_freq=0.0,
        supply_amp=0.0, supply_freq=1.0, temp_rate=0.0, v_start=0.0, ref_step=0.0, step_at=0):
    """The loop over cycles reference periods from the static lag plus start_error (s).

    Returns the sample times, the total ring phase there (cycles), and the box records. v_start is vci's
    distance from its locked value. Reference edges from number step_at on (the first is 0) come ref_step
    (s) later."""
    if cycles < 1 or samples < 1:
        raise ValueError("cycles and samples must be positive")
    counts = np.ascontiguousarray(sequence["ratio"], dtype=np.int64)
    sel = np.ascontiguousarray(sequence["sel"], dtype=np.uint64)
    swap = np.ascontiguousarray(sequence["swap"], dtype=np.int64)
    if not counts.size == sel.size == swap.size or np.any(counts < 2):
        raise SequenceError("the sequence's ratio, sel and swap differ in length or hold a bad ratio")
    tref = 1 / loop.fref
    first_ref = 0.625 * tref
    delay_a, delay_b = (0.0, loop.skew) if loop.skew >= 0 else (-loop.skew, 0.0)
    lead = static_lag(loop) + start_error - (delay_a + delay_b) / 2
    phase_start = 1 - loop.fout * (first_ref + lead)
    if phase_start >= 0:
        raise ValueError("the start error puts the first divider edge before the run")
    dist = np.array([loop.supply_k, supply_amp, 2 * np.pi * supply_freq, loop.temp_k, temp_rate])
    phase, box_ref, box_div1, box_units, used = simulate(
        int(cycles), int(samples), loop.fref, loop.fout, loop.kicco, loop.gm, loop.tau, loop.ci,
        loop.up_i, loop.up_p, loop.units_i, loop.units_p, loop.width, delay_a, delay_b,
        loop.charge_i, loop.charge_p, counts, sel, swap, first_ref, phase_start, v_start,
        loop.gm * v_start, ref_amp, ref_freq, dist, float(ref_step), int(step_at))
    if used >= counts.size:
        raise SequenceError(f"the run used all {counts.size} divider cycles of the sequence")
    times = np.arange(cycles * samples) * tref / samples
    return dict(t=times, phase=phase, first_ref=first_ref, box_ref=box_ref, box_div1=box_div1, box_units=box_units)


def boxes_past_width(result, width, after=0.0):
    """Boxes from after on whose Div1 edge came later than their reference edge plus W, so that the
    reset waited for Div1 and the up pulse outgrew W."""
    width = measure._number("width", width)
    ref = np.asarray(result["box_ref"], dtype=float)
    div1 = np.asarray(result["box_div1"], dtype=float)
    if ref.shape != div1.shape:
        raise ValueError("the box records differ in length")
    done = np.isfinite(ref) & np.isfinite(div1) & (ref >= after)
    if not np.any(done):
        raise ValueError("no box closed in the span")
    return int(np.count_nonzero(div1[done] - ref[done] > width))


def tie(result, fout):
    """Output time-interval error at the sample times (s), positive where the output is late."""
    return -(result["phase"] - fout * result["t"]) / fout


def tone(t, y, freq):
    """Complex amplitude of the tone at freq in y, by least squares over the span."""
    t = measure._series("t", t, 3)
    y = measure._series("y", y, 3)
    basis = np.column_stack([np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t), np.ones_like(t), t])
    coef = np.linalg.lstsq(basis, y, rcond=None)[0]
    return complex(coef[0], -coef[1])


def ref_response(loop, sequence, freq, amplitude=2e-12, settle=400, periods=6, samples=8):
    """|H| of a small sinusoidal reference phase modulation at freq: the output TIE's tone over the reference's.

    The same run without the modulation is taken off first, so that the fractional pattern, whose tones
    can lie near freq, drops out of the fit."""
    tref = 1 / loop.fref
    span = max(periods / freq, 64 * tref)
    cycles = settle + int(np.ceil(span / tref))
    result = run(loop, sequence, cycles, samples=samples, ref_amp=amplitude, ref_freq=freq)
    quiet = run(loop, sequence, cycles, samples=samples)
    # the modulation runs on the reference's own time axis, which starts at its first edge
    keep = np.arange(cycles * samples) >= settle * samples
    t = result["t"][keep] - result["first_ref"]
    error = (tie(result, loop.fout) - tie(quiet, loop.fout))[keep]
    return abs(tone(t, error, freq)) / amplitude


def bandwidth(loop, sequence, guess, tolerance=0.002, amplitude=2e-12):
    """-3 dB frequency of the reference phase response, searched upward from below the peak."""
    low, high = guess / 4, guess * 4
    if ref_response(loop, sequence, low, amplitude) ** 2 < 0.5 or \
            ref_response(loop, sequence, high, amplitude) ** 2 > 0.5:
        raise ValueError("the -3 dB point is not bracketed within a factor of 4 of the guess")
    while high / low - 1 > tolerance:
        middle = np.sqrt(low * high)
        if ref_response(loop, sequence, middle, amplitude) ** 2 >= 0.5:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))
