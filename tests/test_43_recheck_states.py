"""The independent recheck's states (elkeep.characterization.liberty_recheck), on made-up
numbers and on the committed Liberty's text: no cell is simulated here.

- over_states, the verdict over the simulated states of one table value (CHECKS.md
  section 3, the largest over states): on unequal values in every order (the slowest
  first, inside and last), the table at the largest with the state named there passes; the
  table at the smallest (min for max), at the largest of all but the slowest (the slowest
  state dropped, wherever it sits) or naming a state other than the slowest fails. A state
  1.1x its limit over the table fails, 0.9x passes (delay: relative; power: relative plus
  a floor that is most of the limit); the state named largest is judged both ways.
- Rechecker.check on made-up figures (Fake: the deck methods give the file's own
  figures, a pass/fail run passes at the table's value; every corner's committed text):
  every finding of every kind passes; every state simulated is of its table's reduced set
  or outside it where the arc occurs, and each draw of a set that leaves states out (the
  OR8's f = 1, precharge and low pulse states, its capacitance and leakage states) is one
  state outside it, while the AND2 (every state simulated) draws from the set. At CLK->Y
  [0][0] of each table it simulates the state named largest, the one named smallest,
  every data pin at 1 and the f = 1 state with the fewest 1s; with every data pin at 1
  (or the fewest 1s), when it is not the state named largest, 23% slower than the table's
  cell_fall at [0][0] (the issue's miss), that finding alone fails.
- The issue's planted case: the state drawn outside the rule's set for CLK->Y cell_fall
  at [0][0] 1.1x its limit over the table at one corner fails that corner's finding
  alone, the other corners pass; 0.9x passes; each corner in turn. Each other kind's
  drawn state (cell_rise, both pulse widths, the capacitance above and below its range,
  the leakage above and below its count class's range) 1.1x its limit past fails that
  finding alone, 0.9x passes.
- class_range (CHECKS.md section 3): a count class's least and greatest leakage, its
  values in every order, other classes' values larger and smaller around them; no value
  of the class cannot be judged. in_range: 1.1x the limit past either end fails, 0.9x
  passes.
- read_states (cannot run): a state comment removed, garbled, naming a state in which the
  arc does not occur (f = 0 for the evaluation, a falling state in a rise table, a held
  state for a check of another pin, a high pulse's state or one ending at f = 1 in the
  low pulse table), one the rule leaves out (a f = 1 state, its falling twin, a low
  pulse's evaluation at other positions), a label of the wrong length or a grid of the
  wrong shape raises RecheckError naming the cause, and so does recheck() on such a copy
  (before any simulation); the committed text passes.
- StateSets: the recheck's own reduced sets are the labels of the characterizer's jobs
  (liberty_char.all_jobs on the hand schematic, nothing simulated), in their order; each
  set's states outside are every state where its arc occurs (from the cell's logic) less
  the set; the low pulse's are evaluations of a count the set holds, at other positions.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from conftest import CELLS
from elkeep import tech
from elkeep.cells import description
from elkeep.characterization import liberty_char, liberty_recheck
from elkeep.views import liberty

REPO = Path(__file__).resolve().parents[1]
TYP = REPO / "lib" / f"{liberty_char.library_name('typ')}.lib"


def typ_text() -> str:
    assert TYP.is_file(), f"{TYP} is not committed"
    return TYP.read_text()


# -------------------------------------------------------------------- the largest over states

DELAYS = {"s0": 0.1597, "s1": 0.1965, "s2": 0.1712, "s3": 0.1521}      # ns, s1 the slowest


def verdict(table: float, named: str, order: list[str], kind: str = "delay",
            floor: float = 0.0) -> tuple[bool, list]:
    findings = liberty_recheck.over_states(kind, "X->Y cell_fall[0][0]", table, named,
                                           [(label, DELAYS[label], floor) for label in order])
    return all(f.ok for f in findings), findings


def test_largest_over_states_in_every_order():
    slowest, fastest = max(DELAYS, key=DELAYS.get), min(DELAYS, key=DELAYS.get)
    orders = [list(order) for order in itertools.permutations(DELAYS)]
    assert {order.index(slowest) for order in orders} == {0, 1, 2, 3}
    for order in orders:
        # the table at the largest, the slowest state named: every state passes
        ok, findings = verdict(DELAYS[slowest], slowest, order)
        assert ok, (order, [str(f) for f in findings])
        assert [f.where for f in findings] == [
            "X->Y cell_fall[0][0]" if label == slowest else f"X->Y cell_fall[0][0] state {label}" for label in order]
        # min for max: the table at the smallest, the fastest named: the others fail
        ok, findings = verdict(DELAYS[fastest], fastest, order)
        assert not ok and {f.where.split()[-1] for f in findings if not f.ok} == set(DELAYS) - {fastest}, order
        # the slowest dropped (first, inside or last): the table is the largest of the
        # others; the slowest state fails
        rest = {label: value for label, value in DELAYS.items() if label != slowest}
        second = max(rest, key=rest.get)
        ok, findings = verdict(DELAYS[second], second, order)
        assert not ok and [f.where for f in findings if not f.ok] == [f"X->Y cell_fall[0][0] state {slowest}"], order
        # the table at the largest, but a state other than the slowest named: the named fails
        for other in set(DELAYS) - {slowest}:
            ok, findings = verdict(DELAYS[slowest], other, order)
            assert [f.where for f in findings if not f.ok] == ["X->Y cell_fall[0][0]"], (order, other)


def test_largest_over_states_limits_just_inside_and_past():
    """Another state 0.9x its limit over the table passes, 1.1x fails (delay: 1% of the
    table; power: 2% of it plus a floor that is most of the limit); the state named
    largest is held to `within` on both sides."""
    for kind, table, floor in (("delay", 0.1597, 0.0), ("power", 0.0031, 0.0004)):
        limit = liberty_recheck.RELATIVE[kind] * table + floor
        for factor, ok in ((0.9, True), (1.1, False)):
            findings = liberty_recheck.over_states(kind, "w", table, "a", [("a", table, floor),
                                                                             ("b", table + factor * limit, floor)])
            assert [f.ok for f in findings] == [True, ok], (kind, factor, [str(f) for f in findings])
            assert "upper bound" in findings[1].limit
            # below the table, any amount: an upper bound only
            assert liberty_recheck.over_states(kind, "w", table, "a", [("a", table, floor),
                                                                       ("b", table - 5 * limit, floor)])[1].ok
            # the named state, both sides
            for sign in (1, -1):
                named = liberty_recheck.over_states(kind, "w", table, "a", [("b", table, floor),
                                                                            ("a", table + sign * factor * limit, floor)])
                assert [f.ok for f in named] == [True, ok], (kind, factor, sign)
        # the floor counts: without it a state 0.9x the limit over fails
        if floor:
            assert not liberty_recheck.at_most(kind, table, table + 0.9 * limit)[0]
            assert liberty_recheck.at_most(kind, table, table + 0.9 * limit, floor)[0]


def test_over_states_needs_the_named_state_and_keeps_one_run_per_state():
    with pytest.raises(liberty_recheck.RecheckError, match="named largest .*s9.* was not simulated"):
        liberty_recheck.over_states("delay", "w", 0.2, "s9", [("s0", 0.2, 0.0)])
    findings = liberty_recheck.over_states("delay", "w", 0.2, "s0", [("s0", 0.2, 0.0), ("s1", 0.1, 0.0),
                                                                      ("s0", 0.5, 0.0)])
    assert [(f.where, f.simulated) for f in findings] == [("w", 0.2), ("w state s1", 0.1)]


# -------------------------------------------------------------------- which states check() simulates

CORNERS = sorted(tech.CORNERS)


def corner_text(corner: str) -> str:
    path = REPO / "lib" / f"{liberty_char.library_name(corner)}.lib"
    assert path.is_file(), f"{path} is not committed"
    return path.read_text()


class Fake(liberty_recheck.Rechecker):
    """A rechecker whose deck methods give made-up figures from the file under test: every
    value figure the table's (a capacitance: the range end the pin's comment names for
    the state, else the middle of the range; a leakage without a `when`: the middle of
    its count class's range), every pass/fail run passes at and after the table's value
    and fails before it: check() passes everything. `moved[(state, figure)]` moves one
    state's figure (an arc's only at [0][0]), or a pass/fail run's boundary (s); a state
    is its label (liberty_char.state_label, low_pulse_label) or, for a capacitance or a
    leakage, its `when`; a figure a table's name, 'leakage', a check kind, 'high' or 'low'."""

    def __init__(self, cell, text: str, corner: str = "typ", moved: dict | None = None):     # no netlist, no run folder
        lib = liberty.parse(text)
        self.cell, self.corner, self.lib, self.moved, self.made = cell, corner, lib, moved or {}, []
        self.notes = liberty_recheck.pin_notes(text, cell.name)
        pct = lambda name: float(lib.attributes[name]) / 100.0
        self.ramp_factor = 1.0 / (pct("slew_upper_threshold_pct_rise") - pct("slew_lower_threshold_pct_rise"))
        self.group = lib.one("cell", cell.name)
        y = self.group.one("pin", cell.output)
        indices = liberty_recheck._table(liberty_recheck._timing(y, cell.clock, "rising_edge"), "cell_rise")[0]
        self._first, self._smallest = indices[0][0], indices[1][0]

    def _run(self, deck):
        raise AssertionError("a fake rechecker runs no deck")

    def _move(self, state: str, figure: str, value: float) -> float:
        return self.moved[(state, figure)](value) if (state, figure) in self.moved else value

    def _tables(self, pin: str, related: str, group: str, slew: float, load: float) -> dict[str, float]:
        holder = self.group.one("pin", pin)
        holder = liberty_recheck._power(holder, related, None) if group == "internal_power" \
            else liberty_recheck._timing(holder, related, group)
        out = {}
        for table in holder.groups:
            indices, values = liberty_recheck._table(holder, table.kind)
            out[table.kind] = values[indices[0].index(slew)][indices[1].index(load)]
        return out

    def _arc(self, label: str, out: dict[str, float], slew: float, load: float) -> dict[str, float]:
        if (slew, load) == (self._first, self._smallest):
            out = {figure: self._move(label, figure, value) for figure, value in out.items()}
        return {**out, "rise_gross": 1.0, "fall_gross": 1.0}

    def clock_arc(self, slew, load, levels, falling=False):
        label = liberty_char.state_label(self.cell, levels, falling=falling)
        self.made.append(("clock_arc", slew, load, label))
        y, clk = self.cell.output, self.cell.clock
        return self._arc(label, {**self._tables(y, clk, "rising_edge", slew, load),
                                 **self._tables(y, clk, "falling_edge", slew, load),
                                 **self._tables(y, clk, "internal_power", slew, load)}, slew, load)

    def data_arc(self, pin, slew, load, clock_slew, levels):
        label = liberty_char.state_label(self.cell, levels, arc_pin=pin)
        self.made.append(("data_arc", slew, load, label))
        y = self.cell.output
        return self._arc(label, {**self._tables(y, pin, "combinational_rise", slew, load),
                                 **self._tables(y, pin, "internal_power", slew, load)}, slew, load)

    def pulse(self, pin, state, slew, load, window):
        when = liberty_recheck._when(state)
        if window != liberty_recheck.CAP_WINDOW:        # CLK's internal power
            self.made.append(("clock_power", slew, load, when))
            power = liberty_recheck._power(self.group.one("pin", pin), None, when)
            column = liberty_recheck._table(power, "rise_power")[0][0].index(slew)
            return {kind: liberty_recheck._table(power, kind)[1][0][column] for kind in ("rise_power", "fall_power")}
        self.made.append(("capacitance", slew, load, when))
        ends = liberty_recheck._range_states(self.notes[pin])
        out = {}
        for edge in ("rise", "fall"):
            low, high = (liberty.numbers(v)[0] for v in self.group.one("pin", pin).complex[f"{edge}_capacitance_range"][0])
            value = low if when == ends[(edge, "min")] else high if when == ends[(edge, "max")] else (low + high) / 2
            out[f"{edge}_capacitance"] = self._move(when, f"{edge}_capacitance", value)
        return out

    def leakage(self, state):
        when = liberty_recheck._when(state)
        self.made.append(("leakage", None, None, when))
        written = liberty_recheck.leakage_written(self.group, self.cell)
        low, high, _ = liberty_recheck.class_range(self.cell, written, state)
        return self._move(when, "leakage", written.get(when, (low + high) / 2))

    def check_passes(self, kind, pin, offset, slew_c, slew_r, load, levels):
        label = liberty_char.state_label(self.cell, levels, arc_pin=pin)
        self.made.append((kind, slew_c, slew_r, label))
        _, timing_type, table = next(check for check in liberty_recheck.CHECKS if check[0] == kind)
        timing = liberty_recheck._timing(self.group.one("pin", pin), self.cell.clock, timing_type)
        indices, values = liberty_recheck._table(timing, table)
        boundary = values[indices[0].index(slew_c)][indices[1].index(slew_r)] * 1e-9
        return offset >= self._move(label, kind, boundary)

    def _pulse(self, table: str, label: str, width: float, slew: float) -> bool:
        timing = liberty_recheck._timing(self.group.one("pin", self.cell.clock), self.cell.clock, "min_pulse_width")
        indices, values = liberty_recheck._table(timing, table)
        figure = "high" if table == "rise_constraint" else "low"
        self.made.append((figure, slew, width, label))
        return width >= self._move(label, figure, values[0][indices[0].index(slew)] * 1e-9)

    def high_pulse_passes(self, width, slew, load, state):
        return self._pulse("rise_constraint", liberty_char.state_label(self.cell, state), width, slew)

    def low_pulse_passes(self, width, slew, load, before, held, after):
        return self._pulse("fall_constraint", liberty_char.low_pulse_label(self.cell, before, held, after), width, slew)


