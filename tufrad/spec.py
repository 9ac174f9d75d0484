"""The one written spec (tech/spec.toml, docs/spec.md), loaded and checked.

Corners, the RC corner paired with each, the block's SDC values and derates, the Liberty
limits and the gates' tolerances are read from here and nowhere else; the block's SDC is
written from it (`sdc_text`) and read back against it (`sdc_problems`).  A bad spec is
refused with one line naming the file and the cause.

    python -m tufrad.spec [spec.toml]     check it and print the SDC it gives
"""
from __future__ import annotations

import re
import sys
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "tech" / "spec.toml"

CORNER_KEYS = {"liberty": str, "models": str, "mos": str, "dio": str, "vdd": float, "temp": float}
SDC_KEYS = ("clock_period", "input_delay", "output_delay", "input_transition", "load", "load_irq",
            "clock_uncertainty")
DERATE_KEYS = ("late", "early")
TOLERANCES = ("arc", "check", "check_margin", "pin_cap", "i_dc_max", "i_fwd_min", "decap_min_fraction",
              "level_settle", "logic_level", "upset_stated", "upset_max", "sens_space", "tap_gap_sites")
GOALS = ("ff_q_drive", "ff_clk_pin", "ff_area")
LIBCHECK = ("delay_rel", "delay_abs", "transition_rel", "transition_abs", "power_rel", "power_abs", "leakage_rel",
            "leakage_abs", "pin_cap_rel", "constraint_rel", "constraint_abs", "max_capacitance_rel", "pushout",
            "glitch")      # tufrad/libcheck.py's tolerances and criteria
FIGCHECK = ("fo4_rel", "leakage_rel", "qcrit_rel", "printed", "leak_zero")   # tufrad/figcheck.py's
MAX_CAP_RULES = ("every-slew",)
IRQ_PORTS = ("irq", "irq_n")     # the block's outputs that leave the chip region (load_irq)


class SpecError(Exception):
    pass


