"""The independent re-simulation of the reported figures (tufrad/figcheck.py): the FO4 of
tuf_inv_1, the kit-cell harness leakage, the "Cells at a glance" table against the committed
Liberty, and one node's and one pair's critical charge per hardened cell, at typ and slow.

* the committed reports agree, every figure;
* planted cases, made at run time as altered copies of the report text (reports/characterization.md,
  reports/upset.csv, reports/upset.md), each checked on its own kind: every figure kind moved just
  past its tolerance, up and down, fails, and just inside (0.9 of it; critical charges 0.7) passes;
  one item off with the rest right gives exactly one line (one corner of the FO4, one kit leakage,
  one pin of a glance row, one upset target); FO4 rise and fall swapped; a glance delay with rise
  and fall swapped; a leakage x 2;
* garbled input (a missing section, a missing row, a non-number, a changed strike definition, a
  critical charge that is "> 200") exits 2 with one line naming the file, before any simulation;
* the upset verdict judges a stored 1 by the output's minimum and a stored 0 by its maximum, each
  with the other extreme on the wrong side;
* the spec's [figcheck] tolerances are docs/gates.md's limits.

The bench results are kept per deck (build/tests/figcheck/<run>/cache, shared by the xdist workers),
so a planted case re-simulates only what it moves: the critical-charge cases (two runs each, at the
planted value's (1 -/+ t) x), nothing else.  At most JOBS ngspice runs at a time across the workers.
Cost, measured here (-n 4, JOBS = 3): 36 ngspice runs (24 for the committed reports, 12 for the
planted critical charges), 104 s of CPU and 46 s wall for the whole file, beside the library build
of the `lib` fixture (about 730 s of CPU on 3 processes), which every characterization test of a
`make test` run shares.
"""
import csv
import io
import math
import re
from pathlib import Path

import pytest

from tufrad import figcheck as fc
from tufrad.spec import FIGCHECK, load as load_spec
from tests.conftest import RUN
from tests.test_char import lib  # noqa: F401 (fixture)
from tests.test_spec import GATES, gates_limits

TOL = load_spec().section("figcheck")
JOBS = 3            # ngspice runs at a time, every worker together (the runner's slot locks)
CHAR = fc.CHAR_REPORT.read_text()
UPSET = fc.UPSET_CSV.read_text()
UPSET_MD = fc.UPSET_MD.read_text()


def _work(build_dir: Path) -> Path:
    w = build_dir / "figcheck" / RUN
    w.mkdir(parents=True, exist_ok=True)
    return w


def run(lib_dir: Path, build_dir: Path, only=None, char=None, upset=None, md=None):
    texts = {p: t for p, t in ((fc.CHAR_REPORT, char), (fc.UPSET_CSV, upset), (fc.UPSET_MD, md)) if t is not None}
    return fc.check(lib_dir / "gds", _work(build_dir), JOBS, texts=texts, only=only)


@pytest.fixture(scope="module")
def real(lib, build_dir):
    return run(lib, build_dir)


# ---------------------------------------------------------------- editing copies of the reports

def _row(cells: list[str]) -> str:
    return "| " + " | ".join(cells) + " |"


def edit_row(text: str, match, fn) -> str:
    """The first table row for which match(cells) holds, its cells replaced by fn(cells)."""
    lines = text.split("\n")
    for i, ln in enumerate(lines):
        if ln.startswith("|"):
            cells = fc._cells(ln)
            if match(cells):
                lines[i] = _row(fn(list(cells)))
                return "\n".join(lines)
    raise AssertionError("no such row")


def drop_row(text: str, match) -> str:
    lines = text.split("\n")
    keep = [ln for ln in lines if not (ln.startswith("|") and match(fc._cells(ln)))]
    assert len(keep) == len(lines) - 1
    return "\n".join(keep)


def fo4_edit(text: str, corner: str, rise: float, fall: float, fo4: float) -> str:
    return edit_row(text, lambda c: c[0] == "tuf_inv_1 (extracted)" and c[1].startswith(corner + " "),
                    lambda c: c[:2] + [f"{rise:.3f}", f"{fall:.3f}", f"**{fo4:.3f}**"] + c[5:])


