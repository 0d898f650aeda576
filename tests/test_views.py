"""LEF, Liberty and Verilog views: numbers checked against the kit and the tools."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

import klayout.db as klayout_db

from tuned_tally.errors import TallyError
from tuned_tally.spec.cell_spec import CellSpec, Device
from tuned_tally.views import liberty_data_from_results, write_lef, write_liberty, write_verilog
from tuned_tally.layout.gds import PR_BOUNDARY

PDK_ROOT = os.environ.get("PDK_ROOT")
STDCELL = Path(PDK_ROOT or "/nonexistent") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def _spec(name="mcml_buf_x1"):
    return CellSpec(name=name, function="buf", tail_multiple=1, target_swing=0.35,
                    tail_current=50e-6, load=Device(0.8, 0.13), pair=Device(2.0, 0.13),
                    tail=Device(10.0, 0.5), stack_depth=1, source="test")


# ---------------------------------------------------------------- LEF

def _kit_macro(name):
    text = (STDCELL / "lef" / "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.S | re.M)
    return m.group(1)


def _pin_rects(macro_text, pin):
    m = re.search(rf"^\s*PIN {pin}\n(.*?)^\s*END {pin}\n", macro_text, re.S | re.M)
    assert m, f"pin {pin} missing"
    return sorted(tuple(float(v) for v in r)
                  for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(1)))


def _size(macro_text):
    m = re.search(r"SIZE (\S+) BY (\S+) ;", macro_text)
    return float(m.group(1)), float(m.group(2))


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory):
    src = klayout_db.Layout()
    src.read(str(STDCELL / "gds" / "sg13g2_stdcell.gds"))
    out = klayout_db.Layout()
    out.dbu = src.dbu
    out.create_cell("sg13g2_inv_1").copy_tree(src.cell("sg13g2_inv_1"))
    path = tmp_path_factory.mktemp("lef") / "inv.gds"
    out.write(str(path))
    return path


def test_lef_inv1_matches_kit(inv_gds, tmp_path):
    lef = write_lef(inv_gds, "sg13g2_inv_1", tmp_path / "inv.lef").read_text()
    kit = _kit_macro("sg13g2_inv_1")
    assert "SIZE 1.44 BY 3.78 ;" in lef
    assert _size(lef) == _size(kit)
    assert "CLASS BLOCK ;" in lef and "SYMMETRY X Y ;" in lef and "ORIGIN 0 0 ;" in lef
    for pin in ("A", "Y"):
        mine, theirs = _pin_rects(lef, pin), _pin_rects(kit, pin)
        assert len(mine) == len(theirs)
        for a, b in zip(mine, theirs):
            assert all(abs(x - y) <= 0.005 for x, y in zip(a, b)), (pin, a, b)
    # Rails: same covered area as the kit's (the kit's rectangles overlap).
    for pin, area in (("VDD", 1.44 * 0.44 + 0.26 * (3.56 - 2.235)),
                      ("VSS", 1.44 * 0.44 + 0.26 * (1.21 - 0.22))):
        rects = _pin_rects(lef, pin)
        assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) == pytest.approx(area, abs=1e-3)
    assert re.search(r"PIN A\n\s*DIRECTION INPUT ;", lef)
    assert re.search(r"PIN VDD\n\s*DIRECTION INOUT ;\n\s*USE POWER ;", lef)
    assert re.search(r"PIN VSS\n\s*DIRECTION INOUT ;\n\s*USE GROUND ;", lef)


def _synthetic_gds(path, with_boundary=True):
    """A cell with all eight MCML pins, one Metal1 obstruction, a Metal2 pin."""
    ly = klayout_db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("mcml_t")
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    m2, m2t = ly.layer(10, 0), ly.layer(10, 25)
    B = klayout_db.Box
    c.shapes(m1).insert(B(0, -220, 1920, 220))          # VSS rail
    c.shapes(m1).insert(B(0, 3560, 1920, 4000))         # VDD rail
    c.shapes(m1).insert(B(200, 1000, 400, 1400))        # A
    c.shapes(m1).insert(B(600, 1000, 800, 1400))        # AN
    c.shapes(m1).insert(B(1000, 600, 1200, 3000))       # Z
    c.shapes(m1).insert(B(1400, 600, 1600, 3000))       # ZN
    c.shapes(m1).insert(B(200, 400, 800, 600))          # internal net -> OBS
    c.shapes(m2).insert(B(200, 2000, 400, 3400))        # RFN on Metal2
    c.shapes(m2).insert(B(600, 2000, 800, 3400))        # RFP on Metal2
    T = klayout_db.Text
    for name, x, y, l in (("VSS", 900, 0, m1t), ("VDD", 900, 3780, m1t), ("A", 300, 1200, m1t),
                          ("AN", 700, 1200, m1t), ("Z", 1100, 2000, m1t), ("ZN", 1500, 2000, m1t),
                          ("RFN", 300, 2500, m2t), ("RFP", 700, 2500, m2t)):
        c.shapes(l).insert(T(name, klayout_db.Trans(x, y)))
    if with_boundary:
        c.shapes(ly.layer(*PR_BOUNDARY)).insert(B(0, 0, 1920, 3780))
    ly.write(str(path))
    return path


def test_lef_synthetic_pins_obs_directions(tmp_path):
    gds = _synthetic_gds(tmp_path / "t.gds")
    lef = write_lef(gds, "mcml_t", tmp_path / "t.lef").read_text()
    assert "SIZE 1.92 BY 3.78 ;" in lef
    for pin, d, use in (("A", "INPUT", "SIGNAL"), ("AN", "INPUT", "SIGNAL"),
                        ("Z", "OUTPUT", "SIGNAL"), ("ZN", "OUTPUT", "SIGNAL"),
                        ("RFN", "INPUT", "ANALOG"), ("RFP", "INPUT", "ANALOG"),
                        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")):
        assert re.search(rf"PIN {pin}\n\s*DIRECTION {d} ;\n\s*USE {use} ;", lef), pin
    assert _pin_rects(lef, "A") == [(0.2, 1.0, 0.4, 1.4)]
    assert _pin_rects(lef, "RFN") == [(0.2, 2.0, 0.4, 3.4)]
    m = re.search(r"PIN RFP\n.*?LAYER (\S+) ;", lef, re.S)
    assert m.group(1) == "Metal2"
    obs = lef.split("  OBS\n")[1].split("  END\n")[0]
    assert "LAYER Metal1 ;" in obs and "RECT 0.2 0.4 0.8 0.6 ;" in obs
    assert "Metal2" not in obs  # both Metal2 shapes are pins


def test_lef_fallback_boundary_and_bad_label(tmp_path):
    gds = _synthetic_gds(tmp_path / "t.gds", with_boundary=False)
    lef = write_lef(gds, "mcml_t", tmp_path / "t.lef", site=None).read_text()
    # bbox of the metal: 0..1.92 x -0.22..4.0, written shifted to start at 0,0.
    assert "SIZE 1.92 BY 4.22 ;" in lef
    assert "FOREIGN mcml_t 0 0.22 ;" in lef
    assert "SITE" not in lef
    ly = klayout_db.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(8, 25)).insert(
        klayout_db.Text("A", klayout_db.Trans(1800, 1800)))
    ly.write(str(tmp_path / "bad.gds"))
    with pytest.raises(TallyError, match="lies on no Metal1 shape"):
        write_lef(tmp_path / "bad.gds", "mcml_t", tmp_path / "bad.lef")


def test_lef_reads_in_openroad(tmp_path):
    gds = _synthetic_gds(tmp_path / "t.gds")
    write_lef(gds, "mcml_t", tmp_path / "t.lef")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {STDCELL / 'lef' / 'sg13g2_tech.lef'}\n"
                   f"read_lef {STDCELL / 'lef' / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {tmp_path / 't.lef'}\n"
                   "set m [[ord::get_db] findMaster mcml_t]\n"
                   "puts \"MASTER [$m getName] [$m getType] [llength [$m getMTerms]]\"\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], capture_output=True,
                       text=True, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "ERROR" not in out and "WARNING" not in out, out
    assert "MASTER mcml_t BLOCK 8" in out, out


# ---------------------------------------------------------------- Liberty

SLEWS = [20e-12, 100e-12, 400e-12]
LOADS = [1e-15, 5e-15, 20e-15]


def _results(scale=1.0, vdd=1.2, temp=27):
    tab = [[(30e-12 + 4e-12 * i + 3e-12 * j * (1 + i)) * scale for j in range(3)]
           for i in range(3)]
    return {"vdd_v": vdd, "temp_c": temp, "tail_current_a": 50e-6, "input_cap_f": 2.1e-15,
            "bias_cap_f": 8.4e-15,
            "nldm": {"input_slew_s": SLEWS, "load_f": LOADS, "cell_rise": tab, "cell_fall": tab,
                     "rise_transition": tab, "fall_transition": tab}}


def _all_corners():
    return {"tt": _results(1.0, 1.2, 27), "ss": _results(1.5, 1.08, 125),
            "ff": _results(0.8, 1.32, -40)}


def test_liberty_adapter_units():
    d = liberty_data_from_results("tt", _results())
    assert d.slews_ns == pytest.approx((0.02, 0.1, 0.4))
    assert d.loads_pf == pytest.approx((0.001, 0.005, 0.02))
    assert d.leakage_nw == pytest.approx(60000.0)  # 1.2 V * 50 uA = 60 uW
    assert d.input_cap_pf == pytest.approx(0.0021)
    assert d.tables_ns["cell_rise"][0][0] == pytest.approx(0.03)
    bad = _results()
    bad["nldm"]["cell_fall"] = [[1e-12, 2e-12]]
    with pytest.raises(TallyError, match="cell_fall"):
        liberty_data_from_results("tt", bad)
    with pytest.raises(TallyError, match="tail_current_a"):
        liberty_data_from_results("tt", {k: v for k, v in _results().items()
                                         if k != "tail_current_a"})


def test_liberty_content(tmp_path):
    paths = write_liberty(_spec(), _all_corners(), 14.5152, tmp_path, "mcml_buf_x1")
    assert [p.name for p in paths] == ["mcml_buf_x1_tt.lib", "mcml_buf_x1_ss.lib",
                                       "mcml_buf_x1_ff.lib"]
    tt = paths[0].read_text()
    assert "library (tuned_tally_tt_1p20V_27C)" in tt
    assert "library (tuned_tally_ss_1p08V_125C)" in paths[1].read_text()
    assert "library (tuned_tally_ff_1p32V_m40C)" in paths[2].read_text()
    assert 'time_unit : "1ns";' in tt and "capacitive_load_unit (1,pf);" in tt
    assert "voltage_map (VDD, 1.2);" in tt and "pg_type : primary_ground;" in tt
    assert "cell_leakage_power : 60000;" in tt
    assert "area : 14.5152;" in tt
    assert 'index_1 ("0.02, 0.1, 0.4");' in tt
    assert 'index_2 ("0.001, 0.005, 0.02");' in tt
    for o, i, s in (("Z", "A", "positive_unate"), ("Z", "AN", "negative_unate"),
                    ("ZN", "AN", "positive_unate"), ("ZN", "A", "negative_unate")):
        pin = tt.split(f"    pin ({o}) {{")[1].split("\n    }\n")[0]
        assert re.search(rf'related_pin : "{i}";\n\s*timing_sense : {s};', pin), (o, i)
    assert tt.count("cell_rise (") == 4 and tt.count("fall_transition (") == 4


def _sta_script(lib, cell="mcml_buf_x1"):
    return (f"read_liberty {lib}\n"
            f"set c [get_lib_cells */{cell}]\n"
            "puts \"CELL [get_full_name $c]\"\n"
            "foreach p {A AN Z ZN RFN RFP} {\n"
            f"  set pp [get_lib_pins */{cell}/$p]\n"
            "  puts \"PIN $p [get_property $pp direction]\"\n"
            "}\n"
            "exit\n")


def test_liberty_reads_in_opensta(tmp_path):
    paths = write_liberty(_spec(), _all_corners(), 14.5152, tmp_path, "mcml_buf_x1")
    for p in paths:
        tcl = tmp_path / f"{p.stem}.tcl"
        tcl.write_text(_sta_script(p))
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True)
        out = r.stdout + r.stderr
        assert r.returncode == 0, out
        assert "Error" not in out and "Warning" not in out, out
        assert "CELL tuned_tally_" in out and "/mcml_buf_x1" in out, out
        for pin, d in (("A", "input"), ("RFN", "input"), ("Z", "output"), ("ZN", "output")):
            assert f"PIN {pin} {d}" in out, out


def test_liberty_delay_in_opensta(tmp_path):
    """A delay OpenSTA computes through the cell equals the table value."""
    p = write_liberty(_spec(), {"tt": _results()}, 14.5152, tmp_path, "mcml_buf_x1")[0]
    v = tmp_path / "top.v"
    v.write_text("module top (a, an, z, zn, rfn, rfp);\n input a, an, rfn, rfp;\n"
                 " output z, zn;\n mcml_buf_x1 u (.A(a), .AN(an), .Z(z), .ZN(zn),"
                 " .RFN(rfn), .RFP(rfp));\nendmodule\n")
    tcl = tmp_path / "d.tcl"
    tcl.write_text(f"read_liberty {p}\nread_verilog {v}\nlink_design top\n"
                   "create_clock -name v -period 10\n"
                   "set_input_transition 0.1 [get_ports a]\n"
                   "set_load 0.005 [get_ports z]\n"
                   "set_input_delay 0 -clock v [get_ports a]\n"
                   "set_output_delay 0 -clock v [get_ports z]\n"
                   "report_checks -rise_from a -to z -fields {slew} -digits 4\n"
                   "exit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    # slew 0.1 ns (row 1), load 0.005 pF (column 1): 30 + 4 + 3*2 = 40 ps.
    m = re.search(r"^\s*(\d+\.\d+)\s+(\d+\.\d+)\s+\d+\.\d+ \^ u/Z \(mcml_buf_x1\)", out, re.M)
    assert m, out
    assert float(m.group(2)) == pytest.approx(0.040, abs=1e-4)  # delay
    assert float(m.group(1)) == pytest.approx(0.040, abs=1e-4)  # output slew, same table


# ---------------------------------------------------------------- Verilog

TB = """`timescale 1ns/1ps
module tb;
  reg a, an;
  wire z, zn;
  wire rfn, rfp, vdd, vss;
  integer errors = 0;
  mcml_buf_x1 dut (.A(a), .AN(an), .Z(z), .ZN(zn), .RFN(rfn), .RFP(rfp), .VDD(vdd), .VSS(vss));
  task check(input ez);
    begin
      if (z !== ez || zn !== ~ez) begin
        errors = errors + 1;
        $display("MISMATCH t=%0t a=%b z=%b zn=%b", $time, a, z, zn);
      end
    end
  endtask
  initial begin
    a = 0; an = 1; #1 check(0);
    a = 1; an = 0; #0.020 check(0);  // inside the 40 ps rise delay: not yet
    #0.040 check(1);
    a = 0; an = 1; #1 check(0);
    a = 1; an = 0; #1 check(1);
    if (errors == 0) $display("TB PASS"); else $display("TB FAIL %0d", errors);
    $finish;
  end
endmodule
"""


def test_verilog_simulates(tmp_path):
    cell = write_verilog(_spec(), "mcml_buf_x1", tmp_path / "cell.v",
                         {"rise": 0.040, "fall": 0.035, "AN->ZN": (0.041, 0.036)})
    text = cell.read_text()
    assert "module mcml_buf_x1 (A, AN, Z, ZN, RFN, RFP, VDD, VSS);" in text
    assert "(A => Z) = (0.0400, 0.0350);" in text
    assert "(AN => ZN) = (0.0410, 0.0360);" in text
    assert "assign Z = A;" in text and "assign ZN = ~Z;" in text
    (tmp_path / "tb.v").write_text(TB)
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim"),
                        str(tmp_path / "tb.v"), str(cell)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "TB PASS" in r.stdout, r.stdout + r.stderr


def test_verilog_needs_delays(tmp_path):
    with pytest.raises(TallyError, match="rise"):
        write_verilog(_spec(), "x", tmp_path / "x.v", {})
