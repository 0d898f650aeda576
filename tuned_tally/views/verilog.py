"""Behavioural Verilog model of one MCML cell with a specify block (ns).

Generated from the function registry (tuned_tally.netlist.logic): a
combinational cell assigns Z from its expression over the true input pins,
a latch (transparent while CK = 1) is an `always @*`, a flip-flop an
`always @(posedge CK)`, the counter bit an `always @(posedge K)` with
K = S ? SCK : CK (Q takes SI when S = 1, toggles when S = 0; its paths are
conditional on S, its $setup / $hold are SI and S against SCK and S against
CK); every complement output is `~` of its true output.
The complement input pins (XN) appear in the specify block only: one path
per timing arc of the Liberty view (tuned_tally.views.liberty.expected_arcs),
edge-sensitive from CK / CKN, and $setup / $hold of D against the edge that
closes the latch (falling CK) or clocks the flip-flop (rising CK).
"""
from __future__ import annotations

from pathlib import Path

from ..errors import TallyError
from ..spec import CellSpec
from .liberty import (UNATE, arc_when, expected_arcs, liberty_data_from_results,
                      resolve_arcs)

# the cbit's timing checks: (data pin, related clock); $setup / $hold limits
# ns under the keys "setup:PIN/CLOCK" and "hold:PIN/CLOCK" of the delays dict
CBIT_CHECKS = (("SI", "SCK"), ("S", "SCK"), ("S", "CK"))


def _fn(function: str):
    from ..netlist.logic import functions
    return functions().get(function)


def _delay(delays: dict, inp: str, out: str) -> tuple[float, float]:
    """(rise, fall) in ns for one path.

    delays: {"rise": ns, "fall": ns} for every path, optionally overridden per
    path by keys "A->Z" (or tuples ("A", "Z")) mapping to (rise_ns, fall_ns).
    """
    for key in (f"{inp}->{out}", (inp, out)):
        if key in delays:
            r, f = delays[key]
            return float(r), float(f)
    try:
        return float(delays["rise"]), float(delays["fall"])
    except KeyError as e:
        raise TallyError("delays", str(e.args[0]), "missing (ns)") from None


def _paths(function: str) -> list:
    """(input, output, sense) in file order: per true input X and true output O,
    X->O, XN->ON, X->ON, XN->O (those that are arcs)."""
    fn = _fn(function)
    arcs = {(i, o): s for o, i, s in expected_arcs(function)}
    out = []
    for o in fn.outputs:
        for x in fn.inputs:
            for i, p in ((x, o), (x + "N", o + "N"), (x, o + "N"), (x + "N", o)):
                if (i, p) in arcs:
                    out.append((i, p, arcs[(i, p)]))
    return out


