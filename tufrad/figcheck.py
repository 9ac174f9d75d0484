"""An independent re-simulation of the figures the project reports.

Four kinds of figure, each against a bench or a reading of its own:

* **FO4 of tuf_inv_1** (reports/characterization.md, "FO4 delay of tuf_inv_1"), typ and slow:
  a chain of three extracted tuf_inv_1, each driving the next plus three more copies (the last:
  three copies), its input a linear 0-100 % edge of FO4_EDGE; rise (fall) is the middle stage's
  output crossing VDD/2 rising (falling) after its input crossed it, each crossing found by its
  own WHEN measurement; FO4 their mean.  Rise, fall and FO4 within `fo4_rel` of the bench, and
  the printed FO4 the mean of the printed rise and fall to its digits.
* **The kit-cell harness leakage** (same report, "The same harness on the kit's cells"):
  sg13g2_inv_1 with A = 0 and A = VDD, sg13g2_tiehi and sg13g2_decap_4 from the kit's CDL (M cards
  as the kit's X subcircuits), one DC operating point per kit corner (tufrad.spice.KIT_CORNERS),
  power drawn from every source (the supply and the input); within `leakage_rel`.  The table's
  "kit Liberty" column must be the kit's Liberty file (read here: leakage per `when`, cell
  leakage, pin capacitance, the timing tables at the printed point) and its "harness / kit"
  column the printed harness value over that, both to the printed digits.
* **Cells at a glance** (same report): every row's pin capacitance, delay and transition rise /
  fall (at the point the section states: input 0.2 ns, load 0.02 pF x the drive of the cell's
  name) and leakage must be the committed Liberty's (liberty/*.lib, read with tufrad.liberty) to
  the printed digits; a Liberty leakage of 0 stands for anything under `leak_zero` (the writer's
  resolution).  No simulation here: those Liberty middle points are themselves re-simulated by
  tufrad/libcheck.py, so this text comparison closes the loop from the report to a bench.
* **Critical charges** (reports/upset.csv, extracted rows): per hardened cell one node and one
  pair, at typ and slow (TARGETS).  The strike bench follows the definitions of the top of
  reports/upset.md (required there word for word, DEFINITIONS: a changed definition stops the
  check): a double-exponential current, tau1 = 2 ps, tau2 = 10 ps, here a PWL source sampled
  from the analytic pulse (its corners are the simulator's breakpoints) scaled to the charge and
  integrated back through a 0 V meter (within 1 %); a node holding 1 pulled low, one holding 0
  high (sides read from an unstruck baseline run just before the strike); a pair struck with the
  same charge at the same time; the latch written from the DC point with GATE = 1, GATE falls at
  0.2 ns, D flips at 0.5 ns, strike at 1 ns, look to 3 ns; the flip-flop's slave phase: CLK up at
  0.1 ns, down at 1 ns, D flips at 2.1 ns, strike at 2.8 ns, look to 5.8 ns; 0.1 ns edges,
  output unloaded.  Upset: the output crosses VDD/2 after the strike or does not end within 10 %
  of VDD of its stored level.  Two simulations per target: at (1 - qcrit_rel) x the reported
  critical charge the output must survive, at (1 + qcrit_rel) x it must upset (plus one unstruck
  run per cell, corner and stored value, which gives the nodes' sides and must keep Q).
  The 100 ms long hold of the report is not repeated: it can only turn a survived strike into an
  upset.  For these targets the upset already shows inside the window (this bench, bisected on
  the window alone, upsets at 0.990-1.001 x the reported charges, both stored values, both
  corners), so the report's critical charge is not one that only the long hold finds; and the
  report's own sweep held through the long hold at its largest survived charge, which must be at
  least (1 - t) x the critical charge (a disagreement otherwise; within its 2 % bracket it is).

Nothing is taken from the characterizer or the sweeps (tufrad/char.py, charreport.py,
latchsim.py, seu.py): only tufrad.extract (the extraction and its CDL checks), the corners,
Deck, runner and formatting of tufrad.spice, the Liberty and CDL readers, the layer table and
the spec.  Internal nodes of
the storage cells are named as the layout labels them (TufradSens texts copied onto Activ before
Magic, docs/hardening.md), and each labelled net's devices must be its CDL net's.

Tolerances: the spec's [figcheck] section (tech/spec.toml).  Results are kept per deck in
`<work>/cache` (keyed by the deck's text; netlists by content), so a changed report re-runs only
the simulations its changed figures move (a critical charge).

    python -m tufrad.figcheck --gds build/gds --work build/figcheck [--jobs N]
                              [--char FILE] [--upset FILE] [--upset-md FILE]

prints one line per disagreement and a summary line; exit 1 on any disagreement, 2 with one
line naming the file and the cause on bad input.
"""
from __future__ import annotations

import argparse
import csv
import fcntl
import hashlib
import io
import json
import math
import re
import resource
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from . import extract, spice
from .cdl import CdlError, parse as parse_cdl
from .liberty import Group, LibertyError, parse as parse_liberty
from .spec import SpecError, load as load_spec
from .spice import CORNERS, KIT_CORNERS, Deck, fmt, instance

ROOT = Path(__file__).resolve().parent.parent
CHAR_REPORT = ROOT / "reports" / "characterization.md"
UPSET_CSV = ROOT / "reports" / "upset.csv"
UPSET_MD = ROOT / "reports" / "upset.md"
LIBERTY_DIR = ROOT / "liberty"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/{}.lib"
VERSION = 1                 # of the benches: part of every cached result's key
KINDS = ("fo4", "kit", "glance", "upset")

# FO4 bench (stimulus and numerics; the definition is the report's)
FO4_CELL = "tuf_inv_1"
FO4_EDGE = 0.2e-9           # s, 0-100 %: stage 1 reshapes it (0.05 .. 0.3 ns moved the middle stage 0.6 %)
FO4_TIMES = (1e-9, 4e-9, 7e-9)   # s: input rises, falls, end
FO4_TMAX = 1e-12            # s (0.25 .. 5 ps moved the middle stage by 0.05 %)

# kit harness
KIT_OPTIONS = "abstol=1e-15"     # pA currents: converge on fA (the default abstol is 1 pA)

# upset targets: (cell, phase, stored value of Q, struck nodes); both corners each
TARGETS = (("tuf_dlhr_1", "hold", 0, ("Q",)), ("tuf_dlhr_1", "hold", 0, ("N3", "QB")),
           ("tuf_dfhr_1", "slave", 1, ("Q",)), ("tuf_dfhr_1", "slave", 1, ("N6", "QB")))
