"""Replica bias layout (issue 4): kit DRC clean, kit LVS PASS with the rppd
extracted as the kit's device, abutment with the x1 buffer on both sides.
Built here from tests/cases/mcml_replica.yaml (cells/mcml_replica.yaml is
not in the library yet: the shared GDS writer does not add PolyRes)."""
from __future__ import annotations

from pathlib import Path

import pytest

SPEC = Path(__file__).parent / "cases" / "mcml_replica.yaml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from tuned_tally.spec import load_cell_spec
    from tuned_tally.netlist import write_cdl
    from tuned_tally.layout.bias import build_support_layout, write_support_gds
    spec = load_cell_spec(SPEC)
    d = tmp_path_factory.mktemp("replica_layout")
    cdl = write_cdl(spec, d / "mcml_replica.cdl")
    cell = build_support_layout(spec)
    gds = write_support_gds(cell, d / "mcml_replica.gds", cell.width_um, cell.cv.height)
    return d, cell, gds, cdl


def test_geometry(built):
    _d, cell, _gds, _cdl = built
    assert cell.cv.height == 3.78
    assert abs(cell.width_um / 0.48 - round(cell.width_um / 0.48)) < 1e-9
    assert cell.width_um == pytest.approx(105.12)          # 219 sites


def test_drc_lvs(built):
    from tuned_tally.verify import verify
    d, _cell, gds, cdl = built
    ok, report = verify(gds, cdl, "mcml_replica", d / "verify")
    assert ok, report
    ext = (d / "verify" / "lvs" / "mcml_replica_extracted.cir").read_text()
    assert "rppd w=0.5u l=17.6u" in ext                     # the kit's rppd, not a short


def test_abutment_with_buffer(built, tmp_path):
    from conftest import built as lib_built
    from layout_edits import abut
    from tuned_tally.verify import run_drc
    _d, _cell, gds, _cdl = built
    buf = lib_built("mcml_buf_x1") / "mcml_buf_x1.gds"
    parts = [(buf, "mcml_buf_x1"), (gds, "mcml_replica"), (buf, "mcml_buf_x1")]
    assert abut(tmp_path / "abut.gds", "abut_buf_replica_buf", parts) == pytest.approx(118.56)
    assert run_drc(tmp_path / "abut.gds", "abut_buf_replica_buf", tmp_path / "drc") == {}
