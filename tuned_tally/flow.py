"""One cell from spec to every view, cached by a hash of its inputs.

The hash covers the spec text, the package sources, the versions of the
tools a view comes from (ngspice, klayout.db, kpex and its klayout,
PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, numpy, Python) and a digest of
the kit files a view depends on (ngspice models and .spiceinit, the KLayout
tech folder with the DRC/LVS decks): an unchanged cell is not rebuilt, and
a new tool or kit rebuilds every cell.  Views are written into a
temporary folder and moved into place only when every step has succeeded.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import platform
import re
import shutil
import subprocess
from pathlib import Path

from .errors import TallyError
from .spec import load_cell_spec

PKG = Path(__file__).resolve().parent


# modules that run after a cell's views are written (sign-off decks run on
# every `make`, the release and block steps read the views): they cannot
# change a view, so a change to them must not re-run every characterization
AFTER_VIEWS = {"cli.py", "release.py", "unmet.py", "catalogue.py", "verify/drc.py", "verify/lvs.py",
               "verify/block.py", "verify/support.py", "verify/kit_xor.py",
               "verify/verilog_vs_spice.py", "verify/abutment.py", "verify/lef_gds.py",
               "spec/counter_spec.py"}
# folders of later steps that read built cells and never shape one (the column
# counters tile the library's cells)
AFTER_VIEW_DIRS = ("counter/",)


def _sources_for(function: str | None):
    """Package sources that can shape a cell of `function`: everything but
    the modules of the other support families (a change to the replica bias
    must not re-run the logic cells) and the AFTER_VIEWS steps."""
    from .spec.cell_spec import SUPPORT_MODULES
    others = set(SUPPORT_MODULES.values()) - {SUPPORT_MODULES.get(function)}
    return [f for f in sorted(PKG.rglob("*.py"))
            if f.stem not in others and f.relative_to(PKG).as_posix() not in AFTER_VIEWS
            and not f.relative_to(PKG).as_posix().startswith(AFTER_VIEW_DIRS)]


# Python distributions whose code makes a view (read with importlib.metadata)
VIEW_DISTS = ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "klayout", "numpy")
# kit folders (under $PDK_ROOT/ihp-sg13g2) whose files a view depends on
KIT_PARTS = ("libs.tech/ngspice/models", "libs.tech/ngspice/.spiceinit", "libs.tech/klayout/tech")


@functools.lru_cache(maxsize=None)
def _tool_versions() -> tuple[str, ...]:
    """Version strings of the tools behind the views, read once per process
    (a missing tool reads as absent: the step that needs it says so)."""
    from importlib import metadata
    out = [f"python {platform.python_version()}"]
    for dist in VIEW_DISTS:
        try:
            out.append(f"{dist} {metadata.version(dist)}")
        except metadata.PackageNotFoundError:
            out.append(f"{dist} absent")
    exe = shutil.which("ngspice")
    line = "absent"
    if exe:
        from .characterize import slots   # every ngspice launch takes a slot
        proc = slots.run([exe, "--version"], capture_output=True, text=True)
        m = re.search(r"ngspice-\S+.*", proc.stdout + proc.stderr)
        line = m.group(0).strip() if m else "unknown"
    out.append(f"ngspice {line}")
    out.append(f"kpex {_kpex_version()}")
    return tuple(out)


def _kpex_version() -> str:
    """klayout-pex and the klayout it runs on, from the dist-info folders of
    its venv (.venv-kpex, or the venv of env TT_KPEX), without starting it."""
    env = os.environ.get("TT_KPEX")
    exe = Path(env) if env else PKG.parent / ".venv-kpex" / "bin" / "kpex"
    dists = sorted(p.name for p in exe.parent.parent.glob("lib/python3*/site-packages/*.dist-info")
                   if p.name.startswith(("klayout_pex-", "klayout-")))
    if any(d.startswith("klayout_pex-") for d in dists):
        return " ".join(dists)
    if exe.exists():   # not a venv layout: ask it once
        proc = subprocess.run([str(exe), "--version"], capture_output=True, text=True)
        return (proc.stdout + proc.stderr).strip() or "unknown"
    return "absent"


@functools.lru_cache(maxsize=None)
def _kit_digest(root: str) -> str:
    """sha256 over the names and contents of the kit files in KIT_PARTS
    under `root`/ihp-sg13g2, once per process and kit."""
    kit = Path(root) / "ihp-sg13g2"
    h = hashlib.sha256()
    for part in KIT_PARTS:
        p = kit / part
        files = [p] if p.is_file() else sorted(f for f in p.rglob("*") if f.is_file())
        if not files:
            h.update(f"{part}: absent\n".encode())
        for f in files:
            h.update(f.relative_to(kit).as_posix().encode() + b"\0")
            h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()


def environment_key() -> str:
    """The tools' versions and the kit's digest, as hashed into every cell."""
    root = os.environ.get("PDK_ROOT") or ""
    kit = _kit_digest(str(Path(root).resolve())) if root else "absent"
    return "\n".join(_tool_versions() + (f"kit {kit}",))


def input_hash(spec_path: Path, characterize: bool, function: str | None = None) -> str:
    h = hashlib.sha256()
    h.update(spec_path.read_bytes())
    h.update(b"char" if characterize else b"nochar")
    h.update(environment_key().encode())
    for f in _sources_for(function):
        h.update(f.relative_to(PKG).as_posix().encode())
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def build_cell(spec_path: Path, out_dir: Path, characterize: bool = True,
               force: bool = False) -> list[Path]:
    spec = load_cell_spec(spec_path)
    name = spec.name
    out_dir.mkdir(parents=True, exist_ok=True)
    stamp = out_dir / f"{name}.hash"
    key = input_hash(spec_path, characterize, spec.function)
    return cached_build(out_dir, name, key, lambda tmp: _build_views(spec, tmp, characterize),
                        force, stale=(f"{name}_*.lib",))


def cached_build(out_dir: Path, name: str, key: str, build, force: bool = False,
                 stale: tuple = (), keep: tuple = ()) -> list[Path]:
    """Run `build(tmp)` (it writes its views NAME.* into the folder tmp and
    returns them) unless out_dir's NAME.hash holds `key`; then move the views
    into out_dir in place of every earlier NAME.* (and files matching
    `stale`), and the folders named in `keep` in place of their earlier
    copies.  Nothing moves unless every step succeeded."""
    stamp = out_dir / f"{name}.hash"
    if not force and stamp.exists() and stamp.read_text().strip() == key:
        return sorted(p for p in out_dir.glob(f"{name}.*") if p.suffix != ".hash")
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = out_dir / f".tmp-{name}"
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir()
    try:
        written = build(tmp)
        # views of an earlier build that this one no longer writes must go
        olds = list(out_dir.glob(f"{name}.*"))
        for pattern in stale:
            olds += list(out_dir.glob(pattern))
        for old in olds:
            if old.is_file():
                old.unlink()
        final = []
        for p in written:
            dst = out_dir / p.name
            p.replace(dst)
            final.append(dst)
        for folder in keep:
            shutil.rmtree(out_dir / folder, ignore_errors=True)
            if (tmp / folder).exists():
                (tmp / folder).replace(out_dir / folder)
        stamp.write_text(key + "\n")
        return final
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def _build_views(spec, d: Path, characterize: bool) -> list[Path]:
    from .netlist import write_cdl
    from .layout.cells import build_layout
    from .layout.gds import write_gds
    from .views import write_lef, write_verilog
    name = spec.name
    cdl = write_cdl(spec, d / f"{name}.cdl")
    cell = build_layout(spec)
    gds = write_gds(cell, d / f"{name}.gds", cell.width_um, cell.cv.height)
    area = round(cell.width_um * cell.cv.height, 4)
    from .netlist import pin_order
    lef = write_lef(gds, name, d / f"{name}.lef", pin_names=pin_order(spec.function))
    written = [cdl, gds, lef]
    geom = {"width_um": cell.width_um, "height_um": cell.cv.height, "area_um2": area}
    if not characterize:
        (d / f"{name}.json").write_text(json.dumps({"geometry": geom}, indent=1))
        written.append(d / f"{name}.json")
        return written
    written += _characterize(spec, d, gds, cdl, geom)
    return written


def _characterize(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    from .spec.cell_spec import SUPPORT_MODULES
    if spec.function in SUPPORT_MODULES:
        import importlib
        mod = importlib.import_module(f"{__package__}.characterize.{SUPPORT_MODULES[spec.function]}")
        return mod.characterize_support(spec, d, gds, cdl, geom)
    if spec.function != "buf":
        return _characterize_logic(spec, d, gds, cdl, geom)
    from .verify import extract
    from .characterize import characterize, write_datasheet
    from .views import write_liberty, write_verilog
    name = spec.name
    work = d / "work"
    pex = extract(gds, cdl, name, work / "pex")
    res_x = characterize(spec, pex, name, work / "sim_pex")
    res_s = characterize(spec, cdl, name, work / "sim_sch")
    libs = write_liberty(spec, res_x, geom["area_um2"], d, name)
    # the typical library is NAME.lib; the other corners keep their suffix
    typ = d / f"{name}_tt.lib"
    libs = [typ.replace(d / f"{name}.lib") if p == typ else p for p in libs]
    tt = res_x["tt"]
    v = write_verilog(spec, name, d / f"{name}.v",
                      {"rise": tt["delay_fo1_rise_s"] * 1e9, "fall": tt["delay_fo1_fall_s"] * 1e9})
    md = write_datasheet(spec, res_x, res_s, geom["area_um2"], d / f"{name}.md")
    return [*libs, v, md, d / f"{name}.json"]


def _characterize_logic(spec, d: Path, gds: Path, cdl: Path, geom: dict) -> list[Path]:
    """Logic cells: every corner on the extracted netlist; at x1 the schematic
    at tt beside it (the datasheet compares the two)."""
    from .verify import extract
    from .characterize.logic_bench import characterize_logic
    from .characterize.datasheet import write_logic_datasheet
    from .views import write_liberty, write_verilog
    from .views.verilog import verilog_delays
    name = spec.name
    work = d / "work"
    pex = extract(gds, cdl, name, work / "pex")
    res_x = characterize_logic(spec, pex, name, work / "sim_pex")
    # the schematic beside the extracted cell at x1 (x2/x4 repeat its fingers;
    # CI time goes to the extracted corners)
    res_s = (characterize_logic(spec, cdl, name, work / "sim_sch", corners=("tt",))
             if spec.tail_multiple == 1 else {})
    libs = write_liberty(spec, res_x, geom["area_um2"], d, name)
    typ = d / f"{name}_tt.lib"
    libs = [typ.replace(d / f"{name}.lib") if p == typ else p for p in libs]
    v = write_verilog(spec, name, d / f"{name}.v", verilog_delays(spec, res_x["tt"]))
    md = write_logic_datasheet(spec, res_x, res_s, geom["area_um2"], d / f"{name}.md")
    return [*libs, v, md, d / f"{name}.json"]
