"""The extracted-netlist view: each cell's extraction with the hand schematic's net names,
and the hand schematic (CDL) beside it.

    python -m elkeep.views.extracted --pex build/pex --out build/spice [CELL...]   (make spice)

<out>/<cell>.spice is Magic's C extraction of the cell (elkeep.signoff.pex, the sign-off
netlist: <pex>/<cell>.pex.spice) with every internal net renamed from Magic's
`a_<x>_<y>#` to its name in the hand schematic (DYN, N1A, X, ...); only net names change,
every line keeps its place, devices and values. <out>/<cell>.cdl is the hand schematic
(schematics/<cell>.cdl) as it is. Extraction output is never committed, so the view is
built, not kept in the tree.

The names are not given by hand: KLayout's netlist comparer (the engine of the kit's
LVS) compares the extracted netlist's devices with the schematic's, and each net takes
the name of the schematic net its cross-reference pairs it with. Magic's netlist itself
is compared, not the kit LVS's layout netlist: the two extractors number their nets
independently, and only a comparison of this very netlist names its nets. A netlist that
does not match its schematic gets no view. Nets the schematic cannot tell apart (two
halves of a symmetric stack) take the names the comparer pairs them with; the header
lists them. A net joined to no device (a floating piece) has no schematic name and keeps
Magic's; the header says so.

The view is read back before it is written: compared again with the schematic, every
net pair must carry one name (a swapped pair of names is caught).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elkeep.characterization.keeper import mos_devices, spice_number
from elkeep.files import write_text_atomic
from elkeep.signoff.pex import subckt_pins


class ExtractedViewError(ValueError):
    """An extracted netlist that cannot be named from its schematic, or a view whose
    names are not the schematic's."""


@dataclass
class Names:
    """Extracted net -> schematic net, from one comparison."""
    mapping: dict[str, str] = field(default_factory=dict)
    symmetric: list[str] = field(default_factory=list)   # schematic nets paired from an ambiguous group


def _netlist(text: str, cell: str) -> db.Netlist:
    """The .subckt's pins and MOS devices (W, L in um) as a KLayout netlist; parasitic
    R and C are left out (the schematic has none)."""
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    nets: dict[str, db.Net] = {}

    def net(name: str) -> db.Net:
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for pin in subckt_pins(text, cell):
        circuit.connect_pin(circuit.create_pin(pin), net(pin))
    classes: dict[str, db.DeviceClass] = {}
    for mos in mos_devices(text):
        if mos.model not in classes:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = mos.model
            # sizes must agree too (to the 1 nm grid), as in the kit's LVS
            compare = db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 1e-4, 0.0)
            compare += db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 1e-4, 0.0)
            device_class.equal_parameters = compare
            netlist.add(device_class)
            classes[mos.model] = device_class
        device = circuit.create_device(classes[mos.model], mos.name)
        for terminal, name in zip(("D", "G", "S", "B"), (mos.drain, mos.gate, mos.source, mos.bulk)):
            device.connect_terminal(terminal, net(name))
        device.set_parameter("W", spice_number(mos.params["w"]) * 1e6)
        device.set_parameter("L", spice_number(mos.params["l"]) * 1e6)
    return netlist


def cross_reference(extracted: str, schematic: str, cell: str) -> Names:
    """Pair every net of the extracted netlist with a schematic net; raise
    ExtractedViewError naming what does not match."""
    try:
        ours, theirs = _netlist(extracted, cell), _netlist(schematic, cell)
    except KeyError:
        raise ExtractedViewError(f"no .subckt {cell} in the extracted netlist or the schematic") from None
    xref = db.NetlistCrossReference()
    matched = db.NetlistComparer().compare(ours, theirs, xref)
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    names, problems = Names(), []
    for circuit in xref.each_circuit_pair():
        for pair in xref.each_net_pair(circuit):
            first, second = pair.first(), pair.second()
            if pair.status() not in ok or first is None or second is None:
                problems.append(f"net {first and first.name} (extracted) vs {second and second.name} "
                                f"(schematic): {pair.status()}")
                continue
            names.mapping[first.name] = second.name
            if pair.status() == db.NetlistCrossReference.MatchWithWarning:
                names.symmetric.append(second.name)
        for pair in xref.each_device_pair(circuit):
            if pair.status() not in ok:
                problems.append(f"device {pair.first() and pair.first().name} (extracted) vs "
                                f"{pair.second() and pair.second().name} (schematic): {pair.status()}")
    if not matched or problems:
        raise ExtractedViewError(f"{cell}: the extracted netlist does not match its schematic: "
                                 + ("; ".join(problems) or "circuits differ"))
    return names


