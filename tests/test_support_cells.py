"""Support cells of issue 4: tap, fill, tie (sign-off, widths, tie levels, abutment)."""
from __future__ import annotations

import json

import klayout.db as kdb
import pytest

from conftest import built, results
from layout_edits import abut
from tuned_tally.verify import run_drc

SUPPORT = {"mcml_fill2": 2, "mcml_fill4": 4, "mcml_fill8": 8, "mcml_tap": 2, "mcml_tie": 14}
SITE = 0.48


def _width(gds, cell) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly.cell(cell).dbbox_per_layer(ly.find_layer(189, 0)).width()


@pytest.mark.parametrize("cell", SUPPORT)
def test_kit_drc_and_lvs(cell):
    v = json.loads((built(cell) / "verify" / "verify.json").read_text())
    assert v["drc"] == {}, v["drc"]
    assert v["lvs_pass"] is True, v["lvs"]


@pytest.mark.parametrize("cell,sites", SUPPORT.items())
def test_width_is_sites_times_site(cell, sites):
    w = _width(built(cell) / f"{cell}.gds", cell)
    assert w == pytest.approx(sites * SITE, abs=1e-6)
    assert results(cell)["geometry"]["width_um"] == pytest.approx(sites * SITE, abs=1e-6)


@pytest.mark.parametrize("corner,vdd", [("tt", 1.2), ("ss", 1.08), ("ff", 1.32)])
def test_tie_levels_are_the_library_levels(corner, vdd):
    r = results("mcml_tie")
    swing = r["spec"]["target_swing_v"]
    x = r["extracted"][corner]
    assert x["vdd_v"] == pytest.approx(vdd)
    # Z = logic 1 at VDD, ZN = logic 0 at VDD - swing, each within 10 % of the swing
    assert abs(x["v_z_v"] - vdd) <= 0.10 * swing
    assert abs(x["v_zn_v"] - (vdd - swing)) <= 0.10 * swing
    # the tail current flows (an x1 tail, 40 uA nominal, within 10 %)
    assert x["idd_a"] == pytest.approx(r["spec"]["tail_current_a"], rel=0.10)


def test_tie_views():
    d = built("mcml_tie")
    lib = (d / "mcml_tie.lib").read_text()
    assert 'function : "1";' in lib and 'function : "0";' in lib
    assert {p.name for p in d.glob("mcml_tie*.lib")} == {"mcml_tie.lib", "mcml_tie_ss.lib",
                                                         "mcml_tie_ff.lib"}
    v = (d / "mcml_tie.v").read_text()
    assert "assign Z = 1'b1;" in v and "assign ZN = 1'b0;" in v
    lef = (d / "mcml_tie.lef").read_text()
    assert "CLASS BLOCK ;" in lef and "SIZE 6.72 BY 3.78 ;" in lef
    for pin in ("Z", "ZN", "RFN", "RFP", "VDD", "VSS"):
        assert f"PIN {pin}\n" in lef
    assert "PIN A\n" not in lef and "PIN AN\n" not in lef


@pytest.mark.parametrize("cell", ["mcml_fill2", "mcml_tap"])
def test_physical_views(cell):
    d = built(cell)
    assert "is_physical_only : true;" in (d / f"{cell}.lib").read_text()
    lef = (d / f"{cell}.lef").read_text()
    assert f"SIZE {SUPPORT[cell] * SITE:.2f} BY 3.78 ;" in lef
    for pin in ("RFN", "RFP", "VDD", "VSS"):
        assert f"PIN {pin}\n" in lef


@pytest.mark.parametrize("cell", SUPPORT)
def test_abutted_between_buffers_is_drc_clean(cell, tmp_path):
    buf = (built("mcml_buf_x1") / "mcml_buf_x1.gds", "mcml_buf_x1")
    name = f"abut_{cell}"
    w = abut(tmp_path / f"{name}.gds", name, [buf, (built(cell) / f"{cell}.gds", cell), buf])
    assert w == pytest.approx(2 * 6.72 + SUPPORT[cell] * SITE, abs=1e-6)
    assert run_drc(tmp_path / f"{name}.gds", name, tmp_path / "drc") == {}


def test_one_site_fill_drc_clean_alone_and_abutted(tmp_path):
    """A one-site fill has no room for a device: kit DRC clean alone and between
    buffers; the kit LVS cannot sign off a device-less cell (it purges it), so
    it is not in cells/."""
    from tuned_tally.layout.gds import write_gds
    from tuned_tally.layout.support import build_support_layout
    from tuned_tally.netlist.support import support_devices
    from tuned_tally.spec.cell_spec import parse_cell_spec
    spec = parse_cell_spec({"name": "mcml_fill1", "function": "fill", "sites": 1}, "test")
    assert support_devices(spec) == []
    cell = build_support_layout(spec)
    assert cell.width_um == pytest.approx(SITE)
    gds = write_gds(cell, tmp_path / "mcml_fill1.gds", cell.width_um, cell.cv.height)
    assert run_drc(gds, "mcml_fill1", tmp_path / "drc1") == {}
    buf = (built("mcml_buf_x1") / "mcml_buf_x1.gds", "mcml_buf_x1")
    abut(tmp_path / "ab.gds", "ab", [buf, (gds, "mcml_fill1"), buf])
    assert run_drc(tmp_path / "ab.gds", "ab", tmp_path / "drc2") == {}


def test_antenna_diodes_in_cdl():
    """Fill and tap carry kit antenna diodes on the bias tracks (their CDL cards
    are what the kit LVS matched)."""
    for cell, kinds in (("mcml_fill4", {"dantenna", "dpantenna"}), ("mcml_tap", {"dantenna"})):
        cdl = (built(cell) / f"{cell}.cdl").read_text()
        assert {ln.split()[3] for ln in cdl.splitlines() if ln.startswith("D")} == kinds