TAU1, TAU2 = 2e-12, 10e-12  # s
EDGE = 0.1e-9               # s, 0-100 % input edges
T_PRE = 10e-12              # s before the strike: node sides read there
STRIKE_TMAX = 10e-12        # s: away from the pulse (whose PWL corners are breakpoints); 4 ps gave the same verdicts
STRIKE_OPTIONS = "method=gear"   # strikes drive nodes past the rails; the trapezoidal rule gave the same verdicts
CHARGE_TOL = 0.01           # the delivered charge (integrated through the meter) within 1 %
# the report's definitions this bench implements (reports/upset.md, top section, whitespace and
# ** emphasis ignored); one missing stops the check, so a changed definition is seen
DEFINITIONS = (
    "tau1 = 2 ps, tau2 = 10 ps",
    "a node holding 1 is pulled low (n-drain strike), a node holding 0 high (p-drain strike)",
    "Pairs: the same charge on both nodes at the same time, each in its upsetting direction",
    "written from a DC point with GATE = 1, D = stored value; GATE falls at 0.2 ns, D flips to the "
    "other value at 0.5 ns, strike at 1 ns",
    "D = stored value, CLK rises at 0.1 ns (Q takes D) and falls at 1 ns, D flips to the other "
    "value at 2.1 ns, strike at 2.8 ns",
    "We look 2 ns after the strike (flip-flop: 2 ns after the master phase's falling edge, 3 ns "
    "after the strike, in both phases). Outputs unloaded.",
    "the output (Q, Y) never crossed mid-rail after the strike, is within 10 % of VDD of its stored "
    "level at the end",
)
TIMELINE = {   # cell -> (input waveforms as (pin, [(t s, level)]) with D's levels for stored 0, t strike, t end)
    "tuf_dlhr_1": ({"GATE": [(0, 1), (0.2e-9, 1), (0.2e-9 + EDGE, 0)],
                    "D": [(0, 0), (0.5e-9, 0), (0.5e-9 + EDGE, 1)]}, 1.0e-9, 3.0e-9),
    "tuf_dfhr_1": ({"CLK": [(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, 1), (1.0e-9, 1), (1.0e-9 + EDGE, 0)],
                    "D": [(0, 0), (2.1e-9, 0), (2.1e-9 + EDGE, 1)]}, 2.8e-9, 5.8e-9),
}


class FigError(Exception):
    """Bad input: one line naming the file and the cause."""


def tolerances() -> dict[str, float]:
    return dict(load_spec().section("figcheck"))


# ---------------------------------------------------------------- printed numbers

_NUM = re.compile(r"[-+]?(\d+)(?:\.(\d*))?(?:[eE]([-+]?\d+))?")


@dataclass(frozen=True)
class Printed:
    text: str
    value: float
    unit: float             # of its last printed digit


def printed(text: str, where: str) -> Printed:
    t = text.strip().strip("*").strip()
    m = _NUM.fullmatch(t)
    if not m:
        raise FigError(f"{where}: {text.strip()!r} is not a number")
    return Printed(t, float(t), 10.0 ** (int(m.group(3) or 0) - len(m.group(2) or "")))


def rounds_to(p: Printed, x: float, tol: dict) -> bool:
    """The printed figure is x rounded to its digits (a tie either way)."""
    return abs(p.value - x) <= tol["printed"] * p.unit + 1e-9 * max(abs(x), p.unit)


def within(bench: float, p: Printed, rel: float) -> bool:
    return abs(p.value - bench) <= rel * abs(bench)


def _pct(p: float, bench: float) -> str:
    return f"{(p / bench - 1) * 100:+.1f} %" if bench else "bench 0"


# ---------------------------------------------------------------- markdown

def section(text: str, path: Path, title: str, level: int = 2) -> list[str]:
    """The lines under the heading `title` (its level), up to the next heading of that level or above."""
    head = "#" * level + " " + title
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if ln.strip() == head]
    if len(at) != 1:
        raise FigError(f"{path}: section '{head}' " + ("missing" if not at else f"appears {len(at)} times"))
    out = []
    for ln in lines[at[0] + 1:]:
        m = re.match(r"(#+) ", ln)
        if m and len(m.group(1)) <= level:
            break
        out.append(ln)
    return out


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip()[1:-1].split("|")]


def table(lines: list[str], path: Path, where: str, header: list[str]) -> list[list[str]]:
    """The rows of the first table whose header starts with `header`."""
    blocks, cur = [], []
    for ln in lines + [""]:
        if ln.strip().startswith("|") and ln.strip().endswith("|"):
            cur.append(ln)
        elif cur:
            blocks.append(cur)
            cur = []
    for b in blocks:
        head = _cells(b[0])
        if head[:len(header)] != header:
            continue
        if len(b) < 2 or not all(re.fullmatch(r":?-+:?", c) for c in _cells(b[1])):
            raise FigError(f"{path}: {where}: table without its separator line")
        rows = [_cells(r) for r in b[2:]]
        for r in rows:
            if len(r) != len(head):
                raise FigError(f"{path}: {where}: row '| {' | '.join(r)} |' has {len(r)} columns, "
                               f"the header {len(head)}")
        return rows
    raise FigError(f"{path}: {where}: no table with columns '{' | '.join(header)}'")


# ---------------------------------------------------------------- simulation runs, cached

def _sha(data: bytes | str) -> str:
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


