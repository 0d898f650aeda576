"""Schematic benches of the replica bias (netlist/bias.py) with the kit models.

Per process corner (ss/tt/ff at their supply) and temperature (-40/27/125 C):
- DC: RFN, RFP, the replica's REP against VREF, and the swing VDD - V(ZN) of
  N x1 buffers (the spec's load/pair/tail; A high) biased by the replica:
  the N buffers are the RFP/RFN load, gate capacitance and leakage included
  (m=N copies of each device);
- AC: loop gain broken at the replica load's gate (1 TH / 1 TF), phase margin
  at the unity-gain frequency;
- start-up: VDD and the reference current ramp up together in 10 ns from 0;
  the time until the buffer's swing stays within 2 % of its final value;
- the replica's own supply current (VDD pin plus the reference current).

Units: SI.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from ..errors import TallyError
from ..netlist.bias import fingers, mos_devices, rppd_size, x1_fingers
from .bench import CORNERS, _f, _ngspice, _prepare

TEMPS = (-40.0, 27.0, 125.0)
SWING_TOL = 0.10        # fraction of target_swing
RAMP = 10e-9            # s, supply and reference ramp at start-up
T_STARTUP = 2e-6        # s, start-up simulation length
SETTLE = 0.02           # fraction of the final swing for "started"
N_CELLS = (1, 10, 100, 1000)


def _cell_cards(spec) -> str:
    out = []
    nf = fingers(spec)
    for name, d, g, s, b, model, w, l in mos_devices(spec):
        nets = [{"VDD": "vdd", "VSS": "0"}.get(n, n.lower()) for n in (d, g, s, b)]
        if name == "MRLOAD":
            nets[1] = "rfp_loop"          # the loop can be broken here
        out.append(_card(f"X{name}", nets, model, w, l, nf.get(name, 1)))
    w, l = rppd_size(spec)
    out.append(f"Xrref vdd vref 0 rppd w={_f(w)}u l={_f(l)}u")
    return "\n".join(out) + "\n"


def _card(name: str, nets, model: str, w: float, l: float, nf: int, n: int = 1) -> str:
    """A device of total width w as nf fingers (m = nf x n copies of w / nf)."""
    return f"{name} {' '.join(nets)} {model} w={_f(w / nf)}u l={_f(l)}u m={nf * n}"


def _buffers(spec, n: int, a: str = "vddb", an: str = "0", z: str = "z", zn: str = "zn",
             vdd: str = "vddb", tag: str = "b") -> str:
    """n x1 buffers (their layout's fingers), inputs a / an, outputs z / zn."""
    ld, pr, tl = spec.load, spec.pair, spec.tail
    f = x1_fingers(spec)
    t = f"{tag}t"
    return "\n".join([
        _card(f"X{tag}t", [t, "rfn", "0", "0"], "sg13_lv_nmos", tl.w, tl.l, f["tail"], n),
        _card(f"X{tag}a", [zn, a, t, "0"], "sg13_lv_nmos", pr.w, pr.l, f["pair"], n),
        _card(f"X{tag}an", [z, an, t, "0"], "sg13_lv_nmos", pr.w, pr.l, f["pair"], n),
        _card(f"X{tag}lzn", [zn, "rfp", vdd, vdd], "sg13_lv_pmos", ld.w, ld.l, f["load"], n),
        _card(f"X{tag}lz", [z, "rfp", vdd, vdd], "sg13_lv_pmos", ld.w, ld.l, f["load"], n)]) + "\n"


def _deck(spec, corner: str, temp: float, n: int, mode: str) -> str:
    c = CORNERS[corner]
    vdd = c.vdd
    head = (f"* replica bias bench {corner} {temp} C, {n} x1 cells, {mode}\n"
            f".lib cornerMOSlv.lib {c.lib}\n.lib cornerRES.lib res_typ\n"
            f".temp {_f(temp)}\n.options num_threads=1\n")
    if mode == "tran":
        sup = (f"Vdd vdd 0 PWL(0 0 {_f(RAMP)} {_f(vdd)})\nVddb vddb 0 PWL(0 0 {_f(RAMP)} {_f(vdd)})\n"
               f"Vir vir 0 PWL(0 0 {_f(RAMP)} {_f(vdd)})\n"
               f"Iref vir rfn PWL(0 0 {_f(RAMP)} {_f(spec.tail_current)})\n")
    else:
        sup = (f"Vdd vdd 0 {_f(vdd)}\nVddb vddb 0 {_f(vdd)}\nVir vir 0 {_f(vdd)}\n"
               f"Iref vir rfn {_f(spec.tail_current)}\n")
    if mode == "ac":
        loop = "Lbrk rfp rfp_loop 1T\nCbrk rfp_loop inj 1T\nVinj inj 0 0 ac 1\n"
        ctl = """op
print v(rfn) v(rfp) v(rep) v(vref) v(zn) v(z) i(vdd)
ac dec 20 1 10G
let tl = -v(rfp)/v(rfp_loop)
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac ugf when mag=0 fall=1
meas ac phu find ph at=ugf
meas ac dc0 find mag at=1
"""
    else:
        loop = "Vbrk rfp rfp_loop 0\n"
        ctl = (f"tran 1n {_f(T_STARTUP)}\n"
               f"wrdata startup.txt v(zn) v(rfp)\n")
    return (head + sup + _cell_cards(spec) + _buffers(spec, n) + loop
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + ctl + ".endc\n.end\n")


def _vals(log: str) -> dict:
    return {k: float(v) for k, v in
            re.findall(r"^\s*(v\(\w+\)|i\(\w+\)|ugf|phu|dc0)\s*=\s*([-+\d.eE]+)", log, re.M)}


def dc_ac(spec, corner: str, temp: float, n: int, run_dir: Path) -> dict:
    d = Path(run_dir) / f"{corner}_{int(temp)}_{n}"
    _prepare(d)
    log = _ngspice(d, _deck(spec, corner, temp, n, "ac"), "ac")
    v = _vals(log)
    need = ("v(rfp)", "v(zn)", "ugf", "phu", "i(vdd)")
    if any(k not in v for k in need):
        raise TallyError(str(d), "(ngspice)", "replica bench: missing measurement")
    vdd = CORNERS[corner].vdd
    return {"corner": corner, "temp_c": temp, "n_cells": n, "vdd": vdd,
            "rfn_v": v["v(rfn)"], "rfp_v": v["v(rfp)"], "rep_v": v["v(rep)"],
            "vref_v": v["v(vref)"], "swing_v": vdd - v["v(zn)"],
            "high_v": v["v(z)"],
            "own_current_a": -v["i(vdd)"] + spec.tail_current,
            "ugf_hz": v["ugf"], "phase_margin_deg": 180.0 + v["phu"],
            "loop_gain_db": v["dc0"]}


def startup(spec, corner: str, temp: float, run_dir: Path, n: int = 1) -> dict:
    import numpy as np
    from .bench import _read_wrdata
    d = Path(run_dir) / f"start_{corner}_{int(temp)}"
    _prepare(d)
    _ngspice(d, _deck(spec, corner, temp, n, "tran"), "tran")
    w = _read_wrdata(d / "startup.txt")
    t = w["time"]
    sw = CORNERS[corner].vdd - w["v(zn)"]
    final = sw[-1]
    bad = np.nonzero(np.abs(sw - final) > SETTLE * final)[0]
    t_on = float(t[bad[-1] + 1]) if len(bad) else 0.0
    return {"corner": corner, "temp_c": temp, "final_swing_v": float(final),
            "startup_s": t_on - RAMP, "t_end_s": float(t[-1])}


def characterize_replica(spec, run_dir: Path, n_cells=N_CELLS) -> dict:
    rows = [dc_ac(spec, c, t, 1, run_dir) for c in ("ss", "tt", "ff") for t in TEMPS]
    load = [dc_ac(spec, c, t, n, run_dir) for c, t in (("ss", 125.0), ("ff", -40.0))
            for n in n_cells if n > 1]
    starts = [startup(spec, c, t, run_dir) for c, t in (("ss", 125.0), ("tt", 27.0),
                                                         ("ff", -40.0))]
    target = spec.target_swing
    ok_n = [n for n in n_cells
            if all(abs(r["swing_v"] - target) <= SWING_TOL * target and r["phase_margin_deg"] >= 45
                   for r in rows + load if r["n_cells"] == n)]
    return {"target_swing_v": target, "corners": rows, "load": load, "startup": starts,
            "max_cells_tested_ok": max(ok_n) if ok_n else 0}


def write_datasheet(spec, res: dict, path: Path) -> Path:
    t = res["target_swing_v"]
    L = [f"# {spec.name}: replica bias (schematic, kit models)", "",
         "Reference current into RFN: "
         f"{spec.tail_current * 1e6:g} uA. Swing target {t:g} V +/- {SWING_TOL:.0%}.", "",
         "| corner | T (C) | VDD | RFN | RFP | swing (V) | err | PM (deg) | UGF (MHz) | loop gain (dB) | own I (uA) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["corners"] + res["load"]:
        L.append(f"| {r['corner']} x{r['n_cells']} | {r['temp_c']:g} | {r['vdd']:g} | {r['rfn_v']:.3f} | "
                 f"{r['rfp_v']:.3f} | {r['swing_v']:.4f} | {(r['swing_v'] / t - 1) * 100:+.1f} % | "
                 f"{r['phase_margin_deg']:.1f} | {r['ugf_hz'] / 1e6:.1f} | {r['loop_gain_db']:.1f} | "
                 f"{r['own_current_a'] * 1e6:.1f} |")
    L += ["", "Start-up (VDD and reference 0 -> on in 10 ns, one x1 cell):", ""]
    for s in res["startup"]:
        L.append(f"- {s['corner']} {s['temp_c']:g} C: swing within {SETTLE:.0%} of "
                 f"{s['final_swing_v']:.4f} V after {s['startup_s'] * 1e9:.0f} ns")
    L += ["", f"Cells per replica: swing within {SWING_TOL:.0%} and PM >= 45 deg up to "
          f"{res['max_cells_tested_ok']} x1 cells (largest tested)."]
    path.write_text("\n".join(L) + "\n")
    return path


def characterize_support(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    res = characterize_replica(spec, d / "work" / "sim")
    res["geometry"] = geom
    (d / f"{spec.name}.json").write_text(json.dumps(res, indent=1))
    md = write_datasheet(spec, res, d / f"{spec.name}.md")
    return [md, d / f"{spec.name}.json"]
