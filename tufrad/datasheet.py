"""One datasheet page per cell (docs/datasheets/<cell>.md) and an index (README.md),
derived from the committed views and the build, never typed by hand:

  cells/library.toml, cells/<cell>.cdl   kind, ports, devices, *.SENSITIVE/*.SEPARATE pairs
  lef/tufrad.lef                          SIZE (area, width in sites), CLASS
  liberty/<typ>.lib, liberty/<slow>.lib   function, pin capacitance, NLDM delays, leakage per state
  build/gds/<cell>.gds (make lib)         drain spacing of each sensitive pair (tufrad/verify.py),
                                          layout picture build/datasheets/<cell>.png (tufrad/picture.py)
  reports/upset.csv (make seu)            critical charge per node and pair on the extracted netlist

The markdown is deterministic (fixed formats, library order, repo-relative source names, no
dates); pictures are built, never committed.  Every input is read and every page rendered
before anything is written, and each page is written to a temporary name and renamed, so a
bad input leaves no half-written datasheet.

    python -m tufrad.datasheet [--out docs/datasheets] [--gds build/gds]
                               [--pictures build/datasheets | --no-pictures]
"""
from __future__ import annotations

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import verilog
from .cdl import CdlError, Cell, parse as parse_cdl
from .liberty import Group, LibertyError, parse as parse_liberty, table_values
from .spice import CORNERS

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "datasheets"
GDS = ROOT / "build" / "gds"
PICTURES = ROOT / "build" / "datasheets"
LEF = ROOT / "lef" / "tufrad.lef"
UPSET = ROOT / "reports" / "upset.csv"
CELLS = ROOT / "cells"
LIBS = {c: ROOT / "liberty" / f"{k.lib}.lib" for c, k in CORNERS.items()}
# the picture's path as the committed page links it (relative to docs/datasheets/)
PICTURE_LINK = "../../build/datasheets/{cell}.png"
PICTURE_PATH = "build/datasheets/{cell}.png"
EXCERPT = (0, 3, 6)        # rows/columns of the 7 x 7 NLDM tables shown: first, middle, last
TINY_PW = 0.01             # leakage below this (simulator noise, even negative) is shown as "< 0.01"


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- inputs

@dataclass
class Macro:
    name: str
    cls: str
    width: float      # um
    height: float     # um


@dataclass
class Views:
    library: dict[str, dict]
    lef: dict[str, Macro]
    site: tuple[float, float]          # SITE SIZE w, h (um)
    liberty: dict[str, dict[str, Group]]   # corner -> cell -> cell group
    cdl: dict[str, Cell]
    sens_space: int                    # nm, the own rule for *.SEPARATE pairs
    upset: dict[str, list[dict]]       # cell -> rows of reports/upset.csv on its extracted netlist


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"{path}: cannot read ({e.strerror})") from None


def read_lef(path: Path) -> tuple[dict[str, Macro], tuple[float, float]]:
    text = _read(path)
    site = re.search(r"^SITE \S+\n(.*?)^END ", text, re.S | re.M)
    ss = site and re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", site.group(1))
    if not ss:
        raise DatasheetError(f"{path}: no SITE with a SIZE")
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.S | re.M):
        body = m.group(2)
        s = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        c = re.search(r"^  CLASS ([^;]+?) ;", body, re.M)
        if not s or not c:
            raise DatasheetError(f"{path}: MACRO {m.group(1)} has no SIZE or CLASS")
        out[m.group(1)] = Macro(m.group(1), c.group(1), float(s.group(1)), float(s.group(2)))
    return out, (float(ss.group(1)), float(ss.group(2)))


def read_liberty(path: Path) -> dict[str, Group]:
    text = _read(path)
    try:
        lib = parse_liberty(text, str(path))
    except LibertyError as e:
        raise DatasheetError(str(e)) from None
    return {g.args[0]: g for g in lib.sub("cell")}


