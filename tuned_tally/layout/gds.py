"""Export a PDKMaster cell to GDS with the kit's pin text layers.

PDKMaster does not write the prBoundary layer; klayout.db adds it here, on
prBoundary 189/4 where the kit's own cells draw their outline (its abutment QA
reads a cell's width there).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

PR_BOUNDARY = (189, 4)
# Net names PDKMaster's frame uses for the supplies -> the kit's pin names
PIN_RENAME = {"vdd": "VDD", "vss": "VSS"}


def save_options() -> kdb.SaveLayoutOptions:
    """GDS without the clock time in its header: one layout, one file."""
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    return opt


def boundary_box(ly: kdb.Layout, cell: kdb.Cell) -> kdb.DBox | None:
    """A cell's outline (um) from its prBoundary, or None when it has none."""
    li = ly.find_layer(*PR_BOUNDARY)
    if li is None or cell.dbbox_per_layer(li).empty():
        return None
    return cell.dbbox_per_layer(li)


def write_gds(cell, path: Path, width: float, height: float) -> Path:
    from pdkmaster.io.klayout import export2db
    from .frame import tech_objects
    ihp, tech, _p, _fab = tech_objects()
    ly = export2db(cell, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
                   add_pin_label=True)
    ly.dbu = tech.grid / 5 if ly.dbu == 0 else ly.dbu
    top = ly.cell(cell.name)
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string in PIN_RENAME:
                t = s.text
                t.string = PIN_RENAME[s.text_string]
                s.text = t
    bl = ly.layer(*PR_BOUNDARY)
    top.shapes(bl).insert(kdb.DBox(0, 0, width, height))
    # layers PDKMaster's SG13G2 does not carry (the rppd's PolyRes marker):
    # a family lists them as ((layer, datatype), (l, b, r, t)) in extra_shapes
    for ld, box in getattr(cell, "extra_shapes", ()):
        top.shapes(ly.layer(*ld)).insert(kdb.DBox(*box))
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index() and c.parent_cells() == 0:
            ly.delete_cell(c.cell_index())
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp.gds")
    ly.write(str(tmp), save_options())
    tmp.replace(path)
    return path
