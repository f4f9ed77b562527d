import pytest

from cpll import corners, design, spice



@pytest.fixture(scope="module")
def loop(load_bench):
    return load_bench("loop")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_loop_deck_finds_its_starting_state(loop, corner, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", corner)
    vdd = corners.corners()[corner].vdd
    vci = sum(design.vci_window()) / 2
    lines, state, _ = loop.initial_state(design.LOOP_OP_BAND, vci, design.LOOP_OP_VNP)
    assert state["xpll.ni"] == pytest.approx(vci)
    assert state["xpll.hi"] == pytest.approx(vci, abs=5e-3)
    assert state["xpll.hp"] == pytest.approx(design.LOOP_OP_VNP, abs=5e-3)
    for net in ("xpll.irep", "xpll.vbi", "xpll.vbp", "xpll.xfilter.vupi", "xpll.xfilter.vupp"):
        assert 0.05 < state[net] < vdd - 0.05, net
    assert state["xpll.xring.vref"] == pytest.approx(vdd * 285 / 700, rel=1e-6)
    assert f"v(xpll.ni)={vci:.6g}" in lines
    assert all(line.startswith(".ic ") for line in lines.splitlines())


def test_the_ring_reference_needs_its_divider(loop, monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt ring vci vss\nRr1 vdd vref {415k*rfactor}\n.ends ring\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        loop.ring_reference(0.7)
    netlist.write_text(".subckt ring vci vss\nRr1 vdd vref {300k*rfactor}\nRr2 vref vss {100k*rfactor}\n.ends ring\n")
    assert loop.ring_reference(0.8) == pytest.approx(0.2)


def test_a_stopped_run_reports_its_analysis_time(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Total analysis time (seconds) = 2.5\ndoAnalyses: TRAN:  Timestep too small\n"
                   "Total analysis time (seconds) = 1557.25\n")
    assert spice.analysis_s(log) == pytest.approx(1557.25)
    assert spice.analysis_s(log.read_text()) == pytest.approx(1557.25)


def test_a_stopped_run_without_its_time_fails(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = n/a\n")
    with pytest.raises(spice.SimulationError):
        spice.analysis_s(log)
    assert spice.analysis_s(log, 0.0) == 0.0
    with pytest.raises(OSError):
        spice.analysis_s(tmp_path / "missing.log")


def test_the_run_length_comes_from_its_setting_or_the_environment():
    assert design.loop_tstop({}) == design.LOOP_TSTOP == pytest.approx(250e-9)
    assert design.loop_tstop({design.LOOP_TSTOP_VARIABLE: "10"}) == pytest.approx(10e-9)
    assert design.loop_tstop({design.LOOP_TSTOP_VARIABLE: "250.5"}) == pytest.approx(250.5e-9)


@pytest.mark.parametrize("text", ["", "ten", "-10", "0", "nan", "inf"])
def test_a_garbled_run_length_fails(text):
    with pytest.raises(ValueError, match=design.LOOP_TSTOP_VARIABLE):
        design.loop_tstop({design.LOOP_TSTOP_VARIABLE: text})


@pytest.mark.parametrize("start", [152e-12, -152e-12, 100e-12])
def test_a_start_far_enough_from_lock_keeps_its_settling_time(loop, start):
    assert loop.settle_from_start(166.7, start) == 166.7


@pytest.mark.parametrize("start", [25e-12, -99e-12, 0.0])
def test_a_start_near_lock_does_not_settle_by_the_definition(loop, start):
    assert loop.settle_from_start(166.7, start) == loop.measure.UNLOCKED_NS


def test_a_start_that_is_not_a_number_fails(loop):
    with pytest.raises(ValueError):
        loop.settle_from_start(166.7, float("nan"))


def test_the_bench_loader_loads_a_bench_afresh_and_fails_on_a_missing_one(load_bench):
    first, second = load_bench("loop"), load_bench("loop")
    assert first is not second and first.figures is not second.figures
    with pytest.raises(FileNotFoundError):
        load_bench("nobench")


class FakeCalibration:
    """The calibration bench's search, ending on codes 512 and 517 after three sessions."""

    def __init__(self):
        self.searches = 0

    def loop_nodes(self):
        return {"i": 0.27, "p": 0.26}

    def comparators(self):
        return ["xci", "xcp"], ["n1"]

    def screen(self, seed, nodes, state, devices):
        assert seed is None
        return dict(seed=None, cpu_s=1.5)

    def comparator(self, row, nodes, instances, vdd):
        return dict(cpu_s=2.0)

    def calibrate(self, row, nodes, offsets, vdd):
        self.searches += 1
        return dict(codes={"i": 512, "p": 517}, cpu_s=4.0)


def test_the_corner_pump_codes_come_from_one_nominal_search(monkeypatch):
    from cpll import loop_deck
    fake = FakeCalibration()
    monkeypatch.setattr(loop_deck.benches, "load", lambda name: fake if name == "calibration" else None)
    monkeypatch.setenv("CPLL_CORNER", "ss")
    loop_deck._pump_codes.cache_clear()
    try:
        assert loop_deck.corner_pump_codes() == ((512, 517), pytest.approx(7.5))
        assert loop_deck.corner_pump_codes()[0] == (512, 517) and fake.searches == 1
    finally:
        loop_deck._pump_codes.cache_clear()
