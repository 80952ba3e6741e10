"""Elkeep cells. Each module of this package that draws cells lists their descriptions
(elkeep.cells.description.Domino) in a module-level CELLS; `descriptions()` collects them,
so shared code finds a cell by name and never names one itself."""
from __future__ import annotations

import functools
import importlib
import os
import pkgutil
import tempfile
from pathlib import Path

import klayout.db as db

from elkeep.cells.description import Domino

# modules of this package that hold no cells
_NOT_CELLS = {"description", "frame", "domino", "__main__"}


@functools.lru_cache(maxsize=None)
def descriptions() -> dict[str, Domino]:
    """Every cell of the library by name, sorted by name."""
    found: dict[str, Domino] = {}
    for module in pkgutil.iter_modules(__path__):
        if module.name in _NOT_CELLS:
            continue
        for cell in getattr(importlib.import_module(f"{__name__}.{module.name}"), "CELLS", ()):
            if cell.name in found:
                raise ValueError(f"cell {cell.name} is described twice")
            found[cell.name] = cell
    return dict(sorted(found.items()))


def description(name: str) -> Domino:
    cells = descriptions()
    if name not in cells:
        raise KeyError(f"unknown cell {name!r}; Elkeep has {sorted(cells)}")
    return cells[name]


def draw(name: str, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    """Draw a cell into layout; returns it and its anchors (named shapes, dbu) that the
    damage tests break."""
    cell = description(name)
    return cell.draw(cell, layout)


def layout_of(name: str) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    draw(name, layout)
    return layout


def write_gds(layout: db.Layout, path: Path) -> Path:
    """Write through a temporary file and rename, so a crash never leaves half a GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return path


def build_gds(name: str, out_dir: Path) -> Path:
    return write_gds(layout_of(name), Path(out_dir) / f"{name}.gds")
