"""The MCML cell frame: a c4m-flexcell ActiveColumnsCellFrame on our canvas.

The frame draws what every cell shares: VDD/VSS Metal1 rails centred on the
cell edges (as the kit's cells), a substrate tap under VSS and an NWell tap
under VDD (so every cell carries its own taps), NWell and pSD bands, and the
RFN/RFP Metal2 bias tracks running edge to edge.  Cell families place their
MOSFETs with the PDKMaster CircuitLayouter and wire them with the helpers
below; every coordinate comes from the canvas.
"""
from __future__ import annotations

import math
from functools import lru_cache

from pdkmaster.technology import geometry as _geo
from c4m.flexcell import factory as _fab
from c4m.flexcell.activecolumnscell import ActiveColumnsCellFrame

from ..canvas import canvas as _canvas

R = _geo.Rect


@lru_cache(maxsize=None)
def tech_objects():
    from c4m.pdk import ihpsg13g2 as ihp
    from pdkmaster.design import library as _lbry
    tech = ihp.tech
    p = tech.primitives
    cv = _canvas()
    # flexcell's canvas object, with our numbers: it feeds the frame's factory.
    fcv = _fab.StdCellCanvas(
        tech=tech, nmos=p["sg13g2_lv_nmos"], nmos_min_w=cv.r.act_w,
        pmos=p["sg13g2_lv_pmos"], pmos_min_w=cv.r.act_w,
        cell_height=cv.height, cell_horplacement_grid=cv.site,
        m1_vssrail_width=cv.rail_w / 2, m1_vddrail_width=cv.rail_w / 2,
        well_edge_height=cv.nwell_edge,
    )
    lib = _lbry.RoutingGaugeLibrary(name="tuned_tally", tech=tech, routinggauge=fcv.routinggauge)
    fab = _fab.StdCellFactory(lib=lib, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab, canvas=fcv)
    return ihp, tech, p, fab


