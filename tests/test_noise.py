from pathlib import Path

import numpy as np
import pytest

from cpll import noise, noise_measure, params, spice

CASES = Path(__file__).parent / "cases"
FOUT = 3.575e9
PERIOD = 1 / FOUT


# impulse sensitivity

def oscillation(kicks, shifts, settle=0.5 * PERIOD, tstop=None, step=0.05e-12):
    """ph0 of a sine oscillator whose TIE steps by each shift half a period after its kick, on a slow drift."""
    tstop = tstop or kicks[-1] + 3 * PERIOD
    t = np.arange(0, tstop, step)
    tie = 2e-4 * t * (t / tstop)
    for kick, shift in zip(kicks, shifts):
        tie += shift * np.clip((t - kick) / settle, 0, 1)
    return {"time": t, "v(ph0)": 0.35 + 0.3 * np.sin(2 * np.pi * FOUT * (t - tie))}


def test_kick_shifts_read_known_shifts_and_phases():
    kicks, _ = noise_measure.kick_times(PERIOD, 6)
    truth = np.array([0.4, -0.8, 1.2, -0.2, 0.6, 1.0]) * 1e-12
    reference = noise_measure.rising(oscillation(kicks, np.zeros(6)), "ph0")
    kicked = noise_measure.rising(oscillation(kicks, truth), "ph0")
    phases, shifts = noise.kick_shifts(reference, kicked, kicks)
    assert shifts == pytest.approx(truth, abs=2e-15)

    # a sine's rising crossing of its mid level is at phase 0, moved by the drift
    tstop = kicks[-1] + 3 * PERIOD
    expected = ((kicks - 2e-4 * kicks ** 2 / tstop) * FOUT) % 1.0
    assert np.abs((phases - expected + 0.5) % 1.0 - 0.5).max() < 1e-3


def test_kick_shifts_keep_the_sign_of_a_delay():
    kicks, _ = noise_measure.kick_times(PERIOD, 3)
    reference = noise_measure.rising(oscillation(kicks, np.zeros(3)), "ph0")
    later = noise_measure.rising(oscillation(kicks, np.full(3, 0.5e-12)), "ph0")
    earlier = noise_measure.rising(oscillation(kicks, np.full(3, -0.5e-12)), "ph0")
    assert np.all(noise.kick_shifts(reference, later, kicks)[1] > 0.45e-12)
    assert np.all(noise.kick_shifts(reference, earlier, kicks)[1] < -0.45e-12)


def test_kick_shifts_fail_on_unpaired_or_crowded_edges():
    kicks, _ = noise_measure.kick_times(PERIOD, 3)
    reference = noise_measure.rising(oscillation(kicks, np.zeros(3)), "ph0")
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, reference[:-1], kicks)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, reference, np.array([kicks[0], kicks[0] + 0.5 * PERIOD]))


def test_kick_shifts_drop_an_edge_that_one_run_takes_past_the_end():
    kicks, _ = noise_measure.kick_times(PERIOD, 3)
    truth = np.full(3, 0.5e-12)
    reference = noise_measure.rising(oscillation(kicks, np.zeros(3)), "ph0")
    kicked = noise_measure.rising(oscillation(kicks, truth), "ph0")
    tstop = reference[-1] + 0.2e-12
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked[:-1], kicks)
    shifts = noise.kick_shifts(reference, kicked[:-1], kicks, tstop)[1]
    assert shifts == pytest.approx(truth, abs=2e-15)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked[:-2], kicks, tstop)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked, kicks, "garbled")


def test_kicks_spread_over_the_cycle_and_leave_two_edges_each():
    times, nodes = noise_measure.kick_times(PERIOD)
    assert noise_measure.KICKS >= 20
    assert np.diff(times).min() > 2 * PERIOD
    phases = np.sort((times * FOUT) % 1.0)
    assert np.diff(np.append(phases, phases[0] + 1)).max() < 0.15
    assert nodes.count(noise_measure.TAIL_NODE) == noise_measure.KICKS // noise_measure.TAIL_EVERY


# effective densities

