"""ngspice benches for the MCML logic cells (and2, xor2, xor3, maj3, dlat, dff, cbit).

Reuses bench.py's DUT wrapper (ports connected BY NAME, so the schematic CDL
and a kpex-extracted netlist run the same decks), its bias section (RFN from
the x1 tail current into a diode copy of one x1 tail, ideal replica RFP),
corner headers and crossing helpers.

Per corner (own folder, one thread) the decks are:

- static: one short transient of one DUT copy per input state (supply
  current, output levels, operating point of every NMOS for the headroom,
  read at its end); holding latches reach their state through their own
  clock (an OP of a holding latch lands on its metastable point).  Then AC
  pin capacitances (OP; a holding slave is held by 100 kOhm on Q/QN) and a DC
  sweep of each sensitized input (gain).
- transitions: ONE transient of one DUT driving one x1 buffer input.
  Combinational cells: an Eulerian circuit of the complete digraph on the
  2^N input vectors (every ordered transition once).  Latch: the same over
  (D, CK), then again with D complemented.  DFF: a de Bruijn D sequence
  (every 4-cycle D history) with D changing alternately while CK=1 and CK=0.
  Counter bit (cbit): the dff's sequence in shift mode, then the clock the
  mux does not select, count mode over every ordered pair of count-mode
  events with either Q, and the mode switches (clocked_sequence).
  Rerun with longer steps if an output has not settled within a step.
- nldm: one DUT copy per (input slew, load capacitor); combinational inputs
  follow an Eulerian circuit of the directed n-cube (every input toggles in
  both directions under every side condition).
- sequential: setup / hold by a parallel (k-ary) search of the D offset;
  dff toggle rate (divide-by-two, QN->D, Q->DN) by a k-ary frequency search.
  The cbit runs the same benches through a mode adapter (Mode): shift mode
  is a dff with D = SI, CK = SCK and S tied 1, count mode a toggle on CK with
  S tied 0; S has setup / hold against both clocks (constraint_keys).

Every delay is from the input's differential crossing (V(X)=V(XN)) to the
output's differential crossing (V(Z)=V(ZN)).  Units: SI.
"""
from __future__ import annotations

import dataclasses
import itertools
import math
import time
from pathlib import Path

import numpy as np

from ..errors import TallyError
from ..netlist.cdl import cell_cdl, pin_order
from ..netlist.logic import LogicFunction, comp, evaluate, functions
from ..spec import CellSpec, load_cell_spec
from . import bench as B
from .bench import (CORNERS, INPUT_SLEW, NLDM_LOADS, NLDM_SLEWS, NMOS, PMOS, SLEW_HI,
                    SLEW_LO, TOGGLE_FRACTION, TRAN_TMAX, _bias_section, _f, _header,
                    _ngspice, _prepare, _ramp, _read_wrdata, to_ngspice, x1_copy)

# ---- bench settings (stated in the datasheet) ---------------------------------
HOLD_R = 100e3           # Ohm, holds a latch's Q/QN in the AC (pin capacitance) OP only
SETTLE_FRACTION = 0.8    # a settled output is beyond 80 % of its DC differential level
SEARCH_POINTS = 5        # offsets / frequencies per k-ary search run
SEARCH_RUNS = 3          # runs of the k-ary toggle-frequency search (5x range -> 2.6 %)
CONSTRAINT_RANGE = 100e-12   # s, stands in for clock-to-Q if the transitions gave none
CHECK_AFTER = 1.9            # setup/hold: Q checked this many half periods after the edge
CAPTURE_FRACTION = 0.5       # setup/hold: Q beyond this fraction of its DC level counts
SEQ_TMAX = 20e-12            # s, largest time step of the setup/hold and toggle transients
CONSTRAINT_RESOLUTION = 5e-12    # s, setup/hold search stops at this window
CONSTRAINT_MAX_RUNS = 7
TOGGLE_CHECK_PERIODS = 4     # toggle: last periods checked for 80 % swing and division
TOGGLE_CYCLES = 8            # clock periods simulated per toggle copy
LOAD_CELL = "mcml_buf_x1"    # output load: the input of one x1 buffer
NLDM_TMAX = 25e-12           # s, largest time step of the NLDM transient
STEP_RETRIES = 2             # transitions: reruns with 1.6x longer steps if not settled
DC_STEP = 2e-3               # V, DC sweep step of the differential input (gain)
TRANSITION_CORNERS = ("tt", "ss")   # all-transition circuit and toggle rate: the datasheet corners
D_AFTER_FALL = 0.25          # dff transitions: D changes this many half periods after CK falls
CBIT_S_GAP = 4               # cbit S constraints: half periods from the setting edge to the tested one
# cbit S constraints: Q is read this many clock-to-Q delays after the edge.
# S switches the clock mux and the data mux at once: when it comes late, the
# master closes as its data changes and sits near its metastable point
# (schematic tt: M within 30 mV of 0 for 500 ps) and Q settles late, either
# way.  Read 1.9 half periods after the edge, such a capture passed or failed
# by chance; two clock-to-Q delays pass only a capture at the normal pace.
S_CHECK_TCQ = 2.0


# ----------------------------------------------------------------------------
# clocked cells as flip-flops (the sequential benches' adapter)
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Mode:
    """A clocked cell seen as a flip-flop: its clock, its data pin (None: the
    cell feeds its own ~Q back, a toggle) and the pins tied while it runs.
    The latch and the dff are their own single mode; the counter bit's shift
    mode is a dff with D = SI, CK = SCK and S tied 1 (CK 0), its count mode a
    toggle on CK with S tied 0 (SCK, SI 0)."""
    name: str                  # "" (latch, dff), "count", "shift"
    clock: str
    data: str | None
    tied: tuple = ()           # ((pin, bit), ...)


def modes(fn: LogicFunction) -> tuple:
    """The clocked modes of a sequential cell (none for a combinational one)."""
    if fn.kind == "cbit":
        return (Mode("count", "CK", None, (("S", 0), ("SCK", 0), ("SI", 0))),
                Mode("shift", "SCK", "SI", (("S", 1), ("CK", 0))))
    if fn.kind in ("latch", "dff"):
        return (Mode("", "CK", "D"),)
    return ()


def mode_of(fn: LogicFunction, clock: str) -> Mode:
    return next(m for m in modes(fn) if m.clock == clock)


def tcq_key(fn: LogicFunction, clock: str) -> str:
    """Results key stem of a clock's clock-to-Q (`<stem>_rise_s`, `<stem>_fall_s`):
    clk_to_q for the latch and the dff, ck_to_q / sck_to_q for the cbit's modes."""
    return "clk_to_q" if fn.kind != "cbit" else f"{clock.lower()}_to_q"


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def eulerian_circuit(n_bits: int) -> list[int]:
    """Vertex sequence (starting and ending at 0) of an Eulerian circuit of the
    complete digraph on the 2^n_bits vectors: every ordered pair (u, v), u != v,
    is one step.  Hierholzer's algorithm, deterministic order."""
    nv = 1 << n_bits
    if nv == 1:
        return [0]
    out = {u: [v for v in range(nv) if v != u][::-1] for u in range(nv)}   # pop() takes the smallest first
    return _hierholzer(out)


def hypercube_circuit(n_bits: int) -> list[int]:
    """Vertex sequence (from and back to 0) of an Eulerian circuit of the
    directed n-cube: every single-input toggle, in both directions, under every
    assignment of the other inputs, exactly once (n 2^n steps)."""
    out = {u: [u ^ (1 << (n_bits - 1 - k)) for k in range(n_bits)][::-1]
           for u in range(1 << n_bits)}
    return _hierholzer(out)


def _hierholzer(out: dict) -> list[int]:
    """Eulerian circuit from vertex 0 of the digraph {u: [successors]}
    (consumed; each list is popped from its end)."""
    stack, circ = [0], []
    while stack:
        u = stack[-1]
        if out[u]:
            stack.append(out[u].pop())
        else:
            circ.append(stack.pop())
    circ.reverse()
    return circ


def de_bruijn(k: int, n: int) -> list[int]:
    """de Bruijn sequence B(k, n) (every length-n word once, cyclically)."""
    a = [0] * k * n
    seq: list[int] = []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def _bits(v: int, n: int) -> tuple:
    """Vector index -> bits, first input is the most significant."""
    return tuple((v >> (n - 1 - i)) & 1 for i in range(n))


def _vec(bits) -> str:
    return "".join(str(b) for b in bits)


def _diff_src(name: str, pos: str, neg: str, vhi: float, vlo: float, init: int,
              edges: list, ramp: float) -> str:
    """Complementary PWL sources; edges = [(start time, new state)], any order of
    redundant states (ignored)."""
    state = init
    pts = [(0.0, vhi if init else vlo)]
    for t0, new in sorted(edges):
        if new == state:
            continue
        a, b = (vlo, vhi) if new else (vhi, vlo)
        pts += [(t0, a), (t0 + ramp, b)]
        state = new
    fp = " ".join(f"{_f(t)} {_f(v)}" for t, v in pts)
    fn = " ".join(f"{_f(t)} {_f(vhi + vlo - v)}" for t, v in pts)
    return f"V{name}p {pos} 0 PWL({fp})\nV{name}n {neg} 0 PWL({fn})\n"


def _applied(init: int, edges: list) -> dict:
    """The edges _diff_src applies (state changes only; ramp start times as the
    deck writes them): {"init": bit, "edges": [(time_s, bit)]}."""
    out, state = [], init
    for t0, new in sorted(edges):
        if new != state:
            out.append((float(_f(t0)), int(new)))
            state = new
    return {"init": int(init), "edges": out}


