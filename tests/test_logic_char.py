"""Logic cells on their extracted layouts (kpex), from the library build:
function over every input transition, delay spread against the bound each
spec states, swing and headroom at the slow corner, sequential timing, and
the Liberty views in OpenSTA."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from conftest import LOGIC, built, results
from tuned_tally.netlist.logic import functions
from tuned_tally.unmet import gate
from tuned_tally.spec import load_cell_spec

SWING_TOL = 0.15          # specification, section 6.3: within 15 % of the spec target
CORNERS = ("tt", "ss")
CELLS_DIR = Path(__file__).parents[1] / "cells"


def _fn(cell):
    return functions()[results(cell)["spec"]["function"]]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_function_over_every_transition(cell, corner):
    r = results(cell)["extracted"][corner]
    tr = r["transitions"]
    fn = _fn(cell)
    if fn.kind == "comb":
        n_vec = 2 ** len(fn.inputs)
        assert tr["n"] == n_vec * (n_vec - 1)          # 12 for two inputs, 56 for three
    else:
        assert tr["n"] >= 16
    assert tr["function_ok"] is True, tr["errors"][:3]
    assert tr["n_output_changes"] > 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_delay_spread_within_the_stated_bound(cell, corner):
    tr = results(cell)["extracted"][corner]["transitions"]
    bound = tr["bound_s"]
    # the bound the bench applied is the one the spec states
    spec = load_cell_spec(CELLS_DIR / f"{cell}.yaml")
    assert bound == pytest.approx(spec.spread_bound_s(corner)) and bound > 0
    assert tr["min_delay_s"] > 0
    assert tr["spread_s"] == pytest.approx(tr["max_delay_s"] - tr["min_delay_s"])
    gate(cell, f"spread_{corner}", tr["spread_s"] * 1e12, "<=",
         bound * 1e12, "ps", f"min at {tr['min_at']}, max at {tr['max_at']}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_swing_of_every_output(cell, corner):
    r = results(cell)
    target = r["spec"]["target_swing_v"]
    per_out = r["extracted"][corner]["swing_per_output_v"]
    for out, sw in per_out.items():
        gate(cell, f"swing_{out}_{corner}", 100 * abs(sw - target) / target, "<=",
             100 * SWING_TOL, "%", f"{sw * 1e3:.0f} mV against {target * 1e3:.0f} mV")


@pytest.mark.parametrize("cell", LOGIC)
def test_headroom_at_the_slow_corner(cell):
    """VDD - swing - Vds(each level) - Vdsat(tail) > 0 on the worst ON path."""
    h = results(cell)["extracted"]["ss"]["headroom"]
    assert len(h["vds_levels_v"]) <= 2
    gate(cell, "headroom_ss", 1e3 * h["margin_v"], ">", 0.0, "mV", "tail margin")
    vdd = results(cell)["extracted"]["ss"]["vdd_v"]
    assert h["headroom_v"] == pytest.approx(
        vdd - h["swing_v"] - sum(h["vds_levels_v"]) - h["vdsat_tail_v"], abs=2e-3)


@pytest.mark.parametrize("cell", [c for c in LOGIC if "_dff_" in c])
def test_flip_flop_timing(cell):
    tt = results(cell)["extracted"]["tt"]
    gate(cell, "toggle_tt", tt["toggle_max_hz"] / 1e9, ">", 1.0, "GHz", "divide-by-two at tt")
    assert tt["setup_s"] + tt["hold_s"] > 0   # a positive capture window
    for edge in ("rise", "fall"):
        assert tt[f"clk_to_q_{edge}_s"] > 0
        gate(cell, f"clk_to_q_{edge}_tt", tt[f"clk_to_q_{edge}_s"] * 1e12, "<", 300.0, "ps")


@pytest.mark.parametrize("cell", LOGIC)
def test_liberty_reads_in_opensta(cell, tmp_path):
    d = built(cell)
    libs = [d / f"{cell}.lib", d / f"{cell}_ss.lib", d / f"{cell}_ff.lib"]
    for lib in libs:
        tcl = tmp_path / "r.tcl"
        tcl.write_text(f"read_liberty {lib}\nputs [llength [get_lib_cells */{cell}]]\nexit\n")
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True,
                           text=True)
        out = p.stdout + p.stderr
        assert "Error" not in out, out
        assert out.strip().splitlines()[-1].strip() == "1", out
