"""reports/characterization.md from the results of tufrad.char (every number in it
comes from that run)."""
from __future__ import annotations

import re

from . import spice
from .char import (DECAP_MIN_FRACTION, I_DC_MAX, I_FWD_MIN, KIT_LIB, LOADS_X1, MID, PREP_LEAD, SLEWS,
                   TIE_LOAD, TMAX, V_FWD)
from .liberty import parse, table_values
from .rules import kit_root

PUBLIC_FO4_PS = 142.0   # the public 3.3 V library's inverter FO4 (project brief)


def _f(x: float, nd: int = 3) -> str:
    return f"{x + 0.0:.{nd}g}".replace("-0", "0") if x == 0 else f"{x:.{nd}g}"


def _z(x: float) -> float:
    """-0.0 -> 0.0 for printing"""
    return x + 0.0 if x != 0 else 0.0


def _kit_lib(corner: str):
    path = kit_root() / KIT_LIB.format(spice.KIT_CORNERS[corner].lib)
    text = path.read_text()
    cells = {}
    for name in ("sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_decap_4"):
        m = re.search(rf"^  cell \({name}\) \{{.*?^  \}}", text, re.S | re.M)
        lib = parse("library (x) {\n" + m.group(0) + "\n}\n", str(path))
        cells[name] = lib.groups[0]
    return cells


def _kit_leak_by_input(cell) -> dict[str, float]:
    out = {}
    for g in cell.sub("leakage_power"):
        w = g.attrs.get("when", "")
        lits = [t for t in w.split("&") if t.strip("!") in ("A", "B")]
        out["&".join(lits)] = float(g.attrs["value"])
    return out


