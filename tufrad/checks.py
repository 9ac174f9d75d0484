"""Runs the sign-off decks (the kit's DRC and LVS, the project's own hardening deck)
and reads their results.  Nothing here trusts an exit code alone: results are
parsed from the report databases and logs the tools write.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .rules import kit_root
from .template import Template, load as load_template

ROOT = Path(__file__).resolve().parent.parent
OWN_DECK = ROOT / "tech" / "tufrad_hardening.drc"
KIT_PYTHON = os.environ.get("TUFRAD_KIT_PYTHON", "/opt/eda/bin/python3")


class CheckError(Exception):
    pass


def need_tool(name: str) -> str:
    path = shutil.which(name) if "/" not in name else (name if os.access(name, os.X_OK) else None)
    if not path:
        raise CheckError(f"tool {name} not found (install it or put it on PATH)")
    return path


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"  # the environment says sky130A
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def lyrdb_counts(path: Path) -> Counter:
    """Violations per category in a KLayout report database."""
    if not path.is_file():
        raise CheckError(f"{path}: report database missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise CheckError(f"{path}: unreadable report database ({e})") from None
    counts: Counter = Counter()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = item.findtext("category", "").strip().strip("'")
        counts[cat] += 1
    return counts


def run_own_deck(gds: Path, out_dir: Path, pairs: list[tuple[str, str]] = (),
                 tpl: Template | None = None) -> Counter:
    """The project's hardening deck on one GDS; returns violations per rule."""
    tpl = tpl or load_template()
    klayout = need_tool("klayout")
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / (Path(gds).stem + ".own.lyrdb")
    report.unlink(missing_ok=True)
    cmd = [klayout, "-b", "-r", str(OWN_DECK),
           "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"sens_space={tpl.sens_space / 1000}",
           "-rd", f"ring_width={tpl.ring_width / 1000}",
           "-rd", f"tap_distance={tpl.tap_max_distance / 1000}",
           "-rd", "pairs=" + ",".join(f"{a}:{b}" for a, b in pairs)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise CheckError(f"{OWN_DECK}: deck failed on {gds}: {p.stderr.strip().splitlines()[-1:]}")
    return lyrdb_counts(report)


def run_kit_drc(gds: Path, run_dir: Path, topcell: str | None = None) -> Counter:
    """The kit's run_drc.py --no_density (deep mode); returns violations per rule."""
    need_tool(KIT_PYTHON)
    deck = kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [KIT_PYTHON, str(deck), f"--path={gds}", "--no_density", f"--run_dir={run_dir}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env())
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise CheckError(f"{gds}: kit DRC wrote no report (exit {p.returncode}); see {run_dir}/run_drc.log")
    total: Counter = Counter()
    for db in dbs:
        total += lyrdb_counts(db)
    return total


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="tufrad.checks")
    ap.add_argument("what", choices=["own", "drc"])
    ap.add_argument("gds")
    ap.add_argument("--pairs", default="")
    ap.add_argument("--out", default="build/checks")
    a = ap.parse_args(argv[1:])
    try:
        if a.what == "own":
            pairs = [tuple(p.split(":")) for p in a.pairs.split(",") if p]
            c = run_own_deck(Path(a.gds), Path(a.out), pairs)
        else:
            c = run_kit_drc(Path(a.gds), Path(a.out) / (Path(a.gds).stem + ".drc"))
    except CheckError as e:
        print(f"tufrad.checks: error: {e}", file=sys.stderr)
        return 2
    for k, v in sorted(c.items()):
        print(f"{k}: {v}")
    print(f"total: {sum(c.values())}")
    return 1 if sum(c.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
