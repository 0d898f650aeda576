"""No built cell is a copy of a kit standard cell: KLayout XOR against sg13g2_stdcell.

Every built cell is flattened and its Activ, GatPoly and Metal1 shapes are
merged, one Region per layer.  Every cell of the kit's sg13g2_stdcell GDS is
flattened and merged the same way, once, in each of the eight orientations
(R0, R90, R180, R270, M0 = mirror about the x axis (MX), M45, M90 = mirror
about the y axis (MY), M135).  For each (built cell, kit cell, orientation)
the two are aligned on the lower-left corner of the bounding box of their
three compared layers together, and the XOR area is summed over the layers.
A built cell passes when that sum is > 0 for every pair.  Equality is
decided on the exact area in database units squared, never on the rounded
figure.  Not every pair needs its XOR: a per-layer lower bound (area outside
the kit cell's box plus the difference of the areas inside) that exceeds the
smallest XOR found already proves that pair's XOR > 0 as well.

Why that corner, and not the prBoundary: a kit cell's full bounding box
includes the NWell overhang (x from -0.24 um, y to 4.17 um), which ours does
not have, so aligning whole cells would compare shifted shapes.  The bounding box of the
compared layers themselves is the one corner both sides share, and it makes
the check complete: if a cell's three layers equal a kit cell's in some
orientation after ANY translation, the two bounding boxes coincide after
that translation, so this alignment gives XOR area 0.

Layer numbers are read from the kit's layer properties file
(libs.tech/klayout/tech/sg13g2.lyp: Activ 1/0, GatPoly 5/0, Metal1 8/0).

    python -m tuned_tally.verify.kit_xor --lib build/lib --out kit_xor.json --report kit_xor.md CELL...

Exit 0: every cell differs from every kit cell; 1: a cell equals a kit cell
(named on stderr); 2: bad input (one line naming the file and field).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..errors import TallyError
from .drc import pdk_dir

COMPARED_LAYERS = ("Activ", "GatPoly", "Metal1")
# klayout's names of the eight orientations (rotations, then mirrors), in the
# order ties are broken: M0 is a mirror about the x axis (MX, a flipped row),
# M90 one about the y axis (MY).
ORIENTATIONS = (("R0", kdb.Trans.R0), ("R90", kdb.Trans.R90), ("R180", kdb.Trans.R180),
                ("R270", kdb.Trans.R270), ("M0", kdb.Trans.M0), ("M45", kdb.Trans.M45),
                ("M90", kdb.Trans.M90), ("M135", kdb.Trans.M135))
# Areas are written rounded to this many decimals of um2: the database unit
# is 1 nm, so one dbu^2 is 1e-6 um2; 4 decimals keep 0.01x0.01 um steps
# exact and make the report byte-identical between builds.
AREA_DECIMALS = 4
KIT_STDCELL_GDS = Path("libs.ref") / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"


def kit_stdcell_gds() -> Path:
    gds = pdk_dir() / KIT_STDCELL_GDS
    if not gds.is_file():
        raise TallyError(str(gds), "(gds)", "kit standard-cell GDS missing under PDK_ROOT")
    return gds


def kit_layer_numbers(names=COMPARED_LAYERS) -> dict[str, tuple[int, int]]:
    """Layer name -> (GDS layer, datatype) of its drawing purpose, from the kit's .lyp."""
    lyp = pdk_dir() / KIT_LAYER_PROPERTIES
    try:
        text = lyp.read_text()
    except OSError as e:
        raise TallyError(str(lyp), "(layer map)", f"cannot read: {e.strerror}") from None
    found = {}
    for name in names:
        m = re.search(rf"<name>{re.escape(name)}\.drawing</name>\s*<source>(\d+)/(\d+)", text)
        if not m:
            raise TallyError(str(lyp), f"{name}.drawing", "layer not in the kit's layer map")
        found[name] = (int(m.group(1)), int(m.group(2)))
    return found


def _read(gds: Path) -> kdb.Layout:
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise TallyError(str(gds), "(gds)", f"cannot read: {str(e).splitlines()[0]}") from None
    return layout


def _merged_layers(layout: kdb.Layout, cell: kdb.Cell, layers, scale: float) -> list[kdb.Region]:
    """One merged Region per layer of the flattened cell (texts ignored), in units of
    the kit's database unit (`scale` = this layout's dbu / the kit's)."""
    regions = []
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        if scale != 1.0:
            region = region.transformed(kdb.ICplxTrans(scale))
        regions.append(region.merged())
    return regions


