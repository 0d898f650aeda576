"""The column's layout: the plan's rows of library cells, bias straps, and
its nets routed on Metal4/Metal5.

Rows are the kit's CoreSite rows, one bit a row, N and FS alternating from
the bottom (bit 0) so that neighbouring rows share a rail as kit rows do;
the dummy bit is the top row.  A row is tap | channel fill | bit | channel
fill (plan.rows).  Each row's RFN and RFP run on the cells' own Metal2
tracks, continuous from the tap to the right edge because the cells abut;
four Metal3 straps over the tap and the left channel join every row's
RFN, RFP, VDD and VSS to the column's bias and supply pins at the bottom
edge (Via2 onto the bias tracks, Via1 + Metal2 + Via2 onto the rails).

Signals run on Metal5 over the rows and on Metal4 up the channels and
wherever the cells leave Metal4 free (route.py); each bit pin is reached
by a via stack (access.py).  The column's signal inputs enter at the
bottom edge, its output Q/QN leaves at the top edge, beside the dummy bit
that loads the last bit like any next bit.  Every bit's Q/QN but the
last's carries a label Q<i>/QN<i> (the bench reads every bit; they are
not pins of the column).
"""
from __future__ import annotations

import functools
from pathlib import Path

import klayout.db as db

from ..canvas.canvas import canvas
from ..errors import TallyError
from ..layout.gds import PR_BOUNDARY, save_options
from ..spec.counter_spec import CounterSpec
from . import plan
from .access import CUT, METAL, PIN, TEXT, CellShapes, metal_rules, stack_at, up
from .route import M4, M5, Grid, Net, route

# inputs at the bottom edge, by side (left channel: the bit's SI/S side;
# right: its clocks), and the output at the top edge, right channel
BOTTOM_PINS_LEFT = ("SN", "S", "SIN", "SI")
BOTTOM_PINS_RIGHT = ("SCK", "SCKN", "CK", "CKN")
TOP_PINS = ("Q", "QN")
# the supply and bias straps over the tap and the left channel, left to right
STRAPS = ("VSS", "VDD", "RFN", "RFP")


def _um(v: float, dbu: float) -> int:
    return int(round(v / dbu))


@functools.lru_cache(maxsize=None)
def _cell_shapes(gds: str, cell: str) -> CellShapes:
    return CellShapes(Path(gds), cell)


