"""Replica bias (issue 4), schematic with the kit models: swing of x1
buffers biased by it at every corner and temperature, loop phase margin,
start-up, its own current, and many cells on one replica."""
from __future__ import annotations

from pathlib import Path

import pytest

from tuned_tally.characterize import bias as B
from tuned_tally.netlist.cdl import cell_cdl
from tuned_tally.spec import load_cell_spec

SPEC = Path(__file__).parent / "cases" / "mcml_replica.yaml"


@pytest.fixture(scope="module")
def spec():
    return load_cell_spec(SPEC)


@pytest.fixture(scope="module")
def res(spec, tmp_path_factory):
    return B.characterize_replica(spec, tmp_path_factory.mktemp("replica"), n_cells=(1, 100, 1000))


def test_cdl(spec):
    text = cell_cdl(spec)
    assert ".SUBCKT mcml_replica RFN RFP VDD VSS" in text
    assert text.count(" sg13_lv_nmos ") == 9 and text.count(" sg13_lv_pmos ") == 7
    assert "$[rppd]" in text and "l=17.6u w=0.5u" in text


def test_swing_every_corner_and_temperature(spec, res):
    rows = res["corners"]
    assert {(r["corner"], r["temp_c"]) for r in rows} == {
        (c, t) for c in ("ss", "tt", "ff") for t in (-40.0, 27.0, 125.0)}
    for r in rows:
        assert abs(r["swing_v"] - 0.35) <= 0.035, r
        assert r["high_v"] > r["vdd"] - 0.01, r          # the high output sits at VDD
    sw = [r["swing_v"] for r in rows]
    assert 0.325 < min(sw) and max(sw) < 0.372            # measured 0.332 .. 0.365


def test_rfp_range(res):
    by = {(r["corner"], r["temp_c"]): r["rfp_v"] for r in res["corners"]}
    assert by[("ss", 125.0)] < 0.25 and by[("ff", 125.0)] > 0.55   # a fixed RFP cannot do this


def test_phase_margin_and_loop_gain(res):
    for r in res["corners"] + res["load"]:
        assert r["phase_margin_deg"] >= 50.0, r              # measured 53 .. 90
        assert r["loop_gain_db"] >= 20.0, r                  # measured 24.6 .. 45


def test_many_cells(res):
    assert res["max_cells_tested_ok"] == 1000
    for r in res["load"]:
        assert abs(r["swing_v"] - 0.35) <= 0.035, r


def test_startup(res):
    for s in res["startup"]:
        assert 0 < s["startup_s"] < 200e-9, s               # measured 46 .. 72 ns
        assert abs(s["final_swing_v"] - 0.35) <= 0.035


def test_own_current(res):
    for r in res["corners"]:
        assert 100e-6 < r["own_current_a"] < 150e-6, r      # measured 121 .. 138 uA incl. the 40 uA reference
