"""Parasitic extraction with klayout-pex (2.5D engine, coupling capacitances).

kpex runs its own LVS first (net names come from the layout labels); its
verdict is written to kpex_lvs.txt but not used: see below.  The returned SPICE file
holds `.subckt <cell>` with X cards for the kit devices (ngspice-ready); its
port order is the layout's: connect to it by pin name.
"""
from __future__ import annotations

import hashlib
import shutil
import subprocess
from pathlib import Path

from ..errors import TallyError
from .drc import kpex_exe

MISMATCH = "Netlists don't match"


def extract(gds, cdl, cell: str, out_dir, threads: int = 1) -> Path:
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    out_dir = Path(out_dir).resolve()
    for p, what in ((gds, "(gds)"), (cdl, "(cdl)")):
        if not p.exists():
            raise TallyError(str(p), what, "file missing")
    exe = kpex_exe()
    kp_dir = out_dir / "kpex"
    # kpex caches its LVS by layout path: start clean so a changed GDS at the
    # same path is never answered from the cache.
    if kp_dir.exists():
        shutil.rmtree(kp_dir)
    kp_dir.mkdir(parents=True)
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--schematic", str(cdl), "--2.5D", "--mode", "CC", "--out-dir", str(kp_dir),
           "--threads", str(threads)]
    try:
        proc = subprocess.run(cmd, cwd=out_dir, capture_output=True, text=True)
    except OSError as e:
        raise TallyError(str(exe), "(kpex)", f"cannot start: {e.strerror}") from None
    log = proc.stdout + proc.stderr
    (out_dir / "kpex.stdout").write_text(log)
    # kpex's own LVS keeps parallel fingers apart (combine_devices=false), so a
    # fingered layout "mismatches" a CDL with total widths even when the kit
    # LVS (run_lvs, the sign-off) matches.  Its verdict is recorded, not used.
    lvs_logs = "".join(p.read_text(errors="replace") for p in kp_dir.rglob("*_lvs.log"))
    (out_dir / "kpex_lvs.txt").write_text(
        ("mismatch (fingers are not merged by kpex's LVS; sign-off is the kit LVS)\n"
         if MISMATCH in lvs_logs else "match\n"))
    found = sorted(kp_dir.rglob(f"{cell}_k25d_pex_netlist.spice"),
                   key=lambda p: p.stat().st_mtime)
    if proc.returncode != 0 or not found:
        tail = [ln for ln in log.strip().splitlines() if ln.strip()][-3:]
        raise TallyError(str(gds), cell,
                         f"kpex wrote no netlist (exit {proc.returncode}): {' | '.join(tail)}")
    from ..characterize.bench import subckt_info, to_ngspice
    text = found[-1].read_text()
    subckt_info(text, cell)  # raises if .subckt <cell> is absent
    out = out_dir / f"{cell}_pex.spice"
    out.write_text(f"* {cell}: kpex 2.5D CC extraction of {gds.name} (canonical order)\n"
                   + canonical_subckt(to_ngspice(text), cell))
    return out


WL_ROUNDS = 8   # refinement rounds: a node's name sees devices this many hops away


def _digest(obj) -> str:
    return hashlib.sha1(repr(obj).encode()).hexdigest()[:16]


def _mos_sides(nodes: list[str], params: tuple) -> tuple | None:
    """A 4-terminal MOS as (gate, bulk, {drain/source side: (node, area, perimeter)},
    other params); None for another card.  Drain and source are the same
    terminal seen from either end, and kpex names them either way round."""
    kv = dict(p.split("=", 1) for p in params)
    if len(nodes) != 4 or not {"as", "ad", "ps", "pd"} <= kv.keys():
        return None
    d, g, s_, b = nodes
    other = tuple(sorted(p for p in params if p.split("=", 1)[0] not in ("as", "ad", "ps", "pd")))
    return g, b, [(d, kv["ad"], kv["pd"]), (s_, kv["as"], kv["ps"])], other


