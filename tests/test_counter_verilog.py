"""The column's structural Verilog (tuned-tally specification, section 8.3),
simulated with the library's cell models in iverilog: the 4-bit column
counts every CK pulse and wraps, and shifts the count out on Q, most
significant bit first; a column with one bit's clock pair crossed counts
otherwise."""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import pytest

from tuned_tally.counter import plan
from tuned_tally.counter.verilog import column_verilog, internal_nets, write_column_verilog
from tuned_tally.spec.counter_spec import load_counter_spec

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "library" / "verilog"
SPEC4 = ROOT / "counters" / "mcml_ripple4_x1.yaml"
SPEC16 = ROOT / "counters" / "mcml_ripple16_x1.yaml"


def _max_path_delay_ns(cell: str) -> float:
    """The largest module path delay (ns) in the specify block of a library model."""
    text = (LIB / f"{cell}.v").read_text()
    assert "`timescale 1ns/" in text
    delays = [float(x) for m in re.finditer(r"=>.*?\)\s*=\s*\(([^)]*)\)", text)
              for x in m.group(1).split(",")]
    assert delays and all(0 < d < 5 for d in delays)
    return max(delays)


def _module_ports(cell: str) -> tuple:
    text = (LIB / f"{cell}.v").read_text()
    m = re.search(rf"module\s+{cell}\s*\(([^)]*)\)", text)
    return tuple(p.strip() for p in m.group(1).split(","))


def bench_text(spec, pulses: int, preset: int = 0, inside: bool = True) -> str:
    """A testbench of the column `spec.name` (ns):

    every input a differential pair (XN = ~X), VDD/VSS as supply nets and
    RFN/RFP as wires (the models treat them as analog, unused);
    preset: S = 1, SI = `preset` and one SCK pulse per bit; then S falls,
    inside one more SCK pulse (`inside`, the column's protocol, as
    counter.model states it) or with SCK low; count: `pulses` CK pulses, the
    count (bit i = dut.XBIT<i>.Q) printed after each; read-out: S = 1 (SCK
    low), SI = 0 and one SCK pulse per bit, Q and QN printed before each pulse.

    Every half period lasts 2 (bits + 1) times the bit's longest path delay
    (its specify block), rounded up to a whole ns: a ripple through every
    bit and the dummy settles within half of it."""
    n = spec.bits
    half = math.ceil(2 * (n + 1) * _max_path_delay_ns(spec.bit_cell))
    count = ", ".join(f"dut.{plan.bit_name(spec, i)}.Q" for i in reversed(range(n)))
    return f"""`timescale 1ns/1ps
module tb;
  localparam HALF = {half};
  reg CK = 0, SCK = 0, S = 1, SI = {preset};
  wire CKN = ~CK, SCKN = ~SCK, SN = ~S, SIN = ~SI;
  wire Q, QN;
  supply1 VDD;
  supply0 VSS;
  wire RFN, RFP;
  {spec.name} dut (.CK(CK), .CKN(CKN), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN),
      .SI(SI), .SIN(SIN), .Q(Q), .QN(QN), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  wire [{n - 1}:0] count = {{{count}}};
  integer i;
  initial begin
    #HALF;
    for (i = 0; i < {n}; i = i + 1) begin
      SCK = 1; #HALF; SCK = 0; #HALF;
    end
    $display("PRESET %0d", count);
    {"SCK = 1; #HALF; S = 0; #HALF; SCK = 0; #HALF;" if inside else "S = 0; #HALF;"}
    $display("START %0d", count);
    for (i = 1; i <= {pulses}; i = i + 1) begin
      CK = 1; #HALF; CK = 0; #HALF;
      $display("COUNT %0d %0d", i, count);
    end
    S = 1; SI = 0; #HALF;
    for (i = 0; i < {n}; i = i + 1) begin
      $display("SHIFT %0d %b %b", i, Q, QN);
      SCK = 1; #HALF; SCK = 0; #HALF;
    end
    $finish;
  end
endmodule
"""


def simulate(spec, column_text: str, tmp_path: Path, pulses: int, **kw) -> dict:
    """Run the testbench on `column_text`; returns {"preset": value,
    "start": value after S fell, "counts": [value after pulse 1, ...],
    "stream": [Q before each read-out pulse], "streamn": [QN ...]} (a value
    None where a bit was x or z)."""
    col = tmp_path / f"{spec.name}.v"
    col.write_text(column_text)
    tb = tmp_path / "tb.v"
    tb.write_text(bench_text(spec, pulses, **kw))
    cells = sorted({inst.cell for inst in plan.instances(spec)})
    sim = tmp_path / "sim.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(sim), str(tb), str(col)]
                       + [str(LIB / f"{c}.v") for c in cells], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr

    def val(s: str):
        return int(s) if s.isdigit() else None

    out = {"preset": None, "start": None, "counts": [], "stream": [], "streamn": []}
    for line in r.stdout.splitlines():
        w = line.split()
        if w[:1] in (["PRESET"], ["START"]):
            out[w[0].lower()] = val(w[1])
        elif w[:1] == ["COUNT"]:
            assert int(w[1]) == len(out["counts"]) + 1
            out["counts"].append(val(w[2]))
        elif w[:1] == ["SHIFT"]:
            assert int(w[1]) == len(out["stream"])
            out["stream"].append(val(w[2]))
            out["streamn"].append(val(w[3]))
    assert len(out["counts"]) == pulses and len(out["stream"]) == spec.bits, r.stdout
    return out


