"""The built Verilog models against the extracted ngspice transitions runs:
the same stimulus replayed in iverilog, the model's output compared with the
output ngspice measured at the end of every step (and in the state before
the first), at tt and ss; damaged models must disagree."""
from __future__ import annotations

import json
import re
import shutil

import pytest

from conftest import DRIVES, LOGIC, built, results
from tuned_tally.netlist.logic import functions
from tuned_tally.verify import verilog_vs_spice as vvs

CORNERS = ("tt", "ss")


def _expected_steps(fn) -> tuple[int, int]:
    """(steps compared, race steps among them), from the function: the state
    before the first step, then every step of the bench's sequence."""
    n = len(fn.inputs)
    nv = 1 << n
    if fn.kind == "comb":
        # every ordered pair of distinct input vectors: 12 (two inputs), 56 (three)
        return 1 + nv * (nv - 1), 0
    if fn.kind == "latch":
        # the complete digraph on (D, CK) twice (D complemented the second
        # time) and the step joining the two; a race is (d, 1) -> (~d, 0):
        # two per circuit
        return 1 + 2 * nv * (nv - 1) + 1, 4
    if fn.kind == "cbit":
        # the dff's sequence in shift mode, then 5 shift-mode steps (CK pulses,
        # captures after them), S 1->0, 19 count-mode steps (B(3, 2) over
        # {CK, SCK, SI} twice and one CK) and 7 across mode switches
        return 1 + (1 << 4) + 1 + 5 + 1 + 19 + 7, 0
    # dff: de Bruijn B(2, 4) (every 4-cycle D history) and the wrapped edge
    # after the preamble edge
    return 1 + (1 << 4) + 1, 0


def _cell_files(cell):
    d = built(cell)
    return d / f"{cell}.v", d / f"{cell}.json"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DRIVES + LOGIC)   # the buffer is the one-input logic cell
def test_model_agrees_with_spice_at_every_step(cell, corner):
    v, _ = _cell_files(cell)
    res = results(cell)
    fn = functions()[res["spec"]["function"]]
    c = vvs.compare(v, res, corner)
    n_steps, n_race = _expected_steps(fn)
    assert len(c.steps) == n_steps
    assert len(c.steps) == 1 + res["extracted"][corner]["transitions"]["n"]
    # the latch's race steps are compared too (spice measured, model holds)
    assert sum("race" in s.label for s in c.steps) == n_race
    assert c.disagreements == []
    # every step has a defined model bit and both output values occur
    assert {s.verilog for s in c.steps} == {"0", "1"}


CBIT = "mcml_cbit_x1"


@pytest.mark.parametrize("corner", CORNERS)
def test_cbit_model_agrees_with_spice_at_every_step(corner):
    """The counter bit (not among conftest's LOGIC): count and shift mode,
    the clock the mux does not select, SI in count mode, mode switches."""
    v, _ = _cell_files(CBIT)
    res = results(CBIT)
    c = vvs.compare(v, res, corner)
    assert len(c.steps) == _expected_steps(functions()["cbit"])[0] == 50
    assert len(c.steps) == 1 + res["extracted"][corner]["transitions"]["n"]
    assert c.steps[0].label == "preamble edge (Q from SI, shift mode)"
    assert c.disagreements == []
    assert {s.verilog for s in c.steps} == {"0", "1"}


def _damaged(tmp_path, cell, old, new):
    """A copy of the cell's build folder (.v and .json) with `old` -> `new` in the .v."""
    v, j = _cell_files(cell)
    text = v.read_text()
    assert old in text
    d = tmp_path / cell
    d.mkdir()
    (d / v.name).write_text(text.replace(old, new))
    shutil.copy(j, d / j.name)
    return d / v.name, d / j.name


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, old, new, at_least", [
    # output inverted: every step differs
    ("mcml_and2_x1", "assign Z = A & B;", "assign Z = ~(A & B);", 13),
    # capturing on the falling clock edge
    ("mcml_dff_x1", "always @(posedge CK)", "always @(negedge CK)", 1),
    # transparent while CK = 0
    ("mcml_dlat_x1", "if (CK) IQ = D;", "if (!CK) IQ = D;", 1),
    # xor3 read as xnor3
    ("mcml_xor3_x1", "assign Z = A ^ B ^ C;", "assign Z = ~(A ^ B ^ C);", 57),
    # counter bit, count mode not toggling: the 13 steps of the sequence where
    # Q differs from the value the last shift capture left
    ("mcml_cbit_x1", "IQ <= S ? SI : ~IQ;", "IQ <= S ? SI : IQ;", 13),
    # counter bit, the clock mux's select inverted (SCK counts, CK shifts): the
    # shift captures never come and count mode toggles on SCK pulses: 31 steps
    ("mcml_cbit_x1", "wire K = S ? SCK : CK;", "wire K = S ? CK : SCK;", 31),
])
def test_damaged_model_disagrees(tmp_path, cell, old, new, at_least, corner):
    v, j = _damaged(tmp_path, cell, old, new)
    bad = vvs.check(v, j, corner)
    assert len(bad) >= at_least
    for label, sp, vl in bad:
        assert sp in (0, 1) and vl != str(sp) and label


def test_model_slower_than_a_step_disagrees(tmp_path):
    """Path delays of two step windows: the model's output arrives after the
    sample, so steps where spice changed the output disagree."""
    cell = "mcml_and2_x1"
    v, _ = _cell_files(cell)
    text = v.read_text()
    step_ns = results(cell)["extracted"]["tt"]["transitions"]["step_s"] * 1e9
    slow = re.sub(r"\) = \([0-9.]+, [0-9.]+\);",
                  f") = ({2 * step_ns:.4f}, {2 * step_ns:.4f});", text)
    assert slow != text
    d = tmp_path / cell
    d.mkdir()
    (d / v.name).write_text(slow)
    bad = vvs.check(d / v.name, results(cell), "tt")
    tr = results(cell)["extracted"]["tt"]["transitions"]
    changed = {e["at"] for e in tr["per_transition"] if "delay_s" in e}
    # the model lags where the output changed (a change undone within the
    # path delay never shows: Verilog path delays are inertial)
    assert bad and {label for label, _, _ in bad} <= changed


def test_cli_exit_codes(tmp_path, capsys):
    lib = built("mcml_and2_x1").parent
    assert vvs.main(["--lib", str(lib), "mcml_and2_x1", "mcml_dff_x1"]) == 0
    out = capsys.readouterr().out
    assert "mcml_and2_x1 tt: 13 steps compared, 0 disagreement(s)" in out
    _damaged(tmp_path, "mcml_dff_x1", "always @(posedge CK)", "always @(negedge CK)")
    assert vvs.main(["--lib", str(tmp_path), "--corner", "tt", "mcml_dff_x1"]) == 1
    out = capsys.readouterr().out
    assert "spice" in out and "verilog" in out
    # results without the recorded stimulus: one line naming the field, exit 2
    d = tmp_path / "old" / "mcml_and2_x1"
    d.mkdir(parents=True)
    v, j = _cell_files("mcml_and2_x1")
    shutil.copy(v, d / v.name)
    r = json.loads(j.read_text())
    del r["extracted"]["tt"]["transitions"]["stimulus"]
    (d / j.name).write_text(json.dumps(r))
    assert vvs.main(["--lib", str(tmp_path / "old"), "--corner", "tt", "mcml_and2_x1"]) == 2
    assert "transitions.stimulus" in capsys.readouterr().err