@contextmanager
def _flock(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


class Runner:
    """ngspice runs keyed by their deck (work paths taken out), kept in <work>/cache; at most
    `jobs` at a time across every process sharing the work folder (slot locks)."""

    def __init__(self, work: Path, gds: Path, jobs: int = 1):
        self.work, self.gds, self.jobs = Path(work).resolve(), Path(gds), max(1, jobs)
        self.sims = self.reused = 0
        self._lock = threading.Lock()
        self._x: dict[tuple, extract.Extracted] = {}

    def stash(self, text: str, suffix: str) -> Path:
        """A netlist file named by its content (so decks name their netlists by content)."""
        p = self.work / "nets" / f"{_sha(text)[:20]}{suffix}"
        if not p.is_file():
            p.parent.mkdir(parents=True, exist_ok=True)
            tmp = p.with_name(f"{p.name}.{threading.get_ident()}.tmp")
            tmp.write_text(text)
            tmp.replace(p)
        return p

    @contextmanager
    def _slot(self):
        d = self.work / "slots"
        d.mkdir(parents=True, exist_ok=True)
        while True:
            for i in range(self.jobs):
                fh = open(d / f"{i}.lock", "w")
                try:
                    fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    fh.close()
                    continue
                try:
                    yield
                finally:
                    fcntl.flock(fh, fcntl.LOCK_UN)
                    fh.close()
                return
            time.sleep(0.05)

    def run(self, deck: Deck, stem: str) -> dict[str, float]:
        key = _sha(f"figcheck bench {VERSION}\n" + deck.text().replace(str(self.work), "<work>"))
        path = self.work / "cache" / f"{key}.json"
        with _flock(path.with_suffix(".lock")):
            if path.is_file():
                with self._lock:
                    self.reused += 1
                return json.loads(path.read_text())
            with self._slot():
                res = spice.run(deck, self.work / "sims", f"{stem}-{key[:10]}")
            tmp = path.with_suffix(".tmp")
            tmp.write_text(json.dumps(res))
            tmp.replace(path)
            with self._lock:
                self.sims += 1
            return res

    # ---- extraction (tufrad.extract, as tufrad/libcheck.py calls it), once per GDS content
    def _gds_key(self, cell: str) -> str:
        from .arrays import TAP
        h = hashlib.sha256()
        for n in (cell, TAP):
            p = self.gds / f"{n}.gds"
            if not p.is_file():
                raise FigError(f"{p}: GDS missing (run `make lib`)")
            h.update(p.read_bytes())
        return h.hexdigest()[:12]

    def extracted(self, cell: str, labels: bool = False) -> extract.Extracted:
        """The cell's Magic netlist (between two taps, checked against its CDL); with `labels`
        the layout's sensitive-node texts copied onto Activ first, so Magic names those nets."""
        k = (cell, labels)
        with self._lock:
            if k in self._x:
                return self._x[k]
        d = self.work / "extract" / f"{cell}-{'labels-' if labels else ''}{self._gds_key(cell)}"
        try:
            with _flock(d.with_suffix(".lock")):
                net = d / f"{cell}.spice"
                if not net.is_file():
                    if labels:
                        _labelled_magic(cell, self.gds, d)
                    else:
                        extract.extract(cell, self.gds, d)
                x = extract.parse_spice(net)
        except extract.ExtractError as e:
            raise FigError(str(e)) from None
        p = extract.device_problems(x) + extract.compare_with_cdl(x, extract.CELLS / f"{cell}.cdl")
        if p:
            raise FigError(p[0])
        with self._lock:
            self._x[k] = x
        return x


def _labelled_magic(cell: str, gds: Path, work: Path) -> Path:
    import klayout.db as db
    from .layers import TUFRAD_SENS, layer
    work.mkdir(parents=True, exist_ok=True)
    g = extract.wrap(cell, gds, work / f"{cell}.wrap.gds")
    ly = db.Layout()
    ly.read(str(g))
    top = ly.cell(cell)
    src, dst = ly.layer(*TUFRAD_SENS), ly.layer(*layer("Activ"))
    for it in top.begin_shapes_rec(src):
        if it.shape().is_text():
            top.shapes(dst).insert(it.shape().text.transformed(it.trans()))
    ly.write(str(g))
    return extract.run_magic(g, cell, work)


def label_problems(x: extract.Extracted, cdl: Path, nodes: list[str]) -> list[str]:
    """Each labelled node is a net of the extraction whose devices (model, terminal, L: summed W)
    are those of the CDL's net of that name."""
    try:
        cell = parse_cdl(cdl)
    except CdlError as e:
        return [str(e)]
    role = {"d": "sd", "s": "sd", "g": "g", "b": "b"}
    p = []
    for n in nodes:
        want: Counter = Counter()
        for d in cell.devices:
            for t, net in d.nets.items():
                if net == n:
                    want[(d.model, role.get(t, t), d.l)] += d.w
        got: Counter = Counter()
        for d in x.devices:
            for t, net in zip("dgsb", d.nets):
                if net == n:
                    got[(d.model, role[t], round(d.params.get("l", 0) * 1e9))] += round(d.params.get("w", 0) * 1e9)
        if not got:
            p.append(f"{x.path}: no net {n} (the layout's label of that node)")
        elif got != want:
            p.append(f"{x.path}: the net labelled {n} has devices {dict(got)}, its CDL net {dict(want)}")
    return p


# ---------------------------------------------------------------- Liberty helpers

def _lib_units(lib: Group, path: Path) -> dict[str, float]:
    """ps per time unit, fF per capacitance unit, pW per leakage unit."""
    a = lib.attrs
    try:
        tm = re.fullmatch(r"(\d*\.?\d+)(ps|ns)", str(a["time_unit"]).replace(" ", ""))
        cap = a["capacitive_load_unit"]
        lk = re.fullmatch(r"(\d*\.?\d+)(fW|pW|nW|uW)", str(a["leakage_power_unit"]).replace(" ", ""))
        cu = {"ff": 1.0, "pf": 1e3}[str(cap[1]).lower()]
        return {"ps": float(tm.group(1)) * {"ps": 1.0, "ns": 1e3}[tm.group(2)],
                "fF": float(cap[0]) * cu,
                "pW": float(lk.group(1)) * {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6}[lk.group(2)]}
    except (KeyError, AttributeError, IndexError, TypeError, ValueError):
        raise FigError(f"{path}: time, capacitance or leakage unit missing or unknown") from None


def read_lib(path: Path) -> tuple[Group, dict[str, Group], dict[str, float]]:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise FigError(f"{path}: cannot read ({e.strerror})") from None
    try:
        lib = parse_liberty(text, str(path))
    except LibertyError as e:
        raise FigError(str(e)) from None
    return lib, {g.args[0]: g for g in lib.sub("cell")}, _lib_units(lib, Path(path))


def _floats(v) -> list[float]:
    s = v[0] if isinstance(v, list) else v
    return [float(x) for x in str(s).split(",")]


def table_at(lib: Group, tab: Group, slew: float, load: float) -> float | None:
    """A timing table's value at exactly (input transition, output load) in Liberty units;
    None where the table has no such point."""
    tmpl = next((t for t in lib.sub("lu_table_template") if t.args and t.args[0] == tab.args[0]), None)
    if tmpl is None:
        return None
    want = {"input_net_transition": slew, "total_output_net_capacitance": load}
    pos = []
    for k in (1, 2):
        var = tmpl.attrs.get(f"variable_{k}")
        idx = tab.attrs.get(f"index_{k}", tmpl.attrs.get(f"index_{k}"))
        if var not in want or idx is None:
            return None
        hit = [i for i, x in enumerate(_floats(idx)) if abs(x - want[var]) <= 1e-6 * abs(want[var])]
        if not hit:
            return None
        pos.append(hit[0])
    rows = [_floats(r) for r in (tab.attrs["values"] if isinstance(tab.attrs["values"], list)
                                 else [tab.attrs["values"]])]
    return rows[pos[0]][pos[1]]


_CONSTRAINTS = re.compile(r"(setup|hold|recovery|removal|skew|nochange|min_pulse|minimum_period|non_seq)")


def arcs(cell: Group) -> dict[str, list[Group]]:
    """Delay arcs (timing groups that are not checks) by related pin."""
    out: dict[str, list[Group]] = {}
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            if _CONSTRAINTS.match(str(t.attrs.get("timing_type", "combinational"))):
                continue
            out.setdefault(str(t.attrs.get("related_pin", "")), []).append(t)
    return out


def in_caps(cell: Group) -> dict[str, float]:
    return {p.args[0]: float(p.attrs["capacitance"]) for p in cell.sub("pin")
            if p.attrs.get("direction") == "input" and "capacitance" in p.attrs}


# ---------------------------------------------------------------- 1. FO4

FO4_HEADER = ["cell", "corner", "rise ps", "fall ps", "FO4 ps"]


def read_fo4(text: str, path: Path) -> dict[str, tuple[Printed, Printed, Printed]]:
    """corner -> (rise, fall, FO4) of tuf_inv_1 (extracted)."""
    rows = table(section(text, path, "FO4 delay of tuf_inv_1"), path, "FO4 delay of tuf_inv_1", FO4_HEADER)
    out = {}
    for r in rows:
        if r[0] != f"{FO4_CELL} (extracted)":
            continue
        where = f"{path}: FO4 row {r[1]!r}"
        m = re.fullmatch(r"(\w+) (\S+) V (\S+) C", r[1])
        if not m or m.group(1) not in CORNERS:
            raise FigError(f"{where}: corner not one of the spec's ({', '.join(CORNERS)})")
        c = CORNERS[m.group(1)]
        if (printed(m.group(2), where).value, printed(m.group(3), where).value) != (c.vdd, c.temp):
            raise FigError(f"{where}: {m.group(2)} V {m.group(3)} C is not the spec's {c.name} corner "
                           f"({c.vdd:g} V, {c.temp:g} C)")
        if c.name in out:
            raise FigError(f"{where}: a second row for corner {c.name}")
        out[c.name] = tuple(printed(r[k], f"{where}, {FO4_HEADER[k]}") for k in (2, 3, 4))
    for c in CORNERS:
        if c not in out:
            raise FigError(f"{path}: FO4 delay of tuf_inv_1: no row for {FO4_CELL} (extracted) at {c}")
    return out


def fo4_deck(r: Runner, corner: str) -> Deck:
    x = r.extracted(FO4_CELL)
    c = CORNERS[corner]
    V = c.vdd
    d = Deck(c, f"figcheck FO4 of {FO4_CELL} at {corner}")
    d.includes = [r.stash(x.text, ".spice")]
    t1, t2, end = FO4_TIMES
    d.add(f"VDD vdd 0 {fmt(V)}")
    d.add(f"VIN n0 0 PWL(0 0 {fmt(t1)} 0 {fmt(t1 + FO4_EDGE)} {fmt(V)} {fmt(t2)} {fmt(V)} {fmt(t2 + FO4_EDGE)} 0)")
    for s in range(3):
        d.add(instance(f"ST{s}", FO4_CELL, x.ports, {"A": f"n{s}", "Y": f"n{s + 1}", "VDD": "vdd", "VSS": "0"}))
        for k in range(3):
            d.add(instance(f"LD{s}_{k}", FO4_CELL, x.ports, {"A": f"n{s + 1}", "Y": f"o{s}_{k}", "VDD": "vdd",
                                                             "VSS": "0"}))
    h = fmt(V / 2)
    # input up at t1: n1 falls, n2 (the middle stage's output) rises; down at t2: the reverse
    d.meas += [("a_fall", f"WHEN v(n1)={h} FALL=1 TD={fmt(t1)}"), ("b_rise", f"WHEN v(n2)={h} RISE=1 TD={fmt(t1)}"),
               ("a_rise", f"WHEN v(n1)={h} RISE=1 TD={fmt(t2)}"), ("b_fall", f"WHEN v(n2)={h} FALL=1 TD={fmt(t2)}")]
    d.tstop, d.tmax = end, FO4_TMAX
    return d


def fo4_bench(r: Runner, corner: str) -> dict[str, float]:
    res = r.run(fo4_deck(r, corner), f"fo4_{corner}")
    t1, t2, end = FO4_TIMES
    if not (t1 < res["a_fall"] < res["b_rise"] < t2 < res["a_rise"] < res["b_fall"] < end):
        raise spice.SpiceError(f"FO4 {corner}: the chain's edges are out of order ({res})")
    rise, fall = (res["b_rise"] - res["a_fall"]) * 1e12, (res["b_fall"] - res["a_rise"]) * 1e12
    return {"rise": rise, "fall": fall, "fo4": (rise + fall) / 2}


def mean_ok(p_mean: Printed, parts: list[Printed], tol: dict) -> bool:
    """The printed mean is the mean of the printed parts (each within its rounding) to its digits."""
    lo = sum(p.value - tol["printed"] * p.unit for p in parts) / len(parts)
    hi = sum(p.value + tol["printed"] * p.unit for p in parts) / len(parts)
    slack = tol["printed"] * p_mean.unit + 1e-9 * abs(p_mean.value)
    return lo - slack <= p_mean.value <= hi + slack


def compare_fo4(path: Path, rep: dict, bench: dict, tol: dict) -> tuple[list[str], int]:
    p, n = [], 0
    for corner, (rise, fall, fo4) in rep.items():
        b = bench.get(corner)
        if isinstance(b, str):
            p.append(f"{path.name}: FO4 {corner}: bench failed: {b}")
            continue
        for what, pr, bv in (("rise", rise, b["rise"]), ("fall", fall, b["fall"]), ("FO4", fo4, b["fo4"])):
            n += 1
            if not within(bv, pr, tol["fo4_rel"]):
                p.append(f"{path.name}: FO4 {corner} {what}: report {pr.text} ps, bench {bv:.1f} ps "
                         f"({_pct(pr.value, bv)}; tolerance {tol['fo4_rel'] * 100:g} %)")
        n += 1
        if not mean_ok(fo4, [rise, fall], tol):
            p.append(f"{path.name}: FO4 {corner}: report's FO4 {fo4.text} ps is not the mean of its rise "
                     f"{rise.text} and fall {fall.text} ps")
    return p, n


# ---------------------------------------------------------------- 2. the kit's cells

KIT_HEADER = ["quantity", "point (slew ns, load pF)", "harness", "kit Liberty", "harness / kit"]
LEAK_ITEMS = (("sg13g2_inv_1", "!A"), ("sg13g2_inv_1", "A"), ("sg13g2_tiehi", ""), ("sg13g2_decap_4", ""))


def _kit_root() -> Path:
    return Path(extract.kit_env()["PDK_ROOT"]) / "ihp-sg13g2"


@dataclass
class KitRow:
    what: str               # the row, as a disagreement names it
    quantity: str
    point: str
    harness: Printed
    kit: Printed
    ratio: Printed | None


def read_kit(text: str, path: Path) -> dict[str, list[KitRow]]:
    """corner -> the rows of its sg13g2_inv_1 table and the leakage rows of its other cells."""
    sec = section(text, path, "The same harness on the kit's cells")
    out: dict[str, list[KitRow]] = {}
    for corner, c in KIT_CORNERS.items():
        title = f"sg13g2_inv_1, {corner} ({c.lib})"
        sub = section("\n".join(sec), path, title, 3)
        where = f"{path}: {title}"
        rows = []
        for r in table(sub, path, title, KIT_HEADER):
            what = f"{title}: {r[0]} {r[1]}".rstrip()
            w = f"{path}: {what}"
            rows.append(KitRow(what, r[0], r[1], printed(r[2], f"{w}, harness"), printed(r[3], f"{w}, kit Liberty"),
                               printed(r[4], f"{w}, harness / kit")))
        for r in table(sub, path, title, [f"cell, {corner}", "quantity", "harness", "kit Liberty"]):
            if r[1] == "leakage pW":
                what = f"{title}: {r[0]} leakage pW"
                w = f"{path}: {what}"
                rows.append(KitRow(what, "leakage pW", r[0], printed(r[2], f"{w}, harness"),
                                   printed(r[3], f"{w}, kit Liberty"), None))
        for cell, state in LEAK_ITEMS:
            key = state if cell == "sg13g2_inv_1" else cell
            hits = [k for k in rows if k.quantity == "leakage pW" and k.point == key]
            if len(hits) != 1:
                raise FigError(f"{where}: {'no' if not hits else len(hits)} leakage row(s) for {cell} {state}".rstrip())
        out[corner] = rows
    return out


def kit_netlist(r: Runner) -> Path:
    path = _kit_root() / KIT_CDL
    try:
        text = path.read_text()
    except OSError as e:
        raise FigError(f"{path}: cannot read ({e.strerror})") from None
    out = []
    for cell in sorted({c for c, _ in LEAK_ITEMS}):
        m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.S | re.M | re.I)
        if not m:
            raise FigError(f"{path}: no .SUBCKT {cell}")
        # the kit's devices are subcircuits: M cards become X instances of the same model
        out += [("X" + ln) if ln[:1] in "Mm" else ln for ln in m.group(0).splitlines()]
    return r.stash("\n".join(out) + "\n", ".spice")


