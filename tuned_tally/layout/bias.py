"""Layout of the replica bias (netlist/bias.py).

The converters' floor plan (layout/strips.py: strips of fingers, risers,
Metal3 tracks in the NMOS and PMOS routing zones), generalised so a strip
may carry only an NMOS row, only a PMOS row, or both with the same columns:

    [MOS capacitor, PMOS row; the rppd under it in the NMOS row]
    [VDD riser] [MFPAIR] [MFTAIL] [VREF riser] [MIN1] [MOTAIL] [MIN2]
    [REP riser] [replica pair + load] [VDD riser] [MRTAIL] [MDIODE] [MN2]
    [ML1+MD1] [P1 riser] [ML2] [MD2] [X riser] [MP2]

A net with terminals in both rows (P1, X) meets a riser, which reaches both
zones; each row's terminals go on a track of that row's zone.  Columns on
RFN / RFP (the diode's drain, the stage-2 drains) drop a Via1 straight onto
their Metal2 bias track.

The rppd: a horizontal GatPoly resistor, heads with one contact each, body
covered by SalBlock (Rppd.c: contact to SalBlock exactly min_contact_space),
pSD and EXTBlock around it (Rppd.b / Rppd.d enclosures) and the kit's
PolyRes marker (128/0) over the body, which PDKMaster does not carry: the
GDS writer of this module adds it with klayout.db (`write_support_gds`).
Vertically it keeps EXTBlock's space to pSD from the VSS tap's pSD and from
the PMOS band's.  Its VDD head joins a capacitor VDD column over it; its
VREF head is an NMOS-zone terminal.  All numbers come from the canvas and
the technology's rule values.
"""
from __future__ import annotations


from ..errors import TallyError
from ..netlist.bias import CAP, OTA_IN, OTA_LOAD, OTA_TAIL, STAGE2_N, STAGE2_P, rppd_size, x1_fingers
from ..spec import CellSpec
from .frame import McmlCellFrame
from .strips import Riser, Strip, alternate
from .logic import McmlLogic

POLYRES = (128, 0)      # the kit's PolyRes marker layer (not in PDKMaster's SG13G2)


def _nf(w: float, band: float) -> int:
    import math
    return max(1, math.ceil(w / band - 1e-9))


def plan(spec: CellSpec, cv) -> list:
    nb, pb = cv.nact_top - cv.nact_bottom, cv.pact_top - cv.pact_bottom
    f = x1_fingers(spec)
    fp, ft = f["pair"], f["tail"]
    pw, tw = round(spec.pair.w / fp, 3), round(spec.tail.w / ft, 3)
    lw = round(spec.load.w / f["load"], 3)
    pl, tl = spec.pair.l, spec.tail.l
    fc = _nf(CAP[0], pb)
    fl = 2 * _nf(OTA_LOAD[0], pb)        # ML1 + MD1 side by side
    fl2 = _nf(OTA_LOAD[0], pb)
    f2 = _nf(STAGE2_P[0], pb)
    if f2 % 2:
        f2 += 1                          # RFP columns at both ends
    cap = Strip(None, None, 0.0, 0.0, None, ["VDD"] * (fc + 1), "RFP",
                round(CAP[0] / fc, 3), CAP[1], "rfp")
    return [
        cap,                                                                       # 0
        Riser("VDD", "n"),                                                         # 1
        Strip(alternate("VREF", "FT", fp), "VDD", pw, pl, ("riser", 1)),                # 2
        Strip(alternate("FT", "VSS", ft), "RFN", tw, tl, "rfn"),                        # 3
        Riser("VREF", "n"),                                                        # 4
        Strip(["P1", "OT"], "VREF", OTA_IN[0], OTA_IN[1], ("riser", 4)),           # 5
        Strip(["OT", "VSS"], "RFN", OTA_TAIL[0], OTA_TAIL[1], "rfn"),              # 6
        Strip(["OT", "X"], "REP", OTA_IN[0], OTA_IN[1], ("riser", 8)),             # 7
        Riser("REP", "n"),                                                         # 8
        Strip(alternate("REP", "RT", fp), "VDD", pw, pl, ("riser", 10),                 # 9
              alternate("REP", "VDD", f["load"]), "RFP", lw, spec.load.l, "rfp"),
        Riser("VDD", "n"),                                                         # 10
        Strip(alternate("RT", "VSS", ft), "RFN", tw, tl, "rfn"),                        # 11
        Strip(alternate("VSS", "RFN", ft), "RFN", tw, tl, "rfn",                        # 12
              ties=tuple(("n", j) for j in range(1, ft + 1, 2))),
        Strip(["RFP", "VSS"], "RFN", STAGE2_N[0], STAGE2_N[1], "rfn", ties=(("n", 0),)),  # 13
        Strip(None, None, 0.0, 0.0, None, alternate("P1", "VDD", fl), "P1",             # 14
              round(2 * OTA_LOAD[0] / fl, 3), OTA_LOAD[1], ("riser", 15)),
        Riser("P1", "p"),                                                          # 15
        Strip(None, None, 0.0, 0.0, None, alternate("X", "VDD", fl2), "P1",             # 16
              round(OTA_LOAD[0] / fl2, 3), OTA_LOAD[1], ("riser", 15)),
        Strip(None, None, 0.0, 0.0, None, alternate("X", "VDD", fl2), "X",              # 17
              round(OTA_LOAD[0] / fl2, 3), OTA_LOAD[1], ("riser", 18)),
        Riser("X", "p"),                                                           # 18
        Strip(None, None, 0.0, 0.0, None, alternate("RFP", "VDD", f2), "X",             # 19
              round(STAGE2_P[0] / f2, 3), STAGE2_P[1], ("riser", 18),
              ties=tuple(("p", j) for j in range(0, f2 + 1, 2))),
    ]