def test_effective_white_is_the_mean_square_and_flicker_the_squared_mean():
    phases = np.arange(64) / 64
    bias = np.arange(8) / 8
    flat = noise.effective(phases, np.full(64, 2e12), bias, np.full(8, 3e-24), np.full(8, 5e-20))
    assert flat[0] == pytest.approx(4e24 * 3e-24)
    assert flat[1] == pytest.approx(4e24 * 5e-20)

    # an ISF of zero mean upconverts no flicker, and white sees its rms alone
    wave = 2e12 * np.sin(2 * np.pi * phases)
    zero = noise.effective(phases, wave, bias, np.full(8, 3e-24), np.full(8, 5e-20))
    assert zero[1] == pytest.approx(0, abs=1e-3 * flat[1])
    assert zero[0] == pytest.approx(flat[0] / 2, rel=0.02)


def test_white_and_flicker_fit_a_known_density():
    f = np.geomspace(1e3, 1e9, 25)
    white, flicker = noise.white_flicker(f, 4e-24 + 2e-18 / f)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)
    with pytest.raises(ValueError):
        noise.white_flicker(f, np.zeros(f.size))


# integration

def test_flat_phase_noise_integrates_to_its_known_jitter():
    # -100 dBc/Hz from 100 kHz to 125 MHz: 2e-10 rad^2/Hz over 124.9 MHz
    f = noise.grid()
    got = noise.rms(f, noise.dbc_to_tie(np.full(f.size, -100.0), FOUT))
    expected = np.sqrt(2e-10 * (125e6 - 100e3)) / (2 * np.pi * FOUT)
    assert got == pytest.approx(expected, rel=2e-3)
    assert got == pytest.approx(7.04e-12, rel=2e-3)


def test_free_running_slope_integrates_exactly():
    f = noise.grid(points=2000)
    got = noise.rms(f, 1e-6 / f ** 2)
    assert got == pytest.approx(np.sqrt(1e-6 * (1 / 100e3 - 1 / 125e6)), rel=1e-4)


def test_rms_needs_the_whole_band_and_a_positive_spectrum():
    f = np.geomspace(1e6, 125e6, 50)
    with pytest.raises(ValueError):
        noise.rms(f, np.ones(f.size))
    f = noise.grid()
    with pytest.raises(ValueError):
        noise.rms(f, -np.ones(f.size))


def test_round_trip_of_phase_noise_and_tie():
    assert noise.tie_to_dbc(noise.dbc_to_tie(-97.5, FOUT), FOUT) == pytest.approx(-97.5)


def test_edge_jitter_is_output_noise_over_slope():
    f = np.linspace(0, 1e10, 101)
    assert noise.edge_sigma((f, np.full(f.size, 1e-16)), 1e11) == pytest.approx(1e-8 / 1e11)
    with pytest.raises(ValueError):
        noise.edge_sigma((f, np.full(f.size, 1e-16)), 0.0)


# loop shaping

def loop():
    return params.Loop(ratio=14.3, kicco=0.6 * 3.575e9 / 45e-6, kvco=8.7e9, tau=1.5e-9, ci=1.8e-12,
                       up_i=32 * 0.18e-6, up_p=32 * 0.6e-6, units_i=np.full(32, 0.18e-6),
                       units_p=np.full(32, 0.6e-6), width=420e-12)


def test_high_and_low_pass_split_the_loop():
    f = np.array([1e5, 1e9])
    high, low = noise.high_pass(loop(), f), noise.low_pass(loop(), f)
    assert high[0] < 1e-3 and low[0] == pytest.approx(1, rel=1e-3)
    assert high[1] == pytest.approx(1, rel=0.05) and low[1] < 1e-3


def test_summing_and_integral_paths_follow_their_gains():
    found = loop()
    f = np.array([1e6])
    summing = noise.summing_node(f, 1e-22, found)[0]
    w = 2 * np.pi * 1e6
    assert summing == pytest.approx((found.kicco / FOUT) ** 2 * 1e-22 / (w ** 2 * (1 + (w * 1.5e-9) ** 2)),
                                    rel=1e-3)
    assert noise.integral_node(f, 1e-22, found)[0] == pytest.approx(
        (found.kvco / (found.ci * FOUT)) ** 2 * 1e-22 / w ** 4, rel=1e-3)