UPSET_COLUMNS = ("cell", "netlist", "corner", "phase", "stored", "target", "kind", "exposed", "critical_fC")


def read_upset(path: Path) -> dict[str, list[dict]]:
    """The extracted-netlist rows of `make seu`'s CSV, per cell."""
    import csv
    import io
    rows = list(csv.DictReader(io.StringIO(_read(path))))
    missing = [c for c in UPSET_COLUMNS if rows and c not in rows[0]]
    if not rows or missing:
        raise DatasheetError(f"{path}: not an upset table (no rows or no column {missing[:1]})")
    out: dict[str, list[dict]] = {}
    for i, r in enumerate(rows, 2):
        if r["netlist"] != "extracted":
            continue
        if r["corner"] not in CORNERS or not re.fullmatch(r"(>\s*)?\d+(\.\d+)?", r["critical_fC"] or ""):
            raise DatasheetError(f"{path}:{i}: bad corner or critical charge ({r['corner']!r}, {r['critical_fC']!r})")
        out.setdefault(r["cell"], []).append(r)
    return out


def load_views(library: dict[str, dict] | None = None, lef: Path = LEF, libs: dict[str, Path] | None = None,
               cells: Path = CELLS, cdl_paths: dict[str, Path] | None = None, upset: Path = UPSET) -> Views:
    """Reads every input; any missing or unreadable file raises DatasheetError naming it."""
    from .generate import GenerateError, library as read_library
    from .template import TemplateError, load as load_template
    try:
        lib = library if library is not None else read_library()
        tpl = load_template()
    except (GenerateError, TemplateError) as e:
        raise DatasheetError(str(e)) from None
    macros, site = read_lef(lef)
    liberty = {c: read_liberty(p) for c, p in (libs or LIBS).items()}
    cdl = {}
    for n in lib:
        p = (cdl_paths or {}).get(n, Path(cells) / f"{n}.cdl")
        if not Path(p).is_file():
            raise DatasheetError(f"{p}: cannot read (No such file or directory)")
        try:
            cdl[n] = parse_cdl(p)
        except CdlError as e:
            raise DatasheetError(str(e)) from None
    return Views(lib, macros, site, liberty, cdl, tpl.sens_space, read_upset(upset))


# ---------------------------------------------------------------- formatting

def _um(nm: int) -> str:
    return f"{nm / 1000:.2f}"


def _ps(ns: float) -> str:
    return f"{ns * 1000:.1f}"


def _ff(pf) -> str:
    return f"{float(pf) * 1000:.3f}"


def _pw(v) -> str:
    v = float(v)
    return f"< {TINY_PW:g}" if v < TINY_PW else f"{v:.4g}"


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    cell = lambda t: t.replace("|", "\\|")     # a Liberty '|' must not end a table cell
    return (["| " + " | ".join(map(cell, head)) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(map(cell, r)) + " |" for r in rows])


def _corner_title(c: str) -> str:
    k = CORNERS[c]
    return f"{c} ({k.vdd:g} V, {k.temp:g} C, `liberty/{k.lib}.lib`)"


# ---------------------------------------------------------------- sections

def _schematic(cell: Cell) -> list[str]:
    L = ["## Schematic (`cells/%s.cdl`, hand-written)" % cell.name, ""]
    L.append("Ports: " + ", ".join(f"{p} ({cell.directions[p].lower()})" for p in cell.ports) + ".")
    L.append("")
    if not cell.devices:
        L.append("No devices (rails and wells only).")
        return L
    rows = []
    for d in cell.devices:
        if d.kind in "np":
            t = d.nets
            rows.append([d.name, d.model, t["d"], t["g"], t["s"], t["b"], _um(d.w), _um(d.l), str(d.ng)])
        else:
            t = d.nets
            rows.append([d.name, d.model, f"anode {t['a']}", "", f"cathode {t['c']}", "",
                         _um(d.w), _um(d.l), str(d.ng)])
    L += _table(["device", "model", "drain", "gate", "source", "bulk", "W um", "L um", "ng"], rows)
    return L


