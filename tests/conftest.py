import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cpll import benches  # noqa: E402


@pytest.fixture(scope="session")
def load_bench():
    """Loads a bench script by name as a module, afresh at each call."""
    return benches.load
