"""Shared test settings"""

from pathlib import Path

import pytest

from violetmatchline import post, records, search_bench, timing

CASE_TIMING = Path(__file__).resolve().parent / "cases" / "timing.inc"


@pytest.fixture(autouse=True)
def case_timing(monkeypatch):
    """Read the bench timing of the known answers, so that moving the product's strobe changes no answer."""
    for module in (post, records, search_bench):
        monkeypatch.setattr(module, "read_timing", lambda path=CASE_TIMING: timing.read_timing(path))
