"""Single-event upset sweeps on the storage cells' schematics (issue 6, schematic level).

Strike model: a double-exponential current pulse on a node (Hao and Chen, Nucl. Sci.
Tech. 2019, Sec. 3 Eq. 1, in ../shared/references: hao2019), tau1 = 2 ps rise and
tau2 = 10 ps fall by default, which is the ngspice EXP source with td2 = td1: charge
Q = Ipeak (tau2 - tau1).  A strike on an n-drain pulls its node low, on a p-drain
pulls it high; every node is struck in the direction that upsets the value it holds
(read from the same copy just before the strike).  Pairs are struck together, the
same charge on each node, each in its own upsetting direction (the double-node upsets
of Yan et al., J. Electron. Test. 2021, Sec. III, in ../shared/references: yan2021).

Bench, per cell and corner, ONE ngspice session (pipe mode, `Session` below): every
round of the bisection `source`s a deck holding only the copies still being bisected
(one copy of the cell per stored value and target, its charge written into its
behavioural current source: charge x a shared unit pulse), GROUP copies per transient
run (a deck with every copy is slower: the copies then share every time step), reads
the measurements and removes the circuit.  The unit pulse is an EXP current into a
resistor; a dummy PWL source puts breakpoints through it, so the time step away from it
can stay at TMAX.

Timeline (every copy): the cell is written (latch: GATE = 1, D = stored value; C-element:
A = B = C = stored value) from a DC operating point, the hold starts at T_HOLD (latch:
GATE falls; C-element: C goes to the other value, the held state), the data input then
flips (latch: D goes to the other value at T_FLIP, the worst case for the transmission
gates), the strike starts at T_STRIKE and we look until T_END = T_STRIKE + T_LOOK.

Survived: the output (Q, or Y) never crossed mid-rail between T_STRIKE and T_END, and
at T_END it is within 10 % of VDD of its stored level.  "restored" is reported beside:
every storage node of the target list back on its pre-strike side of mid-rail at T_END.

Critical charge: bisection (geometric once bracketed) between the largest charge
survived and the smallest that upset, to REL; reported as the smallest charge that
upset; "> Q_MAX" when Q_MAX (per node) is survived.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import queue
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .cdl import CdlError
from .latchsim import SimError, Subckt, flat, node, read_cdl, read_kit
from .spice import Corner, SpiceError, fmt

ROOT = Path(__file__).resolve().parent.parent

TAU1 = 2e-12          # s, pulse rise time constant (hao2019 Eq. 1)
TAU2 = 10e-12         # s, pulse fall time constant
T_HOLD = 0.2e-9       # s, hold starts (GATE falls / C-element inputs split)
T_FLIP = 0.5e-9       # s, latch D flips to the other value during the hold
T_STRIKE = 1.0e-9     # s, pulse starts
T_LOOK = 2.0e-9       # s, we look this long after the strike
EDGE = 0.1e-9         # s, input edges
TMAX = 20e-12         # s, largest time step away from the pulse (the pulse itself is resolved by
                      # breakpoints: tau1/2 up to 5 tau1, tau2/4 up to 5 tau2, tau2/2 up to 16 tau2)
# Solver settings, tried in turn when a run stops with "timestep too small" (strikes of a few
# hundred fC drive a node volts beyond the rails); Gear first: on the reference latch it gives
# the same critical charges as the trapezoidal rule at a 2 ps step (ref_dlh_hv, typ, both
# stored values, within the 2 % bisection step; checked when the harness was written).
SOLVER = [("method=gear", TMAX), ("method=gear chgtol=1e-16", TMAX), ("", TMAX), ("method=gear", TMAX / 10)]
GROUP = 4             # copies per transient run (one deck of every copy is slower: shared time steps)
Q_STATED = 100.0      # fC per node: the verdict charge (yan2021 swept up to 45 fC)
Q_MAX = 200.0         # fC per node: the largest charge tried (at 300-500 fC the solver fails on
                      # nodes driven volts beyond the rails, every SOLVER setting tried)
Q_FLOOR = 0.1         # fC: below this a node is reported as "< Q_FLOOR"
REL = 0.02            # bisection stops when failed/survived <= 1 + REL
UNIT_R = 1e3          # ohm: the unit pulse (1 fC) is a current into this, read as a voltage


class SeuError(Exception):
    pass


@dataclass
class Case:
    """One cell to sweep: where its netlist comes from, its pins, targets and corners."""
    name: str                       # report name
    kind: str                       # latch | c3
    source: str                     # "cdl:<path>" or "kit:<cell>"
    nodes: list[str]                # single-node targets (storage nodes, output included)
    pairs: list[tuple[str, str]] = field(default_factory=list)
    separate: list[tuple[str, str]] = field(default_factory=list)
    kit: bool = False               # kit corners (1.2 V thin oxide)
    note: str = ""

    def load(self) -> Subckt:
        how, _, what = self.source.partition(":")
        sub = read_kit(what) if how == "kit" else read_cdl(what)
        if self.kind == "latch" and not self.pairs and sub.sensitive and how == "cdl":
            pass
        nets = sub.nets()
        for n in self.nodes + [x for p in self.pairs for x in p]:
            if n not in nets:
                raise SeuError(f"{sub.source}: target node {n} is not a net of {sub.name}")
        return sub

    @property
    def out(self) -> str:
        return "Q" if self.kind == "latch" else "Y"

    @property
    def inputs(self) -> list[str]:
        return ["D", "GATE"] if self.kind == "latch" else ["A", "B", "C"]

    def corners(self) -> dict[str, Corner]:
        return spice.KIT_CORNERS if self.kit else spice.CORNERS


def default_cases(cdl_dir: Path | None = None) -> list[Case]:
    """The library's storage cells and the two unhardened references."""
    cdl_dir = Path(cdl_dir) if cdl_dir else ROOT / "cells"
    latch = cdl_dir / "tuf_dlhr_1.cdl"
    sub = read_cdl(latch)          # the pairs come from its *.SENSITIVE line
    if not sub.sensitive:
        raise SeuError(f"{latch}: no *.SENSITIVE pairs to sweep")
    return [
        Case("tuf_dlhr_1", "latch", f"cdl:{latch}", ["N1", "N2", "N1b", "N2b", "N3", "Q"],
             list(sub.sensitive), list(sub.separate)),
        Case("tuf_c3_1", "c3", f"cdl:{cdl_dir / 'tuf_c3_1.cdl'}", ["x", "Y"]),
        Case("ref_dlh_hv", "latch", f"cdl:{ROOT / 'tests/cases/ref_dlh_hv.cdl'}", ["M", "MB", "Q"],
             note="unhardened reference, thick oxide 3.3 V (tests/cases/ref_dlh_hv.cdl)"),
        Case("sg13g2_dlhq_1", "latch", "kit:sg13g2_dlhq_1", ["qint", "qint_b", "Q"], kit=True,
             note="unhardened reference: the kit's 1.2 V thin-oxide latch at its own corners"),
    ]


