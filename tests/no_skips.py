"""pytest plugin: a skipped or xfailed test fails the session, and so does a
row of unmet.yaml that no test of a full run gated."""
# Nothing is skipped or xfailed: a figure not met is a row of unmet.yaml and
# its test passes through tuned_tally.unmet.gate.  A skip that gets in anyway
# (a plugin, a collection-time skip) fails the session.
from pathlib import Path

_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _NOT_RUN.append(report.nodeid)


def pytest_collectreport(report):
    if report.skipped:
        _NOT_RUN.append(report.nodeid)


def _full_run(session) -> bool:
    """Every test of the folders named ran: no -k, -m, node ids or files."""
    opt = session.config.option
    return (not getattr(opt, "collectonly", False) and not getattr(opt, "keyword", "")
            and not getattr(opt, "markexpr", "") and not getattr(opt, "lf", False)
            and all(Path(a).is_dir() for a in session.config.args))


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN:
        print(f"\n{len(_NOT_RUN)} test(s) skipped or xfailed (only unmet.yaml may excuse "
              f"a figure): {', '.join(_NOT_RUN[:5])}")
        session.exitstatus = 1
    if exitstatus == 0 and _full_run(session):
        from tuned_tally import unmet
        stale = unmet.orphans(unmet.load(), unmet.GATED)
        if stale:
            print(f"\n{len(stale)} row(s) of unmet.yaml that no test gates (mistyped or "
                  f"stale): {', '.join(f'{r.subject} {r.figure}' for r in stale)}")
            session.exitstatus = 1
