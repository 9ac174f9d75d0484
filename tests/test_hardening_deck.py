"""The own hardening deck passes the clean case and flags each planted fault."""
import pytest

from tests.cases.hardening_cases import CASES, build
from tufrad.checks import run_own_deck


@pytest.mark.parametrize("case", sorted(CASES))
def test_own_deck(case, build_dir):
    pairs, expect = CASES[case]
    gds = build(case, build_dir / "cases")
    counts = run_own_deck(gds, build_dir / "own", pairs)
    if expect is None:
        assert sum(counts.values()) == 0, dict(counts)
    else:
        assert counts.get(expect, 0) > 0, f"{case}: {expect} not flagged: {dict(counts)}"
        others = {k: v for k, v in counts.items() if k != expect}
        assert not others, f"{case}: unexpected {others}"
