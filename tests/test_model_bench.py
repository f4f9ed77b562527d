import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from cpll import logic_ref, spice  # noqa: E402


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


def log_lines(point=0, sink=-0.2e-6, up=6.4e-6, irep=12e-6, drop=None):
    lines = []
    for pump in ("ni", "np"):
        lines += [f"current {point} {pump}{j} {sink * (1 + j / 100):.6e}" for j in range(32)]
    lines += [f"current {point} upi {up:.6e}", f"current {point} upp {up:.6e}", f"current {point} irep {irep:.6e}"]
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


def test_missing_or_reversed_currents_fail():
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(drop="np7"), 1)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(), 2)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(sink=0.2e-6), 1)
    with pytest.raises(spice.SimulationError):
        model.read_currents(log_lines(up=-6.4e-6), 1)


def test_units_control_has_an_operating_point_per_point():
    text = model.units_control([dict(vci=0.3, vnp=0.27, trim=8), dict(vci=0.3, vnp=0.27, trim=9)])
    assert text.count("\nop\n") + text.startswith("op\n") == 2
    assert "alter etrim0 gain=0" in text and "alter etrim3 gain=0" in text
    assert "alter etrim1 gain=1" in text and "reset" not in text
    assert text.count("echo current 1 ") == 67
    with pytest.raises(ValueError):
        model.units_control([dict(vci=0.3, vnp=0.27)])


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


def synthetic_plant():
    vci = np.linspace(0.15, 0.40, 5)
    table = {band: [dict(vci=v, f=(2.5 + band + 4 * (v - 0.15)) * 1e9, isum=(20 + 10 * band + 100 * (v - 0.15)) * 1e-6,
                         vnp=0.25 + 0.01 * band + 0.08 * (v - 0.15)) for v in vci] for band in range(2)}
    unit = dict(units_i=np.full(32, 0.2e-6), units_p=np.full(32, 0.8e-6), up_i=6.4e-6, up_p=25.6e-6, irep=10e-6)
    vnp_points = np.linspace(0.25, 0.29, 5)
    trims = [dict(unit, units_p=np.full(32, 0.8e-6 * (0.5 + trim / 16))) for trim in range(16)]
    seed = dict(unit, units_p=np.full(32, 0.8e-6) * np.r_[1.5, np.ones(31)], up_i=6.4e-6 * 1.1)
    pumps = dict(box=unit, vnp=[unit] * 5, trim=trims, seeds=[seed] * 30, vnp_points=vnp_points)
    boxed = dict(w=600e-12, skew=0.0, k=np.array([0, 16, 32]), unit_i=0.1e-6, unit_p=0.4e-6, ratio_i=1.0,
                 ratio_p=1.0, charges_i=np.array([1.0, 1.1, 1.2]), charges_p=np.zeros(3), locked_np=2.0)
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
    assert loop.up_i / loop.sink_i == pytest.approx(1.0)
    assert loop.up_p / loop.sink_p - loop.up_i / loop.sink_i == pytest.approx(2.0 * (1 / 3.575e9) / (32 * 600e-12))
    assert loop.charge_i[16] == pytest.approx(0.0)
    assert loop.charge_i[32] - loop.charge_i[0] == pytest.approx(0.2 * 0.1e-6 / 3.575e9)
    assert loop.tau == pytest.approx(1e-12 / point.gm_diode)


def test_plant_applies_the_band_trim_and_the_seed():
    plant = synthetic_plant()
    point = plant.point(1, 4.0e9)
    nominal = plant.loop(point, 16.0, trim=8)
    trimmed = plant.loop(point, 16.0)
    assert trimmed.sink_p / nominal.sink_p == pytest.approx((0.5 + 4 / 16) / (0.5 + 8 / 16))
    seeded = plant.loop(point, 16.0, seed=3)
    assert seeded.units_p[0] / seeded.units_p[1] == pytest.approx(1.5)
    assert seeded.up_i / seeded.sink_i == pytest.approx(1.1)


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
