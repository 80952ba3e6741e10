"""Bring lib/ up to date with the cells as built (what `make` runs for the Liberty).

    python -m elkeep.characterization.liberty_update [--jobs N] [--out lib] [--build build]

For each corner of tech.CORNERS and each cell of elkeep.cells.descriptions(), with the
cell's netlist and GDS from `make` (build/pex/<cell>.pex.spice, build/gds/<cell>.gds):

- kept: the file's seal holds, its cell records the provenance liberty_char writes (the
  SHA-256 of the canonical netlist, of every job's deck, of the code that turns the
  measurements into tables and writes them with the description's fields, of the kit
  inputs, and the simulator) and all of it equals what these inputs give now
  (liberty_char.stale: the decks are made again, nothing is simulated), and its area
  equals the GDS outline's. Its figures are then what a characterization would write
  again: the characterizer is deterministic to the 4 digits it writes
  (tests/test_41_liberty_regen.py reruns seeded jobs byte for byte). Nothing is run. A
  change to the characterizer that leaves every deck and the table code as they were
  keeps the cell.
- characterized: every other cell (its layout, schematic, description, a deck, the
  table code, the kit or the simulator changed; a new cell; every cell of a missing
  or edited file), all of them in one pool of --jobs ngspice processes with reuse (as
  liberty_char --resume: a job already run with the same deck is not run again). Its
  text replaces the cell's in the file. A cell no longer described is dropped.

The library's header does not depend on the cells, and a change to what writes it
(the table code, the kit) makes every cell stale, so a file of kept and new cells is the
file a full characterization writes. A file with nothing to do is only touched (its time is
the build's); the result is checked against the inputs once more before it is written.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from elkeep import tech
from elkeep.cells import description, descriptions
from elkeep.characterization import liberty_char
from elkeep.characterization.liberty_char import CellInput, CharacterizationError
from elkeep.files import write_text_atomic
from elkeep.views import liberty
from elkeep.views.lef import outline_area

REPO = Path(__file__).resolve().parents[3]
_CELL = re.compile(r"^  cell \((\S+)\) \{\n", re.M)


def cell_texts(text: str) -> tuple[str, dict[str, str], str]:
    """(header, {cell: its text}, end) of a sealed Liberty text as liberty.write writes
    it; the seal is left out of the end."""
    body = text[:text.rstrip("\n").rfind("\n") + 1]
    starts = list(_CELL.finditer(body))
    end = body.rfind("}\n")
    if not starts or end < starts[-1].end():
        raise CharacterizationError("not a Liberty text of elkeep.views.liberty: no cell groups")
    bounds = [match.start() for match in starts] + [end]
    cells = {match.group(1): body[bounds[n]:bounds[n + 1]] for n, match in enumerate(starts)}
    return body[:bounds[0]], cells, body[end:]


def area_problem(library: liberty.Group, item: CellInput) -> str | None:
    """None if the library's area of the cell is its GDS outline's, as the writer writes it."""
    written = library.one("cell", item.cell.name).attributes.get("area")
    area = liberty._number(outline_area(item.gds, item.cell.name))
    return None if written == area else f"{item.cell.name}: area was {written}, the GDS outline is now {area} um2"


def why_stale(path: Path, inputs: list[CellInput], corner: str) -> tuple[dict[str, list[str]], list[str]]:
    """({cell: why its figures in the file at path do not come from these inputs} for the
    stale cells only, the file's cells that are not among the inputs)."""
    if not path.is_file():
        return {item.cell.name: [f"{path} does not exist"] for item in inputs}, []
    text = path.read_text()
    problem = liberty.seal_problem(text)
    if problem:
        return {item.cell.name: [f"{path}: {problem}"] for item in inputs}, []
    _, cells, _ = cell_texts(text)
    library = liberty.parse(text)
    stale: dict[str, list[str]] = {}
    for item in inputs:
        if item.cell.name not in cells:
            stale[item.cell.name] = [f"{item.cell.name} is not in {path}"]
            continue
        try:
            reasons = liberty_char.stale(text, item, corner)
        except CharacterizationError as error:
            reasons = [f"{item.cell.name}: {error}"]
        area = area_problem(library, item)
        reasons += [area] if area else []
        if reasons:
            stale[item.cell.name] = reasons
    return stale, sorted(set(cells) - {item.cell.name for item in inputs})


def merged(old: Path, new: Path, names: list[str]) -> str:
    """The Liberty text of `names` (sorted): each cell's text from `new` if it holds the
    cell, else from `old`; the header from `new`; sealed."""
    head, cells, end = cell_texts(new.read_text())
    if any(name not in cells for name in names):
        cells = cell_texts(old.read_text())[1] | cells
    text = head + "".join(cells[name] for name in sorted(names)) + end
    liberty.parse(text)
    return liberty.sealed(text)


def update(inputs: list[CellInput], out: Path, jobs: int, run_root: Path,
           corners: list[str] | None = None) -> dict[str, list[str]]:
    """Bring out/<library>.lib of each corner up to date (see the module docstring);
    returns the cells characterized per corner."""
    corners = corners or list(tech.CORNERS)
    paths = {corner: out / f"{liberty_char.library_name(corner)}.lib" for corner in corners}
    plan: dict[str, list[str]] = {}
    for corner, path in paths.items():
        stale, dropped = why_stale(path, inputs, corner)
        for item in inputs:
            reasons = stale.get(item.cell.name)
            print(f"{path.name}: {item.cell.name} " + ("to characterize: " + "; ".join(reasons[:3])
                                                      if reasons else "kept (provenance and area match)"))
        for name in dropped:
            print(f"{path.name}: {name} dropped (no longer described)")
        if stale or dropped:
            plan[corner] = sorted(stale)
    # one characterization per set of stale cells (usually one for every corner)
    by_cells: dict[tuple[str, ...], list[str]] = {}
    for corner, names in plan.items():
        by_cells.setdefault(tuple(names), []).append(corner)
    items = {item.cell.name: item for item in inputs}
    for names, group in by_cells.items():
        partial = {corner: run_root / "update" / paths[corner].name for corner in group}
        if names:
            cost = liberty_char.Cost()
            liberty_char.characterize([items[name] for name in names], partial, jobs, run_root,
                                      cost=cost, reuse=True)
            print(cost.report())
        for corner in group:
            source = partial[corner] if names else paths[corner]
            write_text_atomic(paths[corner], merged(paths[corner], source, list(items)))
            stale, dropped = why_stale(paths[corner], inputs, corner)
            if stale or dropped:
                raise CharacterizationError(f"{paths[corner]} still stale after the update: {stale} {dropped}")
            print(f"wrote {paths[corner]}")
    for corner, path in paths.items():
        if corner not in plan:
            os.utime(path)
    return plan


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.liberty_update",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice processes")
    parser.add_argument("--out", type=Path, default=REPO / "lib", help="folder of elkeep_<corner>.lib")
    parser.add_argument("--build", type=Path, default=REPO / "build",
                        help="make's build folder: gds/<cell>.gds and pex/<cell>.pex.spice")
    parser.add_argument("--run-dir", type=Path, help="run folders (default <build>/char)")
    args = parser.parse_args(argv)
    inputs = [CellInput(description(name), args.build / "pex" / f"{name}.pex.spice",
                        args.build / "gds" / f"{name}.gds") for name in descriptions()]
    missing = [str(path) for item in inputs for path in (item.netlist, item.gds) if not path.is_file()]
    if missing:
        parser.error(f"missing {', '.join(missing)}: build them first (make gds pex)")
    update(inputs, args.out, args.jobs, args.run_dir or args.build / "char")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
