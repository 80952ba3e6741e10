"""The LibreLane example (examples/librelane/config.yaml): three domino gates between kit
flops (its own elkeep_example.v and constraint.sdc), through LibreLane's Classic flow on
ihp-sg13g2, signed off by LibreLane's own checks: Magic and KLayout DRC, Netgen LVS (Magic's extraction of
the GDS, our cells as transistors, against the kit's SPICE and ours), timing at every
corner (setup and hold worst slack >= 0), no max slew / capacitance violation.

LibreLane is installed from PyPI into its own venv (`make setup`: build/librelane/venv,
on $PYTHON_EXE); LIBRELANE_VERSION is the one this runs and checks. The example's config
names the project's views by their place in a checkout (dir::../../lef/elkeep.lef ...),
so the runner builds a checkout-shaped folder of the views under test (design_tree) and
runs the config from there: what runs is the file a user copies.

    python -m elkeep.flow.librelane [--views DIR] [--cores 2] [--run-dir build/flow/librelane]

`recheck` reruns steps of a finished run on a copy of it, with other inputs: the
damage tests' LVS with a damaged schematic, DRC on a damaged GDS, in seconds.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from elkeep import tech
from elkeep.flow import block
from elkeep.views import schematic_spice

REPO = block.REPO
DESIGN_NAME = "elkeep_example"              # the config's DESIGN_NAME and the Verilog's top
EXAMPLE_DIR = REPO / "examples" / "librelane"
VERILOG = EXAMPLE_DIR / "elkeep_example.v"
LIBRELANE_VERSION = "3.0.12"
VENV = REPO / "build" / "librelane" / "venv"
DEFAULT_RUN_DIR = REPO / "build" / "flow" / "librelane"
RUN_TAG = "elkeep"
# What the example's own files are, relative to a checkout (the config's dir:: paths).
EXAMPLE_FILES = ("examples/librelane/config.yaml", "examples/librelane/elkeep_example.v",
                 "examples/librelane/constraint.sdc", "verilog/elkeep.v")
# LibreLane's metrics the sign-off reads (final/metrics.json); each must be 0.
ZERO_METRICS = ("magic__drc_error__count", "klayout__drc_error__count", "design__lvs_error__count",
                "magic__illegal_overlap__count", "route__drc_errors", "design__max_slew_violation__count",
                "design__max_cap_violation__count")


class LibreLaneError(RuntimeError):
    """LibreLane could not run, or a run left no result."""


def librelane_bin() -> Path:
    """The librelane command of the project's venv (or $ELKEEP_LIBRELANE), at LIBRELANE_VERSION."""
    command = Path(os.environ.get("ELKEEP_LIBRELANE", VENV / "bin" / "librelane"))
    if not command.is_file():
        raise LibreLaneError(f"no {command}: `make setup` installs LibreLane {LIBRELANE_VERSION} there")
    version = subprocess.run([str(command), "--version"], capture_output=True, text=True).stdout
    if f"LibreLane v{LIBRELANE_VERSION}" not in version:
        raise LibreLaneError(f"{command} is not LibreLane {LIBRELANE_VERSION}: {version.splitlines()[:1]}")
    return command


def design_tree(views: block.CellViews, root: Path) -> Path:
    """A checkout-shaped folder holding the example's files and the views under test
    (LEF, GDS, Liberty per corner, the SPICE library written from the views' schematics);
    returns the config in it."""
    root = Path(root)
    if root.exists():
        shutil.rmtree(root)
    for name in EXAMPLE_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(REPO / name, root / name)
    (root / "lef").mkdir()
    shutil.copyfile(views.lef, root / "lef" / "elkeep.lef")
    (root / "build" / "gds").mkdir(parents=True)
    for cell, path in views.gds.items():
        shutil.copyfile(path, root / "build" / "gds" / f"{cell}.gds")
    (root / "lib").mkdir()
    for corner in block.CORNERS:
        shutil.copyfile(views.lib(corner), root / "lib" / block.lib_name(corner))
    schematic_spice.write_library(root / "spice" / "elkeep.spice", [views.cdl[cell] for cell in views.cdl])
    return root / "examples" / "librelane" / "config.yaml"


