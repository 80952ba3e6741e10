"""Shared fixtures: the built GDS of each cell (built once per session into build/gds)."""
from __future__ import annotations

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def dand2_gds() -> Path:
    from elkeep.cells import build_gds
    return build_gds("ek_dand2_r4", BUILD / "gds")


@pytest.fixture(scope="session")
def dand2_schematic() -> Path:
    return ROOT / "schematics" / "ek_dand2_r4.cdl"