class McmlReplica(McmlCellFrame):
    _route_net = McmlLogic._route_net

    def __init__(self, spec: CellSpec):
        super().__init__(name=spec.name)
        self.spec = spec
        r = self.cv.r
        self.col_w = max(r.act_w, r.cont_w + 2 * r.cont_act_enc)   # a contacted column (Cnt.c)
        self._build()

    # ---- rppd rule values (um), from the technology -------------------------
    def _rppd_rules(self):
        p = self.p
        rp = p["Rppd"]
        t = self.tech_rules = {}
        t["w_min"] = rp.min_width
        t["cont_sal"] = rp.min_contact_space                  # Rppd.c (min and max)
        t["sal_ext"] = rp.min_indicator_extension[0]          # Sal.c
        t["impl_enc"] = max(e.max() for e in rp.min_implant_enclosure)   # Rppd.b / Rppd.d
        from c4m.pdk import ihpsg13g2 as ihp
        t["extb_psd"] = ihp.tech.computed.min_space(p["EXTBlock"], p["pSD"])  # EXTB.c
        return t

    def _place(self, items) -> float:
        cv, r = self.cv, self.cv.r

        def pitch(it):
            cp = max(cv.cpitch(it.nl) if it.nnets else 0.0,
                     cv.cpitch(it.pl) if it.pnets else 0.0)
            if it.nnets and it.nw < self.col_w - 1e-9:
                # a finger narrower than a contacted column (dogbone): the
                # gate keeps the poly-Activ space from the wider column
                cp = max(cp, cv.up(it.nl + 2 * (cv.col_half + r.poly_act_space)))
            return cp

        return self.place_row(items, lambda it: isinstance(it, Riser), pitch)

    def _terminals(self, items) -> dict:
        terms: dict = {}
        for it in items:
            if isinstance(it, Riser):
                if it.net != "VDD":
                    terms.setdefault(it.net, []).append((it.x, "NP"))
                continue
            tied = set(it.ties)
            for j, x in enumerate(it.cols()):
                if it.through(j):
                    terms.setdefault(it.nnets[j], []).append((x, "NP"))
                    continue
                for row, nets in (("n", it.nnets), ("p", it.pnets)):
                    if nets is None or nets[j] in ("VDD", "VSS") or (row, j) in tied:
                        continue
                    terms.setdefault(nets[j], []).append((x, "N" if row == "n" else "P"))
        return terms

    def _assign(self, terms: dict):
        """Left-edge assignment of net groups to tracks: a net's NMOS-row
        terminals (with its risers) on an NMOS-zone track, its PMOS-row ones
        on a PMOS-zone track; a net of risers and through columns only takes
        whichever zone has room.  [(net, xs, zone, y)] or a TallyError."""
        cv, r = self.cv, self.cv.r
        tracks = {"N": list(cv.tracks_n), "P": list(cv.tracks_p)}
        ext = r.via2_w / 2 + r.via2_m3_enc_end
        busy: dict = {}

        def free(z, y, lo, hi):
            return all(lo >= b + r.m3_space or hi + r.m3_space <= a for a, b in busy.get((z, y), []))

        groups = []
        for net, ts in terms.items():
            reach = {k for _, k in ts}
            if "N" in reach and "P" in reach and "NP" not in reach:
                raise TallyError(self.spec.source or self.spec.name, "layout",
                                 f"net {net} has NMOS and PMOS terminals but no riser")
            for z, want in (("N", {"N", "NP"}), ("P", {"P", "NP"})):
                if z in reach:
                    xs = sorted({x for x, k in ts if k in want})
                    if len(xs) > 1:
                        groups.append((-(xs[-1] - xs[0]), net, xs, (z,)))
            if reach == {"NP"}:
                xs = sorted({x for x, _ in ts})
                if len(xs) > 1:
                    groups.append((-(xs[-1] - xs[0]), net, xs, ("P", "N")))
        groups.sort(key=lambda g: (len(g[3]), g[0]))
        out = []
        for _s, net, xs, zones in groups:
            lo, hi = xs[0] - ext, xs[-1] + ext
            choice = next(((z, y) for z in zones for y in tracks[z] if free(z, y, lo, hi)), None)
            if choice is None:
                raise TallyError(self.spec.source or self.spec.name, "layout",
                                 f"no track for net {net} over {xs[0]:.2f}..{xs[-1]:.2f} um")
            busy.setdefault(choice, []).append((lo, hi))
            out.append((net, xs, *choice))
        return out

    def _tie(self, row: str, net, x: float):
        """Column x straight onto its bias track: Metal1 from the column to the
        track and a Via1 there."""
        cv, r = self.cv, self.cv.r
        y = cv.y_rfn if net is self.rfn else cv.y_rfp
        hh = r.via1_w / 2 + r.via1_m1_enc_end
        if row == "n":
            self.metal(self.m1, net, x - r.m1_w / 2, cv.m1_low, x + r.m1_w / 2, y + hh)
        else:
            self.metal(self.m1, net, x - r.m1_w / 2, y - hh, x + r.m1_w / 2, cv.m1_high)
        self.via1_on_column(net, x, y)

    def _resistor(self, cap: Strip):
        """The rppd under the capacitor; returns the VREF head's x."""
        cv, r, p = self.cv, self.cv.r, self.p
        t = self._rppd_rules()
        w, length = rppd_size(self.spec)
        if w < t["w_min"] - 1e-9:
            raise TallyError(self.spec.source or self.spec.name, "layout", f"rppd w {w} < {t['w_min']}")
        cols = cap.cols()
        # the VDD head sits under a capacitor column, the body runs right of it
        head = r.cont_w / 2 + t["cont_sal"]                  # contact centre to SalBlock / body
        span = 2 * head + length
        k = next((k for k in range(len(cols) - 1, -1, -1)
                  if cols[k] + span + head <= cols[-1]), None)
        if k is None:
            raise TallyError(self.spec.source or self.spec.name, "layout",
                             f"rppd ({span:.2f} um) longer than the capacitor")
        xv = cols[k]
        xr = round(xv + span, 4)
        # y: EXTBlock/pSD box keeps EXTB.c from the VSS tap's pSD
        box_y = max(t["sal_ext"], t["impl_enc"]) + w / 2
        tap_psd_top = cv.tap_h / 2 + r.psd_ptap_enc
        yc = cv.up(tap_psd_top + t["extb_psd"] + box_y)
        if yc + box_y > cv.psd_bottom - t["extb_psd"] + 1e-9:
            raise TallyError(self.spec.source or self.spec.name, "layout", "no room for the rppd")
        hw = w / 2
        hp = r.cont_w / 2 + r.cont_poly_enc
        b0, b1 = round(xv + head, 4), round(xr - head, 4)
        vdd, vref = self.vdd, self.net("VREF")
        # heads (GatPoly) with a contact each; the body is PolyRes only (GDS writer)
        self.shape(self.poly, vdd, xv - hp, yc - hw, b0, yc + hw)
        self.shape(self.poly, vref, b1, yc - hw, xr + hp, yc + hw)
        self.cut(self.cont, vdd, xv, yc)
        self.cut(self.cont, vref, xr, yc)
        se = t["sal_ext"]
        self.shape(p["SalBlock"], None, b0, yc - hw - se, b1, yc + hw + se)
        ie = t["impl_enc"]
        for lay in (p["EXTBlock"], self.psd):
            self.shape(lay, None, xv - hp - ie, yc - box_y, xr + hp + ie, yc + box_y)
        self._polyres = (b0, yc - hw, b1, yc + hw)
        self.extra_shapes = ((POLYRES, self._polyres),)   # written by layout.gds
        ce = r.cont_w / 2 + r.cont_m1_enc_end
        # VDD head: Metal1 up into the capacitor's VDD column over it
        self.metal(self.m1, vdd, xv - r.m1_w / 2, yc - ce, xv + r.m1_w / 2,
                   cv.pcol_m1_bottom + r.m1_w)
        # VREF head: an NMOS-zone column
        self.metal(self.m1, vref, xr - r.m1_w / 2, cv.m1_low, xr + r.m1_w / 2, cv.ncol_m1_top)
        return k, xr

    def _build(self):
        spec, cv, r = self.spec, self.cv, self.cv.r
        items = plan(spec, cv)
        width = self._place(items)
        strips = [it for it in items if isinstance(it, Strip)]
        w_min = self.col_w
        for s in strips:
            for w, band, rows in ((s.nw, cv.nact_top - cv.nact_bottom, s.nnets),
                                  (s.pw, cv.pact_top - cv.pact_bottom, s.pnets)):
                lo = r.act_w if rows is s.nnets else w_min     # NMOS fingers may be dogbones
                if rows is not None and (w > band + 1e-9 or w < lo - 1e-9):
                    raise TallyError(spec.source or spec.name, "layout",
                                     f"finger {w} um outside {w_min:.3f}..{band:.3f} um")
        self.draw_frame(width)
        self.width_um = width
        N = self.net
        k_res, x_vref = self._resistor(items[0])
        items[0].nopad = (k_res,)
        terms = self._terminals(items)
        terms.setdefault("VREF", []).append((x_vref, "N"))
        routes = self._assign(terms)

        def gnet(name):
            return {"RFN": self.rfn, "RFP": self.rfp}.get(name) or N(name)

        for s in strips:
            cols = s.cols()
            self.strip_devices(s, gnet)
            for j, x in enumerate(cols):
                thr = s.through(j)
                if s.nnets:
                    self._ncolumn(gnet(s.nnets[j]), x, max(s.nw, self.col_w), thr)
                if s.pnets:
                    self._pcolumn(gnet(s.pnets[j]), x, s.pw, thr)
                if thr:
                    self.metal(self.m1, N(s.nnets[j]), x - r.m1_w / 2, cv.m1_low,
                               x + r.m1_w / 2, cv.m1_high)
            for row, j in s.ties:
                nets = s.nnets if row == "n" else s.pnets
                self._tie(row, gnet(nets[j]), cols[j])
            self.gate_bars(s, gnet, lambda t: items[t[1]].x, no_pad=s.nopad)
        for it in items:
            if not isinstance(it, Riser):
                continue
            net = N(it.net)
            for row in it.rows:
                self.gate_pad(net, it.x, cv.y_npad if row == "n" else cv.y_ppad)
            top = cv.height if it.net == "VDD" else cv.m1_high
            self.metal(self.m1, net, it.x - cv.pin_w / 2, cv.m1_low, it.x + cv.pin_w / 2, top)
        for net, xs, zone, y in routes:
            self._route_net(N(net), xs, zone, y)


def build_support_layout(spec: CellSpec):
    return McmlReplica(spec)


def write_support_gds(cell, path, width: float, height: float):
    """layout.gds.write_gds: it writes the PolyRes marker from extra_shapes."""
    from .gds import write_gds
    return write_gds(cell, path, width, height)
