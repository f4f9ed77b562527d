import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from cpll import calibration_model, logic_ref, params, spice  # noqa: E402


def test_trim_table_reads_band_zero_from_the_lowest_nibble():
    text = "module x #(\n  parameter logic [31:0] TRIM_DEFAULT = 32'h1234_567F,\n"
    assert logic_ref.reset_trims(text) == [15, 7, 6, 5, 4, 3, 2, 1]
    assert logic_ref.reset_trims("parameter logic [31:0] TRIM_DEFAULT = 32'h8888888A;") == [10] + [8] * 7


def test_trim_table_missing_or_short_fails():
    with pytest.raises(ValueError):
        logic_ref.reset_trims("parameter logic [31:0] TRIM = 32'h8888_888F,")
    with pytest.raises(ValueError):
        logic_ref.reset_trims("parameter logic [15:0] TRIM_DEFAULT = 16'h888F,")


def test_logic_trims_read_the_logic_top():
    assert len(logic_ref.logic_trims()) == 8
    assert all(0 <= trim <= 15 for trim in logic_ref.logic_trims())


def log_lines(point=0, sink=-0.2e-6, up=6.4e-6, irep=12e-6, ri="2.800000e-01", drop=None):
    lines = []
    for pump in ("ni", "np"):
        lines += [f"current {point} {pump}{j} {sink * (1 + j / 100):.6e}" for j in range(32)]
    lines += [f"current {point} upi {up:.6e}", f"current {point} upp {up:.6e}", f"current {point} irep {irep:.6e}"]
    lines += [f"node {point} ri {ri}", f"node {point} rp 2.600000e-01"]
    if drop is not None:
        lines = [line for line in lines if line.split()[2] != drop]
    return "\n".join(lines)


def test_currents_are_read_per_point_and_unit():
    text = "noise\n" + log_lines(0) + "\n" + log_lines(1, sink=-0.4e-6)
    points = model.read_currents(text, 2)
    assert points[0]["units_i"][5] == pytest.approx(0.2e-6 * 1.05)
    assert points[1]["units_p"][31] == pytest.approx(0.4e-6 * 1.31)
    assert points[0]["up_p"] == pytest.approx(6.4e-6)
    assert points[1]["irep"] == pytest.approx(12e-6)
    assert points[1]["ri"] == pytest.approx(0.28) and points[0]["rp"] == pytest.approx(0.26)


def test_missing_or_reversed_currents_fail():
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(drop="np7"), 1)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(), 2)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(sink=0.2e-6), 1)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(up=-6.4e-6), 1)


@pytest.mark.parametrize("change", [dict(drop="ri"), dict(drop="rp"), dict(ri="nan"), dict(ri="0.2.8")])
def test_missing_or_garbled_replica_nodes_fail(change):
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(**change), 1)


def test_units_control_has_an_operating_point_per_point():
    text = model.units_control([dict(vci=0.3, vnp=0.27, trim=8), dict(vci=0.3, vnp=0.27, trim=9)])
    assert text.count("\nop\n") + text.startswith("op\n") == 2
    assert "alter etrim0 gain=0" in text and "alter etrim3 gain=0" in text
    assert "alter etrim1 gain=1" in text and "reset" not in text
    assert text.count("echo current 1 ") == 67
    assert "let q = v(x2.ri)" in text and text.count("echo node 1 ") == 2
    with pytest.raises(ValueError):
        model.units_control([dict(vci=0.3, vnp=0.27)])


def test_sweep_control_takes_each_value_once():
    text = model.sweep_control([0.24, 0.25, 0.26, 0.27])
    assert text.startswith("dc vnp 0.24 0.2725 0.01\n")
    assert text.count("echo current 3 ") == 67 and "echo current 4 " not in text
    assert "let q = v(x2.rp)[3]" in text
    for values in ([0.24], [0.24, 0.26, 0.27], [0.26, 0.25]):
        with pytest.raises(ValueError):
            model.sweep_control(values)


def test_sweep_is_read_point_by_point_and_its_length_checked():
    log = "sweep points 2\n" + log_lines(0) + "\n" + log_lines(1, sink=-0.4e-6)
    points = model.read_sweep(log, [0.25, 0.26])
    assert points[1]["units_p"][0] == pytest.approx(0.4e-6)
    for text in (log.replace("sweep points 2", "sweep points 3"), log.replace("sweep points 2\n", "")):
        with pytest.raises(spice.SimulationError):
            model.read_sweep(text, [0.25, 0.26])


def test_isum_follows_the_diode_rows():
    table = {0: [dict(vnp=0.25, isum=20e-6), dict(vnp=0.27, isum=40e-6)], 1: [dict(vnp=0.29, isum=60e-6)]}
    assert model.isum_at(table, 0.26) == pytest.approx(30e-6)
    assert model.isum_at(table, 0.28) == pytest.approx(50e-6)
    assert np.isfinite(model.isum_at(table, 0.29))


def div0_wave(delays, cycle=2.24e-9, step=1e-12):
    clocks = 1e-9 + cycle * np.arange(len(delays))
    t = np.arange(0, clocks[-1] + cycle, step)
    v = np.zeros_like(t)
    for clock, delay in zip(clocks, delays):
        v[(t >= clock + delay) & (t < clock + delay + cycle / 2)] = 0.7
    return t, v, clocks


@pytest.mark.parametrize("sign", [1, -1])
def test_retimer_skew_in_both_orders(sign):
    delays = [40e-12 + (sign * 5e-12 if n % 2 else 0) for n in range(6)]
    t, v, clocks = div0_wave(delays)
    assert model.retimer_skew(t, v, 0.35, clocks) == pytest.approx(sign * 5e-12, abs=1.5e-12)


def test_retimer_skew_with_a_missing_edge_fails():
    t, v, clocks = div0_wave([40e-12] * 6)
    with pytest.raises(ValueError):
        model.retimer_skew(t, v, 0.35, np.r_[clocks, clocks[-1] + 2.24e-9])
    with pytest.raises(ValueError):
        model.retimer_skew(t, v, 0.35, clocks + 100e-12)


TVCO = 1 / 3.575e9
# pump trim of the synthetic plant: 0.4% LSB, so that code 512 (89 LSB and the half leg) is 1.358 times code 0
LSB = 0.004
AT_CODE = 1 + LSB * 89.5


