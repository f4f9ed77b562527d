#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import design, measure, ring_measure, spice, tuning  # noqa: E402
from cpll.tuning import BANDS, VDD, point  # noqa: E402

# up rises once the ring has settled, and the run ends after the widest box in band 0
UP_RISE = 1.2e-9
UP_EDGE = 20e-12
TSTOP = 2.4e-9
PROBES = "v(out0) v(up) v(updb)"
# at the tuning table's 4 ps the doubled wire load stops band 7 on a timestep too small at tt
STEP = 2e-12
POINTS = {"lowest": (BANDS[0], design.VCI_LOW), "middle": (BANDS[len(BANDS) // 2], tuning.VCI_MID),
          "highest": (BANDS[-1], design.VCI_HIGH)}


def width_lines():
    return [f".include {spice.CIRCUITS / 'box_width.sp'}",
            "Xwidth up updb np vddl 0 box_width",
            f"Vup up 0 pwl(0 0 {UP_RISE:.6g} 0 {UP_RISE + UP_EDGE:.6g} {VDD:.6g})",
            "Cw_up up 0 {cwire*cfactor}",
            "Cw_updb updb 0 {cwire*cfactor}"]


def width(name, band, vci, step, state):
    runs, cpu = tuning.run(f"width_{name}", [point(band, vci)], probes=PROBES, step=step, tstop=TSTOP,
                           nodeset=state, extra=width_lines())
    data = runs[0]["table"]
    t = data["time"]
    ring = tuning.settled(data)
    up = measure.crossings(t, data["v(up)"], VDD / 2, "rise")
    down = measure.crossings(t, data["v(updb)"], VDD / 2, "fall")
    edges = measure.crossings(ring["time"], ring["v(out0)"], VDD / 2, "rise")
    w, ratio = ring_measure.width_periods(up, down, edges)
    return dict(band=band, vci=vci, f=measure.frequency(edges), w=w, ratio=ratio), cpu


def main(args):
    # the ring's operating point from the band's state, since gmin stepping splits the transient's time count
    states, cpu = tuning.band_states(sorted({band for band, _ in POINTS.values()}))
    results = {}
    for name, (band, vci) in POINTS.items():
        results[name], used = width(name, band, vci, args.step, states[band])
        cpu += used
    for name, found in results.items():
        print(f"box_width_ps_{name} = {found['w'] * 1e12:.1f}")
        print(f"box_width_f_ghz_{name} = {found['f'] / 1e9:.4f}")
        print(f"box_width_periods_{name} = {found['ratio']:.3f}")
    ratios = [found["ratio"] for found in results.values()]
    print(f"box_width_periods_spread_pct = {(max(ratios) / min(ratios) - 1) * 100:.2f}")
    print(f"box_width_spice_cpu_s = {cpu:.1f}")
    print(f"box_width_cpu_s = {spice.process_cpu_s():.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=STEP)
    try:
        main(parser.parse_args())
    except (spice.SimulationError, ValueError) as error:
        print(f"box width bench failed: {error}", file=sys.stderr)
        sys.exit(1)
