"""Damaged copies of the generated views, made by script, each caught by the
project's own checks (tuned-tally specification, section 10.4): a LEF pin
moved off its shape (tuned_tally.verify.lef_gds, every cell and column on
every landing), two inputs of an asymmetric cell swapped and an inner node
cut (kit LVS), a Liberty delay halved (the committed views against the
build's)."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT, built
from tuned_tally.verify.lef_gds import check, lef_pins

GRID = 0.005   # um, the kit's manufacturing grid (one step past a shape's edge)
COUNTERS = ROOT / "build" / "counters"


def _views(cell: str) -> tuple[Path, Path, Path]:
    d = built(cell) if (BUILD / cell).exists() else COUNTERS / cell
    return d / f"{cell}.gds", d / f"{cell}.lef", d / f"{cell}.cdl"


@pytest.mark.parametrize("cell", sorted(p.stem for p in ROOT.glob("cells/*.yaml"))
                         + sorted(p.stem for p in ROOT.glob("counters/*.yaml")))
def test_every_lef_pin_lies_on_its_net_and_every_port_is_a_pin(cell):
    gds, lef, cdl = _views(cell)
    assert lef.exists(), f"{lef} not built: run `make lib counters` first (make test does)"
    pins = lef_pins(lef.read_text(), cell)
    assert pins and all(rects for rects in pins.values())
    assert check(gds, lef, cdl, cell) == []


def _moved(lef_text: str, pin: str, index: int, dl: float, dr: float) -> tuple[str, str]:
    """The LEF with rectangle `index` of `pin` grown by dl to the left and dr
    to the right; (new text, the rectangle as written)."""
    block = re.search(rf"^\s*PIN {pin}\n.*?^\s*END {pin}\n", lef_text, re.S | re.M)
    rects = list(re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block.group(0)))
    r = rects[index]
    l, b, rt, t = (float(r.group(k)) for k in range(1, 5))
    new = f"RECT {l - dl:g} {b:g} {rt + dr:g} {t:g} ;"
    start = block.start() + r.start()
    return lef_text[:start] + new + lef_text[block.start() + r.end():], new


@pytest.mark.parametrize("dl, dr", ((GRID, 0.0), (0.0, GRID)))
def test_lef_pin_moved_off_its_shape_is_caught(tmp_path, dl, dr):
    """mcml_and2_x1's input pin B: its Metal1 column widened one grid step past
    the GDS shape on either side fails, naming the pin and the rectangle; as
    written (flush with the shape) it passes; moved half a micron it fails."""
    cell = "mcml_and2_x1"
    gds, lef, cdl = _views(cell)
    text = lef.read_text()
    assert check(gds, lef, cdl, cell) == []
    bad, rect = _moved(text, "B", 0, dl, dr)
    (tmp_path / "bad.lef").write_text(bad)
    problems = check(gds, tmp_path / "bad.lef", cdl, cell)
    assert len(problems) == 1 and problems[0].startswith(f"B: {rect[:-2]} on Metal1 leaves")
    far, _ = _moved(text, "B", 0, -0.5, 0.5)       # the whole column 0.5 um to the right
    (tmp_path / "far.lef").write_text(far)
    assert [p.split(":")[0] for p in check(gds, tmp_path / "far.lef", cdl, cell)] == ["B"]


def test_a_lost_or_extra_lef_pin_is_caught(tmp_path):
    cell = "mcml_and2_x1"
    gds, lef, cdl = _views(cell)
    text = lef.read_text()
    lost = re.sub(r"^\s*PIN ZN\n.*?^\s*END ZN\n", "", text, flags=re.S | re.M)
    (tmp_path / "lost.lef").write_text(lost)
    assert check(gds, tmp_path / "lost.lef", cdl, cell) == ["ZN: a port of the CDL with no LEF pin"]
    extra = re.sub(r"(^\s*)PIN ZN\n(.*?)^(\s*)END ZN\n",
                   lambda m: m.group(0) + m.group(0).replace("ZN", "ZX"), text,
                   count=1, flags=re.S | re.M)
    (tmp_path / "extra.lef").write_text(extra)
    got = check(gds, tmp_path / "extra.lef", cdl, cell)
    assert "ZX: a LEF pin that is no port of the CDL" in got
    assert any(p.startswith("ZX: RECT") for p in got)    # no net ZX in the GDS


def test_cli_exit_codes(tmp_path):
    cell = "mcml_and2_x1"
    gds, lef, cdl = _views(cell)
    bad, _ = _moved(lef.read_text(), "B", 0, GRID, 0.0)
    (tmp_path / "bad.lef").write_text(bad)
    run = lambda lef_path: subprocess.run(  # noqa: E731
        [sys.executable, "-m", "tuned_tally.verify.lef_gds", "--gds", str(gds), "--lef",
         str(lef_path), "--cdl", str(cdl), "--cell", cell], capture_output=True, text=True,
        cwd=ROOT)
    assert run(lef).returncode == 0
    r = run(tmp_path / "bad.lef")
    assert r.returncode == 1 and r.stderr.count("\n") == 1 and ": B: RECT" in r.stderr
    r = run(tmp_path / "none.lef")
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "none.lef" in r.stderr


def test_swapped_inputs_of_an_asymmetric_cell_are_caught(tmp_path):
    """mcml_and2_x1 with its A and B pin labels exchanged (AN and BN too), by
    script from the built GDS: A drives the top pair and B the bottom one, so
    the kit LVS against the CDL fails; the copy as built passes."""
    from tuned_tally.verify.lvs import run_lvs
    cell = "mcml_and2_x1"
    gds, _lef, cdl = _views(cell)
    ly = kdb.Layout()
    ly.read(str(gds))
    swap = {"A": "B", "B": "A", "AN": "BN", "BN": "AN"}
    n = 0
    for li in ly.layer_indexes():
        for s in ly.cell(cell).shapes(li).each():
            if s.is_text() and s.text_string in swap:
                t = s.text
                t.string = swap[t.string]
                s.text = t
                n += 1
    assert n >= 4
    ly.write(str(tmp_path / f"{cell}.gds"))
    ok, _ = run_lvs(gds, cdl, cell, tmp_path / "as_built")
    assert ok
    ok, summary = run_lvs(tmp_path / f"{cell}.gds", cdl, cell, tmp_path / "swapped")
    assert not ok, summary


def test_an_inner_node_cut_is_caught(tmp_path):
    """mcml_maj3_x1 without the one Via1 that joins an inner stage's output on
    Metal1 to its Metal2 strap, by script from the built GDS: the kit LVS
    against the CDL fails."""
    from layout_edits import cut_inner_via1
    from tuned_tally.verify.lef_gds import cdl_ports
    from tuned_tally.verify.lvs import run_lvs
    cell = "mcml_maj3_x1"
    gds, _lef, cdl = _views(cell)
    pins = set(cdl_ports(cdl.read_text(), cell))
    box = cut_inner_via1(gds, cell, tmp_path / f"{cell}.gds", pins)
    assert box.width() > 0
    ok, summary = run_lvs(tmp_path / f"{cell}.gds", cdl, cell, tmp_path / "cut")
    assert not ok, summary


def test_a_halved_liberty_delay_is_caught(tmp_path):
    """One cell_rise value of mcml_and2_x1's tt Liberty halved in a copy of
    the committed views: the comparison with the build's regenerated views
    names that file and line (section 10.4)."""
    import shutil
    from test_ci import CELLS
    from tuned_tally import release
    root = tmp_path / "repo"
    for folder in ("library", "reports"):
        shutil.copytree(ROOT / folder, root / folder)
    lib = root / "library" / "lib" / "mcml_and2_x1.lib"
    text = lib.read_text()
    i = text.index("cell_rise")
    m = re.compile(r'values \("([0-9.]+)').search(text, i)
    half = f"{float(m.group(1)) / 2:g}"
    lib.write_text(text[:m.start(1)] + half + text[m.end(1):])
    assert release.differences(BUILD, CELLS, root) == [
        f"library/lib/mcml_and2_x1.lib: differs from the regenerated view (first at line "
        f"{text[:m.start(1)].count(chr(10)) + 1})"]


def _cdl_variants(text: str) -> dict[str, str]:
    """mcml_buf_x1's CDL with one thing off: the tail's W and its L one grid
    step (5 nm) each way, a load missing, the pair's gates swapped."""
    def w_l(card: str, key: str, d_um: float) -> str:
        def one(m):
            return f"{key}={float(m.group(1)) + d_um:.3f}u"
        line = next(ln for ln in text.splitlines() if ln.startswith(card + " "))
        return text.replace(line, re.sub(rf"{key}=([0-9.]+)u", one, line))
    out = {f"{k}{'+' if d > 0 else '-'}": w_l("MTAIL", k, d) for k in ("W", "L")
           for d in (GRID, -GRID)}
    out["missing_load"] = "\n".join(ln for ln in text.splitlines() if not ln.startswith("MLZ "))
    out["swapped_gates"] = text.replace("MA ZN A T", "MA ZN AN T").replace("MAN Z AN T", "MAN Z A T")
    return out