def _joint_bbox(regions) -> kdb.Box:
    box = kdb.Box()
    for r in regions:
        box += r.bbox()
    return box


def _to_origin(regions: list[kdb.Region]) -> list[kdb.Region]:
    """The regions moved so the lower-left corner of their joint bounding box is at 0,0."""
    box = _joint_bbox(regions)
    if box.empty():
        return regions
    shift = kdb.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regions]


@dataclass(frozen=True)
class KitOrientation:
    cell: str
    orientation: str
    regions: tuple            # one Region per compared layer, corner at 0,0
    areas: tuple              # their areas in dbu^2 (for the lower bound)
    extent: tuple             # (width, height) of their joint bounding box, dbu


class KitReference:
    """Every kit standard cell, flattened and merged per layer, in every orientation."""

    def __init__(self, gds: Path | None = None, layers: dict | None = None):
        self.gds = Path(gds) if gds is not None else kit_stdcell_gds()
        if not self.gds.is_file():
            raise TallyError(str(self.gds), "(gds)", "kit standard-cell GDS missing")
        self.layers = layers if layers is not None else kit_layer_numbers()
        layout = _read(self.gds)
        self.dbu = layout.dbu
        entries = []
        for cell in sorted(layout.each_cell(), key=lambda c: c.name):
            upright = _merged_layers(layout, cell, self.layers.values(), 1.0)
            for name, rotation in ORIENTATIONS:
                turned = _to_origin([r.transformed(kdb.Trans(rotation, 0, 0)) for r in upright])
                box = _joint_bbox(turned)
                entries.append(KitOrientation(cell.name, name, tuple(turned),
                                              tuple(r.area() for r in turned),
                                              (box.width(), box.height())))
        if not entries:
            raise TallyError(str(self.gds), "(cells)", "kit GDS holds no cell")
        self.entries = entries
        self.cells = sorted({e.cell for e in entries})


def _um2(area_dbu2: int, dbu: float) -> float:
    return round(area_dbu2 * dbu * dbu, AREA_DECIMALS)


def smallest_xor(layouts, kit: KitReference | None = None) -> dict[str, dict]:
    """Per built cell, the smallest XOR area over every kit cell and orientation.

    `layouts`: (gds path, top cell name) pairs.  Returns {cell: {"smallest_xor_area_dbu2"
    (exact, in the kit's database unit squared), "smallest_xor_area_um2" (rounded),
    "kit_cell", "orientation", "per_layer_um2": {layer: um2}}}, sorted by cell name.
    Ties go to the first kit cell by name, then the first orientation of ORIENTATIONS.
    """
    kit = kit or KitReference()
    out = {}
    for gds, top in sorted((Path(g), t) for g, t in layouts):
        if not gds.is_file():
            raise TallyError(str(gds), "(gds)", "layout file missing: build the cell first")
        layout = _read(gds)
        if not layout.has_cell(top):
            raise TallyError(str(gds), top, "no cell of that name in the layout")
        mine = _to_origin(_merged_layers(layout, layout.cell(top), kit.layers.values(),
                                         layout.dbu / kit.dbu))
        my_areas = [r.area() for r in mine]
        # A kit entry lies inside its box (0,0)..extent, so per layer
        # |A xor B| = |A outside the box| + |(A inside the box) xor B|: the
        # part of a big cell outside a small kit cell is counted once per
        # extent, not scanned again in every XOR.
        inside = {}
        for extent in sorted({entry.extent for entry in kit.entries}):
            box = kdb.Region(kdb.Box(0, 0, *extent))
            clipped = [m & box for m in mine]
            inside[extent] = (clipped, [a - c.area() for a, c in zip(my_areas, clipped)])
        # |A| - |B| bounds |A xor B| from below, so the sum over layers of the
        # outside area plus |(|A inside| - |B|)| bounds the pair's XOR area.
        # Pairs are tried in order of that bound, so the best is met early and
        # the rest (bound above the best so far) need no XOR at all; a tie goes
        # to the earlier kit entry (kit cell by name, then ORIENTATIONS order).
        bounds = []
        for index, entry in enumerate(kit.entries):
            clipped, outside = inside[entry.extent]
            bound = sum(o + abs(c.area() - b)
                        for o, c, b in zip(outside, clipped, entry.areas))
            bounds.append((bound, index))
        bounds.sort()
        best_key, best_per_layer = None, None
        for bound, index in bounds:
            if best_key is not None and (bound, index) > best_key:
                break
            entry = kit.entries[index]
            clipped, outside = inside[entry.extent]
            per_layer = [o + (c ^ k).area() for o, c, k in zip(outside, clipped, entry.regions)]
            key = (sum(per_layer), index)
            if best_key is None or key < best_key:
                best_key, best_per_layer = key, per_layer
        best_area, best = best_key[0], kit.entries[best_key[1]]
        out[top] = {
            "smallest_xor_area_dbu2": best_area,   # exact: the verdict is taken on this
            "smallest_xor_area_um2": _um2(best_area, kit.dbu),
            "kit_cell": best.cell,
            "orientation": best.orientation,
            "per_layer_um2": {name: _um2(a, kit.dbu)
                              for name, a in zip(kit.layers, best_per_layer)},
        }
    return dict(sorted(out.items()))


