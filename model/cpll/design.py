"""Loop constants shared by the benches and the model."""
import math
import os

from .logic_ref import logic_kp_target

FREF = 250e6
EDGE = 20e-12
SOURCE_OHMS = 100

# vci window of the window comparators; the band search keeps vci near the middle tap, and near the top
# of the window at ss the integral up source leaves its compliance
VCI_LOW = 0.15
VCI_HIGH = 0.40

TRIM_NOMINAL = 8

# input-referred offset of the pump calibration's comparators after auto-zero, as a ratio error (estimate)
COMPARATOR_OFFSET = 0.001

# bandwidth count target d / n0, the reset value of the logic's KP_TARGET register
KP_TARGET = logic_kp_target()

# closed-loop bench
LOOP_NF = 14.3
LOOP_N = 14
LOOP_FRAC = round(0.3 * 2**20)
# the first reference edge leads the state's ring by enough for a start 100 ps or more from lock; at 2.0 ns
# the state held through the operating point started 25 ps from lock
LOOP_FIRST_REF = 1.75e-9
LOOP_RELEASE = 0.67e-9
# with the integral path's slow mode at 35 ns or less, a start 100 ps from lock drifts under the lock's 10 ppm
# within about 200 to 250 ns, about 45 CPU minutes of the loop's 80. CPLL_LOOP_NS sets another length in
# simulated ns for a standalone run
LOOP_TSTOP = 250e-9
LOOP_TSTOP_VARIABLE = "CPLL_LOOP_NS"
# the lock definition starts the loop at least this far from lock
LOOP_START_MIN = 100e-12
# at 4 ps and above the loop deck stops on a NaN within 15 to 100 ns (doc/failures.rst)
LOOP_STEP = 3e-12
TAIL = 80e-9

# first reference edge of the cycles run, where Div1 comes near its locked lag after the release
CYCLES_FIRST_REF = {"ss": 2.17e-9, "ff": 2.11e-9}
# corners where the cycles run also holds the logic state through its operating point, since at ff the dynamic
# nodes that the held ring leaves without a DC path defeat gmin and source stepping (doc/failures.rst)
CYCLES_HELD_LOGIC = ("ff",)
# maximum step of the cycles run where the loop's 3 ps stops on a NaN (doc/failures.rst, Cycles run at ff)
CYCLES_STEP = {"ff": 2e-12}
# at that step the run at ff costs about 27 CPU minutes, which the CI run's 200 cannot hold beside the run at ss,
# so the bench runs there only with --every-corner (make cycles)
CYCLES_CI_CORNERS = ("ss",)

# corners where the loop bench runs the whole transistor deck; elsewhere it finds the operating point
LOOP_WHOLE_CORNERS = ("tt",)
LOOP_OP_BAND = 1
# summing-node voltage of the starting state where no tuning gives it
LOOP_OP_VNP = 0.26


def vci_window(corner=None):
    return (VCI_LOW, VCI_HIGH)


def loop_tstop(environ=os.environ):
    """Length of the loop run: LOOP_TSTOP, or the simulated ns that LOOP_TSTOP_VARIABLE holds."""
    text = environ.get(LOOP_TSTOP_VARIABLE)
    if text is None:
        return LOOP_TSTOP
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{LOOP_TSTOP_VARIABLE} is '{text}', not a length in ns") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{LOOP_TSTOP_VARIABLE} is '{text}', not a positive length in ns")
    return value * 1e-9

# pump trim codes that the start-up calibration finds on nominal devices at tt (calibration bench)
LOOP_PUMP_TRIMS = (512, 513)
