"""Test layouts built from the generated cells, for the kit's DRC and LVS:

* `between_taps`: every cell alone in a row between two tap cells (the tap policy:
  rows begin and end with a tap cell), rows stacked far apart in one GDS, so one
  deep-mode DRC run covers every cell;
* `abutment`: rows in which every cell stands beside every other cell, every other
  instance mirrored left-right, every other row flipped upside down about its rail,
  with tap cells at most the template's tap gap apart;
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


def _nrows(c: db.Cell, tpl) -> int:
    bnd = c.layout().layer(189, 4)
    return max(1, c.bbox_per_layer(bnd).height() // tpl.height)


def _column(top: db.Cell, c: db.Cell, x: int, y: int, nrows: int, mirror_x: bool, tpl):
    """A one-row cell in each of `nrows` rows from y up, odd rows flipped (a tap column
    beside a multi-row cell, or a one-row neighbour stacked to fill its band)."""
    for k in range(nrows):
        _place(top, c, x, y + k * tpl.height, mirror_x, k % 2 == 1, tpl.height)


def between_taps(names: list[str], gds_dir: Path, out: Path, gap_rows: int = 1) -> Path:
    tpl = load()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TUF_BETWEEN_TAPS")
    tap = _read(ly, gds_dir, TAP)
    y = 0
    for n in names:
        c = _read(ly, gds_dir, n)
        nr = _nrows(c, tpl)
        x = 0
        _column(top, tap, x, y, nr, False, tpl)
        x += _width(tap)
        _place(top, c, x, y, False, False, nr * tpl.height)
        x += _width(c)
        _column(top, tap, x, y, nr, False, tpl)
        y += (nr + gap_rows) * tpl.height
    ly.write(str(out))
    return out


def abutment(names: list[str], gds_dir: Path, out: Path) -> Path:
    """Row i is cell i beside every cell j: i j i j' ... ; odd instances mirrored in X,
    odd rows flipped in Y; a tap wherever the run since the last tap would pass
    the template's tap gap.  A multi-row cell gets a band of its rows (starting on an
    unflipped row, as in a block) in which each one-row neighbour stands in every row."""
    tpl = load()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TUF_ABUTMENT")
    tap = _read(ly, gds_dir, TAP)
    cells = {n: _read(ly, gds_dir, n) for n in names}
    nrows = {n: _nrows(c, tpl) for n, c in cells.items()}
    limit = tpl.tap_max_gap
    row = 0
    for a in names:
        band = nrows[a]
        if band > 1 and row % 2:
            row += 1          # a multi-row cell starts on an unflipped row
        y = row * tpl.height
        seq = []
        for b in names:
            if band == 1 and nrows[b] > 1:
                continue      # shown in b's band
            if band > 1 and nrows[b] not in (1, band):
                continue
            seq += [a, b]
        x, run, k = 0, 0, 0

        def put(n, x, mirror):
            if nrows[n] == band:
                _place(top, cells[n], x, y, mirror, band == 1 and row % 2 == 1, band * tpl.height)
            else:
                _column(top, cells[n], x, y, band, mirror, tpl)

        def taps(x):
            if band > 1:
                _column(top, tap, x, y, band, False, tpl)
            else:
                _place(top, tap, x, y, False, row % 2 == 1, tpl.height)

        taps(x)
        x += _width(tap)
        for n in seq:
            w = _width(cells[n])
            if run + w > limit:
                taps(x)
                x += _width(tap)
                run = 0
            put(n, x, k % 2 == 1)
            x += w
            run += w
            k += 1
        taps(x)
        row += band
    ly.write(str(out))
    return out


def split_rails(gds: Path, name: str, power: str = "VDD") -> tuple[str, ...]:
    """The supply nets a cell leaves on rails its own layout does not join, for the cell's LVS
    (checks.run_kit_lvs `implicit`): the power net of a cell of three rows or more.  Its rows
    alternate about their rails (VSS, VDD, VSS, VDD, VSS for four), so each VDD rail has an NWell
    of its own (the substrate joins the VSS rails); in a block the power grid's stripes over the
    tap columns join them, and the block's LVS checks that without this."""
    ly = db.Layout()
    ly.read(str(gds))
    return (power,) if _nrows(ly.cell(name), load()) >= 3 else ()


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
    nr = _nrows(cell, tpl)
    x = 0
    _column(top, tap, x, 0, nr, False, tpl)
    x += _width(tap)
    _place(top, cell, x, 0, False, False, nr * tpl.height)
    x += _width(cell)
    _column(top, tap, x, 0, nr, False, tpl)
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