def fake_check(name: str, corner: str = "typ", moved: dict | None = None) -> tuple[list, Fake]:
    """The findings of check() on the committed text of a corner with a Fake rechecker
    (its figures moved by `moved`), and the fake (its runs)."""
    cell = description(name)
    text = corner_text(corner)
    fake = Fake(cell, text, corner, moved)
    findings, _ = liberty_recheck.recheck(text, cell, corner, Path("/nonexistent"), Path("/nonexistent"), 41,
                                          rechecker=fake)
    return findings, fake


def failing(findings: list) -> list[str]:
    return [f.where for f in findings if not f.ok]


KINDS = {"delay", "transition", "power", "capacitance", "leakage", "constraint", "min_pulse_width"}


def drawn_states(cell, fake: Fake, findings: list) -> dict[str, list[tuple[str, str]]]:
    """The drawn states check() simulated, by what they were drawn for -> (state, figure
    to move): the ones outside the rule's sets (StateSets.outside, outside cap_states and
    leakage_states): CLK->Y cell_rise and cell_fall at [0][0] (read from the findings:
    the draws of the two sets may be the same held state), the two pulse widths, the
    capacitance and the leakage."""
    sets = liberty_recheck.StateSets(cell)
    clk, y = cell.clock, cell.output
    out = {}
    for table, name in (("cell_rise", "held"), ("cell_fall", "precharge")):
        labels = {f.where.split()[-1] for f in findings if f.where.startswith(f"{clk}->{y} {table}[0][0] state ")}
        out[table] = [(label, table) for label in labels if label in sets.outside[name]]
    for figure, name in (("high", "held"), ("low", "low_pulse")):
        out[figure] = [(label, figure) for what, _, _, label in fake.made if what == figure and label in sets.outside[name]]
    cap_pin = next(f.where.split()[0] for f in findings if f.kind == "capacitance")
    simulated = {liberty_char.when_text(s) for s in liberty_char.cap_states(cell, cap_pin)}
    out["capacitance"] = [(when, "rise_capacitance") for what, _, _, when in fake.made
                          if what == "capacitance" and when not in simulated]
    simulated = {liberty_char.when_text(s) for s in liberty_char.leakage_states(cell)}
    out["leakage"] = [(when, "leakage") for what, _, _, when in fake.made if what == "leakage" and when not in simulated]
    return {key: list(dict.fromkeys(found)) for key, found in out.items()}


