"""No built cell equals a kit standard cell (tuned_tally.verify.kit_xor).

Positive controls are built here, in tmp_path, from the kit GDS read at run
time: kit cells placed by reference under new names (moved, mirrored,
rotated, nested) must come out with XOR area 0 and the right kit cell; a kit
cell with one small Metal1 square added must not, and its smallest XOR area
must be exactly that square.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from conftest import BUILD, ROOT, built
from tuned_tally.verify import kit_xor

LIBRARY_CELLS = sorted(yaml.safe_load(p.read_text())["name"] for p in (ROOT / "cells").glob("*.yaml"))
# The near miss: one Metal1 square this wide (um), put where the kit cell has no Metal1.
NEAR_MISS_SIDE_UM = 0.2
AREA_TOLERANCE_UM2 = 1e-6
# Placements far from the origin, so alignment (not luck) lines the copies up.
FAR_X_DBU, FAR_Y_DBU = 37_000, -11_000
ROW_HEIGHT_DBU = 3780  # kit CoreSite height, 3.78 um: a flipped (FS) row cell sits on y = 3.78


@pytest.fixture(scope="module")
def kit():
    return kit_xor.KitReference()


def _free_metal1_square(layout: kdb.Layout, cell: kdb.Cell, side: int) -> kdb.Box:
    """A side x side box inside the cell's Metal1 extent that overlaps and touches no Metal1."""
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(8, 0))).merged()
    extent = metal1.bbox()
    step = 10  # dbu: 0.01 um, on the kit's 0.005 um grid
    for y in range(extent.bottom, extent.top - side, step):
        for x in range(extent.left, extent.right - side, step):
            box = kdb.Box(x, y, x + side, y + side)
            if (metal1 & kdb.Region(box.enlarged(1, 1))).is_empty():
                return box
    raise AssertionError(f"no free {side} dbu square in {cell.name}'s Metal1")


def _controls(gds_out: Path) -> dict[str, tuple[str, str]]:
    """A GDS of kit cells placed by reference under new names: cell -> expected (kit cell, orientation).
    Plus `near_miss_inv`: sg13g2_inv_1 with one free Metal1 square added."""
    layout = kdb.Layout()
    layout.read(str(kit_xor.kit_stdcell_gds()))

    def place(parent: kdb.Cell, kit_cell: str, trans: kdb.Trans) -> None:
        parent.insert(kdb.CellInstArray(layout.cell(kit_cell).cell_index(), trans))

    place(layout.create_cell("copy_inv"), "sg13g2_inv_1", kdb.Trans(FAR_X_DBU, FAR_Y_DBU))
    # a flop in a flipped (FS) row: mirrored about x, standing on the row line
    place(layout.create_cell("copy_dfrbp_flipped"), "sg13g2_dfrbp_1",
          kdb.Trans(kdb.Trans.M0, FAR_X_DBU, FAR_Y_DBU + ROW_HEIGHT_DBU))
    # two levels of hierarchy, turned a quarter: caught only when flattened
    wrapper = layout.create_cell("wrapper_mux")
    place(wrapper, "sg13g2_mux2_1", kdb.Trans(kdb.Trans.R90, 0, 0))
    nested = layout.create_cell("copy_mux_nested")
    nested.insert(kdb.CellInstArray(wrapper.cell_index(), kdb.Trans(FAR_X_DBU, FAR_Y_DBU)))

    inv = layout.cell("sg13g2_inv_1")
    side = round(NEAR_MISS_SIDE_UM / layout.dbu)
    near = layout.create_cell("near_miss_inv")
    place(near, "sg13g2_inv_1", kdb.Trans(FAR_X_DBU, FAR_Y_DBU))
    square = _free_metal1_square(layout, inv, side).moved(FAR_X_DBU, FAR_Y_DBU)
    near.shapes(layout.layer(8, 0)).insert(square)
    layout.write(str(gds_out))
    return {"copy_inv": ("sg13g2_inv_1", "R0"),
            "copy_dfrbp_flipped": ("sg13g2_dfrbp_1", "M0"),
            "copy_mux_nested": ("sg13g2_mux2_1", "R90")}


