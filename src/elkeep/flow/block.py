"""The routed block (issue 2, step 10): eight ek_dand2_r4 slices between kit flops, placed
and routed by OpenROAD-flow-scripts on ihp-sg13g2, then signed off:

- OpenSTA setup and hold at every corner (typ, slow) on the final odb with its SPEF,
  including the gates' non_seq checks (flow/signoff_sta.tcl);
- the kit's KLayout DRC (`run_drc.py --no_density`, extra rules on) on the merged GDS;
- the kit's KLayout LVS (`run_lvs.py --run_mode=deep`) of the merged GDS against
  `write_cdl -include_fillers` + the kit CDL + our hand schematic; the verdict is read from
  its log and .lvsdb (it exits 0 on a mismatch), port mismatches count;
  both through elkeep.signoff's runners, as for the cells;
- at least eight ek_dand2_r4 instances in the final netlist.

Design files live in flow/ (config.mk, elkeep_block.v, constraint.sdc, Tcl hooks).
Everything generated goes under build/flow/.

    python -m elkeep.flow.block run [--views DIR] [--cores 2] [--run-dir build/flow/block]

`--views DIR` runs against a stand-in (DIR holds elkeep.lef, ek_dand2_r4.gds,
elkeep_typ_1p20V_25C.lib, elkeep_slow_1p08V_125C.lib, ek_dand2_r4.cdl); without it the
project's own views are used.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from elkeep.files import write_text_atomic
from elkeep import tech
from elkeep.signoff.drc import run_drc
from elkeep.signoff.lvs import run_lvs

REPO = Path(__file__).resolve().parents[3]
FLOW_DIR = REPO / "flow"
DESIGN_NAME = "elkeep_block"
CELL = "ek_dand2_r4"
MIN_CELLS = 8
CLOCK_PERIOD_NS = 2.0       # stated clock: 500 MHz (flow/constraint.sdc)
CORNERS = ("typ", "slow")
PLATFORM = "ihp-sg13g2"
DEFAULT_RUN_DIR = REPO / "build" / "flow" / "block"


class BlockError(RuntimeError):
    """A step of the block flow could not run (missing input, tool failure)."""


@dataclass(frozen=True)
class CellViews:
    """Our cell's views as the flow reads them."""
    lef: Path
    gds: Path
    typ_lib: Path
    slow_lib: Path
    cdl: Path

    def check(self) -> None:
        missing = [f"{name} {path}" for name, path in asdict(self).items() if not Path(path).is_file()]
        if missing:
            raise BlockError("missing view(s) of " + CELL + ": " + ", ".join(missing)
                             + " (build them with `make gds lef lib`, or pass --views)")

    def lib(self, corner: str) -> Path:
        return {"typ": self.typ_lib, "slow": self.slow_lib}[corner]


def project_views(root: Path = REPO) -> CellViews:
    corner_lib = {c: root / "lib" / f"elkeep_{tech.CORNERS[c]['lib']}.lib" for c in CORNERS}
    return CellViews(lef=root / "lef" / "elkeep.lef",
                     gds=root / "build" / "gds" / f"{CELL}.gds",
                     typ_lib=corner_lib["typ"], slow_lib=corner_lib["slow"],
                     cdl=root / "schematics" / f"{CELL}.cdl")


def views_in(directory: Path) -> CellViews:
    """A stand-in set of views, all in one folder, under the project's file names."""
    directory = Path(directory).resolve()
    return CellViews(lef=directory / "elkeep.lef", gds=directory / f"{CELL}.gds",
                     typ_lib=directory / "elkeep_typ_1p20V_25C.lib",
                     slow_lib=directory / "elkeep_slow_1p08V_125C.lib",
                     cdl=directory / f"{CELL}.cdl")


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise BlockError(f"OpenROAD-flow-scripts with platform {PLATFORM} not found at {home} (set FLOW_HOME)")
    return home


def _run(command: list[str], log: Path, env: dict[str, str] | None = None, cwd: Path | None = None) -> int:
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode


def _tool_env(cores: int) -> dict[str, str]:
    env = dict(os.environ)
    # Without passive waiting, OpenMP threads spin and global placement crawls.
    env["OMP_WAIT_POLICY"] = "passive"
    env["OMP_NUM_THREADS"] = str(cores)
    # Yosys' abc hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    return env


# ---------------------------------------------------------------------------------------
# Place and route

def results_dir(run_dir: Path) -> Path:
    return run_dir / "orfs" / "results" / PLATFORM / DESIGN_NAME / "base"


def run_flow(views: CellViews, run_dir: Path, cores: int) -> Path:
    """Synthesis to final GDS from scratch; returns the flow's results folder."""
    views.check()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    home = flow_home()
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}",
               f"ELKEEP_LEF={views.lef}", f"ELKEEP_GDS={views.gds}",
               f"ELKEEP_TYP_LIB={views.typ_lib}", f"ELKEEP_SLOW_LIB={views.slow_lib}"]
    env = _tool_env(cores)
    env["FLOW_HOME"] = str(home)
    log = run_dir / "flow.log"
    if _run(command, log, env=env, cwd=home) != 0:
        raise BlockError(f"the flow failed: see {log}")
    results = results_dir(run_dir)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise BlockError(f"the flow left no {results / name}: see {log}")
    return results


# ---------------------------------------------------------------------------------------
# Sign-off

def kit_lib(corner: str) -> Path:
    return flow_home() / "platforms" / PLATFORM / "lib" / f"sg13g2_stdcell_{tech.CORNERS[corner]['lib']}.lib"


def signoff_sta(results: Path, views: CellViews, log: Path, sdc: Path | None = None) -> dict[str, dict[str, float]]:
    """Worst setup and hold slack (ns) per corner on the final odb + SPEF.

    `sdc` replaces the flow's final SDC (the damage test tightens the clock with it)."""
    env = _tool_env(1)
    env.update(ELKEEP_ODB=str(results / "6_final.odb"), ELKEEP_SPEF=str(results / "6_final.spef"),
               ELKEEP_SDC=str(sdc or results / "6_final.sdc"), ELKEEP_CORNERS=" ".join(CORNERS))
    for corner in CORNERS:
        env[f"ELKEEP_LIBS_{corner}"] = f"{kit_lib(corner)} {views.lib(corner)}"
    code = _run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "signoff_sta.tcl")], log, env=env)
    text = log.read_text()
    corners: dict[str, dict[str, float]] = {}
    for match in re.finditer(r"^ELKEEP_STA (\S+) (\S+) (\S+) (\d+) (\d+) (\S+) (\S+)$", text, re.M):
        corners[match.group(1)] = {"setup": float(match.group(2)), "hold": float(match.group(3)),
                                   "nonseq_setup_checks": int(match.group(4)),
                                   "nonseq_hold_checks": int(match.group(5)),
                                   "nonseq_setup": float(match.group(6)),
                                   "nonseq_hold": float(match.group(7))}
    if code != 0 or set(corners) != set(CORNERS):
        raise BlockError(f"sign-off STA failed: see {log}")
    return corners


def write_block_cdl(results: Path, views: CellViews, out: Path) -> Path:
    """The block's LVS netlist: write_cdl of the final odb + kit CDL + our hand schematic."""
    kit_cdl = tech.kit_path(tech.KIT_CDL)
    out.parent.mkdir(parents=True, exist_ok=True)
    top = out.with_name("top.cdl")
    script = out.with_name("write_cdl.tcl")
    script.write_text(f"read_db {{{results / '6_final.odb'}}}\n"
                      f"write_cdl -include_fillers -masters {{{{{kit_cdl}}} {{{views.cdl}}}}} {{{top}}}\n")
    if _run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], out.with_name("write_cdl.log")) != 0 \
            or not top.is_file():
        raise BlockError(f"write_cdl failed: see {out.with_name('write_cdl.log')}")
    text = kit_cdl.read_text() + "\n" + views.cdl.read_text() + "\n" + top.read_text()
    return write_text_atomic(out, text)


