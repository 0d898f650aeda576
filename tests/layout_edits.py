"""Test-side layout edits: damaged copies and abutment tiles (klayout.db)."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb

from tuned_tally.layout.gds import boundary_box

CONT = (6, 0)
VIA1 = (19, 0)
GATPOLY = (5, 0)


def remove_tail_contact(gds: Path, cell: str, out: Path) -> int:
    """Delete the Cont that ties the tail gate (GatPoly) to RFN.

    The tail's gate pad is the only GatPoly contact that carries a Via1 up
    to the RFN track in the NMOS pad row (the RFP pads sit in the row above).
    Returns how many contacts were removed.
    """
    from tuned_tally.canvas import canvas
    cv = canvas()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    dbu = ly.dbu
    cont = ly.layer(*CONT)
    vias = kdb.Region(top.begin_shapes_rec(ly.layer(*VIA1)))
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*GATPOLY)))
    y_rfn = round(cv.y_rfn / dbu)
    doomed = []
    for s in top.shapes(cont).each():
        b = s.bbox()
        if b.center().y != y_rfn:
            continue
        r = kdb.Region(b)
        if not (r & poly).is_empty() and not (r & vias).is_empty():
            doomed.append(s)
    for s in doomed:
        top.shapes(cont).erase(s)
    ly.write(str(out))
    return len(doomed)


def kit_gds() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _import_cell(ly: kdb.Layout, gds: Path, name: str):
    """(source layout, cell in ly): `name` read from `gds` into ly once."""
    src = kdb.Layout()
    src.read(str(gds))
    c = ly.cell(name)
    if c is None:
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
    return src, c


def abut(out: Path, top_name: str, parts: list[tuple[Path, str]]) -> float:
    """Place cells left to right, each at the previous one's boundary edge.

    Kit cells come in by reference (their library GDS is read, and only the
    instance placed), never copied into the repository.
    """
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    x = 0.0
    for gds, name in parts:
        src, c = _import_cell(ly, gds, name)
        w = boundary_box(src, src.cell(name)).width()
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x, 0.0)))
        x += w
    ly.write(str(out))
    return x


def stack_rows(out: Path, top_name: str, lower: tuple[Path, str], upper: tuple[Path, str]) -> None:
    """`lower` in a row at y=0 (N), `upper` in the row above flipped (FS), as rows alternate."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    for (gds, name), trans in ((lower, kdb.DTrans(0.0, 0.0)),
                               (upper, kdb.DTrans(kdb.DTrans.M0, 0.0, 2 * 3.78))):
        src, c = _import_cell(ly, gds, name)
        top.insert(kdb.DCellInstArray(c.cell_index(), trans))
    ly.write(str(out))


def widen_to_edge(gds: Path, cell: str, layer: tuple, by_um: float, out: Path,
                  new_name: str) -> tuple[float, float]:
    """A copy of `cell` (renamed `new_name`) whose `layer` shape nearest the
    cell's left edge, among those inside the cell, reaches `by_um` further
    towards that edge.  Returns (that shape's distance from the edge before,
    after), um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.name = new_name
    li = ly.find_layer(*layer)
    inside = [s for s in top.shapes(li).each() if not s.is_text() and s.dbbox().left > 0]
    nearest = min(inside, key=lambda s: s.dbbox().left)
    before = nearest.dbbox().left
    box = nearest.dbbox()
    nearest.dbox = kdb.DBox(box.left - by_um, box.bottom, box.right, box.top)
    ly.write(str(out))
    return before, nearest.dbbox().left


def cut_inner_via1(gds: Path, cell: str, out: Path, pins: set[str]) -> kdb.DBox:
    """A copy of `cell` without one Via1 that alone joins a Metal1 polygon to
    a Metal2 polygon of an inner net (on no pin's metal): the net falls in
    two.  Returns the via's box (um)."""
    from tuned_tally.verify.lef_gds import net_metal
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.find_layer(*VIA1)
    vias = [s for s in top.shapes(li).each()]
    m1 = kdb.Region(top.begin_shapes_rec(ly.find_layer(8, 0))).merged()
    m2 = kdb.Region(top.begin_shapes_rec(ly.find_layer(10, 0))).merged()
    before = net_metal(gds, cell)
    for s in vias:
        box = kdb.Region(s.bbox())
        # its Metal1 and Metal2 polygons, and every other via between those two
        p1, p2 = m1.interacting(box), m2.interacting(box)
        others = kdb.Region([v.bbox() for v in vias if v is not s]) & p1 & p2
        if not others.is_empty():
            continue
        labelled = [n for n, metal in before.items() if n in pins
                    and not (metal["Metal1"] & box).is_empty()]
        if labelled:
            continue
        where = s.dbbox()
        top.shapes(li).erase(s)
        ly.write(str(out))
        return where
    raise AssertionError(f"{cell}: no Via1 alone joins an inner net")


def resize_narrow_side(gds: Path, cell: str, layer: tuple, width_um: float, d_um: float,
                       space_um: float, out: Path, new_name: str) -> kdb.DBox:
    """A copy of `cell` (renamed `new_name`) in which the first `layer` shape
    whose narrow side is `width_um` has that side changed by `d_um` (one of
    its long edges moved), picked so that grown it still stands `space_um`
    from every other `layer` shape.  Returns the shape as it was (um)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.name = new_name
    li = ly.find_layer(*layer)
    dbu = ly.dbu
    same = kdb.Region(top.begin_shapes_rec(li)).merged()
    g = abs(d_um)
    for s in list(top.shapes(li).each()):
        if s.is_text():
            continue
        b = s.dbbox()
        if abs(min(b.width(), b.height()) - width_um) > 1e-6:
            continue
        own = same.interacting(kdb.Region(s.bbox()))
        along_x = b.width() <= b.height()
        for sign in (1, -1):       # the right (top) edge, else the left (bottom) one
            if along_x:
                halo = (kdb.DBox(b.right + 0.001, b.bottom, b.right + g + space_um, b.top)
                        if sign > 0 else kdb.DBox(b.left - g - space_um, b.bottom, b.left - 0.001, b.top))
            else:
                halo = (kdb.DBox(b.left, b.top + 0.001, b.right, b.top + g + space_um)
                        if sign > 0 else kdb.DBox(b.left, b.bottom - g - space_um, b.right, b.bottom - 0.001))
            probe = kdb.Region(kdb.Box(round(halo.left / dbu), round(halo.bottom / dbu),
                                       round(halo.right / dbu), round(halo.top / dbu)))
            if not ((same - own) & probe).is_empty():
                continue
            if along_x:
                s.dbox = (kdb.DBox(b.left, b.bottom, b.right + d_um, b.top) if sign > 0
                          else kdb.DBox(b.left - d_um, b.bottom, b.right, b.top))
            else:
                s.dbox = (kdb.DBox(b.left, b.bottom, b.right, b.top + d_um) if sign > 0
                          else kdb.DBox(b.left, b.bottom - d_um, b.right, b.top))
            ly.write(str(out))
            return b
    raise AssertionError(f"{cell}: no {layer} shape {width_um} um wide with room to grow")
