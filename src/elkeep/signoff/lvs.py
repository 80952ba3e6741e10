"""The kit's KLayout LVS (run_lvs.py) against a hand schematic.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log and from the
.lvsdb cross-reference: every circuit, pin, net and device pair must match, and every
pin pair must carry the same name (swapped pin labels match topologically otherwise).
"""
from __future__ import annotations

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
        verdict = "match" if self.match else "MISMATCH"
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
            elif names[0] is not None and names[1] is not None and names[0].upper() != names[1].upper():
                problems.append(f"pin {names}: layout and schematic names differ")
        for net in xref.each_net_pair(circuit):
            if net.status() not in ok:
                problems.append(f"net {(_name(net.first()), _name(net.second()))}: {net.status()}")
        for device in xref.each_device_pair(circuit):
            if device.status() not in ok:
                problems.append(f"device {(_name(device.first()), _name(device.second()))}: {device.status()}")
    return problems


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