class Spec:
    def __init__(self, path: Path, data: dict):
        self.path, self.data = path, data

    def section(self, name: str) -> dict:
        return self.data[name]

    @property
    def corners(self) -> dict[str, dict]:
        return self.data["corners"]

    @property
    def kit_corners(self) -> dict[str, dict]:
        return self.data["kit_corners"]

    def rc_rules(self, corner: str, pdk_root: Path) -> Path:
        """The OpenRCX rules file of the RC corner paired with a Liberty corner."""
        return pdk_root / "ihp-sg13g2" / self.data["rc"][self.corners[corner]["rc"]]["rules"]

    @property
    def sdc(self) -> dict[str, float]:
        return self.data["sdc"]

    @property
    def derate(self) -> dict[str, float]:
        return self.data["derate"]

    @property
    def liberty(self) -> dict:
        return self.data["liberty"]

    def tol(self, name: str) -> float:
        return self.data["tolerances"][name]

    def goal(self, name: str) -> float:
        return self.data["goals"][name]


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def parse(path: Path, text: str | None = None) -> Spec:
    """The spec at `path` (or `text`, read as if it were that file), checked."""
    def bad(msg: str):
        raise SpecError(f"{path}: {msg}")
    try:
        d = tomllib.loads(Path(path).read_text() if text is None else text)
    except FileNotFoundError:
        bad("file missing")
    except tomllib.TOMLDecodeError as e:
        bad(f"not valid TOML ({e})")

    def sec(name: str) -> dict:
        s = d.get(name)
        if not isinstance(s, dict) or not s:
            bad(f"[{name}] missing")
        return s

    def positive(where: str, key: str, v):
        if not _num(v) or v <= 0:
            bad(f"[{where}] {key} = {v!r} is not a positive number")

    for group in ("corners", "kit_corners"):
        for name, c in sec(group).items():
            for k, t in CORNER_KEYS.items():
                if k not in c:
                    bad(f"[{group}.{name}] {k} missing")
                if t is float and not _num(c[k]) or t is str and not isinstance(c[k], str):
                    bad(f"[{group}.{name}] {k} = {c[k]!r} is not a {'number' if t is float else 'string'}")
            positive(f"{group}.{name}", "vdd", c["vdd"])
    rc = sec("rc")
    for name, c in sec("corners").items():
        if c.get("rc") not in rc:
            bad(f"[corners.{name}] rc = {c.get('rc')!r} names no [rc.*] entry (known: {', '.join(rc)})")
    for name, r in rc.items():
        if not isinstance(r.get("rules"), str):
            bad(f"[rc.{name}] rules missing")
    for group, keys in (("sdc", SDC_KEYS), ("derate", DERATE_KEYS)):
        s = sec(group)
        for k in keys:
            if k not in s:
                bad(f"[{group}] {k} missing")
            if not _num(s[k]) or s[k] < 0:
                bad(f"[{group}] {k} = {s[k]!r} is not a number >= 0")
    s = d["sdc"]
    if s["input_delay"] + s["output_delay"] >= s["clock_period"]:
        bad(f"[sdc] input_delay + output_delay = {s['input_delay'] + s['output_delay']} ns leaves no time "
            f"in clock_period {s['clock_period']} ns")
    if not d["derate"]["early"] <= 1 <= d["derate"]["late"]:
        bad(f"[derate] early {d['derate']['early']} <= 1 <= late {d['derate']['late']} does not hold")
    lib = sec("liberty")
    for k in ("slews", "loads_x1", "constraint_slews"):
        v = lib.get(k)
        if not isinstance(v, list) or len(v) < 2 or not all(_num(x) and x > 0 for x in v) or v != sorted(set(v)):
            bad(f"[liberty] {k} must be a rising list of positive numbers")
    if not set(lib["constraint_slews"]) <= set(lib["slews"]):
        bad("[liberty] constraint_slews must be a subset of slews")
    if not isinstance(lib.get("pin_cap_point"), int) or not 0 <= lib["pin_cap_point"] < len(lib["slews"]):
        bad(f"[liberty] pin_cap_point = {lib.get('pin_cap_point')!r} is not an index of the tables")
    positive("liberty", "max_transition", lib.get("max_transition"))
    if lib["max_transition"] != max(lib["slews"]):
        bad(f"[liberty] max_transition {lib['max_transition']} ns is not the largest tabulated slew "
            f"{max(lib['slews'])} ns (the tables would not reach it)")
    if lib.get("max_capacitance_rule") not in MAX_CAP_RULES:
        bad(f"[liberty] max_capacitance_rule = {lib.get('max_capacitance_rule')!r} unknown "
            f"(known: {', '.join(MAX_CAP_RULES)})")
    for group, keys in (("tolerances", TOLERANCES), ("goals", GOALS), ("libcheck", LIBCHECK), ("figcheck", FIGCHECK)):
        s = sec(group)
        for k in keys:
            if k not in s:
                bad(f"[{group}] {k} missing")
            positive(group, k, s[k])
        extra = sorted(set(s) - set(keys))
        if extra:
            bad(f"[{group}] {', '.join(extra)} unknown (known: {', '.join(keys)})")
    if not isinstance(d["tolerances"]["tap_gap_sites"], int):
        bad(f"[tolerances] tap_gap_sites = {d['tolerances']['tap_gap_sites']!r} is not a whole number of sites")
    return Spec(Path(path), d)


@lru_cache(maxsize=None)
def load(path: Path = DEFAULT) -> Spec:
    return parse(Path(path))


# ---- the block's SDC ----------------------------------------------------------------

