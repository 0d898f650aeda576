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
                       area_um2, path, bench: dict | None = None) -> Path:
    path = Path(path)
    data = {
        "schema": SCHEMA,
        "cell": spec.name,
        "spec": {"function": spec.function, "tail_multiple": spec.tail_multiple,
                 "target_swing_v": spec.target_swing, "tail_current_a": spec.tail_current,
                 "load": [spec.load.w, spec.load.l], "pair": [spec.pair.w, spec.pair.l],
                 "tail": [spec.tail.w, spec.tail.l],
                 "upper_pair": [spec.top_pair.w, spec.top_pair.l] if spec.pair else None,
                 "node_cap": [spec.node_cap.w, spec.node_cap.l] if spec.node_cap else None,
                 "node_cap_stages": list(spec.node_cap_stages)},
        "area_um2": area_um2,
        "bench": bench if bench is not None else bench_settings(),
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


# ---------------------------------------------------------------------------
# logic cells (results of logic_bench.characterize_logic)
# ---------------------------------------------------------------------------

def logic_bench_settings(kind: str | None = None) -> dict:
    from . import logic_bench as L
    extra = {}
    if kind == "cbit":
        extra = {
            "transitions_cbit": "shift mode (S = 1): the dff's de Bruijn sequence with D = SI, "
                                "CK = SCK; then CK pulses in shift mode, count mode (S = 0) over a "
                                "de Bruijn sequence B(3, 2) of {CK, SCK pulse, SI toggle} twice, "
                                "mode switches with either Q; S changes only while CK = SCK = 0",
            "constraints_cbit": "SI against SCK as the dff's D; S against SCK and CK: setup of "
                                "both S edges, hold of the mode the edge clocks in",
            "toggle_cbit": "count mode (S = 0): Q toggles on CK through its own data mux",
        }
    return {
        **bench_settings(),
        "output_load": f"one schematic {L.LOAD_CELL} input on each output pair "
                       "(transitions, constraints, toggle); NLDM: capacitors",
        "transitions": "combinational: Eulerian circuit of the complete digraph on the "
                       "2^N input vectors (2^N(2^N-1) steps); latch: the same over (D, CK) "
                       "and again with D complemented; dff: de Bruijn D sequence (every "
                       "4-cycle history), D changing alternately half way through CK=1 and "
                       f"{L.D_AFTER_FALL:g} half period after CK falls",
        "settle_fraction": L.SETTLE_FRACTION,
        "constraint_search": {"first_window": "setup [-tcq/2, 1.5 tcq], hold [-tcq, tcq]",
                              "points": L.SEARCH_POINTS, "check_after_half_periods": L.CHECK_AFTER,
                              "capture_fraction": L.CAPTURE_FRACTION,
                              "resolution_s": L.CONSTRAINT_RESOLUTION,
                              "limit": "0.8 half clock periods"},
        "toggle": "dff as divide-by-two (QN->D, Q->DN by name), Q crosses once per "
                  f"clock period and reaches {B.TOGGLE_FRACTION * 100:g} % of the DC "
                  "differential swing",
        **extra,
    }


def _g(r, *keys):
    for k in keys:
        if r is None:
            return None
        r = r.get(k) if isinstance(r, dict) else None
    return r


def _cols(rx: dict, rs: dict) -> list:
    cols = [(f"extracted {c}", rx[c]) for c in B.CORNERS if c in rx]
    cols += [(f"schematic {c}", rs[c]) for c in B.CORNERS if c in rs]
    return cols


def _ps(v):
    return _fmt(v, 1e12, 1)


def _logic_sizes(spec: CellSpec, fn) -> str:
    """One line of device sizes (x1, um), the node capacitors and their stages."""
    d = lambda dev: f"{dev.w:g}/{dev.l:g}"  # noqa: E731
    line = (f"Devices at x1 (W/L um, x{spec.tail_multiple} multiplies W): tail {d(spec.tail)}, "
            f"bottom pair {d(spec.pair)}, upper pairs {d(spec.top_pair)}, "
            f"PMOS loads {d(spec.load)}")
    if spec.node_cap is None:
        return line + "; no node capacitor."
    on = [k + 1 for k in range(len(fn.stages)) if spec.node_cap_on(k)]
    return (line + f"; node capacitor NMOS {d(spec.node_cap)} (drain = source on each node "
            f"between the levels, gate the complement of the bottom input) on stage(s) "
            f"{', '.join(map(str, on))} of {len(fn.stages)}.")


def write_logic_datasheet(spec: CellSpec, results_extracted, results_schematic,
                          area_um2, path) -> Path:
    """Markdown datasheet of a logic cell (extracted corners beside the
    schematic ones) + the JSON results beside it."""
    from ..netlist.cdl import pin_order
    from ..netlist.logic import functions
    from . import logic_bench as L
    path = Path(path)
    rx = results_extracted or {}
    rs = results_schematic or {}
    fn = functions()[spec.function]
    cols = _cols(rx, rs)
    seq = fn.kind in ("latch", "dff")      # the cbit has rows of its own
    o = fn.outputs[0]
    out = [f"# {spec.name}", "",
           f"MCML {spec.function} ({fn.expr}), {len(fn.stages)} steering stage(s) of "
           f"{fn.levels} level(s), tail x{spec.tail_multiple}, "
           f"{spec.tail_current * 1e6:g} uA per x1 tail per stage, target swing "
           f"{spec.target_swing * 1e3:g} mV. Area: "
           + (f"{area_um2:.2f} um2." if area_um2 is not None else "— (no layout yet)."),
           "", f"Pins: {' '.join(pin_order(spec.function))} (every signal differential).",
           "", _logic_sizes(spec, fn), ""]
    if fn.kind == "cbit":
        out += _cbit_design(spec, fn, rx, rs)
    if not cols:
        out.append("No characterization results.")
    else:
        out += ["| Quantity | " + " | ".join(n for n, _ in cols) + " |",
                "|---|" + "---:|" * len(cols)]

        def row(label, get, scale=1.0, digits=1):
            out.append(f"| {label} | " + " | ".join(_fmt(get(r), scale, digits) for _, r in cols)
                       + " |")

        def txt(label, get):
            out.append(f"| {label} | " + " | ".join(str(get(r)) if get(r) not in (None, "") else "—"
                                                    for _, r in cols) + " |")

        row("Supply current, uA", lambda r: r.get("tail_current_a"), 1e6, 1)
        for net in (o, o + "N"):
            row(f"Swing {net} (VDD - low), mV", lambda r, n=net: _g(r, "swing_per_output_v", n),
                1e3, 0)
        row("DC gain (min over inputs)", lambda r: r.get("dc_gain"), 1, 2)
        row("Transitions simulated", lambda r: _g(r, "transitions", "n"), 1, 0)
        txt("Function correct after every step",
            lambda r: {True: "yes", False: "**NO**"}.get(
                r.get("function_ok") if "transitions" in r else None))
        txt("Function correct in every static state",
            lambda r: "yes" if not r.get("errors") else "**NO**")
        row("Min delay, ps", lambda r: _g(r, "transitions", "min_delay_s"), 1e12, 1)
        row("Max delay, ps", lambda r: _g(r, "transitions", "max_delay_s"), 1e12, 1)
        row("Spread max - min, ps", lambda r: _g(r, "transitions", "spread_s"), 1e12, 1)
        row("Spread bound (spec), ps", lambda r: _g(r, "transitions", "bound_s"), 1e12, 0)
        txt("Spread within bound",
            lambda r: (None if _g(r, "transitions", "bound_s") in (None,) or not math.isfinite(
                _g(r, "transitions", "bound_s") or math.nan)
                else "yes" if _g(r, "transitions", "within_bound") else "**NO**"))
        row("Glitching transitions", lambda r: _g(r, "transitions", "n_glitches"), 1, 0)
        if fn.kind == "cbit":
            for stem, what in (("ck_to_q", "CK to Q (count mode, S = 0)"),
                               ("sck_to_q", "SCK to Q (shift mode, S = 1)")):
                for edge in ("rise", "fall"):
                    row(f"{what} {edge}, ps", lambda r, k=f"{stem}_{edge}_s": r.get(k), 1e12, 1)
            for key, field, label in CBIT_CHECK_ROWS:
                row(f"{label}, ps", lambda r, k=key, f=field: _g(r, "constraints", k, f), 1e12, 1)
            row("Max toggle rate (count mode), GHz", lambda r: r.get("toggle_max_hz"), 1e-9, 2)
        if seq:
            row("Clock to Q rise, ps", lambda r: r.get("clk_to_q_rise_s"), 1e12, 1)
            row("Clock to Q fall, ps", lambda r: r.get("clk_to_q_fall_s"), 1e12, 1)
            if fn.kind == "latch":
                row("D to Q rise (transparent), ps", lambda r: r.get("d_to_q_rise_s"), 1e12, 1)
                row("D to Q fall (transparent), ps", lambda r: r.get("d_to_q_fall_s"), 1e12, 1)
            for k in ("setup_rise_s", "setup_fall_s", "hold_rise_s", "hold_fall_s"):
                kind, edge, _ = k.split("_")
                row(f"{kind.capitalize()} (D {edge}), ps", lambda r, k=k: _g(r, "constraints", k),
                    1e12, 1)
            if fn.kind == "dff":
                row("Max toggle rate (divide by two), GHz", lambda r: r.get("toggle_max_hz"), 1e-9, 2)
        row("Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV", lambda r: _g(r, "headroom", "headroom_v"),
            1e3, 0)
        row("Tail margin Vds - Vdsat, mV", lambda r: _g(r, "headroom", "margin_v"), 1e3, 0)
        for pin in pin_order(spec.function)[:2 * len(fn.inputs)] + ("RFN", "RFP"):
            row(f"Pin capacitance {pin}, fF", lambda r, p=pin: _g(r, "pin_cap_f", p), 1e15, 2)
        row("RFP from the replica, V", lambda r: _g(r, "bias", "rfp_v"), 1, 3)
        out.append("")
        # where the extremes occur
        out += ["## Delay extremes", ""]
        for name, r in cols:
            tr = r.get("transitions") or {}
            out.append(f"- {name}: min {_ps(tr.get('min_delay_s'))} ps at `{tr.get('min_at') or '—'}`, "
                       f"max {_ps(tr.get('max_delay_s'))} ps at `{tr.get('max_at') or '—'}`"
                       + (f"; worst glitch {tr['max_glitch_v'] * 1e3:.0f} mV differential at "
                          f"`{tr['max_glitch_at']}`" if tr.get("max_glitch_v") is not None else ""))
        out.append("")
        # headroom at ss
        for src, rr in (("extracted", rx), ("schematic", rs)):
            h = _g(rr, "ss", "headroom")
            if h:
                lv = ", ".join(f"{v * 1e3:.0f}" for v in h["vds_levels_v"])
                out += ["## Headroom at ss (1.08 V, 125 C, " + src + ")", "",
                        f"Worst ON path (stage {h['stage']}, state {h['state']}, gates "
                        f"{' / '.join(h['gates_on'])}): Vds of the levels [bottom, top] = [{lv}] mV, "
                        f"Vds(tail) {h['vds_tail_v'] * 1e3:.0f} mV, Vdsat(tail) "
                        f"{h['vdsat_tail_v'] * 1e3:.0f} mV, output low {h['v_low_v']:.3f} V "
                        f"(swing {h['swing_v'] * 1e3:.0f} mV). Headroom VDD - swing - sum(Vds) - "
                        f"Vdsat = {h['headroom_v'] * 1e3:.0f} mV; tail margin Vds - Vdsat = "
                        f"{h['margin_v'] * 1e3:.0f} mV"
                        + (" (NEGATIVE: tail in triode)." if h["margin_v"] < 0 else "."), ""]
                break
        # NLDM excerpt
        tt = rx.get("tt") or rs.get("tt")
        if tt and tt.get("arcs"):
            src = "extracted" if rx.get("tt") else "schematic"
            mid = B.NLDM_SLEWS.index(B.INPUT_SLEW) if B.INPUT_SLEW in B.NLDM_SLEWS else 0
            out += [f"## Timing arcs at tt ({src}), input slew {B.NLDM_SLEWS[mid] * 1e12:g} ps", "",
                    "| Arc | sense | " + " | ".join(f"rise/fall {c * 1e15:g} fF, ps"
                                                   for c in B.NLDM_LOADS) + " |",
                    "|---|---|" + "---:|" * len(B.NLDM_LOADS)]
            for a in tt["arcs"]:
                cells = [f"{_ps(a['cell_rise'][mid][j])} / {_ps(a['cell_fall'][mid][j])}"
                         for j in range(len(B.NLDM_LOADS))]
                out.append(f"| {a['related']} -> {a['pin']} | {a['sense']} | " + " | ".join(cells) + " |")
            out += ["", "Worst case over the side-input conditions that sensitize the arc; "
                    "per condition and the 20-80 % transitions in the JSON.", ""]
        for name, r in cols:
            for e in (r.get("errors") or []) + (_g(r, "transitions", "errors") or []):
                out.append(f"Error ({name}): {e}  ")
            for w in r.get("warnings") or []:
                out.append(f"Warning ({name}): {w}  ")
        out.append("")
    out += [
        "## Bench",
        "",
        "- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one "
        "x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal "
        "replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC "
        "during transients.",
        f"- Inputs: ideal differential sources between VDD and VDD - swing, "
        f"{B.INPUT_SLEW * 1e12:g} ps 20-80 %. Output load: one schematic {L.LOAD_CELL} "
        "input on the output pair.",
        "- Transitions: one transient (rerun with longer steps if an output has not "
        "settled at the end of a step). Combinational cells: every ordered transition "
        "between input vectors once (an Eulerian circuit of the complete digraph on the "
        "2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then "
        "again with D complemented; a step where CK closes as D changes is a race, "
        "checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D "
        "history), D changing alternately half way through CK=1 and "
        f"{L.D_AFTER_FALL:g} half period after CK falls (so D has settled well before the "
        "capturing edge: CK->Q, not the setup push-out). Delay: the causing input's "
        "differential crossing to the output's differential crossing (the last one, if "
        "the output glitches); after every step the output must have the function's value "
        f"(sign: else an error); short of {L.SETTLE_FRACTION * 100:g} % of its DC level "
        "is a warning. Run at " + " and ".join(L.TRANSITION_CORNERS) + " (with the toggle "
        "rate); the other corners run the static states, the Liberty tables and setup/hold "
        "only (their function is checked in every static state).",
        "- Headroom: operating point of every stage in every static input state (latches "
        "brought to their state by their own clock); the ON path (largest current) of "
        "each level; reported: the path with the smallest tail margin.",
        "- Setup / hold (sequential): D offset from the related clock edge (dff rising, "
        "latch falling) searched in parallel copies "
        f"({L.SEARCH_POINTS} points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] "
        "(hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a "
        f"{L.CONSTRAINT_RESOLUTION * 1e12:g} ps window); criterion: Q holds the intended value, "
        f"right sign and beyond {L.CAPTURE_FRACTION * 100:g} % of its level, {L.CHECK_AFTER:g} half "
        "periods of the bench clock after the edge (just before the next capturing edge).",
        "- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q "
        f"crosses once per period and reaches {B.TOGGLE_FRACTION * 100:g} % of the DC "
        "differential swing (k-ary frequency search).",
        f"- Pin capacitance: AC at {B.CAP_FREQ / 1e9:g} GHz, mean of two input states "
        "(dff: slave held by 100 kOhm on Q/QN in that OP only).",
        f"- NLDM (JSON, Liberty): input slews {', '.join(f'{s * 1e12:g}' for s in B.NLDM_SLEWS)} "
        f"ps x loads {', '.join(f'{c * 1e15:g}' for c in B.NLDM_LOADS)} fF on each output; "
        "crossing to crossing, 20-80 % transitions.",
        "",
    ]
    if fn.kind == "cbit":
        out[-1:-1] = [
            "- Counter bit: the transitions run in shift mode (S = 1) as the dff's with D = SI "
            "and CK = SCK, then with CK pulsing while not selected, then in count mode (S = 0) "
            "over every ordered pair of {CK edge, SCK pulse, SI toggle} (a de Bruijn sequence "
            "B(3, 2), twice: with either Q), then through mode switches with either Q; every "
            "S change falls where CK = SCK = 0. The spread is over every timed CK->Q and "
            "SCK->Q. Setup / hold: SI against SCK as the dff's D (S = 1); S against SCK and "
            "against CK (see the protocol above). Toggle: count mode, Q toggles on CK by "
            "itself (S = 0, SCK = SI = 0).",
        ]
    path.write_text("\n".join(out))
    write_results_json(spec, results_extracted, results_schematic, area_um2,
                       path.with_suffix(".json"), bench=logic_bench_settings(fn.kind))
    return path


# the cbit's constraints as measured: (results key, field, datasheet label)
CBIT_CHECK_ROWS = (
    ("SI/SCK", "setup_rise_s", "Setup SI rise against SCK"),
    ("SI/SCK", "setup_fall_s", "Setup SI fall against SCK"),
    ("SI/SCK", "hold_rise_s", "Hold SI = 1 after SCK rises"),
    ("SI/SCK", "hold_fall_s", "Hold SI = 0 after SCK rises"),
    ("S/SCK", "setup_rise_s", "Setup S rise (enter shift) against SCK"),
    ("S/SCK", "setup_fall_s", "Setup S fall (leave shift) against SCK"),
    ("S/SCK", "hold_rise_s", "Hold S = 1 after SCK rises"),
    ("S/CK", "setup_fall_s", "Setup S fall (enter count) against CK"),
    ("S/CK", "setup_rise_s", "Setup S rise (leave count) against CK"),
    ("S/CK", "hold_fall_s", "Hold S = 0 after CK rises"),
)


def _cbit_design(spec: CellSpec, fn, rx: dict, rs: dict) -> list:
    """The counter bit's design statement: what the muxes steer, why they
    are stages of their own, what that costs, and the protocol for S."""
    src, res = ("extracted", rx) if rx else ("schematic", rs)
    r = (res.get("tt") or next(iter(res.values()), {})) if res else {}
    cur = r.get("tail_current_a") if r else None
    per = spec.tail_current * spec.tail_multiple
    cost = (f"{len(fn.stages)} tails of {per * 1e6:g} uA, {len(fn.stages) * per * 1e6:g} uA "
            f"nominal ({_fmt(cur, 1e6, 1)} uA measured, {src} tt), twice the dff's two tails")
    return [
        "## Design",
        "",
        "Two 2:1 muxes in front of the dff, each a steering stage of its own with S on the "
        "bottom level: the clock mux K = S ? SCK : CK steers the tail into the SCK pair "
        "(S = 1) or the CK pair (S = 0); the data mux DM = S ? SI : ~Q into the SI pair or "
        "the Q pair taken crossed (~Q, no inverter: a differential signal inverts by swapping "
        "its wires). The dff's master (K at the bottom, DM on top, transparent while K = 0) "
        "and slave (K at the bottom, M on top, transparent while K = 1) follow unchanged. "
        "S = 0 counts: K = CK and the master takes ~Q, so Q toggles on every rising CK. "
        "S = 1 shifts: K = SCK and the master takes SI.",
        "",
        "Why two stages more than the dff: under the two-level rule a stage is one tail "
        "under at most two levels of pairs, and each latch already uses both (its clock "
        "pair at the bottom, data and hold pairs on top). A select under the latches' clock "
        "and data pairs would be a third level (S, then CK / SCK, then the data), so each "
        "mux becomes a stage of its own whose output drives the latches like a cell input "
        "(the same levels, no level shift). "
        f"Cost: {cost}; the clock mux adds one stage to every clock-to-Q (see the table).",
        "",
        "Protocol for S: **S changes only while CK = SCK = 0.** The clock mux passes "
        "whichever clock S selects, so S changing while the selected or the newly selected "
        "clock is high would cut or make an edge of K. In timing terms: S must have switched "
        "before the next rising edge of either clock (its setup against SCK and against CK; "
        "the Liberty carries max(measured, 0)), and may change only after the clock of the "
        "last edge has fallen, which covers its measured hold (S held in the edge's mode "
        "after the edge). Against SCK the edges of S are entering shift mode (the next SCK "
        "edge must take SI) and leaving it (the next SCK edge must clock nothing); against "
        "CK the same for count mode. S turning, after a rising clock, to the mode of the "
        "clock that is high would itself make an edge of K: that is what the protocol "
        "forbids, and it has no hold time. The setup values below come from the capture "
        f"criterion of the bench; where a late S still captures correctly (the mux "
        "makes the edge when S arrives) the search reports the value at its limit.",
        "",
    ]
