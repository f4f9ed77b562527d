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

CONTROL, RATIO, TRIM, STATUS, PUMP_TRIM, KP_TARGET, KICK_COUNTS = range(7)
RUN, DSM, DWA, SWAP, OVERRIDE, PUMP_OVERRIDE, TRIM_OVERRIDE = 1, 2, 4, 8, 16, 256, 512
ENABLES = RUN | DSM | DWA | SWAP
# status bits of the calibrations
PUMPCAL_FAIL_I, PUMPCAL_FAIL_P, BWCAL_FAIL = 1 << 7, 1 << 8, 1 << 9
# a table unlike the default, so that every band change shows in trim
TRIM_TABLE = 0x3C5A9E71
DEFAULT_TRIM = sum(trim << (4 * band) for band, trim in enumerate(logic_ref.logic_trims()))

# targets for the binary search's results stay 1% inside a band's window
TARGET_MARGIN = 1.01
# untrimmed pump ratios beyond the trim's reach, below and above it
RAW_RATIO_LOW = 0.55
RAW_RATIO_HIGH = 1.8
# kick gains at which no trim code comes within 12.5% of the default target, from below and above
KICK_WEAK = 0.28
KICK_STRONG = 1.0
# settling and four 64-cycle windows
EARLIEST_LOCK = 100 + 4 * 64
START_CYCLES = 1500
AFTER_CYCLES = 200
# the ref domain leaves reset on the second rising edge after rstb rises
RESET_RELEASE_CYCLES = 2
COUNT_MODULUS = 1 << 9
RESET_N = 14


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


def window_settle(fall_times, counted_before, change_time):
    """Time from an output change to a count window's opening, in reference cycles, as the pair (last
    edge left out, first edge counted).

    fall_times are the div1 falling edges in order, and counted_before is how many of them the window's
    snapshot holds, so fall_times[counted_before] is the first that the window counts.
    """
    if not 1 <= counted_before < len(fall_times):
        raise LookupError(f"the window opens after edge {counted_before} of {len(fall_times)}")
    if change_time is None:
        raise LookupError("no output change before the window")
    last, first = fall_times[counted_before - 1], fall_times[counted_before]
    if not last < first:
        raise ValueError("the divider edges are not in order")
    return (last - change_time) / REF_PS, (first - change_time) / REF_PS


def count_without_kick(trace, band):
    """n0 of the bandwidth count: the window without kick where one was counted, otherwise the search's
    long count of band."""
    low = [count for kick, count, *_ in trace.kick_windows if not kick]
    if low:
        return low[-1]
    long = [count for counted, window, count, _ in trace.windows
            if counted == band and window == logic_ref.LONG_WINDOW]
    return long[-1] if long else None


