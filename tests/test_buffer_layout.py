"""The buffer family on the canvas: sign-off figures and canvas invariants."""
from __future__ import annotations

import json

import klayout.db as kdb
import pytest

from conftest import DRIVES, built
from tuned_tally.canvas import canvas
from tuned_tally.layout.gds import PR_BOUNDARY


@pytest.mark.parametrize("cell", DRIVES)
def test_kit_drc_and_lvs(cell):
    v = json.loads((built(cell) / "verify" / "verify.json").read_text())
    assert v["drc"] == {}, v["drc"]
    assert v["lvs_pass"] is True, v["lvs"]


def _shapes(ly, cell, layer):
    li = ly.find_layer(*layer)
    return [] if li is None else [s for s in cell.shapes(li).each()]


@pytest.mark.parametrize("cell", DRIVES)
def test_canvas_invariants(cell):
    cv = canvas()
    ly = kdb.Layout()
    ly.read(str(built(cell) / f"{cell}.gds"))
    top = ly.cell(cell)
    bnd = [s.dbbox() for s in _shapes(ly, top, PR_BOUNDARY)]
    assert len(bnd) == 1
    w, h = bnd[0].width(), bnd[0].height()
    assert h == pytest.approx(3.78)
    assert (w / 0.48) == pytest.approx(round(w / 0.48))
    # RFN / RFP: Metal2 edge to edge at the canvas y, labelled
    texts = {s.text_string for s in _shapes(ly, top, (10, 25)) if s.is_text()}
    assert {"RFN", "RFP"} <= set(texts)
    m2 = kdb.Region(top.shapes(ly.find_layer(10, 0)))
    for y in (cv.y_rfn, cv.y_rfp):
        track = [b for b in (p.bbox() for p in m2.each())
                 if b.left == 0 and b.right == round(w / ly.dbu)
                 and b.center().y == round(y / ly.dbu)]
        assert len(track) == 1, y
    # rails: Metal1 0.44 wide centred on the edges, full width
    m1 = kdb.Region(top.shapes(ly.find_layer(8, 0))).merged()
    for yc in (0.0, 3.78):
        probe = kdb.Region(kdb.Box(0, round((yc - 0.22) / ly.dbu), round(w / ly.dbu), round((yc + 0.22) / ly.dbu)))
        assert (probe - m1).is_empty()
    # a substrate tap and an NWell tap: Activ under each rail
    act = kdb.Region(top.shapes(ly.find_layer(1, 0)))
    for yc in (0.0, 3.78):
        assert not (act & kdb.Region(kdb.Box(0, round(yc / ly.dbu) - 10, 10, round(yc / ly.dbu) + 10))).is_empty()


def test_drive_widths():
    """x2/x4 multiply fingers: widths grow, but less than the drive (shared pins/taps)."""
    import klayout.db as kdb
    ws = []
    for cell in DRIVES:
        ly = kdb.Layout()
        ly.read(str(built(cell) / f"{cell}.gds"))
        ws.append(ly.cell(cell).dbbox_per_layer(ly.find_layer(*PR_BOUNDARY)).width())
    assert ws == pytest.approx([6.72, 10.56, 18.24])


@pytest.mark.parametrize("cell", DRIVES)
def test_signal_pins_on_the_pin_grid(cell):
    """A, AN, Z, ZN: Metal1 columns centred on the canvas pin grid, rail space to rail space."""
    cv = canvas()
    ly = kdb.Layout()
    ly.read(str(built(cell) / f"{cell}.gds"))
    top = ly.cell(cell)
    m1 = kdb.Region(top.shapes(ly.find_layer(8, 0)))
    seen = set()
    for t in _shapes(ly, top, (8, 25)):
        if not t.is_text() or t.text_string not in ("A", "AN", "Z", "ZN"):
            continue
        p = t.text.trans.disp
        col = [b for b in (q.bbox() for q in m1.merged().each()) if b.contains(kdb.Point(p.x, p.y))]
        assert len(col) == 1
        xs = [q.bbox() for q in m1.each() if q.bbox().contains(kdb.Point(p.x, p.y))]
        centre = min(xs, key=lambda b: b.width()).center().x * ly.dbu
        assert centre / cv.pin_grid == pytest.approx(round(centre / cv.pin_grid), abs=1e-6), (t.text_string, centre)
        assert col[0].bottom * ly.dbu <= cv.m1_low + 1e-6 and col[0].top * ly.dbu >= cv.pact_bottom
        seen.add(t.text_string)
    assert seen == {"A", "AN", "Z", "ZN"}
