"""The kit's KLayout LVS (run_lvs.py) against a hand schematic, and the schematic's port order.

The kit's run_lvs.py exits 0 on a mismatch (and on a match), and non-zero when KLayout
or the script itself fails. The verdict is read from its log and from the .lvsdb
cross-reference: every circuit, pin, net and device pair must match, every pin pair must
carry the same name (swapped pin labels match topologically otherwise) and have both
sides, and the comparer's log holds no error (a port mismatch shows only there).

The kit matches pins by name and ignores their order, so the netlist's `.SUBCKT <top>`
port list is compared here with the expected order, names case-insensitive as SPICE
reads them: for an Elkeep cell the description's pins (elkeep.cells.description(name)
.pins), or the order given as `ports`. A top cell that is neither an Elkeep cell nor
given `ports` has its port order unchecked: its verdict says so ("MATCH BY NAME, PORT
ORDER NOT CHECKED") and is no match, since a netlister or a bench binds the pins by
position; the command line refuses such a top cell without `--ports`.

No verdict (LvsResult.error, exit code 3 of the command): run_lvs.py exits non-zero,
or leaves no log or no .lvsdb, or its log holds neither the match nor the mismatch line,
or the .lvsdb cannot be read or lacks the top cell's circuit, or its cross-reference's
comparer logs cannot be read (no such section, or one this reader does not parse; both of
KLayout's forms, short and long, are read). The cause is named.

    python -m elkeep.signoff.lvs CELL_OR_GDS [--netlist CDL] [--ports A,B,...] [--topcell X]
                                 [--run-dir D] [--deep]

prints the verdict (MATCH or MISMATCH) and what does not match; exit codes as
elkeep.signoff.target says (0 match, 1 mismatch, 2 bad input, 3 no verdict). The
netlist defaults to the cell's hand schematic.
"""
from __future__ import annotations

import re
import subprocess
import sys
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elkeep import tech
from elkeep.signoff.target import kit_errors

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
KIT_OUTPUT = "run_lvs.out"       # run_lvs.py's stdout and stderr, in the run folder


@dataclass
class LvsResult:
    top: str
    run_dir: Path
    log_match: bool = False
    problems: list[str] = field(default_factory=list)
    error: str | None = None        # why the kit's run gave no verdict
    ports: str = ""                 # what the .SUBCKT port order was compared with; "" not compared

    @property
    def match(self) -> bool:
        """Every pair clean and the port order compared: a match by name alone is none."""
        return self.error is None and self.log_match and not self.problems and bool(self.ports)

    @property
    def verdict(self) -> str:
        if self.error is not None:
            return "NO VERDICT"
        if not self.log_match or self.problems:
            return "MISMATCH"
        return "MATCH" if self.ports else "MATCH BY NAME, PORT ORDER NOT CHECKED"

    def summary(self) -> str:
        lines = [f"LVS {self.top}: {self.verdict} ({self.run_dir})"]
        if self.error is not None:
            return "\n".join(lines + [f"  {self.error}"])
        if not self.log_match:
            lines.append(f"  log lacks '{MATCH_LINE}'")
        lines += [f"  {p}" for p in self.problems[:40]]
        if not self.ports:
            lines.append(f"  .SUBCKT {self.top} port order not checked: no Elkeep cell of that name and no "
                         "port order given")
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


class NoVerdict(RuntimeError):
    """The kit's run left nothing to read a verdict from (the message names the cause)."""


def _circuit_pair_problems(lvs: db.LayoutVsSchematic, xref, circuit) -> list[str]:
    """What in one circuit pair of the cross-reference is not a clean, same-named match."""
    problems = []
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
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
    return problems


def _cross_reference(lvsdb: Path):
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise NoVerdict(f"cannot read {lvsdb}: {str(error).splitlines()[0]}") from None
    xref = lvs.xref()
    if xref is None:
        raise NoVerdict(f"{lvsdb} holds no cross-reference")
    return lvs, xref


