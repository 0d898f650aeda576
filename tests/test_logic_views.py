"""Liberty and Verilog views of the logic cells (and2, xor2, xor3, maj3, dlat, dff).

Synthetic characterisation results (the shape of the logic benches: arcs only
for true input -> true output) go through the writers; OpenSTA must read
every corner without a warning and report exactly the arcs the function
implies, compute delays from the right (mirrored) tables, and apply setup
checks; the Verilog model must compile with iverilog and reproduce the truth
tables and state behaviour of tuned_tally.netlist.logic.
"""
from __future__ import annotations

import itertools
import re
import subprocess

import pytest

from tuned_tally.characterize.bench import NLDM_LOADS, NLDM_SLEWS
from tuned_tally.errors import TallyError
from tuned_tally.netlist import pin_order
from tuned_tally.netlist.logic import evaluate, functions
from tuned_tally.spec.cell_spec import CellSpec, Device
from tuned_tally.views import write_liberty, write_verilog
from tuned_tally.views.verilog import verilog_delays


FUNCS = ("buf", "and2", "xor2", "xor3", "maj3", "dlat", "dff")
# sense of the true output against each true input, stated independently of the writer
COMB_SENSE = {
    "buf": {"A": "positive_unate"},
    "and2": {"A": "positive_unate", "B": "positive_unate"},
    "xor2": {"A": "non_unate", "B": "non_unate"},
    "xor3": {"A": "non_unate", "B": "non_unate", "C": "non_unate"},
    "maj3": {"A": "positive_unate", "B": "positive_unate", "C": "positive_unate"},
}
SETUP_S, HOLD_S = 20e-12, 5e-12
LIB = "tuned_tally_tt_1p20V_27C"


def _spec(function):
    return CellSpec(name=f"mcml_{function}_x1", function=function, tail_multiple=1,
                    target_swing=0.35, tail_current=40e-6, load=Device(0.8, 0.13),
                    pair=Device(1.68, 0.13), tail=Device(1.68, 0.5), stack_depth=2,
                    source="test")


def _tab(base):
    """base + 4 ps per slew step + 3 ps * (1 + slew step) per load step."""
    return [[base + 4e-12 * i + 3e-12 * j * (1 + i) for j in range(len(NLDM_LOADS))]
            for i in range(len(NLDM_SLEWS))]


def _results(function, scale=1.0, vdd=1.2, temp=27.0):
    """Arcs for true input -> true output only; rise 30 ps + 10 ps per input
    index, fall 50 ps + 10 ps per input index (at the table origin)."""
    fn = functions()[function]
    arcs = []
    for k, i in enumerate(fn.inputs):
        if fn.kind == "comb":
            sense = COMB_SENSE[function][i]
        elif i == "CK":
            sense = "rising_edge"
        elif fn.kind == "latch":
            sense = "positive_unate"
        else:
            continue
        r, f = _tab((30e-12 + 10e-12 * k) * scale), _tab((50e-12 + 10e-12 * k) * scale)
        arcs.append({"pin": fn.outputs[0], "related": i, "sense": sense,
                     "cell_rise": r, "cell_fall": f, "rise_transition": r,
                     "fall_transition": f})
    pins = fn.pins()
    res = {"vdd_v": vdd, "temp_c": temp, "tail_current_a": 40e-6 * len(fn.stages),
           "pin_cap_f": {p: (2e-15 + 0.1e-15 * n) for n, p in enumerate(pins)
                         if p in [x for s in fn.inputs for x in (s, s + "N")]}
           | {"RFN": 8e-15, "RFP": 6e-15},
           "input_cap_f": 4e-15, "bias_cap_f": 8e-15,
           "nldm": {"input_slew_s": list(NLDM_SLEWS), "load_f": list(NLDM_LOADS)},
           "arcs": arcs}
    if fn.kind != "comb":
        res.update(setup_s=SETUP_S, hold_s=HOLD_S, clk_to_q_rise_s=40e-12,
                   clk_to_q_fall_s=60e-12)
    return res


def _corners(function):
    return {"tt": _results(function), "ss": _results(function, 1.5, 1.08, 125.0),
            "ff": _results(function, 0.8, 1.32, -40.0)}


