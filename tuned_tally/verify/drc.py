"""Cell DRC with the kit's KLayout deck (density rules off: a lone cell always fails them)."""
from __future__ import annotations

import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..errors import TallyError


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TallyError("environment", "PDK_ROOT", "not set; point it at the folder holding ihp-sg13g2")
    d = Path(root) / "ihp-sg13g2"
    if not d.is_dir():
        raise TallyError("environment", "PDK_ROOT", f"{d} does not exist")
    return d


def kit_python() -> str:
    """The Python for the kit's run_drc.py / run_lvs.py (needs klayout, pandas, docopt)."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def kpex_exe() -> Path:
    env = os.environ.get("TT_KPEX")
    if env:
        p = Path(env)
    else:
        p = Path(__file__).resolve().parents[2] / ".venv-kpex" / "bin" / "kpex"
    if not p.exists():
        raise TallyError("environment", "TT_KPEX", f"kpex not found at {p}")
    return p



def parse_lyrdb(path) -> dict[str, int]:
    """Rule name -> number of markers in a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise TallyError(str(path), "(lyrdb)", f"cannot read DRC report: {e}") from None
    counts: Counter[str] = Counter()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return dict(sorted(counts.items()))


DRC_THREADS = 2        # KLayout threads per kit DRC run
DRC_CRASH_RETRIES = 1  # reruns when the runner crashes without a verdict


def run_drc(gds, cell: str, run_dir) -> dict[str, int]:
    """Run the kit DRC (--no_density) on `cell` of `gds`.

    Returns rule name -> violation count; an empty dict means clean.
    Raises TallyError when the deck is missing or wrote no report.
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = pdk_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.exists():
        raise TallyError(str(deck), "(drc)", "kit DRC runner missing")
    if not gds.exists():
        raise TallyError(str(gds), "(gds)", "layout file missing")
    # Two threads: our layouts are a cell or a row, and KLayout's tiled DRC
    # at 8 threads segfaulted once in a CI run (exit 11, no report).
    cmd = [kit_python(), str(deck), f"--path={gds}", f"--topcell={cell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}"]
    for _attempt in range(1 + DRC_CRASH_RETRIES):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
        except OSError as e:
            raise TallyError(cmd[0], "(drc)", f"cannot start: {e.strerror}") from None
        (run_dir / "run_drc.stdout").write_text(proc.stdout + proc.stderr)
        reports = sorted(run_dir.glob("*.lyrdb"))
        counts: Counter[str] = Counter()
        for r in reports:
            counts.update(parse_lyrdb(r))
        # a crash of the runner is not a verdict: the same deck runs again
        crashed = not reports or proc.returncode not in (0, 1) or (
            proc.returncode == 1 and not counts)
        if not crashed:
            break
    if not reports:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise TallyError(str(run_dir), "(drc)",
                         f"no .lyrdb written (exit {proc.returncode}): {' | '.join(tail)}")
    if crashed:
        raise TallyError(str(run_dir), "(drc)",
                         f"DRC exit {proc.returncode} without markers; see run_drc.stdout")
    return dict(sorted(counts.items()))
