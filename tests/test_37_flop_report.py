"""reports/<flop>.md for every flop (`make reports`, compare flop-report): drawn again here
from the generator, with the kit's LVS run again on it, the report comes out byte for
byte as committed (its commit line read from the file); every figure recomputed here by
other code (the committed LEF's SIZE, KLayout's netlist reader on the CDLs, the GDS's
Metal2 and Via1, the description's limits) equals the report's; each table entry changed
in a copy is caught, that entry alone. The two transistor counts disagreeing (a gate's
poly removed from a copy of the GDS) is an error; the area verdicts one grid step past
and at each limit, each limit alone; inputs missing or garbled are errors naming them."""
from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.characterization import compare
from elkeep.views import lef

ROOT = Path(__file__).resolve().parents[1]
FLOPS = list(cells.flops())
COMMIT = re.compile(r"at commit ([0-9a-f]{7,40})\. ")


def _report(name: str) -> Path:
    return ROOT / "reports" / f"{name}.md"


def committed(name: str) -> str:
    path = _report(name)
    assert path.is_file(), f"no {path}: run `make reports`"
    return path.read_text()


@pytest.fixture(scope="module")
def figures():
    """figures(name) -> (compare.FlopFigures, GDS) of a flop drawn now, its LVS run now."""
    made: dict[str, tuple[compare.FlopFigures, Path]] = {}

    def get(name: str) -> tuple[compare.FlopFigures, Path]:
        if name not in made:
            folder = ROOT / "build" / "tests" / "test_37_flop_report" / name
            gds = cells.build_gds(name, folder / "gds")
            made[name] = (compare.flop_figures(cells.flop(name), gds, folder / "lvs"), gds)
        return made[name]
    return get


@pytest.mark.parametrize("name", FLOPS)
def test_committed_report_regenerates(name: str, figures) -> None:
    text = committed(name)
    commit = COMMIT.search(text)
    assert commit, "the report names no commit (`at commit <hash>. `): run `make reports` on a clean checkout"
    regenerated = compare.flop_report_text(figures(name)[0], commit.group(1))
    assert compare.regeneration_problems(text, regenerated, tolerance=0) == []
    assert regenerated == text, "reports/ is stale: run `make reports`"


@pytest.mark.parametrize("name", FLOPS)
def test_report_names_its_command_and_a_commit(name: str) -> None:
    text = committed(name)
    assert f"`{compare.FLOP_REPORT_COMMAND.format(name=name)}`" in text
    assert "`make reports`" in text
    commit = COMMIT.search(text).group(1)
    proc = subprocess.run(["git", "-C", str(ROOT), "cat-file", "-e", f"{commit}^{{commit}}"],
                          capture_output=True, text=True)
    assert proc.returncode == 0, f"commit {commit} of the report is not in this checkout: {proc.stderr}"


def netlist_devices(path: Path, cell: str) -> int:
    """MOS devices of a .SUBCKT, by KLayout's SPICE reader (not compare's CDL count)."""
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell.upper()) or netlist.circuit_by_name(cell)
    assert circuit is not None, f"no {cell} in {path}"
    return sum(1 for _ in circuit.each_device())


