"""Collect the committed views: datasheets into reports/, LEF/Liberty/Verilog into library/.

Usage: python -m tuned_tally.release BUILD_DIR CELL...
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def release(build: Path, cells: list[str]) -> None:
    rep = ROOT / "reports"
    lib = ROOT / "library"
    for sub in ("lef", "lib", "verilog"):
        (lib / sub).mkdir(parents=True, exist_ok=True)
    rep.mkdir(exist_ok=True)
    for c in cells:
        d = build / c
        for src, dst in ((d / f"{c}.md", rep / f"{c}.md"),
                         (d / f"{c}.lef", lib / "lef" / f"{c}.lef"),
                         (d / f"{c}.v", lib / "verilog" / f"{c}.v"),
                         (d / "signoff.txt", rep / f"{c}.signoff.txt")):
            if src.exists():
                shutil.copyfile(src, dst)
        for old in (lib / "lib").glob(f"{c}*.lib"):
            old.unlink()   # a renamed corner file must not linger
        for f in d.glob(f"{c}*.lib"):
            shutil.copyfile(f, lib / "lib" / f.name)


def _results(build: Path, cells: list[str]):
    """(cell, its results JSON) for every cell the build characterized."""
    for c in cells:
        f = build / c / f"{c}.json"
        if f.exists():
            yield c, json.loads(f.read_text())


def summary(build: Path, cells: list[str]) -> str:
    """One row per cell from the extracted figures (tt and ss)."""
    rows = ["| cell | area um2 | I tt uA | swing tt/ss mV | gain tt/ss | FO1 tt/ss ps | "
            "FO4 tt/ss ps | toggle tt GHz | headroom margin ss mV |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c, r in _results(build, cells):
        if r.get("spec", {}).get("function") != "buf":
            continue   # logic and support cells have their own reports
        tt, ss = r["extracted"]["tt"], r["extracted"]["ss"]
        rows.append(
            f"| {c} | {r['area_um2']:.2f} | {tt['tail_current_a'] * 1e6:.1f} | "
            f"{tt['swing_v'] * 1e3:.0f} / {ss['swing_v'] * 1e3:.0f} | "
            f"{tt['dc_gain']:.2f} / {ss['dc_gain']:.2f} | "
            f"{tt['delay_fo1_rise_s'] * 1e12:.1f} / {ss['delay_fo1_rise_s'] * 1e12:.1f} | "
            f"{tt['delay_fo4_rise_s'] * 1e12:.1f} / {ss['delay_fo4_rise_s'] * 1e12:.1f} | "
            f"{tt['toggle_max_hz'] / 1e9:.2f} | {ss['headroom']['margin_v'] * 1e3:.0f} |")
    return ("# MCML library: extracted figures\n\n"
            "kpex 2.5D (CC) extraction, ngspice with the kit models; tt 1.2 V 27 C, "
            "ss 1.08 V 125 C. Per-corner detail and the schematic figures: NAME.md.\n\n"
            + "\n".join(rows) + "\n")


def _ps(x) -> str:
    return "-" if x is None else f"{x * 1e12:.0f}"


def logic_summary(build: Path, cells: list[str]) -> str:
    """reports/logic.md: one row per logic cell (extracted, tt and ss)."""
    rows = ["| cell | area um2 | I tt uA | swing tt/ss mV | delay min/max tt ps | "
            "delay min/max ss ps | spread tt/ss ps (bound) | toggle tt/ss GHz | "
            "headroom ss mV (tail margin) |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c, r in _results(build, cells):
        if r.get("spec", {}).get("function") in (None, "buf") or "extracted" not in r:
            continue
        ex = r["extracted"]
        tt, ss = ex.get("tt"), ex.get("ss")
        if not tt or not ss or "transitions" not in tt:
            continue
        ttr, ssr = tt["transitions"], ss["transitions"]
        tog = "-"
        if tt.get("toggle_max_hz"):
            tog = f"{tt['toggle_max_hz'] / 1e9:.2f} / {(ss.get('toggle_max_hz') or 0) / 1e9:.2f}"
        hd = ss.get("headroom") or {}
        head = "-" if not hd else f"{hd['headroom_v'] * 1e3:.0f} ({hd['margin_v'] * 1e3:.0f})"
        rows.append(
            f"| {c} | {r['area_um2']:.2f} | {tt['tail_current_a'] * 1e6:.1f} | "
            f"{tt['swing_v'] * 1e3:.0f} / {ss['swing_v'] * 1e3:.0f} | "
            f"{_ps(ttr['min_delay_s'])} / {_ps(ttr['max_delay_s'])} | "
            f"{_ps(ssr['min_delay_s'])} / {_ps(ssr['max_delay_s'])} | "
            f"{_ps(ttr['spread_s'])} / {_ps(ssr['spread_s'])} "
            f"({_ps(ttr['bound_s'])} / {_ps(ssr['bound_s'])}) | {tog} | {head} |")
    return ("# MCML logic cells: extracted figures\n\n"
            "kpex 2.5D (CC) extraction, ngspice with the kit models; tt 1.2 V 27 C, "
            "ss 1.08 V 125 C. Delays differential crossing to differential crossing over "
            "every input transition (combinational: all 2^N(2^N-1)); sequential cells: "
            "clock to Q over every (Q, D) history. Headroom at ss: VDD - swing - "
            "Vds(each level) - Vdsat(tail); in brackets the tail's Vds - Vdsat. "
            "Per-cell detail: NAME.md.\n\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    release(Path(sys.argv[1]), sys.argv[2:])
    (ROOT / "reports" / "library.md").write_text(summary(Path(sys.argv[1]), sys.argv[2:]))
    (ROOT / "reports" / "logic.md").write_text(logic_summary(Path(sys.argv[1]), sys.argv[2:]))
