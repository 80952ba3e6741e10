"""Level 1: a seeded fuzz of the PCells through the kit's DRC.

Parameter sets are drawn from a fixed seed (printed), biased so most are inside the kit's
rules: widths and lengths from below the minimum to a few um, on and off the grid, stack
counts 0 to 8 (and 2.0), P:N ratios -1 to 10, NMOS and PMOS (and 'P'). Whether a set is
legal is decided here from the kit's rule values by name (Act.a, Gat.a, grid), not by the
PCells' own checks. Every legal set must be drawn, and be DRC-clean alone (LU.a and LU.b
aside: a lone device has no tie) and in a frame with substrate and well ties (no rule
aside); every other set must be refused with a message that names one broken parameter,
the rule and both values, leave its cell empty, and reach a script. The fixed cases of
tests/cases/pcell_cases.json come first.
"""
from __future__ import annotations

import json
import math
import random
from dataclasses import dataclass, field

import klayout.db as db
import pytest

from conftest import ROOT
from elkeep import tech
from elkeep.pcells.geometry import LayoutRuleError
from elkeep.pcells.library import LIBRARY_NAME, check, place, register
from elkeep.signoff.batch import DrcItem
from elkeep.tech import um
from pcell_frame import static, with_ties

SEED = 20261217
RANDOM_SETS = 200
CASES = ROOT / "tests" / "cases" / "pcell_cases.json"
LONE_DEVICE_RULES = ("LU.a", "LU.b")      # a tie's distance: the frame's business


# --------------------------------------------------------------------- the oracle
def _rule(name: str) -> float:
    return tech.rule(name)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _on_grid(value: float) -> bool:
    return abs(value / _rule("grid") - round(value / _rule("grid"))) < 1e-6


def _dimension(name: str, value, rule_name: str) -> list[tuple[str, str]]:
    if not _is_number(value):
        return [(name, "type")]
    broken = []
    if value < _rule(rule_name) - 1e-9:
        broken.append((name, rule_name))
    if not _on_grid(value):
        broken.append((name, "grid"))
    return broken


def broken_rules(pcell: str, params: dict) -> list[tuple[str, str]]:
    """(parameter, rule) pairs a set breaks, from the kit's rule values; [] if legal.
    'type', 'choice', 'count' (at least one device) and 'ratio' (positive) are the
    non-geometric ones."""
    full = {"length": _rule("Gat.a")} | params
    broken = _dimension("length", full["length"], "Gat.a")
    if pcell == "MosStack":
        full = {"mos": "n", "count": 2, "width": 0.5} | full
        if full["mos"] not in ("n", "p"):
            broken.append(("mos", "choice"))
        count = full["count"]
        if not isinstance(count, int) or isinstance(count, bool):
            broken.append(("count", "type"))
        elif count < 1:
            broken.append(("count", "count"))
        broken += _dimension("width", full["width"], "Act.a")
    elif pcell in ("Precharge", "Keeper"):
        full = {"width": 0.5 if pcell == "Precharge" else _rule("Act.a")} | full
        broken += _dimension("width", full["width"], "Act.a")
    else:
        full = {"nmos_width": 0.3, "ratio": 4.0} | full
        nmos = _dimension("nmos_width", full["nmos_width"], "Act.a")
        broken += nmos
        ratio = full["ratio"]
        if not _is_number(ratio):
            broken.append(("ratio", "type"))
        elif ratio <= 0:
            broken.append(("ratio", "ratio"))
        elif not nmos:
            # the PMOS is nmos_width x ratio on the grid (the PCell's stated convention)
            pmos = round(full["nmos_width"] * ratio / _rule("grid")) * _rule("grid")
            if pmos < _rule("Act.a") - 1e-9:
                broken.append(("ratio", "Act.a"))
    return broken


def names_a_broken_rule(message: str, broken: list[tuple[str, str]]) -> bool:
    """The message starts with one broken parameter and its value and names the rule
    (with its value, for a kit rule)."""
    for parameter, rule_name in broken:
        if not message.startswith(f"{parameter} = "):
            continue
        if rule_name in ("Act.a", "Gat.a"):
            if f"{rule_name} = {_rule(rule_name):g} um" in message:
                return True
        elif rule_name == "grid":
            if f"{_rule('grid'):g} um grid" in message:
                return True
        elif {"type": "not a", "choice": "not one of", "count": "under 1", "ratio": "not positive"}[rule_name] in message:
            return True
    return False


# --------------------------------------------------------------------- the sets
def _grid_value(rng: random.Random, low: float, high: float) -> float:
    """A grid value in [low, high], log-uniform (most devices are small)."""
    value = math.exp(rng.uniform(math.log(low), math.log(high)))
    return round(max(low, round(value / _rule("grid")) * _rule("grid")), 6)


def _dimension_value(rng: random.Random, least: float, most: float) -> float:
    roll = rng.random()
    if roll < 0.05:                                   # under the rule, or not positive
        return round(rng.choice([least - _rule("grid"), rng.uniform(-0.2, least)]), 4)
    if roll < 0.09:                                   # legal size, off the grid
        return round(_grid_value(rng, least, most) + rng.choice([0.001, 0.002, 0.0025, 0.004]), 4)
    if roll < 0.22:
        return least
    return _grid_value(rng, least, most)


