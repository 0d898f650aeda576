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


def batch_drc_counts(drc_json, cell: str) -> dict[str, int]:
    """The cell's rule -> count from a library DRC batch (`tuned-tally drc`)."""
    from ..errors import TallyError
    try:
        per = json.loads(Path(drc_json).read_text())["cells"]
    except (OSError, ValueError, KeyError) as e:
        raise TallyError(str(drc_json), "cells", f"cannot read the DRC batch: {e}") from None
    if cell not in per:
        raise TallyError(str(drc_json), "cells", f"{cell} was not in the DRC batch")
    return per[cell]


def cell_drc(gds, cell: str, run_dir, drc_json=None) -> dict[str, int]:
    """The cell's kit DRC verdict: its entry in the library batch `drc_json`
    (verify.drc.run_drc_batch, the same deck) or a run of its own."""
    return batch_drc_counts(drc_json, cell) if drc_json else run_drc(gds, cell, Path(run_dir) / "drc")


def verify(gds, cdl, cell: str, run_dir, drc_json=None) -> tuple[bool, str]:
    """DRC then LVS of one cell; (ok, report text listing rules and verdict).
    With `drc_json` the DRC verdict is the cell's entry in a library batch
    run of the same kit deck (verify.drc.run_drc_batch) instead of a run of
    its own."""
    run_dir = Path(run_dir)
    drc = cell_drc(gds, cell, run_dir, drc_json)
    passed, summary = run_lvs(gds, cdl, cell, run_dir / "lvs")
    lines = drc_report_lines(cell, gds, drc)
    lines.append(summary)
    ok = not drc and passed
    lines.append("VERIFY: PASS" if ok else "VERIFY: FAIL")
    # the figures, for tests and reports to read without re-running the decks
    (run_dir / "verify.json").write_text(json.dumps(
        {"cell": cell, "drc": drc, "lvs_pass": passed, "lvs": summary, "ok": ok}, indent=1))
    return ok, "\n".join(lines) + "\n"
