"""Cell DRC with the kit's KLayout deck (density rules off: a lone cell always fails them)."""
from __future__ import annotations

import os
import re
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



def lyrdb_markers(path) -> list[tuple[str, str, str]]:
    """(rule, cell, first value text) of every marker in a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise TallyError(str(path), "(lyrdb)", f"cannot read DRC report: {e}") from None
    items = root.find("items")
    return [((item.findtext("category") or "?").strip().strip("'"),
             (item.findtext("cell") or "").strip(),
             (item.findtext("values/value") or "").strip())
            for item in (items if items is not None else [])]


def parse_lyrdb(path) -> dict[str, int]:
    """Rule name -> number of markers in a KLayout report database."""
    return dict(sorted(Counter(rule for rule, _c, _v in lyrdb_markers(path)).items()))


DRC_THREADS = 2        # KLayout threads per kit DRC run
DRC_CRASH_RETRIES = 2  # reruns when a run did not finish every deck

# the runner's last word (check_drc_results), after every deck has run
_VERDICT = re.compile(r"KLayout DRC Check (Passed|Failed)")
# a deck that did not finish: its exception logged (parallel mode merges the
# other reports as if complete), raised (single mode), or the process killed
_CRASH = re.compile(r"generated an exception|Traceback \(most recent call last\)|"
                    r"Segmentation fault|core dumped|SIGSEGV|died with <Signals|"
                    r"Fatal Python error|Error parsing '", re.I)


def _unfinished(returncode: int, log: str, reports: list[Path], n_markers: int) -> str | None:
    """Why a kit DRC run is not a verdict, or None when it finished every deck:
    the final Passed/Failed line present, no crash text, the exit code and
    the report's markers consistent with that line, a .lyrdb written."""
    m = _CRASH.search(log)
    if m:
        return f"crash text {m.group(0)!r} in the log"
    verdicts = _VERDICT.findall(log)
    if not verdicts:
        return f"exit {returncode} without a final Passed/Failed line"
    final = verdicts[-1]
    if returncode != (0 if final == "Passed" else 1):
        return f"exit {returncode} after 'Check {final}'"
    if not reports:
        return f"'Check {final}' without a .lyrdb"
    if (final == "Failed") != (n_markers > 0):
        return f"'Check {final}' with {n_markers} markers in the .lyrdb"
    return None


def _run_kit_drc(gds, cell: str, run_dir, run_mode: str = "deep"):
    """The kit DRC (--no_density) on `cell` of `gds`: (rule -> count, markers).
    `run_mode` is the kit runner's: deep (hierarchical) or flat.

    A run is read only when it finished every deck (`_unfinished`); one that
    did not is run again, DRC_CRASH_RETRIES times, and then raises TallyError:
    a crash is an error, never a verdict."""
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
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}",
           f"--run_mode={run_mode}"]
    why = None
    for old in run_dir.glob("run_drc.unfinished*.stdout"):
        old.unlink()
    for attempt in range(1 + DRC_CRASH_RETRIES):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
        except OSError as e:
            raise TallyError(cmd[0], "(drc)", f"cannot start: {e.strerror}") from None
        log = proc.stdout + proc.stderr
        (run_dir / "run_drc.stdout").write_text(log)
        reports = sorted(run_dir.glob("*.lyrdb"))
        try:
            markers = [m for r in reports for m in lyrdb_markers(r)]
        except TallyError as e:
            why = f"unreadable .lyrdb ({e})"
        else:
            why = _unfinished(proc.returncode, log, reports, len(markers))
        if why is None:
            return dict(sorted(Counter(rule for rule, _c, _v in markers).items())), markers
        (run_dir / f"run_drc.unfinished{attempt + 1}.stdout").write_text(log)
    raise TallyError(str(run_dir), "(drc)",
                     f"kit DRC did not finish every deck in {1 + DRC_CRASH_RETRIES} runs "
                     f"(last: {why}); see run_drc.unfinished*.stdout")


def run_drc(gds, cell: str, run_dir) -> dict[str, int]:
    """Run the kit DRC (--no_density) on `cell` of `gds`.

    Returns rule name -> violation count; an empty dict means clean.
    Raises TallyError when the deck is missing or wrote no report.
    """
    return _run_kit_drc(gds, cell, run_dir)[0]


BATCH_GAP_UM = 20.0    # between layouts of a batch: beyond every kit spacing rule


def run_drc_batch(layouts: list[tuple[Path, str]], run_dir, top: str = "drc_batch"
                  ) -> dict[str, dict[str, int]]:
    """One kit DRC run over several small layouts, each `(gds, top cell)`,
    stacked BATCH_GAP_UM apart in one GDS; rule -> count per layout.

    The kit runner costs ~20 s of start-up per call whatever the layout, so
    rows checked for abutment go through it together.  A marker is charged
    to the layout whose cell holds it (deep mode reports it in the lowest
    cell that contains the shapes involved); one in a shared leaf cell is
    charged to every layout that uses that cell; one at the batch top, to
    the layout under its first point.  Layouts must agree on the cells they
    share by name (the first read is kept).
    """
    import klayout.db as kdb
    from ..layout.gds import save_options
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    batch = ly.create_cell(top)
    opt = kdb.LoadLayoutOptions()
    opt.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    y, boxes, uses = 0.0, {}, {}
    for gds, name in layouts:
        if ly.cell(name) is not None:
            raise TallyError(str(gds), name, "two layouts of a DRC batch share a top name")
        ly.read(str(gds), opt)
        c = ly.cell(name)
        if c is None:
            raise TallyError(str(gds), name, "cell not in GDS")
        bb = c.dbbox()
        t = kdb.DTrans(-bb.left, y - bb.bottom)
        batch.insert(kdb.DCellInstArray(c.cell_index(), t))
        boxes[name] = bb.transformed(t)
        uses[name] = {ly.cell(i).name for i in c.called_cells()}
        y += bb.height() + BATCH_GAP_UM
    for extra in [c for c in ly.top_cells() if c.name != top]:
        extra.prune_cell()      # cells a source GDS held but no layout uses
    gds = run_dir / f"{top}.gds"
    ly.write(str(gds), save_options())
    _counts, markers = _run_kit_drc(gds, top, run_dir / "drc")
    per: dict[str, Counter] = {name: Counter() for _g, name in layouts}
    for rule, cell, value in markers:
        if cell in per:
            owners = [cell]
        elif cell == top:
            m = re.search(r"(-?[0-9.]+),(-?[0-9.]+)", value)
            p = kdb.DPoint(float(m.group(1)), float(m.group(2))) if m else None
            owners = [n for n, b in boxes.items() if p is not None and b.enlarged(1, 1).contains(p)]
            owners = owners or list(per)
        else:
            owners = [n for n, u in uses.items() if cell in u] or list(per)
        for n in owners:
            per[n][rule] += 1
    return {n: dict(sorted(c.items())) for n, c in per.items()}
