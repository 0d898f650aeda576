"""CMOS-to-MCML (c2m) and MCML-to-CMOS (m2c) converters.

c2m, pins A Z ZN RFN RFP VDD VSS: two CMOS inverters make AB = not A and
AT = A (rail to rail); they drive the pair of an x1 MCML stage (the spec's
tail, pair and load: RFN tail, RFP loads), so Z/ZN come out at exactly the
library's levels (VDD high, VDD - swing low) whatever the CMOS input does.
Z follows A.

m2c, pins A AN Z RFN VDD VSS: an NMOS pair on an x1 tail (RFN) steers the
tail current into one of two PMOS diodes; each diode is mirrored 1:1, one
straight to node X (pull-up when A is high), the other through an NMOS
mirror (pull-down when AN is high).  X is the drain of two current sources,
so it swings rail to rail (a plain mirror-loaded pair would only pull X down
to the tail node, ~0.6 V, not below a CMOS inverter's threshold).  Two
inverters restore edges and drive the output with a kit inv_1's devices.
Z follows A.  RFP only passes through (the row track), no device on it.
"""
from __future__ import annotations

import math
from typing import TYPE_CHECKING

from .cdl import NMOS, PMOS

if TYPE_CHECKING:
    from ..spec import CellSpec

PINS = {"c2m": ("A", "Z", "ZN", "RFN", "RFP", "VDD", "VSS"),
        "m2c": ("A", "AN", "Z", "RFN", "RFP", "VDD", "VSS")}

# CMOS inverters: the kit sg13g2_inv_1's devices (0.74 / 1.12 um at L 0.13),
# so the output drives what a kit inv_1 drives.
INV_N = (0.74, 0.13)
INV_P = (1.12, 0.13)
# m2c first inverter (on X): small, a light load on the mirror node.
INV1_N = (0.30, 0.13)
INV1_P = (0.45, 0.13)
# m2c mirrors: PMOS diodes MIR_P, the PMOS into the NMOS diode MIR_P (1:1);
# the two devices on X (PMOS up, NMOS down) at MIR_K x their diode, so X is
# charged and discharged by MIR_K x the tail current (1:1 measured 220-340 ps).
MIR_P = (0.80, 0.13)
MIR_K = 2                 # PMOS output mirror gain: X is charged by 2x the tail current
MIR_KN = 2.5                # NMOS output mirror gain: the pull-down path has one node more (NC)
MIR_N = (0.42, 0.13)


def _nf(w: float, band: float) -> int:
    return max(1, math.ceil(w / band - 1e-9))


def fingers(spec: CellSpec) -> dict:
    """Fingers per device as the layout draws them (layout/convert.py reads
    this; the benches split each device the same way, so the schematic sees
    the layout's finger widths)."""
    from ..canvas import canvas
    cv = canvas()
    nb, pb = cv.nact_top - cv.nact_bottom, cv.pact_top - cv.pact_bottom
    m = spec.tail_multiple
    fp = _nf(spec.pair.w, nb) * m                 # pair, and loads / diodes over it
    nt = _nf(spec.tail.w, nb) * m
    fi = max(_nf(INV_N[0], nb), _nf(INV_P[0], pb))
    f = {"MTAIL": nt, "MA": fp, "MAN": fp}
    if spec.function == "c2m":
        f.update({"MLZN": fp, "MLZ": fp, "MI1N": fi, "MI1P": fi, "MI2N": fi, "MI2P": fi})
        return f
    fo = max(_nf(MIR_P[0] * MIR_K, pb), _nf(MIR_N[0] * MIR_KN, nb), 2)
    fo += fo % 2                                   # even: X columns at both ends
    # NC mirror: as few fingers as fit: a contacted column narrower than
    # cont_w + 2 Activ enclosures fails Cnt.c
    fc = max(_nf(MIR_P[0], pb), _nf(MIR_N[0], nb))
    f1 = max(_nf(INV1_N[0], nb), _nf(INV1_P[0], pb))
    f.update({"MPA": fp, "MPB": fp, "MPC": fc, "MNC": fc, "MPO": fo, "MNO": fo,
              "MI1N": f1, "MI1P": f1, "MI2N": fi, "MI2P": fi})
    return f


def support_pins(function: str) -> tuple:
    return PINS[function]


def _inv(name, out, inp, n, p):
    return [(f"{name}N", out, inp, "VSS", "VSS", NMOS, *n),
            (f"{name}P", out, inp, "VDD", "VDD", PMOS, *p)]


def c2m_devices(spec: CellSpec):
    m = spec.tail_multiple
    return [*_inv("MI1", "AB", "A", INV_N, INV_P),
            *_inv("MI2", "AT", "AB", INV_N, INV_P),
            ("MTAIL", "T", "RFN", "VSS", "VSS", NMOS, spec.tail.w * m, spec.tail.l),
            ("MA", "ZN", "AT", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
            ("MAN", "Z", "AB", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
            ("MLZN", "ZN", "RFP", "VDD", "VDD", PMOS, spec.load.w * m, spec.load.l),
            ("MLZ", "Z", "RFP", "VDD", "VDD", PMOS, spec.load.w * m, spec.load.l)]


def m2c_devices(spec: CellSpec):
    m = spec.tail_multiple
    return [("MTAIL", "T", "RFN", "VSS", "VSS", NMOS, spec.tail.w * m, spec.tail.l),
            ("MA", "NA", "A", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
            ("MAN", "NB", "AN", "T", "VSS", NMOS, spec.pair.w * m, spec.pair.l),
            ("MPA", "NA", "NA", "VDD", "VDD", PMOS, *MIR_P),
            ("MPB", "NB", "NB", "VDD", "VDD", PMOS, *MIR_P),
            ("MPO", "X", "NA", "VDD", "VDD", PMOS, MIR_P[0] * MIR_K, MIR_P[1]),
            ("MPC", "NC", "NB", "VDD", "VDD", PMOS, *MIR_P),
            ("MNC", "NC", "NC", "VSS", "VSS", NMOS, *MIR_N),
            ("MNO", "X", "NC", "VSS", "VSS", NMOS, MIR_N[0] * MIR_KN, MIR_N[1]),
            *_inv("MI1", "XB", "X", INV1_N, INV1_P),
            *_inv("MI2", "Z", "XB", INV_N, INV_P)]


def support_devices(spec: CellSpec):
    return c2m_devices(spec) if spec.function == "c2m" else m2c_devices(spec)