def cross_reference_problems(lvsdb: Path, top: str | None = None) -> list[str]:
    """Everything in the .lvsdb cross-reference that is not a clean, same-named match.
    Raises NoVerdict when the file cannot be read, holds no cross-reference, or (given
    `top`) has no circuit pair of that name."""
    lvs, xref = _cross_reference(lvsdb)
    circuits = list(xref.each_circuit_pair())
    if top is not None and not any((_name(side) or "").upper() == top.upper()
                                   for circuit in circuits for side in (circuit.first(), circuit.second())):
        raise NoVerdict(f"{lvsdb} has no circuit {top} in its cross-reference")
    problems = [p for circuit in circuits for p in _circuit_pair_problems(lvs, xref, circuit)]
    return problems + [f"comparer: {message}" for message in comparer_errors(lvsdb)]


def circuit_problems(lvsdb: Path) -> dict[str, list[str]]:
    """Each circuit pair's problems (as cross_reference_problems, the comparer's error
    messages of that pair's own block included), keyed by both its names in upper case:
    the verdict of one item of a library run (elkeep.signoff.batch)."""
    lvs, xref = _cross_reference(lvsdb)
    messages = comparer_errors_by_circuit(lvsdb)
    found: dict[str, list[str]] = {}
    for circuit in xref.each_circuit_pair():
        names = list(dict.fromkeys((_name(side) or "").upper() for side in (circuit.first(), circuit.second())))
        names = [name for name in names if name]
        problems = _circuit_pair_problems(lvs, xref, circuit)
        for name in names:
            problems += [f"comparer: {m}" for m in messages.get(name, [])]
        for name in names:
            found[name] = problems
    return found


# The .lvsdb's cross-reference section, in either of KLayout's forms (the kit's run writes
# the short one; `LayoutVsSchematic.write(path, False)` the long one): the section, the
# comparer's logs, a circuit pair, a log entry and its text, by their keys in each form.
_SECTION, _LOG, _PAIR, _ENTRY, _TEXT = ({"Z", "xref"}, {"L", "log"}, {"X", "circuit"}, {"M", "entry"},
                                        {"B", "description"})
_SEVERITY = {"E": "error", "error": "error", "W": "warning", "warning": "warning", "I": "info", "info": "info"}
_HEADER = "#%lvsdb-klayout"
_CLOSE = re.compile(r"\s*\)")         # the end of an empty pair "()"
_TOKEN = re.compile(r"""\s*(?:(\w+)\(|(\()|(\))|'((?:[^'\\]|\\.)*)'|"((?:[^"\\]|\\.)*)"|([^\s()'"]+))""")


def _unescape(text: str) -> str:
    """A quoted string of the .lvsdb as KLayout writes it: backslash escapes (\\n, \\t,
    \\r, three octal digits for a byte, any other character as itself) over UTF-8."""
    out = bytearray()
    at = 0
    while at < len(text):
        if text[at] == "\\" and at + 1 < len(text):
            octal = re.match(r"[0-7]{1,3}", text[at + 1:at + 4])
            if octal:
                out.append(int(octal.group(), 8) & 0xFF)
                at += 1 + len(octal.group())
                continue
            out += {"n": b"\n", "r": b"\r", "t": b"\t"}.get(text[at + 1], text[at + 1].encode())
            at += 2
            continue
        out += text[at].encode()
        at += 1
    return out.decode("utf-8", errors="replace")


def _element(text: str, start: int, lvsdb: Path) -> tuple[str, list]:
    """The element that starts at `start` (a key and its opening parenthesis) up to its
    closing one: (key, its contents: words, strings as ("'", text), elements and "()" for
    an empty pair). NoVerdict naming the place where the text does not parse."""
    stack: list[tuple[str, list]] = []
    at = start
    while True:
        token = _TOKEN.match(text, at)
        if token is None or token.end() == at:
            raise NoVerdict(f"{lvsdb}: the cross-reference does not parse at character {at}: {text[at:at + 60]!r}")
        at = token.end()
        key, bare, close, single, double, word = token.groups()
        if key is not None:
            stack.append((key, []))
        elif bare is not None:
            empty = _CLOSE.match(text, at)
            if not stack or not empty:
                raise NoVerdict(f"{lvsdb}: a parenthesis without a key at character {at - 1} of the cross-reference")
            stack[-1][1].append("()")
            at = empty.end()
        elif close is not None:
            if not stack:
                raise NoVerdict(f"{lvsdb}: a closing parenthesis without its key at character {at - 1}")
            done = stack.pop()
            if not stack:
                return done
            stack[-1][1].append(done)
        elif not stack:
            raise NoVerdict(f"{lvsdb}: the cross-reference does not parse at character {at}")
        elif word is not None:
            stack[-1][1].append(word)
        else:
            stack[-1][1].append(("'", _unescape(single if single is not None else double)))


