"""Logic cells: steering trees from the functions, sign-off,
canvas invariants, stack depth, and abutment in rows with each other,
the buffer and kit cells."""
from __future__ import annotations

import itertools
import json
import re

import klayout.db as kdb
import pytest

from conftest import LOGIC, ROOT, built
from test_buffer_layout import test_canvas_invariants as _canvas_invariants
from tuned_tally.canvas import canvas
from tuned_tally.netlist.logic import Leaf, Pair, depth, evaluate, functions
from tuned_tally.spec import load_cell_spec

TRUTH = {
    "and2": lambda A, B: A & B,
    "xor2": lambda A, B: A ^ B,
    "xor3": lambda A, B, C: A ^ B ^ C,
    "maj3": lambda A, B, C: int(A + B + C >= 2),
}


@pytest.mark.parametrize("fname", sorted(TRUTH))
def test_steering_trees_compute_the_function(fname):
    fn = functions()[fname]
    assert fn.levels <= 2
    n = len(fn.inputs)
    for bits in itertools.product((0, 1), repeat=n):
        v = evaluate(fn, dict(zip(fn.inputs, bits)))
        assert v["Z"] == TRUTH[fname](*bits), bits


def _next_state(fn, state: dict, ins: dict) -> dict:
    """One settle of every stage's tree (a latch reads its own output)."""
    v = {**state, **ins}
    for st in fn.stages:
        n = st.tree
        while isinstance(n, Pair):
            n = n.hi if v[n.sig] else n.lo
        v[st.out] = 0 if n.net == st.out else 1
    return v


def test_inner_outputs_switch_from_the_upper_level():
    """xor3: X = A ^ B, and the outer stage has the cell input C at its root
    and X on its upper level (a late signal switched from above moves no
    charge through the node between the levels).  maj3 has no such tree
    with one inner stage; with two, X = A nor B and Y = A nand B sit on the
    upper level under C: Z = C ? ~X : ~Y."""
    x3 = functions()["xor3"]
    inner, outer = x3.stages
    assert inner.out == "X" and set(inner.inputs) == {"A", "B"}
    assert outer.tree.sig == "C"
    assert {outer.tree.hi.sig, outer.tree.lo.sig} == {"X"}
    m3 = functions()["maj3"]
    assert [s.out for s in m3.stages] == ["X", "Y", "Z"]
    assert [set(s.inputs) for s in m3.stages[:2]] == [{"A", "B"}, {"A", "B"}]
    outer = m3.stages[2].tree
    assert outer.sig == "C" and {outer.hi.sig, outer.lo.sig} == {"X", "Y"}
    for a, b, c in itertools.product((0, 1), repeat=3):
        v = evaluate(m3, {"A": a, "B": b, "C": c})
        assert v["X"] == 1 - (a | b) and v["Y"] == 1 - (a & b)
        assert v["Z"] == int(a + b + c >= 2)


def _cdl_devices(cell):
    text = (built(cell) / f"{cell}.cdl").read_text()
    return [ln.split() for ln in text.splitlines() if ln.startswith("M")]


NODE_CAPS = {"and2": 1, "xor2": 2, "dlat": 2, "xor3": 2, "maj3": 2, "dff": 0}


@pytest.mark.parametrize("cell", LOGIC)
def test_node_capacitors_sit_on_the_nodes_between_the_levels(cell):
    """Every node capacitor (drain = source) is on a node between the levels,
    driven by the complement of the bottom input that turns that node on,
    W x L as the spec states (times the drive), with its bleed (gate RFN) to
    VSS; as many as the spec's stages have such nodes."""
    spec = load_cell_spec(ROOT / "cells" / f"{cell}.yaml")
    devs = _cdl_devices(cell)
    caps = [d for d in devs if d[1] == d[3]]
    assert len(caps) == NODE_CAPS[spec.function]
    size = lambda d, k: float(next(p for p in d if p.startswith(k + "="))[2:-1])  # noqa: E731
    for c in caps:
        node, gate = c[1], c[2]
        feeds = [d for d in devs if d[1] == node and d[1] != d[3] and d[2] != "RFN"]
        bleeds = [d for d in devs if d[1] == node and d[2] == "RFN" and d[3] == "VSS"]
        assert len(bleeds) == (spec.node_bleed is not None)
        for b in bleeds:
            assert size(b, "W") == pytest.approx(spec.node_bleed.w * spec.tail_multiple)
            assert size(b, "L") == pytest.approx(spec.node_bleed.l)
        above = [d for d in devs if d[3] == node and d[1] != d[3]]   # upper pair on the node
        assert len(feeds) == 1 and len(above) == 2
        bottom_gate = feeds[0][2]
        assert {gate, bottom_gate} in ({"A", "AN"}, {"CK", "CKN"}) and gate != bottom_gate
        assert size(c, "W") == pytest.approx(spec.node_cap.w * spec.tail_multiple)
        assert size(c, "L") == pytest.approx(spec.node_cap.l)
        assert size(feeds[0], "W") == pytest.approx(spec.pair.w * spec.tail_multiple)
        assert all(size(d, "W") == pytest.approx(spec.top_pair.w * spec.tail_multiple)
                   for d in above)


