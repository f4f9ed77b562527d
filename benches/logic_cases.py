import json
import math
import os
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import Timer

from cpll import design, logic_ref, plant

REF_PS = 4000
HALF_PS = REF_PS // 2
DIV_HIGH_PS = 500
FREF = design.FREF

CONTROL, RATIO, TRIM, STATUS = range(4)
RUN, DSM, DWA, SWAP, OVERRIDE = 1, 2, 4, 8, 16
ENABLES = RUN | DSM | DWA | SWAP
# a table unlike the default, so that every band change shows in trim
TRIM_TABLE = 0x3C5A9E71
DEFAULT_TRIM = sum(trim << (4 * band) for band, trim in enumerate(logic_ref.logic_trims()))

# targets for the binary search's results stay 1% inside a band's window
TARGET_MARGIN = 1.01
# settling and four 64-cycle windows
EARLIEST_LOCK = 100 + 4 * 64
START_CYCLES = 1500
AFTER_CYCLES = 200


def ratio_of(frequency):
    """(N, 20-bit fraction) of a target frequency."""
    ratio = frequency / FREF
    integer = int(ratio)
    code = int(round((ratio - integer) * (1 << logic_ref.FRACTION_BITS)))
    if code == 1 << logic_ref.FRACTION_BITS:
        integer, code = integer + 1, 0
    return integer, code


def window_holds(tuning, band, frequency):
    low, high = tuning.edges(band)
    return low <= frequency <= high


@dataclass
class Trace:
    bands: list = field(default_factory=list)
    lock_cycles: list = field(default_factory=list)
    unlock_cycles: list = field(default_factory=list)
    loss_cycle: int = None
    no_band_cycle: int = None
    searched_cycle: int = None
    release_cycle: int = None
    moved_after_no_band: bool = False
    windows: list = field(default_factory=list)
    div_records: list = field(default_factory=list)
    problems: list = field(default_factory=list)