def equal_cells(per_cell: dict[str, dict]) -> list[str]:
    """The cells whose smallest XOR area is exactly zero (a copy of a kit cell)."""
    return [c for c, r in per_cell.items() if r["smallest_xor_area_dbu2"] == 0]


def _compared_what(kit: KitReference) -> str:
    layers = ", ".join(f"{n} {l}/{d}" for n, (l, d) in kit.layers.items())
    return (f"Each cell, flattened, against each of the {len(kit.cells)} cells of the kit's "
            f"sg13g2_stdcell GDS ($PDK_ROOT/ihp-sg13g2/{KIT_STDCELL_GDS.as_posix()}), flattened, "
            f"in all {len(ORIENTATIONS)} orientations ({', '.join(n for n, _t in ORIENTATIONS)}; "
            f"M0 = mirror about x, M90 = mirror about y): XOR of {layers}, each layer merged "
            f"separately, lower-left corners of the bounding box of those three layers "
            f"aligned, area summed over the layers. A cell equal to a kit cell would "
            f"show 0.")


def report_markdown(per_cell: dict[str, dict], kit: KitReference) -> str:
    rows = ["| cell | smallest XOR area (um2) | kit cell | orientation |",
            "|---|---:|---|---|"]
    for cell, r in per_cell.items():
        rows.append(f"| {cell} | {r['smallest_xor_area_um2']:.{AREA_DECIMALS}f} "
                    f"| {r['kit_cell']} | {r['orientation']} |")
    equal = equal_cells(per_cell)
    verdict = (f"**{len(equal)} cell(s) equal a kit cell: {', '.join(equal)}.**" if equal else
               f"No cell equals a kit cell: every smallest XOR area is above 0.")
    return "\n".join(["# Kit XOR: no cell equal to a kit cell", "", _compared_what(kit), "",
                      verdict, "", *rows, ""])


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tuned_tally.verify.kit_xor",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True, help="build folder holding CELL/CELL.gds")
    ap.add_argument("--out", required=True, help="JSON: cell -> smallest XOR area and its kit cell")
    ap.add_argument("--report", required=True, help="markdown report")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    try:
        start = time.perf_counter()
        kit = KitReference()
        lib = Path(args.lib)
        per_cell = smallest_xor([(lib / c / f"{c}.gds", c) for c in args.cells], kit)
    except TallyError as e:
        print(f"kit_xor: {e}", file=sys.stderr)
        return 2
    doc = {"compared": _compared_what(kit),
           "layers": {n: f"{l}/{d}" for n, (l, d) in kit.layers.items()},
           "kit_cells": len(kit.cells),
           "orientations": [n for n, _t in ORIENTATIONS],
           "cells": per_cell,
           "equal_to_a_kit_cell": equal_cells(per_cell)}
    _write(Path(args.out), json.dumps(doc, indent=1, sort_keys=True) + "\n")
    _write(Path(args.report), report_markdown(per_cell, kit))
    seconds = time.perf_counter() - start   # on stdout only: the files stay byte-identical
    equal = equal_cells(per_cell)
    for cell in equal:
        r = per_cell[cell]
        print(f"kit_xor: {cell} equals kit cell {r['kit_cell']} ({r['orientation']})",
              file=sys.stderr)
    print(f"kit_xor: {len(per_cell)} cells x {len(kit.entries)} kit cell orientations "
          f"in {seconds:.1f} s; {len(equal)} equal to a kit cell")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
