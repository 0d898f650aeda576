"""Logic cells (issue 3): steering trees from the functions, sign-off,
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
        by_drain.setdefault(d, []).append((g, s))

    def levels(net):
        if net == "VSS":
            return 0
        return max(1 + levels(s) for g, s in by_drain[net]) if net in by_drain else 0

    outs = {d for _n, d, g, *_ in nmos if not d.startswith(("T", "N"))}
    worst = max(levels(o) for o in outs)
    assert worst - 1 <= 2     # minus the tail itself
    assert worst - 1 == load_cell_spec(ROOT / "cells" / f"{cell}.yaml").stack_depth


@pytest.mark.parametrize("cell", LOGIC)
def test_metal3_stays_in_the_routing_zones(cell):
    """Metal3 runs only on the canvas's zone tracks (never over the bias tracks'
    rows, where no Via2 could land)."""
    cv = canvas()
    ly = kdb.Layout()
    ly.read(str(built(cell) / f"{cell}.gds"))
    li = ly.find_layer(30, 0)
    ys = {round(s.dbbox().center().y, 3) for s in ly.cell(cell).shapes(li).each()}
    assert ys and ys <= set(cv.tracks_n) | set(cv.tracks_p)


@pytest.mark.parametrize("name", ["abut_logic_row", "abut_logic_x4", "stack_maj3_x1_dff_x1",
                                  "stack_xor3_x1_inv_1", "stack_buf_x1_dlat_x1"])
def test_logic_rows_are_drc_clean(name, abutment_drc):
    """Logic cells abutted with each other, the buffer and kit inv_1, and in
    flipped rows above (rows in tests/abutments.py, one kit DRC run)."""
    assert abutment_drc[name]["drc"] == {}
