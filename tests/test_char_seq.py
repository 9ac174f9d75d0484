"""Storage cells (latch tuf_dlhr_1, flip-flop tuf_dfhr_1, C-element tuf_c3_1): the checks
tufrad.char adds for them, each with a damaged copy it must catch.

The full characterization of every cell and corner (shared with tests/test_char.py, one run
per cell and corner) feeds the function checks; the damaged netlists run the function and
leakage benches only (`tables=False`); the timing-check and arc re-simulations run a few
single-copy decks of their own."""
import re
from pathlib import Path

import pytest

from tufrad import char, liberty, spice, verilog
from tests.test_char import LIBS, MODELS, NAMES, _verilog_rows, lib, result, spec  # noqa: F401 (fixture)

SEQ = [n for n in NAMES if verilog.family(n) in verilog.SEQUENTIAL]
CLOCKED = [n for n in SEQ if verilog.SEQUENTIAL[verilog.family(n)]["kind"] in ("latch", "ff")]
CORNERS = list(spice.CORNERS)


def _cell_text(text: str, cell: str) -> str:
    return liberty.split_cells(text)[1][cell]


def _damage_lib(tmp_path: Path, corner: str, cell: str, old: str, new: str, count: int = 1) -> Path:
    """A copy of the committed Liberty with `old` replaced by `new` inside one cell group."""
    text = LIBS[corner].read_text()
    g = _cell_text(text, cell)
    assert g.count(old) >= 1, f"{cell}: {old!r} not found"
    bad = tmp_path / LIBS[corner].name
    bad.write_text(text.replace(g, g.replace(old, new, count)))
    assert bad.read_text() != text
    return bad


def test_storage_cells_characterized():
    assert set(SEQ) == {"tuf_dlhr_1", "tuf_dfhr_1", "tuf_c3_1"} and not set(SEQ) & set(char.PENDING)
    assert set(CLOCKED) == {"tuf_dlhr_1", "tuf_dfhr_1"}


# ---------------------------------------------------------------- function: netlist, Verilog, Liberty

def _swap_ports(a: str, b: str):
    """Extracted netlist with two pins exchanged: every device and capacitor on net a moved
    to b and back (the subckt's port list unchanged, so the bench drives them swapped)."""
    def hook(path: Path):
        lines = path.read_text().splitlines()
        sw = {a: b, b: a}
        out = [ln if not ln[:1] in "XC" else " ".join(sw.get(x, x) for x in ln.split()) for ln in lines]
        assert out != lines
        path.write_text("\n".join(out) + "\n")
    return hook


def _drop(pred):
    def hook(path: Path):
        lines = path.read_text().splitlines()
        keep = [ln for ln in lines if not (ln.startswith("X") and pred(ln.split()))]
        assert len(keep) == len(lines) - 1, "damage must remove exactly one device"
        path.write_text("\n".join(keep) + "\n")
    return hook


@pytest.mark.parametrize("cell,hook,why", [
    ("tuf_dfhr_1", _swap_ports("D", "CLK"), "D and CLK swapped"),
    ("tuf_dlhr_1", _swap_ports("D", "GATE"), "D and GATE swapped"),
    ("tuf_c3_1", _drop(lambda t: t[2] == "C" and "nmos" in t[5]), "the C-stage nmos of C removed"),
])
def test_function_catches_damaged_netlist(lib, tmp_path, cell, hook, why):
    """Damaged extracted netlist: the post-layout function (latchsim's vectors) fails."""
    s = spec(lib, tmp_path, cell, hook)
    res = char.characterize_seq(s, spice.CORNERS["typ"], tmp_path / "typ", tables=False)
    p = char.function_problems(res)
    assert any("extracted netlist" in x or "does not hold" in x for x in p), (why, p)


