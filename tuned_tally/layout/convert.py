"""Layout of the converters (netlist/convert.py): strips with their own PMOS.

The logic family's floor plan (strips on one NMOS row, risers, Metal3 tracks
in two zones) with one addition: a strip may carry a PMOS strip of its own
above it (same column x, its own gate net), so CMOS inverters and the m2c's
mirrors sit in the same two rows.  A column whose NMOS and PMOS nets are the
same runs straight through on Metal1.

Gate bars (GatPoly in the NMOS or PMOS pad row) end on a *target*:
  ("riser", i)   the riser of items[i] (device-free Metal1 column; contact
                 on it in that row);
  ("col", i, j)  column j of strip items[i] (a diode: only where the gates
                 next to that column are on the same net, else the pad
                 would sit a poly space from a gate of another net);
  "rfn" / "rfp"  pads with Via1 onto the bias track over the strip's
                 VSS / VDD columns, as the buffer's tail and loads.
A bar crossing a riser or column without a pad in its row only crosses
Metal1.  The floor plans below are written by hand with these rules; the
x positions come from the canvas (logic family's gaps), never numbers here.
"""
from __future__ import annotations

from ..errors import TallyError
from ..netlist.convert import (INV1_N, INV1_P, INV_N, INV_P, MIR_K, MIR_KN, MIR_N, MIR_P,
                               fingers, support_pins)
from ..spec import CellSpec
from .frame import McmlCellFrame
from .strips import Riser, Strip, alternate
from .logic import McmlLogic


def c2m_plan(spec: CellSpec, cv) -> list:
    m = spec.tail_multiple
    f = fingers(spec)
    fp, ft, fi = f["MA"], f["MTAIL"], f["MI1N"]
    pw, lw = round(spec.pair.w * m / fp, 3), round(spec.load.w * m / fp, 3)
    iw_n, iw_p = round(INV_N[0] / fi, 3), round(INV_P[0] / fi, 3)

    def inv(out, gate, riser):
        return Strip(alternate(out, "VSS", fi), gate, iw_n, INV_N[1], ("riser", riser),
                     alternate(out, "VDD", fi), gate, iw_p, INV_P[1], ("riser", riser))

    items = [Riser("A", "np"), inv("AB", "A", 0), Riser("AB", "np"), inv("AT", "AB", 2),
             Riser("AT", "n"),
             Strip(alternate("ZN", "T", fp), "AT", pw, spec.pair.l, ("riser", 4),
                   alternate("ZN", "VDD", fp), "RFP", lw, spec.load.l, "rfp"),
             Strip(alternate("T", "VSS", ft), "RFN", round(spec.tail.w * m / ft, 3), spec.tail.l, "rfn"),
             Strip(alternate("Z", "T", fp), "AB", pw, spec.pair.l, ("riser", 8),
                   alternate("Z", "VDD", fp), "RFP", lw, spec.load.l, "rfp"),
             Riser("AB", "n")]
    return items


def m2c_plan(spec: CellSpec, cv) -> list:
    m = spec.tail_multiple
    f = fingers(spec)
    fp, ft = f["MA"], f["MTAIL"]
    pw = round(spec.pair.w * m / fp, 3)
    dw = round(MIR_P[0] / fp, 3)       # the PMOS diodes over the pair
    fo, fc, f1, f2 = f["MNO"], f["MNC"], f["MI1N"], f["MI2N"]   # NC column: col 0
    last = lambda f: f                 # noqa: E731  index of the last column
    items = [
        Riser("A", "n"),                                                        # 0
        Strip(alternate("NA", "T", fp), "A", pw, spec.pair.l, ("riser", 0),          # 1
              alternate("NA", "VDD", fp), "NA", dw, MIR_P[1], ("col", 1, last(fp))),
        Strip(alternate("T", "VSS", ft), "RFN", round(spec.tail.w * m / ft, 3), spec.tail.l, "rfn"),  # 2
        Strip(alternate("NB", "T", fp), "AN", pw, spec.pair.l, ("riser", 4),         # 3
              alternate("NB", "VDD", fp), "NB", dw, MIR_P[1], ("col", 3, last(fp))),
        Riser("AN", "n"),                                                       # 4
        Strip(alternate("NC", "VSS", fc), "NC", round(MIR_N[0] / fc, 3), MIR_N[1], ("col", 5, 0),  # 5
              alternate("NC", "VDD", fc), "NB", round(MIR_P[0] / fc, 3), MIR_P[1], ("col", 3, last(fp))),
        Riser("NA", "p"),                                                       # 6
        Strip(alternate("X", "VSS", fo), "NC", round(MIR_N[0] * MIR_KN / fo, 3), MIR_N[1],   # 7
              ("col", 5, 0),
              alternate("X", "VDD", fo), "NA", round(MIR_P[0] * MIR_K / fo, 3), MIR_P[1], ("riser", 6)),
        Riser("X", "np"),                                                       # 8
        Strip(list(reversed(alternate("XB", "VSS", f1))), "X", round(INV1_N[0] / f1, 3), INV1_N[1],  # 9
              ("riser", 8), list(reversed(alternate("XB", "VDD", f1))), "X", round(INV1_P[0] / f1, 3),
              INV1_P[1], ("riser", 8)),
        Riser("XB", "np"),                                                      # 10
        Strip(alternate("Z", "VSS", f2), "XB", round(INV_N[0] / f2, 3), INV_N[1], ("riser", 10),  # 11
              alternate("Z", "VDD", f2), "XB", round(INV_P[0] / f2, 3), INV_P[1], ("riser", 10)),
    ]
    return items


