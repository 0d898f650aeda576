"""Block check: do the MCML cells route in a real block?

`route_block(build_dir, out_dir)` writes a small top (four buffers chained
x1 -> x2 -> x4 -> x1, shared RFN/RFP bias, plus one kit sg13g2_inv_1 abutted
in the same row), floorplans it on the kit's CoreSite rows with OpenROAD,
places the cells FIRM by hand, places the top pins, routes every signal net
(global + detailed), writes DEF, streams GDS with klayout.db (cells' GDS
and the kit stdcell GDS merged in), and runs the kit DRC (density off) and
the kit LVS of the whole block against a CDL written here.

Cell abstracts: the router reads run-time copies of the cells' LEFs
declared CLASS CORE (router_lef).  With the LEFs as built (CLASS BLOCK)
OpenROAD's pin access leaves 10 spacing violations (DRT-6000).

Power: VDD/VSS are tied with `global_connect`; the rails join by abutment
(every cell in the row is abutted), so no power grid is built.  VDD/VSS are
named for LVS by Metal1 labels put on the rails at the top level.

Nothing from the kit or ORFS is copied into the repository: paths come from
$PDK_ROOT and $FLOW_HOME and run-time copies go under `out_dir`.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..errors import TallyError
from .drc import pdk_dir, run_drc
from .lvs import run_lvs

TOP = "tt_block"
SITE_W = 0.48
ROW_H = 3.78
# the chain, left to right, abutted in one row: (instance, cell)
CHAIN = [("u0", "mcml_buf_x1"), ("u1", "mcml_buf_x2"),
         ("u2", "mcml_buf_x4"), ("u3", "mcml_buf_x1")]
KIT_INV = ("k0", "sg13g2_inv_1")
ROW_X0 = 16 * SITE_W          # first cell's x (um)
CORE_MARGIN_SITES = 6         # sites between core edge and the first cell
DIE_MARGIN_ROWS = 2           # empty rows' height of die above the one core row


def flow_platform() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise TallyError("environment", "FLOW_HOME", "not set; point it at OpenROAD-flow-scripts/flow")
    p = Path(home) / "platforms" / "ihp-sg13g2"
    if not p.is_dir():
        raise TallyError("environment", "FLOW_HOME", f"{p} does not exist")
    return p


def _kit() -> dict[str, Path]:
    ref = pdk_dir() / "libs.ref" / "sg13g2_stdcell"
    plat = flow_platform()
    k = {
        "tech_lef": ref / "lef" / "sg13g2_tech.lef",
        "std_lef": ref / "lef" / "sg13g2_stdcell.lef",
        "std_gds": ref / "gds" / "sg13g2_stdcell.gds",
        "std_cdl": ref / "cdl" / "sg13g2_stdcell.cdl",
        "std_lib": ref / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "tracks": plat / "make_tracks.tcl",
        "map": plat / "sg13g2.map",
    }
    for name, p in k.items():
        if not p.exists():
            raise TallyError(str(p), name, "kit/platform file missing")
    return k


def _cells(build_dir: Path) -> dict[str, dict[str, Path]]:
    out = {}
    for _, cell in CHAIN:
        d = Path(build_dir) / cell
        views = {ext: d / f"{cell}.{ext}" for ext in ("lef", "gds", "cdl", "lib")}
        for ext, p in views.items():
            if not p.exists():
                raise TallyError(str(p), ext, "cell view missing: run `make lib` first")
        out[cell] = views
    return out


def _lef_width(lef: Path, macro: str) -> float:
    text = lef.read_text()
    m = re.search(rf"MACRO\s+{re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise TallyError(str(lef), macro, "no SIZE for macro")
    return float(m.group(1))


def _placement(cells, kit, with_kit_cell: bool):
    """[(inst, cell, x)] abutted left to right, and the row's right edge."""
    x = ROW_X0
    out = []
    for inst, cell in CHAIN:
        out.append((inst, cell, x))
        x = round(x + _lef_width(cells[cell]["lef"], cell), 3)
    if with_kit_cell:
        out.append((KIT_INV[0], KIT_INV[1], x))
        x = round(x + _lef_width(kit["std_lef"], KIT_INV[1]), 3)
    return out, x


# ---------------------------------------------------------------- pin LEF
def router_lef(lef: Path, out: Path) -> None:
    """Write the router's copy of `lef`: CLASS BLOCK becomes CLASS CORE.

    The cells' LEFs already carry each pin's Via1-connected metal and the
    Via1 cuts as OBS (views/lef.py).  What is left is OpenROAD's pin access
    on a BLOCK macro pin of several polygons (DRT-6000 "Macro pin has more
    than 1 polygon"): 10 violations as BLOCK, clean as CORE.  The shipped
    LEF keeps BLOCK (the issue's view, and pdngen connects only blocks).
    """
    text = lef.read_text()
    out.write_text(re.sub(r"CLASS\s+BLOCK\s*;", "CLASS CORE ;", text, count=1))


