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

import os

import numpy as np
import z3

from .cdl import Cell
from .place import Placement
from .rules import RuleTable
from .template import Template, ceil_grid


ROUTE_RLIMIT = 30_000_000
# base cost of each option kind (plus its length in sites): the Metal1 channel first,
# then Metal2, then Metal3, so a cell uses the upper layers only where it must
BASE_COST = {"m1": 0, "m2": 20, "dual": 30, "m3": 40, "dual3": 60}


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
    m2: dict[str, list[Rect]] = field(default_factory=dict)
    via1: dict[str, list[Rect]] = field(default_factory=dict)
    m3: dict[str, list[Rect]] = field(default_factory=dict)
    via2: dict[str, list[Rect]] = field(default_factory=dict)
    stack: dict[str, tuple[int, int]] = field(default_factory=dict)  # port -> Metal3 pad centre
    optimal: bool = True                           # cost proven minimal (else only feasible)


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


def _pads(cell: Cell, pl: Placement, tpl: Template, slots: list[Slot]):
    """Gate pads.  Neighbouring columns with one common gate net are joined by a poly
    bar across the channel (under the Metal1) and get a single pad."""
    lo, hi = 0, 1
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
    return pads, bars


@dataclass
class Option:
    """One way to route one net: every shape it would draw."""
    net: str
    kind: str                                    # "m1", "m2", "dual", "m3" or "dual3"
    track: int                                   # M1 channel index (m1), line y in nm (m2, m3), 0 for two-band routes
    shapes: list[tuple[str, Rect]]               # ("M1"|"M2"|"M3"|"V1"|"V2", box)
    pad_track: dict[int, int]
    access: tuple[int, int] | None
    cost: int
    stack: tuple[int, int] | None = None         # where a Via3 may land (stacked nets)


