"""The cells stage's sign-off batches (elkeep.signoff.batch, conftest.stage_signoff): one
run of the kit's DRC and one of its LVS hold every layout the stage checks, and each item
keeps its own verdict.

- The batches hold every check the stage's tests made before they were batched, one run
  per check (tests/cases/unbatched_signoff_checks.json, written from the tests at commit
  60c9c7c), and exactly the items the tests ask for now (the same enumeration, live).
- In each run the damaged items fail and only they: every clean neighbour passes.
- An item missing from a batch, a marker that lies in no item's place, a report entry
  with no place, markers charged and set aside that do not add up to the report's, a
  circuit pair missing from the cross-reference, and a cross-reference line the reader
  cannot parse each leave that item (or the batch) without a verdict; an entry placed at
  one item's centre fails that item alone.
"""
from __future__ import annotations

import json
import re
from dataclasses import replace

import klayout.db as db
import pytest

from conftest import BUILD, CELLS, ROOT, SIGNOFF_MODULES
from elkeep import tech
from elkeep.signoff import batch, lvs
import damage

UNBATCHED = ROOT / "tests" / "cases" / "unbatched_signoff_checks.json"
HEADER = "#%lvsdb-klayout\n"          # the first line of a KLayout LVS database


def test_the_stage_batches_ran(stage_signoff):
    """Both runs gave a verdict for every item (the fixture's seconds count here)."""
    assert stage_signoff.drc.items and stage_signoff.lvs.items
    assert set(stage_signoff.drc.items) == {item.name for item in stage_signoff.drc_items}
    assert set(stage_signoff.lvs.items) == {item.name for item in stage_signoff.lvs_items}
    no_verdict = [f"{name}: {result.error}" for name, result in stage_signoff.lvs.items.items() if result.error]
    assert not no_verdict, "\n".join(no_verdict)
    print(f"\nsign-off batches: {len(stage_signoff.drc.items)} DRC items in {stage_signoff.drc.seconds:.0f} s, "
          f"{len(stage_signoff.lvs.items)} LVS items in {stage_signoff.lvs.seconds:.0f} s")


def expected_items() -> tuple[set[str], set[str]]:
    """The DRC and LVS items the stage's tests ask for, enumerated here from the cells, the
    damages and the fuzz sets (not from the modules' signoff_items)."""
    from test_11_pcell_fuzz import fuzz_cases
    from test_21_lvs import LVS_DAMAGES, schematic_changes
    from test_22_sizing_fuzz import sizings_drawn
    from test_10_pcells import LABELLED
    drc = {f"cell_{c}" for c in CELLS} | {f"damage_spacing_{c}" for c in CELLS}
    drc |= {"abutment", "precharge_limit", "pcells", "sentinel_narrow", "sentinel_exact"}
    drc |= {f"fuzz{n}_{kind}" for n, case in enumerate(fuzz_cases()) if case.frames for kind in ("alone", "framed")}
    sized = {f"sizing_{s.cell}_{s.label}" for s in sizings_drawn()[0] if s.error is None}
    drc |= sized
    lvs_ = {f"exact_{c}" for c in CELLS} | {f"pin_names_{c}" for c in CELLS}
    lvs_ |= {f"damage_{kind}_{c}" for c in CELLS for kind in LVS_DAMAGES if kind in damage.applicable(c)}
    lvs_ |= {f"schematic_{case}_{c}" for c in CELLS for case in schematic_changes(c)}
    lvs_ |= {f"device_{name}_{n}{case}" for n, (name, _, _) in enumerate(LABELLED) for case in ("", "_swapped")}
    from test_24_flop_signoff import FLOPS, LVS_DAMAGES as FLOP_LVS_DAMAGES, schematic_changes as flop_changes
    drc |= {f"flop_{f}" for f in FLOPS} | {f"flop_damage_spacing_{f}" for f in FLOPS} | ({"flop_abutment"} if FLOPS else set())
    lvs_ |= {f"flop_exact_{f}" for f in FLOPS}
    lvs_ |= {f"flop_damage_{kind}_{f}" for f in FLOPS for kind in FLOP_LVS_DAMAGES}
    lvs_ |= {f"flop_schematic_{case}_{f}" for f in FLOPS for case in flop_changes(f)}
    return drc, lvs_ | sized