def random_set(rng: random.Random) -> tuple[str, dict]:
    pcell = rng.choices(["MosStack", "SkewedInverter", "Precharge", "Keeper"], [35, 35, 15, 15])[0]
    params: dict = {}
    if rng.random() < 0.75:
        params["length"] = _dimension_value(rng, _rule("Gat.a"), 3.0)
    if pcell == "MosStack":
        roll = rng.random()
        params["mos"] = rng.choice(["P", "N", "x", ""]) if roll < 0.04 else rng.choice(["n", "p"])
        roll = rng.random()
        params["count"] = 0 if roll < 0.04 else float(rng.randint(1, 8)) if roll < 0.07 else rng.randint(1, 8)
        params["width"] = _dimension_value(rng, _rule("Act.a"), 5.0)
    elif pcell in ("Precharge", "Keeper"):
        params["width"] = _dimension_value(rng, _rule("Act.a"), 5.0)
    else:
        params["nmos_width"] = _dimension_value(rng, _rule("Act.a"), 2.5)
        params["ratio"] = (round(rng.uniform(-1.0, 0.0), 2) if rng.random() < 0.05
                           else round(math.exp(rng.uniform(math.log(0.3), math.log(10.0))), 2))
    return pcell, params


@dataclass
class Case:
    pcell: str
    params: dict
    broken: list[tuple[str, str]]
    fixed: dict | None = None                 # the entry of pcell_cases.json
    message: str | None = None                # the refusal
    crash: str | None = None
    frames: dict[str, db.DBox] = field(default_factory=dict)    # 'alone' / 'framed' -> um
    markers: dict[str, list[str]] = field(default_factory=dict)

    @property
    def label(self) -> str:
        return f"{self.pcell}({', '.join(f'{k}={v!r}' for k, v in self.params.items())})"


def all_cases() -> list[Case]:
    fixed = json.loads(CASES.read_text())["cases"]
    rng = random.Random(SEED)
    cases = [Case(entry["pcell"], entry["params"], broken_rules(entry["pcell"], entry["params"]), entry)
             for entry in fixed]
    for _ in range(RANDOM_SETS):
        pcell, params = random_set(rng)
        cases.append(Case(pcell, params, broken_rules(pcell, params)))
    return cases


# --------------------------------------------------------------------- drawing and DRC
def _refuse_or_place(case: Case, layout: db.Layout) -> db.Cell | None:
    try:
        check(case.pcell, **case.params)
    except LayoutRuleError as error:
        case.message = str(error)
        return None
    except Exception as error:          # noqa: BLE001 (a crash is what the fuzz counts)
        case.crash = f"{type(error).__name__}: {error}"
        return None
    try:
        return place(layout, case.pcell, **case.params)
    except Exception as error:          # noqa: BLE001
        case.crash = f"{type(error).__name__}: {error}"
        return None


def _case_layout(case: Case, kind: str) -> db.Layout:
    """A drawn case alone, or in its tied frame, as the top cell `fuzz` (flattened)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("fuzz")
    device = place(layout, case.pcell, **case.params)
    if kind == "framed":
        with_ties(top, device, 0, 0)
    else:
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    case.frames[kind] = top.dbbox()
    return static(top)


KINDS = ("alone", "framed")
_cases: list[Case] = []


def fuzz_cases() -> list[Case]:
    """Every case refused or drawn, once per session."""
    if not _cases:
        register()
        scratch = db.Layout()
        cases = all_cases()
        for case in cases:
            _refuse_or_place(case, scratch)
        _cases.extend(cases)
    return _cases


def signoff_items() -> tuple[list[DrcItem], list]:
    """This module's layouts for the stage's DRC run: each drawn case alone (LU.a and LU.b
    not its business) and in its tied frame, and the fuzz gate's two sentinels."""
    items = []
    for number, case in enumerate(fuzz_cases()):
        if case.message is None and case.crash is None:
            items += [DrcItem(f"fuzz{number}_{kind}", _case_layout(case, kind), "fuzz",
                              LONE_DEVICE_RULES if kind == "alone" else ()) for kind in KINDS]
    items += [DrcItem(f"sentinel_{name}", layout, "fuzz", LONE_DEVICE_RULES) for name, layout in sentinels().items()]
    return items, []


def charge(cases: list[Case], result) -> list[Case]:
    """Each drawn case's markers from the stage's DRC run, by kind."""
    for number, case in enumerate(cases):
        if case.frames:
            for kind in KINDS:
                verdict = result[f"fuzz{number}_{kind}"]
                if verdict.count:
                    case.markers[kind] = [f"{rule} at {where}" for rule, where in verdict.markers]
    return cases


@pytest.fixture(scope="module")
def fuzz(stage_signoff) -> list[Case]:
    return charge(fuzz_cases(), stage_signoff.drc)


