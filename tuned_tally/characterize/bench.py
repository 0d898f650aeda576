"""ngspice test benches for an MCML cell (kit models, one folder per corner).

The same bench runs the schematic CDL and the extracted netlist: the cell is
wrapped in a subckt with PIN_ORDER whose ports are mapped to the cell's ports
by NAME (an extracted subckt's port order comes from the layout), and M cards
(kit CDL / LVS style) are rewritten as X cards (the kit's devices are
subcircuits in ngspice).

Units everywhere in the results: SI (V, A, s, F, Hz).
"""
from __future__ import annotations

import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import TallyError
from ..netlist.cdl import PIN_ORDER
from ..spec import CellSpec
from . import slots

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MOS_MODELS = (NMOS, PMOS)
# the kit's antenna diodes: D cards in its CDL, subcircuits (w, l) of
# diodes.lib in ngspice
ANTENNA_MODELS = ("dantenna", "dpantenna")


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str       # section of cornerMOSlv.lib
    vdd: float     # V
    temp: float    # C


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 27.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0),
}

# Bench settings (stated in the datasheet).
INPUT_SLEW = 40e-12                     # s, 20-80 % of the differential input
NLDM_SLEWS = (15e-12, 40e-12, 120e-12)  # s, 20-80 % input transition
NLDM_LOADS = (1e-15, 4e-15, 16e-15)     # F, on each of Z and ZN
SLEW_LO, SLEW_HI = 0.2, 0.8             # transition thresholds (fraction of swing)
TOGGLE_FRACTION = 0.8                   # output must reach 80 % of the full swing
TOGGLE_STEPS = 6                        # bisection steps
TRAN_TMAX = 10e-12                       # s, largest time step (main bench)
REPLICA_GAIN = 200.0                    # V/V of the ideal replica loop
RFP_HOLD_R = 1e6                        # Ohm, RFP low-pass after the loop (tau 10 us)
RFP_HOLD_C = 10e-12                     # F
RFN_DECAP = 1e-12                       # F, decoupling on the shared RFN net
REPLICA_OFFSET = 0.3                    # V, RFP when the replica sits on target
CAP_FREQ = 1e9                          # Hz, AC pin-capacitance frequency
CAP_PINS = ("A", "AN", "RFN", "RFP")
DC_STEP = 1e-3                          # V, DC sweep step of the differential input


# ----------------------------------------------------------------------------
# netlist handling
# ----------------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    """Join '+' continuations; drop full-line comments and blank lines."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def _clean_name(name: str) -> str:
    return name[0] + re.sub(r"[^A-Za-z0-9_]", "_", name[1:])


def _split_card(tokens: list[str]) -> tuple[list[str], str, list[str]]:
    """(nodes, model, params) of an M or X card's tokens after the name."""
    toks = [t for t in tokens if t != "/"]
    pos = [t for t in toks if "=" not in t]
    params = [t for t in toks if "=" in t]
    if not pos:
        return [], "", params
    return pos[:-1], pos[-1], params


def _split_parallel(params: list[str], multiple: int) -> list[str]:
    """w=W (total) -> w=W/multiple m=multiple, unless m or ng is already > 1."""
    kv = {p.split("=", 1)[0]: p.split("=", 1)[1] for p in params}
    try:
        if spice_number(kv.get("m", "1")) > 1 or spice_number(kv.get("ng", "1")) > 1:
            return params
        w = spice_number(kv["w"])
    except (KeyError, ValueError):
        return params
    out = [p for p in params if p.split("=", 1)[0] not in ("w", "m")]
    return [f"w={_f(w / multiple)}", *out, f"m={multiple}"]


