import pytest

# Nothing is skipped: a skipped, xfailed or xpassed test turns the whole run red. A figure not
# met yet goes into docs/unmet.yaml, which CI prints, and its test runs (tests/test_hygiene.py).
NOT_RUN = ("skipped", "xfailed", "xpassed")


def _not_run(config):
    rep = config.pluginmanager.get_plugin("terminalreporter")
    stats = rep.stats if rep else {}
    return {k: len(stats.get(k, [])) for k in NOT_RUN if stats.get(k)}


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    bad = _not_run(config)
    if bad:
        terminalreporter.write_line("scrim: nothing may be skipped: " + ", ".join(f"{n} {k}" for k, n in bad.items())
                                    + " (put the figure on docs/unmet.yaml and let the test run)", red=True)


def pytest_sessionfinish(session, exitstatus):
    if _not_run(session.config) and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED

