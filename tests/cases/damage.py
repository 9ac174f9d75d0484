"""Damaged copies of real cells, made at test time from the generated GDS, each
planting one fault that a gate must catch."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tufrad.layers import TUFRAD_SENS, layer


def _load(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _li(ly, name, purpose="drawing"):
    return ly.layer(*layer(name, purpose))


def remove_only_contact(gds: Path, cell: str, net: str, out: Path) -> Path:
    """Delete the contact under the Metal1 pad labelled `net` (a gate pad has one)."""
    ly = _load(gds)
    c = ly.cell(cell)
    label = next(t for t in c.shapes(_li(ly, "Metal1", "text")).each() if t.text_string == net)
    pos = label.text_pos
    conts = c.shapes(_li(ly, "Cont"))
    victim = min((s for s in conts.each()), key=lambda s: s.box.center().distance(db.Point(pos.x, pos.y)))
    conts.erase(victim)
    ly.write(str(out))
    return out


def swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    ly = _load(gds)
    c = ly.cell(cell)
    for s in c.shapes(_li(ly, "Metal1", "text")).each():
        if s.text_string == a:
            s.text_string = b
        elif s.text_string == b:
            s.text_string = a
    ly.write(str(out))
    return out


def cut_metal1_space(gds: Path, cell: str, space_nm: int, out: Path) -> Path:
    """Widen one Metal1 box toward its nearest neighbour until the gap is `space_nm`."""
    ly = _load(gds)
    c = ly.cell(cell)
    shapes = c.shapes(_li(ly, "Metal1"))
    boxes = [s for s in shapes.each() if s.is_box()]
    best = None
    for s in boxes:
        for t in boxes:
            a, b = s.box, t.box
            if a.top <= b.bottom or b.top <= a.bottom or a.right >= b.left:
                continue  # only a pair side by side, a left of b
            gap = b.left - a.right
            if db.Region(a).interacting(db.Region(b)).count():
                continue
            if best is None or gap < best[0]:
                best = (gap, s, a)
    gap, s, a = best
    s.box = db.Box(a.left, a.bottom, a.right + gap - space_nm, a.top)
    ly.write(str(out))
    return out


def shift_right_half(gds: Path, cell: str, dx_nm: int, out: Path) -> Path:
    """Move every device shape right of the cell's middle left by dx (drains closer)."""
    ly = _load(gds)
    c = ly.cell(cell)
    mid = c.bbox().center().x
    for name, purpose in (("Activ", "drawing"), ("GatPoly", "drawing"), ("Cont", "drawing")):
        sh = c.shapes(_li(ly, name, purpose))
        for s in list(sh.each()):
            if s.bbox().left > mid:
                s.transform(db.Trans(-dx_nm, 0))
    sens = c.shapes(ly.layer(*TUFRAD_SENS))
    for s in list(sens.each()):
        if s.bbox().left > mid:
            s.transform(db.Trans(-dx_nm, 0))
    m1 = c.shapes(_li(ly, "Metal1"))
    for s in list(m1.each()):
        b = s.bbox()
        if b.left > mid and b.height() < 4000:
            s.transform(db.Trans(-dx_nm, 0))
    ly.write(str(out))
    return out


def add_gate_to_fill(gds: Path, cell: str, out: Path) -> Path:
    ly = _load(gds)
    c = ly.cell(cell)
    c.shapes(_li(ly, "Activ")).insert(db.Box(100, 1000, 400, 1500))
    c.shapes(_li(ly, "GatPoly")).insert(db.Box(200, 800, 300, 1700))
    ly.write(str(out))
    return out


def cut_tap_contacts(gds: Path, cell: str, out: Path) -> Path:
    """Remove every contact of the ntap ring: the ring no longer reaches VDD."""
    ly = _load(gds)
    c = ly.cell(cell)
    conts = c.shapes(_li(ly, "Cont"))
    mid = c.bbox().center().y
    for s in list(conts.each()):
        if s.bbox().bottom > mid:
            conts.erase(s)
    ly.write(str(out))
    return out