@pytest.mark.parametrize("name,corner", [(name, corner) for name in CELLS for corner in CORNERS])
def test_made_up_figures_at_the_table_pass_and_the_draws_lie_outside_the_rules_set(name, corner):
    """With every figure the table's, every finding of every kind passes; every state
    simulated for an arc, check or pulse width is of its reduced set or outside it where
    it occurs (StateSets), and each set that leaves states out (the OR8's f = 1 states,
    precharge, low pulse, capacitance and leakage states) has exactly one drawn outside it
    per draw; a cell whose every state is simulated (the AND2) draws from the set."""
    cell = description(name)
    sets = liberty_recheck.StateSets(cell)
    findings, fake = fake_check(name, corner)
    assert {f.kind for f in findings} == KINDS
    assert failing(findings) == [], [str(f) for f in findings if not f.ok]
    for what, reduced, out in (("clock_arc", sets.precharge, sets.outside["precharge"]),
                               ("high", sets.held, sets.outside["held"]),
                               ("low", sets.low_pulse, sets.outside["low_pulse"]),
                               *[(kind, [lab for p in cell.data_pins for lab in sets.sensitizing[p]],
                                  [lab for p in cell.data_pins for lab in sets.outside[p]])
                                 for kind in ("data_arc", *(k for k, _, _ in liberty_recheck.CHECKS))]):
        labels = {label for made, _, _, label in fake.made if made == what}
        assert labels and labels <= set(reduced) | set(out), (what, labels)
    cap_pin = next(f.where.split()[0] for f in findings if f.kind == "capacitance")
    left_out = {"cell_rise": sets.outside["held"], "cell_fall": sets.outside["precharge"],
                "high": sets.outside["held"], "low": sets.outside["low_pulse"],
                "capacitance": liberty_recheck.outside(liberty_char.cap_states(cell, cap_pin),
                                                       [p for p in cell.inputs if p != cap_pin]),
                "leakage": liberty_recheck.outside(liberty_char.leakage_states(cell), cell.inputs)}
    drawn = drawn_states(cell, fake, findings)
    assert set(drawn) == set(left_out)
    for what, found in drawn.items():
        assert len(found) == (1 if left_out[what] else 0), (what, found)


