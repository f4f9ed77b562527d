#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import benches, design, spice  # noqa: E402

BAND = 3
# ngspice adds an aborted transient's iterations and time twice into its transient lines, so the totals
# are read, which equal them in a uic run
USAGE = {"analysis_s": "Total analysis time (seconds)", "points": "Accepted timepoints",
         "rejected": "Rejected timepoints", "iterations": "Total iterations"}


def usage(log):
    """The transient's time and counts from ngspice's rusage report."""
    found = {}
    for key, label in USAGE.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)\s*$", log, re.MULTILINE)
        if not values:
            raise spice.SimulationError(f"no '{label}' in the log")
        found[key] = float(values[-1])
    if found["points"] < 1:
        raise spice.SimulationError("no accepted time point in the log")
    return found


def stop_time(log):
    """Simulated time at which a transient gave up, or the last time that it reported."""
    found = re.findall(r"Timestep too small; time = ([0-9.eE+-]+)", log) or re.findall(
        r"Reference value\s*:\s*([0-9.eE+-]+)", log)
    return float(found[-1]) if found else None


def run(loop, corner, length, step):
    """One slice of the whole loop deck from its starting state.

    A run that stops short still reports its counts up to the stop, with the time reached."""
    os.environ["CPLL_CORNER"] = corner
    vci = sum(design.vci_window()) / 2
    folder = spice.workdir(f"slice_{step * 1e12:g}ps")
    start, _, state_analysis = loop.initial_state(BAND, vci, design.LOOP_OP_VNP)
    control = loop.control(length, step, loop.PROBES) + "\nrusage all"
    text = loop.deck(folder, BAND, vci, control, start)
    try:
        log = spice.run("slice", text, folder, outputs=["loop.txt"], tstop=length).log
        error = None
    except spice.SimulationError as failure:
        log = (folder / "slice.log").read_text(errors="replace")
        error = failure
    found = usage(log)
    found["state_analysis_s"] = state_analysis
    if error is not None:
        found["stopped"] = stop_time(log)
        found["error"] = str(error)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--length", type=float, default=20.0, help="simulated ns")
    parser.add_argument("--step", type=float, nargs="+", default=[design.LOOP_STEP * 1e12],
                        help="maximum time steps in ps")
    args = parser.parse_args()

    loop = benches.load("loop")
    length = args.length * 1e-9
    scale = design.LOOP_TSTOP / length
    print(f"slice {args.length:g} ns of the whole loop deck in band {BAND} at mid-window, "
          f"extrapolated linearly to {design.LOOP_TSTOP * 1e9:.0f} ns")
    failed = []
    for corner in args.corners:
        for picoseconds in args.step:
            name = f"{corner}_{picoseconds:g}ps"
            found = run(loop, corner, length, picoseconds * 1e-12)
            print(f"slice_analysis_s_{name} = {found['analysis_s']:.1f}")
            print(f"slice_points_{name} = {found['points']:.0f}")
            print(f"slice_rejected_{name} = {found['rejected']:.0f}")
            print(f"slice_iterations_{name} = {found['iterations']:.0f}")
            print(f"slice_iterations_per_point_{name} = {found['iterations'] / found['points']:.2f}")
            print(f"slice_state_analysis_s_{name} = {found['state_analysis_s']:.1f}")
            if "error" in found:
                stopped = found["stopped"]
                print(f"slice_stopped_ns_{name} = {stopped * 1e9 if stopped is not None else float('nan'):.4f}")
                print(f"slice {name} failed: {found['error']}", file=sys.stderr)
                failed.append(name)
                continue
            print(f"loop_minutes_{name} = {found['analysis_s'] * scale / 60:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
