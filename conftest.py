# makes the repository root importable for pytest (package `nesttile`), and turns
# the `requires` marker into a FAILURE naming what is missing (nothing is skipped).
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "tests"))

from need import require  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "requires(*tools): tools on PATH / 'pdk'; missing ones fail the test")


def pytest_runtest_setup(item):
    for m in item.iter_markers("requires"):
        require(*m.args)


# A skip or xfail that reaches the run (from a library call or a plugin)
# is a failure too: the session ends red, naming the tests.
_SKIPPED = []


def pytest_runtest_logreport(report):
    if report.skipped:
        _SKIPPED.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _SKIPPED:
        session.config.get_terminal_writer().line(
            "error: tests were skipped or xfailed (not allowed in this project; a missing tool fails, "
            "a figure not yet met goes in FIGURES.md): " + ", ".join(_SKIPPED), red=True)
        session.exitstatus = 1
