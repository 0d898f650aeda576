"""Views of the support cells (tap, fill, tie): Liberty per corner,
Verilog, datasheet and NAME.json.

Tap and fill are physical-only cells (no logic pins; RFN/RFP/VDD/VSS feed
through; antenna diodes on the bias tracks, see netlist.support).  The tie is
characterized at DC on its kpex-extracted netlist at tt/ss/ff with the bench's
bias (bench._bias_section: RFN from the tail current into a diode copy of the
tail, RFP from the ideal replica of the x1 half circuit): its output levels
are compared with the library's high (VDD) and low (VDD - swing) levels.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..netlist.support import diode_boxes, support_pins
from . import bench as B
from .datasheet import _clean

CORNERS = ("tt", "ss", "ff")
LEVEL_TOLERANCE = 0.10   # fraction of the swing: the tie's levels vs the library's


def tie_levels(spec, netlist, subckt: str, run_dir: Path) -> dict:
    """{corner: {"v_z_v", "v_zn_v", "v_high_v", "v_low_v", "idd_a", "rfn_v", "rfp_v", ...}}."""
    out = {}
    for corner in CORNERS:
        c = B.CORNERS[corner]
        d = Path(run_dir) / corner
        B._prepare(d)
        info = B.write_dut(netlist, subckt, d / "dut.spice", spec.tail_multiple,
                           pins=support_pins("tie"))
        deck = (B._header(c, "dut.spice") + B._bias_section(spec, c, info["geometry"]) + f"""
