"""One cell from its CDL and spec to GDS: CDL + rules + template -> placement ->
routing -> GDS.  An unroutable placement is excluded and the placer asked again.

    python -m tufrad.generate CELL [CELL ...] --out build/gds
"""
from __future__ import annotations

import json
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import draw
from .cdl import CdlError, parse
from .place import PlaceError, place
from .route import Unroutable, route
from .rules import RuleError, table
from .template import TemplateError, load

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
MAX_TRIES = 50


class GenerateError(Exception):
    pass


def library() -> dict[str, dict]:
    path = CELLS / "library.toml"
    try:
        lib = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise GenerateError(f"{path}: {e}") from None
    for name, spec in lib.items():
        if spec.get("kind") not in ("logic", "tap", "fill", "antenna"):
            raise GenerateError(f"{path}: [{name}] kind {spec.get('kind')!r} unknown")
    return lib


@dataclass
class Result:
    name: str
    width_sites: int
    status: str
    bound_sites: int
    seconds: float
    tries: int
    transistors: int
    rows: int = 1          # rows the cell spans (a multi-row composed cell)


def generate(name: str, layout, cdl_path: Path | None = None, spec: dict | None = None) -> Result:
    """Draw cell `name` into `layout`; returns what the report needs."""
    tpl, rules = load(), table()
    spec = spec or library()[name]
    cell = parse(cdl_path or CELLS / f"{name}.cdl")
    if cell.name != name:
        raise GenerateError(f"{cell.path}: .SUBCKT is {cell.name}, expected {name}")
    vdd, vss = cell.supplies
    kind = spec["kind"]
    t0 = time.monotonic()
    if kind == "fill":
        draw.draw_fill(layout, name, spec["sites"], tpl, rules, vdd, vss)
        return Result(name, spec["sites"], "fixed", spec["sites"], 0.0, 0, 0)
    if kind == "tap":
        draw.draw_tap(layout, name, spec["sites"], tpl, rules, vdd, vss)
        return Result(name, spec["sites"], "fixed", spec["sites"], 0.0, 0, 0)
    if kind == "antenna":
        draw.draw_antenna(layout, cell, spec["sites"], tpl, rules)
        return Result(name, spec["sites"], "fixed", spec["sites"], 0.0, 0, 0)
    if spec.get("parts"):
        from .compose import ComposeError, compose
        try:
            top, parts = compose(layout, cell, spec, tpl, rules)
        except ComposeError as e:
            raise GenerateError(str(e)) from None
        # width: the widest row (rows of the parts' proven-minimal widths)
        return Result(name, top.bbox_per_layer(layout.layer(*draw.layer("prBoundary", "boundary"))).width() // tpl.site,
                      "parts:" + "+".join(f"{p.pl.width_sites}:{p.pl.status}" for p in parts),
                      sum(p.pl.bound_sites for p in parts),
                      time.monotonic() - t0, max(p.tries for p in parts),
                      sum(1 for d in cell.devices if d.kind in "np"), len(spec.get("rows") or [0]))
    pl, rt, tries = place_and_route(cell, tpl, rules, metal3=spec.get("metal3", False))
    draw.draw_logic(layout, cell, pl, rt, tpl, rules)
    status = pl.status if tries == 1 else f"{pl.status}-after-{tries - 1}-unroutable"
    return Result(name, pl.width_sites, status, pl.bound_sites, time.monotonic() - t0, tries,
                  sum(1 for d in cell.devices if d.kind in "np"))


def place_and_route(cell, tpl, rules, **route_args):
    """The placer's best placement the router can route: an unroutable one is excluded
    and the placer asked again.  (placement, routing, tries)."""
    exclude, last_err = [], None
    for tries in range(1, MAX_TRIES + 1):
        pl = place(cell, tpl, rules, exclude)
        try:
            return pl, route(cell, pl, tpl, rules, **route_args), tries
        except Unroutable as e:
            exclude.append(pl.key)
            last_err = e
    raise GenerateError(f"{cell.path}: {cell.name}: no routable placement in {MAX_TRIES} tries ({last_err})")


def write_cell(name: str, out: Path) -> Result:
    """Generate one cell into out/<name>.gds atomically (no half-written GDS)."""
    ly = draw.new_layout()
    res = generate(name, ly)
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / f".{name}.{os.getpid()}.tmp.gds"
    ly.write(str(tmp))
    tmp.replace(out / f"{name}.gds")
    (out / f"{name}.json").write_text(json.dumps(res.__dict__) + "\n")
    return res


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="tufrad.generate")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"))
    a = ap.parse_args(argv[1:])
    try:
        names = a.cells or list(library())
        for n in names:
            r = write_cell(n, Path(a.out))
            print(f"{n}: {r.width_sites} sites, placer {r.status} (bound {r.bound_sites}), "
                  f"{r.seconds:.2f} s", flush=True)
    except (GenerateError, CdlError, PlaceError, RuleError, TemplateError) as e:
        print(f"tufrad.generate: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
