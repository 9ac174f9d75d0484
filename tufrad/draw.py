"""GDS emitter (klayout.db): turns a placement and its routing, or a physical-only
cell (tap, fill), into kit layers.  Coordinates are integer nm (dbu 1 nm).

Every cell carries the row frame: Metal1 rails, NWell and pSD from the template's
edge up, ThickGateOx over the whole row, prBoundary.boundary (189/4).  Pins are
Metal1.pin (8/2) over the port's Metal1 and a Metal1.text (8/25) label, as the kit's
LVS deck reads them.
"""
from __future__ import annotations

import klayout.db as db

from .cdl import Cell
from .layers import TUFRAD_SENS, layer
from .place import Placement
from .route import Routing, contact_span, contacts
from .rules import RuleTable
from .template import Template

LAYERS = {
    "Activ": ("Activ", "drawing"), "GatPoly": ("GatPoly", "drawing"),
    "Cont": ("Cont", "drawing"), "Metal1": ("Metal1", "drawing"),
    "M1pin": ("Metal1", "pin"), "M1text": ("Metal1", "text"),
    "NWell": ("NWell", "drawing"), "pSD": ("pSD", "drawing"),
    "TGO": ("ThickGateOx", "drawing"), "Metal2": ("Metal2", "drawing"), "Via1": ("Via1", "drawing"),
    "Metal3": ("Metal3", "drawing"), "Via2": ("Via2", "drawing"),
    "Metal4": ("Metal4", "drawing"), "Via3": ("Via3", "drawing"), "Boundary": ("prBoundary", "boundary"),
    "RecogDiode": ("Recog", "diode"),
}


