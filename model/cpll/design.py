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
LOOP_FIRST_REF = 2e-9
LOOP_RELEASE = 1.5e-9
LOOP_TSTOP = 300e-9
LOOP_STEP = 2e-12
TAIL = 80e-9


def vci_window(corner=None):
    return (VCI_LOW, VCI_HIGH)