def _outputs(g: Group) -> list[Group]:
    return [p for p in g.sub("pin") if p.attrs.get("direction") == "output"]


def _inputs(g: Group) -> list[str]:
    return [p.args[0] for p in g.sub("pin") if p.attrs.get("direction") == "input"]


def _state_model(g: Group) -> str:
    """One line for a storage cell's Liberty state model ('' if it has none)."""
    for f in g.sub("ff"):
        return f"flip-flop: IQ takes `{f.attrs.get('next_state')}` on the rising edge of `{f.attrs.get('clocked_on')}`"
    for f in g.sub("latch"):
        return f"latch: IQ follows `{f.attrs.get('data_in')}` while `{f.attrs.get('enable')}` is 1, holds otherwise"
    for f in g.sub("statetable"):
        return f"statetable on `{f.args[0]}`: IQ follows the inputs when they agree, holds otherwise"
    return ""


def _seq_function(g: Group) -> list[str]:
    L = [f"From the Liberty state model: {_state_model(g)}; "
         + "; ".join(f"{p.args[0]} = `{p.attrs.get('function', p.attrs.get('state_function'))}`"
                     for p in _outputs(g)) + "."]
    for f in g.sub("statetable"):
        ins = f.args[0].split()
        rows = [[x for part in row.split(":") for x in part.split()] for row in f.attrs["table"].split(",")]
        L += ["", "Statetable (L/H inputs, current state, next state; N: no change):", ""]
        L += _table(ins + ["IQ", "IQ next"], rows)
    return L


def _function(name: str, spec: dict, cell: Cell, typ: Group | None) -> list[str]:
    L = ["## Function", ""]
    if typ is not None and _state_model(typ):
        return L + _seq_function(typ)
    funcs: dict[str, str] = {}
    ins: list[str] = []
    src = ""
    if typ is not None:
        funcs = {p.args[0]: p.attrs["function"] for p in _outputs(typ) if "function" in p.attrs}
        ins = _inputs(typ)
        src = "Liberty `function`"
    try:
        fam = verilog.family(name)
    except verilog.VerilogError:
        fam = None
    if not funcs:
        if fam in verilog.FAMILIES:
            ins, funcs = verilog.FAMILIES[fam][0], dict(verilog.FAMILIES[fam][1])
            src = "Verilog model (`tufrad/verilog.py`)"
    if not funcs:
        if spec.get("kind") in ("tap", "fill", "antenna") or (fam in verilog.PHYSICAL):
            L.append(f"No logic function: physical cell (`{fam or spec.get('kind')}`).")
        else:
            L.append("**Missing:** no Liberty `function` and no Verilog model for this cell yet.")
        return L
    L.append(f"From the {src}: " + "; ".join(f"{o} = `{f}`" for o, f in funcs.items()) + ".")
    L.append("")
    outs = list(funcs)
    rows = []
    for vec in (verilog.vectors(ins)[: 2 ** len(ins)] if ins else [{}]):
        rows.append([str(vec[i]) for i in ins] + [str(verilog.evaluate(funcs[o], vec)) for o in outs])
    L += _table(ins + outs, rows)
    return L


def _size(name: str, spec: dict, v: Views) -> list[str]:
    L = ["## Size and LEF", ""]
    m = v.lef.get(name)
    if m is None:
        L.append(f"**Missing:** no MACRO {name} in `lef/tufrad.lef` (run `make lib`).")
        return L
    sites = m.width / v.site[0]
    sites_txt = str(round(sites)) if abs(sites - round(sites)) < 1e-6 else f"{sites:.3f} (not whole)"
    L += _table(["quantity", "value"], [
        ["size", f"{m.width:g} x {m.height:g} um"],
        ["area", f"{m.width * m.height:.2f} um^2"],
        ["width", f"{sites_txt} site{'' if sites_txt == '1' else 's'} of {v.site[0]:g} um"],
        ["LEF class", f"`{m.cls}`"],
        ["kind (cells/library.toml)", f"`{spec.get('kind')}`"],
    ])
    return L