def _errors(log: tuple[str, list], lvsdb: Path) -> list[str]:
    """The error messages of one comparer log element; NoVerdict for an entry the reader
    does not parse (no severity it knows, not exactly one text)."""
    found = []
    for entry in log[1]:
        if not isinstance(entry, tuple) or entry[0] not in _ENTRY:
            raise NoVerdict(f"{lvsdb}: a log of the cross-reference holds {str(entry)[:80]!r}, not an entry")
        words = [part for part in entry[1] if isinstance(part, str)]
        texts = [part[1][0][1] for part in entry[1] if isinstance(part, tuple) and part[0] in _TEXT
                 and len(part[1]) == 1 and isinstance(part[1][0], tuple) and part[1][0][0] == "'"]
        if not words or words[0] not in _SEVERITY or len(texts) != 1:
            raise NoVerdict(f"{lvsdb}: a log entry of the cross-reference this reader does not parse: "
                            f"{str(entry)[:120]!r}")
        if _SEVERITY[words[0]] == "error":
            found.append(texts[0])
    return found


def comparer_logs(lvsdb: Path) -> tuple[list[str], list[tuple[list[str], list[str]]]]:
    """The comparer's error messages in the .lvsdb's cross-reference: (the run's own log,
    each circuit pair's (its names in upper case, its messages)). Either form KLayout
    writes is read. NoVerdict when the file is no KLayout LVS database, has no
    cross-reference section or two, or holds in it anything the reader does not parse (a
    pair without its two names and status, an element of another kind, a log entry
    without its severity or text, a comment): a message not read is not a pass."""
    text = Path(lvsdb).read_text(errors="replace")
    if not text.startswith(_HEADER):
        raise NoVerdict(f"{lvsdb}: no '{_HEADER}' header: not a KLayout LVS database")
    starts = [match.start() for match in re.finditer(r"(?m)^(?:Z|xref)\($", text)]
    if len(starts) != 1:
        raise NoVerdict(f"{lvsdb}: {len(starts)} cross-reference sections ('Z(' or 'xref(' lines), not one")
    own: list[str] = []
    pairs: list[tuple[list[str], list[str]]] = []
    for part in _element(text, starts[0], lvsdb)[1]:
        if isinstance(part, tuple) and part[0] in _LOG:
            own += _errors(part, lvsdb)
            continue
        if not isinstance(part, tuple) or part[0] not in _PAIR:
            raise NoVerdict(f"{lvsdb}: the cross-reference holds {str(part)[:80]!r}, not a log or a circuit pair")
        head = part[1][:3]
        if len(head) != 3 or not all(isinstance(word, str) for word in head) or head[:2] == ["()", "()"]:
            raise NoVerdict(f"{lvsdb}: a circuit pair line this reader does not parse: {str(part)[:120]!r}")
        messages = []
        for inner in part[1][3:]:
            if isinstance(inner, tuple) and inner[0] in _LOG:
                messages += _errors(inner, lvsdb)
            elif not (isinstance(inner, tuple) and inner[0] in _SECTION | _TEXT):
                # (a pair's own text says why it was skipped: its status, judged from the API)
                raise NoVerdict(f"{lvsdb}: circuit pair {head[0]} {head[1]} holds {str(inner)[:80]!r}, "
                                "not a log or its cross-reference")
        pairs.append((list(dict.fromkeys(name.upper() for name in head[:2] if name != "()")), messages))
    return own, pairs