class Canvas:
    def __init__(self, layout: db.Layout, name: str):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.idx = {k: layout.layer(*layer(*v)) for k, v in LAYERS.items()}
        self.idx["Sens"] = layout.layer(*TUFRAD_SENS)

    def box(self, lay: str, x0: int, y0: int, x1: int, y1: int):
        self.cell.shapes(self.idx[lay]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, lay: str, s: str, x: int, y: int):
        self.cell.shapes(self.idx[lay]).insert(db.Text(s, db.Trans(x, y)))


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def frame(cv: Canvas, width: int, tpl: Template, rules: RuleTable, vdd: str, vss: str,
          psd: bool = True):
    h, rw = tpl.height, tpl.rail_width // 2
    over = max(0, rules.nm("NW.c1") - (h - tpl.p_top))   # NW.c1 over the top pmos in a lone row
    cv.box("NWell", 0, tpl.nwell_y, width, h + over)
    if psd:
        cv.box("pSD", 0, tpl.nwell_y, width, h)
    cv.box("TGO", 0, 0, width, h)
    cv.box("Boundary", 0, 0, width, h)
    for net, y in ((vss, 0), (vdd, h)):
        cv.box("Metal1", 0, y - rw, width, y + rw)
        cv.box("M1pin", 0, y - rw, width, y + rw)
        cv.text("M1text", net, width // 2, y)


def draw_logic(ly: db.Layout, cell: Cell, pl: Placement, rt: Routing, tpl: Template,
               rules: RuleTable, pins: set[str] | None = None) -> db.Cell:
    """pins: the nets drawn as Metal1 pins with a label (default: the cell's ports; a
    part of a composed cell passes the whole cell's ports)."""
    r = rules.nm
    pins = set(cell.ports) if pins is None else pins
    width = pl.width_sites * tpl.site
    vdd, vss = cell.supplies
    cv = Canvas(ly, cell.name)
    frame(cv, width, tpl, rules, vdd, vss)
    ty = tpl.m1_channel
    gatc = r("Gat.c")
    # diffusion: each finger spans gate +- reach, or to the middle of a shared slot
    for i, col in enumerate(pl.columns):
        gx = tpl.gate_x(pl.sites[i])
        for row in "np":
            f = col.finger(row)
            if not f:
                continue
            sl = [s for s in rt.slots if s.row == row and i in s.cols]
            xl = min(s.x for s in sl if s.x < gx)
            xr = max(s.x for s in sl if s.x > gx)
            x0 = gx - rt.reach if next(s for s in sl if s.x == xl).edge else xl
            x1 = gx + rt.reach if next(s for s in sl if s.x == xr).edge else xr
            if row == "n":
                y0, y1 = tpl.n_top - f.w, tpl.n_top
            else:
                y0, y1 = tpl.p_bottom, tpl.p_bottom + f.w
            cv.box("Activ", x0, y0, x1, y1)
            half = f.dev.l // 2
            if row == "n":
                top = tpl.nwell_y if col.p and not col.split else ty[0] + tpl.pad // 2
                cv.box("GatPoly", gx - half, y0 - gatc, gx + half, top)
            else:
                bot = tpl.nwell_y if col.n and not col.split else ty[1] - tpl.pad // 2
                cv.box("GatPoly", gx - half, bot, gx + half, y1 + gatc)
    for a, b in rt.bars:
        hb = r("Gat.a") // 2
        half = max(f.dev.l for c in pl.columns for f in (c.n, c.p) if f) // 2
        cv.box("GatPoly", tpl.gate_x(pl.sites[a]) - half, tpl.nwell_y - hb,
               tpl.gate_x(pl.sites[b]) + half, tpl.nwell_y + hb)
    ca = r("Cnt.a")
    for s in rt.slots:
        if not s.contact:
            continue
        y0, y1 = contact_span(s, pl, tpl, rules, supply=s.net in (vdd, vss))
        for cy in contacts(y0, y1, rules):
            cv.box("Cont", s.x - ca // 2, cy, s.x + ca // 2, cy + ca)
    for k, p in enumerate(rt.pads):
        hp = tpl.pad // 2
        for t in ((0, 1) if rt.pad_track[k] == 2 else (rt.pad_track[k],)):   # 2: both tracks
            y = ty[t]
            cv.box("GatPoly", p.x - hp, y - hp, p.x + hp, y + hp)
            cv.box("Cont", p.x - ca // 2, y - ca // 2, p.x + ca // 2, y + ca // 2)
    for net, rects in rt.m1.items():
        for b in rects:
            cv.box("Metal1", *b)
            if net in pins:
                cv.box("M1pin", *b)
    for lay, shapes in (("Metal2", rt.m2), ("Via1", rt.via1), ("Metal3", rt.m3), ("Via2", rt.via2)):
        for net, rects in shapes.items():
            for b in rects:
                cv.box(lay, *b)
    for net, (x, y) in rt.access.items():
        if net in pins:
            cv.text("M1text", net, x, y)
    # sensitive drains are named for the own hardening deck
    sens = {n for pair in cell.sensitive + cell.separate for n in pair}
    for s in rt.slots:
        if s.net in sens:
            yc = (tpl.n_top - 100) if s.row == "n" else (tpl.p_bottom + 100)
            cv.text("Sens", s.net, s.x, yc)
    return cv.cell


def draw_fill(ly: db.Layout, name: str, sites: int, tpl: Template, rules: RuleTable,
              vdd="VDD", vss="VSS") -> db.Cell:
    cv = Canvas(ly, name)
    frame(cv, sites * tpl.site, tpl, rules, vdd, vss)
    return cv.cell


def _ring(cv: Canvas, box: tuple[int, int, int, int], w: int):
    x0, y0, x1, y1 = box
    for b in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        cv.box("Activ", *b)


def draw_tap(ly: db.Layout, name: str, sites: int, tpl: Template, rules: RuleTable,
             vdd="VDD", vss="VSS") -> db.Cell:
    """Guard-ringed tap: a closed ptap ring (VSS) under the channel, a closed ntap
    ring (VDD) in the NWell, each contacted on the side that faces its rail."""
    r = rules.nm
    width = sites * tpl.site
    cv = Canvas(ly, name)
    frame(cv, width, tpl, rules, vdd, vss, psd=False)
    rw, h = tpl.ring_width, tpl.height
    # keep the rings pSD.a plus pSD.d1 inside the cell edges: pSD strips of width pSD.a
    # at both edges continue the neighbours' pSD band past the ntap ring
    side = tpl.tap_ring_inset
    ptap = (side, tpl.n_bottom, width - side, tpl.n_top)
    ntap = (side, tpl.p_bottom, width - side, tpl.p_top)
    if ptap[2] - ptap[0] < 2 * rw + r("Act.b"):
        raise ValueError(f"{name}: {sites} sites too narrow for a guard ring")
    _ring(cv, ptap, rw)
    _ring(cv, ntap, rw)
    enc = r("pSD.c1")
    cv.box("pSD", ptap[0] - enc, ptap[1] - enc, ptap[2] + enc, ptap[3] + enc)
    # the row's pSD band goes on through the tap, with a hole pSD.d1 around the ntap ring
    band = db.Region(db.Box(0, tpl.nwell_y, width, h))
    hole = db.Region(db.Box(ntap[0] - r("pSD.d1"), ntap[1] - r("pSD.d1"),
                            ntap[2] + r("pSD.d1"), ntap[3] + r("pSD.d1")))
    for poly in (band - hole).each():
        cv.cell.shapes(cv.idx["pSD"]).insert(poly)
    # NWell must enclose the ntap by NW.e1 even where the tap ends a row
    over_x = max(0, r("NW.e1") - side)
    cv.box("NWell", -over_x, tpl.nwell_y, width + over_x, h + max(0, r("NW.e1") - (h - tpl.p_top)))
    ca, cb = r("Cnt.a"), r("Cnt.b")
    hm = tpl.rail_width // 2
    for (x0, y0, x1, y1), net, y_rail in ((ptap, vss, 0), (ntap, vdd, h)):
        cy = y0 + rw // 2 if y_rail == 0 else y1 - rw // 2
        n = (x1 - x0 - 2 * r("Cnt.c") + cb) // (ca + cb)
        span = n * ca + (n - 1) * cb
        cx0 = (x0 + x1 - span) // 2 // 5 * 5
        for k in range(n):
            cx = cx0 + k * (ca + cb)
            cv.box("Cont", cx, cy - ca // 2, cx + ca, cy + ca // 2)
        m0, m1 = cx0 - r("M1.c1"), cx0 + span + r("M1.c1")
        if y_rail == 0:
            cv.box("Metal1", m0, -hm, m1, cy + ca // 2 + r("M1.c1"))
        else:
            cv.box("Metal1", m0, cy - ca // 2 - r("M1.c1"), m1, h + hm)
    return cv.cell


def draw_antenna(ly: db.Layout, cell: Cell, sites: int, tpl: Template, rules: RuleTable) -> db.Cell:
    """A dantenna diode (n+ Activ in the substrate under Recog.diode), cathode to the pin."""
    r = rules.nm
    d = next(x for x in cell.devices if x.model == "dantenna")
    vdd, vss = cell.supplies
    pin = d.nets["c"]
    width = sites * tpl.site
    cv = Canvas(ly, cell.name)
    frame(cv, width, tpl, rules, vdd, vss)
    x = tpl.gate_x(1)
    x0, y1 = x - d.w // 2, tpl.n_top
    x1, y0 = x0 + d.w, y1 - d.l
    cv.box("Activ", x0, y0, x1, y1)
    dov = r("dantenna_dov")
    cv.box("RecogDiode", x0 - dov, y0 - dov, x1 + dov, y1 + dov)
    ca = r("Cnt.a")
    cy = (y0 + y1) // 2
    cv.box("Cont", x - ca // 2, cy - ca // 2, x + ca // 2, cy + ca // 2)
    hp = tpl.pad // 2
    for lay in ("Metal1", "M1pin"):
        cv.box(lay, x - hp, cy - hp, x + hp, cy + hp)
    cv.text("M1text", pin, x, cy)
    return cv.cell