def _pincaps(g: dict[str, Group]) -> list[str]:
    pins = [p.args[0] for p in g["typ"].sub("pin") if "capacitance" in p.attrs]
    L = ["## Pin capacitance", ""]
    if not pins:
        L.append("No input pins.")
        return L
    rows = []
    for pin in pins:
        row = [pin]
        for c in CORNERS:
            ps = g[c].sub("pin", pin) if c in g else []
            a = ps[0].attrs if ps else {}
            row.append(_ff(a["capacitance"]) if "capacitance" in a else "missing")
            row.append(f"{_ff(a['rise_capacitance'])} / {_ff(a['fall_capacitance'])}"
                       if "rise_capacitance" in a and "fall_capacitance" in a else "")
        rows.append(row)
    head = ["pin"]
    for c in CORNERS:
        head += [f"{c} fF", f"{c} rise / fall fF"]
    L += _table(head, rows)
    return L


def _delays(g: dict[str, Group]) -> list[str]:
    L = ["## Delay (NLDM excerpt)", ""]
    arcs = [(o.args[0], t) for o in _outputs(g["typ"]) for t in o.sub("timing")]
    if not arcs:
        L.append("No timing arcs.")
        return L
    L.append(f"Rows and columns {', '.join(str(i + 1) for i in EXCERPT)} of the 7 x 7 tables: input "
             "transition (20-80 %) down, output load across; delay 50 %-50 %, transition 20-80 %, "
             "ps, rise / fall.")
    for c in CORNERS:
        if c not in g:
            L += ["", f"**Missing:** no {c} corner."]
            continue
        for out, t0 in arcs:
            rel = t0.attrs["related_pin"]
            ts = [t for o in _outputs(g[c]) if o.args[0] == out for t in o.sub("timing")
                  if t.attrs.get("related_pin") == rel]
            if not ts:
                L += ["", f"**Missing:** arc {rel} -> {out} at the {c} corner."]
                continue
            t = ts[0]
            for what, rise, fall in (("delay", "cell_rise", "cell_fall"),
                                     ("output transition", "rise_transition", "fall_transition")):
                r, f = t.sub(rise)[0], t.sub(fall)[0]
                idx1 = [float(x) for x in r.attrs["index_1"][0].split(",")]
                idx2 = [float(x) for x in r.attrs["index_2"][0].split(",")]
                rv, fv = table_values(r), table_values(f)
                L += ["", f"{what}, {rel} -> {out} ({t.attrs.get('timing_sense', '')}), {_corner_title(c)}:", ""]
                head = ["slew ns \\ load pF"] + [f"{idx2[j]:g}" for j in EXCERPT]
                rows = [[f"{idx1[i]:g}"] + [f"{_ps(rv[i][j])} / {_ps(fv[i][j])}" for j in EXCERPT]
                        for i in EXCERPT]
                L += _table(head, rows)
    return L


