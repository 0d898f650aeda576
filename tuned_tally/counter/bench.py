"""ngspice bench of a whole column: count, wrap and shift out (tuned-tally
specification, sections 6 and 8.4).

The same bench runs the column's schematic (counter.cdl, converted by
characterize.bench.to_ngspice) and the kpex-extracted netlist of its layout:
the column's ports are connected BY NAME (characterize.bench.write_dut).  An
extracted column also exports the labelled nets between the bits (Q0 QN0 ..
Q<n-2> QN<n-2>, maybe DUMMY_Q DUMMY_QN) as ports; the bench reads them there,
or inside the column's subckt where they are internal nets (the schematic).

Bench, per corner (own folder, one ngspice run, one thread):

- supplies and bias: characterize.bench's (RFN: the cell's tail current into
  a diode copy of one x1 tail; RFP: the ideal replica), built for the
  counter bit's own cell spec and one steering stage of its CDL; the column
  draws from a source of its own (its supply current);
- the column's CK/CKN come through one schematic mcml_buf_x1 (from its cell
  spec) driven by an ideal differential source, so bit 0 sees an MCML edge
  as bits 1.. do (each is clocked by the previous bit's outputs); SCK, S and
  SI are ideal differential sources.  Every pair swings between VDD and
  VDD - target_swing of the bit's spec, ramps of bench.INPUT_SLEW (20-80 %);
- a sequence of events: ("S", b) / ("SI", b) set a level, ("CK", n) /
  ("SCK", n) give n clock pulses.  Every event takes whole clock periods
  (slots): a pulse rises at its slot's start and falls half way, a level
  changes at its slot's start (both clocks low since the previous slot's
  middle), but for a change of S to count mode, which comes a quarter
  period into an SCK pulse of its own slot (the column's protocol,
  counter.model).  The first slot is idle.

Read from the transient: every bit's (Q_i - QN_i) SAMPLE_BEFORE before the
end of every slot (the state after each pulse, each level change); every
bit's CK->Q at every toggle of a CK pulse given in count mode (S = 0), from
the crossing of the bit's own clock pair (bit 0: the column's CK/CKN at the
buffer's output; bit i > 0: QN<i-1>/Q<i-1>) to the crossing of its Q/QN;
every bit's SCK->Q at the SCK pulses of shift mode (S = 1); the mean of the
column's supply current.  Delays are between differential crossings
(section 6.1).  Units: SI.  The column's supply current and its VDD pin's
voltage are written to SUPPLY_FILE (wrdata) for counter.supply, which also
feeds the pin through a supply of its own (run_column's vdd_source).

`expected` is the column's reference model (counter.model.Column);
`count_shift_sequence` the standard sequence (clear, count through the
wrap, shift out, then CK in shift mode), which `check_column` runs at tt
and ss.  In this column a bit's CK is the previous bit's QN, so the bit's
own rule (S changes while CK = SCK = 0) cannot hold: after a clear to 0,
S falling with SCK low raises the clock of every bit above a 0 (measured
on the schematic: the state 0 became 10 at ss); S falling inside an SCK
pulse raises none.

The clock period follows a stated rule (column_period), a count of time,
never a wall-clock limit; ngspice's largest step is fixed (COLUMN_TMAX).
"""
from __future__ import annotations

import dataclasses
import math
import time
from pathlib import Path

import numpy as np

from ..characterize import bench as B
from ..characterize.bench import (CORNERS, INPUT_SLEW, _bias_section, _crossings, _f, _header,
                                  _ngspice, _prepare, _pwl_pair, _ramp, _read_wrdata,
                                  to_ngspice, write_dut)
from ..characterize.logic_bench import _stage_geometry, _topology
from ..errors import TallyError
from ..netlist import cell_cdl, pin_order
from ..spec.counter_spec import CounterSpec
from . import plan
from .cdl import cell_spec
from .model import Column