def to_ngspice(text: str, multiple: int = 1) -> str:
    """Rewrite a CDL/SPICE netlist for ngspice with the kit models.

    M cards of the kit MOS models and D cards of its antenna diodes become
    X cards (a diode keeps w, l and m: the subcircuit's parameters);
    instance names lose characters ngspice dislikes ('$'); CDL-only lines
    are dropped.  With
    multiple > 1, an M card (a schematic device of total width, as the CDL
    writes drive xN for LVS) becomes N parallel copies of the x1 device
    (m=N): the model's width effects then see the x1 finger, as in layout.
    """
    out: list[str] = []
    seen: set[str] = set()
    for line in _logical_lines(text):
        # kpex names unlabelled nets '\$4': '$' opens a comment in ngspice
        line = line.replace("\\$", "kpx_")
        tok = line.split()
        head = tok[0].lower()
        if head.startswith((".subckt", ".ends", ".end", ".param", ".global")):
            if head == ".end":
                continue
            out.append(line)
            continue
        if head.startswith("."):
            # .include / .lib / .option from a foreign netlist: not ours to run
            continue
        letter = head[0]
        if letter == "d" and len(tok) >= 4 and tok[3].lower() in ANTENNA_MODELS:
            keep = [t.lower() for t in tok[4:] if t.split("=", 1)[0].lower() in ("w", "l", "m")]
            tok = ["X" + tok[0], *tok[1:3], tok[3].lower(), *keep]
            letter = "x"
        if letter in "mx":
            nodes, model, params = _split_card(tok[1:])
            name = _clean_name(tok[0])
            if letter == "m":
                name = "X" + name
            base, k = name, 1
            while name.lower() in seen:
                name, k = f"{base}_{k}", k + 1
            seen.add(name.lower())
            params = [p.lower() if p.split("=")[0].lower() in ("w", "l", "m", "ng") else p
                      for p in params]
            if letter == "m" and multiple > 1 and model.lower() in MOS_MODELS:
                params = _split_parallel(params, multiple)
            out.append(" ".join([name, *nodes, model, *params]))
            continue
        name = _clean_name(tok[0])
        out.append(" ".join([name, *tok[1:]]))
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class MosCard:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: tuple = ()   # ("w=...", "l=...", ...) as written


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """'1.68u', '8.4e-07', '740.00n', '1meg' -> float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def card_param(card: MosCard, key: str, default: float) -> float:
    for p in card.params:
        k, _, v = p.partition("=")
        if k.strip().lower() == key:
            return spice_number(v.strip("'\""))
    return default


def subckt_cards(text: str, subckt: str) -> tuple[list[str], list[list[str]]]:
    """Ports and the cards (token lists, '+' continuations joined) of
    `subckt` in a netlist text; TallyError when it is absent."""
    ports: list[str] | None = None
    cards: list[list[str]] = []
    inside = False
    for line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == subckt.lower()
            if inside:
                ports = [t for t in tok[2:] if "=" not in t]
            continue
        if head == ".ends":
            inside = False
            continue
        if inside:
            cards.append(tok)
    if ports is None:
        raise TallyError(subckt, "(netlist)", "subckt not found in the netlist")
    return ports, cards


def subckt_info(text: str, subckt: str) -> tuple[list[str], list[MosCard]]:
    """Ports and top-level kit MOS devices of `subckt` in a netlist text."""
    ports, cards = subckt_cards(text, subckt)
    devs: list[MosCard] = []
    for tok in cards:
        head = tok[0].lower()
        if head[0] in "mx":
            nodes, model, _ = _split_card(tok[1:])
            if model.lower() in MOS_MODELS and len(nodes) == 4:
                name = _clean_name(tok[0])
                if head[0] == "m":
                    name = "X" + name
                params = tuple(t for t in tok[1:] if "=" in t)
                devs.append(MosCard(name, *nodes, model.lower(), params))
    return ports, devs


_GEOM = ("as", "ad", "ps", "pd")


def merge_fingers(body: str) -> str:
    """Fingers of one device (same drain, gate, source, bulk, model, W, L:
    what a layout draws as a strip) become one instance with m = their count.

    An extracted cell lists every finger; merged, ngspice evaluates one model
    per strip (several times faster on x4 cells).  Junction areas and
    perimeters become the fingers' mean, so m times them is their sum.
    """
    out: list[str] = []
    groups: dict = {}
    order: list = []

    def flush():
        for key in order:
            cards = groups[key]
            d, g, src, b, model, w, l = key
            n = sum(c["m"] for c in cards)
            geo = []
            for k in _GEOM:
                vals = [c["geo"][k] for c in cards if k in c["geo"]]
                if len(vals) == len(cards):
                    tot = sum(v * c["m"] for v, c in zip(vals, cards))
                    geo.append(f"{k}={_f(tot / n)}")
            rest = cards[0]["rest"]
            out.append(" ".join([cards[0]["name"], d, g, src, b, model, f"w={w}", f"l={l}",
                                 *geo, *rest] + ([f"m={n}"] if n > 1 else [])))
        groups.clear()
        order.clear()

    for line in body.splitlines():
        tok = line.split()
        head = tok[0].lower() if tok else ""
        if head.startswith(".ends"):
            flush()
        if head.startswith("x"):
            nodes, model, params = _split_card(tok[1:])
            kv = {q.split("=", 1)[0].lower(): q.split("=", 1)[1] for q in params}
            if model.lower() in MOS_MODELS and len(nodes) == 4 and "w" in kv and "l" in kv \
                    and spice_number(kv.get("ng", "1")) <= 1:
                d, g, src, b = nodes
                geo = {k: spice_number(kv[k]) for k in _GEOM if k in kv}
                if d > src:   # orientation does not matter: one key per pair of nets
                    d, src = src, d
                    geo = {{"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[k]: v
                           for k, v in geo.items()}
                rest = [q for q in params
                        if q.split("=", 1)[0].lower() not in ("w", "l", "m", *_GEOM)]
                key = (d, g, src, b, model, kv["w"], kv["l"])
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append({"name": tok[0], "geo": geo, "rest": rest,
                                    "m": int(round(spice_number(kv.get("m", "1"))))})
                continue
        out.append(line)
    flush()
    return "\n".join(out) + "\n"


def write_dut(netlist_path, subckt: str, out_path: Path, multiple: int = 1,
              pins: tuple = PIN_ORDER, internal: tuple = ()) -> dict:
    """Write the ngspice DUT file: converted netlist + `tt_dut` wrapper.

    `pins` is the wrapper's port list (the cell function's pin order,
    `netlist.cdl.pin_order`); the cell's ports are connected to it by name.
    Returns {"ports": [...], "tail": [instance names], "pair_a": [...],
    "devices": [MosCard], "net": {lower-case port: upper-case pin}, ...}; the
    "pair_a"/"load_zn" roles read the first signal input / output's complement.
    `internal`: nets the cell may carry as ports although they are no pins (an
    extracted layout exports its labelled internal nets, e.g. X / XN between two
    stages); each gets a node of its own inside the wrapper, connected to nothing else.
    """
    netlist_path = Path(netlist_path)
    try:
        text = netlist_path.read_text()
    except OSError as e:
        raise TallyError(str(netlist_path), "(netlist)", f"cannot read: {e.strerror}") from None
    body = merge_fingers(to_ngspice(text, multiple))
    ports, devs = subckt_info(body, subckt)
    by_lower = {p.lower(): p for p in ports}
    pins = tuple(p.upper() for p in pins)
    missing = [p for p in pins if p.lower() not in by_lower]
    if missing:
        raise TallyError(str(netlist_path), subckt,
                         f"subckt lacks pin(s) {', '.join(missing)} (has {' '.join(ports)})")
    inner = {n.upper() for n in internal}
    extra = [p for p in ports if p.upper() not in pins and p.upper() not in inner]
    if extra:
        raise TallyError(str(netlist_path), subckt,
                         f"subckt has pin(s) the bench cannot connect: {', '.join(extra)}")
    # Connect by name: each of the cell's ports gets the wrapper node of the
    # same name, in the cell's own order.
    conn = " ".join(p.upper() if p.upper() in pins else f"int_{p.lower()}" for p in ports)
    wrapper = (f"\n* wrapper: pin order -> {subckt} ports by name\n"
               f".subckt tt_dut {' '.join(pins)}\n"
               f"X1 {conn} {subckt}\n"
               f".ends tt_dut\n")
    out_path.write_text(f"* DUT from {netlist_path}\n" + body + wrapper)
    low = {p.lower(): p.upper() for p in ports}   # internal ports keep their (upper) names

    def net(n: str) -> str:
        return low.get(n.lower(), n.lower())

    tail = [d.name for d in devs if d.model == NMOS and net(d.g) == "RFN"]
    first_in, first_out_n = pins[0], pins[-5]   # A / D; ZN / QN (before RFN..VSS)
    pair_a = [d.name for d in devs if d.model == NMOS and net(d.g) == first_in]
    load_zn = [d.name for d in devs if d.model == PMOS and net(d.g) == "RFP"
               and first_out_n in (net(d.d), net(d.s))]
    by_name = {d.name: d for d in devs}
    geom = {}
    for role, names in (("tail", tail), ("pair", pair_a), ("load", load_zn)):
        geom[role] = [(card_param(by_name[n], "w", math.nan) * 1e6,
                       card_param(by_name[n], "l", math.nan) * 1e6,
                       int(card_param(by_name[n], "ng", 1)),
                       int(card_param(by_name[n], "m", 1))) for n in names]
    return {"ports": ports, "tail": tail, "pair_a": pair_a, "load_zn": load_zn,
            "geometry": geom, "devices": devs, "net": low, "pins": pins}


def x1_copy(spec: CellSpec, role: str, fingers: list) -> list[tuple[float, float, int]]:
    """Devices (w um, l um, ng) of one x1 copy of `role`, following the cell's
    own finger geometry: n equal fingers at drive xm give n/m fingers; else (or
    if the netlist has none) one device of the spec's x1 size."""
    units = [(w, l, ng) for (w, l, ng, m) in fingers for _ in range(max(1, m))]
    m = spec.tail_multiple
    if units and len(units) % m == 0 and all(math.isfinite(u[0]) and math.isfinite(u[1])
                                             for u in units):
        return units[: len(units) // m]
    if units and all(math.isfinite(u[0]) for u in units):
        return [(sum(u[0] for u in units) / m, units[0][1], 1)]
    dev = getattr(spec, role)
    return [(dev.w, dev.l, 1)]


# ----------------------------------------------------------------------------
# bench decks
# ----------------------------------------------------------------------------

def _f(v: float) -> str:
    return f"{v:.6g}"


def _devs(prefix: str, d: str, g: str, src: str, b: str, model: str, units) -> str:
    return "".join(f"{prefix}{'' if k == 0 else f'_{k}'} {d} {g} {src} {b} {model} "
                   f"w={_f(w)}u l={_f(l)}u" + (f" ng={ng}" if ng > 1 else "") + "\n"
                   for k, (w, l, ng) in enumerate(units))


def _bias_section(spec: CellSpec, c: Corner, geom: dict) -> str:
    vlow = c.vdd - spec.target_swing
    tail = x1_copy(spec, "tail", geom.get("tail", []))
    pair = x1_copy(spec, "pair", geom.get("pair", []))
    load = x1_copy(spec, "load", geom.get("load", []))
    return f"""
* ---- supplies and bias ----------------------------------------------------
Vdd vdd 0 {_f(c.vdd)}
* RFN: I = tail_current into a diode-connected copy of one x1 tail
* (copies follow the cell's own finger geometry)
Iref vdd rfn {_f(spec.tail_current)}
{_devs("Xbias_diode", "rfn", "rfn", "0", "0", NMOS, tail)}* RFP: IDEAL replica bias. x1 half circuit (load, pair on, tail on RFN); a
* behavioural source holds its low output at VDD - swing = {_f(vlow)} V.
{_devs("Xrep_load", "rep", "rfp", "vdd", "vdd", PMOS, load)}{_devs("Xrep_pair", "rep", "vdd", "rept", "0", NMOS, pair)}{_devs("Xrep_tail", "rept", "rfn", "0", "0", NMOS, tail)}Brfp rfpx 0 V = max(0, min({_f(c.vdd)}, {_f(REPLICA_GAIN)}*(v(rep)-{_f(vlow)}) + {_f(REPLICA_OFFSET)}))
* the loop sets RFP at DC; the RC ({_f(RFP_HOLD_R)} Ohm, {_f(RFP_HOLD_C)} F) holds it during
* the short transients (the instantaneous loop rang through the gate capacitances)
Rrfp rfpx rfp {_f(RFP_HOLD_R)}
Crfp rfp 0 {_f(RFP_HOLD_C)}
Crfn rfn 0 {_f(RFN_DECAP)}
"""


def _pwl_pair(name: str, pos: str, neg: str, vhi: float, vlo: float,
              edges: list[tuple[float, int]], ramp: float) -> str:
    """Complementary PWL sources; edges = [(start time, new state of pos)]."""
    pts_p = [(0.0, vlo)]
    state = 0
    for t0, new in edges:
        if new == state:
            continue
        a, b = (vlo, vhi) if new else (vhi, vlo)
        pts_p += [(t0, a), (t0 + ramp, b)]
        state = new
    pts_n = [(t, vhi + vlo - v) for t, v in pts_p]
    fp = " ".join(f"{_f(t)} {_f(v)}" for t, v in pts_p)
    fn = " ".join(f"{_f(t)} {_f(v)}" for t, v in pts_n)
    return f"V{name}p {pos} 0 PWL({fp})\nV{name}n {neg} 0 PWL({fn})\n"


def _ramp(slew: float) -> float:
    """Full linear ramp time whose 20-80 % part is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def run_corners(run_one, corners, jobs: int | None = None) -> dict:
    """{corner: run_one(corner)}, corners in parallel threads (each ngspice is
    its own process), at most `jobs` at once (env TT_JOBS, default 2); the
    ngspice runs of every process together hold at most one slot per core
    (slots.py)."""
    if jobs is None:
        jobs = int(os.environ.get("TT_JOBS", "2"))
    jobs = max(1, min(jobs, len(corners)))
    if jobs == 1:
        return {c: run_one(c) for c in corners}
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(zip(corners, ex.map(run_one, corners)))


def _ngspice(run_dir: Path, deck: str, name: str) -> str:
    deck_path = run_dir / f"{name}.cir"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    exe = shutil.which("ngspice")
    if exe is None:
        raise TallyError("environment", "ngspice", "not found on PATH")
    # one slot of the machine-wide limit (slots.py) for the whole run; no
    # time limit: every deck is bounded by its time points and steps
    proc = slots.run([exe, "-b", deck_path.name], cwd=run_dir, env=env,
                     capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*(Error|.*fatal)", log, re.M | re.I):
        lines = [ln for ln in log.splitlines() if re.search(r"error|fatal|singular|abort", ln, re.I)]
        raise TallyError(str(deck_path), "(ngspice)",
                         f"exit {proc.returncode}: {' | '.join(lines[:3]) or 'see log'}")
    return log


def _read_wrdata(path: Path) -> dict[str, np.ndarray]:
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise TallyError(str(path), "(ngspice)", "no data written") from None
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _prepare(run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TallyError("environment", "PDK_ROOT", "not set")
    src = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.exists():
        raise TallyError(str(src), "(kit)", "ngspice .spiceinit missing")
    shutil.copyfile(src, run_dir / ".spiceinit")


def _header(c: Corner, dut_file: str) -> str:
    return (f"* tuned_tally bench, corner {c.name}: {c.vdd} V, {c.temp} C\n"
            f".lib cornerMOSlv.lib {c.lib}\n"
            f".include {dut_file}\n"
            f".temp {_f(c.temp)}\n"
            # one thread per ngspice: corners run side by side on a shared machine
            f".options num_threads=1\n")


def _crossings(t: np.ndarray, y: np.ndarray, level: float, direction: int) -> list[float]:
    """Times where y crosses `level` (direction +1 rising, -1 falling)."""
    d = y - level
    s = np.sign(d)
    idx = np.nonzero((s[:-1] * s[1:] <= 0) & (s[:-1] != s[1:]))[0]
    out = []
    for i in idx:
        if direction > 0 and not (d[i] < d[i + 1]):
            continue
        if direction < 0 and not (d[i] > d[i + 1]):
            continue
        if d[i + 1] == d[i]:
            out.append(float(t[i]))
        else:
            out.append(float(t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])))
    return out


def _first_after(times: list[float], t0: float) -> float | None:
    for x in times:
        if x >= t0:
            return x
    return None


def _edge_metrics(t, vin, vout, dhi, dlo, t_edge_rise, t_edge_fall):
    """Delays (input diff crossing -> output diff crossing) and 20-80 % slews."""
    res = {}
    mid = 0.5 * (dhi + dlo)
    lo = dlo + SLEW_LO * (dhi - dlo)
    hi = dlo + SLEW_HI * (dhi - dlo)
    for kind, sign, t_edge in (("rise", +1, t_edge_rise), ("fall", -1, t_edge_fall)):
        tin = _first_after(_crossings(t, vin, 0.0, sign), t_edge)
        tout = _first_after(_crossings(t, vout, mid, sign), t_edge) if tin is not None else None
        if tin is None or tout is None:
            res[kind] = (math.nan, math.nan)
            continue
        if sign > 0:
            t1 = _first_after(_crossings(t, vout, lo, +1), t_edge)
            t2 = _first_after(_crossings(t, vout, hi, +1), t_edge)
        else:
            t1 = _first_after(_crossings(t, vout, hi, -1), t_edge)
            t2 = _first_after(_crossings(t, vout, lo, -1), t_edge)
        slew = (t2 - t1) if (t1 is not None and t2 is not None) else math.nan
        res[kind] = (tout - tin, slew)
    return res


def _est_tau(spec: CellSpec, cload: float) -> float:
    """Rough output time constant (s) to size the bench's time windows."""
    m = spec.tail_multiple
    r = spec.target_swing / (spec.tail_current * m)
    cgate = 12e-15 * spec.pair.w * spec.pair.l * m + 0.6e-15 * spec.pair.w * m
    cself = 2.0e-15 * m * (spec.load.w + spec.pair.w)
    return r * (cload + 4 * cgate + cself)


def run_corner(spec: CellSpec, netlist_path, subckt: str, run_dir, corner: str) -> dict:
    """Characterize one corner in its own folder; returns the results dict."""
    if corner not in CORNERS:
        raise TallyError("characterize", "corner", f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    c = CORNERS[corner]
    run_dir = Path(run_dir)
    _prepare(run_dir)
    info = write_dut(netlist_path, subckt, run_dir / "dut.spice", spec.tail_multiple)
    warnings: list[str] = []
    vhi, vlo = c.vdd, c.vdd - spec.target_swing
    vcm = 0.5 * (vhi + vlo)
    sw = spec.target_swing

    # time windows
    tau = _est_tau(spec, max(NLDM_LOADS))
    half = max(1e-9, 10 * tau)
    t_rise = 0.1e-9
    t_fall = t_rise + half
    t_stop = t_fall + half

    lines = [_header(c, "dut.spice"), _bias_section(spec, c, info["geometry"])]
    # DC DUT: differential input from one source
    lines.append(f"""
* ---- DC: differential sweep (A = vcm + vd/2, AN = vcm - vd/2) ------------
Vdiff vd 0 {_f(sw)}
Badc adc 0 V = {_f(vcm)} + v(vd)/2
Bandc andc 0 V = {_f(vcm)} - v(vd)/2
Vs_dc vdd vdd_dc 0
Xdc adc andc zdc zndc rfn rfp vdd_dc 0 tt_dut
""")
    # pin capacitances: one copy per (input state, pin), the pin fed through an
    # AC source; bias pins from copies of RFN/RFP so the AC does not reach the
    # shared bias.
    lines.append(f"""
* ---- AC: pin capacitance at {_f(CAP_FREQ)} Hz, both input states --------------
Vcap_hi chi 0 {_f(vhi)}
Vcap_lo clo 0 {_f(vlo)}
Ecap_rfn crfn 0 rfn 0 1
Ecap_rfp crfp 0 rfp 0 1
""")
    for st, (na, nan_) in (("h", ("chi", "clo")), ("l", ("clo", "chi"))):
        for pin in CAP_PINS:
            nodes = {"A": na, "AN": nan_, "RFN": "crfn", "RFP": "crfp"}
            x = f"{pin.lower()}_{st}"
            src = nodes[pin]
            nodes[pin] = f"cp_{x}"
            lines.append(f"Vac_{x} {src} cp_{x} DC 0 AC 1\n"
                         f"Xcap_{x} {nodes['A']} {nodes['AN']} cz_{x} czn_{x} "
                         f"{nodes['RFN']} {nodes['RFP']} vdd 0 tt_dut\n")
    # transient DUTs; inputs per slew
    slews = sorted(set(NLDM_SLEWS) | {INPUT_SLEW})
    lines.append("* ---- transient: inputs (ideal, stated slew) ----------------------------\n")
    for k, s in enumerate(slews):
        lines.append(_pwl_pair(f"in{k}", f"a{k}", f"an{k}", vhi, vlo,
                               [(t_rise, 1), (t_fall, 0)], _ramp(s)))
    kdef = slews.index(INPUT_SLEW)
    lines.append("* fan-out benches: loads are copies of the cell (their inputs)\n")
    for fo in (1, 4):
        lines.append(f"Vs_fo{fo} vdd vdd_fo{fo} 0\n"
                     f"Xfo{fo} a{kdef} an{kdef} z_fo{fo} zn_fo{fo} rfn rfp vdd_fo{fo} 0 tt_dut\n")
        for j in range(fo):
            lines.append(f"Xfo{fo}_ld{j} z_fo{fo} zn_fo{fo} lz{fo}_{j} lzn{fo}_{j} rfn rfp vdd 0 tt_dut\n")
    lines.append("* NLDM benches: capacitor on each output\n")
    for i, s in enumerate(NLDM_SLEWS):
        k = slews.index(s)
        for j, cl in enumerate(NLDM_LOADS):
            n = f"n{i}{j}"
            lines.append(f"X{n} a{k} an{k} z_{n} zn_{n} rfn rfp vdd 0 tt_dut\n"
                         f"Cz_{n} z_{n} 0 {_f(cl)}\nCzn_{n} zn_{n} 0 {_f(cl)}\n")

    # operating-point probes for headroom (devices of the cell under Xdc)
    probes = {}
    for role, names in (("tail", info["tail"]), ("pair", info["pair_a"])):
        if names:
            inst = names[0].lower()
            for p in ("vds", "vdss"):
                probes[f"{role}_{p}"] = f"@n.xdc.x1.{inst}.n{NMOS}[{p}]"
    for k, inst in enumerate(info["tail"]):   # every tail finger's current
        probes[f"tail_ids{k}"] = f"@n.xdc.x1.{inst.lower()}.n{NMOS}[ids]"
    if not info["tail"] or not info["pair_a"]:
        warnings.append("tail or pair device not found at the subckt's top level: no headroom")

    tran_vecs = []
    for k in range(len(slews)):
        tran_vecs += [f"v(a{k})", f"v(an{k})"]
    for fo in (1, 4):
        tran_vecs += [f"v(z_fo{fo})", f"v(zn_fo{fo})"]
    for i in range(len(NLDM_SLEWS)):
        for j in range(len(NLDM_LOADS)):
            tran_vecs += [f"v(z_n{i}{j})", f"v(zn_n{i}{j})"]
    opvecs = ["v(rfn)", "v(rfp)", "v(rep)", "v(zdc)", "v(zndc)", "i(vs_dc)"] + list(probes.values())
    cap_vecs = [f"i(vac_{pin.lower()}_{st})" for pin in CAP_PINS for st in "hl"]
    save = " ".join([*cap_vecs, "v(vd)", "v(zdc)", "v(zndc)", "i(vs_dc)", "v(rfn)", "v(rfp)", "v(rep)",
                     *tran_vecs, *probes.values()])
    lines.append(f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save {save}
op
wrdata op.txt {' '.join(opvecs)}
dc Vdiff {_f(-sw)} {_f(sw)} {_f(DC_STEP)}
wrdata dc.txt v(vd) v(zdc) v(zndc) i(vs_dc)
ac lin 1 {_f(CAP_FREQ)} {_f(CAP_FREQ)}
wrdata ac.txt {' '.join(f"imag({v})" for v in cap_vecs)}
tran 1p {_f(t_stop)} 0 {_f(TRAN_TMAX)}
wrdata tran.txt {' '.join(tran_vecs)}
quit
.endc
.end
""")
    _ngspice(run_dir, "".join(lines), "bench")

    # ---- DC results ----------------------------------------------------------
    op = _read_wrdata(run_dir / "op.txt")
    g = lambda key: float(op[key][0])  # noqa: E731
    dc = _read_wrdata(run_dir / "dc.txt")
    vd = dc["v(vd)"]
    vdiff = dc["v(zdc)"] - dc["v(zndc)"]
    dhi, dlo = float(vdiff[-1]), float(vdiff[0])
    gain = float(np.max(np.abs(np.gradient(vdiff, vd))))
    # supply current of the cell: the mean of both static states (A high / low)
    idd = float(np.mean(np.abs([dc["i(vs_dc)"][0], dc["i(vs_dc)"][-1]])))
    v_low_zn = float(dc["v(zndc)"][-1])   # A high: ZN low
    v_low_z = float(dc["v(zdc)"][0])      # A low: Z low
    v_high = float(0.5 * (dc["v(zdc)"][-1] + dc["v(zndc)"][0]))
    swing = 0.5 * (dhi - dlo)
    head = {}
    if "tail_vds" in probes and "pair_vds" in probes:
        # abs(): an extracted device may have drain and source swapped
        vds_t, vdsat_t = abs(g(probes["tail_vds"].lower())), abs(g(probes["tail_vdss"].lower()))
        vds_p = abs(g(probes["pair_vds"].lower()))
        v_low = g("v(zndc)")
        head = {
            "vds_pair_on_v": vds_p,
            "vds_tail_v": vds_t,
            "vdsat_tail_v": vdsat_t,
            "headroom_v": v_low - vds_p - vdsat_t,  # VDD - swing - Vds(pair) - Vdsat(tail)
            "margin_v": vds_t - vdsat_t,
            "ids_tail_a": sum(abs(g(probes[f"tail_ids{k}"].lower()))
                              for k in range(len(info["tail"]))),
        }
    bias = {"rfn_v": g("v(rfn)"), "rfp_v": g("v(rfp)"), "replica_out_v": g("v(rep)"),
            "replica_target_v": vlo,
            "x1_copies_um": {r: [list(u) for u in x1_copy(spec, r, info["geometry"].get(r, []))]
                             for r in ("tail", "pair", "load")}}
    if abs(bias["replica_out_v"] - vlo) > 5e-3:
        warnings.append(f"replica output {bias['replica_out_v']:.3f} V misses {vlo:.3f} V")
    if bias["rfp_v"] <= 1e-3 or bias["rfp_v"] >= c.vdd - 1e-3:
        warnings.append(f"replica RFP clamped at {bias['rfp_v']:.3f} V")

    # ---- pin capacitances (mean of both input states) ------------------------
    acd = _read_wrdata(run_dir / "ac.txt")
    pin_cap = {}
    for pin in CAP_PINS:
        cs = []
        for st in "hl":
            key = f"i(vac_{pin.lower()}_{st})"
            im = acd.get(f"imag({key})")
            if im is None:
                raise TallyError(str(run_dir / "ac.txt"), key, "missing in AC output")
            cs.append(abs(float(im[0])) / (2 * math.pi * CAP_FREQ))
        pin_cap[pin] = float(np.mean(cs))

    # ---- transient results ------------------------------------------------
    tr = _read_wrdata(run_dir / "tran.txt")
    t = tr["time"]
    res_edges = {}
    for fo in (1, 4):
        vin = tr[f"v(a{kdef})"] - tr[f"v(an{kdef})"]
        vout = tr[f"v(z_fo{fo})"] - tr[f"v(zn_fo{fo})"]
        res_edges[fo] = _edge_metrics(t, vin, vout, dhi, dlo, t_rise, t_fall)
        _check_settled(t, vout, dhi, dlo, t_fall, t_stop, f"FO{fo}", warnings)
    nl = {key: [[math.nan] * len(NLDM_LOADS) for _ in NLDM_SLEWS]
          for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for i, s in enumerate(NLDM_SLEWS):
        k = slews.index(s)
        vin = tr[f"v(a{k})"] - tr[f"v(an{k})"]
        for j in range(len(NLDM_LOADS)):
            vout = tr[f"v(z_n{i}{j})"] - tr[f"v(zn_n{i}{j})"]
            m = _edge_metrics(t, vin, vout, dhi, dlo, t_rise, t_fall)
            _check_settled(t, vout, dhi, dlo, t_fall, t_stop, f"NLDM {i},{j}", warnings)
            nl["cell_rise"][i][j], nl["rise_transition"][i][j] = m["rise"]
            nl["cell_fall"][i][j], nl["fall_transition"][i][j] = m["fall"]

    res = {
        "corner": c.name, "vdd_v": c.vdd, "temp_c": c.temp,
        "netlist": str(netlist_path), "subckt": subckt,
        "input_slew_s": INPUT_SLEW,
        "tail_current_a": idd,
        "swing_v": swing,
        "diff_high_v": dhi, "diff_low_v": dlo,
        "v_low_v": 0.5 * (v_low_z + v_low_zn), "v_low_z_v": v_low_z, "v_low_zn_v": v_low_zn,
        "v_high_v": v_high,
        "dc_gain": gain,
        "pin_cap_f": pin_cap,
        "input_cap_f": max(pin_cap["A"], pin_cap["AN"]),
        "bias_cap_f": max(pin_cap["RFN"], pin_cap["RFP"]),
        "bias": bias,
        "headroom": head,
    }
    for fo in (1, 4):
        for kind in ("rise", "fall"):
            d, s = res_edges[fo][kind]
            res[f"delay_fo{fo}_{kind}_s"] = d
            res[f"slew_fo{fo}_{kind}_s"] = s
    res["nldm"] = {"input_slew_s": list(NLDM_SLEWS), "load_f": list(NLDM_LOADS),
                   "slew_thresholds": [SLEW_LO, SLEW_HI], "delay_threshold": 0.5, **nl}
    # the FO1 copy's transient as a step sequence (A from the OP, 0->1, 1->0):
    # the stimulus and the measured output at the end of each step, which
    # verify/verilog_vs_spice replays on the built Verilog model
    vfo1 = tr["v(z_fo1)"] - tr["v(zn_fo1)"]
    bit = lambda when: int(float(np.interp(when, t, vfo1)) > 0)  # noqa: E731
    res["transitions"] = {
        "n": 2,
        "stimulus": {"ramp_s": _ramp(INPUT_SLEW), "t_stop_s": t_stop,
                     "inputs": {"A": {"init": 0, "edges": [(t_rise, 1), (t_fall, 0)]}}},
        "initial": {"t_sample_s": t_rise - 1e-12, "out_measured": bit(t_rise - 1e-12)},
        "per_transition": [
            {"at": "A 0->1", "t_sample_s": t_fall - 1e-12, "out_measured": bit(t_fall - 1e-12)},
            {"at": "A 1->0", "t_sample_s": t_stop - 1e-12, "out_measured": bit(t_stop - 1e-12)}]}

    # ---- maximum toggle rate (bisection) -----------------------------------
    d_fo1 = np.nanmean([res["delay_fo1_rise_s"], res["delay_fo1_fall_s"]])
    res["toggle_max_hz"] = _toggle(spec, c, run_dir, dhi, dlo, d_fo1, warnings, info["geometry"])
    res["warnings"] = warnings
    return res


def _check_settled(t, vout, dhi, dlo, t_fall, t_stop, what, warnings):
    span = dhi - dlo
    for t_end, target in ((t_fall, dhi), (t_stop, dlo)):
        v = float(np.interp(t_end, t, vout))
        if abs(v - target) > 0.02 * span:
            warnings.append(f"{what}: output not settled at {t_end * 1e12:.0f} ps "
                            f"({v:.3f} V vs {target:.3f} V)")


def _toggle_run(spec: CellSpec, c: Corner, run_dir: Path, f: float, dhi: float,
                dlo: float, geom: dict) -> float:
    """Peak-to-peak differential output (fraction of full) at input frequency f."""
    vhi, vlo = c.vdd, c.vdd - spec.target_swing
    period = 1.0 / f
    ramp = min(_ramp(INPUT_SLEW), period / 4)
    ncyc = 8
    edges = []
    t0 = 20e-12
    for n in range(ncyc):
        edges += [(t0 + n * period, 1), (t0 + n * period + period / 2, 0)]
    t_stop = t0 + ncyc * period
    deck = (_header(c, "dut.spice") + _bias_section(spec, c, geom) +
            _pwl_pair("in", "a", "an", vhi, vlo, edges, ramp) +
            "Xt a an z zn rfn rfp vdd 0 tt_dut\n"
            "Xt_ld z zn lz lzn rfn rfp vdd 0 tt_dut\n"
            f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(z) v(zn)
tran 1p {_f(t_stop)} 0 {_f(min(TRAN_TMAX, period / 40))}
wrdata toggle.txt v(z) v(zn)
quit
.endc
.end
""")
    _ngspice(run_dir, deck, "toggle")
    tr = _read_wrdata(run_dir / "toggle.txt")
    t = tr["time"]
    v = tr["v(z)"] - tr["v(zn)"]
    sel = t >= t_stop - 2 * period
    pp = float(np.max(v[sel]) - np.min(v[sel]))
    return pp / (dhi - dlo)


def _toggle(spec, c, run_dir, dhi, dlo, d_fo1, warnings, geom) -> float:
    """Highest input frequency at which the output still reaches 80 % swing."""
    if not (d_fo1 > 0):
        warnings.append("no FO1 delay: toggle rate not measured")
        return math.nan
    tau = d_fo1 / math.log(2)
    f_lo, f_hi = 1 / (20 * tau), 1 / (1.5 * tau)
    if _toggle_run(spec, c, run_dir, f_lo, dhi, dlo, geom) < TOGGLE_FRACTION:
        warnings.append("toggle: fails at the lowest frequency tried")
        return math.nan
    if _toggle_run(spec, c, run_dir, f_hi, dhi, dlo, geom) >= TOGGLE_FRACTION:
        warnings.append("toggle: passes at the highest frequency tried (lower bound)")
        return f_hi
    for k in range(TOGGLE_STEPS):
        f = math.sqrt(f_lo * f_hi)
        if _toggle_run(spec, c, run_dir, f, dhi, dlo, geom) >= TOGGLE_FRACTION:
            f_lo = f
        else:
            f_hi = f
    return f_lo
