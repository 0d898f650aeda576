"""Schematic-level characterization of mcml_buf_x1 (ngspice, kit models), as the
library build ran it (build/lib/mcml_buf_x1: the schematic beside the extracted).

Also checks the netlist plumbing the extracted netlist relies on: ports mapped
by name, M cards turned into X cards, '$' instance names cleaned.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from tuned_tally.characterize import write_datasheet
from tuned_tally.characterize.bench import subckt_info, to_ngspice, write_dut
from tuned_tally.errors import TallyError
from tuned_tally.netlist import PIN_ORDER, write_cdl
from tuned_tally.spec import load_cell_spec
from tuned_tally.unmet import gate

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "cells" / "mcml_buf_x1.yaml"
IDEAL_SWING_TOL = 0.05   # with the ideal replica the schematic holds the target within 5 %
TAIL_CURRENT_TOL = 0.10  # x1 draws its tail_current within 10 % (channel-length modulation)
TOGGLE_WINDOW_GHZ = (0.5, 50.0)   # a divide-by-two that toggles at all, and not a runaway


@pytest.fixture(scope="module")
def spec():
    return load_cell_spec(SPEC)


@pytest.fixture(scope="module")
def sch(spec, tmp_path_factory):
    """The schematic runs the library build made of this spec (make lib)."""
    from conftest import results
    data = results(spec.name)
    assert data["spec"]["target_swing_v"] == spec.target_swing
    assert data["spec"]["tail_current_a"] == spec.tail_current
    return data["schematic"], tmp_path_factory.mktemp("char")


def test_corners_present(sch):
    res, _ = sch
    assert set(res) == {"tt", "ss", "ff"}
    for c, r in res.items():
        assert r["corner"] == c
        assert not [w for w in r["warnings"] if "not settled" in w], r["warnings"]


def test_swing_and_bias_tt(sch, spec):
    r = sch[0]["tt"]
    gate(spec.name, "swing_schematic_tt", 100 * abs(r["swing_v"] - spec.target_swing)
         / spec.target_swing, "<=", 100 * IDEAL_SWING_TOL, "%")
    gate(spec.name, "low_level_schematic_tt", 100 * abs(r["v_low_v"] - (1.2 - spec.target_swing))
         / spec.target_swing, "<", 100 * IDEAL_SWING_TOL, "%", "of the swing, from VDD - swing")
    # the ideal replica holds its own output on target
    assert abs(r["bias"]["replica_out_v"] - r["bias"]["replica_target_v"]) < 2e-3
    # x1 draws about the x1 tail current (channel-length modulation: within 10 %)
    gate(spec.name, "tail_current_schematic_tt",
         100 * abs(r["tail_current_a"] - spec.tail_current) / spec.tail_current, "<",
         100 * TAIL_CURRENT_TOL, "%")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_delay_toggle(sch, spec, corner):
    r = sch[0][corner]
    gate(spec.name, f"dc_gain_schematic_{corner}", r["dc_gain"], ">", 1.0, "V/V")
    for fo in (1, 4):
        for kind in ("rise", "fall"):
            d = r[f"delay_fo{fo}_{kind}_s"]
            assert 5e-12 < d < 200e-12, (fo, kind, d)
            assert 5e-12 < r[f"slew_fo{fo}_{kind}_s"] < 500e-12
    assert r["delay_fo4_rise_s"] > r["delay_fo1_rise_s"]
    lo, hi = TOGGLE_WINDOW_GHZ
    gate(spec.name, f"toggle_above_schematic_{corner}", r["toggle_max_hz"] / 1e9, ">", lo, "GHz")
    gate(spec.name, f"toggle_below_schematic_{corner}", r["toggle_max_hz"] / 1e9, "<", hi, "GHz")
    assert 0.1e-15 < r["input_cap_f"] < 20e-15
    assert r["bias_cap_f"] > 0


def test_headroom_ss_reported(sch):
    h = sch[0]["ss"]["headroom"]
    for k in ("vds_pair_on_v", "vds_tail_v", "vdsat_tail_v", "headroom_v", "margin_v"):
        assert math.isfinite(h[k])
    # headroom = VDD - swing - Vds(pair) - Vdsat(tail) is the tail's Vds - Vdsat
    assert abs(h["headroom_v"] - h["margin_v"]) < 5e-3


def test_nldm_tables(sch):
    for r in sch[0].values():
        n = r["nldm"]
        ns, nl = len(n["input_slew_s"]), len(n["load_f"])
        assert ns == 3 and nl == 3
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert len(n[t]) == ns and all(len(row) == nl for row in n[t])
            for row in n[t]:
                assert all(math.isfinite(v) and v > 0 for v in row)
                assert row[-1] > row[0]       # more load, slower


def test_datasheet_and_json(sch, spec):
    res, d = sch
    md = write_datasheet(spec, None, res, None, d / "ds.md")
    text = md.read_text()
    assert "ideal replica" in text and "Corner ss" in text
    data = json.loads(md.with_suffix(".json").read_text())
    assert data["schematic"]["tt"]["swing_v"] == pytest.approx(res["tt"]["swing_v"])
    assert data["extracted"] is None


EXTRACTED_LIKE = """* port order from a layout, kpex-style names
.SUBCKT cellx VDD Z RFP VSS A ZN AN RFN
X$1 T RFN VSS VSS sg13_lv_nmos w=1.68e-06 l=5e-07
X$2 ZN A T VSS sg13_lv_nmos w=8.4e-07 l=1.3e-07 as=1e-13 ad=1e-13
+ ps=1e-06 pd=1e-06
X$3 Z AN T VSS sg13_lv_nmos w=8.4e-07 l=1.3e-07
X$4 ZN RFP VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07
X$5 Z RFP VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07
Cext_1 Z VSS 0.5f
.ENDS cellx
"""


def test_wrapper_maps_ports_by_name(tmp_path):
    src = tmp_path / "x.spice"
    src.write_text(EXTRACTED_LIKE)
    info = write_dut(src, "cellx", tmp_path / "dut.spice")
    text = (tmp_path / "dut.spice").read_text()
    assert f".subckt tt_dut {' '.join(PIN_ORDER)}" in text
    assert "X1 VDD Z RFP VSS A ZN AN RFN cellx" in text
    assert "$" not in text.split("* wrapper")[0].split("\n", 1)[1]
    assert info["tail"] == ["X_1"] and info["pair_a"] == ["X_2"]


def test_m_cards_become_x_cards(spec, tmp_path):
    cdl = write_cdl(spec, tmp_path / "c.cdl").read_text()
    out = to_ngspice(cdl)
    assert not [ln for ln in out.splitlines() if ln[:1] in "mM"]
    ports, devs = subckt_info(out, spec.name)
    assert tuple(ports) == PIN_ORDER
    assert {d.name for d in devs} == {"XMTAIL", "XMA", "XMAN", "XMLZN", "XMLZ"}


def test_missing_pin_is_an_error(tmp_path):
    src = tmp_path / "x.spice"
    src.write_text(EXTRACTED_LIKE.replace(" RFN\n", "\n", 1))
    with pytest.raises(TallyError, match="RFN"):
        write_dut(src, "cellx", tmp_path / "dut.spice")


def test_x1_copies_follow_netlist_fingers(spec, tmp_path):
    from tuned_tally.characterize.bench import x1_copy
    src = tmp_path / "x.spice"
    src.write_text(EXTRACTED_LIKE.replace(
        "X$1 T RFN VSS VSS sg13_lv_nmos w=1.68e-06 l=5e-07",
        "X$1 T RFN VSS VSS sg13_lv_nmos w=8.4e-07 l=5e-07\n"
        "X$9 VSS RFN T VSS sg13_lv_nmos w=0.84u l=0.5u"))
    info = write_dut(src, "cellx", tmp_path / "dut.spice")
    tail = x1_copy(spec, "tail", info["geometry"]["tail"])
    assert [(round(w, 3), round(l, 3)) for w, l, _ in tail] == [(0.84, 0.5), (0.84, 0.5)]
    # the schematic CDL: one device of the total width -> the spec's x1 size
    cdl = write_cdl(spec, tmp_path / "c.cdl")
    info = write_dut(cdl, spec.name, tmp_path / "dut2.spice")
    (w, l, _), = x1_copy(spec, "tail", info["geometry"]["tail"])
    assert (round(w, 3), round(l, 3)) == (spec.tail.w, spec.tail.l)