class McmlCellFrame(ActiveColumnsCellFrame):
    """Base of every MCML cell: nets, rails, taps, wells and bias tracks."""

    def __init__(self, *, name: str):
        ihp, tech, p, fab = tech_objects()
        super().__init__(name=name, fab=fab)
        self.cv = _canvas()
        self.p = p
        self.nmos = p["sg13g2_lv_nmos"]
        self.pmos = p["sg13g2_lv_pmos"]
        self.active, self.poly, self.cont = p["Activ"], p["GatPoly"], p["Cont"]
        self.m1, self.m2, self.via1 = p["Metal1"], p["Metal2"], p["Via1"]
        self.m3, self.via2 = p["Metal3"], p["Via2"]
        self.m4, self.via3 = p["Metal4"], p["Via3"]
        self.nwell, self.psd = p["NWell"], p["pSD"]
        ckt = self.circuit
        self.rfn = ckt.new_net(name="RFN", external=True)
        self.rfp = ckt.new_net(name="RFP", external=True)
        self._n = 0

    # ---- nets and devices ------------------------------------------------
    def net(self, name: str, external: bool = False):
        nets = self.circuit.nets
        if name == "VDD":
            return self.vdd
        if name == "VSS":
            return self.vss
        if name in nets.keys():
            return nets[name]
        return self.circuit.new_net(name=name, external=external)

    def mos(self, kind: str, *, w: float, l: float, s, g, d, x: float, y: float):
        """Instantiate and place one finger with its gate centre at (x, y)."""
        prim = self.nmos if kind == "n" else self.pmos
        self._n += 1
        inst = self.circuit.instantiate(prim, name=f"m{kind}{self._n}", w=w, l=l)
        s.childports += inst.ports["sourcedrain1"]
        d.childports += inst.ports["sourcedrain2"]
        g.childports += inst.ports["gate"]
        (self.vss if kind == "n" else self.vdd).childports += inst.ports["bulk"]
        self.layouter.place(inst, x=x, y=y)
        return inst

    # ---- drawing helpers -------------------------------------------------
    def metal(self, layer, net, l, b, r, t, pin: bool = False):
        kw = {"pin": layer.pin} if pin else {}
        self.layouter.add_wire(net=net, wire=layer, shape=R(left=l, bottom=b, right=r, top=t), **kw)

    def shape(self, layer, net, l, b, r, t):
        self.layouter.layout.add_shape(layer=layer, net=net, shape=R(left=l, bottom=b, right=r, top=t))

    def cut(self, layer, net, x, y):
        r = self.cv.r
        w = {self.cont: r.cont_w, self.via1: r.via1_w, self.via2: r.via2_w,
             self.via3: r.via3_w}[layer]
        h = w / 2
        self.shape(layer, net, x - h, y - h, x + h, y + h)

    def cont_column(self, net, x, y_lo, y_hi):
        """Contacts stacked from y_lo to y_hi (their outer edges), centred."""
        r = self.cv.r
        pitch = r.cont_w + r.cont_space
        n = max(1, int(math.floor((y_hi - y_lo - r.cont_w) / pitch + 1e-6)) + 1)
        span = (n - 1) * pitch
        y0 = self._grid((y_lo + y_hi) / 2 - span / 2)
        for i in range(n):
            self.cut(self.cont, net, x, round(y0 + i * pitch, 4))

    def _grid(self, v: float) -> float:
        g = self.cv.r.grid
        return round(round(v / g) * g, 4)

    def gate_pad(self, net, x, y, via_to_m2: bool = False):
        """GatPoly pad + Cont, with a Metal1 pad and Via1 up to a bias track.

        Without the via the contact lands on a Metal1 pin column drawn by the
        caller (it covers the contact with its end enclosure), so no pad.
        """
        cv, r = self.cv, self.cv.r
        hp = r.cont_w / 2 + r.cont_poly_enc
        self.shape(self.poly, net, x - hp, y - hp, x + hp, y + hp)
        self.cut(self.cont, net, x, y)
        if via_to_m2:
            self.metal(self.m1, net, x - cv.pad_m1_w / 2, y - cv.pad_m1_h / 2,
                       x + cv.pad_m1_w / 2, y + cv.pad_m1_h / 2)
            self.cut(self.via1, net, x, y)

    def via1_on_column(self, net, x, y):
        """Via1 on a Metal1 column with a patch wide enough for its enclosure."""
        r = self.cv.r
        hw = r.via1_w / 2 + r.via1_m1_enc_side
        hh = r.via1_w / 2 + r.via1_m1_enc_end
        self.metal(self.m1, net, x - hw, y - hh, x + hw, y + hh)
        self.cut(self.via1, net, x, y)

    # ---- device columns and gate bars (shared by every family) -----------
    def _ncolumn(self, net, x, w, through):
        cv, r = self.cv, self.cv.r
        ch = cv.col_half
        b, t = cv.nact_bottom, cv.nact_bottom + w
        self.shape(self.active, net, x - ch, b, x + ch, t)
        hi = t - r.cont_act_enc
        if not through:
            hi = min(hi, cv.ncol_m1_top - r.cont_m1_enc_end)
        self.cont_column(net, x, b + r.cont_act_enc, hi)
        if net is self.vss:
            self.metal(self.m1, net, x - r.m1_w / 2, 0.0, x + r.m1_w / 2, cv.ncol_m1_top)
        elif not through:
            self.metal(self.m1, net, x - r.m1_w / 2, cv.m1_low, x + r.m1_w / 2, cv.ncol_m1_top)

    def _pcolumn(self, net, x, w, through):
        cv, r = self.cv, self.cv.r
        ch = cv.col_half
        b, t = cv.pact_top - w, cv.pact_top
        self.shape(self.active, net, x - ch, b, x + ch, t)
        lo = b + r.cont_act_enc
        if not through:
            lo = max(lo, cv.pcol_m1_bottom + r.cont_m1_enc_end)
        self.cont_column(net, x, lo, t - r.cont_act_enc)
        if net is self.vdd:
            self.metal(self.m1, net, x - r.m1_w / 2, cv.pcol_m1_bottom, x + r.m1_w / 2, cv.height)
        elif not through:
            self.metal(self.m1, net, x - r.m1_w / 2, cv.pcol_m1_bottom, x + r.m1_w / 2, cv.m1_high)

    def _nbar(self, net, left, right, gates, half_l, w):
        """GatPoly bar in the NMOS pad row, with each gate's poly run up to it."""
        cv, r = self.cv, self.cv.r
        hb = r.cont_w / 2 + r.cont_poly_enc
        self.shape(self.poly, net, left, cv.y_npad - hb, right, cv.y_npad + hb)
        for gx in gates:
            self.shape(self.poly, net, gx - half_l, cv.nact_bottom + w, gx + half_l, cv.y_npad)

    def _pbar(self, net, left, right, gates, half_l, w):
        cv, r = self.cv, self.cv.r
        hb = r.cont_w / 2 + r.cont_poly_enc
        self.shape(self.poly, net, left, cv.y_ppad - hb, right, cv.y_ppad + hb)
        for gx in gates:
            self.shape(self.poly, net, gx - half_l, cv.y_ppad, gx + half_l, cv.pact_top - w)

    def _strap(self, net, xs, y):
        cv, r = self.cv, self.cv.r
        for x in xs:
            self.via1_on_column(net, x, y)
        e = r.via1_w / 2 + r.via1_m2_enc_end
        hw = cv.m2_track_w / 2
        self.metal(self.m2, net, min(xs) - e, y - hw, max(xs) + e, y + hw)

    # ---- placement of risers and strips along the row ----------------------
    def column_gaps(self) -> tuple[float, float, float]:
        """(riser_gap, strip_gap, edge) in um, from the rules.

        riser_gap: a riser to the nearest device column (GatPoly pad to Activ,
        Metal1 to a column's Via1 patch, stub to stub); strip_gap: two strips
        (Activ, patch and stub spaces); edge: from the cell edge, half of every
        space a neighbour cell needs."""
        cv, r = self.cv, self.cv.r
        ch = cv.col_half
        pad_poly_half = r.cont_w / 2 + r.cont_poly_enc
        patch_half = r.via1_w / 2 + r.via1_m1_enc_side
        stub = max(r.m2_w + r.m2_space, r.via1_w + r.via1_space, r.via2_w + r.via1_space)
        riser_gap = cv.up(max(pad_poly_half + r.poly_act_space + ch,
                              cv.pin_w / 2 + r.m1_space + patch_half, stub))
        strip_gap = cv.up(max(2 * ch + r.act_space, 2 * patch_half + r.m1_space, stub))
        edge = cv.up(max(cv.pin_w / 2 + r.m1_space / 2, pad_poly_half + r.poly_space / 2,
                         ch + r.act_space / 2, patch_half + r.m1_space / 2,
                         r.m2_w / 2 + r.m2_space / 2,
                         r.via2_w / 2 + r.via2_m3_enc_end + r.m3_space / 2,
                         cv.m4_end + r.m4_space / 2,
                         cv.pad_m1_w / 2 + r.m1_space / 2))
        return riser_gap, strip_gap, edge

    def place_row(self, items, is_riser, pitch, on_pin_grid=lambda strip: True) -> float:
        """Left to right: a riser gets `x`, a strip its column pitch `cp` =
        pitch(strip) and first column `x0` (snapped to the pin grid where
        on_pin_grid(strip)); strips expose cols().  Returns the cell width."""
        cv = self.cv
        riser_gap, strip_gap, edge = self.column_gaps()
        prev, last = None, None
        for it in items:
            if is_riser(it):
                it.x = cv.snap_pin(edge if prev is None else prev + riser_gap)
                prev = it.x
            else:
                it.cp = pitch(it)
                if prev is None:
                    x0 = edge
                else:
                    x0 = prev + (riser_gap if is_riser(last) else strip_gap)
                it.x0 = cv.snap_pin(x0) if on_pin_grid(it) else x0
                prev = it.cols()[-1]
            last = it
        return cv.snap_site(prev + edge)

    def strip_devices(self, strip, net_of) -> None:
        """The MOSFETs of a strip: one per finger in each row it has, NMOS
        against the bottom of the NMOS band, PMOS against the top of the PMOS
        band (net_of: net name -> PDKMaster net)."""
        cv, s = self.cv, strip
        for k, gx in enumerate(s.gates()):
            if s.nnets:
                self.mos("n", w=s.nw, l=s.nl, s=net_of(s.nnets[k]), g=net_of(s.ngate),
                         d=net_of(s.nnets[k + 1]), x=gx, y=round(cv.nact_bottom + s.nw / 2, 4))
            if s.pnets:
                self.mos("p", w=s.pw, l=s.pl, s=net_of(s.pnets[k]), g=net_of(s.pgate),
                         d=net_of(s.pnets[k + 1]), x=gx, y=round(cv.pact_top - s.pw / 2, 4))

    def gate_bars(self, strip, bias_net, target_x, no_pad=()) -> list:
        """GatPoly bars of a strip's NMOS and PMOS rows (strip: cols(), gates(),
        ngate/pgate, ntarget/ptarget, nl/pl, nw/pw, nnets/pnets).

        A target "rfn"/"rfp" joins the gate to the bias track by a Via1 pad on
        every column on VSS/VDD (except column indices in no_pad); any other
        target is a riser or column at target_x(target), where the caller puts
        the pad.  Returns [(row, gate, x)] of those."""
        cv, r = self.cv, self.cv.r
        hb = r.cont_w / 2 + r.cont_poly_enc
        cols, gates = strip.cols(), strip.gates()
        to_pad = []
        for row, gate, target, l, w, nets in (
                ("n", strip.ngate, strip.ntarget, strip.nl, strip.nw, strip.nnets),
                ("p", strip.pgate, strip.ptarget, strip.pl, strip.pw, strip.pnets)):
            if nets is None:
                continue
            bar = self._nbar if row == "n" else self._pbar
            lh = l / 2
            if target in ("rfn", "rfp"):
                sup = "VSS" if target == "rfn" else "VDD"
                y = cv.y_npad if row == "n" else cv.y_ppad
                xs = [x for j, (x, n) in enumerate(zip(cols, nets)) if n == sup and j not in no_pad]
                bar(bias_net(gate), min(min(gates) - lh, min(xs) - hb),
                    max(max(gates) + lh, max(xs) + hb), gates, lh, w)
                for x in xs:
                    self.gate_pad(bias_net(gate), x, y, via_to_m2=True)
                continue
            tx = target_x(target)
            bar(self.net(gate), min(min(gates) - lh, tx - hb), max(max(gates) + lh, tx + hb),
                gates, lh, w)
            to_pad.append((row, gate, target, tx))
        return to_pad

    # ---- the frame ---------------------------------------------------------
    def draw_frame(self, width: float):
        cv, r = self.cv, self.cv.r
        if abs(width / cv.site - round(width / cv.site)) > 1e-6:
            raise ValueError(f"width {width} not a multiple of the site {cv.site}")
        h, W = cv.height, width
        self._width = W
        rw = cv.rail_w / 2
        # rails centred on the edges, as the kit's cells
        self.metal(self.m1, self.vss, 0.0, -rw, W, rw, pin=True)
        self.metal(self.m1, self.vdd, 0.0, h - rw, W, h + rw, pin=True)
        # taps: Activ centred on the edges, edge to edge so abutted taps merge
        th = cv.tap_h / 2
        self.shape(self.active, self.vss, 0.0, -th, W, th)
        e = r.psd_ptap_enc
        self.shape(self.psd, None, -e, -th - e, W + e, th + e)
        self.shape(self.active, self.vdd, 0.0, h - th, W, h + th)
        # tap contacts on every site centre, as the kit's cells: cells in the
        # rows above and below (flipped) put theirs on the same x or a site away,
        # never partly over ours
        for i in range(int(round(W / cv.site))):
            x = round((i + 0.5) * cv.site, 4)
            self.cut(self.cont, self.vss, x, 0.0)
            self.cut(self.cont, self.vdd, x, h)
        # NWell: from the canvas edge up over the ntap, past the cell sides
        ne = r.ntap_nwell_enc
        self.layouter.add_wire(net=self.vdd, wire=self.nwell,
                               shape=R(left=-ne, bottom=cv.nwell_edge, right=W + ne, top=cv.nwell_top))
        # pSD over the PMOS band; past the sides so it encloses Activ near the edge
        pe = max(0.0, r.psd_pact_enc - r.act_space / 2)
        self.shape(self.psd, None, -pe, cv.psd_bottom, W + pe, cv.psd_top)
        # bias tracks, edge to edge on Metal2
        hw = cv.m2_track_w / 2
        self.metal(self.m2, self.rfn, 0.0, cv.y_rfn - hw, W, cv.y_rfn + hw, pin=True)
        self.metal(self.m2, self.rfp, 0.0, cv.y_rfp - hw, W, cv.y_rfp + hw, pin=True)
        self.layouter.layout.boundary = R(left=0.0, bottom=0.0, right=W, top=h)
        return W
