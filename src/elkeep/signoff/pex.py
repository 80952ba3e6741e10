"""Parasitic extraction of one cell with Magic, into a netlist ngspice runs directly.

`extract(gds, cell, schematic, out_dir)` writes out_dir/<cell>.pex.spice: one flat
.subckt named like the cell, with the pins in the order of the hand schematic's .subckt
(Magic's `readspice` annotates the port order), the devices as `X... sg13_lv_nmos/pmos`
calls and every coupling and ground capacitance (`ext2spice cthresh 0`).

Capacitance only is the sign-off netlist. R+C (`resistance=True`, Magic's extresist) runs
and simulates (test_30 on a kit inverter), but Magic then writes the internal nets'
capacitance as capacitance to ground on their `.tN`/`.nN` pieces, without the couplings
between nets: extracted with --rc, a cell's dynamic node carried capacitance to VSS
only, where the C-only netlist has its couplings to Y and CLK, which a domino gate's
timing depends on. That comparison was read from one run of this module on one cell with
and without --rc; no test holds it.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from elkeep import tech

# Paths are brace-quoted: Tcl would otherwise substitute '[...]' in a folder name.
SCRIPT_C = """\
gds read {{{gds}}}
load {cell}
readspice {{{schematic}}}
select top cell
extract path {{{ext_dir}}}
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {{{netlist}}}
quit -noprompt
"""

# Magic's recipe for R+C (KIT-NOTES): resistance network by extresist.
SCRIPT_RC = """\
gds read {{{gds}}}
load {cell}
readspice {{{schematic}}}
select top cell
extract path {{{ext_dir}}}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {{{netlist}}}
quit -noprompt
"""


class ExtractionError(RuntimeError):
    """Magic's output is not a usable netlist of the cell."""


def joined_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_pins(text: str, cell: str) -> list[str]:
    """Pins of `.subckt cell` in a SPICE/CDL text, in order; KeyError if absent."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise KeyError(cell)


def check_netlist(text: str, cell: str, pins: list[str]) -> None:
    """Raise ExtractionError unless text holds .subckt cell with these pins and devices."""
    try:
        found = subckt_pins(text, cell)
    except KeyError:
        raise ExtractionError(f"extracted netlist has no .subckt {cell}") from None
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise ExtractionError(f"extracted .subckt {cell} lacks pins {missing} (has {found})")
    if found != pins:
        raise ExtractionError(f"extracted .subckt {cell} pin order {found} != schematic {pins}")
    devices = [line for line in joined_lines(text)
               if line[0] in "Xx" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line)]
    if not devices:
        raise ExtractionError(f"extracted .subckt {cell} has no MOS devices")


def extract(gds: Path, cell: str, schematic: Path, out_dir: Path,
            resistance: bool = False) -> Path:
    """Extract `cell` of `gds` with parasitic C (and R if asked); return the netlist path."""
    gds, schematic, out_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(out_dir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"GDS {gds} does not exist")
    if not schematic.is_file():
        raise FileNotFoundError(f"schematic {schematic} does not exist")
    try:
        pins = subckt_pins(schematic.read_text(), cell)
    except KeyError:
        raise ExtractionError(f"schematic {schematic} has no .subckt {cell}") from None
    magicrc = tech.kit_path(tech.MAGICRC)
    work = out_dir / f"{cell}.magic"
    work.mkdir(parents=True, exist_ok=True)
    final = out_dir / f"{cell}.pex.spice"
    partial = out_dir / f".{cell}.pex.spice.tmp"
    partial.unlink(missing_ok=True)
    template = SCRIPT_RC if resistance else SCRIPT_C
    script = work / "extract.tcl"
    script.write_text(template.format(gds=gds, cell=cell, schematic=schematic,
                                      ext_dir=work, netlist=partial))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.kit_root().parent))
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
        cwd=work, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (work / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not partial.is_file():
        raise ExtractionError(f"Magic did not write a netlist for {cell}: see {work / 'magic.log'}")
    check_netlist(partial.read_text(), cell, pins)
    os.replace(partial, final)
    return final


def build_and_extract(cell: str, gds_dir: Path, pex_dir: Path) -> tuple[Path, Path]:
    """The sign-off netlist: the cell built from our generators into gds_dir, extracted
    into pex_dir against its hand schematic. Returns (gds, netlist)."""
    from elkeep.cells import build_gds, description
    gds = build_gds(cell, gds_dir)
    return gds, extract(gds, cell, description(cell).schematic, pex_dir)


def main(argv: list[str]) -> int:
    import argparse
    parser = argparse.ArgumentParser(prog="python -m elkeep.signoff.pex", description=extract.__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--rc", action="store_true", help="also extract resistance")
    args = parser.parse_args(argv)
    print(extract(args.gds, args.cell, args.schematic, args.out_dir, resistance=args.rc))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
