"""The LEF against the GDS it abstracts: every pin rectangle of the LEF lies
on metal of that pin's net in the GDS, on the same layer, and every port of
the cell's CDL is a pin of the LEF (tuned-tally specification, section 10.4:
a LEF pin moved off its shape is caught).

Independent of the LEF writer (views/lef.py grows a pin from its label
through Via1 by hand): the nets here are KLayout's own net extraction
(LayoutToNetlist) of Metal1..Metal5 and Via1..Via4, named by the labels on
the kit's text layers (n/25) and pin shapes (n/2).

    python -m tuned_tally.verify.lef_gds --gds G --lef L --cdl C --cell NAME

Exit 0: every pin on its net; 1: a problem a line on stderr; 2: bad input.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from ..errors import TallyError
from ..views.lef import METALS, VIA1, VIA2, VIA3, VIA4

VIAS = (VIA1, VIA2, VIA3, VIA4)        # between METALS[i] and METALS[i + 1]
_PIN = re.compile(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", re.S | re.M)
_LAYER_OR_RECT = re.compile(r"LAYER (\S+) ;|RECT (\S+) (\S+) (\S+) (\S+) ;")


def lef_pins(text: str, cell: str) -> dict[str, list[tuple[str, kdb.DBox]]]:
    """PIN name -> [(layer, rect um)] of MACRO `cell` (the port geometry)."""
    m = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\s*$", text, re.S | re.M)
    if m is None:
        raise TallyError("LEF", cell, "no such MACRO")
    body = m.group(1).split("\n  OBS\n")[0]
    pins: dict[str, list] = {}
    for pm in _PIN.finditer(body):
        layer, rects = None, []
        for lm in _LAYER_OR_RECT.finditer(pm.group(2)):
            if lm.group(1):
                layer = lm.group(1)
            else:
                rects.append((layer, kdb.DBox(*(float(lm.group(k)) for k in range(2, 6)))))
        pins[pm.group(1)] = rects
    return pins


def cdl_ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} (.*)$", text, re.M | re.I)
    if m is None:
        raise TallyError("CDL", cell, "no such .SUBCKT")
    return m.group(1).split()


def net_metal(gds: Path, cell: str) -> dict[str, dict[str, kdb.Region]]:
    """Net name -> {metal name: its shapes (dbu)} by KLayout's net extraction."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise TallyError(str(gds), cell, "cell not in GDS")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    metals, texts = [], []
    for name, drw, pin, txt in METALS:
        reg = l2n.make_layer(f"{name}_drw")
        for ld in (drw, pin):
            li = ly.find_layer(*ld)
            if li is not None:
                reg += l2n.make_layer(li, f"{name}_{ld[1]}")
        metals.append(reg)
        li = ly.find_layer(*txt)
        texts.append(l2n.make_text_layer(li, f"{name}_txt") if li is not None else None)
    cuts = []
    for i, ld in enumerate(VIAS):
        li = ly.find_layer(*ld)
        cuts.append(l2n.make_layer(li, f"via{i + 1}") if li is not None else None)
    for i, reg in enumerate(metals):
        l2n.connect(reg)
        if texts[i] is not None:
            l2n.connect(reg, texts[i])
        if i < len(cuts) and cuts[i] is not None:
            l2n.connect(cuts[i])
            l2n.connect(reg, cuts[i])
            l2n.connect(cuts[i], metals[i + 1])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    out: dict[str, dict[str, kdb.Region]] = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        for (name, *_), reg in zip(METALS, metals):
            out.setdefault(net.name, {})[name] = l2n.shapes_of_net(net, reg, True)
    return out


def check(gds: Path, lef: Path, cdl: Path, cell: str) -> list[str]:
    """Every problem, a line each: a pin rectangle off its net's metal, a CDL
    port without a LEF pin, a LEF pin that is no CDL port."""
    try:
        lef_text, cdl_text = Path(lef).read_text(), Path(cdl).read_text()
    except OSError as e:
        raise TallyError(str(e.filename), "(file)", f"cannot read: {e.strerror}") from None
    pins = lef_pins(lef_text, cell)
    ports = cdl_ports(cdl_text, cell)
    nets = net_metal(Path(gds), cell)
    dbu = 0.001
    problems = [f"{p}: a port of the CDL with no LEF pin" for p in ports if p not in pins]
    problems += [f"{p}: a LEF pin that is no port of the CDL" for p in pins if p not in ports]
    for name, rects in pins.items():
        if not rects:
            problems.append(f"{name}: a LEF pin without a rectangle")
        for layer, box in rects:
            metal = nets.get(name, {}).get(layer)
            rect = kdb.Region(kdb.Box(round(box.left / dbu), round(box.bottom / dbu),
                                      round(box.right / dbu), round(box.top / dbu)))
            off = rect - metal if metal is not None else rect
            if not off.is_empty():
                b = off.bbox()
                problems.append(f"{name}: RECT {box.left:g} {box.bottom:g} {box.right:g} "
                                f"{box.top:g} on {layer} leaves the net's metal over "
                                f"({b.left * dbu:g}, {b.bottom * dbu:g}; {b.right * dbu:g}, "
                                f"{b.top * dbu:g})")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tuned_tally.verify.lef_gds")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--lef", required=True, type=Path)
    ap.add_argument("--cdl", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        problems = check(a.gds, a.lef, a.cdl, a.cell)
    except TallyError as e:
        print(f"lef_gds: {e}", file=sys.stderr)
        return 2
    for p in problems:
        print(f"lef_gds: {a.cell}: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
