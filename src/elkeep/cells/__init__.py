"""Elkeep cells: one class per gate; `build_gds` writes one cell's GDS."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db

from elkeep.cells.ek_dand2_r4 import Dand2

CELLS = {"ek_dand2_r4": Dand2}


def cell_class(name: str):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; Elkeep has {sorted(CELLS)}")
    return CELLS[name]


def layout_of(name: str, **parameters) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    cell_class(name)(**parameters).draw(layout)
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


def build_gds(name: str, out_dir: Path, **parameters) -> Path:
    return write_gds(layout_of(name, **parameters), Path(out_dir) / f"{name}.gds")
