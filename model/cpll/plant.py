"""Behavioural loop around the control logic: ring tuning by band and vci, a first-order loop on vci,
the window comparators and a counting divider."""
import math
from pathlib import Path

import numpy as np

from . import design
from . import preset as preset_op
from .logic_ref import COUNT_RATIO, MIDDLE_TAP

TABLE = Path(__file__).resolve().parent / "tuning_tt.csv"
BANDS = 8
VCI_MID = (design.VCI_LOW + design.VCI_HIGH) / 2
# pump compliance, beyond which vci cannot move
RAIL_LOW = design.VCI_LOW - 0.05
RAIL_HIGH = design.VCI_HIGH + 0.05
LOOP_TAU = 100e-9
# the divider's ratio seen by the loop, averaged over this many divide cycles
RATIO_CYCLES = 32

# up-source trims of both pumps: leg weights in LSB, the LSB as a share of the untrimmed up current, and
# the up current at code 0 against the untrimmed one
PUMP_LEGS = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89)
PUMP_LSB = 0.0045
PUMP_FLOOR = 0.6
# untrimmed up-to-sink ratios, apart so that a swap of the pumps shows, and both bracketed by the trim
RAW_RATIO_I = 1.0
RAW_RATIO_P = 0.8
# the comparator reads the box's sign once it has integrated for this many reference cycles
CAL_SETTLE_CYCLES = 1.5
# proportional current against its value at trim 8 is (30 + 2 code) / 46, and the kick moves the ring by
# kick_gain times that. The kick nearly doubles isum, so the gain is the d/n0 of 0.451 that the model bench
# counts at tt in band 7 (reset trim 8), about twice the small-signal gamma beta of 0.21.
KICK_GAIN = 0.45
MIDDLE_TRIM = 8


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

    With hold and preset high vci moves to the preset tap's voltage with the preset's time constant, both
    from the op of loop_filter at tt (preset_point, by default the row of cpll.preset's table). With
    hold low the loop moves vci toward the point where the ring runs at fref times the divider's mean
    ratio since the release, with one time constant, and stops at the pump's compliance. scale multiplies every frequency
    (temperature, a frequency jump), and stuck_band, when set, is the band that the ring runs whatever
    band it is given.

    With kick high the ring runs faster by kick_gain times the trim's share of the
    proportional current at trim 8, and kick_gain 0 is a ring that does not follow the kick. Each pump's
    calibration comparator reads whether its up current, the untrimmed ratio raw_ratio times the trim's
    factor, exceeds its sinks.
    """

    def __init__(self, tuning, fref=design.FREF, tau=LOOP_TAU, preset_point=None):
        self.tuning = tuning
        self.fref = fref
        self.tau = tau
        point = preset_op.typical() if preset_point is None else preset_point
        self.preset_vci = point["vpre_v"]
        self.preset_tau = point["settle_ns"] * 1e-9
        self.preset_point = point
        if not design.VCI_LOW < self.preset_vci < design.VCI_HIGH or not self.preset_tau > 0:
            raise ValueError(f"preset at {self.preset_vci} V with {self.preset_tau} s")
        if not 0 < point.get("tap_step_v", 0.0) < 0.05:
            raise ValueError(f"preset taps {point.get('tap_step_v')} V apart")
        self.scale = 1.0
        self.stuck_band = None
        self.kick_gain = KICK_GAIN
        self.raw_ratio = {"i": RAW_RATIO_I, "p": RAW_RATIO_P}
        self.reset()

    def reset(self, vci=None):
        self.vci = self.preset_vci if vci is None else vci
        self.phase = 0.0
        self.ratio = None
        self.mean_ratio = None
        self.held = False

    def frequency(self, band, kick=0, trim=MIDDLE_TRIM):
        used = band if self.stuck_band is None else self.stuck_band
        f = self.tuning.frequency(used, self.vci) * self.scale
        return f * (1.0 + self.kick_shift(trim)) if kick else f

    def kick_shift(self, trim):
        """d/n0 of the kick count at a trim code."""
        if not 0 <= trim <= 15:
            raise ValueError(f"trim {trim}")
        return self.kick_gain * (30 + 2 * trim) / (30 + 2 * MIDDLE_TRIM)

    def pump_ratio(self, pump, code):
        """Up-to-sink ratio of pump 'i' or 'p' at a 10-bit trim code."""
        return self.raw_ratio[pump] * trim_factor(code)

    def calibration_sign(self, pump, code, integrated):
        """The comparator's reading after the box has been open for integrated seconds: 1 when the up
        current exceeds the sinks. Before CAL_SETTLE_CYCLES it reads the wrong sign, so that a reading
        taken too early shows."""
        above = int(self.pump_ratio(pump, code) > 1.0)
        return above if integrated >= CAL_SETTLE_CYCLES / self.fref else 1 - above

    def pump_answer(self, pump):
        """The trim weight, in LSB, that balances the pump exactly."""
        return (1.0 / self.raw_ratio[pump] - PUMP_FLOOR) / PUMP_LSB

    def comparators(self):
        return int(self.vci < design.VCI_LOW), int(self.vci > design.VCI_HIGH)

    def settle_point(self, band):
        used = band if self.stuck_band is None else self.stuck_band
        vci = self.tuning.vci_for(used, self.fref * self.mean_ratio / self.scale)
        return min(max(vci, RAIL_LOW), RAIL_HIGH)

    def settle(self, dt, band, hold, preset, tap=MIDDLE_TAP):
        """Move vci over dt as the pumps and the preset switch, at one of its taps, move it."""
        # the pumps are off under hold, so the loop sees only the divide cycles after the release and not
        # the counts at COUNT_RATIO
        self.held = bool(hold)
        if hold:
            self.mean_ratio = None
        if preset:
            goal = preset_op.tap_voltage(self.preset_point, tap)
            self.vci = goal + (self.vci - goal) * math.exp(-dt / self.preset_tau)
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
        if self.held:
            return
        if self.mean_ratio is None:
            self.mean_ratio = float(ratio)
        else:
            self.mean_ratio += (ratio - self.mean_ratio) / RATIO_CYCLES


def window_count(frequency, window, ratio=COUNT_RATIO, fref=design.FREF):
    """Divider edges over window reference cycles at a ring frequency and divide ratio, before the
    counter's rounding. Every count under hold runs at COUNT_RATIO."""
    if not 1 <= ratio <= 63 or window <= 0:
        raise ValueError(f"divide ratio {ratio} over {window} cycles")
    return window * frequency / (ratio * fref)


def trim_weight(code):
    """Weight in LSB of a 10-bit pump trim code, leg k weighing PUMP_LEGS[k]."""
    if not 0 <= code < 1 << len(PUMP_LEGS):
        raise ValueError(f"pump trim code {code}")
    return sum(weight for k, weight in enumerate(PUMP_LEGS) if code >> k & 1)


def trim_factor(code):
    """Up current at a pump trim code against the untrimmed source."""
    return PUMP_FLOOR + PUMP_LSB * trim_weight(code)