def _checks(g: dict[str, Group]) -> list[str]:
    """Setup, hold (corner rows of the constraint tables) and minimum pulse width."""
    L = ["## Timing checks", ""]
    typ = g["typ"]
    cons = [(p.args[0], t) for p in typ.sub("pin") for t in p.sub("timing")
            if t.attrs.get("timing_type", "").startswith(("setup", "hold"))]
    L.append("Setup and hold of the data pin against the clock pin, ps, rise / fall constraint (D rising / "
             "falling), data slew down, clock slew across (20-80 %, ns); minimum pulse width of the clock.")
    for c in CORNERS:
        if c not in g:
            continue
        for pin, t0 in cons:
            tt = t0.attrs["timing_type"]
            ts = [t for p in g[c].sub("pin", pin) for t in p.sub("timing") if t.attrs.get("timing_type") == tt]
            if not ts:
                L += ["", f"**Missing:** {tt} of {pin} at the {c} corner."]
                continue
            r, f = ts[0].sub("rise_constraint")[0], ts[0].sub("fall_constraint")[0]
            i1 = [float(x) for x in r.attrs["index_1"][0].split(",")]
            i2 = [float(x) for x in r.attrs["index_2"][0].split(",")]
            rv, fv = table_values(r), table_values(f)
            L += ["", f"{tt}, {pin} against {ts[0].attrs['related_pin']}, {_corner_title(c)}:", ""]
            L += _table(["data \\ clock slew ns"] + [f"{x:g}" for x in i2],
                        [[f"{i1[i]:g}"] + [f"{_ps(rv[i][j])} / {_ps(fv[i][j])}" for j in range(len(i2))]
                         for i in range(len(i1))])
    rows = []
    for p in typ.sub("pin"):
        for k in ("high", "low"):
            if f"min_pulse_width_{k}" in p.attrs:
                rows.append([f"{p.args[0]} {k}"] + [
                    _ps(float(g[c].sub("pin", p.args[0])[0].attrs[f"min_pulse_width_{k}"])) if c in g else "missing"
                    for c in CORNERS])
    if rows:
        L += ["", "Minimum pulse width (50 %-50 %), ps:", ""]
        L += _table(["pin"] + [f"{c} ps" for c in CORNERS], rows)
    return L


def _leakage(g: dict[str, Group]) -> list[str]:
    L = ["## Leakage per state", "",
         f"pW, from the Liberty `leakage_power` groups; values under {TINY_PW:g} pW (simulator noise, "
         "including negative ones) are shown as \"< 0.01\".", ""]
    states: list[str] = []
    for c in CORNERS:
        for lp in g[c].sub("leakage_power") if c in g else []:
            if lp.attrs.get("when") not in states:
                states.append(lp.attrs.get("when"))
    rows = []
    for s in states:
        row = [f"`{s}`"]
        for c in CORNERS:
            vals = [lp.attrs["value"] for lp in g[c].sub("leakage_power") if lp.attrs.get("when") == s] \
                if c in g else []
            row.append(_pw(vals[0]) if vals else "missing")
        rows.append(row)
    rows.append(["mean (`cell_leakage_power`)" if states else "all states (`cell_leakage_power`)"]
                + [_pw(g[c].attrs["cell_leakage_power"]) if c in g and "cell_leakage_power" in g[c].attrs
                   else "missing" for c in CORNERS])
    L += _table(["state"] + [f"{c} pW" for c in CORNERS], rows)
    return L


def _hardening(cell: Cell, gds_dir: Path, sens_space: int) -> list[str]:
    L = ["## Sensitive node pairs", ""]
    if not cell.sensitive:
        L.append("None: the CDL has no `*.SENSITIVE` / `*.SEPARATE` pairs.")
        return L
    from .verify import drain_spacings
    gds = Path(gds_dir) / f"{cell.name}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds}: cannot read (No such file or directory; run `make lib`)")
    d = drain_spacings(gds, cell.name, cell.sensitive)
    sep = {tuple(p) for p in cell.separate} | {tuple(p[::-1]) for p in cell.separate}
    rows = []
    for a, b in cell.sensitive:
        m = d[(a, b)]
        kept = (a, b) in sep
        meas = "no drain in the layout" if m is None else _um(m)
        verdict = ""
        if kept:
            verdict = "kept" if m is not None and m >= sens_space else "**VIOLATED**"
        rows.append([f"{a}:{b}", "SEPARATE" if kept else "SENSITIVE", meas,
                     _um(sens_space) if kept else "", verdict])
    L.append("Smallest distance between the source/drain diffusions of the two nodes, measured on "
             "the generated GDS (`tufrad/verify.py drain_spacings`); `*.SEPARATE` pairs must keep the "
             "own rule SENS.a.")
    L.append("")
    L += _table(["pair", "CDL", "measured um", "required um", ""], rows)
    return L