def cut_inner_node(gds: Path, cell: str, ports: list[str], out: Path) -> Path:
    """Cut the Metal1 of an internal net: delete the widest horizontal Metal1 box that
    carries no port label and does not touch a rail."""
    ly = _load(gds)
    c = ly.cell(cell)
    m1 = c.shapes(_li(ly, "Metal1"))
    labels = [t.text_pos for t in c.shapes(_li(ly, "Metal1", "text")).each()
              if t.is_text() and t.text_string in ports]
    h = c.bbox().height()
    cands = [s for s in m1.each() if s.is_box() and s.box.width() > s.box.height()
             and s.box.bottom > 300 and s.box.top < h - 1000
             and not any(s.box.contains(db.Point(p.x, p.y)) for p in labels)]
    victim = max(cands, key=lambda s: s.box.width())
    m1.erase(victim)
    ly.write(str(out))
    return out


def cut_upper_join(gds: Path, cell: str, out: Path) -> Path:
    """Delete the longest Metal5 line of a composed cell: one shared net is split
    between the cell's parts (tufrad/compose.py)."""
    ly = _load(gds)
    c = ly.cell(cell)
    shapes = c.shapes(_li(ly, "Metal5"))
    shapes.erase(max(shapes.each(), key=lambda s: s.box.width()))
    ly.write(str(out))
    return out


def move_drains_closer(gds: Path, cell: str, a: str, b: str, space_nm: int, out: Path,
                       from_b: bool = False) -> Path:
    """A copy of a real (flat) cell in which the drains of nodes a and b end closer than
    space_nm: every device shape, TufradSens label and short Metal1 box of a's row beyond a
    cut line halfway between the two nodes' nearest labels moves toward the other node,
    further each try until the independent checker measures less than space_nm.
    from_b: only the shapes from b's nearest label in a's row on move (where a's row holds other
    devices between the two nodes, moving all of them would push some out of the cell)."""
    from tufrad.template import load
    from tufrad.verify import drain_spacings
    d0 = drain_spacings(gds, cell, [(a, b)])[(a, b)]
    src = _load(gds)
    labels = [t for t in src.cell(cell).shapes(src.layer(*TUFRAD_SENS)).each() if t.is_text()]
    xa = [t.text_pos.x for t in labels if t.text_string == a]
    xb = [t.text_pos.x for t in labels if t.text_string == b]
    if not xa or not xb:
        raise ValueError(f"{gds}: no TufradSens label of {a} or {b} in {cell}")
    # b right of a: move what lies right of the cut to the left (and the mirror case)
    sign = 1 if min(xb) > max(xa) else -1
    cut = (max(xa) + min(xb)) // 2 if sign > 0 else (min(xa) + max(xb)) // 2
    # only a's row of a multi-row cell (rows are one template height each, from y = 0)
    h = load().height
    rows = {t.text_pos.y // h for t in labels if t.text_string == a}
    y0, y1 = min(rows) * h, (max(rows) + 1) * h
    inrow = lambda bx: bx.bottom >= y0 and bx.top <= y1
    if from_b:
        xr = [t.text_pos.x for t in labels if t.text_string == b and y0 <= t.text_pos.y < y1]
        if not xr:
            raise ValueError(f"{gds}: no TufradSens label of {b} in the row of {a} in {cell}")
        cut = min(xr) - 480 if sign > 0 else max(xr) + 480
    beyond = ((lambda bx: bx.left > cut and inrow(bx)) if sign > 0 else
              (lambda bx: bx.right < cut and inrow(bx)))
    dx = (d0 - space_nm + 480) // 10 * 10
    for _ in range(8):
        ly = _load(gds)
        c = ly.cell(cell)
        t = db.Trans(-sign * dx, 0)
        # device shapes and their labels; of Metal1 only the short boxes, not the rails
        for li, tall_ok in [(_li(ly, n), True) for n in ("Activ", "GatPoly", "Cont")] + \
                           [(ly.layer(*TUFRAD_SENS), True), (_li(ly, "Metal1"), False)]:
            for s in list(c.shapes(li).each()):
                if beyond(s.bbox()) and (tall_ok or s.bbox().height() < 4000):
                    s.transform(t)
        ly.write(str(out))
        d = drain_spacings(out, cell, [(a, b)])[(a, b)]
        if d is not None and d < space_nm:
            return out
        dx += 480
    raise ValueError(f"{gds}: could not move the drains of {a} and {b} closer than {space_nm} nm")
