"""Replica bias layout: kit DRC clean, kit LVS PASS with the rppd
extracted as the kit's device (library sign-off), abutment with the x1 buffer
on both sides; its geometry built here from the library spec; and the library build of
cells/mcml_replica.yaml (build/lib/mcml_replica): the extracted replica
biasing x1 buffers, its Liberty in OpenSTA, its Verilog."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

SPEC = Path(__file__).parents[1] / "cells" / "mcml_replica.yaml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from tuned_tally.spec import load_cell_spec
    from tuned_tally.netlist import write_cdl
    from tuned_tally.layout.bias import build_support_layout, write_support_gds
    spec = load_cell_spec(SPEC)
    d = tmp_path_factory.mktemp("replica_layout")
    cdl = write_cdl(spec, d / "mcml_replica.cdl")
    cell = build_support_layout(spec)
    gds = write_support_gds(cell, d / "mcml_replica.gds", cell.width_um, cell.cv.height)
    return d, cell, gds, cdl


def test_geometry(built):
    _d, cell, _gds, _cdl = built
    assert cell.cv.height == 3.78
    assert abs(cell.width_um / 0.48 - round(cell.width_um / 0.48)) < 1e-9
    assert cell.width_um == pytest.approx(105.12)          # 219 sites


def test_drc_lvs():
    """The library sign-off (make lib) of the same spec: kit DRC 0, kit LVS PASS."""
    from conftest import built as lib_built
    d = lib_built("mcml_replica")
    v = json.loads((d / "verify" / "verify.json").read_text())
    assert v["drc"] == {} and v["lvs_pass"] is True, v
    ext = (d / "verify" / "lvs" / "mcml_replica_extracted.cir").read_text()
    assert "rppd w=0.5u l=17.6u" in ext                     # the kit's rppd, not a short


def test_abutment_with_buffer(abutment_drc):
    row = abutment_drc["abut_mcml_replica"]
    assert row["width_um"] == pytest.approx(118.56)
    assert row["drc"] == {}


# ---------------------------------------------------------------------------
# library build (make lib): extracted replica, Liberty, Verilog, datasheet
# ---------------------------------------------------------------------------

LIB_CELL = "mcml_replica"


def test_library_signoff():
    from conftest import built as lib_built
    d = lib_built(LIB_CELL)
    assert "VERIFY: PASS" in (d / "signoff.txt").read_text()


def test_extracted_swing_every_corner():
    from conftest import results
    r = results(LIB_CELL)
    rows = r["extracted"]["corners"]
    assert {(x["corner"], x["temp_c"]) for x in rows} == {
        (c, t) for c in ("ss", "tt", "ff") for t in (-40.0, 27.0, 125.0)}
    for x in rows:
        assert abs(x["swing_v"] - 0.35) <= 0.035, x       # measured 0.333 .. 0.371
    at27 = {x["corner"]: x["swing_v"] for x in rows if x["temp_c"] == 27.0}
    assert 0.335 < at27["ss"] < at27["tt"] < at27["ff"] < 0.372   # 0.342 / 0.354 / 0.366
    # extraction moves the swing by a few mV only, against the schematic
    sch = {(x["corner"], x["temp_c"]): x["swing_v"] for x in r["schematic"]["corners"]}
    for x in rows:
        assert abs(x["swing_v"] - sch[(x["corner"], x["temp_c"])]) < 0.010, x


def test_extracted_phase_margin_and_loop_gain():
    from conftest import results
    r = results(LIB_CELL)["extracted"]
    for x in r["corners"] + r["load"]:
        assert x["phase_margin_deg"] >= 45.0, x          # measured 47.4 (ff -40 C) .. 87.9
        assert x["loop_gain_db"] >= 20.0, x              # measured 25.5 .. 46.8
    assert r["max_cells_tested_ok"] == 1000


def test_extracted_startup_and_own_current():
    from conftest import results
    r = results(LIB_CELL)["extracted"]
    assert {s["corner"] for s in r["startup"]} == {"ss", "tt", "ff"}
    for s in r["startup"]:
        assert 0 < s["startup_s"] < 200e-9, s           # measured 58 .. 88 ns
        assert abs(s["final_swing_v"] - 0.35) <= 0.035, s
    for x in r["corners"]:
        assert 110e-6 < x["own_current_a"] < 145e-6, x  # measured 120.9 .. 137.8 uA incl. 40 uA ref


def test_pin_capacitance():
    from conftest import results
    caps = results(LIB_CELL)["pin_capacitance_f"]
    for c in ("tt", "ss", "ff"):
        assert 30e-15 < caps[c]["RFN"] < 60e-15, caps   # measured 44 .. 47 fF
        assert 0.5e-12 < caps[c]["RFP"] < 0.9e-12, caps  # MOS cap: measured 0.66 .. 0.72 pF


def test_liberty_reads_in_opensta(tmp_path):
    import re
    import shutil
    import subprocess
    from conftest import built as lib_built, results
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) not on PATH")
    d = lib_built(LIB_CELL)
    caps = results(LIB_CELL)["pin_capacitance_f"]
    area = results(LIB_CELL)["area_um2"]
    for corner, name in (("tt", f"{LIB_CELL}.lib"), ("ss", f"{LIB_CELL}_ss.lib"),
                         ("ff", f"{LIB_CELL}_ff.lib")):
        lib = d / name
        tcl = tmp_path / "r.tcl"
        tcl.write_text(f"read_liberty {lib}\nputs \"CELLS [llength [get_lib_cells */{LIB_CELL}]]\"\n"
                       f"foreach p {{RFN RFP}} {{puts \"PIN $p [get_property [get_lib_pins */{LIB_CELL}/$p] direction]\"}}\n"
                       "exit\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True)
        out = r.stdout + r.stderr
        assert r.returncode == 0 and "Error" not in out and "Warning" not in out, out
        assert "CELLS 1" in out and "PIN RFN input" in out and "PIN RFP output" in out, out
        text = lib.read_text()
        assert "timing" not in text
        assert float(re.search(r"area : ([\d.]+)", text).group(1)) == pytest.approx(area)
        assert area == pytest.approx(105.12 * 3.78)
        for pin in ("RFN", "RFP"):
            m = re.search(rf"pin \({pin}\) \{{.*?capacitance : ([\d.eE+-]+)", text, re.S)
            assert float(m.group(1)) == pytest.approx(caps[corner][pin] * 1e12, rel=1e-5)


def test_verilog_pins_only():
    from conftest import built as lib_built
    v = (lib_built(LIB_CELL) / f"{LIB_CELL}.v").read_text()
    assert f"module {LIB_CELL} (RFN, RFP, VDD, VSS);" in v
    assert "assign" not in v and "specify" not in v


def test_datasheet_sch_beside_pex():
    from conftest import built as lib_built
    md = (lib_built(LIB_CELL) / f"{LIB_CELL}.md").read_text()
    assert md.count("| sch |") == md.count("| pex |") == 15   # 9 corner/temperature + 6 load rows
    assert "Pin capacitance" in md and "Start-up" in md