class Harness:
    """Drives the reference, the comparators, div1 and the register port from one event loop."""

    def __init__(self, dut, tuning):
        self.dut = dut
        self.tuning = tuning
        self.plant = plant.Plant(tuning)
        self.now = 0
        self.cycle = 0
        self.falls = []
        self.writes = []
        self.read_address = None
        self.trim_table = DEFAULT_TRIM
        self.pending_trim = None
        self.trace = Trace()
        self.record_div = False
        self.ramp = None
        self.last = {}
        self.expected_count = None

    async def wait_until(self, time):
        if time > self.now:
            await Timer(time - self.now, unit="ps")
            self.now = time

    async def run_until(self, end, frequency):
        """Divider edges and div1 falls up to end at a fixed ring frequency."""
        while True:
            to_edge = self.plant.time_to_edge(frequency)
            edge = None if to_edge is None else self.now + max(1, math.ceil(to_edge * 1e12 - 1e-6))
            fall = self.falls[0] if self.falls else None
            following = min(t for t in (edge, fall, end) if t is not None)
            self.plant.count(frequency, (following - self.now) * 1e-12)
            await self.wait_until(following)
            if following == fall:
                self.falls.pop(0)
                self.dut.div1.value = 0
            if following == edge:
                self.rising_div1()
            if following == end:
                return

    def rising_div1(self):
        dut = self.dut
        dut.div1.value = 1
        self.falls.append(self.now + DIV_HIGH_PS)
        ratio = int(dut.ratio.value)
        if self.record_div:
            self.trace.div_records.append((int(dut.div_rstb.value), ratio, int(dut.sel.value), int(dut.swap.value)))
        self.plant.divider_edge(ratio)

    def observe(self):
        """Outputs as the previous reference edge left them."""
        dut = self.dut
        now = dict(band=int(dut.band.value), hold=int(dut.hold.value), preset=int(dut.preset.value),
                   trim=int(dut.trim.value), lock=int(dut.lock.value), loss=int(dut.loss_of_lock.value),
                   no_band=int(dut.no_band.value), searched=int(dut.search_done.value))
        trace, last = self.trace, self.last
        if trace.no_band_cycle is not None and now != last and not trace.moved_after_no_band:
            trace.moved_after_no_band = True
            trace.problems.append(f"cycle {self.cycle}: outputs moved after no_band: {last} to {now}")
        if now["trim"] != logic_ref.trim_of(self.trim_table, now["band"]):
            trace.problems.append(f"cycle {self.cycle}: trim {now['trim']} in band {now['band']}")
        if now["hold"] != now["preset"]:
            trace.problems.append(f"cycle {self.cycle}: hold {now['hold']} and preset {now['preset']} differ")
        if now["band"] != last.get("band"):
            trace.bands.append((self.cycle, now["band"]))
        if now["lock"] and not last.get("lock"):
            trace.lock_cycles.append(self.cycle)
        if not now["lock"] and last.get("lock"):
            trace.unlock_cycles.append(self.cycle)
        if now["loss"] and trace.loss_cycle is None:
            trace.loss_cycle = self.cycle
        if now["no_band"] and trace.no_band_cycle is None:
            trace.no_band_cycle = self.cycle
        if now["searched"] and trace.searched_cycle is None:
            trace.searched_cycle = self.cycle
        if not now["hold"] and last.get("hold") and trace.release_cycle is None:
            trace.release_cycle = self.cycle
        if now["hold"] and int(dut.search.window_done.value):
            count = int(dut.search.count.value)
            long_window = int(dut.search.long_window.value)
            trace.windows.append((now["band"], 64 if long_window else 32, count, self.expected_count))
        self.last = now
        return now

    async def period(self):
        dut = self.dut
        now = self.observe()
        # a table written at the last falling edge is taken at the coming rising edge
        if self.pending_trim is not None:
            self.trim_table, self.pending_trim = self.pending_trim, None
        if self.ramp is not None:
            first, last, start, stop = self.ramp
            share = min(max((self.cycle - first) / (last - first), 0.0), 1.0)
            self.plant.scale = start + (stop - start) * share
        self.plant.settle(REF_PS * 1e-12, now["band"], now["hold"], now["preset"])
        frequency = self.plant.frequency(now["band"])
        if self.plant.ratio is not None:
            self.expected_count = frequency / (self.plant.ratio * FREF)

        start = self.now
        dut.ref_clock.value = 1
        await self.run_until(start + HALF_PS, frequency)
        dut.ref_clock.value = 0

        # inputs change on the falling edge, away from the rising edge that samples them
        vlow, vhigh = self.plant.comparators()
        dut.vlow.value = vlow
        dut.vhigh.value = vhigh
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_write.value = 1
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            if address == TRIM:
                self.pending_trim = data
        else:
            dut.reg_write.value = 0
            if self.read_address is not None:
                dut.reg_address.value = self.read_address
        await self.run_until(start + REF_PS, frequency)
        self.cycle += 1

    async def cycles(self, count, until=None):
        for _ in range(count):
            await self.period()
            if until is not None and until(self):
                return True
        return False

    async def read(self, address):
        self.read_address = address
        await self.period()
        await self.period()
        self.read_address = None
        return int(self.dut.reg_read_data.value)

    async def start(self, frequency, control=ENABLES, trim_table=TRIM_TABLE, scale=1.0, stuck_band=None,
                    record_div=False):
        """Reset, program the ratio and trim, then set run."""
        dut = self.dut
        dut.rstb.value = 0
        self.writes = []
        self.trace = Trace()
        self.last = {}
        self.ramp = None
        self.trim_table = DEFAULT_TRIM
        self.pending_trim = None
        self.plant.reset()
        self.plant.scale = scale
        self.plant.stuck_band = stuck_band
        self.record_div = record_div
        await self.wait_until(self.now + 1)
        await self.cycles(3)
        dut.rstb.value = 1
        self.plant.divider_edge(int(dut.ratio.value))
        integer, code = ratio_of(frequency)
        self.writes = [(RATIO, (integer << logic_ref.FRACTION_BITS) | code)]
        if trim_table is not None:
            self.writes.append((TRIM, trim_table))
        self.writes.append((CONTROL, control))
        self.start_cycle = self.cycle + 3
        return integer, code