# ---- bench settings (stated in the column report) ---------------------------
# Clock period: `bits` ripple stages of the counter bit's CK->Q at ss (the
# datasheet's 0.50 ns, taken as 0.55 ns) must settle before the next pulse,
# three times over (the ripple, its settling to the sampled level, and the
# clock's own half period): 3 x bits x 0.55 ns, rounded up to 0.5 ns.
PERIOD_STAGE_S = 0.55e-9     # s, one bit's CK->Q at ss, with margin
PERIOD_FACTOR = 3
PERIOD_GRID_S = 0.5e-9
SAMPLE_BEFORE = 20e-12       # s, states are read this long before a slot ends
# s, largest ngspice time step: on the 4-bit schematic at tt every CK->Q
# came within 0.5 ps of a run at bench.TRAN_TMAX (10 ps), in half the time
COLUMN_TMAX = 2 * B.TRAN_TMAX
CLOCK_BUFFER = "mcml_buf_x1"  # drives the column's CK/CKN
FINAL_CK_PULSES = 3          # standard sequence: CK pulses in shift mode at the end
SOURCES = ("S", "SI", "CK", "SCK")  # the bench's inputs
EVENTS = SOURCES + ("IDLE",)       # IDLE: clock periods with no edge
COUNT_RATE_HZ = 500e6               # periodic hits an x1 column counts at ss (section 8.4)
RATE_SETTLE_PERIODS = 2             # idle periods per bit after the hits: the ripple settles
COUNT_LEVEL = 0              # S selects count at 0, shift at 1
# the column's supply: its VDD pin's node, the source whose current is the
# column's supply current, the default (ideal) line and the wrdata file of both
COLUMN_VDD = "vdd_col"
COLUMN_SENSE = "vcol"
IDEAL_COLUMN_SUPPLY = "Vcol vdd vdd_col 0\n"
SUPPLY_FILE = "supply.txt"


def column_period(bits: int) -> float:
    """The clock period of the column bench (s): PERIOD_FACTOR x bits x
    PERIOD_STAGE_S, rounded up to PERIOD_GRID_S."""
    raw = PERIOD_FACTOR * bits * PERIOD_STAGE_S
    return round(math.ceil(round(raw / PERIOD_GRID_S, 6)) * PERIOD_GRID_S, 15)


def internal_nets(bits: int) -> tuple:
    """Nets an extracted column may export as ports besides plan.COLUMN_PINS."""
    out = []
    for i in range(bits - 1):
        out += list(plan.q_net(i, bits))
    return tuple(out) + ("DUMMY_Q", "DUMMY_QN")


# ----------------------------------------------------------------------------
# events and the reference model
# ----------------------------------------------------------------------------

def _slots(events) -> list[tuple[str, int]]:
    """One (signal, value) per clock period: ("CK", n) -> n x ("CK", 1)."""
    out = []
    for k, ev in enumerate(events):
        try:
            sig, val = ev
            val = int(val)
        except (TypeError, ValueError):
            raise TallyError("column bench", f"events[{k}]", f"not (signal, int): {ev!r}") from None
        if sig not in EVENTS:
            raise TallyError("column bench", f"events[{k}]",
                             f"unknown signal {sig!r} (known: {', '.join(EVENTS)})")
        if sig == "IDLE":
            if val < 0:
                raise TallyError("column bench", f"events[{k}]", f"{val} idle periods")
            out += [(sig, 0)] * val
        elif sig in ("S", "SI"):
            if val not in (0, 1):
                raise TallyError("column bench", f"events[{k}]", f"{sig} level {val} is not 0 or 1")
            out.append((sig, val))
        else:
            if val < 0:
                raise TallyError("column bench", f"events[{k}]", f"{val} pulses")
            out += [(sig, 1)] * val
    return out


