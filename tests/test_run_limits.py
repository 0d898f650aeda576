"""How runs are launched: at most one ngspice per usable core machine-wide
(slot lock files), no seconds limits, the input hash over the tools' versions
and the kit, and a kit DRC run that did not finish every deck is rerun and
then an error, never a verdict."""
from __future__ import annotations

import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tuned_tally import flow
from tuned_tally.characterize import bench, slots
from tuned_tally.errors import TallyError
from tuned_tally.verify import drc

ROOT = Path(__file__).resolve().parents[1]
PKG = ROOT / "tuned_tally"
SPEC = ROOT / "cells" / "mcml_buf_x1.yaml"

# a fake run: while it holds its slot it puts a file in `live`, counts the
# files there (itself and every run holding a slot now), stays a while
FAKE_RUN = ('touch "$LIVE/$$"; ls "$LIVE" | wc -l > "$SEEN/$$"; sleep 0.5; rm "$LIVE/$$"')


def _max_seen(seen: Path) -> int:
    return max(int(p.read_text()) for p in seen.iterdir())


def _dirs(tmp_path):
    live, seen, lock = tmp_path / "live", tmp_path / "seen", tmp_path / "slots"
    for d in (live, seen, lock):
        d.mkdir()
    return live, seen, lock


@pytest.mark.parametrize("n", (1, 2, 3))
def test_threads_never_exceed_the_slots(tmp_path, monkeypatch, n):
    live, seen, lock = _dirs(tmp_path)
    monkeypatch.setenv("TT_SLOT_DIR", str(lock))
    monkeypatch.setenv("TT_SLOTS", str(n))
    env = {"LIVE": str(live), "SEEN": str(seen), "PATH": "/usr/bin:/bin"}
    runs = 2 * n + 2
    with ThreadPoolExecutor(max_workers=runs) as ex:
        done = list(ex.map(lambda _i: slots.run(["sh", "-c", FAKE_RUN], env=env).returncode,
                           range(runs)))
    assert done == [0] * runs
    assert len(list(seen.iterdir())) == runs
    assert _max_seen(seen) == n
    assert not list(live.iterdir())


def test_processes_share_the_slots(tmp_path):
    """Three processes of two threads each (as `make -j` cells running two
    corners) against two slots: never more than two runs at once."""
    live, seen, lock = _dirs(tmp_path)
    worker = textwrap.dedent(f"""
        import os
        from concurrent.futures import ThreadPoolExecutor
        from tuned_tally.characterize import slots
        env = {{"LIVE": {str(live)!r}, "SEEN": {str(seen)!r}, "PATH": "/usr/bin:/bin"}}
        with ThreadPoolExecutor(max_workers=2) as ex:
            rc = list(ex.map(lambda _i: slots.run(["sh", "-c", {FAKE_RUN!r}], env=env).returncode,
                             range(2)))
        assert rc == [0, 0], rc
    """)
    env = dict(__import__("os").environ, TT_SLOT_DIR=str(lock), TT_SLOTS="2")
    procs = [subprocess.Popen([sys.executable, "-c", worker], env=env) for _ in range(3)]
    assert [p.wait() for p in procs] == [0, 0, 0]
    assert len(list(seen.iterdir())) == 6
    assert _max_seen(seen) == 2


def test_default_slot_count_is_the_usable_cores(monkeypatch):
    import os
    monkeypatch.delenv("TT_SLOTS", raising=False)
    assert slots.slot_count() == len(os.sched_getaffinity(0))


def test_slot_released_on_error_and_interrupt(tmp_path):
    for exc in (RuntimeError, KeyboardInterrupt):
        with pytest.raises(exc):
            with slots.slot(n=2, folder=tmp_path):
                with slots.slot(n=2, folder=tmp_path):
                    assert slots.held() == 2
                    raise exc()
        assert slots.held() == 0
        # both slots free again: two non-blocking takes succeed
        fds = [slots._try_lock(tmp_path / f"slot{i}.lock") for i in range(2)]
        assert None not in fds
        for fd in fds:
            slots.release(fd)
    with pytest.raises(ValueError):
        slots.run(["true"], **{"timeout": 1})


