"""Upset sweeps on the schematics (tufrad/seu.py): the hardened latch's claims at both
corners, and for every check a damaged copy (or damaged input) it must catch.

* tuf_dlhr_1, full sweep per corner (one ngspice session each): holds both values; every
  single node and *.SENSITIVE pair survives Q_STATED per node (targets with Q: the stored
  state must come back); the pair kept apart, <N3, Q>, upsets below Q_MAX.
  Damaged: one DICE feedback connection cut in a copy of the CDL (MND1's gate moved from
  N2 to N1) -> some target now fails that the real latch survives; a result in which the
  <N3, Q> strike did nothing -> flagged.
* the unhardened reference (tests/cases/ref_dlh_hv.cdl): an internal node upsets below
  Q_STATED (the harness sees single-node upsets); the same check on the hardened latch's
  internal nodes does not fire.
* the unit pulse must carry the charge asked for: a deck whose pulse carries half is refused.
* committed reports/upset.csv / .md cover the current schematics (a row removed is caught).
* bad input: one-line error naming the file, exit 1, no report written.
"""
import copy
import csv
import fcntl
import io
import json
import subprocess
import sys
from pathlib import Path

import pytest

from tufrad import seu, spice
from tufrad.latchsim import damaged, read_cdl

ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(spice.CORNERS)


def _cases():
    return {c.name: c for c in seu.default_cases()}


def _sweep(build_dir: Path, name: str, corner: str, damage: str = "", bisect: bool = True) -> dict:
    """One sweep, cached per test run (xdist workers share it under a lock)."""
    key = f"{name}_{corner}_{damage or 'real'}_{'b' if bisect else 'v'}"
    work = build_dir / "seu" / key
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        out = work / "result.json"
        if out.is_file():
            return json.loads(out.read_text())
        case = _cases()[name]
        sub = None
        if damage:
            src = Path(case.source.partition(":")[2])
            sub = read_cdl(damaged(src, work / src.name, damage))
        res = seu.sweep(case, corner, work, sub=sub, bisect=bisect)
        out.write_text(json.dumps(res))
        return res


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_upset_claims(corner, build_dir):
    res = _sweep(build_dir, "tuf_dlhr_1", corner)
    probs = seu.problems(res, _cases()["tuf_dlhr_1"])
    assert not probs, "\n".join(probs)


@pytest.mark.parametrize("corner", CORNERS)
def test_cut_dice_feedback_is_flagged(corner, build_dir):
    case = _cases()["tuf_dlhr_1"]
    real = set(seu.problems(_sweep(build_dir, "tuf_dlhr_1", corner, bisect=False), case))
    bad = set(seu.problems(_sweep(build_dir, "tuf_dlhr_1", corner, "dice_cut", bisect=False), case))
    assert bad - real, f"the cut DICE feedback was not flagged at {corner}"


@pytest.mark.parametrize("corner", CORNERS)
def test_intolerable_pair_must_upset(corner, build_dir):
    res = copy.deepcopy(_sweep(build_dir, "tuf_dlhr_1", corner))
    case = _cases()["tuf_dlhr_1"]
    n3q = [t for t in res["targets"] if t["label"] == "<N3, Q>"]
    assert len(n3q) == 2 and all(t["hi"] is not None and t["hi"] < seu.Q_MAX for t in n3q), n3q
    for t in n3q:                     # damaged result: as if the strikes had done nothing
        t.update(hi=None, lo=seu.Q_MAX, at_stated=True, restored_stated=True)
    assert any("intolerable pair survived" in p for p in seu.problems(res, case))


def test_reference_latch_upsets(build_dir):
    ref = _sweep(build_dir, "ref_dlh_hv", "typ")
    q = seu.weakest(ref, out=False)
    assert q is not None and q < seu.Q_STATED, f"unhardened latch survives {seu.Q_STATED} fC on M and MB ({q})"
    hard = _sweep(build_dir, "tuf_dlhr_1", "typ")
    qh = seu.weakest(hard, out=False)
    assert qh is None or qh > seu.Q_STATED, qh   # the same check does not fire on the hardened latch


def test_unit_pulse_must_carry_its_charge(build_dir):
    with pytest.raises(seu.SeuError, match=r"unit pulse carries 0\.(49|50)"):
        seu.sweep(_cases()["ref_dlh_hv"], "typ", build_dir / "seu" / "halfpulse", unit_charge=0.5e-15,
                  bisect=False)


def test_committed_report_covers_the_schematics(tmp_path):
    cases = list(_cases().values())
    csv_path, md = ROOT / "reports" / "upset.csv", ROOT / "reports" / "upset.md"
    assert not seu.report_problems(csv_path, md, cases)
    lines = csv_path.read_text().splitlines()
    bad = tmp_path / "upset.csv"
    bad.write_text("\n".join(l for l in lines if not (l.startswith("tuf_dlhr_1,typ,") and "<N1, N2>" in l)) + "\n")
    assert any("<N1, N2>" in p for p in seu.report_problems(bad, md, cases))
    nolabel = tmp_path / "upset.md"
    nolabel.write_text(md.read_text().replace("Schematic-level", "Post-layout"))
    assert any("label" in p for p in seu.report_problems(csv_path, nolabel, cases))


@pytest.mark.parametrize("fault", ["unknown_model", "missing_file", "bad_sensitive"])
def test_bad_input_one_line_error_no_report(fault, tmp_path):
    cdl = tmp_path / "cells"
    cdl.mkdir()
    src = (ROOT / "cells" / "tuf_dlhr_1.cdl").read_text()
    (cdl / "tuf_c3_1.cdl").write_text((ROOT / "cells" / "tuf_c3_1.cdl").read_text())
    if fault == "unknown_model":
        (cdl / "tuf_dlhr_1.cdl").write_text(src.replace("MNC NCK GATE VSS VSS sg13_hv_nmos",
                                                         "MNC NCK GATE VSS VSS sg13_xx_nmos"))
    elif fault == "bad_sensitive":
        (cdl / "tuf_dlhr_1.cdl").write_text(src.replace("*.SENSITIVE N1:N2", "*.SENSITIVE N1:N9"))
    report, table = tmp_path / "upset.md", tmp_path / "upset.csv"
    p = subprocess.run([sys.executable, "-m", "tufrad.seu", "--cdl-dir", str(cdl), "--work", str(tmp_path / "w"),
                        "--report", str(report), "--csv", str(table)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "tuf_dlhr_1.cdl" in err[0], p.stderr
    assert {"unknown_model": "sg13_xx_nmos", "missing_file": "cannot read", "bad_sensitive": "N9"}[fault] in err[0]
    assert not report.exists() and not table.exists()
    assert not list(tmp_path.glob("upset*"))