@pytest.mark.parametrize("cell,old,new", [
    ("tuf_dfhr_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";'),
    ("tuf_dfhr_1", 'next_state : "D";', 'next_state : "!D";'),
    ("tuf_dlhr_1", 'enable : "GATE";', 'enable : "!GATE";'),
    ("tuf_c3_1", "H H H : - : H", "H H H : - : N"),
])
def test_liberty_model_check_catches_damage(lib, build_dir, tmp_path, cell, old, new):
    """Liberty copy with its state model changed: it no longer matches the post-layout function."""
    res = result(lib, build_dir, cell, "typ")
    good = liberty.seq_rows(char.liberty_cell(LIBS["typ"].read_text(), cell), res["function"]["vectors"])
    assert char.function_problems(res, None, good) == []
    bad = _damage_lib(tmp_path, "typ", cell, old, new)
    rows = liberty.seq_rows(char.liberty_cell(bad.read_text(), cell), res["function"]["vectors"])
    p = char.function_problems(res, None, rows)
    assert p and all("Liberty" in x for x in p), p


def test_verilog_check_catches_falling_edge_model(lib, build_dir, tmp_path):
    """Verilog copy with the flip-flop written on the falling edge."""
    res = result(lib, build_dir, "tuf_dfhr_1", "slow")
    text = MODELS.read_text()
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("always @(posedge CLK) IQ <= D;", "always @(negedge CLK) IQ <= D;"))
    assert bad.read_text() != text
    p = char.function_problems(res, _verilog_rows(res, bad, tmp_path))
    assert p and all("Verilog" in x for x in p), p


def test_yosys_check_catches_changed_clocked_on(tmp_path):
    bad = _damage_lib(tmp_path, "typ", "tuf_dfhr_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";')
    ok, msg, counts = liberty.yosys_map(bad, MODELS, tmp_path / "y")
    assert not ok, (msg, counts)


# ---------------------------------------------------------------- leakage per stored state

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", SEQ)
def test_leakage_per_input_and_stored_state(lib, tmp_path, corner, cell):
    """One leakage_power group per input state and every value the cell can hold in it."""
    s = spec(lib, tmp_path, cell)
    want = [char.when(st) for st, _ in char.seq_states(s)]
    g = char.liberty_cell(LIBS[corner].read_text(), cell)
    assert [x.attrs["when"] for x in g.sub("leakage_power")] == want


def test_leakage_check_catches_missing_state(lib, tmp_path):
    bad = _damage_lib(tmp_path, "typ", "tuf_dlhr_1", 'when : "!D&!GATE&Q";', 'when : "!D&!GATE";')
    s = spec(lib, tmp_path, "tuf_dlhr_1")
    want = [char.when(st) for st, _ in char.seq_states(s)]
    g = char.liberty_cell(bad.read_text(), "tuf_dlhr_1")
    assert [x.attrs["when"] for x in g.sub("leakage_power")] != want


# ---------------------------------------------------------------- setup, hold, pulse width re-simulated

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CLOCKED)
def test_timing_checks_resimulate(lib, tmp_path, corner, cell):
    s = spec(lib, tmp_path, cell)
    assert char.check_problems(LIBS[corner], s, corner, tmp_path) == []


def _scale_constraint(cell: str, timing_type: str, key: str, factor: float):
    """Liberty edit: one constraint table's value at the checked point (1, 1) scaled."""
    def edit(text: str) -> str:
        g = _cell_text(text, cell)
        m = re.search(rf"timing_type : {timing_type};\n.*?{key} \(\w+\) \{{.*?values \( \\\n((?:.*\n){{4}})",
                      g, re.S)
        rows = m.group(1).splitlines()
        vals = re.search(r'"([^"]+)"', rows[1]).group(1).split(", ")
        vals[1] = liberty.num(float(vals[1]) * factor)
        rows[1] = re.sub(r'"[^"]+"', '"' + ", ".join(vals) + '"', rows[1])
        return text.replace(g, g[:m.start(1)] + "\n".join(rows) + "\n" + g[m.end(1):])
    return edit


def _scale_mpw(cell: str, which: str, factor: float):
    def edit(text: str) -> str:
        g = _cell_text(text, cell)
        m = re.search(rf"min_pulse_width_{which} : ([\d.e+-]+);", g)
        return text.replace(g, g.replace(m.group(0), f"min_pulse_width_{which} : "
                                                      f"{liberty.num(float(m.group(1)) * factor)};"))
    return edit


