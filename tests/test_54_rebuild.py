"""`make` rebuilds what changed and only that, and the views it writes regenerate byte
for byte.

1. Byte for byte (a copy one byte off is caught in each):
   - LEF: written (as `make` does) from two builds of every cell's GDS (the domino cells
     and the flops) into two folders: the same file, and the committed one;
   - Verilog: written twice from the committed typ Liberty: the same file, the committed one;
   - Liberty: every committed cell of every corner is kept by `make`'s update
     (elkeep.characterization.liberty_update: its provenance and area are those of the
     sign-off netlist and GDS), and the update's splice of kept and newly characterized
     cells gives back the committed file (characterization replaced by the committed
     text of the cells: what is tested is the splice; test_41 reruns seeded jobs byte
     for byte);
   - reports: each cell's report written from the session's measurement
     (compare.measure, cached: test_32 ran it) is the committed file; reports/keeper.md
     written again from the extracted netlists (keeper.measure, cached: test_31 ran it)
     is the committed file.
2. make's graph, in a copy of the tree (no build/; the project venv, the copy's sources
   first on the path): after `make` (the reports, which simulate, marked done with
   `make -t`; the Liberty kept by its provenance check, never characterized: part 1
   checked it is), `make -q` exits 0 and a second `make` runs nothing; after touching one
   cell's module `make -n` lists that cell's GDS, extraction and report and no other
   cell's; after touching a module every cell imports, every cell's.
"""
from __future__ import annotations

import inspect
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, jobs
from elkeep import cells, makerules, tech
from elkeep.cells import description
from elkeep.characterization import compare, keeper, liberty_char, liberty_update
from elkeep.signoff import pex
from elkeep.views import lef, liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
LIBS = {corner: ROOT / "lib" / f"{liberty_char.library_name(corner)}.lib" for corner in tech.CORNERS}
VENV = BUILD / "venv"
TREE = BUILD / "tests" / "test_54_rebuild" / "tree"


def difference(expected: bytes, found: bytes) -> str | None:
    """None if the two are the same bytes, else where they first differ."""
    if expected == found:
        return None
    at = next((n for n, (a, b) in enumerate(zip(expected, found)) if a != b), min(len(expected), len(found)))
    line = expected[:at].count(b"\n") + 1
    return (f"first difference at byte {at} (line {line}): expected {expected[at:at + 40]!r}, "
            f"found {found[at:at + 40]!r} ({len(expected)} and {len(found)} bytes)")


def one_byte_off(data: bytes) -> bytes:
    """A copy with one byte changed, in the middle."""
    at = len(data) // 2
    return data[:at] + bytes([data[at] ^ 1]) + data[at + 1:]


def same_bytes(expected: bytes, found: bytes) -> None:
    problem = difference(expected, found)
    assert problem is None, problem
    assert difference(expected, one_byte_off(found)) is not None


# ------------------------------------------------------------------ 1. byte for byte

def test_lef_of_two_gds_builds_is_the_committed_file(run_dir: Path) -> None:
    written = []
    for build in ("first", "second"):
        gds = [cells.build_gds(name, run_dir / build / "gds") for name in cells.drawn()]
        out = run_dir / build / "elkeep.lef"
        assert lef.main(["--gds", *map(str, gds), "--out", str(out)]) == 0
        written.append(out.read_bytes())
    same_bytes(written[0], written[1])
    same_bytes((ROOT / "lef" / "elkeep.lef").read_bytes(), written[0])


def test_verilog_written_twice_is_the_committed_file(run_dir: Path) -> None:
    written = []
    for number in (1, 2):
        out = run_dir / f"elkeep{number}.v"
        assert verilog.main(["--lib", str(LIBS["typ"]), "--out", str(out)]) == 0
        written.append(out.read_bytes())
    same_bytes(written[0], written[1])
    same_bytes((ROOT / "verilog" / "elkeep.v").read_bytes(), written[0])


@pytest.fixture(scope="module")
def inputs(signoff) -> list[liberty_char.CellInput]:
    """Every cell's sign-off netlist and GDS (as make builds them)."""
    out = []
    for name in CELLS:
        gds, netlist = signoff(name)
        out.append(liberty_char.CellInput(description(name), netlist, gds))
    return out


@pytest.mark.parametrize("corner", sorted(tech.CORNERS))
def test_make_keeps_every_committed_liberty_cell(corner: str, inputs) -> None:
    stale, dropped = liberty_update.why_stale(LIBS[corner], inputs, corner)
    assert (stale, dropped) == ({}, []), f"lib/ is stale: run `make lib`\n{stale} {dropped}"