def verilog_text(spec: CellSpec, cell_name: str, delays: dict) -> str:
    from ..netlist import pin_order
    fn = _fn(spec.function)
    if fn is None:
        raise TallyError(spec.source or "spec", "function",
                         f"no Verilog function for {spec.function!r}")
    pins = pin_order(spec.function)
    ins = [p for s in fn.inputs for p in (s, s + "N")]
    outs = [p for s in fn.outputs for p in (s, s + "N")]
    if fn.kind == "comb":
        o = fn.outputs[0]
        note = f"Z = {fn.expr}, ZN = ~Z"
        body = [f"  assign {o} = {fn.expr};", f"  assign {o}N = ~{o};"]
    elif fn.kind == "cbit":
        note = ("K = S ? SCK : CK; on the rising edge of K, Q takes SI (S = 1, shift) or "
                "toggles (S = 0, count), QN = ~Q; S changes only while CK = SCK = 0")
        body = ["  reg IQ;", "  wire K = S ? SCK : CK;",
                "  always @(posedge K) IQ <= S ? SI : ~IQ;", "  assign Q = IQ;", "  assign QN = ~IQ;"]
    else:
        note = ("Q follows D while CK = 1 and holds while CK = 0, QN = ~Q" if fn.kind == "latch"
                else "Q takes D on the rising edge of CK, QN = ~Q")
        trig = "always @*" if fn.kind == "latch" else "always @(posedge CK)"
        stmt = "if (CK) IQ = D;" if fn.kind == "latch" else "IQ <= D;"
        body = ["  reg IQ;", f"  {trig} {stmt}", "  assign Q = IQ;", "  assign QN = ~IQ;"]
    L = ["// tuned_tally: behavioural model of an MCML cell (differential).",
         f"// function {spec.function}: {note}. RFN/RFP are analog bias, VDD/VSS supplies.",
         "`timescale 1ns/1ps",
         "`celldefine",
         f"module {cell_name} ({', '.join(pins)});",
         f"  input {', '.join(ins)};",
         f"  output {', '.join(outs)};",
         "  inout RFN, RFP;",
         "  inout VDD, VSS;",
         "",
         *body,
         "",
         "  specify"]
    for inp, out, sense in _paths(spec.function):
        r, f = _delay(delays, inp, out)
        if sense in UNATE:
            L.append(f"    ({inp} => {out}) = ({r:.4f}, {f:.4f});")
        else:
            edge = "posedge" if sense == "rising_edge" else "negedge"
            when = arc_when(fn, inp)
            if fn.kind == "cbit" and inp.startswith("CK"):
                pol, data = "-", out         # count mode: the output toggles
            else:
                pol, data = ("+" if out == "Q" else "-"), ("SI" if fn.kind == "cbit" else "D")
            cond = f"if ({when.replace(' & ', ' && ')}) " if when else ""
            L.append(f"    {cond}({edge} {inp} => ({out} {pol}: {data})) = ({r:.4f}, {f:.4f});")
    if fn.kind == "cbit":
        for pin, clock in CBIT_CHECKS:
            try:
                su, ho = float(delays[f"setup:{pin}/{clock}"]), float(delays[f"hold:{pin}/{clock}"])
            except KeyError as e:
                raise TallyError("delays", str(e.args[0]), "missing (ns)") from None
            for ck, e in ((clock, "posedge"), (clock + "N", "negedge")):
                for dp in (pin, pin + "N"):
                    L.append(f"    $setup({dp}, {e} {ck}, {su:.4f});")
                    L.append(f"    $hold({e} {ck}, {dp}, {ho:.4f});")
    if fn.kind in ("latch", "dff"):
        try:
            su, ho = float(delays["setup"]), float(delays["hold"])
        except KeyError as e:
            raise TallyError("delays", str(e.args[0]), "missing (ns)") from None
        e_ck, e_ckn = ("negedge", "posedge") if fn.kind == "latch" else ("posedge", "negedge")
        for ck, e in (("CK", e_ck), ("CKN", e_ckn)):
            for dp in ("D", "DN"):
                L.append(f"    $setup({dp}, {e} {ck}, {su:.4f});")
                L.append(f"    $hold({e} {ck}, {dp}, {ho:.4f});")
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def _interp(xs, ys, table, x, y) -> float:
    """Bilinear interpolation (linear extrapolation outside) of an NLDM table."""
    def seg(v, axis):
        k = 0
        while k < len(axis) - 2 and v > axis[k + 1]:
            k += 1
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, u = seg(x, xs)
    j, w = seg(y, ys)
    t = table
    return ((1 - u) * (1 - w) * t[i][j] + u * (1 - w) * t[i + 1][j]
            + (1 - u) * w * t[i][j + 1] + u * w * t[i + 1][j + 1])


def verilog_delays(spec: CellSpec, res: dict, corner: str = "tt",
                   slew_s: float | None = None, load_f: float | None = None) -> dict:
    """The delays dict of write_verilog from one corner's results: per path
    (rise, fall) ns read from the NLDM tables at input slew `slew_s` (default
    the bench's INPUT_SLEW) and load `load_f` (default the cell's input_cap_f,
    i.e. fan-out 1); "setup" / "hold" in ns for sequential cells."""
    if slew_s is None:
        from ..characterize.bench import INPUT_SLEW
        slew_s = INPUT_SLEW
    d = liberty_data_from_results(corner, res)
    if load_f is None:
        load_f = d.input_cap_pf * 1e-12
    x, y = slew_s * 1e9, load_f * 1e12
    out = {}
    for o, i, _s, tables in resolve_arcs(spec.function, d, f"results[{corner!r}]"):
        r = _interp(d.slews_ns, d.loads_pf, tables["cell_rise"], x, y)
        f = _interp(d.slews_ns, d.loads_pf, tables["cell_fall"], x, y)
        out[f"{i}->{o}"] = (r, f)
    if d.checks:
        # one limit per check: the larger of the data's rise and fall
        for pin, clock, vals in d.checks:
            for kind in ("setup", "hold"):
                v = [x for x in vals[kind] if x is not None]
                if v:
                    out[f"{kind}:{pin}/{clock}"] = max(v)
    elif d.setup_ns is not None:
        out["setup"] = d.setup_ns
    if not d.checks and d.hold_ns is not None:
        out["hold"] = d.hold_ns
    return out


def write_verilog(spec: CellSpec, cell_name: str, out_path, delays: dict) -> Path:
    out_path = Path(out_path)
    text = verilog_text(spec, cell_name, delays)
    tmp = out_path.with_suffix(out_path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out_path)
    return out_path
