"""The cells route in a real block: OpenROAD floorplan/route, kit DRC and LVS.

Four buffers chained x1 -> x2 -> x4 -> x1 with shared RFN/RFP, plus a kit
sg13g2_inv_1, abutted FIRM in one CoreSite row; top pins placed; every
signal net global + detail routed on Metal2-Metal5; DEF streamed to GDS with
the cells' and the kit's GDS merged; kit DRC (density rules off: a block
this small fails them by construction) and kit LVS of the whole block.
"""
from __future__ import annotations

import pytest

from conftest import BUILD, DRIVES, built
from tuned_tally.verify import run_lvs
from tuned_tally.verify.block import TOP, route_block


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    for cell in DRIVES:
        built(cell)
    out = tmp_path_factory.mktemp("block")
    return route_block(BUILD, out)


def test_detailed_route_is_clean(block):
    assert block["router_violations"] == 0
    assert block["wire_length_um"] and block["wire_length_um"] > 0


def test_every_signal_net_is_routed(block):
    # a an z zn rfn rfp, 3 x 2 chain nets, inv_a inv_y
    assert block["signal_nets"] == 14
    assert block["unrouted_nets"] == 0, block["unrouted"]


def test_cells_sit_abutted_in_one_row(block):
    rows = {y for _, _, _, y in block["placement"]}
    assert len(rows) == 1
    assert [c for _, c, _, _ in block["placement"]] == [
        "mcml_buf_x1", "mcml_buf_x2", "mcml_buf_x4", "mcml_buf_x1", "sg13g2_inv_1"]


def test_block_drc_clean_without_density(block):
    assert block["drc"] == {}


def test_block_lvs_matches(block):
    assert block["lvs_pass"], block["lvs"]


def test_block_lvs_catches_a_swapped_net(block, tmp_path):
    """The block LVS is not vacuous: swapping z and zn at the top fails it."""
    from pathlib import Path
    cdl = Path(block["files"]["cdl"]).read_text()
    xu3 = next(line for line in cdl.splitlines() if line.startswith("Xu3 "))
    f = xu3.split()
    f[3], f[4] = f[4], f[3]
    bad = tmp_path / f"{TOP}.cdl"
    bad.write_text(cdl.replace(xu3, " ".join(f)))
    ok, summary = run_lvs(block["files"]["gds"], bad, TOP, tmp_path / "lvs")
    assert not ok, summary
