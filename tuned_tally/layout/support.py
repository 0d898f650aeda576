"""Layouts of the support cells: fill, tap and tie.

* fill: the frame alone at `sites` x the site width: rails, edge taps, NWell,
  pSD and the RFN/RFP tracks, so a row stays continuous.
* tap: the frame plus a tall substrate tap (Activ + pSD from the VSS edge tap
  up through the free NMOS band) and a tall NWell tap (Activ from the VDD edge
  tap down to the NWell enclosure), each contacted and strapped to its rail on
  Metal1.  The PMOS-band pSD of the frame is left out of the tap cell (the
  NWell tap needs it gone); every inset from the cell sides is derived from
  the rules against what a neighbour may draw at its side (half an Activ
  space, its pSD overhang, its gates).  At its sides the VSS edge tap's pSD
  stands as high as a one-site fill's (see McmlTap).
* tie: the buffer's floor plan with its A pin column strapped to VDD and its
  AN column to VSS: the A half of the pair steers the tail into ZN (logic 0),
  Z stays at VDD (logic 1).
"""
from __future__ import annotations

import math

from ..errors import TallyError
from .buffer import McmlBuffer
from .frame import McmlCellFrame


class SupportFrame(McmlCellFrame):
    """Frame plus what a lone narrow cell needs, and the antenna diodes."""

    def frame(self, W: float):
        cv, r = self.cv, self.cv.r
        self.draw_frame(W)
        self.width_um = W
        # a lone cell narrower than the minimum areas: the bias tracks grow
        # away from each other (RFN down, RFP up) and the substrate tap's
        # pSD grows up into the free NMOS band, each just to its minimum area
        hw = cv.m2_track_w / 2
        h = cv.up(r.m2_area / W)
        if h > cv.m2_track_w + 1e-9:
            self.metal(self.m2, self.rfn, 0.0, cv.y_rfn + hw - h, W, cv.y_rfn)
            self.metal(self.m2, self.rfp, 0.0, cv.y_rfp, W, cv.y_rfp - hw + h)
        e, th = r.psd_ptap_enc, cv.tap_h / 2
        top = self.edge_psd_top(W)
        if top > th + e + 1e-9:
            if top > cv.nact_bottom - r.psd_nact_space + 1e-9:
                raise TallyError(self.spec.source or self.spec.name, "sites",
                                 "too narrow for the pSD minimum area")
            self.shape(self.psd, None, -e, -th - e, W + e, top)

    def edge_psd_top(self, W: float) -> float:
        """Top of the VSS edge tap's pSD in a cell W wide, grown (full width,
        overhang included) to the pSD minimum area where W alone is too narrow."""
        cv, r = self.cv, self.cv.r
        e, th = r.psd_ptap_enc, cv.tap_h / 2
        return max(th + e, cv.up(self.p["pSD"].min_area / (W + 2 * e) - th - e))

    def diodes(self):
        from ..netlist.support import diode_boxes
        cv, r = self.cv, self.cv.r
        marker = self.p["Recog.dio"]
        boxes = diode_boxes(self.spec.function, self.spec.sites)
        for kind, net_name, (l, b, rt, t) in boxes:
            net = self.rfn if net_name == "RFN" else self.rfp
            self.shape(self.active, net, l, b, rt, t)
            self.shape(marker, None, l, b, rt, t)
            x = self._grid((l + rt) / 2)
            self.cont_column(net, x, b + r.cont_act_enc, t - r.cont_act_enc)
            hw = r.cont_w / 2 + r.cont_m1_enc_side
            hw = max(hw, r.m1_w / 2)
            y_via = cv.y_rfn if kind == "n" else cv.y_rfp
            ph = r.via1_w / 2 + r.via1_m1_enc_end
            lo = min(b + r.cont_act_enc - r.cont_m1_enc_end, y_via - ph)
            hi = max(t - r.cont_act_enc + r.cont_m1_enc_end, y_via + ph)
            self.metal(self.m1, net, x - hw, lo, x + hw, hi)
            self.via1_on_column(net, x, y_via)
        return boxes


class McmlFill(SupportFrame):
    def __init__(self, spec):
        super().__init__(name=spec.name)
        self.spec = spec
        self.frame(round(spec.sites * self.cv.site, 4))
        self.diodes()


