"""Regeneration (issue 2 step 8): the committed Liberty equals a fresh characterization
within 1% (0.5 ps for times); one table point, chosen by a fixed seed, simulated alone on
the sign-off netlist lies within 5% or 2 ps of the table; a halved delay is caught."""
from __future__ import annotations

import os
import re
import shutil
import time
from pathlib import Path

import pytest

from elkeep import tech
from elkeep.characterization import liberty_char
from elkeep.signoff import pex
from elkeep.views import liberty

REPO = Path(__file__).resolve().parents[1]
CELL = "ek_dand2_r4"
BUILD = REPO / "build" / "test_41"
SEED = 41
LIBS = {corner: REPO / "lib" / f"{liberty_char.library_name(corner)}.lib" for corner in tech.CORNERS}


def jobs() -> int:
    """Parallel ngspice processes: $NPROC (the Makefile's core count), else all cores."""
    return int(os.environ.get("NPROC") or os.cpu_count() or 1)


@pytest.fixture(scope="module")
def signoff() -> tuple[Path, Path]:
    """(netlist, gds) as `make lib` uses them: the layout built and extracted."""
    gds, path = pex.build_and_extract(CELL, BUILD / "gds", BUILD / "pex")
    return path, gds


@pytest.fixture(scope="module")
def regenerated(signoff) -> dict[str, Path]:
    netlist, gds = signoff
    tech.kit_root()  # nokit
    shutil.rmtree(BUILD / "char", ignore_errors=True)
    start = time.monotonic()
    outs = {corner: BUILD / f"{corner}.lib" for corner in sorted(tech.CORNERS)}
    written = liberty_char.characterize_corners(netlist, CELL, outs, jobs(), BUILD / "char", gds)
    print(f"regenerated {sorted(written)} in {time.monotonic() - start:.0f} s with {jobs()} jobs")
    return written


def netlist_source(lib: Path) -> str:
    """The netlist file name the cell comment records (the source, not its hash)."""
    match = re.search(r"characterized by \S+ from (\S+)", lib.read_text())
    assert match, f"{lib} does not say which netlist it was characterized from"
    return match.group(1)


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_committed_liberty_equals_regenerated(corner, regenerated):
    assert netlist_source(LIBS[corner]) == netlist_source(regenerated[corner]), (
        f"{LIBS[corner]} was characterized from another netlist than the sign-off one: regenerate it")
    problems = liberty_char.compare(LIBS[corner], regenerated[corner])
    assert problems == [], "\n".join(problems[:20])


def test_damaged_delay_is_caught(regenerated, tmp_path):
    damaged = tmp_path / "halved.lib"
    text = LIBS["typ"].read_text()
    # halve the first value of the CLK->Y evaluate delay table
    pattern = re.compile(r'(timing_type : rising_edge;\s*cell_rise \(\w+\) \{[^}]*?values \( \\\s*")([-0-9.e]+)')
    match = pattern.search(text)
    assert match
    halved = float(match.group(2)) / 2
    damaged.write_text(text[:match.start(2)] + f"{halved:.6g}" + text[match.end(2):])
    problems = liberty_char.compare(damaged, regenerated["typ"])
    assert len(problems) == 1 and "timing_type=rising_edge" in problems[0] and "cell_rise" in problems[0], problems


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_seeded_point_resimulated_alone(corner, signoff):
    netlist, _ = signoff
    tech.kit_root()  # nokit
    kit = liberty.kit_header(tech.kit_liberty(corner)).template(liberty_char.DELAY_TEMPLATE)
    arc, row, column = liberty_char.pick_point(SEED, len(kit.indices[0]), len(kit.indices[1]))
    table = liberty_char.table_value(liberty.read(LIBS[corner]), CELL, *arc, row, column)
    simulated = liberty_char.resimulate_point(netlist, CELL, corner, arc, row, column,
                                              BUILD / "recheck" / corner)
    tolerance = max(0.05 * abs(table), 0.002)
    assert abs(simulated - table) <= tolerance, (
        f"{arc} [{row}][{column}]: table {table} ns, simulated {simulated} ns")
