"""Behavioural Verilog of every cell (verilog/tufrad.v) and its simulation in Icarus.

The logic function of a cell follows from its family (the name without `tuf_` and the
drive suffix); the same table gives the Liberty `function`.  Combinational cells are
gate primitives with a specify block whose path delays are the typical corner's
Liberty values at the middle of the table (an SDF file overrides them); tie cells
drive a constant; physical-only cells have no logic (power pins under
`USE_POWER_PINS`, the antenna cell its input).  Storage cells (latch, flip-flop,
C-element) keep their state in a reg IQ, as the Liberty's state model does, with path
delays and timing checks ($setup, $hold, $width) from the Liberty.

    python -m tufrad.verilog                 # rewrite verilog/tufrad.v from liberty/ (typ)
"""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "verilog" / "tufrad.v"

# family -> (inputs, {output: Liberty function})
FAMILIES = {
    "inv": (["A"], {"Y": "!A"}),
    "buf": (["A"], {"X": "A"}),
    "nand2": (["A", "B"], {"Y": "!(A&B)"}),
    "nor2": (["A", "B"], {"Y": "!(A|B)"}),
    "nand3": (["A", "B", "C"], {"Y": "!(A&B&C)"}),
    "nor3": (["A", "B", "C"], {"Y": "!(A|B|C)"}),
    "a21oi": (["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"}),
    "o21ai": (["A1", "A2", "B1"], {"Y": "!((A1|A2)&B1)"}),
    "tiehi": ([], {"HI": "1"}),
    "tielo": ([], {"LO": "0"}),
    # spare-gate cell: every input tied low inside (TL), so the gates' outputs are constants
    "spare": ([], {"INV_Y": "1", "NAND_Y": "1", "NOR_Y": "1", "TL": "0"}),
}
# outputs with no function: the spare cell's latch holds whatever it powered up with
NO_FUNCTION = {"spare": ["LAT_Q"]}
# the families with inputs: gates with arcs (the others are constants)
COMBINATIONAL = tuple(f for f, (ins, _) in FAMILIES.items() if ins)
PRIMITIVE = {"inv": "not", "buf": "buf", "nand2": "nand", "nor2": "nor", "nand3": "nand", "nor3": "nor"}
PHYSICAL = ("decap", "fill", "tap", "antenna")
# Storage cells: family -> kind (latch, ff, celem), inputs, output; latch and ff name
# their clock (enable) and data pins.
SEQUENTIAL = {
    "dlhr": {"kind": "latch", "inputs": ["D", "GATE"], "out": "Q", "clock": "GATE", "data": "D"},
    "dfhr": {"kind": "ff", "inputs": ["D", "CLK"], "out": "Q", "clock": "CLK", "data": "D"},
    "c3": {"kind": "celem", "inputs": ["A", "B", "C"], "out": "Y"},
}
CHECK_SLEW = 0.2   # ns: timing checks of the models are read from the Liberty at this slew (both pins)


class VerilogError(Exception):
    pass


def family(cell: str) -> str:
    """tuf_nand2_1 -> nand2, sg13g2_tiehi -> tiehi, tuf_tap -> tap."""
    base = re.sub(r"^(tuf|sg13g2)_", "", cell)
    base = re.sub(r"_\d+$", "", base)
    if base.startswith("antenna"):
        return "antenna"
    if base not in FAMILIES and base not in PHYSICAL and base not in SEQUENTIAL:
        raise VerilogError(f"cell {cell}: no logic function known for family {base!r}")
    return base


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m and (family(cell) in FAMILIES or family(cell) in SEQUENTIAL) else 1


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluates a Liberty function (!, &, |, ^, parentheses, 0/1) on 0/1 inputs."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    try:
        return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))
    except Exception:
        raise VerilogError(f"cannot evaluate function {expr!r}") from None


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    """Every input vector in binary order, then back in reverse order (every transition
    between neighbours is exercised both ways)."""
    fwd = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return fwd + fwd[-2::-1] if len(fwd) > 1 else fwd


