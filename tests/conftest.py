"""Test set-up: the synthetic cases live in tests/cases."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))


@pytest.fixture(autouse=True)
def logic_supply(monkeypatch):
    """Set the logic supply as signoff does for a bench's post step."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
