"""The counter bit (mcml_cbit_x1) on its extracted layout (kpex), from the
library build: function over every (state, input) transition of its bench
sequence at tt and ss, swing, delay spread against the spec's bound, headroom
at ss, count-mode toggle rate, clock-to-Q and constraints of both modes and
the Liberty views in OpenSTA (with a path through the cell).  The Verilog
model replayed against the extracted runs: tests/test_verilog_vs_spice.py.

The sequence tests need no simulation: they hold the bench's sequence
(logic_bench.clocked_sequence) to the histories the cell must be shown in."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from conftest import built, results
from test_logic_views import _sta
from tuned_tally.characterize.logic_bench import (D_AFTER_FALL, _sequence_edges,
                                                  clocked_sequence, constraint_keys)
from tuned_tally.netlist.logic import functions
from tuned_tally.spec import load_cell_spec
from tuned_tally.unmet import gate

CELL = "mcml_cbit_x1"
CORNERS = ("tt", "ss")
SWING_TOL = 0.15          # as every cell: within 15 % of the spec target
# Count-mode toggle floor at tt.  The dff's divide-by-two must pass 1 GHz
# (test_logic_char.py) with two stages in its loop (master, slave); the
# counter bit's count loop is three (slave, data mux, master), so the same
# stage delays give 2/3 GHz, and 0.5 GHz keeps a quarter of that for the
# wiring of a cell with four stages between the loop's ends.
TOGGLE_FLOOR_HZ = 0.5e9
CELLS_DIR = Path(__file__).parents[1] / "cells"
FN = functions()["cbit"]
# steps of the bench's sequence after its preamble: the dff's 17 captures in
# shift mode (de Bruijn B(2, 4) and the wrapped edge), then 32 (cbit_plan)
N_STEPS = 17 + 32


def _seq():
    return clocked_sequence(FN)


# ---- the sequence (no simulation) --------------------------------------------

def _events(seq):
    """(previous event, event, Q before, Q after, S) per step after the preamble."""
    out = []
    s = 1
    for prev, st in zip(seq, seq[1:]):
        out.append((prev["desc"], st["desc"], prev["q"], st["q"], s))
        if st["sig"] == "S":
            s = st["value"]
    return out


def test_sequence_holds_every_history():
    init, seq = _seq()
    assert len(seq) - 1 == N_STEPS == 49
    assert init == {"CK": 0, "SCK": 0, "S": 1, "SI": 1}
    ev = _events(seq)
    # count mode: a rising CK toggles Q after every kind of event, Q 0->1 and 1->0
    count = {(p, q0) for p, e, q0, q1, s in ev if e == "CK^"}
    assert all(q1 == 1 - q0 for p, e, q0, q1, s in ev if e == "CK^")
    for prev in ("CK^", "SCK pulse", "SI 0->1", "SI 1->0", "S 1->0"):
        for q0 in (0, 1):
            if prev.startswith("SI"):   # an SI toggle in either direction before it
                assert any(p.startswith("SI") and qq == q0 for p, qq in count), (prev, q0)
            else:
                assert (prev, q0) in count, (prev, q0)
    # shift mode: every 4-cycle SI history of the dff's sequence, and captures
    # after a CK pulse and after S 0->1, Q both ways
    shift = [(p, q0, q1) for p, e, q0, q1, s in ev if e == "SCK^"]
    for prev in ("CK pulse", "S 0->1"):
        assert {(q0, q1) for p, q0, q1 in shift if p == prev} >= {(0, 1), (1, 0)}, prev
    qs = [seq[k]["q"] for k in range(1, 17)]       # the SI bits captured, cyclic
    assert [seq[0]["q"], seq[17]["q"]] == [qs[-1], qs[0]]
    windows = {tuple((qs + qs[:3])[i:i + 4]) for i in range(16)}
    assert windows == set(itertools.product((0, 1), repeat=4))
    assert all(seq[k]["sig"] == "SCK" for k in range(18))
    # the clock the mux does not select pulses with Q = 0 and 1: Q holds
    for pulse, s_mode in (("CK pulse", 1), ("SCK pulse", 0)):
        hold = {(q0, q1) for p, e, q0, q1, s in ev if e == pulse}
        assert hold == {(0, 0), (1, 1)} and all(s == s_mode for p, e, *_, s in ev if e == pulse)
    # SI toggles in count mode, both ways with either Q; S switches both ways with either Q
    for e_name in ("SI 0->1", "SI 1->0", "S 0->1", "S 1->0"):
        assert {(q0, q1) for p, e, q0, q1, s in ev if e == e_name} == {(0, 0), (1, 1)}, e_name
    assert all(s == 0 for p, e, *_, s in ev if e.startswith("SI "))


def test_sequence_keeps_the_protocol():
    """S changes only where CK = SCK = 0, at least half a clock period after
    the last clock fell and before the next rises; no two inputs change at
    one instant (the replay applies them in one order)."""
    init, seq = _seq()
    half = 1e-9
    t_w, edges, _ = _sequence_edges(seq, init, 0.2e-9, half)

    def level(sig, t):
        v = init[sig]
        for te, b in edges[sig]:
            if te <= t:
                v = b
        return v
    s_edges = edges["S"]
    assert len(s_edges) == 4
    for t, _b in s_edges:
        for ck in ("CK", "SCK"):
            assert level(ck, t - 1e-15) == 0 and level(ck, t + half - 1e-15) == 0
            assert all(abs(te - t) >= half - 1e-15 for te, _ in edges[ck])
    times = sorted(te for e in edges.values() for te, _ in e)
    assert len(times) == len(set(times))
    # SI for a capture outside the de Bruijn part changes D_AFTER_FALL half
    # periods after the clock fell, three quarters before the next edge
    for k, st in enumerate(seq):
        if k > 17 and st["data"]:
            assert st["data"][2] == 1 + D_AFTER_FALL


def test_constraint_keys_are_the_protocol_edges():
    keys = constraint_keys(FN)
    assert [k for k in keys if k[0] == "SI"] == [("SI", "SCK", k, e) for k in ("setup", "hold")
                                                 for e in (1, 0)]
    # S: both edges' setup before each clock, the hold of the mode each edge clocks
    assert sorted(k for k in keys if k[0] == "S") == sorted([
        ("S", "SCK", "setup", 1), ("S", "SCK", "setup", 0), ("S", "SCK", "hold", 1),
        ("S", "CK", "setup", 0), ("S", "CK", "setup", 1), ("S", "CK", "hold", 0)])


# ---- the extracted cell ------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_function_over_every_transition(corner):
    r = results(CELL)["extracted"][corner]
    tr = r["transitions"]
    _, seq = _seq()
    assert tr["n"] == N_STEPS == 49
    assert tr["function_ok"] is True and tr["errors"] == [], tr["errors"][:3]
    assert r["errors"] == []                    # every static state (8: S, SI, Q)
    assert len(r["supply_current_by_state_a"]) == 8
    steps = tr["per_transition"]
    assert [e["at"] for e in steps] == [st["label"] for st in seq[1:]]
    assert [e["out"] for e in steps] == [st["q"] for st in seq[1:]]
    assert [e["out_measured"] for e in steps] == [st["q"] for st in seq[1:]]
    # timed: every Q change, 8 CK->Q (count) and 14 SCK->Q (shift)
    timed = [e for e in steps if "delay_s" in e]
    assert tr["n_output_changes"] == len(timed) == 22
    assert len(timed) == sum(a["q"] != b["q"] for a, b in zip(seq, seq[1:]))
    assert sum(e["event"] == "CK" for e in timed) == 8
    assert sum(e["event"] == "SCK" for e in timed) == 14
    assert tr["n_glitches"] == 0
    assert tr["initial"]["out_measured"] == seq[0]["q"] == 1


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_spread_within_the_stated_bound(corner):
    tr = results(CELL)["extracted"][corner]["transitions"]
    spec = load_cell_spec(CELLS_DIR / f"{CELL}.yaml")
    bound = tr["bound_s"]
    assert bound == pytest.approx(spec.spread_bound_s(corner)) and bound > 0
    timed = [e["delay_s"] for e in tr["per_transition"] if "delay_s" in e]
    assert tr["min_delay_s"] == pytest.approx(min(timed)) and min(timed) > 0
    assert tr["spread_s"] == pytest.approx(max(timed) - min(timed))
    gate(CELL, f"spread_{corner}", tr["spread_s"] * 1e12, "<=",
         bound * 1e12, "ps", f"min at {tr['min_at']}, max at {tr['max_at']}")


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_of_every_output(corner):
    r = results(CELL)
    target = r["spec"]["target_swing_v"]
    per_out = r["extracted"][corner]["swing_per_output_v"]
    assert set(per_out) == {"Q", "QN"}
    for out, sw in per_out.items():
        gate(CELL, f"swing_{out}_{corner}", 100 * abs(sw - target) / target, "<=",
             100 * SWING_TOL, "%", f"{sw * 1e3:.0f} mV against {target * 1e3:.0f} mV")


def test_current_is_four_tails():
    """Four tails on the dff's RFN: twice the dff's two (within 5 %) at every corner."""
    r = results(CELL)
    assert r["extracted"]["tt"]["stages"] == 4
    for corner in ("tt", "ss", "ff"):
        i = r["extracted"][corner]["tail_current_a"]
        i_dff = results("mcml_dff_x1")["extracted"][corner]["tail_current_a"]
        gate(CELL, f"tail_current_vs_two_dff_{corner}", 100 * abs(i / (2 * i_dff) - 1), "<", 5.0,
             "%", f"{i * 1e6:.1f} uA against 2 x {i_dff * 1e6:.1f} uA")


def test_headroom_at_the_slow_corner():
    """VDD - swing - Vds(each level) - Vdsat(tail) > 0 on the worst ON path."""
    ss = results(CELL)["extracted"]["ss"]
    h = ss["headroom"]
    assert len(h["vds_levels_v"]) == 2
    # every stage's ON path in every static state entered the walk
    assert len(h["paths"]) == 4 * 8
    gate(CELL, "headroom_ss", 1e3 * min(h["margin_v"], h["headroom_v"]), ">", 0.0, "mV",
         f"headroom {h['headroom_v'] * 1e3:.0f} mV, tail margin {h['margin_v'] * 1e3:.0f} mV")
    assert h["headroom_v"] == pytest.approx(
        ss["vdd_v"] - h["swing_v"] - sum(h["vds_levels_v"]) - h["vdsat_tail_v"], abs=2e-3)


def test_count_mode_toggle_rate():
    for corner in CORNERS:
        r = results(CELL)["extracted"][corner]
        assert "count mode" in r["toggle_criterion"]
        assert r["toggle_max_hz"] > 0, corner
    f = results(CELL)["extracted"]["tt"]["toggle_max_hz"]
    gate(CELL, "toggle_tt", f / 1e9, ">", TOGGLE_FLOOR_HZ / 1e9, "GHz")
    # the count loop has the data mux in it: slower than the dff's two-stage loop
    dff = results("mcml_dff_x1")["extracted"]["tt"]["toggle_max_hz"]
    assert f < dff


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_to_q_in_both_modes(corner):
    r = results(CELL)["extracted"][corner]
    dff = results("mcml_dff_x1")["extracted"][corner]
    bound = results(CELL)["extracted"][corner]["transitions"]["bound_s"]
    for edge in ("rise", "fall"):
        ck, sck = r[f"ck_to_q_{edge}_s"], r[f"sck_to_q_{edge}_s"]
        # one stage (the clock mux) more than the dff's CK->Q in either mode
        assert ck > dff[f"clk_to_q_{edge}_s"] and sck > dff[f"clk_to_q_{edge}_s"], (edge, ck, sck)
        # the two clocks go through the same mux and slave
        assert abs(ck - sck) < bound, (edge, ck, sck)
    arcs = {a["related"]: a for a in r["arcs"]}
    assert set(arcs) == {"CK", "SCK"}
    for a in arcs.values():
        assert a["sense"] == "rising_edge"
        for t in ("cell_rise", "cell_fall"):
            rows = a[t]
            assert len(rows) == 3 and all(len(row) == 3 for row in rows)
            assert all(0 < v < 1e-9 for row in rows for v in row)
            assert all(row[0] < row[1] < row[2] for row in rows)   # more load, more delay


@pytest.mark.parametrize("corner", ("tt", "ss", "ff"))
def test_setup_and_hold(corner):
    """SI against SCK as the dff's D; S against SCK and CK: every key measured
    (no search ran into its limit, none wider than 0.8 half periods); a
    positive capture window for SI; S held in the edge's mode until the
    capture is through; the Liberty's S setups are the measured ones floored
    at 0 (the protocol: S switches before either clock rises)."""
    r = results(CELL)["extracted"][corner]
    c = r["constraints"]
    assert not [w for w in r["warnings"] if "not measured" in w or "passes down" in w
                or "search ended" in w], r["warnings"]
    for pin, clock, kind, e in constraint_keys(FN):
        v = c[f"{pin}/{clock}"][f"{kind}_{'rise' if e else 'fall'}_s"]
        assert v is not None and abs(v) < 0.8 * c["half_period_s"], (pin, clock, kind, e, v)
    si = c["SI/SCK"]
    assert si["setup_rise_s"] + si["hold_rise_s"] > 0 and si["setup_fall_s"] + si["hold_fall_s"] > 0
    assert c["S/SCK"]["hold_rise_s"] > 0 and c["S/CK"]["hold_fall_s"] > 0
    lib = {"tt": "", "ss": "_ss", "ff": "_ff"}[corner]
    s_pin = (built(CELL) / f"{CELL}{lib}.lib").read_text().split("    pin (S) {")[1]
    s_pin = s_pin.split("\n    }\n")[0]
    for ck in ("SCK", "CK"):
        m = re.search(rf'related_pin : "{ck}";\n\s*timing_type : setup_rising;\n'
                      r'\s*rise_constraint \(scalar\) \{\n\s*values \("([-\d.e]+)"\);\n\s*\}\n'
                      r'\s*fall_constraint \(scalar\) \{\n\s*values \("([-\d.e]+)"\)', s_pin)
        assert m, (ck, s_pin)
        for got, key in zip(m.groups(), ("setup_rise_s", "setup_fall_s")):
            assert float(got) == pytest.approx(max(c[f"S/{ck}"][key] * 1e9, 0.0), abs=1e-5)


@pytest.mark.parametrize("lib", ["", "_ss", "_ff"])
def test_liberty_reads_in_opensta_with_a_path_through_the_cell(lib, tmp_path):
    """Every corner reads without a warning; a shift register of two cells
    (u1/Q -> u2/SI, S = 1) has a reported path SCK -> Q -> SI with the
    library's SCK -> Q delay and SI setup."""
    d = built(CELL)
    p = d / f"{CELL}{lib}.lib"
    text = p.read_text()
    assert 'clocked_on : "(S & !SN & SCK & !SCKN) | (!S & SN & CK & !CKN)";' in text
    assert 'next_state : "(S & !SN & SI & !SIN) | (!S & SN & IQN)";' in text
    v = tmp_path / "top.v"
    conn = ".CK(ck), .CKN(ckn), .SCK(sck), .SCKN(sckn), .S(s), .SN(sn), .RFN(rfn), .RFP(rfp)"
    v.write_text("module top (ck, ckn, sck, sckn, s, sn, si, sin, q, qn, rfn, rfp);\n"
                 " input ck, ckn, sck, sckn, s, sn, si, sin, rfn, rfp;\n output q, qn;\n"
                 " wire m, mn;\n"
                 f" {CELL} u1 ({conn}, .SI(si), .SIN(sin), .Q(m), .QN(mn));\n"
                 f" {CELL} u2 ({conn}, .SI(m), .SIN(mn), .Q(q), .QN(qn));\n"
                 "endmodule\n")
    out = _sta(tmp_path, f"read_liberty {p}\nread_verilog {v}\nlink_design top\n"
               "create_clock -name c -period 5 [get_ports sck]\n"
               "set_case_analysis 1 [get_ports s]\nset_case_analysis 0 [get_ports sn]\n"
               "set_input_transition 0.04 [all_inputs]\n"
               "report_checks -from [get_pins u1/SCK] -to [get_pins u2/SI] -digits 4\n")
    assert "Startpoint: u1 (rising edge-triggered flip-flop clocked by c)" in out, out
    assert "Endpoint: u2 (rising edge-triggered flip-flop clocked by c)" in out, out
    m = re.search(r"^\s*(\d+\.\d+)\s+\d+\.\d+ [v^] u1/Q \(" + CELL + r"\)", out, re.M)
    assert m, out
    corner = {"": "tt", "_ss": "ss", "_ff": "ff"}[lib]
    r = results(CELL)["extracted"][corner]
    sck = next(a for a in r["arcs"] if a["related"] == "SCK")
    lo = min(min(row) for row in sck["cell_rise"] + sck["cell_fall"]) * 1e9
    hi = max(max(row) for row in sck["cell_rise"] + sck["cell_fall"]) * 1e9
    assert lo - 1e-4 <= float(m.group(1)) <= hi + 1e-4, (m.group(1), lo, hi, out)
    si = r["constraints"]["SI/SCK"]
    m = re.search(r"^\s*(-?\d+\.\d+)\s+\d+\.\d+\s+library setup time", out, re.M)
    assert m, out
    assert any(float(m.group(1)) == pytest.approx(-si[k] * 1e9, abs=2e-4)
               for k in ("setup_rise_s", "setup_fall_s")), out
    assert "slack (MET)" in out, out