def test_the_batches_hold_every_check_made_before_and_no_other(stage_signoff):
    """Every check the unbatched tests ran (the committed list) is an item of its batch, and
    the batches hold exactly the items the tests ask for. One item removed from a batch's
    list fails, with its name."""
    before = json.loads(UNBATCHED.read_text())
    drc, lvs_ = expected_items()
    have = {"drc": set(stage_signoff.drc.items), "lvs": set(stage_signoff.lvs.items)}
    for kind, expected in (("drc", drc), ("lvs", lvs_)):
        missing = sorted(set(before[kind]) - have[kind])
        assert not missing, f"{kind}: checks the unbatched tests ran are not in the batch: {missing}"
        assert have[kind] == expected, (sorted(expected - have[kind]), sorted(have[kind] - expected))
    # the comparison on a batch list with one item removed
    first = sorted(before["drc"])[0]
    assert sorted(set(before["drc"]) - (have["drc"] - {first})) == [first]


def test_each_module_gives_its_items(stage_signoff):
    """The batch is built from every sign-off module of the stage, each giving items."""
    assert tuple(stage_signoff.modules) == SIGNOFF_MODULES
    assert all(drc or lvs_ for drc, lvs_ in stage_signoff.modules.values()), stage_signoff.modules


def _failing_by_design(names) -> set[str]:
    return {name for name in names if name.startswith(("damage_", "pin_names_", "schematic_", "sentinel_narrow",
                                                        "flop_damage_", "flop_schematic_"))
            or re.match(r"device_\w+_swapped$", name)}


def test_in_each_run_the_damaged_items_fail_and_only_they(stage_signoff):
    """DRC: the spacing damages and the fuzz's narrow sentinel have violations, every other
    item none (the fuzz's lone devices' LU markers aside, as they are not theirs). LVS: every
    damaged layout and netlist mismatches, every other pair matches."""
    dirty = {name for name, result in stage_signoff.drc.items.items() if result.count}
    assert dirty == _failing_by_design(stage_signoff.drc.items), sorted(dirty ^ _failing_by_design(stage_signoff.drc.items))
    mismatched = {name for name, result in stage_signoff.lvs.items.items() if not result.match}
    expected = _failing_by_design(stage_signoff.lvs.items)
    assert mismatched == expected, sorted(mismatched ^ expected)


def test_an_item_missing_from_a_batch_has_no_verdict(stage_signoff):
    for run in (stage_signoff.drc, stage_signoff.lvs):
        with pytest.raises(batch.BatchNoVerdict, match="not_an_item is not in the"):
            run["not_an_item"]


def test_a_marker_in_no_item_or_two_leaves_the_batch_without_a_verdict():
    """charge(): markers inside an item's grown extent go to it, up to its edge; one a
    database unit beyond, beyond every extent, or on two items' grown extents, is no
    verdict."""
    extents = {"a": db.DBox(0, 0, 10, 10), "b": db.DBox(50, 0, 60, 10)}
    owned = batch.charge([("M1.b", db.DBox(1, 1, 2, 2)), ("M1.a", db.DBox(59, 9, 69, 11))], extents, 10.0)
    assert {name: [rule for rule, _ in found] for name, found in owned.items()} == {"a": ["M1.b"], "b": ["M1.a"]}
    for where, holders in ((db.DBox(200, 200, 201, 201), "0 items"), (db.DBox(15, 1, 45, 2), "0 items"),
                           (db.DBox(29, 1, 31, 2), "0 items")):
        with pytest.raises(batch.BatchNoVerdict, match=holders):
            batch.charge([("M1.b", where)], extents, 10.0)
    with pytest.raises(batch.BatchNoVerdict, match="2 items"):
        batch.charge([("M1.b", db.DBox(30, 1, 30, 2))], extents, 20.0)
    # at the grown extent's edge the marker is the item's; one database unit past, no item's
    step = tech.DBU
    assert batch.charge([("M1.b", db.DBox(19, 1, 20, 2))], extents, 10.0)["a"]
    with pytest.raises(batch.BatchNoVerdict, match="0 items"):
        batch.charge([("M1.b", db.DBox(19, 1, 20 + step, 2))], extents, 10.0)


