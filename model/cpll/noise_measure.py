"""Devices are silent in a transient, so every density here comes from .noise and the transients give
sensitivities only."""
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice, tuning
from .noise import kick_shifts

# kicks: 20 in one transient, each 2.382 ring cycles after the last, so that their phases step by the
# golden ratio's fraction and spread over the cycle even where the ring runs a few percent off fout,
# every third one on the tail rail
KICKS = 20
PHASE_STEP = 0.3819660113
TAIL_EVERY = 3
KICK_CURRENT = 20e-6
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_CHARGE = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
KICK_SPACING = 2
KICK_SETTLE = 0.6e-9
# 140 points a cycle at 3.575 GHz
KICK_STEP = 2e-12
STAGE_NODE = "ph0"
TAIL_NODE = "xring.vsr"
SUMMING_NODE = "np"
PHASE_NODES = [f"ph{k}" for k in range(8)]

# devices whose drains carry the stage node ph0 and the tail rail, whose noise the bias points give
STAGE_DEVICES = {"pmos": ("nm7p", "nl4p"), "nmos": ("nm7n", "nl4n")}
TAIL_DEVICES = ("ntail",)

BIAS_POINTS = 8
NOISE_SWEEP = "dec 3 1e3 1e10"
# the flicker and white fit stays below the nodes' own poles
FIT_HIGH = 1e9
BUFFER_SWEEP = "dec 10 1e5 1e12"

UNITS_INPUT = "Vci vcis 0 {vci}"
UNITS_INPUT_P = "Vnp vnps 0 {vnp}"


def kick_times(period, count=KICKS):
    """Start of each kick and its node."""
    times = []
    nodes = []
    for k in range(count):
        times.append(KICK_SETTLE + (KICK_SPACING + PHASE_STEP) * k * period)
        nodes.append(TAIL_NODE if k % TAIL_EVERY == TAIL_EVERY - 1 else STAGE_NODE)
    return np.array(times), nodes


def kick_source(name, node, times):
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {KICK_CURRENT:.6g}",
                   f"{t + KICK_EDGE + KICK_WIDTH:.6e} {KICK_CURRENT:.6g}", f"{t + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def ring_transient(name, knobs, tstop, extra=()):
    probes = " ".join(f"v({node})" for node in [*PHASE_NODES, TAIL_NODE])
    control = "\n".join(["option method=trap", f"tran {KICK_STEP:.4g} {tstop:.6g}", f"wrdata {name}.txt {probes}"])
    text, folder = tuning.deck_text(name, [knobs], control, None, None, list(extra))
    result = spice.run(name, text, folder, outputs=[f"{name}.txt"], tstop=tstop)
    return result.data[f"{name}.txt"], result.analysis_s


def rising(table, node):
    return measure.crossings(table["time"], table[f"v({node})"], tuning.VDD / 2, "rise")


def ring_kicks(band, vci, fout):
    """Per kicked node: (phases, ISF in s/C); the reference run's table; CPU seconds."""
    knobs = tuning.point(band, vci)
    period = 1 / fout
    times, nodes = kick_times(period)
    tstop = times[-1] + (KICK_SPACING + 1) * period
    sources = [kick_source(f"Ikick_{node.replace('.', '_')}", node, times[[n == node for n in nodes]])
               for node in (STAGE_NODE, TAIL_NODE)]
    jobs = [("isf_reference", ()), ("isf_kicked", sources)]
    with ThreadPoolExecutor(2) as pool:
        (reference, cpu_reference), (kicked, cpu_kicked) = pool.map(
            lambda job: ring_transient(job[0], knobs, tstop, job[1]), jobs)
    phases, shifts = kick_shifts(rising(reference, STAGE_NODE), rising(kicked, STAGE_NODE), times, tstop)
    found = {}
    for node in (STAGE_NODE, TAIL_NODE):
        mine = np.array([n == node for n in nodes])
        found[node] = (phases[mine], shifts[mine] / KICK_CHARGE)
    return found, reference, cpu_reference + cpu_kicked