# ---------------------------------------------------------------- netlists
def _nets():
    """Per chain instance: (A, AN, Z, ZN) net names."""
    conns = []
    a, an = "a", "an"
    for i in range(len(CHAIN)):
        last = i == len(CHAIN) - 1
        z, zn = ("z", "zn") if last else (f"n{i}", f"n{i}_n")
        conns.append((a, an, z, zn))
        a, an = z, zn
    return conns


def write_verilog(path: Path, with_kit_cell: bool) -> None:
    ports = ["a", "an", "z", "zn", "rfn", "rfp"] + (["inv_a", "inv_y"] if with_kit_cell else [])
    lines = ["// written by tuned_tally.verify.block: MCML buffer chain for a routing check",
             "// VDD/VSS are tied by global_connect in OpenROAD (rails join by abutment)",
             f"module {TOP} ({', '.join(ports)});",
             "  input a, an, rfn, rfp;", "  output z, zn;"]
    if with_kit_cell:
        lines += ["  input inv_a;", "  output inv_y;"]
    wires = [n for c in _nets()[:-1] for n in c[2:]]
    lines.append(f"  wire {', '.join(wires)};")
    for (inst, cell), (a, an, z, zn) in zip(CHAIN, _nets()):
        lines.append(f"  {cell} {inst} (.A({a}), .AN({an}), .Z({z}), .ZN({zn}), "
                     f".RFN(rfn), .RFP(rfp));")
    if with_kit_cell:
        lines.append(f"  {KIT_INV[1]} {KIT_INV[0]} (.A(inv_a), .Y(inv_y));")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def _subckt_text(cdl: Path, name: str) -> str:
    text = cdl.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS[^\n]*\n", text, re.S | re.M | re.I)
    if not m:
        raise TallyError(str(cdl), name, "subckt not found")
    return m.group(0)


def write_cdl(path: Path, cells, kit, with_kit_cell: bool) -> None:
    ports = ["a", "an", "z", "zn", "rfn", "rfp"] + (["inv_a", "inv_y"] if with_kit_cell else [])
    ports += ["VDD", "VSS"]
    parts = [f"* {TOP}: block LVS netlist written by tuned_tally.verify.block"]
    for cell in dict.fromkeys(c for _, c in CHAIN):
        parts.append(_subckt_text(cells[cell]["cdl"], cell))
    if with_kit_cell:
        # run-time copy of the one kit subckt used (from $PDK_ROOT)
        parts.append(_subckt_text(kit["std_cdl"], KIT_INV[1]))
    body = [f".SUBCKT {TOP} {' '.join(ports)}"]
    for (inst, cell), (a, an, z, zn) in zip(CHAIN, _nets()):
        body.append(f"X{inst} {a} {an} {z} {zn} rfn rfp VDD VSS {cell}")
    if with_kit_cell:
        # kit CDL pin order: Y A VDD VSS
        body.append(f"X{KIT_INV[0]} inv_y inv_a VDD VSS {KIT_INV[1]}")
    body.append(f".ENDS {TOP}")
    parts.append("\n".join(body) + "\n")
    path.write_text("\n".join(parts))


