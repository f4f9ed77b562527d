#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import design  # noqa: E402

SLICE = 20e-9
BAND = 3


def run(corner):
    env = dict(os.environ, CPLL_CORNER=corner)
    command = [sys.executable, str(Path(__file__).with_name("loop.py")), "--tstop", f"{SLICE:g}",
               "--whole", "--band", str(BAND), "--vci", f"{sum(design.vci_window()) / 2:.3f}", "--timing-only"]
    proc = subprocess.run(command, env=env, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"slice at {corner} failed:\n{proc.stdout}\n{proc.stderr}")
    found = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", proc.stdout, re.MULTILINE))
    return float(found["transient_cpu_s"]), int(float(found["time_steps"]))


def main():
    corners = sys.argv[1:] or ["tt", "ss", "ff"]
    scale = design.LOOP_TSTOP / SLICE
    print(f"slice {SLICE * 1e9:.0f} ns, extrapolated linearly to {design.LOOP_TSTOP * 1e9:.0f} ns")
    for corner in corners:
        cpu, steps = run(corner)
        print(f"slice_cpu_s_{corner} = {cpu:.1f}")
        print(f"slice_steps_{corner} = {steps}")
        print(f"loop_minutes_{corner} = {cpu * scale / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