def bias_points(table, count=BIAS_POINTS):
    """(phases, {node: volts} at each) over the reference run's last whole cycle of ph0."""
    edges = rising(table, STAGE_NODE)
    if edges.size < 2:
        raise spice.SimulationError("the reference run has no whole cycle of ph0")
    start, end = edges[-2], edges[-1]
    phases = np.arange(count) / count
    at = start + phases * (end - start)
    return phases, [{node: float(np.interp(t, table["time"], table[f"v({node})"]))
                     for node in [*PHASE_NODES, TAIL_NODE]} for t in at]


def spectrum_file(name):
    return f"{name}.txt"


def device_vector(device):
    return f"onoise_n.xring.{device}"


def noise_lines(output, source, name, vectors=("onoise_spectrum",), sweep=NOISE_SWEEP):
    """A .noise run and its vectors written to a file, each a density in units a root hertz. A device's
    own contribution needs the summary, which the sweep's last argument turns on."""
    summary = " 1" if any(vector.startswith("onoise_n.") for vector in vectors) else ""
    return [f"noise {output} {source} {sweep}{summary}", "setplot noise1",
            f"wrdata {spectrum_file(name)} {' '.join(vectors)}", "destroy all"]


def read_spectrum(table, name, vectors=None):
    """(f, summed squares) of the written vectors, or of its one spectrum where vectors is None; a missing,
    garbled or non-positive one fails."""
    if table is None:
        raise spice.SimulationError(f"{name}: no spectrum")
    keys = [key for key in table if key.endswith("_spectrum")] if vectors is None else list(vectors)
    if "frequency" not in table or not keys or (vectors is None and len(keys) != 1) \
            or any(key not in table for key in keys):
        raise spice.SimulationError(f"{name}: no frequency and spectrum columns")
    f = table["frequency"]
    density = np.array([table[key] for key in keys])
    if f.size < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise spice.SimulationError(f"{name}: a garbled spectrum")
    return f, np.sum(density ** 2, axis=0)


def ring_noise(band, vci, points):
    """Per bias point, each (f, A^2/Hz): the drain current noise of the stage node's PMOS and NMOS devices
    and of the tail device with ph0 to ph7 and the tail rail held, and the current density referred to
    the summing node."""
    knobs = tuning.point(band, vci)
    extra = [f"Vh{k} ph{k} 0 dc {points[0][f'ph{k}']:.6f} ac 1" for k in range(8)]
    extra += [f"Vhtail {TAIL_NODE} 0 dc {points[0][TAIL_NODE]:.6f} ac 1", "Hstage stage 0 Vh0 1",
              "Htail tail 0 Vhtail 1", f"Isum 0 {SUMMING_NODE} dc 0 ac 1"]
    stage_vectors = [device_vector(device) for devices in STAGE_DEVICES.values() for device in devices]
    tail_vectors = [device_vector(device) for device in TAIL_DEVICES]
    lines = []
    outputs = []
    for index, point in enumerate(points):
        lines += [f"alter vh{k} dc={point[f'ph{k}']:.6f}" for k in range(8)]
        lines.append(f"alter vhtail dc={point[TAIL_NODE]:.6f}")
        lines += noise_lines("v(stage)", "vh0", f"stage{index}", stage_vectors)
        lines += noise_lines("v(tail)", "vhtail", f"tail{index}", tail_vectors)
        lines += noise_lines(f"v({SUMMING_NODE})", "isum", f"sum{index}", ["inoise_spectrum"])
        outputs += [spectrum_file(f"{kind}{index}") for kind in ("stage", "tail", "sum")]
    text, folder = tuning.deck_text("ring_noise", [knobs], "\n".join(lines), None, None, extra)
    result = spice.run("ring_noise", text, folder, outputs=outputs)
    found = []
    for index in range(len(points)):
        data = {kind: result.data.get(spectrum_file(f"{kind}{index}")) for kind in ("stage", "tail", "sum")}
        point = {kind: read_spectrum(data["stage"], f"stage{index}", [device_vector(d) for d in devices])
                 for kind, devices in STAGE_DEVICES.items()}
        point["tail"] = read_spectrum(data["tail"], f"tail{index}", tail_vectors)
        point["sum"] = read_spectrum(data["sum"], f"sum{index}", ["inoise_spectrum"])
        found.append(point)
    return found, result.analysis_s


