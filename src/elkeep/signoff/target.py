"""What a sign-off command checks: a cell of the library, built from its description into
the run folder, or a GDS file as given (its top cell, or the one named).

Exit codes of the sign-off commands (`python -m elkeep.signoff.drc|lvs`, `make drc|lvs`):
0 clean / matching, 1 a violation / a mismatch, 2 bad input (the cause printed), 3 the
kit's deck ran but left no verdict (its output file named).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

CLEAN, FAILED, BAD_INPUT, NO_VERDICT = 0, 1, 2, 3


class BadInput(ValueError):
    """An argument a sign-off command cannot check: unknown cell, missing or unreadable
    file, a top cell the GDS lacks."""


@dataclass
class Target:
    gds: Path
    top: str
    run_dir: Path
    cell: str | None        # the library cell of that name, if the top cell is one


def _looks_like_a_file(text: str) -> bool:
    return "/" in text or Path(text).suffix.lower() in (".gds", ".gds2", ".gdsii", ".oas")


def resolve(what: str, topcell: str | None, run_dir: Path | None, check: str) -> Target:
    """A cell name: the cell built into run_dir (default build/<check>/<cell> of the
    repository, wherever the command runs). A GDS path: read as given, its only top cell
    or `topcell`. Raises BadInput naming the cause."""
    from elkeep import cells
    from elkeep.cells.description import REPO
    described = cells.descriptions() | cells.flops()
    if what in described and not Path(what).exists():
        if topcell not in (None, what):
            raise BadInput(f"--topcell {topcell}: a cell built from its description has top cell {what}")
        folder = Path(run_dir or REPO / "build" / check / what)
        return Target(cells.build_gds(what, folder), what, folder, what)
    gds = Path(what)
    if not gds.exists():
        if _looks_like_a_file(what):
            raise BadInput(f"GDS file {what} does not exist")
        raise BadInput(f"unknown cell {what!r} (and no file of that name); Elkeep has {sorted(described)}")
    if not gds.is_file():
        raise BadInput(f"{what} is not a file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BadInput(f"cannot read {what} as a layout: {str(error).splitlines()[0]}") from None
    if topcell is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise BadInput(f"{what} has {len(tops)} top cells {sorted(tops)}: name one with --topcell")
        topcell = tops[0]
    elif not layout.has_cell(topcell):
        raise BadInput(f"{what} has no cell {topcell!r}")
    folder = Path(run_dir or REPO / "build" / check / topcell)
    return Target(gds, topcell, folder, topcell if topcell in described else None)


def parser(check: str, description: str) -> argparse.ArgumentParser:
    """The command line of `python -m elkeep.signoff.<check>` with the arguments every
    sign-off command takes: CELL_OR_GDS, --topcell, --run-dir (see resolve)."""
    parser = argparse.ArgumentParser(prog=f"python -m elkeep.signoff.{check}", description=description)
    parser.add_argument("what", metavar="CELL_OR_GDS", help="a cell of the library (built from its "
                        "description into the run folder) or a GDS file (checked as given)")
    parser.add_argument("--topcell", help="the GDS's cell to check (default: its only top cell)")
    parser.add_argument("--run-dir", type=Path, help=f"default build/{check}/<top cell> in the repository")
    return parser


def fail(error: Exception, prog: str) -> int:
    print(f"{prog}: error: {error}", file=sys.stderr)
    return BAD_INPUT


def kit_errors(output: str, count: int = 2) -> str:
    """The first distinct error messages in a kit deck's output (KLayout's and the
    runner's 'ERROR: ...' lines), else its last line: the cause a no-verdict names."""
    errors: list[str] = []
    for line in output.splitlines():
        found = re.search(r"\bERROR\b\s*\|?\s*:?\s*(.*)", line)
        message = found.group(1).strip() if found else ""
        if message and message not in errors:
            errors.append(message)
    if errors:
        return "; ".join(errors[:count])
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"