def synthetic_plant(seeds=None):
    vci = np.linspace(0.15, 0.40, 5)
    table = {band: [dict(vci=v, f=(2.5 + band + 4 * (v - 0.15)) * 1e9, isum=(20 + 10 * band + 100 * (v - 0.15)) * 1e-6,
                         vnp=0.25 + 0.01 * band + 0.08 * (v - 0.15)) for v in vci] for band in range(2)}
    unit = dict(units_i=np.full(32, 0.2e-6), units_p=np.full(32, 0.8e-6), up_i=6.4e-6, up_p=25.6e-6, irep=10e-6,
                ri=0.28, rp=0.26)
    vnp_points = np.linspace(0.25, 0.29, 5)
    trims = [dict(unit, units_p=np.full(32, 0.8e-6 * (0.5 + trim / 16))) for trim in range(16)]
    seed = dict(unit, units_p=np.full(32, 0.8e-6) * np.r_[1.5, np.ones(31)], up_i=6.4e-6 * 1.1)
    low = dict(unit, up_i=6.4e-6 * (1 + LSB / 2) / AT_CODE, up_p=25.6e-6 * (1 + LSB / 2) / AT_CODE)
    pumps = dict(box=unit, vnp=[unit] * 5, trim=trims, seeds=seeds or [seed] * 30, vnp_points=vnp_points,
                 seed_trim=8, codes={512: unit, 0: low})
    charges_i = np.array([1.0, 1.1, 1.2])
    charges_p = np.full(3, 3.0)
    boxed = dict(w=600e-12, skew=0.0, k=np.array([0, 16, 32]), unit_i=0.1e-6, unit_p=0.4e-6, ratio_i=1.0,
                 ratio_p=1.05, charges_i=charges_i, charges_p=charges_p,
                 locked_np=float(np.mean(charges_p - charges_i)), quiet_i=np.zeros(2), quiet_p=np.zeros(2),
                 point=dict(vci=0.28, vnp=0.26, trim=8), band=0)
    text = ".subckt ring np vss\nCp np vss {1p*cfactor}\n.ends\n.subckt loop_filter ni vss\nCi ni vss {2p*cfactor}\n.ends\n"
    return model.Plant(table, pumps, boxed, text, [8, 4] + [8] * 6, {}, 0.0)


def test_plant_builds_loops_from_its_measurements():
    plant = synthetic_plant()
    point = plant.point(0, 3.0e9)
    loop = plant.loop(point, 12.0)
    isum = model.isum_at(plant.table, 0.25 + 0.08 * (point.vci - 0.15))
    # the box's unit is half the operating point's, and the trim table's 8 is the nominal code
    assert loop.sink_p == pytest.approx(32 * 0.8e-6 / isum * point.isum * 0.5, rel=1e-6)
    assert loop.sink_i == pytest.approx(32 * 0.2e-6 / isum * point.isum * 0.5, rel=1e-6)
    # both ratios as measured, and np's charge at the lag where ni nets none kept whole
    assert loop.up_i / loop.sink_i == pytest.approx(1.0)
    assert loop.up_p / loop.sink_p == pytest.approx(1.05)
    locked = 32 * (loop.up_p / loop.sink_p - loop.up_i / loop.sink_i) * 600e-12 / TVCO \
        + loop.charge_p.mean() / (0.4e-6 * TVCO) - loop.charge_i.mean() / (0.1e-6 * TVCO)
    assert locked == pytest.approx(1.9)
    assert loop.charge_i[16] == pytest.approx(0.0)
    assert loop.charge_i[32] - loop.charge_i[0] == pytest.approx(0.2 * 0.1e-6 * TVCO)
    assert np.ptp(loop.charge_p) == pytest.approx(0.0, abs=1e-30)
    assert loop.tau == pytest.approx(1e-12 / point.gm_diode)


def test_plant_applies_the_band_trim_and_the_seed():
    plant = synthetic_plant()
    point = plant.point(1, 4.0e9)
    nominal = plant.loop(point, 16.0, trim=8)
    trimmed = plant.loop(point, 16.0)
    assert trimmed.sink_p / nominal.sink_p == pytest.approx((0.5 + 4 / 16) / (0.5 + 8 / 16))
    seeded = plant.loop(point, 16.0, seed=3)
    assert seeded.units_p[0] / seeded.units_p[1] == pytest.approx(1.5)
    # a raw ratio of 1.1 on ni ends on 58 LSB (legs 8 and 2), the largest that keeps it under 1.001 with cal high
    calibrated = plant.calibration(3)
    assert calibrated["i"]["raw"] == pytest.approx(1.1) and calibrated["i"]["code"] == 256 + 4
    assert seeded.up_i / seeded.sink_i == pytest.approx(1.1 / AT_CODE * (1 + LSB * 58.5))
    # np's larger first sink lowers its raw ratio, which its own code takes back, and the box's 1.05 stays
    raw_p = 32 / 32.5
    assert calibrated["p"]["raw"] == pytest.approx(raw_p)
    weight = calibration_model.code_weight(calibrated["p"]["code"])
    assert raw_p / AT_CODE * (1 + LSB * weight) <= 0.999 < raw_p / AT_CODE * (1 + LSB * (weight + 1))
    assert seeded.up_p / seeded.sink_p == pytest.approx(1.05 * raw_p / AT_CODE * (1 + LSB * (weight + 0.5)))


