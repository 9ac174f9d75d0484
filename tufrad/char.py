"""Characterization of one cell at one corner, on its extracted netlist.

One ngspice process per cell and corner measures everything (tufrad/spice.py):

* combinational cells: every input state as a DC copy (leakage per state, DC logic
  level), one copy per arc and table point (7 input slews x 7 loads: delay at 50 %,
  output transition 20-80 %, supply energy per edge, input charge per edge), and one
  copy stepping through every input vector and back (post-layout function);
* tie cells: output level with no load, under a DC load of TIE_LOAD and after a
  supply ramp from 0 V under that load; leakage;
* decap: capacitance VDD-VSS (AC at 1 MHz) against the gate-oxide capacitance its
  capacitor devices should give (reference devices of 10 x 10 um in the same deck),
  DC current;
* antenna: forward and reverse diode current, pin capacitance, leakage;
* tap and fill: DC current VDD-VSS.

Results are plain dicts (JSON-able); tufrad/liberty.py writes them as Liberty.
"""
from __future__ import annotations

import itertools
import json
import shutil
import sys
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .spec import load as load_spec
from .extract import Extracted, ExtractError, extract, parse_spice
from .spice import Corner, Deck, SpiceError, fmt, instance, level, pwl
from .verilog import FAMILIES, SEQUENTIAL, drive, evaluate, family, vectors

ROOT = Path(__file__).resolve().parent.parent

# Table grid and the function gates' limits: the spec's (tech/spec.toml [liberty], [tolerances];
# docs/characterization.md states the grid).
_SPEC = load_spec()
SLEWS = list(_SPEC.liberty["slews"])            # ns, 20-80 % input transition
LOADS_X1 = list(_SPEC.liberty["loads_x1"])      # pF, times the drive strength
MID = _SPEC.liberty["pin_cap_point"]            # table point for pin capacitance
I_DC_MAX = _SPEC.tol("i_dc_max")   # A: a cell with no logic draws less from VDD than this ("no DC path")
TIE_LOAD = 10e-6        # A: a tie output carries a resistor to the other rail that draws this at full swing
I_FWD_MIN = _SPEC.tol("i_fwd_min")     # A: antenna diode forward current at V_FWD below VSS
V_FWD = 0.8             # V
DECAP_MIN_FRACTION = _SPEC.tol("decap_min_fraction")  # C(cell) - C(cell without its capacitor devices) >= this x
                          # (capacitor devices' area x reference C per area)
REF_W = REF_L = 10e-6
F_AC = 1e6
TMAX = 5e-12           # s: largest time step of the table decks
LEVEL_SETTLE = _SPEC.tol("level_settle")   # output within 2 % of its rail at the end of an edge window
# an arc's window (delay, transition and energy) is widened x1.5 at most this many times
WINDOW_TRIES = 4


# Cells of cells/library.toml this characterization does not cover yet, each with the
# reason; every other cell must be of a family tufrad/verilog.py knows, or the run stops.
PENDING: dict[str, str] = {}


class CharError(Exception):
    pass


def characterized(names: list[str]) -> list[str]:
    """The cells to characterize, in library order: all but PENDING (unknown families refused)."""
    out = []
    for n in names:
        if n in PENDING:
            continue
        family(n)   # raises VerilogError for a family with no known function
        out.append(n)
    return out


@dataclass
class CellSpec:
    name: str
    family: str
    kind: str                       # comb, tie, decap, antenna, tap, fill; latch, ff, celem
    inputs: list[str]
    outputs: dict[str, str]         # output -> Liberty function
    drive: int
    vdd: str
    vss: str
    netlist: Path
    ports: list[str]
    cap_devices: list[tuple[str, float, float]] = field(default_factory=list)  # model, w, l (m)


def spec_of(name: str, x: Extracted, vdd: str = "VDD", vss: str = "VSS") -> CellSpec:
    fam = family(name)
    if fam in SEQUENTIAL:
        info = SEQUENTIAL[fam]
        ins, outs, kind = info["inputs"], {info["out"]: ""}, info["kind"]
    elif fam in FAMILIES:
        ins, outs = FAMILIES[fam]
        kind = "tie" if not ins else "comb"
    else:
        ins, outs, kind = (["A"] if fam == "antenna" else []), {}, fam
    # pins of the family: the tie cells of the kit call their outputs L_HI / L_LO
    if kind == "tie" and not set(outs) <= set(x.ports):
        alias = {o: p for o in outs for p in x.ports if p.endswith("_" + o)}
        outs = {alias.get(o, o): f for o, f in outs.items()}
    for p in list(ins) + list(outs) + [vdd, vss]:
        if p not in x.ports:
            raise CharError(f"{x.path}: {name} has no port {p} (family {fam})")
    caps = []
    for d in x.devices:
        if d.model.startswith("sg13_") and d.nets[0] == d.nets[2] == d.nets[3]:
            caps.append((d.model, d.params["w"], d.params["l"]))
    return CellSpec(name, fam, kind, list(ins), dict(outs), drive(name), vdd, vss, x.path, x.ports, caps)


def loads_for(spec: CellSpec) -> list[float]:
    return [round(c * spec.drive, 6) for c in LOADS_X1]


def arcs_of(spec: CellSpec) -> list[dict]:
    """One arc per (input, output): the side inputs at the first state that makes the
    output follow the input; its sense from the function."""
    arcs = []
    for o, fn in spec.outputs.items():
        for p in spec.inputs:
            others = [i for i in spec.inputs if i != p]
            found = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                y0 = evaluate(fn, {**side, p: 0})
                y1 = evaluate(fn, {**side, p: 1})
                if y0 != y1:
                    found.append((side, "positive_unate" if y1 else "negative_unate"))
            if not found:
                continue
            if len({s for _, s in found}) > 1:
                raise CharError(f"{spec.name}: {p}->{o} is not unate; not supported")
            side, sense = found[0]
            arcs.append({"pin": p, "out": o, "side": side, "sense": sense})
    return arcs


