"""Cell LVS with the kit's KLayout deck.

run_lvs.py exits 0 even when the netlists differ: the verdict is read from
the .lvsdb (KLayout's cross-reference) and cross-checked with the log.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..errors import TallyError
from .drc import kit_python, pdk_dir

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def _lvsdb_verdict(path: Path) -> tuple[bool | None, str]:
    """(match?, detail) from an .lvsdb via klayout.db; None if it cannot be read."""
    try:
        import klayout.db as kdb
    except ImportError:
        return None, "klayout.db not importable"
    try:
        lvs = kdb.LayoutVsSchematic()
        lvs.read(str(path))
        xref = lvs.xref()
    except Exception as e:  # noqa: BLE001 - a broken file is reported, not raised
        return None, f"cannot read {path.name}: {e}"
    bad = []
    warn = []
    n = 0
    for cp in xref.each_circuit_pair():
        n += 1
        st = cp.status()
        if st == kdb.NetlistCrossReference.MatchWithWarning:
            warn.append((cp.first() or cp.second()).name)
        elif st != kdb.NetlistCrossReference.Match:
            a, b = cp.first(), cp.second()
            name = (a or b).name if (a or b) else "?"
            nets = sum(1 for x in xref.each_net_pair(cp)
                       if x.status() != kdb.NetlistCrossReference.Match)
            devs = sum(1 for x in xref.each_device_pair(cp)
                       if x.status() != kdb.NetlistCrossReference.Match)
            pins = sum(1 for x in xref.each_pin_pair(cp)
                       if x.status() != kdb.NetlistCrossReference.Match)
            bad.append(f"{name}: {cp.status()} ({nets} nets, {devs} devices, "
                       f"{pins} pins differ)")
    if n == 0:
        return None, "lvsdb has no circuit pairs"
    if bad:
        return False, "; ".join(bad)
    extra = f" ({len(warn)} with warnings: {', '.join(warn)})" if warn else ""
    return True, f"{n} circuit(s) match{extra}"


def run_lvs(gds, cdl, cell: str, run_dir) -> tuple[bool, str]:
    """Compare `cell` of `gds` with the subckt `cell` in `cdl`.

    Returns (passed, one-line summary).  Raises TallyError when the deck is
    missing or it wrote neither a report nor a verdict.
    """
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = pdk_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.exists():
        raise TallyError(str(deck), "(lvs)", "kit LVS runner missing")
    for p, what in ((gds, "(gds)"), (cdl, "(cdl)")):
        if not p.exists():
            raise TallyError(str(p), what, "file missing")
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={cell}", "--run_mode=deep", f"--run_dir={run_dir}"]
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    except OSError as e:
        raise TallyError(cmd[0], "(lvs)", f"cannot start: {e.strerror}") from None
    out = proc.stdout + proc.stderr
    (run_dir / "run_lvs.stdout").write_text(out)
    logs = "\n".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    text = out + "\n" + logs
    log_match = MATCH in text
    log_mismatch = MISMATCH in text
    dbs = sorted(run_dir.glob("*.lvsdb"))
    db_ok, db_detail = (None, "no .lvsdb written")
    if dbs:
        db_ok, db_detail = _lvsdb_verdict(dbs[0])
    if db_ok is None and not (log_match or log_mismatch):
        tail = out.strip().splitlines()[-3:]
        raise TallyError(str(run_dir), "(lvs)",
                         f"no LVS verdict ({db_detail}; exit {proc.returncode}): {' | '.join(tail)}")
    # Pass only if every source that spoke says match and none says mismatch.
    passed = (db_ok is not False) and log_match and not log_mismatch
    verdict = "match" if passed else "MISMATCH"
    if log_mismatch:
        db_detail = f"deck log: {MISMATCH}; lvsdb: {db_detail}"
    return passed, f"LVS {verdict}: {db_detail}" + ("" if log_match or log_mismatch else " (no verdict line in log)")
