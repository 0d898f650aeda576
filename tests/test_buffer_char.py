"""Buffer figures from the extracted layout, and the first damaged copy."""
from __future__ import annotations

import re

import pytest

from conftest import DRIVES, built, results
from layout_edits import remove_tail_contact
from tuned_tally.characterize import characterize
from tuned_tally.spec import load_cell_spec
from tuned_tally.cli import main
from tuned_tally.verify import extract

SWING_TOL = 0.15   # specification, section 6.3: extracted swing within 15 % of the spec target at tt


@pytest.mark.parametrize("cell", DRIVES)
def test_extracted_swing_at_tt(cell):
    r = results(cell)
    target = r["spec"]["target_swing_v"]
    swing = r["extracted"]["tt"]["swing_v"]
    assert abs(swing - target) <= SWING_TOL * target, (swing, target)


@pytest.mark.parametrize("cell", DRIVES)
def test_slow_corner_switches_with_headroom(cell):
    r = results(cell)
    ss = r["extracted"]["ss"]
    assert ss["dc_gain"] > 1.1            # regenerates: a chain of these restores levels
    assert ss["headroom"]["margin_v"] > 0  # tail saturated at 1.08 V / 125 C
    target = r["spec"]["target_swing_v"]
    assert abs(ss["swing_v"] - target) <= SWING_TOL * target


def test_drives_scale_current_not_swing():
    i = [results(c)["extracted"]["tt"]["tail_current_a"] for c in DRIVES]
    s = [results(c)["extracted"]["tt"]["swing_v"] for c in DRIVES]
    assert i[1] / i[0] == pytest.approx(2, rel=0.08)
    assert i[2] / i[0] == pytest.approx(4, rel=0.08)
    assert max(s) - min(s) < 0.02
    # FO4 of the cell's own inputs scales with the drive, so delay stays put
    d = [results(c)["extracted"]["tt"]["delay_fo4_rise_s"] for c in DRIVES]
    assert max(d) / min(d) < 1.5


def test_tail_contact_removed_fails_verify_and_collapses_swing(tmp_path, capsys):
    cell = "mcml_buf_x1"
    d = built(cell)
    bad = tmp_path / f"{cell}.gds"
    assert remove_tail_contact(d / f"{cell}.gds", cell, bad) == 1   # the only one
    rc = main(["verify", "--gds", str(bad), "--cdl", str(d / f"{cell}.cdl"), "--cell", cell,
               "--run-dir", str(tmp_path / "verify")])
    report = capsys.readouterr().out
    assert rc == 1 and "LVS MISMATCH" in report and "DRC: clean" in report
    pex = extract(bad, d / f"{cell}.cdl", cell, tmp_path / "pex")
    spec = load_cell_spec(d.parents[2] / "cells" / f"{cell}.yaml")
    tt = characterize(spec, pex, cell, tmp_path / "sim", corners=("tt",))["tt"]
    assert tt["swing_v"] < 0.1 * spec.target_swing       # collapses
    assert tt["tail_current_a"] < 0.1 * spec.tail_current


def test_verify_names_the_broken_rules(tmp_path, capsys):
    """A Metal1 sliver: verify exits 1 and prints each rule with its count."""
    import klayout.db as kdb
    cell = "mcml_buf_x1"
    d = built(cell)
    ly = kdb.Layout()
    ly.read(str(d / f"{cell}.gds"))
    # 0.10 x 0.10 um of Metal1 in the empty PMOS band above the tail: too narrow, too small
    ly.cell(cell).shapes(ly.layer(8, 0)).insert(kdb.DBox(5.0, 2.7, 5.1, 2.8))
    bad = tmp_path / f"{cell}.gds"
    ly.write(str(bad))
    rc = main(["verify", "--gds", str(bad), "--cdl", str(d / f"{cell}.cdl"), "--cell", cell,
               "--run-dir", str(tmp_path / "verify")])
    out = capsys.readouterr().out
    assert rc == 1
    assert re.search(r"^\s+M1\.a\s+\d+$", out, re.M) and re.search(r"^\s+M1\.d\s+1$", out, re.M), out
