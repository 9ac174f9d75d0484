"""An independent re-simulation of every Liberty entry type (issue 17).

Reads a committed Liberty file, builds its own ngspice benches from the Liberty's own
description of each cell (pins, functions, state model, `when` conditions, table indices,
thresholds and units of the header) on the extracted netlist of `tufrad.extract`, and
compares every entry type at chosen table points with the file:

* cell_rise, cell_fall, rise_transition, fall_transition and the timing_sense of every arc,
  at the table points (first slew, first load), (first, last), (middle, middle), (last,
  last) - a transposed table shows at (first, last) - in every state of the other inputs
  that makes the output follow the related pin (an arc without `when` stands for all of
  them: the Liberty value must lie in the band they span, within the tolerance);
* rise_power, fall_power of every arc (internal energy per output edge: supply energy over
  the edge's window minus, for a rising output, C_load x VDD^2; plus the pin's own input
  power where the tools add it: a pin `internal_power` without `when`, or whose `when`
  holds before the edge), and the pin-level input power tables (output held), at the first,
  middle and last slew, in every held state their `when` covers (band as above);
* leakage_power per `when` (DC operating point at a 1e-15 A current tolerance; a storage
  cell's state is first written by a transient walk and given to the operating point as a
  nodeset, so the point found is the held state), and cell_leakage_power (their mean; a
  cell without inputs: its operating point, or the band of the values an unnamed stored
  node can hold - the spare cell's latch);
* pin capacitance: rise and fall, the largest charge per edge / VDD over every state of the
  other inputs (and stored value), at the middle slew and load; `capacitance` their mean;
  the ranges must hold what was measured; a pin without timing (the antenna) by AC at VDD/2;
* setup, hold (rise and fall constraint) and min_pulse_width (high, low): each checked by two
  simulations, which must pass at the Liberty value + t and fail at the value - t;
* max_capacitance: at (1 - t) x max_capacitance every arc's transition, at every tabulated
  input slew, within the output's max_transition; below the largest table load, some
  transition above it at (1 + t) x max_capacitance.

Nothing is taken from the characterizer (tufrad/char.py, tufrad/latchsim.py): only the
extracted netlist, the corners, models and runner of tufrad/spice.py, the Liberty reader
and the spec.  Tolerances and the two criteria (push-out, glitch) are the spec's
`[libcheck]` section.

Bench: per cell and corner the copies (each its own VDD source, its own inputs, its load)
run in transient decks of at most DECK_COPIES, all copies of a deck with their measured
edges at the same times (two windows, each after preparing slots where a storage cell walks
into its state by single-input changes found on the Liberty's state model), so the active
stretches coincide; a grid of breakpoints (10 ps at fast edges, 25 ps, 100 ps) after every
measured edge of a timing or energy copy, 100 ps steps elsewhere.  Windows are 30 ns
(doubled, at most twice, until each energy copy's output and supply energy have settled).
A DC deck takes the leakage.  Results are kept per copy in `<work>/cache/` (keyed by the
copy's full description, the netlist in a canonical order, the corner and the thresholds),
so a damaged copy of a Liberty file re-runs only the copies its changed values move (a
constraint at a new value, a new max_capacitance load).

    python -m tufrad.libcheck --gds build/gds --work build/libcheck [--jobs N] [--cell X]
                              [--corner typ] [--liberty FILE] [--only KIND] [--entries FILE]

prints one line per disagreement and a summary; exit 1 on any disagreement, 2 on bad input.
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import extract, spice
from .liberty import Group, LibertyError, parse as parse_liberty
from .spec import SpecError, load as load_spec

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_DIR = ROOT / "liberty"
VERSION = 6                 # of the bench: part of every cached result's key

# bench constants (stimulus and numerics only; the tolerances are the spec's)
PREP_SLEW = 0.1             # ns, 20-80 %: the edges that walk a storage cell into a state
SLOT = 8.0                  # ns between preparing edges (doubled with the window if not settled)
WINDOW = 30.0               # ns per measured edge (doubled until settled, at most twice)
PLAIN_WINDOW = 10.0         # ns per edge in a deck whose copies only check levels (timing checks, walks)
TMAX = 100e-12              # s: largest time step away from the edges
# ns: breakpoint spacing after a measured edge's start, for 0.5 ns past its ramp, then to 3 ns,
# then to 10 ns (ngspice takes about four steps between breakpoints; on nor2 against 1 ps
# steps this agrees within 0.1 % on delay and transition and 1 % on energy)
GRID = (0.01, 0.025, 0.1)
LEAD = 0.3                  # ns: a window starts this before its earliest edge
GAP = 1.0                   # ns between a window's end and the next walk's first edge
# copies per deck: a deck's time step is every copy's, so copies share the steps; but past
# about ten latch copies the CPU per copy and step grew (1.35 ms at 10, 2.0 at 20, 2.6 at 60
# on the latch); copies with the fine grid and those without (timing checks, state walks) run
# in decks of their own
DECK_COPIES = 10
CHECK_GRID = True           # the timing checks' edges get the grid too (without it a pushout delay moved 7 ps with the deck)
SENTINEL = 1e30             # a measurement that found nothing
TRIES = 3                   # window lengths tried: WINDOW, 2x, 4x
# DC points converged on pA currents (abstol, A: the default 1e-12 is a pW cell's whole current),
# and Newton given 1000 iterations from the nodeset before ngspice falls back to gmin stepping,
# which forgets the stored states of every copy of the deck (the C-element lost six of 14)
LEAK_OPTIONS = "abstol=1e-15 itl1=1000"


class CheckError(Exception):
    """Bad input: one line naming the file and the cause."""


def tolerances() -> dict[str, float]:
    return dict(load_spec().section("libcheck"))


# ---------------------------------------------------------------- expressions

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]]*)|([01])|(.))")


def parse_expr(text: str):
    """A Liberty boolean expression as a tree: ('var', n) | ('const', b) | ('not', e) |
    ('and'|'or'|'xor', a, b).  Operators: ! and postfix ', & * and juxtaposition, ^, | +."""
    toks = []
    for m in _TOK.finditer(text):
        if m.group(1):
            toks.append(("n", m.group(1)))
        elif m.group(2):
            toks.append(("c", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            toks.append(("o", m.group(3)))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("e", None)

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == ("o", "!"):
            return ("not", primary())
        if t == ("o", "("):
            e = orx()
            if take() != ("o", ")"):
                raise ValueError(f"unbalanced parentheses in {text!r}")
            node = e
        elif t[0] == "n":
            node = ("var", t[1])
        elif t[0] == "c":
            node = ("const", t[1])
        else:
            raise ValueError(f"cannot read {text!r}")
        while peek() == ("o", "'"):
            take()
            node = ("not", node)
        return node

    def andx():
        e = primary()
        while peek() in (("o", "&"), ("o", "*")) or peek()[0] in ("n", "c") or peek() in (("o", "!"), ("o", "(")):
            if peek()[0] == "o" and peek()[1] in "&*":
                take()
            e = ("and", e, primary())
        return e

    def xorx():
        e = andx()
        while peek() == ("o", "^"):
            take()
            e = ("xor", e, andx())
        return e

    def orx():
        e = xorx()
        while peek() in (("o", "|"), ("o", "+")):
            take()
            e = ("or", e, xorx())
        return e

    tree = orx()
    if pos != len(toks):
        raise ValueError(f"cannot read {text!r}")
    return tree


def evaluate(tree, env: dict[str, int | None]) -> int | None:
    """Value of the tree; None where an unknown (None) variable decides it."""
    op = tree[0]
    if op == "const":
        return tree[1]
    if op == "var":
        if tree[1] not in env:
            raise KeyError(tree[1])
        return env[tree[1]]
    if op == "not":
        v = evaluate(tree[1], env)
        return None if v is None else 1 - v
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    if op == "and":
        return 0 if 0 in (a, b) else None if None in (a, b) else 1
    if op == "or":
        return 1 if 1 in (a, b) else None if None in (a, b) else 0
    return None if None in (a, b) else a ^ b


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    return set().union(*[variables(t) for t in tree[1:] if isinstance(t, tuple)])


def when_text(vec: dict[str, int], out: str | None = None, q: int | None = None) -> str:
    lits = [k if v else "!" + k for k, v in vec.items()]
    if out is not None and q is not None:
        lits.append(out if q else "!" + out)
    return "&".join(lits)


def literals(text: str, where: str) -> dict[str, int]:
    """A `when` that is a conjunction of literals, as {pin: level}."""
    out = {}
    for part in text.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", part)
        if not m:
            raise CheckError(f"{where}: when {text!r} is not a conjunction of pins")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


# ---------------------------------------------------------------- the cell as its Liberty describes it

@dataclass
class Table:
    """A 1-D or 2-D table with its variables (from the template) and indices."""
    variables: list[str]
    index: list[list[float]]
    values: list[list[float]]

    def at(self, **vars_: float) -> float:
        """Value at the given variables (linear between indices, clamped)."""
        pos = []
        for var, idx in zip(self.variables, self.index):
            x = vars_[var]
            if len(idx) == 1:
                pos.append((0, 0, 0.0))
                continue
            k = max(0, min(len(idx) - 2, next((i for i in range(len(idx) - 1) if x <= idx[i + 1]), len(idx) - 2)))
            pos.append((k, k + 1, (x - idx[k]) / (idx[k + 1] - idx[k])))
        if len(pos) == 1:
            (a, b, f), = pos
            row = self.values[0]
            return row[a] + f * (row[b] - row[a])
        (a1, b1, f1), (a2, b2, f2) = pos
        v = self.values
        lo = v[a1][a2] + f2 * (v[a1][b2] - v[a1][a2])
        hi = v[b1][a2] + f2 * (v[b1][b2] - v[b1][a2])
        return lo + f1 * (hi - lo)

    def points(self) -> list[tuple[int, ...]]:
        """The checked index points: (first, first), (first, last), (middle, middle), (last,
        last); of a 1-D table: first, middle, last."""
        n = [len(i) for i in self.index]
        if len(n) == 1:
            return sorted({(0,), ((n[0] - 1) // 2,), (n[0] - 1,)})
        return [(0, 0), (0, n[1] - 1), ((n[0] - 1) // 2, (n[1] - 1) // 2), (n[0] - 1, n[1] - 1)]

    def vars_at(self, p: tuple[int, ...]) -> dict[str, float]:
        return {var: self.index[k][p[k]] for k, var in enumerate(self.variables)}


@dataclass
class Arc:
    pin: str
    out: str
    sense: str
    type: str
    tables: dict[str, Table]                 # cell_rise, rise_transition, cell_fall, fall_transition
    power: dict[str, Table] = field(default_factory=dict)   # rise_power, fall_power


@dataclass
class PinPower:
    pin: str
    when: str
    tables: dict[str, Table]                 # rise_power, fall_power (input_transition_time)


@dataclass
class Constraint:
    pin: str
    related: str
    type: str                                # setup_rising, hold_falling, ...
    tables: dict[str, Table]                 # rise_constraint, fall_constraint


@dataclass
class Cell:
    name: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, object]             # output -> expression tree (None: no function)
    kind: str                                # comb, latch, ff, statetable
    state: dict                              # the state model's attributes
    arcs: list[Arc]
    pin_power: list[PinPower]
    constraints: list[Constraint]
    pins: dict[str, dict]                    # pin attributes as read (capacitances, limits)
    leakage: list[tuple[str, float]]         # (when, value in W)
    cell_leakage: float | None               # W


@dataclass
class Header:
    path: Path
    name: str
    corner: spice.Corner
    t: float                                 # s per time unit
    c: float                                 # F per capacitance unit
    e: float                                 # J per energy unit (C x V^2 units)
    p_leak: float                            # W per leakage unit
    th: dict[str, float]                     # input/output thresholds and slew thresholds, fractions
    derate: float
    templates: dict[str, list[str]]
    vdd: float
    temp: float


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str, where: str) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)" + base + r"\s*", str(text), re.I)
    if not m:
        raise CheckError(f"{where}: unit {text!r} not understood (want e.g. 1n{base})")
    return float(m.group(1)) * _SI[m.group(2).lower()]


def header(lib: Group, path: Path) -> Header:
    a = lib.attrs
    where = str(path)
    name = lib.args[0]
    corner = next((c for c in spice.CORNERS.values() if c.lib == name), None)
    if corner is None:
        raise CheckError(f"{where}: library {name} is none of the spec's corners "
                         f"({', '.join(c.lib for c in spice.CORNERS.values())})")
    need = ["time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit", "nom_voltage",
            "nom_temperature"] + [f"{k}_threshold_pct_{e}" for k in ("input", "output", "slew_lower", "slew_upper")
                                  for e in ("rise", "fall")]
    for k in need:
        if k not in a:
            raise CheckError(f"{where}: header has no {k}")
    cap = a["capacitive_load_unit"]
    if not isinstance(cap, list) or len(cap) != 2:
        raise CheckError(f"{where}: capacitive_load_unit {cap!r} not understood")
    c = float(cap[0]) * _unit(f"1{cap[1]}", "F", where)      # (1,pf) -> 1e-12 F
    v = _unit(a["voltage_unit"], "V", where)
    th = {f"{k}_{e}": float(a[f"{k}_threshold_pct_{e}"]) / 100
          for k in ("input", "output", "slew_lower", "slew_upper") for e in ("rise", "fall")}
    templates = {}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template"):
            templates[g.args[0]] = [g.attrs[f"variable_{i}"] for i in (1, 2, 3) if f"variable_{i}" in g.attrs]
    return Header(path, name, corner, _unit(a["time_unit"], "s", where), c, c * v * v,
                  _unit(a["leakage_power_unit"], "W", where), th, float(a.get("slew_derate_from_library", 1)),
                  templates, float(a["nom_voltage"]), float(a["nom_temperature"]))


def _table(g: Group, h: Header, where: str) -> Table:
    tmpl = g.args[0] if g.args else ""
    if tmpl not in h.templates:
        raise CheckError(f"{where}: table {g.kind} uses template {tmpl!r}, not in the header")
    variables = h.templates[tmpl]
    try:
        index = [[float(x) for x in g.attrs[f"index_{i + 1}"][0].split(",")] for i in range(len(variables))]
        values = [[float(x) for x in row.split(",")] for row in g.attrs["values"]]
    except (KeyError, ValueError, IndexError) as e:
        raise CheckError(f"{where}: table {g.kind} unreadable ({e})") from None
    if len(variables) == 1:
        if len(values) != 1 or len(values[0]) != len(index[0]):
            raise CheckError(f"{where}: table {g.kind} has {len(values[0])} values for {len(index[0])} indices")
    elif len(values) != len(index[0]) or any(len(r) != len(index[1]) for r in values):
        raise CheckError(f"{where}: table {g.kind} is not {len(index[0])} x {len(index[1])}")
    return Table(variables, index, values)


def cell_of(g: Group, h: Header) -> Cell:
    name = g.args[0]
    where = f"{h.path}: {name}"
    inputs, outputs, functions, pins = [], [], {}, {}
    arcs, pin_power, constraints = [], [], []
    for p in g.sub("pin"):
        pn = p.args[0]
        d = p.attrs.get("direction")
        pins[pn] = dict(p.attrs)
        if d == "input":
            inputs.append(pn)
        elif d == "output":
            outputs.append(pn)
            fn = p.attrs.get("function", p.attrs.get("state_function"))
            try:
                functions[pn] = parse_expr(fn) if fn is not None else None
            except ValueError as e:
                raise CheckError(f"{where}: pin {pn}: {e}") from None
        for t in p.sub("timing"):
            rel = t.attrs.get("related_pin", "")
            tt = t.attrs.get("timing_type", "combinational")
            tabs = {k.kind: _table(k, h, f"{where} {pn}") for k in t.groups}
            if d == "output":
                arcs.append(Arc(rel, pn, t.attrs.get("timing_sense", ""), tt, tabs))
            else:
                constraints.append(Constraint(pn, rel, tt, tabs))
        for ip in p.sub("internal_power"):
            tabs = {k.kind: _table(k, h, f"{where} {pn}") for k in ip.groups}
            if d == "output":
                rel = ip.attrs.get("related_pin", "")
                a = next((a for a in arcs if a.pin == rel and a.out == pn), None)
                if a is None:
                    raise CheckError(f"{where}: internal_power of {pn} related to {rel}: no timing arc")
                a.power = tabs
            else:
                pin_power.append(PinPower(pn, ip.attrs.get("when", ""), tabs))
    kind, state = "comb", {}
    for k in ("ff", "latch", "statetable"):
        gg = g.sub(k)
        if gg:
            kind, state = k, {"args": gg[0].args, **gg[0].attrs}
    leak = [(lp.attrs.get("when", ""), float(lp.attrs["value"]) * h.p_leak) for lp in g.sub("leakage_power")]
    cl = g.attrs.get("cell_leakage_power")
    return Cell(name, inputs, outputs, functions, kind, state, arcs, pin_power, constraints, pins, leak,
                None if cl is None else float(cl) * h.p_leak)


# ---------------------------------------------------------------- the state model

class Model:
    """What the Liberty says the cell does: next stored value and output values, from its
    function (combinational) or its ff / latch / statetable group."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.kind = cell.kind
        st = cell.state
        where = cell.name
        try:
            if self.kind == "ff":
                self.iq = st["args"][0]
                self.iqn = st["args"][1] if len(st["args"]) > 1 else None
                self.clock = parse_expr(st["clocked_on"])
                self.data = parse_expr(st["next_state"])
            elif self.kind == "latch":
                self.iq = st["args"][0]
                self.iqn = st["args"][1] if len(st["args"]) > 1 else None
                self.enable = parse_expr(st["enable"])
                self.data = parse_expr(st["data_in"])
            elif self.kind == "statetable":
                self.st_in = st["args"][0].split()
                self.iq = st["args"][1].split()[0]
                self.iqn = None
                self.rows = []
                for row in st["table"].split(","):
                    parts = [x.split() for x in row.split(":")]
                    if len(parts) != 3 or len(parts[0]) != len(self.st_in):
                        raise ValueError(f"statetable row {row.strip()!r}")
                    self.rows.append(parts)
        except (KeyError, ValueError, IndexError) as e:
            raise CheckError(f"{where}: state model unreadable ({e})") from None

    @property
    def storage(self) -> bool:
        return self.kind != "comb"

    def next_q(self, prev: dict, vec: dict, q):
        if self.kind == "comb":
            return None
        if self.kind == "ff":
            c0, c1 = evaluate(self.clock, prev), evaluate(self.clock, vec)
            if c0 == 0 and c1 == 1:
                clk = variables(self.clock)
                return evaluate(self.data, {k: (vec if k in clk else prev)[k] for k in vec})
            if c0 != c1 and None in (c0, c1):
                return None
            return q
        if self.kind == "latch":
            en = evaluate(self.enable, vec)
            if en == 1:
                return evaluate(self.data, vec)
            return q if en == 0 else None
        for ins, cur, nxt in self.rows:
            if all(p == "-" or (p == "H") == bool(vec[i]) for p, i in zip(ins, self.st_in)):
                if cur[0] != "-" and (q is None or (cur[0] == "H") != bool(q)):
                    continue
                return {"N": q, "H": 1, "L": 0}.get(nxt[0])
        return None

    def out(self, o: str, vec: dict, q):
        fn = self.cell.functions.get(o)
        if fn is None:
            return None
        env = dict(vec)
        if self.storage:
            env[self.iq] = q
            if self.iqn:
                env[self.iqn] = None if q is None else 1 - q
        try:
            return evaluate(fn, env)
        except KeyError as e:
            raise CheckError(f"{self.cell.name}: function of {o} names {e} (not a pin or state)") from None

    def settle(self, vec: dict, q=None):
        """The stored value a vector held from an unknown state leaves (latch open, C-element agreeing)."""
        return self.next_q(vec, vec, q) if self.kind in ("latch", "statetable") else q

    def states(self) -> list[tuple[tuple, int | None]]:
        """Every (vector, stored value) the cell can sit in, stored value known."""
        ins = self.cell.inputs
        out = []
        for bits in itertools.product((0, 1), repeat=len(ins)):
            vec = dict(zip(ins, bits))
            if not self.storage:
                out.append((bits, None))
                continue
            for q in (0, 1):
                if self.next_q(vec, vec, q) == q:
                    out.append((bits, q))
        return out

    def walk(self, start: tuple | None, target, written: bool = False) -> list[tuple[str, int]] | None:
        """The shortest list of single-input changes from `start` ((vector, q); None: any
        vector held from an unknown state) to a state where target(vec, q) holds; `written`:
        from no start that holds it already (the walk writes the state at least once)."""
        ins = self.cell.inputs
        if start is None:
            froms = []
            for bits in itertools.product((0, 1), repeat=len(ins)):
                vec = dict(zip(ins, bits))
                q = self.settle(vec)
                if written and (not self.storage or q is not None) and target(vec, q):
                    continue
                froms.append(((bits, q), [("init", bits)]))
        else:
            froms = [(start, [])]
        seen = {s for s, _ in froms}
        queue = list(froms)
        while queue:
            nxt = []
            for (bits, q), path in queue:
                vec = dict(zip(ins, bits))
                if (not self.storage or q is not None) and target(vec, q):
                    return path
                for i, p in enumerate(ins):
                    nb = bits[:i] + (1 - bits[i],) + bits[i + 1:]
                    nvec = dict(zip(ins, nb))
                    nq = self.next_q(vec, nvec, q)
                    s = (nb, nq)
                    if s not in seen:
                        seen.add(s)
                        nxt.append((s, path + [(p, 1 - bits[i])]))
            queue = nxt
        return None


# ---------------------------------------------------------------- copies (what one instance does)

@dataclass
class Edge:
    pin: str
    level: int
    slew: float             # ns, Liberty slew (between the slew thresholds, before derating)
    at: float = 0.0         # ns after the window's event time (50 % crossing)


@dataclass
class Window:
    walk: list[tuple[str, int]]         # preparing changes, one per slot
    edges: list[Edge]                   # the measured edges (may be none: a held state)
    pin: str = ""                       # the measured input (delay trigger, input charge)
    glitch: bool = False                # record the output's extreme after the event
    nodes: bool = False                 # record every internal node's voltage before the event
    grid: bool = True                   # its edges get the fine time grid (not part of the key: a deck's
                                        # time step is shared, every copy gets every grid)


@dataclass
class Copy:
    init: dict[str, int]
    load: float                         # F on every output
    windows: list[Window]
    tag: str = ""                       # what it is for (readable)
    energy: bool = False                # its energies are compared: its windows must settle
    alone: bool = False                 # a timing check: runs in a deck of its own (not part of the key)

    def key(self) -> str:
        d = {"init": sorted(self.init.items()), "load": f"{self.load:.6g}",
             "w": [{"walk": w.walk, "pin": w.pin, "g": w.glitch, "n": w.nodes,
                    "e": [(e.pin, e.level, f"{e.slew:.6g}", f"{e.at:.6g}") for e in w.edges]}
                   for w in self.windows]}
        return json.dumps(d, sort_keys=True)


def _ns(h: Header, x: float) -> float:
    """A Liberty time value in ns."""
    return x * h.t / 1e-9


def _ramp(h: Header, level: int, slew: float) -> tuple[float, float]:
    """(0-100 % ramp duration, fraction of it before the input threshold) of an input edge of
    20-80 % (the header's slew thresholds) slew `slew` ns."""
    e = "rise" if level else "fall"
    span = h.th[f"slew_upper_{e}"] - h.th[f"slew_lower_{e}"]
    full = slew * h.derate / span
    th = h.th[f"input_{e}"]
    return full, (th if level else 1 - th)


class Timeline:
    """Times (ns) shared by every copy of a deck: slots for the walks, two windows."""

    def __init__(self, h: Header, copies: list[Copy], window: float, slot: float):
        self.window, self.slot = window, slot
        nw = max(len(c.windows) for c in copies)
        self.n_slots = [max((len(c.windows[w].walk) for c in copies if w < len(c.windows)), default=0)
                        for w in range(nw)]
        # how long before its event time a window's edges start
        pre = [0.0] * nw
        for c in copies:
            for w, win in enumerate(c.windows):
                for e in win.edges:
                    full, f = _ramp(h, e.level, _ns(h, e.slew))
                    pre[w] = max(pre[w], full * f - _ns(h, e.at))
        self.event, self.start = [], []
        t = 1.0
        for w in range(nw):
            t += self.n_slots[w] * slot
            s = t
            self.start.append(s)
            self.event.append(s + pre[w] + LEAD)
            t = s + window + GAP     # the next walk's first edge starts after this window has ended
        self.end = t

    def slot_time(self, w: int, k: int) -> float:
        return self.start[w] - (self.n_slots[w] - k) * self.slot


def _wave(h: Header, init: int, edges: list[tuple[float, int, float]]) -> list[tuple[float, float]]:
    """PWL points (ns, fraction of VDD) of one input from its edges (50 % time ns, level, slew
    ns): ramps superposed (a pulse narrower than its edges has a flat top below the rail)."""
    ramps = []
    level = init
    for t, lv, slew in sorted(edges):
        if lv == level:
            continue
        full, f = _ramp(h, lv, slew)
        ramps.append((t - full * f, full, 1 if lv else -1))
        level = lv
    pts = sorted({0.0} | {a for a, _, _ in ramps} | {a + d for a, d, _ in ramps})

    def v(t):
        return init + sum(s * min(max((t - a) / d, 0.0), 1.0) for a, d, s in ramps)
    return [(t, v(t)) for t in pts]


# ---------------------------------------------------------------- the deck

class _Deck(spice.Deck):
    """A spice.Deck whose measurements default to SENTINEL when they find nothing."""

    def text(self) -> str:
        out = []
        for line in super().text().splitlines():
            m = re.match(r"meas (?:tran|dc) (\S+) ", line)
            if m:
                out.append(f"let {m.group(1)} = {SENTINEL:g}")
            out.append(line)
        return "\n".join(out) + "\n"


def _pwl(points: list[tuple[float, float]]) -> str:
    """PWL of (ns, V) points, times to the attosecond (spice.fmt's 6 digits round a corner at
    100 ns to 0.1 ps, and a grid point that close to a corner stops the solver)."""
    return "PWL(" + " ".join(f"{t * 1e-9:.9e} {v:.6g}" for t, v in points) + ")"


def _breakpoints(intervals: list[tuple[float, float, float]], corners: set[float]) -> list[float]:
    """Points (ns) spaced by the finest step of the intervals (start, end, step) covering each
    time; none within 0.5 ps of an input's corner (the corners are breakpoints already)."""
    if not intervals:
        return []
    pts = _grid(intervals)
    cs = sorted(corners)
    import bisect
    out = []
    for t in pts:
        i = bisect.bisect_left(cs, t)
        near = [cs[j] for j in (i - 1, i) if 0 <= j < len(cs)]
        if all(abs(t - c) > 5e-4 for c in near):
            out.append(t)
    return out


def _grid(intervals: list[tuple[float, float, float]]) -> list[float]:
    cuts = sorted({a for a, _, _ in intervals} | {b for _, b, _ in intervals})
    pts = []
    for a, b in zip(cuts, cuts[1:]):
        steps = [s for x, y, s in intervals if x <= a and y >= b]
        if not steps:
            continue
        h = min(steps)
        n = max(1, int(math.ceil((b - a) / h - 1e-9)))
        pts += [a + (b - a) * i / n for i in range(n)]
    pts.append(cuts[-1])
    return sorted(set(round(p, 9) for p in pts))


class Bench:
    """One cell at one corner: copies run in one deck, results cached per copy."""

    def __init__(self, cell: Cell, h: Header, x: extract.Extracted, work: Path):
        self.cell, self.h, self.x = cell, h, x
        self.work = Path(work)
        self.V = h.corner.vdd
        # the netlist, the corner (models, VDD, temperature) and the bench's version key the cache
        # (the netlist in a canonical order: Magic writes its capacitances in a different order each run)
        net = sorted(f"{d.model} {' '.join(d.nets)} {sorted(d.params.items())}" for d in x.devices)
        net += sorted(f"C {' '.join(sorted((a, b)))} {v:.6g}" for a, b, v in x.caps)
        digest = hashlib.sha1((repr(x.ports) + "\n".join(net) + repr(h.corner) + repr(sorted(h.th.items()))
                               + repr(h.derate)).encode()).hexdigest()[:12]
        self.cache_path = self.work / "cache" / f"{cell.name}_{h.corner.name}_{digest}_v{VERSION}.json"
        self.cache = json.loads(self.cache_path.read_text()) if self.cache_path.is_file() else {}
        self.lock = threading.Lock()
        self.internal = sorted(n for n in x.nets() if n not in x.ports)
        self.decks = 0
        self.sim_seconds = 0.0

    def _save(self):
        self.cache_path.parent.mkdir(parents=True, exist_ok=True)
        tmp = self.cache_path.with_suffix(".tmp")
        tmp.write_text(json.dumps(self.cache, sort_keys=True))
        tmp.replace(self.cache_path)

    def measure(self, copies: list[Copy]) -> dict[str, dict]:
        """Results of every copy, simulated where not cached."""
        want, want_energy = {}, {}
        for c in copies:
            want.setdefault(c.key(), c)
            want_energy[c.key()] = want_energy.get(c.key(), False) or c.energy
        todo = [c for k, c in want.items() if k not in self.cache
                or (want_energy[k] and not self.cache[k]["settled"] and self.cache[k]["window_ns"] < WINDOW * 2 ** (TRIES - 1))]
        window, slot = WINDOW, SLOT
        for attempt in range(TRIES):
            if not todo:
                break
            # decks of at most DECK_COPIES, those with the fine grid apart from those without; a
            # timing check alone: a deck's time step is every copy's, and near a pushout boundary
            # a few ps of delay move the verdict by more (the latch's setup passed 9 ps under
            # where it failed in another deck)
            alone = [c for c in todo if c.alone]
            graded = [c for c in todo if not c.alone and any(w.grid and w.edges for w in c.windows)]
            plain = [c for c in todo if not c.alone and c not in graded]
            res = {}
            for group, size in ((graded, DECK_COPIES), (plain, DECK_COPIES), (alone, 1)):
                for n in range(0, len(group), size):
                    chunk = group[n:n + size]
                    # a deck without energies only needs its outputs to arrive: short windows
                    w = window if any(want_energy[c.key()] for c in chunk) else PLAIN_WINDOW
                    res.update(self._run(chunk, w, slot, attempt))
            again = []
            for c in todo:
                r = res[c.key()]
                if r["settled"] or not want_energy.get(c.key()) or attempt == TRIES - 1:
                    self.cache[c.key()] = r
                else:
                    again.append(c)
            todo = again
            window, slot = 2 * window, 2 * slot
        self._save()
        return {k: self.cache[k] for k in want}

    def _run(self, copies: list[Copy], window: float, slot: float, attempt: int) -> dict[str, dict]:
        h, V, cell = self.h, self.V, self.cell
        tl = Timeline(h, copies, window, slot)
        d = _Deck(h.corner, f"{cell.name} at {h.corner.name}: independent Liberty check (tufrad.libcheck), "
                            f"{len(copies)} copies")
        d.includes = [self.x.path]
        ns = lambda t: f"{t * 1e-9:.9e}"
        intervals = []
        corners: set[float] = set()
        plan = []
        for k, c in enumerate(copies):
            nets = {"VDD": f"vdd_{k}", "VSS": "0"}
            d.add(f"Vdd_{k} vdd_{k} 0 {spice.fmt(V)}")
            events = {p: [] for p in cell.inputs}
            for w, win in enumerate(c.windows):
                for i, (p, lv) in enumerate(win.walk):
                    if p == "init":
                        continue
                    t = tl.slot_time(w, i)
                    events[p].append((t, lv, PREP_SLEW))      # no grid: the walk only has to arrive
                for e in win.edges:
                    full, f = _ramp(h, e.level, _ns(h, e.slew))
                    t50 = tl.event[w] + _ns(h, e.at)
                    events[e.pin].append((t50, e.level, _ns(h, e.slew)))
                    a = t50 - full * f
                    if win.grid:
                        fine = min(GRID[1], max(GRID[0], full / 15))       # a slow ramp needs no 5 ps steps
                        intervals += [(a - 0.05, a + full + 0.5, fine), (a + full + 0.5, a + full + 3.0, GRID[1]),
                                      (a + full + 3.0, a + full + 10.0, GRID[2])]
            for p in cell.inputs:
                pts = _wave(h, c.init[p], events[p])
                corners.update(round(t, 9) for t, _ in pts)
                nets[p] = f"in_{k}_{p}"
                d.add(f"Vin_{k}_{p} in_{k}_{p} 0 " + _pwl([(t, V * v) for t, v in pts]))
            for o in cell.outputs:
                nets[o] = f"out_{k}_{o}"
                if c.load > 0:
                    d.add(f"Cl_{k}_{o} out_{k}_{o} 0 {spice.fmt(c.load)}")
            for p in self.x.ports:
                nets.setdefault(p, f"nc_{k}_{p}")
            d.add(spice.instance(f"c{k}", cell.name, self.x.ports, nets))
            for w, win in enumerate(c.windows):
                s, e = tl.start[w], tl.start[w] + window
                m = f"{w}_{k}"
                d.meas += [(f"e{m}", f"INTEG i(vdd_{k}) FROM={ns(s)} TO={ns(e)}"),
                           (f"f{m}", f"INTEG i(vdd_{k}) FROM={ns(s)} TO={ns(s + 0.75 * window)}")]
                for o in cell.outputs:
                    vo = f"v(out_{k}_{o})"
                    d.meas += [(f"b{m}_{o}", f"FIND {vo} AT={ns(s)}"), (f"a{m}_{o}", f"FIND {vo} AT={ns(e)}")]
                    if win.edges:
                        for nm, frac in (("l", "lower"), ("h", "upper"), ("m", "output")):
                            # both edges' thresholds are read; the output's direction picks one
                            for ed in ("rise", "fall"):
                                key = f"slew_{frac}_{ed}" if frac != "output" else f"output_{ed}"
                                d.meas.append((f"{nm}{ed[0]}{m}_{o}",
                                               f"WHEN {vo}={spice.fmt(V * h.th[key])} CROSS=1 TD={ns(s)}"))
                    if win.glitch:
                        t0 = tl.event[w] - 0.5
                        d.meas += [(f"gx{m}_{o}", f"MAX {vo} FROM={ns(t0)} TO={ns(e)}"),
                                   (f"gn{m}_{o}", f"MIN {vo} FROM={ns(t0)} TO={ns(e)}")]
                if win.pin:
                    p = win.pin
                    d.meas.append((f"c{m}", f"INTEG i(vin_{k}_{p}) FROM={ns(s)} TO={ns(e)}"))
                    lv = next(e.level for e in win.edges if e.pin == p)
                    ed = "rise" if lv else "fall"
                    d.meas.append((f"t{m}", f"WHEN v(in_{k}_{p})={spice.fmt(V * h.th['input_' + ed])} "
                                            f"{ed.upper()}=1 TD={ns(s)}"))
                for e2 in win.edges:     # every other edge's own crossing (constraint data, pulse ends)
                    ed = "rise" if e2.level else "fall"
                    d.meas.append((f"x{m}_{e2.pin}_{e2.level}_{win.edges.index(e2)}",
                                   f"WHEN v(in_{k}_{e2.pin})={spice.fmt(V * h.th['input_' + ed])} "
                                   f"{ed.upper()}=1 TD={ns(s)}"))
                if win.nodes:
                    at = ns(s)
                    for i, n in enumerate(self.internal):
                        d.meas.append((f"n{m}_{i}", f"FIND v(xc{k}.{n.lower()}) AT={at}"))
            plan.append((k, c))
        bp = _breakpoints(intervals, corners)
        if bp:
            d.add("Vbp_grid bp_grid 0 " + _pwl([(t, 0.0) for t in bp]))
            d.add("Rbp_grid bp_grid 0 1meg")
        d.tstop, d.tmax = tl.end * 1e-9, TMAX
        t0 = time.time()
        r = spice.run(d, self.work / h.corner.name, f"{cell.name}_{self.decks}", timeout=7200)
        self.sim_seconds += time.time() - t0
        self.decks += 1
        out = {}
        for k, c in plan:
            out[c.key()] = self._read(r, k, c, tl, window)
        return out

    def _read(self, r: dict, k: int, c: Copy, tl: Timeline, window: float) -> dict:
        V, h, cell = self.V, self.h, self.cell
        tol = tolerances()
        res = {"windows": [], "settled": True}
        for w, win in enumerate(c.windows):
            m = f"{w}_{k}"
            one = {"energy": -V * r[f"e{m}"], "energy_75": -V * r[f"f{m}"], "outs": {}}
            for o in cell.outputs:
                b, a = r[f"b{m}_{o}"], r[f"a{m}_{o}"]
                oo = {"before": b, "after": a}
                if win.edges:
                    up = a > b
                    ed = "r" if up else "f"
                    for nm in "lhm":
                        v = r[f"{nm}{ed}{m}_{o}"]
                        oo[nm] = None if v >= SENTINEL else v * 1e9
                if win.glitch:
                    oo["max"], oo["min"] = r[f"gx{m}_{o}"], r[f"gn{m}_{o}"]
                one["outs"][o] = oo
                # settled: output at a rail at both ends of the window (the charge still due, C dV
                # V) and the last quarter's energy, each under a quarter of the power tolerance of
                # the window's internal energy (floating stack nodes kicked past the rails leak
                # back for tens of ns: a long window takes their tail in)
                e_int = one["energy"] - (c.load * V * V if a > b + V / 2 else 0.0)
                lim = 0.25 * (tol["power_rel"] * abs(e_int) + tol["power_abs"] * 1e-12)
                for v in (b, a):
                    rail = V if v > V / 2 else 0.0
                    if abs(v - rail) * max(c.load, 1e-15) * V > lim:
                        res["settled"] = False
                if abs(one["energy"] - one["energy_75"]) > lim:
                    res["settled"] = False
            if win.pin:
                one["charge"] = r[f"c{m}"]
                t = r[f"t{m}"]
                one["t_in"] = None if t >= SENTINEL else t * 1e9
            one["edges"] = {}
            for i, e2 in enumerate(win.edges):
                v = r[f"x{m}_{e2.pin}_{e2.level}_{i}"]
                one["edges"][f"{e2.pin}_{e2.level}_{i}"] = None if v >= SENTINEL else v * 1e9
            if win.nodes:
                one["nodes"] = {n: r[f"n{m}_{i}"] for i, n in enumerate(self.internal)}
            one["event"] = tl.event[w]
            res["windows"].append(one)
        res["window_ns"] = window
        return res

    # ---- DC: leakage per state, AC: pin capacitance of a pin without timing

    def leakage(self, states: list[tuple[dict, dict | None, dict | None]]) -> list[tuple[float, dict]]:
        """(power in W drawn from VDD and the inputs, output voltages) of each state (input
        levels, internal node voltages and output voltages for a nodeset, or None)."""
        key = json.dumps(["leak4", LEAK_OPTIONS, [(sorted(v.items()), sorted((n or {}).items()), sorted((o or {}).items()))
                                                  for v, n, o in states]], sort_keys=True)
        if key in self.cache:
            return self.cache[key]
        h, V, cell = self.h, self.V, self.cell
        d = _Deck(h.corner, f"{cell.name} at {h.corner.name}: leakage per state (tufrad.libcheck)")
        d.includes = [self.x.path]
        # Newton's default current tolerance (1 pA) is above a pW cell's leakage current: at it a
        # held state's point stops wherever the currents first look converged
        d.options = LEAK_OPTIONS
        for k, (vec, nodes, outs) in enumerate(states):
            nets = {"VDD": f"vdd_{k}", "VSS": "0"}
            d.add(f"Vdd_{k} vdd_{k} 0 {spice.fmt(V)}")
            terms = [f"{spice.fmt(V)}*i(vdd_{k})"]
            for p in cell.inputs:
                nets[p] = f"in_{k}_{p}"
                d.add(f"Vin_{k}_{p} in_{k}_{p} 0 {spice.fmt(V * vec[p])}")
                if vec[p]:
                    terms.append(f"{spice.fmt(V * vec[p])}*i(vin_{k}_{p})")
            for o in cell.outputs:
                nets[o] = f"out_{k}_{o}"
            for p in self.x.ports:
                nets.setdefault(p, f"nc_{k}_{p}")
            d.add(spice.instance(f"l{k}", cell.name, self.x.ports, nets))
            # within the rails: a stack node the walk's last edge kicked past a rail (it leaks back
            # over tens of ns) sent Newton to the other stored state (the flip-flop's D&CLK&Q at slow)
            clamp = lambda v: spice.fmt(min(max(v, 0.0), V))
            ns = [f"v(xl{k}.{n.lower()})={clamp(v)}" for n, v in (nodes or {}).items()]
            ns += [f"v(out_{k}_{o})={clamp(v)}" for o, v in (outs or {}).items()]
            if ns:
                d.add(".nodeset " + " ".join(ns))
            d.op.append((f"p_{k}", "-(" + "+".join(terms) + ")"))
            for o in cell.outputs:
                d.op.append((f"o_{k}_{o}", f"v(out_{k}_{o})"))
            for i, n in enumerate(nodes or {}):
                d.op.append((f"n_{k}_{i}", f"v(xl{k}.{n.lower()})"))
        t0 = time.time()
        stem = f"{cell.name}_leak_{self.decks}"
        r = spice.run(d, self.work / h.corner.name, stem)
        self.sim_seconds += time.time() - t0
        self.decks += 1
        log = (self.work / h.corner.name / f"{stem}.log").read_text()
        if re.search(r"source stepping failed|no convergence|singular matrix", log, re.I):
            # ngspice prints numbers for a point it did not find: they must not be compared
            raise spice.SpiceError(f"{self.work / h.corner.name / stem}.sp: operating point did not converge")
        # the point is the held state only if no node the walk left at a logic level crossed
        # mid-rail (a stack node left between the levels floats: the flip-flop's sit near VDD / 2
        # and settle on either side without any stored node moving)
        out = []
        for k, (vec, nodes, outs) in enumerate(states):
            moved = [n for i, n in enumerate(nodes or {}) if spice.level(nodes[n], V) != "X"
                     and (r[f"n_{k}_{i}"] > V / 2) != (nodes[n] > V / 2)]
            out.append((r[f"p_{k}"], {o: r[f"o_{k}_{o}"] for o in cell.outputs}, moved))
        self.cache[key] = out
        self._save()
        return out

    def ac_cap(self, pin: str) -> float:
        """Small-signal capacitance (F) of an input at VDD/2, 1 MHz."""
        key = json.dumps(["ac", pin])
        if key in self.cache:
            return self.cache[key]
        h, V, cell = self.h, self.V, self.cell
        d = _Deck(h.corner, f"{cell.name} at {h.corner.name}: {pin} capacitance (tufrad.libcheck)")
        d.includes = [self.x.path]
        nets = {"VDD": "vdd", "VSS": "0", pin: "in"}
        d.add(f"Vdd vdd 0 {spice.fmt(V)}")
        d.add(f"Vin in 0 DC {spice.fmt(V / 2)} AC 1")
        for p in self.x.ports:
            nets.setdefault(p, f"nc_{p}")
        d.add(spice.instance("a", cell.name, self.x.ports, nets))
        d.ac.append(("cin", f"-imag(i(vin))/(2*pi*{spice.fmt(d.ac_freq)})"))
        r = spice.run(d, self.work / h.corner.name, f"{cell.name}_ac_{pin}")
        self.cache[key] = r["cin"]
        self._save()
        return r["cin"]


# ---------------------------------------------------------------- what to simulate, and the comparison

@dataclass
class Problem:
    where: str
    text: str

    def __str__(self):
        return f"{self.where}: {self.text}"


def _band(values) -> tuple[float, float]:
    """(least, greatest) of the values the bench found for one entry (states of the other inputs)."""
    vals = list(values)
    return min(vals), max(vals)


def _within(lib: float, lo: float, hi: float, rel: float, ab: float) -> bool:
    """lib inside [lo, hi] widened by rel x |bound| + ab on each side."""
    return lo - rel * abs(lo) - ab <= lib <= hi + rel * abs(hi) + ab


def _fmt_band(lo: float, hi: float, scale: float = 1.0) -> str:
    return f"{lo * scale:.5g}" if abs(hi - lo) <= 1e-12 * max(1.0, abs(hi)) else f"{lo * scale:.5g}..{hi * scale:.5g}"


def _off(lib: float, lo: float, hi: float) -> str:
    ref = lo if abs(lib - lo) < abs(lib - hi) else hi
    if ref == 0:
        return ""
    return f" ({(lib / ref - 1) * 100:+.1f} %)"


KINDS = ("arcs", "max_capacitance", "pins", "constraints", "min_pulse_width", "leakage")


class Checker:
    """Plans the copies of one cell at one corner, runs them, and compares.  `only`: a subset
    of KINDS (arcs: delay, transition, power, sense; pins: capacitance and input power)."""

    def __init__(self, cell: Cell, h: Header, bench: Bench, only: set[str] | None = None):
        self.cell, self.h, self.b = cell, h, bench
        self.only = set(only or KINDS)
        self.model = Model(cell)
        self.tol = tolerances()
        self.V = h.corner.vdd
        self.problems: list[Problem] = []
        self.checked = 0
        self.entries: list[dict] = []
        self.where = f"{h.path.name}: {cell.name}"

    def record(self, what: str, lib, lo, hi, ok: bool, **extra):
        """Every entry compared (for `--entries`): Liberty units."""
        self.entries.append({"where": self.where, "what": what, "lib": lib, "lo": lo, "hi": hi, "ok": ok, **extra})

    def bad(self, what: str, text: str):
        self.problems.append(Problem(f"{self.where} {what}".rstrip(), text))

    # ---- loads and slews in SI
    def _load(self, lib_load: float) -> float:
        return lib_load * self.h.c

    def _mid_point(self) -> tuple[float, float]:
        """(slew, load) in Liberty units where pin capacitance is taken: the middle of the
        first arc's delay table."""
        for a in self.cell.arcs:
            for t in a.tables.values():
                if len(t.variables) == 2:
                    p = t.points()[2]
                    v = t.vars_at(p)
                    return self._slew_of(v), self._load_of(v)
        raise CheckError(f"{self.where}: no arc to take the middle slew and load from")

    @staticmethod
    def _slew_of(v: dict) -> float:
        for k in ("input_net_transition", "input_transition_time", "related_pin_transition"):
            if k in v:
                return v[k]
        raise CheckError(f"table variables {sorted(v)}: no input transition")

    @staticmethod
    def _load_of(v: dict) -> float:
        for k in ("total_output_net_capacitance",):
            if k in v:
                return v[k]
        raise CheckError(f"table variables {sorted(v)}: no output load")

    # ---- arcs
    def _arc_events(self, arc: Arc) -> list[tuple[Window, Window]] | None:
        """(rising-output window, falling-output window) pairs, walks included: one pair per
        state of the other inputs that makes the output follow (combinational cells), the
        first one the state model reaches (storage cells)."""
        m, cell, pin, o = self.model, self.cell, arc.pin, arc.out
        if pin not in cell.inputs:
            self.bad(f"{o} ({pin})", f"related_pin {pin} is not an input")
            return None
        edge = {"rising_edge": 1, "falling_edge": 0}.get(arc.type)
        if arc.type not in ("combinational", "rising_edge", "falling_edge"):
            self.bad(f"{o} ({pin})", f"timing_type {arc.type} not checked by this bench")
            return None
        if not m.storage:
            others = [i for i in cell.inputs if i != pin]
            pairs = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                y0, y1 = m.out(o, {**side, pin: 0}, None), m.out(o, {**side, pin: 1}, None)
                if None in (y0, y1) or y0 == y1:
                    continue
                pairs.append((side, y1))
            out = []
            for side, y1 in pairs:
                # input rises in window 1, falls in window 2
                w1 = Window([], [Edge(pin, 1, 0)], pin)
                w2 = Window([], [Edge(pin, 0, 0)], pin)
                out.append(({**side, pin: 0}, w1, w2))
            return out

        def wants(rise_out: int):
            def t(vec, q):
                if edge is not None and vec[pin] != 1 - edge:
                    return False
                y0 = m.out(o, vec, q)
                nv = {**vec, pin: 1 - vec[pin]}
                y1 = m.out(o, nv, m.next_q(vec, nv, q))
                return y0 == 1 - rise_out and y1 == rise_out
            return t

        walk1 = m.walk(None, wants(1))
        if walk1 is None:
            self.bad(f"{o} ({pin})", "the state model reaches no state where this arc moves the output up")
            return None
        init = dict(zip(cell.inputs, walk1[0][1]))
        vec, q = dict(init), m.settle(init)
        for p, lv in walk1[1:]:
            nv = {**vec, p: lv}
            q, vec = m.next_q(vec, nv, q), nv
        lv1 = 1 - vec[pin]
        nv = {**vec, pin: lv1}
        q, vec = m.next_q(vec, nv, q), nv
        walk2 = m.walk((tuple(vec[i] for i in cell.inputs), q), wants(0))
        if walk2 is None:
            self.bad(f"{o} ({pin})", "the state model reaches no state where this arc moves the output down")
            return None
        last = dict(vec)
        for p, l2 in walk2:
            last[p] = l2
        lv2 = 1 - last[pin]
        w1 = Window(walk1[1:], [Edge(pin, lv1, 0)], pin)
        w2 = Window(walk2, [Edge(pin, lv2, 0)], pin)
        return [(init, w1, w2)]

    def _with(self, w: Window, slew: float) -> Window:
        return Window(list(w.walk), [Edge(e.pin, e.level, slew, e.at) for e in w.edges], w.pin, w.glitch, w.nodes,
                      w.grid)

    def plan_arcs(self) -> list[Copy]:
        copies = []
        self.arc_plans = []
        for arc in self.cell.arcs:
            ev = self._arc_events(arc)
            if ev == []:
                self.bad(f"{arc.out} ({arc.pin})", "no state of the other inputs makes the output follow "
                                                   "(by the function)")
            if not ev:
                continue
            pts = set()
            for t in list(arc.tables.values()) + list(arc.power.values()):
                for p in t.points():
                    v = t.vars_at(p)
                    pts.add((self._slew_of(v), self._load_of(v)))
            for slew, load in (sorted(pts) if "arcs" in self.only else []):
                for init, w1, w2 in ev:
                    c = Copy(dict(init), self._load(load), [self._with(w1, slew), self._with(w2, slew)],
                             f"arc {arc.pin}->{arc.out}", energy=True)
                    copies.append(c)
                    self.arc_plans.append((arc, slew, load, c))
            # max_capacitance: every slew of the arc's transition tables at (1 -+ t) x the limit
            mc = self.cell.pins[arc.out].get("max_capacitance") if "max_capacitance" in self.only else None
            t = arc.tables.get("rise_transition") or arc.tables.get("fall_transition")
            if mc is not None and t is not None and set(t.variables) == {"input_net_transition",
                                                                         "total_output_net_capacitance"}:
                slews = t.index[t.variables.index("input_net_transition")]
                loads = t.index[t.variables.index("total_output_net_capacitance")]
                mc = float(mc)
                r = self.tol["max_capacitance_rel"]
                sides = [("hold", mc * (1 - r))] + ([("exceed", mc * (1 + r))] if mc < max(loads) * (1 - 1e-6) else [])
                for side, load in sides:
                    for slew in slews:
                        for init, w1, w2 in ev:
                            c = Copy(dict(init), self._load(load), [self._with(w1, slew), self._with(w2, slew)],
                                     f"max_capacitance {arc.pin}->{arc.out}")
                            copies.append(c)
                            self.arc_plans.append((arc, slew, ("maxcap", side, load), c))
        return copies

    def _pin_power_of(self, pin: str, edge: str, slew: float, vec: dict, q) -> float:
        """Input power (J) the Liberty's pin groups add to an edge of `pin` in state (vec, q)."""
        tot = 0.0
        for pp in self.cell.pin_power:
            if pp.pin != pin or f"{edge}_power" not in pp.tables:
                continue
            if pp.when:
                env = dict(vec)
                if self.model.storage:
                    for o in self.cell.outputs:
                        env[o] = self.model.out(o, vec, q)
                try:
                    if evaluate(parse_expr(pp.when), env) != 1:
                        continue
                except (KeyError, ValueError):
                    continue
            t = pp.tables[f"{edge}_power"]
            tot += t.at(**{t.variables[0]: slew}) * self.h.e
        return tot

    def _lookup(self, tab: Table, slew: float, load: float) -> float:
        return tab.at(input_net_transition=slew, input_transition_time=slew, related_pin_transition=slew,
                      constrained_pin_transition=slew, total_output_net_capacitance=load)

    def _steps(self, c: Copy):
        """(window, state before its edges, state after) along a copy, on the state model."""
        m = self.model
        vec = dict(c.init)
        q = m.settle(vec)
        for win in c.windows:
            for p, lv in win.walk:
                nv = {**vec, p: lv}
                q, vec = m.next_q(vec, nv, q), nv
            pre = (dict(vec), q)
            for e in sorted(win.edges, key=lambda e: e.at):
                nv = {**vec, e.pin: e.level}
                q, vec = m.next_q(vec, nv, q), nv
            yield win, pre, (dict(vec), q)

    def compare_arcs(self, res: dict):
        V, tol, h = self.V, self.tol, self.h
        groups: dict = {}
        for arc, slew, load, c in self.arc_plans:
            groups.setdefault((id(arc), slew, load), (arc, slew, load, []))[3].append(c)
        senses: dict[int, set] = {}
        maxcap: dict = {}
        for (_, slew, load), (arc, _, _, cs) in groups.items():
            vals = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                    "rise_power", "fall_power")}
            for c in cs:
                r = res[c.key()]
                for w, (win, (vec, q), _) in enumerate(self._steps(c)):
                    rw = r["windows"][w]
                    oo = rw["outs"][arc.out]
                    e_in = win.edges[0]
                    b, a = oo["before"], oo["after"]
                    lb, la = spice.level(b, V), spice.level(a, V)
                    label = f"{arc.out} ({arc.pin} {'rise' if e_in.level else 'fall'}, slew {slew:g})"
                    if lb == la or "X" in (lb, la):
                        ld = load[2] if isinstance(load, tuple) else load
                        self.bad(label, f"output {lb} -> {la} ({b:.3f} -> {a:.3f} V) at load {ld:g}: "
                                        "the edge does not move it")
                        continue
                    out_rise = la == "1"
                    senses.setdefault(id(arc), set()).add((e_in.level, int(out_rise)))
                    ed = "rise" if out_rise else "fall"
                    tr = None if None in (oo["l"], oo["h"]) else abs(oo["h"] - oo["l"]) / h.derate
                    if isinstance(load, tuple):
                        maxcap.setdefault((id(arc), load[1]), (arc, load, []))[2].append((slew, ed, tr))
                        continue
                    if rw.get("t_in") is None or oo["m"] is None or tr is None:
                        self.bad(label, "a threshold crossing was not found")
                        continue
                    vals[f"cell_{ed}"].append((oo["m"] - rw["t_in"]) * 1e-9 / h.t)
                    vals[f"{ed}_transition"].append(tr * 1e-9 / h.t)
                    e_int = rw["energy"] - (c.load * V * V if out_rise else 0.0)
                    e_int -= self._pin_power_of(arc.pin, "rise" if e_in.level else "fall", slew, vec, q)
                    vals[f"{ed}_power"].append(e_int / h.e)
            if isinstance(load, tuple):
                continue
            for kind, got in vals.items():
                tab = arc.tables.get(kind) or arc.power.get(kind)
                if tab is None:
                    if got:
                        self.bad(f"{arc.out} ({arc.pin})", f"no {kind} table")
                    continue
                if not got:
                    continue
                lib = self._lookup(tab, slew, load)
                kk = "delay" if kind.startswith("cell") else "transition" if "transition" in kind else "power"
                unit = 1e-9 / h.t if kk != "power" else 1e-12 / h.e    # tolerance units (ns, pJ) in the file's
                rel, ab = tol[f"{kk}_rel"], tol[f"{kk}_abs"] * unit
                self.checked += 1
                lo, hi = _band(got)
                self.record(f"{arc.out} ({arc.pin}) {kind} at ({slew:g}, {load:g})", lib, lo, hi,
                            _within(lib, lo, hi, rel, ab))
                if not _within(lib, lo, hi, rel, ab):
                    self.bad(f"{arc.out} ({arc.pin}) {kind}",
                             f"at (slew {slew:g}, load {load:g}): Liberty {lib:.5g}, bench {_fmt_band(lo, hi)}"
                             f"{_off(lib, lo, hi)}" + (f" ({len(got)} states)" if len(got) > 1 else ""))
        for arc in self.cell.arcs:
            got = senses.get(id(arc))
            if not got:
                continue
            if got <= {(1, 1), (0, 0)}:
                sense = "positive_unate"
            elif got <= {(1, 0), (0, 1)}:
                sense = "negative_unate"
            else:
                sense = "non_unate"
            self.checked += 1
            self.record(f"{arc.out} ({arc.pin}) timing_sense", arc.sense, sense, sense, arc.sense == sense)
            if arc.sense and arc.sense != sense:
                self.bad(f"{arc.out} ({arc.pin})", f"timing_sense {arc.sense}, bench {sense}")
        r = self.tol["max_capacitance_rel"]
        exceed: dict[str, list] = {}          # output -> every arc's edges at (1 + t) x max_capacitance
        worst_hold: dict[str, list] = {}      # output -> (load, every arc's transitions) at (1 - t) x
        for (_, side), (arc, load, got) in sorted(maxcap.items(), key=lambda kv: str(kv[0][1])):
            lim = float(self.cell.pins[arc.out].get("max_transition", 0)) or None
            if lim is None:
                continue
            over = [(s, ed, tr) for s, ed, tr in got if tr is None or tr * 1e-9 / h.t > lim]
            mc = float(self.cell.pins[arc.out]["max_capacitance"])
            if side == "hold":
                self.checked += 1
                worst = max((tr for _, _, tr in got if tr is not None), default=float("nan")) * 1e-9 / h.t
                self.record(f"{arc.out} ({arc.pin}) max_capacitance {mc:g}: largest transition at {load[2]:.4g}",
                            lim, worst, worst, not over)
            if side == "hold" and over:
                s, ed, tr = max(over, key=lambda x: x[2] or 1e9)
                self.bad(f"{arc.out} ({arc.pin}) max_capacitance",
                         f"{mc:g}: at {load[2]:.4g} ({1 - r:g} x) the {ed} transition is "
                         f"{tr * 1e-9 / h.t:.4g} > max_transition {lim:g} at input slew {s:g}"
                         + (f" ({len(over)} of {len(got)} edges over)" if len(over) > 1 else ""))
            trs = [tr * 1e-9 / h.t for _, _, tr in got if tr is not None]
            if side == "exceed":
                e = exceed.setdefault(arc.out, [mc, load[2], lim, 0, []])
                e[3] += len(over)
                e[4] += trs
            else:
                worst_hold.setdefault(arc.out, [load[2], []])[1].extend(trs)
        # (1 + t) x max_capacitance: some arc of the output, at some slew, must go over the limit
        for o, (mc, load, lim, n_over, trs) in exceed.items():
            self.checked += 1
            worst = max(trs) if trs else float("nan")
            self.record(f"{o} max_capacitance {mc:g}: largest transition at {load:.4g}", lim, worst, worst,
                        bool(n_over))
            # the bench's own limit: the worst transition interpolated to max_transition between the two loads
            if o in worst_hold and worst_hold[o][1] and trs:
                l1, t1, t2 = worst_hold[o][0], max(worst_hold[o][1]), worst
                lim_load = l1 + (lim - t1) * (load - l1) / (t2 - t1) if t2 != t1 else float("nan")
                self.record(f"{o} max_capacitance", mc, lim_load, lim_load, n_over > 0 and t1 <= lim)
            if not n_over:
                worst = max(trs) * 1e-9 / h.t if trs else float("nan")
                self.bad(f"{o} max_capacitance",
                         f"{mc:g}: at {load:.4g} ({1 + r:g} x) every arc's transition is still within "
                         f"max_transition {lim:g} (largest {worst:.4g}): the limit is set too low")

    # ---- pins: capacitance per state, input power of held states
    def plan_pins(self) -> list[Copy]:
        """One copy per (pin, state) edge at the middle slew and load (comb: rise then fall
        in each state of the other inputs; storage: two states per copy, the pin's one edge
        from each), and for pin power tables their first and last slew in every held state."""
        cell, m = self.cell, self.model
        self.pin_plans = []
        copies = []
        timed = {a.pin for a in cell.arcs}
        if not cell.arcs or "pins" not in self.only:
            return copies
        slew, load = self._mid_point()
        for p in cell.inputs:
            if p not in timed:
                continue
            if not m.storage:
                others = [i for i in cell.inputs if i != p]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    init = {**dict(zip(others, bits)), p: 0}
                    c = Copy(init, self._load(load), [Window([], [Edge(p, 1, slew)], p),
                                                      Window([], [Edge(p, 0, slew)], p)], f"pin {p}", energy=True)
                    copies.append(c)
                    self.pin_plans.append((p, slew, c))
                continue
        if m.storage:
            events = []          # (pin, state, slew)
            for p in cell.inputs:
                if p not in timed and not any(pp.pin == p for pp in cell.pin_power):
                    continue
                for bits, q in m.states():
                    events.append((p, (bits, q), slew))
                for pp in cell.pin_power:
                    if pp.pin != p:
                        continue
                    tab = next(iter(pp.tables.values()))
                    for (i,) in tab.points():
                        s = tab.index[0][i]
                        if s == slew:
                            continue
                        for bits, q in m.states():
                            vec = dict(zip(cell.inputs, bits))
                            nv = {**vec, p: 1 - vec[p]}
                            held = all(m.out(o, nv, m.next_q(vec, nv, q)) == m.out(o, vec, q) for o in cell.outputs)
                            if held and (p, (bits, q), s) not in events:
                                events.append((p, (bits, q), s))
            # two events per copy: walk to the first state, its edge; walk to the second, its edge
            for n in range(0, len(events), 2):
                pair = events[n:n + 2]
                wins = []
                start = None
                init = None
                for p, (bits, q), s in pair:
                    target = lambda vec, qq, bits=bits, q=q: tuple(vec[i] for i in cell.inputs) == bits and qq == q
                    walk = m.walk(start, target)
                    if walk is None:
                        self.bad(p, f"state {dict(zip(cell.inputs, bits))} Q={q} not reachable on the state model")
                        break
                    if start is None:
                        init = dict(zip(cell.inputs, walk[0][1]))
                        walk = walk[1:]
                    vec = dict(zip(cell.inputs, bits))
                    lv = 1 - vec[p]
                    wins.append(Window(walk, [Edge(p, lv, s)], p))
                    nv = {**vec, p: lv}
                    start = (tuple(nv[i] for i in cell.inputs), m.next_q(vec, nv, q))
                else:
                    c = Copy(init, self._load(load), wins, "pin states", energy=True)
                    copies.append(c)
                    for w, (p, st, s) in enumerate(pair):
                        self.pin_plans.append((p, s, c, w, st))
        return copies

    def compare_pins(self, res: dict, arc_res: dict):
        cell, V, h, tol = self.cell, self.V, self.h, self.tol
        if "pins" not in self.only:
            return
        if not cell.arcs:
            for p in cell.inputs:
                attrs = cell.pins[p]
                if "capacitance" in attrs:
                    got = self.b.ac_cap(p)
                    lib = float(attrs["capacitance"]) * h.c
                    self.checked += 1
                    if not abs(lib - got) <= tol["pin_cap_rel"] * got:
                        self.bad(f"{p} capacitance", f"Liberty {lib / h.c:.5g}, bench (AC at VDD/2) {got / h.c:.5g}"
                                                     f"{_off(lib, got, got)}")
            return
        slew_mid, load_mid = self._mid_point()
        caps = {p: {"rise": [], "fall": []} for p in cell.inputs}
        allc = {p: {"rise": [], "fall": []} for p in cell.inputs}
        held_power: dict = {}
        m = self.model
        for plan in self.pin_plans:
            if not m.storage:
                p, s, c = plan
                r = res[c.key()]
                for w, e in ((0, "rise"), (1, "fall")):
                    q = r["windows"][w]["charge"]
                    caps[p][e].append((-q if e == "rise" else q) / V)
                continue
            p, s, c, w, (bits, q) = plan
            r = res[c.key()]["windows"][w]
            vec = dict(zip(cell.inputs, bits))
            e = "fall" if vec[p] else "rise"
            nv = {**vec, p: 1 - vec[p]}
            held = all(m.out(o, nv, m.next_q(vec, nv, q)) == m.out(o, vec, q) for o in cell.outputs)
            outs_ok = all(spice.level(r["outs"][o]["before"], V) == str(m.out(o, vec, q)) for o in cell.outputs
                          if m.out(o, vec, q) is not None)
            if not outs_ok:
                volts = ", ".join(f"{o} {r['outs'][o]['before']:.3f} V" for o in cell.outputs)
                self.bad(p, f"state {when_text(vec, cell.outputs[0], q)}: output not where the state model puts "
                            f"it ({volts})")
                continue
            if s == slew_mid:
                caps[p][e].append((-r["charge"] if e == "rise" else r["charge"]) / V)
            if held:
                moved = [o for o in cell.outputs if spice.level(r["outs"][o]["after"], V) != str(m.out(o, vec, q))]
                for o in moved:
                    self.bad(p, f"{e} from {when_text(vec, o, q)}: {o} moved ({r['outs'][o]['after']:.3f} V) "
                                "where the state model holds it")
                if moved:
                    continue
                for pp in cell.pin_power:
                    if pp.pin != p:
                        continue
                    if pp.when:
                        env = {**vec, **{o: m.out(o, vec, q) for o in cell.outputs}}
                        if evaluate(parse_expr(pp.when), env) != 1:
                            continue
                    held_power.setdefault((id(pp), e, s), (pp, e, s, []))[3].append(r["energy"])
        # the arcs' windows count for the ranges (and, at the middle point, for the maximum)
        for arc, slew, load, c in getattr(self, "arc_plans", []):
            if isinstance(load, tuple):
                continue
            r = arc_res.get(c.key())
            if not r:
                continue
            for w, win in enumerate(c.windows):
                e = "rise" if win.edges[0].level else "fall"
                q = r["windows"][w]["charge"]
                v = (-q if e == "rise" else q) / V
                allc[arc.pin][e].append(v)
                if slew == slew_mid and load == load_mid:
                    caps[arc.pin][e].append(v)
        for p in cell.inputs:
            attrs = cell.pins[p]
            if not caps[p]["rise"] and not caps[p]["fall"]:
                continue
            got = {}
            for e in ("rise", "fall"):
                if not caps[p][e]:
                    continue
                small, got[e] = _band(caps[p][e])     # the Liberty writes the largest state
                lib = float(attrs.get(f"{e}_capacitance", attrs.get("capacitance", "nan"))) * h.c
                self.checked += 1
                self.record(f"{p} {e}_capacitance", lib / h.c, got[e] / h.c, got[e] / h.c,
                            abs(lib - got[e]) <= tol["pin_cap_rel"] * got[e], smallest=small / h.c,
                            states=len(caps[p][e]))
                if not abs(lib - got[e]) <= tol["pin_cap_rel"] * got[e]:
                    self.bad(f"{p} {e}_capacitance",
                             f"Liberty {lib / h.c:.5g}, bench (largest of {len(caps[p][e])} states) {got[e] / h.c:.5g}"
                             f"{_off(lib, got[e], got[e])}; smallest state {small / h.c:.5g}")
                rng = attrs.get(f"{e}_capacitance_range")
                if rng:
                    lo, hi = float(rng[0]) * h.c, float(rng[1]) * h.c
                    vals = caps[p][e] + allc[p][e]
                    self.checked += 1
                    vlo, vhi = _band(vals)
                    if lo > vlo * (1 + tol["pin_cap_rel"]) or hi < vhi * (1 - tol["pin_cap_rel"]):
                        self.bad(f"{p} {e}_capacitance_range",
                                 f"({lo / h.c:.5g}, {hi / h.c:.5g}) does not hold the bench's "
                                 f"{vlo / h.c:.5g} .. {vhi / h.c:.5g}")
            if len(got) == 2 and "capacitance" in attrs:
                lib = float(attrs["capacitance"]) * h.c
                mean = (got["rise"] + got["fall"]) / 2
                self.checked += 1
                if not abs(lib - mean) <= tol["pin_cap_rel"] * mean:
                    self.bad(f"{p} capacitance", f"Liberty {lib / h.c:.5g}, bench mean of rise and fall "
                                                 f"{mean / h.c:.5g}{_off(lib, mean, mean)}")
        # input power of held states
        for pp in cell.pin_power:
            for e in ("rise", "fall"):
                tab = pp.tables.get(f"{e}_power")
                if tab is None:
                    continue
                for (i,) in tab.points():
                    s = tab.index[0][i]
                    got = held_power.get((id(pp), e, s))
                    label = f"{pp.pin} internal_power{' when ' + pp.when if pp.when else ''} {e}_power"
                    if not got:
                        self.bad(label, f"at slew {s:g}: no held state of the state model to measure it in")
                        continue
                    vals = [x / h.e for x in got[3]]
                    lib = tab.values[0][i]
                    rel, ab = tol["power_rel"], tol["power_abs"] * 1e-12 / h.e
                    self.checked += 1
                    lo, hi = _band(vals)
                    self.record(f"{label} at {s:g}", lib, lo, hi, _within(lib, lo, hi, rel, ab))
                    if not _within(lib, lo, hi, rel, ab):
                        self.bad(label, f"at slew {s:g}: Liberty {lib:.5g}, bench ({len(vals)} held states) "
                                        f"{_fmt_band(lo, hi)}{_off(lib, lo, hi)}")

    # ---- setup, hold, pulse width
    def _build(self, load: float, windows: list[tuple], tag: str) -> Copy:
        """A copy from windows (target(vec, q), edges, trigger pin, glitch, may_fail): each
        walks on the state model from where the one before left the cell (from an unknown
        stored value after a window that may fail) into its target, then makes its edges."""
        m, cell = self.model, self.cell
        start, init, wins = None, None, []
        for target, edges, pin, glitch, may_fail in windows:
            # the first window too starts from a written state, not from the DC point the
            # transient starts at (its floating nodes differ: the latch's setup moved 9 ps)
            walk = m.walk(start, target, written=True)
            if walk is None:
                raise CheckError(f"{self.where}: the state model reaches no state for {tag}")
            if start is None:
                init = dict(zip(cell.inputs, walk[0][1]))
                vec, q = dict(init), m.settle(init)
                walk = walk[1:]
            else:
                vec, q = dict(zip(cell.inputs, start[0])), start[1]
            for p_, lv in walk:
                nv = {**vec, p_: lv}
                q, vec = m.next_q(vec, nv, q), nv
            for e in sorted(edges, key=lambda e: e.at):
                nv = {**vec, e.pin: e.level}
                q, vec = m.next_q(vec, nv, q), nv
            start = (tuple(vec[i] for i in cell.inputs), None if may_fail else q)
            wins.append(Window(walk, edges, pin, glitch, grid=CHECK_GRID))
        return Copy(init, self._load(load), wins, tag, alone=True)

    def _check_pins(self) -> bool:
        """D, K, the clock level that opens (latch) or the edge that captures (ff), and a
        state predicate maker, for the timing checks; False if the model has none."""
        m, cell = self.model, self.cell
        if m.kind not in ("latch", "ff"):
            return False
        data_pins = variables(m.data) & set(cell.inputs)
        clk_tree = m.enable if m.kind == "latch" else m.clock
        clk_pins = variables(clk_tree) & set(cell.inputs)
        if len(data_pins) != 1 or len(clk_pins) != 1:
            self.bad("", "state model with more than one data or clock pin: checks not planned")
            return False
        self.D, self.K = data_pins.pop(), clk_pins.pop()
        self.on = evaluate(clk_tree, {self.K: 1})
        self.check_load = self._mid_point()[1]
        return True

    def _state(self, d, k, qv):
        D, K, ins = self.D, self.K, self.cell.inputs
        return lambda vec, q: vec[D] == d and vec[K] == k and q == qv and all(
            vec[i] == 0 for i in ins if i not in (D, K))

    def _check_window(self, chk: str, kedge: int, a: int, sd: float, sc: float, x: float):
        """(window, reference key) of one setup or hold test with D going to `a` at offset x:
        setup: D -> a at E - x, the clock edge at E; hold: the clock edge at E (ff: captures
        !a), D -> a at E + x.  Every window may fail (the next walks from an unknown state)."""
        m, D, K, st = self.model, self.D, self.K, self._state
        if m.kind == "ff" and chk == "setup":
            return (st(1 - a, 1 - kedge, 1 - a), [Edge(D, a, sd, -x), Edge(K, kedge, sc)], K, False, True), \
                ("clk", sc, a)
        if m.kind == "ff":
            return (st(1 - a, 1 - kedge, a), [Edge(K, kedge, sc), Edge(D, a, sd, x)], K, False, True), \
                ("clk", sc, 1 - a)
        if chk == "setup":
            return (st(1 - a, self.on, 1 - a), [Edge(D, a, sd, -x), Edge(K, kedge, sc)], D, False, True), \
                ("data", sd, a)
        return (st(1 - a, self.on, 1 - a), [Edge(K, kedge, sc), Edge(D, a, sd, x)], K, True, True), None

    def _ref_copies(self, keys: list) -> tuple[list[Copy], dict]:
        """Reference copies (D far from the clock's edge), two per copy: clock -> Q capturing
        b (ff), D -> Q with the latch open (latch setup)."""
        rwins, refs, copies = [], {}, []
        D, K, on, st = self.D, self.K, self.on, self._state
        for kind, slew, b in keys:
            if kind == "clk":
                rwins.append(((kind, slew, b), (st(b, 1 - on, 1 - b), [Edge(K, on, slew)], K, False, False)))
            else:
                rwins.append(((kind, slew, b), (st(1 - b, on, 1 - b), [Edge(D, b, slew)], D, False, False)))
        for n in range(0, len(rwins), 2):
            pair = rwins[n:n + 2]
            c = self._build(self.check_load, [w for _, w in pair], "reference")
            copies.append(c)
            for w, (key, _) in enumerate(pair):
                refs[key] = (c, w)
        return copies, refs

    def _con_kind(self, con_type: str):
        mt = re.fullmatch(r"(setup|hold)_(rising|falling)", con_type)
        if not mt:
            return None
        chk, kedge = mt.group(1), 1 if mt.group(2) == "rising" else 0
        if (self.model.kind == "ff") != (kedge == self.on):
            return None
        return chk, kedge

    def plan_checks(self) -> list[Copy]:
        """Setup and hold at each checked point of each constraint table: one copy with the
        test at the Liberty value - t (must fail) in its first window and at + t (must pass)
        in its second; the reference delays (D far from the clock edge) in copies of their
        own, two per copy.  Minimum pulse widths the same way, writing a 1 and a 0."""
        cell, m, tol, h = self.cell, self.model, self.tol, self.h
        self.check_plans, self.refs = [], {}
        copies: list[Copy] = []
        if not self._check_pins():
            return copies
        D, K = self.D, self.K
        refs_needed = []                          # (kind, slew, value)
        for con in (cell.constraints if "constraints" in self.only else []):
            ck = self._con_kind(con.type)
            if ck is None or con.pin != D or con.related != K:
                self.bad(f"{con.pin} ({con.related})", f"timing_type {con.type} not checked by this bench (the state "
                                                       "model's data and clock, the edge it closes or captures on)")
                continue
            chk, kedge = ck
            for tname, a in (("rise_constraint", 1), ("fall_constraint", 0)):
                tab = con.tables.get(tname)
                if tab is None:
                    continue
                for pt in tab.points():
                    v = tab.vars_at(pt)
                    sd, sc = v["constrained_pin_transition"], v["related_pin_transition"]
                    val = tab.values[pt[0]][pt[1]]
                    t = max(tol["constraint_abs"] * 1e-9 / h.t, tol["constraint_rel"] * abs(val))
                    wins = []
                    for x in (val - t, val + t):          # fail, then pass
                        win, ref = self._check_window(chk, kedge, a, sd, sc, x)
                        wins.append(win)
                    c = self._build(self.check_load, wins, f"{con.type} {tname}")
                    copies.append(c)
                    self.check_plans.append(("constraint", con, tname, a, (sd, sc), val, t, ref, c))
                    if ref and ref not in refs_needed:
                        refs_needed.append(ref)
        rc, self.refs = self._ref_copies(refs_needed)
        copies += rc
        for k_ in ("high", "low"):
            val = cell.pins[K].get(f"min_pulse_width_{k_}")
            if val is None or "min_pulse_width" not in self.only:
                continue
            val = float(val)
            if m.kind == "latch" and (1 if k_ == "high" else 0) != self.on:
                self.bad(f"{K} min_pulse_width_{k_}", "a pulse of this level does not open the latch")
                continue
            t = max(tol["constraint_abs"] * 1e-9 / h.t, tol["constraint_rel"] * abs(val))
            for a in (1, 0):
                c = self._mpw_copy(k_, a, [val - t, val + t])
                copies.append(c)
                self.check_plans.append(("mpw", k_, a, val, t, None, c))
        return copies

    def _mpw_copy(self, k_: str, a: int, widths: list[float]) -> Copy:
        """From (D = a, clock at the other level, Q = !a), a pulse of each width (50 %-50 %, the
        middle slew) must write a."""
        lvl = 1 if k_ == "high" else 0
        s = self._mid_point()[0]
        K = self.K
        wins = [(self._state(a, 1 - lvl, 1 - a), [Edge(K, lvl, s, 0.0), Edge(K, 1 - lvl, s, w)], K, False, True)
                for w in widths]
        return self._build(self.check_load, wins, f"min_pulse_width_{k_}")

    def _delay(self, wr: dict):
        oo = wr["outs"][self.cell.outputs[0]]
        if wr.get("t_in") is None or oo.get("m") is None:
            return None
        return oo["m"] - wr["t_in"]

    def _verdict(self, chk: str, a: int, ref, wr: dict, refd: dict) -> tuple[bool, str]:
        """Whether one test window passed: setup (latch and ff) and ff hold: Q at the captured
        value, its delay at most (1 + pushout) x the reference; latch hold: Q within glitch x
        VDD of its stored rail throughout, and there at the end."""
        V, tol, o = self.V, self.tol, self.cell.outputs[0]
        want = a if chk == "setup" else 1 - a
        oo = wr["outs"][o]
        end_ok = spice.level(oo["after"], V) == str(want)
        if ref is None:
            dev = max(abs(oo["max"] - want * V), abs(oo["min"] - want * V))
            return end_ok and dev <= tol["glitch"] * V, f"{o} left its rail by {dev / V * 100:.0f} % of VDD"
        d, dr = self._delay(wr), refd.get(ref)
        ok = end_ok and d is not None and dr is not None and d <= (1 + tol["pushout"]) * dr
        why = (f"{o} ended at {oo['after']:.2f} V" if not end_ok else
               f"delay {d:.4g} ns > {1 + tol['pushout']:g} x reference {dr:.4g} ns" if d is not None and dr
               else "no reference" if dr is None else f"no {o} edge")
        return ok, why

    def _ref_delays(self, res: dict, refs: dict) -> dict:
        V, o = self.V, self.cell.outputs[0]
        refd = {}
        for key, (c, w) in refs.items():
            wr = res[c.key()]["windows"][w]
            d = self._delay(wr)
            if d is None or spice.level(wr["outs"][o]["after"], V) != str(key[2]):
                self.bad(f"{self.D} ({self.K})", f"reference ({key[0]} slew {key[1]:g}, capturing {key[2]}) did "
                                                 f"not capture ({o} {wr['outs'][o]['after']:.2f} V)")
            refd[key] = d
        return refd

    def probe_constraint(self, con_type: str, tname: str, sd: float, sc: float, xs: list[float]) -> list[bool]:
        """Pass or fail of the setup or hold test (Liberty units) at each offset of xs: the
        bench of the check, for a search (tests/test_libcheck.py places its cases from it)."""
        if not self._check_pins() or self._con_kind(con_type) is None:
            raise CheckError(f"{self.where}: no {con_type} check on this cell")
        chk, kedge = self._con_kind(con_type)
        a = 1 if tname == "rise_constraint" else 0
        copies, ref = [], None
        for n in range(0, len(xs), 2):
            wins = []
            for x in xs[n:n + 2]:
                win, ref = self._check_window(chk, kedge, a, sd, sc, x)
                wins.append(win)
            copies.append(self._build(self.check_load, wins, "probe"))
        rc, refs = self._ref_copies([ref] if ref else [])
        res = self.b.measure(copies + rc)
        refd = self._ref_delays(res, refs)
        return [self._verdict(chk, a, ref, res[c.key()]["windows"][w], refd)[0]
                for c in copies for w in range(len(c.windows))]

    def probe_mpw(self, k_: str, a: int, widths: list[float]) -> list[bool]:
        """Whether a pulse of each width writes a (Liberty units)."""
        if not self._check_pins():
            raise CheckError(f"{self.where}: no clock")
        copies = [self._mpw_copy(k_, a, widths[n:n + 2]) for n in range(0, len(widths), 2)]
        res = self.b.measure(copies)
        o = self.cell.outputs[0]
        return [spice.level(res[c.key()]["windows"][w]["outs"][o]["after"], self.V) == str(a)
                for c in copies for w in range(len(c.windows))]

    def compare_checks(self, res: dict):
        if not getattr(self, "check_plans", None):
            return
        refd = self._ref_delays(res, self.refs)
        o, V = self.cell.outputs[0], self.V
        mpw: dict = {}
        for plan in self.check_plans:
            c = plan[-1]
            r = res[c.key()]
            if plan[0] == "constraint":
                _, con, tname, a, pt, val, t, ref, _ = plan
                chk = con.type.split("_")[0]
                (f_ok, _), (p_ok, p_why) = [self._verdict(chk, a, ref, r["windows"][w], refd) for w in (0, 1)]
                label = f"{con.pin} ({con.related}) {con.type} {tname}"
                at = f"at (data slew {pt[0]:g}, clock slew {pt[1]:g})"
                self.checked += 1
                self.entries.append({"where": self.where, "what": f"{label} {at}", "lib": val, "lo": val - t,
                                     "hi": val + t, "ok": p_ok and not f_ok, "fail_side_passed": f_ok,
                                     "pass_side_passed": p_ok})
                if not p_ok:
                    self.bad(label, f"{at}: Liberty {val:.5g} fails at {val + t:.5g} ({p_why}): optimistic")
                if f_ok:
                    self.bad(label, f"{at}: Liberty {val:.5g} still passes at {val - t:.5g}: pessimistic by more "
                                    f"than {t:.3g}")
            else:
                _, k_, a, val, t, _, _ = plan
                e = mpw.setdefault(k_, [val, t, [], []])
                for w, side in ((0, 2), (1, 3)):
                    wr = r["windows"][w]
                    ok = spice.level(wr["outs"][o]["after"], V) == str(a)
                    e[side].append((ok, f"writing {a}, {o} ended at {wr['outs'][o]['after']:.2f} V"))
        for k_, (val, t, fails, passes) in mpw.items():
            label = f"{self.K} min_pulse_width_{k_}"
            self.checked += 1
            bad_pass = [w for ok, w in passes if not ok]
            self.entries.append({"where": self.where, "what": label, "lib": val, "lo": val - t, "hi": val + t,
                                 "ok": not bad_pass and not all(ok for ok, _ in fails)})
            if bad_pass:
                self.bad(label, f"Liberty {val:.5g} fails at {val + t:.5g} ({bad_pass[0]}): optimistic")
            if fails and all(ok for ok, _ in fails):
                self.bad(label, f"Liberty {val:.5g} still passes at {val - t:.5g} (writing 1 and 0): pessimistic "
                                f"by more than {t:.3g}")

    # ---- leakage
    def plan_leakage(self) -> list[Copy]:
        """The states each leakage `when` covers; without any, every state (a cell without
        inputs: its one).  Storage cells: a copy walks into two states, one per window, and
        records every node before each window (the nodeset of its DC point)."""
        cell, m = self.cell, self.model
        self.leak_states = []          # (when, value, [(bits, q)])
        self.leak_copy = {}            # (bits, q) -> (copy, window)
        self.leak_all = []
        if "leakage" not in self.only:
            return []
        for when, val in cell.leakage:
            lits = literals(when, f"{self.where} leakage_power") if when else {}
            states = []
            for bits, q in m.states():
                vec = dict(zip(cell.inputs, bits))
                env = {**vec, **{o: m.out(o, vec, q) for o in cell.outputs}}
                unknown = sorted(set(lits) - set(env))
                if unknown:
                    self.bad(f"leakage_power when {when}", f"names {unknown[0]}: not a pin")
                    states = []
                    break
                if all(env[k] == v for k, v in lits.items()):
                    states.append((bits, q))
            if not states:
                self.bad(f"leakage_power when {when}", "covers no state of the cell")
            self.leak_states.append((when, val, states))
        self.leak_all = m.states()
        copies = []
        if m.storage:
            need = self._leak_needed()
            for n in range(0, len(need), 2):
                start, init, wins = None, None, []
                for bits, q in need[n:n + 2]:
                    walk = m.walk(start, lambda vec, qq, bits=bits, q=q:
                                  tuple(vec[i] for i in cell.inputs) == bits and qq == q)
                    if walk is None:
                        self.bad("leakage_power", f"state {dict(zip(cell.inputs, bits))} stored {q}: not reachable")
                        break
                    if start is None:
                        init = dict(zip(cell.inputs, walk[0][1]))
                        walk = walk[1:]
                    wins.append(Window(walk, [], nodes=True))
                    start = (bits, q)
                else:
                    c = Copy(init, 0.0, wins, "leakage states")
                    copies.append(c)
                    for w, st in enumerate(need[n:n + 2]):
                        self.leak_copy[st] = (c, w)
        return copies

    def _leak_needed(self) -> list[tuple]:
        if self.cell.leakage:
            return sorted({st for _, _, sts in self.leak_states for st in sts}, key=str)
        return list(self.leak_all)

    def compare_leakage(self, res: dict):
        cell, m, tol, h, V = self.cell, self.model, self.tol, self.h, self.V
        if "leakage" not in self.only:
            return
        need = [st for st in self._leak_needed() if not m.storage or st in self.leak_copy]
        if not need:
            return
        dc = []
        for bits, q in need:
            vec = dict(zip(cell.inputs, bits))
            nodes, outs = None, None
            if m.storage:
                c, w = self.leak_copy[(bits, q)]
                win = res[c.key()]["windows"][w]
                nodes = dict(win["nodes"])
                outs = {o: win["outs"][o]["before"] for o in cell.outputs}
            dc.append((vec, nodes, outs))
        got = {}
        vals = self.b.leakage(dc)
        for n, ((bits, q), (pw, outs, moved)) in enumerate(zip(need, vals)):
            vec = dict(zip(cell.inputs, bits))
            wrong = [o for o in cell.outputs if m.out(o, vec, q) is not None
                     and spice.level(outs[o], V) != str(m.out(o, vec, q))]
            if (wrong or moved) and m.storage:     # the deck's point lost this state: once more, alone
                pw, outs, moved = self.b.leakage([dc[n]])[0]
                wrong = [o for o in cell.outputs if m.out(o, vec, q) is not None
                         and spice.level(outs[o], V) != str(m.out(o, vec, q))]
            label = f"leakage state {when_text(vec, cell.outputs[0] if m.storage else None, q)}"
            if wrong:
                self.bad(label, f"{', '.join(f'{o} = {outs[o]:.3f} V' for o in wrong)} at the operating point "
                                "(not the state): not compared")
                continue
            if moved:
                self.bad(label, f"{len(moved)} inner nodes crossed mid-rail from the written state at the operating "
                                f"point (first {moved[0]}): not compared")
                continue
            got[(bits, q)] = pw
        rel, ab = tol["leakage_rel"], tol["leakage_abs"] * 1e-12
        # a cell without inputs whose outputs include a stored node without a function (the spare
        # cell's latch): one point per value that node can hold, the Liberty value in their band
        free = [o for o in cell.outputs if cell.functions.get(o) is None] if not cell.inputs else []
        if free and not cell.leakage:
            pts = self.b.leakage([({}, None, dict(zip(free, lv))) for lv in itertools.product((0.0, V), repeat=len(free))])
            band = [p_[0] for p_ in pts]
            got = {("free", n): pw for n, pw in enumerate(band)}
        means = []
        for when, val, states in self.leak_states:
            vs = [got[st] for st in states if st in got]
            if not vs:
                continue
            means.append(sum(vs) / len(vs))
            lo, hi = _band(vs)
            self.checked += 1
            self.record(f"leakage_power when {when}", val / h.p_leak, lo / h.p_leak, hi / h.p_leak,
                        _within(val, lo, hi, rel, ab))
            if not _within(val, lo, hi, rel, ab):
                self.bad(f"leakage_power when {when}", f"Liberty {val / h.p_leak:.5g}, bench "
                                                       f"{_fmt_band(lo, hi, 1 / h.p_leak)}"
                                                       f"{_off(val, lo, hi)}")
        if cell.cell_leakage is not None:
            if cell.leakage:      # (every `when` measured, or no mean to compare)
                ref, how = (sum(means) / len(means) if len(means) == len(self.leak_states) else None), \
                    "mean of the when states"
            elif free:
                ref, how = None, f"every value of {', '.join(free)}"
                lo, hi = _band(got.values())
                self.checked += 1
                ok = _within(cell.cell_leakage, lo, hi, rel, ab)
                self.record("cell_leakage_power", cell.cell_leakage / h.p_leak, lo / h.p_leak, hi / h.p_leak, ok)
                if not ok:
                    self.bad("cell_leakage_power", f"Liberty {cell.cell_leakage / h.p_leak:.5g}, bench ({how}) "
                                                   f"{_fmt_band(lo, hi, 1 / h.p_leak)}{_off(cell.cell_leakage, lo, hi)}")
            else:
                ref, how = (sum(got.values()) / len(got) if len(got) == len(need) else None), \
                    ("operating point" if len(got) == 1 else f"mean of {len(got)} states")
            if ref is not None:
                self.checked += 1
                self.record("cell_leakage_power", cell.cell_leakage / h.p_leak, ref / h.p_leak, ref / h.p_leak,
                            _within(cell.cell_leakage, ref, ref, rel, ab))
                if not _within(cell.cell_leakage, ref, ref, rel, ab):
                    self.bad("cell_leakage_power", f"Liberty {cell.cell_leakage / h.p_leak:.5g}, bench ({how}) "
                                                   f"{ref / h.p_leak:.5g}{_off(cell.cell_leakage, ref, ref)}")

    # ---- all of it
    def run(self):
        arcs = self.plan_arcs()
        pins = self.plan_pins()
        checks = self.plan_checks()
        leak = self.plan_leakage()
        res = self.b.measure(arcs + pins + checks + leak) if arcs + pins + checks + leak else {}
        self.compare_arcs(res)
        self.compare_pins(res, res)
        self.compare_checks(res)
        self.compare_leakage(res)
        # a copy that never settled is a bench problem the lead must see
        unsettled = {c.key() for c in arcs + pins if c.energy and not res[c.key()]["settled"]}
        if unsettled:
            self.bad("", f"{len(unsettled)} copies not settled in {TRIES} window lengths (up to "
                         f"{WINDOW * 2 ** (TRIES - 1):g} ns): their energies may be short")
        return self.problems


# ---------------------------------------------------------------- files, cells, the command line

def read_liberty(path: Path) -> tuple[Header, dict[str, Cell]]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: Liberty file missing") from None
    except OSError as e:
        raise CheckError(f"{path}: cannot read ({e.strerror})") from None
    return read_liberty_text(text, path)


def read_liberty_text(text: str, path: Path) -> tuple[Header, dict[str, Cell]]:
    try:
        lib = parse_liberty(text, str(path))
    except LibertyError as e:
        raise CheckError(str(e)) from None
    h = header(lib, Path(path))
    cells = {}
    for g in lib.sub("cell"):
        cells[g.args[0]] = cell_of(g, h)
    return h, cells


_extract_lock = threading.Lock()
_extracted: dict[tuple, extract.Extracted] = {}


def extracted(name: str, gds: Path, work: Path) -> extract.Extracted:
    key = (name, str(gds), str(work))      # each work folder its own netlist file
    with _extract_lock:
        if key not in _extracted:
            try:
                _extracted[key] = extract.extract(name, gds, Path(work) / "extract" / name)
            except extract.ExtractError as e:
                raise CheckError(str(e)) from None
        return _extracted[key]


def check_cell(h: Header, cell: Cell, gds: Path, work: Path, only: set[str] | None = None
               ) -> tuple[list[Problem], Checker, Bench]:
    x = extracted(cell.name, gds, work)
    bench = Bench(cell, h, x, Path(work))
    ch = Checker(cell, h, bench, only)
    try:
        problems = ch.run()
    except spice.SpiceError as e:
        problems = ch.problems + [Problem(f"{h.path.name}: {cell.name}", f"bench failed: {e}")]
    return problems, ch, bench


def check(libs: list[Path], gds: Path, work: Path, cells: list[str] | None = None, jobs: int = 1,
          texts: dict[Path, str] | None = None, log=None, only: set[str] | None = None) -> tuple[list[Problem], dict]:
    """Every cell (or `cells`) of every Liberty file (or its text in `texts`), every entry
    type (or `only` those of KINDS); returns (problems, stats)."""
    t0 = time.time()
    tasks = []
    for path in libs:
        h, found = read_liberty_text(texts[path], Path(path)) if texts and path in texts else read_liberty(path)
        problems0 = []
        c = h.corner
        if abs(h.vdd - c.vdd) > 1e-9 or abs(h.temp - c.temp) > 1e-9:
            problems0.append(f"nom_voltage {h.vdd:g} / nom_temperature {h.temp:g}, corner {c.name} of the spec "
                             f"{c.vdd:g} V / {c.temp:g} C")
        names = cells or list(found)
        for n in names:
            if n not in found:
                raise CheckError(f"{path}: no cell {n}")
        tasks += [(h, found[n]) for n in names]
        if problems0:
            tasks.append((h, None, problems0))
    gds = Path(gds)
    if not gds.is_dir():
        raise CheckError(f"{gds}: GDS directory missing (run `make lib`)")
    problems: list[Problem] = []
    stats = {"checked": 0, "cells": 0, "decks": 0, "sim_s": 0.0, "entries": []}
    lock = threading.Lock()

    def one(task):
        if len(task) == 3:
            return [Problem(f"{task[0].path.name}", p) for p in task[2]], None, None
        h, cell = task
        tt = time.time()
        p, ch, b = check_cell(h, cell, gds, work, only)
        if log:
            log(f"libcheck: {h.corner.name} {cell.name}: {ch.checked} entries, {len(p)} disagreements, "
                f"{b.decks} decks, {time.time() - tt:.0f} s")
        return p, ch, b

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for p, ch, b in ex.map(one, tasks):
            with lock:
                problems += p
                if ch:
                    stats["checked"] += ch.checked
                    stats["entries"] += ch.entries
                if b:
                    stats["cells"] += 1
                    stats["decks"] += b.decks
                    stats["sim_s"] += b.sim_seconds
    stats["wall_s"] = time.time() - t0
    return problems, stats


def default_libs(corners: list[str] | None = None) -> list[Path]:
    return [LIBERTY_DIR / f"{c.lib}.lib" for n, c in spice.CORNERS.items() if not corners or n in corners]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tufrad.libcheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--work", default=str(ROOT / "build" / "libcheck"))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--cell", action="append", help="only this cell (repeatable)")
    ap.add_argument("--corner", action="append", help="only this corner of the spec (repeatable)")
    ap.add_argument("--liberty", action="append", help="this Liberty file instead of the committed ones")
    ap.add_argument("--entries", help="write every compared value here (JSON)")
    ap.add_argument("--only", action="append", choices=KINDS, help="only these entry types (repeatable)")
    a = ap.parse_args(argv[1:])
    try:
        for c in a.corner or []:
            if c not in spice.CORNERS:
                raise CheckError(f"corner {c} is not one of the spec's ({', '.join(spice.CORNERS)})")
        libs = [Path(x) for x in a.liberty] if a.liberty else default_libs(a.corner)
        problems, st = check(libs, Path(a.gds), Path(a.work), a.cell, a.jobs,
                             log=lambda s: print(s, file=sys.stderr, flush=True), only=set(a.only or KINDS))
    except (CheckError, SpecError) as e:
        print(f"tufrad.libcheck: error: {e}", file=sys.stderr)
        return 2
    if a.entries:
        Path(a.entries).write_text(json.dumps(st["entries"], indent=0))
    for p in problems:
        print(p)
    print(f"libcheck: {len(problems)} disagreement(s) in {st['checked']} entries checked, {st['cells']} cell-corners, "
          f"{st['decks']} decks, {st['sim_s']:.0f} s of simulation, {st['wall_s']:.0f} s wall")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
