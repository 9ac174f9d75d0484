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
import sys
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .extract import Extracted, ExtractError, extract, parse_spice
from .spice import Corner, Deck, SpiceError, fmt, instance, level, pwl
from .verilog import FAMILIES, drive, evaluate, family, vectors

ROOT = Path(__file__).resolve().parent.parent

# Table grid (state it in docs/characterization.md when changed).
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6]             # ns, 20-80 % input transition
LOADS_X1 = [0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16]   # pF, times the drive strength
MID = 3                                                   # table point for pin capacitance
I_DC_MAX = 10e-9        # A: a cell with no logic draws less from VDD than this ("no DC path")
TIE_LOAD = 10e-6        # A: a tie output carries a resistor to the other rail that draws this at full swing
I_FWD_MIN = 10e-9       # A: antenna diode forward current at V_FWD below VSS
V_FWD = 0.8             # V
DECAP_MIN_FRACTION = 0.9  # C(cell) - C(cell without its capacitor devices) >= this x
                          # (capacitor devices' area x reference C per area)
REF_W = REF_L = 10e-6
F_AC = 1e6
TMAX = 5e-12           # s: largest time step of the table decks
LEVEL_SETTLE = 0.02     # output within 2 % of its rail at the end of an edge window


# Cells of cells/library.toml this characterization does not cover yet, each with the
# reason; every other cell must be of a family tufrad/verilog.py knows, or the run stops.
PENDING = {
    "tuf_c3_1": "sequential (C-element holding state): needs state-dependent arcs and a "
                "statetable model, not in this part of issue 5",
    "tuf_dlhr_1": "sequential (HLCRT latch): needs latch arcs (D->Q transparent, GATE->Q), "
                  "setup/hold and a latch model; its function is checked by tests/test_latch_function.py",
}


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
    kind: str                       # comb, tie, decap, antenna, tap, fill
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
    if fam in FAMILIES:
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
    d.add(instance(k, spec.name, spec.ports, nets))
    return nets


def _static_power(k: str, spec: CellSpec, vdd: float, inputs: dict[str, float]) -> str:
    terms = [f"{fmt(vdd)}*i(vdd_{k})"] + [f"{fmt(v)}*i(vin_{k}_{i})" for i, v in inputs.items() if v]
    return "-(" + "+".join(terms) + ")"


def comb_deck(spec: CellSpec, c: Corner, T: float, slews: list[float], loads: list[float],
              arcs: list[tuple[int, dict]], static: bool, function: bool, Tf: float = 5.0) -> Deck:
    """Copies of a combinational cell: per input state (static), per (arc, slew, load)
    for the given arcs (numbered as in arcs_of), and the function sequence."""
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
        for _ in range(4):
            deck = comb_deck(spec, c, T, slews, loads, [(a, arcs[a])], False, False)
            r = spice.run(deck, work, f"{spec.name}_{c.name}_arc{a}")
            bad = _unsettled(r, a, arcs[a], slews, loads, V)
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
        # supply energy per edge window, leakage taken out, load charge taken out of the rising edge
        T = windows[a]
        e1 = [[-V * (r[f"q1_a{a}_{i}_{j}"] - r[f"l1_a{a}_{i}_{j}"] * T * 1e-9) * 1e12 for j in range(len(loads))] for i in range(n)]
        e2 = [[-V * (r[f"q2_a{a}_{i}_{j}"] - r[f"l2_a{a}_{i}_{j}"] * T * 1e-9) * 1e12 for j in range(len(loads))] for i in range(n)]
        rise_e, fall_e = (e1, e2) if pos else (e2, e1)
        rise_e = [[rise_e[i][j] - loads[j] * V * V for j in range(len(loads))] for i in range(n)]
        ns = lambda m: [[x * 1e9 for x in row] for row in m]
        out = {"pin": arc["pin"], "out": arc["out"], "sense": arc["sense"], "side": arc["side"], "window_ns": T,
               "cell_rise": ns(d1 if pos else d2), "cell_fall": ns(d2 if pos else d1),
               "rise_transition": ns(t1 if pos else t2), "fall_transition": ns(t2 if pos else t1),
               "rise_power": rise_e, "fall_power": fall_e}
        res["arcs"].append(out)
        cr = [-r[f"c1_a{a}_{i}_{j}"] / V * 1e12 for i in range(n) for j in range(len(loads))]
        cf = [r[f"c2_a{a}_{i}_{j}"] / V * 1e12 for i in range(n) for j in range(len(loads))]
        mid = MID * len(loads) + MID
        pincap[arc["pin"]] = {"rise": cr[mid], "fall": cf[mid], "rise_range": [min(cr), max(cr)],
                              "fall_range": [min(cf), max(cf)]}
    res["pins"] = pincap
    return res


