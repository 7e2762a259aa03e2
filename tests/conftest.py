"""Fixtures of the pattern tests"""

import pytest

from toksar import design, pattern
from toksar.benches import pattern as pattern_bench


@pytest.fixture(scope="module")
def tile_design():
    return design.load()


@pytest.fixture(scope="module")
def cycles():
    return pattern.load()


@pytest.fixture(scope="module")
def schedule(tile_design, cycles):
    return pattern_bench.schedule_of(tile_design, len(cycles))
