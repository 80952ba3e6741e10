"""The independent recheck's states (elkeep.characterization.liberty_recheck), on made-up
numbers and on the committed typ Liberty's text: no cell is simulated here.

- over_states, the verdict over the simulated states of one table value (CHECKS.md
  section 3, the largest over states): on unequal values in every order (the slowest
  first, inside and last), the table at the largest with the state named there passes; the
  table at the smallest (min for max), at the largest of all but the slowest (the slowest
  state dropped, wherever it sits) or naming a state other than the slowest fails. A state
  1.1x its limit over the table fails, 0.9x passes (delay: relative; power: relative plus
  a floor that is most of the limit); the state named largest is judged both ways.
- Rechecker.check simulates, at CLK->Y [0][0] of each table, the state named largest,
  the one named smallest, every data pin at 1 and the f = 1 state with the fewest 1s
  (and one drawn): with the deck methods replaced by made-up figures, all equal to the
  table's, everything passes; with every data pin at 1 (or the fewest 1s), when it is not
  the state named largest, 23% slower than the table's cell_fall at [0][0] (the issue's
  miss), that finding alone fails.
- read_states (cannot run): a state comment removed, garbled, naming a state in which the
  arc does not occur (f = 0 for the evaluation, a falling state in a rise table, a held
  state for a check of another pin), a label of the wrong length or a grid of the wrong
  shape raises RecheckError naming the cause, and so does recheck() on such a copy (before
  any simulation); the committed text passes.
- StateSets: the recheck's own state sets, from the cell's logic, hold the same labels as
  the characterizer's jobs (liberty_char's clock_arc_states, sensitizing_states,
  evaluating_states, quiet_states).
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

class Fake(liberty_recheck.Rechecker):
    """A rechecker whose deck methods give made-up figures: every value figure of the
    arcs from the table (CLK->Y cell_fall at [0][0] in the slow state `slow` 23% over);
    every other run (capacitance, leakage, CLK power, checks, pulses) stops check() where
    it is judged (the first of them: the capacitance)."""

    def __init__(self, cell, lib, slow: str | None):     # no netlist, no run folder
        self.cell, self.corner, self.lib, self.slow, self.made = cell, "typ", lib, slow, []
        pct = lambda name: float(lib.attributes[name]) / 100.0
        self.ramp_factor = 1.0 / (pct("slew_upper_threshold_pct_rise") - pct("slew_lower_threshold_pct_rise"))
        y = lib.one("cell", cell.name).one("pin", cell.output)
        indices = liberty_recheck._table(liberty_recheck._timing(y, cell.clock, "rising_edge"), "cell_rise")[0]
        self._first, self._smallest = indices[0][0], indices[1][0]

    def _run(self, deck):
        raise AssertionError("a fake rechecker runs no deck")

    def _tables(self, pin: str, related: str, group: str, slew: float, load: float) -> dict[str, float]:
        holder = self.lib.one("cell", self.cell.name).one("pin", pin)
        holder = liberty_recheck._power(holder, related, None) if group == "internal_power" \
            else liberty_recheck._timing(holder, related, group)
        out = {}
        for table in holder.groups:
            indices = [liberty.numbers(table.complex[f"index_{n}"][0][0]) for n in (1, 2)]
            values = [liberty.numbers(row) for row in table.complex["values"][0]]
            out[table.kind] = values[indices[0].index(slew)][indices[1].index(load)]
        return out

    def clock_arc(self, slew, load, levels, falling=False):
        label = liberty_char.state_label(self.cell, levels, falling=falling)
        self.made.append(("clock_arc", slew, load, label))
        y, clk = self.cell.output, self.cell.clock
        out = {**self._tables(y, clk, "rising_edge", slew, load), **self._tables(y, clk, "falling_edge", slew, load),
               **self._tables(y, clk, "internal_power", slew, load)}
        if label == self.slow and (slew, load) == (self._first, self._smallest):
            out["cell_fall"] *= 1.23
        return {**out, "rise_gross": 1.0, "fall_gross": 1.0}

    def data_arc(self, pin, slew, load, clock_slew, levels):
        y = self.cell.output
        return {**self._tables(y, pin, "combinational_rise", slew, load),
                **self._tables(y, pin, "internal_power", slew, load), "rise_gross": 1.0}

    def pulse(self, pin, state, slew, load, window):
        raise _Stop

    def leakage(self, state):
        raise _Stop

    def check_passes(self, kind, pin, offset, slew_c, slew_r, load, levels):
        raise _Stop

    def pulse_passes(self, high, width, slew, load, state):
        raise _Stop


class _Stop(Exception):
    """The fake stops check() once the arcs are judged (the rest is not about states)."""


def fake_check(name: str, slow: str | None, monkeypatch) -> tuple[list, Fake]:
    """The findings over states of check() on the typ text with a Fake rechecker (to the
    first capacitance run, where the fake stops it), and the fake (its runs)."""
    cell = description(name)
    text = typ_text()
    fake = Fake(cell, liberty.parse(text), slow)
    findings = []
    original = liberty_recheck.over_states

    def keep(*args, **kwargs):
        found = original(*args, **kwargs)
        findings.extend(found)
        return found
    with monkeypatch.context() as patch:
        patch.setattr(liberty_recheck, "over_states", keep)
        with pytest.raises(_Stop):
            liberty_recheck.recheck(text, cell, "typ", Path("/nonexistent"), Path("/nonexistent"), 41, rechecker=fake)
    return findings, fake


@pytest.mark.parametrize("name", CELLS)
def test_check_simulates_the_named_and_the_extreme_states_at_the_fastest_point(name, monkeypatch):
    cell = description(name)
    sets = liberty_recheck.StateSets(cell)
    notes = liberty_recheck.read_states(typ_text(), cell, liberty.parse(typ_text()))
    findings, fake = fake_check(name, None, monkeypatch)
    assert findings and all(f.ok for f in findings), [str(f) for f in findings if not f.ok]
    at_first = {label for what, slew, load, label in fake.made if (slew, load) == (fake._first, fake._smallest)}
    y, clk = cell.output, cell.clock
    for group, table in (("rising_edge", "cell_rise"), ("falling_edge", "cell_fall"), ("internal_power", "fall_power")):
        named, smallest = liberty_recheck.named_states(notes, (y, clk, group, table), 0, 0)
        assert {named, smallest, sets.all_ones, sets.fewest_ones} <= at_first, (table, at_first)
        wheres = {f.where for f in findings if f.where.startswith(f"{clk}->{y} {table}[0][0]")}
        assert f"{clk}->{y} {table}[0][0]" in wheres
        assert {w.split()[-1] for w in wheres if " state " in w} >= {sets.all_ones, sets.fewest_ones, smallest} - {named}
    # a falling state is simulated for the fall tables only, never judged for a rise table
    assert not [f for f in findings if "rise" in f.where and liberty_char.FALLING in f.where.split()[-1]]
    # the issue's miss: a state other than the named one (every data pin at 1; the fewest
    # 1s) precharges 23% slower than the table at [0][0]: that finding alone fails
    named, _ = liberty_recheck.named_states(notes, (y, clk, "falling_edge", "cell_fall"), 0, 0)
    slow_ones = [label for label in dict.fromkeys((sets.all_ones, sets.fewest_ones)) if label != named]
    assert slow_ones or len(sets.held) == 1
    for slow in slow_ones:
        findings, _ = fake_check(name, slow, monkeypatch)
        assert [f.where for f in findings if not f.ok] == [f"{clk}->{y} cell_fall[0][0] state {slow}"], slow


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

@pytest.mark.parametrize("name", CELLS)
def test_state_sets_agree_with_the_characterizers_jobs(name):
    cell = description(name)
    sets = liberty_recheck.StateSets(cell)
    labels = lambda states, **kw: [liberty_char.state_label(cell, s, **kw) for s in states]
    assert sets.held == labels(liberty_char.evaluating_states(cell))
    assert sets.precharge == [liberty_char.state_label(cell, s, falling=f) for s, f in liberty_char.clock_arc_states(cell)]
    assert sets.quiet == labels(liberty_char.quiet_states(cell))
    for pin in cell.data_pins:
        assert sets.sensitizing[pin] == [liberty_char.state_label(cell, {**s, pin: 0}, arc_pin=pin)
                                         for s in liberty_char.sensitizing_states(cell, pin)]
    assert sets.all_ones in sets.held
    assert sets.fewest_ones == next(lab for lab in sets.held if lab.count("1") == min(h.count("1") for h in sets.held))
    for label in sets.precharge:
        levels, falling = sets.levels(label)
        assert liberty_char.state_label(cell, levels, falling=falling) == label
    for bad in ("", "2" * len(cell.data_pins), "1" * (len(cell.data_pins) + 1)):
        with pytest.raises(liberty_recheck.RecheckError, match="not a state label"):
            sets.levels(bad)
