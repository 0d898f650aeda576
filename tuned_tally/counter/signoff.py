"""Sign-off of a column: kit DRC (no density), kit LVS against the column's
CDL, and the bias-track continuity of every row.

Why the continuity check: a row's RFN and RFP are Metal2 tracks that run
through every cell of the row.  Fed from one end (as this column feeds
them, from the straps at the left), a gap in a track leaves the cells to
its right without bias and LVS sees a separate net; fed from both ends,
the gap would change nothing LVS can see, yet the far cells would hang
on one thin track from the other side, with twice the IR drop and no
redundancy.  So the check is geometric: every row's RFN and RFP track is
one piece of Metal2 from the column's left edge to its right edge,
whatever feeds it.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db

from ..canvas.canvas import canvas
from ..layout.gds import boundary_box
from .access import METAL


def bias_track_gaps(gds, cell: str, rows: int) -> list[dict]:
    """[{row, net, covered}] for every row whose RFN or RFP Metal2 track is not
    one piece from the left edge to the right edge of `cell`."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    d = ly.dbu
    li = ly.find_layer(*METAL[2])
    m2 = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    cv = canvas()
    b = boundary_box(ly, top)
    if b is not None:
        x0, x1 = round(b.left / d), round(b.right / d)
    else:
        x0, x1 = round(top.dbbox().left / d), round(top.dbbox().right / d)
    out = []
    half = round(cv.m2_track_w / 2 / d)
    for r in range(rows):
        for net, yl in (("RFN", cv.y_rfn), ("RFP", cv.y_rfp)):
            y = (r + 1) * cv.height - yl if r % 2 else r * cv.height + yl
            yc = round(y / d)
            band = db.Region(db.Box(x0, yc - half, x1, yc + half))
            got = (m2 & band).merged()
            pieces = [p.bbox() for p in got.each()]
            whole = (len(pieces) == 1 and pieces[0].left <= x0 and pieces[0].right >= x1)
            if not whole:
                out.append({"row": r, "net": net,
                            "covered": [(round(p.left * d, 3), round(p.right * d, 3))
                                        for p in sorted(pieces, key=lambda b: b.left)]})
    return out


def signoff_column(gds, cdl, cell: str, rows: int, run_dir) -> dict:
    """Kit DRC (no density), kit LVS (deep) and the bias-track check; the
    verdict and figures as a dict (also written to run_dir/signoff.json)."""
    from ..verify.drc import run_drc
    from ..verify.lvs import run_lvs
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    drc = run_drc(gds, cell, run_dir / "drc")
    lvs_pass, lvs = run_lvs(gds, cdl, cell, run_dir / "lvs")
    gaps = bias_track_gaps(gds, cell, rows)
    res = {"cell": cell, "drc": drc, "lvs_pass": lvs_pass, "lvs": lvs,
           "bias_track_gaps": gaps,
           "ok": not drc and lvs_pass and not gaps}
    (run_dir / "signoff.json").write_text(json.dumps(res, indent=1))
    return res


def signoff_text(res: dict) -> str:
    lines = [f"column {res['cell']}"]
    if res["drc"]:
        lines.append(f"DRC: {sum(res['drc'].values())} violation(s) in {len(res['drc'])} rule(s)")
        lines += [f"  {k:24s} {v}" for k, v in res["drc"].items()]
    else:
        lines.append("DRC: clean (kit deck, --no_density)")
    lines.append(res["lvs"])
    if res["bias_track_gaps"]:
        lines.append(f"bias tracks: {len(res['bias_track_gaps'])} broken")
        lines += [f"  row {g['row']} {g['net']}: Metal2 covers {g['covered']}"
                  for g in res["bias_track_gaps"]]
    else:
        lines.append("bias tracks: every row's RFN and RFP one piece edge to edge")
    lines.append("VERIFY: PASS" if res["ok"] else "VERIFY: FAIL")
    return "\n".join(lines) + "\n"
