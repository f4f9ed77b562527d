#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class TableError(ValueError):
    pass


def bench_cpu_s(text, bench):
    """The bench's own CPU seconds, from the figure BENCH_cpu_s that it prints."""
    found = [value for name, value in FIGURE.findall(text) if name == f"{bench}_cpu_s"]
    if not found:
        raise TableError(f"{bench}: no line '{bench}_cpu_s = number'")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise TableError(f"{bench}: '{found[-1]}' is not a number") from None
    if not seconds >= 0:
        raise TableError(f"{bench}: {seconds} CPU seconds")
    return seconds


def signoff_runs(folder):
    """(bench, corner, seconds) for every command log that signoff left under folder, the fault runs'
    copies included; a bench of a nested run is named by its folder, as in faults/NAME/model."""
    folder = Path(folder)
    logs = sorted(folder.rglob("spec/*/*/command.log"))
    if not logs:
        raise TableError(f"no bench logs under {folder}/spec")
    rows = []
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        run = log.parent.parent.parent.parent.relative_to(folder)
        label = bench if run == Path(".") else f"{run.as_posix()}/{bench}"
        rows.append((label, corner, bench_cpu_s(log.read_text(errors="replace"), bench)))
    return rows


def table(rows):
    lines = ["| bench | corner | CPU minutes |", "|---|---|---|"]
    lines += [f"| {bench} | {corner} | {seconds / 60:.1f} |" for bench, corner, seconds in rows]
    total = sum(seconds for *_, seconds in rows) / 60
    lines.append(f"| all benches | | {total:.1f} |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_folder")
    parser.add_argument("--log", action="append", default=[], metavar="BENCH=PATH",
                        help="a bench run outside signoff, at tt")
    args = parser.parse_args()
    rows = signoff_runs(args.signoff_folder)
    for item in args.log:
        bench, _, path = item.partition("=")
        if not path:
            raise TableError(f"--log {item}: give BENCH=PATH")
        rows.append((bench, "tt", bench_cpu_s(Path(path).read_text(errors="replace"), bench)))
    text, total = table(rows)
    print(text)
    print(f"bench_cpu_minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError) as error:
        print(f"cpu table failed: {error}", file=sys.stderr)
        sys.exit(1)