* ---- the tie: outputs open (MCML inputs draw no DC current) -------------
Vs_t vdd vdd_t 0
Xt z zn rfn rfp vdd_t 0 tt_dut
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(z) v(zn) i(vs_t) v(rfn) v(rfp) v(rep)
op
wrdata op.txt v(z) v(zn) i(vs_t) v(rfn) v(rfp) v(rep)
quit
.endc
.end
""")
        B._ngspice(d, deck, "tie")
        op = B._read_wrdata(d / "op.txt")
        g = lambda k: float(op[k][0])  # noqa: E731
        vhi, vlo = c.vdd, c.vdd - spec.target_swing
        r = {"corner": corner, "vdd_v": c.vdd, "temp_c": c.temp,
             "v_z_v": g("v(z)"), "v_zn_v": g("v(zn)"),
             "v_high_v": vhi, "v_low_v": vlo,
             "idd_a": abs(g("i(vs_t)")),
             "rfn_v": g("v(rfn)"), "rfp_v": g("v(rfp)"), "replica_out_v": g("v(rep)")}
        r["err_high_frac"] = abs(r["v_z_v"] - vhi) / spec.target_swing
        r["err_low_frac"] = abs(r["v_zn_v"] - vlo) / spec.target_swing
        r["swing_v"] = r["v_z_v"] - r["v_zn_v"]
        out[corner] = r
    return out


def _lib_name(corner: str) -> str:
    from ..views.liberty import _temp_name, _volts_name
    c = B.CORNERS[corner]
    return f"tuned_tally_{corner}_{_volts_name(c.vdd)}_{_temp_name(c.temp)}"


def _n(v: float) -> str:
    return f"{v:.6g}"


def liberty_text(spec, corner: str, area: float, levels: dict | None) -> str:
    c = B.CORNERS[corner]
    lib = _lib_name(corner)
    L = [f"library ({lib}) {{",
         f'  comment : "tuned_tally MCML support cell, corner {corner}";',
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1,pf);",
         f"  nom_process : 1;", f"  nom_voltage : {_n(c.vdd)};",
         f"  nom_temperature : {_n(c.temp)};",
         f"  operating_conditions ({lib}) {{",
         f"    process : 1;", f"    voltage : {_n(c.vdd)};", f"    temperature : {_n(c.temp)};",
         "  }", f"  default_operating_conditions : {lib};",
         f"  voltage_map (VDD, {_n(c.vdd)});", "  voltage_map (VSS, 0);",
         f"  cell ({spec.name}) {{", f"    area : {_n(area)};", "    dont_use : true;"]
    if levels is not None:
        p_nw = levels[corner]["idd_a"] * c.vdd * 1e9
        L += [f"    cell_leakage_power : {_n(p_nw)};"]
    else:
        L += ["    dont_touch : true;", "    is_physical_only : true;"]
    L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if levels is not None:
        for pin, fn in (("Z", "1"), ("ZN", "0")):
            L += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{fn}";', "    }"]
        for pin in ("RFN", "RFP"):
            L += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0;", "    }"]
    L += ["  }", "}", ""]
    return "\n".join(L)


def verilog_text(spec) -> str:
    pins = support_pins(spec.function)
    L = ["// tuned_tally: MCML support cell (differential library).",
         "`timescale 1ns/1ps", "`celldefine", f"module {spec.name} ({', '.join(pins)});"]
    if spec.function == "tie":
        L += ["  output Z, ZN;", "  inout RFN, RFP;", "  inout VDD, VSS;",
              "  // constant differential logic 1 on (Z, ZN); swap the wires for a 0",
              "  assign Z = 1'b1;", "  assign ZN = 1'b0;"]
    else:
        L += ["  inout RFN, RFP;", "  inout VDD, VSS;",
              f"  // physical only: {spec.function} (rails, taps, bias tracks)"]
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def datasheet(spec, geom: dict, levels: dict | None, signoff: str) -> str:
    w, h = geom["width_um"], geom["height_um"]
    L = [f"# {spec.name}", "",
         f"Function: **{spec.function}**. Size {w:.2f} x {h:.2f} um "
         f"({round(w / 0.48)} sites of 0.48 um), area {geom['area_um2']:.2f} um2.", ""]
    dio = diode_boxes(spec.function, spec.sites) if spec.function != "tie" else []
    if spec.function in ("tap", "fill"):
        L += ["Rails (Metal1 0.44 um), edge taps, NWell, pSD and the RFN/RFP Metal2 tracks "
              "run edge to edge, so a row stays continuous."]
        if spec.function == "tap":
            L += ["A tall substrate tap (NMOS band) and a tall NWell tap (down to the NWell "
                  "enclosure) are contacted and strapped to VSS / VDD on Metal1."]
        if dio:
            L += ["", "Antenna diodes on the bias tracks (reverse biased; the kit LVS also "
                  "needs a device to sign a cell off):", "",
                  "| device | net | w x l um |", "|---|---|---|"]
            for kind, net, (l, b, r, t) in dio:
                L.append(f"| {'dantenna' if kind == 'n' else 'dpantenna'} | {net} | "
                         f"{r - l:.3f} x {t - b:.3f} |")
        else:
            L += ["", "No device: a one-site cell has no room for a contacted Activ. The kit "
                  "LVS purges a device-less circuit, so the cell is signed off in a row "
                  "(tuned_tally/verify/support.py, run by `make`): kit DRC of the cell alone, "
                  "kit LVS of mcml_buf_x1 | " + spec.name + " | mcml_buf_x1 in an N and a "
                  "flipped (FS) row against the row's CDL, supplies and bias labelled over "
                  "the left buffer only, so the right buffer reaches RFN/RFP only through "
                  "this cell's tracks (build/lib/" + spec.name + "/verify/verify.json)."]
    if levels is not None:
        L += ["Constant differential outputs for unused MCML inputs: Z = logic 1 (VDD), "
              "ZN = logic 0 (VDD - swing). The tail (RFN) current is steered by a pair "
              "device whose gate is tied to VDD into ZN; its twin (gate on VSS) is off; "
              "PMOS loads on RFP. Sizes of mcml_buf_x1.", "",
              "DC operating point, kpex 2.5D extracted netlist, bias of the buffer bench "
              "(RFN: tail current into a diode copy of the tail; RFP: ideal replica).", "",
              "| corner | VDD V | T C | Z V | library high V | ZN V | library low V | "
              "error high / low (% of swing) | I(VDD) uA | RFP V |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for c, r in levels.items():
            L.append(f"| {c} | {r['vdd_v']:.2f} | {r['temp_c']:.0f} | {r['v_z_v']:.4f} | "
                     f"{r['v_high_v']:.4f} | {r['v_zn_v']:.4f} | {r['v_low_v']:.4f} | "
                     f"{r['err_high_frac'] * 100:.1f} / {r['err_low_frac'] * 100:.1f} | "
                     f"{r['idd_a'] * 1e6:.1f} | {r['rfp_v']:.3f} |")
    if signoff:
        L += ["", "Sign-off:", "", "```", signoff.strip(), "```"]
    return "\n".join(L) + "\n"


def characterize_support(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    name = spec.name
    levels = None
    if spec.function == "tie":
        from ..verify import extract
        pex = extract(gds, cdl, name, d / "work" / "pex")
        levels = tie_levels(spec, pex, name, d / "work" / "sim_pex")
    out = []
    for corner in CORNERS:
        p = d / (f"{name}.lib" if corner == "tt" else f"{name}_{corner}.lib")
        p.write_text(liberty_text(spec, corner, geom["area_um2"], levels))
        out.append(p)
    v = d / f"{name}.v"
    v.write_text(verilog_text(spec))
    md = d / f"{name}.md"
    md.write_text(datasheet(spec, geom, levels, ""))
    data = {"schema": 1, "cell": name,
            "spec": {"function": spec.function, "sites": spec.sites,
                     "tail_multiple": spec.tail_multiple,
                     "target_swing_v": spec.target_swing, "tail_current_a": spec.tail_current},
            "area_um2": geom["area_um2"], "geometry": geom,
            "diodes": [[k, n, list(b)] for k, n, b in diode_boxes(spec.function, spec.sites)]
            if spec.function != "tie" else []}
    if levels is not None:
        data["extracted"] = levels
        data["level_tolerance_frac"] = LEVEL_TOLERANCE
    j = d / f"{name}.json"
    j.write_text(json.dumps(_clean(data), indent=1, allow_nan=False) + "\n")
    return [*out, v, md, j]
