"""The pump ratio calibration on transistors: the comparator's offset from its transient, the logic's
successive approximation over operating points, and the residual ratio at the code that it finds."""
import math
import re

import numpy as np

from . import measure

LEGS = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89)
SPAN = sum(LEGS)
# codes that the calibration finds on nominal devices at tt, the decks' defaults
NOMINAL = {"i": 512, "p": 513}
PUMPS = ("i", "p")


class CalibrationError(ValueError):
    pass


def weight(code):
    """LSBs that a pump trim code adds, one leg a bit."""
    code = int(code)
    if not 0 <= code < 1 << len(LEGS):
        raise CalibrationError(f"pump trim code {code} is outside 0 to {(1 << len(LEGS)) - 1}")
    return sum(leg for bit, leg in enumerate(LEGS) if code >> bit & 1)


def neighbour(code, step):
    """The code of weight(code) + step nearest to code in bits, the lower of a tie, or None beyond the span."""
    goal = weight(code) + int(step)
    found = [other for other in range(1 << len(LEGS)) if weight(other) == goal]
    if not found:
        return None
    return min(found, key=lambda other: (bin(other ^ code).count("1"), other))


def search(decide):
    """The logic's successive approximation on both pumps at once: from code 0, each leg from the top is set,
    and cleared again in each pump whose comparator decide(codes) reads the up current above the sinks'.
    Returns the codes and the steps as (bit, codes tried, decisions)."""
    codes = {pump: 0 for pump in PUMPS}
    steps = []
    for bit in reversed(range(len(LEGS))):
        trial = {pump: code | 1 << bit for pump, code in codes.items()}
        above = decide(trial)
        if sorted(above) != sorted(PUMPS):
            raise CalibrationError(f"a decision for {sorted(above)}, not for every pump")
        codes = {pump: trial[pump] & ~(1 << bit) if above[pump] else trial[pump] for pump in PUMPS}
        steps.append((bit, trial, dict(above)))
    return codes, steps


# comparator

def ramp_trips(t, vin, vout, level, segments):
    """(input, direction) where vout crosses level, one list a segment. segments are (start, stop, slope sign)
    of a piecewise linear input; direction is +1 where vout rises."""
    t, vin = measure._waveform(t, vin, "vin")
    vout = measure._series("vout", vout, 2)
    if vout.size != t.size:
        raise CalibrationError(f"t has {t.size} points and vout has {vout.size}")
    found = []
    for start, stop, _ in segments:
        trips = [(float(np.interp(edge, t, vin)), sign)
                 for edge_kind, sign in (("rise", 1), ("fall", -1))
                 for edge in measure.crossings(t, vout, level, edge_kind) if start <= edge < stop]
        found.append(sorted(trips))
    return found


def comparator(t, vin, vout, level, segments):
    """(offset, polarity) of a comparator whose input ramps up, down through zero and up again.

    polarity is +1 where the output rises as the input rises. The offset is the mean of the input at the
    last trip of a rising and of a falling ramp, which cancels a delay that is the same both ways."""
    trips = ramp_trips(t, vin, vout, level, segments)
    directions = {slope * sign for (_, _, slope), segment in zip(segments, trips) for _, sign in segment}
    if len(directions) != 1:
        raise CalibrationError("the comparator output does not switch, or switches both ways against the input")
    polarity = directions.pop()
    rising = [segment[-1][0] for segment, (_, _, slope) in zip(trips, segments) if slope > 0 and segment]
    falling = [segment[-1][0] for segment, (_, _, slope) in zip(trips, segments) if slope < 0 and segment]
    if not rising or not falling:
        raise CalibrationError("no trip on a rising or on a falling ramp")
    return (rising[-1] + falling[-1]) / 2, polarity


# operating points

# terms of a pump's current that the calibration deck prints after an op: its up current through the up
# switch, the sinks' current and the half-LSB leg's. The up switch carries the up current alone, whatever
# the series switch carries while the pump node is held off its loop node
TERMS = ("up", "sinks", "half")


