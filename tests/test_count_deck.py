import re

import numpy as np
import pytest

from cpll import calibration_model, count_deck, logic_ref, loop_deck, spice

VDD = 0.7
STEP = 1e-12
RAMP = 10e-12
LENGTH = 2.5e-9
# the module's own settling times, before the fixture below moves the free start's
SETTLES = (count_deck.SETTLE, count_deck.HELD_SETTLE)


def wave(t, rises, high, vdd=VDD):
    """A trapezoid clock with its rising edges' mid-points at rises and each high for high seconds (one
    value, or one for each edge)."""
    points, levels = [-1.0], [0.0]
    for rise, high in zip(rises, np.broadcast_to(high, np.shape(rises))):
        points += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(t, points, levels, left=0.0, right=0.0)


@pytest.fixture(autouse=True)
def window_of_the_cases(monkeypatch):
    # the cases below are timed for a window from 2 to 4.5 ns
    monkeypatch.setattr(count_deck, "SETTLE", 2e-9)


def clock_rises(f, first, stop):
    return np.arange(first, stop, 1 / f)


def table(clk_rises, clk_high, div_rises=(), stop=None):
    stop = count_deck.SETTLE + LENGTH if stop is None else stop
    t = np.arange(0, stop + STEP / 2, STEP)
    start = count_deck.SETTLE
    return {"time": t, "v(clk0)": wave(t, clk_rises, clk_high), "v(div1)": wave(t, div_rises, 100e-12),
            "v(xpll.np)": 0.26 + 0.01 * t / stop, "v(xpll.ni)": np.full_like(t, 0.31),
            count_deck.DIODE: np.where(t >= start, 2e-6 + 2e-6 * (t - start) / (stop - start), 99e-6)}


# ring frequency

def test_window_reads_a_known_clock_after_its_start():
    f = 4.6e9
    # 3 GHz before the window, so that an edge taken before it moves the answer, and a high time that
    # grows edge by edge, so that falling edges would read 3% low
    rises = np.r_[clock_rises(3e9, 0.1e-9, 1.6e-9), clock_rises(f, 2.03e-9, 4.5e-9)]
    found = count_deck.window(table(rises, np.linspace(40e-12, 150e-12, rises.size)), VDD)
    assert found["f"] == pytest.approx(f, rel=1e-4)
    assert abs(found["drift"]) < 1e-6