@dataclass
class LibreLaneResult:
    """One run: LibreLane's exit code, its final metrics, the wall seconds."""
    run_dir: Path               # <design folder>/runs/<tag>
    returncode: int
    metrics: dict
    seconds: float

    def corner_slacks(self, kind: str) -> dict[str, float]:
        """Worst setup or hold slack (ns) per timing corner."""
        prefix = f"timing__{kind}__ws__corner:"
        return {key[len(prefix):]: value for key, value in self.metrics.items() if key.startswith(prefix)}

    def problems(self) -> list[str]:
        found = [] if self.returncode == 0 else [f"librelane exited {self.returncode}: see {self.run_dir / 'flow.log'}"]
        for name in ZERO_METRICS:
            if name not in self.metrics:
                found.append(f"no {name} in the metrics")
            elif self.metrics[name] != 0:
                found.append(f"{name} = {self.metrics[name]}")
        for kind in ("setup", "hold"):
            slacks = self.corner_slacks(kind)
            if len(slacks) < len(block.CORNERS):
                found.append(f"{kind} slack of {len(slacks)} corners only: {sorted(slacks)}")
            for corner, slack in slacks.items():
                # a slack that is no finite number (None, text, OpenSTA's INF when no path
                # was timed) is no pass
                if not isinstance(slack, (int, float)) or isinstance(slack, bool) \
                        or not abs(slack) < block.UNBOUNDED:      # nan and inf fail it too
                    found.append(f"{kind} slack at {corner} is not a timed figure: {slack!r}")
                elif slack < 0:
                    found.append(f"{kind} slack {slack:+.4f} ns at {corner}")
        return found

    @property
    def clean(self) -> bool:
        return not self.problems()


def _librelane(config: Path, tag: str, log: Path, cores: int, *extra: str) -> int:
    command = [str(librelane_bin()), "--manual-pdk", "--pdk-root", str(tech.kit_root().parent),
               "--pdk", "ihp-sg13g2", "-j", str(cores), "--hide-progress-bar", "--run-tag", tag, *extra, str(config)]
    return block.run_logged(command, log, env=block.tool_env(cores, None) | {"PDK": "ihp-sg13g2"}, cwd=config.parent)


def _result(config: Path, tag: str, returncode: int, seconds: float) -> LibreLaneResult:
    run_dir = config.parent / "runs" / tag
    metrics = run_dir / "final" / "metrics.json"
    if not metrics.is_file():
        raise LibreLaneError(f"LibreLane left no {metrics}: see {run_dir / 'flow.log'}")
    return LibreLaneResult(run_dir, returncode, json.loads(metrics.read_text()), round(seconds, 1))


def run(views: block.CellViews | None = None, run_dir: Path = DEFAULT_RUN_DIR, cores: int = 2) -> LibreLaneResult:
    """The example from scratch on `views` (default: the project's)."""
    views = views or block.project_views()
    block.check_inputs(views, None)        # views present, the LEF true to the GDS
    config = design_tree(views, Path(run_dir).resolve() / "design")
    start = time.monotonic()
    code = _librelane(config, RUN_TAG, Path(run_dir).resolve() / "librelane.log", cores, "--overwrite")
    return _result(config, RUN_TAG, code, time.monotonic() - start)


def recheck(result: LibreLaneResult, name: str, first: str, last: str, cores: int = 2,
            overrides: dict[str, str] | None = None, elements: dict[str, Path] | None = None) -> LibreLaneResult:
    """Steps `first` to `last` of a finished run again, on a copy of it named `name`, with
    config overrides (KEY -> value) and state elements replaced (format id -> file)."""
    copy = result.run_dir.parent / name
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(result.run_dir, copy, symlinks=True)
    extra = ["--from", first, "--to", last]
    extra += [item for key, value in (overrides or {}).items() for item in ("-c", f"{key}={value}")]
    extra += [item for key, path in (elements or {}).items() for item in ("-e", f"{key}={Path(path).resolve()}")]
    config = result.run_dir.parent.parent / "config.yaml"
    start = time.monotonic()
    code = _librelane(config, name, copy.parent / f"{name}.log", cores, *extra)
    return _result(config, name, code, time.monotonic() - start)


def report(result: LibreLaneResult) -> str:
    lines = [f"{name}: {result.metrics.get(name)}" for name in ZERO_METRICS]
    for kind in ("setup", "hold"):
        lines.append(f"{kind} worst slack: " + ", ".join(f"{corner} {slack:+.3f} ns"
                                                          for corner, slack in sorted(result.corner_slacks(kind).items())))
    lines.append(f"seconds: {result.seconds}")
    lines += [f"PROBLEM: {problem}" for problem in result.problems()]
    lines.append("example: " + ("CLEAN" if result.clean else "FAILED"))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.flow.librelane", description=__doc__.split("\n\n")[0])
    parser.add_argument("--views", type=Path, help="folder of stand-in views (default: the project's)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR)
    args = parser.parse_args(argv)
    return block.command(lambda: run(block.cli_views(args.views), args.run_dir, args.cores), report,
                         (LibreLaneError, block.BlockError, tech.NoKitError))


if __name__ == "__main__":
    sys.exit(main())
