"""The one track plan every tuned-tally cell is drawn on.

Five numbers are design choices (kit row compatibility and the split of the
cell height between NMOS and PMOS); everything else is derived here from the
technology's rule values, read from PDKMaster's SG13G2 technology.  If a
choice violates a rule the canvas refuses to build.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

# ---- design choices --------------------------------------------------------
CELL_HEIGHT = 3.78      # um: the kit's CoreSite height, so MCML cells share kit rows
SITE_WIDTH = 0.48       # um: the kit's CoreSite width; every cell is a whole multiple
RAIL_WIDTH = 0.44       # um: kit VDD/VSS Metal1 rails, centred on the cell's top/bottom edge
TAP_HEIGHT = 0.30       # um: tap Activ centred on the edge under the rail, as the kit draws it
NMOS_BAND = 0.95        # um: widest NMOS finger; the rest of the height after the rules ...
PMOS_BAND = 0.80        # um: ... goes to the PMOS loads (0.8 um holds 0.35 V swing at ss)
NWELL_EDGE = 1.75       # um: the kit's NWell edge, so NWells of abutted kit cells line up
PIN_GRID = SITE_WIDTH / 2  # um: pin columns' x; cells sit on site edges, so pins share row tracks


@dataclass(frozen=True)
class RuleDeck:
    """Rule values (um) read from the technology; names follow what they bound."""
    grid: float
    act_w: float
    act_space: float
    cont_w: float
    cont_space: float
    cont_act_enc: float
    cont_poly_enc: float
    cont_m1_enc_side: float
    cont_m1_enc_end: float
    cont_gate_space: float
    contpoly_act_space: float
    poly_act_space: float
    poly_space: float
    poly_ext: float
    m1_w: float
    m1_space: float
    m1_wide_space: float
    m1_area: float
    via1_w: float
    via1_space: float
    via1_m1_enc_side: float
    via1_m1_enc_end: float
    via1_m2_enc_side: float
    via1_m2_enc_end: float
    m2_w: float
    m2_space: float
    m2_area: float
    via2_w: float
    via2_m2_enc_side: float
    via2_m2_enc_end: float
    via2_m3_enc_side: float
    via2_m3_enc_end: float
    m3_w: float
    m3_space: float
    m3_area: float
    via3_w: float
    via3_space: float
    via3_m3_enc_side: float
    via3_m3_enc_end: float
    via3_m4_enc_side: float
    via3_m4_enc_end: float
    m4_w: float
    m4_space: float
    m4_area: float
    pact_nwell_enc: float
    nact_nwell_space: float
    ntap_nwell_enc: float
    psd_gate_enc: float
    psd_nact_space: float
    psd_ptap_enc: float
    psd_pact_enc: float
    nmosgate_psd_space: float


@lru_cache(maxsize=None)
def rules() -> RuleDeck:
    from c4m.pdk import ihpsg13g2 as ihp
    tech = ihp.tech
    p = tech.primitives
    act, poly, cont, via1 = p["Activ"], p["GatPoly"], p["Cont"], p["Via1"]
    m1, m2, nwell, psd = p["Metal1"], p["Metal2"], p["NWell"], p["pSD"]
    m3, via2 = p["Metal3"], p["Via2"]
    v2_m2, v2_m3 = via2.min_bottom_enclosure[0], via2.min_top_enclosure[0]
    m4, via3 = p["Metal4"], p["Via3"]
    v3_m3, v3_m4 = via3.min_bottom_enclosure[0], via3.min_top_enclosure[0]
    nmos, pmos = p["sg13g2_lv_nmos"], p["sg13g2_lv_pmos"]
    c_m1 = cont.min_top_enclosure[0]
    v_m1 = via1.min_bottom_enclosure[0]
    v_m2 = via1.min_top_enclosure[0]
    # Metal1 space next to a wide (rail) wire, from the rule's space table
    wide = [s for (w, _l), s in m1.space_table if w <= RAIL_WIDTH]
    return RuleDeck(
        grid=tech.grid,
        act_w=act.min_width, act_space=act.min_space,
        cont_w=cont.width, cont_space=cont.min_space,
        cont_act_enc=cont.min_bottom_enclosure[cont.bottom.index(act)].max(),
        cont_poly_enc=cont.min_bottom_enclosure[cont.bottom.index(poly)].max(),
        cont_m1_enc_side=c_m1.min(), cont_m1_enc_end=c_m1.max(),
        cont_gate_space=nmos.computed.min_contactgate_space,
        contpoly_act_space=tech.computed.min_space(cont, act),
        poly_act_space=tech.computed.min_space(act, poly),
        poly_space=poly.min_space,
        poly_ext=max(nmos.computed.min_polyactive_extension,
                     pmos.computed.min_polyactive_extension),
        m1_w=m1.min_width, m1_space=m1.min_space,
        m1_wide_space=max(wide) if wide else m1.min_space,
        m1_area=m1.min_area,
        via1_w=via1.width, via1_space=via1.min_space,
        via1_m1_enc_side=v_m1.min(), via1_m1_enc_end=v_m1.max(),
        via1_m2_enc_side=v_m2.min(), via1_m2_enc_end=v_m2.max(),
        m2_w=m2.min_width, m2_space=m2.min_space, m2_area=m2.min_area,
        via2_w=via2.width,
        via2_m2_enc_side=v2_m2.min(), via2_m2_enc_end=v2_m2.max(),
        via2_m3_enc_side=v2_m3.min(), via2_m3_enc_end=v2_m3.max(),
        m3_w=m3.min_width, m3_space=m3.min_space, m3_area=m3.min_area,
        via3_w=via3.width, via3_space=via3.min_space,
        via3_m3_enc_side=v3_m3.min(), via3_m3_enc_end=v3_m3.max(),
        via3_m4_enc_side=v3_m4.min(), via3_m4_enc_end=v3_m4.max(),
        m4_w=m4.min_width, m4_space=m4.min_space, m4_area=m4.min_area,
        pact_nwell_enc=pmos.computed.min_active_well_enclosure.max(),
        nact_nwell_space=nmos.computed.min_active_substrate_enclosure.max(),
        ntap_nwell_enc=act.min_well_enclosure[0].max(),
        psd_gate_enc=pmos.min_gateimplant_enclosure[0].max(),
        psd_nact_space=tech.computed.min_space(act, psd),
        psd_ptap_enc=0.03,  # Activ in substrate enclosed by pSD (rule listed in the tech)
        psd_pact_enc=act.min_implant_enclosure[act.implant.index(psd)].max(),
        nmosgate_psd_space=tech.computed.min_space(nmos.gate4mosfet, psd),
    )


def _up(v: float, g: float) -> float:
    return round(math.ceil(v / g - 1e-6) * g, 4)


def _dn(v: float, g: float) -> float:
    return round(math.floor(v / g + 1e-6) * g, 4)


@dataclass(frozen=True)
class Canvas:
    r: RuleDeck
    height: float
    site: float
    rail_w: float
    # taps (Activ centred on the cell edges)
    tap_h: float
    # device bands: NMOS Activ bottom-aligned, PMOS Activ top-aligned
    nact_bottom: float
    nact_top: float
    pact_bottom: float
    pact_top: float
    nwell_edge: float
    nwell_top: float
    psd_bottom: float
    psd_top: float
    # gate pad rows (GatPoly bars + Cont + Metal1 pads) and the bias tracks above them
    y_npad: float
    y_ppad: float
    pad_m1_w: float
    pad_m1_h: float
    # Metal2 horizontal tracks
    y_tail_strap: float
    y_zn_strap: float
    y_z_strap: float
    m2_track_w: float
    # Metal1 vertical limits of columns that do not join a rail
    m1_low: float
    m1_high: float
    ncol_m1_top: float
    pcol_m1_bottom: float
    # contacted pitch of sd columns for gate length l (function)

    def cpitch(self, l: float) -> float:
        r = self.r
        return _up(l + 2 * r.cont_gate_space + r.cont_w, r.grid)

    @property
    def col_half(self) -> float:
        """Half width of an sd contact column's Activ (contact plus enclosure)."""
        return self.r.cont_w / 2 + self.r.cont_act_enc

    @property
    def pin_w(self) -> float:
        """Metal1 pin column width: wide enough for a Via1 with its side enclosure."""
        return _up(self.r.via1_w + 2 * self.r.via1_m1_enc_side, self.r.grid)

    @property
    def y_rfn(self) -> float:
        """RFN track: on the NMOS pad row, so tail pads drop a Via1 straight onto it."""
        return self.y_npad

    @property
    def y_rfp(self) -> float:
        """RFP track: on the PMOS pad row."""
        return self.y_ppad

    def up(self, v: float) -> float:
        """v rounded up to the manufacturing grid."""
        return _up(v, self.r.grid)

    def snap_pin(self, x: float) -> float:
        """Smallest pin-grid x at or right of x."""
        return round(math.ceil(x / PIN_GRID - 1e-6) * PIN_GRID, 4)

    @property
    def pin_grid(self) -> float:
        return PIN_GRID

    def snap_site(self, w: float) -> float:
        return round(math.ceil(w / self.site - 1e-6) * self.site, 4)

    # ---- routing zones of the logic families ---------------------------------
    # Nets of a logic cell run on Metal3 tracks in two zones: below RFN (the
    # NMOS zone) and above RFP (the PMOS zone).  A terminal (a Metal1 column)
    # reaches its track through a vertical Metal2 stub spanning the zone,
    # Via1 from the column and Via2 up to the track.  Stubs keep half the
    # Metal2 space from the cell edges (flipped rows abut there) and the full
    # space from the bias tracks.
    @property
    def m3_pitch(self) -> float:
        return self.up(max(self.r.m3_w + self.r.m3_space, self.r.via2_w + self.r.via1_space))

    def _zone(self, lo_m2: float, hi_m2: float) -> tuple:
        r = self.r
        reach = r.via2_w / 2 + r.via2_m2_enc_end
        first = self.up(lo_m2 + reach)
        # the Metal3 track also keeps half its space from the cell edge
        first = max(first, self.up(r.m3_space / 2 + r.m3_w / 2))
        out, y = [], first
        while y + reach <= hi_m2 + 1e-9:
            out.append(round(y, 4))
            y += self.m3_pitch
        return tuple(out)

    @property
    def stub_n(self) -> tuple:
        """(bottom, top) of a Metal2 stub in the NMOS zone."""
        r = self.r
        return (self.up(r.m2_space / 2), round(self.y_rfn - r.m2_w / 2 - r.m2_space, 4))

    @property
    def stub_p(self) -> tuple:
        r = self.r
        return (round(self.y_rfp + r.m2_w / 2 + r.m2_space, 4),
                _dn(self.height - r.m2_space / 2, r.grid))

    @property
    def tracks_n(self) -> tuple:
        """Metal3 track y in the NMOS zone (Via2 on a stub)."""
        return self._zone(*self.stub_n)

    @property
    def tracks_p(self) -> tuple:
        return self._zone(*self.stub_p)

    @property
    def tracks_mid(self) -> tuple:
        """Metal3 tracks between the zones, over the bias tracks: ((y, zone, slot), ...).

        No Metal2 stub reaches them (RFN and RFP lie in the way), so a net on
        one climbs from a zone's track nearest the middle (its *slot*) by a
        vertical Metal3 jog; a jog may not cross another middle track, so
        the lowest one is reached from the NMOS zone, the highest from the
        PMOS zone (one alone: from either)."""
        r = self.r
        lo, hi = self.tracks_n[-1], self.tracks_p[0]
        ys, y = [], round(lo + self.m3_pitch, 4)
        while y + r.m3_w / 2 + r.m3_space <= hi - r.m3_w / 2 + 1e-9:
            ys.append(y)
            y = round(y + self.m3_pitch, 4)
        out = []
        for i, y in enumerate(ys):
            if i == 0:
                out.append((y, "N", lo))
            if i == len(ys) - 1:
                out.append((y, "P", hi))
        return tuple(out)

    # ---- Metal4 over the zone tracks ------------------------------------------
    # The third routing resource of the logic families: a horizontal Metal4
    # track over each zone track (same y).  At every terminal the column's
    # stub lands its Via2 on a Metal3 pad at that y and a Via3 on the pad
    # lifts the net to Metal4, so the net holds the zone's Metal3 track only
    # round its terminals.  None over the middle tracks: no stub reaches
    # them, so a terminal there would take a slot pad and a jog as well.
    @property
    def m4_pitch(self) -> float:
        return self.up(max(self.r.m4_w + self.r.m4_space, self.r.via3_w + self.r.via3_space))

    @property
    def tracks_m4(self) -> tuple:
        """Metal4 tracks: ((y, zone), ...), over the zone tracks that keep
        Metal4's pitch from the track below and half its space from the cell
        edges (flipped rows abut there).  With SG13G2's rules (Metal4 as
        Metal3, Via3 as Via2) every zone track carries one."""
        r = self.r
        out = []
        for zone, ys in (("N", self.tracks_n), ("P", self.tracks_p)):
            last = None
            for y in ys:
                if (y - r.m4_w / 2 < r.m4_space / 2 - 1e-9
                        or y + r.m4_w / 2 > self.height - r.m4_space / 2 + 1e-9):
                    continue
                if last is not None and y - last < self.m4_pitch - 1e-9:
                    continue
                out.append((y, zone))
                last = y
        return tuple(out)

    @property
    def m4_pad_half(self) -> float:
        """Half length of the Metal3 pad under a Via3 (the stub's Via2 lands on
        it too): the two vias' end enclosures, and Metal3's minimum area on a
        track-wide pad (it joins no other Metal3, so that rule binds)."""
        r = self.r
        return self.up(max(r.via2_w / 2 + r.via2_m3_enc_end, r.via3_w / 2 + r.via3_m3_enc_end,
                           r.m3_area / r.m3_w / 2))

    @property
    def m4_end(self) -> float:
        """A Metal4 track's reach past its outer Via3 (the via's end enclosure)."""
        return self.r.via3_w / 2 + self.r.via3_m4_enc_end

    def m4_span(self, x_lo: float, x_hi: float) -> tuple:
        """(left, right) of a Metal4 track from Via3 x_lo to x_hi: past each by
        m4_end, grown evenly to Metal4's minimum area where the vias are close."""
        r = self.r
        lo, hi = x_lo - self.m4_end, x_hi + self.m4_end
        short = r.m4_area / r.m4_w - (hi - lo)
        if short > 1e-9:
            grow = self.up(short / 2)
            lo, hi = lo - grow, hi + grow
        return round(lo, 4), round(hi, 4)

    def via1_rows(self, zone: str) -> tuple:
        """Track y where a Via1 with its Metal1 patch fits on a column of the zone:
        NMOS columns end below the NMOS pad row, PMOS columns start above the PMOS one."""
        r = self.r
        ph = r.via1_w / 2 + r.via1_m1_enc_end
        lo, hi = (self.m1_low, self.ncol_m1_top) if zone == "N" else (self.pcol_m1_bottom, self.m1_high)
        ys = self.tracks_n if zone == "N" else self.tracks_p
        return tuple(y for y in ys if y - ph >= lo - 1e-9 and y + ph <= hi + 1e-9)

    def describe(self) -> dict:
        d = {k: v for k, v in self.__dict__.items() if isinstance(v, float)}
        return {**d, "y_rfn": self.y_rfn, "y_rfp": self.y_rfp}