def _sta(tmp_path, script, name="s.tcl"):
    tcl = tmp_path / name
    tcl.write_text(script + "exit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "Error" not in out and "Warning" not in out, out
    return out


# ------------------------------------------------------------ expected arcs

POS, NEG = {"^ -> ^", "v -> v"}, {"^ -> v", "v -> ^"}
RISE_CK, FALL_CK = {"^ -> ^", "^ -> v"}, {"v -> ^", "v -> v"}


def _expected_report(function):
    """{(from, to, role): set of transitions} as OpenSTA's report_lib_cell prints them."""
    fn = functions()[function]
    exp = {}
    flip = lambda s: {"positive_unate": "negative_unate",  # noqa: E731
                      "negative_unate": "positive_unate"}.get(s, s)
    tr = {"positive_unate": POS, "negative_unate": NEG, "non_unate": POS | NEG}
    o = fn.outputs[0]
    if fn.kind == "comb":
        for i, s in COMB_SENSE[function].items():
            for ip, op, sense in ((i, o, s), (i + "N", o, flip(s)),
                                  (i, o + "N", flip(s)), (i + "N", o + "N", s)):
                exp[(ip, op, "combinational")] = tr[sense]
        return exp
    if fn.kind == "latch":
        for ip, op, sense in (("D", "Q", "positive_unate"), ("DN", "Q", "negative_unate"),
                              ("D", "QN", "negative_unate"), ("DN", "QN", "positive_unate")):
            exp[(ip, op, "Latch D to Q")] = tr[sense]
        en, close = "Latch En to Q", (FALL_CK, RISE_CK)   # closes on CK fall / CKN rise
    else:
        en, close = "Reg Clk to Q", (RISE_CK, FALL_CK)
    for op in ("Q", "QN"):
        exp[("CK", op, en)] = RISE_CK
        exp[("CKN", op, en)] = FALL_CK
    for dp in ("D", "DN"):
        for role in ("setup", "hold"):
            exp[("CK", dp, role)] = close[0]
            exp[("CKN", dp, role)] = close[1]
    return exp


def _report_arcs(out):
    text = out.split("Timing arcs")[1]
    arcs = {}
    for m in re.finditer(r"^ (\S+) -> (\S+)\n  (.+)\n((?:  [v^] -> [v^]\n)+)", text, re.M):
        key = (m.group(1), m.group(2), m.group(3).strip())
        assert key not in arcs, key
        arcs[key] = {t.strip() for t in m.group(4).splitlines()}
    return arcs


@pytest.mark.parametrize("function", FUNCS)
def test_liberty_arcs_in_opensta(function, tmp_path):
    cell = f"mcml_{function}_x1"
    paths = write_liberty(_spec(function), _corners(function), 10.0, tmp_path, cell)
    assert [p.name for p in paths] == [f"{cell}_{c}.lib" for c in ("tt", "ss", "ff")]
    fn = functions()[function]
    for p in paths:
        out = _sta(tmp_path, f"read_liberty {p}\n"
                   f"set c [lindex [get_lib_cells */{cell}] 0]\n"
                   f"report_lib_cell [get_full_name $c]\n")
        exp = _expected_report(function)
        got = _report_arcs(out)
        assert got == exp, (set(got) ^ set(exp), out)
        # pins: every signal pin with its direction, RFN / RFP inputs
        for pin in pin_order(function)[:-2]:
            d = "output" if pin in ("Z", "ZN", "Q", "QN") else "input"
            assert re.search(rf"^ {pin} {d}\b", out, re.M), (pin, out)
        if fn.kind == "comb":
            # OpenSTA's parsed function of Z and ZN, evaluated over every input
            for o, inv in (("Z", 0), ("ZN", 1)):
                f = re.search(rf"^ {o} output function=(\S+)$", out, re.M).group(1)
                py = f.replace("*", " & ").replace("+", " | ").replace("!", "1 ^ ")
                for vals in itertools.product((0, 1), repeat=len(fn.inputs)):
                    a = dict(zip(fn.inputs, vals))
                    assert eval(py, {}, dict(a)) == evaluate(fn, a)["Z"] ^ inv, (o, f, a)
        else:
            qn = "IQB" if fn.kind == "latch" else "IQN"
            assert re.search(r"^ Q output function=IQ$", out, re.M), out
            assert re.search(rf"^ QN output function={qn}$", out, re.M), out
    tt = paths[0].read_text()
    # input capacitance: the larger of X and XN, in pF
    caps = _results(function)["pin_cap_f"]
    for s in fn.inputs:
        block = tt.split(f"    pin ({s}) {{")[1].split("\n    }\n")[0]
        c = max(caps[s], caps[s + "N"]) * 1e12
        assert f"capacitance : {c:.6g};" in block, (s, block)
    n_timing = sum(1 for k in _expected_report(function) if k[2] not in ("setup", "hold"))
    assert tt.count("cell_rise (tt_delay_3x3)") == n_timing


def test_liberty_functions_and_groups(tmp_path):
    texts = {f: write_liberty(_spec(f), {"tt": _results(f)}, 10.0, tmp_path,
                              f"mcml_{f}_x1")[0].read_text() for f in FUNCS}
    assert 'function : "A & B";' in texts["and2"] and 'function : "!(A & B)";' in texts["and2"]
    assert 'function : "A ^ B ^ C";' in texts["xor3"]
    assert 'function : "(A & B) | (A & C) | (B & C)";' in texts["maj3"]
    assert "timing_sense : non_unate;" in texts["xor2"]
    assert "timing_sense : negative_unate;" not in texts["xor2"]
    ff = texts["dff"]
    assert re.search(r'ff \(IQ, IQN\) \{\n\s*clocked_on : "CK & !CKN";\n\s*next_state : "D & !DN";', ff)
    assert 'function : "IQ";' in ff and 'function : "IQN";' in ff
    assert ff.count("timing_type : rising_edge;") == 2 and ff.count("timing_type : falling_edge;") == 2
    assert ff.count("timing_type : setup_rising;") == 2 and ff.count("timing_type : hold_falling;") == 2
    assert re.search(r"pin \(CK\) \{\n(?:.*\n)*?\s*clock : true;", ff)
    lat = texts["dlat"]
    assert 'data_in : "D & !DN";' in lat and 'data_in : "DN & !D";' in lat
    assert 'enable : "CK & !CKN";' in lat
    assert lat.count("timing_type : setup_falling;") == 2  # D and DN against CK
    assert lat.count("timing_type : setup_rising;") == 2   # ... and against CKN
    assert "values (\"0.02\");" in lat and "values (\"0.005\");" in lat


def test_liberty_mirrored_delays_in_opensta(tmp_path):
    """Arcs not characterised come from their differential mirror: same tables
    from the complement input, rise/fall exchanged to the complement output."""
    p = write_liberty(_spec("and2"), {"tt": _results("and2")}, 10.0, tmp_path, "mcml_and2_x1")[0]
    v = tmp_path / "top.v"
    v.write_text("module top (a, an, b, bn, z, zn, rfn, rfp);\n"
                 " input a, an, b, bn, rfn, rfp;\n output z, zn;\n"
                 " mcml_and2_x1 u (.A(a), .AN(an), .B(b), .BN(bn), .Z(z), .ZN(zn),"
                 " .RFN(rfn), .RFP(rfp));\nendmodule\n")
    script = (f"read_liberty {p}\nread_verilog {v}\nlink_design top\n"
              "create_clock -name v -period 10\n"
              "set_input_transition 0.04 [all_inputs]\n"
              "set_load 0.004 [all_outputs]\n"
              "set_input_delay 0 -clock v [all_inputs]\n"
              "set_output_delay 0 -clock v [all_outputs]\n")
    # slew 40 ps (row 1), load 4 fF (column 1): table origin + 4 + 6 ps
    cases = (("a", "z", "^", 0.040),    # A->Z characterised, Z rises: rise table of A
             ("a", "zn", "v", 0.040),   # ZN falls when Z rises
             ("an", "z", "v", 0.060),   # AN rise = A fall: Z falls, fall table of A
             ("bn", "zn", "^", 0.070),  # BN rise: ZN rises = Z falls, fall table of B
             ("b", "z", "^", 0.050))
    for k, (fr, to, edge, delay) in enumerate(cases):
        script += (f"puts \"CASE {k}\"\n"
                   f"report_checks -rise_from {fr} -to {to} -fields {{slew}} -digits 4\n")
    out = _sta(tmp_path, script)
    for k, (fr, to, edge, delay) in enumerate(cases):
        part = out.split(f"CASE {k}\n")[1].split("CASE")[0]
        m = re.search(rf"^\s*(\d+\.\d+)\s+(\d+\.\d+)\s+\d+\.\d+ (\S) u/{to.upper()} \(mcml_and2_x1\)",
                      part, re.M)
        assert m, part
        assert m.group(3) == edge, (fr, to, part)
        assert float(m.group(2)) == pytest.approx(delay, abs=1e-4), (fr, to, part)
        # the pin's slew is the worst over every arc into it (B's tables are slower)
        assert float(m.group(1)) >= delay - 1e-4, (fr, to, part)


@pytest.mark.parametrize("function", ("dff", "dlat"))
def test_liberty_sequential_checks_in_opensta(function, tmp_path):
    """A register-to-register path through the cell: clock-to-Q from the
    rising_edge table, the setup time of the library at the capture pin."""
    cell = f"mcml_{function}_x1"
    p = write_liberty(_spec(function), {"tt": _results(function)}, 10.0, tmp_path, cell)[0]
    v = tmp_path / "top.v"
    v.write_text(f"module top (d, dn, ck, ckn, q, qn, rfn, rfp);\n"
                 " input d, dn, ck, ckn, rfn, rfp;\n output q, qn;\n wire m, mn;\n"
                 f" {cell} u1 (.D(d), .DN(dn), .CK(ck), .CKN(ckn), .Q(m), .QN(mn), .RFN(rfn), .RFP(rfp));\n"
                 f" {cell} u2 (.D(m), .DN(mn), .CK(ck), .CKN(ckn), .Q(q), .QN(qn), .RFN(rfn), .RFP(rfp));\n"
                 "endmodule\n")
    out = _sta(tmp_path, f"read_liberty {p}\nread_verilog {v}\nlink_design top\n"
               "create_clock -name c -period 2 [get_ports ck]\n"
               "set_input_transition 0.04 [all_inputs]\n"
               "report_checks -from [get_pins u1/CK] -to [get_pins u2/D] -digits 4\n")
    # CK rise (40 ps slew): Q rise origin 30 + 10 (CK index) ps + 4 ps slew step;
    # u2/D loads it with 2.0..2.1 fF, between the 1 and 4 fF columns
    m = re.search(r"^\s*(\d+\.\d+)\s+\d+\.\d+ [v^] u1/Q \(" + cell + r"\)", out, re.M)
    assert m, out
    assert 0.045 < float(m.group(1)) < 0.075, out
    if function == "dlat":
        # latch-to-latch: OpenSTA borrows time; the borrow limit is the open
        # phase (CK high, 1 ns) less the setup before the closing (falling) edge
        assert "Startpoint: u1 (positive level-sensitive latch clocked by c)" in out, out
        assert re.search(r"^library setup time\s+-0\.0200$", out, re.M), out
        assert re.search(r"^max time borrow\s+0\.9800$", out, re.M), out
    else:
        assert "Startpoint: u1 (rising edge-triggered flip-flop clocked by c)" in out, out
        assert re.search(r"^\s*2\.0000\s+2\.0000\s+clock c \(rise edge\)", out, re.M), out
        assert re.search(r"^\s*-0\.0200\s+1\.9800\s+library setup time", out, re.M), out


def test_liberty_rejects_bad_results():
    from tuned_tally.views.liberty import liberty_data_from_results, liberty_text
    bad = _results("and2")
    bad["arcs"] = [a for a in bad["arcs"] if a["related"] != "B"]
    with pytest.raises(TallyError, match=r"B->Z.*missing"):
        liberty_text(_spec("and2"), "tt", liberty_data_from_results("tt", bad), 1.0, "x")
    bad = _results("xor2")
    bad["arcs"][0]["sense"] = "positive_unate"
    with pytest.raises(TallyError, match="contradicts"):
        liberty_text(_spec("xor2"), "tt", liberty_data_from_results("tt", bad), 1.0, "x")
    bad = _results("dff")
    del bad["hold_s"]
    with pytest.raises(TallyError, match="hold_s"):
        liberty_text(_spec("dff"), "tt", liberty_data_from_results("tt", bad), 1.0, "x")
    bad = _results("dff")
    bad["arcs"][0]["cell_fall"] = [[1e-12]]
    with pytest.raises(TallyError, match="cell_fall"):
        liberty_data_from_results("tt", bad)


# ------------------------------------------------------------ Verilog

def _simulate(tmp_path, cell_v, tb):
    (tmp_path / "tb.v").write_text(tb)
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim"),
                        str(tmp_path / "tb.v"), str(cell_v)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "TB PASS" in r.stdout, r.stdout + r.stderr
    return r.stdout


def _tb(cell, function, body):
    pins = pin_order(function)
    fn = functions()[function]
    ins = [p for s in fn.inputs for p in (s, s + "N")]
    outs = [p for s in fn.outputs for p in (s, s + "N")]
    conn = ", ".join(f".{p}({p.lower()})" for p in pins)
    return ("`timescale 1ns/1ps\nmodule tb;\n"
            f"  reg {', '.join(p.lower() for p in ins)};\n"
            f"  wire {', '.join(p.lower() for p in outs)};\n"
            "  wire rfn, rfp, vdd, vss;\n  integer errors = 0;\n"
            f"  {cell} dut ({conn});\n"
            "  initial begin\n" + body +
            '    if (errors == 0) $display("TB PASS"); else $display("TB FAIL %0d", errors);\n'
            "    $finish;\n  end\nendmodule\n")


def _check(o, val, what):
    return (f"    if ({o} !== 1'b{val} || {o}n !== 1'b{1 - val}) begin errors = errors + 1;"
            f' $display("MISMATCH {what}: {o}=%b {o}n=%b", {o}, {o}n); end\n')


@pytest.mark.parametrize("function", ("buf", "and2", "xor2", "xor3", "maj3"))
def test_verilog_truth_table(function, tmp_path):
    fn = functions()[function]
    cell = f"mcml_{function}_x1"
    v = write_verilog(_spec(function), cell, tmp_path / "cell.v",
                      verilog_delays(_spec(function), _results(function)))
    text = v.read_text()
    assert f"module {cell} ({', '.join(pin_order(function))});" in text
    assert f"assign Z = {fn.expr};" in text and "assign ZN = ~Z;" in text
    assert text.count(" => ") == 4 * len(fn.inputs)
    body = ""
    for vals in itertools.product((0, 1), repeat=len(fn.inputs)):
        a = dict(zip(fn.inputs, vals))
        for s, x in a.items():
            body += f"    {s.lower()} = {x}; {s.lower()}n = {1 - x};\n"
        body += "    #1;\n" + _check("z", evaluate(fn, a)["Z"], f"{a}")
    _simulate(tmp_path, v, _tb(cell, function, body))


def test_verilog_path_delays(tmp_path):
    """and2 delays from the results (slew 40 ps, FO1 load = input_cap 4 fF):
    A->Z (40, 60) ps, B->Z (50, 70) ps; B->ZN from the mirror of B->Z with
    rise/fall exchanged."""
    d = verilog_delays(_spec("and2"), _results("and2"))
    assert d["A->Z"] == pytest.approx((0.040, 0.060))
    assert d["AN->Z"] == pytest.approx((0.040, 0.060))
    assert d["A->ZN"] == pytest.approx((0.060, 0.040))
    assert d["BN->ZN"] == pytest.approx((0.070, 0.050))
    v = write_verilog(_spec("and2"), "mcml_and2_x1", tmp_path / "cell.v", d)
    text = v.read_text()
    assert "(A => Z) = (0.0400, 0.0600);" in text
    assert "(B => ZN) = (0.0700, 0.0500);" in text
    body = ("    a = 0; an = 1; b = 1; bn = 0; #1;\n" + _check("z", 0, "start") +
            "    a = 1; an = 0; #0.030;\n" + _check("z", 0, "before the 40 ps rise") +
            "    #0.020;\n" + _check("z", 1, "after the 40 ps rise") +
            "    b = 0; bn = 1; #0.065;\n" + _check("z", 1, "before the 70 ps fall") +
            "    #0.010;\n" + _check("z", 0, "after the 70 ps fall"))
    _simulate(tmp_path, v, _tb("mcml_and2_x1", "and2", body))


def _seq_reference(function, steps):
    """(ck, d) per step -> Q after each step, from the steering trees of
    tuned_tally.netlist.logic (None while Q is still unknown)."""
    fn = functions()[function]
    state = {st.out: 0 for st in fn.stages}
    known, out = False, []
    for ck, d in steps:
        prev_ck = state.get("_ck", 0)
        v = evaluate(fn, {"CK": ck, "D": d, **state})
        state = {st.out: v[st.out] for st in fn.stages}
        state["_ck"] = ck
        known |= (ck == 1) if function == "dlat" else (ck == 1 and prev_ck == 0 and len(out) > 0)
        out.append(state["Q"] if known else None)
    return out


@pytest.mark.parametrize("function", ("dlat", "dff"))
def test_verilog_sequential(function, tmp_path):
    cell = f"mcml_{function}_x1"
    d = verilog_delays(_spec(function), _results(function))
    assert d["setup"] == pytest.approx(0.020) and d["hold"] == pytest.approx(0.005)
    v = write_verilog(_spec(function), cell, tmp_path / "cell.v", d)
    text = v.read_text()
    if function == "dff":
        assert "always @(posedge CK) IQ <= D;" in text
        assert "(posedge CK => (Q +: D))" in text and "(negedge CKN => (QN -: D))" in text
        assert "$setup(D, posedge CK, 0.0200);" in text and "$hold(posedge CK, D, 0.0050);" in text
        assert " => Q)" not in text      # no data path: Q only moves on the clock
    else:
        assert "always @* if (CK) IQ = D;" in text
        assert "(D => Q)" in text and "(posedge CK => (Q +: D))" in text
        assert "$setup(D, negedge CK, 0.0200);" in text and "$hold(negedge CK, D, 0.0050);" in text
    # D and CK never change together; 1 ns between steps
    steps = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (1, 1),
             (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0)]
    ref = _seq_reference(function, steps)
    assert None not in ref[2:] and len(set(ref[2:])) == 2    # both values exercised
    body = ""
    for k, ((ck, dv), q) in enumerate(zip(steps, ref)):
        body += (f"    ck = {ck}; ckn = {1 - ck}; d = {dv}; dn = {1 - dv}; #1;\n")
        if q is not None:
            body += _check("q", q, f"step {k} ck={ck} d={dv}")
    _simulate(tmp_path, v, _tb(cell, function, body))


