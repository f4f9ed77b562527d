import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners

ROOT = corners.ROOT
CIRCUITS = ROOT / "circuits"
STDCELLS = "asap7/netlist/asap7sc7p5t_28_R.sp"
ERRORS = re.compile(r"(^\s*error\b|timestep too small|simulation interrupted|"
                    r"no such vector|could not find|can't find model|is not a valid \w+ instance line|"
                    r"unknown (subckt|model|parameter)|aborted|fatal)",
                    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# analysis_s is ngspice's Total analysis time, which is wall-clock time and not the CPU time of the run
@dataclass
class Result:
    log: str
    analysis_s: float
    points: int
    data: dict


def osdi_path():
    return corners.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def header():
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corners.header_text(corners.current())


def cells(names):
    """Subcircuits of the named blocks: signoff's netlist when it runs us, else circuits/."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
        for name in names:
            if not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, re.MULTILINE | re.IGNORECASE):
                raise SimulationError(f"cell {name} is not in {path}")
        return text
    return "\n".join((CIRCUITS / f"{name}.sp").read_text() for name in names)


def stdcells(names, folder, schematic=False):
    """A run-time copy of the named kit cells, so that a deck parses a few cells, not the library.

    schematic=True takes each cell's transistors from the kit's CDL netlist, with the port order
    of the extracted netlist, because the extracted parasitic networks cost many Newton iterations
    a time point when a cell's output drives a switching load."""
    source = (corners.pdk_root() / STDCELLS).read_text()
    out = {}
    if schematic:
        cdl = (corners.pdk_root() / STDCELLS).with_suffix(".cdl").read_text()
        for name in names:
            head = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*$", source, re.MULTILINE | re.IGNORECASE)
            body = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?\n(.*?)^\.ends", cdl,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not head or not body:
                raise SimulationError(f"kit cell {name} not found")
            text = re.sub(r"^M(\S+)", r"N\1", body.group(1), flags=re.MULTILINE)
            text = re.sub(r"^(N\S+.*?)\sw=\S+", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
            text += inner_wire_load(head.group(0), text)
            out[name] = f"{head.group(0).strip()}\n{text}.ends"
        path = Path(folder) / "stdcells.sp"
        path.write_text("\n\n".join(out.values()) + "\n")
        return path

    # the kit's extracted cells call their own parasitic subcircuits (PM_...) and name transistors
    # M..., which ngspice does not bind to the OSDI model, so take the callees too and rename to N...
    def gather(name):
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", source,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        text = match.group(0)
        for callee in re.findall(r"^x\S+(?:.*\n\+)*.*?(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
            if callee not in out:
                gather(callee)
        text = re.sub(r"^M(\S+)", r"N\1", text, flags=re.MULTILINE)
        text = re.sub(r"^(N\S+.*?)\sW=\S+", r"\1", text, flags=re.MULTILINE)
        out[name] = text

    for name in names:
        if name not in out:
            gather(name)
    path = Path(folder) / "stdcells.sp"
    path.write_text("\n\n".join(out.values()) + "\n")
    return path


def inner_wire_load(head, body):
    """Wire load on the nets inside a kit cell, as on every local net of the blocks.

    The ports' nets get theirs in the deck that uses the cell."""
    ports = {port.upper() for port in head.split()[2:]}
    ground = next((port for port in head.split()[2:] if port.upper() in ("VSS", "GND")), None)
    if ground is None:
        raise SimulationError(f"no ground port in '{head.strip()}'")
    nets = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            for net in words[1:5]:
                if net.upper() not in ports and net not in nets:
                    nets.append(net)
    return "".join(f"Cw_{net} {net} {ground} {{cwire*cfactor}}\n" for net in nets)


def workdir(name):
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / "runs" / corners.current().name / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# the kit's BSIM-CMG has no Newton voltage limiting, and the pump decks' first Newton iteration meets
# near-zero pivots at the dummy switches (drain and source on one node), so their operating points rest
# on gmin stepping, which passes or fails by chance from one point to the next (doc/failures.rst,
# Operating points of the calibrated pumps). A failed point is tried again with the next of these
# settings, which between them found every point tried
OP_SETTINGS = (("option gminfactor=2",), ("option gminfactor=1.5", "option klu"), ("option gminfactor=1.5",),
               ("option gminfactor=5",), ("option gminfactor=1.2", "option klu"), ("option gminfactor=3",),
               ("option gminfactor=10",))
KLU_LINE = "option klu"
# after failed stepping ngspice runs a transient operating point, which took minutes on these decks and
# once ended on a state with a replica loop off, so a step size of 0 turns it off and a failed point
# fails at once
OPTRAN_LINE = "optran 1 1 1 0 1n 0"


def deck(title, body, control, includes=()):
    lines = [title, header().rstrip(), f".include {CIRCUITS / 'process.inc'}"]
    lines += [f".include {path}" for path in includes]
    lines += [body.rstrip(), ".control", f"pre_osdi {osdi_path()}", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *OP_SETTINGS[0], OPTRAN_LINE]
    lines += [control.rstrip(), "rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BENCHES = ROOT / "benches"


def set_params(text, params):
    """The deck text with the values of its .param knobs replaced; a knob the deck lacks is an error."""
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\s+(?:.*\s)?{re.escape(key)}\s*=\s*)(\S+)", re.MULTILINE | re.IGNORECASE)
        if not pattern.search(text):
            raise SimulationError(f"the deck has no .param {key}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}" if isinstance(value, float)
                           else f"{match.group(1)}{value}", text, count=1)
    return text


def bench_deck(name, cell_names, control, params=None, includes=(), extra=""):
    """benches/NAME.sp after the header and the cells, with its knobs set and the control lines added.

    The deck's first line is its title. includes go in after the cells (kit cells, logic), extra after
    the deck's own lines."""
    path = BENCHES / f"{name}.sp"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path} has no title line")
    body = set_params("\n".join(lines[1:]), params or {})
    body = "\n".join([cells(cell_names), *[f".include {p}" for p in includes], body, extra])
    return deck(lines[0], body, control)


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: no data, or a garbled table")
    return {name: rows[:, i] for i, name in enumerate(names)}


PROGRESS = re.compile(r"Reference value\s*:\s*([0-9.eE+-]+)")


def reached(log_path):
    """Simulated time that a running transient has reached, from its log, or None."""
    try:
        with open(log_path, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - 4096))
            found = PROGRESS.findall(handle.read().decode(errors="replace"))
    except OSError:
        return None
    return float(found[-1]) if found else None


# an operating point that gmin and source stepping could not find
OP_FAILED = re.compile(r"operating point could not be simulated", re.IGNORECASE)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_s(log, default=None):
    """The last Total analysis time of an ngspice log, given as text or as a path. Where the log has none,
    default, or an error where default is None."""
    text = log.read_text(errors="replace") if isinstance(log, Path) else str(log)
    found = ANALYSIS_TIME.findall(text)
    if found:
        return float(found[-1])
    if default is None:
        raise SimulationError(f"{log if isinstance(log, Path) else 'the log'}: no analysis time")
    return default


def process_cpu_s():
    """CPU seconds of this process and the children it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def _settings_block(lines):
    """Index range of the one operating-point settings block: the lines from the first setting up to
    OPTRAN_LINE, which every deck carries."""
    ends = [i for i, line in enumerate(lines) if line == OPTRAN_LINE]
    if len(ends) != 1:
        return None
    start = ends[0]
    while start > 0 and lines[start - 1].startswith("option ") and "numdgt" not in lines[start - 1]:
        start -= 1
    return start, ends[0]


def with_op_setting(text, setting):
    """The deck with its operating-point setting replaced by setting, one of OP_SETTINGS."""
    if setting not in OP_SETTINGS:
        raise ValueError(f"{setting} is not one of the operating-point settings")
    lines = text.splitlines()
    block = _settings_block(lines)
    if block is None:
        raise SimulationError("the deck has no operating-point settings")
    return "\n".join(lines[:block[0]] + list(setting) + lines[block[1]:]) + "\n"


def op_variants(text):
    """(setting, deck) with each other operating-point setting in place of the deck's own, in the order
    of OP_SETTINGS; none where the deck has no settings block, and no KLU for a deck with a noise
    analysis, since KLU breaks .noise."""
    lines = text.splitlines()
    block = _settings_block(lines)
    if block is None:
        return []
    own = tuple(lines[block[0]:block[1]])
    noise = re.search(r"^\s*\.?noise\b", text, re.MULTILINE | re.IGNORECASE)
    return [(setting, with_op_setting(text, setting)) for setting in OP_SETTINGS
            if setting != own and not (noise and KLU_LINE in setting)]


# at 0 C the off-state leakage that ties the dummy switches' inner nodes nearly vanishes and every
# setting can lose the operating point, while the same deck at the hot end converges at once; so the
# last attempt starts the deck from its own operating point there (doc/failures.rst, Box deck
# operating point at slow and cold)
WARM_TEMP = 105
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
STATE_LINE = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", re.MULTILINE | re.IGNORECASE)


def deck_temperature(text):
    """The temperature that the deck's last .temp line sets, or None."""
    found = TEMP_LINE.findall(text)
    return float(found[-1]) if found else None


def warm_deck(text, temp=WARM_TEMP):
    """The deck at temp, its analyses replaced by an operating point that prints every node."""
    lines = TEMP_LINE.sub(f".temp {temp:g}", text).splitlines()
    block = _settings_block(lines)
    if block is None or "rusage time" not in lines:
        raise SimulationError("the deck has no operating-point settings or no closing lines")
    end = lines.index("rusage time")
    return "\n".join(lines[:block[1] + 1] + ["op", "echo state begin", "print all", "echo state end"]
                     + lines[end:]) + "\n"


def nodeset_from(log, text):
    """.nodeset lines for the nodes that a warm deck's log printed, less the deck's own .ic nodes and
    the devices' internal nodes (which hold a '#')."""
    try:
        state = log.split("state begin", 1)[1].split("state end", 1)[0]
    except IndexError:
        raise SimulationError("the warm operating point printed no state") from None
    held = {name.lower() for name in re.findall(r"v\(([^)]+)\)", "\n".join(
        line for line in text.splitlines() if line.lower().startswith(".ic")))}
    lines = [f".nodeset v({node})={value}" for node, value in STATE_LINE.findall(state)
             if node.lower() not in held]
    if not lines:
        raise SimulationError("the warm operating point printed no node")
    return lines


def with_nodesets(text, lines):
    position = text.index("\n.control\n")
    return text[:position] + "\n" + "\n".join(lines) + text[position:]


def _converged(name, text, folder, outputs, tstop, progress, spent=0.0, attempts=None):
    """The first of the deck and its op_variants (attempts of them at most) whose operating point
    converges, run whole, and the analysis time of the failed ones; OpFailed where every one fails."""
    folder = Path(folder)
    log_path = folder / f"{name}.log"
    decks = [(None, text), *op_variants(text)][:attempts]
    for attempt, (_, deck_text) in enumerate(decks):
        try:
            return _attempt(name, deck_text, folder, outputs, tstop, progress), spent
        except SimulationError as error:
            log = log_path.read_text(errors="replace") if log_path.exists() else ""
            if not OP_FAILED.search(log):
                raise
            spent += analysis_s(log, 0.0)
            log_path.replace(folder / f"{name}.try{attempt + 1}.log")
            if attempt == len(decks) - 1:
                raise OpFailed(str(error), spent) from None
            print(f"{name}: {error}; the operating point is tried again with {', '.join(decks[attempt + 1][0])}",
                  file=sys.stderr)


class OpFailed(SimulationError):
    def __init__(self, message, spent):
        super().__init__(message)
        self.spent = spent


def run(name, text, folder, outputs=(), tstop=None, progress=None, attempts=None):
    """Run one ngspice deck; fail on any error, or where a transient stopped short of tstop.

    Where the operating point fails, the deck runs again with each further setting of OP_SETTINGS until
    one finds it. Below WARM_TEMP, where every setting fails, the deck's own operating point is found at
    WARM_TEMP in the same way and the deck runs again from it as nodesets; attempts caps the runs of the
    deck's settings and leaves out that start. The result counts the failed runs' analysis time. progress,
    in seconds, prints the simulated time reached so far to stderr at that interval."""
    temp = deck_temperature(text)
    try:
        result, spent = _converged(name, text, folder, outputs, tstop, progress, attempts=attempts)
    except OpFailed as error:
        if attempts is not None or temp is None or temp >= WARM_TEMP or not op_variants(text):
            raise
        print(f"{name}: no setting found the operating point; it is found at {WARM_TEMP} C and set as nodesets",
              file=sys.stderr)
        try:
            warm, spent = _converged(f"{name}_warm", warm_deck(text), folder, (), None, None, error.spent)
        except OpFailed as warm_error:
            raise OpFailed(f"{error}, and at {WARM_TEMP} C: {warm_error}", warm_error.spent) from None
        result, spent = _converged(name, with_nodesets(text, nodeset_from(warm.log, text)), folder, outputs,
                                   tstop, progress, spent + warm.analysis_s)
    return Result(result.log, result.analysis_s + spent, result.points, result.data)


def _attempt(name, text, folder, outputs, tstop, progress):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    start = time.time()
    with open(log_path, "w") as log:
        # stdout line-buffered, so that ngspice's unbuffered notes on stderr land between lines and
        # never inside a printed result
        proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_ASCIIRAWFILE="0"))
        while True:
            try:
                proc.wait(timeout=progress)
                break
            except subprocess.TimeoutExpired:
                now = reached(log_path)
                if now is not None:
                    goal = f" of {tstop * 1e9:.0f} ns" if tstop else ""
                    print(f"{name}: {now * 1e9:.1f} ns{goal} simulated", file=sys.stderr, flush=True)
    log = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {log_path}")
    bad = ERRORS.search(log)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0).strip()}' in {log_path}")
    data = {}
    for output in outputs:
        path = folder / output
        if not path.exists():
            raise SimulationError(f"{name}: {output} was not written, see {log_path}")
        data[output] = read_wrdata(path)
    if tstop is not None:
        for output, table in data.items():
            last = table["time"][-1] if "time" in table else None
            if last is None or last < tstop * (1 - 1e-6):
                raise SimulationError(f"{name}: {output} ends at {last} s, short of {tstop} s")
    points = max((len(next(iter(t.values()))) for t in data.values()), default=0)
    return Result(log, analysis_s(log, time.time() - start), points, data)
