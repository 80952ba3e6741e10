"""Cells described but not yet drawn: a module of elkeep.cells may list descriptions in a
module-level PENDING until the cell's layout lands and it joins CELLS (descriptions()).
Until then tests exercise their paths on the hand schematic (schematics/<name>.cdl); a
cell that has landed is left out here, so the tests over conftest.CELLS take it over."""
from __future__ import annotations

import importlib
import pkgutil

import elkeep.cells
from elkeep.cells import descriptions
from elkeep.cells.description import Domino


def pending() -> dict[str, Domino]:
    """Pending descriptions by name (those not in descriptions())."""
    drawn = descriptions()
    found: dict[str, Domino] = {}
    for module in pkgutil.iter_modules(elkeep.cells.__path__):
        if module.name.startswith("_"):
            continue
        for cell in getattr(importlib.import_module(f"elkeep.cells.{module.name}"), "PENDING", ()):
            if cell.name not in drawn:
                found[cell.name] = cell
    return dict(sorted(found.items()))


def any_cell(name: str) -> Domino:
    """A cell's description, drawn or pending."""
    cells = descriptions() | pending()
    if name not in cells:
        raise KeyError(f"no description of {name}")
    return cells[name]


# Test cases: every drawn cell on its extracted netlist, every pending one on its hand schematic.
EXTRACTED = "extracted"
HAND = "hand"
CASES = [(name, EXTRACTED) for name in descriptions()] + [(name, HAND) for name in pending()]
CASE_IDS = [f"{name}-{source}" for name, source in CASES]
