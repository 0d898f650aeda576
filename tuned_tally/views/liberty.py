"""Liberty (NLDM) views of one MCML cell, one file per corner.

The characterisation results enter through liberty_data_from_results(), the
one place that knows the results dict's shape; map a different shape there.
Units in the file: ns, pF, V, nW (the dict holds seconds, farads, amperes).

Everything per cell comes from the function registry
(tuned_tally.netlist.logic.functions()): pins, output functions, the
latch / ff group, and the set of timing arcs with their senses.  Every
signal is differential: XN is the complement of X.  Output functions use the
true pins only (Z = A & B, ZN = !(A & B)); sequential cells name both pins
of a pair in their ff / latch group (see liberty_text); the complement
input pins carry timing arcs with the opposite sense and the same tables
(an edge on XN is the same event as the opposite edge on X), and an arc to
a complement output ZN / QN carries the tables of the arc to Z / Q with rise
and fall exchanged (ZN rises when Z falls).

The counter bit (cbit) is an ff clocked on "(S & SCK) | (!S & CK)" with
next state "(S & SI) | (!S & IQN)" (each pin of a pair named), its CK arcs
`when` S = 0 and its SCK arcs `when` S = 1, and per-pin checks: SI against
SCK, S against SCK and CK (S's setup at least 0: its protocol).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import TallyError
from ..spec import CellSpec

# Corner name -> (supply V, temperature C). The kit's own Liberty pairs tt
# with 25 C; this project characterises tt at 27 C.
CORNERS = {
    "tt": (1.20, 27.0),
    "ss": (1.08, 125.0),
    "ff": (1.32, -40.0),
}
PROCESS = {"tt": 1.0, "ss": 1.0, "ff": 1.0}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the tables of an arc to the complement output: rise and fall exchanged
_SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
         "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
UNATE = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rising_edge", "falling_edge")
_FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
         "non_unate": "non_unate", "rising_edge": "falling_edge",
         "falling_edge": "rising_edge"}
BIAS = (("RFN", "tail current bias"), ("RFP", "load bias from the replica"))


def _fn(function: str):
    from ..netlist.logic import functions
    fs = functions()
    if function not in fs:
        raise KeyError(function)
    return fs[function]


def comp(pin: str) -> str:
    from ..netlist.logic import comp as _c
    return _c(pin)


@dataclass(frozen=True)
class RawArc:
    """One arc as characterised (tables in ns, rows over slews, cols over loads)."""
    pin: str
    related: str
    sense: str       # positive_unate | negative_unate | non_unate | rising_edge | falling_edge
    tables: dict     # name -> tuple of rows


@dataclass(frozen=True)
class CornerData:
    """One corner in Liberty units (ns, pF, V, C, nW)."""
    vdd: float
    temp: float
    leakage_nw: float
    input_cap_pf: float
    bias_cap_pf: float
    slews_ns: tuple
    loads_pf: tuple
    tables_ns: dict  # tables of the first arc (name -> rows; one row per slew, one column per load)
    arcs: tuple = ()                      # RawArc, as characterised
    pin_cap_pf: dict = field(default_factory=dict)
    setup_ns: float | None = None
    hold_ns: float | None = None
    # per (pin, clock) checks of the cbit, Liberty sense: ((pin, clock,
    # {"setup": (rise, fall), "hold": (rise, fall)}), ...), ns or None (none)
    checks: tuple = ()


def _table(src, what, rows, slews, loads):
    rows = tuple(tuple(float(v) * 1e9 for v in row) for row in rows)
    if len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
        raise TallyError(src, what, f"expected {len(slews)}x{len(loads)} (slews x loads)")
    return rows


def liberty_data_from_results(corner: str, res: dict) -> CornerData:
    """Adapter: one corner of the characterisation results -> CornerData.

    Assumed shape (SI units):
      {"vdd_v": V, "temp_c": C, "tail_current_a": A, "input_cap_f": F, "bias_cap_f": F,
       "pin_cap_f": {pin: F} (optional),
       "nldm": {"input_slew_s": [s], "load_f": [F]},
       "arcs": [{"pin": out, "related": in,
                 "sense": positive_unate|negative_unate|non_unate|rising_edge|falling_edge,
                 "cell_rise": [[s]], "cell_fall": [[s]],
                 "rise_transition": [[s]], "fall_transition": [[s]]}, ...],
       "setup_s": s, "hold_s": s  (sequential cells),
       "constraints": {"PIN/CLOCK": {"setup_rise_s": s, ...}} (the cbit's checks)}
    Table rows follow slews, columns follow loads.  Without "arcs" (the
    buffer's bench), the four tables sit in "nldm" and are the A -> Z arc.
    """
    src = f"results[{corner!r}]"
    try:
        vdd = float(res.get("vdd_v", CORNERS.get(corner, (None,))[0]))
        temp = float(res.get("temp_c", CORNERS.get(corner, (None, None))[1]))
        itail = float(res["tail_current_a"])
        cin = float(res["input_cap_f"])
        cbias = float(res["bias_cap_f"])
        pin_cap = {str(p): float(c) * 1e12 for p, c in (res.get("pin_cap_f") or {}).items()}
        nldm = res["nldm"]
        slews = tuple(float(s) * 1e9 for s in nldm["input_slew_s"])
        loads = tuple(float(c) * 1e12 for c in nldm["load_f"])
        raw = res.get("arcs")
        if raw is None:
            raw = [{"pin": "Z", "related": "A", "sense": "positive_unate",
                    **{t: nldm[t] for t in TABLES}}]
            where = "nldm"
        else:
            where = "arcs"
        arcs = []
        for k, a in enumerate(raw):
            w = f"{where}[{k}]" if where == "arcs" else "nldm"
            sense = str(a["sense"])
            if sense not in UNATE + EDGES:
                raise TallyError(src, f"{w}.sense", f"unknown timing sense {sense!r}")
            arcs.append(RawArc(str(a["pin"]), str(a["related"]), sense,
                               {t: _table(src, f"{w}.{t}", a[t], slews, loads) for t in TABLES}))
        setup = res.get("setup_s")
        hold = res.get("hold_s")
        setup = None if setup is None else float(setup) * 1e9
        hold = None if hold is None else float(hold) * 1e9
        checks = _checks(res.get("constraints") or {})
    except KeyError as e:
        raise TallyError(src, str(e.args[0]), "missing") from None
    except (TypeError, ValueError) as e:
        raise TallyError(src, "(value)", str(e)) from None
    if not arcs:
        raise TallyError(src, "arcs", "no timing arc")
    if len(slews) < 2 or len(loads) < 2:
        raise TallyError(src, "nldm", "need at least 2 slews and 2 loads")
    if list(slews) != sorted(set(slews)) or list(loads) != sorted(set(loads)):
        raise TallyError(src, "nldm", "slews and loads must be strictly increasing")
    return CornerData(vdd=vdd, temp=temp, leakage_nw=vdd * itail * 1e9,
                      input_cap_pf=cin * 1e12, bias_cap_pf=cbias * 1e12,
                      slews_ns=slews, loads_pf=loads, tables_ns=arcs[0].tables,
                      arcs=tuple(arcs), pin_cap_pf=pin_cap, setup_ns=setup, hold_ns=hold,
                      checks=checks)


# S may change only while both clocks are low (the cbit's protocol): in the
# Liberty its setup against a rising clock is never below 0, whatever less
# the cell itself needs (the datasheet gives the measured values)
PROTOCOL_SETUP_MIN = {"S": 0.0}


def _checks(cons: dict) -> tuple:
    """The cbit's constraints "PIN/CLOCK" of the results -> CornerData.checks.
    The bench names a check by the data's value at the edge (setup_rise: the
    data rose before it; hold_rise: the data is 1 at the edge and falls after
    it); Liberty by the data's transition: hold rise_constraint is the bench's
    hold_fall and hold fall_constraint its hold_rise."""
    out = []
    for key, c in cons.items():
        if "/" not in key or not isinstance(c, dict):
            continue
        pin, clock = key.split("/")

        def ns(k, floor=None):
            v = c.get(k)
            if v is None:
                return None
            v = float(v) * 1e9
            return v if floor is None else max(v, floor)
        fl = PROTOCOL_SETUP_MIN.get(pin)
        out.append((pin, clock, {"setup": (ns("setup_rise_s", fl), ns("setup_fall_s", fl)),
                                 "hold": (ns("hold_fall_s"), ns("hold_rise_s"))}))
    return tuple(out)


# ---------------------------------------------------------------------------
# arcs from the function registry
# ---------------------------------------------------------------------------

def _unateness(fn, inp: str) -> str:
    """Sense of the true output with respect to the true input `inp` (comb)."""
    from ..netlist.logic import evaluate
    out = fn.outputs[0]
    up = down = False
    others = [s for s in fn.inputs if s != inp]
    for vals in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, vals))
        lo = evaluate(fn, {**v, inp: 0})[out]
        hi = evaluate(fn, {**v, inp: 1})[out]
        up |= hi > lo
        down |= hi < lo
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    raise ValueError(f"{fn.name}: output does not depend on {inp}")


def clock_pins(fn) -> tuple:
    """True clock inputs of a sequential cell: CK; the cbit's CK (count
    mode) and SCK (shift mode), selected by S."""
    return ("CK", "SCK") if fn.kind == "cbit" else ("CK",)


# the cbit's arcs hold in one mode each: Liberty `when` over both S pins
WHEN = {("cbit", "CK"): "!S & SN", ("cbit", "SCK"): "S & !SN"}


def arc_when(fn, related: str) -> str | None:
    """The `when` condition of an arc from `related` (either pin of a pair), or None."""
    true = related[:-1] if related.endswith("N") and related[:-1] in fn.inputs else related
    return WHEN.get((fn.kind, true))


def expected_arcs(function: str) -> tuple:
    """((out_pin, related_pin, sense), ...) of a cell function, in file order:
    per output pin (true, complement), the related pins in pin order, the
    pin of the output's own polarity first (A, AN to Z; AN, A to ZN)."""
    fn = _fn(function)
    base = {}   # (true out, true in) -> sense
    for o in fn.outputs:
        if fn.kind == "comb":
            for i in fn.inputs:
                base[(o, i)] = _unateness(fn, i)
        else:
            # the clock opens the latch / clocks the ff on its rising edge;
            # through an open latch, Q follows D
            if fn.kind == "latch":
                base[(o, "D")] = "positive_unate"
            for ck in clock_pins(fn):
                base[(o, ck)] = "rising_edge"
    arcs = []
    for o in fn.outputs:
        for opin, oflip in ((o, False), (o + "N", True)):
            for i in fn.inputs:
                if (o, i) not in base:
                    continue
                s = base[(o, i)]
                pair = ((i, s), (i + "N", _FLIP[s]))
                if oflip:
                    pair = pair[::-1]
                for ipin, sense in pair:
                    if oflip and sense in UNATE:
                        sense = _FLIP[sense]
                    arcs.append((opin, ipin, sense))
    return tuple(arcs)


def resolve_arcs(function: str, d: CornerData, src: str = "results") -> list:
    """Every expected arc with its tables: [(out, related, sense, tables)].

    An arc the results do not hold is taken from its differential mirror:
    the complement related pin (same tables) or the complement output
    (rise / fall exchanged).  A characterised arc whose sense contradicts the
    function is an error, as is an arc nothing in the results determines."""
    exp = expected_arcs(function)
    want = {(o, i): s for o, i, s in exp}
    have = {}
    for a in d.arcs:
        key = (a.pin, a.related)
        if key not in want:
            raise TallyError(src, f"arc {a.related}->{a.pin}",
                             f"not an arc of function {function!r}")
        if a.sense != want[key]:
            raise TallyError(src, f"arc {a.related}->{a.pin}",
                             f"sense {a.sense} contradicts the function ({want[key]})")
        have[key] = a.tables
    out = []
    for o, i, s in exp:
        tables = None
        for (po, pi), swap in (((o, i), False), ((o, comp(i)), False),
                               ((comp(o), i), True), ((comp(o), comp(i)), True)):
            if (po, pi) in have:
                t = have[(po, pi)]
                tables = {k: t[_SWAP[k]] for k in TABLES} if swap else dict(t)
                break
        if tables is None:
            raise TallyError(src, f"arc {i}->{o}", "missing (nor its differential mirror)")
        out.append((o, i, s, tables))
    return out


# ---------------------------------------------------------------------------
# text
# ---------------------------------------------------------------------------

def _n(v: float) -> str:
    return f"{v:.6g}"


def _volts_name(v: float) -> str:
    return f"{v:.2f}".replace(".", "p") + "V"


def _temp_name(t: float) -> str:
    s = f"{t:g}"
    return (s.replace("-", "m")).replace(".", "p") + "C"


def library_name(corner: str, d: CornerData) -> str:
    return f"tuned_tally_{corner}_{_volts_name(d.vdd)}_{_temp_name(d.temp)}"


def _pin_cap(d: CornerData, sig: str) -> float:
    """Capacitance of both pins of differential input `sig`: the larger of the
    two measured, else the results' input_cap."""
    vals = [d.pin_cap_pf[p] for p in (sig, sig + "N") if p in d.pin_cap_pf]
    return max(vals) if vals else d.input_cap_pf


def liberty_text(spec: CellSpec, corner: str, d: CornerData, area_um2: float,
                 cell_name: str) -> str:
    src = spec.source or "spec"
    try:
        fn = _fn(spec.function)
    except KeyError:
        raise TallyError(src, "function", f"no Liberty function for {spec.function!r}") from None
    arcs = resolve_arcs(spec.function, d, f"results[{corner!r}]")
    seq = fn.kind in ("latch", "dff", "cbit")
    if fn.kind == "cbit":
        have = {(p, c) for p, c, _ in d.checks}
        for need in (("SI", "SCK"), ("S", "SCK"), ("S", "CK")):
            if need not in have:
                raise TallyError(f"results[{corner!r}]", f"constraints.{need[0]}/{need[1]}",
                                 "missing (cbit cell)")
    elif seq and (d.setup_ns is None or d.hold_ns is None):
        raise TallyError(f"results[{corner!r}]", "setup_s" if d.setup_ns is None else "hold_s",
                         f"missing ({fn.kind} cell)")
    lib = library_name(corner, d)
    tmpl = f"tt_delay_{len(d.slews_ns)}x{len(d.loads_pf)}"
    L = []
    a = L.append
    a(f"library ({lib}) {{")
    a(f'  comment : "tuned_tally MCML cells, corner {corner}";')
    a("  delay_model : table_lookup;")
    a('  time_unit : "1ns";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  leakage_power_unit : "1nW";')
    a('  pulling_resistance_unit : "1kohm";')
    a("  capacitive_load_unit (1,pf);")
    for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                 ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                 ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80)):
        a(f"  {k} : {v};")
    a("  slew_derate_from_library : 1;")
    a(f"  nom_process : {_n(PROCESS.get(corner, 1.0))};")
    a(f"  nom_voltage : {_n(d.vdd)};")
    a(f"  nom_temperature : {_n(d.temp)};")
    a(f"  operating_conditions ({lib}) {{")
    a(f"    process : {_n(PROCESS.get(corner, 1.0))};")
    a(f"    voltage : {_n(d.vdd)};")
    a(f"    temperature : {_n(d.temp)};")
    a("  }")
    a(f"  default_operating_conditions : {lib};")
    a(f"  voltage_map (VDD, {_n(d.vdd)});")
    a("  voltage_map (VSS, 0);")
    a(f"  lu_table_template ({tmpl}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f'    index_1 ("{", ".join(_n(s) for s in d.slews_ns)}");')
    a(f'    index_2 ("{", ".join(_n(c) for c in d.loads_pf)}");')
    a("  }")
    a(f"  cell ({cell_name}) {{")
    a(f"    area : {_n(area_um2)};")
    a("    dont_use : true;")
    a(f"    cell_leakage_power : {_n(d.leakage_nw)};")
    a("    leakage_power () {")
    a(f"      value : {_n(d.leakage_nw)};")
    a('      related_pg_pin : "VDD";')
    a("    }")
    a("    pg_pin (VDD) {")
    a("      voltage_name : VDD;")
    a("      pg_type : primary_power;")
    a("    }")
    a("    pg_pin (VSS) {")
    a("      voltage_name : VSS;")
    a("      pg_type : primary_ground;")
    a("    }")
    # Sequential groups state the differential inputs as "X & !XN" (equal to
    # X whenever XN is the complement of X): readers such as OpenSTA take the
    # sense of a latch's D->Q arc from the data_in expression and the clock
    # pins from clocked_on / enable, so both pins of each pair must appear.
    # A latch gets a second group whose data_in is the complement (QN = IQB),
    # so that D->QN and DN->Q are latch arcs of the right sense as well.
    if fn.kind == "latch":
        a("    /* Q = IQ, QN = IQB: the same latch seen from each data pin. */")
        for st, data in (("IQ, IQN", "D & !DN"), ("IQB, IQBN", "DN & !D")):
            a(f"    latch ({st}) {{")
            a('      enable : "CK & !CKN";')
            a(f'      data_in : "{data}";')
            a("    }")
    elif fn.kind == "dff":
        a("    ff (IQ, IQN) {")
        a('      clocked_on : "CK & !CKN";')
        a('      next_state : "D & !DN";')
        a("    }")
    elif fn.kind == "cbit":
        a("    /* K = S ? SCK : CK clocks the flip-flop; S = 0 counts (Q toggles), S = 1 shifts")
        a("       (Q takes SI).  Protocol: S changes only while CK = SCK = 0. */")
        a("    ff (IQ, IQN) {")
        a('      clocked_on : "(S & !SN & SCK & !SCKN) | (!S & SN & CK & !CKN)";')
        a('      next_state : "(S & !SN & SI & !SIN) | (!S & SN & IQN)";')
        a("    }")
    # setup / hold: the latch closes on the falling CK edge, the ff samples
    # on the rising one; CKN checks the opposite edge of the same event
    close = "falling" if fn.kind == "latch" else "rising"
    opp = {"falling": "rising", "rising": "falling"}
    for sig in fn.inputs:
        for p in (sig, sig + "N"):
            a(f"    pin ({p}) {{")
            a("      direction : input;")
            a(f"      capacitance : {_n(_pin_cap(d, sig))};")
            if seq and sig in clock_pins(fn):
                a("      clock : true;")
            a('      related_power_pin : "VDD";')
            a('      related_ground_pin : "VSS";')
            if seq and sig == "D":
                for ck, edge in (("CK", close), ("CKN", opp[close])):
                    for kind, v in (("setup", d.setup_ns), ("hold", d.hold_ns)):
                        a("      timing () {")
                        a(f'        related_pin : "{ck}";')
                        a(f"        timing_type : {kind}_{edge};")
                        a('        rise_constraint (scalar) {')
                        a(f'          values ("{_n(v)}");')
                        a("        }")
                        a('        fall_constraint (scalar) {')
                        a(f'          values ("{_n(v)}");')
                        a("        }")
                        a("      }")
            for csig, ck, vals in d.checks:
                if csig != sig:
                    continue
                for cp, edge in ((ck, "rising"), (ck + "N", "falling")):
                    for kind in ("setup", "hold"):
                        rise, fall = vals[kind]
                        if p != sig:       # the complement pin: its rise is the pin's fall
                            rise, fall = fall, rise
                        if rise is None and fall is None:
                            continue
                        a("      timing () {")
                        a(f'        related_pin : "{cp}";')
                        a(f"        timing_type : {kind}_{edge};")
                        for t, v in (("rise", rise), ("fall", fall)):
                            if v is not None:
                                a(f"        {t}_constraint (scalar) {{")
                                a(f'          values ("{_n(v)}");')
                                a("        }")
                        a("      }")
            a("    }")
    for p, what in BIAS:
        a(f"    /* {p}: analog bias input ({what}), a static DC level: not a logic signal. */")
        a(f"    pin ({p}) {{")
        a("      direction : input;")
        a(f"      capacitance : {_n(d.bias_cap_pf)};")
        a('      related_power_pin : "VDD";')
        a('      related_ground_pin : "VSS";')
        a("    }")
    funcs = {}
    for o in fn.outputs:
        if seq:
            funcs[o], funcs[o + "N"] = "IQ", ("IQB" if fn.kind == "latch" else "IQN")
        else:
            funcs[o], funcs[o + "N"] = fn.expr, f"!({fn.expr})"
    rows_fmt = lambda rows: ", \\\n          ".join(  # noqa: E731
        '"' + ", ".join(_n(v) for v in r) + '"' for r in rows)
    for o in fn.outputs:
        for out in (o, o + "N"):
            a(f"    pin ({out}) {{")
            a("      direction : output;")
            a(f'      function : "{funcs[out]}";')
            a('      related_power_pin : "VDD";')
            a('      related_ground_pin : "VSS";')
            a(f"      max_capacitance : {_n(d.loads_pf[-1])};")
            for po, i, sense, tables in arcs:
                if po != out:
                    continue
                a("      timing () {")
                a(f'        related_pin : "{i}";')
                if arc_when(fn, i):
                    a(f'        when : "{arc_when(fn, i)}";')
                if sense in UNATE:
                    a(f"        timing_sense : {sense};")
                    a("        timing_type : combinational;")
                else:
                    a(f"        timing_type : {sense};")
                for t in TABLES:
                    a(f"        {t} ({tmpl}) {{")
                    a(f"          values ({rows_fmt(tables[t])});")
                    a("        }")
                a("      }")
            a("    }")
    a("  }")
    a("}")
    return "\n".join(L) + "\n"


def write_liberty(spec: CellSpec, results_by_corner: dict, area_um2: float, out_dir,
                  cell_name: str) -> list[Path]:
    """Write one .lib per corner in results_by_corner; returns the paths.
    Every file is rendered before any is written."""
    out_dir = Path(out_dir)
    if not results_by_corner:
        raise TallyError("results", "(corners)", "no corner results to write")
    texts = []
    for corner, res in results_by_corner.items():
        d = liberty_data_from_results(corner, res)
        texts.append((out_dir / f"{cell_name}_{corner}.lib",
                      liberty_text(spec, corner, d, area_um2, cell_name)))
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for path, text in texts:
        tmp = path.with_suffix(".lib.tmp")
        tmp.write_text(text)
        tmp.replace(path)
        paths.append(path)
    return paths