# ------------------------------------------------------------------ ngspice session

class Session:
    """One ngspice process in pipe mode for a whole sweep: each round `source`s a deck
    (only the copies still being bisected, their charges written in), runs it, measures,
    and removes the circuit; commands go in, lines come back up to a marker.
    Everything it prints is kept in `<stem>.log`."""

    def __init__(self, work: Path, stem: str, timeout: float = 900):
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise SpiceError("tool ngspice not found on PATH")
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        init = spice.models_dir() / ".spiceinit"
        if not init.is_file():
            raise SpiceError(f"{init}: the kit's .spiceinit is missing")
        want = init.read_text() + "\nset num_threads=1\n"
        si = self.work / ".spiceinit"
        if not si.is_file() or si.read_text() != want:
            tmp = self.work / f".spiceinit.{os.getpid()}"
            tmp.write_text(want)
            tmp.replace(si)
        self.deck = self.work / f"{stem}.sp"
        self.logpath = self.work / f"{stem}.log"
        self.log = open(self.logpath, "w")
        self.timeout = timeout
        cmd = [ngspice, "-p"]
        if shutil.which("stdbuf"):
            cmd = ["stdbuf", "-oL", "-eL"] + cmd
        self.p = subprocess.Popen(cmd, cwd=self.work, env=spice.kit_env(), text=True, bufsize=1,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.q: queue.Queue = queue.Queue()
        threading.Thread(target=self._reader, daemon=True).start()
        self.n = 0

    def _reader(self):
        for ln in self.p.stdout:
            self.q.put(ln)
        self.q.put(None)

    def cmd(self, lines: list[str]) -> dict[str, float]:
        """Runs the commands; returns every `RES name value` line they printed (names lower case)."""
        self.n += 1
        mark = f"@@end{self.n}"
        try:
            self.p.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.p.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{self.deck}: ngspice ended early; see {self.logpath}") from None
        vals: dict[str, float] = {}
        self.last_trouble = ""
        t_end = time.time() + self.timeout
        while True:
            try:
                ln = self.q.get(timeout=max(0.1, t_end - time.time()))
            except queue.Empty:
                self.close()
                raise SpiceError(f"{self.deck}: ngspice timed out after {self.timeout:.0f} s; see {self.logpath}") from None
            if ln is None:
                self.log.flush()
                raise SpiceError(f"{self.deck}: ngspice ended early; see {self.logpath}")
            self.log.write(ln)
            s = ln.strip()
            if s == mark:
                return vals
            if "timestep too small" in s.lower() or "simulation(s) aborted" in s.lower():
                self.last_trouble = self.last_trouble or s[s.lower().find("t"):][:160]
            if s[:4].upper() == "RES ":
                parts = s.split()
                try:
                    vals[parts[1].lower()] = float(parts[2])
                except (IndexError, ValueError):
                    pass

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=10)
        except Exception:
            pass
        if self.p.poll() is None:
            self.p.kill()
            self.p.wait()
        self.log.close()


