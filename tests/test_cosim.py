import sys
from pathlib import Path

import pytest

from cpll import build_rtl, cosim, logic_ref

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cosim_check  # noqa: E402

INPUTS = dict(div1="div1", rstb="rstb", n_int=14, frac=logic_ref.fraction_code(0.3))


@pytest.fixture(scope="module")
def library():
    sources = max(path.stat().st_mtime for path in (ROOT / "rtl").glob("*.sv"))
    if not cosim.LIBRARY.exists() or cosim.LIBRARY.stat().st_mtime < sources:
        build_rtl.build(cosim.BUILD)
    return cosim.LIBRARY


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CPLL_CORNER", "tt")


OUTPUTS = 32 + 17 + 20


def test_port_order(library):
    inputs, outputs = cosim.port_order(library)
    assert inputs[:7] == ["div1", "rstb", "n_int4", "n_int3", "n_int2", "n_int1", "n_int0"]
    assert inputs[7] == "frac19" and inputs[26] == "frac0"
    assert inputs[27:32] == ["dsm_en", "dwa_en", "swap_en", "calsign_i", "calsign_p"]
    assert inputs[32:43] == ["band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0", "preset", "hold", "cal",
                             "kick"]
    assert inputs[43] == "pumptrim_i9" and inputs[52] == "pumptrim_i0" and inputs[53] == "pumptrim_p9"
    assert inputs[-1] == "pumptrim_p0" and len(inputs) == 63
    assert outputs[0] == "sel31" and outputs[31] == "sel0"
    assert outputs[32:38] == ["ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "swap"]
    assert outputs[47:49] == ["cal", "kick"]
    assert outputs[49] == "pumptrim_i9" and outputs[-1] == "pumptrim_p0" and len(outputs) == OUTPUTS


def test_instance_sets_every_delay(library):
    text = cosim.logic_instance(INPUTS, vdd="vdl", vss="0")
    models = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert "rise_delay=1e-11" in models["logic_adc"] and "fall_delay=1e-11" in models["logic_adc"]
    assert "t_rise=1e-11" in models["logic_dac"] and "t_fall=1e-11" in models["logic_dac"]
    assert "rise_delay=1e-12" in models["logic_inv"] and "fall_delay=1e-12" in models["logic_inv"]
    assert "delay=4.9e-11" in models["logic_cosim"] and str(library.resolve()) in models["logic_cosim"]
    buffers = [line for line in text.splitlines() if line.startswith("x")]
    assert len(buffers) == OUTPUTS
    assert "xlogic_sel31 0 vdl logic_v_sel31 sel31 INVx1_ASAP7_75t_R" in buffers


def test_bridge_ramps_and_keeps_polarity(library):
    # the bridge ramps only where out_high is above out_low, so each bit is inverted before it and
    # the kit inverter after it puts the level back
    text = cosim.logic_instance(INPUTS, vdd="vdl", vss="0")
    models = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert "out_low=0 out_high={vdd}" in models["logic_dac"]
    inverters = [line.split() for line in text.splitlines() if line.startswith("alogic_inv_")]
    assert len(inverters) == OUTPUTS
    assert ["alogic_inv_sel31", "logic_q_sel31", "logic_n_sel31", "logic_inv"] in inverters
    bridge = next(line for line in text.splitlines() if line.startswith("alogic_dac "))
    driving, driven = [part.split("]")[0].split() for part in bridge.split("[")[1:]]
    assert driving[driven.index("logic_v_sel31")] == "logic_n_sel31"


def test_instance_bit_order(library):
    text = cosim.logic_instance({**INPUTS, "n_int": 0b10110, "band": 0b100, "trim": 0b0011, "preset": 1, "kick": 1,
                                 "pumptrim_i": 0b1000000001, "pumptrim_p": 0b0000000110, "calsign_p": "sp"})
    line = next(line for line in text.splitlines() if line.startswith("alogic "))
    nodes = line.split("[")[1].split("]")[0].split()
    one, zero = "logic_one", "logic_zero"
    assert nodes[:7] == ["logic_d_div1", "logic_d_rstb", one, zero, one, one, zero]
    assert nodes[30:32] == [zero, "logic_d_sp"]
    assert nodes[32:43] == [one, zero, zero, zero, zero, one, one, one, zero, zero, one]
    assert nodes[43:53] == [one] + [zero] * 8 + [one]
    assert nodes[53:63] == [zero] * 7 + [one, one, zero]


@pytest.mark.parametrize("change, message", [
    ({"frac": None}, "not given"), ({"n_int": 32}, "does not fit"), ({"trim": -1}, "does not fit"),
    ({"pumptrim_p": 1024}, "does not fit"), ({"n_int": "net"}, "bus"), ({"pumptrim_i": "net"}, "bus"),
    ({"spare": 1}, "unknown")])
def test_instance_rejects_bad_inputs(library, change, message):
    inputs = {**INPUTS, **change}
    inputs = {key: value for key, value in inputs.items() if value is not None}
    with pytest.raises(cosim.CosimError, match=message):
        cosim.logic_instance(inputs)


def test_instance_rejects_unknown_output(library):
    with pytest.raises(cosim.CosimError, match="unknown outputs"):
        cosim.logic_instance(INPUTS, nets={"sel32": "x"})


def test_missing_library_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.logic_instance(INPUTS, library=tmp_path / "absent.so")


def test_cosimulation_matches_reference(library, tmp_path, monkeypatch):
    words, reset, mismatches = cosim_check.check(0.0013, 30, tmp_path)
    assert len(words) >= 29
    assert mismatches == []
    assert any(word["sel"] == 0xFFFFFFFF for word in words)
    assert len({word["ratio"] for word in words}) == 2

    # the same read-back against a wrong fraction, or with the pump trims crossed, must disagree
    wrong = logic_ref.Settings(14, logic_ref.fraction_code(0.0627))
    assert cosim_check.compare(wrong, words, reset)
    right = logic_ref.Settings(14, logic_ref.fraction_code(0.0013))
    crossed = dict(cosim_check.CONFIG, pumptrim_i=cosim_check.CONFIG["pumptrim_p"],
                   pumptrim_p=cosim_check.CONFIG["pumptrim_i"])
    monkeypatch.setattr(cosim_check, "CONFIG", crossed)
    assert len(cosim_check.compare(right, words, reset)) == len(words)