def kit_bench(r: Runner, corner: str) -> dict[str, float]:
    """pW drawn from every source at the DC operating point, per LEAK_ITEMS key."""
    c = KIT_CORNERS[corner]
    V = c.vdd
    d = Deck(c, f"figcheck kit leakage at {corner}")
    d.includes = [kit_netlist(r)]
    d.options = KIT_OPTIONS
    out = {}
    for k, (cell, state) in enumerate(LEAK_ITEMS):
        d.add(f"VS{k} s{k} 0 {fmt(V)}")
        power = f"{fmt(V)}*i(vs{k})"
        if cell == "sg13g2_inv_1":
            a = V if state == "A" else 0.0
            d.add(f"VA{k} a{k} 0 {fmt(a)}")
            d.add(f"XK{k} y{k} a{k} s{k} 0 {cell}")     # the kit's port order: Y A VDD VSS
            power += f" + {fmt(a)}*i(va{k})"
        elif cell == "sg13g2_tiehi":
            d.add(f"XK{k} y{k} s{k} 0 {cell}")          # L_HI VDD VSS
        else:
            d.add(f"XK{k} s{k} 0 {cell}")               # VDD VSS
        # a source delivering power carries a negative current (ngspice's sign)
        d.op.append((f"p{k}", f"-({power})*1e12"))
        out[f"p{k}"] = (cell, state)
    res = r.run(d, f"kit_{corner}")
    return {(cell + (" " + state if state else "")): res[k] for k, (cell, state) in out.items()}