def test_kit_lvs_fails_a_device_one_grid_step_off_a_missing_device_and_a_swapped_net(tmp_path):
    """The kit LVS of mcml_buf_x1 against its CDL passes as built, and fails
    each damaged CDL: tail W or L one grid step over or under, a load device
    gone, the pair's two gates exchanged."""
    from concurrent.futures import ThreadPoolExecutor
    from tuned_tally.verify.lvs import run_lvs
    cell = "mcml_buf_x1"
    gds, _lef, cdl = _views(cell)
    variants = _cdl_variants(cdl.read_text())
    assert len(variants) == 6 and all(v != cdl.read_text() for v in variants.values())
    for name, text in variants.items():
        (tmp_path / f"{name}.cdl").write_text(text)

    def lvs(name):
        src = cdl if name == "as_built" else tmp_path / f"{name}.cdl"
        return name, run_lvs(gds, src, cell, tmp_path / name)[0]
    with ThreadPoolExecutor(4) as pool:
        verdicts = dict(pool.map(lvs, ["as_built"] + list(variants)))
    assert verdicts == {"as_built": True, **{name: False for name in variants}}


# rule family: (layer, the kit's rule value key, its marker, a step wider:
# "passes", or the marker it fails with)
DRC_FAMILIES = {
    "Metal1": ((8, 0), "M1_a", "M1.a", "passes"),
    "Metal2": ((10, 0), "Mn_a", "M2.a", "passes"),
    # every gate of the buffer stands exactly Cnt.f from its source/drain
    # contacts: one step longer, it fails that rule
    "GatPoly": ((5, 0), "Gat_a", "Gat.a", "Cnt.f"),
    # an exact size: a contact not 0.16 um square is a ContBar to the kit,
    # which then wants more Metal1 round it (CntB.h1)
    "Cont": ((6, 0), "Cnt_a", "CntB.h1", "CntB.h1"),
    "Via1": ((19, 0), "V1_a", "V1.a", "V1.a"),        # an exact size
}
SPACE_OF = {"M1_a": "M1_b", "Mn_a": "Mn_b", "Gat_a": "Gat_b", "Cnt_a": "Cnt_b", "V1_a": "V1_b"}


