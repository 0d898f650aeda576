"""A count/shift ripple counter of the kit's own standard cells, beside the
MCML column (tuned-tally specification, section 9.1).

The counter has the column's function and protocol (counter.plan,
counter.model), built from sg13g2_stdcell cells used BY REFERENCE: the
netlist holds only X cards naming the kit's subckts, and a deck reaches
their definitions through kit_include(), the kit's stdcell SPICE view under
$PDK_ROOT at run time.  Nothing of the kit's text is copied.

Bit i is one sg13g2_mux2_1 (the bit's clock: A0 = its count clock, A1 = SCK,
S = S; X = the flop's CLK) and one sg13g2_sdfrbp_1 (D = its own Q_N, so it
toggles; SCD = the previous bit's Q, SI for bit 0; SCE = S; RESET_B tied to
VDD).  Bit 0 counts CK; bit i > 0 counts bit i-1's falling edge (its count
clock is bit i-1's Q_N).  With S = 1 every bit shifts on SCK, so the count
leaves at the last bit's Q, most significant bit first.  A dummy bit on top
(the same two cells, connected as a next bit, its outputs driving nothing)
loads the last bit's Q / Q_N as every other bit is loaded, as the MCML
column's dummy bit does (section 8.2); it toggles too, and its current is
part of the counter's supply current.

Mode changes follow the column's protocol (counter.model): to shift while
SCK is low, to count inside an SCK pulse (a bit's mux output then keeps 1
or falls; it never rises).

run_kit_counter drives the counter with counter.bench's event sequences on
the same slot timing (counter.bench._slots, ._edges), single-ended CMOS
levels 0 / VDD with bench.INPUT_SLEW ramps (20-80 %), and reads every bit's
Q (above VDD / 2) counter.bench.SAMPLE_BEFORE before the end of every slot.
The counter draws from its own 0 V source (Vkit), so its supply current is
its own: the inputs' sources are ideal.  Units: SI.
"""
from __future__ import annotations

import math
import os
import time
from pathlib import Path

import numpy as np

from ..characterize.bench import (CORNERS, INPUT_SLEW, _header, _ngspice, _prepare, _ramp,
                                  _read_wrdata)
from ..errors import TallyError
from .bench import COLUMN_TMAX, SOURCES, _slots, slot_timing, tran_control

# the kit's stdcell SPICE view, under $PDK_ROOT/ihp-sg13g2
KIT_STDCELL_SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FLOP = "sg13g2_sdfrbp_1"
MUX = "sg13g2_mux2_1"
# port order of each kit subckt in the SPICE view (it differs from the CDL's);
# kit_ports() reads them from the kit, run_kit_counter checks them
FLOP_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "VDD", "VSS")
MUX_PORTS = ("X", "A0", "A1", "S", "VDD", "VSS")
KIT_CELLS = {FLOP: FLOP_PORTS, MUX: MUX_PORTS}
INPUTS = ("CK", "SCK", "S", "SI")
SUPPLY_NODE = "vdd_pwr"      # the node a vdd_source drives (against ground 0)
METER = "vkit"               # the counter's own 0 V source: vdd_pwr -> its VDD
COUNTER_VDD = "vdd_kit"      # the counter's VDD node, after the meter
DATA_FILE = "kit_counter.txt"


def subckt_name(bits: int) -> str:
    return f"kit_counter{bits}"


def ports(bits: int) -> tuple[str, ...]:
    """The counter's ports: inputs, every bit's Q, the last bit's QN, supplies."""
    return INPUTS + tuple(f"Q{i}" for i in range(bits)) + (f"QN{bits - 1}", "VDD", "VSS")


def _check_bits(bits) -> int:
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise TallyError("kit counter", "bits", f"{bits!r} is not a whole number of bits >= 1")
    return bits