def _unsettled(r, a, arc, slews, loads, V) -> str:
    pos = arc["sense"] == "positive_unate"
    want1, want2 = (V, 0.0) if pos else (0.0, V)
    for i in range(len(slews)):
        for j in range(len(loads)):
            v1, v2 = r[f"v1_a{a}_{i}_{j}"], r[f"v2_a{a}_{i}_{j}"]
            if abs(v1 - want1) > LEVEL_SETTLE * V or abs(v2 - want2) > LEVEL_SETTLE * V:
                return f"arc {a} point {i},{j}"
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
    V = c.vdd
    (o, fn), = spec.outputs.items()
    high = fn == "1"
    d = Deck(c, f"{spec.name} at {c.name}: tie levels")
    d.includes = [spec.netlist]
    _copy(d, spec, "s0", fmt(V), {})
    d.op += [("lk_s0", _static_power("s0", spec, V, {})), (f"dc_s0_{o}", f"v(out_s0_{o})")]
    for k, vsrc in (("ld", fmt(V)), ("pu", pwl([(0, 0), (100e-9, V)]))):
        nets = _copy(d, spec, k, vsrc, {}, {o: 0.05})
        # the load pulls the output towards the other rail
        other = "0" if high else nets[spec.vdd]
        d.add(f"Rload_{k} {nets[o]} {other} {fmt(V / TIE_LOAD)}")
    d.op.append((f"dc_ld_{o}", f"v(out_ld_{o})"))
    d.meas.append((f"pu_{o}", f"FIND v(out_pu_{o}) AT=300n"))
    d.tstop, d.tmax = 301e-9, 1e-9
    r = spice.run(d, work, f"{spec.name}_{c.name}")
    return {"cell": spec.name, "corner": c.name, "kind": "tie", "family": spec.family, "vdd": V, "temp": c.temp,
            "output": o, "function": fn,
            "leakage": [{"inputs": {}, "when": "", "power_pw": r["lk_s0"] * 1e12}],
            "levels": {"no_load": r[f"dc_s0_{o}"], "dc_load": r[f"dc_ld_{o}"], "power_up_load": r[f"pu_{o}"]},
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
    elif spec.kind == "tie":
        res = characterize_tie(spec, c, work)
    elif spec.kind == "antenna":
        res = characterize_antenna(spec, c, work)
    else:
        res = characterize_supply(spec, c, work)
    res["seconds"] = round(time.time() - t0, 2)
    return res


# ---------------------------------------------------------------- checks

def function_problems(res: dict, verilog_rows: list[dict] | None = None) -> list[str]:
    """Post-layout behaviour against the cell's function (and its Verilog model)."""
    p = []
    name, corner = res["cell"], res["corner"]
    kind = res["kind"]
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
        want = res["function"]
        for k, v in res["levels"].items():
            if level(v, res["vdd"]) != want:
                p.append(f"{name} {corner}: output {v:.3f} V ({k}) is not logic {want}")
        if verilog_rows is not None and any(r.get(res["output"]) != want for r in verilog_rows):
            p.append(f"{name} {corner}: Verilog gives {verilog_rows}, netlist {want}")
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

def run_cell(name: str, corner: str, gds_dir: Path, work: Path, netlist_hook=None) -> dict:
    """Extract (into work/extract) and characterize one cell at one corner.
    netlist_hook(path) may damage the extracted netlist (tests)."""
    c = spice.CORNERS[corner]
    work = Path(work)
    x = extract(name, gds_dir, work / corner / "extract")   # per corner: corners run in parallel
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
    return what, name, corner, res, "", time.time() - t0


def characterize_all(names: list[str], gds: Path, work: Path, jobs: int, kit: bool = True) -> tuple[dict, dict]:
    """(ours, kit): {(cell, corner): result}; raises CharError naming every failure."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    tasks = [("ours", n, c, str(gds), str(work)) for n in names for c in spice.CORNERS]
    if kit:
        tasks += [("kit", n, c, "", str(work)) for n in KIT_CELLS for c in spice.KIT_CORNERS]
    # the longest first: cells with more arcs
    tasks.sort(key=lambda t: -len(FAMILIES.get(family(t[1]), ([],))[0]))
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
        ours, theirs = characterize_all(names, Path(a.gds).resolve(), work, a.jobs, kit=not a.no_kit)
        t_char = time.time() - t0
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
            rows = None
            if res["kind"] in ("comb", "tie"):
                vecs = res["function"]["vectors"] if res["kind"] == "comb" else [{}]
                rows = verilog.simulate(n, vecs, vtmp, chk / "iverilog")
            problems += function_problems(res, rows)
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
        total = time.time() - t0
        (work / "results.json").write_text(json.dumps(
            {"ours": {f"{n}|{c}": r for (n, c), r in ours.items()},
             "kit": {f"{n}|{c}": r for (n, c), r in theirs.items()},
             "seconds": {"characterization": t_char, "total": total}, "jobs": a.jobs}, indent=1))
        if not a.no_kit:
            from .charreport import report
            pending = {n: PENDING[n] for n in everything if n in PENDING}
            _atomic_write(Path(a.report), report(names, ours, theirs, areas, t_char, total, a.jobs, pending))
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


ARC_TOL = 0.10   # a re-simulated table point must agree with the Liberty within 10 %


def arc_problems(lib: Path, spec: CellSpec, corner: str, work: Path, i: int = MID, j: int = MID) -> list[str]:
    """The first arc of a cell at table point (i, j): OpenSTA's delay and output
    transition from `lib` against a fresh single-copy simulation, rise and fall."""
    from .liberty import sta_arc
    c = spice.CORNERS[corner]
    arc = arcs_of(spec)[0]
    slew, load = SLEWS[i], loads_for(spec)[j]
    sim = single_arc(spec, c, arc["pin"], slew, load, Path(work) / "sim")
    sta = sta_arc(Path(lib), spec.name, arc["pin"], arc["out"], slew, load, Path(work) / "sta")
    p = []
    for edge in ("rise", "fall"):
        for k, what in ((0, "delay"), (1, "transition")):
            a, b = sta[edge][k], sim[edge][k]
            if not abs(a - b) <= ARC_TOL * abs(b):
                p.append(f"{lib}: {spec.name} {arc['pin']}->{arc['out']} {edge} {what} at {slew} ns, {load} pF: "
                         f"Liberty {a:.5g} ns, simulation {b:.5g} ns ({(a / b - 1) * 100:+.1f} %)")
    return p
