"""Benches of the replica bias (netlist/bias.py), schematic and extracted, with the kit models.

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

The same benches run on the schematic replica (netlist/bias.py cards) and on
the kpex-extracted layout (characterize_support): the extracted subckt is
copied with the gates of the replica's x1 load (PMOS, gate RFP, L of the
load, drain not VDD: not the MOS capacitor) moved to an extra port RFP_LOOP,
so the AC loop is broken at the same place as in the schematic.  The buffers
biased by it are the schematic x1 buffer in both cases.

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


class ExtractedReplica:
    """The extracted replica as an ngspice subckt with the loop-break port."""
    SUBCKT = "rep_pex"

    def __init__(self, spec, pex: Path, cell: str, out: Path):
        from .bench import subckt_info, to_ngspice
        text = to_ngspice(Path(pex).read_text())
        ports, devs = subckt_info(text, cell)
        up = {p.upper() for p in ports}
        if not set(PINS_R) <= up or len(up) != len(ports):
            raise TallyError(str(pex), cell, f"extracted ports {' '.join(ports)} are not {' '.join(PINS_R)}")
        low = {p.lower(): p.upper() for p in ports}

        def net(n):
            return low.get(n.lower(), n)

        l_load = spec.load.l * 1e-6
        from .bench import card_param
        loads = [d for d in devs if d.model == "sg13_lv_pmos" and net(d.g) == "RFP"
                 and net(d.d) != net(d.s) and abs(card_param(d, "l", 0) - l_load) < 1e-9]
        reps = {net(n) for d in loads for n in (d.d, d.s)} - {"VDD"}
        if not loads or len(reps) != 1:
            raise TallyError(str(pex), cell, "replica load (PMOS on RFP at the load's L) not found")
        self.rep_node = reps.pop()
        self.n_loads = len(loads)
        names = {d.name.lower() for d in loads}
        out_lines, inside = [], False
        for line in text.splitlines():
            tok = line.split()
            if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
                inside = True
                line = f".subckt {self.SUBCKT} {' '.join(tok[2:])} RFP_LOOP"
            elif tok and tok[0].lower() == ".ends":
                inside = False
            elif inside and tok and tok[0].lower() in names:
                tok[2] = "RFP_LOOP"             # X d g s b model ...
                line = " ".join(tok)
            out_lines.append(line)
        if sum(1 for ln in out_lines if " RFP_LOOP " in ln + " ") - 1 != len(loads):
            raise TallyError(str(pex), cell, "could not move the replica load gates to RFP_LOOP")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(out_lines) + "\n")
        self.path = out.resolve()
        self.ports = [p.upper() for p in ports]
        rr = [ln.split() for ln in out_lines if ln.split() and ln.split()[0].lower().startswith("x")
              and "rppd" in [t.lower() for t in ln.split()]]
        vref = {low.get(t.lower(), t) for r in rr for t in r[1:3]} - {"VDD", "VSS"}
        self.vref_node = vref.pop() if len(vref) == 1 else None

    def cards(self) -> str:
        conn = {"RFP": "rfp", "RFN": "rfn", "VDD": "vdd", "VSS": "0"}
        return (f".include {self.path}\n"
                f"Xrep {' '.join(conn[p] for p in self.ports)} rfp_loop {self.SUBCKT}\n")

    def probes(self) -> str:
        out = f" v(xrep.{self.rep_node.lower()})"
        if self.vref_node:
            out += f" v(xrep.{self.vref_node.lower()})"
        return out


PINS_R = ("RFN", "RFP", "VDD", "VSS")


def _deck(spec, corner: str, temp: float, n: int, mode: str, rep=None) -> str:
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
        probes = " v(rep) v(vref)" if rep is None else rep.probes()
        ctl = f"""op
print v(rfn) v(rfp){probes} v(zn) v(z) i(vdd)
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
    cell = _cell_cards(spec) if rep is None else rep.cards()
    return (head + sup + cell + _buffers(spec, n) + loop
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + ctl + ".endc\n.end\n")