@pytest.mark.parametrize("name", CELLS)
def test_check_simulates_the_named_and_the_extreme_states_at_the_fastest_point(name):
    cell = description(name)
    sets = liberty_recheck.StateSets(cell)
    notes = liberty_recheck.read_states(typ_text(), cell, liberty.parse(typ_text()))
    findings, fake = fake_check(name)
    assert findings and all(f.ok for f in findings), [str(f) for f in findings if not f.ok]
    at_first = {label for what, slew, load, label in fake.made
                if what == "clock_arc" and (slew, load) == (fake._first, fake._smallest)}
    y, clk = cell.output, cell.clock
    for group, table in (("rising_edge", "cell_rise"), ("falling_edge", "cell_fall"), ("internal_power", "fall_power")):
        named, smallest = liberty_recheck.named_states(notes, (y, clk, group, table), 0, 0)
        assert {named, smallest, sets.all_ones, sets.fewest_ones} <= at_first, (table, at_first)
        wheres = {f.where for f in findings if f.where.startswith(f"{clk}->{y} {table}[0][0]")}
        assert f"{clk}->{y} {table}[0][0]" in wheres
        assert {w.split()[-1] for w in wheres if " state " in w} >= {sets.all_ones, sets.fewest_ones, smallest} - {named}
    # a falling state is simulated for the fall tables only, never judged for a rise table
    assert not [f for f in findings if "rise" in f.where and "->" in f.where
                and liberty_char.FALLING in f.where.split()[-1]]
    # the issue's miss: a state other than the named one (every data pin at 1; the fewest
    # 1s) precharges 23% slower than the table at [0][0]: that finding alone fails
    named, _ = liberty_recheck.named_states(notes, (y, clk, "falling_edge", "cell_fall"), 0, 0)
    slow_ones = [label for label in dict.fromkeys((sets.all_ones, sets.fewest_ones)) if label != named]
    assert slow_ones or len(sets.held) == 1
    for slow in slow_ones:
        findings, _ = fake_check(name, moved={(slow, "cell_fall"): lambda v: 1.23 * v})
        assert failing(findings) == [f"{clk}->{y} cell_fall[0][0] state {slow}"], slow


WIDE = [name for name in CELLS if liberty_recheck.StateSets(description(name)).outside["held"]]