def test_window_keeps_one_of_two_rows_at_the_same_time():
    f = 4.6e9
    data = table(clock_rises(f, 0.03e-9, 4.5e-9), 0.5 / f)
    index = np.searchsorted(data["time"], 3e-9)
    doubled = {name: np.insert(values, index, values[index]) for name, values in data.items()}
    assert count_deck.window(doubled, VDD)["f"] == pytest.approx(f, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_drift_follows_the_clock_in_both_directions(sign):
    # the clock moves from 4.4 to 4.8 GHz across the window, or back
    edges = 12
    f = np.linspace(4.6e9 - sign * 0.2e9, 4.6e9 + sign * 0.2e9, edges)
    rises = 2.03e-9 + np.r_[0.0, np.cumsum(1 / f[:-1])]
    found = count_deck.window(table(rises, 0.4 / 4.8e9), VDD)
    assert np.sign(found["drift"]) == sign
    assert 0.02 < abs(found["drift"]) < 0.1


# summing node and diode

def test_window_means_are_taken_over_the_window():
    f = 4.6e9
    data = table(clock_rises(f, 0.03e-9, 4.5e-9), 0.5 / f)
    found = count_deck.window(data, VDD)
    # the diode ramps from 2 to 4 uA in the window and carries 99 uA before it
    assert found["isum"] == pytest.approx(3e-6 * 16, rel=1e-3)
    assert count_deck.DIODE_M == 16
    assert found["vnp"] == pytest.approx(0.26 + 0.01 * 3.25 / 4.5, rel=1e-4)
    assert found["vnp_end"] == pytest.approx(0.27)
    assert found["vci"] == pytest.approx(0.31)


# divider ratio

def divided(skip=0):
    """A 4.6 GHz clk0 over 12 ns and div1 rising 30 ps after every tenth clk0 edge, with skip edges added
    to the third division."""
    f = 4.6e9
    clk = clock_rises(f, 0.03e-9, 12e-9)
    picks = [0, 10, 20]
    while picks[-1] + 10 + skip < clk.size:
        picks.append(picks[-1] + 10 + (skip if len(picks) == 3 else 0))
    return table(clk, 0.5 / f, clk[picks] + 30e-12, stop=12e-9)


def test_divider_at_a_tenth_gives_ratios_of_10():
    ratios = count_deck.window(divided(), VDD)["ratios"]
    assert len(ratios) >= 3 and set(ratios) == {10}


@pytest.mark.parametrize("skip, ratio", [(1, 11), (-1, 9)])
def test_a_divider_off_by_one_edge_shows_in_the_ratios(skip, ratio):
    ratios = count_deck.window(divided(skip), VDD)["ratios"]
    assert ratios.count(ratio) == 1 and set(ratios) == {10, ratio}


# missing or short input

def test_fewer_than_four_edges_after_the_start_fail():
    # edges every 217 ps from 0.03 ns put three between 2 and 2.65 ns and a fourth at 2.86 ns
    f = 4.6e9
    assert count_deck.window(table(clock_rises(f, 0.03e-9, 2.9e-9), 0.5 / f, stop=2.9e-9), VDD)["f"] == \
        pytest.approx(f)
    with pytest.raises(spice.SimulationError, match="3 rising edges"):
        count_deck.window(table(clock_rises(f, 0.03e-9, 2.65e-9), 0.5 / f, stop=2.65e-9), VDD)
    with pytest.raises(spice.SimulationError):
        count_deck.window(table(clock_rises(f, 0.03e-9, 4.5e-9), 0.5 / f), VDD, start=4.4e-9)


def test_a_clock_that_stops_inside_the_window_fails():
    f = 4.6e9
    with pytest.raises(spice.SimulationError, match="stops toggling"):
        count_deck.window(table(clock_rises(f, 0.03e-9, 3.5e-9), 0.5 / f), VDD)


@pytest.mark.parametrize("column", ["v(clk0)", "v(div1)", "v(xpll.np)", "v(xpll.ni)", count_deck.DIODE])
def test_a_missing_column_fails(column):
    f = 4.6e9
    data = table(clock_rises(f, 0.03e-9, 4.5e-9), 0.5 / f)
    del data[column]
    with pytest.raises(KeyError):
        count_deck.window(data, VDD)


# counts and trim

def test_counted_gives_the_logic_counts_and_trim():
    # 64 cycles at ratio 10: 64 f / 2.5 GHz gives 117.70 and 162.18, so n0 117 and n1 162. the target is
    # 125 * 117 * (30 + 14) = 643500 against 45 * 256 * (30 + 2c), nearest at c = 13 (645120)
    low, high = dict(f=4.5978e9), dict(f=6.3352e9)
    found = count_deck.counted(low, high, 7, kp_target=125 / 256)
    assert found == dict(n0=117, n1=162, d=45, trim=13, failed=False)
    assert found["n0"] == calibration_model.edge_count(4.5978e9)
    assert (found["trim"], found["failed"]) == logic_ref.bandwidth_trim(45, 117, 7, 125 / 256)
    # swapping the windows leaves no gain, which fails the count
    assert count_deck.counted(high, low, 7, kp_target=125 / 256)["failed"]


# deck levels and control

def test_knobs_set_each_bit_in_order():
    found = count_deck.knobs(5, 7, 1)
    assert found == dict(b0=1, b1=0, b2=1, t0=1, t1=1, t2=1, t3=0, kick=1)
    found = count_deck.knobs(6, 8, 0)
    assert (found["b0"], found["b1"], found["b2"]) == (0, 1, 1)
    assert (found["t0"], found["t3"], found["kick"]) == (0, 1, 0)


@pytest.mark.parametrize("band, trim, kick", [(8, 7, 0), (-1, 7, 0), (5, 16, 0), (5, -1, 0), (5, 7, 2), (5, 7, -1)])
def test_knobs_out_of_range_fail(band, trim, kick):
    with pytest.raises(ValueError):
        count_deck.knobs(band, trim, kick)


def test_deck_off_the_trim_table_fails():
    band = 2
    wrong = (logic_ref.logic_trims()[band] + 1) % logic_ref.TRIM_CODES
    with pytest.raises(ValueError, match=f"band {band}"):
        count_deck.deck(band, wrong, 0, 0.3, 0.27, LENGTH)


def test_control_runs_the_window_and_writes_every_probe():
    lines = count_deck.control(LENGTH).splitlines()
    assert "option klu" in lines
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][2]) == pytest.approx(count_deck.SETTLE + LENGTH)
    assert float(tran[0][1]) == pytest.approx(count_deck.STEP)
    wrdata = [line.split() for line in lines if line.startswith("wrdata ")]
    assert len(wrdata) == 1 and wrdata[0][1] == "count.txt"
    assert wrdata[0][2:] == [*count_deck.PROBES, count_deck.DIODE]
    assert "v(clk0)" in count_deck.PROBES and "v(div1)" in count_deck.PROBES
    assert "tran 2.000e-12 " in count_deck.control(LENGTH, step=2e-12)