def best_trim(shift, kp_target):
    """The trim code whose kick shift lies nearest kp_target, from the plant's own gain."""
    return min(range(logic_ref.TRIM_CODES), key=lambda code: abs(shift(code) - kp_target))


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
    kick_windows: list = field(default_factory=list)
    kick_counts: tuple = None
    settles: list = field(default_factory=list)
    cal_cycles: list = field(default_factory=list)
    bandwidth: tuple = None
    counts: list = field(default_factory=list)
    releases: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    taps: list = field(default_factory=list)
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
        self.read_address = None
        self.record_div = False
        self.expected_count = None
        self.control = ENABLES
        self.clear_case()

    def clear_case(self):
        """Clears what the previous case left behind."""
        self.writes = []
        self.trace = Trace()
        self.last = {}
        self.ramp = None
        self.trim_table = DEFAULT_TRIM
        self.pending_trim = None
        self.kp_target = logic_ref.logic_kp_target()
        self.run_seen = None
        self.box_open = None
        self.fall_times = []
        self.count_offset = None
        self.changes = {}
        self.window_closed = None
        self.openings = []
        self.window_busy = {}
        self.ratio_code = None
        self.pending_count = None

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
                self.fall_times.append(self.now)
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
        lines = int(dut.preset_tap.value)
        now = dict(band=int(dut.band.value), hold=int(dut.hold.value), preset=int(dut.preset.value),
                   tap_lines=lines, tap=lines.bit_length() - 1 if lines else None, trim=int(dut.trim.value), lock=int(dut.lock.value), loss=int(dut.loss_of_lock.value),
                   no_band=int(dut.no_band.value), searched=int(dut.search_done.value), cal=int(dut.cal.value),
                   kick=int(dut.kick.value), pumptrim_i=int(dut.pumptrim_i.value),
                   pumptrim_p=int(dut.pumptrim_p.value), ratio=int(dut.ratio.value))
        trace, last = self.trace, self.last
        # ratio moves on div1 while the div domain runs, so it counts as an output here only under hold
        steady = {key: value for key, value in now.items() if key != "ratio" or now["hold"]}
        steady_last = {key: value for key, value in last.items() if key != "ratio" or now["hold"]}
        if trace.no_band_cycle is not None and steady != steady_last and not trace.moved_after_no_band:
            trace.moved_after_no_band = True
            trace.problems.append(f"cycle {self.cycle}: outputs moved after no_band: {last} to {now}")
        released = not now["hold"] and last.get("hold")
        self.tap_checks(now, released)
        self.calibration_checks(now)
        self.window_openings(now)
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
        if released and trace.release_cycle is None:
            trace.release_cycle = self.cycle
        if released:
            trace.releases.append(self.cycle)
        if now["hold"] and not last.get("hold", 1) and trace.releases:
            trace.steps.append(self.cycle)
        if now["hold"] and int(dut.search.window_done.value):
            count = int(dut.search.count.value)
            long_window = int(dut.search.long_window.value)
            trace.windows.append((now["band"], logic_ref.LONG_WINDOW if long_window else logic_ref.SHORT_WINDOW, count,
                                  self.expected_count))
        if int(dut.bandwidth.window_done.value):
            count = int(dut.bandwidth.count.value)
            trace.kick_windows.append((now["kick"], count, self.expected_count, now["band"], now["trim"]))
            if now["kick"]:
                low = count_without_kick(trace, now["band"])
                if low is None:
                    trace.problems.append(f"cycle {self.cycle}: no count without kick in band {now['band']} "
                                          f"before the kick window")
                else:
                    taken = int(dut.bandwidth.count_low.value)
                    if taken != low:
                        trace.problems.append(f"cycle {self.cycle}: the logic took n0 {taken}, the count without "
                                              f"kick was {low}")
                    code, fail = logic_ref.bandwidth_trim(count - low, low, now["trim"], self.kp_target)
                    self.pending_count = (now["band"], code, fail)
                    trace.counts.append((now["band"], code, fail, low, count, now["trim"]))
                    if trace.bandwidth is None:
                        trace.bandwidth = (now["band"], code, fail, None)
                        trace.kick_counts = (low, count, now["trim"])
        # the code found reaches the table on the edge after the one that ends the kick window
        if int(dut.bandwidth.write.value) and self.pending_count is not None:
            band, code, fail = self.pending_count
            self.trim_table = logic_ref.with_trim(self.trim_table, band, code)
            self.pending_count = None
            if trace.bandwidth is not None and trace.bandwidth[-1] is None:
                trace.bandwidth = (band, code, fail, self.cycle)
        self.last = now
        return now

    def tap_checks(self, now, released):
        """One tap line under preset and none without it, the middle tap during every count, and at each
        release the tap that cpll.logic_ref picks from the count without kick of the band in use."""
        trace, lines = self.trace, now["tap_lines"]
        if now["preset"] != (lines != 0) or lines & (lines - 1):
            trace.problems.append(f"cycle {self.cycle}: tap lines {lines:#07b} with preset {now['preset']}")
        counting = int(self.dut.search.window.busy.value) or int(self.dut.bandwidth.window.busy.value)
        if counting and now["tap"] != logic_ref.MIDDLE_TAP:
            trace.problems.append(f"cycle {self.cycle}: a count at tap {now['tap']}")
        if released and self.ratio_code is not None:
            tap = self.last.get("tap")
            low = count_without_kick(trace, self.last["band"])
            override = self.control & OVERRIDE and not trace.kick_windows
            expected = logic_ref.MIDDLE_TAP if low is None or override or (trace.steps and self.control &
                                                                           TRIM_OVERRIDE) \
                else logic_ref.preset_tap(low, *self.ratio_code)
            trace.taps.append((self.cycle, tap, low))
            if tap != expected:
                trace.problems.append(f"cycle {self.cycle}: released from tap {tap}, the count {low} gives "
                                      f"{expected}")

    def calibration_checks(self, now):
        trace = self.trace
        if now["cal"] and (not now["hold"] or not now["preset"]):
            trace.problems.append(f"cycle {self.cycle}: cal high without hold and preset")
        if now["cal"] and int(self.dut.sel.value):
            trace.problems.append(f"cycle {self.cycle}: sel {int(self.dut.sel.value):#x} while cal is high")
        if now["kick"] and (not now["hold"] or now["cal"]):
            trace.problems.append(f"cycle {self.cycle}: kick high with hold {now['hold']} and cal {now['cal']}")
        trace.cal_cycles.append((now["cal"], now["pumptrim_i"], now["pumptrim_p"]))

    def window_openings(self, now):
        """Time from the last band, kick or ratio change to the opening of each count window under hold, and
        whether the change that the window waits for (band for the search, ratio for the count without
        kick, kick for the one with it) came since the previous window closed."""
        dut, trace, last = self.dut, self.trace, self.last
        edge_time = self.now - REF_PS
        # a falling edge at this instant may not have reached the counter yet, so the offset is kept
        if not self.fall_times or self.fall_times[-1] != self.now:
            self.count_offset = (len(self.fall_times) - int(dut.edges.count.value)) % COUNT_MODULUS
        if now["hold"]:
            self.changes.update({key: edge_time for key in ("band", "kick", "ratio") if now[key] != last.get(key)})
        for kind, window in (("search", dut.search.window), ("kick", dut.bandwidth.window)):
            busy = int(window.busy.value)
            if busy and not self.window_busy.get(kind) and now["hold"]:
                driver = "band" if kind == "search" else "kick" if now["kick"] else "ratio"
                switched = self.changes.get(driver) is not None and \
                    (self.window_closed is None or self.changes[driver] > self.window_closed)
                change = max(self.changes.values(), default=None)
                if self.count_offset is None:
                    trace.problems.append(f"cycle {self.cycle}: {kind} window opened before any edge was counted")
                else:
                    snapshot = int(window.snapshot.value)
                    behind = (len(self.fall_times) - snapshot - self.count_offset) % COUNT_MODULUS
                    self.openings.append((kind, len(self.fall_times) - behind, change, switched))
            if int(window.done.value):
                self.window_closed = edge_time
            self.window_busy[kind] = busy
        waiting = []
        for kind, counted, change, switched in self.openings:
            if counted < len(self.fall_times):
                try:
                    trace.settles.append((kind, *window_settle(self.fall_times, counted, change), switched))
                except (LookupError, ValueError) as error:
                    trace.problems.append(f"cycle {self.cycle}: {kind} window: {error}")
            else:
                waiting.append((kind, counted, change, switched))
        self.openings = waiting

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
        tap = logic_ref.MIDDLE_TAP if now["tap"] is None else now["tap"]
        self.plant.settle(REF_PS * 1e-12, now["band"], now["hold"], now["preset"], tap)
        frequency = self.plant.frequency(now["band"], now["kick"], now["trim"])
        if self.plant.ratio is not None:
            self.expected_count = frequency / (self.plant.ratio * FREF)

        start = self.now
        # the box opens on the first reference edge after cal rises
        if not now["cal"]:
            self.box_open = None
        elif self.box_open is None:
            self.box_open = start
        dut.ref_clock.value = 1
        await self.run_until(start + HALF_PS, frequency)
        dut.ref_clock.value = 0

        # inputs change on the falling edge, away from the rising edge that samples them
        vlow, vhigh = self.plant.comparators()
        dut.vlow.value = vlow
        dut.vhigh.value = vhigh
        integrated = 0.0 if self.box_open is None else (self.now - self.box_open) * 1e-12
        dut.calsign_i.value = self.plant.calibration_sign("i", now["pumptrim_i"], integrated)
        dut.calsign_p.value = self.plant.calibration_sign("p", now["pumptrim_p"], integrated)
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_write.value = 1
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            if address == TRIM:
                self.pending_trim = data
            if address == KP_TARGET:
                self.kp_target = data / (1 << logic_ref.KP_FRACTION_BITS)
            if address == CONTROL and data & RUN:
                self.run_seen = self.cycle + 2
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
                    record_div=False, kick_gain=plant.KICK_GAIN, raw_ratio=None, writes=()):
        """Reset, program the ratio, the trim and any further registers, then set run."""
        dut = self.dut
        dut.rstb.value = 0
        self.clear_case()
        self.plant.reset()
        self.plant.scale = scale
        self.plant.stuck_band = stuck_band
        self.plant.kick_gain = kick_gain
        self.plant.raw_ratio = {"i": plant.RAW_RATIO_I, "p": plant.RAW_RATIO_P, **(raw_ratio or {})}
        self.record_div = record_div
        self.control = control
        await self.wait_until(self.now + 1)
        # the ref domain resets on a rising edge, so one short pulse under reset stands before the counted cycles
        dut.ref_clock.value = 1
        await self.wait_until(self.now + 1)
        dut.ref_clock.value = 0
        await self.wait_until(self.now + 1)
        await self.cycles(3)
        dut.rstb.value = 1
        self.plant.divider_edge(int(dut.ratio.value))
        await self.cycles(RESET_RELEASE_CYCLES)
        integer, code = ratio_of(frequency)
        self.ratio_code = (integer, code)
        self.writes = [(RATIO, (integer << logic_ref.FRACTION_BITS) | code)]
        if trim_table is not None:
            self.writes.append((TRIM, trim_table))
        self.writes += list(writes)
        self.writes.append((CONTROL, control))
        self.start_cycle = self.cycle + len(self.writes)
        return integer, code