# ------------------------------------------------------------------ the bench

@dataclass
class Target:
    k: int                      # copy index
    value: int                  # stored value (of the output)
    nodes: tuple[str, ...]      # struck nodes (one or two)
    sign: dict[str, int] = field(default_factory=dict)   # +1: pull low (node holds 1), -1: pull high
    pre: dict[str, float] = field(default_factory=dict)
    status: str = "open"        # open | done | no-hold
    lo: float = 0.0             # largest charge survived (fC per node)
    hi: float | None = None     # smallest charge that upset
    at_stated: bool | None = None
    restored_stated: bool | None = None

    @property
    def label(self) -> str:
        return "<" + ", ".join(self.nodes) + ">" if len(self.nodes) > 1 else self.nodes[0]


def _stimulus(case: Case, value: int, V: float) -> dict[str, str]:
    """PWL text per input for one stored value."""
    v, w = V * value, V * (1 - value)
    if case.kind == "latch":
        return {"GATE": spice.pwl([(0, V), (T_HOLD, V), (T_HOLD + EDGE, 0)]),
                "D": spice.pwl([(0, v), (T_FLIP, v), (T_FLIP + EDGE, w)])}
    return {"A": f"DC {fmt(v)}", "B": f"DC {fmt(v)}",
            "C": spice.pwl([(0, v), (T_HOLD, v), (T_HOLD + EDGE, w)])}


def names_of(case: Case, sub: Subckt, t: Target) -> tuple[dict, str, dict]:
    """(port connections, output net, {storage node: net}) of copy t (ngspice lower-cases names: so do we)."""
    conn = {p: f"in_{p}_{t.value}" for p in case.inputs}
    conn.update({case.out: f"out_{t.k}", "VDD": "vdd", "VSS": "0"})
    tag = f"c{t.k}"
    return conn, node(case.out, tag, sub, conn).lower(), {n: node(n, tag, sub, conn).lower() for n in case.nodes}


def build_deck(case: Case, sub: Subckt, c: Corner, targets: list[Target], charges: dict[int, float],
               tau1: float, tau2: float, unit_charge: float = 1e-15, title: str = "",
               options: str = SOLVER[0][0]) -> str:
    """Netlist of the copies `targets`, copy k struck with charges[k] fC per node (signed per node)."""
    V = c.vdd
    out = [f"* upset sweep {case.name} {c.name} {title}", f".lib {c.mos_lib} {c.mos}",
           f".lib cornerDIO.lib {c.dio}", f".temp {fmt(c.temp)}",
           f".options nomod {options}", f"VDD vdd 0 {fmt(V)}"]
    for value in (0, 1):
        for p, w in _stimulus(case, value, V).items():
            out.append(f"V{p}_{value} in_{p}_{value} 0 {w}")
    ipk = unit_charge / (tau2 - tau1)   # EXP with td2 = td1: charge = Ipk (tau2 - tau1)
    out.append(f"IU 0 upulse EXP(0 {ipk:.6e} {fmt(T_STRIKE)} {tau1:.6e} {fmt(T_STRIKE)} {tau2:.6e})")
    out.append(f"RU upulse 0 {fmt(UNIT_R)}")
    # breakpoints: a dummy source whose corners force time points through the pulse
    pts, x = [], T_STRIKE - tau1
    for end, step in ((T_STRIKE + 5 * tau1, tau1 / 2), (T_STRIKE + 5 * tau2, tau2 / 4),
                      (T_STRIKE + 16 * tau2, tau2 / 2)):
        while x < end - 1e-18:
            pts.append(x)
            x += step
    out.append("VBK bk 0 PWL(0 0 " + " ".join(f"{t:.6e} {(i % 2) * 1e-3:g}" for i, t in enumerate(pts)) + ")")
    out.append("RBK bk 0 1k")
    for t in targets:
        conn, _, nodes = names_of(case, sub, t)
        out += flat(sub, f"c{t.k}", conn)
        q = charges.get(t.k, 0.0)
        for i, n in enumerate(t.nodes):
            if q:
                # positive: current out of the node (an n-drain strike, pulls it low); v(upulse) is
                # the unit pulse (1 fC) times UNIT_R
                out.append(f"B{t.k}_{i} {nodes[n]} 0 I={fmt(t.sign[n] * q)}*v(upulse)/{fmt(UNIT_R)}")
    out.append(".end")
    return "\n".join(out) + "\n"