# free starts and runs made again with np held

def fake_runs(monkeypatch, ends, fail_free=()):
    """run() replaced by canned windows: kick low at 4.5978 GHz, kick high at 6.3352 GHz from a free start
    and 6.30 GHz from a held one. A free run's np starts at 0.29 V and ends at the next of ends; a free
    start of a kick level in fail_free has no operating point."""
    calls = []
    ends = iter(ends)

    def run(band, trim, kick, vci, vnp, length, free=True):
        assert length == pytest.approx(count_deck.WINDOW_PERIODS / 4.0e9)
        calls.append((kick, vnp, free))
        if free and kick in fail_free:
            raise spice.OpFailed("no operating point", 7.0)
        if kick == 0:
            return dict(f=4.5978e9, vnp_start=0.27, vnp_end=0.2705, free=free), 40.0
        if not free:
            return dict(f=6.30e9, vnp_start=vnp, vnp_end=vnp + 0.01, free=free), 60.0
        return dict(f=6.3352e9, vnp_start=0.29, vnp_end=next(ends), free=free), 50.0

    monkeypatch.setattr(count_deck, "run", run)
    return calls


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_a_free_run_whose_np_moved_is_made_again_held_from_its_end(monkeypatch, offset):
    calls = fake_runs(monkeypatch, [0.29 + offset])
    found, used = count_deck.count(5, 7, 0.3, 0.26, 0.28, 4.0e9)
    assert calls == [(0, 0.26, True), (1, 0.28, True), (1, 0.29 + offset, False)]
    assert found["reruns"] == 1 and used == pytest.approx(150.0)
    # the held run's window is the one counted: 64 * 6.30 / 2.5 = 161.28
    assert found["high"]["f"] == 6.30e9 and (found["n0"], found["n1"], found["d"]) == (117, 161, 44)
    assert found["band"] == 5 and found["c0"] == 7


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_a_free_run_whose_np_kept_its_start_runs_once(monkeypatch, offset):
    calls = fake_runs(monkeypatch, [0.29 + offset])
    found, used = count_deck.count(5, 7, 0.3, 0.26, 0.28, 4.0e9)
    assert calls == [(0, 0.26, True), (1, 0.28, True)]
    assert found["reruns"] == 0 and used == pytest.approx(90.0)
    assert (found["n0"], found["n1"], found["d"]) == (117, 162, 45)
    assert found["trim"] == count_deck.counted(found["low"], found["high"], 7)["trim"]


@pytest.mark.parametrize("kick", [0, 1])
def test_a_free_start_without_an_operating_point_is_made_again_held_at_the_guess(monkeypatch, kick):
    calls = fake_runs(monkeypatch, [0.29], fail_free=(kick,))
    found, used = count_deck.count(5, 7, 0.3, 0.26, 0.28, 4.0e9)
    guess = (0.26, 0.28)[kick]
    assert (kick, guess, True) in calls and (kick, guess, False) in calls
    assert found["reruns"] == 1 and [found["low"], found["high"]][kick]["free"] is False
    assert [found["low"], found["high"]][1 - kick]["free"] is True
    # the failed start's analysis time is counted: 7 s beside the two windows' own
    assert used == pytest.approx((40.0 + 50.0, 60.0 + 40.0)[kick] + 7.0)


def test_a_held_run_that_fails_its_operating_point_fails_the_count(monkeypatch):
    def run(band, trim, kick, vci, vnp, length, free=True):
        raise spice.OpFailed("no operating point", 7.0)

    monkeypatch.setattr(count_deck, "run", run)
    with pytest.raises(spice.OpFailed):
        count_deck.count(5, 7, 0.3, 0.26, 0.28, 4.0e9)