def comparer_errors_by_circuit(lvsdb: Path) -> dict[str, list[str]]:
    """The comparer's error messages of each circuit pair's block of the cross-reference,
    keyed by both names of the pair in upper case; those of the run's own log under ''
    (comparer_logs; NoVerdict as it says)."""
    own, pairs = comparer_logs(lvsdb)
    found: dict[str, list[str]] = {"": own}
    for names, messages in pairs:
        for name in names:
            found.setdefault(name, []).extend(messages)
    return found


def comparer_errors(lvsdb: Path) -> list[str]:
    """Every error message of the comparer in the .lvsdb (e.g. `Port mismatch 'A' vs.
    'B'`), the run's own and each circuit pair's: KLayout's Python API does not expose the
    comparer's log, so they are read from the file (comparer_logs; NoVerdict as it says)."""
    own, pairs = comparer_logs(lvsdb)
    return own + [message for _, messages in pairs for message in messages]


def subckt_ports(netlist: Path, top: str) -> list[str]:
    """The port list of `.SUBCKT top` in a SPICE/CDL file (name case-insensitive, as the
    kit reads it); NoVerdict if the file has none or more than one."""
    from elkeep.signoff.pex import joined_lines
    found = [line.split()[2:] for line in joined_lines(Path(netlist).read_text())
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
             and line.split()[1].upper() == top.upper()]
    if len(found) != 1:
        raise NoVerdict(f"{netlist} has {len(found)} .SUBCKT {top} lines, not one")
    return [word for word in found[0] if "=" not in word]


def port_order_problems(found: Sequence[str], expected: Sequence[str], source: str, top: str) -> list[str]:
    """The .SUBCKT port list against the expected order (names case-insensitive): one
    problem naming both orders and each position that differs, or none."""
    if [p.upper() for p in found] == [p.upper() for p in expected]:
        return []
    differ = [f"{index + 1}: {have} for {want}" for index, (have, want) in enumerate(zip(found, expected))
              if have.upper() != want.upper()]
    if len(found) != len(expected):
        differ.append(f"{len(found)} ports for {len(expected)}")
    return [f"port order: .SUBCKT {top} {' '.join(found)} is not {source} {' '.join(expected)} "
            f"(position {'; '.join(differ)})"]


def expected_ports(top: str, ports: Sequence[str] | None) -> tuple[list[str] | None, str]:
    """(expected .SUBCKT order, where it comes from): `ports` as given, else an Elkeep
    cell's description; (None, "") for another top cell (its order is not checked)."""
    if ports is not None:
        return list(ports), "the given order"
    from elkeep import cells
    described = cells.descriptions() | cells.flops()
    if top in described:
        return list(described[top].pins), "the description's order"
    return None, ""


def kit_outputs(gds: Path, run_dir: Path) -> tuple[Path, Path]:
    """(log, lvsdb) run_lvs.py writes: named after the layout file up to its first dot."""
    stem = Path(gds).name.split(".")[0]
    return Path(run_dir) / f"{stem}.log", Path(run_dir) / f"{stem}.lvsdb"


