"""What `make` builds and from what: Makefile rules written from the package, so that
the Makefile names no cell, no corner and no source file.

    python -m elkeep.makerules --out build/rules.mk [STEP=MODULE ...]

writes
- CELLS (elkeep.cells.descriptions()), PEX, SCHEMATICS (the hand schematics), REPORTS:
  one file per domino cell; FLOPS (elkeep.cells.flops()) and FLOP_REPORTS (their
  reports: area, transistors and Metal2 next to the kit's flops), one file per flop;
  GDS: one file per cell with a layout, the domino cells then the flops (the LEF holds
  them all);
- CORNERS (tech.CORNERS), LIBS (lib/elkeep_<corner>.lib of each, named by
  liberty_char.library_name) and TYP_LIB;
- each cell's GDS prerequisites: the source files of the module that draws it
  (description.draw) and of `python -m elkeep.cells`, with every elkeep module they
  import, transitively (read from the import statements, not by running them), and the
  kit's rule file; a module that only another cell imports is not among them, so a
  change to one cell's module rebuilds that cell alone, a change to a shared module
  (domino, frame, pcells, tech) every cell;
- each cell's extraction prerequisites beyond its GDS: its hand schematic; each flop's
  report prerequisites beyond its GDS: its hand schematic;
- SOURCES_<STEP> for each STEP=MODULE argument: the source files of that module and
  the elkeep modules it imports, plus the kit files the step reads;
- CELL_SOURCES: every cell's GDS sources (what a step reading the descriptions reads);
- FLOP_SOURCES: the source files of each flop's module (elkeep.cells.flops(), with what
  it imports), which the Verilog models read;
- FLOP_PEX: each flop's extraction, build/pex/<flop>.pex.spice, with its GDS and its
  hand schematic as prerequisites;
- an empty rule per source file, so a deleted module makes its dependants stale
  instead of stopping make.

Import statements inside functions count; modules loaded by name (importlib, as
elkeep.cells.descriptions() loads the cell modules) do not: that is what keeps one
cell's module out of another's prerequisites.
"""
from __future__ import annotations

import argparse
import ast
import importlib.util
import sys
from pathlib import Path

from elkeep import tech
from elkeep.files import write_text_atomic

REPO = Path(__file__).resolve().parents[2]
PACKAGE = "elkeep"


def _file(module: str) -> Path | None:
    """The source file of an elkeep module, None if there is no such module (a name
    imported from a module, not a module itself)."""
    try:
        spec = importlib.util.find_spec(module)
    except (ImportError, ValueError):
        return None
    return Path(spec.origin) if spec and spec.origin and spec.origin.endswith(".py") else None


def _imported(path: Path, module: str) -> set[str]:
    """elkeep modules an import statement of the file names (and their packages)."""
    package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    names: set[str] = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            names.add(base)
            names |= {f"{base}.{alias.name}" for alias in node.names}
    out = set()
    for name in names:
        if name == PACKAGE or name.startswith(PACKAGE + "."):
            parts = name.split(".")
            out |= {".".join(parts[:n]) for n in range(1, len(parts) + 1)}
    return out


def sources(*modules: str) -> list[Path]:
    """Source files (repo-relative) of the modules and of every elkeep module they import,
    transitively, with their packages' __init__.py; sorted."""
    seen: dict[str, Path] = {}
    todo = list(modules)
    while todo:
        module = todo.pop()
        if module in seen:
            continue
        path = _file(module)
        if path is None:
            if module in modules:
                raise ModuleNotFoundError(f"no elkeep module {module}")
            continue
        seen[module] = path
        todo += sorted(_imported(path, module) - set(seen))
    return sorted({path.relative_to(REPO) for path in seen.values()})