def test_a_drawn_state_over_its_table_at_one_corner_fails_that_corner_alone():
    """The issue's planted case, on made-up figures: the state drawn outside the rule's
    set for CLK->Y cell_fall at [0][0] comes out 1.1x its limit (1% of the table) over
    the table at one corner: that corner's finding of that state alone fails, every
    finding of the other corners passes; 0.9x its limit over passes everywhere. Each
    corner in turn."""
    assert WIDE, "no cell leaves states out of its rule's set"
    for name in WIDE:
        cell = description(name)
        draws = {}
        for corner in CORNERS:
            findings, fake = fake_check(name, corner)
            (draws[corner],) = drawn_states(cell, fake, findings)["cell_fall"]
        for planted in CORNERS:
            label, figure = draws[planted]
            for factor, ok in ((1.1, False), (0.9, True)):
                moved = {(label, figure): lambda v, factor=factor: v * (1 + factor * liberty_recheck.RELATIVE["delay"])}
                for corner in CORNERS:
                    findings, _ = fake_check(name, corner, moved if corner == planted else None)
                    expected = [f"{cell.clock}->{cell.output} cell_fall[0][0] state {label}"] \
                        if corner == planted and not ok else []
                    assert failing(findings) == expected, (name, planted, corner, factor)


@pytest.mark.parametrize("name", WIDE)
def test_each_drawn_state_over_its_limit_fails_alone_and_just_inside_passes(name):
    """Each kind's state drawn outside the rule's set (typ), moved on each side its limit
    has: CLK->Y cell_rise and cell_fall at [0][0] over the table by 1.1x / 0.9x the 1%;
    the pulse widths' pass/fail boundary over the table's value by 1.1x / 0.9x the
    margin; the capacitance outside its rise range and the leakage outside its count
    class's range, above and below, by 1.1x / 0.9x the 1%: just past, that finding alone
    fails; just inside, everything passes."""
    cell = description(name)
    findings, fake = fake_check(name)
    drawn = drawn_states(cell, fake, findings)
    group = liberty.parse(typ_text()).one("cell", name)
    cap_pin = next(f.where.split()[0] for f in findings if f.kind == "capacitance")
    cap_low, cap_high = (liberty.numbers(v)[0] for v in group.one("pin", cap_pin).complex["rise_capacitance_range"][0])
    (leak_when, _), = drawn["leakage"]
    leak_low, leak_high, _ = liberty_recheck.class_range(
        cell, liberty_recheck.leakage_written(group, cell), liberty_recheck._parse_when(leak_when, list(cell.inputs)))
    relative = liberty_recheck.RELATIVE
    cases = {   # what was drawn for -> (the move at factor x its limit, the finding's words)
        "cell_rise": (lambda f: lambda v: v * (1 + f * relative["delay"]), "cell_rise[0][0] state"),
        "cell_fall": (lambda f: lambda v: v * (1 + f * relative["delay"]), "cell_fall[0][0] state"),
        "high": (lambda f: lambda b: b + f * liberty_recheck.margin(b), f"{cell.clock} high ["),
        "low": (lambda f: lambda b: b + f * liberty_recheck.margin(b), f"{cell.clock} low ["),
        "capacitance": (lambda f: lambda v: cap_high * (1 + f * relative["capacitance"]), "rise when"),
        "capacitance below": (lambda f: lambda v: cap_low * (1 - f * relative["capacitance"]), "rise when"),
        "leakage": (lambda f: lambda v: leak_high * (1 + f * relative["leakage"]), "count class's range"),
        "leakage below": (lambda f: lambda v: leak_low * (1 - f * relative["leakage"]), "count class's range"),
    }
    for what, (move, words) in cases.items():
        (state, figure), = drawn[what.split()[0]]
        for factor, ok in ((1.1, False), (0.9, True)):
            moved_findings, _ = fake_check(name, moved={(state, figure): move(factor)})
            wrong = failing(moved_findings)
            if ok:
                assert wrong == [], (what, factor, wrong)
            else:
                assert len(wrong) == 1 and words in wrong[0] and state in wrong[0], (what, factor, wrong)


def test_class_range_is_the_least_and_greatest_of_its_class_in_every_order():
    """class_range on made-up leakage of a cell with an interchangeable group of at least
    four pins (a count class: the count of the group's pins at 1, the level of each other
    pin): unequal values of one class (one pin of the group at 1, CLK at 1) in every order
    give its least and greatest (neither dropped wherever it sits); values of other
    classes, larger and smaller, before or after them, count for nothing; a class with no
    value written cannot be judged."""
    cell = next(cell for cell in map(description, WIDE) if any(len(g) >= 4 for g in cell.interchangeable))
    group = next(g for g in cell.interchangeable if len(g) >= 4)
    state = lambda ones, clock: {pin: int(pin in ones or (pin == cell.clock and clock)) for pin in cell.inputs}
    when = lambda ones, clock: liberty_char.when_text(state(ones, clock))
    members = {when(group[:1], 1): 5.0, when(group[3:4], 1): 9.0, when(group[-1:], 1): 7.0}
    strangers = {when(group[:2], 1): 20.0, when(group[:1], 0): 1.0, when((), 1): 0.5}
    drawn = state(group[2:3], 1)
    for order in itertools.permutations(members):
        for before in (True, False):
            written = {**(strangers if before else {}), **{k: members[k] for k in order}, **strangers}
            low, high, found = liberty_recheck.class_range(cell, written, drawn)
            assert (low, high) == (5.0, 9.0), (order, before)
            assert sorted(found) == sorted(members)
    with pytest.raises(liberty_recheck.RecheckError, match="no leakage_power of a state of the count class"):
        liberty_recheck.class_range(cell, strangers, drawn)