def expected(bits: int, events, swapped: bool = False) -> list:
    """The column's state (sum of Q_i << i) after every slot of `events` (one
    per level change, one per clock pulse), as the bench samples them; None
    while the model cannot know it (the column starts anywhere; the
    sequence must clear it).  The reference model is counter.model.Column,
    fed the slots as the bench drives them: a change of S to count mode
    comes inside an SCK pulse (_edges), every other change with both clocks
    low.  swapped=True: a column whose bits have S and SN exchanged."""
    col = Column(bits, swapped=swapped)
    out = []
    for sig, val in _slots(events):
        if sig == "S":
            if col.sig["S"] is not None and val != col.sig["S"] and val == COUNT_LEVEL:
                col.set("SCK", 1)
                col.set("S", val)
                col.set("SCK", 0)
            else:
                col.set("S", val)
        elif sig == "SI":
            col.set("SI", val)
        elif sig != "IDLE":
            col.pulse(sig)
        out.append(col.word())
    return out


def count_pulses(bits: int) -> int:
    """CK pulses of the standard sequence: from 0, every value 1 .. 2**bits - 1,
    the wrap to 0 and 3 more (the count ends at 3)."""
    return 2 ** bits + 3


def count_shift_sequence(bits: int) -> list[tuple[str, int]]:
    """The standard sequence.

    Clear: S = 1, SI = 0 and `bits` SCK pulses (zeros shifted in), then S = 0
    -- inside one more SCK pulse, the column's protocol (counter.model) --
    and `bits` SCK pulses, which a good column ignores and a column with S
    and SN exchanged in its bits takes as shifts (so it is cleared too).
    Count: 2**bits + 3 CK pulses (every value, the wrap, 3 more).  Shift
    out: S = 1 (SCK low) and `bits` SCK pulses: the count, 3, leaves at Q
    most significant bit first and zeros come in.  Then FINAL_CK_PULSES CK
    pulses in shift mode, which a good column ignores and a column with S
    and SN exchanged counts."""
    return ([("S", 1), ("SI", 0), ("SCK", bits), ("S", 0), ("SCK", bits),
             ("CK", count_pulses(bits)),
             ("S", 1), ("SCK", bits),
             ("CK", FINAL_CK_PULSES)])


def phase_behaviour(bits: int, events, states: list, k: int) -> str:
    """What the column did over events[k] (a run of pulses): "counts" (each
    pulse adds one, modulo 2**bits), "holds" (no pulse changed it) or
    "other"; read from the sample before the run and one after each pulse."""
    first = _slot_index(events, k)
    n = int(events[k][1])
    seq = states[first - 1:first + n]
    if len(seq) < 2:
        raise TallyError("column bench", f"events[{k}]", "no pulses to judge")
    if all(b == a for a, b in zip(seq, seq[1:])):
        return "holds"
    if all(b == (a + 1) % 2 ** bits for a, b in zip(seq, seq[1:])):
        return "counts"
    return "other"


def _slot_index(events, k: int) -> int:
    """Index of the first slot of events[k]."""
    return len(_slots(events[:k]))


def shift_out_slots(bits: int, events) -> list[int]:
    """Slots whose samples hold, at Q, each bit of the count as it leaves:
    the slot before the last run of `bits` SCK pulses, then its first bits-1
    pulses."""
    runs = [k for k, (sig, val) in enumerate(events) if sig == "SCK" and val == bits]
    first = _slot_index(events, runs[-1]) if runs else 0
    if first == 0:
        raise TallyError("column bench", "events", f"no run of {bits} SCK pulses to shift out")
    return [first - 1 + j for j in range(bits)]


# ----------------------------------------------------------------------------
# the deck
# ----------------------------------------------------------------------------

def _bit_geometry(bit_spec, run_dir: Path) -> dict:
    """Finger geometry of one steering stage of the bit's own CDL (the bias
    copies of characterize.bench._bias_section follow it)."""
    path = run_dir / "bit.cdl"
    path.write_text(cell_cdl(bit_spec))
    info = write_dut(path, bit_spec.name, run_dir / "bit_dut.spice", bit_spec.tail_multiple,
                     pin_order(bit_spec.function))
    return _stage_geometry(info, _topology(info))


