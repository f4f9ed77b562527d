#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
TOP = "cpll_ctrl"
# worst drift of a band's frequency at fixed vci from 0 to 105 C, as a share of f (ring bench, band 7 at ss)
DRIFT = 0.051

FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, what, env=None, timeout=900):
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, timeout=timeout)
    (Path(folder) / f"{what}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{what} failed ({proc.returncode}), see {folder}/{what}.log")
    return proc.stdout


def reset_unknowns(folder, sources=RTL):
    """Output bits of cpll_ctrl that are x or z at any check after one reset from all-x registers."""
    folder.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", "reset_tb.vvp", "-s", "reset_tb",
         str(RESET_BENCH), *map(str, sources)], folder, "iverilog")
    out = run([tool("vvp"), "-n", "reset_tb.vvp"], folder, "reset")
    found = FIGURE.findall(out)
    if len(found) != 1 or "checks = " not in out:
        raise BenchError(f"no reset_unknowns line in the reset test's output, see {folder}/reset.log")
    return int(found[0])


def cases(folder, sources=RTL, table=None, drift=DRIFT, only=None):
    """The cocotb cases of benches/logic_cases.py around the plant, as a list of results."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=list(sources), hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    env = {"LOGIC_RESULTS": str(results), "LOGIC_DRIFT": str(drift),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "benches")])}
    if table:
        env["LOGIC_TABLE"] = str(table)
    if only:
        env["LOGIC_ONLY"] = ",".join(only)
    # the runner exits when the cocotb test raises, so that is caught here and reported as the bench's failure
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    extra_env=env, log_file=folder / "cases.log")
    except SystemExit:
        raise BenchError(f"the cocotb run stopped with an error and wrote no results, see {folder}/cases.log") from None
    if not results.exists():
        raise BenchError(f"the cases wrote no results, see {folder}/cases.log")
    found = json.loads(results.read_text())
    if not found:
        raise BenchError("no cases ran")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", help="tuning table in place of model/cpll/tuning_tt.csv")
    parser.add_argument("--only", nargs="+", metavar="CASE", help="run these cases alone")
    parser.add_argument("--drift", type=float, default=DRIFT, help="ring move after lock, as a share of f")
    args = parser.parse_args()
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work-logic" / "bench")
    start = time.process_time()

    unknowns = reset_unknowns(base / "reset")
    results = cases(base / "cases", table=args.table, drift=args.drift, only=args.only)

    failures = 0
    for case in results:
        verdict = "fail" if case["problems"] else "pass"
        failures += bool(case["problems"])
        print(f"case {case['name']}: {verdict}, {case['detail']}")
        for problem in case["problems"]:
            print(f"  {problem}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