def canonical_subckt(text: str, cell: str) -> str:
    """`cell`'s subcircuit with ports sorted, internal nodes named n1.. and
    elements sorted, so that one layout always gives the same text.

    kpex numbers its internal nets (kpx_N), orders devices and ports, and
    picks a MOS's drain and source differently from run to run (the
    capacitor values are the same); ngspice follows the text's order, so the
    figures moved by up to 3 %.  Internal nodes are ordered by a
    Weisfeiler-Lehman label over the element graph (element kind, model and
    parameters, terminal role, the ports' names; drain and source as one
    role); nodes still tied after WL_ROUNDS are interchangeable as far as the
    circuit shows.  A MOS is written with the lower-named side as drain."""
    from ..characterize.bench import _split_card, subckt_cards
    ports, raw = subckt_cards(text, cell)
    elems = []
    for tok in raw:
        kind = tok[0][0].lower()
        if kind in "xm":
            nodes, model, params = _split_card(tok[1:])
            mos = _mos_sides(nodes, tuple(params))
            if mos:
                g, b, sides, other = mos
                elems.append(("mos", kind, model, other, g, b, sides))
            else:
                elems.append(("card", kind, model, tuple(params), nodes))
        else:   # two-terminal R / C / L: orientation carries no meaning
            elems.append(("two", kind, tuple(tok[3:]), sorted(tok[1:3])))
    port_set = set(ports)

    def terminals(e):
        """(node, role) of every terminal of an element."""
        if e[0] == "mos":
            return [(e[4], "g"), (e[5], "b")] + [(n, ("ds", a, pr)) for n, a, pr in e[6]]
        if e[0] == "card":
            return [(n, i) for i, n in enumerate(e[4])]
        return [(n, "two") for n in e[3]]

    def signature(e, label):
        if e[0] == "mos":
            return (e[:4], label[e[4]], label[e[5]],
                    sorted((label[n], a, pr) for n, a, pr in e[6]))
        if e[0] == "card":
            return (e[:4], [label[n] for n in e[4]])
        return (e[:3], sorted(label[n] for n in e[3]))

    label = {n: (n if n in port_set else "") for e in elems for n, _r in terminals(e)}
    incid: dict[str, list] = {n: [] for n in label}
    for i, e in enumerate(elems):
        for n, role in terminals(e):
            incid[n].append((i, role))
    for _ in range(WL_ROUNDS):
        esig = [_digest(signature(e, label)) for e in elems]
        label = {n: (n if n in port_set else
                     _digest((label[n], sorted((esig[i], repr(role)) for i, role in incid[n]))))
                 for n in label}
    internal = sorted((n for n in label if n not in port_set), key=lambda n: label[n])
    rename = {n: f"n{i + 1}" for i, n in enumerate(internal)}
    rename.update({p: p for p in port_set})
    cards = []
    for e in elems:
        if e[0] == "mos":
            (d, ad, pd), (s_, as_, ps) = sorted(((rename[n], a, pr) for n, a, pr in e[6]))
            cards.append((e[1], [d, rename[e[4]], s_, rename[e[5]]],
                          [e[2], *e[3], f"as={as_}", f"ad={ad}", f"ps={ps}", f"pd={pd}"]))
        elif e[0] == "card":
            cards.append((e[1], [rename[n] for n in e[4]], [e[2], *e[3]]))
        else:
            cards.append((e[1], sorted(rename[n] for n in e[3]), list(e[2])))
    cards.sort()
    count: dict[str, int] = {}
    body = []
    for k, nodes, rest in cards:
        count[k] = count.get(k, 0) + 1
        body.append(" ".join([f"{k.upper()}{count[k]}", *nodes, *rest]))
    return "\n".join([f".SUBCKT {cell} {' '.join(sorted(ports))}", *body, f".ENDS {cell}", ""])