def sweep(case: Case, corner: str, work: Path, progress=None, tau1: float = TAU1, tau2: float = TAU2,
          bisect: bool = True, only: list[tuple[str, ...]] | None = None, unit_charge: float = 1e-15,
          sub: Subckt | None = None) -> dict:
    """Sweeps one cell at one corner in one ngspice session; returns the results."""
    t0 = time.time()
    c = case.corners()[corner]
    V = c.vdd
    sub = sub or case.load()
    wanted = [(n,) for n in case.nodes] + [tuple(p) for p in case.pairs]
    if only is not None:
        wanted = [w for w in wanted if w in only or tuple(reversed(w)) in only]
    targets = [Target(k, v, w) for k, (v, w) in enumerate((v, w) for v in (0, 1) for w in wanted)]
    say = progress or (lambda m: None)
    stem = f"seu_{case.name}_{corner}"
    ses = Session(Path(work), stem)
    rounds = 0
    sims = 0
    fallbacks = 0
    try:
        def run(charges: dict[int, float], these: list[Target] | None = None,
                pre: bool = False) -> dict[int, tuple[bool, bool]]:
            """Transient runs of the copies in `charges` (or `these`), GROUP copies per run;
            per copy (survived, restored)."""
            nonlocal rounds, sims
            rounds += 1
            these = these if these is not None else [t for t in targets if t.k in charges]
            res = {}
            for g in range(0, len(these), GROUP):
                res.update(_group(these[g:g + GROUP], charges, pre))
            return res

        def _group(these: list[Target], charges: dict[int, float], pre: bool) -> dict[int, tuple[bool, bool]]:
            nonlocal fallbacks
            for i, (opts, tmax) in enumerate(SOLVER):
                r, meas = _sim(these, charges, pre, opts, tmax)
                if not ses.last_trouble:
                    break
                if i + 1 < len(SOLVER):
                    fallbacks += 1
                    say(f"{case.name} {corner}: round {rounds}: {ses.last_trouble[:60]}...; "
                        f"again with '{SOLVER[i + 1][0] or 'default'}' step {SOLVER[i + 1][1]:g}")
            return _judge(these, r, meas, pre, tau1, tau2)

        def _sim(these, charges, pre, opts, tmax):
            nonlocal sims
            sims += 1
            ses.deck.write_text(build_deck(case, sub, c, these, charges, tau1, tau2, unit_charge,
                                           f"round {rounds} run {sims}", opts))
            cmds = [f"source {ses.deck.name}", "save v(upulse)"]
            meas = []
            ts, te = fmt(T_STRIKE), fmt(T_STRIKE + T_LOOK)
            tp = fmt(T_STRIKE - 0.01e-9)
            for t in these:
                _, o, nodes = names_of(case, sub, t)
                cmds += [f"save v({o})"] + [f"save v({x})" for x in nodes.values() if x != o]
                meas += [(f"mn{t.k}", f"min v({o}) from={ts} to={te}"),
                         (f"mx{t.k}", f"max v({o}) from={ts} to={te}")]
                for n, x in nodes.items():
                    meas.append((f"e{t.k}_{n}", f"find v({x}) at={te}"))
                    if pre:
                        meas.append((f"p{t.k}_{n}", f"find v({x}) at={tp}"))
            meas.append(("uq", f"integ v(upulse) from=0 to={te}"))
            cmds.append(f"tran 1p {te} 0 {fmt(tmax)}")
            for n, spec in meas:
                cmds += [f"meas tran {n} {spec}", f"echo RES {n} $&{n}"]
            cmds += ["destroy all", "remcirc"]
            return ses.cmd([x.lower() for x in cmds]), meas

        def _judge(these, r, meas, pre, tau1, tau2):
            if ses.last_trouble:
                raise SpiceError(f"{ses.deck}: round {rounds}: ngspice: {ses.last_trouble}; see {ses.logpath}")
            if "uq" not in r:
                raise SpiceError(f"{ses.deck}: round {rounds}: no result for the unit pulse; see {ses.logpath}")
            qu = r["uq"] / UNIT_R
            if abs(qu - 1e-15) > 0.01e-15:
                raise SeuError(f"{ses.deck}: the unit pulse carries {qu * 1e15:.4f} fC, not 1 fC "
                               f"(tau1 {tau1:g} s, tau2 {tau2:g} s)")
            miss = [n for n, _ in meas if n.lower() not in r]
            if miss:
                raise SpiceError(f"{ses.deck}: round {rounds}: no result {miss[0]} (simulation failed?); "
                                 f"see {ses.logpath}")
            res = {}
            for t in these:
                e = {n: r[f"e{t.k}_{n}".lower()] for n in case.nodes}
                if pre:
                    t.pre = {n: r[f"p{t.k}_{n}".lower()] for n in case.nodes}
                ok = (r[f"mn{t.k}"] > V / 2 and e[case.out] > 0.9 * V) if t.value else \
                     (r[f"mx{t.k}"] < V / 2 and e[case.out] < 0.1 * V)
                restored = all((e[n] > V / 2) == (t.pre[n] > V / 2) for n in case.nodes)
                res[t.k] = (ok, restored)
            return res

        # round 0: no charge; every copy must hold its value (and tells what each node holds)
        # (one copy per stored value: every target's copy is the same circuit until the strike)
        ref = {v: Target(len(targets) + v, v, ()) for v in (0, 1)}
        base = run({}, list(ref.values()), pre=True)
        for t in targets:
            b = ref[t.value]
            t.pre = dict(b.pre)
            t.sign = {n: (1 if t.pre[n] > V / 2 else -1) for n in t.nodes}
            if not base[b.k][0] or (t.pre[case.out] > V / 2) != bool(t.value):
                t.status = "no-hold"
        live = [t for t in targets if t.status == "open"]
        say(f"{case.name} {corner}: baseline: {len(live)} of {len(targets)} copies hold their value")
        # round 1: the stated charge
        if live:
            r = run({t.k: Q_STATED for t in live})
            for t in live:
                t.at_stated, t.restored_stated = r[t.k]
                if t.at_stated:
                    t.lo = Q_STATED
                else:
                    t.hi = Q_STATED
            say(f"{case.name} {corner}: {Q_STATED:g} fC per node: {sum(t.at_stated for t in live)} "
                f"of {len(live)} targets survive ({time.time() - t0:.0f} s)")
        while bisect:
            todo = {}
            for t in live:
                if t.status != "open":
                    continue
                if t.hi is None:
                    q = Q_MAX if t.lo < Q_MAX else None
                elif t.hi <= Q_FLOOR or (t.lo > 0 and t.hi / t.lo <= 1 + REL):
                    q = None
                else:
                    q = math.sqrt(t.lo * t.hi) if t.lo > 0 else t.hi / 2
                if q is None:
                    t.status = "done"
                else:
                    todo[t.k] = q
            if not todo:
                break
            r = run(todo)
            for t in live:
                if t.k in todo:
                    if r[t.k][0]:
                        t.lo = todo[t.k]
                    else:
                        t.hi = todo[t.k]
            say(f"{case.name} {corner}: round {rounds}: {len(todo)} of {len(live)} targets bisecting "
                f"({time.time() - t0:.0f} s)")
        for t in live:
            t.status = "done"
    finally:
        ses.close()
    return {"cell": case.name, "corner": corner, "vdd": V, "temp": c.temp, "mos": c.mos, "kit": case.kit,
            "runtime": time.time() - t0, "rounds": rounds, "copies": len(targets), "runs": sims,
            "fallbacks": fallbacks,
            "devices": len(targets) * len(sub.devices), "note": case.note, "out": case.out,
            "targets": [dict(label=t.label, nodes=list(t.nodes), value=t.value, status=t.status,
                             lo=t.lo, hi=t.hi, at_stated=t.at_stated, restored_stated=t.restored_stated,
                             pre={n: round(v, 4) for n, v in t.pre.items()})
                        for t in targets]}


