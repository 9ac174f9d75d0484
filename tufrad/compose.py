"""Composed cells: a cell too dense for one routing channel (the HLCRT latch) is placed
and routed as parts side by side in one row, then the nets the parts share are joined
on Metal4.

The spec names the parts (`parts = [[devices...], ...]`, left to right).  Each part is
an ordinary row cell: its ports are the cell's ports it touches plus every net it
shares with another part; the router gives each shared net a Via1..Metal3 pad stack on
its access point (route(stacked=...)), clear of every other net of the part.  Parts
abut exactly as two library cells do (same rails, NWell/pSD edge, site grid).  z3 then
picks, per shared net, the y of one Metal5 line joining its stacks, each reached by a
Via3, a vertical Metal4 riser and a Via4 (join_upper).
"""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import klayout.db as db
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
               rules: RuleTable) -> dict[str, list[tuple[str, tuple]]]:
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
    hi = tpl.height - lo
    levels = sorted({y for pts in points.values() for _, y in pts if lo <= y <= hi}
                    | set(range(ceil_grid(lo, 10), hi + 1, 10 * g5)))
    opts: dict[str, list[list[tuple[str, tuple]]]] = {}
    cost: dict[str, list[int]] = {}
    for net, pts in points.items():
        xs = [x for x, _ in pts]
        opts[net], cost[net] = [], []
        for y in levels:
            sh = []
            for x, py in pts:
                a, b = sorted((py, y))
                a, b = a - endc, b + endc
                if b - a < min_len:
                    a, b = (a + b - min_len) // 2 // g5 * g5, (a + b + min_len) // 2 // g5 * g5 + g5
                # the Via4 has its Metal5 endcap across the line (M5.c1 in y), so a
                # line cut short at the cell edge still encloses it
                sh += [("V3", (x - v, py - v, x + v, py + v)), ("M4", (x - half, a, x + half, b)),
                       ("V4", (x - v, y - v, x + v, y + v)),
                       ("M5", (x - v - r("M5.c"), y - v - r("M5.c1"), x + v + r("M5.c"), y + v + r("M5.c1")))]
            x0, x1 = max(min(xs) - endc, edge), min(max(xs) + endc, width - edge)
            sh.append(("M5", (x0, y - half, x1, y + half)))
            opts[net].append(sh)
            cost[net].append(sum(abs(py - y) for _, py in pts))
    ctx = z3.Context()
    opt = z3.Optimize(ctx=ctx)
    var = {(n, i): z3.Bool(f"{n}#{i}", ctx) for n in opts for i in range(len(opts[n]))}
    for n in opts:
        opt.add(z3.PbEq([(var[n, i], 1) for i in range(len(opts[n]))], 1))
    nets = sorted(opts)
    for ia, na in enumerate(nets):
        for nb in nets[ia + 1:]:
            for i, sa in enumerate(opts[na]):
                for j, sb in enumerate(opts[nb]):
                    if any(la == lb and _gap(a, b) < (vspace if la[0] == "V" else space)
                           for la, a in sa for lb, b in sb):
                        opt.add(z3.Not(z3.And(var[na, i], var[nb, j])))
    opt.minimize(z3.Sum([z3.If(var[n, i], cost[n][i], 0) for n in opts for i in range(len(opts[n]))]))
    if opt.check() != z3.sat:
        raise ComposeError("Metal4/Metal5 cannot join the shared nets of the parts: stack points "
                           + "; ".join(f"{n} {pts}" for n, pts in sorted(points.items())))
    m = opt.model()
    return {n: opts[n][next(i for i in range(len(opts[n])) if z3.is_true(m.eval(var[n, i], model_completion=True)))]
            for n in nets}


def _part(args):
    from .generate import place_and_route
    sub, tpl, rules, metal3, stacked, pins = args
    return place_and_route(sub, tpl, rules, metal3=metal3, stacked=stacked, pins=pins)


def compose(ly: db.Layout, cell: Cell, spec: dict, tpl: Template, rules: RuleTable) -> tuple[db.Cell, list[Part]]:
    """Draw `cell` from its parts into `ly`; returns the flat cell and the parts."""
    subs, shared = split(cell, spec["parts"])
    jobs = [(sub, tpl, rules, spec.get("metal3", False),
             frozenset(n for n in shared if n in sub.ports),
             frozenset(p for p in sub.ports if p in cell.ports)) for sub in subs]
    # the parts are independent until the join: one process each (the flip-flop's four
    # parts take ~200 s one after another, which would be the build's critical path)
    with ProcessPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as ex:
        done = list(ex.map(_part, jobs))
    parts, x = [], 0
    for sub, (pl, rt, tries) in zip(subs, done):
        parts.append(Part(sub, pl, rt, x, tries))
        x += pl.width_sites * tpl.site
    width = x
    points: dict[str, list[tuple[int, int]]] = {}
    for p in parts:
        for n, (px, py) in p.rt.stack.items():
            points.setdefault(n, []).append((px + p.x, py))
    try:
        joins = join_upper(points, width, tpl, rules)
    except ComposeError as e:
        raise ComposeError(f"{cell.path}: {e}") from None
    top = ly.create_cell(cell.name)
    for p in parts:
        c = draw.draw_logic(ly, p.cell, p.pl, p.rt, tpl, rules, pins=set(cell.ports))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(p.x, 0)))
    top.flatten(True)
    # one boundary for the whole cell
    bnd = ly.layer(*draw.layer("prBoundary", "boundary"))
    top.shapes(bnd).clear()
    top.shapes(bnd).insert(db.Box(0, 0, width, tpl.height))
    for n, shapes in joins.items():
        for lay, b in shapes:
            top.shapes(ly.layer(*draw.layer({"M4": "Metal4", "V3": "Via3", "M5": "Metal5", "V4": "Via4"}[lay], "drawing"))).insert(db.Box(*b))
    return top, parts
