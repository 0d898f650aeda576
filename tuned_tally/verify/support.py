"""In-row sign-off of a device-less support cell (the one-site fill).

The kit LVS cannot sign off a cell without devices: its RF-MOS mapping step
(rule_decks/rfmos_model_mapping.lvs) ends with an unconditional
`target_netlist.purge`, which drops a device-less circuit, so the comparison
has no circuit pair and says "Netlists don't match" whatever the options
(`--no_simplify`, `--top_lvl_pins` tried: still FAIL).  The deck is not edited.

So the cell is signed off as a library cell must work: in a row.  Its own
GDS gets the kit DRC (density off) alone, and the kit LVS (deep, default
options) runs on rows NEIGHBOUR | CELL | NEIGHBOUR, abutted on the
prBoundary, as an N row and as a flipped (FS) row, against a CDL of that row
in which both neighbours share RFN, RFP, VDD and VSS.  The row's supply and
bias names are labelled at the top level over the LEFT neighbour only, so the
right neighbour's RFN/RFP/VDD/VSS reach those names only through the cell's
tracks and rails: a cell that breaks one of them turns the row into a
mismatch (tests/test_support_cells.py cuts the RFN track to show it).

`verify_in_row(...)` writes RUN_DIR/verify.json in the same form as
verify.verify (cell, drc, lvs_pass, lvs, ok) plus the per-row outcomes.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ..errors import TallyError
from .lvs import run_lvs
from . import drc_report_lines

# orientation of every cell in the row: N (R0) and FS (mirrored about x)
ROWS = ("N", "FS")
LABELS = {"VDD": (8, 25), "VSS": (8, 25), "RFN": (10, 25), "RFP": (10, 25)}
SUPPLIES = ("RFN", "RFP", "VDD", "VSS")


def _boundary(ly, cell):
    from ..layout.gds import PR_BOUNDARY, boundary_box
    box = boundary_box(ly, cell)
    if box is None:
        raise TallyError(cell.name, "prBoundary", f"no {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]} boundary")
    return box


def row_gds(out: Path, top_name: str, parts: list[tuple[Path, str]], orient: str,
            label_part: int = 0) -> tuple[float, float]:
    """Abut `parts` left to right in one row of orientation N or FS; put the
    top-level labels of LABELS over part `label_part` (from that cell's own
    pin texts).  Returns (row width, cell height) in um."""
    import klayout.db as kdb
    from ..layout.gds import save_options
    if orient not in ROWS:
        raise TallyError("row_gds", "orient", f"{orient!r}: use N or FS")
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    x, height = 0.0, None
    for i, (gds, name) in enumerate(parts):
        src = kdb.Layout()
        src.read(str(gds))
        sc = src.cell(name)
        if sc is None:
            raise TallyError(str(gds), name, "cell not in GDS")
        c = ly.cell(name)
        if c is None:
            c = ly.create_cell(name)
            c.copy_tree(sc)
        bb = _boundary(src, sc)
        w, height = bb.width(), bb.height()
        t = kdb.DTrans(x, 0.0) if orient == "N" else kdb.DTrans(kdb.DTrans.M0, x, height)
        top.insert(kdb.DCellInstArray(c.cell_index(), t))
        if i == label_part:
            for lay in set(LABELS.values()):
                li = src.find_layer(*lay)
                if li is None:
                    continue
                for s in sc.shapes(li).each():
                    if s.is_text() and s.text_string in LABELS and LABELS[s.text_string] == lay:
                        p = t * kdb.DPoint(s.text_dpos.x, s.text_dpos.y)
                        top.shapes(ly.layer(*lay)).insert(
                            kdb.DText(s.text_string, kdb.DTrans(p.x, p.y)))
        x += w
    got = {s.text_string for li in ly.layer_indexes() for s in top.shapes(li).each()
           if s.is_text()}
    if got != set(SUPPLIES):
        raise TallyError(str(parts[label_part][0]), "labels",
                         f"top labels {sorted(got)}, want {list(SUPPLIES)}")
    ly.write(str(out), save_options())
    return round(x, 4), height


def _subckt(cdl: Path, name: str) -> tuple[str, list[str]]:
    text = Path(cdl).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s(.*?)$.*?^\.ENDS[^\n]*\n", text,
                  re.S | re.M | re.I)
    if not m:
        raise TallyError(str(cdl), name, "subckt not found")
    return m.group(0), m.group(1).split()


def row_cdl(out: Path, top_name: str, parts: list[tuple[Path, str]]) -> None:
    """CDL of the row: RFN/RFP/VDD/VSS shared by every part, each other pin
    its own net (the neighbours' signal pins stay open in the row)."""
    defs, lines = {}, []
    for i, (cdl, name) in enumerate(parts):
        if name not in defs:
            defs[name] = _subckt(cdl, name)
        pins = defs[name][1]
        nets = [p if p in SUPPLIES else f"{p.lower()}_{i}" for p in pins]
        lines.append(f"X{i} {' '.join(nets)} {name}")
    body = "".join(t for t, _ in defs.values())
    Path(out).write_text(f"* {top_name}: in-row LVS netlist (tuned_tally.verify.support)\n"
                         f"{body}.SUBCKT {top_name} {' '.join(SUPPLIES)}\n"
                         + "\n".join(lines) + f"\n.ENDS {top_name}\n")


def verify_in_row(gds, cdl, cell: str, nb_gds, nb_cdl, neighbour: str, run_dir,
                  drc: bool = True, drc_json=None) -> tuple[bool, str]:
    """Kit DRC of `cell` alone (its own run, or its entry in the library batch
    `drc_json`), kit LVS of neighbour|cell|neighbour rows (N, FS)."""
    from . import cell_drc
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    drc_counts = cell_drc(gds, cell, run_dir, drc_json) if drc else {}
    rows = {}
    for orient in ROWS:
        top = f"row_{orient.lower()}_{cell}"
        d = run_dir / f"row_{orient}"
        d.mkdir(exist_ok=True)
        parts = [(Path(nb_gds), neighbour), (Path(gds), cell), (Path(nb_gds), neighbour)]
        w, _h = row_gds(d / f"{top}.gds", top, parts, orient)
        row_cdl(d / f"{top}.cdl", top,
                [(Path(nb_cdl), neighbour), (Path(cdl), cell), (Path(nb_cdl), neighbour)])
        ok, summary = run_lvs(d / f"{top}.gds", d / f"{top}.cdl", top, d / "lvs")
        rows[orient] = {"row": f"{neighbour} | {cell} | {neighbour}", "width_um": w,
                        "lvs_pass": ok, "lvs": summary}
    lvs_pass = all(r["lvs_pass"] for r in rows.values())
    lines = drc_report_lines(cell, gds, drc_counts)
    lines.append("LVS in row (the kit LVS purges a device-less cell; see "
                 "tuned_tally/verify/support.py):")
    for orient, r in rows.items():
        lines.append(f"  {orient:2s} {r['row']} ({r['width_um']:.2f} um): {r['lvs']}")
    summary = (f"LVS {'match' if lvs_pass else 'MISMATCH'} in rows "
               + ", ".join(f"{o} {'PASS' if r['lvs_pass'] else 'FAIL'}" for o, r in rows.items()))
    ok = not drc_counts and lvs_pass
    lines.append("VERIFY: PASS" if ok else "VERIFY: FAIL")
    (run_dir / "verify.json").write_text(json.dumps(
        {"cell": cell, "drc": drc_counts, "lvs_pass": lvs_pass, "lvs": summary, "ok": ok,
         "mode": "in_row", "neighbour": neighbour, "rows": rows}, indent=1))
    return ok, "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tuned_tally.verify.support",
                                 description=verify_in_row.__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--neighbour", required=True, help="BUILD/NAME: folder with NAME.gds/.cdl")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--drc-json", default=None,
                    help="library DRC batch (tuned-tally drc) holding this cell's verdict")
    a = ap.parse_args(argv)
    nb = Path(a.neighbour)
    try:
        ok, report = verify_in_row(a.gds, a.cdl, a.cell, nb / f"{nb.name}.gds",
                                   nb / f"{nb.name}.cdl", nb.name, a.run_dir,
                                   drc_json=a.drc_json)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2
    print(report)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
