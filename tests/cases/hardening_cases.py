"""Small GDS cases for the project's own hardening deck, written at test time.

Each case is a few rectangles in the kit's layers: transistors (Activ crossed by
GatPoly), tap rings, and TufradSens texts naming sensitive drains.  `clean` must
pass; every other case plants exactly one fault the deck must flag.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tufrad.layers import TUFRAD_SENS, layer

UM = 1000


def _ring(cell, lay, x, y, w, h, width, gap=False, psd=None):
    r = db.Region(db.Box(x, y, x + w, y + h)) - db.Region(db.Box(x + width, y + width, x + w - width, y + h - width))
    if gap:  # cut the ring open on its right side
        r -= db.Region(db.Box(x + w - width, y + h // 2 - 200, x + w, y + h // 2 + 200))
    for p in r.each():
        cell.shapes(lay["Activ"]).insert(p)
        if psd:
            cell.shapes(lay["pSD"]).insert(p.sized(30))


def _fet(cell, lay, x, y, label=None, pmos=False):
    """A 1.2 um long, 0.6 um wide device; its right S/D is the labelled drain."""
    cell.shapes(lay["Activ"]).insert(db.Box(x, y, x + 1200, y + 600))
    cell.shapes(lay["GatPoly"]).insert(db.Box(x + 375, y - 180, x + 825, y + 780))
    if pmos:
        cell.shapes(lay["pSD"]).insert(db.Box(x - 300, y - 300, x + 1500, y + 900))
    if label:
        cell.shapes(lay["Sens"]).insert(db.Text(label, db.Trans(x + 1000, y + 300)))


def build(case: str, out: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("HCASE")
    lay = {n: ly.layer(*layer(n)) for n in ("Activ", "GatPoly", "NWell", "pSD")}
    lay["Sens"] = ly.layer(*TUFRAD_SENS)
    ring_w = 200 if case == "thin_ring" else 300
    # p-substrate half: ptap ring, two nmos with sensitive drains
    _ring(top, lay, 0, 0, 2 * UM, 2 * UM, ring_w, gap=(case == "broken_ring"), psd=True)
    n2_x = 4 * UM if case == "close" else 7 * UM
    _fet(top, lay, 3 * UM, 700, "N1")
    _fet(top, lay, n2_x, 700, "N2")
    if case == "far_tap":
        _fet(top, lay, 16 * UM, 700)
    # NWell half: ntap ring and a pmos
    top.shapes(lay["NWell"]).insert(db.Box(-1 * UM, 4 * UM, 12 * UM, 8 * UM))
    _ring(top, lay, 0, 5 * UM, 2 * UM, 2 * UM, 300)
    _fet(top, lay, 3 * UM, 6 * UM, pmos=True)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"hardening_{case}.gds"
    ly.write(str(path))
    return path


CASES = {
    # case: (pairs given to the deck, rule that must fire or None)
    "clean": ([("N1", "N2")], None),
    "close": ([("N1", "N2")], "SENS.a N1:N2"),
    "missing_label": ([("N1", "N3")], "SENS.b"),
    "thin_ring": ([("N1", "N2")], "RING.a"),
    "broken_ring": ([("N1", "N2")], "RING.b"),
    "far_tap": ([("N1", "N2")], "TAP.a"),
}
