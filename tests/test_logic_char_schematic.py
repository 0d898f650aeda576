"""Logic-cell benches on the schematic CDL (ngspice, kit models).

mcml_and2_x1 and mcml_dff_x1 at tt, as the library build ran them, plus the netlist plumbing an extracted
layout relies on (ports by name, renamed devices and nets, split fingers,
labelled internal nets exported as ports).
"""
from __future__ import annotations

import dataclasses
import itertools
import json
import math
from pathlib import Path

import pytest

from conftest import results
from tuned_tally.characterize.datasheet import write_logic_datasheet
from tuned_tally.characterize.logic_bench import (characterize_logic, de_bruijn,
                                                  eulerian_circuit, hypercube_circuit)
from tuned_tally.netlist.cdl import cell_cdl
from tuned_tally.spec import load_cell_spec
from tuned_tally.unmet import gate

ROOT = Path(__file__).resolve().parents[1]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SWING_TOL = 0.15         # specification, section 6.3: swing within 15 % of the target
TAIL_CURRENT_TOL = 0.10  # a stage draws its tail_current within 10 % (channel-length modulation)


def _spec(name):
    return load_cell_spec(ROOT / "cells" / f"{name}.yaml")


def _schematic_tt(name, tmp_path_factory):
    """The build's schematic run at tt (flow.py runs it beside the extracted
    corners at x1); not simulated again here."""
    d = tmp_path_factory.mktemp(name)
    return _spec(name), results(name)["schematic"]["tt"], d


@pytest.fixture(scope="module")
def and2(tmp_path_factory):
    return _schematic_tt("mcml_and2_x1", tmp_path_factory)


@pytest.fixture(scope="module")
def dff(tmp_path_factory):
    return _schematic_tt("mcml_dff_x1", tmp_path_factory)


# ---- sequences (no simulation) ---------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 3])
def test_eulerian_circuit_covers_every_ordered_transition_once(n):
    seq = eulerian_circuit(n)
    steps = list(zip(seq, seq[1:]))
    want = {(u, v) for u, v in itertools.product(range(1 << n), repeat=2) if u != v}
    assert len(steps) == (1 << n) * ((1 << n) - 1) and set(steps) == want
    assert seq[0] == seq[-1] == 0


@pytest.mark.parametrize("n", [1, 2, 3])
def test_hypercube_circuit_toggles_each_input_under_every_condition(n):
    seq = hypercube_circuit(n)
    steps = list(zip(seq, seq[1:]))
    assert all(bin(u ^ v).count("1") == 1 for u, v in steps)
    assert len(set(steps)) == len(steps) == n * (1 << n)


def test_de_bruijn_holds_every_window():
    s = de_bruijn(2, 4)
    assert len(s) == 16
    assert {tuple((s + s[:3])[i:i + 4]) for i in range(16)} == set(itertools.product((0, 1), repeat=4))


# ---- and2 ------------------------------------------------------------------

def test_and2_function_and_transitions(and2):
    spec, r, _ = and2
    tr = r["transitions"]
    assert r["function_ok"] and tr["function_ok"] and not tr["errors"], tr["errors"]
    assert tr["n"] == 12                 # 4 * 3 ordered transitions
    assert tr["n_output_changes"] == 6   # into and out of AB = 11
    assert tr["n_glitches"] == 0
    assert 5e-12 < tr["min_delay_s"] <= tr["max_delay_s"] < 200e-12
    assert tr["spread_s"] == pytest.approx(tr["max_delay_s"] - tr["min_delay_s"])
    assert tr["min_at"].startswith("AB ") and "->" in tr["max_at"]
    assert not [w for w in r["warnings"] if "not settled" in w], r["warnings"]


def test_and2_spread_within_spec_bound(and2):
    spec, r, _ = and2
    tr = r["transitions"]
    assert tr["bound_s"] == spec.spread_bound_s("tt")
    gate(spec.name, "spread_schematic_tt", tr["spread_s"] * 1e12, "<=", tr["bound_s"] * 1e12, "ps",
         f"{tr['min_at']} .. {tr['max_at']}")


def test_node_capacitor_narrows_the_and2_spread(and2, tmp_path):
    """The same and2 without its node capacitor and bleed (schematic, tt):
    the bottom input's rising edge waits for the node between the levels to
    discharge."""
    spec, r, _ = and2
    bare = dataclasses.replace(spec, node_cap=None, node_bleed=None)
    cdl = tmp_path / "bare.cdl"
    cdl.write_text(cell_cdl(bare))
    assert "MC_H" in cell_cdl(spec) and "MB_H" in cell_cdl(spec)
    assert "MC_H" not in cdl.read_text() and "MB_H" not in cdl.read_text()
    without = characterize_logic(bare, cdl, bare.name, tmp_path / "run", corners=("tt",))["tt"]
    s_with, s_without = r["transitions"]["spread_s"], without["transitions"]["spread_s"]
    assert without["transitions"]["function_ok"]
    assert s_without > spec.spread_bound_s("tt") >= s_with
    assert s_with < 0.75 * s_without
    # the cost: the capacitor sits on AN, the complement of the bottom input
    assert r["pin_cap_f"]["AN"] > without["pin_cap_f"]["AN"] + 3e-15
    assert r["pin_cap_f"]["A"] == pytest.approx(without["pin_cap_f"]["A"], rel=0.05)


