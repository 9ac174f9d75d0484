"""Builds the whole library and signs it off, printing progress as it goes:

  generate every cell (parallel) -> arrays -> LEF -> kit DRC (cells between taps,
  abutment array) -> kit LVS per cell (parallel) -> own hardening deck -> physical-only
  checks -> sensitive spacings re-measured -> XOR against the kit -> reports/cells.md

    python -m tufrad.build [--jobs N] [--out build] [--lef lef/tufrad.lef]
"""
from __future__ import annotations

import csv
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arrays, checks, lef, verify, xor
from .cdl import parse
from .generate import CELLS, ROOT, library, write_cell
from .rules import kit_root
from .template import load

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def log(msg: str):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def kit_areas() -> dict[str, float]:
    text = (kit_root() / KIT_LEF).read_text()
    out = {}
    for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S):
        out[m.group(1)] = float(m.group(2)) * float(m.group(3))
    return out


def _gen(args):
    name, out = args
    return write_cell(name, Path(out)).__dict__


def _lvs(args):
    name, build = args
    build = Path(build)
    g = arrays.lvs_wrap(name, build / "gds" / f"{name}.gds", build / "gds" / f"{arrays.TAP}.gds",
                        build / "lvs" / f"{name}.gds")
    r = checks.run_kit_lvs(g, CELLS / f"{name}.cdl", build / "lvs" / name, name,
                           arrays.split_rails(build / "gds" / f"{name}.gds", name))
    return name, r.match, r.devices, r.problems


def _drc(args):
    gds, run = args
    return dict(checks.run_kit_drc(Path(gds), Path(run)))


