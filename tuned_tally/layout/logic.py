"""MCML logic family: any cell of netlist.logic (stages of depth-2 steering trees).

Floor plan: one NMOS row of *strips*, left to right; a strip is the fingers
of one device of the tree (one gate net), its columns alternating drain and
source (drains at both ends).  The PMOS row holds only the loads, placed over
the first strip that drains into each output, finger on finger as in the
buffer, so output columns run straight from NMOS to PMOS.

    stage:  [level-2 strips, grouped by gate] [S strip] [tail] [SN strip]
    second stage mirrored, so two stages that share a clock share its riser

* A *riser* is a device-free Metal1 column from rail space to rail space;
  a strip's gate bar (GatPoly, NMOS pad row) runs to the riser of its gate
  net, where a contact lands on the riser.  Risers of cell inputs are pins.
* Output columns (drains on output nets) run through from NMOS to PMOS;
  the first one of each output net is its pin.
* Everything else (tail node, the nodes between levels, nets joining
  several columns) goes on Metal3 tracks of the canvas's two routing zones,
  reached by a vertical Metal2 stub per column (Via1 below, Via2 above).
  A column in the NMOS row that does not run through reaches only the NMOS
  zone; risers and through columns reach both.  Tracks are assigned
  left-edge style; a net that finds no track stops the build with its name.
* Of the floor plans (stage order, grouped or split, mirrored) the one with
  the shortest wires between stages that routes is built.  Where none
  routes on the zones' six tracks, two middle tracks over the bias tracks
  open (canvas.tracks_mid): a net there climbs from its zone's slot track
  by a Metal3 jog at each terminal, and a depth-first search assigns the
  tracks (maj3: three stages, eight nets over its outer stage).  Where
  those eight do not route either, a Metal4 track over each zone track
  opens (canvas.tracks_m4): a net there lands every terminal's Via2 on a
  Metal3 pad under a Via3 (cbit: four stages, eight nets over one x in
  every plan).  A plan with more nets over one x than a phase has tracks
  is skipped in that phase.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from typing import NamedTuple

from ..errors import TallyError
from ..netlist.cdl import stage_nets
from ..netlist.logic import Leaf, Pair, comp, functions
from ..spec import CellSpec
from .frame import McmlCellFrame


# a net with at most this many terminals tries the middle tracks first
MID_TERMINALS = 4


class Route(NamedTuple):
    """Where a net runs: its terminals' x, the zone whose stubs reach them,
    the track's y, and how the terminals get there."""
    xs: list                    # terminal x, left to right
    zone: str                   # "N" or "P"
    y: float                    # the track's y
    slot: float | None = None   # on a middle track: the zone track its jogs climb from
    metal4: bool = False        # on the Metal4 track over the zone track y


def fingers_x1(w: float, band: float) -> int:
    return max(1, math.ceil(w / band - 1e-9))


def even_fingers(w: float, band: float) -> int:
    """Fingers of a switching strip: an even number, so that it has drains at
    both ends."""
    n = fingers_x1(w, band)
    return n + n % 2


@dataclass
class Strip:
    gate: str                 # gate net ("RFN" for a tail)
    drain: str
    source: str
    fingers: int
    w: float
    l: float
    tail: bool = False
    cap: bool = False         # a node capacitor: every column on one net
    load: str | None = None   # output net whose loads sit over this strip
    x0: float = 0.0           # first column
    cp: float = 0.0           # column pitch

    def nets(self) -> list:
        """Column nets, left to right: drains at both ends."""
        return [self.drain if k % 2 == 0 else self.source for k in range(self.fingers + 1)]

    def cols(self) -> list:
        return [round(self.x0 + k * self.cp, 4) for k in range(self.fingers + 1)]

    def gates(self) -> list:
        return [round(self.x0 + (k + 0.5) * self.cp, 4) for k in range(self.fingers)]


@dataclass
class Riser:
    net: str
    strips: list = field(default_factory=list)   # strips whose gate bar lands here
    x: float = 0.0


