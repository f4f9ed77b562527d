"""Pieces of the settling run: the ring's control part apart from its oscillator core, the top cell with the
behavioural stand-ins, and the fits of those stand-ins to the ring and divider benches."""
import re
from pathlib import Path

import numpy as np

from . import measure

RING_PORTS = ("vci", "np", "band2", "band1", "band0", "ibr", "irep", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5",
              "ph6", "ph7", "vdd", "vss")
PHASES = tuple(f"ph{k}" for k in range(8))
# nets of the ring that only the oscillator core touches
CORE_NETS = frozenset(PHASES + ("vsr",))
CORE_CELL = "ring_core"
CONTROL_CELL = "ring_settling"
TOP_CELL = "cpll_settling"
DIVIDER_CELL = "divider_behavioural"
# main chain, cross-coupled pairs, tail and the rail's wire load
CORE_COUNT = 34


DIVIDER_STATES = "divider.states"
RATIOS = range(10, 19)


class StandInError(ValueError):
    pass


def subckt(text, name):
    """The lines of one .subckt, continuation lines joined, from .subckt to .ends."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise StandInError(f"no cell {name} in the netlist")
    return re.sub(r"\n\+", " ", found.group(0)).splitlines()


def _element_nets(line):
    """The nets of a device or capacitor line, or None for a line that is neither."""
    words = line.split()
    if not words or words[0][0] in "*.$":
        return None
    kind = words[0][0].lower()
    if kind == "n":
        return words[1:5]
    if kind in "rc":
        return words[1:3]
    raise StandInError(f"ring: unexpected element '{words[0]}'")


def split_ring(text, core_params=None):
    """(control cell text, core element names) of the ring cell in text.

    The core is every element with a net on a phase or on the ring's rail vsr, and the control cell is the
    ring with those elements replaced by one instance of the behavioural core, with core_params on it, every
    other line as it is."""
    lines = subckt(text, "ring")
    head = lines[0].split()
    if tuple(word.lower() for word in head[2:]) != RING_PORTS:
        raise StandInError(f"the ring's ports are {head[2:]}, not {list(RING_PORTS)}")
    kept, core = [], []
    for line in lines[1:-1]:
        nets = _element_nets(line)
        if nets is not None and CORE_NETS & {net.lower() for net in nets}:
            core.append(line.split()[0])
        else:
            kept.append(line)
    if len(core) != CORE_COUNT or not any(name.lower() == "ntail" for name in core):
        raise StandInError(f"the ring's core has {len(core)} elements, not {CORE_COUNT} with its tail")
    kept = _without_empty_groups(kept)
    instance = " ".join(["xcore np", *PHASES, "vdd vss", CORE_CELL, _params(core_params or {})]).rstrip()
    cell = [f".subckt {CONTROL_CELL} {' '.join(RING_PORTS)}", *kept, instance, f".ends {CONTROL_CELL}"]
    return "\n".join(cell) + "\n", core


def _without_empty_groups(lines):
    """The lines less every blank-separated group that holds only comments, whose elements went to the core."""
    groups, group = [], []
    for line in lines + [""]:
        if line.strip():
            group.append(line)
            continue
        if group and any(not item.lstrip().startswith("*") for item in group):
            groups.append(group)
        group = []
    return [line for group in groups for line in ["", *group]]


def settling_top(text, divider_params=None):
    """The cpll cell as cpll_settling: the ring's control part around the behavioural core, and the behavioural
    divider, with divider_params on it, in place of the transistor one."""
    lines = subckt(text, "cpll")
    out = []
    found = {"ring": 0, "divider": 0}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([words[0], TOP_CELL, *words[2:]]))
        elif words and words[0].lower() == ".ends":
            out.append(f".ends {TOP_CELL}")
        elif words and words[0][0].lower() == "x" and words[-1].lower() in found:
            cell = words[-1].lower()
            found[cell] += 1
            if cell == "ring":
                out.append(" ".join([*words[:-1], CONTROL_CELL]))
            else:
                out.append(" ".join([*words[:-1], DIVIDER_CELL, _params(divider_params or {})]).rstrip())
        else:
            out.append(line)
    if found != {"ring": 1, "divider": 1}:
        raise StandInError(f"cpll places {found['ring']} rings and {found['divider']} dividers, not one each")
    return "\n".join(out) + "\n"


def _params(params):
    return " ".join(f"{key}={measure._number(key, value):.9g}" for key, value in params.items())


# ring fit

def fit_frequency(vnp, freq):
    """Least-squares fit of ln f as a quadratic in v(np) about the middle point.

    Returns dict(fcentre, vcentre, slope, curve, error_ppm), where error_ppm is the largest |f_fit / f - 1| over
    the points, in ppm."""
    vnp = measure._series("vnp", vnp, 3)
    freq = measure._series("freq", freq, 3)
    if vnp.size != freq.size:
        raise StandInError(f"{vnp.size} summing-node voltages and {freq.size} frequencies")
    if np.any(freq <= 0):
        raise StandInError("a frequency that is not positive")
    order = np.argsort(vnp)
    vnp, freq = vnp[order], freq[order]
    if np.any(np.diff(vnp) <= 0):
        raise StandInError("two fit points at the same summing-node voltage")
    if np.any(np.diff(freq) <= 0):
        raise StandInError("the frequency does not rise with the summing-node voltage")
    centre = float(vnp[vnp.size // 2])
    curve, slope, offset = np.polyfit(vnp - centre, np.log(freq), 2)
    fitted = np.exp(np.polyval([curve, slope, offset], vnp - centre))
    return dict(fcentre=float(np.exp(offset)), vcentre=centre, slope=float(slope), curve=float(curve),
                error_ppm=float(np.max(np.abs(fitted / freq - 1)) * 1e6))


def fitted_frequency(fit, vnp):
    """Frequency of the fitted law at v(np), as the behavioural core computes it inside its clamp."""
    x = np.asarray(vnp, dtype=float) - fit["vcentre"]
    return fit["fcentre"] * np.exp(np.clip(fit["slope"] * x + fit["curve"] * x ** 2, -3, 1))


def mean_over_cycles(t, v, edges):
    """Time average of v between the first and last of the edges, so over whole cycles."""
    edges = measure._increasing("edges", edges, 2)
    return measure.charge(t, v, edges[0], edges[-1]) / (edges[-1] - edges[0])


def phase_shape(t, v, freq):
    """(low, high, sharpness) for which low + (high - low) (1 + tanh(s sin 2 pi f t)) / 2 has a ring phase's mean
    lowest and highest levels, cycle by cycle, and its steepest rising slope."""
    t, v = measure._waveform(t, v)
    freq = measure._number("freq", freq)
    if freq <= 0:
        raise StandInError("the frequency must be positive")
    middle = 0.5 * (v.min() + v.max())
    rises = measure.crossings(t, v, middle, "rise")
    if rises.size < 3:
        raise StandInError("the phase has fewer than three rising edges")
    lows, highs = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t < stop)
        lows.append(v[inside].min())
        highs.append(v[inside].max())
    bottom, top = float(np.mean(lows)), float(np.mean(highs))
    if top - bottom <= 0:
        raise StandInError("the phase does not swing")
    inside = (t >= rises[0]) & (t <= rises[-1])
    slope = np.max(np.diff(v[inside]) / np.diff(t[inside]))

    # the slope at the crossing is (top - bottom) s / tanh(s) pi f, and s / tanh(s) rises from 1 at s = 0
    ratio = slope / ((top - bottom) * np.pi * freq)
    lower, upper = 1e-6, 50.0
    if not ratio > 1:
        raise StandInError("the phase rises no faster than a sine between its levels")
    for _ in range(100):
        sharp = 0.5 * (lower + upper)
        lower, upper = (sharp, upper) if sharp / np.tanh(sharp) < ratio else (lower, sharp)
    half = 0.5 * (top - bottom) / np.tanh(sharp)
    centre = 0.5 * (top + bottom)
    return float(centre - half), float(centre + half), float(sharp)


# divider fit

def divider_delay(clock, rises):
    """Mean delay from each divout rise's clock edge (the last ckd rise before it) to the rise."""
    clock = measure._increasing("clock", clock, 2)
    rises = measure._increasing("rises", rises, 1)
    index = np.searchsorted(clock, rises) - 1
    if np.any(index < 0):
        raise StandInError("a divout rise before the first clock edge")
    return float(np.mean(rises - clock[index]))


