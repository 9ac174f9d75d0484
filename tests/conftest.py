import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
BUILD = Path(os.environ.get("TUFRAD_BUILD", ROOT / "build"))


@pytest.fixture(scope="session")
def build_dir() -> Path:
    d = BUILD / "tests"
    d.mkdir(parents=True, exist_ok=True)
    return d
