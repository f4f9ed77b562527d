"""The pump trims and the bandwidth count as the circuits present them to the logic's calibrations."""
import math

from . import logic_ref, measure
from .design import FREF

# pump trim legs in LSB, leg 0 first
LEGS = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89)
CODE_FULL = (1 << len(LEGS)) - 1
SPAN = sum(LEGS)
# loop_filter adds half an LSB of up current outside cal, so that the code found is centred on a ratio of 1
HALF_LEG = 0.5

COUNT_WINDOW = 64


class CalibrationError(ValueError):
    pass


def code_weight(code, legs=LEGS):
    """LSBs that a pump trim code adds to the up current, one leg a bit."""
    if int(code) != code or not 0 <= code < 1 << len(legs):
        raise CalibrationError(f"pump trim code {code} is outside 0 to {(1 << len(legs)) - 1}")
    return sum(weight for bit, weight in enumerate(legs) if int(code) >> bit & 1)


def trimmed_ratio(ratio_code0, lsb, code, half=0.0, legs=LEGS):
    """Up-to-sink ratio at a code, from the ratio at code 0 (half leg off) and the LSB as a share of the
    code-0 up current. half is the half leg's share in LSB, on outside cal."""
    ratio_code0 = measure._number("ratio_code0", ratio_code0)
    lsb = measure._number("lsb", lsb)
    if ratio_code0 <= 0 or lsb <= 0:
        raise CalibrationError("the code-0 ratio and the LSB must be positive")
    return ratio_code0 * (1 + lsb * (code_weight(code, legs) + half))


def calibrate(ratio_code0, lsb, offset=0.0, legs=LEGS):
    """(code, ratio in operation, bracketed) of one pump after the logic's successive approximation.

    The comparator reads the up current above the sinks' where the ratio with cal high (half leg off)
    exceeds 1 + offset. bracketed is False where the search ended at either end of the code range."""
    offset = measure._number("offset", offset)
    code, flagged = logic_ref.pump_calibration(
        lambda trial: int(trimmed_ratio(ratio_code0, lsb, trial, legs=legs) > 1 + offset))
    return code, trimmed_ratio(ratio_code0, lsb, code, HALF_LEG, legs), not flagged


def trim_scale(up_first, up_second, code_first, code_second, half=HALF_LEG, legs=LEGS):
    """(lsb, code-0 factor) from the up current in operation at two codes: the LSB as a share of the
    code-0 current with the half leg off, and that current over the current at code_first."""
    first = measure._number("up_first", up_first)
    second = measure._number("up_second", up_second)
    weights = code_weight(code_first, legs) + half, code_weight(code_second, legs) + half
    if first <= 0 or second <= 0 or weights[0] == weights[1]:
        raise CalibrationError("two positive up currents at codes of different weight are needed")
    step = (second - first) / (weights[1] - weights[0])
    base = first - step * weights[0]
    if step <= 0 or base <= 0:
        raise CalibrationError("the up current does not rise from a positive code-0 current with the trim code")
    return step / base, base / first


def edge_count(frequency, window=COUNT_WINDOW, ratio=logic_ref.KICK_RATIO, fref=FREF):
    """Divider edges in window reference cycles at one divider ratio, rounded down as a counter does."""
    frequency = measure._number("frequency", frequency)
    if frequency <= 0:
        raise CalibrationError("the ring frequency must be positive")
    return int(math.floor(window * frequency / (ratio * fref)))