# ------------------------------------------------------------------ checks and report

def _fc(x: float | None) -> str:
    return "-" if x is None else f"{x:.3g}"


def crit(t: dict) -> str:
    """The critical charge of a target as text."""
    if t["status"] == "no-hold":
        return "does not hold"
    if t["hi"] is None:
        return f"> {Q_MAX:g}"
    if t["hi"] <= Q_FLOOR:
        return f"< {Q_FLOOR:g}"
    return _fc(t["hi"])


def problems(res: dict, case: Case) -> list[str]:
    """The hardened latch's claims (yan2021 Sec. III-A: any single node, any listed pair but
    the one kept apart), checked on one sweep at Q_STATED per node:
    * every copy holds its value without a strike;
    * a target without the output node survives (the output never crosses mid-rail);
    * a target with the output node (Q struck directly: an output glitch no latch can avoid)
      must at least come back: every storage node on its pre-strike side T_LOOK later;
    * the pair kept apart (*.SEPARATE, <N3, Q>) upsets below Q_MAX (the one upset the design
      admits: if it does not, the strikes do nothing)."""
    out = []
    sep = {tuple(p) for p in case.separate} | {tuple(reversed(p)) for p in case.separate}
    for t in res["targets"]:
        where = f"{res['cell']} {res['corner']} stored {t['value']} {t['label']}"
        if t["status"] == "no-hold":
            out.append(f"{where}: does not hold its value without a strike")
        elif tuple(t["nodes"]) in sep:
            if t["hi"] is None:
                out.append(f"{where}: intolerable pair survived {Q_MAX:g} fC per node (strikes do nothing?)")
        elif case.out in t["nodes"]:
            if not t["restored_stated"]:
                out.append(f"{where}: stored state lost at {Q_STATED:g} fC per node (not restored "
                           f"{T_LOOK * 1e9:g} ns after the strike)")
        elif not t["at_stated"]:
            out.append(f"{where}: upset at {Q_STATED:g} fC per node (critical {crit(t)} fC)")
    return out


