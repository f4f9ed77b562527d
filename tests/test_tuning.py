import numpy as np
import pytest

from cpll import tuning

VCI = [0.15, 0.25, 0.35]


def test_crossing_interpolates_between_points():
    assert tuning.crossing(VCI, [3.0e9, 3.5e9, 4.5e9], 3.25e9) == pytest.approx(0.20)
    assert tuning.crossing(VCI, [3.0e9, 3.5e9, 4.5e9], 4.0e9) == pytest.approx(0.30)
    assert tuning.crossing(VCI, [3.0e9, 3.5e9, 4.5e9], 3.0e9) == pytest.approx(0.15)


def test_crossing_takes_the_points_in_either_order():
    assert tuning.crossing(VCI[::-1], [4.5e9, 3.5e9, 3.0e9], 3.25e9) == pytest.approx(0.20)


def test_crossing_outside_the_curve_raises():
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [3.0e9, 3.5e9, 4.5e9], 2.9e9)
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [3.0e9, 3.5e9, 4.5e9], 4.6e9)


def test_crossing_rejects_a_falling_or_flat_curve():
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [4.5e9, 3.5e9, 3.0e9], 4.0e9)
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [3.0e9, 3.5e9, 3.5e9], 3.2e9)
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [3.0e9, 3.5e9], 3.2e9)
    with pytest.raises(ValueError):
        tuning.crossing(VCI, [3.0e9, np.nan, 4.0e9], 3.2e9)


def test_choose_band_takes_the_crossing_nearest_mid_window():
    # band 0 reaches 3.5 GHz at 0.30 V, band 1 at 0.20 V: 0.025 V and 0.075 V from 0.275 V
    low = (VCI, [3.0e9, 3.25e9, 3.75e9])
    high = (VCI, [3.3e9, 3.7e9, 4.1e9])
    assert tuning.choose_band({0: low, 1: high}, 3.5e9) == (0, pytest.approx(0.30))
    assert tuning.choose_band({1: high, 0: low}, 3.5e9) == (0, pytest.approx(0.30))

    # the other way round once the upper band sits nearer the middle
    assert tuning.choose_band({0: low, 1: high}, 3.65e9) == (1, pytest.approx(0.2375))
    assert tuning.choose_band({1: high, 0: low}, 3.65e9) == (1, pytest.approx(0.2375))


def test_choose_band_skips_a_band_that_does_not_reach():
    low = (VCI, [2.0e9, 2.5e9, 3.0e9])
    high = (VCI, [3.3e9, 3.7e9, 4.1e9])
    assert tuning.choose_band({0: low, 1: high}, 3.5e9) == (1, pytest.approx(0.20))


def test_choose_band_raises_where_no_band_reaches():
    with pytest.raises(ValueError):
        tuning.choose_band({0: (VCI, [2.0e9, 2.5e9, 3.0e9]), 1: (VCI, [3.1e9, 3.2e9, 3.3e9])}, 3.5e9)
    with pytest.raises(ValueError):
        tuning.choose_band({}, 3.5e9)


def test_choose_band_rejects_a_falling_curve():
    with pytest.raises(ValueError):
        tuning.choose_band({0: (VCI, [3.0e9, 3.25e9, 3.75e9]), 1: (VCI, [4.1e9, 3.7e9, 3.3e9])}, 3.5e9)


def settle_at(curve, frequency, start):
    """Run refine against a known curve as lock_point would, and count the extra runs."""
    measured = {v: curve(v) for v in start}
    for runs in range(tuning.LOCK_RUNS + 1):
        vci, done = tuning.refine(measured, frequency)
        if done:
            return vci, runs
        measured[vci] = curve(vci)
    raise AssertionError("refine did not settle")


