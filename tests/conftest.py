import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def case():
    def path(name):
        found = CASES / name
        assert found.is_file(), f"{found} missing: run python3 tests/cases/make_cases.py"
        return found
    return path
