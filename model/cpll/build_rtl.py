"""Build the Verilator co-simulation library of the logic for ngspice's d_cosim."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .corners import ROOT

RTL = ROOT / "rtl"
TOP = "cpll_cosim"
LIBRARY = f"{TOP}.so"
PORTS = f"{TOP}.ports.json"


class BuildError(RuntimeError):
    pass


def header_ports(path):
    """(name, msb, lsb) of each port in the order that the generated shim walks them."""
    text = Path(path).read_text()
    return [(name, int(msb), int(lsb)) for name, msb, lsb in
            re.findall(r"VL_DATA\(\d*,\s*(\w+),\s*(\d+),\s*(\d+)\)", text)]


def build(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # vlnggen takes its output name from the first argument ending in .v, and with .sv sources
    # it names them ".so" and "_obj_dir", so the library is renamed once it is built
    objects = folder / "_obj_dir"
    built = folder / ".so"
    for stale in (built, folder / LIBRARY, folder / PORTS):
        stale.unlink(missing_ok=True)
    shutil.rmtree(objects, ignore_errors=True)

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BuildError(f"no SystemVerilog sources in {RTL}")
    command = ["ngspice", "vlnggen", "--", "--top-module", TOP, *map(str, sources)]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / "vlnggen.log"
    log.write_text(" ".join(command) + "\n" + proc.stdout + proc.stderr)
    # the script quits with status 0 when Verilator or g++ fails, so the library itself is the check
    if proc.returncode != 0 or not built.exists():
        raise BuildError(f"vlnggen did not build the library, see {log}")

    inputs = header_ports(objects / "inputs.h")
    outputs = header_ports(objects / "outputs.h")
    if sorted(p[0] for p in inputs) != ["config_in", "div_in"] or \
            sorted(p[0] for p in outputs) != ["code_out", "pumptrim_out", "sel_out"]:
        raise BuildError(f"unexpected ports {inputs} {outputs} in {objects}")
    if any(msb - lsb >= 32 for _, msb, lsb in inputs + outputs):
        raise BuildError("a port wider than 32 bits does not pass through d_cosim")

    built.rename(folder / LIBRARY)
    (folder / PORTS).write_text(json.dumps({"inputs": inputs, "outputs": outputs}, indent=1) + "\n")
    return folder / LIBRARY


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m cpll.build_rtl FOLDER")
    try:
        print(build(sys.argv[1]))
    except BuildError as error:
        sys.exit(str(error))
