"""Replica bias, schematic with the kit models: swing of x1
buffers biased by it at every corner and temperature, loop phase margin,
start-up, its own current, and many cells on one replica."""
from __future__ import annotations

from pathlib import Path

import pytest

from tuned_tally.characterize import bias as B
from tuned_tally.netlist.cdl import cell_cdl
from tuned_tally.spec import load_cell_spec
from tuned_tally.unmet import gate

SPEC = Path(__file__).parents[1] / "cells" / "mcml_replica.yaml"
REPLICA = "mcml_replica"
# what the replica holds (cells/mcml_replica.yaml: target_swing 0.35 V): the
# x1 buffers' swing within 10 % at every corner and temperature, a loop phase
# margin of 50 degrees and a loop gain of 20 dB, start-up within 200 ns, its
# own current (the 40 uA reference included) between 100 and 150 uA
REPLICA_SWING_TOL = 0.10
PHASE_MARGIN_FLOOR_DEG = 50.0
LOOP_GAIN_FLOOR_DB = 20.0
STARTUP_CEILING_NS = 200.0
OWN_CURRENT_UA = (100.0, 150.0)


def _at(r) -> str:
    """A replica run's name: corner, temperature, cells on the replica."""
    return f"{r['corner']}_{r['temp_c']:g}C_x{r.get('n_cells', 1)}"


def _swing(figure: str, swing_v: float, target_v: float = 0.35, subject: str = REPLICA):
    gate(subject, figure, 100 * abs(swing_v - target_v) / target_v, "<=",
         100 * REPLICA_SWING_TOL, "%", f"{swing_v * 1e3:.1f} mV against {target_v * 1e3:.0f} mV")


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
        _swing(f"swing_{_at(r)}", r["swing_v"], spec.target_swing)
        assert r["high_v"] > r["vdd"] - 0.01, r          # the high output sits at VDD
    sw = [r["swing_v"] for r in rows]
    assert 0.325 < min(sw) and max(sw) < 0.372            # measured 0.331 .. 0.364


def test_rfp_range(res):
    by = {(r["corner"], r["temp_c"]): r["rfp_v"] for r in res["corners"]}
    assert by[("ss", 125.0)] < 0.25 and by[("ff", 125.0)] > 0.55   # a fixed RFP cannot do this


def test_phase_margin_and_loop_gain(res):
    for r in res["corners"] + res["load"]:
        gate(REPLICA, f"phase_margin_{_at(r)}", r["phase_margin_deg"], ">=",
             PHASE_MARGIN_FLOOR_DEG, "deg")
        gate(REPLICA, f"loop_gain_{_at(r)}", r["loop_gain_db"], ">=", LOOP_GAIN_FLOOR_DB, "dB")


def test_many_cells(res):
    assert res["max_cells_tested_ok"] == 1000
    for r in res["load"]:
        _swing(f"swing_{_at(r)}", r["swing_v"])


def test_startup(res):
    for s in res["startup"]:
        assert s["startup_s"] > 0, s
        gate(REPLICA, f"startup_{_at(s)}", s["startup_s"] * 1e9, "<", STARTUP_CEILING_NS, "ns")
        _swing(f"swing_after_startup_{_at(s)}", s["final_swing_v"])


def test_own_current(res):
    lo, hi = OWN_CURRENT_UA
    for r in res["corners"]:
        gate(REPLICA, f"own_current_above_{_at(r)}", r["own_current_a"] * 1e6, ">", lo, "uA")
        gate(REPLICA, f"own_current_below_{_at(r)}", r["own_current_a"] * 1e6, "<", hi, "uA")


# ---------------------------------------------------------------------------
# converters: CMOS -> c2m -> MCML buffer x1 -> m2c -> kit inv_1, replica-biased
# ---------------------------------------------------------------------------
from tuned_tally.characterize import convert as CV  # noqa: E402

# what the converters hold, schematic / extracted: c2m's high level within
# 5 mV of VDD and its swing the MCML swing (+-10 %, as the replica holds it),
# its delays under 150 ps; m2c rail to rail (below 10 % and above 90 % of VDD),
# delays under 400 / 500 ps, duty-cycle distortion under 30 / 40 ps, output
# duty 48..52 % (schematic)
C2M_HIGH_MV = 5.0
C2M_DELAY_PS = 150.0
M2C_RAIL_FRACTION = 0.10
M2C_DELAY_PS = {"schematic": 400.0, "extracted": 500.0}
M2C_DCD_PS = {"schematic": 30.0, "extracted": 40.0}
M2C_DUTY_PCT = (48.0, 52.0)


def _rail_to_rail(cell, view, corner, r):
    gate(cell, f"low_level_{view}_{corner}", r["m2c_min_v"] / r["vdd"] * 100, "<",
         100 * M2C_RAIL_FRACTION, "%", "of VDD")
    gate(cell, f"high_level_{view}_{corner}", r["m2c_max_v"] / r["vdd"] * 100, ">",
         100 * (1 - M2C_RAIL_FRACTION), "%", "of VDD")
    gate(cell, f"duty_cycle_distortion_{view}_{corner}", abs(r["m2c_dcd_s"]) * 1e12, "<",
         M2C_DCD_PS[view], "ps")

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
    for c, r in chain.items():
        gate("mcml_c2m", f"high_level_schematic_{c}", 1e3 * abs(r["c2m_high_v"] - r["vdd"]), "<",
             C2M_HIGH_MV, "mV")
        _swing(f"swing_schematic_{c}", r["c2m_swing_v"], subject="mcml_c2m")
        for edge in ("rise", "fall"):
            gate("mcml_c2m", f"delay_{edge}_schematic_{c}", r[f"c2m_delay_{edge}_s"] * 1e12, "<",
                 C2M_DELAY_PS, "ps")


def test_m2c_rail_to_rail(chain):
    for c, r in chain.items():
        _rail_to_rail("mcml_m2c", "schematic", c, r)
        for edge in ("rise", "fall"):
            gate("mcml_m2c", f"delay_{edge}_schematic_{c}", r[f"m2c_delay_{edge}_s"] * 1e12, "<",
                 M2C_DELAY_PS["schematic"], "ps")
        lo, hi = M2C_DUTY_PCT
        gate("mcml_m2c", f"duty_above_schematic_{c}", 100 * r["m2c_out_duty"], ">", lo, "%")
        gate("mcml_m2c", f"duty_below_schematic_{c}", 100 * r["m2c_out_duty"], "<", hi, "%")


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
            _swing(f"swing_extracted_{c}", r["c2m_swing_v"], subject=cell)
            gate(cell, f"high_level_extracted_{c}", 1e3 * abs(r["c2m_high_v"] - r["vdd"]), "<",
                 C2M_HIGH_MV, "mV")
        else:
            _rail_to_rail(cell, "extracted", c, r)
            gate(cell, f"delay_rise_extracted_{c}", r["m2c_delay_rise_s"] * 1e12, "<",
                 M2C_DELAY_PS["extracted"], "ps")
