"""CI hygiene: `.ci/run` runs exactly the README's test command, and a skipped gate
fails the run (a gate that did not run is not a pass)."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ci_runs_the_readme_test_command():
    readme = (ROOT / "README.md").read_text()
    cmd = re.search(r"^make test\b", readme, re.M)
    assert cmd, "README has no `make test` set-up line"
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^exec make test$", ci, re.M), ci


def test_a_skipped_gate_fails_the_run(tmp_path):
    t = tmp_path / "test_gate.py"
    t.write_text("import pytest\n\ndef test_gate():\n    pytest.skip('tool missing')\n")
    ok = tmp_path / "test_ok.py"
    ok.write_text("def test_ok():\n    assert True\n")
    run = lambda f: subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "tests.conftest", "-p", "no:cacheprovider",
                                    str(f)], cwd=ROOT, capture_output=True, text=True,
                                   env={"PATH": "/usr/bin:/bin", "TUFRAD_BUILD": str(tmp_path / "b")})
    assert run(ok).returncode == 0
    r = run(t)
    assert r.returncode != 0, r.stdout
    assert "a skipped gate is a failure" in r.stdout
