"""Characterize an MCML cell with ngspice and the kit models (see bench.py)."""
from __future__ import annotations

from pathlib import Path

from ..spec import CellSpec
from .bench import CORNERS, run_corner, run_corners
from .datasheet import read_results_json, write_datasheet, write_results_json

__all__ = ["characterize", "CORNERS", "write_datasheet", "write_results_json",
           "read_results_json"]


def characterize(spec: CellSpec, netlist_path, subckt_name: str, run_dir,
                 corners=("tt", "ss", "ff"), jobs: int | None = None) -> dict:
    """Run the bench at each corner (own folder run_dir/<corner>).

    Works for the schematic CDL and for an extracted netlist (ports by name).
    Returns {corner: results}; see bench.run_corner for the keys (SI units).
    Corners run in parallel, at most `jobs` at once (env TT_JOBS, default 2).
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_corners(lambda c: run_corner(spec, netlist_path, subckt_name, run_dir / c, c),
                       corners, jobs)
