"""Pin access from Metal5: where a via stack can reach a cell's pin net.

A column routes its nets on Metal5 tracks over the cells and on Metal4
lines in its channels.  A cell pin is a Metal1 riser (and whatever Metal2,
Metal3 and Metal4 of its own net the cell already draws); reaching it from
a Metal5 track at height y takes, at some x of the net, a Via4 and,
where the net has no metal of its own at that point, a pad on each layer
below with the via under it, down to the first layer where the net is.
Every pad keeps the rule space from the metal of the cell's other nets on
its layer, and every cut the via space from the cell's cuts; a pad may
lie along the track or across it (whichever clears the neighbours).

All numbers come from the kit's rules (`metal_rules`); the cell's shapes
are read from its GDS with klayout.db.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# (drawing) layer/datatype of the kit's metals and cuts, Metal1 .. Metal5
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}       # Via<k>: Metal<k> -> Metal<k+1>
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}


@dataclass(frozen=True)
class MetalRules:
    """Width, space and area of Metal2..Metal5 (the same in SG13G2) and of
    their cuts Via1..Via4 with end/side enclosures, from PDKMaster's tech."""
    grid: float
    w: dict          # metal index -> min width
    space: dict      # metal index -> min space
    area: dict       # metal index -> min area
    cut: float       # via cut size (Via1..Via4)
    cut_space: float
    enc_end: dict    # (via k, "bottom"/"top") -> end enclosure
    enc_side: dict

    def pad(self, k: int) -> tuple[float, float]:
        """(length, width) of the smallest Metal k pad holding a via below
        and a via above, end enclosures along its length, grown to the area rule."""
        ends = [self.enc_end.get((k - 1, "top"), 0), self.enc_end.get((k, "bottom"), 0)]
        sides = [self.enc_side.get((k - 1, "top"), 0), self.enc_side.get((k, "bottom"), 0)]
        width = up(max(self.w[k], self.cut + 2 * max(sides)), self.grid)
        length = up(max(self.cut + 2 * max(ends), self.area[k] / width), self.grid)
        return length, width


def up(v: float, g: float) -> float:
    """v rounded up to the grid g."""
    import math
    return round(math.ceil(v / g - 1e-6) * g, 4)


@functools.lru_cache(maxsize=None)
def metal_rules() -> MetalRules:
    from c4m.pdk import ihpsg13g2 as ihp
    p = ihp.tech.primitives
    metals = {k: p[f"Metal{k}"] for k in range(1, 6)}
    vias = {k: p[f"Via{k}"] for k in range(1, 5)}
    enc_end, enc_side = {}, {}
    for k, v in vias.items():
        for where, e in (("bottom", v.min_bottom_enclosure[0]), ("top", v.min_top_enclosure[0])):
            enc_end[(k, where)] = e.max()
            enc_side[(k, where)] = e.min()
    cut = {v.width for v in vias.values()}
    space = {v.min_space for v in vias.values()}
    if len(cut) != 1 or len(space) != 1:
        raise ValueError("access: Via1..Via4 differ in size or space; the stack assumes one cut")
    return MetalRules(
        grid=ihp.tech.grid,
        w={k: m.min_width for k, m in metals.items()},
        space={k: m.min_space for k, m in metals.items()},
        area={k: (m.min_area or 0.0) for k, m in metals.items()},
        cut=cut.pop(), cut_space=space.pop(), enc_end=enc_end, enc_side=enc_side)


