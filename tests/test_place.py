"""Placer and independent checker on a small case with a sensitive node pair."""
from pathlib import Path

import pytest

from tests.cases import damage
from tufrad import arrays, draw
from tufrad.cdl import parse
from tufrad.checks import run_own_deck
from tufrad.generate import generate
from tufrad.place import place
from tufrad.rules import table
from tufrad.template import load
from tufrad.verify import drain_spacings

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tuf_sens_pair.cdl"


@pytest.fixture(scope="module")
def sens_gds(build_dir):
    ly = draw.new_layout()
    res = generate("tuf_sens_pair", ly, CASE, {"kind": "logic", "class": "CORE"})
    out = build_dir / "sens"
    out.mkdir(exist_ok=True)
    ly.write(str(out / "tuf_sens_pair.gds"))
    return out / "tuf_sens_pair.gds", res


def test_width_proven_optimal():
    pl = place(parse(ROOT / "cells" / "tuf_nand2_1.cdl"), load(), table())
    assert pl.status == "OPTIMAL" and pl.width_sites == pl.bound_sites == 5


def test_placer_keeps_sensitive_pair_apart(sens_gds):
    gds, res = sens_gds
    tpl = load()
    d = drain_spacings(gds, "tuf_sens_pair", [("Y1", "Y2")])[("Y1", "Y2")]
    assert d is not None and d >= tpl.sens_space
    # without the pair the two inverters would share a diffusion: the rule costs width
    free = place(parse(CASE), tpl, table())
    assert free.width_sites == res.width_sites
    cell = parse(CASE)
    cell.separate = []
    assert place(cell, tpl, table()).width_sites < res.width_sites


def test_exclusion_gives_another_placement():
    cell, tpl, rules = parse(ROOT / "cells" / "tuf_nand2_1.cdl"), load(), table()
    a = place(cell, tpl, rules)
    b = place(cell, tpl, rules, [a.key])
    assert a.key != b.key


def test_checker_and_own_deck_catch_drains_moved_closer(sens_gds, build_dir):
    gds, _ = sens_gds
    tpl = load()
    d0 = drain_spacings(gds, "tuf_sens_pair", [("Y1", "Y2")])[("Y1", "Y2")]
    bad = damage.shift_right_half(gds, "tuf_sens_pair", d0 - tpl.sens_space + 480,
                                  build_dir / "sens" / "moved.gds")
    d1 = drain_spacings(bad, "tuf_sens_pair", [("Y1", "Y2")])[("Y1", "Y2")]
    assert d1 < tpl.sens_space
    good_row = arrays.lvs_wrap("tuf_sens_pair", gds, _tap(build_dir), build_dir / "sens" / "row.gds")
    bad_row = arrays.lvs_wrap("tuf_sens_pair", bad, _tap(build_dir), build_dir / "sens" / "row_bad.gds")
    ok = run_own_deck(good_row, build_dir / "sens" / "own", [("Y1", "Y2")])
    assert sum(ok.values()) == 0, dict(ok)
    hit = run_own_deck(bad_row, build_dir / "sens" / "own", [("Y1", "Y2")])
    assert hit.get("SENS.a Y1:Y2", 0) > 0, dict(hit)


def _tap(build_dir):
    from tufrad.generate import write_cell
    return build_dir / "sens" / "tuf_tap.gds" if (build_dir / "sens" / "tuf_tap.gds").exists() \
        else (write_cell("tuf_tap", build_dir / "sens"), build_dir / "sens" / "tuf_tap.gds")[1]
