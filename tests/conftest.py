import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uttile.rules import Rules  # noqa: E402
from uttile.template import measure  # noqa: E402


@pytest.fixture(scope="session")
def rules():
    return Rules()


@pytest.fixture(scope="session")
def template(rules):
    return measure(rules=rules)


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
