"""Level 0: the releases' parts. The README's release table (section "Releases") lists every
part of the first and the next release; each part's row here says, from the code, whether
it is built. A part not built is a row of UNMET.md ("Parts of a release not yet built"); a
built part has none. The README's state of each part is what the code says.

How a part is found in the code (the descriptions of elkeep.cells.descriptions() and
elkeep.cells.flops()):
- a domino gate: a description with `data_pins` and `logic` whose truth table is the
  gate's (AND or OR of n pins), with `sizes.inverter_ratio` where the part names a ratio;
- a flop: a description (not a slice or column) whose pins hold the flop's pins and none
  of the pins of the other kinds (SET_B, SI and SE, DE);
- a slice or a column: a description whose `kind` is "slice" or "column", its domino gate
  in `gate` (a column's slice in `slice`) and a column's width in `bits`;
- the flops' Liberty arcs: every described flop is a cell with an `ff` group and setup and
  hold on D in every corner's Liberty;
- the scan flop's D/SI damage: "swap_d_si" in tests/damage.py's DAMAGES;
- the routed block with every cell: every cell part of the first release built and every
  described cell instantiated in the block's Verilog (examples/orfs/elkeep_block.v).
A README part with no rule here fails the test: it cannot be judged.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import damage
from elkeep import cells, tech
from elkeep.characterization.liberty_char import library_name
from elkeep.views import liberty

from conftest import ROOT

README = ROOT / "README.md"
UNMET = ROOT / "UNMET.md"
BLOCK_VERILOG = ROOT / "examples" / "orfs" / "elkeep_block.v"

FLOP_PINS = {
    "async reset": ({"CLK", "D", "RESET_B", "Q"}, {"SET_B", "SI", "SE", "DE"}),
    "set and reset": ({"CLK", "D", "SET_B", "RESET_B", "Q"}, {"SI", "SE", "DE"}),
    "enable": ({"CLK", "D", "DE", "Q"}, {"SI", "SE"}),
    "scan": ({"CLK", "D", "SI", "SE", "RESET_B", "Q"}, set()),
}


class TableError(ValueError):
    """A release table that is missing or cannot be read."""


# ------------------------------------------------------------------ what the code holds

def kind(description) -> str:
    return getattr(description, "kind", "domino" if hasattr(description, "data_pins") else "cell")


def gate_is(description, operator: str, inputs: int | None = None, more_than: int | None = None) -> bool:
    """A domino gate whose function is AND or OR of its data pins (exactly `inputs` of them,
    or more than `more_than`)."""
    if description is None or not hasattr(description, "data_pins") or not hasattr(description, "logic"):
        return False
    pins = description.data_pins
    if (inputs is not None and len(pins) != inputs) or (more_than is not None and len(pins) <= more_than):
        return False
    combine = all if operator == "and" else any
    return all(description.logic(dict(zip(pins, levels))) == int(combine(levels))
               for levels in itertools.product((0, 1), repeat=len(pins)))


def ratio_is(description, ratio: float) -> bool:
    sizes = getattr(description, "sizes", None)
    return sizes is not None and abs(getattr(sizes, "inverter_ratio", 0.0) - ratio) < 1e-9


def flop_is(description, which: str) -> bool:
    if kind(description) in ("slice", "column", "domino"):
        return False
    needed, absent = FLOP_PINS[which]
    pins = set(getattr(description, "pins", ()))
    return needed <= pins and not (absent & pins)


def is_flop(description) -> bool:
    return any(flop_is(description, which) for which in FLOP_PINS)


def slice_of(description, operator: str, inputs: int) -> bool:
    return kind(description) == "slice" and gate_is(getattr(description, "gate", None), operator, inputs)


def column_of(description, operator: str, inputs: int, bits: int) -> bool:
    return (kind(description) == "column" and getattr(description, "bits", None) == bits
            and slice_of(getattr(description, "slice", None), operator, inputs))


def flops_have_liberty(described: list, lib_dir: Path = ROOT / "lib") -> bool:
    """Every described flop is a cell with an ff group and setup and hold on D in every
    corner's Liberty (a missing file raises: it cannot be judged)."""
    flops = [d for d in described if is_flop(d)]
    if not flops:
        return False
    for corner in tech.CORNERS:
        library = liberty.read(lib_dir / f"{library_name(corner)}.lib")
        for flop in flops:
            found = library.find("cell", flop.name)
            if len(found) != 1 or not found[0].find("ff"):
                return False
            pins = found[0].find("pin", "D")
            kinds = {timing.attributes.get("timing_type") for pin in pins for timing in pin.find("timing")}
            if not {"setup_rising", "hold_rising"} <= kinds:
                return False
    return True