def _stage_strips(fn, k: int, spec: CellSpec, band: float, nt: int, form: str) -> list:
    """Strips of stage k in floor-plan order.

    form "grouped": [level 2 of both branches] [node caps] [S] [tail] [SN];
    when both branches read the same signal (xor) its strips sit side by side
    around one riser.  form "split": [level 2 on S's branch] [its cap] [S]
    [tail] [SN] [its cap] [level 2 on SN's branch]: the nodes between the
    levels stay local.
    """
    st = fn.stages[k]
    sfx = stage_nets(fn, k)
    m = spec.tail_multiple
    t = f"T{sfx}"

    def strip(gate, drain, source, dev, **kw):
        n = even_fingers(dev.w, band)
        return Strip(gate, drain, source, n * m, round(dev.w / n, 3), dev.l, **kw)

    def node(child, path):
        return child.net if isinstance(child, Leaf) else f"N{sfx}_{path}"

    root = st.tree
    s_h = strip(root.sig, node(root.hi, "H"), t, spec.pair)
    s_l = strip(comp(root.sig), node(root.lo, "L"), t, spec.pair)
    tail = Strip("RFN", t, "VSS", nt * m, round(spec.tail.w / nt, 3), spec.tail.l, tail=True)
    level2, caps = {}, {}
    for side, gate, child in (("H", root.sig, root.hi), ("L", comp(root.sig), root.lo)):
        if isinstance(child, Pair):
            src = f"N{sfx}_{side}"
            level2[side] = [strip(child.sig, node(child.hi, side + "H"), src, spec.top_pair),
                            strip(comp(child.sig), node(child.lo, side + "L"), src,
                                  spec.top_pair)]
            if spec.node_cap_on(k):
                caps[side] = [strip(comp(gate), src, src, spec.node_cap, cap=True)]
                if spec.node_bleed is not None:
                    # a finger per drive on RFN, drawn as a tail; its VSS
                    # columns (gate pads to the RFN track) never at the right
                    # end, where the next strip's riser pad may sit
                    b = spec.node_bleed
                    ends = (src, "VSS") if m % 2 == 0 else ("VSS", src)
                    caps[side].append(Strip("RFN", *ends, m, b.w, b.l, tail=True))
    h, l = level2.get("H", []), level2.get("L", [])
    ch, cl = caps.get("H", []), caps.get("L", [])
    if form == "split":
        return h + ch + [s_h, tail, s_l] + cl + l[::-1]
    if h and l and h[0].gate == l[0].gate:
        upper = [h[0], l[0], h[1], l[1]]
    else:
        upper = h + l
    return upper + ch + cl + [s_h, tail, s_l]


def floorplan_variants(n_stages: int):
    """Floor plans as ((stage, form, reversed), ...) left to right: the
    default first (stages in signal-flow order, grouped, every other one
    mirrored so neighbouring stages can share a clock riser), then variants
    by how many stages differ from it, then the other stage orders (a
    three-stage cell may need its outer stage between the inner ones)."""
    choices = [(f, r) for f in ("grouped", "split") for r in (False, True)]
    default = tuple(("grouped", i % 2 == 1) for i in range(n_stages))
    forms = sorted(itertools.product(choices, repeat=n_stages),   # stable: ties keep
                   key=lambda v: sum(a != b for a, b in zip(v, default)))  # product order
    return [tuple((k, *fr) for k, fr in zip(order, v))
            for order in itertools.permutations(range(n_stages)) for v in forms]


