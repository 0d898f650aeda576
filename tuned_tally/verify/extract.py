"""Parasitic extraction with klayout-pex (2.5D engine, coupling capacitances).

kpex runs its own LVS first (net names come from the layout labels); its
verdict is written to kpex_lvs.txt but not used: see below.  The returned SPICE file
holds `.subckt <cell>` with X cards for the kit devices (ngspice-ready); its
port order is the layout's: connect to it by pin name.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from ..errors import TallyError
from .drc import kpex_exe

MISMATCH = "Netlists don't match"


def extract(gds, cdl, cell: str, out_dir, threads: int = 1) -> Path:
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    out_dir = Path(out_dir).resolve()
    for p, what in ((gds, "(gds)"), (cdl, "(cdl)")):
        if not p.exists():
            raise TallyError(str(p), what, "file missing")
    exe = kpex_exe()
    kp_dir = out_dir / "kpex"
    # kpex caches its LVS by layout path: start clean so a changed GDS at the
    # same path is never answered from the cache.
    if kp_dir.exists():
        shutil.rmtree(kp_dir)
    kp_dir.mkdir(parents=True)
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--schematic", str(cdl), "--2.5D", "--mode", "CC", "--out-dir", str(kp_dir),
           "--threads", str(threads)]
    try:
        proc = subprocess.run(cmd, cwd=out_dir, capture_output=True, text=True)
    except OSError as e:
        raise TallyError(str(exe), "(kpex)", f"cannot start: {e.strerror}") from None
    log = proc.stdout + proc.stderr
    (out_dir / "kpex.stdout").write_text(log)
    # kpex's own LVS keeps parallel fingers apart (combine_devices=false), so a
    # fingered layout "mismatches" a CDL with total widths even when the kit
    # LVS (run_lvs, the sign-off) matches.  Its verdict is recorded, not used.
    lvs_logs = "".join(p.read_text(errors="replace") for p in kp_dir.rglob("*_lvs.log"))
    (out_dir / "kpex_lvs.txt").write_text(
        ("mismatch (fingers are not merged by kpex's LVS; sign-off is the kit LVS)\n"
         if MISMATCH in lvs_logs else "match\n"))
    found = sorted(kp_dir.rglob(f"{cell}_k25d_pex_netlist.spice"),
                   key=lambda p: p.stat().st_mtime)
    if proc.returncode != 0 or not found:
        tail = [ln for ln in log.strip().splitlines() if ln.strip()][-3:]
        raise TallyError(str(gds), cell,
                         f"kpex wrote no netlist (exit {proc.returncode}): {' | '.join(tail)}")
    from ..characterize.bench import subckt_info, to_ngspice
    text = found[-1].read_text()
    subckt_info(text, cell)  # raises if .subckt <cell> is absent
    out = out_dir / f"{cell}_pex.spice"
    out.write_text(f"* {cell}: kpex 2.5D CC extraction of {gds.name}\n" + to_ngspice(text))
    return out