def count_cells(netlist: Path, cell: str = CELL) -> int:
    """Instances of `cell` in a structural Verilog netlist."""
    return len(re.findall(rf"^\s*{re.escape(cell)}\s+\S+\s*\(", netlist.read_text(), re.M))


# ---------------------------------------------------------------------------------------

@dataclass
class BlockResult:
    clock_period_ns: float
    sta: dict[str, dict[str, float]]
    drc_violations: dict[str, int]      # by kit rule
    lvs_match: bool                     # log verdict and a clean, same-named cross-reference
    lvs_problems: list[str]
    cell_count: int
    seconds: dict[str, float]

    @property
    def timing_met(self) -> bool:
        return all(c["setup"] >= 0 and c["hold"] >= 0 for c in self.sta.values())

    @property
    def clean(self) -> bool:
        return self.timing_met and not self.drc_violations and self.lvs_match and self.cell_count >= MIN_CELLS


def run(views: CellViews | None = None, run_dir: Path = DEFAULT_RUN_DIR, cores: int = 2, drc_mp: int = 1) -> BlockResult:
    views = views or project_views()
    tech.kit_root()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seconds: dict[str, float] = {}

    def timed(name, action):
        start = time.monotonic()
        value = action()
        seconds[name] = round(time.monotonic() - start, 1)
        return value

    results = timed("flow", lambda: run_flow(views, run_dir, cores))
    sta = timed("sta", lambda: signoff_sta(results, views, run_dir / "sta.log"))
    drc = timed("drc", lambda: run_drc(results / "6_final.gds", DESIGN_NAME, run_dir / "drc", drc_mp))
    cdl = timed("cdl", lambda: write_block_cdl(results, views, run_dir / "lvs" / f"{DESIGN_NAME}.cdl"))
    lvs = timed("lvs", lambda: run_lvs(results / "6_final.gds", cdl, DESIGN_NAME, run_dir / "lvs" / "run",
                                       deep=True))
    cells = count_cells(results / "6_final.v")
    seconds["total"] = round(sum(seconds.values()), 1)
    result = BlockResult(CLOCK_PERIOD_NS, sta, drc.violations, lvs.match, lvs.problems, cells, seconds)
    summary = asdict(result) | {"views": {k: str(v) for k, v in asdict(views).items()}, "clean": result.clean}
    write_text_atomic(run_dir / "summary.json", json.dumps(summary, indent=2) + "\n")
    return result


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.flow.block", description=__doc__.split("\n\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    run_parser = sub.add_parser("run", help="place, route and sign off the block")
    run_parser.add_argument("--views", type=Path, help="folder of stand-in views (default: the project's)")
    run_parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    run_parser.add_argument("--drc-mp", type=int, default=1, help="--mp of the kit DRC")
    run_parser.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR)
    args = parser.parse_args(argv)
    try:
        views = views_in(args.views) if args.views else project_views()
        result = run(views, args.run_dir, args.cores, args.drc_mp)
    except (BlockError, tech.NoKitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for corner, slack in result.sta.items():
        print(f"STA {corner}: setup {slack['setup']:+.3f} ns, hold {slack['hold']:+.3f} ns "
              f"(non_seq at A/B: {slack['nonseq_setup_checks']} setup {slack['nonseq_setup']:+.3f}, "
              f"{slack['nonseq_hold_checks']} hold {slack['nonseq_hold']:+.3f}) "
              f"at {result.clock_period_ns} ns")
    print(f"DRC violations: {sum(result.drc_violations.values())} {result.drc_violations}")
    print(f"LVS: {'match' if result.lvs_match else 'MISMATCH'}"
          + "".join(f"\n  {problem}" for problem in result.lvs_problems[:20]))
    print(f"{CELL} instances: {result.cell_count}")
    print("seconds: " + ", ".join(f"{k} {v}" for k, v in result.seconds.items()))
    print("block: " + ("CLEAN" if result.clean else "FAILED"))
    return 0 if result.clean else 1


if __name__ == "__main__":
    sys.exit(main())