def test_kit_drc_fails_each_rule_family_one_grid_step_under_its_rule(tmp_path):
    """From the built mcml_buf_x1, by script: for each rule family the cells
    rely on, a shape drawn at the rule's width one grid step (5 nm) narrower
    fails the kit DRC with that rule; one step wider passes where the rule is
    a minimum with room beside it (Metal1, Metal2), fails the exact size
    (Cont as a ContBar, Via1), and for a gate fails Cnt.f; the cell as built,
    every shape at its rule, passes.  One kit DRC run, each marker charged to
    its copy."""
    from layout_edits import resize_narrow_side
    from tuned_tally.verify.abutment import kit_rule
    from tuned_tally.verify.drc import run_drc_batch
    cell = "mcml_buf_x1"
    gds, _lef, _cdl = _views(cell)
    layouts, expect = [(gds, cell)], {}
    for fam, (layer, key, marker, wider) in DRC_FAMILIES.items():
        rule, space = kit_rule(key), kit_rule(SPACE_OF[key])
        for side, d in (("under", -GRID), ("over", GRID)):
            name = f"{cell}_{fam.lower()}_{side}"
            resize_narrow_side(gds, cell, layer, rule, d, space, tmp_path / f"{name}.gds", name)
            layouts.append((tmp_path / f"{name}.gds", name))
            expect[name] = marker if side == "under" else None if wider == "passes" else wider
    got = run_drc_batch(layouts, tmp_path / "batch")
    assert got[cell] == {}
    for name, marker in expect.items():
        if marker is None:
            assert got[name] == {}, name
        else:
            assert marker in got[name], (name, got[name])