@lru_cache(maxsize=None)
def canvas() -> Canvas:
    r = rules()
    g = r.grid
    h = CELL_HEIGHT
    tap_top = TAP_HEIGHT / 2
    # NMOS: the gate keeps its pSD space from the tap's pSD, and its columns'
    # Metal1 keeps the wide-rail space from the VSS rail.
    psd_tap_top = tap_top + r.psd_ptap_enc
    m1_low = RAIL_WIDTH / 2 + r.m1_wide_space
    nact_bottom = _up(max(psd_tap_top + r.nmosgate_psd_space,
                          psd_tap_top + r.psd_nact_space,
                          m1_low - r.cont_act_enc + r.cont_m1_enc_end), g)
    nact_top = round(nact_bottom + NMOS_BAND, 4)
    # pad rows: Cont on GatPoly keeps contpoly_act_space from the Activ; the two
    # rows' GatPoly pads keep poly_space apart.
    pad_poly = r.cont_w + 2 * r.cont_poly_enc
    y_npad = _up(nact_top + r.contpoly_act_space + r.cont_w / 2, g)
    y_ppad = _up(y_npad + pad_poly + r.poly_space, g)
    pact_bottom = _up(y_ppad + r.contpoly_act_space + r.cont_w / 2, g)
    # PMOS: pSD encloses the gate by psd_gate_enc and stays psd_nact_space off the ntap
    ntap_bottom = h - tap_top
    psd_top = _dn(ntap_bottom - r.psd_nact_space, g)
    m1_high = round(h - RAIL_WIDTH / 2 - r.m1_wide_space, 4)
    pact_top_max = _dn(min(psd_top - r.psd_gate_enc,
                           m1_high + r.cont_act_enc - r.cont_m1_enc_end), g)
    pact_top = round(pact_bottom + PMOS_BAND, 4)
    if pact_top > pact_top_max + 1e-9:
        raise ValueError(f"canvas: NMOS_BAND+PMOS_BAND too large: PMOS top {pact_top} > {pact_top_max}")
    if not (nact_top + r.nact_nwell_space - 1e-9 <= NWELL_EDGE <= pact_bottom - r.pact_nwell_enc + 1e-9):
        raise ValueError("canvas: NWELL_EDGE outside the window the Activ rules allow")
    # Gate pads' Metal1 carries a Via1 to a bias track: big enough for the via
    # with its end enclosure one way and for Metal1's minimum area.
    pad_m1_h = _up(max(r.cont_w + 2 * r.cont_m1_enc_end, r.via1_w + 2 * r.via1_m1_enc_side), g)
    pad_m1_w = _up(max(r.via1_w + 2 * r.via1_m1_enc_end, r.m1_area / pad_m1_h), g)
    ncol_m1_top = _dn(y_npad - pad_m1_h / 2 - r.m1_space, g)
    pcol_m1_bottom = _up(y_ppad + pad_m1_h / 2 + r.m1_space, g)
    m2_pitch = r.m2_w + r.m2_space
    y_tail_strap = _dn(min(y_npad - m2_pitch, (nact_bottom + nact_top) / 2), g)
    y_zn_strap = _up(y_ppad + m2_pitch, g)
    y_z_strap = _up(y_zn_strap + m2_pitch, g)
    if y_z_strap + r.m2_w / 2 > h:
        raise ValueError("canvas: no room for the output straps")
    return Canvas(
        r=r, height=h, site=SITE_WIDTH, rail_w=RAIL_WIDTH, tap_h=TAP_HEIGHT,
        nact_bottom=nact_bottom, nact_top=nact_top,
        pact_bottom=pact_bottom, pact_top=pact_top,
        nwell_edge=NWELL_EDGE, nwell_top=_up(ntap_bottom + TAP_HEIGHT + r.ntap_nwell_enc, g),
        psd_bottom=_dn(min(pact_bottom - r.psd_gate_enc, y_ppad - pad_poly / 2), g),
        psd_top=psd_top,
        y_npad=y_npad, y_ppad=y_ppad, pad_m1_w=pad_m1_w, pad_m1_h=pad_m1_h,
        y_tail_strap=y_tail_strap,
        y_zn_strap=y_zn_strap, y_z_strap=y_z_strap, m2_track_w=r.m2_w,
        m1_low=m1_low, m1_high=m1_high,
        ncol_m1_top=ncol_m1_top, pcol_m1_bottom=pcol_m1_bottom,
    )