def kit_counter_spice(bits: int) -> str:
    """The counter's subckt: X cards of the kit's cells by subckt name only."""
    n = _check_bits(bits)
    name = subckt_name(n)
    lines = [f"* {name}: {n}-bit count/shift ripple counter of sg13g2_stdcell cells",
             f"* (bit: {MUX} clock select, {FLOP} toggle / scan flop; a dummy bit loads",
             "* the last bit); the kit's subckts come from its stdcell SPICE view, included",
             "* by the deck (tuned_tally.counter.kit.kit_include)",
             f".subckt {name} {' '.join(ports(n))}"]
    for i in range(n + 1):
        last = i == n
        tag = "DUMMY" if last else str(i)
        if i == 0:
            count_clock, scan_in = "CK", "SI"
        else:
            count_clock, scan_in = f"QN{i - 1}", f"Q{i - 1}"
        q, qn = ("DUMMY_Q", "DUMMY_QN") if last else (f"Q{i}", f"QN{i}")
        clk = f"CLK{tag}"
        mux = {"X": clk, "A0": count_clock, "A1": "SCK", "S": "S", "VDD": "VDD", "VSS": "VSS"}
        flop = {"Q": q, "Q_N": qn, "CLK": clk, "D": qn, "RESET_B": "VDD", "SCD": scan_in,
                "SCE": "S", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"XM{tag} {' '.join(mux[p] for p in MUX_PORTS)} {MUX}")
        lines.append(f"XF{tag} {' '.join(flop[p] for p in FLOP_PORTS)} {FLOP}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def kit_spice_path() -> Path:
    """$PDK_ROOT/ihp-sg13g2/<KIT_STDCELL_SPICE>; TallyError when PDK_ROOT is
    unset or the file is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TallyError("environment", "PDK_ROOT",
                         "not set; point it at the folder holding ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / KIT_STDCELL_SPICE
    if not path.is_file():
        raise TallyError("environment", "PDK_ROOT", f"{path} does not exist")
    return path


def kit_include() -> str:
    """The deck line including the kit's stdcell SPICE view (beside
    `.lib cornerMOSlv.lib mos_<corner>`, which holds its device models)."""
    path = str(kit_spice_path())
    return f'.include "{path}"\n' if any(ch.isspace() for ch in path) else f".include {path}\n"


def kit_ports() -> dict[str, tuple[str, ...]]:
    """{cell: ports} of the counter's kit cells, read from the kit's SPICE view."""
    path = kit_spice_path()
    found: dict[str, tuple[str, ...]] = {}
    for line in path.read_text().splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] in KIT_CELLS:
            found[tok[1]] = tuple(t for t in tok[2:] if "=" not in t)
    return found


def check_kit_ports() -> None:
    """TallyError unless the kit's SPICE view has both cells with the port
    order the counter's X cards are written in."""
    found = kit_ports()
    for cell, want in KIT_CELLS.items():
        if found.get(cell) != want:
            raise TallyError(str(kit_spice_path()), cell,
                             f"ports {found.get(cell)} in the kit, the counter expects {want}")


def ideal_supply(vdd: float) -> str:
    """The default supply: an ideal source at the corner's VDD on SUPPLY_NODE."""
    return f"Vsupply {SUPPLY_NODE} 0 {_t(vdd)}\n"


def _t(v: float) -> str:
    return f"{v:.9g}"


def _pwl(name: str, node: str, vdd: float, init: int, edges: list, ramp: float) -> str:
    """Single-ended PWL source 0 / vdd from `init`; edges = [(ramp start, new bit)]."""
    pts = [(0.0, init * vdd)]
    state = init
    for t, new in edges:
        if new == state:
            continue
        pts += [(t, state * vdd), (t + ramp, new * vdd)]
        state = new
    return f"V{name} {node} 0 PWL({' '.join(f'{_t(t)} {_t(v)}' for t, v in pts)})\n"