def _edges(slots, t0: float, period: float, init: dict) -> dict:
    """{signal: [(ramp start, new bit)]} of the slots (slot k starts at
    t0 + k * period)."""
    edges: dict = {s: [] for s in SOURCES}
    s_level = init["S"]
    for k, (sig, val) in enumerate(slots):
        t = t0 + k * period
        if sig == "IDLE":
            pass
        elif sig in ("CK", "SCK"):
            edges[sig] += [(t, 1), (t + period / 2, 0)]
        elif sig == "S" and val != s_level and val == COUNT_LEVEL:
            # to count mode inside an SCK pulse (counter.model: S falling while
            # SCK is high raises no bit's clock)
            edges["SCK"] += [(t, 1), (t + period / 2, 0)]
            edges[sig].append((t + period / 4, val))
        else:
            edges[sig].append((t, val))
        if sig == "S":
            s_level = val
    return edges


def _source(name: str, pos: str, neg: str, vhi: float, vlo: float, init: int,
            edges: list, ramp: float) -> str:
    """A differential source starting at `init` (bench._pwl_pair starts at 0:
    a pair starting at 1 is the same source with its nodes exchanged)."""
    if init:
        return _pwl_pair(name, neg, pos, vhi, vlo, [(t, 1 - b) for t, b in edges], ramp)
    return _pwl_pair(name, pos, neg, vhi, vlo, edges, ramp)


def _stats(values: list[float]) -> dict:
    v = [x for x in values if math.isfinite(x)]
    if not v:
        return {"n": 0, "mean_s": math.nan, "min_s": math.nan, "max_s": math.nan}
    return {"n": len(v), "mean_s": float(np.mean(v)), "min_s": float(min(v)),
            "max_s": float(max(v))}


def _delays(t, clk, q, t0: float, t1: float) -> list[tuple[float, str]]:
    """[(delay, "rise"/"fall")]: each rising crossing of the clock pair in
    [t0, t1) to the next crossing of the Q pair before the window's end."""
    sel = np.nonzero((t >= t0) & (t < t1))[0]
    if len(sel) < 2:
        return []
    i0, i1 = max(sel[0] - 1, 0), sel[-1] + 2
    tt = t[i0:i1]
    out = []
    up = [x for x in _crossings(tt, clk[i0:i1], 0.0, +1) if t0 <= x < t1]
    qx = sorted([(x, "rise") for x in _crossings(tt, q[i0:i1], 0.0, +1)]
                + [(x, "fall") for x in _crossings(tt, q[i0:i1], 0.0, -1)])
    for k, tc in enumerate(up):
        t_end = up[k + 1] if k + 1 < len(up) else t1
        nxt = [(x, kind) for x, kind in qx if tc <= x < t_end]
        if nxt:
            out.append((nxt[0][0] - tc, nxt[0][1]))
    return out


def slot_timing(slots: list, period: float) -> tuple:
    """(t0, t_stop, initial levels, edges per source, sample times) of a run of
    `slots`: the first period idle, one period a slot, each slot's state read
    SAMPLE_BEFORE its end.  Both counters' benches time their stimulus here."""
    t0 = period
    t_stop = t0 + len(slots) * period
    init = {"CK": 0, "SCK": 0}
    for sig in ("S", "SI"):
        init[sig] = next((v for s, v in slots if s == sig), 0)
    edges = _edges(slots, t0, period, init)
    t_samples = [t0 + (k + 1) * period - SAMPLE_BEFORE for k in range(len(slots))]
    return t0, t_stop, init, edges, t_samples


