"""Sequences of the div-domain RTL, run once a setting under cocotb and replayed by the model."""
import json
import os
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .corners import ROOT

SOURCES = ["delta_sigma.sv", "requantizer.sv", "dwa_pointer.sv", "swap_lfsr.sv", "div_domain.sv"]
TOP = "div_domain"
UNITS = 32


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    integer: int
    fraction: int
    dsm: bool = True
    dwa: bool = True
    swap: bool = True


def simulator():
    for name in ("icarus", "verilator"):
        if shutil.which("iverilog" if name == "icarus" else "verilator"):
            return name
    raise LogicError("neither Icarus nor Verilator is on PATH")


def run(settings, cycles, folder):
    """ratio, code, carry, sel and swap at every divider edge after a reset, one dict per setting.

    cycles is one count for every setting or a count for each."""
    from cocotb_tools.runner import get_runner

    counts = [int(c) for c in cycles] if np.ndim(cycles) else [int(cycles)] * len(settings)
    if not settings or len(counts) != len(settings) or min(counts) < 1:
        raise ValueError("no settings, or a count of cycles missing or below one")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    requests = folder / "requests.json"
    output = folder / "sequences.npz"
    requests.write_text(json.dumps({"settings": [dict(asdict(s), cycles=c) for s, c in zip(settings, counts)]}))
    output.unlink(missing_ok=True)

    name = simulator()
    runner = get_runner(name)
    build_args = ["-Wno-fatal"] if name == "verilator" else []
    runner.build(sources=[ROOT / "rtl" / source for source in SOURCES], hdl_toplevel=TOP, build_dir=folder / "sim",
                 build_args=build_args, timescale=("1ns", "1ps"), log_file=folder / "build.log")
    runner.test(test_module="cpll.logic_cocotb", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                extra_env={"CPLL_LOGIC_REQUESTS": str(requests), "CPLL_LOGIC_OUTPUT": str(output),
                           "PYTHONPATH": str(ROOT / "model") + os.pathsep + os.environ.get("PYTHONPATH", "")},
                log_file=folder / "test.log")
    if not output.exists():
        raise LogicError(f"the cocotb run wrote no sequences, see {folder / 'test.log'}")
    tables = np.load(output)
    found = []
    for index in range(len(settings)):
        table = tables[f"s{index}"]
        if table.shape != (5, counts[index]):
            raise LogicError(f"setting {index}: a table of {table.shape} from the cocotb run, not (5, {counts[index]})")
        found.append(check(dict(ratio=table[0], code=table[1], carry=table[2], sel=table[3].astype(np.uint64),
                                swap=table[4]), settings[index]))
    return found


def units(sel):
    sel = np.asarray(sel, dtype=np.uint64)
    return np.array([bin(int(word)).count("1") for word in sel], dtype=np.int64)


def check(sequence, setting):
    """A sequence whose words cannot come from the logic is an error."""
    ratio = np.asarray(sequence["ratio"])
    if not np.all((ratio == setting.integer) | (ratio == setting.integer + 1)):
        raise LogicError("a ratio outside N and N + 1")
    if np.any((sequence["code"] < 0) | (sequence["code"] > UNITS - 1)) or np.any((sequence["carry"] < 0) |
                                                                                   (sequence["carry"] > 1)):
        raise LogicError("a code or carry out of range")
    if np.any(np.asarray(sequence["sel"], dtype=np.uint64) >> np.uint64(UNITS)):
        raise LogicError("a selection wider than 32 units")
    return sequence