def test_latch_and_flip_flop_trees():
    lat = functions()["dlat"]
    assert lat.stages[0].tree.sig == "CK"          # clocked pair at the bottom level
    for q, d in itertools.product((0, 1), repeat=2):
        assert _next_state(lat, {"Q": q}, {"CK": 1, "D": d})["Q"] == d   # transparent
        assert _next_state(lat, {"Q": q}, {"CK": 0, "D": d})["Q"] == q   # holds
    ff = functions()["dff"]
    for q, d in itertools.product((0, 1), repeat=2):
        s = _next_state(ff, {"M": q, "Q": q}, {"CK": 0, "D": d})   # master follows D
        assert s["M"] == d and s["Q"] == q
        s = _next_state(ff, s, {"CK": 1, "D": 1 - d})             # rising edge
        assert s["Q"] == d and s["M"] == d                         # D change ignored


@pytest.mark.parametrize("cell", LOGIC)
def test_kit_drc_and_lvs(cell):
    v = json.loads((built(cell) / "verify" / "verify.json").read_text())
    assert v["drc"] == {}, v["drc"]
    assert v["lvs_pass"] is True, v["lvs"]


@pytest.mark.parametrize("cell", LOGIC)
def test_canvas_invariants(cell):
    _canvas_invariants(cell)


@pytest.mark.parametrize("cell", LOGIC)
def test_two_levels_at_most_above_each_tail(cell):
    """From the CDL: walk down from every stage output to VSS through NMOS
    source-drain; at most two switching devices sit above each tail."""
    text = (built(cell) / f"{cell}.cdl").read_text()
    nmos = [ln.split() for ln in text.splitlines() if ln.startswith("M") and "sg13_lv_nmos" in ln]
    by_drain = {}
    for name, d, g, s, *_ in nmos:
        if d != s:          # a node capacitor (drain = source) is no level
            by_drain.setdefault(d, []).append((g, s))

    def levels(net):
        if net == "VSS":
            return 0
        return max(1 + levels(s) for g, s in by_drain[net]) if net in by_drain else 0

    outs = {d for _n, d, g, *_ in nmos if not d.startswith(("T", "N"))}
    worst = max(levels(o) for o in outs)
    assert worst - 1 <= 2     # minus the tail itself
    assert worst - 1 == load_cell_spec(ROOT / "cells" / f"{cell}.yaml").stack_depth


def _metal3_jogs(gds, cell) -> int:
    """Metal3 runs only on the canvas's tracks: the zones' and the middle
    ones; a vertical Metal3 shape is a jog, one track wide, from a middle
    track to the slot track of its zone (never crossing another track).
    Returns the number of jogs."""
    cv = canvas()
    w = cv.r.m3_w
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = kdb.Region(ly.cell(cell).begin_shapes_rec(ly.find_layer(30, 0)))
    tracks = set(cv.tracks_n) | set(cv.tracks_p) | {y for y, _z, _s in cv.tracks_mid}
    jogs = {(round(min(y, s) - w / 2, 3), round(max(y, s) + w / 2, 3))
            for y, _z, s in cv.tracks_mid}
    # split the merged Metal3 into horizontal runs and vertical jogs
    seen_jog = 0
    for box in reg.decompose_trapezoids_to_region().each():
        b = box.bbox()
        lo, hi = round(b.bottom * ly.dbu, 3), round(b.top * ly.dbu, 3)
        if round(hi - lo, 3) == w:
            assert round((lo + hi) / 2, 3) in tracks, (lo, hi)
        else:
            assert round(b.width() * ly.dbu, 3) == w
            assert any(a - 1e-3 <= lo and hi <= z + 1e-3 for a, z in jogs), (lo, hi)
            seen_jog += 1
    return seen_jog


