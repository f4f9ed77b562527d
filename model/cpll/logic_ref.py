"""Cycle model of the div-domain logic, register for register, the band search's and the calibrations'
decisions, and the length of the start-up sequence.

One update() is one falling edge of div1. The outputs read before the m-th update are the ones
that the divider and the charge box use at divider edge m.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FRACTION_BITS = 20
RESIDUE_BITS = 15
UNITS = 32
LFSR_BITS = 20
LFSR_TAPS = (19, 16)
LFSR_SEED = 0x5A5A5
DWA_LFSR_BITS = 15
DWA_LFSR_TAPS = (14, 13)
DWA_LFSR_SEED = 0x2D2D


def fraction_code(fraction):
    """The 20-bit code of a fraction in [0, 1)."""
    code = int(round(fraction * (1 << FRACTION_BITS)))
    if not 0 <= code < 1 << FRACTION_BITS:
        raise ValueError(f"fraction {fraction} is outside [0, 1)")
    return code


def lfsr_step(state, bits, taps):
    """One shift of a Fibonacci LFSR: the state moves up a bit and takes the two taps' exclusive or."""
    feedback = ((state >> taps[0]) ^ (state >> taps[1])) & 1
    return ((state << 1) | feedback) & ((1 << bits) - 1)


class DeltaSigma:
    """First-order modulator whose accumulator is the divider's lag in VCO periods.

    After a reset it stands as if it had just stepped from a lag of 0, so that the first box, which carries
    no units, is the one whose lag is 0."""

    def __init__(self, fraction=0, enable=True):
        self.reset(fraction, enable)

    def reset(self, fraction=0, enable=True):
        self.lag = (-fraction) % (1 << FRACTION_BITS) if enable else 0
        self.carry = int(self.lag != 0)

    def ratio(self, integer):
        return integer + self.carry

    def update(self, fraction, enable=True):
        if not enable:
            self.carry = 0
            return
        difference = self.lag - fraction
        self.carry = int(difference < 0)
        self.lag = difference % (1 << FRACTION_BITS)


class Requantizer:
    """code = floor(32 * lag), carry from a first-order accumulator of the 15-bit residue."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.residue = 0

    def units(self, lag):
        code = lag >> RESIDUE_BITS
        total = self.residue + (lag & ((1 << RESIDUE_BITS) - 1))
        return code + (total >> RESIDUE_BITS)

    def update(self, lag):
        units = self.units(lag)
        self.residue = (self.residue + lag) & ((1 << RESIDUE_BITS) - 1)
        return units


class DwaPointer:
    """Selects units from the pointer upward, modulo 32, and advances by their number. When the pointer
    comes back to the unit where the present turn began, the units since then are whole turns, each used
    alike, and the next turn begins at the unit that the low five bits of its own LFSR give."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.pointer = 0
        self.base = 0
        self.state = DWA_LFSR_SEED
        self.sel = 0

    @staticmethod
    def pattern(units, start):
        mask = (1 << units) - 1
        word = (mask << start) | (mask >> (UNITS - start))
        return word & ((1 << UNITS) - 1)

    @staticmethod
    def next_state(state):
        return lfsr_step(state, DWA_LFSR_BITS, DWA_LFSR_TAPS)

    def update(self, units, enable=True):
        if not 0 <= units <= UNITS:
            raise ValueError(f"{units} units")
        if not enable:
            self.sel = self.pattern(units, 0)
            return
        self.sel = self.pattern(units, self.pointer)
        self.state = self.next_state(self.state)
        following = (self.pointer + units) % UNITS
        if following == self.base:
            self.pointer = self.base = self.state % UNITS
        else:
            self.pointer = following