@pytest.mark.parametrize("name", FLOPS)
def test_figures_recomputed_here(name: str, figures) -> None:
    """Each figure of the report from other sources than compare's: our area and sites from
    the committed LEF's SIZE, the kit's from the kit LEF's; transistors by KLayout's SPICE
    reader on the hand schematic and the kit CDL, and those of the layout netlist the LVS
    wrote; Metal2 and Via1 counted on the GDS drawn now and the kit GDS; the limits from
    the description and the kit LEF."""
    flop = cells.flop(name)
    fig, gds = figures(name)
    table = compare.report_figures(committed(name))

    def entry(row: str, column: str):
        return table[("figure", row, column)]
    ours = lef.read_lef_macros((ROOT / "lef" / "elkeep.lef").read_text())[name]
    kit = lef.read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text())
    sizes = {name: ours.size, **{k.cell: kit[k.cell].size for k in flop.kit_flops}}
    kit_layout = db.Layout()
    kit_layout.read(str(tech.kit_path(tech.KIT_GDS)))
    layout = db.Layout()
    layout.read(str(gds))
    for label, (width, height) in sizes.items():
        assert entry("area (um2)", label) == float(f"{width * height:.2f}"), label
        assert entry(compare.SITES_ROW, label) == round(width / tech.SITE_WIDTH), label
        source = (flop.schematic, name) if label == name else (tech.kit_path(tech.KIT_CDL), label)
        assert entry("transistors (ours: hand schematic; kit: CDL)", label) == netlist_devices(*source), label
        where = layout.cell(name) if label == name else kit_layout.cell(label)
        chip = layout if label == name else kit_layout
        metal2 = db.Region(where.begin_shapes_rec(chip.layer(*tech.LAYERS["Metal2"]))).merged()
        via1 = db.Region(where.begin_shapes_rec(chip.layer(*tech.LAYERS["Via1"]))).merged()
        assert entry("Metal2 shapes in the cell", label) == metal2.count(), label
        assert entry("Metal2 area in the cell (um2)", label) == pytest.approx(metal2.area() * tech.DBU ** 2, abs=1e-9)
        assert entry("Via1 cuts in the cell", label) == via1.count(), label
    lvs = db.LayoutVsSchematic()
    lvs.read(str(Path(gds).parents[1] / "lvs" / f"{name}.lvsdb"))
    extracted = sum(1 for _ in lvs.netlist().circuit_by_name(name).each_device())
    assert entry("transistors the kit's LVS extracts from the GDS", name) == extracted
    assert extracted == netlist_devices(flop.schematic, name)
    assert entry("the kit's LVS of the GDS against the hand schematic", name) == "MATCH"
    width, height = sizes[name]
    first = flop.kit_flops[0].cell
    limits = {"at most (the description's max_area)": flop.max_area,
              f"aim: {flop.area_aim_ratio:g} x {first}": flop.area_aim_ratio * sizes[first][0] * sizes[first][1]}
    for label, limit in limits.items():
        assert table[("area target", label, "limit (um2)")] == float(f"{limit:.2f}")
        assert table[("area target", label, f"{name} (um2)")] == float(f"{width * height:.2f}")
        verdict = compare.MET if width * height <= limit else compare.MISSED
        assert table[("area target", label, "verdict")] == verdict, label


def _changed(word: str) -> str:
    """A table entry one least step off: a number's last printed digit up by one (9 carried),
    a word replaced by its opposite."""
    words = {compare.MET: compare.MISSED, compare.MISSED: compare.MET, "MATCH": "MISMATCH"}
    if word in words:
        return words[word]
    decimals = len(word.partition(".")[2])
    return f"{float(word) + 10 ** -decimals:.{decimals}f}"


@pytest.mark.parametrize("name", FLOPS)
def test_a_changed_entry_is_caught_alone(name: str) -> None:
    """Every table entry of the report, changed by one least step in a copy: exactly that
    entry differs from the committed report; the copy unchanged differs in nothing."""
    text = committed(name)
    assert compare.regeneration_problems(text, text, tolerance=0) == []
    changed = 0
    for line in text.splitlines():
        if not line.startswith("| ") or set(line) <= set("|-"):
            continue
        cells_ = line.strip("|").split("|")
        for index in range(1, len(cells_)):
            word = cells_[index].strip()
            if word == compare.MISSING or not re.fullmatch(r"-?\d+(\.\d+)?|met|MISSED|MATCH", word):
                continue
            damaged = cells_[:index] + [f" {_changed(word)} "] + cells_[index + 1:]
            copy = text.replace(line + "\n", "|" + "|".join(damaged) + "|\n", 1)
            problems = compare.regeneration_problems(copy, text, tolerance=0)
            assert len(problems) == 1 and cells_[0].strip() in problems[0], (line, word, problems)
            changed += 1
    assert changed >= 20, changed


def _synthetic(area: float) -> compare.FlopFigures:
    """Made-up figures of the first flop with our area set: kit flops of 52.6176 and
    48.9888 um2, 32 transistors each side."""
    flop = cells.flop(FLOPS[0])
    kits = tuple(compare.FlopSubject(k.cell, size, 0, 32, 0, 0, 0)
                 for k, size in zip(flop.kit_flops, (52.6176, 48.9888)))
    ours = compare.FlopSubject(flop.name, area, 0, 32, 0, 0, 0)
    return compare.FlopFigures(flop, ours, kits, 32, "MATCH", flop.area_aim_ratio * kits[0].area)


