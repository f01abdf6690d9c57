import pytest

from hulref import area
from hulref.area import AreaError

CORE = """\
* a core
.subckt hulref_core vss a b
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
XR1 a b vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; unit
XM1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58
+ pd=4.58 ps=4.58
Cw_a a vss 10f
.ends
"""

OTHER = """\
.subckt hulref_other vdd vss out
XC1 out vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=20
XM2 out vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 out vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
"""

TOP = """\
.subckt hulref vdd vss
xcore vss a b hulref_core
xother vdd vss out hulref_other
.ends
"""


def test_netlist_areas_by_kind():
    totals, devices = area.netlist_areas(CORE)
    assert devices == 3
    assert totals["pnp"] == pytest.approx(3.98**2)
    assert totals["resistor"] == pytest.approx(1.41 * 24.06)
    assert totals["mos"] == pytest.approx(1.0)
    assert totals["capacitor"] == 0


def test_instances_and_wire_loads_are_not_devices():
    totals, devices = area.netlist_areas(TOP)
    assert devices == 0
    assert sum(totals.values()) == 0


def test_estimate_scales_by_the_core_factor(tmp_path):
    (tmp_path / "hulref_core.spice").write_text(CORE)
    (tmp_path / "hulref_other.spice").write_text(OTHER)
    (tmp_path / "hulref.spice").write_text(TOP)
    cells = area.cell_areas(tmp_path)
    assert sorted(cells) == ["hulref_core", "hulref_other"]
    core = 3.98**2 + 1.41 * 24.06 + 1.0
    other = 200.0 + 16.0
    factor, devices, total = area.estimate(cells, drawn={"hulref_core": 4 * core})
    assert factor == pytest.approx(4.0)
    assert devices == pytest.approx(core + other)
    assert total == pytest.approx(4 * (core + other))


def test_drawn_leaves_count_with_their_own_area(tmp_path):
    (tmp_path / "hulref_core.spice").write_text(CORE)
    (tmp_path / "hulref_other.spice").write_text(OTHER)
    cells = area.cell_areas(tmp_path)
    core = 3.98**2 + 1.41 * 24.06 + 1.0
    other = 200.0 + 16.0
    factor, devices, total = area.estimate(cells, drawn={"hulref_core": 4 * core, "hulref_other": 2 * other})
    assert factor == pytest.approx((4 * core + 2 * other) / (core + other))
    assert total == pytest.approx(4 * core + 2 * other)
    factor, devices, total = area.estimate(cells, drawn={"hulref_other": 3 * other})
    assert factor == pytest.approx(3.0)
    assert total == pytest.approx(3 * core + 3 * other)


@pytest.mark.parametrize(
    "line",
    [
        "XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=2",
        "XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=2 L=abc",
        "XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=0 L=1",
        "XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1",
        "XR1 a b c sky130_fd_pr__res_xhigh_po W=1 L=2",
    ],
)
def test_unreadable_devices_fail(line):
    with pytest.raises(AreaError):
        area.netlist_areas(f".subckt x a b c d\n{line}\n.ends\n")


def test_missing_drawn_netlist_fails(tmp_path):
    (tmp_path / "hulref_other.spice").write_text(OTHER)
    cells = area.cell_areas(tmp_path)
    with pytest.raises(AreaError):
        area.estimate(cells, drawn={"hulref_core": 100.0})
    with pytest.raises(AreaError):
        area.estimate(cells, drawn={})


def test_project_cells_are_readable():
    cells = area.cell_areas()
    assert len(cells) == 8
    assert cells["hulref_core"]["pnp"] == pytest.approx(25 * 3.98**2)