class SwapLfsr:
    """Fibonacci LFSR, x^20 + x^17 + 1; swap is its top bit after each shift."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = LFSR_SEED
        self.swap = 0

    @staticmethod
    def next_state(state):
        return lfsr_step(state, LFSR_BITS, LFSR_TAPS)

    def update(self, enable=True):
        if enable:
            self.state = self.next_state(self.state)
            self.swap = (self.state >> (LFSR_BITS - 1)) & 1
        else:
            self.swap = 0


@dataclass
class Settings:
    integer: int = 14
    fraction: int = 0
    dsm: bool = True
    dwa: bool = True
    swap: bool = True


class DivDomain:
    """The div-domain top: all four parts advance on the same falling edge of div1."""

    def __init__(self, settings=None):
        self.settings = settings or Settings()
        self.modulator = DeltaSigma()
        self.requantizer = Requantizer()
        self.dwa = DwaPointer()
        self.lfsr = SwapLfsr()
        self.units = 0

    def reset(self):
        self.modulator.reset(self.settings.fraction, self.settings.dsm)
        self.requantizer.reset()
        self.dwa.reset()
        self.lfsr.reset()
        self.units = 0

    @property
    def ratio(self):
        return self.modulator.ratio(self.settings.integer)

    @property
    def sel(self):
        return self.dwa.sel

    @property
    def swap(self):
        return self.lfsr.swap

    def update(self):
        s = self.settings
        lag = self.modulator.lag
        self.units = self.requantizer.update(lag)
        self.dwa.update(self.units, s.dwa)
        self.modulator.update(s.fraction, s.dsm)
        self.lfsr.update(s.swap)


def sequence(settings, cycles):
    """Outputs at divider edges 0 .. cycles-1 after a reset: ratio, units, sel and swap arrays."""
    logic = DivDomain(settings)
    logic.reset()
    ratio = np.zeros(cycles, dtype=np.int64)
    units = np.zeros(cycles, dtype=np.int64)
    sel = np.zeros(cycles, dtype=np.uint64)
    swap = np.zeros(cycles, dtype=np.int64)
    for m in range(cycles):
        ratio[m] = logic.ratio
        units[m] = logic.units
        sel[m] = logic.sel
        swap[m] = logic.swap
        logic.update()
    return {"ratio": ratio, "units": units, "sel": sel, "swap": swap}


# ref domain

SHORT_WINDOW = 24
LONG_WINDOW = 64
BAND_BITS = 3
# divide ratio of every count under hold, the search's and the bandwidth calibration's
COUNT_RATIO = 10


def count_error(count, window, integer, fraction):
    """count - window * N.f / COUNT_RATIO, scaled by COUNT_RATIO * 2^20: negative when the count is below
    the target."""
    return count * COUNT_RATIO * (1 << FRACTION_BITS) - window * ((integer << FRACTION_BITS) + fraction)


def band_search(measure, integer, fraction):
    """The band that the search keeps, the binary search's result r, and the trials as
    (band, window, count).

    measure(band, window) is the divider's edge count over window reference cycles in that band, with
    the divider at COUNT_RATIO. The binary search keeps a band whose count is below the target, ending on
    r, the highest such band, then the long counts on r and r + 1 (6 and 7 when r is 7) keep the one
    nearer the target, r on a tie. The kept band's long count is the bandwidth calibration's n0.
    """
    trials = []

    def counted(band, window):
        count = measure(band, window)
        trials.append((band, window, count))
        return count

    result = 0
    for bit in reversed(range(BAND_BITS)):
        band = result | (1 << bit)
        if count_error(counted(band, SHORT_WINDOW), SHORT_WINDOW, integer, fraction) < 0:
            result = band
    pair = min(result, (1 << BAND_BITS) - 2)
    lower, upper = (abs(count_error(counted(band, LONG_WINDOW), LONG_WINDOW, integer, fraction))
                    for band in (pair, pair + 1))
    return (pair if lower <= upper else pair + 1), result, trials


# preset taps, about 1/24 of f apart at tt, with the middle one at the window's middle
TAPS = 5
MIDDLE_TAP = 2


def preset_tap(count, integer, fraction):
    """The preset tap that a band's 64-cycle count at the middle tap picks: one tap away from the middle
    where the count lies more than 1/48 of the target off, two where it lies more than 3/48 off, and
    lower where the ring counts fast."""
    error = count_error(count, LONG_WINDOW, integer, fraction)
    word = (integer << FRACTION_BITS) + fraction
    # the error is the count's distance scaled by COUNT_RATIO 2^20, and 64 N.f / 48 of it is 4/3 of word
    steps = int(3 * abs(error) > 4 * word) + int(abs(error) > 4 * word)
    return MIDDLE_TAP - steps if error > 0 else MIDDLE_TAP + steps


def trim_of(table, band):
    """The 4-bit trim of band from the packed 32-bit table, band 0 in the lowest nibble."""
    return (table >> (4 * band)) & 0xF


def with_trim(table, band, code):
    """The table with band's entry replaced, as the bandwidth calibration writes it."""
    if not 0 <= code <= TRIM_CODES - 1:
        raise ValueError(f"trim code {code}")
    return (table & ~(0xF << (4 * band))) | (code << (4 * band))