def test_pump_trim_comes_from_the_two_codes():
    plant = synthetic_plant()
    for pump in ("i", "p"):
        lsb, factor = plant.pump_trim[pump]
        assert lsb == pytest.approx(LSB) and factor == pytest.approx(1 / AT_CODE)
    # the nominal raw ratio of 1 ends on code 512, where the half leg centres it
    calibrated = plant.calibration()
    assert calibrated["i"]["code"] == calibrated["p"]["code"] == 512
    assert calibrated["i"]["ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("band, target", [(0, 3.0e9), (1, 4.0e9)])
def test_w_follows_the_ring_current_from_the_box_point(band, target):
    plant = synthetic_plant()
    point = plant.point(band, target)
    loop = plant.loop(point, target / 250e6)
    # the box point is band 0 at 0.28 V, 33 uA
    assert plant.isum_box == pytest.approx(33e-6)
    assert loop.width == pytest.approx(600e-12 * 33e-6 / point.isum)
    assert plant.widths[band, round(target)] == pytest.approx(loop.width * target)


def test_w_is_shorter_where_the_ring_runs_on_more_current():
    plant = synthetic_plant()
    low, high = plant.point(0, 3.0e9), plant.point(1, 4.0e9)
    assert high.isum > low.isum
    assert plant.width(high) < plant.width(low)


def seeded_plant(**changes):
    unit = dict(units_i=np.full(32, 0.2e-6), units_p=np.full(32, 0.8e-6), up_i=6.4e-6, up_p=25.6e-6, irep=10e-6,
                ri=0.28, rp=0.26)
    return synthetic_plant([unit] * 4 + [dict(unit, **changes)] + [unit] * 25)


def test_a_seed_in_range_has_no_bias_fault():
    plant = seeded_plant()
    assert all(plant.bias_faults(seed) == [] for seed in model.SEEDS)


@pytest.mark.parametrize("changes, words", [(dict(ri=0.02), "ri at 0.020 V, within 50 mV of vss"),
                                            (dict(rp=0.69), "rp at 0.690 V, within 50 mV of vdd")])
def test_a_seed_out_of_its_bias_range_fails_by_name(changes, words):
    plant = seeded_plant(**changes)
    assert plant.bias_faults(4) == []
    faults = plant.bias_faults(5)
    assert len(faults) == 1 and words in faults[0]
    assert plant.calibration_faults(5) == []


@pytest.mark.parametrize("changes, words", [(dict(up_i=6.4e-6 * 0.5), "ni raw ratio 0.500 ends at code 1023"),
                                            (dict(up_p=25.6e-6 * 2), "np raw ratio 2.000 ends at code 0")])
def test_a_raw_ratio_outside_the_trim_fails_the_calibration(changes, words):
    plant = seeded_plant(**changes)
    assert plant.calibration_faults(4) == []
    assert plant.calibration_faults(5) == [words]
    # the calibrated ratio stays inside 0.25 to 4, so the bias range holds
    assert plant.bias_faults(5) == []


def test_a_calibrated_ratio_outside_its_range_is_a_bias_fault():
    # a raw 0.1 reaches only 0.1 / 1.358 * (1 + 0.004 * 231.5) = 0.142 at the top code
    plant = seeded_plant(up_i=6.4e-6 * 0.1)
    assert plant.calibration_faults(5) == ["ni raw ratio 0.100 ends at code 1023"]
    faults = plant.bias_faults(5)
    assert len(faults) == 1 and "calibrated up-to-sink ratio 0.142 on ni" in faults[0]


def state_log(lines):
    return "\n".join(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "state begin", *lines, "state end",
                      "Total analysis time (seconds) = 0.1"])


def test_state_keeps_node_voltages_and_drops_branches():
    log = state_log(["irep = 4.921663e-01", "x2.yp = 7.000000e-01", "", "vni0#branch = -1.5e-07"])
    assert model.read_state(log) == {"irep": pytest.approx(0.4921663), "x2.yp": pytest.approx(0.7)}


@pytest.mark.parametrize("lines", [["irep = 0.49", "x2.yp 0.7"], ["irep = nan"], ["irep = 0.4.9"], ["vni0#branch = 1e-7"]])
def test_garbled_or_empty_state_fails(lines):
    with pytest.raises(spice.SimulationError):
        model.read_state(state_log(lines))


def test_missing_state_fails():
    with pytest.raises(spice.SimulationError):
        model.read_state("state begin\nirep = 0.49\n")


def trim_nodes(trim, dp=0.19, vdd=0.7):
    state = {"vdd": vdd, "x2.dp": dp, "irep": 0.43}
    for bit in range(4):
        on = trim >> bit & 1
        state.update({f"trim{bit}": vdd * on, f"trim{bit}_in": vdd * (1 - on), f"x2.t{bit}": dp if on else vdd})
    return state


@pytest.mark.parametrize("start, trim", [(5, 6), (6, 5), (0, 15), (15, 0)])
def test_trim_state_sets_the_trim_nodes_of_another_code(start, trim):
    assert model.trim_state(trim_nodes(start), trim) == pytest.approx(trim_nodes(trim))
    assert trim_nodes(start) != trim_nodes(trim)


def test_trim_state_without_the_trim_nodes_fails():
    state = trim_nodes(5)
    del state["x2.t2"]
    with pytest.raises(spice.SimulationError):
        model.trim_state(state, 6)


def test_nodeset_covers_every_node_once():
    state = {f"n{j}": j / 100 for j in range(35)}
    lines = model.nodeset_lines(state, per_line=16)
    assert len(lines) == 3 and all(line.startswith(".nodeset v(") for line in lines)
    assert sum(line.count("v(") for line in lines) == 35
    assert "v(n7)=0.07" in " ".join(lines)


def test_units_control_prints_the_state_of_one_point():
    points = [dict(vci=0.3, vnp=0.27, trim=trim) for trim in (7, 8, 9)]
    text = model.units_control(points, state=1)
    assert text.count("print all") == 1
    assert text.index("alter etrim3 gain=0") < text.index("print all") < text.index("alter etrim0 gain=0")
    assert "print all" not in model.units_control(points)


def test_a_note_inside_a_line_is_taken_out():
    text = log_lines().replace("current 0 ni5", "cur" + "Note: Starting dynamic gmin stepping\n" + "rent 0 ni5")
    assert model.read_currents(text, 1)[0]["units_i"][5] == pytest.approx(0.2e-6 * 1.05)
    log = state_log(["irep = 4.9Note: Dynamic gmin stepping completed\n21663e-01"])
    assert model.read_state(log) == {"irep": pytest.approx(0.4921663)}
    warned = "current 0 ni20 -2.0E" + "Note: Starting dynamic gmin stepping\n" + \
        "Warning: singular matrix:  check nodes n.x2.nppap#t and vdd#branch\n\n" + \
        "Note: Dynamic gmin stepping completed\n" + "-07"
    text = log_lines(sink=-0.3e-6).replace(f"current 0 ni20 {-0.3e-6 * 1.2:.6e}", warned)
    assert model.read_currents(text, 1)[0]["units_i"][20] == pytest.approx(0.2e-6)


