"""Every cell against every cell, arranged as the kit's abutment QA arranges
its own library (libs.qa/stdcells/check_abutment.py), checked by the kit DRC
(no density).

For a cell T and a neighbour N the kit's tile is

    row 0 (N, VSS at the bottom):   N | T | N
    row 1 (flipped, shares VDD):    R180(N) | MX(T) | R180(N)

so row 0 abuts N's right side on T's left and T's right on N's left, and
row 1 N's left side on T's left and T's right on N's right, both mirrored
about the row axis.  The tile of (N, T) abuts the same sides in the same
orientations, mirrored: one tile per pair T <= N covers the kit's every pair.

Edge windows.  A rule reaches across a cell edge at most `reach` um (the
longest spacing the kit deck measures between layers the cells draw: NWell
space to a different net, NW.b1; the latch-up rules LU.* measure a distance
to a tie, and every MCML window keeps the frame's edge taps).  So each tile
enters as its two edge windows, everything within `window` um of T's left
and of T's right edge (two reaches, rounded up to whole sites), flattened,
20 um apart, and the kit deck runs in its flat mode (a window is a flat cell
of its own, which the hierarchical mode only slows down).  A window's cut
spoils shapes (a wire ends, a contact is halved) within a reach of the cut,
which is more than a reach from the abutting edge: a marker none of whose
points lies within a reach of that edge is counted as a cut artefact, never
charged.  Each cell also enters whole under its own mirror (MX, shared VDD),
again above that (shared VSS), and rotated (R180): the rows' vertical
abutments over the full width.  Every other marker is charged to the pair
of the window (or stack) it lies in.

    python -m tuned_tally.verify.abutment --lib DIR --out RUN_DIR --report MD \
        [--kit CELL ...] CELL ...

Exit 0: no marker charged; 1: markers (a line a pair on stderr); 2: bad input.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..canvas.canvas import CELL_HEIGHT, SITE_WIDTH
from ..counter.files import write_atomic
from ..errors import TallyError
from ..layout.gds import PR_BOUNDARY, boundary_box, save_options
from .drc import _run_kit_drc, pdk_dir

ROW_HEIGHT = CELL_HEIGHT  # the kit's CoreSite height (tiles of other heights are refused)
COLUMN_GAP = 20.0        # um between windows and stacks: beyond every spacing rule
CUT = "cut"              # charge key of a cut artefact
CHUNKS = 2               # kit DRC runs the windows are split into (run side by side)
BUCKET = 50.0            # um: the square of the index that finds a marker's window


def kit_rule(name: str) -> float:
    """A rule value (um) from the kit DRC's own rule table."""
    table = pdk_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / \
        "sg13g2_tech_default.json"
    try:
        return float(json.loads(table.read_text())["drc_rules"][name])
    except (OSError, ValueError, KeyError) as e:
        raise TallyError(str(table), name, f"no such rule value ({e})") from None


def reach_um() -> float:
    """How far a kit rule looks across a cell edge, for the layers cells draw."""
    return kit_rule("NW_b1")


def window_um(site: float = SITE_WIDTH) -> float:
    """How much of a side two cells must share to be interchangeable: two
    reaches (what a neighbour's shape within reach of the edge itself sees),
    rounded up to whole sites."""
    return math.ceil(round(2 * reach_um() / site, 6)) * site


@dataclass(frozen=True)
class Part:
    gds: Path
    cell: str


def _read_part(ly: kdb.Layout, part: Part) -> kdb.Cell:
    """`part.cell` and its tree read into `ly` once (by reference: the source GDS
    is read at run time, nothing of it is copied into the project)."""
    c = ly.cell(part.cell)
    if c is not None:
        return c
    src = kdb.Layout()
    try:
        src.read(str(part.gds))
    except RuntimeError as e:
        raise TallyError(str(part.gds), "(gds)", f"cannot read: {e}") from None
    sc = src.cell(part.cell)
    if sc is None:
        raise TallyError(str(part.gds), part.cell, "cell not in GDS")
    c = ly.create_cell(part.cell)
    c.copy_tree(sc)
    return c


def _width(ly: kdb.Layout, cell: kdb.Cell, part: Part) -> float:
    box = boundary_box(ly, cell)
    if box is None:
        raise TallyError(str(part.gds), part.cell, f"no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    if abs(box.height() - ROW_HEIGHT) > 1e-3 or abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise TallyError(str(part.gds), part.cell,
                         f"prBoundary {box} is not a {ROW_HEIGHT} um row cell at the origin")
    return box.width()