def settled(harness):
    trace = harness.trace
    return bool(trace.lock_cycles) or trace.no_band_cycle is not None


def check_search(harness, integer, code, problems):
    """Each count against the plant and each band of the search against the reference given those counts."""
    trace = harness.trace
    windows = list(trace.windows)
    for band, window, count, expected in windows:
        if expected is None or abs(count - window * expected) >= 1.0 + 1e-9:
            problems.append(f"band {band}: {count} edges in {window} cycles, the plant gave {window * expected:.2f}")
    replay = iter(windows)

    def measure(band, window):
        found = next(replay, None)
        if found is None:
            raise LookupError("the search counted fewer windows than the reference")
        if found[:2] != (band, window):
            raise LookupError(f"the search counted band {found[0]} over {found[1]} cycles where the reference "
                              f"counts band {band} over {window}")
        return found[2]

    try:
        band, result, _ = logic_ref.band_search(measure, integer, code)
    except LookupError as error:
        problems.append(str(error))
        return None, None
    if next(replay, None) is not None:
        problems.append("the search counted more windows than the reference")
    searched = [b for c, b in trace.bands if trace.searched_cycle is not None and c <= trace.searched_cycle]
    if not searched or searched[-1] != band:
        problems.append(f"the search ended in band {searched[-1] if searched else None}, the reference in {band}")
    return band, result


async def lock_case(harness, frequency, name, expect_result=None):
    """Start-up at a target; it must lock in a band whose window holds it, or raise no_band where none does."""
    integer, code = await harness.start(frequency)
    await harness.cycles(START_CYCLES, settled)
    await harness.cycles(AFTER_CYCLES)
    trace, tuning = harness.trace, harness.tuning
    problems = list(trace.problems)
    _, result = check_search(harness, integer, code, problems)
    now = harness.last
    reachable = [b for b in range(plant.BANDS) if window_holds(tuning, b, frequency)]
    if reachable:
        if not now["lock"] or now["no_band"]:
            problems.append(f"lock {now['lock']}, no_band {now['no_band']} where bands {reachable} reach it")
        elif now["band"] not in reachable:
            problems.append(f"locked in band {now['band']}, whose window does not hold the target")
    else:
        expected = 0 if frequency < tuning.edges(0)[0] else plant.BANDS - 1
        if not now["no_band"] or now["lock"] or now["band"] != expected:
            problems.append(f"band {now['band']}, no_band {now['no_band']}, lock {now['lock']}: "
                            f"expected no_band in band {expected}")
    if trace.lock_cycles and trace.release_cycle is not None and \
            trace.lock_cycles[0] - trace.release_cycle < EARLIEST_LOCK:
        problems.append(f"lock {trace.lock_cycles[0] - trace.release_cycle} cycles after the release, "
                        f"before settling and four windows")
    if expect_result is not None and result != expect_result:
        problems.append(f"the binary search ended on {result}, the case aims at {expect_result}")
    status = await harness.read(STATUS)
    pins = now["band"] | now["lock"] << 3 | now["loss"] << 4 | now["no_band"] << 5 | now["searched"] << 6
    if status != pins:
        problems.append(f"status register {status:#x}, pins {pins:#x}")
    def since_start(cycle):
        return (cycle - harness.start_cycle) * REF_PS * 1e-6

    detail = f"{frequency / 1e9:.4f} GHz, N {integer}, band {now['band']}, binary result {result}, "
    if trace.release_cycle is not None:
        detail += f"released at {since_start(trace.release_cycle):.2f} us, "
    detail += (f"lock at {since_start(trace.lock_cycles[0]):.2f} us" if trace.lock_cycles
               else f"no_band {now['no_band']}")
    return name, problems, detail


