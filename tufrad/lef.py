"""LEF emitter: reads the drawn GDS back (not the generator's model), so the LEF
shows the real pin shapes.  Pins are the Metal1.pin (8/2) shapes, named by the
Metal1.text (8/25) label that sits on them; every other Metal1 shape is OBS.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from .cdl import Cell, parse
from .layers import layer
from .template import Template, load

USE = {"POWER": "POWER", "GROUND": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else str(v // 1000)


def _rect(b: db.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _boxes(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for p in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def header(tpl: Template) -> str:
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
            f"SITE {tpl.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(tpl.site)} BY {_um(tpl.height)} ;\nEND {tpl.site_name}\n\n")


class LefError(Exception):
    pass


def macro(gds: Path, cell: Cell, lef_class: str, tpl: Template) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name)
    if top is None:
        raise LefError(f"{gds}: no cell {cell.name}")
    li = lambda n, p="drawing": ly.layer(*layer(n, p))
    m1 = db.Region(top.begin_shapes_rec(li("Metal1")))
    pins = db.Region(top.begin_shapes_rec(li("Metal1", "pin")))
    texts = db.Texts(top.begin_shapes_rec(li("Metal1", "text")))
    bnd = db.Region(top.begin_shapes_rec(li("prBoundary", "boundary"))).bbox()
    if bnd.left != 0 or bnd.bottom != 0:
        raise LefError(f"{gds}: {cell.name} boundary does not start at the origin")
    out = [f"MACRO {cell.name}", f"  CLASS {lef_class} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;",
           "  SYMMETRY X Y ;", f"  SITE {tpl.site_name} ;"]
    pin_all = db.Region()
    for port in cell.ports:
        labels = [t for t in texts.each() if t.string == port]
        if not labels:
            raise LefError(f"{gds}: {cell.name}: port {port} has no Metal1 label")
        shapes = db.Region()
        for poly in pins.merged().each():
            if any(poly.inside(t.position()) for t in labels):
                shapes.insert(poly)
        if shapes.is_empty():
            raise LefError(f"{gds}: {cell.name}: label {port} is not on a Metal1.pin shape")
        pin_all += shapes
        d = cell.directions[port]
        direction = "INOUT" if d in ("POWER", "GROUND") else d
        out += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {USE.get(d, 'SIGNAL')} ;"]
        if d in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        gate = sum(dv.w * dv.l for dv in cell.devices if dv.kind in "np" and dv.nets["g"] == port)
        if d == "INPUT" and gate:
            out.append(f"    ANTENNAGATEAREA {gate / 1e6:.4f} ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        {_rect(b)}" for b in _boxes(shapes)]
        out += ["    END", f"  END {port}"]
    obs = m1 - pin_all
    m2 = db.Region(top.begin_shapes_rec(li("Metal2")))
    m3 = db.Region(top.begin_shapes_rec(li("Metal3")))
    m4 = db.Region(top.begin_shapes_rec(li("Metal4")))
    m5 = db.Region(top.begin_shapes_rec(li("Metal5")))
    if not (obs.is_empty() and m2.is_empty() and m3.is_empty() and m4.is_empty() and m5.is_empty()):
        out.append("  OBS")
        for lname, reg in (("Metal1", obs), ("Metal2", m2), ("Metal3", m3), ("Metal4", m4), ("Metal5", m5)):
            if not reg.is_empty():
                out += [f"    LAYER {lname} ;"] + [f"      {_rect(b)}" for b in _boxes(reg)]
        out.append("  END")
    out.append(f"END {cell.name}\n")
    return "\n".join(out) + "\n"


def library_lef(gds_dir: Path, names: dict[str, dict], cells_dir: Path) -> str:
    tpl = load()
    text = header(tpl)
    for name, spec in names.items():
        text += macro(gds_dir / f"{name}.gds", parse(cells_dir / f"{name}.cdl"), spec["class"], tpl)
    return text + "END LIBRARY\n"


def main(argv: list[str]) -> int:
    from .generate import CELLS, library
    gds_dir, out = Path(argv[1]), Path(argv[2])
    try:
        text = library_lef(gds_dir, library(), CELLS)
    except LefError as e:
        print(f"tufrad.lef: error: {e}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))


def check_against_gds(lef_text: str, gds_dir: Path) -> list[str]:
    """Every LEF pin rectangle must lie on the drawn Metal1 of its cell and touch the
    Metal1.pin shape labelled with the pin's name; SIZE must equal the boundary."""
    import re
    problems = []
    for m in re.finditer(r"MACRO (\S+)\n(.*?)\nEND \1\n", lef_text, re.S):
        name, body = m.group(1), m.group(2)
        gds = gds_dir / f"{name}.gds"
        if not gds.is_file():
            problems.append(f"{name}: no GDS")
            continue
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(name)
        li = lambda n, p="drawing": ly.layer(*layer(n, p))
        m1 = db.Region(top.begin_shapes_rec(li("Metal1"))).merged()
        pins = db.Region(top.begin_shapes_rec(li("Metal1", "pin"))).merged()
        texts = list(db.Texts(top.begin_shapes_rec(li("Metal1", "text"))).each())
        bnd = db.Region(top.begin_shapes_rec(li("prBoundary", "boundary"))).bbox()
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        if not size or (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)) != (bnd.width(), bnd.height()):
            problems.append(f"{name}: SIZE differs from the GDS boundary")
        for pm in re.finditer(r"  PIN (\S+)\n(.*?)\n  END \1", body, re.S):
            pin = pm.group(1)
            own = db.Region()
            for poly in pins.each():
                if any(poly.inside(t.position()) for t in texts if t.string == pin):
                    own.insert(poly)
            for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", pm.group(2)):
                b = db.Box(*(round(float(v) * 1000) for v in r.groups()))
                if not (db.Region(b) - m1).is_empty() or not (db.Region(b) - own).is_empty():
                    problems.append(f"{name}: pin {pin} rectangle {r.group(0)} is off its drawn pin shape")
    return problems
