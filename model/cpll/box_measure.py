import numpy as np

from . import measure


_values = measure._series


def _positive(name, x):
    x = measure._number(name, x)
    if x <= 0:
        raise ValueError(f"{name} must be positive and finite")
    return x


def cycle_charges(t, i, bounds):
    """Charge of i in each window between consecutive bounds, in coulombs."""
    bounds = _values("bounds", bounds, 2)
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds are not strictly increasing")
    return np.array([measure.charge(t, i, a, b) for a, b in zip(bounds[:-1], bounds[1:])])


def spread(charges, unit):
    """Largest minus smallest charge, in units of one unit's box."""
    charges = _values("charges", charges, 2)
    return float((charges.max() - charges.min()) / _positive("unit", unit))


def unit_current(q_late, q_early, shift, units=32):
    """Unit sink current from two boxes whose Div1 lag differs by shift seconds.

    A later Div1 shortens every sink pulse by shift, so the net charge rises by units * Iu * shift.
    """
    shift = _positive("shift", shift)
    units = _positive("units", units)
    difference = float(_values("q_late", [q_late])[0] - _values("q_early", [q_early])[0])
    current = difference / (units * shift)
    if current <= 0:
        raise ValueError("the later box does not carry more charge, so the edges or signs are swapped")
    return current


def locked_charge(np_boxes, ni_boxes):
    """Net charge on np where ni's is zero, both in their own unit boxes, per box.

    A Div1 edge later by dt adds 32 dt / Tvco unit boxes to each node, so the lag at which ni's
    charge is zero takes ni's charge off np's.
    """
    np_boxes = _values("np_boxes", np_boxes)
    ni_boxes = _values("ni_boxes", ni_boxes)
    if np_boxes.shape != ni_boxes.shape:
        raise ValueError(f"{np_boxes.size} boxes on np against {ni_boxes.size} on ni")
    return np_boxes - ni_boxes


def low_pulses(t, v, level):
    """Start times and widths of the low pulses of v (a fall followed by the next rise)."""
    falls = measure.crossings(t, v, level, "fall")
    rises = measure.crossings(t, v, level, "rise")
    starts, widths = [], []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            starts.append(fall)
            widths.append(later[0] - fall)
    if not widths:
        raise ValueError("no complete low pulse")
    return np.array(starts), np.array(widths)


def worst(figures):
    """Name and value of the largest figure of a mapping."""
    if not figures:
        raise ValueError("no figures")
    values = {name: float(_values(name, [value])[0]) for name, value in figures.items()}
    name = max(values, key=values.get)
    return name, values[name]


def quiet_charge(t, i, ends, starts, extra, tail):
    """Charge of i in each quiet window from ends[n] to starts[n], with the mean current over the
    window's last tail seconds counted for extra seconds more.

    extra is how much longer the loop's quiet stretch is than the bench's, so that the figure is the
    charge of a whole reference cycle."""
    ends = _values("ends", ends)
    starts = _values("starts", starts)
    if ends.shape != starts.shape:
        raise ValueError(f"{ends.size} box ends against {starts.size} box starts")
    extra = measure._number("extra", extra)
    tail = _positive("tail", tail)
    if extra < 0:
        raise ValueError("extra must not be negative")
    if np.any(starts - ends <= tail):
        raise ValueError("a quiet window is no longer than its tail, so the edges are swapped or missing")
    charges = []
    for end, start in zip(ends, starts):
        late = measure.charge(t, i, start - tail, start) / tail
        charges.append(measure.charge(t, i, end, start) + late * extra)
    return np.array(charges)


def largest_magnitude(values):
    """The value of a series that lies farthest from zero, with its sign."""
    values = _values("values", values)
    return float(values[np.argmax(np.abs(values))])
