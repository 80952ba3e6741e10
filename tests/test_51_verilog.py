"""Verilog models from the cell descriptions, with specify delays from the Liberty: the
delays are the tables' entries at the stated point, a changed table value changes its
delay, Icarus applies the delays and the logic (a damaged model is caught), the committed
file is current, bad input names its cause. Every drawn cell (conftest.CELLS) and every
pending one, on a Liberty the test writes from the descriptions (tests/liberty_fixture.py)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import liberty_fixture
from conftest import CELLS
from elkeep.cells.description import Domino
from elkeep.characterization import functional
from elkeep.views import liberty, verilog
from pending_cells import CASES, any_cell

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "elkeep_typ_1p20V_25C.lib"
COMMITTED = ROOT / "verilog" / "elkeep.v"
NAMES = [name for name, _ in CASES]          # drawn and pending cells


def _model(cell: Domino, folder: Path, tables=None) -> tuple[Path, Path]:
    """(Liberty, Verilog) of one cell from the test Liberty."""
    folder.mkdir(parents=True, exist_ok=True)
    lib = folder / f"{cell.name}.lib"
    lib.write_text(liberty_fixture.HEADER + liberty_fixture.cell_text(cell, tables) + "}\n")
    return lib, verilog.write_verilog([lib], folder / f"{cell.name}.v", cells={cell.name: cell})


def expected_paths(cell: Domino) -> dict[str, tuple[str, str, str]]:
    """specparam -> (related pin, kind, the specify path line) of every delay arc."""
    out = {f"t_{cell.clock}_{cell.output}_rise":
           (cell.clock, "rise", f"(posedge {cell.clock} => ({cell.output} +: 1'b1))"),
           f"t_{cell.clock}_{cell.output}_fall":
           (cell.clock, "fall", f"(negedge {cell.clock} => ({cell.output} +: 1'b0))")}
    for pin in cell.data_pins:
        out[f"t_{pin}_{cell.output}_rise"] = (pin, "rise", f"(posedge {pin} => ({cell.output} +: 1'b1))")
    return out


@pytest.mark.parametrize("name", NAMES)
def test_specify_delays_are_the_liberty_table_entries(name: str, run_dir: Path) -> None:
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    text = model.read_text()
    params = verilog.specparams(text)
    tables = liberty_fixture.arcs(cell)
    expected = expected_paths(cell)
    assert set(params) == set(expected)          # constraint arcs (non_seq_*, min_pulse_width) write none
    for param, (related, kind, path) in expected.items():
        entry = liberty_fixture.entry(tables[(related, kind)], verilog.SPECIFY_SLEW_NS, verilog.SPECIFY_LOAD_PF)
        assert params[param] == pytest.approx(entry, abs=5e-5), param
        assert f"    {path} = {param};" in text
    ports = ", ".join(cell.inputs + (cell.output,))
    assert f"module {cell.name} ({ports});" in text
    assert f"  assign {cell.output} = {cell.verilog_expression};" in text
    assert f"// {cell.name}: footed domino" in text


@pytest.mark.parametrize("name", NAMES)
def test_a_changed_liberty_value_changes_its_delay(name: str, run_dir: Path) -> None:
    """One entry of the last data pin's table, at the stated point, changed: only its delay moves."""
    cell = any_cell(name)
    _, before = _model(cell, run_dir / "before")
    tables = liberty_fixture.arcs(cell)
    pin = cell.data_pins[-1]
    row = liberty_fixture.SLEWS.index(verilog.SPECIFY_SLEW_NS)
    column = liberty_fixture.LOADS.index(verilog.SPECIFY_LOAD_PF)
    tables[(pin, "rise")][row][column] = 0.54321
    _, after = _model(cell, run_dir / "after", tables)
    old, new = verilog.specparams(before.read_text()), verilog.specparams(after.read_text())
    changed = f"t_{pin}_{cell.output}_rise"
    assert new[changed] == pytest.approx(0.54321, abs=5e-5) != old[changed]
    assert {k: v for k, v in new.items() if k != changed} == {k: v for k, v in old.items() if k != changed}


def liberty_delays(cell: Domino) -> dict[str, float]:
    """specparam -> the test Liberty's table entry at the stated point (ns)."""
    tables = liberty_fixture.arcs(cell)
    return {param: liberty_fixture.entry(tables[(related, kind)], verilog.SPECIFY_SLEW_NS, verilog.SPECIFY_LOAD_PF)
            for param, (related, kind, _) in expected_paths(cell).items()}


def model_problems(cell: Domino, model: Path, run_dir: Path) -> list[str]:
    """Icarus on the check's vectors against the description's logic and the Liberty's
    delays: Y = 0 in precharge, CLK & f in evaluate, each late arrival after its
    data->Y rise, the first evaluation after CLK->Y rise, the precharge after CLK->Y fall
    (each to 1 ps)."""
    delays = liberty_delays(cell)
    vectors = functional.vector_sequence(cell)
    path = functional.write_vectors(vectors, run_dir / "vectors.txt")
    run = functional.run_icarus(model, path, run_dir / "icarus", cell)
    problems = []
    for cycle, vector in enumerate(vectors):
        want = str(cell.logic(vector.evaluate_levels(cell)))
        if run.samples[(cycle, "p")] != "0" or run.samples[(cycle, "e")] != want:
            problems.append(f"cycle {cycle} ({vector.row()}): precharge {run.samples[(cycle, 'p')]}, "
                            f"evaluate {run.samples[(cycle, 'e')]}, logic {want}")
    try:
        late = functional.model_late_delays(run, vectors)
    except functional.FunctionalError as error:
        return problems + [str(error)]
    for cycle, delay in late.items():
        param = f"t_{vectors[cycle].late}_{cell.output}_rise"
        if abs(delay - delays[param]) > 1e-3:
            problems.append(f"late {vectors[cycle].late}: {delay} ns, Liberty {delays[param]} ns")
    first = next(c for c, v in enumerate(vectors) if v.late == "-" and cell.logic(v.evaluate_levels(cell)))
    clk_rise = first * functional.PERIOD_NS + functional.CLK_RISE_NS
    clk_fall = (first + 1) * functional.PERIOD_NS
    rise = next(t for t, level in run.edges if level == "1" and t > clk_rise)
    fall = next(t for t, level in run.edges if level == "0" and t > rise)
    for kind, measured in (("rise", rise - clk_rise), ("fall", fall - clk_fall)):
        param = f"t_{cell.clock}_{cell.output}_{kind}"
        if abs(measured - delays[param]) > 1e-3:
            problems.append(f"{cell.clock}->{cell.output} {kind}: {measured} ns, Liberty {delays[param]} ns")
    return problems


