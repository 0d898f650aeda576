"""Abutment: buffer|buffer and kit inv_1|buffer|kit inv_1 pass kit DRC."""
from __future__ import annotations

import pytest

from conftest import built
from layout_edits import abut, kit_gds, stack_rows
from tuned_tally.verify import run_drc


@pytest.mark.parametrize("name,parts", [
    ("abut_buf_buf", ["mcml_buf_x1", "mcml_buf_x1"]),
    ("abut_kit_buf_kit", ["sg13g2_inv_1", "mcml_buf_x1", "sg13g2_inv_1"]),
    ("abut_buf2_buf4", ["mcml_buf_x2", "mcml_buf_x4"]),
])
def test_abutted_row_is_drc_clean(name, parts, tmp_path):
    srcs = [(kit_gds(), p) if p.startswith("sg13g2_") else (built(p) / f"{p}.gds", p)
            for p in parts]
    width = abut(tmp_path / f"{name}.gds", name, srcs)
    assert width > 0
    assert run_drc(tmp_path / f"{name}.gds", name, tmp_path / "drc") == {}


@pytest.mark.parametrize("lower,upper", [("mcml_buf_x1", "mcml_buf_x2"),
                                         ("mcml_buf_x1", "sg13g2_inv_1")])
def test_flipped_row_above_is_drc_clean(lower, upper, tmp_path):
    """Rows alternate N / FS: rails, taps and NWells shared across the row edge."""
    src = lambda p: (kit_gds(), p) if p.startswith("sg13g2_") else (built(p) / f"{p}.gds", p)
    stack_rows(tmp_path / "rows.gds", "rows", src(lower), src(upper))
    assert run_drc(tmp_path / "rows.gds", "rows", tmp_path / "drc") == {}
