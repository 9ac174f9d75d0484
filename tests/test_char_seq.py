"""Storage cells (latch tuf_dlhr_1, flip-flop tuf_dfhr_1, C-element tuf_c3_1): the checks
tufrad.char adds for them, each with a damaged copy it must catch.

The full characterization of every cell and corner (shared with tests/test_char.py, one run
per cell and corner) feeds the function checks; the damaged netlists run the function and
leakage benches only (`tables=False`); the timing-check and arc re-simulations run a few
single-copy decks of their own."""
import math
import re
from pathlib import Path

import pytest

from tufrad import char, liberty, spice, verilog
from tests.test_char import (ARC_TABLES, LEVEL_HI, LEVEL_LO, LIBS, MODELS, NAMES, NEAR_V, SPEC,  # noqa: F401
                             _verilog_rows, arc_limit_failures, lib, result, spec)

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


def test_seq_function_check_level_threshold(lib, tmp_path):
    """tuf_dlhr_1 at typ, its function steps and stored states simulated once
    (tables=False); in a copy of the result one number moved just past its threshold fails,
    1 mV inside passes: a stored state's DC output (a held 1 1 mV under 90 % of VDD, a held 0
    1 mV over 10 %) and a hold step's excursion (holding 1, its minimum 1 mV under mid-rail;
    holding 0, its maximum 1 mV over)."""
    c = spice.CORNERS["typ"]
    s = spec(lib, tmp_path, "tuf_dlhr_1")
    res = char.characterize_seq(s, c, tmp_path / "typ", tables=False)
    assert char.function_problems(res) == []
    V, f = c.vdd, res["function"]
    o = res["out"]
    cases = []

    def case(dam, v, fails, why, label):
        p = char.function_problems(dam)
        if bool(p) != fails or (fails and not (len(p) == 1 and why in p[0])):
            cases.append(f"{label} = {v:.4f} V: {p}")

    for held in (1, 0):
        n = next(k for k, x in enumerate(res["leakage"]) if x["state"] == held)
        edge, inward = (LEVEL_HI * V, 1) if held else (LEVEL_LO * V, -1)
        for v, fails in ((edge - inward * NEAR_V, True), (edge + inward * NEAR_V, False)):
            lk = [dict(x, dc=dict(x["dc"])) for x in res["leakage"]]
            lk[n]["dc"][o] = v
            case({**res, "leakage": lk}, v, fails, "does not hold", f"DC state {lk[n]['when']} {o}")
        n = next(k for k, (w, what) in enumerate(zip(f["want"], f["what"]))
                 if w == held and what.startswith(("hold", "differ")))
        key, inward = ("min", 1) if held else ("max", -1)
        for v, fails in ((V / 2 - inward * NEAR_V, True), (V / 2 + inward * NEAR_V, False)):
            fn = {**f, key: [v if k == n else x for k, x in enumerate(f[key])]}
            case({**res, "function": fn}, v, fails, "crossed mid-rail", f"step {n + 1} ({f['what'][n]}) {key}")
    assert cases == [], cases