def test_and2_static(and2):
    spec, r, _ = and2
    assert r["vdd_v"] == 1.2 and r["temp_c"] == 27.0
    # one stage: about the x1 tail current
    gate(spec.name, "tail_current_schematic_tt",
         100 * abs(r["tail_current_a"] - spec.tail_current) / spec.tail_current, "<",
         100 * TAIL_CURRENT_TOL, "%")
    for net, sw in r["swing_per_output_v"].items():
        gate(spec.name, f"swing_{net}_schematic_tt",
             100 * abs(sw - spec.target_swing) / spec.target_swing, "<", 100 * SWING_TOL, "%")
    assert r["swing_v"] == min(r["swing_per_output_v"].values())
    gate(spec.name, "dc_gain_schematic_tt", r["dc_gain"], ">", 1.0, "V/V")
    assert set(r["pin_cap_f"]) == {"A", "AN", "B", "BN", "RFN", "RFP"}
    assert all(0.1e-15 < c < 30e-15 for c in r["pin_cap_f"].values())
    assert r["input_cap_f"] == max(r["pin_cap_f"][p] for p in ("A", "AN", "B", "BN"))


def test_and2_headroom(and2):
    h = and2[1]["headroom"]
    assert len(h["vds_levels_v"]) == 2          # the two-level path is the worst
    assert all(v > 0 for v in h["vds_levels_v"])
    gate(and2[0].name, "headroom_schematic_tt", 1e3 * h["margin_v"], ">", 0.0, "mV",
         "tail saturated at tt")
    assert h["margin_v"] == pytest.approx(h["vds_tail_v"] - h["vdsat_tail_v"])
    # VDD - swing - sum(Vds) - Vdsat is the tail's Vds - Vdsat (KVL)
    assert abs(h["headroom_v"] - h["margin_v"]) < 5e-3


def test_and2_arcs(and2):
    r = and2[1]
    arcs = {(a["pin"], a["related"]): a for a in r["arcs"]}
    assert set(arcs) == {("Z", "A"), ("Z", "B")}
    for a in arcs.values():
        assert a["sense"] == "positive_unate"
        for t in TABLES:
            assert len(a[t]) == 3 and all(len(row) == 3 for row in a[t])
            assert all(math.isfinite(v) and v > 0 for row in a[t] for v in row)
            for row in a[t]:
                assert row[-1] > row[0]          # more load, slower


# ---- dff -------------------------------------------------------------------

def test_dff_function_and_clock_to_q_spread(dff):
    spec, r, _ = dff
    tr = r["transitions"]
    assert r["function_ok"] and not tr["errors"], tr["errors"] + r["errors"]
    # every 4-cycle D history (de Bruijn B(2,4)) after a preamble edge, wrapped
    s = de_bruijn(2, 4)
    d = [s[-1]] + s + [s[0]]
    assert tr["n"] == len(d) - 1 == 17
    assert tr["n_output_changes"] == sum(a != b for a, b in zip(d, d[1:]))
    gate(spec.name, "spread_schematic_tt", tr["spread_s"] * 1e12, "<=",
         spec.spread_bound_s("tt") * 1e12, "ps")
    for k in ("clk_to_q_rise_s", "clk_to_q_fall_s"):
        assert 20e-12 < r[k] < 200e-12


def test_dff_setup_hold_window(dff):
    r = dff[1]
    c = r["constraints"]
    for k in ("setup_rise_s", "setup_fall_s", "hold_rise_s", "hold_fall_s"):
        assert math.isfinite(c[k]), k
    assert r["setup_s"] + r["hold_s"] > 0
    assert r["setup_s"] < 200e-12 and r["hold_s"] < 200e-12
    assert "criterion" in c


def test_dff_toggles(dff):
    # divide-by-two with an x1 buffer load, Q beyond 80 % of its swing: the
    # library asks 1 GHz of a counter bit (as tests/test_logic_char.py on the
    # extracted cell); the schematic must do better than the extracted one
    gate(dff[0].name, "toggle_schematic_tt", dff[1]["toggle_max_hz"] / 1e9, ">", 1.0, "GHz")