def test_refine_brackets_and_interpolates_from_either_side():
    # 10 GHz/V with a mild bend; 3.575 GHz is reached at 0.3075 V exactly on the line part
    def curve(v):
        return 3.5e9 + 10e9 * (v - 0.3) + 2e9 * max(v - 0.32, 0) ** 2

    vci, runs = settle_at(curve, 3.575e9, [0.304, 0.316])
    assert vci == pytest.approx(0.3075, abs=1e-5) and runs == 0
    vci, runs = settle_at(curve, 3.575e9, [0.318, 0.330])
    assert vci == pytest.approx(0.3075, abs=1e-4) and runs == 1
    vci, runs = settle_at(curve, 3.575e9, [0.280, 0.292])
    assert vci == pytest.approx(0.3075, abs=1e-4) and runs <= 2


def test_refine_rejects_a_falling_curve():
    with pytest.raises(ValueError):
        tuning.refine({0.30: 3.6e9, 0.31: 3.5e9}, 3.55e9)
    with pytest.raises(ValueError):
        tuning.refine({0.30: 3.6e9}, 3.55e9)


def test_refine_raises_where_the_target_lies_far_outside_the_window():
    with pytest.raises(tuning.Unreached):
        tuning.refine({0.30: 3.0e9, 0.31: 3.01e9}, 3.575e9)


def clock(frequency, stop_at=None, tstop=1.5e-9, vdd=0.7):
    t = np.arange(0, tstop, 4e-12)
    v = vdd / 2 * (1 + np.sin(2 * np.pi * frequency * t))
    if stop_at is not None:
        v[t > stop_at] = 0
    return {"time": t, "v(out0)": v}


def test_output_frequency_known_answer():
    for frequency in (2.03e9, 3.575e9, 6.4e9):
        found = tuning.output_frequency(clock(frequency), vdd=0.7, settle=0.5e-9)
        assert found == pytest.approx(frequency, rel=1e-3)


def test_output_frequency_fails_on_a_ring_that_stops():
    with pytest.raises(tuning.spice.SimulationError):
        tuning.output_frequency(clock(4e9, stop_at=0.9e-9), vdd=0.7, settle=0.5e-9)
    with pytest.raises(tuning.spice.SimulationError):
        tuning.output_frequency(clock(4e9, stop_at=0.6e-9), vdd=0.7, settle=0.5e-9)