def result_targets(tuning, preset_vci):
    """For each result r of the binary search, the target between the preset frequencies of bands r and
    r + 1 that is farthest from a count on which the search's decisions could go either way."""
    low, high = tuning.edges(0)[0], tuning.edges(plant.BANDS - 1)[1]
    best = {}
    steps = 2000
    for i in range(steps + 1):
        frequency = low + (high - low) * i / steps
        integer, code = ratio_of(frequency)
        if integer < 1:
            continue
        margin = [math.inf]

        def measure(band, window):
            x = window * tuning.frequency(band, preset_vci) / (integer * FREF)
            target = window * (integer + code / (1 << logic_ref.FRACTION_BITS)) / integer
            if window == logic_ref.SHORT_WINDOW:
                # a count is floor(x) or ceil(x), and the margin is how far both lie on one side of the target
                margin[0] = min(margin[0], max(target - math.ceil(x), math.floor(x) - target + 1e-9))
            return round(x)

        _, result, _ = logic_ref.band_search(measure, integer, code)
        if not any(window_holds(tuning, b, frequency / TARGET_MARGIN) and
                   window_holds(tuning, b, frequency * TARGET_MARGIN) for b in range(plant.BANDS)):
            continue
        if result not in best or margin[0] > best[result][1]:
            best[result] = (frequency, margin[0])
    return best


async def requantizer_case(harness):
    """Fraction 0.0013 at N = 14: every div-domain output against the Python model, all 32 units included."""
    frequency = (14 + 0.0013) * FREF
    integer, code = await harness.start(frequency, record_div=True)
    await harness.cycles(START_CYCLES, settled)
    await harness.cycles(600)
    trace = harness.trace
    problems = list(trace.problems)
    logic = logic_ref.DivDomain(logic_ref.Settings(integer, code))
    logic.reset()
    full = 0
    mismatches = 0
    for m, (rstb, ratio, sel, swap) in enumerate(trace.div_records):
        if not rstb:
            logic.reset()
        if (ratio, sel, swap) != (logic.ratio, logic.sel, logic.swap):
            if mismatches < 3:
                problems.append(f"divider edge {m}: ratio {ratio}, sel {sel:#010x}, swap {swap}, the model "
                                f"{logic.ratio}, {logic.sel:#010x}, {logic.swap}")
            mismatches += 1
        full += sel == 0xFFFFFFFF and rstb
        if rstb:
            logic.update()
    updates = sum(rstb for rstb, *_ in trace.div_records)
    if mismatches:
        problems.append(f"{mismatches} edges differ from the model")
    if full == 0:
        problems.append("no selection of all 32 units")
    if not trace.lock_cycles:
        problems.append("no lock")
    return "requantizer", problems, f"{updates} updates compared, {full} selections of all 32 units"


async def drift_case(harness, frequency, drift, name):
    """A temperature move after lock: lock must hold and the band must stay."""
    await harness.start(frequency)
    await harness.cycles(START_CYCLES, settled)
    problems = list(harness.trace.problems)
    if not harness.trace.lock_cycles:
        return name, problems + ["no lock before the move"], ""
    band = harness.last["band"]
    first = harness.cycle
    harness.ramp = (first, first + 500, 1.0, 1.0 + drift)
    await harness.cycles(800)
    trace = harness.trace
    problems = list(trace.problems)
    if trace.unlock_cycles or trace.loss_cycle is not None:
        problems.append(f"lock lost at cycle {trace.unlock_cycles[0] if trace.unlock_cycles else trace.loss_cycle}")
    if harness.last["band"] != band:
        problems.append(f"band moved from {band} to {harness.last['band']}")
    return name, problems, (f"{frequency / 1e9:.3f} GHz, band {band}, ring {drift * 100:+.1f}% over 2 us, "
                            f"vci {harness.plant.vci:.3f} V")


