"""Behavioural loop around the control logic: ring tuning by band and vci, a first-order loop on vci,
the window comparators and a counting divider."""
import math
from pathlib import Path

import numpy as np

from . import design
from . import preset as preset_op

TABLE = Path(__file__).resolve().parent / "tuning_tt.csv"
BANDS = 8
VCI_MID = (design.VCI_LOW + design.VCI_HIGH) / 2
# pump compliance, beyond which vci cannot move
RAIL_LOW = design.VCI_LOW - 0.05
RAIL_HIGH = design.VCI_HIGH + 0.05
LOOP_TAU = 100e-9
# the divider's ratio seen by the loop, averaged over this many divide cycles
RATIO_CYCLES = 32


class Tuning:
    """Frequency of each band over vci, linear between the table's points and beyond its ends."""

    def __init__(self, vci, table):
        self.vci = np.asarray(vci, dtype=float)
        self.table = {band: np.asarray(f, dtype=float) for band, f in table.items()}
        if self.vci.size < 2 or np.any(np.diff(self.vci) <= 0):
            raise ValueError("the vci points must rise")
        if sorted(self.table) != list(range(BANDS)):
            raise ValueError(f"bands {sorted(self.table)}, not 0 to {BANDS - 1}")
        for band, f in self.table.items():
            if f.shape != self.vci.shape or not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
                raise ValueError(f"band {band}: the tuning curve does not rise over every vci point")

    def frequency(self, band, vci):
        f = self.table[band]
        if vci <= self.vci[0]:
            i = 0
        elif vci >= self.vci[-1]:
            i = self.vci.size - 2
        else:
            i = int(np.searchsorted(self.vci, vci)) - 1
        slope = (f[i + 1] - f[i]) / (self.vci[i + 1] - self.vci[i])
        return float(f[i] + slope * (vci - self.vci[i]))

    def vci_for(self, band, frequency):
        """vci at which band runs at frequency, from the same straight pieces, beyond the window too."""
        f = self.table[band]
        i = int(np.clip(np.searchsorted(f, frequency) - 1, 0, f.size - 2))
        slope = (f[i + 1] - f[i]) / (self.vci[i + 1] - self.vci[i])
        return float(self.vci[i] + (frequency - f[i]) / slope)

    def edges(self, band):
        return self.frequency(band, design.VCI_LOW), self.frequency(band, design.VCI_HIGH)

    def middle(self, band):
        return self.frequency(band, VCI_MID)


def read_table(path=TABLE):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise ValueError(f"{path}: the first line does not say that the table is generated")
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split(",") != ["band", "vci_v", "f_hz"]:
        raise ValueError(f"{path}: no header band,vci_v,f_hz")
    points = {}
    for number, line in enumerate(rows[1:], 2):
        words = line.split(",")
        try:
            band, vci, f = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} '{line}' is not band,vci,f") from None
        if len(words) != 3:
            raise ValueError(f"{path}: line {number} '{line}' is not band,vci,f")
        points.setdefault(band, []).append((vci, f))
    grids = {tuple(v for v, _ in rows) for rows in points.values()}
    if len(grids) != 1:
        raise ValueError(f"{path}: the bands are not tabulated at the same vci points")
    return Tuning(next(iter(grids)), {band: [f for _, f in rows] for band, rows in points.items()})


class Plant:
    """The analog loop as the logic sees it.

    With hold and preset high vci moves to the preset voltage with the preset's time constant, both
    from the op of loop_filter at tt (preset_point, by default the row of cpll.preset's table). With
    hold low the loop moves vci toward the point where the ring runs at fref times the divider's mean
    ratio, with one time constant, and stops at the pump's compliance. scale multiplies every frequency
    (temperature, a frequency jump), and stuck_band, when set, is the band that the ring runs whatever
    band it is given.
    """

    def __init__(self, tuning, fref=design.FREF, tau=LOOP_TAU, preset_point=None):
        self.tuning = tuning
        self.fref = fref
        self.tau = tau
        point = preset_op.typical() if preset_point is None else preset_point
        self.preset_vci = point["vpre_v"]
        self.preset_tau = point["settle_ns"] * 1e-9
        if not design.VCI_LOW < self.preset_vci < design.VCI_HIGH or not self.preset_tau > 0:
            raise ValueError(f"preset at {self.preset_vci} V with {self.preset_tau} s")
        self.scale = 1.0
        self.stuck_band = None
        self.reset()

    def reset(self, vci=None):
        self.vci = self.preset_vci if vci is None else vci
        self.phase = 0.0
        self.ratio = None
        self.mean_ratio = None

    def frequency(self, band):
        used = band if self.stuck_band is None else self.stuck_band
        return self.tuning.frequency(used, self.vci) * self.scale

    def comparators(self):
        return int(self.vci < design.VCI_LOW), int(self.vci > design.VCI_HIGH)

    def settle_point(self, band):
        used = band if self.stuck_band is None else self.stuck_band
        vci = self.tuning.vci_for(used, self.fref * self.mean_ratio / self.scale)
        return min(max(vci, RAIL_LOW), RAIL_HIGH)

    def settle(self, dt, band, hold, preset):
        """Move vci over dt as the pumps and the preset switch move it."""
        if preset:
            self.vci = self.preset_vci + (self.vci - self.preset_vci) * math.exp(-dt / self.preset_tau)
        elif not hold and self.mean_ratio is not None:
            goal = self.settle_point(band)
            self.vci = goal + (self.vci - goal) * math.exp(-dt / self.tau)

    def count(self, f, dt):
        """Ring periods counted by the divider over dt at frequency f."""
        self.phase += f * dt

    def time_to_edge(self, f):
        """Time from now to the divider's next output edge at frequency f, or None before the first."""
        if self.ratio is None:
            return None
        return max(self.ratio - self.phase, 0.0) / f

    def divider_edge(self, ratio):
        """The divider loads ratio at its output edge and counts it until the next one."""
        if not 1 <= ratio <= 63:
            raise ValueError(f"divide ratio {ratio}")
        if self.ratio is not None:
            self.phase = max(self.phase - self.ratio, 0.0)
        self.ratio = ratio
        if self.mean_ratio is None:
            self.mean_ratio = float(ratio)
        else:
            self.mean_ratio += (ratio - self.mean_ratio) / RATIO_CYCLES
