"""The column's damaged copies (tuned-tally specification, sections 10.2 and
10.3), made by script from the generated GDS, never by hand.

* `swap_select`: the counter bit's select pair exchanged inside the cell: the
  pin S is moved onto the wire that steers as SN and SN onto S's (text
  label and pin shape exchanged, every wire left where it is), so whatever
  reaches pin S drives what SN should.  The column built from that cell
  must count when S = 1 and shift when S = 0, and the cell's LVS must fail.
* `cut_rfp`: a gap in the RFP Metal2 track of ONE cell of the tiled column:
  that row's bit is replaced by a copy of the bit cell with the gap (the
  other rows keep the intact cell).  The column's sign-off must fail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..canvas.canvas import canvas
from ..errors import TallyError
from ..layout.gds import save_options
from .access import CUT, METAL, PIN, TEXT

SELECT = ("S", "SN")


def swap_select(gds, cell: str, out) -> int:
    """Write `cell` of `gds` to `out` with the S and SN pins exchanged (their
    labels and pin shapes swap places); returns how many shapes moved."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise TallyError(str(gds), cell, "no such cell")
    where = {}
    for k in TEXT:
        li = ly.find_layer(*TEXT[k])
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in SELECT:
                where[s.text_string] = (k, s.text.trans.disp)
    if set(where) != set(SELECT):
        raise TallyError(str(gds), cell, "the cell has no S and SN labels to exchange")
    (ks, ps), (kn, pn) = where["S"], where["SN"]
    moved = 0
    for k in TEXT:
        li = ly.find_layer(*TEXT[k])
        if li is None:
            continue
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in SELECT:
                t = s.text
                t.string = "SN" if t.string == "S" else "S"
                s.text = t
                moved += 1
    # pin-purpose shapes under each label go with its name: exchange them by
    # moving each onto the other riser
    for k in PIN:
        li = ly.find_layer(*PIN[k])
        if li is None:
            continue
        for s in list(top.shapes(li).each()):
            b = s.bbox()
            for a, other in ((ps, pn), (pn, ps)):
                if b.contains(a):
                    s.transform(db.Trans(db.Vector(other.x - a.x, 0)))
                    moved += 1
                    break
    del ks, kn
    _write(ly, out)
    return moved


def cut_rfp(gds, column: str, bit_cell: str, row_instance: str, out, gap: float | None = None
            ) -> tuple[float, float]:
    """Write the column `column` of `gds` to `out` with the RFP track of the
    bit in one row cut: a copy `<bit_cell>_rfp_cut` of the bit cell with a
    gap in its RFP Metal2 (the rule space twice over unless `gap` is given),
    midway between two of the track's vias, replaces the instance whose
    placement is the row's bit (`row_instance` = the row index as text).
    Returns the gap (x0, x1) in the cell's coordinates."""
    cv = canvas()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(column)
    bit = ly.cell(bit_cell)
    if top is None or bit is None:
        raise TallyError(str(gds), column, f"no column {column} or bit cell {bit_cell}")
    d = ly.dbu
    gap = gap if gap is not None else 2 * cv.r.m2_space
    cut = ly.create_cell(f"{bit_cell}_rfp_cut")
    cut.copy_tree(bit)
    v1 = db.Region(cut.begin_shapes_rec(ly.layer(*CUT[1])))
    y = round(cv.y_rfp / d)
    half_w = round(cv.m2_track_w / 2 / d)
    band_vias = sorted(b.center().x for b in (p.bbox() for p in v1.each())
                       if abs(b.center().y - y) <= half_w)
    if len(band_vias) < 2:
        raise TallyError(str(gds), bit_cell, "fewer than two vias on the RFP track")
    gaps = [(b - a, a, b) for a, b in zip(band_vias, band_vias[1:])]
    _w, a, b = max(gaps)
    g = round(gap / d)
    x0 = (a + b) // 2 - g // 2
    hole = db.Region(db.Box(x0, y - half_w - 1, x0 + g, y + half_w + 1))
    # the drawing and its pin-purpose copy: the gap is a gap in both
    for ld in (METAL[2], PIN[2]):
        shapes = cut.shapes(ly.layer(*ld))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)
    row = int(row_instance)
    insts = [i for i in top.each_inst() if i.cell_index == bit.cell_index()]
    insts.sort(key=lambda i: i.dcplx_trans.disp.y)
    if not 0 <= row < len(insts):
        raise TallyError(str(gds), "row", f"no bit in row {row} (rows 0..{len(insts) - 1})")
    insts[row].cell_index = cut.cell_index()
    _write(ly, out)
    return round(x0 * d, 4), round((x0 + g) * d, 4)


def _write(ly: db.Layout, out) -> None:
    out = Path(out)
    tmp = out.with_name(out.name + ".tmp.gds")
    ly.write(str(tmp), save_options())
    tmp.replace(out)