@dataclass
class Arrangement:
    gds: Path
    top: str
    tiles: dict            # window or stack cell name -> (T, N)
    boxes: dict            # that cell name -> DBox in the top frame
    shifts: dict           # that cell name -> DTrans, its frame to the top's
    edges: dict            # that cell name -> [abutting edge x] (its own frame)
    cuts: dict             # that cell name -> [cut x] (its own frame)
    n_tiles: int
    area_um2: float


def _tile(ly: kdb.Layout, cells: dict, widths: dict, t: str, n: str) -> kdb.Cell:
    """The kit's tile of T among N: N | T | N, and R180(N) | MX(T) | R180(N)
    above it sharing VDD (T's lower left corner at the origin)."""
    H, wt, wn = ROW_HEIGHT, widths[t], widths[n]
    tile = ly.create_cell(f"abut__{t}__{n}")
    ci_t, ci_n = cells[t].cell_index(), cells[n].cell_index()
    for ci, tr in ((ci_n, kdb.DTrans(-wn, 0.0)), (ci_t, kdb.DTrans(0.0, 0.0)),
                   (ci_n, kdb.DTrans(wt, 0.0)),
                   (ci_n, kdb.DTrans(kdb.DTrans.R180, 0.0, 2 * H)),
                   (ci_t, kdb.DTrans(kdb.DTrans.M0, 0.0, 2 * H)),
                   (ci_n, kdb.DTrans(kdb.DTrans.R180, wt + wn, 2 * H))):
        tile.insert(kdb.DCellInstArray(ci, tr))
    return tile


def pairs_of(names: list[str]) -> list[tuple[str, str]]:
    """(T, N) for T <= N in the order given: the kit's tile of (N, T) abuts the
    same sides in the same orientations as that of (T, N), mirrored."""
    return [(t, n) for i, t in enumerate(names) for n in names[i:]]


