"""The routing search UNMET.md cites (a flop's plan with Metal2 priced out, several seeds: minutes)
is kept in reports/route_<flop>.md with the sums of what it ran on (elkeep.cells.route:
the plan, the router's grid, its settings). CI recomputes the sums without routing, each
one changed alone in a copy is named alone, a missing or garbled record is an error, and
seed 1 is routed again: its line must be the record's."""
from __future__ import annotations

import re
import shlex
from pathlib import Path

import pytest

from elkeep import cells
from elkeep.cells import route
from elkeep.cells.columns import PlanError

ROOT = Path(__file__).resolve().parents[1]
RECORDS = {name: ROOT / "reports" / f"route_{name}.md" for name in cells.flops()}


def _settings(command: str) -> dict[str, str]:
    words = shlex.split(command)
    return {words[i][2:]: words[i + 1] for i in range(len(words) - 1) if words[i].startswith("--")}


def _current(name: str, command: str) -> dict[str, str]:
    flop, settings = cells.flop(name), _settings(command)
    pins = tuple(pin for pin in flop.pins if pin not in flop.supplies)
    return route.search_sums(flop.plan, int(settings["rounds"]), pins, float(settings["metal2-cost"]))


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_the_record_holds_its_sums(name):
    command, sums, _ = route.read_record(RECORDS[name])
    problems = route.sum_problems(sums, _current(name, command), command)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("key", route.SEARCH_SUMS)
def test_a_changed_sum_is_named_alone(key):
    name = sorted(RECORDS)[0]
    command, sums, _ = route.read_record(RECORDS[name])
    changed = dict(sums, **{key: "0" * 64})
    problems = route.sum_problems(changed, _current(name, command), command)
    assert len(problems) == 1 and problems[0].startswith(f"the {key} sum") and command in problems[0]


def test_a_missing_or_garbled_record_is_an_error(tmp_path):
    with pytest.raises(PlanError, match="no search record"):
        route.read_record(tmp_path / "none.md")
    text = RECORDS[sorted(RECORDS)[0]].read_text()
    for garbled in (re.sub(r"^grid sha256 .*$", "grid sha256 zz", text, flags=re.M),
                    re.sub(r"^seed \d+: .*$\n?", "", text, flags=re.M),
                    text.replace("Written by", "Made by")):
        path = tmp_path / "garbled.md"
        path.write_text(garbled)
        with pytest.raises(PlanError, match="no command, not the sums"):
            route.read_record(path)


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_seed_one_routes_as_recorded(name):
    """The fixed sample: seed 1 at the record's cost and rounds (the router's own code runs)."""
    command, _, lines = route.read_record(RECORDS[name])
    settings, flop = _settings(command), cells.flop(name)
    pins = tuple(pin for pin in flop.pins if pin not in flop.supplies)
    saved = dict(route.COST)
    route.COST[route.M2] = route.COST["via"] = float(settings["metal2-cost"])
    try:
        again = route.outcome(flop.plan, 1, int(settings["rounds"]), pins)
    finally:
        route.COST.update(saved)
    assert again == lines[0]