def module(cell: str, delays: dict[str, tuple[float, float]] | None = None) -> str:
    """One cell's module.  delays: input pin -> (rise, fall) in ns for the specify block."""
    fam = family(cell)
    lines = ["`timescale 1ns/1ps", "`celldefine"]
    if fam in SEQUENTIAL:
        lines += _seq_body(cell, SEQUENTIAL[fam], delays or {})
    elif fam in FAMILIES:
        ins, outs = FAMILIES[fam]
        extra = NO_FUNCTION.get(fam, [])
        ports = list(outs) + extra + ins
        lines.append(f"module {cell} ({', '.join(ports)});")
        lines += [f"  output {o};" for o in list(outs) + extra] + [f"  input {i};" for i in ins]
        if ins:
            (o,) = outs
            if fam in PRIMITIVE:
                lines.append(f"  {PRIMITIVE[fam]} ({o}, {', '.join(ins)});")
            else:   # a complex gate: its Liberty function as a continuous assignment
                lines.append(f"  assign {o} = {outs[o].replace('!', '~')};")
            lines.append("  specify")
            for i in ins:
                r, f = (delays or {}).get(i, (0.0, 0.0))
                lines.append(f"    ({i} => {o}) = ({r:.4f}, {f:.4f});")
            lines.append("  endspecify")
        else:
            lines += [f"  assign {o} = 1'b{fn};" for o, fn in outs.items()]
            lines += [f"  assign {o} = 1'bx;" for o in extra]
    else:
        pins = ["A"] if fam == "antenna" else []
        lines += [f"module {cell} (", "`ifdef USE_POWER_PINS", "  VDD, VSS" + (", " if pins else ""),
                  "`endif", "  " + ", ".join(pins), ");"]
        lines += [f"  input {p};" for p in pins]
        lines += ["`ifdef USE_POWER_PINS", "  inout VDD;", "  inout VSS;", "`endif"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def _seq_body(cell: str, info: dict, delays: dict) -> list[str]:
    """Storage cell: a reg IQ (the Liberty's internal state) buffered onto the output, path
    delays from the Liberty, timing checks ($setup/$hold/$width) from its constraints.
    Verilog's $setup/$hold take no negative limit: a negative Liberty value is written as 0."""
    ins, o, kind = info["inputs"], info["out"], info["kind"]
    L = [f"module {cell} ({', '.join([o] + ins)});", f"  output {o};"] + [f"  input {i};" for i in ins]
    L.append("  reg IQ;")
    if kind == "latch":
        L.append(f"  always @({' or '.join(ins)}) if ({info['clock']}) IQ = {info['data']};")
    elif kind == "ff":
        L.append(f"  always @(posedge {info['clock']}) IQ <= {info['data']};")
    else:   # C-element: follows when all inputs agree, holds otherwise
        L.append(f"  always @({' or '.join(ins)})")
        L.append(f"    if ({' & '.join(ins)}) IQ = 1'b1;")
        L.append(f"    else if ({' & '.join('!' + i for i in ins)}) IQ = 1'b0;")
    L.append(f"  buf ({o}, IQ);")
    L.append("  specify")
    lim = lambda key: max(0.0, *delays.get(key, (0.0, 0.0)))
    if kind == "ff":
        r, f = delays.get(info["clock"], (0.0, 0.0))
        L.append(f"    (posedge {info['clock']} => ({o} +: {info['data']})) = ({r:.4f}, {f:.4f});")
    else:
        for i in ins:
            if i == info.get("clock"):
                continue
            r, f = delays.get(i, (0.0, 0.0))
            L.append(f"    ({i} => {o}) = ({r:.4f}, {f:.4f});")
        if kind == "latch":
            r, f = delays.get(info["clock"], (0.0, 0.0))
            L.append(f"    (posedge {info['clock']} => ({o} +: {info['data']})) = ({r:.4f}, {f:.4f});")
    if kind in ("latch", "ff"):
        d, c = info["data"], info["clock"]
        edge = "negedge" if kind == "latch" else "posedge"   # the latch closes on the falling edge
        L.append(f"    $setup({d}, {edge} {c}, {lim('$setup'):.4f});")
        L.append(f"    $hold({edge} {c}, {d}, {lim('$hold'):.4f});")
        L.append(f"    $width(posedge {c}, {lim('$width_high'):.4f});")
        if kind == "ff":
            L.append(f"    $width(negedge {c}, {lim('$width_low'):.4f});")
    L.append("  endspecify")
    return L


def library_text(cells: list[str], delays: dict[str, dict[str, tuple[float, float]]]) -> str:
    head = ("// Tufrad: behavioural models of the radiation-hardened 3.3 V cells for IHP SG13G2.\n"
            "// Generated by tufrad.verilog (make char); specify delays: typical corner, middle\n"
            "// of the Liberty table (rise, fall in ns); an SDF file overrides them.\n\n")
    return head + "\n".join(module(c, delays.get(c)) for c in cells)


def need(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise VerilogError(f"tool {tool} not found on PATH")
    return p


def simulate(cell: str, vecs: list[dict[str, int]], models: Path, work: Path) -> list[dict[str, str]]:
    """Applies the vectors to `cell` of `models` in Icarus (specify delays on), 10 ns
    apart, and returns the outputs read 9 ns after each vector."""
    fam = family(cell)
    if fam in SEQUENTIAL:
        ins, outs = SEQUENTIAL[fam]["inputs"], {SEQUENTIAL[fam]["out"]: ""}
    elif fam not in FAMILIES:
        raise VerilogError(f"cell {cell}: physical-only, nothing to simulate")
    else:
        ins, outs = FAMILIES[fam]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = [f"`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in list(outs) + ins)
    tb.append(f"  {cell} dut ({conn});")
    tb.append("  initial begin")
    for v in vecs:
        tb.append("    " + " ".join(f"{i} = 1'b{v[i]};" for i in ins) + (" #9;" if ins else " #9;"))
        tb.append(f'    $display("VEC {" ".join("%b" for _ in outs)}", {", ".join(outs)});')
        tb.append("    #1;")
    tb += ["    $finish;", "  end", "endmodule", ""]
    src = work / f"tb_{cell}.v"
    src.write_text("\n".join(tb))
    exe = work / f"tb_{cell}.vvp"
    p = subprocess.run([need("iverilog"), "-gspecify", "-o", str(exe), str(src), str(models)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise VerilogError(f"{models}: iverilog failed on {cell}: {(p.stderr or p.stdout).strip().splitlines()[:1]}")
    p = subprocess.run([need("vvp"), "-n", str(exe)], capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("VEC")]
    if p.returncode != 0 or len(rows) != len(vecs):
        raise VerilogError(f"{models}: vvp on {cell} gave {len(rows)} of {len(vecs)} vectors")
    return [dict(zip(outs, r)) for r in rows]


def delays_from_liberty(text: str, where: str = "<liberty>") -> dict[str, dict[str, tuple[float, float]]]:
    """cell -> input pin -> (cell_rise, cell_fall) at the middle of its table; storage
    cells also '$setup', '$hold' -> (rise, fall constraint) at CHECK_SLEW, '$width_high',
    '$width_low' -> (w, w)."""
    from .liberty import parse, table_values
    out: dict[str, dict[str, tuple[float, float]]] = {}
    for cell in parse(text, where).sub("cell"):
        d = out.setdefault(cell.args[0], {})
        for pin in cell.sub("pin"):
            for key in ("high", "low"):
                if f"min_pulse_width_{key}" in pin.attrs:
                    w = float(pin.attrs[f"min_pulse_width_{key}"])
                    d[f"$width_{key}"] = (w, w)
            for t in pin.sub("timing"):
                tt = t.attrs.get("timing_type", "combinational")
                if tt.startswith(("setup", "hold")):
                    vals = []
                    for k in ("rise_constraint", "fall_constraint"):
                        g = t.sub(k)[0]
                        i1 = [float(x) for x in g.attrs["index_1"][0].split(",")]
                        i2 = [float(x) for x in g.attrs["index_2"][0].split(",")]
                        a = min(range(len(i1)), key=lambda n: abs(i1[n] - CHECK_SLEW))
                        b = min(range(len(i2)), key=lambda n: abs(i2[n] - CHECK_SLEW))
                        vals.append(table_values(g)[a][b])
                    d["$" + tt.split("_")[0]] = tuple(vals)
                    continue
                r, f = table_values(t.sub("cell_rise")[0]), table_values(t.sub("cell_fall")[0])
                mid = len(r) // 2
                d[t.attrs["related_pin"]] = (r[mid][mid], f[mid][mid])
    return {c: d for c, d in out.items() if d}


def main(argv: list[str]) -> int:
    from .generate import library
    from .spice import CORNERS
    lib = ROOT / "liberty" / f"{CORNERS['typ'].lib}.lib"
    try:
        text = lib.read_text()
    except OSError as e:
        print(f"tufrad.verilog: error: {lib}: cannot read ({e.strerror})", file=sys.stderr)
        return 2
    OUT.parent.mkdir(exist_ok=True)
    from .char import characterized   # the cells of the Liberty (not the pending ones)
    OUT.write_text(library_text(characterized(list(library())), delays_from_liberty(text, str(lib))))
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