def _when_inputs(when: str) -> dict[str, int]:
    lits = {}
    for part in re.split(r"[&*]", when):
        m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", part)
        if m:
            lits[m.group(2)] = 0 if m.group(1) else 1
    return lits


def kit_value(lib: Group, cells: dict[str, Group], units: dict, row: KitRow) -> float | None:
    """The kit Liberty's value the row stands for (fF, ps, pW); None if it names none."""
    if row.quantity == "leakage pW" and row.point.startswith("sg13g2_"):
        g = cells.get(row.point)
        return None if g is None or "cell_leakage_power" not in g.attrs else \
            float(g.attrs["cell_leakage_power"]) * units["pW"]
    inv = cells.get("sg13g2_inv_1")
    if inv is None:
        return None
    if row.quantity == "leakage pW":
        want = _when_inputs(row.point)
        ins = {p.args[0] for p in inv.sub("pin") if p.attrs.get("direction") == "input"}
        for lp in inv.sub("leakage_power"):
            w = _when_inputs(str(lp.attrs.get("when", "")))
            if {k: v for k, v in w.items() if k in ins} == want:
                return float(lp.attrs["value"]) * units["pW"]
        return None
    m = re.fullmatch(r"pin (\w+) capacitance fF", row.quantity)
    if m:
        pin = inv.sub("pin", m.group(1))
        return float(pin[0].attrs["capacitance"]) * units["fF"] if pin and "capacitance" in pin[0].attrs else None
    m = re.fullmatch(r"(cell_rise|cell_fall|rise_transition|fall_transition) ps", row.quantity)
    pt = re.fullmatch(r"\s*(\S+),\s*(\S+)\s*", row.point)
    if m and pt:
        for pin in inv.sub("pin"):
            for t in pin.sub("timing"):
                for tab in t.sub(m.group(1)):
                    v = table_at(lib, tab, float(pt.group(1)) * 1e3 / units["ps"],
                                 float(pt.group(2)) * 1e3 / units["fF"])
                    if v is not None:
                        return v * units["ps"]
    return None


def ratio_ok(ratio: Printed, harness: Printed, kit: float, tol: dict) -> bool:
    """The printed ratio is the printed harness value (within its rounding) over the kit's, to its digits."""
    if kit <= 0:
        return False
    lo = (harness.value - tol["printed"] * harness.unit) / kit
    hi = (harness.value + tol["printed"] * harness.unit) / kit
    slack = tol["printed"] * ratio.unit + 1e-9 * abs(ratio.value)
    return lo - slack <= ratio.value <= hi + slack


def compare_kit(path: Path, rep: dict, libs: dict, bench: dict, tol: dict) -> tuple[list[str], int]:
    p, n = [], 0
    for corner, rows in rep.items():
        lib, cells, units = libs[corner]
        b = bench.get(corner)
        for row in rows:
            kv = kit_value(lib, cells, units, row)
            n += 1
            if kv is None:
                p.append(f"{path.name}: {row.what}: no such value in the kit's Liberty "
                         f"{KIT_CORNERS[corner].lib}")
                continue
            if not rounds_to(row.kit, kv, tol):
                p.append(f"{path.name}: {row.what}: kit Liberty column {row.kit.text}, "
                         f"the kit's Liberty {kv:.6g}")
            if row.ratio is not None:
                n += 1
                if not ratio_ok(row.ratio, row.harness, kv, tol):
                    p.append(f"{path.name}: {row.what}: harness / kit {row.ratio.text}, "
                             f"but {row.harness.text} / {kv:.6g} = {row.harness.value / kv:.4g}")
            if row.quantity != "leakage pW":
                continue
            key = row.point if row.point.startswith("sg13g2_") else f"sg13g2_inv_1 {row.point}"
            n += 1
            if isinstance(b, str):
                p.append(f"{path.name}: kit harness {corner} {key}: bench failed: {b}")
            elif not within(b[key], row.harness, tol["leakage_rel"]):
                p.append(f"{path.name}: kit harness {corner} {key} leakage: report {row.harness.text} pW, bench "
                         f"{b[key]:.4g} pW ({_pct(row.harness.value, b[key])}; tolerance "
                         f"{tol['leakage_rel'] * 100:g} %)")
    return p, n


# ---------------------------------------------------------------- 3. cells at a glance

GLANCE_HEADER = ["cell", "area um^2", "corner", "pin cap fF", "delay rise / fall ps", "transition rise / fall ps",
                 "leakage pW"]


@dataclass
class GlanceRow:
    where: str
    cell: str
    corner: str
    caps: dict[str, Printed]
    delay: dict[str, tuple[Printed, Printed]]
    trans: dict[str, tuple[Printed, Printed]]
    leakage: Printed | None


