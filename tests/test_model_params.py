import numpy as np
import pytest

from cpll import params

VCI = np.linspace(0.15, 0.40, 5)


def curve(gamma=0.6, gm=1.2e-3):
    isum = 20e-6 + 160e-6 * (VCI - 0.15)
    f = 3e9 * (isum / 40e-6) ** gamma
    vnp = 0.25 + (isum - 20e-6) / gm
    return f, isum, vnp


def test_band_point_known_answers():
    f, isum, vnp = curve()
    target = 3.2e9
    point = params.band_point(0, VCI, f, isum, vnp, target)
    assert point.f == target
    assert VCI[1] < point.vci < VCI[3]
    assert point.gamma == pytest.approx(0.6, rel=0.01)
    assert point.gm_diode == pytest.approx(1.2e-3, rel=1e-9)
    index = np.searchsorted(VCI, point.vci) - 1
    assert point.kvco == pytest.approx((f[index + 1] - f[index]) / (VCI[index + 1] - VCI[index]))
    assert point.kicco == pytest.approx(point.gamma * target / point.isum)


def test_band_point_out_of_reach_is_none():
    f, isum, vnp = curve()
    assert params.band_point(0, VCI, f, isum, vnp, f[-1] * 1.01) is None
    assert params.band_point(0, VCI, f, isum, vnp, f[0] * 0.99) is None


def test_band_point_garbled_rows_fail():
    f, isum, vnp = curve()
    with pytest.raises(ValueError):
        params.band_point(0, VCI, f[::-1], isum, vnp, 3.2e9)
    with pytest.raises(ValueError):
        params.band_point(0, VCI, f[:4], isum, vnp, 3.2e9)
    with pytest.raises(ValueError):
        params.band_point(0, VCI, f, isum, ["x"] * 5, 3.2e9)


def test_segment_takes_the_slope_where_the_point_falls():
    x = [0.0, 1.0, 2.0]
    y = [0.0, 1.0, 5.0]
    assert params.segment(x, y, 0.5) == 1.0
    assert params.segment(x, y, 1.5) == 4.0
    assert params.segment(x, y, 9.0) == 4.0


NETLIST = """.subckt ring vci np vss
Cp np vss {1.2p*cfactor}
Cother np vss {5f*cfactor}
.ends ring
.subckt loop_filter ni vss
Ci ni vss {1.8p*cfactor}
Cbad ni vss 1.8p
.ends loop_filter
"""


def test_netlist_capacitor_reads_the_cell_value_with_cfactor():
    assert params.netlist_capacitor(NETLIST, "ring", "Cp", 1.2) == pytest.approx(1.44e-12)
    assert params.netlist_capacitor(NETLIST, "loop_filter", "Ci", 0.8) == pytest.approx(1.44e-12)
    assert params.netlist_capacitor(NETLIST, "ring", "Cother", 1.0) == pytest.approx(5e-15)


def test_netlist_capacitor_missing_or_unscaled_fails():
    with pytest.raises(ValueError):
        params.netlist_capacitor(NETLIST, "ring", "Ci", 1.0)
    with pytest.raises(ValueError):
        params.netlist_capacitor(NETLIST, "loop_filter", "Cbad", 1.0)
    with pytest.raises(ValueError):
        params.netlist_capacitor(NETLIST, "nokit_cell", "Cp", 1.0)


def test_ratio_of_code():
    assert params.ratio_of(14, 1 << 19) == 14.5
