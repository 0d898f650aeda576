"""MCML logic functions and their current-steering trees, derived by code.

A cell is a list of *stages*; a stage is one tail current source under a
differential-pair tree of at most two switching levels (DCVS / a BDD of depth
two).  Each pair steers the tail current into one of two branches; a branch
ends either in another pair or on an output net, which the current pulls
low (the loads pull the other output high).

Nothing here is typed per cell: every tree is found by searching a depth-2
decision tree that matches the stage's truth table.  A function of three
inputs that no depth-2 tree computes is split into an inner two-input stage
and an outer stage that reads the inner stage's output (found by search as
well).  Sequential cells state their next-state functions (a latch holds
through its own output), and the same search builds their trees.

Pin names: every logic signal X is a differential pair X / XN (true and
complement nets).  Combinational outputs are Z / ZN, sequential Q / QN;
the clock is CK / CKN.  This module knows no layout.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from functools import lru_cache
from typing import Callable, Union


def comp(net: str) -> str:
    """The complement net of a differential signal."""
    return net[:-1] if net.endswith("N") and len(net) > 1 and net[:-1] in _TRUE_NAMES else net + "N"


# names of true-polarity signals, so that comp("ZN") == "Z" and comp("AN") == "A"
_TRUE_NAMES = {"A", "B", "C", "D", "CK", "Z", "Q", "X", "Y", "M",
               "SCK", "S", "SI", "K", "DM"}


@dataclass(frozen=True)
class Leaf:
    """The branch ends on an output net: the tail current pulls it low."""
    net: str


@dataclass(frozen=True)
class Pair:
    """A differential pair: gate `sig` conducts into `hi`, gate comp(sig) into `lo`."""
    sig: str
    hi: "Node"
    lo: "Node"


Node = Union[Leaf, Pair]


def depth(n: Node) -> int:
    return 0 if isinstance(n, Leaf) else 1 + max(depth(n.hi), depth(n.lo))


@dataclass(frozen=True)
class Stage:
    out: str          # true output net (its complement is comp(out))
    tree: Pair
    inputs: tuple     # signals the tree reads (true names)


@dataclass(frozen=True)
class LogicFunction:
    name: str
    inputs: tuple            # differential inputs (true names), pin order
    outputs: tuple           # differential outputs (true names)
    kind: str                # "comb", "latch", "dff", "cbit"
    stages: tuple            # Stage, in signal-flow order
    expr: str                # Verilog expression of the true output (comb) or note

    @property
    def levels(self) -> int:
        return max(depth(s.tree) for s in self.stages)

    def pins(self) -> tuple:
        """Signal pins in CDL / LEF / Liberty / Verilog order."""
        p = []
        for s in self.inputs:
            p += [s, s + "N"]
        for s in self.outputs:
            p += [s, s + "N"]
        return tuple(p)


# ---------------------------------------------------------------------------
# depth-2 tree search
# ---------------------------------------------------------------------------
# A truth table is a dict {assignment tuple over `vars`: 0, 1 or None (don't care)}.

def _restrict(tt: dict, vars_: tuple, v: str, val: int) -> dict:
    i = vars_.index(v)
    return {a: f for a, f in tt.items() if a[i] == val}


def _literal(tt: dict, vars_: tuple):
    """(var, polarity) such that f == var (pol 1) or ~var (pol 0) on the care set;
    ('', c) for a constant c.  None if neither."""
    care = [(a, f) for a, f in tt.items() if f is not None]
    for c in (0, 1):
        if all(f == c for _a, f in care):
            return ("", c)
    for i, v in enumerate(vars_):
        for pol in (1, 0):
            if all(f == (a[i] if pol else 1 - a[i]) for a, f in care):
                return (v, pol)
    return None


def _leaf_tree(lit, out: str) -> Node:
    v, pol = lit
    low_when_true, low_when_false = comp(out), out     # out = 1 -> comp(out) pulled low
    if v == "":
        return Leaf(low_when_true if pol else low_when_false)
    if pol:
        return Pair(v, Leaf(low_when_true), Leaf(low_when_false))
    return Pair(v, Leaf(low_when_false), Leaf(low_when_true))


def _branch(lit, out: str) -> Node:
    """Below the first level a literal becomes a pair (or a constant: a leaf)."""
    return _leaf_tree(lit, out)


def find_tree(tt: dict, vars_: tuple, out: str, order: tuple | None = None) -> Pair | None:
    """A depth <= 2 steering tree computing `out` = tt, or None."""
    lit = _literal(tt, vars_)
    if lit is not None and lit[0] != "":
        return _leaf_tree(lit, out)
    for v in (order or vars_):
        hi = _literal(_restrict(tt, vars_, v, 1), vars_)
        lo = _literal(_restrict(tt, vars_, v, 0), vars_)
        if hi is None or lo is None or v in (hi[0], lo[0]):
            continue
        return Pair(v, _branch(hi, out), _branch(lo, out))
    return None


def _table(fn: Callable, vars_: tuple) -> dict:
    return {a: int(bool(fn(**dict(zip(vars_, a))))) for a in itertools.product((0, 1), repeat=len(vars_))}


def tree_inputs(n: Node) -> tuple:
    if isinstance(n, Leaf):
        return ()
    out = [n.sig]
    for s in tree_inputs(n.hi) + tree_inputs(n.lo):
        if s not in out:
            out.append(s)
    return tuple(out)


def _inner_candidates(inputs: tuple, out: str) -> list:
    """Every two-input stage out = g(x, y) that reads both x and y:
    [(x, y, {(a, b): g}, tree)]."""
    cands = []
    for x, y in itertools.combinations(inputs, 2):
        for code in range(16):
            gt = {(a, b): (code >> (2 * a + b)) & 1 for a in (0, 1) for b in (0, 1)}
            if gt[(0, 0)] == gt[(0, 1)] and gt[(1, 0)] == gt[(1, 1)]:
                continue
            if gt[(0, 0)] == gt[(1, 0)] and gt[(0, 1)] == gt[(1, 1)]:
                continue
            inner = find_tree(gt, (x, y), out)
            if inner is not None:
                cands.append((x, y, gt, inner))
    return cands


def _outer(tt: dict, inputs: tuple, inners: list, order: tuple) -> Pair | None:
    """The outer stage's tree over (inner outputs, inputs), the inner outputs
    don't-care where they disagree with their stage; root tried in `order`."""
    names = tuple(o for o, _ in inners)
    vars_ = (*names, *inputs)
    outer = {}
    for a in itertools.product((0, 1), repeat=len(vars_)):
        xin = a[len(names):]
        ok = all(a[i] == gt[(xin[inputs.index(x)], xin[inputs.index(y)])]
                 for i, (_o, (x, y, gt, _t)) in enumerate(inners))
        outer[a] = tt[xin] if ok else None
    return find_tree(outer, vars_, "Z", order=order)