# pump calibration

PUMP_LEGS = 10
PUMP_FULL = (1 << PUMP_LEGS) - 1
CAL_ZERO_CYCLES = 2
CAL_MEASURE_CYCLES = 6


def pump_calibration(above):
    """The 10-bit code that the successive approximation ends on, and whether its flag rises.

    above(code) is the synchronised comparator's reading with code applied: 1 when the up current
    exceeds the sinks. Each leg from 9 down is set and cleared again where the reading is 1. A code of 0
    or all ones means that the trim did not bracket a ratio of 1.
    """
    code = 0
    for leg in reversed(range(PUMP_LEGS)):
        code |= 1 << leg
        if above(code):
            code &= ~(1 << leg)
    return code, code in (0, PUMP_FULL)


# bandwidth calibration

TRIM_CODES = 16
MIDDLE_TRIM = 8
KICK_RATIO = COUNT_RATIO
KP_FRACTION_BITS = 8
KP_BITS = 10
# below this d the ring is taken not to follow the kick
LEAST_SHIFT = 4


def kp_code(kp_target):
    """The KP_TARGET register value of a wanted d/n0."""
    code = int(round(kp_target * (1 << KP_FRACTION_BITS)))
    if not 0 <= code < 1 << KP_BITS:
        raise ValueError(f"KP_TARGET {kp_target} does not fit {KP_BITS} bits with {KP_FRACTION_BITS} fraction bits")
    return code


def bandwidth_trim(d, n0, c0, kp_target):
    """The trim code that the logic applies, and whether bwcal_fail rises.

    d = n1 - n0 are the divider edges gained with the kick over 64 cycles, n0 those without, c0 the trim
    during the count and kp_target the wanted d/n0, taken as the register holds it. The code minimises
    |d (30 + 2c) - kp_target n0 (30 + 2 c0)|, the lower code on a tie. The trim stays at 8 with the flag
    where d is below 4 or the best code's predicted d is more than 12.5% from kp_target n0.
    """
    if not 0 <= c0 < TRIM_CODES or n0 < 0:
        raise ValueError(f"trim {c0} or count {n0}")
    target = kp_code(kp_target) * n0 * (30 + 2 * c0)
    if d < LEAST_SHIFT:
        return MIDDLE_TRIM, True
    errors = [abs((d << KP_FRACTION_BITS) * (30 + 2 * code) - target) for code in range(TRIM_CODES)]
    best = errors.index(min(errors))
    if 8 * errors[best] > target:
        return MIDDLE_TRIM, True
    return best, False


# start-up sequence, in reference cycles