def test_area_verdicts_at_and_just_past_each_limit() -> None:
    """At a limit: met; one grid step of width (5 nm x the cell height) past it: missed;
    between the aim and max_area only the aim is missed, past max_area both."""
    flop = cells.flop(FLOPS[0])
    step = tech.rule("grid") * tech.CELL_HEIGHT
    aim = flop.area_aim_ratio * 52.6176
    for area, verdicts in ((aim, (True, True)), (aim + step, (True, False)),
                           (flop.max_area, (True, False)), (flop.max_area + step, (False, False))):
        entries = _synthetic(area).area_entries()
        assert [entry.met for entry in entries] == list(verdicts), area
        text = compare.flop_report_text(_synthetic(area), "0000000")
        found = compare.report_figures(text)
        assert [found[("area target", entry.figure, "verdict")] for entry in entries] == \
            [compare.MET if met else compare.MISSED for met in verdicts]


def test_cdl_transistors_counts_and_refuses() -> None:
    cdl = (".SUBCKT a X Y\nM1 X Y VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u\nM2 X Y VDD VDD sg13_lv_pmos m=2 w=1u\n"
           "+ l=0.13u\n.ENDS\n.SUBCKT b X\nM1 X X VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    assert compare.cdl_transistors(cdl, "a") == 3
    assert compare.cdl_transistors(cdl, "b") == 1
    with pytest.raises(compare.CompareError, match="no MOS device in a .SUBCKT c"):
        compare.cdl_transistors(cdl, "c")
    with pytest.raises(compare.CompareError, match="R1 is no MOS of the kit"):
        compare.cdl_transistors(cdl.replace("M1 X X VSS VSS sg13_lv_nmos", "R1 X X VSS VSS rppd"), "b")


@pytest.mark.parametrize("name", FLOPS)
def test_counts_that_disagree_are_an_error(name: str, figures, run_dir: Path) -> None:
    """A copy of the GDS with the gate poly of its leftmost transistor removed (the poly
    shapes over that Activ crossing): the kit's LVS extracts fewer devices than the hand
    schematic has, and no figures are made."""
    _, gds = figures(name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    poly = layout.layer(*tech.LAYERS["GatPoly"])
    gates = (db.Region(cell.begin_shapes_rec(poly)) & db.Region(cell.begin_shapes_rec(
        layout.layer(*tech.LAYERS["Activ"])))).merged()
    first = min(gates.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()
    removed = [shape for shape in cell.shapes(poly).each() if shape.bbox().overlaps(first)]
    assert removed
    for shape in removed:
        cell.shapes(poly).erase(shape)
    damaged = run_dir / f"{name}.gds"
    layout.write(str(damaged))
    with pytest.raises(compare.CompareError, match=rf"extracts \d+ transistors from .*, the hand schematic has \d+"):
        compare.flop_figures(cells.flop(name), damaged, run_dir / "lvs")


def test_missing_or_garbled_inputs_are_errors(run_dir: Path) -> None:
    """No GDS, a GDS without the cell, an LVS database missing or garbled: errors naming
    them; the command exits 2 with the cause and writes no report."""
    flop = cells.flop(FLOPS[0])
    with pytest.raises(compare.CompareError, match="no GDS"):
        compare.flop_figures(flop, run_dir / "none.gds", run_dir / "lvs")
    with pytest.raises(compare.CompareError, match=f"has no cell {flop.name}"):
        compare.flop_figures(flop, tech.kit_path(tech.KIT_GDS), run_dir / "lvs")
    with pytest.raises(compare.CompareError, match="no LVS database"):
        compare.lvs_devices(run_dir / "none.lvsdb", flop.name)
    garbled = run_dir / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n this is no database\n")
    with pytest.raises(compare.CompareError, match="garbled.lvsdb"):
        compare.lvs_devices(garbled, flop.name)
    out = run_dir / "reports"
    code = compare.main(["flop-report", "--cell", flop.name, "--build", str(run_dir / "nobuild"),
                         "--run-dir", str(run_dir / "runs"), "--out-dir", str(out)])
    assert code == 2 and not (out / f"{flop.name}.md").exists()
