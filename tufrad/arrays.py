"""Test layouts built from the generated cells, for the kit's DRC and LVS:

* `between_taps`: every cell alone in a row between two tap cells (the tap policy:
  rows begin and end with a tap cell), rows stacked far apart in one GDS, so one
  deep-mode DRC run covers every cell;
* `abutment`: rows in which every cell stands beside every other cell, every other
  instance mirrored left-right, every other row flipped upside down about its rail,
  with tap cells at no more than the template's tap pitch;
* `lvs_wrap`: one cell between two taps, flattened into a top cell of the cell's
  own name, for the kit's LVS (the tap ties the substrate and NWell to the rails,
  as it does in a block).

Left-right flips are x -> -x then a shift (Trans.M90), never KLayout's plain mirror
flag, which turns a cell upside down.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from .template import load

TAP = "tuf_tap"


def _read(ly: db.Layout, gds_dir: Path, name: str) -> db.Cell:
    c = ly.cell(name)
    if c is not None:
        return c
    src = db.Layout()
    src.read(str(gds_dir / f"{name}.gds"))
    tgt = ly.create_cell(name)
    tgt.copy_tree(src.cell(name))
    return tgt


def _width(c: db.Cell) -> int:
    bnd = c.layout().layer(189, 4)
    return c.bbox_per_layer(bnd).width()


def _place(top: db.Cell, c: db.Cell, x: int, y: int, mirror_x: bool, flip_y: bool, h: int):
    w = _width(c)
    if mirror_x and flip_y:
        t = db.Trans(db.Trans.R180, x + w, y + h)
    elif mirror_x:
        t = db.Trans(db.Trans.M90, x + w, y)
    elif flip_y:
        t = db.Trans(db.Trans.M0, x, y + h)
    else:
        t = db.Trans(db.Trans.R0, x, y)
    top.insert(db.CellInstArray(c.cell_index(), t))


def between_taps(names: list[str], gds_dir: Path, out: Path, gap_rows: int = 2) -> Path:
    tpl = load()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TUF_BETWEEN_TAPS")
    tap = _read(ly, gds_dir, TAP)
    for k, n in enumerate(names):
        c = _read(ly, gds_dir, n)
        y = k * gap_rows * tpl.height
        x = 0
        for cc in (tap, c, tap):
            _place(top, cc, x, y, False, False, tpl.height)
            x += _width(cc)
    ly.write(str(out))
    return out


def abutment(names: list[str], gds_dir: Path, out: Path) -> Path:
    """Row i is cell i beside every cell j: i j i j' ... ; odd instances mirrored in X,
    odd rows flipped in Y; a tap wherever the run since the last tap would pass
    the template's tap pitch."""
    tpl = load()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TUF_ABUTMENT")
    tap = _read(ly, gds_dir, TAP)
    cells = {n: _read(ly, gds_dir, n) for n in names}
    limit = tpl.tap_max_pitch - _width(tap)
    for i, a in enumerate(names):
        flip = i % 2 == 1
        y = i * tpl.height
        seq = []
        for j, b in enumerate(names):
            seq += [a, b]
        x, run, k = 0, 0, 0
        _place(top, tap, x, y, False, flip, tpl.height)
        x += _width(tap)
        for n in seq:
            c = cells[n]
            w = _width(c)
            if run + w > limit:
                _place(top, tap, x, y, False, flip, tpl.height)
                x += _width(tap)
                run = 0
            _place(top, c, x, y, k % 2 == 1, flip, tpl.height)
            x += w
            run += w
            k += 1
        _place(top, tap, x, y, False, flip, tpl.height)
    ly.write(str(out))
    return out


def lvs_wrap(name: str, gds: Path, tap_gds: Path, out: Path) -> Path:
    tpl = load()
    ly = db.Layout()
    ly.dbu = 0.001
    src = db.Layout()
    src.read(str(gds))
    top = ly.create_cell(name + "__wrap")
    cell = ly.create_cell(name + "__core")
    cell.copy_tree(src.cell(name))
    tsrc = db.Layout()
    tsrc.read(str(tap_gds))
    tap = ly.create_cell(TAP)
    tap.copy_tree(tsrc.cell(TAP))
    x = 0
    for cc in (tap, cell, tap):
        _place(top, cc, x, 0, False, False, tpl.height)
        x += _width(cc)
    top.flatten(True)
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell(c.cell_index())
    top.name = name
    ly.write(str(out))
    return out


def main(argv: list[str]) -> int:
    from .generate import library
    gds_dir = Path(argv[1])
    names = [n for n in library()]
    between_taps(names, gds_dir, gds_dir.parent / "between_taps.gds")
    abutment(names, gds_dir, gds_dir.parent / "abutment.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