# root-sum-square and worst

def test_root_sum_square_in_either_order():
    assert noise.root_sum_square([3e-12, 4e-12]) == pytest.approx(5e-12)
    assert noise.root_sum_square([4e-12, 3e-12]) == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        noise.root_sum_square([])
    with pytest.raises(ValueError):
        noise.root_sum_square([1e-12, np.nan])


def test_worst_corner_in_either_order():
    assert noise.worst({"tt": 2.1, "ss": 3.4, "ff": 2.7}) == ("ss", 3.4)
    assert noise.worst({"ff": 2.7, "ss": 3.4, "tt": 2.1}) == ("ss", 3.4)
    assert noise.worst({"ss": 2.7, "tt": 2.1, "ff": 3.4}) == ("ff", 3.4)
    with pytest.raises(ValueError):
        noise.worst({})


# .noise output

def test_noise_output_is_read_as_a_squared_density():
    f, density = noise_measure.read_spectrum(spice.read_wrdata(CASES / "noise_spectrum.txt"), "case")
    assert f.tolist() == [1e3, 1e4, 1e5]
    assert density == pytest.approx([4e-22, 1e-22, 6.4e-23])


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_negative.txt",
                                  "noise_spectrum_no_column.txt"])
def test_garbled_noise_output_fails(name):
    with pytest.raises(spice.SimulationError):
        noise_measure.read_spectrum(spice.read_wrdata(CASES / name), name)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise_measure.read_spectrum(None, "missing")
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "absent.txt")


def test_stage_nmos_sees_the_node_less_the_tail_rail():
    phases = np.arange(20) / 20
    f = np.geomspace(1e3, 1e9, 13)
    isf = {"stage": (phases, np.full(20, 3e12)), "tail": (phases, np.full(20, 2e12))}
    point = {"pmos": (f, np.full(13, 1e-23)), "nmos": (f, np.full(13, 4e-23)), "tail": (f, 1e-23 + 1e-18 / f)}
    spectra, found = noise.ring_spectra(np.array([1e6]), isf, np.arange(8) / 8, [point] * 8, 1e9)
    assert found["ring stage PMOS"]["white"] == pytest.approx(9e24 * 1e-23, rel=1e-6)
    assert found["ring stage NMOS"]["white"] == pytest.approx(1e24 * 4e-23, rel=1e-6)
    assert found["ring tail device"]["flicker"] == pytest.approx(4e24 * 1e-18, rel=1e-6)
    assert spectra["ring stage NMOS"][0] == pytest.approx(8 * 4e1 / (2 * np.pi * 1e6) ** 2, rel=1e-6)
    assert spectra["ring tail device"][0] == pytest.approx((4e1 + 4e6 / 1e6) / (2 * np.pi * 1e6) ** 2, rel=1e-6)


def test_device_columns_are_summed_in_power():
    table = {"frequency": np.array([1e3, 1e4]), "onoise_n.xring.nm7p": np.array([3e-12, 3e-12]),
             "onoise_n.xring.nl4p": np.array([4e-12, 4e-12])}
    f, density = noise_measure.read_spectrum(table, "case", ["onoise_n.xring.nm7p", "onoise_n.xring.nl4p"])
    assert density == pytest.approx([25e-24, 25e-24])
    with pytest.raises(spice.SimulationError):
        noise_measure.read_spectrum(table, "case", ["onoise_n.xring.nm7p", "onoise_n.xring.nm7n"])


def test_each_kick_carries_the_stated_charge_into_its_node():
    times = np.array([1e-9, 2e-9])
    line = noise_measure.kick_source("Ikick_ph0", "ph0", times)
    name, plus, minus, wave = line.split(" ", 3)
    assert (plus, minus) == ("0", "ph0")
    values = np.array(wave[len("pwl("):-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(2 * noise_measure.KICK_CHARGE, rel=1e-9)
    assert noise_measure.KICK_CHARGE == pytest.approx(0.24e-15)
