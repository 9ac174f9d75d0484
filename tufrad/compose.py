"""Composed cells: a cell too dense for one routing channel (the HLCRT latch) is placed
and routed as parts side by side, then the nets the parts share are joined on Metal4
and Metal5.

The spec names the parts (`parts = [[devices...], ...]`, left to right) and, for a
cell taller than one row (the flip-flop: one row of it would be wider than the gap
between two tap cells), the parts of each row (`rows = [[0, 1], [2, 3]]`, bottom row
first; odd rows flipped about their shared rail, a short row completed with fill).  Each part is
an ordinary row cell: its ports are the cell's ports it touches plus every net it
shares with another part; the router gives each shared net a Via1..Metal3 pad stack on
its access point (route(stacked=...)), clear of every other net of the part.  Parts
abut exactly as two library cells do (same rails, NWell/pSD edge, site grid).  z3 then
picks, per shared net, the y of one Metal5 line joining its stacks, each reached by a
Via3, a vertical Metal4 riser and a Via4 (join_upper).
"""
from __future__ import annotations

import itertools
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import klayout.db as db
import numpy as np
import z3

from . import draw
from .cdl import Cell
from .place import Placement
from .route import Routing, _gap
from .rules import RuleTable
from .template import Template, ceil_grid


class ComposeError(Exception):
    pass


@dataclass
class Part:
    cell: Cell
    pl: Placement
    rt: Routing
    x: int           # left edge in the composed cell, nm
    tries: int


def split(cell: Cell, groups: list[list[str]]) -> tuple[list[Cell], list[str]]:
    """The part cells of `cell` and the nets they share (signal nets only)."""
    devs = {d.name: d for d in cell.devices}
    seen: set[str] = set()
    for g in groups:
        for n in g:
            if n not in devs or devs[n].kind not in "np":
                raise ComposeError(f"{cell.path}: part device {n} is not a transistor of {cell.name}")
            if n in seen:
                raise ComposeError(f"{cell.path}: device {n} is in two parts")
            seen.add(n)
    rest = [d.name for d in cell.devices if d.kind in "np" and d.name not in seen]
    if rest:
        raise ComposeError(f"{cell.path}: devices {rest} are in no part")
    vdd, vss = cell.supplies
    nets = [{n for name in g for n in devs[name].nets.values()} for g in groups]
    shared = sorted({n for k, a in enumerate(nets) for b in nets[k + 1:] for n in a & b} - {vdd, vss})
    parts = []
    for k, (g, ns) in enumerate(zip(groups, nets)):
        ports = [p for p in cell.ports if p in ns or p in (vdd, vss)]
        ports += [n for n in shared if n in ns and n not in ports]
        dirs = {p: cell.directions.get(p, "INOUT") for p in ports}
        parts.append(Cell(f"{cell.name}__part{k}", ports, dirs, [devs[n] for n in g],
                          [p for p in cell.sensitive if set(p) & ns],
                          cell.path, [p for p in cell.separate if set(p) <= ns]))
    return parts, shared