def combinational(name: str, inputs: tuple, fn: Callable, expr: str) -> LogicFunction:
    """Steering stages for out Z = fn(inputs): one depth-2 tree if one computes
    it; else inner two-input stages and an outer depth-2 tree.

    An inner output arrives a stage late, so the outer tree takes it on its
    upper level (a pair switched from above moves no charge through the node
    between the levels) and a cell input at its root.  Tried in turn: one
    inner stage on top (xor3: X = A ^ B, Z = C ? ~X : X); two inner stages
    over the same inputs, both on top (maj3: X = A nor B, Y = A nand B,
    Z = C ? ~X : ~Y); last, one inner stage at the outer root.  The one
    inner stage at the root (maj3 as Z = X ? C : A) measured 236 ps spread
    extracted at tt against 88 ps with two on top."""
    tt = _table(fn, inputs)
    tree = find_tree(tt, inputs, "Z")
    if tree is not None:
        st = (Stage("Z", tree, tree_inputs(tree)),)
        return LogicFunction(name, inputs, ("Z",), "comb", st, expr)

    def stages(inners, outer):  # noqa: E306
        return tuple(Stage(o, c[3], tree_inputs(c[3])) for o, c in inners) + (
            Stage("Z", outer, tree_inputs(outer)),)

    xs = _inner_candidates(inputs, "X")
    for cx in xs:                                   # one inner stage, on top
        tree = _outer(tt, inputs, [("X", cx)], order=inputs)
        if tree is not None:
            return LogicFunction(name, inputs, ("Z",), "comb", stages([("X", cx)], tree), expr)
    ys = _inner_candidates(inputs, "Y")
    for cx in xs:                                   # two inner stages, both on top
        for cy in ys:
            if (cx[0], cx[1]) != (cy[0], cy[1]) or cx[2] == cy[2]:
                continue
            inners = [("X", cx), ("Y", cy)]
            tree = _outer(tt, inputs, inners, order=inputs)
            if tree is not None and {"X", "Y"} <= set(tree_inputs(tree)[1:]):
                return LogicFunction(name, inputs, ("Z",), "comb", stages(inners, tree), expr)
    for cx in xs:                                   # the inner output at the root
        tree = _outer(tt, inputs, [("X", cx)], order=("X", *inputs))
        if tree is not None:
            return LogicFunction(name, inputs, ("Z",), "comb", stages([("X", cx)], tree), expr)
    raise ValueError(f"{name}: no two-stage depth-2 steering network found")


