"""Placer: orders gate columns and diffusion shares in one n-row and one p-row with
OR-Tools CP-SAT, minimising the cell width in sites.

The row model (docs/engine.md):
* every MOS is cut into fingers no wider than its diffusion band (folding);
* an n-finger and a p-finger with the same gate net share a gate column (one poly);
  the others get a column of their own (the poly stops in the channel);
* gates sit on site centres; two neighbouring columns are 2 sites apart when each
  row can share the diffusion between them (same net, or a row empty on one side),
  else 3 sites (a diffusion break);
* a cell is 3 sites wide for its first column and 2 or 3 more for each further one.

CP-SAT chooses the column order (a Hamiltonian path, AddCircuit) and the source/drain
orientation of every finger.  Node pairs whose drains must stay apart (`*.SENSITIVE`
in the CDL) are kept at least `sens_space` apart in the model; tufrad.verify then
re-measures them on the drawn GDS.  `exclude` holds earlier solutions the router
could not route: each is cut off and the solver asked again.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .cdl import Cell, Device
from .rules import RuleTable
from .template import Template


class PlaceError(Exception):
    pass


@dataclass
class Finger:
    dev: Device
    index: int
    w: int
    row: str            # "n" or "p"

    @property
    def gate(self) -> str:
        return self.dev.nets["g"]

    def ends(self, flip: bool) -> tuple[str, str]:
        """(left net, right net) of the finger's diffusion."""
        s, d = self.dev.nets["s"], self.dev.nets["d"]
        return (d, s) if flip else (s, d)


@dataclass
class Column:
    n: Finger | None
    p: Finger | None

    @property
    def split(self) -> bool:
        return bool(self.n and self.p and self.n.gate != self.p.gate)

    def finger(self, row: str) -> Finger | None:
        return self.n if row == "n" else self.p


@dataclass
class Placement:
    columns: list[Column]            # left to right
    flips: list[dict[str, bool]]     # per column, per row
    sites: list[int]                 # gate site index of each column
    width_sites: int
    status: str                      # "OPTIMAL" or "FEASIBLE"
    bound_sites: int
    seconds: float
    key: tuple = field(default=())   # identifies the solution (for exclusion)

    def ends(self, i: int, row: str) -> tuple[str, str] | None:
        f = self.columns[i].finger(row)
        return f.ends(self.flips[i][row]) if f else None


def reach(cell: Cell, rules: RuleTable) -> tuple[int, int]:
    """(gate centre to edge contact centre, gate centre to diffusion end) in nm."""
    from .template import ceil_grid
    lmax = max(d.l for d in cell.devices if d.kind in "np")
    off = ceil_grid(lmax / 2 + rules.nm("Cnt.f") + rules.nm("Cnt.a") / 2, rules.grid_nm)
    return off, off + rules.nm("Cnt.a") // 2 + rules.nm("Cnt.c")