def _box(x0, y0, x1, y1) -> Rect:
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _gap(a: Rect, b: Rect) -> float:
    """Euclidean gap between two boxes (0 when they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _bridged(a, b, shapes) -> bool:
    """True when the gap between same-net boxes a and b (facing each other) is filled
    by one other shape of the layer spanning both facing edges, so the merged metal
    has no notch there."""
    (l, p), (_, q) = a, b
    if p[2] <= q[0] or q[2] <= p[0]:            # side by side: gap in x
        if p[2] > q[0]:
            p, q = q, p
        y0, y1 = max(p[1], q[1]), min(p[3], q[3])
        if y0 >= y1:
            return False
        g = (p[2], y0, q[0], y1)
    else:                                       # one above the other: gap in y
        if p[3] > q[1]:
            p, q = q, p
        x0, x1 = max(p[0], q[0]), min(p[2], q[2])
        g = (x0, p[3], x1, q[1])
    return any(c[0] <= g[0] and c[1] <= g[1] and c[2] >= g[2] and c[3] >= g[3]
               for lc, c in shapes if lc == l and c != p and c != q)


def route(cell: Cell, pl: Placement, tpl: Template, rules: RuleTable, metal3: bool = False,
          stacked: frozenset[str] = frozenset(), pins: frozenset[str] | None = None) -> Routing:
    """metal3: the cell's spec allows Metal3 (horizontal, over the cell) for nets the
    Metal1 channel and Metal2 cannot hold; a terminal then reaches its Metal3 track by
    a Via1 + Metal2 pad + Via2 stack, so the net's Metal2 is only those pads.
    stacked: ports of a part of a larger cell (tufrad.compose) whose access point
    carries a Via1 + Metal2 + Via2 + Metal3 pad stack, where a Via3 joins them later;
    the stack is part of each option, so it clears every other net.  A route with a
    Metal3 line offers the Via2 of one of its landings instead (no pad added), one with
    a Metal2 line a Via2 and Metal3 pad on one of its Via1.
    pins: the ports that need a Metal2 access point for the block (default: all)."""
    slots, off, reach = slots_of(cell, pl, tpl, rules)
    vdd, vss = cell.supplies
    r = rules.nm
    g5 = rules.grid_nm
    width = pl.width_sites * tpl.site
    lo, hi = 0, 1
    ty = tpl.m1_channel
    # Metal3 width/space/area are the kit's Mn rules (stored as M2.x), see rules.py
    space = {"M1": r("M1.b"), "M2": r("M2.b"), "M3": r("M2.b"), "V1": r("V1.b"), "V2": r("V2.b")}
    if set(stacked) - set(cell.ports):
        raise Unroutable(f"stacked nets {sorted(set(stacked) - set(cell.ports))} are not ports")
    hp, hs = tpl.pad // 2, r("M1.a") // 2
    seg_half = ceil_grid((r("V1.a") + 2 * r("V1.c")) / 2, g5)          # M1 segment, via-able
    via_h = r("V1.a") // 2
    land_w = via_h + r("V1.c")                                         # M1 landing half-width
    land_h = via_h + r("V1.c1")                                        # M1 landing half-height
    m2_half = ceil_grid(max(r("M2.a"), r("V1.a") + 2 * r("M2.c")) / 2, g5)
    m2_end = via_h + r("M2.c1")
    m2_len = ceil_grid(rules["M2.d"].value * 1e6 / (2 * m2_half), g5)
    edge = {"M1": ceil_grid(r("M1.b") / 2, g5), "M2": ceil_grid(r("M2.b") / 2, g5),
            "M3": ceil_grid(r("M2.b") / 2, g5), "V1": 0, "V2": 0}
    v2_h = r("V2.a") // 2
    m3_half = ceil_grid(max(r("M2.a"), r("V2.a") + 2 * r("M3.c")) / 2, g5)
    m3_end = v2_h + r("M3.c1")
    stack_h = max(m2_half, v2_h + r("V2.c"), via_h + r("M2.c"))          # Metal2 pad of a via stack
    stack_w = max(ceil_grid(rules["M2.d"].value * 1e6 / (2 * stack_h) / 2, g5),
                  via_h + r("M2.c1"), v2_h + r("V2.c1"))
    keep_lo = tpl.rail_width // 2 + tpl.rail_space
    keep_hi = tpl.height - keep_lo
    # Metal3 pad of a port stack: encloses Via2 (M3.c/c1) and the Via3 on top (V3 is
    # Vn: V2.c/c1), at least the Metal3 (Mn) area
    pad3_h = max(m3_half, v2_h + r("M3.c"), v2_h + r("V2.c"))
    pad3_w = max(ceil_grid(rules["M2.d"].value * 1e6 / (2 * pad3_h) / 2, g5),
                 v2_h + r("M3.c1"), v2_h + r("V2.c1"))

    pads, bars = _pads(cell, pl, tpl, slots)
    for s in slots:
        if s.contact and (s.net == vdd and s.row == "n" or s.net == vss and s.row == "p"):
            raise Unroutable(f"supply {s.net} on the far diffusion row")
    for p in pads:
        if p.net in (vdd, vss):
            raise Unroutable(f"gate tied straight to rail {p.net} (use a tie structure)")

    # static shapes: rails and supply straps
    static: list[tuple[str, str, Rect]] = []
    R = Routing(slots, pads, {}, {}, {}, {}, off, reach, bars)
    ext = r("M1.c1")
    for s in slots:
        if s.contact and s.net in (vdd, vss):
            y0, y1 = contact_span(s, pl, tpl, rules, supply=True)
            b = (s.x - hs, -tpl.rail_width // 2, s.x + hs, y1 + ext) if s.net == vss else \
                (s.x - hs, y0 - ext, s.x + hs, tpl.height + tpl.rail_width // 2)
            static.append((s.net, "M1", b))
    static.append((vss, "M1", (0, -tpl.rail_width // 2, width, tpl.rail_width // 2)))
    static.append((vdd, "M1", (0, tpl.height - tpl.rail_width // 2, width, tpl.height + tpl.rail_width // 2)))

    sig = sorted({s.net for s in slots if s.contact and s.net not in (vdd, vss)} | {p.net for p in pads})
    tracks_x = tpl.m2_tracks(width)
    ports = [p for p in cell.ports if p not in (vdd, vss) and (pins is None or p in pins)]
    strap_ext = {}
    for s in slots:
        if s.contact and s.net not in (vdd, vss):
            y0, y1 = contact_span(s, pl, tpl, rules, supply=False)
            strap_ext[id(s)] = (y0 - ext, y1 + ext)

    def strap_to(s: Slot, y_lo: int, y_hi: int) -> Rect:
        a, b = strap_ext[id(s)]
        return (s.x - hs, min(a, y_lo), s.x + hs, max(b, y_hi))

    m2_tracks = [k * tpl.track for k in range(1, tpl.tracks)]

    # a via the block drops onto a pin (Via1 with its Metal2 endcap, on a vertical
    # Metal2 track) must clear the net's own Metal2, which the LEF gives as OBS
    blk_h = via_h + r("M2.c1")

    def access(shapes, terms, tp, ptrack):
        """A Metal2 access point for a port: a gate pad on a Metal2 track, else a spot on
        a strap there, clear of the option's own Metal2.  (x, y) or None; a strap spot
        adds its Metal1 landing to shapes."""
        own = [b for l, b in shapes if l == "M2"]

        def clear(x, y):
            blk = (x - m2_half, y - blk_h, x + m2_half, y + blk_h)
            return all(_gap(blk, b) >= r("M2.b") for b in own)
        for k in tp:
            if pads[k].x in tracks_x:
                y = ty[lo if ptrack.get(k, lo) == 2 else ptrack.get(k, lo)]
                if clear(pads[k].x, y):
                    return pads[k].x, y
        for sl in terms:
            if sl.x not in tracks_x:
                continue
            a, b = strap_ext[id(sl)]
            for y in range((a + land_h) // 5 * 5, b - land_h + 1, 5):
                if clear(sl.x, y):
                    shapes.append(("M1", (sl.x - land_w, y - land_h, sl.x + land_w, y + land_h)))
                    return sl.x, y
        return None

    def via_pad(shapes, layer, x, y, w, h):
        """A via pad of half-size (w, h) centred on x, slid inward at a cell edge; when
        the slide leaves less than an endcap (V2.c1, the Vn/Mn endcap) on a side in x,
        the endcap is taken in y instead."""
        x0 = min(max(x - w, edge[layer]), width - edge[layer] - 2 * w)
        if min(x - v2_h - x0, x0 + 2 * w - x - v2_h) < r("V2.c1"):
            h = max(h, v2_h + r("V2.c1"))
        shapes.append((layer, (x0, y - h, x0 + 2 * w, y + h)))

    def land(shapes, x, y, layer):
        """Metal1 landing and Via1 at (x, y); for Metal3 also a Metal2 pad and Via2."""
        shapes.append(("M1", (x - land_w, y - land_h, x + land_w, y + land_h)))
        shapes.append(("V1", (x - via_h, y - via_h, x + via_h, y + via_h)))
        if layer == "M3":
            via_pad(shapes, "M2", x, y, stack_w, stack_h)
            shapes.append(("V2", (x - v2_h, y - v2_h, x + v2_h, y + v2_h)))

    def stack(shapes, x, y):
        """Via1 + Metal2 pad + Via2 + Metal3 pad on a port's access point (x, y)."""
        land(shapes, x, y, "M3")
        via_pad(shapes, "M3", x, y, pad3_w, pad3_h)

    def stack_point(o: Option, terms, tp):
        """The Via3 point of a stacked net's option, adding what it needs (see route)."""
        def on(layer, via):
            lines = [b for l, b in o.shapes if l == layer]
            for l, v in o.shapes:
                if l == via:
                    c = ((v[0] + v[2]) // 2, (v[1] + v[3]) // 2)
                    if any(b[0] <= c[0] - v2_h - r("V2.c1") and c[0] + v2_h + r("V2.c1") <= b[2]
                           and b[1] <= c[1] - v2_h - r("V2.c") and c[1] + v2_h + r("V2.c") <= b[3]
                           for b in lines):
                        return c
            return None
        c = on("M3", "V2")
        if c:
            return c
        c = on("M2", "V1")
        if c:
            o.shapes.append(("V2", (c[0] - v2_h, c[1] - v2_h, c[0] + v2_h, c[1] + v2_h)))
            via_pad(o.shapes, "M3", c[0], c[1], pad3_w, pad3_h)
            return c
        c = o.access or access(o.shapes, terms, tp, o.pad_track)
        if c:
            stack(o.shapes, *c)
        return c

    def riser(shapes, p, T, y):
        """Gate pad p contacted on channel track T, and Metal1 from it to a landing at y."""
        py = ty[T]
        shapes.append(("M1", (p.x - hp, py - hp, p.x + hp, py + hp)))
        if abs(y - py) > hp - land_h:
            # a riser shorter than the space is as wide as the landing: no notch
            w = land_w if abs(y - py) - hp - land_h < space["M1"] else hs
            shapes.append(("M1", _box(p.x - w, py, p.x + w, y + (land_h if y > py else -land_h))))

    def line(shapes, xs_, y, layer) -> int:
        """A horizontal line over xs_ at y, at least the layer's minimum area, inside
        the cell; returns its length in sites (the option's cost)."""
        end, half = (m3_end, m3_half) if layer == "M3" else (m2_end, m2_half)
        mx0, mx1 = min(xs_) - end, max(xs_) + end
        if mx1 - mx0 < m2_len:
            grow = (m2_len - (mx1 - mx0) + 1) // 2
            mx0, mx1 = mx0 - grow, mx1 + grow
            e = edge[layer]
            if mx0 < e:
                mx0, mx1 = e, e + max(m2_len, mx1 - mx0)
            if mx1 > width - e:
                mx0, mx1 = width - e - max(m2_len, mx1 - mx0), width - e
        shapes.append((layer, (mx0, y - half, mx1, y + half)))
        return (mx1 - mx0) // tpl.site

    # line levels: Metal2 on its tracks; Metal3 also right on the channel tracks (a via
    # stack on a gate pad) and packed at its minimum pitch out from the channel
    pitch3 = 2 * m3_half + space["M3"]
    levels = {"M2": m2_tracks,
              "M3": sorted(set(m2_tracks) | set(ty) | {ty[lo] - k * pitch3 for k in range(1, 5)}
                           | {ty[hi] + k * pitch3 for k in range(1, 5)})}
    levels = {l: [y for y in ys if keep_lo + land_h <= y <= keep_hi - land_h] for l, ys in levels.items()}
    layers_used = ("M2", "M3") if metal3 else ("M2",)

    def line_options(n, terms, tp, is_port) -> list[Option]:
        """Routes of net n on lines above Metal1: one line, or one over each band joined
        across the channel by the net's own poly or a straight strap.  Metal2 lines are
        reached by Via1, Metal3 lines by Via1 + Metal2 pad + Via2."""
        out: list[Option] = []
        kind = {"M2": ("m2", "dual"), "M3": ("m3", "dual3")}
        if len(terms) + len(tp) >= 2:
            for lay in layers_used:
                for y in levels[lay]:
                    shapes, ptrack = [], {}
                    for sl in terms:
                        shapes.append(("M1", strap_to(sl, y - land_h, y + land_h)))
                        land(shapes, sl.x, y, lay)
                    for k in tp:
                        T = min(pads[k].tracks, key=lambda t: abs(ty[t] - y))
                        ptrack[k] = T
                        riser(shapes, pads[k], T, y)
                        land(shapes, pads[k].x, y, lay)
                    sites = line(shapes, [sl.x for sl in terms] + [pads[k].x for k in tp], y, lay)
                    acc = access(shapes, terms, tp, ptrack) if is_port else None
                    if not is_port or acc:
                        out.append(Option(n, kind[lay][0], y, shapes, ptrack, acc, BASE_COST[kind[lay][0]] + sites))
        n_side = [sl for sl in terms if sl.row == "n"]
        p_side = [sl for sl in terms if sl.row == "p"]
        lo_pads = [k for k in tp if pads[k].tracks == [lo]]
        hi_pads = [k for k in tp if pads[k].tracks == [hi]]
        np_pads = [k for k in tp if pads[k].tracks == [lo, hi]]
        if not ((n_side or lo_pads) and (p_side or hi_pads)):
            return out
        jumpers = [("poly", k) for k in np_pads] + \
            [("strap", x) for x in sorted({sl.x for sl in n_side} & {sl.x for sl in p_side})]
        jumpers = jumpers[:3]
        if metal3:
            # or a vertical Metal2 jumper between two Metal3 lines, on the Metal2 track
            # of one of the net's own gate pads (nothing of another net crosses there)
            jumpers += [("via", x) for x in sorted({pads[k].x for k in tp} & set(tracks_x))]
        pairs = [(a, b) for a in layers_used for b in layers_used]
        for jk, jv in jumpers:
            for ln, lp in pairs:
                if jk == "via" and (ln, lp) != ("M3", "M3"):
                    continue
                kd = "dual3" if "M3" in (ln, lp) else "dual"
                for yn in [y for y in levels[ln] if y <= ty[hi] - land_h]:
                    for yp in [y for y in levels[lp] if y >= ty[lo] + land_h]:
                        if yp <= yn:
                            continue
                        shapes, ptrack = [], {}
                        xs_n = [sl.x for sl in n_side] + [pads[k].x for k in lo_pads]
                        xs_p = [sl.x for sl in p_side] + [pads[k].x for k in hi_pads]
                        for sl in n_side:
                            shapes.append(("M1", strap_to(sl, yn - land_h, yn + land_h)))
                            land(shapes, sl.x, yn, ln)
                        for sl in p_side:
                            shapes.append(("M1", strap_to(sl, yp - land_h, yp + land_h)))
                            land(shapes, sl.x, yp, lp)
                        for k in lo_pads + hi_pads:
                            T = pads[k].tracks[0]
                            ptrack[k] = T
                            y, lay = (yn, ln) if T == lo else (yp, lp)
                            riser(shapes, pads[k], T, y)
                            land(shapes, pads[k].x, y, lay)
                        for k in np_pads:
                            if jk == "poly" and jv == k:
                                ptrack[k] = 2            # contacted on both channel tracks
                                for T, y, lay in ((lo, yn, ln), (hi, yp, lp)):
                                    riser(shapes, pads[k], T, y)
                                    land(shapes, pads[k].x, y, lay)
                                xs_n.append(pads[k].x)
                                xs_p.append(pads[k].x)
                            else:
                                ptrack[k] = lo
                                riser(shapes, pads[k], lo, yn)
                                land(shapes, pads[k].x, yn, ln)
                                xs_n.append(pads[k].x)
                        if jk == "strap":
                            a = next(sl for sl in n_side if sl.x == jv)
                            b = next(sl for sl in p_side if sl.x == jv)
                            shapes.append(("M1", (jv - hs, strap_ext[id(a)][0], jv + hs, strap_ext[id(b)][1])))
                        if jk == "via":
                            e = v2_h + r("V2.c1")
                            shapes.append(("M2", (jv - stack_h, yn - e, jv + stack_h, yp + e)))
                            shapes += [("V2", (jv - v2_h, y - v2_h, jv + v2_h, y + v2_h)) for y in (yn, yp)]
                            xs_n.append(jv)
                            xs_p.append(jv)
                        sites = line(shapes, xs_n, yn, ln) + line(shapes, xs_p, yp, lp)
                        acc = access(shapes, terms, tp, ptrack) if is_port else None
                        if not is_port or acc:
                            out.append(Option(n, kd, 0, shapes, ptrack, acc, BASE_COST[kd] + sites))
        return out

    options: dict[str, list[Option]] = {n: [] for n in sig}
    for n in sig:
        terms = [s for s in slots if s.contact and s.net == n]
        tp = [k for k, p in enumerate(pads) if p.net == n]
        xs = sorted({s.x for s in terms} | {pads[k].x for k in tp})
        is_port = n in ports
        # --- Metal1 channel options (with a pin-access stub for ports)
        for T in (lo, hi):
            if any(T not in pads[k].tracks for k in tp):
                continue
            y = ty[T]
            base = [("M1", strap_to(s, y - seg_half, y + seg_half)) for s in terms]
            base += [("M1", (pads[k].x - hp, y - hp, pads[k].x + hp, y + hp)) for k in tp]
            ext_x = [(s.x - hs, s.x + hs) for s in terms] + [(pads[k].x - hp, pads[k].x + hp) for k in tp]
            x0, x1 = min(a for a, _ in ext_x), max(b for _, b in ext_x)
            pad_at_track = [pads[k].x for k in tp if pads[k].x in tracks_x]
            stubs: list[int | None] = [None]
            if is_port and not pad_at_track:
                inside = [t for t in tracks_x if x0 + land_h <= t <= x1 - land_h]
                stubs = inside[:1] or sorted(tracks_x, key=lambda t: min(abs(t - x0), abs(t - x1)))[:2]
            for t_x in stubs:
                sx0, sx1 = x0, x1
                if t_x is not None:
                    sx0, sx1 = min(x0, t_x - land_h), max(x1, t_x + land_h)
                shapes = list(base)
                if len(xs) > 1 or t_x is not None:
                    shapes.append(("M1", (sx0, y - seg_half, sx1, y + seg_half)))
                elif len(terms) > 1 or (terms and tp):
                    shapes.append(("M1", (sx0, y - seg_half, sx1, y + seg_half)))
                acc = (pad_at_track[0], y) if pad_at_track else ((t_x, y) if t_x is not None else None)
                if is_port and acc is None:
                    continue
                options[n].append(Option(n, "m1", T, shapes, {k: T for k in tp}, acc,
                                         BASE_COST["m1"] + (sx1 - sx0) // tpl.site))
        options[n] += line_options(n, terms, tp, is_port)
        if n in stacked:
            for o in options[n]:
                o.stack = stack_point(o, terms, tp)
            options[n] = [o for o in options[n] if o.stack]

    # drop options that break a rule on their own or against the static shapes
    def clash(a_layer, a, b_layer, b, same):
        if a_layer != b_layer:
            return False
        g = _gap(a, b)
        if same and g == 0:
            return False
        return g < space[a_layer]

    def inside(shapes):
        return all(b[0] >= edge[l] and b[2] <= width - edge[l] for l, b in shapes if l != "V1")

    for n in sig:
        keep = []
        for o in options[n]:
            if not inside([(l, b) for l, b in o.shapes if not (l == "M1" and b[1] < 0)]):
                continue
            bad = any(clash(l, b, sl, sb, False) for l, b in o.shapes for sn, sl, sb in static)
            # shapes of one option that do not touch must keep the spacing (no notches)
            if not bad:
                sh = o.shapes
                bad = any(clash(sh[i][0], sh[i][1], sh[j][0], sh[j][1], True) and _gap(sh[i][1], sh[j][1]) > 0
                          and not _bridged(sh[i], sh[j], sh)
                          for i in range(len(sh)) for j in range(i + 1, len(sh)))
            if not bad:
                keep.append(o)
        if not keep:
            raise Unroutable(f"net {n}: no route option fits")
        options[n] = keep

    if os.environ.get("TUFRAD_ROUTE_DEBUG"):
        for n in sig:
            print(f"route: {n}: {len(options[n])} options "
                  f"({sum(o.kind == 'm1' for o in options[n])} M1, {sum(o.kind == 'm2' for o in options[n])} M2, {sum(o.kind in ('m3', 'dual3') for o in options[n])} M3)")
    # a fresh z3 context per cell: the global one carries state from cell to cell,
    # and the same placement must always give the same routing
    ctx = z3.Context()
    hard = []
    var = {}
    for n in sig:
        vs = []
        for i, o in enumerate(options[n]):
            v = z3.Bool(f"{n}#{i}", ctx)
            var[n, i] = v
            vs.append(v)
        hard.append(z3.PbEq([(v, 1) for v in vs], 1))
    # Conflicts are found between distinct shapes, not option pairs: options of a net
    # share most of their shapes, so a shape-level table is far smaller.  Option v uses
    # shape s (v -> s); two shapes of different nets closer than their layer's space
    # cannot both be used.
    sid: dict[tuple, int] = {}
    svar = []
    for n in sig:
        for i, o in enumerate(options[n]):
            for l, b in o.shapes:
                k = (n, l, b)
                if k not in sid:
                    sid[k] = len(sid)
                    svar.append(z3.Bool(f"s{len(svar)}", ctx))
                hard.append(z3.Implies(var[n, i], svar[sid[k]]))
    net_no = {n: k for k, n in enumerate(sig)}
    for l in ("M1", "M2", "M3", "V1", "V2"):
        keys = [k for k in sid if k[1] == l]
        if len(keys) < 2:
            continue
        b = np.array([k[2] for k in keys], dtype=np.int64)
        nn = np.array([net_no[k[0]] for k in keys])
        ids = np.array([sid[k] for k in keys])
        for a in range(len(keys)):
            dx = np.maximum(0, np.maximum(b[a, 0], b[a + 1:, 0]) - np.minimum(b[a, 2], b[a + 1:, 2]))
            dy = np.maximum(0, np.maximum(b[a, 1], b[a + 1:, 1]) - np.minimum(b[a, 3], b[a + 1:, 3]))
            hit = (dx * dx + dy * dy < space[l] ** 2) & (nn[a + 1:] != nn[a])
            for j in np.nonzero(hit)[0]:
                hard.append(z3.Not(z3.And(svar[ids[a]], svar[ids[a + 1 + j]])))
    # First a pure feasibility check on z3's SAT engine (QF_FD: bit-blasted 0/1
    # constraints): it settles a placement in seconds where the optimiser can spend
    # minutes proving it unroutable.  Both run under a deterministic work limit (z3
    # resource units, not seconds), so an unroutable placement is given up on and the
    # generator moves to the next one.
    fd = z3.SolverFor("QF_FD", ctx=ctx)
    fd.set("rlimit", ROUTE_RLIMIT)
    fd.add(hard)
    res = fd.check()
    if os.environ.get("TUFRAD_ROUTE_DEBUG"):
        print("route: z3 QF_FD", res, fd.statistics().get_key_value("rlimit count"))
    if res != z3.sat:
        if os.environ.get("TUFRAD_ROUTE_DEBUG"):
            _explain(sig, options, var, hard, ctx)
        raise Unroutable("Metal1 channel and Metal2 tracks cannot hold the nets of this placement"
                         if res == z3.unsat else f"z3 gave up after {ROUTE_RLIMIT} resource units")
    # Then the cheapest routing (Metal1 first, shortest lines); where the optimiser
    # reaches the work limit the feasible routing stands, and Routing.optimal says so
    opt = z3.Optimize(ctx=ctx)
    opt.add(hard)
    opt.minimize(z3.Sum([z3.If(var[n, i], o.cost, 0) for n in sig for i, o in enumerate(options[n])]))
    opt.set("rlimit", ROUTE_RLIMIT)
    res = opt.check()
    if os.environ.get("TUFRAD_ROUTE_DEBUG"):
        print("route: z3 optimise", res, opt.statistics().get_key_value("rlimit count"))
    R.optimal = res == z3.sat
    mdl = opt.model() if R.optimal else fd.model()
    for n in sig:
        i = next(i for i in range(len(options[n])) if z3.is_true(mdl.eval(var[n, i], model_completion=True)))
        o = options[n][i]
        R.pad_track.update(o.pad_track)
        if o.kind == "m1":
            R.net_track[n] = o.track
        for l, b in o.shapes:
            {"M1": R.m1, "M2": R.m2, "M3": R.m3, "V1": R.via1, "V2": R.via2}[l].setdefault(n, []).append(b)
        if o.access:
            R.access[n] = o.access
        if o.stack:
            R.stack[n] = o.stack
    for n, l, b in static:
        R.m1.setdefault(n, []).append(b)
    for p in ports:
        if p not in R.access:
            raise Unroutable(f"port {p} has no Metal2 access point")
    return R


def _explain(sig, options, var, hard, ctx) -> None:
    """Debug aid: print a small set of nets that cannot be routed together."""
    sv = z3.Solver(ctx=ctx)
    sv.set("rlimit", ROUTE_RLIMIT)
    for a in hard:
        if not (z3.is_app_of(a, z3.Z3_OP_PB_EQ)):
            sv.add(a)
    sel = {n: z3.Bool(f"need_{n}", ctx) for n in sig}
    for n in sig:
        sv.add(z3.Implies(sel[n], z3.Or([var[n, i] for i in range(len(options[n]))])))
    if sv.check(list(sel.values())) == z3.unsat:
        core = [str(c)[5:] for c in sv.unsat_core()]
        print("route: unsatisfiable together:", " ".join(core))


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