def stand_in_high(ratios):
    """Clock edges that the behavioural divider holds divout high in a cycle of each ratio, as the transistor
    divider does."""
    return np.array([4 + int(ratio) % 4 for ratio in ratios])


def state_number(ratio, count):
    """The divider table's state after count clock edges of a cycle of ratio, 0 the first."""
    if ratio not in RATIOS or not 0 <= count < ratio:
        raise StandInError(f"no state for count {count} of ratio {ratio}")
    return sum(r for r in RATIOS if r < ratio) + count


def divider_table(reset_ratio=14):
    """d_state rows of the behavioural divider: inputs ratio4 to ratio0, output divout inverted.

    A cycle of ratio r runs its states for counts 0 to r - 1, divout high in the first 4 + r mod 4, and its last
    state takes the ratio in force for the next cycle; a ratio outside 10 to 18 counts as the nearer end.
    After reset the count stands where divout has just fallen in a cycle of reset_ratio."""
    reset = state_number(reset_ratio, int(stand_in_high([reset_ratio])[0]))
    order = [reset] + [state_number(r, c) for r in RATIOS for c in range(r) if state_number(r, c) != reset]
    number = {state: index for index, state in enumerate(order)}
    rows = []
    for ratio in RATIOS:
        high = stand_in_high([ratio])[0]
        for count in range(ratio):
            state = number[state_number(ratio, count)]
            output = "0s" if count < high else "1s"
            for word in range(32):
                bits = " ".join(str(word >> bit & 1) for bit in reversed(range(5)))
                if count + 1 < ratio:
                    following = state_number(ratio, count + 1)
                else:
                    following = state_number(min(max(word, RATIOS[0]), RATIOS[-1]), 0)
                head = f"{state} {output}" if word == 0 else " " * len(f"{state} {output}")
                rows.append((state, f"{head} {bits} -> {number[following]}"))
    rows.sort(key=lambda row: row[0])
    return "\n".join(text for _, text in rows) + "\n"


def write_divider_table(folder):
    path = Path(folder) / DIVIDER_STATES
    path.write_text(divider_table())
    return path