async def jump_case(harness, frequency, largest):
    """A frequency jump after lock: loss of lock, then lock again in the same band.

    The ring jumps toward the side where its band has the more vci reserve, by 80% of that reserve and
    at most by largest, so that the target stays in the window."""
    await harness.start(frequency)
    await harness.cycles(START_CYCLES, settled)
    if not harness.trace.lock_cycles:
        return "frequency_jump", list(harness.trace.problems) + ["no lock before the jump"], ""
    band = harness.last["band"]
    low, high = harness.tuning.edges(band)
    faster, slower = frequency / low - 1.0, 1.0 - frequency / high
    jump = min(0.8 * faster, largest) if faster > slower else -min(0.8 * slower, largest)
    jumped = harness.cycle
    harness.plant.scale = 1.0 + jump
    await harness.cycles(1200, lambda h: h.trace.loss_cycle is not None and h.last["lock"])
    await harness.cycles(AFTER_CYCLES)
    trace = harness.trace
    problems = list(trace.problems)
    if trace.loss_cycle is None:
        problems.append("no loss of lock")
    relocked = [c for c in trace.lock_cycles if c > jumped]
    if not relocked or not harness.last["lock"]:
        problems.append("no lock after the jump")
    if harness.last["band"] != band:
        problems.append(f"band moved from {band} to {harness.last['band']}")
    def after(cycle):
        return "never" if cycle is None else f"after {(cycle - jumped) * REF_PS * 1e-3:.0f} ns"

    detail = (f"{frequency / 1e9:.3f} GHz, ring {jump * 100:+.0f}%, loss of lock {after(trace.loss_cycle)}, "
              f"lock again {after(relocked[0] if relocked else None)}")
    return "frequency_jump", problems, detail


async def rail_case(harness, frequency, side):
    """A ring move after lock that rails vci: one band step toward the rail, then lock again."""
    await harness.start(frequency)
    await harness.cycles(START_CYCLES, settled)
    name = f"rail_{side}"
    if not harness.trace.lock_cycles:
        return name, list(harness.trace.problems) + ["no lock before the move"], ""
    band = harness.last["band"]
    low, high = harness.tuning.edges(band)
    # the target lands 3% beyond the band's window edge, inside the neighbour's
    harness.plant.scale = frequency / (high * 1.03) if side == "high" else frequency / (low * 0.97)
    expected = band + 1 if side == "high" else band - 1
    await harness.cycles(1500, lambda h: h.last["band"] != band and h.last["lock"])
    await harness.cycles(AFTER_CYCLES)
    trace = harness.trace
    problems = list(trace.problems)
    if not window_holds(harness.tuning, expected, frequency / harness.plant.scale):
        problems.append(f"band {expected} does not hold the moved target, the case is mis-set")
    if trace.loss_cycle is None:
        problems.append("no loss of lock")
    if harness.last["band"] != expected or not harness.last["lock"] or harness.last["no_band"]:
        problems.append(f"band {harness.last['band']}, lock {harness.last['lock']}, no_band "
                        f"{harness.last['no_band']}, expected lock in band {expected}")
    return name, problems, f"{frequency / 1e9:.3f} GHz locked in band {band}, ring x{harness.plant.scale:.3f}"


async def stuck_case(harness, frequency, stuck, expected):
    """A ring that does not respond to the band code: no_band, no lock."""
    await harness.start(frequency, stuck_band=stuck)
    await harness.cycles(2500, settled)
    await harness.cycles(AFTER_CYCLES)
    now = harness.last
    problems = list(harness.trace.problems)
    if not now["no_band"] or now["lock"] or now["band"] != expected:
        problems.append(f"band {now['band']}, no_band {now['no_band']}, lock {now['lock']}, "
                        f"expected no_band in band {expected}")
    return (f"stuck_band{stuck}", problems,
            f"{frequency / 1e9:.3f} GHz with the ring held in band {stuck}, band {now['band']}, "
            f"no_band {now['no_band']}")