class CellShapes:
    """A cell's metal and cut regions (flattened), in database units."""

    def __init__(self, gds: Path, cell: str):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(cell)
        self.dbu = self.layout.dbu
        self.metal = {k: self._region(ld) for k, ld in METAL.items()}
        self.cut = {k: self._region(ld) for k, ld in CUT.items()}
        self._nets: dict = {}
        self.labels = {}
        for k, ld in TEXT.items():
            li = self.layout.find_layer(*ld)
            if li is None:
                continue
            for s in self.cell.shapes(li).each():
                if s.is_text():
                    self.labels[s.text_string] = (k, s.text.trans.disp)

    def _region(self, ld) -> db.Region:
        li = self.layout.find_layer(*ld)
        if li is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(li)).merged()

    def net(self, label: str) -> dict:
        """{metal k: region} of the net under `label`, grown through the cuts
        (metal only: a net joined through GatPoly elsewhere is not followed,
        so its far metal counts as another net's -- a conservative view)."""
        if label not in self._nets:
            self._nets[label] = self._grow(label)
        return self._nets[label]

    def _grow(self, label: str) -> dict:
        k0, pt = self.labels[label]
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        got = {k: db.Region() for k in METAL}
        got[k0] = self.metal[k0].interacting(probe)
        while True:
            before = sum(r.area() for r in got.values())
            for k in CUT:
                cuts = self.cut[k].interacting(got[k]) + self.cut[k].interacting(got[k + 1])
                got[k] += self.metal[k].interacting(cuts)
                got[k + 1] += self.metal[k + 1].interacting(cuts)
            for k in got:
                got[k] = got[k].merged()
            if sum(r.area() for r in got.values()) == before:
                return got


@dataclass(frozen=True)
class Stack:
    """A via stack from Metal5 at (x, y) down to the net: pads (metal k,
    (left, bottom, right, top) in um) and cuts (via k, the same)."""
    x: float
    y: float
    pads: tuple
    cuts: tuple


def stack_at(shapes: CellShapes, net: dict, x: float, y: float,
             rules: MetalRules | None = None) -> Stack | None:
    """The via stack at (x, y) onto `net` (CellShapes.net), or None if no
    stack there keeps the rule spaces from the cell's other shapes."""
    r = rules or metal_rules()
    d = shapes.dbu
    h = r.cut / 2
    pads, cuts = [], []

    def box(cx, cy, hx, hy):
        return db.Box(round((cx - hx) / d), round((cy - hy) / d),
                      round((cx + hx) / d), round((cy + hy) / d))

    def um(b: db.Box) -> tuple:
        return tuple(round(v * d, 4) for v in (b.left, b.bottom, b.right, b.top))

    for k in (4, 3, 2, 1):            # via k joins Metal k (below) and Metal k+1
        cut = box(x, y, h, h)
        cut_r = db.Region(cut)
        # the cut keeps the via space from the cell's cuts of the same layer
        # (its own net's cuts included: cuts never overlap partly)
        near = shapes.cut[k].interacting(cut_r.sized(round(r.cut_space / d) - 1))
        if not near.is_empty() and not (near.merged() & cut_r).area() == near.merged().area():
            return None
        cuts.append((k, um(cut)))
        # Metal k under the cut: the net's own, with the enclosure, or a pad
        enc_e = r.enc_end[(k, "bottom")]
        enc_s = r.enc_side[(k, "bottom")]
        encl_a = db.Region(box(x, y, h + enc_e, h + enc_s))
        encl_b = db.Region(box(x, y, h + enc_s, h + enc_e))
        own = net[k]
        if (encl_a - own).is_empty() or (encl_b - own).is_empty():
            return Stack(x, y, tuple(pads), tuple(cuts))
        if k == 1:
            return None               # Metal1 is the riser itself: no pad of our own there
        placed = None
        length, width = r.pad(k)
        for hx, hy in ((length / 2, width / 2), (width / 2, length / 2)):
            pad = db.Region(box(x, y, hx, hy))
            others = shapes.metal[k] - own
            clear = pad.sized(round(r.space[k] / d) - 1)
            if (others & clear).is_empty():
                placed = pad
                break
        if placed is None:
            return None
        pads.append((k, um(placed.bbox())))
        # a pad that touches the net's own metal on this layer already joins it
        if not (placed & own).is_empty():
            return Stack(x, y, tuple(pads), tuple(cuts))
    return None