def test_verilog_sequential_needs_setup_hold(tmp_path):
    with pytest.raises(TallyError, match="setup"):
        write_verilog(_spec("dff"), "x", tmp_path / "x.v", {"rise": 0.04, "fall": 0.05})


# ------------------------------------------------------------ counter bit (cbit)

# synthetic constraints in the bench's naming (seconds): the data's value at
# the edge; S's setups against both clocks, one negative (the Liberty floors
# it at 0: the protocol), its hold only for the mode the edge clocks
CBIT_CONS = {"SI/SCK": {"setup_rise_s": 20e-12, "setup_fall_s": 24e-12,
                        "hold_rise_s": 5e-12, "hold_fall_s": 3e-12},
             "S/SCK": {"setup_rise_s": 50e-12, "setup_fall_s": -100e-12, "hold_rise_s": 200e-12},
             "S/CK": {"setup_fall_s": 110e-12, "setup_rise_s": -130e-12, "hold_fall_s": 240e-12}}


def _cbit_results(scale=1.0, vdd=1.2, temp=27.0):
    """CK->Q and SCK->Q arcs (rise 30 / 40 ps, fall 50 / 60 ps at the origin),
    the cbit's constraints."""
    res = _results("dff", scale, vdd, temp)
    fn = functions()["cbit"]
    res["arcs"] = []
    for k, i in enumerate(("CK", "SCK")):
        r, f = _tab((30e-12 + 10e-12 * k) * scale), _tab((50e-12 + 10e-12 * k) * scale)
        res["arcs"].append({"pin": "Q", "related": i, "sense": "rising_edge", "cell_rise": r,
                            "cell_fall": f, "rise_transition": r, "fall_transition": f})
    ins = [x for s in fn.inputs for x in (s, s + "N")]
    res["pin_cap_f"] = {p: 2e-15 + 0.1e-15 * n for n, p in enumerate(ins)} | {"RFN": 8e-15,
                                                                              "RFP": 6e-15}
    res["tail_current_a"] = 160e-6
    res["constraints"] = {k: dict(v) for k, v in CBIT_CONS.items()}
    return res