def side_states(spec: CellSpec, pin: str) -> list[dict[str, int]]:
    """Every state of the other inputs of `pin` (sensitizing or not), in binary order: the
    states its capacitance is measured in (the largest is written)."""
    others = [i for i in spec.inputs if i != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def when(values: dict[str, int]) -> str:
    return "&".join(k if v else "!" + k for k, v in values.items())


# ---------------------------------------------------------------- decks

def _copy(d: Deck, spec: CellSpec, k: str, vdd_src: str, inputs: dict[str, str],
          out_load: dict[str, float] | None = None) -> dict[str, str]:
    """One copy of the cell: its own VDD source (named Vdd_k, DC or a PWL), the given
    input source values, caps on the outputs; returns the net map."""
    nets = {spec.vdd: f"vdd_{k}", spec.vss: "0"}
    d.add(f"Vdd_{k} vdd_{k} 0 {vdd_src}")
    for i, src in inputs.items():
        nets[i] = f"in_{k}_{i}"
        d.add(f"Vin_{k}_{i} in_{k}_{i} 0 {src}")
    for o in spec.outputs:
        nets[o] = f"out_{k}_{o}"
        if out_load and out_load.get(o):
            d.add(f"Cl_{k}_{o} out_{k}_{o} 0 {fmt(out_load[o] * 1e-12)}")
    for p in spec.ports:   # an output with no function (the spare cell's latch) stays open
        nets.setdefault(p, f"nc_{k}_{p}")
    d.add(instance(k, spec.name, spec.ports, nets))
    return nets


def _static_power(k: str, spec: CellSpec, vdd: float, inputs: dict[str, float]) -> str:
    terms = [f"{fmt(vdd)}*i(vdd_{k})"] + [f"{fmt(v)}*i(vin_{k}_{i})" for i, v in inputs.items() if v]
    return "-(" + "+".join(terms) + ")"


def comb_deck(spec: CellSpec, c: Corner, T: float, slews: list[float], loads: list[float],
              arcs: list[tuple[int, dict]], static: bool, function: bool, Tf: float = 5.0) -> Deck:
    """Copies of a combinational cell: per input state (static), per (arc, slew, load)
    for the given arcs (numbered as in arcs_of), and the function sequence.  The deck of
    the first arc of a pin also holds one copy per state of the other inputs (side_states)
    at the middle slew and load, the pin rising and falling in the arc's windows: its
    capacitance in every state."""
    V = c.vdd
    d = Deck(c, f"{spec.name} at {c.name}: " + ("leakage, function" if static else f"arcs {[a for a, _ in arcs]}"))
    d.includes = [spec.netlist]
    if static:
        states = [dict(zip(spec.inputs, b)) for b in itertools.product((0, 1), repeat=len(spec.inputs))]
        for s, st in enumerate(states):
            k = f"s{s}"
            _copy(d, spec, k, fmt(V), {i: fmt(V * v) for i, v in st.items()}, {o: loads[MID] for o in spec.outputs})
            d.op.append((f"lk_{k}", _static_power(k, spec, V, {i: V * v for i, v in st.items()})))
            for o in spec.outputs:
                d.op.append((f"dc_{k}_{o}", f"v(out_{k}_{o})"))
    ta, tb, te = 0.1, 0.1 + T, 0.1 + 2 * T
    h, lo, hi = V / 2, 0.2 * V, 0.8 * V
    for a, arc in arcs:
        o, pin = arc["out"], arc["pin"]
        pos = arc["sense"] == "positive_unate"
        for i in range(len(slews)):
            for j in range(len(loads)):
                k = f"a{a}_{i}_{j}"
                r = slews[i] / 0.6
                src = {pin: pwl([(0, 0), (ta * 1e-9, 0), ((ta + r) * 1e-9, V), (tb * 1e-9, V), ((tb + r) * 1e-9, 0)])}
                src.update({s: fmt(V * v) for s, v in arc["side"].items()})
                _copy(d, spec, k, fmt(V), src, {o: loads[j]})
                vi, vo = f"v(in_{k}_{pin})", f"v(out_{k}_{o})"
                e1 = "RISE" if pos else "FALL"       # output edge after the input rises
                e2 = "FALL" if pos else "RISE"
                d.meas += [
                    (f"d1_{k}", f"TRIG {vi} VAL={fmt(h)} RISE=1 TARG {vo} VAL={fmt(h)} {e1}=1"),
                    (f"d2_{k}", f"TRIG {vi} VAL={fmt(h)} FALL=1 TARG {vo} VAL={fmt(h)} {e2}=1"),
                    (f"t1_{k}", _tran(vo, e1, lo, hi)),
                    (f"t2_{k}", _tran(vo, e2, lo, hi)),
                    (f"q1_{k}", f"INTEG i(vdd_{k}) FROM={fmt(ta * 1e-9)} TO={fmt(tb * 1e-9)}"),
                    (f"q2_{k}", f"INTEG i(vdd_{k}) FROM={fmt(tb * 1e-9)} TO={fmt(te * 1e-9)}"),
                    (f"l1_{k}", f"FIND i(vdd_{k}) AT={fmt(tb * 1e-9)}"),
                    (f"l2_{k}", f"FIND i(vdd_{k}) AT={fmt(te * 1e-9)}"),
                    (f"v1_{k}", f"FIND {vo} AT={fmt(tb * 1e-9)}"),
                    (f"v2_{k}", f"FIND {vo} AT={fmt(te * 1e-9)}"),
                    (f"c1_{k}", f"INTEG i(vin_{k}_{pin}) FROM={fmt(ta * 1e-9)} TO={fmt(tb * 1e-9)}"),
                    (f"c2_{k}", f"INTEG i(vin_{k}_{pin}) FROM={fmt(tb * 1e-9)} TO={fmt(te * 1e-9)}"),
                ]
        if _first_arc_of_pin(spec, a):
            r = slews[MID] / 0.6
            for m, side in enumerate(side_states(spec, pin)):
                k = f"s{a}_{m}"
                src = {pin: pwl([(0, 0), (ta * 1e-9, 0), ((ta + r) * 1e-9, V), (tb * 1e-9, V), ((tb + r) * 1e-9, 0)])}
                src.update({s: fmt(V * v) for s, v in side.items()})
                _copy(d, spec, k, fmt(V), src, {q: loads[MID] for q in spec.outputs})
                d.meas += [(f"c1_{k}", f"INTEG i(vin_{k}_{pin}) FROM={fmt(ta * 1e-9)} TO={fmt(tb * 1e-9)}"),
                           (f"c2_{k}", f"INTEG i(vin_{k}_{pin}) FROM={fmt(tb * 1e-9)} TO={fmt(te * 1e-9)}")]
                for q in spec.outputs:
                    d.meas += [(f"v1_{k}_{q}", f"FIND v(out_{k}_{q}) AT={fmt(tb * 1e-9)}"),
                               (f"v2_{k}_{q}", f"FIND v(out_{k}_{q}) AT={fmt(te * 1e-9)}")]
    tstop = te if arcs else 0.0
    if function:
        # every vector and back, Tf ns each, 0.1 ns edges, a mid-table load
        seq = vectors(spec.inputs)
        src = {}
        for i in spec.inputs:
            p = [(0.0, V * seq[0][i])]
            for n in range(1, len(seq)):
                p += [(n * Tf * 1e-9, V * seq[n - 1][i]), ((n * Tf + 0.1) * 1e-9, V * seq[n][i])]
            src[i] = pwl(p)
        _copy(d, spec, "f", fmt(V), src, {o: loads[MID] for o in spec.outputs})
        for n in range(len(seq)):
            for o in spec.outputs:
                d.meas.append((f"fv_{n}_{o}", f"FIND v(out_f_{o}) AT={fmt(((n + 1) * Tf - 0.05) * 1e-9)}"))
        tstop = max(tstop, len(seq) * Tf)
    d.tstop = tstop * 1e-9 + 1e-11
    d.tmax = TMAX if arcs else 20e-12
    return d


def _first_arc_of_pin(spec: CellSpec, a: int) -> bool:
    arcs = arcs_of(spec)
    return next(i for i, x in enumerate(arcs) if x["pin"] == arcs[a]["pin"]) == a


def _tran(v: str, edge: str, lo: float, hi: float) -> str:
    a, b = (lo, hi) if edge == "RISE" else (hi, lo)
    return f"TRIG {v} VAL={fmt(a)} {edge}=1 TARG {v} VAL={fmt(b)} {edge}=1"


def characterize_comb(spec: CellSpec, c: Corner, work: Path, slews=None, loads=None,
                      T0: float | None = None, tables: bool = True) -> dict:
    """One ngspice process for leakage and function, one per arc for the tables (run
    side by side).  tables=False: leakage and function only."""
    from concurrent.futures import ThreadPoolExecutor
    slews = slews or SLEWS
    loads = loads or loads_for(spec)
    arcs = arcs_of(spec)
    V = c.vdd
    T0 = T0 or (max(slews) / 0.6 + 5.0)

    def base():
        return spice.run(comb_deck(spec, c, T0, slews, loads, [], True, True), work, f"{spec.name}_{c.name}")

    def one_arc(a):
        T = T0
        for _ in range(WINDOW_TRIES):
            deck = comb_deck(spec, c, T, slews, loads, [(a, arcs[a])], False, False)
            r = spice.run(deck, work, f"{spec.name}_{c.name}_arc{a}")
            bad = _unsettled(r, a, arcs[a], slews, loads, V) or _states_unsettled(spec, r, a, V)
            if not bad:
                return T, r
            T *= 1.5
        raise CharError(f"{spec.name} at {c.name}: output not settled in {T / 1.5:.3g} ns windows ({bad})")

    n_arcs = len(arcs) if tables else 0
    with ThreadPoolExecutor(max_workers=1 + n_arcs) as ex:
        fb = ex.submit(base)
        fa = [ex.submit(one_arc, a) for a in range(n_arcs)]
        r = dict(fb.result())
        windows = {}
        for a, f in enumerate(fa):
            windows[a], ra = f.result()
            r.update(ra)
    res = {"cell": spec.name, "corner": c.name, "kind": spec.kind, "family": spec.family,
           "vdd": V, "temp": c.temp, "slews": slews, "loads": loads}
    res["leakage"] = _leakage(r, spec)
    res["function"] = _function(r, spec, V)
    res["arcs"] = []
    pincap: dict[str, dict] = {}
    if not tables:
        res["pins"] = {}
        return res
    n = len(slews)
    for a, arc in enumerate(arcs):
        pos = arc["sense"] == "positive_unate"
        g = lambda pre: [[r[f"{pre}_a{a}_{i}_{j}"] for j in range(len(loads))] for i in range(n)]
        d1, d2, t1, t2 = g("d1"), g("d2"), g("t1"), g("t2")
        # supply energy per edge window, less the leakage of the state the window ends in (its DC
        # operating point, times the window: not a sample of the transient current, which at a
        # large load is still charging current); the load's charge comes out of the rising edge
        # A window ends with the output within LEVEL_SETTLE of its rail: the load's charge still
        # due, C_load x (VDD - v_end), comes from VDD after the window ends (a rising output) and
        # is added to that window's supply energy
        T = windows[a]
        p1 = r[f"lk_s{_state_index(spec, {**arc['side'], arc['pin']: 1})}"] * T * 1e-9
        p2 = r[f"lk_s{_state_index(spec, {**arc['side'], arc['pin']: 0})}"] * T * 1e-9
        tail = lambda w, i, j: (V * loads[j] * 1e-12 * max(0.0, V - r[f"v{w}_a{a}_{i}_{j}"])
                                if (w == 1) == pos else 0.0)
        e1 = [[(-V * r[f"q1_a{a}_{i}_{j}"] + tail(1, i, j) - p1) * 1e12 for j in range(len(loads))] for i in range(n)]
        e2 = [[(-V * r[f"q2_a{a}_{i}_{j}"] + tail(2, i, j) - p2) * 1e12 for j in range(len(loads))] for i in range(n)]
        rise_e, fall_e = (e1, e2) if pos else (e2, e1)
        rise_e = [[rise_e[i][j] - loads[j] * V * V for j in range(len(loads))] for i in range(n)]
        ns = lambda m: [[x * 1e9 for x in row] for row in m]
        out = {"pin": arc["pin"], "out": arc["out"], "sense": arc["sense"], "side": arc["side"], "window_ns": T,
               "cell_rise": ns(d1 if pos else d2), "cell_fall": ns(d2 if pos else d1),
               "rise_transition": ns(t1 if pos else t2), "fall_transition": ns(t2 if pos else t1),
               "rise_power": rise_e, "fall_power": fall_e}
        res["arcs"].append(out)
        # every table point of the arc widens the ranges
        pc = pincap.setdefault(arc["pin"], {"rise_all": [], "fall_all": []})
        pc["rise_all"] += [-r[f"c1_a{a}_{i}_{j}"] / V * 1e12 for i in range(n) for j in range(len(loads))]
        pc["fall_all"] += [r[f"c2_a{a}_{i}_{j}"] / V * 1e12 for i in range(n) for j in range(len(loads))]
        if _first_arc_of_pin(spec, a):
            pc["states"] = [{"side": side, "rise": -r[f"c1_s{a}_{m}"] / V * 1e12, "fall": r[f"c2_s{a}_{m}"] / V * 1e12}
                            for m, side in enumerate(side_states(spec, arc["pin"]))]
    # pin capacitance: the largest charge per edge over every state of the other inputs
    # (middle slew and load); the ranges span those and every table point of the pin's arcs
    res["pins"] = {}
    for p in spec.inputs:
        if p not in pincap:
            continue
        pc = pincap[p]
        rr = pc["rise_all"] + [x["rise"] for x in pc["states"]]
        ff = pc["fall_all"] + [x["fall"] for x in pc["states"]]
        res["pins"][p] = {"rise": max(x["rise"] for x in pc["states"]), "fall": max(x["fall"] for x in pc["states"]),
                          "rise_range": [min(rr), max(rr)], "fall_range": [min(ff), max(ff)], "states": pc["states"]}
    return res


def _state_index(spec, st: dict) -> int:
    """The number of an input state in the order of the static copies (itertools.product)."""
    return int("".join(str(st[i]) for i in spec.inputs), 2) if spec.inputs else 0


def _unsettled(r, a, arc, slews, loads, V, settle: float | None = None) -> str:
    settle = LEVEL_SETTLE if settle is None else settle
    pos = arc["sense"] == "positive_unate"
    want1, want2 = (V, 0.0) if pos else (0.0, V)
    for i in range(len(slews)):
        for j in range(len(loads)):
            v1, v2 = r[f"v1_a{a}_{i}_{j}"], r[f"v2_a{a}_{i}_{j}"]
            if abs(v1 - want1) > settle * V or abs(v2 - want2) > settle * V:
                return f"arc {a} point {i},{j}"
    return ""


def _states_unsettled(spec, r, a, V) -> str:
    """The state copies of arc a's deck (if it holds them): every output at its function's
    level at the end of both windows (a non-sensitizing state: where it was)."""
    if not _first_arc_of_pin(spec, a):
        return ""
    pin = arcs_of(spec)[a]["pin"]
    for m, side in enumerate(side_states(spec, pin)):
        for q, fn in spec.outputs.items():
            for w, v in ((1, 1), (2, 0)):
                want = evaluate(fn, {**side, pin: v}) * V
                if abs(r[f"v{w}_s{a}_{m}_{q}"] - want) > LEVEL_SETTLE * V:
                    return f"{pin} with {when(side)} window {w}"
    return ""


def _leakage(r, spec) -> list[dict]:
    out = []
    states = [dict(zip(spec.inputs, b)) for b in itertools.product((0, 1), repeat=len(spec.inputs))]
    for s, st in enumerate(states):
        out.append({"inputs": st, "when": when(st) if st else "", "power_pw": r[f"lk_s{s}"] * 1e12,
                    "dc": {o: r[f"dc_s{s}_{o}"] for o in spec.outputs}})
    return out


def _function(r, spec, V) -> dict:
    seq = vectors(spec.inputs)
    tran = [{o: level(r[f"fv_{n}_{o}"], V) for o in spec.outputs} for n in range(len(seq))]
    states = [dict(zip(spec.inputs, b)) for b in itertools.product((0, 1), repeat=len(spec.inputs))]
    dc = [{o: level(r[f"dc_s{s}_{o}"], V) for o in spec.outputs} for s in range(len(states))]
    return {"vectors": seq, "tran": tran, "dc_vectors": states, "dc": dc}


def characterize_tie(spec: CellSpec, c: Corner, work: Path) -> dict:
    """Tie cells, and the spare-gate cell (its gates' inputs tied low inside): every
    output's level with no load, under a DC load to the other rail and after a supply ramp
    with that load; leakage."""
    V = c.vdd
    d = Deck(c, f"{spec.name} at {c.name}: tie levels")
    d.includes = [spec.netlist]
    _copy(d, spec, "s0", fmt(V), {})
    d.op.append(("lk_s0", _static_power("s0", spec, V, {})))
    d.op += [(f"dc_s0_{o}", f"v(out_s0_{o})") for o in spec.outputs]
    for k, vsrc in (("ld", fmt(V)), ("pu", pwl([(0, 0), (100e-9, V)]))):
        nets = _copy(d, spec, k, vsrc, {}, {o: 0.05 for o in spec.outputs})
        for o, fn in spec.outputs.items():
            # the load pulls the output towards the other rail
            other = "0" if fn == "1" else nets[spec.vdd]
            d.add(f"Rload_{k}_{o} {nets[o]} {other} {fmt(V / TIE_LOAD)}")
    d.op += [(f"dc_ld_{o}", f"v(out_ld_{o})") for o in spec.outputs]
    d.meas += [(f"pu_{o}", f"FIND v(out_pu_{o}) AT=300n") for o in spec.outputs]
    d.tstop, d.tmax = 301e-9, 1e-9
    r = spice.run(d, work, f"{spec.name}_{c.name}")
    outs = {o: {"function": fn, "levels": {"no_load": r[f"dc_s0_{o}"], "dc_load": r[f"dc_ld_{o}"],
                                           "power_up_load": r[f"pu_{o}"]}}
            for o, fn in spec.outputs.items()}
    o0 = next(iter(outs))
    return {"cell": spec.name, "corner": c.name, "kind": "tie", "family": spec.family, "vdd": V, "temp": c.temp,
            "output": o0, "function": outs[o0]["function"], "levels": outs[o0]["levels"],
            "functions": {o: v["function"] for o, v in outs.items()}, "outputs": outs,
            "leakage": [{"inputs": {}, "when": "", "power_pw": r["lk_s0"] * 1e12}],
            "load_a": TIE_LOAD}


def characterize_supply(spec: CellSpec, c: Corner, work: Path) -> dict:
    """decap, tap, fill: DC current and capacitance VDD-VSS (decap: with the
    reference gate-oxide capacitance per area)."""
    V = c.vdd
    d = Deck(c, f"{spec.name} at {c.name}: supply current and capacitance")
    d.includes = [spec.netlist]
    d.ac_freq = F_AC
    _copy(d, spec, "s0", f"DC {fmt(V)} AC 1", {})
    w = 2 * math.pi * F_AC
    d.op += [("lk_s0", _static_power("s0", spec, V, {})), ("idc_s0", "-i(vdd_s0)")]
    d.ac.append(("cap_s0", f"-imag(i(vdd_s0))/{fmt(w)}"))
    for m in sorted({m for m, _, _ in spec.cap_devices}):
        # a 10 x 10 um reference device of each capacitor model, biased as in the cell
        # (nmos: gate at VDD, the rest at VSS; pmos: gate at VSS, the rest at VDD)
        t = "n" if "nmos" in m else "p"
        d.add(f"Vr{t} r{t} 0 DC {fmt(V)} AC 1")
        d.add(f"Xr{t} 0 r{t} 0 0 {m} w={fmt(REF_W)} l={fmt(REF_L)}" if t == "n"
              else f"Xr{t} r{t} 0 r{t} r{t} {m} w={fmt(REF_W)} l={fmt(REF_L)}")
        d.ac.append((f"cref_{t}", f"-imag(i(vr{t}))/{fmt(w)}"))
    if spec.cap_devices:
        # the same cell without its capacitor devices: what the capacitors add
        nocap = Path(work) / f"{spec.name}__nocap.spice"
        nocap.parent.mkdir(parents=True, exist_ok=True)
        nocap.write_text(_without_caps(spec))
        d.includes.append(nocap)
        d.add(f"Vdd_nc vdd_nc 0 DC {fmt(V)} AC 1")
        d.add(instance("nc", spec.name + "__nocap", spec.ports, {spec.vdd: "vdd_nc", spec.vss: "0"}))
        d.ac.append(("cap_nc", f"-imag(i(vdd_nc))/{fmt(w)}"))
    r = spice.run(d, work, f"{spec.name}_{c.name}")
    per_area = lambda m: r["cref_n" if "nmos" in m else "cref_p"] / (REF_W * REF_L)
    expected = sum(per_area(m) * w_ * l_ for m, w_, l_ in spec.cap_devices)
    return {"cell": spec.name, "corner": c.name, "kind": spec.kind, "family": spec.family, "vdd": V, "temp": c.temp,
            "leakage": [{"inputs": {}, "when": "", "power_pw": r["lk_s0"] * 1e12}],
            "idc_a": r["idc_s0"], "cap_f": r["cap_s0"], "cap_expected_f": expected,
            "cap_added_f": r["cap_s0"] - r.get("cap_nc", r["cap_s0"]),
            "cap_devices": [list(x) for x in spec.cap_devices]}


def _without_caps(spec: CellSpec) -> str:
    """The extracted subckt renamed <cell>__nocap, capacitor devices (d = s = b) dropped."""
    out = []
    for line in spec.netlist.read_text().splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            t[1] += "__nocap"
            line = " ".join(t)
        elif t and t[0][0] in "xX":
            pos = [x for x in t[1:] if "=" not in x]
            if pos[-1].startswith("sg13_") and pos[0] == pos[2] == pos[3]:
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def characterize_antenna(spec: CellSpec, c: Corner, work: Path) -> dict:
    V = c.vdd
    d = Deck(c, f"{spec.name} at {c.name}: diode")
    d.includes = [spec.netlist]
    d.ac_freq = F_AC
    for s, va in (("s0", 0.0), ("s1", V)):
        _copy(d, spec, s, fmt(V), {"A": fmt(va)})
        d.op.append((f"lk_{s}", _static_power(s, spec, V, {"A": va})))
    _copy(d, spec, "fw", fmt(V), {"A": fmt(-V_FWD)})
    _copy(d, spec, "ac", fmt(V), {"A": f"DC {fmt(V / 2)} AC 1"})
    d.op += [("ifw", "i(vin_fw_A)"), ("irv", "-i(vin_s1_A)")]
    d.ac.append(("cap_a", f"-imag(i(vin_ac_A))/{fmt(2 * math.pi * F_AC)}"))
    r = spice.run(d, work, f"{spec.name}_{c.name}")
    return {"cell": spec.name, "corner": c.name, "kind": "antenna", "family": "antenna", "vdd": V, "temp": c.temp,
            "leakage": [{"inputs": {"A": 0}, "when": "!A", "power_pw": r["lk_s0"] * 1e12},
                        {"inputs": {"A": 1}, "when": "A", "power_pw": r["lk_s1"] * 1e12}],
            "i_forward_a": r["ifw"], "i_reverse_a": r["irv"], "v_forward": V_FWD,
            "pins": {"A": {"cap": r["cap_a"] * 1e12}}}


def characterize(spec: CellSpec, c: Corner, work: Path, **kw) -> dict:
    t0 = time.time()
    if spec.kind == "comb":
        res = characterize_comb(spec, c, work, **kw)
    elif spec.kind in ("latch", "ff", "celem"):
        res = characterize_seq(spec, c, work, **kw)
    elif spec.kind == "tie":
        res = characterize_tie(spec, c, work)
    elif spec.kind == "antenna":
        res = characterize_antenna(spec, c, work)
    else:
        res = characterize_supply(spec, c, work)
    res["seconds"] = round(time.time() - t0, 2)
    return res


# ---------------------------------------------------------------- storage cells: latch, flip-flop, C-element
#
# Same harness as the combinational cells (one ngspice process per deck, independent copies
# side by side), with history: every copy first drives the cell into a known state with
# short preparing edges, then applies the measured edge.  Leakage per stored state: a
# transient walk writes the state, and an operating point from the nodes it left gives the
# power (a transient hold settles far too slowly for pW: stack nodes still moved after 3 us).

SEQ_TMAX = 20e-12          # s: largest time step of the storage-cell decks (docs/characterization.md)
CONSTRAINT_SLEWS = list(_SPEC.liberty["constraint_slews"])   # ns: setup/hold grid, data x clock slew
BRACKET = (-1.5, 2.5)      # ns: setup and hold are searched in here; a result at an end is an error
WIDTH_BRACKET = (0.0, 3.0)  # ns: minimum pulse width searched in here
RESOLUTION = 0.002         # ns: the search stops at this bracket width; the passing end is written
PUSHOUT = 0.10             # a capture counts when CLK->Q (latch setup: D->Q) is at most 10 % over its reference
GLITCH = 0.10              # latch hold: Q may move at most this x VDD off its stored rail
SETTLE = 1.5               # ns: after the criterion time Q must sit at its rail (90 % / 10 %)
PREP = 0.1                 # ns: slew of the edges that only prepare a state
# ns from the last preparing edge to a measured window: what a preparing edge sets off must be
# over before the window opens.  With 0.5 ns the C-element's stack nodes were still moving
# (A->Y rise at (0.02 ns, 2 fF) slow read 317 ps against 303 ps settled: 303.2 at 3 ns, 303.15 at
# 5 ns), and the latch's D input power when closed took in the tail of GATE's fall (0.033 pJ
# against 0.0042 settled, typ; 0.0045 at 2 ns); both found by tufrad/libcheck.py.  The setup,
# hold and pulse-width copies keep the same lead before their clock edge (the flip-flop's hold at
# slow, 1.3 ns after its preparing D edge, came out more than 15 ps pessimistic)
PREP_LEAD = 3.0
MPW_SLEW = SLEWS[MID]      # ns: clock slew of the minimum pulse width search
SEQ_THREADS = 8            # ngspice processes of one cell and corner at a time
LEAK_STEP = 5.0            # ns between the waypoints of a leakage state's walk (Q settles in 1.5 ns at slow)
LEAK_LOOK = (8.0, 16.0)    # ns after the last waypoint: where the operating point starts, in turn
GMIN_DC = 1e-15            # S: gmin of the leakage operating points (1e-12 by default on every junction)
# A: Newton's current tolerance of the leakage operating points.  The default (1e-12) is a pW
# cell's whole supply current: a point that starts near its answer passes at once, a pA off
# (the latch's !D&!GATE&Q read 8.28 pW where the converged point, and 1 ms of hold, draw 10.94;
# found by tufrad/libcheck.py)
ABSTOL_DC = 1e-15


def seq_info(spec: CellSpec) -> dict:
    return SEQUENTIAL[spec.family]


def _wave(init: int, events: list[tuple[float, int, float]]) -> list[tuple[float, float]]:
    """(t ns, level 0..1) points of one input: starts at `init`; each event (t_mid ns, level,
    slew ns) is a linear ramp of slew/0.6 (the full swing of a 20-80 % slew) centred on
    t_mid.  A ramp that starts before the previous one ends (a pulse narrower than its
    edges) meets it in a triangle."""
    pts = [(0.0, float(init))]
    cur = init
    for t, lvl, s in sorted(events):
        if lvl == cur:
            continue
        r = s / 0.6
        a, b = t - r / 2, t + r / 2
        if a <= 0:
            raise CharError(f"input edge at {t:.3f} ns starts before 0")
        (t0, v0), (t1, v1) = (pts[-2] if len(pts) > 1 else pts[-1]), pts[-1]
        if a < t1:
            if len(pts) < 2 or a <= t0:
                raise CharError(f"input edges at {t1:.3f} and {t:.3f} ns overlap")
            # the two ramps' lines meet at (tx, vx)
            k1 = (v1 - v0) / (t1 - t0)
            k2 = (lvl - cur) / r
            tx = (cur - k2 * a - v0 + k1 * t0) / (k1 - k2)
            pts[-1] = (tx, v0 + k1 * (tx - t0))
        else:
            pts.append((a, float(cur)))
        pts.append((b, float(lvl)))
        cur = lvl
    return pts


def _seq_copy(d: Deck, spec: CellSpec, k: str, V: float, waves: dict[str, tuple[int, list]], load: float):
    src = {p: pwl([(t * 1e-9, V * v) for t, v in _wave(init, ev)]) for p, (init, ev) in waves.items()}
    _copy(d, spec, k, fmt(V), src, {o: load for o in spec.outputs})


def _seq_deck(spec: CellSpec, c: Corner, title: str) -> Deck:
    d = Deck(c, f"{spec.name} at {c.name}: {title}")
    d.includes = [spec.netlist]
    d.tmax = SEQ_TMAX
    return d


def _ns(t: float) -> str:
    return fmt(t * 1e-9)


# ---- arcs: plans of one copy (inputs, measured windows)

def seq_arcs(spec: CellSpec) -> list[dict]:
    info = seq_info(spec)
    o = info["out"]
    if info["kind"] == "latch":
        return [{"pin": info["data"], "out": o, "type": "combinational", "sense": "positive_unate"},
                {"pin": info["clock"], "out": o, "type": "rising_edge", "sense": "non_unate"}]
    if info["kind"] == "ff":
        return [{"pin": info["clock"], "out": o, "type": "rising_edge", "sense": "non_unate"}]
    return [{"pin": p, "out": o, "type": "combinational", "sense": "positive_unate"} for p in info["inputs"]]


def _arc_plan(spec: CellSpec, arc: dict, s: float, T: float):
    """Inputs of one arc copy and its two measured windows (t0, t1, input edge, output edge):
    the output rises in the first and falls in the second."""
    info = seq_info(spec)
    r = s / 0.6
    p = arc["pin"]
    if info["kind"] == "latch" and p == info["data"]:          # transparent: GATE high throughout
        ta = 0.1
        tb = ta + T
        waves = {info["clock"]: (1, []), p: (0, [(ta + r / 2, 1, s), (tb + r / 2, 0, s)])}
        return waves, [(ta, tb, "RISE", "RISE"), (tb, tb + T, "FALL", "FALL")]
    if info["kind"] == "latch":                                 # GATE opens onto a new D
        d, g = info["data"], p
        ta = 1.0 + PREP_LEAD
        tb = ta + T + 1.0 + PREP_LEAD
        waves = {d: (0, [(1.0, 1, PREP), (ta + T + 1.0, 0, PREP)]),
                 g: (1, [(0.5, 0, PREP), (ta + r / 2, 1, s), (ta + T + 0.5, 0, PREP), (tb + r / 2, 1, s)])}
        return waves, [(ta, ta + T, "RISE", "RISE"), (tb, tb + T, "RISE", "FALL")]
    if info["kind"] == "ff":                                     # capture 0, D up, capture 1, D down, capture 0
        # Q starts wherever the operating point put it: the first capture gets a whole
        # window to settle (the slow corner's largest load needs 5 ns)
        d, k = info["data"], p
        ta = max(1.5 + T, 1.0 + T / 2 + PREP_LEAD)
        tb = ta + T + 1.5 + PREP_LEAD
        waves = {d: (0, [(1.0 + T / 2, 1, PREP), (ta + T + 1.5, 0, PREP)]),
                 k: (0, [(0.5, 1, PREP), (0.5 + T / 2, 0, PREP), (ta + r / 2, 1, s), (ta + T + 0.5, 0, PREP),
                         (tb + r / 2, 1, s)])}
        return waves, [(ta, ta + T, "RISE", "RISE"), (tb, tb + T, "RISE", "FALL")]
    # C-element: the other inputs go up first (Y holds 0), the pin's rise makes Y rise;
    # the others go down (Y holds 1), the pin's fall makes Y fall
    ta = 0.5 + PREP_LEAD
    tb = ta + T + 0.5 + PREP_LEAD
    waves = {q: (0, [(0.5, 1, PREP), (ta + T + 0.5, 0, PREP)]) for q in info["inputs"] if q != p}
    waves[p] = (0, [(ta + r / 2, 1, s), (tb + r / 2, 0, s)])
    return waves, [(ta, ta + T, "RISE", "RISE"), (tb, tb + T, "FALL", "FALL")]


def _window_meas(d: Deck, k: str, w: int, pin: str, o: str, t0: float, t1: float, ein: str, eout: str,
                 V: float, timing: bool = True):
    vi, vo, h = f"v(in_{k}_{pin})", f"v(out_{k}_{o})", fmt(V / 2)
    td = _ns(t0)
    if timing:
        lo, hi = (0.2 * V, 0.8 * V) if eout == "RISE" else (0.8 * V, 0.2 * V)
        d.meas += [(f"d{w}_{k}", f"TRIG {vi} VAL={h} TD={td} {ein}=1 TARG {vo} VAL={h} TD={td} {eout}=1"),
                   (f"t{w}_{k}", f"TRIG {vo} VAL={fmt(lo)} TD={td} {eout}=1 TARG {vo} VAL={fmt(hi)} TD={td} {eout}=1")]
    d.meas += [(f"q{w}_{k}", f"INTEG i(vdd_{k}) FROM={td} TO={_ns(t1)}"),
               (f"l{w}_{k}", f"FIND i(vdd_{k}) AT={_ns(t1)}"),
               (f"v{w}_{k}", f"FIND {vo} AT={_ns(t1)}"),
               (f"p{w}_{k}", f"FIND {vo} AT={td}"),
               (f"c{w}_{k}", f"INTEG i(vin_{k}_{pin}) FROM={td} TO={_ns(t1)}")]


def _arc_row(spec, c, arc, a, i, s, loads, work):
    """One slew of one arc: a copy per load; windows widened x1.5 until the output settles."""
    V = c.vdd
    o = arc["out"]
    T = s / 0.6 + 5.0
    for _ in range(WINDOW_TRIES):
        d = _seq_deck(spec, c, f"arc {arc['pin']}->{o} slew {s}")
        end = 0.0
        for j, load in enumerate(loads):
            k = f"a{a}_{i}_{j}"
            waves, wins = _arc_plan(spec, arc, s, T)
            _seq_copy(d, spec, k, V, waves, load)
            for w, (t0, t1, ein, eout) in enumerate(wins, 1):
                _window_meas(d, k, w, arc["pin"], o, t0, t1, ein, eout, V)
            end = max(end, wins[-1][1])
        d.tstop = end * 1e-9 + 1e-11
        try:
            r = spice.run(d, work, f"{spec.name}_{c.name}_arc{a}_{i}")
        except SpiceError as e:
            if "results missing" not in str(e):
                raise
            # an output too slow to finish its transition in the window: no 80 % crossing
            bad = f"{arc['pin']}->{o} slew {s}: {e}"
            T *= 1.5
            continue
        bad = ""
        for j in range(len(loads)):
            k = f"a{a}_{i}_{j}"
            for w, want in ((1, 1), (2, 0)):
                if abs(r[f"v{w}_{k}"] - want * V) > LEVEL_SETTLE * V:
                    bad = f"{arc['pin']}->{o} slew {s} load {loads[j]}: not settled"
                if level(r[f"p{w}_{k}"], V) != str(1 - want):   # the preparing edges' output not settled
                    bad = (f"{arc['pin']}->{o} slew {s} load {loads[j]}: output {r[f'p{w}_{k}']:.3f} V "
                           f"before the measured edge, want {1 - want}")
        if not bad:
            return T, r
        T *= 1.5
    raise CharError(f"{spec.name} at {c.name}: {bad} in {T / 1.5:.3g} ns windows")


# ---- passive input power (the output does not move) and pin capacitance

def passive_variants(spec: CellSpec) -> list[tuple[str, str]]:
    """(pin, when) of each input-power group: the data pin per clock state where the
    clock changes how much of the cell D reaches; the clock with D = Q; each input of the
    C-element with the inputs disagreeing."""
    info = seq_info(spec)
    if info["kind"] == "latch":
        return [(info["data"], "!" + info["clock"]), (info["clock"], "")]
    if info["kind"] == "ff":
        return [(info["data"], "!" + info["clock"]), (info["data"], info["clock"]), (info["clock"], "")]
    return [(p, "") for p in info["inputs"]]


def _passive_plan(spec: CellSpec, pin: str, when: str, s: float, T: float):
    info = seq_info(spec)
    r = s / 0.6
    if info["kind"] in ("latch", "ff") and pin == info["data"]:
        clk = info["clock"]
        if info["kind"] == "latch":     # closed: GATE falls first
            pre, ta = {clk: (1, [(0.5, 0, PREP)])}, 0.5 + PREP_LEAD
        elif when.startswith("!"):      # CLK low after capturing 0
            pre, ta = {clk: (0, [(0.5, 1, PREP), (1.5, 0, PREP)])}, 1.5 + PREP_LEAD
        else:                           # CLK high after capturing 0 (Q settles: 1.5 ns at the slow corner)
            pre, ta = {clk: (0, [(0.5, 1, PREP)])}, 0.5 + PREP_LEAD
        tb = ta + T
        waves = dict(pre)
        waves[pin] = (0, [(ta + r / 2, 1, s), (tb + r / 2, 0, s)])
        return waves, [(ta, tb, "RISE"), (tb, tb + T, "FALL")]
    if info["kind"] == "latch":         # GATE closes and opens again on D = Q = 0
        ta = 0.5
        tb = ta + T
        return ({info["data"]: (0, []), pin: (1, [(ta + r / 2, 0, s), (tb + r / 2, 1, s)])},
                [(ta, tb, "FALL"), (tb, tb + T, "RISE")])
    if info["kind"] == "ff":            # CLK up and down on D = Q = 0
        ta = 1.5 + PREP_LEAD
        tb = ta + T
        return ({info["data"]: (0, []), pin: (0, [(0.5, 1, PREP), (1.5, 0, PREP), (ta + r / 2, 1, s), (tb + r / 2, 0, s)])},
                [(ta, tb, "RISE"), (tb, tb + T, "FALL")])
    ins = info["inputs"]
    nxt = ins[(ins.index(pin) + 1) % len(ins)]
    ta = 0.5 + PREP_LEAD
    tb = ta + T
    waves = {q: (0, []) for q in ins}
    waves[nxt] = (0, [(0.5, 1, PREP)])
    waves[pin] = (0, [(ta + r / 2, 1, s), (tb + r / 2, 0, s)])
    return waves, [(ta, tb, "RISE"), (tb, tb + T, "FALL")]


STATE_STEP = 2.5           # ns between the preparing steps of a state copy (Q settles in 1.5 ns at slow)


def _seq_next(info: dict, pin: str, new: dict[str, int], q: int) -> int:
    """The stored value after `pin` moved the inputs to `new` (from q)."""
    if info["kind"] == "latch":
        return new[info["data"]] if new[info["clock"]] else q
    if info["kind"] == "ff":
        return new[info["data"]] if pin == info["clock"] and new[pin] else q
    vals = {new[p] for p in info["inputs"]}
    return vals.pop() if len(vals) == 1 else q


def _state_plan(spec: CellSpec, pin: str, way: list[dict], start: dict, s: float):
    """One state copy of a storage cell: the inputs walk through the state's waypoints
    (seq_states, STATE_STEP apart, PREP edges), then `pin` toggles at ta with slew s.
    Returns (waves, ta)."""
    ta = len(way) * STATE_STEP
    waves = {}
    for p in spec.inputs:
        ev = [(m * STATE_STEP, way[m][p], PREP) for m in range(1, len(way)) if way[m][p] != way[m - 1][p]]
        if p == pin:
            ev.append((ta + s / 0.6 / 2, 1 - start[p], s))
        waves[p] = (way[0][p], ev)
    return waves, ta


def _passive(spec, c, v, pin, when, slews, load, work, states: bool = False):
    """Input power and charge of `pin` with the output held (one copy per slew); with
    states, one more copy per input and stored state (seq_states) at the middle slew, the
    pin's one edge out of it: its capacitance in every state (out["states"])."""
    V = c.vdd
    info = seq_info(spec)
    o = info["out"]
    d = _seq_deck(spec, c, f"input power {pin} {when}")
    end = 0.0
    Ts = []
    for i, s in enumerate(slews):
        T = s / 0.6 + 5.0
        Ts.append(T)
        k = f"p{v}_{i}"
        waves, wins = _passive_plan(spec, pin, when, s, T)
        _seq_copy(d, spec, k, V, waves, load)
        for w, (t0, t1, e) in enumerate(wins, 1):
            _window_meas(d, k, w, pin, o, t0, t1, e, "", V, timing=False)
        end = max(end, wins[-1][1])
        edges = [e for _, _, e in wins]
    plans = seq_states(spec) if states else []
    T_mid = slews[MID] / 0.6 + 5.0
    for m, (st, way) in enumerate(plans):
        k = f"z{v}_{m}"
        waves, ta = _state_plan(spec, pin, way, st, slews[MID])
        _seq_copy(d, spec, k, V, waves, load)
        d.meas += [(f"zc_{k}", f"INTEG i(vin_{k}_{pin}) FROM={_ns(ta)} TO={_ns(ta + T_mid)}"),
                   (f"zp_{k}", f"FIND v(out_{k}_{o}) AT={_ns(ta)}"),
                   (f"zv_{k}", f"FIND v(out_{k}_{o}) AT={_ns(ta + T_mid)}")]
        end = max(end, ta + T_mid)
    d.tstop = end * 1e-9 + 1e-11
    r = spice.run(d, work, f"{spec.name}_{c.name}_pin{v}")
    out = {"pin": pin, "when": when, "rise": [], "fall": [], "cap_rise": [], "cap_fall": []}
    if states:
        out["states"] = []
    for m, (st, _) in enumerate(plans):
        k = f"z{v}_{m}"
        new = {p: st[p] for p in spec.inputs}
        new[pin] = 1 - new[pin]
        want = _seq_next(info, pin, new, st[o])
        for x, lv, at in (("zp", st[o], "before"), ("zv", want, "after")):
            if level(r[f"{x}_{k}"], V) != str(lv):
                label = " ".join(f"{q}={b}" for q, b in st.items())
                raise CharError(f"{spec.name} at {c.name}: state copy {label}: {o} {r[f'{x}_{k}']:.3f} V "
                                f"{at} the {pin} edge, want {lv}")
        rising = st[pin] == 0
        out["states"].append({"from": st, "edge": "rise" if rising else "fall",
                              "cap": (-1 if rising else 1) * r[f"zc_{k}"] / V * 1e12})
    for i in range(len(slews)):
        k = f"p{v}_{i}"
        for w, e in enumerate(edges, 1):
            for x in ("p", "v"):
                if level(r[f"{x}{w}_{k}"], V) != "0":
                    raise CharError(f"{spec.name} at {c.name}: {pin} ({when or 'any'}) slew {slews[i]}: output "
                                    f"moved ({r[f'{x}{w}_{k}']:.3f} V) where it must hold 0")
            e_pj = -V * (r[f"q{w}_{k}"] - r[f"l{w}_{k}"] * Ts[i] * 1e-9) * 1e12
            q = r[f"c{w}_{k}"] / V * 1e12
            if e == "RISE":
                out["rise"].append(e_pj)
                out["cap_rise"].append(-q)
            else:
                out["fall"].append(e_pj)
                out["cap_fall"].append(q)
    return out


# ---- setup, hold, minimum pulse width: bisection of all grid points together

def _constraint_plan(spec: CellSpec, check: str, a: int, sd: float, sc: float, x: float | None):
    """One copy of a setup or hold search: inputs, the clock edge's time, the output's
    target level, the data edge's time.  check: setup or hold; a: the level D goes to
    (1: rise_constraint); x: the offset searched (setup: D before the clock edge, hold: D
    after it; None: the reference, D far from the edge).  Each copy starts its edges as
    early as its own x allows (ngspice's time step is shared, its run time follows tstop)."""
    info = seq_info(spec)
    d, k = info["data"], info["clock"]
    rd, rc = sd / 0.6, sc / 0.6
    if check == "setup":
        xd = BRACKET[1] if x is None else x
        if info["kind"] == "ff":      # capture !a first, then D -> a at te - x, CLK rises at te
            te = 1.5 + PREP_LEAD + max(0.0, xd) + rd / 2 + rc / 2
            waves = {k: (0, [(0.5, 1, PREP), (1.5, 0, PREP), (te, 1, sc)]), d: (1 - a, [(te - xd, a, sd)])}
        else:                         # transparent on !a, D -> a at te - x, GATE falls at te
            te = 0.5 + max(0.0, xd) + rd / 2 + rc / 2
            waves = {k: (1, [(te, 0, sc)]), d: (1 - a, [(te - xd, a, sd)])}
        return waves, te, a, te - xd
    xh = 0.0 if x is None else x
    if info["kind"] == "ff":          # capture a, D -> !a, CLK rises at te (Q -> !a), D -> a at te + x
        te = 2.0 + PREP_LEAD + max(0.0, -xh) + rd / 2 + rc / 2
        ev = [(2.0, 1 - a, PREP)] + ([] if x is None else [(te + x, a, sd)])
        waves = {k: (0, [(0.5, 1, PREP), (1.5, 0, PREP), (te, 1, sc)]), d: (a, ev)}
        return waves, te, 1 - a, te + xh
    te = 0.5 + max(0.0, -xh) + rd / 2 + rc / 2   # transparent on !a, GATE falls at te, D -> a at te + x
    waves = {k: (1, [(te, 0, sc)]), d: (1 - a, [] if x is None else [(te + x, a, sd)])}
    return waves, te, 1 - a, te + xh


def _constraint_bench(spec, c, check, a, i, pts, load, work, stem):
    """(deck(xs), passes(r, j)) of a setup or hold search (D going to `a`) at data slew
    CONSTRAINT_SLEWS[i] and the clock slews CONSTRAINT_SLEWS[j] for j in pts; runs the
    reference deck first.  Flip-flop, and latch setup: the capture must give a clock->Q
    (latch: D->Q) delay at most PUSHOUT over the reference (D far from the edge), and Q
    must stay at the new value.  Latch hold: Q must stay within GLITCH x VDD of its stored
    rail and keep it."""
    info = seq_info(spec)
    V = c.vdd
    o = info["out"]
    h = fmt(V / 2)
    sl = CONSTRAINT_SLEWS
    glitch = info["kind"] == "latch" and check == "hold"
    dref = {}
    # reference delay of each point, one deck each (as every search deck): clock (latch
    # setup: D) 50 % to Q 50 %
    for j in ([] if glitch else pts):
        d = _seq_deck(spec, c, f"{check} reference, D -> {a}")
        k = f"r_{j}"
        waves, te, want, tdat = _constraint_plan(spec, check, a, sl[i], sl[j], None)
        _seq_copy(d, spec, k, V, waves, load)
        if info["kind"] == "latch":
            trig, t_tr, r_tr, e_tr = info["data"], tdat, sl[i] / 0.6, "RISE" if a else "FALL"
        else:
            trig, t_tr, r_tr, e_tr = info["clock"], te, sl[j] / 0.6, "RISE"
        td = _ns(t_tr - r_tr / 2 - 0.01)
        d.meas.append((f"d_{k}", f"TRIG v(in_{k}_{trig}) VAL={h} TD={td} {e_tr}=1 "
                                 f"TARG v(out_{k}_{o}) VAL={h} TD={td} {'RISE' if want else 'FALL'}=1"))
        end = max(te, tdat) + 5.0
        d.tstop = end * 1e-9
        dref[j] = spice.run(d, work, f"{stem}_ref{j}")[f"d_r_{j}"] * 1e9

    def deck(xs: dict) -> Deck:
        d = _seq_deck(spec, c, f"{check} search, D -> {a}")
        end = 0.0
        for j, x in xs.items():
            k = f"x_{j}"
            waves, te, want, tdat = _constraint_plan(spec, check, a, sl[i], sl[j], x)
            _seq_copy(d, spec, k, V, waves, load)
            vo = f"v(out_{k}_{o})"
            rc, rdat = sl[j] / 0.6, sl[i] / 0.6
            if glitch:
                t_end = max(te + rc / 2, tdat + rdat / 2) + SETTLE
                fn = "MAX" if want == 0 else "MIN"
                d.meas.append((f"g_{k}", f"{fn} {vo} FROM={_ns(te - rc / 2)} TO={_ns(t_end)}"))
            else:
                t_crit = (tdat if info["kind"] == "latch" else te) + (1 + PUSHOUT) * dref[j]
                t_end = max(t_crit, tdat + rdat / 2, te + rc / 2) + SETTLE
                d.meas.append((f"c_{k}", f"FIND {vo} AT={_ns(t_crit)}"))
            d.meas.append((f"e_{k}", f"FIND {vo} AT={_ns(t_end)}"))
            end = max(end, t_end)
        d.tstop = end * 1e-9 + 1e-11
        return d

    def passes(r, j) -> tuple[bool, float]:
        """(pass, margin in V): the margin is continuous in x near the boundary, for the search."""
        k = f"x_{j}"
        want = (1 - a) if check == "hold" else a
        if glitch:
            m = GLITCH * V - abs(r[f"g_{k}"] - want * V)
        else:
            m = (r[f"c_{k}"] - V / 2) * (1 if want else -1)
        if level(r[f"e_{k}"], V) != str(want):
            return False, min(m, 0.0)
        return m > 0, m

    return deck, passes


def _constraint(spec, c, check, a, i, load, work) -> list[float]:
    """setup or hold (D going to `a`) at data slew CONSTRAINT_SLEWS[i], every clock slew, ns."""
    pts = list(range(len(CONSTRAINT_SLEWS)))
    stem = f"{spec.name}_{c.name}_{check}{a}_{i}"
    deck, passes = _constraint_bench(spec, c, check, a, i, pts, load, work, stem)
    found = _bisect(pts, deck, passes, BRACKET, work, stem,
                    f"{spec.name} at {c.name}: {check} (D -> {a}, data slew {CONSTRAINT_SLEWS[i]} ns)")
    return [found[j] for j in pts]


def _bisect(points, deck, passes, bracket, work, stem, what) -> dict:
    """All points searched side by side, each step one deck per point with that point's copy
    alone: ngspice's time step is shared by a deck's copies, so a copy's result depends on
    its neighbours by a few ps, and a search in shared decks was not reproduced by a
    one-copy re-simulation (tests/test_char_seq.py).  Pass must be monotonic in x.  Plain
    bisection: 11 steps for 4 ns to 2 ps.  (An ITP search on the pass margins took 13 on
    the latch: a failing copy's margin is often near 0, which pulls the regula-falsi point
    onto the failing end.)  Returns the smallest passing x found per point."""
    from concurrent.futures import ThreadPoolExecutor
    lo = {p: bracket[0] for p in points}
    hi = {p: bracket[1] for p in points}
    it = 0
    while True:
        xs = {p: (lo[p] + hi[p]) / 2 for p in points if hi[p] - lo[p] > RESOLUTION}
        if not xs:
            break
        with ThreadPoolExecutor(max_workers=len(xs)) as ex:
            runs = {p: ex.submit(spice.run, deck({p: x}), work, f"{stem}_{p}_{it}") for p, x in xs.items()}
            res = {p: f.result() for p, f in runs.items()}
        for p, x in xs.items():
            r = res[p]
            if passes(r, p)[0]:
                hi[p] = x
            else:
                lo[p] = x
        it += 1
    for p in points:
        if hi[p] == bracket[1] or lo[p] == bracket[0]:
            raise CharError(f"{what}: point {p} at the end of the searched range {bracket} ns")
    return hi


def mpw_variants(spec: CellSpec) -> list[str]:
    return ["high", "low"] if seq_info(spec)["kind"] == "ff" else ["high"]


def _mpw_plan(spec: CellSpec, which: str, w: float, a: int = 1):
    """A clock pulse of width w (50 %-50 %) that must write a new value a (Q from !a): Q must
    hold it afterwards."""
    info = seq_info(spec)
    d, k = info["data"], info["clock"]
    s = MPW_SLEW
    r = s / 0.6
    if info["kind"] == "latch":
        te = 1.5 + PREP_LEAD + r / 2
        return {k: (1, [(0.5, 0, PREP), (te, 1, s), (te + w, 0, s)]), d: (1 - a, [(1.5, a, PREP)])}, te + w + r / 2
    if which == "high":
        te = 2.5 + PREP_LEAD + r / 2
        return ({k: (0, [(0.5, 1, PREP), (1.5, 0, PREP), (te, 1, s), (te + w, 0, s)]), d: (1 - a, [(2.5, a, PREP)])},
                te + w + r / 2)
    te = 1.5 + PREP_LEAD + r / 2
    return {k: (0, [(0.5, 1, PREP), (te, 0, s), (te + w, 1, s)]), d: (1 - a, [(1.5, a, PREP)])}, te + w + r / 2


def mpw_keys(spec: CellSpec) -> list[str]:
    """One searched point per pulse level and written value: 'high1' writes a 1 with a high pulse."""
    return [f"{k}{a}" for k in mpw_variants(spec) for a in (1, 0)]


def widest(found: dict[str, float]) -> dict[str, float]:
    """The minimum pulse width of each level: the wider of writing a 1 and writing a 0 (the
    latch's 0 failed at 395 ps where writing a 1 gave 376 ps: tufrad/libcheck.py found it)."""
    out: dict[str, float] = {}
    for key, w in found.items():
        out[key[:-1]] = max(out.get(key[:-1], w), w)
    return out


def _mpw_deck(spec, c, load, xs: dict) -> Deck:
    V = c.vdd
    o = seq_info(spec)["out"]
    d = _seq_deck(spec, c, "minimum pulse width")
    end = 0.0
    for p, w in xs.items():
        waves, t = _mpw_plan(spec, p[:-1], w, int(p[-1]))
        _seq_copy(d, spec, f"w{p}", V, waves, load)
        d.meas.append((f"e_w{p}", f"FIND v(out_w{p}_{o}) AT={_ns(t + 1.5 * SETTLE)}"))
        end = max(end, t + 1.5 * SETTLE)
    d.tstop = end * 1e-9 + 1e-11
    return d


def _mpw_written(r: dict, key: str, V: float) -> bool:
    return level(r[f"e_w{key}"], V) == key[-1]


def _mpw(spec, c, load, work) -> dict:
    V = c.vdd
    deck = lambda xs: _mpw_deck(spec, c, load, xs)
    found = _bisect(mpw_keys(spec), deck, lambda r, p: (_mpw_written(r, p, V), None), WIDTH_BRACKET, work,
                    f"{spec.name}_{c.name}_mpw", f"{spec.name} at {c.name}: minimum pulse width")
    return widest(found)


# ---- leakage per input and stored state (a walk, then an operating point), function (the latchsim vectors)

def seq_states(spec: CellSpec) -> list[tuple[dict, list[dict]]]:
    """Every input state with every value the cell can store in it: ({inputs, output},
    waypoints of the inputs at control 0, 1, 2, 3)."""
    info = seq_info(spec)
    o = info["out"]
    out = []
    if info["kind"] == "latch":
        D, G = info["data"], info["clock"]
        for dv, g in itertools.product((0, 1), repeat=2):
            for q in ((dv,) if g else (0, 1)):
                out.append(({D: dv, G: g, o: q}, [{D: q, G: 1}, {D: q, G: 1}, {D: q, G: g}, {D: dv, G: g}]))
    elif info["kind"] == "ff":
        D, K = info["data"], info["clock"]
        for dv, k, q in itertools.product((0, 1), repeat=3):
            out.append(({D: dv, K: k, o: q}, [{D: q, K: 0}, {D: q, K: 1}, {D: q, K: k}, {D: dv, K: k}]))
    else:
        ins = info["inputs"]
        for bits in itertools.product((0, 1), repeat=len(ins)):
            for y in ((bits[0],) if len(set(bits)) == 1 else (0, 1)):
                way = [{p: y for p in ins}]
                for n in range(len(ins)):   # one input at a time from all-y to the state
                    way.append({p: (bits[m] if m <= n else y) for m, p in enumerate(ins)})
                out.append(({**dict(zip(ins, bits)), o: y}, way))
    return out


def _leakage_seq(spec, c, work) -> list[dict]:
    """Leakage per input and stored state: one transient copy per state walks into it (the
    waypoints of seq_states, LEAK_STEP apart, PREP edges: the cell is written as it is in use),
    and every inner node is read LEAK_LOOK after the last waypoint; from there an operating
    point of the state alone, every node set (_leakage_point), gives the supply and input power.

    A DC sweep wrote the states before: where Newton failed at a sweep point ngspice restarted by
    gmin stepping, which lost the stored state (the flip-flop of issue 15 ended with Q = !CLK
    in one deck of every state) or, worse, left a mixed one with Q right: the flip-flop's
    D&!CLK&!Q at typ read 27.55 pW from a slave whose three clock-gated nodes disagreed; written
    by a transient it sits at 29.27 pW, through 1 ms of hold (tufrad/libcheck.py found it).  A
    transient does not restart.  The first look whose point keeps the state is taken; a state
    no look keeps stops the run."""
    V = c.vdd
    o = seq_info(spec)["out"]
    inner = sorted(x for x in parse_spice(spec.netlist).nets() if x not in spec.ports)
    states = seq_states(spec)
    d = _seq_deck(spec, c, "leakage: a walk into each state")
    end = 0.0
    for s, (st, way) in enumerate(states):
        k = f"s{s}"
        waves = {p: (way[0][p], [(m * LEAK_STEP, way[m][p], PREP) for m in range(1, len(way))
                                 if way[m][p] != way[m - 1][p]]) for p in spec.inputs}
        _seq_copy(d, spec, k, V, waves, 0.0)
        for i, look in enumerate(LEAK_LOOK):
            t = (len(way) - 1) * LEAK_STEP + look
            d.meas.append((f"q{i}_{k}", f"FIND v(out_{k}_{o}) AT={_ns(t)}"))
            d.meas += [(f"n{i}_{k}_{j}", f"FIND v(x{k}.{nd.lower()}) AT={_ns(t)}") for j, nd in enumerate(inner)]
            end = max(end, t)
    d.tstop = (end + 0.1) * 1e-9
    r = spice.run(d, work, f"{spec.name}_{c.name}_leak_walk")
    out = []
    for s, (st, way) in enumerate(states):
        k = f"s{s}"
        tried = []
        for i, look in enumerate(LEAK_LOOK):
            nodes = {nd: r[f"n{i}_{k}_{j}"] for j, nd in enumerate(inner)}
            try:
                pw, q = _leakage_point(spec, c, st, nodes, r[f"q{i}_{k}"], work, f"{spec.name}_{c.name}_leak_{k}_{i}")
                break
            except CharError as e:
                tried.append(f"{look:g} ns: {e}")
        else:
            raise CharError(f"{spec.name} at {c.name}: no operating point kept state {when(st)} ({'; '.join(tried)})")
        out.append({"inputs": {p: st[p] for p in spec.inputs}, "state": st[o], "when": when(st),
                    "power_pw": pw * 1e12, "dc": {o: q}})
    return out


def _leakage_point(spec, c, st: dict, nodes: dict[str, float], q: float, work, stem) -> tuple[float, float]:
    """(power W, output V) of the operating point at ABSTOL_DC from where a walk left the cell
    (inputs at the state, every inner node and the output set to the walk's values); the
    point must keep the state: the output at its stored level and no inner node at a logic level
    across mid-rail."""
    V = c.vdd
    o = seq_info(spec)["out"]
    d = Deck(c, f"{spec.name} at {c.name}: leakage of state {when(st)}, operating point from its walk")
    d.includes = [spec.netlist]
    d.options = f"gmin={GMIN_DC:g} abstol={ABSTOL_DC:g} itl1=1000"
    nets = _copy(d, spec, "l", fmt(V), {p: fmt(V * st[p]) for p in spec.inputs})
    clamp = lambda v: fmt(min(max(v, 0.0), V))     # a stack node kicked past a rail leaks back
    d.add(".nodeset " + " ".join([f"v(xl.{nd.lower()})={clamp(v)}" for nd, v in nodes.items()]
                                 + [f"v({nets[o]})={clamp(q)}"]))
    d.op.append(("p", _static_power("l", spec, V, {p: V * st[p] for p in spec.inputs})))
    d.op.append(("q", f"v({nets[o]})"))
    d.op += [(f"n{j}", f"v(xl.{nd.lower()})") for j, nd in enumerate(nodes)]
    r = spice.run(d, work, stem)
    # a node the walk left at a logic level must stay on its side (a stack node between the
    # levels floats, and may settle on either)
    moved = [nd for j, nd in enumerate(nodes) if level(nodes[nd], V) != "X" and (r[f"n{j}"] > V / 2) != (nodes[nd] > V / 2)]
    if level(r["q"], V) != str(st[o]) or moved:
        raise CharError(f"{spec.name} at {c.name}: state {when(st)} lost at its operating point "
                        f"({o} = {r['q']:.3g} V" + (f"; {len(moved)} inner nodes moved, first {moved[0]})" if moved else ")"))
    return r["p"], r["q"]


def _function_seq(spec, c, load, work) -> dict:
    """The latchsim vector sequence on the extracted netlist (same step, edges and checks)."""
    from .latchsim import BENCHES, EDGE, STEP
    steps, o = BENCHES[spec.name]
    V = c.vdd
    d = _seq_deck(spec, c, "function")
    d.tmax = 10e-12
    src = {}
    for p in spec.inputs:
        pts, prev = [(0.0, V * steps[0][0][p])], steps[0][0][p]
        for n, (vec, _, _) in enumerate(steps[1:], 1):
            if vec[p] != prev:
                pts += [(n * STEP, V * prev), (n * STEP + EDGE, V * vec[p])]
                prev = vec[p]
        src[p] = pwl(pts)
    _copy(d, spec, "f", fmt(V), src, {o: load})
    for n in range(len(steps)):
        t0, t1 = n * STEP, (n + 1) * STEP
        d.meas += [(f"end{n}", f"FIND v(out_f_{o}) AT={fmt(t1 - 0.05e-9)}"),
                   (f"mn{n}", f"MIN v(out_f_{o}) FROM={fmt(t0 + 0.02e-9)} TO={fmt(t1)}"),
                   (f"mx{n}", f"MAX v(out_f_{o}) FROM={fmt(t0 + 0.02e-9)} TO={fmt(t1)}")]
    d.tstop = len(steps) * STEP
    r = spice.run(d, work, f"{spec.name}_{c.name}_function")
    return {"vectors": [dict(v) for v, _, _ in steps], "want": [w for _, w, _ in steps],
            "what": [t for _, _, t in steps], "tran": [level(r[f"end{n}"], V) for n in range(len(steps))],
            "min": [r[f"mn{n}"] for n in range(len(steps))], "max": [r[f"mx{n}"] for n in range(len(steps))]}


def _window_leakage(spec, leakage: list[dict]) -> dict[tuple[str, int], float]:
    """(arc pin, window) -> the DC leakage power (W) of the state that window of _arc_plan ends
    in: the first window with every input high and the output 1; the second with the clock
    (enable) high, the data low and the output 0 (a C-element: every input low, output 0)."""
    info = seq_info(spec)
    by = {(tuple(sorted(x["inputs"].items())), x["state"]): x["power_pw"] * 1e-12 for x in leakage}
    out = {}
    for arc in seq_arcs(spec):
        ends = {1: ({p: 1 for p in spec.inputs}, 1)}
        if info["kind"] == "celem":
            ends[2] = ({p: 0 for p in spec.inputs}, 0)
        else:
            ends[2] = ({p: int(p == info["clock"]) for p in spec.inputs}, 0)
        for w, (ins, q) in ends.items():
            key = (tuple(sorted(ins.items())), q)
            if key not in by:
                raise CharError(f"{spec.name}: no leakage state {when({**ins, info['out']: q})} for the arc "
                                f"{arc['pin']} window {w}")
            out[(arc["pin"], w)] = by[key]
    return out


def characterize_seq(spec: CellSpec, c: Corner, work: Path, tables: bool = True) -> dict:
    """Leakage per stored state and function; with tables, every arc (7 x 7), input power
    and capacitance, setup/hold (CONSTRAINT_SLEWS squared) and minimum pulse width.  The
    decks run side by side, SEQ_THREADS at a time."""
    from concurrent.futures import ThreadPoolExecutor
    info = seq_info(spec)
    V = c.vdd
    slews, loads = SLEWS, loads_for(spec)
    work = Path(work)
    res = {"cell": spec.name, "corner": c.name, "kind": info["kind"], "family": spec.family, "vdd": V,
           "temp": c.temp, "slews": slews, "loads": loads, "out": info["out"]}
    arcs = seq_arcs(spec)
    pv = passive_variants(spec)
    with ThreadPoolExecutor(max_workers=SEQ_THREADS) as ex:
        f_fun = ex.submit(_function_seq, spec, c, loads[MID], work)
        if not tables:
            # a function check alone: a cell that already fails its transient steps is not
            # walked through its stored states too (a damaged cell's DC walk can thrash for
            # minutes before ngspice gives up)
            res["function"] = f_fun.result()
            if seq_function_problems({**res, "leakage": []}):
                res["leakage"], res["leakage_error"] = [], "not walked: the transient steps already fail"
                return res
        f_leak = ex.submit(_leakage_seq, spec, c, work)
        if tables:
            f_cons = {}
            if info["kind"] in ("latch", "ff"):
                f_mpw = ex.submit(_mpw, spec, c, loads[MID], work)
                for chk in ("setup", "hold"):
                    for a in (1, 0):
                        for i in range(len(CONSTRAINT_SLEWS)):
                            f_cons[(chk, a, i)] = ex.submit(_constraint, spec, c, chk, a, i, loads[MID], work)
            f_arcs = {(a, i): ex.submit(_arc_row, spec, c, arc, a, i, s, loads, work)
                      for a, arc in enumerate(arcs) for i, s in enumerate(slews)}
            first = {p: v for v, (p, _) in reversed(list(enumerate(pv)))}   # a pin's first variant holds its state copies
            f_pas = [ex.submit(_passive, spec, c, v, p, w, slews, loads[MID], work, first[p] == v)
                     for v, (p, w) in enumerate(pv)]
        # in a function check, a damaged cell's state walk that does not converge is a
        # function failure to report (seq_function_problems); in a build it stops the build
        try:
            res["leakage"] = f_leak.result()
        except spice.SpiceError as e:
            if tables:
                raise
            res["leakage"], res["leakage_error"] = [], str(e)
        res["function"] = f_fun.result()
        if not tables:
            return res
        pins = [f.result() for f in f_pas]
        states = {}
        for x in pins:
            if "states" in x:
                states[x["pin"]] = x.pop("states")
        rows = {key: f.result() for key, f in f_arcs.items()}
        if info["kind"] in ("latch", "ff"):
            res["constraints"] = [{"pin": info["data"], "related": info["clock"], "check": chk,
                                   "type": f"{chk}_{'falling' if info['kind'] == 'latch' else 'rising'}",
                                   "rise": [f_cons[(chk, 1, i)].result() for i in range(len(CONSTRAINT_SLEWS))],
                                   "fall": [f_cons[(chk, 0, i)].result() for i in range(len(CONSTRAINT_SLEWS))]}
                                  for chk in ("setup", "hold")]
            res["mpw"] = f_mpw.result()
    res["constraint_slews"] = CONSTRAINT_SLEWS
    res["pin_power"] = pins
    # the related pin's own input power (if it has no `when`, it is counted on every
    # edge of that pin) comes out of the arc's internal power, so nothing counts twice
    own = {p["pin"]: p for p in pins if not p["when"]}
    n = len(slews)
    res["arcs"] = []
    leak_w = _window_leakage(spec, res["leakage"])
    for a, arc in enumerate(arcs):
        tab = {key: [[0.0] * len(loads) for _ in range(n)] for key in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                "cap_rise", "cap_fall")}
        window = 0.0
        for i in range(n):
            T, r = rows[(a, i)]
            window = max(window, T)
            for j in range(len(loads)):
                k = f"a{a}_{i}_{j}"
                # supply energy, plus the load's charge still due after a rising output's window,
                # less the DC leakage of the state each window ends in (see characterize_comb);
                # the load's charge out of the rising edge
                tail = V * loads[j] * 1e-12 * max(0.0, V - r[f"v1_{k}"])
                e1 = (-V * r[f"q1_{k}"] + tail - leak_w[(arc["pin"], 1)] * T * 1e-9) * 1e12 - loads[j] * V * V
                e2 = (-V * r[f"q2_{k}"] - leak_w[(arc["pin"], 2)] * T * 1e-9) * 1e12
                ein = own.get(arc["pin"])
                if ein:
                    # both windows of a clock arc are its rising edge; of the other arcs, rise then fall
                    e1 -= ein["rise"][i]
                    e2 -= ein["rise"][i] if arc["type"] == "rising_edge" else ein["fall"][i]
                tab["cell_rise"][i][j] = r[f"d1_{k}"] * 1e9
                tab["cell_fall"][i][j] = r[f"d2_{k}"] * 1e9
                tab["rise_transition"][i][j] = r[f"t1_{k}"] * 1e9
                tab["fall_transition"][i][j] = r[f"t2_{k}"] * 1e9
                tab["rise_power"][i][j] = e1
                tab["fall_power"][i][j] = e2
                tab["cap_rise"][i][j] = -r[f"c1_{k}"] / V * 1e12
                # a clock arc's second window is a rising edge too
                tab["cap_fall"][i][j] = (-1 if arc["type"] == "rising_edge" else 1) * r[f"c2_{k}"] / V * 1e12
        res["arcs"].append({**arc, "window_ns": window, **tab})
    # pin capacitance: the largest charge per edge at the middle slew (and load) over every
    # state the pin can toggle in: each input and stored state (the state copies), the held-
    # output variants and the arcs' windows (the latch's D while transparent); the ranges span
    # those, every slew of the variants and every point of the arcs' windows
    caps = {}
    for p in spec.inputs:
        vs = [x for x in pins if x["pin"] == p]
        st = states[p]
        rise = [x["cap_rise"][MID] for x in vs] + [x["cap"] for x in st if x["edge"] == "rise"]
        fall = [x["cap_fall"][MID] for x in vs] + [x["cap"] for x in st if x["edge"] == "fall"]
        rr = [v for x in vs for v in x["cap_rise"]] + rise
        ff = [v for x in vs for v in x["cap_fall"]] + fall
        for arc in res["arcs"]:
            if arc["pin"] == p:
                rise.append(arc["cap_rise"][MID][MID])
                (rise if arc["type"] == "rising_edge" else fall).append(arc["cap_fall"][MID][MID])
                rr += [v for row in arc["cap_rise"] for v in row]
                (rr if arc["type"] == "rising_edge" else ff).extend(v for row in arc["cap_fall"] for v in row)
        caps[p] = {"rise": max(rise), "fall": max(fall), "rise_range": [min(rr), max(rr)],
                   "fall_range": [min(ff), max(ff)], "states": st}
    res["pins"] = caps
    return res


