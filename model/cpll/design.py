"""Loop constants shared by the benches and the model."""
from .logic_ref import logic_kp_target

FREF = 250e6
EDGE = 20e-12
SOURCE_OHMS = 100

# vci window held by the pumps' compliance at every corner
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
# the integral path's slow mode is 45 to 55 ns, so a drift under the lock's 10 ppm needs about 300 ns, which costs
# about 90 CPU minutes; 130 ns keeps the whole run within its CPU share and still holds 80 ns of tail after the
# acquisition
LOOP_TSTOP = 130e-9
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

# pump trim codes that the start-up calibration finds on nominal devices at tt (calibration bench)
LOOP_PUMP_TRIMS = (512, 513)