def seed_records(order=1, past=None, unlocked=None):
    """Spur records of every seed, seed s louder by s hundredths of a dB and wider by s/100 ps."""
    seeds = {}
    for seed in list(model.SEEDS)[::order]:
        runs = {}
        for fraction in model.SPUR_FRACTIONS:
            for case in model.CASES:
                level = -50 - seed / 100 + (3 if case != "on" else 0)
                runs[fraction, case] = dict(past=0, tone=(level, 1e6), fractional=(level, 1e6),
                                            reference=(-60.0, 250e6), within=(2 + seed / 100) * 1e-12, jitter=1e-12)
        seeds[seed] = dict(runs=runs, causes=[])
    if past:
        seed, count = past
        seeds[seed]["runs"][model.SPUR_FRACTIONS[0], "on"]["past"] = count
        seeds[seed]["causes"].append(f"{count} boxes past W at fraction {model.SPUR_FRACTIONS[0]:.7f}")
    if unlocked:
        run = seeds[unlocked]["runs"][model.SPUR_FRACTIONS[1], "on"]
        for key in ("tone", "fractional", "reference"):
            del run[key]
        seeds[unlocked]["causes"].append("lost lock at fraction 0.0627000, the record runs +1000.00 kHz")
    return seeds


def printed(capsys, seeds):
    model.print_seeds(seeds)
    text = capsys.readouterr().out
    figures = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return text, {name: float(value) for name, value in figures if " " not in name}


@pytest.mark.parametrize("order", [1, -1])
def test_passing_seeds_give_the_worst_of_each_in_both_orders(capsys, order):
    text, figures = printed(capsys, seed_records(order))
    assert figures["spur_dbc"] == pytest.approx(-50.01)
    assert figures["spur_fractional_dbc"] == pytest.approx(-50.01)
    assert figures["spur_reference_dbc"] == pytest.approx(-60.0)
    assert figures["dwa_gain_db"] == pytest.approx(3.0)
    assert figures["tie_within_cycle_pp_ps"] == pytest.approx(2.30)
    assert figures["failing_seeds"] == 0 and figures["box_overflow_count"] == 0
    assert text.count(", passes") == 30


def test_an_overflowing_seed_fails_by_name_and_sets_the_tones_to_the_ceiling(capsys):
    text, figures = printed(capsys, seed_records(past=(7, 3)))
    assert "seed 7: " in text and "fails: 3 boxes past W at fraction 0.0013000" in text
    assert figures["failing_seeds"] == 1 and figures["box_overflow_count"] == 3
    assert figures["spur_dbc"] == figures["spur_reference_dbc"] == figures["spur_fractional_dbc"] == 0.0
    assert figures["dwa_gain_db"] == 0.0
    assert figures["tie_within_cycle_pp_ps"] == pytest.approx(2.30)


def test_a_seed_out_of_lock_fails_and_is_not_dropped(capsys):
    text, figures = printed(capsys, seed_records(unlocked=1))
    assert "seed 1: " in text and "fails: lost lock at fraction 0.0627000" in text
    # seed 1's other runs are the loudest, so it still sets the measured worst that is printed
    assert "largest tone with on: -50.01 dBc at 1.0000 MHz, fraction 0.0013000 seed 1" in text
    assert figures["failing_seeds"] == 1 and figures["spur_dbc"] == 0.0


def skew_runs(off=-30.0, on=-45.0, loudest=0.0627):
    """The nominal die's runs, every fraction 5 dB below its loudest one, which is loudest."""
    runs = {}
    for fraction in model.SPUR_FRACTIONS:
        drop = 0.0 if fraction == loudest else 5.0
        runs[fraction, "swap_off"] = dict(past=0, tone=(off - drop, 1e6 * (1 + fraction)))
        runs[fraction, "on"] = dict(past=0, tone=(on - drop, 125e6))
    return runs


def printed_swap(capsys, skew, seeds):
    model.print_swap(skew, seeds)
    text = capsys.readouterr().out
    figures = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return text, {name: float(value) for name, value in figures if " " not in name}


def test_swap_gain_is_the_fall_of_the_largest_tone():
    gain, off, on = model.swap_gain(skew_runs())
    assert gain == pytest.approx(15.0)
    assert off == (-30.0, pytest.approx(1.0627e6), 0.0627) and on == (-45.0, 125e6, 0.0627)
    # swapping that raises the largest tone reads as a negative gain, not its size
    assert model.swap_gain(skew_runs(off=-45.0, on=-30.0))[0] == pytest.approx(-15.0)


def test_swap_gain_takes_the_largest_tone_of_each_case_apart():
    runs = skew_runs()
    runs[0.3, "on"]["tone"] = (-40.0, 15.7e6)
    gain, off, on = model.swap_gain(runs)
    assert gain == pytest.approx(10.0) and on[2] == 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_swap_seed_in_both_orders(order):
    seeds = {}
    for seed in list(model.SEEDS)[::order]:
        seeds[seed] = dict(runs=skew_runs(off=-30.0 - (2.0 if seed == 26 else 0.0), on=-45.0 + seed / 100),
                           causes=[])
    seed, gain, off, on = model.worst_swap_seed(seeds)
    assert seed == 26 and gain == pytest.approx(15.0 - 2.0 - 0.26)


@pytest.mark.parametrize("case", ["on", "swap_off"])
def test_a_missing_or_toneless_run_fails_the_swap_gain(case):
    runs = skew_runs()
    del runs[0.3, case]
    with pytest.raises(ValueError, match="fraction 0.3000000"):
        model.swap_gain(runs)
    runs = skew_runs()
    runs[0.25 + 2**-20, case] = dict(past=0, unlocked="the record runs +10.00 kHz")
    with pytest.raises(ValueError):
        model.swap_gain(runs)
    runs = skew_runs()
    runs[0.0013, case]["tone"] = ("nan", 1e6)
    with pytest.raises(ValueError):
        model.swap_gain(runs)


def test_print_swap_gives_both_figures_and_the_worst_seed(capsys):
    seeds = {seed: dict(runs=skew_runs(on=-45.0 + (3.0 if seed == 7 else 0.0)), causes=[]) for seed in model.SEEDS}
    text, figures = printed_swap(capsys, (skew_runs(off=-28.0), []), seeds)
    assert figures["swap_gain_db"] == pytest.approx(17.0)
    assert figures["swap_gain_mismatch_db"] == pytest.approx(12.0)
    assert figures["swap_gain_worst_seed"] == 7
    assert "worst seed 7, largest tone with swapping off -30.00 dBc at 1.0627 MHz (fraction 0.0627000)" in text