def seq_function_problems(res: dict, verilog_rows: list[dict] | None = None,
                          liberty_rows: list[str] | None = None) -> list[str]:
    """Post-layout function of a storage cell: each step's level as the bench wants it
    (latchsim's checks: in a hold step the output must not cross mid-rail), the DC level of
    every stored state, and the Verilog model's and the Liberty model's output per step."""
    p = []
    name, corner, V = res["cell"], res["corner"], res["vdd"]
    f = res["function"]
    o = res["out"]
    for n, (vec, want, what, got) in enumerate(zip(f["vectors"], f["want"], f["what"], f["tran"])):
        vs = " ".join(f"{k}={v}" for k, v in vec.items())
        if want is None:
            continue
        if got != str(want):
            p.append(f"{name} {corner}: step {n + 1} ({what}, {vs}): extracted netlist {o}={got}, want {want}")
        elif what.startswith(("hold", "differ")) and (f["min"][n] < V / 2 if want else f["max"][n] > V / 2):
            p.append(f"{name} {corner}: step {n + 1} ({what}, {vs}): {o} crossed mid-rail during the hold")
    if res.get("leakage_error"):
        p.append(f"{name} {corner}: DC stored states could not be walked: {res['leakage_error']}")
    for x in res["leakage"]:
        got = level(x["dc"][o], V)
        if got != str(x["state"]):
            p.append(f"{name} {corner}: DC state {x['when']}: {o}={got} ({x['dc'][o]:.3f} V), does not hold {x['state']}")
    for label, rows in (("Verilog", verilog_rows), ("Liberty", liberty_rows)):
        if rows is None:
            continue
        if len(rows) != len(f["tran"]):
            p.append(f"{name} {corner}: {label} gave {len(rows)} rows for {len(f['tran'])} steps")
            continue
        for n, (vec, want, got, mod) in enumerate(zip(f["vectors"], f["want"], f["tran"], rows)):
            mod = mod[o] if isinstance(mod, dict) else mod
            if want is not None and mod != got:
                vs = " ".join(f"{k}={v}" for k, v in vec.items())
                p.append(f"{name} {corner}: step {n + 1} ({vs}): extracted netlist {o}={got}, {label} {mod}")
    return p


