"""Co-simulation check: the Verilator library in ngspice against the cycle model, edge by edge."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import corners, cosim, logic_ref, spice  # noqa: E402

PERIOD = 4e-9
HIGH = 1.2e-9
FIRST = 2e-9
GUARD = 0.3e-9
RESET_CYCLES = 3
# block configuration passed through: band, trim, preset, hold, cal, kick and the two pump trims, set unlike each
# other so that a crossed bit shows
CONFIG = dict(band=5, trim=0b1010, preset=1, hold=0, cal=1, kick=0, pumptrim_i=0x2C5, pumptrim_p=0x13A)


def deck_body(settings, cells):
    release = FIRST + RESET_CYCLES * PERIOD - 1e-9
    inputs = {"div1": "div1", "rstb": "rstb", "n_int": settings.integer, "frac": settings.fraction,
              "dsm_en": int(settings.dsm), "dwa_en": int(settings.dwa), "swap_en": int(settings.swap), **CONFIG}
    _, out_order = cosim.port_order()
    loads = "\n".join(f"c{net} {net} 0 {{0.5f*cfactor}}" for net in ["div1", "rstb", *out_order])
    # abstol at 1e-9 because the gate leakage of the kit cells kept a source's branch current from
    # converging to the default 1e-12 at ss
    return f"""
.option method=trap abstol=1e-9
.include {cells}
vdd vdd 0 {{vdd}}
vss vss 0 0

* div1 and rstb with real edges
vclock clock 0 pulse(0 {{vdd}} {FIRST:g} 20p 20p {HIGH:g} {PERIOD:g})
xclock vss vdd clock div1 BUFx2_ASAP7_75t_R
vreset reset 0 pwl(0 0 {release:g} 0 {release + 20e-12:g} {{vdd}})
xreset vss vdd reset rstb BUFx2_ASAP7_75t_R

{cosim.logic_instance(inputs)}
* block inputs as loads
{loads}
"""


def simulate(settings, cycles, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    _, out_order = cosim.port_order()
    tstop = FIRST + cycles * PERIOD
    probes = " ".join(f"v({net})" for net in ["div1", "rstb", *out_order])
    # a 10 ps step limit let the step collapse where a kit buffer switched behind its dac_bridge
    control = f"tran 2p {tstop:g} 0 5p\nwrdata cosim.txt {probes}"
    text = spice.deck("* co-simulation check of the div-domain logic", deck_body(settings, cells),
                      control)
    result = spice.run("cosim", text, folder, ["cosim.txt"], tstop=tstop)
    return result.data["cosim.txt"], out_order


def word(level, prefix, width):
    return sum(int(level[f"{prefix}{i}"]) << i for i in range(width))


def sample(table, out_order, threshold):
    """Output words read just before each rising edge of div1, and rstb at the following fall."""
    t = table["time"]
    div1 = table["v(div1)"] > threshold
    rises = t[1:][div1[1:] & ~div1[:-1]]
    falls = t[1:][~div1[1:] & div1[:-1]]
    words = []
    for rise in rises:
        index = np.searchsorted(t, rise - GUARD)
        level = {bit: table[f"v({bit})"][index] > threshold for bit in out_order}
        words.append({"ratio": word(level, "ratio", 5), "sel": word(level, "sel", 32),
                      "swap": int(level["swap"]),
                      "config": dict(band=word(level, "band", 3), trim=word(level, "trim", 4),
                                     preset=int(level["preset"]), hold=int(level["hold"]), cal=int(level["cal"]),
                                     kick=int(level["kick"]), pumptrim_i=word(level, "pumptrim_i", 10),
                                     pumptrim_p=word(level, "pumptrim_p", 10))})
    reset = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            reset.append(None)
            continue
        reset.append(table["v(rstb)"][np.searchsorted(t, after[0])] < threshold)
    return words, reset


def compare(settings, words, reset):
    model = logic_ref.DivDomain(settings)
    model.reset()
    mismatches = []
    for m, (word, held) in enumerate(zip(words, reset)):
        expected = (model.ratio, model.sel, model.swap)
        if (word["ratio"], word["sel"], word["swap"]) != expected or word["config"] != CONFIG:
            mismatches.append((m, word, expected))
        if held is None:
            break
        if held:
            model.reset()
        else:
            model.update()
    return mismatches


def check(fraction, cycles, folder, integer=14):
    settings = logic_ref.Settings(integer, logic_ref.fraction_code(fraction))
    table, out_order = simulate(settings, cycles, folder)
    words, reset = sample(table, out_order, corners.current().vdd / 2)
    if len(words) < cycles - 1:
        raise spice.SimulationError(f"{len(words)} div1 edges in the run, {cycles} expected")
    return words, reset, compare(settings, words, reset)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fraction", type=float, default=0.0013)
    parser.add_argument("--cycles", type=int, default=30)
    args = parser.parse_args()
    folder = spice.workdir("cosim_check")
    words, _, mismatches = check(args.fraction, args.cycles, folder)
    print(f"edges compared: {len(words)}, mismatches: {len(mismatches)}")
    for m, word, expected in mismatches[:10]:
        print(f"edge {m}: read {word}, expected ratio, sel, swap {expected}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
