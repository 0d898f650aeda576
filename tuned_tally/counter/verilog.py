"""Structural Verilog model of a counter column (tuned-tally specification,
section 8.3), read from the column's plan (`plan.py`): module `spec.name`
with the column's pins, one instance of a library cell module per plan
instance (counter bits, dummy bit, taps and channel fill), connected by
name, and a wire for every internal net (Q<i>/QN<i> of the bits below the
last, DUMMY_Q/DUMMY_QN of the dummy bit).  The cells' behaviour and timing
come from their library models (library/verilog/CELL.v).
"""
from __future__ import annotations

from pathlib import Path

from ..spec.counter_spec import CounterSpec
from . import plan
from .files import write_atomic

# the column's pin directions (plan.COLUMN_PINS holds the order)
INPUTS = ("CK", "CKN", "SCK", "SCKN", "S", "SN", "SI", "SIN")
OUTPUTS = ("Q", "QN")
INOUTS = plan.SUPPLY


def _directions() -> list[tuple[str, str]]:
    out = []
    for p in plan.COLUMN_PINS:
        if p in INPUTS:
            out.append(("input", p))
        elif p in OUTPUTS:
            out.append(("output", p))
        elif p in INOUTS:
            out.append(("inout", p))
        else:
            raise ValueError(f"column pin {p} has no direction")
    return out


def internal_nets(spec: CounterSpec) -> list[str]:
    """The nets between instances that are not column pins, in the order
    the instances first reach them."""
    return [n for n in plan.nets(spec) if n not in plan.COLUMN_PINS]


def column_verilog(spec: CounterSpec) -> str:
    insts = plan.instances(spec)
    lines = [
        f"// tuned_tally: structural model of the counter column {spec.name}.",
        f"// {spec.kind} count/shift, {spec.bits} bits of {spec.bit_cell} and a dummy bit "
        f"(S = 0: count rising CK; S = 1: shift SI in on rising SCK, Q = the last bit, "
        f"most significant first).",
        "// Generated from the counter spec; the cells are the library's models.",
        "`timescale 1ns/1ps",
        f"module {spec.name} ({', '.join(plan.COLUMN_PINS)});",
    ]
    for d, p in _directions():
        lines.append(f"  {d} {p};")
    nets = internal_nets(spec)
    if nets:
        lines.append("")
        for n in nets:
            lines.append(f"  wire {n};")
    lines.append("")
    for inst in insts:
        conns = ", ".join(f".{pin}({net})" for pin, net in inst.pins)
        lines.append(f"  {inst.cell} {inst.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_column_verilog(spec: CounterSpec, path) -> Path:
    """Write the model to `path` through a temporary file beside it, so a
    failed run leaves no half-written view."""
    # every error is raised before anything is written
    return write_atomic(path, column_verilog(spec))