def fingers(cell: Cell, tpl: Template) -> list[Finger]:
    out = []
    for d in cell.devices:
        if d.kind not in ("n", "p"):
            continue
        band = (tpl.n_top - tpl.n_bottom) if d.kind == "n" else (tpl.p_top - tpl.p_bottom)
        nf = max(d.ng, math.ceil(d.w / band))
        while d.w % nf or (d.w // nf) % 5:
            nf += 1
            if nf > 64:
                raise PlaceError(f"{cell.path}:{d.line}: {d.name}: w={d.w} nm cannot be split into on-grid fingers")
        out += [Finger(d, i, d.w // nf, d.kind) for i in range(nf)]
    return out


def stack_nodes(fs: list[Finger], ports=(), supplies=()) -> set[str]:
    """Nets that only join two single-finger devices' diffusion in one row: the inner
    nodes of series stacks."""
    use: dict[str, list[Finger]] = {}
    gates = {f.gate for f in fs}
    for f in fs:
        for n in {f.dev.nets["s"], f.dev.nets["d"]}:
            use.setdefault(n, []).append(f)
    bodies = {f.dev.nets["b"] for f in fs}
    return {n for n, us in use.items() if len(us) == 2 and n not in gates and n not in bodies
            and n not in ports and n not in supplies and us[0].row == us[1].row
            and all(u.dev.ng == 1 and u.w == u.dev.w for u in us)}


def stack_chains(fs: list[Finger]) -> list[list[Finger]]:
    """Series stacks of one row, each ordered from its supply (body) end."""
    inner = stack_nodes(fs)
    link: dict[int, list[Finger]] = {}
    for f in fs:
        for n in {f.dev.nets["s"], f.dev.nets["d"]} & inner:
            other = next(g for g in fs if g is not f and n in (g.dev.nets["s"], g.dev.nets["d"]))
            link.setdefault(id(f), []).append(other)
    chains, seen = [], set()
    for f in fs:
        if id(f) in seen or id(f) not in link or f.dev.nets["b"] not in (f.dev.nets["s"], f.dev.nets["d"]):
            continue
        chain, cur, prev = [f], f, None
        seen.add(id(f))
        while True:
            nxt = [g for g in link.get(id(cur), []) if g is not prev and id(g) not in seen]
            if not nxt:
                break
            prev, cur = cur, nxt[0]
            seen.add(id(cur))
            chain.append(cur)
        if len(chain) > 1:
            chains.append(chain)
    return chains


def columns(fs: list[Finger]) -> list[Column]:
    """Pair n- and p-fingers that share a gate net (one poly across the channel).
    A transmission gate (an n/p pair on the same two diffusion nets) or a cross-coupled
    n/p pair (each gate on the other's diffusion, as in a tie) shares a split-gate column (the n poly stops at the lower channel track, the p poly at
    the upper); what remains stands alone."""
    ns = [f for f in fs if f.row == "n"]
    ps = [f for f in fs if f.row == "p"]
    sd = lambda g: {g.dev.nets["s"], g.dev.nets["d"]}
    # channel-connected components: transistors joined through non-supply diffusion
    supplies = {n for f in fs for n in (f.dev.nets["b"],)}
    parent: dict[str, str] = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a
    for f in fs:
        a, b = (n for n in (f.dev.nets["s"], f.dev.nets["d"]))
        ends = [n for n in (a, b) if n not in supplies]
        for n in ends[1:]:
            parent[find(n)] = find(ends[0])
    ccc = lambda f: {find(n) for n in sd(f) if n not in supplies}

    def score(n: Finger, p: Finger) -> int:
        if n.gate == p.gate and sd(n) & sd(p) - supplies:
            return 6                                    # one inverter
        if sd(n) == sd(p):
            return 5                                    # a transmission gate
        if sd(n) & sd(p) - supplies:
            return 4                                    # two halves of one stack's output
        if n.gate == p.gate:
            return 3                                    # one gate net, one poly
        if ccc(n) & ccc(p):
            return 2                                    # same channel-connected gate
        if n.gate in sd(p) and p.gate in sd(n):
            return 1                                    # cross-coupled (tie) pair
        return 0

    cols, lone_n = [], []
    used_n, used_p = set(), set()
    # Series stacks first: an n-chain and a p-chain of equal length that end on one
    # output net are paired finger by finger from their supply ends, so both stacks
    # run side by side without a routed internal node.
    chains = {r: stack_chains([f for f in fs if f.row == r]) for r in "np"}
    taken: set[int] = set()
    for cn in chains["n"]:
        best, best_score = None, -1
        for k, cp in enumerate(chains["p"]):
            if len(cn) != len(cp) or k in taken:
                continue
            out_n = sd(cn[-1]) - sd(cn[-2])
            out_p = sd(cp[-1]) - sd(cp[-2])
            if out_n and out_n == out_p:
                sc = sum(score(a, b) for a, b in zip(cn, cp))
                if sc > best_score:
                    best, best_score = k, sc
        if best is not None:
            taken.add(best)
            for a, b in zip(cn, chains["p"][best]):
                used_n.add(ns.index(a))
                used_p.add(ps.index(b))
                cols.append(Column(a, b))
    pairs = sorted(((score(n, p), -i, -j) for i, n in enumerate(ns) for j, p in enumerate(ps)), reverse=True)
    for sc, mi, mj in pairs:
        i, j = -mi, -mj
        if sc == 0 or i in used_n or j in used_p:
            continue
        used_n.add(i)
        used_p.add(j)
        cols.append(Column(ns[i], ps[j]))
    lone_n = [f for i, f in enumerate(ns) if i not in used_n]
    ps = [f for j, f in enumerate(ps) if j not in used_p]
    cols += [Column(f, None) for f in lone_n] + [Column(None, p) for p in ps]
    return cols


def place(cell: Cell, tpl: Template, rules: RuleTable, exclude: list[tuple] = (),
          time_limit: float = 20.0, span_time: float = 5.0) -> Placement:
    fingers_all = fingers(cell, tpl)
    cols = columns(fingers_all)
    if not cols:
        raise PlaceError(f"{cell.path}: {cell.name} has no transistors to place")
    C = len(cols)
    m = cp_model.CpModel()
    flip = [{r: m.NewBoolVar(f"f{i}{r}") for r in "np"} for i in range(C)]
    # node 0 is the row's left end; arc 0->i: column i first, i->0: column i last
    arcs, lit = [], {}
    for i in range(C + 1):
        for j in range(C + 1):
            if i != j:
                v = m.NewBoolVar(f"a{i}_{j}")
                lit[i, j] = v
                arcs.append((i, j, v))
    if C == 1:
        m.Add(lit[0, 1] == 1)
        m.Add(lit[1, 0] == 1)
    else:
        m.AddCircuit(arcs)
    # symmetry: a finger with source == drain has one orientation; identical columns
    # keep their given order (otherwise every permutation is a "new" placement)
    sig = []
    for i, c in enumerate(cols):
        for r in "np":
            f = c.finger(r)
            if not f or f.ends(False)[0] == f.ends(False)[1]:
                m.Add(flip[i][r] == 0)
        sig.append(tuple((f.dev.nets["g"], tuple(sorted((f.dev.nets["s"], f.dev.nets["d"]))), f.w, f.dev.l)
                         if f else None for f in (c.n, c.p)))
    # gap[i, j]: extra sites between columns i and j beyond the 2 of a shared
    # diffusion; at least 1 (a diffusion break) where the rows cannot share
    site = tpl.site
    _, rch = reach(cell, rules)
    sens_sites = math.ceil((tpl.sens_space + 2 * rch) / site) if cell.separate else 0
    maxgap = max(1, sens_sites)
    brk, isbrk = {}, {}
    for i in range(C):
        for j in range(C):
            if i == j:
                continue
            g = m.NewIntVar(0, maxgap, f"g{i}_{j}")
            b = m.NewBoolVar(f"b{i}_{j}")
            brk[i, j], isbrk[i, j] = g, b
            m.Add(g >= 1).OnlyEnforceIf(b)
            m.AddImplication(b, lit[i + 1, j + 1])
            m.Add(g == 0).OnlyEnforceIf(lit[i + 1, j + 1].Not())
            for r in "np":
                fi, fj = cols[i].finger(r), cols[j].finger(r)
                if not fi or not fj:
                    continue
                for a in (False, True):
                    for c in (False, True):
                        if fi.ends(a)[1] != fj.ends(c)[0]:
                            # arc i->j with these orientations forces a diffusion break
                            m.AddBoolOr([lit[i + 1, j + 1].Not(),
                                         flip[i][r] if not a else flip[i][r].Not(),
                                         flip[j][r] if not c else flip[j][r].Not(), isbrk[i, j]])
    # x: gate site index of each column
    maxx = 1 + (2 + maxgap) * C
    x = [m.NewIntVar(1, maxx, f"x{i}") for i in range(C)]
    for i in range(C):
        m.Add(x[i] == 1).OnlyEnforceIf(lit[0, i + 1])
        for j in range(C):
            if i != j:
                m.Add(x[j] == x[i] + 2 + brk[i, j]).OnlyEnforceIf(lit[i + 1, j + 1])
    for i in range(C):
        for j in range(i + 1, C):
            if sig[i] == sig[j]:
                m.Add(x[i] < x[j])
    # width = 3 sites + 2 per further column + every gap: linear, so CP-SAT bounds it well
    last = m.NewIntVar(1, maxx, "last")
    m.AddMaxEquality(last, x)
    m.Add(last == 1 + 2 * (C - 1) + sum(brk.values()))
    # sensitive pairs: a column's diffusion reaches `rch` either side of its gate,
    # so gates sens_sites apart keep any two of their drains sens_space apart
    for a, b in cell.separate:
        need = sens_sites
        ca = [i for i, c in enumerate(cols) for r in "np" if c.finger(r) and a in (c.finger(r).dev.nets["s"], c.finger(r).dev.nets["d"])]
        cb = [i for i, c in enumerate(cols) for r in "np" if c.finger(r) and b in (c.finger(r).dev.nets["s"], c.finger(r).dev.nets["d"])]
        for i in set(ca):
            for j in set(cb):
                if i == j:
                    raise PlaceError(f"{cell.path}: sensitive nodes {a} and {b} are drains of one column: cannot separate")
                d = m.NewIntVar(0, maxx, f"d{a}{b}{i}{j}")
                m.AddAbsEquality(d, x[i] - x[j])
                m.Add(d >= need)
    # inner stack nodes are shared diffusion: their two columns sit side by side
    inner = stack_nodes(fingers_all, cell.ports, cell.supplies)
    for net in inner:
        us = [i for i, c in enumerate(cols) for f in (c.n, c.p) if f and net in (f.dev.nets["s"], f.dev.nets["d"])]
        if len(us) == 2 and us[0] != us[1]:
            i, j = us
            m.AddBoolOr([lit[i + 1, j + 1], lit[j + 1, i + 1]])
    for key in exclude:
        m.AddBoolOr([lit[k].Not() if isinstance(k, tuple) else
                     (flip[k // 2]["np"[k % 2]].Not() if val else flip[k // 2]["np"[k % 2]])
                     for k, val in key])
    width_obj = sum(brk.values())
    m.Minimize(width_obj)
    solver = cp_model.CpSolver()
    # deterministic time, not wall time: the same CDL gives the same cell on any load
    solver.parameters.max_deterministic_time = time_limit
    solver.parameters.num_workers = 1          # deterministic; `make -j` parallelises cells
    solver.parameters.random_seed = 1
    t0 = time.monotonic()
    st = solver.Solve(m)
    if st in (cp_model.OPTIMAL, cp_model.FEASIBLE) and C > 2:
        # second stage: keep that width, shorten the nets (sum of each net's span of
        # gate columns) so the router has room; the width's proof stands from stage 1
        best, bound = solver.ObjectiveValue(), solver.BestObjectiveBound()
        m.ClearObjective()
        m.Add(width_obj <= int(best))
        spans = []
        nets_cols: dict[str, set[int]] = {}
        for i, c in enumerate(cols):
            for f in (c.n, c.p):
                if f:
                    for t in ("g", "s", "d"):
                        if f.dev.nets[t] not in cell.supplies:
                            nets_cols.setdefault(f.dev.nets[t], set()).add(i)
        for net, cs in nets_cols.items():
            if len(cs) < 2:
                continue
            lo_ = m.NewIntVar(1, maxx, f"lo_{net}")
            hi_ = m.NewIntVar(1, maxx, f"hi_{net}")
            m.AddMinEquality(lo_, [x[i] for i in cs])
            m.AddMaxEquality(hi_, [x[i] for i in cs])
            spans.append(hi_ - lo_)
        m.Minimize(sum(spans))
        for v in x:
            m.AddHint(v, solver.Value(v))
        solver2 = cp_model.CpSolver()
        solver2.parameters.max_deterministic_time = span_time
        solver2.parameters.num_workers = 1
        solver2.parameters.random_seed = 1
        st2 = solver2.Solve(m)
        if st2 in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solver = solver2        # its layout; the status and bound stay stage 1's
        solver_bound = bound
    else:
        solver_bound = solver.BestObjectiveBound() if st in (cp_model.OPTIMAL, cp_model.FEASIBLE) else 0
    dt = time.monotonic() - t0
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"{cell.path}: no placement of {cell.name} ({solver.StatusName(st)})"
                         + (" after excluding unroutable ones" if exclude else ""))
    order = [0]
    nxt = {i: j for (i, j), v in lit.items() if solver.Value(v)}
    seq = []
    cur = nxt[0]
    while cur != 0:
        seq.append(cur - 1)
        cur = nxt[cur]
    key = tuple(((i, j), True) for (i, j), v in lit.items() if solver.Value(v))
    key += tuple((2 * i + k, bool(solver.Value(flip[i]["np"[k]])))
                 for i in range(C) for k in (0, 1) if cols[i].finger("np"[k]))
    sites = [solver.Value(x[i]) for i in seq]
    return Placement(
        columns=[cols[i] for i in seq],
        flips=[{r: bool(solver.Value(flip[i][r])) for r in "np"} for i in seq],
        sites=sites,
        width_sites=max(sites) + 2,
        status={cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE"}[st],
        bound_sites=int(round(solver_bound)) + 2 * (C - 1) + 3,
        seconds=dt,
        key=key,
    )