def test_print_swap_fails_on_a_faulty_nominal_run_or_a_failing_seed(capsys):
    seeds = {seed: dict(runs=skew_runs(), causes=["lost lock"] if seed == 3 else []) for seed in model.SEEDS}
    text, figures = printed_swap(capsys, (skew_runs(), ["lost lock at fraction 0.3000000 with on"]), seeds)
    assert figures["swap_gain_db"] == 0.0 and figures["swap_gain_mismatch_db"] == 0.0
    assert "lost lock at fraction 0.3000000" in text


class FakePlant:
    """Seed 2 has a bias fault and an np ratio outside its trim, and seed 3 gives no loop."""

    def bias_faults(self, seed):
        return ["ri at 0.020 V, within 50 mV of vss"] if seed == 2 else []

    def calibration_faults(self, seed):
        return ["np raw ratio 2.500 ends at code 0"] if seed == 2 else []

    def search_band(self, target):
        return target

    def loop(self, point, ratio, seed=None, skew=0.0):
        if seed == 3:
            raise ValueError("seed 3: up-to-sink ratios leave no up current")
        return seed


def test_seed_causes_are_gathered_per_seed(monkeypatch):
    def fake_run(seed, sequence, cycles, fine=False, jitter=False):
        if seed == 1 and sequence == "0.0627":
            raise model.edge.SequenceError("ran out")
        out = dict(past=5 if seed == 2 and fine else 0, tone=(-60.0, 1e6), fractional=(-60.0, 1e6),
                   reference=(-70.0, 250e6))
        if seed == 1 and sequence == "0.3":
            out = dict(past=0, unlocked="the record runs +100.00 kHz")
        return out

    monkeypatch.setattr(model, "SEEDS", range(1, 4))
    monkeypatch.setattr(model, "spur_run", fake_run)
    settings = [f"{fraction:g}" for fraction in model.SPUR_FRACTIONS for _ in model.CASES]
    assert len(set(settings)) == len(model.SPUR_FRACTIONS)
    seeds = model.seed_figures(FakePlant(), {setting: setting for setting in settings}, settings, 100)
    assert seeds[1]["causes"] == ["lost lock in 6 of 21 runs, first at fraction 0.0627000, the divider ran past "
                                  "its sequence"]
    assert seeds[2]["causes"] == ["bias, ri at 0.020 V, within 50 mV of vss",
                                  "calibration out of range, np raw ratio 2.500 ends at code 0",
                                  "35 boxes past W in 7 of 21 runs, most (5) at fraction 0.0013000"]
    assert seeds[3]["causes"][0].startswith("no loop in 21 of 21 runs, first at fraction 0.0013000")
    assert len(seeds[1]["runs"]) == 18 and not seeds[3]["runs"]


def edge_loop(ratio, up_scale=1.0):
    units = np.full(32, 0.6e-6)
    return params.Loop(ratio=ratio, kicco=0.6 * 3.5e9 / 45e-6, kvco=8.7e9, tau=1e-9, ci=1.8e-12,
                       up_i=32 * 0.18e-6 * up_scale, up_p=32 * 0.6e-6 * up_scale, units_i=np.full(32, 0.18e-6),
                       units_p=units, width=600e-12)


def fractional_sequence(fraction, cycles):
    code = logic_ref.fraction_code(fraction)
    found = logic_ref.sequence(logic_ref.Settings(14, code), cycles)
    return params.ratio_of(14, code), dict(ratio=found["ratio"], sel=found["sel"], swap=found["swap"])


def test_spur_run_of_a_locked_loop_and_an_overflowing_one():
    ratio, sequence = fractional_sequence(0.3, 3000)
    cycles = model.spur.SETTLE_CYCLES + 2048
    locked = model.spur_run(edge_loop(ratio), sequence, cycles, fine=True, jitter=True)
    assert locked["past"] == 0 and "unlocked" not in locked
    assert locked["tone"][0] >= max(locked["fractional"][0], locked["reference"][0])
    assert 0 < locked["within"] < 20e-12 and locked["jitter"] > 0
    low = model.spur_run(edge_loop(ratio, up_scale=0.3), sequence, cycles)
    assert low["past"] > 0 and "within" not in low


def test_spur_run_off_its_frequency_is_out_of_lock():
    # the loop divides by 14 while its record is read against 14.3
    _, sequence = fractional_sequence(0.0, 3000)
    run = model.spur_run(edge_loop(14.3), sequence, model.spur.SETTLE_CYCLES + 2048)
    assert "runs -75000.00 kHz" in run["unlocked"] and "tone" not in run


def diode_plant(unit_p=0.8e-6):
    """The synthetic plant with one diode curve for every band, vnp = 0.25 V + 1 mV per uA above 20 uA, and
    flat sink currents over vnp, so that the kick's up current is 32 units whatever isum it makes."""
    plant = synthetic_plant()
    for band, rows in plant.table.items():
        for row in rows:
            row["vnp"] = 0.25 + (row["isum"] - 20e-6) * 1e3
    plant.pumps["vnp_points"] = np.linspace(0.25, 0.30, 21)
    plant.pumps["vnp"] = [dict(plant.pumps["vnp"][0], units_p=np.full(32, unit_p))] * 21
    return plant


def test_kick_adds_the_calibrated_up_current_to_isum():
    plant = diode_plant()
    # band 0 at 0.15 V draws 20 uA, and trim 8 of band 0 is the nominal one
    isum0, isum1, up = plant.kick(0, 0.15, 8)
    assert isum0 == pytest.approx(20e-6)
    # the sink per isum is interpolated between vnp points, which puts a few tenths of a percent on a flat unit
    assert up == pytest.approx(32 * 0.8e-6 * plant.calibration()["p"]["ratio"], rel=0.005)
    assert isum1 == pytest.approx(isum0 + up, rel=1e-6)
    # trim 4 scales the proportional units to three quarters of trim 8's
    assert plant.kick(0, 0.15, 4)[2] == pytest.approx(0.75 * up, rel=0.005)