def _critical(name: str, rows: list[dict]) -> list[str]:
    """Critical charge per struck node and pair, per hold phase, corner and stored value."""
    L = ["## Critical charge", ""]
    if not rows:
        L.append("Not swept: `make seu` sweeps the storage cells only (reports/upset.md).")
        return L
    L += ["Upset sweeps on the extracted netlist (`make seu`, tufrad/seu.py; method, strike and "
          "verdicts in reports/upset.md): the smallest charge per node, in fC, that upset the cell "
          "(a double-exponential strike, 2 ps / 10 ps, in the direction that flips the stored value; a "
          "pair struck together with that charge on each node). \"> 200\": not upset by the largest "
          "charge tried. Exposed: wired to the output in that phase, so a strike there shows on it.", ""]
    cols = [(c, v) for c in CORNERS for v in ("0", "1")]
    for kind in ("node", "pair"):
        keys = list(dict.fromkeys((r["phase"], r["target"]) for r in rows if r["kind"] == kind))
        if not keys:
            continue
        val = {(r["phase"], r["target"], r["corner"], r["stored"]): r for r in rows if r["kind"] == kind}
        table = []
        for ph, tgt in keys:
            got = [val.get((ph, tgt, c, v)) for c, v in cols]
            exposed = "yes" if any(g and g["exposed"] == "1" for g in got) else ""
            table.append([tgt, ph, exposed] + [(g["critical_fC"].replace(">", "> ") if g else "-") for g in got])
        L += _table([kind, "phase", "exposed"] + [f"{c}, stored {v}" for c, v in cols], table) + [""]
    return L[:-1]


def render(name: str, v: Views, gds_dir: Path = GDS, pending: dict[str, str] | None = None) -> str:
    spec, cell = v.library[name], v.cdl[name]
    if pending is None:
        from .char import PENDING as pending
    g = {c: v.liberty[c][name] for c in CORNERS if name in v.liberty.get(c, {})}
    L = [f"# {name}", "",
         "<!-- Generated by `python -m tufrad.datasheet` (make datasheets) from cells/library.toml, "
         f"cells/{name}.cdl, lef/tufrad.lef, the Liberty files and the build. Do not edit. -->", ""]
    missing = []
    for c in CORNERS:
        if c not in g:
            missing.append(f"`liberty/{CORNERS[c].lib}.lib`")
    if missing:
        why = pending.get(name)
        L.append(f"**Not characterized yet:** not in {' and '.join(missing)}"
                 + (f" ({why})" if why else " (run `make char`)")
                 + ". Missing here: function, pin capacitance, delay and leakage.")
        L.append("")
    L += ["## Layout", "",
          f"![layout of {name}]({PICTURE_LINK.format(cell=name)})", "",
          f"The picture is built, not committed: `make datasheets` draws `{PICTURE_PATH.format(cell=name)}` "
          f"from `build/gds/{name}.gds` (`make lib`) with `tufrad/picture.py`.", ""]
    L += _size(name, spec, v) + [""]
    L += _schematic(cell) + [""]
    L += _function(name, spec, cell, g.get("typ")) + [""]
    if "typ" in g:
        L += _pincaps(g) + [""]
        L += _delays(g) + [""]
        if _state_model(g["typ"]) and g["typ"].sub("ff") + g["typ"].sub("latch"):
            L += _checks(g) + [""]
        L += _leakage(g) + [""]
    L += _hardening(cell, gds_dir, v.sens_space)
    if cell.sensitive or name in v.upset:
        L += [""] + _critical(name, v.upset.get(name, []))
    return "\n".join(L) + "\n"


