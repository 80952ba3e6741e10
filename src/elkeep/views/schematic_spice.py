"""The cells' hand schematics as one SPICE library, for netgen: LibreLane's LVS
(Netgen.LVS, EXTRA_SPICE_MODELS) compares Magic's extraction, whose MOS are `X` calls of
the kit's sg13_lv_nmos / sg13_lv_pmos subcircuits, against it. The schematics are CDL
(`M` device lines); netgen reads an `M` line as a primitive transistor whose pins never
match the extracted subcircuit calls, so each becomes an `X` call, as in the kit's
sg13g2_stdcell.spice. Nothing else changes: the schematics stay the one source.

    python -m elkeep.views.schematic_spice --out spice/elkeep.spice
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Sequence

from elkeep.cells import descriptions
from elkeep.characterization.ngspice import subckt_from_cdl
from elkeep.files import write_text_atomic

REPO = Path(__file__).resolve().parents[3]
SCHEMATICS = REPO / "schematics"


def schematics() -> list[Path]:
    """Every described cell's hand schematic, sorted by cell name."""
    return [SCHEMATICS / f"{name}.cdl" for name in descriptions()]


def library_text(paths: Sequence[Path] | None = None) -> str:
    """The schematics (default: every described cell's), M lines as X calls."""
    parts = ["* Elkeep cells for netgen (LibreLane's LVS), written from schematics/<cell>.cdl\n"
             "* by elkeep.views.schematic_spice: CDL M lines as X calls of the kit's MOS subcircuits. Do not edit.\n"]
    for path in schematics() if paths is None else paths:
        if not Path(path).is_file():
            raise FileNotFoundError(f"no schematic {path}")
        parts.append(subckt_from_cdl(Path(path).read_text()))
    return "\n".join(parts)


def write_library(out: Path, paths: Sequence[Path] | None = None) -> Path:
    return write_text_atomic(Path(out), library_text(paths))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.views.schematic_spice", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        write_library(args.out)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
