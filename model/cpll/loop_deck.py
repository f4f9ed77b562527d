import functools
import re
from pathlib import Path

import numpy as np

from . import benches, box_deck, corners, cosim, design, logic_ref, measure, spice

BLOCKS = ["ring", "outbuf", "bias", "pfd_dac", "loop_filter", "divider"]


def logic_include(folder, band, trims=design.LOOP_PUMP_TRIMS):
    path = Path(folder) / "logic.inc"
    path.write_text(cosim.logic_instance(
        dict(div1="div1", rstb="rstb", n_int=design.LOOP_N, frac=design.LOOP_FRAC, dsm_en=1, dwa_en=1,
             swap_en=1, band=band, trim=logic_ref.logic_trims()[band], preset=0, hold=0, cal=0, kick=0,
             pumptrim_i=trims[0], pumptrim_p=trims[1], calsign_i="calsigni",
             calsign_p="calsignp"),
        nets={f"pumptrim_{pump}{k}": f"pt{pump}{k}" for pump in "ip" for k in range(10)},
        vdd="vdl", vss="0"))
    return path


def options():
    # xtrtol keeps the analog truncation tolerance that the co-simulated bridges would otherwise cut to 1
    return "option xtrtol=7 abstol=1e-9"


def pump_state(vci, vnp, trim, trims=design.LOOP_PUMP_TRIMS, name="loop_state"):
    """Node voltages of pfd_dac and loop_filter held at vci and vnp, from the box deck's operating point.

    The loop deck has no operating point of its own, because the TSPC flops' dynamic nodes have no DC
    path while the ring sits at its metastable level, so the run starts from this state instead."""
    folder = spice.workdir(name)
    cells = spice.stdcells(box_deck.CELLS, folder, schematic=True)
    knobs = dict(vci=round(vci, 5), vnp=round(vnp, 5), trim=trim, ptrim_i=trims[0],
                 ptrim_p=trims[1], fvco=box_deck.FVCO, periods=box_deck.PERIODS,
                 kstep=8, start=box_deck.START, shift=box_deck.ratio_shift(8))
    text = spice.bench_deck("box", ["pfd_dac", "loop_filter"], "op\nprint all", knobs, includes=[cells])
    result = spice.run(name, text, folder)
    found = {}
    for line in result.log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            name = words[0].lower()
            if name.startswith("x2."):
                found[f"xpll.xfilter.{name[3:]}"] = float(words[2])
            elif name in STATE_NETS:
                found[f"xpll.{name}"] = float(words[2])
    missing = [net for net in STATE_NETS if f"xpll.{net}" not in found]
    if missing or not any(name.startswith("xpll.xfilter.") for name in found):
        raise spice.SimulationError(f"{name}: {missing or 'no loop_filter node'} not printed")
    return found, result.analysis_s


# nets between the blocks that the box deck holds as the loop does, and the ring's phases in one of its
# running states
STATE_NETS = ("hi", "hp", "vbi", "vbp", "irep")
RING_STATE = dict(ph0=1, ph5=1, ph2=0, ph7=0, ph4=0, ph1=0, ph6=1, ph3=1)


def ring_reference(vdd):
    """The transconductor's reference, whose divider and filter would take 170 ns to charge from 0 V."""
    text = spice.cells(["ring"])
    values = {}
    for name in ("Rr1", "Rr2"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)k\*rfactor\}}", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise spice.SimulationError(f"ring: no resistor {name} written {{value*rfactor}}")
        values[name] = float(found.group(1))
    return vdd * values["Rr2"] / (values["Rr1"] + values["Rr2"])


def initial_state(band, vci, vnp, trims=design.LOOP_PUMP_TRIMS, ring=True, name="loop_state"):
    """.ic lines of the loop deck's starting state and the CPU time spent finding it. ring=False leaves out the
    ring's phases, for a deck whose phases come from a behavioural core."""
    state, cpu = pump_state(vci, vnp, logic_ref.logic_trims()[band], trims, name)
    state.update({"xpll.ni": vci, "xpll.qi": vci, "xpll.np": vnp, "xpll.qp": vnp})
    vdd = corners.current().vdd
    state["xpll.xring.vref"] = ring_reference(vdd)
    if ring:
        state.update({f"xpll.{phase}": level * vdd for phase, level in RING_STATE.items()})
    names = sorted(state)
    lines = [".ic " + " ".join(f"v({name})={state[name]:.6g}" for name in names[i:i + 8])
             for i in range(0, len(names), 8)]
    return "\n".join(lines), state, cpu