def test_a_changed_area_or_byte_makes_the_liberty_stale(inputs, run_dir: Path) -> None:
    """Just inside: the committed file (kept). Just past: the area in its last digit,
    resealed (that cell stale, by its area only); one byte (every cell: the seal)."""
    text = LIBS["typ"].read_text()
    first = inputs[0].cell.name
    start = text.index(f"  cell ({first}) {{")
    area = re.compile(r"(    area : )([0-9.]+);").search(text, start)
    digits = area.group(2)
    bumped = digits[:-1] + str((int(digits[-1]) + 1) % 10)
    body = text[:text.rstrip("\n").rfind("\n") + 1]
    moved = run_dir / "moved.lib"
    moved.write_text(liberty.sealed(body[:area.start(2)] + bumped + body[area.end(2):]))
    stale, _ = liberty_update.why_stale(moved, inputs, "typ")
    assert list(stale) == [first] and len(stale[first]) == 1 and "area was" in stale[first][0], stale
    edited = run_dir / "edited.lib"
    edited.write_bytes(one_byte_off(LIBS["typ"].read_bytes()))
    stale, _ = liberty_update.why_stale(edited, inputs, "typ")
    assert sorted(stale) == sorted(CELLS) and all("seal" in why[0] for why in stale.values()), stale


def _partial(text: str, names: list[str]) -> str:
    """A Liberty text of some cells of `text`, sealed, as a characterization of those
    cells alone writes it."""
    head, texts, end = liberty_update.cell_texts(text)
    return liberty.sealed(head + "".join(texts[name] for name in sorted(names)) + end)


def test_the_update_splices_new_cells_into_the_committed_file(inputs, run_dir: Path, monkeypatch) -> None:
    """Every cell of every corner but the first stale (its file one byte off); the
    characterization, replaced, writes the committed text of the cells it is given: the
    update must write back the committed file, byte for byte, and characterize the
    stale corner's cells only. A splice that takes a cell from the wrong file is caught."""
    out = run_dir / "lib"
    out.mkdir()
    for path in LIBS.values():
        shutil.copy(path, out / path.name)
    corners = sorted(tech.CORNERS)
    stale_corner = corners[0]
    (out / LIBS[stale_corner].name).write_bytes(one_byte_off(LIBS[stale_corner].read_bytes()))
    asked: list[tuple[list[str], list[str]]] = []

    def characterize(items, outs, jobs, run_root, cost=None, reuse=False):
        asked.append(([item.cell.name for item in items], sorted(outs)))
        for corner, path in outs.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(_partial(LIBS[corner].read_text(), [item.cell.name for item in items]))
        return outs

    monkeypatch.setattr(liberty_char, "characterize", characterize)
    plan = liberty_update.update(inputs, out, 1, run_dir / "char")
    assert plan == {stale_corner: sorted(CELLS)} and asked == [(sorted(CELLS), [stale_corner])]
    for path in LIBS.values():
        same_bytes(path.read_bytes(), (out / path.name).read_bytes())
    # the splice: the first cell new with one figure changed, the others kept
    text = LIBS[stale_corner].read_text()
    head, before, end = liberty_update.cell_texts(text)
    first = CELLS[0]
    changed = re.sub(r"(cell_leakage_power : )[0-9.e-]+;", r"\g<1>7;", before[first], count=1)
    new = run_dir / "new.lib"
    new.write_text(liberty.sealed(head + changed + end))
    spliced = liberty_update.merged(LIBS[stale_corner], new, CELLS)
    after = liberty_update.cell_texts(spliced)[1]
    assert after == before | {first: changed} and changed != before[first]
    assert difference(text.encode(), spliced.encode()) is not None
    assert liberty.seal_problem(spliced) is None


@pytest.mark.parametrize("name", CELLS)
def test_report_written_from_the_measurement_is_the_committed_file(name: str, signoff) -> None:
    gds, netlist = signoff(name)
    # the call of test_32 (its runs: compare.measure's cache)
    fig = compare.measure(description(name), netlist, gds, BUILD / "tests" / "compare" / name, jobs=jobs())
    same_bytes((ROOT / "reports" / f"{name}.md").read_bytes(), compare.report_text(fig).encode())