def test_yosys_check_catches_changed_clocked_on(tmp_path):
    bad = _damage_lib(tmp_path, "typ", "tuf_dfhr_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";')
    ok, msg, counts = liberty.yosys_map(bad, MODELS, tmp_path / "y")
    assert not ok, (msg, counts)


# ---------------------------------------------------------------- leakage per stored state

def leakage_state_problems(text: str, s: char.CellSpec, where: str) -> list[str]:
    """A storage cell's leakage_power groups in a Liberty text against its input and stored
    states (char.seq_states): exactly one group per state, in that order."""
    want = [char.when(st) for st, _ in char.seq_states(s)]
    got = [x.attrs.get("when", "") for x in char.liberty_cell(text, s.name).sub("leakage_power")]
    if got == want:
        return []
    missing = [w for w in want if w not in got]
    extra = [w for w in got if w not in want]
    return [f"{where}: {s.name} leakage_power when {got}, want one per input and stored state {want}"
            f" (missing {missing}, not a state {extra})"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", SEQ)
def test_leakage_per_input_and_stored_state(lib, tmp_path, corner, cell):
    """One leakage_power group per input state and every value the cell can hold in it."""
    s = spec(lib, tmp_path, cell)
    assert leakage_state_problems(LIBS[corner].read_text(), s, str(LIBS[corner])) == []


def test_leakage_check_catches_missing_state(lib, tmp_path):
    """The committed typ Liberty passes the leakage-state gate; copies with one state's `when`
    losing its stored value (`!D&!GATE&Q` written `!D&!GATE`) or with that state's group
    removed are caught, naming the state."""
    s = spec(lib, tmp_path, "tuf_dlhr_1")
    assert leakage_state_problems(LIBS["typ"].read_text(), s, "good") == []
    g = _cell_text(LIBS["typ"].read_text(), "tuf_dlhr_1")
    group = re.search(r"    leakage_power \(\) \{\n[^}]*when : \"!D&!GATE&Q\";\n    \}\n", g).group(0)
    for old, new in (('when : "!D&!GATE&Q";', 'when : "!D&!GATE";'), (group, "")):
        bad = _damage_lib(tmp_path, "typ", "tuf_dlhr_1", old, new)
        p = leakage_state_problems(bad.read_text(), s, "bad")
        assert len(p) == 1 and "missing ['!D&!GATE&Q']" in p[0], p


# ---------------------------------------------------------------- setup, hold, pulse width re-simulated

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CLOCKED)
def test_timing_checks_resimulate(lib, tmp_path, corner, cell):
    s = spec(lib, tmp_path, cell)
    assert char.check_problems(LIBS[corner], s, corner, tmp_path) == []


def _edit_constraint(text: str, cell: str, timing_type: str, key: str, fn) -> str:
    """Liberty text with one constraint table's value at the checked point (1, 1) replaced
    by fn(value), written as the writer writes numbers."""
    g = _cell_text(text, cell)
    m = re.search(rf"timing_type : {timing_type};\n.*?{key} \(\w+\) \{{.*?values \( \\\n((?:.*\n){{4}})",
                  g, re.S)
    rows = m.group(1).splitlines()
    vals = re.search(r'"([^"]+)"', rows[1]).group(1).split(", ")
    vals[1] = liberty.num(fn(float(vals[1])))
    rows[1] = re.sub(r'"[^"]+"', '"' + ", ".join(vals) + '"', rows[1])
    return text.replace(g, g[:m.start(1)] + "\n".join(rows) + "\n" + g[m.end(1):])


def _edit_mpw(text: str, cell: str, which: str, fn) -> str:
    g = _cell_text(text, cell)
    m = re.search(rf"min_pulse_width_{which} : ([\d.e+-]+);", g)
    return text.replace(g, g.replace(m.group(0), f"min_pulse_width_{which} : {liberty.num(fn(float(m.group(1))))};"))


@pytest.mark.parametrize("found,want", [
    ({"high1": 0.30, "high0": 0.34}, {"high": 0.34}),
    ({"high0": 0.34, "high1": 0.30}, {"high": 0.34}),
    ({"high1": 0.34, "high0": 0.30, "low0": 0.50, "low1": 0.55}, {"high": 0.34, "low": 0.55}),
    ({"low1": 0.55, "low0": 0.50, "high0": 0.30, "high1": 0.34}, {"high": 0.34, "low": 0.55}),
])
def test_min_pulse_width_is_the_wider_write(found, want):
    """The written width of a pulse level is the wider of writing a 1 and a 0, whichever
    comes first (the narrower fails to write the other value)."""
    assert char.widest(found) == want


def _scale_constraint(cell: str, timing_type: str, key: str, factor: float):
    """Liberty edit: one constraint table's value at the checked point (1, 1) scaled."""
    def edit(text: str) -> str:
        return _edit_constraint(text, cell, timing_type, key, lambda v: v * factor)
    return edit


def _scale_mpw(cell: str, which: str, factor: float):
    def edit(text: str) -> str:
        return _edit_mpw(text, cell, which, lambda v: v * factor)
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


# Near-limit cases of the re-simulated checks.  The gate (char.check_problems) runs each check
# at two offsets from its Liberty value v: v + margin must pass (else v is optimistic) and
# v - max(margin, tol x |v|) must fail (else v is needlessly pessimistic).  Where the extracted
# netlist's own limit lies is known from the characterization's search without a run: it
# bisects in the same one-copy deck on a binary grid of the bracket (char.BRACKET,
# WIDTH_BRACKET) down to char.RESOLUTION and writes the passing end `hi`; the step below it,
# `lo`, failed.  The cases put the gate's run just past and just inside those two points:
#   optimistic, past:   v + margin = lo     (v more than the margin under the limit) -> fails
#   optimistic, inside: v + margin = hi     -> passes
#   pessimistic, past:  v - max(margin, tol |v|) = hi  (more than the tolerance over) -> fails
#   pessimistic, inside: v - max(margin, tol |v|) = lo -> passes
# so each just-past value is at most one search step (2 ps) beyond the spec's limit.

def _search_grid(v: float, bracket: tuple[float, float]) -> tuple[float, float]:
    """(lo, hi): the committed value's point of the characterization's bisection grid (hi,
    it passed) and the step under it (lo, it failed)."""
    w = bracket[1] - bracket[0]
    while w > char.RESOLUTION:
        w /= 2
    hi = bracket[0] + round((v - bracket[0]) / w) * w
    assert abs(hi - v) < w / 50, f"{v} ns is not a point of the search grid (step {w} ns): not a searched value"
    return hi - w, hi


def _upper(v: float) -> float:
    """Where the gate requires a pass: the spec's margin over the Liberty value."""
    return v + SPEC.tol("check_margin")


def _lower(v: float) -> float:
    """Where the gate requires a fail: max(margin, tolerance x |v|) under the Liberty value."""
    return v - max(SPEC.tol("check_margin"), SPEC.tol("check") * abs(v))


def _placed(run_at, target: float, side: int) -> float:
    """The Liberty value, as written (5 digits), whose run point run_at(v) is at `target`
    or beyond it on `side` (+1 at or above, -1 at or below); run_at is increasing."""
    a, b = target - 10.0, target + 10.0
    for _ in range(200):
        m = (a + b) / 2
        a, b = (m, b) if run_at(m) < target else (a, m)
    v = float(liberty.num((a + b) / 2))
    for _ in range(20):
        if (run_at(v) - target) * side >= 0:
            return v
        ulp = 10.0 ** (math.floor(math.log10(abs(v))) - 4) if v else 1e-9
        v = float(liberty.num(v + side * ulp))
    raise AssertionError(f"no 5-digit value puts the run at {target} ns")


def _runs_once(monkeypatch) -> dict:
    """spice.run with each distinct deck simulated once (ngspice is deterministic on one
    thread): cases differing in one check share the other checks' runs."""
    seen, real = {}, spice.run

    def run(deck, work, stem, *a, **k):
        key = deck.text()
        if key not in seen:
            seen[key] = real(deck, work, stem, *a, **k)
        return dict(seen[key])
    monkeypatch.setattr(spice, "run", run)
    return seen


def check_limit_failures(lib, tmp_path, monkeypatch, cell: str, corner: str) -> list[str]:
    """check_problems (the gate) on Liberty copies with one check (setup and hold, rise and
    fall constraint at (1, 1), each minimum pulse width) placed just past and just inside
    its limit on each side, the others as committed.  Returns the cases that went the wrong
    way ([] when every one went right); the committed Liberty must pass."""
    _runs_once(monkeypatch)
    s = spec(lib, tmp_path, cell)
    info = char.seq_info(s)
    text = LIBS[corner].read_text()
    g = char.liberty_cell(text, cell)
    bad = [f"committed: {p}" for p in char.check_problems(LIBS[corner], s, corner, tmp_path / "committed")]
    checks = []
    for pin in g.sub("pin", info["data"]):
        for tg in pin.sub("timing"):
            tt = tg.attrs["timing_type"]
            for key in ("rise_constraint", "fall_constraint"):
                checks.append((f"{tt} {key}", liberty.table_values(tg.sub(key)[0])[1][1], char.BRACKET,
                               lambda x, tt=tt, key=key: _edit_constraint(text, cell, tt, key, lambda _: x)))
    for pin in g.sub("pin", info["clock"]):
        for k in char.mpw_variants(s):
            checks.append((f"min_pulse_width_{k}", float(pin.attrs[f"min_pulse_width_{k}"]), char.WIDTH_BRACKET,
                           lambda x, k=k: _edit_mpw(text, cell, k, lambda _: x)))
    assert {c[0].split()[0].split("_")[0] for c in checks} >= {"setup", "hold", "min"}, checks
    n = 0
    for name, v0, bracket, edit in checks:
        lo, hi = _search_grid(v0, bracket)
        for label, run_at, target, side, fails_as in (
                ("optimistic, past", _upper, lo, -1, "optimistic"), ("optimistic, inside", _upper, hi, 1, ""),
                ("pessimistic, past", _lower, hi, 1, "pessimistic"), ("pessimistic, inside", _lower, lo, -1, "")):
            v = _placed(run_at, target, side)
            n += 1
            copy = tmp_path / f"case{n}.lib"
            copy.write_text(edit(v))
            assert copy.read_text() != text
            p = char.check_problems(copy, s, corner, tmp_path / f"case{n}")
            ok = (len(p) == 1 and f"{name} " in p[0] and fails_as in p[0]) if fails_as else p == []
            if not ok:
                bad.append(f"{name} {label}: Liberty {v:.5g} ns (committed {v0:.5g}, limit in ({lo:.5g}, {hi:.5g}]): {p}")
    return bad


def test_timing_check_limits_latch(lib, tmp_path, monkeypatch):
    """tuf_dlhr_1 at typ, data and clock slew 0.2 ns: its setup and hold (rise and fall
    constraint) and GATE's minimum high pulse, each in turn written more than the margin
    (5 ps) under its limit (optimistic) fails, more than the tolerance (max(5 ps, 10 %)) over
    it (pessimistic) fails, and just inside on either side passes; the margins are the spec's."""
    assert check_limit_failures(lib, tmp_path, monkeypatch, "tuf_dlhr_1", "typ") == []


def test_timing_check_limits_flip_flop(lib, tmp_path, monkeypatch):
    """tuf_dfhr_1 at typ, the same cases on its setup and hold against the rising CLK and on
    both of CLK's minimum pulse widths (the low one is the flip-flop's alone)."""
    assert check_limit_failures(lib, tmp_path, monkeypatch, "tuf_dfhr_1", "typ") == []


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


def test_seq_arc_check_limit_clk_to_q(lib, tmp_path, monkeypatch):
    """tuf_dfhr_1 at typ, CLK->Q at the checked point (4, 4), re-simulated once: a Liberty copy
    with cell_rise, cell_fall, rise_transition or fall_transition (each alone) 11 % over or
    under the re-simulated value fails on that edge and quantity, 9 % over or under passes
    (with a 10 % tolerance; the cases follow the spec's)."""
    s = spec(lib, tmp_path, "tuf_dfhr_1")
    assert arc_limit_failures(LIBS["typ"], s, "typ", list(ARC_TABLES), tmp_path, monkeypatch, "single_arc_seq") == []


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