@pytest.mark.parametrize("name", CELLS)
def test_leakage_without_a_when_twice_or_garbled_cannot_be_read(name):
    """leakage_written on the committed text gives every `when` once; a leakage_power group
    with its `when` removed, a `when` written twice or one naming a pin too few raises
    RecheckError naming the cause, and so does recheck() on such a copy (a Fake
    rechecker: before any run)."""
    cell = description(name)
    text = typ_text()
    written = liberty_recheck.leakage_written(liberty.parse(text).one("cell", name), cell)
    assert set(written) == {liberty_char.when_text(s) for s in liberty_char.leakage_states(cell)}
    start, end = cell_span(text, name)
    body = text[start:end]
    first, second = re.findall(r'when : "([^"]*)";', body)[:2]
    copies = {
        "removed": (body.replace(f'when : "{first}";', "", 1), "a leakage_power group without `when`"),
        "twice": (body.replace(f'when : "{second}";', f'when : "{first}";', 1), f"when {re.escape(first)} written twice"),
        "garbled": (body.replace(f'when : "{first}";', f'when : "{first.rsplit("&", 1)[0]}";', 1),
                    "does not name exactly"),
    }
    for what, (damaged, words) in copies.items():
        copy = text[:start] + damaged + text[end:]
        assert copy != text, what
        with pytest.raises(liberty_recheck.RecheckError, match=words):
            liberty_recheck.leakage_written(liberty.parse(copy).one("cell", name), cell)
        fake = Fake(cell, copy)
        with pytest.raises(liberty_recheck.RecheckError, match=words):
            liberty_recheck.recheck(copy, cell, "typ", Path("/nonexistent"), Path("/nonexistent"), 41, rechecker=fake)
        assert fake.made == [], what


def test_in_range_just_inside_and_past_both_ends():
    """A drawn state's figure against a range widened by RELATIVE[kind] of each end: 1.1x
    that past either end fails, 0.9x passes; inside passes."""
    for kind in ("capacitance", "leakage"):
        relative = liberty_recheck.RELATIVE[kind]
        low, high = 2.0, 3.0
        assert liberty_recheck.in_range(kind, "w", low, high, 2.5).ok
        for factor, ok in ((1.1, False), (0.9, True)):
            assert liberty_recheck.in_range(kind, "w", low, high, high * (1 + factor * relative)).ok is ok
            assert liberty_recheck.in_range(kind, "w", low, high, low * (1 - factor * relative)).ok is ok


# -------------------------------------------------------------------- cannot run

def cell_span(text: str, name: str) -> tuple[int, int]:
    start = text.index(f"  cell ({name}) {{")
    end = text.find("\n  cell (", start + 1)
    return start, len(text) if end < 0 else end


def edit_note(text: str, name: str, timing_type: str, fn) -> str:
    """text with fn applied to the state comment of cell name's CLK->Y timing group."""
    start, end = cell_span(text, name)
    cell = description(name)
    pattern = (rf"(timing \(\) {{\n\s*)(/\*(?:[^*]|\*(?!/))*\*/)(\s*related_pin : \"{cell.clock}\";\n\s*"
               rf"timing_type : {timing_type};)")
    body, count = re.subn(pattern, lambda m: m.group(1) + fn(m.group(2)) + m.group(3), text[start:end])
    assert count == 1, (name, timing_type)
    return text[:start] + body + text[end:]


def grid_line(table: str, which: str, label_fn):
    """fn for edit_note: the `which` (largest / smallest) line of `table` with every label
    replaced by label_fn(label)."""
    def fn(note: str) -> str:
        pattern = rf"({table} (?:over \d+ states?, largest|smallest) at: )([^\n]*)"
        lines = []
        for line in note.split("\n"):
            match = re.search(pattern, line)
            if match and (which == "largest") == ("largest" in line):
                grid = match.group(2)
                every = re.fullmatch(r"(\S+) \(every point\)", grid)
                grid = f"{label_fn(every.group(1))} (every point)" if every else \
                    " | ".join(" ".join(label_fn(lab) for lab in row.split()) for row in grid.split(" | "))
                line = line[:match.start(2)] + grid
            lines.append(line)
        return "\n".join(lines)
    return fn