@pytest.mark.parametrize("cell,edit,want", [
    ("tuf_dfhr_1", _scale_constraint("tuf_dfhr_1", "setup_rising", "rise_constraint", 0.5), "setup_rising rise_constraint"),
    ("tuf_dlhr_1", _scale_constraint("tuf_dlhr_1", "hold_falling", "fall_constraint", 2.0), "hold_falling fall_constraint"),
    ("tuf_dfhr_1", _scale_mpw("tuf_dfhr_1", "low", 0.5), "min_pulse_width_low"),
])
def test_timing_check_catches_changed_value(lib, tmp_path, cell, edit, want):
    """Liberty copy with one setup halved, one hold doubled, one pulse width halved."""
    text = LIBS["typ"].read_text()
    bad = tmp_path / LIBS["typ"].name
    bad.write_text(edit(text))
    assert bad.read_text() != text
    s = spec(lib, tmp_path, cell)
    p = char.check_problems(bad, s, "typ", tmp_path)
    assert len(p) == 1 and want in p[0], p


# ---------------------------------------------------------------- arcs re-simulated, OpenSTA

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", SEQ)
def test_seq_arcs_resimulate_within_tolerance(lib, tmp_path, corner, cell):
    """Every arc (CLK->Q, GATE->Q, D->Q, each input->Y) at table point (4, 4): OpenSTA on the
    committed Liberty against a one-copy simulation at a 1 ps step."""
    s = spec(lib, tmp_path, cell)
    assert char.arc_problems(LIBS[corner], s, corner, tmp_path) == []


def test_seq_arc_check_catches_halved_clk_to_q(lib, tmp_path):
    text = LIBS["typ"].read_text()
    g = _cell_text(text, "tuf_dfhr_1")
    m = re.search(r"cell_rise \(\w+\) \{.*?values \( \\\n((?:.*\n){7})", g, re.S)
    rows = m.group(1).splitlines()
    vals = re.search(r'"([^"]+)"', rows[char.MID]).group(1).split(", ")
    vals[char.MID] = liberty.num(float(vals[char.MID]) / 2)
    rows[char.MID] = re.sub(r'"[^"]+"', '"' + ", ".join(vals) + '"', rows[char.MID])
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(g, g[:m.start(1)] + "\n".join(rows) + "\n" + g[m.end(1):]))
    assert bad.read_text() != text
    s = spec(lib, tmp_path, "tuf_dfhr_1")
    p = char.arc_problems(bad, s, "typ", tmp_path)
    assert len(p) == 1 and "CLK->Q rise delay" in p[0], p


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_through_storage_cells(tmp_path, corner):
    """OpenSTA reads the storage cells as written: the flip-flop and latch as registers with
    their checks, the C-element's statetable with one combinational arc per input."""
    v = tmp_path / "top.v"
    v.write_text("module top (clk, d, a, b, q, y);\n  input clk, d, a, b;\n  output q, y;\n  wire m, n;\n"
                 "  tuf_dlhr_1 l (.D(d), .GATE(clk), .Q(m));\n  tuf_c3_1 c (.A(m), .B(a), .C(b), .Y(n));\n"
                 "  tuf_dfhr_1 f (.D(n), .CLK(clk), .Q(q));\n  assign y = q;\nendmodule\n")
    tcl = tmp_path / "t.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nread_verilog {v}\nlink_design top\n"
                   "create_clock -name clk -period 20 [get_ports clk]\n"
                   "set_input_delay 1 -clock clk [get_ports {d a b}]\n"
                   "report_checks -path_delay max -to f/D -format end\nreport_check_types -min_pulse_width\n"
                   "report_checks -through c/Y -path_delay max\nexit\n")
    import subprocess
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"(?i)warning|error", out), out
    assert "f/D" in out and "c/Y" in out and "(MET)" in out, out
    assert re.search(r"library setup time", out), out