class McmlTap(SupportFrame):
    _skip_psd_band = False

    def __init__(self, spec):
        super().__init__(name=spec.name)
        self.spec = spec
        cv, r = self.cv, self.cv.r
        W = round(spec.sites * cv.site, 4)
        # frame without the PMOS-band pSD (see shape())
        self._skip_psd_band = True
        self.frame(W)
        self._skip_psd_band = False
        boxes = self.diodes()
        th = cv.tap_h / 2
        # what a neighbour may draw at our side: Activ half a space away, pSD
        # overhanging by its enclosure excess, NMOS gates half a space away
        nb_act = r.act_space / 2
        nb_psd = max(0.0, r.psd_pact_enc - r.act_space / 2)
        # substrate tap: pSD away from the neighbour's n-Activ and NMOS gates
        psd_in = cv.up(max(r.psd_nact_space, r.nmosgate_psd_space) - nb_act)
        pact_in = cv.up(psd_in + r.psd_ptap_enc)
        p_top = cv.nwell_edge - r.nact_nwell_space   # Activ outside NWell
        for kind, _n, (_l, b, _r, _t) in boxes:      # below the RFN diode
            if kind == "n":
                p_top = min(p_top, b - max(r.act_space, r.psd_nact_space + r.psd_ptap_enc))
        # NWell tap (n+): away from the neighbour's pSD overhang and Activ
        nact_in = cv.up(max(r.psd_nact_space + nb_psd, r.act_space - nb_act))
        n_bot = cv.nwell_edge + r.ntap_nwell_enc
        for left in (pact_in, nact_in):
            if W - 2 * left < 2 * r.cont_act_enc + r.cont_w - 1e-9:
                raise TallyError(spec.source or spec.name, "sites",
                                 f"{spec.sites} site(s) leave no room for a contacted tap")
        self.shape(self.active, self.vss, pact_in, -th, W - pact_in, p_top)
        self.shape(self.psd, None, psd_in, -th, W - psd_in, p_top + r.psd_ptap_enc)
        # at both sides the edge tap's pSD stands as high as a one-site fill's
        # (grown to the pSD minimum area): beside that fill the two meet flush,
        # where a lower step between its pSD and the inset tall pSD above
        # would leave a notch narrower than the pSD space (pSD.b)
        e = r.psd_ptap_enc
        self.shape(self.psd, None, -e, -th - e, W + e, self.edge_psd_top(cv.site))
        self.shape(self.active, self.vdd, nact_in, n_bot, W - nact_in, cv.height + th)
        # contact columns, clear of the edge-tap contacts (on the site centres)
        # by a contact space, on a pitch that fits the Activ
        pitch = r.cont_w + r.cont_space
        y_lo_p = r.cont_w / 2 + r.cont_space
        y_hi_n = cv.height - r.cont_w / 2 - r.cont_space
        for net, l, b, t, rail_y in (
                (self.vss, pact_in, y_lo_p, p_top - r.cont_act_enc, 0.0),
                (self.vdd, nact_in, n_bot + r.cont_act_enc, y_hi_n, cv.height)):
            span = W - 2 * (l + r.cont_act_enc)
            n = max(1, int(math.floor((span - r.cont_w) / pitch + 1e-6)) + 1)
            x0 = W / 2 - (n - 1) * pitch / 2
            for i in range(n):
                x = self._grid(x0 + i * pitch)
                self.cont_column(net, x, b, t)
                hw = r.m1_w / 2
                lo, hi = (rail_y, t + r.cont_m1_enc_end) if rail_y == 0.0 else \
                    (b - r.cont_m1_enc_end, rail_y)
                self.metal(self.m1, net, x - max(hw, r.cont_w / 2 + r.cont_m1_enc_side), lo,
                           x + max(hw, r.cont_w / 2 + r.cont_m1_enc_side), hi)

    def shape(self, layer, net, l, b, r, t):
        if self._skip_psd_band and layer is self.psd and abs(b - self.cv.psd_bottom) < 1e-9:
            return
        super().shape(layer, net, l, b, r, t)


class McmlTie(McmlBuffer):
    """Buffer floor plan; input A tied to VDD, AN to VSS (see module doc)."""

    _TIED = {"A": "VDD", "AN": "VSS"}

    def __init__(self, spec):
        self._cols = []
        super().__init__(spec)
        cv = self.cv
        # the tied pin columns join their rail
        for net, l, b, r, t in self._cols:
            if net is self.vdd:
                self.metal(self.m1, net, l, b, r, cv.height)
            else:
                self.metal(self.m1, net, l, 0.0, r, t)

    def net(self, name: str, external: bool = False):
        return super().net(self._TIED.get(name, name), external)

    def metal(self, layer, net, l, b, r, t, pin: bool = False):
        if pin and net in (self.vdd, self.vss) and layer is self.m1 and l > 0:
            self._cols.append((net, l, b, r, t))   # a tied input column: no pin
            pin = False
        super().metal(layer, net, l, b, r, t, pin=pin)


def build_support_layout(spec):
    return {"fill": McmlFill, "tap": McmlTap, "tie": McmlTie}[spec.function](spec)