def test_fuzz_tally(fuzz, capsys):
    legal = [case for case in fuzz if not case.broken]
    refused = [case for case in fuzz if case.message is not None]
    drawn = [case for case in fuzz if case.frames]
    with capsys.disabled():
        print(f"\nPCell fuzz: seed {SEED}, {len(fuzz)} sets ({len(fuzz) - RANDOM_SETS} fixed), "
              f"{len(legal)} legal by the kit's rules, {len(drawn)} drawn, {len(refused)} refused")
    assert len(fuzz) - len(json.loads(CASES.read_text())["cases"]) >= 200
    assert len(legal) > len(fuzz) / 2, "the sets are biased toward legal ones"
    assert any(case.broken for case in fuzz if case.fixed is None), "the random sets include illegal ones"


def test_no_crash(fuzz):
    crashes = [f"{case.label}: {case.crash}" for case in fuzz if case.crash]
    assert not crashes, "\n".join(crashes)


def test_no_legal_set_refused(fuzz):
    refused = [f"{case.label}: {case.message}" for case in fuzz if not case.broken and case.message]
    assert not refused, "\n".join(refused)


def test_every_illegal_set_refused_naming_parameter_and_rule(fuzz):
    wrong = []
    for case in fuzz:
        if not case.broken:
            continue
        if case.message is None:
            wrong.append(f"{case.label}: drawn, but breaks {case.broken}")
        elif not names_a_broken_rule(case.message, case.broken):
            wrong.append(f"{case.label}: '{case.message}' names none of {case.broken}")
    assert not wrong, "\n".join(wrong)


def test_no_silent_bad_layout(fuzz):
    bad = [f"{case.label}: {kind}: {markers[:4]}" for case in fuzz for kind, markers in case.markers.items()]
    assert not bad, f"{len(bad)} drawn set(s) not DRC-clean:\n" + "\n".join(bad)


def test_fixed_cases_verdicts(fuzz):
    """Each fixed case drawn or refused as tests/cases/pcell_cases.json says."""
    for case in fuzz:
        if case.fixed is None:
            continue
        if "refused" in case.fixed:
            assert (case.fixed["refused"], case.fixed["rule"]) in case.broken, case.label
            assert case.message and case.message.startswith(f"{case.fixed['refused']} = "), case.label
        else:
            assert not case.broken and case.frames, f"{case.label}: {case.message or case.crash}"


def test_refused_pcell_draws_nothing_and_reaches_a_script(fuzz):
    """layout.create_cell leaves a refused PCell empty (KLayout keeps the error to itself);
    place() raises it."""
    register()
    layout = db.Layout()
    for case in [case for case in fuzz if case.message][:40]:
        cell = layout.create_cell(case.pcell, LIBRARY_NAME, {**case.params})
        # (KLayout marks the cell with the error on its own error layer, not a drawn one)
        drawn = {layout.get_info(index).to_s(): cell.shapes(index).size() for index in layout.layer_indexes()
                 if cell.shapes(index).size()}
        assert not drawn, f"{case.label} drew {drawn}"
        with pytest.raises(LayoutRuleError):
            place(layout, case.pcell, **case.params)


def sentinels() -> dict[str, db.Layout]:
    """An NMOS stack alone (no tie: LU.a and LU.b are not its business) with a Metal1 bar
    beside its drain column: one grid step under M1.b ('narrow') and at M1.b ('exact')."""
    register()
    found = {}
    metal_spec = tech.LAYERS["Metal1"]
    for name, space in (("narrow", tech.rule_dbu("M1.b") - tech.rule_dbu("grid")), ("exact", tech.rule_dbu("M1.b"))):
        layout = db.Layout()
        layout.dbu = tech.DBU
        top = layout.create_cell("fuzz")
        device = place(layout, "MosStack", mos="n", count=2, width=0.5)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        metal = layout.layer(*metal_spec)
        drain = max(db.Region(device.begin_shapes_rec(metal)).each(), key=lambda p: p.bbox().right).bbox()
        top.shapes(metal).insert(db.Box(drain.right + space, drain.bottom, drain.right + space + um(0.2),
                                        drain.bottom + um(1.0)))
        found[name] = static(top)
    return found


def test_fuzz_drc_pins_a_violation_on_its_device(stage_signoff):
    """The fuzz's own gate: a Metal1 bar one grid step under M1.b from a device's drain
    column is caught and charged to that device alone; the same bar at M1.b passes; and
    every drawn case alone, no tie within LU.a or LU.b of it, has those markers charged
    to it (set aside as not its business): no neighbour's tie reaches across the gap."""
    narrow, exact = stage_signoff.drc["sentinel_narrow"], stage_signoff.drc["sentinel_exact"]
    assert set(narrow.violations) == {"M1.b"}, narrow.summary()
    assert not exact.violations, exact.summary()
    untied = [f"fuzz{number}_alone" for number, case in enumerate(fuzz_cases()) if case.frames
              and not set(stage_signoff.drc[f"fuzz{number}_alone"].ignored) & set(LONE_DEVICE_RULES)]
    assert not untied, f"no LU.a or LU.b marker on a lone device: {untied}"
