"""Level 2: the domino generators over sizings. Sizes that a cell's generator accepts draw
a cell that is clean in the kit's DRC and matches, in the kit's LVS, its hand schematic
resized to those sizes (elkeep.cells.schematic); sizes it does not accept raise a
SizingError that names the one DominoSizes field and the one kit rule (by DRM name, or
'grid') it breaks, with both values, and leave nothing drawn.

The fixed sizings of tests/cases/domino_sizings.json come first: each cell's own sizes,
the corners of its floor plan one grid step inside its limits, and one step outside each.
Then, from a fixed seed (printed), random sizings around each cell's own: finger counts
mostly its own, widths from under Act.a to past the row limits, on and off the grid. Of
at most `candidates` per cell, the first `accepted` ones the generator accepts and the
first `refused` ones it refuses are kept, so most kept sizings are drawn. Whatever the
generator says, a sizing that breaks Act.a, the grid or NW.d by the kit's rule values
alone must be refused. Limits are counts of sizings. The drawn ones are items of the
stage's one DRC run and one LVS run (conftest.stage_signoff), each with its own verdict.
"""
from __future__ import annotations

import json
import math
import random
from dataclasses import dataclass, fields, replace

import klayout.db as db
import pytest

from conftest import CELLS, ROOT
from elkeep import cells, tech
from elkeep.cells import frame
from elkeep.signoff.batch import DrcItem, LvsItem
from elkeep.cells.description import Domino, DominoSizes
from elkeep.cells.domino import DominoLayout, SizingError
from elkeep.cells.schematic import SchematicError, resized

CASES = ROOT / "tests" / "cases" / "domino_sizings.json"
WIDTHS = ("input_width", "foot_width", "precharge_width", "keeper_width", "inverter_nmos_width")
COUNTS = ("input_fingers", "foot_fingers", "precharge_fingers", "inverter_nmos_fingers",
          "inverter_pmos_fingers")
FINGERS_OF = {"input_width": "input_fingers", "foot_width": "foot_fingers",
              "precharge_width": "precharge_fingers", "keeper_width": None,
              "inverter_nmos_width": "inverter_nmos_fingers"}
SIZE_FIELDS = {f.name for f in fields(DominoSizes)}


@dataclass
class Sizing:
    cell: str
    label: str
    changes: dict
    expect: object = None           # fixed cases: "drawn" or (field, rule)
    error: Exception | None = None  # what the generator raised
    left_cells: int = 0             # cells left in the layout after a refusal
    layout: db.Layout | None = None  # drawn
    netlist: str = ""               # the hand schematic resized to it
    drc: str = ""                   # summary when not clean
    drc_count: int = -1
    lvs: str = ""
    lvs_match: bool = False

    @property
    def description(self) -> Domino:
        own = cells.description(self.cell)
        return replace(own, sizes=replace(own.sizes, **self.changes))

    @property
    def refused(self) -> bool:
        return isinstance(self.error, SizingError)


# --------------------------------------------------------------------- candidates
def _grid(value: float) -> float:
    step = tech.rule("grid")
    return round(round(value / step) * step, 3)