def built_parts(described: list, damages: tuple, block_verilog: str) -> dict[str, bool]:
    """Each part of the README's release table -> whether the code holds it."""
    def some(test) -> bool:
        return any(test(d) for d in described)
    built = {
        "domino AND2, 4:1 inverter": some(lambda d: gate_is(d, "and", 2) and ratio_is(d, 4)),
        "domino OR8, 4:1 inverter": some(lambda d: gate_is(d, "or", 8) and ratio_is(d, 4)),
        "D flop with async reset": some(lambda d: flop_is(d, "async reset")),
        "D flop with async set and reset": some(lambda d: flop_is(d, "set and reset")),
        "D flop with enable": some(lambda d: flop_is(d, "enable")),
        "scan flop with async reset": some(lambda d: flop_is(d, "scan")),
        "one-bit slice: AND2 and the scan flop": some(lambda d: slice_of(d, "and", 2)),
        "one-bit slice: OR8 and the scan flop": some(lambda d: slice_of(d, "or", 8)),
        "8-bit column of AND2 slices": some(lambda d: column_of(d, "and", 2, 8)),
        "8-bit column of OR8 slices": some(lambda d: column_of(d, "or", 8, 8)),
        "flops' sequential Liberty arcs at every corner": flops_have_liberty(described),
        "damage: the scan flop's D and SI swapped": "swap_d_si" in damages,
        "domino gates with an 8:1 inverter": some(lambda d: kind(d) == "domino" and ratio_is(d, 8)),
        "domino OR wider than 8 inputs": some(lambda d: gate_is(d, "or", more_than=8)),
        "16-bit columns": some(lambda d: kind(d) == "column" and getattr(d, "bits", None) == 16),
    }
    in_block = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", block_verilog, re.M))
    built["routed block with every cell of the library"] = (
        all(built.get(part, False) for part in first_release_cells())
        and all(getattr(d, "name", None) in in_block for d in described))
    return built


def first_release_cells() -> list[str]:
    """The README's parts of the first release whose kind is a cell."""
    return [part for part, (release, what, _) in readme_parts(README.read_text()).items()
            if (release, what) == ("first", "cell")]


# ------------------------------------------------------------------ the two tables

def table_after(text: str, heading: str, columns: list[str], source: str) -> list[list[str]]:
    """The rows of the first Markdown table under `heading` (a line of its own), each a list
    of its cells; the header must be `columns`."""
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise TableError(f"{source}: no heading {heading!r}") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 2:
        raise TableError(f"{source}: no table under {heading!r}")
    if rows[0] != columns:
        raise TableError(f"{source}: table under {heading!r} has columns {rows[0]}, expected {columns}")
    body = rows[2:]
    for row in body:
        if len(row) != len(columns):
            raise TableError(f"{source}: row {row} under {heading!r} has {len(row)} cells, expected {len(columns)}")
    if not body:
        raise TableError(f"{source}: the table under {heading!r} has no rows")
    return body


def readme_parts(text: str) -> dict[str, tuple[str, str, str]]:
    """part -> (release, kind, state) of the README's release table."""
    rows = table_after(text, "### Releases", ["part", "release", "kind", "state"], "README.md")
    parts = {}
    for part, release, what, state in rows:
        if state not in ("built", "not built"):
            raise TableError(f"README.md: part {part!r} has state {state!r}, not 'built' or 'not built'")
        if part in parts:
            raise TableError(f"README.md: part {part!r} is listed twice")
        parts[part] = (release, what, state)
    return parts


def unmet_parts(text: str) -> dict[str, tuple[str, str]]:
    """part -> (release, kind) of UNMET.md's table of parts not yet built."""
    rows = table_after(text, "## Parts of a release not yet built", ["release", "part", "kind", "state"],
                       "UNMET.md")
    parts = {}
    for release, part, what, state in rows:
        if not state.startswith("not built"):
            raise TableError(f"UNMET.md: part {part!r} has state {state!r}: a row here is a part not built")
        if part in parts:
            raise TableError(f"UNMET.md: part {part!r} is listed twice")
        parts[part] = (release, what)
    return parts


