"""Cycle model of the div-domain logic, register for register, and the band search's decisions.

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


def fraction_code(fraction):
    """The 20-bit code of a fraction in [0, 1)."""
    code = int(round(fraction * (1 << FRACTION_BITS)))
    if not 0 <= code < 1 << FRACTION_BITS:
        raise ValueError(f"fraction {fraction} is outside [0, 1)")
    return code


class DeltaSigma:
    """First-order modulator whose accumulator is the divider's lag in VCO periods."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.lag = 0
        self.carry = 0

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
    """Selects units from the pointer upward, modulo 32, and advances by their number."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.pointer = 0
        self.sel = 0

    @staticmethod
    def pattern(units, start):
        mask = (1 << units) - 1
        word = (mask << start) | (mask >> (UNITS - start))
        return word & ((1 << UNITS) - 1)

    def update(self, units, enable=True):
        if not 0 <= units <= UNITS:
            raise ValueError(f"{units} units")
        if enable:
            self.sel = self.pattern(units, self.pointer)
            self.pointer = (self.pointer + units) % UNITS
        else:
            self.sel = self.pattern(units, 0)


class SwapLfsr:
    """Fibonacci LFSR, x^20 + x^17 + 1; swap is its top bit after each shift."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = LFSR_SEED
        self.swap = 0

    @staticmethod
    def next_state(state):
        feedback = ((state >> LFSR_TAPS[0]) ^ (state >> LFSR_TAPS[1])) & 1
        return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)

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
        self.modulator.reset()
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

SHORT_WINDOW = 32
LONG_WINDOW = 64
BAND_BITS = 3


def count_error(count, window, integer, fraction):
    """count - window * N.f / N, scaled by N * 2^20: negative when the count is below the target."""
    return count * integer * (1 << FRACTION_BITS) - window * ((integer << FRACTION_BITS) + fraction)


def band_search(measure, integer, fraction):
    """The band that the search keeps, the binary search's result r, and the trials as
    (band, window, count).

    measure(band, window) is the divider's edge count over window reference cycles in that band. The
    binary search keeps a band whose count is below the target, ending on r, the highest such band,
    then the long counts on r and r + 1 (6 and 7 when r is 7) keep the one nearer the target, r on a tie.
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


def trim_of(table, band):
    """The 4-bit trim of band from the packed 32-bit table, band 0 in the lowest nibble."""
    return (table >> (4 * band)) & 0xF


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