def test_keeper_report_written_again_is_the_committed_file(signoff) -> None:
    """reports/keeper.md from every cell's extracted netlist, as `make` writes it (each
    cell's keeper.measure, jobs() runs at a time, cached: test_31 ran it in the cell's tests)."""
    results = [keeper.measure(description(name), signoff(name)[1], BUILD / "tests" / "keeper" / name, jobs=jobs())
               for name in CELLS]
    same_bytes((ROOT / "reports" / "keeper.md").read_bytes(), keeper.report_text(results).encode())


# ------------------------------------------------------------------ 2. make's graph

def make(*args: str) -> subprocess.CompletedProcess:
    """make in the copy: the project venv (set-up is not remade there), the copy's sources
    first on the path, jobs() processes, the extraction cache of this session's tree (the
    same inputs extract once per CI: elkeep.signoff.pex); the calling make's flags left out."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(PYTHONPATH=str(TREE / "src"), NPROC=str(jobs()))
    env.setdefault(pex.CACHE_ENV, str(pex.cache_dir()))
    return subprocess.run(["make", f"VENV={VENV}", "-o", f"{VENV}/.done", "-o", "setup", *args],
                          cwd=TREE, env=env, capture_output=True, text=True)


def run(*args: str) -> str:
    proc = make(*args)
    assert proc.returncode == 0, f"make {' '.join(args)}:\n{proc.stdout}\n{proc.stderr}"
    return proc.stdout


def cell_steps(output: str) -> dict[str, set[str]]:
    """Cell -> its steps (gds, pex, report) in a make output."""
    steps = {name: set() for name in CELLS}
    for name in CELLS:
        if f"elkeep.cells build --out build/gds {name}\n" in output:
            steps[name].add("gds")
        if f"elkeep.signoff.pex build/gds/{name}.gds " in output:
            steps[name].add("pex")
        if f"compare report --cell {name} " in output:
            steps[name].add("report")
    return steps


def up_to_date() -> None:
    """`make -q` exits 0 and `make` runs nothing."""
    proc = make("-q")
    assert proc.returncode == 0, f"`make -q` after `make`: {proc.returncode}\n{make('-n').stdout}"
    assert run().strip() == "make: Nothing to be done for 'all'."


@pytest.fixture(scope="module")
def tree(inputs) -> Path:
    """A copy of the tree built by make (reports marked done)."""
    for corner in tech.CORNERS:
        assert liberty_update.why_stale(LIBS[corner], inputs, corner) == ({}, []), \
            "lib/ is stale: make would characterize (run `make lib`)"
    shutil.rmtree(TREE, ignore_errors=True)
    shutil.copytree(ROOT, TREE, symlinks=True, ignore=lambda folder, names: (
        [name for name in names if name in ("build", ".git")] if Path(folder) == ROOT else
        [name for name in names if name == "__pycache__"]))
    output = run("-o", "reports")
    assert "to characterize" not in output and "kept (provenance and area match)" in output, output
    run("-t", "reports")
    return TREE


def test_second_make_does_nothing(tree: Path) -> None:
    up_to_date()
    # just past: one cell's schematic newer than its extraction (make's what-if, nothing touched)
    schematic = description(CELLS[-1]).schematic.relative_to(ROOT)
    assert make("-q", "-W", str(schematic)).returncode == 1
    for path in ["lef/elkeep.lef", "verilog/elkeep.v", "examples/orfs/elkeep_block.v",
                 *[p.relative_to(ROOT) for p in LIBS.values()]]:
        same_bytes((ROOT / path).read_bytes(), (tree / path).read_bytes())


def _module(name: str) -> Path:
    """The copy's file of the module that draws the cell."""
    return TREE / Path(inspect.getsourcefile(description(name).draw)).relative_to(ROOT)


def test_a_touched_cell_module_rebuilds_that_cell_only(tree: Path) -> None:
    first = CELLS[0]
    module = _module(first)
    others = [name for name in CELLS if _module(name) != module]
    assert others, "every cell in one module: nothing to tell apart"
    os.utime(module)
    output = run("-n")
    steps = cell_steps(output)
    assert steps[first] == {"gds", "pex", "report"}, output
    assert all(steps[name] == set() for name in others), output
    assert "liberty_update" in output and "keeper report" in output
    # a module every cell's drawing imports: every cell (the case that must rebuild all)
    shared = set.intersection(*(set(makerules.sources(description(name).draw.__module__)) for name in CELLS))
    common = next(path for path in sorted(shared) if path.name not in ("__init__.py", "__main__.py")
                  and "cells" in path.parts)
    os.utime(TREE / common)
    steps = cell_steps(run("-n"))
    assert all(steps[name] == {"gds", "pex", "report"} for name in CELLS), steps