# ---------------------------------------------------------------- checks

def function_problems(res: dict, verilog_rows: list[dict] | None = None,
                      liberty_rows: list[str] | None = None) -> list[str]:
    """Post-layout behaviour against the cell's function (and its Verilog model; a
    storage cell also against its Liberty model)."""
    p = []
    name, corner = res["cell"], res["corner"]
    kind = res["kind"]
    if kind in ("latch", "ff", "celem"):
        return seq_function_problems(res, verilog_rows, liberty_rows)
    if kind == "comb":
        fam = res["family"]
        _, outs = FAMILIES[fam]
        f = res["function"]
        for vec, got in zip(f["vectors"], f["tran"]):
            for o, fn in outs.items():
                want = str(evaluate(fn, vec))
                if got[o] != want:
                    p.append(f"{name} {corner}: transient {vec} {o}={got[o]}, function says {want}")
        for vec, got in zip(f["dc_vectors"], f["dc"]):
            for o, fn in outs.items():
                want = str(evaluate(fn, vec))
                if got[o] != want:
                    p.append(f"{name} {corner}: DC {vec} {o}={got[o]}, function says {want}")
        if verilog_rows is not None:
            if len(verilog_rows) != len(f["tran"]):
                p.append(f"{name} {corner}: Verilog gave {len(verilog_rows)} rows for {len(f['tran'])} vectors")
            for vec, got, ver in zip(f["vectors"], f["tran"], verilog_rows):
                if got != ver:
                    p.append(f"{name} {corner}: {vec}: extracted netlist {got}, Verilog {ver}")
    elif kind == "tie":
        outs = res.get("outputs", {res["output"]: {"function": res["function"], "levels": res["levels"]}})
        for o, ov in outs.items():
            want = ov["function"]
            for k, v in ov["levels"].items():
                if level(v, res["vdd"]) != want:
                    p.append(f"{name} {corner}: output {o} {v:.3f} V ({k}) is not logic {want}")
            if verilog_rows is not None and any(r.get(o) != want for r in verilog_rows):
                p.append(f"{name} {corner}: Verilog gives {verilog_rows}, netlist {o} = {want}")
    elif kind == "antenna":
        if not res["i_forward_a"] >= I_FWD_MIN:
            p.append(f"{name} {corner}: forward current {res['i_forward_a']:.3g} A at -{V_FWD} V < {I_FWD_MIN} A: no diode")
        if not abs(res["i_reverse_a"]) < I_DC_MAX:
            p.append(f"{name} {corner}: reverse current {res['i_reverse_a']:.3g} A >= {I_DC_MAX} A")
    else:
        if not abs(res["idc_a"]) < I_DC_MAX:
            p.append(f"{name} {corner}: DC current VDD-VSS {res['idc_a']:.3g} A >= {I_DC_MAX} A (DC path)")
        if kind == "decap":
            if not res["cap_devices"]:
                p.append(f"{name} {corner}: no capacitor device")
            elif not res["cap_added_f"] >= DECAP_MIN_FRACTION * res["cap_expected_f"]:
                p.append(f"{name} {corner}: its capacitor devices add {res['cap_added_f'] * 1e15:.2f} fF < "
                         f"{DECAP_MIN_FRACTION} x {res['cap_expected_f'] * 1e15:.2f} fF their gate area should give")
    return p


