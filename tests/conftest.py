"""Shared fixtures: every cell of the library (from its description), built and extracted
once per session; the routed block, run once per session; one fresh run folder per test;
no test may skip."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from elkeep.cells import build_gds, descriptions
from elkeep.flow import block

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELLS = list(descriptions())          # parametrize per-cell tests with this


def jobs() -> int:
    """Parallel ngspice processes of a test: $NPROC (the Makefile's core count), else 2."""
    return int(os.environ.get("NPROC") or 2)


@pytest.fixture(scope="session")
def signoff():
    """signoff(name) -> (gds, extracted netlist) of a cell: built from our generators into
    build/signoff/<name>/gds and extracted (Magic, C) against its hand schematic, once per
    session, as `make` does."""
    from elkeep.signoff import pex
    cache: dict[str, tuple[Path, Path]] = {}

    def get(name: str) -> tuple[Path, Path]:
        if name not in cache:
            folder = BUILD / "signoff" / name
            cache[name] = pex.build_and_extract(name, folder / "gds", folder / "pex")
        return cache[name]
    return get


# The routed block, run once per session and shared by the block tests (tests/test_6*).
BLOCK_RUN_DIR = BUILD / "flow" / "test_block"


@pytest.fixture(scope="session")
def block_views() -> block.CellViews:
    """The project's views, with every cell's GDS drawn now into the block's run folder."""
    gds_dir = BLOCK_RUN_DIR / "gds"
    for name in CELLS:
        build_gds(name, gds_dir)
    return block.project_views(gds_dir=gds_dir)


@pytest.fixture(scope="session")
def block_result(block_views: block.CellViews) -> block.BlockResult:
    """The block placed, routed and signed off (elkeep.flow.block.run) on every core this
    run was given (make exports NPROC)."""
    return block.run(block_views, BLOCK_RUN_DIR, cores=int(os.environ.get("NPROC", os.cpu_count())))


@pytest.fixture(scope="session")
def block_results_dir(block_result: block.BlockResult) -> Path:
    """The flow's results folder of the block (6_final.odb, .spef, .sdc ...)."""
    return block.results_dir(BLOCK_RUN_DIR.resolve())


@pytest.fixture
def run_dir(request: pytest.FixtureRequest) -> Path:
    """A fresh run folder per test: build/tests/<module>/<test> (brackets made safe for Tcl)."""
    path = BUILD / "tests" / request.module.__name__.split(".")[-1] / re.sub(r"\W", "_", request.node.name)
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


# A test never skips: a skip (or xfail) in any run fails the session.
_not_run: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _not_run.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _not_run:
        print("\nSkipped or xfailed tests are not allowed:\n  " + "\n  ".join(_not_run))
        session.exitstatus = 1
