"""Shared fixtures: the built GDS of each cell (built once per session into build/gds)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def dand2_gds() -> Path:
    from elkeep.cells import build_gds
    return build_gds("ek_dand2_r4", BUILD / "gds")


@pytest.fixture
def run_dir(request: pytest.FixtureRequest) -> Path:
    """A fresh run folder per test: build/tests/<module>/<test> (brackets made safe for Tcl)."""
    path = BUILD / "tests" / request.module.__name__.split(".")[-1] / re.sub(r"\W", "_", request.node.name)
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@pytest.fixture(scope="session")
def dand2_schematic() -> Path:
    return ROOT / "schematics" / "ek_dand2_r4.cdl"


# A test never skips: a skip (or xfail) in any run fails the session.
_not_run: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        _not_run.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _not_run:
        print("\nSkipped or xfailed tests are not allowed:\n  " + "\n  ".join(_not_run))
        session.exitstatus = 1