@pytest.mark.parametrize("cell", LOGIC)
def test_metal3_stays_on_the_canvas_tracks(cell):
    """_metal3_jogs on every library logic cell; the middle tracks open only
    where the zones' six tracks do not route: maj3 needs them, every other
    cell routes without a jog."""
    seen_jog = _metal3_jogs(built(cell) / f"{cell}.gds", cell)
    assert (seen_jog > 0) == cell.startswith("mcml_maj3_"), seen_jog


def test_floor_plan_keeps_the_wires_between_stages_short():
    """The floor plan with the shortest inner-output wires: xor3 x1's X and
    XN (50 and 41 um of Metal3 in the first plan that routed, spread 180 ps
    extracted at tt) now together under 35 um; maj3 x1's X, XN, Y, YN
    under 65 um (133 um on the best plan the left-edge assignment routed
    with the middle tracks)."""
    from tuned_tally.layout.logic import McmlLogic
    for cell, nets, most in (("mcml_xor3_x1", ("X", "XN"), 35.0),
                             ("mcml_maj3_x1", ("X", "XN", "Y", "YN"), 65.0)):
        lay = McmlLogic(load_cell_spec(ROOT / "cells" / f"{cell}.yaml"))
        total = sum(lay.routes[n][0][-1] - lay.routes[n][0][0] for n in nets)
        assert total < most, (cell, total)


@pytest.mark.parametrize("name", ["abut_logic_row", "abut_logic_x4", "stack_maj3_x1_dff_x1",
                                  "stack_xor3_x1_inv_1", "stack_buf_x1_dlat_x1"])
def test_logic_rows_are_drc_clean(name, abutment_drc):
    """Logic cells abutted with each other, the buffer and kit inv_1, and in
    flipped rows above (rows in tests/abutments.py, one kit DRC run)."""
    assert abutment_drc[name]["drc"] == {}


# ---- the counter bit and the Metal4 tracks ----------------------------------

CBIT = "mcml_cbit_x1"
METAL4, VIA3, VIA2 = (50, 0), (49, 0), (29, 0)


@pytest.fixture(scope="module")
def cbit(tmp_path_factory):
    """The counter bit's layout object, GDS and LEF, built here as the
    `cell --no-char` flow builds them (the library build does not hold it)."""
    from tuned_tally.layout.gds import write_gds
    from tuned_tally.layout.logic import McmlLogic
    from tuned_tally.netlist import pin_order
    from tuned_tally.views import write_lef
    d = tmp_path_factory.mktemp("cbit")
    lay = McmlLogic(load_cell_spec(ROOT / "cells" / f"{CBIT}.yaml"))
    gds = write_gds(lay, d / f"{CBIT}.gds", lay.width_um, lay.cv.height)
    lef = write_lef(gds, CBIT, d / f"{CBIT}.lef", pin_names=pin_order("cbit"))
    return lay, gds, lef


def _merged(gds, cell, layer) -> tuple:
    """(merged region of one layer, dbu)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer)
    reg = kdb.Region() if li is None else kdb.Region(ly.cell(cell).begin_shapes_rec(li))
    return reg.merged(), ly.dbu


def _boxes(gds, cell, layer) -> list:
    """The merged shapes of one layer, as um boxes (each must be a rectangle)."""
    reg, dbu = _merged(gds, cell, layer)
    assert all(p.is_box() for p in reg.each()), layer
    return [p.bbox().to_dtype(dbu) for p in reg.each()]


def test_metal4_tracks_sit_over_the_zone_tracks():
    """Metal4 (SG13G2: as Metal3, and Via3 as Via2) keeps its pitch over
    every zone track; a Metal3 pad under a Via3 is track wide and long enough
    for Metal3's minimum area (it joins no other Metal3)."""
    cv = canvas()
    r = cv.r
    assert cv.m4_pitch == pytest.approx(0.41)
    zone_ys = list(cv.tracks_n) + list(cv.tracks_p)
    assert [y for y, _z in cv.tracks_m4] == zone_ys and len(zone_ys) == 6
    for ys in (cv.tracks_n, cv.tracks_p):
        assert min(b - a for a, b in zip(ys, ys[1:])) >= cv.m4_pitch - 1e-9
    assert cv.m4_pad_half == pytest.approx(0.36)
    assert 2 * cv.m4_pad_half * r.m3_w >= r.m3_area - 1e-9
    assert cv.m4_end == pytest.approx(0.145)
    assert cv.m4_span(1.0, 1.2) == pytest.approx((0.74, 1.46))   # grown to 0.144 um2
    assert cv.m4_span(1.0, 2.0) == pytest.approx((0.855, 2.145))