def _vals(log: str) -> dict:
    return {k: float(v) for k, v in
            re.findall(r"^\s*(v\([\w.]+\)|i\(\w+\)|ugf|phu|dc0)\s*=\s*([-+\d.eE]+)", log, re.M)}


def dc_ac(spec, corner: str, temp: float, n: int, run_dir: Path, rep=None) -> dict:
    d = Path(run_dir) / f"{corner}_{int(temp)}_{n}"
    _prepare(d)
    log = _ngspice(d, _deck(spec, corner, temp, n, "ac", rep), "ac")
    v = _vals(log)
    if rep is not None:
        v["v(rep)"] = v.get(f"v(xrep.{rep.rep_node.lower()})", float("nan"))
        v["v(vref)"] = (v.get(f"v(xrep.{rep.vref_node.lower()})", float("nan"))
                        if rep.vref_node else float("nan"))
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


def startup(spec, corner: str, temp: float, run_dir: Path, n: int = 1, rep=None) -> dict:
    import numpy as np
    from .bench import _read_wrdata
    d = Path(run_dir) / f"start_{corner}_{int(temp)}"
    _prepare(d)
    _ngspice(d, _deck(spec, corner, temp, n, "tran", rep), "tran")
    w = _read_wrdata(d / "startup.txt")
    t = w["time"]
    sw = CORNERS[corner].vdd - w["v(zn)"]
    final = sw[-1]
    bad = np.nonzero(np.abs(sw - final) > SETTLE * final)[0]
    t_on = float(t[bad[-1] + 1]) if len(bad) else 0.0
    return {"corner": corner, "temp_c": temp, "final_swing_v": float(final),
            "startup_s": t_on - RAMP, "t_end_s": float(t[-1])}


def characterize_replica(spec, run_dir: Path, n_cells=N_CELLS, rep=None) -> dict:
    rows = [dc_ac(spec, c, t, 1, run_dir, rep) for c in ("ss", "tt", "ff") for t in TEMPS]
    load = [dc_ac(spec, c, t, n, run_dir, rep) for c, t in (("ss", 125.0), ("ff", -40.0))
            for n in n_cells if n > 1]
    starts = [startup(spec, c, t, run_dir, rep=rep) for c, t in (("ss", 125.0), ("tt", 27.0),
                                                                 ("ff", -40.0))]
    target = spec.target_swing
    ok_n = [n for n in n_cells
            if all(abs(r["swing_v"] - target) <= SWING_TOL * target and r["phase_margin_deg"] >= 45
                   for r in rows + load if r["n_cells"] == n)]
    return {"target_swing_v": target, "corners": rows, "load": load, "startup": starts,
            "max_cells_tested_ok": max(ok_n) if ok_n else 0}


CAP_F = 10e6            # Hz, pin-capacitance frequency
LIB_CORNERS = ("tt", "ss", "ff")


def pin_caps(spec, rep: ExtractedReplica, corner: str, temp: float, op: dict, run_dir: Path) -> dict:
    """Capacitance of RFN and RFP of the extracted replica alone (no buffers):
    each pin forced at its operating voltage by a source carrying AC 1 V, the
    other held at its own, the loop opened at the replica load's gate (held at
    the operating RFP: the OTA's feedback would otherwise add its own
    reactance to RFP); C = Im(Y) / (2 pi f) at CAP_F."""
    c = CORNERS[corner]
    out = {}
    for pin in ("RFN", "RFP"):
        d = Path(run_dir) / f"cap_{corner}_{pin.lower()}"
        _prepare(d)
        ac = {"RFN": " ac 0", "RFP": " ac 0"}
        ac[pin] = " ac 1"
        deck = (f"* replica pin capacitance {pin} {corner}\n"
                f".lib cornerMOSlv.lib {c.lib}\n.lib cornerRES.lib res_typ\n"
                f".temp {_f(temp)}\n.options num_threads=1\n"
                f"Vdd vdd 0 {_f(c.vdd)}\n"
                f"Vrfn rfn 0 dc {_f(op['rfn_v'])}{ac['RFN']}\n"
                f"Vrfp rfp 0 dc {_f(op['rfp_v'])}{ac['RFP']}\n"
                f"Vloop rfp_loop 0 dc {_f(op['rfp_v'])}\n" + rep.cards() +
                f".control\nac lin 1 {_f(CAP_F)} {_f(CAP_F)}\n"
                f"let cp = -imag(i(v{pin.lower()}))/(2*pi*{_f(CAP_F)})\n"
                "print cp\n.endc\n.end\n")
        log = _ngspice(d, deck, "cap")
        m = re.search(r"^\s*cp\s*=\s*([-+\d.eE]+)", log, re.M)
        if not m:
            raise TallyError(str(d), "(ngspice)", f"replica pin capacitance {pin}: no result")
        out[pin] = float(m.group(1))
    return out