# ---------------------------------------------------------------- one cell, end to end

def canonical_caps(path: Path):
    """Magic lists the same coupling capacitances in a different order on each run; ngspice's
    sums then differ in the last bits, enough to move a bisection step.  The capacitors are
    rewritten sorted (nodes in order, renumbered), so one layout gives one deck."""
    lines = Path(path).read_text().splitlines()
    caps = []
    for ln in lines:
        t = ln.split()
        if t and t[0][:1] in "Cc" and len(t) == 4:
            a, b = sorted(t[1:3])
            caps.append((a, b, t[3]))
    first = next((i for i, ln in enumerate(lines) if ln[:1] in "Cc" and len(ln.split()) == 4), None)
    if first is None:
        return
    rest = [ln for ln in lines if not (ln[:1] in "Cc" and len(ln.split()) == 4)]
    new = rest[:first] + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(sorted(caps))] + rest[first:]
    Path(path).write_text("\n".join(new) + "\n")


def run_cell(name: str, corner: str, gds_dir: Path, work: Path, netlist_hook=None) -> dict:
    """Extract (into work/extract) and characterize one cell at one corner.
    netlist_hook(path) may damage the extracted netlist (tests)."""
    c = spice.CORNERS[corner]
    work = Path(work)
    x = extract(name, gds_dir, work / corner / "extract")   # per corner: corners run in parallel
    canonical_caps(x.path)
    x = parse_spice(x.path)
    if netlist_hook:
        netlist_hook(x.path)
        x = parse_spice(x.path)
    spec = spec_of(name, x)
    return characterize(spec, c, work / corner)