def bad_copies(name: str) -> dict[str, tuple[str, str]]:
    """Damaged copies of the typ text -> (copy, the words RecheckError must hold)."""
    cell = description(name)
    text = typ_text()
    n = len(cell.data_pins)
    quiet = "0" * n
    out = {
        "removed": (edit_note(text, name, "falling_edge", lambda note: ""),
                    "falling_edge cell_fall: no state comment"),
        "garbled": (edit_note(text, name, "falling_edge", lambda note: note.replace("largest at:", "largest at")),
                    "cannot be read: .*unparsed state note"),
        "f = 0 named largest": (edit_note(text, name, "rising_edge", grid_line("cell_rise", "largest", lambda _: quiet)),
                                f"rising_edge cell_rise: the comment names '{quiet}' largest"),
        "f = 0 named smallest": (edit_note(text, name, "falling_edge", grid_line("cell_fall", "smallest", lambda _: quiet)),
                                 f"falling_edge cell_fall: the comment names '{quiet}' smallest"),
        "falling in a rise table": (edit_note(text, name, "rising_edge", grid_line(
            "rise_transition", "largest", lambda lab: lab.replace("1", liberty_char.FALLING))),
            "rising_edge rise_transition: the comment names '[0f]+' largest"),
        "wrong length": (edit_note(text, name, "falling_edge", grid_line("fall_transition", "largest", lambda lab: lab + "1")),
                         "falling_edge fall_transition: the comment names '[01f]+' largest"),
    }
    sets = liberty_recheck.StateSets(cell)
    low = lambda fn: edit_note(text, name, "min_pulse_width", grid_line("fall_constraint", "largest", fn))
    out.update({
        "low pulse removed": (edit_note(text, name, "min_pulse_width", lambda note: "\n".join(
            line for line in note.split("\n") if "fall_constraint" not in line)),
            "min_pulse_width fall_constraint: no state comment"),
        "low pulse garbled": (edit_note(text, name, "min_pulse_width", lambda note: note.replace(
            "fall_constraint smallest at:", "fall_constraint smallest at")), "cannot be read: .*unparsed state note"),
        "low pulse after f = 1": (low(lambda lab: lab.split(">")[0] + ">" + "1" * n),
                                  f"min_pulse_width fall_constraint: the comment names '[01f]+>{'1' * n}' largest"),
        "low pulse without its after": (low(lambda lab: lab.split(">")[0]),
                                        "min_pulse_width fall_constraint: the comment names '[01f]+' largest"),
        "a high pulse state in the low table": (low(lambda lab: sets.all_ones),
                                                f"fall_constraint: the comment names '{sets.all_ones}' largest"),
    })
    # a state the rule leaves out (where it leaves any out): a f = 1 state named in a rise
    # table, its falling twin in a fall table, an evaluation before a low pulse
    if sets.outside["held"]:
        held = sets.outside["held"][0]
        falling = held.replace("1", liberty_char.FALLING)
        before = sets.outside["low_pulse"][0]
        out.update({
            "left out: held": (edit_note(text, name, "rising_edge", grid_line("cell_rise", "smallest", lambda _: held)),
                               f"rising_edge cell_rise: the comment names '{held}' smallest at \\[0\\]\\[0\\], "
                               f"not one of the {len(sets.held)} states"),
            "left out: falling": (edit_note(text, name, "falling_edge", grid_line("cell_fall", "largest", lambda _: falling)),
                                  f"falling_edge cell_fall: the comment names '{falling}' largest"),
            "left out: low pulse": (low(lambda _: before), f"fall_constraint: the comment names '{before}' largest"),
        })
    # a grid one label short in its first row (a point without a state)
    start, end = cell_span(text, name)
    body = text[start:end]
    match = re.search(r"(cell_fall over \d+ states?, largest at: )([^\n]*)", body)
    grid = match.group(2)
    if "(every point)" in grid:
        short = " | ".join([" ".join([grid.split()[0]] * 6)] + [" ".join([grid.split()[0]] * 7)] * 6)
    else:
        rows = grid.split(" | ")
        short = " | ".join([" ".join(rows[0].split()[:-1])] + rows[1:])
    out["grid one short"] = (text[:start] + body[:match.start(2)] + short + body[match.end(2):] + text[end:],
                             "cell_fall: the comment's largest grid is not the table's shape")
    # a check named in a state of the pin that is not sensitizing (the arc pin's own
    # column held at 1, or for an AND the others at 0)
    pin = cell.data_pins[0]
    other = next(lab for lab in ("1" * n, "0" * n) if lab not in liberty_recheck.StateSets(cell).sensitizing[pin])
    check_start = body.index(f"    pin ({pin}) {{")
    match = re.compile(r"(fall_constraint over \d+ states?, largest at: )([^\n]*)").search(body, check_start)
    out["not sensitizing"] = (text[:start] + body[:match.start(2)] + f"{other} (every point)" + body[match.end(2):]
                              + text[end:], f"pin {pin} related {cell.clock} setup_rising fall_constraint: the comment "
                                            f"names '{other}' largest")
    return out


@pytest.mark.parametrize("name", CELLS)
def test_a_state_comment_missing_garbled_or_illegal_cannot_be_rechecked(name, tmp_path):
    tech.kit_root()  # nokit
    cell = description(name)
    text = typ_text()
    liberty_recheck.read_states(text, cell, liberty.parse(text))      # just inside: the committed text
    for what, (copy, words) in bad_copies(name).items():
        assert copy != text, what
        with pytest.raises(liberty_recheck.RecheckError, match=words):
            liberty_recheck.read_states(copy, cell, liberty.parse(copy))
        # the recheck itself: refused before any deck runs (the netlist is not even read)
        with pytest.raises(liberty_recheck.RecheckError, match=words):
            liberty_recheck.recheck(copy, cell, "typ", tmp_path / "absent.spice", tmp_path, 41)
        assert list(tmp_path.iterdir()) == [], what


# -------------------------------------------------------------------- the state sets