def _drc_copy(stage_signoff, values, where: str):
    """The stage's DRC run read again from a copy whose report has one more M1.a entry in
    the batch's top cell holding `values` (None: the report as it is): (the run's result,
    each item's verdict)."""
    from elkeep.signoff import drc
    folder = BUILD / "tests" / "test_29_signoff_batch" / where
    _, output = damage.lyrdb_copy(stage_signoff.drc.run_dir / "run", folder, batch.TOP_DRC, "M1.a", values)
    result = drc.read_run(stage_signoff.drc.run_dir / f"{batch.TOP_DRC}.gds", batch.TOP_DRC, folder, 1, output)
    return result, batch.read_drc_batch(stage_signoff.drc_items, stage_signoff.drc_boxes, result)


def _drc_verdicts(items) -> dict:
    return {name: (verdict.violations, verdict.ignored) for name, verdict in items.items()}


def test_a_report_entry_with_a_place_fails_its_item_alone_and_one_without_is_no_verdict(stage_signoff):
    """A copy of the stage's DRC report read again: as it is, every item keeps its
    verdict. With one more M1.a entry, a text at the centre of the first cell's item,
    that item fails with that one violation and every other item keeps its verdict. The
    same entry holding a string, a number or no value has no place: no verdict, naming
    the entry."""
    from elkeep.signoff import drc
    before = _drc_verdicts(stage_signoff.drc.items)
    _, as_run = _drc_copy(stage_signoff, None, "drc_as_run")
    assert _drc_verdicts(as_run) == before
    name = f"cell_{CELLS[0]}"
    assert stage_signoff.drc[name].count == 0
    centre = stage_signoff.drc_boxes[name].center()
    _, planted = _drc_copy(stage_signoff, [db.DText("planted", db.DTrans(centre - db.DPoint()))], "drc_text")
    assert planted[name].violations == {"M1.a": 1}, planted[name].summary()
    assert {n: v for n, v in _drc_verdicts(planted).items() if n != name} == \
        {n: v for n, v in before.items() if n != name}
    for case, values in (("string", ["planted"]), ("number", [1.0]), ("none", [])):
        with pytest.raises(drc.DrcNoVerdict, match=f"a M1.a entry in cell {batch.TOP_DRC} of the report has no place"):
            _drc_copy(stage_signoff, values, f"drc_{case}")


def test_markers_charged_and_set_aside_add_up_to_the_report_or_no_verdict(stage_signoff):
    """read_drc_batch on the stage's DRC result with one marker left out (a charged one,
    then one set aside as not its item's business), one marker twice, or one placement
    more than the markers: no verdict. As read, the charged and the set-aside markers add up (the run has both)."""
    result, _ = _drc_copy(stage_signoff, None, "drc_counted")
    verdicts = batch.read_drc_batch(stage_signoff.drc_items, stage_signoff.drc_boxes, result)
    assert any(v.count for v in verdicts.values()) and any(v.ignored for v in verdicts.values())
    ignore = {rule for item in stage_signoff.drc_items for rule in item.ignore}
    charged = next(i for i, (rule, _) in enumerate(result.markers) if rule not in ignore)
    aside = next(i for i, (rule, _) in enumerate(result.markers) if rule in ignore)
    changed = {"a charged marker left out": replace(result, markers=result.markers[:charged] + result.markers[charged + 1:]),
               "a set-aside marker left out": replace(result, markers=result.markers[:aside] + result.markers[aside + 1:]),
               "a marker twice": replace(result, markers=result.markers + result.markers[charged:charged + 1]),
               "one placement more": replace(result, placed=result.placed + 1)}
    for case, doctored in changed.items():
        with pytest.raises(batch.BatchNoVerdict, match="charged to items or set aside"):
            batch.read_drc_batch(stage_signoff.drc_items, stage_signoff.drc_boxes, doctored)
            print(f"{case}: read as a verdict")