def build(parts: list[Part], out_gds: Path, top: str = "abutment", whole: bool = False,
          window: float | None = None, pairs: list | None = None,
          stacks: list | None = None) -> Arrangement:
    """The every-pair arrangement of `parts` in `out_gds` (top cell `top`).

    Tiles for T <= N only: the kit's tile of (N, T) abuts the same sides in
    the same orientations as that of (T, N) (mirrored).  Unless `whole`, each
    tile enters as its two edge windows, |x - edge| <= window, flattened."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    window = window_um() if window is None else window
    cells, widths = {}, {}
    for p in parts:
        if p.cell in cells:
            raise TallyError(str(p.gds), p.cell, "named twice in the arrangement")
        c = _read_part(ly, p)
        widths[p.cell] = _width(ly, c, p)
        cells[p.cell] = c
    H = ROW_HEIGHT
    names = list(cells)
    out = ly.create_cell(top)
    tiles, boxes, edges, cuts, shifts = {}, {}, {}, {}, {}
    x0, y0, area = 0.0, 0.0, 0.0
    row_w = 0.0

    def place(cell: kdb.Cell, frame: kdb.DBox, pair, cell_edges, cell_cuts):
        nonlocal x0, area
        tr = kdb.DTrans(x0 - frame.left, y0 - frame.bottom)
        out.insert(kdb.DCellInstArray(cell.cell_index(), tr))
        tiles[cell.name], edges[cell.name], cuts[cell.name] = pair, cell_edges, cell_cuts
        boxes[cell.name], shifts[cell.name] = frame.transformed(tr), tr
        area += frame.width() * frame.height()
        x0 += frame.width() + COLUMN_GAP

    pairs = pairs_of(names) if pairs is None else pairs
    for t_prev, (t, n) in zip([None] + [p[0] for p in pairs], pairs):
        if t_prev is not None and t != t_prev:
            x0, y0 = 0.0, y0 + 2 * H + COLUMN_GAP
        tile = _tile(ly, cells, widths, t, n)
        wt, wn = widths[t], widths[n]
        if whole:
            place(tile, kdb.DBox(-wn, 0, wt + wn, 2 * H), (t, n), [0.0, wt], [])
            continue
        for k, xe in enumerate((0.0, wt)):
            frame = kdb.DBox(xe - window, -H, xe + window, 3 * H)
            win = ly.cell(ly.clip(tile.cell_index(), frame))
            win.name = f"abut__{t}__{n}__{'LR'[k]}"
            win.flatten(-1, True)
            place(win, kdb.DBox(xe - window, 0, xe + window, 2 * H), (t, n), [xe],
                  [xe - window, xe + window])
        tile.delete()
    x0, y0 = 0.0, y0 + 4 * H + COLUMN_GAP
    # each cell whole under its own mirror and rotation: rows' vertical abutment
    for n in (names if stacks is None else stacks):
        w = widths[n]
        stack = ly.create_cell(f"abut__{n}__stacked")
        ci = cells[n].cell_index()
        for tr in (kdb.DTrans(0.0, 0.0), kdb.DTrans(kdb.DTrans.M0, 0.0, 2 * H),
                   kdb.DTrans(0.0, 2 * H), kdb.DTrans(kdb.DTrans.R180, w, 4 * H)):
            stack.insert(kdb.DCellInstArray(ci, tr))
        place(stack, kdb.DBox(0, 0, w, 4 * H), (n, n), [0.0, w], [])
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds), save_options())
    return Arrangement(out_gds, top, tiles, boxes, shifts, edges, cuts, len(pairs), area)


_NUM = re.compile(r"(-?[0-9.]+),(-?[0-9.]+)")


def _points(value: str) -> list[tuple[float, float]]:
    return [(float(a), float(b)) for a, b in _NUM.findall(value)]


def charge(arr: Arrangement, markers: list[tuple[str, str, str]], reach: float | None = None
           ) -> dict:
    """{(T, N) or (cell, "*") or CUT: {rule: count}} from the DRC's markers.

    A marker the deep DRC reports in a window (or stack) cell is in that
    cell's frame; one at the top is placed by its first point.  A marker in a
    window none of whose points lies within reach of the abutting edge, but
    one within reach of a cut, is a cut artefact (CUT); a marker in a placed
    cell itself (in all its placements) is charged to (cell, "*")."""
    reach = reach_um() if reach is None else reach
    out: dict = {}
    # the placed cells by the BUCKET-um squares their boxes (grown by a reach) touch
    buckets: dict = {}
    for n, b in arr.boxes.items():
        g = b.enlarged(reach, reach)
        for i in range(math.floor(g.left / BUCKET), math.floor(g.right / BUCKET) + 1):
            for j in range(math.floor(g.bottom / BUCKET), math.floor(g.top / BUCKET) + 1):
                buckets.setdefault((i, j), []).append(n)
    for rule, cell, value in markers:
        pts = _points(value)
        if cell == arr.top and pts:
            p0 = kdb.DPoint(*pts[0])
            near = buckets.get((math.floor(p0.x / BUCKET), math.floor(p0.y / BUCKET)), [])
            hits = [n for n in near if arr.boxes[n].enlarged(reach, reach).contains(p0)]
            if hits:
                cell = hits[0]
                back = arr.shifts[cell].inverted()
                pts = [(q.x, q.y) for q in (back * kdb.DPoint(x, y) for x, y in pts)]
        if cell in arr.tiles:
            near_edge = any(abs(x - e) <= reach for x, _y in pts for e in arr.edges[cell])
            near_cut = any(abs(x - c) <= reach for x, _y in pts for c in arr.cuts[cell])
            key = CUT if near_cut and not near_edge else arr.tiles[cell]
        else:
            key = (cell, "*")
        out.setdefault(key, {}).setdefault(rule, 0)
        out[key][rule] += 1
    return out


def check(parts: list[Part], run_dir: Path, whole: bool = False, chunks: int = CHUNKS) -> dict:
    """Build the arrangement in run_dir, run the kit DRC (no density), charge
    its markers.  The windows go in `chunks` layouts and the whole-cell stacks
    in one more, each its own kit DRC run, side by side (flat mode: a window
    is a flat cell of its own, which the hierarchical mode only slows down)."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)
    names = [p.cell for p in parts]
    pairs = pairs_of(names)
    size = -(-len(pairs) // chunks)
    jobs = [(f"pairs{k}", pairs[k * size:(k + 1) * size], []) for k in range(chunks)]
    jobs = [j for j in jobs if j[1]] + [("stacks", [], names)]
    t0 = time.monotonic()
    arrs = {name: build(parts, run_dir / name / f"{name}.gds", top=name, whole=whole,
                        pairs=pr, stacks=st) for name, pr, st in jobs}
    t1 = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(arrs)) as pool:
        runs = dict(zip(arrs, pool.map(
            lambda a: _run_kit_drc(a.gds, a.top, a.gds.parent / "drc", run_mode="flat"),
            arrs.values())))
    t2 = time.monotonic()
    per: dict = {}
    for name, arr in arrs.items():
        for key, rules in charge(arr, runs[name][1]).items():
            for rule, n in rules.items():
                per.setdefault(key, {}).setdefault(rule, 0)
                per[key][rule] += n
    return {
        "charged": dict(sorted((f"{k[0]}|{k[1]}", v) for k, v in per.items() if k != CUT)),
        "cut": dict(sorted(per.get(CUT, {}).items())),
        "cells": names,
        "pairs": len(pairs),
        "windows": 0 if whole else 2 * len(pairs),
        "area_um2": round(sum(a.area_um2 for a in arrs.values()), 1),
        "window_um": None if whole else window_um(),
        "reach_um": reach_um(),
        "build_s": round(t1 - t0, 1),
        "drc_s": round(t2 - t1, 1),
    }


