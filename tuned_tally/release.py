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


def summary(build: Path, cells: list[str]) -> str:
    """One row per cell from the extracted figures (tt and ss)."""
    rows = ["| cell | area um2 | I tt uA | swing tt/ss mV | gain tt/ss | FO1 tt/ss ps | "
            "FO4 tt/ss ps | toggle tt GHz | headroom margin ss mV |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c in cells:
        f = build / c / f"{c}.json"
        if not f.exists():
            continue
        r = json.loads(f.read_text())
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


if __name__ == "__main__":
    release(Path(sys.argv[1]), sys.argv[2:])
    (ROOT / "reports" / "library.md").write_text(summary(Path(sys.argv[1]), sys.argv[2:]))