def _pins(text: str, where: str, pairs: bool) -> dict:
    out = {}
    if not text:
        return out
    for part in text.split("; " if pairs else ", "):
        m = re.fullmatch(r"(\w+): (\S+) / (\S+)", part) if pairs else re.fullmatch(r"(\w+) (\S+)", part)
        if not m or m.group(1) in out:
            raise FigError(f"{where}: cannot read {part!r}")
        out[m.group(1)] = (printed(m.group(2), where), printed(m.group(3), where)) if pairs \
            else printed(m.group(2), where)
    return out


def read_glance(text: str, path: Path) -> tuple[float, float, dict[tuple[str, str], GlanceRow]]:
    """(input transition ns, load per drive pF, rows by (cell, corner))."""
    sec = section(text, path, "Cells at a glance")
    m = re.search(r"input ([\d.]+) ns, load ([\d.]+) pF x drive", " ".join(sec))
    if not m:
        raise FigError(f"{path}: Cells at a glance: the table point ('input .. ns, load .. pF x drive') is not stated")
    rows = {}
    for r in table(sec, path, "Cells at a glance", GLANCE_HEADER):
        where = f"{path}: Cells at a glance: {r[0]} {r[2]}"
        if r[2] not in CORNERS:
            raise FigError(f"{where}: corner {r[2]!r} is not one of the spec's ({', '.join(CORNERS)})")
        if (r[0], r[2]) in rows:
            raise FigError(f"{where}: a second row")
        rows[(r[0], r[2])] = GlanceRow(where, r[0], r[2], _pins(r[3], f"{where}, pin cap", False),
                                       _pins(r[4], f"{where}, delay", True), _pins(r[5], f"{where}, transition", True),
                                       printed(r[6], f"{where}, leakage") if r[6] else None)
    return float(m.group(1)), float(m.group(2)), rows


def compare_glance(path: Path, point: tuple[float, float], rows: dict, libs: dict, tol: dict) -> tuple[list[str], int]:
    slew, load_x1 = point
    p, n = [], 0
    for (cell, corner), row in rows.items():
        lib, cells, units = libs[corner]
        w = f"{path.name}: at a glance {cell} {corner}"
        g = cells.get(cell)
        if g is None:
            p.append(f"{w}: no such cell in {CORNERS[corner].lib}.lib")
            continue
        caps = {k: v * units["fF"] for k, v in in_caps(g).items()}
        if set(caps) != set(row.caps):
            p.append(f"{w}: pin cap pins {sorted(row.caps)}, the Liberty's inputs {sorted(caps)}")
        for pin in sorted(set(caps) & set(row.caps)):
            n += 1
            if not rounds_to(row.caps[pin], caps[pin], tol):
                p.append(f"{w}: pin {pin} cap {row.caps[pin].text} fF, Liberty {caps[pin]:.5g} fF")
        a = arcs(g)
        if set(a) != set(row.delay) or set(a) != set(row.trans):
            p.append(f"{w}: delay pins {sorted(row.delay)}, transition pins {sorted(row.trans)}, the Liberty's "
                     f"arcs from {sorted(a)}")
        dm = re.search(r"_(\d+)$", cell)
        for pin in sorted(set(a) & (set(row.delay) | set(row.trans))):
            if len(a[pin]) != 1:
                p.append(f"{w}: {len(a[pin])} arcs from {pin} in the Liberty, one printed")
                continue
            if not dm:
                p.append(f"{w}: no drive in the cell's name, so no table point for {pin}")
                continue
            load = load_x1 * int(dm.group(1))
            for col, tabs in (("delay", ("cell_rise", "cell_fall")),
                              ("transition", ("rise_transition", "fall_transition"))):
                got = (row.delay if col == "delay" else row.trans).get(pin)
                if got is None:
                    continue
                for k, tname in enumerate(tabs):
                    n += 1
                    t = a[pin][0].sub(tname)
                    v = table_at(lib, t[0], slew * 1e3 / units["ps"], load * 1e3 / units["fF"]) if t else None
                    if v is None:
                        p.append(f"{w}: {pin} {tname}: no table point at {slew:g} ns, {load:g} pF")
                    elif not rounds_to(got[k], v * units["ps"], tol):
                        p.append(f"{w}: {pin} {col} {('rise', 'fall')[k]} {got[k].text} ps, Liberty {tname} "
                                 f"{v * units['ps']:.5g} ps")
        n += 1
        if "cell_leakage_power" not in g.attrs or row.leakage is None:
            p.append(f"{w}: leakage printed {row.leakage.text if row.leakage else 'nothing'}, Liberty "
                     f"{g.attrs.get('cell_leakage_power', 'none')}")
            continue
        lk = float(g.attrs["cell_leakage_power"]) * units["pW"]
        # the Liberty writes leakage under leak_zero as 0: a printed value under it agrees with 0
        ok = abs(row.leakage.value) < tol["leak_zero"] if lk == 0 else rounds_to(row.leakage, lk, tol)
        if not ok:
            p.append(f"{w}: leakage {row.leakage.text} pW, Liberty {lk:.5g} pW")
    return p, n


# ---------------------------------------------------------------- 4. critical charges

CSV_COLUMNS = ("cell", "netlist", "corner", "vdd_V", "temp_C", "phase", "stored", "target", "largest_survived_fC",
               "critical_fC")


def label(nodes: tuple[str, ...]) -> str:
    return f"<{', '.join(nodes)}>" if len(nodes) > 1 else nodes[0]


def read_definitions(text: str, path: Path):
    top = text.split("\n## ", 1)[0]
    flat = " ".join(top.replace("**", "").split())
    for d in DEFINITIONS:
        if " ".join(d.split()) not in flat:
            raise FigError(f"{path}: the definition this bench follows is not in the top section: {d!r}")


def read_upset(text: str, path: Path) -> dict[tuple, tuple[Printed, Printed]]:
    """(cell, corner, phase, stored, label) -> reported (critical, largest survived) charge (fC),
    for TARGETS."""
    rd = csv.DictReader(io.StringIO(text))
    miss = [c for c in CSV_COLUMNS if c not in (rd.fieldnames or [])]
    if miss:
        raise FigError(f"{path}: column {miss[0]} missing")
    found: dict[tuple, list[dict]] = {}
    for row in rd:
        if row["netlist"] == "extracted":
            found.setdefault((row["cell"], row["corner"], row["phase"], row["stored"], row["target"]), []).append(row)
    out = {}
    for cell, phase, stored, nodes in TARGETS:
        for corner, c in CORNERS.items():
            key = (cell, corner, phase, str(stored), label(nodes))
            rows = found.get(key, [])
            where = f"{path}: {cell} extracted {corner} {phase} stored {stored} {label(nodes)}"
            if len(rows) != 1:
                raise FigError(f"{where}: {'no row' if not rows else f'{len(rows)} rows'}")
            row = rows[0]
            if (printed(row["vdd_V"], where).value, printed(row["temp_C"], where).value) != (c.vdd, c.temp):
                raise FigError(f"{where}: {row['vdd_V']} V {row['temp_C']} C is not the spec's {corner} corner")
            q = printed(row["critical_fC"], f"{where}: critical_fC")
            if not q.value > 0:
                raise FigError(f"{where}: critical charge {q.text} fC is not positive")
            out[(cell, corner, phase, stored, label(nodes))] = (q, printed(row["largest_survived_fC"],
                                                                           f"{where}: largest_survived_fC"))
    return out