def test_the_gap_is_past_the_farthest_rule():
    """Twice LU.a and LU.b (a tie's greatest distance) apart: a tie of one item never
    reaches another (the fuzz gate test checks every lone device keeps its LU markers)."""
    assert batch.gap_um() == 2 * max(tech.rule("LU.a"), tech.rule("LU.b"))


def _doctored(stage_signoff, change, where: str):
    """The LVS batch's run folder copied and its .lvsdb changed by `change(text)`."""
    folder = BUILD / "tests" / "test_29_signoff_batch" / where
    log, lvsdb, output = damage.lvsdb_copy(stage_signoff.lvs.run_dir / "run", folder, batch.TOP_LVS, change)
    return batch.read_lvs_batch(stage_signoff.lvs_items, folder, log, lvsdb, 0, output)


def test_a_circuit_pair_missing_from_the_cross_reference_is_that_items_no_verdict(stage_signoff):
    """The first cell's exact item renamed in the .lvsdb: that item has no verdict, every
    other item keeps the verdict of the run as it is."""
    name = f"exact_{CELLS[0]}"
    verdicts = _doctored(stage_signoff, lambda text: re.sub(rf"\b{name}\b", "renamed_item", text, flags=re.I),
                         "renamed")
    assert verdicts[name].error and "has no circuit" in verdicts[name].error
    assert not verdicts[name].match
    for other, result in verdicts.items():
        if other != name:
            assert result.match == stage_signoff.lvs[other].match, other
    as_run = _doctored(stage_signoff, lambda text: text, "as_run")
    assert {n: r.match for n, r in as_run.items()} == {n: r.match for n, r in stage_signoff.lvs.items.items()}


