"""Shared fixtures: every cell of the library (from its description), built and extracted
once per session; the cells stage's sign-off batches, started once the tests are
collected; one fresh run folder per test; no test may skip. (The block stage's routed
design and its batches: tests/block_stage.py.)"""
from __future__ import annotations

import importlib
import json
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from elkeep.cells import descriptions

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELLS = list(descriptions())          # parametrize per-cell tests with this


def jobs() -> int:
    """Parallel ngspice processes of a test: $NPROC (the Makefile's core count), else 2."""
    return int(os.environ.get("NPROC") or 2)


_signed_off: dict[str, tuple[Path, Path]] = {}


def signed_off(name: str) -> tuple[Path, Path]:
    """(gds, extracted netlist) of a cell, a domino gate or a flop (elkeep.cells.cell):
    built from our generators into build/signoff/<name>/gds and extracted (Magic, C)
    against its hand schematic, once per session, as `make` does; Magic runs once per CI
    for the same inputs (the extraction cache, elkeep.signoff.pex, in build/pex_cache,
    shared by the stages and test_54's tree copy)."""
    from elkeep.signoff import pex
    if name not in _signed_off:
        folder = BUILD / "signoff" / name
        _signed_off[name] = pex.build_and_extract(name, folder / "gds", folder / "pex")
    return _signed_off[name]


@pytest.fixture(scope="session")
def signoff():
    """signoff(name) -> (gds, extracted netlist) of a cell (signed_off)."""
    return signed_off


# The cells stage's sign-off: every layout its tests check goes through one run of the
# kit's DRC, every layout-netlist pair through one of its LVS (elkeep.signoff.batch). Each
# module here gives its items with `signoff_items()` -> (DRC items, LVS items); the
# batch holds every module's items whichever tests are selected. The two kit runs start
# as soon as the session's tests are collected, when one of them reads the batch, and go
# on beside the tests that run first (the Makefile runs the sign-off files last).
SIGNOFF_MODULES = ("test_10_pcells", "test_11_pcell_fuzz", "test_20_drc", "test_21_lvs", "test_22_sizing_fuzz",
                   "test_24_flop_signoff")


@dataclass
class StageSignoff:
    drc: "batch.DrcBatchResult"
    lvs: "batch.LvsBatchResult"
    drc_items: list
    lvs_items: list
    modules: dict[str, tuple[list[str], list[str]]]      # module -> (its DRC items, its LVS items)
    drc_boxes: dict                                      # item -> its place in the DRC run (um)


@dataclass
class _Started:
    drc: "batch.PendingDrc"
    lvs: "batch.PendingLvs"
    modules: dict[str, tuple[list[str], list[str]]]


def _start_stage_signoff() -> _Started:
    from elkeep.signoff import batch
    drc_items, lvs_items, modules = [], [], {}
    for name in SIGNOFF_MODULES:
        drc_, lvs_ = importlib.import_module(name).signoff_items()
        modules[name] = ([item.name for item in drc_], [item.name for item in lvs_])
        drc_items += drc_
        lvs_items += lvs_
    folder = BUILD / "tests" / "signoff_batch"
    shutil.rmtree(folder, ignore_errors=True)
    return _Started(batch.start_drc_batch(drc_items, folder / "drc"), batch.start_lvs_batch(lvs_items, folder / "lvs"),
                    modules)


_started: list = []


def pytest_collection_finish(session):
    """Start the sign-off batches when a collected test reads them (a failure to start is
    raised by the fixture, in the test that reads them first)."""
    if any("stage_signoff" in getattr(item, "fixturenames", ()) for item in session.items):
        try:
            _started.append(_start_stage_signoff())
        except Exception as error:          # noqa: BLE001 (raised again where it is read)
            _started.append(error)


@pytest.fixture(scope="session")
def stage_signoff(record_testsuite_property) -> StageSignoff:
    """The stage's DRC and LVS batches, each item with its verdict. Each run's own seconds
    (from its start to its end, with its layout's building) and the count of its items of
    each owner (the cell an item counts to; '' for none) go into the JUnit file as a suite
    property `batch_seconds`, one per run: the CI's seconds per cell share each run out by
    its item count (charbench)."""
    started = _started[0] if _started else _start_stage_signoff()
    if isinstance(started, Exception):
        raise started
    drc, lvs = started.drc.result(), started.lvs.result()
    result = StageSignoff(drc, lvs, started.drc.items, started.lvs.items, started.modules, started.drc.boxes)
    for run, items in ((drc, result.drc_items), (lvs, result.lvs_items)):
        owners: dict[str, int] = {}
        for item in items:
            owners[item.owner or ""] = owners.get(item.owner or "", 0) + 1
        record_testsuite_property("batch_seconds", json.dumps(
            {"seconds": round(run.seconds, 3), "items": owners}, sort_keys=True))
    return result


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
    # a session that stops before reading the batches leaves no kit run behind it
    runs = [pending for started in _started if isinstance(started, _Started) for pending in (started.drc, started.lvs)]
    block_stage = sys.modules.get("block_stage")
    if block_stage is not None and "pending" in block_stage._done:
        runs += [block_stage._done["pending"].drc, block_stage._done["pending"].lvs]
    for pending in runs:
        pending.running.stop()
    if _not_run:
        print("\nSkipped or xfailed tests are not allowed:\n  " + "\n  ".join(_not_run))
        session.exitstatus = 1
