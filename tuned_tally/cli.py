"""Command line: tuned-tally cell | counter | drc | verify.

Bad input ends with one line on stderr naming the file and field, exit 2,
and no half-written output (every view is written to a temporary name first).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import TallyError


def _cmd_cell(args) -> int:
    from .flow import build_cell
    out = build_cell(Path(args.spec), Path(args.out), characterize=not args.no_char,
                     force=args.force)
    for p in out:
        print(p)
    return 0


def _cmd_counter(args) -> int:
    from .counter.build import build_counter
    out = build_counter(Path(args.spec), Path(args.out), Path(args.lib),
                        characterize=not args.no_char, force=args.force)
    for p in out:
        print(p)
    return 0


def _cmd_verify(args) -> int:
    from .verify import verify
    run_dir = Path(args.run_dir or Path("build") / "verify" / args.cell)
    ok, report = verify(Path(args.gds), Path(args.cdl), args.cell, run_dir,
                        drc_json=args.drc_json)
    print(report)
    return 0 if ok else 1


def _cmd_drc(args) -> int:
    """Kit DRC of every named cell of a build folder in one run of the deck."""
    import json
    import os
    from .verify.drc import run_drc_batch
    lib = Path(args.lib)
    layouts = []
    for cell in args.cells:
        gds = lib / cell / f"{cell}.gds"
        if not gds.exists():
            raise TallyError(str(gds), "(gds)", "layout file missing: build the cell first")
        layouts.append((gds, cell))
    per = run_drc_batch(layouts, lib / "drc")
    out = Path(args.out)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(json.dumps({"deck": "kit run_drc.py --no_density", "cells": per}, indent=1))
    os.replace(tmp, out)
    for c, n in per.items():
        print(f"{c}: {'clean' if not n else n}")
    # a dirty cell fails in its own sign-off (verify --drc-json), beside its LVS
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tuned-tally", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cell", help="build every view of one cell from its spec")
    c.add_argument("spec", help="cells/NAME.yaml")
    c.add_argument("--out", required=True, help="output folder")
    c.add_argument("--no-char", action="store_true",
                   help="skip extraction and characterization (layout loop only)")
    c.add_argument("--force", action="store_true", help="ignore the input-hash cache")
    c.set_defaults(func=_cmd_cell)
    k = sub.add_parser("counter", help="build a column counter from its counter spec")
    k.add_argument("spec", help="counters/NAME.yaml")
    k.add_argument("--out", required=True, help="output folder")
    k.add_argument("--lib", required=True, help="built library (CELL/CELL.gds per cell)")
    k.add_argument("--no-char", action="store_true",
                   help="layout, views and sign-off only (no extraction, simulation or "
                        "damaged copies)")
    k.add_argument("--force", action="store_true", help="ignore the input-hash cache")
    k.set_defaults(func=_cmd_counter)
    v = sub.add_parser("verify", help="kit DRC (no density) + kit LVS (deep)")
    v.add_argument("--gds", required=True)
    v.add_argument("--cdl", required=True)
    v.add_argument("--cell", required=True)
    v.add_argument("--run-dir", default=None)
    v.add_argument("--drc-json", default=None,
                   help="take the DRC verdict from a library batch (tuned-tally drc)")
    v.set_defaults(func=_cmd_verify)
    d = sub.add_parser("drc", help="kit DRC (no density) of many built cells in one run")
    d.add_argument("--lib", required=True, help="build folder holding CELL/CELL.gds")
    d.add_argument("--out", required=True, help="JSON: cell -> rule -> count")
    d.add_argument("cells", nargs="+")
    d.set_defaults(func=_cmd_drc)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