def test_an_unparsed_or_missing_run_output_is_no_verdict(stage_signoff, tmp_path):
    """The .lvsdb cut in half, or junk: the batch has no verdict; a circuit pair line of the
    cross-reference the reader cannot parse is no verdict either (and one it can gives
    each pair its own comparer messages)."""
    for case, change, cause in (("halved", lambda text: text[:len(text) // 2], "cannot read"),
                                ("junk", lambda text: "not an lvsdb\n", "holds no cross-reference")):
        with pytest.raises(batch.BatchNoVerdict, match=cause):
            _doctored(stage_signoff, change, case)
    lvsdb = tmp_path / "x.lvsdb"
    pair = " X(a A 1\n  L(\n   M(E B('first'))\n  )\n )\n"
    lvsdb.write_text(f"{HEADER}Z(\n L(\n  M(E B('whole run'))\n )\n" + pair + " X(b B X\n  L(\n   M(E B('second'))\n  )\n )\n)\n")
    assert lvs.comparer_errors_by_circuit(lvsdb) == {"": ["whole run"], "A": ["first"], "B": ["second"]}
    lvsdb.write_text(f"{HEADER}Z(\n" + pair.replace("X(a A 1", "X(a") + ")\n")
    with pytest.raises(lvs.NoVerdict, match="does not parse"):
        lvs.comparer_errors_by_circuit(lvsdb)



def test_a_comparer_log_the_reader_cannot_read_is_no_verdict(tmp_path):
    """Each of: no header, no cross-reference section, two, a section cut short, an
    element of another kind in it, an entry of no known severity or without its text, a
    comment inside: no verdict naming the cause. The messages keep their text: a newline,
    a quote, a backslash, a tab, a byte in octal (UTF-8) as KLayout writes them."""
    lvsdb = tmp_path / "x.lvsdb"
    entry = " X(a A 0\n  L(\n   M(E B('m'))\n  )\n )\n"
    cases = {
        "no header": ("Z(\n" + entry + ")\n", "not a KLayout LVS database"),
        "no section": (HEADER + "J(\n)\n", "0 cross-reference sections"),
        "two sections": (HEADER + "Z(\n)\nxref(\n)\n", "2 cross-reference sections"),
        "cut short": (HEADER + "Z(\n" + entry[:-6], "does not parse"),
        "another element": (HEADER + "Z(\n Q(a)\n)\n", "not a log or a circuit pair"),
        "another severity": (HEADER + "Z(\n" + entry.replace("M(E", "M(F") + ")\n", "log entry"),
        "no text": (HEADER + "Z(\n" + entry.replace(" B('m')", "") + ")\n", "log entry"),
        "a comment": (HEADER + "Z(\n # a note\n" + entry + ")\n", "not a log or a circuit pair"),
    }
    for case, (text, cause) in cases.items():
        lvsdb.write_text(text)
        with pytest.raises(lvs.NoVerdict, match=cause):
            lvs.comparer_errors_by_circuit(lvsdb)
        with pytest.raises(lvs.NoVerdict, match=cause):
            lvs.comparer_errors(lvsdb)
    lvsdb.write_text(HEADER + "Z(\n" + entry.replace("'m'", r"'a\nb \'q\' c\\d\te \303\251'") + ")\n")
    assert lvs.comparer_errors_by_circuit(lvsdb) == {"": [], "A": ["a\nb 'q' c\\d\te \u00e9"]}


def test_the_long_form_of_the_cross_reference_reads_as_the_short(stage_signoff):
    """The stage's LVS run with its .lvsdb written again in KLayout's long form
    (`write(path, False)`, which KLayout reads without complaint): every item keeps its
    verdict and its problems, the comparer's messages among them (the failing items carry
    some, a message's newline kept). The same file with its cross-reference's logs in no
    form the reader knows is no verdict."""
    import klayout.db as kdb
    _, lvsdb = lvs.kit_outputs(stage_signoff.lvs.run_dir / "run" / f"{batch.TOP_LVS}.gds",
                               stage_signoff.lvs.run_dir / "run")
    source = BUILD / "tests" / "test_29_signoff_batch" / "long.lvsdb"
    lvs_db = kdb.LayoutVsSchematic()
    lvs_db.read(str(lvsdb))
    lvs_db.write(str(source), False)
    long_form = source.read_text()
    assert long_form.split("\n")[0] == HEADER.strip() and "\nxref(\n" in long_form and "\nZ(\n" not in long_form
    verdicts = _doctored(stage_signoff, lambda text: long_form, "long_form")
    assert {n: (r.error, r.problems) for n, r in verdicts.items()} == \
        {n: (r.error, r.problems) for n, r in stage_signoff.lvs.items.items()}
    messages = [p for r in verdicts.values() for p in r.problems if p.startswith("comparer: ")]
    assert any("\n" in message for message in messages), messages[:3]
    with pytest.raises(batch.BatchNoVerdict, match="a log entry of the cross-reference"):
        _doctored(stage_signoff, lambda text: long_form.replace("entry(error description(", "entry(error text("),
                  "long_form_unknown")


def test_an_item_that_cannot_join_names_its_cause():
    """An item with no such cell, an empty cell, a netlist without its .SUBCKT or with a
    second one, two items of one name, a name the decks cannot carry: refused by name."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("c")
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    empty = db.Layout()
    empty.dbu = tech.DBU
    empty.create_cell("c")
    cases = [([batch.DrcItem("x", layout, "nothere")], "has no cell nothere"),
             ([batch.DrcItem("x", empty, "c")], "is empty"),
             ([batch.DrcItem("x", layout, "c"), batch.DrcItem("x", layout, "c")], "a second item"),
             ([batch.DrcItem("1x", layout, "c")], "starts with a letter")]
    for items, cause in cases:
        with pytest.raises(batch.BatchError, match=cause):
            batch._layout(items, batch.TOP_DRC)
    for netlist, cause in ((".SUBCKT other A\n.ENDS\n", "not one .SUBCKT c"),
                           (".SUBCKT c A\n.ENDS\n.SUBCKT d B\n.ENDS\n", "holds 2 .SUBCKT")):
        with pytest.raises(batch.BatchError, match=cause):
            batch._subckt(netlist, "c", "x")
    text, ports = batch._subckt(".SUBCKT c A B\nM1 A B A A sg13_lv_nmos\n.ENDS c\n", "c", "x")
    assert text.startswith(".SUBCKT x A B\n") and text.rstrip().endswith(".ENDS x") and ports == ["A", "B"]
