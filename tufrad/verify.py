"""The checker that does not trust the solver: re-measures on the drawn GDS every
drain spacing the placer was asked to keep.

It extracts connectivity from the layout itself (KLayout LayoutToNetlist: S/D
diffusion - Cont - Metal1, with Metal1 labels and TufradSens texts naming nets),
collects every S/D diffusion shape of each named node, and measures the smallest
distance between the two nodes of each sensitive pair.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from .cdl import parse
from .layers import TUFRAD_SENS, layer
from .template import load


def drain_spacings(gds: Path, cell: str, pairs: list[tuple[str, str]]) -> dict[tuple[str, str], int | None]:
    """Smallest distance (nm) between the S/D diffusion of each node pair; None when a
    node has no diffusion in the layout."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    li = lambda n, p="drawing": ly.layer(*layer(n, p))
    activ = l2n.make_layer(li("Activ"), "activ")
    poly = l2n.make_layer(li("GatPoly"), "poly")
    sd = activ - poly
    l2n.register(sd, "sd")
    cont = l2n.make_layer(li("Cont"), "cont")
    m1 = l2n.make_layer(li("Metal1"), "m1")
    m1t = l2n.make_text_layer(li("Metal1", "text"), "m1t")
    sens = l2n.make_text_layer(ly.layer(*TUFRAD_SENS), "sens")
    l2n.connect(sd)
    l2n.connect(cont)
    l2n.connect(m1)
    l2n.connect(sd, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, m1t)
    l2n.connect(sd, sens)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    regions: dict[str, db.Region] = {}
    for net in circ.each_net():
        names = {n for n in net.name.split(",")} if net.name else set()
        for n in names:
            regions.setdefault(n, db.Region())
            regions[n] += l2n.shapes_of_net(net, sd, True)
    out = {}
    for a, b in pairs:
        ra, rb = regions.get(a), regions.get(b)
        if ra is None or rb is None or ra.is_empty() or rb.is_empty():
            out[(a, b)] = None
            continue
        if not (ra & rb).is_empty() or ra.interacting(rb).count():
            out[(a, b)] = 0
            continue
        far = 100_000
        eps = ra.separation_check(rb, far)
        out[(a, b)] = min((ep.distance() for ep in eps.each()), default=far)
    return out


def check(gds: Path, cdl: Path) -> list[str]:
    """Problems with the sensitive spacings of a cell (empty list: all kept)."""
    cell = parse(cdl)
    tpl = load()
    problems = []
    for (a, b), d in drain_spacings(gds, cell.name, cell.separate).items():
        if d is None:
            problems.append(f"{cell.name}: node {a} or {b} has no drain in the layout")
        elif d < tpl.sens_space:
            problems.append(f"{cell.name}: drains of {a} and {b} are {d/1000:.3f} um apart < {tpl.sens_space/1000} um")
    return problems


if __name__ == "__main__":
    probs = check(Path(sys.argv[1]), Path(sys.argv[2]))
    for p in probs:
        print(p)
    sys.exit(1 if probs else 0)