def build(out: Path, jobs: int, lef_out: Path | None, report: bool = True) -> int:
    t_start = time.monotonic()
    lib = library()
    names = list(lib)
    tpl = load()
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lvs").mkdir(parents=True, exist_ok=True)
    log(f"generating {len(names)} cells on {jobs} processes")
    t0 = time.monotonic()
    with ProcessPoolExecutor(jobs) as ex:
        results = {r["name"]: r for r in ex.map(_gen, [(n, str(out / "gds")) for n in names])}
    t_gen = time.monotonic() - t0
    for n in names:
        r = results[n]
        log(f"  {n}: {r['width_sites']} sites x {r.get('rows', 1)} rows, placer {r['status']} in {r['seconds']:.2f} s")
    log(f"generated in {t_gen:.1f} s; writing LEF and test arrays")
    text = lef.library_lef(out / "gds", lib, CELLS)
    (out / "lef").mkdir(exist_ok=True)
    (out / "lef" / "tufrad.lef").write_text(text)
    if lef_out:
        lef_out.parent.mkdir(parents=True, exist_ok=True)
        lef_out.write_text(text)
    lef_probs = lef.check_against_gds(text, out / "gds")
    log(f"  LEF pins against the drawn pin shapes: {len(lef_probs)} problems {lef_probs[:3] or ''}")
    bt = arrays.between_taps(names, out / "gds", out / "between_taps.gds")
    ab = arrays.abutment(names, out / "gds", out / "abutment.gds")

    log("kit DRC (run_drc.py --no_density) on cells between taps and on the abutment array")
    with ProcessPoolExecutor(min(jobs, 2 + len(names))) as ex:
        drc_f = [ex.submit(_drc, (str(bt), str(out / "drc" / "between_taps"))),
                 ex.submit(_drc, (str(ab), str(out / "drc" / "abutment")))]
        logic = [n for n in names if lib[n]["kind"] in ("logic", "antenna")]
        log(f"kit LVS (run_lvs.py) on {len(logic)} cells")
        lvs = {}
        for f in [ex.submit(_lvs, (n, str(out))) for n in logic]:
            n, ok, ndev, probs = f.result()
            lvs[n] = (ok, ndev, probs)
            log(f"  LVS {n}: {'match' if ok else 'MISMATCH ' + '; '.join(probs[:3])}")
        drc_bt, drc_ab = (f.result() for f in drc_f)
    log(f"  DRC between taps: {sum(drc_bt.values())} errors {drc_bt or ''}")
    log(f"  DRC abutment array: {sum(drc_ab.values())} errors {drc_ab or ''}")
    own = checks.run_own_deck(ab, out / "own")
    log(f"  own hardening deck on the abutment array: {sum(own.values())} errors {dict(own) or ''}")
    phys = {}
    for n in names:
        if lib[n]["kind"] in ("tap", "fill"):
            phys[n] = checks.physical_only(out / "gds" / f"{n}.gds", n, lib[n]["kind"])
            log(f"  physical-only check {n}: {'ok' if not phys[n] else '; '.join(phys[n])}")
    sens, spacing, own_sens = {}, {}, {}
    for n in names:
        c = parse(CELLS / f"{n}.cdl")
        if c.sensitive:
            sens[n] = verify.check(out / "gds" / f"{n}.gds", CELLS / f"{n}.cdl")
            spacing[n] = (c, verify.drain_spacings(out / "gds" / f"{n}.gds", n, c.sensitive))
        if c.separate:
            # SENS.a of the own deck on the cell between two taps, with the cell's own pairs
            # (the abutment array above runs the deck without pairs: node names repeat across cells)
            row = arrays.lvs_wrap(n, out / "gds" / f"{n}.gds", out / "gds" / f"{arrays.TAP}.gds",
                                  out / "own" / f"{n}.row.gds")
            own_sens[n] = dict(checks.run_own_deck(row, out / "own" / n, c.separate))
            log(f"  own deck SENS.a on {n} between taps ({', '.join(f'<{a}, {b}>' for a, b in c.separate)}): "
                f"{sum(own_sens[n].values())} errors {own_sens[n] or ''}")
    same = {n: xor.equal_kit_cells(out / "gds" / f"{n}.gds", n) for n in names}
    log(f"  XOR against the kit: {sum(bool(v) for v in same.values())} cells equal to a kit cell")

    # report
    areas = kit_areas()
    rows = []
    for n in names:
        r, spec = results[n], lib[n]
        w = r["width_sites"] * tpl.site / 1000
        area = w * r.get("rows", 1) * tpl.height / 1000
        kit = spec.get("kit")
        lv = lvs.get(n)
        if lv is None:
            lvs_txt = "no devices: physical check " + ("ok" if not phys.get(n) else "FAIL")
        else:
            lvs_txt = f"match ({lv[1]} devices)" if lv[0] else "MISMATCH"
        status = r["status"]
        if status.startswith("parts:"):
            # a composed cell: each part's width proven minimal; the split is the spec's
            per = [x.split(":") for x in status[6:].split("+")]
            ok = all(st == "OPTIMAL" for _, st in per)
            nr = r.get("rows", 1)
            placer = (f"{'optimal' if ok else 'FEASIBLE'} per part "
                      f"({'+'.join(w for w, _ in per)} sites{f' in {nr} rows' if nr > 1 else ''}, {r['seconds']:.2f} s)")
        elif status.startswith("OPTIMAL") and r["width_sites"] == r["bound_sites"]:
            placer = f"optimal ({r['seconds']:.2f} s)"
        elif status == "fixed":
            placer = "fixed width"
        else:
            placer = f"{status}, bound {r['bound_sites']} ({r['seconds']:.2f} s)"
        rows.append({
            "cell": n, "sites": r["width_sites"], "rows": r.get("rows", 1), "width_um": f"{w:.2f}", "area_um2": f"{area:.2f}",
            "placer": placer,
            "drc_between_taps": "0" if not drc_bt else "see log",
            "lvs": lvs_txt,
            "kit_cell": kit or "", "kit_area_um2": f"{areas[kit]:.2f}" if kit in areas else "",
            "ratio_to_kit": f"{area / areas[kit]:.2f}" if kit in areas else "",
            "xor": "differs" if not same[n] else "EQUAL " + ",".join(same[n]),
        })
    total = time.monotonic() - t_start
    if report:
        write_report(rows, drc_bt, drc_ab, own, total, t_gen, tpl, own_sens)
        write_hardening_report(rows, spacing, tpl)
    (out / "signoff.json").write_text(json.dumps({"rows": rows, "drc_between_taps": drc_bt, "drc_abutment": drc_ab, "own": dict(own), "lvs": {k: [v[0], v[1], v[2]] for k, v in lvs.items()}, "physical": phys, "sensitive": sens, "own_sens": own_sens, "xor": same}, indent=1))
    bad = (sum(drc_bt.values()) + sum(drc_ab.values()) + sum(own.values())
           + sum(not v[0] for v in lvs.values()) + sum(bool(v) for v in phys.values())
           + sum(bool(v) for v in sens.values()) + sum(sum(v.values()) for v in own_sens.values())
           + sum(bool(v) for v in same.values()) + len(lef_probs))
    log(f"library built and signed off in {total:.0f} s: {'all clean' if not bad else f'{bad} FAILURES'}")
    return 1 if bad else 0


# Published areas of the public 3.3 V library for this kit (retargeted from IHP's
# hand layout, 17-track 7.14 um row), as quoted in the project's brief.
PUBLIC_SEQ = {"dlhq_1": 102.8, "dfrbp_1": 157.7}
PUBLIC_33V = {"tuf_inv_1": 13.7, "tuf_nand2_1": 20.6, "tuf_nor2_1": 24.0, "tuf_dlhr_1": 102.8, "tuf_dfhr_1": 157.7}


