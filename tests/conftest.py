from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "lib"
DRIVES = ("mcml_buf_x1", "mcml_buf_x2", "mcml_buf_x4")
LOGIC_FUNCTIONS = ("and2", "xor2", "xor3", "maj3", "dlat", "dff")
LOGIC = tuple(f"mcml_{f}_x{m}" for f in LOGIC_FUNCTIONS for m in (1, 2, 4))
sys.path.insert(0, str(Path(__file__).parent))
# nothing is skipped or xfailed: these hooks fail a session that skipped one
from no_skips import (pytest_collectreport, pytest_runtest_logreport,  # noqa: E402,F401
                      pytest_sessionfinish)


def built(cell: str) -> Path:
    """The cell's build folder, made by `make lib` (the test target depends on it)."""
    d = BUILD / cell
    if not (d / f"{cell}.gds").exists():
        pytest.fail(f"{d} not built: run `make lib` first (make test does)")
    return d


def results(cell: str) -> dict:
    return json.loads((built(cell) / f"{cell}.json").read_text())


@pytest.fixture(scope="session")
def abutment_drc(tmp_path_factory):
    """Every abutment row of tests/abutments.py, checked in one kit DRC run."""
    from abutments import check_all
    return check_all(tmp_path_factory.mktemp("abutments"))

