"""The built views of every drive read in the tools that consume them."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import DRIVES, built, results


def _cells() -> list[str]:
    from conftest import ROOT
    return sorted(p.stem for p in (ROOT / "cells").glob("*.yaml"))


@pytest.mark.parametrize("cell", DRIVES)
def test_liberty_all_corners_in_opensta(cell, tmp_path):
    d = built(cell)
    libs = [d / f"{cell}.lib", d / f"{cell}_ss.lib", d / f"{cell}_ff.lib"]
    for lib in libs:
        tcl = tmp_path / "r.tcl"
        tcl.write_text(f"read_liberty {lib}\nexit\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True)
        out = r.stdout + r.stderr
        assert r.returncode == 0 and "Error" not in out and "Warning" not in out, out
    # the typical table's middle entry is the extracted FO-independent bench figure
    text = libs[0].read_text()
    assert "pg_pin (VDD)" in text.replace('"', "") or "pg_pin(VDD)" in text.replace('"', "").replace(" ", "")
    nldm = results(cell)["extracted"]["tt"]["nldm"]
    first = float(re.search(r"cell_rise\s*\(\s*\w+\s*\)\s*\{.*?values\s*\(\s*\"([\d.eE+-]+)",
                            text, re.S).group(1))
    assert first == pytest.approx(nldm["cell_rise"][0][0] * 1e9, rel=1e-3)


@pytest.mark.parametrize("cell", DRIVES)
def test_lef_reads_in_openroad_beside_kit_lef(cell, tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
    tcl = tmp_path / "l.tcl"
    tcl.write_text(f"read_lef {kit / 'sg13g2_tech.lef'}\nread_lef {kit / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {built(cell) / f'{cell}.lef'}\n"
                   f"set m [[ord::get_db] findMaster {cell}]\n"
                   "puts \"TYPE [$m getType] W [$m getWidth] H [$m getHeight] PINS [llength [$m getMTerms]]\"\n"
                   "exit\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    m = re.search(r"TYPE (\S+) W (\d+) H (\d+) PINS (\d+)", out)
    assert m, out
    assert m.group(1) == "BLOCK" and int(m.group(3)) == 3780 and int(m.group(4)) == 8
    assert int(m.group(2)) % 480 == 0
    assert "ERROR" not in out, out


def test_library_drc_batch_signs_off_every_cell():
    """`make lib` runs the kit DRC once over every cell (build/lib/drc.json);
    each cell's verdict there is empty and is the one its sign-off reports."""
    import json
    from conftest import BUILD, ROOT
    cells = sorted(p.stem for p in (ROOT / "cells").glob("*.yaml"))
    batch = json.loads((BUILD / "drc.json").read_text())["cells"]
    assert sorted(batch) == cells
    for c in cells:
        v = json.loads((built(c) / "verify" / "verify.json").read_text())
        assert batch[c] == {} == v["drc"], c


def _sta_reads(tmp_path, libs) -> str:
    """OpenSTA's output reading every Liberty of `libs` in one run."""
    tcl = tmp_path / "all.tcl"
    tcl.write_text("".join(f"read_liberty {lib}\n" for lib in libs) + "exit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    return f"exit {r.returncode}\n" + r.stdout + r.stderr


@pytest.mark.parametrize("cell", _cells())
def test_every_cells_liberty_reads_in_opensta(cell, tmp_path):
    """Every cell spec's Liberty at tt, ss and ff (support cells and the
    converters included; a library a corner, so one OpenSTA run a cell):
    no error, no warning."""
    libs = [built(cell) / f"{cell}{s}.lib" for s in ("", "_ss", "_ff")]
    out = _sta_reads(tmp_path, libs)
    assert out.startswith("exit 0\n") and "Error" not in out and "Warning" not in out, out


def test_a_broken_liberty_fails_the_opensta_read(tmp_path):
    """The same read of mcml_tie's Liberty with its first closing brace gone fails."""
    bad = tmp_path / "mcml_tie.lib"
    bad.write_text(built("mcml_tie").joinpath("mcml_tie.lib").read_text().replace("}", "", 1))
    out = _sta_reads(tmp_path, [bad])
    assert not out.startswith("exit 0\n") or "Error" in out, out


def test_every_cells_lef_reads_in_openroad(tmp_path):
    """Every cell spec's LEF beside the kit's tech and cell LEFs, in one
    OpenROAD run: each master CLASS BLOCK, 3.78 um high, its width its LEF
    SIZE, one pin per CDL port."""
    from tuned_tally.verify.lef_gds import cdl_ports
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
    cells = _cells()
    tcl = tmp_path / "l.tcl"
    tcl.write_text(f"read_lef {kit / 'sg13g2_tech.lef'}\nread_lef {kit / 'sg13g2_stdcell.lef'}\n"
                   + "".join(f"read_lef {built(c) / f'{c}.lef'}\n" for c in cells)
                   + "".join(f"set m [[ord::get_db] findMaster {c}]\n"
                             f"puts \"{c} TYPE [$m getType] W [$m getWidth] H [$m getHeight] "
                             f"PINS [llength [$m getMTerms]]\"\n" for c in cells)
                   + "exit\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "ERROR" not in out, out
    for c in cells:
        m = re.search(rf"^{c} TYPE (\S+) W (\d+) H (\d+) PINS (\d+)$", out, re.M)
        assert m, (c, out)
        size = re.search(r"SIZE (\S+) BY (\S+) ;", built(c).joinpath(f"{c}.lef").read_text())
        ports = cdl_ports(built(c).joinpath(f"{c}.cdl").read_text(), c)
        assert (m.group(1), int(m.group(2)), int(m.group(3)), int(m.group(4))) == \
            ("BLOCK", round(float(size.group(1)) * 1000), 3780, len(ports)), c