def sdc_text(s: Spec | None = None) -> str:
    """The housekeeping block's SDC from the spec (flow/housekeeping.sdc is this text)."""
    s = s or load()
    c, dr = s.sdc, s.derate
    io = c["clock_period"] - c["input_delay"] - c["output_delay"]
    return "\n".join([
        f"# Housekeeping block: generated from {s.path.relative_to(ROOT) if s.path.is_relative_to(ROOT) else s.path}"
        " by tufrad/spec.py (`python -m tufrad.spec > flow/housekeeping.sdc`); edit the spec, not this.",
        f"# clk at {c['clock_period']:g} ns; an input-to-output path must fit in {io:g} ns (inputs arrive "
        f"{c['input_delay']:g} ns after the edge, outputs are needed {c['output_delay']:g} ns before the next);",
        "# register-to-register paths get the whole period.",
        f"create_clock -name clk -period {c['clock_period']:g} [get_ports clk]",
        "# snap opens the alarm latch (tuf_dlhr_1, transparent while snap = 1): its enable, timed as",
        "# a clock of the same period",
        f"create_clock -name snap -period {c['clock_period']:g} [get_ports snap]",
        f"set_clock_uncertainty {c['clock_uncertainty']:g} [all_clocks]",
        f"set_input_delay {c['input_delay']:g} -clock clk [delete_from_list [all_inputs] [get_ports {{clk snap}}]]",
        f"set_output_delay {c['output_delay']:g} -clock clk [all_outputs]",
        f"set_input_transition {c['input_transition']:g} [all_inputs]",
        "# outputs leave the block on wires to the detector / bus logic; irq and irq_n leave the region",
        f"set_load {c['load']:g} [all_outputs]",
        f"set_load {c['load_irq']:g} [get_ports {{{' '.join(IRQ_PORTS)}}}]",
        "# on-chip variation: late paths slower, early paths faster, cells and nets alike",
        f"set_timing_derate -late {dr['late']:g}",
        f"set_timing_derate -early {dr['early']:g}",
        ""])


_SDC_READ = {
    "clock_period": [r"^create_clock -name clk -period (\S+) \[get_ports clk\]$",
                     r"^create_clock -name snap -period (\S+) \[get_ports snap\]$"],
    "clock_uncertainty": [r"^set_clock_uncertainty (\S+) \[all_clocks\]$"],
    "input_delay": [r"^set_input_delay (\S+) -clock clk "],
    "output_delay": [r"^set_output_delay (\S+) -clock clk \[all_outputs\]$"],
    "input_transition": [r"^set_input_transition (\S+) \[all_inputs\]$"],
    "load": [r"^set_load (\S+) \[all_outputs\]$"],
    "load_irq": [r"^set_load (\S+) \[get_ports \{irq irq_n\}\]$"],
}


def sdc_values(text: str) -> dict[str, list[float]]:
    """Every value the SDC gives each spec key (a key may be given more than once)."""
    out: dict[str, list[float]] = {}
    lines = [" ".join(ln.split()) for ln in text.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    for key, pats in _SDC_READ.items():
        for pat in pats:
            out.setdefault(key, []).extend(float(m.group(1)) for ln in lines for m in [re.match(pat, ln)] if m)
    for side in DERATE_KEYS:
        out[f"derate_{side}"] = [float(m.group(1)) for ln in lines
                                 for m in [re.match(rf"^set_timing_derate -{side} (\S+)$", ln)] if m]
    return out


def sdc_problems(text: str, where: str, s: Spec | None = None) -> list[str]:
    """The SDC's values against the spec: each spec value present, as often as the spec's SDC
    gives it, and no other value for it."""
    s = s or load()
    want = sdc_values(sdc_text(s))
    got = sdc_values(text)
    p = []
    for key, vals in want.items():
        g = got.get(key, [])
        if sorted(g) != sorted(vals):
            spec_key = key.replace("derate_", "[derate] ") if key.startswith("derate_") else f"[sdc] {key}"
            p.append(f"{where}: {key} {', '.join(f'{x:g}' for x in g) or 'missing'}; {s.path.name} {spec_key} = "
                     f"{vals[0]:g}")
    return p


def main(argv: list[str]) -> int:
    try:
        s = parse(Path(argv[1])) if len(argv) > 1 else load()
    except SpecError as e:
        print(f"tufrad.spec: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(sdc_text(s))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
