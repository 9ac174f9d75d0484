"""Composed cells (tufrad/compose.py): the HLCRT latch tuf_dlhr_1 is placed and routed
as two parts joined on Metal4/Metal5.  The library build signs it off with every other
cell (tests/test_cells.py); here, the part split and the faults only it can have."""
from pathlib import Path

import pytest

from tests.cases import damage
from tufrad import arrays, checks
from tufrad.cdl import parse
from tufrad.compose import ComposeError, split
from tufrad.generate import CELLS, library

LATCH = "tuf_dlhr_1"


def test_latch_parts_share_the_expected_nets():
    cell = parse(CELLS / f"{LATCH}.cdl")
    parts, shared = split(cell, library()[LATCH]["parts"])
    assert shared == ["D", "GATE", "N1b", "N2", "N2b", "NCK"]
    assert [len(p.devices) for p in parts] == [16, 22]
    assert "N1" not in parts[0].ports and "Q" not in parts[0].ports   # N1 stays inside the DICE part
    assert ("N3", "Q") in parts[1].separate                            # <N3, Q> kept apart in its part


@pytest.mark.parametrize("groups, why", [
    ([["MNC", "MPC"], ["MNC"]], "in two parts"),
    ([["MNC", "MXX"]], "is not a transistor"),
    ([["MNC", "MPC"]], "in no part"),
])
def test_bad_parts_refused_naming_the_cdl(groups, why):
    cell = parse(CELLS / f"{LATCH}.cdl")
    with pytest.raises(ComposeError, match=why) as e:
        split(cell, groups)
    assert str(CELLS / f"{LATCH}.cdl") in str(e.value)


def _lvs(out: Path, gds: Path, tag: str):
    row = arrays.lvs_wrap(LATCH, gds, out / "gds" / "tuf_tap.gds", out / "damage" / f"{tag}.row.gds")
    return checks.run_kit_lvs(row, CELLS / f"{LATCH}.cdl", out / "damage" / tag, LATCH)


def test_latch_is_composed_and_signed_off(built_lib):
    out, _ = built_lib
    import json
    s = json.loads((out / "signoff.json").read_text())
    assert s["lvs"][LATCH][0], s["lvs"][LATCH]
    assert s["sensitive"][LATCH] == []
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(out / "gds" / f"{LATCH}.gds"))
    assert ly.top_cell().name == LATCH and ly.cells() == 1            # flat: no part cells left


def test_lvs_catches_latch_d_and_gate_swapped(built_lib):
    out, _ = built_lib
    (out / "damage").mkdir(exist_ok=True)
    g = damage.swap_labels(out / "gds" / f"{LATCH}.gds", LATCH, "D", "GATE", out / "damage" / "latch_swap.gds")
    r = _lvs(out, g, "latch_swap")
    assert not r.match, r


def test_lvs_catches_a_cut_join_between_the_parts(built_lib):
    out, _ = built_lib
    (out / "damage").mkdir(exist_ok=True)
    g = damage.cut_upper_join(out / "gds" / f"{LATCH}.gds", LATCH, out / "damage" / "latch_cut.gds")
    r = _lvs(out, g, "latch_cut")
    assert not r.match, r
