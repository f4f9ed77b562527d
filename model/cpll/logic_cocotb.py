import json
import os

import numpy as np

import cocotb
from cocotb.triggers import Timer

HALF_PERIOD_NS = 1


async def falling_edge(dut):
    dut.div1.value = 1
    await Timer(HALF_PERIOD_NS, unit="ns")
    dut.div1.value = 0
    await Timer(HALF_PERIOD_NS, unit="ns")


@cocotb.test()
async def record(dut):
    requests = json.loads(open(os.environ["CPLL_LOGIC_REQUESTS"]).read())
    cycles = requests["cycles"]
    found = {}
    dut.div1.value = 0
    for index, setting in enumerate(requests["settings"]):
        dut.rstb.value = 0
        dut.n_int.value = setting["integer"]
        dut.frac.value = setting["fraction"]
        dut.dsm_en.value = int(setting["dsm"])
        dut.dwa_en.value = int(setting["dwa"])
        dut.swap_en.value = int(setting["swap"])
        await falling_edge(dut)
        await falling_edge(dut)
        dut.rstb.value = 1
        await Timer(HALF_PERIOD_NS, unit="ns")

        # outputs as the divider and the box see them at each divider edge, then the update
        table = np.zeros((5, cycles), dtype=np.int64)
        for m in range(cycles):
            table[0, m] = int(dut.ratio.value)
            table[1, m] = int(dut.code.value)
            table[2, m] = int(dut.carry.value)
            table[3, m] = int(dut.sel.value)
            table[4, m] = int(dut.swap.value)
            await falling_edge(dut)
        found[f"s{index}"] = table
    np.savez(os.environ["CPLL_LOGIC_OUTPUT"], **found)