def kit_files(step: str) -> str:
    """The kit files a step reads, by path (a kit update rebuilds what depends on them):
    the drawing's rule values, Magic's technology, ngspice's set-up and the kit Liberty of
    each corner, the kit LEF, CDL and LVS deck a flop's report reads. None without a kit
    (the step then fails with the kit's own error)."""
    try:
        simulation = [tech.kit_path(tech.SPICEINIT)] + [tech.kit_liberty(corner) for corner in tech.CORNERS]
        kit_views = [tech.kit_path(tech.KIT_LEF), tech.kit_path(tech.KIT_CDL), tech.kit_path(tech.RUN_LVS),
                     tech.kit_path(tech.RUN_LVS).with_name("sg13g2.lvs")]
        files = {"gds": [tech.kit_path(tech.TECH_JSON)], "pex": [tech.kit_path(tech.MAGICRC)],
                 "lib": simulation, "report": simulation, "keeper": simulation,
                 "flop_report": kit_views}.get(step, [])
    except tech.NoKitError:
        return ""
    return " ".join(map(str, files))


def rules(steps: dict[str, str]) -> str:
    from elkeep.cells import descriptions, flops
    from elkeep.characterization.liberty_char import library_name
    cells = descriptions()
    flop_cells = flops()
    libs = {corner: f"lib/{library_name(corner)}.lib" for corner in tech.CORNERS}
    lines = ["# Written by `python -m elkeep.makerules`; remade by make when a source changes.",
             f"CELLS := {' '.join(cells)}",
             f"FLOPS := {' '.join(flop_cells)}",
             f"GDS := {' '.join(f'build/gds/{name}.gds' for name in [*cells, *flop_cells])}",
             f"PEX := {' '.join(f'build/pex/{name}.pex.spice' for name in cells)}",
             f"SCHEMATICS := {' '.join(str(cell.schematic.relative_to(REPO)) for cell in cells.values())}",
             f"REPORTS := {' '.join(f'reports/{name}.md' for name in cells)}",
             f"FLOP_REPORTS := {' '.join(f'reports/{name}.md' for name in flop_cells)}",
             f"CORNERS := {' '.join(tech.CORNERS)}",
             f"LIBS := {' '.join(libs.values())}",
             f"TYP_LIB := {libs['typ']}", ""]
    every: set[Path] = set()
    cell_sources: set[Path] = set()
    for number, (name, cell) in enumerate([*cells.items(), *flop_cells.items()], start=1):
        drawn = sources(cell.draw.__module__, "elkeep.cells.__main__")
        # a domino cell is extracted; a flop's report reads its hand schematic
        after_gds = "build/pex/{}.pex.spice" if name in cells else "reports/{}.md"
        (cell_sources if name in cells else every).update(drawn)
        lines += [f"INDEX_{name} := {number}",
                  f"build/gds/{name}.gds: {' '.join(map(str, drawn))} {kit_files('gds')}".rstrip(),
                  f"{after_gds.format(name)}: {cell.schematic.relative_to(REPO)}", ""]
    every |= cell_sources
    lines.append(f"CELL_SOURCES := {' '.join(map(str, sorted(cell_sources)))}")
    flop_sources = {path for flop in flop_cells.values() for path in sources(flop.draw.__module__)}
    every |= flop_sources
    lines.append(f"FLOP_SOURCES := {' '.join(map(str, sorted(flop_sources)))}")
    lines.append(f"FLOP_PEX := {' '.join(f'build/pex/{name}.pex.spice' for name in flops())}")
    # the GDS named here too: make would otherwise delete it as an intermediate file
    lines += [f"build/pex/{name}.pex.spice: build/gds/{name}.gds {flop.schematic.relative_to(REPO)}"
              for name, flop in flops().items()]
    for step, module in steps.items():
        found = sources(module)
        every |= set(found)
        lines.append(f"SOURCES_{step} := {' '.join(map(str, found))} {kit_files(step)}".rstrip())
    lines += ["", "# a deleted source makes its dependants stale instead of stopping make"]
    lines += [f"{path}:" for path in sorted(every)]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.makerules", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("steps", nargs="*", metavar="STEP=MODULE",
                        help="SOURCES_<STEP> := the sources of MODULE and what it imports")
    args = parser.parse_args(argv)
    steps = {}
    for item in args.steps:
        step, sep, module = item.partition("=")
        if not sep or not step or not module:
            parser.error(f"want STEP=MODULE, got {item!r}")
        steps[step] = module
    try:
        text = rules(steps)
    except ModuleNotFoundError as error:
        parser.error(str(error))
    write_text_atomic(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