def settled(harness):
    trace = harness.trace
    return bool(trace.lock_cycles) or trace.no_band_cycle is not None


def cal_runs(levels):
    """(level, length) of each run of equal levels."""
    runs = []
    for level in levels:
        if runs and runs[-1][0] == level:
            runs[-1][1] += 1
        else:
            runs.append([level, 1])
    return [tuple(run) for run in runs]


def check_pump_calibration(trace, comparator, problems):
    """The cal pattern and each step's trial code, and the final codes against the reference fed with the
    plant's comparators. Returns the final codes, or None where the calibration did not run."""
    levels = [cal for cal, *_ in trace.cal_cycles]
    runs = cal_runs(levels)
    highs = [(index, length) for index, (level, length) in enumerate(runs) if level]
    if not highs:
        return None
    step = logic_ref.CAL_ZERO_CYCLES + logic_ref.CAL_MEASURE_CYCLES
    if len(highs) != logic_ref.PUMP_LEGS or any(length != logic_ref.CAL_MEASURE_CYCLES for _, length in highs):
        problems.append(f"cal high runs {[length for _, length in highs]}, not {logic_ref.PUMP_LEGS} of "
                        f"{logic_ref.CAL_MEASURE_CYCLES}")
        return None
    gaps = [runs[index - 1][1] for index, _ in highs[1:]]
    if any(gap != logic_ref.CAL_ZERO_CYCLES for gap in gaps):
        problems.append(f"cal low for {gaps} cycles between its high runs, not {logic_ref.CAL_ZERO_CYCLES}")
    first = sum(length for _, length in runs[:highs[0][0]])
    for leg, offset in zip(reversed(range(logic_ref.PUMP_LEGS)), range(0, step * logic_ref.PUMP_LEGS, step)):
        start = first - logic_ref.CAL_ZERO_CYCLES + offset
        codes = {tuple(codes) for _, *codes in trace.cal_cycles[max(start, 0):start + step]}
        if start < 0 or len(codes) != 1 or not all(code >> leg & 1 for code in next(iter(codes))):
            problems.append(f"leg {leg}: codes {sorted(codes)} over its step, not one code with the leg set")
    after = first + step * logic_ref.PUMP_LEGS - logic_ref.CAL_ZERO_CYCLES
    if after >= len(trace.cal_cycles):
        problems.append("the case ended before the pump calibration")
        return None
    final = tuple(trace.cal_cycles[after][1:])
    expected = tuple(logic_ref.pump_calibration(lambda code, pump=pump: comparator(pump, code))[0] for pump in "ip")
    if final != expected:
        problems.append(f"pump codes {final[0]:#05x} and {final[1]:#05x}, the reference {expected[0]:#05x} and "
                        f"{expected[1]:#05x}")
    return final