def _node_fields(words: list[str]) -> range:
    """Which words of a netlist line are nets (the rest is names, models and values)."""
    head = words[0].lower()
    if head.startswith("*") or head == ".ends":
        return range(0)
    if head == ".subckt":
        return range(2, len(words))
    if head[0] == "x":      # X name nets... subckt params
        params = next((i for i, word in enumerate(words) if "=" in word), len(words))
        return range(1, params - 1)
    if head[0] in "cr":
        return range(1, 3)
    raise ExtractedViewError(f"netlist line not understood: {' '.join(words)!r}")


def nets_of(text: str) -> list[str]:
    """Every net named in an extracted netlist, in order of first use."""
    found: dict[str, None] = {}
    for line in text.splitlines():
        words = line.split()
        for index in _node_fields(words) if words else ():
            if "=" not in words[index]:
                found[words[index]] = None
    return list(found)


def rename(text: str, mapping: dict[str, str]) -> str:
    """The netlist with its nets renamed (names only: spacing, order and values kept)."""
    out = []
    for line in text.split("\n"):
        parts = re.split(r"(\s+)", line)            # words and the spacing between them
        offset = 0 if parts[0] else 2               # a line that starts with spacing
        words = parts[offset::2]
        for index in _node_fields(words) if words and words[0] else ():
            place = offset + 2 * index
            parts[place] = mapping.get(parts[place], parts[place])
        out.append("".join(parts))
    return "\n".join(out)


def check_names(view: str, schematic: str, cell: str) -> None:
    """Raise ExtractedViewError unless every net of the view carries the name of the
    schematic net it matches."""
    try:
        pairs = cross_reference(view, schematic, cell).mapping
    except ExtractedViewError as error:
        # the comparer settles symmetric nets by name: wrong names can leave no match
        raise ExtractedViewError(f"{cell}: the view's names are not the schematic's ({error})") from None
    wrong = sorted(f"{ours} is the schematic's {theirs}" for ours, theirs in pairs.items() if ours != theirs)
    if wrong:
        raise ExtractedViewError(f"{cell}: the view's names are not the schematic's: " + "; ".join(wrong))


def named_view(extracted: str, schematic: str, cell: str) -> str:
    """The extracted netlist with the schematic's net names and a header saying where
    each name comes from."""
    names = cross_reference(extracted, schematic, cell)
    renamed = {ours: theirs for ours, theirs in names.mapping.items() if ours != theirs}
    kept = [net for net in nets_of(extracted) if net not in names.mapping]
    clash = sorted(set(kept) & set(renamed.values()))
    if clash:
        raise ExtractedViewError(f"{cell}: extracted nets {clash} (joined to no device) carry schematic names")
    header = [
        f"* {cell}: extracted netlist (Magic, parasitic C; elkeep.signoff.pex) of the cell drawn",
        f"* from its description, its nets named as in its hand schematic {cell}.cdl (beside this",
        "* file): the names come from the cross-reference of KLayout's netlist comparer (the",
        "* kit LVS's engine) run on this netlist's devices against the schematic's.",
        "* Magic's names of the renamed nets:",
    ]
    header += [f"*   {theirs} = {ours}" for ours, theirs in sorted(renamed.items(), key=lambda item: item[1])]
    if names.symmetric:
        header += [f"* {', '.join(sorted(names.symmetric))}: nets the schematic cannot tell apart (symmetric),",
                   "* named as the comparer paired them; the nets joined to them follow."]
    if kept:
        header += [f"* {', '.join(kept)}: joined to no device, so the schematic has no name for them;",
                   "* Magic's names kept."]
    view = "\n".join(header) + "\n" + rename(extracted, renamed)
    check_names(view, schematic, cell)
    return view


def write_views(cell: str, extracted: Path, schematic: Path, out_dir: Path) -> tuple[Path, Path]:
    """<out_dir>/<cell>.spice (the named extraction) and <out_dir>/<cell>.cdl (the schematic)."""
    for path, what in ((extracted, "extracted netlist"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{what} {path} does not exist")
    schematic_text = Path(schematic).read_text()
    view = named_view(Path(extracted).read_text(), schematic_text, cell)
    out_dir = Path(out_dir)
    return (write_text_atomic(out_dir / f"{cell}.spice", view),
            write_text_atomic(out_dir / f"{cell}.cdl", schematic_text))


def main(argv: list[str] | None = None) -> int:
    from elkeep import cells
    parser = argparse.ArgumentParser(prog="python -m elkeep.views.extracted",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--pex", required=True, type=Path, help="folder of <cell>.pex.spice (make pex)")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    args = parser.parse_args(argv)
    try:
        for name in args.cells or cells.descriptions():
            written = write_views(name, args.pex / f"{name}.pex.spice", cells.description(name).schematic, args.out)
            print(*written)
    except (KeyError, FileNotFoundError, ExtractedViewError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
