"""The one list of figures not yet met (reports/unmet.md), which `.ci/run` prints at its end.

A row is a figure the library claims or targets and does not meet yet: its key, the figure,
the target, what was measured and the cell.  A gate whose figure is missed looks its key up
here instead of being skipped or marked as an expected failure, and fails if the figure is
met while its row is still listed (tests/test_seu.py for the upset claims).  No release is cut
while the list holds a row.

    | key | figure | target | measured | cell |
    |---|---|---|---|---|
    | upset:tuf_dfhr_1:master:typ | ... | ... | ... | tuf_dfhr_1 |
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "reports" / "unmet.md"
HEAD = ["key", "figure", "target", "measured", "cell"]
KEY = re.compile(r"[a-z][a-z0-9]*(:[A-Za-z0-9_.-]+)+")


class UnmetError(Exception):
    pass


def upset_key(cell: str, phase: str, corner: str) -> str:
    """The key of a cell's upset claims in one hold phase at one corner (tufrad/seu.py problems)."""
    return f"upset:{cell}:{phase}:{corner}"


def rows(path: Path | str = PATH) -> list[dict[str, str]]:
    """The table's rows; a missing file, a table without the five columns, a malformed or
    repeated key, or an empty cell is refused naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise UnmetError(f"{path}: cannot read ({e.strerror})") from None
    out, head, seen = [], None, set()
    for i, ln in enumerate(text.splitlines(), 1):
        if not ln.startswith("|"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if head is None:
            if cells != HEAD:
                raise UnmetError(f"{path}:{i}: the table's columns must be {' | '.join(HEAD)}")
            head = cells
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue
        if len(cells) != len(HEAD) or not all(cells):
            raise UnmetError(f"{path}:{i}: a row needs {len(HEAD)} non-empty cells")
        key = cells[0].strip("`")
        if not KEY.fullmatch(key):
            raise UnmetError(f"{path}:{i}: key {key!r} is not of the form kind:part[:part...]")
        if key in seen:
            raise UnmetError(f"{path}:{i}: key {key} listed twice")
        seen.add(key)
        out.append(dict(zip(HEAD, [key] + cells[1:])))
    if head is None:
        raise UnmetError(f"{path}: no table with the columns {' | '.join(HEAD)}")
    return out


def keys(path: Path | str = PATH) -> set[str]:
    return {r["key"] for r in rows(path)}


def verdict(key: str, missed: bool, listed: set[str] | None = None, path: Path | str = PATH) -> str:
    """A gate's verdict on a figure it may miss: "" when the figure is met and not listed or
    missed and listed; else what is wrong (a miss must be a row; a row must be a miss)."""
    listed = keys(path) if listed is None else listed
    if missed and key not in listed:
        return f"{key}: missed, and not a row of {path}"
    if not missed and key in listed:
        return f"{key}: met, but still a row of {path}"
    return ""


def main(argv: list[str]) -> int:
    """Prints the list (for .ci/run); exit 0 whatever it holds, 1 on a malformed list."""
    path = Path(argv[1]) if len(argv) > 1 else PATH
    try:
        rs = rows(path)
    except UnmetError as e:
        print(f"tufrad.unmet: error: {e}", file=sys.stderr)
        return 1
    print(f"==== figures not yet met ({path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}): "
          f"{len(rs)} row(s); no release while it holds one")
    for r in rs:
        print(f"  {r['cell']}: {r['figure']}: target {r['target']}; measured {r['measured']} [{r['key']}]")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
