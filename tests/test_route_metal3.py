"""The router's Metal3 routes (for cells whose spec allows Metal3) and its notch test.
No library cell needs Metal3 yet, so the test makes Metal3 the cheapest layer, routes
tuf_c3_1 on it and signs the result off with the kit's decks."""
from pathlib import Path


from tufrad import arrays, checks, draw, route
from tufrad.generate import CELLS, generate, library


def test_notch_between_two_boxes_is_bridged_only_by_a_covering_third():
    a, b = ("M1", (0, 0, 200, 100)), ("M1", (0, 150, 200, 250))
    assert not route._bridged(a, b, [a, b])
    assert route._bridged(a, b, [a, b, ("M1", (0, 50, 200, 200))])
    assert not route._bridged(a, b, [a, b, ("M1", (50, 50, 200, 200))])      # slit left at x < 50
    assert not route._bridged(a, b, [a, b, ("M2", (0, 50, 200, 200))])       # other layer


def test_metal3_routes_pass_kit_drc_and_lvs(built_lib, monkeypatch):
    out, _ = built_lib
    d = out / "metal3"
    d.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(route, "BASE_COST", {"m1": 90, "m2": 90, "dual": 90, "m3": 0, "dual3": 10})
    ly = draw.new_layout()
    generate("tuf_c3_1", ly, spec=dict(library()["tuf_c3_1"], metal3=True))
    ly.write(str(d / "tuf_c3_1.gds"))
    m3 = ly.layer(*draw.layer("Metal3", "drawing"))
    assert not ly.top_cell().bbox_per_layer(m3).empty(), "no Metal3 drawn"
    (d / "tuf_tap.gds").write_bytes((out / "gds" / "tuf_tap.gds").read_bytes())
    row = arrays.between_taps(["tuf_c3_1"], d, d / "row.gds")
    assert sum(checks.run_kit_drc(row, d / "drc").values()) == 0
    wrap = arrays.lvs_wrap("tuf_c3_1", d / "tuf_c3_1.gds", d / "tuf_tap.gds", d / "wrap.gds")
    r = checks.run_kit_lvs(wrap, CELLS / "tuf_c3_1.cdl", d / "lvs", "tuf_c3_1")
    assert r.match, r


def test_dice_half_of_the_latch_routes_and_signs_off(built_lib):
    """The DICE half of tuf_dlhr_1 (tests/cases/tuf_dice_half.cdl): its clock nets have
    gate pads in both rows and nothing else to cross the channel with, so it routes only
    with Metal3 lines joined by vertical Metal2 jumpers.  Kit DRC between taps, kit LVS."""
    out, _ = built_lib
    d = out / "dice_half"
    d.mkdir(parents=True, exist_ok=True)
    cdl = Path(__file__).parent / "cases" / "tuf_dice_half.cdl"
    ly = draw.new_layout()
    generate("tuf_dice_half", ly, cdl_path=cdl, spec={"kind": "logic", "metal3": True})
    ly.write(str(d / "tuf_dice_half.gds"))
    (d / "tuf_tap.gds").write_bytes((out / "gds" / "tuf_tap.gds").read_bytes())
    row = arrays.between_taps(["tuf_dice_half"], d, d / "row.gds")
    assert sum(checks.run_kit_drc(row, d / "drc").values()) == 0
    wrap = arrays.lvs_wrap("tuf_dice_half", d / "tuf_dice_half.gds", d / "tuf_tap.gds", d / "wrap.gds")
    r = checks.run_kit_lvs(wrap, cdl, d / "lvs", "tuf_dice_half")
    assert r.match, r
