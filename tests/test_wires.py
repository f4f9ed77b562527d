import re
import tomllib

import pytest

from cpll import corners, spice

BODY = "Vw w 0 0\nCw w 0 {cwire*cfactor}\n"
CONTROL = "op\nprint @cw[capacitance]"


@pytest.fixture(autouse=True)
def standalone(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "CPLL_WIRES"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", "tt")


def included_cwire(text):
    """The cwire values that the deck's included files set."""
    found = []
    for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE):
        found += re.findall(r"^\.param\s+cwire\s*=\s*(\S+)", open(path).read(), re.MULTILINE | re.IGNORECASE)
    return found


def simulated_cwire(folder):
    result = spice.run("wires", spice.deck("* wire load", BODY, CONTROL), folder)
    found = re.findall(r"^@cw\[capacitance\]\s*=\s*(\S+)", result.log, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_single_wire_load_by_default(tmp_path):
    assert included_cwire(spice.deck("* wire load", BODY, CONTROL)) == ["0.15f"]
    assert simulated_cwire(tmp_path) == pytest.approx(0.15e-15, rel=1e-6)


def test_double_wire_load(tmp_path, monkeypatch):
    monkeypatch.setenv("CPLL_WIRES", "double")
    assert included_cwire(spice.deck("* wire load", BODY, CONTROL)) == ["0.3f"]
    assert simulated_cwire(tmp_path) == pytest.approx(0.3e-15, rel=1e-6)


def test_wire_load_scales_with_cfactor(tmp_path, monkeypatch):
    monkeypatch.setenv("CPLL_CORNER", "ss")
    assert simulated_cwire(tmp_path) == pytest.approx(0.18e-15, rel=1e-6)


@pytest.mark.parametrize("setting", ["triple", "Double", "../process"])
def test_unknown_wire_setting_fails(monkeypatch, setting):
    monkeypatch.setenv("CPLL_WIRES", setting)
    with pytest.raises(KeyError, match="unknown wire setting"):
        spice.deck("* wire load", BODY, CONTROL)


def test_process_file_leaves_cwire_to_the_header():
    text = (corners.CIRCUITS / "process.inc").read_text()
    assert not re.search(r"^\.param\s+cwire", text, re.MULTILINE | re.IGNORECASE)


def test_signoff_includes_the_same_files():
    with open(corners.ROOT / "signoff" / "cpll.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["vars"]["wires"] == "single"
    assert config["spice"]["include"] == ["circuits/wires_$wires.inc"]
    assert corners.wire_settings() == ["double", "single"]
    for setting in corners.wire_settings():
        path = corners.ROOT / config["spice"]["include"][0].replace("$wires", setting)
        assert path == corners.wires_file(setting)