def _msb_first(value: int, bits: int) -> list[int]:
    return [(value >> k) & 1 for k in reversed(range(bits))]


def test_four_bit_column_counts_wraps_and_shifts_out(tmp_path):
    """Cleared to 0, S falling inside an SCK pulse: 19 CK pulses count every
    value 1 .. 15, the wrap to 0 and 3 more; the count, 3, leaves on Q MSB
    first."""
    spec = load_counter_spec(SPEC4)
    r = simulate(spec, column_verilog(spec), tmp_path, pulses=19)
    assert r["preset"] == r["start"] == 0
    assert r["counts"] == [k % 16 for k in range(1, 20)]
    assert r["stream"] == [0, 0, 1, 1]
    assert r["streamn"] == [1, 1, 0, 0]


def test_sixteen_bit_column_carries_through_eight_bits(tmp_path):
    spec = load_counter_spec(SPEC16)
    r = simulate(spec, column_verilog(spec), tmp_path, pulses=301)
    assert r["start"] == 0
    assert r["counts"] == list(range(1, 302))
    assert r["stream"] == _msb_first(301, 16)


def test_bit_clock_pair_crossed_counts_otherwise(tmp_path):
    """Bit 1 clocked by Q0 rather than QN0 (its CK/CKN exchanged): it
    toggles when bit 0 rises, and the count sequence changes."""
    spec = load_counter_spec(SPEC4)
    good = column_verilog(spec)
    line = next(x for x in good.splitlines() if f" {plan.bit_name(spec, 1)} (" in x)
    q0, qn0 = plan.q_net(0, spec.bits)
    assert f".CK({qn0}), .CKN({q0})" in line
    damaged = good.replace(line, line.replace(f".CK({qn0}), .CKN({q0})",
                                              f".CK({q0}), .CKN({qn0})"))
    assert damaged != good
    r = simulate(spec, damaged, tmp_path, pulses=19)
    assert r["counts"] != [k % 16 for k in range(1, 20)]
    assert r["counts"][:4] == [3, 2, 5, 4]      # bit 1 toggles as bit 0 rises
    assert r["stream"] == _msb_first(r["counts"][-1], 4) != [0, 0, 1, 1]


def test_mode_switch_with_sck_low_raises_the_clock_of_every_bit_above_bit_0(tmp_path):
    """After a clear to 0, S falling with SCK low passes the clock mux of
    bits 1 .. n-1 from SCK = 0 to their CK = QN of the bit below = 1: a
    rising K in each, so the count starts from 14, not 0 -- why the column
    changes to count mode inside an SCK pulse."""
    spec = load_counter_spec(SPEC4)
    r = simulate(spec, column_verilog(spec), tmp_path, pulses=3, inside=False)
    assert r["preset"] == 0
    assert r["start"] == 14
    assert r["counts"] == [15, 0, 1]


def test_structure_follows_the_plan():
    spec = load_counter_spec(SPEC4)
    text = column_verilog(spec)
    assert re.search(rf"module {spec.name} \({', '.join(plan.COLUMN_PINS)}\);", text)
    for d, pins in (("input", ("CK", "CKN", "SCK", "SCKN", "S", "SN", "SI", "SIN")),
                    ("output", ("Q", "QN")), ("inout", ("RFN", "RFP", "VDD", "VSS"))):
        assert re.findall(rf"^  {d} (\w+);", text, re.M) == list(pins)
    assert re.findall(r"^  wire (\w+);", text, re.M) == internal_nets(spec) == [
        "Q0", "QN0", "Q1", "QN1", "Q2", "QN2", "DUMMY_Q", "DUMMY_QN"]
    insts = re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)
    assert [(c, n) for c, n, _ in insts] == [(i.cell, i.name) for i in plan.instances(spec)]
    assert len(insts) == 4 * (spec.bits + 1)
    for cell, name, conns in insts:
        pins = re.findall(r"\.(\w+)\((\w+)\)", conns)
        assert tuple(p for p, _ in pins) == _module_ports(cell)      # every port, by name
    bit3 = dict(re.findall(r"\.(\w+)\((\w+)\)", next(c for _, n, c in insts if n == "XBIT3")))
    assert (bit3["CK"], bit3["CKN"], bit3["SI"], bit3["Q"], bit3["QN"]) == (
        "QN2", "Q2", "Q2", "Q", "QN")
    dummy = dict(re.findall(r"\.(\w+)\((\w+)\)", next(c for _, n, c in insts if n == "XDUMMY")))
    assert (dummy["CK"], dummy["CKN"], dummy["Q"]) == ("QN", "Q", "DUMMY_Q")


def test_write_is_atomic(tmp_path):
    spec = load_counter_spec(SPEC4)
    out = write_column_verilog(spec, tmp_path / "col.v")
    assert out.read_text() == column_verilog(spec)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["col.v"]
    # a path that cannot take the file (a folder stands there): the error, and
    # no temporary file left beside it
    (tmp_path / "taken.v").mkdir()
    with pytest.raises(OSError):
        write_column_verilog(spec, tmp_path / "taken.v")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["col.v", "taken.v"]
    assert list((tmp_path / "taken.v").iterdir()) == []
