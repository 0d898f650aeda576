"""One column from its counter spec to every view, sign-off and report.

`build_counter` writes into OUT: NAME.cdl (from the counter spec), NAME.gds,
NAME.lef (CLASS BLOCK), NAME.v, NAME.signoff.txt, NAME.json and the report
NAME.md; with characterization, the kpex extraction of the whole column is
simulated at tt and ss (counter/bench.py).  The two damaged copies of the
specification (sections 10.2, 10.3) are built beside it, under
OUT/damaged/, and their verdicts go into the report.  A build is cached by
a hash of the counter spec, the package sources, the library cells it
tiles (their GDS) and the tools; views appear only when every step succeeded.
"""
from __future__ import annotations

import hashlib
import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..errors import TallyError
from ..flow import cached_build, environment_key
from ..layout.gds import save_options
from ..spec.counter_spec import CounterSpec, load_counter_spec
from ..verify import extract
from ..verify.lvs import run_lvs
from ..views.lef import write_lef
from . import plan
from .bench import check_column, check_rate
from .cdl import write_column_cdl
from .damage import cut_rfp, swap_select
from .layout import write_column_gds
from .report import write_report
from .signoff import signoff_column, signoff_text
from .verilog import write_column_verilog

PKG = Path(__file__).resolve().parents[1]
# modules that read a built column and never shape it: a change to them must
# not rebuild the column (the comparison with a kit counter, the release)
AFTER_COLUMN = {"counter/supply.py", "counter/kit.py", "release.py", "unmet.py"}
DAMAGES = ("swap_select", "cut_rfp")
# the row whose bit gets the RFP gap: one inside the column, neither end
CUT_ROW = 1


def _input_hash(spec_path: Path, spec: CounterSpec, lib: Path, characterize: bool) -> str:
    h = hashlib.sha256()
    h.update(spec_path.read_bytes())
    h.update(b"char" if characterize else b"nochar")
    h.update(environment_key().encode())
    for f in sorted(PKG.rglob("*.py")):
        if f.relative_to(PKG).as_posix() in AFTER_COLUMN:
            continue
        h.update(f.relative_to(PKG).as_posix().encode())
        h.update(f.read_bytes())
    for cell in sorted({i.cell for i in plan.instances(spec)}):
        g = lib / cell / f"{cell}.gds"
        if not g.exists():
            raise TallyError(str(g), "(gds)", f"library cell {cell} not built: build the "
                             "library first (make lib)")
        h.update(g.read_bytes())
    return h.hexdigest()[:16]


def build_counter(spec_path, out_dir, lib, characterize: bool = True,
                  force: bool = False) -> list[Path]:
    spec_path, out_dir, lib = Path(spec_path), Path(out_dir), Path(lib)
    spec = load_counter_spec(spec_path)
    key = _input_hash(spec_path, spec, lib, characterize)
    # the runs (extraction, simulation, the damaged copies) stay in OUT/work
    return cached_build(out_dir, spec.name, key, lambda tmp: _build(spec, lib, tmp, characterize),
                        force, keep=("work",))


def column_views(spec: CounterSpec, lib: Path, d: Path) -> dict:
    """CDL, GDS, LEF and Verilog of the column into folder d."""
    name = spec.name
    cdl = write_column_cdl(spec, d / f"{name}.cdl")
    col = write_column_gds(spec, lib, d / f"{name}.gds")
    lef = write_lef(d / f"{name}.gds", name, d / f"{name}.lef", site=None,
                    pin_names=plan.COLUMN_PINS, block=True)
    v = write_column_verilog(spec, d / f"{name}.v")
    geom = {"width_um": col.width, "height_um": col.height,
            "area_um2": round(col.width * col.height, 2), "rows": len(col.rows),
            "bit_x_um": col.bit_x, "strap_x_um": col.strap_x,
            "route_um": {n: round(_route_length(col, t), 2)
                         for n, (t, _p) in sorted(col.routed.items())}}
    return {"cdl": cdl, "gds": d / f"{name}.gds", "lef": lef, "v": v, "geometry": geom,
            "layout": col}


def _route_length(col, tree) -> float:
    """Metal4 + Metal5 length of a routed net (grid steps)."""
    from .route import M4, M5
    pts = set(tree)
    total = 0.0
    xs, ys = col.grid.xs, col.grid.ys
    for layer, i, j in pts:
        if layer == M5 and (M5, i + 1, j) in pts:
            total += xs[i + 1] - xs[i]
        if layer == M4 and (M4, i, j + 1) in pts:
            total += ys[j + 1] - ys[j]
    return total