def test_a_kick_that_grows_faster_than_isum_runs_away():
    plant = diode_plant()
    isum = [model.isum_at(plant.table, vnp) for vnp in plant.pumps["vnp_points"]]
    plant.pumps["vnp"] = [dict(p, units_p=np.full(32, 1.5 * i / 32)) for p, i in zip(plant.pumps["vnp"], isum)]
    with pytest.raises(ValueError, match="runs away"):
        plant.kick(0, 0.15, 8)
    # at half of isum the kick doubles it
    plant.pumps["vnp"] = [dict(p, units_p=np.full(32, 0.5 * i / 32)) for p, i in zip(plant.pumps["vnp"], isum)]
    isum0, isum1, _ = plant.kick(0, 0.15, 8)
    assert isum1 == pytest.approx(2 * isum0, rel=1e-3)


def test_diode_vnp_interpolates_every_band_inside_the_table():
    plant = synthetic_plant()
    # band 1's row at 30 uA and 0.26 V lies between band 0's rows at 26.25 and 32.5 uA
    assert plant.diode_vnp(28.125e-6) == pytest.approx(0.2575)
    assert plant.diode_vnp(50e-6) == pytest.approx(0.276)
    rows = sorted((r["isum"], r["vnp"]) for rows in plant.table.values() for r in rows)
    for isum in np.linspace(20e-6, 55e-6, 29):
        assert plant.diode_vnp(isum) == pytest.approx(np.interp(isum, *zip(*rows)), abs=1e-12)


def test_diode_vnp_beyond_the_table_follows_the_log_of_its_last_rows():
    plant = synthetic_plant()
    # the last four rows run from 42.5 uA at 0.27 V to 55 uA at 0.28 V
    assert plant.diode_vnp(110e-6) == pytest.approx(0.28 + 0.01 * np.log(2) / np.log(55 / 42.5))
    for row in (r for rows in plant.table.values() for r in rows):
        row["vnp"] = 0.1 + 0.03 * np.log(row["isum"] / 1e-6)
    for isum in (55e-6, 56e-6, 80e-6, 200e-6, 1e-3):
        assert plant.diode_vnp(isum) == pytest.approx(0.1 + 0.03 * np.log(isum / 1e-6), abs=1e-12)


def test_diode_vnp_rises_beyond_the_table():
    plant = synthetic_plant()
    volts = [plant.diode_vnp(isum) for isum in np.linspace(50e-6, 500e-6, 40)]
    assert np.all(np.diff(volts) > 0)
    assert volts[-1] > 0.28


def test_calibrated_trims_replace_the_counted_bands_only():
    plant = synthetic_plant()
    plant.calibrate_trims({1: dict(trim=11)})
    assert plant.trims == [8, 11] + [8] * 6 and plant.table_trims == [8, 4] + [8] * 6


def narrow_loop(**changes):
    values = dict(ratio=14.0, kicco=0.6 * 3.5e9 / 45e-6, kvco=8.7e9, tau=1e-9, ci=1.8e-12, up_i=32 * 0.18e-6,
                  up_p=32 * 0.6e-6, units_i=np.full(32, 0.18e-6), units_p=np.full(32, 0.6e-6), width=600e-12)
    values.update(changes)
    return params.Loop(**values)


@pytest.mark.parametrize("gain", [0.8, 1.25])
def test_fitted_gain_finds_the_scale_of_a_known_bandwidth(gain):
    loop = narrow_loop()
    width = model.linear.bandwidth(model.scaled(loop, gain))
    assert model.fitted_gain(loop, width) == pytest.approx(gain, abs=2e-3)
    assert model.scaled(loop, gain).gm == pytest.approx(loop.gm)


def test_fitted_gain_out_of_reach_fails():
    with pytest.raises(ValueError):
        model.fitted_gain(narrow_loop(), 1e3)


@pytest.mark.parametrize("order", [1, -1])
def test_row_extremes_in_both_orders(order):
    rows = [dict(bw=18e6, pm=60.0, name="a"), dict(bw=22e6, pm=52.0, name="b"), dict(bw=20e6, pm=55.0, name="c")]
    low, high, margin = model.row_extremes(rows[::order])
    assert (low["name"], high["name"], margin["name"]) == ("a", "b", "b")


@pytest.mark.parametrize("rows", [[], [dict(bw=float("nan"), pm=50.0)], [dict(bw=20e6)]])
def test_row_extremes_of_missing_rows_fail(rows):
    with pytest.raises((ValueError, KeyError)):
        model.row_extremes(rows)


def top_count(low_ratios=(10,), high_ratios=(10, 10), reruns=0):
    """A whole-top count's windows as count_deck.count gives them."""
    low = dict(f=3.5e9, drift=0.0012, isum=35e-6, vnp=0.2712, vnp_end=0.2713, vnp_start=0.2710, vci=0.2731,
               ratios=list(low_ratios))
    high = dict(f=5.0e9, drift=-0.0034, isum=60e-6, vnp=0.2934, vnp_end=0.2936, vnp_start=0.2925, vci=0.2733,
                ratios=list(high_ratios))
    return dict(low=low, high=high, reruns=reruns)


def counted_plant(tops):
    plant = synthetic_plant()
    plant.presets = [dict(vpre_v=0.275)]
    count = dict(f0=3.5e9, f1=5.0e9, n0=89, n1=128, d=39, up=20e-6, isum0=35e-6, isum1=60e-6, isum1_model=59e-6)
    plant.calibrate_trims({0: dict(count, trim=6, failed=False, top=tops[0]),
                           1: dict(count, trim=8, failed=True, top=tops[1])})
    return plant


def test_counts_print_each_band_and_the_failures(capsys):
    model.print_counts(counted_plant([top_count(), top_count(high_ratios=(), reruns=1)]))
    text = capsys.readouterr().out
    assert ("whole top in band 0 at the middle tap (vci 0.2731 V, model 0.2750), trim 8, pump codes 512: 3.5000 and "
            "5.0000 GHz, isum 35.00 and 60.00 uA (model's kick 59.00, up current 20.00 uA), vnp 0.2712 and "
            "0.2934 V, frequency moved +0.120% and -0.340% within the windows, 0 runs made again with np held, "
            "divider ratios in the kick window [10, 10]; n0 89 n1 128 d 39, d/n0 0.4382: trim 6\n") in text
    assert "whole top in band 1 at the middle tap (vci 0.2731 V, model 0.2750), trim 4," in text
    assert "1 runs made again with np held, divider ratios in the kick window none seen;" in text
    assert "trim 8 (bwcal_fail)" in text
    assert "bwcal_failures = 1" in text