def fo4(spec: CellSpec, c: Corner, work: Path, slew: float = 0.1) -> dict:
    """FO4 of an inverter: a chain of three, each driving itself plus three more
    copies; the delay of the middle stage, mean of rise and fall."""
    V = c.vdd
    d = Deck(c, f"{spec.name} at {c.name}: FO4")
    d.includes = [spec.netlist]
    (i,), (o,) = spec.inputs, list(spec.outputs)
    r = slew / 0.6
    T = 5.0
    d.add(f"Vdd vdd 0 {fmt(V)}")
    d.add(f"Vin n0 0 {pwl([(0, 0), (0.5e-9, 0), ((0.5 + r) * 1e-9, V), ((0.5 + T) * 1e-9, V), ((0.5 + T + r) * 1e-9, 0)])}")
    for s in range(3):
        d.add(instance(f"c{s}", spec.name, spec.ports, {i: f"n{s}", o: f"n{s + 1}", spec.vdd: "vdd", spec.vss: "0"}))
        for f in range(3):
            d.add(instance(f"l{s}_{f}", spec.name, spec.ports,
                           {i: f"n{s + 1}", o: f"x{s}_{f}", spec.vdd: "vdd", spec.vss: "0"}))
    h = fmt(V / 2)
    d.meas += [("tf", f"TRIG v(n1) VAL={h} FALL=1 TARG v(n2) VAL={h} RISE=1"),
               ("tr", f"TRIG v(n1) VAL={h} RISE=1 TARG v(n2) VAL={h} FALL=1")]
    d.tstop, d.tmax = (1 + 2 * T) * 1e-9, 2e-12
    res = spice.run(d, work, f"{spec.name}_{c.name}_fo4")
    return {"rise_ps": res["tf"] * 1e12, "fall_ps": res["tr"] * 1e12,
            "fo4_ps": (res["tf"] + res["tr"]) / 2 * 1e12}


