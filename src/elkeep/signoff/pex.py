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

The flops (elkeep.cells.flops()) are extracted the same way, C only. On the first flop at
typ (5 fF on each output), the resistances moved CLK->Q and CLK->Q_N by 1.6 to 2.5 ps of
277 to 341 ps (its --rc netlist against a copy with every resistor set to 1 mOhm), the
couplings --rc drops by 20 to 25 ps (C only against --rc); its --rc netlist passes the
sequential check at typ. Read from one ad hoc run (a CLK->Q deck outside the repository)
at commit fa62e4f; no test holds it.

Extraction cache. `build_and_extract` and the command line keep each netlist Magic wrote
in a cache folder ($ELKEEP_PEX_CACHE, else build/pex_cache of the repository), keyed by
what goes into Magic: the layout (the GDS records with the library's and the cells'
dates zeroed: a new build of the same layout is the same layout), the cell name, the
schematic, the extraction script, every file of the kit's Magic folder (the magicrc and
what it loads) and Magic's version. A cell extracts once for all the sessions and tree
copies that share the folder; any changed input extracts again (tests/test_30_pex.py).
A cached netlist goes through check_netlist like a new one; one that fails it is
extracted again. `extract` alone caches only when given a folder.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from elkeep import tech
from elkeep.files import write_text_atomic

REPO = Path(__file__).resolve().parents[3]
CACHE_ENV = "ELKEEP_PEX_CACHE"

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


# ------------------------------------------------------------------ the cache's key

_DATED = (0x0102, 0x0502)      # GDS BGNLIB and BGNSTR: two dates each, then nothing else


def layout_digest(gds: Path) -> str:
    """sha256 of a GDS file with the dates of its BGNLIB and BGNSTR records zeroed (KLayout
    writes the time of writing there); a file that does not walk as GDS records is
    hashed as it is."""
    data = bytearray(Path(gds).read_bytes())
    at = 0
    while at + 4 <= len(data):
        length = int.from_bytes(data[at:at + 2], "big")
        if length < 4 or at + length > len(data):
            return hashlib.sha256(Path(gds).read_bytes()).hexdigest()
        if int.from_bytes(data[at + 2:at + 4], "big") in _DATED:
            data[at + 4:at + length] = bytes(length - 4)
        at += length
    if at != len(data):
        return hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    return hashlib.sha256(bytes(data)).hexdigest()


def magicrc_path() -> Path:
    """The kit's magicrc (the folder it sits in holds what it loads)."""
    return tech.kit_path(tech.MAGICRC)


def folder_digest(folder: Path) -> str:
    """sha256 over every file of a folder (its relative name and bytes), in name order."""
    digest = hashlib.sha256()
    for path in sorted(p for p in Path(folder).rglob("*") if p.is_file()):
        digest.update(str(path.relative_to(folder)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def magic_version() -> str:
    """`magic --version` (the extractor is an input too); an error if Magic does not run."""
    try:
        proc = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ExtractionError(f"Magic does not run: {error}") from None
    if proc.returncode != 0 or not proc.stdout.strip():
        raise ExtractionError(f"`magic --version` failed: {(proc.stdout + proc.stderr).strip()}")
    return proc.stdout.strip()


def cache_key(gds: Path, cell: str, schematic: Path, resistance: bool = False,
              magicrc: Path | None = None) -> str:
    """The cache's key of an extraction: a digest of everything that goes into Magic (the
    module docstring's list)."""
    magicrc = Path(magicrc) if magicrc else magicrc_path()
    parts = [layout_digest(gds), cell, hashlib.sha256(Path(schematic).read_bytes()).hexdigest(),
             SCRIPT_RC if resistance else SCRIPT_C, magicrc.name, folder_digest(magicrc.parent),
             magic_version()]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def cache_dir() -> Path:
    """$ELKEEP_PEX_CACHE, else build/pex_cache of the repository."""
    return Path(os.environ.get(CACHE_ENV) or REPO / "build" / "pex_cache")


# ------------------------------------------------------------------ extraction

def _run_magic(magicrc: Path, script: Path, work: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.kit_root().parent))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
        cwd=work, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )


def extract(gds: Path, cell: str, schematic: Path, out_dir: Path,
            resistance: bool = False, cache: Path | None = None) -> Path:
    """Extract `cell` of `gds` with parasitic C (and R if asked); return the netlist path.
    With `cache` (a folder): the netlist kept there for the same inputs (cache_key) if it
    passes check_netlist, else Magic's, kept there for the next call."""
    gds, schematic, out_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(out_dir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"GDS {gds} does not exist")
    if not schematic.is_file():
        raise FileNotFoundError(f"schematic {schematic} does not exist")
    try:
        pins = subckt_pins(schematic.read_text(), cell)
    except KeyError:
        raise ExtractionError(f"schematic {schematic} has no .subckt {cell}") from None
    magicrc = magicrc_path()
    final = out_dir / f"{cell}.pex.spice"
    kept = None
    if cache is not None:
        kept = Path(cache) / cell / f"{cache_key(gds, cell, schematic, resistance, magicrc)}.pex.spice"
        if kept.is_file():
            text = kept.read_text()
            try:
                check_netlist(text, cell, pins)
            except ExtractionError:
                pass                    # not a usable netlist: extracted again below
            else:
                write_text_atomic(final, text)
                return final
    work = out_dir / f"{cell}.magic"
    work.mkdir(parents=True, exist_ok=True)
    partial = out_dir / f".{cell}.pex.spice.tmp"
    partial.unlink(missing_ok=True)
    template = SCRIPT_RC if resistance else SCRIPT_C
    script = work / "extract.tcl"
    script.write_text(template.format(gds=gds, cell=cell, schematic=schematic,
                                      ext_dir=work, netlist=partial))
    proc = _run_magic(magicrc, script, work)
    (work / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not partial.is_file():
        raise ExtractionError(f"Magic did not write a netlist for {cell}: see {work / 'magic.log'}")
    text = partial.read_text()
    check_netlist(text, cell, pins)
    os.replace(partial, final)
    if kept is not None:
        write_text_atomic(kept, text)
    return final


def build_and_extract(cell: str, gds_dir: Path, pex_dir: Path,
                      cache: Path | None = None) -> tuple[Path, Path]:
    """The sign-off netlist: the cell (a domino gate or a flop, elkeep.cells.cell) built
    from our generators into gds_dir, extracted into pex_dir against its hand schematic,
    through the extraction cache (`cache`, else cache_dir()). Returns (gds, netlist)."""
    from elkeep import cells
    schematic = cells.drawn_description(cell).schematic
    gds = cells.build_gds(cell, gds_dir)
    return gds, extract(gds, cell, schematic, pex_dir, cache=cache or cache_dir())


def main(argv: list[str]) -> int:
    import argparse
    parser = argparse.ArgumentParser(prog="python -m elkeep.signoff.pex", description=extract.__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--rc", action="store_true", help="also extract resistance")
    parser.add_argument("--cache", type=Path, default=None,
                        help=f"extraction cache folder (default: ${CACHE_ENV}, else build/pex_cache)")
    parser.add_argument("--no-cache", action="store_true", help="always run Magic, keep nothing")
    args = parser.parse_args(argv)
    cache = None if args.no_cache else (args.cache or cache_dir())
    print(extract(args.gds, args.cell, args.schematic, args.out_dir, resistance=args.rc, cache=cache))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