def sequence_problems(harness):
    """Checks of the start-up sequence that every case shares: the settling before each count under hold,
    the kick counts against the plant, the pump calibration against its reference and the time to the
    release against cpll.logic_ref."""
    trace, problems = harness.trace, []
    for kind, last, first, switched in trace.settles:
        if first < logic_ref.SWITCH_CYCLES or (switched and last >= logic_ref.SWITCH_CYCLES + 1):
            problems.append(f"{kind} window opened between {last:.2f} and {first:.2f} cycles after the last change, "
                            f"not at {logic_ref.SWITCH_CYCLES}")
    for kick, count, expected, band, _ in trace.kick_windows:
        window = logic_ref.LONG_WINDOW
        if expected is None or abs(count - window * expected) >= 1.0 + 1e-9:
            problems.append(f"kick {kick} in band {band}: {count} edges in {window} cycles, the plant gave "
                            f"{window * expected:.2f}")
    control = harness.control
    pump_ran = check_pump_calibration(trace, lambda pump, code: harness.plant.calibration_sign(pump, code, math.inf),
                                      problems) is not None
    if pump_ran == bool(control & PUMP_OVERRIDE):
        problems.append(f"pump calibration {'ran' if pump_ran else 'did not run'} with control {control:#x}")
    # n0 comes from the search, so only the band override counts a window without kick, and every band step
    # in track counts both windows in the new band
    kicks = [kick for kick, *_ in trace.kick_windows]
    expected = [] if control & TRIM_OVERRIDE else ([0, 1] if control & OVERRIDE else [1]) + [0, 1] * len(trace.steps)
    # a case that ends inside a step has not counted its windows yet
    inside_step = bool(trace.steps) and (not trace.releases or trace.releases[-1] < trace.steps[-1])
    if kicks != expected and trace.release_cycle is not None and not inside_step:
        problems.append(f"kick windows {kicks} with control {control:#x}, not {expected}")
    for step, release in zip(trace.steps, [r for r in trace.releases if r > trace.steps[0]] if trace.steps else []):
        expected = logic_ref.step_cycles(trim_override=bool(control & TRIM_OVERRIDE))
        if release - step != expected:
            problems.append(f"hold released {release - step} cycles after the band step, cpll.logic_ref gives "
                            f"{expected}")
    if trace.release_cycle is not None and harness.run_seen is not None:
        measured = trace.release_cycle - 1 - harness.run_seen
        expected = logic_ref.release_cycles(override=bool(control & OVERRIDE), pump_override=bool(control & PUMP_OVERRIDE),
                                            trim_override=bool(control & TRIM_OVERRIDE))
        if measured != expected:
            problems.append(f"hold released {measured} cycles after run, cpll.logic_ref gives {expected}")
    elif trace.release_cycle is None:
        problems.append("hold and preset were never released")
    return problems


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
        problems.append(f"status register {status:#x}, pins {pins:#x} with no calibration flag")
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
            x = plant.window_count(tuning.frequency(band, preset_vci), window)
            target = plant.window_count((integer + code / (1 << logic_ref.FRACTION_BITS)) * FREF, window)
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
        # every count under hold runs the divider at its own ratio while the div domain is in reset, and
        # before the sequence starts the div domain holds the register block's reset ratio, 14 and 0
        if not rstb and ratio in (logic_ref.COUNT_RATIO, RESET_N):
            ratio = logic.ratio
        if (ratio, sel, swap) != (logic.ratio, logic.sel, logic.swap):
            if mismatches < 3:
                problems.append(f"divider edge {m}: ratio {ratio}, sel {sel:#010x}, swap {swap}, the model "
                                f"{logic.ratio}, {logic.sel:#010x}, {logic.swap}")
            mismatches += 1
        full += sel == 0xFFFFFFFF and rstb
        if rstb:
            logic.update()
    updates = sum(rstb for rstb, *_ in trace.div_records)
    if not any(not rstb and ratio == logic_ref.COUNT_RATIO for rstb, ratio, *_ in trace.div_records):
        problems.append(f"the divider never ran at {logic_ref.COUNT_RATIO} for the counts under hold")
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