def _cbit_lib_report(out):
    """{(from, to, role, when): transitions} of report_lib_cell (arcs with a `when` line)."""
    text = out.split("Timing arcs")[1]
    arcs = {}
    for m in re.finditer(r"^ (\S+) -> (\S+)\n  (.+)\n(?:  when (.+)\n)?((?:  [v^] -> [v^]\n)+)",
                         text, re.M):
        key = (m.group(1), m.group(2), m.group(3).strip(), m.group(4) or "")
        assert key not in arcs, key
        arcs[key] = {t.strip() for t in m.group(5).splitlines()}
    return arcs


def _cbit_expected_report():
    exp = {}
    for op in ("Q", "QN"):
        for ck, when in (("CK", "!S*SN"), ("SCK", "S*!SN")):
            exp[(ck, op, "Reg Clk to Q", when)] = RISE_CK
            exp[(ck + "N", op, "Reg Clk to Q", when)] = FALL_CK
    # (data pin, clock): Liberty edges of the data that are checked,
    # setup / hold ("^" data rising, "v" falling)
    checks = {("SI", "SCK"): ({"^", "v"}, {"^", "v"}),
              ("S", "SCK"): ({"^", "v"}, {"v"}),      # S may rise after SCK only when it fell
              ("S", "CK"): ({"^", "v"}, {"^"})}       # S may fall after CK only when it fell
    flip = {"^": "v", "v": "^"}
    for (pin, ck), (su, ho) in checks.items():
        for dp, inv in ((pin, False), (pin + "N", True)):
            for cp, e in ((ck, "^"), (ck + "N", "v")):
                for role, edges in (("setup", su), ("hold", ho)):
                    exp[(cp, dp, role, "")] = {f"{e} -> {flip[x] if inv else x}" for x in edges}
    return exp


