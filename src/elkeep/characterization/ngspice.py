"""ngspice runs on the kit's models: one run folder per run, one thread per run.

Every deck gets the kit's .spiceinit (copied beside it, with `set num_threads=1`) and
the corner's model section. Measurements come back as a dict read from the output.
"""
from __future__ import annotations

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


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


def run(deck: str, run_dir: Path, name: str = "deck") -> dict[str, float]:
    """Run one batch deck in run_dir; return its .meas results (lower-case names).

    A measurement that failed is absent from the dict; ngspice errors raise.
    """
    run_dir = Path(run_dir)
    env = _prepare(run_dir)
    deck_path = run_dir / f"{name}.cir"
    deck_path.write_text(deck)
    proc = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=run_dir, env=env, capture_output=True, text=True,
    )
    (run_dir / f"{name}.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "Error" in proc.stderr and "fatal" in proc.stderr.lower():
        raise RuntimeError(f"ngspice failed on {deck_path}: see {run_dir / (name + '.out')}")
    results = {}
    for line in proc.stdout.splitlines():
        match = _MEAS.match(line)
        if match and "failed" not in line:
            try:
                results[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return results