async def band_step_case(harness, frequency):
    """A band step in track: the new band is counted again, its table entry takes the code that cpll.logic_ref
    picks from those counts in place of the one written, and the preset returns to the tap that its own count
    picks before the release."""
    band = next(b for b in range(plant.BANDS) if harness.tuning.middle(b) >= frequency)
    written = logic_ref.with_trim(TRIM_TABLE, band + 1, 3)
    await harness.start(frequency, trim_table=written)
    await harness.cycles(START_CYCLES, settled)
    if not harness.trace.lock_cycles:
        return "band_step", list(harness.trace.problems) + ["no lock before the step"], ""
    band = harness.last["band"]
    high = harness.tuning.edges(band)[1]
    harness.plant.scale = frequency / (high * 1.03)
    await harness.cycles(1500, lambda h: h.last["band"] != band and h.last["lock"])
    await harness.cycles(AFTER_CYCLES)
    trace = harness.trace
    problems = list(trace.problems)
    if len(trace.counts) != 2 or trace.counts[-1][0] != band + 1:
        return "band_step", problems + [f"bandwidth counts in bands {[c[0] for c in trace.counts]}, not {band} "
                                        f"and then {band + 1}"], ""
    stepped, code, fail, low, count, present = trace.counts[-1]
    table = await harness.read(TRIM)
    if logic_ref.trim_of(table, stepped) != code or fail:
        problems.append(f"band {stepped}: table entry {logic_ref.trim_of(table, stepped)}, bwcal_fail {int(fail)}, "
                        f"the step's counts give {code}")
    if code == logic_ref.trim_of(written, stepped):
        problems.append(f"the step's code {code} equals the written entry, so the case does not show the count")
    if harness.last["band"] != stepped or not harness.last["lock"]:
        problems.append(f"band {harness.last['band']}, lock {harness.last['lock']} after the step")
    taps = [tap for _, tap, _ in trace.taps]
    return "band_step", problems, (f"{frequency / 1e9:.3f} GHz, band {band} to {stepped}: n0 {low}, n1 {count} at the "
                                   f"written trim {present}, code {code}, preset taps {taps} at the releases, "
                                   f"step to release {trace.releases[-1] - trace.steps[0]} cycles")