def _build(spec: CounterSpec, lib: Path, d: Path, characterize: bool) -> list[Path]:
    name = spec.name
    work = d / "work"
    views = column_views(spec, lib, d)
    rows = views["geometry"]["rows"]
    jobs = {"column": lambda: _signed_and_simulated(spec, views["gds"], views["cdl"], rows,
                                                     work / "column", characterize)}
    if characterize:
        jobs["swap_select"] = lambda: _swap_select(spec, lib, work / "swap_select")
        jobs["cut_rfp"] = lambda: _cut_rfp(spec, views["gds"], views["cdl"], rows,
                                           work / "cut_rfp")
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    main = res["column"]
    signoff = d / f"{name}.signoff.txt"
    signoff.write_text(signoff_text(main["signoff"]))
    data = {"spec": {"bits": spec.bits, "kind": spec.kind, "mode": spec.mode,
                     "drive": spec.drive, "bias": spec.bias,
                     "spread_bound_s": dict(spec.spread_bound)},
            "geometry": views["geometry"], "signoff": main["signoff"],
            "simulation": main.get("simulation"),
            "count_rate": main.get("count_rate"),
            "damaged": {k: res[k] for k in DAMAGES if k in res}}
    js = d / f"{name}.json"
    js.write_text(json.dumps(data, indent=1, default=str))
    md = write_report(spec, data, d / f"{name}.md")
    return [views["cdl"], views["gds"], views["lef"], views["v"], signoff, js, md]


def _signed_and_simulated(spec, gds, cdl, rows, run_dir, characterize) -> dict:
    out = {"signoff": signoff_column(gds, cdl, spec.name, rows, run_dir / "signoff")}
    if characterize:
        if not out["signoff"]["ok"]:
            raise TallyError(str(gds), spec.name, "column fails sign-off: "
                             f"DRC {out['signoff']['drc']}, {out['signoff']['lvs']}, "
                             f"bias gaps {out['signoff']['bias_track_gaps']}")
        out["simulation"] = _simulate(spec, gds, cdl, run_dir)
        out["count_rate"] = check_rate(spec, out["simulation"]["ss"]["netlist"], spec.name,
                                       run_dir / "sim", "ss")
    return out


def _simulate(spec, gds, cdl, run_dir) -> dict:
    flat = flat_copy(gds, spec.name, run_dir / f"{spec.name}_flat.gds")
    pex = extract(flat, cdl, spec.name, run_dir / "pex")
    return check_column(spec, pex, spec.name, run_dir / "sim")


def flat_copy(gds, cell: str, out) -> Path:
    """The column flattened, for extraction: kpex extracts a hierarchical
    layout's devices per cell but writes the capacitances between the cells'
    inner nets and the routing above them at the top, on nets the top does
    not have.  Only the column's own labels are kept (every bit carries the
    same inner names)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    for c in ly.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            texts = [sh for sh in shapes.each() if sh.is_text()]
            for sh in texts:
                shapes.erase(sh)
    top.flatten(-1, True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), save_options())
    return out


def _swap_select(spec: CounterSpec, lib: Path, run_dir: Path) -> dict:
    """The column built from a bit cell with S and SN exchanged: the bit's own
    LVS, the column's sign-off, and the extracted column's count/shift run
    beside the reference model of a good and of a swapped column."""
    run_dir.mkdir(parents=True, exist_ok=True)
    dlib = run_dir / "lib"
    for inst in plan.instances(spec):
        src = lib / inst.cell
        dst = dlib / inst.cell
        if dst.exists():
            continue
        dst.mkdir(parents=True)
        for f in src.glob(f"{inst.cell}.*"):
            if f.suffix in (".gds", ".cdl"):
                shutil.copyfile(f, dst / f.name)
    bit = spec.bit_cell
    moved = swap_select(lib / bit / f"{bit}.gds", bit, dlib / bit / f"{bit}.gds")
    cell_lvs, cell_lvs_text = run_lvs(dlib / bit / f"{bit}.gds", lib / bit / f"{bit}.cdl", bit,
                                      run_dir / "cell_lvs")
    views = column_views(spec, dlib, run_dir)
    rows = views["geometry"]["rows"]
    sign = signoff_column(views["gds"], views["cdl"], spec.name, rows, run_dir / "signoff")
    sim = _simulate(spec, views["gds"], views["cdl"], run_dir)
    return {"what": "S and SN exchanged inside the bit cell (pins moved onto each other's "
                    "wire by script)", "shapes_moved": moved,
            "cell_lvs_pass": cell_lvs, "cell_lvs": cell_lvs_text, "signoff": sign,
            "states": {c: r["states"] for c, r in sim.items()},
            # CK pulses with S = 0 (a good column counts) and with S = 1 (it holds)
            "count_phase": {c: r["count_phase"] for c, r in sim.items()},
            "final_phase": {c: r["final_phase"] for c, r in sim.items()}}


def _cut_rfp(spec: CounterSpec, gds: Path, cdl: Path, rows: int, run_dir: Path) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{spec.name}.gds"
    gap = cut_rfp(gds, spec.name, spec.bit_cell, str(CUT_ROW), out)
    sign = signoff_column(out, cdl, spec.name, rows, run_dir / "signoff")
    return {"what": f"RFP Metal2 track cut in the bit of row {CUT_ROW} only "
                    f"(gap x {gap[0]}..{gap[1]} um in the cell)", "gap_um": gap,
            "signoff": sign}