def test_cbit_liberty_in_opensta(tmp_path):
    cell = "mcml_cbit_x1"
    corners = {"tt": _cbit_results(), "ss": _cbit_results(1.5, 1.08, 125.0),
               "ff": _cbit_results(0.8, 1.32, -40.0)}
    paths = write_liberty(_spec("cbit"), corners, 10.0, tmp_path, cell)
    for p in paths:
        out = _sta(tmp_path, f"read_liberty {p}\n"
                   f"set c [lindex [get_lib_cells */{cell}] 0]\n"
                   f"report_lib_cell [get_full_name $c]\n")
        got = _cbit_lib_report(out)
        exp = _cbit_expected_report()
        assert got == exp, (set(got) ^ set(exp), out)
        assert re.search(r"^ Q output function=IQ$", out, re.M), out
        assert re.search(r"^ QN output function=IQN$", out, re.M), out
    tt = paths[0].read_text()
    assert 'clocked_on : "(S & !SN & SCK & !SCKN) | (!S & SN & CK & !CKN)";' in tt
    assert 'next_state : "(S & !SN & SI & !SIN) | (!S & SN & IQN)";' in tt
    for ck in ("CK", "CKN", "SCK", "SCKN"):
        assert re.search(rf"pin \({ck}\) \{{\n(?:.*\n)*?\s*clock : true;", tt), ck
    assert tt.count('when : "!S & SN";') == 4 and tt.count('when : "S & !SN";') == 4
    # constraints in ns: S's negative setups floored at 0 (the protocol); the
    # bench's hold_rise (data 1 at the edge, falls after) is Liberty's fall_constraint
    s_pin = tt.split("    pin (S) {")[1].split("\n    }\n")[0]
    blocks = re.findall(r'related_pin : "(\w+)";\n\s*timing_type : (\w+);\n'
                        r'((?:.*\n)*?)\s*\}\n\s*\}', s_pin)
    value = r'(rise|fall)_constraint \(scalar\) \{\n\s*values \("([-\d.e]+)"\)'
    vals = {(ck, tt_): dict(re.findall(value, body)) for ck, tt_, body in blocks}
    assert vals[("SCK", "setup_rising")] == {"rise": "0.05", "fall": "0"}
    assert vals[("SCK", "hold_rising")] == {"fall": "0.2"}
    assert vals[("CK", "setup_rising")] == {"rise": "0", "fall": "0.11"}
    assert vals[("CK", "hold_rising")] == {"rise": "0.24"}
    si_pin = tt.split("    pin (SIN) {")[1].split("\n    }\n")[0]
    assert 'values ("0.024");' in si_pin and 'values ("0.003");' in si_pin
    # SIN rising is SI falling: its setup rise_constraint is SI's fall (24 ps)
    m = re.search(r'related_pin : "SCK";\n\s*timing_type : setup_rising;\n\s*rise_constraint '
                  r'\(scalar\) \{\n\s*values \("([\d.]+)"\)', si_pin)
    assert m and m.group(1) == "0.024", si_pin