# ---------------------------------------------------------------- the kit's cells, same harness

KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/{}.lib"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_decap_4")


def kit_netlist(name: str, work: Path) -> Extracted:
    """The kit's schematic (CDL) of one cell as an ngspice subckt (M cards -> X)."""
    from .rules import kit_root
    path = kit_root() / KIT_CDL
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.S | re.M | re.I)
    if not m:
        raise CharError(f"{path}: no .SUBCKT {name}")
    lines = []
    for ln in m.group(0).splitlines():
        if ln[:1] in "Mm":
            ln = "X" + ln
        lines.append(ln)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{name}.spice"
    out.write_text("\n".join(lines) + "\n")
    return parse_spice(out)


def kit_grid(corner: str) -> tuple[list[float], list[float]]:
    from .rules import kit_root
    from .liberty import parse
    text = (kit_root() / KIT_LIB.format(spice.KIT_CORNERS[corner].lib)).read_text()
    m = re.search(r'cell \(sg13g2_inv_1\).*?index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)', text, re.S)
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


def run_kit(name: str, corner: str, work: Path) -> dict:
    x = kit_netlist(name, Path(work) / "netlist")
    spec = spec_of(name, x)
    c = spice.KIT_CORNERS[corner]
    kw = {}
    if spec.kind == "comb":
        kw = dict(zip(("slews", "loads"), kit_grid(corner)))
    res = characterize(spec, c, Path(work) / corner, **kw)
    if name == "sg13g2_inv_1":
        res["fo4"] = fo4(spec, c, Path(work) / corner)
    return res


# ---------------------------------------------------------------- the whole library

def log(msg: str):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _task(args):
    what, name, corner, gds, work = args
    t0 = time.time()
    keep = Path(work) / "done" / f"{what}_{name}_{corner}.json"
    if Path(work, "done", "RESUME").exists() and keep.exists():   # --resume: a task that already finished
        return what, name, corner, json.loads(keep.read_text()), "", 0.0
    try:
        if what == "kit":
            res = run_kit(name, corner, Path(work) / "kit" / name)
        else:
            res = run_cell(name, corner, Path(gds), Path(work) / name)
            if name == "tuf_inv_1":
                x = parse_spice(Path(work) / name / corner / "extract" / f"{name}.spice")
                res["fo4"] = fo4(spec_of(name, x), spice.CORNERS[corner], Path(work) / name / corner)
    except (CharError, SpiceError, ExtractError) as e:
        return what, name, corner, None, str(e), time.time() - t0
    keep.parent.mkdir(parents=True, exist_ok=True)
    keep.write_text(json.dumps(res))
    return what, name, corner, res, "", time.time() - t0