def report_markdown(res: dict) -> str:
    """The arrangement, its size and its verdict (no times: a report is
    regenerated byte for byte)."""
    cells = res["cells"]
    lines = [
        "# Every cell against every cell",
        "",
        "Arranged as the kit's abutment QA arranges its own library "
        "(`libs.qa/stdcells/check_abutment.py`): for each cell T and each neighbour N, "
        "N | T | N in a row and R180(N) | MX(T) | R180(N) in the row above sharing VDD; "
        "checked by the kit DRC without density rules (`tuned_tally/verify/abutment.py`).",
        "",
        f"- Cells: {len(cells)} ({', '.join(f'`{c}`' for c in cells)}).",
        f"- Pairs: {res['pairs']} (T <= N: the tile of (N, T) abuts the same sides in the "
        f"same orientations as that of (T, N), mirrored).",
    ]
    if res["window_um"] is not None:
        lines += [
            f"- Each pair's tile enters as its two edge windows (|x - edge| <= {res['window_um']:.2f} um): "
            f"{res['windows']} windows. A kit rule reaches {res['reach_um']:.2f} um across an edge "
            "(NW.b1, the longest spacing between layers the cells draw; the latch-up rules measure "
            "a distance to a tie, and every MCML window keeps the frame's edge taps); a window is two "
            "reaches wide (rounded up to sites), so what its cut spoils (a wire ends, a contact is "
            "halved) lies more than a reach from the abutting edge, and a marker with no point within "
            "a reach of that edge is counted as a cut artefact, never as an abutment.",
            "- Each cell also enters whole, under its own mirror (MX, shared VDD), again above that "
            "(shared VSS), and rotated (R180) at the top: the rows' vertical abutments over the full width.",
        ]
    lines += [f"- Area checked: {res['area_um2']:.0f} um2.", ""]
    if res["charged"]:
        lines += ["| pair (T|N) | markers |", "|---|---|"]
        lines += [f"| {k} | {', '.join(f'{r} {n}' for r, n in v.items())} |"
                  for k, v in res["charged"].items()]
    else:
        lines += ["**Markers charged to a pair: 0.**"]
    cut = sum(res["cut"].values())
    lines += ["", f"Cut artefacts (not charged): {cut}"
              + (f" ({', '.join(f'{r} {n}' for r, n in res['cut'].items())})." if cut else "."), ""]
    return "\n".join(lines)


def _part(arg: str) -> Part:
    gds, sep, cell = arg.rpartition(":")
    if not sep or not gds or not cell:
        raise TallyError(arg, "(part)", "expected GDS:CELL")
    return Part(Path(gds), cell)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tuned_tally.verify.abutment")
    ap.add_argument("--lib", required=True, type=Path, help="build folder holding CELL/CELL.gds")
    ap.add_argument("--out", required=True, type=Path, help="run folder")
    ap.add_argument("--report", required=True, type=Path, help="markdown report")
    ap.add_argument("--kit", action="append", default=[], help="a kit cell placed by reference")
    ap.add_argument("--whole", action="store_true", help="whole tiles, no edge windows")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        from .kit_xor import kit_stdcell_gds
        parts = [Part(a.lib / c / f"{c}.gds", c) for c in a.cells] + \
            [Part(kit_stdcell_gds(), k) for k in a.kit]
        for p in parts:
            if not p.gds.exists():
                raise TallyError(str(p.gds), p.cell, "layout file missing")
        res = check(parts, a.out, whole=a.whole)
    except TallyError as e:
        print(f"abutment: {e}", file=sys.stderr)
        return 2
    a.out.mkdir(parents=True, exist_ok=True)
    write_atomic(a.out / "abutment.json", json.dumps(res, indent=1, sort_keys=True) + "\n")
    write_atomic(a.report, report_markdown(res))
    for pair, rules in res["charged"].items():
        print(f"abutment: {pair}: {rules}", file=sys.stderr)
    print(f"abutment: {len(parts)} cells, {res['pairs']} pairs, {res['area_um2']:.0f} um2 "
          f"in {res['build_s'] + res['drc_s']:.0f} s; {len(res['charged'])} pairs with markers")
    return 1 if res["charged"] else 0


if __name__ == "__main__":
    sys.exit(main())