def point_lines(label):
    """ngspice lines that print, after an op, each pump's terms and its replica node."""
    lines = []
    for pump in PUMPS:
        lines += [f"let up{pump} = @n.x2.nnsw{pump}[ids] * @n.x2.nnsw{pump}[m]", f"let sinks{pump} = -i(vs{pump})",
                  f"let half{pump} = @n.x2.nnhf{pump}[ids] * @n.x2.nnhf{pump}[m]",
                  f"let node{pump} = v(x2.r{pump})"]
        lines.append(f"echo point {label} {pump} " + " ".join(f"$&{term}{pump}" for term in (*TERMS, "node")))
    return lines


def read_points(log):
    """{label: {pump: {term: value}}} from point lines; a pump printed twice under one label is an error."""
    found = {}
    for match in re.finditer(r"^point (\S+) (\S+) (.*)$", log, re.MULTILINE):
        label, pump = match.group(1), match.group(2)
        if pump not in PUMPS:
            raise CalibrationError(f"point {label}: unknown pump {pump}")
        if pump in found.get(label, {}):
            raise CalibrationError(f"point {label} {pump} is printed twice")
        values = _numbers(match.group(3), len(TERMS) + 1)
        found.setdefault(label, {})[pump] = dict(zip((*TERMS, "node"), values))
    for label, pumps in found.items():
        if sorted(pumps) != sorted(PUMPS):
            raise CalibrationError(f"point {label} lacks a pump")
        for pump, terms in pumps.items():
            if terms["up"] <= 0 or terms["sinks"] <= 0:
                raise CalibrationError(f"point {label} {pump}: an up or sink current that is not positive")
    return found


def _numbers(line, count):
    words = line.split()
    try:
        values = [float(word) for word in words[-count:]]
    except ValueError:
        raise CalibrationError(f"unread value in '{line.strip()}'") from None
    if len(words) < count or not all(math.isfinite(value) for value in values):
        raise CalibrationError(f"unread value in '{line.strip()}'")
    return values


def measuring(terms):
    """Net current into the floating pump node while cal is high: the up current with the half-LSB leg off,
    less the sinks."""
    return terms["up"] - terms["half"] - terms["sinks"]


def ratio(terms):
    """Up current over the sinks' in normal operation, with the half-LSB leg on."""
    return terms["up"] / terms["sinks"]


def gain_ratio(point):
    """Proportional over integral sink current of one operating point, which sets the loop's zero."""
    if sorted(point) != sorted(PUMPS):
        raise CalibrationError(f"the point has pumps {sorted(point)}, not {list(PUMPS)}")
    sinks = {pump: measure._number(f"sinks of n{pump}", point[pump].get("sinks")) for pump in PUMPS}
    if min(sinks.values()) <= 0:
        raise CalibrationError("a sink current that is not positive")
    return sinks["p"] / sinks["i"]


def decision(terms, polarity):
    """The comparator's output: 1 where the pump node would settle beyond its threshold in its own sense."""
    return polarity * measuring(terms) > 0


def leg_state(state, codes, vdd):
    """A node state with each leg's drain where the codes put it: on the up source's drain node while its
    switch is on, near vdd while it is off."""
    state = dict(state)
    for pump, code in codes.items():
        drain = state.get(f"x2.y{pump}")
        if drain is None:
            raise CalibrationError(f"the state has no x2.y{pump}")
        for bit in range(len(LEGS)):
            state[f"x2.f{pump}{bit}"] = drain if code >> bit & 1 else vdd
    return state


def residual_pct(ratio):
    """Ratio error in percent."""
    return (measure._number("ratio", ratio) - 1) * 100


def worst_pct(values):
    """The residual of largest size, sign kept; every value must be a finite number."""
    values = [measure._number("residual", value) for value in values]
    if not values:
        raise CalibrationError("no residual to judge")
    return max(values, key=abs)


def spread(ratios):
    """(lowest, highest, sigma of ln) of raw ratios."""
    ratios = measure._series("ratios", ratios, 2)
    if np.any(ratios <= 0):
        raise CalibrationError("a ratio that is not positive")
    return float(ratios.min()), float(ratios.max()), float(np.std(np.log(ratios), ddof=1))