BIAS_CYCLES = 12
SWITCH_CYCLES = 8
SETTLE_CYCLES = 100
# the chosen tap's wait before the release, and the preset's wait after a band step
PRESET_CYCLES = 16
# a count reaches the ref domain two cycles late through its synchroniser
COUNT_LATENCY = 2
# the earliest edge after rstb rises on which the sequencer sees run: two edges of the reset synchroniser,
# one that writes run and one that reads it
RUN_AFTER_RESET_CYCLES = 4


def window_cycles(window, wait):
    """From the edge that loads a count's wait to the edge that sees its result: the wait runs down to 0,
    the window opens on the next edge, and its result is seen one edge after it closes."""
    return wait + 1 + window + 1


def release_cycles(override=False, pump_override=False, trim_override=False):
    """Reference cycles from the edge on which the sequencer first sees run to the edge that releases
    hold and preset.

    The pump calibration runs beside the band search, or beside the preset's wait when the band is
    given, and the bandwidth count follows both on the edge that ends them. It counts the kick window
    alone, with n0 from the search, or without a search the window without kick before it. The code
    is chosen on the edge that ends the last window and written on the next, which also sets the preset
    tap, and hold and preset are released PRESET_CYCLES after that. override, pump_override and
    trim_override are the control register's bits.
    """
    # the search's band reaches its output one cycle after the wait is loaded, and a kick, a kept band
    # or a ratio on the same edge
    search_wait = SWITCH_CYCLES + COUNT_LATENCY
    kick_wait = search_wait - 1
    pump = 0 if pump_override else 1 + PUMP_LEGS * (CAL_ZERO_CYCLES + CAL_MEASURE_CYCLES) + 1
    if override:
        search = SWITCH_CYCLES
    else:
        search = 1 + BAND_BITS * window_cycles(SHORT_WINDOW, search_wait) + \
            2 * window_cycles(LONG_WINDOW, search_wait) + 1
    windows = 2 if override else 1
    bandwidth = 0 if trim_override else windows * window_cycles(LONG_WINDOW, kick_wait) + 1
    return BIAS_CYCLES + max(search, pump) + bandwidth + PRESET_CYCLES


def step_cycles(trim_override=False):
    """Reference cycles from the edge that steps the band in track to the edge that releases hold and
    preset again: the preset's wait, a bandwidth count with its own window without kick, the tap's wait."""
    kick_wait = SWITCH_CYCLES + COUNT_LATENCY - 1
    bandwidth = 0 if trim_override else 2 * window_cycles(LONG_WINDOW, kick_wait) + 1
    return PRESET_CYCLES + bandwidth + PRESET_CYCLES


def lock_flag_cycles():
    """Reference cycles from the release to the earliest lock flag: settling and four 64-cycle windows."""
    return SETTLE_CYCLES + 4 * (LONG_WINDOW + 1)


RTL_TOP = Path(__file__).resolve().parents[2] / "rtl" / "cpll_ctrl.sv"


def reset_trims(text):
    """Trim code of each band from the reset value of the logic's trim table, band 0 in the lowest nibble."""
    found = re.search(r"TRIM_DEFAULT\s*=\s*32'h([0-9A-Fa-f_]{8,9})\b", text)
    if not found:
        raise ValueError("no 32-bit TRIM_DEFAULT in the logic")
    word = int(found.group(1).replace("_", ""), 16)
    return [trim_of(word, band) for band in range(8)]


def logic_trims():
    """The trim table that the logic applies after reset, read from its top."""
    return reset_trims(RTL_TOP.read_text())


def reset_kp_target(text):
    """The wanted d/n0 from the reset value of KP_TARGET in the logic's top."""
    found = re.search(r"KP_TARGET_DEFAULT\s*=\s*10'd(\d+)\b", text)
    if not found:
        raise ValueError("no 10-bit decimal KP_TARGET_DEFAULT in the logic")
    return int(found.group(1)) / (1 << KP_FRACTION_BITS)


def logic_kp_target():
    """The KP_TARGET that the logic applies after reset, read from its top."""
    return reset_kp_target(RTL_TOP.read_text())