CSV_HEAD = ["cell", "corner", "vdd_V", "temp_C", "stored", "target", "kind", "survives_stated",
            "restored_stated", "largest_survived_fC", "critical_fC", "status"]


def csv_text(results: list[dict]) -> str:
    f = io.StringIO()
    w = csv.writer(f, lineterminator="\n")
    w.writerow(CSV_HEAD)
    for r in results:
        for t in r["targets"]:
            w.writerow([r["cell"], r["corner"], f"{r['vdd']:g}", f"{r['temp']:g}", t["value"], t["label"],
                        "pair" if len(t["nodes"]) > 1 else "node",
                        "" if t["at_stated"] is None else int(t["at_stated"]),
                        "" if t["restored_stated"] is None else int(t["restored_stated"]),
                        "" if t["status"] == "no-hold" else (f"{Q_MAX:g}" if t["hi"] is None else f"{t['lo']:.4g}"),
                        crit(t).replace(" ", ""), t["status"]])
    return f.getvalue()


def weakest(r: dict, out: bool | None, pairs: bool = False) -> float | None:
    """Smallest per-node charge that upset any target (None: nothing upset below Q_MAX).
    out True: only targets with the output node, False: only those without, None: all;
    pairs False: single nodes only, True: pairs only."""
    xs = [t["hi"] for t in r["targets"] if t["status"] != "no-hold" and t["hi"] is not None
          and (len(t["nodes"]) > 1) == pairs
          and (out is None or (r["out"] in t["nodes"]) == out)]
    return min(xs) if xs else None


def _q(x: float | None) -> str:
    return f"> {Q_MAX:g}" if x is None else _fc(x)


def _ratio(a: float | None, b: float | None) -> str:
    if b is None:
        return "-"
    return f"> {Q_MAX / b:.3g}" if a is None else f"{a / b:.3g}"


