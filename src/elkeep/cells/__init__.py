"""Elkeep cells. Each module of this package that draws cells lists their descriptions
(elkeep.cells.description.Domino) in a module-level CELLS and its flops
(elkeep.cells.description.Flop) in FLOPS; `descriptions()` and `flops()` collect them, and
`drawn()` gives both (every cell with a layout), so shared code finds a cell by name and
never names one itself."""
from __future__ import annotations

import functools
import importlib
import pkgutil
from pathlib import Path

import klayout.db as db

from elkeep.cells.description import Domino, Flop
from elkeep.files import replacing

# modules of this package that hold no cells
_NOT_CELLS = {"description", "frame", "domino", "schematic", "columns", "route", "__main__"}


def _listed(attribute: str, taken: dict | None = None) -> dict:
    """The descriptions this package's modules list in `attribute`, by name, sorted; a name
    listed twice, or already in `taken`, is an error."""
    found: dict = {}
    for module in pkgutil.iter_modules(__path__):
        if module.name in _NOT_CELLS:
            continue
        for cell in getattr(importlib.import_module(f"{__name__}.{module.name}"), attribute, ()):
            if cell.name in found or cell.name in (taken or {}):
                raise ValueError(f"cell {cell.name} is described twice")
            found[cell.name] = cell
    return dict(sorted(found.items()))


@functools.lru_cache(maxsize=None)
def descriptions() -> dict[str, Domino]:
    """Every cell of the library by name, sorted by name."""
    return _listed("CELLS")


@functools.lru_cache(maxsize=None)
def flops() -> dict[str, Flop]:
    """Every flop of the library by name (module-level FLOPS of this package's modules)."""
    return _listed("FLOPS", descriptions())


def flop(name: str) -> Flop:
    cells = flops()
    if name not in cells:
        raise KeyError(f"unknown flop {name!r}; Elkeep has {sorted(cells)}")
    return cells[name]


def description(name: str) -> Domino:
    cells = descriptions()
    if name not in cells:
        raise KeyError(f"unknown cell {name!r}; Elkeep has {sorted(cells)}")
    return cells[name]


@functools.lru_cache(maxsize=None)
def pending() -> dict[str, Domino]:
    """Cells described but not yet drawn, by name: a module of this package may list
    descriptions in a module-level PENDING until the cell's layout lands and it joins
    CELLS (then it is left out here). Their paths run on the hand schematic."""
    drawn = descriptions()
    found: dict[str, Domino] = {}
    for module in pkgutil.iter_modules(__path__):
        if module.name in _NOT_CELLS:
            continue
        for cell in getattr(importlib.import_module(f"{__name__}.{module.name}"), "PENDING", ()):
            if cell.name not in drawn:
                found[cell.name] = cell
    return dict(sorted(found.items()))


def any_description(name: str) -> Domino:
    """A cell's description, drawn or pending."""
    cells = descriptions() | pending()
    if name not in cells:
        raise KeyError(f"unknown cell {name!r}; Elkeep has {sorted(descriptions())} "
                       f"and pending {sorted(pending())}")
    return cells[name]


def drawn() -> dict[str, Domino | Flop]:
    """Every cell with a layout (the domino cells and the flops) by name, sorted by name:
    what the GDS and the LEF hold."""
    return dict(sorted((descriptions() | flops()).items()))


def drawn_description(name: str) -> Domino | Flop:
    """The description of a cell with a layout, a domino cell or a flop."""
    cells = drawn()
    if name not in cells:
        raise KeyError(f"unknown cell {name!r}; Elkeep draws {sorted(cells)}")
    return cells[name]


def draw(name: str, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    """Draw a cell (a domino gate or a flop) into layout; returns it and its anchors (named
    shapes, dbu) that the damage tests break."""
    cell = drawn_description(name)
    return cell.draw(cell, layout)


def layout_of(name: str) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    draw(name, layout)
    return layout


def write_gds(layout: db.Layout, path: Path) -> Path:
    """Write through a temporary file and rename, so a crash never leaves half a GDS."""
    with replacing(path) as partial:
        layout.write(str(partial))
    return Path(path)


def build_gds(name: str, out_dir: Path) -> Path:
    return write_gds(layout_of(name), Path(out_dir) / f"{name}.gds")
