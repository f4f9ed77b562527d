import math

import pytest

from cpll import design, plant, preset
from cpll.plant import Plant, Tuning

VCI = [0.15, 0.275, 0.40]


def simple():
    return Tuning(VCI, {b: [1e9 * (b + 1), 1e9 * (b + 1.5), 1e9 * (b + 2)] for b in range(8)})


def test_committed_table_reads_and_rises():
    tuning = plant.read_table()
    assert tuning.vci[0] == pytest.approx(design.VCI_LOW) and tuning.vci[-1] == pytest.approx(design.VCI_HIGH)
    for band in range(8):
        low, high = tuning.edges(band)
        assert 1e9 < low < tuning.middle(band) < high < 10e9


def test_frequency_interpolates_and_extends_the_end_pieces():
    tuning = simple()
    assert tuning.frequency(2, 0.2125) == pytest.approx(3.25e9)
    assert tuning.frequency(2, 0.40) == pytest.approx(4.0e9)
    # 50 mV beyond each end, on the 4 GHz/V slope of the end piece
    assert tuning.frequency(2, 0.10) == pytest.approx(2.8e9)
    assert tuning.frequency(2, 0.45) == pytest.approx(4.2e9)
    assert tuning.vci_for(2, 3.25e9) == pytest.approx(0.2125)
    assert tuning.vci_for(2, 4.2e9) == pytest.approx(0.45)
    assert tuning.edges(0) == (pytest.approx(1e9), pytest.approx(2e9))
    assert tuning.middle(0) == pytest.approx(1.5e9)


@pytest.mark.parametrize("text, match", [
    ("band,vci_v,f_hz\n0,0.15,1e9\n", "generated"),
    ("# generated\nband,vci,f\n", "header"),
    ("# generated\nband,vci_v,f_hz\n0,0.15\n", "line 2"),
    ("# generated\nband,vci_v,f_hz\n0,0.15,abc\n", "line 2"),
    ("# generated\nband,vci_v,f_hz\n0,0.15,1e9,2\n", "line 2"),
    ("# generated\nband,vci_v,f_hz\n" + "".join(f"{b},0.15,1e9\n{b},0.25,2e9\n" for b in range(7)), "bands"),
    ("# generated\nband,vci_v,f_hz\n" + "".join(f"{b},0.15,2e9\n{b},0.25,1e9\n" for b in range(8)), "rise"),
    ("# generated\nband,vci_v,f_hz\n" + "".join(f"{b},0.15,1e9\n{b},{0.25 + b / 100},2e9\n" for b in range(8)),
     "same vci"),
])
def test_garbled_table_fails(tmp_path, text, match):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        plant.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        plant.read_table(tmp_path / "absent.csv")


def test_preset_pulls_vci_to_the_preset_voltage():
    loop = Plant(simple(), preset_point=dict(vpre_v=0.26, settle_ns=10.0, tap_step_v=0.014))
    assert loop.vci == 0.26
    loop.reset(vci=0.40)
    loop.settle(10e-9, band=0, hold=1, preset=1)
    assert loop.vci == pytest.approx(0.26 + 0.14 / math.e)
    loop.reset(vci=0.15)
    loop.settle(20e-9, band=0, hold=1, preset=1)
    assert loop.vci == pytest.approx(0.26 - 0.11 / math.e**2)


@pytest.mark.parametrize("tap, goal", [(0, 0.232), (1, 0.246), (3, 0.274), (4, 0.288)])
def test_preset_tap_moves_the_preset_voltage(tap, goal):
    loop = Plant(simple(), preset_point=dict(vpre_v=0.26, settle_ns=10.0, tap_step_v=0.014))
    loop.settle(10e-9, band=0, hold=1, preset=1, tap=tap)
    assert loop.vci == pytest.approx(goal + (0.26 - goal) / math.e)
    with pytest.raises(ValueError):
        loop.settle(10e-9, band=0, hold=1, preset=1, tap=5)


def test_default_preset_is_the_op_at_tt():
    loop = Plant(simple())
    row = preset.typical()
    assert loop.preset_vci == row["vpre_v"] and loop.vci == row["vpre_v"]
    assert loop.preset_tau == pytest.approx(row["settle_ns"] * 1e-9)
    assert abs(loop.preset_vci - plant.VCI_MID) < 0.010


@pytest.mark.parametrize("point", [dict(vpre_v=0.45, settle_ns=10.0, tap_step_v=0.014),
                                   dict(vpre_v=0.12, settle_ns=10.0, tap_step_v=0.014),
                                   dict(vpre_v=0.27, settle_ns=0.0, tap_step_v=0.014), dict(vpre_v=0.27),
                                   dict(vpre_v=0.27, settle_ns=10.0), dict(vpre_v=0.27, settle_ns=10.0, tap_step_v=0.0)])
def test_preset_outside_the_window_or_without_a_time_constant_fails(point):
    with pytest.raises((ValueError, KeyError)):
        Plant(simple(), preset_point=point)


