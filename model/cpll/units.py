import re

import numpy as np

from . import spice

UNITS = 32
REPLICA_NODES = ("ri", "rp")

SENSED = [f"ni{j}" for j in range(UNITS)] + [f"np{j}" for j in range(UNITS)] + ["upi", "upp", "irep"]


def units_control(points, state=None):
    """An operating point for each (vci, vnp, trim) point, with every sink, both up sources, irep and
    the replica loops' nodes. The node voltages of point state are printed whole.

    Points after the first are set by alter without a reset, since a reset restarts the analysis time
    and the one figure at the end would then count the last point alone."""
    lines = []
    for index, knobs in enumerate(points):
        if set(knobs) != {"vci", "vnp", "trim"}:
            raise ValueError(f"a units point needs vci, vnp and trim, not {sorted(knobs)}")
        if index:
            lines += [f"alter vci dc={knobs['vci']:.9g}", f"alter vnp dc={knobs['vnp']:.9g}"]
            lines += [f"alter etrim{bit} gain={1 - (int(knobs['trim']) >> bit & 1)}" for bit in range(4)]
        lines.append("op")
        if index == state:
            lines += ["echo state begin", "print all", "echo state end"]
        for name in SENSED:
            lines += [f"let q = i(v{name})", f"echo current {index} {name} $&q"]
        for node in REPLICA_NODES:
            lines += [f"let q = v(x2.{node})", f"echo node {index} {node} $&q"]
        lines.append("destroy all")
    return "\n".join(lines)


def stdout_only(log):
    """The log without ngspice's notes and warnings, which come through stderr between the printed
    lines. A singular-matrix warning ends in a blank line of its own."""
    return re.sub(r"(?:Note|Warning): [^\n]*\n\n?", "", log)


def read_currents(log, count):
    """Per point: the unit sinks of both pumps (A, positive), both up sources, irep and the replica
    loops' node voltages."""
    found = {}
    nodes = {}
    for line in stdout_only(log).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("current", "node"):
            try:
                value = float(words[3])
            except ValueError:
                raise spice.SimulationError(f"unread value in '{line.strip()}'") from None
            (found if words[0] == "current" else nodes).setdefault(int(words[1]), {})[words[2]] = value
    points = []
    for index in range(count):
        values = found.get(index, {})
        if len(values) != 2 * UNITS + 3:
            raise spice.SimulationError(f"point {index}: {len(values)} currents in the log, not {2 * UNITS + 3}")
        voltages = nodes.get(index, {})
        if sorted(voltages) != sorted(REPLICA_NODES) or not all(np.isfinite(v) for v in voltages.values()):
            raise spice.SimulationError(f"point {index}: the replica nodes in the log are {sorted(voltages)}")
        sinks_i = -np.array([values[f"ni{j}"] for j in range(UNITS)])
        sinks_p = -np.array([values[f"np{j}"] for j in range(UNITS)])
        up_i, up_p, irep = values["upi"], values["upp"], values["irep"]
        if np.any(sinks_i <= 0) or np.any(sinks_p <= 0) or up_i <= 0 or up_p <= 0 or irep <= 0:
            raise spice.SimulationError(f"point {index}: a sink, up source or irep has the wrong sign")
        points.append(dict(units_i=sinks_i, units_p=sinks_p, up_i=up_i, up_p=up_p, irep=irep, **voltages))
    return points


def operating_point(name, vci, vnp, trim, codes, cells=("INVx1_ASAP7_75t_R",)):
    """Sinks, up sources and irep of both pumps at one (vci, vnp, trim) point with the pump codes given,
    no mismatch, and the CPU seconds."""
    folder = spice.workdir(name)
    kit = spice.stdcells(list(cells), folder, schematic=True)
    knobs = dict(vci=round(float(vci), 6), vnp=round(float(vnp), 6), trim=int(trim), mismatch=0,
                 ptrim_i=int(codes[0]), ptrim_p=int(codes[1]))
    control = units_control([dict(vci=knobs["vci"], vnp=knobs["vnp"], trim=knobs["trim"])])
    text = spice.bench_deck("model_units", ["pfd_dac", "loop_filter"], control, knobs, includes=[kit])
    result = spice.run(name, text, folder)
    return read_currents(result.log, 1)[0], result.analysis_s
