"""The first cells, rebuilt from source and signed off with the kit's own decks,
and damaged copies that each gate must catch."""
import json
import os
from pathlib import Path

import pytest

from tests.cases import damage
from tufrad import arrays, checks, lef, xor
from tufrad.generate import CELLS, library
from tufrad.rules import kit_root

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def lib(built_lib):
    out, rc = built_lib
    return out, rc, json.loads((out / "signoff.json").read_text())


def test_every_cell_built(lib):
    out, _, s = lib
    assert {r["cell"] for r in s["rows"]} == set(library())
    for n in library():
        assert (out / "gds" / f"{n}.gds").is_file()


def test_kit_drc_between_taps_and_abutment(lib):
    _, _, s = lib
    assert s["drc_between_taps"] == {}, s["drc_between_taps"]
    assert s["drc_abutment"] == {}, s["drc_abutment"]


def test_kit_lvs_every_cell_with_devices(lib):
    _, _, s = lib
    with_devices = [n for n, spec in library().items() if spec["kind"] in ("logic", "antenna")]
    assert sorted(s["lvs"]) == sorted(with_devices)
    bad = {n: v for n, v in s["lvs"].items() if not v[0]}
    assert not bad, bad


def test_physical_only_cells(lib):
    _, _, s = lib
    assert all(not v for v in s["physical"].values()), s["physical"]


def test_own_deck_on_abutment(lib):
    _, _, s = lib
    assert s["own"] == {}, s["own"]


def test_no_cell_equals_a_kit_cell(lib):
    _, rc, s = lib
    assert all(not v for v in s["xor"].values()), s["xor"]
    assert rc == 0


def test_committed_lef_equals_regenerated(lib):
    out, _, _ = lib
    assert (ROOT / "lef" / "tufrad.lef").read_text() == (out / "lef" / "tufrad.lef").read_text(), \
        "lef/tufrad.lef differs from the build: run `make`"


def test_placer_widths_proven(lib):
    _, _, s = lib
    for r in s["rows"]:
        assert r["placer"].startswith(("optimal", "fixed")), r


# ---- damaged copies -------------------------------------------------------

def _lvs(lib, gds, name, tag):
    out, _, _ = lib
    row = arrays.lvs_wrap(name, gds, out / "gds" / "tuf_tap.gds", out / "damage" / f"{tag}.row.gds")
    return checks.run_kit_lvs(row, CELLS / f"{name}.cdl", out / "damage" / tag, name, arrays.split_rails(gds, name))


def test_lvs_catches_removed_contact(lib):
    out, _, _ = lib
    (out / "damage").mkdir(exist_ok=True)
    g = damage.remove_only_contact(out / "gds" / "tuf_nand2_1.gds", "tuf_nand2_1", "A",
                                   out / "damage" / "nocont.gds")
    r = _lvs(lib, g, "tuf_nand2_1", "nocont")
    assert not r.match, r


def test_lvs_catches_swapped_nand2_inputs(lib):
    out, _, _ = lib
    (out / "damage").mkdir(exist_ok=True)
    g = damage.swap_labels(out / "gds" / "tuf_nand2_1.gds", "tuf_nand2_1", "A", "B",
                           out / "damage" / "swap.gds")
    r = _lvs(lib, g, "tuf_nand2_1", "swap")
    assert not r.match, r
    assert any("port" in p for p in r.problems), r.problems


def test_lvs_catches_cut_inner_node(lib):
    out, _, _ = lib
    (out / "damage").mkdir(exist_ok=True)
    g = damage.cut_inner_node(out / "gds" / "tuf_buf_2.gds", "tuf_buf_2", ["A", "X", "VDD", "VSS"],
                              out / "damage" / "cut.gds")
    r = _lvs(lib, g, "tuf_buf_2", "cut")
    assert not r.match, r


def test_drc_catches_spacing_cut(lib):
    out, _, _ = lib
    d = out / "damage" / "space"
    d.mkdir(parents=True, exist_ok=True)
    damage.cut_metal1_space(out / "gds" / "tuf_nand2_1.gds", "tuf_nand2_1", 150, d / "tuf_nand2_1.gds")
    (d / "tuf_tap.gds").write_bytes((out / "gds" / "tuf_tap.gds").read_bytes())
    g = arrays.between_taps(["tuf_nand2_1"], d, d / "row.gds")
    counts = checks.run_kit_drc(g, d / "drc")
    assert counts.get("M1.b", 0) > 0, dict(counts)


def test_xor_catches_a_kit_cell(build_dir):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit_root() / xor.KIT_GDS[0]))
    out = db.Layout()
    out.create_cell("tuf_fake").copy_tree(ly.cell("sg13g2_nor2_1"))
    p = build_dir / "tuf_fake.gds"
    out.write(str(p))
    assert xor.equal_kit_cells(p, "tuf_fake") == ["sg13g2_nor2_1"]


