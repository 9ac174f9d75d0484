"""Router: connects a placement on Metal1 with z3.

Fixed by the template: supply straps run from the diffusion contacts straight to
their rail; gate contacts are pads on one of the two Metal1 channel tracks between
the bands; every other net gets one horizontal channel segment joining its
diffusion straps and gate pads.  z3 chooses the track of every segment and pad (and
the side of a pin-access stub) so that no two nets come closer than M1.b on a track.
An unsatisfiable channel raises Unroutable: the caller asks the placer for the next
placement, never a relaxed rule.

Every port (other than the rails) ends up with a Metal1 shape a Metal2 track crosses
with room for a Via1 (V1.a plus V1.c/V1.c1 enclosure): a gate pad, or a channel
segment extended over the nearest free track.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import z3

from .cdl import Cell
from .place import Placement
from .rules import RuleTable
from .template import Template, ceil_grid


class Unroutable(Exception):
    pass


Rect = tuple[int, int, int, int]


@dataclass
class Slot:
    row: str
    x: int
    net: str
    cols: list[int]                  # columns whose diffusion meets here
    edge: bool                       # an outer end of a diffusion run
    contact: bool = True


@dataclass
class Pad:
    col: int
    x: int
    net: str
    tracks: list[int]                # allowed channel tracks (indices)
    rows: str                        # "np", "n" or "p": which poly it sits on


@dataclass
class Routing:
    slots: list[Slot]
    pads: list[Pad]
    pad_track: dict[int, int]                      # pad index -> track index
    net_track: dict[str, int]                      # net -> track of its segment
    m1: dict[str, list[Rect]] = field(default_factory=dict)
    access: dict[str, tuple[int, int]] = field(default_factory=dict)  # port -> (x, y) via point
    offset: int = 0                                # gate centre to edge-slot centre
    reach: int = 0                                 # gate centre to diffusion end
    bars: list[tuple[int, int]] = field(default_factory=list)  # (first, last) column joined by poly


def slots_of(cell: Cell, pl: Placement, tpl: Template, rules: RuleTable) -> tuple[list[Slot], int, int]:
    from .place import reach as diffusion_reach
    off, reach = diffusion_reach(cell, rules)
    if tpl.gate_x(1) - reach < ceil_grid(rules.nm("Act.b") / 2, rules.grid_nm):
        raise Unroutable("edge diffusion would break Act.b with the neighbour cell")
    slots: list[Slot] = []
    for r in "np":
        prev = None           # (column index, slot) of the last right slot in this row
        for i, col in enumerate(pl.columns):
            f = col.finger(r)
            if not f:
                continue
            left, right = pl.ends(i, r)
            gx = tpl.gate_x(pl.sites[i])
            if prev and prev[0] == i - 1 and pl.sites[i] - pl.sites[i - 1] == 2:
                s = prev[1]
                assert s.net == left, "placer shared diffusion of two nets"
                s.x, s.edge = (tpl.gate_x(pl.sites[i - 1]) + gx) // 2, False
                s.cols.append(i)
            else:
                slots.append(Slot(r, gx - off, left, [i], True))
            s = Slot(r, gx + off, right, [i], True)
            slots.append(s)
            prev = (i, s)
    # a stack node joined only by shared diffusion needs no contact
    vdd, vss = cell.supplies
    for s in slots:
        others = [t for t in slots if t is not s and t.net == s.net]
        gates = [c for c in pl.columns for f in (c.n, c.p) if f and f.gate == s.net]
        if s.net not in (vdd, vss) and not others and not gates and s.net not in cell.ports and not s.edge:
            s.contact = False
    return slots, off, reach


def route(cell: Cell, pl: Placement, tpl: Template, rules: RuleTable) -> Routing:
    slots, off, reach = slots_of(cell, pl, tpl, rules)
    vdd, vss = cell.supplies
    r = rules.nm
    width = pl.width_sites * tpl.site
    lo, hi = 0, 1                                  # channel track indices
    ty = tpl.m1_channel
    m1b = r("M1.b")
    half_pad = tpl.pad // 2
    half_strap = r("M1.a") // 2
    # segments are wide enough to land a Via1 with its enclosure
    seg_half = ceil_grid((r("V1.a") + 2 * r("V1.c")) / 2, 5)
    via_reach = r("V1.a") // 2 + r("V1.c1")
    edge_keep = ceil_grid(m1b / 2, rules.grid_nm)

    # Neighbouring columns with one common gate net are joined by a poly bar across
    # the channel (under the Metal1), and get a single gate pad between them.
    groups: list[list[int]] = []
    for i, c in enumerate(pl.columns):
        common = c.n and c.p and not c.split
        prev = pl.columns[i - 1] if i else None
        if (common and groups and prev is not None and prev.n and prev.p and not prev.split
                and prev.n.gate == c.n.gate and groups[-1][-1] == i - 1):
            groups[-1].append(i)
        elif common:
            groups.append([i])
    bars = [(g[0], g[-1]) for g in groups if len(g) > 1]
    pads: list[Pad] = []
    for g in groups:
        net = pl.columns[g[0]].n.gate
        others = [s.x for s in slots if s.net == net and s.contact]
        xs_g = [tpl.gate_x(pl.sites[i]) for i in g]
        if others:  # the pad nearest the net's diffusion
            c = sum(others) / len(others)
            k = min(range(len(g)), key=lambda j: abs(xs_g[j] - c))
        else:
            k = len(g) // 2
        pads.append(Pad(g[k], xs_g[k], net, [lo, hi], "np"))
    for i, c in enumerate(pl.columns):
        gx = tpl.gate_x(pl.sites[i])
        if c.split:  # split gate: n poly ends at the lower track, p poly at the upper
            pads.append(Pad(i, gx, c.n.gate, [lo], "n"))
            pads.append(Pad(i, gx, c.p.gate, [hi], "p"))
        elif c.n and not c.p:
            pads.append(Pad(i, gx, c.n.gate, [lo], "n"))
        elif c.p and not c.n:
            pads.append(Pad(i, gx, c.p.gate, [hi], "p"))
    for s in slots:
        if s.contact and s.net == vdd and s.row == "n" or s.net == vss and s.row == "p":
            raise Unroutable(f"supply {s.net} on the far diffusion row")
    for p in pads:
        if p.net in (vdd, vss):
            raise Unroutable(f"gate tied straight to rail {p.net} (use a tie structure)")

    sig = sorted({s.net for s in slots if s.contact and s.net not in (vdd, vss)} | {p.net for p in pads})
    terms = {n: [s for s in slots if s.contact and s.net == n] for n in sig}
    tpads = {n: [k for k, p in enumerate(pads) if p.net == n] for n in sig}
    xs = {n: sorted({s.x for s in terms[n]} | {pads[k].x for k in tpads[n]}) for n in sig}
    tracks_x = tpl.m2_tracks(width)
    ports = [p for p in cell.ports if p not in (vdd, vss)]

    S = z3.Solver()
    U = {n: z3.Bool(f"up_{n}") for n in sig}        # the net's segment on the upper track
    P = {k: z3.Bool(f"pad_{k}") for k in range(len(pads))}
    for k, p in enumerate(pads):
        if p.tracks == [lo]:
            S.add(z3.Not(P[k]))
        elif p.tracks == [hi]:
            S.add(P[k])
    # A net with a segment: its pads lie on that segment's track.
    seg_nets = []
    stub_choices: dict[str, list[tuple[z3.BoolRef, int]]] = {}
    for n in sig:
        has_pad_on_track = any(x in tracks_x for x in (pads[k].x for k in tpads[n]))
        need_stub = n in ports and not has_pad_on_track
        if len(xs[n]) > 1 or need_stub:
            seg_nets.append(n)
            for k in tpads[n]:
                S.add(P[k] == U[n])
        if need_stub:
            lo_x, hi_x = xs[n][0], xs[n][-1]
            inside = [t for t in tracks_x if lo_x <= t <= hi_x]
            cands = inside or sorted(tracks_x, key=lambda t: min(abs(t - lo_x), abs(t - hi_x)))[:2]
            cands = [t for t in cands if edge_keep <= t - via_reach and t + via_reach <= width - edge_keep]
            if not cands:
                raise Unroutable(f"port {n}: no Metal2 track can reach it")
            stub_choices[n] = [(z3.Bool(f"stub_{n}_{t}"), t) for t in cands]
            S.add(z3.Or([b for b, _ in stub_choices[n]]))

    # Occupied intervals per track: (net, x0, x1, condition-on-this-track)
    def on(track: int, cond_upper):
        return cond_upper if track == hi else z3.Not(cond_upper)

    occ: list[tuple[str, int, int, object, int]] = []   # net, x0, x1, cond, track
    for k, p in enumerate(pads):
        for t in (lo, hi):
            occ.append((p.net, p.x - half_pad, p.x + half_pad, on(t, P[k]), t))
    for n in seg_nets:
        ext = [(s.x - half_strap, s.x + half_strap) for s in terms[n]] + \
              [(pads[k].x - half_pad, pads[k].x + half_pad) for k in tpads[n]]
        x0, x1 = min(a for a, _ in ext), max(b for _, b in ext)
        choices = stub_choices.get(n, [(z3.BoolVal(True), None)])
        for b, t_x in choices:
            sx0, sx1 = (x0, x1) if t_x is None else (min(x0, t_x - via_reach), max(x1, t_x + via_reach))
            for t in (lo, hi):
                occ.append((n, sx0, sx1, z3.And(b, on(t, U[n])), t))
        # straps crossing the near track to reach the far one
        for s in terms[n]:
            if s.row == "n":
                occ.append((n, s.x - half_strap, s.x + half_strap, U[n], lo))
            else:
                occ.append((n, s.x - half_strap, s.x + half_strap, z3.Not(U[n]), hi))
    for n in sig:
        if n in seg_nets:
            continue
        # no segment: the net's straps run straight from n to p diffusion at one x
        rows = {s.row for s in terms[n]}
        if rows == {"n", "p"}:
            x = terms[n][0].x
            for t in (lo, hi):
                occ.append((n, x - half_strap, x + half_strap, z3.BoolVal(True), t))
    for a in range(len(occ)):
        na, a0, a1, ca, ta = occ[a]
        for b in range(a + 1, len(occ)):
            nb, b0, b1, cb, tb = occ[b]
            if na == nb or ta != tb:
                continue
            if a0 - m1b < b1 and b0 - m1b < a1:       # closer than M1.b
                S.add(z3.Not(z3.And(ca, cb)))
    # nothing of a cell's Metal1 comes within M1.b/2 of its left/right edge
    for n, x0, x1, c, t in occ:
        if x0 < edge_keep or x1 > width - edge_keep:
            S.add(z3.Not(c))
    if S.check() != z3.sat:
        raise Unroutable("Metal1 channel cannot hold the nets of this placement")
    mdl = S.model()
    val = lambda e: z3.is_true(mdl.eval(e, model_completion=True))
    pad_track = {k: (hi if val(P[k]) else lo) for k in range(len(pads))}
    net_track = {n: (hi if val(U[n]) else lo) for n in seg_nets}

    R = Routing(slots, pads, pad_track, net_track, {}, {}, off, reach, bars)
    add = lambda n, rect: R.m1.setdefault(n, []).append(rect)
    # contact stacks: y ranges where contacts may sit, per row and net
    for s in slots:
        if not s.contact:
            continue
        y0, y1 = contact_span(s, pl, tpl, rules, supply=s.net in (vdd, vss))
        ext = r("M1.c1")
        if s.net == vss:
            add(s.net, (s.x - half_strap, -tpl.rail_width // 2, s.x + half_strap, y1 + ext))
        elif s.net == vdd:
            add(s.net, (s.x - half_strap, y0 - ext, s.x + half_strap, tpl.height + tpl.rail_width // 2))
        else:
            if s.net in net_track:
                ty_ = ty[net_track[s.net]]
                yy0, yy1 = (y0 - ext, ty_ + seg_half) if s.row == "n" else (ty_ - seg_half, y1 + ext)
            else:  # straight n-to-p strap
                other = [t for t in slots if t.net == s.net and t.row != s.row and t.contact]
                if not other:
                    yy0, yy1 = y0 - ext, y1 + ext
                elif s.row == "n":
                    oy0, _ = contact_span(other[0], pl, tpl, rules, supply=False)
                    yy0, yy1 = y0 - ext, oy0 - ext
                else:
                    continue  # drawn from the n side
            add(s.net, (s.x - half_strap, min(yy0, yy1), s.x + half_strap, max(yy0, yy1)))
    for k, p in enumerate(pads):
        y = ty[pad_track[k]]
        add(p.net, (p.x - half_pad, y - half_pad, p.x + half_pad, y + half_pad))
        if p.net in ports and p.x in tracks_x and p.net not in R.access:
            R.access[p.net] = (p.x, y)
    for n in seg_nets:
        y = ty[net_track[n]]
        ext = [(s.x - half_strap, s.x + half_strap) for s in terms[n]] + \
              [(pads[k].x - half_pad, pads[k].x + half_pad) for k in tpads[n]]
        x0, x1 = min(a for a, _ in ext), max(b for _, b in ext)
        if n in stub_choices:
            t_x = next(t for b, t in stub_choices[n] if val(b))
            x0, x1 = min(x0, t_x - via_reach), max(x1, t_x + via_reach)
            R.access[n] = (t_x, y)
        elif n in ports and n not in R.access:
            t_x = next((t for t in tracks_x if x0 + via_reach <= t <= x1 - via_reach), None)
            if t_x is not None:
                R.access[n] = (t_x, y)
        add(n, (x0, y - seg_half, x1, y + seg_half))
    for p in ports:
        if p not in R.access:
            raise Unroutable(f"port {p} has no Metal2 access point")
    add(vss, (0, -tpl.rail_width // 2, width, tpl.rail_width // 2))
    add(vdd, (0, tpl.height - tpl.rail_width // 2, width, tpl.height + tpl.rail_width // 2))
    return R


def contact_span(s: Slot, pl: Placement, tpl: Template, rules: RuleTable, supply: bool) -> tuple[int, int]:
    """The y range of the contact stack in a slot (bottom of lowest, top of highest)."""
    r = rules.nm
    w = min(pl.columns[i].finger(s.row).w for i in s.cols)
    if s.row == "n":
        a0, a1 = tpl.n_top - w, tpl.n_top
    else:
        a0, a1 = tpl.p_bottom, tpl.p_bottom + w
    c0, c1 = a0 + r("Cnt.c"), a1 - r("Cnt.c")
    if not supply:  # keep the strap end M1 rail spacing away from the rail
        keep_lo = tpl.rail_width // 2 + tpl.rail_space + r("M1.c1")
        keep_hi = tpl.height - keep_lo
        c0, c1 = max(c0, keep_lo), min(c1, keep_hi)
    # a strap ending under the channel keeps M1.b from a segment on the near track
    seg_half = ceil_grid((r("V1.a") + 2 * r("V1.c")) / 2, 5)
    if s.row == "n":
        c1 = min(c1, tpl.m1_channel[0] - seg_half - r("M1.b") - r("M1.c1"))
    else:
        c0 = max(c0, tpl.m1_channel[-1] + seg_half + r("M1.b") + r("M1.c1"))
    if c1 - c0 < r("Cnt.a"):
        raise Unroutable(f"slot of {s.net}: diffusion too narrow for a contact")
    return c0, c1


def contacts(y0: int, y1: int, rules: RuleTable) -> list[int]:
    """Bottom y of each contact in a stack filling [y0, y1]."""
    a, b = rules.nm("Cnt.a"), rules.nm("Cnt.b")
    n = (y1 - y0 + b) // (a + b)
    used = n * a + (n - 1) * b
    start = y0 + ((y1 - y0 - used) // 2 // 5) * 5
    return [start + k * (a + b) for k in range(n)]
