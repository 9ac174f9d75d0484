"""The one written spec (tech/spec.toml, docs/spec.md) against what the flow and the views use,
and against the gates table of docs/gates.md (the limits a reader signs off).

* the flow's SDC (flow/housekeeping.sdc) is the spec's, value by value: a copy with the period,
  a delay, a load, the uncertainty or a derate changed by the smallest amount written fails;
* each Liberty file's corner (name, voltage, temperature), its table axes and limits
  (default_max_transition, every pin's max_transition) are the spec's;
* the code's tolerances are the spec's, and the spec's limits are those of docs/gates.md: a
  copy of the spec with one tolerance loosened fails;
* a bad spec is refused with one line naming the file and the cause.
(The block's corner-RC pairs are checked on the routed block in tests/test_block.py.)
"""
import re
from pathlib import Path

import pytest

from tufrad import block, char, liberty, seu, spec, spice
from tufrad.template import load as load_template

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load()
GATES = ROOT / "docs" / "gates.md"


# ---- the flow's SDC ----------------------------------------------------------------

def test_committed_sdc_is_the_spec():
    text = block.SDC.read_text()
    assert text == spec.sdc_text(), f"{block.SDC}: regenerate it (python -m tufrad.spec > flow/housekeeping.sdc)"
    assert spec.sdc_problems(text, str(block.SDC)) == []


@pytest.mark.parametrize("old,new,key", [
    ("create_clock -name clk -period 10 ", "create_clock -name clk -period 9.99 ", "clock_period"),
    ("create_clock -name snap -period 10 ", "create_clock -name snap -period 10.01 ", "clock_period"),
    ("set_input_delay 3 ", "set_input_delay 2.99 ", "input_delay"),
    ("set_output_delay 3 ", "set_output_delay 3.01 ", "output_delay"),
    ("set_input_transition 0.2 ", "set_input_transition 0.19 ", "input_transition"),
    ("set_load 0.02 [all_outputs]", "set_load 0.021 [all_outputs]", "load"),
    ("set_load 0.08 ", "set_load 0.079 ", "load_irq"),
    ("set_clock_uncertainty 0.1 ", "set_clock_uncertainty 0.09 ", "clock_uncertainty"),
    ("set_timing_derate -late 1.05", "set_timing_derate -late 1.04", "derate_late"),
    ("set_timing_derate -early 0.95", "set_timing_derate -early 0.96", "derate_early"),
    ("set_timing_derate -late 1.05\n", "", "derate_late"),
])
def test_sdc_check_catches_a_changed_value(old, new, key):
    text = block.SDC.read_text()
    assert old in text, old
    p = spec.sdc_problems(text.replace(old, new), "copy.sdc")
    assert len(p) == 1 and p[0].startswith(f"copy.sdc: {key} "), p


def test_sdc_check_refuses_the_block_flow(tmp_path, monkeypatch):
    """The block flow stops before any tool on an SDC that is not the spec's."""
    bad = tmp_path / "housekeeping.sdc"
    bad.write_text(block.SDC.read_text().replace("-period 10 [get_ports clk]", "-period 9 [get_ports clk]"))
    with pytest.raises(block.BlockError, match=r"housekeeping.sdc: clock_period 9, 10; spec.toml"):
        block.check_sdc(bad)


# ---- corners and the Liberty limits --------------------------------------------------

@pytest.mark.parametrize("corner", sorted(SPEC.corners))
def test_liberty_corner_and_limits_are_the_spec(corner):
    c = SPEC.corners[corner]
    path = ROOT / "liberty" / f"{c['liberty']}.lib"
    lib = liberty.parse(path.read_text(), str(path))
    assert lib.args == [c["liberty"]]
    a = lib.attrs
    assert float(a["nom_voltage"]) == c["vdd"] and float(a["nom_temperature"]) == c["temp"], (path, a)
    assert float(a["default_max_transition"]) == SPEC.liberty["max_transition"]
    for t in lib.sub("lu_table_template"):
        if t.args[0].startswith(liberty.CONSTRAINT_TMPL):
            want = SPEC.liberty["constraint_slews"]
        else:
            want = SPEC.liberty["slews"]
        idx = t.attrs["index_1"]
        idx = idx[0] if isinstance(idx, list) else idx
        assert [float(x) for x in str(idx).strip('"').split(",")] == want, t.args
    n = 0
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            if "max_transition" in pin.attrs:
                n += 1
                assert float(pin.attrs["max_transition"]) == SPEC.liberty["max_transition"], (cell.args, pin.args)
    assert n > 20


@pytest.mark.parametrize("corner", sorted(SPEC.corners))
def test_simulation_corners_are_the_spec(corner):
    c, k = SPEC.corners[corner], spice.CORNERS[corner]
    assert (k.lib, k.mos_lib, k.mos, k.dio, k.vdd, k.temp) == (c["liberty"], c["models"], c["mos"], c["dio"],
                                                                 c["vdd"], c["temp"])


# ---- tolerances: the code's are the spec's, the spec's are the gates table's ----------

