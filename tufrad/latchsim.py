"""Schematic-level benches of the storage cells (tuf_dlhr_1, tuf_c3_1, reference latches).

The hand-written CDL (M cards, the kit's hv models) is read and checked by tufrad.cdl,
then written out as flat ngspice X cards (the kit's devices are subcircuits), one copy
per use, with every net renamed per copy so a top-level source can reach any node.
The kit's own cells (reference latch) come from the kit's CDL the same way, at the
kit's own low-voltage corners.

`function_problems` runs one transient per cell and corner through tufrad.spice: a
vector sequence with transparent, hold and input-change-during-hold steps for both
stored values; it returns the list of failed checks (empty = the cell works).

Damaged copies for the tests are made here from the real CDL text (`damaged`).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .cdl import CdlError, parse as parse_cdl
from .spice import Corner, Deck, fmt, pwl

ROOT = Path(__file__).resolve().parent.parent
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

STEP = 5e-9       # s per vector step of the function bench
EDGE = 0.1e-9     # s input edges


class SimError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[tuple[str, list[str], str, str]]   # name, nets (d g s b), model, params text
    source: str                                        # file it came from (for messages)
    sensitive: list[tuple[str, str]] = field(default_factory=list)
    separate: list[tuple[str, str]] = field(default_factory=list)

    def nets(self) -> set[str]:
        return {n for _, nets, _, _ in self.devices for n in nets} | set(self.ports)


def _body(text: str, name: str | None, where: str) -> tuple[str, list[str], list]:
    """(name, ports, devices) of one .SUBCKT (the first, or the one named) in CDL text."""
    key = re.escape(name) if name else r"\S+"
    pat = r"^\.SUBCKT\s+" + key + r"\s.*?^\.ENDS"
    m = re.search(pat, text, re.S | re.M | re.I)
    if not m:
        raise SimError(f"{where}: no .SUBCKT {name or ''}".rstrip())
    lines = []
    for ln in m.group(0).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    head = lines[0].split()
    devs = []
    for ln in lines[1:]:
        t = ln.strip()
        if not t or t.startswith("*") or t.upper().startswith(".ENDS"):
            continue
        toks = t.split()
        pos = [x for x in toks[1:] if "=" not in x]
        params = " ".join(x for x in toks[1:] if "=" in x)
        if toks[0][0] not in "MmXx" or len(pos) != 5:
            raise SimError(f"{where}: {toks[0]}: only 4-terminal MOS cards are simulated here")
        devs.append((toks[0].lstrip("Xx") if toks[0][:2].upper() == "XM" else toks[0], pos[:4], pos[4], params))
    return head[1], head[2:], devs


def read_cdl(path: Path | str) -> Subckt:
    """One of our CDL files: checked by tufrad.cdl (file:line errors), then read for simulation."""
    path = Path(path)
    cell = parse_cdl(path)   # raises CdlError naming file and line
    name, ports, devs = _body(path.read_text(), cell.name, str(path))
    return Subckt(name, ports, devs, str(path), list(cell.sensitive), list(cell.separate))


def read_kit(name: str) -> Subckt:
    from .rules import kit_root
    path = kit_root() / KIT_CDL
    try:
        text = path.read_text()
    except OSError as e:
        raise SimError(f"{path}: cannot read ({e.strerror})") from None
    n, ports, devs = _body(text, name, str(path))
    return Subckt(n, ports, devs, str(path))


def flat(sub: Subckt, tag: str, conn: dict[str, str]) -> list[str]:
    """X cards of one copy: ports mapped by `conn`, every other net suffixed with `_tag`."""
    missing = [p for p in sub.ports if p not in conn]
    if missing:
        raise SimError(f"{sub.source}: copy {tag}: no net for port {missing[0]}")
    ren = lambda n: conn.get(n, f"{n}_{tag}")
    return [f"X{d}_{tag} " + " ".join(ren(n) for n in nets) + f" {model} {params}"
            for d, nets, model, params in sub.devices]


def node(net: str, tag: str, sub: Subckt, conn: dict[str, str]) -> str:
    return conn[net] if net in sub.ports else f"{net}_{tag}"


# ------------------------------------------------------------------ damaged copies

def damaged(src: Path, out: Path, kind: str) -> Path:
    """A damaged copy of a real CDL, written to `out` (the tests' planted faults).

    swap_d_gate:  every device net D <-> GATE (pins swapped inside the cell)
    swap_d_clk:   the same for a flip-flop's D and CLK
    c3_no_c:      tuf_c3_1's nmos of input C (MN0) gated by VDD: the C stage ignores C
                  when pulling x low, so mixed inputs no longer hold
    dice_cut:     tuf_dlhr_1's MND1 (N1b's pull-down) gate cut from N2 and tied to N1:
                  N1b becomes a plain inverter of N1, one DICE feedback path is gone
                  (in tuf_dfhr_1 the same cut in the master's DICE)
    dice_cut_slave: tuf_dfhr_1's MNE1 (N4b's pull-down) gate cut from N5 and tied to N4:
                  the same cut in the slave's DICE
    """
    text = Path(src).read_text()
    lines = text.splitlines()

    def edit(dev: str, fn):
        hit = 0
        for i, ln in enumerate(lines):
            toks = ln.split()
            if toks and toks[0] == dev:
                lines[i] = " ".join(fn(toks))
                hit += 1
        if hit != 1:
            raise SimError(f"{src}: damage {kind}: device {dev} not found once")

    if kind in ("swap_d_gate", "swap_d_clk"):
        clk = "GATE" if kind == "swap_d_gate" else "CLK"
        sw = {"D": clk, clk: "D"}
        for i, ln in enumerate(lines):
            toks = ln.split()
            if toks and toks[0][:1] in "MX":
                lines[i] = " ".join([toks[0]] + [sw.get(t, t) for t in toks[1:]])
    elif kind == "c3_no_c":
        edit("MN0", lambda t: t[:2] + ["VDD"] + t[3:])
    elif kind == "dice_cut":
        def f(t):
            assert t[2] == "N2", t
            return t[:2] + ["N1"] + t[3:]
        edit("MND1", f)
    elif kind == "dice_cut_slave":
        def f(t):
            assert t[2] == "N5", t
            return t[:2] + ["N4"] + t[3:]
        edit("MNE1", f)
    else:
        raise SimError(f"unknown damage {kind}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------ function bench

# (inputs at the step, expected output at its end, "hold" if the output must not move)
LATCH_STEPS = [  # D, GATE -> Q
    ({"D": 0, "GATE": 1}, 0, "transparent"),
    ({"D": 1, "GATE": 1}, 1, "transparent"),
    ({"D": 1, "GATE": 0}, 1, "hold"),
    ({"D": 0, "GATE": 0}, 1, "hold, D changes"),
    ({"D": 1, "GATE": 0}, 1, "hold, D changes"),
    ({"D": 0, "GATE": 0}, 1, "hold, D changes"),
    ({"D": 0, "GATE": 1}, 0, "transparent"),
    ({"D": 0, "GATE": 0}, 0, "hold"),
    ({"D": 1, "GATE": 0}, 0, "hold, D changes"),
    ({"D": 0, "GATE": 0}, 0, "hold, D changes"),
    ({"D": 1, "GATE": 0}, 0, "hold, D changes"),
    ({"D": 1, "GATE": 1}, 1, "transparent"),
]
_C3 = [("000", 0), ("100", 0), ("110", 0), ("111", 1), ("011", 1), ("001", 1), ("000", 0),
       ("010", 0), ("011", 0), ("111", 1), ("101", 1), ("100", 1), ("000", 0)]
C3_STEPS = [({"A": int(v[0]), "B": int(v[1]), "C": int(v[2])}, y,
             "agree" if v in ("000", "111") else "differ: hold") for v, y in _C3]

# D changes only while CLK stays put (no step moves both): each capture meets setup/hold
FF_STEPS = [  # D, CLK -> Q (rising-edge capture)
    ({"D": 0, "CLK": 0}, None, "start (Q unknown)"),
    ({"D": 0, "CLK": 1}, 0, "capture 0"),
    ({"D": 1, "CLK": 1}, 0, "hold, D changes while CLK is high"),
    ({"D": 1, "CLK": 0}, 0, "hold, CLK falls (master loads 1)"),
    ({"D": 0, "CLK": 0}, 0, "hold, D changes while CLK is low"),
    ({"D": 1, "CLK": 0}, 0, "hold, D changes while CLK is low"),
    ({"D": 1, "CLK": 1}, 1, "capture 1"),
    ({"D": 0, "CLK": 1}, 1, "hold, D changes while CLK is high"),
    ({"D": 0, "CLK": 0}, 1, "hold, CLK falls (master loads 0)"),
    ({"D": 1, "CLK": 0}, 1, "hold, D changes while CLK is low"),
    ({"D": 0, "CLK": 0}, 1, "hold, D changes while CLK is low"),
    ({"D": 0, "CLK": 1}, 0, "capture 0"),
    ({"D": 1, "CLK": 1}, 0, "hold, D changes while CLK is high"),
]

BENCHES = {  # cell -> (steps, output)
    "tuf_dlhr_1": (LATCH_STEPS, "Q"),
    "tuf_dfhr_1": (FF_STEPS, "Q"),
    "tuf_c3_1": (C3_STEPS, "Y"),
    "ref_dlh_hv": (LATCH_STEPS, "Q"),       # the upset sweeps' references (tufrad/seu.py)
    "sg13g2_dlhq_1": (LATCH_STEPS, "Q"),
}


def function_deck(sub: Subckt, steps, out: str, c: Corner) -> Deck:
    V = c.vdd
    vdd, vss = "vdd", "0"
    d = Deck(c, f"function {sub.name} {c.name}")
    d.add(f"VDD {vdd} 0 {fmt(V)}")
    ins = list(steps[0][0])
    for p in ins:
        pts, prev = [(0.0, V * steps[0][0][p])], steps[0][0][p]
        for k, (vec, _, _) in enumerate(steps[1:], 1):
            if vec[p] != prev:
                t = k * STEP
                pts += [(t, V * prev), (t + EDGE, V * vec[p])]
                prev = vec[p]
        d.add(f"V{p} in_{p} 0 {pwl(pts)}")
    conn = {p: f"in_{p}" for p in ins}
    conn.update({out: "out", "VDD": vdd, "VSS": vss})
    d.lines += flat(sub, "f", conn)
    d.add("Cload out 0 5f")
    for k, (_, _, _) in enumerate(steps):
        t0, t1 = k * STEP, (k + 1) * STEP
        d.meas.append((f"end{k}", f"find v(out) at={fmt(t1 - 0.05e-9)}"))
        d.meas.append((f"mn{k}", f"min v(out) from={fmt(t0 + 0.02e-9)} to={fmt(t1)}"))
        d.meas.append((f"mx{k}", f"max v(out) from={fmt(t0 + 0.02e-9)} to={fmt(t1)}"))
    d.tstop = len(steps) * STEP
    d.tmax = 10e-12
    return d


def function_problems(sub: Subckt, corner: str, work: Path, kit: bool = False) -> list[str]:
    """Every failed check of the cell's vector sequence at one corner (empty: it works).
    Levels: 1 above 90 % VDD, 0 below 10 % at the end of each step; in a hold step the
    output must not cross mid-rail at any time of the step."""
    base = sub.name.split("__")[0]
    if base not in BENCHES:
        raise SimError(f"{sub.source}: no function bench for {sub.name}")
    steps, out = BENCHES[base]
    c = (spice.KIT_CORNERS if kit else spice.CORNERS)[corner]
    r = spice.run(function_deck(sub, steps, out, c), Path(work), f"func_{sub.name}_{corner}")
    V, probs = c.vdd, []
    for k, (vec, want, what) in enumerate(steps):
        vs = " ".join(f"{p}={v}" for p, v in vec.items())
        if want is None:
            continue
        got = spice.level(r[f"end{k}"], V)
        if got != str(want):
            probs.append(f"step {k + 1} ({what}, {vs}): {out}={got} ({r[f'end{k}']:.3f} V), want {want}")
        elif what.startswith("hold") or what.startswith("differ"):
            bad = r[f"mn{k}"] < V / 2 if want else r[f"mx{k}"] > V / 2
            if bad:
                probs.append(f"step {k + 1} ({what}, {vs}): {out} crossed mid-rail during the hold "
                             f"(min {r[f'mn{k}']:.3f} V, max {r[f'mx{k}']:.3f} V)")
    return probs


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="tufrad.latchsim", description="function bench of a storage cell's schematic")
    ap.add_argument("cdl", nargs="+")
    ap.add_argument("--work", default=str(ROOT / "build" / "latchsim"))
    a = ap.parse_args(argv[1:])
    rc = 0
    for p in a.cdl:
        try:
            sub = read_cdl(p)
            for corner in spice.CORNERS:
                probs = function_problems(sub, corner, Path(a.work))
                print(f"{sub.name} {corner}: " + ("ok" if not probs else "; ".join(probs)))
                rc |= bool(probs)
        except (CdlError, SimError, spice.SpiceError) as e:
            print(f"tufrad.latchsim: error: {e}", file=sys.stderr)
            return 2
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
