import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

PERIOD_NS = 2


@cocotb.test()
async def record(dut):
    requests = json.loads(open(os.environ["CPLL_LOGIC_REQUESTS"]).read())
    found = {}
    outputs = (dut.ratio, dut.code, dut.carry, dut.sel, dut.swap)

    # div1 runs from the simulator's own clock, and the outputs are read at its rise, one half period
    # after the fall that moves every register, so one trigger a cycle is enough
    dut.rstb.value = 0
    Clock(dut.div1, PERIOD_NS, unit="ns", impl="gpi").start(start_high=False)
    rise = RisingEdge(dut.div1)
    fall = FallingEdge(dut.div1)
    for index, setting in enumerate(requests["settings"]):
        await rise
        dut.rstb.value = 0
        dut.n_int.value = setting["integer"]
        dut.frac.value = setting["fraction"]
        dut.dsm_en.value = int(setting["dsm"])
        dut.dwa_en.value = int(setting["dwa"])
        dut.swap_en.value = int(setting["swap"])
        await fall
        await fall
        await rise
        dut.rstb.value = 1

        # outputs as the divider and the box see them at each divider edge, then the update
        table = np.zeros((5, setting["cycles"]), dtype=np.int64)
        for m in range(setting["cycles"]):
            for row, signal in enumerate(outputs):
                table[row, m] = int(signal.value)
            await rise
        found[f"s{index}"] = table
    np.savez(os.environ["CPLL_LOGIC_OUTPUT"], **found)