def deck(folder, band, vci, control, start, firstref=design.LOOP_FIRST_REF, reference=None,
         trims=design.LOOP_PUMP_TRIMS):
    """The loop deck; reference, a source line, takes the place of the deck's reference train, and trims
    are the pump codes that the logic applies."""
    stdcells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    text = spice.bench_deck(
        "loop", BLOCKS, control, params=dict(release=design.LOOP_RELEASE, firstref=firstref),
        includes=[stdcells, spice.CIRCUITS / "cpll.sp", logic_include(folder, band, trims)], extra=start)
    if reference is None:
        return text
    found = REFERENCE_LINE.findall(text)
    if len(found) != 1:
        raise spice.SimulationError(f"the loop deck has {len(found)} reference sources, not one")
    return REFERENCE_LINE.sub(lambda _: reference, text)


REFERENCE_LINE = re.compile(r"^vrefsrc refsrc 0 .*$", re.MULTILINE | re.IGNORECASE)


def corner_pump_codes():
    """(integral, proportional) pump codes that the start-up calibration finds on nominal devices at this
    corner, from the calibration bench's search against its comparators without its mismatch seeds, and
    ngspice's analysis time of its simulations. The search runs once a process and corner."""
    return _pump_codes(corners.current().name)


@functools.cache
def _pump_codes(corner):
    calibration = benches.load("calibration")
    vdd = corners.current().vdd
    nodes = calibration.loop_nodes()
    instances, devices = calibration.comparators()
    nominal = calibration.screen(None, nodes, None, devices)
    offsets = calibration.comparator(nominal, nodes, instances, vdd)
    found = calibration.calibrate(nominal, nodes, offsets, vdd)
    spent = nominal["cpu_s"] + offsets["cpu_s"] + found["cpu_s"]
    return (int(found["codes"]["i"]), int(found["codes"]["p"])), spent


def control(tstop, step, probes, output="loop.txt"):
    # no uic: the kit's devices start a uic run with their charges at zero, and the first step kicks every
    # node by its devices' charge (30 mv on the up sources' gates, which their replica loops take about
    # 100 ns to restore). the .ic nodes are held through the operating point instead
    return "\n".join([options(), f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}",
                      f"wrdata {output} {' '.join(probes)}"])


def phase_lag(ref, div):
    """Lag of each divider edge behind the reference edge just before it."""
    lags = []
    for edge in ref:
        later = div[div >= edge - 0.5 / design.FREF]
        if later.size == 0:
            break
        lags.append(later[0] - edge)
    return np.array(lags)


# the held logic state: every node of the deck outside the ring, bias and loop_filter that the starting state
# leaves free, as a share of vdd
LOGIC_STATE = Path(__file__).with_name("loop_logic_state.csv")
FREE_BLOCKS = ("xpll.xring.", "xpll.xbias.", "xpll.xfilter.")
PUMP_NETS = ("ni", "np", "qi", "qp", "hi", "hp", "vbi", "vbp", "irep", "ibr")


def logic_nodes(values, state):
    """The nodes of an operating point that the held logic state takes."""
    held = {name.lower() for name in state}
    return {name: value for name, value in values.items()
            if name not in held and "#" not in name and not name.startswith(FREE_BLOCKS + ("vdd", "vdl"))
            and name not in PUMP_NETS and name.removeprefix("xpll.") not in PUMP_NETS}


def held_logic(state, vdd, prefix=""):
    """.ic lines of the held logic state at this corner's vdd, for nodes that state leaves free and whose
    names start with prefix."""
    lines = LOGIC_STATE.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by") or lines[1] != "node,share":
        raise ValueError(f"{LOGIC_STATE} is not a generated logic state table")
    values = {}
    for line in lines[2:]:
        parts = line.split(",")
        if len(parts) != 2:
            raise ValueError(f"{LOGIC_STATE}: unread line '{line}'")
        values[parts[0]] = measure._number(parts[0], parts[1]) * vdd
    nodes = {name: value for name, value in logic_nodes(values, state).items() if name.startswith(prefix)}
    names = sorted(nodes)
    return "\n".join(".ic " + " ".join(f"v({name})={nodes[name]:.6g}" for name in names[i:i + 8])
                     for i in range(0, len(names), 8))
