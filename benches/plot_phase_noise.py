#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main(corner="tt"):
    source = ROOT / "build" / f"phase_noise_{corner}.json"
    if not source.exists():
        sys.exit(f"{source} is missing: run make jitter CORNER={corner} first")
    record = json.loads(source.read_text())
    f = [value / 1e6 for value in record["f"]]

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for name, level in record["sources"].items():
        axes.semilogx(f, level, linewidth=1, label=f"{name} ({record['figures_ps'][name]:.2f} ps)")
    axes.semilogx(f, record["total"], color="black", linewidth=1.6,
                  label=f"random total ({record['random_ps']:.2f} ps)")
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(min(record["total"]) - 50, -200), max(record["total"]) + 10)
    axes.set_title(f"Output phase noise by source at {corner}, {record['fout'] / 1e9:.3f} GHz\n(estimate from .noise "
                   f"and impulse sensitivity, model)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()

    target = ROOT / "doc" / "plots" / f"phase_noise_{corner}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