def index(names: list[str], v: Views) -> str:
    L = ["# Datasheets", "",
         "<!-- Generated by `python -m tufrad.datasheet` (make datasheets). Do not edit. -->", "",
         "One page per cell of `cells/library.toml`, generated from the committed CDL, LEF and Liberty "
         "and the build. Layout pictures are built into `build/datasheets/` by `make datasheets`.", ""]
    rows = []
    for n in names:
        m = v.lef.get(n)
        g = v.liberty.get("typ", {}).get(n)
        fn = ""
        if g is not None:
            fn = _state_model(g) or "; ".join(f"{p.args[0]} = `{p.attrs['function']}`" for p in _outputs(g)
                                             if "function" in p.attrs)
        rows.append([f"[{n}]({n}.md)", f"`{v.library[n].get('kind')}`",
                     f"`{m.cls}`" if m else "missing",
                     f"{round(m.width / v.site[0])}" if m else "", f"{m.width * m.height:.2f}" if m else "",
                     fn, "yes" if all(n in v.liberty.get(c, {}) for c in CORNERS) else "**no**"])
    L += _table(["cell", "kind", "LEF class", "sites", "area um^2", "function", "characterized"], rows)
    return "\n".join(L) + "\n"


def render_all(v: Views, gds_dir: Path = GDS) -> dict[str, str]:
    names = list(v.library)
    out = {f"{n}.md": render(n, v, gds_dir) for n in names}
    out["README.md"] = index(names, v)
    return out


# ---------------------------------------------------------------- output

def write_pages(pages: dict[str, str], out: Path):
    """Each page to a temporary name, then renamed; pages of cells no longer in the library removed."""
    out.mkdir(parents=True, exist_ok=True)
    tmps = []
    try:
        for fn, text in pages.items():
            tmp = out / f".{fn}.{os.getpid()}.tmp"
            tmp.write_text(text)
            tmps.append((tmp, out / fn))
        for tmp, dst in tmps:
            tmp.replace(dst)
    finally:
        for tmp, _ in tmps:
            tmp.unlink(missing_ok=True)
    for stale in out.glob("*.md"):
        if stale.name not in pages:
            stale.unlink()


def pictures(names: list[str], gds_dir: Path, out: Path):
    from .picture import png
    out.mkdir(parents=True, exist_ok=True)
    for n in names:
        gds = Path(gds_dir) / f"{n}.gds"
        if not gds.is_file():
            raise DatasheetError(f"{gds}: cannot read (No such file or directory; run `make lib`)")
    for n in names:
        tmp = out / f".{n}.{os.getpid()}.tmp.png"
        png(Path(gds_dir) / f"{n}.gds", tmp, cell=n)
        if not tmp.is_file():
            raise DatasheetError(f"{out / (n + '.png')}: picture not written")
        tmp.replace(out / f"{n}.png")


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="tufrad.datasheet")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--gds", default=str(GDS))
    ap.add_argument("--pictures", default=str(PICTURES))
    ap.add_argument("--no-pictures", action="store_true")
    ap.add_argument("--lef", default=str(LEF))
    ap.add_argument("--upset", default=str(UPSET), help="reports/upset.csv of `make seu`")
    for c in CORNERS:
        ap.add_argument(f"--lib-{c}", default=str(LIBS[c]))
    a = ap.parse_args(argv[1:])
    t0 = time.monotonic()
    try:
        v = load_views(lef=Path(a.lef), libs={c: Path(getattr(a, f"lib_{c}")) for c in CORNERS},
                       upset=Path(a.upset))
        pages = render_all(v, Path(a.gds))
        if not a.no_pictures:
            pictures(list(v.library), Path(a.gds), Path(a.pictures))
        write_pages(pages, Path(a.out))
    except (DatasheetError, LibertyError, CdlError) as e:
        print(f"tufrad.datasheet: error: {e}", file=sys.stderr)
        return 1
    print(f"tufrad.datasheet: {len(pages) - 1} datasheets in {a.out}"
          + ("" if a.no_pictures else f", pictures in {a.pictures}") + f" ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