def release_problems(readme: dict, unmet: dict, built: dict[str, bool]) -> list[str]:
    """Every disagreement between the README's table, UNMET.md's rows and the code."""
    problems = []
    for part in sorted(set(readme) - set(built)):
        problems.append(f"README part {part!r}: no rule says whether it is built")
    for part in sorted(set(built) - set(readme)):
        problems.append(f"part {part!r} has a rule but no row in the README's release table")
    for part in sorted(set(unmet) - set(readme)):
        problems.append(f"UNMET.md part {part!r} is not in the README's release table")
    for part, (release, what, state) in readme.items():
        if part not in built:
            continue
        if built[part] and state != "built":
            problems.append(f"{part!r} is built, the README says {state!r}")
        if not built[part] and state != "not built":
            problems.append(f"{part!r} is not built, the README says {state!r}")
        if built[part] and part in unmet:
            problems.append(f"{part!r} is built but keeps its row in UNMET.md")
        if not built[part] and part not in unmet:
            problems.append(f"{part!r} is not built and has no row in UNMET.md")
        if part in unmet and unmet[part] != (release, what):
            problems.append(f"{part!r}: UNMET.md says release/kind {unmet[part]}, the README {(release, what)}")
    return problems


def the_code() -> dict[str, bool]:
    described = list(cells.descriptions().values()) + list(cells.flops().values())
    return built_parts(described, tuple(damage.DAMAGES), BLOCK_VERILOG.read_text())


# ------------------------------------------------------------------ tests

def test_release_tables_agree_with_the_code():
    problems = release_problems(readme_parts(README.read_text()), unmet_parts(UNMET.read_text()), the_code())
    assert not problems, "\n".join(problems)


def test_the_built_cells_are_found():
    """The two gates of today are built, by their truth tables and ratio, and the flop with
    async reset, by its pins; nothing else is."""
    built = the_code()
    assert built["domino AND2, 4:1 inverter"] and built["domino OR8, 4:1 inverter"]
    assert [part for part, is_built in built.items() if is_built] == [
        "domino AND2, 4:1 inverter", "domino OR8, 4:1 inverter", "D flop with async reset"]


def _agreeing() -> tuple[dict, dict, dict]:
    readme = {"gate": ("first", "cell", "built"), "flop": ("first", "cell", "not built"),
              "column": ("next", "cell", "not built")}
    unmet = {"flop": ("first", "cell"), "column": ("next", "cell")}
    built = {"gate": True, "flop": False, "column": False}
    return readme, unmet, built


def test_agreeing_tables_pass():
    assert release_problems(*_agreeing()) == []


@pytest.mark.parametrize("case,expected", [
    ("built part keeps its row", "is built but keeps its row"),
    ("unbuilt part has no row (first)", "has no row in UNMET.md"),
    ("unbuilt part has no row (last)", "has no row in UNMET.md"),
    ("README says built, code says not", "is not built, the README says 'built'"),
    ("README says not built, code says built", "is built, the README says 'not built'"),
    ("README part without a rule", "no rule says whether it is built"),
    ("rule without a README part", "has a rule but no row"),
    ("UNMET part not in README", "is not in the README's release table"),
    ("UNMET release differs", "UNMET.md says release/kind"),
])
def test_one_disagreement_alone_fails(case, expected):
    """Each kind of disagreement planted alone, every other part agreeing."""
    readme, unmet, built = _agreeing()
    if case == "built part keeps its row":
        unmet["gate"] = ("first", "cell")
    elif case == "unbuilt part has no row (first)":
        del unmet["flop"]
    elif case == "unbuilt part has no row (last)":
        del unmet["column"]
    elif case == "README says built, code says not":
        built["gate"] = False
        unmet["gate"] = ("first", "cell")
    elif case == "README says not built, code says built":
        built["flop"] = True
        del unmet["flop"]
    elif case == "README part without a rule":
        del built["column"]
    elif case == "rule without a README part":
        built["extra"] = False
    elif case == "UNMET part not in README":
        unmet["extra"] = ("first", "cell")
    elif case == "UNMET release differs":
        unmet["column"] = ("first", "cell")
    problems = release_problems(readme, unmet, built)
    assert len(problems) == 1 and expected in problems[0], problems


@pytest.mark.parametrize("which", ["README", "UNMET"])
@pytest.mark.parametrize("damage_kind", ["no heading", "no table", "wrong columns", "short row", "bad state",
                                         "empty table"])
def test_a_missing_or_garbled_table_fails(which, damage_kind):
    path, heading, reader = (README, "### Releases", readme_parts) if which == "README" else \
        (UNMET, "## Parts of a release not yet built", unmet_parts)
    text = path.read_text()
    lines = text.splitlines()
    start = lines.index(heading)
    header = next(i for i in range(start, len(lines)) if lines[i].startswith("|"))
    end = next((i for i in range(header, len(lines)) if not lines[i].startswith("|")), len(lines))
    if damage_kind == "no heading":
        lines[start] = heading + " (renamed)"
    elif damage_kind == "no table":
        del lines[header:end]
    elif damage_kind == "wrong columns":
        lines[header] = lines[header].replace("state", "status")
    elif damage_kind == "short row":
        lines[header + 2] = lines[header + 2].rsplit("|", 2)[0] + "|"
    elif damage_kind == "bad state":
        cells_ = lines[header + 2].split("|")
        cells_[-2] = " done "
        lines[header + 2] = "|".join(cells_)
    elif damage_kind == "empty table":
        del lines[header + 2:end]
    with pytest.raises(TableError):
        reader("\n".join(lines) + "\n")


