"""Behavioural Verilog model of one MCML cell with a specify block (ns)."""
from __future__ import annotations

from pathlib import Path

from ..errors import TallyError
from ..spec import CellSpec

# Cell function -> expression of Z over the true-polarity inputs (ZN = ~Z).
FUNCTIONS = {
    "buf": "A",
}
# (input, output) paths written in the specify block.
PATHS = (("A", "Z"), ("AN", "ZN"), ("A", "ZN"), ("AN", "Z"))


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


def verilog_text(spec: CellSpec, cell_name: str, delays: dict) -> str:
    if spec.function not in FUNCTIONS:
        raise TallyError(spec.source or "spec", "function",
                         f"no Verilog function for {spec.function!r}")
    expr = FUNCTIONS[spec.function]
    L = ["// tuned_tally: behavioural model of an MCML cell (differential).",
         f"// function {spec.function}: Z = {expr}, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.",
         "`timescale 1ns/1ps",
         "`celldefine",
         f"module {cell_name} (A, AN, Z, ZN, RFN, RFP, VDD, VSS);",
         "  input A, AN;",
         "  output Z, ZN;",
         "  inout RFN, RFP;",
         "  inout VDD, VSS;",
         "",
         f"  assign Z = {expr};",
         "  assign ZN = ~Z;",
         "",
         "  specify"]
    for inp, out in PATHS:
        r, f = _delay(delays, inp, out)
        L.append(f"    ({inp} => {out}) = ({r:.4f}, {f:.4f});")
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def write_verilog(spec: CellSpec, cell_name: str, out_path, delays: dict) -> Path:
    out_path = Path(out_path)
    tmp = out_path.with_suffix(out_path.suffix + ".tmp")
    tmp.write_text(verilog_text(spec, cell_name, delays))
    tmp.replace(out_path)
    return out_path
