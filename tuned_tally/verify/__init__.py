"""Cell sign-off: kit DRC (no density), kit LVS, kpex extraction."""
from __future__ import annotations

import json
from pathlib import Path

from .drc import run_drc
from .extract import extract
from .lvs import run_lvs

__all__ = ["run_drc", "run_lvs", "extract", "verify"]


def drc_report_lines(cell: str, gds, drc: dict) -> list[str]:
    """Head of a sign-off report: the cell, then DRC clean or rule -> count."""
    lines = [f"cell {cell}  ({gds})"]
    if drc:
        lines.append(f"DRC: {sum(drc.values())} violation(s) in {len(drc)} rule(s)")
        lines += [f"  {rule:24s} {n}" for rule, n in drc.items()]
    else:
        lines.append("DRC: clean (kit deck, density rules off for a lone cell)")
    return lines


def verify(gds, cdl, cell: str, run_dir) -> tuple[bool, str]:
    """DRC then LVS of one cell; (ok, report text listing rules and verdict)."""
    run_dir = Path(run_dir)
    drc = run_drc(gds, cell, run_dir / "drc")
    passed, summary = run_lvs(gds, cdl, cell, run_dir / "lvs")
    lines = drc_report_lines(cell, gds, drc)
    lines.append(summary)
    ok = not drc and passed
    lines.append("VERIFY: PASS" if ok else "VERIFY: FAIL")
    # the figures, for tests and reports to read without re-running the decks
    (run_dir / "verify.json").write_text(json.dumps(
        {"cell": cell, "drc": drc, "lvs_pass": passed, "lvs": summary, "ok": ok}, indent=1))
    return ok, "\n".join(lines) + "\n"
