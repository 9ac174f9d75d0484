import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
BUILD = Path(os.environ.get("TUFRAD_BUILD", ROOT / "build"))


RUN = os.environ.get("PYTEST_XDIST_TESTRUNUID", str(os.getpid()))


def run_once(lock: Path, marker: Path, fn) -> str:
    """Run fn() once per test run across the xdist workers: the first takes the lock and
    runs it, the others wait and read what it left in `marker`."""
    import fcntl
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if not marker.exists():
            marker.parent.mkdir(parents=True, exist_ok=True)
            marker.write_text(str(fn()))
        return marker.read_text()


@pytest.fixture(scope="session")
def built_lib(build_dir) -> tuple[Path, int]:
    """The library rebuilt from source, once per test run: (build folder, build exit code)."""
    from tufrad.build import build
    out = build_dir / "lib"
    rc = run_once(build_dir / "lib.lock", out / f"done-{RUN}",
                  lambda: build(out, int(os.environ.get("TUFRAD_JOBS", os.cpu_count())), None, report=False))
    return out, int(rc)


@pytest.fixture(scope="session")
def build_dir() -> Path:
    d = BUILD / "tests"
    d.mkdir(parents=True, exist_ok=True)
    return d


# ---- order: the upset sweeps first ----------------------------------------------
# Their flip-flop sessions are single-threaded ngspice runs of minutes each; collected last
# (alphabetically) they ran alone after everything else, 270 s with the machine nearly idle
# (load 7 of 8 cores).  Started first, they run beside the characterization instead.
# The independent Liberty check's storage cells (minutes each) come next, for the same reason.
FIRST = ("test_seu.py", "test_libcheck.py")
# Tests that wait for every cell of the independent Liberty check: collected last, so the worker
# that runs one waits when little else is left.
LAST = ("test_every_entry_type_is_compared",)


def pytest_collection_modifyitems(session, config, items):
    def key(it):
        if it.name in LAST:
            return len(FIRST) + 1
        return FIRST.index(it.path.name) if it.path.name in FIRST else len(FIRST)
    items.sort(key=key)     # stable: the rest keep their order


# ---- CI hygiene: stage times, and a gate without a verdict is a failure -----

_spans: dict[str, list[float]] = {}


def pytest_runtest_logreport(report):
    start, stop = getattr(report, "start", None), getattr(report, "stop", None)
    if start is None or stop is None:
        return
    stage = report.nodeid.split("::")[0].removeprefix("tests/").removesuffix(".py")
    s = _spans.setdefault(stage, [start, stop])
    s[0], s[1] = min(s[0], start), max(s[1], stop)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not _spans:
        return
    rows = sorted(_spans.items(), key=lambda kv: kv[1][0])
    t0 = min(s for s, _ in _spans.values())
    terminalreporter.write_sep("-", "stage times (wall clock, stages overlap under -n)")
    for stage, (a, b) in rows:
        terminalreporter.write_line(f"{stage:<24} starts {a - t0:7.1f} s  lasts {b - a:7.1f} s")
    terminalreporter.write_line(f"{'all':<24} {max(b for _, b in _spans.values()) - t0:7.1f} s")
    out = BUILD / "stage_times.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("stage,start_s,duration_s\n" + "".join(
        f"{st},{a - t0:.1f},{b - a:.1f}\n" for st, (a, b) in rows))
    bad = _without_verdict(terminalreporter)
    if bad:
        terminalreporter.write_sep("!", f"{sum(bad.values())} gate(s) without a pass or fail verdict "
                                        f"({', '.join(f'{k} {n}' for k, n in sorted(bad.items()))}): a gate that "
                                        "did not run to a verdict is a failure (a figure not met is a row of "
                                        "reports/unmet.md)")


# Every gate passes or fails: any other outcome pytest counts (a skip, an expected failure, an
# unexpected pass) is a gate that did not decide, and fails the run.
VERDICTS = {"passed", "failed", "error", "deselected", "warnings", ""}


def _without_verdict(tr) -> dict[str, int]:
    return {k: len(v) for k, v in tr.stats.items() if k not in VERDICTS and v}


def pytest_sessionfinish(session, exitstatus):
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is not None and session.exitstatus == 0 and _without_verdict(tr):
        session.exitstatus = 1