def kit_edit(text: str, corner: str, first: tuple, col: int, value: str) -> str:
    """A cell of a row of the kit section's corner subsection (rows told by their first cells)."""
    head = f"### sg13g2_inv_1, {corner} "
    a = text.index(head)
    b = text.find("\n### ", a + 1)
    b = len(text) if b < 0 else b

    def fn(c):
        c[col] = value
        return c
    return text[:a] + edit_row(text[a:b], lambda c: tuple(c[:len(first)]) == first, fn) + text[b:]


def glance_edit(text: str, cell: str, corner: str, col: int, fn) -> str:
    def f(c):
        c[col] = fn(c[col])
        return c
    return edit_row(text, lambda c: c[0] == cell and len(c) == 7 and c[2] == corner, f)


def upset_edit(text: str, key: tuple, col: str, value) -> str:
    """A copy of the CSV with one target row's column set to value (or value(old text))."""
    rows = list(csv.DictReader(io.StringIO(text)))
    cell, corner, phase, stored, target = key
    hit = [r for r in rows if (r["cell"], r["netlist"], r["corner"], r["phase"], r["stored"], r["target"]) ==
           (cell, "extracted", corner, phase, str(stored), target)]
    assert len(hit) == 1, key
    hit[0][col] = value(hit[0][col]) if callable(value) else value
    out = io.StringIO()
    w = csv.DictWriter(out, fieldnames=list(rows[0]), lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    return out.getvalue()


# ---------------------------------------------------------------- the committed reports

def test_committed_reports_agree(real):
    problems, st = real
    assert problems == [], "\n".join(problems)
    c = st["counts"]
    # FO4: rise, fall, FO4 and the mean per corner; upset: every target at both corners
    assert c["fo4"] == 4 * len(fc.CORNERS) and c["upset"] == len(fc.TARGETS) * len(fc.CORNERS), c
    assert c["kit"] >= 2 * (15 * 2 + len(fc.LEAK_ITEMS)) and c["glance"] >= 300, c
    for key, b in st["bench"]["upset"].items():
        assert b["lo_survived"] and not b["hi_survived"], (key, b)


# ---------------------------------------------------------------- FO4

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("k,caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_fo4_limit(real, lib, build_dir, corner, k, caught):
    """One corner's row (rise, fall and their mean) moved k x the tolerance from the bench; the
    other corner keeps the report's."""
    b = real[1]["bench"]["fo4"][corner]
    f = 1 + k * TOL["fo4_rel"]
    p, _ = run(lib, build_dir, {"fo4"}, char=fo4_edit(CHAR, corner, b["rise"] * f, b["fall"] * f, b["fo4"] * f))
    if caught:
        assert len(p) == 3 and all(f"FO4 {corner} " in x for x in p), p
    else:
        assert p == [], p


@pytest.mark.parametrize("corner,what", [("typ", "rise"), ("slow", "fall")])
def test_fo4_one_column(real, lib, build_dir, corner, what):
    """Rise (fall) alone 1.1 x the tolerance high, the FO4 column their new mean (inside): one line."""
    b = dict(real[1]["bench"]["fo4"][corner])
    b[what] *= 1 + 1.1 * TOL["fo4_rel"]
    p, _ = run(lib, build_dir, {"fo4"}, char=fo4_edit(CHAR, corner, b["rise"], b["fall"], (b["rise"] + b["fall"]) / 2))
    assert len(p) == 1 and f"FO4 {corner} {what}:" in p[0], p


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_fo4_rise_and_fall_swapped(real, lib, build_dir, corner):
    b = real[1]["bench"]["fo4"][corner]
    assert b["rise"] / b["fall"] > 1.25      # typ 1.40, slow 1.28: far past the 2 % tolerance
    p, _ = run(lib, build_dir, {"fo4"}, char=fo4_edit(CHAR, corner, b["fall"], b["rise"], b["fo4"]))
    assert len(p) == 2 and f"FO4 {corner} rise:" in p[0] and f"FO4 {corner} fall:" in p[1], p


def test_fo4_column_must_be_the_mean(lib, build_dir):
    """The printed FO4 0.3 % off the mean of the printed rise and fall (inside the bench's tolerance)."""
    p, _ = run(lib, build_dir, {"fo4"}, char=CHAR.replace("**162.8**", "**163.3**"))
    assert len(p) == 1 and "not the mean" in p[0], p


# ---------------------------------------------------------------- the kit's cells

KIT_ROWS = {"sg13g2_inv_1 !A": ("leakage pW", "!A"), "sg13g2_inv_1 A": ("leakage pW", "A"),
            "sg13g2_tiehi": ("sg13g2_tiehi", "leakage pW"), "sg13g2_decap_4": ("sg13g2_decap_4", "leakage pW")}


def kit_leak(text: str, corner: str, item: str, value: float, kit_value: float | None = None) -> str:
    first = KIT_ROWS[item]
    text = kit_edit(text, corner, first, 2, f"{value:.4f}")
    if item.startswith("sg13g2_inv_1"):      # the ratio column follows the harness value
        text = kit_edit(text, corner, first, 4, f"{value / kit_value:.2f}")
    return text


def _kit_liberty(corner: str, item: str) -> float:
    lib, cells, units = fc.read_lib(fc._kit_root() / fc.KIT_LIB.format(fc.KIT_CORNERS[corner].lib))
    first = KIT_ROWS[item]
    row = fc.KitRow("", "leakage pW", first[1] if item.startswith("sg13g2_inv_1") else first[0],
                    fc.printed("1", ""), fc.printed("1", ""), None)
    return fc.kit_value(lib, cells, units, row)


@pytest.mark.parametrize("corner,item", [("typ", "sg13g2_inv_1 !A"), ("slow", "sg13g2_tiehi")])
@pytest.mark.parametrize("k,caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_kit_leakage_limit(real, lib, build_dir, corner, item, k, caught):
    """One item's harness leakage k x the tolerance from the bench, every other item as reported."""
    b = real[1]["bench"]["kit"][corner][item]
    v = b * (1 + k * TOL["leakage_rel"])
    p, _ = run(lib, build_dir, {"kit"}, char=kit_leak(CHAR, corner, item, v, _kit_liberty(corner, item)))
    if caught:
        assert len(p) == 1 and f"kit harness {corner} {item} leakage" in p[0], p
    else:
        assert p == [], p


def test_kit_leakage_factor_two(real, lib, build_dir):
    b = real[1]["bench"]["kit"]["slow"]["sg13g2_decap_4"]
    p, _ = run(lib, build_dir, {"kit"}, char=kit_leak(CHAR, "slow", "sg13g2_decap_4", 2 * b))
    assert len(p) == 1 and "kit harness slow sg13g2_decap_4 leakage" in p[0] and "+100" in p[0], p


@pytest.mark.parametrize("col,value,caught", [(3, "82.470", True), (3, "82.468", True), (3, "82.4690", False),
                                              (4, "0.97", True), (4, "0.95", True)])
def test_kit_liberty_and_ratio_columns(lib, build_dir, col, value, caught):
    """sg13g2_inv_1 A, typ: the kit Liberty column (82.469) one unit of its last digit off; the
    ratio (0.96: 79.5 / 82.469 is 0.9634-0.9646 with the harness's rounding) one unit off."""
    p, _ = run(lib, build_dir, {"kit"}, char=kit_edit(CHAR, "typ", ("leakage pW", "A"), col, value))
    if caught:
        assert len(p) == 1 and ("kit Liberty column" in p[0] if col == 3 else "harness / kit" in p[0]), p
    else:
        assert p == [], p


# ---------------------------------------------------------------- cells at a glance

def _lib_value(cell: str, corner: str, what: str, pin: str = "") -> float:
    """The committed Liberty's value a glance entry stands for (fF, ps, pW)."""
    lib, cells, units = fc.read_lib(fc.LIBERTY_DIR / f"{fc.CORNERS[corner].lib}.lib")
    g = cells[cell]
    if what == "cap":
        return fc.in_caps(g)[pin] * units["fF"]
    if what == "leakage":
        return float(g.attrs["cell_leakage_power"]) * units["pW"]
    drive = int(cell.rsplit("_", 1)[1])
    tab = fc.arcs(g)[pin][0].sub(what)[0]
    return fc.table_at(lib, tab, 0.2, 0.02 * drive) * units["ps"]


def _entry_edit(text: str, cell: str, corner: str, what: str, pin: str, fn) -> str:
    """Replace the printed number of one entry (pin cap, a delay or transition edge, leakage)."""
    col = {"cap": 3, "cell_rise": 4, "cell_fall": 4, "rise_transition": 5, "fall_transition": 5, "leakage": 6}[what]
    side = 0 if what in ("cell_rise", "rise_transition") else 1

    def f(cell_text):
        if what == "leakage":
            return fn(cell_text)
        parts = cell_text.split("; " if col > 3 else ", ")
        for i, part in enumerate(parts):
            if col == 3 and part.startswith(pin + " "):
                parts[i] = f"{pin} {fn(part.split()[1])}"
            elif col > 3 and part.startswith(pin + ": "):
                nums = part.split(": ")[1].split(" / ")
                nums[side] = fn(nums[side])
                parts[i] = f"{pin}: {' / '.join(nums)}"
        return ("; " if col > 3 else ", ").join(parts)
    return glance_edit(text, cell, corner, col, f)


# entries of multi-pin rows (the other pins and edges stay right), none near a rounding tie
ENTRIES = [("tuf_nand2_1", "typ", "cap", "B"), ("tuf_nand2_1", "slow", "cell_rise", "B"),
           ("tuf_a21oi_1", "typ", "fall_transition", "B1"), ("tuf_dlhr_1", "slow", "cell_fall", "GATE"),
           ("tuf_nor3_1", "slow", "leakage", "")]


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: "-".join(x for x in e if x))
@pytest.mark.parametrize("step", [1, -1, 0])
def test_glance_one_digit(lib, build_dir, entry, step):
    """The printed figure one unit of its last digit up or down fails; the Liberty value printed
    with four more digits (step 0) passes."""
    cell, corner, what, pin = entry
    v = _lib_value(cell, corner, what, pin)

    def fn(s):
        pr = fc.printed(s, "")
        assert abs(pr.value - v) < 0.4 * pr.unit, (entry, s, v)     # not at a tie
        if step == 0:
            decimals = max(0, -round(math.log10(pr.unit))) + 4
            return f"{v:.{decimals}f}"
        return f"{pr.value + step * pr.unit:.10g}"
    p, _ = run(lib, build_dir, {"glance"}, char=_entry_edit(CHAR, cell, corner, what, pin, fn))
    if step:
        assert len(p) == 1 and f"at a glance {cell} {corner}:" in p[0], p
    else:
        assert p == [], p


def test_glance_delay_rise_and_fall_swapped(lib, build_dir):
    text = glance_edit(CHAR, "tuf_inv_1", "typ", 4, lambda s: s.replace("A: 175 / 106", "A: 106 / 175"))
    p, _ = run(lib, build_dir, {"glance"}, char=text)
    assert len(p) == 2 and "A delay rise 106" in p[0] and "A delay fall 175" in p[1], p


def test_glance_leakage_factor_two(lib, build_dir):
    text = glance_edit(CHAR, "tuf_inv_1", "slow", 6, lambda s: f"{2 * float(s):g}")
    p, _ = run(lib, build_dir, {"glance"}, char=text)
    assert len(p) == 1 and "tuf_inv_1 slow: leakage 137.8" in p[0], p


@pytest.mark.parametrize("k,caught", [(1.1, True), (0.9, False), (-1.1, True), (-0.9, False)])
def test_glance_leakage_written_as_zero(lib, build_dir, k, caught):
    """tuf_tiehi's Liberty leakage is 0 (under the writer's 0.001 pW): a printed value just past
    leak_zero, either sign, fails; just inside passes."""
    assert _lib_value("tuf_tiehi", "typ", "leakage") == 0
    text = glance_edit(CHAR, "tuf_tiehi", "typ", 6, lambda s: f"{k * TOL['leak_zero']:.6g}")
    p, _ = run(lib, build_dir, {"glance"}, char=text)
    assert (len(p) == 1 and "tuf_tiehi typ: leakage" in p[0]) if caught else p == [], p


def test_glance_missing_pin(lib, build_dir):
    text = glance_edit(CHAR, "tuf_nand2_1", "typ", 4, lambda s: s.split("; ")[0])
    p, _ = run(lib, build_dir, {"glance"}, char=text)
    assert len(p) == 1 and "delay pins ['A']" in p[0], p


# ---------------------------------------------------------------- critical charges

PLANTED = [(("tuf_dlhr_1", "typ", "hold", 0, "Q"), 1.3, True), (("tuf_dlhr_1", "typ", "hold", 0, "Q"), -1.3, True),
           (("tuf_dlhr_1", "typ", "hold", 0, "Q"), 0.7, False), (("tuf_dlhr_1", "typ", "hold", 0, "Q"), -0.7, False),
           (("tuf_dfhr_1", "slow", "slave", 1, "<N6, QB>"), 1.3, True),
           (("tuf_dfhr_1", "slow", "slave", 1, "<N6, QB>"), -1.3, True)]


@pytest.mark.parametrize("key,k,caught", PLANTED, ids=lambda x: str(x) if not isinstance(x, tuple) else x[4])
def test_critical_charge_limit(real, lib, build_dir, key, k, caught):
    """One target's critical charge (and its largest survived charge with it) x (1 + k t), every
    other target as reported: past the tolerance (1.3 t) one line, inside it (0.7 t) none.
    Decidable here: the bench upsets at 0.990-1.001 x the reported charges, and (1 - t)(1 + 1.3 t)
    = 1.017, (1 + t)(1 - 1.3 t) = 0.957, (1 - t)(1 + 0.7 t) = 0.963, (1 + t)(1 - 0.7 t) = 1.023
    (t = 0.10)."""
    f = 1 + k * TOL["qcrit_rel"]
    text = upset_edit(UPSET, key, "critical_fC", lambda v: f"{float(v) * f:.4f}")
    text = upset_edit(text, key, "largest_survived_fC", lambda v: f"{float(v) * f:.4f}")
    p, _ = run(lib, build_dir, {"upset"}, upset=text)
    if caught:
        want = "upsets at" if k > 0 else "survives"
        assert len(p) == 1 and f"{key[0]} extracted {key[1]} {key[2]} stored {key[3]} {key[4]}:" in p[0] \
            and want in p[0], p
    else:
        assert p == [], p


@pytest.mark.parametrize("k,caught", [(1.1, True), (0.9, False)])
def test_largest_survived_must_back_the_window(real, lib, build_dir, k, caught):
    """The bench skips the long hold at (1 - t) x: the report's largest survived charge (which held
    through it) must be at least that.  Set to (1 - k t) x the critical charge, k = 1.1 fails."""
    key = ("tuf_dlhr_1", "slow", "hold", 0, "<N3, QB>")
    want = (key[0], "extracted", key[1], key[4], "0")
    rows = [r for r in csv.DictReader(io.StringIO(UPSET))
            if (r["cell"], r["netlist"], r["corner"], r["target"], r["stored"]) == want]
    q = float(rows[0]["critical_fC"]) * (1 - k * TOL["qcrit_rel"])
    p, _ = run(lib, build_dir, {"upset"}, upset=upset_edit(UPSET, key, "largest_survived_fC", f"{q:.4f}"))
    assert (len(p) == 1 and "largest survived" in p[0] and "<N3, QB>" in p[0]) if caught else p == [], p


@pytest.mark.parametrize("stored,vmin,vmax,vend,ok", [
    (0, 0.0, 1.60, 0.0, True),      # stored 0: judged by its maximum, under VDD / 2 (1.65 V)
    (0, 0.0, 1.70, 0.0, False),     # ... over it (the minimum stays low)
    (1, 1.70, 3.3, 3.3, True),      # stored 1: judged by its minimum, over VDD / 2
    (1, 1.60, 3.3, 3.3, False),     # ... under it (the maximum stays high)
    (0, -0.1, 0.2, 0.34, False),    # ends off its level (over 10 % of VDD) without crossing
    (1, 2.9, 3.4, 2.96, False),
])
def test_upset_verdict_judges_the_right_extreme(stored, vmin, vmax, vend, ok):
    assert fc.survived(stored, vmin, vmax, vend, 3.3) is ok


def test_labelled_node_must_be_its_cdl_net(lib, build_dir, tmp_path):
    """A CDL copy with N3 and N3X named the other way round: the labelled nets' devices disagree."""
    r = fc.Runner(_work(build_dir), lib / "gds", JOBS)
    x = r.extracted("tuf_dlhr_1", labels=True)
    cdl = (fc.extract.CELLS / "tuf_dlhr_1.cdl").read_text()
    assert fc.label_problems(x, fc.extract.CELLS / "tuf_dlhr_1.cdl", ["N3", "QB"]) == []
    bad = tmp_path / "tuf_dlhr_1.cdl"
    bad.write_text(re.sub(r"\bN3\b", "N3X", re.sub(r"\bN3X\b", "@", cdl)).replace("@", "N3"))
    assert [q for q in fc.label_problems(x, bad, ["N3", "QB"]) if "labelled N3 " in q], "not caught"


# ---------------------------------------------------------------- bad input: exit 2, one line, no simulation

def _main(lib_dir, build_dir, tmp_path, capsys, char=None, upset=None, md=None, gds=None):
    args = ["tufrad.figcheck", "--gds", str(gds or lib_dir / "gds"), "--work", str(_work(build_dir))]
    for flag, text, name in (("--char", char, "characterization.md"), ("--upset", upset, "upset.csv"),
                             ("--upset-md", md, "upset.md")):
        if text is not None:
            (tmp_path / name).write_text(text)
            args += [flag, str(tmp_path / name)]
    rc = fc.main(args)
    out, err = capsys.readouterr()
    return rc, out, err


BAD_CHAR = [
    ("missing section", lambda t: t.replace("## FO4 delay of tuf_inv_1", "## FO4 of tuf_inv_1"), "section"),
    ("missing FO4 row", lambda t: drop_row(t, lambda c: c[0] == "tuf_inv_1 (extracted)" and c[1].startswith("slow")),
     "no row for tuf_inv_1"),
    ("missing glance row", lambda t: drop_row(t, lambda c: c[:3] == ["tuf_nor2_1", "12.10", "slow"]),
     "no row for tuf_nor2_1 at slow"),
    ("missing kit row", lambda t: t.replace("| sg13g2_tiehi | leakage pW | 14.3 | 14.3388 |\n", ""),
     "leakage row(s) for sg13g2_tiehi"),
    ("non-number FO4", lambda t: t.replace("| 189.8 | 135.8 |", "| 18q9.8 | 135.8 |"), "'18q9.8' is not a number"),
    ("non-number glance", lambda t: t.replace("A: 175 / 106", "A: 175 / 1O6"), "'1O6' is not a number"),
    ("point not stated", lambda t: t.replace("(input 0.2 ns, load 0.02 pF x drive)", "(the middle)"),
     "table point"),
]


@pytest.mark.parametrize("case", BAD_CHAR, ids=lambda c: c[0])
def test_bad_report_exits_2(lib, build_dir, tmp_path, capsys, case):
    _, edit, cause = case
    text = edit(CHAR)
    assert text != CHAR
    rc, out, err = _main(lib, build_dir, tmp_path, capsys, char=text)
    assert rc == 2 and out == "" and err.count("\n") == 1, (rc, out, err)
    assert err.startswith(f"tufrad.figcheck: error: {tmp_path / 'characterization.md'}") and cause in err, err


@pytest.mark.parametrize("what", ["no row", "> 200", "non-number", "no column", "definition"])
def test_bad_upset_input_exits_2(lib, build_dir, tmp_path, capsys, what):
    key = ("tuf_dfhr_1", "typ", "slave", 1, "<N6, QB>")
    if what == "no row":
        gone = 'tuf_dfhr_1,extracted,typ,3.3,25,slave,1,"<N6, QB>"'
        upset = "\n".join(ln for ln in UPSET.split("\n") if not ln.startswith(gone))
        assert upset != UPSET
        rc, out, err = _main(lib, build_dir, tmp_path, capsys, upset=upset)
        name, cause = "upset.csv", "no row"
    elif what in ("> 200", "non-number"):
        rc, out, err = _main(lib, build_dir, tmp_path, capsys,
                             upset=upset_edit(UPSET, key, "critical_fC", ">200" if what == "> 200" else "6x8.5"))
        name, cause = "upset.csv", "is not a number"
    elif what == "no column":
        rc, out, err = _main(lib, build_dir, tmp_path, capsys, upset=UPSET.replace("critical_fC", "qcrit", 1))
        name, cause = "upset.csv", "column critical_fC missing"
    else:
        rc, out, err = _main(lib, build_dir, tmp_path, capsys, md=UPSET_MD.replace("tau2 = 10 ps", "tau2 = 20 ps", 1))
        name, cause = "upset.md", "tau1 = 2 ps, tau2 = 10 ps"
    assert rc == 2 and out == "" and err.count("\n") == 1, (rc, out, err)
    assert err.startswith(f"tufrad.figcheck: error: {tmp_path / name}") and cause in err, err


def test_missing_gds_exits_2(lib, build_dir, tmp_path, capsys):
    rc, out, err = _main(lib, build_dir, tmp_path, capsys, gds=tmp_path / "nogds")
    assert rc == 2 and err.count("\n") == 1 and "GDS directory missing" in err, err


# ---------------------------------------------------------------- the spec's limits

def test_tolerances_are_the_gates_table():
    table = gates_limits(GATES.read_text())
    assert {k: table.get(f"figcheck.{k}") for k in FIGCHECK} == {k: TOL[k] for k in FIGCHECK}