def _brute_force(gds: Path, top: str, kit) -> tuple[float, str, str]:
    """The smallest XOR over every kit entry, every XOR computed in full (no bound, no clipping)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    mine = kit_xor._to_origin(kit_xor._merged_layers(layout, layout.cell(top), kit.layers.values(), 1.0))
    area, index = min((sum((m ^ k).area() for m, k in zip(mine, e.regions)), i)
                      for i, e in enumerate(kit.entries))
    entry = kit.entries[index]
    return area, entry.cell, entry.orientation


def test_layer_numbers_come_from_the_kit_layer_map():
    assert kit_xor.kit_layer_numbers() == {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}


def test_every_kit_cell_matches_itself_and_only_in_all_eight_orientations(kit):
    assert len(kit.cells) > 0
    assert len(kit.entries) == len(kit.cells) * len(kit_xor.ORIENTATIONS) == len(kit.cells) * 8
    per_cell = kit_xor.smallest_xor([(kit.gds, c) for c in kit.cells], kit)
    for cell, r in per_cell.items():
        assert (r["smallest_xor_area_um2"], r["kit_cell"]) == (0, cell), (cell, r)


def test_kit_cells_placed_by_reference_are_flagged(tmp_path, kit):
    gds = tmp_path / "controls.gds"
    expected = _controls(gds)
    per_cell = kit_xor.smallest_xor([(gds, c) for c in expected], kit)
    for cell, (kit_cell, orientation) in expected.items():
        r = per_cell[cell]
        assert (r["smallest_xor_area_dbu2"], r["smallest_xor_area_um2"]) == (0, 0), (cell, r)
        assert (r["kit_cell"], r["orientation"]) == (kit_cell, orientation), (cell, r)
    assert kit_xor.equal_cells(per_cell) == sorted(expected)


def test_near_miss_is_not_flagged_and_its_xor_is_the_added_square(tmp_path, kit):
    gds = tmp_path / "controls.gds"
    _controls(gds)
    r = kit_xor.smallest_xor([(gds, "near_miss_inv")], kit)["near_miss_inv"]
    assert r["smallest_xor_area_um2"] > 0
    assert abs(r["smallest_xor_area_um2"] - NEAR_MISS_SIDE_UM ** 2) < AREA_TOLERANCE_UM2, r
    assert abs(r["per_layer_um2"]["Metal1"] - NEAR_MISS_SIDE_UM ** 2) < AREA_TOLERANCE_UM2, r
    assert (r["kit_cell"], r["orientation"]) == ("sg13g2_inv_1", "R0"), r
    assert kit_xor.equal_cells({"near_miss_inv": r}) == []


def test_bounded_search_equals_brute_force(tmp_path, kit):
    """The lower bound and the clipping to the kit cell's box change nothing."""
    gds = tmp_path / "controls.gds"
    _controls(gds)
    layouts = [(gds, "near_miss_inv"), (built("mcml_buf_x1") / "mcml_buf_x1.gds", "mcml_buf_x1")]
    per_cell = kit_xor.smallest_xor(layouts, kit)
    for path, cell in layouts:
        r = per_cell[cell]
        assert (r["smallest_xor_area_dbu2"], r["kit_cell"], r["orientation"]) == \
            _brute_force(path, cell, kit)


def test_a_sliver_below_the_rounding_is_still_not_equal(tmp_path, kit):
    """The verdict is taken on the exact area: a 5 nm square (the kit's grid) rounds to 0.0000 um2."""
    layout = kdb.Layout()
    layout.read(str(kit_xor.kit_stdcell_gds()))
    inv = layout.cell("sg13g2_inv_1")
    sliver = layout.create_cell("sliver_inv")
    sliver.insert(kdb.CellInstArray(inv.cell_index(), kdb.Trans()))
    grid = 5  # dbu: the kit's 0.005 um manufacturing grid
    sliver.shapes(layout.layer(8, 0)).insert(_free_metal1_square(layout, inv, grid))
    gds = tmp_path / "sliver.gds"
    layout.write(str(gds))
    r = kit_xor.smallest_xor([(gds, "sliver_inv")], kit)["sliver_inv"]
    assert (r["smallest_xor_area_dbu2"], r["smallest_xor_area_um2"]) == (grid * grid, 0)
    assert kit_xor.equal_cells({"sliver_inv": r}) == []


