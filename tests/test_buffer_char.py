"""Buffer figures from the extracted layout, and the first damaged copy."""
from __future__ import annotations

import re

import pytest

from conftest import DRIVES, built, results
from layout_edits import remove_tail_contact
from tuned_tally.characterize import characterize
from tuned_tally.spec import load_cell_spec
from tuned_tally.cli import main
from tuned_tally.unmet import gate
from tuned_tally.verify import extract

SWING_TOL = 0.15   # specification, section 6.3: extracted swing within 15 % of the spec target at tt
DC_GAIN_FLOOR = 1.1   # small-signal gain at the switching point: a chain of buffers restores levels
DRIVE_RATIO_TOL = 0.08   # x2 / x4 draw 2 / 4 x the x1 tail current (their tails are 2 / 4 x1 fingers)


@pytest.mark.parametrize("cell", DRIVES)
def test_extracted_swing_at_tt(cell):
    r = results(cell)
    target = r["spec"]["target_swing_v"]
    swing = r["extracted"]["tt"]["swing_v"]
    gate(cell, "swing_tt", 100 * abs(swing - target) / target, "<=", 100 * SWING_TOL, "%",
         f"{swing * 1e3:.0f} mV against {target * 1e3:.0f} mV")


@pytest.mark.parametrize("cell", DRIVES)
def test_slow_corner_switches_with_headroom(cell):
    r = results(cell)
    ss = r["extracted"]["ss"]
    gate(cell, "dc_gain_ss", ss["dc_gain"], ">", DC_GAIN_FLOOR, "V/V")
    gate(cell, "headroom_ss", 1e3 * ss["headroom"]["margin_v"], ">", 0.0, "mV",
         "tail margin at 1.08 V / 125 C")
    target = r["spec"]["target_swing_v"]
    gate(cell, "swing_ss", 100 * abs(ss["swing_v"] - target) / target, "<=", 100 * SWING_TOL, "%")


def test_drives_scale_current_not_swing():
    i = [results(c)["extracted"]["tt"]["tail_current_a"] for c in DRIVES]
    s = [results(c)["extracted"]["tt"]["swing_v"] for c in DRIVES]
    for k, m in ((1, 2), (2, 4)):
        gate(DRIVES[k], "tail_current_ratio_tt", 100 * abs(i[k] / i[0] / m - 1), "<=",
             100 * DRIVE_RATIO_TOL, "%", f"{i[k] / i[0]:.3f} x the x1 current against {m}")
    # the swing is the load's, not the drive's
    gate("mcml_buf_x1", "swing_spread_over_drives_tt", 1e3 * (max(s) - min(s)), "<", 20.0, "mV")
    # FO4 of the cell's own inputs scales with the drive, so delay stays put
    d = [results(c)["extracted"]["tt"]["delay_fo4_rise_s"] for c in DRIVES]
    gate("mcml_buf_x1", "fo4_delay_ratio_over_drives_tt", max(d) / min(d), "<", 1.5, "x")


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