# ---------------------------------------------------------------- OpenROAD
def write_tcl(path: Path, out_dir: Path, lefs_ours: list[Path], cells, kit, placement,
              row_x1: float, row_y: float, with_kit_cell: bool,
              droute_end_iter: int | None = None) -> None:
    core_x0 = ROW_X0 - CORE_MARGIN_SITES * SITE_W
    core_x1 = row_x1 + CORE_MARGIN_SITES * SITE_W
    die_x1 = core_x1 + core_x0  # same margin both sides
    core_y0, core_y1 = row_y, row_y + ROW_H
    die_y1 = core_y1 + DIE_MARGIN_ROWS * ROW_H
    libs = [kit["std_lib"]] if with_kit_cell else []
    libs += [cells[c]["lib"] for c in dict.fromkeys(c for _, c in CHAIN)]
    lefs = [kit["tech_lef"], kit["std_lef"]] + list(lefs_ours)
    L = ["# written by tuned_tally.verify.block", "set_thread_count 2"]
    L += [f"read_lef {p}" for p in lefs]
    L += [f"read_liberty {p}" for p in libs]
    L += [f"read_verilog {out_dir / (TOP + '.v')}", f"link_design {TOP}",
          f"initialize_floorplan -site CoreSite -die_area {{0 0 {die_x1:.3f} {die_y1:.3f}}} "
          f"-core_area {{{core_x0:.3f} {core_y0:.3f} {core_x1:.3f} {core_y1:.3f}}}",
          f"source {kit['tracks']}",
          # power: tie by name; the abutted rails carry it along the row
          "add_global_connection -net VDD -pin_pattern {^VDD$} -power",
          "add_global_connection -net VSS -pin_pattern {^VSS$} -ground",
          "global_connect"]
    for inst, cell, x in placement:
        L.append(f"place_inst -name {inst} -origin {{{x:.3f} {row_y:.3f}}} "
                 f"-orientation R0 -status FIRM")
    # nothing random below: the cells are placed by hand (no global_placement),
    # place_pins assigns by matching (its -random/-random_seed are obsolete in
    # this OpenROAD), global_route perturbs only after set_global_routing_random
    # (not called), detailed_route's -or_seed stays at its default (-1, no
    # seeded reordering); detailed_route stops after a count of iterations
    L += ["place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -corner_avoidance 2",
          "set_global_routing_layer_adjustment Metal2-Metal5 0.05"]
    L += ["set_routing_layers -signal Metal2-Metal5",
          "global_route -verbose",
          "detailed_route " + (f"-droute_end_iter {droute_end_iter} " if droute_end_iter else "") +
          f"-output_drc {out_dir / 'drt_violations.rpt'} -verbose 1",
          # figures read back by Python
          "set block [ord::get_db_block]",
          "set nsig 0; set nunrouted {}",
          "foreach net [$block getNets] {",
          "  if {[$net getSigType] ne \"SIGNAL\"} continue",
          "  set np [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]",
          "  if {$np < 2} continue",
          "  incr nsig",
          "  if {[$net getWire] eq \"NULL\"} { lappend nunrouted [$net getName] }",
          "}",
          "puts \"TT_NETS $nsig\"",
          "puts \"TT_UNROUTED [llength $nunrouted] $nunrouted\"",
          f"write_def {out_dir / (TOP + '.def')}",
          f"write_verilog {out_dir / (TOP + '_routed.v')}"]
    path.write_text("\n".join(L) + "\n")


def _run_openroad(tcl: Path, out_dir: Path) -> str:
    exe = shutil.which("openroad")
    if not exe:
        raise TallyError("PATH", "openroad", "OpenROAD not found")
    log_path = out_dir / "openroad.log"
    # no time limit: detailed_route stops after a count of iterations (its
    # default, or droute_end_iter)
    with log_path.open("w") as fh:
        proc = subprocess.run([exe, "-no_init", "-exit", str(tcl)], cwd=out_dir,
                              stdout=fh, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if proc.returncode != 0 or "TT_NETS" not in log:
        tail = " | ".join(log.strip().splitlines()[-4:])
        raise TallyError(str(out_dir / "openroad.log"), "(openroad)",
                         f"exit {proc.returncode}: {tail}")
    return log


def _parse_log(log: str) -> dict:
    fig: dict = {}
    viol = re.findall(r"Number of violations\s*=\s*(\d+)", log)
    if not viol:
        raise TallyError("openroad.log", "detailed_route", "no violation count in log")
    fig["router_violations"] = int(viol[-1])
    # the last "Total wire length" in the log is the detailed router's final one
    wl = re.findall(r"Total wire length\s*=\s*([\d.]+)\s*um", log)
    fig["wire_length_um"] = float(wl[-1]) if wl else None
    vias = re.findall(r"Total number of vias\s*=\s*(\d+)", log)
    fig["vias"] = int(vias[-1]) if vias else None
    m = re.search(r"^TT_NETS (\d+)", log, re.M)
    fig["signal_nets"] = int(m.group(1))
    m = re.search(r"^TT_UNROUTED (\d+)\s*(.*)$", log, re.M)
    fig["unrouted_nets"] = int(m.group(1))
    fig["unrouted"] = m.group(2).split()
    return fig


# ---------------------------------------------------------------- GDS
def stream_gds(def_path: Path, gds_out: Path, lefs_ours: list[Path], cells, kit, placement,
               row_y: float) -> None:
    """DEF -> GDS with klayout.db; LEF macros replaced by their real GDS."""
    import klayout.db as kdb
    from ..layout.gds import save_options
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(kit["map"])
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(kit["tech_lef"]), str(kit["std_lef"])] + \
        [str(p) for p in lefs_ours]
    cfg.dbu = 0.001
    ly = kdb.Layout()
    ly.read(str(def_path), opt)
    top = ly.cell(TOP)
    if top is None:
        raise TallyError(str(def_path), TOP, "top cell not in DEF")
    # drop the abstract (LEF) contents of every macro; keep vias
    used = {cell for _, cell, _ in placement}
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA"):
            c.clear()
    for cell in dict.fromkeys(c for _, c in CHAIN):
        ly.read(str(cells[cell]["gds"]))
    if any(c.startswith("sg13g2_") for c in used):
        ly.read(str(kit["std_gds"]))
    out = kdb.Layout()
    out.dbu = ly.dbu
    new_top = out.create_cell(TOP)
    new_top.copy_tree(top)
    empty = [c.name for c in out.each_cell() if c.is_empty() and c.name in used]
    if empty:
        raise TallyError(str(def_path), "(gds)", f"no GDS for {empty}")
    # supply labels for LVS on the abutted rails (Metal1 text, 8/25)
    x_mid = placement[0][2] + 1.0
    lbl = out.layer(8, 25)
    new_top.shapes(lbl).insert(kdb.DText("VSS", kdb.DTrans(x_mid, row_y)))
    new_top.shapes(lbl).insert(kdb.DText("VDD", kdb.DTrans(x_mid, row_y + ROW_H)))
    out.write(str(gds_out), save_options())