def read_run(result: LvsResult, log: Path, lvsdb: Path, returncode: int, output: str,
             circuits: bool = True) -> LvsResult:
    """Fill `result` from a finished run of run_lvs.py: its exit code, log and .lvsdb.
    Any of them missing, unread or non-zero sets result.error (no verdict). `circuits`
    False reads the log's verdict only (a library run judges each circuit pair itself)."""
    out = result.run_dir / KIT_OUTPUT
    try:
        if returncode != 0:
            raise NoVerdict(f"run_lvs.py exit {returncode}: {kit_errors(output)}; see {out}")
        for path in (log, lvsdb):
            if not path.is_file():
                raise NoVerdict(f"run_lvs.py (exit 0) left no {path.name}; see {out}")
        text = log.read_text(errors="replace")
        said = (MATCH_LINE in text, MISMATCH_LINE in text)
        if said[0] == said[1]:
            raise NoVerdict(f"{log} holds {'both' if said[0] else 'neither'} of '{MATCH_LINE}' "
                            f"and '{MISMATCH_LINE}'")
        result.log_match = said[0]
        if circuits:
            result.problems += cross_reference_problems(lvsdb, result.top)
    except NoVerdict as error:
        result.error = str(error)
    return result


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path, deep: bool = False,
            ports: Sequence[str] | None = None) -> LvsResult:
    """The kit's LVS of `top` in `gds` against `netlist`, and the netlist's `.SUBCKT top`
    port order against `ports` (default: an Elkeep cell's description; another top cell
    without `ports` is left unchecked and its verdict says so)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log, lvsdb = kit_outputs(gds, run_dir)
    for old in (log, lvsdb):
        old.unlink(missing_ok=True)
    result = LvsResult(top, run_dir)
    try:
        deck = tech.kit_path(tech.RUN_LVS)
    except tech.NoKitError as error:
        result.error = f"cannot run the kit's LVS: {error}"
        return result
    command = [sys.executable, str(deck), f"--layout={Path(gds).resolve()}",
               f"--netlist={Path(netlist).resolve()}", f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        command.append("--run_mode=deep")
    proc = subprocess.run(command, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    (run_dir / KIT_OUTPUT).write_text(output)
    read_run(result, log, lvsdb, proc.returncode, output)
    if result.error is None:
        expected, source = expected_ports(top, ports)
        if expected is not None:
            try:
                # first: the summary shows the first 40 problems
                result.problems[:0] = port_order_problems(subckt_ports(netlist, top), expected, source, top)
                result.ports = source
            except NoVerdict as error:
                result.error = str(error)
    return result


def main(argv: list[str] | None = None) -> int:
    from elkeep import cells
    from elkeep.signoff import target
    parser = target.parser("lvs", __doc__.splitlines()[0])
    prog = parser.prog
    parser.add_argument("--netlist", type=Path, help="CDL with a .SUBCKT named like the top cell "
                        "(default: the cell's hand schematic)")
    parser.add_argument("--ports", help="the .SUBCKT port order to check, comma-separated: required "
                        "for a top cell that is no Elkeep cell; an Elkeep cell's is its description's")
    parser.add_argument("--deep", action="store_true", help="hierarchical run (arrays, blocks)")
    args = parser.parse_args(argv)
    try:
        checked = target.resolve(args.what, args.topcell, args.run_dir, "lvs")
        netlist = args.netlist
        if netlist is None:
            if checked.cell is None:
                raise target.BadInput(f"top cell {checked.top} is no Elkeep cell: give --netlist "
                                      "and --ports")
            netlist = cells.description(checked.cell).schematic
        ports = None if args.ports is None else [port.strip() for port in args.ports.split(",")]
        if ports is not None and (not all(ports) or len(set(ports)) != len(ports)):
            raise target.BadInput(f"--ports {args.ports}: give each port once, comma-separated")
        if checked.cell is not None:
            pins = list(cells.description(checked.cell).pins)
            if ports is not None and [p.upper() for p in ports] != [p.upper() for p in pins]:
                raise target.BadInput(f"--ports {args.ports}: {checked.cell} is an Elkeep cell; its port "
                                      f"order is its description's, {','.join(pins)}")
            ports = None        # run_lvs takes the description's order (expected_ports)
        elif ports is None:
            raise target.BadInput(f"top cell {checked.top} is no Elkeep cell: give --ports with the "
                                  ".SUBCKT port order to check (the kit's LVS does not check it)")
        if not Path(netlist).is_file():
            raise target.BadInput(f"netlist {netlist} does not exist")
        from elkeep.signoff.pex import joined_lines
        subckts = [line.split()[1] for line in joined_lines(Path(netlist).read_text())
                   if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
        if checked.top.upper() not in (name.upper() for name in subckts):
            shown = ", ".join(subckts[:5]) + (f" and {len(subckts) - 5} more" if len(subckts) > 5 else "")
            raise target.BadInput(f"netlist {netlist} has no .SUBCKT {checked.top} (has {shown or 'none'})")
    except (target.BadInput, KeyError) as error:
        return target.fail(error, prog)
    result = run_lvs(checked.gds, netlist, checked.top, checked.run_dir, deep=args.deep, ports=ports)
    if result.error is not None:
        print(f"{prog}: no verdict: {result.error}", file=sys.stderr)
        return target.NO_VERDICT
    print(result.summary())
    return target.CLEAN if result.match else target.FAILED


if __name__ == "__main__":
    sys.exit(main())