@pytest.mark.parametrize("name", NAMES)
def test_icarus_applies_the_delays_and_the_logic(name: str, run_dir: Path) -> None:
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    assert model_problems(cell, model, run_dir) == []


@pytest.mark.parametrize("damage", ["function", "delay"])
@pytest.mark.parametrize("name", NAMES)
def test_damage_model_is_caught(name: str, damage: str, run_dir: Path) -> None:
    """The model's function cut to its first data pin, or one delay moved by 20 ps."""
    cell = any_cell(name)
    _, model = _model(cell, run_dir)
    text = model.read_text()
    if damage == "function":
        damaged = text.replace(f"assign {cell.output} = {cell.verilog_expression};",
                               f"assign {cell.output} = {cell.clock} & {cell.data_pins[0]};")
    else:
        param = f"t_{cell.data_pins[-1]}_{cell.output}_rise"
        value = verilog.specparams(text)[param]
        damaged = re.sub(rf"(specparam {param} = )[0-9.]+;", rf"\g<1>{value + 0.02:.4f};", text)
    assert damaged != text
    model.write_text(damaged)
    assert model_problems(cell, model, run_dir)


def test_committed_verilog_equals_regenerated(run_dir: Path) -> None:
    assert LIBERTY.is_file(), f"{LIBERTY} missing: the Liberty is characterized first (`make lib`)"
    regenerated = verilog.write_verilog([LIBERTY], run_dir / "elkeep.v")
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run `make verilog`"
    assert regenerated.read_text() == COMMITTED.read_text(), "verilog/elkeep.v is stale: run `make verilog`"


@pytest.mark.parametrize("name", CELLS)
def test_committed_verilog_has_the_cell(name: str) -> None:
    cell = any_cell(name)
    text = COMMITTED.read_text()
    assert f"module {name} ({', '.join(cell.inputs + (cell.output,))});" in text
    assert f"assign {cell.output} = {cell.verilog_expression};" in text
    assert set(expected_paths(cell)) <= set(verilog.specparams(text))


def test_bad_liberty_names_its_cause(run_dir: Path) -> None:
    cell = any_cell(NAMES[0])
    lib, _ = _model(cell, run_dir)
    good = lib.read_text()
    cells = {cell.name: cell}
    with pytest.raises(FileNotFoundError, match="does not exist"):
        verilog.write_verilog([run_dir / "none.lib"], run_dir / "x.v")
    broken = run_dir / "broken.lib"
    broken.write_text(good.replace("cell_rise (delay_7x7)", "cell_rise (no_template)", 1))
    with pytest.raises(liberty.LibertyError, match="no index_1"):
        verilog.write_verilog([broken], run_dir / "x.v", cells=cells)
    with pytest.raises(liberty.LibertyError, match="outside the table index"):
        verilog.write_verilog([lib], run_dir / "x.v", slew_ns=5.0, cells=cells)
    unknown = run_dir / "unknown.lib"
    unknown.write_text(good.replace(f"cell ({cell.name})", "cell (ek_undescribed)"))
    with pytest.raises(liberty.LibertyError, match="Liberty cell ek_undescribed has no description"):
        verilog.write_verilog([unknown], run_dir / "x.v")
    with pytest.raises(liberty.LibertyError, match="Liberty cell ek_undescribed has no description"):
        verilog.write_verilog([unknown], run_dir / "x.v", cells=cells)
    pin = cell.data_pins[-1]
    lacking = run_dir / "lacking.lib"
    lacking.write_text(good.replace(f"pin ({pin})", "pin (ZZ)"))
    with pytest.raises(liberty.LibertyError, match=f"lacks pin\\(s\\) {pin} of its description"):
        verilog.write_verilog([lacking], run_dir / "x.v", cells=cells)
    stray = run_dir / "stray.lib"
    stray.write_text(good.replace(f'related_pin : "{pin}";\n        timing_sense',
                                  'related_pin : "ZZ";\n        timing_sense'))
    with pytest.raises(liberty.LibertyError, match="arcs from ZZ, not an input"):
        verilog.write_verilog([stray], run_dir / "x.v", cells=cells)
    both = run_dir / "both.lib"
    fall = "\n".join(liberty_fixture.table_text("cell_fall", liberty_fixture.linear(0.03, 0.2, 2.0), "        "))
    both.write_text(good.replace("timing_type : rising_edge;\n", "timing_type : rising_edge;\n" + fall + "\n", 1))
    with pytest.raises(liberty.LibertyError, match="has two fall arcs CLK_Y"):
        verilog.write_verilog([both], run_dir / "x.v", cells=cells)
    assert verilog.main(["--lib", str(unknown), "--out", str(run_dir / "x.v")]) == 1
