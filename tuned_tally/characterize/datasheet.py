"""Markdown datasheet and JSON results of a characterized cell.

The JSON (written beside the datasheet) is what the Liberty writer and the
tests read: {"cell", "spec", "area_um2", "bench", "extracted", "schematic"},
the last two being {corner: results} in SI units (NaN written as null).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from ..spec import CellSpec
from . import bench as B

SCHEMA = 1


def _clean(x):
    if isinstance(x, float):
        return None if not math.isfinite(x) else x
    if isinstance(x, dict):
        return {k: _clean(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_clean(v) for v in x]
    return x


def bench_settings() -> dict:
    return {
        "corners": {c.name: {"lib": c.lib, "vdd_v": c.vdd, "temp_c": c.temp}
                    for c in B.CORNERS.values()},
        "input_slew_s": B.INPUT_SLEW,
        "nldm_input_slew_s": list(B.NLDM_SLEWS),
        "nldm_load_f": list(B.NLDM_LOADS),
        "slew_thresholds": [B.SLEW_LO, B.SLEW_HI],
        "delay_threshold": "differential crossing (V(A)=V(AN) to V(Z)=V(ZN))",
        "toggle_fraction": B.TOGGLE_FRACTION,
        "rfp": "ideal replica (behavioural loop, gain "
               f"{B.REPLICA_GAIN:g}), held by {B.RFP_HOLD_R:g} Ohm / {B.RFP_HOLD_C:g} F",
        "rfn": f"tail_current into a diode copy of one x1 tail, {B.RFN_DECAP:g} F decap",
    }


def write_results_json(spec: CellSpec, results_extracted, results_schematic,
                       area_um2, path) -> Path:
    path = Path(path)
    data = {
        "schema": SCHEMA,
        "cell": spec.name,
        "spec": {"function": spec.function, "tail_multiple": spec.tail_multiple,
                 "target_swing_v": spec.target_swing, "tail_current_a": spec.tail_current,
                 "load": [spec.load.w, spec.load.l], "pair": [spec.pair.w, spec.pair.l],
                 "tail": [spec.tail.w, spec.tail.l]},
        "area_um2": area_um2,
        "bench": bench_settings(),
        "extracted": results_extracted,
        "schematic": results_schematic,
    }
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(_clean(data), indent=1, allow_nan=False) + "\n")
    tmp.replace(path)
    return path


def read_results_json(path) -> dict:
    return json.loads(Path(path).read_text())


def _fmt(v, scale, digits):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "—"
    return f"{v * scale:.{digits}f}"


# (label, getter, scale, digits)
ROWS = [
    ("Tail (supply) current, uA", lambda r: r.get("tail_current_a"), 1e6, 1),
    ("Swing per side, mV", lambda r: r.get("swing_v"), 1e3, 0),
    ("Low level (single-ended), V", lambda r: r.get("v_low_v"), 1, 3),
    ("DC gain (max, differential)", lambda r: r.get("dc_gain"), 1, 2),
    ("Delay FO1 rise, ps", lambda r: r.get("delay_fo1_rise_s"), 1e12, 1),
    ("Delay FO1 fall, ps", lambda r: r.get("delay_fo1_fall_s"), 1e12, 1),
    ("Delay FO4 rise, ps", lambda r: r.get("delay_fo4_rise_s"), 1e12, 1),
    ("Delay FO4 fall, ps", lambda r: r.get("delay_fo4_fall_s"), 1e12, 1),
    ("Output slew FO1 rise 20-80 %, ps",
     lambda r: r.get("slew_fo1_rise_s"), 1e12, 1),
    ("Max toggle rate, GHz", lambda r: r.get("toggle_max_hz"), 1e-9, 2),
    ("Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV",
     lambda r: (r.get("headroom") or {}).get("headroom_v"), 1e3, 0),
    ("RFP from the replica, V", lambda r: (r.get("bias") or {}).get("rfp_v"), 1, 3),
]


def write_datasheet(spec: CellSpec, results_extracted, results_schematic,
                    area_um2, path) -> Path:
    """Markdown datasheet (extracted vs schematic per corner) + JSON beside it."""
    path = Path(path)
    rx = results_extracted or {}
    rs = results_schematic or {}
    corners = [c for c in B.CORNERS if c in rx or c in rs]
    out = [f"# {spec.name}",
           "",
           f"MCML {spec.function}, tail x{spec.tail_multiple}, "
           f"{spec.tail_current * 1e6:g} uA per x1 tail "
           f"({spec.total_tail_current * 1e6:g} uA total), target swing "
           f"{spec.target_swing * 1e3:g} mV. Area: "
           + (f"{area_um2:.2f} um2." if area_um2 is not None else "— (no layout yet)."),
           "",
           f"Devices per finger at x1 (W/L um): load PMOS {spec.load.w}/{spec.load.l}, "
           f"pair NMOS {spec.pair.w}/{spec.pair.l}, tail NMOS {spec.tail.w}/{spec.tail.l}.",
           ""]
    for c in corners:
        k = B.CORNERS[c]
        out += [f"## Corner {c}: {k.vdd} V, {k.temp:g} C (`{k.lib}`)", "",
                "| Quantity | Extracted | Schematic |", "|---|---:|---:|"]
        for label, get, scale, digits in ROWS:
            if label.startswith("Headroom") and c != "ss":
                label += " (sign-off at ss)"
            out.append(f"| {label} | {_fmt(get(rx[c]) if c in rx else None, scale, digits)} "
                       f"| {_fmt(get(rs[c]) if c in rs else None, scale, digits)} |")
        for name, r in (("extracted", rx.get(c)), ("schematic", rs.get(c))):
            for w in (r or {}).get("warnings", []):
                out.append(f"\nWarning ({name}, {c}): {w}")
        out.append("")
    ss = rx.get("ss") or rs.get("ss")
    if ss and ss.get("headroom"):
        h = ss["headroom"]
        src = "extracted" if rx.get("ss") else "schematic"
        out += [f"Headroom at ss ({src}): Vds(pair on) {h['vds_pair_on_v'] * 1e3:.0f} mV, "
                f"Vds(tail) {h['vds_tail_v'] * 1e3:.0f} mV, Vdsat(tail) "
                f"{h['vdsat_tail_v'] * 1e3:.0f} mV, margin Vds-Vdsat "
                f"{h['margin_v'] * 1e3:.0f} mV"
                + (" (NEGATIVE: tail in triode)." if h["margin_v"] < 0 else "."), ""]
    out += [
        "## Bench",
        "",
        "- RFN: the x1 tail current into a diode-connected copy of one x1 tail "
        f"(shared by all drives, so x{spec.tail_multiple} draws {spec.tail_multiple}x); "
        f"{B.RFN_DECAP * 1e12:g} pF decoupling on RFN. The bench's x1 copies (diode, "
        "replica) follow the finger geometry of the netlist under test (narrow "
        "fingers carry less current per um). Schematic M cards of drive xN are "
        "simulated as N parallel x1 devices (m=N).",
        "- RFP: **ideal replica bias** — an x1 replica half circuit (load, pair on, "
        "tail on RFN) and a behavioural source that holds its low output at "
        "VDD - swing; RFP is then held by an RC during the transients. The real "
        "replica bias cell is not part of this bench.",
        f"- Inputs: ideal differential sources between VDD and VDD - swing, "
        f"{B.INPUT_SLEW * 1e12:g} ps 20-80 % transition. Loads: FO1 / FO4 copies of "
        "the same cell's inputs.",
        "- Delay: input differential crossing to output differential crossing. "
        "Slew: 20-80 % of the differential output swing.",
        f"- Max toggle rate: highest input frequency (bisection) at which the "
        f"differential output still reaches {B.TOGGLE_FRACTION * 100:g} % of its full "
        "swing, FO1 load; input edges as above or a quarter period if shorter.",
        f"- NLDM (JSON): input slews {', '.join(f'{s * 1e12:g}' for s in B.NLDM_SLEWS)} ps x "
        f"loads {', '.join(f'{c * 1e15:g}' for c in B.NLDM_LOADS)} fF on each of Z and ZN.",
        "",
    ]
    path.write_text("\n".join(out))
    write_results_json(spec, results_extracted, results_schematic, area_um2,
                       path.with_suffix(".json"))
    return path