def report(results: list[dict], cases: list[Case], total: float, jobs: int) -> str:
    by = {(r["cell"], r["corner"]): r for r in results}
    L = ["# Upset sweeps (tufrad/seu.py, `make seu`)", "",
         "**Schematic-level (no layout parasitics) until the latch is routed.** The cells' hand-written CDL, "
         "simulated with the kit's models (ngspice, PSP103); no extracted capacitance, so the critical charges "
         "here are lower than a laid-out cell's would be.", "",
         f"* Strike: double-exponential current (hao2019, Sec. 3 Eq. 1), tau1 = {TAU1 * 1e12:g} ps, "
         f"tau2 = {TAU2 * 1e12:g} ps (ngspice EXP, td2 = td1, charge = Ipeak (tau2 - tau1)); the unit pulse's "
         "charge is integrated in every session and must be 1 fC within 1 %.",
         "* Direction: a node holding 1 is pulled low (n-drain strike), a node holding 0 high (p-drain strike). "
         "Pairs: the same charge on both nodes at the same time, each in its upsetting direction "
         "(double-node upsets as in yan2021, Sec. III).",
         f"* Timeline: written from a DC point (latch transparent, D = stored value; C-element inputs all = "
         f"stored value), hold from {T_HOLD * 1e9:g} ns (GATE falls; C-element: C goes to the other value), latch D "
         f"flips to the other value at {T_FLIP * 1e9:g} ns, strike at {T_STRIKE * 1e9:g} ns, "
         f"**we look {T_LOOK * 1e9:g} ns after the strike**. Outputs unloaded. Largest time step {TMAX * 1e12:g} ps.",
         f"* Survived: the output (Q, Y) never crossed mid-rail after the strike and is within 10 % of VDD of "
         f"its stored level {T_LOOK * 1e9:g} ns after it. \"restored\": every listed storage node back on its "
         "pre-strike side of mid-rail by then (no: the output holds but an internal node stays flipped, e.g. the "
         "C-element floats Q until the next write).",
         f"* Critical charge: the smallest charge per node that upset, by bisection to {REL * 100:g} % "
         f"(geometric once bracketed) between the largest charge survived and it; \"> {Q_MAX:g}\": {Q_MAX:g} fC "
         f"per node survived. Pair verdict at **{Q_STATED:g} fC per node** (yan2021 injected up to 45 fC).",
         f"* One ngspice session per cell and corner (pipe mode; each bisection round loads a deck of the "
         f"copies still open, {GROUP} copies per transient run); cells and corners side by side on {jobs} processes. "
         f"Gear integration (see tufrad/seu.py SOLVER for the settings tried when a run stops). "
         f"Charges above {Q_MAX:g} fC per node are not tried: there the solver stops on nodes driven volts "
         "beyond the rails. "
         f"Whole sweep: **{total:.0f} s** wall clock.", ""]
    # gains
    L += ["## Gain over unhardened latches", "",
          "Smallest charge per node that upset the output (it crossed mid-rail or ended off its level), "
          "both stored values; internal nodes and the output node Q apart (a strike on Q itself glitches "
          "the output of any latch).", "",
          "| corner | cell | internal single node fC | internal pair fC | output Q fC | pair with Q fC | "
          "ratio internal single (tuf / reference) | ratio Q |",
          "|---|---|---|---|---|---|---|---|"]
    for corner in spice.CORNERS:
        h = by.get(("tuf_dlhr_1", corner))
        if not h:
            continue
        hi, hq = weakest(h, False), weakest(h, True)
        L.append(f"| {corner} | tuf_dlhr_1 ({h['vdd']:g} V, {h['temp']:g} C) | {_q(hi)} | "
                 f"{_q(weakest(h, False, True))} | {_q(hq)} | {_q(weakest(h, True, True))} | | |")
        for ref in ("ref_dlh_hv", "sg13g2_dlhq_1"):
            rr = by.get((ref, corner))
            if not rr:
                continue
            ri, rq = weakest(rr, False), weakest(rr, True)
            L.append(f"| {corner} | {ref} ({rr['vdd']:g} V, {rr['temp']:g} C) | {_q(ri)} | - | {_q(rq)} | - | "
                     f"{_ratio(hi, ri)} | {_ratio(hq, rq)} |")
    L.append("")
    for case in cases:
        for corner in case.corners():
            r = by.get((case.name, corner))
            if not r:
                continue
            L += [f"## {case.name}, {corner} ({r['mos']}, {r['vdd']:g} V, {r['temp']:g} C)", ""]
            if case.note:
                L += [case.note + ".", ""]
            if any(t["status"] == "no-hold" for t in r["targets"]):
                L += ["**Does not hold one of its values without any strike** (the function bench, "
                      "tests/test_latch_function.py, fails too): not swept for that value.", ""]
            L += [f"{r['copies'] // 2} targets x 2 stored values, one ngspice session: {r['rounds']} rounds, "
                  f"{r['runs']} transient runs of up to {GROUP} copies ({r['fallbacks']} re-run with another "
                  f"solver setting), {r['runtime']:.1f} s.", ""]
            L += ["| stored | target | survives " + f"{Q_STATED:g} fC | restored at {Q_STATED:g} fC | largest survived fC | critical fC |",
                  "|---|---|---|---|---|---|"]
            for t in r["targets"]:
                if t["status"] == "no-hold":
                    L.append(f"| {t['value']} | {t['label']} | does not hold without a strike | | | |")
                    continue
                lo = f">= {Q_MAX:g}" if t["hi"] is None else _fc(t["lo"])
                L.append(f"| {t['value']} | {t['label']} | {'yes' if t['at_stated'] else 'NO'} | "
                         f"{'yes' if t['restored_stated'] else 'no'} | {lo} | {crit(t)} |")
            probs = problems(r, case) if case.name == "tuf_dlhr_1" else []
            if probs:
                L += ["", "Fails the hardened latch's checks:", ""] + [f"* {p}" for p in probs]
            L.append("")
    return "\n".join(L).rstrip() + "\n"