def test_count_all_keys_each_count_by_band(monkeypatch):
    def run(band, trim, kick, vci, vnp, length, free=True):
        assert length == pytest.approx(count_deck.WINDOW_PERIODS / (1e9 * band))
        return dict(f=(4.0e9 + 0.1e9 * band) * (1.4 if kick else 1.0), vnp_start=vnp, vnp_end=vnp, free=free), 10.0

    monkeypatch.setattr(count_deck, "run", run)
    found, used = count_deck.count_all([(3, 6, 0.3, 0.26, 0.28, 3e9), (6, 7, 0.3, 0.27, 0.29, 6e9)])
    assert sorted(found) == [3, 6] and used == pytest.approx(40.0)
    assert found[3]["c0"] == 6 and found[3]["n0"] == calibration_model.edge_count(4.3e9)
    assert found[6]["c0"] == 7 and found[6]["n0"] == calibration_model.edge_count(4.6e9)


# the starting state's held and free nodes

STATE = {"xpll.np": 0.29, "xpll.qp": 0.291, "xpll.ni": 0.3, "xpll.qi": 0.3, "xpll.vbp": 0.4, "xpll.irep": 0.2,
         "xpll.xfilter.kickb": 0.7, "xpll.ph0": 0.7, "xpll.xring.vref": 0.285}


def lines_of(text, kind):
    return [name for line in text.splitlines() if line.startswith(kind + " ")
            for name in re.findall(r"v\(([^)]+)\)=", line)]


def test_a_free_start_leaves_the_pump_nodes_to_nodesets():
    text = count_deck.start_lines(STATE, free=True)
    assert sorted(lines_of(text, ".nodeset")) == ["xpll.irep", "xpll.np", "xpll.qp", "xpll.vbp", "xpll.xfilter.kickb"]
    assert sorted(lines_of(text, ".ic")) == ["xpll.ni", "xpll.ph0", "xpll.qi", "xpll.xring.vref"]
    assert "v(xpll.np)=0.29 " in text + " " and "v(xpll.qp)=0.291" in text


def test_a_held_start_holds_every_node():
    text = count_deck.start_lines(STATE, free=False)
    assert sorted(lines_of(text, ".ic")) == sorted(STATE) and not lines_of(text, ".nodeset")


def test_start_lines_keep_eight_nodes_a_line():
    state = {f"xpll.xfilter.n{k}": 0.1 for k in range(17)}
    lines = count_deck.start_lines(state, free=True).splitlines()
    assert [len(re.findall("=", line)) for line in lines] == [8, 8, 1]


def test_a_held_start_settles_longer_than_a_free_one():
    assert SETTLES[1] > SETTLES[0]
    tran = [line.split() for line in count_deck.control(LENGTH, settle=count_deck.HELD_SETTLE).splitlines()
            if line.startswith("tran")]
    assert float(tran[0][2]) == pytest.approx(count_deck.HELD_SETTLE + LENGTH)


@pytest.mark.parametrize("f", [2.0e9, 6.0e9])
def test_the_window_holds_its_periods_at_any_frequency(f):
    assert count_deck.window_length(f) * f == pytest.approx(count_deck.WINDOW_PERIODS)
    assert count_deck.window_length(f / 2) == pytest.approx(2 * count_deck.window_length(f))
    # at least four rising edges are needed to read the frequency
    assert count_deck.WINDOW_PERIODS >= 5


@pytest.mark.parametrize("f", [0.0, -1e9, float("nan")])
def test_no_window_for_a_ring_without_a_frequency(f):
    with pytest.raises(ValueError):
        count_deck.window_length(f)


# held logic inside the top cell

def ic_nodes(text):
    assert text and all(line.startswith(".ic v(") for line in text.splitlines())
    return re.findall(r"v\(([^)]+)\)=", text)


def test_held_logic_with_a_prefix_keeps_the_top_cell_nodes():
    state = {"xpll.ckd": 0.7}
    every = ic_nodes(loop_deck.held_logic(state, VDD))
    inside = ic_nodes(loop_deck.held_logic(state, VDD, prefix="xpll."))
    assert inside and all(name.startswith("xpll.") for name in inside)
    assert "band0" in every and "band0" not in inside
    assert inside == [name for name in every if name.startswith("xpll.")]
    assert "xpll.ckd" not in inside and "xpll.tapd1" in inside
