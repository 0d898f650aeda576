"""Collect the committed views: datasheets into reports/, LEF/Liberty/Verilog into library/.

Usage: python -m tuned_tally.release BUILD_DIR CELL...
"""
from __future__ import annotations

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


if __name__ == "__main__":
    release(Path(sys.argv[1]), sys.argv[2:])
