"""Abutment: every cell against every cell as the kit's abutment QA arranges
it (built and checked by `make`, tuned_tally/verify/abutment.py), its failing
case one grid step past a spacing, the cell outline on prBoundary 189/4; and
the rows of tests/abutments.py (buffer|buffer, kit inv_1|buffer|kit inv_1,
flipped rows, rows stacked on different cells) in one kit DRC run."""
from __future__ import annotations

import json

import pytest

from conftest import BUILD, ROOT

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


# ---- every cell against every cell, as the kit's abutment QA arranges it ----

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")


def _arrangement() -> dict:
    path = BUILD / "abutment" / "abutment.json"
    if not path.exists():
        pytest.fail(f"{path} not built: run `make lib` first (make test does)")
    return json.loads(path.read_text())


def test_every_row_cell_abuts_every_row_cell_clean():
    """The build's arrangement holds every cell spec in cells/ and the two kit
    cells, every pair once (T <= N), and the kit DRC charges 0 markers to any
    pair; what it counted apart lies only at the windows' cuts."""
    res = _arrangement()
    specs = sorted(p.stem for p in (ROOT / "cells").glob("*.yaml"))
    assert sorted(c for c in res["cells"] if c not in KIT_NEIGHBOURS) == specs
    assert set(KIT_NEIGHBOURS) <= set(res["cells"])
    n = len(res["cells"])
    assert res["pairs"] == n * (n + 1) // 2
    assert res["windows"] == 2 * res["pairs"]
    assert res["charged"] == {}


def test_window_is_two_reaches_of_the_kit_rule():
    """The edge window is two reaches of the longest kit spacing between the
    cells' layers (NW.b1), rounded up to whole sites: 2 x 1.80 -> 3.84 um."""
    from tuned_tally.canvas import canvas
    from tuned_tally.verify import abutment
    reach = abutment.kit_rule("NW_b1")
    assert abutment.reach_um() == pytest.approx(reach) == pytest.approx(1.80)
    w = abutment.window_um(canvas().site)
    assert w >= 2 * reach and w - canvas().site < 2 * reach
    assert w == pytest.approx(3.84)


@pytest.mark.parametrize("cell", sorted(p.stem for p in ROOT.glob("cells/*.yaml")))
def test_cell_boundary_is_on_prboundary_189_4_and_is_the_lef_size(cell):
    """The outline is drawn where the kit's cells draw theirs (189/4, read by
    the kit's abutment QA), nothing on 189/0, and the LEF SIZE is that box."""
    import klayout.db as kdb
    from conftest import built
    from tuned_tally.layout.gds import PR_BOUNDARY, boundary_box
    assert PR_BOUNDARY == (189, 4)
    ly = kdb.Layout()
    ly.read(str(built(cell) / f"{cell}.gds"))
    top = ly.cell(cell)
    box = boundary_box(ly, top)
    assert (box.left, box.bottom) == (0.0, 0.0) and box.height() == pytest.approx(3.78)
    old = ly.find_layer(189, 0)
    assert old is None or top.dbbox_per_layer(old).empty()
    lef = (built(cell) / f"{cell}.lef").read_text()
    assert f"SIZE {box.width():g} BY {box.height():g} ;" in lef


def test_a_shape_one_grid_step_past_its_edge_space_is_charged_to_its_pairs(tmp_path):
    """mcml_buf_x1 draws its input GatPoly half a GatPoly space (Gat.b) from
    its left edge, so two of them left to left (the flipped row's R180 | MX)
    stand exactly Gat.b apart and pass.  A copy with that shape one grid step
    (5 nm) nearer the edge fails the arrangement: Gat.b charged to the copy
    beside the buffer and beside itself, and to no other pair (fill, tap, a
    kit cell, and the buffer beside itself stay clean)."""
    from abutments import source
    from layout_edits import widen_to_edge
    from tuned_tally.verify import abutment
    grid, gat_b = abutment.kit_rule("grid"), abutment.kit_rule("Gat_b")
    gds, buf = source("mcml_buf_x1")
    over = "mcml_buf_x1_over"
    before, after = widen_to_edge(gds, buf, (5, 0), grid, tmp_path / f"{over}.gds", over)
    assert before == pytest.approx(gat_b / 2)
    assert after == pytest.approx(gat_b / 2 - grid)
    parts = [abutment.Part(gds, buf), abutment.Part(tmp_path / f"{over}.gds", over)] + \
        [abutment.Part(*source(c)) for c in ("mcml_fill1", "mcml_tap", "sg13g2_inv_1")]
    res = abutment.check(parts, tmp_path / "run")
    assert res["pairs"] == 15
    assert res["charged"] == {f"{buf}|{over}": {"Gat.b": 1}, f"{over}|{over}": {"Gat.b": 1}}