def report_problems(csv_path: Path, md_path: Path, cases: list[Case]) -> list[str]:
    """The committed report must cover the current schematics: a row per cell, corner, stored
    value and target (every node, every *.SENSITIVE pair), and carry the schematic-level label."""
    out = []
    try:
        rows = list(csv.DictReader(io.StringIO(Path(csv_path).read_text())))
        md = Path(md_path).read_text()
    except OSError as e:
        return [f"{e.filename}: cannot read ({e.strerror})"]
    if "Schematic-level (no layout parasitics) until the latch is routed" not in md:
        out.append(f"{md_path}: the schematic-level label is missing")
    have = {(r.get("cell"), r.get("corner"), r.get("stored"), r.get("target")) for r in rows}
    for case in cases:
        labels = list(case.nodes) + ["<" + ", ".join(p) + ">" for p in case.pairs]
        for corner in case.corners():
            for v in ("0", "1"):
                for lab in labels:
                    if (case.name, corner, v, lab) not in have:
                        out.append(f"{csv_path}: no row for {case.name} {corner} stored {v} {lab}")
    return out


# ------------------------------------------------------------------ command line

def log(msg: str):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _job(args):
    case, corner, work = args
    try:
        return sweep(case, corner, Path(work) / case.name, progress=log), ""
    except (SeuError, SpiceError, SimError, CdlError) as e:
        return None, str(e)


def _atomic(paths_texts: list[tuple[Path, str]]):
    tmps = []
    for p, text in paths_texts:
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_name(p.name + ".tmp")
        tmp.write_text(text)
        tmps.append((tmp, p))
    for tmp, p in tmps:
        tmp.replace(p)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tufrad.seu", description="upset sweeps of the storage cells (schematic level)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--work", default=str(ROOT / "build" / "seu"))
    ap.add_argument("--cdl-dir", default=str(ROOT / "cells"), help="where tuf_dlhr_1.cdl and tuf_c3_1.cdl are read")
    ap.add_argument("--report", default=str(ROOT / "reports" / "upset.md"))
    ap.add_argument("--csv", default=str(ROOT / "reports" / "upset.csv"))
    a = ap.parse_args(argv[1:])
    from concurrent.futures import ProcessPoolExecutor, as_completed
    t0 = time.time()
    try:
        cases = default_cases(Path(a.cdl_dir))
        for case in cases:
            case.load()          # bad input stops here, before any simulation
    except (SeuError, SimError, CdlError) as e:
        print(f"tufrad.seu: error: {e}", file=sys.stderr)
        return 1
    tasks = [(case, corner, a.work) for case in cases for corner in case.corners()]
    tasks.sort(key=lambda t: -(len(t[0].nodes) + len(t[0].pairs)))   # the longest first
    results, errors = [], []
    with ProcessPoolExecutor(max_workers=max(1, min(a.jobs, len(tasks)))) as ex:
        futs = {ex.submit(_job, t): t for t in tasks}
        for k, f in enumerate(as_completed(futs), 1):
            case, corner, _ = futs[f]
            res, err = f.result()
            log(f"{k}/{len(tasks)} {case.name} {corner}: " + (f"ERROR {err}" if err else f"{res['runtime']:.1f} s"))
            if err:
                errors.append(err)
            else:
                results.append(res)
    if errors:
        print(f"tufrad.seu: error: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""),
              file=sys.stderr)
        return 1
    order = {(c.name, k): i for i, (c, k) in enumerate((c, k) for c in cases for k in c.corners())}
    results.sort(key=lambda r: order[(r["cell"], r["corner"])])
    total = time.time() - t0
    _atomic([(Path(a.report), report(results, cases, total, a.jobs)), (Path(a.csv), csv_text(results))])
    log(f"wrote {a.report} and {a.csv} in {total:.0f} s")
    for case in cases:
        if case.name == "tuf_dlhr_1":
            for r in results:
                if r["cell"] == case.name:
                    for p in problems(r, case):
                        log(f"check: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