class McmlConvert(McmlCellFrame):
    # the logic family's track assignment and Metal3 routing
    _assign = McmlLogic._assign
    _route_net = McmlLogic._route_net

    def __init__(self, spec: CellSpec):
        super().__init__(name=spec.name)
        self.spec = spec
        self.pins = support_pins(spec.function)
        self._unrouted = ""
        self._build()

    def _place(self, items) -> float:
        cv = self.cv
        return self.place_row(
            items, lambda it: isinstance(it, Riser),
            lambda it: max(cv.cpitch(it.nl), cv.cpitch(it.pl) if it.pnets else 0.0))

    def _target_x(self, items, target) -> float:
        if target[0] == "riser":
            return items[target[1]].x
        return items[target[1]].cols()[target[2]]

    def _build(self):
        spec, cv, r = self.spec, self.cv, self.cv.r
        plan_fn = c2m_plan if spec.function == "c2m" else m2c_plan
        items = plan_fn(spec, cv)
        width = self._place(items)
        strips = [it for it in items if isinstance(it, Strip)]
        w_min = max(r.act_w, r.cont_w + 2 * r.cont_act_enc)   # a contacted column (Cnt.c)
        for s in strips:
            for w, band, what in ((s.nw, cv.nact_top - cv.nact_bottom, "NMOS"),
                                  (s.pw, cv.pact_top - cv.pact_bottom, "PMOS")):
                if s.pnets is None and what == "PMOS":
                    continue
                if w > band + 1e-9 or w < w_min - 1e-9:
                    raise TallyError(spec.source or spec.name, "layout",
                                     f"{what} finger {w} um outside {w_min:.3f}..{band:.3f} um")
        terms = self._terminals(items)
        plan = self._assign(terms)
        if plan is None:
            raise TallyError(spec.source or spec.name, "layout", f"no track: {self._unrouted}")
        self.draw_frame(width)
        self.width_um = width
        N = self.net
        for p in self.pins:
            if p not in ("VDD", "VSS", "RFN", "RFP"):
                N(p, True)
        pin_done: set = set()

        def gnet(name):
            return {"RFN": self.rfn, "RFP": self.rfp}.get(name) or N(name)

        pads = {"n": set(), "p": set()}     # (x, net) of pads on columns
        for s in strips:
            cols = s.cols()
            self.strip_devices(s, gnet)
            for j, x in enumerate(cols):
                thr = s.through(j)
                nn = s.nnets[j]
                self._ncolumn(N(nn), x, s.nw, thr)
                if s.pnets:
                    pn = s.pnets[j]
                    if not thr and pn != "VDD":
                        raise TallyError(spec.source or spec.name, "layout",
                                         f"PMOS column {pn} neither VDD nor through")
                    self._pcolumn(N(pn), x, s.pw, thr)
                if thr:
                    pin = nn in self.pins and nn not in pin_done
                    if pin:
                        pin_done.add(nn)
                    self.metal(self.m1, N(nn), x - r.m1_w / 2, cv.m1_low, x + r.m1_w / 2,
                               cv.m1_high, pin=pin)
            for row, gate, target, tx in self.gate_bars(s, gnet, lambda t: self._target_x(items, t)):
                if target[0] == "col":
                    pads[row].add((tx, gate))
        for row in ("n", "p"):
            for x, gate in pads[row]:
                self.gate_pad(N(gate), x, cv.y_npad if row == "n" else cv.y_ppad)
        for it in items:
            if not isinstance(it, Riser):
                continue
            net = N(it.net)
            for row in it.rows:
                self.gate_pad(net, it.x, cv.y_npad if row == "n" else cv.y_ppad)
            pin = it.net in self.pins and it.net not in pin_done
            if pin:
                pin_done.add(it.net)
            self.metal(self.m1, net, it.x - cv.pin_w / 2, cv.m1_low, it.x + cv.pin_w / 2,
                       cv.m1_high, pin=pin)
        missing = {p for p in self.pins if p not in ("VDD", "VSS", "RFN", "RFP")} - pin_done
        if missing:
            raise TallyError(spec.source or spec.name, "layout", f"pins {sorted(missing)} have no column")
        for net, route in plan.items():
            self._route_net(N(net), *route)

    def _terminals(self, items) -> dict:
        terms: dict = {}
        for it in items:
            if isinstance(it, Riser):
                terms.setdefault(it.net, []).append((it.x, "NP"))
                continue
            for j, (x, net) in enumerate(zip(it.cols(), it.nnets)):
                if net in ("VSS", "VDD"):
                    continue
                terms.setdefault(net, []).append((x, "NP" if it.through(j) else "N"))
        return terms


def build_support_layout(spec: CellSpec):
    return McmlConvert(spec)