def liberty_text(spec, corner: str, area: float, caps: dict, own_current: float) -> str:
    """Pins-only Liberty: area, RFN (input: the reference current flows in),
    RFP (output: driven by the OTA), VDD/VSS as pg pins; no timing."""
    from ..views.liberty import _temp_name, _volts_name
    c = CORNERS[corner]
    lib = f"tuned_tally_{corner}_{_volts_name(c.vdd)}_{_temp_name(c.temp)}"
    n = lambda v: f"{v:.6g}"   # noqa: E731
    L = [f"library ({lib}) {{",
         f'  comment : "tuned_tally MCML replica bias, corner {corner}: pins only";',
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1,pf);",
         "  nom_process : 1;", f"  nom_voltage : {n(c.vdd)};", f"  nom_temperature : {n(c.temp)};",
         f"  operating_conditions ({lib}) {{",
         "    process : 1;", f"    voltage : {n(c.vdd)};", f"    temperature : {n(c.temp)};",
         "  }", f"  default_operating_conditions : {lib};",
         f"  voltage_map (VDD, {n(c.vdd)});", "  voltage_map (VSS, 0);",
         f"  cell ({spec.name}) {{", f"    area : {area:.10g};", "    dont_use : true;",
         "    dont_touch : true;",
         f"    cell_leakage_power : {n(own_current * c.vdd * 1e9)};",
         "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
         "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for pin, direction in (("RFN", "input"), ("RFP", "output")):
        L += [f"    pin ({pin}) {{", f"      direction : {direction};",
              f"      capacitance : {n(caps[pin] * 1e12)};",
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";', "    }"]
    L += ["  }", "}", ""]
    return "\n".join(L)


def verilog_text(spec) -> str:
    return "\n".join([
        "// tuned_tally: MCML replica bias (analog; pins only, no behaviour).",
        "`timescale 1ns/1ps", "`celldefine",
        f"module {spec.name} (RFN, RFP, VDD, VSS);",
        "  inout RFN, RFP;", "  inout VDD, VSS;",
        "  // RFN: reference current in (diode tail copy); RFP: OTA output for the PMOS loads",
        "endmodule", "`endcelldefine", ""])


def _row(r: dict, t: float) -> str:
    return (f"{r['rfn_v']:.3f} | {r['rfp_v']:.3f} | {r['swing_v']:.4f} | "
            f"{(r['swing_v'] / t - 1) * 100:+.1f} % | {r['phase_margin_deg']:.1f} | "
            f"{r['ugf_hz'] / 1e6:.1f} | {r['loop_gain_db']:.1f} | {r['own_current_a'] * 1e6:.1f}")


