"""The check runners fail loudly: a missing tool or report is an error, never a pass."""
import pytest

from tufrad import checks


def test_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setattr(checks, "KIT_PYTHON", str(tmp_path / "no-python"))
    with pytest.raises(checks.CheckError, match="no-python not found"):
        checks.run_kit_drc(tmp_path / "x.gds", tmp_path / "run")


def test_missing_report(tmp_path):
    with pytest.raises(checks.CheckError, match="report database missing"):
        checks.lyrdb_counts(tmp_path / "none.lyrdb")


def test_broken_report(tmp_path):
    p = tmp_path / "bad.lyrdb"
    p.write_text("<report-database><items><item>")
    with pytest.raises(checks.CheckError, match="unreadable"):
        checks.lyrdb_counts(p)
