"""Abutment: buffer|buffer, kit inv_1|buffer|kit inv_1, and flipped rows pass kit DRC
(rows built and checked with the others in tests/abutments.py)."""
from __future__ import annotations

import pytest

BUF_X1_W, BUF_X2_W, BUF_X4_W, INV_1_W = 6.72, 10.56, 18.24, 1.44   # um, LEF SIZE


@pytest.mark.parametrize("name,width", [
    ("abut_buf_buf", 2 * BUF_X1_W),
    ("abut_kit_buf_kit", BUF_X1_W + 2 * INV_1_W),
    ("abut_buf2_buf4", BUF_X2_W + BUF_X4_W),
])
def test_abutted_row_is_drc_clean(name, width, abutment_drc):
    assert abutment_drc[name]["width_um"] == pytest.approx(width, abs=1e-6)
    assert abutment_drc[name]["drc"] == {}


@pytest.mark.parametrize("name", ["stack_buf_x1_buf_x2", "stack_buf_x1_inv_1"])
def test_flipped_row_above_is_drc_clean(name, abutment_drc):
    """Rows alternate N / FS: rails, taps and NWells shared across the row edge."""
    assert abutment_drc[name]["drc"] == {}


def test_batch_charges_a_marker_to_its_own_row(tmp_path):
    """The one-run DRC is not vacuous: of two buffer pairs in one batch, the pair
    set 0.05 um apart (Activ, Metal1, Metal2 spacing at the cell edges) carries
    every marker; its abutted twin none."""
    import klayout.db as kdb
    from abutments import source
    from layout_edits import abut
    from tuned_tally.verify.drc import run_drc_batch
    buf = source("mcml_buf_x1")
    abut(tmp_path / "good.gds", "good", [buf, buf])
    ly = kdb.Layout()
    ly.read(str(buf[0]))
    top = ly.create_cell("gap")
    for x in (0.0, BUF_X1_W + 0.05):
        top.insert(kdb.DCellInstArray(ly.cell(buf[1]).cell_index(), kdb.DTrans(x, 0.0)))
    ly.write(str(tmp_path / "gap.gds"))
    drc = run_drc_batch([(tmp_path / "good.gds", "good"), (tmp_path / "gap.gds", "gap")],
                        tmp_path / "batch")
    assert drc["good"] == {}
    assert drc["gap"] == {"Act.b": 2, "M1.b": 2, "M2.b": 2}