def test_crossing_sets_the_passives_of_its_corner(monkeypatch):
    monkeypatch.delenv("CPLL_RFACTOR", raising=False)
    monkeypatch.delenv("CPLL_CFACTOR", raising=False)
    monkeypatch.delenv("CPLL_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("CPLL_CROSSING", "1")
    expected = {"ss": [".param rfactor=0.8", ".param cfactor=0.8"],
                "ff": [".param rfactor=1.2", ".param cfactor=1.2"], "tt": []}
    for name, lines in expected.items():
        monkeypatch.setenv("CPLL_CORNER", name)
        corner, _, _, found = tuning.environment()
        assert corner.name == name and found == lines

    # an explicit factor wins over the crossing's
    monkeypatch.setenv("CPLL_CORNER", "ss")
    monkeypatch.setenv("CPLL_RFACTOR", "1.0")
    assert tuning.environment()[3] == [".param rfactor=1.0", ".param cfactor=0.8"]


def state_block(step, tune, values):
    return f"state {step} tune {tune}\n" + "".join(f"{node} = {value}\n" for node, value in values) + "state end\n"


def test_operating_state_keeps_the_last_finite_block():
    log = ("noise before\n" + state_block(0, "1.0E-05", [("np", "2.500e-01"), ("xring.vsr", "3.0e-01")])
           + state_block(1, "2.0E-05", [("np", "2.700e-01"), ("xring.vsr", "2.8e-01"), ("tune", "2.0e-05")])
           + state_block(2, "3.0E-05", [("np", "nan"), ("xring.vsr", "-nan")]))
    state, tune = tuning.operating_state(log)
    assert tune == pytest.approx(2.0e-05)
    assert state == {"np": pytest.approx(0.27), "xring.vsr": pytest.approx(0.28)}


def test_operating_state_fails_without_a_finite_block():
    with pytest.raises(tuning.spice.SimulationError):
        tuning.operating_state(state_block(0, "1.0E-05", [("np", "nan")]))
    with pytest.raises(tuning.spice.SimulationError):
        tuning.operating_state("state 0 tune 1e-5\nstate end\n")
    with pytest.raises(tuning.spice.SimulationError):
        tuning.operating_state("")


def test_nodeset_lines_known_answer():
    lines = tuning.nodeset_lines({"np": 0.27, "xring.vsr": 0.2106640924})
    assert lines == [".nodeset v(np)=0.27", ".nodeset v(xring.vsr)=0.210664092"]
    assert tuning.nodeset_lines({}) == []


def test_nodeset_lines_reject_a_garbled_state():
    for state in ({"np": float("nan")}, {"np": "high"}, {"n.xout0.nin#di": 0.01}, {"": 0.3}):
        with pytest.raises(ValueError):
            tuning.nodeset_lines(state)


def balanced(level=0.49):
    return {f"ph{k}": level for k in range(8)} | {"xring.vsr": 0.21}


def test_phase_spread_known_answer():
    assert tuning.phase_spread(balanced()) == pytest.approx(0)
    state = balanced() | {"ph3": 0.53, "ph6": 0.47}
    assert tuning.phase_spread(state) == pytest.approx(0.06)


def test_phase_spread_needs_every_phase():
    state = balanced()
    del state["ph7"]
    with pytest.raises(ValueError):
        tuning.phase_spread(state)
    with pytest.raises(ValueError):
        tuning.phase_spread(balanced() | {"ph2": float("nan")})


def test_band_states_solve_each_band_once(monkeypatch):
    calls = []
    latched = balanced() | {"ph0": 0.71, "ph4": 0.70, "ph1": 0.47, "ph5": 0.45}

    def solve(name, knobs, temp, seed, restore):
        calls.append(knobs["band"])
        assert seed is None and restore is None and knobs["vci"] == pytest.approx(tuning.VCI_MID)
        if knobs["band"] == 2:
            raise tuning.spice.SimulationError("no operating point converged")
        return (latched if knobs["band"] == 3 else balanced(0.4 + knobs["band"] / 100)), 0.0, 1.5

    monkeypatch.setattr(tuning, "last_operating_point", solve)
    monkeypatch.setattr(tuning, "STATES", {})
    states, cpu = tuning.band_states(range(5))
    assert sorted(calls) == [0, 1, 2, 3, 4]
    assert cpu == pytest.approx(6.0)
    assert states[2] is None and states[3] is None
    assert states[1]["ph0"] == pytest.approx(0.41) and states[4]["ph0"] == pytest.approx(0.44)

    # the second call solves only the bands not seen before
    states, cpu = tuning.band_states(range(6))
    assert sorted(calls) == [0, 1, 2, 3, 4, 5] and cpu == pytest.approx(1.5)
    assert states[5]["ph0"] == pytest.approx(0.45)


def test_a_transient_that_stops_on_its_step_runs_again_at_the_fine_step(monkeypatch):
    steps = []

    def fake_run_once(name, points, probes, step, *args, **kwargs):
        steps.append(step)
        if step > tuning.FINE_STEP:
            raise tuning.spice.SimulationError(f"{name}: 'Timestep too small' in {name}.log")
        return ["run"], 1.0

    monkeypatch.setattr(tuning, "run_once", fake_run_once)
    assert tuning.run("kick_b7", [dict(band=7, vci=0.29)]) == (["run"], 1.0)
    assert steps == [tuning.STEP, tuning.FINE_STEP]


def test_a_transient_that_stops_at_the_fine_step_fails(monkeypatch):
    def fake_run_once(name, points, probes, step, *args, **kwargs):
        raise tuning.spice.SimulationError(f"{name}: 'Timestep too small' in {name}.log")

    monkeypatch.setattr(tuning, "run_once", fake_run_once)
    monkeypatch.setattr(tuning, "operating_point_failed", lambda name: False)
    with pytest.raises(tuning.spice.SimulationError):
        tuning.run("kick_b7", [dict(band=7, vci=0.29)])
