"""CDL of the support cells: fill, tap and tie.

The kit LVS purges a circuit without devices (rfmos_model_mapping.lvs:
`target_netlist.purge`), so a cell of rails and tracks alone can never be
signed off.  Fill and tap cells therefore carry antenna diodes on the bias
tracks (kit devices `dantenna`: n+ in the substrate on RFN; `dpantenna`: p+ in
the NWell on RFP): RFN and RFP are long Metal2 nets that reach only gates, so
the diodes protect them during processing, and reverse biased (0 < RFN, RFP <
VDD) they leak only.  A one-site fill has no room for a contacted Activ
(0.30 um between two half Activ spaces of 0.105 um in 0.48 um), so it has no
device and cannot pass the kit LVS on its own.

The tie is a buffer whose input is wired to the rails: the tail on RFN, one
pair device with its gate on VDD steers the whole tail current into ZN, its
twin (gate on VSS) stays off, and both outputs carry the library's PMOS loads
on RFP.  Z therefore sits at VDD (logic 1) and ZN at VDD - swing (logic 0).

Diode boxes are computed here from the canvas (not the layout code), and the
layout draws exactly these boxes.
"""
from __future__ import annotations

from typing import TYPE_CHECKING

if TYPE_CHECKING:
    from ..spec import CellSpec


PINS = {
    "tap": ("RFN", "RFP", "VDD", "VSS"),
    "fill": ("RFN", "RFP", "VDD", "VSS"),
    # Z: constant logic 1 (VDD); ZN: constant logic 0 (VDD - swing)
    "tie": ("Z", "ZN", "RFN", "RFP", "VDD", "VSS"),
}


def support_pins(function: str) -> tuple:
    return PINS[function]


def diode_boxes(function: str, sites: int) -> list:
    """[(kind, net, (l, b, r, t))] of the antenna diodes (um); kind 'n' is a
    dantenna on RFN in the NMOS band, 'p' a dpantenna on RFP in the PMOS band.

    Sides: half an Activ space from the cell edge (a neighbour keeps the other
    half).  Tap cells give the NMOS band's lower part to their substrate tap
    (see layout.support) and keep one contact row's height for the diode.
    """
    from ..canvas import canvas
    cv = canvas()
    r = cv.r
    W = round(sites * cv.site, 4)
    side = cv.up(r.act_space / 2)
    need = r.cont_w + 2 * r.cont_act_enc       # a contacted Activ
    if W - 2 * side < need - 1e-9:
        return []
    if function == "fill":
        return [("n", "RFN", (side, cv.nact_bottom, W - side, cv.nact_top)),
                ("p", "RFP", (side, cv.pact_bottom, W - side, cv.pact_top))]
    if function == "tap":
        return [("n", "RFN", (side, cv.up(cv.nact_top - need), W - side, cv.nact_top))]
    return []


def _um(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".") + "u"


def diode_cards(function: str, sites: int) -> list:
    out = []
    for k, (kind, net, (l, b, r, t)) in enumerate(diode_boxes(function, sites)):
        w, h = round(r - l, 4), round(t - b, 4)
        a, p = w * h, 2 * (w + h)
        model, an, ca = ("dantenna", "VSS", net) if kind == "n" else ("dpantenna", net, "VDD")
        out.append((f"D{k}", "raw", f"D{k} {an} {ca} {model} m=1 w={_um(w)} l={_um(h)} "
                    f"a={a:.6g}p p={_um(p)}"))
    return out


def support_devices(spec: CellSpec):
    if spec.function in ("tap", "fill"):
        return diode_cards(spec.function, spec.sites)
    if spec.function != "tie":
        raise KeyError(spec.function)
    # the buffer with A on VDD and AN on VSS: Z high, ZN at VDD - swing
    from .cdl import buf_devices
    tied = {"A": "VDD", "AN": "VSS"}
    return [(n, d, tied.get(g, g), src, b, model, w, l)
            for n, d, g, src, b, model, w, l in buf_devices(spec)]