@pytest.mark.parametrize("window", ["low", "high"])
@pytest.mark.parametrize("ratio", [9, 11])
def test_a_count_off_the_kick_ratio_fails_by_band(capsys, window, ratio):
    wrong = top_count(**{f"{window}_ratios": (10, ratio)})
    with pytest.raises(ValueError, match=rf"band 1: .*\[{ratio}\]"):
        model.print_counts(counted_plant([top_count(), wrong]))
    assert "whole top in band 0" in capsys.readouterr().out


def test_bandwidth_counts_run_the_whole_top_from_the_model_kick(monkeypatch):
    plant = synthetic_plant()
    plant.presets = [dict(vpre_v=0.275)]
    steps = np.linspace(0.15, 0.40, 5)
    # band 2 reaches no target, and band 3 only the 2.5 GHz supply output
    plant.table[2] = [dict(vci=v, f=(6.0 + 4 * (v - 0.15)) * 1e9, isum=(70 + 100 * (v - 0.15)) * 1e-6,
                           vnp=0.30 + 0.08 * (v - 0.15)) for v in steps]
    plant.table[3] = [dict(vci=v, f=(2.45 + 0.4 * (v - 0.15)) * 1e9, isum=(15 + 40 * (v - 0.15)) * 1e-6,
                           vnp=0.24 + 0.04 * (v - 0.15)) for v in steps]
    plant.table_trims = [8, 4, 8, 11, 8, 8, 8, 8]
    kicks = {0: (30e-6, 50e-6, 20e-6), 1: (40e-6, 62e-6, 22e-6), 3: (25e-6, 41e-6, 16e-6)}
    asked = []

    def kick(band, vci, trim, seed=None):
        asked.append((band, vci, trim))
        return kicks[band]

    def count_all(points):
        asked.append(points)
        found = {}
        for band, trim, vpre, vnp_low, vnp_high, f_guess in points:
            found[band] = dict(band=band, c0=trim, low=dict(f=(3 + band) * 1e9, isum=(30 + band) * 1e-6),
                               high=dict(f=(4 + band) * 1e9, isum=(50 + band) * 1e-6), reruns=band % 2,
                               n0=100 + band, n1=140 + 2 * band, d=40 + band, trim=band + 2, failed=band == 3)
        return found, 123.0

    monkeypatch.setattr(plant, "kick", kick)
    monkeypatch.setattr(model.count_deck, "count_all", count_all)
    counts, used = model.bandwidth_counts(plant)
    assert used == 123.0 and sorted(counts) == [0, 1, 3]
    assert asked[:3] == [(0, 0.275, 8), (1, 0.275, 4), (3, 0.275, 11)]
    points = asked[3]
    assert [point[:3] for point in points] == [(0, 8, 0.275), (1, 4, 0.275), (3, 11, 0.275)]
    for band, _, _, vnp_low, vnp_high, f_guess in points:
        rows = plant.table[band]
        assert f_guess == pytest.approx(np.interp(0.275, [r["vci"] for r in rows], [r["f"] for r in rows]))
        assert vnp_low == pytest.approx(plant.diode_vnp(kicks[band][0]))
        assert vnp_high == pytest.approx(plant.diode_vnp(kicks[band][1]))
        assert vnp_low < vnp_high
    for band, count in counts.items():
        assert (count["n0"], count["n1"], count["d"]) == (100 + band, 140 + 2 * band, 40 + band)
        assert count["trim"] == band + 2 and count["failed"] == (band == 3)
        assert (count["f0"], count["f1"]) == ((3 + band) * 1e9, (4 + band) * 1e9)
        assert (count["isum0"], count["isum1"]) == ((30 + band) * 1e-6, (50 + band) * 1e-6)
        assert (count["up"], count["isum1_model"]) == (kicks[band][2], kicks[band][1])
        assert count["top"]["band"] == band


def test_calibrations_print_every_seed(capsys):
    model.print_calibrations(seeded_plant(up_i=6.4e-6 * 0.5))
    text = capsys.readouterr().out
    assert "nominal: ni raw 1.000 code  512 calibrated 1.0000" in text
    # 0.5 / 1.358 at code 0 reaches 0.709 at the top code, with the half leg
    assert "seed 5: ni raw 0.500 code 1023 calibrated 0.7091 (out of range)" in text
    assert text.count("model, pump calibration, seed") == 30
    assert "LSB 0.400% of the code-0 up current" in text


@pytest.mark.parametrize("order", [1, -1])
def test_centring_target_keeps_the_farther_extreme_nearest_20_mhz(order):
    plant = synthetic_plant()
    rows = [dict(ratio=12.0, band=0, gain=1.0), dict(ratio=16.0, band=1, gain=0.9)][::order]
    counts = {0: dict(d=40, n0=90), 1: dict(d=36, n0=110)}
    code, least, greatest = model.centring_target(plant, rows, counts)

    def spread(code):
        trims = {band: logic_ref.bandwidth_trim(c["d"], c["n0"], plant.table_trims[band], code / 256)[0]
                 for band, c in counts.items()}
        widths = [model.linear.bandwidth(model.scaled(plant.loop(plant.point(r["band"], r["ratio"] * 250e6),
                                                                  r["ratio"], trim=trims[r["band"]]), r["gain"]))
                  for r in rows]
        return min(widths), max(widths)

    assert (least, greatest) == pytest.approx(spread(code))

    def miss(widths):
        return max(20e6 - widths[0], widths[1] - 20e6)

    for other in range(1, 1024, 7):
        assert miss((least, greatest)) <= miss(spread(other)) + 1.0


def row_width(plant, row, trim):
    loop = plant.loop(plant.point(row["band"], row["ratio"] * 250e6), row["ratio"], trim=trim)
    return model.linear.bandwidth(model.scaled(loop, row["gain"]))