def test_dff_static_and_headroom(dff):
    spec, r, _ = dff
    # two stages on the shared RFN: twice the x1 tail current
    gate(spec.name, "tail_current_schematic_tt",
         100 * abs(r["tail_current_a"] - 2 * spec.tail_current) / (2 * spec.tail_current), "<",
         100 * TAIL_CURRENT_TOL, "%")
    assert set(r["pin_cap_f"]) == {"D", "DN", "CK", "CKN", "RFN", "RFP"}
    h = r["headroom"]
    assert len(h["vds_levels_v"]) == 2
    gate(spec.name, "headroom_schematic_tt", 1e3 * h["margin_v"], ">", 0.0, "mV")
    # every static state, both stages: an ON path was found for each
    assert len(h["paths"]) == 2 * len(r["supply_current_by_state_a"])


def test_dff_arc(dff):
    arcs = dff[1]["arcs"]
    assert [(a["pin"], a["related"], a["sense"]) for a in arcs] == [("Q", "CK", "rising_edge")]
    for t in TABLES:
        assert all(math.isfinite(v) and v > 0 for row in arcs[0][t] for v in row)


def test_logic_datasheet_and_json(dff):
    spec, r, d = dff
    md = write_logic_datasheet(spec, None, {"tt": r}, None, d / "ds.md")
    text = md.read_text()
    assert "Setup (D rise)" in text and "toggle" in text.lower() and "ideal replica" in text
    data = json.loads(md.with_suffix(".json").read_text())
    assert data["schematic"]["tt"]["transitions"]["n"] == 17
    assert data["extracted"] is None


# ---- extracted-style netlist ---------------------------------------------------

def extracted_and2(spec) -> str:
    """kpex-style and2 of the spec's sizes: layout port order, renamed devices and
    nets, tail and bottom pair split into two fingers, a labelled internal net
    exported as a port, the node capacitor and bleed on it, coupling caps."""
    tw, pw, lw = spec.tail.w * 1e-6, spec.pair.w * 1e-6, spec.load.w * 1e-6
    tl, pl, ll = spec.tail.l * 1e-6, spec.pair.l * 1e-6, spec.load.l * 1e-6
    uw, ul = spec.top_pair.w * 1e-6, spec.top_pair.l * 1e-6
    cw, cl = spec.node_cap.w * 1e-6, spec.node_cap.l * 1e-6
    bw, bl = spec.node_bleed.w * 1e-6, spec.node_bleed.l * 1e-6
    return f"""* kpex-style
.SUBCKT cella VDD ZN B RFP N_H VSS A Z BN AN RFN
X$1 VSS RFN \\$7 VSS sg13_lv_nmos w={tw / 2:g} l={tl:g}
X$2 \\$7 RFN VSS VSS sg13_lv_nmos w={tw / 2:g} l={tl:g}
X$3 N_H A \\$7 VSS sg13_lv_nmos w={pw / 2:g} l={pl:g}
X$4 \\$7 A N_H VSS sg13_lv_nmos w={pw / 2:g} l={pl:g}
X$5 ZN B N_H VSS sg13_lv_nmos w={uw:g} l={ul:g}
X$6 N_H BN Z VSS sg13_lv_nmos w={uw:g} l={ul:g}
X$7 Z AN \\$7 VSS sg13_lv_nmos w={pw:g} l={pl:g}
X$8 VDD RFP ZN VDD sg13_lv_pmos w={lw:g} l={ll:g}
X$9 Z RFP VDD VDD sg13_lv_pmos w={lw:g} l={ll:g}
X$10 N_H AN N_H VSS sg13_lv_nmos w={cw:g} l={cl:g}
X$11 VSS RFN N_H VSS sg13_lv_nmos w={bw:g} l={bl:g}
Cext_1 Z VSS 0.3f
Cext_2 ZN VSS 0.3f
Cext_3 \\$7 N_H 0.1f
.ENDS cella
"""


def test_extracted_style_netlist_matches_schematic(and2, tmp_path):
    spec, r_sch, _ = and2
    src = tmp_path / "cella.spice"
    text = extracted_and2(spec)
    src.write_text(text)
    # N_H is neither a pin nor a stage output between stages: refused by name
    from tuned_tally.errors import TallyError
    with pytest.raises(TallyError, match="N_H"):
        characterize_logic(spec, src, "cella", tmp_path / "bad", corners=("tt",))
    src.write_text(text.replace(" N_H VSS A", " VSS A"))
    r = characterize_logic(spec, src, "cella", tmp_path / "sim", corners=("tt",))["tt"]
    assert r["function_ok"] and r["transitions"]["n"] == 12
    h = r["headroom"]
    assert len(h["vds_levels_v"]) == 2 and h["gates_on"][0] == "A"
    # the bench's x1 bias copies follow the netlist's tail fingers (two halves)
    half = round(spec.tail.w / 2, 3)
    assert [round(w, 3) for w, _l, _ng in r["bias"]["x1_copies_um"]["tail"]] == [half, half]
    assert r["tail_current_a"] == pytest.approx(r_sch["tail_current_a"], rel=0.03)
    assert r["transitions"]["max_delay_s"] == pytest.approx(r_sch["transitions"]["max_delay_s"],
                                                            rel=0.15)
