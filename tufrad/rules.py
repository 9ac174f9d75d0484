"""The one rule table: rule values read from the IHP SG13G2 kit, never retyped.

The kit's DRC deck (ihp-sg13g2.drc, get_drc_values) loads the tech JSON of the
PCell library and then merges the deck's own default JSON over it, so a value in
the default JSON wins.  We reproduce exactly that merge, so the table holds the
values the deck really checks, and we remember which file each value came from.
Device limits (minimum hv W/L, tap and antenna-diode sizes) come from the same
tech JSON's `pcells` section.

Values are kept in integer nanometres (the kit's grid is 5 nm, database unit
1 nm) for lengths, so generators never do float geometry.
"""
from __future__ import annotations

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# Rules the JSON files lack but the deck's extra ("maximal") rules check with a value
# in their message, e.g. output("M2.c1", "... = 0.05"); read from there.
MAXIMAL_DRC = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"

# Rule families a generator or check of this project uses, by the kit's prefix.
# (M2.x is stored by the kit as Mn_x: "Metal n" rules apply to Metal2..Metal5, so the
# Metal3..Metal5 width, space and area are M2.a, M2.b, M2.d; V2.x is stored as Vn_x, Via2..Via4,
# so Via3 and Via4 use the V2.x values.)
FAMILIES = ("grid", "NW", "Act", "TGO", "Gat", "pSD", "Cnt", "M1", "V1", "Mn", "Vn", "LU", "Ant")

# Rules whose values are not lengths.  Everything else is a length in um.
AREA_RULES = {"Act_d", "Act_e", "Gat_e", "pSD_g", "pSD_k", "pSD_l", "M1_d", "Mn_d", "Ant_g"}
COUNT_RULES = {"Cnt_b1_nr", "V1_b1_nr", "Vn_b1_nr", "Ant_f"}
RATIO_RULES = {"Ant_a", "Ant_b", "Ant_c", "Ant_d", "Ant_e", "M1_j", "M1_k", "Mn_j", "Mn_k"}

# Rules the generators and checks use; each must exist (and lengths be on grid)
# when the table loads, so a kit that lost one fails at once, naming it.
USED = (
    "NW.a", "NW.b", "NW.c1", "NW.d1", "NW.e1", "NW.f1",
    "Act.a", "Act.b", "Act.d",
    "TGO.a", "TGO.c", "TGO.e", "TGO.f",
    "Gat.a", "Gat.a3", "Gat.a4", "Gat.b", "Gat.b1", "Gat.c", "Gat.d", "Gat.e",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i1", "pSD.j1",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "M2.e", "M2.e_w",
    "V2.a", "V2.b", "V2.c", "V2.c1", "M3.c", "M3.c1", "M4.c", "M4.c1", "M5.c", "M5.c1",
    "LU.a", "LU.b", "Ant.g",
)

# Device limits from the `pcells` section, by the kit's own key.
PCELL_KEYS = (
    "nmosHV_model", "nmosHV_minL", "nmosHV_minW", "nmosHV_maxW",
    "pmosHV_model", "pmosHV_minL", "pmosHV_minW", "pmosHV_maxW",
    "ntap1_minLW", "ptap1_minLW",
    "dantenna_model", "dantenna_minL", "dantenna_minW", "dantenna_dov",
)


class RuleError(Exception):
    """A rule the project needs is missing, off grid or unreadable."""


def _unit(key: str) -> str:
    if key in AREA_RULES:
        return "um2"
    if key in COUNT_RULES:
        return "count"
    if key in RATIO_RULES:
        return "ratio"
    return "um"


