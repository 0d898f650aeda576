"""Buffer figures from the extracted layout, and the first damaged copy."""
from __future__ import annotations

import pytest

from conftest import DRIVES, built, results
from layout_edits import remove_tail_contact
from tuned_tally.characterize import characterize
from tuned_tally.spec import load_cell_spec
from tuned_tally.verify import extract, verify

SWING_TOL = 0.15   # issue #2: extracted swing within 15 % of the spec target at tt


@pytest.mark.parametrize("cell", DRIVES)
def test_extracted_swing_at_tt(cell):
    r = results(cell)
    target = r["spec"]["target_swing_v"]
    swing = r["extracted"]["tt"]["swing_v"]
    assert abs(swing - target) <= SWING_TOL * target, (swing, target)


@pytest.mark.parametrize("cell", DRIVES)
def test_slow_corner_switches_with_headroom(cell):
    ss = results(cell)["extracted"]["ss"]
    assert ss["dc_gain"] > 1.1            # regenerates: a chain of these restores levels
    assert ss["headroom"]["margin_v"] > 0  # tail saturated at 1.08 V / 125 C
    assert abs(ss["swing_v"] - 0.35) < 0.05


def test_drives_scale_current_not_swing():
    i = [results(c)["extracted"]["tt"]["tail_current_a"] for c in DRIVES]
    s = [results(c)["extracted"]["tt"]["swing_v"] for c in DRIVES]
    assert i[1] / i[0] == pytest.approx(2, rel=0.08)
    assert i[2] / i[0] == pytest.approx(4, rel=0.08)
    assert max(s) - min(s) < 0.02
    # FO4 of the cell's own inputs scales with the drive, so delay stays put
    d = [results(c)["extracted"]["tt"]["delay_fo4_rise_s"] for c in DRIVES]
    assert max(d) / min(d) < 1.5


def test_tail_contact_removed_fails_verify_and_collapses_swing(tmp_path):
    cell = "mcml_buf_x1"
    d = built(cell)
    bad = tmp_path / f"{cell}.gds"
    assert remove_tail_contact(d / f"{cell}.gds", cell, bad) == 1   # the only one
    ok, report = verify(bad, d / f"{cell}.cdl", cell, tmp_path / "verify")
    assert not ok and "LVS MISMATCH" in report
    pex = extract(bad, d / f"{cell}.cdl", cell, tmp_path / "pex")
    spec = load_cell_spec(d.parents[2] / "cells" / f"{cell}.yaml")
    tt = characterize(spec, pex, cell, tmp_path / "sim", corners=("tt",))["tt"]
    assert tt["swing_v"] < 0.1 * spec.target_swing       # collapses
    assert tt["tail_current_a"] < 0.1 * spec.tail_current