def job_labels(cell) -> dict[str, list[str]]:
    """The state labels of the characterizer's jobs of a cell at typ (liberty_char.all_jobs
    on the hand schematic: no simulation), by set, in the jobs' order: 'held' (clk_arc_<label>
    and mpw_high_<label>, which must agree), 'precharge' (each clk_arc job's held points,
    then its falling ones), a data pin's (data_<pin>_arc_<label>, and each of its check
    tables', which must agree), 'low_pulse' (mpw_low_<before>: per point key <f|h><n>_<slew>,
    the before's 1s falling or held, quiet state n after)."""
    setup = liberty_char.load_setup(REPO / "schematics" / f"{cell.name}.cdl", cell, "typ")
    jobs = liberty_char.all_jobs(setup)
    names = [job.name for job in jobs]
    tail = lambda prefix: [job.rsplit("_", 1)[1] for job in names if job.startswith(prefix)]
    held = tail("clk_arc_")
    assert tail("mpw_high_") == held
    falling = [job.points for job in jobs if job.name.startswith("clk_arc_")]
    assert all({p.key[0] == liberty_char.FALLS for p in points} == {False, True} for points in falling)
    out = {"held": held, "precharge": held + [label.replace("1", liberty_char.FALLING) for label in held]}
    for pin in cell.data_pins:
        out[pin] = tail(f"data_{pin.lower()}_arc_")
        for kind in liberty_char.CHECK_KINDS:
            assert tail(f"{kind}_{pin.lower()}_") == out[pin], (pin, kind)
    quiet = [liberty_char.state_label(cell, s) for s in liberty_char.quiet_states(cell)]
    out["low_pulse"] = []
    for job in (job for job in jobs if job.name.startswith("mpw_low_")):
        before = job.name.rsplit("_", 1)[1]
        for key in dict.fromkeys(p.key.split("_")[0] for p in job.points):
            start = before.replace("1", liberty_char.FALLING) if key[0] == "f" else before
            out["low_pulse"].append(f"{start}>{quiet[int(key[1:])]}")
    return out


def occurs(cell) -> dict[str, set[str]]:
    """Every label, of every state of the data pins, in which each set's arc or check
    occurs (from the cell's logic alone)."""
    pins = cell.data_pins
    label = lambda state, **kind: liberty_char.state_label(cell, state, **kind)
    every = [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]
    ones = [s for s in every if cell.logic(s)]
    out = {"held": {label(s) for s in ones}, "precharge": {label(s, falling=f) for s in ones for f in (False, True)}}
    for pin in pins:
        out[pin] = {label(s, arc_pin=pin) for s in every
                    if not s[pin] and not cell.logic(s) and cell.logic({**s, pin: 1})}
    return out


@pytest.mark.parametrize("name", CELLS)
def test_state_sets_agree_with_the_characterizers_jobs(name):
    """StateSets' reduced sets are the labels of the characterizer's jobs (job_labels), in
    their order; each set's `outside` is every state in which its arc or check occurs
    (occurs) less the reduced set, and the low pulse's outside states are evaluations of a
    count of 1s the set holds at other positions; draws() takes from outside, or from the
    set when nothing lies outside."""
    tech.kit_root()  # nokit
    cell = description(name)
    sets = liberty_recheck.StateSets(cell)
    jobs = job_labels(cell)
    reduced = {"held": sets.held, "precharge": sets.precharge, "low_pulse": sets.low_pulse, **sets.sensitizing}
    assert set(reduced) == set(jobs) == set(sets.outside)
    for what, labels in jobs.items():
        assert reduced[what] == labels, what
    for what, every in occurs(cell).items():
        assert set(reduced[what]) | set(sets.outside[what]) == every, what
        assert not set(reduced[what]) & set(sets.outside[what]), what
        assert sets.draws(what) == (sets.outside[what] or reduced[what]), what
    counts = {label.split(">")[0].replace(liberty_char.FALLING, "1").count("1") for label in sets.low_pulse}
    befores = {label.split(">")[0] for label in sets.low_pulse}
    for label in sets.outside["low_pulse"]:
        before, after = label.split(">")
        assert before not in befores and before.replace(liberty_char.FALLING, "1").count("1") in counts, label
        assert after in sets.quiet, label
    assert sets.all_ones in sets.held
    assert sets.fewest_ones == next(lab for lab in sets.held if lab.count("1") == min(h.count("1") for h in sets.held))
    for label in sets.precharge:
        levels, falling = sets.levels(label)
        assert liberty_char.state_label(cell, levels, falling=falling) == label
    for label in sets.low_pulse + sets.outside["low_pulse"]:
        before, held, after = sets.low_pulse_levels(label)
        assert liberty_char.low_pulse_label(cell, before, held, after) == label
    for bad in ("", "2" * len(cell.data_pins), "1" * (len(cell.data_pins) + 1)):
        with pytest.raises(liberty_recheck.RecheckError, match="not a state label"):
            sets.levels(bad)
    n = len(cell.data_pins)
    for bad, words in (("1" * n, "not a low pulse label"), ("1" * n + ">" + "0" * n + ">" + "0" * n, "not a low pulse label"),
                       ("1" * n + ">" + "f" * n, "no falling pin"), ("1" * n + ">" + "0" * (n - 1), "not a state label")):
        with pytest.raises(liberty_recheck.RecheckError, match=words):
            sets.low_pulse_levels(bad)