def test_hold_keeps_vci_and_release_settles_toward_the_lock_point():
    loop = Plant(simple(), fref=1e8)
    loop.reset(vci=0.15)
    loop.divider_edge(25)
    loop.settle(1e-6, band=1, hold=1, preset=0)
    # the counts under hold run at ratio 10, which the held loop never sees
    for _ in range(100):
        loop.divider_edge(10)
    loop.settle(1e-6, band=1, hold=1, preset=0)
    assert loop.vci == 0.15 and loop.mean_ratio is None
    loop.settle(0.0, band=1, hold=0, preset=0)
    loop.divider_edge(25)
    assert loop.mean_ratio == 25
    # 2.5 GHz in band 1 lies at 0.275 V
    loop.settle(loop.tau, band=1, hold=0, preset=0)
    assert loop.vci == pytest.approx(0.275 - 0.125 / math.e)
    loop.settle(50 * loop.tau, band=1, hold=0, preset=0)
    assert loop.vci == pytest.approx(0.275)
    assert loop.comparators() == (0, 0)


def test_unreachable_target_rails_and_sets_the_comparator():
    loop = Plant(simple(), fref=1e8)
    loop.divider_edge(45)
    loop.settle(50 * loop.tau, band=1, hold=0, preset=0)
    assert loop.vci == pytest.approx(plant.RAIL_HIGH)
    assert loop.comparators() == (0, 1)
    loop.divider_edge(5)
    for _ in range(200):
        loop.divider_edge(5)
    loop.settle(50 * loop.tau, band=1, hold=0, preset=0)
    assert loop.vci == pytest.approx(plant.RAIL_LOW)
    assert loop.comparators() == (1, 0)


def test_scale_and_stuck_band():
    loop = Plant(simple())
    loop.reset(vci=0.275)
    assert loop.frequency(3) == pytest.approx(4.5e9)
    loop.scale = 1.1
    assert loop.frequency(3) == pytest.approx(4.95e9)
    loop.stuck_band = 0
    assert loop.frequency(3) == pytest.approx(1.65e9)


def test_divider_counts_the_loaded_ratio():
    loop = Plant(simple())
    assert loop.time_to_edge(1e9) is None
    loop.divider_edge(10)
    assert loop.time_to_edge(2e9) == pytest.approx(5e-9)
    loop.count(2e9, 3e-9)
    assert loop.time_to_edge(2e9) == pytest.approx(2e-9)
    loop.count(2e9, 2.5e-9)
    # the half period past the edge is carried into the next count of 12
    loop.divider_edge(12)
    assert loop.time_to_edge(2e9) == pytest.approx(5.5e-9)
    with pytest.raises(ValueError):
        loop.divider_edge(0)


def test_window_count_at_the_count_ratio():
    # the fastest band, about 7 GHz, counts 179.2 edges in 64 cycles at ratio 10 and half that in 32
    assert plant.window_count(7e9, 64) == pytest.approx(179.2)
    assert plant.window_count(7e9, 32) == pytest.approx(89.6)
    assert plant.window_count(7e9, 64, ratio=14) == pytest.approx(128.0)
    for window, ratio in ((64, 0), (0, 10)):
        with pytest.raises(ValueError):
            plant.window_count(7e9, window, ratio)


def test_pump_trim_weights_and_factor():
    assert plant.trim_weight(0) == 0 and plant.trim_weight(1023) == 231
    assert plant.trim_weight(0b1000000001) == 90
    assert plant.trim_factor(0) == pytest.approx(0.6)
    assert plant.trim_factor(1023) == pytest.approx(0.6 + 231 * 0.0045)
    for code in (-1, 1024):
        with pytest.raises(ValueError):
            plant.trim_weight(code)


def test_calibration_comparator_reads_its_own_pump_once_settled():
    loop = Plant(simple())
    loop.raw_ratio = {"i": 1.0, "p": 0.8}
    settled = 2 / loop.fref
    # weight 89 brings i to 1.0005 and 88 to 0.996; p balances near 144
    assert loop.calibration_sign("i", 0b1000000000, settled) == 1
    assert loop.calibration_sign("i", 0b0101010101, settled) == 0
    assert loop.calibration_sign("p", 0b1000000000, settled) == 0
    assert loop.pump_answer("i") == pytest.approx(88.89, abs=0.01)
    assert loop.pump_answer("p") == pytest.approx(144.44, abs=0.01)
    # before the box has integrated for 1.5 cycles the reading is the wrong one
    assert loop.calibration_sign("i", 0b1000000000, 1.4 / loop.fref) == 0
    assert loop.calibration_sign("i", 0b1000000000, 1.5 / loop.fref) == 1


def test_kick_raises_the_frequency_by_its_trim_share():
    loop = Plant(simple())
    loop.reset(vci=0.275)
    assert loop.kick_gain == pytest.approx(0.45)
    assert loop.frequency(3, kick=1, trim=8) == pytest.approx(4.5e9 * 1.45)
    assert loop.frequency(3, kick=1, trim=0) == pytest.approx(4.5e9 * (1 + 0.45 * 30 / 46))
    assert loop.frequency(3, kick=0, trim=0) == pytest.approx(4.5e9)
    loop.kick_gain = 0.0
    assert loop.frequency(3, kick=1, trim=15) == pytest.approx(4.5e9)
    with pytest.raises(ValueError):
        loop.kick_shift(16)