def write_datasheet(spec, res_s: dict, res_x: dict, extra: dict, path: Path) -> Path:
    """Schematic beside extracted, row by row."""
    t = res_s["target_swing_v"]
    g = extra["geometry"]
    L = [f"# {spec.name}: replica bias", "",
         f"Area {g['width_um']:g} x {g['height_um']:g} um = {g['area_um2']:g} um2. "
         f"Reference current into RFN: {spec.tail_current * 1e6:g} uA. "
         f"Swing target {t:g} V +/- {SWING_TOL:.0%}.", "",
         "Bench: N schematic x1 buffers (A high) biased by the replica; the replica is the "
         "schematic (sch) or the kpex 2.5D CC extraction of the layout (pex). Every corner "
         "and temperature runs on both. Loop broken at the replica load's gate; own I is the "
         "VDD pin plus the reference current.", "",
         "| corner | T (C) | VDD | view | RFN | RFP | swing (V) | err | PM (deg) | UGF (MHz) | "
         "loop gain (dB) | own I (uA) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for rs, rx in zip(res_s["corners"] + res_s["load"], res_x["corners"] + res_x["load"]):
        head = f"| {rs['corner']} x{rs['n_cells']} | {rs['temp_c']:g} | {rs['vdd']:g}"
        L.append(f"{head} | sch | {_row(rs, t)} |")
        L.append(f"{head} | pex | {_row(rx, t)} |")
    L += ["", "Start-up (VDD and reference 0 -> on in 10 ns, one x1 cell):", "",
          "| corner | T (C) | sch final swing | sch start-up (ns) | pex final swing | pex start-up (ns) |",
          "|---|---|---|---|---|---|"]
    for ss, sx in zip(res_s["startup"], res_x["startup"]):
        L.append(f"| {ss['corner']} | {ss['temp_c']:g} | {ss['final_swing_v']:.4f} | "
                 f"{ss['startup_s'] * 1e9:.0f} | {sx['final_swing_v']:.4f} | {sx['startup_s'] * 1e9:.0f} |")
    L += ["", f"Settled = swing within {SETTLE:.0%} of its final value.", "",
          f"Cells per replica: swing within {SWING_TOL:.0%} and PM >= 45 deg up to "
          f"{res_s['max_cells_tested_ok']} (schematic) / {res_x['max_cells_tested_ok']} (extracted) "
          f"x1 cells (largest tested {max(N_CELLS)}).", "",
          f"Pin capacitance (extracted replica alone, loop open, pin forced at its operating point, "
          f"Im(Y)/2 pi f at {CAP_F / 1e6:g} MHz; Liberty corner temperatures):", "",
          "| corner | T (C) | RFN (fF) | RFP (fF) |", "|---|---|---|---|"]
    for c, caps in extra["pin_capacitance_f"].items():
        L.append(f"| {c} | {CORNERS[c].temp:g} | {caps['RFN'] * 1e15:.1f} | {caps['RFP'] * 1e15:.1f} |")
    L += ["", "Liberty: pins only (RFN input, RFP output, VDD/VSS pg pins), no timing; "
          "cell_leakage_power is the extracted own current x VDD at the corner."]
    path.write_text("\n".join(L) + "\n")
    return path


def characterize_support(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    from ..verify import extract
    name = spec.name
    work = Path(d) / "work"
    pex = extract(gds, cdl, name, work / "pex")
    rep = ExtractedReplica(spec, pex, name, work / "sim_pex" / "rep_pex.spice")
    res_x = characterize_replica(spec, work / "sim_pex", rep=rep)
    res_s = characterize_replica(spec, work / "sim_sch")
    caps, own = {}, {}
    for c in LIB_CORNERS:
        temp = CORNERS[c].temp
        op = dc_ac(spec, c, temp, 1, work / "sim_pex", rep)
        caps[c] = pin_caps(spec, rep, c, temp, op, work / "sim_cap")
        own[c] = op["own_current_a"]
    extra = {"geometry": geom, "pin_capacitance_f": caps, "liberty_own_current_a": own,
             "replica_load_node": rep.rep_node, "replica_load_devices": rep.n_loads}
    out = []
    for c in LIB_CORNERS:
        lib = Path(d) / (f"{name}.lib" if c == "tt" else f"{name}_{c}.lib")
        lib.write_text(liberty_text(spec, c, geom["area_um2"], caps[c], own[c]))
        out.append(lib)
    v = Path(d) / f"{name}.v"
    v.write_text(verilog_text(spec))
    md = write_datasheet(spec, res_s, res_x, extra, Path(d) / f"{name}.md")
    js = Path(d) / f"{name}.json"
    js.write_text(json.dumps({"geometry": geom, "area_um2": geom["area_um2"],
                              "target_swing_v": spec.target_swing,
                              "extracted": res_x, "schematic": res_s, **extra,
                              "netlist_pex": str(pex)}, indent=1))
    return [*out, v, md, js]