def _fake(**fields):
    return SimpleNamespace(**fields)


@pytest.mark.parametrize("which", list(FLOP_PINS))
def test_each_flop_is_found_by_its_pins_alone(which):
    """A flop description with one kind's pins builds that part and none of the others'."""
    pins = {"async reset": ("CLK", "D", "RESET_B", "Q", "Q_N"),
            "set and reset": ("CLK", "D", "SET_B", "RESET_B", "Q", "Q_N"),
            "enable": ("CLK", "D", "DE", "Q"),
            "scan": ("CLK", "D", "SI", "SE", "RESET_B", "Q")}[which]
    flop = _fake(name="nokit_flop", pins=pins)
    assert [kind_ for kind_ in FLOP_PINS if flop_is(flop, kind_)] == [which]


def test_gates_are_found_by_truth_table():
    """The AND2 rule takes the AND2 and not the OR8, and the reverse; a wider OR is only the
    wider-OR part; an 8:1 ratio is only the 8:1 part."""
    descriptions = list(cells.descriptions().values())
    and2 = [d for d in descriptions if gate_is(d, "and", 2)]
    or8 = [d for d in descriptions if gate_is(d, "or", 8)]
    assert len(and2) == 1 and len(or8) == 1 and and2 != or8
    assert not gate_is(and2[0], "or", 2) and not gate_is(or8[0], "and", 8)
    assert not gate_is(or8[0], "or", more_than=8)
    import dataclasses
    wide = _fake(name="wide", data_pins=tuple("ABCDEFGHJ"), logic=lambda levels: int(any(levels.values())),
                 sizes=or8[0].sizes)
    assert gate_is(wide, "or", more_than=8) and not gate_is(wide, "or", 8)
    skewed = dataclasses.replace(or8[0], sizes=dataclasses.replace(or8[0].sizes, inverter_ratio=8.0))
    built = built_parts([skewed], (), "")
    assert built["domino gates with an 8:1 inverter"] and not built["domino OR8, 4:1 inverter"]


def test_slices_and_columns_by_kind():
    descriptions = {("and" if gate_is(d, "and", 2) else "or"): d for d in cells.descriptions().values()}
    slice_and = _fake(name="s_and", kind="slice", gate=descriptions["and"], pins=())
    column_or = _fake(name="c_or", kind="column", bits=8, pins=(),
                      slice=_fake(name="s_or", kind="slice", gate=descriptions["or"], pins=()))
    column16 = _fake(name="c16", kind="column", bits=16, pins=(), slice=slice_and)
    built = built_parts([slice_and, column_or, column16], (), "")
    assert [part for part, is_built in built.items() if is_built] == [
        "one-bit slice: AND2 and the scan flop", "8-bit column of OR8 slices", "16-bit columns"]


def test_block_with_every_cell_needs_every_cell():
    """The block part is built only when every first-release cell part is built and the
    block's Verilog instantiates every described cell: one missing instance fails it."""
    names = {}

    def flop(which, pins):
        names[which] = _fake(name=f"nokit_{which.replace(' ', '_')}", pins=pins)
        return names[which]
    gates = list(cells.descriptions().values())
    and2 = next(d for d in gates if gate_is(d, "and", 2))
    or8 = next(d for d in gates if gate_is(d, "or", 8))
    described = gates + [
        flop("async reset", ("CLK", "D", "RESET_B", "Q")),
        flop("set and reset", ("CLK", "D", "SET_B", "RESET_B", "Q")),
        flop("enable", ("CLK", "D", "DE", "Q")),
        flop("scan", ("CLK", "D", "SI", "SE", "RESET_B", "Q"))]
    for gate in (and2, or8):
        piece = _fake(name=f"slice_{gate.name}", kind="slice", gate=gate, pins=())
        described += [piece, _fake(name=f"col_{gate.name}", kind="column", bits=8, slice=piece, pins=())]
    verilog = "\n".join(f"  {d.name} u{n} (.A(a));" for n, d in enumerate(described))
    assert built_parts(described, (), verilog)["routed block with every cell of the library"]
    for dropped in (described[0], described[-1]):
        short = "\n".join(line for line in verilog.splitlines() if not line.strip().startswith(dropped.name + " "))
        assert not built_parts(described, (), short)["routed block with every cell of the library"], dropped.name
    assert not built_parts(described[:-1], (), verilog)["routed block with every cell of the library"]
