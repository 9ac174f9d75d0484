"""CI hygiene: `.ci/run` runs exactly the README's test command and then prints the list of
figures not yet met; a skipped gate, and an expected failure, fail the run (a gate that did
not run, or that is allowed to fail, is not a pass); the list is read strictly."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_ci_runs_the_readme_test_command():
    readme = (ROOT / "README.md").read_text()
    cmd = re.search(r"^make test\b", readme, re.M)
    assert cmd, "README has no `make test` set-up line"
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^make test$", ci, re.M), ci
    assert re.search(r"^\.venv/bin/python -m tufrad\.unmet", ci, re.M), ci


def test_unmet_list_is_printed_and_read_strictly(tmp_path):
    from tufrad import unmet
    p = subprocess.run([sys.executable, "-m", "tufrad.unmet"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "figures not yet met" in p.stdout, p.stderr
    # one printed line per row, each ending with its key in brackets (a row's text may hold brackets)
    printed = [ln.rsplit("[", 1)[1][:-1] for ln in p.stdout.splitlines() if ln.endswith("]")]
    assert printed == [r["key"] for r in unmet.rows()], printed
    good = (ROOT / "reports" / "unmet.md").read_text()
    for bad, why in ((good.replace("| key |", "| name |"), "columns"),
                     (good + "| upset:x:y:z | f | t | m |  |\n", "non-empty"),
                     (good + "| up set | f | t | m | c |\n", "not of the form"),
                     (good + good[good.index("| upset:"):].splitlines()[0] + "\n", "twice")):
        f = tmp_path / "unmet.md"
        f.write_text(bad)
        p = subprocess.run([sys.executable, "-m", "tufrad.unmet", str(f)], cwd=ROOT, capture_output=True, text=True)
        err = p.stderr.strip().splitlines()
        assert p.returncode == 1 and len(err) == 1 and str(f) in err[0] and why in err[0], (why, p.stderr)


@pytest.mark.parametrize("body,says", [("pytest.skip('tool missing')", "skipped 1"),
                                       ("pytest.xfail('known')", "xfailed 1")])
def test_a_skipped_or_xfailed_gate_fails_the_run(tmp_path, body, says):
    t = tmp_path / "test_gate.py"
    t.write_text(f"import pytest\n\ndef test_gate():\n    {body}\n")
    ok = tmp_path / "test_ok.py"
    ok.write_text("def test_ok():\n    assert True\n")
    run = lambda f: subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "tests.conftest", "-p", "no:cacheprovider",
                                    str(f)], cwd=ROOT, capture_output=True, text=True,
                                   env={"PATH": "/usr/bin:/bin", "TUFRAD_BUILD": str(tmp_path / "b")})
    assert run(ok).returncode == 0
    r = run(t)
    assert r.returncode != 0, r.stdout
    assert says in r.stdout and "a gate that did not run to a verdict is a failure" in r.stdout


def _ci(env: dict) -> subprocess.CompletedProcess:
    """.ci/run up to its checks (each case below stops there, before `make test`)."""
    return subprocess.run(["bash", str(ROOT / ".ci" / "run")], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=120)


@pytest.mark.parametrize("change,says", [
    ({"PATH": "without ngspice"}, "missing on this machine: ngspice (not on PATH)"),
    ({"PYTHON_EXE": "/nokit/bin/python3"}, "missing on this machine: $PYTHON_EXE (/nokit/bin/python3) with klayout.db"),
    ({"PDK_ROOT": "/nokit"}, "missing on this machine: the kit ihp-sg13g2 under $PDK_ROOT (/nokit/ihp-sg13g2/"),
])
def test_ci_names_what_is_missing_in_one_line(tmp_path, change, says):
    """With a tool, the kit's Python or the kit missing, .ci/run stops at once with one line naming
    it (an empty HOME throughout: it reads nothing from there)."""
    import os
    import shutil
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in os.environ.items() if k not in ("HOME", "PYTHON_EXE", "PDK_ROOT")}
    env.update({"HOME": str(home)}, **change)
    if env["PATH"] == "without ngspice":      # every tool of the list where it lies, but ngspice
        ci = (ROOT / ".ci" / "run").read_text()
        tools = re.search(r"^for tool in (.*); do$", ci, re.M).group(1).split()
        b = tmp_path / "bin"
        b.mkdir()
        for t in tools:
            if t != "ngspice":
                (b / t).symlink_to(shutil.which(t))
        assert not any(Path(d, "ngspice").exists() for d in ("/usr/bin", "/bin"))
        env["PATH"] = f"{b}:/usr/bin:/bin"
    r = _ci(env)
    err = r.stderr.strip().splitlines()
    assert r.returncode == 1 and len(err) == 1 and says in err[0], (r.stdout, r.stderr)
    assert r.stdout == "" and list(home.iterdir()) == []


def test_ci_lists_every_tool_the_gates_call():
    """Every tool tufrad calls through checks.need_tool is one .ci/run checks."""
    ci = (ROOT / ".ci" / "run").read_text()
    listed = set(re.search(r"^for tool in (.*); do$", ci, re.M).group(1).split())
    called = set()
    for f in (ROOT / "tufrad").glob("*.py"):
        called |= set(re.findall(r'need_tool\("([\w.]+)"\)', f.read_text()))
    assert called and called <= listed, called - listed