def test_cbit_layout_builds(cbit):
    """Four stages, eight nets over one x in every floor plan: the zones'
    and the middle tracks route none, the Metal4 phase routes the plan with
    the shortest wires between stages.  Its internal stage outputs carry a
    text label, and the LEF makes none of them a pin."""
    lay, gds, lef = cbit
    assert lay.width_um == pytest.approx(83.52)          # 174 sites
    m4 = {n: rt for n, rt in lay.routes.items() if rt.metal4}
    mid = {n: rt for n, rt in lay.routes.items() if rt.slot is not None}
    assert len(m4) == 3 and len(mid) == 1
    assert sum(len(rt.xs) for rt in m4.values()) == 18
    assert len(_boxes(gds, CBIT, METAL4)) == 3
    ly = kdb.Layout()
    ly.read(str(gds))
    texts = {s.text_string for s in ly.cell(CBIT).shapes(ly.find_layer(8, 25)).each()
             if s.is_text()}
    inner = {"K", "KN", "DM", "DMN", "M", "MN"}
    assert inner <= texts
    text = lef.read_text()
    pins = set(re.findall(r"^  PIN (\S+)", text, re.M))
    assert pins == set(functions()["cbit"].pins()) | {"RFN", "RFP", "VDD", "VSS"}
    assert len(pins) == 14 and not pins & inner
    obs = text[text.index("  OBS"):]
    sections = dict(re.findall(r"LAYER (\S+) ;\n((?:        RECT .*\n)+)", obs))
    assert sections["Metal4"].count("RECT") == 3
    assert sections["Via3"].count("RECT") == 18


def test_cbit_metal3_stays_on_the_canvas_tracks(cbit):
    """The Metal3 pads under its Via3s lie on zone tracks; its one middle
    net climbs by a jog at each of its two terminals."""
    _lay, gds, _lef = cbit
    assert _metal3_jogs(gds, CBIT) == 2


def test_cbit_metal4_is_tracks_over_via_landings(cbit):
    """Every Metal4 shape is a track segment (Metal4 wide, at a Metal4 track
    y) from its first Via3 to its last, each by the via's end enclosure; every
    Via3 lands on one, on a track-wide Metal3 pad at the same y reaching the
    canvas's pad length either side, and on the stub's Via2 beneath."""
    cv = canvas()
    r = cv.r
    _lay, gds, _lef = cbit
    tracks = {round(y, 3) for y, _z in cv.tracks_m4}
    segs = _boxes(gds, CBIT, METAL4)
    vias = _boxes(gds, CBIT, VIA3)
    m3, dbu = _merged(gds, CBIT, (30, 0))
    via2 = {(round(b.center().x, 3), round(b.center().y, 3)) for b in _boxes(gds, CBIT, VIA2)}
    assert len(segs) == 3 and len(vias) == 18
    for b in segs:
        assert b.height() == pytest.approx(r.m4_w)
        assert round(b.center().y, 3) in tracks
        on = sorted(v.center().x for v in vias if b.contains(v.center()))
        assert len(on) >= 2
        assert (b.left, b.right) == pytest.approx(cv.m4_span(on[0], on[-1]))
    for v in vias:
        c = v.center()
        assert v.width() == pytest.approx(r.via3_w) and v.height() == pytest.approx(r.via3_w)
        seg = [b for b in segs if b.contains(c)]
        assert len(seg) == 1 and seg[0].center().y == pytest.approx(c.y)
        half = kdb.DBox(c.x - cv.m4_pad_half, c.y - r.m3_w / 2,
                        c.x + cv.m4_pad_half, c.y + r.m3_w / 2).to_itype(dbu)
        assert (kdb.Region(half) - m3).is_empty()
        pad = m3.interacting(kdb.Region(half))
        assert pad.count() == 1 and pad.bbox().height() * dbu == pytest.approx(r.m3_w)
        assert (round(c.x, 3), round(c.y, 3)) in via2


@pytest.mark.parametrize("cell", LOGIC)
def test_metal4_only_where_the_metal3_tracks_do_not_route(cell):
    """The Metal4 tracks open after the zones' and the middle ones: every
    library logic cell routes before, so none has a Metal4 shape or a Via3
    (the counter bit has 3 and 18, test_cbit_layout_builds)."""
    gds = built(cell) / f"{cell}.gds"
    assert _boxes(gds, cell, METAL4) == [] and _boxes(gds, cell, VIA3) == []
