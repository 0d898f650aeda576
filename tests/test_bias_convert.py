"""Replica bias, schematic with the kit models: swing of x1
buffers biased by it at every corner and temperature, loop phase margin,
start-up, its own current, and many cells on one replica."""
from __future__ import annotations

from pathlib import Path

import pytest

from tuned_tally.characterize import bias as B
from tuned_tally.netlist.cdl import cell_cdl
from tuned_tally.spec import load_cell_spec

SPEC = Path(__file__).parents[1] / "cells" / "mcml_replica.yaml"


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
    assert 0.325 < min(sw) and max(sw) < 0.372            # measured 0.331 .. 0.364


def test_rfp_range(res):
    by = {(r["corner"], r["temp_c"]): r["rfp_v"] for r in res["corners"]}
    assert by[("ss", 125.0)] < 0.25 and by[("ff", 125.0)] > 0.55   # a fixed RFP cannot do this


def test_phase_margin_and_loop_gain(res):
    for r in res["corners"] + res["load"]:
        assert r["phase_margin_deg"] >= 50.0, r              # measured 55.6 .. 89.6
        assert r["loop_gain_db"] >= 20.0, r                  # measured 24.6 .. 45


def test_many_cells(res):
    assert res["max_cells_tested_ok"] == 1000
    for r in res["load"]:
        assert abs(r["swing_v"] - 0.35) <= 0.035, r


def test_startup(res):
    for s in res["startup"]:
        assert 0 < s["startup_s"] < 200e-9, s               # measured 52 .. 84 ns
        assert abs(s["final_swing_v"] - 0.35) <= 0.035


def test_own_current(res):
    for r in res["corners"]:
        assert 100e-6 < r["own_current_a"] < 150e-6, r      # measured 121 .. 138 uA incl. the 40 uA reference


# ---------------------------------------------------------------------------
# converters: CMOS -> c2m -> MCML buffer x1 -> m2c -> kit inv_1, replica-biased
# ---------------------------------------------------------------------------
from tuned_tally.characterize import convert as CV  # noqa: E402

C2M = Path(__file__).parents[1] / "cells" / "mcml_c2m.yaml"
M2C = Path(__file__).parents[1] / "cells" / "mcml_m2c.yaml"


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    s = load_cell_spec(C2M)
    d = tmp_path_factory.mktemp("conv")
    with ThreadPoolExecutor(3) as ex:
        rows = list(ex.map(lambda c: CV.run_corner(s, c, d), ("ss", "tt", "ff")))
    return {r["corner"]: r for r in rows}


def test_converter_cdl():
    c2m, m2c = cell_cdl(load_cell_spec(C2M)), cell_cdl(load_cell_spec(M2C))
    assert ".SUBCKT mcml_c2m A Z ZN RFN RFP VDD VSS" in c2m
    assert ".SUBCKT mcml_m2c A AN Z RFN RFP VDD VSS" in m2c
    devices = [ln for ln in m2c.splitlines() if ln.startswith("M")]
    assert len(devices) == 13 and not any(" RFP " in ln for ln in devices)   # RFP only passes through


def test_c2m_library_levels(chain):
    for r in chain.values():
        assert abs(r["c2m_high_v"] - r["vdd"]) < 0.005, r        # high at VDD
        assert abs(r["c2m_swing_v"] - 0.35) <= 0.035, r          # measured 0.347 .. 0.359
        assert r["c2m_delay_rise_s"] < 150e-12 and r["c2m_delay_fall_s"] < 150e-12, r


def test_m2c_rail_to_rail(chain):
    for r in chain.values():
        assert r["m2c_min_v"] < 0.1 * r["vdd"], r
        assert r["m2c_max_v"] > 0.9 * r["vdd"], r
        assert r["m2c_delay_rise_s"] < 400e-12 and r["m2c_delay_fall_s"] < 400e-12, r  # 188 .. 313 ps
        assert abs(r["m2c_dcd_s"]) < 30e-12, r                   # measured -1 .. -13 ps
        assert 0.48 < r["m2c_out_duty"] < 0.52, r


# ---------------------------------------------------------------------------
# converter cells: sign-off, abutment with the buffer, views
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["mcml_c2m", "mcml_m2c"])
def test_converter_signoff(cell):
    from conftest import built
    text = (built(cell) / "signoff.txt").read_text()
    assert "DRC: clean" in text and "VERIFY: PASS" in text


BUF_X1_W, C2M_W, M2C_W, INV_1_W = 6.72, 11.04, 13.44, 1.44   # um, LEF SIZE


@pytest.mark.parametrize("name,width", [("abut_mcml_c2m", 2 * BUF_X1_W + C2M_W),
                                        ("abut_mcml_m2c", 2 * BUF_X1_W + M2C_W),
                                        ("abut_kit_c2m_m2c_kit", 2 * INV_1_W + C2M_W + M2C_W)])
def test_converter_abutment_drc(name, width, abutment_drc):
    """buf|c2m|buf, buf|m2c|buf and kit inv_1|c2m|m2c|kit inv_1 (tests/abutments.py)."""
    assert abutment_drc[name]["width_um"] == pytest.approx(width, abs=1e-6)
    assert abutment_drc[name]["drc"] == {}


@pytest.mark.parametrize("cell", ["mcml_c2m", "mcml_m2c"])
def test_converter_views(cell):
    import json
    from conftest import built
    d = built(cell)
    res = json.loads((d / f"{cell}.json").read_text())
    geom = res["geometry"]
    assert geom["height_um"] == 3.78 and abs(geom["width_um"] / 0.48 - round(geom["width_um"] / 0.48)) < 1e-6
    lef = (d / f"{cell}.lef").read_text()
    assert "CLASS BLOCK" in lef and "PIN A" in lef and "PIN Z" in lef
    for lib in (f"{cell}.lib", f"{cell}_ss.lib", f"{cell}_ff.lib"):
        assert f"cell ({cell})" in (d / lib).read_text()
    assert f"module {cell} (" in (d / f"{cell}.v").read_text()
    for c, r in res["corners"].items():       # extracted layout in the chain
        if cell == "mcml_c2m":
            assert abs(r["c2m_swing_v"] - 0.35) <= 0.035, r      # 0.346 .. 0.358
            assert abs(r["c2m_high_v"] - r["vdd"]) < 0.005, r
        else:
            assert r["m2c_min_v"] < 0.1 * r["vdd"] and r["m2c_max_v"] > 0.9 * r["vdd"], r
            assert abs(r["m2c_dcd_s"]) < 40e-12, r                # -0.7 .. -19 ps
            assert r["m2c_delay_rise_s"] < 500e-12, r             # 279 .. 421 ps