def pump_noise(knobs, codes=(512, 512)):
    """(f, A^2/Hz) of the current into ni and into np with the up source and all 32 sinks of each pump
    on, at a (vci, vnp, trim) point.

    Every .noise finds its own operating point, which on this deck rests on gmin stepping, so the point is
    found once and set as nodesets for the .noise runs."""
    folder = spice.workdir("pump_noise")
    cells = spice.stdcells(["INVx1_ASAP7_75t_R"], folder, schematic=True)
    params = dict(vci=round(float(knobs["vci"]), 6), vnp=round(float(knobs["vnp"]), 6), trim=int(knobs["trim"]),
                  mismatch=0, ptrim_i=int(codes[0]), ptrim_p=int(codes[1]))

    def deck(lines):
        text = spice.bench_deck("model_units", ["pfd_dac", "loop_filter"], "\n".join(lines), params,
                                includes=[cells], extra="\n".join(["Hpumpi pumpi 0 Vci 1", "Hpumpp pumpp 0 Vnp 1"]))
        for line in (UNITS_INPUT, UNITS_INPUT_P):
            if text.count(f"\n{line}\n") != 1:
                raise spice.SimulationError(f"the units deck has no line '{line}'")
            text = text.replace(f"\n{line}\n", f"\n{line} ac 1\n")
        return text

    start = spice.run("pump_op", deck(["op", "echo state begin", "print all", "echo state end"]), folder)
    text = deck(noise_lines("v(pumpi)", "vci", "pump_i") + noise_lines("v(pumpp)", "vnp", "pump_p"))
    text = spice.with_nodesets(text, spice.nodeset_from(start.log, text))
    result = spice.run("pump_noise", text, folder, outputs=["pump_i.txt", "pump_p.txt"])
    return {pump: read_spectrum(result.data.get(f"pump_{pump}.txt"), f"pump_{pump}") for pump in ("i", "p")}, \
        start.analysis_s + result.analysis_s


def buffer_noise():
    """(f, V^2/Hz) at the buffer's output held where it crosses half the supply, the slope (V/s) of its
    rising output edge, and the CPU seconds."""
    folder = spice.workdir("ref_buffer")
    cells = spice.stdcells(["BUFx2_ASAP7_75t_R"], folder, schematic=True)
    half = tuning.VDD / 2
    lines = ["option method=trap", "tran 0.5p 0.4n", "wrdata edge.txt v(outa)", "destroy all",
             f"dc vdc 0 {tuning.VDD:.6g} 0.25m", f"meas dc trip when v(outb)={half:.6g}",
             "echo trip $&trip", "alter vdc dc=$&trip", "op", "let level = v(outb)", "echo level $&level"]
    lines += noise_lines("v(outb)", "vdc", "buffer", sweep=BUFFER_SWEEP)
    text = spice.bench_deck("ref_buffer", [], "\n".join(lines), dict(vin=0.0), includes=[cells],
                            extra="\n".join(tuning.OVERRIDES))
    result = spice.run("ref_buffer", text, folder, outputs=["buffer.txt", "edge.txt"])
    found = dict(slope=edge_slope(result.data["edge.txt"], "v(outa)", half))
    for key in ("trip", "level"):
        match = re.findall(rf"^{key} (\S+)$", result.log, re.MULTILINE)
        if len(match) != 1:
            raise spice.SimulationError(f"ref_buffer: {len(match)} '{key}' lines in the log")
        try:
            found[key] = float(match[0])
        except ValueError:
            raise spice.SimulationError(f"ref_buffer: unread {key} '{match[0]}'") from None
    if not found["slope"] > 0 or abs(found["level"] - half) > 0.02 * tuning.VDD:
        raise spice.SimulationError(f"ref_buffer: slope {found['slope']:.4g} V/s, output held at "
                                    f"{found['level']:.4f} V")
    return read_spectrum(result.data.get("buffer.txt"), "buffer"), found["slope"], result.analysis_s


def edge_slope(table, node, level):
    """dV/dt of the first rising crossing of level, from the samples on either side of it."""
    t, v = measure._waveform(table["time"], table[node], node)
    above = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if above.size == 0:
        raise spice.SimulationError(f"{node} never rises through {level:.4g} V")
    i = above[0]
    return float((v[i + 1] - v[i]) / (t[i + 1] - t[i]))