def _si_to_um(text: str, key: str) -> float:
    """'0.45u' -> 0.45 ; '10m' (metre) -> 1e4.  Kit pcell values carry SI suffixes."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    t = text.strip()
    if t and t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    raise RuleError(f"{key}: cannot read kit value {text!r} as a length")


@dataclass(frozen=True)
class Rule:
    name: str      # the kit's rule name with a dot, e.g. "Gat.a3" (pcell keys as is)
    key: str       # the kit's JSON key, e.g. "Gat_a3"
    value: float   # in `unit`
    unit: str
    source: str    # kit file, relative to the kit root

    @property
    def nm(self) -> int:
        """Length rules in integer nanometres."""
        if self.unit != "um":
            raise RuleError(f"{self.name}: is {self.unit}, not a length")
        return int(round(self.value * 1000))


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / "ihp-sg13g2"
    if not root.is_dir():
        raise RuleError(f"kit not found: {root} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return root


def _dotted(key: str) -> str:
    fam, _, rest = key.partition("_")
    fam = {"Mn": "M2", "Vn": "V2"}.get(fam, fam)
    return f"{fam}.{rest}" if rest else key


class RuleTable:
    def __init__(self, root: Path | None = None):
        self.root = Path(root) if root else kit_root()
        self.rules: dict[str, Rule] = {}
        tech, default = self.root / TECH_JSON, self.root / DEFAULT_JSON
        tech_rules = self._load(tech)["drc_rules"]
        default_rules = self._load(default)["drc_rules"]
        # Same merge as the deck: tech_rules.merge(default_rules) -> default wins.
        merged = {k: (v, TECH_JSON) for k, v in tech_rules.items()}
        merged.update({k: (v, DEFAULT_JSON) for k, v in default_rules.items()})
        grid = merged.get("grid")
        if grid is None:
            raise RuleError(f"{default}: rule grid missing")
        self.grid_nm = int(round(float(grid[0]) * 1000))
        for key, (val, src) in merged.items():
            if key.split("_")[0] not in FAMILIES:
                continue
            unit = _unit(key)
            self.rules[_dotted(key)] = Rule(_dotted(key), key, float(val), unit, src)
        try:
            deck = (self.root / MAXIMAL_DRC).read_text()
        except FileNotFoundError:
            raise RuleError(f"{self.root / MAXIMAL_DRC}: kit file missing") from None
        import re
        for m in re.finditer(r'output\("([A-Za-z0-9]+)\.([a-z0-9]+)", "([^"]*)= ([0-9.]+)"\)', deck):
            fam, rest, text, val = m.groups()
            name = f"{fam}.{rest}"
            key = f"{'Mn' if fam == 'M2' else fam}_{rest}"
            if fam.split("_")[0] in FAMILIES + ("M2", "M3", "M4", "M5", "V2") and name not in self.rules and "µm²" not in text \
                    and "um2" not in text and "[%]" not in text:
                self.rules[name] = Rule(name, key, float(val), "um", MAXIMAL_DRC)
        pc = self._load(tech).get("pcells", {})
        for key in PCELL_KEYS:
            if key not in pc:
                raise RuleError(f"{tech}: device limit {key} missing from pcells")
            raw = pc[key]
            if key.endswith("_model"):
                self.rules[key] = Rule(key, key, 0.0, "name:" + raw, TECH_JSON)
                continue
            r = Rule(key, key, _si_to_um(raw, key), "um", TECH_JSON)
            self._check_grid(r)
            self.rules[key] = r

        for name in USED:
            r = self[name]
            if r.unit == "um":
                self._check_grid(r)

    def _load(self, path: Path) -> dict:
        try:
            return json.loads(path.read_text())
        except FileNotFoundError:
            raise RuleError(f"{path}: kit file missing") from None
        except (json.JSONDecodeError, KeyError) as e:
            raise RuleError(f"{path}: unreadable rule file ({e})") from None

    def _check_grid(self, r: Rule) -> None:
        nm = r.value * 1000
        if abs(nm - round(nm)) > 1e-6 or int(round(nm)) % self.grid_nm:
            raise RuleError(f"{r.name}: value {r.value} um is off the {self.grid_nm} nm grid ({r.source})")

    def __getitem__(self, name: str) -> Rule:
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"rule {name} not in the kit's rule table") from None

    def nm(self, name: str) -> int:
        r = self[name]
        self._check_grid(r)
        return r.nm

    def model(self, key: str) -> str:
        return self[key].unit.removeprefix("name:")

    def dump(self) -> str:
        """Human-readable dump, one rule a line; committed as tech/rules.txt."""
        lines = ["# Tufrad rule table, generated from the IHP SG13G2 kit by `python -m tufrad.rules`.",
                 f"# kit: $PDK_ROOT/ihp-sg13g2  grid: {self.grid_nm} nm",
                 f"# {'name':<16} {'value':>10} {'unit':<16} source"]
        for name in sorted(self.rules, key=str.lower):
            r = self.rules[name]
            val = "-" if r.unit.startswith("name:") else f"{r.value:g}"
            lines.append(f"{name:<18} {val:>10} {r.unit:<16} {r.source}")
        return "\n".join(lines) + "\n"


_TABLE: RuleTable | None = None


def table() -> RuleTable:
    """The project's one table (cached)."""
    global _TABLE
    if _TABLE is None:
        _TABLE = RuleTable()
    return _TABLE


def main(argv: list[str]) -> int:
    try:
        text = RuleTable().dump()
    except RuleError as e:
        print(f"tufrad.rules: error: {e}", file=sys.stderr)
        return 1
    if len(argv) > 1:
        out = Path(argv[1])
        tmp = out.with_suffix(out.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(out)  # never leave a half-written dump
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
