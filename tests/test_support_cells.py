"""Support cells (specification, section 7): tap, fill (1, 2, 4, 8 sites), tie (sign-off, widths, tie levels, abutment)."""
from __future__ import annotations

import json

import klayout.db as kdb
import pytest

from conftest import built, results
from tuned_tally.layout.gds import PR_BOUNDARY

SUPPORT = {"mcml_fill1": 1, "mcml_fill2": 2, "mcml_fill4": 4, "mcml_fill8": 8, "mcml_tap": 2, "mcml_tie": 14}
SITE = 0.48


def _width(gds, cell) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly.cell(cell).dbbox_per_layer(ly.find_layer(*PR_BOUNDARY)).width()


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


@pytest.mark.parametrize("cell", ["mcml_fill1", "mcml_fill2", "mcml_tap"])
def test_physical_views(cell):
    d = built(cell)
    assert "is_physical_only : true;" in (d / f"{cell}.lib").read_text()
    lef = (d / f"{cell}.lef").read_text()
    assert f"SIZE {SUPPORT[cell] * SITE:.2f} BY 3.78 ;" in lef
    for pin in ("RFN", "RFP", "VDD", "VSS"):
        assert f"PIN {pin}\n" in lef


@pytest.mark.parametrize("cell", SUPPORT)
def test_abutted_between_buffers_is_drc_clean(cell, abutment_drc):
    row = abutment_drc[f"abut_{cell}"]
    assert row["width_um"] == pytest.approx(2 * 6.72 + SUPPORT[cell] * SITE, abs=1e-6)
    assert row["drc"] == {}


def test_one_site_fill_has_no_device_and_is_signed_off_in_row():
    """A one-site fill has no room for a device (0.48 - 2 x 0.105 = 0.27 um < 0.30 um
    for a contacted Activ); the kit LVS purges a device-less circuit, so `make`
    signs it off with its own kit DRC and the kit LVS of buf_x1 | fill1 | buf_x1
    rows, N and flipped (verify/support.py)."""
    assert "\nD" not in (built("mcml_fill1") / "mcml_fill1.cdl").read_text()
    v = json.loads((built("mcml_fill1") / "verify" / "verify.json").read_text())
    assert v["mode"] == "in_row" and v["neighbour"] == "mcml_buf_x1"
    assert v["drc"] == {}
    assert set(v["rows"]) == {"N", "FS"}
    for row in v["rows"].values():
        assert row["lvs_pass"] is True, row["lvs"]
        assert row["width_um"] == pytest.approx(2 * 6.72 + SITE, abs=1e-6)
        assert "2 circuit(s) match" in row["lvs"]   # the row and mcml_buf_x1
    assert v["ok"] is True


def _cut_track(gds, cell, y, out):
    """Copy of `cell` with the Metal2 track crossing y (um) removed."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(10, 0)
    doomed = [s for s in c.shapes(li).each() if s.dbbox().bottom <= y <= s.dbbox().top]
    for s in doomed:
        c.shapes(li).erase(s)
    ly.write(str(out))
    return len(doomed)


@pytest.mark.parametrize("net,y", [("RFN", 1.65), ("RFP", 2.13)])
def test_in_row_lvs_sees_a_broken_fill_track(net, y, tmp_path):
    """The in-row LVS is not vacuous: with a bias track cut in the fill, the right
    buffer's RFN/RFP is a separate net and both rows mismatch."""
    from tuned_tally.verify.support import verify_in_row
    d = built("mcml_fill1")
    assert _cut_track(d / "mcml_fill1.gds", "mcml_fill1", y, tmp_path / "cut.gds") >= 1
    b = built("mcml_buf_x1")
    ok, report = verify_in_row(tmp_path / "cut.gds", d / "mcml_fill1.cdl", "mcml_fill1",
                               b / "mcml_buf_x1.gds", b / "mcml_buf_x1.cdl", "mcml_buf_x1",
                               tmp_path / "v", drc=False)
    assert ok is False
    v = json.loads((tmp_path / "v" / "verify.json").read_text())
    assert [r["lvs_pass"] for r in v["rows"].values()] == [False, False]


def test_one_site_fill_rails_and_tracks_span_the_cell():
    """Metal1 rails (0.44) and Metal2 tracks run edge to edge over 0 .. 0.48 (the wells
    also join the rails, so LVS alone does not prove rail continuity)."""
    ly = kdb.Layout()
    ly.read(str(built("mcml_fill1") / "mcml_fill1.gds"))
    c = ly.cell("mcml_fill1")
    for lay, ys in (((8, 0), (0.0, 3.78)), ((10, 0), (1.65, 2.13))):
        reg = kdb.Region(c.begin_shapes_rec(ly.find_layer(*lay))).merged()
        for y in ys:
            hit = [p.bbox() for p in reg.each() if p.bbox().bottom <= y / ly.dbu <= p.bbox().top]
            assert len(hit) == 1
            assert (hit[0].left * ly.dbu, hit[0].right * ly.dbu) == pytest.approx((0.0, SITE))


@pytest.mark.parametrize("nb,orient", [("mcml_buf_x1", "FS"), ("mcml_dff_x1", "N"),
                                       ("mcml_dff_x1", "FS")])
def test_one_site_fill_abutted_drc_clean(nb, orient, abutment_drc):
    """Kit DRC clean between two buffers in a flipped row, and between two flip-flops
    (a logic cell) in N and FS rows (the N row with buffers: test above)."""
    row = abutment_drc[f"fill1_{nb[5:]}_{orient}"]
    nb_w = _width(built(nb) / f"{nb}.gds", nb)
    assert row["width_um"] == pytest.approx(2 * nb_w + SITE, abs=1e-6)
    assert row["drc"] == {}


def test_antenna_diodes_in_cdl():
    """Fill and tap carry kit antenna diodes on the bias tracks (their CDL cards
    are what the kit LVS matched)."""
    for cell, kinds in (("mcml_fill4", {"dantenna", "dpantenna"}), ("mcml_tap", {"dantenna"})):
        cdl = (built(cell) / f"{cell}.cdl").read_text()
        assert {ln.split()[3] for ln in cdl.splitlines() if ln.startswith("D")} == kinds
