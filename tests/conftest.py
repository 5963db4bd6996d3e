# ----------------------------------------------------------------------------
# conftest.py  shared fixtures
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

CASES = Path(__file__).with_name("cases")


def serial(function, batches):
    return [function(batch) for batch in batches]


@pytest.fixture
def cases():
    return CASES