def code_tolerances() -> dict[str, float]:
    """Each tolerance as the code under test holds it."""
    from tests.test_pincap import PINCAP_TOL
    t = load_template()
    return {"arc": char.ARC_TOL, "check": char.CHECK_TOL, "check_margin": char.CHECK_MARGIN,
            "pin_cap": PINCAP_TOL, "i_dc_max": char.I_DC_MAX, "i_fwd_min": char.I_FWD_MIN,
            "decap_min_fraction": char.DECAP_MIN_FRACTION, "level_settle": char.LEVEL_SETTLE,
            "logic_level": spice.LOGIC_LEVEL,
            "upset_stated": seu.Q_STATED, "upset_max": seu.Q_MAX, "sens_space": t.sens_space / 1000,
            "tap_gap_sites": t.tap_max_gap // t.site}


def test_code_uses_the_spec_tolerances():
    assert code_tolerances() == {k: SPEC.tol(k) for k in spec.TOLERANCES}


def gates_limits(text: str) -> dict[str, float]:
    """`section.key` -> the limit of docs/gates.md's table row that names it."""
    out = {}
    for m in re.finditer(r"^\|[^|\n]*\|\s*([-+0-9.eE]+)[^|\n]*\|\s*`(\w+)\.(\w+)`\s*\|", text, re.M):
        out[f"{m.group(2)}.{m.group(3)}"] = float(m.group(1))
    return out


def limit_problems(s: spec.Spec, gates_text: str) -> list[str]:
    """The spec's tolerances and goals against the limits docs/gates.md states."""
    table = gates_limits(gates_text)
    p = []
    for sec, keys in (("tolerances", spec.TOLERANCES), ("goals", spec.GOALS), ("libcheck", spec.LIBCHECK),
                      ("figcheck", spec.FIGCHECK)):
        for k in keys:
            key = f"{sec}.{k}"
            if key not in table:
                p.append(f"{GATES.name}: no row for {key}")
            elif table[key] != s.data[sec][k]:
                p.append(f"{s.path.name} {key} = {s.data[sec][k]:g}, {GATES.name} {table[key]:g}")
    return p


def test_spec_limits_are_the_gates_table():
    assert limit_problems(SPEC, GATES.read_text()) == []


@pytest.mark.parametrize("key,old,new", [
    ("arc", "arc = 0.10 ", "arc = 0.11 "),
    ("check", "check = 0.10 ", "check = 0.11 "),
    ("pin_cap", "pin_cap = 0.10 ", "pin_cap = 0.11 "),
    ("upset_stated", "upset_stated = 100.0 ", "upset_stated = 99.0 "),
    ("sens_space", "sens_space = 2.0 ", "sens_space = 1.995 "),
    ("tap_gap_sites", "tap_gap_sites = 40 ", "tap_gap_sites = 41 "),
    ("i_dc_max", "i_dc_max = 10e-9 ", "i_dc_max = 11e-9 "),
])
def test_loosened_tolerance_in_a_copy_fails(key, old, new):
    text = SPEC.path.read_text()
    assert old in text, old
    copy = spec.parse(SPEC.path, text.replace(old, new))
    p = limit_problems(copy, GATES.read_text())
    assert len(p) == 1 and f"tolerances.{key} = " in p[0], p


@pytest.mark.parametrize("key,old,new", [
    ("libcheck.delay_rel", "delay_rel = 0.03 ", "delay_rel = 0.031 "),
    ("libcheck.power_abs", "power_abs = 0.002 ", "power_abs = 0.0021 "),
    ("libcheck.constraint_abs", "constraint_abs = 0.015 ", "constraint_abs = 0.016 "),
    ("libcheck.max_capacitance_rel", "max_capacitance_rel = 0.05 ", "max_capacitance_rel = 0.051 "),
    ("figcheck.qcrit_rel", "qcrit_rel = 0.10 ", "qcrit_rel = 0.11 "),
])
def test_loosened_check_tolerance_in_a_copy_fails(key, old, new):
    """The independent checks' tolerances are the gates table's too: one loosened in a copy of
    the spec is the one problem found."""
    text = SPEC.path.read_text()
    assert text.count(old) == 1, old
    copy = spec.parse(SPEC.path, text.replace(old, new))
    p = limit_problems(copy, GATES.read_text())
    assert len(p) == 1 and f"{key} = " in p[0], p


# ---- bad spec: one line naming the file and the cause ---------------------------------

@pytest.mark.parametrize("old,new,cause", [
    ("[sdc]", "[sdcx]", r"\[sdc\] missing"),
    ('rc = "nom"\n\n[corners.slow]', 'rc = "nokit"\n\n[corners.slow]', r"\[corners.typ\] rc = 'nokit' names no"),
    ("max_transition = 1.6 ", "max_transition = 1.5 ", r"not the largest tabulated slew"),
    ("input_delay = 3.0 ", "input_delay = 7.0 ", r"leaves no time"),
    ("late = 1.05", "late = 0.95", r"early 0.95 <= 1 <= late 0.95"),
    ("arc = 0.10 ", "arc = -0.1 ", r"\[tolerances\] arc = -0.1 is not a positive number"),
    ("tap_gap_sites = 40 ", "tap_gap_sites = 40.5 ", r"not a whole number of sites"),
    ("[goals]", "[goals]\nff_speed = 1.0", r"\[goals\] ff_speed unknown"),
    ("vdd = 3.3\n", 'vdd = "3.3"\n', r"\[corners.typ\] vdd = '3.3' is not a number"),
])
def test_bad_spec_one_line(tmp_path, old, new, cause):
    text = SPEC.path.read_text()
    assert old in text, old
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(spec.SpecError, match=cause) as e:
        spec.parse(p)
    msg = str(e.value)
    assert msg.startswith(f"{p}: ") and "\n" not in msg, msg


def test_bad_spec_command_line_writes_nothing(tmp_path, capsys):
    p = tmp_path / "spec.toml"
    p.write_text("[corners\n")
    assert spec.main(["tufrad.spec", str(p)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith(f"tufrad.spec: error: {p}: not valid TOML") and err.count("\n") == 1
