"""The flip-flop in the project brief's harness: CLK -> Q of tuf_dfhr_1 on its extracted netlist,
each input driven by an extracted tuf_inv_1 (itself driven by a 0.2 ns ramp through another
tuf_inv_1), Q loaded by four extracted tuf_inv_1 inputs.  The brief measured the public 3.3 V
library's dfrbp_1 in this harness (585 / 616 ps typ, rise / fall) and the flip-flop before issue 15
(885 / 350 ps); reports/characterization.md shows them beside this run.

Its own bench (not the characterizer's decks, windows or thresholds): one deck per corner, D set a
full clock period before each rising CLK edge, delays between the 50 % points of the CLK pin and
of Q, Q's 20-80 % transition, and the CLK pin's own 20-80 % transition.

    python -m tufrad.ffbench [--gds build/gds] [--work build/ffbench] [--corner typ]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import extract, spice
from .spice import Deck, fmt, pwl

ROOT = Path(__file__).resolve().parent.parent
FF, INV = "tuf_dfhr_1", "tuf_inv_1"
PERIOD = 8e-9        # s: each phase far longer than any delay here
RAMP = 0.2e-9        # s: the ideal source's edge into the first inverter
# (the brief's numbers, measured outside this repository in the same harness; typ only)
BRIEF_PS = {"public dfrbp_1": (585.0, 616.0), "tuf_dfhr_1 before issue 15": (885.0, 350.0)}


def deck(ff: extract.Extracted, inv: extract.Extracted, c: spice.Corner) -> Deck:
    V, T = c.vdd, PERIOD
    d = Deck(c, f"{FF} CLK -> Q, inv_1 drivers, 4 x inv_1 load, {c.name}")
    d.includes += [ff.path, inv.path]
    d.add(f"VDD vdd 0 {fmt(V)}")
    # CLK rises at 1.5T, 3.5T, 5.5T; D (through two inverters, so not inverted) is 0 for the
    # first edge, 1 for the second (Q rises), 0 for the third (Q falls)
    d.add(f"VC sclk 0 {pwl([(0, 0), (1.5 * T, 0), (1.5 * T + RAMP, V), (2.5 * T, V), (2.5 * T + RAMP, 0), (3.5 * T, 0), (3.5 * T + RAMP, V), (4.5 * T, V), (4.5 * T + RAMP, 0), (5.5 * T, 0), (5.5 * T + RAMP, V), (6 * T, V)])}")
    d.add(f"VD sd 0 {pwl([(0, 0), (2.0 * T, 0), (2.0 * T + RAMP, V), (4.0 * T, V), (4.0 * T + RAMP, 0)])}")
    inv_ports, ff_ports = inv.ports, ff.ports
    nets = lambda **kw: {**kw, "VDD": "vdd", "VSS": "0"}
    d.add(spice.instance("c1", INV, inv_ports, nets(A="sclk", Y="clkb")))
    d.add(spice.instance("c2", INV, inv_ports, nets(A="clkb", Y="clk")))
    d.add(spice.instance("d1", INV, inv_ports, nets(A="sd", Y="db")))
    d.add(spice.instance("d2", INV, inv_ports, nets(A="db", Y="d")))
    d.add(spice.instance("ff", FF, ff_ports, nets(D="d", CLK="clk", Q="q")))
    for k in range(4):
        d.add(spice.instance(f"l{k}", INV, inv_ports, nets(A="q", Y=f"y{k}")))
    h, lo, hi = V / 2, 0.2 * V, 0.8 * V
    d.meas += [("cq_rise", f"trig v(clk) val={fmt(h)} rise=2 targ v(q) val={fmt(h)} rise=1 td={fmt(3 * T)}"),
               ("cq_fall", f"trig v(clk) val={fmt(h)} rise=3 targ v(q) val={fmt(h)} fall=1 td={fmt(5 * T)}"),
               ("q_rise_tr", f"trig v(q) val={fmt(lo)} rise=1 td={fmt(3 * T)} targ v(q) val={fmt(hi)} rise=1 td={fmt(3 * T)}"),
               ("q_fall_tr", f"trig v(q) val={fmt(hi)} fall=1 td={fmt(5 * T)} targ v(q) val={fmt(lo)} fall=1 td={fmt(5 * T)}"),
               ("clk_tr", f"trig v(clk) val={fmt(lo)} rise=2 targ v(clk) val={fmt(hi)} rise=2")]
    d.tstop, d.tmax = 6 * T, 5e-12
    return d


def measure(gds: Path, work: Path, corner: str) -> dict[str, float]:
    """{cq_rise, cq_fall, q_rise_tr, q_fall_tr, clk_tr} in ps at one corner."""
    work = Path(work)
    x = {n: extract.extract(n, Path(gds), work / "extract" / n) for n in (FF, INV)}
    r = spice.run(deck(x[FF], x[INV], spice.CORNERS[corner]), work, f"ffbench_{corner}")
    return {k: v * 1e12 for k, v in r.items()}


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tufrad.ffbench")
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--work", default=str(ROOT / "build" / "ffbench"))
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv[1:])
    try:
        for c in a.corner or list(spice.CORNERS):
            if c not in spice.CORNERS:
                raise spice.SpiceError(f"corner {c}: unknown (known: {', '.join(spice.CORNERS)})")
            r = measure(Path(a.gds), Path(a.work), c)
            print(f"{c}: CLK -> Q {r['cq_rise']:.0f} / {r['cq_fall']:.0f} ps, Q transition "
                  f"{r['q_rise_tr']:.0f} / {r['q_fall_tr']:.0f} ps, CLK transition {r['clk_tr']:.0f} ps")
    except (spice.SpiceError, extract.ExtractError) as e:
        print(f"tufrad.ffbench: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
