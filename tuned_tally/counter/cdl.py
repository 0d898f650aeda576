"""The column's CDL, written from the counter spec alone.

A schematic that does not come from the layout (tuned-tally specification,
section 8.3: "a CDL from the counter spec"): the subckt of every library cell
the column uses, each written from its own cell spec (cells/NAME.yaml)
through tuned_tally.netlist.cell_cdl, then the column's subckt with one X
card per instance of plan.instances, pins in the cell's own order.  Nothing
here reads a layout or a build folder; the kit LVS compares the column's
layout with this text, and the bench simulates it.

The column's ports are plan.COLUMN_PINS; the nets between the bits (Q0 QN0
.. and the dummy's outputs) are internal nets of the subckt, not ports.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from ..errors import TallyError
from ..netlist import cell_cdl
from ..spec import load_cell_spec
from ..spec.counter_spec import CounterSpec
from . import plan
from .files import write_atomic

# the package's own cell specs (a library checkout: <root>/cells/NAME.yaml)
PACKAGE_CELLS = Path(__file__).resolve().parents[2] / "cells"


def cells_dir(spec: CounterSpec) -> Path:
    """Folder of the cell specs the column is made of: cells/ beside the
    counter spec's own folder (counters/NAME.yaml -> cells/), else the package's."""
    if spec.source:
        d = Path(spec.source).resolve().parent.parent / "cells"
        if d.is_dir():
            return d
    return PACKAGE_CELLS


def cell_spec_path(spec: CounterSpec, cell: str) -> Path:
    path = cells_dir(spec) / f"{cell}.yaml"
    if not path.exists():
        raise TallyError(spec.source or spec.name, "drive" if cell == spec.bit_cell else "(cells)",
                         f"the column needs cell {cell}, and {path} does not exist")
    return path


def cell_spec(spec: CounterSpec, cell: str):
    """The library cell's spec; its source named as cells/NAME.yaml (the text
    does not depend on where the checkout sits)."""
    cs = load_cell_spec(cell_spec_path(spec, cell))
    return dataclasses.replace(cs, source=f"cells/{cell}.yaml")


def used_cells(spec: CounterSpec) -> list[str]:
    """Library cells of the column, in the order of their first instance."""
    out: list[str] = []
    for inst in plan.instances(spec):
        if inst.cell not in out:
            out.append(inst.cell)
    return out


def column_cdl(spec: CounterSpec) -> str:
    lines = [f"* {spec.name}: MCML {spec.kind} {spec.mode} column, {spec.bits} bits "
             f"of {spec.bit_cell} and a dummy load",
             f"* written from {spec.source or 'spec'} by tuned_tally.counter.cdl",
             ""]
    for cell in used_cells(spec):
        lines.append(cell_cdl(cell_spec(spec, cell)).rstrip("\n"))
        lines.append("")
    lines.append(f".SUBCKT {spec.name} {' '.join(plan.COLUMN_PINS)}")
    for inst in plan.instances(spec):
        lines.append(f"{inst.name} {' '.join(net for _, net in inst.pins)} {inst.cell}")
    lines.append(f".ENDS {spec.name}")
    return "\n".join(lines) + "\n"


def write_column_cdl(spec: CounterSpec, path) -> Path:
    """Write column_cdl(spec) to `path` atomically (a temporary file beside it,
    renamed over it): a reader never sees half a file."""
    # every error is raised before anything is written
    return write_atomic(path, column_cdl(spec))
