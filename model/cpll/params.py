"""Loop parameters, and how they follow from the block measurements."""
import re
from dataclasses import dataclass, field, replace

import numpy as np

from . import measure
from .design import FREF

UNITS = 32
FRACTION_BITS = 20


@dataclass
class Loop:
    """One loop at one band, ratio and trim. Currents in A, charges in C, times in s."""
    ratio: float
    kicco: float
    kvco: float
    tau: float
    ci: float
    up_i: float
    up_p: float
    units_i: np.ndarray
    units_p: np.ndarray
    width: float
    skew: float = 0.0
    charge_i: np.ndarray = field(default_factory=lambda: np.zeros(UNITS + 1))
    charge_p: np.ndarray = field(default_factory=lambda: np.zeros(UNITS + 1))
    supply_k: float = 0.0
    temp_k: float = 0.0
    fref: float = FREF
    delay: float = None

    def __post_init__(self):
        for name in ("ratio", "kicco", "kvco", "tau", "ci", "up_i", "up_p", "width", "fref"):
            value = measure._number(name, getattr(self, name))
            if value <= 0:
                raise ValueError(f"{name} must be positive")
        for name, size in (("units_i", UNITS), ("units_p", UNITS), ("charge_i", UNITS + 1),
                           ("charge_p", UNITS + 1)):
            values = measure._series(name, getattr(self, name))
            if values.size != size:
                raise ValueError(f"{name} needs {size} values, not {values.size}")
            setattr(self, name, values)
        if np.any(self.units_i <= 0) or np.any(self.units_p <= 0):
            raise ValueError("every unit sink must carry current")
        if self.delay is None:
            self.delay = 0.5 / self.fref

    @property
    def fout(self):
        return self.ratio * self.fref

    @property
    def sink_i(self):
        return float(np.sum(self.units_i))

    @property
    def sink_p(self):
        return float(np.sum(self.units_p))

    @property
    def gm(self):
        """Transconductance from vci to the summing node."""
        return self.kvco / self.kicco

    def with_(self, **changes):
        return replace(self, **changes)


def ratio_of(integer, code):
    return integer + code / (1 << FRACTION_BITS)


def segment(x, y, at):
    """Slope of the piecewise-linear curve y(x) on the segment that holds at."""
    x = measure._increasing("x", x, 2)
    y = measure._series("y", y, 2)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    index = int(np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2))
    return (y[index + 1] - y[index]) / (x[index + 1] - x[index])


@dataclass
class BandPoint:
    band: int
    vci: float
    f: float
    kvco: float
    gamma: float
    isum: float
    gm_diode: float

    @property
    def kicco(self):
        return self.gamma * self.f / self.isum


def band_point(band, vci, f, isum, vnp, target):
    """Locked vci, Kvco, gamma, isum and the diode's gm of a band at target frequency, or None
    where the band's curve over the window does not reach it."""
    vci = measure._increasing("vci", vci, 2)
    f, isum, vnp = (measure._series(name, values, 2) for name, values in (("f", f), ("isum", isum), ("vnp", vnp)))
    if not f.size == isum.size == vnp.size == vci.size:
        raise ValueError("the tuning rows differ in length")
    if np.any(np.diff(f) <= 0) or np.any(np.diff(isum) <= 0) or np.any(np.diff(vnp) <= 0):
        raise ValueError(f"band {band}: frequency, isum or vnp does not rise with vci")
    if not f[0] <= target <= f[-1]:
        return None
    lock = float(np.interp(target, f, vci))
    kvco = segment(vci, f, lock)
    gamma = segment(np.log(isum), np.log(f), np.log(np.interp(lock, vci, isum)))
    gm_diode = segment(vnp, isum, np.interp(lock, vci, vnp))
    return BandPoint(band, lock, float(target), float(kvco), float(gamma), float(np.interp(lock, vci, isum)),
                     float(gm_diode))


def trim_codes(scale):
    """Trim codes and the proportional current of each as a share of the current at the nominal code."""
    scale = measure._series("scale", scale, 2)
    if np.any(np.diff(scale) <= 0):
        raise ValueError("the proportional current does not rise with the trim code")
    return np.arange(scale.size), scale


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def netlist_capacitor(text, cell, name, cfactor):
    """Capacitance in F of the capacitor name inside subcircuit cell, written {value*cfactor}."""
    block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    line = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+\{{([0-9.]+(?:e[+-]?[0-9]+)?)([fpnu]?)\*cfactor\}}\s*$",
                     block.group(0), re.MULTILINE | re.IGNORECASE)
    if not line:
        raise ValueError(f"no capacitor {name} written {{value*cfactor}} in {cell}")
    return float(line.group(1)) * SUFFIX[line.group(2).lower()] * measure._number("cfactor", cfactor)
