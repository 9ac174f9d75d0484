"""Datasheets (tufrad.datasheet): the committed pages equal what the generator writes from
the committed views, bit for bit; a damaged view makes the regenerated page differ and the
comparison catch it; bad input gives a one-line error, a non-zero exit and no page.

No simulation.  Only cells with *.SENSITIVE/*.SEPARATE pairs need a GDS (their drain
spacings): they come from the run's one library build (the `built_lib` fixture that
test_cells.py signs off), not generated again here (the composed latch and flip-flop take
over a minute each, once per xdist worker)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tufrad import datasheet

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "docs" / "datasheets"
TYP = datasheet.LIBS["typ"]
SENS_CASE = ROOT / "tests" / "cases" / "tuf_sens_pair.cdl"


def differences(pages: dict[str, str], folder: Path) -> list[str]:
    """Every page that differs from (or is missing in, or is extra in) the folder."""
    on_disk = {p.name: p.read_text() for p in folder.glob("*.md")}
    out = [f"{fn}: not committed" for fn in pages if fn not in on_disk]
    out += [f"{fn}: committed but not generated" for fn in on_disk if fn not in pages]
    for fn, text in pages.items():
        if fn in on_disk and on_disk[fn] != text:
            a, b = on_disk[fn].splitlines(), text.splitlines()
            first = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            out.append(f"{fn}:{first + 1}: committed {a[first:first + 1]} generated {b[first:first + 1]}")
    return out


@pytest.fixture(scope="module")
def gds(built_lib):
    """GDS of the library's cells, from the run's one build."""
    return built_lib[0] / "gds"


def test_committed_datasheets_equal_generator(gds):
    pages = datasheet.render_all(datasheet.load_views(), gds)
    assert set(pages) == {f"{n}.md" for n in datasheet.load_views().library} | {"README.md"}
    diff = differences(pages, COMMITTED)
    assert not diff, "docs/datasheets is stale (run `make datasheets`):\n" + "\n".join(diff)


def test_generator_deterministic(gds):
    assert datasheet.render_all(datasheet.load_views(), gds) == datasheet.render_all(datasheet.load_views(), gds)


def test_damaged_liberty_leakage_caught(tmp_path, gds):
    """One leakage value changed in a copy of the typ Liberty: the regenerated nand2 page
    differs from the committed one exactly in that state's row, and the comparison says so."""
    text = TYP.read_text()
    old = '      value : 2.501;\n      when : "A&B";'
    start = text.index("  cell (tuf_nand2_1) {")
    at = text.index(old, start)
    bad = tmp_path / TYP.name
    bad.write_text(text[:at] + old.replace("2.501", "2.701") + text[at + len(old):])
    v = datasheet.load_views(libs={"typ": bad, "slow": datasheet.LIBS["slow"]})
    pages = datasheet.render_all(v, gds)
    diff = differences(pages, COMMITTED)
    assert len(diff) == 1 and diff[0].startswith("tuf_nand2_1.md:"), diff
    assert "| `A&B` | 2.701 |" in diff[0] and "| `A&B` | 2.501 |" in diff[0], diff


def test_tiny_and_negative_leakage_not_printed_as_numbers():
    assert datasheet._pw(-9.758e-07) == datasheet._pw(0) == datasheet._pw(0.0099) == "< 0.01"
    assert datasheet._pw(0.01) == "0.01"
    # the slow Liberty's tiehi leakage is negative simulator noise: no negative number anywhere
    for p in COMMITTED.glob("*.md"):
        sect = p.read_text().partition("## Leakage per state")[2].partition("\n## ")[0]
        assert not re.search(r"\|\s*-\d", sect), p.name


def test_sensitive_pair_spacing_measured(build_dir, tmp_path):
    """A cell with a *.SEPARATE pair (the placer's test case) gets its measured drain
    spacing, the required one, the critical-charge section saying it was not swept, and - not being in
    the LEF or the Liberty - the lines saying what is missing."""
    out = tmp_path / "gds"
    from tufrad import draw
    from tufrad.generate import generate
    ly = draw.new_layout()
    generate("tuf_sens_pair", ly, SENS_CASE, {"kind": "logic", "class": "CORE"})
    out.mkdir()
    ly.write(str(out / "tuf_sens_pair.gds"))
    v = datasheet.load_views(library={"tuf_sens_pair": {"kind": "logic", "class": "CORE"}},
                             cdl_paths={"tuf_sens_pair": SENS_CASE})
    page = datasheet.render("tuf_sens_pair", v, out, pending={})
    m = re.search(r"^\| Y1:Y2 \| SEPARATE \| ([\d.]+) \| ([\d.]+) \| kept \|$", page, re.M)
    assert m and float(m.group(1)) >= float(m.group(2)) == v.sens_space / 1000, page
    assert "## Critical charge\n\nNot swept: `make seu` sweeps the storage cells only" in page
    assert "**Not characterized yet:**" in page and "no MACRO tuf_sens_pair" in page
    # without its GDS the page cannot be written: an error naming the file
    with pytest.raises(datasheet.DatasheetError, match=re.escape(str(tmp_path / "none" / "tuf_sens_pair.gds"))):
        datasheet.render("tuf_sens_pair", v, tmp_path / "none", pending={})


