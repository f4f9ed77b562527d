import numpy as np
import pytest

from cpll import box_deck, spice

UNIT = 0.15e-6
UP = 32 * UNIT * 1.02
WIDTH = 600e-12
BOWS = {0: 0.0, 16: 0.02, 32: -0.01}


def box_run(hold, step=1e-12):
    """A box run's table with known sinks, up current, pulse width and per-k charge."""
    cycles = box_deck.schedule(16, hold)
    tstop = box_deck.cycle_start(len(cycles))
    t = np.arange(0, tstop + step / 2, step)
    vdd = 0.7
    current = np.zeros_like(t)
    upb = np.full_like(t, vdd)
    div0 = np.zeros_like(t)
    ref = np.zeros_like(t)
    for n, cycle in enumerate(cycles):
        start = box_deck.cycle_start(n)
        up = start + 0.2e-9
        ref[(t >= up) & (t < up + 1e-9)] = vdd
        upb[(t >= up) & (t < up + WIDTH)] = 0.0
        div0[(t >= start + box_deck.TVCO + 30e-12) & (t < start + 3 * box_deck.TVCO)] = vdd

        # the up current alone over the ratio lead, then a later box per k, each unit one TVCO / 32 later
        if cycle["role"] == "ratio":
            current[(t >= up) & (t < up + box_deck.RATIO_LEAD)] = UP
        else:
            boxes = 100 + cycle["k"] + BOWS.get(cycle["k"], 0.0)
            width = 0.5e-9
            current[(t >= up + 0.4e-9) & (t < up + 0.4e-9 + width)] = boxes * UNIT * box_deck.TVCO / width
    table = {"time": t, "i(vni)": current, "i(vnp)": 2 * current, "i(vdd)": np.full_like(t, -1e-4),
             "v(upb)": upb, "v(div1)": div0, "v(x1.div0)": div0, "v(ref)": ref}
    return cycles, spice.Result("", 0.0, t.size, {"box.txt": table})


@pytest.mark.parametrize("hold", [True, False])
def test_box_figures_with_and_without_the_hold_cycle(hold):
    out = box_deck.analyse(*box_run(hold))
    assert out["w"] == pytest.approx(WIDTH, abs=2e-12)
    assert list(out["k"]) == [0, 16, 32]
    assert out["ni"]["unit"] == pytest.approx(UNIT, rel=1e-3)
    assert out["np"]["unit"] == pytest.approx(2 * UNIT, rel=1e-3)
    assert out["ni"]["ratio"] == pytest.approx(1.02, rel=2e-3)
    assert out["ni"]["charges"] - out["ni"]["charges"][0] == pytest.approx([0, 16.02, 31.99], abs=1e-3)
    assert np.all(out["div0_edges"] == 1)
    assert ("hold" in out["ni"]) == hold


def test_schedule_without_hold_stops_after_the_last_box():
    assert [c["role"] for c in box_deck.schedule(16)] == ["ratio", "settle", "unit", "box", "box", "box", "hold"]
    assert box_deck.schedule(16, hold=False) == box_deck.schedule(16)[:-1]


def test_missing_up_pulse_fails():
    cycles, result = box_run(False)
    table = result.data["box.txt"]
    table["v(upb)"][table["time"] > box_deck.cycle_start(4)] = 0.7
    with pytest.raises(spice.SimulationError):
        box_deck.analyse(cycles, result)
