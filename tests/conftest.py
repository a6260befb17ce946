# ---------------------------------------------------------------------------
# conftest.py : puts the repository root on the import path
# ---------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import pytest


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
