"""LEF abstract of one cell, read from its GDS with klayout.db.

SIZE comes from the prBoundary (189/4, where the kit cells draw it too).
A pin is the text label's name; its geometry is the connected Metal1/Metal2
drawing polygon under the label point, together with any pin-purpose shapes
(8/2, 10/2) under that point, decomposed into rectangles.  Every other
Metal1..Metal5 drawing shape goes to OBS, and so does every Via1..Via4 cut.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..errors import TallyError

# (LEF layer name, drawing, pin-purpose, text) as (layer, datatype) in SG13G2.
METALS = (
    ("Metal1", (8, 0), (8, 2), (8, 25)),
    ("Metal2", (10, 0), (10, 2), (10, 25)),
    ("Metal3", (30, 0), (30, 2), (30, 25)),
    ("Metal4", (50, 0), (50, 2), (50, 25)),
    ("Metal5", (67, 0), (67, 2), (67, 25)),
)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
VIA1 = (19, 0)
GRID = 0.005  # um, manufacturing grid
# um kept free round a block's pins in its OBS: the widest minimum metal space
# of Metal1..Metal5 (Metal2..Metal5 0.21 um in SG13G2, Metal1 0.18 um)
BLOCK_PIN_SPACE = 0.21

# name -> (DIRECTION, USE)
PIN_KINDS = {
    "A": ("INPUT", "SIGNAL"),
    "AN": ("INPUT", "SIGNAL"),
    "Z": ("OUTPUT", "SIGNAL"),
    "ZN": ("OUTPUT", "SIGNAL"),
    "RFN": ("INPUT", "ANALOG"),
    "RFP": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
for _p in ("B", "BN", "C", "CN", "D", "DN", "CK", "CKN", "SCK", "SCKN", "S", "SN", "SI", "SIN"):
    PIN_KINDS[_p] = ("INPUT", "SIGNAL")
for _p in ("Q", "QN"):
    PIN_KINDS[_p] = ("OUTPUT", "SIGNAL")
DEFAULT_KIND = ("INOUT", "SIGNAL")


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _layer(layout: db.Layout, ld) -> int | None:
    idx = layout.find_layer(db.LayerInfo(*ld))
    return idx


def _region(cell: db.Cell, layout: db.Layout, ld) -> db.Region:
    idx = _layer(layout, ld)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx))


def _rects(region: db.Region) -> list[db.Box]:
    """Decompose a merged Manhattan region into rectangles (horizontal strips
    joined where they stack with the same x span)."""
    out = []
    merged = region.merged()
    for poly in merged.each():
        if poly.is_box():
            out.append(poly.bbox())
            continue
        parts = db.Region()
        for p in poly.decompose_convex(db.Polygon.PO_any):
            parts.insert(p)
        for p in parts.each():
            if not p.is_box():
                # Non-Manhattan piece: fall back to trapezoid strips' bboxes
                # would grow the shape; refuse instead of writing wrong geometry.
                raise TallyError(str(poly), "geometry", "non-rectangular metal piece")
            out.append(p.bbox())
    out.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return out


def _labels(cell: db.Cell, layout: db.Layout, top_only: bool = False):
    """(name, point, metal index) for every text on a metal's text/pin/drawing
    layer; `top_only`: the cell's own texts, not those of its instances (a
    block of library cells: each instance labels its own pins)."""
    found = []
    for mi, (_, drw, pin, txt) in enumerate(METALS):
        for ld in (txt, pin, drw):
            idx = _layer(layout, ld)
            if idx is None:
                continue
            it = cell.begin_shapes_rec(idx)
            if top_only:
                it.max_depth = 0
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    found.append((t.string, t.trans.disp, mi))
                it.next()
    return found


def _boundary(cell: db.Cell, layout: db.Layout) -> db.Box:
    from ..layout.gds import PR_BOUNDARY
    reg = _region(cell, layout, PR_BOUNDARY)
    if not reg.is_empty():
        return reg.bbox()
    # No prBoundary: the cell's bbox snapped outward to the manufacturing grid.
    g = round(GRID / layout.dbu)
    b = cell.bbox()
    return db.Box((b.left // g) * g, (b.bottom // g) * g,
                  -((-b.right) // g) * g, -((-b.top) // g) * g)


def lef_text(gds_path, cell_name: str, site: str | None = "CoreSite",
             pin_names: tuple | None = None, block: bool = False) -> str:
    """pin_names: the cell's pin names; other labels (an internal net named for
    LVS) are not pins and their metal stays OBS.  None takes every label.
    block: a block of placed library cells (a column counter): only its own
    top-level labels are pins."""
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell_name):
        raise TallyError(str(gds_path), cell_name, "no such cell in the GDS")
    cell = layout.cell(cell_name)
    dbu = layout.dbu
    bnd = _boundary(cell, layout)
    ox, oy = bnd.left, bnd.bottom  # written shifted so the boundary starts at 0,0

    drawing = [_region(cell, layout, m[1]) for m in METALS]
    pinshapes = [_region(cell, layout, m[2]) for m in METALS]
    merged = [(d + p).merged() for d, p in zip(drawing, pinshapes)]

    pins: dict[str, list[db.Region]] = {}
    order: list[str] = []
    for name, pt, mi in _labels(cell, layout, top_only=block):
        if pin_names is not None and name not in pin_names:
            continue
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        geo = merged[mi].interacting(probe)
        if geo.is_empty():
            raise TallyError(str(gds_path), f"pin {name}",
                             f"label at ({pt.x * dbu:.3f}, {pt.y * dbu:.3f}) lies on no "
                             f"{METALS[mi][0]} shape")
        if name not in pins:
            pins[name] = [db.Region() for _ in METALS]
            order.append(name)
        pins[name][mi] += geo
    if not pins:
        raise TallyError(str(gds_path), cell_name, "no pin labels on Metal1/Metal2")
    # A pin is all the metal of its net: grow each pin through Via1 cuts
    # (Metal1 <-> Metal2) so its own straps are PORT geometry, not OBS that
    # would leave the router no legal way in.
    via1 = _region(cell, layout, VIA1)
    for name in order:
        m1, m2 = pins[name][0], pins[name][1]
        while True:
            cuts = via1.interacting(m1) + via1.interacting(m2)
            g1 = merged[0].interacting(cuts) + m1
            g2 = merged[1].interacting(cuts) + m2
            if g1.merged().area() == m1.merged().area() and g2.merged().area() == m2.merged().area():
                break
            m1, m2 = g1.merged(), g2.merged()
        pins[name][0], pins[name][1] = m1, m2

    def rect_line(b: db.Box) -> str:
        return (f"        RECT {_fmt((b.left - ox) * dbu)} {_fmt((b.bottom - oy) * dbu)} "
                f"{_fmt((b.right - ox) * dbu)} {_fmt((b.top - oy) * dbu)} ;")

    w, h = bnd.width() * dbu, bnd.height() * dbu
    out = [f"MACRO {cell_name}",
           "  CLASS BLOCK ;",
           f"  FOREIGN {cell_name} {_fmt(-ox * dbu)} {_fmt(-oy * dbu)} ;",
           "  ORIGIN 0 0 ;",
           f"  SIZE {_fmt(w)} BY {_fmt(h)} ;",
           "  SYMMETRY X Y ;"]
    if site:
        out.append(f"  SITE {site} ;")
    used = [db.Region() for _ in METALS]
    for name in order:
        direction, use = PIN_KINDS.get(name, DEFAULT_KIND)
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for mi, reg in enumerate(pins[name]):
            if reg.is_empty():
                continue
            used[mi] += reg
            out.append(f"      LAYER {METALS[mi][0]} ;")
            out += [rect_line(b) for b in _rects(reg)]
        out += ["    END", f"  END {name}"]
    obs_lines = []
    for mi, m in enumerate(METALS):
        rest = merged[mi] - used[mi]
        if rest.is_empty():
            continue
        if block:
            # a block of placed cells is full on every layer it draws: its OBS is
            # the whole outline less a rule space round its own pins (a few
            # rectangles, where the drawn shapes would be thousands)
            space = round(BLOCK_PIN_SPACE / dbu)
            rest = db.Region(bnd) - used[mi].sized(space)
        obs_lines.append(f"      LAYER {m[0]} ;")
        obs_lines += [rect_line(b) for b in _rects(rest)]
    # every Via1 cut, so the router keeps its own cuts clear of the cell's
    if block:
        pass      # the metal OBS covers the block's cuts
    elif not via1.is_empty():
        obs_lines.append("      LAYER Via1 ;")
        obs_lines += [rect_line(b) for b in _rects(via1.merged())]
    for name, ld in (("Via2", VIA2), ("Via3", VIA3), ("Via4", VIA4)):
        cuts = _region(cell, layout, ld) if not block else db.Region()
        if not cuts.is_empty():
            obs_lines.append(f"      LAYER {name} ;")
            obs_lines += [rect_line(b) for b in _rects(cuts.merged())]
    if obs_lines:
        out += ["  OBS"] + obs_lines + ["  END"]
    out.append(f"END {cell_name}")
    header = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(header + out + ["", "END LIBRARY", ""])


def write_lef(gds_path, cell_name: str, out_path, site: str | None = "CoreSite",
              pin_names: tuple | None = None, block: bool = False) -> Path:
    """Write the LEF abstract of cell_name in gds_path to out_path; returns out_path.

    site=None leaves out the SITE statement (CoreSite is defined in the kit's
    sg13g2_stdcell.lef, not in the tech LEF: read that first when SITE is set).
    """
    out_path = Path(out_path)
    text = lef_text(gds_path, cell_name, site, pin_names, block)
    tmp = out_path.with_suffix(out_path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out_path)
    return out_path