def first_box_errors(records, integer, code):
    """e(m) of each divider edge from the first after each release of the div domain's reset, in VCO periods:
    the lag behind the ideal edges, taken as 0 at that first edge, less the units of its box over 32."""
    runs, run = [], None
    for rstb, ratio, sel, _ in records:
        if not rstb:
            run = None
            continue
        if run is None:
            run = dict(lag=0.0, errors=[])
            runs.append(run)
        run["errors"].append(run["lag"] - bin(sel).count("1") / logic_ref.UNITS)
        run["lag"] += ratio - integer - code / (1 << logic_ref.FRACTION_BITS)
    return [r["errors"] for r in runs]


async def first_box_case(harness, frequency):
    """The first box after each release of the div domain's reset, at start-up and after a band step, must
    carry the units of its own lag, as every later box does: e(m) within one unit either side of 0."""
    integer, code = await harness.start(frequency, record_div=True)
    await harness.cycles(START_CYCLES, settled)
    if not harness.trace.lock_cycles:
        return "first_box", list(harness.trace.problems) + ["no lock"], ""
    band = harness.last["band"]
    harness.plant.scale = frequency / (harness.tuning.edges(band)[1] * 1.03)
    await harness.cycles(1500, lambda h: h.last["band"] != band and h.last["lock"])
    problems = list(harness.trace.problems)
    runs = first_box_errors(harness.trace.div_records, integer, code)
    if len(runs) != 2:
        problems.append(f"{len(runs)} releases of the div domain, not 2")
    worst = 0.0
    for index, errors in enumerate(runs):
        if len(errors) < 64:
            problems.append(f"release {index}: only {len(errors)} edges recorded")
            continue
        bad = [m for m, e in enumerate(errors[:64]) if abs(e) >= 1 / logic_ref.UNITS]
        if bad:
            problems.append(f"release {index}: e(m) beyond one unit at edges {bad[:5]}, e(0) {errors[0]:.4f}")
        worst = max(worst, abs(errors[0]))
    return "first_box", problems, (f"{frequency / 1e9:.4f} GHz, N {integer}, {len(runs)} releases, largest |e(0)| "
                                   f"{worst * logic_ref.UNITS:.3f} units")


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
    return "override", problems, (f"{frequency / 1e9:.3f} GHz in band {band}, trim {harness.last['trim']} after the "
                                  f"kick count (default {logic_ref.trim_of(DEFAULT_TRIM, band)})")


async def pump_case(harness, name, raw_ratio, expect_fail):
    """The pump calibration against the plant's comparators: each code within one LSB of the weight that
    balances its pump, or, where the trim cannot bracket the ratio, the code at its end and the flag."""
    await harness.start(tuning_middle(harness, 3), raw_ratio=raw_ratio)
    await harness.cycles(START_CYCLES, settled)
    trace, now = harness.trace, harness.last
    problems = list(trace.problems)
    codes = check_pump_calibration(trace, lambda pump, code: harness.plant.calibration_sign(pump, code, math.inf),
                                   problems)
    status = await harness.read(STATUS)
    read = await harness.read(PUMP_TRIM)
    pins = (now["pumptrim_i"], now["pumptrim_p"])
    if (read & 0x3FF, read >> 16 & 0x3FF) != pins:
        problems.append(f"pump trim register {read:#010x}, pins {pins}")
    flags = (bool(status & PUMPCAL_FAIL_I), bool(status & PUMPCAL_FAIL_P))
    details = []
    for index, pump in enumerate("ip"):
        answer = harness.plant.pump_answer(pump)
        weight = plant.trim_weight(pins[index])
        if flags[index] != expect_fail[index]:
            problems.append(f"pumpcal_fail_{pump} {int(flags[index])}, expected {int(expect_fail[index])}")
        if expect_fail[index]:
            end = 0 if answer < 0 else logic_ref.PUMP_FULL
            if pins[index] != end:
                problems.append(f"pump {pump}: code {pins[index]:#05x} where the trim ends at {end:#05x}")
        elif abs(weight - answer) > 1.0:
            problems.append(f"pump {pump}: weight {weight} LSB, the plant balances at {answer:.2f}")
        ratio = harness.plant.pump_ratio(pump, pins[index])
        details.append(f"{pump} raw {harness.plant.raw_ratio[pump]:.3f} code {pins[index]:#05x} ({weight} LSB, "
                       f"answer {answer:.1f}) ratio {ratio:.4f} flag {int(flags[index])}")
    if codes is None:
        problems.append("no pump calibration ran")
    if not expect_fail[0] and not expect_fail[1] and not now["lock"]:
        problems.append("no lock")
    return name, problems, ", ".join(details)


