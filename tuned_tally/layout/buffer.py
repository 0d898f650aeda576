"""MCML buffer/inverter family (Z = A, ZN = AN; swap outputs for an inverter).

Floor plan, left to right (NMOS band below, PMOS band above):

    A pin | pair A fingers | pair AN fingers | AN pin | tail fingers
            loads over the pair, sharing its column x positions

* pair columns alternate ZN,T,ZN.. (A side) and ..T,Z (AN side); the PMOS
  columns above sit at the same x with VDD where the NMOS has T, so Z/ZN are
  straight Metal1 columns from NMOS to PMOS;
* A/AN gates join on a GatPoly bar in the NMOS pad row and reach their pin
  columns, which are free of devices from rail to rail;
* tail gates join on a bar with pads (Via1 to RFN) over their VSS columns;
  load gates join on a bar with pads (Via1 to RFP) under their VDD columns;
* T (tail drain / pair source) is strapped on Metal2 inside the NMOS band;
  several Z or ZN columns (x2, x4) are strapped on Metal2 inside the PMOS band.
"""
from __future__ import annotations

import math

from ..errors import TallyError
from ..spec import CellSpec
from .frame import McmlCellFrame


def fingers_x1(w: float, band: float) -> int:
    """Fingers of an x1 device so that each fits its band."""
    return max(1, math.ceil(w / band - 1e-9))


