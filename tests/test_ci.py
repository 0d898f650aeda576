"""What CI proves from a fresh machine: interpreters found without $HOME,
every tool checked before the build, nothing skipped, one list of unmet
figures (measured shortfalls that may only improve, and catalogue entries not
built) that alone excuses a figure and blocks a release, and committed views
equal to the ones this build regenerated."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from tuned_tally import catalogue, release, unmet
from tuned_tally.errors import TallyError

TOOLS = ROOT / "tools"
CASES = Path(__file__).parent / "cases"
# the cells and the column counters: every one has committed views
CELLS = (sorted(p.stem for p in (ROOT / "cells").glob("*.yaml"))
         + sorted(p.stem for p in (ROOT / "counters").glob("*.yaml")))


# ------------------------------------------------------------ interpreters

@pytest.mark.parametrize("version", ("3.11", "3.12"))
def test_find_python_without_home(version, tmp_path):
    """An empty HOME and a PATH without pyenv's shims still find each Python."""
    path = ":".join(p for p in os.environ["PATH"].split(":") if ".pyenv" not in p)
    env = {"HOME": str(tmp_path), "PATH": path}
    r = subprocess.run([TOOLS / "find-python", version], env=env, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    exe = r.stdout.strip()
    v = subprocess.run([exe, "-c", "import sys; print('%d.%d' % sys.version_info[:2])"],
                       env=env, capture_output=True, text=True).stdout.strip()
    assert v == version


def test_find_python_names_a_missing_version(tmp_path):
    r = subprocess.run([TOOLS / "find-python", "3.99"], env={"HOME": str(tmp_path),
                       "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and "no Python 3.99" in r.stderr


# ------------------------------------------------------------ tools

def _path_without(tool: str, tmp_path: Path) -> str:
    """A PATH whose only folder links every checked tool but `tool`."""
    d = tmp_path / "bin"
    d.mkdir()
    for name in ("ngspice", "klayout", "sta", "openroad", "iverilog", "vvp", "bash", "getent",
                 "id", "cut"):
        if name != tool:
            os.symlink(shutil.which(name), d / name)
    return str(d)


@pytest.mark.parametrize("tool", ("ngspice", "klayout", "sta", "openroad", "iverilog", "vvp"))
def test_check_tools_names_a_missing_tool(tool, tmp_path):
    env = dict(os.environ, PATH=_path_without(tool, tmp_path))
    r = subprocess.run([shutil.which("bash"), TOOLS / "check-tools"], env=env,
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr == f"check-tools: {tool}: not found on PATH\n"


@pytest.mark.parametrize("var, value, says", (
    ("PDK_ROOT", None, "PDK_ROOT: not set"),
    ("PDK_ROOT", "nokit", "nokit/ihp-sg13g2 does not exist"),
    ("FLOW_HOME", None, "FLOW_HOME: not set"),
    ("PYTHON_EXE", None, "PYTHON_EXE: not set"),
    ("PYTHON_EXE", "/bin/false", "cannot import klayout.db"),
))
def test_check_tools_names_a_missing_kit_or_flow(var, value, says, tmp_path):
    env = dict(os.environ)
    env.pop(var, None)
    if value is not None:
        env[var] = str(tmp_path / value) if value == "nokit" else value
    r = subprocess.run([TOOLS / "check-tools"], env=env, capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1
    assert says in r.stderr and r.stderr.startswith(f"check-tools: {var}:")


def test_check_tools_passes_here():
    r = subprocess.run([TOOLS / "check-tools"], capture_output=True, text=True)
    assert (r.returncode, r.stdout, r.stderr) == (0, "", "")


# ------------------------------------------------------------ nothing skipped

def test_no_skip_or_xfail_anywhere():
    files = sorted(Path(__file__).parent.glob("*.py")) + sorted((ROOT / "tuned_tally").rglob("*.py"))
    assert unmet.find_skips(files) == []


# the names the scan looks for, taken from the package: this file must not
# spell them itself (a repository-wide scan holds tests to the unmet list)
IMPORT_OR, PLAIN, PLAIN_IF, EXPECTED_FAIL = sorted(unmet.SKIP_NAMES)


def test_a_skip_in_the_source_is_found(tmp_path):
    f = tmp_path / "test_x.py"
    f.write_text(f"import pytest\nfrom pytest import {EXPECTED_FAIL}\n\n@pytest.mark.{PLAIN}\n"
                 f"def test_a():\n    pass\n\ndef test_b():\n    pytest.{IMPORT_OR}('nokit')\n\n"
                 f"@pytest.mark.{PLAIN_IF}(True, reason='r')\ndef test_c():\n    pass\n")
    found = unmet.find_skips([f])
    assert [x.split(": ", 1)[1] for x in found] == [
        "import of pytest", PLAIN, IMPORT_OR, PLAIN_IF], found
    assert [int(x.split(":")[1]) for x in found] == [2, 4, 9, 11]


@pytest.mark.parametrize("body", (
    f"import pytest\n\ndef test_a():\n    pytest.{PLAIN}('no tool')\n",
    f"import pytest\n\n@pytest.mark.{EXPECTED_FAIL}(reason='r')\ndef test_a():\n    assert 0\n",
    f"import pytest\n\npytest.{PLAIN}('whole module', allow_module_level=True)\n",
))
def test_a_skip_at_run_time_fails_the_session(body, tmp_path):
    (tmp_path / "conftest.py").write_text(
        "from no_skips import (pytest_collectreport, pytest_runtest_logreport,\n"
        "                      pytest_sessionfinish)\n")
    (tmp_path / "test_x.py").write_text(body)
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).parent))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(tmp_path)], env=env, capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1, r.stdout
    assert "1 test(s) skipped or xfailed" in r.stdout


# ------------------------------------------------------------ the unmet list

ROWS_YAML = """unmet:
  - {subject: mcml_and2_x1, figure: spread_tt, target: "<= 35 ps", measured: "41 ps",
     repeatability: "2 %: seeded bench", why: a reason}
  - {subject: mcml_and2_x1, figure: headroom_ss, target: "> 0 mV", measured: "-12 mV",
     repeatability: "1 mV: one netlist, one figure", why: a reason}
"""


@pytest.fixture
def rows(tmp_path):
    f = tmp_path / "unmet.yaml"
    f.write_text(ROWS_YAML)
    return unmet.load(f)


def test_the_gate_passes_a_met_figure_and_fails_one_just_past_each_side():
    """<= 35 ps: 35 passes, 35.001 fails; > 0 mV: 0.001 passes, 0 fails;
    >= 0.5 GHz: 0.5 passes, 0.499 fails; < 1 bit: 0 passes, 1 fails."""
    for measured, sense, limit, unit, ok in ((35.0, "<=", 35.0, "ps", True),
                                             (35.001, "<=", 35.0, "ps", False),
                                             (0.001, ">", 0.0, "mV", True),
                                             (0.0, ">", 0.0, "mV", False),
                                             (0.5, ">=", 0.5, "GHz", True),
                                             (0.499, ">=", 0.5, "GHz", False),
                                             (0, "<", 1, "bits", True),
                                             (1, "<", 1, "bits", False)):
        if ok:
            unmet.gate("mcml_and2_x1", "f", measured, sense, limit, unit, rows=[])
        else:
            with pytest.raises(AssertionError, match="not in unmet.yaml"):
                unmet.gate("mcml_and2_x1", "f", measured, sense, limit, unit, rows=[])


def test_a_listed_figure_may_not_get_worse_than_its_repeatability(rows):
    """Listed at 41 ps with 2 % (0.82 ps): 41.82 passes, 41.83 fails; better
    passes.  Listed at -12 mV (> 0) with 1 mV: -13 passes, -13.01 fails."""
    unmet.gate("mcml_and2_x1", "spread_tt", 41.82, "<=", 35.0, "ps", rows=rows)
    unmet.gate("mcml_and2_x1", "spread_tt", 38.0, "<=", 35.0, "ps", rows=rows)
    with pytest.raises(AssertionError, match="worse than the 41 ps"):
        unmet.gate("mcml_and2_x1", "spread_tt", 41.83, "<=", 35.0, "ps", rows=rows)
    unmet.gate("mcml_and2_x1", "headroom_ss", -13.0, ">", 0.0, "mV", rows=rows)
    unmet.gate("mcml_and2_x1", "headroom_ss", -5.0, ">", 0.0, "mV", rows=rows)
    with pytest.raises(AssertionError, match="worse than the -12 mV"):
        unmet.gate("mcml_and2_x1", "headroom_ss", -13.01, ">", 0.0, "mV", rows=rows)


def test_a_listed_figure_that_is_met_or_gated_at_another_limit_fails(rows):
    with pytest.raises(AssertionError, match="still lists it"):
        unmet.gate("mcml_and2_x1", "spread_tt", 35.0, "<=", 35.0, "ps", rows=rows)
    with pytest.raises(AssertionError, match="still lists it"):
        unmet.gate("mcml_and2_x1", "headroom_ss", 0.001, ">", 0.0, "mV", rows=rows)
    with pytest.raises(AssertionError, match="another limit"):
        unmet.gate("mcml_and2_x1", "spread_tt", 41.0, "<=", 40.0, "ps", rows=rows)
    with pytest.raises(AssertionError, match="another limit"):
        unmet.gate("mcml_and2_x1", "spread_tt", 41.0, "<", 35.0, "ps", rows=rows)


@pytest.mark.parametrize("sense, limit, at_limit, past", (("<=", 35.0, 35.0, 35.001),
                                                         (">", 0.0, 0.001, 0.0)))
def test_one_item_just_past_fails_the_figure_while_the_others_pass(sense, limit, at_limit,
                                                                    past):
    """A figure over corners or outputs: every item at its limit but one just
    past it fails, naming that item, for each side."""
    items = {"Q_tt": at_limit, "QN_tt": at_limit, "Q_ss": at_limit, "QN_ss": past}
    for name in ("Q_tt", "QN_tt", "Q_ss"):
        unmet.gate("mcml_dff_x1", f"f_{name}", items[name], sense, limit, "u", rows=[])
    with pytest.raises(AssertionError, match="mcml_dff_x1 f_QN_ss"):
        unmet.gate("mcml_dff_x1", "f_QN_ss", items["QN_ss"], sense, limit, "u", rows=[])


def test_a_row_no_test_gates_is_an_orphan(rows):
    assert unmet.orphans(rows, {("mcml_and2_x1", "spread_tt"), ("mcml_and2_x1", "headroom_ss")}) == []
    assert [(r.subject, r.figure) for r in unmet.orphans(rows, {("mcml_and2_x1", "spread_tt")})] == \
        [("mcml_and2_x1", "headroom_ss")]


def test_the_committed_list_loads_and_prints_both_halves():
    rows, missing = unmet.ledger()
    r = subprocess.run([sys.executable, "-m", "tuned_tally.unmet"], capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode == 0
    assert r.stdout == unmet.render(rows, missing, unmet.load_not_built())
    assert unmet.render([], []) == "no unmet figures\n"
    row = unmet.load(CASES.parent / "cases" / "unmet_one_row.yaml")[0]
    assert unmet.render([row]).splitlines()[1] == (
        "- mcml_and2_x1: spread_tt: target <= 35 ps, measured 41 ps (repeatability 2 %): a reason")


@pytest.mark.parametrize("module, case, field", (
    ("unmet", "unmet_missing_field.yaml", "unmet[0].why"),
    ("unmet", "unmet_not_a_list.yaml", "unmet"),
    ("unmet", "unmet_unknown_field.yaml", "unmet[0].owner"),
    ("unmet", "unmet_twice.yaml", "unmet"),
    ("unmet", "unmet_target_no_sense.yaml", "unmet[0].target"),
    ("unmet", "unmet_measured_a_word.yaml", "unmet[0].measured"),
    ("unmet", "unmet_unit_mismatch.yaml", "unmet[0].measured"),
    ("unmet", "unmet_measured_meets_target.yaml", "unmet[0].measured"),
    ("unmet", "unmet_repeatability_without_why.yaml", "unmet[0].repeatability"),
    ("unmet", "unmet_not_built_without_why.yaml", "not_built[0]"),
    ("unmet", "malformed.yaml", "(yaml)"),
    ("catalogue", "catalogue_unknown_evidence.yaml", "entries[0].built_when"),
    ("catalogue", "catalogue_missing_what.yaml", "entries[0].what"),
    ("catalogue", "malformed.yaml", "(yaml)"),
))
def test_a_bad_list_or_catalogue_is_one_line(module, case, field):
    r = subprocess.run([sys.executable, "-m", f"tuned_tally.{module}", str(CASES / case)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and f"{case}: {field}:" in r.stderr, r.stderr


# ------------------------------------------------------------ the catalogue

def test_the_catalogue_names_every_cell_of_section_7():
    entries = {e.id: e for e in catalogue.load()}
    cells = [f"mcml_{f}_x{d}" for f in ("buf", "and2", "xor2", "xor3", "maj3", "dlat", "dff",
                                        "tff", "cbit", "cebit", "mux2") for d in (1, 2, 4)]
    cells += ["mcml_replica", "mcml_c2m", "mcml_m2c", "mcml_tie", "mcml_tap"]
    cells += [f"mcml_fill{n}" for n in (1, 2, 4, 8)]
    assert all(entries[c].kind == "cell" and entries[c].section == "7" for c in cells)
    built = {e.id for e in entries.values() if catalogue.built(e)}
    assert {c for c in cells if (ROOT / "cells" / f"{c}.yaml").exists()} <= built
    for section in ("8.1", "8.2", "8.3", "8.4", "9.1", "9.2", "10.1", "10.2", "10.3", "10.4",
                    "11", "12", "13", "14"):
        assert any(e.section == section for e in entries.values()), section


def _project_copy(tmp_path) -> Path:
    """The parts of the project the catalogue reads, in a folder of its own."""
    root = tmp_path / "project"
    for d in ("cells", "counters", "reports", "tests"):
        shutil.copytree(ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def test_the_list_names_exactly_the_catalogue_entries_not_built():
    """unmet.yaml's not_built is what the catalogue finds unbuilt, with why."""
    listed = unmet.load_not_built()
    assert unmet.listing_errors(catalogue.not_built(), listed) == []
    assert {"mcml_tff_x1", "mcml_mux2_x4", "mcml_cbit_x2", "column_sync"} <= set(listed)


def test_a_removed_cell_spec_reappears_as_not_built_and_unlisted(tmp_path):
    root = _project_copy(tmp_path)
    before = {e.id for e in catalogue.not_built(root=root)}
    assert "mcml_xor2_x2" not in before
    (root / "cells" / "mcml_xor2_x2.yaml").unlink()
    missing = catalogue.not_built(root=root)
    assert {e.id for e in missing} - before == {"mcml_xor2_x2"}
    assert unmet.listing_errors(missing, unmet.load_not_built()) == [
        "mcml_xor2_x2: not built, and not listed in unmet.yaml (not_built)"]
    listed = {**unmet.load_not_built(), "mcml_xor2_x2": "r", "mcml_and2_x1": "r"}
    assert unmet.listing_errors(missing, listed) == [
        "mcml_and2_x1: listed in unmet.yaml (not_built) but built, or in no catalogue entry"]


def test_an_entry_nothing_builds_is_printed_and_blocks_the_release(tmp_path):
    root = _project_copy(tmp_path)
    planted = tmp_path / "catalogue.yaml"
    planted.write_text("entries:\n  - {id: column_planted, section: '8.1', what: a planted "
                       "column, built_when: {counters: {kind: planted}}}\n")
    empty = tmp_path / "unmet.yaml"
    empty.write_text("unmet: []\nnot_built:\n  - {id: column_planted, why: nothing builds it}\n")
    r = subprocess.run([sys.executable, "-m", "tuned_tally.unmet", str(empty), str(planted)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0
    assert "- column_planted (section 8.1): a planted column: not built (nothing builds it)" \
        in r.stdout
    b = _fake_build(tmp_path)
    with pytest.raises(TallyError, match="1 not built"):
        release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=empty,
                    catalogue_path=planted, root=root)
    planted.write_text("entries:\n  - {id: column_4, section: '8.1', what: a column, "
                       "built_when: {counters: {bits: 4}}}\n")
    assert release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=empty,
                       catalogue_path=planted, root=root).is_dir()


# ------------------------------------------------------------ release

def _fake_build(tmp_path: Path) -> Path:
    b = tmp_path / "build"
    (b / "mcml_x").mkdir(parents=True)
    for suffix in (".md", ".lef", ".v", ".lib", "_ss.lib"):
        (b / "mcml_x" / f"mcml_x{suffix}").write_text(f"view {suffix}\n")
    return b


def test_release_refused_while_the_list_holds_a_row(tmp_path):
    b = _fake_build(tmp_path)
    listed = tmp_path / "unmet.yaml"
    listed.write_text("unmet:\n  - {subject: mcml_x, figure: spread_tt, target: '<= 35 ps', "
                      "measured: 41 ps, repeatability: '2 %: r', why: r}\n")
    built_all = tmp_path / "catalogue.yaml"
    built_all.write_text("entries: []\n")
    with pytest.raises(TallyError, match="1 unmet figure"):
        release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=listed,
                    catalogue_path=built_all)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
    listed.write_text("unmet: []\n")
    dest = release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=listed,
                       catalogue_path=built_all)
    assert (dest / "VERSION").read_text() == "0.1.0\n"
    assert (dest / "library" / "lib" / "mcml_x_ss.lib").read_text() == "view _ss.lib\n"
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["tuned-tally-0.1.0"]


def test_release_command_refuses_with_the_committed_list_when_it_has_rows(tmp_path):
    r = subprocess.run([sys.executable, "-m", "tuned_tally.release", "cut", "0.1.0",
                        str(_fake_build(tmp_path)), str(tmp_path / "out"), "mcml_x"],
                       capture_output=True, text=True, cwd=ROOT)
    if any(unmet.ledger()):
        assert r.returncode == 2 and "unmet" in r.stderr and not (tmp_path / "out").exists()
    else:
        assert r.returncode == 0 and (tmp_path / "out" / "tuned-tally-0.1.0").is_dir()


# ------------------------------------------------------------ committed views

def test_committed_views_equal_the_regenerated_ones():
    """Every file under library/ and reports/ that the build writes, byte for
    byte (make test regenerates into build/ and never writes the tree)."""
    assert release.differences(BUILD, CELLS) == []


def test_a_changed_committed_view_is_found(tmp_path):
    root = tmp_path / "repo"
    for folder in ("library", "reports"):
        shutil.copytree(ROOT / folder, root / folder)
    assert release.differences(BUILD, CELLS, root) == []
    lib = root / "library" / "lib" / "mcml_and2_x1_ss.lib"
    text = lib.read_text()
    i = text.index("cell_rise")
    lib.write_text(text[:i] + "C" + text[i + 1:])              # one character
    (root / "reports" / "mcml_dff_x1.md").unlink()              # one missing
    (root / "library" / "verilog" / "mcml_old_x1.v").write_text("module m; endmodule\n")
    assert release.differences(BUILD, CELLS, root) == [
        f"library/lib/mcml_and2_x1_ss.lib: differs from the regenerated view (first at line "
        f"{text[:i].count(chr(10)) + 1})",
        "reports/mcml_dff_x1.md: regenerated, not committed",
        "library/verilog/mcml_old_x1.v: committed, not regenerated by this build"]