async def pump_override_case(harness):
    """Codes written with the pump override: no calibration runs and the codes stay as written."""
    codes = (0x155, 0x2AA)
    await harness.start(tuning_middle(harness, 3), control=ENABLES | PUMP_OVERRIDE,
                        writes=[(PUMP_TRIM, codes[0] | codes[1] << 16)])
    await harness.cycles(START_CYCLES, settled)
    trace, now = harness.trace, harness.last
    problems = list(trace.problems)
    if any(cal for cal, *_ in trace.cal_cycles):
        problems.append("cal rose under the pump override")
    if (now["pumptrim_i"], now["pumptrim_p"]) != codes:
        problems.append(f"pump codes {now['pumptrim_i']:#05x} and {now['pumptrim_p']:#05x}, written "
                        f"{codes[0]:#05x} and {codes[1]:#05x}")
    if not now["lock"]:
        problems.append("no lock")
    return "pump_override", problems, f"codes {now['pumptrim_i']:#05x} and {now['pumptrim_p']:#05x} as written"


async def bandwidth_case(harness, name, kick_gain, expect_fail, band=3):
    """The kick count at band's mid-window frequency: the code within one of the plant's best, or, where the
    ring does not follow the kick or no code reaches the target, bwcal_fail and trim 8. The code must also
    be the one that cpll.logic_ref picks from the logic's own counts, and it must replace only that band's
    entry of the table."""
    await harness.start(tuning_middle(harness, band), kick_gain=kick_gain)
    await harness.cycles(START_CYCLES, settled)
    trace, now = harness.trace, harness.last
    problems = list(trace.problems)
    if trace.bandwidth is None or trace.bandwidth[-1] is None:
        return name, problems + ["no kick count reached the release"], ""
    kept, code, fail, _ = trace.bandwidth
    low, high, present = trace.kick_counts
    status = await harness.read(STATUS)
    table = await harness.read(TRIM)
    counts = await harness.read(KICK_COUNTS)
    if (counts & 0xFFFF, counts >> 16) != (low, high):
        problems.append(f"kick count register {counts:#010x}, the windows counted {low} and {high}")
    if table != logic_ref.with_trim(TRIM_TABLE, kept, code):
        problems.append(f"trim table {table:#010x}, {TRIM_TABLE:#010x} with band {kept} at {code} expected")
    if bool(status & BWCAL_FAIL) != fail:
        problems.append(f"bwcal_fail {int(bool(status & BWCAL_FAIL))}, cpll.logic_ref gives {int(fail)}")
    best = best_trim(harness.plant.kick_shift, harness.kp_target)
    if fail != expect_fail:
        problems.append(f"bwcal_fail {int(fail)}, expected {int(expect_fail)}")
    if expect_fail and code != logic_ref.MIDDLE_TRIM:
        problems.append(f"trim {code} after a failed count, not {logic_ref.MIDDLE_TRIM}")
    if not expect_fail and abs(code - best) > 1:
        problems.append(f"trim {code}, the plant's best is {best}")
    if not now["lock"]:
        problems.append("no lock")
    shift = harness.plant.kick_shift(code)
    return name, problems, (f"band {kept}, n0 {low}, n1 {high} at trim {present}, d/n0 {(high - low) / low:.4f}, "
                            f"trim {code} (plant's best {best}, d/n0 {shift:.4f} against {harness.kp_target:.4f}), "
                            f"bwcal_fail {int(fail)}")


