"""What CI proves from a fresh machine: interpreters found without $HOME,
every tool checked before the build, nothing skipped, one list of unmet
figures that alone excuses a figure and blocks a release, and committed
views equal to the ones this build regenerated."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from tuned_tally import release, unmet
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

ROW = unmet.Row("mcml_and2_x1", "spread_tt", "<= 35 ps", "41 ps", "a reason")


def test_unmet_gate_excuses_only_a_listed_figure():
    unmet.gate("mcml_and2_x1", "spread_tt", True, "19 ps", rows=[])
    unmet.gate("mcml_and2_x1", "spread_tt", False, "41 ps", rows=[ROW])
    with pytest.raises(AssertionError, match="not in unmet.yaml"):
        unmet.gate("mcml_and2_x1", "spread_tt", False, "41 ps", rows=[])
    with pytest.raises(AssertionError, match="not in unmet.yaml"):
        unmet.gate("mcml_and2_x1", "spread_ss", False, "55 ps", rows=[ROW])
    with pytest.raises(AssertionError, match="still lists it"):
        unmet.gate("mcml_and2_x1", "spread_tt", True, "19 ps", rows=[ROW])


def test_the_committed_list_loads():
    rows = unmet.load()
    r = subprocess.run([sys.executable, "-m", "tuned_tally.unmet"], capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode == 0
    assert r.stdout == unmet.render(rows)
    assert unmet.render([]) == "no unmet figures\n"
    assert unmet.render([ROW]).splitlines()[1] == (
        "- mcml_and2_x1: spread_tt: target <= 35 ps, measured 41 ps (a reason)")


@pytest.mark.parametrize("case, field", (
    ("unmet_missing_field.yaml", "unmet[0].why"),
    ("unmet_not_a_list.yaml", "unmet"),
    ("unmet_unknown_field.yaml", "unmet[0].owner"),
    ("unmet_twice.yaml", "unmet"),
    ("malformed.yaml", "(yaml)"),
))
def test_a_bad_unmet_list_is_one_line(case, field):
    r = subprocess.run([sys.executable, "-m", "tuned_tally.unmet", str(CASES / case)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and f"{case}: {field}:" in r.stderr, r.stderr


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
                      "measured: 41 ps, why: r}\n")
    with pytest.raises(TallyError, match="1 unmet figure"):
        release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=listed)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
    listed.write_text("unmet: []\n")
    dest = release.cut("0.1.0", b, tmp_path / "out", ["mcml_x"], unmet_list=listed)
    assert (dest / "VERSION").read_text() == "0.1.0\n"
    assert (dest / "library" / "lib" / "mcml_x_ss.lib").read_text() == "view _ss.lib\n"
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["tuned-tally-0.1.0"]


def test_release_command_refuses_with_the_committed_list_when_it_has_rows(tmp_path):
    r = subprocess.run([sys.executable, "-m", "tuned_tally.release", "cut", "0.1.0",
                        str(_fake_build(tmp_path)), str(tmp_path / "out"), "mcml_x"],
                       capture_output=True, text=True, cwd=ROOT)
    if unmet.load():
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
