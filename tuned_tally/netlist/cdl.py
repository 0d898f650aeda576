"""CDL netlists written from the cell spec alone.

This module must not import the layout code: the CDL is the independent
statement LVS checks the layout against.  Devices are written as M cards with
the kit's LVS names (sg13_lv_nmos / sg13_lv_pmos) and their total width; the
kit LVS merges the layout's parallel fingers before comparing.
"""
from __future__ import annotations

from pathlib import Path

from ..spec import CellSpec

# One name per pin across CDL, LEF, Liberty and Verilog.
PIN_ORDER = ("A", "AN", "Z", "ZN", "RFN", "RFP", "VDD", "VSS")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def _um(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


def buf_devices(spec: CellSpec):
    """(name, drain, gate, source, bulk, model, W_total, L) of an MCML buffer.

    The pair steers the tail current: A high pulls ZN low, so Z follows A.
    """
    m = spec.tail_multiple
    return [
        ("MTAIL", "T", "RFN", "VSS", "VSS", NMOS, spec.tail.w * m, spec.tail.l),
        ("MA", "ZN", "A", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
        ("MAN", "Z", "AN", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
        ("MLZN", "ZN", "RFP", "VDD", "VDD", PMOS, spec.load.w * m, spec.load.l),
        ("MLZ", "Z", "RFP", "VDD", "VDD", PMOS, spec.load.w * m, spec.load.l),
    ]


DEVICES = {"buf": buf_devices}


def cell_cdl(spec: CellSpec) -> str:
    lines = [f"* {spec.name}: MCML {spec.function}, tail x{spec.tail_multiple}",
             f"* written from {spec.source or 'spec'} by tuned_tally.netlist",
             f".SUBCKT {spec.name} {' '.join(PIN_ORDER)}"]
    for name, d, g, s, b, model, w, l in DEVICES[spec.function](spec):
        lines.append(f"{name} {d} {g} {s} {b} {model} W={_um(w)} L={_um(l)}")
    lines.append(f".ENDS {spec.name}")
    return "\n".join(lines) + "\n"


def write_cdl(spec: CellSpec, path: Path) -> Path:
    path = Path(path)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(cell_cdl(spec))
    tmp.replace(path)
    return path