def characterize_all(names: list[str], gds: Path, work: Path, jobs: int, kit: bool = True) -> tuple[dict, dict]:
    """(ours, kit): {(cell, corner): result}; raises CharError naming every failure."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    tasks = [("ours", n, c, str(gds), str(work)) for n in names for c in spice.CORNERS]
    if kit:
        tasks += [("kit", n, c, "", str(work)) for n in KIT_CELLS for c in spice.KIT_CORNERS]
    # the longest first: storage cells, then cells with more arcs
    tasks.sort(key=lambda t: -(100 if family(t[1]) in SEQUENTIAL else len(FAMILIES.get(family(t[1]), ([],))[0])))
    ours, theirs, errors = {}, {}, []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(_task, t) for t in tasks]
        for k, f in enumerate(as_completed(futs), 1):
            what, name, corner, res, err, dt = f.result()
            log(f"{k}/{len(tasks)} {what} {name} {corner}: " + (f"ERROR {err}" if err else f"{dt:.1f} s"))
            if err:
                errors.append(err)
            else:
                (ours if what == "ours" else theirs)[(name, corner)] = res
    if errors:
        raise CharError(errors[0] + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    return ours, theirs


def liberty_cell(text: str, name: str):
    """The cell group `name` of a Liberty text (parsed on its own)."""
    from .liberty import LibertyError, parse, split_cells
    _, cells = split_cells(text)
    if name not in cells:
        raise LibertyError(f"no cell {name} in the Liberty")
    return parse("library (x) {\n" + cells[name] + "}\n", name).sub("cell")[0]


def _atomic_write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv: list[str]) -> int:
    import argparse
    import os
    from . import liberty, verilog
    from .generate import library
    ap = argparse.ArgumentParser(prog="tufrad.char")
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--work", default=str(ROOT / "build" / "char"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--liberty", default=str(ROOT / "liberty"))
    ap.add_argument("--verilog", default=str(ROOT / "verilog" / "tufrad.v"))
    ap.add_argument("--report", default=str(ROOT / "reports" / "characterization.md"))
    ap.add_argument("--no-kit", action="store_true", help="skip the kit comparison (and the report)")
    ap.add_argument("--resume", action="store_true",
                    help="keep the results of the tasks that finished in the last run (WORK/done), simulate the rest")
    ap.add_argument("--reuse", action="store_true",
                    help="no simulation: write and check the views from the last run's WORK/raw.json")
    a = ap.parse_args(argv[1:])
    t0 = time.time()
    work = Path(a.work).resolve()
    try:
        everything = list(library())
        names = characterized(everything)
        for n in everything:
            if n in PENDING:
                log(f"not characterized: {n}: {PENDING[n]}")
        areas = liberty.lef_areas()
        log(f"characterizing {len(names)} cells at {len(spice.CORNERS)} corners"
            + ("" if a.no_kit else f" and {len(KIT_CELLS)} kit cells") + f" on {a.jobs} jobs")
        raw = work / "raw.json"   # the simulations' results, kept before any writer or check runs
        if a.reuse:
            j = json.loads(raw.read_text())
            ours = {tuple(k.split("|")): v for k, v in j["ours"].items()}
            theirs = {tuple(k.split("|")): v for k, v in j["kit"].items()}
            t_char, kept = j["seconds"], j.get("kept", 0)
            log(f"reusing {raw} (characterization {t_char:.0f} s)")
            t_after = time.time()
        else:
            done = work / "done"
            if not a.resume:
                shutil.rmtree(done, ignore_errors=True)
            else:
                done.mkdir(parents=True, exist_ok=True)
                (done / "RESUME").touch()
            kept = len(list(done.glob("*.json")))
            try:
                ours, theirs = characterize_all(names, Path(a.gds).resolve(), work, a.jobs, kit=not a.no_kit)
            finally:
                (done / "RESUME").unlink(missing_ok=True)
            t_char = time.time() - t0
            raw.parent.mkdir(parents=True, exist_ok=True)
            raw.write_text(json.dumps({"ours": {f"{n}|{c}": r for (n, c), r in ours.items()},
                                       "kit": {f"{n}|{c}": r for (n, c), r in theirs.items()}, "seconds": t_char,
                                       "kept": kept}))
        t_after = time.time()
        drives = {n: drive(n) for n in names}
        libs = {c: liberty.library_text(spice.CORNERS[c], [ours[(n, c)] for n in names], areas, drives)
                for c in spice.CORNERS}
        vtext = verilog.library_text(names, verilog.delays_from_liberty(libs["typ"]))
        # checks before anything is written: function vs Verilog, OpenSTA, Yosys
        chk = work / "checks"
        chk.mkdir(parents=True, exist_ok=True)
        vtmp = chk / "tufrad.v"
        vtmp.write_text(vtext)
        problems = []
        for (n, c), res in sorted(ours.items()):
            rows = lrows = None
            if res["kind"] in ("comb", "tie") + liberty.SEQ_KINDS:
                vecs = res["function"]["vectors"] if res["kind"] != "tie" else [{}]
                rows = verilog.simulate(n, vecs, vtmp, chk / "iverilog")
            if res["kind"] in liberty.SEQ_KINDS:
                lrows = liberty.seq_rows(liberty_cell(libs[c], n), res["function"]["vectors"])
            problems += function_problems(res, rows, lrows)
        log(f"post-layout function against Verilog: {len(problems)} problems")
        sta_warn = {}
        for c, text in libs.items():
            lp = chk / f"{spice.CORNERS[c].lib}.lib"
            lp.write_text(text)
            bad, ncells = liberty.sta_read(lp, chk / f"sta_{c}")
            sta_warn[c] = bad
            if bad or ncells != len(names):
                problems.append(f"{lp}: OpenSTA: {ncells} cells, {bad[:3]}")
            ok, msg, counts = liberty.yosys_map(lp, vtmp, chk / f"yosys_{c}")
            if not ok:
                problems.append(f"{lp}: Yosys: {msg}")
            log(f"{c}: OpenSTA {len(bad)} warnings, Yosys {'maps ' + str(counts) if ok else 'FAILED'}")
        if problems:
            for p in problems:
                print(f"tufrad.char: {p}", file=sys.stderr)
            print(f"tufrad.char: error: {len(problems)} checks failed; nothing written", file=sys.stderr)
            return 1
        for c, text in libs.items():
            _atomic_write(Path(a.liberty) / f"{spice.CORNERS[c].lib}.lib", text)
        _atomic_write(Path(a.verilog), vtext)
        total = t_char + time.time() - t_after
        (work / "results.json").write_text(json.dumps(
            {"ours": {f"{n}|{c}": r for (n, c), r in ours.items()},
             "kit": {f"{n}|{c}": r for (n, c), r in theirs.items()},
             "seconds": {"characterization": t_char, "total": total}, "jobs": a.jobs}, indent=1))
        if not a.no_kit:
            from . import ffbench
            from .charreport import report
            pending = {n: PENDING[n] for n in everything if n in PENDING}
            # the flip-flop in the project brief's harness (its own bench and extraction)
            bench = {c: ffbench.measure(Path(a.gds).resolve(), work / "ffbench", c) for c in spice.CORNERS}
            _atomic_write(Path(a.report), report(names, ours, theirs, areas, t_char, total, a.jobs, pending, kept,
                                                 libs, bench))
        log(f"wrote {a.liberty}/*.lib, {a.verilog}" + ("" if a.no_kit else f", {a.report}")
            + f" in {total:.0f} s")
    except (CharError, SpiceError, ExtractError) as e:
        print(f"tufrad.char: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # LibertyError, VerilogError, GenerateError: one line, non-zero
        if type(e).__name__.endswith("Error") and type(e).__module__.startswith("tufrad"):
            print(f"tufrad.char: error: {e}", file=sys.stderr)
            return 2
        raise
    return 0


if __name__ == "__main__":
    import json
    import sys
    sys.exit(main(sys.argv))


def single_arc(spec: CellSpec, c: Corner, pin: str, slew: float, load: float, work: Path,
               tmax: float = 1e-12) -> dict:
    """Re-simulation of one table point on its own: one copy of the cell, a finer time
    step than the tables.  Returns {rise|fall: (delay ns, transition ns)} of the output."""
    arc = next((a for a in arcs_of(spec) if a["pin"] == pin), None)
    if arc is None:
        raise CharError(f"{spec.name}: no arc from {pin}")
    V = c.vdd
    o = arc["out"]
    pos = arc["sense"] == "positive_unate"
    r = slew / 0.6
    T = r + 6.0
    ta, tb = 0.1, 0.1 + T
    d = Deck(c, f"{spec.name} at {c.name}: {pin} slew {slew} load {load}")
    d.includes = [spec.netlist]
    src = {pin: pwl([(0, 0), (ta * 1e-9, 0), ((ta + r) * 1e-9, V), (tb * 1e-9, V), ((tb + r) * 1e-9, 0)])}
    src.update({s: fmt(V * v) for s, v in arc["side"].items()})
    _copy(d, spec, "k", fmt(V), src, {o: load})
    vi, vo, h = f"v(in_k_{pin})", f"v(out_k_{o})", fmt(V / 2)
    e1, e2 = ("RISE", "FALL") if pos else ("FALL", "RISE")
    d.meas += [("d1", f"TRIG {vi} VAL={h} RISE=1 TARG {vo} VAL={h} {e1}=1"),
               ("d2", f"TRIG {vi} VAL={h} FALL=1 TARG {vo} VAL={h} {e2}=1"),
               ("t1", _tran(vo, e1, 0.2 * V, 0.8 * V)), ("t2", _tran(vo, e2, 0.2 * V, 0.8 * V))]
    d.tstop, d.tmax = (ta + 2 * T) * 1e-9, tmax
    res = spice.run(d, work, f"{spec.name}_{c.name}_single_{pin}")
    first = (res["d1"] * 1e9, res["t1"] * 1e9)
    second = (res["d2"] * 1e9, res["t2"] * 1e9)
    return {"rise": first, "fall": second} if pos else {"rise": second, "fall": first}


ARC_TOL = _SPEC.tol("arc")               # a re-simulated table point agrees with the Liberty within this
CHECK_MARGIN = _SPEC.tol("check_margin")  # ns: a re-simulated timing check must pass at the Liberty value + this,
CHECK_TOL = _SPEC.tol("check")            # and fail at the Liberty value - max(CHECK_MARGIN, this x |value|)


def check_problems(lib: Path, spec: CellSpec, corner: str, work: Path, i: int = 1, j: int = 1) -> list[str]:
    """Setup, hold (rise and fall constraint at data slew CONSTRAINT_SLEWS[i], clock slew
    [j]) and minimum pulse width of a latch or flip-flop as written in `lib`, re-simulated
    on the extracted netlist: each must pass CHECK_MARGIN above the Liberty value (it is not
    optimistic) and fail CHECK_TOL below it (it is not needlessly pessimistic)."""
    from .liberty import table_values
    c = spice.CORNERS[corner]
    info = seq_info(spec)
    g = liberty_cell(Path(lib).read_text(), spec.name)
    load = loads_for(spec)[MID]
    work = Path(work)
    p = []

    def judge(what, v, ok_hi, ok_lo):
        if not ok_hi:
            p.append(f"{lib}: {spec.name} {what} {v:.5g} ns is optimistic: the extracted netlist fails at "
                     f"{v + CHECK_MARGIN:.5g} ns")
        if ok_lo:
            p.append(f"{lib}: {spec.name} {what} {v:.5g} ns is pessimistic: the extracted netlist passes at "
                     f"{v - max(CHECK_MARGIN, CHECK_TOL * abs(v)):.5g} ns")

    for pin in g.sub("pin", info["data"]):
        for t in pin.sub("timing"):
            check = t.attrs["timing_type"].split("_")[0]
            for a, key in ((1, "rise_constraint"), (0, "fall_constraint")):
                v = table_values(t.sub(key)[0])[i][j]
                stem = f"{spec.name}_{corner}_check_{check}{a}"
                deck, passes = _constraint_bench(spec, c, check, a, i, [j], load, work, stem)
                ok = [passes(spice.run(deck({j: x}), work, f"{stem}_{n}"), j)[0]
                      for n, x in enumerate((v + CHECK_MARGIN, v - max(CHECK_MARGIN, CHECK_TOL * abs(v))))]
                judge(f"{t.attrs['timing_type']} {key} at ({CONSTRAINT_SLEWS[i]}, {CONSTRAINT_SLEWS[j]}) ns", v, *ok)
    V = c.vdd
    o = info["out"]
    for pin in g.sub("pin", info["clock"]):
        for k in mpw_variants(spec):
            v = float(pin.attrs[f"min_pulse_width_{k}"])
            ok = []
            # the width must write both values; one step under it, one of them must fail
            for n, w in enumerate((v + CHECK_MARGIN, v - max(CHECK_MARGIN, CHECK_TOL * abs(v)))):
                keys = [f"{k}{a}" for a in (1, 0)]
                r = spice.run(_mpw_deck(spec, c, load, {x: w for x in keys}), work,
                              f"{spec.name}_{corner}_check_mpw{k}_{n}")
                ok.append(all(_mpw_written(r, x, V) for x in keys))
            judge(f"min_pulse_width_{k}", v, *ok)
    return p


def arc_problems(lib: Path, spec: CellSpec, corner: str, work: Path, i: int = MID, j: int = MID) -> list[str]:
    """The first arc of a cell at table point (i, j): OpenSTA's delay and output
    transition from `lib` against a fresh single-copy simulation, rise and fall."""
    from .liberty import sta_arc
    c = spice.CORNERS[corner]
    slew, load = SLEWS[i], loads_for(spec)[j]
    p = []
    if spec.kind in ("latch", "ff", "celem"):   # every arc of a storage cell
        for arc in seq_arcs(spec):
            sim = single_arc_seq(spec, c, arc, slew, load, Path(work) / "sim")
            sta = sta_arc(Path(lib), spec.name, arc["pin"], arc["out"], slew, load, Path(work) / f"sta_{arc['pin']}")
            p += _arc_compare(lib, spec, arc, slew, load, sta, sim)
        return p
    arc = arcs_of(spec)[0]
    sim = single_arc(spec, c, arc["pin"], slew, load, Path(work) / "sim")
    sta = sta_arc(Path(lib), spec.name, arc["pin"], arc["out"], slew, load, Path(work) / "sta")
    return _arc_compare(lib, spec, arc, slew, load, sta, sim)


def single_arc_seq(spec: CellSpec, c: Corner, arc: dict, slew: float, load: float, work: Path,
                   tmax: float = 1e-12) -> dict:
    """One table point of a storage cell's arc on its own, at a 1 ps step: {rise|fall:
    (delay ns, transition ns)}."""
    V = c.vdd
    T = slew / 0.6 + 6.0
    d = _seq_deck(spec, c, f"{arc['pin']}->{arc['out']} slew {slew} load {load}")
    d.tmax = tmax
    waves, wins = _arc_plan(spec, arc, slew, T)
    _seq_copy(d, spec, "k", V, waves, load)
    for w, (t0, t1, ein, eout) in enumerate(wins, 1):
        _window_meas(d, "k", w, arc["pin"], arc["out"], t0, t1, ein, eout, V)
    d.tstop = wins[-1][1] * 1e-9
    r = spice.run(d, work, f"{spec.name}_{c.name}_single_{arc['pin']}")
    return {"rise": (r["d1_k"] * 1e9, r["t1_k"] * 1e9), "fall": (r["d2_k"] * 1e9, r["t2_k"] * 1e9)}


def _arc_compare(lib, spec, arc, slew, load, sta, sim) -> list[str]:
    p = []
    for edge in ("rise", "fall"):
        for k, what in ((0, "delay"), (1, "transition")):
            a, b = sta[edge][k], sim[edge][k]
            if not abs(a - b) <= ARC_TOL * abs(b):
                p.append(f"{lib}: {spec.name} {arc['pin']}->{arc['out']} {edge} {what} at {slew} ns, {load} pF: "
                         f"Liberty {a:.5g} ns, simulation {b:.5g} ns ({(a / b - 1) * 100:+.1f} %)")
    return p
