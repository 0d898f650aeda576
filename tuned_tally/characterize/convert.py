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

from dataclasses import replace

from ..netlist.convert import c2m_devices, fingers, m2c_devices, support_pins
from .bench import CORNERS, _crossings, _f, _ngspice, _prepare, _read_wrdata
from .bias import _buffers, _card
from .bias import _cell_cards as replica_cards

FREQ = 500e6            # Hz, input square wave
EDGE = 40e-12           # s, 0-100 % input edge
PERIODS = 8
MEASURE_FROM = 4        # periods ignored at the start (bias settles before t0)
T0 = 120e-9            # s, the replica bias settles first (start-up < 75 ns)
LOAD_WIRE = 2e-15       # F, beside the kit inv_1 on the m2c output
TMAX = 5e-12
SAMPLE_BEFORE = 10e-12  # s, c2m levels sampled this long before an input edge


def _subckt(name: str, spec, function: str, devs) -> str:
    """The converter from its CDL devices, split into the layout's fingers."""
    nf = fingers(replace(spec, function=function))
    lines = [f".subckt {name} {' '.join(support_pins(function))}"]
    for n, d, g, s, b, model, w, l in devs:
        lines.append(_card(f"X{n}", [d, g, s, b], model, w, l, nf.get(n, 1)))
    return "\n".join(lines + [".ends"]) + "\n"


def _deck(spec, corner: str, dut: dict | None = None) -> str:
    """dut: {"c2m" or "m2c": path of a write_dut file}: that converter comes
    from the file (the extracted layout, wrapper tt_dut), the other from the CDL."""
    dut = dut or {}
    c = CORNERS[corner]
    vdd = c.vdd
    per = 1 / FREQ
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return (f"* converter chain {corner}\n.lib cornerMOSlv.lib {c.lib}\n.lib cornerRES.lib res_typ\n"
            f".include {kit}\n.temp {_f(c.temp)}\n.options num_threads=1\n"
            + "".join(f".include {Path(p).name}\n" for p in dut.values())
            + ("" if "c2m" in dut else _subckt("C2M", spec, "c2m", c2m_devices(spec)))
            + ("" if "m2c" in dut else _subckt("M2C", spec, "m2c", m2c_devices(spec)))
            + f"Vdd vdd 0 {_f(vdd)}\nVddc vddc 0 {_f(vdd)}\nVddm vddm 0 {_f(vdd)}\n"
            f"Iref vdd rfn {_f(spec.tail_current)}\n"
            + replica_cards(spec) + "Vbrk rfp rfp_loop 0\n"
            + f"Vin a 0 PULSE(0 {_f(vdd)} {_f(T0)} {_f(EDGE)} {_f(EDGE)} {_f(per / 2 - EDGE)} {_f(per)})\n"
            f"Xc2m a z1 zn1 rfn rfp vddc 0 {'tt_dut' if 'c2m' in dut else 'C2M'}\n"
            + _buffers(spec, 1, a="z1", an="zn1", z="z2", zn="zn2", vdd="vdd", tag="b")
            + f"Xm2c z2 zn2 zc rfn rfp vddm 0 {'tt_dut' if 'm2c' in dut else 'M2C'}\n"
            "Xload yl zc vdd 0 sg13g2_inv_1\n"
            f"Cw zc 0 {_f(LOAD_WIRE)}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {_f(TMAX)} {_f(T0 + PERIODS * per)} {_f(T0 - 20e-9)}\n"
            "wrdata chain.txt v(a) v(z1) v(zn1) v(z2) v(zn2) v(zc) i(vddc) i(vddm) i(vin)\n"
            ".endc\n.end\n")


def run_corner(spec, corner: str, run_dir: Path, dut: dict | None = None) -> dict:
    import shutil
    d = Path(run_dir) / corner
    _prepare(d)
    for p in (dut or {}).values():
        shutil.copyfile(p, d / Path(p).name)
    _ngspice(d, _deck(spec, corner, dut), "chain")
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

    def trans(y, lo, hi, direction):
        a_ = _crossings(t, y, lo if direction > 0 else hi, direction)
        b_ = _crossings(t, y, hi if direction > 0 else lo, direction)
        return delays(a_, b_)

    lo_c, hi_c = res["c2m_low_v"], res["c2m_high_v"]
    sw = hi_c - lo_c
    res["c2m_rise_transition_s"] = trans(z1, lo_c + 0.2 * sw, lo_c + 0.8 * sw, 1)
    res["c2m_fall_transition_s"] = trans(z1, lo_c + 0.2 * sw, lo_c + 0.8 * sw, -1)
    res["m2c_rise_transition_s"] = trans(zc, 0.2 * vdd, 0.8 * vdd, 1)
    res["m2c_fall_transition_s"] = trans(zc, 0.2 * vdd, 0.8 * vdd, -1)
    # input capacitance of the c2m's A: charge from the source over one rising
    # edge (edge start to mid period) over VDD
    te = T0 + MEASURE_FROM * per
    k_e = (t >= te - EDGE) & (t <= te + per / 4)
    res["c2m_a_cap_f"] = float(abs(np.trapezoid(w["i(vin)"][k_e], t[k_e])) / vdd)
    hin, hout = high_times(r_in, f_in), high_times(r_out, f_out)
    res["m2c_in_duty"] = float(np.mean(hin) / per)
    res["m2c_out_duty"] = float(np.mean(hout) / per)
    res["m2c_dcd_s"] = float(np.mean(hout) - np.mean(hin))
    # average supply currents over whole periods
    k = sel & (t <= t_m + 4 * per)
    res["c2m_current_a"] = float(-np.trapezoid(w["i(vddc)"][k], t[k]) / (t[k][-1] - t[k][0]))
    res["m2c_current_a"] = float(-np.trapezoid(w["i(vddm)"][k], t[k]) / (t[k][-1] - t[k][0]))
    return res


