"""GDS layer numbers by the kit's layer names, read from the kit's KLayout layer
properties (libs.tech/klayout/tech/sg13g2.lyp), never typed.

`layer("Metal1", "pin")` -> (8, 2).  The project's own marker layers (not kit
layers) are the only numbers defined here.
"""
from __future__ import annotations

import re
from functools import lru_cache

from .rules import RuleError, kit_root

LYP = "libs.tech/klayout/tech/sg13g2.lyp"

# Own marker: texts naming the drains of sensitive nodes (read by tufrad_hardening.drc).
# Layer 240 is unused by the kit's layer table; the test suite checks it stays so.
TUFRAD_SENS = (240, 25)


@lru_cache(maxsize=None)
def _table() -> dict[str, tuple[int, int]]:
    path = kit_root() / LYP
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RuleError(f"{path}: kit layer table missing") from None
    out = {}
    for m in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        out[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return out


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    key = f"{name}.{purpose}"
    t = _table()
    if key not in t:
        raise RuleError(f"layer {key} not in the kit's layer table {LYP}")
    return t[key]


def kit_layer_numbers() -> set[int]:
    return {ln for ln, _ in _table().values()}
