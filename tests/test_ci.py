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
    assert len(unmet.rows()) == p.stdout.count("[")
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