def test_uncharacterized_cell_says_what_is_missing(tmp_path, gds):
    """Liberty copies without tuf_c3_1 (every cell is characterized now): its page says so."""
    from tufrad.liberty import split_cells
    libs = {}
    for c, path in datasheet.LIBS.items():
        text = path.read_text()
        libs[c] = tmp_path / path.name
        libs[c].write_text(text.replace(split_cells(text)[1]["tuf_c3_1"], ""))
    v = datasheet.load_views(libs=libs)
    page = datasheet.render("tuf_c3_1", v, gds, pending={"tuf_c3_1": "a reason"})
    assert "**Not characterized yet:**" in page and "(a reason)" in page and "**Missing:**" in page
    lef = (ROOT / "lef" / "tufrad.lef").read_text()
    w = float(re.search(r"MACRO tuf_c3_1\n.*?SIZE ([\d.]+) BY", lef, re.S).group(1))
    assert "## Schematic" in page and f"{round(w / 0.48)} sites" in page


def test_storage_cell_pages_show_state_model_and_checks():
    ff = (COMMITTED / "tuf_dfhr_1.md").read_text()
    assert "flip-flop: IQ takes `D` on the rising edge of `CLK`" in ff
    assert "## Timing checks" in ff and "setup_rising" in ff and "CLK low" in ff
    assert "statetable on `A B C`" in (COMMITTED / "tuf_c3_1.md").read_text()


def _run(tmp_path, *args):
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "tufrad.datasheet", "--out", str(out), "--no-pictures",
                        "--gds", str(tmp_path / "gds"), *args],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    return r, out


def test_missing_liberty_one_line_error_nothing_written(tmp_path):
    missing = tmp_path / "gone" / TYP.name
    r, out = _run(tmp_path, "--lib-typ", str(missing))
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and str(missing) in lines[0] and lines[0].startswith("tufrad.datasheet: error:"), r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_truncated_liberty_leaves_existing_pages_untouched(tmp_path):
    out = tmp_path / "out"
    shutil.copytree(COMMITTED, out)
    before = {p.name: p.read_bytes() for p in out.iterdir()}
    cut = tmp_path / TYP.name
    text = TYP.read_text()
    cut.write_text(text[: len(text) // 2])
    r, _ = _run(tmp_path, "--lib-typ", str(cut))
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1 and str(cut) in r.stderr, r.stderr
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before


def test_generator_writes_committed_pages(tmp_path, gds):
    """The command line writes the same bytes as the committed pages (and nothing else)."""
    (tmp_path / "gds").symlink_to(gds)
    r, out = _run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert {p.name: p.read_bytes() for p in out.iterdir()} == {p.name: p.read_bytes() for p in COMMITTED.iterdir()}


def test_damaged_upset_table_caught(tmp_path, gds):
    """One critical charge changed in a copy of reports/upset.csv: only the latch's page
    differs from the committed one, in that pair's row."""
    lines = datasheet.UPSET.read_text().splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines)
             if l.startswith('tuf_dlhr_1,extracted,typ,') and ',hold,0,"<N3, QB>",pair,' in l)
    old = lines[i].rstrip("\n").split(",")[-2]
    assert re.fullmatch(r"\d+(\.\d+)?", old), lines[i]
    new = f"{float(old) * 2:g}"
    lines[i] = lines[i].replace(f",{old},done", f",{new},done")
    bad = tmp_path / "upset.csv"
    bad.write_text("".join(lines))
    diff = differences(datasheet.render_all(datasheet.load_views(upset=bad), gds), COMMITTED)
    assert len(diff) == 1 and diff[0].startswith("tuf_dlhr_1.md:"), diff
    assert f"| <N3, QB> | hold |" in diff[0] and f"| {new} |" in diff[0] and f"| {old} |" in diff[0], diff


def test_bad_upset_table_one_line_error_nothing_written(tmp_path):
    bad = tmp_path / "upset.csv"
    text = datasheet.UPSET.read_text().replace(",>200,done", ",lots,done", 1)
    bad.write_text(text)
    r, out = _run(tmp_path, "--upset", str(bad))
    lines = r.stderr.strip().splitlines()
    assert r.returncode != 0 and len(lines) == 1 and str(bad) in lines[0] and "critical charge" in lines[0], r.stderr
    assert not out.exists() or not any(out.iterdir())