def storage_section(names, ours) -> list[str]:
    """Latch, flip-flop, C-element: arcs, timing checks, minimum pulse width, time."""
    from .char import (BRACKET, CONSTRAINT_SLEWS, GLITCH, MPW_SLEW, PUSHOUT, RESOLUTION, SEQ_TMAX)
    C = spice.CORNERS
    k = CONSTRAINT_SLEWS.index(0.2) if 0.2 in CONSTRAINT_SLEWS else 0
    L = ["## Storage cells", "",
         f"Latch `tuf_dlhr_1`, flip-flop `tuf_dfhr_1`, C-element `tuf_c3_1` on their extracted netlists; largest time "
         f"step {SEQ_TMAX * 1e12:g} ps. Delays at the middle of the table (input 0.2 ns, load 0.02 pF); setup and hold "
         f"at data and clock slew {CONSTRAINT_SLEWS[k]:g} ns (bisection to {RESOLUTION * 1e3:g} ps in "
         f"{BRACKET[0]:g}..{BRACKET[1]:g} ns: a capture counts when clock->Q, for the latch's setup D->Q, is at most "
         f"{PUSHOUT * 100:g} % over its reference and Q keeps the value; the latch's hold: Q moves at most "
         f"{GLITCH * 100:g} % of VDD); minimum pulse width at clock slew {MPW_SLEW:g} ns, the narrowest pulse "
         "that still writes a new value.", "",
         "| cell | corner | arc | delay rise / fall ps | transition rise / fall ps |", "|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            for a in r["arcs"]:
                L.append(f"| {n} | {c} | {a['pin']} -> {a['out']} ({a['type']}) | "
                         f"{a['cell_rise'][MID][MID] * 1e3:.0f} / {a['cell_fall'][MID][MID] * 1e3:.0f} | "
                         f"{a['rise_transition'][MID][MID] * 1e3:.0f} / {a['fall_transition'][MID][MID] * 1e3:.0f} |")
    L += ["", "| cell | corner | setup D rise / fall ps | hold D rise / fall ps | min pulse width ps | "
              "clock pin cap fF | run time s |", "|---|---|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            if "constraints" not in r:
                L.append(f"| {n} | {c} | | | | | {r['seconds']:.0f} |")
                continue
            con = {x["check"]: x for x in r["constraints"]}
            f = lambda x: f"{con[x]['rise'][k][k] * 1e3:.0f} / {con[x]['fall'][k][k] * 1e3:.0f}"
            clk = con["setup"]["related"]
            cap = r["pins"][clk]
            L.append(f"| {n} | {c} | {f('setup')} | {f('hold')} | "
                     + ", ".join(f"{w} {v * 1e3:.0f}" for w, v in r["mpw"].items())
                     + f" | {(cap['rise'] + cap['fall']) / 2 * 1e3:.2f} | {r['seconds']:.0f} |")
    L.append("")
    return L


# The latch before issue 14 (38 transistors, one row of 40 sites; its D, GATE pins fed transmission
# gates and Q was the C-element's own node), as reports/characterization.md gave it at commit
# a47dcd8 (same harness, extracted, typ 3.3 V 25 C / slow 3.0 V 125 C).  Kept so the rebuilt
# latch is shown beside it; a figure, not an input of any view.
PREVIOUS_LATCH = {
    "typ": {"area um^2": 96.77, "D pin cap fF": 6.76, "GATE pin cap fF": 35.40, "D -> Q rise / fall ps": (109, 103),
            "GATE -> Q rise / fall ps": (322, 175), "setup D rise / fall ps": (229, 195),
            "hold D rise / fall ps": (105, 252), "min pulse width high ps": 333,
            "leakage pW": {"!D&!GATE&!Q": 6.804, "!D&!GATE&Q": 8.334, "!D&GATE&!Q": 4.9, "D&!GATE&!Q": 5.618,
                           "D&!GATE&Q": 4.348, "D&GATE&Q": 4.528}},
    "slow": {"area um^2": 96.77, "D pin cap fF": 6.84, "GATE pin cap fF": 34.77, "D -> Q rise / fall ps": (164, 149),
             "GATE -> Q rise / fall ps": (456, 237), "setup D rise / fall ps": (246, 242),
             "hold D rise / fall ps": (143, 297), "min pulse width high ps": 447,
             "leakage pW": {"!D&!GATE&!Q": 554, "!D&!GATE&Q": 649.1, "!D&GATE&!Q": 450, "D&!GATE&!Q": 730.4,
                            "D&!GATE&Q": 316.1, "D&GATE&Q": 422.4}},
}


# tuf_dfhr_1 before issue 15 (the paper's flip-flop: TG6 wired the master's N1 to Q, one clock
# inverter, unbuffered D): reports/characterization.md and the Liberty files at commit 682c4ab.
PREVIOUS_FF = {
    "typ": {"area um^2": 193.54, "D pin cap fF": 66.77, "CLK pin cap fF": 60.86, "CLK -> Q rise / fall ps": (643, 218),
            "Q transition rise / fall ps": (899, 226), "Q max_capacitance pF": 0.07169,
            "setup D rise / fall ps": (232, 213), "hold D rise / fall ps": (275, 80),
            "min pulse width high ps": 1159, "min pulse width low ps": 270,
            "leakage pW": {"!D&!CLK&!Q": 12.65, "!D&!CLK&Q": 14.81, "!D&CLK&!Q": 13.62, "!D&CLK&Q": 15.41,
                           "D&!CLK&!Q": 12.01, "D&!CLK&Q": 9.856, "D&CLK&!Q": 13.36, "D&CLK&Q": 10.83}},
    "slow": {"area um^2": 193.54, "D pin cap fF": 65.95, "CLK pin cap fF": 59.49, "CLK -> Q rise / fall ps": (948, 311),
             "Q transition rise / fall ps": (1388, 364), "Q max_capacitance pF": 0.02701,
             "setup D rise / fall ps": (316, 324), "hold D rise / fall ps": (346, 105),
             "min pulse width high ps": 1750, "min pulse width low ps": 344,
             "leakage pW": {"!D&!CLK&!Q": 912.7, "!D&!CLK&Q": 1008, "!D&CLK&!Q": 983.7, "!D&CLK&Q": 1051,
                            "D&!CLK&!Q": 1061, "D&!CLK&Q": 647.1, "D&CLK&!Q": 1160, "D&CLK&Q": 718.1}},
}


def _now_common(r: dict, area: float, pins: tuple[str, ...]) -> dict[str, str]:
    """The figures a storage cell's before/after table shares: area, pin capacitance (mean of
    rise and fall), setup and hold at 0.2 ns slews, minimum pulse widths."""
    from .char import CONSTRAINT_SLEWS
    k = CONSTRAINT_SLEWS.index(0.2) if 0.2 in CONSTRAINT_SLEWS else 0
    pair = lambda a, b: f"{a:.0f} / {b:.0f}"
    now = {"area um^2": f"{area:.2f}"}
    for pin in pins:
        now[f"{pin} pin cap fF"] = f"{(r['pins'][pin]['rise'] + r['pins'][pin]['fall']) / 2 * 1e3:.2f}"
    con = {x["check"]: x for x in r.get("constraints", [])}
    for chk in ("setup", "hold"):
        if chk in con:
            now[f"{chk} D rise / fall ps"] = pair(con[chk]["rise"][k][k] * 1e3, con[chk]["fall"][k][k] * 1e3)
    for kind in ("high", "low"):
        if kind in r.get("mpw", {}):
            now[f"min pulse width {kind} ps"] = f"{r['mpw'][kind] * 1e3:.0f}"
    return now


def _before_now_rows(c: str, before: dict, now: dict[str, str], r: dict) -> list[str]:
    """One corner's rows of a before/after table: every figure of `before` (a tuple is rise /
    fall; fF and area to 2 decimals), then leakage per state."""
    L = []
    for fig, b in before.items():
        if fig == "leakage pW":
            continue
        if isinstance(b, tuple):
            b = f"{b[0]:.0f} / {b[1]:.0f}"
        else:
            b = f"{b:.2f}" if fig.endswith("fF") or fig.startswith("area") else f"{b}"
        L.append(f"| {fig} | {c} | {b} | {now.get(fig, '-')} |")
    lk = {x["when"]: x["power_pw"] for x in r.get("leakage", [])}
    for st in sorted(set(before["leakage pW"]) | set(lk)):
        b, v = before["leakage pW"].get(st), lk.get(st)
        L.append(f"| leakage pW, {st} | {c} | {'-' if b is None else f'{b:.4g}'} | {'-' if v is None else f'{v:.4g}'} |")
    return L


def ff_before_after(ours, areas, libs: dict[str, str] | None = None, bench: dict | None = None) -> list[str]:
    """tuf_dfhr_1 beside the flip-flop before issue 15 (PREVIOUS_FF), and CLK -> Q in the brief's
    harness (tufrad/ffbench.py) beside the brief's figures."""
    from .ffbench import BRIEF_PS
    from .liberty import split_cells
    n = "tuf_dfhr_1"
    if (n, "typ") not in ours:
        return []
    L = ["## tuf_dfhr_1 beside the flip-flop before issue 15", "",
         "The rebuilt flip-flop (two hardened latches, buffered D, a clock buffer per latch, Q from an x3 driver; "
         "docs/hardening.md) beside the one it replaced (figures of reports/characterization.md and the Liberty at "
         "commit 682c4ab, same harness). Delays and transitions at input 0.2 ns, load 0.02 pF; setup and hold at "
         "0.2 ns slews; pin capacitance: the largest over the states measured; Q max_capacitance as in the Liberty "
         "(every input slew; tuf_inv_1's Y: the largest table load).", "",
         "| figure | corner | before | now |", "|---|---|---|---|"]
    pair = lambda a, b: f"{a:.0f} / {b:.0f}"
    for c in spice.CORNERS:
        r = ours[(n, c)]
        arc = next(a for a in r["arcs"] if a["pin"] == "CLK")
        now = _now_common(r, areas.get(n, 0), ("D", "CLK"))
        now["CLK -> Q rise / fall ps"] = pair(arc["cell_rise"][MID][MID] * 1e3, arc["cell_fall"][MID][MID] * 1e3)
        now["Q transition rise / fall ps"] = pair(arc["rise_transition"][MID][MID] * 1e3,
                                                  arc["fall_transition"][MID][MID] * 1e3)
        if libs and c in libs:
            m = re.search(r"max_capacitance : ([0-9.eE+-]+);", split_cells(libs[c])[1].get(n, ""))
            if m:
                now["Q max_capacitance pF"] = m.group(1)
        L += _before_now_rows(c, PREVIOUS_FF[c], now, r)
    L += ["", "CLK -> Q in the project brief's harness (`tufrad/ffbench.py`: extracted netlists, each input driven "
          "by a tuf_inv_1, Q loaded by four tuf_inv_1 inputs, 50 % to 50 %); the brief measured the other two in "
          "the same harness, typ only:", "",
          "| flip-flop | corner | CLK -> Q rise / fall ps | Q transition rise / fall ps | CLK pin transition ps |",
          "|---|---|---|---|---|"]
    for who, (a, b) in BRIEF_PS.items():
        L.append(f"| {who} (project brief) | typ | {a:.0f} / {b:.0f} | | |")
    for c, m in (bench or {}).items():
        L.append(f"| tuf_dfhr_1 (this run) | {c} | {m['cq_rise']:.0f} / {m['cq_fall']:.0f} | "
                 f"{m['q_rise_tr']:.0f} / {m['q_fall_tr']:.0f} | {m['clk_tr']:.0f} |")
    L.append("")
    return L


def latch_before_after(ours, areas) -> list[str]:
    """tuf_dlhr_1 beside the latch before issue 14 (PREVIOUS_LATCH)."""
    n = "tuf_dlhr_1"
    if (n, "typ") not in ours:
        return []
    L = ["## tuf_dlhr_1 beside the latch before issue 14", "",
         "The rebuilt latch (buffered D, GATE and Q, every node driven in hold; docs/hardening.md) beside the one it "
         "replaced (figures of reports/characterization.md at commit a47dcd8, same harness). Delays at input 0.2 ns, "
         "load 0.02 pF; setup and hold at 0.2 ns slews; pin capacitance: the largest over the states measured.", "",
         "| figure | corner | before | now |", "|---|---|---|---|"]
    for c in spice.CORNERS:
        r = ours[(n, c)]
        arcs = {a["pin"]: a for a in r["arcs"]}
        now = _now_common(r, areas.get(n, 0), ("D", "GATE"))
        for pin in ("D", "GATE"):
            a = arcs.get(pin)
            if a:
                now[f"{pin} -> Q rise / fall ps"] = (f"{a['cell_rise'][MID][MID] * 1e3:.0f} / "
                                                     f"{a['cell_fall'][MID][MID] * 1e3:.0f}")
        L += _before_now_rows(c, PREVIOUS_LATCH[c], now, r)
    L.append("")
    return L


def checks_section() -> list[str]:
    """How each Liberty entry type is measured here and how tufrad/libcheck.py checks it, with
    the spec's tolerances (the same text whatever the run: tests/test_libcheck.py compares it)."""
    from .spec import load
    t = load().section("libcheck")
    pct = lambda k: f"{t[k] * 100:g} %"
    rows = [
        ("cell_rise, cell_fall", "50 % input to 50 % output, one copy per (slew, load), the other inputs at the first "
         "state that makes the output follow (storage cells: after a walk into the state, preparing edges "
         f"{PREP_LEAD:g} ns before the window)",
         "its own copies at (first slew, first load), (first, last), (middle, middle), (last, last), in every "
         "state of the other inputs that makes the output follow (the Liberty value must lie in their band)",
         f"{pct('delay_rel')} + {t['delay_abs'] * 1e3:g} ps"),
        ("rise_transition, fall_transition", "20-80 % of the output edge of the same copies",
         "the same copies, thresholds read from the Liberty header", f"{pct('transition_rel')} + "
         f"{t['transition_abs'] * 1e3:g} ps"),
        ("timing_sense", "from the cell's function", "the direction the output moved for each input edge", "exact"),
        ("rise_power, fall_power (arcs)", "supply energy over the edge's window, less C V^2 of a rising output, "
         "less the DC leakage of the state the window ends in, plus the load's charge still due",
         "supply energy over a 30 ns window (doubled until output and energy settle), less C V^2 of a rising "
         "output and the pin's own input power where the tools add it", f"{pct('power_rel')} + "
         f"{t['power_abs'] * 1e3:g} fJ"),
        ("internal_power of an input (output held), per `when`", "supply energy of the pin's edge with the "
         "output held, at every slew", "the same at the first, middle and last slew in every held state the "
         "`when` covers (band)", f"{pct('power_rel')} + {t['power_abs'] * 1e3:g} fJ"),
        ("capacitance, rise_capacitance, fall_capacitance", "the largest charge per edge / VDD at the middle "
         "slew and load over every state of the other inputs (and stored value)", "the same, its own copies; "
         "the ranges must hold every state", pct("pin_cap_rel")),
        ("leakage_power per `when`, cell_leakage_power", "DC point per input state (storage cells: a "
         "transient walk writes each input and stored state, then a DC point from every node it left, Newton's "
         "current tolerance 1e-15 A); the cell's value is the mean", "its own walk into the state (single-input "
         "changes on the Liberty's state model, 8 ns apart), then a DC point from it (nodeset, 1e-15 A); every "
         "inner node the walk left at a logic level must stay on its side",
         f"{pct('leakage_rel')} + {t['leakage_abs']:g} pW"),
        ("setup_rising, setup_falling, hold_rising, hold_falling (rise_constraint, fall_constraint)", "bisection to 2 ps: a capture "
         f"counts when clock -> Q (latch setup: D -> Q) is at most {pct('pushout')} over its reference; the "
         f"latch's hold: Q within {pct('glitch')} of VDD of its rail", "two simulations: must pass at the "
         "value + t and fail at the value - t, same criteria", f"t = max({pct('constraint_rel')}, "
         f"{t['constraint_abs'] * 1e3:g} ps)"),
        ("min_pulse_width_high, min_pulse_width_low", "bisection to 2 ps: the narrowest pulse writing a 1 and a 0 (the wider "
         "of the two)", "two simulations per written value: both must write at the value + t, one must fail at "
         "the value - t", f"t = max({pct('constraint_rel')}, {t['constraint_abs'] * 1e3:g} ps)"),
        ("max_capacitance", "the largest load whose transition stays within max_transition at every "
         "tabulated input slew", f"at (1 - {t['max_capacitance_rel']:g}) x the value every arc at every slew "
         f"within max_transition; at (1 + {t['max_capacitance_rel']:g}) x (below the largest table load) some "
         "arc above it", pct("max_capacitance_rel")),
    ]
    L = ["## How each entry type is measured and checked", "",
         "Every entry type of every cell at both corners is re-simulated by an independent bench "
         "(tufrad/libcheck.py, `make libcheck`; its own decks on the extracted cells, not this "
         "characterizer's deck builders, windows or thresholds: it reads the thresholds and units from "
         "the Liberty header). Tolerances: `[libcheck]` of tech/spec.toml, with their reasons; "
         "docs/gates.md lists the cases just past them.", "",
         "| entry | measured (tufrad/char.py) | checked (tufrad/libcheck.py) | tolerance |",
         "|---|---|---|---|"]
    L += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    f = load().section("figcheck")
    L += ["", "The figures of this report are checked the same way by tufrad/figcheck.py (`make figcheck`; "
          f"tolerances `[figcheck]`): FO4 by a chain of its own ({f['fo4_rel'] * 100:g} %), the kit cells' "
          f"harness leakage by DC points of its own ({f['leakage_rel'] * 100:g} %), the cells-at-a-glance "
          "table against the committed Liberty to the printed digits (the Liberty's middle points being "
          "re-simulated above), and one node's and one pair's critical charge per hardened cell in "
          "reports/upset.csv by a strike bench of its own (survives at "
          f"(1 - {f['qcrit_rel']:g}) x, upsets at (1 + {f['qcrit_rel']:g}) x)."]
    return L + [""]


def report(names, ours, kit, areas, t_char, total, jobs, pending=None, kept: int = 0,
           libs: dict[str, str] | None = None, bench: dict | None = None) -> str:
    C = spice.CORNERS
    L = ["# Characterization of the first release", "",
         "Generated by `make char` (`python -m tufrad.char`); every number below is from that run. "
         "Method and choices: docs/characterization.md.", "",
         "* Extraction: Magic " "with the kit's `ihp-sg13g2.magicrc`, each cell between two `tuf_tap` cells, "
         "devices as `sg13_hv_nmos`/`sg13_hv_pmos` subcircuits, all coupling capacitances.",
         f"* Corners: typ = `mos_tt`/`dio_tt`, {C['typ'].vdd} V, {C['typ'].temp:g} C "
         f"(`liberty/{C['typ'].lib}.lib`); slow = `mos_ss`/`dio_ss`, {C['slow'].vdd} V, {C['slow'].temp:g} C "
         f"(`liberty/{C['slow'].lib}.lib`).",
         f"* Tables 7 x 7: input transition (20-80 %) {', '.join(_f(s) for s in SLEWS)} ns x load "
         f"{', '.join(_f(c) for c in LOADS_X1)} pF times the drive strength; delays at 50 %; "
         f"largest time step {TMAX * 1e12:g} ps.", ""]
    for n, why in (pending or {}).items():
        L.insert(-1, f"* Not characterized in this release: `{n}`, {why}; it is in the LEF but not in the Liberty.")
    # FO4
    L += ["## FO4 delay of tuf_inv_1", "",
          "A chain of three inverters, each driving the next plus three more copies; delay of the middle "
          "stage, mean of rise and fall.  Target: no worse than "
          f"{PUBLIC_FO4_PS:g} ps (the public 3.3 V library's inverter FO4).", "",
          "| cell | corner | rise ps | fall ps | FO4 ps | vs 142 ps |", "|---|---|---|---|---|---|"]
    for c in C:
        f = ours[("tuf_inv_1", c)]["fo4"]
        L.append(f"| tuf_inv_1 (extracted) | {c} {C[c].vdd} V {C[c].temp:g} C | {f['rise_ps']:.1f} | "
                 f"{f['fall_ps']:.1f} | **{f['fo4_ps']:.1f}** | "
                 f"{'meets' if f['fo4_ps'] <= PUBLIC_FO4_PS else 'misses'} |")
    for c in spice.KIT_CORNERS:
        if ("sg13g2_inv_1", c) in kit:
            f = kit[("sg13g2_inv_1", c)]["fo4"]
            kc = spice.KIT_CORNERS[c]
            L.append(f"| sg13g2_inv_1 (kit CDL, 1.2 V thin oxide) | {c} {kc.vdd} V {kc.temp:g} C | "
                     f"{f['rise_ps']:.1f} | {f['fall_ps']:.1f} | {f['fo4_ps']:.1f} | |")
    L.append("")
    # summary per cell
    L += ["## Cells at a glance", "",
          "Input capacitance (mean of rise and fall, each the largest over every state of the other inputs "
          "and, for storage cells, of the clock and the stored value; docs/characterization.md), delay and output "
          "transition at the middle of the table (input 0.2 ns, load 0.02 pF x drive), mean leakage.", "",
          "| cell | area um^2 | corner | pin cap fF | delay rise / fall ps | transition rise / fall ps | leakage pW |",
          "|---|---|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            lk = r.get("leakage", [])
            mean = sum(x["power_pw"] for x in lk) / len(lk) if lk else 0.0
            if r["kind"] in ("comb", "latch", "ff", "celem"):
                caps = ", ".join(f"{p} {(v['rise'] + v['fall']) / 2 * 1e3:.2f}" for p, v in sorted(r["pins"].items()))
                arcs = "; ".join(f"{a['pin']}: {a['cell_rise'][MID][MID] * 1e3:.0f} / {a['cell_fall'][MID][MID] * 1e3:.0f}"
                                 for a in r["arcs"])
                trs = "; ".join(f"{a['pin']}: {a['rise_transition'][MID][MID] * 1e3:.0f} / "
                                f"{a['fall_transition'][MID][MID] * 1e3:.0f}" for a in r["arcs"])
            elif r["kind"] == "antenna":
                caps, arcs, trs = f"A {r['pins']['A']['cap'] * 1e3:.2f}", "", ""
            else:
                caps, arcs, trs = "", "", ""
            L.append(f"| {n} | {areas[n]:.2f} | {c} | {caps} | {arcs} | {trs} | {mean:.3g} |")
    L.append("")
    # leakage per state
    L += ["## Leakage per cell and input state", "",
          "Static power drawn from VDD and the inputs (pW), DC operating point with each input state; "
          "Liberty writes values under 0.001 pW as 0.", "",
          "| cell | state | typ pW | slow pW |", "|---|---|---|---|"]
    for n in names:
        t, s = ours[(n, "typ")].get("leakage", []), ours[(n, "slow")].get("leakage", [])
        for a, b in zip(t, s):
            L.append(f"| {n} | {a['when'] or '-'} | {_z(a['power_pw']):.4g} | {_z(b['power_pw']):.4g} |")
    L.append("")
    # function
    L += ["## Post-layout function", "",
          "Extracted netlist in ngspice (one process per cell and corner) against the cell's Verilog model in "
          "Icarus (`verilog/tufrad.v`, specify delays on), same vectors: every input vector and back, 5 ns each, "
          "output loaded with the middle table load; plus the DC level of every input state. Logic 1 above "
          "90 % of VDD, 0 below 10 %. Storage cells: the step sequences of `tufrad/latchsim.py` (5 ns steps; "
          "'-' where the bench expects no value yet, in hold steps Q must not cross mid-rail), also against their "
          "Liberty state model, and every stored state at DC.", "",
          "| cell | vectors | typ | slow |", "|---|---|---|---|"]
    for n in names:
        r = ours[(n, "typ")]
        if r["kind"] == "comb":
            seq = " ".join("".join(str(v[i]) for i in sorted(v)) for v in r["function"]["vectors"])
            res = []
            for c in C:
                rc = ours[(n, c)]
                res.append(" ".join(f"{''.join(x.values())}" for x in rc["function"]["tran"]) + " = Verilog")
            L.append(f"| {n} | {seq} | {res[0]} | {res[1]} |")
    seq = [n for n in names if ours[(n, "typ")]["kind"] in ("latch", "ff", "celem")]
    for n in seq:
        r = ours[(n, "typ")]
        seq_txt = " ".join("".join(str(v[i]) for i in v) for v in r["function"]["vectors"])
        res = [" ".join(x if w is not None else "-" for x, w in zip(ours[(n, c)]["function"]["tran"],
                                                                 ours[(n, c)]["function"]["want"]))
               + " = Verilog = Liberty" for c in C]
        L.append(f"| {n} ({'/'.join(r['function']['vectors'][0])}, tufrad/latchsim.py) | {seq_txt} | {res[0]} | {res[1]} |")
    L.append("")
    if seq:
        L += storage_section(seq, ours)
        L += latch_before_after(ours, areas)
        L += ff_before_after(ours, areas, libs, bench)
    L += ["## Tie, decap, antenna, tap and fill cells", "",
          f"* Tie cells: output with no load, with a resistor to the other rail that draws {TIE_LOAD * 1e6:g} uA "
          "at full swing, and after a supply ramp 0 -> VDD in 100 ns with that load:", "",
          "| cell | corner | no load V | DC load V | after power-up V | leakage pW |", "|---|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            if r["kind"] == "tie":
                for o, ov in r.get("outputs", {r["output"]: {"levels": r["levels"]}}).items():
                    lv = ov["levels"]
                    L.append(f"| {n} {o} | {c} | {lv['no_load']:.3f} | {lv['dc_load']:.3f} | {lv['power_up_load']:.3f} | "
                             f"{r['leakage'][0]['power_pw']:.3g} |")
    L += ["", f"* Decap: capacitance VDD-VSS by AC at 1 MHz; what the capacitor devices add (cell minus the cell "
              f"without them) must reach {DECAP_MIN_FRACTION} x their gate area times the capacitance per area of a "
              f"10 x 10 um reference device of the same model and bias; DC current must stay under "
              f"{I_DC_MAX * 1e9:g} nA.", "",
          "| cell | corner | C total fF | added by capacitors fF | expected from area fF | DC current A |",
          "|---|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            if r["kind"] == "decap":
                L.append(f"| {n} | {c} | {r['cap_f'] * 1e15:.2f} | {r['cap_added_f'] * 1e15:.2f} | "
                         f"{r['cap_expected_f'] * 1e15:.2f} | {r['idc_a']:.2g} |")
    L += ["", f"* Antenna diode: forward current with A at -{V_FWD} V (must exceed {I_FWD_MIN * 1e9:g} nA: the diode "
              f"is there), reverse current at A = VDD (must stay under {I_DC_MAX * 1e9:g} nA), pin capacitance at VDD/2:", "",
          "| cell | corner | forward A | reverse A | pin cap fF |", "|---|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            if r["kind"] == "antenna":
                L.append(f"| {n} | {c} | {r['i_forward_a']:.3g} | {r['i_reverse_a']:.3g} | "
                         f"{r['pins']['A']['cap'] * 1e3:.3f} |")
    L += ["", f"* Tap and fill: DC current VDD-VSS (limit {I_DC_MAX * 1e9:g} nA) and capacitance:", "",
          "| cell | corner | DC current A | C fF |", "|---|---|---|---|"]
    for n in names:
        for c in C:
            r = ours[(n, c)]
            if r["kind"] in ("tap", "fill"):
                L.append(f"| {n} | {c} | {_z(r['idc_a']):.2g} | {r['cap_f'] * 1e15:.3f} |")
    L.append("")
    # kit comparison
    if kit:
        L += ["## The same harness on the kit's cells", "",
              "The kit's schematics (`libs.ref/sg13g2_stdcell/cdl`, thin-oxide `sg13_lv_*`, no layout parasitics) "
              "through the same benches, at the corners of the kit's own Liberty files (typ 1.2 V 25 C `mos_tt`, "
              "slow 1.08 V 125 C `mos_ss`), on the kit's own table grid, beside the kit's Liberty values. This checks "
              "the harness, not our cells: our cells are 3.3 V thick-oxide cells and are not expected to match "
              "these numbers.", ""]
        for c in spice.KIT_CORNERS:
            kl = _kit_lib(c)
            kc = spice.KIT_CORNERS[c]
            if ("sg13g2_inv_1", c) not in kit:
                continue
            r = kit[("sg13g2_inv_1", c)]
            cell = kl["sg13g2_inv_1"]
            pin_a = cell.sub("pin", "A")[0]
            y = cell.sub("pin", "Y")[0]
            tm = y.sub("timing")[0]
            L += [f"### sg13g2_inv_1, {c} ({kc.lib})", "",
                  "| quantity | point (slew ns, load pF) | harness | kit Liberty | harness / kit |", "|---|---|---|---|---|"]
            cap_h = (r["pins"]["A"]["rise"] + r["pins"]["A"]["fall"]) / 2
            cap_k = float(pin_a.attrs["capacitance"])
            L.append(f"| pin A capacitance fF | | {cap_h * 1e3:.3f} | {cap_k * 1e3:.3f} | {cap_h / cap_k:.2f} |")
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                kv = table_values(tm.sub(k)[0])
                for i, j in ((0, 0), (3, 3), (6, 6)):
                    h = r["arcs"][0][k][i][j]
                    L.append(f"| {k} ps | {r['slews'][i]:g}, {r['loads'][j]:g} | {h * 1e3:.1f} | "
                             f"{kv[i][j] * 1e3:.1f} | {h / kv[i][j]:.2f} |")
            kleak = _kit_leak_by_input(cell)
            for x in r["leakage"]:
                kv = kleak.get(x["when"])
                L.append(f"| leakage pW | {x['when']} | {x['power_pw']:.3g} | {kv if kv is not None else '-'} | "
                         + (f"{x['power_pw'] / kv:.2f} |" if kv else " |"))
            L.append("")
            L += [f"| cell, {c} | quantity | harness | kit Liberty |", "|---|---|---|---|"]
            if ("sg13g2_tiehi", c) in kit:
                t = kit[("sg13g2_tiehi", c)]
                L.append(f"| sg13g2_tiehi | leakage pW | {t['leakage'][0]['power_pw']:.3g} | "
                         f"{kl['sg13g2_tiehi'].attrs['cell_leakage_power']} |")
                L.append(f"| sg13g2_tiehi | output V, no load / DC load / after power-up | "
                         f"{t['levels']['no_load']:.3f} / {t['levels']['dc_load']:.3f} / "
                         f"{t['levels']['power_up_load']:.3f} | (function \"1\") |")
            if ("sg13g2_decap_4", c) in kit:
                t = kit[("sg13g2_decap_4", c)]
                L.append(f"| sg13g2_decap_4 | leakage pW | {t['leakage'][0]['power_pw']:.3g} | "
                         f"{kl['sg13g2_decap_4'].attrs['cell_leakage_power']} |")
                L.append(f"| sg13g2_decap_4 | capacitance fF (added by capacitors / expected) | "
                         f"{t['cap_f'] * 1e15:.2f} ({t['cap_added_f'] * 1e15:.2f} / {t['cap_expected_f'] * 1e15:.2f}) | - |")
            L.append("")
    L += checks_section()
    L += ["## Time", "",
          f"Extraction and characterization of {len(names)} cells at {len(C)} corners"
          + (f" plus {len(set(n for n, _ in kit))} kit cells" if kit else "")
          + f": {t_char:.0f} s on {jobs} jobs"
          + (f" (a resumed run: {kept} finished tasks kept from the run before, `--resume`)" if kept else "")
          + f"; with the Liberty, Verilog, function, OpenSTA and Yosys checks: {total:.0f} s. "
          "Per storage cell and corner (its own decks side by side, sharing the machine with the other "
          "tasks): the run time column of the storage-cell table.", ""]
    return "\n".join(L)
