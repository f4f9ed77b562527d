import numpy as np
import pytest

from cpll import box_deck, spice

UNIT = 0.15e-6
UP = 32 * UNIT * 1.02
WIDTH = 600e-12
BOWS = {0: 0.0, 16: 0.02, 32: -0.01}
LEAK = 2e-9
TREF = 4e-9


def box_run(hold, step=1e-12, leak=LEAK):
    """A box run's table with known sinks, up current, pulse width and per-k charge, and a steady leak
    on ni (twice it, of the other sign, on np) that is all the charge between boxes."""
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
            current[(t >= up + 0.05e-9) & (t < up + 0.05e-9 + width)] = boxes * UNIT * box_deck.TVCO / width
    table = {"time": t, "i(vni)": current + leak, "i(vnp)": 2 * (current - leak), "i(vdd)": np.full_like(t, -1e-4),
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


@pytest.mark.parametrize("hold", [True, False])
def test_charge_between_boxes_is_counted_over_a_reference_cycle(hold):
    out = box_deck.analyse(*box_run(hold))
    # the quiet window runs from the up pulse's end to the next ref edge, less both guards, and its
    # last current stands for the reference cycle's remainder
    quiet = TREF - WIDTH - box_deck.QUIET_AFTER - box_deck.QUIET_BEFORE
    assert out["ni"]["quiet"].size == 3
    assert out["ni"]["quiet"] == pytest.approx(LEAK * quiet, rel=2e-3)
    assert out["np"]["quiet"] == pytest.approx(-2 * LEAK * quiet, rel=2e-3)


def test_no_charge_between_boxes_reads_zero():
    out = box_deck.analyse(*box_run(False, leak=0.0))
    assert np.abs(out["ni"]["quiet"]).max() < 1e-21
    assert np.abs(out["np"]["quiet"]).max() < 1e-21


def test_missing_edge_of_the_next_box_fails():
    cycles, result = box_run(False)
    table = result.data["box.txt"]
    late = table["time"] > box_deck.cycle_start(4)
    table["v(ref)"][late] = 0.0
    with pytest.raises(spice.SimulationError):
        box_deck.analyse(cycles, result)


def test_schedule_without_hold_stops_after_the_last_box():
    assert [c["role"] for c in box_deck.schedule(16)] == ["ratio", "settle", "unit", "box", "box", "box", "hold"]
    assert box_deck.schedule(16, hold=False) == box_deck.schedule(16)[:-1]


def test_missing_up_pulse_fails():
    cycles, result = box_run(False)
    table = result.data["box.txt"]
    table["v(upb)"][table["time"] > box_deck.cycle_start(4)] = 0.7
    with pytest.raises(spice.SimulationError):
        box_deck.analyse(cycles, result)


@pytest.mark.parametrize("retry", [False, True])
def test_box_deck_keeps_only_the_probes(tmp_path, monkeypatch, retry):
    decks = []

    def run(name, text, folder, outputs=(), tstop=None):
        decks.append(text)
        raise spice.SimulationError("not run")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(box_deck.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        box_deck.simulate("lock", box_deck.POINTS["lock"], box_deck.STEP, 16, 5, retry=retry, hold=False)
    lines = decks[0].splitlines()
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1] == f"save {box_deck.PROBES}"
    assert lines[tran + 1] == f"wrdata box.txt {box_deck.PROBES}"
    assert sum(line.startswith("save ") for line in lines) == 1