@pytest.mark.parametrize("order", [1, -1])
def test_code_errors_keep_the_farther_row_nearest_20_mhz(order):
    plant = synthetic_plant()
    plant.calibrate_trims({0: dict(trim=6)})
    rows = [dict(ratio=10.5, band=0, gain=1.5), dict(ratio=16.0, band=1, gain=1.8),
            dict(ratio=13.5, band=0, gain=1.2)][::order]
    # band 0's rows alone would take trims 9 and 15, and the least sum of both misses is at trim 10. at 13
    # they give 25.1 and 13.6 MHz, and band 1's row stays below 20 MHz at every trim
    nearest = [min(range(16), key=lambda trim: abs(row_width(plant, row, trim) - 20e6)) for row in rows]
    assert nearest == [9, 15, 15][::order]
    assert model.code_errors(plant, rows) == {0: (6, 13), 1: (4, 15)}


def test_centring_target_passes_over_targets_that_fail_a_count():
    plant = synthetic_plant()
    rows = [dict(ratio=12.0, band=0, gain=1.0)]
    counts = {0: dict(d=40, n0=90)}
    code, _, _ = model.centring_target(plant, rows, counts)
    assert not logic_ref.bandwidth_trim(40, 90, plant.table_trims[0], code / 256)[1]
    with pytest.raises(ValueError):
        model.centring_target(plant, rows, {0: dict(d=2, n0=90)})


class JitterPlant:
    boxed = dict(band=2, point=dict(vci=0.28, vnp=0.26, trim=5))

    def calibration(self, seed):
        return {"i": dict(ratio=1.001), "p": dict(ratio=0.998)}

    def search_band(self, target):
        return target

    def loop(self, point, ratio):
        return ratio

    def width(self, point):
        return 420e-12


def jitter_seeds(values, drop=None):
    seeds = {}
    for seed, value in values:
        run = dict(jitter=value, reference=(-45.0 - seed, 250e6), fractional=(-50.0, 15e6))
        if seed == drop:
            del run["jitter"]
        seeds[seed] = dict(runs={(model.JITTER_FRACTION, "on"): run})
    return seeds


@pytest.mark.parametrize("order", [1, -1])
def test_jitter_takes_the_worst_seed_in_both_orders(monkeypatch, capsys, order):
    taken = {}
    monkeypatch.setattr(model.jitter, "measure", lambda band, knobs, fout: ("measured", 12.5))

    def report(loop, measured, width, deterministic, record=None):
        taken.update(loop=loop, width=width, deterministic=deterministic)

    monkeypatch.setattr(model.jitter, "report", report)
    values = [(1, 1.2e-12), (2, 2.7e-12), (3, 1.9e-12)][::order]
    model.jitter_estimate(JitterPlant(), jitter_seeds(values))
    text = capsys.readouterr().out
    assert taken["deterministic"] == 2.7e-12 and taken["width"] == 420e-12
    assert "is seed 2, 2.700 ps rms (reference tone -47.00 dBc at 250.000 MHz" in text
    assert "jitter_spice_analysis_s = 12.5" in text


def test_jitter_of_a_seed_without_a_run_prints_the_unlocked_value(monkeypatch, capsys):
    monkeypatch.setattr(model.jitter, "measure", lambda *args: pytest.fail("no noise runs without every seed"))
    model.jitter_estimate(JitterPlant(), jitter_seeds([(1, 1.2e-12), (2, 2.7e-12)], drop=1))
    text = capsys.readouterr().out
    assert "no deterministic TIE for seeds 1, which lost lock" in text
    assert f"jitter_ps = {model.measure.UNLOCKED_NS:.3f}" in text


def test_a_failed_noise_run_fails_the_jitter_row_alone(monkeypatch, capsys):
    def broken(band, knobs, fout):
        raise spice.SimulationError("pump_noise: no spectrum")

    monkeypatch.setattr(model.jitter, "measure", broken)
    model.jitter_estimate(JitterPlant(), jitter_seeds([(1, 1.2e-12), (2, 2.7e-12)]))
    text = capsys.readouterr().out
    assert "jitter estimate failed: pump_noise: no spectrum" in text
    assert f"jitter_ps = {model.measure.UNLOCKED_NS:.3f}" in text and "jitter_spice_analysis_s" not in text


def test_skew_figures_run_the_nominal_die_with_swapping_on_and_off(monkeypatch):
    calls = []

    def fake_run(seed, sequence, cycles, fine=False, jitter=False):
        calls.append((seed, sequence))
        if sequence == "0.3 swap_off":
            return dict(past=2, tone=(-40.0, 75e6))
        return dict(past=0, tone=(-45.0, 1e6))

    monkeypatch.setattr(model, "spur_run", fake_run)
    settings = [f"{fraction:g} {case}" for fraction in model.SPUR_FRACTIONS for case in model.CASES]
    runs, faults = model.skew_figures(FakePlant(), {setting: setting for setting in settings}, settings, 100)
    assert sorted(runs) == sorted((f, c) for f in model.SPUR_FRACTIONS for c in model.SWAP_CASES)
    assert all(seed is None for seed, _ in calls) and not any("dwa_off" in sequence for _, sequence in calls)
    assert faults == ["2 boxes past W at fraction 0.3000000 with swap off"]


# within-cycle TIE of one loop

def ripple_loop(charge):
    from test_model_edge import loop_at

    return loop_at(charge_p=np.full(33, charge * 0.6e-6 / 3.5e9))


def test_loop_ripple_follows_np_box_charge_in_both_signs():
    from cpll import edge

    sequence = edge.constant_sequence(14, 1200)
    bare = model.loop_ripple(ripple_loop(0.0), sequence, cycles=256)
    one = model.loop_ripple(ripple_loop(1.0), sequence, cycles=256)
    assert bare < 1e-15
    assert model.loop_ripple(ripple_loop(-1.0), sequence, cycles=256) == pytest.approx(one, rel=1e-3)
    assert model.loop_ripple(ripple_loop(2.0), sequence, cycles=256) == pytest.approx(2 * one, rel=1e-3)
    # a unit box on np steps the phase by kicco Q / fout, which the summing node's pole and the
    # loop's response spread over the cycle
    jump = ripple_loop(1.0).kicco * 0.6e-6 / 3.5e9 / 3.5e9
    assert 0.3 * jump < one < 0.6 * jump


def test_loop_ripple_on_a_short_sequence_fails():
    from cpll import edge

    with pytest.raises(edge.SequenceError):
        model.loop_ripple(ripple_loop(1.0), edge.constant_sequence(14, 300), cycles=256)