def test_physical_check_catches_damage(lib):
    out, _, _ = lib
    d = out / "damage"
    d.mkdir(exist_ok=True)
    g = damage.add_gate_to_fill(out / "gds" / "tuf_fill_4.gds", "tuf_fill_4", d / "fill.gds")
    assert checks.physical_only(g, "tuf_fill_4", "fill")
    g = damage.cut_tap_contacts(out / "gds" / "tuf_tap.gds", "tuf_tap", d / "tap.gds")
    probs = checks.physical_only(g, "tuf_tap", "tap")
    assert any("ntap" in p for p in probs), probs


def test_lef_pins_lie_on_drawn_pins(lib):
    out, _, _ = lib
    assert lef.check_against_gds((ROOT / "lef" / "tufrad.lef").read_text(), out / "gds") == []


def test_lef_gate_catches_moved_pin(lib):
    """A LEF copy with pin A of the inverter moved one site is caught, by the text
    comparison and by the check against the drawn pin shapes."""
    out, _, _ = lib
    import re
    text = (ROOT / "lef" / "tufrad.lef").read_text()
    m = re.search(r"MACRO tuf_inv_1\n.*?  PIN A\n.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = text[:m.start(1)] + f"{x0 + 0.48:g} {y0:g} {x1 + 0.48:g} {y1:g} ;" + text[m.end(4) + 2:]
    assert moved != (out / "lef" / "tufrad.lef").read_text()
    probs = lef.check_against_gds(moved, out / "gds")
    assert any("tuf_inv_1: pin A" in p for p in probs), probs


def test_lef_gate_catches_moved_upper_pin(lib):
    """The flip-flop's CLK pin has Metal5 (the join line of CLK, which both clock buffers
    share): a LEF copy with that rectangle moved off the cell is caught by the check against
    the drawn metal."""
    out, _, _ = lib
    import re
    text = (ROOT / "lef" / "tufrad.lef").read_text()
    m = re.search(r"MACRO tuf_dfhr_1\n.*?  PIN CLK\n.*?LAYER Metal5 ;\n\s+RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;",
                  text, re.S)
    assert m and "END CLK" not in text[m.start():m.start(1)], "tuf_dfhr_1 pin CLK has no Metal5 in the LEF"
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    # off the cell altogether: no drawn Metal5 there
    moved = text[:m.start(1)] + f"{x0 + 40:g} {y0:g} {x1 + 40:g} {y1:g} ;" + text[m.end(4) + 2:]
    probs = lef.check_against_gds(moved, out / "gds")
    assert any("tuf_dfhr_1: pin CLK Metal5" in p for p in probs), probs


def test_lef_upper_pins_are_not_obstructions():
    """A pin's upper metal is in its PORT and not in OBS (as OBS the router found no
    access to the flip-flop's CLK); the cells' cuts are in OBS."""
    import re
    text = (ROOT / "lef" / "tufrad.lef").read_text()
    mac = re.search(r"MACRO tuf_dfhr_1\n.*?END tuf_dfhr_1", text, re.S).group(0)
    clk = re.search(r"  PIN CLK\n(.*?)\n  END CLK", mac, re.S).group(1)
    assert "LAYER Metal5 ;" in clk and "LAYER Metal4 ;" in clk
    obs = mac[mac.index("  OBS"):]
    assert "LAYER Via4 ;" in obs
    assert "SITE TufradHvSite4 ;" in mac and re.search(r"SITE TufradHvSite4\n.*?SIZE 0.48 BY 20.16 ;", text, re.S)
    assert re.search(r"SITE TufradHvSite2\n.*?SIZE 0.48 BY 10.08 ;", text, re.S)   # the latch, the spare cell


# ---- goals the library may still miss (reports/unmet.md) ---------------------

FF_AREA_GOAL = 1.5   # issue 15: the flip-flop at most 1.5x the public 3.3 V dfrbp_1


def test_flip_flop_area_goal(lib):
    """The flip-flop's area against 1.5x the public 3.3 V dfrbp_1 (157.7 um^2): a miss is the
    row area:tuf_dfhr_1 of reports/unmet.md, and a met goal must not be listed; an area 1 % past
    the goal with no row fails, 1 % inside it with the row still listed fails."""
    from tufrad import unmet
    from tufrad.build import PUBLIC_33V
    _, _, s = lib
    row = next(r for r in s["rows"] if r["cell"] == "tuf_dfhr_1")
    goal, key = FF_AREA_GOAL * PUBLIC_33V["tuf_dfhr_1"], "area:tuf_dfhr_1"
    assert unmet.verdict(key, float(row["area_um2"]) > goal) == ""
    assert unmet.verdict(key, 1.01 * goal > goal, listed=set())
    assert unmet.verdict(key, 0.99 * goal > goal, listed={key})
