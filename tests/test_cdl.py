"""The CDL reader refuses bad schematics with file:line and the cause."""
import subprocess
import sys
from pathlib import Path

import pytest

from tufrad.cdl import CdlError, parse

ROOT = Path(__file__).resolve().parent.parent
GOOD = """*.PININFO A:I Y:O VDD:P VSS:G
.SUBCKT c A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.40u
.ENDS
"""


def _write(tmp_path, text):
    p = tmp_path / "c.cdl"
    p.write_text(text)
    return p


def test_good(tmp_path):
    c = parse(_write(tmp_path, GOOD))
    assert c.name == "c" and len(c.devices) == 2 and c.devices[0].w == 740 and c.supplies == ("VDD", "VSS")


def test_every_cell_cdl_parses():
    for p in sorted((ROOT / "cells").glob("*.cdl")):
        assert parse(p).name == p.stem


BAD = [
    ("sg13_hv_nmos w=0.74u", "sg13_lv_nmos w=0.74u", r"c.cdl:3: MN0: unknown device 'sg13_lv_nmos'"),
    ("MN0 Y A VSS VSS", "MN0 Y A VSS", r"c.cdl:3: MN0: sg13_hv_nmos needs 4 nets"),
    ("w=1.48u", "w=1.4.8u", r"c.cdl:4: cannot read number"),
    ("l=0.40u\n", "\n", r"c.cdl:4: MP0: parameter l missing"),
    (".ENDS\n", "", r"has no \.ENDS"),
    ("*.PININFO A:I Y:O", "*.PININFO A:I Y:X", r"c.cdl:1: pin direction 'Y:X'"),
    ("*.PININFO A:I Y:O VDD:P VSS:G", "*.PININFO A:I VDD:P VSS:G", r"c.cdl:2: port Y has no direction"),
    (".SUBCKT c A Y VDD VSS", ".SUBCKT c A B Y VDD VSS\n*.PININFO B:I", r"c.cdl:2: port B is floating"),
    ("MP0 Y A", "XP0 Y A", None),  # X-cards are read too (LVS needs M, simulation X)
    ("m=1", "m=2", r"m > 1 is not drawn"),
    ("MN0", "QN0", r"c.cdl:3: QN0: a MOS card must start with X or M"),
]


@pytest.mark.parametrize("old,new,msg", BAD, ids=[b[1].strip() or "empty" for b in BAD])
def test_bad_cdl(tmp_path, old, new, msg):
    assert old in GOOD
    p = _write(tmp_path, GOOD.replace(old, new, 1))
    if msg is None:
        parse(p)
        return
    with pytest.raises(CdlError, match=msg):
        parse(p)
    r = subprocess.run([sys.executable, "-m", "tufrad.cdl", str(p)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and str(p) in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="cannot read"):
        parse(tmp_path / "none.cdl")


def test_sensitive_must_name_nets(tmp_path):
    p = _write(tmp_path, "*.SENSITIVE Y:N9\n" + GOOD)
    with pytest.raises(CdlError, match="sensitive node N9"):
        parse(p)