class ColumnLayout:
    """Placement, access, routing and drawing of one column (build(): the
    klayout.db layout with the column as its top cell)."""

    def __init__(self, spec: CounterSpec, lib: Path):
        self.spec = spec
        self.lib = Path(lib)
        self.cv = canvas()
        self.r = metal_rules()
        self.rows = plan.rows(spec)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.dbu = self.layout.dbu
        self.cells: dict[str, db.Cell] = {}
        self.widths: dict[str, float] = {}
        for row in self.rows:
            for inst in row:
                self._load(inst.cell)
        self.top = self.layout.create_cell(spec.name)
        self.pitch = self.cv.pin_grid

    # ---- library cells -----------------------------------------------------
    def gds_of(self, cell: str) -> Path:
        p = self.lib / cell / f"{cell}.gds"
        if not p.exists():
            raise TallyError(str(p), "(gds)", f"library cell {cell} not built: build the "
                             "library first (make lib)")
        return p

    def _load(self, cell: str) -> None:
        if cell in self.cells:
            return
        src = db.Layout()
        src.read(str(self.gds_of(cell)))
        if not src.has_cell(cell):
            raise TallyError(str(self.gds_of(cell)), cell, "no such cell in the GDS")
        c = self.layout.create_cell(cell)
        c.copy_tree(src.cell(cell))
        self.cells[cell] = c
        bl = src.find_layer(*PR_BOUNDARY)
        if bl is None:
            raise TallyError(str(self.gds_of(cell)), "prBoundary", "missing")
        self.widths[cell] = round(db.Region(src.cell(cell).begin_shapes_rec(bl)).bbox().width()
                                  * src.dbu, 4)

    # ---- placement ---------------------------------------------------------
    @property
    def row_h(self) -> float:
        return self.cv.height

    def flipped(self, r: int) -> bool:
        """Row r is FS (mirrored in y) when odd, as kit rows alternate."""
        return r % 2 == 1

    def place(self) -> None:
        self.x_of: dict[str, float] = {}
        self.row_of: dict[str, int] = {}
        width = None
        for r, row in enumerate(self.rows):
            x = 0.0
            for inst in row:
                y = r * self.row_h
                t = (db.DCplxTrans(1, 0, True, x, y + self.row_h) if self.flipped(r)
                     else db.DCplxTrans(1, 0, False, x, y))
                self.top.insert(db.DCellInstArray(self.cells[inst.cell].cell_index(), t))
                self.x_of[inst.name] = x
                self.row_of[inst.name] = r
                x = round(x + self.widths[inst.cell], 4)
            if width is not None and abs(width - x) > 1e-6:
                raise TallyError(self.spec.source or self.spec.name, "rows",
                                 f"row {r} is {x} um wide, row 0 {width} um")
            width = x
        self.width = width
        self.height = round(len(self.rows) * self.row_h, 4)
        bit = self.bit_of(self.rows[0])
        self.bit_x = self.x_of[bit.name]
        self.bit_w = self.widths[bit.cell]

    def bit_of(self, row):
        """The row's counter bit (or the dummy)."""
        return next(i for i in row if i.cell == self.spec.bit_cell)

    def to_global(self, r: int, x_local: float, y_local: float, x0: float) -> tuple:
        y = (r + 1) * self.row_h - y_local if self.flipped(r) else r * self.row_h + y_local
        return round(x0 + x_local, 4), round(y, 4)

    # ---- routing grid ------------------------------------------------------
    def row_tracks(self) -> tuple:
        """Track y inside an N row: the canvas's zone and middle tracks, where
        the cells' own Metal3/Metal4 lie, so a stack lands between them."""
        cv = self.cv
        return tuple(sorted(cv.tracks_n + tuple(y for y, _z, _s in cv.tracks_mid) + cv.tracks_p))

    def make_grid(self) -> Grid:
        ys = []
        for r in range(len(self.rows)):
            for y in self.row_tracks():
                ys.append(self.to_global(r, 0, y, 0)[1])
        ys = sorted(set(ys))
        n = int(round(self.width / self.pitch))
        xs = [round(k * self.pitch, 4) for k in range(1, n)]
        grid = Grid(xs=xs, ys=ys)
        self.xi = {x: i for i, x in enumerate(xs)}
        self.yj = {y: j for j, y in enumerate(ys)}
        self._block_cell_metal4(grid)
        self._rows_meet_in_channels(grid)
        return grid

    def _rows_meet_in_channels(self, grid: Grid) -> None:
        """Nets cross from row to row only in the channels, never over a bit.

        Over the bit, Metal4 can cross the rail two rows share only where the
        bits leave it free, and the counter bit's Metal4 tracks leave it free
        under the VDD rail but not under VSS: bit i's outputs would reach bit
        i+1 over the bit on every other row and through a channel on the
        others, 45 um more wire (4-bit column: Q0/QN0 69/73 um, Q1/QN1
        109/114 um; extracted CK->Q 591, 682, 618, 666 ps).  Through the
        channels every bit's outputs take the same way (section 8.2)."""
        lo, hi = self.bit_x, self.bit_x + self.bit_w
        for j in range(len(grid.ys) - 1):
            if int(grid.ys[j] // self.row_h) == int(grid.ys[j + 1] // self.row_h):
                continue
            for i, x in enumerate(grid.xs):
                if lo <= x <= hi:
                    grid.blocked_up.add((i, j))

    def _block_cell_metal4(self, grid: Grid) -> None:
        """Shut the Metal4 points and vertical steps whose wire (0.2 um, grown
        at its ends by the via's reach) would come within the rule space of
        the cells' own Metal4."""
        r, d = self.r, self.dbu
        li = self.layout.find_layer(*METAL[4])
        if li is None:
            return
        m4 = db.Region(self.top.begin_shapes_rec(li)).merged()
        if m4.is_empty():
            return
        keep = m4.sized(_um(r.space[4], d) - 1)
        half = r.w[4] / 2
        lx, ly = self.landing
        for i, x in enumerate(grid.xs):
            col = db.Region(db.Box(_um(x - lx, d), 0, _um(x + lx, d), _um(self.height, d)))
            hits = keep & col
            if hits.is_empty():
                continue
            for j, y in enumerate(grid.ys):
                pt = db.Region(db.Box(_um(x - lx, d), _um(y - ly, d),
                                      _um(x + lx, d), _um(y + ly, d)))
                if not (hits & pt).is_empty():
                    grid.blocked.add((M4, i, j))
                if j + 1 < len(grid.ys):
                    step = db.Region(db.Box(_um(x - half, d), _um(y, d),
                                            _um(x + half, d), _um(grid.ys[j + 1], d)))
                    if not (hits & step).is_empty():
                        grid.blocked_up.add((i, j))

    @property
    def landing(self) -> tuple:
        """Half sizes (x, y) of the Metal4 under a Via4 at a grid point: the
        via's end enclosure across the vertical wire and its side enclosure
        along it, so a landing next to a cell's Metal4 track keeps the space
        a wire end with the end enclosure would not."""
        r = self.r
        return (r.cut / 2 + r.enc_end[(4, "bottom")],
                max(r.w[4] / 2, r.cut / 2 + r.enc_side[(4, "bottom")]))

    # ---- pins ----------------------------------------------------------------
    def bit_access(self, grid: Grid) -> dict:
        """{(instance, pin): [(grid point, (row, cell x, stack in the cell's um))]}:
        every via stack onto every signal pin of every bit, at the pin's riser
        x and each track of its row."""
        out = {}
        for r, row in enumerate(self.rows):
            inst = self.bit_of(row)
            cell = inst.cell
            sh = _cell_shapes(str(self.gds_of(cell)), cell)
            x0 = self.x_of[inst.name]
            for pin, _net in inst.pins:
                if pin in plan.SUPPLY:
                    continue
                if pin not in sh.labels:
                    raise TallyError(str(self.gds_of(cell)), f"pin {pin}", "no label in the cell")
                px = round(sh.labels[pin][1].x * sh.dbu, 4)
                cands = []
                for yl in self.row_tracks():
                    st = _stack(str(self.gds_of(cell)), cell, pin, px, yl)
                    if st is None:
                        continue
                    gx, gy = self.to_global(r, px, yl, x0)
                    if gx not in self.xi:
                        continue
                    cands.append(((M5, self.xi[gx], self.yj[gy]), (r, x0, st)))
                out[(inst.name, pin)] = cands
        return out

    def edge_pins(self) -> dict:
        """{column pin: (x, y of its grid point, edge y)}: inputs at the bottom
        edge (left channel: S and SI pairs; right channel: clocks), the output
        at the top edge, three columns apart in the channel (a Metal4 point
        keeps two columns either side of it off other nets)."""
        left_lo = 0.0
        left_hi = self.bit_x
        right_lo = self.bit_x + self.bit_w
        step = 3 * self.pitch
        out = {}
        ys = sorted(self.yj)

        def place(names, lo, hi, y, edge):
            xs = [round(lo + self.pitch + k * step, 4) for k in range(len(names))]
            if xs and xs[-1] > hi - self.pitch + 1e-9:
                raise TallyError(self.spec.source or self.spec.name, "pins",
                                 f"channel {lo}..{hi} um too narrow for {', '.join(names)}")
            for name, x in zip(names, xs):
                out[name] = (x, y, edge)

        # the left channel's straps are Metal3: Metal4 pins lie over them freely
        place(BOTTOM_PINS_LEFT, left_lo, left_hi, ys[0], 0.0)
        place(BOTTOM_PINS_RIGHT, right_lo, self.width, ys[0], 0.0)
        place(TOP_PINS, right_lo, self.width, ys[-1], self.height)
        return out

    # ---- build ---------------------------------------------------------------
    def build(self) -> db.Layout:
        self.place()
        grid = self.grid = self.make_grid()
        access = self.bit_access(grid)
        edge = self.edge_pins()
        by_net: dict[str, list] = {}
        self.stack_at_point = {}
        for (iname, pin), cands in access.items():
            net = dict(next(i for row in self.rows for i in row if i.name == iname).pins)[pin]
            by_net.setdefault(net, []).append([p for p, _s in cands])
            for p, s in cands:
                self.stack_at_point[(net, p)] = s
        for name, (x, y, _e) in edge.items():
            p = (M4, self.xi[x], self.yj[y])
            by_net.setdefault(name, []).append([p])
        # Metal4 points near a stack's Metal4 pad are kept off other nets
        nets = [Net(n, pins, self._pad_keep(n, pins))
                for n, pins in sorted(by_net.items()) if n not in plan.UNLOADED]
        for n in nets:
            if len(n.pins) < 2:
                raise TallyError(self.spec.source or self.spec.name, n.name,
                                 "net with a single pin")
        routed = route(grid, nets)
        self.routed = routed
        self.draw_routes(grid, routed)
        self.draw_edge_pins(grid, edge)
        self.draw_straps()
        self.draw_labels(grid, routed)
        self.top.shapes(self.layout.layer(*PR_BOUNDARY)).insert(
            db.DBox(0, 0, self.width, self.height))
        return self.layout

    def _pad_keep(self, net: str, pins: list) -> dict:
        """A stack's Metal4 pad (0.72 um along or across its point) keeps the
        Metal4 points within two columns and one track of it off other nets."""
        out = {}
        for pin in pins:
            for p in pin:
                st = self.stack_at_point.get((net, p))
                if st is None or not any(k == 4 for k, _b in st[2].pads):
                    continue
                _l, i, j = p
                out[p] = [(M4, i + di, j + dj) for di in (-2, -1, 0, 1, 2) for dj in (-1, 0, 1)]
        return out

    def _shape(self, layer_dt, box_um) -> None:
        self.top.shapes(self.layout.layer(*layer_dt)).insert(db.DBox(*box_um))

    def draw_routes(self, grid: Grid, routed: dict) -> None:
        r = self.r
        reach = r.cut / 2 + max(r.enc_end[(4, "top")], r.enc_end[(4, "bottom")])
        for net, (tree, pins) in routed.items():
            m5 = sorted((j, i) for l, i, j in tree if l == M5)
            m4 = sorted((i, j) for l, i, j in tree if l == M4)
            for j, run in _runs(m5):
                y = grid.ys[j]
                lo, hi = grid.xs[run[0]] - reach, grid.xs[run[-1]] + reach
                lo, hi = _min_length(lo, hi, r.area[5] / r.w[5], r.grid)
                self._shape(METAL[5], (lo, y - r.w[5] / 2, hi, y + r.w[5] / 2))
            lx, ly = self.landing
            for i, run in _runs(m4):
                x = grid.xs[i]
                for j in run:
                    y = grid.ys[j]
                    self._shape(METAL[4], (x - lx, y - ly, x + lx, y + ly))
                if len(run) > 1:
                    self._shape(METAL[4], (x - r.w[4] / 2, grid.ys[run[0]],
                                           x + r.w[4] / 2, grid.ys[run[-1]]))
            h = r.cut / 2
            for l, i, j in tree:
                if l == M5 and (M4, i, j) in tree:
                    x, y = grid.xs[i], grid.ys[j]
                    self._shape(CUT[4], (x - h, y - h, x + h, y + h))
            for p in pins:
                st = self.stack_at_point.get((net, p))
                if st is None:
                    continue
                rr, x0, stack = st
                self._draw_stack(rr, x0, stack)

    def _draw_stack(self, r: int, x0: float, stack) -> None:
        for layers, boxes in ((METAL, stack.pads), (CUT, stack.cuts)):
            for k, (left, bottom, right, top) in boxes:
                (x1, y1), (x2, y2) = (self.to_global(r, left, bottom, x0),
                                      self.to_global(r, right, top, x0))
                self._shape(layers[k], (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def draw_edge_pins(self, grid: Grid, edge: dict) -> None:
        """A Metal4 stub from the edge to the pin's grid point, labelled."""
        r = self.r
        lx, ly = self.landing
        # a stub the route leaves at once still holds Metal4's minimum area (the
        # point's 3 x 3 keep-off covers the track above it)
        length = up(r.area[4] / r.w[4], r.grid)
        for name, (x, y, e) in edge.items():
            lo, hi = (e, max(y + ly, e + length)) if e < y else (min(y - ly, e - length), e)
            box = (x - r.w[4] / 2, lo, x + r.w[4] / 2, hi)
            self._shape(METAL[4], box)
            self._shape(METAL[4], (x - lx, y - ly, x + lx, y + ly))
            self._shape(PIN[4], box)
            self._label(TEXT[4], name, x, (lo + hi) / 2)

    def _label(self, layer_dt, name, x, y) -> None:
        t = db.DText(name, db.DTrans(db.DVector(x, y)))
        self.top.shapes(self.layout.layer(*layer_dt)).insert(t)

    def draw_straps(self) -> None:
        """Metal3 straps over the tap and the left channel: Via2 onto each row's
        bias track, Via1 + Metal2 pad + Via2 onto each rail; the pin at the
        bottom edge."""
        r, cv = self.r, self.cv
        h = r.cut / 2
        pad_l, pad_w = r.pad(2)
        n = len(STRAPS)
        span = self.bit_x
        # evenly over the tap and left channel, on the pin grid
        xs = [cv.snap_pin(span * (k + 0.5) / n) for k in range(n)]
        for a, b in zip(xs, xs[1:]):
            if b - a < r.w[3] + r.space[3] + r.cut - 1e-9:
                raise TallyError(self.spec.source or self.spec.name, "straps",
                                 f"left channel {span} um too narrow for {n} straps")
        self.strap_x = dict(zip(STRAPS, xs))
        for name, x in self.strap_x.items():
            self._shape(METAL[3], (x - r.w[3] / 2, 0, x + r.w[3] / 2, self.height))
            self._shape(PIN[3], (x - r.w[3] / 2, 0, x + r.w[3] / 2, pad_l))
            self._label(TEXT[3], name, x, pad_l / 2)
            for rr in range(len(self.rows)):
                if name in ("RFN", "RFP"):
                    yl = cv.y_rfn if name == "RFN" else cv.y_rfp
                    _x, y = self.to_global(rr, 0, yl, 0)
                    self._shape(CUT[2], (x - h, y - h, x + h, y + h))
            if name in ("VDD", "VSS"):
                # at the column's edges the stack moves inside the rail, as far as
                # Via1's side enclosure in the rail allows; a Metal3 landing with
                # Via2's end enclosure across the strap closes it there
                inset = round(cv.rail_w / 2 - r.enc_side[(1, "bottom")] - h, 4)
                lx, ly = h + r.enc_end[(2, "top")], h + r.enc_side[(2, "top")]
                for m in range(len(self.rows) + 1):
                    if self._rail_at(m) != name:
                        continue
                    y = round(m * self.row_h, 4)
                    y = y + inset if m == 0 else y - inset if m == len(self.rows) else y
                    self._shape(METAL[2], (x - pad_l / 2, y - pad_w / 2, x + pad_l / 2, y + pad_w / 2))
                    self._shape(CUT[1], (x - h, y - h, x + h, y + h))
                    self._shape(CUT[2], (x - h, y - h, x + h, y + h))
                    self._shape(METAL[3], (x - lx, y - ly, x + lx, y + ly))

    def _rail_at(self, m: int) -> str:
        """The supply of the rail at y = m rows: row 0 is N (VSS at its bottom)."""
        return "VSS" if m % 2 == 0 else "VDD"

    def draw_labels(self, grid: Grid, routed: dict) -> None:
        """Q<i>/QN<i> of every bit but the last on a Metal5 point of its net; the
        dummy's unrouted outputs on their own Metal1 risers (so that an
        extraction names every net it exports)."""
        for i in range(self.spec.bits - 1):
            for name in plan.q_net(i, self.spec.bits):
                tree, _pins = routed[name]
                l, ii, j = min(p for p in tree if p[0] == M5)
                self._label(TEXT[5], name, grid.xs[ii], grid.ys[j])
        r = len(self.rows) - 1
        dummy = self.bit_of(self.rows[r])
        sh = _cell_shapes(str(self.gds_of(dummy.cell)), dummy.cell)
        for pin, net in dummy.pins:
            if net in plan.UNLOADED:
                k, pt = sh.labels[pin]
                x, y = self.to_global(r, pt.x * sh.dbu, pt.y * sh.dbu, self.x_of[dummy.name])
                self._label(TEXT[k], net, x, y)


@functools.lru_cache(maxsize=None)
def _stack(gds: str, cell: str, pin: str, x: float, y: float):
    """The via stack onto `pin` of the library cell at (x, y) in the cell, or None."""
    sh = _cell_shapes(gds, cell)
    return stack_at(sh, sh.net(pin), x, y)


def _runs(points):
    """[(key, [consecutive indices]), ...] of sorted (key, index) pairs."""
    out = []
    for k, i in points:
        if out and out[-1][0] == k and out[-1][1][-1] == i - 1:
            out[-1][1].append(i)
        else:
            out.append((k, [i]))
    return out


def _min_length(lo: float, hi: float, length: float, grid: float) -> tuple:
    short = length - (hi - lo)
    if short > 1e-9:
        import math
        g = math.ceil(short / 2 / grid - 1e-6) * grid
        lo, hi = lo - g, hi + g
    return round(lo, 4), round(hi, 4)


def write_column_gds(spec: CounterSpec, lib: Path, path: Path) -> ColumnLayout:
    col = ColumnLayout(spec, lib)
    ly = col.build()
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp.gds")
    ly.write(str(tmp), save_options())
    tmp.replace(path)
    return col