async def ratio_write_case(harness, frequency):
    """A new ratio written during the search: the search and the divider keep the ratio latched at the
    start, and the register reads the new one."""
    integer, code = await harness.start(frequency, record_div=True)
    written = integer + 3
    await harness.cycles(logic_ref.BIAS_CYCLES + 60)
    if not harness.last["hold"] or harness.trace.searched_cycle is not None:
        return "ratio_write", ["the write came outside the search"], ""
    harness.writes.append((RATIO, written << logic_ref.FRACTION_BITS))
    await harness.cycles(START_CYCLES, settled)
    trace = harness.trace
    problems = list(trace.problems)
    check_search(harness, integer, code, problems)
    ratios = {ratio for _, ratio, *_ in trace.div_records}
    if written in ratios or not ratios <= {integer, integer + 1, logic_ref.COUNT_RATIO}:
        problems.append(f"divide ratios {sorted(ratios)} with {integer} latched and {written} written")
    read = await harness.read(RATIO)
    if read >> logic_ref.FRACTION_BITS != written:
        problems.append(f"ratio register {read:#x} after {written} was written")
    if not harness.last["lock"]:
        problems.append("no lock")
    return "ratio_write", problems, (f"{frequency / 1e9:.3f} GHz, N {integer} latched, {written} written during the "
                                     f"search, divide ratios {sorted(ratios)}")


async def settle_case(harness, frequency):
    """The settling before every count under hold, from the band, kick or ratio change that precedes it."""
    await harness.start(frequency)
    await harness.cycles(START_CYCLES, settled)
    trace = harness.trace
    problems = list(trace.problems)
    kinds = [kind for kind, *_ in trace.settles]
    if kinds.count("search") != 5 or kinds.count("kick") != 1:
        problems.append(f"settling measured before {kinds.count('search')} search and {kinds.count('kick')} kick "
                        f"windows, not 5 and 1")
    switched = [(last, first) for _, last, first, change in trace.settles if change]
    if len(switched) != len(trace.settles):
        problems.append(f"{len(trace.settles) - len(switched)} windows without a change since the one before, "
                        f"so the case does not measure every window")
    if not switched:
        return "settle_time", problems, ""
    return "settle_time", problems, (f"{len(switched)} windows, first counted edge {min(f for _, f in switched):.2f} "
                                     f"to {max(f for _, f in switched):.2f} cycles after the change, last edge left "
                                     f"out {min(l for l, _ in switched):.2f} to {max(l for l, _ in switched):.2f}")


def tuning_middle(harness, band):
    return harness.tuning.middle(band)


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
    for name in ("ref_clock", "div1", "vlow", "vhigh", "calsign_i", "calsign_p", "reg_write"):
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
    plan.append(("band_step", lambda: band_step_case(harness, tuning.middle(3))))
    plan.append(("first_box", lambda: first_box_case(harness, (14 + 0.3) * FREF)))
    plan.append(("override", lambda: override_case(harness, tuning.middle(1), 1)))

    # calibrations, the latched ratio and the settling before each count
    plan.append(("pump_calibration", lambda: pump_case(harness, "pump_calibration", None, (False, False))))
    plan.append(("pump_calibration_fail", lambda: pump_case(harness, "pump_calibration_fail",
                                                            dict(i=RAW_RATIO_LOW, p=RAW_RATIO_HIGH), (True, True))))
    plan.append(("pump_override", lambda: pump_override_case(harness)))
    for band in (1, 3, 6):
        name = f"bandwidth_band{band}"
        plan.append((name, lambda n=name, b=band: bandwidth_case(harness, n, plant.KICK_GAIN, False, b)))
    plan.append(("bandwidth_no_response", lambda: bandwidth_case(harness, "bandwidth_no_response", 0.0, True)))
    plan.append(("bandwidth_too_weak", lambda: bandwidth_case(harness, "bandwidth_too_weak", KICK_WEAK, True)))
    plan.append(("bandwidth_too_strong", lambda: bandwidth_case(harness, "bandwidth_too_strong", KICK_STRONG, True)))
    plan.append(("ratio_write", lambda: ratio_write_case(harness, 3.575e9)))
    plan.append(("settle_time", lambda: settle_case(harness, 3.575e9)))

    only = os.environ.get("LOGIC_ONLY")
    chosen = set(only.split(",")) if only else None
    if chosen and chosen - {name for name, _ in plan}:
        raise ValueError(f"no case named {sorted(chosen - {name for name, _ in plan})}")
    cases = []
    for name, run in plan:
        if chosen is None or name in chosen:
            found, problems, detail = await run()
            cases.append((found, problems + sequence_problems(harness), detail))

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump([dict(name=name, problems=problems, detail=detail) for name, problems, detail in cases],
                  handle, indent=1)