def _xings(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> list[tuple[float, int]]:
    """Differential zero crossings in [t0, t1): [(time, +1 rising / -1 falling)]."""
    sel = (t >= t0) & (t < t1)
    idx = np.nonzero(sel)[0]
    if len(idx) < 2:
        return []
    i0, i1 = max(idx[0] - 1, 0), idx[-1] + 1
    tt, vv = t[i0:i1 + 1], v[i0:i1 + 1]
    out = []
    for d in (+1, -1):
        out += [(x, d) for x in B._crossings(tt, vv, 0.0, d) if t0 <= x < t1]
    return sorted(out)


def _at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


def _slew(t, v, t0, t1, dlo, dhi, direction):
    """20-80 % transition time of the differential output in [t0, t1)."""
    lo = dlo + SLEW_LO * (dhi - dlo)
    hi = dlo + SLEW_HI * (dhi - dlo)
    sel = (t >= t0) & (t < t1)
    idx = np.nonzero(sel)[0]
    if len(idx) < 2:
        return math.nan
    tt, vv = t[idx[0]:idx[-1] + 1], v[idx[0]:idx[-1] + 1]
    if direction > 0:
        a, b = B._crossings(tt, vv, lo, +1), B._crossings(tt, vv, hi, +1)
    else:
        a, b = B._crossings(tt, vv, hi, -1), B._crossings(tt, vv, lo, -1)
    if not a or not b:
        return math.nan
    return b[-1] - a[-1] if b[-1] > a[-1] else math.nan


def _load_buffer_spec(spec: CellSpec) -> tuple[CellSpec, str]:
    """The x1 buffer whose input loads every output: the library's own
    cells/mcml_buf_x1.yaml beside the spec (else the package's cells/)."""
    cands = []
    if spec.source:
        cands.append(Path(spec.source).parent / f"{LOAD_CELL}.yaml")
    cands.append(Path(__file__).resolve().parents[2] / "cells" / f"{LOAD_CELL}.yaml")
    for p in cands:
        if p.exists():
            return load_cell_spec(p), str(p)
    # no library buffer found: a buffer of this cell's own x1 devices
    return (dataclasses.replace(spec, name=LOAD_CELL, function="buf", tail_multiple=1),
            "x1 devices of the cell's spec")


def _write_load(spec: CellSpec, path: Path) -> str:
    lspec, src = _load_buffer_spec(spec)
    lspec = dataclasses.replace(lspec, name="tt_loadbuf", tail_multiple=1)
    path.write_text(f"* output load: schematic {LOAD_CELL} ({src})\n"
                    + to_ngspice(cell_cdl(lspec)))
    return f"one schematic {LOAD_CELL} input (A/AN on the output pair), from {src}"


# ----------------------------------------------------------------------------
# netlist topology (CDL and extracted): stages found by connectivity
# ----------------------------------------------------------------------------

def _topology(info: dict) -> dict:
    """Stages of the steering cell: tails (gate RFN) grouped by their drain node,
    PMOS loads (gate RFP) mark the output nodes.  Works on renamed devices."""
    low = info["net"]

    def net(n):
        return low.get(n.lower(), n.lower())

    devs = info["devices"]
    nm = [d for d in devs if d.model == NMOS]
    loads = [d for d in devs if d.model == PMOS and net(d.g) == "RFP"]
    load_nodes = set()
    for d in loads:
        load_nodes |= {net(d.d), net(d.s)} - {"VDD"}
    tails = [d for d in nm if net(d.g) == "RFN"]
    by_node: dict[str, list] = {}
    for d in tails:
        tnode = net(d.d) if net(d.s) == "VSS" else net(d.s)
        by_node.setdefault(tnode, []).append(d)
    # a node bleed (a few uA on RFN into a node between the levels) is no
    # tail: its W/L is a small fraction of the largest tail's
    wl = {n: sum(B.card_param(d, "w", 0.0) * B.card_param(d, "m", 1) / B.card_param(d, "l", 1.0)
                 for d in ds) for n, ds in by_node.items()}
    top = max(wl.values(), default=0.0)
    stages = {n: ds for n, ds in by_node.items() if wl[n] > 0.25 * top}
    # a MOS capacitor (drain = source) steers nothing: not a switch
    switch = [d for d in nm if net(d.g) != "RFN" and net(d.d) != net(d.s)]
    out = []
    for t, ds in stages.items():
        # the stage's switching devices: reachable from its tail node through
        # switch devices, without passing an output (load) node
        seen, front, members = {t}, [t], []
        while front:
            node = front.pop()
            for d in switch:
                if node in (net(d.d), net(d.s)) and d not in members:
                    members.append(d)
                    nxt = net(d.s) if net(d.d) == node else net(d.d)
                    if nxt not in seen and nxt not in load_nodes:
                        seen.add(nxt)
                        front.append(nxt)
        outs = sorted({n for d in members for n in (net(d.d), net(d.s))} & load_nodes)
        out.append({"t": t, "tails": ds, "switch": members, "outputs": outs})
    return {"stages": out, "switch": switch, "load_nodes": load_nodes, "net": net,
            "loads": loads}


def _stage_geometry(info: dict, topo: dict) -> dict:
    """Finger geometry of ONE stage (for the bench's x1 bias copies)."""
    g = dict(info["geometry"])

    def geo(ds):
        return [(B.card_param(d, "w", math.nan) * 1e6, B.card_param(d, "l", math.nan) * 1e6,
                 int(B.card_param(d, "ng", 1)), int(B.card_param(d, "m", 1))) for d in ds]

    if topo["stages"]:
        st = topo["stages"][0]
        g["tail"] = geo(st["tails"])
        # one side of one pair of that stage: the first input's devices if the
        # stage reads it, else the first gate group found
        groups: dict[str, list] = {}
        for d in st["switch"]:
            groups.setdefault(topo["net"](d.g), []).append(d)
        if groups:
            first = info["pins"][0]
            g["pair"] = geo(groups.get(first) or next(iter(groups.values())))
    return g


def _paths(topo: dict, op: dict, copy: str) -> list[dict]:
    """ON path of every stage in one static copy (from the OP device currents)."""
    net = topo["net"]
    res = []

    def val(d, p):
        return op.get(f"@n.{copy}.x1.{d.name.lower()}.n{NMOS}[{p}]", [math.nan])[0]

    def other(d, node):
        a, b = net(d.d), net(d.s)
        return b if a == node else a

    for k, st in enumerate(topo["stages"]):
        node, used, levels, gates = st["t"], set(), [], []
        for _lvl in range(3):
            cands = [d for d in st["switch"] if node in (net(d.d), net(d.s))
                     and d.name not in used]
            if not cands:
                break
            groups: dict[str, list] = {}
            for d in cands:
                groups.setdefault(net(d.g), []).append(d)
            gate, grp = max(groups.items(),
                            key=lambda kv: sum(abs(val(d, "ids")) for d in kv[1]))
            used |= {d.name for d in cands}
            levels.append(max(abs(val(d, "vds")) for d in grp))
            gates.append(gate.upper())
            node = other(grp[0], node)
            if node in topo["load_nodes"]:
                break
        vds_t = float(np.mean([abs(val(d, "vds")) for d in st["tails"]]))
        vdsat_t = float(np.mean([abs(val(d, "vdss")) for d in st["tails"]]))
        ids_t = float(sum(abs(val(d, "ids")) for d in st["tails"]))
        res.append({"stage": "/".join(st["outputs"]) or str(k + 1), "gates_on": gates, "vds_levels_v": levels,
                    "vds_tail_v": vds_t, "vdsat_tail_v": vdsat_t, "ids_tail_a": ids_t,
                    "end_node": node, "v_low_v": vds_t + sum(levels)})
    return res


# ----------------------------------------------------------------------------
# per-function bench description
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Ctx:
    spec: CellSpec
    fn: LogicFunction
    c: B.Corner
    run_dir: Path
    geom: dict
    pins: tuple
    vhi: float
    vlo: float
    out: str                   # true output pin (Z / Q)
    step: float                # s, one transition window (latch/dff: half clock period)
    warnings: list
    nldm_step: float = 1e-9    # s, one NLDM window


def _inst(ctx: Ctx, name: str, nodes: dict, vdd: str = "vdd") -> str:
    """DUT instance with pin -> node mapping (signal pins; bias/supplies fixed)."""
    sig = [nodes[p] for p in ctx.pins[:-4]]
    return f"X{name} {' '.join(sig)} rfn rfp {vdd} 0 tt_dut\n"


def _load(ctx: Ctx, name: str, z: str, zn: str) -> str:
    return f"X{name}_ld {z} {zn} {name}_lz {name}_lzn rfn rfp vdd 0 tt_loadbuf\n"


def _deck(ctx: Ctx, body: str, control: str) -> str:
    return (_header(ctx.c, "dut.spice") + ".include load.spice\n"
            + _bias_section(ctx.spec, ctx.c, ctx.geom) + body
            + "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            + control + "quit\n.endc\n.end\n")


def _static_states(fn: LogicFunction) -> list[dict]:
    """States of the static deck: {"in": {sig: 0/1} (final), "hold": {"Q": q} or {},
    "set": [(time in half periods, sig, value)] the sequence that reaches it from
    the initial inputs "init"}.  Holding latches get there through their own
    clock (an OP of a holding latch lands on its metastable point)."""
    n = len(fn.inputs)
    if fn.kind == "comb":
        return [{"in": dict(zip(fn.inputs, _bits(v, n))), "hold": {}, "init": None, "set": []}
                for v in range(1 << n)]
    out = []
    if fn.kind == "latch":
        for d in (0, 1):
            out.append({"in": {"D": d, "CK": 1}, "hold": {}, "init": None, "set": []})
        for d, q in ((1, 0), (0, 1)):
            # transparent with D = q, close, then D changes
            out.append({"in": {"D": d, "CK": 0}, "hold": {"Q": q}, "init": {"D": q, "CK": 1},
                        "set": [(0.0, "CK", 0), (1.0, "D", d)]})
        return out
    if fn.kind == "cbit":
        # clocks low (the cell protocol's rest state), both modes: capture q in
        # shift mode (SCK with SI = q), SCK falls, then S and SI take their values
        for s in (0, 1):
            for si in (0, 1):
                for q in (0, 1):
                    out.append({"in": {"CK": 0, "SCK": 0, "S": s, "SI": si}, "hold": {"Q": q},
                                "init": {"CK": 0, "SCK": 0, "S": 1, "SI": q},
                                "set": [(0.0, "SCK", 1), (1.0, "SCK", 0), (1.25, "S", s),
                                        (1.5, "SI", si)]})
        return out
    for d in (0, 1):
        for q in (0, 1):
            # CK = 0: capture q, CK falls, D changes (master follows, slave holds q)
            out.append({"in": {"D": d, "CK": 0}, "hold": {"Q": q}, "init": {"D": q, "CK": 0},
                        "set": [(0.0, "CK", 1), (1.0, "CK", 0), (1.5, "D", d)]})
    for d, q in ((1, 0), (0, 1)):
        # CK = 1: capture q, D changes while the master holds q
        out.append({"in": {"D": d, "CK": 1}, "hold": {"Q": q}, "init": {"D": q, "CK": 0},
                    "set": [(0.0, "CK", 1), (0.5, "D", d)]})
    return out


def _expected(fn: LogicFunction, st: dict) -> int:
    if fn.kind == "comb":
        return evaluate(fn, st["in"])["Z"]
    if fn.kind == "latch" and st["in"]["CK"]:
        return st["in"]["D"]
    return st["hold"]["Q"]


def _label(st: dict) -> str:
    if "SCK" in st["in"]:       # cbit: names of more than one letter
        return " ".join(f"{k}={v}" for k, v in st["in"].items() if k in ("S", "SI")) + (
            f" Q={st['hold']['Q']}" if st["hold"] else "")
    return ("".join(st["in"]) + "=" + _vec(st["in"].values())
            + (f" Q={st['hold']['Q']}" if st["hold"] else ""))


def _sig_nodes(ctx: Ctx, values: dict, prefix: str, outs: tuple = ()) -> dict:
    nodes = {}
    for s in ctx.fn.inputs:
        v = values[s]
        nodes[s], nodes[s + "N"] = ("vh", "vl") if v else ("vl", "vh")
    for o in ctx.fn.outputs:
        nodes[o], nodes[o + "N"] = f"{prefix}_{o.lower()}", f"{prefix}_{o.lower()}n"
    return nodes


# ----------------------------------------------------------------------------
# static deck: OP, AC pin caps, DC gain
# ----------------------------------------------------------------------------

def _sensitizing(fn: LogicFunction, x: str) -> list[dict]:
    """Side-input assignments under which output Z depends on input x (comb)."""
    side = [s for s in fn.inputs if s != x]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        w = dict(zip(side, bits))
        if evaluate(fn, {**w, x: 1})["Z"] != evaluate(fn, {**w, x: 0})["Z"]:
            out.append(w)
    return out


def _static(ctx: Ctx, topo: dict, res: dict) -> None:
    fn, c, o = ctx.fn, ctx.c, ctx.out
    states = _static_states(fn)
    lines = [f"Vh vh 0 {_f(ctx.vhi)}\nVl vl 0 {_f(ctx.vlo)}\n"]
    half, t0 = ctx.step, 0.1e-9
    ramp = _ramp(INPUT_SLEW)
    t_static = t0 + 3 * half if fn.kind != "comb" else t0
    for k, st in enumerate(states):
        nodes = _sig_nodes(ctx, st["in"], f"s{k}")
        if st["set"]:
            for sig in fn.inputs:
                nodes[sig], nodes[sig + "N"] = f"s{k}_{sig.lower()}", f"s{k}_{sig.lower()}n"
                ed = [(t0 + h * half, v) for h, s_, v in st["set"] if s_ == sig]
                lines.append(_diff_src(f"s{k}_{sig.lower()}", nodes[sig], nodes[sig + "N"],
                                       ctx.vhi, ctx.vlo, st["init"][sig], ed, ramp))
        lines.append(f"Vs{k} vdd vdd_s{k} 0\n" + _inst(ctx, f"s{k}", nodes, f"vdd_s{k}"))
    state_lines, lines = lines, [lines[0]]
    # AC pin capacitance: one copy per (pin, state); two states
    cap_states = ([states[0], states[(1 << len(fn.inputs)) - 1]] if fn.kind == "comb"
                  else states[:2] if fn.kind == "latch"
                  else [states[0], states[-1]] if fn.kind == "cbit"   # S SI Q = 000, 111
                  else [states[0], states[3]])
    cap_pins = list(ctx.pins[:2 * len(fn.inputs)]) + ["RFN", "RFP"]
    lines.append("Ecrfn crfn 0 rfn 0 1\nEcrfp crfp 0 rfp 0 1\n")
    cap_vecs = []
    for si, st in enumerate(cap_states):
        for pin in cap_pins:
            x = f"c{si}_{pin.lower()}"
            nodes = _sig_nodes(ctx, st["in"], x)
            bias = {"RFN": "crfn", "RFP": "crfp"}
            if pin in bias:
                src = bias[pin]
                bias[pin] = f"cp_{x}"
            else:
                src = nodes[pin]
                nodes[pin] = f"cp_{x}"
            sig = [nodes[p] for p in ctx.pins[:-4]]
            lines.append(f"Vac_{x} {src} cp_{x} DC 0 AC 1\n"
                         f"X{x} {' '.join(sig)} {bias['RFN']} {bias['RFP']} vdd 0 tt_dut\n")
            for q, v in st["hold"].items():
                hi, lo = (nodes[q], nodes[q + "N"]) if v else (nodes[q + "N"], nodes[q])
                lines.append(f"Rh_{x}a {hi} vh {_f(HOLD_R)}\nRh_{x}b {lo} vl {_f(HOLD_R)}\n")
            cap_vecs.append((pin, f"i(vac_{x})"))
    # DC sweep per sensitized input
    sw = ctx.spec.target_swing
    vcm = 0.5 * (ctx.vhi + ctx.vlo)
    sweeps = []
    if fn.kind == "comb":
        for x in fn.inputs:
            w = _sensitizing(fn, x)
            if w:
                sweeps.append((x, {**w[0], x: 0}))
    elif fn.kind == "latch":
        sweeps.append(("D", {"D": 0, "CK": 1}))
    dc_from = len(lines)
    lines.append(f"Vdiff vd 0 {_f(sw)}\nBdcp dcp 0 V = {_f(vcm)} + v(vd)/2\n"
                 f"Bdcn dcn 0 V = {_f(vcm)} - v(vd)/2\n")
    dc_vecs = []
    for x, vals in sweeps:
        nodes = _sig_nodes(ctx, vals, f"d_{x.lower()}")
        nodes[x], nodes[x + "N"] = "dcp", "dcn"
        lines.append(_inst(ctx, f"d_{x.lower()}", nodes))
        dc_vecs += [f"v(d_{x.lower()}_{o.lower()})", f"v(d_{x.lower()}_{o.lower()}n)"]
    # saved OP quantities
    opv = ["v(rfn)", "v(rfp)", "v(rep)"]
    for k in range(len(states)):
        opv += [f"i(vs{k})", f"v(s{k}_{o.lower()})", f"v(s{k}_{o.lower()}n)"]
        for d in topo["switch"] + [t for st in topo["stages"] for t in st["tails"]]:
            for p in ("ids", "vds", "vdss"):
                opv.append(f"@n.xs{k}.x1.{d.name.lower()}.n{NMOS}[{p}]")
    ctl = (f"save {' '.join(opv)}\ntran 1p {_f(t_static)} 0 {_f(TRAN_TMAX)}\n"
           f"wrdata op.txt {' '.join(opv)}\n")
    _ngspice(ctx.run_dir, _deck(ctx, "".join(state_lines), ctl), "static")
    ctl = (f"save {' '.join(v for _, v in cap_vecs)}\n"
           f"op\nac lin 1 {_f(B.CAP_FREQ)} {_f(B.CAP_FREQ)}\n"
           f"wrdata ac.txt {' '.join(f'imag({v})' for _, v in cap_vecs)}\n")
    _ngspice(ctx.run_dir, _deck(ctx, "".join(lines[:dc_from]), ctl), "ac")
    if dc_vecs:
        ctl = (f"save {' '.join(dc_vecs + ['v(vd)'])}\n"
               f"dc Vdiff {_f(-sw)} {_f(sw)} {_f(DC_STEP)}\nwrdata dc.txt v(vd) {' '.join(dc_vecs)}\n")
        _ngspice(ctx.run_dir, _deck(ctx, lines[0] + "".join(lines[dc_from:]), ctl), "dc")


    # static values: the end of the settling transient
    op = {k: v[-1:] for k, v in _read_wrdata(ctx.run_dir / "op.txt").items()}
    g = lambda k: float(op[k.lower()][0])  # noqa: E731
    errors = res["errors"]
    idd, lows = [], {o: [], o + "N": []}
    dhi, dlo, highs = [], [], []
    paths_all = []
    for k, st in enumerate(states):
        vz, vzn = g(f"v(s{k}_{o.lower()})"), g(f"v(s{k}_{o.lower()}n)")
        idd.append(abs(g(f"i(vs{k})")))
        exp = _expected(fn, st)
        label = _label(st)
        if (vz - vzn > 0) != bool(exp):
            errors.append(f"static {label}: {o}={vz:.3f} V, "
                          f"{o}N={vzn:.3f} V, expected {o}={exp}")
        if exp:
            lows[o + "N"].append(vzn)
            highs.append(vz)
            dhi.append(vz - vzn)
        else:
            lows[o].append(vz)
            highs.append(vzn)
            dlo.append(vz - vzn)
        for p in _paths(topo, op, f"xs{k}"):
            p["state"] = label
            paths_all.append(p)
    res["tail_current_a"] = float(np.mean(idd))
    res["supply_current_by_state_a"] = {_label(st): i for st, i in zip(states, idd)}
    per_out = {n: (c.vdd - max(v)) if v else math.nan for n, v in lows.items()}
    res["swing_per_output_v"] = per_out
    res["swing_v"] = float(min(per_out.values()))
    res["v_low_v"] = float(np.mean([x for v in lows.values() for x in v]))
    res["v_high_v"] = float(np.mean(highs))
    res["diff_high_v"] = float(np.mean(dhi)) if dhi else math.nan
    res["diff_low_v"] = float(np.mean(dlo)) if dlo else math.nan
    vlo_t = c.vdd - ctx.spec.target_swing
    res["bias"] = {"rfn_v": g("v(rfn)"), "rfp_v": g("v(rfp)"), "replica_out_v": g("v(rep)"),
                   "replica_target_v": vlo_t,
                   "x1_copies_um": {r: [list(u) for u in x1_copy(ctx.spec, r, ctx.geom.get(r, []))]
                                    for r in ("tail", "pair", "load")}}
    if abs(res["bias"]["replica_out_v"] - vlo_t) > 5e-3:
        ctx.warnings.append(f"replica output {res['bias']['replica_out_v']:.3f} V misses {vlo_t:.3f} V")

    # headroom: the worst (smallest tail margin) ON path over states and stages
    full = [p for p in paths_all if len(p["vds_levels_v"]) == max(
        len(q["vds_levels_v"]) for q in paths_all)] if paths_all else []
    if not full:
        ctx.warnings.append("no steering stage found (tail on RFN): no headroom")
        res["headroom"] = {}
    else:
        w = min(full, key=lambda p: p["vds_tail_v"] - p["vdsat_tail_v"])
        vlow = w["v_low_v"]
        res["headroom"] = {
            "vds_levels_v": w["vds_levels_v"],          # [bottom, top]
            "vds_tail_v": w["vds_tail_v"], "vdsat_tail_v": w["vdsat_tail_v"],
            # VDD - swing is the low output the path ends on (= Vds(tail) + sum Vds)
            "v_low_v": vlow, "swing_v": c.vdd - vlow,
            "headroom_v": vlow - sum(w["vds_levels_v"]) - w["vdsat_tail_v"],
            "margin_v": w["vds_tail_v"] - w["vdsat_tail_v"],
            "ids_tail_a": w["ids_tail_a"], "stage": w["stage"], "state": w["state"],
            "gates_on": w["gates_on"],
            "paths": [{k: p[k] for k in ("stage", "state", "gates_on", "vds_levels_v",
                                          "vds_tail_v", "vdsat_tail_v")}
                      for p in paths_all],
        }
        if res["headroom"]["margin_v"] < 0:
            ctx.warnings.append(f"tail in triode: Vds - Vdsat = {res['headroom']['margin_v'] * 1e3:.0f} mV "
                                f"(stage {w['stage']}, {w['state']})")

    acd = _read_wrdata(ctx.run_dir / "ac.txt")
    caps: dict[str, list] = {}
    for pin, v in cap_vecs:
        im = acd.get(f"imag({v})")
        if im is None:
            raise TallyError(str(ctx.run_dir / "ac.txt"), v, "missing in AC output")
        caps.setdefault(pin, []).append(abs(float(im[0])) / (2 * math.pi * B.CAP_FREQ))
    res["pin_cap_f"] = {p: float(np.mean(v)) for p, v in caps.items()}
    res["input_cap_f"] = max(v for p, v in res["pin_cap_f"].items() if p not in ("RFN", "RFP"))
    res["bias_cap_f"] = max(res["pin_cap_f"]["RFN"], res["pin_cap_f"]["RFP"])

    gains = {}
    if dc_vecs:
        dc = _read_wrdata(ctx.run_dir / "dc.txt")
        vd = dc["v(vd)"]
        for x, _ in sweeps:
            vdf = dc[f"v(d_{x.lower()}_{o.lower()})"] - dc[f"v(d_{x.lower()}_{o.lower()}n)"]
            gains[x] = float(np.max(np.abs(np.gradient(vdf, vd))))
    res["dc_gain_per_input"] = gains
    res["dc_gain"] = min(gains.values()) if gains else math.nan


# ----------------------------------------------------------------------------
# transitions bench (one transient, one DUT with an x1 buffer load)
# ----------------------------------------------------------------------------

def _captures(mode: Mode, dseq: list) -> list[dict]:
    """The flip-flop's steps in `mode`: one capturing pulse of the clock per
    bit of dseq (the first a preamble whose edge sets Q).  The data of pulse k
    changes in window k-1: while the clock is 1 (k odd) or D_AFTER_FALL half
    periods after it falls (k even).  While CK=0 it changes a quarter half
    period after the falling edge, three quarters before the capturing edge:
    at half way it came 40 ps outside the setup time of the extracted dff x4
    (setup 130 ps, half period 341 ps), and clock-to-Q measured the setup
    push-out (+50 ps), not the flip-flop's CK->Q."""
    clk, dp = mode.clock, mode.data
    out = []
    for k, d in enumerate(dseq):
        st = {"ev": "pulse", "sig": clk, "q": d, "desc": f"{clk}^",
              "data": (dp, d, 0.5 if k % 2 else 1 + D_AFTER_FALL) if k else None}
        if k:
            old, older = dseq[k - 1], dseq[k - 2] if k >= 2 else dseq[-2]
            when = f"{clk}=1" if k % 2 else f"{clk}=0"
            st["label"] = (f"{clk}^ Q {old}->{d} ({dp} before: {older}{old}, "
                           f"{dp} changed while {when})")
        out.append(st)
    return out


def cbit_plan() -> list[tuple]:
    """The cbit's steps after its shift-mode de Bruijn captures, [(event, arg)]:
    a clock pulse ("CK" / "SCK"; arg the SI bit a shift-mode SCK captures) or
    an input that changes at the step's start ("S" to arg, "SI" toggles).

    - shift mode: CK pulses (not selected) with Q = 0 and 1, SCK captures
      after them (Q 0->1, 1->0); then S 1->0 with Q = 0;
    - count mode: a de Bruijn sequence B(3, 2) over {CK, SCK, SI} (every
      ordered pair of count-mode events) twice: it holds three CK edges, so
      the second pass sees every pair with the other Q; one more CK closes
      the pair SI -> CK;
    - mode switches with the other Q: S 0->1 (Q = 1), SCK capture after it
      (1->0), S 1->0 (Q = 1), CK after it (1->0), S 0->1 (Q = 0), SCK capture
      after it (0->1).
    Every S change falls in a step whose clocks are both low (the protocol)."""
    walk = [("CK", "SCK", "SI")[i] for i in de_bruijn(3, 2)]
    return ([("CK", None), ("SCK", 1), ("CK", None), ("SCK", 0), ("CK", None), ("S", 0)]
            + [(e, None) for e in walk * 2 + ["CK"]]
            + [("S", 1), ("SCK", 0), ("SCK", 1), ("S", 0), ("CK", None), ("S", 1), ("SCK", 1)])


def clocked_sequence(fn: LogicFunction) -> tuple[dict, list[dict]]:
    """(initial input bits, steps) of a clocked cell's transitions bench.

    dff: the captures of a de Bruijn D sequence B(2, 4) (every 4-cycle D
    history), a preamble edge first and the history wrapped.  cbit: the same
    in shift mode (D = SI, CK = SCK, S = 1), then cbit_plan().  A step is one
    window of a clock period: {"ev": "pulse" (the clock `sig` rises at its
    start, falls half way) | "set" (input `sig` takes `value` at its start),
    "data": (pin, bit, half periods into the previous window) or None, "q":
    Q after the step, "label", "desc" (the event, for the next label)}."""
    dseq = de_bruijn(2, 4)
    dseq = [dseq[-1]] + dseq + [dseq[0]]   # preamble edge sets Q; history wraps
    m = modes(fn)[-1]
    seq = _captures(m, dseq)
    init = {s: 0 for s in fn.inputs}
    init[m.data] = dseq[0]
    init.update(m.tied)
    if fn.kind != "cbit":
        return init, seq
    s, si, q = 1, dseq[-1], dseq[-1]
    for ev, arg in cbit_plan():
        prev = seq[-1]["desc"]
        st = {"ev": "pulse", "sig": ev, "data": None}
        if ev in ("CK", "SCK"):
            if (ev == "SCK") != bool(s):          # the clock the mux does not select
                desc, label = f"{ev} pulse", f"{ev} pulse (S={s}): Q={q} holds"
            elif s:                               # shift capture of SI
                if arg != si:
                    st["data"] = ("SI", arg, 1 + D_AFTER_FALL)
                    si = arg
                desc, label = "SCK^", f"SCK^ (S=1, SI={si}) Q {q}->{si}"
                q = si
            else:                                 # count: Q toggles
                desc, label = "CK^", f"CK^ (S=0) Q {q}->{1 - q}"
                q = 1 - q
        else:
            old = s if ev == "S" else si
            new = arg if ev == "S" else 1 - si
            if ev == "S":
                s = new
            else:
                si = new
            st.update(ev="set", value=new)
            desc = f"{ev} {old}->{new}"
            label = f"{desc} ({'CK=SCK=0' if ev == 'S' else f'S={s}'}): Q={q} holds"
        st.update(q=q, desc=desc, label=f"{label}, after {prev}")
        seq.append(st)
    return init, seq


def _sequence_edges(seq: list[dict], init: dict, t_start: float, half: float):
    """(window start times, {input: [(ramp start, bit)]}, stop time) of a
    clocked sequence: window k starts at t_start + half + k clock periods."""
    period = 2 * half
    t_w = [t_start + half + k * period for k in range(len(seq))]
    edges: dict = {s: [] for s in init}
    for k, st in enumerate(seq):
        if st["ev"] == "pulse":
            edges[st["sig"]] += [(t_w[k], 1), (t_w[k] + half, 0)]
        else:
            edges[st["sig"]].append((t_w[k], st["value"]))
        if st["data"] and k:
            pin, bit, at = st["data"]
            edges[pin].append((t_w[k - 1] + at * half, bit))
    return t_w, {s: sorted(e) for s, e in edges.items()}, t_w[-1] + period


def _step_report(res: dict, entries: list, bound, errors: list) -> dict:
    timed = [e for e in entries if e.get("delay_s") is not None and math.isfinite(e["delay_s"])]
    out = {"n": res["n"], "n_output_changes": len(timed), "function_ok": not errors,
           "errors": errors, "bound_s": bound if bound is not None else math.nan}
    if timed:
        lo = min(timed, key=lambda e: e["delay_s"])
        hi = max(timed, key=lambda e: e["delay_s"])
        out.update(min_delay_s=lo["delay_s"], max_delay_s=hi["delay_s"], min_at=lo["at"],
                   max_at=hi["at"], spread_s=hi["delay_s"] - lo["delay_s"])
    else:
        out.update(min_delay_s=math.nan, max_delay_s=math.nan, min_at="", max_at="",
                   spread_s=math.nan)
    out["within_bound"] = bool(bound is not None and timed and out["spread_s"] <= bound)
    gl = [e for e in entries if "glitch_v" in e]
    out["n_glitches"] = len(gl)
    if gl:
        w = max(gl, key=lambda e: e["glitch_v"])
        out["max_glitch_v"], out["max_glitch_at"] = w["glitch_v"], w["at"]
    out["per_transition"] = entries
    return out


def _window_check(t, vz, t0, t1, t_in, expect_change: bool, expect_val, dhi, dlo, at, entries,
                  errors, warnings, direction_hint=None):
    """Check one step's window; append an entry (with the delay if the output changed)."""
    xs = _xings(t, vz, t0, t1)
    end = _at(t, vz, t1 - 1e-12)
    e = {"at": at, "n_crossings": len(xs), "t_sample_s": t1 - 1e-12, "out_measured": int(end > 0)}
    if expect_val is not None:
        e["out"] = int(expect_val)
        if (end > 0) != bool(expect_val):
            errors.append(f"{at}: output settled to {end:+.3f} V, expected {int(expect_val)}")
        elif abs(end) < SETTLE_FRACTION * abs(dhi if expect_val else dlo):
            warnings.append(f"{at}: output not settled ({end:+.3f} V at the end of the step)")
    if expect_change:
        if len(xs) % 2 == 0:
            errors.append(f"{at}: expected one output crossing, saw {len(xs)}")
            e["delay_s"] = math.nan
        else:
            e["delay_s"] = xs[-1][0] - t_in
            e["dir"] = "rise" if xs[-1][1] > 0 else "fall"
    if len(xs) > (1 if expect_change else 0) and expect_val is not None:
        # a hazard: the output crossed towards the wrong value and came back;
        # its peak beyond the crossing (differential, V) before the final value
        if expect_change:   # between the first and the last crossing
            sel = (t >= xs[0][0]) & (t < xs[-1][0])
        else:
            sel = (t >= t0) & (t < t1)
        wrong = -vz[sel] if expect_val else vz[sel]
        e["glitch_v"] = float(max(np.max(wrong), 0.0)) if np.any(sel) else math.nan
    entries.append(e)
    return xs, end


def _transitions(ctx: Ctx, res: dict) -> None:
    """The transitions bench; if an output has not settled (or is wrong) at the
    end of a step, the whole sequence runs again with 1.6x longer steps (at
    most STEP_RETRIES times): the last run is reported, and its step is used by
    the sequential benches that follow."""
    keep = ctx.warnings
    for attempt in range(STEP_RETRIES + 1):
        ctx.warnings = []
        _transitions_once(ctx, res)
        tr = res["transitions"]
        unsettled = [w for w in ctx.warnings if "not settled" in w]
        if not (unsettled or tr["errors"]) or attempt == STEP_RETRIES:
            break
        ctx.step *= 1.6
    if attempt:
        ctx.warnings.append(f"transitions: step lengthened to {ctx.step * 1e12:.0f} ps "
                            f"({attempt} rerun(s)) for the outputs to settle")
    ctx.warnings = keep + ctx.warnings


def _transitions_once(ctx: Ctx, res: dict) -> None:
    fn, c = ctx.fn, ctx.c
    ramp = _ramp(INPUT_SLEW)
    step = ctx.step
    t_start = 0.2e-9
    errors: list = []
    entries: list = []
    o = ctx.out.lower()
    nodes = {}
    for s in fn.inputs:
        nodes[s], nodes[s + "N"] = f"i_{s.lower()}", f"i_{s.lower()}n"
    for q in fn.outputs:
        nodes[q], nodes[q + "N"] = f"t_{q.lower()}", f"t_{q.lower()}n"
    dhi, dlo = res["diff_high_v"], res["diff_low_v"]
    names = "".join(fn.inputs)

    if fn.kind in ("comb", "latch"):
        n = len(fn.inputs)
        seq = eulerian_circuit(n)
        if fn.kind == "latch":
            # start transparent (D=0, CK=1): rotate the circuit to start at (0, 1);
            # then the same circuit with D complemented (mirror histories, so
            # every Q-changing event occurs in both output directions)
            start = 0b01
            i0 = seq[:-1].index(start)
            seq = seq[i0:-1] + seq[:i0] + [start]
            seq = seq + [v ^ 0b10 for v in seq]
        vecs = [_bits(v, n) for v in seq]
        edges = {s: [] for s in fn.inputs}
        for i in range(1, len(vecs)):
            for j, s in enumerate(fn.inputs):
                edges[s].append((t_start + (i - 1) * step, vecs[i][j]))
        t_stop = t_start + (len(vecs) - 1) * step
        src = "".join(_diff_src(f"in_{s.lower()}", nodes[s], nodes[s + "N"], ctx.vhi, ctx.vlo,
                                vecs[0][j], edges[s], ramp) for j, s in enumerate(fn.inputs))
        stim = {s: _applied(vecs[0][j], edges[s]) for j, s in enumerate(fn.inputs)}
        t_init = t_start - 1e-12     # the initial state (from the OP), before the first step
    else:   # clocked sequences: dff, cbit
        init, seq = clocked_sequence(fn)
        t_edges, edges, t_stop = _sequence_edges(seq, init, t_start, step)
        clocks = [m.clock for m in modes(fn)]
        order = clocks + [s for s in fn.inputs if s not in clocks]
        src = "".join(_diff_src(f"in_{s.lower()}", nodes[s], nodes[s + "N"], ctx.vhi, ctx.vlo,
                                init[s], edges[s], ramp) for s in order)
        stim = {s: _applied(init[s], edges[s]) for s in fn.inputs}
        t_init = t_edges[1] - 1e-12  # the end of the preamble cycle (its edge set Q)

    body = src + _inst(ctx, "t", nodes) + _load(ctx, "t", nodes[ctx.out], nodes[ctx.out + "N"])
    ctl = (f"save v(t_{o}) v(t_{o}n)\ntran 1p {_f(t_stop)} 0 {_f(TRAN_TMAX)}\n"
           f"wrdata trans.txt v(t_{o}) v(t_{o}n)\n")
    _ngspice(ctx.run_dir, _deck(ctx, body, ctl), "transitions")
    tr = _read_wrdata(ctx.run_dir / "trans.txt")
    t = tr["time"]
    vz = tr[f"v(t_{o})"] - tr[f"v(t_{o}n)"]

    if fn.kind == "comb":
        res["n"] = len(vecs) - 1
        prev = evaluate(fn, dict(zip(fn.inputs, vecs[0])))["Z"]
        if (_at(t, vz, t_start - 1e-12) > 0) != bool(prev):
            errors.append(f"initial state {names}={_vec(vecs[0])}: wrong output")
        for i in range(1, len(vecs)):
            t0 = t_start + (i - 1) * step
            exp = evaluate(fn, dict(zip(fn.inputs, vecs[i])))["Z"]
            at = f"{names} {_vec(vecs[i - 1])}->{_vec(vecs[i])}"
            _window_check(t, vz, t0, t0 + step, t0 + ramp / 2, exp != prev, exp, dhi, dlo,
                          at, entries, errors, ctx.warnings)
            prev = exp
    elif fn.kind == "latch":
        res["n"] = len(vecs) - 1
        q = vecs[0][0]
        for i in range(1, len(vecs)):
            t0 = t_start + (i - 1) * step
            (d0, ck0), (d1, ck1) = vecs[i - 1], vecs[i]
            at = f"DCK {_vec(vecs[i - 1])}->{_vec(vecs[i])}"
            race = ck0 == 1 and ck1 == 0 and d0 != d1
            if race:
                # D changes as the latch closes: a hold race, value not defined
                xs, end = _window_check(t, vz, t0, t0 + step, t0 + ramp / 2, False, None,
                                        dhi, dlo, at + " (race: D with closing CK, not timed)",
                                        entries, errors, ctx.warnings)
                q = int(end > 0)
                continue
            exp = d1 if ck1 else q
            cause = ("D,CK" if (d0 != d1 and ck0 != ck1) else "CK" if ck0 != ck1 else "D")
            _window_check(t, vz, t0, t0 + step, t0 + ramp / 2, exp != q, exp, dhi, dlo,
                          f"{at} ({cause}->Q)", entries, errors, ctx.warnings)
            q = exp
    else:
        res["n"] = len(seq) - 1
        for k, st in enumerate(seq):
            te = t_edges[k]
            t1 = t_edges[k + 1] if k + 1 < len(seq) else t_stop
            if k == 0:
                end = _at(t, vz, t1 - 1e-12)
                if (end > 0) != bool(st["q"]):
                    errors.append(f"preamble edge: Q did not take {modes(fn)[-1].data}")
                continue
            _window_check(t, vz, te, t1, te + ramp / 2, seq[k - 1]["q"] != st["q"], st["q"],
                          dhi, dlo, st["label"], entries, errors, ctx.warnings)
            if fn.kind == "cbit":
                entries[-1]["event"] = st["sig"]
    bound = ctx.spec.spread_bound_s(c.name)
    rep = _step_report(res, entries, bound, errors)
    if rep["n_glitches"]:
        ctx.warnings.append(
            f"{rep['n_glitches']} of {rep['n']} transitions glitch (the output crosses to the "
            f"wrong side and back); worst {rep['max_glitch_v'] * 1e3:.0f} mV differential at "
            f"{rep['max_glitch_at']}")
    rep["step_s"] = step
    rep["load"] = res["load"]
    # the stimulus as applied (input crossings at edge + ramp / 2) and the
    # measured output before the first step: a replay (verify/verilog_vs_spice)
    rep["stimulus"] = {"ramp_s": ramp, "t_stop_s": t_stop, "inputs": stim}
    rep["initial"] = {"t_sample_s": t_init, "out_measured": int(_at(t, vz, t_init) > 0)}
    res["transitions"] = rep
    if fn.kind == "cbit":
        # clock-to-Q per mode: count (CK) and shift (SCK)
        for m in modes(fn):
            for kind in ("rise", "fall"):
                ds = [e["delay_s"] for e in entries if e.get("event") == m.clock
                      and e.get("dir") == kind and math.isfinite(e.get("delay_s", math.nan))]
                res[f"{tcq_key(fn, m.clock)}_{kind}_s"] = float(np.mean(ds)) if ds else math.nan
    if fn.kind in ("latch", "dff"):
        for kind in ("rise", "fall"):
            if fn.kind == "dff":
                ds = [e["delay_s"] for e in entries if e.get("dir") == kind
                      and math.isfinite(e.get("delay_s", math.nan))]
                res[f"clk_to_q_{kind}_s"] = float(np.mean(ds)) if ds else math.nan
            else:
                for cause, key in (("(CK->Q)", "clk_to_q"), ("(D->Q)", "d_to_q")):
                    ds = [e["delay_s"] for e in entries if e.get("dir") == kind
                          and e["at"].endswith(cause) and math.isfinite(e.get("delay_s", math.nan))]
                    res[f"{key}_{kind}_s"] = float(np.mean(ds)) if ds else math.nan


# ----------------------------------------------------------------------------
# NLDM arcs
# ----------------------------------------------------------------------------

def _nldm(ctx: Ctx, res: dict) -> None:
    fn = ctx.fn
    o = ctx.out
    step = ctx.nldm_step
    t_start = 0.2e-9
    dhi, dlo = res["diff_high_v"], res["diff_low_v"]
    lines, vecs, plans = [], [], []
    clocks = [m.clock for m in modes(fn)]
    groups = ["ALL"] if fn.kind == "comb" else (["D", "CK"] if fn.kind == "latch" else clocks)
    for x in groups:
        for i, s in enumerate(NLDM_SLEWS):
            ramp = _ramp(s)
            tag = f"{x.lower()}{i}"
            nodes = {}
            for y in fn.inputs:
                nodes[y], nodes[y + "N"] = f"n{tag}_{y.lower()}", f"n{tag}_{y.lower()}n"
            events = []   # (t_in_crossing, output direction, when, t_end, related)
            if fn.kind == "comb":
                # every input toggles once in each direction under every side
                # condition: an Eulerian circuit of the directed n-cube; steps
                # where the output holds only separate the measured ones
                n = len(fn.inputs)
                walk = hypercube_circuit(n)
                edges = {y: [] for y in fn.inputs}
                t = t_start
                for u, v in zip(walk, walk[1:]):
                    bu, bv = _bits(u, n), _bits(v, n)
                    k = next(q for q in range(n) if bu[q] != bv[q])
                    xr = fn.inputs[k]
                    edges[xr].append((t, bv[k]))
                    w = {y: bv[q] for q, y in enumerate(fn.inputs) if q != k}
                    z0 = evaluate(fn, dict(zip(fn.inputs, bu)))["Z"]
                    z1 = evaluate(fn, dict(zip(fn.inputs, bv)))["Z"]
                    if z0 != z1:
                        events.append((t + ramp / 2, +1 if z1 else -1,
                                       " & ".join(f"{y}={val}" for y, val in w.items()),
                                       t + step, xr))
                    t += step
                t_stop = t
                for y in fn.inputs:
                    lines.append(_diff_src(f"{tag}_{y.lower()}", nodes[y], nodes[y + "N"],
                                           ctx.vhi, ctx.vlo, 0, edges[y], ramp))
            elif x in clocks:
                # clock edges with D alternating: Q rises and falls (dff: rising
                # edge captures; latch: opening edge passes D set while closed;
                # cbit: shift mode as the dff, count mode toggles from Q = 0)
                m = mode_of(fn, x)
                half = step
                dpat = [1, 0, 1]
                ck, d = [], []
                t = t_start
                for k, dv in enumerate(dpat):
                    te = t + half
                    ck += [(te, 1), (te + half, 0)]
                    late = 1.5 * half if fn.kind == "latch" else 0.5 * half
                    d.append((te + late - 2 * half, dv) if k else (0.0, dv))
                    if k:
                        when = m.name and f"S={dict(m.tied)['S']}"
                        events.append((te + ramp / 2, +1 if dv else -1, when, te + 2 * half, x))
                    t += 2 * half
                d = [(max(tt, 0.0), v) for tt, v in d]
                t_stop = t + half
                lines.append(_diff_src(f"{tag}_{x.lower()}", nodes[x], nodes[x + "N"], ctx.vhi,
                                       ctx.vlo, 0, ck, ramp))
                if m.data:
                    lines.append(_diff_src(f"{tag}_{m.data.lower()}", nodes[m.data],
                                           nodes[m.data + "N"], ctx.vhi, ctx.vlo, 1, d[1:],
                                           _ramp(INPUT_SLEW)))
                for pin, bit in m.tied:
                    lines.append(_diff_src(f"{tag}_{pin.lower()}", nodes[pin], nodes[pin + "N"],
                                           ctx.vhi, ctx.vlo, bit, [], ramp))
                # first edge sets Q = 1 from the initial D=1 (a toggle: from Q = 0,
                # set below); measured edges then alternate: D=0 -> fall, D=1 -> rise
            else:   # latch D -> Q, CK = 1
                t = t_start
                d = []
                for dv in (1, 0, 1, 0):
                    d.append((t, dv))
                    events.append((t + ramp / 2, +1 if dv else -1, "CK=1", t + step, "D"))
                    t += step
                t_stop = t
                lines.append(_diff_src(f"{tag}_ck", nodes["CK"], nodes["CKN"], ctx.vhi, ctx.vlo,
                                       1, [], ramp))
                lines.append(_diff_src(f"{tag}_d", nodes["D"], nodes["DN"], ctx.vhi, ctx.vlo,
                                       0, d, ramp))
            for j, cl in enumerate(NLDM_LOADS):
                name = f"n{tag}_{j}"
                nn = dict(nodes)
                nn[o], nn[o + "N"] = f"{name}_z", f"{name}_zn"
                lines.append(_inst(ctx, name, nn)
                             + f"C{name}a {name}_z 0 {_f(cl)}\nC{name}b {name}_zn 0 {_f(cl)}\n")
                if x in clocks and mode_of(fn, x).data is None:
                    # a toggle's OP is metastable: start it from Q = 0
                    lines.append(f".ic v({name}_z)={_f(ctx.vlo)} v({name}_zn)={_f(ctx.vhi)}\n")
                vecs += [f"v({name}_z)", f"v({name}_zn)"]
                plans.append((x, i, j, name, events, t_stop))
    t_end = max(p[-1] for p in plans)
    ctl = (f"save {' '.join(vecs)}\ntran 1p {_f(t_end)} 0 {_f(NLDM_TMAX)}\n"
           f"wrdata nldm.txt {' '.join(vecs)}\n")
    _ngspice(ctx.run_dir, _deck(ctx, "".join(lines), ctl), "nldm")
    tr = _read_wrdata(ctx.run_dir / "nldm.txt")
    t = tr["time"]
    ns, nl = len(NLDM_SLEWS), len(NLDM_LOADS)
    tables: dict = {}
    for _g, i, j, name, events, _ts in plans:
        v = tr[f"v({name}_z)"] - tr[f"v({name}_zn)"]
        for t_in, d, when, t1, x in events:
            xs = [xx for xx in _xings(t, v, t_in - 0.5 * _ramp(NLDM_SLEWS[i]), t1) if xx[1] == d]
            key = (x, when)
            tb = tables.setdefault(key, {k: [[[] for _ in range(nl)] for _ in range(ns)]
                                         for k in ("cell_rise", "cell_fall", "rise_transition",
                                                   "fall_transition")})
            kind = "rise" if d > 0 else "fall"
            if not xs:
                ctx.warnings.append(f"NLDM {x} ({when or 'no condition'}) slew {i} load {j}: "
                                    f"no output {kind}")
                tb[f"cell_{kind}"][i][j].append(math.nan)
                tb[f"{kind}_transition"][i][j].append(math.nan)
                continue
            lvl = dhi if d > 0 else dlo
            if abs(_at(t, v, t1 - 1e-12) - lvl) > 0.1 * (dhi - dlo):
                ctx.warnings.append(f"NLDM {x} ({when or 'no condition'}) slew {i} load {j}: "
                                    f"output {kind} not within 10 % of its level at the end "
                                    "of the window")
            tb[f"cell_{kind}"][i][j].append(xs[-1][0] - t_in)
            tb[f"{kind}_transition"][i][j].append(
                _slew(t, v, t_in - 0.5 * _ramp(NLDM_SLEWS[i]), t1, dlo, dhi, d))

    def reduce(tb, f):
        return {k: [[float(f(c)) if c else math.nan for c in row] for row in rows]
                for k, rows in tb.items()}

    arcs = []
    related = sorted({x for x, _ in tables}, key=lambda x: fn.inputs.index(x))
    for x in related:
        whens = [w for (y, w) in tables if y == x]
        if fn.kind == "comb":
            senses = set()
            for w in _sensitizing(fn, x):
                senses.add("positive_unate" if evaluate(fn, {**w, x: 1})["Z"] else "negative_unate")
            sense = senses.pop() if len(senses) == 1 else "non_unate"
        else:
            sense = "rising_edge" if x in clocks else "positive_unate"
        # worst case over the side conditions, and each condition on its own
        merged = {k: [[[] for _ in range(nl)] for _ in range(ns)] for k in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        by_when = []
        for w in whens:
            tb = tables[(x, w)]
            for k in merged:
                for a in range(ns):
                    for b in range(nl):
                        merged[k][a][b] += tb[k][a][b]
            if fn.kind == "comb":
                wd = dict(kv.split("=") for kv in w.split(" & ")) if w else {}
                ws = ("positive_unate" if evaluate(fn, {**{k: int(v) for k, v in wd.items()}, x: 1})["Z"]
                      else "negative_unate")
                by_when.append({"when": w, "sense": ws, **reduce(tb, np.mean)})
        arcs.append({"pin": o, "related": x, "sense": sense,
                     **reduce(merged, lambda c: np.nanmax(c) if np.any(np.isfinite(c)) else math.nan),
                     "by_when": by_when})
    res["arcs"] = arcs
    res["nldm"] = {"input_slew_s": list(NLDM_SLEWS), "load_f": list(NLDM_LOADS),
                   "slew_thresholds": [SLEW_LO, SLEW_HI],
                   "delay_threshold": "differential crossing",
                   "tables": "worst case (max) over the sensitizing side conditions; by_when each"}


# ----------------------------------------------------------------------------
# sequential: setup / hold (k-ary search), toggle (dff)
# ----------------------------------------------------------------------------

def _clk_to_q(res: dict, fn: LogicFunction | None = None, clock: str = "CK") -> float:
    """Clock-to-Q (s) of `clock` from the transitions bench, else (a corner
    without it) from the clock's arcs of the NLDM tables at the bench slew and
    smallest load, else CONSTRAINT_RANGE."""
    def mean(values):
        v = [x for x in values if x is not None and math.isfinite(x)]
        return sum(v) / len(v) if v else math.nan
    stem = tcq_key(fn, clock) if fn is not None else "clk_to_q"
    tcq = mean([res.get(f"{stem}_rise_s"), res.get(f"{stem}_fall_s")])
    if not tcq > 0:
        i = NLDM_SLEWS.index(INPUT_SLEW) if INPUT_SLEW in NLDM_SLEWS else 0
        tcq = mean([a[t][i][0] for a in res.get("arcs") or [] if a.get("related") == clock
                    for t in ("cell_rise", "cell_fall") if a.get(t)])
    return tcq if tcq > 0 else CONSTRAINT_RANGE


def constraint_keys(fn: LogicFunction) -> list[tuple]:
    """(pin, related clock, 'setup' / 'hold', new bit) of every constraint the
    bench measures.  The cbit: SI against SCK as the dff's D against CK; S
    against SCK and against CK for the edges the protocol leaves to the cell:
    setup of both S edges before either clock's rising edge, and hold of the
    mode the edge clocks in (S = 1 after SCK rises, S = 0 after CK rises).
    The other S edge after a rising clock (S turning to the mode of the clock
    that is high) makes a clock edge: the protocol forbids it until that clock
    has fallen, so it has no hold time of its own."""
    if fn.kind == "cbit":
        return ([("SI", "SCK", k, e) for k in ("setup", "hold") for e in (1, 0)]
                + [("S", "SCK", "setup", 1), ("S", "SCK", "setup", 0), ("S", "SCK", "hold", 1),
                   ("S", "CK", "setup", 0), ("S", "CK", "setup", 1), ("S", "CK", "hold", 0)])
    return [("D", "CK", k, e) for k in ("setup", "hold") for e in (1, 0)]


def _constraint_case(ctx: Ctx, key: tuple, off: float, tcq: float) -> tuple[dict, float, int]:
    """({input: (initial bit, [(ramp start, bit)])} in deck order, check time,
    Q expected there) of one constraint copy.

    dff (and the cbit's SI in shift mode): the first rising edge t1 captures
    `old`; the tested rising edge is t2.  latch: transparent until CK falls at
    t2 (the closing edge).  Setup: D goes old -> new at t2 - offset; pass if
    Q = new.  Hold: D = new until t2 + offset, then goes to old; pass if Q = new.

    cbit S: t1 captures Q = 1 in shift mode (SI = 1); the tested edge t2 is
    CBIT_S_GAP half periods later.  Against SCK: S enters shift mode before t2
    with SI = Q (pass: Q = 1; a late S makes the clock mux's edge while the
    data mux still gives ~Q, and Q toggles), S leaves it before t2 with SI = 0
    (pass: Q = 1, no capture), S stays 1 after t2 with SI = 0 (pass: Q = 0).
    Against CK the same with the modes exchanged and SI = Q: S enters count
    mode (pass: Q = 0), leaves it (pass: Q = 1), stays 0 (pass: Q = 0).
    S is checked S_CHECK_TCQ clock-to-Q delays (`tcq`, of the related clock)
    after the edge's input crossing."""
    pin, clock, kind, dnew = key
    fn, half = ctx.fn, ctx.step
    ramp = _ramp(INPUT_SLEW)
    t1 = 50e-12                 # dff: the OP leaves the master transparent on `old`
    old = 1 - dnew
    if fn.kind == "latch":
        t2 = t1 + 2 * half          # closing (falling) edge; CK = 1 before
        ck = [(t2, 0), (t2 + 2 * half, 1)]
        t_check = t2 + CHECK_AFTER * half   # still closed (opens at t2 + 2 half)
        if kind == "setup":
            d = [(t2 + ramp / 2 - off - ramp / 2, dnew)]
        else:
            d = [(t1, dnew), (t2 + ramp / 2 + off - ramp / 2, old)]
        return {"CK": (1, ck), "D": (old, d)}, t_check, dnew
    if pin != "S":
        m = mode_of(fn, clock)
        t2 = t1 + 2 * half          # tested rising edge
        ck = [(t1, 1), (t1 + half, 0), (t2, 1), (t2 + half, 0)]
        t_check = t2 + CHECK_AFTER * half   # CK fell at t2 + half: the slave holds
        if kind == "setup":
            d = [(t2 + ramp / 2 - off - ramp / 2, dnew)]
        else:
            # Q holds `old` from t1 (D = old then); D = new before t2, back to old after
            d = [(t1 + half, dnew), (t2 + ramp / 2 + off - ramp / 2, old)]
        return ({clock: (0, ck), pin: (old, d), **{p: (b, []) for p, b in m.tied}},
                t_check, dnew)
    # cbit: S against SCK or CK (see above)
    t2 = t1 + CBIT_S_GAP * half
    t_check = t2 + ramp / 2 + S_CHECK_TCQ * tcq
    t_rest = t1 + (1 + D_AFTER_FALL) * half       # clocks low after the first capture
    sck = [(t1, 1), (t1 + half, 0)]
    ck = []
    pulse = [(t2, 1), (t2 + half, 0)]
    if clock == "SCK":
        sck += pulse
    else:
        ck += pulse
    # S starts at 1 (the capture at t1); S = 0 from t_rest where the tested
    # change is to 1 (setup) or S must be 0 at the edge (hold)
    to_count = (kind == "setup") == bool(dnew)
    s_edges = ([(t_rest, 0)] if to_count else []) + (
        [(t2 - off, dnew)] if kind == "setup" else [(t2 + off, old)])
    # SI = Q = 1 where a late S would let the edge clock the data mux's choice
    # of the other mode; SI = 0 where a shift capture must show (or must not)
    si_edge = 1 if (clock == "CK" or (kind == "setup" and dnew == 1)) else 0
    si = [] if si_edge else [(t_rest, 0)]
    selects = (clock == "SCK") == bool(dnew)   # S's new value selects `clock`: the edge clocks
    q_exp = (si_edge if clock == "SCK" else 0) if selects else 1
    return ({"SCK": (0, sck), "CK": (0, ck), "S": (1, s_edges), "SI": (1, si)},
            t_check, q_exp)


def _constraint_run(ctx: Ctx, res: dict, cases: list, tag: str) -> list[bool]:
    """cases: [(key, offset)] with key (pin, clock, 'setup' / 'hold', new bit):
    one DUT copy per case (_constraint_case); returns pass / fail per case.
    Check: CHECK_AFTER half periods after the tested edge (just before the
    next capturing / opening edge; dff: the slave closed at t2 + half), Q of the
    right sign beyond CAPTURE_FRACTION of its DC level.  Marginal captures
    regenerate slowly (the holding loop's gain is ~1.3), so both numbers are
    part of the criterion.
    """
    ramp = _ramp(INPUT_SLEW)
    lines, vecs, checks = [], [], []
    for n, (key, off) in enumerate(cases):
        name = f"k{n}"
        srcs, t_check, q_exp = _constraint_case(ctx, key, off, _clk_to_q(res, ctx.fn, key[1]))
        nodes = {}
        for sig in ctx.fn.inputs:
            nodes[sig], nodes[sig + "N"] = f"{name}_{sig.lower()}", f"{name}_{sig.lower()}n"
        nodes["Q"], nodes["QN"] = f"{name}_q", f"{name}_qn"
        for sig, (init, edges) in srcs.items():
            lines.append(_diff_src(f"{name}_{sig.lower()}", nodes[sig], nodes[sig + "N"],
                                   ctx.vhi, ctx.vlo, init, edges, ramp))
        lines.append(_inst(ctx, name, nodes) + _load(ctx, name, nodes["Q"], nodes["QN"]))
        vecs += [f"v({name}_q)", f"v({name}_qn)"]
        checks.append((name, q_exp, t_check))
    t_stop = max(tc for *_, tc in checks) + 4e-12
    ctl = (f"save {' '.join(vecs)}\ntran 1p {_f(t_stop)} 0 {_f(SEQ_TMAX)}\n"
           f"wrdata cons.txt {' '.join(vecs)}\n")
    _ngspice(ctx.run_dir, _deck(ctx, "".join(lines), ctl), f"constraints_{tag}")
    tr = _read_wrdata(ctx.run_dir / "cons.txt")
    t = tr["time"]
    out = []
    for name, q_exp, tc in checks:
        v = _at(t, tr[f"v({name}_q)"] - tr[f"v({name}_qn)"], tc)
        lvl = res["diff_high_v"] if q_exp else res["diff_low_v"]
        out.append((v > 0) == bool(q_exp) and abs(v) >= CAPTURE_FRACTION * abs(lvl))
    return out


def _constraints(ctx: Ctx, res: dict) -> None:
    """Smallest passing setup and hold offset per data edge, k-ary search in
    parallel (pass assumed monotonic: a larger offset is safer; once bracketed,
    each run samples only the inside of the window).  The window starts at
    [-tcq/2, 1.5 tcq] (setup) / [-tcq, tcq] (hold), tcq the clock-to-Q delay of
    the related clock in the transitions bench, moves (tripling) while every
    point passes or fails, within +-0.8 half clock periods, and narrows to
    CONSTRAINT_RESOLUTION; keys already resolved leave the later runs."""
    fn = ctx.fn
    cbit = fn.kind == "cbit"
    keys = constraint_keys(fn)
    lim = 0.8 * ctx.step
    tcq = {c: _clk_to_q(res, fn, c) for c in {k[1] for k in keys}}
    # first windows from the clock-to-Q delay: setup about one stage delay, hold near 0
    lo = {k: max(-lim, -0.5 * tcq[k[1]] if k[2] == "setup" else -tcq[k[1]]) for k in keys}
    hi = {k: min(lim, 1.5 * tcq[k[1]] if k[2] == "setup" else tcq[k[1]]) for k in keys}
    value = {k: math.nan for k in keys}
    active = list(keys)

    def name(k):
        return (f"{k[2]} ({k[0]} {'rise' if k[3] else 'fall'}"
                + (f" against {k[1]})" if cbit else ")"))

    # a window found by a run has a failing lower and a passing upper end:
    # the next run simulates SEARCH_POINTS points strictly inside it
    bracketed = {k: False for k in keys}
    for run in range(CONSTRAINT_MAX_RUNS):
        if not active:
            break
        cases, idx = [], []
        for k in active:
            pts = (np.linspace(lo[k], hi[k], SEARCH_POINTS + 2)[1:-1] if bracketed[k]
                   else np.linspace(lo[k], hi[k], SEARCH_POINTS))
            for p in pts:
                cases.append((k, float(p)))
                idx.append(k)
        ok = _constraint_run(ctx, res, cases, str(run))
        for k in list(active):
            pts = [c[1] for c, kk in zip(cases, idx) if kk == k]
            oks = [o for o, kk in zip(ok, idx) if kk == k]
            if bracketed[k]:
                pts, oks = [lo[k], *pts, hi[k]], [False, *oks, True]
            width = hi[k] - lo[k]
            if not any(oks):
                if hi[k] >= lim - 1e-15:
                    ctx.warnings.append(f"{name(k)}: fails up to {lim * 1e12:.0f} ps "
                                        "(0.8 half clock periods): not measured")
                    active.remove(k)
                else:
                    lo[k], hi[k] = hi[k], min(lim, hi[k] + 2 * width)
                continue
            if all(oks):
                if lo[k] <= -lim + 1e-15:
                    ctx.warnings.append(f"{name(k)}: passes down to {-lim * 1e12:.0f} ps "
                                        "(reported as the value)")
                    value[k] = lo[k]
                    active.remove(k)
                else:
                    lo[k], hi[k] = max(-lim, lo[k] - 2 * width), lo[k]
                continue
            first = next(i for i, o in enumerate(oks) if o)
            if not all(oks[first:]):
                ctx.warnings.append(f"{name(k)}: pass/fail not monotonic in the offset")
            lo[k], hi[k] = pts[first - 1], pts[first]
            bracketed[k] = True
            value[k] = hi[k]
            if hi[k] - lo[k] <= CONSTRAINT_RESOLUTION:
                active.remove(k)
    for k in active:
        ctx.warnings.append(f"{name(k)}: search ended at a {(hi[k] - lo[k]) * 1e12:.1f} ps window")
    cons = {}
    for k in keys:
        pin, clock, kind, e = k
        field = f"{kind}_{'rise' if e else 'fall'}_s"
        if cbit:
            cons.setdefault(f"{pin}/{clock}", {})[field] = value[k]
        else:
            cons[field] = value[k]
    cons["resolution_s"] = max(hi[k] - lo[k] for k in keys)
    cons["related_edge"] = ("SCK rising (SI, S), CK rising (S)" if cbit
                            else "CK rising" if fn.kind == "dff" else "CK falling (closing)")
    cons["criterion"] = ("Q holds the intended value (new D for setup, the D before the "
                         "late change for hold) with the right sign beyond "
                         f"{CAPTURE_FRACTION * 100:g} % of its DC level {CHECK_AFTER:g} half clock "
                         f"periods ({CHECK_AFTER * ctx.step * 1e12:.0f} ps) after the related edge, "
                         "i.e. just before the next opening / capturing edge of the bench clock "
                         f"(half period {ctx.step * 1e12:.0f} ps)")
    if cbit:
        cons["criterion"] += (
            "; S: the edge after S entered a mode clocks that mode's data (SI in shift "
            "mode with SI = Q, ~Q in count mode with SI = Q: a late S lets the clock mux "
            "make the edge before the data mux has switched), the edge after S left a "
            "mode clocks nothing, and S held after the edge leaves the edge's capture "
            f"complete; Q read {S_CHECK_TCQ:g} clock-to-Q delays after the edge (a late S "
            "leaves the master near its metastable point)")
    cons["half_period_s"] = ctx.step
    res["constraints"] = cons
    if cbit:
        si = cons["SI/SCK"]
        res["setup_s"] = max(si["setup_rise_s"], si["setup_fall_s"])
        res["hold_s"] = max(si["hold_rise_s"], si["hold_fall_s"])
    else:
        res["setup_s"] = max(cons["setup_rise_s"], cons["setup_fall_s"])
        res["hold_s"] = max(cons["hold_rise_s"], cons["hold_fall_s"])


def _toggle_run(ctx: Ctx, res: dict, freqs: list, tag: str) -> list[bool]:
    lines, vecs = [], []
    for n, f in enumerate(freqs):
        period = 1.0 / f
        ramp = min(_ramp(INPUT_SLEW), period / 4)
        name = f"g{n}"
        m = modes(ctx.fn)[0]        # dff: D fed back; cbit: count mode
        c = f"{name}_{m.clock.lower()}"
        ck = []
        for k in range(TOGGLE_CYCLES):
            ck += [(20e-12 + k * period, 1), (20e-12 + k * period + period / 2, 0)]
        lines.append(_diff_src(c, c, c + "n", ctx.vhi, ctx.vlo, 0, ck, ramp))
        nodes = {m.clock: c, m.clock + "N": c + "n", "Q": f"{name}_q", "QN": f"{name}_qn"}
        if m.data:
            # divide by two: QN -> D, Q -> DN (by name)
            nodes.update({m.data: f"{name}_qn", m.data + "N": f"{name}_q"})
        for pin, bit in m.tied:
            p = f"{name}_{pin.lower()}"
            nodes[pin], nodes[pin + "N"] = p, p + "n"
            lines.append(_diff_src(p, p, p + "n", ctx.vhi, ctx.vlo, bit, [], ramp))
        lines.append(_inst(ctx, name, nodes) + _load(ctx, name, f"{name}_q", f"{name}_qn"))
        # the loop's OP is metastable (D = QN, DN = Q): start it from Q = 1
        lines.append(f".ic v({name}_q)={_f(ctx.vhi)} v({name}_qn)={_f(ctx.vlo)}\n")
        vecs += [f"v({name}_q)", f"v({name}_qn)"]
    t_stop = 20e-12 + TOGGLE_CYCLES / min(freqs)
    tmax = min(SEQ_TMAX, 1 / max(freqs) / 25)
    ctl = (f"save {' '.join(vecs)}\ntran 1p {_f(t_stop)} 0 {_f(tmax)}\n"
           f"wrdata toggle.txt {' '.join(vecs)}\n")
    _ngspice(ctx.run_dir, _deck(ctx, "".join(lines), ctl), f"toggle_{tag}")
    tr = _read_wrdata(ctx.run_dir / "toggle.txt")
    t = tr["time"]
    full = res["diff_high_v"] - res["diff_low_v"]
    out = []
    for n, f in enumerate(freqs):
        period = 1.0 / f
        t_end = 20e-12 + TOGGLE_CYCLES * period
        t0 = t_end - TOGGLE_CHECK_PERIODS * period
        v = tr[f"v(g{n}_q)"] - tr[f"v(g{n}_qn)"]
        sel = (t >= t0) & (t <= t_end)
        pp = float(np.max(v[sel]) - np.min(v[sel]))
        nx = len(_xings(t, v, t0, t_end))
        out.append(pp >= TOGGLE_FRACTION * full and nx == TOGGLE_CHECK_PERIODS)
    return out


def _toggle(ctx: Ctx, res: dict) -> None:
    stem = tcq_key(ctx.fn, modes(ctx.fn)[0].clock)
    tcq = np.nanmean([res.get(f"{stem}_rise_s", math.nan), res.get(f"{stem}_fall_s", math.nan)])
    if not (tcq > 0):
        ctx.warnings.append("no clock-to-Q delay: toggle rate not measured")
        res["toggle_max_hz"] = math.nan
        return
    # with the slow settling tails of MCML, 80 % of the swing ends near 1/(5 tcq)
    f_lo, f_hi = 1 / (10 * tcq), 1 / (2 * tcq)
    for run in range(SEARCH_RUNS):
        fs = list(np.geomspace(f_lo, f_hi, SEARCH_POINTS))
        ok = _toggle_run(ctx, res, fs, str(run))
        if not ok[0]:
            ctx.warnings.append(f"toggle: fails at {fs[0] / 1e9:.2f} GHz, the lowest tried")
            res["toggle_max_hz"] = math.nan
            return
        if ok[-1]:
            ctx.warnings.append(f"toggle: passes at {fs[-1] / 1e9:.2f} GHz, the highest tried "
                                "(lower bound)")
            res["toggle_max_hz"] = fs[-1]
            return
        last = max(i for i, o in enumerate(ok) if o)
        if not all(ok[:last + 1]):
            ctx.warnings.append("toggle: pass/fail not monotonic in frequency")
        f_lo, f_hi = fs[last], fs[last + 1]
    res["toggle_max_hz"] = f_lo
    how = ("count mode (S = 0, SCK = SI = 0: Q toggles on CK through the data mux)"
           if ctx.fn.kind == "cbit" else "divide-by-two (QN->D, Q->DN)")
    res["toggle_criterion"] = (f"{how}, x1 buffer load on Q: over the "
                               f"last {TOGGLE_CHECK_PERIODS} clock periods Q crosses once per "
                               f"period and its differential peak-to-peak reaches "
                               f"{TOGGLE_FRACTION * 100:g} % of the DC full swing")


# ----------------------------------------------------------------------------
# entry points
# ----------------------------------------------------------------------------

def _steps(spec: CellSpec, fn: LogicFunction) -> tuple[float, float]:
    """(transition window, NLDM window) in s.

    Transition window: 8 time constants of an output with one x1 input load
    per stage in the path.  NLDM window: the slowest input ramp, 5 time
    constants of the output with the largest load (plus ~6 fF of its own),
    and one more x1-loaded stage delay per inner stage."""
    r = spec.target_swing / (spec.tail_current * spec.tail_multiple)
    tau_fo = B._est_tau(spec, 0.0) / 4     # about one x1 input load
    # stages in the slowest path: every stage of a combinational cell; the
    # cbit's clock mux before its slave; the latch or the dff's slave alone
    ns = len(fn.stages) if fn.kind == "comb" else 2 if fn.kind == "cbit" else 1
    step = max(0.3e-9, 8 * tau_fo * ns)
    nstep = (_ramp(max(NLDM_SLEWS)) + 5 * r * (max(NLDM_LOADS) + 6e-15)
             + (ns - 1) * 2 * tau_fo)
    return step, max(nstep, 0.5e-9)


def run_logic_corner(spec: CellSpec, netlist_path, subckt: str, run_dir, corner: str) -> dict:
    """Characterize one corner of a logic cell in its own folder; results dict."""
    if corner not in CORNERS:
        raise TallyError("characterize", "corner",
                         f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    fn = functions().get(spec.function)
    if fn is None or spec.function == "buf":
        raise TallyError(spec.source or spec.name, "function",
                         f"{spec.function!r} is not a logic function (buffer: bench.run_corner)")
    c = CORNERS[corner]
    run_dir = Path(run_dir)
    _prepare(run_dir)
    pins = pin_order(spec.function)
    inner = tuple(n for st in fn.stages if st.out not in fn.outputs
                  for n in (st.out, comp(st.out)))
    info = B.write_dut(netlist_path, subckt, run_dir / "dut.spice", spec.tail_multiple, pins,
                       internal=inner)
    load_desc = _write_load(spec, run_dir / "load.spice")
    topo = _topology(info)
    geom = _stage_geometry(info, topo)
    step, nstep = _steps(spec, fn)
    ctx = Ctx(spec, fn, c, run_dir, geom, pins, c.vdd, c.vdd - spec.target_swing,
              fn.outputs[0], step, [], nstep)
    res: dict = {"corner": c.name, "vdd_v": c.vdd, "temp_c": c.temp, "function": fn.name,
                 "kind": fn.kind, "netlist": str(netlist_path), "subckt": subckt,
                 "input_slew_s": INPUT_SLEW, "load": load_desc, "errors": [],
                 "stages": len(topo["stages"])}
    if len(topo["stages"]) != len(fn.stages):
        ctx.warnings.append(f"found {len(topo['stages'])} tail node(s), the function has "
                            f"{len(fn.stages)} stage(s)")
    # every corner: static levels, pin caps and the Liberty tables (+ setup /
    # hold); the all-transition circuit and the toggle rate only at the
    # corners the datasheet states them for (tt, ss): ff feeds Liberty only
    full = corner in TRANSITION_CORNERS
    steps = [("static", lambda: _static(ctx, topo, res))]
    steps += [("transitions", lambda: _transitions(ctx, res))] if full else []
    steps += [("nldm", lambda: _nldm(ctx, res))]
    steps += [("constraints", lambda: _constraints(ctx, res))] if modes(fn) else []
    steps += [("toggle", lambda: _toggle(ctx, res))] if fn.kind in ("dff", "cbit") and full else []
    # wall seconds per bench, kept with the results: CI time is a budget
    res["runtime_s"] = {}
    for name, run in steps:
        t0 = time.perf_counter()
        run()
        res["runtime_s"][name] = round(time.perf_counter() - t0, 2)
    res["function_ok"] = not res["errors"] and (res["transitions"]["function_ok"] if full else True)
    res["warnings"] = ctx.warnings
    return res


def characterize_logic(spec: CellSpec, netlist_path, subckt: str, run_dir,
                       corners=("tt", "ss", "ff"), jobs: int | None = None) -> dict:
    """Run the logic benches at each corner (own folder run_dir/<corner>), in
    parallel (at most `jobs`, env TT_JOBS, default 2).  {corner: results}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return B.run_corners(
        lambda cn: run_logic_corner(spec, netlist_path, subckt, run_dir / cn, cn), corners, jobs)