def survived(stored: int, vmin: float, vmax: float, vend: float, vdd: float) -> bool:
    """The output never crossed mid-rail after the strike (a stored 1 judged by its minimum, a
    stored 0 by its maximum) and ends within LOGIC_LEVEL x VDD of its stored level."""
    crossed = vmin < vdd / 2 if stored else vmax > vdd / 2
    return not crossed and abs(vend - stored * vdd) <= spice.LOGIC_LEVEL * vdd


def pulse(t0: float, charge: float) -> str:
    """PWL of the double exponential exp(-t/tau2) - exp(-t/tau1) from t0, sampled finely where it
    moves (to 20 tau2, where it is 2e-9 of its peak), scaled so its piecewise-linear integral is
    `charge`."""
    rel, t = [], 0.0
    for end, step in ((5 * TAU1, TAU1 / 8), (5 * TAU2, TAU1 / 2), (20 * TAU2, TAU2 / 2)):
        while t < end - 1e-18:
            rel.append(t)
            t += step
    rel.append(20 * TAU2)
    f = [math.exp(-x / TAU2) - math.exp(-x / TAU1) for x in rel]
    area = sum((rel[i + 1] - rel[i]) * (f[i] + f[i + 1]) / 2 for i in range(len(rel) - 1))
    a = charge / area
    pts = [(0.0, 0.0)] + [(t0 + x, a * y) for x, y in zip(rel, f)]
    return "PWL(" + " ".join(f"{x:.9e} {y:.9e}" for x, y in pts) + ")"


def probe_netlist(r: Runner, x: extract.Extracted, extra: list[str]) -> tuple[Path, str, list[str]]:
    """The extracted subckt with the struck internal nodes as extra ports (file, name, ports)."""
    lines = x.text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    j = i
    while j + 1 < len(lines) and lines[j + 1].startswith("+"):
        j += 1
    name = f"{x.name}_struck_{'_'.join(extra) or 'none'}"
    lines[i] = re.sub(r"^\.subckt\s+\S+", f".subckt {name}", lines[i], flags=re.I)
    lines[j] += "".join(f" {n}" for n in extra)
    return r.stash("\n".join(lines) + "\n", ".spice"), name, x.ports + extra


def strike_deck(r: Runner, cell: str, corner: str, stored: int, nodes: tuple[str, ...],
                sides: dict[str, int] | None, charge_fc: float) -> tuple[Deck, dict]:
    """One copy, struck on `nodes` with charge_fc each (sides: +1 node holds 1, pulled low; -1
    pulled high; None: the unstruck baseline)."""
    x = r.extracted(cell, labels=True)
    c = CORNERS[corner]
    V = c.vdd
    waves, ts, te = TIMELINE[cell]
    extra = [n for n in nodes if n not in x.ports]
    sub, name, ports = probe_netlist(r, x, extra)
    d = Deck(c, f"figcheck strike {cell} {corner} stored {stored} {label(nodes)} {charge_fc:.6g} fC")
    d.includes = [sub]
    d.options = STRIKE_OPTIONS
    d.add(f"VDD vdd 0 {fmt(V)}")
    conn = {"VDD": "vdd", "VSS": "0", "Q": "q"}
    for pin, pts in waves.items():
        # D's levels are written for stored 0; stored 1 is their complement
        lv = [(t, (1 - v if pin == "D" and stored else v) * V) for t, v in pts]
        d.add(f"V{pin} in_{pin.lower()} 0 PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in lv) + ")")
        conn[pin] = f"in_{pin.lower()}"
    net = {n: conn.get(n, f"s_{n.lower()}") for n in nodes}
    conn.update({n: net[n] for n in extra})
    d.add(instance("C", name, ports, conn))
    info = {"ts": ts, "te": te, "V": V}
    for k, n in enumerate(nodes):
        d.meas.append((f"pre{k}", f"FIND v({net[n]}) AT={fmt(ts - T_PRE)}"))
        if sides is None:
            continue
        wave = pulse(ts, charge_fc * 1e-15)
        # the strike current leaves the node (pulls it low) or enters it (pulls it high), through a 0 V meter
        d.add(f"VM{k} {net[n]} m{k} 0")
        d.add(f"IS{k} m{k} 0 {wave}" if sides[n] > 0 else f"IS{k} 0 m{k} {wave}")
        d.meas.append((f"q{k}", f"INTEG i(vm{k}) FROM={fmt(ts - T_PRE)} TO={fmt(te)}"))
    d.meas += [("q_pre", f"FIND v(q) AT={fmt(ts - T_PRE)}"), ("q_min", f"MIN v(q) FROM={fmt(ts)} TO={fmt(te)}"),
               ("q_max", f"MAX v(q) FROM={fmt(ts)} TO={fmt(te)}"), ("q_end", f"FIND v(q) AT={fmt(te)}")]
    d.tstop, d.tmax = te, STRIKE_TMAX
    return d, info


def _stem(cell, corner, stored, nodes, q):
    return f"strike_{cell}_{corner}_{stored}_{'_'.join(nodes)}_{q:.4g}"


def strike(r: Runner, cell: str, corner: str, stored: int, nodes: tuple[str, ...], charge_fc: float,
           sides: dict[str, int] | None) -> dict:
    d, info = strike_deck(r, cell, corner, stored, nodes, sides, charge_fc)
    res = r.run(d, _stem(cell, corner, stored, nodes, charge_fc))
    V = info["V"]
    if abs(res["q_pre"] - stored * V) > spice.LOGIC_LEVEL * V:
        raise spice.SpiceError(f"{cell} {corner}: Q = {res['q_pre']:.3f} V before the strike, stored {stored}")
    pre = {n: res[f"pre{k}"] for k, n in enumerate(nodes)}
    if sides is not None:
        for k, n in enumerate(nodes):
            if (pre[n] > V / 2) != (sides[n] > 0):
                raise spice.SpiceError(f"{cell} {corner}: {n} on the other side before the strike than in the baseline")
            got = abs(res[f"q{k}"]) * 1e15
            if abs(got - charge_fc) > CHARGE_TOL * charge_fc:
                raise spice.SpiceError(f"{cell} {corner}: {n} got {got:.4g} fC of {charge_fc:.4g}")
    return {"pre": pre, "survived": survived(stored, res["q_min"], res["q_max"], res["q_end"], V),
            "q_min": res["q_min"], "q_max": res["q_max"], "q_end": res["q_end"]}


def sides_of(r: Runner, cell: str, corner: str, stored: int) -> dict[str, int]:
    """Each target node's side (+1: holds 1) from one unstruck run of the cell (every target
    node of TARGETS a port), which must also keep Q."""
    nodes = tuple(sorted({n for c, _, s, ns in TARGETS if (c, s) == (cell, stored) for n in ns}))
    base = strike(r, cell, corner, stored, nodes, 0.0, None)
    if not base["survived"]:
        raise spice.SpiceError(f"{cell} {corner} stored {stored}: Q lost without a strike")
    V = CORNERS[corner].vdd
    s = {}
    for n, v in base["pre"].items():
        if spice.LOGIC_LEVEL * V < v < (1 - spice.LOGIC_LEVEL) * V:
            raise spice.SpiceError(f"{cell} {corner}: {n} at {v:.3f} V before the strike (no side)")
        s[n] = 1 if v > V / 2 else -1
    return s