def test_no_seconds_limits():
    """Limits are counts, never seconds: no subprocess timeout in the package
    or the tests."""
    files = sorted(PKG.rglob("*.py")) + sorted((ROOT / "tests").glob("*.py"))
    found = [f"{p.relative_to(ROOT)}:{i}" for p in files
             for i, line in enumerate(p.read_text().splitlines(), 1)
             if re.search(r"\btimeout\s*=|Timeout" r"Expired", line)]
    assert found == []


def test_every_ngspice_launch_takes_a_slot(tmp_path, monkeypatch):
    """The package finds ngspice in two places (the bench launcher and the
    version in the input hash); both start it only while holding a slot."""
    finders = sorted(p.relative_to(PKG).as_posix() for p in PKG.rglob("*.py")
                     if 'which("ngspice")' in p.read_text())
    assert finders == ["characterize/bench.py", "flow.py"]
    monkeypatch.setenv("TT_SLOT_DIR", str(tmp_path / "slots"))
    launched = []
    real_popen = subprocess.Popen

    class Spy(real_popen):
        def __init__(self, args, *a, **kw):
            if Path(str(args[0])).name == "ngspice":
                launched.append(slots.held())
            super().__init__(args, *a, **kw)

    monkeypatch.setattr(subprocess, "Popen", Spy)
    run = tmp_path / "run"
    run.mkdir()
    log = bench._ngspice(run, "* tiny\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                              "print v(a)\nquit\n.endc\n.end\n", "tiny")
    assert re.search(r"v\(a\)\s*=\s*1", log)
    flow._tool_versions.cache_clear()
    try:
        assert any(v.startswith("ngspice ngspice-") for v in flow._tool_versions())
    finally:
        flow._tool_versions.cache_clear()
    assert launched == [1, 1]


# ------------------------------------------------------------ input hash
def test_input_hash_stable_and_covers_tools_and_kit(tmp_path, monkeypatch):
    key = flow.environment_key()
    for part in ("PDKMaster ", "c4m-flexcell ", "c4m-pdk-ihpsg13g2 ", "klayout ",
                 "ngspice ngspice-", "kpex klayout", "klayout_pex-"):
        assert part in key, part
    assert re.search(r"^kit [0-9a-f]{64}$", key, re.M)
    h1 = flow.input_hash(SPEC, True, "buf")
    assert flow.input_hash(SPEC, True, "buf") == h1

    real = flow._tool_versions()
    bumped = tuple(v.replace("ngspice-", "ngspice-99-") for v in real)
    assert bumped != real
    monkeypatch.setattr(flow, "_tool_versions", lambda: bumped)
    assert flow.input_hash(SPEC, True, "buf") != h1
    monkeypatch.setattr(flow, "_tool_versions", lambda: tuple(
        v.replace("PDKMaster ", "PDKMaster 9") for v in real))
    assert flow.input_hash(SPEC, True, "buf") != h1
    monkeypatch.setattr(flow, "_tool_versions", lambda: real)
    assert flow.input_hash(SPEC, True, "buf") == h1

    # a kit of its own: one model file, the .spiceinit, one deck file
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech"
    (kit / "ngspice" / "models").mkdir(parents=True)
    (kit / "klayout" / "tech" / "drc").mkdir(parents=True)
    model = kit / "ngspice" / "models" / "cornerMOSlv.lib"
    model.write_text(".lib mos_tt\n.endl mos_tt\n")
    (kit / "ngspice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = kit / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    deck.write_text("# deck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    k1 = flow.input_hash(SPEC, True, "buf")
    assert k1 != h1 and flow.input_hash(SPEC, True, "buf") == k1
    for f, text in ((model, ".lib mos_tt\n* changed\n.endl mos_tt\n"), (deck, "# deck 2\n")):
        before = flow.input_hash(SPEC, True, "buf")
        f.write_text(text)
        flow._kit_digest.cache_clear()      # once per process: a new process sees it
        assert flow.input_hash(SPEC, True, "buf") != before
    flow._kit_digest.cache_clear()


# ------------------------------------------------------------ kit DRC crashes
FAKE_RUNNER = r'''
import os, sys
from pathlib import Path
args = dict(a.split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
run_dir = Path(args["--run_dir"])
calls = Path(os.environ["FAKE_CALLS"])
n = len(calls.read_text().split()) + 1 if calls.exists() else 1
calls.write_text(calls.read_text() + f"{n}\n" if calls.exists() else "1\n")
plan = os.environ["FAKE_PLAN"].split(",")
mode = plan[min(n, len(plan)) - 1]
stem = Path(args["--path"]).stem + "_" + args["--topcell"]

def lyrdb(name, rules):
    items = "".join(f"<item><category>'{r}'</category><cell>{args['--topcell']}</cell>"
                    f"<values><value>box: (0,0;1,1)</value></values></item>" for r in rules)
    (run_dir / name).write_text("<?xml version='1.0' encoding='utf-8'?><report-database>"
                                f"<categories/><cells/><items>{items}</items></report-database>")

if mode == "partial":        # parallel mode: one deck raised, the rest merged
    lyrdb(stem + "_full.lyrdb", ["M1.b"])
    print("ERROR | sg13g2_maximal generated an exception: Command died with <Signals.SIGSEGV: 11>.")
    print("ERROR | --- KLayout DRC Check Failed: Violations were detected in the layout. ---")
    sys.exit(1)
if mode == "raised":         # single mode: the crash raises out of the runner
    lyrdb(stem + "_main.lyrdb", ["M1.b"])
    print("Traceback (most recent call last):\nsubprocess.CalledProcessError: exit -11",
          file=sys.stderr)
    sys.exit(1)
if mode == "failed":         # a finished run with violations
    lyrdb(stem + "_full.lyrdb", ["Gat.a", "Gat.a", "M2.b"])
    print("ERROR | --- KLayout DRC Check Failed: Violations were detected in the layout. ---")
    sys.exit(1)
if mode == "passed":
    lyrdb(stem + "_full.lyrdb", [])
    print("INFO | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---")
    sys.exit(0)
if mode == "passed_exit1":   # the line and the exit code disagree
    lyrdb(stem + "_full.lyrdb", [])
    print("INFO | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---")
    sys.exit(1)
raise SystemExit(f"fake runner: unknown mode {mode}")
'''


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    runner = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    runner.parent.mkdir(parents=True)
    runner.write_text(FAKE_RUNNER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    calls = tmp_path / "calls.txt"
    monkeypatch.setenv("FAKE_CALLS", str(calls))
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"not read by the fake")

    def run(plan: str):
        monkeypatch.setenv("FAKE_PLAN", plan)
        if calls.exists():
            calls.unlink()
        try:
            return drc.run_drc(gds, "cell", tmp_path / "run")
        finally:
            run.calls = len(calls.read_text().split()) if calls.exists() else 0
    return run


@pytest.mark.parametrize("mode", ("partial", "raised", "passed_exit1"))
def test_kit_drc_crash_is_an_error_never_a_verdict(fake_kit, mode):
    with pytest.raises(TallyError, match="did not finish every deck"):
        fake_kit(mode)
    assert fake_kit.calls == 1 + drc.DRC_CRASH_RETRIES == 3


def test_kit_drc_crash_then_finished_run(fake_kit):
    assert fake_kit("partial,failed") == {"Gat.a": 2, "M2.b": 1}
    assert fake_kit.calls == 2
    assert fake_kit("raised,passed") == {}
    assert fake_kit.calls == 2


def test_kit_drc_finished_runs(fake_kit):
    assert fake_kit("failed") == {"Gat.a": 2, "M2.b": 1}
    assert fake_kit.calls == 1
    assert fake_kit("passed") == {}
    assert fake_kit.calls == 1
