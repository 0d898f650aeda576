"""Schematic benches of the converters (netlist/convert.py) with the kit models.

One chain per corner (tt 1.2 V 27 C, ss 1.08 V 125 C, ff 1.32 V -40 C), biased
by the project's replica bias (netlist/bias.py) from the reference current:

  CMOS square wave (0/VDD, 40 ps edges) -> c2m -> MCML buffer x1 -> m2c ->
  a kit sg13g2_inv_1 (kit SPICE netlist) plus LOAD_WIRE

c2m: its outputs' high and low levels and swing; delay A (VDD/2) -> Z-ZN = 0.
m2c: its output's min and max (against 10 % / 90 % of VDD); delay from its
differential input crossing to Z at VDD/2 (rise and fall); duty-cycle
distortion = high time of Z at VDD/2 minus high time of its differential
input (A - AN > 0), per period; the average current of each converter.

Units: SI.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import numpy as np

from ..netlist.convert import c2m_devices, m2c_devices, support_pins
from .bench import CORNERS, _crossings, _f, _ngspice, _prepare, _read_wrdata
from .bias import _cell_cards as replica_cards

FREQ = 500e6            # Hz, input square wave
EDGE = 40e-12           # s, 0-100 % input edge
PERIODS = 8
MEASURE_FROM = 4        # periods ignored at the start (bias settles before t0)
T0 = 120e-9            # s, the replica bias settles first (start-up < 75 ns)
LOAD_WIRE = 2e-15       # F, beside the kit inv_1 on the m2c output
TMAX = 5e-12
SAMPLE_BEFORE = 10e-12  # s, c2m levels sampled this long before an input edge


def _subckt(name: str, pins, devs) -> str:
    lines = [f".subckt {name} {' '.join(pins)}"]
    for n, d, g, s, b, model, w, l in devs:
        lines.append(f"X{n} {d} {g} {s} {b} {model} w={_f(w)}u l={_f(l)}u")
    return "\n".join(lines + [".ends"]) + "\n"


def _deck(spec, corner: str) -> str:
    c = CORNERS[corner]
    vdd = c.vdd
    per = 1 / FREQ
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ld, pr, tl = spec.load, spec.pair, spec.tail
    return (f"* converter chain {corner}\n.lib cornerMOSlv.lib {c.lib}\n.lib cornerRES.lib res_typ\n"
            f".include {kit}\n.temp {_f(c.temp)}\n.options num_threads=1\n"
            + _subckt("C2M", support_pins("c2m"), c2m_devices(spec))
            + _subckt("M2C", support_pins("m2c"), m2c_devices(spec))
            + f"Vdd vdd 0 {_f(vdd)}\nVddc vddc 0 {_f(vdd)}\nVddm vddm 0 {_f(vdd)}\n"
            f"Iref vdd rfn {_f(spec.tail_current)}\n"
            + replica_cards(spec) + "Vbrk rfp rfp_loop 0\n"
            + f"Vin a 0 PULSE(0 {_f(vdd)} {_f(T0)} {_f(EDGE)} {_f(EDGE)} {_f(per / 2 - EDGE)} {_f(per)})\n"
            "Xc2m a z1 zn1 rfn rfp vddc 0 C2M\n"
            f"Xbt bt rfn 0 0 sg13_lv_nmos w={_f(tl.w)}u l={_f(tl.l)}u\n"
            f"Xba zn2 z1 bt 0 sg13_lv_nmos w={_f(pr.w)}u l={_f(pr.l)}u\n"
            f"Xban z2 zn1 bt 0 sg13_lv_nmos w={_f(pr.w)}u l={_f(pr.l)}u\n"
            f"Xblzn zn2 rfp vdd vdd sg13_lv_pmos w={_f(ld.w)}u l={_f(ld.l)}u\n"
            f"Xblz z2 rfp vdd vdd sg13_lv_pmos w={_f(ld.w)}u l={_f(ld.l)}u\n"
            "Xm2c z2 zn2 zc rfn vddm 0 M2C\n"
            "Xload yl zc vdd 0 sg13g2_inv_1\n"
            f"Cw zc 0 {_f(LOAD_WIRE)}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {_f(TMAX)} {_f(T0 + PERIODS * per)} {_f(T0 - 20e-9)}\n"
            "wrdata chain.txt v(a) v(z1) v(zn1) v(z2) v(zn2) v(zc) i(vddc) i(vddm)\n"
            ".endc\n.end\n")


def run_corner(spec, corner: str, run_dir: Path) -> dict:
    d = Path(run_dir) / corner
    _prepare(d)
    _ngspice(d, _deck(spec, corner), "chain")
    w = _read_wrdata(d / "chain.txt")
    vdd = CORNERS[corner].vdd
    per = 1 / FREQ
    t = w["time"]
    t_m = T0 + MEASURE_FROM * per
    sel = t >= t_m
    a, z1, zn1 = w["v(a)"], w["v(z1)"], w["v(zn1)"]
    dz = z1 - zn1
    din = w["v(z2)"] - w["v(zn2)"]
    zc = w["v(zc)"]
    res = {"corner": corner, "vdd": vdd, "temp_c": CORNERS[corner].temp, "freq_hz": FREQ}
    # c2m levels and delay
    # settled levels: sampled just before each input edge
    edges = [T0 + k * per / 2 for k in range(2 * MEASURE_FROM, 2 * PERIODS)]
    ts = np.array(edges) - SAMPLE_BEFORE
    s1, s2 = np.interp(ts, t, z1), np.interp(ts, t, zn1)
    res["c2m_high_v"] = float(np.mean(np.maximum(s1, s2)))
    res["c2m_low_v"] = float(np.mean(np.minimum(s1, s2)))
    res["c2m_swing_v"] = res["c2m_high_v"] - res["c2m_low_v"]
    res["c2m_peak_v"] = float(max(z1[sel].max(), zn1[sel].max()))
    res["c2m_trough_v"] = float(min(z1[sel].min(), zn1[sel].min()))

    def delays(tin, tout):
        out = []
        for x in tin:
            if x < t_m:
                continue
            nxt = [y for y in tout if y > x]
            if nxt:
                out.append(nxt[0] - x)
        return float(np.mean(out)) if out else float("nan")

    res["c2m_delay_rise_s"] = delays(_crossings(t, a, vdd / 2, 1), _crossings(t, dz, 0.0, 1))
    res["c2m_delay_fall_s"] = delays(_crossings(t, a, vdd / 2, -1), _crossings(t, dz, 0.0, -1))
    # m2c
    res["m2c_min_v"] = float(zc[sel].min())
    res["m2c_max_v"] = float(zc[sel].max())
    r_in, f_in = _crossings(t, din, 0.0, 1), _crossings(t, din, 0.0, -1)
    r_out, f_out = _crossings(t, zc, vdd / 2, 1), _crossings(t, zc, vdd / 2, -1)
    res["m2c_delay_rise_s"] = delays(r_in, r_out)
    res["m2c_delay_fall_s"] = delays(f_in, f_out)

    def high_times(r, f):
        return [next(y for y in f if y > x) - x for x in r if x >= t_m and any(y > x for y in f)]

    hin, hout = high_times(r_in, f_in), high_times(r_out, f_out)
    res["m2c_in_duty"] = float(np.mean(hin) / per)
    res["m2c_out_duty"] = float(np.mean(hout) / per)
    res["m2c_dcd_s"] = float(np.mean(hout) - np.mean(hin))
    # average supply currents over whole periods
    k = sel & (t <= t_m + 4 * per)
    res["c2m_current_a"] = float(-np.trapezoid(w["i(vddc)"][k], t[k]) / (t[k][-1] - t[k][0]))
    res["m2c_current_a"] = float(-np.trapezoid(w["i(vddm)"][k], t[k]) / (t[k][-1] - t[k][0]))
    return res


def characterize_converters(spec, run_dir: Path, corners=("ss", "tt", "ff")) -> dict:
    return {c: run_corner(spec, c, run_dir) for c in corners}


def write_datasheet(spec, res: dict, path: Path) -> Path:
    fn = spec.function
    L = [f"# {spec.name}: {'CMOS-to-MCML' if fn == 'c2m' else 'MCML-to-CMOS'} converter (schematic, kit models)",
         "", "Chain: CMOS square wave "
         f"{FREQ / 1e6:g} MHz -> c2m -> MCML buffer x1 -> m2c -> kit sg13g2_inv_1 + "
         f"{LOAD_WIRE * 1e15:g} fF; RFN/RFP from the replica bias.", ""]
    if fn == "c2m":
        L += ["| corner | VDD | high (V) | low (V) | swing (V) | peak / trough (V) | delay rise (ps) | delay fall (ps) | I (uA) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in res.values():
            L.append(f"| {r['corner']} | {r['vdd']:g} | {r['c2m_high_v']:.3f} | {r['c2m_low_v']:.3f} | "
                     f"{r['c2m_swing_v']:.3f} | {r['c2m_peak_v']:.3f} / {r['c2m_trough_v']:.3f} | {r['c2m_delay_rise_s'] * 1e12:.1f} | "
                     f"{r['c2m_delay_fall_s'] * 1e12:.1f} | {r['c2m_current_a'] * 1e6:.1f} |")
    else:
        L += ["| corner | VDD | min (V) | max (V) | delay rise (ps) | delay fall (ps) | DCD (ps) | out duty | I (uA) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in res.values():
            L.append(f"| {r['corner']} | {r['vdd']:g} | {r['m2c_min_v']:.3f} | {r['m2c_max_v']:.3f} | "
                     f"{r['m2c_delay_rise_s'] * 1e12:.1f} | {r['m2c_delay_fall_s'] * 1e12:.1f} | "
                     f"{r['m2c_dcd_s'] * 1e12:+.1f} | {r['m2c_out_duty']:.3f} | {r['m2c_current_a'] * 1e6:.1f} |")
    path.write_text("\n".join(L) + "\n")
    return path


def characterize_support(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    res = characterize_converters(spec, d / "work" / "sim")
    (d / f"{spec.name}.json").write_text(json.dumps({"corners": res, "geometry": geom}, indent=1))
    md = write_datasheet(spec, res, d / f"{spec.name}.md")
    return [md, d / f"{spec.name}.json"]
