"""The kit's KLayout LVS (run_lvs.py) against a hand schematic.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log and from the
.lvsdb cross-reference: every circuit, pin, net and device pair must match, every pin
pair must carry the same name (swapped pin labels match topologically otherwise) and
have both sides, and the comparer's log holds no error (a port mismatch shows only there).

    python -m elkeep.signoff.lvs CELL_OR_GDS [--netlist CDL] [--topcell X] [--run-dir D] [--deep]

prints the verdict (MATCH or MISMATCH) and what does not match; exit codes as
elkeep.signoff.target says (0 match, 1 mismatch). The netlist defaults to the cell's
hand schematic.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elkeep import tech

MATCH_LINE = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    top: str
    run_dir: Path
    log_match: bool = False
    problems: list[str] = field(default_factory=list)

    @property
    def match(self) -> bool:
        return self.log_match and not self.problems

    def summary(self) -> str:
        verdict = "MATCH" if self.match else "MISMATCH"
        lines = [f"LVS {self.top}: {verdict} ({self.run_dir})"]
        if not self.log_match:
            lines.append(f"  log lacks '{MATCH_LINE}'")
        lines += [f"  {p}" for p in self.problems[:40]]
        return "\n".join(lines)


def _name(obj) -> str | None:
    if obj is None:
        return None
    name = obj.name() if callable(getattr(obj, "name", None)) else obj.name
    return name


def _net_place(lvs: db.LayoutVsSchematic, net) -> str:
    """Where a layout net lies (the box of its shapes on every layer, um): an unlabelled
    net has only a number for a name."""
    if net is None:
        return ""
    box = db.Box()
    for name in lvs.layer_names():
        box += lvs.shapes_of_net(net, lvs.layer_by_name(name), True).bbox()
    return "" if box.empty() else f" (layout net at {box.to_dtype(lvs.internal_layout().dbu)} um)"


def cross_reference_problems(lvsdb: Path) -> list[str]:
    """Everything in the .lvsdb cross-reference that is not a clean, same-named match."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    problems = []
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for circuit in xref.each_circuit_pair():
        cname = (_name(circuit.first()), _name(circuit.second()))
        if circuit.status() not in ok:
            problems.append(f"circuit {cname}: {circuit.status()}")
        for pin in xref.each_pin_pair(circuit):
            names = (_name(pin.first()), _name(pin.second()))
            if pin.status() not in ok:
                problems.append(f"pin {names}: {pin.status()}")
            elif names[0] is None or names[1] is None:
                problems.append(f"pin {names}: no {'layout' if names[0] is None else 'schematic'} pin")
            elif names[0].upper() != names[1].upper():
                problems.append(f"pin {names}: layout and schematic names differ")
        for net in xref.each_net_pair(circuit):
            if net.status() not in ok:
                problems.append(f"net {(_name(net.first()), _name(net.second()))}"
                                f"{_net_place(lvs, net.first())}: {net.status()}")
        for device in xref.each_device_pair(circuit):
            if device.status() not in ok:
                layout = device.first()
                where = "" if layout is None else \
                    f" (layout {layout.device_class().name} at {layout.trans.disp.x:.3f}, {layout.trans.disp.y:.3f} um)"
                problems.append(f"device {(_name(layout), _name(device.second()))}{where}: {device.status()}")
    problems += [f"comparer: {message}" for message in comparer_errors(lvsdb)]
    return problems


# an error entry of the comparer's log in the .lvsdb (short form): M(E B('message'))
_ERROR_ENTRY = re.compile(r"\bM\(E B\('((?:[^'\\]|\\.)*)'\)")


def comparer_errors(lvsdb: Path) -> list[str]:
    """The comparer's error messages (e.g. `Port mismatch 'A' vs. 'B'`): KLayout's Python
    API does not expose the log, so they are read from the file."""
    return [re.sub(r"\\(.)", r"\1", message) for message in _ERROR_ENTRY.findall(Path(lvsdb).read_text())]


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path, deep: bool = False) -> LvsResult:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = Path(gds).stem   # run_lvs.py names its log and database after the layout file
    for old in (run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb"):
        old.unlink(missing_ok=True)
    command = [sys.executable, str(tech.kit_path(tech.RUN_LVS)), f"--layout={Path(gds).resolve()}",
               f"--netlist={Path(netlist).resolve()}", f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        command.append("--run_mode=deep")
    proc = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    result = LvsResult(top, run_dir)
    log = run_dir / f"{stem}.log"
    lvsdb = run_dir / f"{stem}.lvsdb"
    if not log.exists() or not lvsdb.exists():
        result.problems.append(f"run_lvs.py left no log/lvsdb (exit {proc.returncode}); see {run_dir / 'run_lvs.out'}")
        return result
    result.log_match = MATCH_LINE in log.read_text()
    result.problems += cross_reference_problems(lvsdb)
    return result


def main(argv: list[str] | None = None) -> int:
    from elkeep import cells
    from elkeep.signoff import target
    from elkeep.signoff.pex import joined_lines
    parser = target.parser("lvs", __doc__.splitlines()[0])
    prog = parser.prog
    parser.add_argument("--netlist", type=Path, help="CDL with a .SUBCKT named like the top cell "
                        "(default: the cell's hand schematic)")
    parser.add_argument("--deep", action="store_true", help="hierarchical run (arrays, blocks)")
    args = parser.parse_args(argv)
    try:
        checked = target.resolve(args.what, args.topcell, args.run_dir, "lvs")
        netlist = args.netlist
        if netlist is None:
            if checked.cell is None:
                raise target.BadInput(f"top cell {checked.top} is no Elkeep cell: give --netlist")
            netlist = cells.description(checked.cell).schematic
        if not Path(netlist).is_file():
            raise target.BadInput(f"netlist {netlist} does not exist")
        subckts = [line.split()[1] for line in joined_lines(Path(netlist).read_text())
                   if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
        if checked.top.upper() not in (name.upper() for name in subckts):
            shown = ", ".join(subckts[:5]) + (f" and {len(subckts) - 5} more" if len(subckts) > 5 else "")
            raise target.BadInput(f"netlist {netlist} has no .SUBCKT {checked.top} (has {shown or 'none'})")
    except (target.BadInput, KeyError) as error:
        return target.fail(error, prog)
    result = run_lvs(checked.gds, netlist, checked.top, checked.run_dir, deep=args.deep)
    if not (checked.run_dir / f"{checked.gds.stem}.lvsdb").is_file():
        print(f"{prog}: no verdict: {result.problems[0]}", file=sys.stderr)
        return target.NO_VERDICT
    print(result.summary())
    return target.CLEAN if result.match else target.FAILED


if __name__ == "__main__":
    sys.exit(main())
