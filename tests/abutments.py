"""Every abutment layout the tests check, built once and checked in ONE kit
DRC run (tuned_tally.verify.drc.run_drc_batch): the kit runner's start-up
(~20 s) dominated when each row had its own run.

CASES: name -> (how, parts).  how is
  "row"      parts abutted left to right (layout_edits.abut)
  "stack"    parts[0] in a row, parts[1] flipped (FS) in the row above
  "row_N"/"row_FS"  parts in one row of that orientation (verify.support.row_gds)
A part is a library cell name (build/lib), a kit cell (sg13g2_*).
"""
from __future__ import annotations

from conftest import built
from layout_edits import abut, kit_gds, stack_rows

CASES = {
    # buffer
    "abut_buf_buf": ("row", ["mcml_buf_x1", "mcml_buf_x1"]),
    "abut_kit_buf_kit": ("row", ["sg13g2_inv_1", "mcml_buf_x1", "sg13g2_inv_1"]),
    "abut_buf2_buf4": ("row", ["mcml_buf_x2", "mcml_buf_x4"]),
    "stack_buf_x1_buf_x2": ("stack", ["mcml_buf_x1", "mcml_buf_x2"]),
    "stack_buf_x1_inv_1": ("stack", ["mcml_buf_x1", "sg13g2_inv_1"]),
    # logic
    "abut_logic_row": ("row", ["sg13g2_inv_1", "mcml_and2_x1", "mcml_xor2_x2", "mcml_buf_x1",
                               "mcml_dff_x1", "mcml_maj3_x1", "sg13g2_inv_1"]),
    "abut_logic_x4": ("row", ["mcml_xor3_x4", "mcml_dlat_x4", "mcml_dff_x4"]),
    "stack_maj3_x1_dff_x1": ("stack", ["mcml_maj3_x1", "mcml_dff_x1"]),
    "stack_xor3_x1_inv_1": ("stack", ["mcml_xor3_x1", "sg13g2_inv_1"]),
    "stack_buf_x1_dlat_x1": ("stack", ["mcml_buf_x1", "mcml_dlat_x1"]),
    # support cells: each between two buffers
    **{f"abut_{c}": ("row", ["mcml_buf_x1", c, "mcml_buf_x1"])
       for c in ("mcml_fill1", "mcml_fill2", "mcml_fill4", "mcml_fill8", "mcml_tap",
                 "mcml_tie", "mcml_replica", "mcml_c2m", "mcml_m2c")},
    "abut_kit_c2m_m2c_kit": ("row", ["sg13g2_inv_1", "mcml_c2m", "mcml_m2c", "sg13g2_inv_1"]),
    # the one-site fill in flipped rows and between flip-flops
    "fill1_buf_x1_FS": ("row_FS", ["mcml_buf_x1", "mcml_fill1", "mcml_buf_x1"]),
    "fill1_dff_x1_N": ("row_N", ["mcml_dff_x1", "mcml_fill1", "mcml_dff_x1"]),
    "fill1_dff_x1_FS": ("row_FS", ["mcml_dff_x1", "mcml_fill1", "mcml_dff_x1"]),
}


def source(part: str):
    """(gds, cell) of a library or kit cell."""
    return (kit_gds(), part) if part.startswith("sg13g2_") else (built(part) / f"{part}.gds", part)


def build(name: str, out_dir) -> tuple:
    """Write CASES[name] to out_dir/name.gds (top cell `name`); (gds, width um)."""
    from tuned_tally.verify.support import row_gds
    how, parts = CASES[name]
    gds = out_dir / f"{name}.gds"
    srcs = [source(p) for p in parts]
    if how == "row":
        width = abut(gds, name, srcs)
    elif how == "stack":
        stack_rows(gds, name, *srcs)
        width = None
    else:
        width, _h = row_gds(gds, name, srcs, how.split("_")[1])
    return gds, width


def check_all(out_dir) -> dict:
    """name -> {"drc": rule -> count, "width_um": row width or None}, one kit DRC run."""
    from tuned_tally.verify.drc import run_drc_batch
    built_rows = {name: build(name, out_dir) for name in CASES}
    drc = run_drc_batch([(g, n) for n, (g, _w) in built_rows.items()], out_dir / "batch")
    return {n: {"drc": drc[n], "width_um": w} for n, (_g, w) in built_rows.items()}