def tran_control(save: list, t_stop: str, tmax: str, writes: list) -> str:
    """The deck's .control block: save `save`, one transient to t_stop with
    the largest step tmax, each (file, vectors) of `writes` by wrdata."""
    lines = ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"save {' '.join(save)}", f"tran 1p {t_stop} 0 {tmax}"]
    lines += [f"wrdata {f} {' '.join(v)}" for f, v in writes]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def run_column(spec: CounterSpec, netlist_path, subckt: str, run_dir, corner: str,
               events, period: float, vdd_source: str | None = None) -> dict:
    """Simulate `events` on the column at one corner (tt or ss) in its own
    folder.  The column's CK/CKN come through one schematic mcml_buf_x1 (its
    cell spec's CDL), so bit 0 is clocked by an MCML edge as the other bits
    are; SCK, S and SI are ideal differential sources.  Returns the sampled
    states (one per slot), the per-sample differential levels, every
    count-mode CK->Q and shift-mode SCK->Q per bit, the supply current.

    The column's VDD pin is node COLUMN_VDD, fed by the source COLUMN_SENSE
    (`Vcol vdd vdd_col 0`: from the bench's ideal supply, `vdd`).
    `vdd_source` is netlist text replacing that line: it must drive
    COLUMN_VDD and keep a voltage source named COLUMN_SENSE in series with
    the column's pin, whose current is the column's supply current (e.g. a
    noise waveform as that source's value, or a package between `vdd` and
    the sense).  Every run writes time, that current and the pin's voltage
    with wrdata to SUPPLY_FILE in run_dir ("supply_file" in the results)."""
    if corner not in CORNERS:
        raise TallyError("column bench", "corner",
                         f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    c = CORNERS[corner]
    run_dir = Path(run_dir)
    _prepare(run_dir)
    n = spec.bits
    slots = _slots(events)
    bit_spec = cell_spec(spec, spec.bit_cell)
    buf_spec = dataclasses.replace(cell_spec(spec, CLOCK_BUFFER), name="tt_ckbuf")

    # the column wrapped by port name (its antenna diodes become diodes.lib's
    # subcircuits in to_ngspice)
    info = write_dut(netlist_path, subckt, run_dir / "dut.spice",
                     bit_spec.tail_multiple, plan.COLUMN_PINS, internal=internal_nets(n))
    antennas = any(m in (run_dir / "dut.spice").read_text().lower()
                   for m in B.ANTENNA_MODELS)
    ports = {p.upper(): p for p in info["ports"]}
    geom = _bit_geometry(bit_spec, run_dir)
    (run_dir / "ckbuf.spice").write_text(
        f"* clock buffer: schematic {CLOCK_BUFFER} ({buf_spec.source})\n"
        + to_ngspice(cell_cdl(buf_spec)))

    def node(net: str) -> str:
        """ngspice name of a column net: a top pin, a port of the wrapper's
        instance (extracted) or a net inside the column's subckt (schematic)."""
        if net in plan.COLUMN_PINS:
            return net.lower()
        if net.upper() in ports:
            return f"xdut.int_{ports[net.upper()].lower()}"
        return f"xdut.x1.{net.lower()}"

    qs = [tuple(node(x) for x in plan.q_net(i, n)) for i in range(n)]
    clocks = [("ck", "ckn")] + [(qs[i - 1][1], qs[i - 1][0]) for i in range(1, n)]

    vhi, vlo = c.vdd, c.vdd - bit_spec.target_swing
    ramp = _ramp(INPUT_SLEW)
    t0, t_stop, init, edges, t_samples = slot_timing(slots, period)
    nodes = {"CK": ("ck_in", "ckn_in"), "SCK": ("sck", "sckn"), "S": ("s", "sn"),
             "SI": ("si", "sin")}
    src = "".join(_source(sig.lower(), *nodes[sig], vhi, vlo, init[sig], edges[sig], ramp)
                  for sig in SOURCES)
    vecs = ["v(ck)", "v(ckn)", "v(sck)", "v(sckn)"] + [f"v({x})" for pair in qs for x in pair]
    deck = (_header(c, "dut.spice") + ".include ckbuf.spice\n"
            + (".include diodes.lib\n" if antennas else "")
            + _bias_section(bit_spec, c, geom)
            + "* ---- the column: own supply source (its current) ----------------------\n"
            + (IDEAL_COLUMN_SUPPLY if vdd_source is None else vdd_source.rstrip("\n") + "\n")
            + "* ---- inputs: CK through one schematic buffer, the rest ideal ----------\n"
            + src
            + "Xckbuf ck_in ckn_in ck ckn rfn rfp vdd 0 tt_ckbuf\n"
            + "Xdut ck ckn sck sckn s sn si sin q qn rfn rfp vdd_col 0 tt_dut\n"
            + tran_control([*vecs, "i(vcol)", f"v({COLUMN_VDD})"], _f(t_stop), _f(COLUMN_TMAX),
                           [("column.txt", [*vecs, "i(vcol)"]),
                            (SUPPLY_FILE, [f"i({COLUMN_SENSE})", f"v({COLUMN_VDD})"])]))
    w0 = time.perf_counter()
    _ngspice(run_dir, deck, "column")
    wall = time.perf_counter() - w0
    tr = _read_wrdata(run_dir / "column.txt")
    t = tr["time"]

    def diff(pos: str, neg: str) -> np.ndarray:
        return tr[f"v({pos})"] - tr[f"v({neg})"]

    qd = [diff(*qs[i]) for i in range(n)]
    ckd = [diff(*clocks[i]) for i in range(n)]
    sckd = diff("sck", "sckn")

    # states: every bit SAMPLE_BEFORE the end of every slot
    levels = [[float(np.interp(ts, t, qd[i])) for i in range(n)] for ts in t_samples]
    states = [sum((1 << i) for i, v in enumerate(lv) if v > 0) for lv in levels]

    # delays: count-mode CK pulses (S = 0 when given) and shift-mode SCK pulses
    s_level = init["S"]
    ck_q: list[dict] = []
    sck_q: list[dict] = []
    for k, (sig, val) in enumerate(slots):
        if sig == "S":
            s_level = val
            continue
        if sig in ("SI", "IDLE"):
            continue
        a, b = t0 + k * period, t0 + (k + 1) * period
        if sig == "CK" and s_level == COUNT_LEVEL:
            for i in range(n):
                for d, kind in _delays(t, ckd[i], qd[i], a, b):
                    ck_q.append({"bit": i, "slot": k, "kind": kind, "delay_s": d})
        elif sig == "SCK" and s_level != COUNT_LEVEL:
            for i in range(n):
                for d, kind in _delays(t, sckd, qd[i], a, b):
                    sck_q.append({"bit": i, "slot": k, "kind": kind, "delay_s": d})

    sel = t >= t0
    ivdd = tr["i(vcol)"]
    current = abs(float(np.trapezoid(ivdd[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    return {
        "corner": c.name, "vdd_v": c.vdd, "temp_c": c.temp,
        "netlist": str(netlist_path), "subckt": subckt, "bits": n,
        "period_s": period, "t_start_s": t0, "t_stop_s": t_stop,
        "input_slew_s": INPUT_SLEW, "tmax_s": COLUMN_TMAX,
        "clock_buffer": f"schematic {CLOCK_BUFFER} from {buf_spec.source}",
        "internal_ports": sorted(p for p in ports if p not in plan.COLUMN_PINS),
        "slots": [list(s) for s in slots],
        "t_samples_s": t_samples,
        "levels_v": levels,
        "states": states,
        "ck_q": ck_q,
        "sck_q": sck_q,
        "ck_q_bits": _per_bit(ck_q, n),
        "sck_q_bits": _per_bit(sck_q, n),
        "supply_current_a": current,
        "time_points": int(len(t)),
        "runtime_s": round(wall, 2),
        "supply_file": str(run_dir / SUPPLY_FILE),
    }


def _per_bit(records: list[dict], n: int) -> list[dict]:
    """Per bit: rise / fall stats and the bit's mean (the mean of its rise
    and fall means, so a bit that toggled an odd number of times is not
    weighted towards one edge)."""
    out = []
    for i in range(n):
        st = {kind: _stats([r["delay_s"] for r in records if r["bit"] == i and r["kind"] == kind])
              for kind in ("rise", "fall")}
        means = [st[k]["mean_s"] for k in ("rise", "fall") if st[k]["n"]]
        st["mean_s"] = float(np.mean(means)) if means else math.nan
        out.append(st)
    return out


# ----------------------------------------------------------------------------
# the check of a column
# ----------------------------------------------------------------------------

def check_column(spec: CounterSpec, netlist_path, subckt: str, run_dir,
                 corners=("tt", "ss"), jobs: int | None = None) -> dict:
    """The standard sequence at each corner (own folder run_dir/<corner>;
    corners in parallel, at most `jobs`, env TT_JOBS).  {corner: results}:
    run_column's and "expected", "counts_ok" (every state the model knows
    equals the sampled one, and it knows every state from the count on),
    "min_level_v" (the smallest |Q_i - QN_i| of those samples), "stream"
    (Q before each shift-out pulse) and "stream_ok", "spread_s" (max - min
    over the bits of their mean CK->Q) against "spread_bound_s"
    (spec.spread_bound_s(corner)) and "spread_ok"."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    n = spec.bits
    events = count_shift_sequence(n)
    period = column_period(n)
    ref = expected(n, events)
    out_slots = shift_out_slots(n, events)
    # the model must know every state from the count on
    count_event = events.index(("CK", count_pulses(n)))
    count_from = _slot_index(events, count_event)
    value = ref[out_slots[0]]
    stream_ref = [(value >> (n - 1 - j)) & 1 for j in range(n)]

    def one(cn: str) -> dict:
        res = run_column(spec, netlist_path, subckt, run_dir / cn, cn, events, period)
        states = res["states"]
        res["events"] = [list(e) for e in events]
        res["expected"] = ref
        res["counts_ok"] = (len(states) == len(ref)
                            and all(e is None or e == s for s, e in zip(states, ref))
                            and all(e is not None for e in ref[count_from:]))
        # the smallest |Q_i - QN_i| the model's known states were read from
        res["min_level_v"] = float(min(abs(v) for lv in res["levels_v"][count_from:] for v in lv))
        # what each run of CK pulses did: counting with S = 0, holding with S = 1
        res["count_phase"] = phase_behaviour(n, events, states, count_event)
        res["final_phase"] = phase_behaviour(n, events, states, len(events) - 1)
        res["stream"] = [(states[k] >> (n - 1)) & 1 for k in out_slots]
        res["stream_expected"] = stream_ref
        res["stream_ok"] = res["stream"] == stream_ref
        means = [b["mean_s"] for b in res["ck_q_bits"]]
        res["spread_s"] = (float(max(means) - min(means))
                           if all(math.isfinite(m) for m in means) else math.nan)
        res["spread_bound_s"] = spec.spread_bound_s(cn)
        bound = res["spread_bound_s"]
        res["spread_ok"] = bool(bound is not None and math.isfinite(res["spread_s"])
                                and res["spread_s"] <= bound)
        return res

    return B.run_corners(one, list(corners), jobs)


def rate_sequence(bits: int) -> list[tuple[str, int]]:
    """The count-rate sequence: clear as the standard sequence does, then
    2**bits + 3 hits back to back, idle periods for the ripple to settle, and
    the count shifted out (it must be 3: no hit lost, the wrap taken)."""
    return ([("S", 1), ("SI", 0), ("SCK", bits), ("S", 0),
             ("CK", count_pulses(bits)), ("IDLE", RATE_SETTLE_PERIODS * bits),
             ("S", 1), ("SCK", bits)])


def check_rate(spec: CounterSpec, netlist_path, subckt: str, run_dir, corner: str = "ss",
               rate_hz: float = COUNT_RATE_HZ) -> dict:
    """Periodic hits at `rate_hz` on the column at one corner (section 8.4):
    the count read out after them against the hits given.  Only the states
    the hits leave settled are read: the cleared column before them and the
    shifted-out count after the idle periods."""
    n = spec.bits
    events = rate_sequence(n)
    res = run_column(spec, netlist_path, subckt, Path(run_dir) / f"rate_{corner}", corner,
                     events, 1.0 / rate_hz)
    ref = expected(n, events)
    out_slots = shift_out_slots(n, events)
    value = ref[out_slots[0]]
    want = [(value >> (n - 1 - j)) & 1 for j in range(n)]
    got = [(res["states"][k] >> (n - 1)) & 1 for k in out_slots]
    cleared = _slot_index(events, events.index(("S", 0))) - 1
    return {"corner": corner, "rate_hz": rate_hz, "hits": count_pulses(n),
            "cleared": res["states"][cleared] == ref[cleared] == 0,
            "stream": got, "stream_expected": want,
            "ok": got == want and res["states"][cleared] == 0,
            "ck_q_bits": res["ck_q_bits"], "runtime_s": res["runtime_s"]}


def _ps(x) -> str:
    return "-" if x is None or not math.isfinite(x) else f"{x * 1e12:.0f}"


def report_lines(results: dict) -> list[str]:
    """Markdown lines of the column report: one table per corner."""
    L: list[str] = []
    for cn, r in results.items():
        bound = r.get("spread_bound_s")
        L += [f"### {cn} ({r['vdd_v']:g} V, {r['temp_c']:g} C)", "",
              f"Clock period {r['period_s'] * 1e9:g} ns ({PERIOD_FACTOR} x {r['bits']} bits x "
              f"{PERIOD_STAGE_S * 1e9:g} ns, rounded up to {PERIOD_GRID_S * 1e9:g} ns); "
              f"CK through one {CLOCK_BUFFER}; delays between differential crossings.", "",
              "| bit | CK->Q rise mean / min / max (ps) | CK->Q fall mean / min / max (ps) "
              "| mean (ps) | SCK->Q mean (ps) |",
              "|---|---|---|---|---|"]
        for i, b in enumerate(r["ck_q_bits"]):
            sb = r["sck_q_bits"][i]
            L.append(f"| {i} | {_ps(b['rise']['mean_s'])} / {_ps(b['rise']['min_s'])} / "
                     f"{_ps(b['rise']['max_s'])} | {_ps(b['fall']['mean_s'])} / "
                     f"{_ps(b['fall']['min_s'])} / {_ps(b['fall']['max_s'])} | "
                     f"{_ps(b['mean_s'])} | {_ps(sb['mean_s'])} |")
        verdict = ("within" if r.get("spread_ok") else "over") if bound is not None else "no bound"
        L += ["",
              f"- spread of the per-bit mean CK->Q: {_ps(r.get('spread_s'))} ps "
              f"(bound {_ps(bound)} ps: {verdict})",
              f"- supply current (mean): {r['supply_current_a'] * 1e6:.1f} uA",
              f"- smallest sampled |Q - QN| from the count on: "
              f"{r.get('min_level_v', math.nan) * 1e3:.0f} mV",
              f"- every count value reached, wrapped, states as the model: "
              f"{'yes' if r.get('counts_ok') else 'NO'}",
              f"- shifted out at Q (MSB first): {''.join(map(str, r.get('stream', [])))} "
              f"(count {''.join(map(str, r.get('stream_expected', [])))}: "
              f"{'equal' if r.get('stream_ok') else 'DIFFERENT'})",
              ""]
    return L
