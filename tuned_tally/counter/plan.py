"""The column's netlist and its rows, from the counter spec alone.

Both the CDL (the schematic LVS compares the layout with) and the layout
read this: the layout places these instances in these rows and draws these
connections; nothing here looks at geometry.

Ripple count/shift column of `bits` counter bits (tuned-tally specification,
section 8): bit 0 counts the column's CK (the hit pulse); bit i > 0 counts
the falling edge of bit i-1, so its CK is bit i-1's QN (and CKN its Q);
in shift mode (S = 1) bit i takes bit i-1's Q on SCK (SI of bit 0 is the
column's SI), so the count leaves at the last bit's Q, most significant bit
first.  A dummy bit on top loads the last bit exactly as a next bit would
(section 8.2): its CK/CKN and SI/SIN are the last bit's outputs, its own
outputs drive nothing.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..spec.counter_spec import CounterSpec

# the column's pins, in CDL / LEF / Verilog order: the bit's own pin names
COLUMN_PINS = ("CK", "CKN", "SCK", "SCKN", "S", "SN", "SI", "SIN", "Q", "QN",
               "RFN", "RFP", "VDD", "VSS")
SUPPLY = ("RFN", "RFP", "VDD", "VSS")
TAP_CELL = "mcml_tap"
# the dummy bit's own outputs drive nothing (section 8.2: it is only a load)
UNLOADED = ("DUMMY_Q", "DUMMY_QN")
# a channel beside the bit: fill wide enough for the column's vertical lines
CHANNEL_FILL = "mcml_fill8"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple          # ((cell pin, column net), ...) in the cell's pin order


def q_net(i: int, bits: int) -> tuple[str, str]:
    """(Q, QN) net names of bit i: the last bit's are the column's pins;
    the others carry a label Q<i>/QN<i> (the bench reads every bit)."""
    return ("Q", "QN") if i == bits - 1 else (f"Q{i}", f"QN{i}")


def bit_pins(spec: CounterSpec, i: int) -> dict:
    """Cell pin -> column net of bit i (i == spec.bits: the dummy load)."""
    n = spec.bits
    if i == 0:
        ck, ckn, si, sin = "CK", "CKN", "SI", "SIN"
    else:
        q, qn = q_net(i - 1, n)
        ck, ckn, si, sin = qn, q, q, qn
    if i < n:
        q, qn = q_net(i, n)
    else:
        q, qn = UNLOADED
    return {"CK": ck, "CKN": ckn, "SCK": "SCK", "SCKN": "SCKN", "S": "S", "SN": "SN",
            "SI": si, "SIN": sin, "Q": q, "QN": qn,
            "RFN": "RFN", "RFP": "RFP", "VDD": "VDD", "VSS": "VSS"}


def bit_name(spec: CounterSpec, i: int) -> str:
    return f"XBIT{i}" if i < spec.bits else "XDUMMY"


def rows(spec: CounterSpec) -> list[list[Instance]]:
    """Row r (0 = bottom) left to right: tap, channel fill, bit, channel fill;
    rows 0..bits-1 hold the bits, row `bits` the dummy."""
    from ..netlist import pin_order
    bit_order = pin_order("cbit")
    supply = tuple((p, p) for p in SUPPLY)
    out = []
    for r in range(spec.bits + 1):
        pins = bit_pins(spec, r)
        out.append([
            Instance(f"XTAP{r}", TAP_CELL, supply),
            Instance(f"XFILL{r}L", CHANNEL_FILL, supply),
            Instance(bit_name(spec, r), spec.bit_cell, tuple((p, pins[p]) for p in bit_order)),
            Instance(f"XFILL{r}R", CHANNEL_FILL, supply),
        ])
    return out


def instances(spec: CounterSpec) -> list[Instance]:
    return [inst for row in rows(spec) for inst in row]


def nets(spec: CounterSpec) -> dict[str, list[tuple[str, str]]]:
    """Column net -> [(instance, cell pin), ...] over every instance."""
    out: dict[str, list] = {}
    for inst in instances(spec):
        for pin, net in inst.pins:
            out.setdefault(net, []).append((inst.name, pin))
    return out
