import pytest

from cpll import corners


@pytest.fixture(autouse=True)
def standalone(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "CPLL_CORNER", "CPLL_WIRES"):
        monkeypatch.delenv(name, raising=False)


@pytest.mark.parametrize("name, process, vdd, temp, factor", [("ss_cold", "ss", 0.665, 0, 1.2),
                                                             ("ff_hot_low", "ff", 0.665, 105, 0.8)])
def test_crossing_corner_by_name(monkeypatch, name, process, vdd, temp, factor):
    monkeypatch.setenv("CPLL_CORNER", name)
    corner = corners.current()
    assert (corner.name, corner.process, corner.vdd, corner.temp) == (name, process, vdd, temp)
    assert corner.rfactor == corner.cfactor == factor
    lines = corners.header_text(corner).splitlines()
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines
    assert f".param rfactor={factor}" in lines and f".param cfactor={factor}" in lines
    assert any(line.endswith(f"7nm_{process.upper()}.pm") for line in lines)


def test_crossings_are_not_signoff_corners(monkeypatch):
    assert not set(corners.CROSSINGS) & set(corners.corners())
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(KeyError):
        corners.current()


def test_crossings_lie_at_the_ends_of_the_ranges():
    signoff = corners.corners()
    supplies = [corner.vdd for corner in signoff.values()]
    temps = [corner.temp for corner in signoff.values()]
    for corner in corners.crossing_corners().values():
        assert corner.vdd == min(supplies)
        assert corner.temp in (min(temps), max(temps))
        assert corner.params == signoff[corner.process].params
        assert corner.temp != signoff[corner.process].temp


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("CPLL_CORNER", "nokit")
    with pytest.raises(KeyError, match="unknown corner"):
        corners.current()