async def override_case(harness, frequency, band):
    """The band from the register: no search, lock in that band, default trim table."""
    await harness.start(frequency, control=ENABLES | OVERRIDE | band << 5, trim_table=None)
    await harness.cycles(START_CYCLES, settled)
    trace = harness.trace
    problems = list(trace.problems)
    if trace.windows:
        problems.append("the search ran under the override")
    if harness.last["band"] != band or not harness.last["lock"]:
        problems.append(f"band {harness.last['band']}, lock {harness.last['lock']}")
    return "override", problems, f"{frequency / 1e9:.3f} GHz in band {band}, default trim {harness.last['trim']}"


async def result_case(harness, targets, result):
    if result not in targets:
        return f"result{result}", [f"no target in the tuning table gives result {result}"], ""
    frequency, margin = targets[result]
    name, problems, detail = await lock_case(harness, frequency, f"result{result}", expect_result=result)
    if margin > 0:
        return name, problems, f"{detail}, every short count decided with {margin:.2f} to spare"
    return name, problems, f"{detail}, a short count of the search can go either way at this target"


@cocotb.test()
async def logic_bench(dut):
    tuning = plant.read_table(os.environ.get("LOGIC_TABLE", plant.TABLE))
    drift = float(os.environ["LOGIC_DRIFT"])
    harness = Harness(dut, tuning)
    for name in ("ref_clock", "div1", "vlow", "vhigh", "reg_write"):
        getattr(dut, name).value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.rstb.value = 1
    await Timer(1, unit="ns")
    harness.now = 1000

    plan = []

    # band edges of the measured tuning, 1% inside and outside
    for band in range(plant.BANDS):
        low, high = tuning.edges(band)
        for edge, factor, where in ((low, 1.01, "low_in"), (low, 0.99, "low_out"),
                                    (high, 0.99, "high_in"), (high, 1.01, "high_out")):
            name = f"band{band}_{where}"
            plan.append((name, lambda f=edge * factor, n=name: lock_case(harness, f, n)))

    # beyond the ends
    plan.append(("above_band7", lambda: lock_case(harness, tuning.edges(plant.BANDS - 1)[1] * 1.05, "above_band7")))
    plan.append(("below_band0", lambda: lock_case(harness, tuning.edges(0)[0] * 0.95, "below_band0")))

    # every result of the binary search
    targets = result_targets(tuning, harness.plant.preset_vci)
    for result in range(plant.BANDS):
        plan.append((f"result{result}", lambda r=result: result_case(harness, targets, r)))

    plan.append(("stuck_band0", lambda: stuck_case(harness, 4.5e9, 0, plant.BANDS - 1)))
    plan.append(("stuck_band7", lambda: stuck_case(harness, 2.5e9, plant.BANDS - 1, 0)))
    plan.append(("frequency_jump", lambda: jump_case(harness, 3.6e9, 0.15)))
    for frequency in (2.5e9, 3.575e9, 4.5e9):
        for sign, side in ((-1, "down"), (1, "up")):
            name = f"drift_{frequency / 1e9:.3f}_{side}"
            plan.append((name, lambda f=frequency, d=sign * drift, n=name: drift_case(harness, f, d, n)))
    # a middle band, so that both neighbours exist
    plan.append(("rail_high", lambda: rail_case(harness, tuning.middle(3), "high")))
    plan.append(("rail_low", lambda: rail_case(harness, tuning.middle(3), "low")))
    plan.append(("requantizer", lambda: requantizer_case(harness)))
    plan.append(("override", lambda: override_case(harness, tuning.middle(1), 1)))

    only = os.environ.get("LOGIC_ONLY")
    chosen = set(only.split(",")) if only else None
    if chosen and chosen - {name for name, _ in plan}:
        raise ValueError(f"no case named {sorted(chosen - {name for name, _ in plan})}")
    cases = [await run() for name, run in plan if chosen is None or name in chosen]

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump([dict(name=name, problems=problems, detail=detail) for name, problems, detail in cases],
                  handle, indent=1)
