"""Cells described but not yet drawn: a module of elkeep.cells may list descriptions in a
module-level PENDING until the cell's layout lands and it joins CELLS (descriptions()).
Until then tests exercise their paths on the hand schematic (schematics/<name>.cdl); a
cell that has landed is left out here, so the tests over conftest.CELLS take it over."""
from __future__ import annotations

from elkeep.cells import any_description as any_cell, descriptions, pending

# Test cases: every drawn cell on its extracted netlist, every pending one on its hand schematic.
EXTRACTED = "extracted"
HAND = "hand"
CASES = [(name, EXTRACTED) for name in descriptions()] + [(name, HAND) for name in pending()]
CASE_IDS = [f"{name}-{source}" for name, source in CASES]