class McmlBuffer(McmlCellFrame):
    def __init__(self, spec: CellSpec):
        super().__init__(name=spec.name)
        self.spec = spec
        self._build()

    # columns: list of (x, net name); gates: list of (x, net name, l, w)
    def _build(self):
        spec, cv, r = self.spec, self.cv, self.cv.r
        m = spec.tail_multiple
        nband, pband = cv.nact_top - cv.nact_bottom, cv.pact_top - cv.pact_bottom
        # fingers per side at x1: the pair splits to fit the NMOS band and each
        # pair finger gets a load finger above it (they share column x)
        nfp = fingers_x1(spec.pair.w, nband)
        pair_w = round(spec.pair.w / nfp, 3)
        load_w = round(spec.load.w / nfp, 3)
        if load_w > pband + 1e-9 or load_w < r.act_w - 1e-9:
            raise TallyError(spec.source or spec.name, "load.w",
                             f"{spec.load.w} um split over {nfp} pair fingers gives {load_w} um, "
                             f"outside the PMOS band {r.act_w}..{pband:.3f} um")
        nt = fingers_x1(spec.tail.w, nband)
        ft = nt * m
        fp = m * nfp   # pair (and load) fingers per side
        w_tail = round(spec.tail.w / nt, 3)
        ch = cv.col_half
        pad_half = cv.pad_m1_w / 2
        patch_half = r.via1_w / 2 + r.via1_m1_enc_side
        pad_poly_half = r.cont_w / 2 + r.cont_poly_enc
        # spacing from a pin column (its contact sits on the column, no pad) to
        # the nearest device column: Metal1 column to a column's Via1 patch,
        # GatPoly pad to Activ; and from the tail's first column to the AN pin
        pin_to_col = self.cv.up(max(pad_poly_half + r.poly_act_space + ch,
                                  cv.pin_w / 2 + r.m1_space + patch_half))
        edge_pin = self.cv.up(max(cv.pin_w / 2, pad_poly_half) + r.m1_space / 2)
        cp = max(cv.cpitch(spec.pair.l), cv.cpitch(spec.load.l))
        cpt = cv.cpitch(spec.tail.l)
        # pins (A, ZN, Z, AN columns) sit on the canvas pin grid
        snap = cv.snap_pin
        x_a = snap(edge_pin)
        # pair columns: the A side (ZN,T,ZN..) and the AN side (..,T,Z or Z,T..)
        # are separate Activ strips, so each side can put its output pin on the grid
        pair_cols = []   # (x, nmos net, pmos net)
        x = snap(x_a + pin_to_col)
        a_nets = ["ZN" if k % 2 == 0 else "T" for k in range(fp + 1)]
        for k, n in enumerate(a_nets):
            pair_cols.append((round(x + k * cp, 4), n, "ZN" if n == "ZN" else "VDD"))
        a_gates = [round(x + (k + 0.5) * cp, 4) for k in range(fp)]
        # mirror of the A side: it ends on Z
        an_nets = list(reversed(["Z" if k % 2 == 0 else "T" for k in range(fp + 1)]))
        first_z = an_nets.index("Z") * cp
        x_an0 = snap(pair_cols[-1][0] + max(cp, 2 * ch + r.act_space) + first_z) - first_z
        an_cols = [(round(x_an0 + k * cp, 4), n, "Z" if n == "Z" else "VDD")
                   for k, n in enumerate(an_nets)]
        an_gates = [round(x_an0 + (k + 0.5) * cp, 4) for k in range(fp)]
        pair_cols += an_cols
        x_an = snap(pair_cols[-1][0] + pin_to_col)
        # tail columns
        x_t0 = round(x_an + pin_to_col, 4)
        tail_cols = [(round(x_t0 + k * cpt, 4), "T" if k % 2 == 0 else "VSS") for k in range(ft + 1)]
        tail_gates = [round(x_t0 + (k + 0.5) * cpt, 4) for k in range(ft)]
        right = max(tail_cols[-1][0] + ch + r.act_space / 2,
                    tail_cols[-1][0] + pad_half + r.m1_space / 2)
        width = cv.snap_site(right)
        self.draw_frame(width)

        # ---- devices -----------------------------------------------------
        n_bot = cv.nact_bottom
        p_top = cv.pact_top
        yn = lambda w: round(n_bot + w / 2, 4)
        yp = lambda w: round(p_top - w / 2, 4)
        N = self.net
        A, AN = N("A", True), N("AN", True)
        Z, ZN = N("Z", True), N("ZN", True)
        # pair + loads: gate k sits between columns k and k+1 of its side
        cols_a = pair_cols[:fp + 1]
        cols_an = pair_cols[fp + 1:]
        for cols, gates, gnet in ((cols_a, a_gates, A), (cols_an, an_gates, AN)):
            for k, gx in enumerate(gates):
                (xl, nl, pl), (xr, nr, pr) = cols[k], cols[k + 1]
                self.mos("n", w=pair_w, l=spec.pair.l, s=N(nl), g=gnet, d=N(nr),
                         x=gx, y=yn(pair_w))
                self.mos("p", w=load_w, l=spec.load.l, s=N(pl), g=self.rfp, d=N(pr),
                         x=gx, y=yp(load_w))
        for k, gx in enumerate(tail_gates):
            self.mos("n", w=w_tail, l=spec.tail.l, s=N(tail_cols[k][1]), g=self.rfn,
                     d=N(tail_cols[k + 1][1]), x=gx, y=yn(w_tail))

        # ---- sd Activ and contact columns ----------------------------------
        for x, nn, pn in pair_cols:
            through = nn in ("Z", "ZN")
            self._ncolumn(N(nn), x, pair_w, through)
            self._pcolumn(N(pn), x, load_w, through)
            if through:   # one straight Metal1 column from NMOS to PMOS
                pin = (nn == "Z" and x == min(c[0] for c in pair_cols if c[1] == "Z")) or \
                      (nn == "ZN" and x == min(c[0] for c in pair_cols if c[1] == "ZN"))
                self.metal(self.m1, N(nn), x - r.m1_w / 2, cv.m1_low, x + r.m1_w / 2, cv.m1_high, pin=pin)
        for x, nn in tail_cols:
            self._ncolumn(N(nn), x, w_tail, False)

        # ---- gate bars and pads ---------------------------------------------
        hb = r.cont_w / 2 + r.cont_poly_enc          # half height of a pad row bar
        lp, lt, ll = spec.pair.l / 2, spec.tail.l / 2, spec.load.l / 2
        self._nbar(A, x_a - hb, max(a_gates) + lp, a_gates, lp, pair_w)
        self._nbar(AN, min(an_gates) - lp, x_an + hb, an_gates, lp, pair_w)
        self.gate_pad(A, x_a, cv.y_npad)
        self.gate_pad(AN, x_an, cv.y_npad)
        vss_x = [x for x, n in tail_cols if n == "VSS"]
        self._nbar(self.rfn, min(tail_gates) - lt, max(max(tail_gates) + lt, max(vss_x) + hb),
                   tail_gates, lt, w_tail)
        for x in vss_x:
            self.gate_pad(self.rfn, x, cv.y_npad, via_to_m2=True)
        all_load = a_gates + an_gates
        vdd_x = [x for x, _n, p in pair_cols if p == "VDD"]
        self._pbar(self.rfp, min(all_load) - ll, max(all_load) + ll, all_load, ll, load_w)
        for x in vdd_x:
            self.gate_pad(self.rfp, x, cv.y_ppad, via_to_m2=True)
        # pin columns A/AN: free of devices from rail space to rail space
        for net, x in ((A, x_a), (AN, x_an)):
            self.metal(self.m1, net, x - cv.pin_w / 2, cv.m1_low, x + cv.pin_w / 2, cv.m1_high, pin=True)

        # ---- Metal2 straps ---------------------------------------------------
        t_x = [x for x, n, _p in pair_cols if n == "T"] + [x for x, n in tail_cols if n == "T"]
        self._strap(N("T"), t_x, cv.y_tail_strap)
        for name, y in (("ZN", cv.y_zn_strap), ("Z", cv.y_z_strap)):
            xs = [x for x, n, _p in pair_cols if n == name]
            if len(xs) > 1:
                self._strap(N(name), xs, y)
        self.width_um = width