def run_kit_counter(bits: int, run_dir, corner: str, events, period: float,
                    vdd_source: str | None = None) -> dict:
    """Simulate `events` (counter.bench's event list) on the kit counter at one
    corner, in its own folder run_dir (one ngspice run, one thread).

    vdd_source: the counter's supply, SPICE cards driving node SUPPLY_NODE
    against ground 0 (a trnoise source, a bond wire and decap ...); default
    ideal_supply(corner VDD).  Its names must not clash with the bench's
    (V<input>, Vkit, Xkit, nodes ck sck s si q<i> qn<n-1> vdd_kit).  The
    counter draws through Vkit (0 V, SUPPLY_NODE -> vdd_kit), so i(vkit)
    is the counter's own current whatever the supply network.

    Returns "states" (sum of Q_i << i, Q_i = 1 above VDD / 2, sampled
    SAMPLE_BEFORE before the end of every slot), "period_s", "corner",
    "data" (the wrdata file: time, v(ck) v(sck) v(s) v(si), every v(q<i>),
    v(qn<n-1>), v(vdd_kit), i(vkit); names in "vectors"), the mean supply
    current over the driven slots and the run's figures."""
    n = _check_bits(bits)
    if corner not in CORNERS:
        raise TallyError("kit counter", "corner",
                         f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise TallyError("kit counter", "period", f"{period!r} is not a positive time")
    c = CORNERS[corner]
    run_dir = Path(run_dir)
    _prepare(run_dir)
    check_kit_ports()
    slots = _slots(events)
    name = subckt_name(n)
    (run_dir / f"{name}.spice").write_text(kit_counter_spice(n))

    ramp = _ramp(INPUT_SLEW)
    if ramp >= period / 4:
        raise TallyError("kit counter", "period",
                         f"{period:g} s leaves no room for {ramp:g} s input ramps")
    t0, t_stop, init, edges, t_samples = slot_timing(slots, period)
    src = "".join(_pwl(sig.lower(), sig.lower(), c.vdd, init[sig], edges[sig], ramp)
                  for sig in SOURCES)
    qs = [f"q{i}" for i in range(n)]
    top = [p.lower() for p in ports(n)[:-2]] + [COUNTER_VDD, "0"]
    vecs = ([f"v({s.lower()})" for s in INPUTS] + [f"v({q})" for q in qs]
            + [f"v(qn{n - 1})", f"v({COUNTER_VDD})", f"i({METER})"])
    supply = vdd_source if vdd_source is not None else ideal_supply(c.vdd)
    if not supply.endswith("\n"):
        supply += "\n"
    deck = (_header(c, f"{name}.spice") + kit_include()
            + "* ---- the counter's supply, through its own meter -------------------------\n"
            + supply
            + f"{METER} {SUPPLY_NODE} {COUNTER_VDD} 0\n"
            + "* ---- inputs: ideal CMOS sources ------------------------------------------\n"
            + src
            + f"Xkit {' '.join(top)} {name}\n"
            + tran_control(vecs, _t(t_stop), _t(COLUMN_TMAX), [(DATA_FILE, vecs)]))
    w0 = time.perf_counter()
    _ngspice(run_dir, deck, "kit_counter")
    wall = time.perf_counter() - w0
    tr = _read_wrdata(run_dir / DATA_FILE)
    t = tr["time"]

    half = c.vdd / 2
    levels = [[float(np.interp(ts, t, tr[f"v({q})"])) for q in qs] for ts in t_samples]
    states = [sum(1 << i for i, v in enumerate(lv) if v > half) for lv in levels]

    sel = t >= t0
    i_kit = tr[f"i({METER})"]
    current = float(np.trapezoid(i_kit[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return {
        "corner": c.name, "vdd_v": c.vdd, "temp_c": c.temp, "bits": n, "subckt": name,
        "period_s": period, "t_start_s": t0, "t_stop_s": t_stop,
        "input_slew_s": INPUT_SLEW, "tmax_s": COLUMN_TMAX,
        "supply": "ideal" if vdd_source is None else "given",
        "slots": [list(s) for s in slots],
        "t_samples_s": t_samples,
        "levels_v": levels,
        "states": states,
        "supply_current_a": current,
        "data": str(run_dir / DATA_FILE),
        "vectors": ["time"] + vecs,
        "time_points": int(len(t)),
        "runtime_s": round(wall, 2),
    }