def _candidate(rng: random.Random, own: DominoSizes) -> dict:
    """Sizes around a cell's own: counts mostly its own; the NMOS fingers up to a row drawn
    from a little under the lowest (M1.b) to a little past the highest (NW.d), mostly as
    wide as it; PMOS fingers from a grid step under Act.a to past the tallest PMOS row;
    now and then one width off the grid."""
    step, act_a = tech.rule("grid"), tech.rule("Act.a")
    counts = {name: getattr(own, name) for name in COUNTS}
    if rng.random() < 0.25:
        name = rng.choice(COUNTS)
        counts[name] = rng.randint(1, counts[name] + 4)
    # the NMOS row from a little under M1.b's limit to a little past NW.d's
    low, high = (limit / 1000 for limit in DominoLayout.nmos_row_limits())
    row = _grid(rng.uniform(low - 6 * step, high + 6 * step))

    def upto(top: float) -> float:
        return _grid(rng.uniform(act_a - step, top))

    def pmos(least: float = act_a - step) -> float:     # mostly under the lowest band's top
        return _grid(rng.uniform(least, 1.0 if rng.random() < 0.8 else 1.25))

    finger = {"input_width": row if rng.random() < 0.9 else upto(row),
              "foot_width": row if rng.random() < 0.9 else upto(row),
              "inverter_nmos_width": upto(row),
              "keeper_width": pmos(),
              # two contact rows and M1.b between them in each of two or more fingers
              "precharge_width": pmos() if counts["precharge_fingers"] == 1 else
              pmos(2 * (tech.rule("Cnt.a") + tech.rule("Cnt.c")) + tech.rule("M1.b"))}
    changes = dict(counts)
    for name, width in finger.items():
        count = counts[FINGERS_OF[name]] if FINGERS_OF[name] else 1
        changes[name] = round(width * count, 3)
    changes["inverter_ratio"] = round(pmos() * counts["inverter_pmos_fingers"]    # by its PMOS finger
                                      / changes["inverter_nmos_width"], 2)
    if rng.random() < 0.15:                          # off the grid by a nanometre or a half step
        name = rng.choice(WIDTHS)
        changes[name] = round(changes[name] + rng.choice([0.001, 0.002, step / 2]), 4)
    return changes