def characterize_converters(spec, run_dir: Path, corners=("ss", "tt", "ff"),
                            dut: dict | None = None) -> dict:
    from .bench import run_corners
    return run_corners(lambda c: run_corner(spec, c, run_dir, dut), corners)


def write_datasheet(spec, res: dict, path: Path, sch_tt: dict | None = None,
                    geom: dict | None = None) -> Path:
    fn = spec.function
    L = [f"# {spec.name}: {'CMOS-to-MCML' if fn == 'c2m' else 'MCML-to-CMOS'} converter (kit models)",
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
    if sch_tt is not None:
        k = "c2m_delay_rise_s" if fn == "c2m" else "m2c_delay_rise_s"
        L += ["", f"Rows: the extracted layout (kpex 2.5D CC) in the chain; schematic at tt: "
              f"delay rise {sch_tt[k] * 1e12:.1f} ps (extracted {res['tt'][k] * 1e12:.1f} ps)."]
    if geom:
        L += ["", f"Size {geom['width_um']:g} x {geom['height_um']:g} um ({geom['area_um2']:g} um2)."]
    path.write_text("\n".join(L) + "\n")
    return path


def characterize_support(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    """Extracted layout of this converter in the chain (the other converter
    from its CDL), every corner; Liberty per corner, Verilog, datasheet."""
    from ..verify import extract
    from .bench import write_dut
    name = spec.name
    work = d / "work"
    pex = extract(gds, cdl, name, work / "pex")
    work.mkdir(parents=True, exist_ok=True)
    dut_file = work / f"{name}_dut.sp"
    write_dut(pex, name, dut_file, pins=support_pins(spec.function))
    res = characterize_converters(spec, work / "sim_pex", dut={spec.function: dut_file})
    res_s = characterize_converters(spec, work / "sim_sch", corners=("tt",))
    (d / f"{name}.json").write_text(json.dumps({"corners": res, "schematic_tt": res_s["tt"],
                                               "geometry": geom}, indent=1))
    md = write_datasheet(spec, res, d / f"{name}.md", res_s["tt"], geom)
    libs = write_liberty_converter(spec, res, geom["area_um2"], d)
    v = write_verilog_converter(spec, res["tt"], d / f"{name}.v")
    return [*libs, v, md, d / f"{name}.json"]


# ---------------------------------------------------------------------------
# Liberty (scalar arcs from the chain bench) and Verilog
# ---------------------------------------------------------------------------
LIB_CORNERS = {"tt": "tt_1p20V_27C", "ss": "ss_1p08V_125C", "ff": "ff_1p32V_m40C"}


def _arc(related: str, sense: str, rise: float, fall: float, tr: float, tf: float) -> str:
    ns = lambda v: f"{v * 1e9:.5g}"   # noqa: E731
    return (f"      timing () {{\n        related_pin : \"{related}\";\n"
            f"        timing_sense : {sense};\n        timing_type : combinational;\n"
            f"        cell_rise (scalar) {{ values (\"{ns(rise)}\"); }}\n"
            f"        cell_fall (scalar) {{ values (\"{ns(fall)}\"); }}\n"
            f"        rise_transition (scalar) {{ values (\"{ns(tr)}\"); }}\n"
            f"        fall_transition (scalar) {{ values (\"{ns(tf)}\"); }}\n      }}\n")


def _pin(name: str, direction: str, extra: str = "", cap: float | None = None) -> str:
    c = f"      capacitance : {cap * 1e12:.5g};\n" if cap is not None else ""
    return (f"    pin ({name}) {{\n      direction : {direction};\n{c}"
            f"      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n{extra}    }}\n")


def liberty_text(spec, r: dict, area: float, corner: str) -> str:
    c = CORNERS[corner]
    lib = f"tuned_tally_{LIB_CORNERS[corner]}"
    head = (f"library ({lib}) {{\n  comment : \"tuned_tally converter {spec.name}, corner {corner}; "
            f"scalar arcs from the chain bench ({FREQ / 1e6:g} MHz)\";\n"
            "  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
            "  current_unit : \"1uA\";\n  leakage_power_unit : \"1nW\";\n"
            "  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit (1,pf);\n"
            + "".join(f"  {k}_threshold_pct_{e} : 50;\n" for k in ("input", "output") for e in ("rise", "fall"))
            + "".join(f"  slew_{k}_threshold_pct_{e} : {v};\n" for k, v in (("lower", 20), ("upper", 80))
                      for e in ("rise", "fall"))
            + f"  nom_process : 1;\n  nom_voltage : {c.vdd:g};\n  nom_temperature : {c.temp:g};\n"
            f"  operating_conditions ({lib}) {{\n    process : 1;\n    voltage : {c.vdd:g};\n"
            f"    temperature : {c.temp:g};\n  }}\n  default_operating_conditions : {lib};\n"
            f"  voltage_map (VDD, {c.vdd:g});\n  voltage_map (VSS, 0);\n")
    fn = spec.function
    i_a = r["c2m_current_a"] if fn == "c2m" else r["m2c_current_a"]
    cell = (f"  cell ({spec.name}) {{\n    area : {area:g};\n    dont_use : true;\n"
            f"    cell_leakage_power : {i_a * c.vdd * 1e9:.6g};\n"
            "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
            "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n")
    bias = "".join(f"    /* {p}: analog bias, a static DC level */\n" + _pin(p, "input")
                   for p in ("RFN", "RFP"))
    if fn == "c2m":
        d_r, d_f = r["c2m_delay_rise_s"], r["c2m_delay_fall_s"]
        tr, tf = r["c2m_rise_transition_s"], r["c2m_fall_transition_s"]
        cell += _pin("A", "input", cap=r["c2m_a_cap_f"]) + bias
        cell += _pin("Z", "output", "      function : \"A\";\n" + _arc("A", "positive_unate", d_r, d_f, tr, tf))
        cell += _pin("ZN", "output", "      function : \"!A\";\n" + _arc("A", "negative_unate", d_f, d_r, tf, tr))
    else:
        d_r, d_f = r["m2c_delay_rise_s"], r["m2c_delay_fall_s"]
        tr, tf = r["m2c_rise_transition_s"], r["m2c_fall_transition_s"]
        cell += _pin("A", "input") + _pin("AN", "input") + bias
        cell += _pin("Z", "output", "      function : \"A\";\n"
                     + _arc("A", "positive_unate", d_r, d_f, tr, tf)
                     + _arc("AN", "negative_unate", d_r, d_f, tr, tf))
    return head + cell + "  }\n}\n"


def write_liberty_converter(spec, res: dict, area: float, d: Path) -> list[Path]:
    texts = {c: liberty_text(spec, r, area, c) for c, r in res.items()}
    out = []
    for c, text in texts.items():
        p = d / (f"{spec.name}.lib" if c == "tt" else f"{spec.name}_{c}.lib")
        p.write_text(text)
        out.append(p)
    return out


def write_verilog_converter(spec, r: dict, path: Path) -> Path:
    ns = lambda v: f"{v * 1e9:.4f}"   # noqa: E731
    if spec.function == "c2m":
        d = (r["c2m_delay_rise_s"], r["c2m_delay_fall_s"])
        body = ("  input A;\n  output Z, ZN;\n  inout RFN, RFP;\n  inout VDD, VSS;\n\n"
                "  assign Z = A;\n  assign ZN = ~A;\n\n  specify\n"
                f"    (A => Z) = ({ns(d[0])}, {ns(d[1])});\n"
                f"    (A => ZN) = ({ns(d[1])}, {ns(d[0])});\n  endspecify\n")
        ports = "A, Z, ZN, RFN, RFP, VDD, VSS"
        what = "CMOS-to-MCML: Z = A, ZN = ~A (MCML levels)"
    else:
        d = (r["m2c_delay_rise_s"], r["m2c_delay_fall_s"])
        body = ("  input A, AN;\n  output Z;\n  inout RFN, RFP;\n  inout VDD, VSS;\n\n"
                "  assign Z = (A === ~AN) ? A : 1'bx;\n\n  specify\n"
                f"    (A => Z) = ({ns(d[0])}, {ns(d[1])});\n"
                f"    (AN => Z) = ({ns(d[0])}, {ns(d[1])});\n  endspecify\n")
        ports = "A, AN, Z, RFN, RFP, VDD, VSS"
        what = "MCML-to-CMOS: Z = A (rail to rail); x when A and AN agree"
    path.write_text(f"// tuned_tally: behavioural model, {what}.\n`timescale 1ns/1ps\n`celldefine\n"
                    f"module {spec.name} ({ports});\n{body}endmodule\n`endcelldefine\n")
    return path