# ---------------------------------------------------------------- driver
def route_block(build_dir: Path, out_dir: Path, with_kit_cell: bool = True,
                lef_pins: str = "router", row: int = 2, signoff: bool = True,
                droute_end_iter: int | None = None) -> dict:
    """Route the buffer chain block; return its figures.

    lef_pins: "as_built" reads the cells' LEFs as `make lib` wrote them
    (10 router violations; as CLASS CORE OpenROAD reports "No access point"
    for Z, DRT-0073);  "router" (default)
    reads run-time copies under out_dir/lef corrected from the cells' GDS
    (see router_lef: CLASS CORE).  The GDS is the cells' own either way; DRC and LVS check
    the real layout.
    row: the row index (from the die's bottom edge, default 2) the cells sit in; the
    row height 3.78 is not a multiple of the 0.48 Metal1 track pitch, so the
    row index sets where the tracks cross the cells.

    Keys: router_violations, wire_length_um, vias, signal_nets,
    unrouted_nets, unrouted, lef_pins, row_y, placement,
    drc (rule -> count, density off), lvs_pass, lvs,
    seconds_{route,gds,drc,lvs}, files.
    """
    if lef_pins not in ("as_built", "router"):
        raise TallyError("route_block", "lef_pins", f"{lef_pins!r}: use as_built or router")
    build_dir, out_dir = Path(build_dir).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    kit = _kit()
    cells = _cells(build_dir)
    placement, row_x1 = _placement(cells, kit, with_kit_cell)
    row_y = round(row * ROW_H, 3)
    fig: dict = {"lef_pins": lef_pins, "row_y": row_y, "with_kit_cell": with_kit_cell}

    lefs_ours = []
    for cell in dict.fromkeys(c for _, c in CHAIN):
        if lef_pins == "router":
            (out_dir / "lef").mkdir(exist_ok=True)
            dst = out_dir / "lef" / f"{cell}.lef"
            router_lef(cells[cell]["lef"], dst)
            lefs_ours.append(dst)
        else:
            lefs_ours.append(cells[cell]["lef"])

    write_verilog(out_dir / f"{TOP}.v", with_kit_cell)
    write_cdl(out_dir / f"{TOP}.cdl", cells, kit, with_kit_cell)
    tcl = out_dir / "route.tcl"
    write_tcl(tcl, out_dir, lefs_ours, cells, kit, placement, row_x1, row_y, with_kit_cell,
              droute_end_iter)
    for old in ("drt_violations.rpt", f"{TOP}.def", f"{TOP}.gds"):
        (out_dir / old).unlink(missing_ok=True)

    t0 = time.monotonic()
    log = _run_openroad(tcl, out_dir)
    fig.update(_parse_log(log))
    fig["seconds_route"] = round(time.monotonic() - t0, 1)

    t0 = time.monotonic()
    gds = out_dir / f"{TOP}.gds"
    stream_gds(out_dir / f"{TOP}.def", gds, lefs_ours, cells, kit, placement, row_y)
    fig["seconds_gds"] = round(time.monotonic() - t0, 1)
    fig["files"] = {"def": str(out_dir / f"{TOP}.def"), "gds": str(gds),
                    "cdl": str(out_dir / f"{TOP}.cdl"), "log": str(out_dir / "openroad.log"),
                    "violations": str(out_dir / "drt_violations.rpt")}
    fig["placement"] = [(i, c, x, row_y) for i, c, x in placement]
    if signoff:
        t0 = time.monotonic()
        fig["drc"] = run_drc(gds, TOP, out_dir / "drc")
        fig["seconds_drc"] = round(time.monotonic() - t0, 1)
        t0 = time.monotonic()
        fig["lvs_pass"], fig["lvs"] = run_lvs(gds, out_dir / f"{TOP}.cdl", TOP, out_dir / "lvs")
        fig["seconds_lvs"] = round(time.monotonic() - t0, 1)
    (out_dir / "block.json").write_text(json.dumps(fig, indent=1))
    return fig
