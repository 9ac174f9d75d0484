"""Proof that no cell is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of
every cell against every cell of the kit's sg13g2_stdcell and sg13g2_io libraries,
each flattened and aligned at its lower-left corner, in all four orientations.
A cell equal to a kit cell on all three layers is reported."""
from __future__ import annotations

import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .layers import layer
from .rules import kit_root

KIT_GDS = ("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "libs.ref/sg13g2_io/gds/sg13g2_io.gds")
LAYERS = (("Activ", "drawing"), ("GatPoly", "drawing"), ("Metal1", "drawing"))
ORIENT = (db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180)


def _signature(cell: db.Cell) -> list[db.Region]:
    ly = cell.layout()
    regs = []
    for name, purpose in LAYERS:
        li = ly.find_layer(*layer(name, purpose))
        regs.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    return regs


def _normalised(regs: list[db.Region], orient) -> list[db.Region]:
    moved = [r.transformed(db.Trans(orient, 0, 0)) for r in regs]
    box = db.Box()
    for r in moved:
        box += r.bbox()
    if box.empty():
        return moved
    return [r.moved(-box.left, -box.bottom) for r in moved]


@lru_cache(maxsize=None)
def kit_cells() -> tuple[tuple[str, tuple], ...]:
    out = []
    for rel in KIT_GDS:
        ly = db.Layout()
        ly.read(str(kit_root() / rel))
        for c in ly.each_cell():
            regs = _normalised(_signature(c), db.Trans.R0)
            if not all(r.is_empty() for r in regs):
                out.append((c.name, tuple(regs)))
    return tuple(out)


def equal_kit_cells(gds: Path, name: str) -> list[str]:
    """Kit cells whose Activ, GatPoly and Metal1 all equal those of `name`."""
    ly = db.Layout()
    ly.read(str(gds))
    mine = _signature(ly.cell(name))
    hits = []
    for o in ORIENT:
        a = _normalised(mine, o)
        for kname, kregs in kit_cells():
            if all(x.bbox() == y.bbox() for x, y in zip(a, kregs)) and \
                    all((x ^ y).is_empty() for x, y in zip(a, kregs)):
                hits.append(kname)
    return sorted(set(hits))


if __name__ == "__main__":
    rc = 0
    for g in sys.argv[1:]:
        p = Path(g)
        hits = equal_kit_cells(p, p.stem)
        print(f"{p.stem}: {'EQUAL to ' + ', '.join(hits) if hits else 'differs from every kit cell'}")
        rc |= bool(hits)
    sys.exit(rc)