def upset_bench(r: Runner, key: tuple, q: float, t: float) -> dict:
    cell, corner, phase, stored, _ = key
    nodes = next(n for c, ph, s, n in TARGETS if (c, ph, s) == (cell, phase, stored) and label(n) == key[4])
    sides = sides_of(r, cell, corner, stored)
    lo, hi = q * (1 - t), q * (1 + t)
    return {"lo": lo, "hi": hi, "lo_survived": strike(r, cell, corner, stored, nodes, lo, sides)["survived"],
            "hi_survived": strike(r, cell, corner, stored, nodes, hi, sides)["survived"]}


def compare_upset(path: Path, rep: dict, bench: dict, tol: dict) -> tuple[list[str], int]:
    p, n = [], 0
    t = tol["qcrit_rel"]
    for key, (q, largest) in rep.items():
        cell, corner, phase, stored, lab = key
        w = f"{path.name}: {cell} extracted {corner} {phase} stored {stored} {lab}"
        b = bench.get(key)
        n += 1
        # the bench's survival at (1 - t) x skips the long hold: the report's own sweep must have
        # held through it at a charge at least that large
        if largest.value < (1 - t) * q.value:
            p.append(f"{w}: largest survived {largest.text} fC is under (1 - {t:g}) x the critical {q.text} fC, "
                     "so the long hold is not shown there")
        if isinstance(b, str):
            p.append(f"{w}: bench failed: {b}")
            continue
        if not b["lo_survived"]:
            p.append(f"{w}: critical {q.text} fC, but the bench upsets at {b['lo']:.4g} fC ((1 - {t:g}) x)")
        if b["hi_survived"]:
            p.append(f"{w}: critical {q.text} fC, but the bench survives {b['hi']:.4g} fC ((1 + {t:g}) x)")
    return p, n


# ---------------------------------------------------------------- all of it

def _text(path: Path, texts: dict | None) -> str:
    if texts and Path(path) in texts:
        return texts[Path(path)]
    try:
        return Path(path).read_text()
    except OSError as e:
        raise FigError(f"{path}: cannot read ({e.strerror})") from None


def check(gds: Path, work: Path, jobs: int = 1, char: Path = CHAR_REPORT, upset: Path = UPSET_CSV,
          upset_md: Path = UPSET_MD, texts: dict | None = None, only: set[str] | None = None
          ) -> tuple[list[str], dict]:
    """Every figure kind (or `only` those of KINDS) of the reports (or their text in `texts`,
    keyed by path); returns (disagreements, stats).  Bad input raises FigError before any
    simulation."""
    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    only = set(only or KINDS)
    tol = tolerances()
    char, upset, upset_md = Path(char), Path(upset), Path(upset_md)
    # ---- every input read first
    ctext = _text(char, texts) if only & {"fo4", "kit", "glance"} else ""
    fo4_rep = read_fo4(ctext, char) if "fo4" in only else {}
    kit_rep = read_kit(ctext, char) if "kit" in only else {}
    glance = read_glance(ctext, char) if "glance" in only else None
    if "upset" in only:
        read_definitions(_text(upset_md, texts), upset_md)
        up_rep = read_upset(_text(upset, texts), upset)
    else:
        up_rep = {}
    libs = {c: read_lib(LIBERTY_DIR / f"{CORNERS[c].lib}.lib") for c in CORNERS} if glance else {}
    kit_libs = {c: read_lib(_kit_root() / KIT_LIB.format(k.lib)) for c, k in KIT_CORNERS.items()} if kit_rep else {}
    if glance:
        for c, (_, cells, _) in libs.items():
            for cell in cells:
                if (cell, c) not in glance[2]:
                    raise FigError(f"{char}: Cells at a glance: no row for {cell} at {c}")
    gds = Path(gds)
    if (fo4_rep or up_rep) and not gds.is_dir():
        raise FigError(f"{gds}: GDS directory missing (run `make lib`)")
    r = Runner(work, gds, jobs)
    # ---- the netlists (bad ones are bad input), then the simulations side by side
    if fo4_rep:
        r.extracted(FO4_CELL)
    for cell in sorted({k[0] for k in up_rep}):
        x = r.extracted(cell, labels=True)
        nodes = sorted({n for c, _, _, ns in TARGETS if c == cell for n in ns} - set(x.ports))
        lp = label_problems(x, extract.CELLS / f"{cell}.cdl", nodes)
        if lp:
            raise FigError(lp[0])
    tasks = [("fo4", c, lambda c=c: fo4_bench(r, c)) for c in fo4_rep] + \
            [("kit", c, lambda c=c: kit_bench(r, c)) for c in kit_rep] + \
            [("upset", k, lambda k=k, q=q: upset_bench(r, k, q[0].value, tol["qcrit_rel"])) for k, q in up_rep.items()]

    def one(task):
        kind, key, fn = task
        try:
            return kind, key, fn()
        except spice.SpiceError as e:
            return kind, key, str(e)
    bench: dict[str, dict] = {k: {} for k in KINDS}
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as ex:
        for kind, key, res in ex.map(one, tasks):
            bench[kind][key] = res
    problems, counts = [], {}
    for kind, (p, n) in (("fo4", compare_fo4(char, fo4_rep, bench["fo4"], tol)),
                         ("kit", compare_kit(char, kit_rep, kit_libs, bench["kit"], tol)),
                         ("glance", compare_glance(char, glance[:2], glance[2], libs, tol) if glance else ([], 0)),
                         ("upset", compare_upset(upset, up_rep, bench["upset"], tol))):
        problems += p
        counts[kind] = n
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    stats = {"counts": counts, "bench": bench, "sims": r.sims, "reused": r.reused,
             "child_cpu_s": (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime), "wall_s": time.time() - t0}
    return problems, stats


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tufrad.figcheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--work", default=str(ROOT / "build" / "figcheck"))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--char", default=str(CHAR_REPORT), help="the characterization report")
    ap.add_argument("--upset", default=str(UPSET_CSV), help="the upset sweeps' CSV")
    ap.add_argument("--upset-md", default=str(UPSET_MD), help="the upset report (its definitions)")
    a = ap.parse_args(argv[1:])
    try:
        problems, st = check(Path(a.gds), Path(a.work), a.jobs, Path(a.char), Path(a.upset), Path(a.upset_md))
    except (FigError, SpecError) as e:
        print(f"tufrad.figcheck: error: {e}", file=sys.stderr)
        return 2
    for p in problems:
        print(p)
    c = st["counts"]
    print(f"figcheck: {len(problems)} disagreement(s) in {sum(c.values())} figures checked (FO4 {c['fo4']}, "
          f"kit harness {c['kit']}, at a glance {c['glance']}, critical charges {c['upset']}); {st['sims']} "
          f"simulations run, {st['reused']} reused; {st['child_cpu_s']:.0f} s CPU in ngspice and Magic, "
          f"{st['wall_s']:.0f} s wall")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