def _holding(out: str, vars_: tuple, fn: Callable) -> Stage:
    """A stage whose next state `out` = fn(vars) with out among vars (a latch)."""
    tt = _table(fn, vars_)
    tree = find_tree(tt, vars_, out)
    if tree is None:
        raise ValueError(f"latch stage {out}: no depth-2 tree")
    return Stage(out, tree, tree_inputs(tree))


@lru_cache(maxsize=None)
def functions() -> dict:
    f = {}
    f["buf"] = combinational("buf", ("A",), lambda A: A, "A")
    f["and2"] = combinational("and2", ("A", "B"), lambda A, B: A & B, "A & B")
    f["xor2"] = combinational("xor2", ("A", "B"), lambda A, B: A ^ B, "A ^ B")
    f["xor3"] = combinational("xor3", ("A", "B", "C"), lambda A, B, C: A ^ B ^ C, "A ^ B ^ C")
    f["maj3"] = combinational("maj3", ("A", "B", "C"),
                              lambda A, B, C: (A & B) | (A & C) | (B & C),
                              "(A & B) | (A & C) | (B & C)")
    # D-latch, transparent while CK = 1: Q+ = CK ? D : Q (the clock pair sits
    # at the bottom level: it is the variable the search puts first)
    lat = _holding("Q", ("CK", "D", "Q"), lambda CK, D, Q: D if CK else Q)
    f["dlat"] = LogicFunction("dlat", ("D", "CK"), ("Q",), "latch", (lat,),
                              "transparent while CK = 1")
    # master-slave flip-flop, rising edge: master transparent while CK = 0,
    # slave while CK = 1
    mst = _holding("M", ("CK", "D", "M"), lambda CK, D, M: M if CK else D)
    slv = _holding("Q", ("CK", "M", "Q"), lambda CK, M, Q: M if CK else Q)
    f["dff"] = LogicFunction("dff", ("D", "CK"), ("Q",), "dff", (mst, slv),
                             "Q takes D on the rising edge of CK")
    # counter bit: a flip-flop whose clock and data each come through a 2:1
    # mux (select S at the bottom level, the two choices on top), so that a
    # column counts (S = 0: K = CK, D = QN, Q toggles on every rising CK) and
    # shifts (S = 1: K = SCK, D = SI).  The two-level rule leaves no room to
    # put a select under the latches' clock and data pairs: each mux is a
    # stage of its own, and the latches are the dff's, clocked by K
    kmux = _holding("K", ("S", "SCK", "CK"), lambda S, SCK, CK: SCK if S else CK)
    dmux = _holding("DM", ("S", "SI", "Q"), lambda S, SI, Q: SI if S else 1 - Q)
    cmst = _holding("M", ("K", "DM", "M"), lambda K, DM, M: M if K else DM)
    cslv = _holding("Q", ("K", "M", "Q"), lambda K, M, Q: M if K else Q)
    f["cbit"] = LogicFunction("cbit", ("CK", "SCK", "S", "SI"), ("Q",), "cbit",
                              (kmux, dmux, cmst, cslv),
                              "S = 0: Q toggles on the rising edge of CK; "
                              "S = 1: Q takes SI on the rising edge of SCK")
    return f


def evaluate(fn: LogicFunction, values: dict) -> dict:
    """Settle the stages for given input values (combinational cells):
    returns {net: 0/1} of every stage output.  Used by tests and benches."""
    v = dict(values)

    def walk(n: Node) -> str:
        while isinstance(n, Pair):
            n = n.hi if v[n.sig] else n.lo
        return n.net

    for st in fn.stages:
        low = walk(st.tree)
        v[st.out] = 0 if low == st.out else 1
    return v