def write_report(rows, drc_bt, drc_ab, own, total, t_gen, tpl, own_sens=None):
    rep = ROOT / "reports"
    rep.mkdir(exist_ok=True)
    with open(rep / "cells.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    lines = [
        "# Cells of the first release",
        "",
        f"Row: {tpl.tracks} tracks x {tpl.track/1000} um = {tpl.height/1000} um, site {tpl.site/1000} um. "
        "Generated by `make` (`python -m tufrad.build`); every number below is from that run.",
        "",
        "| cell | sites | rows | area um^2 | placer | kit DRC | kit LVS | kit cell | kit area | ratio | vs public 3.3 V | XOR vs kit |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        pub = PUBLIC_33V.get(r["cell"])
        pub_txt = f"{float(r['area_um2']) / pub:.2f} of {pub}" if pub else ""
        lines.append(f"| {r['cell']} | {r['sites']} | {r['rows']} | {r['area_um2']} | {r['placer']} | {r['drc_between_taps']} | "
                     f"{r['lvs']} | {r['kit_cell']} | {r['kit_area_um2']} | {r['ratio_to_kit']} | {pub_txt} | {r['xor']} |")
    lines += [
        "",
        f"* Kit DRC (`run_drc.py --no_density`): cells between tap cells {sum(drc_bt.values())} errors; "
        f"abutment array (every cell beside every other, mirrored in X, alternate rows flipped) "
        f"{sum(drc_ab.values())} errors.",
        f"* Own hardening deck on the abutment array (tap distance, ring width and closure): "
        f"{sum(own.values())} errors. Its SENS.a (drains of each `*.SEPARATE` pair at least "
        f"{tpl.sens_space / 1000} um apart) on each hardened cell between two tap cells, with that cell's pairs: "
        + ", ".join(f"{n} {sum(v.values())} errors" for n, v in (own_sens or {}).items()) + ".",
        "* Kit LVS: each cell between two tap cells, flattened, against its hand-written CDL; a match "
        "needs the log's \"Netlists match\", no error entry in the lvsdb and every port paired "
        "with the layout net of its name. Tap and fill cells have no devices, so no LVS verdict: "
        "they get the physical-only check (no gate; taps wired to their rails).",
        "* Placer: \"optimal\" means CP-SAT proved the width minimal in the row model of "
        "docs/engine.md (and the router took that placement or another of the same width); "
        "\"optimal per part\": a composed cell (tufrad/compose.py), each part's width proven "
        "minimal, the split into parts given by its spec.",
        "* Kit areas are the kit's thin-oxide 1.2 V cells (`sg13g2_stdcell` LEF SIZE); the ratio is ours over "
        "theirs. Public 3.3 V areas are as quoted in the project brief.",
        f"* Generating all cells took {t_gen:.1f} s; the whole build with sign-off took {total:.0f} s "
        f"on {os.cpu_count()} cores.",
        "",
    ]
    (rep / "cells.md").write_text("\n".join(lines))


def write_hardening_report(rows, spacing, tpl):
    """reports/hardening.md: per cell with sensitive pairs (from its CDL), every pair's
    drain spacing re-measured on the drawn GDS (tufrad.verify) beside the own rule."""
    by = {r["cell"]: r for r in rows}
    rule = tpl.sens_space / 1000
    kit = kit_areas()
    dl, df = kit["sg13g2_dlhq_1"], kit["sg13g2_dfrbp_1"]
    lines = ["# Hardened cells: sensitive drain spacings",
             "",
             "Generated by `make` (`python -m tufrad.build`). Pairs come from each cell's hand-written CDL "
             "(`*.SENSITIVE`, `*.SEPARATE`); spacings are the smallest distance between the two nodes' "
             f"source/drain diffusion, measured on the drawn GDS. The own rule SENS.a ({rule} um) binds the "
             "`*.SEPARATE` pairs (the placer keeps them apart and the build fails if one is closer); the other "
             f"pairs are reported. Areas: kit thin-oxide `sg13g2_dlhq_1` {dl:.2f} um^2, `sg13g2_dfrbp_1` "
             f"{df:.2f} um^2 (kit LEF); public 3.3 V dlhq_1 102.8 um^2, dfrbp_1 157.7 um^2 (as quoted in the brief).",
             ""]
    for n, (cell, d) in spacing.items():
        r = by[n]
        area = float(r["area_um2"])
        ntr = sum(1 for x in cell.devices if x.kind in "np")
        lines += [f"## {n}", "",
                  f"{r['sites']} sites x {r['rows']} row{'s' if r['rows'] > 1 else ''}, {area:.2f} um^2, "
                  f"{ntr} transistors; {area / dl:.2f}x sg13g2_dlhq_1, {area / df:.2f}x sg13g2_dfrbp_1"
                  + "".join(f", {area / a:.2f}x public 3.3 V {k}" for k, a in PUBLIC_SEQ.items()) + ".", "",
                  "| pair | drain spacing um | rule |", "|---|---|---|"]
        sep = {tuple(sorted(p)) for p in cell.separate}
        for (a, b), v in sorted(d.items(), key=lambda kv: (tuple(sorted(kv[0])) not in sep, kv[0])):
            val = "no drain" if v is None else f"{v / 1000:.3f}"
            bind = f">= {rule} (SENS.a)" if tuple(sorted((a, b))) in sep else "reported"
            lines.append(f"| <{a}, {b}> | {val} | {bind} |")
        lines.append("")
    (ROOT / "reports" / "hardening.md").write_text("\n".join(lines))


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="tufrad.build")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(ROOT / "build"))
    ap.add_argument("--lef", default=str(ROOT / "lef" / "tufrad.lef"))
    a = ap.parse_args(argv[1:])
    try:
        return build(Path(a.out), a.jobs, Path(a.lef) if a.lef else None)
    except Exception as e:  # one clear line, non-zero exit
        print(f"tufrad.build: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
