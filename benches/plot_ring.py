#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(corner="tt"):
    source = ROOT / "build" / f"ring_tuning_{corner}.json"
    if not source.exists():
        sys.exit(f"{source} is missing: run benches/ring.py at {corner} first")
    record = json.loads(source.read_text())

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for band in record["bands"]:
        axes.plot(record["vci_points"], band["f_ghz"], marker="o", markersize=3, label=f"band {band['band']}")
    low, high = record["vci_window"]
    axes.axhspan(2.5, 4.5, color="0.9", zorder=0)
    axes.set_xlim(low - 0.01, high + 0.01)
    axes.set_xlabel("vci (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning at {corner}, {record['vdd']} V, {record['temp']:g} °C (schematic, ring bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()

    target = ROOT / "doc" / "plots" / f"ring_tuning_{corner}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
