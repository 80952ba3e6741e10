"""ngspice runs on the kit's models: one run folder per run, one thread per run.

Every deck gets the kit's .spiceinit (copied beside it, with `set num_threads=1`) and
the corner's model section. Measurements come back as a dict read from the output
(Measurements); a measurement ngspice did not make, or a result line that does not parse,
is kept with its cause and raises MeasurementError when it is read.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from elkeep import tech
from elkeep.files import write_text_atomic


def corner_header(corner: str, vdd: float | None = None) -> str:
    """Model library, temperature and supply parameter for one of tech.CORNERS; `vdd`
    replaces the corner's supply (the keeper noise rule runs at 1.2 V at every corner)."""
    spec = tech.CORNERS[corner]
    return (
        f".lib cornerMOSlv.lib {spec['model']}\n"
        f".temp {spec['temp']}\n"
        f".param vdd={spec['vdd'] if vdd is None else vdd}\n"
    )


def subckt_from_cdl(cdl_text: str) -> str:
    """CDL 'M' device lines as ngspice 'X' subcircuit calls (the kit's MOS are subckts)."""
    out = []
    for line in cdl_text.splitlines():
        if re.match(r"^\s*M", line, re.I):
            line = re.sub(r"^\s*M", "XM", line, flags=re.I)
            line = re.sub(r"\s+m=\d+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def _prepare(run_dir: Path) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    init = tech.kit_path(tech.SPICEINIT).read_text() + "\nset num_threads=1\n"
    # runs of one folder start side by side: a .spiceinit rewritten in place could be read
    # half written (ngspice then misses the model path), so it is renamed into place
    target = run_dir / ".spiceinit"
    if not target.is_file() or target.read_text() != init:
        write_text_atomic(target, init)
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(tech.kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


class MeasurementError(KeyError):
    """A measurement ngspice did not make, or whose result line did not parse."""

    def __str__(self) -> str:       # KeyError would print the message quoted
        return str(self.args[0]) if self.args else ""


class Measurements(dict):
    """The results of one run: name -> value (lower-case names) for every measurement
    ngspice printed as `name = number`. `failed` maps each name ngspice reported failed
    (`meas ... failed!`, `vector ... is not available`) or printed with no number to the
    output lines that say so; a name that failed once in a run is failed, whatever else
    was printed under it. Reading a name that was not measured, with `[]` or `get`,
    raises MeasurementError (with those lines, or the run's error lines): no default
    stands in for a measurement. `in` is False for it, as before."""

    def __init__(self, values: dict[str, float] | None = None, failed: dict[str, str] | None = None,
                 errors: list[str] | None = None, source: str = "") -> None:
        super().__init__(values or {})
        self.failed: dict[str, str] = dict(failed or {})
        self.errors: list[str] = list(errors or [])   # every ngspice 'Error' line
        self.source = source                          # the output file, for messages

    def _error(self, name: str) -> MeasurementError:
        where = f" (see {self.source})" if self.source else ""
        if name in self.failed:
            return MeasurementError(f"measurement {name} failed: {self.failed[name]}{where}")
        errors = f"; ngspice errors: {' | '.join(self.errors[:5])}" if self.errors else ""
        return MeasurementError(f"measurement {name} was not printed{errors}{where}")

    def __missing__(self, name: str) -> float:
        raise self._error(name)

    def get(self, name, default=None):
        """The value; a name not measured raises MeasurementError whatever `default` is."""
        if name not in self:
            raise self._error(name)
        return super().get(name)

    def update(self, other=(), **extra) -> None:
        super().update(other, **extra)
        if isinstance(other, Measurements):
            self.failed.update(other.failed)
            self.errors += other.errors
            for name in other.failed:
                self.pop(name, None)


# `name = value ...`: a printed measurement or vector (meas lines add trig=/targ= after it)
_RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=(.*)$", re.I)
# `meas tran name ... failed!` (control section) and ` .meas tran name ... failed!` (netlist)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([a-z_][a-z0-9_]*)\b.*\bfailed", re.I)
# `Error: measure  name  when(WHEN) : out of interval`: the cause of a failed meas
_CAUSE = re.compile(r"^\s*Error:\s*measure\s+([a-z_][a-z0-9_]*)\s+(.*)$", re.I)
_MISSING_VECTOR = re.compile(r"vector\s+([a-z_][a-z0-9_]*)\s+is not available", re.I)


def parse(stdout: str, stderr: str = "", source: str = "") -> Measurements:
    """The measurements of one run's output (see Measurements)."""
    values: dict[str, float] = {}
    failed: dict[str, list[str]] = {}
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if "error" in line.lower()]

    def fail(name: str, why: str) -> None:
        failed.setdefault(name.lower(), []).append(why)

    for line in stdout.splitlines():
        match = _RESULT.match(line)
        if not match:
            continue
        name, rest = match.group(1).lower(), match.group(2).split()
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            fail(name, f"{line.strip()!r} gives no number")
            continue
        if not math.isfinite(value):
            fail(name, f"{line.strip()!r} is not a finite number")
            continue
        values[name] = value
    for line in (stdout + "\n" + stderr).splitlines():
        for pattern in (_FAILED, _CAUSE, _MISSING_VECTOR):
            match = pattern.search(line)
            if match:
                fail(match.group(1), repr(line.strip()))
                break
    for name in failed:
        values.pop(name, None)
    return Measurements(values, {name: "; ".join(dict.fromkeys(why)) for name, why in failed.items()},
                        errors, source)


def run(deck: str, run_dir: Path, name: str = "deck") -> Measurements:
    """Run one batch deck in run_dir; return its .meas and printed results (lower-case
    names) as Measurements: a measurement that failed or did not parse raises
    MeasurementError (a KeyError) with ngspice's lines when it is read. An ngspice run
    that fails raises RuntimeError.
    """
    run_dir = Path(run_dir)
    env = _prepare(run_dir)
    deck_path = run_dir / f"{name}.cir"
    deck_path.write_text(deck)
    proc = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=run_dir, env=env, capture_output=True, text=True,
    )
    out = run_dir / f"{name}.out"
    out.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "Error" in proc.stderr and "fatal" in proc.stderr.lower():
        raise RuntimeError(f"ngspice failed on {deck_path}: see {out}")
    return parse(proc.stdout, proc.stderr, str(out))
