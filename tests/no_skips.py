"""pytest plugin: a skipped or xfailed test fails the session."""
# Nothing is skipped or xfailed: a figure not met is a row of unmet.yaml and
# its test passes through tuned_tally.unmet.gate.  A skip that gets in anyway
# (a plugin, a collection-time skip) fails the session.
_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _NOT_RUN.append(report.nodeid)


def pytest_collectreport(report):
    if report.skipped:
        _NOT_RUN.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN:
        print(f"\n{len(_NOT_RUN)} test(s) skipped or xfailed (only unmet.yaml may excuse "
              f"a figure): {', '.join(_NOT_RUN[:5])}")
        session.exitstatus = 1