def _classify(sizing: Sizing) -> None:
    """Draw into a scratch layout: accepted, or the error (and what it left drawn)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    try:
        description = sizing.description
        description.draw(description, layout)
    except Exception as error:   # noqa: BLE001 (a crash is recorded and fails a test)
        sizing.error = error
        sizing.left_cells = len(list(layout.each_cell()))


def kit_rules_broken(sizes: DominoSizes) -> list[str]:
    """What a sizing breaks by the kit's rule values alone, without the generator: a count
    that is no positive whole number, a width or finger off the grid or under Act.a (the
    inverter's PMOS as DominoSizes defines it), an NMOS finger past NW.d under the NWell."""
    step, act_a = tech.rule("grid"), tech.rule("Act.a")
    broken = []
    for name in COUNTS:
        count = getattr(sizes, name)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            return [f"{name}: count"]
    widths = {name: (getattr(sizes, name), getattr(sizes, FINGERS_OF[name]) if FINGERS_OF[name] else 1)
              for name in WIDTHS}
    if not (isinstance(sizes.inverter_ratio, (int, float)) and sizes.inverter_ratio > 0):
        return ["inverter_ratio: Act.a"]
    widths["inverter_ratio"] = (sizes.inverter_pmos_width, sizes.inverter_pmos_fingers)
    for name, (total, count) in widths.items():
        for value in (total, total / count):
            if abs(value / step - round(value / step)) > 1e-6:
                broken.append(f"{name}: grid")
        if total / count < act_a - 1e-9:
            broken.append(f"{name}: Act.a")
    highest = frame.NWELL_BOTTOM - tech.rule("NW.d") - frame.nmos_bottom() / 1000
    for name in ("input_width", "foot_width", "inverter_nmos_width"):
        total, count = widths[name]
        if total / count > highest + 1e-9:
            broken.append(f"{name}: NW.d")
    return broken


# --------------------------------------------------------------------- the run
def build_sizings() -> tuple[list[Sizing], dict]:
    document = json.loads(CASES.read_text())
    seed, random_sets = document["seed"], document["random"]
    sizings = [Sizing(case["cell"], f"fixed{number}", case["sizes"],
                      "drawn" if case.get("expect") == "drawn" else (case["refused"], case["rule"]))
               for number, case in enumerate(document["cases"]) if case["cell"] in CELLS]
    for sizing in sizings:
        _classify(sizing)
    rng = random.Random(seed)
    tried = {}
    for name in CELLS:
        own = cells.description(name).sizes
        kept = {"accepted": 0, "refused": 0}
        seen = set()
        for number in range(random_sets["candidates"]):
            if all(kept[kind] >= random_sets[kind] for kind in kept):
                break
            changes = _candidate(rng, own)
            key = tuple(sorted(changes.items()))
            if key in seen:
                continue
            seen.add(key)
            sizing = Sizing(name, f"random{number}", changes)
            _classify(sizing)
            kind = "refused" if sizing.error is not None else "accepted"
            if kept[kind] < random_sets[kind]:
                kept[kind] += 1
                sizings.append(sizing)
        tried[name] = len(seen)
    for sizing in sizings:
        if sizing.error is None:
            layout = db.Layout()
            layout.dbu = tech.DBU
            description = sizing.description
            description.draw(description, layout)
            sizing.layout, sizing.netlist = layout, resized(description, description.sizes)
    return sizings, {"seed": seed, "tried": tried}


_built: list = []


def sizings_drawn() -> tuple[list[Sizing], dict]:
    """Every sizing classified and the accepted ones drawn, once per session."""
    if not _built:
        _built.append(build_sizings())
    return _built[0]


def signoff_items() -> tuple[list[DrcItem], list[LvsItem]]:
    """This module's items for the stage's runs: each drawn sizing (DRC), and each against
    its hand schematic resized to it (LVS)."""
    drawn = [s for s in sizings_drawn()[0] if s.error is None]
    return ([DrcItem(f"sizing_{s.cell}_{s.label}", s.layout, s.cell) for s in drawn],
            [LvsItem(f"sizing_{s.cell}_{s.label}", s.layout, s.cell, s.netlist) for s in drawn])


@pytest.fixture(scope="module")
def fuzz(stage_signoff) -> tuple[list[Sizing], dict]:
    sizings, run = sizings_drawn()
    for s in sizings:
        if s.error is None:
            drc = stage_signoff.drc[f"sizing_{s.cell}_{s.label}"]
            lvs = stage_signoff.lvs[f"sizing_{s.cell}_{s.label}"]
            s.drc_count, s.drc = drc.count, drc.summary()
            s.lvs_match, s.lvs = lvs.match, lvs.summary()
    return sizings, run


# --------------------------------------------------------------------- tests
@pytest.mark.parametrize("name", CELLS)
def test_resized_to_own_sizes_is_the_hand_schematic(name):
    """The description's sizes and the hand schematic agree, device line by device line."""
    description = cells.description(name)
    assert resized(description) == description.schematic.read_text()


@pytest.mark.parametrize("name", CELLS)
def test_resize_adds_parallel_fingers_or_refuses(name):
    """One foot finger more: one device line more where the schematic's foot fingers are
    parallel, else a SchematicError (it cannot say where the new finger goes)."""
    description = cells.description(name)
    own = description.sizes
    sizes = replace(own, foot_fingers=own.foot_fingers + 1,
                    foot_width=round(own.foot_width / own.foot_fingers * (own.foot_fingers + 1), 3))
    try:
        text = resized(description, sizes)
    except SchematicError as error:
        assert "foot" in str(error)
        return
    foot = [line for line in text.splitlines() if line.startswith("M")
            and line.split()[2] == description.clock and line.split()[5].endswith("nmos")]
    assert len(foot) == sizes.foot_fingers
    assert all(f"w={own.foot_width / own.foot_fingers:.2f}u" in line for line in foot)


def test_tally(fuzz, capsys):
    sizings, run = fuzz
    document = json.loads(CASES.read_text())
    with capsys.disabled():
        print(f"\nsizing fuzz: seed {run['seed']}, {len(sizings)} sizings "
              f"({sum(1 for s in sizings if s.expect is not None)} fixed), "
              f"{sum(1 for s in sizings if s.error is None)} drawn (DRC and LVS in the stage's runs), "
              f"{sum(1 for s in sizings if s.refused)} refused; random candidates "
              f"tried per cell: {run['tried']}")
    for name in CELLS:
        own = [s for s in sizings if s.cell == name and s.expect is None]
        assert sum(1 for s in own if s.error is None) == document["random"]["accepted"], name
        assert sum(1 for s in own if s.error is not None) == document["random"]["refused"], name
        assert any(s.cell == name and s.expect is not None for s in sizings), f"{name}: no fixed sizings"


def test_no_crash(fuzz):
    """Every sizing is drawn or refused by a SizingError: nothing else escapes."""
    sizings, _ = fuzz
    crashes = [f"{s.cell} {s.label} {s.changes}: {type(s.error).__name__}: {s.error}"
               for s in sizings if s.error is not None and not s.refused]
    assert not crashes, "\n".join(crashes)


def test_fixed_verdicts(fuzz):
    """Each fixed sizing is drawn, or refused naming the field and rule the case names."""
    sizings, _ = fuzz
    wrong = []
    for s in sizings:
        if s.expect is None:
            continue
        got = "drawn" if s.error is None else (getattr(s.error, "field", None),
                                               getattr(s.error, "rule", None))
        if got != (tuple(s.expect) if isinstance(s.expect, list) else s.expect):
            wrong.append(f"{s.cell} {s.label} {s.changes}: expected {s.expect}, got {got} ({s.error})")
    assert not wrong, "\n".join(wrong)


def test_refusals_name_the_field_and_the_rule(fuzz):
    """The message names one DominoSizes field with its value and one kit rule with its
    value (a finger count the floor plan has no place for says so); nothing is left drawn."""
    sizings, _ = fuzz
    bad = []
    for s in sizings:
        if not s.refused:
            continue
        error, message = s.error, str(s.error)
        problems = []
        if error.field not in SIZE_FIELDS or f"{error.field} = " not in message:
            problems.append("names no DominoSizes field with its value")
        if error.rule is None:
            if not error.field.endswith("_fingers") or "floor plan" not in message and "count" not in message:
                problems.append("names no rule")
        elif error.rule == "grid":
            if f"{tech.rule('grid'):g} um grid (rule 'grid')" not in message:
                problems.append("names the grid without its value")
        elif f"{error.rule} ({tech.rule(error.rule):g} um)" not in message:
            problems.append(f"names {error.rule} without its value")
        if s.left_cells:
            problems.append(f"left {s.left_cells} cell(s) drawn")
        if problems:
            bad.append(f"{s.cell} {s.label} {s.changes}: {', '.join(problems)}: {message}")
    assert not bad, "\n".join(bad)


def test_kit_rules_are_refused(fuzz):
    """A sizing that breaks Act.a, the grid or NW.d by the kit's values alone is refused."""
    sizings, _ = fuzz
    drawn = [f"{s.cell} {s.label} {s.changes}: {kit_rules_broken(s.description.sizes)}"
             for s in sizings if s.error is None and kit_rules_broken(s.description.sizes)]
    assert not drawn, "drawn although they break the kit's rules:\n" + "\n".join(drawn)
    assert any(kit_rules_broken(s.description.sizes) for s in sizings if s.expect is None), \
        "the random sizings include some that break the kit's rules"


def test_accepted_are_drc_clean(fuzz):
    sizings, _ = fuzz
    dirty = [f"{s.cell} {s.label} {s.changes}:\n{s.drc}" for s in sizings
             if s.error is None and s.drc_count != 0]
    assert not dirty, "\n".join(dirty)


def test_accepted_match_their_resized_schematic(fuzz):
    sizings, _ = fuzz
    wrong = [f"{s.cell} {s.label} {s.changes}:\n{s.lvs}" for s in sizings
             if s.error is None and not s.lvs_match]
    assert not wrong, "\n".join(wrong)


def test_not_a_number_is_refused():
    """A width that is no number, or no finite one, is refused by name like any other."""
    name = CELLS[0]
    for changes, field in (({"keeper_width": math.nan}, "keeper_width"),
                           ({"inverter_ratio": math.inf}, "inverter_ratio"),
                           ({"foot_width": "3.8"}, "foot_width")):
        sizing = Sizing(name, "nan", changes)
        _classify(sizing)
        assert sizing.refused and sizing.error.field == field and sizing.error.rule == "Act.a", sizing.error
        assert sizing.left_cells == 0


def test_a_failure_while_drawing_leaves_nothing(monkeypatch):
    """Sizes pass their checks, then a step fails: the half-drawn cell is deleted again."""
    from elkeep.pcells.geometry import LayoutRuleError

    def fail(self):
        raise LayoutRuleError("a step failed")
    monkeypatch.setattr(DominoLayout, "route_clock", fail)
    for name in CELLS:
        layout = db.Layout()
        description = cells.description(name)
        with pytest.raises(LayoutRuleError, match="a step failed"):
            description.draw(description, layout)
        assert not list(layout.each_cell()), name