class McmlLogic(McmlCellFrame):
    def __init__(self, spec: CellSpec):
        super().__init__(name=spec.name)
        self.spec = spec
        self.fn = functions()[spec.function]
        self._build()

    # ---- floor plan --------------------------------------------------------
    def _plan(self, variant) -> list:
        spec, cv, r = self.spec, self.cv, self.cv.r
        nband, pband = cv.nact_top - cv.nact_bottom, cv.pact_top - cv.pact_bottom
        nfp = min(even_fingers(spec.pair.w, nband), even_fingers(spec.top_pair.w, nband))
        nt = fingers_x1(spec.tail.w, nband)
        # loads: an even number of fingers (so they end on the output column),
        # as few as fit the PMOS band with a contact on each -- the buffer's
        # 2 x 0.4 um at x1; they sit over the first fingers of their strip
        min_w = r.cont_w + 2 * r.cont_act_enc
        n_load = 2
        while spec.load.w / n_load > pband + 1e-9:
            n_load += 2
        self.load_w = round(spec.load.w / n_load, 3)
        self.load_fingers = n_load * spec.tail_multiple
        if self.load_w < min_w - 1e-9 or n_load > nfp:
            raise TallyError(spec.source or spec.name, "load.w",
                             f"{spec.load.w} um split over {n_load} fingers gives {self.load_w} um, "
                             f"outside the PMOS band {r.act_w}..{pband:.3f} um")
        strips = []
        for k, form, rev in variant:
            ss = _stage_strips(self.fn, k, spec, nband, nt, form)
            strips += ss[::-1] if rev else ss
        # loads over the first strip draining into each stage output
        for st in self.fn.stages:
            for o in (st.out, comp(st.out)):
                first = next(s for s in strips if not (s.tail or s.cap) and s.drain == o)
                first.load = o
        # risers: a strip's riser sits on its left, or between two strips of one gate
        items = []
        i = 0
        while i < len(strips):
            s = strips[i]
            if s.tail:
                items.append(s)
                i += 1
                continue
            nxt = strips[i + 1] if i + 1 < len(strips) else None
            # one riser between two strips of one gate net and one gate shape
            # (its bar draws every gate of the pair with the first's l and w)
            if (nxt is not None and not nxt.tail and nxt.gate == s.gate
                    and (nxt.l, nxt.w) == (s.l, s.w)):
                items += [s, Riser(s.gate, [s, nxt]), nxt]
                i += 2
            else:
                items += [Riser(s.gate, [s]), s]
                i += 1
        return items

    def _place(self, items) -> float:
        """x of every riser and strip column; returns the cell width."""
        spec, cv = self.spec, self.cv
        cp_pair = max(cv.cpitch(spec.pair.l), cv.cpitch(spec.top_pair.l), cv.cpitch(spec.load.l))
        # output (drain) columns on the pin grid, as the buffer's; tails need not
        return self.place_row(items, lambda it: isinstance(it, Riser),
                              lambda it: cv.cpitch(it.l) if it.tail or it.cap else cp_pair,
                              on_pin_grid=lambda it: not (it.tail or it.cap))

    # ---- build ---------------------------------------------------------------
    def _build(self):
        spec, cv, r = self.spec, self.cv, self.cv.r
        # of the floor plans whose nets all find a track, the one with the
        # shortest wires between stages (an inner output drives the next
        # stage's gates: its wire is on the cell's slow path; xor3 x1
        # extracted tt: X/XN 50/41 um -> 14/17 um, spread 180 -> 97 ps);
        # ties keep the earlier plan.  Only if no plan routes on the zones'
        # tracks do the middle tracks (jogs over the bias tracks) open, and
        # only if none routes there either the Metal4 tracks
        inner = self._inner_outputs()
        plans = []
        for i, variant in enumerate(floorplan_variants(len(self.fn.stages))):
            items = self._plan(variant)
            width = self._place(items)
            terms = self._terminals(items)
            cost = sum(max(x for x, _ in ts) - min(x for x, _ in ts)
                       for net, ts in terms.items() if net in inner)
            plans.append((round(cost, 4), i, variant, items, width, terms))
        plans.sort(key=lambda p: p[:2])
        density = {p[1]: self._density(p[5]) for p in plans}

        def first_routed(mid: bool, m4: bool):
            # a plan whose nets overlap at one x more than the phase has
            # tracks cannot route there (every net over that x needs a track
            # of its own): skipped, which changes no phase's outcome
            n_tracks = len(cv.tracks_n) + len(cv.tracks_p)
            n_tracks += len(cv.tracks_mid) if mid else 0
            n_tracks += len(cv.tracks_m4) if m4 else 0
            tried = False
            for _cost, i, variant, items, width, terms in plans:
                if density[i] > n_tracks:
                    continue
                tried = True
                plan = self._assign(terms, mid, m4)
                if plan is not None:
                    return variant, items, width, plan
            if not tried:
                self._unrouted = f"every plan has more than {n_tracks} nets over one x"
            return None

        # the zones' tracks, then the middle ones, then Metal4 over the zone
        # tracks: a cell that routes in an earlier phase never reaches a later
        best = (first_routed(False, False) or first_routed(True, False)
                or first_routed(True, True))
        if best is None:
            raise TallyError(spec.source or spec.name, "layout",
                             f"no floor plan routes: {self._unrouted}")
        variant, items, width, plan = best
        self.variant = variant
        self.routes = plan      # net -> Route
        self.draw_frame(width)
        self.width_um = width
        N = self.net
        pins = set(self.fn.pins())
        for p in pins:
            N(p, True)
        strips = [it for it in items if isinstance(it, Strip)]
        risers = [it for it in items if isinstance(it, Riser)]
        yn = lambda w: round(cv.nact_bottom + w / 2, 4)  # noqa: E731
        yp = lambda w: round(cv.pact_top - w / 2, 4)     # noqa: E731
        pin_done: set = set()
        hb = r.cont_w / 2 + r.cont_poly_enc
        for s in strips:
            cols, nets, gates = s.cols(), s.nets(), s.gates()
            gnet = self.rfn if s.tail else N(s.gate)
            for k, gx in enumerate(gates):
                self.mos("n", w=s.w, l=s.l, s=N(nets[k]), g=gnet, d=N(nets[k + 1]),
                         x=gx, y=yn(s.w))
                if s.load and k < self.load_fingers:
                    pn = [s.load if j % 2 == 0 else "VDD" for j in range(len(cols))]
                    self.mos("p", w=self.load_w, l=spec.load.l, s=N(pn[k]), g=self.rfp,
                             d=N(pn[k + 1]), x=gx, y=yp(self.load_w))
            for j, (x, net) in enumerate(zip(cols, nets)):
                through = (not s.tail) and j % 2 == 0 and net in self._outputs()
                self._ncolumn(N(net), x, s.w, through)
                loaded = s.load and j <= self.load_fingers
                if loaded and j % 2 == 0:
                    self._pcolumn(N(net), x, self.load_w, True)
                elif loaded:
                    self._pcolumn(self.vdd, x, self.load_w, False)
                if through:
                    pin = net in pins and net not in pin_done
                    pin_done.add(net) if pin else None
                    self.metal(self.m1, N(net), x - r.m1_w / 2, cv.m1_low, x + r.m1_w / 2,
                               cv.m1_high, pin=pin)
            lh = s.l / 2
            if s.tail:
                vss_x = [x for x, n in zip(cols, nets) if n == "VSS"]
                self._nbar(self.rfn, min(min(gates) - lh, min(vss_x) - hb),
                           max(max(gates) + lh, max(vss_x) + hb), gates, lh, s.w)
                for x in vss_x:
                    self.gate_pad(self.rfn, x, cv.y_npad, via_to_m2=True)
            if s.load:
                ll = spec.load.l / 2
                lg = gates[:self.load_fingers]
                self._pbar(self.rfp, min(lg) - ll, max(lg) + ll, lg, ll, self.load_w)
                for j, x in enumerate(cols):
                    if j % 2 == 1 and j < self.load_fingers:
                        self.gate_pad(self.rfp, x, cv.y_ppad, via_to_m2=True)
        for rs in risers:
            net = N(rs.net)
            lo = min(min(s.gates()) - s.l / 2 for s in rs.strips)
            hi = max(max(s.gates()) + s.l / 2 for s in rs.strips)
            self._nbar(net, min(lo, rs.x - hb), max(hi, rs.x + hb),
                       [g for s in rs.strips for g in s.gates()], rs.strips[0].l / 2,
                       rs.strips[0].w)
            self.gate_pad(net, rs.x, cv.y_npad)
            # stage outputs read inside the cell (X, M) carry a label too: the
            # kit LVS resolves the symmetric nets of xor trees by name
            pin = rs.net not in pin_done and (rs.net in pins or rs.net in self._outputs())
            pin_done.add(rs.net) if pin else None
            self.metal(self.m1, net, rs.x - cv.pin_w / 2, cv.m1_low, rs.x + cv.pin_w / 2,
                       cv.m1_high, pin=pin)
        missing = pins - pin_done
        if missing:
            raise TallyError(spec.source or spec.name, "function",
                             f"pins {sorted(missing)} have no column")
        for net, route in plan.items():
            self._route_net(N(net), *route)

    def _terminals(self, items) -> dict:
        """net -> [(x, reach)]: 'N' for a column that reaches only the NMOS zone,
        'NP' for risers and through columns (both zones)."""
        outs = self._outputs()
        terms: dict = {}
        for it in items:
            if isinstance(it, Riser):
                terms.setdefault(it.net, []).append((it.x, "NP"))
                continue
            for j, (x, net) in enumerate(zip(it.cols(), it.nets())):
                if net in ("VSS", "VDD"):
                    continue
                through = (not it.tail) and j % 2 == 0 and net in outs
                terms.setdefault(net, []).append((x, "NP" if through else "N"))
        return terms

    @staticmethod
    def _density(terminals: dict) -> int:
        """Most nets (of two terminal x or more) whose terminal spans share one x."""
        spans = []
        for ts in terminals.values():
            xs = [x for x, _ in ts]
            if max(xs) - min(xs) > 1e-9:
                spans.append((min(xs), max(xs)))
        # at equal x a span opens before another closes: closed spans
        events = sorted([(round(a, 4), 0) for a, _ in spans] + [(round(b, 4), 1) for _, b in spans])
        most = now = 0
        for _x, closes in events:
            now += -1 if closes else 1
            most = max(most, now)
        return most

    def _inner_outputs(self) -> set:
        """Outputs of the stages that feed other stages (X, Y, M and complements)."""
        return {n for st in self.fn.stages if st.out not in self.fn.outputs
                for n in (st.out, comp(st.out))}

    def _outputs(self) -> set:
        out = set()
        for st in self.fn.stages:
            out |= {st.out, comp(st.out)}
        return out

    # ---- routing ------------------------------------------------------------
    def _assign(self, terminals: dict, mid: bool = False, m4: bool = False):
        """Left-edge track assignment: {net: Route} or None.

        Nets that touch an NMOS-only column go in the NMOS zone; the others
        take whichever zone has more free tracks over their span.  Longest
        spans first (slot None: on a zone track).  With `mid` the middle
        tracks (canvas tracks_mid) open as well and _assign_search places
        every net: a net on a middle track holds its zone's slot track only
        where its jogs climb, at its terminals.  With `m4` (and `mid`) the
        Metal4 tracks over the zone tracks open too: a net there holds the
        Metal3 track under it only at its terminals' pads."""
        cv, r = self.cv, self.cv.r
        tracks = {"N": list(cv.tracks_n), "P": list(cv.tracks_p)}
        ext = r.via2_w / 2 + r.via2_m3_enc_end
        busy: dict = {}   # (zone, y) -> [(lo, hi)]

        def free(zone, y, lo, hi):
            return all(hi + r.m3_space <= a or lo >= b + r.m3_space
                       for a, b in busy.get((zone, y), []))

        nets = []
        for net, ts in terminals.items():
            xs = sorted({x for x, _ in ts})
            if len(xs) < 2:
                continue
            zones = ("N",) if any(reach == "N" for _, reach in ts) else ("N", "P")
            nets.append((len(zones), -(xs[-1] - xs[0]), net, xs, zones))
        nets.sort()
        if mid:
            return self._assign_search(nets, tracks, ext, m4)
        plan = {}
        for _nz, _span, net, xs, zones in nets:
            lo, hi = xs[0] - ext, xs[-1] + ext
            order = sorted(zones, key=lambda z: sum(1 for y in tracks[z]
                                                    if not free(z, y, lo, hi)))
            choice = next(((z, y) for z in order for y in tracks[z] if free(z, y, lo, hi)), None)
            if choice is None:
                self._unrouted = f"net {net} over {xs[0]:.2f}..{xs[-1]:.2f} um"
                return None
            busy.setdefault(choice, []).append((lo, hi))
            plan[net] = Route(xs, *choice)
        return plan

    SEARCH_BUDGET = 20000   # track choices tried per floor plan before giving up

    def _options(self, xs, zones, tracks, ext, m4):
        """The tracks a net may take, in the order the search tries them:
        [(choice, holds)], choice as Route's fields after xs, holds
        [(track key, (lo, hi))] of Metal3/Metal4 the net occupies there."""
        cv = self.cv
        lo, hi = xs[0] - ext, xs[-1] + ext
        mids = [((zone, y, slot), [(("M", y), (lo, hi))] + [
                    ((zone, slot), (x - ext, x + ext)) for x in xs])
                for y, zone, slot in cv.tracks_mid if zone in zones]
        own = [((z, y, None), [((z, y), (lo, hi))]) for z in zones for y in tracks[z]]
        # a jog holds its slot at every terminal: middle tracks suit
        # long nets with few terminals (cell inputs), zone tracks the rest
        if not m4:
            return mids + own if len(xs) <= MID_TERMINALS else own + mids
        # a Metal4 net holds the Metal3 track under it at its terminals'
        # pads, as a jog holds its slot: the same nets suit it
        pad = cv.m4_pad_half
        lo4, hi4 = cv.m4_span(xs[0], xs[-1])
        m4s = [((zone, y, None, True), [(("M4", y), (lo4, hi4))] + [
                    ((zone, y), (x - pad, x + pad)) for x in xs])
               for y, zone in cv.tracks_m4 if zone in zones]
        return mids + m4s + own if len(xs) <= MID_TERMINALS else own + mids + m4s

    def _conflicts(self, opts) -> list:
        """For each option (net index, Route, holds), the options of other nets
        it excludes: a hold on the same track closer than the layer's space."""
        r = self.cv.r
        by_key: dict = {}
        for o, (k, _route, holds) in enumerate(opts):
            for key, (lo, hi) in holds:
                by_key.setdefault(key, []).append((lo, hi, o, k))
        out = [set() for _ in opts]
        for key, ivs in by_key.items():
            space = r.m4_space if key[0] == "M4" else r.m3_space
            ivs.sort()
            for i, (lo, hi, o, k) in enumerate(ivs):
                for lo2, hi2, o2, k2 in ivs[i + 1:]:
                    if lo2 >= hi + space + 1e-6:      # sorted by lo: none further
                        break
                    if k2 != k and not (hi2 + space <= lo or lo2 >= hi + space):
                        out[o].add(o2)
                        out[o2].add(o)
        return [sorted(c) for c in out]

    def _assign_search(self, nets, tracks, ext, m4=False):
        """Depth-first track assignment over zone and middle tracks, longest
        nets first and middle tracks first: left-edge alone strands nets once
        jogs hold slots.  Gives up after SEARCH_BUDGET choices.

        With `m4` the Metal4 tracks open too and the search looks ahead: it
        takes next the net with the fewest tracks left and backs out of a
        choice that leaves some net none (the middle phase keeps its plain
        order, which every cell routed so far was built with).  Options and
        the pairs that exclude each other are listed once per plan; a choice
        then only counts, for every option, the placed ones that exclude it."""
        order = sorted(nets, key=lambda n: n[1])
        opts, of_net = [], []
        for k, (_nz, _span, _net, xs, zones) in enumerate(order):
            of_net.append([])
            for choice, holds in self._options(xs, zones, tracks, ext, m4):
                of_net[k].append(len(opts))
                opts.append((k, Route(xs, *choice), holds))
        excludes = self._conflicts(opts)
        blocked = [0] * len(opts)             # placed options that exclude each option
        left = [len(o) for o in of_net]       # options of each net not blocked
        placed: dict = {}                     # net index -> option
        dead = [left.count(0)]                # unplaced nets with no option left
        budget = [self.SEARCH_BUDGET]
        deepest = [(0, 0)]                    # (depth, net index) reached

        def take(o, sign):
            for c in excludes[o]:
                was = blocked[c]
                blocked[c] += sign
                if (was == 0) != (blocked[c] == 0):
                    kc = opts[c][0]
                    left[kc] -= sign
                    if kc not in placed and (left[kc] == 0) != (left[kc] + sign == 0):
                        dead[0] += sign

        def place(depth):
            if depth == len(order):
                return True
            if m4:
                k = min((left[k], k) for k in range(len(order)) if k not in placed)[1]
            else:
                k = depth
            deepest[0] = max(deepest[0], (depth, k))
            for o in of_net[k]:
                if blocked[o]:
                    continue
                budget[0] -= 1
                if budget[0] < 0:
                    return False
                placed[k] = o
                take(o, 1)
                if not (m4 and dead[0]) and place(depth + 1):
                    return True
                take(o, -1)
                del placed[k]
            return False

        if place(0):
            return {order[k][2]: opts[o][1] for k, o in placed.items()}
        _nz, _span, net, xs, _z = order[deepest[0][1]]
        self._unrouted = f"net {net} over {xs[0]:.2f}..{xs[-1]:.2f} um (track search)"
        return None

    def _route_net(self, net, xs, zone, y, slot=None, metal4=False):
        """Stubs from the columns to the track y (on a middle track: to the
        zone's slot track, then a Metal3 jog up or down to y; on Metal4: a
        Metal3 pad and a Via3 at y, then the Metal4 track).  Takes a Route's
        fields (the converters and the replica route with this too)."""
        cv, r = self.cv, self.cv.r
        b, t = cv.stub_n if zone == "N" else cv.stub_p
        rows = cv.via1_rows(zone)
        yv2 = y if slot is None else slot
        yv1 = next((v for v in rows if abs(v - yv2) > 1e-6), rows[0])
        hw = r.m2_w / 2
        ext = r.via2_w / 2 + r.via2_m3_enc_end
        for x in xs:
            self.via1_on_column(net, x, yv1)
            self.metal(self.m2, net, x - hw, b, x + hw, t)
            self.cut(self.via2, net, x, yv2)
            if slot is not None:
                # a track-end pad round the Via2 (its end enclosure lies
                # along the track, as on any track), then the jog
                self.metal(self.m3, net, x - ext, slot - r.m3_w / 2, x + ext, slot + r.m3_w / 2)
                lo, hi = sorted((slot, y))
                self.metal(self.m3, net, x - r.m3_w / 2, lo - r.m3_w / 2, x + r.m3_w / 2,
                           hi + r.m3_w / 2)
            if metal4:
                # the pad takes both vias' end enclosures along the track
                # and Metal3's minimum area; the Via3 sits on the Via2
                pad = cv.m4_pad_half
                self.metal(self.m3, net, x - pad, y - r.m3_w / 2, x + pad, y + r.m3_w / 2)
                self.cut(self.via3, net, x, y)
        if metal4:
            lo4, hi4 = cv.m4_span(xs[0], xs[-1])
            self.metal(self.m4, net, lo4, y - r.m4_w / 2, hi4, y + r.m4_w / 2)
        else:
            self.metal(self.m3, net, xs[0] - ext, y - r.m3_w / 2, xs[-1] + ext, y + r.m3_w / 2)