def join_upper(points: dict[str, list[tuple[int, int]]], width: int, tpl: Template,
               rules: RuleTable, nrows: int = 1) -> dict[str, list[tuple[str, tuple]]]:
    """Per net, a Via3 on each stack point, a vertical Metal4 riser from it to a Via4,
    and one horizontal Metal5 line through the Via4s at a y z3 picks.  Risers and lines
    sit on different layers, so the nets' lines may cross each other's risers (on one
    layer the six shared nets of the latch cannot be joined)."""
    r, g5 = rules.nm, rules.grid_nm
    v = r("V2.a") // 2                                    # Via3, Via4 are Vn
    half = ceil_grid(max(r("M2.a"), r("V2.a") + 2 * r("M4.c")) / 2, g5)
    endc = v + max(r("M4.c1"), r("M5.c1"))
    space, vspace = r("M2.b"), r("V2.b")
    min_len = ceil_grid(rules["M2.d"].value * 1e6 / (2 * half), g5)   # Mn area
    edge = ceil_grid(space / 2, g5)
    lo = tpl.rail_width // 2 + half
    hi = nrows * tpl.height - lo    # Metal4/Metal5 pass over the inner rails of a multi-row cell
    # line levels every 50 nm (a quarter of a Metal5 pitch) in a cell of one or two rows; every
    # 100 nm in four rows, so the number of levels (and the SMT text, levels^2 per pair of
    # nets) stays that of a two-row cell
    step = 10 * g5 * max(1, nrows // 2)
    levels = sorted({y for pts in points.values() for _, y in pts if lo <= y <= hi}
                    | set(range(ceil_grid(lo, 10), hi + 1, step)))
    opts: dict[str, list[list[tuple[str, tuple]]]] = {}
    cost: dict[str, list[int]] = {}
    for net, pts in points.items():
        xs = [x for x, _ in pts]
        # two stacks of one net closer than a via pitch (one above the other in two rows)
        # share one Via4: their risers overlap there, and two vias would overlap (V4.a)
        vx: list[int] = []
        for x in xs:
            vx.append(next((u for u in vx if abs(u - x) < 2 * v + vspace), x))
        opts[net], cost[net] = [], []
        for y in levels:
            sh = []
            for (x, py), ux in zip(pts, vx):
                a, b = sorted((py, y))
                a, b = a - endc, b + endc
                if b - a < min_len:
                    a, b = (a + b - min_len) // 2 // g5 * g5, (a + b + min_len) // 2 // g5 * g5 + g5
                # the Via4 has its Metal5 endcap across the line (M5.c1 in y), so a
                # line cut short at the cell edge still encloses it
                sh += [("V3", (x - v, py - v, x + v, py + v)), ("M4", (x - half, a, x + half, b)),
                       ("V4", (ux - v, y - v, ux + v, y + v)),
                       ("M5", (ux - v - r("M5.c"), y - v - r("M5.c1"), ux + v + r("M5.c"), y + v + r("M5.c1")))]
            x0, x1 = max(min(xs) - endc, edge), min(max(xs) + endc, width - edge)
            if x1 - x0 < min_len:   # a line over stacks of nearly one x: Metal5 area (Mn.d)
                c = (x0 + x1) // 2
                x0 = max(edge, (c - min_len // 2) // g5 * g5)
                x1 = min(width - edge, x0 + ceil_grid(min_len, g5))
                x0 = max(edge, x1 - ceil_grid(min_len, g5))
            sh.append(("M5", (x0, y - half, x1, y + half)))
            opts[net].append(sh)
            cost[net].append(sum(abs(py - y) for _, py in pts))
    nets = sorted(opts)
    # every option of a net has the same shape slots (layer per slot), so the
    # conflicts of two nets are whole level x level matrices, computed with numpy;
    # the problem goes to z3 as SMT-LIB text (hundreds of thousands of clauses: building
    # them one by one through the Python API took minutes for the flip-flop)
    name = {n: f"n{k}" for k, n in enumerate(nets)}
    smt = [f"(declare-const {name[n]}_{i} Bool)" for n in nets for i in range(len(opts[n]))]
    for n in nets:
        smt.append(f"(assert ((_ pbeq 1 {' '.join('1' * len(opts[n]))}) "
                   + " ".join(f"{name[n]}_{i}" for i in range(len(opts[n]))) + "))")
    arr = {n: np.array([[b for _, b in sh] for sh in opts[n]], dtype=np.int64) for n in nets}
    lay = {n: [la for la, _ in opts[n][0]] for n in nets}
    for ia, na in enumerate(nets):
        for nb in nets[ia + 1:]:
            bad = np.zeros((len(opts[na]), len(opts[nb])), dtype=bool)
            for sa, la in enumerate(lay[na]):
                a = arr[na][:, sa, :][:, None, :]
                for sb, lb in enumerate(lay[nb]):
                    if la != lb:
                        continue
                    b = arr[nb][:, sb, :][None, :, :]
                    dx = np.maximum(0, np.maximum(a[..., 0], b[..., 0]) - np.minimum(a[..., 2], b[..., 2]))
                    dy = np.maximum(0, np.maximum(a[..., 1], b[..., 1]) - np.minimum(a[..., 3], b[..., 3]))
                    lim = vspace if la[0] == "V" else space
                    bad |= dx * dx + dy * dy < lim * lim
            smt += [f"(assert (or (not {name[na]}_{i}) (not {name[nb]}_{j})))" for i, j in zip(*np.nonzero(bad))]
    smt.append("(minimize (+ 0 " + " ".join(f"(ite {name[n]}_{i} {cost[n][i]} 0)"
                                             for n in nets for i in range(len(opts[n]))) + "))")
    ctx = z3.Context()
    opt = z3.Optimize(ctx=ctx)
    opt.from_string("\n".join(smt))
    if opt.check() != z3.sat:
        raise ComposeError("Metal4/Metal5 cannot join the shared nets of the parts: stack points "
                           + "; ".join(f"{n} {pts}" for n, pts in sorted(points.items())))
    m = opt.model()
    chosen = {d.name() for d in m.decls() if z3.is_true(m[d])}
    return {n: opts[n][next(i for i in range(len(opts[n])) if f"{name[n]}_{i}" in chosen)] for n in nets}


def _part(args):
    from .generate import place_and_route
    sub, tpl, rules, metal3, stacked, pins = args
    return place_and_route(sub, tpl, rules, metal3=metal3, stacked=stacked, pins=pins)


def row_layout(cell: Cell, spec: dict, nparts: int) -> list[list[int]]:
    """The part indices of each row, bottom row first (`rows = [[0, 1], [2, 3]]`; one
    row of all parts when the spec has none)."""
    rows = spec.get("rows") or [list(range(nparts))]
    flat = sorted(i for r in rows for i in r)
    if flat != list(range(nparts)):
        raise ComposeError(f"{cell.path}: rows {rows} must name each of the {nparts} parts exactly once")
    return rows


def _row_trans(k: int, x: int, h: int) -> db.Trans:
    """Row k of a multi-row cell: odd rows flipped about their shared rail, so rows
    alternate VSS-VDD-VSS like the rows of a block and the cell abuts both ways."""
    return db.Trans(db.Trans.M0, x, (k + 1) * h) if k % 2 else db.Trans(db.Trans.R0, x, k * h)


def _part(args):
    from .generate import place_and_route
    sub, tpl, rules, metal3, stacked, pins = args
    return place_and_route(sub, tpl, rules, metal3=metal3, stacked=stacked, pins=pins)


def compose(ly: db.Layout, cell: Cell, spec: dict, tpl: Template, rules: RuleTable) -> tuple[db.Cell, list[Part]]:
    """Draw `cell` from its parts into `ly`; returns the flat cell and the parts."""
    subs, shared = split(cell, spec["parts"])
    rows = row_layout(cell, spec, len(subs))
    jobs = [(sub, tpl, rules, spec.get("metal3", False),
             frozenset(n for n in shared if n in sub.ports),
             frozenset(p for p in sub.ports if p in cell.ports)) for sub in subs]
    # the parts are independent until the join: one process each (the flip-flop's four
    # parts take ~200 s one after another, which would be the build's critical path)
    with ProcessPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as ex:
        done = list(ex.map(_part, jobs))
    parts: list[Part | None] = [None] * len(subs)
    row_of, row_w = {}, []
    for k, r in enumerate(rows):
        x = 0
        for i in r:
            pl, rt, tries = done[i]
            parts[i] = Part(subs[i], pl, rt, x, tries)
            row_of[i] = k
            x += pl.width_sites * tpl.site
        row_w.append(x)
    width, h = max(row_w), tpl.height

    def trans(i: int, mirror: tuple[bool, ...]) -> db.Trans:
        p, k = parts[i], row_of[i]
        t = _row_trans(k, p.x, h)
        if mirror[k]:   # the part mirrored left-right in its slot (cells abut either way)
            t = t * db.Trans(db.Trans.M90, p.pl.width_sites * tpl.site, 0)
        return t

    # In a multi-row cell the nets that span rows rise on Metal4 from both rows; two such
    # nets whose stacks stand one above the other in both rows cannot be joined.  Mirroring
    # a row's parts moves their stacks: the first arrangement z3 can join is taken, rows
    # unmirrored first (a one-row cell has only that).
    # A spec may name the arrangement (`mirror = [true, false, ...]`, one per row): it is tried
    # first (the flip-flop's four rows: each arrangement z3 cannot join costs ~17 s to refute).
    errors = []
    order = list(itertools.product((False, True), repeat=len(rows))) if len(rows) > 1 else [(False,)]
    if "mirror" in spec:
        first = tuple(bool(m) for m in spec["mirror"])
        if len(first) != len(rows):
            raise ComposeError(f"{cell.path}: mirror {spec['mirror']} must name one flag per row ({len(rows)})")
        if first in order:
            order.remove(first)
        order.insert(0, first)
    for mirror in order:
        points: dict[str, list[tuple[int, int]]] = {}
        for i, p in enumerate(parts):
            t = trans(i, mirror)
            for n, (px, py) in p.rt.stack.items():
                q = t * db.Point(px, py)
                points.setdefault(n, []).append((q.x, q.y))
        try:
            joins = join_upper(points, width, tpl, rules, len(rows))
            break
        except ComposeError as e:
            errors.append(str(e))
    else:
        raise ComposeError(f"{cell.path}: {errors[0]}")
    top = ly.create_cell(cell.name)
    vdd, vss = cell.supplies
    for i, p in enumerate(parts):
        c = draw.draw_logic(ly, p.cell, p.pl, p.rt, tpl, rules, pins=set(cell.ports))
        top.insert(db.CellInstArray(c.cell_index(), trans(i, mirror)))
    for k, w in enumerate(row_w):
        if w < width:   # a shorter row is completed with fill (rails, wells, pSD continue)
            f = draw.draw_fill(ly, f"{cell.name}__fill{k}", (width - w) // tpl.site, tpl, rules, vdd, vss)
            top.insert(db.CellInstArray(f.cell_index(), _row_trans(k, w, h)))
    top.flatten(True)
    # one boundary for the whole cell
    bnd = ly.layer(*draw.layer("prBoundary", "boundary"))
    top.shapes(bnd).clear()
    top.shapes(bnd).insert(db.Box(0, 0, width, len(rows) * h))
    for n, shapes in joins.items():
        for lay, b in shapes:
            top.shapes(ly.layer(*draw.layer({"M4": "Metal4", "V3": "Via3", "M5": "Metal5", "V4": "Via4"}[lay], "drawing"))).insert(db.Box(*b))
    return top, [p for p in parts if p is not None]