def _lib_with_controls(tmp_path) -> tuple[Path, list[str]]:
    """A build-folder layout (CELL/CELL.gds) holding the copies and the near miss."""
    gds = tmp_path / "controls.gds"
    cells = sorted(_controls(gds)) + ["near_miss_inv"]
    lib = tmp_path / "lib"
    for cell in cells:
        (lib / cell).mkdir(parents=True)
        (lib / cell / f"{cell}.gds").write_bytes(gds.read_bytes())
    return lib, cells


def test_cli_exits_1_naming_each_copy(tmp_path, capsys):
    lib, cells = _lib_with_controls(tmp_path)
    out, report = tmp_path / "kit_xor.json", tmp_path / "kit_xor.md"
    code = kit_xor.main(["--lib", str(lib), "--out", str(out), "--report", str(report), *cells])
    err = capsys.readouterr().err
    assert code == 1
    for copy in ("copy_dfrbp_flipped", "copy_inv", "copy_mux_nested"):
        assert copy in err
    assert "near_miss_inv" not in err
    doc = json.loads(out.read_text())
    assert doc["equal_to_a_kit_cell"] == ["copy_dfrbp_flipped", "copy_inv", "copy_mux_nested"]
    assert doc["cells"]["near_miss_inv"]["smallest_xor_area_um2"] == \
        round(NEAR_MISS_SIDE_UM ** 2, kit_xor.AREA_DECIMALS)
    text = report.read_text()
    assert "| copy_inv | 0.0000 | sg13g2_inv_1 | R0 |" in text
    assert "| near_miss_inv | 0.0400 | sg13g2_inv_1 | R0 |" in text


def test_cli_output_is_byte_identical_between_runs(tmp_path):
    lib, cells = _lib_with_controls(tmp_path)
    runs = []
    for run in ("a", "b"):
        out, report = tmp_path / f"{run}.json", tmp_path / f"{run}.md"
        # the cells in another order the second time: the output is sorted anyway
        order = cells if run == "a" else cells[::-1]
        kit_xor.main(["--lib", str(lib), "--out", str(out), "--report", str(report), *order])
        runs.append((out.read_bytes(), report.read_bytes()))
    assert runs[0] == runs[1]


def _exit_2_line(argv, capsys) -> str:
    assert kit_xor.main(argv) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1, err
    return err


def test_pdk_root_unset_exits_2_naming_it(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    err = _exit_2_line(["--lib", str(tmp_path), "--out", str(tmp_path / "o.json"),
                        "--report", str(tmp_path / "o.md"), "mcml_buf_x1"], capsys)
    assert "PDK_ROOT" in err
    assert not (tmp_path / "o.json").exists()


def test_wrong_kit_exits_2_naming_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    err = _exit_2_line(["--lib", str(tmp_path), "--out", str(tmp_path / "o.json"),
                        "--report", str(tmp_path / "o.md"), "mcml_buf_x1"], capsys)
    assert "PDK_ROOT" in err and "nokit" in err


def test_kit_gds_missing_exits_2_naming_it(tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    err = _exit_2_line(["--lib", str(tmp_path), "--out", str(tmp_path / "o.json"),
                        "--report", str(tmp_path / "o.md"), "mcml_buf_x1"], capsys)
    assert "sg13g2_stdcell.gds" in err and "(gds)" in err
    assert not (tmp_path / "o.json").exists()


def test_built_gds_missing_exits_2_naming_it(tmp_path, capsys):
    err = _exit_2_line(["--lib", str(tmp_path), "--out", str(tmp_path / "o.json"),
                        "--report", str(tmp_path / "o.md"), "mcml_nothere"], capsys)
    assert "mcml_nothere.gds" in err


@pytest.fixture(scope="module")
def library(kit):
    """Smallest XOR of every library cell built so far (a missing one fails in its own test)."""
    present = [(BUILD / c / f"{c}.gds", c) for c in LIBRARY_CELLS if (BUILD / c / f"{c}.gds").exists()]
    return kit_xor.smallest_xor(present, kit)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_built_cell_differs_from_every_kit_cell(cell, library, kit):
    built(cell)
    r = library[cell]
    assert r["smallest_xor_area_dbu2"] > 0, f"{cell} equals kit cell {r['kit_cell']} ({r['orientation']})"
    assert r["smallest_xor_area_um2"] > 0, r
    assert r["kit_cell"] in kit.cells
