"""Loop constants shared by the benches and the model."""

FREF = 250e6
EDGE = 20e-12
SOURCE_OHMS = 100

# vci window held by the pumps' compliance at every corner
VCI_LOW = 0.15
VCI_HIGH = 0.40

TRIM_NOMINAL = 8

# closed-loop bench
LOOP_NF = 14.3
LOOP_N = 14
LOOP_FRAC = round(0.3 * 2**20)
# gamma of the low bands at tt is near 0.58, below the 0.7 that the nominal trim assumes
LOOP_TRIM = 15
LOOP_FIRST_REF = 2e-9
LOOP_RELEASE = 1.0e-9
LOOP_TSTOP = 290e-9
LOOP_STEP = 2e-12
TAIL = 80e-9

# corners where the loop bench runs the whole transistor deck; elsewhere it times a slice
LOOP_WHOLE_CORNERS = ("tt",)
SLICE_TSTOP = 20e-9
SLICE_BAND = 1


def vci_window(corner=None):
    return (VCI_LOW, VCI_HIGH)