def test_cbit_liberty_needs_its_constraints():
    from tuned_tally.views.liberty import liberty_data_from_results, liberty_text
    bad = _cbit_results()
    del bad["constraints"]["S/CK"]
    with pytest.raises(TallyError, match="S/CK"):
        liberty_text(_spec("cbit"), "tt", liberty_data_from_results("tt", bad), 1.0, "x")


def _cbit_reference(steps):
    """(CK, SCK, S, SI) per step -> Q after each step, from the four steering
    stages of tuned_tally.netlist.logic (settled; None until a clock edge
    has set Q)."""
    from tuned_tally.netlist.logic import evaluate
    fn = functions()["cbit"]
    state = {st.out: 0 for st in fn.stages}
    known, out = False, []
    for ck, sck, s, si in steps:
        for _ in range(3):
            v = evaluate(fn, {"CK": ck, "SCK": sck, "S": s, "SI": si, **state})
            new = {st.out: v[st.out] for st in fn.stages}
            if new == state:
                break
            state = new
        known |= state["K"] == 1 and bool(out)
        out.append(state["Q"] if known else None)
    return out


def test_cbit_verilog(tmp_path):
    cell = "mcml_cbit_x1"
    d = verilog_delays(_spec("cbit"), _cbit_results())
    assert d["setup:SI/SCK"] == pytest.approx(0.024) and d["hold:SI/SCK"] == pytest.approx(0.005)
    assert d["setup:S/SCK"] == pytest.approx(0.05) and d["setup:S/CK"] == pytest.approx(0.11)
    assert d["hold:S/SCK"] == pytest.approx(0.2) and d["hold:S/CK"] == pytest.approx(0.24)
    v = write_verilog(_spec("cbit"), cell, tmp_path / "cell.v", d)
    text = v.read_text()
    assert "wire K = S ? SCK : CK;" in text and "always @(posedge K) IQ <= S ? SI : ~IQ;" in text
    assert "if (!S && SN) (posedge CK => (Q -: Q))" in text
    assert "if (S && !SN) (posedge SCK => (Q +: SI))" in text
    assert "if (S && !SN) (negedge SCKN => (QN -: SI))" in text
    assert "$setup(SI, posedge SCK, 0.0240);" in text and "$hold(posedge CK, S, 0.2400);" in text
    assert text.count(" => ") == 8
    # S changes only while CK = SCK = 0; one input changes per step, 1 ns apart
    steps = [(0, 0, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 1, 0), (0, 1, 1, 0), (0, 0, 1, 0),
             (1, 0, 1, 0), (0, 0, 1, 0), (0, 0, 0, 0), (1, 0, 0, 0), (0, 0, 0, 0), (1, 0, 0, 0),
             (0, 0, 0, 0), (0, 1, 0, 0), (0, 0, 0, 0), (0, 0, 0, 1), (1, 0, 0, 1), (0, 0, 0, 1),
             (0, 0, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (1, 0, 0, 1)]
    ref = _cbit_reference(steps)
    assert ref[:1] == [None] and None not in ref[1:] and len(set(ref[1:])) == 2
    body = ""
    for k, ((ck, sck, s, si), q) in enumerate(zip(steps, ref)):
        body += (f"    ck = {ck}; ckn = {1 - ck}; sck = {sck}; sckn = {1 - sck}; "
                 f"s = {s}; sn = {1 - s}; si = {si}; sin = {1 - si}; #1;\n")
        if q is not None:
            body += _check("q", q, f"step {k} ck={ck} sck={sck} s={s} si={si}")
    _simulate(tmp_path, v, _tb(cell, "cbit", body))
